set cell popmix_ota
file delete -force $cell.mag $cell.gds

proc roundToGrid {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [roundToGrid [expr {min($x1, $x2)}]]um [roundToGrid [expr {min($y1, $y2)}]]um \
        [roundToGrid [expr {max($x1, $x2)}]]um [roundToGrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc place {device x y name {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $device child 0 0 parent [roundToGrid $x]um [roundToGrid $y]um
    } else {
        getcell $device $orient child 0 0 parent [roundToGrid $x]um [roundToGrid $y]um
    }
    identify $name
}

# device rows
proc transistor {model w l nf} {
    magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0
}

proc geometry {x y nf l w kind} {
    set half [expr {ceil($w * 100.0 - 1e-6) / 200.0}]
    set offset [expr {$kind eq "p" ? 0.205 : 0.16}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    dict create x $x y $y nf $nf pitch [expr {$l + 0.29}] half $half offset $offset pad $pad
}

proc row {device x y nf l w kind name {orient ""}} {
    place $device $x $y $name $orient
    geometry $x $y $nf $l $w $kind
}

proc columnX {row i} {
    dict with row { expr {$x + ($i - $nf / 2.0) * $pitch} }
}

proc gateX {row j} {
    dict with row { expr {$x + ($j - ($nf + 1) / 2.0) * $pitch} }
}

proc padTop {row} { dict with row { expr {$y + $half + $offset} } }
proc padBottom {row} { dict with row { expr {$y - $half - $offset} } }

# gate pads of two-finger units, a side from the top pads and b side from the bottom
proc unitGates {row units} {
    set top [padTop $row]
    set bottom [padBottom $row]
    set padHalf [dict get $row pad]
    set u 0
    foreach side $units {
        set x1 [expr {[gateX $row [expr {2 + 2 * $u}]] - $padHalf}]
        set x2 [expr {[gateX $row [expr {3 + 2 * $u}]] + $padHalf}]
        if {$side eq "a"} {
            rect metal1 $x1 $top $x2 [expr {$top + 0.6}]
        } else {
            rect metal1 $x1 [expr {$bottom - 0.6}] $x2 $bottom
        }
        incr u
    }
}

# m2 strap with via1 on the listed columns
proc strap {row columns x1 x2 y1 y2} {
    set centreY [dict get $row y]
    rect metal2 $x1 [expr {$centreY + $y1}] $x2 [expr {$centreY + $y2}]
    foreach i $columns {
        set x [columnX $row $i]
        rect metal1 [expr {$x - 0.16}] [expr {$centreY + $y1}] [expr {$x + 0.16}] [expr {$centreY + $y2}]
        rect via1 [expr {$x - 0.13}] [expr {$centreY + $y1 + 0.06}] [expr {$x + 0.13}] [expr {$centreY + $y2 - 0.06}]
    }
}

proc range {from to {step 1}} {
    set values {}
    for {set i $from} {$i <= $to} {incr i $step} { lappend values $i }
    return $values
}

# vias inset in a crossing
proc cut {layer xa xb ya yb} {
    rect $layer [expr {min($xa, $xb) + 0.1}] [expr {min($ya, $yb) + 0.1}] [expr {max($xa, $xb) - 0.1}] [expr {max($ya, $yb) - 0.1}]
}
proc cutVia2 {x1 x2 y1 y2} { cut via2 $x1 $x2 $y1 $y2 }
proc cutVia3 {x1 x2 y1 y2} { cut via3 $x1 $x2 $y1 $y2 }

# m3 trunk with via2 onto straps
proc trunk {x halfWidth y1 y2 spans} {
    rect metal3 [expr {$x - $halfWidth}] $y1 [expr {$x + $halfWidth}] $y2
    foreach {low high} $spans { cutVia2 [expr {$x - $halfWidth}] [expr {$x + $halfWidth}] $low $high }
}

# via stack from metal low to metal high
proc stack {x y low high} {
    set x [roundToGrid $x]
    set y [roundToGrid $y]
    set cutHalf {0 0.13 0.14 0.16}
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [lindex $cutHalf $level]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# taps
# stripes across the channels stay in li so that gate lines can pass over them; the latch-up rule
# wants a tap within 15 um of every diffusion
proc tap {kind xa ya xb yb {metal 1}} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    if {$kind eq "n"} { set implant nsd; set contact nsc } else { set implant psd; set contact psc }
    rect $implant $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect locali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {!$metal} { return }
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc strip {kind y halfLength} { tap $kind [expr {-$halfLength}] [expr {$y - 0.3}] $halfLength [expr {$y + 0.3}] 0 }

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box [roundToGrid $x1]um [roundToGrid $y1]um [roundToGrid $x2]um [roundToGrid $y2]um
    label $name c $layer
    if {$port} { port make }
}

# generated devices
set pairDevice [transistor pfet_01v8_lvt 20 0.6 122]
set cascodeDevice [transistor pfet_01v8_lvt 20 0.35 80]
set mirrorDevice84 [transistor pfet_01v8 10 1 84]
set mirrorDevice80 [transistor pfet_01v8 10 1 80]
set cmSourceDevice [transistor pfet_01v8 10.125 1 32]
set cmPairDevice [transistor pfet_01v8_lvt 10 1 34]
set loadDevice [transistor nfet_01v8_lvt 4 2 24]
set diodeDevice [transistor nfet_01v8_lvt 4 2 16]
set outputDevice [transistor nfet_01v8_lvt 10 0.25 24]
set startDevice [transistor nfet_01v8_lvt 8 0.5 2]
set degenerationResistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 8.9 nx 15 guard 0]
set tailResistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 8.9 nx 2 guard 0]
set diodeResistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 4.67 guard 0]
set senseResistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 85.05 guard 0]
set nullingResistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l 2 guard 0]
set capacitorColumn [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ny 6]
set capacitorUnit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]

load $cell

# row centres, bottom to top
set outputRowY 12.3
set diodeRowY [expr {$outputRowY + 11.0}]
set loadRowY(4) [expr {$diodeRowY + 6.5}]
set loadRowY(3) [expr {$loadRowY(4) + 6.7}]
set loadRowY(2) [expr {$loadRowY(3) + 5.5}]
set loadRowY(1) [expr {$loadRowY(2) + 6.7}]
set loadRowY(0) [expr {$loadRowY(1) + 5.5}]
set cascodeRowY [expr {$loadRowY(0) + 16.0}]
for {set k 0} {$k < 4} {incr k} { set pairRowY($k) [expr {$cascodeRowY + 25.5 + 23.0 * $k}] }
set mirrorRowY(3) [expr {$pairRowY(3) + 17.5}]
set mirrorRowY(2) [expr {$mirrorRowY(3) + 11.5}]
set mirrorRowY(1) [expr {$mirrorRowY(2) + 12.7}]
set mirrorRowY(0) [expr {$mirrorRowY(1) + 11.5}]
set cmRowY [expr {$mirrorRowY(0) + 12.5}]
set railY [expr {$cmRowY + 9.0}]
set cmsY [expr {$cmRowY + 8.7}]
set tapX 57.3

set sides {-1 p 1 n}

# input pair
# two-finger units in a b b a order, a being xm6
set units {}
for {set u 0} {$u < 60} {incr u} { lappend units [expr {($u % 4 == 0 || $u % 4 == 3) ? "a" : "b"}] }
set tailColumns [concat 0 [range 1 121 2] 122]
for {set k 0} {$k < 4} {incr k} {
    set pairRow [row $pairDevice 0 $pairRowY($k) 122 0.6 20 p xpair$k]
    set aColumns {}
    set bColumns {}
    foreach side $units u [range 0 59] {
        lappend ${side}Columns [expr {2 + 2 * $u}]
    }
    strap $pairRow $tailColumns -54.6 54.6 3.2 9.6
    strap $pairRow $aColumns -54.6 54.6 -9.6 -3.8
    strap $pairRow $bColumns -54.6 54.6 -3.2 2.6

    # xm6 gates from the top pads, xm7 from the bottom pads
    set padTopY [padTop $pairRow]
    set padBottomY [padBottom $pairRow]
    set padHalf [dict get $pairRow pad]
    unitGates $pairRow $units
    rect metal1 -56.8 [expr {$padTopY + 0.545}] [expr {[gateX $pairRow 121] + $padHalf}] [expr {$padTopY + 1.145}]
    rect metal1 [expr {[gateX $pairRow 3] - $padHalf}] [expr {$padBottomY - 1.145}] 56.8 [expr {$padBottomY - 0.545}]
    foreach sign {-1 1} {
        set lineY [expr {$sign < 0 ? $padTopY + 0.845 : $padBottomY - 0.845}]
        rect metal1 [expr {$sign * 56.8}] [expr {$lineY - 0.3}] [expr {$sign * 56.1}] [expr {$lineY + 0.3}]
        rect via1 [expr {$sign * 56.58}] [expr {$lineY - 0.13}] [expr {$sign * 56.32}] [expr {$lineY + 0.13}]
        rect metal2 [expr {$sign * 56.1}] [expr {$lineY - 0.3}] [expr {$sign * 60.8}] [expr {$lineY + 0.3}]
    }

    # end dummies wholly on the tail, which signoff drops
    foreach j {1 122} i {0 122} {
        set xColumn [columnX $pairRow $i]
        set xGate [gateX $pairRow $j]
        rect metal1 [expr {$xColumn - 0.115}] [expr {$padTopY - 0.3}] [expr {$xColumn + 0.115}] [expr {$padTopY + 0.23}]
        rect metal1 [expr {min($xColumn - 0.115, $xGate - $padHalf)}] $padTopY [expr {max($xColumn + 0.115, $xGate + $padHalf)}] [expr {$padTopY + 0.23}]
    }
}
foreach sign {-1 1} {
    rect metal2 [expr {$sign * 59.8}] [expr {$pairRowY(0) - 12.0}] [expr {$sign * 60.8}] [expr {$pairRowY(3) + 12.0}]
}

# cascodes, each in a well tied to its source
foreach {sign half} $sides {
    set cascodeRow [row $cascodeDevice [expr {$sign * 28.5}] $cascodeRowY 80 0.35 20 p xcasc$half]
    strap $cascodeRow [range 0 80 2] [expr {$sign * 55.5}] [expr {$sign * 1.5}] 2.0 9.6
    strap $cascodeRow [range 1 79 2] [expr {$sign * 62.7}] [expr {$sign * 3.3}] -9.6 -2.0
    foreach x1 [list [expr {$sign * 55.5}] [expr {$sign * 2.1}]] {
        tap n $x1 [expr {$cascodeRowY - 11.5}] [expr {$x1 - $sign * 0.6}] [expr {$cascodeRowY + 11.5}] 0
        tap n $x1 [expr {$cascodeRowY - 9.5}] [expr {$x1 - $sign * 0.6}] [expr {$cascodeRowY + 9.5}]
        set xMiddle [expr {$x1 - $sign * 0.3}]
        rect via1 [expr {$xMiddle - 0.13}] [expr {$cascodeRowY + 2.1}] [expr {$xMiddle + 0.13}] [expr {$cascodeRowY + 9.2}]
    }
    foreach y [list [expr {$cascodeRowY + 11.2}] [expr {$cascodeRowY - 11.2}]] {
        tap n [expr {$sign * 55.5}] [expr {$y - 0.3}] [expr {$sign * 1.5}] [expr {$y + 0.3}] 0
    }
    rect nwell [expr {$sign * 55.68}] [expr {$cascodeRowY - 11.7}] [expr {$sign * 1.32}] [expr {$cascodeRowY + 11.7}]
}
set cascodeRow [geometry 28.5 $cascodeRowY 80 0.35 20 p]
set cascodeGateY [padTop $cascodeRow]
rect metal1 [expr {-[gateX $cascodeRow 80] - 0.155}] $cascodeGateY [expr {[gateX $cascodeRow 80] + 0.155}] [expr {$cascodeGateY + 0.6}]
rect metal1 [expr {-[gateX $cascodeRow 80] - 0.155}] [expr {[padBottom $cascodeRow] - 0.6}] [expr {[gateX $cascodeRow 80] + 0.155}] [padBottom $cascodeRow]

# mirrors
set mirrorRow [row $mirrorDevice84 0 $mirrorRowY(0) 84 1 10 p xmir0]
strap $mirrorRow [range 0 84 2] -57.9 57.9 0.6 4.6
strap $mirrorRow [range 1 39 2] -63.5 -3.52 -4.6 -0.6
strap $mirrorRow {41 43} -1.64 1.64 -4.6 -0.6
strap $mirrorRow [range 45 83 2] 3.52 63.5 -4.6 -0.6
for {set k 1} {$k < 4} {incr k} {
    set mirrorRow [row $mirrorDevice80 0 $mirrorRowY($k) 80 1 10 p xmir$k]
    strap $mirrorRow [range 0 80 2] -57.9 57.9 0.6 4.6
    strap $mirrorRow [range 1 79 2] -51.9 51.9 -4.6 -0.6
}
for {set k 0} {$k < 3} {incr k} {
    rect metal1 -54.7 [expr {$mirrorRowY([expr {$k + 1}]) + 5.205}] 54.7 [expr {$mirrorRowY($k) - 5.205}]
}

# common-mode amplifier
set cmSourceRow [row $cmSourceDevice -31.0 $cmRowY 32 1 10.125 p xcmsrc]
strap $cmSourceRow [range 0 32 2] -57.9 -10.0 2.8 4.7
strap $cmSourceRow [range 1 31 2] -51.9 -10.0 0.3 2.2
rect metal1 -51.8 [expr {$mirrorRowY(0) + 5.205}] 0.6 [padBottom $cmSourceRow]

set cmPairRow [row $cmPairDevice 31.0 $cmRowY 34 1 10 p xcmpair]
set cmUnits {}
for {set u 0} {$u < 16} {incr u} { lappend cmUnits [expr {($u % 4 == 0 || $u % 4 == 3) ? "a" : "b"}] }
set aColumns {}
set bColumns {}
foreach side $cmUnits u [range 0 15] { lappend ${side}Columns [expr {2 + 2 * $u}] }
strap $cmPairRow [concat 0 [range 1 33 2] 34] -10.0 53.3 0.3 2.2
strap $cmPairRow $aColumns 4.7 53.3 -2.2 -0.3
strap $cmPairRow $bColumns 2.7 53.3 -4.7 -2.8
set padTopY [padTop $cmPairRow]
set padBottomY [padBottom $cmPairRow]
set padHalf [dict get $cmPairRow pad]
unitGates $cmPairRow $cmUnits
rect metal1 [expr {[gateX $cmPairRow 2] - $padHalf}] [expr {$padTopY + 0.545}] [expr {[gateX $cmPairRow 33] + $padHalf}] [expr {$padTopY + 1.145}]
rect metal1 [expr {[gateX $cmPairRow 2] - $padHalf}] [expr {$padBottomY - 1.145}] [expr {[gateX $cmPairRow 33] + $padHalf}] [expr {$padBottomY - 0.545}]
foreach j {1 34} i {0 34} {
    set xColumn [columnX $cmPairRow $i]
    set xGate [gateX $cmPairRow $j]
    rect metal1 [expr {$xColumn - 0.115}] [expr {$padTopY - 0.3}] [expr {$xColumn + 0.115}] [expr {$padTopY + 0.23}]
    rect metal1 [expr {min($xColumn - 0.115, $xGate - $padHalf)}] $padTopY [expr {max($xColumn + 0.115, $xGate + $padHalf)}] [expr {$padTopY + 0.23}]
}
set cmsLineY [expr {$padTopY + 0.845}]
set vcmLineY [expr {$padBottomY - 0.845}]

# supply well and rail
rect nwell -58.1 [expr {$pairRowY(0) - 12.0}] 58.1 [expr {$cmRowY + 6.8}]
strip n [expr {$cmRowY + 6.2}] 57.9
strip n [expr {($mirrorRowY(0) + 5.0 + $cmRowY - 5.065) / 2.0}] 57.9
strip n [expr {($mirrorRowY(2) + $mirrorRowY(1)) / 2.0}] 57.9
strip n [expr {$pairRowY(3) + 11.25}] 57.9
for {set k 0} {$k < 3} {incr k} { strip n [expr {$pairRowY($k) + 11.5}] 57.9 }
strip n [expr {$pairRowY(0) - 11.5}] 57.9
set vddStraps {}
for {set k 0} {$k < 4} {incr k} { lappend vddStraps [expr {$mirrorRowY($k) + 0.6}] [expr {$mirrorRowY($k) + 4.6}] }
foreach sign {-1 1} {
    set xMiddle [expr {$sign * ($tapX + 0.3)}]
    tap n [expr {$sign * $tapX}] [expr {$pairRowY(0) - 11.8}] [expr {$sign * ($tapX + 0.6)}] [expr {$cmRowY + 6.5}]
    set spans $vddStraps
    if {$sign < 0} { lappend spans [expr {$cmRowY + 2.8}] [expr {$cmRowY + 4.7}] }
    foreach {y1 y2} $spans {
        rect via1 [expr {$xMiddle - 0.13}] [expr {$y1 + 0.06}] [expr {$xMiddle + 0.13}] [expr {$y2 - 0.06}]
    }
}
rect metal3 -58.0 $railY 58.0 [expr {$railY + 3.0}]

# vdd trunks
foreach x {-41 -27 -13 13 27 41} {
    set spans {}
    if {$x < 0} { lappend spans [expr {$cmRowY + 2.8}] [expr {$cmRowY + 4.7}] }
    for {set k 0} {$k < 4} {incr k} { lappend spans [expr {$mirrorRowY($k) + 0.6}] [expr {$mirrorRowY($k) + 4.6}] }
    trunk $x 0.75 [expr {$mirrorRowY(3) + 0.6}] [expr {$railY + 3.0}] $spans
}

# tail trunks
foreach x {-48 -34 -20 -6 6 20 34 48} {
    set spans {}
    for {set k 1} {$k < 4} {incr k} { lappend spans [expr {$mirrorRowY($k) - 4.6}] [expr {$mirrorRowY($k) - 0.6}] }
    for {set k 0} {$k < 4} {incr k} { lappend spans [expr {$pairRowY($k) + 3.2}] [expr {$pairRowY($k) + 9.6}] }
    trunk $x 0.75 [expr {$pairRowY(0) + 3.2}] [expr {$mirrorRowY(1) - 0.6}] $spans
}

# pair drains to the cascodes
foreach {sign half} $sides {
    foreach x {13 27 41} {
        set spans [list [expr {$cascodeRowY + 2.0}] [expr {$cascodeRowY + 9.6}]]
        for {set k 0} {$k < 4} {incr k} {
            if {$sign < 0} {
                lappend spans [expr {$pairRowY($k) - 9.6}] [expr {$pairRowY($k) - 3.8}]
            } else {
                lappend spans [expr {$pairRowY($k) - 3.2}] [expr {$pairRowY($k) + 2.6}]
            }
        }
        set trunkTopY [expr {$sign < 0 ? $pairRowY(3) - 3.8 : $pairRowY(3) + 2.6}]
        trunk [expr {$sign * $x}] 0.75 [expr {$cascodeRowY + 2.0}] $trunkTopY $spans
    }
}

# iota
set iotaStackY {}
for {set k 0} {$k < 3} {incr k} { lappend iotaStackY [expr {($mirrorRowY([expr {$k + 1}]) + 5.205 + $mirrorRowY($k) - 5.205) / 2.0}] }
set cmSourceStackY [expr {($mirrorRowY(0) + 5.205 + [padBottom $cmSourceRow]) / 2.0}]
rect metal3 -0.5 [lindex $iotaStackY end] 0.5 $cmSourceStackY
cutVia2 -0.5 0.5 [expr {$mirrorRowY(0) - 4.6}] [expr {$mirrorRowY(0) - 0.6}]
foreach y [concat $iotaStackY $cmSourceStackY] { stack 0 $y 1 3 }

# loads and diodes
foreach {sign half} $sides {
    for {set k 0} {$k < 5} {incr k} {
        set loadRow [row $loadDevice [expr {$sign * 29.0}] $loadRowY($k) 24 2 4 n xload$half$k]
        strap $loadRow [range 0 24 2] [expr {$sign * 56.8}] [expr {$sign * 1.2}] -1.85 -0.25
        strap $loadRow [range 1 23 2] [expr {$sign * 56.8}] [expr {$sign * 1.2}] 0.25 1.85
    }
    set diodeRow [row $diodeDevice [expr {$sign * 29.0}] $diodeRowY 16 2 4 n xdiode$half]
    strap $diodeRow [range 0 16 2] [expr {$sign * 47.6}] [expr {$sign * 9.9}] -1.85 -0.25
    strap $diodeRow [range 1 15 2] [expr {$sign * 47.6}] [expr {$sign * 2.5}] 0.25 1.85
}
for {set k 0} {$k < 4} {incr k} {
    rect metal1 -56.6 [expr {$loadRowY([expr {$k + 1}]) + 2.16}] 56.6 [expr {$loadRowY($k) - 2.16}]
}
rect metal1 -56.6 [expr {$diodeRowY + 2.16}] -1.4 [expr {$loadRowY(4) - 2.16}]
set diodeRow [geometry 29.0 $diodeRowY 16 2 4 n]
rect metal1 2.45 [expr {$diodeRowY + 2.16}] [expr {[gateX $diodeRow 16] + 0.98}] [expr {$diodeRowY + 3.05}]

# output, start-up and resistors
foreach {sign half} $sides {
    set outputRow [row $outputDevice [expr {$sign * 49.875}] $outputRowY 24 0.25 10 n xout$half]
    strap $outputRow [range 0 24 2] [expr {$sign * 56.5}] [expr {$sign * 43.2}] -4.6 -1.0
    strap $outputRow [range 1 23 2] [expr {$sign * 63.5}] [expr {$sign * 43.2}] 1.0 4.6
    foreach j [range 1 24] {
        set xGate [gateX $outputRow $j]
        if {$j % 2 == 0} {
            rect metal1 [expr {$xGate - 0.145}] [padTop $outputRow] [expr {$xGate + 0.145}] [expr {[padTop $outputRow] + 0.6}]
        } else {
            rect metal1 [expr {$xGate - 0.145}] [expr {[padBottom $outputRow] - 0.6}] [expr {$xGate + 0.145}] [padBottom $outputRow]
        }
    }
    rect metal1 [expr {[gateX $outputRow 2] - 0.145}] [expr {[padTop $outputRow] + 0.3}] [expr {[gateX $outputRow 24] + 0.145}] [expr {[padTop $outputRow] + 0.9}]
    rect metal1 [expr {[gateX $outputRow 1] - 0.145}] [expr {[padBottom $outputRow] - 0.9}] [expr {[gateX $outputRow 23] + 0.145}] [expr {[padBottom $outputRow] - 0.3}]

    set startRow [row $startDevice [expr {$sign * 6.2}] $outputRowY 2 0.5 8 n xstart$half]
    strap $startRow {0 2} [expr {$sign * 7.9}] [expr {$sign * 5.1}] 0.5 3.5
    strap $startRow {1} [expr {$sign * 7.3}] [expr {$sign * 4.4}] -3.5 -0.5
    rect metal1 [expr {$sign * 6.2 - 0.625}] [padTop $startRow] [expr {$sign * 6.2 + 0.625}] [expr {[padTop $startRow] + 0.91}]

    place $degenerationResistor [expr {$sign * 27.665}] $outputRowY xdegen$half
    place $tailResistor [expr {$sign * 10.55}] $outputRowY xrtail$half
    place $diodeResistor [expr {$sign * 3.0}] $outputRowY xrdiode$half
}

# substrate taps and vss rail
rect metal3 -58.0 0 58.0 3.0
rect metal2 -58.0 0.3 58.0 5.6
cutVia2 -58.0 58.0 0.3 3.0
tap p -57.9 3.6 57.9 4.6
rect via1 -57.5 3.78 57.5 4.42
foreach sign {-1 1} {
    tap p [expr {$sign * $tapX}] 3.6 [expr {$sign * ($tapX + 0.6)}] [expr {$loadRowY(0) + 3.6}]
}
strip p [expr {$loadRowY(0) + 3.3}] 57.9
strip p [expr {($loadRowY(1) + $loadRowY(2)) / 2.0}] 57.9
strip p [expr {($loadRowY(3) + $loadRowY(4)) / 2.0}] 57.9
strip p [expr {($loadRowY(4) + $diodeRowY) / 2.0}] 57.9

# lower routing
foreach {sign half} $sides {
    set resistorX [expr {$sign * 27.665}]
    rect metal2 [expr {$resistorX - 14.0}] [expr {$outputRowY + 4.45}] [expr {$resistorX + 14.0}] [expr {$outputRowY + 6.45}]
    rect metal2 [expr {$sign * 8.85}] [expr {$outputRowY + 4.45}] [expr {$sign * 12.25}] [expr {$outputRowY + 6.45}]
    rect metal2 [expr {$resistorX + 14.0 * $sign}] 5.6 [expr {$sign * 8.85}] [expr {$outputRowY - 4.45}]
    set ends {}
    for {set k 0} {$k < 15} {incr k} { lappend ends [expr {$resistorX + ($k - 7) * 1.89}] }
    lappend ends [expr {$sign * 10.55 - 0.945}] [expr {$sign * 10.55 + 0.945}]
    foreach endX $ends {
        foreach y1 {4.55 -6.35} {
            rect via1 [expr {$endX - 0.5}] [expr {$outputRowY + $y1}] [expr {$endX + 0.5}] [expr {$outputRowY + $y1 + 1.8}]
        }
    }

    # first-stage output
    set spans [list [expr {$cascodeRowY - 9.6}] [expr {$cascodeRowY - 2.0}]]
    for {set k 0} {$k < 5} {incr k} { lappend spans [expr {$loadRowY($k) + 0.25}] [expr {$loadRowY($k) + 1.85}] }
    trunk [expr {$sign * 49.875}] 0.5 [expr {[padBottom [geometry 0 $outputRowY 24 0.25 10 n]] - 0.9}] [expr {$cascodeRowY - 2.0}] $spans
    trunk [expr {$sign * 25.0}] 0.5 [expr {$loadRowY(4) + 0.25}] [expr {$cascodeRowY - 2.0}] $spans
    trunk [expr {$sign * 4.7}] 0.3 [expr {$outputRowY - 3.5}] [expr {$cascodeRowY - 2.0}] [concat $spans [list [expr {$outputRowY - 3.5}] [expr {$outputRowY - 0.5}]]]
    set outputRow [geometry [expr {$sign * 49.875}] $outputRowY 24 0.25 10 n]
    stack [expr {$sign * 49.875}] [expr {[padTop $outputRow] + 0.6}] 1 3
    stack [expr {$sign * 49.875}] [expr {[padBottom $outputRow] - 0.6}] 1 3

    # degeneration
    set spans [list [expr {$outputRowY + 4.45}] [expr {$outputRowY + 6.45}]]
    for {set k 0} {$k < 5} {incr k} { lappend spans [expr {$loadRowY($k) - 1.85}] [expr {$loadRowY($k) - 0.25}] }
    foreach x {38 30 20} { trunk [expr {$sign * $x}] 0.5 [expr {$outputRowY + 4.45}] [expr {$loadRowY(0) - 0.25}] $spans }

    # diode source and drain
    trunk [expr {$sign * 10.55}] 0.4 [expr {$outputRowY + 4.45}] [expr {$diodeRowY - 0.25}] \
        [list [expr {$outputRowY + 4.45}] [expr {$outputRowY + 6.45}] [expr {$diodeRowY - 1.85}] [expr {$diodeRowY - 0.25}]]
    trunk [expr {$sign * 3.0}] 0.4 [expr {$outputRowY + 3.0}] [expr {$diodeRowY + 1.85}] [list [expr {$diodeRowY + 0.25}] [expr {$diodeRowY + 1.85}]]
    stack [expr {$sign * 3.0}] [expr {$outputRowY + 3.3}] 1 3

    # output sources
    foreach x {55.3 53.5 46.3 44.5} {
        trunk [expr {$sign * $x}] 0.4 0 [expr {$outputRowY - 1.0}] [list 0.3 5.6 [expr {$outputRowY - 4.6}] [expr {$outputRowY - 1.0}]]
    }
    cutVia2 [expr {$sign * 62.9}] [expr {$sign * 63.5}] [expr {$outputRowY + 1.0}] [expr {$outputRowY + 4.6}]
}

# load gates
set loadStackY {}
for {set k 0} {$k < 4} {incr k} { lappend loadStackY [expr {($loadRowY([expr {$k + 1}]) + 2.16 + $loadRowY($k) - 2.16) / 2.0}] }
rect metal3 -0.5 [expr {$outputRowY - 3.8}] 0.5 [lindex $loadStackY 0]
foreach y $loadStackY { stack 0 $y 1 3 }
stack 0 [lindex $loadStackY 0] 3 4
stack -3.0 [expr {$outputRowY - 3.3}] 1 2
rect metal2 -3.3 [expr {$outputRowY - 3.8}] 0.5 [expr {$outputRowY - 2.8}]
cutVia2 -0.5 0.5 [expr {$outputRowY - 3.8}] [expr {$outputRowY - 2.8}]

# reference diode gate
stack 3.0 [expr {$diodeRowY + 2.75}] 1 4
stack 3.0 [expr {$outputRowY - 3.3}] 1 4

# compensation and sense capacitors
# one array a side on a shared bottom plate, the output. the left array is mirrored so that the
# bottom-plate strips face outwards and the top plates can be reached from the inner edge.
set innerX 79.43
set pitch 33.06
set columnY 104.2
set unitY [expr {$columnY + 110.6}]
set bottomY [expr {$columnY - 94.2}]
foreach {sign half} $sides {
    set orient [expr {$sign < 0 ? "h" : ""}]
    for {set k 0} {$k < 3} {incr k} {
        set capacitorX [expr {$sign * ($innerX + $k * $pitch)}]
        place $capacitorColumn $capacitorX $columnY xcomp$half$k $orient
        set stubX($k) [expr {$capacitorX - $sign * 0.73}]
        rect metal4 [expr {$stubX($k) - 0.26}] [expr {$bottomY - 2.2}] [expr {$stubX($k) + 0.26}] [expr {$bottomY - 0.5}]
    }
    rect metal4 [expr {min($stubX(0), $stubX(2)) - 0.26}] [expr {$bottomY - 2.2}] \
        [expr {max($stubX(0), $stubX(2)) + 0.26}] [expr {$bottomY - 1.4}]
    place $capacitorUnit [expr {$sign * $innerX}] $unitY xsense$half $orient
    rect metal3 [expr {$sign * ($innerX + 2 * $pitch + 15.93)}] $bottomY [expr {$sign * 62.9}] [expr {$columnY + 94.2}]
    rect metal3 [expr {$sign * ($innerX + 15.93)}] [expr {$columnY + 94.2}] [expr {$sign * 62.9}] [expr {$unitY + 15.2}]
    rect metal4 [expr {$sign * $innerX - 1.0}] [expr {$unitY + 14.5}] [expr {$sign * $innerX + 1.0}] [expr {$cmsY + 0.4}]

    # nulling resistor
    place $nullingResistor [expr {$sign * 61.2}] [expr {$cascodeRowY - 8.0}] xrzero$half
    rect via1 [expr {$sign * 61.2 - 1.1}] [expr {$cascodeRowY - 6.9}] [expr {$sign * 61.2 + 1.1}] [expr {$cascodeRowY - 5.1}]
    stack [expr {$sign * 61.2}] [expr {$cascodeRowY - 10.3}] 1 4
    rect metal4 [expr {$sign * 60.9}] [expr {$cascodeRowY - 10.8}] [expr {$sign * 66.0}] [expr {$cascodeRowY - 9.8}]

    # sense resistor
    set senseY [expr {$cmsY - 43.52}]
    place $senseResistor [expr {$sign * 61.9}] $senseY xrsense$half
    stack [expr {$sign * 61.9}] $cmsY 1 4
    set senseBottomY [expr {$senseY - 43.52}]
    stack [expr {$sign * 61.9}] $senseBottomY 1 2
    rect metal2 [expr {$sign * 61.6}] [expr {$senseBottomY - 0.5}] [expr {$sign * 63.5}] [expr {$senseBottomY + 0.5}]
    cutVia2 [expr {$sign * 62.9}] [expr {$sign * 63.5}] [expr {$senseBottomY - 0.5}] [expr {$senseBottomY + 0.5}]
    cutVia2 [expr {$sign * 62.9}] [expr {$sign * 63.5}] [expr {$mirrorRowY(0) - 4.6}] [expr {$mirrorRowY(0) - 0.6}]
}

# cms
rect metal4 [expr {-$innerX - 1.0}] [expr {$cmsY - 0.4}] [expr {$innerX + 1.0}] [expr {$cmsY + 0.4}]
stack 31.0 $cmsLineY 1 4
rect metal4 30.7 $cmsLineY 31.3 $cmsY
foreach sign {-1 1} {
    stack [expr {$sign * 6.2}] [expr {$outputRowY + 4.8}] 1 4
    rect metal4 [expr {$sign * 6.2 - 0.3}] [expr {$outputRowY + 4.8}] [expr {$sign * 6.2 + 0.3}] $cmsY

    # start-up drains
    cutVia3 [expr {$sign * 13 - 0.75}] [expr {$sign * 13 + 0.75}] [expr {$mirrorRowY(3) + 2.0}] [expr {$mirrorRowY(3) + 3.2}]
    rect metal4 [expr {$sign * 13.75}] [expr {$mirrorRowY(3) + 2.0}] [expr {$sign * 7.1}] [expr {$mirrorRowY(3) + 3.2}]
    rect metal4 [expr {$sign * 7.1}] [expr {$outputRowY + 1.7}] [expr {$sign * 8.1}] [expr {$mirrorRowY(3) + 3.2}]
    stack [expr {$sign * 7.6}] [expr {$outputRowY + 2.0}] 2 4
}

# cmd
stack 5.0 [expr {$cmRowY - 1.25}] 2 4
rect metal4 -0.5 [expr {$cmRowY - 1.55}] 5.3 [expr {$cmRowY - 0.95}]
rect metal4 -0.5 [lindex $loadStackY 0] 0.5 [expr {$cmRowY - 0.95}]

# cmr
stack 3.0 [expr {$cmRowY - 3.75}] 2 4
rect metal4 2.7 [expr {$outputRowY - 3.3}] 3.3 [expr {$cmRowY - 3.75}]

# vcm
stack 20.0 $vcmLineY 1 4
stack 20.0 [expr {$cascodeGateY + 0.3}] 1 4
rect metal4 19.7 [expr {$cascodeGateY + 0.3}] 20.3 $vcmLineY

# ports and probed nets
pin bbp metal2 -60.8 $pairRowY(1) -59.8 [expr {$pairRowY(1) + 1.0}]
pin bbn metal2 59.8 $pairRowY(1) 60.8 [expr {$pairRowY(1) + 1.0}]
pin outp metal2 -60.5 [expr {$mirrorRowY(0) - 4.6}] -59.5 [expr {$mirrorRowY(0) - 0.6}]
pin outn metal2 59.5 [expr {$mirrorRowY(0) - 4.6}] 60.5 [expr {$mirrorRowY(0) - 0.6}]
pin vcm metal4 19.7 150.0 20.3 151.0
pin iota metal3 -0.5 195.0 0.5 196.0
pin vdd metal3 -20.0 $railY 20.0 [expr {$railY + 3.0}]
pin vss metal3 -20.0 0 20.0 3.0
pin cms metal4 -40.0 [expr {$cmsY - 0.4}] -39.0 [expr {$cmsY + 0.4}] 0
pin cmd metal4 -0.5 120.0 0.5 121.0 0
pin tail metal3 -6.75 180.0 -5.25 181.0 0
pin d1p metal3 -25.5 40.0 -24.5 41.0 0
pin d1n metal3 24.5 40.0 25.5 41.0 0

select top cell
writeall force
gds write $cell
quit -noprompt
