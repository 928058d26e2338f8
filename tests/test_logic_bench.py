import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import logic_bench  # noqa: E402
import loop  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
from logic_bench import BenchError  # noqa: E402


GOOD_CASE = """\
pass ss/n10_gain_low: calibration ends: 7430 cycles
pass ss/n10_gain_low: locked: 1023 cycles
figure ss/n10_gain_low: ip 26, band 6, loop gain 127.8 counts
pass ss/n10_gain_low: trimmed loop gain: 127.8 counts
case ss/n10_gain_low checks 3 failures 0
../../benches/logic/logic_tb.sv:129: $finish called at 180049192402 (1fs)
"""

FAILED_CASE = """\
pass ff/slow_slip: calibration ends: 7430 cycles
FAIL ff/slow_slip: lol on a slow slip: expected lol within 4096 cycles, saw no lol
pass ff/slow_slip: locked: 1023 cycles
case ff/slow_slip checks 3 failures 1
"""


# CASE OUTPUT

def test_parse_case_counts_checks_and_keeps_figures():
    checks, failed, figures = logic_bench.parse_case(GOOD_CASE, "ss/n10_gain_low")
    assert checks == 3
    assert failed == []
    assert figures == ["ip 26, band 6, loop gain 127.8 counts"]


def test_parse_case_counts_a_failed_check_with_what_it_expected_and_saw():
    checks, failed, _ = logic_bench.parse_case(FAILED_CASE, "ff/slow_slip")
    assert checks == 3
    assert failed == ["lol on a slow slip: expected lol within 4096 cycles, saw no lol"]


def test_parse_case_fails_without_its_summary():
    text = "\n".join(line for line in GOOD_CASE.splitlines() if not line.startswith("case "))
    with pytest.raises(BenchError):
        logic_bench.parse_case(text, "ss/n10_gain_low")


def test_parse_case_fails_on_empty_output():
    with pytest.raises(BenchError):
        logic_bench.parse_case("", "ss/n10_gain_low")


def test_parse_case_fails_on_a_garbled_check_line():
    text = GOOD_CASE.replace("pass ss/n10_gain_low: locked", "pass ss/n10_gain_low locked")
    with pytest.raises(BenchError):
        logic_bench.parse_case(text, "ss/n10_gain_low")


def test_parse_case_fails_on_a_garbled_summary():
    text = GOOD_CASE.replace("checks 3 failures 0", "checks three failures 0")
    with pytest.raises(BenchError):
        logic_bench.parse_case(text, "ss/n10_gain_low")


def test_parse_case_fails_when_the_summary_disagrees_with_the_lines():
    with pytest.raises(BenchError):
        logic_bench.parse_case(FAILED_CASE.replace("failures 1", "failures 0"), "ff/slow_slip")
    with pytest.raises(BenchError):
        logic_bench.parse_case(GOOD_CASE.replace("checks 3", "checks 4"), "ss/n10_gain_low")


def test_parse_case_fails_on_another_case_or_two_summaries():
    with pytest.raises(BenchError):
        logic_bench.parse_case(GOOD_CASE, "ff/n10_gain_low")
    with pytest.raises(BenchError):
        logic_bench.parse_case(GOOD_CASE + "case ss/n10_gain_low checks 3 failures 0\n", "ss/n10_gain_low")


def test_parse_case_fails_when_no_check_ran():
    with pytest.raises(BenchError):
        logic_bench.parse_case("case ss/registers checks 0 failures 0\n", "ss/registers")


# RESET TEST OUTPUT

def test_parse_reset_clean():
    assert logic_bench.parse_reset("reset points 14 unknowns 0\n") == (0, [])


def test_parse_reset_counts_unknown_bits():
    text = "unknown en[0] at reset, clocks stopped\nunknown s[2] at reference running 100 ns\n" \
           "reset points 14 unknowns 2\n"
    unknowns, listed = logic_bench.parse_reset(text)
    assert unknowns == 2
    assert listed[1] == "unknown s[2] at reference running 100 ns"


def test_parse_reset_fails_on_missing_or_garbled_output():
    with pytest.raises(BenchError):
        logic_bench.parse_reset("")
    with pytest.raises(BenchError):
        logic_bench.parse_reset("reset points 14 unknowns none\n")
    with pytest.raises(BenchError):
        logic_bench.parse_reset("unknown\nreset points 14 unknowns 1\n")
    with pytest.raises(BenchError):
        logic_bench.parse_reset("reset points 0 unknowns 0\n")


def test_parse_reset_fails_when_the_count_disagrees():
    with pytest.raises(BenchError):
        logic_bench.parse_reset("unknown en[0] at reset\nreset points 3 unknowns 0\n")


# GAIN ENDS

def linear_params(slopes_hz_per_v, search_hz):
    """Ring bands linear in VREG, VREG = V(B) + 0.3 V, search tap at 1.08 V."""
    params = {
        "vdd_v": 1.8,
        "preset_tap_frac": [0.53, 0.56, 0.6, 0.67],
        "ldo_ref_grid_v": [0.0, 2.0],
        "ldo_out_grid_v": [0.3, 2.3],
        "ldo_dropout_v": 0.25,
        "vreg_grid_v": [1.0, 1.38, 2.0],
    }
    for band, (slope, frequency) in enumerate(zip(slopes_hz_per_v, search_hz)):
        params[f"ring_band{band}_hz"] = [frequency - 0.38 * slope, frequency, frequency + 0.62 * slope]
    return params


def test_kvco_scale_at_the_search_tap_is_the_gain_ratio():
    params = linear_params([1e9] * 8, [900e6, 820e6, 750e6, 680e6, 600e6, 560e6, 515e6, 470e6])
    assert logic_bench.kvco_scale(params, 12, 0.6e9) == pytest.approx(0.6, rel=0.01)
    assert logic_bench.kvco_scale(params, 12, 1.25e9) == pytest.approx(1.25, rel=0.01)


def test_kvco_scale_follows_the_lock_point_away_from_the_tap():
    # Band 4 runs at 560 MHz at the tap with 1 GHz/V below it and 0.5 GHz/V above, so
    # 600 MHz locks above the tap, where the gain is half the tap's.
    params = linear_params([1e9] * 8, [900e6, 820e6, 750e6, 680e6, 560e6, 540e6, 515e6, 470e6])
    params["vreg_grid_v"] = [1.0, 1.38, 1.48, 2.0]
    for band in range(8):
        low, tap, high = params[f"ring_band{band}_hz"]
        params[f"ring_band{band}_hz"] = [low, tap, tap + 0.1 * 0.5e9, tap + 0.1 * 0.5e9 + 0.52 * 2e9]
    scale = logic_bench.kvco_scale(params, 12, 1.0e9)
    assert scale == pytest.approx(2.0, rel=0.01)
    assert logic_bench.gain_at_lock(params, 12, scale) == pytest.approx(1.0e9, rel=0.01)


def test_kvco_scale_fails_on_a_falling_ring():
    params = linear_params([-1e9] * 8, [900e6, 820e6, 750e6, 680e6, 600e6, 560e6, 515e6, 470e6])
    with pytest.raises(BenchError):
        logic_bench.kvco_scale(params, 12, 0.6e9)


def test_chosen_band_is_the_nearest_in_either_order():
    slower_nearer = linear_params([1e9] * 8, [900e6, 820e6, 750e6, 680e6, 612e6, 595e6, 515e6, 470e6])
    faster_nearer = linear_params([1e9] * 8, [900e6, 820e6, 750e6, 680e6, 604e6, 590e6, 515e6, 470e6])
    assert logic_bench.chosen_band(slower_nearer, 12) == 5
    assert logic_bench.chosen_band(faster_nearer, 12) == 4


# WHOLE BENCH WITH STAND-IN RUNS

NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "model_params_nominal.txt")


def fake_runs(monkeypatch, tmp_path, outputs):
    """Runs the bench with the simulator replaced: outputs maps a case name to its text."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "compile_bench", lambda top, sources, output: output)

    def simulate(program, plusargs, log_path):
        if program.endswith("reset_tb.vvp"):
            return outputs["reset"]
        label = next(arg for arg in plusargs if arg.startswith("+name="))[len("+name="):]
        return outputs[label.split("/")[1]].replace("LABEL", label)

    monkeypatch.setattr(logic_bench, "simulate", simulate)


def case_text(checks, failures):
    lines = [f"pass LABEL: check {k}: fine" for k in range(checks - failures)]
    lines += [f"FAIL LABEL: check {k}: expected 1, saw 0" for k in range(failures)]
    return "\n".join(lines + [f"case LABEL checks {checks} failures {failures}"]) + "\n"


def test_bench_counts_cases_and_failed_checks(monkeypatch, tmp_path, capsys):
    outputs = {"registers": case_text(5, 0), "slow_slip": case_text(4, 2), "reset": "reset points 3 unknowns 0\n"}
    fake_runs(monkeypatch, tmp_path, outputs)
    status = logic_bench.main(["--params", "ss", NOMINAL, "--params", "ff", NOMINAL,
                               "--only", "registers,slow_slip"])
    printed = capsys.readouterr().out
    assert status == 0
    assert "cases = 4" in printed
    assert "failures = 4" in printed
    assert "reset_unknowns = 0" in printed
    assert printed.count("FAIL ss/slow_slip: check") == 2


def test_bench_fails_when_a_run_is_garbled(monkeypatch, tmp_path, capsys):
    outputs = {"registers": case_text(5, 0), "slow_slip": "pass LABEL: lol\n", "reset": "reset points 3 unknowns 1\n"}
    fake_runs(monkeypatch, tmp_path, outputs)
    status = logic_bench.main(["--params", "ss", NOMINAL, "--only", "registers,slow_slip"])
    printed = capsys.readouterr().out
    assert status == 1
    assert "cases = 1" in printed
    assert "failures = 2" in printed
    assert "reset_unknowns" not in printed


def test_strict_bench_fails_on_a_failed_check(monkeypatch, tmp_path, capsys):
    outputs = {"registers": case_text(5, 1), "reset": "reset points 3 unknowns 0\n"}
    fake_runs(monkeypatch, tmp_path, outputs)
    assert logic_bench.main(["--params", "ss", NOMINAL, "--only", "registers"]) == 0
    assert logic_bench.main(["--strict", "--params", "ss", NOMINAL, "--only", "registers"]) == 1
    capsys.readouterr()


def test_bench_fails_on_an_unknown_case_name(monkeypatch, tmp_path, capsys):
    outputs = {"registers": case_text(5, 0), "reset": "reset points 3 unknowns 0\n"}
    fake_runs(monkeypatch, tmp_path, outputs)
    status = logic_bench.main(["--params", "ss", NOMINAL, "--only", "registers,registrs"])
    printed = capsys.readouterr().out
    assert status == 1
    assert "cases = 1" in printed
    assert "no case named registrs" in printed


def _declared(path, pattern):
    with open(os.path.join(os.path.dirname(__file__), "..", path)) as handle:
        found = re.findall(pattern, handle.read(), re.M)
    assert len(found) == 1, f"{path}: {len(found)} declarations"
    return float(found[0])


def test_the_trim_target_is_the_same_in_the_logic_the_bench_and_the_model_script():
    sequencer = _declared("rtl/arlet_cal_sequencer.sv", r"^\s*localparam int TRIM_TARGET\s*=\s*(\d+);")
    bench = _declared("benches/logic/logic_tb.sv", r"^\s*localparam real GAIN_TARGET\s*=\s*([\d.]+);")
    assert sequencer == bench == model_run.TRIM_TARGET


def test_the_cp1_codes_are_the_same_in_the_logic_its_bench_and_the_model_script():
    for index, name in enumerate(("IP_MIN", "IP_MAX")):
        logic = _declared("rtl/arlet_cal.sv", rf"^\s*localparam int {name}\s*=\s*(\d+);")
        bench = _declared("benches/logic/logic_tb.sv", rf"^\s*localparam int\s+{name}\s*=\s*(\d+);")
        assert logic == bench == model_run.IP_CODES[index]


def test_the_nominal_alpha_is_the_same_in_the_logic_the_model_and_the_scripts():
    logic = _declared("rtl/arlet_cal.sv", r"^\s*alpha_reg\s*<=\s*4'd(\d+);")
    model = _declared("model/model_tb.sv", r"^\s*logic \[3:0\] alpha = 4'd(\d+);")
    fitted = _declared("model/model_pump.sv", r"^\s*localparam int FIT_ALPHA = (\d+);")
    assert logic == model == fitted == loop.ALPHA_CODE == model_fit.ALPHA_NOMINAL == 13


def test_the_lock_time_out_is_the_same_in_the_logic_and_its_bench():
    logic = _declared("rtl/arlet_cal_lock.sv", r"^\s*parameter int TIMEOUT_CYCLES\s*=\s*(\d+)")
    bench = _declared("benches/logic/logic_tb.sv", r"^\s*localparam int\s+LOCK_TIMEOUT\s*=\s*(\d+);")
    assert logic == bench == 4096
    # A failed calibration is watched for longer than two time-outs, the period of a restart loop.
    assert logic_bench.FAILED_HOLD_CYCLES > 2 * logic


# TRIM FLOOR

DAC_STEP = 1.07e-6           # CP1 code step at nominal bias, 28 reference units
FILTER_C = 30e-12            # C1 + C2 + Cs1 + Cs2


def trim_codes(n, gain, pump_scale):
    """Code that the trim aims for: CP1 alone for four periods on the whole filter capacitance
    moves the count of 1024 cycles by the target."""
    current = model_run.TRIM_TARGET * n * FILTER_C * 50e6 ** 2 / (model_run.TRIM_WINDOW * model_run.TRIM_PERIODS * gain)
    return current / (DAC_STEP * pump_scale)


def test_the_crossings_bias_stays_inside_the_trim_codes():
    low = _declared("rtl/arlet_cal.sv", r"^\s*localparam int IP_MIN\s*=\s*(\d+);")
    high = _declared("rtl/arlet_cal.sv", r"^\s*localparam int IP_MAX\s*=\s*(\d+);")
    fewest = trim_codes(10, logic_bench.GAIN_ENDS["high"], logic_bench.PUMP_CROSSINGS["high"])
    most = trim_codes(14, logic_bench.GAIN_ENDS["low"], logic_bench.PUMP_CROSSINGS["low"])
    # 13.2 uA on a 1.07 uA step at +70 %, and 38.5 uA on it at -38 %.
    assert fewest == pytest.approx(7.25, abs=0.01)
    assert most == pytest.approx(58.0, abs=0.1)
    # The trim rounds, so a code half a step below the floor still lands on it.
    assert low - 0.5 <= fewest and most <= high + 0.5


def test_the_trim_floor_keeps_the_rounding_within_the_bench_tolerance():
    low = _declared("rtl/arlet_cal.sv", r"^\s*localparam int IP_MIN\s*=\s*(\d+);")
    tolerance = _declared("benches/logic/logic_tb.sv", r"^\s*localparam real GAIN_TOLERANCE\s*=\s*([\d.]+);")
    assert 0.5 / low < tolerance


# CASE LIST

def test_cases_cover_the_guards_and_the_crossings_bias():
    params = linear_params([1e9] * 8, [900e6, 820e6, 750e6, 680e6, 600e6, 560e6, 515e6, 470e6])
    found = logic_bench.cases(params)
    names = [name for name, _, _ in found]
    assert len(names) == len(set(names))
    by_name = {name: (scenario, arguments) for name, scenario, arguments in found}
    for name in ("trim_stop", "never_locks", "n_write_trim", "pumps_off_auto_restart"):
        assert name in by_name
    assert by_name["n_write_trim"][1] == ["n=13", "n_to=12"]
    assert "auto_restart=1" in by_name["pumps_off_auto_restart"][1]
    assert "ip_scale=0.62" in by_name["pump_crossing_low"][1]
    assert "ip_scale=1.7" in by_name["pump_crossing_high"][1]
    # The fewest codes come with the highest pump current, at N = 10 and the gain at its top.
    fewest = by_name["n10_gain_high_pump_crossing_high"][1]
    assert fewest[0] == "n=10" and fewest[2] == "ip_scale=1.7"
    assert fewest[1] == next(a for a in by_name["n10_gain_high"][1] if a.startswith("kvco_scale="))
    most = by_name["n14_gain_low_pump_crossing_low"][1]
    assert most[0] == "n=14" and most[2] == "ip_scale=0.62"
    assert most[1] == next(a for a in by_name["n14_gain_low"][1] if a.startswith("kvco_scale="))


def test_every_case_runs_a_scenario_of_the_bench():
    params = linear_params([1e9] * 8, [900e6, 820e6, 750e6, 680e6, 600e6, 560e6, 515e6, 470e6])
    with open(logic_bench.BENCH) as handle:
        dispatched = set(re.findall(r'scenario == "(\w+)"', handle.read()))
    assert {"calibrate", "trim_stop", "never_locks", "n_write_trim"} <= dispatched
    for name, scenario, _ in logic_bench.cases(params):
        assert scenario in dispatched, name
