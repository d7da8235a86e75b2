"""Tests of the trim search."""

import numpy as np
import pytest

from ticab import search

STEP = 0.46e-3
HALF_STEP = 0.23e-3


def ideal(offset, step=STEP, half_step=HALF_STEP):
    return lambda code: offset - code * step + half_step > 0


# Expected code of an ideal DAC

@pytest.mark.parametrize("code", [1, 2, 31, 32, 42, 63])
def test_expected_code_at_a_step_edge(code):
    # The effective offset at the code crosses zero where offset = code*step - half_step
    edge = code * STEP - HALF_STEP
    assert search.expected_code(edge + 0.01 * STEP, STEP, HALF_STEP) == code
    assert search.expected_code(edge - 0.01 * STEP, STEP, HALF_STEP) == code - 1


@pytest.mark.parametrize("code", [0, 5, 42, 62])
def test_expected_code_mid_step(code):
    middle = (code + 0.5) * STEP - HALF_STEP
    assert search.expected_code(middle + 0.01 * STEP, STEP, HALF_STEP) == code
    assert search.expected_code(middle - 0.01 * STEP, STEP, HALF_STEP) == code


def test_expected_code_ends():
    assert search.expected_code(-1.0, STEP, HALF_STEP) == 0
    assert search.expected_code(-HALF_STEP, STEP, HALF_STEP) == 0
    assert search.expected_code(1.0, STEP, HALF_STEP) == 63
    assert search.expected_code(63 * STEP - HALF_STEP + 0.01 * STEP, STEP, HALF_STEP) == 63


def test_expected_code_zero_is_not_positive():
    # Binary fractions make the effective offset at code 10 exactly zero
    assert search.expected_code(10 * 0.25 - 0.125, 0.25, 0.125) == 9
    assert search.sar_search(ideal(10 * 0.25 - 0.125, 0.25, 0.125)) == 9


def test_expected_code_half_step_shifts_up():
    offset = 10 * STEP - 0.1 * STEP
    assert search.expected_code(offset, STEP, 0.0) == 9
    assert search.expected_code(offset, STEP, HALF_STEP) == 10


@pytest.mark.parametrize("step", [0.0, -STEP, float("nan")])
def test_expected_code_rejects_step(step):
    with pytest.raises(ValueError):
        search.expected_code(1e-3, step, HALF_STEP)


# Successive approximation

def test_sar_search_trial_order():
    trials = []

    def decide(code):
        trials.append(code)
        return code <= 42

    assert search.sar_search(decide) == 42
    assert trials == [32, 48, 40, 44, 42, 43]


def test_sar_search_ends():
    assert search.sar_search(lambda code: True) == 63
    assert search.sar_search(lambda code: False) == 0
    assert search.sar_search(lambda code: True, bits=3) == 7


@pytest.mark.parametrize("offset", np.linspace(-2e-3, 32e-3, 341))
def test_sar_search_matches_expected_code(offset):
    assert search.sar_search(ideal(offset)) == search.expected_code(offset, STEP, HALF_STEP)


def test_sar_search_rejects():
    with pytest.raises(TypeError, match="not a bool"):
        search.sar_search(lambda code: 1e-3 - code * STEP)
    with pytest.raises(ValueError):
        search.sar_search(lambda code: True, bits=0)
    with pytest.raises(ValueError):
        search.sar_search(lambda code: True, bits=6.0)
