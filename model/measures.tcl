# Figures of the model's block simulations, read from ngspice's logs and wrdata tables

# a finite number as ngspice and Icarus print it (Tcl's own test takes nan and inf too)
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# one "name = number" line, exactly once
proc log_figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "expected one line '$name = N', found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![is_number $value]} {
        error "garbled figure '$name = $value'"
    }
    return $value
}

# columns of a wrdata file: scale, then each vector after its own copy of the scale
proc read_table {path vectors} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set columns [expr {2 * $vectors}]
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path: expected $columns columns in '$line'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path: unparsed value '$field'"
            }
        }
        set row [list [lindex $fields 0]]
        for {set k 1} {$k < $columns} {incr k 2} {
            lappend row [lindex $fields $k]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: no data"
    }
    return $rows
}

# one column of a table
proc column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# samples inside a window, with values interpolated at both ends
proc window {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $from >= $to} {
        error "window $from to $to lies outside the run"
    }
    set inside_times [list $from]
    set inside_values [list [interpolate $times $values $from]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend inside_times $t
            lappend inside_values $v
        }
    }
    lappend inside_times $to
    lappend inside_values [interpolate $times $values $to]
    return [list $inside_times $inside_values]
}

proc interpolate {times values at} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $at} {
            if {$t == $previous_t} {
                return $v
            }
            return [expr {$previous_v + ($v - $previous_v) * ($at - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "time $at after the run"
}

# peak amplitude of one frequency over a window of whole periods, by trapezoidal correlation
# after the window's mean is taken off, so that a large DC level cannot leak in
proc tone_amplitude {times values frequency from to} {
    lassign [window $times $values $from $to] ts vs
    set area 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set area [expr {$area + 0.5 * ([lindex $ts $k] - [lindex $ts [expr {$k - 1}]]) * ([lindex $vs $k] + [lindex $vs [expr {$k - 1}]])}]
    }
    set mean [expr {$area / ($to - $from)}]
    set w [expr {2 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set t0 [lindex $ts [expr {$k - 1}]]
        set t1 [lindex $ts $k]
        set v0 [expr {[lindex $vs [expr {$k - 1}]] - $mean}]
        set v1 [expr {[lindex $vs $k] - $mean}]
        set in_phase [expr {$in_phase + 0.5 * ($t1 - $t0) * ($v0 * cos($w * $t0) + $v1 * cos($w * $t1))}]
        set quadrature [expr {$quadrature + 0.5 * ($t1 - $t0) * ($v0 * sin($w * $t0) + $v1 * sin($w * $t1))}]
    }
    return [expr {2 * hypot($in_phase, $quadrature) / ($to - $from)}]
}

# mean DC current into a first-order baseband load R || C over a window, from its voltage:
# i = v/R + C dv/dt, which holds whatever state the load starts from
proc baseband_current {times values resistance capacitance from to} {
    lassign [window $times $values $from $to] ts vs
    set area 0.0
    for {set k 1} {$k < [llength $ts]} {incr k} {
        set area [expr {$area + 0.5 * ([lindex $ts $k] - [lindex $ts [expr {$k - 1}]]) * ([lindex $vs $k] + [lindex $vs [expr {$k - 1}]])}]
    }
    set span [expr {$to - $from}]
    return [expr {$area / $span / $resistance + $capacitance * ([lindex $vs end] - [lindex $vs 0]) / $span}]
}

# the one point where a swept value changes sign
proc zero_crossing {sweep values} {
    set found {}
    for {set k 1} {$k < [llength $values]} {incr k} {
        set y0 [lindex $values [expr {$k - 1}]]
        set y1 [lindex $values $k]
        if {($y0 < 0 && $y1 >= 0) || ($y0 > 0 && $y1 <= 0)} {
            set x0 [lindex $sweep [expr {$k - 1}]]
            set x1 [lindex $sweep $k]
            lappend found [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {[llength $found] != 1} {
        error "expected one sign change, found [llength $found]"
    }
    return [lindex $found 0]
}

# Common mode at SP/SN into differential output through the running switches. A pair whose
# current splits equally at an LO differential of offset conducts to its LOP side for
# 2 offset / slope less of each period, and the two pairs' shares subtract.
proc switch_term {offset_sp offset_sn slope period} {
    return [expr {-4.0 * ($offset_sp - $offset_sn) / ($slope * $period)}]
}
