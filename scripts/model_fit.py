#!/usr/bin/env python3
"""Fit of the real-number model to block simulations at one corner."""
import math
from concurrent.futures import ThreadPoolExecutor
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import measure  # noqa: E402
from spice import Bench, SimulationError, values  # noqa: E402

BANDS = 8
# V(B) of the tuning table, as fractions of VDD: the preset taps, and one point above them.
TABLE_FRACTIONS = (0.53, 0.56, 0.597, 0.635, 0.67, 0.72)
SEARCH_FRACTION = 0.597
# Each band runs once while VREG ramps across the table, and every ring period gives one
# frequency at the VREG of its middle. A ramp of 12 to 22 ns is slow against the ring's own
# settling, which takes about a period. The four fast bands take the short ramp, which still
# gives them eight periods or more. The ring starts during the flat first 4 ns, and the margin
# lets the slowest band's first and last periods fall outside the table.
RAMP_SETTLE_NS = 4
RAMP_NS = {0: 12, 1: 12, 2: 12, 3: 12, 4: 22, 5: 22, 6: 22, 7: 22}
RAMP_MARGIN_V = 0.035
FLAT_NS = 12
RING_STEP_PS = 25
SUPPLY_STEP = 0.05
SUPPLY_STEP_AT_NS = 0.5
SUPPLY_EDGE_NS = 0.5
GATE_RAIL_HZ = 1e6
GATE_RAIL_PHASE_DEG = 5
LDO_LOW = 0.40
LDO_MAP_POINTS = 22
LDO_RAMP_START_US = 4
PSRR_FREQUENCIES = (1e6, 5e6, 20e6)
IP_CODES = (12, 24, 63)
IP_NOMINAL = 24
ALPHA_NOMINAL = 13
ALPHA_RATIO = ALPHA_NOMINAL / 16
BIAS_STAND_IN = 10e-6
DIVIDER_DELAY_S = 0.4e-9
CAP_HZ = 1e6

CODES = """vip0 ip0 0 {ip0}
vip1 ip1 0 {ip1}
vip2 ip2 0 {ip2}
vip3 ip3 0 {ip3}
vip4 ip4 0 {ip4}
vip5 ip5 0 {ip5}
valpha0 alpha0 0 {a0}
valpha1 alpha1 0 {a1}
valpha2 alpha2 0 {a2}
valpha3 alpha3 0 {a3}
"""


def code_levels(vdd, ip=IP_NOMINAL, alpha=ALPHA_NOMINAL):
    levels = {f"ip{bit}": vdd * ((ip >> bit) & 1) for bit in range(6)}
    levels.update({f"a{bit}": vdd * ((alpha >> bit) & 1) for bit in range(4)})
    return levels


# RING
# The ring and its six level buffers with their loads, as in the ring bench, on a VREG held
# by the bench. The regulator's map from V(B) to VREG comes from its own deck, so each point
# needs no regulator start-up and runs for 16 ns.
RING_DECK = """ring on its regulated supply at {corner}
{includes}
vsupply vdd 0 pwl(0 {vdd} 1 {vdd})
vreg_source vreg 0 pwl(0 1.2 1 1.2)
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
xclocks vreg band0 band1 band2 clk0 clk90 clk180 clk270 ring_clk vdd 0 pll_clocks
xprescaler ring_clk 0 prescaled vdd 0 prescaler
xspine clk0 clk90 clk180 clk270 0 clock_spine
* the ring sits at its balanced point after the operating point, so one node is held low
.ic v(xclocks.p0)=0
.options method=trap klu
.control
set num_threads=1
save v(clk0) i(vreg_source)
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
"""

RING_RUN = """alter vreg_source pwl=[ 0 {start:.5f} {settle}n {start:.5f} {stop}n {end:.5f} ]
alter vsupply pwl=[ 0 {supply_start:.4f} {step_at}n {supply_start:.4f} {step_end}n {vdd:.4f} ]
alter vband0 dc={b0}
alter vband1 dc={b1}
alter vband2 dc={b2}
tran {step}p {stop}n 0 {step}p
wrdata ring{index}.txt v(clk0) i(vreg_source)
destroy all
"""


def ring_periods(time, clock, current, level, settle, vreg_at):
    """Frequency, VREG and supply current of every ring period after settle. vreg_at gives
    VREG at a time; a period takes the VREG of its middle and its mean current."""
    edges = measure.crossings(time, clock, level, "rise")
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise SimulationError(f"the ring gave {edges.size} rising edges after {settle:.3e} s, 3 needed")
    middles = (edges[:-1] + edges[1:]) / 2
    frequencies = 1 / np.diff(edges)
    currents = np.array([measure.average(time, current, start, stop) for start, stop in zip(edges[:-1], edges[1:])])
    return vreg_at(middles), frequencies, currents


def on_grid(vreg, values_, grid, what):
    """Values of a ramp at the table's VREG points. A table end may lie beyond the ramp's
    first or last period by at most one period's step, and is then extrapolated from the
    two nearest periods."""
    vreg = np.asarray(vreg, dtype=float)
    values_ = np.asarray(values_, dtype=float)
    if vreg.size < 3 or np.any(np.diff(vreg) <= 0):
        raise SimulationError(f"{what}: VREG does not rise along the ramp")
    if vreg[0] - grid[0] > vreg[1] - vreg[0] or grid[-1] - vreg[-1] > vreg[-1] - vreg[-2]:
        raise SimulationError(f"{what}: the ramp's periods span {vreg[0]:.4f} to {vreg[-1]:.4f} V, "
                              f"not the table's {grid[0]:.4f} to {grid[-1]:.4f} V")
    result = []
    for point in grid:
        if point < vreg[0]:
            k = 0
        elif point > vreg[-1]:
            k = vreg.size - 2
        else:
            result.append(float(np.interp(point, vreg, values_)))
            continue
        slope = (values_[k + 1] - values_[k]) / (vreg[k + 1] - vreg[k])
        result.append(float(values_[k] + slope * (point - vreg[k])))
    return result


def ring_runs(bench, runs, name="fit_ring", first=0):
    """One transient per (band, vreg_start, vreg_end, vdd, vdd_start). The supply starts at
    vdd_start, where the operating point is taken, and steps to vdd early in the settling time.
    A ramp gives every period along it, a flat run its mean; returns (vreg, frequency, current)
    arrays for each run. Waveform files are numbered from first."""
    text = []
    for index, (band, start, end, vdd, vdd_start) in enumerate(runs, first):
        stop = RAMP_SETTLE_NS + (RAMP_NS[band] if end != start else FLAT_NS)
        text.append(RING_RUN.format(start=start, end=end, settle=RAMP_SETTLE_NS, stop=stop, vdd=vdd,
                                    supply_start=vdd_start, step_at=SUPPLY_STEP_AT_NS,
                                    step_end=SUPPLY_STEP_AT_NS + SUPPLY_EDGE_NS,
                                    b0=vdd * (band & 1), b1=vdd * ((band >> 1) & 1), b2=vdd * ((band >> 2) & 1),
                                    step=RING_STEP_PS, index=index))
    deck = RING_DECK.format(corner=bench.corner, includes=bench.includes(core=True), vdd=bench.vdd, points="".join(text))
    bench.run(name, deck)
    results = []
    for index, (band, start, end, vdd, _) in enumerate(runs, first):
        time, columns = measure.read_wrdata(os.path.join(bench.folder, f"ring{index}.txt"),
                                            ["v(clk0)", "i(vreg_source)"])
        stop = RAMP_SETTLE_NS + (RAMP_NS[band] if end != start else FLAT_NS)

        def vreg_at(t, start=start, end=end, stop=stop):
            return np.interp(t, [RAMP_SETTLE_NS * 1e-9, stop * 1e-9], [start, end])

        vreg, frequencies, currents = ring_periods(time, columns["v(clk0)"], -columns["i(vreg_source)"], vdd / 2,
                                                   RAMP_SETTLE_NS * 1e-9, vreg_at)
        results.append((vreg, frequencies, currents))
        bench.note(f"{name}: band {band} vreg {start:.4f} to {end:.4f} V vdd {vdd:.3f} V: "
                   f"{frequencies[0] / 1e6:.2f} to {frequencies[-1] / 1e6:.2f} MHz over {frequencies.size} periods")
    return results


def supply_sensitivities(stepped_up, stepped_down, static_up, static_down, step=SUPPLY_STEP):
    """The ring's frequency against the supply at a held VREG: the part that follows a step at
    once, and the part that comes later through the band switches' filtered gate rail."""
    fast = (stepped_up - stepped_down) / (2 * step)
    static = (static_up - static_down) / (2 * step)
    return {"ring_vdd_hz_per_v": fast, "ring_vdd_slow_hz_per_v": static - fast}


GATE_RAIL_DECK = """gate rail of the band switches at {corner}
{includes}
vsupply vdd 0 {vdd} ac 1
vreg_source vreg 0 {vreg:.5f}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vdd}
xring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
.control
set num_threads=1
ac lin 1 {hz} {hz}
let gain = vm(xring.gate_rail)
let phase = vp(xring.gate_rail)
echo fit rail $&gain $&phase
.endc
.end
"""


def fit_gate_rail(bench, vreg):
    deck = GATE_RAIL_DECK.format(corner=bench.corner, includes=bench.includes(), vdd=bench.vdd, vreg=vreg,
                                 hz=GATE_RAIL_HZ)
    output, _ = bench.run("fit_gate_rail", deck)
    return gate_rail_pole(values(output, "fit"))


def gate_rail_pole(found, hz=GATE_RAIL_HZ, tolerance_deg=GATE_RAIL_PHASE_DEG):
    """Pole of the gate rail from its response to the supply at hz (magnitude, phase in
    radians). The model takes the rail as one pole, so a phase that does not fit one fails."""
    if len(found.get("rail", [])) != 2:
        raise SimulationError("fit_gate_rail printed no rail response")
    magnitude, phase = found["rail"]
    if not 0 < magnitude < 1:
        raise SimulationError(f"fit_gate_rail: the rail passes {magnitude:.4g} of the supply at {hz:.3g} Hz")
    pole = hz * magnitude / math.sqrt(1 - magnitude * magnitude)
    expected = -math.degrees(math.atan(hz / pole))
    if abs(math.degrees(phase) - expected) > tolerance_deg:
        raise SimulationError(f"fit_gate_rail: phase {math.degrees(phase):.1f} deg where one pole at "
                              f"{pole:.4g} Hz gives {expected:.1f} deg")
    return pole


# REGULATOR
LDO_DECK = """regulator fit at {corner}
{includes}
* B held by the bench: static map, dropout, pole and line regulation
* The map comes from a slow ramp of B, because a DC sweep in the kit's HSPICE mode falls
* back to gmin stepping at every point and takes minutes. The ramp moves 0.1 V/us, so the
* regulator trails it by well under a millivolt.
vsupply vdd 0 {vdd}
vref ref 0 pwl(0 {vtap:.5f} 1u {vtap:.5f} 3u {low} {ramp_start}u {low} {ramp_stop}u {vdd})
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
xldo ref vreg ib_ldo 0 vdd 0 ldo
rload vreg 0 {rload:.3f}

* B floating on the core's filter capacitors and delay network, with the reference held low so
* that one sampling capacitor sits on B: supply rejection. The delay network shares the rippled
* supply, and its switches' gates and drivers carry part of the ripple onto A and B. Its
* divider's master latch also has a mid-rail solution at the operating point, so it is tied low.
vsupply_b vdd_b 0 {vdd} ac 1
xbias_b 0 ib_cp_b ib_dn_b ib_ldo_b vdd_b 0 bias
xldo_b b vreg_b ib_ldo_b 0 vdd_b 0 ldo
rload_b vreg_b 0 {rload:.3f}
vref_b ref_drive_b 0 0
rref_b ref_drive_b ref_b 50
xdelay_b ref_b a_b b vdd_b 0 delay_network
rtie_b xdelay_b.master 0 1k
xcaps a_b b 0 filter_caps
rhold b hold 10meg
vhold hold 0 {vtap:.5f}
rhold_a a_b hold 10meg

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {ramp_stop}u 0 20n
wrdata ldo_map.txt v(ref) v(vreg)
destroy all
alter vref pwl=[ 0 {vtap:.5f} 1 {vtap:.5f} ]
op
let level = v(vreg)
echo fit vreg_tap $&level
alter vsupply dc={vdd_up:.4f}
op
let level = v(vreg)
echo fit vreg_supply_up $&level
alter vsupply dc={vdd}
alter @vref[acmag]=1
ac dec 20 100k 500meg
wrdata ldo_pole.txt vm(vreg)
destroy all
alter @vref[acmag]=0
ac lin 1 {f1} {f1}
let gain = vm(vreg_b)
let phase = vp(vreg_b)
echo fit psrr1 $&gain $&phase
destroy all
ac lin 1 {f2} {f2}
let gain = vm(vreg_b)
let phase = vp(vreg_b)
echo fit psrr2 $&gain $&phase
destroy all
ac lin 1 {f3} {f3}
let gain = vm(vreg_b)
let phase = vp(vreg_b)
echo fit psrr3 $&gain $&phase
.endc
.end
"""


def pole_frequency(frequencies, magnitudes):
    """-3 dB frequency of a follower's response against its low-frequency gain."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.size < 3 or magnitudes.shape != frequencies.shape:
        raise SimulationError("the regulator's response has too few points")
    reference = magnitudes[0]
    if not reference > 0:
        raise SimulationError("the regulator does not follow its reference")
    below = np.nonzero(magnitudes < reference / math.sqrt(2))[0]
    if below.size == 0:
        raise SimulationError("the regulator's response does not fall 3 dB in the swept range")
    k = below[0]
    x0, x1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
    y0, y1 = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
    target = math.log(reference / math.sqrt(2))
    return math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def ldo_map(time, references, outputs, start, vdd, points=LDO_MAP_POINTS):
    """The static map at evenly spaced references, read from the rising ramp after start."""
    time = np.asarray(time, dtype=float)
    rising = time >= start
    references = np.asarray(references, dtype=float)[rising]
    outputs = np.asarray(outputs, dtype=float)[rising]
    if references.size < 4 or np.any(np.diff(references) < 0):
        raise SimulationError("the regulator's ramp needs rising reference points")
    if references[0] > LDO_LOW + 1e-3 or references[-1] < vdd - 1e-3:
        raise SimulationError(f"the ramp runs from {references[0]:.3f} to {references[-1]:.3f} V, "
                              f"not {LDO_LOW} to {vdd} V")
    grid = np.linspace(LDO_LOW, vdd, points)
    keep = np.concatenate(([True], np.diff(references) > 0))
    return list(grid), list(np.interp(grid, references[keep], outputs[keep]))


def fit_ldo(bench, load_current):
    vdd = bench.vdd
    vtap = SEARCH_FRACTION * vdd
    deck = LDO_DECK.format(corner=bench.corner, includes=bench.includes(), vdd=vdd, vtap=vtap,
                           rload=max(vtap + 0.3, 0.5) / load_current, low=LDO_LOW,
                           ramp_start=LDO_RAMP_START_US, ramp_stop=f"{LDO_RAMP_START_US + 10 * (vdd - LDO_LOW):.4f}",
                           vdd_up=vdd + SUPPLY_STEP, f1=PSRR_FREQUENCIES[0], f2=PSRR_FREQUENCIES[1],
                           f3=PSRR_FREQUENCIES[2])
    output, _ = bench.run("fit_ldo", deck)
    found = values(output, "fit")
    time, columns = measure.read_wrdata(os.path.join(bench.folder, "ldo_map.txt"), ["v(ref)", "v(vreg)"])
    frequency, magnitude = measure.read_wrdata(os.path.join(bench.folder, "ldo_pole.txt"), ["vm(vreg)"])
    return ldo_figures(found, time, columns, frequency, magnitude, vdd)


def ldo_figures(found, time, columns, frequency, magnitude, vdd):
    """Regulator parameters from the echoed fit lines, the map's ramp and the pole's sweep.
    The rejection is in dB of voltage."""
    for key in ("vreg_tap", "vreg_supply_up", "psrr1", "psrr2", "psrr3"):
        if key not in found:
            raise SimulationError(f"fit_ldo printed no {key}")
    references, outputs = ldo_map(time, columns["v(ref)"], columns["v(vreg)"], LDO_RAMP_START_US * 1e-6, vdd)
    psrr_db, psrr_deg = [], []
    for key in ("psrr1", "psrr2", "psrr3"):
        magnitude_b, phase = found[key][:2]
        if not magnitude_b > 0:
            raise SimulationError(f"fit_ldo: no supply ripple reaches VREG at {key}")
        psrr_db.append(-20 * math.log10(magnitude_b))
        psrr_deg.append(math.degrees(phase))
    return {
        "ldo_ref_grid_v": references,
        "ldo_out_grid_v": outputs,
        "ldo_pole_hz": pole_frequency(frequency, magnitude["vm(vreg)"]),
        "ldo_dropout_v": vdd - max(outputs),
        "ldo_psrr_hz": list(PSRR_FREQUENCIES),
        "ldo_psrr_db": psrr_db,
        "ldo_psrr_deg": psrr_deg,
        "line_regulation": (found["vreg_supply_up"][0] - found["vreg_tap"][0]) / SUPPLY_STEP,
    }


def interpolate(grid, values_, x):
    grid = list(grid)
    k = 0
    while k < len(grid) - 2 and x > grid[k + 1]:
        k += 1
    return values_[k] + (values_[k + 1] - values_[k]) * (x - grid[k]) / (grid[k + 1] - grid[k])


# PUMPS
# Steady currents with the steering pins held, the bias block at the corner feeding both
# pumps; the output is held by the bench at each voltage.
PUMP_DECK = """pump currents at {corner}
{includes}
vsupply vdd 0 {vdd}
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vref ref 0 0
ven en 0 {vdd}
{codes}
vout out 0 1.0
va a 0 1.0
vb b 0 1.0
xcp1 up upb dn dnb out ib_cp ip0 ip1 ip2 ip3 ip4 ip5 vdd vdd vdd vdd vdd en vdd 0 charge_pump
xcp2 dn dnb up upb a ib_dn ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 0 en vdd 0 charge_pump
xdelay ref a b vdd 0 delay_network
.options method=trap
.control
set num_threads=1
{steps}
.endc
.end
"""


def pump_steps(vdd, voltages):
    """Operating points: CP1 up and down at each voltage and code, CP2 up and down at code 24."""
    lines = []
    for code in IP_CODES:
        levels = code_levels(vdd, code)
        lines += [f"alter vip{bit} dc={levels[f'ip{bit}']}" for bit in range(6)]
        for index, volts in enumerate(voltages if code == IP_NOMINAL else voltages[1:2]):
            for name, pins in (("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
                lines += [f"alter vout dc={volts:.4f}", f"alter va dc={volts:.4f}",
                          f"alter vup dc={pins[0]}", f"alter vupb dc={pins[1]}",
                          f"alter vdn dc={pins[2]}", f"alter vdnb dc={pins[3]}", "op",
                          "let held = i(vout)", "let other = i(va)",
                          f"echo pump {name}_{code}_{index if code == IP_NOMINAL else 1} $&held $&other"]
    return "\n".join(lines)


def fit_pumps(bench, voltages):
    """Ip1 a code step and offset, mismatch over the window, and alpha's ratio error."""
    vdd = bench.vdd
    deck = PUMP_DECK.format(corner=bench.corner, includes=bench.includes(), vdd=vdd,
                            codes=CODES.format(**code_levels(vdd)), steps=pump_steps(vdd, voltages))
    output, _ = bench.run("fit_pumps", deck)
    found = values(output, "pump")
    return pump_figures(found, voltages)


def pump_figures(found, voltages):
    """Pump parameters from the held-output currents.

    A pump's current into a held node flows on into the bench's source, so i(vout) is what CP1
    pushes into B and i(va) what CP2 pushes into A (sinking on up, sourcing on dn).
    """
    def current(name):
        if name not in found or len(found[name]) != 2:
            raise SimulationError(f"fit_pumps printed no {name}")
        return found[name]

    mismatch = []
    for index in range(len(voltages)):
        up = current(f"up_{IP_NOMINAL}_{index}")[0]
        down = -current(f"dn_{IP_NOMINAL}_{index}")[0]
        if not (up > 0 and down > 0):
            raise SimulationError(f"CP1 gives {up:.3e} A up and {down:.3e} A down at {voltages[index]:.3f} V")
        mismatch.append(2 * (up - down) / (up + down))
    codes, currents = [], []
    for code in IP_CODES:
        up = current(f"up_{code}_1")[0]
        down = -current(f"dn_{code}_1")[0]
        codes.append(code)
        currents.append((up + down) / 2)
    step, offset = np.polyfit(codes, currents, 1)
    up2 = -current(f"up_{IP_NOMINAL}_1")[1]
    down2 = current(f"dn_{IP_NOMINAL}_1")[1]
    if not (up2 > 0 and down2 > 0):
        raise SimulationError(f"CP2 gives {up2:.3e} A up and {down2:.3e} A down")
    ip1 = currents[IP_CODES.index(IP_NOMINAL)]
    return {
        "ip1_step_a": float(step),
        "ip1_offset_a": float(offset),
        "pump_grid_v": list(voltages),
        "pump_mismatch": mismatch,
        "alpha_error": ((up2 + down2) / 2 / ip1) / ALPHA_RATIO - 1,
    }


# FILTER CAPACITANCE
# The pumps on A and B, the delay network, the filter capacitors and the regulator on B,
# loaded by the ring's current at the tap, as the capacitance and sharing decks place them.
FILTER = """xcp1 up upb dn dnb b ib_cp ip0 ip1 ip2 ip3 ip4 ip5 vdd vdd vdd vdd vdd en vdd 0 charge_pump
xcp2 dn dnb up upb a ib_dn ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 0 en vdd 0 charge_pump
xdelay ref a b vdd 0 delay_network
xcaps a b 0 filter_caps
xldo b vreg ib_ldo 0 vdd 0 ldo
rring vreg 0 630"""

# Each node's whole capacitance comes from the AC current of a source that holds it, with the
# pumps disabled and the reference low, so that one sampling capacitor sits on each node. The
# regulator's input pair sits on B and stays there through every swap, so the regulator,
# loaded by the ring's current at the tap, is counted with B.
CAP_DECK = """filter capacitance at {corner}
{includes}
vsupply vdd 0 {vdd}
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vref ref 0 0
ven en 0 0
{codes}
va a 0 1.0 ac 0
vb b 0 1.0 ac 0
{filter}
.options method=trap
.control
set num_threads=1
op
let phase1 = v(xdelay.p1)
let phase2 = v(xdelay.p2)
echo cap phases $&phase1 $&phase2
alter @va[acmag]=1
ac lin 1 {hz} {hz}
let whole = imag(i(va))
echo cap a $&whole
destroy all
alter @va[acmag]=0
alter @vb[acmag]=1
ac lin 1 {hz} {hz}
let whole = imag(i(vb))
echo cap b $&whole
.endc
.end
"""

# MOVING CAPACITANCE AND SHARE
# Only the capacitance of each sampling node moves at a swap; the pumps' outputs, the switches'
# node-side junctions and the wires stay where they are. With A and B held apart, a node gives
# each arriving sampling capacitor the charge to bring it from the other node's voltage to its
# own, so the difference between runs with the two voltages exchanged is that capacitance times
# twice the step, free of the switches' own charge. With both nodes floating apart, the
# difference between a node and its arriving capacitor shows how far each exchange has gone by
# the next rising reference edge. The pumps stay disabled throughout.
MOVE_STEP = 0.05
MOVE_DECK = """sampling capacitance and share at {corner}
{includes}
vsupply vdd 0 {vdd}
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
vref_source ref_source 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
rref ref_source ref 50
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 0
{codes}
{filter}
rhold_a a hold_a 0.01
rhold_b b hold_b 0.01
vhold_a hold_a 0 {high:.5f}
vhold_b hold_b 0 {low:.5f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop}n 0 20p
wrdata move_held_up.txt v(ref) v(xdelay.p1) i(vhold_a) i(vhold_b)
destroy all
alter vhold_a dc={low:.5f}
alter vhold_b dc={high:.5f}
tran 10p {stop}n 0 20p
wrdata move_held_down.txt v(ref) v(xdelay.p1) i(vhold_a) i(vhold_b)
destroy all
alter vhold_a dc={high:.5f}
alter vhold_b dc={low:.5f}
alter rhold_a = 10meg
alter rhold_b = 10meg
tran 10p {stop}n 0 20p
wrdata move_free.txt v(ref) v(xdelay.p1) v(a) v(b) v(xdelay.cs1) v(xdelay.cs2)
.endc
.end
"""
MOVE_STOP_NS = 82
MOVE_FIRST_SWAP = 1
MOVE_WINDOW_S = 15e-9


def fit_caps(bench):
    deck = CAP_DECK.format(corner=bench.corner, includes=bench.includes(), vdd=bench.vdd,
                           codes=CODES.format(**code_levels(bench.vdd)), hz=CAP_HZ, filter=FILTER)
    output, _ = bench.run("fit_caps", deck)
    # A and B straddle the lock voltages, where neither device of a switch is strong
    vhold = SEARCH_FRACTION * bench.vdd - MOVE_STEP
    deck = MOVE_DECK.format(corner=bench.corner, includes=bench.includes(), vdd=bench.vdd,
                            codes=CODES.format(**code_levels(bench.vdd)), high=vhold + MOVE_STEP,
                            low=vhold - MOVE_STEP, stop=MOVE_STOP_NS, filter=FILTER)
    bench.run("fit_move", deck)
    held = []
    for name in ("move_held_up.txt", "move_held_down.txt"):
        held.append(measure.read_wrdata(os.path.join(bench.folder, name),
                                        ["v(ref)", "v(xdelay.p1)", "i(vhold_a)", "i(vhold_b)"]))
    moving = moving_capacitance(held[0], held[1], 2 * MOVE_STEP, bench.vdd)
    free = measure.read_wrdata(os.path.join(bench.folder, "move_free.txt"),
                               ["v(ref)", "v(xdelay.p1)", "v(a)", "v(b)", "v(xdelay.cs1)", "v(xdelay.cs2)"])
    figures = cap_figures(values(output, "cap"), moving, bench.vdd)
    figures.update(share_figures(*free, bench.vdd))
    return figures


def swap_windows(time, columns, vdd, first=MOVE_FIRST_SWAP, window=MOVE_WINDOW_S):
    """Falling reference edges from the first'th on, each with the sampling capacitor that
    arrives at A there (1 or 2) and a window of the given length from the edge."""
    falls = measure.crossings(time, columns["v(ref)"], vdd / 2, "fall")
    falls = falls[first:]
    falls = falls[falls + window <= time[-1]]
    if falls.size < 2:
        raise SimulationError(f"{falls.size} swaps in the moving-capacitance run, two needed")
    arriving = []
    for fall in falls:
        before = float(np.interp(fall - 1e-9, time, columns["v(xdelay.p1)"]))
        after = float(np.interp(fall + window / 2, time, columns["v(xdelay.p1)"]))
        if not (min(before, after) < vdd / 4 and max(before, after) > 3 * vdd / 4):
            raise SimulationError(f"phase 1 does not change at the swap at {fall:.4e} s")
        # phase 1 puts Cs1 on A, so Cs1 arrives at A where phase 1 rises
        arriving.append(1 if after > before else 2)
    if set(arriving) != {1, 2}:
        raise SimulationError("the swaps do not alternate between the two sampling capacitors")
    return falls, arriving


def moving_capacitance(up, down, step, vdd):
    """Capacitance of each sampling node, from the charge that the holders of A and B give at
    each swap with A held step above B (up) and step below B (down).

    A holder's source current is the charge that the circuit pushes into it, so a capacitor
    that arrives below the node's voltage reads negative. Each capacitor is read at A and at
    B, and the two readings must agree within 2 %. The divide-by-two may start in either
    state, so the swaps of the two runs are matched by the capacitor that arrives at A."""
    charges = []
    for time, columns in (up, down):
        falls, arriving = swap_windows(time, columns, vdd)
        by_cap = {1: [], 2: []}
        for fall, cap in zip(falls, arriving):
            by_cap[cap].append((
                measure.average(time, columns["i(vhold_a)"], fall, fall + MOVE_WINDOW_S) * MOVE_WINDOW_S,
                measure.average(time, columns["i(vhold_b)"], fall, fall + MOVE_WINDOW_S) * MOVE_WINDOW_S))
        charges.append({cap: np.mean(np.asarray(rows), axis=0) for cap, rows in by_cap.items()})
    held_up, held_down = charges
    readings = {1: [], 2: []}
    for cap in (1, 2):
        a_up, b_up = held_up[cap]
        a_down, b_down = held_down[cap]
        # with A above B, the capacitor arriving at A takes charge from A's holder, and the one
        # arriving at B gives charge to B's
        readings[cap].append((a_down - a_up) / (2 * step))
        readings[3 - cap].append((b_up - b_down) / (2 * step))
    moving = {}
    for cap, values_ in readings.items():
        values_ = np.asarray(values_, dtype=float)
        if not np.all(values_ > 0):
            raise SimulationError(f"Cs{cap} reads {values_.tolist()} F as it moves")
        if np.ptp(values_) > 0.02 * np.mean(values_):
            raise SimulationError(f"Cs{cap} reads {values_.min():.4e} to {values_.max():.4e} F at A and B")
        moving[cap] = float(np.mean(values_))
    return moving


def cap_figures(found, moving, vdd):
    """C1 and C2 are each node's whole capacitance less the sampling capacitor on it.

    ngspice's source current flows into the source from the node, so a capacitor gives a
    negative imaginary part. The operating point leaves exactly one phase high: phase 1 puts
    Cs1 on A and Cs2 on B."""
    if len(found.get("phases", [])) != 2:
        raise SimulationError("fit_caps printed no phases")
    phase1, phase2 = found["phases"]
    if (phase1 > vdd / 2) == (phase2 > vdd / 2):
        raise SimulationError(f"fit_caps: phase 1 at {phase1:.3f} V and phase 2 at {phase2:.3f} V, not one high")
    on_a, on_b = (1, 2) if phase1 > vdd / 2 else (2, 1)
    whole = {}
    for node in ("a", "b"):
        if len(found.get(node, [])) != 1:
            raise SimulationError(f"fit_caps printed no current for {node}")
        whole[node] = -found[node][0] / (2 * math.pi * CAP_HZ)
    c2 = whole["a"] - moving[on_a]
    c1 = whole["b"] - moving[on_b]
    if not (c1 > 0 and c2 > 0):
        raise SimulationError(f"C1 of {c1:.4e} F and C2 of {c2:.4e} F after the sampling capacitors")
    return {"c2_f": c2, "c1_f": c1, "cs1_f": moving[1], "cs2_f": moving[2]}


def share_figures(time, columns, vdd):
    """How far each exchange has gone by the next rising reference edge, in percent.

    After a swap, the difference between a node and the capacitor that has just arrived decays
    as the two share through the switch. At the next rising edge, where the pumps' next pulse
    comes, the part of that difference that is gone is the share. The least share over the
    swaps is taken at each node."""
    falls, arriving = swap_windows(time, columns, vdd, window=10e-9)
    rises = measure.crossings(time, columns["v(ref)"], vdd / 2, "rise")
    shares = {"a": [], "b": []}
    for fall, cap in zip(falls, arriving):
        later = rises[rises > fall]
        if later.size == 0:
            raise SimulationError(f"no rising reference edge after the swap at {fall:.4e} s")
        for node, node_cap in (("a", cap), ("b", 3 - cap)):
            other = f"v(xdelay.cs{node_cap})"
            before = (float(np.interp(fall - 0.2e-9, time, columns[f"v({node})"]))
                      - float(np.interp(fall - 0.2e-9, time, columns[other])))
            left = (float(np.interp(later[0], time, columns[f"v({node})"]))
                    - float(np.interp(later[0], time, columns[other])))
            if not abs(before) > 1e-3:
                raise SimulationError(f"node {node} and Cs{node_cap} lie {before * 1e3:.3f} mV apart before "
                                      f"the swap, too little to read a share")
            shares[node].append(100 * (1 - left / before))
    return {"share_a_pct": float(min(shares["a"])), "share_b_pct": float(min(shares["b"]))}


# DETECTOR, FIXED CHARGE, PULSE CHARGE AND SWAP
# The PFD netlist drives both pumps from a reference and a divided clock that arrive
# together, so each comparison is a bare reset pulse. A and B are held equal, so the charge
# into each holder is the pumps' fixed charge after each comparison and the switches'
# charge after each swap. Seven later divided edges come up to 0.5 ns early or late, and
# their extra charge gives each pump's charge against the PFD error, which is not its steady
# current times the error. A second PFD sees divided edges alone, which holds DN for the
# time-out.
CHARGE_DECK = """fixed charge at {corner}
{includes}
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
vref_source ref_source 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
rref ref_source ref 50
vdiv_source div_source 0 pwl({div_points})
xdiv_n div div_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdiv_p div div_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
cdiv div 0 5f
ven en 0 {vdd}
{codes}
xpfd ref div 0 up upb dn dnb dn_late vdd 0 pfd
xcp1 up upb dn dnb b ib_cp ip0 ip1 ip2 ip3 ip4 ip5 vdd vdd vdd vdd vdd en vdd 0 charge_pump
xcp2 dn dnb up upb a ib_dn ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 0 en vdd 0 charge_pump
xdelay ref a b vdd 0 delay_network
cw_up up 0 12f
cw_upb upb 0 12f
cw_dn dn 0 12f
cw_dnb dnb 0 12f
xcaps a b 0 filter_caps
va a 0 {vhold:.4f}
vb b 0 {vhold:.4f}
vstill still 0 0
xtimeout still div 0 up_t upb_t dn_t dnb_t late_t vdd 0 pfd
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop}n 0 20p
wrdata charge.txt v(ref) v(div) v(up) v(dn) i(va) i(vb) v(late_t) v(dn_t)
.endc
.end
"""
# The detector settles into its reset state during the first period, so the third and
# fourth are measured. The later ones carry the net pulses, closer together near zero error,
# where the charge bends most. A comparison's charge differs by up to 0.2 fC between odd and
# even cycles (at ff, ip 19), so each small pulse comes in two cycles in a row and the table
# takes their mean; the static phase lies among them.
REFERENCE_PERIOD_S = 20e-9
CHARGE_CYCLES = 5
FIRST_CYCLE = 2
DIV_AT_NS = 0.95
PULSE_SHIFT_NS = {4: -0.5, 5: 0.5, 6: -0.15, 7: 0.15, 8: -0.05, 9: -0.05, 10: 0.05, 11: 0.05, 12: 0.1, 13: 0.1}
# The run ends just after the last comparison's reference falls, because at ss ngspice stopped
# with too small a time step at the divided clock's next return edge.
CHARGE_STOP_NS = 20 * max(PULSE_SHIFT_NS) + 13
SAME_ERROR_S = 5e-12


def divider_points(vdd, cycles=max(PULSE_SHIFT_NS) + 2, shifts=PULSE_SHIFT_NS, start=DIV_AT_NS):
    """PWL of the divided clock's source, inverted by its driver: low for 10 ns from each
    edge, cycle k shifted by shifts[k] ns (negative is early). Cycles count from one."""
    points = [(0.0, vdd)]
    for cycle in range(cycles):
        edge = start + 20 * cycle + shifts.get(cycle, 0.0)
        points += [(edge, vdd), (edge + 0.1, 0.0), (edge + 10.0, 0.0), (edge + 10.1, vdd)]
    return " ".join(f"{time:.4f}n {level:.4f}" for time, level in points)


def run_charge(bench, vhold):
    """The held-node charge deck; its waveform goes to charge.txt."""
    deck = CHARGE_DECK.format(corner=bench.corner, includes=bench.includes(), vdd=bench.vdd,
                              codes=CODES.format(**code_levels(bench.vdd)), vhold=vhold,
                              div_points=divider_points(bench.vdd), stop=CHARGE_STOP_NS)
    bench.run("fit_charge", deck)


def read_charge(bench, ip1, ip2):
    names = ["v(ref)", "v(div)", "v(up)", "v(dn)", "i(va)", "i(vb)", "v(late_t)", "v(dn_t)"]
    time, columns = measure.read_wrdata(os.path.join(bench.folder, "charge.txt"), names)
    return charge_figures(time, columns, bench.vdd, ip1, ip2)


def pulse_after(rises, falls, start, stop):
    """Width of the first pulse that rises between start and stop."""
    inside = rises[(rises > start) & (rises < stop)]
    if inside.size == 0:
        raise SimulationError(f"no pulse between {start:.4e} and {stop:.4e} s")
    after = falls[falls > inside[0]]
    if after.size == 0:
        raise SimulationError(f"the pulse at {inside[0]:.4e} s never falls")
    return after[0] - inside[0]


def charge_figures(time, columns, vdd, ip1, ip2):
    """Reset width, time-out, fixed charges, pulse currents, switch charges and swap delay from
    the held run.

    Each reference period from the third on is cut at the middle of its high half (before
    the swap) and one nanosecond before its end: the first part holds the comparison, the
    second the swap. A pump's charge into a held node flows on into the holder, so it is the
    integral of the holder's current. Against the PFD error (divided edge less reference edge
    at the detector's inputs, as the loop and the model read it), the comparison charge is a
    line with one slope for each sign: the slopes are the pump's currents during a pulse and
    the intercept its fixed charge. The pulse currents are kept as their excess over the
    steady currents ip1 and ip2.

    The fit is taken against the input error, because the model's detector turns the error
    itself into the net pulse, and the detector's net output width is not the error: at ff it
    is about 27 ps short near zero and grows 3 to 7 % faster.

    Nor is the charge a line on each side of zero. At ff CP1 gives 58 to 62 uA per unit of
    error between -0.03 and +0.03 ns and 37 uA beyond 0.1 ns, because the net width grows
    about 1.3 times as fast as the error there. Each pump's charge beyond its steady current
    times the error is therefore also kept as a table over the run's errors, which the model
    uses in place of the fixed charge and the pulse currents.
    """
    half = vdd / 2
    rises = measure.crossings(time, columns["v(ref)"], half, "rise")
    falls = measure.crossings(time, columns["v(ref)"], half, "fall")
    pulse_cycles = sorted(PULSE_SHIFT_NS)
    needed = max(pulse_cycles) + 1
    if rises.size < needed:
        raise SimulationError(f"fit_charge: {rises.size} reference edges, {needed} needed")
    divided = measure.crossings(time, columns["v(div)"], half, "rise")
    if divided.size == 0:
        raise SimulationError("fit_charge: the divided clock never rises at the detector")
    edges = {name: (measure.crossings(time, columns[name], half, "rise"),
                    measure.crossings(time, columns[name], half, "fall")) for name in ("v(up)", "v(dn)")}
    late = measure.crossings(time, columns["v(late_t)"], half, "rise")
    held = measure.crossings(time, columns["v(dn_t)"], half, "rise")
    if late.size == 0 or held.size == 0:
        raise SimulationError("fit_charge: DN was held but dn_late never rose")
    widths, errors, pump_a, pump_b, swap_a, swap_b, swap_delay = [], [], [], [], [], [], []
    for k in list(range(FIRST_CYCLE, CHARGE_CYCLES - 1)) + pulse_cycles:
        falling = falls[falls > rises[k]]
        if falling.size == 0:
            raise SimulationError(f"fit_charge: the reference never falls after {rises[k]:.4e} s")
        fall = falling[0]
        start, middle = rises[k] - 1e-9, (rises[k] + fall) / 2
        up = pulse_after(*edges["v(up)"], start, middle)
        down = pulse_after(*edges["v(dn)"], start, middle)
        nearest = divided[np.argmin(np.abs(divided - rises[k]))]
        if abs(nearest - rises[k]) > REFERENCE_PERIOD_S / 4:
            raise SimulationError(f"fit_charge: no divided edge near the reference edge at {rises[k]:.4e} s")
        errors.append(nearest - rises[k])
        pump_a.append(measure_charge(time, columns["i(va)"], start, middle))
        pump_b.append(measure_charge(time, columns["i(vb)"], start, middle))
        if k in pulse_cycles:
            continue
        widths += [up, down]
        stop = rises[k + 1] - 1e-9
        swap_a.append(measure_charge(time, columns["i(va)"], middle, stop))
        swap_b.append(measure_charge(time, columns["i(vb)"], middle, stop))
        window = (time > fall) & (time < stop)
        peak = np.argmax(np.abs(columns["i(vb)"][window]))
        swap_delay.append(time[window][peak] - fall)
    fixed_b, up_b, down_b = pulse_currents(errors, pump_b)
    fixed_a, up_a, down_a = pulse_currents(errors, pump_a)
    grid, extra_b, extra_a = charge_table(errors, np.asarray(pump_b) - ip1 * np.asarray(errors),
                                          np.asarray(pump_a) + ip2 * np.asarray(errors))
    return {
        "pfd_reset_s": float(np.mean(widths)),
        "pfd_dn_timeout_s": float(late[0] - held[0]),
        "cp1_fixed_c": fixed_b,
        "cp2_fixed_c": fixed_a,
        "cp1_pulse_up_a": up_b - ip1,
        "cp1_pulse_dn_a": down_b - ip1,
        "cp2_pulse_up_a": -up_a - ip2,
        "cp2_pulse_dn_a": -down_a - ip2,
        "charge_error_grid_s": grid,
        "cp1_extra_c": extra_b,
        "cp2_extra_c": extra_a,
        "switch_a_c": float(np.mean(swap_a)),
        "switch_b_c": float(np.mean(swap_b)),
        "switch_branch_c": float((swap_b[0] - swap_b[1]) / 2),
        "swap_delay_s": float(np.mean(swap_delay)),
    }


def pulse_currents(errors, charges):
    """Fixed charge and the currents of a net up pulse and a net down pulse, from the charge
    of each comparison: charge = fixed + up * (error where positive) + down * (error where negative)."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not (np.sum(errors > 0) >= 1 and np.sum(errors < 0) >= 1 and errors.size >= 4):
        raise SimulationError("fit_charge: the comparisons need net pulses of both signs")
    design = np.column_stack((np.ones_like(errors), np.maximum(errors, 0.0), np.minimum(errors, 0.0)))
    if np.linalg.matrix_rank(design) < 3:
        raise SimulationError("fit_charge: the net pulses do not differ, so the pulse currents are unknown")
    (fixed, up, down), *_ = np.linalg.lstsq(design, charges, rcond=None)
    return float(fixed), float(up), float(down)


def charge_table(errors, extra_b, extra_a):
    """Errors of the comparisons, rising, with each pump's extra charge there; comparisons
    whose errors lie within SAME_ERROR_S of each other are averaged into one point."""
    errors = np.asarray(errors, dtype=float)
    order = np.argsort(errors)
    grid, rows_b, rows_a = [], [], []
    for index in order:
        if grid and errors[index] - grid[-1][-1] < SAME_ERROR_S:
            grid[-1].append(errors[index])
            rows_b[-1].append(extra_b[index])
            rows_a[-1].append(extra_a[index])
        else:
            grid.append([errors[index]])
            rows_b.append([extra_b[index]])
            rows_a.append([extra_a[index]])
    means = [np.mean(point) for point in grid]
    if len(grid) < 3 or min(means) >= 0 or max(means) <= 0:
        raise SimulationError(f"fit_charge: {len(grid)} distinct errors, three or more of both signs needed")
    return ([float(mean) for mean in means], [float(np.mean(row)) for row in rows_b],
            [float(np.mean(row)) for row in rows_a])


def measure_charge(time, current, start, stop):
    return measure.average(time, current, start, stop) * (stop - start)


# LEVEL BUFFER
BUFFER_DECK = """level buffer delay at {corner}
{includes}
vsupply vdd 0 {vdd}
vreg_source vreg 0 {vreg:.4f}
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
* ring phases at 700 MHz, 0 to VREG with 100 ps edges, through a ring stage's output resistance
vphase_p src_p 0 pulse(0 {vreg:.4f} 0 100p 100p 614p 1.4286n)
vphase_n src_n 0 pulse({vreg:.4f} 0 0 100p 100p 614p 1.4286n)
rsource_p src_p inp 400
rsource_n src_n inn 400
rsource_p2 src_p inp2 400
rsource_n2 src_n inn2 400
* the four output buffers on the clock spine, two on each pair of phases as in pll_core
xbuffer0 inp inn clk0 vreg vdd 0 level_buffer
xbuffer180 inn inp clk180 vreg vdd 0 level_buffer
xbuffer90 inp2 inn2 clk90 vreg vdd 0 level_buffer
xbuffer270 inn2 inp2 clk270 vreg vdd 0 level_buffer
xspine clk0 clk90 clk180 clk270 0 clock_spine
.options method=trap
.control
set num_threads=1
{points}
.endc
.end
"""

BUFFER_POINT = """alter vsupply dc={vdd:.4f}
alter vreg_source dc={vreg:.4f}
alter @vphase_p[pulse] = [ 0 {vreg:.4f} 0 100p 100p 614p 1.4286n ]
alter @vphase_n[pulse] = [ {vreg:.4f} 0 0 100p 100p 614p 1.4286n ]
tran 5p 12n 0 5p
meas tran t_in when v(inp)={in_half:.4f} rise=7
meas tran t_out when v(clk0)={out_half:.4f} rise=1 from=t_in
echo buffer {index} $&t_in $&t_out
destroy all
"""


def fit_buffer(bench, vreg):
    vdd = bench.vdd
    cases = [(vdd, vreg), (vdd + SUPPLY_STEP, vreg), (vdd - SUPPLY_STEP, vreg), (vdd, vreg + SUPPLY_STEP),
             (vdd, vreg - SUPPLY_STEP)]
    text = [BUFFER_POINT.format(vdd=supply, vreg=level, in_half=level / 2, out_half=supply / 2, index=index)
            for index, (supply, level) in enumerate(cases)]
    deck = BUFFER_DECK.format(corner=bench.corner, includes=bench.includes(core=True), vdd=vdd, vreg=vreg,
                              points="".join(text))
    output, _ = bench.run("fit_buffer", deck)
    return buffer_figures(values(output, "buffer"), cases)


def buffer_figures(found, cases):
    """Delay and supply sensitivities of the level buffer from the echoed (t_in, t_out) of each
    case: nominal, VDD up and down, VREG up and down, each by SUPPLY_STEP."""
    delays = []
    for index in range(len(cases)):
        if len(found.get(str(index), [])) != 2:
            raise SimulationError(f"fit_buffer: no delay for case {index}")
        delays.append(found[str(index)][1] - found[str(index)][0])
    return {
        "buffer_delay_s": delays[0],
        "buffer_vdd_s_per_v": (delays[1] - delays[2]) / (2 * SUPPLY_STEP),
        "buffer_vreg_s_per_v": (delays[3] - delays[4]) / (2 * SUPPLY_STEP),
    }


# PRESET
def preset_settle(tap_v, source_ohm, gate_ohm, cap_a, cap_b, fraction=0.99, step=1e-9, limit=100000):
    """Time for B to reach fraction of its final value from 0 V, both nodes driven from the tap
    through the ladder's source resistance and each node's gate resistance."""
    va = vb = 0.0
    for k in range(1, limit + 1):
        tap = (tap_v / source_ohm + (va + vb) / gate_ohm) / (1 / source_ohm + 2 / gate_ohm)
        va += (tap - va) / gate_ohm / cap_a * step
        vb += (tap - vb) / gate_ohm / cap_b * step
        if vb >= fraction * tap_v:
            return k * step
    raise SimulationError("the preset does not settle within the search's time limit")


def fit_gate_ohm(settle_s, tap_v, source_ohm, cap_a, cap_b):
    """Gate resistance that gives the measured settling time, by bisection in log resistance."""
    low, high = math.log(1.0), math.log(1e6)
    if preset_settle(tap_v, source_ohm, math.exp(low), cap_a, cap_b) > settle_s:
        raise SimulationError("the preset settles more slowly than its ladder alone allows")
    for _ in range(40):
        middle = (low + high) / 2
        if preset_settle(tap_v, source_ohm, math.exp(middle), cap_a, cap_b) < settle_s:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def fit_preset(bench, c1, c2):
    found = blocks.run_block(bench, "preset", ["tap00_frac", "tap01_frac", "tap10_frac", "tap11_frac",
                                               "power_uw", "settle_ns"])
    taps = [found[name] for name in ("tap00_frac", "tap01_frac", "tap10_frac", "tap11_frac")]
    ladder = bench.vdd ** 2 / (found["power_uw"] * 1e-6)
    source = ladder * taps[2] * (1 - taps[2])
    # the preset deck loads B with C1 and 0.5 pF of regulator input, and A with C2 alone
    gate = fit_gate_ohm(found["settle_ns"] * 1e-9, taps[2] * bench.vdd, source, c2, c1 + 0.5e-12)
    return {"preset_tap_frac": taps, "preset_source_ohm": source, "preset_gate_ohm": gate}


# WHOLE FIT
RING_DECKS = 3


def split_runs(runs, decks):
    """Runs cut into at most decks contiguous groups of nearly equal size, each with the index
    of its first run."""
    if decks < 1 or not runs:
        raise ValueError(f"cannot split {len(runs)} runs into {decks} decks")
    size = -(-len(runs) // decks)
    return [(first, runs[first:first + size]) for first in range(0, len(runs), size)]


def fit_blocks(bench, tap_vreg):
    """Buffer, pumps, filter and preset, which need nothing from the ring or the charge deck."""
    vdd = bench.vdd
    params = fit_buffer(bench, tap_vreg)
    params["divider_delay_s"] = DIVIDER_DELAY_S
    window = [0.53 * vdd, SEARCH_FRACTION * vdd, 0.67 * vdd]
    params.update(fit_pumps(bench, window))
    params.update(fit_caps(bench))
    params.update(fit_preset(bench, params["c1_f"], params["c2_f"]))
    return params


def fit_corner(bench):
    """Every model parameter at the bench's corner, from fresh block simulations."""
    vdd = bench.vdd
    params = {"vdd_v": vdd}
    bench.note(f"model fit at {bench.corner}, {vdd} V, {bench.temp} C")

    # Regulator first, with a nominal ring load; its map sets the ring's grid.
    ldo = fit_ldo(bench, 3e-3)
    table_vb = [fraction * vdd for fraction in TABLE_FRACTIONS]
    grid = [interpolate(ldo["ldo_ref_grid_v"], ldo["ldo_out_grid_v"], vb) for vb in table_vb]
    grid = sorted(set(round(v, 5) for v in grid))
    if len(grid) < 4:
        raise SimulationError(f"the regulator's map leaves only {len(grid)} distinct VREG points in the window")
    tap_vreg = round(interpolate(ldo["ldo_ref_grid_v"], ldo["ldo_out_grid_v"], SEARCH_FRACTION * vdd), 5)

    # Ring: every band along a ramp across the table, and one band flat at the tap against the
    # supply, first stepped early in the run, where the band switches' gate rail has not moved,
    # then from the operating point, where it has.
    runs = [(band, grid[0] - RAMP_MARGIN_V, grid[-1] + RAMP_MARGIN_V, vdd, vdd) for band in range(BANDS)]
    middle = BANDS // 2
    for start in ("stepped", "static"):
        for supply in (vdd + SUPPLY_STEP, vdd - SUPPLY_STEP):
            runs.append((middle, tap_vreg, tap_vreg, supply, vdd if start == "stepped" else supply))
    # The ring's decks and the other blocks' decks run side by side, because none reads another.
    # The charge deck's figures need the pumps' currents, so only its run goes alongside.
    with ThreadPoolExecutor(max_workers=RING_DECKS + 3) as pool:
        charge_job = pool.submit(run_charge, bench, SEARCH_FRACTION * vdd)
        gate_rail_job = pool.submit(fit_gate_rail, bench, tap_vreg)
        blocks_job = pool.submit(fit_blocks, bench, tap_vreg)
        ring_jobs = [pool.submit(ring_runs, bench, group, f"fit_ring{first}", first)
                     for first, group in split_runs(runs, RING_DECKS)]
        results = [result for job in ring_jobs for result in job.result()]
        block_params = blocks_job.result()
        charge_job.result()
    ip1 = block_params["ip1_step_a"] * IP_NOMINAL + block_params["ip1_offset_a"]
    ip2 = ALPHA_RATIO * (1 + block_params["alpha_error"]) * ip1
    block_params.update(read_charge(bench, ip1, ip2))
    params["vreg_grid_v"] = grid
    for band in range(BANDS):
        vreg, frequencies, currents = results[band]
        params[f"ring_band{band}_hz"] = on_grid(vreg, frequencies, grid, f"band {band}")
        params[f"ring_current_band{band}_a"] = on_grid(vreg, currents, grid, f"band {band}")
    flat = [float(np.mean(results[index][1])) for index in range(BANDS, BANDS + 4)]
    params.update(supply_sensitivities(*flat))
    params["ring_gate_pole_hz"] = gate_rail_job.result()
    params.update({key: value for key, value in ldo.items() if key != "line_regulation"})
    bench.note(f"regulator line regulation {ldo['line_regulation']:.4f} V/V with B held")
    params.update(block_params)
    bench.note(f"model fit done, {bench.cpu_seconds:.1f} s of ngspice CPU so far")
    return params


# PARAMETER FILE
ORDER = ["vdd_v", "vreg_grid_v"] + [f"ring_band{band}_hz" for band in range(BANDS)] + \
    [f"ring_current_band{band}_a" for band in range(BANDS)] + \
    ["ring_vdd_hz_per_v", "ring_vdd_slow_hz_per_v", "ring_gate_pole_hz", "ldo_ref_grid_v", "ldo_out_grid_v",
     "ldo_pole_hz", "ldo_dropout_v", "ldo_psrr_hz", "ldo_psrr_db", "ldo_psrr_deg", "buffer_delay_s", "buffer_vdd_s_per_v", "buffer_vreg_s_per_v",
     "divider_delay_s", "pfd_reset_s", "pfd_dn_timeout_s", "ip1_step_a", "ip1_offset_a", "pump_grid_v",
     "pump_mismatch", "alpha_error", "cp1_fixed_c", "cp2_fixed_c", "cp1_pulse_up_a", "cp1_pulse_dn_a",
     "cp2_pulse_up_a", "cp2_pulse_dn_a", "charge_error_grid_s", "cp1_extra_c", "cp2_extra_c", "c1_f", "c2_f",
     "cs1_f", "cs2_f", "switch_a_c", "switch_b_c", "switch_branch_c", "swap_delay_s", "preset_tap_frac",
     "preset_source_ohm", "preset_gate_ohm"]
# The model takes the charge table whole or not at all; a file without it uses the fixed
# charges and the pulse currents.
CHARGE_TABLE = ("charge_error_grid_s", "cp1_extra_c", "cp2_extra_c")


def write_params(params, path, header=""):
    """Write a parameter file that the model reads; every name of the model must be present,
    and the charge table whole or not at all."""
    missing = [name for name in ORDER if name not in params and name not in CHARGE_TABLE]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    table = [name for name in CHARGE_TABLE if name in params]
    if table and len(table) != len(CHARGE_TABLE):
        raise ValueError(f"the charge table needs {', '.join(CHARGE_TABLE)}, and has only {', '.join(table)}")
    with open(path, "w") as out:
        for line in header.splitlines():
            out.write(f"# {line}\n")
        for name in [name for name in ORDER if name in params]:
            value = params[name]
            items = value if isinstance(value, (list, tuple)) else [value]
            for item in items:
                if not math.isfinite(float(item)):
                    raise ValueError(f"{name} is not finite: {item}")
            out.write(name + " " + " ".join(f"{float(item):.9g}" for item in items) + "\n")


def main():
    bench = Bench("model_fit")
    params = fit_corner(bench)
    path = os.path.join(bench.folder, f"model_params_{bench.corner}.txt")
    write_params(params, path, f"model parameters fitted at {bench.corner}")
    print(f"params = {path}")
    print(f"cpu_s = {bench.cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
