# LDO noise: input pairs without degeneration

The two input pairs lost their 6 kΩ source resistors and became W/L = 128/10 devices at about 165 µA each, with 0.28 V of overdrive at balance. The folding sources went to 420 µA with 0.3 V of degeneration, the mirror was cut to 40/2 with 2.2 kΩ, the driver's tail went to 90 µA with a 48/1 pair, and the Miller capacitor became 20 pF with 960 Ω in series.

| Figure | tt |
|---|---|
| Noise at 10 k / 100 k / 1 M / 10 MHz (nV/√Hz) | 19.2 / 10.6 / 9.36 / 8.24 |
| Amplifier power (µW) | 1830 |
| Loop crossing, light / locked / top load (MHz) | 52 / 235 / 246 |
| Phase margin, light / locked / top load (°) | −116 / −191 / −192 |
| Rejection at 1 / 5 / 20 MHz (dB) | 44.9 / 38.6 / 38.2 |

The noise fell below 12 nV/√Hz at 1 and 10 MHz in one step, because every folding, mirror and driver source is now divided by about 1 mS of pair transconductance instead of 0.13 mS. The loop was not usable. The 960 Ω resistor put the Miller zero at 8 MHz, below the new crossover, and the loop gain stayed near 8 dB from 10 to 100 MHz. With 160 Ω the locked and top loads gave 87° at 16 MHz, but the light load still crossed at 41 MHz with no margin. The rejection also fell, because the cascode gate sat at 0.19 V and crushed its sink, so the folding nodes followed only 0.6 of the supply.

## Run

A scratch copy of circuits/ldo.spice at commit 4d95bcd with the change above, at tt. The bench was a scratch copy of benches/ldo.sp that keeps the operating point, the loop gain, the rejection and the noise, takes the slope at the tap from a 20 mV step of B instead of the window sweep, and leaves out the transients. The netlist and the bench were not kept.
