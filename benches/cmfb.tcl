#!/usr/bin/env tclsh
# Common-mode loop gain at a break: the PMOS pair's gates are cut from their net in a copy of the
# sign-off's netlist, and benches/cmfb.sp drives the break from both sides

source [file join [file dirname [info script]] .. model blocks.tcl]
source [file join [file dirname [info script]] break.tcl]

proc main {} {
    global root
    set dir [need SIGNOFF_DIR]
    cd $dir
    kit_init

    set channel [open [need SIGNOFF_NETLIST]]
    set netlist [read $channel]
    close $channel
    set deck [inline [file join $root benches cmfb.sp]]
    lassign [break_loop $netlist $deck] cut path
    set channel [open [file join $dir cut.spice] w]
    puts $channel $cut
    close $channel

    set log [simulate cmfb [list @BREAK@ $path] benches/cmfb.sp [file join $dir cut.spice]]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            say $name $value
        } elseif {[regexp {^loop_} $line]} {
            puts $line
        }
    }
}

if {[catch main message]} {
    puts stderr "cmfb: $message"
    exit 1
}
