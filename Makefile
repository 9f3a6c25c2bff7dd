# surf-clock: every build, bench and test as a target.
#   make test      the project's test command: unit tests, the model's tests, then signoff run on each configuration
#   make loop      the main job: the whole-loop transistor bench at tt, printing its figures
SHELL := /bin/bash
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM = signoff sim signoff/surfclock.toml

.PHONY: all meas unit test signoff loop osc pump behav preset-settle divcount outbuf-glitch \
        pump-recovery hdr clean

all: meas model-build layout pex

# the pump's layout: layout/cp.py places the kit's PCells (KLayout, technology sg13g2) and writes
# build/layout/cp.gds (never committed); signoff/cp.toml checks it (DRC, LVS, extraction, its row)
PDK_ROOT ?= /opt/pdk
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
.PHONY: layout layout-png
layout: build/layout/cp.gds
build/layout/cp.gds: layout/cp.py blocks/cp.sp
	$(KLAYOUT) -rd out=$@ -r layout/cp.py

# the pump's netlist that signoff simulates (extracted = ... in signoff/cp.toml and surfclock.toml):
# signoff's extraction less the rppd bodies' own capacitance (layout/pex.sh). Every target that
# simulates the pump through signoff's configuration (loop, r10-loop, model, pump, signoff,
# pump-pulse-extracted) has it as a prerequisite, so a fresh clone draws and extracts the pump
# first, and again whenever layout/cp.py or blocks/cp.sp is newer than the netlist
.PHONY: pex
pex: build/extracted/cp_pex.spice
build/extracted/cp_pex.spice: build/layout/cp.gds blocks/cp.sp layout/pex.sh
	bash layout/pex.sh

# doc/plots/cp_layout.png from build/layout/cp.gds (layout/png.py)
layout-png: build/layout/cp.gds
	$(KLAYOUT) -rd gds=build/layout/cp.gds -rd png=doc/plots/cp_layout.png -r layout/png.py

# doc/results/area-estimate.txt: each block's area estimated from its devices (the kit's PCells at
# the schematic's sizes) at the drawn pump's density (layout/area_estimate.py); the pump's own
# drawn area beside it
.PHONY: area
area: build/layout/cp.gds
	$(KLAYOUT) -rd out=doc/results/area-estimate.txt -r layout/area_estimate.py

include meas/meas.mk

# the C++ loop model (model/model.mk): `make model-build` builds build/model/surfclock_model and
# build/model/model_tests around the logic Verilated from rtl/*.sv; `make model-test` runs the tests
include model/model.mk

meas: build/meas/pllmeas build/meas/meas_tests

# unit tests of the measurements (ends with "N passed, N failed")
unit: build/meas/meas_tests
	build/meas/meas_tests

# signoff on each configuration in signoff/; only SIGNOFF PASS is signed off
signoff: meas layout pex
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: unit model-test signoff

# main job: the loop bench at one corner (default tt) and N (default 20, the row's run; 10 to 20,
# checked before any simulation), as signoff runs it: the settling run with a behavioural
# oscillator and divider, the transistor run started in lock, the model against its 1 ns step
# (benches/loop.sh). benches/loop/sim_follow.sh shows the bench's progress while it runs (signoff
# keeps it in the run folder's command.log) and exits 0 when every row of the bench printed
N ?= 20
loop: meas model-build pex
	@bash benches/loop/sim_follow.sh loop $(CORNER) $(N) build/loop/so_$(CORNER)$(if $(filter-out 20,$(N)),_n$(N))

# design review R10: the whole loop with vtune near the pump's headroom limit at ss_hot (125 C,
# 1.14 V): band 2 by override at N = 18 (900 MHz) locks near 0.88 V there (the bench model's ss_hot
# ring table: band 2 runs 809 MHz at 0.80 V and 919 MHz at 0.90 V); figures in
# doc/results/loop-n18-b2-ss_hot.txt
.PHONY: r10-loop
r10-loop: meas model-build pex
	@LOOP_BAND=2 bash benches/loop/sim_follow.sh loop ss_hot 18 build/loop/so_r10_ss_hot

# the model bench at one corner (default tt): every block measured by short runs at the corner
# (benches/loop/params.sh), the noise lines, the model's sweep (benches/loop.sh model)
.PHONY: model
model: meas model-build pex
	@bash benches/loop/sim_follow.sh model $(CORNER) 20 build/loop/so_model_$(CORNER)

# the whole loop settled on transistors alone (about 29 min of one core at tt, over an hour at
# ff_cold), outside signoff; figures in doc/results/loop-full-$(CORNER).txt
.PHONY: loop-full
loop-full: meas
	bash benches/loop_full.sh $(CORNER)

osc:
	$(SIM) osc --corner $(CORNER)

# every MOS device's terminal voltages in the whole loop in lock (benches/loop.sh stress) at
# $(CORNER) (the row's: CORNER=ff_cold, and TEMP=125 for its hot end). The run folder's
# stress_devices.txt lists the devices nearest the kit's 1.6 V
.PHONY: stress
stress: meas pex
	$(SIM) stress --corner $(CORNER)$(if $(TEMP), --at temp=$(TEMP))

pump: pex
	$(SIM) pump --corner $(CORNER)

# behavioural closure of the plan's loop (benches/behav/)
behav: meas
	bash benches/behav/run.sh

# design benches outside signoff, at $(CORNER); results in doc/results/
hdr:
	bash benches/corner.sh $(CORNER) build/hdr

# the v2i's transconductance over the window as the loop drives it (benches/v2i_gm.sp), the spread
# behind the bandwidth rows (design review F9)
.PHONY: v2i-gm
v2i-gm:
	bash benches/run_deck.sh $@ $(CORNER)

preset-settle outbuf-glitch pump-recovery: meas
	bash benches/run_deck.sh $@ $(CORNER)

# loop gain and phase margin of the pump's four local loops (benches/pump_loops.sp) at
# $(CORNER), vtune 0.80 V and 0 (iref from the ring's tail line): the deck includes a loop-break copy of blocks/cp.sp written here, with each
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

# the pump driven by the PFD in lock, 2 us at vctrl 0.70, 0.80, 0.90 V, iref from the ring's tail
# line at vtune 0.80 V (benches/pump_pulse.sp, benches/tailfeed.sp). With OVERLAP given (make
# pump-pulse OVERLAP=250p, and VLIST, SKEW) both take UP and DN together for OVERLAP in place of
# the PFD: the overlap bench below (pump-overlap, pump-overlap-extracted)
.PHONY: pump-pulse pump-pulse-extracted
pump_overlap_given := $(filter command line environment,$(origin OVERLAP))
pump-pulse:
ifneq ($(pump_overlap_given),)
	@$(MAKE) --no-print-directory pump-overlap
else
	bash benches/run_deck.sh $@ $(CORNER)
endif

# the same on the drawn pump: its extracted netlist (make pex) in place of blocks/cp.sp
# (doc/results/pump-pulse-extracted-$(CORNER).txt)
pump-pulse-extracted: pex
ifneq ($(pump_overlap_given),)
	@$(MAKE) --no-print-directory pump-overlap-extracted
else
	CP_NETLIST=build/extracted/cp_pex.spice bash benches/run_deck.sh pump-pulse $(CORNER)
endif

# the PFD's UP and DN duty over +-19 ns of phase error at reference duty 30, 50, 70 % and fb high
# 8 and 10 ns (N = 10, 20), the pump as its load (benches/pfd_sweep.sh; design review F10); fails
# if both outputs stay high beyond the reset pulse or UP less DN is not monotone; results in
# doc/results/pfd-sweep-$(CORNER).txt
.PHONY: pfd-sweep
pfd-sweep:
	bash benches/pfd_sweep.sh $(CORNER)

# the osc bench's clk load (the divider's and output stage's gates on clk) against the whole
# divider and output stage, window points at one corner on two cores (benches/osc_loadcheck.sh)
.PHONY: osc-loadcheck
osc-loadcheck:
	bash benches/osc_loadcheck.sh $(CORNER)

# the bias with the blocks it drives (preset, loop filter, v2i) powered up from 0 V by supply ramps
# of 10 ns to 1 ms at $(CORNER) (benches/bias_ramp.sp, also signoff's bench bias_ramp); the preset
# tap 1.5 us after the supply is up, in doc/results/bias-ramp-$(CORNER).txt. The corners of
# benches/corner.sh, x_ss_lo among them
.PHONY: bias bias-ramp
bias bias-ramp:
	bash benches/run_deck.sh $@ $(CORNER)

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

# the logic's bench (signoff bench `logic`, tb/logic.sh): the self-checking bench around the C++
# loop model (tb/logic_bench.cpp, built afresh from rtl/*.sv and model/ by tb/logic.mk into
# build/logic/bench/) on the parameter sets in tests/cases/logic/, the directed sequence check and
# the Icarus reset test; prints failures = N and unknown_outputs = N
include tb/logic.mk
.PHONY: logic logic-build
logic-build: build/logic/bench/logic_bench
logic:
	bash tb/logic.sh

# doc/results/modes-tt.txt: the logic bench's cases with the times and frequencies that each saw
# (its `saw:` lines: lock at N = 10, 15, 20, band override, bypass, pd and back, N changed in lock,
# cal_fail, the reference lost), from one run of tb/logic.sh (model with the Verilated logic)
.PHONY: modes
modes:
	mkdir -p build/modes
	bash tb/logic.sh > build/modes/logic.txt
	{ echo "# the logic bench's cases and what each saw: tb/logic.sh (make logic), model with the Verilated"; \
	  echo "# logic on tests/cases/logic/tt.params (-40 C and 125 C sets for the drift cases); written by make modes"; \
	  echo "# on $$(date -u +%Y-%m-%d); each case's checks are in the bench's own output"; \
	  grep -E '^(case |  saw: |# [0-9]+ cases|# directed)' build/modes/logic.txt; \
	  grep -E '^[a-z_]+ = [0-9]+$$' build/modes/logic.txt; } > doc/results/modes-tt.txt
	@grep -q '^failures = 0$$' doc/results/modes-tt.txt || { echo "make modes: the logic bench failed"; exit 1; }

# the logic's OpenROAD flow (signoff bench `flow`, flow/flow.sh): the kit's stock flow (ORFS) on
# IHP SG13G2 with flow/config.mk and flow/constraint.sdc in build/flow, then the routed slack at
# the slow and fast corners, the router's violations, the flow's time and the layout's areas
.PHONY: flow flow-png
flow:
	bash flow/flow.sh

# doc/plots/logic_layout.png from the flow's routed GDS (make flow first), by layout/png.py, then
# cut to 32 colours (ImageMagick) to keep the committed picture small
FLOW_GDS := build/flow/results/ihp-sg13g2/surfclock_logic/base/6_final.gds
flow-png:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$(KLAYOUT) -rd gds=$(FLOW_GDS) -rd png=build/flow/logic_layout.png -rd texts=0 -rd width=400 -r layout/png.py
	convert build/flow/logic_layout.png -colors 32 PNG8:doc/plots/logic_layout.png

# the jitter estimate's noise at $(CORNER) (design run, schematic): the self-test of its readings,
# then benches/loop/noise.sh on a copy of NOISE_PARAMS (the model bench's parameter file, or by
# default the model's committed design test input at that corner) appends the free-running phase
# noise by source and the pump's noise (ring ISF and .noise);
# figures in doc/results/noise-$(CORNER).txt (NOISE_CHECK=1 adds the doubled-setting variants);
# then the model's closed-loop noise by source and doc/plots/phase_noise_$(CORNER).png
NOISE_PARAMS ?= tests/cases/model/design_$(CORNER).params
.PHONY: noise
noise: build/model/surfclock_model
	bash benches/loop/noise.sh --selftest
	bash benches/loop/noise.sh --design $(CORNER) $(NOISE_PARAMS) $(if $(NOISE_CHECK),check)
	build/model/surfclock_model noise build/noise/$(CORNER)/params.txt > build/noise/$(CORNER)/closed_loop.txt
	{ echo "# closed loop (build/model/surfclock_model noise on that file; model)"; \
	  grep -E '^jitter_ps' build/noise/$(CORNER)/closed_loop.txt; \
	  for v in $(if $(NOISE_CHECK),kicks64 held24 steps400 dq5fc); do \
	    build/model/surfclock_model noise build/noise/$(CORNER)-$$v/params.txt | \
	      awk -v v=$$v '$$1 == "jitter_ps" { print "jitter_ps_" v " = " $$3; f = 1 } END { exit !f }' || exit 1; done; \
	} >> doc/results/noise-$(CORNER).txt
	python3 benches/plot_noise.py $(CORNER) build/noise/$(CORNER)/closed_loop.txt \
	  "make noise CORNER=$(CORNER) on $(notdir $(NOISE_PARAMS)) with the noise of benches/loop/noise.sh (design run)"

clean:
	rm -rf build

# the pump and its filter with UP and DN driven together for OVERLAP (default 250p) every 20 ns
# for 2 us, vctrl at VLIST mV (default 800; e.g. VLIST=700,800,900), iref from the ring's tail
# line (benches/pump_overlap.sp through benches/pump_overlap.sh; design review F13): the net
# charge a cycle over the PFD's whole reset budget, 150 to 250 ps. Results in
# doc/results/pump-overlap[-extracted]-$(OVERLAP)-$(CORNER).txt; pump-pulse stays the PFD-driven run.
# SKEW (e.g. 15p) starts UP that much before DN (its pulse that much longer): the gain near lock is
# (Q(SKEW) - Q(0)) / SKEW (results ...-$(OVERLAP)-s$(SKEW)-$(CORNER).txt)
OVERLAP ?= 250p
VLIST ?= 800
SKEW ?=
.PHONY: pump-overlap pump-overlap-extracted
pump-overlap:
	VLIST=$(VLIST) SKEW=$(SKEW) bash benches/pump_overlap.sh $(OVERLAP) $(CORNER)
pump-overlap-extracted: pex
	VLIST=$(VLIST) SKEW=$(SKEW) CP_NETLIST=build/extracted/cp_pex.spice bash benches/pump_overlap.sh $(OVERLAP) $(CORNER)
