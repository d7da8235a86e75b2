"""The seeded supply ripple of the psrr_ripple bench."""

import numpy as np
import pytest

from ticab import ripple


def dense(seed=1):
    times, values = ripple.points(seed)
    grid = np.linspace(ripple.START_S, ripple.START_S + ripple.PERIODS / ripple.CLOCK_HZ, 2_000_001)
    return grid, np.interp(grid, times, values)


def test_zero_mean_over_whole_periods():
    _, values = dense()
    assert abs(values.mean()) < 1e-5


def test_square_low_while_clock_high():
    times, values = ripple.points()
    period = 1 / ripple.CLOCK_HZ
    # Between spikes: 100 ns after a rising edge it is low, 100 ns after a falling edge high
    assert np.interp(ripple.START_S + 0.1 * period, times, values) == pytest.approx(-ripple.SQUARE_V)
    assert np.interp(ripple.START_S + 0.6 * period, times, values) == pytest.approx(ripple.SQUARE_V)


def test_spike_at_every_edge_within_its_spread():
    times, values = ripple.points()
    period = 1 / ripple.CLOCK_HZ
    for k in range(2 * ripple.PERIODS):
        edge = ripple.START_S + 0.5 * k * period
        new = -ripple.SQUARE_V if k % 2 == 0 else ripple.SQUARE_V
        old = 0.0 if k == 0 else -new
        square = old + (new - old) * (0.5 + 2e-9 / ripple.EDGE_S)  # the square's ramp is centred on the edge
        depth = square - np.interp(edge + 2e-9, times, values)
        assert (1 - ripple.SPIKE_SPREAD) * ripple.SPIKE_V <= depth <= (1 + ripple.SPIKE_SPREAD) * ripple.SPIKE_V


def test_quiet_before_start_and_after_the_last_period():
    times, values = ripple.points()
    end = ripple.START_S + ripple.PERIODS / ripple.CLOCK_HZ
    assert np.interp(ripple.START_S - 10e-9, times, values) == 0.0
    assert np.interp(end + 20e-9, times, values) == 0.0


def test_seed_fixes_the_draw():
    assert np.array_equal(ripple.points(1)[1], ripple.points(1)[1])
    assert not np.array_equal(ripple.points(1)[1], ripple.points(2)[1])


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7"])
def test_unknown_seed_fails(seed):
    with pytest.raises(ValueError, match="seed"):
        ripple.points(seed)


def test_committed_include_matches_generator():
    assert ripple.OUTPUT.read_text() == ripple.deck_text()
