"""ESTRAB offset and trim."""

import math
import numbers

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
