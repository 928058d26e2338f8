.subckt delay_network ref a b vdd vss

* REFERENCE BUFFER
xref_buffer0 ref ref_1 vdd vss delay_network_inverter
xref_buffer1 ref_1 clock vdd vss delay_network_driver  $ drives both latch clocks
xref_buffer2 clock clockb vdd vss delay_network_driver

* DIVIDE BY TWO ON THE FALLING EDGE OF REF
* Master is open while ref is high and the slave while ref is low.
* An off NMOS on each storage node leaks it towards vss. The leakage breaks the symmetry
* of the latches, so the operating point settles low instead of at mid-rail.
xmaster_gate toggle master clock clockb vdd vss delay_network_tgate
xmaster_inverter master masterb vdd vss delay_network_inverter
xmaster_keeper masterb master_keep vdd vss delay_network_inverter
xmaster_hold master_keep master clockb clock vdd vss delay_network_tgate
xmaster_bias master vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leakage that sets the start state
xslave_gate masterb slave clockb clock vdd vss delay_network_tgate
xslave_inverter slave half vdd vss delay_network_inverter
xslave_keeper half slave_keep vdd vss delay_network_inverter
xslave_hold slave_keep slave clock clockb vdd vss delay_network_tgate
xslave_bias slave vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ leakage that sets the start state
xtoggle half toggle vdd vss delay_network_inverter

* NON-OVERLAPPING PHASES
* Each phase waits for the other one to have fallen through its own driver and a delay line.
xphase1_nor half late2 phase1_n vdd vss delay_network_nor
xphase1_buffer0 phase1_n p1b quiet vdd vss delay_network_phase_driver  $ two pfet switch gates and the next driver
xphase1_buffer1 p1b p1 quiet vdd vss delay_network_phase_driver  $ two nfet switch gates and the delay line
xphase1_delay0 p1 phase1_d0 vdd vss delay_network_slow_inverter  $ l = 0.5 sets the non-overlap
xphase1_delay1 phase1_d0 late1 vdd vss delay_network_slow_inverter
xphase2_nor toggle late1 phase2_n vdd vss delay_network_nor
xphase2_buffer0 phase2_n p2b quiet vdd vss delay_network_phase_driver  $ as phase 1
xphase2_buffer1 p2b p2 quiet vdd vss delay_network_phase_driver  $ as phase 1
xphase2_delay0 p2 phase2_d0 vdd vss delay_network_slow_inverter  $ l = 0.5 sets the non-overlap
xphase2_delay1 phase2_d0 late2 vdd vss delay_network_slow_inverter
cwire_p1 p1 vss 5f $ wire estimate
cwire_p1b p1b vss 5f $ wire estimate
cwire_p2 p2 vss 5f $ wire estimate
cwire_p2b p2b vss 5f $ wire estimate

* QUIET RAIL FOR THE SWITCH GATES
* The high level of every switch gate couples into A and B through the gate's channel and overlap,
* which took the supply into B at -43 dB at 1 MHz at ss. Each phase driver raises its output on
* vdd for a short pulse and then holds it high from this rail. The rail carries only what is
* left of each edge after the pulse and the pulse device's turn-off feedthrough, and it sat
* 4.4 mV below vdd, still settling, after 1 us of switching at tt.
xquiet_r vdd quiet vss sky130_fd_pr__res_high_po w=1 l=30  $ about 10 kohm, a pole near 320 kHz with the capacitor
xquiet_c vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ about 50 pF of gate oxide

* SAMPLING CAPACITORS
* Two 27.24 um squares each, 3.001 pF with the kit's edge correction
xcs1_0 cs1 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24  $ 1.5 pF
xcs1_1 cs1 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24  $ 1.5 pF
xcs2_0 cs2 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24  $ 1.5 pF
xcs2_1 cs2 vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24  $ 1.5 pF
cwire_cs1 cs1 vss 10f $ wire estimate
cwire_cs2 cs2 vss 10f $ wire estimate
cwire_a a vss 15f $ wire estimate
cwire_b b vss 15f $ wire estimate

* SAMPLING SWITCHES
* Phase 1 puts Cs1 on a and Cs2 on b, phase 2 swaps them.
* Sized for about 0.5 kOhm at 1.0 V, where neither device of the pair is strong, so that each
* exchange is 99.5 % complete by the next rising reference edge at ss. Each pair of pfets sits in
* a well of its own tied to its sampling node. A well on vdd coupled the supply into A and B, and
* its body effect left both devices of a switch nearly off at 1.0 V at ss and -40 C.
xcs1_a_n cs1 p1 a vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 0.5 kohm with the pfet at 1.0 V
xcs1_a_p cs1 p1b a cs1 sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ twice the nfet width
xcs2_b_n cs2 p1 b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as the other switches
xcs2_b_p cs2 p1b b cs2 sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the other switches
xcs1_b_n cs1 p2 b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as the other switches
xcs1_b_p cs1 p2b b cs1 sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the other switches
xcs2_a_n cs2 p2 a vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as the other switches
xcs2_a_p cs2 p2b a cs2 sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ as the other switches
cwell_cs1 cs1 vss 30f $ estimate of the switch well to the substrate, the models have no well diode
cwell_cs2 cs2 vss 30f $ estimate of the switch well to the substrate

* HELPER CELLS
.subckt delay_network_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delay_network_inverter

.subckt delay_network_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delay_network_driver

.subckt delay_network_phase_driver in out quiet vdd vss
* The output rises through xp while inb and ind are both high, the two slow inverters' delay
* after in falls, and is then held from the quiet rail through xhold, which conducts only while
* in and ind are both low: from the end of the pulse, when xp has finished the edge, to the
* next rise of in, so that the rail neither charges the edge nor fights the pull-down. Every
* node is driven in both states, so the operating point has no floating node here.
xinb in inb vdd vss delay_network_inverter
xind0 in ind0 vdd vss delay_network_slow_inverter
xind1 ind0 ind vdd vss delay_network_slow_inverter
xindb ind indb vdd vss delay_network_inverter
xpulse inb ind pulse vdd vss delay_network_nand
xhold_gate inb indb hold vdd vss delay_network_nand
xp out pulse vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 120 fF of switch gates and wire within 100 ps
xhold out hold quiet quiet sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the level, a few kohm on 120 fF
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends delay_network_phase_driver

.subckt delay_network_slow_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delay_network_slow_inverter

.subckt delay_network_nor in0 in1 out vdd vss
xp0 mid in0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 out in1 mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0 out in0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 out in1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delay_network_nor

.subckt delay_network_nand in0 in1 out vdd vss
xp0 out in0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 out in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0 out in0 mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice the inverter's nfet, as it sits in series
xn1 mid in1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delay_network_nand

.subckt delay_network_tgate a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delay_network_tgate

.ends delay_network
