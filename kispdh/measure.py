import argparse
import dataclasses
import sys
from pathlib import Path

from . import events as ev
from .waves import MeasureError, measure_run

LOGIC_LEVEL = 0.55        # below the lowest vddd over corners, 1.08 V, halved
SWITCH_LEVEL = 1.5        # the ADC switch drive swings to vdd
DETECTOR_LEVEL = 50e-9    # detector current that marks a pulse
LIMIT_MV = 8.0
BASELINE_SPAN = (0.3e-6, 0.02e-6)   # shaper mean over this span before an event
QUIET_BEFORE = 5e-6       # an event this soon after another has no baseline of its own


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


def baseline(waves, start):
    return ev.mean(waves.time, waves["shaper"], start - BASELINE_SPAN[0], start - BASELINE_SPAN[1])


def baseline_step(after_wake, after_reset):
    """The baseline after RESET less the one after wake, the pair that differs most, in mV."""
    if not after_wake or not after_reset:
        raise MeasureError("a baseline step needs a baseline after wake and one after RESET")
    steps = [reset - wake for wake in after_wake for reset in after_reset]
    return max(steps, key=abs)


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
    baselines = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else waves.time[-1]
        capture = first.get(start)
        timed_out = any(start < when <= stop for when in timeouts)
        baselines.append(1e3 * baseline(waves, start))
        print(f"baseline_mv = {baselines[-1]:.3f}")
        if capture is None:
            print(f"event {index + 1} at {start * 1e6:.3f} us: no capture")
            continue
        _describe(capture, f"event {index + 1}")
        print(f"err_out_mv = {capture.err_out_mv:.4f}")
        print(f"err_hold_mv = {capture.err_hold_mv:.4f}")
        good += abs(capture.err_out_mv) <= LIMIT_MV and not timed_out
    print(f"spurious_captures = {len(spurious)}")
    print(f"good_events = {good - len(spurious)}")
    # the bench starts from power-down, so its first event follows wake and the others follow RESET
    print(f"baseline_step_mv = {baseline_step(baselines[:1], baselines[1:]):.3f}")


def peak(waves, expected=5):
    """Every capture is judged; the first, after wake, also gives the bench its charge gain."""
    starts, found = captures(waves)
    first, spurious = _assign(starts, found)
    if len(starts) != expected or len(first) != expected or spurious:
        raise MeasureError(f"{len(starts)} pulses gave {len(first)} captures and {len(spurious)} spurious ones, "
                           f"where {expected} pulses and captures were expected")
    for index, start in enumerate(starts):
        print(f"baseline_mv = {baseline(waves, start) * 1e3:.3f}")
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


def sequence(waves):
    """Pile-up at READ entry, power-down during a capture, and the captures after wake and after RESET.

    A capture may belong to any event since the previous capture or the last wake, and must lie within
    8 mV of the highest shaper level that one of them reached before valid rose. A pulse lost to a
    power-down has no candidate capture after the wake."""
    time = waves.time
    starts, found = captures(waves)
    wakes = list(ev.crossings(time, waves["enable"], LOGIC_LEVEL, "rise"))
    if len(wakes) < 2 or not len(ev.crossings(time, waves["enable"], LOGIC_LEVEL, "fall")):
        raise MeasureError("the bench must power the channel down and wake it again")

    def last_wake(when):
        return max([wake for wake in wakes if wake < when], default=time[0])

    wrong, held_after_wake, previous_end = 0, 0, time[0]
    for capture in found:
        since = max(previous_end, last_wake(capture.start))
        candidates = [start for start in starts if since < start < capture.start]
        previous_end = capture.end
        if not candidates:
            print(f"capture at {capture.start * 1e6:.3f} us: no event since the last capture or wake")
            wrong += 1
            continue
        bounds = candidates[1:] + [capture.start]
        peaks = [ev.maximum(time, waves["shaper"], start, end) for start, end in zip(candidates, bounds)]
        capture.event, capture.peak = min(zip(candidates, peaks), key=lambda pair: abs(capture.sampled - pair[1]))
        _describe(capture, "capture")
        print(f"err_out_mv = {capture.err_out_mv:.4f}")
        print(f"err_hold_mv = {capture.err_hold_mv:.4f}")
        if abs(capture.err_out_mv) > LIMIT_MV:
            wrong += 1
        elif since in wakes[1:] and capture.event == candidates[0]:
            held_after_wake += 1

    # baselines before events that follow a quiet shaper, split by whether a wake or a RESET came last
    after_wake, after_reset = [], []
    for index, start in enumerate(starts):
        if index and start - starts[index - 1] < QUIET_BEFORE:
            continue
        level = 1e3 * baseline(waves, start)
        first_since_wake = not any(last_wake(start) < other < start for other in starts)
        (after_wake if first_since_wake else after_reset).append(level)
        print(f"baseline_mv = {level:.3f}")
    print(f"wrong_captures = {wrong}")
    print(f"held_after_wake = {held_after_wake}")
    print(f"baseline_step_mv = {baseline_step(after_wake, after_reset):.3f}")


BENCHES = {"channel": channel, "peak": peak, "test": test, "droop": droop, "discard": discard,
           "sequence": sequence}
SIGNALS = ["det", "inj", "shaper", "hold", "out", "adc", "valid", "sample", "timeout"]
EXTRA_SIGNALS = {"sequence": ["enable"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.measure", description="Figures of a kispdh bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path, help="the run folder that holds the bench's waves.dat")
    options = parser.parse_args(argv)
    return measure_run(options.folder, SIGNALS + EXTRA_SIGNALS.get(options.bench, []), BENCHES[options.bench])


if __name__ == "__main__":
    sys.exit(main())
