.subckt ring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* STAGE
.subckt ring_stage a b ya yb vreg vss
* Every device stays at L = 0.15, and the pfets are cut into 1.4 um fingers, whose narrow-width bins
* have a lower threshold. The pfets are 2.2 times the nfets, so the rising edges carry more of the
* delay than in a balanced stage, and the ring spreads less between ss at 105 C and ff at -40 C.
* Weaker pfets would raise the gain at ss and -40 C past what the loop allows.
xmain_na ya a vss vss sky130_fd_pr__nfet_01v8 w=12.75 l=0.15 nf=2 ad=1.849 as=3.697 pd=13.33 ps=26.66 ; band 0 at ss reaches 735 MHz at the search tap, about 3 mW at tt and 700 MHz
xmain_pa ya a vreg vreg sky130_fd_pr__pfet_01v8 w=28.05 l=0.15 nf=20 ad=4.067 as=4.474 pd=33.85 ps=37.23 ; 2.2 times the nfet, see above
xmain_nb yb b vss vss sky130_fd_pr__nfet_01v8 w=12.75 l=0.15 nf=2 ad=1.849 as=3.697 pd=13.33 ps=26.66
xmain_pb yb b vreg vreg sky130_fd_pr__pfet_01v8 w=28.05 l=0.15 nf=20 ad=4.067 as=4.474 pd=33.85 ps=37.23
* The latch stays at half the main strength, because a weaker latch can stop the ring at ss and
* 105 C and raises the gain at ss and -40 C.
xlatch_na ya yb vss vss sky130_fd_pr__nfet_01v8 w=6.375 l=0.15 ad=1.849 as=1.849 pd=13.33 ps=13.33 ; half the main nfet
xlatch_pa ya yb vreg vreg sky130_fd_pr__pfet_01v8 w=14.025 l=0.15 nf=10 ad=2.034 as=2.440 pd=16.93 ps=20.31 ; half the main pfet
xlatch_nb yb ya vss vss sky130_fd_pr__nfet_01v8 w=6.375 l=0.15 ad=1.849 as=1.849 pd=13.33 ps=13.33
xlatch_pb yb ya vreg vreg sky130_fd_pr__pfet_01v8 w=14.025 l=0.15 nf=10 ad=2.034 as=2.440 pd=16.93 ps=20.31
.ends ring_stage

* BAND SEGMENTS
* The segments are pfet gates in accumulation over their own nwell, and the switch grounds the
* well. Their oxide is thin at ff and thick at ss, so the load follows the devices' speed instead of
* adding to its spread. The switches hide part of each segment when hot, so the steps are about
* 14.7 % at -40 C and 12 % at 105 C; the widths were set so that the cold steps are even.
* Segments 6 and 7 lie 2.2 and 3.4 % above the series. They hold band 7 at ff below 475 MHz
* without slowing band 0 at ss, because the level buffers' inputs sit on VREG and load the ring
* no more at ff's higher supply.
.subckt ring_load node t1 t2 t3 t4 t5 t6 t7 vss
xfixed vss node vss vss sky130_fd_pr__pfet_01v8 w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; fixed load, keeps band 7 at ff below 475 MHz
xcap1 bot1 node bot1 bot1 sky130_fd_pr__pfet_01v8 w=3.720 l=1 ad=1.079 as=1.079 pd=8.02 ps=8.02 ; segments in steps of 1.128, about 14.7 % a band at -40 C
cwell1 bot1 vss 0.93f ; nwell to substrate estimate, the models have no well diode
xsw1 bot1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1.488 l=0.15 ad=0.432 as=0.432 pd=3.56 ps=3.56 ; 0.4 of its segment
xcap2 bot2 node bot2 bot2 sky130_fd_pr__pfet_01v8 w=4.196 l=1 ad=1.217 as=1.217 pd=8.97 ps=8.97
cwell2 bot2 vss 1.05f
xsw2 bot2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.678 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcap3 bot3 node bot3 bot3 sky130_fd_pr__pfet_01v8 w=4.733 l=1 ad=1.373 as=1.373 pd=10.05 ps=10.05
cwell3 bot3 vss 1.18f
xsw3 bot3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.893 l=0.15 ad=0.549 as=0.549 pd=4.37 ps=4.37
xcap4 bot4 node bot4 bot4 sky130_fd_pr__pfet_01v8 w=5.339 l=1 ad=1.548 as=1.548 pd=11.26 ps=11.26
cwell4 bot4 vss 1.33f
xsw4 bot4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2.136 l=0.15 ad=0.619 as=0.619 pd=4.85 ps=4.85
xcap5 bot5 node bot5 bot5 sky130_fd_pr__pfet_01v8 w=6.023 l=1 ad=1.747 as=1.747 pd=12.63 ps=12.63
cwell5 bot5 vss 1.51f
xsw5 bot5 t5 vss vss sky130_fd_pr__nfet_01v8 w=2.409 l=0.15 ad=0.699 as=0.699 pd=5.40 ps=5.40
xcap6 bot6 node bot6 bot6 sky130_fd_pr__pfet_01v8 w=6.94 l=1 ad=2.013 as=2.013 pd=14.46 ps=14.46 ; 2.2 % above the series, see above
cwell6 bot6 vss 1.74f
xsw6 bot6 t6 vss vss sky130_fd_pr__nfet_01v8 w=2.777 l=0.15 ad=0.805 as=0.805 pd=6.13 ps=6.13
xcap7 bot7 node bot7 bot7 sky130_fd_pr__pfet_01v8 w=7.92 l=1 ad=2.297 as=2.297 pd=16.42 ps=16.42 ; 3.4 % above the series, see above
cwell7 bot7 vss 1.99f
xsw7 bot7 t7 vss vss sky130_fd_pr__nfet_01v8 w=3.17 l=0.15 ad=0.919 as=0.919 pd=6.92 ps=6.92
cwire node vss 10f ; wire estimate, ring node
.ends ring_load

* THERMOMETER DECODE
* Band code b switches in segments 1 to b, which gives even steps that three binary weights cannot.
.subckt ring_nand2 a b y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring_nand2

.subckt ring_nor2 a b y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ring_nor2

.subckt ring_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring_inv

* SWITCH GATE RAIL
* The decoder drives the switch gates from a filtered rail, because each switch's resistance sets
* how much of its segment the ring sees, and on vdd it would move the ring by up to -5.6 MHz/V of
* supply at ss. The rail carries only leakage and the gate charge of a band change.
xgate_rail_r vdd gate_rail vss sky130_fd_pr__res_xhigh_po w=0.35 l=14 ; about 100 kohm, a pole near 140 kHz, settled long before the band search starts 12.8 us after start-up
xgate_rail_c vss gate_rail vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; about 10 pF of gate oxide

xnor01 band0 band1 nor01 gate_rail vss ring_nor2
xt1 or01 band2 t1n gate_rail vss ring_nor2
xt1_inv t1n t1 gate_rail vss ring_inv
xt2 band1 band2 t2n gate_rail vss ring_nor2
xt2_inv t2n t2 gate_rail vss ring_inv
xnand01 band0 band1 nand01 gate_rail vss ring_nand2
xband2_inv band2 band2n gate_rail vss ring_inv
xt3 nand01 band2n t3 gate_rail vss ring_nand2
xt4 band2n t4 gate_rail vss ring_inv
xor01 nor01 or01 gate_rail vss ring_inv
xt5 band2 or01 t5n gate_rail vss ring_nand2
xt5_inv t5n t5 gate_rail vss ring_inv
xt6 band2 band1 t6n gate_rail vss ring_nand2
xt6_inv t6n t6 gate_rail vss ring_inv
xt7 nand01 band2n t7n gate_rail vss ring_nor2
xt7_inv t7n t7b gate_rail vss ring_inv
xt7_buf t7b t7 gate_rail vss ring_inv

* RING
* each output is the inverse of the node three places on, so stage 0 takes p3 and p7 straight
xstage0 p3 p7 p0 p4 vreg vss ring_stage
xstage1 p4 p0 p1 p5 vreg vss ring_stage
xstage2 p5 p1 p2 p6 vreg vss ring_stage
xstage3 p6 p2 p3 p7 vreg vss ring_stage

* START-UP SKEW
* p3 is tied to vreg and p7 to vss by equal capacitors, so both see the same load but a step of vreg
* moves them apart. ngspice holds a symmetric ring at its DC point until such a step seeds it.
xkick_up p3 vreg sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; about 9 fF, 40 mV of seed for a 1 V step
xkick_down p7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LOADS
xload0 p0 t1 t2 t3 t4 t5 t6 t7 vss ring_load
xload1 p1 t1 t2 t3 t4 t5 t6 t7 vss ring_load
xload2 p2 t1 t2 t3 t4 t5 t6 t7 vss ring_load
xload3 p3 t1 t2 t3 t4 t5 t6 t7 vss ring_load
xload4 p4 t1 t2 t3 t4 t5 t6 t7 vss ring_load
xload5 p5 t1 t2 t3 t4 t5 t6 t7 vss ring_load
xload6 p6 t1 t2 t3 t4 t5 t6 t7 vss ring_load
xload7 p7 t1 t2 t3 t4 t5 t6 t7 vss ring_load

.ends ring
