prescaler testbench, divide by 2 and 3 from 700 MHz to 2 GHz
.include circuits/prescaler.spice
.include circuits/program_counter.spice

.options method=trap
vdd vdd 0 {vdd}
vlow low 0 0

* CLOCK SOURCES
* The ring reaches 1.9 GHz at ff in band 0 at the top of the regulator's window, so the
* prescaler is run to 2 GHz.
vpulse7 raw7 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/700e6-100p} {1/700e6})
vpulse10 raw10 0 pulse(0 {vdd} 0.2n 70p 70p {0.5/1e9-70p} {1/1e9})
vpulse15 raw15 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/1.5e9-50p} {1/1.5e9})
vpulse20 raw20 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/2e9-40p} {1/2e9})

* DEVICES UNDER TEST
* One prescaler per case, each with its own clock buffer (edges of about
* 60 ps), its own supply meter, and the counters as its load.
.subckt bench_case raw mc out vdd
xp1 rawb raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 rawb raw 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 clk rawb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2 clk rawb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmeter vdd vdut 0
xdut clk mc out vdut 0 prescaler
xload out 0 0 0 mcload divclk vdd 0 program_counter
cdiv divclk 0 10f
.ends bench_case

x7div2 raw7 low out7div2 vdd bench_case
x7div3 raw7 vdd out7div3 vdd bench_case
x10div2 raw10 low out10div2 vdd bench_case
x10div3 raw10 vdd out10div3 vdd bench_case
x15div2 raw15 low out15div2 vdd bench_case
x15div3 raw15 vdd out15div3 vdd bench_case
x20div2 raw20 low out20div2 vdd bench_case
x20div3 raw20 vdd out20div3 vdd bench_case

.tran 20p 40n 0 20p

.control
set num_threads=1
run

* clock edges at 1 GHz
meas tran clk_rise trig v(x10div3.clk) val=0.18 rise=10 targ v(x10div3.clk) val=1.62 rise=10
meas tran clk_fall trig v(x10div3.clk) val=1.62 fall=10 targ v(x10div3.clk) val=0.18 fall=10
let clk_rise_ps = clk_rise*1e12
let clk_fall_ps = clk_fall*1e12

meas tran supply avg v(vdd) from=0 to=40n
* first cycles after the operating point, then steady state
meas tran p7div2_first trig v(out7div2) val=0.9 rise=1 targ v(out7div2) val=0.9 rise=2
meas tran p7div3_first trig v(out7div3) val=0.9 rise=1 targ v(out7div3) val=0.9 rise=2
meas tran p10div2_first trig v(out10div2) val=0.9 rise=1 targ v(out10div2) val=0.9 rise=2
meas tran p10div3_first trig v(out10div3) val=0.9 rise=1 targ v(out10div3) val=0.9 rise=2
meas tran p15div2_first trig v(out15div2) val=0.9 rise=1 targ v(out15div2) val=0.9 rise=2
meas tran p15div3_first trig v(out15div3) val=0.9 rise=1 targ v(out15div3) val=0.9 rise=2
meas tran p20div2_first trig v(out20div2) val=0.9 rise=1 targ v(out20div2) val=0.9 rise=2
meas tran p20div3_first trig v(out20div3) val=0.9 rise=1 targ v(out20div3) val=0.9 rise=2
meas tran p7div2 trig v(out7div2) val=0.9 rise=5 targ v(out7div2) val=0.9 rise=9
meas tran p7div3 trig v(out7div3) val=0.9 rise=3 targ v(out7div3) val=0.9 rise=7
meas tran p10div2 trig v(out10div2) val=0.9 rise=5 targ v(out10div2) val=0.9 rise=15
meas tran p10div3 trig v(out10div3) val=0.9 rise=3 targ v(out10div3) val=0.9 rise=10
meas tran p15div2 trig v(out15div2) val=0.9 rise=5 targ v(out15div2) val=0.9 rise=20
meas tran p15div3 trig v(out15div3) val=0.9 rise=3 targ v(out15div3) val=0.9 rise=13
meas tran p20div2 trig v(out20div2) val=0.9 rise=5 targ v(out20div2) val=0.9 rise=25
meas tran p20div3 trig v(out20div3) val=0.9 rise=3 targ v(out20div3) val=0.9 rise=16
meas tran i7div2 avg i(v.x7div2.vmeter) from=10n to=40n
meas tran i7div3 avg i(v.x7div3.vmeter) from=10n to=40n
meas tran i10div2 avg i(v.x10div2.vmeter) from=10n to=40n
meas tran i10div3 avg i(v.x10div3.vmeter) from=10n to=40n
meas tran i20div2 avg i(v.x20div2.vmeter) from=10n to=40n
meas tran i20div3 avg i(v.x20div3.vmeter) from=10n to=40n
let ratio_700mhz_mc0_first = p7div2_first*700e6
let ratio_700mhz_mc1_first = p7div3_first*700e6
let ratio_1ghz_mc0_first = p10div2_first*1e9
let ratio_1ghz_mc1_first = p10div3_first*1e9
let ratio_1p5ghz_mc0_first = p15div2_first*1.5e9
let ratio_1p5ghz_mc1_first = p15div3_first*1.5e9
let ratio_2ghz_mc0_first = p20div2_first*2e9
let ratio_2ghz_mc1_first = p20div3_first*2e9
let ratio_700mhz_mc0 = p7div2*700e6/4
let ratio_700mhz_mc1 = p7div3*700e6/4
let ratio_1ghz_mc0 = p10div2*1e9/10
let ratio_1ghz_mc1 = p10div3*1e9/7
let ratio_1p5ghz_mc0 = p15div2*1.5e9/15
let ratio_1p5ghz_mc1 = p15div3*1.5e9/10
let ratio_2ghz_mc0 = p20div2*2e9/20
let ratio_2ghz_mc1 = p20div3*2e9/13
let power_mw_700mhz_mc0 = i7div2*supply*1e3
let power_mw_700mhz_mc1 = i7div3*supply*1e3
let power_mw_1ghz_mc0 = i10div2*supply*1e3
let power_mw_1ghz_mc1 = i10div3*supply*1e3
let power_mw_2ghz_mc0 = i20div2*supply*1e3
let power_mw_2ghz_mc1 = i20div3*supply*1e3
print clk_rise_ps clk_fall_ps
print ratio_700mhz_mc0_first ratio_700mhz_mc1_first ratio_1ghz_mc0_first ratio_1ghz_mc1_first
print ratio_1p5ghz_mc0_first ratio_1p5ghz_mc1_first ratio_2ghz_mc0_first ratio_2ghz_mc1_first
print ratio_700mhz_mc0 ratio_700mhz_mc1 ratio_1ghz_mc0 ratio_1ghz_mc1
print ratio_1p5ghz_mc0 ratio_1p5ghz_mc1 ratio_2ghz_mc0 ratio_2ghz_mc1
print power_mw_700mhz_mc0 power_mw_700mhz_mc1 power_mw_1ghz_mc0 power_mw_1ghz_mc1
print power_mw_2ghz_mc0 power_mw_2ghz_mc1
.endc
.end
