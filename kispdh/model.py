"""Fit of the Verilog-A channel model from block runs at one corner, and its agreement with the extracted core."""
import argparse
import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import events as ev
from . import stimulus as st
from .waves import MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "kispdh_channel.osdi"
PDK_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

CORE_PINS = "vdd vss {pin} out vg vbl s1 s1_b s2 s2_b s3 s3_b s4 s4_b s5 s5_b s6 s6_b pd pd_b ibias"
MODEL_PINS = "vdd vss {det} {csa_out} {shaper} vss vss {pin} {out} {vbl} s1 s2 s3 s4 s5 s6 {peak}"

HOLD_CAP = 2e-12
RAMP_RATE = 0.2e6                     # WRITE ramp slope, as a fraction of the level above VBASE per second
RAMP_TIME = 300e-9
DROOP_READ = 4e-6                     # extra READ time of the droop captures
PULSE_PEAKS = [2.6, 0.4, 2.16, 0.84, 1.72, 1.28]
# written levels, each reached by a WRITE ramp; 1.3 and 1.6 V lie near the crossover of the input pairs
FIT_LEVELS = [2.6, 0.4, 2.0, 1.0, 1.6, 1.3]
GRID_GM = [30e-6 * 1.25 ** index for index in range(11)]
GRID_VG_CAP = [20e-15, 40e-15, 80e-15, 160e-15]
FIT_ITERATIONS = 3
FRONT_END_STOP = 4.5e-6
CHARGE_START = 0.2e-6                 # detector pulse of the model's front end, before the first capture
RAMP_WINDOW = np.arange(0.0, RAMP_TIME + 200e-9, 10e-9)

# design values that the block runs do not set
DEFAULTS = {
    "ota_gain": 2000.0, "ota_imax": 40e-6, "ota_cout": 30e-15, "vg_cap": 100e-15, "gm_low": 100e-6,
    "gm_high": 100e-6, "gm_cross": 0.0, "offset_low": 0.0, "offset_high": 0.0, "pair_cross": 1.5, "pair_width": 0.2,
    "pedestal_cap": 0.0, "droop_low": 0.0, "droop_high": 0.0, "cf": 200e-15, "c1": 2.2e-12, "c2": 0.4e-12,
}


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no complete waves."""


# DECKS
def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk / name}.osdi" for name in PDK_OSDI]
    lines.append(f"osdi {OSDI}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def control(vectors, stop, waves):
    return [
        ".control",
        "set num_threads=1",
        f"save {' '.join(vectors)}",
        f"tran 5n {stop:.6e} 0 20n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waves} {' '.join(vectors)}",
        "rusage all",
        ".endc",
        ".end",
    ]


def stop_time(captures):
    return captures[-1].reset + 0.2e-6


def core_deck(title, captures, header, netlist, vdd, waves="waves.dat"):
    lines = [f"kispdh model bench: {title}", f".include {header}", f".include {netlist}"]
    lines += st.drive_deck(captures, vdd)
    lines += ["", "* CORE", f"xdut {CORE_PINS.format(pin='in')} pdh_core"]
    lines += control(["v(in)", "v(adc)", "v(out)", "v(xdut.hold)", "v(vg)"], stop_time(captures), waves)
    return "\n".join(lines) + "\n"


def model_card(name, params):
    words = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return f".model {name} kispdh_channel {words}"


def model_deck(title, captures, header, vdd, params, waves="waves.dat", charge=None):
    """The model on the core's bench; with charge, a detector pulse also runs through its front end."""
    lines = [f"kispdh model bench: {title}", f".include {header}"]
    lines += st.drive_deck(captures, vdd)
    lines += ["", "* MODEL", model_card("channel", params)]
    lines.append("nch " + MODEL_PINS.format(det="det", csa_out="csa_out", shaper="shaper", pin="in", out="out",
                                            vbl="vbl", peak="peak") + " channel")
    lines += ["cdet det vdd 10p", "cshaper shaper vss 20f", "cpeak peak vss 20f"]
    vectors = ["v(in)", "v(adc)", "v(out)", "v(nch#hold)", "v(nch#vg)"]
    if charge is not None:
        start, coulomb = charge
        lines.append(f"iq vdd det pwl(0 0 {start:.6e} 0 {start + 1e-9:.6e} {coulomb / 20e-9:.6e} "
                     f"{start + 20e-9:.6e} {coulomb / 20e-9:.6e} {start + 21e-9:.6e} 0)")
        vectors.append("v(shaper)")
    lines += control(vectors, stop_time(captures), waves)
    return "\n".join(lines) + "\n"


def grid_deck(capture, header, vdd, base, grid, waves="grid.dat"):
    """Copies of the model with their own input wire, one per parameter set, through one WRITE ramp.

    The run ends before READ, so no hold is reset onto the shared VBL leg."""
    captures = st.schedule([capture])
    lines = ["kispdh model bench: loop grid", f".include {header}"]
    lines += st.drive_deck(captures, vdd)
    vectors = ["v(in)"]
    for index, point in enumerate(grid):
        lines.append(model_card(f"channel{index}", {**base, **point}))
        pins = MODEL_PINS.format(det=f"det{index}", csa_out=f"csa{index}", shaper=f"shaper{index}", pin=f"in{index}",
                                 out=f"out{index}", vbl="vbl", peak=f"peak{index}")
        lines += [f"rin{index} shape in{index} 1k", f"cin{index} in{index} vss 20f", f"cout{index} out{index} vss 5p",
                  f"n{index} {pins} channel{index}", f"cdet{index} det{index} vdd 10p"]
        vectors.append(f"v(n{index}#hold)")
    lines += control(vectors, grid_stop(captures[0]), waves)
    return "\n".join(lines) + "\n"


def grid_stop(capture):
    return capture.step_time + RAMP_WINDOW[-1] + 0.1e-6


def front_end_deck(header, netlist, vdd, charge=10e-15, start=2e-6, stop=FRONT_END_STOP, waves="front.dat"):
    """CSA and shaper with the bias cell, held armed, loaded by the core; a charge pulse into 10 pF."""
    lines = [
        "kispdh model bench: charge amplifier and shaper",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ibias 0 ibias 10u",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        "* switch controls through 1 kOhm: bias on, CSA reset and baseline switch open, core in WRITE",
        "rpd low pd 1k", "rpd_b high pd_b 1k", "rrst low rst 1k", "rrst_b high rst_b 1k",
        "rbl low bl 1k", "rbl_b high bl_b 1k",
        "rs1 high s1 1k", "rs1_b low s1_b 1k", "rs2 high s2 1k", "rs2_b low s2_b 1k",
        "rs3 low s3 1k", "rs3_b high s3_b 1k", "rs4 low s4 1k", "rs4_b high s4_b 1k",
        "rs5 low s5 1k", "rs5_b high s5_b 1k", "rs6 low s6 1k", "rs6_b high s6_b 1k",
        "cdet in vdd 10p",
        f"iq vdd in pwl(0 0 {start:.6e} 0 {start + 1e-9:.6e} {charge / 20e-9:.6e} {start + 20e-9:.6e} "
        f"{charge / 20e-9:.6e} {start + 21e-9:.6e} 0)",
        "xbias vdd vss ibias pd pd_b ib_csa ib_shaper ib_pdh ib_comp vbase vbl bias",
        "xcsa vdd vss in csa_out rst rst_b pd pd_b ib_csa csa",
        "xshaper vdd vss csa_out shaper_out vbase bl bl_b pd pd_b ib_shaper shaper",
        "xpdh vdd vss shaper_out out vg vbl s1 s1_b s2 s2_b s3 s3_b s4 s4_b s5 s5_b s6 s6_b pd pd_b ib_pdh pdh_core",
        "xw_in in vss cparasitic c=20f", "xw_csa csa_out vss cparasitic c=20f",
        "xw_shaper shaper_out vss cparasitic c=20f", "xw_vbase vbase vss cparasitic c=20f",
        "xw_vbl vbl vss cparasitic c=20f", "xw_out out vss cparasitic c=20f", "xw_vg vg vss cparasitic c=20f",
        "xw_comp ib_comp vss cparasitic c=20f",
        "* The CSA input is held only by its GOhm feedback device, so its nodes start near their quiescent levels.",
        f".nodeset v(in)={vdd - 0.6:.3f} v(csa_out)={vdd - 0.6:.3f} v(xcsa.va)={vdd - 0.6:.3f} "
        f"v(xcsa.vrf)={vdd - 1.65:.3f}",
        ".options noopiter rshunt=1e12",
    ]
    lines += control(["v(shaper_out)", "v(in)"], stop, waves)
    return "\n".join(lines) + "\n"


# RUNS
def ngspice(folder, decks):
    """Runs up to two decks at once; any failure, error line or short run raises."""
    if len(decks) > 2:
        raise ValueError(f"{len(decks)} decks at once; the bench runs two at most")
    folder = Path(folder)
    spiceinit(folder)
    running = []
    for name, text, stop in decks:
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        running.append((name, stop, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                          stderr=subprocess.STDOUT)))
    failures = []
    for name, stop, log, process in running:
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if process.returncode != 0 or errors:
            failures.append(f"{name}: exit {process.returncode}; {'; '.join(errors[:3])}")
    if failures:
        raise SimulationError("; ".join(failures))


def complete(waves, stop):
    if waves.time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ended at {waves.time[-1]:.4g} s, before {stop:.4g} s")
    return waves


# MEASURES
def capture_rows(waves, captures, hold="xdut.hold", source="in"):
    """Peak, sampled output and hold of each capture, as benches/core.sp takes them."""
    time = waves.time
    rows = []
    for capture in captures:
        peak = ev.maximum(time, waves[source], capture.start, capture.read)
        sampled = ev.value_at(time, waves["adc"], capture.sampled)
        held = ev.value_at(time, waves[hold], capture.sampled)
        rows.append({"kind": capture.kind, "peak": peak, "sampled": sampled, "hold": held,
                     "err_out_mv": 1e3 * (sampled - peak), "err_hold_mv": 1e3 * (held - peak)})
    return rows


def ramp_lag(waves, capture, hold="xdut.hold", source="in", check=True):
    """Hold minus input over RAMP_WINDOW of a WRITE ramp, less its value just before, as a fraction of the ramp."""
    time = waves.time
    before = capture.step_time - 5e-9
    settled = ev.value_at(time, waves[hold], before) - ev.value_at(time, waves[source], before)
    lag = np.array([ev.value_at(time, waves[hold], capture.step_time + dt)
                    - ev.value_at(time, waves[source], capture.step_time + dt) for dt in RAMP_WINDOW]) - settled
    if check and not -1.2 < lag.min() / capture.step < -0.02:
        raise MeasureError(f"the hold lags a {1e3 * capture.step:.1f} mV WRITE ramp at {capture.peak:.2f} V "
                           f"by {-1e3 * lag.min():.2f} mV")
    return lag / capture.step


def ramp_pole(lag, capture):
    """Loop pole in Hz from the steady lag at the end of a WRITE ramp, lag = slope tau."""
    end = float(np.interp(capture.duration, RAMP_WINDOW, lag)) * capture.step
    return (capture.step / capture.duration) / -end / (2 * math.pi) if end < 0 else float("nan")


def droop(waves, capture, node="xdut.hold"):
    """Slope of the hold in V/s over the extended READ of a droop capture, after the ADC load has settled."""
    return ev.slope(waves.time, waves[node], capture.read + 2e-6, capture.sampled - 0.1e-6)


def read_settle(waves, capture, tolerance=1e-3):
    """Time from the ADC switch closing until the ADC stays within tolerance of its sampled value."""
    time, adc = waves.time, waves["adc"]
    final = ev.value_at(time, adc, capture.sampled)
    inside = (time >= capture.sample_close) & (time <= capture.sampled)
    outside = time[inside][np.abs(adc[inside] - final) > tolerance]
    if len(outside) == 0:
        return 0.0
    return float(outside[-1] - capture.sample_close)


def front_end(waves, start=2e-6, charge=10e-15, node="shaper_out"):
    time = waves.time
    base = ev.value_at(time, waves[node], start - 0.05e-6)
    peak = ev.maximum(time, waves[node], start, time[-1])
    inside = (time >= start) & (time <= time[-1])
    when = float(time[inside][np.argmax(waves[node][inside])])
    gain = 1e3 * (peak - base) / (charge * 1e15)
    peaking = 1e6 * (when - start - 10e-9)
    if not (0.5 < peaking < 2.0 and gain > 1):
        raise MeasureError(f"no shaped pulse: {gain:.3f} mV/fC peaking at {peaking:.3f} us")
    return gain, peaking


def agreement(core_mv, model_mv):
    """Largest magnitude of model minus core error over the amplitudes."""
    core_mv = np.asarray(core_mv, dtype=float)
    model_mv = np.asarray(model_mv, dtype=float)
    if core_mv.size == 0 or core_mv.shape != model_mv.shape:
        raise MeasureError(f"{core_mv.size} core errors against {model_mv.size} model errors")
    if not (np.all(np.isfinite(core_mv)) and np.all(np.isfinite(model_mv))):
        raise MeasureError("an error that is not finite")
    return float(np.max(np.abs(model_mv - core_mv)))


# FIT
def fit_offset(levels, read_mv, gain, vmid):
    """Offset against common mode: crossover from the PMOS pair (low) to the NMOS pair (high).

    READ leaves out - hold = offset - (V - vdd/2)/A0, so the offset is read back from that difference."""
    levels = np.asarray(levels, dtype=float)
    target = np.asarray(read_mv, dtype=float) * 1e-3 + (levels - vmid) / gain
    best = None
    for cross in np.arange(0.6, 2.41, 0.05):
        for width in (0.05, 0.1, 0.15, 0.2, 0.3, 0.4):
            weight = 1 / (1 + np.exp(-(levels - cross) / width))
            basis = np.column_stack([1 - weight, weight])
            solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
            residual = float(np.sum((basis @ solution - target) ** 2))
            if best is None or residual < best[0]:
                best = (residual, solution, cross, width)
    _, (low, high), cross, width = best
    return {"offset_low": float(low), "offset_high": float(high), "pair_cross": float(cross),
            "pair_width": float(width)}


def fit_static(levels, core_mv, model_mv, params, vdd):
    """Corrects A0 and the READ-entry pedestal so that the model's static error line meets the core's.

    The error of a written level goes as pedestal + (Vg - V)/A0, so a straight line through the
    difference moves 1/A0 by its slope and the pedestal charge by its intercept."""
    levels = np.asarray(levels, dtype=float)
    difference = (np.asarray(core_mv, dtype=float) - np.asarray(model_mv, dtype=float)) * 1e-3
    slope, intercept = np.polyfit(levels, difference, 1)
    inverse_gain = 1 / params["ota_gain"] - slope
    fitted = dict(params)
    fitted["ota_gain"] = 1 / inverse_gain if inverse_gain > 1 / 1e6 else 1e6
    # S2 opens at READ entry, a vdd fall on its control, so the hold moves by -pedestal_cap vdd / CH
    fitted["pedestal_cap"] = params["pedestal_cap"] - intercept * HOLD_CAP / vdd
    return fitted


def fit_front_end(params, gain, peaking, model_gain, model_peaking):
    """Scales the shaper's time constants by the peaking ratio and Cf by the gain ratio."""
    scale = peaking / model_peaking
    return {"c1": params["c1"] * scale, "c2": params["c2"] * scale, "cf": params["cf"] * model_gain / gain}


def best_gm(core_response, responses, grid_gm):
    """Transconductance whose ramp response is nearest the core's, refined by a parabola in log(gm)."""
    errors = np.array([np.sqrt(np.mean((response - core_response) ** 2)) for response in responses])
    index = int(np.argmin(errors))
    if 0 < index < len(grid_gm) - 1:
        x = np.log(grid_gm[index - 1:index + 2])
        a, b, _ = np.polyfit(x, errors[index - 1:index + 2], 2)
        if a > 0:
            return float(np.exp(np.clip(-b / (2 * a), x[0], x[2]))), float(errors[index])
    return float(grid_gm[index]), float(errors[index])


def fit_loop(core_responses, grid_responses, grid_gm, grid_cap, shares):
    """Mirror gate capacitance shared by every level, and gm of each pair from the steps at their levels.

    grid_responses[cap][gm] holds the model's ramp responses, one per level."""
    best = None
    for cap_index, cap in enumerate(grid_cap):
        fits = [best_gm(core, [grid_responses[cap_index][gm_index][level] for gm_index in range(len(grid_gm))],
                        grid_gm) for level, core in enumerate(core_responses)]
        total = float(np.sqrt(np.mean([error ** 2 for _, error in fits])))
        if best is None or total < best[0]:
            best = (total, cap, [gm for gm, _ in fits])
    total, cap, gms = best
    shares = np.asarray(shares, dtype=float)
    basis = np.column_stack([1 - shares, shares, 4 * shares * (1 - shares)])
    (low, high, cross), *_ = np.linalg.lstsq(basis, np.asarray(gms), rcond=None)
    floor = min(grid_gm)
    low, high = max(float(low), floor), max(float(high), floor)
    cross = max(float(cross), floor - 0.5 * (low + high))
    return {"vg_cap": cap, "gm_low": low, "gm_high": high, "gm_cross": cross}, total, gms


def nmos_share(levels, params):
    return 1 / (1 + np.exp(-(np.asarray(levels, dtype=float) - params["pair_cross"]) / params["pair_width"]))


# BENCH
def fit_captures():
    captures = [st.Capture("ramp", level, step=RAMP_RATE * RAMP_TIME * (level - st.VBASE), duration=RAMP_TIME)
                for level in FIT_LEVELS]
    captures[0].hold_read = captures[1].hold_read = DROOP_READ
    return st.schedule(captures)


def pulse_captures():
    return st.schedule([st.Capture("pulse", peak) for peak in PULSE_PEAKS])


def bench(folder, header, netlist, vdd, transistors=True):
    """Block runs, fit and agreement; without transistors, the core and front-end runs already in folder are used."""
    folder = Path(folder)
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing; make build compiles it")
    fit, pulses = fit_captures(), pulse_captures()
    figures = {}

    # transistor runs: the written levels and the pulses on the extracted core
    if transistors:
        ngspice(folder, [("core_fit", core_deck("core, written levels", fit, header, netlist, vdd, "core_fit.dat"),
                          stop_time(fit)),
                         ("core_pulses", core_deck("core, CR-RC pulses", pulses, header, netlist, vdd,
                                                   "core_pulses.dat"), stop_time(pulses))])
    core_fit = complete(read(folder / "core_fit.dat"), stop_time(fit))
    core_pulses = complete(read(folder / "core_pulses.dat"), stop_time(pulses))
    core_rows = capture_rows(core_fit, fit)
    levels = [row["peak"] for row in core_rows]
    core_read_mv = [row["err_out_mv"] - row["err_hold_mv"] for row in core_rows]

    # offset against common mode, which also places the crossover of the two pairs
    params = dict(DEFAULTS)
    params.update(fit_offset(levels, core_read_mv, params["ota_gain"], 0.5 * vdd))

    # loop: the model's grid through each WRITE ramp, two at a time, the first beside the front end
    grid = [{"gm_low": gm, "gm_high": gm, "gm_cross": 0.0, "vg_cap": cap} for cap in GRID_VG_CAP for gm in GRID_GM]
    ramps = [st.Capture("ramp", capture.peak, step=capture.step, duration=capture.duration) for capture in fit]
    decks = [(f"grid{index}", grid_deck(ramp, header, vdd, params, grid, f"grid{index}.dat"), grid_stop(ramp))
             for index, ramp in enumerate(ramps)]
    if transistors:
        decks.insert(1, ("front_end", front_end_deck(header, netlist, vdd), FRONT_END_STOP))
    for first in range(0, len(decks), 2):
        ngspice(folder, decks[first:first + 2])
    gain, peaking = front_end(complete(read(folder / "front.dat"), FRONT_END_STOP))
    figures["gain_mv_per_fc"] = gain
    figures["peaking_us"] = peaking
    tau = peaking * 1e-6
    params["c1"] = tau / 437e3
    params["c2"] = tau / 2.5e6
    params["cf"] = (params["c1"] / params["c2"]) / math.e / (gain * 1e-3 / 1e-15)

    # the ramp lag of the core at each level, against the grid's
    core_responses = [ramp_lag(core_fit, capture) for capture in fit]
    grid_responses = [[[] for _ in GRID_GM] for _ in GRID_VG_CAP]
    for index, ramp in enumerate(ramps):
        waves = complete(read(folder / f"grid{index}.dat"), grid_stop(ramp))
        for cap_index in range(len(GRID_VG_CAP)):
            for gm_index in range(len(GRID_GM)):
                grid_responses[cap_index][gm_index].append(
                    ramp_lag(waves, ramp, f"n{cap_index * len(GRID_GM) + gm_index}#hold", check=False))
    loop, loop_rms, _ = fit_loop(core_responses, grid_responses, GRID_GM, GRID_VG_CAP, nmos_share(levels, params))
    params.update(loop)
    low, high = levels.index(min(levels)), levels.index(max(levels))
    figures["write_pole_mhz_low"] = 1e-6 * ramp_pole(core_responses[low], fit[low])
    figures["write_pole_mhz_high"] = 1e-6 * ramp_pole(core_responses[high], fit[high])
    figures["gm_low_us"] = 1e6 * params["gm_low"]
    figures["gm_high_us"] = 1e6 * params["gm_high"]
    figures["gm_cross_us"] = 1e6 * params["gm_cross"]
    figures["mirror_gate_cap_ff"] = 1e15 * params["vg_cap"]
    figures["ramp_fit_rms_pct"] = 100 * loop_rms

    # droop and READ settling from the written levels
    slopes = {capture.peak: droop(core_fit, capture) for capture in fit if capture.hold_read > 0}
    params["droop_low"] = slopes[min(slopes)]
    params["droop_high"] = slopes[max(slopes)]
    figures["droop_v_per_ms_low"] = 1e-3 * params["droop_low"]
    figures["droop_v_per_ms_high"] = 1e-3 * params["droop_high"]
    figures["read_settle_ns"] = 1e9 * max(read_settle(core_fit, capture) for capture in fit)

    # offset, A0 and pedestal: the model on the written levels, corrected from its difference to the core;
    # its front end runs beside them and is scaled to the gain and peaking of the transistors
    for iteration in range(FIT_ITERATIONS):
        params.update(fit_offset(levels, core_read_mv, params["ota_gain"], 0.5 * vdd))
        name = f"model_fit{iteration}"
        ngspice(folder, [(name, model_deck("model, written levels", fit, header, vdd, params, f"{name}.dat",
                                           charge=(CHARGE_START, 10e-15)), stop_time(fit))])
        model_waves = complete(read(folder / f"{name}.dat"), stop_time(fit))
        model_rows = capture_rows(model_waves, fit, hold="nch#hold")
        params = fit_static(levels, [row["err_out_mv"] for row in core_rows],
                            [row["err_out_mv"] for row in model_rows], params, vdd)
        params.update(fit_front_end(params, gain, peaking, *front_end(model_waves, CHARGE_START, node="shaper")))
    figures["ota_gain"] = params["ota_gain"]
    figures["pedestal_mv"] = -1e3 * params["pedestal_cap"] * vdd / HOLD_CAP
    figures["offset_low_mv"] = 1e3 * params["offset_low"]
    figures["offset_high_mv"] = 1e3 * params["offset_high"]

    # agreement: the fitted model on the written levels and on the pulses, which it was not fitted from
    ngspice(folder, [("model_check", model_deck("model, written levels", fit, header, vdd, params,
                                                "model_check.dat"), stop_time(fit)),
                     ("model_pulses", model_deck("model, CR-RC pulses", pulses, header, vdd, params,
                                                 "model_pulses.dat", charge=(CHARGE_START, 10e-15)),
                      stop_time(pulses))])
    check_waves = complete(read(folder / "model_check.dat"), stop_time(fit))
    check_rows = capture_rows(check_waves, fit, hold="nch#hold")
    figures["model_read_settle_ns"] = 1e9 * max(read_settle(check_waves, capture) for capture in fit)
    figures["fit_residual_mv"] = agreement([row["err_out_mv"] for row in core_rows],
                                           [row["err_out_mv"] for row in check_rows])
    core_pulse_rows = capture_rows(core_pulses, pulses)
    model_pulse_waves = complete(read(folder / "model_pulses.dat"), stop_time(pulses))
    model_pulse_rows = capture_rows(model_pulse_waves, pulses, hold="nch#hold")
    figures["model_gain_mv_per_fc"], figures["model_peaking_us"] = front_end(model_pulse_waves, CHARGE_START,
                                                                             node="shaper")
    core_mv = [row["err_out_mv"] for row in core_pulse_rows]
    model_mv = [row["err_out_mv"] for row in model_pulse_rows]
    figures["agree_mv"] = agreement(core_mv, model_mv)
    figures["core_err_out_mv_worst"] = max(core_mv, key=abs)
    figures["model_err_out_mv_worst"] = max(model_mv, key=abs)

    with open(folder / "agreement.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["peak_v", "core_err_out_mv", "model_err_out_mv", "core_err_hold_mv", "model_err_hold_mv"])
        for core, model in sorted(zip(core_pulse_rows, model_pulse_rows), key=lambda pair: pair[0]["peak"]):
            writer.writerow([f"{core['peak']:.4f}", f"{core['err_out_mv']:.4f}", f"{model['err_out_mv']:.4f}",
                             f"{core['err_hold_mv']:.4f}", f"{model['err_hold_mv']:.4f}"])
    (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return figures, params


SIGNOFF_RUNS = ROOT / "build" / "signoff" / "kispdh.sim.model" / "spec" / "model"
COLLECTED = ROOT / "build" / "model"


def parse_figures(text):
    """The name = number lines that the bench printed; a bench without agree_mv failed."""
    figures = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().isidentifier():
            try:
                figures[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasureError(f"garbled figure line: {line.strip()[:60]}") from None
    if "agree_mv" not in figures:
        raise MeasureError("the bench printed no agree_mv")
    return figures


def collect(corner, runs=SIGNOFF_RUNS, target=COLLECTED):
    """Keeps one corner's fit where make sweep reads it, since the next signoff sim replaces the run folder."""
    source, destination = Path(runs) / corner, Path(target) / corner
    figures = parse_figures((source / "command.log").read_text(errors="replace"))
    destination.mkdir(parents=True, exist_ok=True)
    for name in ("model_params.json", "agreement.csv", "header.spice"):
        if not (source / name).is_file():
            raise MeasureError(f"{source / name} is missing")
        (destination / name).write_bytes((source / name).read_bytes())
    (destination / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.model")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("bench", help="block runs, fit and agreement at the corner that signoff sets")
    keep = sub.add_parser("collect", help="keep a corner's fit under build/model for make sweep")
    keep.add_argument("corner")
    refit = sub.add_parser("refit", help="fit and agreement again on the transistor runs of a bench folder")
    refit.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    if args.command == "collect":
        try:
            figures = collect(args.corner)
        except (MeasureError, OSError) as error:
            print(f"model collect failed: {error}", file=sys.stderr)
            return 1
        print(f"{args.corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        return 0
    if args.command == "refit":
        folder = args.folder
        vdd = float(re.search(r"\.param vdd=([0-9.]+)", (folder / "header.spice").read_text()).group(1))
        figures, _ = bench(folder, folder / "header.spice", folder / "cells.spice", vdd, transistors=False)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    if args.command == "bench":
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            print(f"model bench: {missing} is not set; run it through signoff", file=sys.stderr)
            return 2
        try:
            figures, _ = bench(folder, header, netlist, vdd)
        except (SimulationError, MeasureError) as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            return 1
        figures["cpu_s"] = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
