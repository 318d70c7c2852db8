"""Tests of the netlist design rules."""

from pathlib import Path

import pytest

from netlist_rules import check, value

CASES = Path(__file__).parent / "cases"
CIRCUITS = Path(__file__).parent.parent / "circuits"


def test_value_reads_suffixes():
    assert value("2f") == pytest.approx(2e-15)
    assert value("1.5p") == pytest.approx(1.5e-12)
    assert value("10k") == pytest.approx(1e4)
    assert value("4") == 4.0


def test_value_refuses_garbled_text():
    with pytest.raises(ValueError):
        value("two")


def test_good_netlist_passes():
    assert check(CASES / "netlist_good.spice") == []


@pytest.mark.parametrize(
    "case, words",
    [
        ("netlist_ideal_source.spice", "ideal element"),
        ("netlist_no_junction.spice", "lacks ad, as, pd, ps"),
        ("netlist_multiplier.spice", "multiplier"),
        ("netlist_unit_multiplier.spice", "multiplier"),
        ("netlist_other_device.spice", "outside the allowed set"),
        ("netlist_large_plain_cap.spice", "above a wire estimate"),
        ("netlist_unbalanced.spice", "unbalanced"),
    ],
)
def test_faulty_netlist_is_refused(case, words):
    problems = check(CASES / case)
    assert any(words in problem for problem in problems), problems


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        check(CASES / "no_such_netlist.spice")


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.spice")), ids=lambda p: p.name)
def test_product_circuits_keep_the_rules(path):
    assert check(path) == []
