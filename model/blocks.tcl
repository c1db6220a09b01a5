# Block simulations of the model: decks run through the sign-off's header and netlist, and the
# conversion gain from the core's static-LO .ac and its running-LO transient

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model measures.tcl]

# bench LO: 0.3 V per side, 50 ps edges, so the differential slews 1.2 V in 50 ps
set lo_frequency 2.14e9
set lo_slope [expr {1.2 / 50e-12}]

# Transient windows. 40 ns holds whole periods of the 25 MHz product and of the baseband tones at
# 100 and 125 MHz. The in-phase tone flips at 55 ns, so the DC current that mismatch leaves in the
# baseband drops out of the difference of the two windows.
set positive_from 15e-9
set positive_to 55e-9
set negative_from 60e-9
set negative_to 100e-9
set im2_from 20e-9
set im2_to 100e-9
set im2_frequency 25e6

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

# a deck of model/decks, or a bench deck whose title line is dropped, on the sign-off's netlist or
# on another one
proc simulate {name {values {}} {bench ""} {netlist ""}} {
    global root
    set dir [need SIGNOFF_DIR]
    if {$bench eq ""} {
        set body [string map $values [inline [file join $root model decks $name.sp]]]
    } else {
        set body [string map $values [inline [file join $root $bench]]]
        set body [string range $body [expr {[string first \n $body] + 1}] end]
    }
    set channel [open [file join $dir $name.sp] w]
    puts $channel "* Huenull: $name"
    puts $channel ".include [need SIGNOFF_HEADER]"
    if {$netlist eq ""} {
        set netlist [need SIGNOFF_NETLIST]
    }
    puts $channel ".include $netlist"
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


# static LO .ac and the running-LO transient of the core: figures of the gain and the loop
proc core_figures {} {
    global lo_frequency positive_from positive_to negative_from negative_to im2_from im2_to im2_frequency
    set log [simulate core]
    set figures [dict create]
    foreach name {sp_v pg_v a2_own gm_own y_in y_mag r_dd c_dd z_closed_1m z_closed_25m z_held_1m z_held_25m} {
        dict set figures $name [log_figure $log $name]
    }
    dict with figures {}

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
    set pin_in_phase [tone_amplitude $times $pins $lo_frequency $positive_from $positive_to]
    set pin_tone [tone_amplitude $times $pins [expr {$lo_frequency + 100e6}] $im2_from $im2_to]
    set positive [baseband_current $times $differential $r_dd $c_dd $positive_from $positive_to]
    set negative [baseband_current $times $differential $r_dd $c_dd $negative_from $negative_to]
    set common_im2 [tone_amplitude $times $common $im2_frequency $im2_from $im2_to]

    # the in-phase tone's DC current over the in-phase current at 2.14 GHz
    set commutation [expr {abs($positive - $negative) / 2 / $pin_in_phase / $y_in}]
    dict set figures baseband_offset [expr {($positive + $negative) / 2}]
    dict set figures commutation $commutation
    dict set figures gain [expr {$y_in * $commutation * $r_dd}]

    # second-order common mode at the loads, referred to the drains through the closed loop
    set gate [expr {$pin_tone / 2}]
    dict set figures a2_seen [expr {$common_im2 / ($z_closed_25m * $gate * $gate)}]
    dict set figures a2_own [expr {abs($a2_own)}]
    return $figures
}

