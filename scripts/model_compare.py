#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
import spice  # noqa: E402
from spice import ROOT, Bench, SimulationError  # noqa: E402

PHASE_N = 14
STEP_FROM, STEP_TO = 12, 13
FREQUENCY_AFTER_CYCLES = 200
ALPHA_RATIO = loop.ALPHA_CODE / 16

# The stand-in of the settling run is fitted over a span about its lock frequency. The N step
# moves the ring up by 8.3 % and overshoots, so for that run the span is widened to 13 %
# on each side, with more points.
FREQUENCY_SPAN = 0.13
FREQUENCY_POINTS = 7


def calibrated(params_path, n, model):
    band, ip, failed = model_run.calibrate(params_path, n, model=model)
    if failed:
        raise SimulationError(f"the calibration on the model failed at N = {n} (band {band}, ip {ip})")
    return band, ip


def compare(bench, params, params_path, kind, band, ip, n_from, n_to, model):
    """Settling run on transistors and the model's run for the same step; returns the figures."""
    target = n_from * model_run.F_REF
    if kind == "phase":
        stand_in = loop.fit_stand_in(bench, params, band, target)
        settled = loop.settling_run(bench, stand_in, ip, "phase", n_before=n_from, name="settling_phase")
    else:
        stand_in = loop.fit_stand_in(bench, params, band, target, span=FREQUENCY_SPAN, points=FREQUENCY_POINTS)
        settled = loop.settling_run(bench, stand_in, ip, "frequency", after_cycles=FREQUENCY_AFTER_CYCLES,
                                    n_before=n_from, n_after=n_to, name="settling_frequency")
    step = settled["step_cycle"]
    times = settled["reference"][step:]
    errors = settled["errors"][step:]
    np.savetxt(os.path.join(bench.folder, f"{kind}_transistors.txt"), np.column_stack((times, errors)),
               header="reference_edge_s pfd_error_s")

    if kind == "phase":
        model_times, model_errors = model_run.phase_step(params_path, band, ip, n_from, loop.PHASE_STEP,
                                                         times.size + model_run.AGREEMENT_EXTRA_CYCLES, model=model)
    else:
        model_times, model_errors = model_run.frequency_step(params_path, band, ip, n_from, n_to,
                                                             times.size + model_run.AGREEMENT_EXTRA_CYCLES,
                                                             model=model)
    np.savetxt(os.path.join(bench.folder, f"{kind}_model.txt"), np.column_stack((model_times, model_errors)),
               header="reference_edge_s pfd_error_s")

    parts = model_run.agreement(params, model_times, model_errors, times, errors, n_from, n_to, ALPHA_RATIO,
                                model_run.gain_estimate(params, band, ip, n_from))
    figures = {"band": band, "ip": ip, "transistor_lock_us": settled["lock_us"],
               "model_lock_us": model_run.lock_time(model_times, model_errors - model_errors[-1],
                                                    model_run.PERIOD / n_to) * 1e6,
               "transistor_peak_ps": settled["peak_error_ps"],
               "model_peak_ps": float(model_errors[np.argmax(np.abs(model_errors))]) * 1e12,
               "settling_cpu_s": settled["cpu"]}
    figures.update(parts)
    return figures


def main():
    # runs/model/compare-CORNER, beside the other model runs
    spice.RUNS = os.path.join(ROOT, "runs", "model")
    bench = Bench("compare")
    params = model_fit.fit_corner(bench)
    fit_cpu = bench.cpu_seconds
    params_path = os.path.join(bench.folder, "model_params.txt")
    model_fit.write_params(params, params_path, f"model parameters fitted at {bench.corner}")
    params = model_run.read_params(params_path)
    model = model_run.Model(os.path.join(bench.folder, "model_runs"))

    band, ip = calibrated(params_path, PHASE_N, model)
    phase = compare(bench, params, params_path, "phase", band, ip, PHASE_N, PHASE_N, model)
    band, ip = calibrated(params_path, STEP_FROM, model)
    frequency = compare(bench, params, params_path, "frequency", band, ip, STEP_FROM, STEP_TO, model)

    for kind, figures in (("phase", phase), ("frequency", frequency)):
        for name, value in figures.items():
            if value is None:
                raise SimulationError(f"the {kind} step gave no {name}")
            print(f"{kind}_{name} = {value:.4f}" if isinstance(value, float) else f"{kind}_{name} = {value}")
    print(f"agree_pct = {max(phase['agree_pct'], frequency['agree_pct']):.4f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"cpu_total_s = {bench.cpu_seconds + model.cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model_run.ModelError, ValueError) as error:
        print(f"model comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
