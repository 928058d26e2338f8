arlet-clock settling run at {corner}: transistor pumps, filter and regulator around a phase-domain ring
* Filled in by scripts/loop.py. The core is pll_core with the ring, the level buffers,
* the prescaler and the counters taken out; settling_ring stands in for all of them.
{includes}

{core}

* PHASE-DOMAIN RING AND DIVIDER
* The divided clock comes from an XSPICE d_osc whose rate is f(VREG)/N, both fitted to the
* ring at this corner. Its phase starts at zero, so the first rising edge comes half a
* divided period after the start. N changes at the reference edge of the chosen cycle, which
* in lock lies within the static phase of the divider edge where the counters take a new S.
* d_osc takes each step at the rate of its end point and extrapolates each edge from the
* last time point, so an edge can sit up to 7 ps off the trapezoidal phase of the same VREG
* at tt. Behavioural edges of an integrated phase were tried and dropped, because the
* truncation error control does not see a crossed edge.
.subckt settling_ring vreg div_clk vdd vss
bload vreg vss i = {load}
cload vreg vss {capacitance}
vratio ratio 0 pwl(0 {n_before} {ratio_at} {n_before} {ratio_end} {n_after})
brate rate 0 v = 1e-9*({frequency})/max(V(ratio), 1)
adivider rate divided divided_clock
.model divided_clock d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aoutput [divided] [drive] counter_output
.model counter_output dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={edge} t_fall={edge})
* output resistance and wire of the counters' last inverter
rdrive drive div_clk {resistance}
cwire div_clk vss 5f
.ends settling_ring

vsupply vdd 0 {vdd}

* REFERENCE
vref_source ref_source 0 pwl(
{reference})
rref_source ref_source ref 50

* PUMP RELEASE
* en comes from a standard-cell output, modelled as 1 kohm
ven_source en_source 0 pwl(0 0 {release} 0 {release_end} {vdd})
ren_source en_source en 1k

* CORE
{instance}
* dn_late drives one flip-flop input of the logic and its wire
cdn_late dn_late 0 5f

.ic {initial}
* tmax is the length of the run, because ngspice would otherwise hold the step to tstep. The
* truncation error and the breakpoints of the reference set the step. The run must not be
* stopped and resumed: after a resume the reference's corners are no longer breakpoints.
.options method=trap klu {options}
.control
set num_threads=1
save {saves}
tran {tstep} {stop} 0 {tmax}
rusage all
set wr_singlescale
set wr_vecnames
wrdata {wave} {writes}
{probes}
.endc
.end
