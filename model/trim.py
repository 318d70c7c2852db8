"""ESTRAB offset and trim."""

import math
import numbers
from pathlib import Path

from .search import BITS

CODES = 64
MID_CODE = 32


def bit_steps(step):
    """Per-bit trim steps, bit 0 first, from one step or from six measured ones."""
    if isinstance(step, numbers.Real):
        return [_number(step, "trim step") * (1 << bit) for bit in range(BITS)]
    steps = [_number(value, f"step of bit {bit}") for bit, value in enumerate(step)]
    if len(steps) != BITS:
        raise ValueError(f"{BITS} bit steps expected, got {len(steps)}")
    return steps


def trim_voltage(code, step):
    """Input-referred trim, zero at code 32 and rising with code.

    With one step this is (code - 32) x step. With six bit steps each set bit adds its
    own step, and the midscale unit takes off the step of bit 5.
    """
    steps = bit_steps(step)
    return sum(steps[bit] * (((code >> bit) & 1) - ((MID_CODE >> bit) & 1)) for bit in range(BITS))


def half_step(step):
    """CAL half step, half of bit 0's step."""
    return bit_steps(step)[0] / 2


def residual(offset, code, step, calibrating=False):
    """Offset with a code applied; during CAL the half-step unit takes off half of bit 0's step."""
    taken = half_step(step) if calibrating else 0.0
    return offset + trim_voltage(code, step) - taken


def ideal_decision(offset, step, resolution=0.0):
    """Decision of a buffer with a linear DAC: True when OUT ends below VMID."""

    def decide(code):
        return residual(offset, code, step, calibrating=True) < resolution

    return decide


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _parse(text, where):
    try:
        return _number(float(text), where)
    except ValueError:
        raise ValueError(f"{where} is {text!r}, not a number") from None


def table_decision(offsets, resolution=0.0):
    """Decision from one calibration-mode offset per code.

    offsets[code] is V(OUT) - V(VMID) with CAL and FOLLOW high. resolution is the
    latch's input-referred offset over the gain of the open-loop window, so OUT reads
    below VMID when the offset is under it.
    """
    if isinstance(offsets, (str, bytes)) or len(offsets) != CODES:
        raise ValueError(f"a code table holds {CODES} offsets, not {len(offsets)}")
    values = [_number(value, f"offset at code {code}") for code, value in enumerate(offsets)]
    threshold = _number(resolution, "decision resolution")

    def decide(code):
        return values[code] < threshold

    return decide


def read_table(path):
    """Read a code table written as lines of 'code offset', codes 0 to 63 in order."""
    offsets = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected 'code offset', got {line!r}")
        code = _parse(words[0], f"{path}:{number} code")
        if code != len(offsets):
            raise ValueError(f"{path}:{number}: code {words[0]} out of order")
        offsets.append(_parse(words[1], f"{path}:{number} offset"))
    if len(offsets) != CODES:
        raise ValueError(f"{path}: {len(offsets)} codes, expected {CODES}")
    return offsets
