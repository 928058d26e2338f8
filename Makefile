CORNER ?= tt
BLOCK ?= ring
PYTHON ?= python3
CONFIG = signoff/arlet.toml

.PHONY: loop ripple model logic bench budget layout test unit signoff plots clean

# MAIN JOB
# The whole transistor loop at one corner, outside signoff: 50 to 140 minutes of CPU.
loop:
	$(PYTHON) scripts/loop.py whole $(CORNER)

# SUPPLY RIPPLE ON THE WHOLE LOOP
# The locked loop on transistors at one N with a sine on the supply, against the same run
# without it: two runs of 150 reference cycles side by side after the model's calibration and
# the settling run, 62 minutes of CPU and 36 minutes of wall time at ss on commit 8251a92.
N ?= 10
RIPPLE_MHZ ?= 1
ripple:
	N=$(N) RIPPLE_MHZ=$(RIPPLE_MHZ) $(PYTHON) scripts/loop.py ripple $(CORNER)

# MODEL AGAINST TRANSISTORS
model:
	CORNER=$(CORNER) $(PYTHON) scripts/model_compare.py

# CALIBRATION LOGIC
# The bench fits the model at ss and ff from the block decks before it runs its cases.
logic:
	mkdir -p build/logic
	cd build/logic && yosys -q -l synth.log -c ../../scripts/logic_synth.tcl
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) scripts/logic_bench.py --strict

# ONE BLOCK AT ONE CORNER
# The ring has a bench of its own in the sign-off configuration; every other block
# has a short deck under benches/.
bench:
ifeq ($(BLOCK),ring)
	signoff sim $(CONFIG) ring --corner $(CORNER) --out build/ring-$(CORNER)
else
	scripts/deck.sh $(BLOCK) $(CORNER)
endif

# RANDOM JITTER
# The budget bench at tt: the model's fit and calibration, then about 180 kicked ring cycles
# a lock point, a short run of the PFD, divider and clk0 buffer for their edges, and .noise of
# the blocks and of held points on those edges, about 7.5 minutes of CPU. signoff sim exits non-zero
# while the row is unmet, so the table is read from the run's own figures, and a run that
# printed none fails there.
budget:
	rm -rf build/budget
	-signoff sim $(CONFIG) budget --corner tt --out build/budget
	$(PYTHON) scripts/budget_table.py build/budget

# DELAY NETWORK LAYOUT
# Draws the block into build/layout and its plot into doc/plots. Its DRC, LVS, extraction and
# the loop with the extracted block are not in this target yet.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/delay_network.tcl
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/delay_network.gds doc/plots/delay_network_layout.png

# TESTS AND SIGN-OFF
test: unit signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $$(nproc)

# PLOTS
# Drawn from the runs of the last `make test`.
RING_RUN ?= build/signoff/arlet/spec/ring/tt
LOOP_RUN ?= build/signoff/arlet/spec/loop/tt
BUDGET_RUN ?= build/signoff/arlet/spec/budget/tt
COMMIT ?= $(shell git rev-parse --short HEAD)

plots:
	mkdir -p doc/plots
	$(PYTHON) scripts/plot_ring.py $(RING_RUN) doc/plots/ring_tuning_tt.png
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock_tt.png
	$(PYTHON) scripts/plot_budget.py $(BUDGET_RUN) doc/plots/phase_noise_tt.png $(COMMIT)

clean:
	rm -rf build runs
