"""Tests of the layout notes' figures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("notes", ROOT / "layout" / "notes.py")
notes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(notes)

CELL = "pair_cell"


def write_gds(path):
    """A 20 um by 10 um cell with one bare li1 run, one strapped strip and one crossed strip."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    box((65, 20), 0, 0, 20, 10)
    box((67, 20), 1, 1, 6, 1.17)
    box((67, 20), 1, 3, 9, 3.17)
    box((68, 20), 0.95, 2.97, 9.05, 3.2)
    for x in (2, 5, 8):
        box((67, 44), x, 3, x + 0.17, 3.17)
    box((67, 20), 12, 1, 12.17, 7)
    box((68, 20), 11, 3.9, 14, 4.2)
    box((67, 44), 12, 3.97, 12.17, 4.14)
    layout.write(str(path))
    return path


def test_twin_totals_and_largest_couplings():
    print("reading the extracted pair")
    couplings = notes.capacitances(CASES / "notes_extracted.spice", CELL)
    inputs = notes.twin_figures(couplings, "INP", "INN")
    outputs = notes.twin_figures(couplings, "OUTP", "OUTN")
    assert [(net, round(total, 3), other, round(value, 3)) for net, total, (other, value) in inputs] == [
        ("INP", 6.35, "tail", 0.75), ("INN", 7.5, "tail", 3.0)]
    assert [(net, round(total, 3), other, round(value, 3)) for net, total, (other, value) in outputs] == [
        ("OUTP", 13.4, "BIAS", 1.0), ("OUTN", 10.2, "tail", 2.5)]


def test_twin_missing_from_netlist_fails():
    couplings = notes.capacitances(CASES / "notes_extracted.spice", CELL)
    with pytest.raises(notes.NotesError, match="GP"):
        notes.twin_figures(couplings, "GP", "GN")


@pytest.mark.parametrize("case", ["notes_extracted_garbled.spice", "notes_extracted_other_cell.spice"])
def test_garbled_or_other_netlist_fails(case):
    print(f"reading {case}")
    with pytest.raises(notes.NotesError):
        notes.capacitances(CASES / case, CELL)


def test_centroids_weighted_by_width_and_dummies_skipped():
    print("matching fingers to the schematic")
    transistors = notes.devices(CASES / "notes_schematic.spice", CELL)
    centres = notes.centroids(notes.read_centroids(CASES / "notes_centroids.txt"), transistors)
    assert centres == {"XA": (1.5, 0.0), "XB": (4.75, 0.0), "XT": (2.0, 4.0)}
    assert notes.set_offset(centres, ["XA", "XB"]) == pytest.approx(3.25, abs=1e-9)
    assert notes.set_offset(centres, ["XB", "XA", "XT"]) == pytest.approx(4.8541, abs=1e-4)


def test_set_with_an_undrawn_device_fails():
    transistors = notes.devices(CASES / "notes_schematic.spice", CELL)
    centres = notes.centroids(notes.read_centroids(CASES / "notes_centroids.txt"), transistors)
    with pytest.raises(notes.NotesError, match="XC"):
        notes.set_offset(centres, ["XA", "XC"])


def test_garbled_table_fails():
    with pytest.raises(notes.NotesError):
        notes.read_centroids(CASES / "notes_centroids_garbled.txt")


def test_finger_of_no_device_fails():
    transistors = notes.devices(CASES / "notes_schematic.spice", CELL)
    with pytest.raises(notes.NotesError, match="matches 0 devices"):
        notes.centroids(notes.read_centroids(CASES / "notes_centroids_stray.txt"), transistors)


def test_longest_bare_li1_run_and_area(tmp_path):
    print("writing a small GDS")
    area, longest, width, height = notes.layout_figures(str(write_gds(tmp_path / "pair_cell.gds")))
    assert area == pytest.approx(200.0)
    assert (width, height) == pytest.approx((20.0, 10.0))
    assert longest == pytest.approx(6.0)


@pytest.mark.parametrize("content", [None, b"not a layout"])
def test_missing_or_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "pair_cell.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(notes.NotesError):
        notes.layout_figures(str(path))


def arguments(tmp_path, extracted="notes_extracted.spice"):
    return [CELL, "--extracted", str(CASES / extracted), "--gds", str(write_gds(tmp_path / "pair_cell.gds")),
            "--centroids", str(CASES / "notes_centroids.txt"), "--schematic", str(CASES / "notes_schematic.spice"),
            "--twins", "INP/INN,OUTP/OUTN", "--sets", "pair=XA,XB"]


def test_whole_run_prints_tables(tmp_path, capsys):
    print("running the notes on the pair")
    assert notes.main(arguments(tmp_path)) == 0
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines() if line.strip()}
    assert rows["INN"] == ["7.5", "tail", "3.00"]
    assert rows["OUTP"] == ["13.4", "BIAS", "1.00"]
    assert rows["pair"] == ["XA", "XB", "3.250"]
    assert rows["Area"] == ["200", "um2"]
    assert rows["Longest"] == ["li1", "run", "6.00", "um"]


def test_whole_run_on_garbled_netlist_fails(tmp_path):
    assert notes.main(arguments(tmp_path, "notes_extracted_garbled.spice")) == 1
