.subckt filter_caps a b vss

* C1 ON B
* C1 stays at or above Cs (3 pF), because a smaller C1 lets the swap move the proportional
* step from B to A within half a period. The kit adds 0.15 um to each side at 2 fF/um2: three 25.67 um squares give 4.000 pF.
xc1_0 b vss sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67  $ 1.333 pF, three make C1
xc1_1 b vss sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67  $ 1.333 pF of C1
xc1_2 b vss sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67  $ 1.333 pF of C1

* C2 ON A
* Eleven 30 um squares give 19.998 pF.
xc2_0 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF, eleven make C2
xc2_1 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_2 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_3 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_4 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_5 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_6 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_7 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_8 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_9 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2
xc2_10 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.818 pF of C2

.ends filter_caps
