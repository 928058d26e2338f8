# arlet-clock datasheet

arlet-clock multiplies a 50 MHz reference by N = 10 to 14 and gives four quadrature clocks of 500 to 700 MHz. It is an integer-N charge-pump PLL on SKY130 (1.8 V ±5%, −40 to 105 °C) with a resistorless loop filter: the stabilising zero comes from a discrete-time delay cell, after "A Stabilization Technique for Phase-Locked Frequency Synthesizers" (Lee and Razavi), Section II. The ring runs from its own LDO, whose reference is the filter voltage B, so the ring is tuned through its supply.

Every figure here is from schematic simulation in ngspice with the kit's models, junction areas and estimated wire loads, or from the real-number model fitted to it, and the README's table names the run of each. The delay network's sample-and-hold block is drawn but not signed off, and no figure here comes from its layout. What is not met stands in `signoff/pending`.

## Pins of pll_core

| Pin | Direction | Function |
|---|---|---|
| ref | in | 50 MHz reference, CMOS levels |
| clk0, clk90, clk180, clk270 | out | quadrature outputs, each for 150 fF of clock spine |
| div_clk | out | divided clock, to the PFD and the logic |
| dn_late | out | high while DN has been high for longer than about 30 ns (the reference has stopped), to the logic |
| ip[5:0] | in | CP1 current, 1.07 µA a step at nominal bias, codes 7 to 63 |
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
| bias | beta multiplier with start-up, high-poly resistor, 10 µA outputs for the two pumps and the LDO |
| pfd | reference buffer, NAND tri-state PFD with reset delay, force_up, and the DN time-out (dn_late, 23 to 48 ns over the corners) |
| charge_pump | one pump cell, instantiated as CP1 on B and as CP2 on A (up and dn exchanged): current steering with cross-coupled switch drivers, a replica-biased unity-gain buffer on the dump node, a 6-bit DAC and a ratio mirror of five segments, all on in CP1 and set to α in CP2 |
| delay_network | Cs1 = Cs2 = 3 pF, complementary switches of about 0.5 kΩ with their pfet wells on the sampling nodes, ÷2 and two non-overlapping phases switching at the reference's falling edge, whose drivers raise the switch gates from vdd for a short pulse and then hold them from a rail filtered by 10 kΩ and 50 pF |
| filter_caps | C1 = 4 pF on B, C2 = 20 pF on A (MIM) |
| preset | high-poly ladder with four taps and transmission gates onto A and B |
| ldo | PMOS pass device and an error amplifier of two matched NMOS pairs, so that VREG = (V(B) + w)/2, with w an nfet and a pfet diode that follow the ring's thresholds; 8.2 pF Miller capacitor |
| ring | four pseudo-differential stages with latches, eight phases, bands as pfet accumulation loads (a fixed one and seven thermometer segments), whose switch gates the decoder drives from a rail filtered by 100 kΩ and 10 pF |
| level_buffer | differential to CMOS, six instances with the ring in pll_clocks (four outputs, divider feed, dummy): an input inverter on VREG for each phase, so that no 1.8 V gate loads the ring, then a coupled 1.8 V inverter biased at its own trip point |
| prescaler | TSPC ÷2/3 |
| program_counter | static pulse-swallow counters, P = 5, S latched at terminal count |

## Calibration logic

The logic (rtl/, top arlet_cal) runs from the reference and drives the code pins of pll_core. div_clk is counted in its own domain and brought across in Gray code, captured on the falling edge of the reference, half a period away from the locked divider edge.

| Register | Address | Bits | Reset | Function |
|---|---|---|---|---|
| n | 0 | 4 | 12 | divide ratio, 10 to 14; other values are refused and the old one is kept. A new value written during the band search or the trim sends the sequence back to the band search |
| band | 1 | 3 | 4 | ring band, written by the search or by a register write; refused while calibrating |
| ip | 2 | 6 | 24 | CP1 current, codes 7 to 63, written by the trim or by a register write; refused while calibrating |
| alpha | 3 | 4 | 13 | CP2 ratio α = code/16, 12 to 14; other values are refused |
| control | 4 | 3 | 0 | bit 0 start (reads back 0), bit 1 manual (skip search and trim), bit 2 auto-restart |
| status | 5 | 5 | 0 | bit 0 cal_done, 1 cal_fail, 2 locked, 3 lol, 4 ref_lost (read only) |

A start runs the following sequence. Every count is in reference cycles.

1. pd is released, both pumps are held off and A and B are preset to the search tap (sel 10) for 128 cycles, which covers the preset's settling from 0 V.
2. 256-cycle counts of div_clk are repeated at the search tap until two in a row agree within one count. After 16 windows cal_fail is set.
3. The band search is binary, on 256-cycle counts against a target of 256, with 32 cycles of settling after each band change. The nearer of the last two bands is kept.
4. The bracket test counts the chosen band at the low bracket tap (sel 00), where it must count 256 or less, and at the high bracket tap (sel 11), where it must count 256 or more.
5. The loop-gain trim runs twice with alpha driven to 0, so that CP1 pumps alone. It counts 1024 cycles at the trim tap (sel 01), releases the preset, pumps B up with force_up for four cycles, waits 16 cycles and counts 1024 cycles again. The difference is proportional to Ip1·Kvco/(N·C), and ip is set to round(ip·90/difference). A count step of 127 is the plan's nominal loop of Ip1 = 35 µA, 0.8 GHz/V and N = 12 on 30 pF, measured with the steady current of force_up. Near lock the PFD and pumps give about 1.3 times that charge per unit of phase error, so the trim aims at 90 counts, which keeps the peaking under 2.5 dB at ss (doc/failures.md, "Peaking above its limit").
6. The search tap is preset for 128 cycles, then released, alpha returns to its register, both pumps are enabled and cal_done is set.

cal_fail is set, with the pumps off and B held at the search tap, when the counts never agree, the bracket test fails, the trim's difference is zero or less, or ip would leave 7 to 63. Only a start leaves cal_fail, even with auto-restart set. Manual mode goes from step 1 straight to step 6 with the band and ip registers.

The floor of code 7 keeps the trim inside the codes for a bias current of −39 % to +71 % of nominal ("Crossings of the corners", "Bias current") at N = 10 to 14 and a loop gain of 0.6 to 1.25 GHz/V. Rounding at code 7 moves the loop gain by at most 7 %.

A legal n written after the stability check and before cal_done is kept, and the sequence goes back to the band search with it: both pumps are turned off, A and B are preset to the search tap for 128 cycles, and steps 3 to 6 run at the new N. This holds as well for a calibration that the logic runs on its own after a loss. A write before the stability check needs no restart, because the check then reads the new N.

Lock comes from a running count of reference minus divider edges that is never cleared. locked is set after 1024 cycles in which the count has not moved. lol is set when the count moves by 2 or more while locked, and when the loop has not locked 4096 cycles after cal_done. With auto-restart set, either restarts the sequence. lol and ref_lost stay set until the next start.

A missing reference is caught two ways. A watchdog clocked by div_clk turns both pumps off within three divided cycles of a missing reference edge. It is armed whenever a pump is enabled and through the whole trim, because the PFD masks DN while force_up holds UP. When the ring stops as well, dn_late from the PFD (DN held high for longer than a delay in the PFD itself, 33 ns at tt, 48 ns at ss and 23 ns at ff) does the same without any clock. dn_late acts from the end of the start-up hold until cal_fail or a loss, which covers every state with a pump enabled. At ss the watchdog usually acts first. Both set ref_lost and lol, turn the pumps off and hold B at the search tap. When the reference has been back for four cycles, the sequence restarts if auto-restart is set, and otherwise the pumps stay off with B held.

A new n is retimed into the div_clk domain as s = n − 10, and the counters take it at their terminal count, so a step of N makes no short cycle.
