import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import loop  # noqa: E402
from spice import SimulationError  # noqa: E402


def test_steady_period_skips_the_start_up_edges():
    early = np.array([10e-9, 27e-9, 46e-9, 66e-9, 87e-9])
    late = 107e-9 + 20.5e-9 * np.arange(10)
    assert loop.steady_period(np.concatenate((early, late))) == pytest.approx(20.5e-9, rel=1e-9)


def test_steady_period_needs_four_settled_edges():
    with pytest.raises(SimulationError):
        loop.steady_period(np.array([10e-9, 30e-9, 110e-9, 130e-9, 150e-9]))


def test_trimmed_ip_holds_the_loop_gain_within_the_codes():
    assert loop.trimmed_ip(0.8e9) == 24
    assert loop.trimmed_ip(0.4e9) == 48
    assert loop.trimmed_ip(3.0e9) == 12
    assert loop.trimmed_ip(0.1e9) == 63
