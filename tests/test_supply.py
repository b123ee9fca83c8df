from pathlib import Path

import numpy as np
import pytest

from kispdh import supply
from kispdh.waves import MeasureError, read

CASES = Path(__file__).parent / "cases"
NAMES = ["det", "shaper", "hold", "out", "adc", "valid", "sample", "csa", "disturb_vdd", "disturb_vss"]


class SupplyRun:
    """A made-up supply bench: two pulses and their READs, steps and a ramp on the pins, a known output."""

    def __init__(self, ramp=0.1, ratio=0.02, vdd_move=0.3e-3, vss_move=-0.4e-3):
        self.time = np.arange(0.0, 25e-6, 5e-9)
        t = self.time
        self.signals = {name: np.zeros_like(t) for name in NAMES}
        s = self.signals
        s["shaper"] += 0.25
        s["csa"] += 2.7
        for start, read in [(10.5e-6, 11.9e-6), (20.4e-6, 21.8e-6)]:
            s["det"][(t >= start) & (t < start + 20e-9)] = 6e-6
            after = (t >= start) & (t < start + 8e-6)
            scaled = (t[after] - start) / 1e-6
            s["shaper"][after] += 1.25 * scaled * np.exp(1 - scaled)
            s["valid"][(t >= read) & (t < read + 2.2e-6)] = 1.2
            s["sample"][(t >= read + 0.5e-6) & (t < read + 2.0e-6)] = 3.3
        s["disturb_vdd"] = self._step(7.6e-6, -10e-3) + self._step(8.6e-6, 10e-3) + self._step(12.2e-6, -10e-3)
        s["disturb_vdd"] += ramp * np.clip((t - 22.675e-6) / 1e-6, 0, 1)
        s["disturb_vss"] = self._step(9.1e-6, 10e-3) + self._step(10.1e-6, -10e-3) + self._step(12.7e-6, 10e-3)

        # the held peak, moved by the steps in the first READ and by the ramp through ratio
        s["hold"] += 1.5
        first_read = t < 14.1e-6
        s["out"] += 1.5 + first_read * (vdd_move * (t > 12.2e-6) + vss_move * (t > 12.7e-6))
        s["out"] += ratio * np.where(t > 20e-6, s["disturb_vdd"] + 10e-3, 0)
        s["csa"] += np.where(t > 20e-6, s["disturb_vdd"] + 10e-3, 0)
        s["adc"] = s["out"].copy()

        # the bench sees every level of the macro through its vss pin
        for name in ["shaper", "hold", "out", "adc", "csa"]:
            s[name] += s["disturb_vss"]

    def _step(self, when, height):
        return height * np.clip((self.time - when) / 10e-9, 0, 1)

    def write(self, folder, names=NAMES):
        table = np.column_stack([self.time, *(self.signals[name] for name in names)])
        header = "time " + " ".join(names)
        np.savetxt(Path(folder) / "waves.dat", table, fmt="%.9e", header=header, comments="")
        return Path(folder)


def figures(folder, capsys):
    assert supply.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_known_moves_and_ratio(tmp_path, capsys):
    result = figures(SupplyRun().write(tmp_path), capsys)
    assert result["false_captures"] == 0
    assert result["read_vdd_step_mv"] == pytest.approx(0.3, abs=0.01)
    assert result["read_vss_step_mv"] == pytest.approx(-0.4, abs=0.01)
    assert result["read_vdd_ratio"] == pytest.approx(0.02, rel=0.01)
    assert result["ramp_mv"] == pytest.approx(100, abs=0.5)
    # the shaper peaks at 1.5 V and the ramp lifts the sampled output by 2 mV
    assert result["ramp_err_out_mv"] == pytest.approx(2.0, abs=0.05)
    assert result["ramp_csa_mv"] == pytest.approx(100, abs=0.5)


def test_signs_follow_the_moves(tmp_path, capsys):
    result = figures(SupplyRun(ratio=-0.03, vdd_move=-0.5e-3, vss_move=0.7e-3).write(tmp_path), capsys)
    assert result["read_vdd_step_mv"] == pytest.approx(-0.5, abs=0.01)
    assert result["read_vss_step_mv"] == pytest.approx(0.7, abs=0.01)
    assert result["read_vdd_ratio"] == pytest.approx(-0.03, rel=0.01)
    assert result["ramp_err_out_mv"] == pytest.approx(-3.0, abs=0.05)


def test_falling_ramp_is_found(tmp_path, capsys):
    result = figures(SupplyRun(ramp=-0.1).write(tmp_path), capsys)
    assert result["ramp_mv"] == pytest.approx(-100, abs=0.5)
    assert result["read_vdd_ratio"] == pytest.approx(0.02, rel=0.01)


def test_capture_while_armed_is_counted(tmp_path, capsys):
    run = SupplyRun()
    run.signals["valid"][(run.time > 8.5e-6) & (run.time < 8.8e-6)] = 1.2
    result = figures(run.write(tmp_path), capsys)
    assert result["false_captures"] == 1


def test_step_outside_read_fails(tmp_path):
    run = SupplyRun()
    run.signals["disturb_vss"] = run._step(9.1e-6, 10e-3) + run._step(10.1e-6, -10e-3) + run._step(15.0e-6, 10e-3)
    with pytest.raises(MeasureError):
        supply.supply(read(run.write(tmp_path) / "waves.dat", supply.SIGNALS))


def test_levels_are_taken_against_the_vss_pin(tmp_path, capsys):
    # a macro that follows its vss pin exactly shows no move in READ
    result = figures(SupplyRun(vss_move=0).write(tmp_path), capsys)
    assert result["read_vss_step_mv"] == pytest.approx(0, abs=0.01)


def test_missing_ramp_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply.supply(read(SupplyRun(ramp=0).write(tmp_path) / "waves.dat", supply.SIGNALS))


def test_missing_column_and_garbled_file_fail(tmp_path):
    SupplyRun().write(tmp_path, [name for name in NAMES if name != "disturb_vss"])
    assert supply.main([str(tmp_path)]) == 1
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "waves.dat").write_text((CASES / "garbled_waves.dat").read_text())
    assert supply.main([str(garbled)]) == 1
