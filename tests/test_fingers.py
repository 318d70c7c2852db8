"""Tests of the finger merge of extracted blocks."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from fingers import FingersError, merge  # noqa: E402

CASES = ROOT / "tests" / "cases"


def fets(text, cell):
    """Transistor lines of one subcircuit, as (nets, multiplier, width)."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        elif inside and words and words[0].startswith("X") and "fet" in line:
            params = dict(word.split("=") for word in words[6:])
            assert params.get("m", "1") == params.get("mult", "1")
            found.append((tuple(words[1:5]), int(params.get("m", 1)), params["w"]))
    return found


def test_parallel_fingers_become_one_instance():
    merged = merge((CASES / "fingers_extracted.spice").read_text(), "cell")
    devices = fets(merged, "cell")
    # X0, X1 (drain and source swapped with their junctions) and X2 are one device
    assert (("A", "G", "VSS", "VSS"), 3, "2") in devices
    # X3 has its junctions the other way round, and X4 another width
    assert (("VSS", "G", "A", "VSS"), 1, "2") in devices
    assert (("A", "G", "VSS", "VSS"), 1, "3") in devices
    assert len(devices) == 4
    assert sum(count for _, count, _ in devices) == 6


def test_other_lines_and_cells_stay():
    text = (CASES / "fingers_extracted.spice").read_text()
    merged = merge(text, "cell")
    assert "Cw0 A VSS 1.5e-15" in merged
    assert "X6 A B sky130_fd_pr__res_high_po w=1 l=24" in merged
    assert [count for _, count, _ in fets(merged, "other")] == [1, 1]


def test_continuation_lines_are_joined():
    merged = merge((CASES / "fingers_extracted.spice").read_text(), "cell")
    assert (("B", "G", "VDD", "VDD"), 1, "2") in fets(merged, "cell")


def test_garbled_line_fails():
    with pytest.raises(FingersError):
        merge((CASES / "fingers_garbled.spice").read_text(), "cell")


def test_multiplied_transistor_fails():
    with pytest.raises(FingersError):
        merge((CASES / "fingers_multiplied.spice").read_text(), "cell")


def test_missing_cell_fails():
    with pytest.raises(FingersError):
        merge((CASES / "fingers_extracted.spice").read_text(), "nocell")
