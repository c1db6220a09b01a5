#!/usr/bin/env tclsh
# IIP2 after calibration: block simulations of the extracted core and the comparator at one corner
# and sample, then the calibration logic in Icarus against the real-number model

source [file join [file dirname [info script]] blocks.tcl]

proc main {} {
    global root lo_frequency lo_slope
    set dir [need SIGNOFF_DIR]
    cd $dir
    kit_init

    # static LO .ac and running LO: gain, the loop at 1 MHz, and a2 seen through the loop
    set figures [core_figures]
    dict with figures {}
    set a2 [expr {max($a2_seen, $a2_own)}]
    set loop_attenuation [expr {$z_held_1m / $z_closed_1m}]

    # both switch pairs' offsets
    simulate switches
    set rows [read_table pair_sp.dat 1]
    set offset_sp [zero_crossing [column $rows 0] [column $rows 1]]
    set rows [read_table pair_sn.dat 1]
    set offset_sn [zero_crossing [column $rows 0] [column $rows 1]]
    set switch [switch_term $offset_sp $offset_sn $lo_slope [expr {1 / $lo_frequency}]]

    # loads at every code
    simulate loads
    set search [read_table search.dat 2]
    set operation [read_table operation.dat 1]
    if {[llength $search] != 64 || [llength $operation] != 64} {
        error "expected 64 codes in the loads' tables"
    }

    # comparator threshold
    set log [simulate comparator [list @VDD@ [need SIGNOFF_VDD]]]
    set offset [expr {[log_figure $log offset_mv] * 1e-3}]

    # model parameters for the logic's run
    set channel [open parameters.svh w]
    puts $channel "model.gain = $gain;"
    puts $channel "model.loop_attenuation = $loop_attenuation;"
    puts $channel "model.a2 = $a2;"
    puts $channel "model.load_ohm = $z_held_1m;"
    puts $channel "model.switch_term = $switch;"
    puts $channel "model.comparator_offset = $offset;"
    for {set code 0} {$code < 64} {incr code} {
        puts $channel "model.search_step\[$code\] = [lindex $search $code 1];"
        puts $channel "model.imbalance\[$code\] = [lindex $operation $code 1];"
    }
    close $channel

    # the calibration logic against the model
    set image [file join $dir model.vvp]
    if {[catch {exec iverilog -g2012 -Wall -I $dir -o $image [file join $root rtl calibration.sv] \
            [file join $root model huenull_model.sv] [file join $root model model_tb.sv] 2>@1} message]} {
        error "model build failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "model run failed: $output"
    }
    set channel [open model.log w]
    puts $channel $output
    close $channel
    if {[regexp -line {^Error.*$} $output line]} {
        error $line
    }

    say gain_db [expr {20 * log10($gain)}]
    say in_phase_ms [expr {1e3 * $y_in}]
    say gm_ms [expr {1e3 * $gm_own}]
    say re_k [expr {2 * $y_in / $gm_own}]
    say commutation $commutation
    say baseband_ohm $r_dd
    say baseband_offset_ua [expr {1e6 * $baseband_offset}]
    say loop_attenuation_db [expr {20 * log10($loop_attenuation)}]
    say a2_own_ma_v2 [expr {1e3 * $a2_own}]
    say a2_seen_ma_v2 [expr {1e3 * $a2_seen}]
    say a2_ma_v2 [expr {1e3 * $a2}]
    say load_cm_ohm $z_held_1m
    say switch_offset_sp_mv [expr {1e3 * $offset_sp}]
    say switch_offset_sn_mv [expr {1e3 * $offset_sn}]
    say switch_term_pct [expr {100 * $switch}]
    say comparator_offset_mv [expr {1e3 * $offset}]
    foreach name {code cycles conversion_pct iip2_dbm iip2_code0_dbm iip2_code63_dbm} {
        say $name [log_figure $output $name]
    }

    # 1 MHz load common mode for two tones of 10 mV peak each at the pins, the two-tone bench's drive
    set gate [expr {10e-3 / 2}]
    say im2_cm_uv [expr {1e6 * $a2 * $gate * $gate * $z_closed_1m}]
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
