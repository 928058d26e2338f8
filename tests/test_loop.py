import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import loop  # noqa: E402
import measure  # noqa: E402
from spice import SimulationError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


# REFERENCE

def half_crossings(points, vdd, edge):
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    return measure.crossings(time, value, vdd / 2, edge)


def test_reference_steps_by_exactly_half_a_nanosecond():
    points = loop.reference_pwl(1.8, 5e-9, 6, 3, 0.5e-9)
    rises = half_crossings(points, 1.8, "rise")
    assert rises == pytest.approx([5.1e-9, 25.1e-9, 45.1e-9, 65.6e-9, 85.6e-9, 105.6e-9], abs=1e-15)
    assert np.diff(rises) == pytest.approx([20e-9, 20e-9, 20.5e-9, 20e-9, 20e-9], abs=1e-15)
    assert rises == pytest.approx(loop.reference_edges(5e-9, 6, 3, 0.5e-9), abs=1e-15)


def test_reference_falls_half_a_period_after_each_rise():
    points = loop.reference_pwl(1.8, 5e-9, 4, 2, 0.5e-9)
    rises = half_crossings(points, 1.8, "rise")
    falls = half_crossings(points, 1.8, "fall")
    assert falls - rises == pytest.approx([10e-9] * 4, abs=1e-15)


def test_reference_edges_take_200_ps():
    points = loop.reference_pwl(1.71, 5e-9, 3)
    ramps = [(later[0] - earlier[0], later[1] - earlier[1]) for earlier, later in zip(points, points[1:])
             if later[1] != earlier[1]]
    assert len(ramps) == 6
    assert [duration for duration, _ in ramps] == pytest.approx([200e-12] * 6, abs=1e-18)
    assert [swing for _, swing in ramps] == pytest.approx([1.71, -1.71] * 3)


def test_reference_without_step_is_periodic():
    rises = half_crossings(loop.reference_pwl(1.8, 2e-9, 5), 1.8, "rise")
    assert np.diff(rises) == pytest.approx([20e-9] * 4, abs=1e-15)


@pytest.mark.parametrize("delay, cycles, step_cycle, step", [
    (-1e-9, 5, None, 0.0), (5e-9, 0, None, 0.0), (5e-9, 5, 0, 0.5e-9), (5e-9, 5, 5, 0.5e-9),
    (5e-9, 5, 2, 9.8e-9)])
def test_reference_refuses_a_bad_request(delay, cycles, step_cycle, step):
    with pytest.raises(SimulationError):
        loop.reference_pwl(1.8, delay, cycles, step_cycle, step)


# PFD ERRORS

class Supply:
    vdd = 1.8


def clock_waves(edges, late, stop=200e-9):
    time = np.arange(0, stop, 0.01e-9)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    for edge, lag in zip(edges, late):
        ref[(time >= edge) & (time < edge + 5e-9)] = 1.8
        div[(time >= edge + lag) & (time < edge + lag + 5e-9)] = 1.8
    return time, {"v(ref)": ref, "v(div_clk)": div}


def test_pfd_errors_stay_paired_past_half_a_period():
    edges = 10e-9 + np.arange(9) * 20e-9
    late = np.array([0.05, 5, 11, 13, 9, 4, 1, 0.3, 0.1]) * 1e-9
    reference, _, errors = loop.pfd_errors(Supply(), *clock_waves(edges, late))
    assert reference.size == 9
    assert errors == pytest.approx(late, abs=0.02e-9)


def test_pfd_errors_fail_on_a_lost_divider_edge():
    edges = 10e-9 + np.arange(9) * 20e-9
    time, columns = clock_waves(edges, np.full(9, 0.2e-9))
    columns["v(div_clk)"][(time > 88e-9) & (time < 100e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        loop.pfd_errors(Supply(), time, columns)


# SETTLING CORE

CORE = """.subckt pll_core ref clk0 clk90 div_clk dn_late ip0 band0 s0 en vdd vss
* BIAS
xbias pd ib_cp ib_dn ib_ldo vdd vss bias
xpfd ref div_clk en up upb dn dnb dn_late vdd vss pfd
xldo b vreg ib_ldo pd vdd vss ldo
xclocks vreg band0 clk0 clk90 ring_clk vdd vss pll_clocks
xprescaler ring_clk mc prescaled vdd vss prescaler
xcounter prescaled s0 mc div_clk vdd vss program_counter
cw_up up vss 12f
cw_ring_clk ring_clk vss 8f
cw_div div_clk vss 10f
.ends pll_core
"""


def test_settling_core_drops_the_ring_and_dividers_only():
    text, ports = loop.settling_core(CORE)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "pll_core_settling"]
    kept = [line.split()[0] for line in lines[1:-1]]
    assert kept == ["xbias", "xpfd", "xldo", "cw_up", "cw_div", "xring_model"]
    assert lines[-2] == "xring_model vreg div_clk vdd vss settling_ring"
    assert ports == ["ref", "div_clk", "dn_late", "en", "vdd", "vss"]


def test_settling_core_keeps_the_real_core_wiring():
    with open(os.path.join(ROOT, "circuits", "pll_core.spice")) as handle:
        text, ports = loop.settling_core(handle.read())
    for block in ("xpfd", "xcp1", "xcp2", "xdelay", "xcaps", "xpreset", "xldo", "xbias"):
        assert any(line.startswith(block + " ") for line in text.splitlines())
    for cell in ("pll_clocks", "ring", "level_buffer", "prescaler", "program_counter"):
        assert not any(line.split()[-1] == cell for line in text.splitlines())
    assert "clk0" not in ports and "div_clk" in ports


def test_settling_core_needs_every_stand_in_cell():
    with pytest.raises(SimulationError):
        loop.settling_core(CORE.replace("xcounter prescaled s0 mc div_clk vdd vss program_counter\n", ""))


def test_settling_core_refuses_an_unknown_element():
    with pytest.raises(SimulationError):
        loop.settling_core(CORE.replace("cw_up up vss 12f", "gsense up vss b vss 1m"))


def test_settling_core_refuses_garbled_text():
    with pytest.raises(SimulationError):
        loop.settling_core("xbias pd ib vdd vss bias\n")


def test_core_without_exposes_inner_nets_after_the_pins():
    text, ports = loop.core_without(CORE, ("ldo", "bias"), exposed=("vreg",), name="part")
    kept = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert kept == ["xpfd", "xclocks", "xprescaler", "xcounter", "cw_up", "cw_ring_clk", "cw_div"]
    assert ports == ["ref", "clk0", "clk90", "div_clk", "dn_late", "band0", "s0", "en", "vdd", "vss", "vreg"]
    assert text.splitlines()[0] == ".subckt part " + " ".join(ports)


def test_core_without_drops_a_wire_with_its_blocks():
    text, _ = loop.core_without(CORE, ("pfd",))
    assert "cw_up" not in text and "cw_div" in text


def test_core_without_refuses_a_cell_that_is_not_there():
    with pytest.raises(SimulationError):
        loop.core_without(CORE, ("charge_pump",))


def test_core_without_refuses_to_expose_a_net_that_no_kept_block_uses():
    with pytest.raises(SimulationError):
        loop.core_without(CORE, ("ldo", "pll_clocks"), exposed=("vreg",))


def test_subckt_nets_skips_ports_and_nested_cells():
    text = """.subckt ldo ref vreg vdd vss
xa x ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=1
xb vreg x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ; pass
.subckt inner q r
xq q r n1 n1 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends inner
cw tail vss 10f $ wire
.ends ldo
"""
    assert loop.subckt_nets(text, "ldo") == ["x", "tail"]
    with pytest.raises(SimulationError):
        loop.subckt_nets(text, "ring")


# SETTLING DECK

class Corner:
    corner = "tt"
    vdd = 1.8
    netlist = os.path.join(ROOT, "circuits", "ldo.spice")

    def includes(self):
        return "* models and cells"


STAND_IN = {"band": 2, "filter_lock": 1.0231, "vreg_lock": 1.1771, "centre": 1.1771, "low": 1.1684,
            "high": 1.1858, "frequency_fit": [-2.5e8, 2.0e9, 7.0e8], "current_fit": [4.7e-3, 6.6e-3, 1.74e-3],
            "capacitance": 1.05e-12}


def test_settling_deck_is_filled_in():
    reference = loop.reference_pwl(1.8, 9.93e-9, 4, 2, 0.5e-9)
    deck = loop.settling_deck(Corner(), STAND_IN, 23, 14, 14, 90e-9, reference, 13e-9, 95e-9, "settling.txt",
                              60e-9)
    assert "{" not in deck and "}" not in deck
    commands = [line.strip() for line in deck.splitlines()]
    assert not any(line.startswith("stop ") or line == "resume" for line in commands)
    assert "vratio ratio 0 pwl(0 14 9.000000e-08 14 9.001000e-08 14)" in deck
    assert "xring_model vreg div_clk vdd vss settling_ring" in deck
    assert "meas tran state4 find v(xcore.vreg) at=6.000000e-08" in deck


# PINS

def test_core_nets_put_the_codes_on_the_rails():
    ports = ["ref", "div_clk", "ip0", "ip1", "ip2", "ip3", "ip4", "ip5", "band0", "band1", "band2", "s0", "s1", "s2",
             "alpha0", "alpha1", "alpha2", "alpha3", "en", "pd", "vdd", "vss"]
    nets = dict(zip(ports, loop.core_nets(ports, 5, 24, 14)))
    assert [nets[f"ip{bit}"] for bit in range(6)] == ["0", "0", "0", "vdd", "vdd", "0"]
    assert [nets[f"band{bit}"] for bit in range(3)] == ["vdd", "0", "vdd"]
    assert [nets[f"s{bit}"] for bit in range(3)] == ["0", "0", "vdd"]
    assert [nets[f"alpha{bit}"] for bit in range(4)] == ["vdd", "0", "vdd", "vdd"]
    assert nets["vss"] == "0" and nets["en"] == "en" and nets["pd"] == "0"


def test_core_nets_put_an_exposed_net_on_its_own_name():
    assert loop.core_nets(["ref", "vreg", "vss"], 0, 24, 14, exposed=("vreg",)) == ["ref", "vreg", "0"]
    with pytest.raises(SimulationError):
        loop.core_nets(["ref", "vreg"], 0, 24, 14)


def test_core_nets_refuse_an_unknown_pin():
    with pytest.raises(SimulationError):
        loop.core_nets(["ref", "trim7"], 0, 24, 14)


# EDGE COUNT AND SIGN

REFERENCE = 5.1e-9 + 20e-9 * np.arange(10)


def test_ten_edges_one_a_cycle_pass():
    divider = REFERENCE + np.linspace(80e-12, 20e-12, 10)
    assert loop.check_edges(REFERENCE, divider, 20e-9, 10) == 10


def test_a_slipped_edge_fails():
    divider = np.delete(REFERENCE + 50e-12, 6)
    with pytest.raises(SimulationError):
        loop.check_edges(REFERENCE, divider, 20e-9, 10)


def test_an_extra_edge_fails():
    divider = np.sort(np.append(REFERENCE + 50e-12, REFERENCE[4] + 7e-9))
    with pytest.raises(SimulationError):
        loop.check_edges(REFERENCE, divider, 20e-9, 10)


def test_a_missing_reference_cycle_fails():
    with pytest.raises(SimulationError):
        loop.check_edges(REFERENCE[:9], REFERENCE[:9] + 50e-12, 20e-9, 10)


# Errors after the release: the free ring drifts 30 ps a cycle earlier. With the pumps, the
# divided edge comes 40 ps further forward by the last cycle and B rises 0.3 mV more than in
# the free run, which a lagging divider asks for.
FREE = np.array([160, 130, 100, 70, 40, 10, -20, -50, -80, -110]) * 1e-12
LAGGING = FREE - np.array([0, 3, 7, 11, 16, 21, 26, 31, 35, 40]) * 1e-12


def test_a_lagging_divider_corrected_by_a_rising_b_passes():
    # about a static phase of -100 ps the first nine errors sum to +1110 ps
    seen, phase, b = loop.check_correction(LAGGING, FREE, -100e-12, 0.5e-3, 0.2e-3)
    assert seen == pytest.approx(1110e-12, abs=1e-15)
    assert phase == pytest.approx(-40e-12, abs=1e-15)
    assert b == pytest.approx(0.3e-3, abs=1e-9)


def test_the_summed_error_sets_the_sign_of_the_correction():
    # About a static phase of 60 ps the same errors sum to -330 ps: the divider leads on the
    # whole, and an edge brought forward is the wrong correction. Exchanged, the runs give the
    # right one, 40 ps later and 0.3 mV lower.
    with pytest.raises(SimulationError, match="divided edge"):
        loop.check_correction(LAGGING, FREE, 60e-12, 0.5e-3, 0.2e-3)
    seen, phase, b = loop.check_correction(FREE, LAGGING, 60e-12, 0.2e-3, 0.5e-3)
    assert seen < 0 and phase == pytest.approx(40e-12, abs=1e-15) and b == pytest.approx(-0.3e-3, abs=1e-9)


def test_a_leading_divider_corrected_by_a_falling_b_passes():
    # the errors about 60 ps sum to -494 ps; the pumps hold the edge back 38 ps and B 0.3 mV lower
    free = -FREE[::-1]
    leading = free + np.array([0, 2, 5, 9, 14, 19, 24, 29, 34, 38]) * 1e-12
    seen, phase, b = loop.check_correction(leading, free, 60e-12, -0.4e-3, -0.1e-3)
    assert seen == pytest.approx(-494e-12, abs=1e-15)
    assert phase == pytest.approx(38e-12, abs=1e-15) and b == pytest.approx(-0.3e-3, abs=1e-9)


def test_b_moving_the_wrong_way_fails():
    with pytest.raises(SimulationError, match="moved B"):
        loop.check_correction(LAGGING, FREE, -100e-12, 0.2e-3, 0.5e-3)


def test_a_correction_too_small_decides_nothing():
    with pytest.raises(SimulationError, match="too little"):
        loop.check_correction(FREE - 10e-12, FREE, -100e-12, 0.5e-3, 0.2e-3)
    with pytest.raises(SimulationError, match="too little"):
        loop.check_correction(LAGGING, FREE, -100e-12, 0.205e-3, 0.2e-3)


def test_runs_of_different_lengths_fail():
    with pytest.raises(SimulationError):
        loop.check_correction(LAGGING, FREE[:-1], -100e-12, 0.5e-3, 0.2e-3)


# FIT

def test_polynomial_expression_matches_numpy():
    coefficients = [2.5e9, -3.0e8, 7.0e8]
    expression = loop.polynomial(coefficients, "x")
    x = 0.013
    assert eval(expression) == pytest.approx(np.polyval(coefficients, x), rel=1e-12)


def test_fit_refuses_a_point_off_the_curve():
    x = np.linspace(-0.02, 0.02, 6)
    y = 7e8 + 2.5e9 * x
    assert np.polyval(loop.fit(x, y, 3, "ring"), 0.0) == pytest.approx(7e8, rel=1e-9)
    y[3] *= 1.01
    with pytest.raises(SimulationError):
        loop.fit(x, y, 3, "ring")


def test_fine_grid_spans_the_target_both_ways():
    # 2.5 % of 700 MHz at 0.5 GHz/V is 35 mV, past the least half span of 30 mV
    grid = loop.fine_grid(1.24, 0.5e9, 700e6)
    assert grid.size == loop.FINE_POINTS
    assert grid[0] == pytest.approx(1.24 - 0.035, abs=1e-9)
    assert grid[-1] == pytest.approx(1.24 + 0.035, abs=1e-9)


def test_fine_grid_holds_the_least_span_at_a_high_gain():
    # 2.5 % of 700 MHz at 2.5 GHz/V is 7 mV, under the least half span
    grid = loop.fine_grid(1.24, 2.5e9, 700e6)
    assert grid[0] == pytest.approx(1.24 - loop.FINE_LEAST_HALF_V, abs=1e-9)
    assert grid[-1] == pytest.approx(1.24 + loop.FINE_LEAST_HALF_V, abs=1e-9)


def test_brackets_needs_margin_on_each_side():
    assert loop.brackets(np.array([680e6, 695e6, 705e6, 720e6]), 700e6)
    assert not loop.brackets(np.array([695e6, 700e6, 710e6, 725e6]), 700e6)
    assert not loop.brackets(np.array([675e6, 690e6, 700e6, 705e6]), 700e6)


# TEN-CYCLE START

def test_first_edge_skips_the_start():
    divider = [1.2e-9, 16.5e-9, 36.5e-9]
    assert loop.first_edge(divider, 4e-9) == pytest.approx(16.5e-9)


def test_first_edge_needs_an_edge_after_the_start():
    with pytest.raises(SimulationError):
        loop.first_edge([1.2e-9, 3.9e-9], 4e-9)
    with pytest.raises(SimulationError):
        loop.first_edge([], 4e-9)


def test_trial_ends_after_one_division_and_a_quarter():
    assert loop.TRIAL_STOP == pytest.approx(4e-9 + 1.25 * 14 / 700e6)


def test_parse_state_adds_the_microvolts_to_the_reference():
    output = "state xcore.b 1.021000 123.456\nstate xcore.xldo.x 0.000000 679005\nother line\n"
    state = loop.parse_state(output, ["xcore.b", "xcore.xldo.x"])
    assert state["xcore.b"] == pytest.approx(1.021123456, abs=1e-12)
    assert state["xcore.xldo.x"] == pytest.approx(0.679005, abs=1e-12)


def test_parse_state_refuses_a_missing_or_garbled_node():
    with pytest.raises(SimulationError):
        loop.parse_state("state xcore.b 1.021000 123.456\n", ["xcore.b", "xcore.a"])
    with pytest.raises(SimulationError):
        loop.parse_state("state xcore.b 1.021000\n", ["xcore.b"])
    with pytest.raises(SimulationError):
        loop.parse_state("state xcore.b 1.021000 12x\n", ["xcore.b"])


# COUNTERS' START

TABLE = """Using KLU as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
div_clk                                    1.8
xcore.xcounter.q0                          1.8
xcore.xcounter.q1                  6.27776e-07
xcore.xprescaler.a                     0.37205
xcore.mc                           2.80321e-07
xcore.b                                1.02102
vsupply#branch                     -0.00252062

No. of Data Rows : 1830
"""


def test_initial_solution_reads_the_table():
    nodes = loop.initial_solution(TABLE)
    assert nodes["xcore.xcounter.q1"] == pytest.approx(6.27776e-07)
    assert nodes["xcore.b"] == pytest.approx(1.02102)
    assert len(nodes) == 8


def test_divider_state_keeps_the_counters_and_prescaler_only():
    state = loop.divider_state(loop.initial_solution(TABLE))
    assert set(state) == {"div_clk", "xcore.xcounter.q0", "xcore.xcounter.q1", "xcore.xprescaler.a", "xcore.mc"}


def test_initial_solution_refuses_a_missing_or_garbled_table():
    with pytest.raises(SimulationError):
        loop.initial_solution("No. of Data Rows : 1830\n")
    with pytest.raises(SimulationError):
        loop.initial_solution(TABLE.replace("6.27776e-07", "6.2x7e-07"))
    with pytest.raises(SimulationError):
        loop.divider_state({"vdd": 1.8, "xcore.b": 1.02})


# CPU GUARD

def test_step_counts_reads_the_last_rusage():
    output = "Accepted timepoints = 10\nAccepted timepoints = 1239\nRejected timepoints = 26\n"
    text = loop.step_counts(output)
    assert "accepted timepoints 1239" in text and "rejected timepoints 26" in text
    assert "transient iterations not printed" in text
    text = loop.step_counts(output + "Transient iterations = 4490\nTransient iterations for the last time point = 0\n")
    assert "transient iterations 4490" in text


# WHOLE RUN IN PIECES

def test_node_state_reads_wrnodev_and_drops_the_bench_sources(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: x\n* Recorded at simulation time: 2e-06\n"
                    ".ic v(xcore.b) = 1.07123\n.ic v(xcore.xclocks.p0) = 0.512\n.ic v(ref_source) = 0\n"
                    ".ic v(vdd) = 1.8\n.ic v(div_clk) = 1.79\n")
    state = loop.read_node_state(str(path))
    assert state == {"xcore.b": pytest.approx(1.07123, abs=1e-9), "xcore.xclocks.p0": pytest.approx(0.512, abs=1e-9),
                     "div_clk": pytest.approx(1.79, abs=1e-9)}


@pytest.mark.parametrize("text", [
    ".ic v(xcore.b) = 1.0x\n",
    ".ic v(xcore.b) 1.0\n",
    ".ic i(xcore.b) = 1.0\n",
    ".ic v(vdd) = 1.8\n",
    "",
])
def test_node_state_refuses_a_garbled_or_empty_file(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(SimulationError):
        loop.read_node_state(str(path))


def test_node_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        loop.read_node_state(str(tmp_path / "none.ic"))


def test_runs_stop_at_the_cap():
    assert loop.segment_cycles(0, 60, 30, 240) == 60
    assert loop.segment_cycles(60, 60, 30, 240) == 30
    assert loop.segment_cycles(225, 60, 30, 240) == 15
    assert loop.segment_cycles(232, 60, 30, 240) == 0
    assert loop.segment_cycles(240, 60, 30, 240) == 0
    assert loop.segment_cycles(0, 60, 30, 40) == 40


def test_lock_after_the_step_counts_from_the_step_with_the_output_period():
    period = loop.PERIOD
    settle = 5
    reference = 1e-9 + period * np.arange(settle + 40)
    # before the step the error sits at 0; after it, 500 ps decaying by half a cycle
    errors = np.zeros(reference.size)
    errors[settle:] = -500e-12 * 0.5 ** np.arange(40)
    divider = reference + errors
    result = loop.settle_after_step(reference, divider, settle)
    tolerance = loop.LOCK_FRACTION / loop.F_OUT
    assert tolerance == pytest.approx(14.29e-12, abs=0.01e-12)
    # 500 ps / 2^k falls within 14.3 ps of its final value from k = 6 on (7.8 ps)
    assert result["lock_us"] == pytest.approx(6 * period * 1e6, abs=1e-9)
    assert np.allclose(result["errors"], errors, atol=1e-15)
    short = loop.settle_after_step(reference[:settle + 20], divider[:settle + 20], settle)
    assert short["lock_us"] is None


# LOCK AFTER THE STEP
# Reference edges every 20 ns from 9.93 ns, the 0.5 ns step at cycle 50 and 140 cycles in
# all, errors 20 ps at rest. At 700 MHz the tolerance is 1 % of 1.4286 ns, 14.29 ps.

STEP_CYCLE = 50
EDGES = 9.93e-9 + 20e-9 * np.arange(140)


def settling_errors():
    errors = np.full(140, 20e-12)
    errors[STEP_CYCLE:STEP_CYCLE + 5] += np.array([-500, -350, -210, -120, -50]) * 1e-12
    errors[STEP_CYCLE + 30] += 25e-12  # outside 14.29 ps, inside twice that
    errors[STEP_CYCLE + 45] += 10e-12  # inside 14.29 ps, outside half of it
    return errors


def test_lock_is_timed_from_the_step_to_1_pct_of_the_output_period():
    # the last error outside 14.29 ps is 30 cycles after the step, so lock comes 31 cycles
    # (0.62 us) after it; 1 % of the reference period (200 ps) would give 0.06 us, a tolerance
    # twice as wide 0.10 us, half as wide 0.92 us, and the run's first edge as origin 1.62 us
    lock = loop.lock_after_step(EDGES, settling_errors(), STEP_CYCLE, EDGES[STEP_CYCLE], 700e6)
    assert lock == pytest.approx(0.62, abs=1e-6)


def test_lock_follows_the_output_frequency_after_the_step():
    # 15.5 ps, 60 cycles after the step, lies inside 1 % of a 600 MHz period (16.67 ps) and
    # outside 1 % of a 700 MHz period (14.29 ps)
    errors = settling_errors()
    errors[STEP_CYCLE + 60] += 15.5e-12
    assert loop.lock_after_step(EDGES, errors, STEP_CYCLE, EDGES[STEP_CYCLE], 600e6) == pytest.approx(0.62, abs=1e-6)
    assert loop.lock_after_step(EDGES, errors, STEP_CYCLE, EDGES[STEP_CYCLE], 700e6) == pytest.approx(1.22, abs=1e-6)


def test_a_run_that_ends_before_the_hold_has_no_lock():
    errors = settling_errors()
    errors[-15] += 50e-12
    assert loop.lock_after_step(EDGES, errors, STEP_CYCLE, EDGES[STEP_CYCLE], 700e6) is None


def test_lock_refuses_missing_or_garbled_errors():
    with pytest.raises(measure.MeasureError):
        loop.lock_after_step(EDGES, settling_errors()[:-1], STEP_CYCLE, EDGES[STEP_CYCLE], 700e6)
    errors = settling_errors()
    errors[100] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.lock_after_step(EDGES, errors, STEP_CYCLE, EDGES[STEP_CYCLE], 700e6)


# FIGURES OF THE LOOP BENCH

FIGURE_NAMES = [
    "lock_band", "ip_code", "kv_vreg_ghz_per_v", "kv_filter_ghz_per_v", "lock_us", "initial_error_ps",
    "settling_static_phase_ps", "agree_pct", "ten_cycle_edges", "ten_cycle_start_error_ps",
    "ten_cycle_seen_error_ps", "ten_cycle_phase_correction_ps", "ten_cycle_b_correction_mv",
    "ten_cycle_free_drift_ps", "ten_cycle_last_error_ps",
    "ten_cycle_ring_mhz", "spur50_dbc", "static_phase_ps", "static_phase_signed_ps", "power_mw",
    "cpu_model_fit_s", "cpu_stand_in_s", "cpu_settling_s", "cpu_ten_cycle_trial_s", "cpu_ten_cycle_s",
    "cpu_total_s"]


def loop_inputs():
    stand_in = {"kv_vreg": 2.66e9, "kv_filter": 1.33e9}
    settled = {"lock_us": 0.96, "initial_error_ps": -532.0, "static_phase_ps": 12.5, "cpu": 300.0}
    parts = {"lock_pct": 12.0, "rms_pct": 3.0, "gain_pct": 38.2, "agree_pct": 38.2}
    ten = {"edges": 10, "start_error_ps": 110.0, "seen_error_ps": -923.0, "phase_correction_ps": 45.0,
           "b_correction_mv": -0.3, "free_drift_ps": -536.0, "last_offset_ps": -20.0, "ring_mhz": 700.7,
           "vreg_ripple_v": 1e-3, "static_phase_ps": -161.1, "power_mw": 7.07, "trial_cpu": 50.0, "cpu": 400.0}
    return [2, 23, stand_in, settled, parts, ten, (60.0, 20.0, 900.0)]


def test_loop_figures_in_their_printed_order():
    figures = loop.loop_figures(*loop_inputs())
    assert [name for name, _ in figures] == FIGURE_NAMES
    values = dict(figures)
    for name in ("lock_band", "ip_code", "ten_cycle_edges"):
        assert isinstance(values[name], int)
    assert (values["lock_band"], values["ip_code"], values["ten_cycle_edges"]) == (2, 23, 10)
    assert values["kv_vreg_ghz_per_v"] == pytest.approx(2.66, abs=1e-9)
    assert values["kv_filter_ghz_per_v"] == pytest.approx(1.33, abs=1e-9)
    assert values["lock_us"] == pytest.approx(0.96, abs=1e-9)
    assert values["initial_error_ps"] == pytest.approx(-532.0, abs=1e-9)
    assert values["ten_cycle_b_correction_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert values["ten_cycle_phase_correction_ps"] == pytest.approx(45.0, abs=1e-9)
    assert values["power_mw"] == pytest.approx(7.07, abs=1e-9)
    assert [values[name] for name in FIGURE_NAMES[-6:]] == pytest.approx([60.0, 20.0, 300.0, 50.0, 400.0, 900.0])


def test_the_printed_static_phase_is_its_size():
    values = dict(loop.loop_figures(*loop_inputs()))
    assert values["static_phase_ps"] == pytest.approx(161.1, abs=1e-9)
    assert values["static_phase_signed_ps"] == pytest.approx(-161.1, abs=1e-9)
    inputs = loop_inputs()
    inputs[5]["static_phase_ps"] = 104.2
    values = dict(loop.loop_figures(*inputs))
    assert values["static_phase_ps"] == pytest.approx(104.2, abs=1e-9)
    assert values["static_phase_signed_ps"] == pytest.approx(104.2, abs=1e-9)


def test_the_spur_takes_the_rings_gain_from_vreg():
    # 1 mV at 50 MHz on VREG through 2.66 GHz/V: 2.66 MHz of peak deviation, an index of
    # 0.0532 and sidebands of 0.0266, 20 log10(0.0266) = -31.50 dBc; through the gain from
    # B (1.33 GHz/V) it would read -37.5 dBc
    values = dict(loop.loop_figures(*loop_inputs()))
    assert values["spur50_dbc"] == pytest.approx(-31.50, abs=0.01)


def test_the_agreement_is_the_largest_part():
    values = dict(loop.loop_figures(*loop_inputs()))
    assert values["agree_pct"] == pytest.approx(38.2, abs=1e-9)


@pytest.mark.parametrize("where, key, value", [(3, "lock_us", None), (5, "static_phase_ps", float("nan"))])
def test_loop_figures_refuse_a_missing_or_garbled_value(where, key, value):
    inputs = loop_inputs()
    inputs[where][key] = value
    with pytest.raises(SimulationError):
        loop.loop_figures(*inputs)


def test_loop_figures_refuse_parts_without_the_agreement():
    inputs = loop_inputs()
    del inputs[4]["agree_pct"]
    with pytest.raises(KeyError):
        loop.loop_figures(*inputs)


def test_loop_figures_refuse_a_vreg_without_ripple():
    inputs = loop_inputs()
    inputs[5]["vreg_ripple_v"] = 0.0
    with pytest.raises(measure.MeasureError):
        loop.loop_figures(*inputs)


# SUPPLY RIPPLE ON THE WHOLE DECK

def ripple_edges(amplitude, count=500, period=2e-9, megahertz=1.0):
    edges = np.arange(count) * period
    return edges, edges + amplitude * np.sin(2 * math.pi * megahertz * 1e6 * edges)


def test_clock_displacement_of_a_known_ripple_in_either_order():
    # 20 ps of amplitude at 1 MHz on a 500 MHz clock moves the edges 40 ps peak to peak
    clean, rippled = ripple_edges(20e-12)
    assert loop.clock_displacement(clean, rippled, 0.2e-6) == pytest.approx(40e-12, rel=0.01, abs=0)
    assert loop.clock_displacement(rippled, clean, 0.2e-6) == pytest.approx(40e-12, rel=0.01, abs=0)


def test_clock_displacement_counts_only_the_edges_after_the_start():
    # a large disturbance before 0.5 us is not counted, the 10 ps one after it is
    clean, rippled = ripple_edges(10e-12, count=1000)
    rippled[clean < 0.5e-6] += 200e-12
    assert loop.clock_displacement(clean, rippled, 0.5e-6) == pytest.approx(20e-12, rel=0.02, abs=0)


def test_clock_displacement_pairs_the_runs_by_time():
    # the rippled run's record starts three edges earlier, which changes nothing
    clean, rippled = ripple_edges(15e-12)
    earlier = np.concatenate((clean[:3] - 3 * 2e-9, rippled))
    assert loop.clock_displacement(clean, earlier, 0.2e-6) == pytest.approx(30e-12, rel=0.01, abs=0)


def test_clock_displacement_refuses_missing_or_slipped_edges():
    clean, rippled = ripple_edges(20e-12)
    with pytest.raises(SimulationError):
        loop.clock_displacement(clean, rippled[:-5], 0.2e-6)
    slipped = rippled.copy()
    slipped[300:] += 0.8e-9
    with pytest.raises(SimulationError):
        loop.clock_displacement(clean, slipped, 0.2e-6)
    with pytest.raises(SimulationError):
        loop.clock_displacement(clean, rippled, 2e-6)
    with pytest.raises(SimulationError):
        loop.clock_displacement([], rippled, 0.2e-6)
