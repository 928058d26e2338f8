arlet-clock closed loop on transistors at {corner}
* Filled in by scripts/loop.py: the fields in braces come from the ring's
* measurement at the corner and from the open-loop pass.
{includes}
vsupply vdd 0 {vdd}

* REFERENCE
vref_source ref_source 0 pulse(0 {vdd} {ref_delay} 200p 200p 9.8n 20n)
rref_source ref_source ref 50

* PUMP RELEASE
* The start-up sequencer releases both pumps once the codes and the preset are in
* place; its enable comes from a standard-cell output, modelled as 1 kohm.
ven_source en_source 0 pwl(0 0 {enable_at} 0 {enable_end} {enable_level})
ren_source en_source en 1k

* CORE
xcore ref clk0 clk90 clk180 clk270 div_clk {codes} en 0 0 0 0 0 vdd 0 pll_core

* CLOCK SPINE
cspine0 clk0 0 150f
cspine90 clk90 0 150f
cspine180 clk180 0 150f
cspine270 clk270 0 150f

* START NEAR LOCK
* a and b start at the measured lock voltage, and one ring node low so the ring starts
.ic v(xcore.a)={vlock} v(xcore.b)={vlock} v(xcore.p0)=0
.options method=trap klu
.control
set num_threads=1
save v(ref) v(div_clk) v(xcore.a) v(xcore.b) v(xcore.vreg) i(vsupply)
tran 10p {stop} 0 25p
set wr_singlescale
set wr_vecnames
wrdata {wave} v(ref) v(div_clk) v(xcore.a) v(xcore.b) v(xcore.vreg) i(vsupply)
.endc
.end
