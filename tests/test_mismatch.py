import pytest

from kispdh import mismatch

PEAKS = (1.25, 2.6, 0.4, 2.0, 1.0)


def peak_log(errors_out, errors_hold=None):
    errors_hold = errors_hold or [error - 5.0 for error in errors_out]
    lines = ["charge_gain_mv_per_fc = 1.0e+01"]
    for index, (peak, out, hold) in enumerate(zip(PEAKS, errors_out, errors_hold)):
        lines += ["baseline_mv = 250.100",
                  f"pulse {index + 1}: event at 19.5 us, valid at 21.1 us, shaper peak {peak:.4f} V, "
                  f"sampled {peak:.4f} V, hold {peak:.4f} V",
                  f"err_out_mv = {out:.4f}", f"err_hold_mv = {hold:.4f}"]
    return "\n".join(lines) + "\n"


def injection_log(held):
    return f"injection: event at 8 us, valid at 9 us, shaper peak {held} V, sampled {held} V, hold {held} V\n" \
           f"held_v = {held:.5f}\nerr_out_mv = 0.1\nerr_hold_mv = -2.0\n"


def bench(tmp_path, name, nominal, logs):
    folder = tmp_path / name
    for run, text in [("tt", nominal)] + [(f"tt_sample_{index + 1}", log) for index, log in enumerate(logs)]:
        (folder / run).mkdir(parents=True)
        if text is not None:
            (folder / run / "post.log").write_text(text)
            (folder / run / "run.log").write_text("Transient iterations = 1000\n")
    return folder


def summary(tmp_path, peak_logs, test_helds, nominal_held=2.25):
    peak = bench(tmp_path, "peak", peak_log([0.0] * 5), peak_logs)
    test = bench(tmp_path, "test", injection_log(nominal_held), [injection_log(held) for held in test_helds])
    output = tmp_path / "mismatch.rst"
    code = mismatch.main([str(peak), str(test), "--output", str(output), "--command", "make mc"])
    return code, output.read_text() if output.exists() else ""


def test_statistics_known_answer():
    worst, mean, sigma = mismatch.statistics([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.160247, abs=1e-6)
    assert worst == 6.0


def test_worst_keeps_its_sign_in_either_order():
    assert mismatch.statistics([-5.0, 3.0])[0] == -5.0
    assert mismatch.statistics([3.0, -5.0])[0] == -5.0
    assert mismatch.statistics([5.0, -3.0])[0] == 5.0


def test_peak_and_test_summary(tmp_path):
    logs = [peak_log([1.0, -2.0, 0.5, 0.0, 1.5]), peak_log([3.0, -4.0, 0.5, 2.0, -1.5])]
    code, text = summary(tmp_path, logs, [2.20, 2.30])
    assert code == 0
    # pulse 2: out -2 and -4, mean -3, sigma sqrt(2), worst -4; hold 5 mV lower
    assert "2      2.6000    -3.000    1.414      -4.000     -8.000     1.414       -9.000" in text
    assert "a worst of -4.000 mV" in text
    assert "Captures outside 8 mV: 0." in text
    assert "spans 2.2000 to 2.3000 V" in text
    assert "2.22%" in text


def test_capture_outside_the_limit_fails(tmp_path):
    code, text = summary(tmp_path, [peak_log([1.0, -8.5, 0.5, 0.0, 1.5])], [2.25])
    assert code == 3
    assert "tt_sample_1 (-8.500 mV)" in text


def test_test_spread_past_four_percent_fails(tmp_path):
    code, text = summary(tmp_path, [peak_log([0.0] * 5)], [2.25, 2.15])
    assert code == 3
    assert "4.44%" in text


def test_missing_and_garbled_samples_are_listed_as_failed(tmp_path):
    garbled = peak_log([0.0] * 5).replace("err_out_mv = 0.0000", "err_out_mv = nan?", 1)
    code, text = summary(tmp_path, [None, garbled, peak_log([0.0] * 4)], [2.25])
    assert code == 3
    assert "0 ran to the end and 3 did not" in text
    assert "- tt_sample_1 failed:" in text and "is missing" in text
    assert "- tt_sample_2 failed:" in text and "is not a number" in text
    assert "- tt_sample_3 failed: described 4 pulses, not 5" in text


def test_simulator_failure_in_run_log_fails_the_sample(tmp_path):
    code, text = summary(tmp_path, [peak_log([0.0] * 5)], [2.25])
    assert code == 0
    (tmp_path / "peak" / "tt_sample_1" / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    code, text = mismatch.main([str(tmp_path / "peak"), str(tmp_path / "test"), "--output", str(tmp_path / "x.rst")]), \
        (tmp_path / "x.rst").read_text()
    assert code == 3
    assert "- tt_sample_1 failed: doAnalyses: TRAN:  Timestep too small" in text


def test_no_samples_cannot_be_summarised(tmp_path, capsys):
    peak = bench(tmp_path, "peak", peak_log([0.0] * 5), [])
    test = bench(tmp_path, "test", injection_log(2.25), [injection_log(2.25)])
    code = mismatch.main([str(peak), str(test), "--output", str(tmp_path / "out.rst")])
    assert code == 1
    assert "no mismatch sample" in capsys.readouterr().err
