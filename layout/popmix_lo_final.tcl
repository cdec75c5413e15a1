set cell popmix_lo_final
file delete -force $cell.mag $cell.gds
load $cell

source [file join [file dirname [info script]] common.tcl]

# column to track, the 0.23 um column widened to 0.32 um under via1 (via.5a)
proc columnVia {x track} {
    lassign $track y1 y2
    set low [expr {min($y1, $y2) + 0.1}]
    set high [expr {max($y1, $y2) - 0.1}]
    rect metal1 [expr {$x - 0.16}] [expr {$low - 0.03}] [expr {$x + 0.16}] [expr {$high + 0.03}]
    rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

# devices, rings tied on their left and right sides
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 16 \
    guard 1 viagb 0 viagt 0 viagl 100 viagr 100]
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 6 \
    guard 1 viagb 0 viagt 0 viagl 100 viagr 100]

# floorplan: the lop inverter above the lon inverter, mirrored about y = 0, with the
# outputs leaving on the right at the heights of the switch quad's lo buses
set rowY 4.4
set pfetX 4.91
set nfetRing 2.01
set nfetX [expr {$pfetX + 4.41 + 1.0 + $nfetRing}]
set nfetEdge [expr {$nfetX + $nfetRing}]
set right [expr {$nfetEdge + 1.37}]
set busY {lop {0.15 0.95} lon {-0.95 -0.15}}

# generator geometry per device: centre, fingers, gate pad edge off centre, ring side off centre
set devices [list [list $pfetX 16 2.205 4.41] [list $nfetX 6 2.16 $nfetRing]]

foreach {side input output} {1 phn lop -1 php lon} {
    set y [expr {$side * $rowY}]
    place $pfet x${output}p $pfetX $y
    place $nfet x${output}n $nfetX $y
    load $cell

    # tracks: output toward the centre line, supplies outside
    set outputTrack [list [expr {$y - $side * 1.85}] [expr {$y - $side * 0.1}]]
    set supplyTrack [list [expr {$y + $side * 0.1}] [expr {$y + $side * 1.85}]]
    lassign $outputTrack y1 y2
    rect metal2 [expr {$pfetX - 4.0}] $y1 [expr {$nfetEdge + 1.27}] $y2
    lassign $supplyTrack y1 y2
    rect metal2 [expr {$pfetX - 4.6}] $y1 [expr {$pfetX + 4.6}] $y2
    rect metal2 [expr {$nfetX - $nfetRing - 0.22}] $y1 [expr {$nfetEdge + 0.37}] $y2

    # sources and ring sides to the supply, drains to the output
    foreach device $devices {
        lassign $device xc fingers pad ring
        for {set c 0} {$c <= $fingers} {incr c} {
            set x [expr {$xc - 0.24 * $fingers + 0.48 * $c}]
            columnVia $x [expr {$c % 2 ? $outputTrack : $supplyTrack}]
        }
        columnVia [expr {$xc - $ring}] $supplyTrack
        columnVia [expr {$xc + $ring}] $supplyTrack
    }

    # output down to its bus
    lassign [dict get $busY $output] low high
    rect metal2 [expr {$nfetEdge + 0.47}] [expr {$side > 0 ? $low : $high}] [expr {$nfetEdge + 1.27}] [lindex $outputTrack 1]
    rect metal2 [expr {$nfetEdge + 0.47}] $low $right $high
    set pins($output) [list metal2 [expr {$right - 0.8}] $low $right $high]

    # gate straps on both sides of each device, joined by a metal3 strip over its centre
    # l 0.15 um fingers alternate their gate contacts between top and bottom
    set barInner [expr {$y + $side * 4.3}]
    set barOuter [expr {$y + $side * 5.1}]
    foreach device $devices {
        lassign $device xc fingers pad ring
        set first [expr {$xc - 0.24 * $fingers + 0.24}]
        set last [expr {$xc + 0.24 * $fingers - 0.24}]
        foreach dir {1 -1} {
            # top contacts sit on even fingers, bottom ones on odd fingers
            set strapLeft [expr {$first - 0.145 + ($dir > 0 ? 0.48 : 0)}]
            set strapRight [expr {$last + 0.145 - ($dir > 0 ? 0 : 0.48)}]
            rect metal1 $strapLeft [expr {$y + $dir * $pad}] $strapRight [expr {$y + $dir * ($pad + 1.04)}]
            rect metal2 [expr {$xc - 0.4}] [expr {$y + $dir * ($pad + 0.03)}] [expr {$xc + 0.4}] [expr {$y + $dir * ($pad + 1.0)}]
            foreach via {via1 via2} {
                rect $via [expr {$xc - 0.35}] [expr {$y + $dir * ($pad + 0.09)}] \
                    [expr {$xc + 0.35}] [expr {$y + $dir * ($pad + 0.94)}]
            }
        }
        rect metal3 [expr {$xc - 0.4}] [expr {$y - $side * ($pad + 1.04)}] [expr {$xc + 0.4}] $barOuter
    }
    rect metal3 0.1 $barInner [expr {$nfetX + 0.4}] $barOuter
    set pins($input) [list metal3 0.1 $barInner 0.9 $barOuter]
}

# supply risers on metal3 over the ring sides, joining the two inverters
set risers [list vdd [expr {$pfetX - 4.6}] vss [expr {$nfetEdge - 0.43}]]
foreach {net x1} $risers {
    set x2 [expr {$x1 + 0.8}]
    rect metal3 $x1 [expr {-$rowY - 1.85}] $x2 [expr {$rowY + 1.85}]
    foreach side {1 -1} {
        rect via2 [expr {$x1 + 0.05}] [expr {$side * ($rowY + 0.2)}] [expr {$x2 - 0.05}] [expr {$side * ($rowY + 1.75)}]
    }
    set pins($net) [list metal3 $x1 -0.5 $x2 0.5]
}

# ports
finish {php phn lop lon vdd vss}
