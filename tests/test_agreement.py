"""Code read from the trim lines after the clocked calibration."""

import numpy as np
import pytest

from ticab import agreement

DVDD = 1.8


def record(code, done=True, points=50):
    time = np.linspace(0, 250e-6, points)
    levels = [np.where(time > 100e-6, DVDD * ((code >> k) & 1), 0.0) for k in range(6)]
    cal_done = np.where(time > 150e-6, DVDD if done else 0.0, 0.0)
    return time, levels, cal_done


@pytest.mark.parametrize("code", [0, 1, 32, 41, 62, 63])
def test_code_from_levels(code):
    time, levels, cal_done = record(code)
    assert agreement.clocked_code(time, levels, cal_done, DVDD) == code


def test_bit_order_is_lsb_first():
    time, levels, cal_done = record(0b000011)
    assert agreement.clocked_code(time, levels, cal_done, DVDD) == 3
    time, levels, cal_done = record(0b110000)
    assert agreement.clocked_code(time, levels, cal_done, DVDD) == 48


def test_calibration_not_done_fails():
    time, levels, cal_done = record(17, done=False)
    with pytest.raises(ValueError, match="cal_done is low"):
        agreement.clocked_code(time, levels, cal_done, DVDD)


def test_undecided_line_fails():
    time, levels, cal_done = record(17)
    levels[3][-1] = 0.9
    with pytest.raises(ValueError, match="trim3 ends undecided"):
        agreement.clocked_code(time, levels, cal_done, DVDD)


@pytest.mark.parametrize("damage", ["short", "nan", "missing"])
def test_garbled_record_fails(damage):
    time, levels, cal_done = record(17)
    if damage == "short":
        levels[2] = levels[2][:-5]
    elif damage == "nan":
        levels[4][10] = np.nan
    else:
        levels = levels[:5]
    with pytest.raises(ValueError):
        agreement.clocked_code(time, levels, cal_done, DVDD)
