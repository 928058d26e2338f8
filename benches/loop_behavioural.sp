arlet-clock loop on behavioural stand-ins, N = 14, 0.5 ns reference phase step
.include corner.spice
.include benches/stand_ins.spice

* BLOCK CHOICE
* Uncomment a line to put that transistor block into the loop. ngspice keeps
* the first definition of a subcircuit and ignores the later wrapper of the
* same name with a warning, so each line swaps exactly one block.
*.include ../../circuits/bias.spice
*.include ../../circuits/pfd.spice
*.include ../../circuits/charge_pump.spice
*.include ../../circuits/delay_network.spice
*.include ../../circuits/filter_caps.spice
*.include ../../circuits/preset.spice
*.include ../../circuits/ldo.spice
*.include ../../circuits/ring.spice
*.include ../../circuits/level_buffer.spice
*.include ../../circuits/prescaler.spice
*.include ../../circuits/program_counter.spice

* STAND-IN WRAPPERS
.subckt bias pd ib_cp ib_dn ib_ldo ib_buf vdd vss
xideal pd ib_cp ib_dn ib_ldo ib_buf vdd vss bias_ideal
.ends bias
.subckt pfd ref div force_up up upb dn dnb dn_late vdd vss
xideal ref div force_up up upb dn dnb dn_late vdd vss pfd_ideal
.ends pfd
.subckt charge_pump up upb dn dnb out ib ip0 ip1 ip2 ip3 ip4 ip5 en vdd vss
xideal up upb dn dnb out ib ip0 ip1 ip2 ip3 ip4 ip5 en vdd vss charge_pump_ideal
.ends charge_pump
.subckt delay_network up upb dn dnb ref a b ib ip0 ip1 ip2 ip3 ip4 ip5
+ alpha0 alpha1 alpha2 alpha3 en vdd vss
xideal up upb dn dnb ref a b ib ip0 ip1 ip2 ip3 ip4 ip5
+ alpha0 alpha1 alpha2 alpha3 en vdd vss delay_network_ideal
.ends delay_network
.subckt filter_caps a b vss
xideal a b vss filter_caps_ideal
.ends filter_caps
.subckt preset en sel0 sel1 a b vdd vss
xideal en sel0 sel1 a b vdd vss preset_ideal
.ends preset
.subckt ldo ref vreg ib pd vdd vss
xideal ref vreg ib pd vdd vss ldo_ideal
.ends ldo
.subckt ring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
xideal vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring_ideal
.ends ring
.subckt level_buffer inp inn out ib vdd vss
xideal inp inn out ib vdd vss level_buffer_ideal
.ends level_buffer
.subckt prescaler clk mc out vdd vss
xideal clk mc out vdd vss prescaler_ideal
.ends prescaler
.subckt program_counter clk s0 s1 s2 mc div_clk vdd vss
xideal clk s0 s1 s2 mc div_clk vdd vss program_counter_ideal
.ends program_counter

* SUPPLY AND REFERENCE
* The first divider edge crosses half supply at 15.910 ns (stand-ins from a
* zero count and zero ring phase), so the reference edge is put 0.5 ns ahead.
.param ref_delay=15.310n
vdd vdd 0 {vdd}
vgnd vss 0 0
vref ref_source 0 pulse(0 {vdd} {ref_delay} 200p 200p 9.8n 20n)
rref ref_source ref 50

* LOOP
* Same connections as pll_core. Codes on the rails: N = 14 (s = 100), band 4,
* ip = 24, alpha = 13, preset released on the middle tap.
xbias vss ib_cp ib_dn ib_ldo ib_buf vdd vss bias

xpfd ref div_clk vss up upb dn dnb dn_late vdd vss pfd
xcp up upb dn dnb b ib_cp vss vss vss vdd vdd vss vdd vdd vss charge_pump
xdelay up upb dn dnb ref a b ib_dn vss vss vss vdd vdd vss vdd vss vdd vdd vdd vdd vss delay_network
cw_up up vss 12f
cw_upb upb vss 12f
cw_dn dn vss 12f
cw_dnb dnb vss 12f

xcaps a b vss filter_caps
xpreset vss vss vdd a b vdd vss preset
cw_b b vss 15f

xldo b vreg ib_ldo vss vdd vss ldo
xring vreg vss vss vdd p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring

xbuf0 p0 p4 clk0 ib_buf vdd vss level_buffer
xbuf180 p4 p0 clk180 ib_buf vdd vss level_buffer
xbuf90 p2 p6 clk90 ib_buf vdd vss level_buffer
xbuf270 p6 p2 clk270 ib_buf vdd vss level_buffer
xbufdiv p1 p5 ring_clk ib_buf vdd vss level_buffer
xbufdummy p3 p7 dummy ib_buf vdd vss level_buffer
cw_dummy dummy vss 10f
cw_ib_buf ib_buf vss 20f

xprescaler ring_clk mc prescaled vdd vss prescaler
xcounter prescaled vss vss vdd mc div_clk vdd vss program_counter
cw_ring_clk ring_clk vss 8f
cw_div div_clk vss 10f

* CLOCK SPINE LOADS
cload0 clk0 vss 150f
cload90 clk90 vss 150f
cload180 clk180 vss 150f
cload270 clk270 vss 150f

* START NEAR LOCK
.ic v(a)=1.075 v(b)=1.075

* trtol=1 keeps the divider edges off the time-step grid. With the default
* of 7 the PFD error carries up to 20 ps of step quantization.
.options method=trap trtol=1
.tran 5p 3u 0 20p

.control
set num_threads=1
run

* EDGE TIMES AT THE PFD PINS
let half = v(vdd)[0]/2
meas tran ref_last when v(ref)=$&half rise=last
meas tran div_last when v(div_clk)=$&half rise=last
let ref_time = vector(200)
let div_time = vector(200)
let nref = 0
let t = 0
while t < ref_last - 1p
  let k = nref + 1
  meas tran t when v(ref)=$&half rise=$&k > /dev/null
  let ref_time[nref] = t
  let nref = nref + 1
end
let ndiv = 0
let t = 0
while t < div_last - 1p
  let k = ndiv + 1
  meas tran t when v(div_clk)=$&half rise=$&k > /dev/null
  let div_time[ndiv] = t
  let ndiv = ndiv + 1
end

* PAIR EACH REFERENCE EDGE WITH ITS DIVIDER EDGE
let skip = 0
while div_time[skip] < ref_time[0] - 10n
  let skip = skip + 1
end
let ncycle = nref
if ndiv - skip < ncycle
  let ncycle = ndiv - skip
end
let error = vector(ncycle)
let k = 0
echo "cycle ref_ns error_ps" > loop_errors.txt
while k < ncycle
  let j = k + skip
  let error[k] = div_time[j] - ref_time[k]
  let ref_ns = ref_time[k]*1e9
  let error_ps = error[k]*1e12
  echo "$&k $&ref_ns $&error_ps" >> loop_errors.txt
  let k = k + 1
end

* LOCK TO 1 % OF THE OUTPUT PERIOD
let band = 0.01/700e6
let final = error[ncycle - 1]
let first = ncycle - 1
while first > 0
  let k = first - 1
  if abs(error[k] - final) > band
    break
  end
  let first = k
end
let held = ncycle - 1 - first
let lock_us = (ref_time[first] - ref_time[0])*1e6
let last20 = 0
let k = ncycle - 20
if k < 0
  let k = 0
end
let count = ncycle - k
while k < ncycle
  let last20 = last20 + error[k]/count
  let k = k + 1
end
let static_phase_ps = last20*1e12
let peak_error_ps = vecmax(abs(error))*1e12
let initial_error_ps = error[0]*1e12
let locked = held >= 20
echo "cycles = $&ncycle"
echo "initial_error_ps = $&initial_error_ps"
echo "peak_error_ps = $&peak_error_ps"
echo "static_phase_ps = $&static_phase_ps"
echo "held_cycles = $&held"
echo "locked = $&locked"
echo "lock_us = $&lock_us"
.endc
.end
