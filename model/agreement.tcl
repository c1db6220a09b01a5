#!/usr/bin/env tclsh
# Conversion gain of the model's block simulations against the gain transient of the whole circuit

source [file join [file dirname [info script]] blocks.tcl]

proc main {} {
    cd [need SIGNOFF_DIR]
    kit_init

    set figures [core_figures]
    set model_db [expr {20 * log10([dict get $figures gain])}]

    # The gain bench's deck at an 8 ps largest step, which moved its figure by 0.04 dB from 4 ps.
    set log [simulate gain {"tran 1p 400n 0 4p" "tran 1p 400n 0 8p"} benches/gain.sp]
    set transistor_db [log_figure $log gain_db]

    puts "model_gain_db = $model_db"
    puts "transistor_gain_db = $transistor_db"
    puts "gain_error_db = [expr {$model_db - $transistor_db}]"
}

if {[catch main message]} {
    puts stderr "agreement: $message"
    exit 1
}
