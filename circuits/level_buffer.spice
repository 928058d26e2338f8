.subckt level_buffer inp inn out vreg vdd vss

* INPUT INVERTERS ON VREG
* The ring nodes see only these gates. A 1.8 V gate on a ring node would load it by a charge
* that follows vdd, about -8 MHz/V of supply at a fixed VREG at ss. Each side crosses over, so
* the buffer keeps its polarity.
xinput_np drive_n inp vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; about the ring load of a coupled 1.8 V inverter
xinput_pp drive_n inp vreg vreg sky130_fd_pr__pfet_01v8 w=2.42 l=0.15 ad=0.702 as=0.702 pd=5.42 ps=5.42 ; 2.2 times the nfet, as in the ring's stages
xinput_nn drive_p inn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xinput_pn drive_p inn vreg vreg sky130_fd_pr__pfet_01v8 w=2.42 l=0.15 ad=0.702 as=0.702 pd=5.42 ps=5.42

* INPUT COUPLING
* the input inverters swing 0 to vreg around vreg/2, far below the trip point of a 1.8 V inverter, so
* they are coupled in through MIM capacitors and each first inverter is held at its trip point by a
* poly resistor
xcouple_p drive_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 53 fF, about six times the gate it drives
xcouple_n drive_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbias_p gate_p first_p vss sky130_fd_pr__res_high_po w=0.35 l=60 ; about 56 kOhm, 3 ns against the coupling capacitor
xbias_n gate_n first_n vss sky130_fd_pr__res_high_po w=0.35 l=60

* SELF-BIASED INVERTERS
xfirst_np first_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, it idles at its trip point
xfirst_pp first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirst_nn first_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_pn first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DIFFERENTIAL RESTORE
xrestore_np mid_p first_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second gain stage, full swing
xrestore_pp mid_p first_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrestore_nn mid_n first_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore_pn mid_n first_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* weak latch, keeps the two sides complementary and the crossings symmetric
xlatch_np mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_pp mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_nn mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatch_pn mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CHAIN
xpre_n pre mid_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; taper of about four to the driver
xpre_p pre mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_n out pre vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 150 fF of spine in under 100 ps
xdrive_p out pre vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2
* dummy on the complementary side, equal load on mid_n
xdummy_n pre_dummy mid_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy_p pre_dummy mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends level_buffer
