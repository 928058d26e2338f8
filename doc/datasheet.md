# arlet-clock datasheet

arlet-clock multiplies a 50 MHz reference by N = 10 to 14 and gives four quadrature clocks of 500 to 700 MHz. It is an integer-N charge-pump PLL on SKY130 (1.8 V ±5%, −40 to 105 °C) with a resistorless loop filter: the stabilising zero comes from a discrete-time delay cell, after "A Stabilization Technique for Phase-Locked Frequency Synthesizers" (Lee and Razavi), Section II. The ring runs from its own LDO, whose reference is the filter voltage B, so the ring is tuned through its supply.

Every figure here is from schematic simulation in ngspice with the kit's models, junction areas and estimated wire loads. The calibration logic, the real-number model and the layout are not built yet. What is not met stands in `signoff/pending`.

## Pins of pll_core

| Pin | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference, CMOS levels |
| clk0, clk90, clk180, clk270 | out | quadrature outputs, each for 150 fF of clock spine |
| div_clk | out | divided clock, to the PFD and the logic |
| ip[5:0] | in | CP1 current, 1.5 µA a step at nominal bias, codes 12 to 63 |
| alpha[3:0] | in | CP2 ratio α = code/16, codes 12 to 14 |
| band[2:0] | in | ring band, 0 is the fastest |
| s[2:0] | in | S = N − 10, taken at the counters' terminal count |
| en | in | pump enable (both pumps) |
| force_up | in | holds UP for the gain trim |
| preset_en, sel[1:0] | in | preset of A and B from the ladder (table below) |
| pd | in | power-down of bias and LDO |
| vdd, vss | supply | 1.8 V and ground |

| sel[1:0] | Tap | Use |
|---|---|---|
| 00 | 0.53·VDD | low bracket of the band check |
| 01 | 0.56·VDD | gain trim, first count |
| 10 | 0.597·VDD | start-up and band search |
| 11 | 0.67·VDD | high bracket of the band check |

## Blocks

| Block | Contents |
|---|---|
| bias | beta multiplier with start-up, high-poly resistor, 10 µA outputs for the pumps, LDO and buffers |
| pfd | reference buffer, NAND tri-state PFD with reset delay, force_up |
| charge_pump | CP1, current steering with a replica-biased unity-gain buffer on the dump node, 6-bit DAC |
| delay_network | CP2 as an α mirror of the same DAC, Cs1 = Cs2 = 3 pF, complementary switches, ÷2 and two non-overlapping phases switching at the reference's falling edge |
| filter_caps | C1 = 4 pF on B, C2 = 20 pF on A (MIM) |
| preset | high-poly ladder with four taps and transmission gates onto A and B |
| ldo | PMOS pass device, NMOS-input folded-cascode error amplifier, reference B |
| ring | four pseudo-differential stages with latches, eight phases, 3-bit MIM band on every node |
| level_buffer | differential to CMOS, six instances (four outputs, divider feed, dummy) |
| prescaler | TSPC ÷2/3 |
| program_counter | static pulse-swallow counters, P = 5, S latched at terminal count |

## Calibration logic (not built yet)

The logic will preset A and B, search the bands, trim the loop gain and watch lock. These rules bind it, and each stands in `signoff/pending` until the logic is built:

- The band check brackets the target with the 0.53 and 0.67 taps, not with the 0.56 tap, which serves the gain trim only.
- The lock detector captures the divider's Gray count on the falling edge of the reference, half a period from the locked divider edge.
- When the reference stops, DN is timed out by a local delay of about 30 ns (not by div_clk, which can stop with the ring), ref_lost and lol are set asynchronously, and B is held at the search tap until the reference returns.
- The start-up wait must cover the preset's settling from 0 V to 1%: 1.65, 1.79 and 1.38 µs at tt, ss and ff in the preset deck, so 128 reference cycles rather than 64.
