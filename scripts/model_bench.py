#!/usr/bin/env python3
"""Model bench: fit the model at the corner, calibrate it through the logic, and take the loop's figures."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
from model_run import PERIOD, ModelError  # noqa: E402
from spice import Bench, SimulationError  # noqa: E402

DIVIDERS = (10, 11, 12, 13, 14)
STEP_S = 20e-12
RESPONSE_CYCLES = 600
LOCK_FROM, LOCK_TO = 12, 13
LOCK_CYCLES = 400
RIPPLE_MV = 20.0
RIPPLE_MHZ = (1, 5, 20)
RIPPLE_SETTLE_US = 5.0
RIPPLE_WINDOW_US = {1: 3.0, 5: 1.0, 20: 1.0}


def supply_jitter(model, params_path, params, band, ip, n, megahertz):
    """Peak-to-peak time interval error of the output clock under supply ripple, in lock."""
    stop = RIPPLE_SETTLE_US + RIPPLE_WINDOW_US[megahertz]
    edges_path = os.path.join(model.folder, f"ripple_{megahertz}mhz_n{n}.edges")
    model.run("model_tb", f"ripple_{megahertz}mhz_n{n}", params_path,
              model_run.start_arguments(params, band, n)
              + [f"ip={ip}", f"stop_us={stop}", f"ripple_mv={RIPPLE_MV}", f"ripple_mhz={megahertz}",
                 "clock_edges", f"edges_from={RIPPLE_SETTLE_US * 1e-6}", f"edges={edges_path}"])
    edges = model_run.read_edges(edges_path)["o"]
    window = edges[edges >= RIPPLE_SETTLE_US * 1e-6]
    return model_run.time_interval_error(window, PERIOD / n)


def worst_divider(jitters):
    """Divide ratio with the largest jitter, and that jitter, from a dict of N to jitter."""
    if not jitters:
        raise ModelError("no supply-ripple figure to take the worst of")
    for n, jitter in jitters.items():
        if jitter is None or not math.isfinite(jitter) or jitter < 0:
            raise ModelError(f"the supply-ripple figure at N = {n} is {jitter}")
    n = max(jitters, key=lambda key: jitters[key])
    return n, jitters[n]


def main():
    bench = Bench("model")
    params = model_fit.fit_corner(bench)
    fit_cpu = bench.cpu_seconds
    params_path = os.path.join(bench.folder, "model_params.txt")
    model_fit.write_params(params, params_path, f"model parameters fitted at {bench.corner}, "
                                                f"{bench.vdd} V, {bench.temp} C")
    model = model_run.Model(os.path.join(bench.folder, "model_runs"))
    incomplete = model_figures(model, params_path)
    # The model takes each swap as complete; these say how far it has gone by the next edge.
    print(f"swap_share_a_pct = {params['share_a_pct']:.3f}")
    print(f"swap_share_b_pct = {params['share_b_pct']:.3f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"model_cpu_s = {model.cpu_seconds:.1f}")
    if incomplete:
        raise ModelError("; ".join(incomplete))


def model_figures(model, params_path):
    """Calibrate the fitted model for every N and print the loop's figures; return what failed."""
    params = model_run.read_params(params_path)
    incomplete = []

    # CALIBRATION THROUGH THE LOGIC
    # Where the trim fails, the loop is still run with the band that the search chose and the
    # trim's own target code held to the DAC's range, and its figures are printed under names
    # ending in _clamped, so the rows of the specification stay unmeasured.
    codes = {}
    clamped = False
    for n in DIVIDERS:
        band, ip, failed = model_run.calibrate(params_path, n, model=model)
        print(f"cal_fail_n{n} = {int(failed)}")
        if failed:
            incomplete.append(f"calibration failed at N = {n}")
            aim = model_run.trim_code(params, band, n)
            print(f"trim_aim_n{n} = {aim}")
            ip = min(max(aim, model_run.IP_CODES[0]), model_run.IP_CODES[1])
            clamped = True
        codes[n] = (band, ip)
        vb = model_run.lock_voltage(params, band, n * model_run.F_REF)
        print(f"band_n{n} = {band}")
        print(f"ip_n{n} = {ip}")
        print(f"ip1_n{n}_ua = {(ip * params['ip1_step_a'] + params['ip1_offset_a']) * 1e6:.3f}")
        print(f"lock_vb_n{n}_v = {vb:.4f}")
        print(f"kvco_n{n}_ghz_per_v = {model_run.loop_gain(params, band, vb) / 1e9:.4f}")
    tag = "_clamped" if clamped else ""

    # CLOSED-LOOP BANDWIDTH AND PEAKING
    widths, peaks = [], []
    for n, (band, ip) in codes.items():
        response = model_run.step_response(model, params_path, band, ip, n, STEP_S, RESPONSE_CYCLES, f"step_n{n}")
        width, peak = model_run.bandwidth(response)
        widths.append(width)
        peaks.append(peak)
        print(f"bw_n{n}{tag}_mhz = {width / 1e6:.4f}")
        print(f"peaking_n{n}{tag}_db = {peak:.4f}")
    print(f"bw_min{tag}_mhz = {min(widths) / 1e6:.4f}")
    print(f"bw_max{tag}_mhz = {max(widths) / 1e6:.4f}")
    print(f"peaking{tag}_db = {max(peaks):.4f}")

    # N STEP FROM 12 TO 13
    band, ip = codes[LOCK_FROM]
    times, errors = model_run.frequency_step(params_path, band, ip, LOCK_FROM, LOCK_TO, LOCK_CYCLES, model=model)
    for name, value in lock_figures(times, errors, tag):
        print(f"{name} = {value:.4f}")

    # SUPPLY RIPPLE
    # A fixed frequency deviation gives a time error in proportion to the output period, so
    # every N runs and the worst is the figure.
    for megahertz in RIPPLE_MHZ:
        jitters = {}
        for n, (band, ip) in codes.items():
            jitters[n] = supply_jitter(model, params_path, params, band, ip, n, megahertz)
            print(f"supply_pj_{megahertz}mhz_n{n}{tag}_ps = {jitters[n] * 1e12:.3f}")
        n, jitter = worst_divider(jitters)
        print(f"supply_pj_{megahertz}mhz{tag}_ps = {jitter * 1e12:.3f}")
        print(f"supply_worst_n_{megahertz}mhz{tag} = {n}")

    # FITTED PARAMETERS
    for name, value, digits in parameter_figures(params):
        print(f"{name} = {value:.{digits}f}")
    return incomplete


def lock_figures(times, errors, tag=""):
    """Peak PFD error (ns) and lock time (us) of the N step, as (name, value) pairs. The lock
    tolerance is 1 % of the output period after the step, and the time runs from the first
    reference edge after the step, where times begin."""
    return [(f"lock_peak_error{tag}_ns", max(abs(errors)) * 1e9),
            (f"lock{tag}_us", model_run.lock_time(times, errors, PERIOD / LOCK_TO) * 1e6)]


def parameter_figures(params):
    """Printed figures of the fitted parameters as (name, value, decimals)."""
    figures = [("alpha_ratio", model_fit.ALPHA_RATIO * (1 + params["alpha_error"]), 5),
               ("ip1_step_ua", params["ip1_step_a"] * 1e6, 4)]
    for name in ("c1_f", "c2_f", "cs1_f", "cs2_f"):
        figures.append((f"{name[:-2]}_pf", params[name] * 1e12, 4))
    for hz, db in zip(params["ldo_psrr_hz"], params["ldo_psrr_db"]):
        figures.append((f"ldo_psrr_{hz / 1e6:.0f}mhz_db", db, 3))
    figures += [("ldo_pole_mhz", params["ldo_pole_hz"] / 1e6, 3),
                ("ldo_dropout_v", params["ldo_dropout_v"], 4),
                ("buffer_vdd_ps_per_mv", params["buffer_vdd_s_per_v"] * 1e9, 4),
                ("ring_vdd_mhz_per_v", params["ring_vdd_hz_per_v"] / 1e6, 3),
                ("ring_vdd_slow_mhz_per_v", params["ring_vdd_slow_hz_per_v"] / 1e6, 3),
                ("ring_gate_pole_khz", params["ring_gate_pole_hz"] / 1e3, 2),
                ("fixed_charge_fc", fixed_charge(params) * 1e15, 4)]
    return figures


def fixed_charge(params):
    """Net charge of both pumps a comparison at zero PFD error and the fit's code: from the
    charge table where the file has one, else from the fixed charges."""
    if "charge_error_grid_s" not in params:
        return params["cp1_fixed_c"] + params["cp2_fixed_c"]
    grid = params["charge_error_grid_s"]
    return float(np.interp(0.0, grid, params["cp1_extra_c"]) + np.interp(0.0, grid, params["cp2_extra_c"]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, measure.MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
