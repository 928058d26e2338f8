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


REFERENCE_EDGES = 10e-9 + 20e-9 * np.arange(10)


def test_pair_in_turn_gives_the_sign_of_divider_lag():
    lag = np.array([0.5, -0.2, 0.1, 0.05, -0.02, 0.0, 0.01, 0.02, -0.01, 0.0]) * 1e-9
    errors = measure.pair_in_turn(REFERENCE_EDGES, REFERENCE_EDGES + lag, 20e-9)
    assert errors == pytest.approx(lag, abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_pair_in_turn_follows_an_error_past_half_a_period(sign):
    error = sign * np.array([0.1, 4, 9, 12, 14, 12, 8, 3, 1, 0.2]) * 1e-9
    divider = np.concatenate(([-15e-9], REFERENCE_EDGES + error, [215e-9]))
    assert measure.pair_in_turn(REFERENCE_EDGES, divider, 20e-9) == pytest.approx(error, abs=1e-18)


def test_pair_in_turn_skips_divider_edges_before_the_first_pair():
    divider = np.concatenate(([-7e-9, 3e-9], REFERENCE_EDGES + 0.3e-9))
    assert measure.pair_in_turn(REFERENCE_EDGES, divider, 20e-9) == pytest.approx([0.3e-9] * 10, abs=1e-18)


@pytest.mark.parametrize("divider", [
    np.delete(REFERENCE_EDGES + 1e-9, 5),
    np.sort(np.append(REFERENCE_EDGES + 1e-9, REFERENCE_EDGES[4] + 6e-9)),
    (REFERENCE_EDGES + 1e-9)[:9],
    REFERENCE_EDGES + 10.5e-9,
    np.array([]),
])
def test_pair_in_turn_fails_on_a_missing_extra_or_unpaired_edge(divider):
    with pytest.raises(MeasureError):
        measure.pair_in_turn(REFERENCE_EDGES, divider, 20e-9)


def test_pair_in_turn_fails_on_a_slipped_cycle_or_garbled_edges():
    error = np.array([0.1, 8, 16, 22, 26, 22, 16, 8, 1, 0.2]) * 1e-9
    with pytest.raises(MeasureError):
        measure.pair_in_turn(REFERENCE_EDGES, REFERENCE_EDGES + error, 20e-9)
    garbled = REFERENCE_EDGES + 1e-9
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        measure.pair_in_turn(REFERENCE_EDGES, garbled, 20e-9)
    with pytest.raises(MeasureError):
        measure.pair_in_turn(REFERENCE_EDGES[::-1], REFERENCE_EDGES, 20e-9)
    with pytest.raises(MeasureError):
        measure.pair_in_turn(REFERENCE_EDGES, REFERENCE_EDGES, 0.0)


def test_between_keeps_the_edges_of_the_window():
    edges = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert measure.between(edges, 2.0, 4.0) == pytest.approx([2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.between(edges, 4.0, 2.0)


def test_mean_period_skips_the_start_up_edges():
    early = np.array([10e-9, 27e-9, 46e-9, 66e-9, 87e-9])
    late = 107e-9 + 20.5e-9 * np.arange(10)
    assert measure.mean_period(np.concatenate((early, late)), 100e-9) == pytest.approx(20.5e-9, rel=1e-9)


def test_mean_period_needs_enough_settled_edges():
    with pytest.raises(MeasureError):
        measure.mean_period([10e-9, 30e-9, 110e-9, 130e-9, 150e-9], 100e-9)


def test_final_window_ends_at_the_last_edge():
    edges = 5e-9 + 20e-9 * np.arange(30)
    start, stop = measure.final_window(edges, 8, 20e-9)
    assert stop == pytest.approx(edges[-1])
    assert start == pytest.approx(edges[-9])
    with pytest.raises(MeasureError):
        measure.final_window(edges[:8], 8, 20e-9)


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


def test_lock_time_rejects_garbled_input():
    times = np.arange(40) * 20e-9
    errors = np.zeros(40)
    for bad_times, bad_errors, tolerance in ((times, np.where(times > 0.5e-6, np.nan, 0.0), 14e-12),
                                             (times[::-1], errors, 14e-12), (times, errors, float("nan"))):
        with pytest.raises(MeasureError):
            measure.lock_time(bad_times, bad_errors, tolerance, 20)



def test_static_phase_is_positive_when_the_divider_lags():
    reference = 20e-9 * np.arange(40)
    divider = reference + np.where(np.arange(40) < 30, 1e-9, 40e-12)
    errors = measure.pair_in_turn(reference, divider, 20e-9)
    assert measure.static_phase_ps(errors, 10) == pytest.approx(40.0)
    errors = measure.pair_in_turn(reference, reference - 25e-12, 20e-9)
    assert measure.static_phase_ps(errors, 10) == pytest.approx(-25.0)


def test_static_phase_refuses_a_short_record():
    with pytest.raises(MeasureError):
        measure.static_phase_ps(np.full(7, 10e-12), 8)
    with pytest.raises(MeasureError):
        measure.static_phase_ps([], 1)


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


def test_average_cuts_the_window():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where((time >= 39e-9) & (time <= 61e-9), 1.0, 5.0)
    assert measure.average(time, value, 40e-9, 60e-9) == pytest.approx(1.0, rel=1e-9)


def test_average_weights_by_time_on_an_uneven_grid():
    # ten coarse points at 2, then a thousand dense points at 0
    time = np.concatenate((np.arange(10) * 1e-9, np.linspace(10e-9, 20e-9, 1001)))
    value = np.concatenate((np.full(10, 2.0), np.zeros(1001)))
    # 2 over 0 to 9 ns, a ramp down to 0 at 10 ns, then 0
    assert measure.average(time, value, 0, 20e-9) == pytest.approx(19 / 20, rel=1e-9)
    assert measure.average(time, 2.0 - value, 0, 20e-9) == pytest.approx(2 - 19 / 20, rel=1e-9)


def test_fourier_amplitude_cuts_the_window():
    time = np.linspace(0, 400e-9, 40001)
    amplitude = np.where((time >= 90e-9) & (time <= 310e-9), 1.0e-3, 5.0e-3)
    value = amplitude * np.sin(2 * math.pi * 50e6 * time)
    assert measure.fourier_amplitude(time, value, 50e6, 100e-9, 300e-9) == pytest.approx(1.0e-3, rel=0.01)


def test_power_of_a_delivering_supply():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time >= 39e-9) & (time <= 61e-9), -5e-3, -20e-3)
    assert measure.power_mw(time, current, 1.8, 40e-9, 60e-9) == pytest.approx(9.0, rel=1e-9)


def test_power_is_weighted_by_time():
    time = np.concatenate((np.arange(10) * 1e-9, np.linspace(10e-9, 20e-9, 1001)))
    current = np.concatenate((np.full(10, -2e-3), np.full(1001, -1e-3)))
    # 2 mA over 9 ns, a 1 ns ramp, 1 mA over 10 ns, at 1.8 V
    assert measure.power_mw(time, current, 1.8, 0, 20e-9) == pytest.approx(1.8 * 29.5 / 20, rel=1e-9)


def test_power_refuses_a_supply_that_sinks_current():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.power_mw(time, np.full(101, 5e-3), 1.8, 0, 100e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(time, np.zeros(101), 1.8, 0, 100e-9)


def test_spur_of_a_known_ripple():
    # 1 mV at 50 MHz through 2.66 GHz/V: 20 log10(1e-3 * 2.66e9 / 100e6)
    assert measure.spur_dbc(1e-3, 2.66e9, 50e6) == pytest.approx(-31.50, abs=0.01)
    assert measure.spur_dbc(2e-3, 2.66e9, 50e6) - measure.spur_dbc(1e-3, 2.66e9, 50e6) == \
        pytest.approx(6.02, abs=0.01)


def test_spur_refuses_a_nil_or_negative_input():
    for ripple, gain, f_ref in ((0.0, 2.66e9, 50e6), (1e-3, -2.66e9, 50e6), (1e-3, 2.66e9, 0.0)):
        with pytest.raises(MeasureError):
            measure.spur_dbc(ripple, gain, f_ref)


def test_spur50_takes_the_tone_of_the_window():
    time = np.linspace(0, 400e-9, 40001)
    amplitude = np.where((time >= 90e-9) & (time <= 310e-9), 1.0e-3, 8.0e-3)
    vreg = 1.2 + amplitude * np.sin(2 * math.pi * 50e6 * time) + 4e-3 * np.sin(2 * math.pi * 25e6 * time)
    assert measure.spur50_dbc(time, vreg, 2.66e9, 50e6, 100e-9, 300e-9) == pytest.approx(-31.50, abs=0.1)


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


def test_worst_step_first_and_last():
    assert measure.worst_step_pct([1000.0, 900.0, 850.0, 800.0]) == pytest.approx(100 * (1000 / 900 - 1))
    assert measure.worst_step_pct([1000.0, 950.0, 900.0, 800.0]) == pytest.approx(12.5)


def test_worst_step_refuses_bands_that_do_not_fall():
    for frequencies in ([800.0, 900.0, 1000.0], [1000.0, 900.0, 900.0], [1000.0, 1100.0, 900.0],
                        [1000.0], [1000.0, 0.0]):
        with pytest.raises(MeasureError):
            measure.worst_step_pct(frequencies)


def test_nearest_band_in_both_orders():
    falling = [900e6, 800e6, 700e6, 600e6]
    assert measure.nearest_band(falling, 730e6) == 2
    assert measure.nearest_band(falling, 770e6) == 1
    rising = list(reversed(falling))
    assert measure.nearest_band(rising, 730e6) == 1
    assert measure.nearest_band(rising, 770e6) == 2
    with pytest.raises(MeasureError):
        measure.nearest_band([], 700e6)


# SEARCHES AND CODES

def test_slope_in_either_order():
    assert measure.slope(1.0, 700e6, 1.05, 740e6) == pytest.approx(800e6)
    assert measure.slope(1.05, 740e6, 1.0, 700e6) == pytest.approx(800e6)
    assert measure.slope(1.71, 705e6, 1.89, 687e6) == pytest.approx(-100e6)
    assert measure.slope(1.89, 687e6, 1.71, 705e6) == pytest.approx(-100e6)


def test_slope_refuses_equal_x():
    with pytest.raises(MeasureError):
        measure.slope(1.0, 700e6, 1.0, 710e6)


@pytest.mark.parametrize("gain", [1e9, -1e9])
def test_secant_step_goes_toward_the_target(gain):
    def frequency(v):
        return 700e6 + gain * (v - 1.0)
    v0, v1 = 1.0, 1.02
    for target, expected in ((710e6, 1.01), (730e6, 1.03), (690e6, 0.99)):
        # on the falling curve the same targets lie on the other side of 1.0 V
        expected = expected if gain > 0 else 2.0 - expected
        step = measure.secant_step(v0, frequency(v0), v1, frequency(v1), target, 0.8, 1.4)
        assert step == pytest.approx(expected)


def test_secant_step_is_clamped_to_the_window():
    assert measure.secant_step(1.0, 700e6, 1.02, 720e6, 2000e6, 0.8, 1.35) == 1.35
    assert measure.secant_step(1.0, 700e6, 1.02, 720e6, 100e6, 0.8, 1.35) == 0.8


def test_secant_step_refuses_a_flat_pair_or_a_nan():
    with pytest.raises(MeasureError):
        measure.secant_step(1.0, 700e6, 1.02, 700e6, 710e6, 0.8, 1.35)
    with pytest.raises(MeasureError):
        measure.secant_step(1.0, 700e6, 1.0, 720e6, 710e6, 0.8, 1.35)
    with pytest.raises(MeasureError):
        measure.secant_step(1.0, 700e6, 1.02, float("nan"), 710e6, 0.8, 1.35)


def test_code_bits_least_significant_first():
    assert measure.code_bits(1, 6) == [1, 0, 0, 0, 0, 0]
    assert measure.code_bits(0b100110, 6) == [0, 1, 1, 0, 0, 1]
    assert measure.code_bits(13, 4) == [1, 0, 1, 1]
    assert measure.code_bits(4, 3) == [0, 0, 1]


def test_code_bits_refuses_a_code_that_does_not_fit():
    for code, width in ((64, 6), (-1, 6), (8, 3), (2.0, 3)):
        with pytest.raises(MeasureError):
            measure.code_bits(code, width)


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
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 1\n",
    " time v(a)\n 0 1\n 1e-9 inf\n 2e-9 1\n",
    " time v(a)\n 0 1\n 1e-9 -inf\n 2e-9 1\n",
    " time v(a)\n 0 1\n nan 2\n 2e-9 1\n",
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
