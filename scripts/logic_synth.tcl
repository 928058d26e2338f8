yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file exists $liberty]} {
  error "missing Liberty file $liberty"
}

# READ AND ELABORATE
read_slang {*}[lsort [glob [file join $root rtl *.sv]]] --top arlet_cal
hierarchy -check -top arlet_cal

# GENERIC SYNTHESIS
synth -top arlet_cal -flatten
select -assert-none {t:$_DLATCH*} {t:$dlatch} {t:$adlatch} {t:$_SR_*} {t:$sr} {t:$_DLATCHSR_*} {t:$dlatchsr}

# MAPPING TO THE STANDARD CELLS
# The low-power and probe cells are left out, as in the flow's own list.
read_liberty -lib $liberty
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean
hierarchy -check -top arlet_cal
stat -liberty $liberty

# CHECKS
# Every cell must be a standard cell and none may be a latch or a clock gate.
select -assert-none t:* t:sky130_fd_sc_hd__* %d
select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp* \
  t:sky130_fd_sc_hd__sdlclkp*
select -assert-min 1 t:sky130_fd_sc_hd__df*
