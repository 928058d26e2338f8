# LDO noise: filtered driver reference

This is the last and best of the low-noise designs, commit 187c22a on this branch. It meets the noise rows and every row of the LDO deck at tt, ss and ff, but it was not kept, because the ring bench at ss stops on it and it fails at the crossing X1 (below). The regulator was returned to the design of commit 4d95bcd. Against that design the error amplifier changed as follows.

- Input pairs without source resistors, 128/10 devices on tails of 320 µA (60/5, six each), about 1 mS a device at balance.
- Folding sources of 1008/1 at 410 µA with 0.2 V of degeneration, cascodes of 160/0.25, and a mirror of 80/3 with 1.1 kΩ.
- The cascode gates filtered to vss (1 MΩ, 5 pF), so that the folding nodes and the input drains stay still when vdd moves.
- The driver's reference filtered to vss (1 MΩ, 3.2 pF), the driver's tail at 120 µA with a 48/1 pair, and the copy of the gate current filtered (200 kΩ, 3.3 pF) before the copy tail.
- A gate diode of 1/24 of the pass device, 30 pF of Miller capacitance with 160 Ω, and 21.6 pF of MIM decoupling on VREG.
- A bias boost of ten times the diode, and 120 µA on the folding gate while the boost lasts, for the start-up.

## Figures

| Figure | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|
| noise_10khz_nv (nV/√Hz) | 20.9 | 20.5 | 20.8 | 77.0 | 25.6 | 22.0 | — |
| noise_100khz_nv (nV/√Hz) | 11.5 | 12.5 | 10.4 | 40.9 | 14.7 | 12.1 | — |
| noise_1mhz_nv (nV/√Hz) | 9.76 | 11.09 | 8.35 | 26.07 | 12.11 | 10.10 | — |
| noise_10mhz_nv (nV/√Hz) | 9.14 | 10.64 | 7.95 | 10.28 | 11.82 | 10.42 | — |
| psrr_1mhz_db (dB) | 51.1 | 53.4 | 49.5 | 40.6 | 39.0 | 35.7 | — |
| psrr_5mhz_db (dB) | 44.0 | 45.2 | 42.1 | 46.0 | 34.2 | 33.9 | — |
| psrr_20mhz_db (dB) | 37.2 | 37.1 | 35.8 | 49.2 | 28.7 | 28.4 | — |
| b_couple_1mhz_db (dB) | −45.8 | −47.5 | −44.3 | −44.7 | −46.5 | −56.4 | — |
| pm_light_deg, pm_lock_deg, pm_top_deg (°) | 62.2, 89.4, 88.9 | 67.8, 91.6, 89.4 | 53.8, 87.1, 87.0 | 86.7, 88.9, 80.4 | 54.3, 82.9, 86.5 | 55.3, 86.4, 84.0 | —, —, — |
| ugb_lock_mhz (MHz) | 7.12 | 5.42 | 9.70 | 1.31 | 6.72 | 8.10 | — |
| shift_tap_mv (mV) | 126.6 | 93.6 | 131.6 | 281.0 | 15.0 | 136.2 | — |
| vreg_tap_v (V) | 1.201 | 1.114 | 1.260 | 1.302 | 1.036 | 1.157 | — |
| slope_tap | 0.492 | 0.476 | 0.496 | 0.441 | 0.525 | 0.445 | — |
| top_above_tap_mv (mV) | 695 | 689 | 672 | 59 | 689 | 179 | — |
| dropout_v at dropout_ma (V at mA) | 0.246 at 4.94 | 0.253 at 3.99 | 0.286 at 5.47 | 0.292 at 3.63 | 0.324 at 3.35 | 0.215 at 4.35 | — |
| droop_mv (mV) | 29.8 | 35.2 | 26.7 | 32.3 | 41.1 | 30.3 | — |
| load_settle_ns, b_settle_ns (ns) | 70, 84 | 96, 103 | 50, 63 | 474, 304 | 71, 67 | 58, 60 | — |
| b_step_mv (mV) | 32.6 | 28.3 | 35.6 | 27.7 | 30.3 | 30.0 | — |
| start_settle_ns (ns) | 1329 | 1932 | 1299 | failed | 1092 | 1361 | — |
| pd_ua (µA) | 0.029 | 0.060 | 0.029 | not reached | 0.425 | 0.069 | — |
| amp_uw (µW) | 1980 | 1821 | 2136 | 1250 | 2823 | 3005 | — |

X4 was started on this commit and stopped unfinished when the design was dropped, so its column is empty. X1 to X4 are the crossings of "Crossings of the corners" (ss, high passives, 1.71 V, −40 °C; ff, low, 1.71 V, 105 °C; ss, low, 1.71 V, 105 °C; ff, high, 1.89 V, −40 °C).

The noise meets 12 nV/√Hz at 1 and 10 MHz and 24 nV/√Hz at 10 and 100 kHz at tt, ss and ff. The rejection rows at ss (51, 37 and 25 dB) are met with the delay network as it is. With the delay network's vdd pin on a separate, clean source, the regulator's own rejection at ss is 74.0 dB at 1 MHz. The amplifier draws 1.98 mW at tt, 1.49 mW more than before.

The ring bench at ss (`signoff sim signoff/arlet.toml ring --corner ss`) stopped before it measured anything: the preset tap at 0.53 of VDD (0.906 V) lies below the regulator's window with the ring, 0.920 to 1.480 V. The LDO deck's own window begins at 0.93 V at tt and 0.91 V at ss, against 0.87 V at tt before the change. The likely cause, not confirmed by an operating point there, is the tail of the B pair leaving saturation at low B, so that the two pairs no longer match.

The crossings are not met. At X1 the pairs run out of linear range at the tap ("Regulator at the crossings" in "Design failures"), the window's top lies 59 mV above the tap, the noise is 77 nV/√Hz at 10 kHz, and the run stopped at the start-up measure because VREG had not settled to 2 mV by 2.9 µs, so the power-down figures were not reached. At X2 the noise is 25.6 and 12.1 nV/√Hz at 10 kHz and 1 MHz. The amplifier draws up to 3.0 mW at X3, where the bias block gives 71 % more current.

B carries about 2 pF more than before: the 0.35 pC kick moves it by 32.6 mV at tt against 41.0 mV. The slope of VREG against B is one half at DC. We have not measured it above DC. Above about 100 Hz the shift's filter no longer holds the shift node, and the shift input's 7 pF of gate to its tail should raise the slope there by a few percent.

## Noise by device at tt

Densities at VREG in nV/√Hz, from .noise with every device of the bias block, the regulator and the delay network, on a scratch copy of benches/ldo.sp. The totals are 9.76 and 9.14 nV/√Hz.

| Device | 1 MHz | 10 MHz |
|---|---|---|
| ref_input | 4.58 | 2.28 |
| drive_pull | 1.26 | 4.13 |
| shift_feedback | 3.74 | 2.08 |
| shift_input | 3.61 | 1.75 |
| gate_diode | 0.91 | 3.72 |
| drive_dump | 1.08 | 3.32 |
| fold_resistor_2 | 2.79 | 1.54 |
| fold_resistor_1 | 2.77 | 1.49 |
| ref_feedback | 2.59 | 1.52 |
| copy_tail | 0.76 | 2.70 |
| tail_a | 2.51 | 1.18 |
| drive_tail | 0.50 | 2.38 |
| mirror_out | 1.67 | 0.88 |
| mirror_in | 1.66 | 0.81 |
| mirror_out_resistor | 1.37 | 0.75 |
| every other device | 2.65 | 2.40 |
| total | 9.76 | 9.14 |

## Run

The corner columns are from `scripts/deck.sh ldo tt|ss|ff` on commit 187c22a, and the crossing columns from `scripts/deck.sh ldo ss 1.71 -40`, `ff 1.71 105`, `ss 1.71 105 low` and `ff 1.89 -40 high` on the same commit, all on the schematic with the kit's models, junction areas and estimated wire loads. The noise breakdown and the clean-supply rejection come from scratch copies of benches/ldo.sp (the breakdown adds single-frequency .noise runs, and the rejection bench puts the delay network's vdd pin on its own source) with the same netlist. The figures before the mirror's last change (commit 02f4f45) are kept in "Design failures", section "Regulator at the crossings". Mismatch was not run, nor any layout.
