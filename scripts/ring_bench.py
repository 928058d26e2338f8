#!/usr/bin/env python3
"""Ring bench: the bands of the regulated ring at the search tap and over the LDO's window."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from spice import Bench, SimulationError, values  # noqa: E402

SEARCH_TAP = 0.597
BRACKET_TAPS = (0.53, 0.67)
PRESET_TAPS = (0.53, 0.56, SEARCH_TAP, 0.67)
BANDS = range(8)
TARGETS_MHZ = (500, 700)
N_STEP = 13 / 12
SUPPLY_STEP = 0.05

# REGULATION WINDOW
# The LDO regulates while dVREG/dB stays within SLOPE_TOLERANCE of its value at the tap and the
# pass device keeps HEADROOM across it. Its DC map is swept with two resistors, which draw
# LOAD_CURRENTS at 1.2 V, and read between them at the ring's expected current. The map places
# the window's ends and plans the runs; every reading takes its VREG from its own run's operating
# point instead. Under the kit's HSPICE mode each DC point needs gmin stepping (about 0.1 s), so the
# sweep is coarse.
SLOPE_TOLERANCE = 0.1
HEADROOM = 0.25
SWEEP_START = 0.4
SWEEP_STEP = 0.02
LOAD_CURRENTS = (0.5e-3, 5e-3)

# SCHEDULE
# Each run starts from the LDO's operating point with a bench current on VREG that stands for the
# ring's running current, and releases it as the ring starts, so that the LDO's slow lag network
# has little to recover. Holds of one band at one B then follow each other within the run.
# The tap run keeps its step at 10 ps, which reads a 1 GHz ring within 0.06 %; 20 ps reads it
# 0.26 % slow, which is enough for the other runs, whose figures have margin or cancel.
TAP_STEP_PS = 10
STEP_PS = 20
START_NS = 1.5
SWITCH_NS = 0.5
EDGE_NS = 0.05
PRE_NS = 3.0
PAIR_V = 0.02
PROBE_CYCLES = 1
TAP_CYCLES = 1
END_CYCLES = 1
LOCK_CYCLES = 2
SIDE_CYCLES = 1
POINT_CYCLES = 4
CURRENT_GUESS = 1.8e-3
FREQUENCY_GUESS = 700e6
# Band 7 is guessed at a third of band 0, which errs low, so its holds run long enough.
RANGE_GUESS = 3.0

# READING A HOLD
# A hold is read at the VREG of its run's operating point, where the LDO carried the ring's
# expected current: the LDO's steady VREG for that B. The cycles' own VREG may miss it by a few mV
# while the lag network settles, so each reading moves along a slope against VREG. A pair of runs
# at B -+ PAIR_V gives its own slope; a single hold takes its band's slope over the three levels
# of the band run. The reading may reach at most REACH_V beyond the VREG of the cycles, and
# END_REACH_V at the ends of the window, where the LDO settles slowest.
LEAST_SPREAD_V = 0.004
REACH_V = 0.012
END_REACH_V = 0.025
LOCK_STEPS = 3

DECK = """ring and regulator at {corner}
{includes}
vsupply vdd 0 {vdd}
vctl ctl 0 pwl(0 {vctl} 1 {vctl})
vband0 band0 0 pwl(0 0 1 0)
vband1 band1 0 pwl(0 0 1 0)
vband2 band2 0 pwl(0 0 1 0)

* BLOCKS
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
xldo ctl vreg ib_ldo 0 vdd 0 ldo
vring vreg ring_supply 0
xclocks ring_supply band0 band1 band2 clk0 clk90 clk180 clk270 ring_clk vdd 0 pll_clocks
xprescaler ring_clk 0 prescaled vdd 0 prescaler
xspine clk0 clk90 clk180 clk270 0 clock_spine

* START CURRENT
* Holds the LDO at the ring's running current through the operating point, then lets go.
icomp vreg 0 pwl(0 0 100p 0)

* Both outputs of stage 0 are held against their inputs through the operating point, so the ring
* leaves it running, and the operating point is unique. While held, the stage draws a conflict
* current, which the start current makes up. A run whose conflict is not known takes it from an
* operating point, twice, because near dropout VREG, and so the conflict, move with the start
* current.
.ic v(xclocks.p0)=0 v(xclocks.p4)=1.0
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xclocks.p0) v(vreg) i(vring) i(vsupply)
{runs}
.endc
.end
"""

RUN = """
* RUN {index}
alter vsupply dc={vdd}
alter @vband0[pwl] = [ {band0} ]
alter @vband1[pwl] = [ {band1} ]
alter @vband2[pwl] = [ {band2} ]
alter @vctl[pwl] = [ 0 {first} 1 {first} ]
{conflict}{pre}alter @vctl[pwl] = [ {control} ]
alter @icomp[pwl] = [ 0 $start{index} 100p 0 ]
tran {step}p {stop}n 0 {step}p
wrdata run{index}.txt v(xclocks.p0) v(vreg) i(vring) i(vsupply)
echo run {index} $conflict{index} $start{index}
destroy all
"""

CONFLICT = """alter @icomp[pwl] = [ 0 0 100p 0 ]
tran 1p 2p
let start = {current} - i(vring)[0]
set start{index} = "$&start"
destroy all
alter @icomp[pwl] = [ 0 $start{index} 100p 0 ]
tran 1p 2p
let conflict = i(vring)[0]
let start = {current} - conflict
set conflict{index} = "$&conflict"
set start{index} = "$&start"
destroy all
"""

KNOWN = """set conflict{index} = "{conflict}"
set start{index} = "{start}"
"""

# The running current is measured over the end of a short start run, and moved to the operating
# point's VREG along the ring's conductance.
PRE = """alter @icomp[pwl] = [ 0 $start{index} 100p 0 ]
tran {step}p {pre}n 0 {step}p
let present = 0
let level = 0
meas tran present avg i(vring) from={pre_from}n to={pre}n
meas tran level avg v(vreg) from={pre_from}n to={pre}n
let start = present + {conductance} * (v(vreg)[0] - level) - ($conflict{index})
set start{index} = "$&start"
echo pre {index} $&present $&level
destroy all
"""

WINDOW_DECK = """regulation map at {corner}
{includes}
vsupply vdd 0 {vdd}
vctl ctl 0 {tap}
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
xldo ctl vreg ib_ldo 0 vdd 0 ldo
rring vreg 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""

SWEEP = """alter vsupply dc={vdd}
alter rring resistance={load}
dc vctl {start} {stop} {step}
wrdata map{index}.txt v(vreg)
destroy all
"""


# SCHEDULE

class Hold:
    """One band held at one B for a number of ring cycles."""

    def __init__(self, band, control, cycles, frequency):
        if band not in BANDS:
            raise measure.MeasureError(f"no band {band}")
        if not (cycles >= 1 and frequency > 0):
            raise measure.MeasureError(f"a hold needs cycles and a frequency, not {cycles} and {frequency}")
        self.band = band
        self.control = control
        self.cycles = cycles
        self.frequency = frequency
        self.start = self.stop = self.settled = None


def schedule(holds, start_ns=START_NS, switch_ns=SWITCH_NS, edge_ns=EDGE_NS):
    """Times of the holds and the PWL points of B and the band pins, in ns.

    Each hold settles for switch_ns (start_ns for the first), then runs for its cycles at its
    expected frequency and half a cycle more, so that it holds that many whole cycles from
    crossings in one direction or the other.
    """
    if not holds:
        raise measure.MeasureError("a run needs one hold or more")
    time = 0.0
    control, pins = [], [[], [], []]
    for index, hold in enumerate(holds):
        settle = start_ns if index == 0 else switch_ns
        length = settle + (hold.cycles + 0.5) / hold.frequency * 1e9
        hold.start, hold.settled, hold.stop = time, time + settle, time + length
        bits = measure.code_bits(hold.band, 3)
        if index == 0:
            control.append((0.0, hold.control))
            for pin, bit in zip(pins, bits):
                pin.append((0.0, bit))
        else:
            control += [(time, control[-1][1]), (time + edge_ns, hold.control)]
            for pin, bit in zip(pins, bits):
                pin += [(time, pin[-1][1]), (time + edge_ns, bit)]
        time = hold.stop
    control.append((time, control[-1][1]))
    for pin in pins:
        pin.append((time, pin[-1][1]))
    return time, control, pins


def pwl_text(points, scale=1.0):
    return " ".join(f"{t:.4f}n {v * scale:.5f}" for t, v in points)


class Run:
    """Holds in one transient at one supply, started at an estimated ring current."""

    def __init__(self, vdd, holds, current, conductance=None, conflict=None, step=STEP_PS):
        self.vdd = vdd
        self.holds = holds
        self.current = current
        # with a conductance, a short start run measures the running current first
        self.conductance = conductance
        self.conflict = conflict
        self.step = step
        self.stop, self.control, self.pins = schedule(holds)

    def text(self, index):
        if self.conflict is None:
            conflict = CONFLICT.format(index=index, current=f"{self.current:.6g}")
        else:
            conflict = KNOWN.format(index=index, conflict=f"{self.conflict:.6g}",
                                    start=f"{self.current - self.conflict:.6g}")
        pre = ""
        if self.conductance is not None:
            pre = PRE.format(index=index, step=self.step, pre=PRE_NS, pre_from=PRE_NS / 2,
                             conductance=f"{self.conductance:.6g}")
        return RUN.format(index=index, vdd=f"{self.vdd:.4f}", first=f"{self.control[0][1]:.5f}",
                          band0=pwl_text(self.pins[0], self.vdd), band1=pwl_text(self.pins[1], self.vdd),
                          band2=pwl_text(self.pins[2], self.vdd), control=pwl_text(self.control),
                          conflict=conflict, pre=pre, step=self.step, stop=f"{self.stop:.3f}")


# CYCLES

def window_means(time, signals, starts, stops):
    """Time average of each signal over each window, exact for piecewise-linear signals."""
    time = np.asarray(time, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if np.any(stops <= starts):
        raise measure.MeasureError("a window must end after it starts")
    if starts.size and (starts.min() < time[0] or stops.max() > time[-1]):
        raise measure.MeasureError("a window lies outside the waveform")
    means = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
        means.append((np.interp(stops, time, area) - np.interp(starts, time, area)) / (stops - starts))
    return means


def ring_cycles(time, phase, vreg, ring, supply):
    """Start, stop, frequency and mean VREG, ring current and supply current of every cycle.

    A cycle runs from a crossing of the ring node through half of VREG to the next crossing in
    the same direction. Cycles from rising and from falling crossings overlap by half, so that a
    window of one and a half periods holds a whole one.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    starts, stops = [], []
    for edge in ("rise", "fall"):
        edges = measure.crossings(time, phase - vreg / 2, 0.0, edge)
        starts.append(edges[:-1])
        stops.append(edges[1:])
    starts, stops = np.concatenate(starts), np.concatenate(stops)
    if starts.size < 1:
        raise measure.MeasureError("no whole cycle")
    order = np.argsort(starts)
    starts, stops = starts[order], stops[order]
    level, ring_mean, supply_mean = window_means(time, (vreg, ring, supply), starts, stops)
    return {"start": starts, "stop": stops, "frequency": 1 / (stops - starts), "vreg": level,
            "ring": ring_mean, "supply": supply_mean}


def select(cycles, start, stop):
    keep = (cycles["start"] >= start) & (cycles["stop"] <= stop)
    return {key: value[keep] for key, value in cycles.items()}


def join(*parts):
    return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}


QUANTITIES = ("frequency", "ring", "supply")


def read_at(cycles, target, hints=None, reach=REACH_V):
    """Frequency, ring current and supply current at VREG = target from a hold's cycles.

    With VREG spread by LEAST_SPREAD_V or more (a pair of holds), each is read from a straight
    fit against VREG. Otherwise hints give the slopes: the frequency's normalised to the
    frequency (1/V), the currents' in A/V. Each value comes with its slope against VREG.
    """
    level = cycles["vreg"]
    if level.size < 1:
        raise measure.MeasureError("no whole cycle")
    low, high = level.min(), level.max()
    if not low - reach <= target <= high + reach:
        raise measure.MeasureError(f"VREG {target:.4f} V lies more than {reach * 1e3:.0f} mV beyond the "
                                   f"cycles' {low:.4f} to {high:.4f} V")
    spread = high - low >= LEAST_SPREAD_V
    if not spread and hints is None:
        raise measure.MeasureError(f"VREG spreads {1e3 * (high - low):.2f} mV, and no slope is given")
    result = {}
    for key in QUANTITIES:
        value = cycles[key]
        if spread:
            slope, at_target = np.polyfit(level - target, value, 1)
        else:
            slope = hints[key] * np.mean(value) if key == "frequency" else hints[key]
            at_target = np.mean(value) + slope * (target - np.mean(level))
        result[key] = float(at_target)
        result[key + "_slope"] = float(slope)
    result["offset"] = float(target - np.mean(level))
    result["cycles"] = int(level.size)
    return result


def hints_of(result):
    """Slopes of a reading, to read another hold of the ring by."""
    return {"frequency": result["frequency_slope"] / result["frequency"], "ring": result["ring_slope"],
            "supply": result["supply_slope"]}


def lock_level(cycles, target):
    """VREG at which a straight fit of the cycles reaches target, and whether that lies within
    half of REACH_V of them."""
    level = cycles["vreg"]
    if level.max() - level.min() < LEAST_SPREAD_V:
        raise measure.MeasureError("the cycles spread too little in VREG for a slope")
    slope, intercept = np.polyfit(level - level.mean(), cycles["frequency"], 1)
    if not slope > 0:
        raise measure.MeasureError(f"the frequency does not rise with VREG (slope {slope:.4g} Hz/V)")
    found = level.mean() + (target - intercept) / slope
    inside = level.min() - REACH_V / 2 <= found <= level.max() + REACH_V / 2
    return float(found), inside


# REGULATION MAP

def regulation_window(control, vreg, vdd, tap):
    """Ends of the range of B around tap in which the LDO regulates.

    control and vreg are a DC sweep of B and VREG. The LDO regulates while the slope dVREG/dB
    stays within SLOPE_TOLERANCE of its value at the tap and VDD - VREG stays at HEADROOM or more.
    """
    control = np.asarray(control, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if control.shape != vreg.shape or control.size < 3:
        raise measure.MeasureError("the sweep needs equal arrays of three points or more")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(vreg))):
        raise measure.MeasureError("the sweep holds nan or inf")
    if not np.all(np.diff(control) > 0):
        raise measure.MeasureError("the swept voltage does not rise")
    if not control[0] < tap < control[-1]:
        raise measure.MeasureError(f"the tap {tap} V lies outside the sweep {control[0]} to {control[-1]} V")
    gain = np.gradient(vreg, control)
    middle = int(np.argmin(np.abs(control - tap)))
    nominal = gain[middle]
    if not nominal > 0:
        raise measure.MeasureError(f"VREG does not rise with B at the tap (slope {nominal})")
    inside = (np.abs(gain - nominal) <= SLOPE_TOLERANCE * nominal) & (vdd - vreg >= HEADROOM)
    if not inside[middle]:
        raise measure.MeasureError(f"the LDO does not regulate at the tap {tap} V")
    low = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    high = middle
    while high < control.size - 1 and inside[high + 1]:
        high += 1
    return float(control[low]), float(control[high]), float(nominal)


class RegulationMap:
    """DC maps of VREG against B at one supply, one for each resistive load."""

    def __init__(self, vdd, control, sweeps):
        self.vdd = vdd
        self.control = np.asarray(control, dtype=float)
        # sweeps: (load resistance, VREG array), any order
        self.sweeps = sorted(sweeps, key=lambda sweep: -sweep[0])
        if len(self.sweeps) < 2:
            raise measure.MeasureError("the map needs two loads or more")
        for resistance, sweep in self.sweeps:
            if not resistance > 0 or len(sweep) != self.control.size:
                raise measure.MeasureError("each load needs a positive resistance and a full sweep")

    def vreg(self, control, current, clamp=False):
        """VREG at B = control with the ring drawing current, between the swept loads. With clamp,
        a current beyond the loads takes the nearest load."""
        levels = np.array([np.interp(control, self.control, sweep) for _, sweep in self.sweeps])
        currents = levels / np.array([resistance for resistance, _ in self.sweeps])
        if not np.all(np.diff(currents) > 0):
            raise measure.MeasureError(f"the loads' currents at B = {control:.3f} V do not rise")
        if clamp:
            current = min(max(current, currents[0]), currents[-1])
        if not currents[0] <= current <= currents[-1]:
            raise measure.MeasureError(f"ring current {current * 1e3:.3f} mA at B = {control:.3f} V lies "
                                       f"outside the swept loads, {currents[0] * 1e3:.3f} to "
                                       f"{currents[-1] * 1e3:.3f} mA")
        return float(np.interp(current, currents, levels))

    def control_for(self, vreg, current, clamp=False):
        """B at which VREG reaches vreg, by bisection on the map."""
        low, high = float(self.control[0]), float(self.control[-1])
        if not self.vreg(low, current, clamp) <= vreg <= self.vreg(high, current, clamp):
            raise measure.MeasureError(f"VREG {vreg:.4f} V lies outside the map")
        for _ in range(50):
            middle = (low + high) / 2
            if self.vreg(middle, current, clamp) < vreg:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def regulation_maps(bench, supplies):
    """DC maps of the LDO at each supply, on resistors that draw LOAD_CURRENTS at 1.2 V."""
    resistances = [1.2 / current for current in LOAD_CURRENTS]
    sweeps, keys = [], []
    for vdd in supplies:
        for resistance in resistances:
            sweeps.append(SWEEP.format(vdd=f"{vdd:.4f}", load=f"{resistance:.3f}", start=SWEEP_START,
                                       stop=f"{vdd:.4f}", step=SWEEP_STEP, index=len(keys)))
            keys.append((vdd, resistance))
    deck = WINDOW_DECK.format(corner=bench.corner, includes=bench.includes(), vdd=bench.vdd,
                              tap=SEARCH_TAP * bench.vdd, sweeps="".join(sweeps))
    bench.run("ring_map", deck)
    found = {}
    for index, (vdd, resistance) in enumerate(keys):
        control, columns = measure.read_wrdata(os.path.join(bench.folder, f"map{index}.txt"), ["v(vreg)"])
        found.setdefault(vdd, (control, []))[1].append((resistance, columns["v(vreg)"]))
    return {vdd: RegulationMap(vdd, control, sweeps) for vdd, (control, sweeps) in found.items()}


# RUNNING HOLDS

def run_holds(bench, name, runs):
    """Run the holds of each run in one ngspice call; return the cycles of each hold."""
    deck = DECK.format(corner=bench.corner, includes=bench.includes(core=True), vdd=bench.vdd,
                       vctl=f"{runs[0].control[0][1]:.5f}",
                       runs="".join(run.text(index) for index, run in enumerate(runs)))
    output, _ = bench.run(name, deck)
    found = values(output, "run")
    results = []
    for index, run in enumerate(runs):
        if str(index) not in found or len(found[str(index)]) != 2:
            raise SimulationError(f"{name}: run {index} did not finish")
        run.found_conflict = found[str(index)][0]
        time, columns = measure.read_wrdata(os.path.join(bench.folder, f"run{index}.txt"),
                                            ["v(xclocks.p0)", "v(vreg)", "i(vring)", "i(vsupply)"])
        if time[-1] < (run.stop - 0.01) * 1e-9:
            raise SimulationError(f"{name}: run {index} stopped at {time[-1] * 1e9:.2f} ns")
        # VREG of the operating point, where the LDO carried the ring's expected current
        run.level = float(columns["v(vreg)"][0])
        # the bench's supply source reads negative while it delivers current
        cycles = ring_cycles(time, columns["v(xclocks.p0)"], columns["v(vreg)"], columns["i(vring)"],
                             -columns["i(vsupply)"])
        for hold in run.holds:
            hold_cycles = select(cycles, hold.settled * 1e-9, hold.stop * 1e-9)
            if hold_cycles["frequency"].size < hold.cycles:
                raise SimulationError(f"{name}: band {hold.band} at {hold.control:.3f} V gave "
                                      f"{hold_cycles['frequency'].size} whole cycles")
            results.append(hold_cycles)
    return results


def note_hold(bench, name, hold, vdd, result):
    bench.note(f"{name}: band {hold.band} vctl {hold.control:.4f} V vdd {vdd:.3f} V: "
               f"{result['frequency'] / 1e6:.2f} MHz, {result['supply'] * 1e3:.3f} mA, "
               f"ring {result['ring'] * 1e3:.3f} mA, {result['cycles']} cycles, "
               f"{result['offset'] * 1e3:+.2f} mV to the steady VREG, "
               f"{result['frequency_slope'] / 1e9:.3f} GHz/V on VREG")


def span_pct(tap, bands):
    """Least reach of any band from its tap frequency to either end of the window, in percent."""
    if len(tap) != len(bands) or not tap:
        raise measure.MeasureError("each band needs its tap frequency and its two ends")
    spans = []
    for middle, (low, high) in zip(tap, bands):
        if not 0 < low < middle < high:
            raise measure.MeasureError(f"band ends {low} and {high} do not bracket its tap frequency {middle}")
        spans.append(min(middle / low, high / middle) - 1)
    return 100 * min(spans)


def range_figures(bands):
    """Printed figures of the window's ends as (name, value) pairs, from each band's (bottom,
    top) frequencies in band order: the ends of every band, the bands that reach lowest and
    highest and their frequencies in MHz, and the least overlap."""
    overlap = measure.least_overlap_pct(bands)
    figures = []
    for band, (f_low, f_high) in enumerate(bands):
        figures += [(f"f_band{band}_bottom_mhz", f_low / 1e6), (f"f_band{band}_top_mhz", f_high / 1e6)]
    figures += [
        ("band_bottom", int(np.argmin([f for f, _ in bands]))),
        ("band_top", int(np.argmax([f for _, f in bands]))),
        ("f_low_mhz", min(f for f, _ in bands) / 1e6),
        ("f_high_mhz", max(f for _, f in bands) / 1e6),
        ("overlap_pct", overlap),
    ]
    return figures


def step_room_pct(tap, bands):
    """Room left under the top of the worst band for an N step of 13/12, in percent.

    A band that the search picks may run up to half the largest step below its target at the
    tap, and an N step from there must still fit under the band's top.
    """
    if len(tap) != len(bands) or len(tap) < 2:
        raise measure.MeasureError("each band needs its tap frequency and its two ends")
    half_step = 1 + measure.worst_step_pct(tap) / 200
    return 100 * min(high / (middle * half_step * N_STEP) - 1 for middle, (_, high) in zip(tap, bands))


# BENCH STEPS

def band_guess(fast, band, shift=0.0, slope=3.0):
    """Expected frequency of a band from band 0 at the tap, shift volts of VREG away.

    The guess errs low, so that a hold runs for at least its cycles.
    """
    ratio = math.exp(slope * shift * (1.5 if shift < 0 else 1 / 1.5))
    return fast * RANGE_GUESS ** (-band / 7) * ratio


def current_at(vreg, reference_vreg, reference_current, conductance):
    """The ring's current at vreg on a square law through the reference point."""
    knee = reference_vreg - 2 * reference_current / conductance
    return reference_current * ((vreg - knee) / (reference_vreg - knee)) ** 2 if vreg > knee else 0.0


class Curve:
    """A smooth curve through measured points of the ring against VREG: a straight line through
    two, a parabola through three or more. With one point it takes a square law whose
    conductance is ratio times I/V."""

    def __init__(self, levels, values, ratio=5.0):
        self.levels = np.asarray(levels, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if self.levels.size < 1 or self.levels.shape != self.values.shape:
            raise measure.MeasureError("a curve needs one point or more")
        self.ratio = ratio
        if self.levels.size > 1:
            self.fit = np.polyfit(self.levels, self.values, min(2, self.levels.size - 1))

    def __call__(self, level):
        if self.levels.size == 1:
            reference, value = self.levels[0], self.values[0]
            return current_at(level, reference, value, self.ratio * value / reference)
        return float(np.polyval(self.fit, level))

    def slope(self, level):
        if self.levels.size == 1:
            return self.ratio * self.values[0] / self.levels[0]
        return float(np.polyval(np.polyder(self.fit), level))


class Ring:
    """The bench at one corner: the LDO's map, and what is known of the ring so far."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd
        self.tap = SEARCH_TAP * bench.vdd
        self.map = regulation_maps(bench, (self.vdd,))[self.vdd]
        self.bands = {}
        self.conflicts = []
        self.probe()

    def probe(self):
        """Band 0 at the tap from a rough start: a point of the ring's current, and a frequency
        to plan the holds by."""
        self.tap_level = self.map.vreg(self.tap, CURRENT_GUESS, clamp=True)
        self.current = Curve([self.tap_level], [CURRENT_GUESS])
        run = Run(self.vdd, [Hold(0, self.tap, PROBE_CYCLES, FREQUENCY_GUESS)], CURRENT_GUESS)
        cycles = self.run_holds("ring_probe", [run])[0]
        level, current = float(np.mean(cycles["vreg"])), float(np.mean(cycles["ring"]))
        self.current = Curve([level], [current])
        self.tap_level = self.level(self.tap)
        # moved to the tap's VREG, and kept low, because it sets how long holds run
        self.fast = 0.92 * float(np.mean(cycles["frequency"])) * math.exp(3.0 * (self.tap_level - level))

    def level(self, control):
        """Expected steady VREG at B = control, from the map at the ring's expected current."""
        first = self.map.vreg(control, self.current(self.tap_level), clamp=True)
        return self.map.vreg(control, self.current(first), clamp=True)

    def hints(self, band, level):
        """Slopes for a single hold of band at level, from the band's measured curve."""
        curve = self.bands.get(band)
        frequency = curve.slope(level) if curve is not None else 3.0
        return {"frequency": frequency, "ring": self.current.slope(level), "supply": self.current.slope(level)}

    def run(self, control, bands, cycles, expected=None, start=False, vdd=None, step=STEP_PS):
        """A run of bands held at B = control, started at the ring's expected current. expected
        is the frequency of every hold, or else each band's guess from the probe. A run with a
        start run, or before three conflict currents are known, takes its conflict from
        operating points."""
        level = self.level(control)
        holds = [Hold(band, control, cycles, expected or band_guess(self.fast, band, level - self.tap_level))
                 for band in bands]
        conductance = self.current.slope(level) if start else None
        conflict = None
        if not start and len(self.conflicts) >= 3:
            levels, values = zip(*self.conflicts)
            conflict = Curve(levels, values)(level)
        return Run(vdd or self.vdd, holds, self.current(level), conductance, conflict, step)

    def run_holds(self, name, runs):
        """run_holds, keeping each run's conflict current against its VREG."""
        cycles = run_holds(self.bench, name, runs)
        for run in runs:
            if run.conflict is None:
                self.conflicts.append((run.level, run.found_conflict))
        return cycles

    def read(self, name, run, hold, cycles, hints=None, reach=REACH_V):
        """A hold read at the VREG of its run's operating point."""
        if hints is None:
            hints = self.hints(hold.band, run.level)
        result = read_at(cycles, run.level, hints, reach)
        if name:
            note_hold(self.bench, name, hold, run.vdd, result)
        return result

    def learn(self, levels, readings):
        """Curves of each band's log frequency and of the ring's current against VREG, from
        readings at several levels. The current hardly depends on the band, so its curve takes
        the mean of the bands."""
        for band in BANDS:
            self.bands[band] = Curve(levels, [math.log(reading[band]["frequency"]) for reading in readings])
        self.current = Curve(levels, [float(np.mean([reading[band]["ring"] for band in BANDS]))
                                      for reading in readings])

    def lock_guess(self, band, target):
        """VREG at which band reaches target along its curve, by Newton steps from the tap."""
        level = self.tap_level
        for _ in range(20):
            level += (math.log(target) - self.bands[band](level)) / self.bands[band].slope(level)
        return level


def pair_runs(ring, band, control, expected):
    """Two runs of band at B = control -+ PAIR_V, each of its own."""
    return [ring.run(control + side * PAIR_V, [band], LOCK_CYCLES, expected) for side in (-1, 1)]


def read_pair(runs, first, second, target=None):
    """A pair of runs read at a frequency target, or else midway in B.

    The cycles of both runs give the frequency and currents against VREG, and the two operating
    points give VREG against B along the ring's own load line, so the gain is the product of the
    two slopes. Returns the reading, the B it was taken at, the gain and whether the target lay
    within the reach of the cycles.
    """
    pair = join(first, second)
    (low, high) = runs
    ldo_slope = measure.slope(low.control[0][1], low.level, high.control[0][1], high.level)
    inside = True
    level = (low.level + high.level) / 2
    if target is not None:
        level, inside = lock_level(pair, target)
    control = low.control[0][1] + (level - low.level) / ldo_slope
    result = read_at(pair, level)
    return result, control, result["frequency_slope"] * ldo_slope, inside


def lock_runs(ring, lock, target, low, high):
    control = ring.map.control_for(lock["vreg"], ring.current(lock["vreg"]), clamp=True)
    if not low <= control <= high:
        raise SimulationError(f"band {lock['band']} reaches {target / 1e6:.0f} MHz at B = {control:.3f} V, "
                              f"outside the window {low:.3f} to {high:.3f} V")
    lock["runs"] = pair_runs(ring, lock["band"], control, 0.95 * target)
    return lock["runs"]


def read_lock(ring, lock, target, first, second):
    """Take a pair's reading where its straight fit reaches target, if that lies within its reach;
    otherwise move the lock point there for another pair."""
    result, control, gain, inside = read_pair(lock["runs"], first, second, target)
    lock["vreg"] = lock_level(join(first, second), target)[0]
    if not inside:
        return False
    lock.update(control=control, result=result, gain=gain)
    note_hold(ring.bench, f"ring_lock{target / 1e6:.0f}", Hold(lock["band"], control, 1, target), ring.vdd, result)
    return True


def main():
    bench = Bench("ring")
    ring = Ring(bench)
    vdd, tap = ring.vdd, ring.tap
    curve = np.array([ring.level(control) for control in ring.map.control])
    low, high, slope_tap = regulation_window(ring.map.control, curve, vdd, tap)
    # every preset tap must lie inside the window, or the search and the trim work blind
    for fraction in PRESET_TAPS:
        if not low <= fraction * vdd <= high:
            raise SimulationError(f"the preset tap at {fraction} of VDD ({fraction * vdd:.3f} V) lies outside "
                                  f"the LDO's window, {low:.3f} to {high:.3f} V")

    # TAP AND WINDOW ENDS
    # Each run measures the ring's current in a short start run first. A first reading with
    # rough slopes gives each band's curve over the window, and a second reading takes its
    # slopes from those curves.
    runs = [ring.run(control, BANDS, cycles, start=True, step=step)
            for control, cycles, step in ((tap, TAP_CYCLES, TAP_STEP_PS), (low, END_CYCLES, STEP_PS),
                                          (high, END_CYCLES, STEP_PS))]
    cycles = ring.run_holds("ring_bands", runs)
    reaches = (REACH_V, END_REACH_V, END_REACH_V)
    for _ in range(2):
        readings = [[ring.read(None, run, hold, cycles[8 * index + band], reach=reach)
                     for band, hold in enumerate(run.holds)]
                    for index, (run, reach) in enumerate(zip(runs, reaches))]
        ring.learn([run.level for run in runs], readings)
    ring.tap_level = runs[0].level
    tap_results, bottom, top = [[ring.read(name, run, hold, cycles[8 * index + band], reach=reach)
                                 for band, hold in enumerate(run.holds)]
                                for index, (name, run, reach) in enumerate(zip(("ring_tap", "ring_ends", "ring_ends"),
                                                                                runs, reaches))]

    tap_frequencies = [result["frequency"] for result in tap_results]
    for band in BANDS:
        print(f"f_band{band}_tap_mhz = {tap_frequencies[band] / 1e6:.2f}")
    print(f"tap_step_max_pct = {measure.worst_step_pct(tap_frequencies):.2f}")
    print(f"window_bottom_v = {low:.3f}")
    print(f"window_top_v = {high:.3f}")
    print(f"window_slope = {slope_tap:.4f}")
    print(f"window_below_taps_mv = {1000 * (min(PRESET_TAPS) * vdd - low):.1f}")
    print(f"window_above_taps_mv = {1000 * (high - max(PRESET_TAPS) * vdd):.1f}")
    print(f"vreg_tap_v = {ring.tap_level:.4f}")

    bands = [(bottom[band]["frequency"], top[band]["frequency"]) for band in BANDS]
    for name, value in range_figures(bands):
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"span_min_pct = {span_pct(tap_frequencies, bands):.2f}")
    print(f"n_step_room_pct = {step_room_pct(tap_frequencies, bands):.2f}")

    # LOCK POINTS, SUPPLY, GAIN AT THE TAP AND BRACKET TAPS
    # The search picks the band nearest each target at the tap. Its lock point is first taken
    # from the band's curve, and the supply is stepped there; pairs of runs around the lock
    # point then give the gain, and move it where they miss.
    locks = {}
    for target in TARGETS_MHZ:
        band = measure.nearest_band(tap_frequencies, target * 1e6)
        locks[target * 1e6] = {"band": band, "vreg": ring.lock_guess(band, target * 1e6)}
    runs = []
    for target, lock in locks.items():
        runs += lock_runs(ring, lock, target, low, high)
    lock = locks[700e6]
    supplies = (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP)
    lock_control = ring.map.control_for(lock["vreg"], ring.current(lock["vreg"]), clamp=True)
    supply_runs = [ring.run(lock_control, [lock["band"]], SIDE_CYCLES, 0.95 * 700e6, vdd=supply) for supply in supplies]
    reference = measure.nearest_band(tap_frequencies, 700e6)
    tap_runs = pair_runs(ring, reference, tap, 0.95 * tap_frequencies[reference])
    bracket_bands = sorted({locks[500e6]["band"], locks[700e6]["band"], 7})
    bracket_runs = [ring.run(fraction * vdd, bracket_bands, SIDE_CYCLES) for fraction in BRACKET_TAPS]
    cycles = ring.run_holds("ring_lock", runs + supply_runs + tap_runs + bracket_runs)

    pending = [target for number, target in enumerate(locks)
               if not read_lock(ring, locks[target], target, cycles[2 * number], cycles[2 * number + 1])]
    for step in range(LOCK_STEPS):
        if not pending:
            break
        more = [run for target in pending for run in lock_runs(ring, locks[target], target, low, high)]
        found = ring.run_holds(f"ring_lock{step + 1}", more)
        pending = [target for number, target in enumerate(pending)
                   if not read_lock(ring, locks[target], target, found[2 * number], found[2 * number + 1])]
    if pending:
        raise SimulationError(f"no lock point within {LOCK_STEPS + 1} pairs at "
                              f"{', '.join(f'{target / 1e6:.0f}' for target in pending)} MHz")
    for target in locks:
        lock = locks[target]
        print(f"lock{target / 1e6:.0f}_band = {lock['band']}")
        print(f"lock{target / 1e6:.0f}_v = {lock['control']:.4f}")
        print(f"gain{target / 1e6:.0f}_ghz_per_v = {lock['gain'] / 1e9:.4f}")

    index = len(runs)
    lock = locks[700e6]
    shifted = []
    for run in supply_runs:
        shifted.append(ring.read("ring_supply", run, run.holds[0], cycles[index], hints_of(lock["result"]))["frequency"])
        index += 1
    sensitivity = measure.slope(supplies[0], shifted[0], supplies[1], shifted[1])
    print(f"supply_mhz_per_v = {sensitivity / 1e6:.2f}")

    result, _, gain, _ = read_pair(tap_runs, cycles[index], cycles[index + 1])
    index += 2
    note_hold(bench, "ring_tap_gain", Hold(reference, tap, 1, result["frequency"]), vdd, result)
    print(f"gain_tap_band = {reference}")
    print(f"gain_tap_ghz_per_v = {gain / 1e9:.4f}")

    for fraction, run in zip(BRACKET_TAPS, bracket_runs):
        for hold in run.holds:
            result = ring.read("ring_bracket", run, hold, cycles[index])
            index += 1
            print(f"f_band{hold.band}_tap{round(fraction * 100)}_mhz = {result['frequency'] / 1e6:.2f}")

    # CURRENT AT 700 MHZ
    current = lock["result"]["ring"]
    print(f"ring_ma = {current * 1e3:.3f}")
    print(f"ring_power_mw = {current * vdd * 1e3:.3f}")
    print(f"supply_ma = {lock['result']['supply'] * 1e3:.3f}")
    print(f"cpu_s = {bench.cpu_seconds:.1f}")


def measure_points(bench, name, points):
    """Frequency (Hz) and supply current (A) at each (band, vctl, vdd) point.

    Each point is a pair of runs at vctl -+ PAIR_V, each started at the running current that a
    short start run measures, and is read at the VREG that the LDO holds for vctl between their
    operating points.
    """
    runs = []
    for band, vctl, vdd in points:
        for side in (-1, 1):
            runs.append(Run(vdd, [Hold(band, vctl + side * PAIR_V, POINT_CYCLES, FREQUENCY_GUESS / RANGE_GUESS)],
                            CURRENT_GUESS, 4 * CURRENT_GUESS))
    cycles = run_holds(bench, name, runs)
    results = []
    for index, (band, vctl, vdd) in enumerate(points):
        result, _, _, _ = read_pair(runs[2 * index:2 * index + 2], cycles[2 * index], cycles[2 * index + 1])
        note_hold(bench, name, Hold(band, vctl, 1, result["frequency"]), vdd, result)
        results.append((result["frequency"], result["supply"]))
    return results


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
