# LDO noise: common-source gate driver

The pair that steers the driver's tail between the gate diode and vdd was replaced by one nfet from the gate to vss, driven by the first stage, to remove the pull device's reference, the tail and the dump device as noise sources. The first stage's polarity was swapped to suit.

| Figure | tt |
|---|---|
| Noise at 1 / 10 MHz (nV/√Hz) | 9.07 / 9.66 |
| Loop phase at 1 MHz (°) | +94 |
| Rejection at 1 MHz with the capacitor on the folding node, delay network on a clean supply (dB) | 34.5 to 45.5 |

The stage from the first stage's output to VREG no longer inverts, so the Miller capacitor from VREG closed a positive loop (loop phase +94° where it should be −90°). With the capacitor moved to the folding node on the mirror side, which inverts through the mirror, the loop crossed between 69 and 280 MHz at every load, and the rejection at 1 MHz fell to 34.5 to 45.5 dB. The driver pair was kept.

## Run

Scratch copies of circuits/ldo.spice at commit 4d95bcd with the grounded cascode gates and this change, at tt, on the scratch bench described in "LDO noise: input pairs without degeneration", with the loop gain from double injection at the feedback gates. The netlists were not kept.
