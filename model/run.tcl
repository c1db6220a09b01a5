#!/usr/bin/env tclsh
# IIP2 after calibration: block simulations of the extracted core and the comparator at one corner
# and sample, then the calibration logic in Icarus against the real-number model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model measures.tcl]

# bench LO: 0.3 V per side, 50 ps edges, so the differential slews 1.2 V in 50 ps
set lo_frequency 2.14e9
set lo_slope [expr {1.2 / 50e-12}]

# transient windows: 50 ns holds whole periods of the 20 MHz product and of every other tone
set window_from 25e-9
set window_to 75e-9
set im2_frequency 20e6

proc need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# deck text with its .include lines inlined, paths taken from the including file's folder
proc inline {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            if {![file exists $included]} {
                error "$path includes $name, which does not exist"
            }
            set inner [inline $included]
            # a deck's title line and .end stay out
            regsub {\n\.end\s*$} $inner {} inner
            lappend lines $inner
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc simulate {name {values {}}} {
    global root
    set dir [need SIGNOFF_DIR]
    set body [string map $values [inline [file join $root model decks $name.sp]]]
    set channel [open [file join $dir $name.sp] w]
    puts $channel "* Huenull model: $name"
    puts $channel ".include [need SIGNOFF_HEADER]"
    puts $channel ".include [need SIGNOFF_NETLIST]"
    puts $channel $body
    close $channel
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set channel [open [file join $dir $name.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    foreach line [split $log \n] {
        if {[regexp {^Error|^\s*Error:|simulation\(s\) aborted|doAnalyses: TRAN:  Timestep too small} $line]} {
            error "$name: $line"
        }
    }
    return $log
}

proc kit_init {} {
    set kit [file join [need PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join [need SIGNOFF_DIR] .spiceinit] w]
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $kit $model.osdi]
        if {![file exists $path]} {
            error "no $path"
        }
        puts $channel "osdi $path"
    }
    close $channel
}

proc say {name value} {
    puts "$name = $value"
}

proc main {} {
    global root lo_frequency lo_slope window_from window_to im2_frequency
    set dir [need SIGNOFF_DIR]
    cd $dir
    kit_init

    # static LO: in-phase current, loads, and the loop at 1 MHz and 20 MHz
    set log [simulate core]
    foreach name {sp_v pg_v a2_own y_in y_mag r_dd c_dd z_closed_1m z_closed_20m z_held_1m z_held_20m} {
        set $name [log_figure $log $name]
    }
    set a2_own [expr {abs($a2_own)}]

    # LO running: commutation of the in-phase tone, and the 20 MHz common mode of two tones
    simulate tones
    set rows [read_table tones.dat 4]
    set times [column $rows 0]
    set differential {}
    set common {}
    set pins {}
    foreach row $rows {
        lassign $row t bbp bbn rfp rfn
        lappend differential [expr {$bbp - $bbn}]
        lappend common [expr {($bbp + $bbn) / 2}]
        lappend pins [expr {$rfp - $rfn}]
    }
    set pin_in_phase [tone_amplitude $times $pins $lo_frequency $window_from $window_to]
    set pin_tone [tone_amplitude $times $pins [expr {$lo_frequency + 100e6}] $window_from $window_to]
    set current [baseband_current $times $differential $r_dd $c_dd $window_from $window_to]
    set common_im2 [tone_amplitude $times $common $im2_frequency $window_from $window_to]
    set commutation [expr {abs($current) / $pin_in_phase / $y_in}]
    set gain [expr {$y_in * $commutation * $r_dd}]
    set gate [expr {$pin_tone / 2}]
    set a2_seen [expr {$common_im2 / ($z_closed_20m * $gate * $gate)}]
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
    say commutation $commutation
    say baseband_ohm $r_dd
    say loop_attenuation_db [expr {20 * log10($loop_attenuation)}]
    say a2_own_ma_v2 [expr {1e3 * $a2_own}]
    say a2_seen_ma_v2 [expr {1e3 * $a2_seen}]
    say load_cm_ohm $z_held_1m
    say switch_offset_sp_mv [expr {1e3 * $offset_sp}]
    say switch_offset_sn_mv [expr {1e3 * $offset_sn}]
    say switch_term_pct [expr {100 * $switch}]
    say comparator_offset_mv [expr {1e3 * $offset}]
    foreach name {code cycles conversion_pct iip2_dbm} {
        say $name [log_figure $output $name]
    }
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
