#!/usr/bin/env tclsh
# Coupling symmetry of the extracted mixer_core: tclsh layout/pair_symmetry.tcl [NETLIST]

# compared nets, with the extracted netlist's names
set listed {
    RFP RFN LOP LON BBP BBN IBCM VREFO VREFS PARK
    sp sn pg topp topn xgm_sdp xgm_sdn
    xamp_kp xamp_kn xamp_cz xamp_xs xamp_xr xamp_sense xamp_to xamp_tp xamp_toa xamp_tpa xamp_parkb
}

# VDD stays a net of its own. Every other net is lumped into one ground: these, and any net that
# no list names (the rppd bodies, net_X_Y).
set supply VDD
set ground {VSS 0 T0 T1 T2 T3 T4 T5 CAL xtrim_* net_*}

# swapped pairs of each symmetry; a net not named maps onto itself
set symmetries {
    pn {RFP RFN  sp sn  BBP BBN  topp topn  xgm_sdp xgm_sdn  xamp_kp xamp_kn}
    lo {LOP LON  BBP BBN  topp topn}
}

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

# lower-case keys, printed as listed
set display [dict create]
foreach net $listed {
    dict set display [string tolower $net] $net
}
dict set display [string tolower $supply] $supply
dict set display ground ground

proc class {net} {
    set key [string tolower $net]
    if {[dict exists $::display $key]} {
        return $key
    }
    return ground
}

# maps
set maps [dict create]
foreach {name pairs} $symmetries {
    set map [dict create]
    foreach {first second} $pairs {
        foreach net [list $first $second] {
            if {[lsearch -exact $listed $net] < 0} {
                fail "symmetry $name swaps $net, which is not a listed net"
            }
        }
        dict set map [string tolower $first] [string tolower $second]
        dict set map [string tolower $second] [string tolower $first]
    }
    dict set maps $name $map
}

proc grounded {net} {
    foreach pattern $::ground {
        if {[string match -nocase $pattern $net]} {
            return 1
        }
    }
    return 0
}

proc image {map key} {
    if {[dict exists $map $key]} {
        return [dict get $map $key]
    }
    return $key
}

# words before the first parameter (w=4u, params:)
proc terminals {words} {
    set found {}
    foreach word $words {
        if {[string match {*[=:]*} $word]} {
            break
        }
        lappend found $word
    }
    return $found
}

# capacitance in farads, from 5.31e-14, 1.2f or 0.35fF
proc farads {value} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?(f)?$} $value -> number scale unit]} {
        return ""
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# netlist
if {[llength $argv] > 1} {
    fail "usage: tclsh layout/pair_symmetry.tcl \[NETLIST\]"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
    set path $env(SIGNOFF_NETLIST)
} else {
    fail "no netlist given, and SIGNOFF_NETLIST is not set"
}
if {[catch {open $path r} channel]} {
    fail "can't read the netlist $path"
}
set text [read $channel]
close $channel

# logical lines, with '+' continuations joined and comments dropped
set cards {}
set number 0
foreach line [split $text \n] {
    incr number
    regsub {[ \t](\$|;).*$} $line {} line
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {[string index $line 0] eq "+"} {
        if {[llength $cards] == 0} {
            fail "$path:$number: continuation without a line before it"
        }
        lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        continue
    }
    lappend cards [list $number $line]
}

# capacitors and the nets of each subcircuit
set scope ""
set nets [dict create]
set capacitors {}
set scopes {}
foreach card $cards {
    lassign $card number line
    set words [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index $line 0]]
    set name [string tolower [lindex $words 0]]
    set nodes {}
    if {$name eq ".subckt"} {
        if {$scope ne ""} {
            fail "$path:$number: subcircuit inside $scope"
        }
        if {[llength $words] < 2} {
            fail "$path:$number: unparsed line: $line"
        }
        set scope [lindex $words 1]
        set nodes [terminals [lrange $words 2 end]]
    } elseif {$name eq ".ends"} {
        if {$scope eq ""} {
            fail "$path:$number: .ends without .subckt"
        }
        set scope ""
        continue
    } elseif {$name eq ".end"} {
        break
    } elseif {$kind eq "c"} {
        if {[llength $words] != 4 || [set value [farads [lindex $words 3]]] eq ""} {
            fail "$path:$number: unparsed capacitor: $line"
        }
        set nodes [lrange $words 1 2]
        lappend capacitors [list {*}$nodes $value]
        if {[lsearch -exact $scopes $scope] < 0} {
            lappend scopes $scope
        }
    } elseif {$kind in {r d} && [llength $words] >= 4} {
        set nodes [lrange $words 1 2]
    } elseif {$kind eq "m" && [llength $words] >= 6} {
        set nodes [lrange $words 1 4]
    } elseif {$kind eq "x" && [llength [terminals $words]] >= 3} {
        set nodes [lrange [terminals $words] 1 end-1]
    } else {
        fail "$path:$number: unparsed line: $line"
    }
    foreach node $nodes {
        dict set nets $scope [string tolower $node] $node
    }
}
if {$scope ne ""} {
    fail "$path: subcircuit $scope has no .ends"
}
if {[llength $capacitors] == 0} {
    fail "$path: no capacitors"
}
if {[llength $scopes] > 1} {
    fail "$path: capacitors in more than one subcircuit ([join [lmap scope $scopes {expr {$scope eq {} ? {top level} : $scope}}] {, }])"
}
set present [dict get $nets [lindex $scopes 0]]
set missing [lmap net $listed {if {[dict exists $present [string tolower $net]]} continue; set net}]
if {[llength $missing] > 0} {
    fail "$path: listed nets not in the netlist: [join $missing { }]"
}

# nets lumped into ground that the ground list does not name
set unnamed {}
dict for {key net} $present {
    if {[class $net] eq "ground" && ![grounded $net]} {
        lappend unnamed $net
    }
}

# capacitance between classes
proc coupling {a b} {
    if {[dict exists $::between [list $a $b]]} {
        return [dict get $::between [list $a $b]]
    }
    return 0.0
}

set between [dict create]
foreach capacitor $capacitors {
    lassign $capacitor first second value
    set a [class $first]
    set b [class $second]
    if {$a ne $b} {
        set sum [expr {[coupling $a $b] + $value}]
        dict set between [list $a $b] $sum
        dict set between [list $b $a] $sum
    }
}

# largest difference under each symmetry. Sums taken in another order differ by rounding, so a
# difference under 1 zF counts as none.
set others [concat [lmap net $listed {string tolower $net}] [string tolower $supply] ground]
foreach {name pairs} $symmetries {
    set map [dict get $maps $name]
    set worst 0.0
    set pair {}
    foreach net $listed {
        set x [string tolower $net]
        foreach z $others {
            set here [coupling $x $z]
            set there [coupling [image $map $x] [image $map $z]]
            set difference [expr {abs($here - $there)}]
            if {$difference > $worst && $difference > 1e-21} {
                set worst $difference
                set pair [list $x $z $here [image $map $x] [image $map $z] $there]
            }
        }
    }
    puts [format "%s_ff = %.4f" $name [expr {$worst * 1e15}]]
    if {$pair eq {}} {
        puts "$name worst pair: none, every pair matches"
    } else {
        lassign $pair x z here mx mz there
        puts [format "%s worst pair: C(%s, %s) %.4f fF against C(%s, %s) %.4f fF" $name \
            [dict get $display $x] [dict get $display $z] [expr {$here * 1e15}] \
            [dict get $display $mx] [dict get $display $mz] [expr {$there * 1e15}]]
    }
}
if {[llength $unnamed] > 0} {
    puts "taken as ground, named in no list: [join [lsort $unnamed] { }]"
}
