# surf-clock: every build, bench and test as a target.
#   make test      the project's test command: unit tests, the model's tests, then signoff run on each configuration
#   make loop      the main job: the whole-loop transistor bench at tt, printing its figures
SHELL := /bin/bash
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = signoff sim signoff/surfclock.toml

.PHONY: all meas unit test signoff loop osc pump behav preset-settle divcount outbuf-glitch \
        pump-recovery hdr clean

all: meas model-build

include meas/meas.mk

# the C++ loop model (model/model.mk): `make model-build` builds build/model/surfclock_model and
# build/model/model_tests around the logic Verilated from rtl/*.sv; `make model-test` runs the tests
include model/model.mk

meas: build/meas/pllmeas build/meas/meas_tests

# unit tests of the measurements (ends with "N passed, N failed")
unit: build/meas/meas_tests
	build/meas/meas_tests

# signoff on each configuration in signoff/; only SIGNOFF PASS is signed off
signoff: meas
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: unit model-test signoff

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

# power-down and wake-up of the whole analog PLL at $(CORNER) (benches/pd.sh; design review F8):
# supply current in pd, clk_out with bypass 0 and 1, wake-up times; at tt and ff_cold also at
# 125 C; figures in doc/results/pd-$(CORNER).txt
.PHONY: pd
pd: meas
	bash benches/pd.sh $(CORNER)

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

# the logic (rtl/): Verilator lint of every module under the top, all warnings on, no waivers
RTL := $(wildcard rtl/*.sv)
.PHONY: lint
lint:
	verilator --lint-only -Wall -Irtl --top-module surfclock_logic $(RTL)

# the logic's Icarus reset test (tb/reset_test.sv): prints unknown_outputs = N, fails on any
# output bit X or Z after reset from any power-up state of the inputs
.PHONY: reset-test
reset-test:
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/reset_test.vvp $(RTL) tb/reset_test.sv
	vvp -n build/logic/reset_test.vvp

# the jitter estimate's noise at $(CORNER) (design run, schematic): benches/loop/noise.sh on a copy
# of NOISE_PARAMS (the model bench's parameter file, or by default the model's committed tt test
# input) appends the free-running phase noise by source and the pump's noise (ring ISF and .noise);
# figures in doc/results/noise-$(CORNER).txt (NOISE_CHECK=1 adds the doubled-setting variants);
# then the model's closed-loop noise by source and doc/plots/phase_noise_$(CORNER).png
NOISE_PARAMS ?= tests/cases/model/design_$(CORNER).params
.PHONY: noise
noise: build/model/surfclock_model
	bash benches/loop/noise.sh --design $(CORNER) $(NOISE_PARAMS) $(if $(NOISE_CHECK),check)
	build/model/surfclock_model noise build/noise/$(CORNER)/params.txt > build/noise/$(CORNER)/closed_loop.txt
	{ echo "# closed loop (build/model/surfclock_model noise on that file; model)"; \
	  grep -E '^jitter_ps' build/noise/$(CORNER)/closed_loop.txt; } >> doc/results/noise-$(CORNER).txt
	python3 benches/plot_noise.py $(CORNER) build/noise/$(CORNER)/closed_loop.txt

clean:
	rm -rf build
