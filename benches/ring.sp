ring on its LDO at the search tap, bands 0 and 7, with all six level buffers on the phases
.include circuits/bias.spice
.include circuits/ldo.spice
.include circuits/ring.spice
.include circuits/level_buffer.spice
.include circuits/prescaler.spice
.include circuits/pll_core.spice

.param tap={0.597*vdd}
.csparam guess=1.8m
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vctl ctl 0 {tap}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* BLOCKS
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
xldo ctl vreg ib_ldo 0 vdd 0 ldo
vring vreg ring_supply 0
xclocks ring_supply band0 band1 band2 clk0 clk90 clk180 clk270 ring_clk vdd 0 pll_clocks
xprescaler ring_clk 0 prescaled vdd 0 prescaler
xspine clk0 clk90 clk180 clk270 0 clock_spine

* START CURRENT
* Holds the LDO at the ring's running current through the operating point and lets go at 0.1 ns.
* Stage 0 is held against its inputs through the operating point, so the ring starts at once.
icomp vreg 0 pwl(0 0 100p 0)
.ic v(xclocks.p0)=0 v(xclocks.p4)=1.0

.options method=trap
.control
set num_threads=1
foreach band 0 7
  if $band = 7
    alter vband0 dc = $&vddv
    alter vband1 dc = $&vddv
    alter vband2 dc = $&vddv
  end

  * conflict current, then the running current from a short start run
  alter @icomp[pwl] = [ 0 0 100p 0 ]
  tran 1p 2p
  let conflict = i(vring)[0]
  let start = guess - conflict
  set conflict = "$&conflict"
  set start = "$&start"
  destroy all
  alter @icomp[pwl] = [ 0 $start 100p 0 ]
  tran 10p 4n
  let present = 0
  let level = 0
  meas tran present avg i(vring) from=2n to=4n
  meas tran level avg v(vreg) from=2n to=4n
  * moved to the operating point's VREG along the ring's conductance, about 5 I/V
  let start = present * (1 + 5 * (v(vreg)[0] - level) / level) - $conflict
  set start = "$&start"
  destroy all

  * whole cycles from 4 ns, with VREG and the ring's current over the same cycles
  alter @icomp[pwl] = [ 0 $start 100p 0 ]
  tran 10p 16n
  let swing = v(xclocks.p0) - v(vreg) / 2
  let ta = 0
  let tb = 0
  let tc = 0
  meas tran ta when swing=0 rise=1 from=4n
  meas tran tb when swing=0 rise=2 from=4n
  meas tran tc when swing=0 rise=last from=4n
  let cycles = floor((tc - ta) / (tb - ta) + 0.5)
  let f = cycles / (tc - ta) / 1e6
  let level = 0
  let present = 0
  meas tran level avg v(vreg) from=ta to=tc
  meas tran present avg i(vring) from=ta to=tc
  let ring = present * 1000
  echo "f_band{$band}_tap_mhz = $&f"
  echo "vreg_band{$band}_tap_v = $&level"
  echo "ring_band{$band}_tap_ma = $&ring"
  destroy all
end
.endc

.end
