#!/usr/bin/env tclsh
# The datasheet's plots from one sign-off run folder, drawn by gnuplot
# usage: tclsh doc/scripts/plots.tcl ?-only gain,baseband,loop,imbalance,iip2? RUN_FOLDER OUT_FOLDER LABEL

set plots_root [file normalize [file join [file dirname [info script]] .. ..]]
set plots_all {gain baseband loop imbalance iip2}

# one line of CSV, with double-quoted fields
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line $i+1] eq "\""} {
                append field \"
                incr i
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote"
    }
    lappend fields $field
    return $fields
}

proc finite_number {text} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} number]} {
        return 0
    }
    return [expr {$number == $number && abs($number) < 1e300}]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# values.csv of a run: a dict from each row to its list of {where value unit netlist}
proc read_values {path} {
    set lines [split [read_text $path] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            error "$path:$number: unparsed line: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "$path:$number: no row or no place: $line"
        }
        if {![finite_number $value]} {
            error "$path:$number: unparsed value '$value' of row $row at $where"
        }
        if {[dict exists $seen $row $where]} {
            error "$path:$number: row $row at $where is given twice"
        }
        dict set seen $row $where 1
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# a row's values as {corner sample value}, sample 0 for a nominal run, in the file's order
proc row_points {values row unit} {
    if {![dict exists $values $row]} {
        error "no row $row in the run's values"
    }
    set points {}
    foreach entry [dict get $values $row] {
        lassign $entry where value found
        if {$found ne $unit} {
            error "row $row at $where is in '$found', not in $unit"
        }
        if {![regexp {^([A-Za-z0-9_]+) sample ([1-9][0-9]*)$} $where -> corner sample]} {
            if {![regexp {^[A-Za-z0-9_]+$} $where]} {
                error "row $row: unparsed place '$where'"
            }
            set corner $where
            set sample 0
        }
        lappend points [list $corner $sample $value]
    }
    return $points
}

# a wrdata file with vector names: its rows of numbers, frequency first and rising
proc read_columns {path names} {
    set lines [split [read_text $path] \n]
    set header [list frequency {*}$names]
    if {[catch {lrange [lindex $lines 0] 0 end} found] || $found ne $header} {
        error "$path: the header is not '$header'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $header]} {
            error "$path:$number: unparsed line: $line"
        }
        foreach field $line {
            if {![finite_number $field]} {
                error "$path:$number: unparsed value '$field'"
            }
        }
        if {[llength $rows] > 0 && [lindex $line 0] <= [lindex $rows end 0]} {
            error "$path:$number: frequency does not rise"
        }
        lappend rows [lmap field $line {expr {double($field)}}]
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two points"
    }
    return $rows
}

# the limits file's corners, in its order, and the min and max of each [[spec]] row
proc read_limits {path} {
    set limits [dict create corners {} rows {}]
    set section ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> section]} {
            set name ""
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        if {$key eq "name"} {
            if {![regexp {^"([^"]+)"$} $value -> name]} {
                error "$path:$number: unparsed name $value"
            }
            if {$section eq "corner"} {
                dict lappend limits corners $name
            } elseif {$section eq "spec"} {
                dict set limits rows $name {}
            }
        } elseif {$section eq "spec" && $key in {min max}} {
            if {$name eq "" || ![finite_number $value]} {
                error "$path:$number: unparsed limit: $line"
            }
            dict set limits rows $name $key [expr {double($value)}]
        }
    }
    return $limits
}

proc limit_of {limits row bound} {
    if {![dict exists $limits rows $row $bound]} {
        error "the limits give row $row no $bound"
    }
    return [format %g [dict get $limits rows $row $bound]]
}

# gnuplot's single-quoted string
proc quoted {text} {
    return '[string map {' ''} $text]'
}

proc datablock {name rows} {
    set block "\$$name << EOD\n"
    foreach row $rows {
        append block [join $row " "] \n
    }
    return "${block}EOD\n"
}

proc terminal {out name width height} {
    return "set terminal pngcairo noenhanced size $width,$height font 'sans,9'
set output [quoted [file join $out $name.png]]
set grid
"
}

# a row's points sorted by corner, in the limits' order, then by sample; every corner must hold the
# same samples, because a run that gave no value leaves its line out of values.csv
proc every_place {points row corners} {
    set samples [dict create]
    foreach point $points {
        lassign $point corner sample
        if {$corner ni $corners} {
            error "row $row at $corner, which is not a corner of the limits"
        }
        dict lappend samples $corner $sample
    }
    set first [lindex $corners 0]
    foreach corner $corners {
        if {![dict exists $samples $corner]} {
            error "row $row has no value at $corner"
        }
        if {[lsort -integer [dict get $samples $corner]] ne [lsort -integer [dict get $samples $first]]} {
            error "row $row has other samples at $corner than at $first"
        }
    }
    set sorted {}
    foreach corner $corners {
        set here [lmap point $points {if {[lindex $point 0] eq $corner} {set point} else continue}]
        lappend sorted {*}[lsort -integer -index 1 $here]
    }
    return $sorted
}

# one point a corner
proc corner_plot {values row unit key out name title label limits} {
    set corners [dict get $limits corners]
    set points [every_place [row_points $values $row $unit] $row $corners]
    set minimum [limit_of $limits $row min]
    set rows {}
    set x 0
    foreach point $points {
        lassign $point corner sample value
        if {$sample != 0} {
            error "row $row: a sample where one value a corner was expected"
        }
        lappend rows [list $x \"$corner\" $value]
        incr x
    }
    return "[terminal $out $name 640 400][datablock points $rows]
set title [quoted "$title, run $label"]
set ylabel '$unit'
set xrange \[-0.5:[expr {$x - 0.5}]\]
set offsets 0, 0, graph 0.2, graph 0.2
set key bottom right
plot \$points using 1:3:xtic(2) with points pt 7 ps 1.5 title '$key', \\
     '' using 1:3:(sprintf('%.2f', \$3)) with labels offset 0,1.2 notitle, \\
     $minimum with lines dt 2 lw 2 lc 'red' title 'limit, at least $minimum $unit'
"
}

# every corner and sample of some rows, grouped by corner; each row comes with its unit and its key
proc sample_plot {values rows units keys out name title label limit corners} {
    lassign $limit bound level
    set series {}
    foreach row $rows unit $units {
        dict set series $row [every_place [row_points $values $row $unit] $row $corners]
    }
    set places [lmap point [dict get $series [lindex $rows 0]] {lrange $point 0 1}]
    foreach row [lrange $rows 1 end] {
        if {[lsort [lmap point [dict get $series $row] {lrange $point 0 1}]] ne [lsort $places]} {
            error "rows [join $rows { and }] are not given at the same corners and samples"
        }
    }

    set width [expr {[tcl::mathfunc::max {*}[lmap place $places {lindex $place 1}]] + 2}]
    set script [terminal $out $name 640 400]
    set tics {}
    foreach corner $corners {
        set index [lsearch $corners $corner]
        lappend tics "'$corner' [expr {$index * $width + ($width - 1) / 2.0}]"
        if {$index > 0} {
            append script "set arrow from [expr {$index * $width - 1}], graph 0 to [expr {$index * $width - 1}], graph 1 nohead lc 'gray'\n"
        }
    }
    set commands {}
    set styles {6 7 4 5}
    foreach row $rows key $keys {
        set block {}
        foreach point [dict get $series $row] {
            lassign $point corner sample value
            lappend block [list [expr {[lsearch $corners $corner] * $width + $sample}] $value]
        }
        append script [datablock $row $block]
        lappend commands "\$$row using 1:2 with points pt [lindex $styles [llength $commands]] ps 1.2 title '$key'"
    }
    set unit [lindex $units 0]
    set word [expr {$bound eq "min" ? "at least" : "at most"}]
    lappend commands "$level with lines dt 2 lw 2 lc 'red' title 'limit, $word $level $unit'"
    append script "set title [quoted "$title, run $label"]
set ylabel '$unit'
set xrange \[-1:[expr {[llength $corners] * $width - 1}]\]
set xtics ([join $tics {, }])
set offsets 0, 0, graph 0.1, graph 0.1
set key below horizontal
plot [join $commands ", \\\n     "]
"
    return $script
}

# curves of the nominal run at each corner
proc nominal_rows {run bench file names corners} {
    set curves {}
    foreach corner $corners {
        dict set curves $corner [read_columns [file join $run spec $bench $corner $file] $names]
    }
    return $curves
}

proc baseband_plot {run values out label limits} {
    set corners [dict get $limits corners]
    set curves [nominal_rows $run bandwidth baseband.dat {out} $corners]
    set bandwidths [dict create]
    foreach point [row_points $values bandwidth MHz] {
        dict set bandwidths [lindex $point 0] [lindex $point 2]
    }
    set minimum [limit_of $limits bandwidth min]
    set script [terminal $out baseband 640 400]
    set commands {}
    foreach corner $corners {
        if {![dict exists $bandwidths $corner]} {
            error "no row bandwidth at $corner"
        }
        set rows [dict get $curves $corner]
        set reference [lindex $rows 0 1]
        if {$reference <= 0} {
            error "$corner: no response at the first frequency"
        }
        set block [lmap row $rows {
            lassign $row frequency magnitude
            if {$magnitude <= 0} {
                error "$corner: no response at $frequency Hz"
            }
            list $frequency [expr {20 * log10($magnitude / $reference)}]
        }]
        append script [datablock $corner $block]
        set bandwidth [format %.2f [dict get $bandwidths $corner]]
        lappend commands "\$$corner using 1:2 with lines lw 2 title '$corner, $bandwidth MHz'"
    }
    lappend commands "-3 with lines dt 3 lc 'black' notitle"
    append script "set title [quoted "Baseband response, static LO, run $label"]
set xlabel 'frequency (Hz)'
set ylabel 'dB, against the lowest frequency'
set logscale x
set format x '%.0s%c'
set yrange \[-40:3\]
set arrow from [expr {$minimum * 1e6}], graph 0 to [expr {$minimum * 1e6}], graph 1 nohead dt 2 lw 2 lc 'red'
set label 'limit, at least $minimum MHz' at [expr {$minimum * 1e6}], graph 0.5 right offset -0.5,0 tc 'red'
set key bottom left
plot [join $commands ", \\\n     "]
"
    return $script
}

proc loop_plot {run out label limits} {
    set corners [dict get $limits corners]
    set curves [nominal_rows $run cmfb loop.dat {loop_db loop_phase_deg} $corners]
    set margin [limit_of $limits cmfb_phase_margin min]
    set script [terminal $out loop 640 480]
    set magnitudes {}
    set phases {}
    foreach corner $corners {
        append script [datablock $corner [dict get $curves $corner]]
        lappend magnitudes "\$$corner using 1:2 with lines lw 2 title '$corner'"
        lappend phases "\$$corner using 1:3 with lines lw 2 notitle"
    }
    lappend magnitudes "0 with lines dt 3 lc 'black' notitle"
    set phase_limit [expr {$margin - 180}]
    lappend phases "$phase_limit with lines dt 2 lw 2 lc 'red' title 'margin limit, at least [format %g $margin] deg'"
    append script "set logscale x
set format x '%.0s%c'
set autoscale xfix
set multiplot layout 2,1 title [quoted "Common-mode loop gain, static LO, run $label"]
set ylabel 'magnitude (dB)'
set key top right
plot [join $magnitudes ", \\\n     "]
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set key bottom left
plot [join $phases ", \\\n     "]
unset multiplot
"
    return $script
}

# the gnuplot script of one plot
proc plot_script {name run values out label limits} {
    switch -- $name {
        gain {
            return [corner_plot $values conv_gain dB {nominal run} $out gain "Conversion gain" $label $limits]
        }
        baseband {
            return [baseband_plot $run $values $out $label $limits]
        }
        loop {
            return [loop_plot $run $out $label $limits]
        }
        imbalance {
            return [sample_plot $values {load_imbalance_untrimmed load_imbalance} {dB dB} \
                {{before calibration} {after calibration}} $out imbalance \
                "Load imbalance, every sample in order" $label \
                [list max [limit_of $limits load_imbalance max]] [dict get $limits corners]]
        }
        iip2 {
            return [sample_plot $values {iip2} {dBm} {{after calibration}} $out iip2 \
                "IIP2, every sample in order" $label \
                [list min [limit_of $limits iip2 min]] [dict get $limits corners]]
        }
    }
    error "no plot named $name"
}

proc main {arguments} {
    global plots_root plots_all
    set names $plots_all
    if {[lindex $arguments 0] eq "-only"} {
        set names [split [lindex $arguments 1] ,]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 3 || [lindex $arguments 2] eq ""} {
        error "usage: tclsh doc/scripts/plots.tcl ?-only [join $plots_all ,]? RUN_FOLDER OUT_FOLDER LABEL"
    }
    lassign $arguments run out label
    if {[llength $names] == 0} {
        error "no plot named after -only"
    }
    foreach name $names {
        if {$name ni $plots_all} {
            error "no plot named $name"
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (make plots installs gnuplot-nox)"
    }

    # every input is read before anything is drawn, so a bad input leaves the plots already there whole
    set values [read_values [file join $run spec values.csv]]
    set limits [read_limits [file join $plots_root signoff huenull.limits.toml]]
    set scripts [dict create]
    foreach name $names {
        if {[catch {plot_script $name $run $values $out $label $limits} script]} {
            error "$name.png: $script"
        }
        dict set scripts $name $script
    }

    file mkdir $out
    dict for {name script} $scripts {
        if {[catch {exec gnuplot << $script} message]} {
            error "$name.png: gnuplot: $message"
        }
        set png [file join $out $name.png]
        if {![file isfile $png] || [file size $png] == 0} {
            error "$name.png: gnuplot wrote nothing"
        }
        puts "wrote $png"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
