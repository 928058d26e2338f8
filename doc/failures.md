# Design failures

Each entry is a failure met while building the loop, with its cause and the fix. Figures name the deck or bench that showed them and are schematic figures.

## Ring gain far above the loop's design value

The first-cut ring, run in the ring bench at tt with its LDO and six level buffers, had a gain of 2.27, 2.66 and 2.97 GHz/V near 700 MHz at ss, tt and ff, where the loop is designed for 0.8 GHz/V. The trim then clamped at its lowest code, and band 7 at ff ran at 609 MHz at the search tap against at most 475 MHz.

- Cause: the ring ran from VREG = V(B), and the search tap (1.075 V) sits only about 0.3 V above the devices' thresholds, where every device's current rises by about 6 per volt (relative). Resizing the stages, narrow pfet fingers and a series resistor on the rail moved the normalised gain only from 3.7 to 3.5 per volt.
- Analysis on the ring alone at five points: a pure shift between B and VREG (slope one) can't hold the gain at ss and −40 °C within 1.71 V, and a flat shift leaves 1.5 to 3.4 GHz/V there. A regulator of slope one half whose offset follows both thresholds gives 0.60 to 1.24 GHz/V at 500 and 700 MHz at all five points.
- Fix: the LDO regulates VREG = (V(B) + w)/2, w being an nfet and a pfet diode in series at 10 µA, so the ring's overdrive follows the thresholds over process and temperature. The ring was resized for it (nfet 12.75 µm, pfet 28.05 µm, L = 0.15 µm, latch half size) with its bands as pfet accumulation loads, a fixed one and seven thermometer segments. With the final regulator the ring bench of the CI run gives 0.672, 0.635 and 0.657 GHz/V at 500 MHz and 0.874, 0.890 and 0.979 GHz/V at 700 MHz at tt, ss and ff, band 0 at 754 MHz at ss and band 7 at 470 MHz at ff at the search tap, and steps of at most 14.8 %.
- Open: at ss and −40 °C the ring bench stops, because its regulation map loads the LDO with 240 Ω (4 to 5.4 mA), beyond what the pass device gives there. The short ring deck at that point covers the bands (doc/crossings.md).
- Tried in the resize: pfets 3 times the nfets spread the ring 1.70 times in frequency between ss at 105 °C and ff at −40 °C at the search tap, against 1.62 times at 2.2, and weaker pfets spread less still but raised the gain at ss and −40 °C past what the loop allows. A latch at 0.3 of the main strength with pfets 1.5 times the nfets stopped the ring at ss and 105 °C, and a weaker latch also raised the gain at ss and −40 °C, so the latch stays at half. These figures came with commit d937056, which names no run for them.

## Ring bench stopped at its slowest points

At 0.80 V the ring gave fewer than eleven rising edges in the 40 ns window of the first ring bench, so an ngspice `meas` failed and the whole bench stopped without a figure. The same bench also counted edges from 30 ns, while the LDO was still recovering from the ring's start, and so read the ring about 3% fast. The loop bench then started the ring 20 MHz away from 700 MHz, and its open-loop pass found no divided period within 1% of the reference's.

- Cause: a fixed number of cycles counted by `meas` in a fixed window, started too early.
- Fix: the bench writes each point's output clock and counts its edges in Python (`clock_frequency` in scripts/measure.py, at least four edges) from 90 ns. Points run for 130 ns, and those below 0.9 V for 330 ns. A point that still gives too few edges fails the bench. The loop bench also measures the divided period in its open-loop pass, and where it is more than 0.3% off it moves the start voltage by the measured gain and repeats a ten-cycle pass.

## Preset taps low by up to 23 mV

The first preset ladder, with segment lengths in the ratio of the tap fractions, gave taps at 0.507, 0.545, 0.590 and 0.669 of VDD in the preset deck at tt (targets 0.53, 0.56, 0.597 and 0.67).

- Cause: each high-poly segment carries an end resistance worth about 1.2 µm of length at 1 µm width, which matters for the 2 to 4 µm segments between the middle taps.
- Fix: the lengths were recomputed from the end term fitted to that run. The preset deck now gives 0.5300, 0.5601, 0.5971 and 0.6701 of VDD at tt.

## Static phase offset of the pumps

The first delay-network deck drove the pumps from stand-in inverters and gave −210 ps of static offset, from +0.76 fC of fixed charge a cycle out of CP1 and +0.64 fC out of CP2 at tt.

- Cause: the stand-in drivers. With the PFD netlist driving both pumps, as in the loop, the net fixed charge was −0.42 fC a cycle (+64 ps). CP2 copies CP1's switches, so their switch charges add where the currents have opposite signs.
- Fix: the deck now drives both pumps from the PFD netlist, and the PFD's upb and dnb get weaker pull-downs (wn 3.5 to 2.35 µm), so each pump's PMOS switch opens slightly later. The deck gives +0.45 fC from CP1 and −0.42 fC from CP2 at tt, a net of +0.04 fC and −20 ps. At ss and ff the net is +0.43 and −0.49 fC (−85 and +57 ps).
- Open: the spread from ss to ff (0.9 fC) takes the whole 0.5 fC budget, and at ff the margin (0.006 fC) is smaller than the difference between two runs of nearly the same circuit (0.02 fC). A uniform shift of the compensation can't hold both ends.

## Delay-network deck's rise below its held charges

The free-running rise of A and B in the delay-network deck, with a net up pulse every cycle, was 15 to 17 % below what its held-node charges predicted (0.155 against 0.188 mV a cycle at tt), and nothing flagged it.

- Cause: with the output free, each pulse moves it by a few millivolts, and the pump's matching amplifier moves the source's gate within the pulse. The held runs pin the output and can't show this. Filtering the gate removed most of the gap, which supports this reading.
- Fix: a 200 kΩ and 0.85 pF filter on each source's gate (gap −3.9 %), and a source of w = 8 µm, l = 0.5 µm in place of 16 and 1 µm with a half-size enable switch (gap −1.9 %). The deck now prints an error line and no figures when the two disagree by more than 3 %. It gave 2.5, 1.9 and 1.5 % at tt, ss and ff (runs of `scripts/deck.sh delay_network CORNER`, about 20 minutes of CPU each).
- Later, with CP1's new switch drivers and the 28-unit DAC, the deck at tt voided its run at 3.47 %. With CP2 made a second instance of the pump cell and the wider sampling switches it gives 2.24, 1.00 and 1.96 % at tt, ss and ff, a net fixed charge of +0.39, +0.37 and +0.13 fC a cycle and α within 1.14, 1.97 and 0.33 % over codes 12 to 14 (`scripts/deck.sh delay_network CORNER` on commit fa710fd).

## DN time-out at a false operating point

The PFD's DN time-out (about 30 ns, for dn_late) first gave no figure at ss: the PFD deck's operating point put −467 V on the timer's resistor and +14.6 V on its capacitor.

- Cause: between pulses the resistor's upper end was held only by an off pfet, and the kit's high-poly voltage coefficient drives the resistance through zero at a few hundred volts, which gave Newton a false solution.
- Tried: the resistor on the vdd side of the switch converged, but the switch then worked as a follower with about 0.7 V across it, and the delay grew to 50 ns at tt and 68 ns at ss.
- Fix: a minimum-size nfet clamps that end to vss between pulses, driven with the switch. The PFD deck gives 33.3, 47.7 and 23.1 ns at tt, ss and ff.

## Alpha read from held nodes

The first delay-network deck gave α = 0.786 against 13/16, because the fixed switch charge of each pump was counted as pump current.

- Fix: the deck repeats the held runs with no net pulse and takes α from the difference, which gives 0.820, 0.814 and 0.829 at tt, ss and ff. The device ratio was left as drawn.

## Transistor loop too slow for CI at ff

The whole loop deck holds 791 transistors. In the CI run it took 2.3 s of CPU a VCO cycle at tt, 2.0 s at ss and 5.5 s at ff, so a closed run of about 2 µs needs about 57, 50 and 138 minutes.

- Cause: the number of devices and the cost of each model evaluation, and at ff and −40 °C the level buffers, which need 2.5 to 3 times the Newton iterations a time point (a 16 ns ring deck took 10147 iterations at ff against 3774 at tt, and 2529 with the buffers removed). Neither ff nor −40 °C alone does it. reltol, abstol, vntol, gmin, rshunt, bypass, itl4 and trtol changed nothing, and the KLU solver saved 8 %.
- Fix: the loop bench takes the specification's two runs, a settling run on a stand-in ring and dividers fitted at the corner, and ten reference cycles on the whole deck started from the settled state. `make loop` keeps the whole run. The ten-cycle run at ff still takes about 25 minutes of CPU, and the level buffers' cost at ff is open.

## Reference step smaller than intended

The first loop bench delayed its reference so that its edge led a divider edge of an earlier open-loop pass by 0.5 ns. In the CI run the first PFD error of the closed run was 75 ps at tt and 297 ps at ss, because the two runs differed in the reference's timing during the regulator's start and the ring's phase drifted differently.

- Fix: the settling run steps its one reference source by exactly 0.5 ns after 50 locked cycles within the run. The first errors after the step are −521, −539 and −493 ps at tt, ss and ff. The ten-cycle run repeats a short trial pass with the pumps off and the same start state, reads the divider edge, and places the reference from it; its start error lands within 6 ps of its aim at every corner tried.

## Settling run never locks at tt

At tt the settling run's PFD error wandered by about ±10 ps after the step, with jumps of 5 to 9 ps from one cycle to the next, against a lock band of 14.3 ps (1 % of the output period), so the run never held lock. At ss the same deck later refused its own run, because three reference edges reached the PFD 43 to 45 ps early.

- Cause: the CPU guard stopped each settling and ten-cycle run once (`stop when`), read the CPU time and resumed it. After a resume, ngspice's PWL sources no longer register their corners as breakpoints: a three-edge test deck with a stop at 5 ns lost every corner after it. From 405 ns on, the reference's ramps were placed only by the truncation-error control, and steps of up to 290 ps crossed them. Steps of up to 560 ps crossed the divider's ramps where a d_osc event came just before a reference corner. The error's wander and the early edges followed these steps.
- Tried first, on the belief that d_osc's sampling was the cause: a tanh edge of an integrated phase, the same edge driven onto a separate 1 nF timing capacitor (no step that crossed it was rejected), XSPICE's square oscillator (edges within 0.3 ps of the trapezoidal phase, but 3.2 times the Newton iterations, lost edges after the guard's resume and "timestep too small" at reltol 1e-3), and d_osc fed with the secant of an integrated phase (edges still up to 9.7 ps off). d_osc itself extrapolates each edge from the last time point, and its edges sit up to 7 ps off the trapezoidal phase of the same VREG at tt, so it stays as the stand-in.
- Fix: the CPU guard is gone, because a limit in CPU seconds has no place in a bench, and the bench's time limit is signoff's. The settling and ten-cycle runs each run as one transient. With the same circuits the settling run locks 0.94 µs after the step at ss, with a spread of 4.7 ps in its error before the step (build/coord/loop-ss, `signoff sim … loop --corner ss`).

## Model's loop gain low against the settling run

The first agreement figure at ff was 25 %: the settling run responded with about 32 % more loop gain than the model. After a first repair, the model's response at ff never held lock within 91 cycles.

- Cause: three faults on the model's side. The model read N at time 0, before its testbench had set it, so its first two divisions ran at N = 12 and the loop was still recovering from a 5.7 ns error when the step came (+176 ps before the step, falling 1 to 2 ps a cycle). The fit took each pump's charge against the PFD's output width (up less down) as straight lines through ±0.5 ns, but near zero the output width is about 27 ps short of the input error and grows about 1.3 times as fast, so CP1 gives 58 to 62 µA per unit of error there against 37 µA steady. And the charges fitted at ip 24 were used unscaled at ip 20 and 29.
- Fix: the model reads its pins one resolution step after time 0. The fit's charge deck places seven net pulses (±0.5, ±0.15, −0.05, +0.05 and +0.1 ns) and keeps each pump's extra charge against the input error as a table, which the model interpolates and scales with each pump's current. The charge deck stops at 213 ns, because a longer one ended in "timestep too small" at ss. On the same settling runs agree_pct went from no figure to 3.88 % at ff, and with the settling run repaired (above) it is 14.89 % at ss.
- Consequence: the model now sees the pumps' higher gain near zero error, which the gain trim, pumping long pulses, does not see. Its bandwidth rises to about 3 MHz and its peaking to 2.92 dB at tt and 3.45 dB at ss (below).

## Whole run from an operating point

`make loop` first started the whole deck from an operating point, and VREG went to 1.29 V with the ring near 770 MHz.

- Cause: the regulator's start-up timer and the bias block's slow filter.
- Fix: the whole run starts from the settling run's state of A, B, the sampling capacitors and VREG.

## Regulator rejection and noise

The first regulator of slope one half, VREG = (V(B) + w)/2 from two matched NMOS pairs, rejected the supply by only 26.8, 29.3 and 23.2 dB at 1, 5 and 20 MHz at ss (at least 48, 34 and 22 needed), gave about 240 nV/√Hz at 10 kHz (at most 24), and collapsed at ss and −40 °C, where w reached about 1.55 V and its current source left saturation.

- Cause of the rejection: the bias block's current rises about 15 %/V with the supply, and w sat on a pfet source from VDD, so w followed VDD. The first LDO also lost rejection once B floated on its filter capacitance (58 to 43 dB at 1 MHz at tt), through the gate-drain capacitance of the input device, whose drain followed VDD through the folding node.
- Cause of the noise: the flicker of the small devices in w and of the input pairs.
- Fix: large-area w devices and input pairs with source degeneration, folding nodes referenced to vss, and a Miller capacitor of 8.2 pF (see below). The LDO deck, with B floating on C1 and one Cs, gives 52.0, 39.1 and 30.4 dB at ss, and the window's top lies 319 to 752 mV above the search tap at tt, ss, ff and both crossings.
- Open: the noise is 33.9, 40.0 and 29.5 nV/√Hz at 10 kHz at tt, ss and ff. The floor is white, from the 6 kΩ degeneration that the pairs need for ±0.34 V of linear input at ss and −40 °C, which cuts their transconductance to about 0.13 mS. At ss and 10 kHz the largest terms are the folding resistors (13.9 nV/√Hz each), the input devices (13.2 and 12.1) and the feedback devices (11.4 and 11.1). Three attempts failed: folding and mirror resistors 1.6 times longer (33.1, 39.5 and 28.9 nV/√Hz, but a slope of 0.72 at ff, 105 °C), input devices of twice the area (30.0, 35.1 and 26.5, but 32.7 dB at 5 MHz at ss and 1.3 pF more on B), and 1.5 times the pair and folding current with two thirds of the degeneration (30.6, 36.0 and 26.8, but 594 µW at tt and a slope of 1.14 at ff, 105 °C). Halving the noise power needs about twice the current, about 0.9 mW.

## Regulator phase margin at light load

At ff, 105 °C and 1.71 V the regulator had 15° of phase margin at 0.3 mA of load.

- Cause: at 0.3 mA the gate diode carries about 3.4 µA (the pass device is 72 times larger), and at 105 °C its pole, near 10 MHz, sits inside the Miller loop next to a 6.8 MHz crossover.
- Tried: a Miller zero resistor (13.9° and 11.3°), a doubled gate diode and copy tail (23.7°), half the decoupling (31°), 7.2 pF with another zero resistor (35 to 37°).
- Fix: a Miller capacitor of 8.2 pF in place of 5 pF, which gives 48° there and at least 69° at tt, ss and ff. It halves the regulator's closed-loop bandwidth from B to VREG (8.2 to 4.4 MHz at tt, 3.5 MHz at ss, 2.8 MHz at ss and −40 °C), and the model and the loop bench are fitted with it. The added lag takes part of the loop's phase margin, which shows in the model's peaking at ss.
- Open: the amplifier draws 686 µW at ff, 105 °C and 1.71 V against 600 µW, because the bias block's current rises to 15.8 µA there.

## Delay-network deck's capacitance read low at ss

After the PFD's timer got its clamp, the delay-network deck voided itself at ss: its AC reading of the filter's capacitance gave 32.58 pF against 33.97 pF, and the rise error came out at 5.9 %.

- Cause: the operating point for the AC reading settled with UP asserted, so CP1's source and its matching loop sat on B and read as about −1.7 pF and 1.1 µS. The sampling switches were fully on.
- Tried: a nodeset on the PFD's latches made ss idle but left tt half set.
- Fix: both pumps are disabled for the capacitance reading, and the run fails unless exactly one sampling phase is high. ss now reads 33.97 pF and a rise error of 1.9 %.

## Peaking above its limit

The model fitted at ss gave 3.14 dB of closed-loop peaking against 2.5 dB (2.38 at tt, 1.30 at ff).

- Cause: the pumps' steering switches follow their gates, and DN and its complement cross near 0.9 V, while an nfet switch carries 36 µA at ss only with its gate above about 1.4 V. For about 85 ps at each edge neither switch of CP1's sink conducts, the drains of its 96 unit sinks (about 200 fF) sag by 20 mV, and they recover through the output during the pulse with a time constant of about 0.7 ns. CP1's sink gave 2.3 µA more during a pulse than in steady state and its source 0.4 µA more, so at ss, where the loop locks on the down side, the effective α fell from 0.816 to about 0.78. CP2 in the delay network has the same switches and the same excess on its sink (+2.1, +3.7 and +3.2 µA at ss, tt and ff).
- Tried: local inverters with fast-on, slow-off sizing (Miller kick on the slow gate, −1.7 to −4.8 µA), a cascode on the sink's enable device (2 to 6 % of the sink current lost), a delay buffer on the dump gates (overshoot, −1 to −9 µA) and slower PFD falls (the sinks stayed at +2.3 and +3.8 µA).
- Fix: each switch pair of CP1 is driven by two cross-coupled gates (a NAND pair for the sink, a NOR pair for the source), so one switch turns off only once the other is on. CP1's excess is now +0.04 and −0.22 µA at ss. The PFD's DN-complement pull-down went from 2.35 to 3.5 µm to bring the net fixed charge back to +0.17 fC at ss. With the previous model code this gave 2.44 dB at ss, but 6.4 µs of lock at ff, where the loop locks on the up side against CP2's unchanged sink.
- Second cause: with the model's charge table the model gave 2.92, 3.45 and 0.59 dB at tt, ss and ff, and 3.07 MHz of bandwidth at tt. Near zero error the PFD and pumps give about 1.3 times the charge per unit of error that the steady current of force_up gives, and the gain trim measures that steady current, so a trim to the plan's 127 counts left the loop about 30 % fast. A faster regulator alone did not help: on the model, its pole at 4.4 MHz instead of 3.3 MHz gave 2.50 dB at ss but 3.13 MHz.
- Second fix: the trim aims at 90 counts (127 / 1.41: the 1.3 of the pumps and a margin at ss). On the model with the old pump DAC this gave 2.09, 2.34 and 0.0 dB at tt, ss and ff, but the ff case at N = 10 with the gain at the top of its range trimmed to code 8, below the range of 10 to 63, and failed. The DAC reference of both pumps now has 28 units instead of 20, so a code step is 1.07 µA instead of 1.5 µA and the codes come back to 11 to 39 over the logic bench's cases. The model bench (`signoff sim` on commit 08045b1, build/coord/model-CORNER) gives 1.54, 2.33 and 0.86 dB of peaking, 2.14 to 2.31 MHz of bandwidth and 2.56 to 3.18 µs of lock at tt, ss and ff; the logic bench gives 24 cases and 0 failures. CP2's sink still gave about 2 µA more during a pulse than in steady state, because CP2 was a separate copy without the new drivers. CP2 is now a second instance of the same pump cell ("Model's tail slower than the settling run's").
- Where 90 comes from: four periods of CP1 alone on the whole filter capacitance move the trim's count of 1024 cycles by 4096·Ip1·Kvco/(N·C·fref²), which is 127.4 for the plan's nominal loop (35 µA, 0.8 GHz/V, N = 12, 30 pF). Near lock the PFD and pumps give about 1.3 times the charge per unit of error that this steady current gives (the model's charge table, fitted at tt, ss and ff), so a trim to 127 left the loop about 30 % fast. Aiming at 90 = 127 / 1.41 puts the small-error gain near 0.92 of the nominal loop and leaves the rest as margin at ss. The CI run of 21 December 2026 on commit e271f6f gives the same 1.54, 2.33 and 0.86 dB at tt, ss and ff as the model bench above.

## Model's tail slower than the settling run's

With the trim aimed at 90 counts, the model's agree_pct against the settling run came out 16.7, 8.6 and 38.2 % at tt, ss and ff (loop bench, `signoff sim` on commit 08045b1), against 20. Every part of the figure was the lock-time difference: after the overshoot the model's error decayed about 2.5 times slower than the settling run's, and at ff it locked 13 cycles later.

- First cause: CP2 was a copy of CP1 in the delay network that had drifted from it. CP1's switches had got their cross-coupled drivers ("Peaking above its limit"), CP2's were still driven straight from the PFD, and CP2's sink gave about 2 µA more during a pulse than in steady state. Against CP2's 20 to 28 µA that is 7 to 10 % of α, and at α = 13/16 it moves the loop's integral path, (1 − α)·Ip1, by 30 to 45 %. The fit takes its charges on held nodes with a charge table that the model scales with each pump's current, so that excess reached the model only in part.
- First fix: one pump cell, circuits/charge_pump.spice, instantiated twice in pll_core. CP2 is the same cell with up and dn exchanged and its output on A. Its DAC reference comes from a ratio mirror of five segments (3, 6, 12, 24 and 3 subunits, each with a switch sized to its current) that CP1 ties fully on (16/16) and CP2 sets to alpha with the fifth off. The charge-pump deck now drives a CP2 beside CP1 and compares each pump's current during 1 and 2 ns pulses with its steady current at 1.1 V: the excess is within ±0.08 µA for both pumps at tt, ss and ff (`scripts/deck.sh charge_pump CORNER` on the pump of commit fa710fd).
- The swap, measured again: the earlier note here gave a share of 94 to 99 % by the next reference edge. The fit now reads it at every corner, with A and B floating 0.1 V apart about the lock voltage and the pumps off, as the part of each node's difference to its arriving sampling capacitor that is gone by the next rising edge. With the switches of about 1 kΩ it was 97.6 and 98.7 % at tt, 95.8 and 97.9 % at ss and 98.8 and 99.4 % at ff for A and B (run on commit fa710fd before the switches changed). A late share loses no charge, because the capacitor stays on its node until the next swap, but what has not moved by the next pump pulse lags the model's instant share by a cycle, so the switches were widened to twice the width (about 0.5 kΩ) with phase drivers of twice the size. The share is now 99.79 and 99.72 % at ss and 99.93 and 99.84 % at tt, and the model bench prints it as swap_share_a_pct and swap_share_b_pct.
- The fit's sampling capacitance: the fit took Cs1 and Cs2 as the whole bare capacitance of A and of B, pump outputs, node-side junctions and wire included (3.135 pF against 3.001 pF of kit Cs at tt), and moved all of it at every swap. It now takes each sampling node's own capacitance from the charge that the holders of A and B give at each swap with A and B held 0.1 V apart in both orders (3.105 pF at tt with the wider switches), and books the rest of each node into C1 and C2.
- The settling run's end: with those repairs (loop bench on commit fa710fd) the figure came out 75.7, 70.6 and 56.9 % at tt, ss and ff. The model was now run on until it had settled, where before its error was taken against its value at the end of the transistor run, which at ff was still 19 ps from its final value and never held lock. The settling run, though, ended 90 cycles after the step while its own error was still creeping towards its static phase by about 0.2 ps a cycle, so its lock was judged against a value that was not final. Run for 200 cycles after the step, the same circuits gave 16.1, 2.3 and 30.0 % (three settling runs from the loop bench's fits of commit fa710fd, with the model's calibration). The settling run now lasts 200 cycles after the step. The CI run on commit 83641fb, with every repair here and the switch wells below, gives 3.4, 9.4 and 28.2 %.
- Tried at ff, not kept: the charge table fitted at the loop's own code (ip 19) in place of the fit's code 24 scaled by the current. The model's static phase moved from 4 to 11 ps against the settling run's 49 ps, and the figure went from 30.0 to 47.1 %.
- Open at ff: after the overshoot the model's error still decays about 1.8 times slower than the settling run's (a time constant of about 25 cycles against 14), and it settles at a static phase of 4 ps where the settling run settles at 49 ps. Near lock both tails run close to the lock tolerance, so the model locks about 20 cycles later. The charge table on held nodes gives a net charge of 0.15 to 0.4 fC a cycle more than the settling run's pumps deliver at the same error, at every corner, which moves the model's static phase by 30 to 50 ps. Each small comparison also differs by up to 0.2 fC between odd and even cycles; the table now takes the mean of two cycles in a row for its small pulses. model_agreement stands in signoff/pending with its figure and these attempts.

## Ten-cycle run faster than its stand-in

The ten-cycle run's error slides by 0.1 to 0.24 % of a cycle per cycle against the settling run's static phase, and the whole run of `make loop` at ss slid from +78 to −609 ps over the 30 cycles before its step.

- Loads: the ring and its buffers were written six times with three different loads (the dummy buffer on 10 or 150 fF, the divider feed on 8, 12 or 20 fF). They are now one subcircuit, pll_clocks in circuits/pll_core.spice, which the core, the ring bench, the model's fit and the stand-in's fit all place, with a prescaler on the divider feed and the core's clock_spine on the outputs. With the same loads everywhere the ten-cycle run still slides: the ring ran at 700.93 MHz at tt and 701.69 MHz at ss against its stand-in's 700 MHz, with VREG's mean within 0.3 mV of the stand-in's lock point (loop bench on commit fa710fd). The loads were not the cause.
- Cause: the ring's unused band segments are pfet gates over floating wells, whose level settles for microseconds after the ring starts. On an ideal supply at the lock point of tt the ring ran 700.01 MHz from 4 to 16 ns after its start, 700.68 MHz from 40 to 100 ns and 701.14 MHz from 450 to 600 ns, still rising. The stand-in is fitted from 4 to 16 ns after each start, and the ten-cycle and whole runs start their ring afresh.
- Open: a defined level for the floating wells, which changes the ring's bands and is left for the ring's next revision. Until then the ten-cycle run's static phase, a stretch row, carries the slide.

## Whole run at ss ends before lock holds

`make loop CORNER=ss` on commit 29aaff6 ran 46 CPU-minutes and stopped with "the whole run did not hold lock for 20 reference cycles before it ended". After the step its error came back to −180 ps by cycle 50 and was still moving 2.5 ps a cycle at cycle 110, the end of its fixed run.

- Cause: the slide of a freshly started ring ("Ten-cycle run faster than its stand-in"), the slow tail of the model's agreement note, and a run of fixed length.
- Fix: the whole run continues from its saved state until lock has held 20 cycles, up to 240 cycles after the step. Each run is one transient, which ends 0.6 of a period after a rising reference edge and writes every node's voltage (ngspice's wrnodev); the next run starts from all of them with the reference continued, since a stop and resume inside one transient loses the reference's breakpoints. `make loop` prints the number of runs and the cycles after the step.

## Measurement windows past the data

ngspice's `meas avg` over a window that runs past the end of the data returns the average of what is there, or 0, without an error.

- Fix: the benches write waveforms and take their averages and Fourier amplitudes in scripts/measure.py, which refuses a window outside the record, weights by time on a non-uniform grid, and refuses nan or inf.

## Trim's floor above the crossings' codes

With the nominal parameter file, the logic bench's case at N = 10 with the loop gain at 1.25 GHz/V trimmed to a quotient of 9 against the floor of code 10 and ended in cal_fail (logic bench on the nominal file, commit 6d4629f).

- Cause: over N = 10 to 14 and 0.6 to 1.25 GHz/V the trim asks CP1 for 13.2 to 38.5 µA, worked by hand from the trim's count on 30 pF. The bias current runs from −39 % to +71 % of nominal at the crossings, so with the DAC's step of 1.07 µA the trim needs codes 7.2 to 58.9. The nominal file still holds the old DAC's 1.5 µA, on which the quotient is 9 already at nominal bias.
- Fix: the trim's floor is code 7, which leaves 10 % below and 8 % above that range. Rounding at code 7 moves the loop gain by at most 7 %, inside the 10 % that the logic bench allows after the trim. On a copy of the nominal file with only the step set to 1.07 µA (commit 6809ed9), the cases at 1.70 of the pump current with N = 10 and 1.25 GHz/V and at 0.62 with N = 14 and 0.6 GHz/V trim to codes 7 and 58, with 0.966 and 1.001 of the target gain, and all 20 cases pass. With the floor at 10 the first of them ends in cal_fail with quotient 7.
- The nominal file now comes from the loop bench's fit at tt (commit fa710fd), with its 1.08 µA step, and all 20 cases pass on it with 0 failures (logic bench with `--params nominal`, 3 jobs). The plan's figures, on which the model's known-answer tests are built, moved to a file of their own.
- Open: codes below 10 have not been run on the charge-pump deck or in the fit. With the passives' corner added (about ±10 % on the code, after "Crossings of the corners", "Bias current") the range would reach about 6.4 to 65, past both ends of the codes.

## Bias start-up into a low-current state

The first bias block's start-up kick device tied nb to na, and at ss and −40 °C the core could settle in a low-current state. The kick device now pulls nb to vss, and a sense device on na turns it off once M1 conducts. This came with the first-cut circuits (commit 96945fd), which name no run for it.

## Regulator rejection with the core's filter on B

The LDO deck held B on a copy of C1 and one Cs and loaded VREG with 630 Ω and an ideal 20 pF. It now places the core's own filter capacitors and delay network on A and B, with the reference held low, and loads VREG with the ring's supply current, a power law in VREG fitted at tt, and the ring's 1.06 pF. The regulator is unchanged. With the new deck the rejection at 1 MHz misses the specification's 48 dB at ss, where the old deck met it.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Rejection at 1 / 5 / 20 MHz (dB) | 55.7 / 38.6 / 30.7 | 48.3 / 40.7 / 33.5 | 52.0 / 39.1 / 30.4 | **47.5** / 42.6 / 34.5 | 57.8 / 40.3 / 32.3 | 47.8 / 42.0 / 34.3 |
| Supply into B at 1 MHz (dB) | −53.8 | −42.3 | −55.2 | −42.9 | −52.4 | −41.5 |
| Noise at 10 k / 100 k / 1 M / 10 MHz (nV/√Hz) | 33.9 / 28.2 / 34.3 / 36.7 | 33.9 / 28.2 / 33.8 / 29.9 | 40.0 / 35.1 / 43.3 / 44.5 | 40.0 / 35.0 / 41.4 / 33.3 | 29.5 / 23.0 / 26.9 / 31.0 | 29.5 / 23.1 / 26.9 / 27.0 |
| Phase margin, light / locked / top load (°) | 72.1 / 80.8 / 79.9 | 76.0 / 82.2 / 80.3 | 76.1 / 86.7 / 85.6 | 81.4 / 87.8 / 85.8 | 69.2 / 75.9 / 75.3 | 72.1 / 77.1 / 76.1 |
| Window top above the search tap (mV) | 695 | 695 | 689 | 689 | 752 | 702 |
| Amplifier power (µW) | 486 | 486 | 455 | 443 | 519 | 529 |

The figures come from `signoff sim signoff/arlet.toml ldo --corner C` on the schematic, on commit 79c1ee2 (before) and on commit ca205dd (after). The 1 MHz row gates at ss alone.

- Cause: the supply now reaches B at −41 to −43 dB through the delay network, against −52 to −55 dB with C1 and Cs alone, and VREG follows B at one half, so at 1 MHz this path sets the rejection at every corner. At 5 and 20 MHz the rejection rose by 1.7 to 4.1 dB, and the noise at 10 MHz fell by 4 to 11 nV/√Hz.
- The ring's current at the locked load is 1.91, 1.35 and 2.33 mA at tt, ss and ff, and 2.45, 1.82 and 2.91 mA 150 mV above the tap, where the old deck's 378 Ω drew about 3.1 to 3.5 mA (from the resistor and the window's slope). With B at VDD the ring draws 5.0, 4.0 and 5.6 mA, and at ff the window's top falls by 50 mV, from 1.88 to 1.83 V of B.
- Met while building the deck: B could not take its level through 100 GΩ as before, because the sampling switches leak 1.4 pA at tt and 30 pA at ss, so A and B are held through 1 MH. An .ic on B then left a current of 2.2 µA in each inductor at ss, which drained B by 0.56 V within 2.5 µs of the transient. The held divider of the delay network settled at mid-rail in the operating point at ff, which gave 228 nV/√Hz at 10 kHz against 29.5, and a nodeset did not survive gmin stepping. Source stepping put the latch on a rail but moved the window's top at ss to 1.32 V, so the deck ties the master latch low through 1 kΩ instead.
- Then the sampling switches doubled ("Model's tail slower than the settling run's"), and the deck gave 43.7 dB at 1 MHz at ss (`signoff sim … ldo --corner ss` on commit 43e3740). On the model fit's regulator deck at ss, with the delay network on B, two paths were parted by moving them to a quiet supply in a copy of the netlist: the wells of the switch pfets, on vdd, carried about 4.7 dB of the loss (42.4 to 47.1 dB), and the phase drivers of the switch gates about 1.5 dB more (48.6 dB).
- Fix for the first path: each pair of switch pfets sits in a well of its own tied to its sampling node, which also removes their body effect ("Sampling switches nearly off at ss and −40 °C"). The model fit's deck then gives 47.0, 45.4 and 46.1 dB at 1 MHz at tt, ss and ff, and the LDO deck 47.8, 47.7 and 46.3 dB (CI run on commit 83641fb).
- Open: `ldo_rejection_1mhz` at ss, through the nfet switch gates, which swing to the rippled supply, and the rest of the delay network. It goes with the regulator's noise and rejection. In power-down VREG now rests at 0.15, 0.33 and 0.01 V at tt, ss and ff on the ring's fitted subthreshold current, against 0 V with the resistor.

## Sampling switches nearly off at ss and −40 °C

At the crossing of ss transistors with −40 °C and 1.71 V the loop bench stopped in the model's fit: with A and B held 0.1 V apart, each swap moved 46 to 92 fC in 15 ns where a sampling capacitor of 3 pF needs about 300 fC, and the two readings of each capacitor disagreed (loop bench at X1, "Crossings of the corners", commit 5692953).

- Cause: near 1.0 V and with 1.71 V of supply at −40 °C, both devices of each switch have little overdrive, and their body effect takes the rest: the nfet's source sits 1 V above the substrate, and the pfet's well sat at vdd, 0.7 V above its source. This is the cause that the delay-network deck at that crossing could not find earlier.
- Fix: the switch pfets' wells are tied to their sampling nodes, so the pfet sees no body effect. At the same crossing the swap now moves the whole capacitor (2.66 pF read at A and at B), with 82 and 84 % of each exchange done by the next rising edge, against 99.9 % and more at tt, ss and ff (model fit's decks on commit 7e1b94e).
- Open: the share at that crossing is below the 99.5 % that the corners reach, so the model, which takes each swap as complete, agrees with the settling run there only within 54 % ("Crossings of the corners").

## Peaking above its limit at ss with one pump cell

With CP2 made the same cell as CP1, the model bench at ss gave 2.74 dB of peaking against 2.5 dB (CI run on commit 7e1b94e), where it had given 2.33 dB.

- Cause: the pump change itself. The model fitted to the circuits with only the pump changed (loop bench on commit 79c1ee2) gives 2.72 to 2.76 dB at ss on today's model code, so none of the later repairs moved it. The old CP2's pulse excess had reached the model through its charge table, and so had given it a different charge per cycle near lock.
- Tried, on the model fitted at ss in that CI run: the trimmed loop gain scaled by 0.75 to 1.3 (2.55 to 3.62 dB, never below the limit); α = 12/16 (3.5 dB); α = 14/16 (1.55 dB at ss and 1.78 dB at ff).
- α = 14/16 was then taken as the nominal ratio for a CI run (commit c7e2427). Peaking came out 1.57 to 1.82 dB at every corner, but the model's lock after the N step took 5.08 and 5.64 µs at tt and ff against 5 µs, and its agreement with the settling run fell to 121 to 180 %: the settling run locked in 0.66 to 0.96 µs, while the model's error crept to a static phase 60 ps from the settling run's for about 100 cycles. With (1 − α) a third smaller, the 0.15 to 0.4 fC a cycle by which the held-node charge table misses the loop's pumps ("Model's tail slower than the settling run's") moves the model's static phase half as far again and slows its approach. The nominal ratio stays at 13/16.
- Open: `peaking` at ss (2.75 dB in the CI run on commit 83641fb), with these three attempts. The model's charge near lock, taken from held nodes, is the suspect, and a charge table taken on the floating filter is the next step.

## Kick fit read the ring's settling as kicks

The first version of the budget bench fitted every crossing of its kicked ring with one fixed period and a step at each kick. In a trial run at tt on the model parameters stored for the logic bench, before commit c71121c, the fit left 273 fs rms of residual, neighbouring kicks gave shifts of opposite sign, and a double kick read 77 % off twice its single.

- Cause: the unkicked ring's period still drifted from 1406.3 to 1404.2 ps over the 170 cycles while the level buffers' input bias settled, and the skew between the p0 − p4 and p2 − p6 crossings moved by a few hundred fs with it. A fixed period reads that drift as kicks.
- Fix: each crossing series has its own polynomial of degree 8 in the cycle count, and the fit then leaves about 10 fs of residual on the same waveform.
- The ring also ran 1.7 % faster than the model's tuning table says, so a single and a double kick planned at one phase three cycles apart landed 0.05 cycle apart, where the sensitivity is steep. An unkicked run of eleven cycles now gives the period that the kicks are planned on, and each double kick sits between two single kicks at the same planned phase and is compared with their mean. The three kicks of a group then land within 0.003 cycle of each other.

## Regulator noise above 12 nV/√Hz

The plan's revision after the model and the corners holds the regulator to 12 nV/√Hz at VREG from 300 kHz to 25 MHz. The regulator gave 33.8 and 29.9 nV/√Hz at 1 and 10 MHz at tt (CI run on commit 83641fb).

- Cause: the noise was spread over some 30 devices of 3 to 11 nV/√Hz. The 6 kΩ source resistors of the input pairs added their own noise and cut each pair's transconductance to about 0.13 mS, which multiplied every folding, mirror and driver source referred to the input. At 10 MHz, above the loop's 3 MHz crossover, the gate driver and its copy loop dominated.
- Tried: input pairs without degeneration at 320 µA a pair and 0.28 V of overdrive (about 1 mS each), and a first stage whose other sources are quiet against that: folding sources of 410 µA with 0.2 V of degeneration, a mirror of 80/3 with 1.1 kΩ, and filtered bias lines for the cascode gates, the driver's reference and the gate-current copy (commit 187c22a). It gives 9.76, 11.09 and 8.35 nV/√Hz at 1 MHz and 9.14, 10.64 and 7.95 at 10 MHz at tt, ss and ff, and meets every other row of the LDO deck there. The slope of VREG against B stays one half without the resistors, because the two pairs are matched and sit off balance by equal and opposite amounts. The records are "LDO noise: input pairs without degeneration", "LDO noise: folding nodes held to vss", "LDO noise: common-source gate driver", "LDO noise: gate diode at 1/24 and 25 pF of Miller capacitance" and "LDO noise: filtered driver reference". The failures met on the way follow.
- Open: `ldo_noise_1mhz` and `ldo_noise_10mhz`. The design of commit 187c22a was not kept, because its window at ss begins above the low preset tap, which stops the ring bench, and because it fails at X1 ("Regulator window above the low tap at ss", "Regulator at the crossings"). The regulator is that of commit 4d95bcd.

## Cascode gate below its sink's saturation

With 0.3 V of degeneration on the folding sources and a longer cascode resistor to keep them saturated, the cascode gate sat at 0.19 V at tt, the sink under it left saturation, and the gate followed only 0.6 of the supply. The rejection at 1 MHz with the delay network on a clean supply fell to 40.7 dB.

- Cause: the pfet's threshold near 1 V at L = 0.25 µm leaves little room between the cascode gate and vss once the folding nodes sit 0.5 V below vdd.
- Fix: 0.2 V of degeneration, folding sources of 1008/1 for 0.12 V of saturation voltage, and cascodes of 160/0.25 at a lower density than their diode. The cascode gate sits at 0.42 V at tt.

## Supply onto B through the larger input devices

The input devices grew from 56/11 to 128/10, and their gate-drain capacitance put −48.7 dB of the supply onto B at tt with the delay network on a clean supply, against −54 dB before.

- Cause: the folding nodes followed the supply through the cascode gates.
- Fix: the cascode gates are filtered to vss (1 MΩ and 5 pF, shorted by the start-up timer), so the folding nodes stay still. The supply reaches B at −66 dB in the same bench.

## Miller capacitor around a non-inverting driver

A common-source nfet in place of the driver's pair gave a loop phase of +94° at 1 MHz, a positive loop.

- Cause: from the first stage's output to VREG the common-source driver does not invert, so the Miller capacitor from VREG closed a positive local loop. Moving the capacitor to the mirror's folding node gave crossovers of 69 to 280 MHz.
- Fix: the driver's pair was kept. The record is "LDO noise: common-source gate driver".

## Loop resonance at light load

With the pairs' transconductance eight times higher, the loop at 0.3 mA of load crossed near 30 MHz with no margin, and at ff the gain margin was under 1 dB at 32 MHz once the crossover was brought below 10 MHz.

- Cause: at 0.3 mA the gate diode carried 4 µA, and its pole sat next to the output's near 20 to 30 MHz.
- Fix: a gate diode of 1/24 of the pass device (13 µA at light load), 30 pF of Miller capacitance with 160 Ω, and 21.6 pF of MIM decoupling in place of 7.2 pF. A ratio of 1/12 gave 0.51 V of dropout at ff.
- Open: the gain margin at light load at ff is about 3 to 4 dB (double injection at the feedback gates, on a scratch copy), which the deck does not print.

## Regulator rejection through the driver's reference

With the folding nodes held still, the rejection at 1 MHz at ss with the delay network on a clean supply was 50.9 to 52.5 dB, against the 54 dB that the 51 dB row needs once the delay network is fixed.

- Cause: the driver's reference is a copy of the folding sources' current. Separating the supply paths on a scratch copy showed the folding sources and their bias alone at −21.7 dB at VREG, cancelled to −54.4 dB by the reference, and the remainder was what the loop had to reject.
- Fix: the pull device's gate is filtered near 50 kHz to vss. The rejection at 1 MHz at ss became 62.2 dB on the same bench.

## Regulator start-up past the wait at ss and ff

The first complete version failed the start-up measure at ss (VREG had not settled by 2.9 µs), and a later one at ff.

- Cause: the folding gate carried 30 pF to vdd for rejection, and the tails' 9200 µm² of gate loaded the nfet bias line, which the start-up boost charges. At ff the timer's bypass ended at 1.35 µs, before the driver's reference and the copy filter had settled, and the driver's tail could not carry the gate current at lock without the copy.
- Fix: the folding gate's capacitor was dropped (the driver reference's filter made it unnecessary), the tails went to 60/5, the bias boost to ten times the diode, the folding gate's boost to 120 µA, the driver's tail to 120 µA, and the copy filter to 200 kΩ.
- Open: the shift node holds about 7 pF of input-device gate against its 40 pF filter, so the tail's movement reaches it. At ss the shift moved 5 mV between 1.5 and 3 µs of the start-up run, and it recovers with the filter's 2 ms.

## Regulator at the crossings

The low-noise regulator of commit 02f4f45 met every row of the LDO deck at tt, ss and ff but lost regulation at three crossings (runs of `scripts/deck.sh ldo` at X1, X2 and X3 of "Crossings of the corners"; X4 was not run on it).

| Figure | X1 | X2 | X3 |
|---|---|---|---|
| shift_tap_mv (mV) | 281 | −115 | 78 |
| slope_tap | 0.444 | 1.198 | 0.858 |
| top_above_tap_mv (mV) | 69 | 69 | 69 |
| Noise at 10 k / 100 k / 1 M / 10 MHz (nV/√Hz) | 76.3 / 40.4 / 25.6 / 10.2 | 183 / 111 / 51.7 / 14.3 | 116 / 72.6 / 39.4 / 11.0 |
| psrr_1mhz_db (dB) | 39.5 | 20.8 | 17.3 |
| amp_uw (µW) | 1250 | 2426 | 2803 |

- Cause at X2 and X3: the bias block gives 58 to 71 % more current there, and at 105 °C the input devices need about 0.9 V of gate-source voltage, so the tails sat at 0.11 V and left saturation. The folding sources kept their full current, and the excess of about 200 µA through a 40/3 mirror with 2.2 kΩ lifted the mirror node to 1.47 V, which pushed a cascode and a folding source into the triode region.
- Fix: a mirror of 80/3 with 1.1 kΩ, which takes that current without lifting its node. On the quick scratch bench the regulator then settles at X2 and X3 with slopes of 0.525 and 0.445 and 25.5 and 22.0 nV/√Hz at 10 kHz (commit 187c22a; the deck's figures are in "LDO noise: filtered driver reference").
- Cause at X1: the shift is 0.28 V at the tap at ss and −40 °C, and the bias block gives 37 % less current, so each pair's linear range (about √2 times its 0.22 V of overdrive there) is nearly used up at the tap and exceeded below it. The pairs' transconductance falls, the noise rises, and the slope leaves its 10 % band 69 mV above the tap.
- Open: X1. On commit 187c22a the window's top lies 59 mV above the tap there, the noise is 77.0, 40.9, 26.1 and 10.3 nV/√Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, and VREG has not settled to 2 mV by the end of the start-up run. At X2 the noise is 25.5 nV/√Hz at 10 kHz and 12.1 at 1 MHz, just above the corners' limits. Pairs that sit balanced at the tap, with the shift moved to the B side by a level shift, or tails whose current does not follow the bias block's spread, are the next steps.

## Regulator window above the low tap at ss

The ring bench at ss stopped on the low-noise regulator of commit 187c22a: the preset tap at 0.53 of VDD (0.906 V) lies below its window, 0.920 to 1.480 V.

- Cause, likely but not confirmed by an operating point there: without source resistors the pairs carry 320 µA each, and the input devices need about 0.83 V of gate-source voltage at tt. At the bottom of the window the tail of the B pair leaves saturation before the shift pair's, the two pairs no longer match, and the slope leaves its 10 % band. The LDO deck's window begins at 0.93 V at tt and 0.91 V at ss, against 0.87 V at tt before the change.
- Open: wider input devices or tails at a lower density would lower the window's bottom, at the cost of linear range at X1 and of more capacitance on B. Not tried.

## Quiet regulator in the whole CI run

The low-noise regulator with its window mended at ss (commit 508f778), together with the delay network's quiet rail for the switch gates (commit 17ded78), met every LDO deck row at tt, ss and ff, and the budget bench gave 7.6 ps with it (commit 583ecae). The model bench then gave 1.28, 1.76 and 2.04 dB of peaking at tt, ss and ff and the ring bench met its rows at ss and ff (runs of `signoff sim` on commit ed86121 and its merge). The whole CI run on commit 286025b failed.

- The loop bench at ss stopped: "VREG of 1.0870 V lies outside the regulator's sweep 1.1251 to 1.1450 V". The model's map of the regulator comes from a deck loaded with a resistor that draws 3 mA, while the settling run's map uses the ring's own current law (1.25 mA at lock). With the quiet regulator the two maps lie 40 to 50 mV apart at ss, about 27 Ω of load regulation, and the settling run's sweep of ±20 mV in B did not reach the lock point. The old regulator's maps agree within that span.
- The run took 32.9 minutes and 189.5 minutes of CPU, against 180. The ring bench took 400 to 550 s of ngspice CPU a corner, against 170 to 270 s on the old regulator, and the LDO deck needed ngspice's transient fallback for an operating point.
- The logic bench failed 3 of its 40 cases, against 1 on the old regulator.
- Open: the regulator's load regulation at ss, its operating-point cost, and its crossings (doc/crossings.md lists them for the old regulator). Until these are mended the tree keeps the old regulator and the old delay network. The quiet rail, which holds the switch gates' high level on a filtered supply, took the supply on B from −43 to −55 dB at 1 MHz at ss and the rejection there to 54.3 dB (LDO deck on commit 703e299), and waits for a CI run of its own.

## Supply onto B through the switch gates' high level

The LDO deck, which floats B on the core's filter and delay network, gave 47.7 dB of rejection at 1 MHz at ss against 51, with the supply on B at −43.1 dB (`scripts/deck.sh ldo ss` on commit 5c94e05). In an AC run of that deck with the delay network on a supply of its own, B fell to −55.3 dB and the rejection rose to 54.1 dB. With the reference held, one phase is high, and its switch gates sit on vdd through the phase drivers' pfets.

- Attempt 1: the four phase drivers on a rail filtered by 2 kΩ and 150 pF of gate oxide, a pole near 530 kHz. The AC run gave B at −49.7 dB and 54.2 dB of rejection. The drivers draw about 25 µA while switching, so the rail sinks some 50 mV below vdd over about 1 µs from the operating point, and the delay-network deck, whose runs last 80 to 420 ns from it, read the switches' charge at a different rail in its held and its free-running runs: its free-running rise came out 5.7 % above the held charge at ff against its 3 % check (`scripts/deck.sh delay_network ff`). The first netlist of this attempt had the oxide capacitor's gate and drain exchanged, which filtered nothing; an AC probe of the rail showed it at 0 dB.
- Attempt 2: each driver raises its output through its pfet on vdd during a pulse, two slow inverters long, and then holds it from a rail of 100 kΩ and 10 pF through a pfet driven by the input. The hold conducted as soon as the input fell, before the pulse, and charged the edge from the rail, which fell 52 mV in 300 ns (a 1 µs run of the delay network alone with the reference running, at tt). The delay-network deck failed its check at ss and ff (3.2 and 4.7 %).
- Attempt 3: the hold as two pfets in series, driven by the input and its delayed copy. The rail now rose, 20 mV in 1 µs and still moving, because the pulse device's turn-off lifts each edge by about 30 mV and the hold returns that charge to the rail. With the rail at 10 kΩ and 50 pF (a pole near 320 kHz) it stayed within 3.6 mV, and the deck passed at every corner, but the loop bench at ss stopped: source stepping failed on the settling run's operating point, the transient's operating point ended with VREG at −71 V, and the settling run lost 16 divider edges (`signoff sim signoff/arlet.toml loop --corner ss`). The node between the two hold pfets floats whenever the output is low.
- Fix: one hold pfet, driven by a NAND of the inverted input and the inverted delayed input, so that every node of the driver is driven in both states; the rail of 10 kΩ and 50 pF stays within 4.4 mV of vdd over 1 µs. Source stepping completes on the settling run's operating point (VREG 0.932 V, as before). The LDO deck at ss gives 54.9, 42.1 and 34.5 dB at 1, 5 and 20 MHz against 51, 37 and 25, with the supply on B at −52.0 dB (`scripts/deck.sh ldo ss`; the AC part of the deck gave the same 54.8 dB on the final driver). The delay-network deck's free-running rise lies −1.73, −0.97 and −3.30 % from the held charge at tt, ss and ff, where it was −2.05, −1.26 and +3.04 %, so the deck still voids its run at ff against its 3 % check, now from the other side (listed in `signoff/pending`), and the switches' charge a swap falls from 0.12 to 0.27 fC to 0.02 to 0.04 fC at tt.
- Side effects, from the loop bench at ss on the final driver: the settling run locks in 0.72 µs after the step against 1.28 µs before, while the model, whose waveform agrees within 2.1 % rms, locks later, so agree_pct rose from 9.4 to 61.1 % there (the lock-time part; the row was already missed at ff and stays in `signoff/pending`). The ten-cycle run kept its ten divider edges and the right sign of correction in band 1.

## Supply onto the ring's frequency outside the regulator

Judged at every N from 10 to 14 instead of at N = 14 alone, the model bench at ss gave 56.2 and 50.3 ps of jitter for 20 mV of ripple at 1 MHz at N = 10 and 11 against 50 (bench model on the circuit of commit 92fbef2). A fixed frequency deviation gives a time error in proportion to the output period, so N = 10 is the worst case, and near 1 MHz the loop does not remove it. On transistors the whole loop at N = 10 gave 104.0 ps (`make ripple CORNER=ss N=10` with the script of commit 8cdee7e on the circuit of commit 92fbef2, its fit's gate-rail and buffer decks set back to suit that circuit).

- Cause: at a held VREG the ring moved by −11.8 and −13.9 MHz/V of supply at ss in bands 3 and 2 (flat runs of pll_clocks at VREG 1.06 and 1.13 V, vdd ±50 mV). With the level buffers on a held supply it moved by −3.0 and −5.6 MHz/V, and with the band decoder on a held supply by −8.8 and −8.2 MHz/V. The buffers' coupled 1.8 V input inverters load each ring node with a gate charge that follows vdd. The decoder drove the segment switches' gates from vdd, so each switch's resistance, which sets how much of its segment the ring sees, followed the supply.
- Fix: each level buffer takes its phases through an inverter on VREG, and the decoder runs from a rail of 100 kΩ and 10 pF of gate oxide, a pole near 140 kHz. At ss the ring now moves by −0.06 MHz/V at once and by −5.3 MHz/V through the rail, whose pole lies at 142 kHz (model fit at ss in the CI run on commit 8251a92; −0.4 and −5.0 MHz/V before segments 6 and 7 grew). The fit measures the two parts, and the model passes the slow one through the rail's pole. The model bench then gives 36.5 ps at 1 MHz at N = 10 at ss (CI run on commit c9b0de9, with segments 6 and 7 grown), and the whole loop on transistors 35.2 ps (`make ripple CORNER=ss N=10` on commit 8251a92, band 3).
- Side effect: the input inverters load the ring no more at ff's higher supply, as the coupled inverters did, and band 7 at ff rose to 474.2 MHz at the search tap against 475 (ring bench). Segments 6 and 7 grew by 2.2 and 3.4 %, which gives 470.3 MHz there with band 0 at ss at 752.8 MHz.
- Side effect: with its inputs on VREG the buffer needs more than 0.8 V there. The level buffer's deck, whose lowest input level was 0.8 V, gave no output at ss, 1.71 V and −40 °C. The deck now starts at 0.9 V, under the least VREG of the regulator at ss, and at that crossing the buffer still gives no output at 0.9 V, where the regulator gives no less than 1.16 V (doc/crossings.md).

## Ten-cycle check read the ring's own drift

With the level buffers' inputs on VREG, the model's calibration at ss and N = 14 found bands 0 and 1 equally far from the target, 14 counts each, and took band 0. The loop bench's ten-cycle run in band 0 then stopped: "the error grew from 86.1 to -88.7 ps about the static phase" (CI run on commit c9b0de9). The same deck with the pumps held off gave 77, 63, 34, −7, −57 and −112 ps at the first six comparisons, within 1.5 ps of the run with the pumps, and −459 ps at the tenth.

- Cause: a freshly started ring speeds up by about 0.3 % over its first few hundred nanoseconds, with trap or gear and with 10 or 25 ps steps (pll_clocks alone at a held VREG of 1.0876 V at ss, 260 ns). The check compared the error at the first and the fifth comparison of the one run, and over five cycles the drift, up to 536 ps in ten cycles at ss, is far larger than what the pumps correct there. The band-segment wells that the off switches leave floating rise from 0.12 to 0.28 V over 2 µs, but with them started at 0.45 V the ring still sped up by 0.31 % in 560 ns, so the drifting node was not found.
- Fix: the bench runs the ten cycles twice side by side, once with the pumps released and once with them held off, and judges the correction against the free run. Over the run, the divided edge and B must move against the errors that the detector saw, summed about the static phase, by at least 30 ps and 20 µV. On the decks of that CI run, with the free runs made alone, ss gives errors summing to −923 ps, corrected by +45.0 ps and −0.634 mV of B, tt errors summing to +313 ps, corrected by −66.9 ps and +0.280 mV, and ff, where the free ring drifts the other way (+89 ps in ten cycles), errors summing to +789 ps, corrected by −192 ps and +1.09 mV. The free run doubles the ten-cycle run's CPU.
- Side effect, not mended: the static phase stretch row, which averages the ten-cycle run's last 8 errors, reads 115.6 ps at ff against 100 (53.6 ps on commit 45a3c29) and −204.8 ps at ss (CI run on commit 8251a92). The run starts about 100 ps from the settling run's static phase, 46.3 ps at ff, so that a correction can be seen, and at ff the free ring drifts the same way, by +79 ps from the first comparison after the release to the tenth (+89 ps from the run's start), so the last 8 errors (165.6 down to 43.9 ps) are still closing on it. The whole transistor loop at tt, 60 cycles after the step, gives 74.0 ps (`make loop CORNER=tt` on commit 8251a92). The row gates nothing.
