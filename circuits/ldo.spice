.subckt ldo ref vreg ib pd vdd vss

* ENABLE
xenable_n enable pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_p enable pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BIAS INPUT
xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; wide, so the bias block's sink keeps 0.4 V at ss and -40 C
xbias_off ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_mirror bias_raw ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xbias_sink bias_raw bias_raw vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; long, for low flicker on every nfet bias line
xbias_raw_off bias_raw pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS LINE FILTER
* The nfet bias line is filtered near 0.6 kHz, because the bias block's flicker would
* otherwise reach the output through the tails. The start-up timer shorts the filter, and a
* fivefold copy of the diode and its current charges the line meanwhile.
xbias_filter bias_raw bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=1400 ; 10 Mohm
xbias_cap vss bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 10 pF
xbias_bypass_n bias_raw bypass bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_bypass_p bias_raw bypass_b bias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_source boost_feed ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161
xboost_switch bias_raw boost_b boost_feed vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_diode boost_tail bias_raw vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=161 ps=161
xboost_diode_switch bias_raw boost boost_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PFET BIAS LINES
xfold_sink fold_gate bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfold_boost fold_gate boost fold_boost_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_boost_sink fold_boost_tail bias vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.6 as=18.6 pd=129 ps=129
xfold_diode fold_gate fold_gate fold_source vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=129 ps=129 ; one eighth of the folding sources
xfold_resistor vdd fold_source vss sky130_fd_pr__res_high_po w=1 l=60 ; 0.2 V of degeneration, as in the folding sources
xcascode_resistor vdd cascode_source vss sky130_fd_pr__res_high_po w=1 l=100 ; folding nodes about 0.4 V below vdd
xcascode_diode cascode_gate cascode_gate cascode_source vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.6 ps=10.6
xcascode_sink cascode_gate bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6

* SHIFT REFERENCE
* The shift is an nfet and a pfet diode of the ring's length at 10 uA, so it follows both
* thresholds. It is filtered near 100 Hz for its own flicker and the bias block's, and the
* timer holds the filter on a fourfold replica of the stack during start-up. The replica
* repeats the unit devices, because one wider device with more fingers sits 20 mV lower.
xshift_source shift_raw ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; copies ib at the bias input density
xshift_pfet shift_mid shift_mid shift_raw shift_raw sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.5 ; weak inversion, falls with temperature like the ring's pfets
xshift_nfet shift_mid shift_mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; moderate inversion, sets the level
xshift_filter shift_raw shift vss sky130_fd_pr__res_xhigh_po w=0.35 l=5400 ; 40 Mohm, 8 nV/rtHz on the shift at 10 kHz
xshift_cap vss shift vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=12 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 40 pF
xshift_precharge shift enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so its leakage leaves under 1 mV on the filter at 105 C
xshift_bypass_n shift_replica bypass shift vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_bypass_p shift_replica bypass_b shift vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_gate_n ib bypass replica_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_gate_p ib bypass_b replica_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_off replica_gate bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica_source1 shift_replica replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xreplica_source2 shift_replica replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xreplica_source3 shift_replica replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xreplica_source4 shift_replica replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xreplica_pfet1 replica_mid replica_mid shift_replica shift_replica sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.5
xreplica_pfet2 replica_mid replica_mid shift_replica shift_replica sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.5
xreplica_pfet3 replica_mid replica_mid shift_replica shift_replica sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.5
xreplica_pfet4 replica_mid replica_mid shift_replica shift_replica sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.5
xreplica_nfet1 replica_mid replica_mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xreplica_nfet2 replica_mid replica_mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xreplica_nfet3 replica_mid replica_mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xreplica_nfet4 replica_mid replica_mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6

* START-UP TIMER
* Two RC ramps from enable. Inverters of unit devices switch at 0.37 to 0.39 of vdd at every
* corner, which ends the boost at 0.7 to 0.9 us and the bypass at 1.7 to 2.2 us.
xlate_resistor enable late vss sky130_fd_pr__res_xhigh_po w=0.35 l=230 ; bypass ends inside the 2.56 us start-up wait
xlate_cap late vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF
xlate_reset late pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_resistor enable early vss sky130_fd_pr__res_xhigh_po w=0.35 l=90
xearly_cap early vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF
xearly_reset early pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_inv_n late_b late vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_inv_p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_buf_n held late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlate_buf_p held late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xearly_inv_n early_b early vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_inv_p early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_buf_n boosted early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xearly_buf_p boosted early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bypass = nor(pd, held)
xbypass_p1 bypass_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbypass_p2 bypass held bypass_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbypass_n1 bypass pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbypass_n2 bypass held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbypass_inv_n bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbypass_inv_p bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* boost = nor(pd, boosted)
xboost_p1 boost_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xboost_p2 boost boosted boost_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xboost_n1 boost pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_n2 boost boosted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_inv_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_inv_p boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT PAIRS
* Two matched pairs, ref against vreg and shift against vreg, sum their currents, so the loop
* settles at vreg = (ref + shift)/2. At ss and -40 C each pair sits 0.34 V off balance at the
* bottom of the window, so source resistors keep the pairs linear over 0.4 V.
xtail_a tail_a bias vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 ad=27.8 as=27.8 pd=193 ps=193 ; 55 uA
xref_input fold_2 ref source_ref vss sky130_fd_pr__nfet_01v8 w=56 l=11 ad=16.2 as=16.2 pd=113 ps=113 ; 616 um2 for flicker, narrow for the folding node's capacitance; B sees 1.3 pF
xref_feedback fold_1 vreg source_ref_fb vss sky130_fd_pr__nfet_01v8 w=56 l=11 ad=16.2 as=16.2 pd=113 ps=113 ; matched to the input
xref_degeneration source_ref tail_a vss sky130_fd_pr__res_high_po w=1 l=18 ; 6 kohm
xref_fb_degeneration source_ref_fb tail_a vss sky130_fd_pr__res_high_po w=1 l=18
xtail_b tail_b bias vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 ad=27.8 as=27.8 pd=193 ps=193 ; 55 uA, as the first tail
xshift_input fold_2 shift source_shift vss sky130_fd_pr__nfet_01v8 w=56 l=11 ad=16.2 as=16.2 pd=113 ps=113
xshift_feedback fold_1 vreg source_shift_fb vss sky130_fd_pr__nfet_01v8 w=56 l=11 ad=16.2 as=16.2 pd=113 ps=113 ; matched to the input
xshift_degeneration source_shift tail_b vss sky130_fd_pr__res_high_po w=1 l=18
xshift_fb_degeneration source_shift_fb tail_b vss sky130_fd_pr__res_high_po w=1 l=18

* FOLDED CASCODE
xfold_source_1 fold_1 fold_gate fold_source_1 vdd sky130_fd_pr__pfet_01v8 w=512 l=2 ad=148 as=148 pd=1.02e+03 ps=1.02e+03 ; 71 uA, large for flicker
xfold_resistor_1 vdd fold_source_1 vss sky130_fd_pr__res_high_po w=1 l=7.5 ; 2.4 kohm, 0.17 V at 71 uA
xfold_source_2 fold_2 fold_gate fold_source_2 vdd sky130_fd_pr__pfet_01v8 w=512 l=2 ad=148 as=148 pd=1.02e+03 ps=1.02e+03
xfold_resistor_2 vdd fold_source_2 vss sky130_fd_pr__res_high_po w=1 l=7.5
xcascode_1 mirror cascode_gate fold_1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.6 ps=80.6
xcascode_2 stage_out cascode_gate fold_2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmirror_in mirror mirror mirror_source_in vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=321 ps=321 ; 640 um2 for flicker
xmirror_in_resistor mirror_source_in vss vss sky130_fd_pr__res_high_po w=1 l=25 ; 8 kohm of degeneration against the mirror flicker
xmirror_out stage_out mirror mirror_source_out vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=321 ps=321
xmirror_out_resistor mirror_source_out vss vss sky130_fd_pr__res_high_po w=1 l=25
xstage_off stage_out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DRIVER REFERENCE
xdrive_ref_source drive_ref fold_gate drive_ref_top vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
xdrive_ref_top_resistor vdd drive_ref_top vss sky130_fd_pr__res_high_po w=1 l=120
xdrive_ref_diode drive_ref drive_ref drive_ref_source vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; the pull device's density at lock
xdrive_ref_resistor drive_ref_source vss vss sky130_fd_pr__res_high_po w=1 l=120 ; 0.2 V for the driver's tail
xdrive_ref_cap vss drive_ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* GATE DRIVER
* A pair steers its tail between the gate diode and vdd, so the stage inverts and the Miller
* capacitor closes a negative loop. The gate current is copied back into the tail at 0.78,
* so the stage reaches the top of the window at ss and -40 C, where the bias block gives
* 64 % of its current.
xdrive_tail drive_tail bias vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6 ; 30 uA
xdrive_pull gate drive_ref drive_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; narrow, for little capacitance on the gate
xdrive_dump vdd stage_out drive_tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; matched to the pull device
xcopy copy_mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; 1/257 of the pass device
xcopy_cascode copy pass_cascode_gate copy_mid vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18
xcopy_diode copy copy vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcopy_tail drive_tail copy vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 ad=6.5 as=6.5 pd=45.4 ps=45.4 ; positive loop gain 0.78 at most

* GATE DIODE
* The pass device mirrors this diode at 72, and the diode's cascode gives both the same
* drain voltage. The gate then follows vdd through 1/gm and not through a capacitive divider.
xgate_diode gate_mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; 1/72 of the pass device
xgate_cascode gate pass_cascode_gate gate_mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xgate_off gate enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
xmiller vreg miller_mid sky130_fd_pr__cap_mim_m3_1 w=64 l=64 ; 8.2 pF, for 45 degrees at light load at ff and 105 C
xmiller_zero miller_mid stage_out vss sky130_fd_pr__res_high_po w=1 l=7 ; 2.3 kohm

* PASS DEVICE
* The cascode gate follows vdd, so the upper device keeps its drain voltage, and neither its
* gds nor its gate-drain capacitance carries the supply to the output. A copy of the gate
* current lowers the cascode gate at high load, which keeps the upper device out of the
* triode region at the top of the window at ss and -40 C.
xpass pass_mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.15 nf=72 ad=104 as=107 pd=741 ps=761 ; 4.1 mA at 0.23 V of dropout at tt
xpass_cascode vreg pass_cascode_gate pass_mid vdd sky130_fd_pr__pfet_01v8 w=720 l=0.3 nf=144 ad=104 as=106 pd=762 ps=772 ; same width as the pass device at twice its length
xpass_cascode_resistor vdd pass_cascode_top vss sky130_fd_pr__res_high_po w=1 l=75 ; 0.25 V for the upper device
xpass_cascode_diode pass_cascode_gate pass_cascode_gate pass_cascode_top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.6 ps=10.6
xpass_cascode_sink pass_cascode_gate bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xpass_cascode_adapt pass_cascode_gate copy adapt_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_cascode_adapt_resistor adapt_source vss vss sky130_fd_pr__res_high_po w=1 l=20 ; keeps the sink's gds from moving the cascode gate
xpass_cascode_cap pass_cascode_gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DECOUPLING ON VREG
xdecap_mos vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 m=30 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; 6 pF
xdecap_mim vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 ; 7.2 pF
cwire_vreg vreg vss 20f ; wire estimate
cwire_gate gate vss 5f ; wire estimate, 50 um to the pass device

.ends ldo
