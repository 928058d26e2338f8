.subckt pll_core ref clk0 clk90 clk180 clk270 div_clk dn_late
+ ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 band0 band1 band2 s0 s1 s2
+ en force_up preset_en sel0 sel1 pd vdd vss

* BIAS
xbias pd ib_cp ib_dn ib_ldo vdd vss bias

* DETECTOR AND PUMPS
xpfd ref div_clk force_up up upb dn dnb dn_late vdd vss pfd
xcp up upb dn dnb b ib_cp ip0 ip1 ip2 ip3 ip4 ip5 en vdd vss charge_pump
xdelay up upb dn dnb ref a b ib_dn ip0 ip1 ip2 ip3 ip4 ip5 alpha0 alpha1 alpha2 alpha3 en vdd vss delay_network
* pump lines run to both pumps, about 150 um each
cw_up up vss 12f
cw_upb upb vss 12f
cw_dn dn vss 12f
cw_dnb dnb vss 12f

* FILTER
xcaps a b vss filter_caps
xpreset preset_en sel0 sel1 a b vdd vss preset
* b runs from the pumps to the regulator, about 200 um
cw_b b vss 15f

* REGULATOR AND RING
xldo b vreg ib_ldo pd vdd vss ldo
xring vreg band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring

* OUTPUT BUFFERS
* Opposite stages carry equal loads: stage 0 and 2 drive two outputs each,
* stage 1 the divider feed and stage 3 a dummy with the same input.
xbuf0 p0 p4 clk0 vdd vss level_buffer
xbuf180 p4 p0 clk180 vdd vss level_buffer
xbuf90 p2 p6 clk90 vdd vss level_buffer
xbuf270 p6 p2 clk270 vdd vss level_buffer
xbufdiv p1 p5 ring_clk vdd vss level_buffer
xbufdummy p3 p7 dummy vdd vss level_buffer
* dummy output wire, as long as the divider feed
cw_dummy dummy vss 10f

* DIVIDER
xprescaler ring_clk mc prescaled vdd vss prescaler
xcounter prescaled s0 s1 s2 mc div_clk vdd vss program_counter
* divider feed and divided clock, about 100 um each
cw_ring_clk ring_clk vss 8f
cw_div div_clk vss 10f
.ends pll_core
