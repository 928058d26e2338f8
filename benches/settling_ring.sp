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
* as pll_core places them, with the prescaler on the divider feed and the clock spine
xclocks vreg band0 band1 band2 clk0 clk90 clk180 clk270 ring_clk vdd 0 pll_clocks
xprescaler ring_clk 0 prescaled vdd 0 prescaler
xspine clk0 clk90 clk180 clk270 0 clock_spine

* the ring sits at its balanced point after the operating point, so one node is held low
.ic v(xclocks.p0)=0
.options method=trap klu
.control
set num_threads=1
save v(xclocks.p0) i(vring)
set wr_singlescale
set wr_vecnames
{points}
.endc
.end
