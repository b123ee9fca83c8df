import numpy as np

from .waves import MeasureError


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, interpolated, on rising or falling edges."""
    above = values > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_windows(time, values, level):
    """(start, end) of every interval in which values stay above level; an open end is the last time."""
    rises = list(crossings(time, values, level, "rise"))
    falls = list(crossings(time, values, level, "fall"))
    if values[0] > level:
        rises.insert(0, time[0])
    windows = []
    for start in rises:
        later = [fall for fall in falls if fall > start]
        windows.append((start, later[0] if later else time[-1]))
    return windows


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))


def _span(time, start, end):
    inside = (time >= start) & (time <= end)
    if start >= end or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {end:.4g} s")
    return inside


def maximum(time, values, start, end):
    return float(values[_span(time, start, end)].max())


def mean(time, values, start, end):
    """Time-weighted mean, because ngspice steps are uneven."""
    inside = _span(time, start, end)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def slope(time, values, start, end):
    """Least-squares slope in units per second."""
    inside = _span(time, start, end)
    return float(np.polyfit(time[inside], values[inside], 1)[0])
