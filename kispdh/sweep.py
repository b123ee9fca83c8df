"""Long records on the Verilog-A model: amplitude sweep and random pulse trains through the RTL sequencer."""
import argparse
import datetime
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import events as ev
from . import model
from . import stimulus as st
from .waves import MeasureError, read

ROOT = model.ROOT
SEQUENCER = ROOT / "build" / "kispdh_sequencer.vvp"
LIMIT_MV = 8.0
SWEEP_STEP = 0.01
SWEEP_LOW, SWEEP_HIGH = 0.4, 2.6
RATES_KHZ = [1, 10, 30, 100]
LOGIC_LEVEL = 0.6
SWITCH_LEVEL = 1.5
START = 10e-6                 # first event, after WAKE and SETTLE
PULSE_WIDTH = 20e-9


class Corner:
    """Fitted parameters, figures and SPICE header of one corner, as make model leaves them."""

    def __init__(self, folder):
        folder = Path(folder)
        for name in ("model_params.json", "figures.json", "header.spice"):
            if not (folder / name).is_file():
                raise MeasureError(f"{folder / name} is missing; make model writes it")
        self.folder = folder
        self.name = folder.name
        self.params = json.loads((folder / "model_params.json").read_text())
        self.figures = json.loads((folder / "figures.json").read_text())
        self.header = folder / "header.spice"
        text = self.header.read_text()
        self.vdd = float(_param(text, "vdd"))
        self.vddd = float(_param(text, "vddd"))


def _param(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".param" and words[1].startswith(f"{name}="):
            return words[1].split("=", 1)[1]
    raise MeasureError(f"the header sets no {name}")


# AMPLITUDE SWEEP
def sweep_levels():
    count = int(round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP)) + 1
    return [SWEEP_LOW + SWEEP_STEP * index for index in range(count)]


def alternate(levels):
    """Largest, smallest, next largest and so on, so that each capture follows one from the far end of the range."""
    ordered = sorted(levels)
    result = []
    while ordered:
        result.append(ordered.pop())
        if ordered:
            result.append(ordered.pop(0))
    return result


def amplitude_sweep(corner, folder, parts=2):
    """Held error of CR-RC pulses on the model's bench, each level one capture, in parts run side by side."""
    levels = sweep_levels()
    shares = [levels[index::parts] for index in range(parts)]
    decks, schedules = [], []
    for index, share in enumerate(shares):
        captures = st.schedule([st.Capture("pulse", level) for level in alternate(share)])
        schedules.append(captures)
        name = f"sweep{index}"
        decks.append((name, model.model_deck(f"amplitude sweep, part {index + 1}", captures, corner.header,
                                             corner.vdd, corner.params, f"{name}.dat"), model.stop_time(captures)))
    model.ngspice(folder, decks)
    rows = []
    for index, captures in enumerate(schedules):
        waves = model.complete(read(Path(folder) / f"sweep{index}.dat"), model.stop_time(captures))
        rows += model.capture_rows(waves, captures, hold="nch#hold")
    return sorted(rows, key=lambda row: row["peak"])


def integral_nonlinearity(peaks, sampled):
    """Largest deviation of the sampled output from its least-squares line against the peak, in mV."""
    peaks = np.asarray(peaks, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    if peaks.size < 3 or peaks.shape != sampled.shape:
        raise MeasureError(f"{peaks.size} peaks against {sampled.size} samples")
    slope, offset = np.polyfit(peaks, sampled, 1)
    residual = sampled - (slope * peaks + offset)
    return float(1e3 * residual[np.argmax(np.abs(residual))]), float(slope), residual


# PULSE TRAINS
def poisson_train(rate, count, seed, start=START):
    """Arrival times and peaks of count pulses at rate per second, peaks uniform over the range."""
    rng = np.random.default_rng(seed)
    gaps = rng.exponential(1 / rate, count)
    times = start + np.cumsum(gaps) - gaps[0]
    peaks = rng.uniform(SWEEP_LOW, SWEEP_HIGH, count)
    return times, peaks


def detector_pwl(times, charges, edge=1e-9):
    """Rectangular detector currents with 1 ns edges, summed where two arrivals overlap."""
    times, charges = np.asarray(times, dtype=float), np.asarray(charges, dtype=float)
    starts = np.concatenate([times, times + edge, times + PULSE_WIDTH, times + PULSE_WIDTH + edge])
    breaks = np.unique(np.concatenate([[0.0], starts]))
    current = np.zeros_like(breaks)
    for time, charge in zip(times, charges):
        level = charge / PULSE_WIDTH
        corners = [time, time + edge, time + PULSE_WIDTH, time + PULSE_WIDTH + edge]
        current += np.interp(breaks, corners, [0.0, level, level, 0.0], left=0.0, right=0.0)
    return " ".join(f"{time:.9e} {value:.6e}" for time, value in zip(breaks, current))


def train_deck(corner, times, peaks, stop, waves):
    """The model with the RTL sequencer in d_cosim and the microcontroller of benches/mcu.spice."""
    gain = corner.figures["model_gain_mv_per_fc"] * 1e-3 / 1e-15
    charges = (np.asarray(peaks) - st.VBASE) / gain
    lines = [
        f"kispdh model: pulse train of {len(times)} events",
        f".include {corner.header}",
        f".include {ROOT / 'benches' / 'mcu.spice'}",
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        f"vddd vddd 0 {corner.vddd}",
        *st.vbl_leg(),
        "",
        "* LOGIC PINS",
        "* The clock reaches only the co-simulated logic, so it is a square wave without breakpoints, which",
        "* leaves the time step to the analog part: a PULSE source here took 350 points per microsecond.",
        f"bclk clk 0 v = {corner.vddd}*u(sin(6.283185307*16e6*(time-10n)))",
        f"vrst rst_drive 0 pwl(0 0 0.1u 0 0.102u {corner.vddd})",
        "rrst rst_drive rst_n 100",
        f"venable enable_drive 0 pwl(0 0 0.2u 0 0.202u {corner.vddd})",
        "renable enable_drive enable 100",
        "vtest test 0 0",
        "",
        "* SEQUENCER",
        f".model seq_in adc_bridge(in_low={0.5 * corner.vddd} in_high={0.5 * corner.vddd} rise_delay=0.1n "
        "fall_delay=0.1n)",
        f".model peak_in adc_bridge(in_low={0.5 * corner.vdd} in_high={0.5 * corner.vdd} rise_delay=0.1n "
        "fall_delay=0.1n)",
        f".model seq_out dac_bridge(out_low=0 out_high={corner.vddd} t_rise=0.3n t_fall=0.3n)",
        f".model switch_out dac_bridge(out_low=0 out_high={corner.vdd} t_rise=5n t_fall=5n)",
        f'.model seq d_cosim simulation="ivlng" sim_args=["{SEQUENCER}"]',
        "ain [clk rst_n enable test read_done] [d_clk d_rst_n d_enable d_test d_read_done] seq_in",
        "apeak [peak] [d_peak] peak_in",
        "aseq [d_clk d_rst_n d_enable d_test d_read_done d_peak]",
        "+ [d_ready d_valid d_timeout d_pd d_csa_rst d_bl d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_inj] seq",
        "aout [d_ready d_valid d_timeout] [ready valid timeout] seq_out",
        "* the 3.3 V switch controls with the level shifters' edges",
        "aswitch [d_csa_rst d_bl d_s1 d_s2 d_s3 d_s4 d_s5 d_s6] [csa_rst bl s1 s2 s3 s4 s5 s6] switch_out",
        "",
        "* CHANNEL MODEL",
        model.model_card("channel", corner.params),
        "nch vdd vss det csa_out shaper csa_rst bl shaper out vbl s1 s2 s3 s4 s5 s6 peak channel",
        "cdet det vdd 10p",
        "cshaper shaper vss 20f",
        "cout out vss 20f",
        "cpeak peak vss 20f",
        f"idet vdd det pwl({detector_pwl(times, charges)})",
        "",
        "* MICROCONTROLLER",
        "xmcu vdd 0 clk valid out adc vpre read_done kispdh_mcu",
        "vpre vpre 0 1.5",
        "",
        ".control",
        "set num_threads=1",
        "set xtrtol=15",
        "save v(shaper) v(adc) v(valid) v(ready) v(xmcu.sample) v(nch#hold)",
        f"tran 10n {stop:.6e} 0 10n",
        "linearize v(shaper) v(adc) v(valid) v(ready) v(xmcu.sample) v(nch#hold)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {waves} v(shaper) v(adc) v(valid) v(ready) v(xmcu.sample) v(nch#hold)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def completed_peak(time, shaper, start, end, fall=1e-3):
    """Largest shaper value in the window that the input later fell below by fall.

    A pulse still rising when READ opens S2 is not what the hold captured, so its edge does not count."""
    inside = (time >= start) & (time <= end)
    values = shaper[inside]
    if values.size < 2:
        raise MeasureError(f"no samples between {start:.4g} and {end:.4g} s")
    later_minimum = np.minimum.accumulate(values[::-1])[::-1]
    completed = values[later_minimum <= values - fall]
    return float(completed.max() if completed.size else values.max())


def train_captures(waves, times):
    """Every presented value against the shaper peak that its capture window held, and the events lost."""
    time = waves.time
    armed = ev.high_windows(time, waves["ready"], LOGIC_LEVEL)
    presented = []
    for start, end in ev.high_windows(time, waves["valid"], LOGIC_LEVEL):
        before = [window for window in armed if window[1] <= start + 1e-9]
        if not before:
            raise MeasureError(f"valid rose at {start * 1e6:.3f} us with no armed window before it")
        window = before[-1]
        falls = [fall for fall in ev.crossings(time, waves["xmcu.sample"], SWITCH_LEVEL, "fall") if start < fall <= end]
        if not falls:
            raise MeasureError(f"the ADC switch never opened while valid was high from {start * 1e6:.3f} us")
        peak = completed_peak(time, waves["shaper"], window[0], window[1])
        sampled = ev.value_at(time, waves["adc"], falls[-1])
        presented.append({"valid": start, "peak": peak, "sampled": sampled, "err_mv": 1e3 * (sampled - peak)})
    times = np.asarray(times)
    inside = times[times < time[-1] - 10e-6]
    caught = sum(1 for when in inside if any(start <= when < end for start, end in armed))
    return presented, len(inside), caught


def run_trains(corner, folder, pairs, seed):
    """Runs up to two trains side by side; each rate has its own seed offset so the trains differ."""
    decks, plans = [], []
    for rate_khz, count in pairs:
        times, peaks = poisson_train(rate_khz * 1e3, count, seed * 1000 + rate_khz)
        stop = float(times[-1]) + 15e-6
        name = f"train_{rate_khz}khz"
        decks.append((name, train_deck(corner, times, peaks, stop, f"{name}.dat"), stop))
        plans.append((rate_khz, name, times, stop))
    model.ngspice(folder, decks)
    trains = []
    for rate_khz, name, times, stop in plans:
        waves = model.complete(read(Path(folder) / f"{name}.dat"), stop - 50e-9)
        presented, events, armed = train_captures(waves, times)
        trains.append({"rate_khz": rate_khz, "events": events, "armed_events": armed, "presented": presented,
                       "stop": stop, "cpu_s": ngspice_cpu(Path(folder) / f"{name}.log")})
    return trains


def ngspice_cpu(log):
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("Total elapsed time"):
            return float(line.split("=")[1].split()[0])
    return float("nan")


# RESULTS
def summary(sweep_rows, trains):
    peaks = [row["peak"] for row in sweep_rows]
    sampled = [row["sampled"] for row in sweep_rows]
    errors = np.array([row["err_out_mv"] for row in sweep_rows])
    inl, slope, residual = integral_nonlinearity(peaks, sampled)
    presented = [value for train in trains for value in train["presented"]]
    judged = [dict(value, rate_khz=train["rate_khz"]) for train in trains for value in train["presented"]
              if value["peak"] <= SWEEP_HIGH]
    misses = [value for value in judged if abs(value["err_mv"]) > LIMIT_MV]
    over_range = [dict(value, rate_khz=train["rate_khz"]) for train in trains for value in train["presented"]
                  if value["peak"] > SWEEP_HIGH]
    return {
        "sweep_points": len(sweep_rows),
        "sweep_error_min_mv": float(errors.min()), "sweep_error_max_mv": float(errors.max()),
        "inl_mv": inl, "gain": slope,
        "events": sum(train["events"] for train in trains),
        "presented": len(presented),
        "train_error_min_mv": min((value["err_mv"] for value in judged), default=float("nan")),
        "train_error_max_mv": max((value["err_mv"] for value in judged), default=float("nan")),
        "judged": len(judged),
        "misses": misses,
        "over_range": over_range,
        "rates": [{"rate_khz": train["rate_khz"], "events": train["events"], "armed_events": train["armed_events"],
                   "presented": len(train["presented"]),
                   "lost_pct": 100 * (1 - len(train["presented"]) / train["events"]) if train["events"] else float("nan"),
                   "simulated_ms": 1e3 * train["stop"], "cpu_s": train["cpu_s"],
                   "values": train["presented"]} for train in trains],
        "residual_mv": [float(1e3 * value) for value in residual],
    }


def plots(sweep_rows, trains, result, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    peaks = [row["peak"] for row in sweep_rows]
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.plot(peaks, [row["err_out_mv"] for row in sweep_rows], label="held error, output minus peak")
    axes.plot(peaks, result["residual_mv"], label="deviation from the best line (INL)")
    axes.axhline(LIMIT_MV, color="grey", linestyle=":")
    axes.axhline(-LIMIT_MV, color="grey", linestyle=":")
    axes.set_xlabel("shaper peak (V)")
    axes.set_ylabel("mV")
    axes.set_ylim(-10, 10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "sweep_amplitude.png")
    plt.close(figure)

    errors = [value["err_mv"] for train in trains for value in train["presented"] if value["peak"] <= SWEEP_HIGH]
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.hist(errors, bins=np.arange(-10, 10.01, 0.25))
    axes.set_title(f"{len(errors)} values with the captured peak within {SWEEP_LOW} to {SWEEP_HIGH} V", fontsize=8)
    axes.axvline(LIMIT_MV, color="grey", linestyle=":")
    axes.axvline(-LIMIT_MV, color="grey", linestyle=":")
    axes.set_xlabel("presented value minus captured peak (mV)")
    axes.set_ylabel("captures")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "sweep_histogram.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    rates = [rate["rate_khz"] for rate in result["rates"]]
    axes.semilogx(rates, [rate["lost_pct"] for rate in result["rates"]], marker="o")
    axes.set_xlabel("mean pulse rate (kHz)")
    axes.set_ylabel("events not presented (%)")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(folder / "sweep_dead_time.png")
    plt.close(figure)


def write_rst(path, result, corner, command, date):
    rate_rows = "\n".join(
        f"   * - {rate['rate_khz']}\n     - {rate['events']}\n     - {rate['armed_events']}\n"
        f"     - {rate['presented']}\n     - {rate['lost_pct']:.1f}\n     - {rate['simulated_ms']:.2f}\n"
        f"     - {rate['cpu_s']:.0f}" for rate in result["rates"])
    if result["misses"]:
        miss_text = "Presented values more than 8 mV from the peak they captured:\n\n" + "\n".join(
            f"- {miss['rate_khz']} kHz train, valid at {1e6 * miss['valid']:.3f} us: peak {miss['peak']:.4f} V, "
            f"presented {miss['sampled']:.4f} V, error {miss['err_mv']:.2f} mV" for miss in result["misses"])
    else:
        miss_text = "No presented value within the input range was more than 8 mV from the peak it captured."
    over = result["over_range"]
    if over:
        miss_text += (f"\n\n{len(over)} captures were pile-ups whose shaper peak passed the {SWEEP_HIGH} V top of the "
                      "input range. They are not judged, because the model's shaper has no output limit while its OTA "
                      "output stops at vdd:\n\n" + "\n".join(
                          f"- {value['rate_khz']} kHz train, valid at {1e6 * value['valid']:.3f} us: peak "
                          f"{value['peak']:.3f} V, presented {value['sampled']:.4f} V" for value in over))
    figures = corner.figures
    cost = 1e3 * sum(rate["cpu_s"] for rate in result["rates"]) / sum(1e3 * rate["simulated_ms"]
                                                                      for rate in result["rates"])
    text = f""".. Generated by make sweep (kispdh/sweep.py); do not edit.

Model sweeps
============

These figures come from the Verilog-A model, not from transistors. The model was fitted by
``signoff sim signoff/kispdh.toml model --corner {corner.name}`` against the extracted core at {corner.name}, where it
agreed with the core within {figures['agree_mv']:.2f} mV on held-peak error (see the model page). The records
were made by ``{command}`` on {date}.

Amplitude sweep
---------------

CR-RC pulses of 1 us peaking time from {SWEEP_LOW} to {SWEEP_HIGH} V in {1e3 * SWEEP_STEP:.0f} mV steps
({result['sweep_points']} captures) run through the model on the core's bench: the switch sequence of the sequencer,
READ entered 0.5 us after the peak and the 5 pF ADC capacitor sampled 2.06 us into READ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Held error, output minus peak
     - {result['sweep_error_min_mv']:.2f} to {result['sweep_error_max_mv']:.2f} mV
   * - Integral nonlinearity, largest deviation from the least-squares line
     - {result['inl_mv']:.2f} mV
   * - Slope of that line
     - {result['gain']:.5f}

.. image:: sweep_amplitude.png

Random pulse trains
-------------------

Detector pulses arrive as Poisson trains (seed fixed) with peaks uniform over {SWEEP_LOW} to {SWEEP_HIGH} V and
run through the model's charge amplifier and shaper. The sequencer is the RTL in ngspice's d_cosim with Icarus, and
the microcontroller of ``benches/mcu.spice`` samples each presented value and answers ``read_done``. Each value is
compared with the largest completed shaper peak of the armed window that it closed. A pulse still rising
when READ opens S2 is not part of that capture, so its edge does not count; if the hold had followed it, the value
would show as an error. An event counts as armed when it
arrives while ``ready`` is high, and as lost when no value is presented for it (dead time, pile-up in TRACK, and
pulses discarded next to a hold refresh).

Every train lasts about 20 ms, because a model run with the co-simulated sequencer took {cost:.0f} ms of CPU per
simulated microsecond. Low rates therefore have few events, and their losses carry a large statistical error.

.. list-table::
   :header-rows: 1

   * - Rate (kHz)
     - Events
     - Armed
     - Presented
     - Lost (%)
     - Simulated (ms)
     - CPU (s)
{rate_rows}

Over all trains, {result['presented']} of {result['events']} events were presented. The {result['judged']} values
whose captured peak lay within the input range were off by {result['train_error_min_mv']:.2f} to
{result['train_error_max_mv']:.2f} mV.

{miss_text}

.. image:: sweep_histogram.png

.. image:: sweep_dead_time.png
"""
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.sweep")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--events", type=int, nargs="+", default=[20, 200, 600, 2000],
                        help="events per rate, in the order of --rates")
    parser.add_argument("--rates", type=int, nargs="+", default=RATES_KHZ)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "sweep.rst")
    args = parser.parse_args(argv)
    if len(args.events) != len(args.rates):
        parser.error("give one event count per rate")
    folder = ROOT / "build" / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = Corner(ROOT / "build" / "model" / args.corner)
        sweep_rows = amplitude_sweep(corner, folder)
        trains = []
        order = sorted(zip(args.rates, args.events), key=lambda pair: pair[1] / pair[0], reverse=True)
        # the two longest trains first, side by side, then the others
        for first in range(0, len(order), 2):
            trains += run_trains(corner, folder, order[first:first + 2], args.seed)
    except (MeasureError, model.SimulationError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    trains.sort(key=lambda train: train["rate_khz"])
    result = summary(sweep_rows, trains)
    (folder / "sweep.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    plots(sweep_rows, trains, result, args.output.parent)
    command = "make sweep"
    write_rst(args.output, result, corner, command, datetime.date.today().isoformat())
    for rate in result["rates"]:
        print(f"{rate['rate_khz']} kHz: {rate['presented']} of {rate['events']} events presented, "
              f"{rate['lost_pct']:.1f}% lost, {rate['cpu_s']:.0f} s")
    print(f"sweep: error {result['sweep_error_min_mv']:.2f} to {result['sweep_error_max_mv']:.2f} mV, "
          f"INL {result['inl_mv']:.2f} mV; trains: {len(result['misses'])} values off by more than {LIMIT_MV} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
