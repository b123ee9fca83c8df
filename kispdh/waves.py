import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A bench output that cannot be measured: missing, garbled or without the event a figure needs."""


class Waves:
    """Vectors that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set."""

    def __init__(self, columns):
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no vector {name!r}; the file has {', '.join(self.columns)}")
        return self.columns[name]

    @property
    def time(self):
        return self["time"]


def read(path, needed=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    # wrdata names node voltages v(node); the figures use the bare node name
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()] if lines else []
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header line starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = Waves({name: table[:, index] for index, name in enumerate(names)})
    for name in needed:
        waves[name]
    return waves


def measure_run(folder, signals, figures):
    """Prints the figures of a run folder's waves.dat; 1 with a message on stderr when they cannot be measured."""
    try:
        figures(read(Path(folder) / "waves.dat", signals))
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0
