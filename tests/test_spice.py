import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import spice  # noqa: E402
from spice import SimulationError, fatal_lines  # noqa: E402

# FATAL LINES
# Each message below was printed by ngspice 45 on this machine, except the two marked,
# which no small deck made it print; their text is taken from the ngspice 45 binary.
MESSAGES = {
    r"^\s*error": 'Error: RHS "v(nosuch2)" invalid',
    r"failed!": " meas tran tr when v(b)=2 rise=1 failed!",
    r"out of interval": "Error: measure  tr  when(WHEN) : out of interval",
    r"timestep too small": 'doAnalyses: TRAN:  Timestep too small; time = 7.628e-10, timestep = 1.25e-23: '
                           'trouble with node "y"',
    r"transient solution failed": "Transient solution failed -",  # from the binary
    r"simulation\(s\) aborted": "tran simulation(s) aborted",
    r"iteration limit reached": "iteration limit reached",  # from the binary
}
QUIET = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
         "Note: Transient op finished successfully\nNo. of Data Rows : 2032\n")


def test_every_fatal_pattern_has_a_message():
    assert set(MESSAGES) == set(spice.FATAL_PATTERNS)


@pytest.mark.parametrize("pattern", sorted(MESSAGES))
def test_each_fatal_message_voids_a_run(pattern):
    message = MESSAGES[pattern]
    assert re.search(pattern, message, re.IGNORECASE)
    assert fatal_lines(QUIET + message + "\n" + QUIET) == [message]


def test_recovered_warnings_are_not_fatal():
    assert fatal_lines(QUIET) == []


def test_an_overflow_recovered_by_gmin_stepping_is_not_fatal():
    output = "Error: 9.05657e+251, 2 out of range for ^\n    in line b.xldo.xrff.brbody\n" \
             "Warning: singular matrix:  check node xldo.ffm\nNote: Dynamic gmin stepping completed\n"
    assert fatal_lines(output) == []
    assert fatal_lines("Error: 10, 309.12 out of range for ^\n    in line b1\n") == []


def test_a_benign_overflow_does_not_hide_the_abort_after_it():
    output = "Error: 10, 309.12 out of range for ^\n    in line b1\n" + MESSAGES[r"simulation\(s\) aborted"]
    assert fatal_lines(output) == [MESSAGES[r"simulation\(s\) aborted"]]


def test_errors_and_failed_measures_are_fatal():
    output = "point 0 1.0\nError: no such vector v(x)\n meas tran t when v(a)=0.9 rise=3 failed!\n" \
             "doAnalyses: TRAN:  Timestep too small; time = 1e-09\nrun simulation(s) aborted\n"
    assert len(fatal_lines(output)) == 4


# ECHOED VALUES

def test_values_reads_the_lines_of_its_prefix():
    output = "Note: no compatibility mode\npoint 0 -1.25e-3\npoint 1 2 3.5\npointer 2 7\nvalue 3 9\n"
    assert spice.values(output, "point") == {"0": [-1.25e-3], "1": [2.0, 3.5]}
    assert spice.values(output, "absent") == {}


@pytest.mark.parametrize("line", ["point 2 1.2.3", "point 2 $&supply", "point 2", "point 2 nan", "point 2 inf"])
def test_values_fails_on_a_garbled_line(line):
    with pytest.raises(SimulationError):
        spice.values(f"point 0 1.0\n{line}\n", "point")


def test_values_fails_on_a_key_echoed_twice():
    with pytest.raises(SimulationError):
        spice.values("point 0 1.0\npoint 0 2.0\n", "point")


# BENCH AT A NAMED CORNER

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    return tmp_path


def test_a_bench_under_signoff_takes_its_corner(signoff_run):
    bench = spice.Bench("probe")
    assert (bench.corner, bench.vdd, bench.temp) == ("tt", 1.8, 27.0)
    assert bench.header == str(signoff_run / "header.spice")
    assert bench.netlist == str(signoff_run / "cells.spice")
    assert bench.folder == str(signoff_run)


def test_a_bench_at_ss_under_signoff(signoff_run):
    bench = spice.Bench("probe", corner="ss")
    assert (bench.corner, bench.vdd, bench.temp) == ("ss", 1.71, 105.0)
    assert os.path.dirname(bench.folder) == str(signoff_run)
    assert bench.netlist == str(signoff_run / "cells.spice")
    header = open(bench.header).read()
    for text in ("parameters_fet_ss.spice", "corners/ss.spice", "res_high__cap_high.spice",
                 ".param vdd=1.71", ".temp 105"):
        assert text in header
    assert "_tt" not in header and "corners/tt" not in header
    assert bench.header != str(signoff_run / "header.spice")


def test_a_bench_at_ff_on_its_own(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(spice, "RUNS", str(tmp_path))
    bench = spice.Bench("probe", corner="ff")
    assert (bench.vdd, bench.temp) == (1.89, -40.0)
    assert bench.folder == str(tmp_path / "probe-ff")
    assert ".subckt ring " in open(bench.netlist).read()
    assert "corners/ff.spice" in open(bench.header).read()


def test_a_bench_at_a_crossing_on_its_own(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(spice, "RUNS", str(tmp_path))
    for name, value in (("CORNER", "ss"), ("CORNER_VDD", "1.71"), ("CORNER_TEMP", "105"), ("CORNER_RESCAP", "low")):
        monkeypatch.setenv(name, value)
    bench = spice.Bench("probe")
    assert (bench.corner, bench.vdd, bench.temp) == ("ss", 1.71, 105.0)
    assert bench.folder == str(tmp_path / "probe-ss-1.71v-105c-rescap-low")
    header = open(bench.header).read()
    for text in ("corners/ss.spice", "res_low__cap_low.spice", ".param vdd=1.71", ".temp 105"):
        assert text in header
    assert "res_high" not in header
    monkeypatch.setenv("CORNER_RESCAP", "lowest")
    with pytest.raises(SimulationError):
        spice.Bench("probe")


def test_an_unknown_corner_fails(signoff_run):
    with pytest.raises(SimulationError):
        spice.Bench("probe", corner="sf")
    assert not os.path.exists(signoff_run / "probe-sf")


def test_ngspice_runs_in_the_kits_hspice_mode_outside_signoff(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    folder = spice.ngspice_environment()["SPICE_USERINIT_DIR"]
    assert "set ngbehavior=hsa" in open(os.path.join(folder, ".spiceinit")).read().splitlines()
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/signoff/spice")
    assert spice.ngspice_environment()["SPICE_USERINIT_DIR"] == "/signoff/spice"


# BENCH RUN
# A stand-in ngspice, first on PATH, prints what a run would and exits as told.

def fake_ngspice(folder, stdout, stderr, status):
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"""#!/bin/sh
[ "$1" = "-b" ] && [ -f "$2" ] || exit 7
printf '%b' '{stdout}'
printf '%b' '{stderr}' >&2
exit {status}
""")
    script.chmod(0o755)


@pytest.fixture
def bench_with(signoff_run, monkeypatch):
    def make(stdout, stderr, status):
        folder = signoff_run / "bin"
        fake_ngspice(folder, stdout, stderr, status)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return spice.Bench("probe")
    return make


def test_a_clean_run_returns_its_output_and_errors(bench_with, signoff_run):
    bench = bench_with("point 0 1.25\\nNo. of Data Rows : 20\\n", "Warning: Dynamic gmin stepping failed\\n", 0)
    output, cpu = bench.run("clean", "* deck\n.end\n")
    assert output == "point 0 1.25\nNo. of Data Rows : 20\nWarning: Dynamic gmin stepping failed\n"
    assert cpu >= 0
    assert open(signoff_run / "clean.out").read() == output
    assert open(signoff_run / "clean.sp").read() == "* deck\n.end\n"
    assert not os.path.exists(signoff_run / "clean.err")


def test_a_fatal_line_on_stderr_fails_a_run_that_exits_0(bench_with):
    bench = bench_with("point 0 1.25\\n", "Error: measure  tr  when(WHEN) : out of interval\\n", 0)
    with pytest.raises(SimulationError, match="out of interval"):
        bench.run("fatal", "* deck\n.end\n")


def test_an_abort_on_stdout_fails_a_run_that_exits_0(bench_with):
    bench = bench_with("tran simulation(s) aborted\\n", "", 0)
    with pytest.raises(SimulationError, match="aborted"):
        bench.run("aborted", "* deck\n.end\n")


def test_a_silent_exit_1_fails(bench_with, signoff_run):
    bench = bench_with("", "", 1)
    with pytest.raises(SimulationError, match="exited with 1"):
        bench.run("silent", "* deck\n.end\n")
    assert "silent: ngspice exit 1" in open(signoff_run / "probe.log").read()


def test_a_missing_ngspice_fails(signoff_run, monkeypatch):
    empty = signoff_run / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="cannot run ngspice"):
        spice.Bench("probe").run("missing", "* deck\n.end\n")
