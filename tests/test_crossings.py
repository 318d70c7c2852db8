"""Tests of the crossing report's table reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "crossings"))
from run import spec_titles, table_status, table_worst  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_rows_keep_their_own_status():
    status = table_status(CASES / "crossings_table.md", spec_titles())
    assert status == {
        "gm_flat": "missed on the schematic",
        "gm_low_supply": "met on the schematic",
    }


def test_worst_figure_names_its_place():
    worst = table_worst(CASES / "crossings_table.md", spec_titles())
    assert worst["gm_flat"] == "21.435 % at tt_hot vdd=1.98"
    assert worst["gm_low_supply"] == "88.726 % at tt_hot vdd=1.62"


def test_short_table_line_fails():
    with pytest.raises(ValueError):
        table_status(CASES / "crossings_table_garbled.md", spec_titles())


def test_unknown_row_fails():
    titles = spec_titles()
    titles.pop("Least input-stage gm over 0 V to VDD common mode at 1.62 V, as a share of the mid-rail value at 1.8 V")
    with pytest.raises(ValueError):
        table_status(CASES / "crossings_table.md", titles)


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        table_status(CASES / "no_such_table.md", spec_titles())
