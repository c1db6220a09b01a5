# Simulation netlist of the drawn core: flat, capacitance only, parallel fingers merged
# Writes build/layout/mixer_core.sim.spice; run from the project's root after mixer_core.tcl.

set ports {VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL}

# RF, LO, SP/SN, baseband, top and loop nets, by their labels in the top cell
set listed {
    RFP RFN LOP LON BBP BBN IBCM VREFO VREFS PARK
    SP SN PG TOPP TOPN SDP SDN KP KN SENSE XS XR CZ TO TP TOA TPA PARKB
}

crashbackups stop
drc off
cd build/layout
load mixer_core
select top cell
expand
flatten mixer_core_flat
load mixer_core_flat
select top cell

# Fingers in parallel become one device, which draws the mismatch of their whole area.
extract no resistance
extract do aliases
extract all

# Magic writes the coupling lines in a different order from run to run, and ext2spice then names
# nets and orders elements differently, which moves the simulator's pivoting. Sorted, the netlist
# is the same every time.
set input [open mixer_core_flat.ext r]
set lines [split [string trimright [read $input] \n] \n]
close $input
set couplings [lsort [lsearch -all -inline -glob $lines {cap *}]]
set first [lsearch -glob $lines {cap *}]
if {$first < 0 || [lsearch -glob [lrange $lines [expr {$first + [llength $couplings]}] end] {cap *}] >= 0} {
    puts stderr "Error: the coupling lines of mixer_core_flat.ext are not one block"
    exit 1
}
set lines [lreplace $lines $first [expr {$first + [llength $couplings] - 1}] {*}$couplings]
set output [open mixer_core_flat.ext w]
puts $output [join $lines \n]
close $output

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice -o mixer_core_flat.spice

# schematic's port order on the subcircuit line, and each MOS merged by Magic as M copies written as
# one device of M fingers, since copies with m would share one mismatch draw
proc scaled {value factor} {
    regexp {^([0-9.eE+-]+)([a-z]*)$} $value -> number unit
    return "[expr {$number * $factor}]$unit"
}

# Magic gives each rppd body a node of its own, joined to the circuit by capacitance alone: the
# body's capacitance would float, and the operating point would find a singular matrix. Each
# capacitor at a body is split in halves to the resistor's two ends, as a pi section.
set ends [dict create]
set input [open mixer_core_flat.ext r]
foreach line [split [read $input] \n] {
    if {[regexp {^device rsubckt rppd \S+ \S+ \S+ \S+ \S+ \S+ "[^"]*" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} \
            $line -> body first second]} {
        dict set ends $body [list $first $second]
    }
}
close $input
if {[dict size $ends] == 0} {
    puts stderr "Error: no rppd body found in mixer_core_flat.ext"
    exit 1
}
proc halves {node} {
    if {[dict exists $::ends $node]} {
        return [lmap end [dict get $::ends $node] {list $end 0.5}]
    }
    return [list [list $node 1.0]]
}

# Every capacitor at a listed net is kept, however small, because the pair symmetry of the core
# rests on those couplings. Under 0.2 fF between two other nets it is dropped: a few per cent of
# the total, and most of the simulator's nodes. A body counts as listed when one of its ends is.
proc on_listed {node} {
    foreach half [halves $node] {
        if {[string toupper [lindex $half 0]] in $::listed} {
            return 1
        }
    }
    return 0
}

set input [open mixer_core_flat.spice r]
set text [string map [list "\n+" ""] [read $input]]
close $input
set output [open mixer_core.sim.spice w]
puts $output "* mixer_core from layout/extract.tcl (generated, not committed)"
set capacitors {}
set femtofarads [dict create {} 1e15 f 1 p 1e3 n 1e6]
set kept 0
set dropped 0
foreach line [split $text \n] {
    if {[string match ".subckt mixer_core_flat*" $line]} {
        foreach port $ports {
            if {[lsearch -exact [lrange $line 2 end] $port] < 0} {
                puts stderr "Error: port $port is not on the extracted subcircuit"
                exit 1
            }
        }
        puts $output ".subckt mixer_core $ports"
        continue
    }
    if {[regexp { M=([0-9]+)} $line -> copies] && [regexp {sg13_lv_[np]mos} $line]} {
        set fields {}
        foreach field [lrange $line 0 end] {
            if {[regexp {^(w|ad|as|pd|ps)=(.*)$} $field -> key value]} {
                lappend fields "$key=[scaled $value $copies]"
            } elseif {[string match M=* $field]} {
                lappend fields "ng=$copies"
            } else {
                lappend fields $field
            }
        }
        set line [join $fields " "]
    }
    if {[regexp {^C[0-9]+ (\S+) (\S+) ([0-9.eE+-]+)([fpn]?)( \$ \*\*FLOATING)?$} $line -> a b value unit]} {
        if {$value * [dict get $femtofarads $unit] < 0.2 && ![on_listed $a] && ![on_listed $b]} {
            incr dropped
            continue
        }
        incr kept
        foreach pa [halves $a] {
            foreach pb [halves $b] {
                lassign $pa na wa
                lassign $pb nb wb
                if {$na ne $nb} {
                    lappend capacitors "[lsort [list $na $nb]] [expr {$value * $wa * $wb}]$unit"
                }
            }
        }
        continue
    }
    if {[string match .ends* $line]} {
        # ext2spice also orders the capacitors, and the two ends of each, differently from run to run
        set count 0
        foreach capacitor [lsort $capacitors] {
            puts $output "C[incr count] $capacitor"
        }
    }
    if {[regexp {^C} $line]} {
        puts stderr "Error: unparsed capacitor line: $line"
        exit 1
    }
    puts $output $line
}
close $output
set input [open mixer_core.sim.spice r]
set written [read $input]
close $input
foreach token [regexp -all -inline {\S+} $written] {
    if {[dict exists $ends $token]} {
        puts stderr "Error: rppd body $token is still in the simulation netlist"
        exit 1
    }
}

# A listed net without a label comes out under a cell path, so its small couplings are dropped.
set names [lsort -unique [lmap token [regexp -all -inline {\S+} $written] {string toupper $token}]]
set unlabelled [lmap net $listed {if {$net in $names} continue; set net}]
puts "mixer_core.sim.spice: [llength [regexp -all -line -inline {^C} $written]] capacitors from $kept of\
    [expr {$kept + $dropped}] extracted ($dropped under 0.2 fF between other nets dropped)"
if {[llength $unlabelled] > 0} {
    puts "mixer_core.sim.spice: listed nets without a label, their couplings under 0.2 fF dropped: $unlabelled"
}
quit -noprompt
