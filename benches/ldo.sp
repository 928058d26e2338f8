ldo testbench
.include corner.spice
.include ../../circuits/ldo.spice

.csparam vddv={vdd}
.csparam reftop={vdd-0.36}

vdd vdd 0 {vdd}
vref ref 0 1.1
vpd pd 0 0
iib ib 0 10u
xldo ref vreg ib pd vdd 0 ldo

* LOAD
* The ring is modelled as a resistor, 1.7 mA at 1.1 V, with a 1 mA step on top.
vmeas vreg load 0
rload load 0 647
iload vreg 0 dc 0 pulse(0 1m 1u 100p 100p 1u 4u)

.options method=trap
.control
set num_threads=1

* START-UP AND OFFSET
alter vref dc=0.8
alter rload resistance=470.6
op
let offset_080_mv = 1000*(v(vreg)-v(ref))
print offset_080_mv
alter vref dc=1.1
alter rload resistance=647
op
let offset_110_mv = 1000*(v(vreg)-v(ref))
let amp_ua = 1e6*(-i(vdd)-i(vmeas))
let amp_uw = amp_ua*v(vdd)
print offset_110_mv amp_ua amp_uw
let rtop = reftop/1.7m
alter vref dc=$&reftop
alter rload resistance=$&rtop
op
let offset_top_mv = 1000*(v(vreg)-v(ref))
print offset_top_mv

* DROPOUT AT 3 MA
* A resistor rather than a sink, so the operating point cannot pull vreg below
* ground. With ref at vdd it draws 3 mA or more once vreg reaches vdd - 0.36 V.
let r3 = reftop/3m
alter rload resistance=$&r3
op
let offset_top_3ma_mv = 1000*(v(vreg)-v(ref))
print offset_top_3ma_mv
alter vref dc=$&vddv
op
let dropout_v = v(vdd)-v(vreg)
let dropout_ma = 1000*i(vmeas)
print dropout_v dropout_ma
alter vref dc=1.1

* LOOP GAIN
* T = H/(1-H), with H the follower's response from ref to vreg. The feedback
* enters only through the input pair, so this equals the broken-loop gain.
alter @vref[acmag]=1
alter rload resistance=3666.7
ac dec 40 10k 2g
let t = v(vreg)/(1-v(vreg))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugb when tdb=0
meas ac phu find tph when tdb=0
let ugb_0p3ma_mhz = ugb/1e6
let pm_0p3ma_deg = 180+phu
print ugb_0p3ma_mhz pm_0p3ma_deg

alter rload resistance=647.1
ac dec 40 10k 2g
let t = v(vreg)/(1-v(vreg))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugb when tdb=0
meas ac phu find tph when tdb=0
let ugb_1p7ma_mhz = ugb/1e6
let pm_1p7ma_deg = 180+phu
print ugb_1p7ma_mhz pm_1p7ma_deg

alter rload resistance=366.7
ac dec 40 10k 2g
let t = v(vreg)/(1-v(vreg))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugb when tdb=0
meas ac phu find tph when tdb=0
let ugb_3p0ma_mhz = ugb/1e6
let pm_3p0ma_deg = 180+phu
print ugb_3p0ma_mhz pm_3p0ma_deg

* INPUT CAPACITANCE
alter rload resistance=647
ac lin 1 100k 100k
let cin_ff = 1e15*imag(-i(vref))/(2*pi*100k)
print cin_ff
alter @vref[acmag]=0

* SUPPLY REJECTION
* At the top of the window with 2 mA, where the pass device has least drop.
let rtop = reftop/2m
alter @vdd[acmag]=1
alter vref dc=$&reftop
alter rload resistance=$&rtop
ac dec 40 100k 100meg
let psrr = -db(v(vreg))
meas ac psrr_1mhz_db find psrr at=1meg
meas ac psrr_5mhz_db find psrr at=5meg
meas ac psrr_20mhz_db find psrr at=20meg
alter @vdd[acmag]=0
alter vref dc=1.1
alter rload resistance=647

* OUTPUT NOISE
noise v(vreg) vref dec 1 10k 10meg
setplot previous
let vn = 1e9*onoise_spectrum
let noise_10khz_nv = vn[0]
let noise_100khz_nv = vn[1]
let noise_1mhz_nv = vn[2]
let noise_10mhz_nv = vn[3]
print noise_10khz_nv noise_100khz_nv noise_1mhz_nv noise_10mhz_nv

* LOAD STEP
tran 20p 3u
meas tran vpre find v(vreg) at=0.99u
meas tran vmin min v(vreg) from=1u to=2u
meas tran vpost find v(vreg) at=1.99u
let droop_mv = 1000*(vpre-vmin)
let err = abs(v(vreg)-vpost)
meas tran tset when err=2m cross=last from=1u to=1.98u
let settle_ns = (tset-1u)*1e9
print droop_mv settle_ns

* POWER-DOWN
alter vpd dc=$&vddv
op
let pd_vreg = v(vreg)
let pd_ua = -1e6*i(vdd)
print pd_vreg pd_ua
.endc
.end
