delay_network testbench
.include circuits/bias.spice
.include circuits/pfd.spice
.include circuits/charge_pump.spice
.include circuits/delay_network.spice
.include circuits/filter_caps.spice

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* The LDO's bias line ends in a diode of the same size as the regulator's input mirror.
xbias vss ib_cp ib_dn ib_ldo vdd vss bias
xldo_load ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE AND DIVIDER THROUGH 50 OHM
* Reference edges cross half height at 1.1 ns + k * 20 ns. The divider edge follows it by
* the offset, so the offset is the net up pulse that each comparison carries.
.param offset=1n
vref ref_source 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
rref ref_source ref 50
vdiv div_source 0 pulse(0 {vdd} {1n+offset} 200p 200p 9.8n 20n)
rdiv div_source div 50
cdiv div vss 10f $ wire estimate

* LOGIC INPUTS
* Standard-cell outputs, modelled as 1 kOhm
vforce force_source 0 0
rforce force_source force_up 1k
ven_cp en_cp_source 0 {vdd}
ren_cp en_cp_source en_cp 1k
ven_dn en_dn_source 0 {vdd}
ren_dn en_dn_source en_dn 1k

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

* DETECTOR AND PUMPS
* Wired as in pll_core, with CP1 through a meter into b.
xpfd ref div force_up up upb dn dnb dn_late vdd vss pfd
cdn_late dn_late vss 5f $ logic input and wire
xcp1 up upb dn dnb cp1_out ib_cp ip0 ip1 ip2 ip3 ip4 ip5 vdd vdd vdd vdd vdd en_cp vdd vss charge_pump
vcp1_meter cp1_out b 0
xcp2 dn dnb up upb a ib_dn ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 vss en_dn vdd vss charge_pump
xdut ref a b vdd vss delay_network
cw_up up vss 12f
cw_upb upb vss 12f
cw_dn dn vss 12f
cw_dnb dnb vss 12f

* FILTER NODES
* rhold_a and rhold_b are 1 Ohm to hold a and b, or 10 MOhm to leave them free with a
* defined operating point (240 us time constant, far beyond the run).
xfilter a b vss filter_caps
cw_b b vss 15f $ wire estimate
rhold_a a hold_a 1
rhold_b b hold_b 1
vhold_a hold_a 0 1.1
vhold_b hold_b 0 1.1

* CAPACITOR PROBE
* A second set of filter capacitors on its own sources gives C1 and C2 as the kit sizes them.
xprobe probe_a probe_b vss filter_caps
vprobe_a probe_a 0 0
vprobe_b probe_b 0 0

* DETECTOR START
* The operating point can settle with the reference latch half set, which loses the first
* reference edge and leaves the detector a period out, so the latches start idle.
.ic v(xpfd.g3)=0 v(xpfd.g6)=0 v(xpfd.u)={vdd} v(xpfd.d)={vdd}

.options method=trap
.control
set num_threads=1
op
let supply = v(vdd)
set vsup = $&supply
let tmp = supply/2
set half = $&tmp

* CAPACITANCE AT THE CORNER
* The sum over a and b, with both sampling capacitors attached, includes every junction
* and wire on the two nodes. It turns charge per cycle into the free-running rise.
* The pumps are disabled for the reading. Their outputs are off between pulses in
* operation, but the operating point can settle with up asserted (at ss), and CP1's
* source and matching loop then take about 1.7 pF off b. Exactly one phase must be high,
* so that each sampling capacitor sits on a or b.
alter ven_cp dc = 0
alter ven_dn dc = 0
op
let mid = $vsup/2
let phases_high = (v(xdut.p1) gt mid) + (v(xdut.p2) gt mid)
if phases_high ne 1
  let p1_v = v(xdut.p1)
  let p2_v = v(xdut.p2)
  echo "Error: the capacitance operating point has p1 at $&p1_v and p2 at $&p2_v V"
  quit
end
alter @vhold_a[acmag] = 1
alter @vhold_b[acmag] = 1
alter @vprobe_a[acmag] = 1
alter @vprobe_b[acmag] = 1
ac lin 1 100k 100k
let omega = 2*pi*100e3
let c_total = -imag(i(vhold_a) + i(vhold_b))/omega
let c2_probe = -imag(i(vprobe_a))/omega
let c1_probe = -imag(i(vprobe_b))/omega
set c_total = "$&c_total"
set c1_kit = "$&c1_probe"
set c2_kit = "$&c2_probe"
let tmp = @c.xdut.xcs1_0.c1[capacitance] + @c.xdut.xcs1_1.c1[capacitance]
set cs1_kit = "$&tmp"
let tmp = @c.xdut.xcs2_0.c1[capacitance] + @c.xdut.xcs2_1.c1[capacitance]
set cs2_kit = "$&tmp"
alter @vhold_a[acmag] = 0
alter @vhold_b[acmag] = 0
alter ven_cp dc = $vsup
alter ven_dn dc = $vsup
destroy all

* HELD CHARGE
* Charges are taken over two periods (one per branch), from 41 to 81 ns. q1 is CP1's
* charge into b, qa and qb what the holding sources take from a and b. The pump currents
* come from the difference between 1 and 2 ns net pulses, which removes the fixed charge
* and stays clear of the reset pulse, where a pulse does not reach its full current.
tran 10p 82n
meas tran q1_1 integ i(vcp1_meter) from=41n to=81n
meas tran qa_1 integ i(vhold_a) from=41n to=81n
meas tran qb_1 integ i(vhold_b) from=41n to=81n
meas tran up_net trig v(up) val=$half rise=3 targ v(up) val=$half fall=3
meas tran dn_net trig v(dn) val=$half rise=3 targ v(dn) val=$half fall=3
meas tran idd_avg avg i(vdd) from=41n to=81n
set q1_1 = "$&q1_1"
set qa_1 = "$&qa_1"
set qb_1 = "$&qb_1"
set up_net = "$&up_net"
set dn_net = "$&dn_net"
let tmp = -idd_avg*$vsup
set power = "$&tmp"
destroy all

alterparam offset = 2n
reset
tran 10p 82n
meas tran q1_2 integ i(vcp1_meter) from=41n to=81n
meas tran qa_2 integ i(vhold_a) from=41n to=81n
set q1_2 = "$&q1_2"
set qa_2 = "$&qa_2"
destroy all

alterparam offset = 0
reset
tran 10p 82n
meas tran q1_0 integ i(vcp1_meter) from=41n to=81n
meas tran qa_0 integ i(vhold_a) from=41n to=81n
meas tran qb_0 integ i(vhold_b) from=41n to=81n
meas tran up_zero trig v(up) val=$half rise=3 targ v(up) val=$half fall=3
meas tran dn_zero trig v(dn) val=$half rise=3 targ v(dn) val=$half fall=3
set q1_0 = "$&q1_0"
set qa_0 = "$&qa_0"
set qb_0 = "$&qb_0"
set up_zero = "$&up_zero"
set dn_zero = "$&dn_zero"
destroy all

* The static offset lies within 0.1 ns of zero, so the slope there comes from a 0.1 ns step.
alterparam offset = 0.1n
reset
tran 10p 82n
meas tran qa_step integ i(vhold_a) from=41n to=81n
meas tran qb_step integ i(vhold_b) from=41n to=81n
set qa_step = "$&qa_step"
set qb_step = "$&qb_step"
destroy all

* SWITCH CHARGE, HELD, PUMPS OFF
* Each period holds one swap, so the charge into a and b over each one belongs to one
* direction of the swap. p1 during the pump time of the first period names it. The charge
* into a over both periods is also what is taken out of every CP2 figure.
alterparam offset = 0
reset
alter ven_cp dc = 0
alter ven_dn dc = 0
tran 10p 82n
meas tran p1_first find v(xdut.p1) at=42n
meas tran qa_sw_first integ i(vhold_a) from=41n to=61n
meas tran qb_sw_first integ i(vhold_b) from=41n to=61n
meas tran qa_sw_second integ i(vhold_a) from=61n to=81n
meas tran qb_sw_second integ i(vhold_b) from=61n to=81n
set p1_first = "$&p1_first"
set qa_sw_first = "$&qa_sw_first"
set qb_sw_first = "$&qb_sw_first"
set qa_sw_second = "$&qa_sw_second"
set qb_sw_second = "$&qb_sw_second"
destroy all

* ALPHA 12 AND 14
alterparam offset = 1n
reset
alter valpha0 dc = 0
tran 10p 82n
meas tran q1_12_1 integ i(vcp1_meter) from=41n to=81n
meas tran qa_12_1 integ i(vhold_a) from=41n to=81n
set q1_12_1 = "$&q1_12_1"
set qa_12_1 = "$&qa_12_1"
destroy all
alter valpha0 dc = 0
alter valpha1 dc = $vsup
tran 10p 82n
meas tran q1_14_1 integ i(vcp1_meter) from=41n to=81n
meas tran qa_14_1 integ i(vhold_a) from=41n to=81n
set q1_14_1 = "$&q1_14_1"
set qa_14_1 = "$&qa_14_1"
destroy all
alterparam offset = 2n
reset
alter valpha0 dc = 0
alter valpha1 dc = $vsup
tran 10p 82n
meas tran q1_14_2 integ i(vcp1_meter) from=41n to=81n
meas tran qa_14_2 integ i(vhold_a) from=41n to=81n
set q1_14_2 = "$&q1_14_2"
set qa_14_2 = "$&qa_14_2"
destroy all
alter valpha0 dc = 0
alter valpha1 dc = 0
tran 10p 82n
meas tran q1_12_2 integ i(vcp1_meter) from=41n to=81n
meas tran qa_12_2 integ i(vhold_a) from=41n to=81n
set q1_12_2 = "$&q1_12_2"
set qa_12_2 = "$&qa_12_2"
destroy all

* FORCE UP WITH ALPHA 0
* The gain trim pumps CP1 alone by holding force_up with alpha = 0, so CP2 must give
* nothing. The charge into a is compared with CP2 off and with alpha = 13.
alterparam offset = 0
reset
alter ven_dn dc = 0
alter vforce dc = $vsup
tran 10p 62n
meas tran q1_force integ i(vcp1_meter) from=21n to=61n
meas tran qa_force_off integ i(vhold_a) from=21n to=61n
set q1_force = "$&q1_force"
set qa_force_off = "$&qa_force_off"
destroy all
alter ven_dn dc = $vsup
tran 10p 62n
meas tran qa_force_13 integ i(vhold_a) from=21n to=61n
set qa_force_13 = "$&qa_force_13"
destroy all
alter valpha0 dc = 0
alter valpha2 dc = 0
alter valpha3 dc = 0
tran 10p 62n
meas tran qa_force_0 integ i(vhold_a) from=21n to=61n
set qa_force_0 = "$&qa_force_0"
destroy all

* SWITCH CHARGE, FREE, PUMPS OFF
* a and b start 20 mV apart and are left free. Ideal switches conserve
* C2*a + C1*b + Cs*(cs1 + cs2), so its drift per cycle is the charge that the switches
* leave behind, and the a - b offset that remains is the redistribution.
reset
alter ven_cp dc = 0
alter ven_dn dc = 0
alter rhold_a = 10meg
alter rhold_b = 10meg
alter vhold_a dc = 1.11
alter vhold_b dc = 1.09
tran 10p 202n
let charge = $c2_kit*v(a) + $c1_kit*v(b) + $cs1_kit*v(xdut.cs1) + $cs2_kit*v(xdut.cs2)
meas tran charge_early find charge at=80.5n
meas tran charge_late find charge at=200.5n
meas tran a_late find v(a) at=200.5n
meas tran b_late find v(b) at=200.5n
meas tran b_before_odd find v(b) at=180.5n
meas tran b_before_even find v(b) at=200.5n
let tmp = (charge_late - charge_early)/6
set drift = "$&tmp"
let tmp = a_late - b_late
set redistribution = "$&tmp"
let tmp = b_before_odd - b_before_even
set branch = "$&tmp"
destroy all

* FREE-RUNNING RISE
* A net up pulse each cycle with a and b free. From cycle 8 on, a and b rise by the same
* step each cycle, which must equal the held charge per cycle over the total capacitance.
alterparam offset = 1n
reset
alter rhold_a = 10meg
alter rhold_b = 10meg
tran 10p 422n
meas tran va_c0 find v(a) at=0.6n
meas tran vb_c0 find v(b) at=0.6n
meas tran va_first_pump find v(a) at=11n
meas tran vb_first_pump find v(b) at=11n
meas tran va_c1 find v(a) at=20.6n
meas tran vb_c1 find v(b) at=20.6n
meas tran va_c8 find v(a) at=160.6n
meas tran vb_c8 find v(b) at=160.6n
meas tran va_c20 find v(a) at=400.6n
meas tran vb_c20 find v(b) at=400.6n
* After the pump, just before the swap at 411.1 ns, and after the swap, just before the
* next pump. b sits some mV above a before the pump (the steady offset of a ramp), so the
* swap step is compared with the sharing of the actual a - b.
meas tran vb_pump_after find v(b) at=410.6n
meas tran va_pump_after find v(a) at=410.6n
meas tran vb_swap_after find v(b) at=420.6n
meas tran va_swap_after find v(a) at=420.6n
* Non-overlap: from the end of one phase to the start of the other, on both gates of the
* pair, at the swaps near 391 and 411 ns whichever phase leads
meas tran p1_fall when v(xdut.p1)=$half fall=1 td=390n
meas tran p1b_rise when v(xdut.p1b)=$half rise=1 td=390n
meas tran p2_rise when v(xdut.p2)=$half rise=1 td=390n
meas tran p2b_fall when v(xdut.p2b)=$half fall=1 td=390n
meas tran p2_fall when v(xdut.p2)=$half fall=1 td=390n
meas tran p2b_rise when v(xdut.p2b)=$half rise=1 td=390n
meas tran p1_rise when v(xdut.p1)=$half rise=1 td=390n
meas tran p1b_fall when v(xdut.p1b)=$half fall=1 td=390n
meas tran ref_fall when v(ref)=$half fall=1 td=390n

* FIGURES
let c1_pf = $c1_kit*1e12
let c2_pf = $c2_kit*1e12
let cs1_pf = $cs1_kit*1e12
let cs2_pf = $cs2_kit*1e12
let c_total_pf = $c_total*1e12
let up_pulse_net_ps = $up_net*1e12
let dn_pulse_net_ps = $dn_net*1e12
let up_pulse_zero_ps = $up_zero*1e12
let dn_pulse_zero_ps = $dn_zero*1e12

let q_cp1_fc = $q1_1/2*1e15
let q_cp2_fc = ($qa_1 - $qa_sw_first - $qa_sw_second)/2*1e15
let q_cp1_zero_fc = $q1_0/2*1e15
let q_cp2_zero_fc = ($qa_0 - $qa_sw_first - $qa_sw_second)/2*1e15
let q_fixed_net_fc = q_cp1_zero_fc + q_cp2_zero_fc
let q_held_fc = ($qa_1 + $qb_1)/2*1e15
let q_held_zero_fc = ($qa_0 + $qb_0)/2*1e15
let q_held_step_fc = ($qa_step + $qb_step)/2*1e15
let q_switch_zero_fc = q_held_zero_fc - q_fixed_net_fc
let static_offset_ps = -q_held_zero_fc/(q_held_step_fc - q_held_zero_fc)*100

let ip1_pulse_ua = ($q1_2 - $q1_1)/2/1e-9*1e6
let ip2_pulse_ua = -($qa_2 - $qa_1)/2/1e-9*1e6
let alpha_measured_13 = -($qa_2 - $qa_1)/($q1_2 - $q1_1)
let alpha_measured_12 = -($qa_12_2 - $qa_12_1)/($q1_12_2 - $q1_12_1)
let alpha_measured_14 = -($qa_14_2 - $qa_14_1)/($q1_14_2 - $q1_14_1)
let alpha_error_12_pct = (alpha_measured_12/(12/16) - 1)*100
let alpha_error_13_pct = (alpha_measured_13/(13/16) - 1)*100
let alpha_error_14_pct = (alpha_measured_14/(14/16) - 1)*100
let alpha_measured = alpha_measured_13
let alpha_error_pct = max(abs(alpha_error_12_pct), abs(alpha_error_13_pct))
let alpha_error_pct = max(alpha_error_pct, abs(alpha_error_14_pct))
let alpha_from_zero_13 = -(q_cp2_fc - q_cp2_zero_fc)/(q_cp1_fc - q_cp1_zero_fc)

let q_cp1_force_fc = $q1_force/2*1e15
let q_cp2_force_13_fc = ($qa_force_13 - $qa_force_off)/2*1e15
let q_cp2_force_0_fc = ($qa_force_0 - $qa_force_off)/2*1e15
let alpha0_ratio_pct = q_cp2_force_0_fc/q_cp2_force_13_fc*100

* The first held period with p1 high is the one in which Cs1 sits on a.
if $p1_first > $half
  set qa_p1 = $qa_sw_first
  set qb_p1 = $qb_sw_first
  set qa_p2 = $qa_sw_second
  set qb_p2 = $qb_sw_second
else
  set qa_p1 = $qa_sw_second
  set qb_p1 = $qb_sw_second
  set qa_p2 = $qa_sw_first
  set qb_p2 = $qb_sw_first
end
let switch_q_a_phase1_fc = $qa_p1*1e15
let switch_q_b_phase1_fc = $qb_p1*1e15
let switch_q_a_phase2_fc = $qa_p2*1e15
let switch_q_b_phase2_fc = $qb_p2*1e15
let switch_charge_drift_fc = $drift*1e15
let switch_offset_mv = $redistribution*1e3
let switch_branch_mv = $branch*1e3

let cycle_rise_a_mv = (va_c20 - va_c8)/12*1e3
let cycle_rise_b_mv = (vb_c20 - vb_c8)/12*1e3
let cycle_rise_expected_mv = q_held_fc*1e-15/$c_total*1e3
let rise_error_a_pct = (cycle_rise_a_mv/cycle_rise_expected_mv - 1)*100
let rise_error_b_pct = (cycle_rise_b_mv/cycle_rise_expected_mv - 1)*100
let rise_error_pct = max(abs(rise_error_a_pct), abs(rise_error_b_pct))

let b_step_swap_mv = (vb_swap_after - vb_pump_after)*1e3
let a_step_swap_mv = (va_swap_after - va_pump_after)*1e3
let ab_before_swap_mv = (vb_pump_after - va_pump_after)*1e3
let share_b = -b_step_swap_mv/ab_before_swap_mv
let share_a = a_step_swap_mv/ab_before_swap_mv
let share_b_kit = $cs1_kit/($c1_kit + $cs1_kit)
let share_a_kit = $cs1_kit/($c2_kit + $cs1_kit)
let b_step_lone_pump_mv = (vb_first_pump - vb_c0)*1e3
let a_step_lone_pump_mv = (va_first_pump - va_c0)*1e3
let b_step_lone_kept_mv = (vb_c1 - vb_c0)*1e3
let a_step_lone_kept_mv = (va_c1 - va_c0)*1e3

let nonoverlap_1to2_ps = min(p2_rise - p1_fall, p2b_fall - p1b_rise)*1e12
let nonoverlap_2to1_ps = min(p1_rise - p2_fall, p1b_fall - p2b_rise)*1e12
let swap_delay_ps = (min(p1_rise, p2_rise) - ref_fall)*1e12
let power_uw = $power*1e6

* AGREEMENT OF THE HELD AND FREE-RUNNING CHARGE
* A disagreement means that a held figure does not describe the loop, so the run is
* voided and no figure is printed.
if rise_error_pct > 3
  echo "Error: the free-running rise is $&cycle_rise_a_mv (a) and $&cycle_rise_b_mv (b) mV a cycle against $&cycle_rise_expected_mv mV from the held charge"
  quit
end

print c1_pf c2_pf cs1_pf cs2_pf c_total_pf
print up_pulse_net_ps dn_pulse_net_ps up_pulse_zero_ps dn_pulse_zero_ps
print q_cp1_fc q_cp2_fc q_cp1_zero_fc q_cp2_zero_fc q_fixed_net_fc
print q_held_fc q_held_zero_fc q_held_step_fc q_switch_zero_fc static_offset_ps
print ip1_pulse_ua ip2_pulse_ua alpha_measured alpha_error_pct alpha_from_zero_13
print alpha_measured_12 alpha_measured_13 alpha_measured_14
print alpha_error_12_pct alpha_error_13_pct alpha_error_14_pct
print q_cp1_force_fc q_cp2_force_13_fc q_cp2_force_0_fc alpha0_ratio_pct
print switch_q_a_phase1_fc switch_q_b_phase1_fc switch_q_a_phase2_fc switch_q_b_phase2_fc
print switch_charge_drift_fc switch_offset_mv switch_branch_mv
print cycle_rise_a_mv cycle_rise_b_mv cycle_rise_expected_mv rise_error_a_pct rise_error_b_pct rise_error_pct
print ab_before_swap_mv b_step_swap_mv a_step_swap_mv share_b share_b_kit share_a share_a_kit
print b_step_lone_pump_mv a_step_lone_pump_mv b_step_lone_kept_mv a_step_lone_kept_mv
print nonoverlap_1to2_ps nonoverlap_2to1_ps swap_delay_ps
print power_uw
.endc
.end
