#!/usr/bin/env python3
"""Loop bench: the whole transistor loop, started near lock with a phase error."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import ring_bench  # noqa: E402
from spice import ROOT, Bench, SimulationError  # noqa: E402

F_REF = 50e6
N = 14
F_OUT = N * F_REF
IP_NOMINAL = 24
KV_NOMINAL = 0.8e9
IP_CODES = (12, 63)
ALPHA_CODE = 13
PHASE_STEP = 0.5e-9
OPEN_CYCLES = 20
RETRY_CYCLES = 10
SETTLED_AFTER = 100e-9
PERIOD_TOLERANCE = 0.003
RUN_AFTER_STEP = 2.0e-6
HOLD_CYCLES = 20
CPU_LIMIT_S = 30 * 60
COLUMNS = ["v(ref)", "v(div_clk)", "v(xcore.a)", "v(xcore.b)", "v(xcore.vreg)", "i(vsupply)"]


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def trimmed_ip(gain):
    """The gain trim's code: nominal loop gain for the measured ring gain, within the DAC's codes."""
    return min(max(round(IP_NOMINAL * KV_NOMINAL / gain), IP_CODES[0]), IP_CODES[1])


def codes(band, ip):
    levels = bits(ip, 6) + bits(ALPHA_CODE, 4) + bits(band, 3) + bits(N - 10, 3)
    return " ".join("vdd" if level else "0" for level in levels)


def loop_deck(bench, band, ip, vlock, ref_delay, enable_at, stop, wave):
    template = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    enabled = enable_at is not None
    return template.format(
        corner=bench.corner, includes=bench.includes(core=True), vdd=bench.vdd,
        ref_delay=f"{ref_delay:.6e}", codes=codes(band, ip),
        enable_at=f"{(enable_at if enabled else stop):.6e}",
        enable_end=f"{(enable_at if enabled else stop) + 100e-12:.6e}",
        enable_level=bench.vdd if enabled else 0, vlock=f"{vlock:.5f}",
        stop=f"{stop:.6e}", wave=wave)


def edges(bench, time, columns):
    half = bench.vdd / 2
    return (measure.crossings(time, columns["v(ref)"], half, "rise"),
            measure.crossings(time, columns["v(div_clk)"], half, "rise"))


def open_divider(bench, wave):
    time, columns = measure.read_wrdata(os.path.join(bench.folder, wave), COLUMNS)
    return edges(bench, time, columns)[1]


def steady_period(divider):
    """Mean divided period after the regulator's start-up transient."""
    settled = divider[divider > SETTLED_AFTER]
    if settled.size < 4:
        raise SimulationError(f"only {settled.size} divider edges after {SETTLED_AFTER * 1e9:.0f} ns")
    return (settled[-1] - settled[0]) / (settled.size - 1)


def main():
    bench = Bench("loop")
    vdd = bench.vdd
    period = 1 / F_REF

    # RING AT THIS CORNER
    tap = ring_bench.SEARCH_TAP * vdd
    tap_frequencies = ring_bench.search_tap_frequencies(bench)
    band = ring_bench.nearest_band(tap_frequencies, F_OUT)
    vlock, gain = ring_bench.lock_voltage(bench, band, F_OUT, tap, tap_frequencies[band])
    ip = trimmed_ip(gain)
    bench.note(f"band {band}, lock voltage {vlock:.4f} V, gain {gain / 1e9:.3f} GHz/V, ip code {ip}")

    # OPEN-LOOP PASS
    # Twenty reference cycles with the pumps held off give the CPU time of a transistor
    # cycle and the divider's phase. The ring in the whole deck can run a little away from
    # the ring bench's figure, so a period off by more than 0.3 % moves the start voltage by
    # the measured gain and a ten-cycle pass is run again from there.
    open_stop = OPEN_CYCLES * period
    _, open_cpu = bench.run("loop_open", loop_deck(bench, band, ip, vlock, 0.0, None, open_stop, "open.txt"))
    per_cycle = open_cpu / (open_stop * F_OUT)
    bench.note(f"open loop: {open_cpu:.1f} s CPU, {per_cycle * 1e3:.1f} ms a VCO cycle")
    divider = open_divider(bench, "open.txt")
    divided_period = steady_period(divider)
    if abs(divided_period / period - 1) > PERIOD_TOLERANCE:
        vlock += (F_OUT - N / divided_period) / gain
        bench.note(f"open loop: divided period {divided_period * 1e9:.3f} ns, start voltage moved to "
                   f"{vlock:.4f} V")
        _, retry_cpu = bench.run("loop_open_retry", loop_deck(bench, band, ip, vlock, 0.0, None,
                                                              RETRY_CYCLES * period, "open_retry.txt"))
        divider = open_divider(bench, "open_retry.txt")
        divided_period = steady_period(divider)
    bench.note(f"open loop: divided period {divided_period * 1e9:.3f} ns")
    regular = [k for k in range(len(divider) - 1)
               if divider[k] > SETTLED_AFTER and abs(divider[k + 1] - divider[k] - period) < 0.01 * period]
    if not regular:
        raise SimulationError(f"the divider's period is {divided_period * 1e9:.3f} ns, not within 1 % of "
                              f"the reference's")
    start = regular[0]

    # CLOSED-LOOP RUN
    step_at = divider[start + 1] - PHASE_STEP
    ref_delay = step_at % period
    enable_at = divider[start] + 3e-9
    stop = step_at + RUN_AFTER_STEP
    estimate = per_cycle * stop * F_OUT
    bench.note(f"closed loop: step at {step_at * 1e9:.2f} ns, stop {stop * 1e6:.3f} us, "
               f"CPU estimate {estimate / 60:.1f} min")
    print(f"cpu_ms_per_vco_cycle = {per_cycle * 1e3:.2f}")
    print(f"cpu_estimate_min = {estimate / 60:.1f}")
    if estimate > CPU_LIMIT_S:
        bench.note("the whole run would pass 30 minutes; it runs all the same, and the log says so")
    _, closed_cpu = bench.run("loop_closed", loop_deck(bench, band, ip, vlock, ref_delay, enable_at, stop,
                                                       "closed.txt"))
    print(f"cpu_closed_min = {closed_cpu / 60:.1f}")
    time, columns = measure.read_wrdata(os.path.join(bench.folder, "closed.txt"), COLUMNS)
    reference, divider = edges(bench, time, columns)
    reference = reference[(reference > step_at - 1e-9) & (reference < time[-1] - 2e-9)]
    print(f"lock_band = {band}")
    print(f"lock_voltage_v = {vlock:.4f}")
    print(f"kv_ghz_per_v = {gain / 1e9:.4f}")
    print(f"ip_code = {ip}")

    # FIGURES
    window_stop = reference[-1]
    window_start = window_stop - HOLD_CYCLES * period
    supply = measure.average(time, columns["i(vsupply)"], window_start, window_stop)
    print(f"power_mw = {-supply * vdd * 1e3:.3f}")
    ripple = measure.fourier_amplitude(time, columns["v(xcore.vreg)"], F_REF, window_start, window_stop)
    print(f"vreg_ripple50_mv = {ripple * 1e3:.4f}")
    print(f"spur50_dbc = {20 * np.log10(ripple * gain / (2 * F_REF)):.2f}")
    try:
        errors = measure.pair_errors(reference, divider, period)
    except measure.MeasureError as error:
        print(f"the loop slipped a cycle, so it has no lock time: {error}", file=sys.stderr)
        return
    np.savetxt(os.path.join(bench.folder, "errors.txt"), np.column_stack((reference, errors)),
               header="reference_edge_s pfd_error_s")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"static_phase_ps = {abs(np.mean(errors[-HOLD_CYCLES:])) * 1e12:.2f}")
    locked = measure.lock_time(reference, errors, 0.01 / F_OUT, HOLD_CYCLES)
    if locked is None:
        print("the loop did not hold lock for 20 reference cycles before the run ended", file=sys.stderr)
        return
    print(f"lock_us = {(locked - step_at) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
