import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import budget  # noqa: E402
import measure  # noqa: E402

F0 = 700e6


# INTEGRATION AND SHAPING

def first_order(frequencies, corner):
    return 1 / (1 + 1j * frequencies / corner)


def test_white_source_through_a_first_order_transfer():
    grid = budget.frequency_grid()
    corner = 1e6
    time_density = 1e-30
    phase = budget.reference_side(np.full_like(grid, time_density), first_order(grid, corner), F0)
    expected = math.sqrt(time_density * corner * (math.atan(25e6 / corner) - math.atan(10e3 / corner)))
    assert budget.jitter(grid, phase, F0) == pytest.approx(expected, rel=1e-3, abs=1e-18)


def test_first_order_fails_with_the_error_transfer():
    grid = budget.frequency_grid()
    corner = 1e6
    transfer = first_order(grid, corner)
    right = budget.jitter(grid, budget.reference_side(np.full_like(grid, 1e-30), transfer, F0), F0)
    wrong = budget.jitter(grid, budget.reference_side(np.full_like(grid, 1e-30), 1 - transfer, F0), F0)
    assert wrong > 2 * right


def type_two(frequencies, natural, damping=1.0):
    """Closed-loop transfer of a second-order type-2 loop."""
    s = 1j * frequencies / natural
    return (2 * damping * s + 1) / (s ** 2 + 2 * damping * s + 1)


def regulator_jitter(grid, transfer, gain=1.75e9, noise=1e-9):
    density = budget.regulator_phase(np.full_like(grid, noise ** 2), gain, grid)
    return budget.jitter(grid, budget.vco_side(density, transfer), F0)


def test_regulator_white_noise_through_a_type_two_loop():
    # zeta = 1 gives a -3 dB bandwidth of 2.482 fn. Then |1 - H|^2 = f^4 / (f^2 + fn^2)^2, and
    # the phase density K^2 S / f^2 times it integrates as K^2 S f^2 / (f^2 + fn^2)^2: pi / (4 fn)
    # over all f, less f1^3 / (3 fn^4) below f1 and 1 / f2 - 2 fn^2 / (3 f2^3) above f2.
    natural = 2.2e6 / 2.482
    f1, f2 = 10e3, 25e6
    integral = math.pi / (4 * natural) - f1 ** 3 / (3 * natural ** 4) - (1 / f2 - 2 * natural ** 2 / (3 * f2 ** 3))
    expected = math.sqrt(1.75e9 ** 2 * 1e-18 * integral) / (2 * math.pi * F0)
    assert expected == pytest.approx(0.366e-12, abs=0.005e-12)
    grid = budget.frequency_grid()
    assert regulator_jitter(grid, type_two(grid, natural)) == pytest.approx(expected, rel=5e-3, abs=1e-16)


def test_type_two_loop_catches_a_gain_error_and_a_swapped_transfer():
    natural = 2.2e6 / 2.482
    grid = budget.frequency_grid()
    right = regulator_jitter(grid, type_two(grid, natural))
    assert regulator_jitter(grid, type_two(grid, natural), gain=2 * 1.75e9) == pytest.approx(2 * right, rel=1e-9)
    assert regulator_jitter(grid, type_two(grid, natural), noise=2e-9) == pytest.approx(2 * right, rel=1e-9)
    swapped = regulator_jitter(grid, 1 - type_two(grid, natural))
    assert abs(swapped / right - 1) > 0.5


def test_dbc_is_single_sideband():
    assert budget.dbc(2e-10) == pytest.approx(-100.0, abs=1e-9)


def test_spectrum_on_the_grid_is_log_log():
    frequencies = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    density = 1e-12 / frequencies
    grid = budget.frequency_grid()
    assert budget.on_grid(frequencies, density, grid) == pytest.approx(1e-12 / grid, rel=1e-9, abs=1e-30)


# PFD SIDE

def test_gated_white_and_slow_noise():
    on_time = 250e-12
    white = budget.gated_charge_density(1e-23, 0.0, on_time)
    assert white == pytest.approx(1e-23 * on_time * budget.PERIOD, rel=1e-12, abs=1e-48)
    slow = budget.gated_charge_density(0.0, 1e-20, on_time)
    assert slow == pytest.approx(1e-20 * on_time ** 2, rel=1e-12, abs=1e-48)


def test_sampled_charge_is_white_over_half_the_reference():
    # 1 fC rms each comparison spreads 1e-30 C^2 over 25 MHz
    assert budget.sampled_charge_density(1e-30) == pytest.approx(1e-30 / 25e6, rel=1e-12, abs=1e-42)


def per_cycle(ip1=25e-6):
    return budget.PerCycle(4e-12, 20e-12, (3.1e-12, 3.2e-12), 13 / 16, ip1, 1e9, 14, 700e6)


def test_charge_on_either_node_takes_the_net_current_at_low_frequency():
    loop = per_cycle()
    low = np.array([1e3])
    net = (3 / 16) * 25e-6
    assert np.sqrt(loop.referral("b", low)) == pytest.approx([1 / net], rel=0.01)
    assert np.sqrt(loop.referral("a", low)) == pytest.approx([1 / net], rel=0.01)
    assert np.sqrt(per_cycle(50e-6).referral("b", low)) == pytest.approx([0.5 / net], rel=0.01)


def test_charge_on_b_takes_the_whole_pump_current_far_above_the_loop():
    loop = per_cycle()
    assert np.sqrt(loop.referral("b", np.array([25e6]))) == pytest.approx([1 / 25e-6], rel=0.01)


def test_charge_moved_at_a_swap_fades_at_low_frequency():
    loop = per_cycle()
    low, middle = np.sqrt(loop.referral("swap", np.array([1e3, 2e6])))
    assert low < 0.01 * middle
    assert middle == pytest.approx(1 / (13 / 16 * 25e-6), rel=0.5)


def test_per_cycle_refuses_a_missing_capacitor():
    with pytest.raises(budget.BudgetError):
        budget.PerCycle(0.0, 20e-12, (3.1e-12, 3.2e-12), 13 / 16, 25e-6, 1e9, 14, 700e6)


# IMPULSE SENSITIVITY

def synthetic_series(period, shifts, kicks, cycles=60, offsets=(0.1, 0.6, 0.35, 0.85)):
    series = []
    for offset in offsets:
        times = offset * period + np.arange(cycles) * period * (1 + 1e-4 * np.arange(cycles) / cycles)
        for shift, kick in zip(shifts, kicks):
            times = times + shift * (times > kick)
        series.append(times)
    return series


@pytest.mark.parametrize("shifts", [(0.8e-12, -0.5e-12, 0.2e-12), (-0.5e-12, 0.8e-12, -1.1e-12)])
def test_kick_shifts_read_both_signs(shifts):
    period = 1.4e-9
    kicks = np.array([10.3, 20.7, 31.1]) * period
    found, fitted, residual = budget.kick_shifts(synthetic_series(period, shifts, kicks), kicks, period,
                                                 1.5 * period)
    assert found == pytest.approx(np.array(shifts), abs=2e-15)
    assert fitted == pytest.approx(period, rel=2e-4)
    assert residual < 1e-15


def test_kick_phase_is_taken_after_the_last_reference_crossing():
    period = 1e-9
    reference = np.arange(10) * period
    phases = budget.kick_phases(np.array([2.25e-9, 5.9e-9]), reference, period)
    assert phases == pytest.approx([0.25, 0.9], abs=1e-9)


def test_kick_shifts_refuse_a_skipped_cycle():
    period = 1.4e-9
    kicks = np.array([10.3, 20.7]) * period
    series = synthetic_series(period, (1e-12, 1e-12), kicks)
    series[0] = np.delete(series[0], 30)
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(series, kicks, period, 1.5 * period)


def test_kick_shifts_refuse_a_window_without_crossings():
    period = 1.4e-9
    kicks = np.array([10.3, 11.9, 20.7]) * period
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(synthetic_series(period, (1e-12, 1e-12, 1e-12), kicks), kicks, period, 1.5 * period)


def test_periodic_interpolation_wraps_the_cycle():
    phases = np.array([0.1, 0.4, 0.6, 0.9])
    values = np.array([1.0, 2.0, 3.0, 5.0])
    assert budget.periodic_interpolation(phases, values, [0.0, 0.5, 0.95]) == pytest.approx([3.0, 2.5, 4.0])


# NOISE AT THE BIAS POINTS

def test_white_noise_takes_the_mean_of_h_squared_s():
    phases = np.arange(16) / 16
    sensitivity = 1e12 * np.cos(2 * math.pi * phases)
    white = 1e-22 * (1 + 0.5 * np.cos(2 * math.pi * phases))
    frequencies = np.array([1e5, 1e6])
    density = budget.ring_time_density(frequencies, sensitivity, white, np.zeros((16, 2)))
    # mean of cos^2 (1 + cos / 2) is 1/2
    assert density == pytest.approx(1e24 * 1e-22 * 0.5 / (2 * math.pi * frequencies) ** 2, rel=1e-9, abs=1e-40)


def test_flicker_takes_the_square_of_the_mean_of_h_sqrt_s():
    phases = np.arange(16) / 16
    sensitivity = 1e12 * (1 + np.cos(2 * math.pi * phases))
    frequencies = np.array([1e5, 1e6])
    flicker = np.outer(1 + np.cos(2 * math.pi * phases) ** 2, 1e-20 / frequencies)
    density = budget.ring_time_density(frequencies, sensitivity, np.zeros(16), flicker, multiplicity=4)
    mean = np.mean((1 + np.cos(2 * math.pi * phases)) * np.sqrt(1 + np.cos(2 * math.pi * phases) ** 2))
    expected = 4 * 1e24 * mean ** 2 * 1e-20 / frequencies / (2 * math.pi * frequencies) ** 2
    assert density == pytest.approx(expected, rel=1e-9, abs=1e-40)


def test_flicker_cancels_where_h_averages_to_zero():
    phases = np.arange(16) / 16
    sensitivity = 1e12 * np.sin(2 * math.pi * phases)
    flicker = np.full((16, 1), 1e-20)
    density = budget.ring_time_density(np.array([1e5]), sensitivity, np.zeros(16), flicker)
    assert density == pytest.approx([0.0], abs=1e-40)


def test_split_takes_white_at_its_frequency():
    frequencies = np.array([1e4, 1e6, 1e8, 1e9])
    density = 2e-22 + 1e-16 / frequencies
    white, flicker = budget.split_flicker(frequencies, density)
    assert white == pytest.approx(2e-22 + 1e-25, rel=1e-12, abs=1e-30)
    assert flicker[0] == pytest.approx(1e-20 - 1e-25, rel=1e-9, abs=1e-30)


# MISSING OR GARBLED INPUT

def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        budget.read_spectrum(str(tmp_path), "absent.txt")


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "garbled.txt").write_text("frequency onoise_spectrum\n1e4 1e-9\n1e5 nan\n")
    with pytest.raises(measure.MeasureError):
        budget.read_spectrum(str(tmp_path), "garbled.txt")


def test_spectrum_short_of_the_band_fails():
    frequencies = np.array([1e4, 1e5, 1e6, 1e7])
    with pytest.raises(budget.BudgetError):
        budget.on_grid(frequencies, 1e-18 * np.ones(4), budget.frequency_grid())


def test_split_without_a_white_point_fails():
    with pytest.raises(budget.BudgetError):
        budget.split_flicker(np.array([1e4, 1e6]), np.array([1e-20, 1e-22]))


def test_nan_density_fails():
    grid = budget.frequency_grid()
    density = np.full_like(grid, 1e-12)
    density[5] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.integrate(grid, density)


def test_deck_without_a_control_section_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.include circuits/ldo.spice\nvdd vdd 0 1.8\n.end\n")
    with pytest.raises(budget.BudgetError):
        budget.deck_circuit(str(path))


def test_deck_circuit_stops_at_its_options_and_drops_includes(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.include circuits/ldo.spice\nvdd vdd 0 1.8\n.options method=trap\nrlate a 0 1\n")
    assert budget.deck_circuit(str(path)) == "vdd vdd 0 1.8"


def test_missing_deck_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.deck_circuit(str(tmp_path / "absent.sp"))


def test_kick_plan_spreads_each_node_over_the_cycle():
    period = 1e-9
    plan = budget.kick_plan(period)
    for node in (0, 1):
        starts = np.array([start for kicked, charge, start in plan if kicked == node and charge == budget.KICK_CHARGE])
        assert 20 <= starts.size <= 50
        phases = np.sort((starts / period) % 1.0)
        assert np.max(np.diff(np.concatenate((phases, phases[:1] + 1)))) < 0.1
    doubles = [index for index, (_, charge, _) in enumerate(plan) if charge == 2 * budget.KICK_CHARGE]
    assert doubles == [1, 4, 7]


# EDGES

def test_edge_noise_is_charge_over_switching_current():
    # 1e-25 A^2/Hz over 20 ps leaves a charge variance of 1e-36 C^2, which is 10 fs rms at 100 uA
    times = np.array([0.0, 5e-12, 12e-12, 20e-12])
    currents = np.full(3, 100e-6)
    whites = np.full(3, 1e-25)
    variance, flicker = budget.edge_noise(times, currents, whites, np.zeros((3, 2)), rising=True)
    assert math.sqrt(variance) == pytest.approx(10e-15, rel=1e-9, abs=1e-18)
    assert flicker == pytest.approx([0.0, 0.0], abs=1e-40)


def test_edge_noise_scales_with_current_and_noise():
    times = np.array([0.0, 5e-12, 12e-12, 20e-12])
    whites = np.full(3, 1e-22)
    right, _ = budget.edge_noise(times, np.full(3, 100e-6), whites, np.zeros((3, 1)), rising=True)
    doubled, _ = budget.edge_noise(times, np.full(3, 200e-6), whites, np.zeros((3, 1)), rising=True)
    louder, _ = budget.edge_noise(times, np.full(3, 100e-6), 4 * whites, np.zeros((3, 1)), rising=True)
    assert math.sqrt(doubled) == pytest.approx(math.sqrt(right) / 2, rel=1e-9, abs=1e-18)
    assert math.sqrt(louder) == pytest.approx(2 * math.sqrt(right), rel=1e-9, abs=1e-18)


def test_slow_edge_noise_moves_the_crossing_by_its_charge():
    # a steady 1 nA/rtHz over 20 ps at 100 uA moves the crossing by 0.2 fs/rtHz
    times = np.array([0.0, 5e-12, 12e-12, 20e-12])
    flicker = np.full((3, 2), 1e-18) * np.array([1.0, 4.0])
    _, density = budget.edge_noise(times, np.full(3, -100e-6), np.zeros(3), flicker, rising=False)
    assert np.sqrt(density) == pytest.approx([0.2e-15, 0.4e-15], rel=1e-9, abs=1e-20)


def test_edge_noise_weights_the_slow_part_of_the_edge():
    times = np.array([0.0, 10e-12, 20e-12, 30e-12])
    whites = np.full(3, 1e-22)
    slow_first, _ = budget.edge_noise(times, np.array([50e-6, 100e-6, 100e-6]), whites, np.zeros((3, 1)), True)
    slow_last, _ = budget.edge_noise(times, np.array([100e-6, 100e-6, 50e-6]), whites, np.zeros((3, 1)), True)
    # 1/I^2 is 4e8 then 1e8: (4e8 * 15 + 1e8 * 15) ps against (1e8 * 25 + 4e8 * 5) ps
    expected_first = 1e-22 / 2 * (4e8 * 15e-12 + 1e8 * 15e-12)
    expected_last = 1e-22 / 2 * (1e8 * 25e-12 + 4e8 * 5e-12)
    assert slow_first == pytest.approx(expected_first, rel=1e-9, abs=1e-34)
    assert slow_last == pytest.approx(expected_last, rel=1e-9, abs=1e-34)


def test_edge_noise_refuses_a_current_against_the_edge():
    times = np.array([0.0, 5e-12, 12e-12, 20e-12])
    with pytest.raises(budget.BudgetError):
        budget.edge_noise(times, np.full(3, 100e-6), np.full(3, 1e-22), np.zeros((3, 1)), rising=False)


def test_edge_noise_refuses_missing_points():
    with pytest.raises(budget.BudgetError):
        budget.edge_noise(np.array([0.0, 5e-12, 12e-12]), np.full(3, 100e-6), np.full(3, 1e-22),
                          np.zeros((3, 1)), rising=True)


def test_sampled_edges_fold_into_half_the_rate():
    # 1 ps rms on every edge of 50 MHz spreads 1e-24 s^2 over 25 MHz
    assert budget.sampled_time_density(1e-24, 50e6) == pytest.approx(1e-24 / 25e6, rel=1e-12, abs=1e-40)
    with pytest.raises(budget.BudgetError):
        budget.sampled_time_density(-1e-24, 50e6)


def ramp(time, start, width, rising, low=0.0, high=1.8):
    fraction = np.clip((time - start) / width, 0.0, 1.0)
    return low + (high - low) * (fraction if rising else 1 - fraction)


def test_edge_times_read_both_directions():
    time = np.linspace(0, 1e-9, 10001)
    value = ramp(time, 200e-12, 100e-12, True) - ramp(time, 600e-12, 50e-12, True) + 0.0
    fractions = (0.1, 0.2, 0.35, 0.5)
    rising, times = budget.edge_times(time, value, 500e-12, 0.0, 1.8, fractions)
    assert rising
    assert times == pytest.approx([210e-12, 220e-12, 235e-12, 250e-12], abs=0.2e-12)
    rising, times = budget.edge_times(time, value, 1e-9, 0.0, 1.8, fractions)
    assert not rising
    assert times == pytest.approx([605e-12, 610e-12, 617.5e-12, 625e-12], abs=0.2e-12)


def test_edge_times_refuse_a_node_that_never_switched():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(budget.BudgetError):
        budget.edge_times(time, ramp(time, 700e-12, 50e-12, True), 500e-12, 0.0, 1.8)


def test_chain_walks_back_from_its_output():
    time = np.linspace(0, 4e-9, 40001)
    columns = {"a": ramp(time, 1.0e-9, 100e-12, False), "b": ramp(time, 1.1e-9, 60e-12, True),
               "c": ramp(time, 1.2e-9, 80e-12, False)}
    columns["a"] = columns["a"] + ramp(time, 3e-9, 100e-12, True)
    chain = budget.serial_chain(("a", "b", "c"))
    windows = budget.chain_edges(time, columns, chain, "fall", 0.5e-9)
    assert [windows[node][0] for node in ("a", "b", "c")] == [False, True, False]
    assert windows["b"][1][-1] == pytest.approx(1.13e-9, abs=0.5e-12)
    with pytest.raises(budget.BudgetError):
        budget.chain_edges(time, columns, chain, "rise", 0.5e-9)


def test_chain_refuses_a_missing_node():
    time = np.linspace(0, 2e-9, 2001)
    columns = {"a": ramp(time, 1.0e-9, 100e-12, False)}
    with pytest.raises(KeyError):
        budget.chain_edges(time, columns, budget.serial_chain(("a", "b")), "rise", 0.5e-9)


# EDGE DECKS

class Lock:
    n, band, ip, vreg, vb, megahertz = 14, 3, 24, 1.2, 1.0, 700


class Supply:
    vdd = 1.8


def test_edge_decks_place_pll_core_itself():
    with open(os.path.join(os.path.dirname(__file__), "..", "circuits", "pll_core.spice")) as handle:
        core = handle.read()
    circuit, ports = budget.edge_circuit(Supply(), Lock(), "0", held=False)
    for line in ("xpfd ref div_clk force_up up upb dn dnb dn_late vdd vss pfd",
                 "xprescaler ring_clk mc prescaled vdd vss prescaler",
                 "xcounter prescaled s0 s1 s2 mc div_clk vdd vss program_counter"):
        assert line in core and line in circuit
    assert "charge_pump" in circuit and " ldo" not in circuit and "delay_network" not in circuit
    assert ports[-3:] == ["a", "b", "vreg"] and "vfilter_b b 0 1.00000" in circuit
    held, held_ports = budget.edge_circuit(Supply(), Lock(), "0", held=True)
    assert "charge_pump" not in held and " bias" not in held and "vfilter" not in held
    assert held_ports[-1] == "vreg"


def test_core_node_prefixes_inner_nodes_only():
    _, ports = budget.edge_circuit(Supply(), Lock(), "0", held=True)
    assert budget.core_node("div_clk", ports) == "div_clk"
    assert budget.core_node("xpfd.r1", ports) == "xcore.xpfd.r1"
    assert budget.core_node("up", ports) == "xcore.up"


def test_edge_decks_refuse_a_divider_without_a_setting():
    lock = Lock()
    lock.n = 18
    with pytest.raises(budget.BudgetError):
        budget.edge_circuit(Supply(), lock, "0", held=False)
