set cell popmix_switch_quad
file delete -force $cell.mag $cell.gds
load $cell

source [file join [file dirname [info script]] common.tcl]

# devices
set fingerWidth 4.75
set part [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $fingerWidth l 0.15 nf 8 \
    guard 1 viagb 0 viagt 0 viagl 0 viagr 0]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $fingerWidth l 0.15 nf 2 \
    guard 1 viagb 100 viagt 100 viagl 0 viagr 0]

# generator geometry: cells abut on their shared tap rings, columns 0.48 um apart,
# gate pads 0.16 um beyond the diffusion, ring metal1 band 0.9 um beyond it
set partWidth 4.98
set dummyWidth 2.1
set diffEdge [expr {$fingerWidth / 2}]
set padEdge [expr {$diffEdge + 0.16}]

# floorplan
set rowOffset [expr {$diffEdge + 2.4}]
set rowY [list a $rowOffset b -$rowOffset]
set rowSide {a 1 b -1}
set width [expr {2 * $dummyWidth + 4 * $partWidth}]
set dummyX [list [expr {$dummyWidth / 2}] [expr {$width - $dummyWidth / 2}]]
proc slotX {slot} {
    global dummyWidth partWidth
    return [expr {$dummyWidth + ($slot - 0.5) * $partWidth}]
}

# each switch is two halves of nf 8, one in each row, mirrored about the centre
# row slot gate source drain
set parts {
    a 1 lop rfp bbp
    a 2 lop rfn bbn
    a 3 lon rfp bbn
    a 4 lon rfn bbp
    b 1 lon rfn bbp
    b 2 lon rfp bbn
    b 3 lop rfn bbn
    b 4 lop rfp bbp
}

# source and drain tracks on metal2, outermost first
# the baseband pair swaps between the rows so that both phases see the same coupling
set trackNets {a {rfp rfn bbp bbn} b {rfp rfn bbn bbp}}
# 0.2 um apart, and kept on the 5 nm grid
set trackPitch 1.15
set trackHalf [expr {$trackPitch / 2 - 0.1}]
proc trackY {row net} {
    global rowY rowSide trackNets trackPitch
    set k [lsearch [dict get $trackNets $row] $net]
    return [expr {[dict get $rowY $row] + [dict get $rowSide $row] * $trackPitch * (1.5 - $k)}]
}

# lo buses in the channel between the rows
set busY {lop {0.15 0.95} lon {-0.95 -0.15}}
set busLeft 0.0
set busRight 20.7

# place
foreach {row slot gate source drain} $parts {
    place $part x${row}${slot} [slotX $slot] [dict get $rowY $row]
}
foreach row {a b} {
    set k 0
    foreach x $dummyX {
        incr k
        place $dummy xd${row}${k} $x [dict get $rowY $row]
    }
}
load $cell

# tracks
foreach row {a b} {
    foreach net [dict get $trackNets $row] {
        set y [trackY $row $net]
        rect metal2 0.05 [expr {$y - $trackHalf}] [expr {$width - 0.05}] [expr {$y + $trackHalf}]
    }
}

# columns to tracks
# the 0.23 um column is widened to 0.32 um under each via1 (via.5a)
foreach {row slot gate source drain} $parts {
    set xc [slotX $slot]
    for {set c 0} {$c <= 8} {incr c} {
        set x [expr {$xc - 1.92 + 0.48 * $c}]
        set y [trackY $row [expr {$c % 2 ? $drain : $source}]]
        set padHalf [expr {$trackHalf - 0.02}]
        set cutHalf [expr {$trackHalf - 0.05}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - $padHalf}] [expr {$x + 0.16}] [expr {$y + $padHalf}]
        rect via1 [expr {$x - 0.13}] [expr {$y - $cutHalf}] [expr {$x + 0.13}] [expr {$y + $cutHalf}]
    }
}

# lo buses
foreach net {lop lon} {
    lassign [dict get $busY $net] low high
    rect metal2 $busLeft $low $busRight $high
}

# gate straps
# l 0.15 um fingers alternate their gate contacts between top and bottom, so both
# sides are strapped on metal1 and joined by one metal3 strip over the part
foreach {row slot gate source drain} $parts {
    set xc [slotX $slot]
    set y [dict get $rowY $row]
    set side [dict get $rowSide $row]
    set stripLeft [expr {$side > 0 ? $xc - 1.0 : $xc + 0.2}]
    set stripRight [expr {$stripLeft + 0.8}]
    foreach dir {1 -1} {
        # top contacts sit on even fingers, bottom ones on odd fingers
        set strapLeft [expr {$xc - ($dir > 0 ? 1.345 : 1.825)}]
        set strapRight [expr {$xc + ($dir > 0 ? 1.825 : 1.345)}]
        rect metal1 $strapLeft [expr {$y + $dir * $padEdge}] $strapRight [expr {$y + $dir * ($padEdge + 1.04)}]
        rect metal2 $stripLeft [expr {$y + $dir * ($padEdge + 0.03)}] $stripRight [expr {$y + $dir * ($padEdge + 1.0)}]
        foreach via {via1 via2} {
            rect $via [expr {$stripLeft + 0.05}] [expr {$y + $dir * ($padEdge + 0.09)}] \
                [expr {$stripRight - 0.05}] [expr {$y + $dir * ($padEdge + 0.94)}]
        }
    }

    # strip from the outer strap to the bus of its phase
    lassign [dict get $busY $gate] low high
    set outer [expr {$y + $side * ($padEdge + 1.04)}]
    rect metal3 $stripLeft $outer $stripRight [expr {$side > 0 ? $low : $high}]
    rect via2 [expr {$stripLeft + 0.05}] [expr {$low + 0.05}] [expr {$stripRight - 0.05}] [expr {$high - 0.05}]
}

# dummies: drains, sources and gates tied to the ring and vss
set ya [dict get $rowY a]
set yb [dict get $rowY b]
foreach x $dummyX {
    set left [expr {$x - 1.025}]
    set right [expr {$x + 1.025}]
    rect metal1 $left [expr {$ya + $diffEdge}] $right [expr {$ya + $diffEdge + 0.9}]
    rect metal1 $left [expr {$yb + $diffEdge}] $right [expr {$ya - $diffEdge}]
    rect metal1 $left [expr {$yb - $diffEdge - 0.9}] $right [expr {$yb - $diffEdge}]
}

# rf and baseband risers on metal4 at the centre, ports between the rows
set riserWidth 0.8
set riserPitch 1.1
set riserNets {bbp rfp rfn bbn}
set k 0
foreach net $riserNets {
    set left [expr {$width / 2 + ($k - 1.5) * $riserPitch - $riserWidth / 2}]
    dict set riserX $net [list $left [expr {$left + $riserWidth}]]
    incr k
}

# pieces of [low, high] left after removing the given spans and a spacing around each
proc pieces {low high spans spacing} {
    set out [list [list $low $high]]
    foreach span $spans {
        lassign $span cutLow cutHigh
        set cutLow [expr {$cutLow - $spacing}]
        set cutHigh [expr {$cutHigh + $spacing}]
        set next {}
        foreach piece $out {
            lassign $piece a b
            if {$cutHigh <= $a || $cutLow >= $b} {
                lappend next $piece
                continue
            }
            if {$cutLow > $a} { lappend next [list $a $cutLow] }
            if {$cutHigh < $b} { lappend next [list $cutHigh $b] }
        }
        set out $next
    }
    return $out
}

# a row of two-cut via boxes along a strap
# the resistance extraction joins the layers at a single point of each via box, so a strap
# needs many short boxes rather than one long one
proc viaRow {via left right low high} {
    set count [expr {int(floor(($right - $left - 0.68) / 0.96)) + 1}]
    if {$count < 1} return
    set start [expr {($left + $right) / 2 - 0.48 * ($count - 1) - 0.34}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + 0.96 * $k}]
        rect $via $x $low [expr {$x + 0.68}] $high
    }
}

# track straps
# metal3 stops short of each gate strip and metal4 of each riser of another net, and
# the tracks below carry the current past the gaps
set strapHalf [expr {$trackHalf - 0.05}]
foreach row {a b} {
    set gateSpans {}
    foreach {partRow slot gate source drain} $parts {
        if {$partRow ne $row} continue
        set xc [slotX $slot]
        set stripLeft [expr {[dict get $rowSide $row] > 0 ? $xc - 1.0 : $xc + 0.2}]
        lappend gateSpans [list $stripLeft [expr {$stripLeft + 0.8}]]
    }
    foreach net [dict get $trackNets $row] {
        set y [trackY $row $net]
        set riserSpans {}
        foreach other $riserNets {
            if {abs([trackY $row $net]) < abs([trackY $row $other])} {
                lappend riserSpans [dict get $riserX $other]
            }
        }
        set low [expr {$y - $strapHalf}]
        set high [expr {$y + $strapHalf}]
        foreach piece [pieces 0.05 [expr {$width - 0.05}] $gateSpans 0.3] {
            lassign $piece left right
            rect metal3 $left $low $right $high
            viaRow via2 [expr {$left + 0.05}] [expr {$right - 0.05}] [expr {$low + 0.05}] [expr {$high - 0.05}]
        }
        foreach piece [pieces 0.05 [expr {$width - 0.05}] $riserSpans 0.3] {
            lassign $piece left right
            rect metal4 $left $low $right $high
            foreach under [pieces $left $right $gateSpans 0.3] {
                lassign $under viaLeft viaRight
                viaRow via3 [expr {$viaLeft + 0.05}] [expr {$viaRight - 0.05}] [expr {$low + 0.05}] [expr {$high - 0.05}]
            }
        }
    }
}
foreach net $riserNets {
    lassign [dict get $riserX $net] left right
    rect metal4 $left [expr {[trackY b $net] - $strapHalf}] $right [expr {[trackY a $net] + $strapHalf}]
    set pins($net) [list metal4 $left -0.4 $right 0.4]
}

# ports
foreach net {lop lon} {
    lassign [dict get $busY $net] low high
    set pins($net) [list metal2 $busLeft $low [expr {$busLeft + 0.8}] $high]
}
set x [lindex $dummyX 0]
set pins(vss) [list metal1 [expr {$x - 1.025}] -0.5 [expr {$x + 1.025}] 0.5]
finish {rfp rfn lop lon bbp bbn vss}
