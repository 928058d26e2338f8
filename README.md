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

RESULTS_TABLE

Every figure above is from schematic simulation (ngspice 45, the kit's models, junction areas and estimated wire loads) and names the bench run that made it. Random jitter, the model rows, the logic and the layout are not built yet. Every row that is not met, and every part not built, stands in `signoff/pending`, which `make test` prints.

## Commands

On a fresh machine with the tools below:

```
make loop CORNER=tt      # the closed loop on transistors at the typical corner
make test                # unit tests, then signoff run on every row at every corner
```

`make bench BLOCK=ring CORNER=tt` gives the ring's band curves, gain and supply sensitivity, and `make bench BLOCK=NAME CORNER=…` runs the short deck of any other block (benches/NAME.sp) in runs/NAME-CORNER/. `make plots` redraws doc/plots/ from the typical-corner runs of the last `make test`.

CPU_NOTE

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
