.subckt charge_pump up upb dn dnb out ib ip0 ip1 ip2 ip3 ip4 ip5 ratio0 ratio1 ratio2 ratio3 ratio4 en vdd vss

* BIAS INPUT
* 64 subunits take the 10 uA from the bias block, so one subunit carries 0.156 uA
xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.156 uA a subunit at 10 uA of bias

* RATIO MIRROR
* Segments of 3, 6, 12, 24 and 3 subunits feed the DAC reference, each through its own switch.
* CP1 ties all five on (48 subunits, 16/16); CP2 takes alpha on the first four and leaves the
* fifth off, so Ip2/Ip1 = alpha/16 as a ratio of identical segments.
xratio_mirror0 ratio_p0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/16
xratio_mirror1 ratio_p1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2/16
xratio_mirror2 ratio_p2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4/16
xratio_mirror3 ratio_p3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 8/16
xratio_mirror4 ratio_p4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/16, on in CP1 only
xratio_switch0 ratio_p0 ratio0 ref_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ width with the segment, so every segment drops the same
xratio_switch1 ratio_p1 ratio1 ref_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xratio_switch2 ratio_p2 ratio2 ref_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xratio_switch3 ratio_p3 ratio3 ref_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xratio_switch4 ratio_p4 ratio4 ref_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_diode ref_n ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 28 units, 0.268 uA a unit in CP1, so the trim's codes stay inside 10 to 63

* CODE GATES
* Each bit ties the gates of its sink, replica and tail segments to ref_n or to vss.
* Unit segment is w=1 l=2 at 0.268 uA: main 4 units (1.07 uA), replica 1, tail 2 per code step.
xinv0 ip0 ipb0 vdd vss charge_pump_inverter
xinv1 ip1 ipb1 vdd vss charge_pump_inverter
xinv2 ip2 ipb2 vdd vss charge_pump_inverter
xinv3 ip3 ipb3 vdd vss charge_pump_inverter
xinv4 ip4 ipb4 vdd vss charge_pump_inverter
xinv5 ip5 ipb5 vdd vss charge_pump_inverter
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
xenable_inverter en enb vdd vss charge_pump_inverter
xsource source_seg vbp_hold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L = 64 with a short drain to keep the switched node light
* The source gate is held through a 0.2 us filter. The matching amplifier follows out
* within a cycle, and out moves with every pump pulse, so an unfiltered gate would
* change the source current during the pulse itself.
xhold_r vbp vbp_hold vss sky130_fd_pr__res_xhigh_po w=0.69 l=64  $ 200 kohm, 0.2 us with the gate capacitance
xhold_cap vdd vbp_hold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.85 pF
xsource_enable source_seg enb source_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small, for the same reason as the source

* STEERING SWITCHES
* The pair that is off parks its current in dump, which the buffer holds at out.
xup_out source_d up_gate out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet width for the same on-resistance
xup_dump source_d up_dump_gate dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the out switch
xdn_out out dn_gate sink_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on-resistance well under the sink output resistance
xdn_dump dump dn_dump_gate sink_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the out switch

* SWITCH DRIVERS
* Each pair is driven by two cross-coupled gates, so the switch that turns off waits until
* the other is on. A pair driven straight from the PFD left both switches off for about
* 85 ps at each edge, and the sink gave about 2 uA more during a pulse than in steady state.
xup_drive up up_dump_gate up_gate vdd vss charge_pump_nor wn=1 wp=2  $ a weaker series pull-up let 0.5 uA of excess back in at ss
xup_dump_drive upb up_gate up_dump_gate vdd vss charge_pump_nor wn=1 wp=2  $ same as the other gate
xdn_drive dnb dn_dump_gate dn_gate vdd vss charge_pump_nand wn=0.75 wp=1.5  $ pulse current within 0.2 uA of the steady current at tt and ss
xdn_dump_drive dn dn_gate dn_dump_gate vdd vss charge_pump_nand wn=0.75 wp=1.5  $ same as the other gate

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
* Moves vbp until the replica source equals the replica sink with its drain at V(out).
* Tail of 2 units per code step keeps the loop gain and poles independent of the code.
xmatch_tail0 match_tail gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 units a code step
xmatch_tail1 match_tail gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail2 match_tail gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail3 match_tail gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail4 match_tail gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_tail5 match_tail gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_in vbp out match_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for a small offset
xmatch_replica match_other replica match_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for a small offset
xmatch_load vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ diode of the source mirror
xmatch_load_other match_other match_other vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as the other load

* DUMP BUFFER
* Unity-gain follower from out to dump. Its tail is 1.25 Ip1, so that it can source or sink
* the whole pump current through a long up or dn pulse without the dump node collapsing.
xbuffer_tail0 buffer_tail gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 units a code step, 1.25 Ip1
xbuffer_tail1 buffer_tail gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail2 buffer_tail gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail3 buffer_tail gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail4 buffer_tail gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=80 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_tail5 buffer_tail gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_in buffer_mirror out buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ dump follows within about 6 mV
xbuffer_out dump dump buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same as the input device
xbuffer_load buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide, so dump can rise with a long pulse
xbuffer_load_out dump buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same as the other load
xdump_cap vss dump vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ holds dump through each switching edge

.subckt charge_pump_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends charge_pump_inverter

.subckt charge_pump_nand a b y vdd vss wn=1 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends charge_pump_nand

.subckt charge_pump_nor a b y vdd vss wn=1 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends charge_pump_nor

.ends charge_pump
