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

# loop gain of the ideal two-pole loop: gm1 R1/(1 + s R1 C1) gm2 (Z2 || RL)
proc loop_gain {parameters frequency} {
    dict with parameters {}
    set w [expr {2 * acos(-1) * $frequency}]
    set a1re [expr {$gm1 * $r1 / (1 + ($w * $r1 * $c1) ** 2)}]
    set a1im [expr {-$gm1 * $r1 * $w * $r1 * $c1 / (1 + ($w * $r1 * $c1) ** 2)}]
    set r [expr {$r2 * $rl / ($r2 + $rl)}]
    set a2re [expr {$gm2 * $r / (1 + ($w * $r * $c2) ** 2)}]
    set a2im [expr {-$gm2 * $r * $w * $r * $c2 / (1 + ($w * $r * $c2) ** 2)}]
    return [list [expr {$a1re * $a2re - $a1im * $a2im}] [expr {$a1re * $a2im + $a1im * $a2re}]]
}

proc margin {parameters} {
    set low 1e3
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $parameters $middle] re im
        if {hypot($re, $im) > 1} { set low $middle } else { set high $middle }
    }
    lassign [loop_gain $parameters $low] re im
    return [expr {180 + atan2($im, $re) * 180 / acos(-1)}]
}

proc attenuation {parameters} {
    lassign [loop_gain $parameters 1e6] re im
    return [expr {20 * log10(hypot(1 + $re, $im))}]
}

proc state_parameters {deck prefix} {
    set text [read [set channel [open $deck]]][close $channel]
    set parameters [dict create]
    foreach key {gm1 r1 c1 gm2 r2 c2 rl} {
        regexp "${prefix}_$key=(\\S+)" $text -> value
        set value [string map {m e-3 k e3 n e-9 p e-12} $value]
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
    imbalance_negative -40.0 -0.8] {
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

# loop margin and attenuation from held and closed runs, with the worse state on either side
foreach deck {clamp_static_better clamp_park_better} {
    lassign [simulate $deck.sp] status output
    set found [figures $output]
    set static [state_parameters $deck.sp s]
    set park [state_parameters $deck.sp p]
    set margin_static [margin $static]
    set margin_park [margin $park]
    check ${deck}_pm_static {*}[near $found pm_static $margin_static 0.2]
    check ${deck}_pm_park {*}[near $found pm_park $margin_park 0.2]
    check ${deck}_worst {*}[near $found phase_margin_deg [expr {min($margin_static, $margin_park)}] 0.2]
    check ${deck}_attenuation {*}[near $found attenuation_db [expr {min([attenuation $static], [attenuation $park])}] 0.05]
}
lassign [simulate clamp_positive.sp] status output
check clamp_positive_no_margin [expr {![dict exists [figures $output] phase_margin_deg] && [regexp {positive at low frequency} $output]}] "a positive loop was given a margin"
lassign [simulate clamp_missing.sp] status output
check clamp_missing_fails [regexp {Error: RHS "vd_park/vc_park - 1" invalid} $output] "a missing held run raised no error"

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

# flow: router DRC reports and OpenSTA logs, worst of two in both orders, garbled and missing inputs
source [file join $root flow run.tcl]

proc refused {script pattern} {
    set status [catch {uplevel 1 $script} message]
    return [list [expr {$status == 1 && [regexp $pattern $message]}] "gave '$message'"]
}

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
check flow_drc_garbled_fails {*}[refused {drc_violations flow_drc_garbled.rpt} {^garbled line}]
check flow_drc_cut_fails {*}[refused {drc_violations flow_drc_cut.rpt} {without a bbox}]
check flow_drc_missing_fails {*}[refused {drc_violations flow_drc_missing.rpt} {^missing file}]
check flow_drc_none_fails {*}[refused {worst_violations {}} {no DRC reports}]

check flow_setup_slow {*}[equal {worst_slack flow_sta_slow.log max} 38.2915]
check flow_hold_fast {*}[equal {worst_slack flow_sta_fast.log min} -0.042]
foreach {name logs} {first {flow_sta_slow.log flow_sta_fast.log} second {flow_sta_fast.log flow_sta_slow.log}} {
    check flow_slacks_${name}_setup {*}[equal {lindex [corner_slacks $logs] 0} 38.2915]
    check flow_slacks_${name}_hold {*}[equal {lindex [corner_slacks $logs] 1} -0.042]
}
check flow_sta_unconstrained_fails {*}[refused {worst_slack flow_sta_unconstrained.log max} {^garbled slack 'INF'}]
check flow_sta_twice_fails {*}[refused {worst_slack flow_sta_twice.log max} {found 2}]
check flow_sta_missing_fails {*}[refused {corner_slacks {flow_sta_slow.log flow_sta_missing.log}} {^missing file}]
check flow_sta_none_fails {*}[refused {corner_slacks {}} {no timing logs}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
