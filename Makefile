# Huenull build and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout main test measures logic flow signoff crossings seeds two-tone plots clean

all: rtl layout

rtl: rtl/calibration.vvp

# the drawn core, from the kit's Magic device generators
layout:
	$(MAKE) -C layout

rtl/calibration.vvp: rtl/calibration.sv
	iverilog -g2012 -o $@ $<

# the whole circuit at typical: calibration and the two-tone after it, side by side
main: rtl layout
	tclsh benches/main.tcl $(SIGNOFF) build/main

# the project's own tests, then sign-off on every configuration
test: rtl layout measures logic signoff

measures:
	tclsh tests/run.tcl

logic:
	tclsh tb/run_test.tcl
	tclsh tb/run.tcl

# the logic through the kit's stock OpenROAD flow, then timed at slow and fast (doc/flow.md)
flow:
	tclsh flow/run.tcl

signoff: rtl layout
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	    echo "== pending rows"; cat signoff/pending; \
	done

# each block's shortest bench once at the plan's corner crossings, outside CI (doc/crossings.md)
CROSSINGS := ss_hot_low_bcs,ff_hot_low,ff_cold_high,ss_cold_low_bcs,ff_hot_high_wcs,tt_wcs,tt_bcs
crossings: rtl layout
	$(SIGNOFF) sim signoff/crossings/huenull.toml op bandwidth cmfb gain bias bias_startup trim comparator \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings

# IIP2 and the trimmed conversion of the model over 100 mismatch seeds at tt and at the corner
# where CI's samples read lowest, with the yield, outside CI (doc/seeds.md)
SEEDS_JOBS ?= 6
seeds: rtl layout
	$(SIGNOFF) sim signoff/huenull.toml model --corner tt,ss_cold --samples 100 -j $(SEEDS_JOBS) --out build/seeds
	tclsh doc/scripts/seeds.tcl build/seeds/spec/model tt ss_cold

# the two-tone IM2 transient at typical, at the calibrated code and at code 0, outside CI (doc/two_tone.md)
two-tone: rtl layout
	$(SIGNOFF) sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --at code=32,0 -j 2 --out build/two_tone

# the datasheet's plots from one whole sign-off run, outside CI. LABEL names that run (its commit),
# and PLOTS=gain,baseband,loop,imbalance draws a part of the set.
RUN ?= build/signoff/huenull
PLOTS_DIR ?= doc/plots
plots:
	@test -n "$(LABEL)" || { echo "make plots needs LABEL, the run's commit" >&2; exit 1; }
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh doc/scripts/plots.tcl $(if $(PLOTS),-only $(PLOTS)) $(RUN) $(PLOTS_DIR) "$(LABEL)"

clean:
	rm -rf build rtl/*.vvp
