level_buffer bench, four buffers on the clock spine driven by two pairs of ring phases
.include circuits/level_buffer.spice
.include circuits/pll_core.spice

.param vr=0.9
.param period=1.4286n
.param edge=100p

vdd vdd 0 {vdd}
vreg vreg 0 {vr}

* RING PHASES
* 700 MHz, 0 to vreg with 100 ps edges, through the output resistance of a ring stage. p2
* and p6 lag p0 and p4 by a quarter period.
vphase0 src0 0 pulse(0 {vr} 0 {edge} {edge} {period/2-edge} {period})
vphase4 src4 0 pulse({vr} 0 0 {edge} {edge} {period/2-edge} {period})
vphase2 src2 0 pulse(0 {vr} {period/4} {edge} {edge} {period/2-edge} {period})
vphase6 src6 0 pulse({vr} 0 {period/4} {edge} {edge} {period/2-edge} {period})
rsource0 src0 p0 400
rsource4 src4 p4 400
rsource2 src2 p2 400
rsource6 src6 p6 400

* BUFFERS ON THE SPINE
* Placed as in pll_clocks, two buffers on each pair of phases. The figures are those of
* xbuf0, which has its own meters on vdd and on VREG.
vmeter vdd vdd0 0
vmeter_reg vreg vreg0 0
xbuf0 p0 p4 clk0 vreg0 vdd0 0 level_buffer
xbuf180 p4 p0 clk180 vreg vdd 0 level_buffer
xbuf90 p2 p6 clk90 vreg vdd 0 level_buffer
xbuf270 p6 p2 clk270 vreg vdd 0 level_buffer
xspine clk0 clk90 clk180 clk270 0 clock_spine

.tran 5p 24n 0 5p

.control
set num_threads=1
option method=trap
* The lowest level lies just under the least VREG that the regulator gives, 0.92 V at ss with B
* at 0.4 V, because the input inverters run on VREG.
compose levels values 0.9 1.1 1.44
let k = 0
foreach tag v0p90 v1p10 v1p44
  let level = levels[k]
  let k = k + 1
  alterparam vr = $&level
  reset
  run
  let half = level / 2
  meas tran t_in_rise when v(p0)=half rise=13
  meas tran t_out_rise when v(clk0)=0.9 rise=1 from=t_in_rise
  meas tran t_in_fall when v(p0)=half fall=13
  meas tran t_out_fall when v(clk0)=0.9 fall=1 from=t_in_fall
  meas tran t_r20 when v(clk0)=0.36 rise=1 from=t_in_rise
  meas tran t_r80 when v(clk0)=1.44 rise=1 from=t_r20
  meas tran t_f80 when v(clk0)=1.44 fall=1 from=t_in_fall
  meas tran t_f20 when v(clk0)=0.36 fall=1 from=t_f80
  meas tran t_up1 when v(clk0)=0.9 rise=14
  meas tran t_dn1 when v(clk0)=0.9 fall=1 from=t_up1
  meas tran t_up2 when v(clk0)=0.9 rise=15
  meas tran supply avg i(vmeter) from=t_up1 to=t_up2
  meas tran rail avg v(vdd) from=t_up1 to=t_up2
  meas tran supply_reg avg i(vmeter_reg) from=t_up1 to=t_up2
  let delay_rise = (t_out_rise - t_in_rise) * 1e12
  let delay_fall = (t_out_fall - t_in_fall) * 1e12
  let rise = (t_r80 - t_r20) * 1e12
  let fall = (t_f20 - t_f80) * 1e12
  let duty = 100 * (t_dn1 - t_up1) / (t_up2 - t_up1)
  let power = (supply * rail + supply_reg * level) * 1e3
  echo "delay_rise_ps_$tag = $&delay_rise"
  echo "delay_fall_ps_$tag = $&delay_fall"
  echo "rise_ps_$tag = $&rise"
  echo "fall_ps_$tag = $&fall"
  echo "duty_pct_$tag = $&duty"
  echo "power_mw_$tag = $&power"
end
.endc

.end
