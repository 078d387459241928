# kiecol: one readout column of eight CTIA pixels with true CDS, IHP SG13G2 (sg13_hv).
#   make sim       the main job at tt: a normal read of all eight pixels with a light pattern, then the
#                  test mode run by the sequencer in d_cosim; prints each pixel's output and gain
#   make corners   every bench at every corner of its rows (signoff sim; not a sign-off)
#   make testmode  the test-mode benches at tt: one pixel against a known charge, and the sequencer run
#   make bench B=cg [CORNER=tt]   one bench at one corner while designing
#   make blocks    the block benches at tt: CTIA operating point, column settling, TREF switch
#   make powerup   the bias block's power-up from IBIAS = 0 (DR-7), at tt
#   make ls-weak   the level shifter at slow_cold, whose second pass is VDD 3.6 V against VDDD 1.08 V (DR-13)
#   make check     what CI runs: build from source, then signoff run on each configuration in signoff/
# Only a last line 'SIGNOFF PASS' of `signoff run` is signed off.

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := cg ramp noise settle testmode loop mismatch seqrun
BLOCKS := ctia_op col_settle tref_ron ls_delay
CORNER ?= tt
B ?= cg

# A .spiceinit for the project's own ngspice runs outside signoff: the kit's, one thread a run.
SPICEINIT := build/spiceinit/.spiceinit
NGSPICE := SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 ngspice -b

.PHONY: all rtl sim corners testmode bench blocks powerup ls-weak check clean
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

# the sequencer's run (about 2 minutes) goes on beside the normal read (under a minute, a line a pixel)
sim: rtl layout $(SPICEINIT)
	@signoff sim signoff/kiecol.toml seqrun --corner tt > build/sim-seqrun.log 2>&1 & pid=$$!; \
	echo "== normal read at tt, one line a pixel (benches/readout.spice)"; \
	(cd benches && stdbuf -oL env $(NGSPICE) readout.spice 2> ../build/sim-readout.err | grep --line-buffered -E '^(out|gain)_'); \
	echo "== test mode by the sequencer in d_cosim at tt (benches/seqrun.spice)"; \
	wait $$pid; status=$$?; \
	grep -E '^(gain_p|t_done_us|pixels_ok)' build/signoff/kiecol.sim.seqrun/spec/seqrun/tt/run.log; \
	tail -n 2 build/sim-seqrun.log; exit $$status

corners: rtl
	for b in $(BENCHES); do signoff sim signoff/kiecol.toml $$b || exit 1; done

testmode: rtl
	signoff sim signoff/kiecol.toml testmode --corner tt
	signoff sim signoff/kiecol.toml seqrun --corner tt

bench: rtl
	signoff sim signoff/kiecol.toml $(B) --corner $(CORNER)

blocks:
	for b in $(BLOCKS); do signoff sim signoff/kiecol.toml $$b --corner tt || exit 1; done

powerup:
	signoff sim signoff/kiecol.toml bias_start --corner tt

ls-weak:
	signoff sim signoff/kiecol.toml ls_delay --corner slow_cold

# CI's test command: every configuration in signoff/, whole. Exit 1 on SIGNOFF FAIL or ERROR.
check: rtl
	@set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	done
	@echo "== open items (signoff/pending)"; cat signoff/pending

# Layout: the pixel array from the kit's PCells, its input node's wiring (LR-4) and its picture.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
.PHONY: layout input-wiring layout-plot
layout:
	$(KLAYOUT) layout/pixel_array.py

input-wiring: layout
	signoff extract signoff/kiecol_array.toml pixel_array
	python3 layout/input_wiring.py

layout-plot: layout
	$(KLAYOUT) layout/plot_layout.py

clean:
	rm -rf build
