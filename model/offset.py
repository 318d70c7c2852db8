"""ESTRAB offset and trim from block figures."""

import math
from dataclasses import dataclass
from pathlib import Path

from .search import BITS, search
from .trim import _number, half_step, ideal_decision, residual

# Block figures in SI units, as the model bench writes them
PARAMETERS = (
    ("gm", "S", "input stage transconductance at VDD/2 into the folding nodes"),
    ("summing_gain", "A/A", "summing stage output current over folding-node current"),
    ("input_current", "A", "input stage differential current at zero input"),
    ("summing_current", "A", "summing stage residual current, referred to the folding nodes"),
    ("dac_current", "A", "trim DAC net current into the folding nodes at code 32"),
    *((f"bit_current_{bit}", "A", f"trim DAC current change of bit {bit}") for bit in range(BITS)),
    ("latch_offset", "V", "latch input offset, OUT side against VMID"),
    ("dc_gain", "V/V", "amplifier DC gain"),
    ("ugb", "Hz", "amplifier unity-gain bandwidth"),
    ("window", "s", "open-loop window before the strobe"),
)
NAMES = tuple(name for name, _, _ in PARAMETERS)


def trim_steps(bit_currents, gm):
    """Trim step of each bit, V_trim = I_bit / Gm, bit 0 first."""
    currents = [_number(current, f"current of bit {bit}") for bit, current in enumerate(bit_currents)]
    if len(currents) != BITS:
        raise ValueError(f"{BITS} bit currents expected, got {len(currents)}")
    return [current / _positive(gm, "Gm") for current in currents]


def pretrim_offset(gm, input_current, summing_current, dac_current):
    """Follower offset at code 32, the net folding-node current that raises OUT over Gm."""
    total = sum(_number(value, name) for value, name in (
        (input_current, "input current"),
        (summing_current, "summing current"),
        (dac_current, "DAC current"),
    ))
    return total / _positive(gm, "Gm")


def window_gain(dc_gain, ugb, window):
    """Growth of OUT - VMID over the open-loop window, an integrator at the UGB that settles at the DC gain."""
    gain = _positive(dc_gain, "DC gain")
    turns = 2 * math.pi * _positive(ugb, "UGB") * _positive(window, "window")
    return 1 + gain * -math.expm1(-turns / gain)


def decision_resolution(latch_offset, gain):
    """Latch input offset referred to the buffer's input through the window gain."""
    return _number(latch_offset, "latch offset") / _positive(gain, "window gain")


@dataclass(frozen=True)
class TrimModel:
    """Offset and trim of one buffer, from the figures of its blocks."""

    gm: float
    summing_gain: float
    input_current: float
    summing_current: float
    dac_current: float
    bit_currents: tuple
    latch_offset: float
    dc_gain: float
    ugb: float
    window: float

    @classmethod
    def from_parameters(cls, values):
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise ValueError(f"block figures lack {', '.join(missing)}")
        extra = sorted(set(values) - set(NAMES))
        if extra:
            raise ValueError(f"unknown block figures {', '.join(extra)}")
        figures = {name: _number(values[name], name) for name in NAMES}
        _positive(figures["summing_gain"], "summing gain")
        bits = tuple(figures.pop(f"bit_current_{bit}") for bit in range(BITS))
        return cls(bit_currents=bits, **figures)

    @property
    def trim_steps(self):
        return trim_steps(self.bit_currents, self.gm)

    @property
    def half_step(self):
        return half_step(self.trim_steps)

    @property
    def window_gain(self):
        return window_gain(self.dc_gain, self.ugb, self.window)

    @property
    def decision_resolution(self):
        return decision_resolution(self.latch_offset, self.window_gain)

    @property
    def pretrim_offset(self):
        return pretrim_offset(self.gm, self.input_current, self.summing_current, self.dac_current)

    def search(self):
        """Final code and codes tried by the search on the model's own decisions."""
        return search(ideal_decision(self.pretrim_offset, self.trim_steps, self.decision_resolution))

    def residual(self, code):
        return residual(self.pretrim_offset, code, self.trim_steps)


def read_parameters(path):
    """Read block figures written as lines of 'name = value'."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name or name in values:
            raise ValueError(f"{path}:{number}: expected one 'name = value', got {line!r}")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is {value.strip()!r}, not a number") from None
    return TrimModel.from_parameters(values)


def write_parameters(path, values):
    """Write block figures in the order and units of PARAMETERS."""
    lines = []
    for name, unit, about in PARAMETERS:
        lines.append(f"# {about} ({unit})")
        lines.append(f"{name} = {_number(values[name], name):.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def _positive(value, where):
    number = _number(value, where)
    if number <= 0:
        raise ValueError(f"{where} is {number!r}, not positive")
    return number
