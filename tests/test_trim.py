"""Tests of the trim DAC figures."""

import math

import pytest

from ticab import search, trim

STEP = 0.45


class FakeDac:
    """Offset that falls by one step a code, with extra width given to chosen steps.

    widths maps the code below a step to its width in units of STEP, so {31: 1.5} makes
    the step from 31 to 32 one and a half units wide.
    """

    def __init__(self, offset, widths=None):
        self.offset, self.widths = offset, widths or {}
        self.calls = []

    def level(self, code):
        return self.offset - STEP * sum(self.widths.get(lower, 1.0) for lower in range(code))

    def decide(self, code):
        return self.level(code) + STEP / 2 > 0

    def offset_mv(self, code, vcm=None):
        self.calls.append(code)
        return self.level(code)


def offsets_of(dac):
    return trim.transfer(dac.offset_mv, range(64))


# Carry and cell widths

def test_carry_error_of_a_wide_major_carry():
    dac = FakeDac(10.0, {31: 1.6})
    offsets = offsets_of(dac)

    # The wide carry also stretches the end-to-end step
    step = trim.nominal_step(offsets)
    assert step == pytest.approx(STEP * 63.6 / 63)
    errors = trim.carry_errors(offsets, trim.CARRIES, step)
    assert errors[31] == pytest.approx(1.6 * 63 / 63.6 - 1)
    assert errors[15] == pytest.approx(63 / 63.6 - 1)
    assert trim.worst_error(errors) == (31, pytest.approx(0.5849, abs=1e-4))


def test_narrow_carry_is_a_positive_error():
    offsets = offsets_of(FakeDac(0.0, {47: 0.7}))
    step = trim.nominal_step(offsets)
    errors = trim.carry_errors(offsets, trim.CARRIES, step)
    assert errors[47] == pytest.approx(0.7 * 63 / 62.7 - 1)
    assert trim.worst_error(errors) == (47, pytest.approx(0.2967, abs=1e-4))


@pytest.mark.parametrize("first, second", [(7, 55), (55, 7)])
def test_worst_carry_in_either_order(first, second):
    offsets = offsets_of(FakeDac(5.0, {first: 1.3, second: 0.6}))
    step = trim.nominal_step(offsets)
    code, error = trim.worst_error(trim.carry_errors(offsets, trim.CARRIES, step))
    assert code == second
    assert error == pytest.approx(1 - 0.6 * 63 / 62.9)


def test_cell_of_the_found_code():
    offsets = offsets_of(FakeDac(0.0, {31: 1.5}))
    step = trim.nominal_step(offsets)
    assert trim.cell_steps(offsets, 31, step) == pytest.approx(1.5 * 63 / 63.5)
    assert trim.cell_steps(offsets, 30, step) == pytest.approx(63 / 63.5)


def test_cell_of_the_top_code_is_the_step_below():
    offsets = offsets_of(FakeDac(0.0, {62: 2.0}))
    step = trim.nominal_step(offsets)
    assert trim.cell_steps(offsets, 63, step) == pytest.approx(2.0 * 63 / 64)


def test_carries_cover_the_major_ones():
    assert {7, 15, 31, 47, 55} <= set(trim.CARRIES)
    assert all((code + 1) % 4 == 0 for code in trim.CARRIES)


# Missing and bad values

def test_missing_offset_fails():
    offsets = offsets_of(FakeDac(1.0))
    del offsets[32]
    with pytest.raises(ValueError, match="no offset at code 32"):
        trim.carry_errors(offsets, trim.CARRIES, STEP)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.1"])
def test_bad_offset_fails(bad):
    offsets = offsets_of(FakeDac(1.0))
    offsets[16] = bad
    with pytest.raises(ValueError, match="code 16"):
        trim.carry_errors(offsets, trim.CARRIES, STEP)


def test_rising_offset_fails():
    offsets = {0: -1.0, 63: 1.0}
    with pytest.raises(ValueError, match="does not fall"):
        trim.nominal_step(offsets)


@pytest.mark.parametrize("step", [0.0, -STEP, math.nan])
def test_bad_step_fails(step):
    with pytest.raises(ValueError, match="step"):
        trim.cell_steps(offsets_of(FakeDac(1.0)), 10, step)


def test_non_finite_error_fails():
    with pytest.raises(ValueError, match="code 7"):
        trim.worst_error({3: 0.1, 7: math.nan})
    with pytest.raises(ValueError):
        trim.worst_error({})


def test_code_outside_the_range_fails():
    with pytest.raises(ValueError, match="outside"):
        trim.transfer(FakeDac(1.0).offset_mv, [64])


# Whole sample

def test_run_reports_the_wide_cell_of_the_found_code():
    # An offset just inside the wide cell of code 31 leaves more than half a step
    dac = FakeDac(31.9 * STEP, {31: 1.8})
    figures = trim.run(dac, 5.0)
    step = STEP * 63.8 / 63
    assert figures["code"] == 31
    assert figures["code"] == search.sar_search(dac.decide)
    assert figures["offset_mv"] == pytest.approx(0.9 * STEP)
    assert figures["step_mv"] == pytest.approx(step)
    assert figures["range_mv"] == pytest.approx(63 * step / 2)
    assert figures["cell_steps"] == pytest.approx(1.8 * STEP / step)
    assert figures["carry_error_steps"] == pytest.approx(1.8 * STEP / step - 1)
    assert figures["carry_code"] == 31


def test_run_measures_each_code_once_before_the_common_mode_sweep():
    dac = FakeDac(20.2 * STEP)
    trim.run(dac, 5.0)
    measured = dac.calls[:-trim.CM_POINTS]
    assert len(measured) == len(set(measured))
    assert {0, 63, 20, 21} | set(trim.CARRIES) <= set(measured)
