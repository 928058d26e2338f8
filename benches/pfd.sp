pfd testbench
.include circuits/pfd.spice

vdd vdd 0 {vdd}

* ONE CASE
* The reference comes through 50 ohm with 200 ps edges. div is driven by a
* small inverter from an inverted pulse, so it rises at 5 ns + offset.
* force_up is asserted from 150 to 190 ns.
.subckt pfdcase up upb dn dnb vcase offset=0
vsup vcase 0 {vdd}
vdrive vdrive 0 {vdd}
vref rs 0 pulse(0 {vdd} 4.9n 200p 200p 9.8n 20n)
rref rs ref 50
cref ref 0 2f
vdiv ds 0 pulse({vdd} 0 {4.95n+offset} 100p 100p 9.9n 20n)
xdn div ds 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdp div ds vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
cdiv div 0 5f
vforce force 0 pwl(0 0 150n 0 150.2n {vdd} 190n {vdd} 190.2n 0)
xpfd ref div force up upb dn dnb dn_late vcase 0 pfd
cdn_late dn_late 0 5f
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f
.ends pfdcase

* DN TIME-OUT CASES
* stop: the reference gives three edges, stops for 100 ns and returns at 145 ns, so the
* divider edge at 65 ns holds DN until then.
* pulse: the reference runs at 25 MHz and every divider edge leads it by 20 ns.
* slip: the divider leads by 19 ns of each 20 ns period, so DN is low only for the
* reset and 1 ns between pulses.
.subckt pfdlate rs dn dn_late vcase period=20n
vsup vcase 0 {vdd}
vdrive vdrive 0 {vdd}
rref rs ref 50
cref ref 0 2f
vdiv ds 0 pulse({vdd} 0 4.95n 100p 100p {period/2-100p} {period})
xdn div ds 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdp div ds vdrive vdrive sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
cdiv div 0 5f
xpfd ref div 0 up upb dn dnb dn_late vcase 0 pfd
cup up 0 30f
cupb upb 0 30f
cdn dn 0 30f
cdnb dnb 0 30f
cdn_late dn_late 0 5f
.ends pfdlate

vref_stop rs5 0 pwl(0 0 4.9n 0 5.1n {vdd} 14.9n {vdd} 15.1n 0 24.9n 0 25.1n {vdd} 34.9n {vdd}
+ 35.1n 0 44.9n 0 45.1n {vdd} 54.9n {vdd} 55.1n 0 144.9n 0 145.1n {vdd} 154.9n {vdd} 155.1n 0
+ 164.9n 0 165.1n {vdd} 174.9n {vdd} 175.1n 0 184.9n 0 185.1n {vdd} 194.9n {vdd} 195.1n 0)
xstop rs5 dn5 late5 vc5 pfdlate
vref_pulse rs6 0 pulse(0 {vdd} 24.9n 200p 200p 19.8n 40n)
xpulse rs6 dn6 late6 vc6 pfdlate period=40n
vref_slip rs7 0 pulse(0 {vdd} 23.9n 200p 200p 9.8n 20n)
xslip rs7 dn7 late7 vc7 pfdlate

* OFFSET CASES
xm2 up0 upb0 dn0 dnb0 vc0 pfdcase offset=-2n
xm05 up1 upb1 dn1 dnb1 vc1 pfdcase offset=-0.5n
xz up2 upb2 dn2 dnb2 vc2 pfdcase offset=0
xp05 up3 upb3 dn3 dnb3 vc3 pfdcase offset=0.5n
xp2 up4 upb4 dn4 dnb4 vc4 pfdcase offset=2n

.options method=trap

.control
set num_threads=1
op
let start_up = v(up2)
let start_dn = v(dn2)
echo "start_up_v = $&start_up"
echo "start_dn_v = $&start_dn"
tran 10p 200n
meas tran vs avg v(vc2) from=0 to=10n
let h = vs/2
let lo = vs*0.1
let hi = vs*0.9

* pulse widths in the fourth cycle
meas tran upw_m2 trig v(up0) val=$&h rise=4 targ v(up0) val=$&h fall=4
meas tran dnw_m2 trig v(dn0) val=$&h rise=4 targ v(dn0) val=$&h fall=4
meas tran upw_m05 trig v(up1) val=$&h rise=4 targ v(up1) val=$&h fall=4
meas tran dnw_m05 trig v(dn1) val=$&h rise=4 targ v(dn1) val=$&h fall=4
meas tran upw_0 trig v(up2) val=$&h rise=4 targ v(up2) val=$&h fall=4
meas tran dnw_0 trig v(dn2) val=$&h rise=4 targ v(dn2) val=$&h fall=4
meas tran upw_p05 trig v(up3) val=$&h rise=4 targ v(up3) val=$&h fall=4
meas tran dnw_p05 trig v(dn3) val=$&h rise=4 targ v(dn3) val=$&h fall=4
meas tran upw_p2 trig v(up4) val=$&h rise=4 targ v(up4) val=$&h fall=4
meas tran dnw_p2 trig v(dn4) val=$&h rise=4 targ v(dn4) val=$&h fall=4

* pin offset and the error it leaves at the outputs
meas tran pin_0 trig v(xz.ref) val=$&h rise=4 targ v(xz.div) val=$&h rise=4
let offset_ps = ((upw_0 - dnw_0) - pin_0)*1e12

* complementary skew, up edge minus complement edge
meas tran up_on trig v(upb2) val=$&h fall=4 targ v(up2) val=$&h rise=4
meas tran up_off trig v(upb2) val=$&h rise=4 targ v(up2) val=$&h fall=4
meas tran dn_on trig v(dnb2) val=$&h fall=4 targ v(dn2) val=$&h rise=4
meas tran dn_off trig v(dnb2) val=$&h rise=4 targ v(dn2) val=$&h fall=4
meas tran up_on2 trig v(upb4) val=$&h fall=4 targ v(up4) val=$&h rise=4
meas tran up_off2 trig v(upb4) val=$&h rise=4 targ v(up4) val=$&h fall=4
meas tran dn_on2 trig v(dnb4) val=$&h fall=4 targ v(dn4) val=$&h rise=4
meas tran dn_off2 trig v(dnb4) val=$&h rise=4 targ v(dn4) val=$&h fall=4
let skew = vector(8)
let skew[0] = up_on
let skew[1] = up_off
let skew[2] = dn_on
let skew[3] = dn_off
let skew[4] = up_on2
let skew[5] = up_off2
let skew[6] = dn_on2
let skew[7] = dn_off2
let skew_ps = vecmax(abs(skew))*1e12

* crossing levels of the pairs, as a fraction of the supply
meas tran upx_on find v(up4) when v(up4)=v(upb4) cross=7
meas tran upx_off find v(up4) when v(up4)=v(upb4) cross=8
meas tran dnx_on find v(dn2) when v(dn2)=v(dnb2) cross=7
meas tran dnx_off find v(dn2) when v(dn2)=v(dnb2) cross=8

* edges 10 to 90 percent
meas tran up_rise trig v(up4) val=$&lo rise=4 targ v(up4) val=$&hi rise=4
meas tran up_fall trig v(up4) val=$&hi fall=4 targ v(up4) val=$&lo fall=4
meas tran upb_fall trig v(upb4) val=$&hi fall=4 targ v(upb4) val=$&lo fall=4
meas tran dn_rise trig v(dn0) val=$&lo rise=4 targ v(dn0) val=$&hi rise=4
meas tran dnb_rise trig v(dnb0) val=$&lo rise=4 targ v(dnb0) val=$&hi rise=4
let edge = vector(5)
let edge[0] = up_rise
let edge[1] = up_fall
let edge[2] = upb_fall
let edge[3] = dn_rise
let edge[4] = dnb_rise
let edge_max_ps = vecmax(edge)*1e12

* force_up held from 150 to 190 ns
meas tran force_up_min min v(up0) from=155n to=190n
meas tran force_upb_max max v(upb0) from=155n to=190n
meas tran force_dn_max max v(dn0) from=155n to=190n
meas tran force_dnb_min min v(dnb0) from=155n to=190n
meas tran release_up_max max v(up0) from=195n to=200n

* DN time-out
meas tran dn_hold when v(dn5)=$&h rise=4
meas tran late_rise when v(late5)=$&h rise=1
meas tran dn_release when v(dn5)=$&h fall=4
meas tran late_fall when v(late5)=$&h fall=1
meas tran dn_pulse20 trig v(dn6) val=$&h rise=2 targ v(dn6) val=$&h fall=2
meas tran late_pulse20_max max v(late6) from=0 to=200n
meas tran dn_slip trig v(dn7) val=$&h rise=4 targ v(dn7) val=$&h fall=4
meas tran late_slip_max max v(late7) from=0 to=200n
* An early or spurious rise is left to the printed figures, so that it fails a row and
* does not void the run.
if late_rise > 145e-9
  echo "Error: dn_late did not rise while the reference was stopped"
end

* supply power of the zero-offset case over four cycles
let supply = -i(v.xz.vsup)*v(vc2)
meas tran power avg supply from=64.9n to=144.9n

let upw_m2_ps = upw_m2*1e12
let dnw_m2_ps = dnw_m2*1e12
let upw_m05_ps = upw_m05*1e12
let dnw_m05_ps = dnw_m05*1e12
let upw_0_ps = upw_0*1e12
let dnw_0_ps = dnw_0*1e12
let upw_p05_ps = upw_p05*1e12
let dnw_p05_ps = dnw_p05*1e12
let upw_p2_ps = upw_p2*1e12
let dnw_p2_ps = dnw_p2*1e12
let pulses = vector(2)
let pulses[0] = upw_0
let pulses[1] = dnw_0
let min_pulse_ps = vecmin(pulses)*1e12
let pin_offset_ps = pin_0*1e12
let cross = vector(4)
let cross[0] = upx_on
let cross[1] = upx_off
let cross[2] = dnx_on
let cross[3] = dnx_off
let cross_min = vecmin(cross)/vs
let cross_max = vecmax(cross)/vs
let power_uw = power*1e6
echo "upw_m2_ps = $&upw_m2_ps"
echo "dnw_m2_ps = $&dnw_m2_ps"
echo "upw_m05_ps = $&upw_m05_ps"
echo "dnw_m05_ps = $&dnw_m05_ps"
echo "upw_0_ps = $&upw_0_ps"
echo "dnw_0_ps = $&dnw_0_ps"
echo "upw_p05_ps = $&upw_p05_ps"
echo "dnw_p05_ps = $&dnw_p05_ps"
echo "upw_p2_ps = $&upw_p2_ps"
echo "dnw_p2_ps = $&dnw_p2_ps"
echo "min_pulse_ps = $&min_pulse_ps"
echo "pin_offset_ps = $&pin_offset_ps"
echo "input_offset_ps = $&offset_ps"
echo "skew_max_ps = $&skew_ps"
echo "cross_min_frac = $&cross_min"
echo "cross_max_frac = $&cross_max"
print edge
echo "edge_max_ps = $&edge_max_ps"
echo "force_up_min_v = $&force_up_min"
echo "force_upb_max_v = $&force_upb_max"
echo "force_dn_max_v = $&force_dn_max"
echo "force_dnb_min_v = $&force_dnb_min"
echo "release_up_max_v = $&release_up_max"
let reset_pulse_ps = (upw_m2 + dnw_p2)/2*1e12
let dn_late_delay_ns = (late_rise - dn_hold)*1e9
let dn_late_release_ns = (late_fall - dn_release)*1e9
let dn_pulse20_ns = dn_pulse20*1e9
let dn_slip_ns = dn_slip*1e9
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "dn_late_delay_ns = $&dn_late_delay_ns"
echo "dn_late_release_ns = $&dn_late_release_ns"
echo "dn_pulse20_ns = $&dn_pulse20_ns"
echo "dn_late_pulse20_max_v = $&late_pulse20_max"
echo "dn_slip_ns = $&dn_slip_ns"
echo "dn_late_slip_max_v = $&late_slip_max"
echo "power_uw = $&power_uw"
.endc
.end
