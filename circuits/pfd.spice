.subckt pfd ref div force_up up upb dn dnb dn_late vdd vss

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
xri1 ref r1 vdd vss pfd_inv wn=0.5 wp=1  $ light load on the 50 ohm source
xri2 r1 r2 vdd vss pfd_inv wn=0.65 wp=1.3  $ taper from the light first stage
xri3 r2 rx vdd vss pfd_inv wn=1 wp=2  $ same as the divider path's last stage, so both edges reach the detector alike
xdi1 div d1 vdd vss pfd_inv wn=0.42 wp=0.84  $ minimum, light load on div_clk
xdi2 d1 d2 vdd vss pfd_inv wn=1.5 wp=3  $ evens the divider path with the reference path
xdi3 d2 dx vdd vss pfd_inv wn=1 wp=2  $ same as the reference path's last stage

* NINE-NAND DETECTOR
* u and d are active low. The latch NANDs g3 and g6 get strong pull-ups and
* u and d get a wide PMOS, which favours the idle state at the operating point.
* A large deck can still settle with a latch half set and lose the first edge,
* so decks that need the first comparison start the latches with .ic.
xg1 rx u g1 vdd vss pfd_nand2  $ unit gate, the input edge into the latch
xg2 g1 g3 g2 vdd vss pfd_nand2 wn=1 wp=0.5  $ weak pull-up, loses to g3 at the operating point
xg3 g2 rst g3 vdd vss pfd_nand2 wn=0.5 wp=2  $ strong pull-up for the idle state
xgu g1 g2 rst u vdd vss pfd_nand3 wn=1.5 wp=2  $ wide pull-up for the idle state, three stacked nfets as strong as the unit NAND2
xg4 dx d g4 vdd vss pfd_nand2  $ as g1
xg5 g4 g6 g5 vdd vss pfd_nand2 wn=1 wp=0.5  $ as g2
xg6 g5 rst g6 vdd vss pfd_nand2 wn=0.5 wp=2  $ strong pull-up for the idle state
xgd g4 g5 rst d vdd vss pfd_nand3 wn=1.5 wp=2  $ as gu
xg9 g1 g2 g4 g5 rstn vdd vss pfd_nand4  $ four stacked nfets at twice the unit, as strong a pull-down as the unit NAND2

* RESET DELAY
* Four slow inverters stretch the reset to about 250 ps so both pumps
* always switch fully and there is no dead zone.
xrd1 rstn rd1 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.25  $ long gates set the reset pulse
xrd2 rd1 rd2 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.25  $ as rd1
xrd3 rd2 rd3 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.25  $ as rd1
xrd4 rd3 rst vdd vss pfd_inv wn=0.65 wp=1.3  $ short gates, a sharp reset edge into four gates

* FORCE UP
xf1 force_up forceb vdd vss pfd_inv wn=0.42 wp=0.84  $ minimum, force_up is a slow control from the logic
xf2 forceb force vdd vss pfd_inv wn=0.42 wp=0.84  $ minimum, as f1
xsu u forceb su vdd vss pfd_nand2 wn=1.5 wp=1.5  $ drives both up branches
xsd d force sd vdd vss pfd_nor2 wn=0.75 wp=3  $ drives both dn branches and the timer, stacked pfets four times the nfets

* COMPLEMENTARY OUTPUTS
* True output through two inverters, complement through a pass gate and
* one inverter, so both edges leave at nearly the same time. The falling edge of
* upb is made slower on purpose, and dnb is pulled down harder. Together they set
* when each pump starts in a reset pulse, and these widths keep the net fixed
* charge of the two pumps near zero at every corner.
xua su ua vdd vss pfd_inv wn=1.2 wp=3.6  $ taper to the output inverter
xub ua up vdd vss pfd_inv wn=3 wp=8  $ drives both pumps and 12 fF of wire within 100 ps
xuc su ut vdd vss pfd_tg wn=1.2 wp=3.6  $ delay of one inverter
xud ut upb vdd vss pfd_inv wn=2.35 wp=8  $ weak pull-down, see above
xda sd da vdd vss pfd_inv wn=1.2 wp=3.6  $ as ua
xdb da dn vdd vss pfd_inv wn=3 wp=8  $ drives both pumps and 12 fF of wire within 100 ps
xdc sd dt vdd vss pfd_tg wn=1.2 wp=3.6  $ delay of one inverter
xdd dt dnb vdd vss pfd_inv wn=3.5 wp=8  $ strong pull-down, see above
cup up vss 10f  $ wire estimate
cupb upb vss 10f  $ wire estimate
cdn dn vss 10f  $ wire estimate
cdnb dnb vss 10f  $ wire estimate

* DN TIME-OUT
* A stopped reference leaves DN set. The timer cap charges through the poly resistor
* while DN is high and is cleared within a few hundred ps when it falls, so dn_late rises
* about 30 ns into a held DN, past the 20 ns of the longest acquisition pulse.
* The clamp holds the resistor's upper end at vss between pulses, because a floating end
* lets the operating point settle where the kit's voltage coefficient drives the
* resistance through zero.
xtimer_in sd timer_drive vdd vss pfd_inv wn=0.65 wp=1.3  $ drives the switch, the clamp and the reset device
xtimer_switch timer_top timer_drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small, its on resistance is negligible beside 190 kohm
xtimer_r timer_top timer vss sky130_fd_pr__res_xhigh_po w=0.69 l=60  $ 190 kohm, with the cap sets the delay
xtimer_clamp timer_top timer_drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, it only holds the resistor's end at vss
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9  $ 0.25 pF
xtimer_reset timer timer_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clears the cap in a 0.5 ns gap between pulses
xtimer_sense timer timer_b vdd vss pfd_inv wn=0.42 wp=0.84  $ minimum, little load on the timer cap
xtimer_out timer_b dn_late vdd vss pfd_inv wn=0.42 wp=0.84  $ minimum, dn_late goes to the logic

.ends pfd
