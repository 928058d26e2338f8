.subckt ldo ref vreg ib pd vdd vss

* POWER-DOWN INVERTER
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BIAS INPUT AND MIRRORS
xmib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpcs pc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR AND TAIL
* The pair runs near weak inversion for gm and low Vgs, so ref can sit at
* 0.8 V at ss and -40 C. The tail is wide for the same headroom reason.
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8 ad=13.92 as=13.92 pd=98.3 ps=98.3
xmin1 f1 vreg tail vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=23.2 pd=164.6 ps=164.6
xmin2 f2 ref tail vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=23.2 pd=164.6 ps=164.6

* FOLDED CASCODE
xmf1 f1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=4 ad=10.44 as=10.44 pd=73.2 ps=73.2
xmf2 f2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=4 ad=10.44 as=10.44 pd=73.2 ps=73.2
xmc1 d1 pc f1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
xmc2 x pc f2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2
xmld d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlo x d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LAG NETWORK ON THE GATE
* Cz keeps the full amplifier gain below about 2 MHz for offset and supply
* rejection, and Rz sets the gain above that. Both return to vdd, so the pass
* gate follows supply ripple. The NMOS across Rz has Vgs equal to the pass
* device's Vsg, so it lowers Rz as the load rises and holds the crossover
* near 30 to 70 MHz from 0.3 to 3 mA.
xrz x zx vss sky130_fd_pr__res_high_po w=1 l=8
xmrz x vdd zx vss sky130_fd_pr__nfet_01v8 w=10.5 l=1 ad=3.05 as=3.05 pd=21.58 ps=21.58
xcz1 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz2 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz3 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz4 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz5 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz6 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz7 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz8 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz9 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcz10 zx vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwx x vss 10f  $ wire estimate

* SUPPLY RIPPLE FEEDFORWARD
* The pass gate must move about 5% more than vdd to cancel the pass device's
* gds. f1 follows vdd, so Rff and Cff draw a current from it that reaches the
* gate through the mirror as that extra 5% of the ripple. Cff/Cz sets the
* fraction, and Rff*Cff matches Rz*Cz so it holds above the lag zero.
xrff f1 ffm vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
xcff ffm vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* PASS DEVICE
xpass vreg x vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.3 nf=36 ad=52.2 as=52.2 pd=370.4 ps=370.4

* POWER-DOWN SWITCHES
xpdb ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdx x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DECOUPLING ON VREG
xcmos vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 m=90 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmim1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmim2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmim3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmim4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwreg vreg vss 20f  $ wire estimate

.ends ldo
