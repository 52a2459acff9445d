# sram16x16 build and test

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists layout plot plots test unit signoff checker checker-own search-full inputs crossings edge die-yield clean

all: build checker

build: netlists layout

# regenerate the array netlist and fail if it differs from the committed one
netlists:
	$(PYTHON) scripts/gen_array.py
	git diff --exit-code -- cells/sram_array.sp

# draw the word-line bank; always redrawn, since it takes seconds
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/wl_bank.py

# picture of the bank for the documents
plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py

# datasheet plots from the logs of a sign-off run
# PLOTS_OPTIONS="--bench snm --access-bench access" takes the figures from those testbenches instead of the model's
PLOTS_RUN ?= build/signoff/sram16x16
PLOTS_OPTIONS ?=

plots:
	$(PYTHON) scripts/plots.py $(PLOTS_RUN) $(PLOTS_OPTIONS)

# the checkerboard at tt, with its progress; CHECKER_MINUTES is about its CPU time in the last CI runs
CHECKER_MINUTES ?= 11

checker: build
	$(PYTHON) scripts/follow_sim.py --minutes $(CHECKER_MINUTES) \
	  --about "Checkerboard at tt: the whole transistor-level macro powers up, then 64 accesses at 50 MHz write and read both patterns" \
	  -- $(SIGNOFF) sim signoff/sram16x16.toml checker --corner tt -j $(JOBS) --out build/checker

# the checkerboard at each corner's own code instead of the code fused at sort (outside CI); the logs land in build/checker_own
checker-own: build
	$(SIGNOFF) sim benches/checker_own.toml checker_own --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/checker_own

# the full trim search at the five corners and at sort on every process (outside CI); the logs land
# in build/search_full and build/search_full_sort
search-full: build
	$(SIGNOFF) sim benches/full_search.toml full_search cheap_search --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/search_full
	$(SIGNOFF) sim benches/full_search.toml full_search cheap_search --corner tt,ss,ff,sf,fs --at vdd=1.08 --at temp=25 \
	  -j $(JOBS) --out build/search_full_sort

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

test: build unit signoff

# the inputs' setup and hold by bisection at every corner (outside CI); the logs land in build/inputs
inputs: build
	$(SIGNOFF) sim benches/inputs_measure.toml inputs_measure --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/inputs

# each block's shortest testbench once at the crossing corners; the logs land in build/crossings
CROSSING_CORNERS := ss_hv_hot,ff_lv_hot,fs_lv_hot,sf_hv_cold,ss_hv_cold,ss_bcs,ff_wcs
CROSSING_BENCHES := snm wm levels wordline ctrl column sa_offset replica

crossings: build
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  -j $(JOBS) --out build/crossings

# the transistors against the model at the edge of the trim window, at ss and fs; the logs land in build/edge
edge: build
	$(SIGNOFF) sim benches/edge.toml edge --corner ss,fs -j 2 --out build/edge

# the trim search and March C- on the model over many dies of each process (outside CI): the model's
# parameter files at sort and at each process's own corner, then DIE_YIELD_DIES dies a process; the
# logs land in build/die_yield
DIE_YIELD_DIES ?= 1000

die-yield: build
	$(SIGNOFF) sim benches/die_yield.toml die_params --corner tt,ss,ff,sf,fs --at vdd=1.08 --at temp=25 \
	  -j $(JOBS) --out build/die_yield/sort
	$(SIGNOFF) sim benches/die_yield.toml die_params --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/die_yield/corner
	$(PYTHON) scripts/die_yield.py build/die_yield --dies $(DIE_YIELD_DIES)

clean:
	rm -rf build
