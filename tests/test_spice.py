import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from spice import fatal_lines  # noqa: E402


def test_an_overflow_recovered_by_gmin_stepping_is_not_fatal():
    output = "Error: 9.05657e+251, 2 out of range for ^\n    in line b.xldo.xrff.brbody\n" \
             "Warning: singular matrix:  check node xldo.ffm\nNote: Dynamic gmin stepping completed\n"
    assert fatal_lines(output) == []


def test_errors_and_failed_measures_are_fatal():
    output = "point 0 1.0\nError: no such vector v(x)\n meas tran t when v(a)=0.9 rise=3 failed!\n" \
             "doAnalyses: TRAN:  Timestep too small; time = 1e-09\nrun simulation(s) aborted\n"
    assert len(fatal_lines(output)) == 4
