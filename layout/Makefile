# Draws mixer_core from the kit's Magic device generators: make -C layout
# Writes ../build/layout/*.mag and the simulation netlist mixer_core.sim.spice (never committed).
# The scripts run from the project's root.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all
all:
	cd .. && rm -rf build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl </dev/null
	test -f ../build/layout/mixer_core.mag
	cd .. && magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null
	test -f ../build/layout/mixer_core.sim.spice
