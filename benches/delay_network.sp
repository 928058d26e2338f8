delay_network testbench
.include corner.spice
.include ../../circuits/delay_network.spice
.include ../../circuits/filter_caps.spice
.include ../../circuits/charge_pump.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* BIAS BLOCK STAND-IN
iib_cp ib_cp vss 10u
iib_dn ib_dn vss 10u

* REFERENCE THROUGH 50 OHM
* Rising edges cross half height at 1.1 ns + k * 20 ns, falling edges 10 ns later.
vref ref_source 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
rref ref_source ref 50

* PFD OUTPUT STAND-IN
* up opens 200 ps after each reference edge and dn 1 ns later, and both reset after
* a 300 ps overlap, so every cycle carries a net up pulse of 1 ns.
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter
vup_drive up_in 0 pulse({vdd} 0 1.25n 100p 100p 1.2n 20n)
vupb_drive upb_in 0 pulse(0 {vdd} 1.25n 100p 100p 1.2n 20n)
vdn_drive dn_in 0 pulse({vdd} 0 2.25n 100p 100p 0.2n 20n)
vdnb_drive dnb_in 0 pulse(0 {vdd} 2.25n 100p 100p 0.2n 20n)
xdrive_up up_in up vdrive vss bench_inverter
xdrive_upb upb_in upb vdrive vss bench_inverter
xdrive_dn dn_in dn vdrive vss bench_inverter
xdrive_dnb dnb_in dnb vdrive vss bench_inverter

* CODES
* ip = 24, alpha = 13
vip0 ip0 0 0
vip1 ip1 0 0
vip2 ip2 0 0
vip3 ip3 0 {vdd}
vip4 ip4 0 {vdd}
vip5 ip5 0 0
valpha0 alpha0 0 {vdd}
valpha1 alpha1 0 0
valpha2 alpha2 0 {vdd}
valpha3 alpha3 0 {vdd}
ven_cp en_cp 0 {vdd}
ven_dn en_dn 0 {vdd}

* LOOP FILTER NODES
* rhold_a and rhold_b are 1 Ohm to hold a and b, or 10 MOhm to leave them free with
* a defined operating point (240 us time constant, far beyond the run).
xcp1 up upb dn dnb cp1_out ib_cp ip0 ip1 ip2 ip3 ip4 ip5 en_cp vdd vss charge_pump
vcp1_meter cp1_out b 0
xdut up upb dn dnb ref a b ib_dn ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 en_dn vdd vss delay_network
xfilter a b vss filter_caps
rhold_a a hold_a 1
rhold_b b hold_b 1
vhold_a hold_a 0 1.1
vhold_b hold_b 0 1.1

.options method=trap
.control
set num_threads=1
op
let supply = v(vdd)
set vsup = $&supply

* CHARGE RATIO WITH A AND B HELD
* The charge into a over two periods (one per branch) is taken with CP2 on and off.
* Each pump also leaves a charge per cycle that does not depend on the pulse width (switch
* injection and feedthrough), so the runs are repeated with the up pulse cut to the 0.3 ns
* overlap with dn (no net pulse). alpha is the ratio of the differences, the one the loop
* sees; the plain ratio of the charges at 1 ns is printed as alpha_charge_ratio.
tran 10p 102n
meas tran q_cp1 integ i(vcp1_meter) from=61n to=101n
meas tran q_a_on integ i(vhold_a) from=61n to=101n
meas tran idd_avg avg i(vdd) from=61n to=101n
let tmp = q_cp1/2
set q1 = $&tmp
let tmp = q_a_on
set qa_on = $&tmp
let tmp = -idd_avg*$vsup*1e6
set power = $&tmp
alter ven_dn dc = 0
tran 10p 102n
meas tran q_a_off integ i(vhold_a) from=61n to=101n
let tmp = q_a_off
set qa_off = $&tmp
alter @vup_drive[pulse] = [ $vsup 0 2.25n 100p 100p 0.2n 20n ]
alter @vupb_drive[pulse] = [ 0 $vsup 2.25n 100p 100p 0.2n 20n ]
tran 10p 102n
meas tran q_a_off0 integ i(vhold_a) from=61n to=101n
let tmp = q_a_off0
set qa_off0 = $&tmp
alter ven_dn dc = $vsup
tran 10p 102n
meas tran q_cp1_0 integ i(vcp1_meter) from=61n to=101n
meas tran q_a_on0 integ i(vhold_a) from=61n to=101n
let tmp = q_cp1_0/2
set q10 = $&tmp
let tmp = q_a_on0
set qa_on0 = $&tmp
alter @vup_drive[pulse] = [ $vsup 0 1.25n 100p 100p 1.2n 20n ]
alter @vupb_drive[pulse] = [ 0 $vsup 1.25n 100p 100p 1.2n 20n ]

* SWITCH CHARGE WITH THE PUMPS OFF
* a and b start 20 mV apart and are left free. The total charge C2*a + C1*b + Cs*(cs1 + cs2)
* is conserved by ideal switches, so its drift per cycle is the net charge that the
* switches leave behind; the a-b offset it settles to is the redistribution.
alter ven_cp dc = 0
alter ven_dn dc = 0
alter rhold_a = 10meg
alter rhold_b = 10meg
alter vhold_a dc = 1.11
alter vhold_b dc = 1.09
tran 10p 402n
let charge = 20e-12*v(a) + 4e-12*v(b) + 3e-12*(v(xdut.cs1) + v(xdut.cs2))
meas tran charge_early find charge at=160.5n
meas tran charge_late find charge at=400.5n
meas tran a_late find v(a) at=400.5n
meas tran b_late find v(b) at=400.5n
meas tran b_before_odd find v(b) at=370.5n
meas tran b_before_even find v(b) at=390.5n
let tmp = (charge_late - charge_early)/12
set drift = $&tmp
let tmp = a_late - b_late
set offset = $&tmp
let tmp = b_before_odd - b_before_even
set branch = $&tmp

* LOOP FILTER RESPONSE TO A NET UP PULSE EACH CYCLE
alter ven_cp dc = $vsup
alter ven_dn dc = $vsup
alter vhold_a dc = 1.1
alter vhold_b dc = 1.1
tran 10p 502n
* a and b start equal, so the first pulse (1.3 ns) and the first swap (12.1 ns) give the
* response to a lone pulse: b keeps C1/(C1+Cs) of its step plus Cs/(C1+Cs) of the step of a.
meas tran va_c0 find v(a) at=0.6n
meas tran vb_c0 find v(b) at=0.6n
meas tran va_first_pump find v(a) at=11n
meas tran vb_first_pump find v(b) at=11n
meas tran va_c1 find v(a) at=20.6n
meas tran vb_c1 find v(b) at=20.6n
meas tran va_c2 find v(a) at=40.6n
meas tran vb_c2 find v(b) at=40.6n
meas tran va_c3 find v(a) at=60.6n
meas tran vb_c3 find v(b) at=60.6n
meas tran va_c4 find v(a) at=80.6n
meas tran vb_c4 find v(b) at=80.6n
meas tran va_c12 find v(a) at=240.6n
meas tran vb_c12 find v(b) at=240.6n
meas tran va_c24 find v(a) at=480.6n
meas tran vb_c24 find v(b) at=480.6n
meas tran vb_pump_before find v(b) at=400.6n
meas tran va_pump_before find v(a) at=400.6n
* After the pump, just before the swap (p1 falls at 411.6 ns), and after the swap, just
* before the next pump. By cycle 20 b sits some mV above a before the pump (the steady
* offset of a ramp), so the swap step is compared with the sharing of the actual a - b.
meas tran vb_pump_after find v(b) at=411n
meas tran va_pump_after find v(a) at=411n
meas tran vb_swap_after find v(b) at=420.6n
meas tran va_swap_after find v(a) at=420.6n

* Non-overlap: from the end of one phase to the start of the other, on both gates of the pair,
* taken at the swaps near 391 ns and 411 ns whichever phase leads
meas tran p1_fall when v(xdut.p1)=0.9 fall=1 td=390n
meas tran p1b_rise when v(xdut.p1b)=0.9 rise=1 td=390n
meas tran p2_rise when v(xdut.p2)=0.9 rise=1 td=390n
meas tran p2b_fall when v(xdut.p2b)=0.9 fall=1 td=390n
meas tran p2_fall when v(xdut.p2)=0.9 fall=1 td=390n
meas tran p2b_rise when v(xdut.p2b)=0.9 rise=1 td=390n
meas tran p1_rise when v(xdut.p1)=0.9 rise=1 td=390n
meas tran p1b_fall when v(xdut.p1b)=0.9 fall=1 td=390n
meas tran ref_fall when v(ref)=0.9 fall=1 td=390n

* FIGURES
let va_c1 = va_c1
let vb_c1 = vb_c1
let va_c2 = va_c2
let vb_c2 = vb_c2
let va_c3 = va_c3
let vb_c3 = vb_c3
let va_c4 = va_c4
let vb_c4 = vb_c4
let va_c12 = va_c12
let vb_c12 = vb_c12
let va_c24 = va_c24
let vb_c24 = vb_c24
let b_step_pump_mv = (vb_pump_after - vb_pump_before)*1e3
let a_step_pump_mv = (va_pump_after - va_pump_before)*1e3
let b_step_swap_mv = (vb_swap_after - vb_pump_after)*1e3
let a_step_swap_mv = (va_swap_after - va_pump_after)*1e3
let ab_before_swap_mv = (vb_pump_after - va_pump_after)*1e3
let share_b = -b_step_swap_mv/ab_before_swap_mv
let share_a = a_step_swap_mv/ab_before_swap_mv
let share_b_ideal = 3.001/(4.000 + 3.001)
let share_a_ideal = 3.001/(19.998 + 3.001)
let b_step_lone_pump_mv = (vb_first_pump - vb_c0)*1e3
let a_step_lone_pump_mv = (va_first_pump - va_c0)*1e3
let b_step_lone_kept_mv = (vb_c1 - vb_c0)*1e3
let a_step_lone_kept_mv = (va_c1 - va_c0)*1e3
let b_step_lone_ideal_mv = b_step_lone_pump_mv - share_b_ideal*(b_step_lone_pump_mv - a_step_lone_pump_mv)
let cycle_rise_b_mv = (vb_c24 - vb_c12)/12*1e3
let cycle_rise_a_mv = (va_c24 - va_c12)/12*1e3
let q_cp1_fc = $q1*1e15
let q_cp2_fc = ($qa_on - $qa_off)/2*1e15
let q_cp1_zero_fc = $q10*1e15
let q_cp2_zero_fc = ($qa_on0 - $qa_off0)/2*1e15
let alpha_charge_ratio = -q_cp2_fc/q_cp1_fc
let alpha_measured = -(q_cp2_fc - q_cp2_zero_fc)/(q_cp1_fc - q_cp1_zero_fc)
let alpha_error_pct = (alpha_measured/(13/16) - 1)*100
let static_offset_ps = -(q_cp1_zero_fc + q_cp2_zero_fc)/(q_cp1_fc - q_cp1_zero_fc + q_cp2_fc - q_cp2_zero_fc)*1000
let cycle_rise_expected_mv = (q_cp1_fc + q_cp2_fc)*1e-15/30e-12*1e3
let switch_charge_drift_fc = $drift*1e15
let switch_offset_mv = $offset*1e3
let switch_branch_mv = $branch*1e3
let nonoverlap_1to2_ps = min(p2_rise - p1_fall, p2b_fall - p1b_rise)*1e12
let nonoverlap_2to1_ps = min(p1_rise - p2_fall, p1b_fall - p2b_rise)*1e12
let swap_delay_ps = (min(p1_rise, p2_rise) - ref_fall)*1e12
let power_uw = $power
print va_c1 vb_c1 va_c2 vb_c2 va_c3 vb_c3 va_c4 vb_c4 va_c12 vb_c12 va_c24 vb_c24
print b_step_pump_mv a_step_pump_mv b_step_swap_mv a_step_swap_mv
print ab_before_swap_mv share_b share_b_ideal share_a share_a_ideal
print b_step_lone_pump_mv a_step_lone_pump_mv b_step_lone_kept_mv a_step_lone_kept_mv b_step_lone_ideal_mv
print cycle_rise_a_mv cycle_rise_b_mv cycle_rise_expected_mv
print q_cp1_fc q_cp2_fc q_cp1_zero_fc q_cp2_zero_fc
print alpha_charge_ratio alpha_measured alpha_error_pct static_offset_ps
print switch_charge_drift_fc switch_offset_mv switch_branch_mv
print nonoverlap_1to2_ps nonoverlap_2to1_ps swap_delay_ps
print power_uw
.endc
.end
