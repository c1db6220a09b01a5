#!/usr/bin/env tclsh
# Builds and runs the calibration logic benches in Icarus, from the project root

proc figure {text name} {
    set values [regexp -all -inline -line "^$name = (\[^\n\]*)\$" $text]
    if {[llength $values] != 2} {
        error "expected one line '$name = N', found [expr {[llength $values] / 2}]"
    }
    set value [string trim [lindex $values 1]]
    if {![string is digit -strict $value]} {
        error "garbled figure '$name = $value'"
    }
    return $value
}

proc simulate {bench name build} {
    set image [file join $build $bench.vvp]
    set log [file join $build $bench.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -o $image rtl/calibration.sv model/huenull_model.sv tb/$bench.sv 2>@1} message]} {
        error "build of $bench failed:\n$message"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "run of $bench failed, see $log"
    }
    foreach line [split $output \n] {
        if {[string match FAIL* $line] || [string match "unknown outputs*" $line]} {
            puts $line
        }
    }
    return [figure $output $name]
}

proc main {} {
    set build build/logic
    file mkdir $build
    set failures [simulate calibration_tb failures $build]
    set unknowns [simulate reset_tb reset_unknowns $build]
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
