"""Tests of the model's search."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import (  # noqa: E402
    CODES,
    ideal_decision,
    residual,
    search,
    trim_voltage,
)


def brute_force_code(offset, step):
    """Largest code whose calibration residual is negative, as the search logic's testbench states it."""
    code = 0
    for trial in range(1, CODES):
        if residual(offset, trial, step, calibrating=True) < 0:
            code = trial
    return code


@pytest.mark.parametrize(
    "offset, code, tried",
    [
        (3.2, 26, [32, 16, 24, 28, 26, 27]),
        (-3.2, 38, [32, 48, 40, 36, 38, 39]),
    ],
)
def test_known_offset_gives_known_code(offset, code, tried):
    assert search(ideal_decision(offset, 0.5)) == (code, tried)


@pytest.mark.parametrize("offset", [3.2, -3.2, 0.1, -0.1, 7.77, -11.05])
def test_final_code_is_nearest_zero(offset):
    code, _ = search(ideal_decision(offset, 0.5))
    assert abs(residual(offset, code, 0.5)) <= 0.25 + 1e-12


def test_first_trial_is_midscale():
    trials = []

    def decide(code):
        trials.append(code)
        return False

    assert search(decide) == (0, [32, 16, 8, 4, 2, 1])
    assert trials == [32, 16, 8, 4, 2, 1]


@pytest.mark.parametrize("offset, code", [(20.0, 0), (-20.0, 63), (16.5, 0), (-16.5, 63)])
def test_offset_beyond_range_ends_at_an_end(offset, code):
    assert search(ideal_decision(offset, 0.5))[0] == code


def test_search_agrees_with_brute_force():
    for tenth in range(-180, 181):
        offset = tenth / 10 + 0.013
        assert search(ideal_decision(offset, 0.5))[0] == brute_force_code(offset, 0.5), offset


def test_double_step_gives_another_code():
    assert search(ideal_decision(3.2, 0.5))[0] == 26
    assert search(ideal_decision(3.2, 1.0))[0] == 29


def test_swapped_offset_sign_gives_another_code():
    assert search(ideal_decision(3.2, 0.5))[0] != search(ideal_decision(-3.2, 0.5))[0]


def test_reversed_trim_runs_to_an_end():
    def reversed_trim(code):
        return 3.2 - (code - 32) * 0.5 - 0.25 < 0

    assert search(reversed_trim)[0] in (0, 63)
    assert search(ideal_decision(3.2, 0.5))[0] == 26


def test_resolution_moves_a_marginal_decision():
    # Residual at code 27 is +0.01 mV, so a latch that reads 0.02 mV high keeps the bit
    assert search(ideal_decision(2.76, 0.5))[0] == 26
    assert search(ideal_decision(2.76, 0.5, resolution=0.02))[0] == 27
    assert search(ideal_decision(2.76, 0.5, resolution=-0.02))[0] == 26


@pytest.mark.parametrize("answer", [1, 0, None, "yes", 0.0])
def test_decision_that_is_not_a_bool_fails(answer):
    with pytest.raises(TypeError):
        search(lambda code: answer)
