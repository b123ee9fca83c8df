import re

import numpy as np
import pytest

from conftest import Run
from kispdh import measure
from kispdh.waves import MeasureError, read


def figures(capsys, bench, folder):
    assert measure.main([bench, str(folder)]) == 0
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out):
        found.setdefault(name, []).append(float(value))
    return found


def channel_run(run, errors_mv=(3.0, -5.0, 0.0)):
    peaks = (0.4, 2.25, 2.6)
    for start, height, error, inject in zip((2e-6, 12e-6, 24e-6), peaks, errors_mv, (False, True, False)):
        run.pulse(start, height, inject)
        run.capture(start + 1.5e-6, height + error * 1e-3, height - 0.004)
    return run


def test_channel_counts_three_good_events(run, tmp_path, capsys):
    found = figures(capsys, "channel", channel_run(run).write(tmp_path))
    assert found["good_events"] == [3]
    assert found["baseline_mv"] == pytest.approx([250.0, 250.2, 250.5], abs=0.1)
    assert found["baseline_step_mv"] == pytest.approx([0.5], abs=0.1)
    assert found["spurious_captures"] == [0]
    assert found["err_out_mv"] == pytest.approx([3.0, -5.0, 0.0], abs=0.01)
    assert found["err_hold_mv"] == pytest.approx([-4.0, -4.0, -4.0], abs=0.01)


def test_channel_error_past_the_limit_is_not_good(run, tmp_path, capsys):
    found = figures(capsys, "channel", channel_run(run, (3.0, -9.0, 0.0)).write(tmp_path))
    assert found["good_events"] == [2]


def test_channel_spurious_capture_counts_against(run, tmp_path, capsys):
    channel_run(run)
    run.capture(6e-6, 0.3, 0.3)
    found = figures(capsys, "channel", run.write(tmp_path))
    assert found["spurious_captures"] == [1]
    assert found["good_events"] == [2]


def test_channel_timeout_spoils_its_event(run, tmp_path, capsys):
    channel_run(run)
    run.signals["timeout"][run.time > 25e-6] = 1.2
    found = figures(capsys, "channel", run.write(tmp_path))
    assert found["good_events"] == [2]


def test_channel_missing_event_fails(run, tmp_path, capsys):
    run.pulse(2e-6, 0.4)
    run.capture(3.5e-6, 0.4, 0.4)
    assert measure.main(["channel", str(run.write(tmp_path))]) == 1
    assert "not 3" in capsys.readouterr().err


PEAK_HEIGHTS = (1.25, 2.6, 0.4, 2.0, 1.0)


def peak_run(errors_mv, heights=PEAK_HEIGHTS, lost=None):
    run = Run(stop=2e-6 + 11e-6 * len(heights))
    for index, (height, error) in enumerate(zip(heights, errors_mv)):
        start = 2e-6 + 11e-6 * index
        run.pulse(start, height)
        if index != lost:
            run.capture(start + 1.5e-6, height + error * 1e-3, height + 0.01)
    return run


def test_peak_judges_every_capture_with_its_sign(tmp_path, capsys):
    errors = (3.0, 1.0, -2.0, 0.5, -7.5)
    found = figures(capsys, "peak", peak_run(errors).write(tmp_path))
    assert found["err_out_mv"] == pytest.approx(list(errors), abs=0.01)
    assert found["err_hold_mv"] == pytest.approx([10.0] * 5, abs=0.01)
    assert found["baseline_mv"] == pytest.approx([250.0] * 5, abs=2)


def test_peak_keeps_each_error_with_its_pulse(tmp_path, capsys):
    errors = (-7.5, 0.5, -2.0, 1.0, 3.0)
    found = figures(capsys, "peak", peak_run(errors).write(tmp_path))
    assert found["err_out_mv"] == pytest.approx(list(errors), abs=0.01)


def test_peak_with_a_lost_pulse_fails(tmp_path, capsys):
    assert measure.main(["peak", str(peak_run([0.0] * 5, lost=3).write(tmp_path))]) == 1
    assert "4 captures" in capsys.readouterr().err


def test_peak_with_a_sixth_pulse_fails(tmp_path, capsys):
    run = peak_run([0.0] * 6, heights=PEAK_HEIGHTS + (1.5,))
    assert measure.main(["peak", str(run.write(tmp_path))]) == 1
    assert "6 pulses" in capsys.readouterr().err


def test_peak_with_a_spurious_capture_fails(tmp_path, capsys):
    run = peak_run([0.0] * 5)
    run.capture(9e-6, 0.3, 0.3)
    assert measure.main(["peak", str(run.write(tmp_path))]) == 1
    assert "1 spurious" in capsys.readouterr().err


def test_test_mode_held_value(run, tmp_path, capsys):
    run.pulse(8e-6, 2.25, inject=True)
    run.capture(9.5e-6, 2.2531, 2.248)
    found = figures(capsys, "test", run.write(tmp_path))
    assert found["held_v"] == pytest.approx([2.2531], abs=1e-5)
    assert found["err_out_mv"] == pytest.approx([3.1], abs=0.01)


def test_capture_without_sampling_fails(run, tmp_path, capsys):
    run.pulse(8e-6, 2.25, inject=True)
    run.signals["valid"][(run.time > 9.5e-6) & (run.time < 11e-6)] = 1.2
    assert measure.main(["test", str(run.write(tmp_path))]) == 1
    assert "never opened" in capsys.readouterr().err


def test_droop_slopes_in_volts_per_millisecond(tmp_path, capsys):
    run = Run(stop=240e-6, step=50e-9)
    time = run.time
    for start, level, rate in ((10e-6, 0.4, 0.02e3), (122e-6, 2.6, -0.05e3)):
        run.pulse(start - 1.5e-6, level)
        run.capture(start, level + 0.001, level - 0.002)
        inside = (time >= start) & (time < start + 105e-6)
        run.signals["valid"][inside] = 1.2
        run.signals["out"][inside] = level + rate * (time[inside] - start)
    found = figures(capsys, "droop", run.write(tmp_path))
    assert found["droop_v_per_ms"] == pytest.approx([0.02, -0.05], abs=1e-4)
    assert found["err_out_mv"] == pytest.approx([1.0, 1.0], abs=0.01)
    assert found["err_hold_mv"] == pytest.approx([-2.0, -2.0], abs=0.01)


def test_droop_hold_too_short_fails(tmp_path, capsys):
    run = Run(stop=240e-6, step=50e-9)
    for start in (10e-6, 122e-6):
        run.pulse(start - 1.5e-6, 1.0)
        run.capture(start, 1.0, 1.0)
        run.signals["valid"][(run.time >= start) & (run.time < start + 50e-6)] = 1.2
    assert measure.main(["droop", str(run.write(tmp_path))]) == 1
    assert "lasts less" in capsys.readouterr().err


def test_discarded_pulse_then_a_held_one(run, tmp_path, capsys):
    run.pulse(5.4e-6, 2.6)
    run.pulse(14.5e-6, 1.5)
    run.capture(16e-6, 1.503, 1.49)
    found = figures(capsys, "discard", run.write(tmp_path))
    assert found["wrong_captures"] == [0]
    assert found["good_events"] == [1]


def test_pulse_captured_during_settle_is_wrong(run, tmp_path, capsys):
    run.pulse(5.4e-6, 2.6)
    run.capture(7.8e-6, 1.8, 1.8)
    run.pulse(14.5e-6, 1.5)
    run.capture(16e-6, 1.5, 1.5)
    found = figures(capsys, "discard", run.write(tmp_path))
    assert found["wrong_captures"] == [1]
    assert found["good_events"] == [1]


def test_channel_baseline_after_wake_stands_apart(run, tmp_path, capsys):
    channel_run(run)
    run.signals["shaper"][run.time < 2e-6] -= 0.0106
    found = figures(capsys, "channel", run.write(tmp_path))
    assert found["baseline_mv"] == pytest.approx([239.4, 250.2, 250.5], abs=0.1)
    assert found["baseline_step_mv"] == pytest.approx([11.1], abs=0.1)


def test_baseline_step_keeps_the_largest_with_its_sign():
    assert measure.baseline_step([240.0], [251.0, 249.0]) == pytest.approx(11.0)
    assert measure.baseline_step([251.0], [240.0, 265.0]) == pytest.approx(14.0)
    assert measure.baseline_step([251.0], [265.0, 240.0]) == pytest.approx(14.0)
    assert measure.baseline_step([251.0], [262.0, 236.0]) == pytest.approx(-15.0)
    with pytest.raises(MeasureError):
        measure.baseline_step([], [250.0])


def sequence_run(pileup_sampled=None, lost_sampled=None):
    """A pile-up pair, a pulse lost to a power-down, and a pulse after wake held 2 mV high."""
    run = Run(stop=30e-6)
    run.power_down(0.0, 0.2e-6)
    run.pulse(2e-6, 1.0)
    run.pulse(3.4e-6, 1.2, pileup=True)
    if pileup_sampled is not None:
        run.capture(3.6e-6, pileup_sampled, pileup_sampled)
    run.signals["shaper"][(run.time > 6e-6) & (run.time < 12e-6)] = 0.25
    run.pulse(12e-6, 1.5)
    run.power_down(12.2e-6, 12.5e-6)
    if lost_sampled is not None:
        run.capture(14e-6, lost_sampled, lost_sampled)
    run.signals["shaper"][(run.time > 12.5e-6) & (run.time < 20e-6)] = 0.2406
    run.pulse(20e-6, 1.2)
    run.capture(21.5e-6, 1.202, 1.21)
    return run


def test_sequence_discarded_pileup_and_lost_pulse(tmp_path, capsys):
    found = figures(capsys, "sequence", sequence_run().write(tmp_path))
    assert found["wrong_captures"] == [0]
    assert found["held_after_wake"] == [1]
    assert found["err_out_mv"] == pytest.approx([2.0], abs=0.01)
    assert found["baseline_mv"] == pytest.approx([250.0, 250.0, 240.6], abs=0.1)
    assert found["baseline_step_mv"] == pytest.approx([9.4], abs=0.1)


def test_sequence_pileup_presented_between_peaks_is_wrong(tmp_path, capsys):
    found = figures(capsys, "sequence", sequence_run(pileup_sampled=1.094).write(tmp_path))
    assert found["wrong_captures"] == [1]
    assert found["held_after_wake"] == [1]


def test_sequence_pileup_presented_at_the_first_peak_is_right(tmp_path, capsys):
    found = figures(capsys, "sequence", sequence_run(pileup_sampled=1.003).write(tmp_path))
    assert found["wrong_captures"] == [0]
    assert found["err_out_mv"] == pytest.approx([3.0, 2.0], abs=0.01)


def test_sequence_capture_of_a_lost_pulse_is_wrong(tmp_path, capsys):
    found = figures(capsys, "sequence", sequence_run(lost_sampled=1.5).write(tmp_path))
    assert found["wrong_captures"] == [1]


def test_sequence_without_power_down_fails(tmp_path, capsys):
    run = sequence_run()
    run.signals["enable"][:] = 1.2
    assert measure.main(["sequence", str(run.write(tmp_path))]) == 1
    assert "power the channel down" in capsys.readouterr().err


def test_sequence_without_enable_column_fails(run, tmp_path, capsys):
    folder = sequence_run().write(tmp_path)
    lines = (folder / "waves.dat").read_text().splitlines()
    (folder / "waves.dat").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert measure.main(["sequence", str(folder)]) == 1
    assert "enable" in capsys.readouterr().err
