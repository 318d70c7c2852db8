"""Tests of the model's offset and trim from block figures."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import (  # noqa: E402
    PARAMETERS,
    TrimModel,
    decision_resolution,
    pretrim_offset,
    read_parameters,
    trim_steps,
    window_gain,
    write_parameters,
)

CASES = Path(__file__).parent / "cases"


def make_model(offset=3.2e-3, gm=2e-4, unit=1e-7, latch=0.0):
    """Buffer whose 0.5 mV steps come from 100 nA bit-0 current over 200 uS."""
    return TrimModel(
        gm=gm,
        summing_gain=0.99,
        input_current=offset * gm / 2,
        summing_current=offset * gm / 2,
        dac_current=0.0,
        bit_currents=tuple(unit * (1 << bit) for bit in range(6)),
        latch_offset=latch,
        dc_gain=3000.0,
        ugb=1e7,
        window=14e-6,
    )


def test_steps_are_bit_current_over_gm():
    steps = trim_steps([1e-7 * (1 << bit) for bit in range(6)], 2e-4)
    assert steps == pytest.approx([0.5e-3 * (1 << bit) for bit in range(6)])


def test_half_step_is_half_of_bit_zero():
    model = make_model(unit=1.2e-7)
    assert model.half_step == pytest.approx(0.3e-3)


def test_offset_adds_the_currents_over_gm():
    assert pretrim_offset(2e-4, 1e-7, -3e-7, 0.4e-7) == pytest.approx(-0.8e-3)
    assert make_model(offset=-1.7e-3).pretrim_offset == pytest.approx(-1.7e-3)


@pytest.mark.parametrize(
    "offset, code, tried",
    [
        (3.2e-3, 26, [32, 16, 24, 28, 26, 27]),
        (-3.2e-3, 38, [32, 48, 40, 36, 38, 39]),
    ],
)
def test_known_transfer_gives_known_code(offset, code, tried):
    model = make_model(offset=offset)
    assert model.search() == (code, tried)
    assert abs(model.residual(code)) <= 0.25e-3 + 1e-12


def test_double_step_gives_another_code():
    assert make_model().search()[0] == 26
    assert make_model(gm=1e-4).search()[0] == 29
    assert make_model(unit=2e-7).search()[0] == 29


def test_swapped_sign_is_caught():
    assert make_model(offset=-3.2e-3).search()[0] != make_model(offset=3.2e-3).search()[0]
    reversed_dac = make_model(unit=-1e-7)
    code = reversed_dac.search()[0]
    assert code in (0, 63)
    assert abs(reversed_dac.residual(code)) > 10e-3


def test_window_gain_integrates_then_settles():
    assert window_gain(1e9, 1e7, 14e-6) == pytest.approx(1 + 2 * math.pi * 140, rel=1e-6)
    assert window_gain(100.0, 1e7, 14e-6) == pytest.approx(101.0, rel=1e-3)
    assert window_gain(3000.0, 1e7, 14e-6) < window_gain(1e9, 1e7, 14e-6)


def test_resolution_keeps_the_latch_sign():
    assert decision_resolution(10e-3, 1000.0) == pytest.approx(10e-6)
    assert decision_resolution(-10e-3, 1000.0) == pytest.approx(-10e-6)


def test_resolution_moves_a_marginal_decision():
    # Residual at code 27 is +0.01 mV, so a latch that reads high enough keeps the bit
    gain = make_model().window_gain
    assert make_model(offset=2.76e-3).search()[0] == 26
    assert make_model(offset=2.76e-3, latch=0.02e-3 * gain).search()[0] == 27
    assert make_model(offset=2.76e-3, latch=-0.02e-3 * gain).search()[0] == 26


@pytest.mark.parametrize("gm", [0.0, -2e-4, math.nan])
def test_gm_that_is_not_positive_fails(gm):
    with pytest.raises(ValueError):
        replace(make_model(), gm=gm).trim_steps


def test_parameter_file_gives_known_code():
    model = read_parameters(CASES / "model_parameters.txt")
    assert model.pretrim_offset == pytest.approx(3.2e-3)
    assert model.search()[0] == 26


def test_written_parameters_read_back(tmp_path):
    values = {name: 1.0 + index for index, (name, _, _) in enumerate(PARAMETERS)}
    write_parameters(tmp_path / "figures.txt", values)
    model = read_parameters(tmp_path / "figures.txt")
    assert model.gm == 1.0
    assert model.bit_currents == tuple(values[f"bit_current_{bit}"] for bit in range(6))
    assert model.window == values["window"]


@pytest.mark.parametrize("case", ["model_parameters_missing.txt", "model_parameters_garbled.txt"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(ValueError):
        read_parameters(CASES / case)


def test_missing_parameter_file_fails():
    with pytest.raises(FileNotFoundError):
        read_parameters(CASES / "no_such_parameters.txt")


@pytest.mark.parametrize(
    "extra",
    ["gm = 3e-4\n", "gain_margin = 2\n", "summing_gain\n", "= 1\n"],
)
def test_repeated_unknown_or_bare_parameter_fails(tmp_path, extra):
    path = tmp_path / "figures.txt"
    path.write_text((CASES / "model_parameters.txt").read_text() + extra)
    with pytest.raises(ValueError):
        read_parameters(path)


def test_reversed_summing_gain_fails(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text((CASES / "model_parameters.txt").read_text().replace("summing_gain = 0.99", "summing_gain = -0.99"))
    with pytest.raises(ValueError):
        read_parameters(path)
