# kiecol: build, simulate, draw and sign off one readout column.
# Only a last line 'SIGNOFF PASS' of `signoff run` is signed off.

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := cg ramp noise settle testmode loop mismatch seqrun startup model
BLOCKS := ctia_op col_settle tref_ron ls_delay
CORNER ?= tt
B ?= cg

# A .spiceinit for the project's own ngspice runs outside signoff: the kit's, one thread a run.
SPICEINIT := build/spiceinit/.spiceinit
NGSPICE := SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 ngspice -b

.PHONY: all rtl sim corners crossings testmode model linearity bright seq flow plots test bench blocks powerup refnoise ls-weak check clean
all: rtl

$(SPICEINIT): $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	mkdir -p $(dir $@)
	cp $< $@
	echo 'set num_threads=1' >> $@

# The sequencer, compiled for ngspice's d_cosim with Icarus (ivlng).
rtl: build/rtl/kiecol_ctrl.vvp
build/rtl/kiecol_ctrl.vvp: rtl/kiecol_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s kiecol_ctrl -o $@ $<

# the main job at tt: a normal read of the eight pixels, the array extracted, a line a pixel
sim: layout $(SPICEINIT)
	@signoff extract signoff/kiecol_array.toml pixel_array > build/sim-extract.log
	@mkdir -p build/sim; (echo "readout, the drawn array extracted (its netlist first: the first definition wins)"; \
	  echo ".include $(CURDIR)/build/extracted/pixel_array.spice"; tail -n +2 benches/readout.spice) > build/sim/readout.spice
	@echo "== normal read at tt, the array extracted, one line a pixel (benches/readout.spice)"
	@set -o pipefail; cd benches && stdbuf -oL env $(NGSPICE) ../build/sim/readout.spice 2> ../build/sim-readout.err \
	  | grep --line-buffered -E '^(out|gain)_'

# every bench at every corner of its rows (signoff sim, not a sign-off)
corners: rtl layout
	for b in $(BENCHES); do signoff sim signoff/kiecol.toml $$b || exit 1; done

# crossings the locked corners leave out: each block's shortest bench, table in doc/crossings.md
crossings: rtl layout
	python3 crossings/run.py

# the test mode at tt: one pixel against a known charge, then the sequencer's whole column and the
# tester's gains from its record
SEQRUN_TT := build/signoff/kiecol.sim.seqrun/spec/seqrun/tt
testmode: rtl layout
	signoff sim signoff/kiecol.toml testmode --corner tt
	signoff sim signoff/kiecol.toml seqrun --corner tt
	@echo "== the tester on the sequencer's record ($(SEQRUN_TT)/testmode.rec)"
	python3 -m tester $(SEQRUN_TT)/testmode.rec

# the real-number model at tt, each parameter with the block simulation it came from
MODEL_TT := build/signoff/kiecol.sim.model/spec/model/tt
model: rtl layout
	signoff sim signoff/kiecol.toml model --corner tt
	@grep '^param' $(MODEL_TT)/command.log

# the whole swing by the model at tt, with the noise bench's read noise (too long for CI)
linearity: model
	signoff sim signoff/kiecol.toml noise --corner tt
	python3 benches/linearity.py $(MODEL_TT)/model.params build/signoff/kiecol.sim.noise/spec/noise/tt/run.log build/linearity

# a read under steady light up to 100 times the full-scale rate, on the transistors at tt (DR-10)
bright: layout
	signoff sim signoff/kiecol.toml bright --corner tt
	@grep -E '^(bright |turn_back|out_)' build/signoff/kiecol.sim.bright/spec/bright/tt/run.log

# the sequencer's logic: reset test and the self-checking bench around the model (Icarus)
seq:
	signoff sim signoff/kiecol.toml seqreset
	signoff sim signoff/kiecol.toml seqbench

# the sequencer through the kit's OpenROAD flow
flow:
	signoff sim signoff/kiecol.toml flow

# the datasheet's curves (doc/*.png) from the runs in build/: after make check, make linearity and make bright
plots:
	python3 -m pip install -q matplotlib
	python3 doc/plots.py

# the tester's gain extraction: pytest from PyPI
test:
	python3 -m pip install -q pytest
	python3 -m pytest -q -p no:cacheprovider tests

# one bench at one corner: make bench B=cg CORNER=tt
bench: rtl layout
	signoff sim signoff/kiecol.toml $(B) --corner $(CORNER)

# block benches at tt
blocks:
	for b in $(BLOCKS); do signoff sim signoff/kiecol.toml $$b --corner tt || exit 1; done

# the bias block's power-up from IBIAS = 0 (DR-7)
powerup:
	signoff sim signoff/kiecol.toml bias_start --corner tt

# noise that VS, TREFH and IBIAS may carry for 1 e- each (LR-8), at the read noise's worst corner
refnoise: layout
	signoff sim signoff/kiecol.toml refnoise --corner slow_hot_low_res

# the level shifter at slow_cold, then at VDD 3.6 V against VDDD 1.08 V (DR-13)
ls-weak:
	signoff sim signoff/kiecol.toml ls_delay --corner slow_cold

# CI's test command: the main configuration on all cores but one, and beside it the drawn blocks'
# configurations one after another on the last (the column's first, the longest); then the input node's
# wiring (LR-4). Each run's log is printed whole, blocks first, after the runs end.
BLOCK_CONFIGS := signoff/kiecol_column.toml $(filter-out signoff/kiecol.toml signoff/kiecol_column.toml,$(CONFIGS))
check: rtl layout
	@n=$$(nproc); j=$$(( n > 2 ? n - 1 : 1 )); status=0; \
	echo "signoff run signoff/kiecol.toml -j $$j" > build/signoff-kiecol.log; \
	signoff run signoff/kiecol.toml -j $$j >> build/signoff-kiecol.log 2>&1 & main=$$!; \
	for c in $(BLOCK_CONFIGS); do \
	  echo "signoff run $$c -j 1" > build/signoff-$$(basename $$c .toml).log; \
	  signoff run $$c -j 1 >> build/signoff-$$(basename $$c .toml).log 2>&1 || status=1; \
	done; \
	wait $$main || status=1; \
	for c in $(BLOCK_CONFIGS) signoff/kiecol.toml; do echo "== $$(head -1 build/signoff-$$(basename $$c .toml).log)"; \
	  tail -n +2 build/signoff-$$(basename $$c .toml).log; done; \
	[ $$status = 0 ] || { echo "== a configuration failed"; exit 1; }
	@echo "== input node wiring of the drawn array (LR-4)"; $(MAKE) --no-print-directory input-wiring
	@echo "== pytest: the tester's gain extraction"; $(MAKE) --no-print-directory test
	@echo "== open items (signoff/pending)"; cat signoff/pending

# the drawn blocks from the kit's PCells, the array's input node wiring (LR-4) and the blocks' pictures
# The kit's PCell library writes and deletes its preprocessed modules in TMPDIR at every start: two
# KLayout runs at once (the faults' builds) race on /tmp, so each tree keeps its own.
KLAYOUT_TMP := $(CURDIR)/build/tmp
KLAYOUT_RUN := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KLAYOUT := $(KLAYOUT_RUN) -r
.PHONY: layout input-wiring layout-plot floorplan
layout:
	$(KLAYOUT) layout/pixel_array.py
	$(KLAYOUT) layout/buffer.py
	$(KLAYOUT) layout/cds.py
	$(KLAYOUT) layout/col_load.py
	$(KLAYOUT) layout/bias.py
	$(KLAYOUT) layout/tref_sw.py
	$(KLAYOUT) layout/ls.py
	$(KLAYOUT) layout/column.py

input-wiring: layout
	signoff extract signoff/kiecol_array.toml pixel_array
	python3 layout/input_wiring.py

layout-plot: layout
	for b in pixel_array buffer cds col_load bias tref_sw ls column; do \
	  $(KLAYOUT_RUN) -rd block=$$b -r layout/plot_layout.py || exit 1; \
	done

# the column's floorplan (doc/floorplan.png)
floorplan:
	python3 -m pip install -q matplotlib
	python3 doc/floorplan.py

clean:
	rm -rf build
