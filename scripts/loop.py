#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
from spice import ROOT, Bench, SimulationError  # noqa: E402
from spice import values as spice_values  # noqa: E402

# LOOP
F_REF = 50e6
PERIOD = 1 / F_REF
EDGE = 200e-12
PHASE_STEP = 0.5e-9
N_LOCK = 14
F_OUT = N_LOCK * F_REF
ALPHA_CODE = 13
LOCK_FRACTION = 0.01
HOLD_CYCLES = 20
FIGURE_CYCLES = 8

# RING FIT
RING_SETTLE = 4e-9
RING_STOP = 16e-9
RING_LEAST_EDGES = 4
# The stand-in holds its fit only over the span it was measured on, which must hold the loop's
# whole excursion after the step: at ss, -40 C and 1.71 V VREG ran 13 mV below and 15 mV above
# its lock point, where the ring's gain from VREG is 2.33 GHz/V.
FINE_POINTS = 6
FINE_SPAN = 0.025
FINE_LEAST_HALF_V = 0.03
FIT_DEGREE = 3
FIT_PASSES = 2
FIT_RESIDUAL = 2e-3
LDO_SPAN = 0.02
LDO_STEP = 0.0025


def template(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read()


def level(bench, bit):
    return f"{bench.vdd * bit:.4f}"


# RING ON ITS SUPPLY

RING_POINT = """alter vring dc={vreg:.5f}
alter vband0 dc={band0}
alter vband1 dc={band1}
alter vband2 dc={band2}
tran 25p {stop:.4e} 0 25p
wrdata ring{index}.txt v(xclocks.p0) i(vring)
destroy all
"""


def ring_points(bench, name, points):
    """Frequency (Hz) and mean supply current (A) of the ring at each (band, vreg) point."""
    text = []
    for index, (band, vreg) in enumerate(points):
        bits = measure.code_bits(band, 3)
        text.append(RING_POINT.format(vreg=vreg, band0=level(bench, bits[0]), band1=level(bench, bits[1]),
                                      band2=level(bench, bits[2]), stop=RING_STOP, index=index))
    bits = measure.code_bits(points[0][0], 3)
    deck = template("settling_ring.sp").format(
        corner=bench.corner, includes=bench.includes(core=True), vdd=bench.vdd, vreg=f"{points[0][1]:.5f}",
        band0=level(bench, bits[0]), band1=level(bench, bits[1]), band2=level(bench, bits[2]),
        points="".join(text))
    bench.run(name, deck)
    results = []
    for index, (band, vreg) in enumerate(points):
        time, columns = measure.read_wrdata(os.path.join(bench.folder, f"ring{index}.txt"),
                                            ["v(xclocks.p0)", "i(vring)"])
        edges = measure.crossings(time, columns["v(xclocks.p0)"], vreg / 2, "rise")
        edges = edges[edges >= RING_SETTLE]
        if edges.size < RING_LEAST_EDGES:
            raise SimulationError(f"{name}: band {band} at {vreg:.4f} V gave {edges.size} edges after "
                                  f"{RING_SETTLE * 1e9:.0f} ns, fewer than {RING_LEAST_EDGES}")
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        current = -measure.average(time, columns["i(vring)"], edges[0], edges[-1])
        results.append((frequency, current))
        bench.note(f"{name}: band {band} vreg {vreg:.4f} V: {frequency / 1e6:.3f} MHz, {current * 1e3:.4f} mA")
    return results


def polynomial(coefficients, variable):
    """ngspice expression of a polynomial, highest power first as numpy.polyfit gives it."""
    text = f"{coefficients[0]:.10e}"
    for coefficient in coefficients[1:]:
        text = f"({text})*({variable}) + {coefficient:.10e}"
    return text


def fit(x, y, degree, what):
    """Least-squares polynomial that must pass every point within FIT_RESIDUAL of its value."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < degree + 2:
        raise SimulationError(f"{what}: {x.size} points cannot check a fit of degree {degree}")
    coefficients = np.polyfit(x, y, degree)
    residual = np.max(np.abs(np.polyval(coefficients, x) / y - 1))
    if residual > FIT_RESIDUAL:
        raise SimulationError(f"{what}: the fit misses a point by {residual * 100:.2f} %")
    return coefficients


# REGULATOR MAP

def regulator_map(bench, name, load, start, stop, step):
    """VREG against V(B) from a DC sweep of the regulator on the given load expression."""
    deck = template("settling_ldo.sp").format(corner=bench.corner, includes=bench.includes(), vdd=bench.vdd,
                                              load=load, start=f"{start:.5f}", stop=f"{stop:.5f}",
                                              step=f"{step:.5f}")
    bench.run(name, deck)
    data = np.loadtxt(os.path.join(bench.folder, "ldo_map.txt"), skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise SimulationError(f"{name}: ldo_map.txt holds {data.shape} values")
    filter_voltage, vreg = data[:, 0], data[:, 1]
    if np.any(np.diff(vreg) <= 0):
        raise SimulationError(f"{name}: VREG does not rise with V(B) over {start:.3f} to {stop:.3f} V")
    return filter_voltage, vreg


def filter_for(filter_voltage, vreg, target):
    """V(B) at which the regulator gives target, inside the swept range."""
    if not vreg[0] < target < vreg[-1]:
        raise SimulationError(f"VREG of {target:.4f} V lies outside the regulator's sweep "
                              f"{vreg[0]:.4f} to {vreg[-1]:.4f} V")
    return float(np.interp(target, vreg, filter_voltage))


def model_lock(params, band, target):
    """VREG, its gain and V(B) at which the model's table puts band at target."""
    filter_voltage = model_run.lock_voltage(params, band, target)
    vreg = model_run.ldo_out(params, filter_voltage)
    step = 0.005
    kv = (model_run.ring_frequency(params, band, vreg + step)
          - model_run.ring_frequency(params, band, vreg - step)) / (2 * step)
    if kv <= 0:
        raise SimulationError(f"the model's band {band} does not rise with VREG at {vreg:.4f} V")
    return vreg, kv, filter_voltage


def fine_grid(centre, kv, target, span=FINE_SPAN, points=FINE_POINTS, least=FINE_LEAST_HALF_V):
    half = max(span * target / kv, least)
    return np.linspace(centre - half, centre + half, points)


def brackets(frequencies, target, span=FINE_SPAN):
    """The measured span holds the target with half the span to spare on each side."""
    return frequencies[0] <= target * (1 - span / 2) and target * (1 + span / 2) <= frequencies[-1]


# STAND-IN FIT

def fit_stand_in(bench, params, band, target, span=FINE_SPAN, points=FINE_POINTS):
    """Fit the phase-domain ring of one band about its lock point, and find that point.

    The model's table gives the first guess of the lock point, so the ring is measured only
    at a few points around it, span of target on each side. A frequency step from N to N + 1
    needs target at N and a span past 1/N. Returns the fitted polynomials of frequency and
    current against VREG, the ring's capacitance on VREG, and the lock point: VREG, V(B) and
    the gains.
    """
    vreg_model, kv_guess, _ = model_lock(params, band, target)
    vreg_guess = vreg_model

    # A band that the model's table places off by more than the span gets one pass about the
    # measured line.
    for attempt in range(FIT_PASSES):
        fine = fine_grid(vreg_guess, kv_guess, target, span, points)
        results = ring_points(bench, f"settling_ring{attempt}", [(band, v) for v in fine])
        frequencies = np.array([frequency for frequency, _ in results])
        currents = np.array([current for _, current in results])
        if np.any(np.diff(frequencies) <= 0):
            raise SimulationError(f"band {band}: the ring's frequency does not rise with VREG")
        if brackets(frequencies, target, span):
            break
        kv_guess = measure.slope(fine[0], frequencies[0], fine[-1], frequencies[-1])
        vreg_guess = fine[0] + (target - frequencies[0]) / kv_guess
    else:
        raise SimulationError(f"band {band} spans {frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz "
                              f"over VREG {fine[0]:.4f} to {fine[-1]:.4f} V after {FIT_PASSES} passes, "
                              f"not about {target / 1e6:.0f} MHz")
    centre = float(np.mean(fine))
    frequency_fit = fit(fine - centre, frequencies, FIT_DEGREE, f"band {band} frequency")
    current_fit = fit(fine - centre, currents, FIT_DEGREE, f"band {band} current")

    # lock point on the fitted ring
    low, high = float(fine[0]), float(fine[-1])
    roots = np.roots(np.polyadd(frequency_fit, [-target]))
    roots = [root.real + centre for root in roots if abs(root.imag) < 1e-9 and low <= root.real + centre <= high]
    if len(roots) != 1:
        raise SimulationError(f"band {band}: the fitted ring reaches {target / 1e6:.0f} MHz at {len(roots)} "
                              f"points between {low:.4f} and {high:.4f} V")
    vreg_lock = roots[0]
    kv = float(np.polyval(np.polyder(frequency_fit), vreg_lock - centre))
    current_lock = float(np.polyval(current_fit, vreg_lock - centre))

    # The ring's nodes sit at VREG/2 on average, so the charge that they hold moves with VREG
    # as half of their switched capacitance I/(VREG f).
    capacitance = current_lock / (vreg_lock * target) / 2

    load = current_expression(current_fit, centre, low, high)
    guess = float(np.interp(vreg_lock, params["ldo_out_grid_v"], params["ldo_ref_grid_v"]))
    filter_voltage, vreg = regulator_map(bench, "settling_ldo", load, guess - LDO_SPAN, guess + LDO_SPAN, LDO_STEP)
    filter_lock = filter_for(filter_voltage, vreg, vreg_lock)
    follow = measure.slope(filter_for(filter_voltage, vreg, vreg_lock - 0.005), vreg_lock - 0.005,
                           filter_for(filter_voltage, vreg, vreg_lock + 0.005), vreg_lock + 0.005)
    stand_in = {
        "band": band, "centre": centre, "low": low, "high": high,
        "frequency_fit": frequency_fit, "current_fit": current_fit, "capacitance": capacitance,
        "vreg_lock": vreg_lock, "filter_lock": filter_lock, "f_lock": target, "kv_vreg": kv, "kv_filter": kv * follow,
        "current_lock": current_lock, "points": list(zip(fine, frequencies, currents)),
    }
    bench.note(f"stand-in, band {band}: lock at VREG {vreg_lock:.4f} V (model {vreg_model:.4f} V), "
               f"V(B) {filter_lock:.4f} V, {kv / 1e9:.3f} GHz/V against VREG, {kv * follow / 1e9:.3f} GHz/V "
               f"against V(B), {current_lock * 1e3:.3f} mA, {capacitance * 1e12:.3f} pF")
    return stand_in


def current_expression(current_fit, centre, low, high):
    """Ring current against V(vreg), held at its end values outside the fitted range."""
    clamped = f"min(max(V(vreg), {low:.5f}), {high:.5f}) - {centre:.5f}"
    return polynomial(current_fit, clamped)


def frequency_expression(stand_in):
    clamped = f"min(max(V(vreg), {stand_in['low']:.5f}), {stand_in['high']:.5f}) - {stand_in['centre']:.5f}"
    return polynomial(stand_in["frequency_fit"], clamped)


# SETTLING CORE

STAND_IN_CELLS = ("pll_clocks", "prescaler", "program_counter")
GROUND_NETS = ("0", "vss", "gnd")


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element_nets(line):
    """Nets of one element line of a subcircuit body."""
    fields = line.split()
    kind = fields[0][0].lower()
    if kind == "x":
        positional = [field for field in fields[1:] if "=" not in field]
        return positional[:-1], positional[-1]
    if kind in "crl":
        return fields[1:3], None
    raise SimulationError(f"pll_core holds an element that the settling core does not know: {line!r}")


def core_without(text, removed, exposed=(), required=(), name="pll_core_part", extra=()):
    """pll_core with the instances of the removed cells left out.

    Every other line is kept as pll_core has it, so a deck that places the result wires the
    blocks that it keeps exactly as the loop does. A wire capacitor is dropped with the blocks
    when no kept block touches its net. The exposed internal nets become ports after the
    core's own ports that a kept block uses, and the extra lines (with their nets) are added
    at the end. Every removed cell must be in pll_core, and a kept block must use every
    exposed and every required net. Returns the text and the ports.
    """
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt pll_core ")]
    if len(heads) != 1:
        raise SimulationError(f"found {len(heads)} .subckt pll_core lines")
    head = heads[0]
    ends = next((index for index in range(head, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if ends is None:
        raise SimulationError("pll_core has no .ends")
    ports = lines[head].split()[2:]
    kept = []
    used = set()
    found = []
    for line in lines[head + 1:ends]:
        if line.startswith("."):
            raise SimulationError(f"pll_core holds a control line: {line!r}")
        nets, cell = element_nets(line)
        if cell in removed:
            found.append(cell)
            continue
        kept.append((line, nets, cell))
        if cell is not None:
            used.update(nets)
    missing = [cell for cell in removed if cell not in found]
    if missing:
        raise SimulationError(f"pll_core has no {', '.join(missing)} to leave out")
    for net in list(exposed) + list(required):
        if net not in used:
            raise SimulationError(f"no kept block of pll_core uses {net}")
    body = []
    for line, nets, cell in kept:
        if cell is None and not all(net in used or net.lower() in GROUND_NETS for net in nets):
            continue
        body.append(line)
    for line in extra:
        body.append(line)
        used.update(element_nets(line)[0])
    ports = [port for port in ports if port in used] + [net for net in exposed if net not in ports]
    subckt = "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"])
    return subckt, ports


def settling_core(text, name="pll_core_settling"):
    """pll_core without the ring, the level buffers and the dividers, whose place the
    stand-in settling_ring takes: it takes vreg and drives div_clk."""
    return core_without(text, STAND_IN_CELLS, required=("vreg", "div_clk"), name=name,
                        extra=("xring_model vreg div_clk vdd vss settling_ring",))


# REFERENCE

def reference_edges(delay, cycles, step_cycle=None, step=0.0):
    """Half-height times of the reference's rising edges."""
    edges = delay + EDGE / 2 + PERIOD * np.arange(cycles)
    if step_cycle is not None:
        edges[step_cycle:] += step
    return edges


def reference_pwl(vdd, delay, cycles, step_cycle=None, step=0.0):
    """PWL points of a reference with EDGE rise and fall times, whose rising edges from
    step_cycle on, and the falling edges after them, come step later."""
    if delay < 0 or cycles < 1:
        raise SimulationError("the reference needs a delay of zero or more and one cycle or more")
    if step_cycle is not None and not 0 < step_cycle < cycles:
        raise SimulationError(f"step cycle {step_cycle} lies outside 1 to {cycles - 1}")
    if abs(step) > PERIOD / 2 - 2 * EDGE:
        raise SimulationError(f"a step of {step * 1e9:.3f} ns would merge two edges")
    points = [(0.0, 0.0)]
    for edge in reference_edges(delay, cycles, step_cycle, step) - EDGE / 2:
        fall = edge + PERIOD / 2
        points += [(edge, 0.0), (edge + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    if points[1][0] <= 0:
        points = points[1:]
    return points


def pwl_text(points):
    return "\n".join(f"+ {time:.6e} {value:.5g}" for time, value in points)


# CORE PINS

def core_nets(ports, band, ip, n, exposed=()):
    """Net of each pll_core pin: codes on the rails, the reference, en and the outputs, and
    each exposed internal net on a net of its own name."""
    codes = {}
    for prefix, code, width in (("ip", ip, 6), ("alpha", ALPHA_CODE, 4), ("band", band, 3), ("s", n - 10, 3)):
        for bit, value in enumerate(measure.code_bits(code, width)):
            codes[f"{prefix}{bit}"] = "vdd" if value else "0"
    fixed = {"vdd": "vdd", "vss": "0", "en": "en", "force_up": "0", "preset_en": "0", "sel0": "0",
             "sel1": "0", "pd": "0"}
    nets = []
    for port in ports:
        if port in codes:
            nets.append(codes[port])
        elif port in fixed:
            nets.append(fixed[port])
        elif port in ("ref", "div_clk", "dn_late") or port.startswith("clk") or port in exposed:
            nets.append(port)
        else:
            raise SimulationError(f"pll_core has a pin {port} that the loop decks do not drive")
    return nets


def subckt_nets(text, name):
    """Internal nets of one subcircuit, ports excluded, in the order they first appear."""
    lines = logical_lines(text)
    head = next((index for index, line in enumerate(lines)
                 if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if head is None:
        raise SimulationError(f"no subcircuit {name}")
    ports = set(lines[head].split()[2:])
    nets = []
    depth = 0
    for line in lines[head + 1:]:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            depth += 1
            continue
        if lowered.startswith(".ends"):
            if depth == 0:
                break
            depth -= 1
            continue
        if depth or lowered.startswith("."):
            continue
        for net in element_nets(line)[0]:
            if net not in ports and net.lower() not in GROUND_NETS and net not in nets:
                nets.append(net)
    return nets


def step_counts(output):
    counts = {}
    for key in ("Accepted timepoints", "Rejected timepoints", "Transient iterations"):
        found = [line.split("=")[-1].strip() for line in output.splitlines()
                 if line.split("=")[0].strip() == key]
        counts[key.lower()] = found[-1] if found else "not printed"
    return ", ".join(f"{key} {value}" for key, value in counts.items())



# SETTLING RUN

SETTLE_CYCLES = 50
# The run goes on well past lock, because the error keeps creeping towards its static phase for
# about 100 cycles after the step, and lock is judged against the final value.
AFTER_CYCLES = 200
RELEASE_AFTER = 3e-9
DRIVE_OHMS = 2000
DRIVE_EDGE = 60e-12
SAMPLE_LEAD = 5e-9
STEP_TOLERANCE = 0.05
SETTLING_SAVES = ["v(ref)", "v(div_clk)", "v(xcore.a)", "v(xcore.b)", "v(xcore.vreg)", "i(vsupply)"]
# The operating point goes straight to source stepping, because gmin stepping wanders off in
# the poly resistors' bodies on this deck. reltol 3e-3 takes 30 % fewer Newton iterations
# than 1e-3.
SETTLING_OPTIONS = "gminsteps=0 reltol=3e-3"
SETTLING_TSTEP = 100e-12


FILTER_NODES = ("xcore.a", "xcore.b", "xcore.xdelay.cs1", "xcore.xdelay.cs2")


def state_nodes(bench):
    """Nodes whose locked values start the ten-cycle run: the filter, and the regulator inside."""
    with open(bench.netlist) as handle:
        netlist = handle.read()
    nodes = ["xcore.a", "xcore.b", "xcore.xdelay.cs1", "xcore.xdelay.cs2", "xcore.vreg"]
    nodes += [f"xcore.xldo.{net}" for net in subckt_nets(netlist, "ldo")]
    return nodes


def parse_state(output, nodes):
    """Node voltages echoed as 'state NODE NEAR MICROVOLTS' lines; every node must be there."""
    state = {}
    for key, values in spice_values(output, "state").items():
        if len(values) != 2:
            raise SimulationError(f"unparsed state of {key}: {values}")
        state[key] = values[0] + values[1] * 1e-6
    missing = [node for node in nodes if node not in state]
    if missing:
        raise SimulationError(f"no state for {', '.join(missing)}")
    return state


def settling_deck(bench, stand_in, ip, n_before, n_after, ratio_at, reference, release, stop, wave,
                  sample_at=None):
    with open(os.path.join(ROOT, "circuits", "pll_core.spice")) as handle:
        core, ports = settling_core(handle.read())
    nets = core_nets(ports, stand_in["band"], ip, n_before)
    start = stand_in["filter_lock"]
    initial = " ".join(f"v({node})={start:.6f}" for node in FILTER_NODES)
    probes = ""
    if sample_at is not None:
        # echo gives six digits, so each value goes out in microvolts from a near reference
        lines = []
        for index, node in enumerate(state_nodes(bench)):
            near = stand_in["vreg_lock"] if node == "xcore.vreg" else start if node in FILTER_NODES else 0.0
            lines += [f"meas tran state{index} find v({node}) at={sample_at:.6e}",
                      f"let micro{index} = (state{index} - {near:.6f})*1e6",
                      f"echo state {node} {near:.6f} $&micro{index}"]
        probes = "\n".join(lines)
    return template("settling.sp").format(
        corner=bench.corner, includes=bench.includes(), core=core,
        load=current_expression(stand_in["current_fit"], stand_in["centre"], stand_in["low"], stand_in["high"]),
        capacitance=f"{stand_in['capacitance']:.4e}", n_before=n_before, n_after=n_after,
        ratio_at=f"{ratio_at:.6e}", ratio_end=f"{ratio_at + 10e-12:.6e}", frequency=frequency_expression(stand_in),
        edge=f"{DRIVE_EDGE:.3e}", half=bench.vdd / 2, resistance=DRIVE_OHMS, vdd=bench.vdd, reference=pwl_text(reference),
        release=f"{release:.4e}", release_end=f"{release + 100e-12:.4e}",
        instance="xcore " + " ".join(nets) + " pll_core_settling", initial=initial, options=SETTLING_OPTIONS,
        saves=" ".join(SETTLING_SAVES + [f"v({node})" for node in state_nodes(bench)]),
        writes=" ".join(SETTLING_SAVES), tstep=f"{SETTLING_TSTEP:.3e}", stop=f"{stop:.6e}", tmax=f"{stop:.6e}",
        wave=wave, probes=probes)


def clock_edges(bench, time, columns):
    """Rising edges of the reference and the divided clock at half the supply."""
    half = bench.vdd / 2
    return (measure.crossings(time, columns["v(ref)"], half, "rise"),
            measure.crossings(time, columns["v(div_clk)"], half, "rise"))


def pfd_errors(bench, time, columns):
    """Reference edges and the PFD error of each, divider edge minus reference edge, paired
    in turn so that an N step keeps its pairing past half a period."""
    reference, divider = clock_edges(bench, time, columns)
    reference = reference[reference < time[-1] - PERIOD / 2]
    return reference, divider, measure.pair_in_turn(reference, divider, PERIOD)


def lock_after_step(reference, errors, step_cycle, step_at, f_out):
    """Microseconds from the step to lock, or None when the run ends first. Lock holds when
    every later error stays within LOCK_FRACTION of the output period of the final one for
    HOLD_CYCLES reference cycles."""
    locked = measure.lock_time(reference[step_cycle:], errors[step_cycle:], LOCK_FRACTION / f_out, HOLD_CYCLES)
    return None if locked is None else (locked - step_at) * 1e6


def settling_run(bench, stand_in, ip, kind="phase", settle_cycles=SETTLE_CYCLES, after_cycles=AFTER_CYCLES,
                 n_before=N_LOCK, n_after=None, name="settling"):
    """The settling run with a 0.5 ns reference step (kind "phase") or a step of N from
    n_before to n_after (kind "frequency") after settle_cycles reference cycles.

    Returns a dict with the reference edges, the PFD errors, the step's cycle, lock_us,
    initial_error_ps, the CPU seconds of the run, and the state that
    starts the ten-cycle run.
    """
    if kind not in ("phase", "frequency"):
        raise SimulationError(f"unknown step kind {kind!r}")
    n_after = n_before if n_after is None else n_after
    if kind == "frequency" and n_after == n_before:
        raise SimulationError("a frequency step needs n_after different from n_before")
    cycles = settle_cycles + after_cycles
    f_after = n_after * F_REF
    # the first divider edge comes half a divided period after the start
    first = 0.5 * n_before / stand_in["f_lock"] + DRIVE_EDGE / 2
    delay = first - EDGE / 2
    if kind == "phase":
        reference = reference_pwl(bench.vdd, delay, cycles + 1, settle_cycles, PHASE_STEP)
        edges = reference_edges(delay, cycles + 1, settle_cycles, PHASE_STEP)
        ratio_at = edges[-1] + PERIOD
    else:
        reference = reference_pwl(bench.vdd, delay, cycles + 1)
        edges = reference_edges(delay, cycles + 1)
        ratio_at = edges[settle_cycles]
    stop = edges[-1] + 0.6 * PERIOD
    step_at = edges[settle_cycles]
    sample_cycle = cycles - 2 - (cycles % 2)
    sample_at = edges[sample_cycle] - SAMPLE_LEAD
    # The detector's operating point can hold DN set until its first reset, so the pumps
    # are released after the first pair of edges.
    release = edges[0] + RELEASE_AFTER

    # RUN
    output, cpu = bench.run(name, settling_deck(bench, stand_in, ip, n_before, n_after, ratio_at, reference,
                                                release, stop, f"{name}.txt", sample_at))
    bench.note(f"{name}: {step_counts(output)}")
    time, columns = measure.read_wrdata(os.path.join(bench.folder, f"{name}.txt"), SETTLING_SAVES)
    reference_times, divider, errors = pfd_errors(bench, time, columns)
    if reference_times.size != edges.size or np.max(np.abs(reference_times - edges)) > 20e-12:
        raise SimulationError(f"{name}: the reference edges at the PFD are not those of the source")
    extra = measure.between(divider, reference_times[0] - PERIOD / 2, reference_times[-1] + PERIOD / 2)
    if extra.size != reference_times.size:
        raise SimulationError(f"{name}: {extra.size} divider edges for {reference_times.size} reference cycles")

    # the stand-in holds its fit only inside the fitted range of VREG
    settled = time > 2 * PERIOD
    vreg = columns["v(xcore.vreg)"][settled]
    if vreg.min() < stand_in["low"] or vreg.max() > stand_in["high"]:
        raise SimulationError(f"{name}: VREG ran from {vreg.min():.4f} to {vreg.max():.4f} V, outside the "
                              f"fitted {stand_in['low']:.4f} to {stand_in['high']:.4f} V")

    before = errors[settle_cycles - HOLD_CYCLES // 2:settle_cycles]
    after = errors[settle_cycles:]
    result = {"reference": reference_times, "errors": errors, "step_cycle": settle_cycles, "step_at": step_at,
              "cpu": cpu, "time": time, "columns": columns,
              "settled_before_ps": float(np.mean(before)) * 1e12,
              "spread_before_ps": float(np.ptp(before)) * 1e12,
              "initial_error_ps": float(after[0]) * 1e12,
              "peak_error_ps": float(after[np.argmax(np.abs(after))]) * 1e12}
    if kind == "phase":
        # against the trend of the last two cycles, which may still carry the start
        seen = after[0] - (2 * before[-1] - before[-2])
        if abs(seen / -PHASE_STEP - 1) > STEP_TOLERANCE:
            raise SimulationError(f"{name}: the step reached the PFD as {seen * 1e12:.1f} ps, not "
                                  f"{-PHASE_STEP * 1e12:.0f} ps")
    result["lock_us"] = lock_after_step(reference_times, errors, settle_cycles, step_at, f_after)
    result["static_phase_ps"] = measure.static_phase_ps(errors, HOLD_CYCLES)
    result["state"] = parse_state(output, state_nodes(bench))
    result["sample_at"] = sample_at
    result["sample_cycle"] = sample_cycle
    bench.note(f"{name}: {cpu:.1f} s CPU, error before the step {result['settled_before_ps']:.2f} ps "
               f"(spread {result['spread_before_ps']:.2f} ps), first after {result['initial_error_ps']:.2f} ps, "
               f"lock {result['lock_us']} us")
    return result


# TEN-CYCLE RUN

TEN_CYCLES = 10
FIRST_EDGE_AFTER = 4e-9
TRIAL_STOP = FIRST_EDGE_AFTER + 1.25 * N_LOCK / F_OUT
START_OFFSET = 100e-12
LEAST_OFFSET = 30e-12
LEAST_B_MOVE = 20e-6
TEN_CYCLE_SAVES = ["v(ref)", "v(div_clk)", "v(clk0)", "v(xcore.a)", "v(xcore.b)", "v(xcore.vreg)", "i(vsupply)"]
TEN_CYCLE_OPTIONS = ""
TEN_CYCLE_TMAX = 1 / (50 * F_OUT)  # 50 steps a VCO cycle


def divider_counts(reference, divider, period):
    """Divider edges within half a period of each reference edge."""
    divider = np.asarray(divider, dtype=float)
    return [int(np.sum((divider >= edge - period / 2) & (divider < edge + period / 2))) for edge in reference]


def check_edges(reference, divider, period, expected):
    """Exactly one divider edge in each of the expected reference cycles; returns the count."""
    if len(reference) != expected:
        raise SimulationError(f"{len(reference)} reference edges, not {expected}")
    counts = divider_counts(reference, divider, period)
    for cycle, count in enumerate(counts):
        if count != 1:
            raise SimulationError(f"reference cycle {cycle} holds {count} divider edges, not one")
    return sum(counts)


def check_correction(errors, free_errors, static, b_moved, b_free, least=LEAST_OFFSET, least_b=LEAST_B_MOVE):
    """The loop corrects the errors that its detector saw, against the same run with the pumps held off.

    errors and free_errors are the PFD errors of the two runs from the first comparison after
    the pumps' release on, and b_moved and b_free how far B moved in each over the same cycles. A lagging divider (errors
    above the static phase) needs the ring faster, so the pumps raise B and bring the divided
    edges earlier than in the free run; the errors summed over the run give the sign that the
    correction must take. A correction smaller than least or least_b decides nothing and fails.
    Returns the summed error, the phase correction at the last cycle and B's correction.
    """
    errors = np.asarray(errors, dtype=float)
    free_errors = np.asarray(free_errors, dtype=float)
    if errors.size < 2 or free_errors.size != errors.size:
        raise SimulationError(f"the correction needs two errors or more in each run, not {errors.size} "
                              f"and {free_errors.size}")
    seen = float(np.sum(errors[:-1] - static))
    phase = float((errors[-1] - free_errors[-1]) - (errors[0] - free_errors[0]))
    b_correction = float(b_moved - b_free)
    if abs(phase) < least:
        raise SimulationError(f"the pumps moved the last divided edge by {phase * 1e12:.1f} ps against the "
                              f"free run, too little to show a sign")
    if abs(b_correction) < least_b:
        raise SimulationError(f"the pumps moved B by {b_correction * 1e3:.4f} mV against the free run, too "
                              f"little to show a sign")
    if np.sign(phase) != -np.sign(seen):
        raise SimulationError(f"the pumps moved the divided edge by {phase * 1e12:.1f} ps for errors "
                              f"summing to {seen * 1e12:.1f} ps about the static phase")
    if np.sign(b_correction) != np.sign(seen):
        raise SimulationError(f"the pumps moved B by {b_correction * 1e3:.4f} mV for errors summing to "
                              f"{seen * 1e12:.1f} ps about the static phase")
    return seen, phase, b_correction


def ic_lines(state, per_line=6):
    """.ic lines for node voltages, a few to a line."""
    items = [f"v({node})={value:.8f}" for node, value in state.items()]
    return "\n".join(".ic " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line))


def ten_cycle_deck(bench, band, ip, state, reference, release, stop, wave, keep_state=None, n=N_LOCK,
                   supply=None, pumps=True):
    """The whole deck from a start state. release is the time at which the pumps are enabled,
    or None where they run from the start; with pumps False they stay off. keep_state names the
    file that takes every node's voltage at the end of the run. supply is the value of the
    supply source, the bench's vdd unless given."""
    with open(os.path.join(ROOT, "circuits", "pll_core.spice")) as handle:
        ports = logical_lines(handle.read())[0].split()[2:]
    nets = core_nets(ports, band, ip, n)
    if not pumps:
        enable = "0"
    elif release is None:
        enable = f"pwl(0 {bench.vdd} 1 {bench.vdd})"
    else:
        enable = f"pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {bench.vdd})"
    return template("ten_cycle.sp").format(
        corner=bench.corner, includes=bench.includes(core=True), supply=supply or f"{bench.vdd}",
        reference=pwl_text(reference), enable=enable,
        instance="xcore " + " ".join(nets) + " pll_core", initial=ic_lines(state), options=TEN_CYCLE_OPTIONS,
        saves=" ".join(TEN_CYCLE_SAVES), stop=f"{stop:.6e}", tmax=f"{TEN_CYCLE_TMAX:.4e}", wave=wave,
        keep=f"wrnodev {keep_state}" if keep_state else "")


def ten_cycle_edges(bench, wave):
    time, columns = measure.read_wrdata(os.path.join(bench.folder, wave), TEN_CYCLE_SAVES)
    return (time, columns) + clock_edges(bench, time, columns)


# The ring sits at its balanced point after an operating point, so one node starts low.
RING_START = {"xcore.xclocks.p0": 0.0}
DIVIDER_PREFIXES = ("xcore.xprescaler.", "xcore.xcounter.")
DIVIDER_NETS = ("xcore.ring_clk", "xcore.mc", "xcore.prescaled", "div_clk")


def initial_solution(output):
    """Node voltages of the 'Initial Transient Solution' table that ngspice prints."""
    lines = output.splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if len(heads) != 1:
        raise SimulationError(f"found {len(heads)} initial solution tables")
    nodes = {}
    for line in lines[heads[0] + 1:]:
        fields = line.split()
        if not fields or set(fields[0]) == {"-"} or fields[0] in ("Node", "Voltage"):
            if nodes and not fields:
                break
            continue
        if len(fields) != 2:
            break
        try:
            nodes[fields[0]] = float(fields[1])
        except ValueError as error:
            raise SimulationError(f"unparsed initial solution line {line!r}") from error
    if not nodes:
        raise SimulationError("the initial solution table is empty")
    return nodes


def divider_state(nodes):
    """The prescaler's and counters' nodes, whose operating point can land in any state."""
    state = {node: value for node, value in nodes.items()
             if node.startswith(DIVIDER_PREFIXES) or node in DIVIDER_NETS}
    if not any(node.startswith("xcore.xcounter.") for node in state):
        raise SimulationError("the initial solution holds no counter node")
    return state


def trial_pass(bench, band, ip, state, label, n=N_LOCK):
    """First divider edge and the counters' starting state of the whole deck with the pumps
    held off and the reference low."""
    reference = [(0.0, 0.0), (TRIAL_STOP, 0.0)]
    output, cpu = bench.run(label, ten_cycle_deck(bench, band, ip, state, reference, TRIAL_STOP + PERIOD,
                                                  TRIAL_STOP, f"{label}.txt", n=n))
    time, columns, _, divider = ten_cycle_edges(bench, f"{label}.txt")
    edge = first_edge(divider, FIRST_EDGE_AFTER)
    bench.note(f"{label}: divider edges at {', '.join(f'{value * 1e9:.4f}' for value in divider)} ns, "
               f"{step_counts(output)}")
    return edge, divider_state(initial_solution(output)), cpu


def first_edge(divider, after):
    later = np.asarray(divider, dtype=float)
    later = later[later > after]
    if later.size == 0:
        raise SimulationError(f"no divider edge after {after * 1e9:.1f} ns")
    return float(later[0])


def ten_cycle_run(bench, stand_in, ip, state, static_ps, name="ten_cycle"):
    """Ten reference cycles of the whole deck on transistors, started in lock.

    The locked state of the settling run starts the deck, and a trial pass with the pumps
    held off and no reference edge gives the time of the first divider edge. The run repeats
    that pass, with the counters started where the trial's operating point put them, so its
    first divider edge comes at the same time. Its reference leads that edge by the static
    phase and START_OFFSET, and the pumps are released after the first pair of edges. A second
    run, side by side, holds the pumps off, and the correction is what the pumps changed.
    """
    band = stand_in["band"]
    target = static_ps * 1e-12 + START_OFFSET

    # TRIAL PASS
    state = dict(state, **RING_START)
    edge, counters, trial_cpu = trial_pass(bench, band, ip, state, f"{name}_trial")

    # RUN, AND THE SAME RUN WITH THE PUMPS HELD OFF
    # A freshly started ring drifts for microseconds (at ss in band 0 it moved the divided edge by
    # -536 ps in ten cycles with the pumps held off), far more than the loop corrects in ten
    # cycles, so the correction is judged against the free run.
    state = dict(state, **counters)
    start = edge - target
    delay = start - EDGE / 2
    release = start + max(target, 0.0) + RELEASE_AFTER
    stop = start + (TEN_CYCLES + 0.6) * PERIOD
    reference = reference_pwl(bench.vdd, delay, TEN_CYCLES + 1)

    def run(label, pumps):
        output, run_cpu = bench.run(label, ten_cycle_deck(bench, band, ip, state, reference, release, stop,
                                                          f"{label}.txt", pumps=pumps))
        bench.note(f"{label}: {step_counts(output)}")
        time, columns, seen, divided = ten_cycle_edges(bench, f"{label}.txt")
        seen = seen[seen < stop - PERIOD / 2]
        if seen.size != TEN_CYCLES + 1:
            raise SimulationError(f"{label}: {seen.size} reference edges, not {TEN_CYCLES + 1}")
        return time, columns, seen, divided, run_cpu

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, name, True), pool.submit(run, f"{name}_free", False)]
        (time, columns, reference, divider, cpu), (free_time, free_columns, _, free_divider, free_cpu) = \
            [job.result() for job in jobs]
    count = check_edges(reference[1:], divider, PERIOD, TEN_CYCLES)
    check_edges(reference[1:], free_divider, PERIOD, TEN_CYCLES)
    errors = measure.pair_in_turn(reference, divider, PERIOD)
    free_errors = measure.pair_in_turn(reference, free_divider, PERIOD)
    bench.note(f"{name}: start error {errors[0] * 1e12:.2f} ps, aimed at {target * 1e12:.2f} ps; errors "
               f"{', '.join(f'{value * 1e12:.1f}' for value in errors)} ps; with the pumps held off "
               f"{', '.join(f'{value * 1e12:.1f}' for value in free_errors)} ps")

    # B is read before the first comparison after the release, so the release itself, which
    # moves B in the one run only, is not counted.
    def b_move(at_time, at_columns):
        return (float(np.interp(reference[-1] - SAMPLE_LEAD, at_time, at_columns["v(xcore.b)"]))
                - float(np.interp(reference[1] - SAMPLE_LEAD, at_time, at_columns["v(xcore.b)"])))

    b_moved, b_free = b_move(time, columns), b_move(free_time, free_columns)
    seen, phase, b_correction = check_correction(errors[1:], free_errors[1:], static_ps * 1e-12, b_moved, b_free)

    # FIGURES OF THE LAST PERIODS
    window = measure.final_window(reference, FIGURE_CYCLES, PERIOD)
    return {
        "edges": count, "errors": errors, "free_errors": free_errors, "reference": reference,
        "start_error_ps": errors[0] * 1e12, "target_ps": target * 1e12,
        "seen_error_ps": seen * 1e12, "phase_correction_ps": phase * 1e12, "b_correction_mv": b_correction * 1e3,
        "free_drift_ps": (free_errors[-1] - free_errors[1]) * 1e12,
        "last_offset_ps": (errors[-1] - static_ps * 1e-12) * 1e12,
        "ring_mhz": measure.clock_frequency(time, columns["v(clk0)"], bench.vdd / 2, window[0], 10) / 1e6,
        "static_phase_ps": measure.static_phase_ps(errors, FIGURE_CYCLES),
        "vreg_ripple_v": measure.fourier_amplitude(time, columns["v(xcore.vreg)"], F_REF, *window),
        "power_mw": measure.power_mw(time, columns["i(vsupply)"], bench.vdd, *window),
        "trial_cpu": trial_cpu, "cpu": cpu + free_cpu, "time": time, "columns": columns,
    }


# WHOLE TRANSISTOR RUN
# The first run holds the settling before the step and WHOLE_FIRST_CYCLES after it. Where the
# loop has not held lock for HOLD_CYCLES by then, further runs of WHOLE_MORE_CYCLES each start
# from every node of the run before, up to WHOLE_CAP_CYCLES after the step. Each run is one
# transient, because a stop and resume inside one loses the reference's breakpoints. A run ends
# 0.6 of a period after a rising reference edge, clear of every edge of either clock.

WHOLE_SETTLE_CYCLES = 30
WHOLE_FIRST_CYCLES = 60
WHOLE_MORE_CYCLES = 30
WHOLE_CAP_CYCLES = 240
STATE_SOURCES = ("ref_source", "en_source", "vdd")


def read_node_state(path):
    """Node voltages of a file that ngspice's wrnodev wrote, without the bench's own sources."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    state = {}
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        fields = stripped.replace("=", " = ").split()
        if len(fields) != 4 or fields[0].lower() != ".ic" or fields[2] != "=" or not (
                fields[1].lower().startswith("v(") and fields[1].endswith(")")):
            raise SimulationError(f"{path}: unparsed line {line!r}")
        node = fields[1][2:-1]
        try:
            value = float(fields[3])
        except ValueError as error:
            raise SimulationError(f"{path}: unparsed value in {line!r}") from error
        if not np.isfinite(value):
            raise SimulationError(f"{path}: {node} is {value}")
        if node.lower() not in STATE_SOURCES:
            state[node] = value
    if not any(node.startswith("xcore.") for node in state):
        raise SimulationError(f"{path} holds no node of the core")
    return state


def segment_cycles(done_after, first=WHOLE_FIRST_CYCLES, more=WHOLE_MORE_CYCLES, cap=WHOLE_CAP_CYCLES):
    """Reference cycles after the step that the next run adds, or 0 at the cap. A run shorter
    than the figures' window is not started, because the figures come from the last run."""
    if done_after == 0:
        return min(first, cap)
    added = min(more, cap - done_after)
    return added if added > FIGURE_CYCLES else 0


def whole_run(bench, stand_in, ip, state, static_ps, name="whole"):
    """The whole deck on transistors from the settling run's locked state, with a phase error at
    the start and the 0.5 ns reference step after WHOLE_SETTLE_CYCLES. A trial pass with the
    pumps held off places the first reference edge, as in the ten-cycle run. Runs follow each
    other until lock has held HOLD_CYCLES, or up to WHOLE_CAP_CYCLES after the step."""
    band = stand_in["band"]
    target = static_ps * 1e-12 + START_OFFSET
    state = dict(state, **RING_START)
    edge, counters, _ = trial_pass(bench, band, ip, state, f"{name}_trial")
    state = dict(state, **counters)
    start = edge - target
    release = start + max(target, 0.0) + RELEASE_AFTER
    step_at = start + WHOLE_SETTLE_CYCLES * PERIOD + PHASE_STEP

    reference, divider, cpu, runs, offset, after = [], [], 0.0, 0, 0.0, 0
    next_edge = start
    while True:
        added = segment_cycles(after)
        if added == 0:
            break
        label = f"{name}{runs}" if runs else name
        if runs == 0:
            cycles = WHOLE_SETTLE_CYCLES + added + 1
            points = reference_pwl(bench.vdd, start - EDGE / 2, cycles, WHOLE_SETTLE_CYCLES, PHASE_STEP)
            expected = reference_edges(start - EDGE / 2, cycles, WHOLE_SETTLE_CYCLES, PHASE_STEP)
        else:
            cycles = added
            points = reference_pwl(bench.vdd, next_edge - offset - EDGE / 2, cycles)
            expected = reference_edges(next_edge - offset - EDGE / 2, cycles)
        stop = expected[-1] + 0.6 * PERIOD
        output, run_cpu = bench.run(label, ten_cycle_deck(bench, band, ip, state, points,
                                                          release if runs == 0 else None, stop,
                                                          f"{label}.txt", f"{label}_state.ic"))
        bench.note(f"{label}: {step_counts(output)}")
        cpu += run_cpu
        time, columns, seen, divided = ten_cycle_edges(bench, f"{label}.txt")
        seen = seen[seen < stop - PERIOD / 2]
        if seen.size != expected.size or np.max(np.abs(seen - expected)) > 20e-12:
            raise SimulationError(f"{label}: the reference edges at the PFD are not those of the source")
        reference += list(seen + offset)
        divider += list(divided + offset)
        after += added
        runs += 1
        next_edge = reference[-1] + PERIOD
        settled = settle_after_step(reference, divider, WHOLE_SETTLE_CYCLES)
        if settled["lock_us"] is not None:
            break
        state = read_node_state(os.path.join(bench.folder, f"{label}_state.ic"))
        offset += stop

    reference = np.array(reference)
    count = check_edges(reference, np.array(divider), PERIOD, reference.size)
    window = measure.final_window(seen, FIGURE_CYCLES, PERIOD)
    bench.note(f"{name}: errors {', '.join(f'{value * 1e12:.1f}' for value in settled['errors'])} ps")
    return {
        "reference": reference, "errors": settled["errors"], "cpu": cpu, "edges": count, "runs": runs,
        "cycles_after_step": after, "step_at": step_at, "lock_us": settled["lock_us"],
        "initial_error_ps": settled["errors"][WHOLE_SETTLE_CYCLES] * 1e12,
        "static_phase_ps": measure.static_phase_ps(settled["errors"], FIGURE_CYCLES),
        "spur50_dbc": measure.spur50_dbc(time, columns["v(xcore.vreg)"], stand_in["kv_vreg"], F_REF, *window),
        "power_mw": measure.power_mw(time, columns["i(vsupply)"], bench.vdd, *window),
    }


def settle_after_step(reference, divider, settle_cycles=WHOLE_SETTLE_CYCLES):
    """PFD errors of every cycle and the lock time after the step (None until lock has held
    HOLD_CYCLES)."""
    reference = np.asarray(reference, dtype=float)
    errors = measure.pair_in_turn(reference, np.asarray(divider, dtype=float), PERIOD)
    return {"errors": errors,
            "lock_us": lock_after_step(reference, errors, settle_cycles, reference[settle_cycles], F_OUT)}


# BENCH

def calibration(bench, n=N_LOCK):
    """Band and ip from the calibration logic on the model fitted at this corner."""
    params = model_fit.fit_corner(bench)
    path = os.path.join(bench.folder, "model_params.txt")
    model_fit.write_params(params, path)
    band, ip, failed = model_run.calibrate(path, n)
    if failed:
        raise SimulationError(f"the calibration on the model failed at N = {n} (band {band}, ip {ip})")
    bench.note(f"model calibration: band {band}, ip {ip}")
    return params, path, band, ip


def agreement(bench, params, path, band, ip, settled):
    """agree_pct of the model's response to the same step against the settling run's."""
    step = settled["step_cycle"]
    times = settled["reference"][step:]
    errors = settled["errors"][step:]
    model_times, model_errors = model_run.phase_step(path, band, ip, N_LOCK, PHASE_STEP,
                                                     times.size + model_run.AGREEMENT_EXTRA_CYCLES)
    parts = model_run.agreement(params, model_times, model_errors, times, errors, N_LOCK, N_LOCK,
                                ALPHA_CODE / 16, model_run.gain_estimate(params, band, ip, N_LOCK))
    bench.note("agreement with the model: " + ", ".join(f"{key} {value:.2f}" for key, value in parts.items()))
    return parts


def loop_figures(band, ip, stand_in, settled, parts, ten, cpu):
    """Printed figures of the loop bench, in order, as (name, value) pairs. cpu holds the
    seconds of the model fit, of the stand-in and of the whole bench.

    lock_us, initial_error_ps and agree_pct come from the settling run, spur50_dbc,
    static_phase_ps and power_mw from the ten-cycle run on transistors. The spur reaches
    the output through the ring's gain from VREG, where the ripple is measured.
    """
    fit_cpu, stand_in_cpu, total_cpu = cpu
    figures = [
        ("lock_band", band),
        ("ip_code", ip),
        ("kv_vreg_ghz_per_v", stand_in["kv_vreg"] / 1e9),
        ("kv_filter_ghz_per_v", stand_in["kv_filter"] / 1e9),
        ("lock_us", settled["lock_us"]),
        ("initial_error_ps", settled["initial_error_ps"]),
        ("settling_static_phase_ps", settled["static_phase_ps"]),
        ("agree_pct", parts["agree_pct"]),
        ("ten_cycle_edges", ten["edges"]),
        ("ten_cycle_start_error_ps", ten["start_error_ps"]),
        ("ten_cycle_seen_error_ps", ten["seen_error_ps"]),
        ("ten_cycle_phase_correction_ps", ten["phase_correction_ps"]),
        ("ten_cycle_b_correction_mv", ten["b_correction_mv"]),
        ("ten_cycle_free_drift_ps", ten["free_drift_ps"]),
        ("ten_cycle_last_error_ps", ten["last_offset_ps"]),
        ("ten_cycle_ring_mhz", ten["ring_mhz"]),
        ("spur50_dbc", measure.spur_dbc(ten["vreg_ripple_v"], stand_in["kv_vreg"], F_REF)),
        ("static_phase_ps", abs(ten["static_phase_ps"])),
        ("static_phase_signed_ps", ten["static_phase_ps"]),
        ("power_mw", ten["power_mw"]),
        ("cpu_model_fit_s", fit_cpu),
        ("cpu_stand_in_s", stand_in_cpu),
        ("cpu_settling_s", settled["cpu"]),
        ("cpu_ten_cycle_trial_s", ten["trial_cpu"]),
        ("cpu_ten_cycle_s", ten["cpu"]),
        ("cpu_total_s", total_cpu),
    ]
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise SimulationError(f"the loop bench has no value for {name}: {value}")
    return figures


def two_runs(bench):
    # CALIBRATION ON THE MODEL
    params, path, band, ip = calibration(bench)
    fit_cpu = bench.cpu_seconds

    # STAND-IN AT THIS CORNER
    stand_in = fit_stand_in(bench, params, band, F_OUT)
    stand_in_cpu = bench.cpu_seconds - fit_cpu

    # SETTLING RUN
    settled = settling_run(bench, stand_in, ip)
    np.savetxt(os.path.join(bench.folder, "settling_errors.txt"),
               np.column_stack((settled["reference"], settled["errors"])), header="reference_edge_s pfd_error_s")
    bench.note(f"settling run: lock {settled['lock_us']} us after the step, first error "
               f"{settled['initial_error_ps']:.2f} ps, static phase {settled['static_phase_ps']:.2f} ps")
    if settled["lock_us"] is None:
        raise SimulationError("the settling run did not hold lock for 20 reference cycles before it ended")
    parts = agreement(bench, params, path, band, ip, settled)

    # TEN-CYCLE RUN
    ten = ten_cycle_run(bench, stand_in, ip, settled["state"], settled["static_phase_ps"])
    np.savetxt(os.path.join(bench.folder, "ten_cycle_errors.txt"),
               np.column_stack((ten["reference"], ten["errors"])), header="reference_edge_s pfd_error_s")
    bench.note(f"ten-cycle run: {ten['edges']} divider edges in ten cycles, "
               f"errors summing to {ten['seen_error_ps']:.1f} ps about the static phase, corrected by "
               f"{ten['phase_correction_ps']:.2f} ps and {ten['b_correction_mv']:.4f} mV of B against the free "
               f"run, which drifted by {ten['free_drift_ps']:.1f} ps, ring at {ten['ring_mhz']:.3f} MHz")

    for name, value in loop_figures(band, ip, stand_in, settled, parts, ten,
                                    (fit_cpu, stand_in_cpu, bench.cpu_seconds)):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def whole(bench):
    """make loop: the whole transistor run, with band and ip as the model's calibration gives them.

    The regulator holds a start-up timer and a slow bias filter, which an operating point
    leaves far from their running state, so the run starts from the settling run's state.
    """
    params, _, band, ip = calibration(bench)
    stand_in = fit_stand_in(bench, params, band, F_OUT)
    settled = settling_run(bench, stand_in, ip)
    bench.note(f"settling run: lock {settled['lock_us']} us after the step, static phase "
               f"{settled['static_phase_ps']:.2f} ps")
    result = whole_run(bench, stand_in, ip, settled["state"], settled["static_phase_ps"])
    np.savetxt(os.path.join(bench.folder, "whole_errors.txt"),
               np.column_stack((result["reference"], result["errors"])), header="reference_edge_s pfd_error_s")
    print(f"lock_band = {band}")
    print(f"ip_code = {ip}")
    print(f"start_error_ps = {result['errors'][0] * 1e12:.2f}")
    print(f"divider_edges = {result['edges']}")
    print(f"initial_error_ps = {result['initial_error_ps']:.2f}")
    print(f"static_phase_ps = {abs(result['static_phase_ps']):.2f}")
    print(f"spur50_dbc = {result['spur50_dbc']:.2f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"whole_runs = {result['runs']}")
    print(f"cycles_after_step = {result['cycles_after_step']}")
    print(f"cpu_whole_min = {result['cpu'] / 60:.1f}")
    print(f"cpu_total_min = {bench.cpu_seconds / 60:.1f}")
    if result["lock_us"] is None:
        raise SimulationError(f"the whole run did not hold lock for {HOLD_CYCLES} reference cycles within "
                              f"{WHOLE_CAP_CYCLES} cycles after the step")
    print(f"lock_us = {result['lock_us']:.3f}")


# SUPPLY RIPPLE ON THE WHOLE DECK
# Two runs of the whole deck from the same locked state, one with a sine on the supply and one
# without, so that the ring's own slide after its start is common to both. The ripple starts
# with the run, and the loop's response to it has settled after RIPPLE_SETTLE.

RIPPLE_CYCLES = 150
RIPPLE_SETTLE = 1e-6
RIPPLE_AFTER_CYCLES = 100


def clock_displacement(clean, rippled, start):
    """Peak-to-peak difference of the rippled run's clock edges from the clean run's, over the
    edges after start. The two runs must give the same edges, each within a quarter period of
    its partner."""
    clean = np.asarray(clean, dtype=float)
    rippled = np.asarray(rippled, dtype=float)
    if clean.size < 3 or rippled.size < 3:
        raise SimulationError("the ripple runs gave too few clock edges")
    period = float(np.median(np.diff(clean)))
    first = int(np.searchsorted(clean, start))
    clean = clean[first:]
    if clean.size < 10:
        raise SimulationError(f"{clean.size} clean clock edges after {start * 1e6:.3f} us are too few")
    partner = int(np.argmin(np.abs(rippled - clean[0])))
    rippled = rippled[partner:partner + clean.size]
    if rippled.size != clean.size:
        raise SimulationError(f"the rippled run gave {rippled.size} clock edges against {clean.size} clean ones")
    difference = rippled - clean
    if np.max(np.abs(difference)) > period / 4:
        raise SimulationError("a clock edge of the rippled run lies more than a quarter period from its partner")
    return float(np.ptp(difference))


def ripple(bench, n, megahertz, millivolts):
    """make ripple: the locked loop on transistors at N = n with supply ripple, against the same
    run without it."""
    params, _, band, ip = calibration(bench, n)
    stand_in = fit_stand_in(bench, params, band, n * F_REF)
    settled = settling_run(bench, stand_in, ip, n_before=n, after_cycles=RIPPLE_AFTER_CYCLES,
                           name="ripple_settling")
    if settled["lock_us"] is None:
        raise SimulationError("the settling run did not hold lock before it ended")
    target = settled["static_phase_ps"] * 1e-12 + START_OFFSET
    state = dict(settled["state"], **RING_START)
    edge, counters, _ = trial_pass(bench, band, ip, state, "ripple_trial", n)
    state = dict(state, **counters)
    start = edge - target
    release = start + max(target, 0.0) + RELEASE_AFTER
    reference = reference_pwl(bench.vdd, start - EDGE / 2, RIPPLE_CYCLES + 1)
    stop = start + (RIPPLE_CYCLES + 0.6) * PERIOD
    supplies = {"clean": None,
                "rippled": f"sin({bench.vdd} {millivolts / 2e3:.6f} {megahertz * 1e6:.6e})"}

    def run(label):
        bench.run(f"ripple_{label}", ten_cycle_deck(bench, band, ip, state, reference, release, stop,
                                                    f"ripple_{label}.txt", n=n, supply=supplies[label]))
        time, columns, seen, divided = ten_cycle_edges(bench, f"ripple_{label}.txt")
        check_edges(seen[seen < stop - PERIOD / 2], divided, PERIOD, RIPPLE_CYCLES + 1)
        return measure.crossings(time, columns["v(clk0)"], bench.vdd / 2, "rise")

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(run, label) for label in supplies}
        edges = {label: job.result() for label, job in jobs.items()}
    jitter = clock_displacement(edges["clean"], edges["rippled"], start + RIPPLE_SETTLE)
    print(f"n = {n}")
    print(f"lock_band = {band}")
    print(f"ip_code = {ip}")
    print(f"ripple_mhz = {megahertz:g}")
    print(f"ripple_mv = {millivolts:g}")
    print(f"clk0_mhz = {(edges['clean'].size - 1) / (edges['clean'][-1] - edges['clean'][0]) / 1e6:.3f}")
    print(f"supply_pj_ps = {jitter * 1e12:.2f}")
    print(f"cpu_total_min = {bench.cpu_seconds / 60:.1f}")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("LOOP_MODE", "bench")
    if mode not in ("bench", "whole", "ripple"):
        raise SimulationError(f"unknown mode {mode!r}; the modes are bench, whole and ripple")
    if mode == "whole":
        corner = sys.argv[2] if len(sys.argv) > 2 else os.environ.get("CORNER", "tt")
        whole(Bench("loop", corner))
    elif mode == "ripple":
        corner = sys.argv[2] if len(sys.argv) > 2 else os.environ.get("CORNER", "ss")
        n = int(os.environ.get("N", "10"))
        if not 10 <= n <= 14:
            raise SimulationError(f"N = {n} lies outside 10 to 14")
        ripple(Bench(f"ripple-n{n}", corner), n, float(os.environ.get("RIPPLE_MHZ", "1")),
               float(os.environ.get("RIPPLE_MV", "20")))
    else:
        two_runs(Bench("loop"))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model_run.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
