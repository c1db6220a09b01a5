# Huenull mixer_core from the kit's Magic generators; run from the project's root by layout/Makefile
# Every part is drawn at its final place and instanced untransformed, so all cells share one
# coordinate system. Metal3 runs horizontally and Metal4 vertically.
# The core is drawn about the axis x = 0. While MIR is set, every rectangle and device is drawn
# again mirrored, a P net's track gives its N twin a mirrored track, and a track of a net that is
# its own twin runs to the axis, where it meets its mirror image.

set out build/layout
file mkdir $out
cd $out

# ---------------------------------------------------------------- helpers

proc edit {name} { load $name; set ::CUR $name }
proc f {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# P and N twins; every other net is its own
foreach {a b} {SP SN RFP RFN BBP BBN TOPP TOPN SDP SDN KP KN SH NSH HM NHM CAL CALN} {
    set TWIN($a) $b
    set TWIN($b) $a
}
for {set k 0} {$k < 6} {incr k} {
    foreach {a b} [list S$k NS$k G$k NG$k T$k TN$k] {
        set TWIN($a) $b
        set TWIN($b) $a
    }
}
proc twin {net} { expr {[info exists ::TWIN($net)] ? $::TWIN($net) : $net} }
set MIR 0

# paint a rectangle in microns, and its mirror image while MIR is set. One centred on the axis is
# its own image; one that ends less than 0.35 um past the axis (a tie over a guard ring that
# meets its image there) stops at the axis.
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$::MIR && abs($x1 + $x2) >= 0.001 && $x2 > 0.001 && $x2 < 0.35 && $x1 < -0.35} { set x2 0.0 }
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
    if {!$::MIR || abs($x1 + $x2) < 0.001} { return }
    if {$x2 > 0.001} { error "$layer from $x1 to $x2 at y $y1 crosses the axis" }
    box values [f [expr {-$x2}]] [f $y1] [f [expr {-$x1}]] [f $y2]
    paint $layer
}

# generate a device cell once for each parameter set; returns its cell name
set ::ngen 0
proc gen {type args} {
    global devcache
    set key "$type $args"
    if {[info exists devcache($key)]} { return $devcache($key) }
    set here $::CUR
    load devscratch
    box values 0 0 0 0
    set inst g[incr ::ngen]
    magic::gencell sg13g2::$type $inst {*}$args
    set def [instance list celldef $inst]
    set devcache($key) $def
    load $here
    return $def
}

# place a device cell with its origin (centre) at x y
proc place {def x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    set inst [getcell $def child 0 0 parent [f $x] [f $y]]
    if {$::MIR} {
        box values [f [expr {-$x}]] [f $y] [f [expr {-$x}]] [f $y]
        getcell $def child 0 0 parent [f [expr {-$x}]] [f $y] h
    }
    return $inst
}

# horizontal tracks (Metal3, or Metal5 for SP and SN), recorded by net for the columns
proc track {net x1 x2 y1 y2 {layer metal3}} {
    # a track that would start at the margin's edge starts at its net's column instead
    if {$x1 == $::XL} {
        set x1 [expr {[info exists ::CX($net)] ? $::CX($net) - 0.6 : $::X0 - 2.0}]
        # a net that leaves an unmirrored part reaches its columns on both sides
        if {!$::MIR && [lsearch $::WIDE $net] >= 0} { set x2 [expr {0.6 - $::CX($net)}] }
    }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$::MIR} {
        if {[twin $net] eq $net} {
            if {$x2 > -3.0} { set x2 0.0 }
        } elseif {$x2 > -0.15} {
            set x2 -0.15
        }
    }
    R $layer $x1 $y1 $x2 $y2
    lappend ::TR($net) [list $x1 $x2 $y1 $y2 $layer]
    if {$::MIR} { lappend ::TR([twin $net]) [list [expr {-$x2}] [expr {-$x1}] $y1 $y2 $layer] }
}

# a vertical Metal4 column for a net at x, with a via on each of its tracks that it crosses
proc column {net x {cw 0.6} {cl metal4} {ylo -1e9} {yhi 1e9}} {
    set ys {}
    foreach t $::TR($net) {
        lassign $t x1 x2 y1 y2 layer
        if {$y1 < $ylo || $y2 > $yhi} { continue }
        if {$x1 <= $x - $cw / 2 - 0.05 && $x2 >= $x + $cw / 2 + 0.05} {
            if {$cl eq "metal5"} {
                if {$layer ne "metal5"} { error "column $net on metal5 meets a $layer track" }
            } else {
                R [expr {$layer eq "metal5" ? "via4" : "via3"}] [expr {$x - $cw / 2}] $y1 [expr {$x + $cw / 2}] $y2
            }
            lappend ys $y1 $y2
        }
    }
    if {[info exists ::YEXT($net)]} {
        foreach e $::YEXT($net) {
            lassign $e ye xe
            if {$xe eq "" || abs($xe - $x) < 0.01} { lappend ys $ye }
        }
    }
    if {[llength $ys] == 0} { error "column $net at $x meets no track" }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    R $cl [expr {$x - $cw / 2}] $lo [expr {$x + $cw / 2}] $hi
    set ::COL($net) [list $x $lo $hi $cw $cl]
    if {$::MIR && [twin $net] ne $net} { set ::COL([twin $net]) [list [expr {-$x}] $lo $hi $cw $cl] }
}

# a port label on a net's column, in the cell being edited
proc portlabel {net {n 0}} {
    lassign $::COL($net) x lo hi cw cl
    set y [expr {($lo + $hi) / 2.0}]
    box values [f [expr {$x - $cw / 2}]] [f [expr {$y - 0.3}]] [f [expr {$x + $cw / 2}]] [f [expr {$y + 0.3}]]
    label $net FreeSans 0.3 0 0 0 c $cl
    if {$n > 0} { port make $n }
}

# A row of two-terminal-pair MOS units (nf fingers each, finger pitch l + 0.38, centres on the row).
# pattern: unit letters from left to right; spec(letter) = {gate odd even}, the odd diffusion
# stripes being inner ones; D is a dummy, tied whole to spec(D). The gate of the first letter in
# gates goes to the track above the row, that of the second to the track below.
# inner: the nets of the tracks over the stripes, top first. bulk: the net of the strip over the
# top side of the guard rings. Tracks start at xleft (the margin of columns).
# bands: heights of the inner tracks, top first, gap apart. When given, the stripes' contacts are
# cut to the middle of the fingers that the tracks need, and the pads at each via are widened.
# gap: given with bands; without, 0.22 um between tracks under 0.39 um wide (Metal3's space is
# 0.21 um) and WIDE_GAP between wider ones.
# bside: 1 for the bulk stacks and track above the row, -1 below.
proc mosrow {type w l nf x0 yc pattern specs gates inner bulk xleft {bands {}} {gap {}} {bside 1}} {
    array set spec $specs
    set thintracks {}
    set p [expr {$l + 0.38}]
    set pitch [expr {$nf * $p + 1.02}]
    set nt [llength $inner]
    if {[llength $bands] == 0} {
        set span [expr {$w / 2.0 - 0.19}]
        set gap 0.22
        if {($w - 0.38 - ($nt - 1) * $gap) / $nt >= 0.39} { set gap $::WIDE_GAP }
        set t [expr {($w - 0.38 - ($nt - 1) * $gap) / $nt}]
        if {$t > 0.8} { set t 0.8 }
        if {$t < 0.2} { error "row of $type w $w: $nt tracks do not fit" }
        set bands [lrepeat $nt [expr {floor($t * 200) / 200.0}]]
        set def [gen $type w $w l $l nf $nf conn_gates 1 guard 1 viasrc 0 viadrn 0]
        set padmax [expr {$p / 2.0 - 0.21}]
    } else {
        if {$gap eq ""} { error "row of $type w $w: bands without a gap" }
        set span [expr {round(([::tcl::mathop::+ {*}$bands] + ($nt - 1) * $gap) * 100) / 200.0}]
        set cov [expr {int(ceil(($span + 0.12) * 200.0 / ($w - 0.14)))}]
        if {$cov > 100} { error "row of $type w $w: bands $bands do not fit" }
        set def [gen $type w $w l $l nf $nf conn_gates 1 guard 1 viasrc 0 viadrn 0 diffcov $cov]
        # pads of one net in a band are two stripes apart
        set padmax [expr {$p - 0.105}]
    }
    set n [llength $pattern]
    set xr [expr {$x0 + ($n - 1) * $pitch + $nf * $p / 2 + 0.6}]
    # inner tracks over the stripes' contacts
    set ytop [expr {$yc + $span}]
    foreach net $inner t $bands {
        set ty($net) [list [expr {$ytop - $t}] $ytop]
        if {[lsearch $::THIN $net] >= 0} {
            # SP and SN run on narrow Metal5, clear of the Metal3 tracks beside them
            if {$t < 0.36} { error "row of $type w $w: no room for the Metal5 stacks of $net" }
            set ym [expr {$ytop - $t / 2.0}]
            set tt($net) [list [expr {$ym - 0.15}] [expr {$ym + 0.15}]]
            lappend thintracks $net {*}$tt($net)
        } else {
            set tt($net) $ty($net)
            track $net $xleft $xr {*}$tt($net)
        }
        set ytop [expr {$ytop - $t - $gap}]
    }
    # gate tracks
    set gtop [lindex $gates 0]
    set gbot [lindex $gates 1]
    foreach g [list $gtop $gbot] sg {1 -1} {
        if {$g eq ""} { continue }
        set net $spec($g,g)
        set y1 [expr {$yc + $sg * ($w / 2.0 + 0.07)}]
        set y2 [expr {$yc + $sg * ($w / 2.0 + 0.37)}]
        if {[lsearch $::THIN $net] >= 0} {
            lappend thintracks $net [tcl::mathfunc::min $y1 $y2] [tcl::mathfunc::max $y1 $y2]
        } else {
            track $net $xleft $xr [tcl::mathfunc::min $y1 $y2] [tcl::mathfunc::max $y1 $y2]
        }
    }
    # bulk: a via stack on the guard rings' top side where two rings meet, under a metal3 track
    set rx [expr {$nf * $p / 2 + 0.51}]
    set bx1 [expr {$x0 - $rx}]
    set bx2 [expr {$x0 + ($n - 1) * $pitch + $rx}]
    set yb [expr {$yc + $bside * $w / 2.0}]
    for {set k 0} {$k <= $n} {incr k} {
        set xb [expr {$bx1 + $k * $pitch}]
        R metal1 [expr {$xb - 0.3}] [expr {$yb + $bside * 0.51}] [expr {$xb + 0.3}] [expr {$yb + $bside * 1.0}]
        R via1 [expr {$xb - 0.25}] [expr {$yb + $bside * 0.6}] [expr {$xb + 0.25}] [expr {$yb + $bside * 0.9}]
        R via2 [expr {$xb - 0.25}] [expr {$yb + $bside * 0.6}] [expr {$xb + 0.25}] [expr {$yb + $bside * 0.9}]
    }
    track $bulk $xleft [expr {$bx2 + 0.2}] [tcl::mathfunc::min [expr {$yb + $bside * 0.6}] [expr {$yb + $bside * 0.9}]] [tcl::mathfunc::max [expr {$yb + $bside * 0.6}] [expr {$yb + $bside * 0.9}]]
    # units
    set k 0
    foreach u $pattern {
        set xc [expr {$x0 + $k * $pitch}]
        place $def $xc $yc
        if {$u eq "D"} {
            set net $spec(D)
            for {set j 0} {$j <= $nf} {incr j} {
                set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
                R via1 [expr {$xs - 0.1}] [expr {$yc - $span}] [expr {$xs + 0.1}] [expr {$yc + $span}]
            }
            R metal2 [expr {$xc - $nf * $p / 2 - 0.1}] [expr {$yc - $w / 2.0 - 0.32}] [expr {$xc + $nf * $p / 2 + 0.1}] [expr {$yc + $w / 2.0 + 0.32}]
            if {[info exists ty($net)]} {
                lassign $ty($net) y1 y2
                R via2 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
            } elseif {$net eq $bulk} {
                # tied across the top of its guard ring to both bulk stacks
                R metal2 [expr {$xc - $rx - 0.25}] [expr {$yc + $bside * ($w / 2.0 + 0.3)}] [expr {$xc + $rx + 0.25}] [expr {$yc + $bside * ($w / 2.0 + 0.9)}]
            } else {
                error "dummy net $net has no track"
            }
        } else {
            for {set j 0} {$j <= $nf} {incr j} {
                set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
                set net [expr {$j % 2 ? $spec($u,o) : $spec($u,e)}]
                if {$net eq "-"} { continue }
                if {$net eq $spec($u,g)} {
                    # a diode: the stripe rises on metal2 to the unit's gate bar
                    set sg [expr {$u eq $gtop ? 1 : -1}]
                    set yv [expr {$yc + $sg * ($span - 0.2)}]
                    R via1 [expr {$xs - 0.1}] [expr {$yv - 0.1}] [expr {$xs + 0.1}] [expr {$yv + 0.1}]
                    R metal2 [expr {$xs - 0.1}] [expr {$yv - $sg * 0.15}] [expr {$xs + 0.1}] [expr {$yc + $sg * ($w / 2.0 + 0.2)}]
                    R metal2 [expr {$xs - $p / 2.0}] [expr {$yc + $sg * ($w / 2.0 + 0.06)}] [expr {$xs + $p / 2.0}] [expr {$yc + $sg * ($w / 2.0 + 0.2)}]
                    continue
                }
                lassign $ty($net) y1 y2
                # widen short pieces to the metals' minimum area
                set mx [expr {0.0721 / ($y2 - $y1)}]
                set thin [expr {[lsearch $::THIN $net] >= 0}]
                if {$mx > 0.1005} {
                    if {$mx > $padmax} { error "row of $type w $w: stripe pieces too small" }
                    R metal2 [expr {$xs - $mx}] $y1 [expr {$xs + $mx}] $y2
                    if {$thin} {
                        R metal3 [expr {$xs - $mx}] $y1 [expr {$xs + $mx}] $y2
                        R metal4 [expr {$xs - $mx}] $y1 [expr {$xs + $mx}] $y2
                    }
                }
                R via1 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
                R via2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
                if {$thin} {
                    R via3 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
                    R via4 [expr {$xs - 0.1}] [lindex $tt($net) 0] [expr {$xs + 0.1}] [lindex $tt($net) 1]
                    set xend($net) $xs
                }
            }
            # gate: via2 on the gate bar between fingers, above or below
            set ys [expr {$u eq $gtop ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
            if {$nf == 1} {
                # one finger: via2 on the gate pad, both pads out to Metal2's minimum area
                R via2 [expr {$xc - 0.1}] [expr {$ys - 0.1}] [expr {$xc + 0.1}] [expr {$ys + 0.1}]
                R metal2 [expr {$xc - 0.1}] [expr {$yc + $w / 2.0 + 0.075}] [expr {$xc + 0.1}] [expr {$yc + $w / 2.0 + 0.8}]
                R metal2 [expr {$xc - 0.1}] [expr {$yc - $w / 2.0 - 0.8}] [expr {$xc + 0.1}] [expr {$yc - $w / 2.0 - 0.075}]
            }
            for {set j 1} {$j < $nf} {incr j} {
                set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
                R via2 [expr {$xs - 0.1}] [expr {$ys - 0.1}] [expr {$xs + 0.1}] [expr {$ys + 0.1}]
                if {[lsearch $::THIN $spec($u,g)] >= 0} {
                    R metal3 [expr {$xs - 0.36}] [expr {$ys - 0.1}] [expr {$xs + 0.36}] [expr {$ys + 0.1}]
                    R via3 [expr {$xs - 0.1}] [expr {$ys - 0.1}] [expr {$xs + 0.1}] [expr {$ys + 0.1}]
                    R metal4 [expr {$xs - 0.36}] [expr {$ys - 0.1}] [expr {$xs + 0.36}] [expr {$ys + 0.1}]
                    R via4 [expr {$xs - 0.1}] [expr {$ys - 0.1}] [expr {$xs + 0.1}] [expr {$ys + 0.1}]
                    set xend($spec($u,g)) $xs
                }
            }
        }
        incr k
    }
    # SP and SN stop at their last via
    foreach {net y1 y2} $thintracks {
        track $net $xleft [expr {$xend($net) + 0.3}] $y1 $y2 metal5
    }
    return [list $bx1 $bx2]
}


# A row of rppd units (bar 0), pitch such that the guard rings meet. Terminals: metal2 pads
# above and below the body. spec(letter) = {top bottom}. At each end the pads of the net in near
# (top, bottom) get via2 under the near track; every other net has its own track further out,
# reached through a metal2 stub.
proc resrow {w l x0 yc pattern specs near xleft} {
    array set spec $specs
    set def [gen rppd w $w l $l bar 0]
    extblock $def $w $l
    set pitch [expr {$w + 1.12}]
    set n [llength $pattern]
    set xr [expr {$x0 + ($n - 1) * $pitch + $w / 2.0 + 0.6}]
    set hx [expr {$w / 2.0 - 0.07}]
    foreach end {1 -1} e {0 1} {
        set yp [expr {$yc + $end * ($l / 2.0 + 0.245)}]
        set nets {}
        foreach u $pattern { if {[lsearch $nets [lindex $spec($u) $e]] < 0} { lappend nets [lindex $spec($u) $e] } }
        set nn [lindex $near $e]
        track $nn $xleft $xr [expr {$yp - 0.15}] [expr {$yp + 0.15}]
        set i 0
        foreach net $nets {
            if {$net ne $nn} {
                set yf($net) [expr {$yc + $end * ($l / 2.0 + 0.85 + $i * 0.55)}]
                track $net $xleft $xr [expr {$yf($net) - 0.15}] [expr {$yf($net) + 0.15}]
                incr i
            }
        }
        set k 0
        foreach u $pattern {
            set xc [expr {$x0 + $k * $pitch}]
            set net [lindex $spec($u) $e]
            if {2 * $hx * 0.37 < 0.144} {
                # the generator's pads are under Metal2's minimum area at this width
                R metal2 [expr {$xc - $hx}] [expr {$yc + $end * ($l / 2.0 + 0.055)}] [expr {$xc + $hx}] [expr {$yc + $end * ($l / 2.0 + 0.5)}]
            }
            if {$net eq $nn} {
                R via2 [expr {$xc - $hx + 0.05}] [expr {$yp - 0.1}] [expr {$xc + $hx - 0.05}] [expr {$yp + 0.1}]
            } else {
                R metal2 [expr {$xc - 0.15}] $yp [expr {$xc + 0.15}] [expr {$yf($net) + $end * 0.15}]
                R via2 [expr {$xc - 0.15}] [expr {$yf($net) - 0.1}] [expr {$xc + 0.15}] [expr {$yf($net) + 0.1}]
            }
            incr k
        }
    }
    set k 0
    foreach u $pattern {
        place $def [expr {$x0 + $k * $pitch}] $yc
        incr k
    }
}

# Magic writes rppd without EXTBlock (111/0), and 'property MASKHINTS_EXTBLOCK' does not
# survive its .mag writer: after writeall, each generated rppd cell gets the mask hint written
# into its file, over the body and heads as the kit's PCell draws it.
proc extblock {def w l} { set ::EXTB($def) [list $w $l] }
proc write_extblocks {} {
    foreach def [array names ::EXTB] {
        lassign $::EXTB($def) w l
        set fh [open $def.mag r]
        set text [read $fh]
        close $fh
        set scale [expr {[regexp {magscale 1 2} $text] ? 200.0 : 100.0}]
        set x [expr {round(($w / 2.0 + 0.20) * $scale)}]
        set y [expr {round(($l / 2.0 + 0.65) * $scale)}]
        regsub -line {^string MASKHINTS_EXTBLOCK.*\n} $text "" text
        regsub {<< properties >>\n} $text "<< properties >>\nstring MASKHINTS_EXTBLOCK [expr {-$x}] [expr {-$y}] $x $y\n" text
        set fh [open $def.mag w]
        puts -nonewline $fh $text
        close $fh
    }
}

# via stack from metal4 up to TopMetal2 (or to an upper level) at x y
proc stack {x y top} {
    R via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    R metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    if {$top >= 6} {
        R via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        R metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
    if {$top >= 7} {
        R via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
}
# a column's extension to y, for the column of net at x only
proc yext {net y {x {}}} { lappend ::YEXT($net) [list $y $x] }

# A row of one-finger inverters, PMOS row over NMOS row, both gate contacts. Each diffusion has a
# via1 at its centre under a metal2 arm that reaches out over the guard ring; there a via2 takes it
# to metal3. The source's runs to the supply track beside the ring, the drain's carries a via3 to a
# metal4 riser that joins the PMOS drain and ends on the output's track at the height given in
# rise. The gate goes on metal2 from the contact on the supply side to its input's track.
proc inverters {x0 yn yp wn wp l invs rise} {
    set ip [expr {$l + 0.38}]
    set ipitch 2.2
    set ndef [gen sg13_lv_nmos w $wn l $l nf 1 guard 1 viasrc 0 viadrn 0]
    set pdef [gen sg13_lv_pmos w $wp l $l nf 1 guard 1 viasrc 0 viadrn 0]
    set rx [expr {$ip / 2.0 + 0.51}]
    set ninv [expr {[llength $invs] / 2}]
    foreach yc [list $yn $yp] w [list $wn $wp] def [list $ndef $pdef] d {-1 1} sup {VSS VDD} {
        set ybt [expr {$yc + $d * ($w / 2.0 + 0.75)}]
        track $sup $::XL [expr {$x0 + ($ninv - 1) * $ipitch + $rx + 0.3}] [expr {$ybt - 0.15}] [expr {$ybt + 0.15}]
        for {set k 0} {$k < $ninv} {incr k} {
            set xc [expr {$x0 + $k * $ipitch}]
            place $def $xc $yc
            # bulk on the supply side of the ring, joined on metal1 to the next ring
            set xe [expr {$k < $ninv - 1 ? $xc + $ipitch - $rx : $xc + $rx}]
            R metal1 [expr {$xc - $rx - 0.35}] [expr {$yc + $d * ($w / 2.0 + 0.51)}] [expr {$xe + 0.35}] [expr {$yc + $d * ($w / 2.0 + 1.0)}]
            foreach side {-1 1} {
                set xs [expr {$xc + $side * $ip / 2.0}]
                set xv [expr {$xs + $side * 0.35}]
                R metal1 [expr {$xs - 0.11}] [expr {$yc - 0.16}] [expr {$xs + 0.11}] [expr {$yc + 0.16}]
                R via1 [expr {$xs - 0.1}] [expr {$yc - 0.1}] [expr {$xs + 0.1}] [expr {$yc + 0.1}]
                R metal2 [tcl::mathfunc::min [expr {$xs - $side * 0.15}] [expr {$xs + $side * 0.65}]] [expr {$yc - 0.1}] [tcl::mathfunc::max [expr {$xs - $side * 0.15}] [expr {$xs + $side * 0.65}]] [expr {$yc + 0.1}]
                R via2 [expr {$xv - 0.1}] [expr {$yc - 0.1}] [expr {$xv + 0.1}] [expr {$yc + 0.1}]
                if {$side < 0} {
                    # drain: metal3 pad and via3
                    R metal3 [expr {$xv - 0.1}] [expr {$yc - 0.36}] [expr {$xv + 0.1}] [expr {$yc + 0.36}]
                    R via3 [expr {$xv - 0.1}] [expr {$yc - 0.1}] [expr {$xv + 0.1}] [expr {$yc + 0.1}]
                } else {
                    # source: metal3 to the supply track
                    R metal3 [expr {$xv - 0.1}] [expr {$yc - $d * 0.15}] [expr {$xv + 0.1}] $ybt
                }
            }
            # the unused gate pad, out to Metal2's minimum area
            R metal2 [expr {$xc - 0.1}] [expr {$yc - $d * ($w / 2.0 + 0.075)}] [expr {$xc + 0.1}] [expr {$yc - $d * ($w / 2.0 + 0.8)}]
            # gate
            set yg [expr {$yc + $d * ($w / 2.0 + 0.22)}]
            set ytk [expr {$yc + $d * ($w / 2.0 + 1.45 + $k * 0.55)}]
            R metal2 [expr {$xc - 0.1}] $yg [expr {$xc + 0.1}] [expr {$ytk + $d * 0.15}]
            R via2 [expr {$xc - 0.1}] [expr {$ytk - 0.1}] [expr {$xc + 0.1}] [expr {$ytk + 0.1}]
        }
        # bulk stacks at the row's ends and one between each two rings
        set stacks [list [expr {$x0 - $rx}] [expr {$x0 + ($ninv - 1) * $ipitch + $rx}]]
        for {set k 0} {$k < $ninv - 1} {incr k} { lappend stacks [expr {$x0 + ($k + 0.5) * $ipitch}] }
        foreach xb $stacks {
            R metal2 [expr {$xb - 0.35}] [expr {$ybt - 0.15}] [expr {$xb + 0.35}] [expr {$ybt + 0.15}]
            R via1 [expr {$xb - 0.25}] [expr {$ybt - 0.15}] [expr {$xb + 0.25}] [expr {$ybt + 0.15}]
            R via2 [expr {$xb - 0.25}] [expr {$ybt - 0.15}] [expr {$xb + 0.25}] [expr {$ybt + 0.15}]
        }
        for {set k 0} {$k < $ninv} {incr k} {
            set ytk [expr {$yc + $d * ($w / 2.0 + 1.45 + $k * 0.55)}]
            track [lindex $invs [expr {2 * $k}]] $::XL [expr {$x0 + $k * $ipitch + 0.3}] [expr {$ytk - 0.15}] [expr {$ytk + 0.15}]
        }
    }
    # drain risers: from the NMOS drain up through the PMOS drain to the track of the output
    for {set k 0} {$k < $ninv} {incr k} {
        set xv [expr {$x0 + $k * $ipitch - $ip / 2.0 - 0.35}]
        set yg [dict get $rise [lindex $invs [expr {2 * $k + 1}]]]
        R metal4 [expr {$xv - 0.1}] [expr {$yn - 0.36}] [expr {$xv + 0.1}] [expr {$yg + 0.15}]
        R via3 [expr {$xv - 0.1}] [expr {$yg - 0.15}] [expr {$xv + 0.1}] [expr {$yg + 0.15}]
    }
}

# unit letters of a matched pair, n units a side, in ABBA order
proc abba {n {a A} {b B}} {
    set out [lrepeat [expr {$n / 2}] $a $b $b $a]
    if {$n % 2} { lappend out $a $b }
    return [concat {*}$out]
}

# unit spec helper: letter gate odd even
proc unit {arr letter g o e} {
    upvar $arr a
    set a($letter,g) $g
    set a($letter,o) $o
    set a($letter,e) $e
}

set XL -999.0     ;# a track from XL starts at its net's column
set X0 -46.0      ;# where a track of a net without a column starts
set THIN {SP SN}  ;# nets whose tracks over the stripes are kept narrow
set GAP 0.25      ;# between the tracks over the stripes of the rows on SP and SN
set WIDE_GAP 0.24 ;# Metal3's space beside a line wider than 0.39 um over a run of more than 1 um (Mn.e)
set WIDE {XS VDD VSS}  ;# nets whose tracks cross the amplifier's block to both columns
# The amplifier's other nets that reach the core rows (PG, SENSE, TP, IBCM, PARKB) join their two
# columns on a core row's track that crosses the axis, and their right columns stop at the block,
# since a track across the block adds capacitance at PG and SENSE, the loop's poles.
set BLOCK_EDGE -60.0

# left columns; each has its mirror image on the right
# core rows: SP nearest, then the pairs' own nets, then the amplifier's nets that reach them
foreach {net x} {SP -30.0 SDP -31.8 KP -33.0 RFP -34.2
                 PG -38.0 SENSE -39.2 TP -40.4 IBCM -41.6 PARKB -42.8 VDD -44.0 VSS -45.2
                 TOA -47.6 TO -48.8 TPA -50.0 CZ -51.2 XR -52.4 VREFO -53.6 VREFS -54.8 PARK -56.0
                 XS -70.0 LOP -8.3 LON -9.5 BBP -12.0} {
    set CX($net) $x
}
foreach {a b} [array get TWIN] { if {[info exists CX($a)]} { set CX($b) $CX($a) } }
set SP_RISE -10.7     ;# SP's Metal5 riser from the PMOS row to the quad
set TRIM_COLS {TOPP -124.8 VDD -126.0 VSS -127.2 T0 -129.6 T1 -130.8 T2 -132.0 T3 -133.2 T4 -134.4 T5 -135.6 CAL -136.8}

# centre of the first of n units whose rings abut, the last one's ring ending gap/2 from the axis
proc leftrow {n pitch {gap 0.0}} {
    return [expr {-$gap / 2.0 - $pitch / 2.0 - ($n - 1) * $pitch}]
}
proc mospitch {nf l} { return [expr {$nf * ($l + 0.38) + 1.02}] }
# centre of the first of n units of a row centred on the axis
proc midrow {n pitch} { return [expr {-($n - 1) * $pitch / 2.0}] }
# the y of a net's last track
proc lasty {net} {
    lassign [lindex $::TR($net) end] x1 x2 y1 y2
    return [list $y1 $y2]
}

# ================================================================ switch_quad
# 16/0.13 ng=4 a switch, one unit of 2 fingers of 4 um in each of two rows. Row A, from the left:
# MSPP (LOP), MSPN (LON) | MSNN (LON), MSNP (LOP); row B: MSPN, MSPP | MSNP, MSNN. Each pair is
# common-centroid on its side, each LO line is its own mirror image, and the rows mirror each
# other about their midline with LOP and LON, BBP and BBN exchanged.
set SW_W 4.0
set SW_L 0.13
set SW_NF 2
set SW_BANDS {0.4 0.36 0.4}
set SW_AXIS 3.0        ;# room for the baseband crossing at the axis
set SW_YA 6.5
set SW_YB 0.0

# BBP and BBN exchange bands at the axis. The net in the top band on the left goes to the bottom
# band on the right on layer1, the other net the opposite way on layer2.
proc crossing {yc layer1 layer2} {
    set b1 [list [expr {$yc + 0.43}] [expr {$yc + 0.83}]]
    set b3 [list [expr {$yc - 0.83}] [expr {$yc - 0.43}]]
    foreach from [list $b1 $b3] to [list $b3 $b1] layer [list $layer1 $layer2] side {1 -1} {
        lassign $from f1 f2
        lassign $to t1 t2
        set xv [expr {$side > 0 ? 0.0 : -0.3}]
        set lo [tcl::mathfunc::min $f1 $t1]
        set hi [tcl::mathfunc::max $f2 $t2]
        if {$layer eq "metal3"} {
            R metal3 -1.5 $f1 [expr {$xv + 0.3}] $f2
            R metal3 $xv $lo [expr {$xv + 0.3}] $hi
            R metal3 $xv $t1 1.5 $t2
        } else {
            R via3 -1.8 $f1 -1.6 $f2
            R metal4 -1.9 $f1 [expr {$xv + 0.3}] $f2
            R metal4 $xv $lo [expr {$xv + 0.3}] $hi
            R metal4 $xv $t1 1.9 $t2
            R via3 1.6 $t1 1.8 $t2
        }
    }
}

edit switch_quad
set save_sp $CX(SP)
set CX(SP) $SP_RISE
# both LO lines' tracks start at the outer column, so that they are equally long
set CX(LOP) $CX(LON)
set CX(SN) [expr {-$SP_RISE}]
set pitch [mospitch $SW_NF $SW_L]
set x0 [leftrow 3 $pitch $SW_AXIS]
set MIR 1
array unset sp
unit sp X LOP SP BBP
unit sp Y LON SP BBN
set sp(D) BBP
mosrow sg13_lv_nmos $SW_W $SW_L $SW_NF $x0 $SW_YA {D X Y} [array get sp] {X Y} {BBP SP BBN} VSS $XL $SW_BANDS $GAP 1
array unset sp
unit sp X LON SP BBN
unit sp Y LOP SP BBP
set sp(D) BBN
mosrow sg13_lv_nmos $SW_W $SW_L $SW_NF $x0 $SW_YB {D X Y} [array get sp] {Y X} {BBP SP BBN} VSS $XL $SW_BANDS $GAP -1
set MIR 0
crossing $SW_YA metal4 metal3
crossing $SW_YB metal3 metal4
set CX(SP) $save_sp
set CX(SN) [expr {-$save_sp}]
set CX(LOP) -8.3
save switch_quad

# ================================================================ transconductor
# NMOS pair 72/0.2 ng=24: six units of 4 fingers of 3 um a side; PMOS pair 64/0.25 ng=16: four
# units of 4 fingers of 4 um; degeneration rppd 24/0.5 a side as four parallel units of 6 um.
# P units left of the axis, N units right, a dummy at each end.
set GM_NW 3.0
set GM_NL 0.2
set GM_NNF 4
set GM_NUNITS 6
set GM_PW 4.0
set GM_PL 0.25
set GM_PNF 4
set GM_PUNITS 4
set GM_NBANDS {0.36 0.72}
set GM_PBANDS {0.36 0.8}
set GM_RW 6.0
set GM_RL 0.5
set GM_RUNITS 4
set GM_YN -26.0
set GM_YP -16.0
set GM_YR -8.0

edit transconductor
set MIR 1
array unset sp
unit sp A RFP SP VSS
set sp(D) VSS
set pat [concat D [lrepeat $GM_NUNITS A] D]
mosrow sg13_lv_nmos $GM_NW $GM_NL $GM_NNF [leftrow [llength $pat] [mospitch $GM_NNF $GM_NL]] $GM_YN $pat [array get sp] {{} A} {SP VSS} VSS $XL $GM_NBANDS $GAP
array unset sp
unit sp A PG SP SDP
set sp(D) VDD
set pat [concat D [lrepeat $GM_PUNITS A] D]
mosrow sg13_lv_pmos $GM_PW $GM_PL $GM_PNF [leftrow [llength $pat] [mospitch $GM_PNF $GM_PL]] $GM_YP $pat [array get sp] {A} {SP SDP} VDD $XL $GM_PBANDS $GAP
set SP_PMOS [lasty SP]
set rp [expr {$GM_RW + 1.12}]
resrow $GM_RW $GM_RL [expr {-0.56 - $GM_RW / 2.0 - ($GM_RUNITS - 1) * $rp}] $GM_YR [lrepeat $GM_RUNITS A] {A {VDD SDP}} {VDD SDP} $XL
# SP rises on Metal5 from the PMOS row to the quad's rows
R metal5 [expr {$SP_RISE - 0.15}] [lindex $SP_PMOS 0] [expr {$SP_RISE + 0.15}] [expr {$SW_YA + 0.18}]
set MIR 0
save transconductor

# ================================================================ cmfb_amp
# MOS sizes: per-finger width, length and fingers of one unit
set CM_PPW 2.0         ;# park pair 8/0.13 ng=4: two units of 2 x 2 a side
set CM_PPL 0.13
set CM_PPBANDS {0.5 0.5}   ;# banded, because minimum-length stripes are too close for the default pads
set CM_PPUNITS 2
set CM_MRW 4.0         ;# reference device 32/0.5 ng=8: four units of 2 x 4
set CM_MRL 0.5
set CM_MRUNITS 4
set CM_LSW 5.0         ;# load-sense pair 80/0.5 ng=16: four units of 4 x 5 a side
set CM_LSL 0.5
set CM_LSNF 4
set CM_LSUNITS 4
set CM_TW 1.0          ;# bias mirror and tails 2/1 ng=1: 2 x 1
set CM_TL 1.0
set CM_TOS 24          ;# operating tail units: 16 beside the bias mirror, the rest in a row below
set CM_TPS 12          ;# park tail units
set CM_KW 5.0          ;# park sources 50/1 ng=10: five units of 2 x 5 a side
set CM_KL 1.0
set CM_KUNITS 5
set CM_SW 4.0          ;# park source switches 8/0.13 ng=2 and XSO: 2 x 4
set CM_SL 0.13
set CM_SBANDS {0.36 0.36}
set CM_SPW 4.0         ;# XSP 4/0.13: one finger
set CM_LDW 3.0         ;# mirror load 12/1 ng=4: two units of 2 x 3 a side
set CM_LDL 1.0
set CM_LDUNITS 2
set CM_ZSW 5.0         ;# XSZ 10/0.13 ng=2: 2 x 5
set CM_ZSL 0.13
set CM_INW 0.5         ;# PARK inverter
set CM_IPW 1.0
set CM_IL 0.13
set CM_RW 0.5          ;# divider units, rppd 0.5/115
set CM_RL 115.0
set CM_ZW 1.0          ;# zero resistor rppd 1/4.5
set CM_ZL 4.5
set CM_YPP -34.0       ;# park pair
set CM_YPS -41.0       ;# park-source switches
set CM_YK -49.0        ;# park sources
set CM_TOP -66.0       ;# first row of the block, 10 um and more from every P or N net
# MIM of the block: {width top bottom}, left of its columns
set CM_CAPS {25.0 XR VSS 28.8 VDD CZ 28.8 VDD CZ 28.8 VDD CZ 28.8 VDD CZ}
set CM_SENSECAP 14.0   ;# feed-forward caps, BBP and BBN to XS, beside the sense divider

edit cmfb_amp
# --- park rows, mirrored: park pair on SP/SN, park-source switches, park sources
set MIR 1
array unset sp
unit sp A SP SENSE TP
set sp(D) TP
set pat [concat D [lrepeat $CM_PPUNITS A] D]
mosrow sg13_lv_pmos $CM_PPW $CM_PPL 2 [leftrow [llength $pat] [mospitch 2 $CM_PPL]] $CM_YPP $pat [array get sp] {A} {SENSE TP} VDD $XL $CM_PPBANDS $GAP
array unset sp
unit sp A PARKB SP KP
set sp(D) VDD
mosrow sg13_lv_pmos $CM_SW $CM_SL 2 [leftrow 3 [mospitch 2 $CM_SL]] $CM_YPS {D A D} [array get sp] {A} {SP KP} VDD $XL $CM_SBANDS $GAP
array unset sp
unit sp A IBCM KP VDD
set sp(D) VDD
set pat [concat D [lrepeat $CM_KUNITS A] D]
mosrow sg13_lv_pmos $CM_KW $CM_KL 2 [leftrow [llength $pat] [mospitch 2 $CM_KL]] $CM_YK $pat [array get sp] {A} {KP VDD} VDD $XL
set MIR 0

# --- the single-net block below, each row centred on the axis
proc nextrow {w} {
    set ::y [expr {$::y - $::lastw / 2.0 - $w / 2.0 - 3.6}]
    set ::lastw $w
    return $::y
}
proc centred {nf l pattern} { return [midrow [llength $pattern] [mospitch $nf $l]] }
set y [expr {$CM_TOP + $CM_LSW / 2.0 + 3.6}]
set lastw 0.0

array unset sp
unit sp A XS SENSE TO
unit sp B XR PG TO
set sp(D) TO
set pat [concat D [abba $CM_LSUNITS] D]
mosrow sg13_lv_pmos $CM_LSW $CM_LSL $CM_LSNF [centred $CM_LSNF $CM_LSL $pat] [nextrow $CM_LSW] $pat [array get sp] {A B} {SENSE TO PG} VDD $XL

array unset sp
unit sp L SENSE SENSE VSS
unit sp O SENSE PG VSS
set sp(D) VSS
set pat [concat D [abba $CM_LDUNITS L O] D]
mosrow sg13_lv_nmos $CM_LDW $CM_LDL 2 [centred 2 $CM_LDL $pat] [nextrow $CM_LDW] $pat [array get sp] {L O} {PG VSS} VSS $XL

array unset sp
unit sp M VREFS PG TP
set sp(D) TP
set pat [concat D [lrepeat $CM_MRUNITS M] D]
mosrow sg13_lv_pmos $CM_MRW $CM_MRL 2 [centred 2 $CM_MRL $pat] [nextrow $CM_MRW] $pat [array get sp] {M} {PG TP} VDD $XL

array unset sp
unit sp Z PARK PG CZ
set sp(D) VSS
mosrow sg13_lv_nmos $CM_ZSW $CM_ZSL 2 [centred 2 $CM_ZSL {D Z D}] [nextrow $CM_ZSW] {D Z D} [array get sp] {Z} {PG CZ} VSS $XL

set y [expr {$y - $CM_ZSW / 2.0 - $CM_ZL / 2.0 - 4.0}]
resrow $CM_ZW $CM_ZL 0.0 $y {A} {A {CZ PG}} {CZ PG} $XL
set lastw [expr {$CM_ZL + 2.0}]

# bias mirror in the middle of the operating tail, then the park tail
array unset sp
unit sp T IBCM TOA VDD
unit sp B IBCM IBCM VDD
set sp(D) VDD
set half [lrepeat 8 T]
set pat [concat D $half B $half D]
mosrow sg13_lv_pmos $CM_TW $CM_TL 2 [centred 2 $CM_TL $pat] [nextrow $CM_TW] $pat [array get sp] {T B} {TOA VDD} VDD $XL
set pat [concat D [lrepeat [expr {$CM_TOS - 16}] T] D]
mosrow sg13_lv_pmos $CM_TW $CM_TL 2 [centred 2 $CM_TL $pat] [nextrow $CM_TW] $pat [array get sp] {T} {TOA VDD} VDD $XL
array unset sp
unit sp T IBCM TPA VDD
set sp(D) VDD
set pat [concat D [lrepeat $CM_TPS T] D]
mosrow sg13_lv_pmos $CM_TW $CM_TL 2 [centred 2 $CM_TL $pat] [nextrow $CM_TW] $pat [array get sp] {T} {TPA VDD} VDD $XL

array unset sp
unit sp O PARK TOA TO
set sp(D) VDD
mosrow sg13_lv_pmos $CM_SW $CM_SL 2 [centred 2 $CM_SL {D O D}] [nextrow $CM_SW] {D O D} [array get sp] {O} {TOA TO} VDD $XL

array unset sp
unit sp P PARKB TPA TP
set sp(D) VDD
mosrow sg13_lv_pmos $CM_SPW $CM_SL 1 [centred 1 $CM_SL {D P D}] [nextrow $CM_SPW] {D P D} [array get sp] {P} {TPA TP} VDD $XL

# PARK inverter, its output on a track to the PARKB columns
set yp [expr {$y - $CM_SPW / 2.0 - 7.0}]
set yn [expr {$yp - 6.0}]
set ypb [expr {$yp + $CM_IPW / 2.0 + 2.6}]
set xi -10.0
inverters $xi $yn $yp $CM_INW $CM_IPW $CM_IL {PARK PARKB} [dict create PARKB $ypb]
track PARKB $XL [expr {$xi + 0.3}] [expr {$ypb - 0.15}] [expr {$ypb + 0.15}]

# reference divider below
set yr [expr {$yn - $CM_INW / 2.0 - 4.0 - $CM_RL / 2.0 - 3.0}]
set rp [expr {$CM_RW + 1.12}]
resrow $CM_RW $CM_RL [expr {-1.5 * $rp}] $yr {a b g h} \
    {a {VREFO RM1} b {XR RM1} g {XR RM2} h {VSS RM2}} {XR RM1} $XL
set CM_END [expr {$yr - $CM_RL / 2.0 - 3.0}]

# block MIM caps left of its columns: bottom plates on Metal5 straps, top plates on TopMetal1
set cy [expr {$CM_TOP - 6.0}]
foreach {cw top bot} $CM_CAPS {
    set ch [expr {$cw / 2.0 + 0.6}]
    set cx [expr {-58.0 - $ch}]
    set cy [expr {$cy - $ch}]
    place [gen cap_cmim w $cw l $cw] $cx $cy
    R metal5 $cx [expr {$cy - 1.0}] [expr {$CX($bot) + 0.6}] [expr {$cy + 1.0}]
    R via4 [expr {$CX($bot) - 0.3}] [expr {$cy - 0.3}] [expr {$CX($bot) + 0.3}] [expr {$cy + 0.3}]
    yext $bot $cy $CX($bot)
    set yt [expr {$cy + 4.0}]
    R metal6 $cx [expr {$yt - 1.0}] [expr {$CX($top) + 1.0}] [expr {$yt + 1.0}]
    stack $CX($top) $yt 6
    yext $top $yt $CX($top)
    set cy [expr {$cy - $ch - 2.0}]
}

# --- sense divider and feed-forward caps, mirrored, beside the load caps: BBP to XS and XS to
# ground, XS on top so that its columns run down to the sense pair
set MIR 1
set LD_BB 14.255       ;# the load's BBP track, shared with the divider's lower ends
set ys [expr {$LD_BB + 0.245 + $CM_RL / 2.0}]
set save_vss $CX(VSS)
set CX(VSS) [dict get $TRIM_COLS VSS]
resrow $CM_RW $CM_RL -67.62 $ys {b a} {a {XS BBP} b {XS VSS}} {XS BBP} $XL
R metal3 -68.3 [expr {$LD_BB - 0.15}] -65.0 [expr {$LD_BB + 0.15}]
# the ground of the load, the divider and the trim array joins the core's here
track VSS -65.3 [expr {$save_vss + 0.6}] [expr {$LD_BB - 0.755}] [expr {$LD_BB - 0.455}]
set CX(VSS) $save_vss
set cw $CM_SENSECAP
set cx -80.0
# above the load caps' bottom-plate strap
set cy [expr {$ys + $CM_RL / 2.0 - 4.0}]
place [gen cap_cmim w $cw l $cw] $cx $cy
R metal5 $cx [expr {$cy - 1.0}] [expr {$CX(XS) + 0.6}] [expr {$cy + 1.0}]
R via4 [expr {$CX(XS) - 0.3}] [expr {$cy - 0.3}] [expr {$CX(XS) + 0.3}] [expr {$cy + 0.3}]
yext XS $cy $CX(XS)
set SENSECAP_X $cx
set MIR 0
save cmfb_amp

# ================================================================ load
# top segments 4/5.9 and lower segments 4/33 (rppd), each two parallel units of half the width;
# caps: six units of CAP_W a side, two columns of three; P left of the axis, N right
set LD_W 2.0
set LD_LT 5.9
set LD_LB 33.0
set CAP_W 28.8
set CAP_COLS 2
set CAP_ROWS 3
set CAP_Y 66.0         ;# bottom of the caps
set BUS_Y 62.0         ;# TopMetal1 bus of the top plates, and BBP's stack to it

edit load
set MIR 1
set CX(VDD) [dict get $TRIM_COLS VDD]
set CX(TOPP) [dict get $TRIM_COLS TOPP]
set CX(TOPN) $CX(TOPP)
set ybot [expr {$LD_BB + 0.245 + $LD_LB / 2.0}]
set ytop [expr {$ybot + $LD_LB / 2.0 + $LD_LT / 2.0 + 4.5}]
set lp [expr {$LD_W + 1.12}]
set lx0 [expr {-0.56 - $LD_W / 2.0 - $lp}]
resrow $LD_W $LD_LT $lx0 $ytop {A A} {A {VDD TOPP}} {VDD TOPP} $XL
resrow $LD_W $LD_LB $lx0 $ybot {A A} {A {TOPP BBP}} {TOPP BBP} $XL
set cdef [gen cap_cmim w $CAP_W l $CAP_W]
set cp [expr {$CAP_W + 1.45}]
set ch [expr {$CAP_W / 2.0 + 0.6}]
set xc0 [expr {-1.0 - $ch}]
set yc0 [expr {$CAP_Y + $ch}]
set xcl [expr {$xc0 - ($CAP_COLS - 1) * $cp}]
set ycl [expr {$yc0 + ($CAP_ROWS - 1) * $cp}]
for {set c 0} {$c < $CAP_COLS} {incr c} {
    for {set r 0} {$r < $CAP_ROWS} {incr r} {
        place $cdef [expr {$xc0 - $c * $cp}] [expr {$yc0 + $r * $cp}]
    }
}
# bottom plates: one Metal5 sheet a side, tied to the VSS column
set xv [dict get $TRIM_COLS VSS]
set ym [expr {($yc0 + $ycl) / 2.0}]
R metal5 [expr {$xcl - $ch}] [expr {$yc0 - $ch}] [expr {$xc0 + $ch}] [expr {$ycl + $ch}]
R metal5 [expr {$xv - 0.6}] [expr {$ym - 1.0}] [expr {$xcl - $ch}] [expr {$ym + 1.0}]
R via4 [expr {$xv - 0.3}] [expr {$ym - 0.3}] [expr {$xv + 0.3}] [expr {$ym + 0.3}]
yext VSS $ym $xv
# top plates: TopMetal1 straps down each column to the bus, which takes the feed-forward cap too
for {set c 0} {$c < $CAP_COLS} {incr c} {
    set x [expr {$xc0 - $c * $cp}]
    R metal6 [expr {$x - 1.0}] [expr {$BUS_Y - 1.0}] [expr {$x + 1.0}] $ycl
}
R metal6 [expr {$SENSECAP_X - 1.0}] [expr {$BUS_Y - 1.0}] [expr {$SENSECAP_X + 1.0}] [expr {$ys + $CM_RL / 2.0 - 4.0}]
R metal6 [expr {$SENSECAP_X - 1.0}] [expr {$BUS_Y - 1.0}] [expr {$CX(BBP) + 1.0}] [expr {$BUS_Y + 1.0}]
stack $CX(BBP) $BUS_Y 6
yext BBP $BUS_Y $CX(BBP)
set MIR 0
save load

# ================================================================ trim_array
# bit switches: PMOS, fingers of TR_SWW at TR_SWL, 2^k fingers for bit k (bit 0: two of half
# width). Shunt units rppd TR_RW / TR_RL, 2^k for bit k, and a series pair behind a bit 0
# switch whose gate is CAL. Inverters: NMOS TR_INW, PMOS TR_IPW, one finger each. The N side is
# the mirror image, its inputs tied to code 32 and its half unit off.
set TR_SWW 12.0
set TR_SWL 0.13
set TR_RW 0.5
set TR_RL 37.53
set TR_INW 0.5
set TR_IPW 1.0
set TR_IL 0.13
set TR_YR 238.0        ;# centre of the shunt row
set TR_YS 204.0        ;# centre of the switch row
set TR_YP 186.0        ;# centre of the inverters' PMOS row
set TR_YN 180.0        ;# centre of the inverters' NMOS row
set TR_X0 -122.0       ;# inverters and switches start here
set TR_XR [expr {$TR_X0 + 16.0}]   ;# shunt row start (the inverters' outputs rise left of it)
set TR_TIE 168.0       ;# the N side's ties to code 32, under the inverters

edit trim_array
set MIR 1
set X0 $TR_X0
foreach {net x} $TRIM_COLS { set CX($net) $x; set CX([twin $net]) $x }
# --- shunt row: bit groups, tops on TOPP
set rdef [gen rppd w $TR_RW l $TR_RL bar 0]
extblock $rdef $TR_RW $TR_RL
set rpitch [expr {$TR_RW + 1.12}]
set groups {}
for {set k 0} {$k < 6} {incr k} { lappend groups S$k [expr {1 << $k}] }
set nres 2
foreach {net cnt} $groups { incr nres $cnt }
set xrr [expr {$TR_XR + ($nres - 1) * $rpitch + 1.0}]
set TR_XEND [expr {$xrr + 1.0}]
set yt [expr {$TR_YR + $TR_RL / 2.0 + 0.245}]
set yb [expr {$TR_YR - $TR_RL / 2.0 - 0.245}]
track TOPP $XL $xrr [expr {$yt - 0.15}] [expr {$yt + 0.15}]
set hx [expr {$TR_RW / 2.0 - 0.07}]
set i 0
set drops {}
foreach {net cnt} $groups {
    set xa [expr {$TR_XR + $i * $rpitch}]
    for {set u 0} {$u < $cnt} {incr u} {
        set xc [expr {$TR_XR + $i * $rpitch}]
        place $rdef $xc $TR_YR
        R via2 [expr {$xc - $hx + 0.05}] [expr {$yt - 0.1}] [expr {$xc + $hx - 0.05}] [expr {$yt + 0.1}]
        R via2 [expr {$xc - $hx + 0.05}] [expr {$yb - 0.1}] [expr {$xc + $hx - 0.05}] [expr {$yb + 0.1}]
        # the generator's pads are under Metal2's minimum area at this width
        R metal2 [expr {$xc - $hx}] [expr {$TR_YR + $TR_RL / 2.0 + 0.055}] [expr {$xc + $hx}] [expr {$TR_YR + $TR_RL / 2.0 + 0.5}]
        R metal2 [expr {$xc - $hx}] [expr {$TR_YR - $TR_RL / 2.0 - 0.5}] [expr {$xc + $hx}] [expr {$TR_YR - $TR_RL / 2.0 - 0.055}]
        incr i
    }
    set xz [expr {$TR_XR + ($i - 1) * $rpitch}]
    # the group's lower ends on one metal3 segment, dropped on metal4 to the switch row
    R metal3 [expr {$xa - 0.4}] [expr {$yb - 0.15}] [expr {$xz + 0.4}] [expr {$yb + 0.15}]
    set xd [expr {$cnt == 1 ? $xa : ($xa + $xz) / 2.0}]
    R via3 [expr {$xd - 0.3}] [expr {$yb - 0.15}] [expr {$xd + 0.3}] [expr {$yb + 0.15}]
    lappend drops $net $xd
}
# half-unit pair, SH to HM to TOPP: tops joined on metal2 under the TOPP track, the second
# unit's lower end taken up to TOPP on metal4
set xa [expr {$TR_XR + $i * $rpitch}]
set xb [expr {$xa + $rpitch}]
foreach xc [list $xa $xb] {
    place $rdef $xc $TR_YR
    R metal2 [expr {$xc - $hx}] [expr {$TR_YR - $TR_RL / 2.0 - 0.5}] [expr {$xc + $hx}] [expr {$TR_YR - $TR_RL / 2.0 - 0.055}]
    R via2 [expr {$xc - $hx + 0.05}] [expr {$yb - 0.1}] [expr {$xc + $hx - 0.05}] [expr {$yb + 0.1}]
    R metal3 [expr {$xc - 0.4}] [expr {$yb - 0.15}] [expr {$xc + 0.4}] [expr {$yb + 0.15}]
    R via3 [expr {$xc - 0.3}] [expr {$yb - 0.15}] [expr {$xc + 0.3}] [expr {$yb + 0.15}]
}
R metal2 [expr {$xa - $hx}] [expr {$TR_YR + $TR_RL / 2.0 + 0.055}] [expr {$xb + $hx}] [expr {$TR_YR + $TR_RL / 2.0 + 0.5}]
lappend drops SH $xa
R metal4 [expr {$xb - 0.3}] [expr {$yb - 0.15}] [expr {$xb + 0.3}] [expr {$yt + 0.15}]
R via3 [expr {$xb - 0.3}] [expr {$yt - 0.15}] [expr {$xb + 0.3}] [expr {$yt + 0.15}]

# --- switch row: one device a bit, inner tracks over all, gate tracks above, bulk below
set swdevs {}
lappend swdevs S0 G0 2 [expr {$TR_SWW / 2.0}]
for {set k 1} {$k < 6} {incr k} { lappend swdevs S$k G$k [expr {1 << $k}] $TR_SWW }
lappend swdevs SH CAL 2 [expr {$TR_SWW / 2.0}]
set inner {S5 S4 S3 S0 VDD SH S1 S2}
set p [expr {$TR_SWL + 0.38}]
set span [expr {$TR_SWW / 2.0 - 0.19}]
set t 0.8
set i 0
foreach net $inner {
    set ytop [expr {$TR_YS + $span - $i * ($t + $WIDE_GAP)}]
    set ty($net) [list [expr {$ytop - $t}] $ytop]
    track $net $XL $TR_XEND [expr {$ytop - $t}] $ytop
    incr i
}
set gnets {G0 G1 G2 G3 G4 G5 CAL}
set i 0
foreach net $gnets {
    set y [expr {$TR_YS + $TR_SWW / 2.0 + 0.9 + $i * 0.55}]
    set gy($net) $y
    track $net $XL $TR_XEND [expr {$y - 0.15}] [expr {$y + 0.15}]
    incr i
}
set ybk [expr {$TR_YS - $TR_SWW / 2.0 - 0.75}]
set x [expr {$X0 - 0.6}]
foreach {dn gn nf w} $swdevs {
    set rx [expr {$nf * $p / 2.0 + 0.51}]
    set xc [expr {$x + $rx}]
    set def [gen sg13_lv_pmos w $w l $TR_SWL nf $nf conn_gates 1 guard 1 viasrc 0 viadrn 0]
    place $def $xc $TR_YS
    set sspan [expr {$w / 2.0 - 0.19}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$xc + ($j - $nf / 2.0) * $p}]
        set net [expr {$j % 2 ? $dn : "VDD"}]
        lassign $ty($net) y1 y2
        if {$y1 < $TR_YS - $sspan || $y2 > $TR_YS + $sspan} { error "track $net misses the stripes of $dn" }
        R via1 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
        R via2 [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2
    }
    # gate: a metal2 riser from the top gate bar to its track
    set xs [expr {$xc + (1 - $nf / 2.0) * $p}]
    R metal2 [expr {$xs - $p / 2.0 - 0.1}] [expr {$TR_YS + $w / 2.0 + 0.12}] [expr {$xs + $p / 2.0 + 0.1}] [expr {$TR_YS + $w / 2.0 + 0.6}]
    R metal2 [expr {$xs - 0.1}] [expr {$TR_YS + $w / 2.0 + 0.12}] [expr {$xs + 0.1}] [expr {$gy($gn) + 0.15}]
    R via2 [expr {$xs - 0.1}] [expr {$gy($gn) - 0.1}] [expr {$xs + 0.1}] [expr {$gy($gn) + 0.1}]
    # bulk: via stacks on the bottom of the ring's sides
    foreach xb [list [expr {$xc - $rx}] [expr {$xc + $rx}]] {
        set yr [expr {$TR_YS - $w / 2.0}]
        R metal1 [expr {$xb - 0.3}] [expr {$yr - 1.0}] [expr {$xb + 0.3}] [expr {$yr - 0.51}]
        R via1 [expr {$xb - 0.25}] [expr {$yr - 0.9}] [expr {$xb + 0.25}] [expr {$yr - 0.6}]
        R via2 [expr {$xb - 0.25}] [expr {$yr - 0.9}] [expr {$xb + 0.25}] [expr {$yr - 0.6}]
        R metal2 [expr {$xb - 0.3}] [expr {$yr - 0.9}] [expr {$xb + 0.3}] [expr {$yr - 0.6}]
        if {$yr != $TR_YS - $TR_SWW / 2.0} {
            # the half-width bit 0: metal2 down to the row's bulk track
            R metal2 [expr {$xb - 0.3}] [expr {$ybk - 0.15}] [expr {$xb + 0.3}] [expr {$yr - 0.6}]
            R via2 [expr {$xb - 0.25}] [expr {$ybk - 0.15}] [expr {$xb + 0.25}] [expr {$ybk + 0.15}]
        }
    }
    set x [expr {$xc + $rx + 0.6}]
}
track VDD $XL $TR_XEND [expr {$ybk - 0.15}] [expr {$ybk + 0.15}]
# shunt groups dropped onto their switch tracks
foreach {net xd} $drops {
    lassign $ty($net) y1 y2
    R via3 [expr {$xd - 0.3}] $y1 [expr {$xd + 0.3}] $y2
    R metal4 [expr {$xd - 0.3}] $y1 [expr {$xd + 0.3}] [expr {$yb + 0.15}]
}

# --- inverters, their outputs rising to the gate tracks over the switch row
set rise {}
foreach out {G0 G1 G2 G3 G4 G5} { dict set rise $out $gy($out) }
inverters $X0 $TR_YN $TR_YP $TR_INW $TR_IPW $TR_IL {T0 G0 T1 G1 T2 G2 T3 G3 T4 G4 T5 G5} $rise
foreach net {T0 T1 T2 T3 T4 T5 CAL} { yext $net $TR_TIE }
set MIR 0

# the N side's inputs: bits 0 to 4 low (off), bit 5 high (on); the half unit's gate goes to bit
# 0's gate line, which is high, so that like CAL it is a trim line and not a supply
set yv [expr {$TR_TIE + 1.0}]
R metal3 [expr {-$CX(VSS) - 0.3}] [expr {$yv - 0.15}] [expr {-$CX(T4) + 0.3}] [expr {$yv + 0.15}]
foreach net {VSS T0 T1 T2 T3 T4} {
    set x [expr {-$CX($net)}]
    R via3 [expr {$x - 0.3}] [expr {$yv - 0.15}] [expr {$x + 0.3}] [expr {$yv + 0.15}]
}
yext VSS $yv $CX(VSS)
set yd $TR_TIE
R metal3 [expr {-$CX(VDD) - 0.3}] [expr {$yd - 0.15}] [expr {-$CX(T5) + 0.3}] [expr {$yd + 0.15}]
foreach net {VDD T5} {
    set x [expr {-$CX($net)}]
    R via3 [expr {$x - 0.3}] [expr {$yd - 0.15}] [expr {$x + 0.3}] [expr {$yd + 0.15}]
}
yext VDD $yd $CX(VDD)
set xg 123.5
R metal4 [expr {$xg - 0.3}] [expr {$gy(G0) - 0.15}] [expr {$xg + 0.3}] [expr {$gy(CAL) + 0.15}]
foreach net {G0 CAL} {
    R via3 [expr {$xg - 0.3}] [expr {$gy($net) - 0.15}] [expr {$xg + 0.3}] [expr {$gy($net) + 0.15}]
}
save trim_array


# ================================================================ top
edit mixer_core
foreach part {switch_quad transconductor cmfb_amp load trim_array} {
    getcell $part child 0 0 parent 0 0
}
# columns: the mirrored ones, then the block's own
set MIR 1
foreach {net x cw} {SP -30.0 0.3 SDP -31.8 0.6 KP -33.0 0.6 RFP -34.2 0.6
                    VDD -44.0 0.6 VSS -45.2 0.6 XS -70.0 0.6 LOP -8.3 0.6 LON -9.5 0.6 BBP -12.0 0.6} {
    column $net $x $cw
}
# the core part of the amplifier's columns on both sides, their block part on the left only
foreach {net x} {PG -38.0 SENSE -39.2 TP -40.4 IBCM -41.6 PARKB -42.8} {
    yext $net $BLOCK_EDGE $x
    column $net $x 0.6 metal4 $BLOCK_EDGE
    set MIR 0
    column $net $x 0.6 metal4 -1e9 $BLOCK_EDGE
    set MIR 1
}
foreach {net x} $TRIM_COLS { column $net $x }
set MIR 0
foreach net {TOA TO TPA CZ XR VREFO VREFS PARK} { column $net [expr {-47.6 - 1.2 * [lsearch {TOA TO TPA CZ XR VREFO VREFS PARK} $net]}] }
set ports {VDD VSS RFP RFN LOP LON BBP BBN T0 T1 T2 T3 T4 T5 VREFS VREFO IBCM PARK CAL}
set n 0
foreach net $ports {
    incr n
    portlabel $net $n
}
foreach net {SP SN PG TOPP TOPN SDP SDN KP KN SENSE XS XR CZ TO TP TOA TPA PARKB} { portlabel $net }
save mixer_core
writeall force
write_extblocks
quit -noprompt
