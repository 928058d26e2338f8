"""Runs of the real-number model in Icarus, and the figures taken from them."""
import glob
import math
import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODEL = os.path.join(ROOT, "model")
RTL = os.path.join(ROOT, "rtl")

F_REF = 50e6
PERIOD = 1 / F_REF
BANDS = 8
SEARCH_TAP = 2                     # index of the search tap in preset_tap_frac
SETTLE_CYCLES = 200                # reference cycles in lock before a step
LOCK_HOLD = 20
LOCK_FRACTION = 0.01               # of the output period
CAL_LIMIT_CYCLES = 20000
AGREEMENT_EXTRA_CYCLES = 200       # the model runs past the transistor run to settle on its own


class ModelError(Exception):
    """The model could not be built or run, or its output cannot give the asked figure."""


# PARAMETER FILES

def read_params(path):
    """Parameter file as a dict of name to float, or to a list of floats for a table row."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, text = fields[0], fields[1:]
        if not text:
            raise ModelError(f"{path}:{number}: {name} has no value")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        try:
            values = [float(field) for field in text]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {name} has a value that is not a number") from error
        params[name] = values[0] if len(values) == 1 else values
    return params


def _segment(grid, x):
    k = 0
    while k < len(grid) - 2 and x > grid[k + 1]:
        k += 1
    return k


def _interpolate(grid, values, x):
    k = _segment(grid, x)
    return values[k] + (values[k + 1] - values[k]) * (x - grid[k]) / (grid[k + 1] - grid[k])


def ldo_out(params, vb):
    """Static VREG for V(B), as the model interpolates it."""
    return _interpolate(params["ldo_ref_grid_v"], params["ldo_out_grid_v"], vb)


def ring_frequency(params, band, vreg):
    return max(_interpolate(params["vreg_grid_v"], params[f"ring_band{band}_hz"], vreg), 0.0)


def output_frequency(params, band, vb):
    """Ring frequency with B held at vb, with VREG limited by the dropout."""
    vreg = min(ldo_out(params, vb), params["vdd_v"] - params["ldo_dropout_v"])
    return ring_frequency(params, band, vreg)


def search_frequencies(params):
    tap = params["preset_tap_frac"][SEARCH_TAP] * params["vdd_v"]
    return [output_frequency(params, band, tap) for band in range(BANDS)]


def lock_voltage(params, band, frequency):
    """V(B) at which band runs at frequency, by bisection over the regulator's input range."""
    low, high = params["ldo_ref_grid_v"][0], params["ldo_ref_grid_v"][-1]
    if not output_frequency(params, band, low) <= frequency <= output_frequency(params, band, high):
        raise ModelError(f"band {band} does not reach {frequency / 1e6:.1f} MHz within V(B) "
                         f"{low:.3f} to {high:.3f} V")
    for _ in range(60):
        middle = (low + high) / 2
        if output_frequency(params, band, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def loop_gain(params, band, vb, step=0.005):
    """d f_out / d V(B) at vb, from the tuning table and the regulator's map."""
    return (output_frequency(params, band, vb + step) - output_frequency(params, band, vb - step)) / (2 * step)


# BUILD AND RUN

class Model:
    """Compiled testbenches of the model in one run folder, and the CPU time spent in them."""

    def __init__(self, folder):
        self.folder = os.path.abspath(folder)
        os.makedirs(folder, exist_ok=True)
        self.built = {}
        self.cpu_seconds = 0.0
        self.runs = 0

    def build(self, top):
        if top in self.built:
            return self.built[top]
        sources = sorted(glob.glob(os.path.join(MODEL, "*.sv")))
        sources = [path for path in sources if not path.endswith("_tb.sv")]
        sources.append(os.path.join(MODEL, f"{top}.sv"))
        if top == "model_cal_tb":
            rtl = sorted(glob.glob(os.path.join(RTL, "*.sv")))
            if not os.path.isfile(os.path.join(RTL, "arlet_cal.sv")):
                raise ModelError("rtl/arlet_cal.sv is missing, so the model cannot be calibrated")
            sources += rtl
        output = os.path.join(self.folder, f"{top}.vvp")
        result = self._call(["iverilog", "-g2012", "-s", top, "-o", output] + sources)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
        self.built[top] = output
        return output

    def _call(self, command):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        except OSError as error:
            raise ModelError(f"cannot run {command[0]}: {error}") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return result

    def run(self, top, name, params_path, arguments):
        """Run a testbench; return its output. A fatal assertion or a missing end line fails."""
        program = self.build(top)
        plusargs = [f"+params={os.path.abspath(params_path)}"] + [f"+{argument}" for argument in arguments]
        result = self._call(["vvp", "-n", program] + plusargs)
        self.runs += 1
        output = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            log.write(" ".join(plusargs) + "\n" + output)
        if result.returncode != 0 or "FATAL" in output or "$finish called" not in output:
            lines = [line for line in output.splitlines() if line.strip()]
            raise ModelError(f"{name}: the model run failed: {' | '.join(lines[-3:])}")
        return output


def read_edges(path):
    """Reference ('r'), divided ('d') and output clock ('o') edge times from a model run."""
    edges = {"r": [], "d": [], "o": []}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in edges:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}")
        try:
            edges[fields[0]].append(float(fields[1]))
        except ValueError as error:
            raise ModelError(f"{path}:{number}: unparsed time {fields[1]!r}") from error
    return {kind: np.array(times) for kind, times in edges.items()}


# CALIBRATION

def calibrate(params_path, n, model=None, name=None):
    """Band, ip and cal_fail chosen by the calibration logic on the model, from reset."""
    model = model or Model(os.path.join(os.path.dirname(os.path.abspath(params_path)), "model_runs"))
    name = name or f"calibrate_n{n}"
    output = model.run("model_cal_tb", name, params_path, [f"n={n}", f"limit_cycles={CAL_LIMIT_CYCLES}"])
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["calibration:"]:
            found = dict(zip(fields[1::2], fields[2::2]))
            try:
                return int(found["band"]), int(found["ip"]), bool(int(found["fail"]))
            except (KeyError, ValueError) as error:
                raise ModelError(f"{name}: unparsed line {line!r}") from error
    raise ModelError(f"{name}: the calibration printed no result")


TRIM_TARGET = 90                   # the logic's count step, TRIM_TARGET in rtl/arlet_cal_sequencer.sv
TRIM_WINDOW = 1024
TRIM_PERIODS = 4
TRIM_TAP = 1
IP_CODES = (7, 63)                 # IP_MIN and IP_MAX of rtl/arlet_cal.sv


def trim_code(params, band, n):
    """The code that the gain trim aims for, from the tables: CP1 alone for four periods on
    the whole filter capacitance moves the count of 1024 cycles by TRIM_TARGET at the trim tap."""
    vb = params["preset_tap_frac"][TRIM_TAP] * params["vdd_v"]
    capacitance = params["c1_f"] + params["c2_f"] + params["cs1_f"] + params["cs2_f"]
    current = TRIM_TARGET * n * capacitance * F_REF ** 2 / (TRIM_WINDOW * TRIM_PERIODS * loop_gain(params, band, vb))
    return round((current - params["ip1_offset_a"]) / params["ip1_step_a"])


# RUNS FROM LOCK

def start_arguments(params, band, n):
    """Plusargs that start the model in lock at N = n: A and B at the lock voltage, and the
    counters placed so that the first divided edge meets the first reference edge."""
    frequency = n * F_REF
    vb = lock_voltage(params, band, frequency)
    delay = params["buffer_delay_s"] + params["divider_delay_s"]
    reference = delay + PERIOD / 2
    offset = n - frequency * (reference - delay)
    return [f"band={band}", f"n={n}", f"va0={vb:.9f}", f"vb0={vb:.9f}", f"div_phase0={offset:.9f}",
            f"ref_delay_ns={reference * 1e9:.6f}"]


def locked_run(model, params_path, band, ip, n, name, cycles, arguments=()):
    params = read_params(params_path)
    edges_path = os.path.join(model.folder, f"{name}.edges")
    stop = (SETTLE_CYCLES + cycles + 2) * PERIOD
    model.run("model_tb", name, params_path,
              start_arguments(params, band, n) + [f"ip={ip}", f"stop_us={stop * 1e6:.6f}",
                                                  f"edges={edges_path}"] + list(arguments))
    return read_edges(edges_path)


def step_time(params, n):
    """Time of the reference edge at which steps are applied."""
    delay = params["buffer_delay_s"] + params["divider_delay_s"]
    return delay + PERIOD / 2 + SETTLE_CYCLES * PERIOD


def errors_from(edges, start, cycles):
    """Reference edges from start on and the PFD error of each (divided edge minus reference),
    paired in turn as the PFD pairs them, so that an N step keeps its pairing past half a period."""
    reference = edges["r"][edges["r"] >= start - 1e-12][:cycles]
    if reference.size < cycles:
        raise ModelError(f"only {reference.size} reference edges after {start:.4e} s, {cycles} asked")
    divider = np.asarray(edges["d"], dtype=float)
    if divider.size == 0:
        raise ModelError("the model gave no divided edges")
    try:
        errors = measure.pair_in_turn(reference, divider, PERIOD)
    except measure.MeasureError as error:
        raise ModelError(f"the model slipped a cycle: {error}") from error
    return reference, errors


def phase_step(params_path, band, ip, n, step_s, cycles, model=None, name=None):
    """Reference edge times and PFD errors after the reference is delayed by step_s in lock."""
    model = model or Model(os.path.join(os.path.dirname(os.path.abspath(params_path)), "model_runs"))
    params = read_params(params_path)
    at = step_time(params, n)
    edges = locked_run(model, params_path, band, ip, n, name or f"phase_step_n{n}", cycles,
                       [f"step_at_us={(at - PERIOD / 4) * 1e6:.6f}", f"step_ps={step_s * 1e12:.6f}"])
    return errors_from(edges, at, cycles)


def frequency_step(params_path, band, ip, n_from, n_to, cycles, model=None, name=None):
    """Reference edge times and PFD errors after N steps from n_from to n_to in lock."""
    model = model or Model(os.path.join(os.path.dirname(os.path.abspath(params_path)), "model_runs"))
    params = read_params(params_path)
    at = step_time(params, n_from)
    edges = locked_run(model, params_path, band, ip, n_from, name or f"frequency_step_n{n_from}_{n_to}", cycles,
                       [f"n_to={n_to}", f"n_step_at_us={(at - PERIOD / 4) * 1e6:.6f}"])
    return errors_from(edges, at, cycles)


def lock_time(times, errors, output_period):
    """Time from the first edge to lock: every later error within 1 % of the output period of the
    final one, for at least 20 reference cycles."""
    locked = measure.lock_time(times, errors, LOCK_FRACTION * output_period, LOCK_HOLD)
    if locked is None:
        raise ModelError("the response did not hold lock for 20 reference cycles before it ended")
    return locked - times[0]


# CLOSED-LOOP TRANSFER

def transfer(step_response, frequencies, period=PERIOD):
    """Transfer from reference phase to divided phase, from the response to a unit reference step.

    step_response[m] is the divided edge's move m cycles after the reference moved by one. The
    loop is linear and time-invariant per cycle, so H(f) is the z-transform of the response's
    first difference at z = exp(j 2 pi f T).
    """
    response = np.asarray(step_response, dtype=float)
    if response.size < 50:
        raise ModelError("a step response needs 50 cycles or more")
    tail = response[-response.size // 10:]
    if np.max(np.abs(tail - 1.0)) > 2e-3:
        raise ModelError(f"the step response has not settled: its last tenth lies "
                         f"{np.max(np.abs(tail - 1.0)):.2e} from 1")
    difference = np.diff(np.concatenate(([0.0], response)))
    cycles = np.arange(response.size)
    return np.array([np.sum(difference * np.exp(-2j * math.pi * f * period * cycles)) for f in frequencies])


def bandwidth(step_response, period=PERIOD, points=600):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop from its unit step response."""
    frequencies = np.logspace(math.log10(1e4), math.log10(0.5 / period), points)
    gain_db = 20 * np.log10(np.abs(transfer(step_response, frequencies, period)))
    peak = int(np.argmax(gain_db))
    below = np.nonzero(gain_db[peak:] < -3.0)[0]
    if below.size == 0:
        raise ModelError("the closed-loop gain never falls 3 dB below its low-frequency value")
    k = peak + below[0]
    x0, x1 = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    corner = 10 ** (x0 + (-3.0 - y0) * (x1 - x0) / (y1 - y0))
    return corner, max(float(gain_db[peak]), 0.0)


def step_response(model, params_path, band, ip, n, step_s, cycles, name):
    """Divided edges' move after a reference step of step_s, against a run without it, over step_s."""
    params = read_params(params_path)
    at = step_time(params, n)
    still = locked_run(model, params_path, band, ip, n, f"{name}_still", cycles)
    moved = locked_run(model, params_path, band, ip, n, f"{name}_step", cycles,
                       [f"step_at_us={(at - PERIOD / 4) * 1e6:.6f}", f"step_ps={step_s * 1e12:.6f}"])
    reference, _ = errors_from(still, at, cycles)
    response = []
    for edge in reference:
        before = still["d"][np.argmin(np.abs(still["d"] - edge))]
        after = moved["d"][np.argmin(np.abs(moved["d"] - edge))]
        if abs(before - edge) > PERIOD / 2 or abs(after - edge) > PERIOD / 2:
            raise ModelError(f"{name}: a divided edge is missing near {edge:.4e} s")
        response.append((after - before) / step_s)
    return np.array(response)


# SUPPLY RIPPLE

def time_interval_error(edges, period):
    """Peak-to-peak deviation of edge times from an ideal clock of the given period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 10:
        raise ModelError(f"{edges.size} output edges are too few for a jitter figure")
    count = np.round((edges - edges[0]) / period)
    if np.any(np.abs((edges - edges[0]) - count * period) > period / 4) or np.any(np.diff(count) != 1):
        raise ModelError("the output edges do not follow one clock of the locked period")
    deviation = edges - edges[0] - count * period
    return float(np.max(deviation) - np.min(deviation))


# AGREEMENT WITH TRANSISTORS

def per_cycle_response(params, gain, initial_error, cycles, n_from, n_to, alpha):
    """PFD errors of the loop's per-cycle equations, for a loop gain Ip1 * Kvco (A Hz/V).

    A pump pulse of width e puts Ip1 * e on B and -alpha * Ip1 * e on A; at half period the
    sampling capacitors swap; the ring runs at its lock frequency plus Kvco times the mean of
    B's move over the two half periods. Voltages are carried times Kvco, in Hz.
    """
    c1, c2, cs = params["c1_f"], params["c2_f"], (params["cs1_f"], params["cs2_f"])
    start = n_from * F_REF
    error, on_a, on_b = initial_error, 0.0, 0.0
    first_on_b = 1
    errors = []
    for k in range(cycles):
        errors.append(error)
        cs_b, cs_a = cs[first_on_b], cs[1 - first_on_b]
        pumped_b = on_b + gain * error / (c1 + cs_b)
        pumped_a = on_a - alpha * gain * error / (c2 + cs_a)
        on_a = (c2 * pumped_a + cs_b * pumped_b) / (c2 + cs_b)
        on_b = (c1 * pumped_b + cs_a * pumped_a) / (c1 + cs_a)
        first_on_b = 1 - first_on_b
        frequency = start + (pumped_b + on_b) / 2
        error = error + n_to / frequency - PERIOD
    return np.array(errors)


def gain_estimate(params, band, ip, n):
    """Ip1 * Kvco (A Hz/V) at the lock point, a starting point for fit_gain."""
    vb = lock_voltage(params, band, n * F_REF)
    return (ip * params["ip1_step_a"] + params["ip1_offset_a"]) * loop_gain(params, band, vb)


def fit_gain(params, errors, n_from, n_to, alpha, guess):
    """Loop gain whose per-cycle response best matches errors (least squares in log gain)."""
    errors = np.asarray(errors, dtype=float) - errors[-1]
    target_start = errors[0]

    def cost(log_gain):
        model = per_cycle_response(params, math.exp(log_gain), target_start, errors.size, n_from, n_to, alpha)
        return float(np.sum((model - model[-1] - errors) ** 2))

    low, high = math.log(guess) - 3.0, math.log(guess) + 3.0
    grid = np.linspace(low, high, 61)
    costs = [cost(x) for x in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise ModelError("the loop gain fit ran to the end of its range")
    a, b = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if cost(c) < cost(d):
            b = d
        else:
            a = c
    return math.exp((a + b) / 2)


def agreement(params, model_times, model_errors, transistor_times, transistor_errors, n_from, n_to,
              alpha, gain_guess):
    """agree_pct and its three parts, each in percent.

    Errors are taken against each run's own final value, so that a static phase offset is
    left to its own row. The model may run longer than the transistor run, so that its own
    final value and lock time come from a settled run; the rms difference and the gain are
    taken over the transistor run's cycles, the rms against the largest deviation of the
    transistor response (the initial error of a phase step).
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    cycles = transistor_errors.size
    if cycles < LOCK_HOLD + 10:
        raise ModelError(f"{cycles} cycles are too few to compare the responses")
    if model_errors.size < cycles or len(model_times) != model_errors.size:
        raise ModelError(f"the model's {model_errors.size} cycles do not cover the transistor run's {cycles}")
    model_full = model_errors - model_errors[-1]
    m = model_full[:cycles]
    t = transistor_errors - transistor_errors[-1]
    scale = np.max(np.abs(t))
    if scale <= 0:
        raise ModelError("the transistor response does not move")
    output_period = PERIOD / n_to
    lock_model = lock_time(np.asarray(model_times), model_full, output_period)
    lock_transistor = lock_time(np.asarray(transistor_times), t, output_period)
    if lock_transistor <= 0:
        raise ModelError("the transistor response locks at its first cycle, so it has no lock time")
    parts = {
        "lock_pct": 100 * abs(lock_model - lock_transistor) / lock_transistor,
        "rms_pct": 100 * float(np.sqrt(np.mean((m - t) ** 2))) / scale,
    }
    gain_model = fit_gain(params, m, n_from, n_to, alpha, gain_guess)
    gain_transistor = fit_gain(params, t, n_from, n_to, alpha, gain_guess)
    parts["gain_pct"] = 100 * abs(gain_model / gain_transistor - 1)
    parts["agree_pct"] = max(parts.values())
    return parts
