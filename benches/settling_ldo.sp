regulator at {corner} on the fitted ring load, for the lock point of the settling run
* Filled in by scripts/loop.py. A DC sweep of the filter voltage gives VREG against V(B)
* with the load that the phase-domain ring puts on the regulator.
{includes}
vsupply vdd 0 {vdd}
vfilter b 0 1.0

* BLOCKS
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
xldo b vreg ib_ldo 0 vdd 0 ldo
bring vreg 0 i = {load}

.options klu
.control
set num_threads=1
dc vfilter {start} {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata ldo_map.txt v(vreg)
.endc
.end
