import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(period, duty, start, stop, points_per_period=200, low=0.0, high=1.8):
    time = np.linspace(start, stop, int((stop - start) / period * points_per_period) + 1)
    phase = ((time - start) / period) % 1.0
    return time, np.where(phase < duty, high, low)


# EDGES

def test_crossings_finds_rising_edges_by_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 3.0])


def test_crossings_tells_falling_from_rising():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])


def test_crossings_rejects_unequal_arrays_and_bad_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_pair_errors_gives_sign_of_divider_lag():
    reference = np.array([0.0, 20e-9, 40e-9])
    divider = reference + np.array([0.5e-9, -0.2e-9, 0.1e-9])
    errors = measure.pair_errors(reference, divider, 20e-9)
    assert errors == pytest.approx([0.5e-9, -0.2e-9, 0.1e-9])


def test_pair_errors_fails_on_a_missing_divider_edge():
    with pytest.raises(MeasureError):
        measure.pair_errors([0.0, 20e-9, 40e-9], [0.1e-9, 40.1e-9], 20e-9)


# LOCK

def test_lock_time_of_a_decaying_error():
    cycles = np.arange(200)
    times = cycles * 20e-9
    errors = 500e-12 * np.exp(-cycles / 20.0) + 3e-12
    # error within 14.3 ps of the final 3 ps from exp(-k/20) < 14.3/500
    expected = int(math.ceil(-20.0 * math.log(14.3 / 500.0)))
    assert measure.lock_time(times, errors, 14.3e-12, 20) == pytest.approx(expected * 20e-9)


def test_lock_time_is_none_when_the_hold_is_short():
    times = np.arange(30) * 20e-9
    errors = np.concatenate((np.full(15, 1e-9), np.zeros(15)))
    assert measure.lock_time(times, errors, 14e-12, 20) is None
    assert measure.lock_time(times, errors, 14e-12, 15) == pytest.approx(15 * 20e-9)


def test_lock_time_sees_a_late_excursion():
    times = np.arange(100) * 20e-9
    errors = np.zeros(100)
    errors[60] = 50e-12
    assert measure.lock_time(times, errors, 14e-12, 20) == pytest.approx(61 * 20e-9)


def test_lock_time_rejects_empty_input():
    with pytest.raises(MeasureError):
        measure.lock_time([], [], 1e-12, 20)


# SPECTRUM AND AVERAGES

def test_fourier_amplitude_of_a_known_tone():
    time = np.linspace(0, 400e-9, 40001)
    value = 1.1 + 1.0e-3 * np.sin(2 * math.pi * 50e6 * time + 0.3) + 4e-3 * np.sin(2 * math.pi * 25e6 * time)
    amplitude = measure.fourier_amplitude(time, value, 50e6, 0, 400e-9)
    assert amplitude == pytest.approx(1.0e-3, rel=0.01)


def test_fourier_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 400e-9], rng.uniform(0, 400e-9, 30000))))
    value = 2.0e-3 * np.cos(2 * math.pi * 50e6 * time)
    assert measure.fourier_amplitude(time, value, 50e6, 0, 400e-9) == pytest.approx(2.0e-3, rel=0.01)


def test_fourier_amplitude_needs_whole_periods_inside_the_data():
    time = np.linspace(0, 400e-9, 4001)
    value = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(time, value, 50e6, 0, 390e-9)
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(time, value, 50e6, 100e-9, 500e-9)


def test_average_of_a_square_wave():
    time, value = square(10e-9, 0.25, 0, 100e-9, points_per_period=1000, low=0.0, high=4.0)
    assert measure.average(time, value, 0, 100e-9) == pytest.approx(1.0, rel=0.01)


# WORST CASES

def test_least_overlap_in_either_order():
    bands = [(600.0, 800.0), (500.0, 640.0), (760.0, 900.0)]
    # 640 against 600 is 6.67 %, 800 against 760 is 5.26 %
    assert measure.least_overlap_pct(bands) == pytest.approx(100 * 40 / 760)
    assert measure.least_overlap_pct(list(reversed(bands))) == pytest.approx(100 * 40 / 760)


def test_least_overlap_is_negative_for_a_gap():
    assert measure.least_overlap_pct([(500.0, 600.0), (620.0, 700.0)]) == pytest.approx(-100 * 20 / 620)


def test_least_overlap_rejects_a_garbled_band():
    with pytest.raises(MeasureError):
        measure.least_overlap_pct([(600.0, 500.0), (700.0, 800.0)])
    with pytest.raises(MeasureError):
        measure.least_overlap_pct([(600.0, 700.0)])


# FILES

def test_read_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    time, columns = measure.read_wrdata(str(path), ["v(b)", "v(a)"])
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert columns["v(b)"] == pytest.approx([2, 4, 6])
    assert columns["v(a)"] == pytest.approx([1, 3, 5])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 nan-ish\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
    " time v(c)\n 0 1\n 1e-9 2\n",
])
def test_read_wrdata_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path), ["v(a)"])


def test_read_wrdata_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])


def test_clock_frequency_of_a_known_clock():
    time = np.linspace(0, 100e-9, 20001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 400e6 * time)
    assert measure.clock_frequency(time, clock, 0.9, 10e-9) == pytest.approx(400e6, rel=1e-4)


def test_clock_frequency_ignores_edges_before_start():
    time = np.linspace(0, 100e-9, 20001)
    slow = np.sin(2 * np.pi * 100e6 * time)
    fast = np.sin(2 * np.pi * 300e6 * time)
    clock = np.where(time < 40e-9, slow, fast)
    assert measure.clock_frequency(time, clock, 0.0, 45e-9) == pytest.approx(300e6, rel=1e-3)


def test_clock_frequency_fails_with_too_few_edges():
    time = np.linspace(0, 20e-9, 2001)
    clock = np.sin(2 * np.pi * 100e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.clock_frequency(time, clock, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.clock_frequency(time, np.zeros_like(time), 0.0, 0.0)
