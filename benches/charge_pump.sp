charge_pump testbench
.include circuits/bias.spice
.include circuits/charge_pump.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* BIAS
* The bias block feeds both pumps. The regulator's line ends in a diode like its own load.
xbias vss ib ib_dn ib_ldo vdd vss bias
xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PFD OUTPUT STAND-IN
* Each pin comes from its own inverter on its own supply, so up/upb and dn/dnb have the same delay.
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

vup_drive up_in 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 200p 20n)
vupb_drive upb_in 0 dc 0 pulse(0 {vdd} 2n 100p 100p 200p 20n)
vdn_drive dn_in 0 dc {vdd} pulse({vdd} 0 2n 100p 100p 200p 20n)
vdnb_drive dnb_in 0 dc 0 pulse(0 {vdd} 2n 100p 100p 200p 20n)
xdrive_up up_in up vdrive vss bench_inverter
xdrive_upb upb_in upb vdrive vss bench_inverter
xdrive_dn dn_in dn vdrive vss bench_inverter
xdrive_dnb dnb_in dnb vdrive vss bench_inverter

* CODE AND ENABLE
vip0 ip0 0 0
vip1 ip1 0 0
vip2 ip2 0 0
vip3 ip3 0 {vdd}
vip4 ip4 0 {vdd}
vip5 ip5 0 0
ven en 0 {vdd}

* OUTPUT HELD BY THE BENCH
* i(vout) is the current that the pump pushes into out.
vout out 0 1.1
cout_wire out 0 20f

vpump_meter vdd vdd_pump 0
xdut up upb dn dnb out ib ip0 ip1 ip2 ip3 ip4 ip5 vdd vdd vdd vdd vdd en vdd_pump vss charge_pump

* SECOND PUMP
* The same cell wired as CP2 in pll_core: up and dn exchanged and the ratio at alpha = 13,
* on its own held output.
vout2 out2 0 1.1
cout2_wire out2 0 20f
xcp2 dn dnb up upb out2 ib_dn ip0 ip1 ip2 ip3 ip4 ip5 vdd 0 vdd vdd 0 en vdd vss charge_pump

.options method=trap
.control
set num_threads=1
op
let supply = v(vdd)
let top = supply-0.36
set vsup = $&supply
set vtop = $&top

* STEADY CURRENTS AT CODE 24
* Each pin is driven through one inverter, so a drive source sits at the opposite level.
alter vup_drive dc = 0
alter vupb_drive dc = $vsup
alter vdn_drive dc = $vsup
alter vdnb_drive dc = 0
alter vout dc = 0.8
op
let tmp = i(vout)
set iup_a = $&tmp
alter vout dc = 1.1
op
let tmp = i(vout)
set iup_b = $&tmp
let tmp = -i(vout2)
set i2up = $&tmp
alter vout dc = $vtop
op
let tmp = i(vout)
set iup_c = $&tmp

alter vup_drive dc = $vsup
alter vupb_drive dc = 0
alter vdn_drive dc = 0
alter vdnb_drive dc = $vsup
alter vout dc = 0.8
op
let tmp = -i(vout)
set idn_a = $&tmp
alter vout dc = 1.1
op
let tmp = -i(vout)
set idn_b = $&tmp
let tmp = i(vout2)
set i2dn = $&tmp
alter vout dc = $vtop
op
let tmp = -i(vout)
set idn_c = $&tmp

* CODES 10, 12 AND 63
alter vout dc = 1.1
alter vip2 dc = $vsup
alter vip4 dc = 0
op
let tmp = -i(vout)
set idn_12 = $&tmp
alter vip0 dc = $vsup
alter vip1 dc = $vsup
alter vip4 dc = $vsup
alter vip5 dc = $vsup
op
let tmp = -i(vout)
set idn_63 = $&tmp
alter vup_drive dc = 0
alter vupb_drive dc = $vsup
alter vdn_drive dc = $vsup
alter vdnb_drive dc = 0
op
let tmp = i(vout)
set iup_63 = $&tmp
alter vip2 dc = $vsup
alter vip0 dc = 0
alter vip1 dc = 0
alter vip5 dc = 0
alter vip4 dc = 0
op
let tmp = i(vout)
set iup_12 = $&tmp
alter vip2 dc = 0
alter vip1 dc = $vsup
op
let tmp = i(vout)
set iup_10 = $&tmp
alter vup_drive dc = $vsup
alter vupb_drive dc = 0
alter vdn_drive dc = 0
alter vdnb_drive dc = $vsup
op
let tmp = -i(vout)
set idn_10 = $&tmp
alter vup_drive dc = 0
alter vupb_drive dc = $vsup
alter vdn_drive dc = $vsup
alter vdnb_drive dc = 0

* LEAKAGE WITH EN LOW
alter vip1 dc = 0
alter vip4 dc = $vsup
alter ven dc = 0
op
let tmp = i(vout)
set leak_up = $&tmp
alter vup_drive dc = $vsup
alter vupb_drive dc = 0
alter vdn_drive dc = 0
alter vdnb_drive dc = $vsup
op
let tmp = -i(vout)
set leak_dn = $&tmp
alter ven dc = $vsup

* RESET OVERLAP
* up and dn pulsed together for 300 ps at half height, the fourth cycle integrated
alter vup_drive dc = $vsup
alter vupb_drive dc = 0
alter vdn_drive dc = $vsup
alter vdnb_drive dc = 0
alter vout dc = 0.8
tran 5p 82n
meas tran q_overlap_a integ i(vout) from=61n to=81n
let tmp = q_overlap_a
set q_a = $&tmp
alter vout dc = $vtop
tran 5p 82n
meas tran q_overlap_c integ i(vout) from=61n to=81n
meas tran dump_top find v(xdut.dump) at=60n
let tmp = dump_top-$vtop
set dump_error_top = $&tmp
let tmp = q_overlap_c
set q_c = $&tmp
alter vout dc = 1.1
tran 5p 82n
meas tran q_overlap_b integ i(vout) from=61n to=81n
meas tran idd_avg avg i(vpump_meter) from=61n to=81n
set q_b = "$&q_overlap_b"
set idd_avg = "$&idd_avg"

* PULSE CURRENT
* up alone, then dn alone, for 1 ns and 2 ns in every period, the fourth period integrated.
* The difference over 1 ns is each pump's current during a pulse, free of the charge that
* the edges leave, and is compared with its steady current at 1.1 V. CP2 sinks on up.
alter vdn_drive dc = $vsup
alter vdnb_drive dc = 0
alter @vdn_drive[pulse] = [ $vsup $vsup 2n 100p 100p 200p 20n ]
alter @vdnb_drive[pulse] = [ 0 0 2n 100p 100p 200p 20n ]
alter @vup_drive[pulse] = [ $vsup 0 2n 100p 100p 900p 20n ]
alter @vupb_drive[pulse] = [ 0 $vsup 2n 100p 100p 900p 20n ]
tran 5p 82n
meas tran q1_up_1 integ i(vout) from=61n to=81n
meas tran q2_up_1 integ i(vout2) from=61n to=81n
set q1_up_1 = "$&q1_up_1"
set q2_up_1 = "$&q2_up_1"
alter @vup_drive[pulse] = [ $vsup 0 2n 100p 100p 1900p 20n ]
alter @vupb_drive[pulse] = [ 0 $vsup 2n 100p 100p 1900p 20n ]
tran 5p 82n
meas tran q1_up_2 integ i(vout) from=61n to=81n
meas tran q2_up_2 integ i(vout2) from=61n to=81n
set q1_up_2 = "$&q1_up_2"
set q2_up_2 = "$&q2_up_2"
alter @vup_drive[pulse] = [ $vsup $vsup 2n 100p 100p 200p 20n ]
alter @vupb_drive[pulse] = [ 0 0 2n 100p 100p 200p 20n ]
alter @vdn_drive[pulse] = [ $vsup 0 2n 100p 100p 900p 20n ]
alter @vdnb_drive[pulse] = [ 0 $vsup 2n 100p 100p 900p 20n ]
tran 5p 82n
meas tran q1_dn_1 integ i(vout) from=61n to=81n
meas tran q2_dn_1 integ i(vout2) from=61n to=81n
set q1_dn_1 = "$&q1_dn_1"
set q2_dn_1 = "$&q2_dn_1"
alter @vdn_drive[pulse] = [ $vsup 0 2n 100p 100p 1900p 20n ]
alter @vdnb_drive[pulse] = [ 0 $vsup 2n 100p 100p 1900p 20n ]
tran 5p 82n
meas tran q1_dn_2 integ i(vout) from=61n to=81n
meas tran q2_dn_2 integ i(vout2) from=61n to=81n
set q1_dn_2 = "$&q1_dn_2"
set q2_dn_2 = "$&q2_dn_2"

* FIGURES
* The pump has its own supply meter, which counts the 10 uA that the bias line draws through it.
let ip1_up_0v80_ua = $iup_a*1e6
let ip1_dn_0v80_ua = $idn_a*1e6
let ip1_up_1v10_ua = $iup_b*1e6
let ip1_dn_1v10_ua = $idn_b*1e6
let ip1_up_top_ua = $iup_c*1e6
let ip1_dn_top_ua = $idn_c*1e6
let mismatch_0v80_pct = 200*($iup_a - $idn_a)/($iup_a + $idn_a)
let mismatch_1v10_pct = 200*($iup_b - $idn_b)/($iup_b + $idn_b)
let mismatch_top_pct = 200*($iup_c - $idn_c)/($iup_c + $idn_c)
let mismatch_worst_pct = max(abs(mismatch_0v80_pct), abs(mismatch_1v10_pct))
let mismatch_worst_pct = max(mismatch_worst_pct, abs(mismatch_top_pct))
let ip1_up_code10_ua = $iup_10*1e6
let ip1_dn_code10_ua = $idn_10*1e6
let ip1_up_code12_ua = $iup_12*1e6
let ip1_dn_code12_ua = $idn_12*1e6
let ip1_up_code63_ua = $iup_63*1e6
let ip1_dn_code63_ua = $idn_63*1e6
let leak_up_na = $leak_up*1e9
let leak_dn_na = $leak_dn*1e9
let q_overlap_0v80_fc = $q_a*1e15
let q_overlap_1v10_fc = $q_b*1e15
let q_overlap_top_fc = $q_c*1e15
let dump_error_top_mv = $dump_error_top*1e3
let power_uw = $idd_avg*$vsup*1e6
let cp2_up_1v10_ua = $i2up*1e6
let cp2_dn_1v10_ua = $i2dn*1e6
let cp1_pulse_up_ua = ($q1_up_2 - $q1_up_1)/1e-9*1e6
let cp1_pulse_dn_ua = -($q1_dn_2 - $q1_dn_1)/1e-9*1e6
let cp2_pulse_up_ua = -($q2_up_2 - $q2_up_1)/1e-9*1e6
let cp2_pulse_dn_ua = ($q2_dn_2 - $q2_dn_1)/1e-9*1e6
let cp1_pulse_excess_up_ua = cp1_pulse_up_ua - ip1_up_1v10_ua
let cp1_pulse_excess_dn_ua = cp1_pulse_dn_ua - ip1_dn_1v10_ua
let cp2_pulse_excess_up_ua = cp2_pulse_up_ua - cp2_up_1v10_ua
let cp2_pulse_excess_dn_ua = cp2_pulse_dn_ua - cp2_dn_1v10_ua
print ip1_up_0v80_ua ip1_dn_0v80_ua mismatch_0v80_pct
print ip1_up_1v10_ua ip1_dn_1v10_ua mismatch_1v10_pct
print ip1_up_top_ua ip1_dn_top_ua mismatch_top_pct
print mismatch_worst_pct
print ip1_up_code10_ua ip1_dn_code10_ua ip1_up_code12_ua ip1_dn_code12_ua ip1_up_code63_ua ip1_dn_code63_ua
print leak_up_na leak_dn_na
print q_overlap_0v80_fc q_overlap_1v10_fc q_overlap_top_fc
print dump_error_top_mv
print power_uw
print cp2_up_1v10_ua cp2_dn_1v10_ua
print cp1_pulse_up_ua cp1_pulse_dn_ua cp2_pulse_up_ua cp2_pulse_dn_ua
print cp1_pulse_excess_up_ua cp1_pulse_excess_dn_ua cp2_pulse_excess_up_ua cp2_pulse_excess_dn_ua
.endc
.end
