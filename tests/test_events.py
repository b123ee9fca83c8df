import numpy as np
import pytest

from kispdh import events as ev
from kispdh.waves import MeasureError

TIME = np.linspace(0, 10e-6, 10001)
RAMP = TIME / 10e-6                                  # 0 to 1 V over 10 us
SQUARE = np.where((TIME > 2e-6) & (TIME < 5e-6), 1.2, 0.0)


def test_rising_crossing_is_interpolated():
    assert ev.crossings(TIME, RAMP, 0.25, "rise") == pytest.approx([2.5e-6])
    assert len(ev.crossings(TIME, RAMP, 0.25, "fall")) == 0


def test_edges_are_not_swapped():
    assert ev.crossings(TIME, SQUARE, 0.6, "rise")[0] == pytest.approx(2e-6, abs=2e-9)
    assert ev.crossings(TIME, SQUARE, 0.6, "fall")[0] == pytest.approx(5e-6, abs=2e-9)


def test_unknown_edge_is_refused():
    with pytest.raises(ValueError):
        ev.crossings(TIME, SQUARE, 0.6, "both")


def test_windows_include_one_open_at_the_end():
    square = np.where(TIME > 8e-6, 1.2, SQUARE)
    windows = ev.high_windows(TIME, square, 0.6)
    assert len(windows) == 2
    assert windows[0] == pytest.approx((2e-6, 5e-6), abs=2e-9)
    assert windows[1][1] == TIME[-1]


def test_value_at_and_outside():
    assert ev.value_at(TIME, RAMP, 4e-6) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        ev.value_at(TIME, RAMP, 11e-6)


def test_maximum_mean_and_slope():
    assert ev.maximum(TIME, RAMP, 1e-6, 3e-6) == pytest.approx(0.3, abs=2e-4)
    assert ev.mean(TIME, RAMP, 2e-6, 4e-6) == pytest.approx(0.3, abs=1e-4)
    # 1 V over 10 us is 100 V/ms, and the sign follows the direction
    assert ev.slope(TIME, RAMP, 1e-6, 9e-6) == pytest.approx(1e5)
    assert ev.slope(TIME, 1 - RAMP, 1e-6, 9e-6) == pytest.approx(-1e5)


def test_empty_span_fails():
    with pytest.raises(MeasureError):
        ev.mean(TIME, RAMP, 3e-6, 3e-6)
