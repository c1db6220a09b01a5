#!/usr/bin/env tclsh
# The whole circuit at typical: the calibration and two-tone benches side by side, with their progress

lassign $argv signoff out
if {$signoff eq "" || $out eq ""} {
    puts stderr "usage: tclsh benches/main.tcl SIGNOFF OUT"
    exit 2
}
set period_ms 30000

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc minutes {seconds} {
    format "%d:%02d" [expr {$seconds / 60}] [expr {$seconds % 60}]
}

source [file join [file dirname [info script]] .. model measures.tcl]

# one figure that ngspice printed as 'name = number', exactly once
proc figure {path name} {
    if {![file exists $path]} {
        error "no run log $path"
    }
    if {[catch {log_figure [read_text $path] $name} value]} {
        error "$path: $value"
    }
    return $value
}

proc state {bench log} {
    if {![file exists $log]} {
        return "waiting"
    }
    set text [read_text $log]
    if {$bench eq "two_tone"} {
        if {[regexp -line {^iip2_dbm = } $text]} {
            return "done"
        }
        if {[regexp -line {^code = (\S+)} $text -> code]} {
            return "code [format %g $code] found, two-tone transient at 8 ps"
        }
        return "logic's search at park"
    }
    if {[regexp -line {^final_code = } $text]} {
        return "done"
    }
    return "logic's search and the imbalance transient"
}

proc report {} {
    global out started
    set line "[minutes [expr {[clock seconds] - $started}]]"
    foreach bench {calibration two_tone} {
        append line "  $bench: [state $bench [file join $out spec $bench tt run.log]]"
    }
    puts $line
}

proc relay {pipe} {
    global status
    if {[gets $pipe line] >= 0} {
        puts $line
        return
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set status [expr {[catch {close $pipe}] ? 1 : 0}]
    }
}

proc tick {} {
    global period_ms
    report
    after $period_ms tick
}

set started [clock seconds]
set command [list $signoff sim signoff/huenull.toml calibration two_tone --corner tt --samples 0 -j 2 --out $out]
puts [join $command]
set pipe [open |[concat $command [list 2>@1]] r]
fconfigure $pipe -blocking 0 -buffering line
fileevent $pipe readable [list relay $pipe]
after $period_ms tick
vwait status
after cancel tick
report

# figures of the two runs
set calibration [file join $out spec calibration tt run.log]
set two_tone [file join $out spec two_tone tt run.log]
if {[catch {
    set gain [figure $two_tone gain_db]
    set imbalance [figure $calibration imbalance_db]
    set iip2 [figure $two_tone iip2_dbm]
    set bound [figure $two_tone iip2_bound]
    set code [figure $two_tone code]
} message]} {
    puts stderr "make main: $message"
    exit 1
}
puts ""
puts "Whole circuit at tt without mismatch, extracted core, runs in $out"
puts [format "  %-34s %8.2f dB" "conversion gain (two_tone)" $gain]
puts [format "  %-34s %8.2f dB" "load imbalance, parked (calibration)" $imbalance]
puts [format "  %-34s %8.2f dBm%s, at code %g" "IIP2 on transistors (two_tone)" $iip2 \
    [expr {$bound ? " (lower bound, product within 10 dB of the floor)" : ""}] $code]
exit $status
