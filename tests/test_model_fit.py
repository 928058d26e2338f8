import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import blocks  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# REGULATOR

def test_pole_of_a_single_pole_follower():
    frequencies = np.logspace(5, 9, 81)
    magnitudes = 0.98 / np.sqrt(1 + (frequencies / 40e6) ** 2)
    assert model_fit.pole_frequency(frequencies, magnitudes) == pytest.approx(40e6, rel=0.01)


def test_a_follower_that_never_falls_fails():
    frequencies = np.logspace(5, 7, 21)
    with pytest.raises(SimulationError):
        model_fit.pole_frequency(frequencies, np.ones(21))


def test_the_static_map_is_read_from_the_rising_ramp():
    # hold at the tap, fall to 0.4 V, rise to 1.8 V from 4 us
    time = np.linspace(0, 18e-6, 1801)
    references = np.interp(time, [0, 1e-6, 3e-6, 4e-6, 18e-6], [1.07, 1.07, 0.4, 0.4, 1.8])
    outputs = np.minimum(references + 0.35, 1.55)
    grid, values = model_fit.ldo_map(time, references, outputs, 4e-6, 1.8, 15)
    assert grid[0] == pytest.approx(0.4) and grid[-1] == pytest.approx(1.8)
    assert grid[1] - grid[0] == pytest.approx(0.1)
    assert values == pytest.approx(list(np.minimum(np.array(grid) + 0.35, 1.55)), abs=1e-6)


def test_a_map_from_a_falling_or_short_ramp_fails():
    time = np.linspace(0, 14e-6, 141)
    references = np.linspace(1.8, 0.4, 141)
    with pytest.raises(SimulationError):
        model_fit.ldo_map(time, references, references + 0.35, 0.0, 1.8)
    references = np.linspace(0.4, 1.5, 141)
    with pytest.raises(SimulationError):
        model_fit.ldo_map(time, references, references + 0.35, 0.0, 1.8)


def ldo_inputs(vdd=1.8):
    """Echoed lines and waveforms of the regulator deck: VREG = 0.35 + 0.7 B up to 0.25 V below
    VDD, a 40 MHz pole, 1 mV more at VREG for 50 mV more supply, and a rejection of 55.7, 38.6
    and 30.7 dB at 1, 5 and 20 MHz with the phases in radians."""
    found = {"vreg_tap": [1.1373], "vreg_supply_up": [1.1383],
             "psrr1": [10 ** (-55.7 / 20), 3.0], "psrr2": [10 ** (-38.6 / 20), -2.5],
             "psrr3": [10 ** (-30.7 / 20), 1.2]}
    time = np.linspace(0, 18e-6, 1801)
    references = np.interp(time, [0, 1e-6, 3e-6, 4e-6, 18e-6], [1.07, 1.07, 0.4, 0.4, vdd])
    columns = {"v(ref)": references, "v(vreg)": np.minimum(0.35 + 0.7 * references, vdd - 0.25)}
    frequency = np.logspace(5, math.log10(500e6), 141)
    magnitude = {"vm(vreg)": 0.5 / np.sqrt(1 + (frequency / 40e6) ** 2)}
    return found, time, columns, frequency, magnitude, vdd


def test_ldo_rejection_is_in_db_of_voltage():
    # 20 log10, so 1.64e-3 of the ripple at VREG reads 55.7 dB (10 log10 would read 27.9)
    figures = model_fit.ldo_figures(*ldo_inputs())
    assert figures["ldo_psrr_hz"] == [1e6, 5e6, 20e6]
    assert figures["ldo_psrr_db"] == pytest.approx([55.7, 38.6, 30.7], abs=1e-9)
    assert figures["ldo_psrr_deg"] == pytest.approx([171.887, -143.239, 68.755], abs=1e-3)


def test_ldo_figures_of_the_map_pole_and_line():
    figures = model_fit.ldo_figures(*ldo_inputs())
    assert figures["ldo_ref_grid_v"][0] == pytest.approx(0.4, abs=1e-9)
    assert figures["ldo_ref_grid_v"][-1] == pytest.approx(1.8, abs=1e-9)
    assert figures["ldo_out_grid_v"][0] == pytest.approx(0.63, abs=1e-6)
    assert figures["ldo_out_grid_v"][-1] == pytest.approx(1.55, abs=1e-6)
    assert figures["ldo_dropout_v"] == pytest.approx(0.25, abs=1e-6)
    assert figures["ldo_pole_hz"] == pytest.approx(40e6, abs=0.4e6)
    assert figures["line_regulation"] == pytest.approx(0.02, abs=1e-9)


def test_ldo_line_regulation_keeps_its_sign():
    found, *rest = ldo_inputs()
    found["vreg_supply_up"] = [1.1368]
    assert model_fit.ldo_figures(found, *rest)["line_regulation"] == pytest.approx(-0.01, abs=1e-9)


@pytest.mark.parametrize("key, value", [("psrr2", None), ("vreg_tap", None), ("psrr3", [0.0, 0.0])])
def test_ldo_figures_refuse_a_missing_line_or_no_ripple(key, value):
    found, *rest = ldo_inputs()
    if value is None:
        del found[key]
    else:
        found[key] = value
    with pytest.raises(SimulationError):
        model_fit.ldo_figures(found, *rest)


# RING AGAINST THE SUPPLY

def test_the_supply_sensitivity_parts_with_their_signs():
    # 600.0 and 599.2 MHz a step of 50 mV up and down within the run, so -8 MHz/V at once;
    # 599.7 and 599.5 MHz from the operating point, so +2 MHz/V in all and +10 MHz/V later
    parts = model_fit.supply_sensitivities(600.0e6 - 0.2e6, 600.0e6 + 0.2e6, 599.7e6, 599.5e6)
    assert parts["ring_vdd_hz_per_v"] == pytest.approx(-4e6, abs=1.0)
    assert parts["ring_vdd_slow_hz_per_v"] == pytest.approx(6e6, abs=1.0)
    parts = model_fit.supply_sensitivities(599.5e6, 599.7e6, 600.2e6, 599.8e6)
    assert parts["ring_vdd_hz_per_v"] == pytest.approx(-2e6, abs=1.0)
    assert parts["ring_vdd_slow_hz_per_v"] == pytest.approx(6e6, abs=1.0)


@pytest.mark.parametrize("pole", [30e3, 160e3, 1e6, 3e6])
def test_the_gate_rail_pole_from_its_response_at_1_mhz(pole):
    ratio = 1e6 / pole
    found = {"rail": [1 / math.sqrt(1 + ratio * ratio), -math.atan(ratio)]}
    assert model_fit.gate_rail_pole(found) == pytest.approx(pole, rel=1e-6)


@pytest.mark.parametrize("found", [{}, {"rail": [0.16]}, {"rail": [0.0, -1.4]}, {"rail": [1.2, -0.1]},
                                   {"rail": [0.16, -0.7]}, {"rail": [0.16, 1.41]}])
def test_a_gate_rail_without_one_pole_fails(found):
    # 0.16 of the supply at 1 MHz is a pole at 162 kHz with -80.8 degrees; -40 degrees, or
    # the right angle with its sign turned, is not one pole
    with pytest.raises(SimulationError):
        model_fit.gate_rail_pole(found)


# LEVEL BUFFER

BUFFER_CASES = [(1.8, 1.1), (1.85, 1.1), (1.75, 1.1), (1.8, 1.15), (1.8, 1.05)]


def buffer_lines(delays_ps):
    """t_in and t_out of each case as the buffer deck echoes them."""
    return {str(index): [5.0e-9 + index * 1e-12, 5.0e-9 + index * 1e-12 + delay * 1e-12]
            for index, delay in enumerate(delays_ps)}


def test_buffer_delay_and_supply_sensitivities_with_their_signs():
    # 100 ps nominal; 98 ps with VDD 50 mV up and 102.5 ps 50 mV down, so -45 ps/V;
    # 101 ps with VREG 50 mV up and 99.4 ps down, so +16 ps/V
    figures = model_fit.buffer_figures(buffer_lines([100, 98, 102.5, 101, 99.4]), BUFFER_CASES)
    assert figures["buffer_delay_s"] == pytest.approx(100e-12, abs=0.01e-12)
    assert figures["buffer_vdd_s_per_v"] == pytest.approx(-45e-12, abs=0.01e-12)
    assert figures["buffer_vreg_s_per_v"] == pytest.approx(16e-12, abs=0.01e-12)


def test_buffer_sensitivities_follow_the_cases_in_both_orders():
    figures = model_fit.buffer_figures(buffer_lines([100, 102.5, 98, 99.4, 101]), BUFFER_CASES)
    assert figures["buffer_vdd_s_per_v"] == pytest.approx(45e-12, abs=0.01e-12)
    assert figures["buffer_vreg_s_per_v"] == pytest.approx(-16e-12, abs=0.01e-12)


def test_buffer_figures_refuse_a_missing_or_garbled_case():
    found = buffer_lines([100, 98, 102.5, 101, 99.4])
    del found["3"]
    with pytest.raises(SimulationError):
        model_fit.buffer_figures(found, BUFFER_CASES)
    found = buffer_lines([100, 98, 102.5, 101, 99.4])
    found["0"] = [5.0e-9]
    with pytest.raises(SimulationError):
        model_fit.buffer_figures(found, BUFFER_CASES)


# RING TABLE

def square_clock(frequency_at, stop, step=1e-12):
    """A 0/1.8 V clock whose phase follows frequency_at(t), sampled every step."""
    time = np.arange(0, stop, step)
    phase = np.cumsum(frequency_at(time)) * step
    return time, np.where((phase % 1.0) < 0.5, 1.8, 0.0)


def test_periods_along_a_ramp_give_the_tuning_curve():
    # 2 GHz/V about 600 MHz at 1.2 V, VREG from 1.1 to 1.3 V over 3 to 27 ns
    def vreg_at(t):
        return np.interp(t, [3e-9, 27e-9], [1.1, 1.3])

    time, clock = square_clock(lambda t: 600e6 + 2e9 * (vreg_at(t) - 1.2), 27e-9)
    current = 1e-3 + 5e-3 * (vreg_at(time) - 1.1)
    vreg, frequencies, currents = model_fit.ring_periods(time, clock, current, 0.9, 3e-9, vreg_at)
    assert np.all(np.diff(vreg) > 0)
    table = model_fit.on_grid(vreg, frequencies, [1.15, 1.2, 1.25], "test")
    assert table == pytest.approx([500e6, 600e6, 700e6], rel=2e-3)
    assert model_fit.on_grid(vreg, currents, [1.15, 1.25], "test") == pytest.approx([1.25e-3, 1.75e-3], rel=0.01)


def test_a_table_end_within_one_period_is_extrapolated_along_the_curve():
    vreg = np.linspace(1.12, 1.28, 17)
    values = 600e6 + 2e9 * (vreg - 1.2)
    table = model_fit.on_grid(vreg, values, [1.115, 1.2, 1.285], "test")
    assert table == pytest.approx([430e6, 600e6, 770e6])


def test_a_ramp_short_of_the_table_fails():
    vreg = np.linspace(1.12, 1.28, 20)
    with pytest.raises(SimulationError):
        model_fit.on_grid(vreg, vreg * 1e9, [1.1, 1.2, 1.3], "test")
    with pytest.raises(SimulationError):
        model_fit.on_grid(vreg[::-1], vreg * 1e9, [1.15, 1.2], "test")


def test_a_ring_that_stops_fails():
    time = np.arange(0, 20e-9, 1e-12)
    clock = np.where(time < 4e-9, 1.8, 0.0)
    with pytest.raises(SimulationError):
        model_fit.ring_periods(time, clock, np.ones_like(time), 0.9, 3e-9, lambda t: t)


# PUMPS

def pump_lines(up, down, step, offset, up2, down2, voltages=3):
    """Currents as the pump deck prints them: i(vout) for CP1 and i(va) for CP2."""
    found = {}
    for code in model_fit.IP_CODES:
        ip = code * step + offset
        for index in range(voltages if code == model_fit.IP_NOMINAL else 1):
            index = index if code == model_fit.IP_NOMINAL else 1
            scale = 1 + 0.01 * (index - 1)
            found[f"up_{code}_{index}"] = [ip * up * scale, -up2]
            found[f"dn_{code}_{index}"] = [-ip * down * scale, down2]
    return found


def test_pump_currents_give_the_step_offset_mismatch_and_alpha():
    step, offset = 1.5e-6, 0.4e-6
    ip = 24 * step + offset
    found = pump_lines(1.01, 0.99, step, offset, model_fit.ALPHA_RATIO * ip * 1.03, model_fit.ALPHA_RATIO * ip * 1.01)
    figures = model_fit.pump_figures(found, [0.9, 1.07, 1.2])
    assert figures["ip1_step_a"] == pytest.approx(step, rel=1e-6)
    assert figures["ip1_offset_a"] == pytest.approx(offset, rel=1e-6)
    assert figures["pump_mismatch"] == pytest.approx([0.02] * 3, rel=1e-6)
    assert figures["alpha_error"] == pytest.approx(0.02, rel=1e-6)


def test_swapped_up_and_down_flip_the_mismatch():
    found = pump_lines(0.99, 1.01, 1.5e-6, 0.0, 29e-6, 29e-6)
    assert model_fit.pump_figures(found, [0.9, 1.07, 1.2])["pump_mismatch"][1] == pytest.approx(-0.02)


def test_a_pump_that_gives_no_current_fails():
    found = pump_lines(1.0, 1.0, 1.5e-6, 0.0, 29e-6, 29e-6)
    found["up_24_0"] = [-1e-6, 0.0]
    with pytest.raises(SimulationError):
        model_fit.pump_figures(found, [0.9, 1.07, 1.2])
    del found["up_24_0"]
    with pytest.raises(SimulationError):
        model_fit.pump_figures(found, [0.9, 1.07, 1.2])


def test_pump_mismatch_at_each_voltage_in_order():
    # CP1 at code 24 (36.4 uA): 1.5 % more up than down at the first voltage, equal at the
    # second, 1 % less at the third; CP2 4 % above alpha up and exact down
    ip = 24 * 1.5e-6 + 0.4e-6
    found = {}
    for index, skew in enumerate((0.015, 0.0, -0.01)):
        found[f"up_24_{index}"] = [ip * (1 + skew), -model_fit.ALPHA_RATIO * ip * 1.04]
        found[f"dn_24_{index}"] = [-ip * (1 - skew), model_fit.ALPHA_RATIO * ip]
    for code in (12, 63):
        found[f"up_{code}_1"] = [code * 1.5e-6 + 0.4e-6, 0.0]
        found[f"dn_{code}_1"] = [-(code * 1.5e-6 + 0.4e-6), 0.0]
    figures = model_fit.pump_figures(found, [0.95, 1.07, 1.21])
    assert figures["pump_mismatch"] == pytest.approx([0.03, 0.0, -0.02], abs=1e-9)
    assert figures["pump_grid_v"] == [0.95, 1.07, 1.21]
    assert figures["ip1_step_a"] == pytest.approx(1.5e-6, abs=1e-12)
    assert figures["ip1_offset_a"] == pytest.approx(0.4e-6, abs=1e-12)
    assert figures["alpha_error"] == pytest.approx(0.02, abs=1e-9)


# CAPACITANCE

def cap_found(whole_a, whole_b, phase1=1.8, phase2=0.0):
    omega = 2 * math.pi * model_fit.CAP_HZ
    return {"phases": [phase1, phase2], "a": [-omega * whole_a], "b": [-omega * whole_b]}


def test_capacitance_books_the_sampling_node_apart():
    moving = {1: 3.05e-12, 2: 3.2e-12}
    caps = model_fit.cap_figures(cap_found(23.1e-12, 7.4e-12), moving, 1.8)
    # phase 1 high: Cs1 on A, Cs2 on B
    assert caps["c2_f"] == pytest.approx(20.05e-12, abs=1e-16)
    assert caps["c1_f"] == pytest.approx(4.2e-12, abs=1e-16)
    assert caps["cs1_f"] == pytest.approx(3.05e-12, abs=1e-16)
    assert caps["cs2_f"] == pytest.approx(3.2e-12, abs=1e-16)
    caps = model_fit.cap_figures(cap_found(23.1e-12, 7.4e-12, 0.0, 1.8), moving, 1.8)
    assert caps["c2_f"] == pytest.approx(19.9e-12, abs=1e-16)
    assert caps["c1_f"] == pytest.approx(4.35e-12, abs=1e-16)


@pytest.mark.parametrize("found", [
    {"a": [-1e-6], "b": [-1e-6]},
    dict(cap_found(23e-12, 7e-12), phases=[1.8, 1.8]),
    dict(cap_found(23e-12, 7e-12), phases=[0.0, 0.0]),
    dict(cap_found(23e-12, 7e-12), b=[]),
    cap_found(2e-12, 7e-12),
])
def test_capacitance_refuses_a_bad_reading(found):
    with pytest.raises(SimulationError):
        model_fit.cap_figures(found, {1: 3e-12, 2: 3e-12}, 1.8)


def swap_run(vdd, charges, shares=None, cycles=4, step=10e-12):
    """Reference falling at 11.1 ns + 20 ns k, phase 1 toggling 0.3 ns later, and at each swap
    a decaying holder current carrying the given charge at A and at B (charges(k, arriving)
    returns them), or, with shares, node and capacitor voltages whose difference decays."""
    time = np.arange(0, cycles * 20e-9 + 2e-9, step)
    reference = np.where(((time - 1.1e-9) % 20e-9) < 10e-9, vdd, 0.0)
    reference[time < 1.1e-9] = 0.0
    falls = 11.1e-9 + 20e-9 * np.arange(cycles)
    phase1 = np.zeros_like(time)
    for k, fall in enumerate(falls):
        phase1[time >= fall + 0.3e-9] = vdd if k % 2 == 0 else 0.0
    columns = {"v(ref)": reference, "v(xdelay.p1)": phase1}
    if shares is None:
        current_a = np.zeros_like(time)
        current_b = np.zeros_like(time)
        tau = 1e-9
        for k, fall in enumerate(falls):
            arriving = 1 if k % 2 == 0 else 2
            charge_a, charge_b = charges(k, arriving)
            after = time >= fall + 0.3e-9
            elapsed = np.where(after, time - fall - 0.3e-9, 0.0)
            shape = elapsed / tau ** 2 * np.exp(-elapsed / tau)
            current_a += charge_a * shape
            current_b += charge_b * shape
        columns.update({"i(vhold_a)": current_a, "i(vhold_b)": current_b})
        return time, columns
    tau_a, tau_b = shares
    a = np.full_like(time, 1.05)
    b = np.full_like(time, 0.95)
    cs = {1: np.full_like(time, 1.05), 2: np.full_like(time, 0.95)}
    for k, fall in enumerate(falls):
        arriving = 1 if k % 2 == 0 else 2
        after = time >= fall
        cs[arriving][after] = 1.05 - 0.1 * np.exp(-(time[after] - fall) / tau_a)
        cs[3 - arriving][after] = 0.95 + 0.1 * np.exp(-(time[after] - fall) / tau_b)
    columns.update({"v(a)": a, "v(b)": b, "v(xdelay.cs1)": cs[1], "v(xdelay.cs2)": cs[2]})
    return time, columns


def test_moving_capacitance_from_exchanged_holds():
    capacitance = {1: 3.0e-12, 2: 3.3e-12}
    step = 0.1
    switch_a, switch_b = 2e-15, -3e-15

    def up(k, arriving):
        return -capacitance[arriving] * step + switch_a, capacitance[3 - arriving] * step + switch_b

    def down(k, arriving):
        return capacitance[arriving] * step + switch_a, -capacitance[3 - arriving] * step + switch_b

    moving = model_fit.moving_capacitance(swap_run(1.8, up), swap_run(1.8, down), step, 1.8)
    assert moving[1] == pytest.approx(3.0e-12, abs=2e-15)
    assert moving[2] == pytest.approx(3.3e-12, abs=2e-15)
    with pytest.raises(SimulationError):
        model_fit.moving_capacitance(swap_run(1.8, down), swap_run(1.8, up), step, 1.8)


def test_moving_capacitance_needs_both_nodes_to_agree():
    def up(k, arriving):
        return -3e-12 * 0.1, 3.5e-12 * 0.1 if arriving == 2 else 3e-12 * 0.1

    def down(k, arriving):
        return 3e-12 * 0.1, -3.5e-12 * 0.1 if arriving == 2 else -3e-12 * 0.1

    with pytest.raises(SimulationError):
        model_fit.moving_capacitance(swap_run(1.8, up), swap_run(1.8, down), 0.1, 1.8)


def test_share_by_the_next_rising_edge():
    time, columns = swap_run(1.8, None, shares=(2.5e-9, 1.8e-9))
    shares = model_fit.share_figures(time, columns, 1.8)
    # the next rising edge comes 10 ns after each swap: 1 - exp(-10 / 2.5) and 1 - exp(-10 / 1.8)
    assert shares["share_a_pct"] == pytest.approx(100 * (1 - math.exp(-4.0)), abs=0.02)
    assert shares["share_b_pct"] == pytest.approx(100 * (1 - math.exp(-10 / 1.8)), abs=0.02)
    time, columns = swap_run(1.8, None, shares=(1.8e-9, 2.5e-9))
    shares = model_fit.share_figures(time, columns, 1.8)
    assert shares["share_a_pct"] == pytest.approx(100 * (1 - math.exp(-10 / 1.8)), abs=0.02)
    assert shares["share_b_pct"] == pytest.approx(100 * (1 - math.exp(-4.0)), abs=0.02)


def test_share_refuses_a_run_without_swaps():
    time, columns = swap_run(1.8, None, shares=(2.5e-9, 1.8e-9))
    columns["v(xdelay.p1)"] = np.zeros_like(time)
    with pytest.raises(SimulationError):
        model_fit.share_figures(time, columns, 1.8)


# FIXED CHARGE

def held_run(vdd=1.8, up_width=260e-12, down_width=250e-12, pump_a=0.2e-15, pump_b=-0.4e-15,
             swap_a=[0.05e-15, 0.03e-15], swap_b=[-0.02e-15, -0.06e-15], swap_delay=0.4e-9,
             ip1=36e-6, ip2=29e-6, extra_b=(3e-6, 1e-6), extra_a=(0.5e-6, 2e-6), shifts=model_fit.PULSE_SHIFT_NS,
             pfd_gain=1.0, pfd_offset=0.0):
    """Waveforms of the held-node run: square reference, reset pulses, charge pulses in the holders.
    A shifted divided edge lengthens DN when early and UP when late. extra_b and extra_a are each
    pump's excess current (up, down) over its steady current during a net pulse. The divided
    edge at the detector's input leads the net pulse: net = pfd_offset + pfd_gain * error."""
    time = np.arange(0, model_fit.CHARGE_STOP_NS * 1e-9, 1e-12)
    ref, up, down, divided = (np.zeros_like(time) for _ in range(4))
    current_a = np.zeros_like(time)
    current_b = np.zeros_like(time)
    width = 100e-12
    for cycle in range(max(model_fit.PULSE_SHIFT_NS) + 1):
        start = 1.1e-9 + cycle * 20e-9
        shift = shifts.get(cycle, 0.0) * 1e-9
        up_now = up_width + max(shift, 0.0)
        down_now = down_width + max(-shift, 0.0)
        ref[(time > start) & (time < start + 10e-9)] = vdd
        up[(time > start + 0.3e-9) & (time < start + 0.3e-9 + up_now)] = vdd
        down[(time > start + 0.3e-9 + min(shift, 0.0)) & (time < start + 0.3e-9 + down_now + min(shift, 0.0))] = vdd
        net = up_now - down_now
        error = (net - pfd_offset) / pfd_gain
        divided[(time > start + error) & (time < start + error + 10e-9)] = vdd
        pulse = (time >= start + 0.5e-9) & (time < start + 0.5e-9 + width)
        side = 0 if net > 0 else 1
        current_a[pulse] += (pump_a - (ip2 + extra_a[side]) * net) / width
        current_b[pulse] += (pump_b + (ip1 + extra_b[side]) * net) / width
        swap = (time >= start + 10e-9 + swap_delay) & (time < start + 10e-9 + swap_delay + width)
        current_a[swap] += swap_a[cycle % 2] / width
        current_b[swap] += swap_b[cycle % 2] / width
    held = np.where(time > 3e-9, vdd, 0.0)
    late = np.where(time > 36e-9, vdd, 0.0)
    columns = {"v(ref)": ref, "v(div)": divided, "v(up)": up, "v(dn)": down, "i(va)": current_a, "i(vb)": current_b,
               "v(late_t)": late, "v(dn_t)": held}
    return time, columns


def test_charges_gains_widths_and_delays_of_the_held_run():
    ip1, ip2 = 36e-6, 29e-6
    time, columns = held_run()
    figures = model_fit.charge_figures(time, columns, 1.8, ip1, ip2)
    assert figures["pfd_reset_s"] == pytest.approx(255e-12, abs=6e-12)
    assert figures["pfd_dn_timeout_s"] == pytest.approx(33e-9, abs=0.1e-9)
    assert figures["cp1_fixed_c"] == pytest.approx(-0.4e-15, abs=0.05e-15)
    assert figures["cp2_fixed_c"] == pytest.approx(0.2e-15, abs=0.05e-15)
    assert figures["cp1_pulse_up_a"] == pytest.approx(3e-6, abs=0.2e-6)
    assert figures["cp1_pulse_dn_a"] == pytest.approx(1e-6, abs=0.2e-6)
    assert figures["cp2_pulse_up_a"] == pytest.approx(0.5e-6, abs=0.2e-6)
    assert figures["cp2_pulse_dn_a"] == pytest.approx(2e-6, abs=0.2e-6)
    assert figures["switch_a_c"] == pytest.approx(0.04e-15, abs=0.005e-15)
    assert figures["switch_b_c"] == pytest.approx(-0.04e-15, abs=0.005e-15)
    assert abs(figures["switch_branch_c"]) == pytest.approx(0.02e-15, abs=0.005e-15)
    assert figures["swap_delay_s"] == pytest.approx(0.4e-9, abs=0.02e-9)


def test_the_pulse_currents_are_not_swapped_between_pumps_or_directions():
    time, columns = held_run(extra_b=(-1e-6, 4e-6), extra_a=(2.5e-6, -0.5e-6))
    figures = model_fit.charge_figures(time, columns, 1.8, 36e-6, 29e-6)
    assert figures["cp1_pulse_up_a"] == pytest.approx(-1e-6, abs=0.2e-6)
    assert figures["cp1_pulse_dn_a"] == pytest.approx(4e-6, abs=0.2e-6)
    assert figures["cp2_pulse_up_a"] == pytest.approx(2.5e-6, abs=0.2e-6)
    assert figures["cp2_pulse_dn_a"] == pytest.approx(-0.5e-6, abs=0.2e-6)


def test_the_charges_are_fitted_against_the_error_at_the_detector_inputs():
    # the net pulse runs 30 ps short of the error and grows 5 % faster, so each current
    # comes out 5 % high and the fixed charge takes 30 ps of the pulse current
    ip1, ip2 = 36e-6, 29e-6
    time, columns = held_run(extra_b=(2e-6, 2e-6), extra_a=(1e-6, 1e-6), pfd_gain=1.05, pfd_offset=-30e-12)
    figures = model_fit.charge_figures(time, columns, 1.8, ip1, ip2)
    for name in ("cp1_pulse_up_a", "cp1_pulse_dn_a"):
        assert figures[name] == pytest.approx(1.05 * (ip1 + 2e-6) - ip1, abs=0.1e-6)
    for name in ("cp2_pulse_up_a", "cp2_pulse_dn_a"):
        assert figures[name] == pytest.approx(1.05 * (ip2 + 1e-6) - ip2, abs=0.1e-6)
    assert figures["cp1_fixed_c"] == pytest.approx(-0.4e-15 - 30e-12 * (ip1 + 2e-6), abs=0.03e-15)
    assert figures["cp2_fixed_c"] == pytest.approx(0.2e-15 + 30e-12 * (ip2 + 1e-6), abs=0.03e-15)


def test_the_charge_table_holds_each_pumps_charge_beyond_its_steady_current():
    # default run: errors of 10 ps unshifted and 10 ps plus each shift, fixed -0.4 and 0.2 fC,
    # excess 3 and 1 uA on CP1 up and down, 0.5 and 2 uA on CP2
    figures = model_fit.charge_figures(*held_run(), 1.8, 36e-6, 29e-6)
    errors = np.array([-490, -140, -40, 10, 60, 110, 160, 510]) * 1e-12
    assert figures["charge_error_grid_s"] == pytest.approx(errors, abs=2e-12)
    extra_b = -0.4e-15 + np.where(errors > 0, 3e-6, 1e-6) * errors
    extra_a = 0.2e-15 - np.where(errors > 0, 0.5e-6, 2e-6) * errors
    # the run's 1 ps grid puts up to 1 ps on each error, which moves a point by 0.04 fC
    assert figures["cp1_extra_c"] == pytest.approx(extra_b, abs=0.05e-15)
    assert figures["cp2_extra_c"] == pytest.approx(extra_a, abs=0.05e-15)


def test_the_fixed_charges_keep_their_signs_and_pumps():
    time, columns = held_run(pump_a=-0.3e-15, pump_b=0.25e-15)
    figures = model_fit.charge_figures(time, columns, 1.8, 36e-6, 29e-6)
    assert figures["cp1_fixed_c"] == pytest.approx(0.25e-15, abs=0.05e-15)
    assert figures["cp2_fixed_c"] == pytest.approx(-0.3e-15, abs=0.05e-15)


PULSE_ERRORS = np.array([-490, -140, -40, 10, 60, 110, 160, 510]) * 1e-12


def comparison_charges(errors, fixed, up, down):
    return fixed + up * np.maximum(errors, 0.0) + down * np.minimum(errors, 0.0)


@pytest.mark.parametrize("fixed", [-0.3e-15, 0.3e-15])
def test_pulse_currents_give_the_fixed_charge_and_each_sides_current(fixed):
    charges = comparison_charges(PULSE_ERRORS, fixed, 40e-6, 35e-6)
    found = model_fit.pulse_currents(PULSE_ERRORS, charges)
    assert found[0] == pytest.approx(fixed, abs=0.001e-15)
    assert found[1:] == pytest.approx((40e-6, 35e-6), abs=1e-12)


def test_pulse_currents_in_any_order_of_the_comparisons():
    order = [5, 0, 7, 2, 6, 1, 4, 3]
    charges = comparison_charges(PULSE_ERRORS, -0.3e-15, 35e-6, 40e-6)
    fixed, up, down = model_fit.pulse_currents(PULSE_ERRORS[order], charges[order])
    assert fixed == pytest.approx(-0.3e-15, abs=0.001e-15)
    assert (up, down) == pytest.approx((35e-6, 40e-6), abs=1e-12)


def test_pulse_currents_need_net_pulses_of_both_signs():
    errors = np.abs(PULSE_ERRORS)
    with pytest.raises(SimulationError):
        model_fit.pulse_currents(errors, comparison_charges(errors, 0.0, 40e-6, 35e-6))
    with pytest.raises(SimulationError):
        model_fit.pulse_currents(PULSE_ERRORS[2:5], comparison_charges(PULSE_ERRORS[2:5], 0.0, 40e-6, 35e-6))


def test_a_charge_table_needs_three_errors_of_both_signs():
    with pytest.raises(SimulationError):
        model_fit.charge_table([10e-12, 10.5e-12, -490e-12, -489e-12], [0.0] * 4, [0.0] * 4)
    with pytest.raises(SimulationError):
        model_fit.charge_table([10e-12, 160e-12, 510e-12], [0.0] * 3, [0.0] * 3)


def test_a_held_run_without_a_divided_edge_near_a_reference_edge_fails():
    time, columns = held_run()
    columns["v(div)"] = np.roll(columns["v(div)"], 10000)
    with pytest.raises(SimulationError, match="no divided edge"):
        model_fit.charge_figures(time, columns, 1.8, 36e-6, 29e-6)


def test_a_held_run_without_net_pulses_fails():
    time, columns = held_run(shifts={})
    with pytest.raises(SimulationError):
        model_fit.charge_figures(time, columns, 1.8, 36e-6, 29e-6)


def test_a_held_run_without_the_time_out_fails():
    time, columns = held_run()
    columns["v(late_t)"] = np.zeros_like(time)
    with pytest.raises(SimulationError):
        model_fit.charge_figures(time, columns, 1.8, 36e-6, 29e-6)


def test_the_divided_clock_is_shifted_in_its_own_cycles():
    points = model_fit.divider_points(1.8, cycles=6, shifts={4: -0.5, 5: 0.5}, start=0.95).split()
    times = [float(text[:-1]) for text in points[0::2]]
    falls = times[1::4]
    assert falls == pytest.approx([0.95, 20.95, 40.95, 60.95, 80.45, 101.45])


# PRESET

def test_gate_resistance_round_trip():
    settle = model_fit.preset_settle(1.075, 8000, 12000, 20e-12, 4.5e-12)
    assert model_fit.fit_gate_ohm(settle, 1.075, 8000, 20e-12, 4.5e-12) == pytest.approx(12000, rel=0.01)


def test_a_preset_faster_than_its_ladder_fails():
    with pytest.raises(SimulationError):
        model_fit.fit_gate_ohm(1e-9, 1.075, 8000, 20e-12, 4.5e-12)


# PARAMETER FILE

def test_written_parameters_read_back(tmp_path):
    params = model_run.read_params(os.path.join(CASES, "model_params_plan.txt"))
    path = tmp_path / "params.txt"
    model_fit.write_params(params, str(path), "round trip")
    again = model_run.read_params(str(path))
    assert again.keys() == params.keys()
    for name, value in params.items():
        assert again[name] == pytest.approx(value, rel=1e-8, abs=0)


def test_write_params_refuses_a_missing_or_nan_value(tmp_path):
    params = model_run.read_params(os.path.join(CASES, "model_params_plan.txt"))
    with pytest.raises(ValueError):
        model_fit.write_params({k: v for k, v in params.items() if k != "c1_f"}, str(tmp_path / "a.txt"))
    params["c1_f"] = float("nan")
    with pytest.raises(ValueError):
        model_fit.write_params(params, str(tmp_path / "b.txt"))


def test_write_params_refuses_half_a_charge_table(tmp_path):
    params = model_run.read_params(os.path.join(CASES, "model_params_plan.txt"))
    params.update({"charge_error_grid_s": [-1e-10, 1e-10], "cp1_extra_c": [0.0, 0.0]})
    with pytest.raises(ValueError, match="charge table"):
        model_fit.write_params(params, str(tmp_path / "half.txt"))


# BLOCK DECKS

def test_block_figures_take_the_last_value_and_refuse_garble():
    output = "ib_cp_ua = 1.0e-05\nib_cp_ua = 10.0\nnoise line\nlate = 3.5e-08 at= 1\n"
    assert blocks.figures(output) == {"ib_cp_ua": 10.0}
    with pytest.raises(SimulationError):
        blocks.figures("power_uw = 1.2.3\n")


class FakeBench:
    header = "/runs/x/header.spice"
    netlist = "/runs/x/cells.spice"


def test_block_deck_points_its_includes_at_the_bench():
    text = blocks.deck_text(FakeBench(), "preset")
    assert ".include /runs/x/header.spice" in text
    assert text.count(".include /runs/x/cells.spice") == 1
    assert "../../circuits" not in text and "corner.spice" not in text.replace("header", "")


# DECK SPLIT

def test_runs_split_into_contiguous_groups_with_their_first_index():
    runs = list("abcdefghijkl")
    groups = model_fit.split_runs(runs, 3)
    assert groups == [(0, list("abcd")), (4, list("efgh")), (8, list("ijkl"))]
    assert model_fit.split_runs(runs[:5], 3) == [(0, list("ab")), (2, list("cd")), (4, list("e"))]
    assert model_fit.split_runs(runs[:2], 3) == [(0, ["a"]), (1, ["b"])]


def test_a_split_into_no_decks_or_of_no_runs_fails():
    with pytest.raises(ValueError):
        model_fit.split_runs(["a"], 0)
    with pytest.raises(ValueError):
        model_fit.split_runs([], 3)
