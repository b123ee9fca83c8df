import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from .waves import MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
PULSE = re.compile(r"^pulse (\d+): .*shaper peak (\S+) V")
FAILED = re.compile(r"^measure failed|timestep too small", re.IGNORECASE)
LIMIT_MV = 8.0
TEST_SPREAD_PCT = 4.0


def figures(log):
    """Figures that one run printed, in order, and the shaper peak of each judged pulse."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found, peaks, failures = {}, [], []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if FAILED.search(line):
            failures.append(line[:120])
        pulse = PULSE.match(line)
        if pulse:
            peaks.append(float(pulse.group(2)))
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {match.group(1)} is not finite")
            found.setdefault(match.group(1), []).append(value)
    return found, peaks, failures


def samples(folder):
    """The run folders of one bench: the nominal run, then the samples in seed order."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    nominal = [path for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name] \
        if folder.is_dir() else []
    if not runs:
        raise MeasureError(f"{folder} holds no mismatch sample")
    if len(nominal) != 1:
        raise MeasureError(f"{folder} holds {len(nominal)} nominal runs, not 1")
    return nominal[0], runs


def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    render = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, render(header), rule, *map(render, rows), rule]


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    worst = max(values, key=abs)
    return worst, mean, sigma


class Sample:
    def __init__(self, run, needed, count, peaks=False):
        self.name = run.name
        self.error = None
        # ngspice writes run.log and the measurement script post.log
        try:
            self.found, self.peaks, failures = figures(run / "post.log")
            failures += figures(run / "run.log")[2]
        except MeasureError as error:
            self.found, self.peaks, failures = {}, [], [str(error)]
        missing = [name for name in needed if len(self.found.get(name, [])) != count]
        if failures:
            self.error = failures[0]
        elif peaks and len(self.peaks) != count:
            self.error = f"described {len(self.peaks)} pulses, not {count}"
        elif missing:
            self.error = f"printed no {missing[0]} for each of its {count} captures"


def failed(judged):
    """A list item for each sample that did not run to the end."""
    lines = [f"- {sample.name} failed: {sample.error}" for sample in judged if sample.error]
    return lines + [""] if lines else []


def peak_section(folder, pulses=5):
    nominal, runs = samples(folder)
    judged = [Sample(run, ("err_out_mv", "err_hold_mv"), pulses, peaks=True) for run in runs]
    good = [sample for sample in judged if sample.error is None]
    lines = ["Held-peak error", "---------------", ""]
    lines.append(f"{len(runs)} samples of the peak bench at tt, {pulses} pulses each. "
                 f"{len(good)} ran to the end and {len(runs) - len(good)} did not.")
    lines.append("")
    if good:
        rows = []
        for index in range(pulses):
            peak = sum(sample.peaks[index] for sample in good) / len(good)
            out = statistics([sample.found["err_out_mv"][index] for sample in good])
            hold = statistics([sample.found["err_hold_mv"][index] for sample in good])
            rows.append([str(index + 1), f"{peak:.4f}", f"{out[1]:.3f}", f"{out[2]:.3f}", f"{out[0]:+.3f}",
                         f"{hold[1]:.3f}", f"{hold[2]:.3f}", f"{hold[0]:+.3f}"])
        lines += table(["Pulse", "Peak (V)", "Out mean", "Out sigma", "Out worst", "Hold mean", "Hold sigma",
                        "Hold worst"], rows)
        lines.append("")
        out = statistics([value for sample in good for value in sample.found["err_out_mv"]])
        hold = statistics([value for sample in good for value in sample.found["err_hold_mv"]])
        lines.append(f"Over every pulse of every sample, the output error (``err_out_mv``) has a mean of "
                     f"{out[1]:.3f} mV, a sigma of {out[2]:.3f} mV and a worst of {out[0]:+.3f} mV, against "
                     f"the specification's 8 mV. The hold-node error (``err_hold_mv``), which carries the OTA "
                     f"offset, has a mean of {hold[1]:.3f} mV, a sigma of {hold[2]:.3f} mV and a worst of "
                     f"{hold[0]:+.3f} mV.")
        lines.append("")
        over = [(sample.name, value) for sample in good for value in sample.found["err_out_mv"] if abs(value) > LIMIT_MV]
        lines.append(f"Captures outside 8 mV: {len(over)}." if not over else
                     "Captures outside 8 mV: " + ", ".join(f"{name} ({value:+.3f} mV)" for name, value in over) + ".")
        lines.append("")
    lines += failed(judged)
    return lines, len(good) == len(judged) and all(
        abs(value) <= LIMIT_MV for sample in good for value in sample.found["err_out_mv"])


def test_section(folder):
    nominal, runs = samples(folder)
    typical = Sample(nominal, ("held_v",), 1)
    if typical.error:
        raise MeasureError(f"the nominal test run {nominal.name} {typical.error}")
    typical_v = typical.found["held_v"][0]
    judged = [Sample(run, ("held_v",), 1) for run in runs]
    good = [sample for sample in judged if sample.error is None]
    lines = ["Test-mode held output", "---------------------", ""]
    lines.append(f"{len(runs)} samples of the test bench at tt. {len(good)} ran to the end and "
                 f"{len(runs) - len(good)} did not. The nominal run at tt held {typical_v:.4f} V.")
    lines.append("")
    passed = len(good) == len(judged)
    if good:
        held = [sample.found["held_v"][0] for sample in good]
        low, high = min(held), max(held)
        mean = sum(held) / len(held)
        sigma = statistics(held)[2]
        spread = 100 * max(high / typical_v - 1, 1 - low / typical_v)
        passed = passed and spread <= TEST_SPREAD_PCT
        lines.append(f"The held output spans {low:.4f} to {high:.4f} V (mean {mean:.4f} V, sigma "
                     f"{1e3 * sigma:.2f} mV), so the largest departure from the nominal run is {spread:.2f}% "
                     f"against the specification's 4%.")
        lines.append("")
    lines += failed(judged)
    return lines, passed


def report(peak_folder, test_folder, commands):
    peak_lines, peak_passed = peak_section(peak_folder)
    test_lines, test_passed = test_section(test_folder)
    today = datetime.date.today().isoformat()
    lines = ["..",
             "   Generated by `make mc` (python3 -m kispdh.mismatch); edit kispdh/mismatch.py, not this file.",
             "",
             "Mismatch runs",
             "=============",
             "",
             f"Fixed-seed mismatch samples at tt, run by `make mc` on {today}, with the peak-detect core extracted",
             "from its layout (capacitance only) and the other cells from their schematics:",
             ""]
    lines += [f"- ``{command}``" for command in commands]
    lines += ["", "These runs are outside CI, whose mismatch rows judge 16 samples of the same benches.", ""]
    lines += peak_lines + test_lines
    return "\n".join(lines).rstrip() + "\n", peak_passed and test_passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.mismatch",
                                     description="Summary of the mismatch runs of the peak and test benches.")
    parser.add_argument("peak", type=Path, help="run folder of the peak bench, holding tt and tt_sample_N")
    parser.add_argument("test", type=Path, help="run folder of the test bench, holding tt and tt_sample_N")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--command", action="append", default=[], help="a command that made the runs")
    options = parser.parse_args(argv)
    try:
        text, passed = report(options.peak, options.test, options.command)
    except MeasureError as error:
        print(f"mismatch summary failed: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(text)
    return 0 if passed else 3


if __name__ == "__main__":
    sys.exit(main())
