.subckt preset en sel0 sel1 a b vdd vss

* LADDER
* High poly, 1 um wide, about 33 kOhm in all: 55 uA and 0.1 mW while enabled.
* Each length counts the segment's end resistance, so the taps land within 1 mV at tt.
xheader top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 30 Ohm, below 0.1 % of the ladder
xr_top top tap11 vss sky130_fd_pr__res_high_po w=1 l=32.5 ; 0.67 to 1.0 of VDD
xr_11 tap11 tap10 vss sky130_fd_pr__res_high_po w=1 l=6.56 ; 0.597 to 0.67
xr_10 tap10 tap01 vss sky130_fd_pr__res_high_po w=1 l=2.75 ; 0.56 to 0.597
xr_01 tap01 tap00 vss sky130_fd_pr__res_high_po w=1 l=2.01 ; 0.53 to 0.56
xr_00 tap00 vss vss sky130_fd_pr__res_high_po w=1 l=54.95 ; 0 to 0.53

* TAP DECODE
xsel0_inverter sel0 sel0b vdd vss preset_inverter
xsel1_inverter sel1 sel1b vdd vss preset_inverter
xen_inverter en enb vdd vss preset_inverter
xdecode00 sel0 sel1 pick00 vdd vss preset_nor
xdecode01 sel0b sel1 pick01 vdd vss preset_nor
xdecode10 sel0 sel1b pick10 vdd vss preset_nor
xdecode11 sel0b sel1b pick11 vdd vss preset_nor
xpick00_inverter pick00 pick00b vdd vss preset_inverter
xpick01_inverter pick01 pick01b vdd vss preset_inverter
xpick10_inverter pick10 pick10b vdd vss preset_inverter
xpick11_inverter pick11 pick11b vdd vss preset_inverter

* TAP SELECT
* sel 00, 01, 10, 11 give 0.53, 0.56, 0.597 and 0.67 of VDD
xmux00 tap00 tap pick00 pick00b vdd vss preset_tgate
xmux01 tap01 tap pick01 pick01b vdd vss preset_tgate
xmux10 tap10 tap pick10 pick10b vdd vss preset_tgate
xmux11 tap11 tap pick11 pick11b vdd vss preset_tgate
cwire_tap tap vss 10f ; wire estimate, mux to the filter

* OUTPUT GATES
* Wide enough to add under 10 % to the ladder's 8 kOhm, small enough that their
* leakage with en low stays near 1 nA at 105 C (a few ps of static phase).
xgate_a tap a en enb vdd vss preset_output_gate
xgate_b tap b en enb vdd vss preset_output_gate

* HELPER CELLS
.subckt preset_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends preset_inverter

.subckt preset_nor in0 in1 out vdd vss
xp0 mid in0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 out in1 mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0 out in0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 out in1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends preset_nor

.subckt preset_tgate a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends preset_tgate

.subckt preset_output_gate a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends preset_output_gate

.ends preset
