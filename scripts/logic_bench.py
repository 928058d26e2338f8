#!/usr/bin/env python3
import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BENCH = os.path.join(ROOT, "benches", "logic", "logic_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "reset_tb.sv")

F_REF = 50e6
SEARCH_TAP = 2
CORNERS = ("ss", "ff")
GAIN_ENDS = {"low": 0.6e9, "high": 1.25e9}     # d f_out / d V(B) at the lock point, Hz/V
SCALE_STEPS = 20

# The bias current at the crossings runs from -39 % to +71 % of nominal ("Crossings of the
# corners", "Bias current").
PUMP_CROSSINGS = {"low": 0.62, "high": 1.70}

# Long enough for two lock time-outs of 4096 cycles after a failed calibration.
FAILED_HOLD_CYCLES = 10000


class BenchError(Exception):
    """A simulation could not run, or its output cannot be read."""


# SIMULATOR OUTPUT

CHECK_LINE = re.compile(r"^(pass|FAIL) (\S+): (.+)$")
SUMMARY_LINE = re.compile(r"^case (\S+) checks (\d+) failures (\d+)$")
FIGURE_LINE = re.compile(r"^figure (\S+): (.+)$")


def parse_case(output, name):
    """Checks, failed-check lines and figure lines of one case run.

    The run must end with exactly one summary line whose counts agree with the check lines.
    """
    passed, failed, figures, summaries = 0, [], [], []
    for line in output.splitlines():
        line = line.rstrip()
        if line.startswith(("pass ", "FAIL ")):
            match = CHECK_LINE.match(line)
            if not match or match.group(2) != name:
                raise BenchError(f"{name}: unparsed check line {line!r}")
            if match.group(1) == "pass":
                passed += 1
            else:
                failed.append(match.group(3))
        elif line.startswith("case "):
            match = SUMMARY_LINE.match(line)
            if not match or match.group(1) != name:
                raise BenchError(f"{name}: unparsed summary line {line!r}")
            summaries.append((int(match.group(2)), int(match.group(3))))
        elif line.startswith("figure "):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) != name:
                raise BenchError(f"{name}: unparsed figure line {line!r}")
            figures.append(match.group(2))
    if len(summaries) != 1:
        raise BenchError(f"{name}: {len(summaries)} summary lines, one expected")
    checks, failures = summaries[0]
    if checks != passed + len(failed) or failures != len(failed):
        raise BenchError(f"{name}: the summary gives {checks} checks and {failures} failures, the run printed "
                         f"{passed + len(failed)} checks and {len(failed)} failures")
    if checks == 0:
        raise BenchError(f"{name}: no check ran")
    return checks, failed, figures


UNKNOWN_LINE = re.compile(r"^unknown (\S+) at (.+)$")
RESET_SUMMARY = re.compile(r"^reset points (\d+) unknowns (\d+)$")


def parse_reset(output):
    """Unknown output bits after reset, from the reset test's output."""
    listed, summaries = [], []
    for line in output.splitlines():
        line = line.rstrip()
        if line.startswith("unknown"):
            match = UNKNOWN_LINE.match(line)
            if not match:
                raise BenchError(f"reset test: unparsed line {line!r}")
            listed.append(line)
        elif line.startswith("reset "):
            match = RESET_SUMMARY.match(line)
            if not match:
                raise BenchError(f"reset test: unparsed line {line!r}")
            summaries.append((int(match.group(1)), int(match.group(2))))
    if len(summaries) != 1:
        raise BenchError(f"reset test: {len(summaries)} summary lines, one expected")
    points, unknowns = summaries[0]
    if points == 0:
        raise BenchError("reset test: no point was checked")
    if unknowns != len(listed):
        raise BenchError(f"reset test: the summary gives {unknowns} unknowns, {len(listed)} were listed")
    return unknowns, listed


# GAIN ENDS

def scaled_frequency(params, band, vb, scale):
    """Output frequency with B at vb when the model's +kvco_scale is scale."""
    tap = params["preset_tap_frac"][SEARCH_TAP] * params["vdd_v"]
    pivot = model_run.ring_frequency(params, band, model_run.ldo_out(params, tap))
    return max(pivot + scale * (model_run.output_frequency(params, band, vb) - pivot), 0.0)


def chosen_band(params, n):
    """Band whose frequency at the search tap lies nearest N times the reference."""
    frequencies = model_run.search_frequencies(params)
    return min(range(len(frequencies)), key=lambda band: abs(frequencies[band] - n * F_REF))


def gain_at_lock(params, n, scale, step=0.005):
    band = chosen_band(params, n)
    low, high = params["ldo_ref_grid_v"][0], params["ldo_ref_grid_v"][-1]
    target = n * F_REF
    if not scaled_frequency(params, band, low, scale) <= target <= scaled_frequency(params, band, high, scale):
        raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz with kvco_scale {scale:.3f}")
    for _ in range(60):
        middle = (low + high) / 2
        if scaled_frequency(params, band, middle, scale) < target:
            low = middle
        else:
            high = middle
    vb = (low + high) / 2
    return (scaled_frequency(params, band, vb + step, scale) - scaled_frequency(params, band, vb - step, scale)) \
        / (2 * step)


def kvco_scale(params, n, gain):
    """+kvco_scale that gives the loop gain at the lock point for N, to 1 %."""
    scale = 1.0
    for _ in range(SCALE_STEPS):
        found = gain_at_lock(params, n, scale)
        if found <= 0:
            raise BenchError(f"no gain at the lock point for N = {n}")
        if abs(found / gain - 1) < 0.01:
            return scale
        scale *= gain / found
    raise BenchError(f"kvco_scale for {gain / 1e9:.2f} GHz/V at N = {n} did not settle")


# CASES

def cases(params):
    """Name, bench case and plusargs of every case at one corner."""
    found = []
    scales = {(n, end): kvco_scale(params, n, gain) for n in (10, 14) for end, gain in GAIN_ENDS.items()}
    for (n, end), scale in scales.items():
        found.append((f"n{n}_gain_{end}", "calibrate", [f"n={n}", f"kvco_scale={scale:.5f}"]))
    found += [
        ("pump_high", "calibrate", ["n=12", "ip_scale=1.3"]),
        ("pump_low", "calibrate", ["n=12", "ip_scale=0.7"]),
        ("pump_crossing_high", "calibrate", ["n=12", f"ip_scale={PUMP_CROSSINGS['high']}"]),
        ("pump_crossing_low", "calibrate", ["n=12", f"ip_scale={PUMP_CROSSINGS['low']}"]),
        # The fewest and the most codes that the trim can be asked for.
        ("n10_gain_high_pump_crossing_high", "calibrate",
         ["n=10", f"kvco_scale={scales[10, 'high']:.5f}", f"ip_scale={PUMP_CROSSINGS['high']}"]),
        ("n14_gain_low_pump_crossing_low", "calibrate",
         ["n=14", f"kvco_scale={scales[14, 'low']:.5f}", f"ip_scale={PUMP_CROSSINGS['low']}"]),
        # The model takes no zero scale; a millionth leaves the trim a step of no count.
        ("pumps_off", "cannot_calibrate", ["n=12", "ip_scale=1e-6"]),
        ("pumps_off_auto_restart", "cannot_calibrate",
         ["n=12", "ip_scale=1e-6", "auto_restart=1", f"hold_cycles={FAILED_HOLD_CYCLES}"]),
        ("watchdog_stop", "watchdog_stop", ["n=12"]),
        ("dn_late_stop", "dn_late_stop", ["n=12"]),
        ("trim_stop", "trim_stop", ["n=12"]),
        ("slow_slip", "slow_slip", ["n=12"]),
        ("never_locks", "never_locks", ["n=12"]),
        ("n_step", "n_step", ["n=13", "n_to=14"]),
        ("n_write_trim", "n_write_trim", ["n=13", "n_to=12"]),
        ("registers", "registers", ["n=12"]),
    ]
    return found


def model_sources():
    sources = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    return [path for path in sources if not path.endswith("_tb.sv")]


def rtl_sources():
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if os.path.join(ROOT, "rtl", "arlet_cal.sv") not in sources:
        raise BenchError("rtl/arlet_cal.sv is missing")
    return sources


def compile_bench(top, sources, output):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", output] + sources,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run iverilog: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


def simulate(program, plusargs, log_path):
    try:
        result = subprocess.run(["vvp", "-n", program] + plusargs, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run vvp: {error}") from error
    output = result.stdout + result.stderr
    with open(log_path, "w") as log:
        log.write(" ".join(plusargs) + "\n" + output)
    if result.returncode != 0:
        lines = [line for line in output.splitlines() if line.strip()]
        raise BenchError(f"vvp exited with {result.returncode}: {' | '.join(lines[-3:])}")
    return output


def run_case(program, folder, corner, params_path, name, scenario, arguments):
    label = f"{corner}/{name}"
    plusargs = [f"+params={params_path}", f"+case={scenario}", f"+name={label}"] + [f"+{a}" for a in arguments]
    output = simulate(program, plusargs, os.path.join(folder, f"{corner}_{name}.log"))
    return parse_case(output, label)


# FITS

def fit_params(corner, folder):
    """Fit the model at a corner from its block decks; return the parameter file."""
    import measure
    import model_fit
    import spice
    path = os.path.join(folder, f"model_params_{corner}.txt")
    try:
        bench = spice.Bench(f"logic_fit_{corner}", corner=corner)
        model_fit.write_params(model_fit.fit_corner(bench), path, f"fitted at {corner} by the logic bench")
    except (spice.SimulationError, measure.MeasureError, ValueError, TypeError) as error:
        raise BenchError(f"the model fit at {corner} failed: {error}") from error
    return path


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench of the calibration logic on the model")
    parser.add_argument("--params", nargs=2, action="append", metavar=("CORNER", "FILE"),
                        help="use this parameter file for a corner instead of fitting it")
    parser.add_argument("--only", help="comma-separated case names")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--strict", action="store_true", help="exit non-zero on a failed check or unknown too")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "runs", "logic", "bench")
    os.makedirs(folder, exist_ok=True)
    given = {corner: os.path.abspath(path) for corner, path in (options.params or [])}
    broken = []

    try:
        program = compile_bench("logic_tb", [BENCH] + rtl_sources() + model_sources(),
                                os.path.join(folder, "logic_tb.vvp"))
        reset_program = compile_bench("reset_tb", [RESET_BENCH] + rtl_sources(), os.path.join(folder, "reset_tb.vvp"))
    except (BenchError, OSError) as error:
        print(f"logic bench cannot run: {error}")
        return 1

    # A corner whose fit fails is left out and the bench fails, but the others still run.
    corners = list(given or CORNERS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        fits = {corner: pool.submit(fit_params, corner, folder) for corner in corners if corner not in given}
        concurrent.futures.wait(list(fits.values()))
    runs = []
    for corner in corners:
        try:
            params_path = given.get(corner) or fits[corner].result()
            params = model_run.read_params(params_path)
            corner_cases = cases(params)
        except (BenchError, model_run.ModelError, OSError) as error:
            broken.append(f"{corner}: {error}")
            print(f"BROKEN {corner}: {error}")
            continue
        print(f"{corner}: model parameters from {os.path.relpath(params_path, ROOT)}")
        for name, scenario, arguments in corner_cases:
            if options.only and name not in options.only.split(","):
                continue
            runs.append((corner, params_path, name, scenario, arguments))

    if options.only and len(broken) < len(given or CORNERS):
        unknown = set(options.only.split(",")) - {name for _, _, name, _, _ in runs}
        for name in sorted(unknown):
            broken.append(f"no case named {name}")
            print(f"BROKEN --only: no case named {name}")

    completed, failures = 0, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        futures = [(run, pool.submit(run_case, program, folder, run[0], run[1], run[2], run[3], run[4]))
                   for run in runs]
        for (corner, _, name, _, arguments), future in futures:
            try:
                checks, failed, figures = future.result()
            except (BenchError, OSError) as error:
                broken.append(f"{corner}/{name}: {error}")
                print(f"BROKEN {corner}/{name}: {error}")
                continue
            completed += 1
            failures += len(failed)
            extra = f" ({'; '.join(figures)})" if figures else ""
            print(f"{corner}/{name} [{' '.join(arguments)}]: {checks} checks, {len(failed)} failed{extra}")
            for line in failed:
                print(f"FAIL {corner}/{name}: {line}")

    reset_unknowns = None
    try:
        reset_unknowns, listed = parse_reset(simulate(reset_program, [], os.path.join(folder, "reset.log")))
        for line in listed:
            print(f"reset test: {line}")
    except BenchError as error:
        broken.append(f"reset test: {error}")
        print(f"BROKEN reset test: {error}")

    print(f"cases = {completed}")
    print(f"failures = {failures + len(broken)}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    if broken:
        return 1
    return 1 if options.strict and (failures or reset_unknowns) else 0


if __name__ == "__main__":
    sys.exit(main())
