import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import waves as wavefile
from .waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")

# figures printed by benches that no row judges, kept for the datasheet
EXTRA_FIGURES = {
    "model": ["gain_mv_per_fc", "peaking_us", "write_pole_mhz_low", "write_pole_mhz_high", "ota_gain",
              "offset_low_mv", "offset_high_mv", "pedestal_mv", "droop_v_per_ms_low", "droop_v_per_ms_high",
              "read_settle_ns"],
    "flow": ["logic_power_uw", "logic_power_slow_uw", "logic_power_fast_uw", "cell_count", "cell_area_um2", "die_area_um2"],
    "enc": ["charge_gain_mv_per_fc", "peaking_us"],
}

# where each row's figure comes from
EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
SOURCES = {
    "enc": SCHEMATIC,
    "csa_charge_loss": SCHEMATIC,
    "csa_phase_margin": SCHEMATIC,
    "shaper_phase_margin": SCHEMATIC,
    "model_agreement": "model and extracted core",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow_setup_slack": "routed sequencer",
    "flow_hold_slack": "routed sequencer",
    "flow_route": "routed sequencer",
}

# rows whose bench figure is not quoted, with the reason
WITHDRAWN = {
    "shaper_phase_margin": "withdrawn, because the bench estimates it from the closed-loop response, which overstates "
                           "the margin, and the loop gain is not measured",
}

# conditions that a row's own text leaves out
CONDITIONS = {
    "logic_reset": "reset asserted after time zero",
}

PLOTS = {
    "held_error": "datasheet_held_error.png",
    "transient": "datasheet_transient.png",
    "droop": "datasheet_droop.png",
    "mismatch": "datasheet_mismatch.png",
    "enc": "datasheet_enc.png",
    "timing": "datasheet_timing.png",
}


class Record:
    """One recorded sign-off run: the row values, the other figures and the run that made them."""

    def __init__(self, run, values, figures):
        self.run = run
        self.values = values        # row -> [(where, value, unit)]
        self.figures = figures      # (bench, name) -> [(where, value)]


# RECORDS
def _read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasureError(f"{path} does not start with the line that names its run")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != header:
        raise MeasureError(f"{path}: the header is not {','.join(header)}")
    return lines[0][2:].strip(), rows[1:]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_record(folder):
    folder = Path(folder)
    run, rows = _read_csv(folder / "signoff_values.csv", ["row", "where", "value", "unit", "netlist"])
    values = {}
    for number, row in enumerate(rows, start=3):
        if len(row) != 5:
            raise MeasureError(f"signoff_values.csv:{number} has {len(row)} fields, not 5")
        values.setdefault(row[0], []).append((row[1], _number(row[2], f"signoff_values.csv:{number}"), row[3]))
    figures_run, rows = _read_csv(folder / "signoff_figures.csv", ["bench", "where", "figure", "value"])
    if figures_run != run:
        raise MeasureError("signoff_values.csv and signoff_figures.csv name different runs")
    figures = {}
    for number, row in enumerate(rows, start=3):
        if len(row) != 4:
            raise MeasureError(f"signoff_figures.csv:{number} has {len(row)} fields, not 4")
        figures.setdefault((row[0], row[2]), []).append((row[1], _number(row[3], f"signoff_figures.csv:{number}")))
    return Record(run, values, figures)


def bench_figures(results):
    """Figures of EXTRA_FIGURES that the run folders' logs printed: (bench, where, name, value)."""
    found = []
    spec = Path(results) / "spec"
    for bench, names in EXTRA_FIGURES.items():
        for run in sorted(path for path in (spec / bench).glob("*") if path.is_dir() and "_sample_" not in path.name):
            for log in ("run.log", "post.log", "command.log"):
                path = run / log
                if not path.is_file():
                    continue
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match and match.group(1) in names:
                        value = _number(match.group(2), f"{path}")
                        found.append((bench, run.name, match.group(1), value))
    return found


def write_record(results, run, folder):
    """Copies a sign-off run's row values and the other figures into the record, headed by the run's name."""
    results, folder = Path(results), Path(folder)
    values = results / "spec" / "values.csv"
    if not values.is_file():
        raise MeasureError(f"{values} is missing: run signoff first")
    rows = list(csv.reader(values.read_text().splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError(f"{values} has an unknown header")
    folder.mkdir(parents=True, exist_ok=True)
    head = f"# {run}\n"
    with open(folder / "signoff_values.csv", "w", newline="") as out:
        out.write(head)
        csv.writer(out, lineterminator="\n").writerows(rows)
    with open(folder / "signoff_figures.csv", "w", newline="") as out:
        out.write(head)
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["bench", "where", "figure", "value"])
        writer.writerows(bench_figures(results))
    core = results.parent / "pdh_core" / "report.json"
    if core.is_file():
        import json
        report = json.loads(core.read_text())
        with open(folder / "signoff_figures.csv", "a", newline="") as out:
            writer = csv.writer(out, lineterminator="\n")
            for name, value in sorted(report.get("figures", {}).items()):
                if name.startswith("pdh_core."):
                    writer.writerow(["pdh_core", "layout", name.split(".", 1)[1], value])


# SPECIFICATION ROWS
def spec_rows():
    """Rows of the locked limits, then the project's own, in file order."""
    rows = []
    for name in ("signoff/kispdh.limits.toml", "signoff/kispdh.toml"):
        data = tomllib.loads((ROOT / name).read_text())
        rows += data.get("spec", [])
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def source_of(row):
    if row["name"] in SOURCES:
        return SOURCES[row["name"]]
    return EXTRACTED


def pending_rows():
    rows = {}
    path = ROOT / "signoff" / "pending"
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def fmt(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def characteristics(record):
    """Min, typ and max of each row over corners (or mismatch samples), with its limit and source."""
    pending = pending_rows()
    lines = ["| parameter | limit | min | typ | max | unit | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        values = record.values.get(row["name"], [])
        unit = row.get("unit", "")
        about = row.get("about", row["name"])
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        if row["name"] in CONDITIONS:
            about += f", {CONDITIONS[row['name']]}"
        if row["name"] in WITHDRAWN:
            lines.append(f"| {about} | {limit_text(row)} | | | | {unit} | {source_of(row)} | {WITHDRAWN[row['name']]} |")
            continue
        if not values:
            reason = pending.get(f"kispdh:spec:{row['name']}", "no value in the recorded run")
            lines.append(f"| {about} | {limit_text(row)} | | | | {unit} | {source_of(row)} | not measured: {reason} |")
            continue
        numbers = [value for _, value, _ in values]
        typical = [value for where, value, _ in values if where.split()[0] == "tt" and "sample" not in where]
        if "samples" in row:
            typ = sum(numbers) / len(numbers)
            source = f"{source_of(row)}, {len(set(where for where, _, _ in values))} mismatch samples (typ is the mean)"
        else:
            typ = max(typical, key=abs) if typical else None
            source = source_of(row)
        low, high = row.get("min"), row.get("max")
        met = all((low is None or value >= low) and (high is None or value <= high) for value in numbers)
        status = "met" if met else "missed"
        lines.append(f"| {about} | {limit_text(row)} | {fmt(min(numbers))} | "
                     f"{fmt(typ) if typ is not None else ''} | {fmt(max(numbers))} | {unit} | {source} | {status} |")
    return lines


def figure_lines(record):
    lines = []
    for (bench, name), found in sorted(record.figures.items()):
        for where, value in found:
            lines.append(f"| {bench} | {name} | {where} | {fmt(value)} |")
    if not lines:
        return ["No other figure was recorded."]
    return ["| bench | figure | where | value |", "|---|---|---|---|", *lines]


def pending_lines():
    lines = []
    for key, reason in pending_rows().items():
        lines.append(f"- `{key}`: {reason}")
    return lines or ["Nothing is pending."]


# PLOTS
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 110, "savefig.dpi": 110})
    return plt


def _save(plt, figure, name, made):
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    made.append(name)


def _runs(spec, bench):
    return sorted(path for path in (spec / bench).glob("*") if path.is_dir() and "_sample_" not in path.name)


def plot_held_error(plt, spec, made):
    runs = [run for run in _runs(spec, "model") if (run / "agreement.csv").is_file()]
    if not runs:
        return
    figure, axes = plt.subplots(figsize=(5.2, 3.0))
    for run in runs:
        rows = list(csv.DictReader((run / "agreement.csv").read_text().splitlines()))
        rows.sort(key=lambda row: float(row["peak_v"]))
        amplitude = [float(row["peak_v"]) for row in rows]
        line, = axes.plot(amplitude, [float(row["core_err_out_mv"]) for row in rows], "o",
                          label=f"extracted core, {run.name}")
        axes.plot(amplitude, [float(row["model_err_out_mv"]) for row in rows], "-", color=line.get_color(),
                  label=f"model, {run.name}")
    axes.axhspan(-8, 8, color="0.93", zorder=0)
    axes.set_xlabel("shaper peak (V)")
    axes.set_ylabel("held error, out - peak (mV)")
    axes.set_ylim(-9, 9)
    axes.legend(fontsize=6, ncol=2)
    _save(plt, figure, PLOTS["held_error"], made)


def plot_transient(plt, spec, made):
    path = spec / "channel" / "tt" / "waves.dat"
    if not path.is_file():
        return
    data = wavefile.read(path, ["shaper", "hold", "out", "valid"])
    time = data.time * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(5.2, 3.4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, data["shaper"], label="shaper")
    axes[0].plot(time, data["hold"], label="hold node")
    axes[0].plot(time, data["out"], label="out")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=6)
    axes[1].plot(time, data["valid"], color="k")
    axes[1].set_ylabel("valid (V)")
    axes[1].set_xlabel("time (us)")
    _save(plt, figure, PLOTS["transient"], made)


def plot_droop(plt, spec, made):
    runs = [run for run in (spec / "droop").glob("*_temp_85") if (run / "waves.dat").is_file()]
    if not runs:
        return
    from .events import high_windows
    figure, axes = plt.subplots(figsize=(5.2, 2.8))
    for run in sorted(runs):
        data = wavefile.read(run / "waves.dat", ["out", "valid"])
        for start, end in high_windows(data.time, data["valid"], 0.6):
            window = (data.time >= start + 2e-6) & (data.time <= end)
            if window.sum() < 2:
                continue
            time, out = data.time[window], data["out"][window]
            axes.plot((time - time[0]) * 1e6, (out - out[0]) * 1e3,
                      label=f"{run.name.replace('_temp_85', '')}, {out[0]:.1f} V")
    axes.set_xlabel("time in READ from 2 us after valid (us)")
    axes.set_ylabel("out - out at start (mV)")
    axes.legend(fontsize=6, ncol=2)
    _save(plt, figure, PLOTS["droop"], made)


def plot_mismatch(plt, record, made):
    values = [value for _, value, _ in record.values.get("held_error_mismatch", [])]
    if not values:
        return
    figure, axes = plt.subplots(figsize=(4.2, 2.6))
    axes.hist(values, bins=16, color="0.4")
    axes.set_xlabel("held error over mismatch, tt (mV)")
    axes.set_ylabel("captures")
    _save(plt, figure, PLOTS["mismatch"], made)


def plot_enc(plt, enc_values, made):
    path = Path(enc_values)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run make enc-cdet")
    points = []
    for row in csv.DictReader(path.read_text().splitlines()):
        match = re.search(r"cdet=([\d.]+)p", row["where"])
        if row["row"] == "enc" and match:
            points.append((float(match.group(1)), _number(row["value"], f"{path}: {row['where']}")))
    if not points:
        raise MeasureError(f"{path} holds no ENC value at a swept detector capacitance")
    points.sort()
    figure, axes = plt.subplots(figsize=(4.2, 2.6))
    axes.plot(*zip(*points), "o-")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    _save(plt, figure, PLOTS["enc"], made)


def plot_timing(plt, table, made):
    path = Path(table)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: make datasheet builds it from the timing stimulus")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if not names or names[0] != "time_ns":
        raise MeasureError(f"{path} is not the timing stimulus's table")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        # Icarus ends the table with its own line about $finish
        if "$finish called" in line:
            break
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} fields, not {len(names)}")
        rows.append([_number(word, f"{path}:{number}") for word in words])
    else:
        raise MeasureError(f"{path} does not end where the stimulus finished")
    if not rows:
        raise MeasureError(f"{path} holds no cycle")
    shown = ["enable", "pd", "csa_rst", "bl", "test", "inj", "ready", "peak", "s1", "s2", "s5", "s6", "s3", "s4",
             "valid", "read_done"]
    time = [row[0] * 1e-3 for row in rows]
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for offset, name in enumerate(reversed(shown)):
        column = names.index(name)
        axes.step(time, [offset * 1.5 + 0.9 * row[column] for row in rows], where="post", color="k", linewidth=0.8)
    # state names over their spans, in the order of the sequencer's enumeration
    states = ["OFF", "WAKE", "SETTLE", "ARMED", "REFRESH", "TRACK", "READ", "RESET"]
    column = names.index("state")
    top = len(shown) * 1.5 + 0.2
    start = 0
    for index in range(1, len(rows) + 1):
        if index == len(rows) or rows[index][column] != rows[start][column]:
            state = int(rows[start][column])
            if not 0 <= state < len(states):
                raise MeasureError(f"{path}: state {state} is not one of the sequencer's")
            axes.axvline(time[start], color="0.8", linewidth=0.5, zorder=0)
            axes.text((time[start] + time[index - 1]) / 2, top, states[state], ha="center", fontsize=6,
                      rotation=90 if time[index - 1] - time[start] < 1.2 else 0, va="bottom")
            start = index
    axes.set_ylim(-0.3, top + 1.6)
    axes.set_yticks([offset * 1.5 + 0.45 for offset in range(len(shown))])
    axes.set_yticklabels(list(reversed(shown)), fontsize=7)
    axes.set_xlabel("time (us)")
    axes.set_xlim(time[0], time[-1])
    _save(plt, figure, PLOTS["timing"], made)


def plot_origins(made, runs):
    """The run that drew each plot: updated for the plots drawn now, kept for the others."""
    path = RECORDS / "plots.csv"
    origins = {}
    if path.is_file():
        for row in csv.reader(path.read_text().splitlines()[1:]):
            if len(row) != 2:
                raise MeasureError(f"{path} has a line of {len(row)} fields, not 2")
            origins[row[0]] = row[1]
    for name in made:
        origins[name] = runs[name]
    for name in list(origins):
        if not (ROOT / "doc" / name).is_file():
            del origins[name]
    with open(path, "w", newline="") as out:
        out.write("# Recorded by make datasheet (kispdh/datasheet.py): the run that drew each plot in doc/\n")
        csv.writer(out, lineterminator="\n").writerows(sorted(origins.items()))
    return origins


# DATASHEET
def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def render(record, template, origins):
    text = Path(template).read_text()
    parts = {
        "generated": f"<!-- Generated by make datasheet (kispdh/datasheet.py from {Path(template).name}) at commit "
                     f"{commit()}; do not edit. -->",
        "run": record.run,
        "characteristics": "\n".join(characteristics(record)),
        "figures": "\n".join(figure_lines(record)),
        "pending": "\n".join(pending_lines()),
    }
    for key, name in PLOTS.items():
        parts[f"plot_{key}"] = f"![{key}]({name})" if name in origins else "(not drawn yet)"
        parts[f"run_{key}"] = origins.get(name, "no run yet")
    for key, value in parts.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise MeasureError(f"the template has unknown fields: {', '.join(left)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kispdh.datasheet")
    parser.add_argument("--results", help="a sign-off run's folder (build/signoff/kispdh) to record first")
    parser.add_argument("--run", help="the name of that run, as the datasheet cites it")
    parser.add_argument("--enc", help="values.csv of the ENC runs over detector capacitance, to draw their plot")
    parser.add_argument("--timing", default="build/tb/timing.txt", help="the timing stimulus's table")
    parser.add_argument("--template", default=str(ROOT / "kispdh" / "datasheet_template.md"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        made = []
        if args.results:
            if not args.run:
                raise MeasureError("--results needs --run, the name of the run it holds")
            write_record(args.results, args.run, RECORDS)
        record = read_record(RECORDS)
        plt = _pyplot()
        if args.results:
            spec = Path(args.results) / "spec"
            plot_held_error(plt, spec, made)
            plot_transient(plt, spec, made)
            plot_droop(plt, spec, made)
        plot_mismatch(plt, record, made)
        if args.enc:
            plot_enc(plt, args.enc, made)
        plot_timing(plt, args.timing, made)
        origins = plot_origins(made, {
            PLOTS["held_error"]: args.run, PLOTS["transient"]: args.run, PLOTS["droop"]: args.run,
            PLOTS["mismatch"]: record.run,
            PLOTS["enc"]: f"signoff sim signoff/kispdh.toml enc --corner tt with the detector capacitance swept "
                          f"(make enc-cdet), at commit {commit()}",
            PLOTS["timing"]: f"Icarus run of tb/kispdh_sequencer_timing.sv (make datasheet), at commit {commit()}",
        })
        for name in PLOTS.values():
            if name in origins:
                print(f"{name}: {'drawn now' if name in made else 'kept'}, from {origins[name]}")
            else:
                print(f"{name}: missing, no run has drawn it")
        Path(args.output).write_text(render(record, args.template, origins))
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} from the record of: {record.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
