preset testbench
.include circuits/preset.spice
.include circuits/filter_caps.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
xdut en sel0 sel1 a b vdd 0 preset
xfilter a b 0 filter_caps
* the regulator's input pair on b
cldo b 0 0.5p

.options method=trap
.control
set num_threads=1
let supply = 0

* TAPS
op
let tmp = v(vdd)
set vsup = $&tmp
let tmp = v(a)/v(vdd)
set tap00 = $&tmp
let supply = -i(vdd)*v(vdd)
set power = $&supply
alter vsel0 dc = $vsup
op
let tmp = v(a)/v(vdd)
set tap01 = $&tmp
alter vsel0 dc = 0
alter vsel1 dc = $vsup
op
let tmp = v(b)/v(vdd)
set tap10 = $&tmp
alter vsel0 dc = $vsup
op
let tmp = v(b)/v(vdd)
set tap11 = $&tmp

* LEAKAGE WITH EN LOW
* supply power with the ladder switched off
alter ven dc = 0
alter vsel0 dc = 0
alter vsel1 dc = $vsup
op
let off_power = -i(vdd)*v(vdd)
set off_uw = $&off_power
let off_power = 0

* SETTLING
* Both nodes start at 0 V, en rises at 10 ns and the middle tap is selected.
alter @ven[pwl] = [ 0 0 10n 0 10.2n $vsup ]
alter vsel0 dc = 0
tran 1n 2u 0 10n uic
meas tran vb_final find v(b) at=2u
meas tran settle_b when v(b)=vb_final*0.99 rise=1
let tap00_frac = $tap00
let tap01_frac = $tap01
let tap10_frac = $tap10
let tap11_frac = $tap11
let power_uw = $power*1e6
let off_power_nw = $off_uw*1e9
let settle_ns = (settle_b - 10n)*1e9
print tap00_frac tap01_frac tap10_frac tap11_frac power_uw off_power_nw settle_ns
.endc
.end
