import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import measure  # noqa: E402
import ring_bench  # noqa: E402


# REGULATION WINDOW

def follower(control, low_knee, high_knee, slope=0.5, offset=0.6):
    """VREG of an LDO that follows B with slope between the knees and goes flat outside."""
    clipped = np.clip(control, low_knee, high_knee)
    return offset + slope * clipped


def test_window_finds_both_knees():
    control = np.arange(0.3, 1.8001, 0.01)
    vreg = follower(control, 0.82, 1.41)
    low, high, slope = ring_bench.regulation_window(control, vreg, 1.8, 1.07)
    assert low == pytest.approx(0.83, abs=0.011)
    assert high == pytest.approx(1.40, abs=0.011)
    assert slope == pytest.approx(0.5, rel=1e-6)


def test_window_stops_at_the_headroom():
    # with 1.8 V and 0.25 V of headroom, VREG may not pass 1.55 V, which a slope of 1 reaches at B = 1.45 V
    control = np.arange(0.3, 1.8001, 0.01)
    vreg = follower(control, 0.5, 1.7, slope=1.0, offset=0.1)
    low, high, _ = ring_bench.regulation_window(control, vreg, 1.8, 1.07)
    assert high == pytest.approx(1.45, abs=0.011)
    assert low == pytest.approx(0.51, abs=0.011)


def test_window_is_asymmetric_in_both_orders():
    control = np.arange(0.3, 1.8001, 0.01)
    first = ring_bench.regulation_window(control, follower(control, 0.7, 1.2), 1.8, 1.0)
    second = ring_bench.regulation_window(control, follower(control, 0.9, 1.5), 1.8, 1.0)
    assert first[0] < second[0] and first[1] < second[1]


@pytest.mark.parametrize("control, vreg, tap", [
    ([0.5, 0.6], [0.8, 0.85], 0.55),
    ([0.5, 0.7, 0.6, 0.8], [0.8, 0.9, 0.85, 0.95], 0.65),
    ([0.5, 0.6, 0.7, 0.8], [0.8, float("nan"), 0.9, 0.95], 0.65),
    ([0.5, 0.6, 0.7, 0.8], [0.8, 0.85, 0.9, 0.95], 0.9),
    ([0.5, 0.6, 0.7, 0.8], [0.95, 0.9, 0.85, 0.8], 0.65),
])
def test_window_refuses_bad_sweeps(control, vreg, tap):
    with pytest.raises(measure.MeasureError):
        ring_bench.regulation_window(control, vreg, 1.8, tap)


def test_window_refuses_a_tap_out_of_regulation():
    control = np.arange(0.3, 1.8001, 0.01)
    vreg = follower(control, 1.2, 1.5)
    with pytest.raises(measure.MeasureError):
        ring_bench.regulation_window(control, vreg, 1.8, 1.0)


# REGULATION MAP

def loaded_map(order=1):
    # VREG = 0.6 + B/2 - 0.01 V per mA of load
    control = np.arange(0.5, 1.5001, 0.01)
    sweeps = []
    for resistance in (2000.0, 1000.0, 500.0)[::order]:
        vreg = (0.6 + control / 2) / (1 + 10.0 / resistance)
        sweeps.append((resistance, vreg))
    return ring_bench.RegulationMap(1.8, control, sweeps)


def test_map_reads_between_loads_in_both_orders():
    for order in (1, -1):
        regulation = loaded_map(order)
        # at B = 1.0 V and 1.5 mA, 1.1 V less 15 mV
        assert regulation.vreg(1.0, 1.5e-3) == pytest.approx(1.085, abs=1e-3)
        # a lighter load reads higher
        assert regulation.vreg(1.0, 0.8e-3) > regulation.vreg(1.0, 1.5e-3)


def test_map_inverts_itself():
    regulation = loaded_map()
    control = regulation.control_for(1.085, 1.5e-3)
    assert control == pytest.approx(1.0, abs=2e-3)


def test_map_refuses_a_current_beyond_its_loads():
    regulation = loaded_map()
    with pytest.raises(measure.MeasureError):
        regulation.vreg(1.0, 5e-3)


def test_map_refuses_a_short_sweep():
    with pytest.raises(measure.MeasureError):
        ring_bench.RegulationMap(1.8, [0.5, 0.6, 0.7], [(1000.0, [1.0, 1.1]), (500.0, [1.0, 1.1, 1.2])])


# CYCLES

def ring_wave(frequency, vreg, stop=20e-9, points=40000):
    time = np.linspace(0, stop, points)
    level = vreg(time)
    phase = level / 2 * (1 + np.sin(2 * np.pi * np.cumsum(frequency(time)) * (time[1] - time[0])))
    return time, phase, level


def test_cycles_give_frequency_and_means():
    time, phase, level = ring_wave(lambda t: np.full_like(t, 500e6), lambda t: np.full_like(t, 1.2))
    ring = np.full_like(time, 2e-3)
    supply = np.full_like(time, 5e-3)
    cycles = ring_bench.ring_cycles(time, phase, level, ring, supply)
    assert cycles["frequency"] == pytest.approx(np.full(cycles["frequency"].size, 500e6), rel=1e-4)
    # rising and falling crossings each give eight or nine cycles in 20 ns
    assert 16 <= cycles["frequency"].size <= 19
    assert cycles["vreg"] == pytest.approx(np.full(cycles["vreg"].size, 1.2))
    assert cycles["ring"] == pytest.approx(np.full(cycles["ring"].size, 2e-3))
    assert cycles["supply"] == pytest.approx(np.full(cycles["supply"].size, 5e-3))


def test_cycles_follow_a_changing_supply():
    # a ring at 400 MHz below 20 ns and 800 MHz after
    time, phase, level = ring_wave(lambda t: np.where(t < 10e-9, 400e6, 800e6),
                                   lambda t: np.where(t < 10e-9, 1.1, 1.2))
    cycles = ring_bench.ring_cycles(time, phase, level, np.zeros_like(time), np.zeros_like(time))
    slow = ring_bench.select(cycles, 1e-9, 9.5e-9)
    fast = ring_bench.select(cycles, 11e-9, 20e-9)
    assert np.mean(slow["frequency"]) == pytest.approx(400e6, rel=2e-3)
    assert np.mean(fast["frequency"]) == pytest.approx(800e6, rel=2e-3)
    assert np.mean(fast["vreg"]) > np.mean(slow["vreg"])


def test_a_window_of_one_and_a_half_periods_holds_a_whole_cycle():
    time, phase, level = ring_wave(lambda t: np.full_like(t, 500e6), lambda t: np.full_like(t, 1.2))
    cycles = ring_bench.ring_cycles(time, phase, level, np.zeros_like(time), np.zeros_like(time))
    for start in np.arange(0.0, 2e-9, 0.25e-9):
        inside = ring_bench.select(cycles, start, start + 3e-9)
        assert inside["frequency"].size >= 1
        assert inside["frequency"] == pytest.approx(np.full(inside["frequency"].size, 500e6), rel=1e-4)


def test_window_means_are_exact_on_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    ramp = 2 * time
    (mean,) = ring_bench.window_means(time, (ramp,), [0.5], [3.5])
    assert mean[0] == pytest.approx(4.0)


def test_cycles_refuse_a_stopped_ring():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(measure.MeasureError):
        ring_bench.ring_cycles(time, np.zeros_like(time), np.full_like(time, 1.2), time, time)


# READING A HOLD

def hold(levels, frequency=lambda v: 600e6 * (1 + 3.0 * (v - 1.2))):
    levels = np.asarray(levels, dtype=float)
    return {"vreg": levels, "frequency": frequency(levels), "ring": 2e-3 + 8e-3 * (levels - 1.2),
            "supply": 5e-3 + 8e-3 * (levels - 1.2), "start": np.arange(levels.size) * 1e-9,
            "stop": np.arange(1, levels.size + 1) * 1e-9}


def test_read_fits_a_spread_hold():
    result = ring_bench.read_at(hold([1.195, 1.198, 1.204, 1.207]), 1.2)
    assert result["frequency"] == pytest.approx(600e6, rel=1e-9)
    assert result["frequency_slope"] == pytest.approx(1.8e9, rel=1e-6)
    assert result["ring"] == pytest.approx(2e-3, rel=1e-9)


def test_read_moves_a_narrow_hold_along_the_hints():
    hints = {"frequency": 3.0 / (1 + 3.0 * 0.003), "ring": 8e-3, "supply": 8e-3}
    above = ring_bench.read_at(hold([1.203, 1.2031]), 1.2, hints)
    below = ring_bench.read_at(hold([1.197, 1.1971]), 1.2, hints)
    # read from either side, the hold lands near 600 MHz, and never on the far side of it
    assert above["frequency"] == pytest.approx(600e6, rel=2e-3)
    assert below["frequency"] == pytest.approx(600e6, rel=2e-3)
    assert above["offset"] < 0 < below["offset"]


def test_read_refuses_a_far_target_and_a_missing_slope():
    with pytest.raises(measure.MeasureError):
        ring_bench.read_at(hold([1.195, 1.205]), 1.25)
    with pytest.raises(measure.MeasureError):
        ring_bench.read_at(hold([1.2, 1.2001]), 1.2)
    with pytest.raises(measure.MeasureError):
        ring_bench.read_at(hold([]), 1.2, {"frequency": 3.0, "ring": 0.0, "supply": 0.0})


def test_lock_level_finds_the_target_from_either_side():
    level, inside = ring_bench.lock_level(hold([1.195, 1.2, 1.205]), 609e6)
    assert level == pytest.approx(1.205, abs=1e-6)
    assert inside
    level, inside = ring_bench.lock_level(hold([1.195, 1.2, 1.205]), 591e6)
    assert level == pytest.approx(1.195, abs=1e-6)
    assert inside
    _, inside = ring_bench.lock_level(hold([1.195, 1.2, 1.205]), 700e6)
    assert not inside


def test_lock_level_refuses_a_falling_band():
    with pytest.raises(measure.MeasureError):
        ring_bench.lock_level(hold([1.195, 1.2, 1.205], lambda v: 600e6 * (1 - 3.0 * (v - 1.2))), 600e6)


# SCHEDULE AND START

def test_schedule_places_holds_and_band_pins():
    holds = [ring_bench.Hold(0, 1.0, 2, 1e9), ring_bench.Hold(5, 1.1, 1, 0.5e9)]
    stop, control, pins = ring_bench.schedule(holds, start_ns=2.0, switch_ns=0.5, edge_ns=0.05)
    # 2 ns to start and 2.5 cycles at 1 GHz, then 0.5 ns and 1.5 cycles at 500 MHz
    assert holds[0].settled == pytest.approx(2.0) and holds[0].stop == pytest.approx(4.5)
    assert holds[1].settled == pytest.approx(5.0) and holds[1].stop == pytest.approx(8.0)
    assert stop == pytest.approx(8.0)
    assert control[0] == (0.0, 1.0) and control[-1] == (pytest.approx(8.0), 1.1)
    # band 5 is 101, least significant bit first
    assert [pin[-1][1] for pin in pins] == [1, 0, 1]
    assert [pin[0][1] for pin in pins] == [0, 0, 0]
    assert all(np.all(np.diff([t for t, _ in pin]) >= 0) for pin in pins)


def test_hold_refuses_a_bad_band():
    with pytest.raises(measure.MeasureError):
        ring_bench.Hold(8, 1.0, 2, 1e9)
    with pytest.raises(measure.MeasureError):
        ring_bench.schedule([])


def test_square_law_passes_through_its_reference():
    current = ring_bench.current_at(1.2, 1.2, 2e-3, 8e-3)
    assert current == pytest.approx(2e-3)
    slope = (ring_bench.current_at(1.201, 1.2, 2e-3, 8e-3) - ring_bench.current_at(1.199, 1.2, 2e-3, 8e-3)) / 0.002
    assert slope == pytest.approx(8e-3, rel=1e-3)
    assert ring_bench.current_at(0.5, 1.2, 2e-3, 8e-3) == 0.0


# BAND FIGURES

def test_span_takes_the_narrowest_side_in_both_orders():
    tap = [1000.0, 800.0]
    wide = (700.0, 1500.0)
    narrow = (720.0, 880.0)  # 10 % above the tap, 11.1 % below
    assert ring_bench.span_pct(tap, [wide, narrow]) == pytest.approx(10.0)
    assert ring_bench.span_pct(tap[::-1], [narrow, wide]) == pytest.approx(10.0)


def test_span_refuses_ends_that_miss_the_tap():
    with pytest.raises(measure.MeasureError):
        ring_bench.span_pct([1000.0], [(1100.0, 1500.0)])
    with pytest.raises(measure.MeasureError):
        ring_bench.span_pct([1000.0, 800.0], [(700.0, 1500.0)])


RANGE_NAMES = ["f_band0_bottom_mhz", "f_band0_top_mhz", "f_band1_bottom_mhz", "f_band1_top_mhz",
               "f_band2_bottom_mhz", "f_band2_top_mhz", "band_bottom", "band_top", "f_low_mhz", "f_high_mhz",
               "overlap_pct"]


def test_range_figures_take_the_lowest_bottom_and_the_highest_top():
    # band 1 reaches lowest at the window's bottom and band 0 highest at its top; band 2 has
    # both the lowest top (900 MHz) and the highest bottom (480 MHz)
    bands = [(450e6, 1495e6), (296e6, 1000e6), (480e6, 900e6)]
    figures = ring_bench.range_figures(bands)
    assert [name for name, _ in figures] == RANGE_NAMES
    values = dict(figures)
    assert values["f_low_mhz"] == pytest.approx(296.0, abs=1e-9)
    assert values["f_high_mhz"] == pytest.approx(1495.0, abs=1e-9)
    assert (values["band_bottom"], values["band_top"]) == (1, 0)
    assert isinstance(values["band_bottom"], int) and isinstance(values["band_top"], int)
    assert values["f_band1_bottom_mhz"] == pytest.approx(296.0, abs=1e-9)
    assert values["f_band1_top_mhz"] == pytest.approx(1000.0, abs=1e-9)
    # sorted by centre: (296, 1000) / (480, 900) / (450, 1495); 100 x (900 - 450) / 450 = 100 %
    assert values["overlap_pct"] == pytest.approx(100.0, abs=1e-9)


def test_range_figures_in_the_other_order():
    bands = [(480e6, 900e6), (296e6, 1000e6), (450e6, 1495e6)]
    values = dict(ring_bench.range_figures(bands))
    assert values["f_low_mhz"] == pytest.approx(296.0, abs=1e-9)
    assert values["f_high_mhz"] == pytest.approx(1495.0, abs=1e-9)
    assert (values["band_bottom"], values["band_top"]) == (1, 2)
    assert values["f_band0_bottom_mhz"] == pytest.approx(480.0, abs=1e-9)
    assert values["f_band2_top_mhz"] == pytest.approx(1495.0, abs=1e-9)
    assert values["overlap_pct"] == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("bands", [[], [(450e6, 900e6)], [(450e6, 900e6), (1000e6, 296e6)],
                                   [(450e6, 900e6), (float("nan"), 1000e6)]])
def test_range_figures_refuse_missing_or_garbled_bands(bands):
    with pytest.raises(measure.MeasureError):
        ring_bench.range_figures(bands)


def test_step_room_finds_the_tightest_band():
    tap = [1150.0, 1000.0]  # a 15 % step, so half a step is 7.5 %
    bands = [(800.0, 2000.0), (700.0, 1200.0)]
    room = ring_bench.step_room_pct(tap, bands)
    assert room == pytest.approx(100 * (1200.0 / (1000.0 * 1.075 * 13 / 12) - 1), rel=1e-6)
    assert room < 3.1


def test_pair_gives_gain_through_the_ldo_and_the_lock_point():
    class Point:
        def __init__(self, control, level):
            self.control = [(0.0, control)]
            self.level = level

    # VREG = 0.6 + B/2 along the pair, and the band rises 1.8 GHz per volt of VREG
    runs = (Point(1.0, 1.1), Point(1.04, 1.12))
    first, second = hold([1.101, 1.102, 1.103]), hold([1.118, 1.119, 1.120])
    frequency = lambda v: 600e6 * (1 + 3.0 * (v - 1.2))  # noqa: E731
    result, control, gain, inside = ring_bench.read_pair(runs, first, second, frequency(1.11))
    assert inside
    assert control == pytest.approx(1.02, abs=1e-6)
    assert gain == pytest.approx(0.9e9, rel=1e-6)
    assert result["frequency"] == pytest.approx(frequency(1.11), rel=1e-9)
    # with the runs swapped, the slope and the gain keep their sign
    _, control, gain, _ = ring_bench.read_pair(runs[::-1], second, first, frequency(1.11))
    assert gain == pytest.approx(0.9e9, rel=1e-6)
    assert control == pytest.approx(1.02, abs=1e-6)
