# LDO noise: gate diode at 1/24 and 25 pF of Miller capacitance

The gate diode went from 1/72 to 1/24 of the pass device, so that it carries 13 µA at light load, and the copy tail was tripled to keep its loop gain at 0.78. The copy of the gate current was filtered near 50 kHz before the tail. The Miller capacitor became 25 pF with 160 Ω, and in a second step the MIM decoupling on VREG went from 7.2 to 21.6 pF.

| Figure | tt | ss | ff |
|---|---|---|---|
| Noise at 10 k / 100 k / 1 M / 10 MHz (nV/√Hz) | 19.5 / 10.9 / 9.48 / 9.21 | 20.1 / 12.1 / 11.0 / 10.7 | 18.8 / 9.80 / 8.03 / 7.98 |
| Phase margin, light / locked / top load (°) | 63.1 / 89.7 / 89.1 | 69.2 / 91.9 / 89.9 | 50.3 / 87.0 / 86.9 |
| Rejection at 1 / 5 / 20 MHz, delay network on a clean supply (dB) | 54.6 / 49.2 / 45.8 | **52.5** / 49.6 / 44.3 | 54.7 / 48.5 / 45.8 |
| Amplifier power (µW) | 1930 | 1773 | 2084 |

The noise met 12 nV/√Hz at every corner, but the regulator's own rejection at ss fell below the 54 dB that the 51 dB row needs once the delay network is fixed. At ff the light load crossed with 50° but less than 1 dB of gain margin at 32 MHz. The extra decoupling gave about 3 dB of gain margin there, but the deck's margin at light load at ff fell to 37.9°, and the rejection at ss stayed at 52.5 dB. A gate diode of 1/12 gave 0.51 V of dropout at ff. A cascode on the dump device's drain, tried for the rejection, cut the loop gain at light load and gave 48.4 to 52.1 dB at ss. The rejection was finally won by filtering the driver's reference ("Regulator rejection through the driver's reference" in "Design failures").

## Run

Scratch copies of circuits/ldo.spice at commit 4d95bcd with the grounded cascode gates and this change, at tt, ss and ff, on the scratch bench described in "LDO noise: input pairs without degeneration", with the delay network's vdd pin on a separate, clean source. The netlists were not kept.
