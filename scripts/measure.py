"""Waveform measurements shared by the bench scripts."""
import math
import operator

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
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not numeric: {line!r}") from error
        if not all(math.isfinite(field) for field in row):
            raise MeasureError(f"{path}:{number} holds nan or inf: {line!r}")
        rows.append(row)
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


def pair_in_turn(reference_edges, divider_edges, period):
    """PFD time error of each reference edge: its divider edge minus the reference edge.

    The first reference edge takes the nearest divider edge and every later one the next
    divider edge in turn, as the PFD pairs them. An N step drives the error past half a
    period, where the nearest edge would belong to the neighbouring cycle. A missing or
    extra divider edge moves the error by a whole period between cycles and raises, as do
    an error of a period or more and a first edge with no partner within half a period.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if not period > 0:
        raise MeasureError(f"period of {period} s")
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise MeasureError("no edges to pair")
    for name, edges in (("reference", reference_edges), ("divider", divider_edges)):
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"the {name} edges are not finite and rising")
    first = int(np.argmin(np.abs(divider_edges - reference_edges[0])))
    if abs(divider_edges[first] - reference_edges[0]) >= period / 2:
        raise MeasureError(f"reference edge at {reference_edges[0]:.4e} s has no divider edge within half a period")
    paired = divider_edges[first:first + reference_edges.size]
    if paired.size < reference_edges.size:
        raise MeasureError(f"{paired.size} divider edges from {divider_edges[first]:.4e} s on, "
                           f"for {reference_edges.size} reference edges")
    errors = paired - reference_edges
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) >= period:
        raise MeasureError(f"an error of {errors[worst] * 1e9:.3f} ns at {reference_edges[worst]:.4e} s "
                           f"is a slipped cycle")
    jumps = np.abs(np.diff(errors))
    if jumps.size and jumps.max() >= period / 2:
        cycle = int(np.argmax(jumps)) + 1
        raise MeasureError(f"the error jumps by {jumps.max() * 1e9:.3f} ns at {reference_edges[cycle]:.4e} s, "
                           f"so a divider edge is missing or extra")
    return errors


def between(edges, start, stop):
    """Edges at or after start and before stop."""
    edges = np.asarray(edges, dtype=float)
    if not stop > start:
        raise MeasureError("the window must have stop after start")
    return edges[(edges >= start) & (edges < stop)]


def mean_period(edges, after, least=4):
    """Mean period of the edges after a start-up transient; fewer than least edges fail."""
    settled = np.asarray(edges, dtype=float)
    settled = settled[settled > after]
    if settled.size < max(least, 2):
        raise MeasureError(f"only {settled.size} edges after {after:.4e} s, fewer than {max(least, 2)}")
    return (settled[-1] - settled[0]) / (settled.size - 1)


def final_window(edges, cycles, period):
    """Window of exactly cycles periods that ends at the last edge."""
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or not period > 0:
        raise MeasureError("the window needs one cycle or more and a positive period")
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} edges cannot hold a window of {cycles} cycles")
    return edges[-1] - cycles * period, edges[-1]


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
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise MeasureError("the times must rise and the times and errors be finite")
    if not tolerance > 0 or hold < 1:
        raise MeasureError("tolerance must be positive and hold at least one cycle")
    final = errors[-1]
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if errors.size - first < hold:
        return None
    return times[first]


def static_phase_ps(errors, hold):
    """Signed mean of the last hold PFD errors in ps, positive when the divider lags."""
    errors = np.asarray(errors, dtype=float)
    if hold < 1 or errors.size < hold:
        raise MeasureError(f"{errors.size} errors, fewer than the {hold} to average")
    if not np.all(np.isfinite(errors[-hold:])):
        raise MeasureError("the errors hold nan or inf")
    return float(np.mean(errors[-hold:])) * 1e12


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


def power_mw(time, current, vdd, start, stop):
    """Supply power in mW from the current of the supply's voltage source."""
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V")
    mean = average(time, current, start, stop)
    # An ngspice voltage source that delivers power reads a negative current.
    if not mean < 0:
        raise MeasureError(f"the supply source carries {mean:.4e} A on average, so it delivers no power; "
                           f"a delivering source reads negative")
    return -mean * vdd * 1e3


def spur_dbc(ripple_v, gain_hz_per_v, f_ref):
    """Sideband of a control ripple at f_ref through the oscillator gain, in dBc."""
    if not (ripple_v > 0 and gain_hz_per_v > 0 and f_ref > 0):
        raise MeasureError(f"ripple {ripple_v} V, gain {gain_hz_per_v} Hz/V and f_ref {f_ref} Hz "
                           f"must all be positive")
    return 20 * math.log10(ripple_v * gain_hz_per_v / (2 * f_ref))


def spur50_dbc(time, vreg, gain_hz_per_v, f_ref, start, stop):
    """Reference spur from the component of vreg at f_ref over a window of whole periods."""
    return spur_dbc(fourier_amplitude(time, vreg, f_ref, start, stop), gain_hz_per_v, f_ref)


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


def worst_step_pct(frequencies):
    """Largest step between adjacent bands in percent, band 0 the fastest."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2:
        raise MeasureError("a step needs two bands or more")
    if not np.all(np.isfinite(frequencies)) or not np.all(frequencies > 0):
        raise MeasureError(f"band frequencies {frequencies.tolist()} are not all positive")
    if not np.all(frequencies[:-1] > frequencies[1:]):
        raise MeasureError(f"band frequencies {frequencies.tolist()} do not fall from band 0")
    return float(np.max(frequencies[:-1] / frequencies[1:] - 1)) * 100


def nearest_band(frequencies, target):
    """Index of the band whose frequency is nearest target."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"no usable band frequencies: {frequencies.tolist()}")
    return int(np.argmin(np.abs(frequencies - target)))


# SEARCHES AND CODES

def slope(x0, y0, x1, y1):
    """Secant slope through two points, such as a gain or a supply sensitivity."""
    if x1 == x0:
        raise MeasureError(f"a slope needs two different x, both are {x0}")
    result = (y1 - y0) / (x1 - x0)
    if not math.isfinite(result):
        raise MeasureError(f"slope through ({x0}, {y0}) and ({x1}, {y1}) is not finite")
    return result


def secant_step(v0, f0, v1, f1, target, low, high):
    """Next voltage of a secant search for f = target, held within low to high."""
    if f1 == f0 or v1 == v0:
        raise MeasureError(f"points ({v0}, {f0}) and ({v1}, {f1}) give no secant")
    if not low < high:
        raise MeasureError(f"the range {low} to {high} is empty")
    step = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
    if not math.isfinite(step):
        raise MeasureError(f"secant step to {target} from ({v0}, {f0}) and ({v1}, {f1}) is not finite")
    return min(max(step, low), high)


def code_bits(code, width):
    """Bits of a code, least significant first, as a deck's pins take them."""
    try:
        code = operator.index(code)
    except TypeError as error:
        raise MeasureError(f"code {code!r} is not an integer") from error
    if width < 1 or not 0 <= code < 1 << width:
        raise MeasureError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]
