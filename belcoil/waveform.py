"""Reading ngspice wrdata tables and integrating over whole cycles."""

import math

import numpy as np


class MeasurementError(Exception):
    """A waveform or figure could not be measured."""


def read_table(path, required):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    names = lines[0]
    for name in required:
        if name not in names:
            raise MeasurementError(f"{path}: no column {name}")

    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: a value is not a number ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")

    table = {name: rows[:, index] for index, name in enumerate(names)}
    time = table[names[0]]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    table["time"] = time
    return table


def uniform(time, values, start, stop, step):
    """Samples on a uniform grid from start to stop, by linear interpolation."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data")
    count = int(math.ceil((stop - start) / step)) + 1
    grid = np.linspace(start, stop, count)
    return grid, np.interp(grid, time, values)


def integral(time, values, start, stop):
    """Integral of a piecewise-linear waveform from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def crossings(time, values, level, direction, band=0.0):
    """Times at which a waveform crosses a level, rising or falling.

    With a band, a crossing counts only once the waveform has left
    level +- band on the far side, and the last crossing before that is taken.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    if band > 0:
        return banded_crossings(time, values, level, direction, band)
    above = values > level
    if direction == "rise":
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for index in found:
        first, second = values[index], values[index + 1]
        share = (level - first) / (second - first)
        result.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(result)


def banded_crossings(time, values, level, direction, band):
    every = crossings(time, values, level, direction)
    if direction == "rise":
        far, near = values > level + band, values < level - band
    else:
        far, near = values < level - band, values > level + band
    result = []
    armed = False
    for index in range(len(values)):
        if near[index]:
            armed = True
        elif far[index] and armed:
            armed = False
            earlier = every[every <= time[index]]
            if len(earlier):
                result.append(earlier[-1])
    return np.array(result)


def last_cycles(time, frequency, cycles):
    """The window of the last whole cycles of a run."""
    stop = float(time[-1])
    start = stop - cycles / frequency
    if start < time[0]:
        raise MeasurementError(f"the run is shorter than {cycles} cycles")
    return start, stop
