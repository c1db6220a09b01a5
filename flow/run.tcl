#!/usr/bin/env tclsh
# Calibration logic through the stock ORFS flow on ihp-sg13g2, then timed at the slow and fast corners

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# violations in a detailed-routing report, which the router leaves empty when it is clean
proc drc_violations {path} {
    set count 0
    set open 0
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "violation without a bbox in $path"
            }
            incr count
            set open 1
        } elseif {$open && [regexp {^\s+(srcs|comment):} $line]} {
            continue
        } elseif {$open && [regexp {^\s+bbox = \(-?[0-9.]+, -?[0-9.]+\) - \(-?[0-9.]+, -?[0-9.]+\) on Layer \S+$} $line]} {
            set open 0
        } else {
            error "garbled line in $path: $line"
        }
    }
    if {$open} {
        error "violation without a bbox in $path"
    }
    return $count
}

# the most violations over several reports of one layout
proc worst_violations {paths} {
    if {[llength $paths] == 0} {
        error "no DRC reports"
    }
    return [tcl::mathfunc::max {*}[lmap path $paths {drc_violations $path}]]
}

# worst slack of the setup (max) or hold (min) checks in one OpenSTA log
proc worst_slack {path check} {
    set found [regexp -all -inline -line "^worst slack $check (.*)\$" [read_text $path]]
    if {[llength $found] != 2} {
        error "expected one line 'worst slack $check' in $path, found [expr {[llength $found] / 2}]"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "garbled slack '$value' in $path"
    }
    return $value
}

# the lowest slack of each kind over the corners' logs
proc corner_slacks {logs} {
    if {[llength $logs] == 0} {
        error "no timing logs"
    }
    set setup {}
    set hold {}
    foreach log $logs {
        lappend setup [worst_slack $log max]
        lappend hold [worst_slack $log min]
    }
    return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
}

proc openroad {script log cores} {
    if {[catch {exec openroad -no_init -no_splash -exit -threads $cores $script >& $log}]} {
        error "openroad $script failed, see $log"
    }
}

# The run folder is the first argument, else the one that signoff gives. The thread count is the
# second argument, else the cores that signoff grants a command bench (it sets OMP_NUM_THREADS).
proc run_settings {arguments} {
    global env
    set work [lindex $arguments 0]
    if {$work eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "no run folder: give one, or run under signoff"
        }
        set work $env(SIGNOFF_DIR)
    }
    set cores [lindex $arguments 1]
    if {$cores eq ""} {
        set cores [expr {[info exists env(OMP_NUM_THREADS)] ? $env(OMP_NUM_THREADS) : 1}]
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "bad thread count '$cores'"
    }
    return [list [file normalize $work] $cores]
}

proc main {arguments} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    lassign [run_settings $arguments] work cores

    # Two runs in one folder would overwrite each other's results, so a used folder is refused.
    file mkdir $work
    foreach name {logs objects reports results} {
        if {[file exists [file join $work $name]]} {
            error "$work already holds a flow run ($name)"
        }
    }
    cd $work
    set log [file join $work make.log]
    set command [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores finish]
    if {[catch {exec {*}$command >& $log}]} {
        error "flow failed, see $log"
    }
    set results [file join $work results ihp-sg13g2 calibration base]
    set reports [file join $work reports ihp-sg13g2 calibration base]
    foreach name {6_final.odb 6_final.sdc} {
        if {![file isfile [file join $results $name]]} {
            error "flow left no $name in $results"
        }
    }

    # The fillers come after the router, so the final layout is checked once more.
    set env(FLOW_RESULTS) $results
    set env(FLOW_DRC_REPORT) [file join $work final_drc.rpt]
    openroad [file join $root flow drc.tcl] [file join $work final_drc.log] $cores
    set violations [worst_violations [list [file join $reports 5_route_drc.rpt] $env(FLOW_DRC_REPORT)]]

    # one corner a session
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    set env(FLOW_RCX_RULES) [file join $platform rcx_patterns.rules]
    set logs {}
    foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
        set env(FLOW_LIBERTY) [file join $platform lib $liberty]
        set log [file join $work sta_$corner.log]
        openroad [file join $root flow sta.tcl] $log $cores
        lappend logs $log
    }
    lassign [corner_slacks $logs] setup hold

    puts "violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
