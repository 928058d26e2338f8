divider testbench, prescaler and program counters at 700 MHz and 2 GHz, N = 10 to 14
.include circuits/prescaler.spice
.include circuits/program_counter.spice

.options method=trap
.param fin=700e6
.param tstep_a=200n
.param tstep_b=200n
vdd vdd 0 {vdd}
vlow low 0 0

* CLOCK SOURCE
vpulse raw 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/fin-100p} {1/fin})

* DIVIDERS
* One divider per case, each with its own clock buffer sized for edges of about
* 60 ps, and prescaler and counters on separate supply meters.
.subckt bench_divider raw s0 s1 s2 div vdd
xp1 rawb raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 rawb raw 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 clk rawb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2 clk rawb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprescaler vdd vpre 0
vcounter vdd vcnt 0
xpre clk mc out vpre 0 prescaler
xcnt out s0 s1 s2 mc div vcnt 0 program_counter
cpfd div 0 10f
.ends bench_divider

xn10 raw low low low div10 vdd bench_divider
xn12 raw low vdd low div12 vdd bench_divider

* AT THE RING'S TOP
* The ring reaches 1.9 GHz at ff in band 0 at the top of the regulator's window, so every
* ratio is also run at 2 GHz.
vpulse_top raw_top 0 pulse(0 {vdd} 0.2n 40p 40p {0.25n-40p} 0.5n)
xtop10 raw_top low low low divtop10 vdd bench_divider
xtop11 raw_top vdd low low divtop11 vdd bench_divider
xtop12 raw_top low vdd low divtop12 vdd bench_divider
xtop13 raw_top vdd vdd low divtop13 vdd bench_divider
xtop14 raw_top low low vdd divtop14 vdd bench_divider

* STEP FROM N = 13 TO 14
* s changes from 011 to 100 with the bits 200 ps apart, so the code passes
* through 000. A first run finds when the swallow register loads. The second
* run changes s 1.3 ns before a load in case a and 1 ns after it in case b, so
* case a steps at the next division and case b one division later.
vsa0 sa0 0 pwl(0 {vdd} {tstep_a} {vdd} {tstep_a+50p} 0)
vsa1 sa1 0 pwl(0 {vdd} {tstep_a} {vdd} {tstep_a+50p} 0)
vsa2 sa2 0 pwl(0 0 {tstep_a+200p} 0 {tstep_a+250p} {vdd})
xstepa raw sa0 sa1 sa2 diva vdd bench_divider
vsb0 sb0 0 pwl(0 {vdd} {tstep_b} {vdd} {tstep_b+50p} 0)
vsb1 sb1 0 pwl(0 {vdd} {tstep_b} {vdd} {tstep_b+50p} 0)
vsb2 sb2 0 pwl(0 0 {tstep_b+200p} 0 {tstep_b+250p} {vdd})
xstepb raw sb0 sb1 sb2 divb vdd bench_divider

.control
set num_threads=1
let fin = 700e6

* LOAD TIMES
tran 28p 40n 0 28p
meas tran first_load_a when v(xstepa.xcnt.q2)=0.9 fall=2
meas tran first_load_b when v(xstepb.xcnt.q2)=0.9 fall=2
let ta = first_load_a + 13/fin - 1.3e-9
let tb = first_load_b + 13/fin + 1e-9
* The fixed ratios need the sixth divided edge at N = 12, which comes up to six divisions
* after the start, so the run holds at least seven.
let tend = tb + 64e-9
if tend < 7*12/fin
  let tend = 7*12/fin
end
if ta + 64e-9 > tend
  let tend = ta + 64e-9
end
alterparam tstep_a = $&ta
alterparam tstep_b = $&tb
reset

* MAIN RUN
tran 28p $&tend 0 28p

* clock edges
meas tran clk_rise trig v(xn12.clk) val=0.18 rise=10 targ v(xn12.clk) val=1.62 rise=10
meas tran clk_fall trig v(xn12.clk) val=1.62 fall=10 targ v(xn12.clk) val=0.18 fall=10
let clk_rise_ps = clk_rise*1e12
let clk_fall_ps = clk_fall*1e12

* fixed ratios, first division after the operating point and then steady
meas tran p10_first trig v(div10) val=0.9 rise=1 targ v(div10) val=0.9 rise=2
meas tran p12_first trig v(div12) val=0.9 rise=1 targ v(div12) val=0.9 rise=2
meas tran p10 trig v(div10) val=0.9 rise=3 targ v(div10) val=0.9 rise=6
meas tran p12 trig v(div12) val=0.9 rise=3 targ v(div12) val=0.9 rise=6
let ratio_n10_first = p10_first*fin
let ratio_n12_first = p12_first*fin
let ratio_n10 = p10*fin/3
let ratio_n12 = p12*fin/3
meas tran ptop10 trig v(divtop10) val=0.9 rise=3 targ v(divtop10) val=0.9 rise=6
meas tran ptop11 trig v(divtop11) val=0.9 rise=3 targ v(divtop11) val=0.9 rise=6
meas tran ptop12 trig v(divtop12) val=0.9 rise=3 targ v(divtop12) val=0.9 rise=6
meas tran ptop13 trig v(divtop13) val=0.9 rise=3 targ v(divtop13) val=0.9 rise=6
meas tran ptop14 trig v(divtop14) val=0.9 rise=3 targ v(divtop14) val=0.9 rise=6
let ratio_2ghz_n10 = ptop10*2e9/3
let ratio_2ghz_n11 = ptop11*2e9/3
let ratio_2ghz_n12 = ptop12*2e9/3
let ratio_2ghz_n13 = ptop13*2e9/3
let ratio_2ghz_n14 = ptop14*2e9/3
meas tran r12 when v(div12)=0.9 rise=4
meas tran f12 when v(div12)=0.9 fall=1 td=$&r12
let duty_n12_pct = 100*(f12-r12)/(p12/3)

* step cases, four divided cycles from the one in which s changes
meas tran change_a when v(sa0)=0.9 fall=1
meas tran change_b when v(sb0)=0.9 fall=1
let from_a = change_a - 19e-9
let from_b = change_b - 19e-9
let k = 1
while k <= 4
  let next = k + 1
  meas tran pa trig v(diva) val=0.9 td=$&from_a rise=$&k targ v(diva) val=0.9 td=$&from_a rise=$&next
  meas tran pb trig v(divb) val=0.9 td=$&from_b rise=$&k targ v(divb) val=0.9 td=$&from_b rise=$&next
  let ratio_step_a_cycle$&k = pa*fin
  let ratio_step_b_cycle$&k = pb*fin
  let k = k + 1
end
let ratio_n13 = ratio_step_b_cycle2
let ratio_n14 = ratio_step_a_cycle4
let from_b = change_b - 5e-9
meas tran load_a when v(xstepa.xcnt.q2)=0.9 fall=1 td=$&change_a
meas tran load_b when v(xstepb.xcnt.q2)=0.9 fall=1 td=$&from_b
let step_a_before_load_ns = (load_a-change_a)*1e9
let step_b_after_load_ns = (change_b-load_b)*1e9

* power over three divisions at N = 12
meas tran t0 when v(div12)=0.9 rise=3
meas tran t1 when v(div12)=0.9 rise=6
meas tran ipre avg i(v.xn12.vprescaler) from=$&t0 to=$&t1
meas tran icnt avg i(v.xn12.vcounter) from=$&t0 to=$&t1
meas tran supply avg v(vdd) from=$&t0 to=$&t1
let power_prescaler_mw = ipre*supply*1e3
let power_counter_mw = icnt*supply*1e3

print clk_rise_ps clk_fall_ps
print ratio_n10_first ratio_n12_first ratio_n10 ratio_n12 ratio_n13 ratio_n14 duty_n12_pct
print ratio_2ghz_n10 ratio_2ghz_n11 ratio_2ghz_n12 ratio_2ghz_n13 ratio_2ghz_n14
print ratio_step_a_cycle1 ratio_step_a_cycle2 ratio_step_a_cycle3 ratio_step_a_cycle4
print ratio_step_b_cycle1 ratio_step_b_cycle2 ratio_step_b_cycle3 ratio_step_b_cycle4
print step_a_before_load_ns step_b_after_load_ns
print power_prescaler_mw power_counter_mw
.endc
.end
