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

## Results

All figures come from one `make test` run (`signoff run`) of commit df29611 on a clean clone, from the ring bench and the loop bench, on the schematic. The loop bench at ff was stopped before its closed run ended (see below).

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Lowest band at 0.80 V (MHz) | 60.3 | 101.6 | 18.8 | ≤ 500 | ring |
| Highest band at VDD − 0.36 V (MHz) | 2062 | 1623 | 2722 | ≥ 700 | ring |
| Least overlap of adjacent bands (%) | 1600 | 549 | 7556 | ≥ 5 | ring |
| Band 0 / band 7 at the search tap (MHz) | 884 / 450 | 753 / 364 | 1131 / 609 | band 0 ≥ 735 at ss, band 7 ≤ 475 at ff (plan) | ring |
| Largest band step at the search tap (%) | 12.7 | 13.8 | 11.7 | ≤ 15 (plan) | ring |
| Ring gain near 700 MHz (GHz/V) | 2.66 | 2.27 | 2.97 | 0.5 to 1.0 (plan) | ring |
| Lock time after the pumps are released (µs) | 0.20 | 0.82 | not reached | ≤ 5 | loop |
| Initial PFD error of that run (ps) | 75 | 297 | | 500 intended | loop |
| Static phase error (ps) | 15 | 62 | | ≤ 100 (stretch) | loop |
| 50 MHz spur (dBc) | −68.8 | −55.6 | | ≤ −35 | loop |
| Power at 700 MHz (mW) | 6.88 | 6.15 | | ≤ 14 at tt | loop |
| CPU time a VCO cycle, whole deck (s) | 2.30 | 2.00 | 5.55 | | loop |

The loop locks on transistors at tt and ss. Two results fall short of the plan. First, the ring's gain is three to four times the loop's design value, and band 7 at ff runs above 475 MHz at the search tap (doc/failures.md). Second, the loop bench placed its reference 0.5 ns ahead of a divider edge of its open-loop pass, but in the closed run that divider edge came earlier, so the initial errors were 75 ps at tt and 297 ps at ss rather than 0.5 ns. The cause is that the reference's timing differs between the two runs during the regulator's start (doc/failures.md).

Every figure above is from schematic simulation (ngspice 45, the kit's models, junction areas and estimated wire loads) and names the bench run that made it. Random jitter, the model rows, the logic and the layout are not built yet. Every row that is not met, and every part not built, stands in `signoff/pending`, which `make test` prints.

## Commands

On a fresh machine with the tools below:

```
make loop CORNER=tt      # the closed loop on transistors at the typical corner
make test                # unit tests, then signoff run on every row at every corner
```

`make bench BLOCK=ring CORNER=tt` gives the ring's band curves, gain and supply sensitivity, and `make bench BLOCK=NAME CORNER=…` runs the short deck of another block (benches/NAME.sp, with the counters in divider.sp) in runs/NAME-CORNER/. `make plots` redraws doc/plots/ from the typical-corner runs of the last `make test`.

The loop bench first times a 20-cycle open-loop run on transistors and logs the CPU time per VCO cycle. The whole deck holds 791 transistors and runs at 2.0 to 5.5 s of CPU a VCO cycle, so the closed run of about 2 µs takes about 50 minutes at tt and ss and about 140 minutes at ff. At ff it passes the bench's 85-minute limit, so lock on transistors at ff stays open in `signoff/pending` until the two-run route of the specification is built. `make test` takes about 85 minutes on 8 cores, bounded by the time-out of the loop bench at ff.

## Tools

- `signoff`, the sign-off command, judges every row of the specification at the tt, ss and ff corners. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (combined models in `sky130A/libs.tech/combined`).
- Python 3 with NumPy, pytest and matplotlib (requirements.txt).

`.ci/run` installs what is missing and runs `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and pll_core.spice, which wires them |
| benches/ | a short deck for each block, the loop deck template and the behavioural loop |
| scripts/ | the ring and loop benches, measurement code and plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | datasheet, design review, design failures and plots |

## Documents

- doc/datasheet.md: pins, blocks and the rules for the logic.
- doc/design_review.rst: the review of the plan and the test or run that covers each finding.
- doc/failures.md: design failures met on the way, with cause and fix.
