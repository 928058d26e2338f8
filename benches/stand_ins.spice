* Behavioural stand-ins for the PLL blocks, benches only

* LEVEL HELPERS
* ideal_step is a smooth logic threshold on a level normalized to the supply.
* Static code pins use the hard step u() because they never move in a run.
.func ideal_step(x) {0.5*(1 + tanh(40*(x - 0.5)))}
.func ideal_sharp(x) {0.5*(1 + tanh(200*(x - 0.5)))}
.func ideal_clip(x) {min(max(x, 0), 1)}

* RISING-EDGE FLIP-FLOP
* Master follows d while clk is low, slave follows the master while clk is
* high, both as 5 ps conductance-capacitor trackers. The output edge sits a
* fixed 4 ps after the clock crossing and carries no time-step jitter. The
* master closes at 35 % of the supply and the slave opens at 50 %, because
* overlapping gates let a slow falling clock pass a new state.
.subckt ideal_flop d clk rst q vdd vss
blevel level 0 v = ideal_step(V(d,vss)/max(V(vdd,vss), 0.1))
bopen_master open_master 0 v = (1 - ideal_step(V(clk,vss)/max(V(vdd,vss), 0.1) + 0.15))*(1 - V(clear))
bopen_slave open_slave 0 v = ideal_step(V(clk,vss)/max(V(vdd,vss), 0.1))*(1 - V(clear))
bclear clear 0 v = ideal_step(V(rst,vss)/max(V(vdd,vss), 0.1))
bmaster 0 m i = 2m*((V(level) - V(m))*V(open_master) - V(m)*V(clear))
cmaster m 0 10f
rmaster m 0 1g
bhold hold 0 v = ideal_step(V(m))
bslave 0 s i = 2m*((V(hold) - V(s))*V(open_slave) - V(s)*V(clear))
cslave s 0 10f
rslave s 0 1g
bq q vss v = V(vdd,vss)*ideal_step(V(s))
.ends ideal_flop

* RC DELAY WITH THRESHOLD
.subckt ideal_delay in out vdd vss td=200p
bin x vss v = V(in,vss)/max(V(vdd,vss), 0.1)
rdelay x y 10k
cdelay y vss {td/(10k*0.6931)}
bout out vss v = V(vdd,vss)*ideal_sharp(V(y,vss))
.ends ideal_delay

* BIAS
.subckt bias_ideal pd ib_cp ib_dn ib_ldo ib_buf vdd vss
bcp ib_cp vss i = 10u*(1 - ideal_step(V(pd,vss)/max(V(vdd,vss), 0.1)))*ideal_clip(V(ib_cp,vss)/0.1)
bdn ib_dn vss i = 10u*(1 - ideal_step(V(pd,vss)/max(V(vdd,vss), 0.1)))*ideal_clip(V(ib_dn,vss)/0.1)
bldo ib_ldo vss i = 10u*(1 - ideal_step(V(pd,vss)/max(V(vdd,vss), 0.1)))*ideal_clip(V(ib_ldo,vss)/0.1)
bbuf line vss v = 0.6*(1 - ideal_step(V(pd,vss)/max(V(vdd,vss), 0.1)))
rbuf line ib_buf 1k
.ends bias_ideal

* PHASE-FREQUENCY DETECTOR
* The reset path is an RC delay of 250 ps from both outputs high.
.subckt pfd_ideal ref div force_up up upb dn dnb dn_late vdd vss
xup vdd ref reset qup vdd vss ideal_flop
xdn vdd div reset qdn vdd vss ideal_flop
bboth both vss v = V(vdd,vss)*ideal_step(V(qup,vss)/max(V(vdd,vss), 0.1))*ideal_step(V(qdn,vss)/max(V(vdd,vss), 0.1))
xreset both reset vdd vss ideal_delay td=250p
bup up vss v = V(vdd,vss)*max(ideal_step(V(qup,vss)/max(V(vdd,vss), 0.1)), ideal_step(V(force_up,vss)/max(V(vdd,vss), 0.1)))
bupb upb vss v = V(vdd,vss) - V(up,vss)
bdn dn vss v = V(vdd,vss)*ideal_step(V(qdn,vss)/max(V(vdd,vss), 0.1))
bdnb dnb vss v = V(vdd,vss) - V(dn,vss)
* no DN time-out in the stand-in
rlate dn_late vss 1k
.ends pfd_ideal

* MAIN CHARGE PUMP
.subckt charge_pump_ideal up upb dn dnb out ib ip0 ip1 ip2 ip3 ip4 ip5 en vdd vss
bpump vss out i = 1.5u*V(code)*ideal_step(V(en,vss)/max(V(vdd,vss), 0.1))
+ *(ideal_clip(0.5 + (V(up,vss) - V(upb,vss))/(2*max(V(vdd,vss), 0.1)))*ideal_clip((V(vdd,vss) - V(out,vss))/0.2)
+ - ideal_clip(0.5 + (V(dn,vss) - V(dnb,vss))/(2*max(V(vdd,vss), 0.1)))*ideal_clip(V(out,vss)/0.2))
bcode code 0 v = u(V(ip0,vss) - V(vdd,vss)/2) + 2*u(V(ip1,vss) - V(vdd,vss)/2)
+ + 4*u(V(ip2,vss) - V(vdd,vss)/2) + 8*u(V(ip3,vss) - V(vdd,vss)/2)
+ + 16*u(V(ip4,vss) - V(vdd,vss)/2) + 32*u(V(ip5,vss) - V(vdd,vss)/2)
rib vdd ib 60k
.ends charge_pump_ideal

* DELAY NETWORK
* CP2 carries -(alpha/16) of the main pump current into a. Cs1 and Cs2 swap
* between a and b on the falling edge of ref, with 200 ps of non-overlap.
.subckt delay_network_ideal up upb dn dnb ref a b ib ip0 ip1 ip2 ip3 ip4 ip5
+ alpha0 alpha1 alpha2 alpha3 en vdd vss
bpump a vss i = 1.5u*V(code)*V(ratio)/16*ideal_step(V(en,vss)/max(V(vdd,vss), 0.1))
+ *(ideal_clip(0.5 + (V(up,vss) - V(upb,vss))/(2*max(V(vdd,vss), 0.1)))*ideal_clip(V(a,vss)/0.2)
+ - ideal_clip(0.5 + (V(dn,vss) - V(dnb,vss))/(2*max(V(vdd,vss), 0.1)))*ideal_clip((V(vdd,vss) - V(a,vss))/0.2))
bcode code 0 v = u(V(ip0,vss) - V(vdd,vss)/2) + 2*u(V(ip1,vss) - V(vdd,vss)/2)
+ + 4*u(V(ip2,vss) - V(vdd,vss)/2) + 8*u(V(ip3,vss) - V(vdd,vss)/2)
+ + 16*u(V(ip4,vss) - V(vdd,vss)/2) + 32*u(V(ip5,vss) - V(vdd,vss)/2)
bratio ratio 0 v = u(V(alpha0,vss) - V(vdd,vss)/2) + 2*u(V(alpha1,vss) - V(vdd,vss)/2)
+ + 4*u(V(alpha2,vss) - V(vdd,vss)/2) + 8*u(V(alpha3,vss) - V(vdd,vss)/2)
rib vdd ib 60k

* half-rate clock and phases
brefb refb vss v = V(vdd,vss) - V(ref,vss)
xhalf toggle refb vss half vdd vss ideal_flop
btoggle toggle vss v = V(vdd,vss) - V(half,vss)
xlate half late vdd vss ideal_delay td=200p
bph1 ph1 0 v = ideal_step(V(half,vss)/max(V(vdd,vss), 0.1))*ideal_step(V(late,vss)/max(V(vdd,vss), 0.1))
bph2 ph2 0 v = (1 - ideal_step(V(half,vss)/max(V(vdd,vss), 0.1)))*(1 - ideal_step(V(late,vss)/max(V(vdd,vss), 0.1)))

* sampling capacitors and switches, 200 ohm each
cs1 s1 vss 3p
cs2 s2 vss 3p
rs1 s1 vss 1t
rs2 s2 vss 1t
bs1a a s1 i = 5m*V(ph1)*(V(a) - V(s1))
bs1b b s1 i = 5m*V(ph2)*(V(b) - V(s1))
bs2b b s2 i = 5m*V(ph1)*(V(b) - V(s2))
bs2a a s2 i = 5m*V(ph2)*(V(a) - V(s2))
.ends delay_network_ideal

* LOOP FILTER CAPACITORS
.subckt filter_caps_ideal a b vss
c1 b vss 4p
c2 a vss 20p
.ends filter_caps_ideal

* PRESET
.subckt preset_ideal en sel0 sel1 a b vdd vss
btap tap vss v = V(vdd,vss)*(V(sel1,vss) > V(vdd,vss)/2
+ ? (V(sel0,vss) > V(vdd,vss)/2 ? 0.67 : 0.597)
+ : (V(sel0,vss) > V(vdd,vss)/2 ? 0.56 : 0.53))
bpa tap a i = ideal_step(V(en,vss)/max(V(vdd,vss), 0.1))*(V(tap) - V(a))/10k
bpb tap b i = ideal_step(V(en,vss)/max(V(vdd,vss), 0.1))*(V(tap) - V(b))/10k
.ends preset_ideal

* REGULATOR
* Unity follower with one 30 MHz pole and a stiff output.
.subckt ldo_ideal ref vreg ib pd vdd vss
bin x vss v = V(ref,vss)
rpole x y 1k
cpole y vss 5.305p
bout vreg vss v = V(y,vss)*(1 - ideal_step(V(pd,vss)/max(V(vdd,vss), 0.1)))
rib vdd ib 60k
.ends ldo_ideal

* RING OSCILLATOR
* theta counts cycles on 1 nF. It is held at phase0 in the operating point,
* because the integrator has no DC path.
.subckt ring_ideal vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
+ kvco=0.8e9 vc0=1.075 f0=700e6 phase0=0
bband band 0 v = u(V(band0,vss) - V(vdd,vss)/2) + 2*u(V(band1,vss) - V(vdd,vss)/2)
+ + 4*u(V(band2,vss) - V(vdd,vss)/2)
bfreq freq 0 v = max(({f0} + {kvco}*(V(vreg,vss) - {vc0}))*(1 - 0.08*(V(band) - 4)), 1e6)
btheta 0 theta i = time > 0 ? V(freq)*1e-9 : ({phase0} - V(theta))*1e-3
ctheta theta 0 1n
bp0 p0 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 0/8))))
bp1 p1 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 1/8))))
bp2 p2 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 2/8))))
bp3 p3 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 3/8))))
bp4 p4 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 4/8))))
bp5 p5 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 5/8))))
bp6 p6 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 6/8))))
bp7 p7 vss v = V(vreg,vss)*0.5*(1 + tanh(10*sin(6.283185307*(V(theta) - 7/8))))
* ring supply current, about 1.7 mA
rload vreg vss 640
.ends ring_ideal

* LEVEL BUFFER
* Comparator and a 23 ps RC, which gives 50 ps edges whatever the load.
.subckt level_buffer_ideal inp inn out ib vdd vss
bcompare x vss v = V(vdd,vss)*0.5*(1 + tanh((V(inp,vss) - V(inn,vss))/0.05))
redge x y 1k
cedge y vss 23f
bout out vss v = V(y,vss)
rib ib vss 1g
.ends level_buffer_ideal

* DIVIDE BY 2 OR 3
* Same state machine as the TSPC cell: a = nor(a, c), c = and(a, mc), out = a.
.subckt prescaler_ideal clk mc out vdd vss
bda da vss v = V(vdd,vss)*(1 - ideal_step(V(out,vss)/max(V(vdd,vss), 0.1)))*(1 - ideal_step(V(c,vss)/max(V(vdd,vss), 0.1)))
bdc dc vss v = V(vdd,vss)*ideal_step(V(out,vss)/max(V(vdd,vss), 0.1))*ideal_step(V(mc,vss)/max(V(vdd,vss), 0.1))
xa da clk vss out vdd vss ideal_flop
xc dc clk vss c vdd vss ideal_flop
.ends prescaler_ideal

* PROGRAM COUNTER
* Counts 0 to 4 on the prescaler output and asks for divide by 3 while the
* count is below s, so one div_clk period is 10 + s input cycles.
.subckt program_counter_ideal clk s0 s1 s2 mc div_clk vdd vss
bn0 n0 0 v = ideal_step(V(q0,vss)/max(V(vdd,vss), 0.1))
bn1 n1 0 v = ideal_step(V(q1,vss)/max(V(vdd,vss), 0.1))
bn2 n2 0 v = ideal_step(V(q2,vss)/max(V(vdd,vss), 0.1))
bd0 d0 vss v = V(vdd,vss)*(1 - V(n2))*(1 - V(n0))
bd1 d1 vss v = V(vdd,vss)*(1 - V(n2))*(V(n0) + V(n1) - 2*V(n0)*V(n1))
bd2 d2 vss v = V(vdd,vss)*(1 - V(n2))*V(n0)*V(n1)
bdd dd vss v = V(vdd,vss)*V(n2)*(1 - V(n1))*(1 - V(n0))
x0 d0 clk vss q0 vdd vss ideal_flop
x1 d1 clk vss q1 vdd vss ideal_flop
x2 d2 clk vss q2 vdd vss ideal_flop
xdiv dd clk vss div_clk vdd vss ideal_flop
bswallow swallow 0 v = u(V(s0,vss) - V(vdd,vss)/2) + 2*u(V(s1,vss) - V(vdd,vss)/2)
+ + 4*u(V(s2,vss) - V(vdd,vss)/2)
bmc mc vss v = V(vdd,vss)*0.5*(1 + tanh(20*(V(swallow) - V(n0) - 2*V(n1) - 4*V(n2) - 0.5)))
.ends program_counter_ideal
