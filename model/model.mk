# model.mk - the C++ loop model: build/model/surfclock_model and its tests build/model/model_tests,
# linked with the logic Verilated from rtl/*.sv (top surfclock_logic) into build/model/vlogic/
# (generated code, never committed). Included by the top Makefile; paths from the repository's root.
# MODEL_RTL may name other sources of the same top (a development stand-in); an empty list fails.
model_goal := $(.DEFAULT_GOAL)

MODEL_CXX      ?= g++
MODEL_CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
MODEL_RTL      ?= $(wildcard rtl/*.sv)
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_VDIR := build/model/vlogic
MODEL_LIB  := params table filter smallsignal noise logic loop lock compare sweep
MODEL_OBJ  := $(MODEL_LIB:%=build/model/%.o)
MODEL_VLIBS := $(MODEL_VDIR)/libVsurfclock_logic.a $(MODEL_VDIR)/libverilated.a
MODEL_INC  := -Imodel -isystem $(MODEL_VDIR) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

.PHONY: model-build model-test

model-build: build/model/surfclock_model build/model/model_tests build/model/libsurfclock_model.a

# the model as a library for benches that close their loops around it (tb/): link it with
# $(MODEL_VLIBS) -pthread and compile with $(MODEL_INC)
build/model/libsurfclock_model.a: $(MODEL_OBJ)
	rm -f $@
	ar rcs $@ $^

# the logic, Verilated and compiled by Verilator's own make (its default flags, no -march)
$(MODEL_VDIR)/libVsurfclock_logic.a $(MODEL_VDIR)/libverilated.a &: $(MODEL_RTL) model/model.mk | build/model/
	@test -n "$(MODEL_RTL)" || { echo "model: no logic sources (rtl/*.sv): the model wraps surfclock_logic" >&2; exit 1; }
	rm -rf $(MODEL_VDIR)
	verilator --cc --build -j 1 -O2 -Wno-fatal --top-module surfclock_logic --Mdir $(MODEL_VDIR) $(MODEL_RTL)

build/model/surfclock_model: $(MODEL_OBJ) build/model/main.o $(MODEL_VLIBS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $(MODEL_OBJ) build/model/main.o $(MODEL_VLIBS) -pthread

build/model/model_tests: $(MODEL_OBJ) build/model/tests.o $(MODEL_VLIBS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $(MODEL_OBJ) build/model/tests.o $(MODEL_VLIBS) -pthread

build/model/logic.o: model/logic.cpp model/logic.hpp $(MODEL_VLIBS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INC) -c -o $@ $<

build/model/%.o: model/%.cpp $(wildcard model/*.hpp) | build/model/
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INC) -c -o $@ $<

build/model/:
	mkdir -p $@

# the tests on their committed inputs (tests/cases/model); "N passed, N failed", non-zero on a failure
# that is not a listed miss in signoff/pending (a `model_tests` row naming the case in quotes)
model-test: build/model/model_tests
	build/model/model_tests tests/cases/model signoff/pending

# the model's two plots from a parameter file (the model bench's, at CORNER): the lock transient at
# N = 20 and the output phase noise by source, into doc/plots/ (model/plot_model.py, ImageMagick)
.PHONY: model-plots
model-plots: build/model/surfclock_model
	@test -n "$(PARAMS)" || { echo "model-plots: PARAMS=FILE (a parameter file) is needed" >&2; exit 1; }
	build/model/surfclock_model run $(PARAMS) --n 20 --trace build/model/lock_$(or $(CORNER),tt).txt
	build/model/surfclock_model noise $(PARAMS) > build/model/noise_$(or $(CORNER),tt).txt
	python3 model/plot_model.py lock build/model/lock_$(or $(CORNER),tt).txt doc/plots/lock_$(or $(CORNER),tt).png "$(PARAMS), N = 20, model"
	python3 model/plot_model.py noise build/model/noise_$(or $(CORNER),tt).txt doc/plots/noise_$(or $(CORNER),tt).png "$(PARAMS), model estimate"

# the start-up from reset as a timed sequence (model with the Verilated logic; the logic bench's tt
# set, N = 20): `surfclock_model run --trace` (the pins and the sequencer's and search's flops a
# reference edge), then model/startup.py writes the events' table and figures to
# doc/results/startup-tt.txt and model/plot_model.py the plot doc/plots/startup_tt.png
STARTUP_PARAMS := tests/cases/logic/tt.params
.PHONY: startup
startup: build/model/surfclock_model
	mkdir -p build/startup
	build/model/surfclock_model run $(STARTUP_PARAMS) --n 20 --trace build/startup/trace_tt.txt > build/startup/run_tt.txt
	python3 model/startup.py build/startup/trace_tt.txt build/startup/run_tt.txt \
	  "build/model/surfclock_model run $(STARTUP_PARAMS) --n 20 --trace build/startup/trace_tt.txt" > build/startup/startup-tt.txt
	cp build/startup/startup-tt.txt doc/results/startup-tt.txt
	python3 model/plot_model.py startup build/startup/trace_tt.txt doc/plots/startup_tt.png \
	  "tt, N = 20, model with the Verilated logic (make startup)"
	@cat doc/results/startup-tt.txt

ifneq ($(notdir $(firstword $(MAKEFILE_LIST))),model.mk)
.DEFAULT_GOAL := $(model_goal)
endif
