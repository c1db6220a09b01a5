#!/usr/bin/env tclsh
# IIP2 and post-trim conversion over many mismatch seeds of the model bench, with the yield

source [file join [file dirname [info script]] .. .. model measures.tcl]

# figures of every sample run of one corner, from their command logs
proc sample_figures {folder corner names} {
    set runs [glob -nocomplain -directory $folder -type d ${corner}_sample_*]
    if {[llength $runs] == 0} {
        error "no samples of $corner in $folder"
    }
    set table {}
    foreach run [lsort -dictionary $runs] {
        set path [file join $run command.log]
        if {![file exists $path]} {
            error "no command log in $run"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set row {}
        foreach name $names {
            lappend row [log_figure $text $name]
        }
        lappend table $row
    }
    return $table
}

# count, lowest, mean, sample sigma and the share at or above a bound
proc summary {values bound} {
    set count [llength $values]
    if {$count < 2} {
        error "need two values or more, got $count"
    }
    set sum 0.0
    set passing 0
    foreach value $values {
        set sum [expr {$sum + $value}]
        if {$value >= $bound} {
            incr passing
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $count [tcl::mathfunc::min {*}$values] $mean $sigma [expr {double($passing) / $count}]]
}

proc main {folder corners} {
    puts "| Corner | Samples | IIP2 lowest (dBm) | mean | sigma | yield at 60 dBm | eps + L after trim, largest (%) |"
    puts "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set table [sample_figures $folder $corner {iip2_dbm conversion_pct}]
        lassign [summary [column $table 0] 60.0] count lowest mean sigma yield
        set largest 0.0
        foreach row $table {
            set largest [expr {max($largest, abs([lindex $row 1]))}]
        }
        puts [format "| %s | %d | %.2f | %.2f | %.2f | %.3f | %.4f |" $corner $count $lowest $mean $sigma $yield $largest]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [catch {main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        if {![info exists message]} {
            set message "usage: seeds.tcl MODEL_RUN_FOLDER CORNER ..."
        }
        puts stderr $message
        exit 1
    }
}
