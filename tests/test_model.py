import math
from pathlib import Path

import numpy as np
import pytest

from kispdh import model
from kispdh import stimulus as st
from kispdh.waves import MeasureError, Waves

CASES = Path(__file__).parent / "cases"


def waves(time, **signals):
    return Waves({"time": np.asarray(time), **{name: np.asarray(values) for name, values in signals.items()}})


def first_order(time, source, tau):
    """Hold that follows source through one pole, sampled on time."""
    hold = np.empty_like(source)
    hold[0] = source[0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        hold[index] = hold[index - 1] + (source[index] - hold[index - 1]) * (1 - math.exp(-step / tau))
    return hold


# AGREEMENT
def test_agreement_is_largest_difference():
    assert model.agreement([1.0, 2.0, 3.0], [1.5, 2.0, 1.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("core, other", [([0.0, 0.0], [-3.0, 2.0]), ([0.0, 0.0], [2.0, -3.0]),
                                         ([-3.0, 2.0], [0.0, 0.0]), ([2.0, -3.0], [0.0, 0.0])])
def test_agreement_picks_magnitude_in_either_order_and_sign(core, other):
    assert model.agreement(core, other) == pytest.approx(3.0)


@pytest.mark.parametrize("core, other", [([], []), ([1.0], [1.0, 2.0]), ([1.0, math.nan], [1.0, 2.0])])
def test_agreement_rejects_missing_or_bad_errors(core, other):
    with pytest.raises(MeasureError):
        model.agreement(core, other)


# WRITE LOOP
def ramp_capture():
    level = 2.0
    capture = st.Capture("ramp", level, step=model.RAMP_RATE * model.RAMP_TIME * (level - st.VBASE),
                         duration=model.RAMP_TIME)
    return st.schedule([capture])[0]


def ramp_waves(capture, tau):
    time = np.arange(capture.step_time - 1e-6, capture.read, 1e-9)
    ramp = np.clip((time - capture.step_time) / capture.duration, 0, 1)
    source = capture.peak - capture.step + capture.step * ramp
    return waves(time, **{"in": source, "xdut.hold": first_order(time, source, tau) - 3e-3})


def test_ramp_pole_of_a_known_loop():
    capture = ramp_capture()
    lag = model.ramp_lag(ramp_waves(capture, 50e-9), capture)
    assert model.ramp_pole(lag, capture) == pytest.approx(1 / (2 * math.pi * 50e-9), rel=0.03)


def test_ramp_pole_tells_a_slower_loop():
    capture = ramp_capture()
    fast = model.ramp_pole(model.ramp_lag(ramp_waves(capture, 50e-9), capture), capture)
    slow = model.ramp_pole(model.ramp_lag(ramp_waves(capture, 100e-9), capture), capture)
    assert slow == pytest.approx(fast / 2, rel=0.05)


def test_hold_that_runs_ahead_of_the_ramp_fails():
    capture = ramp_capture()
    run = ramp_waves(capture, 50e-9)
    ahead = waves(run.time, **{"in": run["in"], "xdut.hold": 2 * run["in"] - run["xdut.hold"]})
    with pytest.raises(MeasureError):
        model.ramp_lag(ahead, capture)


def test_best_gm_picks_the_nearest_response():
    core = np.array([0.0, -0.5, -0.8])
    responses = [core - 0.3, core + 0.02, core + 0.3]
    gm, error = model.best_gm(core, responses, [40e-6, 80e-6, 160e-6])
    assert 60e-6 < gm < 100e-6
    assert error == pytest.approx(0.02)


# DROOP AND FRONT END
def test_droop_slope_and_sign():
    capture = st.schedule([st.Capture("ramp", 2.6, hold_read=model.DROOP_READ)])[0]
    time = np.arange(capture.read, capture.sampled + 0.1e-6, 5e-9)
    rising = 2.6 + 50.0 * (time - time[0])
    assert model.droop(waves(time, **{"xdut.hold": rising}), capture) == pytest.approx(50.0, rel=1e-6)
    assert model.droop(waves(time, **{"xdut.hold": 5.2 - rising}), capture) == pytest.approx(-50.0, rel=1e-6)


def shaped(gain_mv_per_fc, charge=10e-15, start=2e-6, tau=1e-6, sign=1):
    time = np.arange(0, 4.5e-6, 2e-9)
    x = np.clip(time - start - 10e-9, 0, None) / tau
    amplitude = sign * gain_mv_per_fc * 1e-3 * charge / 1e-15
    return waves(time, shaper_out=0.25 + amplitude * x * np.exp(1 - x))


def test_front_end_gain_and_peaking():
    gain, peaking = model.front_end(shaped(10.0))
    assert gain == pytest.approx(10.0, rel=1e-3)
    assert peaking == pytest.approx(1.0, abs=0.01)


def test_front_end_with_inverted_pulse_fails():
    with pytest.raises(MeasureError):
        model.front_end(shaped(10.0, sign=-1))


# STATIC FIT
def test_offset_fit_recovers_the_pair_crossover():
    levels = np.array([0.4, 1.0, 1.3, 1.6, 2.0, 2.6])
    true = -8e-3 + 8.5e-3 / (1 + np.exp(-(levels - 1.4) / 0.2))
    read_mv = 1e3 * (true - (levels - 1.65) / 5000)
    fitted = model.fit_offset(levels, read_mv, 5000, 1.65)
    assert fitted["offset_low"] == pytest.approx(-8e-3, abs=0.3e-3)
    assert fitted["offset_high"] == pytest.approx(0.5e-3, abs=0.3e-3)
    assert fitted["pair_cross"] == pytest.approx(1.4, abs=0.06)


def test_static_fit_moves_gain_and_pedestal_the_right_way():
    levels = [0.4, 1.5, 2.6]
    params = {"ota_gain": 4000.0, "pedestal_cap": 0.0}
    # the core's error is 0.5 mV higher everywhere and falls 0.1 mV/V faster than the model's
    model_mv = [0.0, 0.0, 0.0]
    core_mv = [0.5 - 0.1 * level for level in levels]
    fitted = model.fit_static(levels, core_mv, model_mv, params, 3.3)
    assert 1 / fitted["ota_gain"] == pytest.approx(1 / 4000 + 1e-4, rel=1e-6)
    # S2 falls by vdd at READ entry, so a positive pedestal needs a negative coupling
    assert fitted["pedestal_cap"] == pytest.approx(-0.5e-3 * model.HOLD_CAP / 3.3, rel=1e-6)


# COLLECTED FIGURES
def test_parse_figures():
    figures = model.parse_figures((CASES / "model_command.log").read_text())
    assert figures["agree_mv"] == pytest.approx(0.63874)
    assert figures["gain_mv_per_fc"] == pytest.approx(10.0959)


@pytest.mark.parametrize("name", ["model_command_garbled.log", "model_command_failed.log"])
def test_parse_figures_of_a_bad_run_fails(name):
    with pytest.raises(MeasureError):
        model.parse_figures((CASES / name).read_text())


def test_capture_rows_without_adc_fails():
    capture = st.schedule([st.Capture("pulse", 1.0)])[0]
    time = np.arange(0, capture.reset, 5e-9)
    with pytest.raises(MeasureError, match="adc"):
        model.capture_rows(waves(time, **{"in": time * 0, "xdut.hold": time * 0}), [capture])


def test_front_end_fit_scales_the_right_way():
    params = {"c1": 2.2e-12, "c2": 0.44e-12, "cf": 200e-15}
    # the model peaks late and gives too little gain: shorter time constants and a smaller Cf
    fitted = model.fit_front_end(params, gain=10.0, peaking=1.0, model_gain=9.5, model_peaking=1.05)
    assert fitted["c1"] == pytest.approx(2.2e-12 / 1.05)
    assert fitted["c2"] == pytest.approx(0.44e-12 / 1.05)
    assert fitted["cf"] == pytest.approx(190e-15)
