# Crossings of the corners

The three corners tie each process corner to one supply, one temperature and one corner of the resistors and capacitors. ss runs at 1.71 V and 105 °C with high passives, and ff at 1.89 V and −40 °C with low ones. The specification's ranges allow every other pairing as well, and a block can fail at a pairing that no corner reaches. We ran each block's short deck once at four crossings, outside CI, on the schematic. Where a block stopped working or left its budget, the case is kept below with its cause.

These runs were made before CP1's switches got their cross-coupled drivers, before the PFD's DN-complement pull-down was widened and before the pumps' DAC reference went from 20 to 28 units (1.5 to 1.07 µA a code). The charge-pump, PFD and delay-network decks have not been run at the crossings since, so the pump currents quoted below are those of the old DAC.

The level buffer's and the ring's rows come from runs on commit e9c5e75, with the buffers' input inverters on VREG and the band decoder on its filtered rail. The buffer's deck drives its inputs at 0.9, 1.1 and 1.44 V, the lowest just under the least VREG that the regulator gives at ss (0.92 V with B at 0.4 V). At X1 the buffer's output does not toggle at 0.9 V, but the regulator there gives no less than 1.16 V (an operating point of the bias and regulator with B at 0.4 V), and the buffer toggles at 1.1 and 1.44 V.

| Point | Transistors | Resistors and capacitors | VDD (V) | Temperature (°C) |
|---|---|---|---|---|
| X1 | ss | high | 1.71 | −40 |
| X2 | ff | low | 1.71 | 105 |
| X3 | ss | low | 1.71 | 105 |
| X4 | ff | high | 1.89 | −40 |

## How the runs were made

Every figure comes from `scripts/deck.sh`, which runs benches/BLOCK.sp with the model header of scripts/corner.py. The optional fifth argument sets the passives' corner apart from the transistors (nom, high or low). With `DECK_RUNS=runs/crossings` the run folder is runs/crossings/NAME, where NAME is BLOCK-CORNER for a corner and BLOCK-CORNER-VDDv-TEMPc, with -rescap-RESCAP for X3 and X4, for a crossing. For example:

```
DECK_RUNS=runs/crossings scripts/deck.sh bias ss 1.71 -40          # X1, runs/crossings/bias-ss-1.71v--40c
DECK_RUNS=runs/crossings scripts/deck.sh bias ff 1.71 105          # X2
DECK_RUNS=runs/crossings scripts/deck.sh bias ss 1.71 105 low      # X3
DECK_RUNS=runs/crossings scripts/deck.sh bias ff 1.89 -40 high     # X4
DECK_RUNS=runs/crossings scripts/deck.sh bias tt                   # corner, runs/crossings/bias-tt
```

Each folder holds the deck as run, its corner.spice and its run.log. deck.sh fails a run on any fatal ngspice line, a failed measure, or a figure printed empty or as nan. deck.sh was edited while the PFD at X2 and the LDO at X3 ran. Both ran ngspice and the check to the end and printed their figures, and the shell then stopped on the edited script with exit code 127.

The nfet_01v8 and pfet_01v8 models read no parameter of the kit's resistor and capacitor files. A deck with no kit resistor or capacitor therefore gives at X3 exactly what it gives at ss, and at X4 what it gives at ff. This holds for the prescaler and divider decks. The prescaler at X3 printed the same figures as at ss to the last digit. The prescaler's X4 column and the divider's X3 and X4 columns below are therefore their ss and ff runs.

## Results

Figures are from the schematic with the kit's models, junction areas and estimated wire loads. A bold figure misses the limit or budget in its row. The limit column gives the specification's limit where one applies to the block and otherwise the block's budget.

| Block | Figure (unit) | Limit or budget | tt | ss | ff | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|---|---|---|
| bias | ib_cp_ua (µA) | 10 ±30% | 9.95 | 9.83 | 10.06 | **6.35** | **15.84** | **17.03** | **6.06** |
| | ib_buf_ua (µA) | 10 ±30% | 10.60 | 10.38 | 10.86 | **6.82** | **16.69** | **17.93** | **6.62** |
| | ramp_ib_cp_ua (µA) | starts on a 10 µs supply ramp | 9.95 | 9.83 | 10.06 | 6.35 | 15.84 | 17.03 | 6.06 |
| | restart_ib_cp_ua (µA) | restarts after pd | 9.95 | 9.83 | 10.06 | 6.35 | 15.84 | 17.03 | 6.06 |
| | power_uw (µW) | ≤ 200 | 92 | 86 | 99 | 56 | 137 | 146 | 61 |
| preset | tap00_frac | 0.53 | 0.5300 | 0.5308 | 0.5292 | 0.5294 | 0.5298 | 0.5281 | 0.5314 |
| | tap01_frac | 0.56 | 0.5601 | 0.5604 | 0.5597 | 0.5596 | 0.5597 | 0.5579 | 0.5616 |
| | tap10_frac | 0.597 | 0.5971 | 0.5971 | 0.5971 | 0.5967 | 0.5965 | 0.5946 | 0.5989 |
| | tap11_frac | 0.67 | 0.6701 | 0.6698 | 0.6704 | 0.6698 | 0.6693 | 0.6673 | 0.6722 |
| | settle_ns (ns) | ≤ 2560 (128 reference cycles) | 1654 | 1790 | 1375 | 1769 | 1239 | 1582 | 1677 |
| | power_uw (µW) | ≤ 100 while enabled | 94 | 72 | **124** | 78 | 95 | 96 | 93 |
| level_buffer | delay_rise_ps_v0p90 (ps) | | 336 | 419 | 288 | **no output** | 291 | 388 | 301 |
| | delay_rise_ps_v1p10 (ps) | | 296 | 365 | 238 | 440 | 267 | 347 | 253 |
| | duty_pct, worst of the levels that toggle (%) | | 50.5 | 50.6 | 49.5 | 49.0 | 50.5 | 50.6 | 49.7 |
| | rise_ps_v1p10 (ps) | | 89 | 116 | 69 | 128 | 97 | 117 | 69 |
| | power_mw_v1p10 (mW), vdd and VREG | ≤ 0.9 | 0.60 | 0.54 | 0.66 | 0.51 | 0.58 | 0.55 | 0.64 |
| prescaler | ratio_1ghz_mc0, ratio_1ghz_mc1 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 |
| | ratio_700mhz_mc0, ratio_700mhz_mc1 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 | 2, 3 |
| | power_mw_1ghz_mc1 (mW) | ≤ 0.5 | 0.055 | 0.052 | 0.059 | 0.048 | 0.052 | 0.052 | 0.059 |
| divider | ratio_n10 to ratio_n14 | 10 to 14 | 10 to 14 | 10 to 14 | 10 to 14 | 10 to 14 | 10 to 14 | 10 to 14 | 10 to 14 |
| | N 13 to 14, cycles 1 to 4 of case a | 13, 14, 14, 14 | 13, 14, 14, 14 | 13, 14, 14, 14 | 13, 14, 14, 14 | 13, 14, 14, 14 | 13, 14, 14, 14 | 13, 14, 14, 14 | 13, 14, 14, 14 |
| | N 13 to 14, cycles 1 to 4 of case b | 13, 13, 14, 14 | 13, 13, 14, 14 | 13, 13, 14, 14 | 13, 13, 14, 14 | 13, 13, 14, 14 | 13, 13, 14, 14 | 13, 13, 14, 14 | 13, 13, 14, 14 |
| | duty_n12_pct (%) | | 50.05 | 50.05 | 49.96 | 50.03 | 49.98 | 50.05 | 49.96 |
| | power_counter_mw (mW) | ≤ 0.4 | 0.052 | 0.048 | 0.056 | 0.045 | 0.051 | 0.048 | 0.056 |
| charge_pump | ip1_up_1v10_ua at code 24 (µA) | 35, trimmed | 36.7 | 36.1 | 37.5 | 22.8 | 58.8 | 62.3 | 22.9 |
| | ip1_up_code10_ua, ip1_up_code63_ua (µA) | | 15.4, 95.3 | 15.1, 95.4 | 15.7, 97.2 | 9.6, 59.3 | 24.6, 155.7 | 26.1, 147.2 | 9.6, 59.3 |
| | mismatch_0v80_pct (%) | ≤ 2 | −0.06 | −0.20 | 0.11 | −0.76 | 0.37 | −0.42 | 0.23 |
| | mismatch_1v10_pct (%) | ≤ 2 | 0.13 | 0.32 | −0.10 | −0.54 | 0.99 | 0.60 | −0.12 |
| | mismatch_top_pct, B at VDD − 0.36 V (%) | ≤ 2 | **9.6** | **5.4** | **16.0** | **12.9** | **17.0** | **11.2** | **17.3** |
| | power_uw (µW) | ≤ 300 | 223 | 210 | 237 | 133 | **340** | **363** | 143 |
| delay_network | rise_error_pct, the deck's agreement check (%) | ≤ 3 | not run | not run | not run | **4.9** | 2.6 | **6.9** | 0.4 |
| | ip1_pulse_ua at code 24 (µA) | | | | | 22.8 | 58.4 | 62.0 | 22.7 |
| | q_fixed_net_fc (fC) | ≤ 0.5 in magnitude | | | | −0.34 | −0.04 | −0.004 | −0.37 |
| | alpha_error_pct, codes 12 to 14 (%) | ≤ 2 | | | | 1.22 | 1.07 | 0.28 | 1.17 |
| | static_offset_ps (ps) | ≤ 100 (stretch row) | | | | 72 | −21 | −10 | 57 |
| | nonoverlap_1to2_ps (ps) | > 0 | | | | 626 | 505 | 648 | 386 |
| ring | f_band0_tap_mhz (MHz) | ≥ 735 | not run | not run | not run | 795 | 926 | 834 | 1136 |
| | f_band7_tap_mhz (MHz) | ≤ 475 | | | | 308 | 412 | 367 | 440 |
| | vreg_band0_tap_v (V) | | | | | 1.298 | 1.035 | 1.152 | 1.238 |
| | ring_band0_tap_ma (mA) | | | | | 1.84 | 1.66 | 1.69 | 2.47 |
| ldo | shift_tap_mv (mV) | tracks the ring's threshold | 127 | 93 | 132 | 279 | 16 | 132 | not run |
| | top_above_tap_mv (mV) | ≥ 150 | 695 | 689 | 752 | 319 | 689 | 609 | |
| | psrr_1mhz_db (dB) | ≥ 48 | 55.7 | 52.0 | 57.9 | **45.8** | **40.4** | **35.2** | |
| | psrr_5mhz_db (dB) | ≥ 34 | 38.6 | 39.1 | 40.3 | 34.2 | 34.8 | **22.9** | |
| | psrr_20mhz_db (dB) | ≥ 22 | 30.7 | 30.4 | 32.3 | 30.0 | 25.1 | **18.0** | |
| | noise_10khz_nv (nV/√Hz) | ≤ 24 | **33.9** | **40.0** | **29.6** | **33.9** | **39.3** | **38.6** | |
| | dropout_v at 3.8 to 4.3 mA (V) | ≤ 0.36 | 0.236 | 0.251 | 0.248 | 0.279 | 0.322 | 0.213 | |
| | pm_lock_deg (°) | | 80.8 | 86.7 | 75.9 | 76.6 | 77.2 | 75.8 | |
| | start_settle_ns (ns) | ≤ 2560 (128 reference cycles) | 1820 | 2229 | 1165 | 1999 | 1462 | 1111 | |
| | amp_uw (µW) | ≤ 400 | **486** | **455** | **519** | 314 | **686** | **733** | |
| pfd | min_pulse_ps (ps) | > 0 | 253 | 353 | 175 | 308 | 237 | 353 | not run |
| | input_offset_ps (ps) | | −1.4 | −0.2 | −1.3 | 20.3 | −4.8 | −0.2 | |
| | skew_max_ps (ps) | | 12.8 | 14.7 | 12.4 | 32.6 | 16.4 | 14.7 | |
| | dn_late_delay_ns (ns) | > 20.2, a 20 ns DN pulse must not set dn_late | 33.3 | 47.7 | 23.1 | 43.7 | 26.0 | 27.8 | |
| | power_uw (µW) | ≤ 100 | 75 | 70 | 81 | 66 | 74 | 70 | |

The LDO rows above come from the deck that held B on a copy of C1 and one Cs. With the deck that floats B on the core's own filter and delay network, the regulator of commit d6445a4 gives the figures below at the four crossings, from `scripts/deck.sh ldo` on the schematic. The ring bench at ss (`signoff sim signoff/arlet.toml ring --corner ss`) met every ring row on it, with 0.634 and 0.891 GHz/V at 500 and 700 MHz.

| Figure (unit) | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| shift_tap_mv (mV) | 279 | 16 | 132 | 111 |
| slope_tap | 0.489 | 0.500 | 0.476 | 0.497 |
| top_above_tap_mv (mV) | 259 | 689 | 609 | 422 |
| psrr at 1, 5, 20 MHz (dB) | 41.3, 33.2, 29.5 | 38.9, 35.0, 28.9 | 34.3, 23.6, 20.1 | 46.5, 38.5, 32.6 |
| noise at 10 k, 100 k, 1 M, 10 MHz (nV/√Hz) | 33.9, 28.6, 41.9, 37.0 | 39.2, 33.0, 35.9, 29.7 | 38.5, 32.0, 34.8, 30.3 | 31.0, 26.4, 36.7, 32.9 |
| pm light, lock, top (°) | 74.9, 78.3, 78.6 | 68.3, 79.2, 79.6 | 67.4, 79.7, 78.9 | 77.4, 80.3, 80.2 |
| dropout_v at dropout_ma (V at mA) | 0.276 at 3.78 | 0.322 at 3.36 | 0.213 at 4.37 | 0.435 at 3.97 |
| start_settle_ns (ns) | 1852 | 1422 | 1116 | 1920 |
| amp_uw (µW) | 327 | 665 | 726 | 345 |

The corner columns of the charge pump, the LDO and the PFD come from runs/BLOCK-CORNER (for example runs/ldo-ss), and the divider's tt column from runs/divider-tt. These were made by `scripts/deck.sh BLOCK CORNER` on the same circuit files as the crossings. The delay-network deck voided its runs at X1 and X3 (below) and printed no figure there. The X1 and X3 figures of that block are computed from the measures in those runs' run.log with the deck's own formulas, and the rise error is the one that the deck printed in its error line.

## Loop bench at the crossings

The loop bench runs outside signoff at a crossing with `CORNER=ss CORNER_VDD=1.71 CORNER_TEMP=-40 CORNER_RESCAP=high python3 scripts/loop.py bench` (X1, run folder runs/loop-ss-1.71v--40c-rescap-high), and so on for the others. It fits the model at the crossing, calibrates it, fits the stand-in, runs the settling run with its 0.5 ns step and 200 cycles after it, compares the model with it, and runs the ten cycles on the whole deck. The figures below come from one run at each crossing on commit 009ab77, on the schematic.

| Figure (unit) | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| band, ip code chosen on the model | 1, 35 | 2, 12 | 1, 13 | 3, 35 |
| ring's gain from VREG at 700 MHz (GHz/V) | 2.36 | 1.97 | 1.85 | 2.26 |
| first PFD error after the step (ps) | −624 | −475 | −545 | −500 |
| lock after the step, settling run (µs) | 2.80 | 1.20 | 1.54 | 1.46 |
| agree_pct, model against the settling run (%) | **56.4** | 7.3 | 19.5 | **35.6** |
| static phase, settling run (ps) | −123.5 | 42.9 | −41.0 | 18.9 |
| divider edges in ten cycles on the whole deck | 10 | 10 | 10 | 10 |
| 50 MHz spur, ten-cycle run (dBc) | −71.1 | −65.9 | −59.3 | −78.4 |
| static phase, ten-cycle run (ps) | 71.4 | 83.7 | 203.7 | 25.5 |
| power, ten-cycle run (mW) | 6.33 | 6.60 | 6.50 | 8.07 |

The loop locks at every crossing, with the right count and sign on the whole deck. The model misses its agreement at X1 and X4, the two cold crossings. At X1 the sampling switches complete only 82 and 84 % of each exchange by the next rising edge (the model fit's share at that point, commit 7e1b94e), where the model takes each swap as complete; at X4 the model's tail decays more slowly than the settling run's, as at ff. A first run at X1, before the switch pfets got wells of their own, stopped in the model's fit, because the swap there moved only 46 to 92 fC of the 300 fC that a 3 pF capacitor takes for 0.1 V ("Design failures", "Sampling switches nearly off at ss and −40 °C"). The ten-cycle run's static phase carries the slide of a freshly started ring ("Ten-cycle run faster than its stand-in"), most of all at X3.

## What failed and why

### Bias current

The bias block is a beta multiplier, so its current goes as 1/(µR²), with µ the nfet's mobility and R the high-poly resistor. At the corners the two move against each other (ss pairs low mobility with high resistance) and ib_cp stays within 2% of 10 µA. At the crossings they move together, and ib_cp ranges from 6.06 µA at X4 (−39%) to 17.03 µA at X3 (+71%), against the ±30% that the pump-current trim was sized for. The bias starts, restarts and powers down at every point. The spread reaches every block fed by it: CP1 gives 22.8 µA at X1 and X4 and 62 µA at X3 at code 24.

The loop-gain trim sets ip in proportion to N·C/(Ip1 per code · Kvco). From ip = 24 at tt, the bias alone moves the code to about 14 at X3 and 39 at X4, and with the passives' corner to about 12.5 and 43. Both lie inside codes 10 to 63. The margin left for N and Kvco is smaller than planned: with N = 10 and 1.25 GHz/V at X3 the estimate falls to 6.7, and with N = 14 and 0.6 GHz/V at X4 it rises to 67. These are estimates from the figures above, not runs of the trim. The ring deck gives no gain, so whether those combinations occur at the crossings is open.

The trim's floor has since moved to code 7, and the logic bench runs its pump-current cases at 0.62 and 1.70 of nominal on the models fitted at ss and ff. They pass at N = 12; the case that stacks 1.70 on N = 10 with the gain at 1.25 GHz/V on the fit at ff trims to quotient 6 and fails (listed in signoff/pending).

### Delay network agreement check at X1 and X3

The deck compares the free-running rise of A and B over cycles 8 to 20 with the held charge over the total capacitance, and voids the run when they differ by more than 3%.

- At X1, A rises 0.1068 mV a cycle, within 0.3% of the held charge, and B rises 0.1013 mV (−4.9%). A and B must rise at the same rate in steady state, so B − A is still settling over the counted cycles (it falls by 67 µV). X4 runs the pumps at the same current and passes with 0.4%. A run on the PFD before its last change gave the same figures to four digits. The cause was found later: near 1.0 V at X1 both devices of each sampling switch were nearly off, the pfet held back by the body effect of its well on vdd, so the exchanges did not finish within a cycle. The switch pfets now sit in wells tied to their sampling nodes; the deck itself has not been rerun at X1 since.
- At X3, A and B agree with each other (0.3671 and 0.3675 mV) but fall 6.9% short of the held charge (0.3944 mV). The shortfall grows with the pump current at code 24: 0.4% at X4 (22.7 µA), 2.6% at X2 (58.4 µA) and 6.9% at X3 (62.0 µA).

After the freeze the deck was changed to read the capacitance with both pumps off, because the operating point at ss can settle with UP asserted and CP1 then takes about 1.7 pF off B. With that reading (runs/crossings/dn_cap, the deck's operating point and AC analysis alone) C_total at X3 is 26.85 pF instead of 25.60 pF, the held charge gives 0.3761 mV a cycle, and the X3 rise falls 2.4% short, inside the 3% check. This is computed from the X3 run, not a rerun of the deck. At X1 the reading does not change (33.95 pF), so the X1 failure stands and its cause has not been found. The held figures themselves stay inside their budgets at every crossing (fixed charge at most 0.37 fC, α within 1.22%). At X3 the trim would run the pumps near code 14, about 36 µA, but the deck fixes code 24 and no run at the trimmed code was made.

With the switch gates held high from the delay network's filtered rail (commit 45a3c29), the same deck gives the figures below at the four crossings (`scripts/deck.sh ldo CORNER VDD TEMP RESCAP` on the schematic). Every other figure of the table above is unchanged to its last digit shown: the rail changes only what reaches B from the supply.

| Figure (unit) | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| psrr at 1, 5, 20 MHz (dB) | 42.2, 33.0, 29.4 | 41.1, 35.4, 29.1 | 34.6, 23.7, 20.2 | 51.2, 38.0, 32.4 |
| supply on B at 1 MHz (dB) | −54.2 | −49.4 | −50.6 | −50.7 |

At ss the same deck gives 54.9 dB at 1 MHz, with B at −52.0 dB. At the crossings the rest of the loss is the regulator's own path from the supply, which the deck does not part further here, and the rows at ss do not reach it; X1 to X3 stay listed.

The delay-network deck, rerun at X1 and X3 on the same commit, passes its checks: the free-running rise lies 0.67 and 1.70 % below the held charge, the share of each swap on B is 0.432 and 0.433 against the kit's 0.429 at X1, α's error is 0.44 and 1.56 %, and the two pumps leave +0.66 and +0.63 fC of fixed charge a cycle, for a static offset of −197 and −51 ps.

### Charge pump at the top of the window

The pump's up/down mismatch at B = VDD − 0.36 V is 9.6 to 16.0% at the corners and 11.2 to 17.3% at the crossings, against a 2% budget. At 0.80 V and 1.10 V it stays within 1%. The crossings add little to a miss that the corners already show. With the regulator's shift, B no longer reaches VDD − 0.36 V in the locked loop, so the deck's top point should move to the new top of B's window. At X2 and X3 the pump draws 340 and 363 µW against 300 µW, because its bias current is 59% and 71% high.

### Regulator at X1, X2 and X3

The LDO rejects supply ripple at 1 MHz by 45.8 dB at X1 and 40.4 dB at X2, against the 48 dB that the supply-jitter budget asks and the 52.0 dB given at ss. At 5 and 20 MHz it stays inside its budget there. At X3 it misses all three frequencies (35.2, 22.9 and 18.0 dB against 48, 34 and 22 dB), with its amplifier at 733 µW because the bias current is 71% high. The specification sets the supply rows at the slow corner only, so this is a miss of the block budget, not of a row. The cause has not been traced. Not mended.

The shift between B and VREG falls from 132 mV at ff to 16 mV at X2, and rises from 93 mV at ss to 279 mV at X1. That is consistent with a shift that follows the ring's threshold, and the ring deck still covers the bands at both points. At X2, however, the ring runs at VREG = 1.034 V, close to the operating point at which the first ring measured 2.3 to 3.0 GHz/V. The ring deck gives no gain. The ring bench at ff, 1.71 V and 105 °C (`signoff sim signoff/arlet.toml ring --corner ff --at temp=105,vdd=1.71`, build/ring/ring-ffhot) gave 0.713 and 1.018 GHz/V at 500 and 700 MHz, inside 0.6 to 1.25 GHz/V, but it ran on the regulator before its last stability change, which put VREG at the search tap at 1.015 V there instead of today's 1.037 V, so it is not a run of the final circuit. At X2 and X3 the amplifier also draws 686 and 733 µW against its 400 µW budget.

The LDO's noise misses its 24 nV/√Hz budget at every corner and crossing that was run, and its amplifier passes 400 µW at the three corners as well. Neither is new at the crossings.

## Cases kept

No crossing can be a row of its own in CI, because the locked corners tie the passives to the process. The cases below stand in signoff/pending until they are mended or shown harmless.

- Bias current at the crossings, −39% to +71% of 10 µA, against the ±30% that the trim was first sized for. With the passives' corner the codes would reach about 6.4 to 65.
- Delay network at X1: the model fit's share shows the sampling switches completing 82 and 84 % of each exchange by the next edge (commit 7e1b94e). The delay-network deck at X1 on commit 45a3c29 passes its checks with a share on B of 0.432 against the kit's 0.429, and its two pumps leave +0.66 fC of fixed charge a cycle there, above the plan's 0.5 fC; the model fit has not been rerun at X1.
- The model's agreement with the settling run at X1 (56.4 %) and X4 (35.6 %).
- LDO rejection at 1 MHz with B floating and the filtered rail: 42.2, 41.1, 34.6 and 51.2 dB at X1 to X4 against the 51 dB held at ss, and 29.4, 29.1, 20.2 and 32.4 dB at 20 MHz (commit 45a3c29).
- Ring gain at X2 on the final regulator, and the ring bench at X1, which stops because its regulation map loads the LDO with 240 Ω (4 to 5.4 mA), beyond what the pass device gives at ss and −40 °C (its dropout is reached at 3.79 mA there). The short ring deck at X1 covers the bands (800 and 309 MHz at the tap).
- Charge-pump mismatch at B = VDD − 0.36 V, 11.2 to 17.3% at the crossings, already missed at the corners.

## Not run

- The delay network and the ring at the three corners on the final circuits. Their circuits changed until the freeze, and the CPU time after it went to the crossings.
- The PFD at X4, and the LDO at X4 on the deck that held B on a copy of C1 and one Cs (the deck that floats B ran there, above).
- A delay-network run at the code that the trim would choose at X3.
- Every block's deck at the crossings with mismatch. These are single runs at the models' corners.
