import numpy as np
import pytest

from kispdh import sweep
from kispdh.waves import MeasureError, Waves


def test_integral_nonlinearity_of_a_known_bow():
    peaks = np.linspace(0.4, 2.6, 23)
    bow = 2e-3 * ((peaks - 1.5) / 1.1) ** 2
    inl, slope, _ = sweep.integral_nonlinearity(peaks, 0.999 * peaks + bow)
    # a parabola's least-squares residual is largest at the ends, 2/3 of its height
    assert inl == pytest.approx(2 * 2 / 3, rel=0.05)
    assert slope == pytest.approx(0.999, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_integral_nonlinearity_keeps_the_sign_of_the_worst(sign):
    peaks = np.linspace(0.4, 2.6, 12)
    deviation = np.zeros_like(peaks)
    deviation[3], deviation[8] = sign * 2e-3, -sign * 3e-3
    inl, _, _ = sweep.integral_nonlinearity(peaks, peaks + deviation)
    assert np.sign(inl) == -sign
    assert abs(inl) > 2.5


def test_integral_nonlinearity_needs_points():
    with pytest.raises(MeasureError):
        sweep.integral_nonlinearity([1.0, 2.0], [1.0, 2.0])


def test_poisson_train_is_seeded_and_has_its_rate():
    times, peaks = sweep.poisson_train(100e3, 4000, 7)
    again, _ = sweep.poisson_train(100e3, 4000, 7)
    assert np.array_equal(times, again)
    assert np.mean(np.diff(times)) == pytest.approx(10e-6, rel=0.05)
    assert peaks.min() >= 0.4 and peaks.max() <= 2.6


def train_waves(sample_error=0.0, sampled=True):
    """Armed from 10 to 14 us, a pulse peaking at 1.5 V at 12 us, valid from 14.2 to 16 us."""
    time = np.arange(0, 40e-6, 10e-9)
    shaper = 0.25 + 1.25 * np.exp(-(((time - 12e-6) / 0.5e-6) ** 2))
    ready = np.where((time >= 10e-6) & (time < 14e-6), 1.2, 0.0)
    valid = np.where((time >= 14.2e-6) & (time < 16e-6), 1.2, 0.0)
    sample = np.where((time >= 14.5e-6) & (time < 15.8e-6), 3.3, 0.0) if sampled else np.zeros_like(time)
    adc = np.where(time >= 14.5e-6, 1.5 + sample_error, 0.4)
    return Waves({"time": time, "shaper": shaper, "ready": ready, "valid": valid, "xmcu.sample": sample,
                  "adc": adc, "nch#hold": adc})


@pytest.mark.parametrize("error", [0.005, -0.009])
def test_train_capture_error_and_sign(error):
    presented, events, armed = sweep.train_captures(train_waves(error), [11e-6, 17e-6, 2e-6])
    assert len(presented) == 1
    assert presented[0]["err_mv"] == pytest.approx(1e3 * error, abs=0.01)
    assert (events, armed) == (3, 1)


def test_train_capture_without_sample_fails():
    with pytest.raises(MeasureError, match="never opened"):
        sweep.train_captures(train_waves(sampled=False), [11e-6])


@pytest.mark.parametrize("count", [4, 5])
def test_alternate_keeps_every_level_once(count):
    levels = [0.4 + 0.1 * index for index in range(count)]
    order = sweep.alternate(levels)
    assert sorted(order) == sorted(levels)
    assert order[0] == max(levels) and order[1] == min(levels)


def test_completed_peak_ignores_an_edge_still_rising_at_read():
    time = np.arange(0, 4e-6, 10e-9)
    first = 1.2 * np.exp(-(((time - 1e-6) / 0.4e-6) ** 2))
    second = np.where(time > 3.5e-6, 4e6 * (time - 3.5e-6), 0.0)
    shaper = 0.25 + first + second
    assert sweep.completed_peak(time, shaper, 0, 4e-6) == pytest.approx(1.45, abs=1e-3)
    assert shaper[-1] > 1.45


def test_completed_peak_takes_the_larger_of_two_pulses():
    time = np.arange(0, 4e-6, 10e-9)
    shaper = 0.25 + np.exp(-(((time - 1e-6) / 0.3e-6) ** 2)) + 1.5 * np.exp(-(((time - 2.5e-6) / 0.3e-6) ** 2))
    assert sweep.completed_peak(time, shaper, 0, 4e-6) == pytest.approx(1.75, abs=2e-3)


def test_overlapping_detector_pulses_add_and_keep_time_increasing():
    from kispdh.sweep import PULSE_WIDTH, detector_pwl
    charge = 100e-15
    words = detector_pwl([1e-6, 1e-6 + 5e-9, 3e-6], [charge, 2 * charge, charge]).split()
    times = [float(word) for word in words[0::2]]
    currents = [float(word) for word in words[1::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    level = charge / PULSE_WIDTH
    assert max(currents) == pytest.approx(3 * level)
    assert currents[times.index(min(t for t in times if t >= 1e-6 + 1e-9))] == pytest.approx(level)
    assert currents[-1] == 0
    # the charge of every pulse is kept
    area = sum((t2 - t1) * (c1 + c2) / 2 for t1, t2, c1, c2 in zip(times, times[1:], currents, currents[1:]))
    assert area == pytest.approx(4 * charge, rel=1e-3)
