"""ESTRAB model of offset and trim."""

from .search import BITS, search
from .trim import (
    CODES,
    MID_CODE,
    bit_steps,
    ideal_decision,
    read_table,
    residual,
    table_decision,
    trim_voltage,
)

__all__ = [
    "BITS",
    "CODES",
    "MID_CODE",
    "bit_steps",
    "ideal_decision",
    "read_table",
    "residual",
    "search",
    "table_decision",
    "trim_voltage",
]
