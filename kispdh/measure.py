import argparse
import dataclasses
import sys
from pathlib import Path

from . import events as ev
from .waves import MeasureError, read

LOGIC_LEVEL = 0.55        # below the lowest vddd over corners, 1.08 V, halved
SWITCH_LEVEL = 1.5        # the ADC switch drive swings to vdd
DETECTOR_LEVEL = 50e-9    # detector current that marks a pulse
LIMIT_MV = 8.0


@dataclasses.dataclass
class Capture:
    start: float          # valid rises
    end: float            # valid falls
    event: float | None   # start of the pulse or injection it belongs to
    peak: float | None = None
    sampled: float | None = None
    hold: float | None = None

    @property
    def err_out_mv(self):
        return 1e3 * (self.sampled - self.peak)

    @property
    def err_hold_mv(self):
        return 1e3 * (self.hold - self.peak)


def event_starts(waves):
    """Pulse starts from the detector current and test steps from the injector control, in time order."""
    time = waves.time
    starts = list(ev.crossings(time, waves["det"], DETECTOR_LEVEL, "rise"))
    starts += list(ev.crossings(time, waves["inj"], LOGIC_LEVEL, "rise"))
    return sorted(starts)


def captures(waves, sampled=True):
    time = waves.time
    starts = event_starts(waves)
    found = []
    for start, end in ev.high_windows(time, waves["valid"], LOGIC_LEVEL):
        before = [event for event in starts if event < start]
        capture = Capture(start, end, before[-1] if before else None)
        if capture.event is not None:
            capture.peak = ev.maximum(time, waves["shaper"], capture.event, start)
        if sampled:
            falls = [fall for fall in ev.crossings(time, waves["sample"], SWITCH_LEVEL, "fall") if start < fall <= end]
            if not falls:
                raise MeasureError(f"the ADC switch never opened while valid was high from {start * 1e6:.3f} us")
            capture.sampled = ev.value_at(time, waves["adc"], falls[-1])
            capture.hold = ev.value_at(time, waves["hold"], falls[-1])
        found.append(capture)
    return starts, found


def _assign(starts, found):
    """Each event's first capture, and the captures that belong to no event or repeat one."""
    first, spurious = {}, []
    for capture in found:
        if capture.event is None or capture.event in first:
            spurious.append(capture)
        else:
            first[capture.event] = capture
    return first, spurious


def _describe(capture, label):
    print(f"{label}: event at {capture.event * 1e6:.3f} us, valid at {capture.start * 1e6:.3f} us, "
          f"shaper peak {capture.peak:.4f} V, sampled {capture.sampled:.4f} V, hold {capture.hold:.4f} V")


# BENCH FIGURES
def channel(waves, expected=3):
    starts, found = captures(waves)
    if len(starts) != expected:
        raise MeasureError(f"the bench made {len(starts)} events, not {expected}")
    first, spurious = _assign(starts, found)
    timeouts = ev.crossings(waves.time, waves["timeout"], LOGIC_LEVEL, "rise")
    good = 0
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else waves.time[-1]
        capture = first.get(start)
        timed_out = any(start < when <= stop for when in timeouts)
        if capture is None:
            print(f"event {index + 1} at {start * 1e6:.3f} us: no capture")
            continue
        _describe(capture, f"event {index + 1}")
        print(f"err_out_mv = {capture.err_out_mv:.4f}")
        print(f"err_hold_mv = {capture.err_hold_mv:.4f}")
        good += abs(capture.err_out_mv) <= LIMIT_MV and not timed_out
    print(f"spurious_captures = {len(spurious)}")
    print(f"good_events = {good - len(spurious)}")


def peak(waves, expected=5, calibration=1):
    """The first pulses calibrate the charge gain; the rest are judged."""
    starts, found = captures(waves)
    first, spurious = _assign(starts, found)
    wanted = expected + calibration
    if len(starts) != wanted or len(first) != wanted or spurious:
        raise MeasureError(f"{len(starts)} pulses gave {len(first)} captures and {len(spurious)} spurious ones, "
                           f"where {wanted} pulses and captures were expected")
    for start in starts[:calibration]:
        _describe(first[start], "calibration")
    for index, start in enumerate(starts[calibration:]):
        baseline = ev.mean(waves.time, waves["shaper"], start - 0.3e-6, start - 0.02e-6)
        print(f"baseline_mv = {baseline * 1e3:.3f}")
        _describe(first[start], f"pulse {index + 1}")
        print(f"err_out_mv = {first[start].err_out_mv:.4f}")
        print(f"err_hold_mv = {first[start].err_hold_mv:.4f}")


def test(waves):
    starts, found = captures(waves)
    first, spurious = _assign(starts, found)
    if len(starts) != 1 or len(first) != 1 or spurious:
        raise MeasureError(f"{len(starts)} injections gave {len(first)} captures and {len(spurious)} spurious ones")
    capture = first[starts[0]]
    _describe(capture, "injection")
    print(f"held_v = {capture.sampled:.5f}")
    print(f"err_out_mv = {capture.err_out_mv:.4f}")
    print(f"err_hold_mv = {capture.err_hold_mv:.4f}")


def droop(waves, expected=2, settle=2e-6, span=100e-6):
    starts, found = captures(waves)
    first, spurious = _assign(starts, found)
    if len(starts) != expected or len(first) != expected or spurious:
        raise MeasureError(f"{len(starts)} pulses gave {len(first)} holds and {len(spurious)} spurious captures")
    for start in starts:
        capture = first[start]
        if capture.end < capture.start + settle + span:
            raise MeasureError(f"the hold from {capture.start * 1e6:.3f} us lasts less than {(settle + span) * 1e6:.0f} us")
        window = (capture.start + settle, capture.start + settle + span)
        level = ev.value_at(waves.time, waves["out"], window[0])
        rate = ev.slope(waves.time, waves["out"], *window)
        _describe(capture, "hold")
        print(f"err_out_mv = {capture.err_out_mv:.4f}")
        print(f"err_hold_mv = {capture.err_hold_mv:.4f}")
        print(f"held_v = {level:.4f}")
        print(f"droop_v_per_ms = {rate * 1e-3:.5f}")


def discard(waves, late_pulses=1):
    """A pulse that the channel must discard, then late_pulses that it must hold."""
    starts, found = captures(waves)
    first, spurious = _assign(starts, found)
    if len(starts) != 1 + late_pulses:
        raise MeasureError(f"the bench made {len(starts)} pulses, not {1 + late_pulses}")
    wrong = len(spurious) + sum(abs(capture.err_out_mv) > LIMIT_MV for capture in first.values())
    for capture in first.values():
        _describe(capture, "capture")
    if starts[0] not in first:
        print(f"pulse at {starts[0] * 1e6:.3f} us: discarded")
    good = sum(start in first and abs(first[start].err_out_mv) <= LIMIT_MV for start in starts[1:])
    print(f"wrong_captures = {wrong}")
    print(f"good_events = {good}")


BENCHES = {"channel": channel, "peak": peak, "test": test, "droop": droop, "discard": discard}
SIGNALS = ["det", "inj", "shaper", "hold", "out", "adc", "valid", "sample", "timeout"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.measure", description="Figures of a kispdh bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path, help="the run folder that holds the bench's waves.dat")
    options = parser.parse_args(argv)
    try:
        waves = read(options.folder / "waves.dat", SIGNALS)
        BENCHES[options.bench](waves)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
