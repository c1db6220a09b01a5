#!/usr/bin/env tclsh
# Seconds each bench took at each corner in a sign-off run folder, from its run folders' times
# usage: tclsh doc/scripts/bench_times.tcl build/signoff/huenull/spec
# Each run is one single-threaded ngspice (or a command), so on a machine with a free core per run
# the time from its deck to the end of its log is close to its CPU time.

set top [lindex $argv 0]
if {$top eq "" || ![file isdirectory $top]} {
    puts stderr "Error: no run folder given, or $top is not a folder"
    exit 1
}

array set seconds {}
array set runs {}
foreach bench [lsort [glob -nocomplain -types d -directory $top *]] {
    foreach run [glob -nocomplain -types d -directory $bench *] {
        # a deck and its log, or a command bench's command line and its log
        set deck [file join $run run.sp]
        set log [file join $run run.log]
        if {![file exists $deck]} {
            set deck [file join $run command.log.cmd]
            set log [file join $run command.log]
        }
        if {![file exists $deck] || ![file exists $log]} {
            puts stderr "Error: $run has no deck or no log"
            exit 1
        }
        regsub {_sample_[0-9]+$} [file tail $run] {} corner
        set key "[file tail $bench] $corner"
        set elapsed [expr {[file mtime $log] - [file mtime $deck]}]
        if {![info exists seconds($key)]} {
            set seconds($key) 0
            set runs($key) 0
        }
        incr seconds($key) $elapsed
        incr runs($key)
    }
}
if {[array size seconds] == 0} {
    puts stderr "Error: no runs under $top"
    exit 1
}

set total 0
puts "| Bench | Corner | Runs | Seconds |"
puts "|---|---|---|---|"
foreach key [lsort [array names seconds]] {
    lassign $key bench corner
    puts "| $bench | $corner | $runs($key) | $seconds($key) |"
    incr total $seconds($key)
}
puts "| all | | | $total |"
