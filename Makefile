# Huenull build and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout main test measures logic flow signoff crossings seeds two-tone two-tone-1mhz two-tone-transmitter plots clean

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

# the logic through the kit's stock OpenROAD flow, then timed at slow and fast (doc/flow.md), in a
# folder of its own, so that a sign-off run beside it is left alone
FLOW_RUN ?= build/flow
FLOW_CORES ?= 2
flow:
	rm -rf $(FLOW_RUN)
	tclsh flow/run.tcl $(FLOW_RUN) $(FLOW_CORES)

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

# the two-tone bench's longer variants at typical without mismatch, outside CI (doc/two_tone.md): the 1 MHz
# product, and tones at the transmitter's frequency 190 MHz below the LO, about 15 CPU-minutes each. signoff sim
# exits non-zero while the iip2_transistors row misses, so make -k -j 2 two-tone runs both.
two-tone: two-tone-1mhz two-tone-transmitter

two-tone-1mhz: rtl layout
	$(SIGNOFF) sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --at fb=2.241e9 --out build/two_tone/1mhz

two-tone-transmitter: rtl layout
	$(SIGNOFF) sim signoff/records/huenull.toml two_tone --corner tt --samples 0 --at fa=1.95e9 --at fb=1.951e9 \
	    --at atone=10.5m --out build/two_tone/transmitter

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
