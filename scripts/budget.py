#!/usr/bin/env python3
import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
from model_run import F_REF, PERIOD, ModelError  # noqa: E402
from spice import ROOT, Bench, SimulationError  # noqa: E402
from spice import values as spice_values  # noqa: E402

# METHOD
# ngspice has no periodic noise analysis, and its devices are silent in transient, so the
# figure is an estimate. Charge kicks in one transient give the ring's impulse sensitivity h
# (s/C) over the cycle; .noise with the ring's nodes held at points of that cycle gives the
# current noise S_i that the devices put into each node. White noise gives a time error of
# mean(h^2 S_i) / (2 pi f)^2 and flicker mean(h sqrt(S_i))^2 / (2 pi f)^2, summed over the
# nodes. Sources on the oscillator's side are shaped by |1 - H|^2 and those at the PFD by
# N^2 |H|^2, with H from the calibrated model's step response. Charges that the pumps and the
# sampling switches leave on A and B are first referred to the PFD's input through the
# per-cycle equations. The PFD, the divider and the output buffer are read edge by edge: each
# node on the path of an edge is held at points of its transition, and the charge that its
# noise current leaves there moves its crossing by that charge over the current that switches
# the node. The PFD's and the divider's edges are sampled once a reference cycle and shaped by
# N^2 |H|^2; clk0's edges are sampled once an output cycle and reach the output unshaped.

BOLTZMANN = 1.380649e-23
F_LOW, F_HIGH = 10e3, 25e6
GRID_PER_DECADE = 100
REPORT_HZ = (100e3, 1e6, 10e6)
DIVIDERS = (14, 10)
WORKERS = 2                        # ngspice runs at once, the model fit's included
STEP_S = 20e-12
RESPONSE_CYCLES = 600

# REFERENCE
# Assumed, not simulated: the white floor of a crystal reference at 50 MHz, which the loop
# carries to the output as N^2 |H|^2.
REFERENCE_FLOOR_DBC = -150.0

# RING IMPULSE SENSITIVITY
# Kicks go alternately into p0 and p1, which stand for the two node types of the ring: p0, p2,
# p4 and p6 each drive two level buffers, p1, p3, p5 and p7 one. Each kick lands at its own
# phase, stepped by the golden ratio, so the phases stay spread whatever the ring's true
# period. The first slots hold a single, a double and a single kick at one phase, for three
# phases a sixth of a cycle apart, so one double kick falls near a crossing, where the shift
# is large enough to compare.
KICK_CHARGE = 3e-15
KICK_WIDTH = 4e-12
KICKS_PER_NODE = 24
LINEARITY_PHASES = (0.0, 1 / 6, 2 / 6)
SLOT_CYCLES = 3
SETTLE_CYCLES = 8
SAMPLE_FROM_CYCLES = 5
SKIP_CYCLES = 1.5                  # crossings this close after a kick are still disturbed
# The ring's period still drifts by about 0.1 % over the run, and the skew between its
# crossings by a few hundred fs, while the buffers' input bias settles. A fixed period would
# read that as kicks, so each crossing series is fitted with its own polynomial in the cycle
# count.
DRIFT_DEGREE = 8
STEPS_PER_CYCLE = 200
LINEARITY_LIMIT_PCT = 10.0
NODE_TYPES = ((0, 4), (1, 4))      # kicked node and how many ring nodes share its type
GOLDEN = (math.sqrt(5) - 1) / 2

# BIAS POINTS
# White noise is read at WHITE_HZ, where the ring's flicker has fallen away; the flicker part
# at each frequency is what the spectrum holds above it.
BIAS_POINTS = 16
WHITE_HZ = 1e9

SOURCES = ("ring", "regulator", "pumps", "sampling", "pfd", "divider", "buffer", "reference")

# EDGES
# Each node is held at two levels of its transition, and its noise current is taken to stay
# at the first level's value back to 10 % of the swing. Charge after a node's own middle
# crossing is left to the stage it drives.
EDGE_FRACTIONS = (0.1, 0.3, 0.5)
EDGE_SETTLE_CYCLES = 8
EDGE_DIVISIONS = 1.2               # the counter falls into its loop within two prescaler cycles
EDGE_STEPS_PER_CYCLE = 100         # the run only places the held points; it measures no timing
STAGE_DELAY_LIMIT = 1e-9
EDGE_NOISE_PER_DECADE = 3


class BudgetError(Exception):
    """A run or an input that cannot give the budget."""


# SPECTRA AND INTEGRATION

def frequency_grid(low=F_LOW, high=F_HIGH, per_decade=GRID_PER_DECADE):
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequencies, density):
    """Integral of a density over frequency, by the trapezoid rule in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise BudgetError("frequencies and density must be equal arrays of two points or more")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BudgetError("frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("a density must be finite and not negative")
    return float(np.trapezoid(density * frequencies, np.log(frequencies)))


def on_grid(frequencies, density, grid):
    """A measured density on the grid, interpolated in log-log; the grid must lie within it."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise BudgetError("a spectrum needs two points or more")
    if np.any(np.diff(frequencies) <= 0) or not np.all(density > 0) or not np.all(np.isfinite(density)):
        raise BudgetError("a spectrum must rise in frequency and hold positive finite values")
    if grid[0] < frequencies[0] * (1 - 1e-9) or grid[-1] > frequencies[-1] * (1 + 1e-9):
        raise BudgetError(f"the spectrum spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                          f"not {grid[0]:.4g} to {grid[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))


def vco_side(phase_density, transfer):
    return np.asarray(phase_density) * np.abs(1 - np.asarray(transfer)) ** 2


def reference_side(time_density, transfer, f0):
    """Output phase density of a time error at the PFD's input (s^2/Hz)."""
    return (2 * math.pi * f0) ** 2 * np.abs(np.asarray(transfer)) ** 2 * np.asarray(time_density)


def regulator_phase(voltage_density, gain_hz_per_v, frequencies):
    """Ring phase density from noise at VREG (V^2/Hz), before the loop's shaping."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.asarray(gain_hz_per_v) ** 2 * np.asarray(voltage_density) / frequencies ** 2


def jitter(frequencies, phase_density, f0):
    """rms time jitter (s) of a phase density integrated over the given frequencies."""
    return math.sqrt(integrate(frequencies, phase_density)) / (2 * math.pi * f0)


def dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


# RING: IMPULSE SENSITIVITY FROM KICKS

def kick_shifts(series, kicks, period, skip):
    """Lasting time shift of the crossings from each kick.

    series holds arrays of crossing times, each one crossing a cycle of one edge. Every
    crossing is fitted as a smooth function of its cycle, its series' own unkicked ring, plus
    the shifts of the kicks before it; crossings within skip after a kick
    are left out. Returns the shifts (s), the mean unkicked period and the rms residual.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= skip):
        raise BudgetError("kicks must rise and lie further apart than the skipped window")
    rows, times = [], []
    terms = DRIFT_DEGREE + 1
    base = len(series) * terms
    longest = max(len(crossings) for crossings in series)
    for number, crossings in enumerate(series):
        crossings = np.asarray(crossings, dtype=float)
        if crossings.size < 3 or np.any(np.diff(crossings) <= 0):
            raise BudgetError(f"crossing series {number} has too few or unordered times")
        gaps = np.diff(crossings)
        if np.any(np.abs(gaps - period) > 0.25 * period):
            raise BudgetError(f"crossing series {number} skips or doubles a cycle")
        for cycle, time in enumerate(crossings):
            since = time - kicks
            if np.any((since > 0) & (since < skip)):
                continue
            row = np.zeros(base + kicks.size)
            row[number * terms:(number + 1) * terms] = (cycle / longest) ** np.arange(terms)
            row[base:] = since >= skip
            rows.append(row)
            times.append(time)
    matrix = np.array(rows)
    used = matrix[:, base:]
    windows = used.sum(axis=1)
    for index in range(kicks.size + 1):
        if np.count_nonzero(windows == index) < 2:
            raise BudgetError(f"window {index} between kicks holds fewer than two crossings")
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    if rank < matrix.shape[1]:
        raise BudgetError("the kick fit is singular")
    residual = float(np.sqrt(np.mean((matrix @ solution - np.array(times)) ** 2)))
    drift = np.polynomial.Polynomial(solution[:terms])
    period = float(drift(1.0) - drift(0.0)) / longest
    return solution[base:], period, residual


def kick_phases(kicks, reference, period):
    """Phase of each kick in cycles after the last reference crossing before it."""
    reference = np.asarray(reference, dtype=float)
    phases = []
    for kick in kicks:
        before = reference[reference <= kick]
        if before.size == 0:
            raise BudgetError(f"no reference crossing before the kick at {kick:.4e} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic_interpolation(phases, values, at):
    """Values at phases `at` (cycles), interpolated linearly around the cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if phases.size < 4:
        raise BudgetError("an impulse sensitivity needs four phases or more")
    wrapped = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    extended = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, extended)


# RING: NOISE AT THE BIAS POINTS

def split_flicker(frequencies, density, white_hz=WHITE_HZ):
    """White level, taken at white_hz, and what lies above it at each frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    match = np.nonzero(np.isclose(frequencies, white_hz, rtol=1e-6))[0]
    if match.size != 1:
        raise BudgetError(f"the spectrum has no point at {white_hz:.3g} Hz")
    white = float(density[match[0]])
    if not white > 0:
        raise BudgetError("the white level is not positive")
    return white, np.maximum(density - white, 0.0)


def ring_time_density(frequencies, sensitivity, white, flicker, multiplicity=1):
    """Time-error density (s^2/Hz) of one node from cyclostationary current noise.

    sensitivity (s/C) and white (A^2/Hz) are taken at equally spaced phases of the cycle, and
    flicker (A^2/Hz) at those phases for each frequency (shape phases x frequencies). White
    noise diffuses the phase by the mean of h^2 S; flicker, which is slow against the cycle,
    by the square of the mean of h sqrt(S).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if sensitivity.shape != white.shape or flicker.shape != (sensitivity.size, frequencies.size):
        raise BudgetError("sensitivity, white and flicker do not match in phases and frequencies")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BudgetError("a noise density is negative")
    diffusion = np.mean(sensitivity ** 2 * white) + np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return multiplicity * diffusion / (2 * math.pi * frequencies) ** 2


# PFD SIDE

def gated_charge_density(white, flicker, on_time, period=PERIOD):
    """Density (C^2/Hz) of the charge that a pump's noise current leaves each comparison.

    White noise adds a fresh charge each comparison, with a variance of S on_time / 2; slow
    noise adds its value times on_time.
    """
    if not (on_time > 0 and period > 0):
        raise BudgetError("on-time and period must be positive")
    return np.asarray(white) * on_time * period + np.asarray(flicker) * on_time ** 2


def sampled_charge_density(charge_variance, period=PERIOD):
    """Density (C^2/Hz) of a fresh random charge each comparison."""
    if not charge_variance >= 0:
        raise BudgetError("a charge variance must not be negative")
    return 2 * charge_variance * period


def sampled_time_density(variance, rate):
    """Density (s^2/Hz) of a fresh random time error on every edge of a clock at rate."""
    if not (variance >= 0 and rate > 0):
        raise BudgetError("an edge variance must not be negative and a rate must be positive")
    return 2 * variance / rate


# EDGES

def edge_times(time, value, before, low, high, fractions=EDGE_FRACTIONS):
    """Direction and times of the last transition through the middle before `before`.

    The times are those at which the transition passed each fraction of the swing from low to
    high, counted from the rail it left.
    """
    if not high > low:
        raise BudgetError("a node must swing to give an edge")
    middle = (low + high) / 2
    rises = measure.crossings(time, value, middle, "rise")
    falls = measure.crossings(time, value, middle, "fall")
    rises, falls = rises[rises < before], falls[falls < before]
    if rises.size == 0 and falls.size == 0:
        raise BudgetError(f"no transition before {before:.4e} s")
    rising = falls.size == 0 or (rises.size > 0 and rises[-1] > falls[-1])
    crossing = rises[-1] if rising else falls[-1]
    times = []
    for fraction in fractions:
        level = low + fraction * (high - low) if rising else high - fraction * (high - low)
        found = measure.crossings(time, value, level, "rise" if rising else "fall")
        found = found[found <= crossing + 1e-15]
        if found.size == 0:
            raise BudgetError(f"the transition at {crossing:.4e} s never left {fraction:.0%} of its swing")
        times.append(found[-1])
    return rising, np.array(times)


def chain_edges(time, columns, chain, edge, start):
    """Transition times of every node of a chain, walked back from the last edge of its output.

    chain lists (node, driven node) from the input to the output, whose driven node is None.
    Each node's transition is its last one before the middle crossing of the node it drives.
    """
    keep = time >= start
    output = chain[-1][0]
    if chain[-1][1] is not None or any(driven is None for _, driven in chain[:-1]):
        raise BudgetError("a chain must end in its output, and only there")
    windows = {}
    for node, driven in reversed(chain):
        value = columns[node]
        low, high = float(value[keep].min()), float(value[keep].max())
        if driven is None:
            targets = measure.crossings(time[keep], value[keep], (low + high) / 2, edge)
            if targets.size == 0:
                raise BudgetError(f"{output} has no {edge} edge after {start:.4e} s")
            before = targets[-1] + 1e-15
        else:
            if driven not in windows:
                raise BudgetError(f"{node} drives {driven}, which is not later in the chain")
            before = windows[driven][1][-1]
        rising, times = edge_times(time, value, before, low, high)
        if driven is None and rising != (edge == "rise"):
            raise BudgetError(f"{output} did not end on a {edge} edge")
        if before - times[-1] > STAGE_DELAY_LIMIT:
            raise BudgetError(f"{node} crossed {(before - times[-1]) * 1e9:.2f} ns before {driven}")
        if times[0] < start:
            raise BudgetError(f"the edge of {node} starts before {start:.4e} s")
        windows[node] = (rising, times)
    return windows


def edge_noise(times, currents, whites, flickers, rising):
    """White variance (s^2) of a node's crossing and the flicker time density (s^2/Hz) it adds.

    times holds the start of the window and the held points (the last at the middle crossing).
    currents (A) switch the node at the held points, whites (A^2/Hz) and flickers (A^2/Hz,
    points x frequencies) are its noise there. A charge q moves the crossing by q / I, white
    noise leaves a charge variance of S dt / 2, and slow noise a charge of i dt.
    """
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    whites = np.asarray(whites, dtype=float)
    flickers = np.asarray(flickers, dtype=float)
    if times.size != currents.size + 1 or whites.shape != currents.shape or flickers.shape[0] != currents.size:
        raise BudgetError("times, currents and noise of an edge do not match")
    if np.any(np.diff(times) < 0):
        raise BudgetError("an edge's times must rise")
    if not np.all(np.isfinite(currents)) or np.any((1 if rising else -1) * currents <= 0):
        raise BudgetError("the held current does not drive the node towards its edge")
    if np.any(whites < 0) or np.any(flickers < 0):
        raise BudgetError("a noise density is negative")
    magnitude = np.abs(np.concatenate((currents[:1], currents)))
    white = np.concatenate((whites[:1], whites)) / (2 * magnitude ** 2)
    slow = np.sqrt(np.concatenate((flickers[:1], flickers))) / magnitude[:, None]
    steps = np.diff(times)
    variance = float(np.sum(steps * (white[1:] + white[:-1]) / 2))
    charge = np.sum(steps[:, None] * (slow[1:] + slow[:-1]) / 2, axis=0)
    return variance, charge ** 2


class PerCycle:
    """Impulse responses of the loop's per-cycle equations, linearised about lock.

    A charge on B or on A, or one moved from A to B at a swap, is referred to the PFD's input
    as the reference time error that moves the divided edges alike. The ratio of the two
    transfers carries the filter's own path for each charge, so the model's H shapes it.
    """

    INPUTS = ("reference", "b", "a", "swap")

    def __init__(self, c1, c2, cs, alpha, ip1, kvco, n, f0, cycles=8192):
        if not all(value > 0 for value in (c1, c2, cs[0], cs[1], alpha, ip1, kvco, n, f0)):
            raise BudgetError("the per-cycle equations need positive capacitors, ratio, current, gain and N")
        self.c1, self.c2, self.cs = c1, c2, cs
        self.alpha, self.gain, self.kvco = alpha, ip1 * kvco, kvco
        self.n, self.f0, self.cycles = n, f0, cycles

    def response(self, source, first_on_b):
        """Divided edge's move in each cycle after a unit input at cycle 0."""
        c1, c2, cs = self.c1, self.c2, self.cs
        on_a = on_b = divided = 0.0
        moves = np.zeros(self.cycles)
        for k in range(self.cycles):
            unit = 1.0 if k == 0 else 0.0
            error = divided - (unit if source == "reference" else 0.0)
            cs_b, cs_a = cs[first_on_b], cs[1 - first_on_b]
            pumped_b = on_b + (self.gain * error + self.kvco * unit * (source == "b")) / (c1 + cs_b)
            pumped_a = on_a + (-self.alpha * self.gain * error + self.kvco * unit * (source == "a")) / (c2 + cs_a)
            moved = self.kvco * unit * (source == "swap")
            on_a = (c2 * pumped_a + cs_b * pumped_b - moved) / (c2 + cs_b)
            on_b = (c1 * pumped_b + cs_a * pumped_a + moved) / (c1 + cs_a)
            first_on_b = 1 - first_on_b
            divided -= self.n * (pumped_b + on_b) / 2 / self.f0 ** 2
            moves[k] = divided
        if np.max(np.abs(moves[-self.cycles // 8:])) > 1e-6 * np.max(np.abs(moves)):
            raise BudgetError(f"the per-cycle response to {source} has not died out in {self.cycles} cycles")
        return moves

    def transfer(self, source, frequencies):
        """Transfer to the divided edge, averaged over which sampling capacitor sits on B."""
        cycles = np.arange(1, self.cycles + 1)
        rotation = np.exp(-2j * math.pi * np.outer(frequencies, cycles) / F_REF)
        return sum(rotation @ self.response(source, first) for first in (0, 1)) / 2

    def referral(self, source, frequencies):
        """|reference time per charge|^2 (s^2/C^2) of a charge source."""
        return np.abs(self.transfer(source, frequencies) / self.transfer("reference", frequencies)) ** 2


# SPICE DECKS

def deck_circuit(path):
    """The circuit part of a block deck: its lines after the title and before .options or
    .control, without the .include lines, whose cells come from the bench's netlist."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.(options|control)\b", line, re.IGNORECASE):
            return "\n".join(body)
        if not re.match(r"\s*\.include\b", line, re.IGNORECASE):
            body.append(line)
    raise BudgetError(f"{path} has no .options or .control line after its circuit")


RING = """vsupply vdd 0 {vdd} ac 1
vreg_source vreg 0 {vreg:.5f}
vband0 band0 0 {b0}
vband1 band1 0 {b1}
vband2 band2 0 {b2}
xclocks vreg band0 band1 band2 clk0 clk90 clk180 clk270 ring_clk vdd 0 pll_clocks
xprescaler ring_clk 0 prescaled vdd 0 prescaler
xspine clk0 clk90 clk180 clk270 0 clock_spine
"""

# Saved transient of the ring and its neighbours
TRANSIENT_DECK = """{title}
{includes}
{circuit}
.ic v({ring_start})=0
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:.5g} {stop:.5g} 0 {step:.5g}
wrdata {name}.txt {saved}
.endc
.end
"""

HOLD_DECK = """ring noise at its bias points at {corner}, {megahertz} MHz
{includes}
{ring}
{holds}
hsense0 sense0 0 vhold0 1
hsense1 sense1 0 vhold1 1
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

NOISE = """noise v({output}) {source} dec {per_decade} {start} {stop}
setplot noise1
wrdata {file} onoise_spectrum
setplot const
destroy all
"""

LDO_DECK = """regulator noise at {corner}
{includes}
{circuit}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

PUMP_DECK = """pump noise at {corner}
{includes}
{circuit}
hsense1 sense1 0 vout 1
hsense2 sense2 0 vout2 1
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* both pumps on, as during the PFD's reset pulse in lock
alter vup_drive dc=0
alter vupb_drive dc={vdd}
alter vdn_drive dc=0
alter vdnb_drive dc={vdd}
{points}
.endc
.end
"""

RING_NODES = [f"v(xclocks.p{index})" for index in range(8)]


def noise_lines(output, source, file, per_decade, start, stop):
    return NOISE.format(output=output, source=source, file=file, per_decade=per_decade, start=start, stop=stop)


def read_spectrum(folder, file):
    frequencies, columns = measure.read_wrdata(os.path.join(folder, file), ["onoise_spectrum"])
    return frequencies, columns["onoise_spectrum"] ** 2


class Lock:
    """One locked operating point of the loop, from the model."""

    def __init__(self, params, n, band, ip, response):
        self.n = n
        self.band = band
        self.ip = ip
        self.f0 = n * F_REF
        self.megahertz = int(round(self.f0 / 1e6))
        self.vb = model_run.lock_voltage(params, band, self.f0)
        self.vreg = min(model_run.ldo_out(params, self.vb), params["vdd_v"] - params["ldo_dropout_v"])
        step = 0.005
        self.kvreg = (model_run.ring_frequency(params, band, self.vreg + step)
                      - model_run.ring_frequency(params, band, self.vreg - step)) / (2 * step)
        self.ring_hz = model_run.ring_frequency(params, band, self.vreg)
        self.ip1 = ip * params["ip1_step_a"] + params["ip1_offset_a"]
        self.kvco = model_run.loop_gain(params, band, self.vb)
        self.alpha = model_fit.ALPHA_RATIO * (1 + params["alpha_error"])
        self.response = response
        self.bandwidth, self.peaking = model_run.bandwidth(response)


def band_levels(band, vdd):
    return {f"b{bit}": vdd * ((band >> bit) & 1) for bit in range(3)}


def ring_text(bench, lock):
    return RING.format(vdd=bench.vdd, vreg=lock.vreg, **band_levels(lock.band, bench.vdd))


# KICK RUN

def kick_plan(period):
    """Kicked node, charge and time of every kick, from the period expected at the lock point."""
    slots = []
    for phase in LINEARITY_PHASES:
        slots += [(0, KICK_CHARGE, phase), (0, 2 * KICK_CHARGE, phase), (0, KICK_CHARGE, phase)]
    for index in range(2 * KICKS_PER_NODE):
        node = index % 2
        slots.append((node, KICK_CHARGE, ((index // 2) * GOLDEN) % 1.0))
    plan = []
    for slot, (node, charge, phase) in enumerate(slots):
        plan.append((node, charge, (SETTLE_CYCLES + slot * SLOT_CYCLES + phase) * period))
    return plan


def pulse_points(plan, node):
    points = ["0 0", "1e-15 0"]
    for kicked, charge, start in plan:
        if kicked != node:
            continue
        peak = 2 * charge / KICK_WIDTH
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def ring_run(bench, lock, name, plan, step, stop):
    saved = " ".join(RING_NODES)
    circuit = (f"{ring_text(bench, lock)}\nikick0 0 xclocks.p0 pwl({pulse_points(plan, 0)})\n"
               f"ikick1 0 xclocks.p1 pwl({pulse_points(plan, 1)})")
    deck = TRANSIENT_DECK.format(title=f"ring impulse sensitivity at {bench.corner}, {name}",
                                 includes=bench.includes(core=True), circuit=circuit, ring_start="xclocks.p0",
                                 name=name, saved=saved, step=step, stop=stop)
    bench.run(name, deck)
    return measure.read_wrdata(os.path.join(bench.folder, f"{name}.txt"), RING_NODES)


def run_kicks(bench, lock):
    # The model's tuning table misses the ring's period at this step by up to 2 %, which would
    # move a kick 0.06 cycle off its planned phase in three cycles. An unkicked run as long as
    # the settling gives the period that the kicks are planned on.
    step = 1 / lock.ring_hz / STEPS_PER_CYCLE
    time, columns = ring_run(bench, lock, f"period_{lock.megahertz}", [], step,
                             (SETTLE_CYCLES + SLOT_CYCLES) / lock.ring_hz)
    crossings = measure.crossings(time, columns[RING_NODES[0]] - columns[RING_NODES[4]], 0.0, "rise")
    period = measure.mean_period(crossings, SAMPLE_FROM_CYCLES / lock.ring_hz)

    plan = kick_plan(period)
    stop = plan[-1][2] + (SLOT_CYCLES + 1) * period
    time, columns = ring_run(bench, lock, f"kicks_{lock.megahertz}", plan, period / STEPS_PER_CYCLE, stop)
    return plan, period, time, columns


def read_kicks(plan, expected_period, time, columns):
    """Impulse sensitivity of each node type, the run's period and the linearity figure."""
    first = plan[0][2]
    start = SAMPLE_FROM_CYCLES * expected_period
    differences = [columns[RING_NODES[a]] - columns[RING_NODES[a + 4]] for a in (0, 2)]
    series = []
    for difference in differences:
        for edge in ("rise", "fall"):
            crossings = measure.crossings(time, difference, 0.0, edge)
            series.append(crossings[crossings >= start])
    kicks = np.array([start_time + KICK_WIDTH / 2 for _, _, start_time in plan])
    shifts, period, residual = kick_shifts(series, kicks, expected_period, SKIP_CYCLES * expected_period)
    if abs(period / expected_period - 1) > 0.05:
        raise BudgetError(f"the kicked ring ran at {1 / period / 1e6:.1f} MHz, not near the unkicked run's "
                          f"{1 / expected_period / 1e6:.1f} MHz")
    reference = series[0]
    phases = kick_phases(kicks, reference, period)
    nodes = np.array([node for node, _, _ in plan])
    charges = np.array([charge for _, charge, _ in plan])
    sensitivity = shifts / charges

    # LINEARITY
    # The ring's period still drifts a little, so each double kick sits between two single
    # kicks at the same planned phase, and is compared with their mean, where that is largest.
    triples = np.arange(len(LINEARITY_PHASES)) * 3
    expected = (sensitivity[triples] + sensitivity[triples + 2]) / 2
    best = int(np.argmax(np.abs(expected)))
    if expected[best] == 0:
        raise BudgetError("no single kick beside the double kicks moved the crossings")
    linearity = 100 * (sensitivity[triples[best] + 1] / expected[best] - 1)

    # BIAS POINTS
    # One cycle before the first kick, from the first p0 - p4 rising crossing after the
    # sampling start.
    origin = reference[reference < first - period][-1]
    if origin < start:
        raise BudgetError("no whole unkicked cycle before the first kick")
    at = origin + np.arange(BIAS_POINTS) * period / BIAS_POINTS
    voltages = np.array([np.interp(at, time, columns[node]) for node in RING_NODES]).T
    sensitivities = []
    for node, _ in NODE_TYPES:
        single = (nodes == node) & (charges == KICK_CHARGE)
        sensitivities.append((phases[single], sensitivity[single]))
    return {"sensitivities": sensitivities, "period": period, "residual": residual, "linearity_pct": linearity,
            "voltages": voltages}


# HELD RUN

def run_holds(bench, lock, voltages):
    holds = "\n".join(f"vhold{index} xclocks.p{index} 0 {voltages[0][index]:.5f}" for index in range(8))
    points = []
    for point, levels in enumerate(voltages):
        points += [f"alter vhold{index} dc={levels[index]:.5f}" for index in range(8)]
        for type_index, (node, _) in enumerate(NODE_TYPES):
            points.append(noise_lines(f"sense{type_index}", "vsupply", f"hold_{lock.megahertz}_{point}_{node}.txt",
                                      5, "10k", "1g"))
    deck = HOLD_DECK.format(corner=bench.corner, megahertz=lock.megahertz, includes=bench.includes(core=True),
                            ring=ring_text(bench, lock), holds=holds, points="\n".join(points))
    bench.run(f"holds_{lock.megahertz}", deck)
    spectra = {}
    for point in range(len(voltages)):
        for node, _ in NODE_TYPES:
            spectra[point, node] = read_spectrum(bench.folder, f"hold_{lock.megahertz}_{point}_{node}.txt")
    return spectra


def ring_density(grid, kicks, spectra):
    """Ring time-error density (s^2/Hz) from every node type."""
    at = np.arange(BIAS_POINTS) / BIAS_POINTS
    total = np.zeros_like(grid)
    for type_index, (node, multiplicity) in enumerate(NODE_TYPES):
        phases, values = kicks["sensitivities"][type_index]
        sensitivity = periodic_interpolation(phases, values, at)
        whites, flickers = [], []
        for point in range(BIAS_POINTS):
            frequencies, density = spectra[point, node]
            white, flicker = split_flicker(frequencies, density)
            whites.append(white)
            flickers.append(np.interp(np.log(grid), np.log(frequencies), flicker))
        total += ring_time_density(grid, sensitivity, np.array(whites), np.array(flickers), multiplicity)
    return total


# REGULATOR AND PUMPS

def run_regulator(bench, locks):
    points = []
    for lock in locks:
        points.append(f"alter vset dc={lock.vb:.5f}")
        points.append(noise_lines("vreg", "vdd", f"ldo_{lock.megahertz}.txt", 10, "10k", "30meg"))
    deck = LDO_DECK.format(corner=bench.corner, includes=bench.includes(), circuit=deck_circuit(os.path.join(ROOT, "benches", "ldo.sp")),
                           points="alter @vdd[acmag]=1\n" + "\n".join(points))
    bench.run("ldo_noise", deck)
    return {lock.megahertz: read_spectrum(bench.folder, f"ldo_{lock.megahertz}.txt") for lock in locks}


def run_pumps(bench, locks):
    points = []
    for lock in locks:
        points += [f"alter vip{bit} dc={bench.vdd * ((lock.ip >> bit) & 1)}" for bit in range(6)]
        points += [f"alter vout dc={lock.vb:.5f}", f"alter vout2 dc={lock.vb:.5f}"]
        for pump in (1, 2):
            points.append(noise_lines(f"sense{pump}", "vdd", f"pump{pump}_{lock.megahertz}.txt", 10, "10k", "1g"))
    deck = PUMP_DECK.format(corner=bench.corner, includes=bench.includes(), circuit=deck_circuit(os.path.join(ROOT, "benches", "charge_pump.sp")),
                            vdd=bench.vdd, points="alter @vdd[acmag]=1\n" + "\n".join(points))
    bench.run("pump_noise", deck)
    return {(lock.megahertz, pump): read_spectrum(bench.folder, f"pump{pump}_{lock.megahertz}.txt")
            for lock in locks for pump in (1, 2)}


# PFD, DIVIDER AND OUTPUT BUFFER EDGES

# The edge decks place pll_core itself, without the blocks that hold A, B and VREG, so the
# PFD, the pumps, the clocks and the dividers carry the loop's own wiring and loads. The held
# decks leave out the pumps and the bias too, which meet the held nodes only at their gates.
EDGE_LEFT_OUT = ("ldo", "delay_network", "filter_caps", "preset")
HELD_LEFT_OUT = EDGE_LEFT_OUT + ("bias", "charge_pump")
CORE = "xcore"

EDGE_CIRCUIT = """vsupply vdd 0 {vdd} ac 1
vreg_source vreg 0 {vreg:.5f}
{pump_inputs}vref_source ref_source 0 {reference}
rref ref_source ref 50
cref ref 0 2f
{core}
{instance}
xspine clk0 clk90 clk180 clk270 0 clock_spine
"""

# the pumps' enable, and the filter nodes held at the lock point's B
EDGE_PUMP_INPUTS = """ven en 0 {vdd}
vfilter_a a 0 {vb:.5f}
vfilter_b b 0 {vb:.5f}
"""

EDGE_HOLD_DECK = """edge noise at held points at {corner}, {megahertz} MHz
{includes}
{circuit}
{holds}
{senses}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

HELD_POINT = """op
let current = vhold{index}#branch
echo "held {label} $&current"
"""


def buffer_chain(instance, output):
    return ((f"{instance}.first_p", f"{instance}.mid_p"), (f"{instance}.first_n", f"{instance}.mid_n"),
            (f"{instance}.mid_p", f"{instance}.pre"), (f"{instance}.mid_n", f"{instance}.pre"),
            (f"{instance}.pre", output))


def serial_chain(nodes):
    return tuple(zip(nodes, nodes[1:] + (None,)))


# Each edge: its chain, the edge of its output that is read, and the source it belongs to.
EDGES = {
    "up": (serial_chain(("xpfd.r1", "xpfd.r2", "xpfd.rx", "xpfd.g1", "xpfd.u", "xpfd.su", "xpfd.ua", "up")),
           "rise", "pfd"),
    "dn": (serial_chain(("xpfd.d1", "xpfd.d2", "xpfd.dx", "xpfd.g4", "xpfd.d", "xpfd.sd", "xpfd.da", "dn")),
           "rise", "pfd"),
    "div": (buffer_chain("xclocks.xbufdiv", "ring_clk")
            + serial_chain(("ring_clk", "xprescaler.a", "prescaled", "xcounter.clkb", "xcounter.ck",
                            "xcounter.xq0.ckn", "xcounter.xq0.ckp", "xcounter.xq0.s1", "xcounter.q0",
                            "xcounter.q0d", "div_clk")), "rise", "divider"),
    "clk0_rise": (buffer_chain("xclocks.xbuf0", "clk0") + (("clk0", None),), "rise", "buffer"),
    "clk0_fall": (buffer_chain("xclocks.xbuf0", "clk0") + (("clk0", None),), "fall", "buffer"),
}

# Held with the chains so that no latch or dynamic node is left to the operating point.
HELD_AROUND = (
    [f"xclocks.p{index}" for index in range(8)]
    + [f"{buffer}.{node}" for buffer in ("xclocks.xbuf0", "xclocks.xbufdiv") for node in ("gate_p", "gate_n", "pre_dummy")]
    + [f"xprescaler.{node}" for node in ("x1", "y1", "ab", "x2", "y2", "c", "mcb")]
    + [f"xcounter.{node}" for node in ("q1", "q2", "q0b", "q1b", "q2b", "d0")] + ["mc"]
    + [f"xcounter.xq0.{node}" for node in ("m1", "m2")]
    + [f"xcounter.xq{flop}.{node}" for flop in (1, 2) for node in ("ckn", "ckp", "m1", "m2", "s1")]
    + ["ref"] + [f"xpfd.{node}" for node in ("g2", "g3", "g5", "g6", "rstn", "rd1", "rd2", "rd3", "rst",
                                             "ut", "dt")] + ["upb", "dnb"])


def held_nodes():
    nodes = []
    for chain, _, _ in EDGES.values():
        nodes += [node for node, _ in chain]
    nodes += HELD_AROUND
    return list(dict.fromkeys(nodes))


def core_node(node, ports):
    """Name in the deck of a node of pll_core: a pin keeps its net's name, and an inner node
    takes the instance's prefix."""
    return node if node in ports else f"{CORE}.{node}"


def edge_core(lock, held):
    """pll_core without the blocks that the edge decks hold, its ports and its instance line."""
    if not 10 <= lock.n <= 17:
        raise BudgetError(f"the divider has no setting for N = {lock.n}")
    name = "pll_core_held" if held else "pll_core_edges"
    exposed = ("vreg",) if held else ("a", "b", "vreg")
    try:
        with open(os.path.join(ROOT, "circuits", "pll_core.spice")) as handle:
            text = handle.read()
    except OSError as error:
        raise BudgetError(f"cannot read pll_core: {error}") from error
    try:
        core, ports = loop.core_without(text, HELD_LEFT_OUT if held else EDGE_LEFT_OUT, exposed=exposed, name=name)
        nets = loop.core_nets(ports, lock.band, lock.ip, lock.n, exposed=exposed)
    except SimulationError as error:
        raise BudgetError(f"pll_core for the edge decks: {error}") from error
    return core, ports, f"{CORE} {' '.join(nets)} {name}"


def edge_circuit(bench, lock, reference, held):
    core, ports, instance = edge_core(lock, held)
    pump_inputs = "" if held else EDGE_PUMP_INPUTS.format(vdd=bench.vdd, vb=lock.vb)
    return EDGE_CIRCUIT.format(vdd=bench.vdd, vreg=lock.vreg, pump_inputs=pump_inputs, reference=reference, core=core,
                               instance=instance), ports


def run_edges(bench, lock, period, names):
    """Edge windows, held currents and noise spectra of the named edges at one lock point."""
    # The reference runs at N ring periods, so the PFD sees one edge of each input a cycle
    # whatever the ring's offset from the model's tuning.
    nodes = held_nodes()
    reference_period = lock.n * period
    start = EDGE_SETTLE_CYCLES * period
    reference = (f"pulse(0 {bench.vdd} {start:.6e} 200p 200p {reference_period / 2 - 200e-12:.6e} "
                 f"{reference_period:.6e})")
    stop = start + EDGE_DIVISIONS * reference_period
    circuit, ports = edge_circuit(bench, lock, reference, held=False)
    voltages = [f"v({core_node(node, ports)})" for node in nodes]
    deck = TRANSIENT_DECK.format(title=f"edges of the PFD, divider and clk0 buffer at {bench.corner}, "
                                       f"{lock.megahertz} MHz",
                                 includes=bench.includes(core=True), circuit=circuit,
                                 ring_start=core_node("xclocks.p0", ports),
                                 name=f"edges_{lock.megahertz}", saved=" ".join(voltages),
                                 step=period / EDGE_STEPS_PER_CYCLE, stop=stop)
    bench.run(f"edges_{lock.megahertz}", deck)
    time, columns = measure.read_wrdata(os.path.join(bench.folder, f"edges_{lock.megahertz}.txt"), voltages)
    columns = {node: columns[voltage] for node, voltage in zip(nodes, voltages)}
    windows = {name: chain_edges(time, columns, EDGES[name][0], EDGES[name][1], start) for name in names}

    circuit, ports = edge_circuit(bench, lock, "0", held=True)
    holds = "\n".join(f"vhold{index} {core_node(node, ports)} 0 0" for index, node in enumerate(nodes))
    sensed = list(dict.fromkeys(node for chain, _, _ in EDGES.values() for node, _ in chain))
    senses = "\n".join(f"hsense{index} sense{index} 0 vhold{nodes.index(node)} 1" for index, node in enumerate(sensed))
    points = []
    for name, found in windows.items():
        for node, (_, times) in found.items():
            for point, at in enumerate(times[1:]):
                label = f"{name}_{sensed.index(node)}_{point}"
                points += [f"alter vhold{index} dc={np.interp(at, time, columns[held]):.5f}"
                           for index, held in enumerate(nodes)]
                points.append(HELD_POINT.format(index=nodes.index(node), label=label))
                points.append(noise_lines(f"sense{sensed.index(node)}", "vsupply",
                                          f"edge_{lock.megahertz}_{label}.txt", EDGE_NOISE_PER_DECADE, "10k", "1g"))
    deck = EDGE_HOLD_DECK.format(corner=bench.corner, megahertz=lock.megahertz, includes=bench.includes(core=True),
                                 circuit=circuit, holds=holds, senses=senses,
                                 points="\n".join(points))
    output, _ = bench.run(f"edge_holds_{lock.megahertz}", deck)
    try:
        currents = {label: value[0] for label, value in spice_values(output, "held").items()}
    except SimulationError as error:
        raise BudgetError(f"edge_holds_{lock.megahertz}: {error}") from error
    results = {}
    for name, found in windows.items():
        nodes_found = {}
        for node, (rising, times) in found.items():
            labels = [f"{name}_{sensed.index(node)}_{point}" for point in range(len(times) - 1)]
            missing = [label for label in labels if label not in currents]
            if missing:
                raise BudgetError(f"edge_holds_{lock.megahertz} printed no current for {', '.join(missing)}")
            spectra = [read_spectrum(bench.folder, f"edge_{lock.megahertz}_{label}.txt") for label in labels]
            nodes_found[node] = (rising, times, [currents[label] for label in labels], spectra)
        results[name] = nodes_found
    return results


def edge_density(grid, nodes):
    """White variance (s^2) and flicker time density (s^2/Hz) of one edge, every node summed."""
    variance, flicker = 0.0, np.zeros_like(grid)
    for node, (rising, times, currents, spectra) in nodes.items():
        whites, flickers = [], []
        for frequencies, density in spectra:
            white, slow = split_flicker(frequencies, density)
            whites.append(white)
            flickers.append(np.interp(np.log(grid), np.log(frequencies), slow))
        try:
            part, slow = edge_noise(times, currents, whites, np.array(flickers), rising)
        except BudgetError as error:
            raise BudgetError(f"{node}: {error}") from error
        variance += part
        flicker += slow
    return variance, flicker


# BUDGET

def budget(grid, lock, params, temperature, kicks, ring_spectra, edges, regulator, pumps):
    """Output phase density (rad^2/Hz) of every source on the grid."""
    transfer = model_run.transfer(lock.response, grid)
    omega = 2 * math.pi * lock.f0
    loop = PerCycle(params["c1_f"], params["c2_f"], (params["cs1_f"], params["cs2_f"]), lock.alpha, lock.ip1,
                    lock.kvco, lock.n, lock.f0)
    densities = {}

    densities["ring"] = vco_side(omega ** 2 * ring_density(grid, kicks, ring_spectra), transfer)

    frequencies, density = regulator
    densities["regulator"] = vco_side(regulator_phase(on_grid(frequencies, density, grid), lock.kvreg, grid), transfer)

    # CP1 charges B and CP2 charges A, each during the PFD's reset pulse in lock.
    pump_time = np.zeros_like(grid)
    for pump, node in ((1, "b"), (2, "a")):
        frequencies, density = pumps[pump]
        white, flicker = split_flicker(frequencies, density)
        charge = gated_charge_density(white, np.interp(np.log(grid), np.log(frequencies), flicker),
                                      params["pfd_reset_s"])
        pump_time += charge * loop.referral(node, grid)
    densities["pumps"] = reference_side(pump_time, transfer, lock.f0)

    # A swap leaves a charge of sqrt(kT Cs) on each sampling capacitor, which moves between A
    # and B and adds none.
    kelvin = temperature + 273.15
    variance = BOLTZMANN * kelvin * (params["cs1_f"] + params["cs2_f"])
    densities["sampling"] = reference_side(sampled_charge_density(variance) * loop.referral("swap", grid),
                                           transfer, lock.f0)

    # The PFD and the divider are sampled once a reference cycle. clk0's time error a cycle is
    # the mean of its rising and falling edges', which come from different devices.
    for source in ("pfd", "divider"):
        time_density = np.zeros_like(grid)
        for name, (_, _, owner) in EDGES.items():
            if owner == source:
                variance, flicker = edge_density(grid, edges[name])
                time_density += sampled_time_density(variance, F_REF) + flicker
        densities[source] = reference_side(time_density, transfer, lock.f0)
    buffer_time = np.zeros_like(grid)
    for name in ("clk0_rise", "clk0_fall"):
        variance, flicker = edge_density(grid, edges[name])
        buffer_time += (sampled_time_density(variance, lock.f0) + flicker) / 4
    densities["buffer"] = omega ** 2 * buffer_time

    reference_phase = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)
    densities["reference"] = lock.n ** 2 * np.abs(transfer) ** 2 * reference_phase * np.ones_like(grid)
    return densities


def figures(grid, densities, f0, tag):
    """Printed figures of one lock point as (name, value, decimals), and its jitter in s."""
    total = sum(densities.values())
    rms = jitter(grid, total, f0)
    lines = [(f"rj_{tag}_ps", rms * 1e12, 3)]
    for source in SOURCES:
        part = jitter(grid, densities[source], f0)
        lines += [(f"{source}_{tag}_ps", part * 1e12, 3), (f"{source}_{tag}_pct", 100 * (part / rms) ** 2, 1)]
    for hz in REPORT_HZ:
        label = f"{hz / 1e6:g}mhz" if hz >= 1e6 else f"{hz / 1e3:g}khz"
        lines.append((f"pn_{tag}_{label}_dbc", float(dbc(np.interp(hz, grid, total))), 1))
        for source in SOURCES:
            lines.append((f"{source}_{tag}_{label}_dbc", float(dbc(np.interp(hz, grid, densities[source]))), 1))
    return lines, rms


def write_spectra(path, grid, densities, lock):
    with open(path, "w") as out:
        out.write(f"# f0_hz {lock.f0:.6g} bandwidth_hz {lock.bandwidth:.6g}\n")
        out.write("frequency_hz " + " ".join(SOURCES) + "\n")
        for index, frequency in enumerate(grid):
            out.write(f"{frequency:.6e} " + " ".join(f"{densities[source][index]:.6e}" for source in SOURCES) + "\n")


def capped_pool(max_workers):
    return ThreadPoolExecutor(max_workers=min(max_workers, WORKERS))


def model_locks(bench, params_path):
    params = model_run.read_params(params_path)
    model = model_run.Model(os.path.join(bench.folder, "model_runs"))
    locks = []
    for n in DIVIDERS:
        band, ip, failed = model_run.calibrate(params_path, n, model=model)
        if failed:
            raise BudgetError(f"the model's calibration failed at N = {n}")
        response = model_run.step_response(model, params_path, band, ip, n, STEP_S, RESPONSE_CYCLES, f"step_n{n}")
        locks.append(Lock(params, n, band, ip, response))
    return params, locks, model


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="take the model's parameters from this file instead of fitting them")
    options = parser.parse_args()
    bench = Bench("budget")

    # MODEL AND LOOP TRANSFER
    if options.params:
        params_path = os.path.abspath(options.params)
    else:
        # The fit runs its decks on its own pool, which is held to the bench's share of cores.
        model_fit.ThreadPoolExecutor = capped_pool
        params_path = os.path.join(bench.folder, "model_params.txt")
        model_fit.write_params(model_fit.fit_corner(bench), params_path, f"model parameters fitted at {bench.corner}")
    params, locks, model = model_locks(bench, params_path)

    # SIMULATIONS
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        kick_jobs = [pool.submit(run_kicks, bench, lock) for lock in locks]
        kick_runs = [job.result() for job in kick_jobs]
    kicks = [read_kicks(plan, period, time, columns) for plan, period, time, columns in kick_runs]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        hold_jobs = [pool.submit(run_holds, bench, lock, found["voltages"]) for lock, found in zip(locks, kicks)]
        # The PFD's inputs have the same edges at every N, so its edges are held at the first
        # lock point only.
        edge_jobs = [pool.submit(run_edges, bench, lock, found["period"],
                                 [name for name in EDGES if index == 0 or EDGES[name][2] != "pfd"])
                     for index, (lock, found) in enumerate(zip(locks, kicks))]
        holds = [job.result() for job in hold_jobs]
        edges = [job.result() for job in edge_jobs]
    for found in edges[1:]:
        found.update({name: edges[0][name] for name in EDGES if EDGES[name][2] == "pfd"})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        regulator_job = pool.submit(run_regulator, bench, locks)
        pump_job = pool.submit(run_pumps, bench, locks)
        regulator, pumps = regulator_job.result(), pump_job.result()

    # FIGURES
    grid = frequency_grid()
    results = []
    for lock, found, ring_spectra, edge_found in zip(locks, kicks, holds, edges):
        densities = budget(grid, lock, params, bench.temp, found, ring_spectra, edge_found,
                           regulator[lock.megahertz], {pump: pumps[lock.megahertz, pump] for pump in (1, 2)})
        write_spectra(os.path.join(bench.folder, f"phase_noise_{lock.megahertz}.txt"), grid, densities, lock)
        lines, rms = figures(grid, densities, lock.f0, str(lock.megahertz))
        for name in EDGES:
            variance, _ = edge_density(grid, edge_found[name])
            lines.append((f"edge_{name}_{lock.megahertz}_fs", math.sqrt(variance) * 1e15, 1))
        results.append((lock, found, lines, rms))

    worst = max(rms for _, _, _, rms in results)
    print(f"rj_ps = {worst * 1e12:.3f}   estimate: .noise at held bias points of the ring's cycle and of "
          f"each edge, as ngspice's devices are silent in transient")
    print(f"reference_floor_dbc = {REFERENCE_FLOOR_DBC:.1f}   assumed white floor of the 50 MHz reference")
    for lock, found, lines, _ in results:
        tag = lock.megahertz
        for name, value, digits in lines:
            print(f"{name} = {value:.{digits}f}")
        print(f"band_{tag} = {lock.band}")
        print(f"ip_{tag} = {lock.ip}")
        print(f"vreg_{tag}_v = {lock.vreg:.4f}")
        print(f"kvreg_{tag}_ghz_per_v = {lock.kvreg / 1e9:.4f}")
        print(f"bw_{tag}_mhz = {lock.bandwidth / 1e6:.4f}")
        print(f"ring_period_{tag}_ps = {found['period'] * 1e12:.3f}")
        print(f"isf_residual_{tag}_fs = {found['residual'] * 1e15:.2f}")
        print(f"isf_linearity_{tag}_pct = {found['linearity_pct']:.2f}")
        print(f"pump_net_{tag}_ua = {(1 - lock.alpha) * lock.ip1 * 1e6:.3f}")
    print(f"pump_on_ps = {params['pfd_reset_s'] * 1e12:.1f}")
    print(f"spice_cpu_s = {bench.cpu_seconds:.1f}")
    print(f"model_cpu_s = {model.cpu_seconds:.1f}")
    for lock, found, _, _ in results:
        if abs(found["linearity_pct"]) > LINEARITY_LIMIT_PCT:
            raise BudgetError(f"a double kick at {lock.megahertz} MHz moved the crossings "
                              f"{found['linearity_pct']:.1f} % off twice a single kick's shift")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, BudgetError, measure.MeasureError, ValueError) as error:
        print(f"budget bench failed: {error}", file=sys.stderr)
        sys.exit(1)
