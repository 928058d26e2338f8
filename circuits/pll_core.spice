.subckt pll_core ref clk0 clk90 clk180 clk270 div_clk dn_late
+ ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 band0 band1 band2 s0 s1 s2
+ en force_up preset_en sel0 sel1 pd vdd vss

* BIAS
xbias pd ib_cp ib_dn ib_ldo vdd vss bias

* DETECTOR AND PUMPS
* CP2 is the same cell as CP1 with up and dn exchanged, so it sinks from a on up and
* sources into a on dn, and with its ratio mirror at alpha/16 instead of 16/16.
xpfd ref div_clk force_up up upb dn dnb dn_late vdd vss pfd
xcp1 up upb dn dnb b ib_cp ip0 ip1 ip2 ip3 ip4 ip5 vdd vdd vdd vdd vdd en vdd vss charge_pump
xcp2 dn dnb up upb a ib_dn ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 vss en vdd vss charge_pump
* pump lines run to both pumps, about 150 um each
cw_up up vss 12f
cw_upb upb vss 12f
cw_dn dn vss 12f
cw_dnb dnb vss 12f

* FILTER
xdelay ref a b vdd vss delay_network
xcaps a b vss filter_caps
xpreset preset_en sel0 sel1 a b vdd vss preset
* b runs from the pumps to the regulator, about 200 um
cw_b b vss 15f

* REGULATOR, RING AND OUTPUT BUFFERS
xldo b vreg ib_ldo pd vdd vss ldo
xclocks vreg band0 band1 band2 clk0 clk90 clk180 clk270 ring_clk vdd vss pll_clocks

* DIVIDER
xprescaler ring_clk mc prescaled vdd vss prescaler
xcounter prescaled s0 s1 s2 mc div_clk vdd vss program_counter
* divided clock, about 100 um
cw_div div_clk vss 10f
.ends pll_core

* RING AND ITS BUFFERS
* The ring bench, the model's fit and the settling run's stand-in place this same subcircuit,
* with a prescaler on ring_clk, so that they all see the loads of the loop.
* Opposite stages carry equal loads: stages 0 and 2 drive two outputs each, stage 1 the
* divider feed and stage 3 a dummy with the same input.
.subckt pll_clocks vreg band0 band1 band2 clk0 clk90 clk180 clk270 ring_clk vdd vss
xring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
xbuf0 p0 p4 clk0 vreg vdd vss level_buffer
xbuf180 p4 p0 clk180 vreg vdd vss level_buffer
xbuf90 p2 p6 clk90 vreg vdd vss level_buffer
xbuf270 p6 p2 clk270 vreg vdd vss level_buffer
xbufdiv p1 p5 ring_clk vreg vdd vss level_buffer
xbufdummy p3 p7 dummy vreg vdd vss level_buffer
* divider feed to the prescaler and the dummy's output, about 100 um each
cw_ring_clk ring_clk vss 8f
cw_dummy dummy vss 10f
.ends pll_clocks

* CLOCK SPINE
* The load of the PHY's clock spine on each output, which every bench places on the clocks.
.subckt clock_spine clk0 clk90 clk180 clk270 vss
cspine0 clk0 vss 150f
cspine90 clk90 vss 150f
cspine180 clk180 vss 150f
cspine270 clk270 vss 150f
.ends clock_spine
