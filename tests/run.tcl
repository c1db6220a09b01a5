#!/usr/bin/env tclsh
# Known-answer tests of the benches' own measurements, on ideal circuits in plain ngspice

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc simulate {deck} {
    set status [catch {exec ngspice -b [file tail $deck] 2>@1} output]
    return [list $status $output]
}

proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc near {found name expected tolerance} {
    if {![dict exists $found $name]} {
        return [list 0 "no figure $name"]
    }
    set value [dict get $found $name]
    return [list [expr {abs($value - $expected) <= $tolerance}] "$name = $value, expected $expected"]
}

# loop gain of the ideal two-pole loop broken at N1: gm1 Z1 gm2 (Z2 || RL), where the input side's RIN
# and CIN load N1, so Z1 = (R1 || RIN)/(1 + s (R1 || RIN)(C1 + CIN))
proc loop_gain {parameters frequency} {
    dict with parameters {}
    set w [expr {2 * acos(-1) * $frequency}]
    set r [expr {$r1 * $rin / ($r1 + $rin)}]
    set c [expr {$c1 + $cin}]
    set a1re [expr {$gm1 * $r / (1 + ($w * $r * $c) ** 2)}]
    set a1im [expr {-$gm1 * $r * $w * $r * $c / (1 + ($w * $r * $c) ** 2)}]
    set r [expr {$r2 * $rl / ($r2 + $rl)}]
    set a2re [expr {$gm2 * $r / (1 + ($w * $r * $c2) ** 2)}]
    set a2im [expr {-$gm2 * $r * $w * $r * $c2 / (1 + ($w * $r * $c2) ** 2)}]
    return [list [expr {$a1re * $a2re - $a1im * $a2im}] [expr {$a1re * $a2im + $a1im * $a2re}]]
}

# unity-gain frequency by bisection, and the margin there
proc crossing {parameters} {
    set low 1e3
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $parameters $middle] re im
        if {hypot($re, $im) > 1} { set low $middle } else { set high $middle }
    }
    return $low
}

proc margin {parameters} {
    lassign [loop_gain $parameters [crossing $parameters]] re im
    return [expr {180 + atan2($im, $re) * 180 / acos(-1)}]
}

proc attenuation {parameters} {
    lassign [loop_gain $parameters 1e6] re im
    return [expr {20 * log10(hypot(1 + $re, $im))}]
}

proc state_parameters {deck prefix} {
    set text [read [set channel [open $deck]]][close $channel]
    set parameters [dict create]
    foreach key {gm1 r1 c1 rin cin gm2 r2 c2 rl} {
        regexp "${prefix}_$key=(\\S+)" $text -> value
        set value [string map {m e-3 u e-6 k e3 n e-9 p e-12} $value]
        dict set parameters $key [expr {$value}]
    }
    return $parameters
}

cd $cases

# gain
lassign [simulate gain_known.sp] status output
check gain_known {*}[near [figures $output] gain_db [expr {20 * log10(6)}] 0.01]
lassign [simulate gain_swapped.sp] status output
check gain_swapped {*}[near [figures $output] gain_db [expr {20 * log10(12)}] 0.01]
lassign [simulate gain_missing.sp] status output
check gain_missing_fails [expr {![dict exists [figures $output] gain_db] || [regexp {(?i)error} $output]}] "a gain was given without an output"

# bandwidth
lassign [simulate f3db_rc.sp] status output
check f3db_rc {*}[near [figures $output] f3db_mhz [expr {1 / (2 * acos(-1) * 1e3 * 1e-9) / 1e6}] 2e-4]

# imbalance
foreach {deck decibels percent} [list imbalance_known -40.0 0.8 imbalance_double [expr {20 * log10(0.02)}] 1.6 \
    imbalance_negative -40.0 -0.8 imbalance_offset -40.0 0.8] {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    check $deck {*}[near $found imbalance $decibels 0.05]
    check ${deck}_pct {*}[near $found imbalance_pct $percent 0.001]
}
lassign [simulate imbalance_window.sp] status output
check imbalance_window_fails [expr {![dict exists [figures $output] imbalance] && [regexp {Error: imbalance window} $output]}] "a window past the run gave a figure"

# settling
lassign [simulate settle_known.sp] status output
check settle_known {*}[near [figures $output] settle_us [expr {log(100)}] 0.01]


# power, and the lower of two figures in both orders
lassign [simulate power_known.sp] status output
check power_known {*}[near [figures $output] power_mw 3.6 0.001]
lassign [simulate power_double.sp] status output
check power_double {*}[near [figures $output] power_mw 7.2 0.001]
lassign [simulate lower_of_orders.sp] status output
set found [figures $output]
check lower_first {*}[near $found lower_first 62.5 1e-9]
check lower_second {*}[near $found lower_second 62.5 1e-9]

# calibration cycles and final code
lassign [simulate cycles_known.sp] status output
set found [figures $output]
check cycles_known {*}[near $found cycles 53 0]
check final_code_known {*}[near $found final_code 21 0]
lassign [simulate cycles_no_done.sp] status output
check cycles_no_done_fails [expr {![dict exists [figures $output] cycles] || [regexp {(?i)error} $output]}] "cycles were given without DONE"

# loop gain at a break, with the worse state on either side; one state without a margin, a weak and
# a strong positive loop, and a missing run
foreach deck {break_static_better break_park_better} {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    set static [state_parameters $deck.sp s]
    set park [state_parameters $deck.sp p]
    set margin_static [margin $static]
    set margin_park [margin $park]
    check ${deck}_pm_static {*}[near $found pm_static $margin_static 0.2]
    check ${deck}_pm_park {*}[near $found pm_park $margin_park 0.2]
    check ${deck}_crossing_static {*}[near $found crossing_mhz_static [expr {[crossing $static] / 1e6}] \
        [expr {0.01 * [crossing $static] / 1e6}]]
    check ${deck}_crossing_park {*}[near $found crossing_mhz_park [expr {[crossing $park] / 1e6}] \
        [expr {0.01 * [crossing $park] / 1e6}]]
    check ${deck}_worst {*}[near $found phase_margin_deg [expr {min($margin_static, $margin_park)}] 0.2]
    check ${deck}_attenuation {*}[near $found attenuation_db [expr {min([attenuation $static], [attenuation $park])}] 0.05]
}
foreach {deck message} {break_one_state {loop_park: never crosses unity} break_weak_positive {loop_static: positive at low frequency}} {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    set static [state_parameters $deck.sp s]
    set park [state_parameters $deck.sp p]
    check ${deck}_no_margin [expr {![dict exists $found phase_margin_deg] && [string first $message $output] >= 0}] \
        "a loop with one state unmargined was given a margin"
    check ${deck}_attenuation {*}[near $found attenuation_db [expr {min([attenuation $static], [attenuation $park])}] 0.005]
}
lassign [simulate break_positive.sp] status output
set found [figures $output]
check break_positive_no_margin [expr {![dict exists $found phase_margin_deg] && ![dict exists $found attenuation_db] \
    && [regexp {positive at low frequency} $output]}] "a positive loop was given a margin or an attenuation"
lassign [simulate break_missing.sp] status output
check break_missing_fails [regexp {Error: RHS "\(1 - ig_park\)/ig_park" invalid} $output] "a missing current run raised no error"

# trim array: a linear one with the smallest drop at bit 0, then one with it at bit 5 and two codes
# that fail to fall
set trim_figures {rp_drop_bit0 rp_drop_bit1 rp_drop_bit2 rp_drop_bit3 rp_drop_bit4 rp_drop_bit5 rp_drop_min_ohm
    step_code32_pct range_code0_pct range_code63_pct rp_code32_ohm rn_ohm rp_monotonic_steps}
lassign [simulate trim_linear.sp] status output
foreach name $trim_figures expected [list 2 4 8 16 32 64 2 [expr {200.0 / 1450}] [expr {5000.0 / 1450}] [expr {-7600.0 / 1450}] \
    1436 1450 0] {
    check trim_linear_$name {*}[near [figures $output] $name $expected 1e-4]
}
lassign [simulate trim_uneven.sp] status output
foreach name $trim_figures expected [list 2 4 8 16 32 0.7 0.7 [expr {6530.0 / 1450}] [expr {5000.0 / 1450}] [expr {-7600.0 / 1450}] \
    1499.3 1450 2] {
    check trim_uneven_$name {*}[near [figures $output] $name $expected 1e-4]
}
foreach deck {trim_short trim_missing} {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    set given [lmap name $trim_figures {if {[dict exists $found $name]} {set name} else continue}]
    check ${deck}_fails [expr {[llength $given] == 0 && [regexp {Error: trim measure needs 64 codes} $output]}] "gave $given"
}

# half-step share: one low and one high code in both orders, then a flat search step, a missing
# and a short vector
foreach deck {half_share_known half_share_reversed} {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    check ${deck}_min {*}[near $found half_share_min 0.3 1e-6]
    check ${deck}_max {*}[near $found half_share_max 0.7 1e-6]
}
foreach {deck message} {half_share_flat {flat or rising steps of R_P with CAL high: 1}
    half_share_missing {half-step measure needs 64 codes} half_share_short {half-step measure needs 64 codes}} {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    set given [lmap name {half_share_min half_share_max} {if {[dict exists $found $name]} {set name} else continue}]
    check ${deck}_fails [expr {[llength $given] == 0 && [string first "Error: $message" $output] >= 0}] "gave $given"
}

# bias cell on ideal sources, then with the switch copy, the IBPRE diode, VREFO and the gate step missing
lassign [simulate bias_known.sp] status output
set found [figures $output]
foreach {name expected} {gm_current_ma 1.475 vrefs_v 0.35 vblo_v 0.7 vbgm_v 0.55 switch_current_ma 0.32
    ibcm_ua 10 ibpre_ua 20 leg_current_ua 105 leg_vds_v 0.4 gm_ms 3 gm_r0 4.5 ibpre_off_ua 0.05
    bias_current_ua 120 leg_off_na 3 vrefo_drop_v 0.42} {
    check bias_known_$name {*}[near $found $name $expected [expr {1e-4 * $expected}]]
}
lassign [simulate bias_missing.sp] status output
set found [figures $output]
foreach name {switch_current_ma ibpre_off_ua gm_ms vrefo_drop_v} {
    check bias_missing_${name}_fails [expr {![dict exists $found $name]}] "$name was given without its source"
}
check bias_missing_step_refused [regexp {Error: the 1 mV gate step did not reach gn} $output] "no refusal of the missing step"

# test leg currents and mismatch in both orders, and with the N load source missing
foreach {deck sign} {legs_known 1 legs_swapped -1} {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    check ${deck}_p {*}[near $found leg_p_ua [expr {100 + $sign}] 1e-4]
    check ${deck}_n {*}[near $found leg_n_ua [expr {100 - $sign}] 1e-4]
    check ${deck}_mismatch {*}[near $found leg_mismatch_pct [expr {2.0 * $sign}] 1e-4]
}
lassign [simulate legs_missing.sp] status output
set found [figures $output]
foreach name {leg_mismatch_pct leg_off_na} {
    check legs_missing_${name}_fails [expr {![dict exists $found $name]}] "$name was given without the N source"
}

# tone amplitude beside another tone and DC
lassign [simulate tone_amplitude_known.sp] status output
set found [figures $output]
check tone_amplitude_10m {*}[near $found amplitude_10m 3e-3 3e-5]
check tone_amplitude_20m {*}[near $found amplitude_20m 5e-3 5e-5]

# two-tone IM2: unequal tones, a 1 MHz product on an offset and on 0.75 V, then a missing output,
# a window past the run and two tones at one frequency
lassign [simulate two_tone_known.sp] status output
set found [figures $output]
check two_tone_a {*}[near $found tone_a_mv 10.0 1e-3]
check two_tone_b {*}[near $found tone_b_mv 12.0 1e-3]
check two_tone_diff {*}[near $found im2_diff_uv 1.5 1e-3]
check two_tone_cm {*}[near $found im2_cm_uv 0.04 1e-3]
check two_tone_empty_diff {*}[near $found diff_2x_uv 0 1e-3]
check two_tone_empty_cm {*}[near $found cm_2x_uv 0 1e-3]
check two_tone_iip2 {*}[near $found iip2_dbm [expr {10 * log10((4 * 10e-3 * 12e-3 / 1.5e-6) ** 2 / 200 / 1e-3)}] 0.01]
check two_tone_reading {*}[near $found iip2_bound 0 0]

lassign [simulate two_tone_missing.sp] status output
check two_tone_missing_fails [expr {![dict exists [figures $output] iip2_dbm] && [regexp {Error: two-tone measure needs} $output]}] "an intercept was given without the output"
lassign [simulate two_tone_window.sp] status output
check two_tone_window_fails [expr {![dict exists [figures $output] iip2_dbm] && [regexp {Error: two-tone window} $output]}] "a window past the run gave a figure"
lassign [simulate two_tone_same.sp] status output
check two_tone_same_fails [expr {![dict exists [figures $output] iip2_dbm] && [regexp {Error: two-tone tones} $output]}] "tones at one frequency gave a figure"

# the floor's 10 dB line: a product 11.5 dB above the 2x bin is read, one 8 dB above it is a bound
lassign [simulate two_tone_bound_above.sp] status output
set found [figures $output]
check two_tone_above_floor {*}[near $found iip2_dbm [expr {10 * log10((4 * 10e-3 * 12e-3 / 1.5e-6) ** 2 / 200 / 1e-3)}] 0.01]
check two_tone_above_floor_reading {*}[near $found iip2_bound 0 0]
check two_tone_above_floor_2x {*}[near $found diff_2x_uv 0.4 1e-3]
lassign [simulate two_tone_bound_below.sp] status output
set found [figures $output]
check two_tone_below_floor {*}[near $found iip2_dbm [expr {10 * log10((4 * 10e-3 * 12e-3 / (sqrt(10) * 0.4e-6)) ** 2 / 200 / 1e-3)}] 0.01]
check two_tone_below_floor_bound {*}[near $found iip2_bound 1 0]
check two_tone_below_floor_product {*}[near $found im2_diff_uv 1.0 1e-3]

# loop bypass: 2 mV against 4 mV for 10 uA against 40 uA gives 2, swapped gives 8
lassign [simulate bypass_known.sp] status output
set found [figures $output]
check bypass_ratio {*}[near $found bypass_ratio 2.0 1e-6]
check bypass_a2_own {*}[near $found a2_own_ma_v2 16.0 1e-6]
set z_load [expr {1800 / sqrt(1 + (2 * acos(-1) * 10e6 * 1800 * 13.5e-12) ** 2)}]
check bypass_a2_seen {*}[near $found a2_seen_ma_v2 [expr {1e3 * 2e-3 / $z_load / 25e-3 ** 2}] 1e-6]
check bypass_loop_att {*}[near $found loop_att_db [expr {20 * log10(40e-6 * $z_load / 4e-3)}] 1e-4]
lassign [simulate bypass_swapped.sp] status output
check bypass_swapped {*}[near [figures $output] bypass_ratio 8.0 1e-6]
lassign [simulate bypass_missing.sp] status output
check bypass_missing_fails [expr {![dict exists [figures $output] bypass_ratio]}] "a ratio was given without the held-drain current"

# operating conversion over two polarities
lassign [simulate conversion_flip.sp] status output
check conversion_flip {*}[near [figures $output] operating_conversion_db -60.0 0.05]
lassign [simulate conversion_same.sp] status output
check conversion_same {*}[near [figures $output] operating_conversion_db [expr {20 * log10(0.011)}] 0.05]
lassign [simulate conversion_offset.sp] status output
check conversion_offset {*}[near [figures $output] operating_conversion_db [expr {20 * log10(0.011)}] 0.05]
lassign [simulate conversion_window.sp] status output
check conversion_window_fails [expr {![dict exists [figures $output] operating_conversion_db] && [regexp {Error: conversion window} $output]}] "a window past the run gave a figure"

# output conductance at SP
lassign [simulate conductance_known.sp] status output
check conductance_known {*}[near [figures $output] g_sp_ms [expr {1.0 + 0.5 / 1.75}] 1e-6]

# settling after an edge, rising and falling, and a window past the run
foreach deck {settle_edge settle_edge_fall} {
    lassign [simulate $deck.sp] status output
    check $deck {*}[near [figures $output] settle_ns [expr {10 * log(100)}] 0.1]
}
lassign [simulate settle_edge_window.sp] status output
check settle_edge_window_fails [expr {![dict exists [figures $output] settle_ns] && [regexp {Error: settling window} $output]}] "a window past the run gave a figure"

# comparator idle current: 0.5 uA in the window, 20 uA after it
lassign [simulate idle_known.sp] status output
check idle_known {*}[near [figures $output] preamp_idle_ua 0.5 0.005]
lassign [simulate idle_window.sp] status output
check idle_window_fails [expr {![dict exists [figures $output] preamp_idle_ua] && [regexp {Error: idle window} $output]}] "a window past the run gave a figure"

# comparator decisions, with each bit wrong on its own and both swapped
lassign [simulate decisions_orders.sp] status output
set found [figures $output]
check decisions_right {*}[near $found errors_right 0 0]
check decisions_pos_wrong {*}[near $found errors_pos_wrong 1 0]
check decisions_pos_wrong_level {*}[near $found pos_wrong_pos 0 0]
check decisions_neg_wrong {*}[near $found errors_neg_wrong 1 0]
check decisions_neg_wrong_level {*}[near $found neg_wrong_neg 1 0]
check decisions_swapped {*}[near $found errors_swapped 2 0]
lassign [simulate decisions_undecided.sp] status output
check decisions_undecided_fails [expr {![dict exists [figures $output] decision_errors] && [regexp {Error: CMP undecided} $output]}] "a half-supply CMP was counted as a decision"

# latch delay from the first and from the third strobe
lassign [simulate latch_delay_orders.sp] status output
set found [figures $output]
check latch_delay_first {*}[near $found delay_first 0.3 0.01]
check latch_delay_third {*}[near $found delay_third 0.7 0.01]
lassign [simulate latch_delay_none.sp] status output
check latch_delay_none_fails [expr {![dict exists [figures $output] latch_delay_ns] && [regexp {Error: CMP does not change} $output]}] "a CMP that never changes gave a delay"

# preamp gain of 12, plain and inverting
lassign [simulate preamp_gain_known.sp] status output
set found [figures $output]
check preamp_gain_plain {*}[near $found gain_plain 12 0.01]
check preamp_gain_inverted {*}[near $found gain_inverted -12 0.01]
lassign [simulate preamp_gain_flat.sp] status output
check preamp_gain_flat_fails [expr {![dict exists [figures $output] preamp_gain] && [regexp {Error: input steps} $output]}] "an input without a step gave a gain"

# offset search on ideal comparators at +0.23 mV and -0.23 mV, within half of the last 25 uV step
lassign [simulate offset_positive.sp] status output
check offset_positive {*}[near [figures $output] offset_mv 0.23 0.0125]
lassign [simulate offset_negative.sp] status output
check offset_negative {*}[near [figures $output] offset_mv -0.23 0.0125]
lassign [simulate offset_stuck.sp] status output
check offset_stuck_fails [expr {![dict exists [figures $output] offset_mv] && [regexp {Error: offset below the search range} $output]}] "a comparator stuck high gave an offset"

# model measures, on synthetic signals
source [file join $root model measures.tcl]

proc fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list [expr {$status == 1 && [regexp $pattern $message]}] "gave '$message'"]
}

# the loop's break in a copy of the netlist: flat and nested cores, the gates on a port, then a
# pair with one side, two gate nets, a node missing or two instances
source [file join $root benches break.tcl]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set top [case_text break_top.sp]
lassign [break_loop [case_text break_flat.spice] $top] cut path
check break_flat_path [expr {$path eq "xdut.xmix"}] "gave $path"
check break_flat_gates [expr {[regexp -line {^X2 SN BREAKG SDN VDD sg13_lv_pmos w=64u} $cut] \
    && [regexp -line {^X3 SDP BREAKG SP VDD sg13_lv_pmos w=64u l=0.25u ng=16$} $cut]}] "gave $cut"
check break_flat_probe [string match "*\nVBREAK BREAKG PG dc 0 ac {vbreak}\nIBREAK 0 PG dc 0 ac {ibreak}\n.ends mixer_core*" $cut] "gave $cut"
check break_flat_others [expr {[regexp -line {^X4 SP PARKB KP VDD} $cut] && [regexp -line {^X5 TP SN SENSE VDD} $cut] \
    && [regexp -line {^X7 CZ PG VSS rppd} $cut] && [regexp -all {BREAKG} $cut] == 3}] "gave $cut"
lassign [break_loop [case_text break_nested.spice] $top] cut path
check break_nested_path [expr {$path eq "xdut.xmix.xgm"}] "gave $path"
check break_nested_probe [expr {[string match "*XMPN SN BREAKG SDN VDD*VBREAK BREAKG PG dc 0 ac {vbreak}\nIBREAK 0 PG dc 0 ac {ibreak}\n.ends transconductor\n*" $cut] \
    && [regexp -line {^XMPP SP PG SDP VDD} $cut] && [regexp -all {BREAKG} $cut] == 3}] "gave $cut"
lassign [break_loop [case_text break_fixed.spice] $top] cut path
check break_fixed_probe [string match "*\nVBREAK BREAKG VREFO dc 0 ac {vbreak}\nIBREAK 0 VREFO dc 0 ac {ibreak}\n.ends mixer_core*" $cut] "gave $cut"
check break_one_side_fails {*}[fails {break_loop [case_text break_one_side.spice] $top} {no PMOS pair between SP, SN and SDP, SDN}]
check break_split_fails {*}[fails {break_loop [case_text break_split.spice] $top} {gates are on 2 nets}]
check break_garbled_fails {*}[fails {break_loop [case_text break_garbled.spice] $top} {x2 has 3 nodes}]
check break_twice_fails {*}[fails {break_loop [case_text break_twice.spice] $top} {reached by 2 instance paths}]

check model_log_figure {*}[near [dict create value [log_figure "a = 1\nc_dd = 5.5E-12\n" c_dd]] value 5.5e-12 1e-18]
check model_log_figure_missing {*}[fails {log_figure "a = 1\n" c_dd} {found 0}]
check model_log_figure_twice {*}[fails {log_figure "c_dd = 1\nc_dd = 2\n" c_dd} {found 2}]
check model_log_figure_garbled {*}[fails {log_figure "c_dd = 1.2.3\n" c_dd} {garbled}]
check model_log_figure_nan {*}[fails {log_figure "c_dd = nan\n" c_dd} {garbled}]

set rows [read_table [file join $cases model_table.dat] 2]
check model_table {*}[near [dict create value [lindex $rows 2 1]] value -3e-3 0]
check model_table_second {*}[near [dict create value [lindex $rows 1 2]] value 0.245 0]
check model_table_garbled {*}[fails {read_table [file join $cases model_table_garbled.dat] 2} {unparsed}]
check model_table_columns {*}[fails {read_table [file join $cases model_table.dat] 1} {expected 2 columns}]
check model_table_missing {*}[fails {read_table [file join $cases no_such.dat] 2} {no table}]

# 0.3 V at 20 MHz beside 0.1 V at 40 MHz on 0.78 V, read over 50 ns that miss the samples, in 80 ns
set times {}
set values {}
for {set k 0} {$k <= 8000} {incr k} {
    set t [expr {$k * 1e-11}]
    lappend times $t
    lappend values [expr {0.78 + 0.3 * sin(2 * acos(-1) * 20e6 * $t + 0.4) + 0.1 * cos(2 * acos(-1) * 40e6 * $t)}]
}
check model_tone_amplitude {*}[near [dict create value [tone_amplitude $times $values 20e6 25.003e-9 75.003e-9]] value 0.3 1e-4]
check model_tone_window {*}[fails {tone_amplitude $times $values 20e6 40e-9 90e-9} {outside the run}]

# a 10 uA step into 4 kohm and 5 pF that starts from 20 mV, read before it settles, both signs
foreach current {10e-6 -10e-6} {
    set values {}
    foreach t $times {
        set decay [expr {exp(-$t / (4e3 * 5e-12))}]
        lappend values [expr {4e3 * $current * (1 - $decay) + 20e-3 * $decay}]
    }
    check model_baseband_current_$current {*}[near [dict create value [baseband_current $times $values 4e3 5e-12 25e-9 75e-9]] value $current 2e-8]
}

# sign changes of a swept line
check model_zero_crossing {*}[near [dict create value [zero_crossing {-2e-3 0 2e-3 4e-3 6e-3} {-10 -6 -2 2 6}]] value 3e-3 1e-12]
check model_zero_crossing_falling {*}[near [dict create value [zero_crossing {-2e-3 0 2e-3} {2 -2 -6}]] value -1e-3 1e-12]
check model_zero_crossing_none {*}[fails {zero_crossing {0 1 2} {1 2 3}} {found 0}]
check model_zero_crossing_two {*}[fails {zero_crossing {0 1 2 3} {-1 1 -1 -2}} {found 2}]

# 1 mV on the SP pair alone, against 24 V/ns and a 467 ps period, then on the SN pair alone
check model_switch_term_sp {*}[near [dict create value [switch_term 1e-3 0 24e9 467e-12]] value [expr {-4e-3 / (24e9 * 467e-12)}] 1e-12]
check model_switch_term_sn {*}[near [dict create value [switch_term 0 1e-3 24e9 467e-12]] value [expr {4e-3 / (24e9 * 467e-12)}] 1e-12]

# the model's IIP2 equation and comparator in Icarus
file mkdir [file join $root build tests]
set image [file join $root build tests model_known.vvp]
set status [catch {exec iverilog -g2012 -o $image [file join $root model huenull_model.sv] [file join $cases model_known_tb.sv] 2>@1} output]
if {!$status} {
    set status [catch {exec vvp -n $image 2>@1} output]
}
set found [figures $output]
check model_iip2_known {*}[near $found iip2_same_sign [expr {10 * log10(8000.0 ** 2 / 200 / 1e-3)}] 1e-4]
check model_iip2_magnitude {*}[near $found iip2_opposite_sign [expr {10 * log10(8000.0 ** 2 / 200 / 1e-3)}] 1e-4]
check model_cmp_above {*}[near $found cmp_above 1 0]
check model_cmp_below {*}[near $found cmp_below 0 0]
# readers of the datasheet's plots: values.csv, a wrdata file and the limits, each known, garbled and missing
source [file join $root doc scripts plots.tcl]

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return [list 0 "no error, gave $message"]
    }
    return [list [string match $pattern $message] $message]
}

proc same_numbers {found expected} {
    set flat [concat {*}$found]
    set wanted [concat {*}$expected]
    if {[llength $flat] != [llength $wanted]} {
        return [list 0 "gave $found, expected $expected"]
    }
    foreach value $flat target $wanted {
        if {[string is double -strict $target] ? abs($value - $target) > 1e-9 : $value ne $target} {
            return [list 0 "gave $found, expected $expected"]
        }
    }
    return [list 1 ""]
}

set values [read_values values_known.csv]
check values_gain {*}[same_numbers [row_points $values conv_gain dB] {{tt 0 16.5} {ss_cold 0 15.25} {ff_hot 0 17.75}}]
check values_samples {*}[same_numbers [row_points $values load_imbalance dB] {{tt 2 -61.5} {tt 1 -70} {ff_hot 1 -55}}]
check values_exponent {*}[same_numbers [row_points $values iip2 dBm] {{tt 1 62.5}}]
check values_quoted_place [expr {[dict get $values area] eq {{{the bounding box of mixer_core, drawn} 138489.164 um2 configured}}}] \
    "gave [dict get $values area]"
check values_unit_refused {*}[refused {row_points $values conv_gain dBm} "row conv_gain at tt is in 'dB', not in dBm"]
check values_no_row_refused {*}[refused {row_points $values iip2_stretch dBm} "no row iip2_stretch *"]
check values_garbled_refused {*}[refused {read_values values_garbled.csv} "values_garbled.csv:3: unparsed value 'n/a' *"]
check values_short_refused {*}[refused {read_values values_short.csv} "values_short.csv:3: unparsed line*"]
check values_missing_refused {*}[refused {read_values values_none.csv} "values_none.csv: no such file"]

set points {{ff_hot 1 -55} {tt 2 -61.5} {tt 1 -70} {ff_hot 2 -50}}
set sorted {{tt 1 -70} {tt 2 -61.5} {ff_hot 1 -55} {ff_hot 2 -50}}
check places_sorted {*}[same_numbers [every_place $points load_imbalance {tt ff_hot}] $sorted]
check places_sorted_reversed {*}[same_numbers [every_place [lreverse $points] load_imbalance {tt ff_hot}] $sorted]
check places_no_corner_refused {*}[refused {every_place $points load_imbalance {tt ss_cold ff_hot}} \
    "row load_imbalance has no value at ss_cold"]
check places_other_corner_refused {*}[refused {every_place $points load_imbalance {tt}} \
    "row load_imbalance at ff_hot, which is not a corner of the limits"]
check places_uneven_refused {*}[refused {every_place [row_points $values load_imbalance dB] load_imbalance {tt ff_hot}} \
    "row load_imbalance has other samples at ff_hot than at tt"]

set rows [read_columns loop_known.dat {loop_db loop_phase_deg}]
check columns_known {*}[same_numbers $rows {{1e3 40 -1} {1e6 20 -45} {1e8 -10 -135}}]
check columns_garbled_refused {*}[refused {read_columns loop_garbled.dat {loop_db loop_phase_deg}} "loop_garbled.dat:3: unparsed line*"]
check columns_header_refused {*}[refused {read_columns loop_known.dat {out}} "loop_known.dat: the header is not 'frequency out'"]
check columns_missing_refused {*}[refused {read_columns loop_none.dat {out}} "loop_none.dat: no such file"]

set limits [read_limits limits_known.toml]
check limits_corners [expr {[dict get $limits corners] eq {tt ss_cold}}] "gave [dict get $limits corners]"
check limits_min {*}[same_numbers [limit_of $limits conv_gain min] 15]
check limits_max {*}[same_numbers [limit_of $limits load_imbalance max] -40]
check limits_both {*}[same_numbers [list [limit_of $limits trim_step min] [limit_of $limits trim_step max]] {0.1 0.35}]
check limits_no_bound_refused {*}[refused {limit_of $limits conv_gain max} "the limits give row conv_gain no max"]

# coupling symmetry of the extracted core: a symmetric netlist, one asymmetry in both orders, terms that one
# symmetry alone sees, a trim bit and VDD, then netlists that must fail
proc symmetry {arguments} {
    set status [catch {exec tclsh [file join $::root layout pair_symmetry.tcl] {*}$arguments 2>@1} output]
    return [list $status $output]
}

foreach {netlist pn lo} {symmetric 0 0 known 0.35 0.35 reversed 0.35 0.35 cross 0.3 0 lo_only 0 0.3 trim_bit 0 0 supply 0.5 0} {
    lassign [symmetry symmetry_$netlist.spice] status output
    set found [figures $output]
    check symmetry_${netlist}_pn {*}[near $found pn_ff $pn 1e-9]
    check symmetry_${netlist}_lo {*}[near $found lo_ff $lo 1e-9]
}
lassign [symmetry symmetry_symmetric.spice] status output
check symmetry_symmetric_no_pair [expr {[regexp -all {worst pair: none} $output] == 2}] "gave $output"
lassign [symmetry symmetry_known.spice] status output
foreach name {pn lo} {
    check symmetry_known_${name}_pair [regexp "$name worst pair: C\\(BBP, pg\\) 1.0000 fF against C\\(BBN, pg\\) 0.6500 fF" $output] "gave $output"
}
lassign [symmetry symmetry_reversed.spice] status output
check symmetry_reversed_pair [regexp {pn worst pair: C\(BBP, pg\) 0.6500 fF against C\(BBN, pg\) 1.0000 fF} $output] "gave $output"
lassign [symmetry symmetry_cross.spice] status output
check symmetry_cross_pair [regexp {pn worst pair: C\(BBP, sp\) 0.5000 fF against C\(BBN, sn\) 0.8000 fF} $output] "gave $output"
lassign [symmetry symmetry_lo_only.spice] status output
check symmetry_lo_only_pair [regexp {lo worst pair: C\(LOP, sp\) 0.9000 fF against C\(LON, sp\) 0.6000 fF} $output] "gave $output"

set env(SIGNOFF_NETLIST) symmetry_known.spice
lassign [symmetry {}] status output
unset env(SIGNOFF_NETLIST)
check symmetry_from_environment {*}[near [figures $output] pn_ff 0.35 1e-9]

foreach {netlist message} {missing {listed nets not in the netlist: xamp_parkb$} garbled {:48: unparsed capacitor: C21 BBP pg 1,0f$}
    empty {: no capacitors$} none {can't read the netlist}} {
    lassign [symmetry symmetry_$netlist.spice] status output
    set given [dict keys [figures $output]]
    check symmetry_${netlist}_fails [expr {$status == 1 && [llength $given] == 0 && [regexp -line "^Error: .*$message" $output]}] \
        "gave $output"
}
lassign [symmetry {}] status output
check symmetry_no_netlist_fails [expr {$status == 1 && [regexp {SIGNOFF_NETLIST is not set} $output]}] "gave $output"

# flow: router DRC reports and OpenSTA logs, worst of two in both orders, garbled and missing inputs
source [file join $root flow run.tcl]

proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "error: $result"
    }
    return $result
}

proc equal {script expected} {
    set result [uplevel 1 [list outcome $script]]
    return [list [expr {$result == $expected}] "gave '$result', expected $expected"]
}

check flow_drc_known {*}[equal {drc_violations flow_drc_known.rpt} 3]
check flow_drc_clean {*}[equal {drc_violations flow_drc_clean.rpt} 0]
check flow_drc_worst_first {*}[equal {worst_violations {flow_drc_known.rpt flow_drc_clean.rpt}} 3]
check flow_drc_worst_second {*}[equal {worst_violations {flow_drc_clean.rpt flow_drc_known.rpt}} 3]
check flow_drc_garbled_fails {*}[fails {drc_violations flow_drc_garbled.rpt} {^garbled line}]
check flow_drc_cut_fails {*}[fails {drc_violations flow_drc_cut.rpt} {without a bbox}]
check flow_drc_missing_fails {*}[fails {drc_violations flow_drc_missing.rpt} {^missing file}]
check flow_drc_none_fails {*}[fails {worst_violations {}} {no DRC reports}]

check flow_setup_slow {*}[equal {worst_slack flow_sta_slow.log max} 38.2915]
check flow_hold_fast {*}[equal {worst_slack flow_sta_fast.log min} -0.042]
foreach {name logs} {first {flow_sta_slow.log flow_sta_fast.log} second {flow_sta_fast.log flow_sta_slow.log}} {
    check flow_slacks_${name}_setup {*}[equal {lindex [corner_slacks $logs] 0} 38.2915]
    check flow_slacks_${name}_hold {*}[equal {lindex [corner_slacks $logs] 1} -0.042]
}
check flow_sta_unconstrained_fails {*}[fails {worst_slack flow_sta_unconstrained.log max} {^garbled slack 'INF'}]
check flow_sta_twice_fails {*}[fails {worst_slack flow_sta_twice.log max} {found 2}]
check flow_sta_missing_fails {*}[fails {corner_slacks {flow_sta_slow.log flow_sta_missing.log}} {^missing file}]
check flow_sta_none_fails {*}[fails {corner_slacks {}} {no timing logs}]

# seeds summary: statistics in both orders, sample logs known, garbled and missing
source [file join $root doc scripts seeds.tcl]
foreach {name values} {rising {50 60 70 80} falling {80 70 60 50}} {
    lassign [summary $values 60.0] count lowest mean sigma yield
    check seeds_summary_$name [expr {$count == 4 && $lowest == 50 && abs($mean - 65) < 1e-12 && abs($sigma - sqrt(500.0 / 3)) < 1e-9 && $yield == 0.75}] \
        "gave $count $lowest $mean $sigma $yield"
}
check seeds_summary_one {*}[fails {summary {61} 60.0} {need two values}]
set table [sample_figures seeds tt {iip2_dbm conversion_pct}]
check seeds_samples [expr {$table eq {{85.5 0.12} {82.25 -0.2}}}] "gave $table"
check seeds_garbled {*}[fails {sample_figures seeds ss_cold {iip2_dbm}} {garbled}]
check seeds_missing {*}[fails {sample_figures seeds ff_hot {iip2_dbm}} {no samples of ff_hot}]

# bench times: a run tree with known file times, faults and command benches, the CI line, and broken inputs
source [file join $root doc scripts bench_times.tcl]

proc timed_run {folder deck log seconds} {
    file mkdir $folder
    close [open [file join $folder $deck] w]
    close [open [file join $folder $log] w]
    file mtime [file join $folder $deck] 1000000
    file mtime [file join $folder $log] [expr {1000000 + $seconds}]
}

set tree [file join /tmp bench_times_[pid]]
file delete -force $tree
timed_run $tree/huenull/spec/gain/tt run.sp run.log 385
timed_run $tree/huenull/spec/gain/ss_cold run.sp run.log 402
timed_run $tree/huenull/spec/calibration/tt_sample_1 run.sp run.log 100
timed_run $tree/huenull/spec/calibration/tt_sample_2 run.sp run.log 120
timed_run $tree/huenull/spec/model/tt_sample_1 command.log.cmd command.log 60
timed_run $tree/huenull/faults/pmos_gates_fixed/run/spec/cmfb/tt run.sp run.log 5
timed_run $tree/mixer_core/spec/sp_cap/tt run.sp run.log 2
set times [bench_times [list $tree/huenull $tree/mixer_core]]
check times_corners [expr {[dict get $times {huenull gain}] eq {runs 2 ss_cold 402 tt 385}}] "gave [dict get $times {huenull gain}]"
check times_samples [expr {[dict get $times {huenull calibration}] eq {runs 2 tt 220}}] "gave [dict get $times {huenull calibration}]"
check times_command [expr {[dict get $times {huenull model}] eq {runs 1 tt 60}}] "gave [dict get $times {huenull model}]"
check times_fault [expr {[dict get $times {{fault pmos_gates_fixed} cmfb}] eq {runs 1 tt 5}}] "gave [dict get $times {{fault pmos_gates_fixed} cmfb}]"
check times_other_configuration [expr {[dict get $times {mixer_core sp_cap}] eq {runs 1 tt 2}}] "gave [dict get $times {mixer_core sp_cap}]"
set lines [split [table $times] \n]
check times_total [expr {[lindex $lines end] eq "| all | | | | 17.9 |"}] "gave '[lindex $lines end]'"
check times_row [expr {[lindex $lines 3] eq "| huenull | gain | 2 | ss_cold 402, tt 385 | 13.1 |"}] "gave '[lindex $lines 3]'"
set lines [split [table $times [ci_seconds ci_time_known.log]] \n]
check times_ci_rest [expr {[lindex $lines end-1] eq "| rest of CI | builds, tests, DRC, LVS, extraction, signoff itself | | | 2.7 |"}] \
    "gave '[lindex $lines end-1]'"
check times_ci_total [expr {[lindex $lines end] eq "| all | | | | 20.6 |"}] "gave '[lindex $lines end]'"
check times_ci_garbled {*}[fails {ci_seconds ci_time_garbled.log} {^garbled CI time line}]
check times_ci_none {*}[fails {ci_seconds limits_known.toml} {found 0}]
check times_ci_missing {*}[fails {ci_seconds ci_time_none.log} {^missing file}]
check times_ci_short {*}[fails {table $times 100} {less than the benches}]
timed_run $tree/huenull/spec/power/tt run.sp run.log -5
check times_log_older {*}[fails {bench_times [list $tree/huenull]} {log older than its deck}]
file delete $tree/huenull/spec/power/tt/run.log
check times_log_missing {*}[fails {bench_times [list $tree/huenull]} {no deck or no log}]
check times_no_spec {*}[fails {bench_times [list $tree]} {holds no spec folder}]
file delete -force $tree

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
