level_buffer bench, one buffer on 150 fF driven by two complementary ring phases
.include circuits/level_buffer.spice

.param vr=0.8
.param period=1.4286n
.param edge=100p

vdd vdd 0 {vdd}

* RING PHASES
* 700 MHz, 0 to vreg with 100 ps edges, through the output resistance of a ring stage
vphase_p src_p 0 pulse(0 {vr} 0 {edge} {edge} {period/2-edge} {period})
vphase_n src_n 0 pulse({vr} 0 0 {edge} {edge} {period/2-edge} {period})
rsource_p src_p inp 400
rsource_n src_n inn 400

xbuffer inp inn out vdd 0 level_buffer
cspine out 0 150f

.tran 5p 24n 0 5p

.control
set num_threads=1
option method=trap
compose levels values 0.8 1.1 1.44
let k = 0
foreach tag v0p80 v1p10 v1p44
  let level = levels[k]
  let k = k + 1
  alterparam vr = $&level
  reset
  run
  let half = level / 2
  meas tran t_in_rise when v(inp)=half rise=13
  meas tran t_out_rise when v(out)=0.9 rise=1 from=t_in_rise
  meas tran t_in_fall when v(inp)=half fall=13
  meas tran t_out_fall when v(out)=0.9 fall=1 from=t_in_fall
  meas tran t_r20 when v(out)=0.36 rise=14
  meas tran t_r80 when v(out)=1.44 rise=14
  meas tran t_f80 when v(out)=1.44 fall=14
  meas tran t_f20 when v(out)=0.36 fall=14
  meas tran t_up1 when v(out)=0.9 rise=14
  meas tran t_dn1 when v(out)=0.9 fall=1 from=t_up1
  meas tran t_up2 when v(out)=0.9 rise=15
  meas tran supply avg i(vdd) from=t_up1 to=t_up2
  meas tran rail avg v(vdd) from=t_up1 to=t_up2
  let delay_rise = (t_out_rise - t_in_rise) * 1e12
  let delay_fall = (t_out_fall - t_in_fall) * 1e12
  let rise = (t_r80 - t_r20) * 1e12
  let fall = (t_f20 - t_f80) * 1e12
  let duty = 100 * (t_dn1 - t_up1) / (t_up2 - t_up1)
  let power = -supply * rail * 1e3
  echo "delay_rise_ps_$tag = $&delay_rise"
  echo "delay_fall_ps_$tag = $&delay_fall"
  echo "rise_ps_$tag = $&rise"
  echo "fall_ps_$tag = $&fall"
  echo "duty_pct_$tag = $&duty"
  echo "power_mw_$tag = $&power"
end
.endc

.end
