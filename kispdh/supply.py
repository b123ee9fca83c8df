import argparse
import sys
from pathlib import Path

from . import events as ev
from .measure import DETECTOR_LEVEL, LOGIC_LEVEL, SWITCH_LEVEL
from .waves import MeasureError, measure_run
STEP_LEVEL = 5e-3         # half of a 10 mV step
BEFORE = 20e-9            # a reference point this far ahead of an edge
PULSES = 2
SIGNALS = ["det", "shaper", "hold", "out", "adc", "valid", "sample", "csa", "disturb_vdd", "disturb_vss"]
LOCAL = ["shaper", "hold", "out", "adc", "csa"]    # the macro's own levels, taken against its vss pin


def _first(times, after, what):
    later = [when for when in times if when > after]
    if not later:
        raise MeasureError(f"no {what} after {after * 1e6:.3f} us")
    return later[0]


def _inside(when, window, what):
    if not window[0] < when < window[1]:
        raise MeasureError(f"the {what} at {when * 1e6:.3f} us lies outside READ "
                           f"({window[0] * 1e6:.3f} to {window[1] * 1e6:.3f} us)")


def _sample_end(waves, window):
    """Where the ADC switch last opens while valid is high."""
    falls = [fall for fall in ev.crossings(waves.time, waves["sample"], SWITCH_LEVEL, "fall")
             if window[0] < fall <= window[1]]
    if not falls:
        raise MeasureError(f"the ADC switch never opened while valid was high from {window[0] * 1e6:.3f} us")
    return falls[-1]


def captures(waves):
    """The READ window of each pulse, and the number of captures that belong to no pulse."""
    time = waves.time
    pulses = list(ev.crossings(time, waves["det"], DETECTOR_LEVEL, "rise"))
    if len(pulses) != PULSES:
        raise MeasureError(f"the bench made {len(pulses)} pulses, not {PULSES}")
    reads, false = {}, 0
    for window in ev.high_windows(time, waves["valid"], LOGIC_LEVEL):
        before = [pulse for pulse in pulses if pulse < window[0]]
        if not before or before[-1] in reads:
            false += 1
        else:
            reads[before[-1]] = window
    return pulses, reads, false


def supply(waves):
    for name in LOCAL:
        waves.columns[name] = waves[name] - waves["disturb_vss"]
    time, out = waves.time, waves["out"]
    pulses, reads, false = captures(waves)
    print(f"false_captures = {false}")
    missing = [pulse for pulse in pulses if pulse not in reads]
    if missing:
        raise MeasureError(f"the pulse at {missing[0] * 1e6:.3f} us was never read")
    first, second = (reads[pulse] for pulse in pulses)
    vdd, vss = waves["disturb_vdd"], waves["disturb_vss"]

    # ARMED STEPS
    vdd_falls = ev.crossings(time, vdd, -STEP_LEVEL, "fall")
    vss_rises = ev.crossings(time, vss, STEP_LEVEL, "rise")
    vdd_armed = _first(vdd_falls, time[0], "vdd step while armed")
    vss_armed = _first(vss_rises, time[0], "vss step while armed")
    start = min(vdd_armed, vss_armed)
    if max(vdd_armed, vss_armed) > pulses[0]:
        raise MeasureError("no step on vdd or on vss comes before the first pulse")
    baseline = ev.mean(time, waves["shaper"], start - 0.2e-6, start - BEFORE)
    excursion = ev.maximum(time, waves["shaper"], start, pulses[0]) - baseline
    print(f"armed_shaper_mv = {1e3 * excursion:.3f}")

    # STEPS IN THE FIRST READ
    vdd_read = _first(vdd_falls, pulses[0], "vdd step in READ")
    vss_read = _first(vss_rises, pulses[0], "vss step in READ")
    _inside(vdd_read, first, "vdd step")
    _inside(vss_read, first, "vss step")
    if vss_read < vdd_read + 0.3e-6:
        raise MeasureError("the vss step in READ follows the vdd step by less than 0.3 us")
    before_vdd = ev.value_at(time, out, vdd_read - BEFORE)
    before_vss = ev.value_at(time, out, vss_read - BEFORE)
    print(f"read_vdd_step_mv = {1e3 * (before_vss - before_vdd):.4f}")
    sampled = ev.value_at(time, waves["adc"], _sample_end(waves, first))
    print(f"read_vss_step_mv = {1e3 * (sampled - before_vss):.4f}")

    # RAMP IN THE SECOND READ
    end = _sample_end(waves, second)
    level = ev.value_at(time, vdd, second[0])
    change = ev.value_at(time, vdd, end) - level
    if abs(change) < 0.05:
        raise MeasureError(f"vdd moved by {1e3 * change:.1f} mV in the second READ, not by a 100 mV ramp")
    edge = "rise" if change > 0 else "fall"
    ramp_start = _first(ev.crossings(time, vdd, level + 0.05 * change, edge), second[0], "start of the vdd ramp")
    ramp_end = _first(ev.crossings(time, vdd, level + 0.95 * change, edge), ramp_start, "end of the vdd ramp")
    _inside(ramp_start, second, "vdd ramp")
    _inside(ramp_end, second, "vdd ramp")
    span = (ramp_start - 0.1e-6, ramp_end + 0.1e-6)
    moved = ev.value_at(time, vdd, span[1]) - ev.value_at(time, vdd, span[0])
    output = ev.value_at(time, out, span[1]) - ev.value_at(time, out, span[0])
    amplifier = ev.value_at(time, waves["csa"], span[1]) - ev.value_at(time, waves["csa"], span[0])
    peak = ev.maximum(time, waves["shaper"], pulses[1], second[0])
    sampled = ev.value_at(time, waves["adc"], end)
    hold = ev.value_at(time, waves["hold"], end)
    print(f"ramp_mv = {1e3 * moved:.2f}")
    print(f"read_vdd_ratio = {output / moved:.5f}")
    print(f"ramp_csa_mv = {1e3 * amplifier:.2f}")
    print(f"ramp_err_out_mv = {1e3 * (sampled - peak):.4f}")
    print(f"ramp_err_hold_mv = {1e3 * (hold - peak):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.supply", description="Figures of the supply bench.")
    parser.add_argument("folder", type=Path, help="the run folder that holds the bench's waves.dat")
    options = parser.parse_args(argv)
    return measure_run(options.folder, SIGNALS, supply)


if __name__ == "__main__":
    sys.exit(main())
