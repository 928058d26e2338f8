.subckt program_counter clk s0 s1 s2 mc div_clk vdd vss

* Static master-slave flip-flop, rising edge. Devices are minimum, for the counter's power,
* except the output inverter.
.subckt program_counter_dff d ck q qb vdd vss
* local clock pair
xp1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master, open while ck is low
xn3 d ckn m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 d ckp m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp5 m1t m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp6 m1 ckn m1t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn5 m1 ckp m1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn6 m1b m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave, open while ck is high
xn7 m2 ckp s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp7 m2 ckn s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp8 q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the next stage and the decode
xn8 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the pfet
xp9 s1t q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp10 s1 ckp s1t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn9 s1 ckn s1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn10 s1b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp11 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn11 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends program_counter_dff

.subckt program_counter_inv a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends program_counter_inv

.subckt program_counter_nor2 a b y vdd vss
xp1 t a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pfets widened to pull up about as fast as the nfets pull down
xp2 y b t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends program_counter_nor2

.subckt program_counter_nor3 a b c y vdd vss
xp1 t a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pfets, as in the NOR2
xp2 u b t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p1
xp3 y c u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends program_counter_nor3

* y = not(a or (b and c))
.subckt program_counter_aoi21 a b c y vdd vss
xp1 t a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfets as in the NOR2
xp2 y b t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p1
xp3 y c t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as p1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 y b u vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ stacked pair widened to match the single pull-down
xn3 u c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as n2
.ends program_counter_aoi21

.subckt program_counter_nand3 a b c y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 y a t vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ stacked three high, widened for the mc path, which must settle within one prescaler cycle
xn2 t b u vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as n1
xn3 u c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ as n1
.ends program_counter_nand3

.subckt program_counter_nand4 a b c d y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 y a t vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ stacked four high, widened for the mc path
xn2 t b u vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as n1
xn3 u c v vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as n1
xn4 v d vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as n1
.ends program_counter_nand4

* CLOCK BUFFER
xclk1 clk clkb vdd vss program_counter_inv
xclk2 clkb ck vdd vss program_counter_inv

* PROGRAM COUNTER
* Five-state shift counter q0 q1 q2: 000 100 110 011 001. Every other state
* falls into this loop within two cycles.
xnext q1 q2 d0 vdd vss program_counter_nor2
xq0 d0 ck q0 q0b vdd vss program_counter_dff
xq1 q0 ck q1 q1b vdd vss program_counter_dff
xq2 q1 ck q2 q2b vdd vss program_counter_dff

* SWALLOW REGISTER
* Loaded when q2 falls (entry to 000, the terminal count), so a new s takes
* effect with the next division. s must be stable around that edge, which is
* eight or more input cycles after the rising edge of div_clk.
xr0 s0 q2b r0 r0b vdd vss program_counter_dff
xr1 s1 q2b r1 r1b vdd vss program_counter_dff
xr2 s2 q2b r2 r2b vdd vss program_counter_dff

* thermometer code of S
xt1 r0 r1 r2 t1b vdd vss program_counter_nor3
xt1i t1b t1 vdd vss program_counter_inv
xt2 r1 r2 t2b vdd vss program_counter_nor2
xt2i t2b t2 vdd vss program_counter_inv
xt3 r2 r1 r0 t3b vdd vss program_counter_aoi21
xt3i t3b t3 vdd vss program_counter_inv

* MODULUS CONTROL
* The prescaler samples mc on the clk edge that starts the cycle it stretches,
* so mc is put out one prescaler cycle early: high in states 000, 100, 110, 011
* for S greater than 0, 1, 2, 3.
xm4 q0b q2b t1 m4 vdd vss program_counter_nand3
xm0 q0 q1b t2 m0 vdd vss program_counter_nand3
xm1 q0 q1 t3 m1 vdd vss program_counter_nand3
xm2 q1 q2 r2 m2 vdd vss program_counter_nand3
xmc m4 m0 m1 m2 mc vdd vss program_counter_nand4

* OUTPUT
* div_clk is q0, high for the first two prescaler cycles of a division
xout1 q0 q0d vdd vss program_counter_inv
xp1 div_clk q0d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the PFD input and 10 fF of wire
xn1 div_clk q0d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet
cwire div_clk vss 5f
.ends program_counter
