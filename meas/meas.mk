# meas.mk - the C++ measurements: build/meas/pllmeas and its tests build/meas/meas_tests.
# Included by the top Makefile; `make -f meas/meas.mk` works as well. Paths are
# relative to the repository's root, which is where make runs.
meas_goal := $(.DEFAULT_GOAL)

MEAS_CXX      ?= g++
MEAS_CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
MEAS_LIB  := read edges freq phase lock spur power cli
MEAS_OBJ  := $(MEAS_LIB:%=build/meas/%.o)

.PHONY: meas meas-test
meas: build/meas/pllmeas build/meas/meas_tests

build/meas/pllmeas: $(MEAS_OBJ) build/meas/pllmeas.o
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

build/meas/meas_tests: $(MEAS_OBJ) build/meas/meas_tests.o
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

build/meas/%.o: meas/%.cpp meas/meas.hpp | build/meas/
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -c -o $@ $<

build/meas/:
	mkdir -p $@

# Runs the tests on their committed inputs; exits non-zero if any failed.
meas-test: build/meas/meas_tests
	build/meas/meas_tests tests/cases/meas

# Included: leave the including Makefile's default goal alone.
ifneq ($(notdir $(firstword $(MAKEFILE_LIST))),meas.mk)
.DEFAULT_GOAL := $(meas_goal)
endif
