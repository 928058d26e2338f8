arlet-clock closed loop on transistors at {corner}, started in lock
* Filled in by scripts/loop.py. The filter, the sampling capacitors and the regulator start
* from the locked state of the settling run, the counters from the state that the trial pass
* found, and the ring from one low node. A run that continues another starts from every node
* of the run before it.
{includes}
vsupply vdd 0 {supply}

* REFERENCE
vref_source ref_source 0 pwl(
{reference})
rref_source ref_source ref 50

* PUMP RELEASE
* en comes from a standard-cell output, modelled as 1 kohm
ven_source en_source 0 {enable}
ren_source en_source en 1k

* CORE
{instance}
* dn_late drives one flip-flop input of the logic and its wire
cdn_late dn_late 0 5f

* CLOCK SPINE
xspine clk0 clk90 clk180 clk270 0 clock_spine

{initial}
.options method=trap klu {options}
.control
set num_threads=1
save {saves}
tran 10p {stop} 0 {tmax}
rusage all
set wr_singlescale
set wr_vecnames
wrdata {wave} {saves}
{keep}
.endc
.end
