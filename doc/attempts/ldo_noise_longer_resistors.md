# LDO noise: longer folding and mirror resistors

The regulator's folding resistors and mirror resistors were made 1.6 times longer. At ss and 10 kHz the folding resistors are the largest terms of the output noise (13.9 nV/√Hz each).

| Figure | tt | ss | ff | ff, 1.71 V, 105 °C |
|---|---|---|---|---|
| Noise at 10 kHz (nV/√Hz) | 33.1 | 39.5 | 28.9 | |
| Slope dVREG/dB at the search tap | | | | 0.72 |

The noise fell by 0.5 to 0.8 nV/√Hz against the regulator as committed (33.9, 40.0 and 29.5 nV/√Hz) and stayed above the specification's 24 nV/√Hz. At the hot crossing the slope of VREG against B moved from one half to 0.72. The change was not kept.

## Run

The LDO deck on the schematic, with this change to the regulator, at tt, ss and ff and at ff transistors with 1.71 V and 105 °C. The run was made before commit ce4d992, which recorded these figures in "Design failures", section "Regulator rejection and noise". At that commit the deck held B on C1 and one Cs and loaded VREG with a resistor. The changed netlist and its run folders were not kept, so the run has no closer name.
