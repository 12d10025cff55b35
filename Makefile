PYTHON ?= python3
# signoff runs one bench a core. The lane, model and logic benches start several simulations each, but each of
# those waits until the machine has a core to spare (benches/cores.py), so the machine stays full without the 40
# runnable tasks on 8 cores that made every run take 1.7 times its own CPU time. signoff starts the benches in the
# order of the rows, the flow's last of the locked ones, so the flow bench started 9 to 10 minutes in, and it routes
# on four threads.
SIGNOFF_JOBS ?= $(shell nproc)
RX_TH_JOBS ?= 2
export FLOW_CORES ?= 4

.PHONY: deps layout lane logic flow check test signoff reference sndr-sweep crossed tables plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The lane bench writes each step to stderr and to build/lane-tt/.../lane.log as it goes.
lane: deps
	signoff sim signoff/gompae.toml lane --corner tt --out build/lane-tt

# The logic bench alone: Yosys, the reset test and the cocotb cases around the model
logic: deps
	signoff sim signoff/gompae.toml logic --out build/logic

# rx_dig through OpenROAD-flow-scripts, timed at slow and fast (build/flow; FLOW_CORES threads)
flow:
	signoff sim signoff/gompae.toml flow --out build/flow

# The GDS of rx_th, built from its script and never committed, and the latch-up rule LU.b read on every
# part of each N+ Activ (the kit's deck, which signoff runs, flags only an N+ Activ that no tie reaches)
layout: deps
	$(PYTHON) layout/rx_th.py build/gds/rx_th.gds
	$(PYTHON) layout/latchup.py build/gds/rx_th.gds

check: deps test layout signoff

test: deps
	$(PYTHON) -m pytest -q tests

# rx_th's own configuration (DRC, LVS, its alpha and clock rows, two runs at a time) runs beside the receiver's at
# the same priority: at a lower one its alpha run at tt got a tenth of a core and passed its 60 minutes
signoff: layout
	signoff run signoff/rx_th.toml -j $(RX_TH_JOBS) > build/rx_th.signoff.log 2>&1 & th=$$!; \
	signoff run signoff/gompae.toml -j $(SIGNOFF_JOBS); gompae=$$?; \
	wait $$th; rxth=$$?; cat build/rx_th.signoff.log; \
	echo "rx_th: exit $$rxth, gompae: exit $$gompae"; test $$gompae -eq 0 -a $$rxth -eq 0
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Every solver candidate against the tight reference at every corner; several CPU hours, outside CI
reference: deps
	$(PYTHON) benches/reference.py all --out build/reference

# SNDR from 0.75 to 0.9 full scale at slow, beside the sndr row; about 20 CPU minutes a point
sndr-sweep:
	signoff sim signoff/gompae.toml sndr --corner slow --at fs=0.75,0.8,0.85,0.9 --out build/sndr-sweep

# The rx_clk timing, alpha, return loss and offset benches at the four crossed corners, outside CI
crossed: layout
	signoff sim signoff/crossed.toml clk_timing th rl offset --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs --out build/crossed

tables:
	$(PYTHON) sizing/sweep.py

# The routed logic of the flow bench in the last sign-off run
FLOW_GDS ?= build/signoff/gompae/spec/flow/tt/orfs/results/ihp-sg13g2/rx_dig/base/6_final.gds

# The training trace, CDR lock, bathtub and lane eye come from the model and lane benches' folders at tt, which make check
# leaves. SOURCE names the run or commit that the plots come from and is printed under each plot.
plots: layout
	test -n "$(SOURCE)" || { echo "make plots SOURCE='run of COMMIT'" >&2; exit 1; }
	$(PYTHON) doc/img/layout.py
	$(PYTHON) doc/img/layout.py $(FLOW_GDS) doc/img/rx_dig_layout.png
	$(PYTHON) doc/img/channel_loss.py --source "$(SOURCE)"
	$(PYTHON) doc/img/eye_model.py --source "$(SOURCE)"
	$(PYTHON) doc/img/training.py build/signoff/gompae/spec/model/tt --source "$(SOURCE)"
	$(PYTHON) doc/img/cdr_lock.py build/signoff/gompae/spec/model/tt --source "$(SOURCE)"
	$(PYTHON) doc/img/eye_lane.py build/signoff/gompae/spec/lane/tt/eye.json --source "$(SOURCE)"
	$(PYTHON) doc/img/pi_linearity.py build/signoff/gompae/spec/pi --source "$(SOURCE)"

clean:
	rm -rf build
