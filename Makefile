# surf-clock: every build, bench and test as a target.
#   make test      the project's test command: unit tests, then signoff run on each configuration
#   make loop      the main job: the whole-loop transistor bench at tt, printing its figures
SHELL := /bin/bash
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = signoff sim signoff/surfclock.toml

.PHONY: all meas unit test signoff loop osc pump behav preset-settle divcount outbuf-glitch \
        pump-recovery hdr clean

all: meas

include meas/meas.mk

meas: build/meas/pllmeas build/meas/meas_tests

# unit tests of the measurements (ends with "N passed, N failed")
unit: build/meas/meas_tests
	build/meas/meas_tests

# signoff on each configuration in signoff/; only SIGNOFF PASS is signed off
signoff: meas
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: unit signoff

# main job: the loop bench at one corner (default tt), as signoff runs it: the settling run with a
# behavioural oscillator and divider, then the transistor run started in lock (benches/loop.sh)
loop: meas
	$(SIM) loop --corner $(CORNER) --samples 0 -j 1 --out build/loop/so_$(CORNER)

# the whole loop settled on transistors alone (about 29 min of one core at tt, over an hour at
# ff_cold), outside signoff; figures in doc/results/loop-full-$(CORNER).txt
.PHONY: loop-full
loop-full: meas
	bash benches/loop_full.sh $(CORNER)

osc:
	$(SIM) osc --corner $(CORNER)

pump:
	$(SIM) pump --corner $(CORNER)

# behavioural closure of the plan's loop (benches/behav/)
behav: meas
	bash benches/behav/run.sh

# design benches outside signoff, at $(CORNER); results in doc/results/
hdr:
	bash benches/corner.sh $(CORNER) build/hdr

preset-settle outbuf-glitch pump-recovery: meas
	bash benches/run_deck.sh $@ $(CORNER)

# loop gain and phase margin of the pump's four local loops (benches/pump_loops.sp) at
# $(CORNER): the deck includes a loop-break copy of blocks/cp.sp written here, with each
# amplifier's feedback gate on its own net (bk_x, bk_vdm, bk_vlp, bk_vhn); the check fails if
# any of the four breaks is missing
.PHONY: pump-loops
pump-loops:
	mkdir -p build/pump_loops
	sed -e 's/^\(XM1 \+na \+\)x /\1bk_x /' -e 's/^\(XMmb \+mdb \+\)vdm /\1bk_vdm /' \
	    -e 's/^\(XMrb \+rdb \+\)vlp /\1bk_vlp /' -e 's/^\(XMhb \+hdb \+\)vhn /\1bk_vhn /' \
	    blocks/cp.sp > build/pump_loops/cp_loops.sp
	test "$$(grep -c ' bk_' build/pump_loops/cp_loops.sp)" = 4
	bash benches/run_deck.sh $@ $(CORNER)

# the pump driven by the PFD in lock, 2 us at vctrl 0.70, 0.80, 0.90 V (benches/pump_pulse.sp)
.PHONY: pump-pulse
pump-pulse:
	bash benches/run_deck.sh $@ $(CORNER)

# the osc bench's clk load (the divider's and output stage's gates on clk) against the whole
# divider and output stage, window points at one corner on two cores (benches/osc_loadcheck.sh)
.PHONY: osc-loadcheck
osc-loadcheck:
	bash benches/osc_loadcheck.sh $(CORNER)

# doc/plots/tuning_CORNER.png from the osc bench's design run (doc/results/osc-CORNER.txt)
.PHONY: plots
plots:
	python3 benches/plot_tuning.py $(CORNER)

# the divider at 1.25 x the ring's highest frequency (band 0, vtune = vdd) of the osc bench at
# each corner: 2096 MHz at tt, 1483 MHz at ss_hot (osc bench in signoff), 2904 MHz at ff_cold
# (osc bench's design run); schematic
FCLK_tt := 2.62e9
FCLK_ss_hot := 1.85e9
FCLK_ff_cold := 3.63e9
FCLK ?= $(FCLK_$(CORNER))
divcount: meas
	DECK_ARGS="-D fclk=$(FCLK)" bash benches/run_deck.sh $@ $(CORNER)

clean:
	rm -rf build
