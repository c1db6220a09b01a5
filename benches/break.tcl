# Break of the common-mode loop at the PMOS pair's gates, in a copy of a netlist

# each line of a netlist, continuation lines joined: {line fields first subcircuit control}, where
# first is the lower-case first field, subcircuit the one that holds the line ("" at the top level)
# and control 1 inside a .control block
proc scan_lines {text} {
    set found {}
    set inside ""
    set control 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".control"} { set control 1 }
        if {$first eq ".subckt"} { set inside [string tolower [lindex $fields 1]] }
        lappend found [list $line $fields $first $inside $control]
        if {$first eq ".endc"} { set control 0 }
        if {$first eq ".ends"} { set inside "" }
    }
    return $found
}

# instance lines of a netlist: a list of {subcircuit name nodes model}, .control blocks left out
proc instances {text} {
    set found {}
    foreach entry [scan_lines $text] {
        lassign $entry line fields first inside control
        if {$control || ![string match x* $first]} continue
        set plain [lmap field [lrange $fields 1 end] {if {[string first = $field] >= 0} break; set field}]
        if {[llength $plain] < 2} {
            error "unparsed instance line: $line"
        }
        lappend found [list $inside $first [lrange $plain 0 end-1] [string tolower [lindex $plain end]]]
    }
    return $found
}

# every chain of instances from the top level down to each subcircuit, as paths
proc instance_paths {instances} {
    set children [dict create]
    foreach instance $instances {
        lassign $instance parent name nodes model
        dict lappend children $parent [list $name $model]
    }
    set paths [dict create]
    set queue [list [list "" ""]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue head]
        lassign $head cell path
        if {$path ne ""} {
            dict lappend paths $cell $path
        }
        if {![dict exists $children $cell]} continue
        if {[llength [split $path .]] > 20} {
            error "the hierarchy is deeper than 20 levels at $path"
        }
        foreach child [dict get $children $cell] {
            lassign $child name model
            lappend queue [list $model [expr {$path eq "" ? $name : "$path.$name"}]]
        }
    }
    return $paths
}

# The pair is every sg13_lv_pmos between SP or SN and SDP or SDN. Its gates move to BREAKG, VBREAK
# joins BREAKG to their net again and IBREAK drives that net, all inside the pair's subcircuit.
# Returns the netlist with the break and the path of that subcircuit.
proc break_loop {netlist deck} {
    set instances [instances "$netlist\n$deck"]
    set paths [instance_paths $instances]
    set pair {}
    foreach instance $instances {
        lassign $instance cell name nodes model
        if {$model ne "sg13_lv_pmos" || ![dict exists $paths $cell]} continue
        if {[llength $nodes] != 4} {
            error "$name has [llength $nodes] nodes"
        }
        lassign [lmap node $nodes {string toupper $node}] drain gate source
        foreach {channel other} [list $drain $source $source $drain] {
            if {$channel in {SP SN} && $other in {SDP SDN}} {
                lappend pair [list $cell $name $channel $gate]
            }
        }
    }
    set cells [lsort -unique [lmap device $pair {lindex $device 0}]]
    set gates [lsort -unique [lmap device $pair {lindex $device 3}]]
    set sides [lsort -unique [lmap device $pair {lindex $device 2}]]
    if {[llength $cells] != 1 || $sides ne {SN SP}} {
        error "no PMOS pair between SP, SN and SDP, SDN in one subcircuit: [llength $pair] devices in [llength $cells] subcircuits"
    }
    if {[llength $gates] != 1} {
        error "the PMOS pair's gates are on [llength $gates] nets: $gates"
    }
    set cell [lindex $cells 0]
    set net [lindex $gates 0]
    set names [lmap device $pair {lindex $device 1}]

    set lines {}
    set moved 0
    foreach entry [scan_lines $netlist] {
        lassign $entry line fields first inside
        if {$first eq ".ends" && $inside eq $cell} {
            lappend lines "VBREAK BREAKG $net dc 0 ac \{vbreak\}" "IBREAK 0 $net dc 0 ac \{ibreak\}"
        } elseif {$inside eq $cell && $first in $names} {
            if {"BREAKG" in [lmap field $fields {string toupper $field}]} {
                error "$first is already on BREAKG"
            }
            set line [join [lreplace $fields 2 2 BREAKG] " "]
            incr moved
        }
        lappend lines $line
    }
    if {$moved != [llength $names]} {
        error "the PMOS pair's subcircuit $cell is not in the netlist"
    }
    set reached [dict get $paths $cell]
    if {[llength $reached] != 1} {
        error "the PMOS pair's subcircuit $cell is reached by [llength $reached] instance paths: $reached"
    }
    return [list [join $lines \n] [lindex $reached 0]]
}
