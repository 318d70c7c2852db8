"""Tests of the datasheet's plot and table script."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from plots import (  # noqa: E402
    PlotError,
    cal_wave,
    crossing,
    describe_run,
    gm_curves,
    load_config,
    loop_curves,
    main,
    offsets,
    read_columns,
    read_table,
    read_values,
    step_curves,
    table_rows,
)

CASES = Path(__file__).parent / "cases"
RUN = CASES / "plots_run"


@pytest.fixture(scope="module")
def config():
    return load_config(CASES / "plots_config.toml")


# Curves with known answers

def test_gm_curve_reads_back_in_volts_and_microsiemens(config):
    [(corner, vdd, common_mode, gm)] = gm_curves(RUN, config)
    assert (corner, vdd) == ("tt", 1.62)
    assert common_mode == pytest.approx([0, 0.405, 0.81, 1.215, 1.62])
    assert gm == pytest.approx([100, 150, 200, 120, 110])


def test_loop_crossing_interpolates_on_log_axes(config):
    [(corner, vdd, columns, ugb, margin)] = loop_curves(RUN, config)
    assert corner == "tt"
    assert ugb == pytest.approx(1e7, rel=1e-6)
    assert margin == pytest.approx(60, abs=1e-6)


def test_loop_crossing_without_unity_fails():
    with pytest.raises(PlotError):
        crossing([1, 10, 100], [100, 50, 2], [0, -45, -90])


def test_step_is_taken_from_its_start_and_edges_are_found(config):
    [(corner, vdd, time, out, edges)] = step_curves(RUN, config)
    assert max(out) == pytest.approx(50)
    assert out[0] == pytest.approx(0)
    assert edges == pytest.approx((2.5, 7.5))


def test_trim_code_weighs_each_bit(config):
    vdd, columns, codes = cal_wave(RUN, config, "tt")
    assert vdd == 1.8
    assert codes == [32, 49, 2]


def test_offsets_are_read_by_sample():
    assert offsets(RUN, "offset_before_mid", "tt") == {1: -2.5, 2: 1.75}
    assert offsets(RUN, "offset_after_mid", "tt") == {1: 0.25, 2: -0.125}


# Table

def test_table_rows_name_worst_range_netlist_and_status(config):
    rows = {row[0]: row for row in table_rows(config, RUN, {"estrab:spec:model_offset"})}
    assert rows["``gm_flat``"][2:7] == ["at most 20 %", "15.75 % (ss_cold, 1.98 V)", "12.5 to 15.75",
                                       "extracted input stage, schematic elsewhere", "met"]
    assert rows["``gm_low_supply``"][3] == "84.5 % (tt, 1.62 V)"
    assert rows["``offset_before_mid``"][2:7] == ["reported", "reported", "-2.5 to 1.75",
                                                 "transistor samples with the model's search (extracted input stage)",
                                                 "reported"]
    assert rows["``model_offset``"][3:7] == ["not measured", "", "model against transistors", "not measured, pending"]
    assert rows["``gm_flat``"][7] == f"estrab, {describe_run(RUN).rsplit(' of ', 1)[1]}"


# Missing and garbled inputs

def test_garbled_curve_line_fails():
    with pytest.raises(PlotError, match=":2:"):
        read_columns(CASES / "plots_gmcurve_garbled.txt", ["time", "gm"])


def test_missing_curve_fails():
    with pytest.raises(PlotError, match="missing file"):
        read_columns(CASES / "plots_no_such_curve.txt", ["time", "gm"])


def test_missing_named_column_fails():
    with pytest.raises(PlotError, match="no column"):
        read_columns(RUN / "spec" / "loop" / "tt_vdd_1.62" / "loopgain.txt", ["frequency", "phase_deg"])


def test_curve_that_misses_the_ramp_fails(config, tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    curve = tmp_path / "run" / "spec" / "gm" / "tt_vdd_1.62" / "gmcurve.txt"
    curve.write_text("\n".join(curve.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(PlotError, match="ramp"):
        gm_curves(tmp_path / "run", config)


def test_missing_run_folder_fails(config):
    with pytest.raises(PlotError, match="missing run folder"):
        gm_curves(CASES / "plots_no_such_run", config)


def test_values_without_value_column_fail():
    with pytest.raises(PlotError, match="no column value"):
        read_values(CASES / "plots_values_no_value.csv")


def test_values_with_a_word_for_a_number_fail():
    with pytest.raises(PlotError, match="cannot read"):
        read_values(CASES / "plots_values_garbled.csv")


def test_short_table_line_fails():
    with pytest.raises(PlotError, match="cannot read"):
        read_table(CASES / "plots_table_short.md")


def test_script_fails_on_a_missing_build_folder(capsys):
    assert main(["tests/cases/plots_no_such_build"]) == 1
    assert "missing build folder" in capsys.readouterr().err
