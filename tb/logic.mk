# logic.mk - the logic's bench (tb/logic_bench.cpp) around the C++ loop model, built from the
# sources into build/logic/bench/: rtl/*.sv Verilated afresh (top surfclock_logic), the model's
# sources (model/*.cpp but main and tests) and the bench, g++ -O2 (no -march). Included by the top
# Makefile; paths from the repository's root. LOGIC_RTL may name other sources of the same top.
LOGIC_CXX      ?= g++
LOGIC_CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
LOGIC_RTL      ?= $(wildcard rtl/*.sv)
LOGIC_BDIR     := build/logic/bench
LOGIC_VDIR     := $(LOGIC_BDIR)/vlogic
LOGIC_MODEL    := params table filter smallsignal noise logic loop lock compare sweep
LOGIC_OBJ      := $(LOGIC_MODEL:%=$(LOGIC_BDIR)/%.o) $(LOGIC_BDIR)/logic_bench.o
LOGIC_VLIBS    := $(LOGIC_VDIR)/libVsurfclock_logic.a $(LOGIC_VDIR)/libverilated.a
LOGIC_VROOT    := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
LOGIC_INC      := -Imodel -Itb -isystem $(LOGIC_VDIR) -isystem $(LOGIC_VROOT)/include -isystem $(LOGIC_VROOT)/include/vltstd

$(LOGIC_VLIBS) &: $(LOGIC_RTL) tb/logic.mk
	@test -n "$(LOGIC_RTL)" || { echo "logic-build: no logic sources (rtl/*.sv)" >&2; exit 1; }
	rm -rf $(LOGIC_VDIR)
	verilator --cc --build -j 1 -O2 -Wno-fatal --top-module surfclock_logic --Mdir $(LOGIC_VDIR) $(LOGIC_RTL)

$(LOGIC_BDIR)/logic_bench: $(LOGIC_OBJ) $(LOGIC_VLIBS)
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) -o $@ $(LOGIC_OBJ) $(LOGIC_VLIBS) -pthread

$(LOGIC_BDIR)/logic.o: model/logic.cpp model/logic.hpp $(LOGIC_VLIBS)
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) $(LOGIC_INC) -c -o $@ $<

$(LOGIC_BDIR)/logic_bench.o: tb/logic_bench.cpp tb/outstage.hpp $(wildcard model/*.hpp) | $(LOGIC_BDIR)/
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) $(LOGIC_INC) -c -o $@ $<

$(LOGIC_BDIR)/%.o: model/%.cpp $(wildcard model/*.hpp) | $(LOGIC_BDIR)/
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) $(LOGIC_INC) -c -o $@ $<

$(LOGIC_BDIR)/:
	mkdir -p $@
