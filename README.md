# arlet-clock

arlet-clock is a ring PLL for the PHY of a wide stacked-memory interface on SKY130. It multiplies a 50 MHz reference by N = 10 to 14 and drives four quadrature clocks of 500 to 700 MHz into the clock spine, from 1.8 V ±5% over −40 to 105 °C. The loop filter has no resistor: a second charge pump of opposite sign and two interleaved sample-and-hold branches, clocked at half the reference, form a discrete-time delay cell that gives the loop its zero ("A Stabilization Technique for Phase-Locked Frequency Synthesizers", Section II). The ring runs from its own LDO, whose reference is the filter voltage, because the I/O drivers switch on the same 1.8 V rail.

```
 ref ──► PFD ──┬──► CP1 (+Ip1) ───────────────────────────► B ─┬─ C1 4 pF        VREG
 50 MHz        │                                               ├──► LDO ──────────►──┬──► ring ──► 4 level_buffer ──► clk0/90/180/270
               └──► CP2 (−α·Ip1) ──► A ─┬─ C2 20 pF            │                     │    8 phases                      (150 fF each)
                                        └─► Cs1, Cs2 (3 pF) ───┘                     └──► level_buffer ──► ÷2/3 ──► counters ──► div_clk
                         (the two Cs swap between A and B at each falling reference edge)                                       │
 PFD ◄──────────────────────────────────────────────────────────────────────────────────────────────────────────────────────────┘
```

The calibration and lock logic (rtl/, top arlet_cal), clocked by the reference, sets the band, the pump current ip and α, presets A and B from a resistor ladder, searches the band, trims the loop gain and watches lock. It reads div_clk and the PFD's DN time-out (dn_late).

## Results

Every figure is from simulation on the schematic (ngspice 45, the kit's models, junction areas and estimated wire loads); no layout is extracted yet. The source column names the run: a schematic bench of the blocks, the real-number model fitted to the blocks at that corner, the loop bench's settling run (transistor PFD, pumps, delay network and LDO around a phase-domain ring and dividers fitted at the corner, 200 cycles after the step), or its ten-cycle run on the whole transistor deck started in lock. Every row comes from the CI run of 23 December 2026 on commit 8251a92 (`make test` on a clean clone, build/signoff/arlet/spec/BENCH/CORNER), the first with the level buffers' inputs on VREG and the band decoder on its filtered rail. A bold figure misses its limit; every miss of a row stands in `signoff/pending`, and the static phase row is a stretch row, which gates nothing. Rows marked (own) are the project's, not the specification's.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency, band 7 at the window's bottom (MHz) | 300 | 259 | 327 | ≤ 500 | ring bench |
| Highest frequency, band 0 at the window's top (MHz) | 1486 | 1214 | 1897 | ≥ 700 | ring bench |
| Least overlap of adjacent bands (%) | 81 | 85 | 96 | ≥ 5 | ring bench |
| Band 0 / band 7 at the search tap (MHz) | 960 / 394 | 753 / 333 | 1211 / 470 | band 0 ≥ 735 at ss, band 7 ≤ 475 at ff | ring bench |
| Largest band step at the search tap (%) | 14.0 | 13.1 | 14.6 | ≤ 15 | ring bench |
| Loop gain d f/d V(B) at 500 / 700 MHz (GHz/V) | 0.657 / 0.856 | 0.623 / 0.876 | 0.636 / 0.952 | 0.6 to 1.25 | ring bench |
| Closed-loop bandwidth over N = 10 to 14, after trim (MHz) | 2.12 to 2.21 | 2.30 to 2.32 | 2.46 to 2.61 | 1 to 3 | model |
| Peaking over N = 10 to 14 (dB) | 1.62 | **2.73** | **2.51** | ≤ 2.5 | model |
| Lock time, N = 12 to 13 (µs) | 2.30 | 2.40 | 2.16 | ≤ 5 | model |
| Jitter for 20 mV of supply ripple at 1 / 5 / 20 MHz, the worst of N = 10 to 14 (ps) | 22.0 / 31.5 / 15.2 | 36.5 / 33.9 / 14.1 | 19.3 / 27.9 / 13.6 | ≤ 50 at ss | model |
| Swap done by the next rising edge, A / B (%) | 100.00 / 99.93 | 99.99 / 99.87 | 100.00 / 99.98 | ≥ 99.5 at ss (own) | model's fit |
| Lock after the 0.5 ns reference step (µs) | 0.92 | 0.72 | 1.18 | ≤ 5 | settling run |
| First PFD error after the step (ps) | −541 | −547 | −484 | 500 intended | settling run |
| Model against the settling run, agree_pct (%) | **32.6** | **63.9** | **55.9** | ≤ 20 | model and settling run |
| Divider edges in ten cycles | 10 | 10 | 10 | 10 | ten-cycle run |
| Correction of the divided edge / of B against the pumps held off, for errors summing to (ps / mV, ps) | −66.9 / +0.280, +313 | +45.0 / −0.634, −923 | −192.3 / +1.090, +789 | edge against the errors' sign by ≥ 30 ps, B with it by ≥ 20 µV (own) | ten-cycle run |
| 50 MHz spur (dBc) | −67.3 | −60.9 | −58.0 | ≤ −35 | ten-cycle run |
| Static phase error, last 8 periods (ps) | −14.7 | **−204.8** | **115.6** | ≤ 100 (stretch) | ten-cycle run |
| Power at 700 MHz (mW) | 7.26 | 5.92 | 9.43 | ≤ 14 at tt | ten-cycle run |
| LDO rejection at 1 / 5 / 20 MHz, B on the core's filter (dB) | 58.1 / 40.1 / 33.3 | 54.9 / 42.1 / 34.5 | 56.5 / 40.9 / 34.0 | 51 / 37 / 25 at ss | LDO deck |
| LDO noise at 10 kHz / 1 MHz / 10 MHz (nV/√Hz) | **33.8 / 33.8 / 29.9** | **40.0 / 41.4 / 33.3** | **29.5 / 26.9 / 27.0** | ≤ 24 / 12 / 12 | LDO deck |
| LDO window top above the search tap (mV) | 695 | 689 | 702 | ≥ 150 | LDO deck |
| DN time-out of the PFD (ns) | 33.3 | 47.7 | 23.1 | ≥ 20 | PFD deck |
| CP1 up/down mismatch at 1.1 V (%) | 0.12 | 0.27 | −0.12 | ±2 | charge-pump deck |
| Largest pulse-current excess of CP1 / CP2 over steady (µA) | 0.06 / 0.05 | 0.08 / 0.07 | 0.04 / 0.04 | small against 20 µA (own) | charge-pump deck |
| Calibration cases / failures, reset unknowns | 40 / **2**, 0 | | | ≥ 6 / 0, 0 | logic bench (model fitted at ss and ff) |
| Net fixed charge of both pumps (fC a cycle) | +0.39 | +0.37 | deck void | ≤ 0.5 in size (plan) | delay-network deck, commit 45a3c29 |
| Random jitter, 10 kHz to 25 MHz, at 700 / 500 MHz (ps rms) | **23.41 / 22.59** | | | ≤ 12 at tt | budget bench, an estimate |
| 25 MHz spur, quadrature, flow | | | | | not built yet |

CP1 and CP2 are two instances of one pump cell; CP2 exchanges up and dn and sets its ratio mirror to α, which is 13/16. Each pump's current during a pulse lies within 0.08 µA of its steady current, and the sampling switches finish 99.87 % or more of each exchange by the next rising edge at every corner. The model's fit books only the sampling nodes' own capacitance as Cs. The ring, its six buffers and their loads are one subcircuit that the core, the ring bench, the model's fit and the stand-in share (doc/failures.md).

Eight rows miss. The model peaks 2.73 dB at ss and 2.51 dB at ff: with CP2 on the same cell as CP1 the loop has less damping there, and neither the trimmed gain nor α = 12/16 or 14/16 brings it inside without breaking the lock time or the model's agreement (three attempts in doc/failures.md). The model's error agrees with the settling run's within 2.8 % rms and its fitted gain within 2 % at every corner, but agree_pct, which also compares the lock times, is 32.6, 63.9 and 55.9 % at tt, ss and ff: the settling run enters its 1 % lock band 0.72 to 1.18 µs after the step, and the model's tail, decaying slowly near the band's edge, moves its lock time by a third or more (before the delay network's filtered rail it was 3.4, 9.4 and 28.2 %). The logic bench fails two of its 40 stacked cases: on the model fitted at ff, 1.70 of the nominal pump current on N = 10 with the gain at 1.25 GHz/V asks the trim for code 6, below the floor of 7, and on the model fitted at ss, 0.62 of the current on N = 14 with the gain at 0.66 GHz/V asks for code 70, above the top code 63. The regulator's noise at VREG, 34 to 41 nV/√Hz at 1 MHz, misses the 12 nV/√Hz that the ring's gain from VREG asks for, and 24 nV/√Hz at 10 and 100 kHz, and it sets the random jitter at 23.41 ps against 12. A low-noise error amplifier without source resistors reached 8 to 12.5 nV/√Hz at the corners and 7.6 ps in the budget bench, but its window at ss began above the low preset tap. With that mended, the loop bench at ss found the regulator 40 to 50 mV off the model's map, and the CI run took 188 minutes of CPU, so it is not in the tree (doc/failures.md, "Quiet regulator in the whole CI run"). The LDO deck, which floats B on the core's own filter and delay network, meets its rejection rows at ss, 54.9 dB at 1 MHz against 51: each phase driver of the delay network raises the switch gates on vdd for a short pulse and then holds them from a rail filtered by 10 kΩ and 50 pF, which took the supply on B from −43 to −52 dB at 1 MHz (doc/failures.md, "Supply onto B through the switch gates' high level").

The row for 20 mV of supply ripple, which the specification judges at ss for every N from 10 to 14, is met: the model bench gives 36.5, 33.9 and 14.1 ps at 1, 5 and 20 MHz (CI run on commit 8251a92), each the worst of N = 10 to 14 and each at N = 10, where a fixed frequency deviation gives the largest time error. Before the repair it gave 56.2 and 50.3 ps at 1 MHz at N = 10 and 11 (model bench at ss on the schematic of commit 92fbef2), because vdd reached the ring's frequency outside the regulator: the level buffers' 1.8 V input inverters loaded each ring node with a gate charge that followed vdd, and the band decoder drove the segment switches' gates from vdd. Each level buffer now takes its phases through an inverter on VREG, and the decoder runs from a rail filtered by 100 kΩ and 10 pF; at a held VREG the model's fit at ss in the same run finds the ring moving by −0.06 MHz/V of supply at once and by −5.3 MHz/V more through the rail's pole at 142 kHz, where it moved by −12 to −14 MHz/V before. On transistors, `make ripple CORNER=ss N=10` runs the whole loop locked at N = 10 (band 3, clk0 at 500.04 MHz) with 20 mV p-p at 1 MHz on vdd, against the same run without the ripple, and moves clk0's edges by 35.2 ps p-p against 50 (schematic, commit 8251a92, 62 minutes of CPU); the same bench gave 104.0 ps on the circuit of commit 92fbef2, before the repair (doc/failures.md, "Supply onto the ring's frequency outside the regulator"). The figures at tt and ff are printed, not judged. A freshly started ring speeds up by about 0.3 % over its first few hundred nanoseconds, so the ten-cycle run's static phase at ss and ff carries that slide, and the ten-cycle check judges the pumps' correction against the same run with the pumps held off, in which the divided edge drifts by −522, −134 and +79 ps from the first comparison after the release to the tenth at ss, tt and ff (doc/failures.md, "Ten-cycle check read the ring's own drift").

The whole transistor loop, `make loop CORNER=tt` on a fresh clone of commit 8251a92, exits 0: band 2 and ip 23 on the model, one whole run of 60 cycles after the step, a first PFD error of −732 ps, lock 0.70 µs after the step, a static phase of 74.0 ps over the last 8 periods, a 50 MHz spur of −65.4 dBc and 7.25 mW, in 24.8 minutes of CPU for the whole run and 33.6 for everything (31.5 minutes of wall time). It starts from the settling run's state and continues from each run's node state until lock has held 20 cycles. At ss it was last run on commit 009ab77, before the delay network's filtered rail and the repair of the supply paths, and was not repeated:

| Figure | tt, commit 8251a92 | ss, commit 009ab77 |
|---|---|---|
| band, ip on the model | 2, 23 | 1, 29 |
| whole runs, cycles after the step | 1, 60 | 3, 120 |
| first PFD error after the step (ps) | −732 | −1085 |
| lock after the step (µs) | 0.70 | 1.58 |
| static phase, last 8 periods (ps) | 74.0 | 87.1 |
| 50 MHz spur (dBc) | −65.4 | −62.5 |
| power (mW) | 7.25 | 6.13 |
| CPU of the whole runs, of everything (min) | 24.8, 33.6 | 23.4, 30.6 |

The first error exceeds the 0.5 ns step by the ring's own slide over the 30 cycles before it. The loop bench also ran once at the four crossings of the specification's ranges (doc/crossings.md): it locks at each, and its model agrees within 7.3 and 19.5 % at the hot crossings but 56.4 and 35.6 % at the cold ones.

![Settling run and ten-cycle run at tt](doc/plots/lock_tt.png)

## Random jitter

The budget bench (`make budget`) estimates random jitter from 10 kHz to 25 MHz at tt, at 700 MHz (N = 14) and 500 MHz (N = 10), and reports the larger as rj_ps. It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

The bench fits the model at tt, calibrates it through the logic and takes the closed-loop transfer H from the model's step response. The ring runs with the core's own loads at the locked band and VREG, and 3 fC charge kicks spread over the cycle give its impulse sensitivity. With the ring's nodes held at 16 points of one cycle, .noise gives the noise current that the devices put into each node, and the white and flicker parts are weighted by the sensitivity. The regulator's noise at VREG comes from .noise on the LDO deck's circuit, times the ring's gain from VREG. The pumps, the sampling capacitors' kT/C, the PFD's and the divider's edges and the reference are referred to the PFD input and shaped by N²|H|², the ring and the regulator by |1 − H|², and the output buffer's edges are added unshaped. The reference is assumed to be a crystal source with a white floor of −150 dBc/Hz at 50 MHz, which is not simulated.

| Source | 700 MHz (ps rms) | Share (%) | 500 MHz (ps rms) |
|---|---|---|---|
| regulator | 22.96 | 96.2 | 22.18 |
| ring | 3.25 | 1.9 | 2.93 |
| sampling capacitors, kT/C | 2.62 | 1.3 | 2.52 |
| pumps | 1.85 | 0.6 | 1.81 |
| reference (assumed) | 0.24 | 0.0 | 0.24 |
| PFD edges | 0.18 | 0.0 | 0.18 |
| divider edges | 0.14 | 0.0 | 0.16 |
| output buffer | 0.04 | 0.0 | 0.06 |
| total, against 12 ps | **23.41** | | 22.59 |

These are schematic figures from the bench budget at tt in the CI run on commit 8251a92, whose decks for the PFD's, the divider's and the buffer's edges place pll_core itself, without the blocks whose nodes they hold. The bench gave 23.85 ps on commit 45a3c29, before the level buffers' inputs moved to VREG. The regulator sets the total. With the low-noise regulator that is not in the tree yet, the same bench gave 7.6 ps at 700 MHz, 6.3 ps of it from the regulator (commit 583ecae).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Delay network layout

The delay network's sample-and-hold block is drawn in Magic from the kit's device generators by layout/delay_network.tcl (`make layout`), in 241 × 167 µm. The two sampling capacitors sit in a common-centroid array of MIM squares with a ring of dummies, over the quiet rail's gate-oxide capacitor. The switches of the two branches are mirrored about the array's axis, with the phase drivers beside them, and each phase line joins its switch gates at the axis, so both branches see the same length of line. Magic's full rules and the kit's KLayout deck find no error, and netgen matches the drawing to the schematic once the quiet rail's resistor is the kit's drawable 0.69 µm device. Magic's capacitance extraction of the drawing of commit c6aa2fe, outside the loop, gives 21 to 29 fF on the phase lines, 221 and 222 fF on cs1 and cs2, and 13.15 fF from A to cs1 and from B to cs2. The block is not yet signed off, extracted into the loop or joined by CP2, which the specification puts in it (`signoff/pending`). Every figure in the results above is from the schematic.

![Delay network layout](doc/plots/delay_network_layout.png)

## Commands

On a fresh machine with the tools below:

```
make loop CORNER=tt      # the whole transistor loop at the typical corner, with a 0.5 ns reference step
make test                # unit tests, then signoff run on every row at every corner
```

`make loop` runs the whole deck, every block on transistors, outside signoff: it calibrates on the model, settles, starts the whole deck from the settled state, steps the reference by 0.5 ns within the run, and goes on in further runs from the saved node state until lock has held 20 cycles, up to 240 cycles after the step. It prints the lock time, the PFD errors, the runs and cycles it took and the CPU time, 31 to 34 minutes of CPU at tt and ss, so CI takes the specification's two runs instead. `make ripple CORNER=ss N=10` runs the whole loop on transistors, locked at one N, with a sine on vdd (RIPPLE_MHZ, default 1, and RIPPLE_MV, default 20 mV p-p) beside the same run without it, and prints the peak-to-peak movement of clk0's edges, in about an hour of CPU at ss. `make model CORNER=ss` fits the model at a corner and compares it with the settling run on a phase step and a frequency step. `make logic` runs the self-checking logic bench at ss and ff, the reset test and a Yosys synthesis check on sky130_fd_sc_hd. `make budget` runs the jitter budget at tt and prints its table by source. `make layout` draws the delay network into build/layout and its plot. `make bench BLOCK=NAME CORNER=…` runs one block's short deck (benches/NAME.sp, with the counters in divider.sp; `BLOCK=ring` runs the ring bench). The loop bench runs at a crossing with `CORNER=ss CORNER_VDD=1.71 CORNER_TEMP=-40 CORNER_RESCAP=high python3 scripts/loop.py bench`. `make plots` redraws doc/plots/ (the ring's tuning curves, the settling and ten-cycle runs and the phase noise by source, all at tt) from the last `make test`.

`make test` runs every bench at tt, ss and ff side by side on all cores, then the three planted faults. On 8 cores `.ci/run` took 34.4 minutes (2063 s) in the CI run of 23 December 2026 on commit 8251a92, with an empty HOME on a clean clone and `make ripple` running beside it on two threads, and used 178.4 minutes of CPU (user and system time of `.ci/run`), of which the loop bench took 14.6 to 32.2 minutes a corner and the budget bench at tt 10.5 minutes in its ngspice runs. Alone on the machine, the run on commit e94d80b, which changes only documents after 8251a92, gave the same figures to the last digit in 38.6 minutes (2314 s) and 208.8 minutes of CPU, about a fifth more CPU in every bench, so on this machine CI runs above its bound of 180 minutes of CPU; on 2 cores that CPU time alone comes to about 104 minutes. It ends in SIGNOFF OPEN: every item that fails stands in `signoff/pending`. The ten-cycle run's second run with the pumps held off, added in commit 3eaefb6, costs about 3 minutes of CPU at tt and ss and 9 at ff; the run of 22 December 2026 on commit c6aa2fe took 29.0 minutes and 157.6 minutes of CPU.

## Tools

- `signoff`, the sign-off command, judges every row of the specification at the tt, ss and ff corners. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (combined models in `sky130A/libs.tech/combined`).
- Python 3 with NumPy, pytest and matplotlib (requirements.txt), and Icarus Verilog 12 or later for the model and the logic. `make logic` also needs Yosys with read_slang.

`.ci/run` installs what is missing and runs `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and pll_core.spice, which wires them |
| benches/ | a short deck for each block, the settling and ten-cycle decks of the loop bench, and the logic's testbenches |
| model/ | the real-number model of the loop in SystemVerilog |
| rtl/ | the calibration and lock logic |
| scripts/ | the ring, model, logic and loop benches, the model's fit, measurement code and plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model, the benches' arithmetic, and planted faults (tests/faults/) |
| doc/ | datasheet, design review, design failures, crossings and plots |

## Documents

- doc/datasheet.md: pins, registers, the calibration sequence and the blocks.
- doc/design_review.rst: the review of the plan and the test or run that covers each finding.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/crossings.md: each block's short deck at the crossings of the specification's ranges.
