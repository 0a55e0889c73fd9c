# Waveform reading and measures

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, wanted):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().strip().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    columns = {name: data[:, names.index(name.lower())] for name in wanted}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, columns


def crossings(time, value, level, rising=True):
    """Interpolated times where value passes level upwards (or downwards)."""
    above = value > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising=True, after=-math.inf, what="signal"):
    found = [t for t in crossings(time, value, level, rising) if t > after]
    if not found:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {edge} through {level:g} after {after:g} s")
    return found[0]


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, value))


def envelope(time, value):
    """Peak magnitude of each half-cycle between zero crossings, at the time of that peak."""
    sign = np.signbit(value)
    edges = np.where(sign[:-1] != sign[1:])[0] + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        part = np.abs(value[start:stop])
        if len(part):
            at = start + int(np.argmax(part))
            times.append(time[at])
            peaks.append(part.max())
    return np.array(times), np.array(peaks)


def cycle_frequency(time, value):
    """Frequency of each whole cycle, from rising zero crossings, at the cycle's mid-time."""
    edges = crossings(time, value, 0.0, rising=True)
    if len(edges) < 3:
        raise MeasureError("fewer than three rising zero crossings")
    periods = np.diff(edges)
    return (edges[:-1] + edges[1:]) / 2, 1 / periods


def settle_time(time, value, final, tolerance):
    """First time after which value stays within tolerance (a fraction) of final."""
    if len(value) == 0:
        raise MeasureError("nothing to settle")
    outside = np.abs(value - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError("the signal is outside its band at the end of the run")
    if not outside.any():
        return float(time[0])
    return float(time[np.where(outside)[0][-1] + 1])


def final_value(time, value, window):
    """Mean over the last window seconds; the window must hold at least four points."""
    part = value[time >= time[-1] - window]
    if len(part) < 4:
        raise MeasureError("too few points in the final window")
    return float(np.mean(part))


def mean_over(time, value, start, stop):
    """Time average between start and stop, by the trapezoid rule on the simulator's own points."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def running_mean(time, value, window, points=50):
    """Mean of value over the window that ends at each time of a uniform grid of window/points."""
    step = window / points
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 2 * points:
        raise MeasureError("the run is too short for the averaging window")
    sums = np.concatenate([[0.0], np.cumsum(np.interp(grid, time, value))])
    mean = (sums[points:] - sums[:-points]) / points
    return grid[points - 1:len(mean) + points - 1], mean


def print_figures(found):
    """Print each figure as name = value, the form that the sign-off reads."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
