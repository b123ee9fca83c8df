import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

TAU = 1e-6
BASELINE = 0.25


class Run:
    """A made-up bench run: CR-RC pulses, the sequencer's valid, the ADC switch and the sampled value."""

    def __init__(self, stop=40e-6, step=5e-9):
        self.time = np.arange(0.0, stop, step)
        zero = np.zeros_like(self.time)
        self.signals = {name: zero.copy() for name in ["det", "inj", "hold", "out", "adc", "valid", "sample", "timeout"]}
        self.signals["shaper"] = zero + BASELINE
        self.signals["enable"] = zero + 1.2

    def _between(self, start, end):
        return (self.time >= start) & (self.time < end)

    def pulse(self, start, peak, inject=False, pileup=False):
        """A pulse that peaks at `peak` volts one tau after start; a test step when inject is set.

        A pile-up adds its pulse to what the shaper already holds."""
        after = self.time >= start
        scaled = (self.time[after] - start) / TAU
        shape = (peak - BASELINE) * scaled * np.exp(1 - scaled)
        if pileup:
            self.signals["shaper"][after] += shape
        else:
            self.signals["shaper"][after] = BASELINE + shape
        if inject:
            self.signals["inj"][self.time >= start] = 1.2
        else:
            self.signals["det"][self._between(start, start + 100e-9)] = 1e-6

    def capture(self, start, sampled, hold):
        """valid from start for 2 us, the ADC switch closed from 0.3 to 1.8 us, sampled volts on the capacitor."""
        self.signals["valid"][self._between(start, start + 2e-6)] = 1.2
        self.signals["sample"][self._between(start + 0.3e-6, start + 1.8e-6)] = 3.3
        self.signals["adc"][self._between(start + 0.3e-6, start + 2.5e-6)] = sampled
        self.signals["hold"][self._between(start - 1e-6, start + 2.5e-6)] = hold
        self.signals["out"][self._between(start, start + 2e-6)] = sampled

    def power_down(self, start, end):
        self.signals["enable"][self._between(start, end)] = 0.0

    def write(self, folder):
        names = ["det", "inj", "shaper", "hold", "out", "adc", "valid", "sample", "timeout", "enable"]
        table = np.column_stack([self.time, *(self.signals[name] for name in names)])
        header = " time " + " ".join(f"v({name})" if name not in ("det",) else name for name in names)
        np.savetxt(Path(folder) / "waves.dat", table, fmt="%.7e", header=header, comments="")
        return Path(folder)


@pytest.fixture
def run():
    return Run()
