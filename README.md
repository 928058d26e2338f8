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

Every figure is from simulation on the schematic (ngspice 45, the kit's models, junction areas and estimated wire loads); no layout is extracted yet. The source column names the run: a schematic bench of the blocks, the real-number model fitted to the blocks at that corner, the loop bench's settling run (transistor PFD, pumps, delay network and LDO around a phase-domain ring and dividers fitted at the corner), or its ten-cycle run on the whole transistor deck started in lock. Every row except one comes from the CI run of 21 December 2026 on commit e271f6f (`make test` on a clean clone, build/signoff/arlet/spec/BENCH/CORNER). The delay-network row comes from `scripts/deck.sh delay_network CORNER` on commit 08045b1. A bold figure misses its limit; every miss of a row stands in `signoff/pending`, and the static phase row is a stretch row, which gates nothing.

| Row | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency, band 7 at the window's bottom (MHz) | 296 | 256 | 321 | ≤ 500 | ring bench |
| Highest frequency, band 0 at the window's top (MHz) | 1495 | 1221 | 1914 | ≥ 700 | ring bench |
| Least overlap of adjacent bands (%) | 82 | 88 | 97 | ≥ 5 | ring bench |
| Band 0 / band 7 at the search tap (MHz) | 965 / 395 | 754 / 333 | 1217 / 470 | band 0 ≥ 735 at ss, band 7 ≤ 475 at ff | ring bench |
| Largest band step at the search tap (%) | 13.8 | 12.9 | 14.8 | ≤ 15 | ring bench |
| Loop gain d f/d V(B) at 500 / 700 MHz (GHz/V) | 0.672 / 0.874 | 0.635 / 0.890 | 0.657 / 0.979 | 0.6 to 1.25 | ring bench |
| Closed-loop bandwidth over N = 10 to 14, after trim (MHz) | 2.14 to 2.26 | 2.24 to 2.31 | 2.10 to 2.21 | 1 to 3 | model |
| Peaking over N = 10 to 14 (dB) | 1.54 | 2.33 | 0.86 | ≤ 2.5 | model |
| Lock time, N = 12 to 13 (µs) | 2.88 | 3.18 | 2.56 | ≤ 5 | model |
| Jitter for 20 mV of supply ripple at 1 / 5 / 20 MHz (ps) | 47.9 / 29.2 / 13.4 | 40.4 / 26.5 / 10.6 | 54.5 / 32.3 / 17.4 | ≤ 50 at ss | model |
| Lock after the 0.5 ns reference step (µs) | 0.96 | 1.16 | 0.68 | ≤ 5 | settling run |
| First PFD error after the step (ps) | −532 | −558 | −484 | 500 intended | settling run |
| Model against the settling run, agree_pct (%) | 16.7 | 8.6 | **38.2** | ≤ 20 | model and settling run |
| Divider edges in ten cycles, sign of the correction | 10, right | 10, right | 10, right | 10, right | ten-cycle run |
| 50 MHz spur (dBc) | −74.4 | −62.8 | −58.7 | ≤ −35 | ten-cycle run |
| Static phase error, last 8 periods (ps) | −17.9 | **−161.1** | **104.2** | ≤ 100 (stretch) | ten-cycle run |
| Power at 700 MHz (mW) | 7.07 | 6.16 | 9.10 | ≤ 14 at tt | ten-cycle run |
| Calibration cases / failures, reset unknowns | 24 / 0, 0 | | | ≥ 6 / 0, 0 | logic bench (model fitted at ss and ff) |
| LDO rejection at 1 / 5 / 20 MHz, B floating (dB) | 55.7 / 38.6 / 30.7 | 52.0 / 39.1 / 30.4 | 57.8 / 40.3 / 32.3 | 48 / 34 / 22 at ss | LDO deck |
| LDO noise at 10 kHz / 10 MHz (nV/√Hz) | **33.9 / 36.7** | **40.0 / 44.5** | **29.5 / 31.0** | ≤ 24 | LDO deck |
| LDO window top above the search tap (mV) | 695 | 689 | 752 | ≥ 150 | LDO deck |
| DN time-out of the PFD (ns) | 33.3 | 47.7 | 23.1 | ≥ 20 | PFD deck |
| CP1 up/down mismatch at 1.1 V (%) | 0.12 | 0.27 | −0.12 | ±2 | charge-pump deck |
| Net fixed charge of both pumps (fC a cycle) | **deck void** | +0.14 | −0.25 | ≤ 0.5 in size (plan) | delay-network deck, `scripts/deck.sh` |
| Random jitter, 25 MHz spur, quadrature, flow | | | | | not built yet |

The ring's gain sits inside what the trim can correct, because the LDO regulates VREG = (V(B) + w)/2 with w two diodes that follow the ring's thresholds (doc/failures.md). The loop locks on transistors at every corner. The gain trim aims at 90 counts rather than the plan's 127, because near lock the PFD and pumps give about 1.3 times the charge per unit of error that the trim's steady current measures; with it the model's peaking and bandwidth are met at every corner (doc/failures.md, "Peaking above its limit"). The model agrees with the settling run within 20 % at tt and ss, but not at ff, where its error decays about 2.5 times slower after the overshoot and it locks 13 cycles later (38.2 %). The LDO's noise is out of reach within its power (three attempts in doc/failures.md). The static phase of the ten-cycle run at ss and ff is not a true static error: the transistor ring runs 0.1 to 0.24 % faster than its stand-in and the error still slides over the ten cycles (at ss from +89 to −314 ps about the settling run's static phase).

The whole transistor loop at tt (`make loop CORNER=tt` on a fresh clone of commit 08045b1, 44 minutes, exit 0) calibrated to band 2 and ip 23 on the model and locked 0.56 µs after the step, from a first error of −690 ps, with 78.3 ps of static phase, a 50 MHz spur of −64.2 dBc and 7.05 mW.

The crossings of the specification's ranges (ss at −40 °C, ff at 105 °C and 1.71 V, and the passives against the transistors) were run once outside CI on each block's short deck; the table and what fails there are in doc/crossings.md.

## Commands

On a fresh machine with the tools below:

```
make loop CORNER=tt      # the whole transistor loop at the typical corner, with a 0.5 ns reference step
make test                # unit tests, then signoff run on every row at every corner
```

`make loop` runs the whole deck, every block on transistors, outside signoff: it calibrates on the model, settles, starts the whole deck from the settled state, steps the reference by 0.5 ns within the run and prints the lock time, PFD errors and CPU time. It takes 50 to 140 minutes of CPU a corner, so CI takes the specification's two runs instead. `make model CORNER=ss` fits the model at a corner and compares it with the settling run on a phase step and a frequency step. `make logic` runs the self-checking logic bench at ss and ff, the reset test and a Yosys synthesis check on sky130_fd_sc_hd. `make bench BLOCK=NAME CORNER=…` runs one block's short deck (benches/NAME.sp, with the counters in divider.sp; `BLOCK=ring` runs the ring bench). `make plots` redraws doc/plots/ (the ring's tuning curves at tt and the settling and ten-cycle runs at tt) from the last `make test`.

`make test` runs every bench at tt, ss and ff side by side on all cores, then the three planted faults. On 8 cores `.ci/run` took 24.4 minutes (1464 s) in the CI run of 21 December 2026 on commit e271f6f, with an empty HOME on a clean clone: 13 s of unit tests, 19.4 minutes for the benches, bounded by the loop bench at ff, and 4.7 minutes for the faults. It ends in SIGNOFF OPEN: every item that fails stands in `signoff/pending`.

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
