"""ESTRAB model of offset and trim."""

from .offset import (
    PARAMETERS,
    TrimModel,
    decision_resolution,
    pretrim_offset,
    read_parameters,
    trim_steps,
    window_gain,
    write_parameters,
)
from .search import BITS, search
from .trim import (
    CODES,
    MID_CODE,
    bit_steps,
    half_step,
    ideal_decision,
    residual,
    trim_voltage,
)

__all__ = [
    "BITS",
    "CODES",
    "MID_CODE",
    "PARAMETERS",
    "TrimModel",
    "bit_steps",
    "decision_resolution",
    "half_step",
    "ideal_decision",
    "pretrim_offset",
    "read_parameters",
    "residual",
    "search",
    "trim_steps",
    "trim_voltage",
    "window_gain",
    "write_parameters",
]
