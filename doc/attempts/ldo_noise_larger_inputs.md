# LDO noise: input devices of twice the area

The input devices of the regulator's two pairs were given twice their gate area, for less flicker noise. At ss and 10 kHz they are among the largest terms of the output noise (13.2 and 12.1 nV/√Hz).

| Figure | tt | ss | ff |
|---|---|---|---|
| Noise at 10 kHz (nV/√Hz) | 30.0 | 35.1 | 26.5 |
| Rejection at 5 MHz (dB) | | 32.7 | |

The noise fell by 3 to 5 nV/√Hz against the regulator as committed (33.9, 40.0 and 29.5 nV/√Hz) and stayed above the specification's 24 nV/√Hz. The rejection at 5 MHz at ss fell below the specification's 34 dB, and the larger gates put 1.3 pF more on B. The change was not kept.

## Run

The LDO deck on the schematic, with this change to the regulator, at tt, ss and ff. The run was made before commit ce4d992, which recorded these figures in "Design failures", section "Regulator rejection and noise". At that commit the deck held B on C1 and one Cs and loaded VREG with a resistor. The changed netlist and its run folders were not kept, so the run has no closer name.
