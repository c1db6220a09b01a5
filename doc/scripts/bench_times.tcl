#!/usr/bin/env tclsh
# CPU time of each bench in sign-off run folders, faults included, as a table for doc/simulation.md
# usage: tclsh doc/scripts/bench_times.tcl [-ci CI_LOG] build/signoff/huenull build/signoff/mixer_core

# Each run is one single-threaded ngspice or one command, so on a machine with a free core per run
# the time from its deck to the end of its log is its CPU time.
proc run_seconds {run} {
    set deck [file join $run run.sp]
    set log [file join $run run.log]
    if {![file exists $deck]} {
        set deck [file join $run command.log.cmd]
        set log [file join $run command.log]
    }
    if {![file exists $deck] || ![file exists $log]} {
        error "$run has no deck or no log"
    }
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    if {$seconds < 0} {
        error "$run has a log older than its deck"
    }
    return $seconds
}

# seconds and runs by bench and corner, keyed by a label of the configuration or fault and the bench
proc bench_times {folders} {
    set times [dict create]
    foreach folder $folders {
        if {![file isdirectory [file join $folder spec]]} {
            error "$folder holds no spec folder"
        }
        set configuration [file tail [file normalize $folder]]
        set sources [list $configuration [file join $folder spec]]
        foreach fault [lsort [glob -nocomplain -types d -directory [file join $folder faults] *]] {
            set spec [file join $fault run spec]
            if {[file isdirectory $spec]} {
                lappend sources "fault [file tail $fault]" $spec
            }
        }
        foreach {label spec} $sources {
            foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
                foreach run [lsort [glob -nocomplain -types d -directory $bench *]] {
                    regsub {_sample_[0-9]+$} [file tail $run] {} corner
                    set key [list $label [file tail $bench]]
                    dict update times $key entry {
                        dict incr entry runs
                        dict incr entry $corner [run_seconds $run]
                    }
                }
            }
        }
    }
    if {[dict size $times] == 0} {
        error "no bench runs under $folders"
    }
    return $times
}

# user and system seconds from the CI log's time line
proc ci_seconds {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^CI time: .*$} $text]
    if {[llength $found] != 1} {
        error "expected one CI time line in $path, found [llength $found]"
    }
    set number {[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^CI time: $number s elapsed, ($number) s user, ($number) s system" [lindex $found 0] -> user system]} {
        error "garbled CI time line in $path: [lindex $found 0]"
    }
    return [expr {$user + $system}]
}

proc minutes {seconds} {
    return [format %.1f [expr {$seconds / 60.0}]]
}

proc table {times {ci ""}} {
    set lines [list "| Configuration or fault | Bench | Runs | Seconds at each corner | CPU-minutes |" "|---|---|---|---|---|"]
    set total 0
    dict for {key entry} $times {
        lassign $key label bench
        set corners {}
        set seconds 0
        foreach corner [lsort [dict keys $entry]] {
            if {$corner ne "runs"} {
                lappend corners "$corner [dict get $entry $corner]"
                incr seconds [dict get $entry $corner]
            }
        }
        lappend lines "| $label | $bench | [dict get $entry runs] | [join $corners {, }] | [minutes $seconds] |"
        incr total $seconds
    }
    if {$ci ne ""} {
        if {$ci < $total} {
            error "the CI log gives [minutes $ci] CPU-minutes, less than the benches' [minutes $total]"
        }
        lappend lines "| rest of CI | builds, tests, DRC, LVS, extraction, signoff itself | | | [minutes [expr {$ci - $total}]] |"
        set total $ci
    }
    lappend lines "| all | | | | [minutes $total] |"
    return [join $lines \n]
}

proc main {arguments} {
    set ci ""
    if {[lindex $arguments 0] eq "-ci"} {
        set ci [ci_seconds [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        error "no sign-off run folder given"
    }
    puts [table [bench_times $arguments] $ci]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
