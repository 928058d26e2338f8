import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import measure  # noqa: E402
import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PLAN = os.path.join(CASES, "model_params_plan.txt")
IP1 = 24 * 1.5e-6
TOTAL_C = 4e-12 + 20e-12 + 3e-12 + 3e-12



@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be tested")
    return model_run.Model(str(tmp_path_factory.mktemp("model")))


def final_voltages(output):
    for line in output.splitlines():
        if line.startswith("model_tb: stop"):
            fields = line.replace(",", "").split()
            return float(fields[fields.index("va") + 1]), float(fields[fields.index("vb") + 1])
    raise AssertionError("the testbench printed no final voltages")


def pumped(model, name, alpha, force_at_us, force_ns):
    output = model.run("model_tb", name, PLAN,
                       [f"alpha={alpha}", "va0=1.0", "vb0=1.0", f"force_at_us={force_at_us}",
                        f"force_ns={force_ns}", "stop_us=3", "ref_delay_ns=5"])
    return final_voltages(output)


# FILTER

def test_with_alpha_zero_the_filter_integrates_over_all_four_capacitors(model):
    va, vb = pumped(model, "integrate_alpha0", 0, 0.1, 80)
    expected = 1.0 + IP1 * 80e-9 / TOTAL_C
    assert va == pytest.approx(expected, abs=20e-6)
    assert vb == pytest.approx(expected, abs=20e-6)


def test_cp2_takes_alpha_of_the_charge_back(model):
    va, vb = pumped(model, "integrate_alpha13", 13, 0.1, 80)
    expected = 1.0 + (1 - 13 / 16) * IP1 * 80e-9 / TOTAL_C
    assert va == pytest.approx(expected, abs=20e-6)
    assert vb == pytest.approx(expected, abs=20e-6)


def test_a_pulse_across_the_swap_keeps_its_charge(model):
    # The reference falls at 15 ns and the sampling capacitors swap 0.3 ns later, inside the pulse.
    inside = pumped(model, "split_pulse", 0, 0.011, 8)
    apart = pumped(model, "whole_pulse", 0, 0.020, 8)
    expected = 1.0 + IP1 * 8e-9 / TOTAL_C
    for volts in inside + apart:
        assert volts == pytest.approx(expected, abs=5e-6)


# LOOP

def test_lock_from_a_near_start_settles_at_the_static_offset(model):
    times, errors = model_run.phase_step(PLAN, 4, 24, 12, 0.5e-9, 300, model=model, name="phase_step")
    # 0.5 ns later reference edges give a divided edge 0.5 ns early before the loop acts
    assert errors[0] == pytest.approx(-0.5e-9 + errors[-1], abs=5e-12)
    # fixed charge of -0.4 fC a cycle on (1 - alpha) Ip1 leaves the divided edge late
    assert errors[-1] == pytest.approx(0.4e-15 / ((1 - 13 / 16) * IP1), rel=0.05)
    assert model_run.lock_time(times, errors, model_run.PERIOD / 12) < 3e-6


def test_the_pumps_fitted_charges_follow_the_code(model, tmp_path):
    # -0.4 fC of fixed charge and 6 uA of excess on CP1 up, both fitted at ip 24, hold the loop
    # 0.4 fC / (6.75 + 6 uA) = 31.4 ps late at ip 24 and, scaled with the current, at ip 12 too
    excess = edited(tmp_path, "excess.txt",
                    lambda lines: [line.replace("cp1_pulse_up_a 0", "cp1_pulse_up_a 6e-6") for line in lines])
    for ip in (24, 12):
        edges = model_run.locked_run(model, excess, 4, ip, 12, f"scaled_ip{ip}", 500)
        _, errors = model_run.errors_from(edges, edges["r"][0], 500)
        assert np.mean(errors[-20:]) == pytest.approx(0.4e-15 / ((1 - 13 / 16) * IP1 + 6e-6), rel=0.05)


def with_table(tmp_path, rows):
    return edited(tmp_path, "table.txt", lambda lines: lines + rows)


def test_a_charge_table_replaces_the_fixed_charge(model, tmp_path):
    # CP1's extra charge -0.1 fC + 3 uA x error settles the loop where
    # 6.75 uA x error = 0.1 fC - 3 uA x error, 10.3 ps late, at ip 24 and scaled at ip 12
    table = with_table(tmp_path, ["charge_error_grid_s -100e-12 100e-12", "cp1_extra_c -0.4e-15 0.2e-15",
                                  "cp2_extra_c 0 0"])
    for ip in (24, 12):
        edges = model_run.locked_run(model, table, 4, ip, 12, f"table_ip{ip}", 500)
        _, errors = model_run.errors_from(edges, edges["r"][0], 500)
        assert np.mean(errors[-20:]) == pytest.approx(0.1e-15 / ((1 - 13 / 16) * IP1 + 3e-6), rel=0.05)


def test_a_charge_table_is_held_beyond_its_ends(model, tmp_path):
    # the same extra charge at every error acts as a fixed charge: 0.4 fC on 6.75 uA is 59.3 ps
    table = with_table(tmp_path, ["charge_error_grid_s -10e-12 0 10e-12", "cp1_extra_c -0.4e-15 -0.4e-15 -0.4e-15",
                                  "cp2_extra_c 0 0 0"])
    edges = model_run.locked_run(model, table, 4, 24, 12, "table_held", 500)
    _, errors = model_run.errors_from(edges, edges["r"][0], 500)
    assert np.mean(errors[-20:]) == pytest.approx(0.4e-15 / ((1 - 13 / 16) * IP1), rel=0.05)


@pytest.mark.parametrize("rows, message", [
    (["charge_error_grid_s -1e-10 1e-10", "cp1_extra_c 0 0"], "come together"),
    (["charge_error_grid_s 1e-10 -1e-10", "cp1_extra_c 0 0", "cp2_extra_c 0 0"], "must rise"),
    (["charge_error_grid_s -1e-10 0 1e-10", "cp1_extra_c 0 0", "cp2_extra_c 0 0 0"], "cp1_extra_c needs"),
])
def test_a_bad_charge_table_fails(model, tmp_path, rows, message):
    with pytest.raises(ModelError, match=message):
        run_with(model, with_table(tmp_path, rows))


@pytest.mark.parametrize("band, n", [(4, 10), (2, 14)])
def test_a_run_started_in_lock_divides_by_its_own_n_from_the_first_edge(model, band, n):
    # the testbench sets s after time 0; two divisions at the default N = 12 would put the
    # first divided edges about 2.9 and 5.7 ns off at N = 14 and the other way at N = 10
    edges = model_run.locked_run(model, PLAN, band, 24, n, f"start_n{n}", 10)
    _, errors = model_run.errors_from(edges, edges["r"][0], 10)
    assert abs(errors[0]) < 1e-12
    assert np.max(np.abs(errors)) < 20e-12


def bandwidth_of(model, name, band, ip, n, arguments=()):
    response = step(model, name, band, ip, n, arguments)
    return model_run.bandwidth(response)[0]


def step(model, name, band, ip, n, arguments):
    params = model_run.read_params(PLAN)
    at = model_run.step_time(params, n)
    runs = []
    for tag, extra in (("still", []), ("step", [f"step_at_us={(at - 5e-9) * 1e6:.6f}", "step_ps=20"])):
        runs.append(model_run.locked_run(model, PLAN, band, ip, n, f"{name}_{tag}", 600,
                                         list(arguments) + extra))
    reference, _ = model_run.errors_from(runs[0], at, 600)
    response = []
    for edge in reference:
        before = runs[0]["d"][np.argmin(np.abs(runs[0]["d"] - edge))]
        after = runs[1]["d"][np.argmin(np.abs(runs[1]["d"] - edge))]
        response.append((after - before) / 20e-12)
    return np.array(response)


@pytest.fixture(scope="module")
def base_bandwidth(model):
    return bandwidth_of(model, "bw_base", 4, 24, 12)


def test_bandwidth_of_the_plan_loop(base_bandwidth):
    # per-cycle equations of the plan: 2.09 MHz at Ip1 = 35 uA, 0.8 GHz/V, N = 12
    assert 1.8e6 < base_bandwidth < 2.3e6


def test_doubling_ip1_about_doubles_the_bandwidth(model, base_bandwidth):
    # the plan's per-cycle figures move the bandwidth nearly in proportion to the loop gain
    ratio = bandwidth_of(model, "bw_double", 4, 48, 12) / base_bandwidth
    assert 1.75 < ratio < 2.35


def test_bandwidth_follows_the_product_of_ip1_and_kvco(model, base_bandwidth):
    swapped = bandwidth_of(model, "bw_product", 4, 24, 12, ["ip_scale=0.5", "kvco_scale=2"])
    assert swapped == pytest.approx(base_bandwidth, rel=0.02)


def test_bandwidth_follows_ip1_over_n(model, base_bandwidth):
    # band 4 has the same gain at 500 and 600 MHz in the nominal table, so ip 20 at N = 10
    # gives the loop gain of ip 24 at N = 12
    assert bandwidth_of(model, "bw_n10", 4, 20, 10) == pytest.approx(base_bandwidth, rel=0.03)
    assert bandwidth_of(model, "bw_n10_same_ip", 4, 24, 10) > 1.1 * base_bandwidth


# PARAMETER FILES

def edited(tmp_path, name, change):
    lines = open(PLAN).read().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def run_with(model, path):
    return model.run("model_tb", "params_check", path, ["band=4", "stop_us=0.1"])


def test_the_nominal_file_runs(model):
    run_with(model, PLAN)


def test_a_missing_file_fails(model, tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        run_with(model, str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("name, change, message", [
    ("garbled.txt", lambda lines: [line.replace("c1_f 4e-12", "c1_f 4e-12x") for line in lines], "not a number"),
    ("incomplete.txt", lambda lines: [line for line in lines if not line.startswith("c2_f")], "c2_f is missing"),
    ("unknown.txt", lambda lines: lines + ["c3_f 1e-12"], "unknown parameter c3_f"),
    ("twice.txt", lambda lines: lines + ["c1_f 4e-12"], "given twice"),
    ("short_row.txt", lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("ring_band3_hz") else line
                                     for line in lines], "ring_band3_hz needs"),
    ("negative.txt", lambda lines: [line.replace("cs1_f 3e-12", "cs1_f -3e-12") for line in lines], "positive"),
    ("empty_value.txt", lambda lines: [line.replace("ldo_pole_hz 30e6", "ldo_pole_hz") for line in lines],
     "needs 1 values"),
])
def test_a_bad_file_fails(model, tmp_path, name, change, message):
    with pytest.raises(ModelError, match=message):
        run_with(model, edited(tmp_path, name, change))


def test_read_params_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("c1_f 4e-12\nc2_f twenty\n")
    with pytest.raises(ModelError):
        model_run.read_params(str(path))


# MEASUREMENTS

def first_order_response(pole, cycles=400):
    return np.array([1 - pole ** m for m in range(cycles)])


def test_bandwidth_of_a_first_order_loop():
    pole = 0.7
    cosine = (1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole)
    expected = math.acos(cosine) / (2 * math.pi * model_run.PERIOD)
    width, peak = model_run.bandwidth(first_order_response(pole))
    assert width == pytest.approx(expected, rel=0.005)
    assert peak == pytest.approx(0.0, abs=0.01)


def test_peaking_of_a_second_order_loop():
    # y[k] = 2 r cos(w) y[k-1] - r^2 y[k-2] + g x[k-1], unit gain at DC
    r, w = 0.9, 0.3
    a1, a2 = 2 * r * math.cos(w), -r * r
    g = 1 - a1 - a2
    y = [0.0, 0.0]
    for _ in range(600):
        y.append(a1 * y[-1] + a2 * y[-2] + g)
    frequencies = np.logspace(4, math.log10(25e6), 20000)
    z = np.exp(2j * math.pi * frequencies * model_run.PERIOD)
    exact = 20 * np.log10(np.abs(g / (z - a1 - a2 / z)))
    width, peak = model_run.bandwidth(np.array(y[2:]))
    assert peak == pytest.approx(exact.max(), abs=0.02)
    assert width == pytest.approx(frequencies[np.nonzero(exact < -3)[0][0]], rel=0.01)


def test_an_unsettled_response_fails():
    with pytest.raises(ModelError, match="settled"):
        model_run.bandwidth(first_order_response(0.995))


def test_time_interval_error_of_a_modulated_clock():
    period = 1 / 700e6
    count = np.arange(7000)
    edges = count * period + 20e-12 * np.sin(2 * math.pi * 1e6 * count * period)
    assert model_run.time_interval_error(edges, period) == pytest.approx(40e-12, rel=0.001, abs=0)


def test_time_interval_error_fails_on_a_missing_edge():
    period = 1 / 700e6
    edges = np.delete(np.arange(100) * period, 50)
    with pytest.raises(ModelError):
        model_run.time_interval_error(edges, period)


# AGREEMENT

PARAMS = {"c1_f": 4e-12, "c2_f": 20e-12, "cs1_f": 3e-12, "cs2_f": 3e-12}
GAIN = 36e-6 * 0.8e9


def response(gain, cycles=300, n_from=12, n_to=12, initial=-0.5e-9):
    errors = model_run.per_cycle_response(PARAMS, gain, initial, cycles, n_from, n_to, 13 / 16)
    return np.arange(cycles) * model_run.PERIOD, errors


def agree(model_gain, transistor_gain, **kind):
    times, model_errors = response(model_gain, **kind)
    _, transistor_errors = response(transistor_gain, **kind)
    n_from, n_to = kind.get("n_from", 12), kind.get("n_to", 12)
    return model_run.agreement(PARAMS, times, model_errors, times, transistor_errors, n_from, n_to,
                               13 / 16, GAIN)


def test_first_cycles_of_the_per_cycle_equations_by_hand():
    # C1 4 pF, C2 20 pF, Cs1 2 pF, Cs2 3 pF, Ip1 Kvco = 36 uA x 0.8 GHz/V = 28800 A Hz/V,
    # alpha 13/16, N = 12 (600 MHz), first error 100 ps; Cs2 sits on B in the first cycle.
    #   B pumped:  28800 x 100 ps / (4 + 3) pF                  = +411428.6 Hz
    #   A pumped:  -13/16 x 28800 x 100 ps / (20 + 2) pF         = -106363.6 Hz
    #   swap, A:   (20 x -106363.6 + 3 x 411428.6) / (20 + 3)    =  -38825.5 Hz
    #   swap, B:   (4 x 411428.6 + 2 x -106363.6) / (4 + 2)      = +238831.2 Hz
    #   ring:      600 MHz + (411428.6 + 238831.2) / 2           = 600.3251299 MHz
    #   error:     100 ps + 12 / 600.3251299 MHz - 20 ns         = 89.1682 ps
    # In the second cycle Cs1 sits on B:
    #   B pumped:  238831.2 + 28800 x 89.1682 ps / (4 + 2) pF    = +666838.6 Hz
    #   A pumped:  -38825.5 - 13/16 x 28800 x 89.1682 ps / 23 pF = -129544.5 Hz
    #   swap, B:   (4 x 666838.6 + 3 x -129544.5) / (4 + 3)      = +325531.5 Hz
    #   ring:      600 MHz + (666838.6 + 325531.5) / 2           = 600.4961851 MHz
    #   error:     89.1682 ps + 12 / 600.4961851 MHz - 20 ns     = 72.6424 ps
    params = {"c1_f": 4e-12, "c2_f": 20e-12, "cs1_f": 2e-12, "cs2_f": 3e-12}
    errors = model_run.per_cycle_response(params, GAIN, 100e-12, 3, 12, 12, 13 / 16)
    assert errors == pytest.approx([100e-12, 89.1682e-12, 72.6424e-12], abs=0.0002e-12)


def test_first_cycle_of_an_n_step_by_hand():
    # no error and no charge at first: the ring runs at N_from x 50 MHz for N_to cycles,
    # 13 / 600 MHz - 20 ns = +1.66667 ns from 12 to 13 and 12 / 650 MHz - 20 ns = -1.53846 ns back
    up = model_run.per_cycle_response(PARAMS, GAIN, 0.0, 2, 12, 13, 13 / 16)
    down = model_run.per_cycle_response(PARAMS, GAIN, 0.0, 2, 13, 12, 13 / 16)
    assert up == pytest.approx([0.0, 1.66667e-9], abs=0.01e-12)
    assert down == pytest.approx([0.0, -1.53846e-9], abs=0.01e-12)


def test_per_cycle_response_settles_from_a_phase_step():
    _, errors = response(GAIN)
    assert abs(errors[-1]) < 1e-14
    assert abs(errors[0]) == pytest.approx(0.5e-9)


def test_equal_responses_agree():
    parts = agree(GAIN, GAIN)
    assert parts["agree_pct"] < 0.5


def test_a_gain_30_pct_off_fails_the_20_pct_limit_in_both_orders():
    assert agree(1.3 * GAIN, GAIN)["gain_pct"] == pytest.approx(30, abs=1)
    assert agree(1.3 * GAIN, GAIN)["agree_pct"] > 20
    assert agree(GAIN, 1.3 * GAIN)["agree_pct"] > 20


def test_a_gain_10_pct_off_reads_10_pct():
    assert agree(1.1 * GAIN, GAIN)["gain_pct"] == pytest.approx(10, abs=1)


def test_a_frequency_step_gain_error_is_found():
    parts = agree(0.7 * GAIN, GAIN, n_to=13, initial=0.0)
    assert parts["gain_pct"] == pytest.approx(30, abs=1.5)
    assert parts["agree_pct"] > 20


def test_agreement_times_each_lock_from_its_own_step_at_1_pct_of_the_output_period():
    # One response with 30 ps added 119 cycles on, against the same response clean. At N = 12
    # the tolerance is 16.67 ps, so they lock after 120 and 58 cycles. The model's run starts
    # at 2 us and the transistors' at 1 us, and each lock is timed from its own first edge.
    # 1 % of the reference period, or twice the tolerance, would not see the 30 ps.
    _, clean = response(GAIN)
    bumped = clean.copy()
    bumped[119] += 30e-12
    cycles = np.arange(clean.size) * model_run.PERIOD
    parts = model_run.agreement(PARAMS, 2e-6 + cycles, bumped, 1e-6 + cycles, clean, 12, 12, 13 / 16, GAIN)
    assert parts["lock_pct"] == pytest.approx(100 * (120 - 58) / 58, abs=0.01)
    assert parts["agree_pct"] == pytest.approx(parts["lock_pct"], abs=1e-9)
    assert parts["gain_pct"] < 1 and parts["rms_pct"] < 1
    parts = model_run.agreement(PARAMS, 2e-6 + cycles, clean, 1e-6 + cycles, bumped, 12, 12, 13 / 16, GAIN)
    assert parts["lock_pct"] == pytest.approx(100 * (120 - 58) / 120, abs=0.01)


def test_agreement_of_an_n_step_takes_the_tolerance_after_the_step():
    # From N = 12 to 13 the tolerance is 1 % of the period at 650 MHz, 15.38 ps. 16 ps added
    # 249 cycles on moves that response's lock from 153 cycles to 250: 100 x 97 / 153 = 63.40 %.
    # At 600 MHz (16.67 ps) both would lock after 151 cycles.
    _, clean = response(GAIN, n_to=13, initial=0.0)
    bumped = clean.copy()
    bumped[249] += 16e-12
    cycles = np.arange(clean.size) * model_run.PERIOD
    parts = model_run.agreement(PARAMS, 2e-6 + cycles, bumped, 1e-6 + cycles, clean, 12, 13, 13 / 16, GAIN)
    assert parts["lock_pct"] == pytest.approx(100 * 97 / 153, abs=0.01)


def test_agreement_takes_the_largest_part():
    parts = agree(0.7 * GAIN, GAIN)
    assert parts["gain_pct"] == pytest.approx(30, abs=1)
    assert parts["lock_pct"] < parts["gain_pct"] and parts["rms_pct"] < parts["gain_pct"]
    assert parts["agree_pct"] == pytest.approx(parts["gain_pct"], abs=1e-9)


def test_agreement_needs_enough_cycles():
    times, errors = response(GAIN, cycles=20)
    with pytest.raises(ModelError):
        model_run.agreement(PARAMS, times, errors, times, errors, 12, 12, 13 / 16, GAIN)


# PAIRING OF EDGES

def test_errors_past_half_a_period_stay_paired_in_turn():
    reference = np.arange(10) * 20e-9
    error = np.array([0.1, 4, 9, 12, 14, 12, 8, 3, 1, 0.2]) * 1e-9
    edges = {"r": reference, "d": np.concatenate(([-20e-9], reference + error, [200e-9])), "o": np.array([])}
    times, errors = model_run.errors_from(edges, 0.0, 10)
    assert errors == pytest.approx(error)
    assert times == pytest.approx(reference)


def test_a_slipped_cycle_fails():
    reference = np.arange(10) * 20e-9
    divider = np.delete(reference + 1e-9, 5)
    with pytest.raises(model_run.ModelError):
        model_run.errors_from({"r": reference, "d": divider, "o": np.array([])}, 0.0, 10)


# LOCK TIME OF THE MODEL
# Edges every 20 ns from 2 us, where the step acts; final error 5 ps. After a step to
# N = 13 the tolerance is 1 % of 1.5385 ns, 15.38 ps.

def step_errors(cycles=100):
    errors = np.full(cycles, 5e-12)
    errors[:10] += 300e-12
    errors[30] += 20e-12  # outside 15.38 ps, inside twice that and 16.67 ps at N = 12
    errors[45] += 10e-12  # inside 15.38 ps, outside half of it
    return 2e-6 + np.arange(cycles) * model_run.PERIOD, errors


def test_model_lock_time_from_the_first_edge_after_the_step():
    # 31 cycles after the step: 0.62 us (0.2 us with 1 % of the reference period or twice the
    # tolerance, 0.92 us with half, 2.62 us from time zero)
    times, errors = step_errors()
    assert model_run.lock_time(times, errors, model_run.PERIOD / 13) == pytest.approx(0.62e-6, abs=1e-12)


def test_model_lock_time_needs_the_hold_and_clean_errors():
    times, errors = step_errors()
    errors[85] += 50e-12
    with pytest.raises(ModelError):
        model_run.lock_time(times, errors, model_run.PERIOD / 13)
    times, errors = step_errors()
    errors[50] = np.nan
    with pytest.raises(measure.MeasureError):
        model_run.lock_time(times, errors, model_run.PERIOD / 13)


# FIGURES OF THE MODEL BENCH

def test_model_bench_lock_figures_of_the_n_step():
    import model_bench

    # peak error 1.9 ns at the third cycle, whichever its sign; lock 0.62 us after the step
    # at 1 % of the period at N = 13; at N = 12 (16.67 ps) the 20 ps would still count, but 16 ps
    # at cycle 60 would not
    times, errors = step_errors()
    errors[1:4] = [1.2e-9, 1.9e-9, -1.5e-9]
    assert model_bench.lock_figures(times, errors, "") == [
        ("lock_peak_error_ns", pytest.approx(1.9, abs=1e-9)), ("lock_us", pytest.approx(0.62, abs=1e-6))]
    errors[60] += 16e-12
    figures = dict(model_bench.lock_figures(times, -errors, "_clamped"))
    assert figures["lock_peak_error_clamped_ns"] == pytest.approx(1.9, abs=1e-9)
    assert figures["lock_clamped_us"] == pytest.approx(1.22, abs=1e-6)


def test_model_bench_parameter_figures_in_their_units():
    import model_bench

    params = {"alpha_error": 0.02, "ip1_step_a": 1.52e-6, "c1_f": 4.1e-12, "c2_f": 20.3e-12, "cs1_f": 3.05e-12,
              "cs2_f": 3.15e-12, "ldo_psrr_hz": [1e6, 5e6, 20e6], "ldo_psrr_db": [55.7, 38.6, 30.7],
              "ldo_pole_hz": 41e6, "ldo_dropout_v": 0.25, "buffer_vdd_s_per_v": -45e-12,
              "ring_vdd_hz_per_v": 120e6, "ring_vdd_slow_hz_per_v": -5.6e6, "ring_gate_pole_hz": 162e3,
              "cp1_fixed_c": -0.4e-15, "cp2_fixed_c": 0.1e-15}
    figures = model_bench.parameter_figures(params)
    # -45 ps/V is -0.045 ps/mV; 13/16 x 1.02 = 0.82875
    expected = [("alpha_ratio", 0.82875, 5), ("ip1_step_ua", 1.52, 4), ("c1_pf", 4.1, 4), ("c2_pf", 20.3, 4),
                ("cs1_pf", 3.05, 4), ("cs2_pf", 3.15, 4), ("ldo_psrr_1mhz_db", 55.7, 3),
                ("ldo_psrr_5mhz_db", 38.6, 3), ("ldo_psrr_20mhz_db", 30.7, 3), ("ldo_pole_mhz", 41.0, 3),
                ("ldo_dropout_v", 0.25, 4), ("buffer_vdd_ps_per_mv", -0.045, 4), ("ring_vdd_mhz_per_v", 120.0, 3),
                ("ring_vdd_slow_mhz_per_v", -5.6, 3), ("ring_gate_pole_khz", 162.0, 2), ("fixed_charge_fc", -0.3, 4)]
    assert [(name, digits) for name, _, digits in figures] == [(name, digits) for name, _, digits in expected]
    for (name, value, _), (_, known, _) in zip(figures, expected):
        assert value == pytest.approx(known, abs=1e-9), name

@pytest.mark.parametrize("jitters, expected", [
    ({10: 56.2e-12, 11: 50.3e-12, 14: 37.4e-12}, (10, 56.2e-12)),
    ({14: 37.4e-12, 11: 50.3e-12, 10: 56.2e-12}, (10, 56.2e-12)),
    ({10: 28.5e-12, 12: 27.2e-12, 14: 30.1e-12}, (14, 30.1e-12)),
    ({14: 30.1e-12, 12: 27.2e-12, 10: 28.5e-12}, (14, 30.1e-12))])
def test_the_supply_figure_is_the_worst_divide_ratio_in_either_order(jitters, expected):
    import model_bench

    n, jitter = model_bench.worst_divider(jitters)
    assert n == expected[0]
    assert jitter == pytest.approx(expected[1], abs=1e-15)


@pytest.mark.parametrize("jitters", [{}, {10: 56e-12, 14: float("nan")}, {10: None, 14: 37e-12}, {12: -1e-12}])
def test_the_worst_divide_ratio_refuses_a_missing_or_bad_figure(jitters):
    import model_bench

    with pytest.raises(ModelError):
        model_bench.worst_divider(jitters)


def ripple_params(tmp_path, name, fast, slow, pole):
    """The plan's file with the ripple reaching the ring only through its two supply terms."""
    changes = {"ring_vdd_hz_per_v": fast, "ring_vdd_slow_hz_per_v": slow, "ring_gate_pole_hz": pole,
               "ldo_psrr_db": "300 300 300", "buffer_vdd_s_per_v": 0}

    def change(lines):
        return [f"{line.split()[0]} {changes[line.split()[0]]}" if line.split() and line.split()[0] in changes
                else line for line in lines]
    return edited(tmp_path, name, change)


def ripple_jitter(model, path):
    import model_bench

    return model_bench.supply_jitter(model, path, model_run.read_params(path), 4, 24, 10, 5)


def test_the_gate_rail_term_passes_the_ripple_through_one_pole(model, tmp_path):
    # 5 MHz ripple: -10 MHz/V at once gives 15.8 ps over a floor of 0.8 ps that the plan's file
    # has without ripple. Through a pole at 5 MHz the same sensitivity arrives at 1/sqrt(2),
    # through one at 5 GHz whole, and through one at 5 kHz hardly at all; against an equal
    # term of the other sign at once it cancels.
    floor = ripple_jitter(model, ripple_params(tmp_path, "none.txt", 0, 0, 1e5))
    at_once = ripple_jitter(model, ripple_params(tmp_path, "fast.txt", -10e6, 0, 1e5))
    assert floor < 1.5e-12 and at_once > 10 * floor
    cases = [(5e6, at_once / math.sqrt(2), 0.05 * at_once), (5e9, at_once, 0.01 * at_once),
             (5e3, floor, 0.1e-12)]
    for pole, expected, tolerance in cases:
        jitter = ripple_jitter(model, ripple_params(tmp_path, f"slow_{pole:g}.txt", 0, -10e6, pole))
        assert jitter == pytest.approx(expected, abs=tolerance), pole
    cancelled = ripple_jitter(model, ripple_params(tmp_path, "cancel.txt", -10e6, 10e6, 5e9))
    assert cancelled == pytest.approx(floor, abs=0.1e-12)


def test_a_supply_run_at_n_10_is_judged_against_its_own_period(model):
    # Ripple of 20 mV at 20 MHz on the plan's file: band 4 runs at 500 MHz at N = 10. Judged
    # against the 700 MHz period of N = 14 the edges would not follow one clock and the figure
    # would fail; against their own period they move by some 22 ps.
    import model_bench

    params = model_run.read_params(PLAN)
    jitter = model_bench.supply_jitter(model, PLAN, params, 4, 24, 10, 20)
    assert 5e-12 < jitter < 50e-12


def test_the_fixed_charge_comes_from_the_table_at_zero_error():
    import model_bench

    params = {"cp1_fixed_c": -0.4e-15, "cp2_fixed_c": 0.1e-15}
    assert model_bench.fixed_charge(params) == pytest.approx(-0.3e-15, abs=0.001e-15)
    params.update({"charge_error_grid_s": [-100e-12, 100e-12], "cp1_extra_c": [-0.4e-15, 0.2e-15],
                   "cp2_extra_c": [0.1e-15, 0.3e-15]})
    assert model_bench.fixed_charge(params) == pytest.approx(0.1e-15, abs=0.001e-15)


def test_agreement_takes_the_model_to_its_own_settled_value():
    # The same response, but the model's copy runs 50 cycles longer and creeps by 0.2 ps a cycle
    # from cycle 60 on: against its value at cycle 60 it never holds lock, against its own end
    # it locks later than the transistor run.
    cycles = np.arange(60)
    times = 1e-6 + cycles * model_run.PERIOD
    clean = 400e-12 * 0.8 ** cycles
    longer = np.concatenate((clean, clean[-1] - 0.6e-12 * np.arange(1, 51)))
    model_times = 1e-6 + np.arange(110) * model_run.PERIOD
    parts = model_run.agreement(PARAMS, model_times, longer, times, clean, 12, 12, 13 / 16, GAIN)
    # tolerance 1 % of 1.667 ns: the transistor run locks at cycle 15 (400 ps * 0.8^15 = 14.1 ps),
    # the model 30 ps above its end until it has crept 23 cycles past cycle 59, at cycle 82
    assert parts["lock_pct"] == pytest.approx(100 * (82 - 15) / 15, abs=0.01)
    with pytest.raises(model_run.ModelError):
        model_run.agreement(PARAMS, model_times[:50], longer[:50], times, clean, 12, 12, 13 / 16, GAIN)
