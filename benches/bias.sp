bias testbench
.include circuits/bias.spice

vdd vdd 0 {vdd}
vload vload 0 {vdd}

* RUNNING COPY
* Starts from the DC operating point, then pd is pulsed high from 20 to 25 us.
vpd pd 0 pwl(0 0 20u 0 20.1u {vdd} 25u {vdd} 25.1u 0)
xbias pd cp dn ldo vdd 0 bias
vmcp cpm cp 0
vmdn dnm dn 0
vmldo ldom ldo 0
xlcp cpm cpm vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldn dnm dnm vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlldo ldom ldom vload vload sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RAMPED COPY
* Supply rises from 0 to vdd in 10 us starting at 1 us, with pd held low.
vramp vr 0 pwl(0 0 1u 0 11u {vdd})
xbias2 0 cp2 dn2 ldo2 vr 0 bias
vmcp2 cp2m cp2 0
xlcp2 cp2m cp2m vr vr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldn2 dn2 dn2 vr vr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlldo2 ldo2 ldo2 vr vr sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.options method=trap
.tran 20n 40u

.control
set num_threads=1
run
let supply = -i(vdd)*v(vdd)
meas tran ib_cp_ua avg i(vmcp) from=15u to=19u
meas tran ib_dn_ua avg i(vmdn) from=15u to=19u
meas tran ib_ldo_ua avg i(vmldo) from=15u to=19u
meas tran v_cp avg v(cp) from=15u to=19u
meas tran power_uw avg supply from=15u to=19u
meas tran pd_ib_cp_na avg i(vmcp) from=23u to=25u
meas tran pd_power_nw avg supply from=23u to=25u
meas tran rerun_ib_cp_ua avg i(vmcp) from=35u to=40u
meas tran ramp_ib_cp_ua avg i(vmcp2) from=35u to=40u
meas tran ramp_on_v find v(vr) when i(vmcp2)=5u rise=1
let ib_cp_ua = ib_cp_ua*1e6
let ib_dn_ua = ib_dn_ua*1e6
let ib_ldo_ua = ib_ldo_ua*1e6
let power_uw = power_uw*1e6
let pd_ib_cp_na = pd_ib_cp_na*1e9
let pd_power_nw = pd_power_nw*1e9
let rerun_ib_cp_ua = rerun_ib_cp_ua*1e6
let ramp_ib_cp_ua = ramp_ib_cp_ua*1e6
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_dn_ua = $&ib_dn_ua"
echo "ib_ldo_ua = $&ib_ldo_ua"
echo "ib_cp_port_v = $&v_cp"
echo "power_uw = $&power_uw"
echo "pd_ib_cp_na = $&pd_ib_cp_na"
echo "pd_power_nw = $&pd_power_nw"
echo "restart_ib_cp_ua = $&rerun_ib_cp_ua"
echo "ramp_ib_cp_ua = $&ramp_ib_cp_ua"
echo "ramp_on_v = $&ramp_on_v"
.endc
.end
