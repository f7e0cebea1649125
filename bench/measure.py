"""Edge times, frequency, phase error and power from simulated waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames into {name: array}."""
    try:
        with open(path) as file:
            names = file.readline().split()
            rows = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names against {rows.shape[1] if rows.size else 0} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal need equal lengths of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    # ngspice repeats a time point at a breakpoint: keep the later value
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges, start=0.0, stop=math.inf):
    """Mean frequency of the edges between start and stop (Hz)."""
    edges = np.asarray(edges, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges between {start:g} and {stop:g} s, two or more needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge minus it (s). Positive means feedback lags."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    nearest = np.where(np.abs(feedback[before] - reference) <= np.abs(feedback[after] - reference),
                       feedback[before], feedback[after])
    return nearest - reference


def worst_error(reference, feedback, last):
    """Largest magnitude of the edge error over the last reference edges, with its sign kept (s)."""
    reference = np.asarray(reference, float)
    if reference.size < last:
        raise MeasureError(f"{reference.size} reference edges, {last} needed")
    errors = phase_errors(reference[-last:], feedback)
    return float(errors[np.argmax(np.abs(errors))])


def settling_time(reference, feedback, tolerance, start=0.0):
    """First reference edge after which every edge error stays within the tolerance (s after start)."""
    reference = np.asarray(reference, float)
    errors = np.abs(phase_errors(reference, feedback))
    outside = np.nonzero(errors > tolerance)[0]
    if outside.size == 0:
        return float(reference[0] - start)
    if outside[-1] == reference.size - 1:
        raise MeasureError("the edge error is outside the tolerance at the end of the run")
    return float(reference[outside[-1] + 1] - start)


def average_power(time, current, volts, start, stop):
    """Supply power averaged over [start, stop] from the current drawn out of the supply (W)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    window = np.concatenate(([start], time[keep], [stop]))
    values = np.interp(window, time, current)
    return float(volts * np.trapezoid(values, window) / (stop - start))


def worst(figures, smallest=False):
    """The (label, value) of the largest value, or of the smallest; a missing value fails."""
    if not figures:
        raise MeasureError("nothing to choose from")
    for label, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{label} has no value")
    pick = min if smallest else max
    label = pick(figures, key=figures.get)
    return label, figures[label]
