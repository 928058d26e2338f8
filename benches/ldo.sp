ldo testbench, reference floating on the loop filter and the ring's fitted current on VREG
.include circuits/bias.spice
.include circuits/ldo.spice
.include circuits/delay_network.spice
.include circuits/filter_caps.spice

* The search tap sits at 0.597 of vdd.
.param tapfrac=0.597
.param vtap={tapfrac*vdd}
.csparam vddv={vdd}
.csparam vtapv={tapfrac*vdd}

vdd vdd 0 {vdd}
vsupply vdd ldo_vdd 0
vpd pd 0 pwl(0 0 1 0)
xbias pd ib_cp ib_dn ib_ldo vdd 0 bias
xldo b vreg ib_ldo pd ldo_vdd 0 ldo

* LOOP FILTER
* The core's own filter capacitors and delay network. The reference is held low, so the
* sampling phases stand still with one Cs on B and the other on A.
vref ref_drive 0 0
rref ref_drive ref 50
xdelay ref a b vdd 0 delay_network
xcaps a b 0 filter_caps

* With ref held, the divider's master latch also has a mid-rail solution, on which the operating
* point can fall, and a nodeset does not survive the gmin stepping that this deck needs. The tie
* holds the latch low, the state that its own leakage device favours, and carries only leakage.
rtie xdelay.master 0 1k

* A and B are held at their level through 1 MH each, which stands for the loop at DC. A large
* resistor would let the sampling switches' leakage move them. The inductors add no noise, and
* both nodes float above about 60 Hz. No .ic may hold A or B, because it leaves a rounding
* error of the tap voltage across the inductors as a current that drains B in the transient.
vset set 0 {vtap}
lset set b 1meg
lset_a set a 1meg

* RING LOAD
* The ring's supply current is a power law in VREG, I = 6.791 mA u^1.725, with
* u = 0.0775 V ln(1 + exp((VREG - 0.7225 V)/0.0775 V)), which turns into the ring's
* subthreshold tail below about 0.75 V. It is fitted at tt to the settling run's ring deck (the
* ring, its six level buffers, the prescaler and the clock spine on a fixed VREG) in band 2,
* within 0.5 % from 1.0 to 1.6 V and 7 % from 0.6 to 0.9 V. Bands 0 and 7 draw within 2 % of
* band 2. The deck can't know its corner, so the tt law holds at every corner. From 1.0 to
* 1.6 V the ring at ss lies -9 to +14 % from it, about +3 % at its search tap, and the ring at
* ff -11 to +16 %, about +10 % at its tap. The capacitor is the ring's own on VREG, half its
* switched capacitance I/(VREG f) at 700 MHz in band 2 at tt. The law's 8.5 pA at 0 V is taken
* off, so that the load draws nothing at 0 V. vshare scales the current down for the light load.
vshare share 0 1
vmeas vreg load 0
bring load 0 i = v(share)*(6.791e-3*pow(0.0775*ln(1 + exp((v(load) - 0.7225)/0.0775)), 1.725) - 8.548e-12)
cring load 0 1.06p
iload vreg 0 dc 0 pulse(0 0.5m 1.2u 100p 100p 1u 10u)

* STEP OF B
* 0.35 mA for 1 ns moves B by about 50 mV.
ikick 0 b dc 0 pulse(0 0.35m 2.5u 100p 100p 0.9n 10u)

.options method=trap
.control
set num_threads=1

* AMPLIFIER CURRENT
* Taken at the regulator's own supply pin, so the shared bias block is not counted.
op
let amp_ua = 1e6*(i(vsupply) - i(vmeas))
let amp_uw = amp_ua*vddv
let shift_tap_mv = 1000*(v(vreg) - v(b))
let vreg_tap_v = v(vreg)
let ring_tap_ma = 1000*i(vmeas)
let light_share = 0.3m/i(vmeas)
set light_share = "$&light_share"
echo "amp_uw = $&amp_uw"
echo "shift_tap_mv = $&shift_tap_mv"
echo "vreg_tap_v = $&vreg_tap_v"
echo "ring_tap_ma = $&ring_tap_ma"

* REGULATION WINDOW
* B is stepped in 10 mV steps with the ring's current. The window holds every B at
* which dVREG/dB stays within 10 % of its value at the search tap and vdd - VREG stays at
* 0.25 V or more.
let lo = 0.3
let hi = vddv
dc vset $&lo $&hi 0.01
let gain = deriv(v(vreg))/deriv(v(b))
let n = length(gain)
let best = 1e9
let itap = 0
let k = 0
while k < n
  let d = abs(v(b)[k] - vtapv)
  if d < best
    let best = d
    let itap = k
  end
  let k = k + 1
end
let slope_tap = gain[itap]
let top = v(b)[itap]
let k = itap
let inside = 1
while k < n
  if inside > 0
    if abs(gain[k] - slope_tap) <= 0.1*slope_tap
      if vddv - v(vreg)[k] >= 0.25
        let top = v(b)[k]
      else
        let inside = 0
      end
    else
      let inside = 0
    end
  end
  let k = k + 1
end
let bottom = v(b)[itap]
let k = itap
let inside = 1
while k >= 0
  if inside > 0
    if abs(gain[k] - slope_tap) <= 0.1*slope_tap
      let bottom = v(b)[k]
    else
      let inside = 0
    end
  end
  let k = k - 1
end
let top_above_tap_mv = 1000*(top - vtapv)
echo "slope_tap = $&slope_tap"
echo "window_bottom_v = $&bottom"
echo "window_top_v = $&top"
echo "top_above_tap_mv = $&top_above_tap_mv"
set kslope = "$&slope_tap"
destroy all

* LOOP GAIN
* T = H/(k - H), with H = VREG/B and k the DC slope at the tap. B enters the first pair
* alone and VREG both pairs, so this is the broken-loop gain wherever T is not huge. The
* light load is the ring's current scaled to 0.3 mA at the tap, and the highest ring current
* is taken 150 mV above the tap, where the window must still reach. Every measure starts
* from a value it cannot return, and the run stops if one is left.
let bhigh = vtapv + 0.15
set btop = "$&bhigh"
alter @vset[acmag]=1
foreach case 0 1 2
  set load = lock
  alter vshare dc=1
  if $case = 0
    set load = light
    alter vshare dc=$light_share
  end
  if $case = 2
    set load = top
    alter vset dc=$btop
  end
  op
  let load_ma = 1000*i(vmeas)
  echo "load_{$load}_ma = $&load_ma"
  destroy all
  ac dec 40 10k 2g
  let h = v(vreg)/v(b)
  let t = h/($kslope - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let crossing = -1
  let phase = 1e9
  meas ac crossing when tdb=0
  meas ac phase find tph when tdb=0
  if crossing < 0
    echo "error: loop gain at the $load load never crosses 0 dB"
    quit 1
  end
  if phase > 1e8
    echo "error: no loop phase at the $load load"
    quit 1
  end
  let ugb_mhz = crossing/1e6
  let pm_deg = 180 + phase
  echo "ugb_{$load}_mhz = $&ugb_mhz"
  echo "pm_{$load}_deg = $&pm_deg"
  destroy all
end
alter @vset[acmag]=0
alter vset dc=$&vtapv
alter vshare dc=1

* SUPPLY REJECTION
* B floats on the filter, so the supply reaches VREG directly and through B, which the
* delay network couples to the supply.
alter @vdd[acmag]=1
ac dec 40 100k 100meg
let rejection = -db(v(vreg))
let coupling = db(v(b))
foreach freq 1 5 20
  let found_rejection = -1e9
  let found_coupling = 1e9
  meas ac found_rejection find rejection at={$freq}meg
  meas ac found_coupling find coupling at={$freq}meg
  if found_rejection < -1e8
    echo "error: no rejection at $freq MHz"
    quit 1
  end
  if found_coupling > 1e8
    echo "error: no coupling into B at $freq MHz"
    quit 1
  end
  echo "psrr_{$freq}mhz_db = $&found_rejection"
  echo "b_couple_{$freq}mhz_db = $&found_coupling"
end
destroy all

* OUTPUT NOISE
* Every device of the bias block, the shift reference, the regulator and the delay network,
* with B floating.
noise v(vreg) vdd dec 1 10k 10meg
setplot noise1
if length(onoise_spectrum) <> 4
  echo "error: the noise analysis did not give four points"
  quit 1
end
let spectrum = 1e9*onoise_spectrum
let noise_10khz_nv = spectrum[0]
let noise_100khz_nv = spectrum[1]
let noise_1mhz_nv = spectrum[2]
let noise_10mhz_nv = spectrum[3]
echo "noise_10khz_nv = $&noise_10khz_nv"
echo "noise_100khz_nv = $&noise_100khz_nv"
echo "noise_1mhz_nv = $&noise_1mhz_nv"
echo "noise_10mhz_nv = $&noise_10mhz_nv"
setplot const
destroy all
alter @vdd[acmag]=0

* DROPOUT
* B at vdd, with the ring's current at the VREG that this gives
alter vset dc=$&vddv
op
let dropout_v = v(vdd) - v(vreg)
let dropout_ma = 1000*i(vmeas)
echo "dropout_v = $&dropout_v"
echo "dropout_ma = $&dropout_ma"
destroy all
alter vset dc=$&vtapv

* LOAD STEP AND STEP OF B
tran 50p 4u
let load_before = -1
let load_lowest = -1
let load_after = -1
let b_before = -1
let b_after = -1
let vreg_after = -1
meas tran load_before find v(vreg) at=1.19u
meas tran load_lowest min v(vreg) from=1.2u to=2.2u
meas tran load_after find v(vreg) at=2.19u
let droop_mv = 1000*(load_before - load_lowest)
let load_error = abs(v(vreg) - load_after)
let load_settled = -1
meas tran load_settled when load_error=2m cross=last from=1.2u to=2.18u
if load_settled < 0
  echo "error: the load step never leaves the 2 mV band"
  quit 1
end
let load_settle_ns = (load_settled - 1.2u)*1e9
meas tran b_before find v(b) at=2.49u
meas tran b_after find v(b) at=3.9u
meas tran vreg_after find v(vreg) at=3.9u
let found = (load_before gt 0)*(load_lowest gt 0)*(load_after gt 0)*(b_before gt 0)*(b_after gt 0)*(vreg_after gt 0)
if found < 1
  echo "error: a level of the load step or of the step of B is missing"
  quit 1
end
let b_error = abs(v(vreg) - vreg_after)
let b_settled = -1
meas tran b_settled when b_error=1m cross=last from=2.5u to=3.89u
if b_settled < 0
  echo "error: the step of B never leaves the 1 mV band"
  quit 1
end
let b_step_mv = 1000*(b_after - b_before)
let b_settle_ns = (b_settled - 2.5u)*1e9
echo "droop_mv = $&droop_mv"
echo "load_settle_ns = $&load_settle_ns"
echo "b_step_mv = $&b_step_mv"
echo "b_settle_ns = $&b_settle_ns"
destroy all

* START-UP
* The regulator starts powered down with B at the tap, as after the preset, and pd falls
* at 100 ns.
alter @vpd[pwl] = [ 0 $&vddv 100n $&vddv 100.2n 0 ]
alter @iload[pulse] = [ 0 0 10u 100p 100p 1n 20u ]
alter @ikick[pulse] = [ 0 0 10u 100p 100p 1n 20u ]
tran 50p 3u
let start_final = -1
meas tran start_final find v(vreg) at=2.95u
if start_final < 0
  echo "error: no final value after start-up"
  quit 1
end
let start_error = abs(v(vreg) - start_final)
let start_settled = -1
meas tran start_settled when start_error=2m cross=last from=100n to=2.9u
if start_settled < 0
  echo "error: VREG never leaves the 2 mV band after start-up"
  quit 1
end
let start_settle_ns = (start_settled - 100n)*1e9
echo "start_settle_ns = $&start_settle_ns"
destroy all

* POWER-DOWN
alter @vpd[pwl] = [ 0 $&vddv 1 $&vddv ]
op
let pd_ua = 1e6*i(vsupply)
let pd_vreg = v(vreg)
echo "pd_ua = $&pd_ua"
echo "pd_vreg = $&pd_vreg"
.endc
.end
