.subckt pfd ref div force_up up upb dn dnb vdd vss

* GATE LIBRARY
.subckt pfd_inv a y vdd vss wn=0.5 wp=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=1 wp=1
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss wn=1.5 wp=1
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand3

.subckt pfd_nand4 a b c d y vdd vss wn=2 wp=1
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc n2 c n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnd n3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand4

.subckt pfd_nor2 a b y vdd vss wn=0.65 wp=2.6
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nor2

* Pass gate held on, standing in for one inverter delay
.subckt pfd_tg a y vdd vss wn=0.65 wp=1.3
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_tg

* INPUT BUFFERS
* Three inverters on each input, so the core sees inverted clocks and the
* nine-NAND detector (falling-edge sensitive) acts on rising pin edges.
* The first stage is small to keep the load on the 50 ohm source light.
xri1 ref r1 vdd vss pfd_inv wn=0.5 wp=1
xri2 r1 r2 vdd vss pfd_inv wn=0.65 wp=1.3
xri3 r2 rx vdd vss pfd_inv wn=1 wp=2
xdi1 div d1 vdd vss pfd_inv wn=0.42 wp=0.84
xdi2 d1 d2 vdd vss pfd_inv wn=1.5 wp=3
xdi3 d2 dx vdd vss pfd_inv wn=1 wp=2

* NINE-NAND DETECTOR
* u and d are active low. The latch NANDs g3 and g6 get strong pull-ups and
* u and d get a wide PMOS, so the DC operating point lands in the idle state.
xg1 rx u g1 vdd vss pfd_nand2
xg2 g1 g3 g2 vdd vss pfd_nand2 wn=1 wp=0.5
xg3 g2 rst g3 vdd vss pfd_nand2 wn=0.5 wp=2
xgu g1 g2 rst u vdd vss pfd_nand3 wn=1.5 wp=2
xg4 dx d g4 vdd vss pfd_nand2
xg5 g4 g6 g5 vdd vss pfd_nand2 wn=1 wp=0.5
xg6 g5 rst g6 vdd vss pfd_nand2 wn=0.5 wp=2
xgd g4 g5 rst d vdd vss pfd_nand3 wn=1.5 wp=2
xg9 g1 g2 g4 g5 rstn vdd vss pfd_nand4

* RESET DELAY
* Four slow inverters stretch the reset to about 250 ps so both pumps
* always switch fully and there is no dead zone.
xrd1 rstn rd1 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.25
xrd2 rd1 rd2 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.25
xrd3 rd2 rd3 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.25
xrd4 rd3 rst vdd vss pfd_inv wn=0.65 wp=1.3

* FORCE UP
xf1 force_up forceb vdd vss pfd_inv wn=0.42 wp=0.84
xf2 forceb force vdd vss pfd_inv wn=0.42 wp=0.84
xsu u forceb su vdd vss pfd_nand2 wn=1.5 wp=1.5
xsd d force sd vdd vss pfd_nor2 wn=0.75 wp=3

* COMPLEMENTARY OUTPUTS
* True output through two inverters, complement through a pass gate and
* one inverter, so both edges leave at nearly the same time.
xua su ua vdd vss pfd_inv wn=1.2 wp=3.6
xub ua up vdd vss pfd_inv wn=3 wp=8
xuc su ut vdd vss pfd_tg wn=1.2 wp=3.6
xud ut upb vdd vss pfd_inv wn=3.5 wp=8
xda sd da vdd vss pfd_inv wn=1.2 wp=3.6
xdb da dn vdd vss pfd_inv wn=3 wp=8
xdc sd dt vdd vss pfd_tg wn=1.2 wp=3.6
xdd dt dnb vdd vss pfd_inv wn=3.5 wp=8
cup up vss 10f  $ wire estimate
cupb upb vss 10f  $ wire estimate
cdn dn vss 10f  $ wire estimate
cdnb dnb vss 10f  $ wire estimate

.ends pfd
