# LDO noise: more current in the pairs and folding sources

The input pairs and the folding sources were given 1.5 times their current, and the pairs' source degeneration was cut to two thirds, to raise the pairs' transconductance against the white floor of the degeneration.

| Figure | tt | ss | ff | ff, 1.71 V, 105 °C |
|---|---|---|---|---|
| Noise at 10 kHz (nV/√Hz) | 30.6 | 36.0 | 26.8 | |
| Amplifier power (µW) | 594 | | | |
| Slope dVREG/dB at the search tap | | | | 1.14 |

The noise fell by 2.7 to 4 nV/√Hz against the regulator as committed (33.9, 40.0 and 29.5 nV/√Hz) and stayed above the specification's 24 nV/√Hz. The amplifier drew 594 µW at tt against its budget of 600 µW, and at the hot crossing the slope of VREG against B moved from one half to 1.14. Halving the noise power needs about twice the current, about 0.9 mW. The change was not kept.

## Run

The LDO deck on the schematic, with this change to the regulator, at tt, ss and ff and at ff transistors with 1.71 V and 105 °C. The run was made before commit ce4d992, which recorded these figures in "Design failures", section "Regulator rejection and noise". At that commit the deck held B on C1 and one Cs and loaded VREG with a resistor. The changed netlist and its run folders were not kept, so the run has no closer name.
