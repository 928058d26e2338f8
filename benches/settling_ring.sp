ring on its supply at {corner}, for the phase-domain stand-in of the settling run
* Filled in by scripts/loop.py. The ring runs from a supply source here, so that its
* frequency and current are read against VREG itself; the LDO stays on transistors
* in the settling run and sees this load.
{includes}
vsupply vdd 0 {vdd}
vring vreg 0 {vreg}
vband0 band0 0 {band0}
vband1 band1 0 {band1}
vband2 band2 0 {band2}

* RING AND BUFFERS
xbias 0 ib_cp ib_dn ib_ldo vdd 0 bias
xring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
xbuf0 p0 p4 clk0 vdd 0 level_buffer
xbuf180 p4 p0 clk180 vdd 0 level_buffer
xbuf90 p2 p6 clk90 vdd 0 level_buffer
xbuf270 p6 p2 clk270 vdd 0 level_buffer
xbufdiv p1 p5 ring_clk vdd 0 level_buffer
xbufdummy p3 p7 dummy vdd 0 level_buffer

* LOADS
* clock spine on the outputs, prescaler input and wire on the divider feed
cspine0 clk0 0 150f
cspine180 clk180 0 150f
cspine90 clk90 0 150f
cspine270 clk270 0 150f
cprescaler ring_clk 0 20f
cdummy dummy 0 10f

* the ring sits at its balanced point after the operating point, so one node is held low
.ic v(p0)=0
.options method=trap klu
.control
set num_threads=1
save v(p0) i(vring)
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
