.subckt bias pd ib_cp ib_dn ib_ldo vdd vss

* POWER-DOWN INVERTER
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BETA MULTIPLIER CORE
* Long devices keep the mirrors insensitive to drain voltage, and M2 is four
* units of M1 so the current is set by the resistor alone.
xm1 na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, so the mirror ignores its drain voltage
xm2 nb na nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units of M1
xmp1 na nb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for mirror accuracy
xmp2 nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1 nr vss vss sky130_fd_pr__res_high_po w=1 l=36  $ sets 10 uA at tt with the 4:1 ratio
cnb nb vdd 20f  $ wire estimate

* START-UP
* A weak pull-up raises kick while the core is dead, so the kick device
* pulls the PMOS gates down and current flows into M1. Once M1 conducts,
* the sense device holds kick low. The kick device pulls nb to vss and not to
* na, because a path from nb to na allows a low-current state at ss and -40 C.
xsu1 kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up that the sense device overrides
xsu2 kick na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sense device, strong against the pull-up
xsu3 nb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
xpd1 kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 na pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 nb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4 nm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd5 vc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS SOURCES FROM THE CORE
xmp3 nm nb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one unit of the core mirror
xmp4 vc nb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE BIAS
xmb vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the sink drains near 0.33 V at tt

* SINK REFERENCE
* Wide-swing cascode. M0 takes its gate from the top of its own cascode so
* its drain sits at the same voltage as the output mirrors.
xmc0 nm vc x0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0 x0 nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same unit as the output sinks

* CASCODED SINKS
xmcp x1 nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit of the sink reference, 10 uA
xmccp ib_cp vc x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode for the pump bias line
xmdn x2 nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcdn ib_dn vc x2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmldo x3 nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcldo ib_ldo vc x3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
