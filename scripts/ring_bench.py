#!/usr/bin/env python3
"""Ring bench: the bands of the regulated ring over the control window."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from spice import Bench, SimulationError, values  # noqa: E402

SEARCH_TAP = 0.597
WINDOW_LOW = 0.80
HEADROOM = 0.36
BANDS = range(8)
# The LDO takes about 80 ns at tt to recover from the ring's start, so edges are counted from 90 ns.
SETTLE_NS = 90
STOP_NS = 130
SLOW_STOP_NS = 330
SLOW_BELOW_V = 0.9
LEAST_EDGES = 4

DECK = """ring and regulator at {corner}
{includes}
vsupply vdd 0 {vdd}
vctl ctl 0 1.0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* BLOCKS
xbias 0 ib_cp ib_dn ib_ldo ib_buf vdd 0 bias
xldo ctl vreg ib_ldo 0 vdd 0 ldo
xring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
xbuf0 p0 p4 clk0 ib_buf vdd 0 level_buffer
xbuf180 p4 p0 clk180 ib_buf vdd 0 level_buffer
xbuf90 p2 p6 clk90 ib_buf vdd 0 level_buffer
xbuf270 p6 p2 clk270 ib_buf vdd 0 level_buffer
xbufdiv p1 p5 ring_clk ib_buf vdd 0 level_buffer
xbufdummy p3 p7 dummy ib_buf vdd 0 level_buffer

* LOADS
* clock spine on the four outputs, prescaler input on the divider feed
cspine0 clk0 0 150f
cspine180 clk180 0 150f
cspine90 clk90 0 150f
cspine270 clk270 0 150f
cprescaler ring_clk 0 12f
cdummy dummy 0 10f

* the ring sits at its balanced point after the operating point, so one node is held low
.ic v(p0)=0
.options method=trap klu
.control
set num_threads=1
save v(clk0) i(vsupply)
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

POINT = """alter vctl dc={vctl}
alter vsupply dc={vdd}
alter vband0 dc={b0}
alter vband1 dc={b1}
alter vband2 dc={b2}
tran 25p {stop}n 0 25p
let supply = 0
meas tran supply avg i(vsupply) from={settle}n to={stop}n
echo point {index} $&supply
wrdata point{index}.txt v(clk0)
destroy all
"""


def measure_points(bench, name, points):
    """Frequency (Hz) and supply current (A) at each (band, vctl, vdd) point."""
    text = []
    for index, (band, vctl, vdd) in enumerate(points):
        text.append(POINT.format(vctl=f"{vctl:.5f}", vdd=f"{vdd:.4f}", b0=vdd * (band & 1),
                                 b1=vdd * ((band >> 1) & 1), b2=vdd * ((band >> 2) & 1),
                                 stop=STOP_NS if vctl >= SLOW_BELOW_V else SLOW_STOP_NS, settle=SETTLE_NS,
                                 index=index))
    deck = DECK.format(corner=bench.corner, includes=bench.includes(), vdd=bench.vdd,
                       points="".join(text))
    output, _ = bench.run(name, deck)
    found = values(output, "point")
    results = []
    for index, point in enumerate(points):
        if str(index) not in found or len(found[str(index)]) != 1:
            raise SimulationError(f"{name}: no result for point {index} {point}")
        time, columns = measure.read_wrdata(os.path.join(bench.folder, f"point{index}.txt"), ["v(clk0)"])
        try:
            frequency = measure.clock_frequency(time, columns["v(clk0)"], point[2] / 2, SETTLE_NS * 1e-9,
                                                LEAST_EDGES)
        except measure.MeasureError as error:
            raise SimulationError(f"{name}: the ring gave no clock at {point}: {error}") from error
        results.append((frequency, -found[str(index)][0]))
        bench.note(f"{name}: band {point[0]} vctl {point[1]:.4f} V vdd {point[2]:.3f} V: "
                   f"{results[-1][0] / 1e6:.2f} MHz, {results[-1][1] * 1e3:.3f} mA")
    return results


def search_tap_frequencies(bench):
    tap = SEARCH_TAP * bench.vdd
    results = measure_points(bench, "ring_tap", [(band, tap, bench.vdd) for band in BANDS])
    return [frequency for frequency, _ in results]


def nearest_band(frequencies, target):
    return min(BANDS, key=lambda band: abs(frequencies[band] - target))


def lock_voltage(bench, band, target, start, start_frequency):
    """Control voltage at which band runs at target, by secant steps, and the gain there."""
    low, high = WINDOW_LOW, bench.vdd - HEADROOM
    step = 0.05 if start_frequency < target else -0.05
    v0, f0 = start, start_frequency
    v1 = min(max(start + step, low), high)
    f1 = measure_points(bench, "ring_lock0", [(band, v1, bench.vdd)])[0][0]
    for attempt in range(1, 5):
        if f1 == f0:
            raise SimulationError("the ring's frequency does not move with the control voltage")
        v2 = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, low), high)
        f2 = measure_points(bench, f"ring_lock{attempt}", [(band, v2, bench.vdd)])[0][0]
        v0, f0, v1, f1 = v1, f1, v2, f2
        if abs(f1 - target) < 0.001 * target:
            break
    gain = (f1 - f0) / (v1 - v0) if v1 != v0 else float("nan")
    if abs(f1 - target) > 0.005 * target:
        raise SimulationError(f"band {band} does not reach {target / 1e6:.0f} MHz in the window "
                              f"({f1 / 1e6:.1f} MHz at {v1:.3f} V)")
    if abs(v1 - v0) < 0.01:
        slope = measure_points(bench, "ring_gain", [(band, v1 - 0.025, bench.vdd),
                                                    (band, v1 + 0.025, bench.vdd)])
        gain = (slope[1][0] - slope[0][0]) / 0.05
    return v1, gain


def main():
    bench = Bench("ring")
    vdd = bench.vdd
    low, tap, high = WINDOW_LOW, SEARCH_TAP * vdd, vdd - HEADROOM
    grid_voltages = (low, (low + tap) / 2, tap, (tap + high) / 2, high)
    points = [(band, v, vdd) for band in BANDS for v in grid_voltages]
    results = measure_points(bench, "ring_bands", points)
    grid = {(band, v): result for (band, v, _), result in zip(points, results)}

    bands = [(grid[(band, low)][0], grid[(band, high)][0]) for band in BANDS]
    for band, (f_low, f_high) in enumerate(bands):
        print(f"f_band{band}_low_mhz = {f_low / 1e6:.2f}")
        print(f"f_band{band}_tap_mhz = {grid[(band, tap)][0] / 1e6:.2f}")
        print(f"f_band{band}_high_mhz = {f_high / 1e6:.2f}")
    print(f"f_low_mhz = {min(result[0] for result in results) / 1e6:.2f}")
    print(f"f_high_mhz = {max(result[0] for result in results) / 1e6:.2f}")
    print(f"overlap_pct = {measure.least_overlap_pct(bands):.2f}")
    tap_frequencies = [grid[(band, tap)][0] for band in BANDS]
    steps = [100 * (tap_frequencies[band] / tap_frequencies[band + 1] - 1) for band in range(7)]
    print(f"tap_step_max_pct = {max(steps):.2f}")

    band = nearest_band(tap_frequencies, 700e6)
    gain_points = measure_points(bench, "ring_gain", [(band, tap - 0.025, vdd), (band, tap + 0.025, vdd),
                                                      (band, tap, vdd - 0.05), (band, tap, vdd + 0.05)])
    print(f"gain_band = {band}")
    print(f"kvco_ghz_per_v = {(gain_points[1][0] - gain_points[0][0]) / 0.05 / 1e9:.4f}")
    print(f"supply_mhz_per_v = {(gain_points[3][0] - gain_points[2][0]) / 0.1 / 1e6:.2f}")
    print(f"supply_ma = {grid[(band, tap)][1] * 1e3:.3f}")
    print(f"cpu_s = {bench.cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
