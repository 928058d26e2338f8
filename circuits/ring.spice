.subckt ring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* STAGE
.subckt ring_stage a b ya yb vreg vss
* Every device stays at L = 0.15. At L = 0.3 the nfet gives about a quarter of the current per unit
* of gate capacitance and the pfet threshold rises to about 0.9 V, so band 0 misses the ss corner.
* The pfets are cut into 1.4 um fingers because the narrow-width bins of the kit have about 0.1 V
* less threshold, which is worth about 7 % in frequency at the tap.
xmain_na ya a vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=2 ad=2.46 as=4.93 pd=17.6 ps=35.2 ; about 1.8 mA of ring current at the tap
xmain_pa ya a vreg vreg sky130_fd_pr__pfet_01v8 w=51 l=0.15 nf=36 ad=7.39 as=7.81 pd=61.4 ps=64.9 ; three times the nfet, pfet drive is a quarter per um at 1 V
xmain_nb yb b vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=2 ad=2.46 as=4.93 pd=17.6 ps=35.2
xmain_pb yb b vreg vreg sky130_fd_pr__pfet_01v8 w=51 l=0.15 nf=36 ad=7.39 as=7.81 pd=61.4 ps=64.9
* The latch must stay at half the main strength. At 0.3 the ring settles with both outputs of every
* stage equal (p0 = p4) at ss 1.02 V and at tt 1.1 V.
xlatch_na ya yb vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.46 as=2.46 pd=17.6 ps=17.6
xlatch_pa ya yb vreg vreg sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=18 ad=3.7 as=4.11 pd=30.7 ps=34.1
xlatch_nb yb ya vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.46 as=2.46 pd=17.6 ps=17.6
xlatch_pb yb ya vreg vreg sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=18 ad=3.7 as=4.11 pd=30.7 ps=34.1
.ends ring_stage

* BAND
* The weights are 1, 2.1 and 4.5 units, not binary. The largest step is band 0 to 1, so the upper
* weights are stretched to widen the band range while every step stays below 14 % at ss, where the
* MIM capacitance is 17 % above typical.
.subckt ring_band node band0 band1 band2 vss
xcap0 node bot0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit, 13.6 % step at ss band 0
xsw0 bot0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; on resistance well below the stage delay over the unit
xcap1a node bot1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.68
xcap1b node bot1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.68
xsw1 bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xcap2a node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.94
xcap2b node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.94
xcap2c node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.94
xcap2d node bot2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.94
xsw2 bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6
cwire node vss 10f ; wire estimate, ring node
.ends ring_band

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

* CAPACITOR BAND
xband0 p0 band0 band1 band2 vss ring_band
xband1 p1 band0 band1 band2 vss ring_band
xband2 p2 band0 band1 band2 vss ring_band
xband3 p3 band0 band1 band2 vss ring_band
xband4 p4 band0 band1 band2 vss ring_band
xband5 p5 band0 band1 band2 vss ring_band
xband6 p6 band0 band1 band2 vss ring_band
xband7 p7 band0 band1 band2 vss ring_band

.ends ring
