# LDO noise: folding nodes held to vss

On top of the pairs without degeneration, the cascode gates were filtered to vss (1 MΩ and 5 pF, shorted by the start-up timer), so that the folding nodes no longer follow the supply. The folding sources were widened to 1008/1 for 0.12 V of saturation voltage, the cascodes to 160/0.25, their degeneration cut to 0.2 V, and a 30 pF pfet capacitor tied the folding gate to vdd. The Miller capacitor stayed at 20 pF with 160 Ω.

| Figure | tt |
|---|---|
| Noise at 10 k / 100 k / 1 M / 10 MHz (nV/√Hz) | 19.5 / 10.9 / 9.33 / 10.7 |
| Supply into B at 1 MHz (dB) | −66.4 |
| Rejection at 1 / 5 / 20 MHz, delay network on a clean supply (dB) | 60.9 / 60.4 / 47.6 |
| Phase margin, light / locked / top load (°) | −122 / 84.6 / 85.1 |

The supply no longer reaches B through the input devices' gate-drain capacitance (−66 dB against −48.7 dB with the same pairs and the folding nodes on the supply). The loop was still not stable at light load. It crossed near 30 MHz, where the gate diode, which carries 4 µA at 0.3 mA of load, puts its pole next to the output's.

## Run

A scratch copy of circuits/ldo.spice at commit 4d95bcd with this change, at tt, on the scratch bench described in "LDO noise: input pairs without degeneration". For the rejection row the delay network's vdd pin sat on a separate, clean source. The phase margins come from the deck's formula. A double-injection loop gain at the feedback gates, on a copy with a 0 V source there, gave the same picture. The netlists were not kept.
