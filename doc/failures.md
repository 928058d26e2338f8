# Design failures

Each entry is a failure met while building the loop, with its cause and the fix. Figures name the deck or bench that showed them and are schematic figures.

## Ring gain far above the loop's design value

The first-cut ring, run in the ring bench at tt with its LDO and six level buffers, went from under 250 MHz at a control voltage of 0.80 V to 2.6 GHz at 1.44 V in band 0. Near 700 MHz its gain was about 3 GHz/V, where the loop is designed for 0.8 GHz/V (0.5 to 1.0 GHz/V budget).

- Cause: the ring runs from VREG, which equals the control voltage, and the thresholds sit close to the search tap (1.075 V). At Vds = 1 V the kit's models give 0.71 to 0.77 V for the L = 0.15 µm nfet and 0.61 to 0.68 V for the L = 0.15 µm pfet at tt, and 0.83 to 0.95 V for the L = 0.30 µm pfet. Every device's current then rises by about 6 per volt (relative) near the tap, which alone gives a normalised ring gain of 3.5 to 4.5 per volt against the 1.1 per volt that 0.8 GHz/V needs.
- Tried, with a bare ring on an ideal supply: four stage sizings (pfet two to four times the nfet, a larger latch) and a 150 Ω series resistor on the ring's rail. The resistor lowered the normalised gain only from 3.67 to 3.46 per volt and cut band 0 at tt from about 655 to 380 MHz. The L = 0.30 µm ring of the plan missed band 0 at ss (555 MHz with L = 0.30 µm nfets), and with its latch at L = 0.30 µm it settled with both outputs of every stage equal.
- Kept: L = 0.15 µm, pfets cut into 1.4 µm fingers (the narrow-width bins have about 0.1 V less threshold, worth about 7 % at the tap) and band weights of 1, 2.1 and 4.5 units. The ring bench at tt then gave 2.6 GHz/V at 682 MHz in band 3, and 951 to 482 MHz across the bands at the tap with steps of at most 12.7 %.
- Corner coverage at the tap (bare ring, ideal supply): band 0 at ss reaches 762 MHz (at least 735 MHz needed), but band 7 at ff runs at 670 MHz (at most 475 MHz needed). Covering both needs the band-0 ratio between ff and ss to stay under about 1.2, and this ring gives 1.43 to 1.64, mostly from the 0.107 V between the ss and ff taps times the high gain.
- In the loop bench, ip is set to the gain trim's code for the measured gain (24 × 0.8 GHz/V / Kv, within codes 12 to 63), as the calibration logic will do. With Kv near 2.7 GHz/V this clamps at 12, so the loop gain is still about 1.7 times its design value.
- Open: a ring whose gain is not set by the distance between threshold and control voltage. The ring's gain stays listed in `signoff/pending` against the rows that it moves.

## Ring bench stopped at its slowest points

At 0.80 V the ring gave fewer than eleven rising edges in the 40 ns window of the first ring bench, so an ngspice `meas` failed and the whole bench stopped without a figure. The same bench also counted edges from 30 ns, while the LDO was still recovering from the ring's start, and so read the ring about 3% fast. The loop bench then started the ring 20 MHz away from 700 MHz, and its open-loop pass found no divided period within 1% of the reference's.

- Cause: a fixed number of cycles counted by `meas` in a fixed window, started too early.
- Fix: the bench writes each point's output clock and counts its edges in Python (`clock_frequency` in scripts/measure.py, at least four edges) from 90 ns. Points run for 130 ns, and those below 0.9 V for 330 ns. A point that still gives too few edges fails the bench. The loop bench also measures the divided period in its open-loop pass, and where it is more than 0.3% off it moves the start voltage by the measured gain and repeats a ten-cycle pass.

## Preset taps low by up to 23 mV

The first preset ladder, with segment lengths in the ratio of the tap fractions, gave taps at 0.507, 0.545, 0.590 and 0.669 of VDD in the preset deck at tt (targets 0.53, 0.56, 0.597 and 0.67).

- Cause: each high-poly segment carries an end resistance worth about 1.2 µm of length at 1 µm width, which matters for the 2 to 4 µm segments between the middle taps.
- Fix: the lengths were recomputed from the end term fitted to that run. The preset deck now gives 0.5300, 0.5601, 0.5971 and 0.6701 of VDD at tt.

## Static phase offset of the pumps

The delay-network deck, with both pumps running and no net pulse, leaves a fixed charge every cycle: +0.76 fC from CP1 and +0.64 fC from CP2 at tt. The two add instead of cancelling, and divided by the net current of about 6.6 µA they give a static phase offset of about −210 ps (−212, −210 and −181 ps at tt, ss and ff).

- Cause: CP2 copies the main pump's switch arrangement, so its PMOS switch injects into A with the same sign as CP1's into B, although its current has the opposite sign.
- Fix: none yet. The static phase row is a stretch row, and the offset stands in `signoff/pending` until the switches or a compensation are redesigned.

## Alpha read from held nodes

The first delay-network deck gave α = 0.786 against 13/16, because the fixed switch charge of each pump was counted as pump current.

- Fix: the deck repeats the held runs with no net pulse and takes α from the difference, which gives 0.820, 0.814 and 0.829 at tt, ss and ff. The device ratio was left as drawn.

## Transistor loop too slow for CI at ff

The whole loop deck holds 791 transistors. In the CI run it took 2.3 s of CPU a VCO cycle at tt, 2.0 s at ss and 5.5 s at ff, where it needs about 30% more time points and more Newton iterations a point. The closed run of about 2 µs then needs about 57, 50 and 138 minutes, and at ff the bench passes its 85-minute limit before it ends.

- Cause: the number of devices and the cost of each model evaluation. The KLU solver saved 8% on a 30 ns run at ss. Looser voltage and current tolerances saved nothing there.
- Fix: none yet. The specification's two-run route is the way out: the settling run on a behavioural ring and dividers fitted at the corner, and ten reference cycles on transistors started in lock. It needs the model, so lock on transistors at ff stays open in `signoff/pending`.

## Reference step smaller than intended

The loop bench delays the reference so that its edge leads a divider edge of the open-loop pass by 0.5 ns, and releases the pumps 3 ns after the divider edge before it. In the CI run the first PFD error of the closed run was 75 ps at tt and 297 ps at ss, so the lock times of that run (0.20 and 0.82 µs) are for those smaller errors.

- Cause: the two runs differ before the release in the reference's timing alone, and that is enough. During the regulator's start, A and B move apart by up to 1.3 mV in different ways in the two runs, most likely through the sample-and-hold swaps and the pumps' switch charge, which follow the reference. So the ring's phase drifts differently. At tt the closed run's divider edges came 0.02, 0.14, 0.23, 0.28 and 0.33 ns earlier than the open-loop pass's at 19, 37, 56, 76 and 136 ns, read from the two waveforms of the CI run. With the 100 ps between the reference's pulse delay and its half-height crossing, this leaves the 75 ps that was seen.
- Fix: none yet. Either the open-loop pass runs with the reference at the delay that the closed run will use, or the bench releases the pumps near lock and steps the reference by 0.5 ns within the closed run, so that the step does not depend on another run's divider phase.
