.subckt delay_network up upb dn dnb ref a b ib ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 en vdd vss

* SECOND PUMP BIAS
* Same DAC as the main pump. The reference mirror is cut into alpha segments of 3, 6, 12 and 24
* subunits against the 48 of the main pump, so Ip2 = alpha/16 * Ip1 as a device ratio.
xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.156 uA a subunit at 10 uA of bias
xalpha_mirror0 alpha_p0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 3 of the 48 subunits of CP1, alpha bit 0 = 1/16
xalpha_mirror1 alpha_p1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ alpha bit 1 = 2/16
xalpha_mirror2 alpha_p2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ alpha bit 2 = 4/16
xalpha_mirror3 alpha_p3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ alpha bit 3 = 8/16
xalpha_switch0 alpha_p0 alpha0 ref_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same size as the reference switch of CP1
xalpha_switch1 alpha_p1 alpha1 ref_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xalpha_switch2 alpha_p2 alpha2 ref_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xalpha_switch3 alpha_p3 alpha3 ref_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_diode ref_n ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 28 units, so a unit carries 0.268 uA: with the trim aimed at 90 counts, the codes stay inside 10 to 63

* CODE GATES
* Each bit ties the gates of its sink, replica and tail segments to ref_n or to vss.
* Unit segment is w=1 l=2 at alpha/16 * 0.268 uA (0.218 uA at alpha = 13): main 4 units,
* replica 1, tail 2 per code step.
xinv0 ip0 ipb0 vdd vss delay_network_inverter
xinv1 ip1 ipb1 vdd vss delay_network_inverter
xinv2 ip2 ipb2 vdd vss delay_network_inverter
xinv3 ip3 ipb3 vdd vss delay_network_inverter
xinv4 ip4 ipb4 vdd vss delay_network_inverter
xinv5 ip5 ipb5 vdd vss delay_network_inverter
xpass0 ref_n ip0 gate0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gate switches carry no current
xpass1 ref_n ip1 gate1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass2 ref_n ip2 gate2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass3 ref_n ip3 gate3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass4 ref_n ip4 gate4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass5 ref_n ip5 gate5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff0 gate0 ipb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff1 gate1 ipb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff2 gate2 ipb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff3 gate3 ipb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff4 gate4 ipb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff5 gate5 ipb5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MAIN SINK
xsink0 sink_seg gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l = 2 for matching, 4 units a code step
xsink1 sink_seg gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 sink_seg gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 sink_seg gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 sink_seg gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink5 sink_seg gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Enable switches sit on the drain side, where their drop costs no current.
xsink_enable sink_seg en sink_d vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so its drop stays small at code 63

* MAIN SOURCE
xenable_inverter en enb vdd vss delay_network_inverter
xsource source_seg vbp_hold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L = 64 with a short drain to keep the switched node light
* The source gate is held through a 0.2 us filter. The matching amplifier follows a
* within a cycle, and a moves with every pump pulse, so an unfiltered gate would
* change the source current during the pulse itself.
xhold_r vbp vbp_hold vss sky130_fd_pr__res_xhigh_po w=0.69 l=64  $ 200 kohm, 0.2 us with the gate capacitance
xhold_cap vdd vbp_hold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.85 pF
xsource_enable source_seg enb source_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small, for the same reason as the source

* STEERING SWITCHES
* Opposite sign to the main pump: up sinks current from a and dn sources it into a.
xdn_out source_d dnb a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet width for the same on-resistance
xdn_dump source_d dn dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the out switch
xup_out a up sink_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on-resistance well under the sink output resistance
xup_dump dump upb sink_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the out switch

* REPLICA BRANCH
* Quarter-size copy of the source, the switches and the sink, with every switch held on.
xreplica_source replica_seg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a quarter of the source
xreplica_source_enable replica_seg vss replica_pd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the enable
xreplica_up replica_pd vss replica vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the switch
xreplica_dn replica vdd replica_nd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a quarter of the switch
xreplica_sink0 replica_nseg gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the sink
xreplica_sink1 replica_nseg gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_sink2 replica_nseg gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_sink3 replica_nseg gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_sink4 replica_nseg gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_sink5 replica_nseg gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_sink_enable replica_nseg vdd replica_nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter of the enable

* The replica node sets the dominant pole of the matching loop.
xreplica_cap vss replica vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ dominant pole of the matching loop

* MATCHING AMPLIFIER
* Moves vbp until the replica source equals the replica sink with its drain at V(a).
* Tail of 2 units per code step keeps the loop gain and poles independent of the code.
xmatch_tail0 match_tail gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units a code step
xmatch_tail1 match_tail gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail2 match_tail gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail3 match_tail gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail4 match_tail gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail5 match_tail gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_in vbp a match_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for a small offset
xmatch_replica match_other replica match_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for a small offset
xmatch_load vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ diode of the source mirror
xmatch_load_other match_other match_other vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as the other load

* DUMP BUFFER
* Unity-gain follower from a to dump. Its tail is 1.25 Ip2, so that it can source or sink
* the whole pump current through a long up or dn pulse without the dump node collapsing.
xbuffer_tail0 buffer_tail gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 units a code step, 1.25 Ip2
xbuffer_tail1 buffer_tail gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail2 buffer_tail gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail3 buffer_tail gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail4 buffer_tail gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=80 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail5 buffer_tail gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_in buffer_mirror a buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ dump follows within about 6 mV
xbuffer_out dump dump buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as the input device
xbuffer_load buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide, so dump can rise with a long pulse
xbuffer_load_out dump buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same as the other load
xdump_cap vss dump vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ holds dump through each switching edge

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
xphase1_buffer0 phase1_n p1b vdd vss delay_network_driver
xphase1_buffer1 p1b p1 vdd vss delay_network_driver  $ drives eight switch gates
xphase1_delay0 p1 phase1_d0 vdd vss delay_network_slow_inverter  $ l = 0.5 sets the non-overlap
xphase1_delay1 phase1_d0 late1 vdd vss delay_network_slow_inverter
xphase2_nor toggle late1 phase2_n vdd vss delay_network_nor
xphase2_buffer0 phase2_n p2b vdd vss delay_network_driver
xphase2_buffer1 p2b p2 vdd vss delay_network_driver  $ drives eight switch gates
xphase2_delay0 p2 phase2_d0 vdd vss delay_network_slow_inverter  $ l = 0.5 sets the non-overlap
xphase2_delay1 phase2_d0 late2 vdd vss delay_network_slow_inverter
cwire_p1 p1 vss 5f $ wire estimate
cwire_p1b p1b vss 5f $ wire estimate
cwire_p2 p2 vss 5f $ wire estimate
cwire_p2b p2b vss 5f $ wire estimate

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
* Sized for about 1 kOhm at 1.0 V, where neither device of the pair is strong.
xcs1_a_n cs1 p1 a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 1 kohm with the pfet at 1.0 V
xcs1_a_p cs1 p1b a vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ twice the nfet width
xcs2_b_n cs2 p1 b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as the other switches
xcs2_b_p cs2 p1b b vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as the other switches
xcs1_b_n cs1 p2 b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as the other switches
xcs1_b_p cs1 p2b b vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as the other switches
xcs2_a_n cs2 p2 a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as the other switches
xcs2_a_p cs2 p2b a vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as the other switches

* HELPER CELLS
.subckt delay_network_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delay_network_inverter

.subckt delay_network_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delay_network_driver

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

.subckt delay_network_tgate a b gn gp vdd vss
xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp a gp b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delay_network_tgate

.ends delay_network
