"""Waveform measurements shared by the bench scripts."""
import math

import numpy as np


class MeasureError(Exception):
    """A waveform or file that cannot give the asked figure."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    columns = {}
    for name in names:
        if name.lower() not in [h.lower() for h in header]:
            raise MeasureError(f"{path} has no column {name} (columns: {' '.join(header)})")
        columns[name] = [h.lower() for h in header].index(name.lower())
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not numeric: {line!r}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: data[:, columns[name]] for name in names}


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation between points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_frequency(time, value, level, start, least=4):
    """Mean frequency of the rising crossings after start; fewer than least crossings fail."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    keep = time >= start
    edges = crossings(time[keep], value[keep], level, "rise") if keep.sum() >= 2 else np.array([])
    if edges.size < least:
        raise MeasureError(f"{edges.size} rising crossings after {start:.4e} s, fewer than {least}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair_errors(reference_edges, divider_edges, period):
    """PFD time error of each reference edge: the nearest divider edge minus the reference edge.

    A reference edge with no divider edge within half a period has no partner and
    raises, because a missing edge means a slipped cycle rather than a small error.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise MeasureError("no edges to pair")
    errors = []
    for edge in reference_edges:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            raise MeasureError(f"reference edge at {edge:.4e} s has no divider edge within half a period")
        errors.append(nearest - edge)
    return np.array(errors)


# LOCK

def lock_time(times, errors, tolerance, hold):
    """Time of the first cycle after which every error stays within tolerance of the final one.

    Returns None when fewer than hold cycles follow that point, so a run that ends
    while still settling never reads as locked.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasureError("times and errors must be equal, non-empty arrays")
    if tolerance <= 0 or hold < 1:
        raise MeasureError("tolerance must be positive and hold at least one cycle")
    final = errors[-1]
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if errors.size - first < hold:
        return None
    return times[first]


# SPECTRUM AND AVERAGES

def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    if not stop > start:
        raise MeasureError("the window must have stop after start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the data "
                           f"{time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def fourier_amplitude(time, value, frequency, start, stop):
    """Amplitude of the component at frequency over a window of whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")
    grid, samples = _window(time, value, start, stop)
    angle = 2 * math.pi * frequency * grid
    length = stop - start
    cosine = 2 / length * np.trapezoid(samples * np.cos(angle), grid)
    sine = 2 / length * np.trapezoid(samples * np.sin(angle), grid)
    return math.hypot(cosine, sine)


def average(time, value, start, stop):
    """Time average of value over a window."""
    grid, samples = _window(time, value, start, stop)
    return np.trapezoid(samples, grid) / (stop - start)


# WORST CASES

def least_overlap_pct(bands):
    """Least overlap of adjacent bands, in percent of the upper band's low end.

    bands is a list of (low, high) frequency pairs in any order; they are sorted by
    their centre before adjacent pairs are compared.
    """
    if len(bands) < 2:
        raise MeasureError("overlap needs two bands or more")
    for low, high in bands:
        if not high > low > 0:
            raise MeasureError(f"band ({low}, {high}) is not a positive rising range")
    ordered = sorted(bands, key=lambda band: band[0] + band[1])
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(ordered, ordered[1:]):
        overlaps.append(100.0 * (high_a - low_b) / low_b)
    return min(overlaps)
