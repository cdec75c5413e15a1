set top popmix_ota
file delete -force $top.mag $top.gds

proc g {v} { expr {round($v * 200.0) / 200.0} }

proc r {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc place {cell x y name {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
    identify $name
}

# device rows
proc mos {model w l nf} {
    magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0
}

proc geom {x y nf l w kind} {
    set half [expr {ceil($w * 100.0 - 1e-6) / 200.0}]
    set offset [expr {$kind eq "p" ? 0.205 : 0.16}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    dict create x $x y $y nf $nf p [expr {$l + 0.29}] h $half o $offset pad $pad
}

proc row {cell x y nf l w kind name {orient ""}} {
    place $cell $x $y $name $orient
    geom $x $y $nf $l $w $kind
}

proc colx {row i} {
    dict with row { expr {$x + ($i - $nf / 2.0) * $p} }
}

proc gatex {row j} {
    dict with row { expr {$x + ($j - ($nf + 1) / 2.0) * $p} }
}

proc padtop {row} { dict with row { expr {$y + $h + $o} } }
proc padbot {row} { dict with row { expr {$y - $h - $o} } }

# gate pads of two-finger units, a side from the top pads and b side from the bottom
proc unit_gates {row units} {
    set yt [padtop $row]
    set yb [padbot $row]
    set hx [dict get $row pad]
    set u 0
    foreach side $units {
        set x1 [expr {[gatex $row [expr {2 + 2 * $u}]] - $hx}]
        set x2 [expr {[gatex $row [expr {3 + 2 * $u}]] + $hx}]
        if {$side eq "a"} {
            r metal1 $x1 $yt $x2 [expr {$yt + 0.6}]
        } else {
            r metal1 $x1 [expr {$yb - 0.6}] $x2 $yb
        }
        incr u
    }
}

# m2 strap with via1 on the listed columns
proc strap {row cols x1 x2 y1 y2} {
    set yc [dict get $row y]
    r metal2 $x1 [expr {$yc + $y1}] $x2 [expr {$yc + $y2}]
    foreach i $cols {
        set cx [colx $row $i]
        r metal1 [expr {$cx - 0.16}] [expr {$yc + $y1}] [expr {$cx + 0.16}] [expr {$yc + $y2}]
        r via1 [expr {$cx - 0.13}] [expr {$yc + $y1 + 0.06}] [expr {$cx + 0.13}] [expr {$yc + $y2 - 0.06}]
    }
}

proc range {from to {step 1}} {
    set out {}
    for {set i $from} {$i <= $to} {incr i $step} { lappend out $i }
    return $out
}

# vias inset in a crossing
proc cut {layer xa xb ya yb} {
    r $layer [expr {min($xa, $xb) + 0.1}] [expr {min($ya, $yb) + 0.1}] [expr {max($xa, $xb) - 0.1}] [expr {max($ya, $yb) - 0.1}]
}
proc v2 {x1 x2 y1 y2} { cut via2 $x1 $x2 $y1 $y2 }
proc v3 {x1 x2 y1 y2} { cut via3 $x1 $x2 $y1 $y2 }

# m3 trunk with via2 onto straps
proc trunk {x hw y1 y2 spans} {
    r metal3 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
    foreach {s1 s2} $spans { v2 [expr {$x - $hw}] [expr {$x + $hw}] $s1 $s2 }
}

# via stack from metal a to metal b
proc stack {x y a b} {
    set x [g $x]
    set y [g $y]
    set cut {0 0.13 0.14 0.16}
    for {set k $a} {$k <= $b} {incr k} {
        r metal$k [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set k $a} {$k < $b} {incr k} {
        set c [lindex $cut $k]
        r via$k [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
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
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    r $d $x1 $y1 $x2 $y2
    r $c [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r locali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {!$metal} { return }
    r viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    r metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc strip {kind y x} { tap $kind [expr {-$x}] [expr {$y - 0.3}] $x [expr {$y + 0.3}] 0 }

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    if {$port} { port make }
}

# generated devices
set pairdev [mos pfet_01v8_lvt 20 0.6 122]
set cascdev [mos pfet_01v8_lvt 20 0.35 80]
set mir84 [mos pfet_01v8 10 1 84]
set mir80 [mos pfet_01v8 10 1 80]
set cmsrc [mos pfet_01v8 10.125 1 32]
set cmpair [mos pfet_01v8_lvt 10 1 34]
set loaddev [mos nfet_01v8_lvt 4 2 24]
set diodev [mos nfet_01v8_lvt 4 2 16]
set outdev [mos nfet_01v8_lvt 10 0.25 24]
set startdev [mos nfet_01v8_lvt 8 0.5 2]
set rdegen [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 8.9 nx 15 guard 0]
set rtail [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 8.9 nx 2 guard 0]
set rdiode [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 4.67 guard 0]
set rsense [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 85.05 guard 0]
set rzero [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l 2 guard 0]
set ccol [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ny 6]
set cunit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]

load $top

# row centres, bottom to top
set yB7 12.3
set yL5 [expr {$yB7 + 11.0}]
set yL(4) [expr {$yL5 + 6.5}]
set yL(3) [expr {$yL(4) + 6.7}]
set yL(2) [expr {$yL(3) + 5.5}]
set yL(1) [expr {$yL(2) + 6.7}]
set yL(0) [expr {$yL(1) + 5.5}]
set yC [expr {$yL(0) + 16.0}]
for {set k 0} {$k < 4} {incr k} { set yP($k) [expr {$yC + 25.5 + 23.0 * $k}] }
set yM(3) [expr {$yP(3) + 17.5}]
set yM(2) [expr {$yM(3) + 11.5}]
set yM(1) [expr {$yM(2) + 12.7}]
set yM(0) [expr {$yM(1) + 11.5}]
set yB2 [expr {$yM(0) + 12.5}]
set yRail [expr {$yB2 + 9.0}]
set yCms [expr {$yB2 + 8.7}]
set xTap 57.3

set sides {-1 p 1 n}

# input pair
# two-finger units in a b b a order, a being xm6
set units {}
for {set u 0} {$u < 60} {incr u} { lappend units [expr {($u % 4 == 0 || $u % 4 == 3) ? "a" : "b"}] }
set tails [concat 0 [range 1 121 2] 122]
for {set k 0} {$k < 4} {incr k} {
    set pr [row $pairdev 0 $yP($k) 122 0.6 20 p xpair$k]
    set acols {}
    set bcols {}
    foreach side $units u [range 0 59] {
        lappend ${side}cols [expr {2 + 2 * $u}]
    }
    strap $pr $tails -54.6 54.6 3.2 9.6
    strap $pr $acols -54.6 54.6 -9.6 -3.8
    strap $pr $bcols -54.6 54.6 -3.2 2.6

    # xm6 gates from the top pads, xm7 from the bottom pads
    set yt [padtop $pr]
    set yb [padbot $pr]
    set hx [dict get $pr pad]
    unit_gates $pr $units
    r metal1 -56.8 [expr {$yt + 0.545}] [expr {[gatex $pr 121] + $hx}] [expr {$yt + 1.145}]
    r metal1 [expr {[gatex $pr 3] - $hx}] [expr {$yb - 1.145}] 56.8 [expr {$yb - 0.545}]
    foreach s {-1 1} {
        set ym [expr {$s < 0 ? $yt + 0.845 : $yb - 0.845}]
        r metal1 [expr {$s * 56.8}] [expr {$ym - 0.3}] [expr {$s * 56.1}] [expr {$ym + 0.3}]
        r via1 [expr {$s * 56.58}] [expr {$ym - 0.13}] [expr {$s * 56.32}] [expr {$ym + 0.13}]
        r metal2 [expr {$s * 56.1}] [expr {$ym - 0.3}] [expr {$s * 60.8}] [expr {$ym + 0.3}]
    }

    # end dummies wholly on the tail, which signoff drops
    foreach j {1 122} i {0 122} {
        set cx [colx $pr $i]
        set gx [gatex $pr $j]
        r metal1 [expr {$cx - 0.115}] [expr {$yt - 0.3}] [expr {$cx + 0.115}] [expr {$yt + 0.23}]
        r metal1 [expr {min($cx - 0.115, $gx - $hx)}] $yt [expr {max($cx + 0.115, $gx + $hx)}] [expr {$yt + 0.23}]
    }
}
foreach s {-1 1} {
    r metal2 [expr {$s * 59.8}] [expr {$yP(0) - 12.0}] [expr {$s * 60.8}] [expr {$yP(3) + 12.0}]
}

# cascodes, each in a well tied to its source
foreach {s half} $sides {
    set cr [row $cascdev [expr {$s * 28.5}] $yC 80 0.35 20 p xcasc$half]
    strap $cr [range 0 80 2] [expr {$s * 55.5}] [expr {$s * 1.5}] 2.0 9.6
    strap $cr [range 1 79 2] [expr {$s * 62.7}] [expr {$s * 3.3}] -9.6 -2.0
    foreach x1 [list [expr {$s * 55.5}] [expr {$s * 2.1}]] {
        tap n $x1 [expr {$yC - 11.5}] [expr {$x1 - $s * 0.6}] [expr {$yC + 11.5}] 0
        tap n $x1 [expr {$yC - 9.5}] [expr {$x1 - $s * 0.6}] [expr {$yC + 9.5}]
        set xm [expr {$x1 - $s * 0.3}]
        r via1 [expr {$xm - 0.13}] [expr {$yC + 2.1}] [expr {$xm + 0.13}] [expr {$yC + 9.2}]
    }
    foreach y [list [expr {$yC + 11.2}] [expr {$yC - 11.2}]] {
        tap n [expr {$s * 55.5}] [expr {$y - 0.3}] [expr {$s * 1.5}] [expr {$y + 0.3}] 0
    }
    r nwell [expr {$s * 55.68}] [expr {$yC - 11.7}] [expr {$s * 1.32}] [expr {$yC + 11.7}]
}
set cr [geom 28.5 $yC 80 0.35 20 p]
set ycasc [padtop $cr]
r metal1 [expr {-[gatex $cr 80] - 0.155}] $ycasc [expr {[gatex $cr 80] + 0.155}] [expr {$ycasc + 0.6}]
r metal1 [expr {-[gatex $cr 80] - 0.155}] [expr {[padbot $cr] - 0.6}] [expr {[gatex $cr 80] + 0.155}] [padbot $cr]

# mirrors
set m0 [row $mir84 0 $yM(0) 84 1 10 p xmir0]
strap $m0 [range 0 84 2] -57.9 57.9 0.6 4.6
strap $m0 [range 1 39 2] -63.5 -3.52 -4.6 -0.6
strap $m0 {41 43} -1.64 1.64 -4.6 -0.6
strap $m0 [range 45 83 2] 3.52 63.5 -4.6 -0.6
for {set k 1} {$k < 4} {incr k} {
    set mk [row $mir80 0 $yM($k) 80 1 10 p xmir$k]
    strap $mk [range 0 80 2] -57.9 57.9 0.6 4.6
    strap $mk [range 1 79 2] -51.9 51.9 -4.6 -0.6
}
for {set k 0} {$k < 3} {incr k} {
    r metal1 -54.7 [expr {$yM([expr {$k + 1}]) + 5.205}] 54.7 [expr {$yM($k) - 5.205}]
}

# common-mode amplifier
set b5 [row $cmsrc -31.0 $yB2 32 1 10.125 p xcmsrc]
strap $b5 [range 0 32 2] -57.9 -10.0 2.8 4.7
strap $b5 [range 1 31 2] -51.9 -10.0 0.3 2.2
r metal1 -51.8 [expr {$yM(0) + 5.205}] 0.6 [padbot $b5]

set b12 [row $cmpair 31.0 $yB2 34 1 10 p xcmpair]
set units12 {}
for {set u 0} {$u < 16} {incr u} { lappend units12 [expr {($u % 4 == 0 || $u % 4 == 3) ? "a" : "b"}] }
set acols {}
set bcols {}
foreach side $units12 u [range 0 15] { lappend ${side}cols [expr {2 + 2 * $u}] }
strap $b12 [concat 0 [range 1 33 2] 34] -10.0 53.3 0.3 2.2
strap $b12 $acols 4.7 53.3 -2.2 -0.3
strap $b12 $bcols 2.7 53.3 -4.7 -2.8
set yt [padtop $b12]
set yb [padbot $b12]
set hx [dict get $b12 pad]
unit_gates $b12 $units12
r metal1 [expr {[gatex $b12 2] - $hx}] [expr {$yt + 0.545}] [expr {[gatex $b12 33] + $hx}] [expr {$yt + 1.145}]
r metal1 [expr {[gatex $b12 2] - $hx}] [expr {$yb - 1.145}] [expr {[gatex $b12 33] + $hx}] [expr {$yb - 0.545}]
foreach j {1 34} i {0 34} {
    set cx [colx $b12 $i]
    set gx [gatex $b12 $j]
    r metal1 [expr {$cx - 0.115}] [expr {$yt - 0.3}] [expr {$cx + 0.115}] [expr {$yt + 0.23}]
    r metal1 [expr {min($cx - 0.115, $gx - $hx)}] $yt [expr {max($cx + 0.115, $gx + $hx)}] [expr {$yt + 0.23}]
}
set ycmsline [expr {$yt + 0.845}]
set yvcmline [expr {$yb - 0.845}]

# supply well and rail
r nwell -58.1 [expr {$yP(0) - 12.0}] 58.1 [expr {$yB2 + 6.8}]
strip n [expr {$yB2 + 6.2}] 57.9
strip n [expr {($yM(0) + 5.0 + $yB2 - 5.065) / 2.0}] 57.9
strip n [expr {($yM(2) + $yM(1)) / 2.0}] 57.9
strip n [expr {$yP(3) + 11.25}] 57.9
for {set k 0} {$k < 3} {incr k} { strip n [expr {$yP($k) + 11.5}] 57.9 }
strip n [expr {$yP(0) - 11.5}] 57.9
set vddstraps {}
for {set k 0} {$k < 4} {incr k} { lappend vddstraps [expr {$yM($k) + 0.6}] [expr {$yM($k) + 4.6}] }
foreach s {-1 1} {
    set xm [expr {$s * ($xTap + 0.3)}]
    tap n [expr {$s * $xTap}] [expr {$yP(0) - 11.8}] [expr {$s * ($xTap + 0.6)}] [expr {$yB2 + 6.5}]
    set spans $vddstraps
    if {$s < 0} { lappend spans [expr {$yB2 + 2.8}] [expr {$yB2 + 4.7}] }
    foreach {y1 y2} $spans {
        r via1 [expr {$xm - 0.13}] [expr {$y1 + 0.06}] [expr {$xm + 0.13}] [expr {$y2 - 0.06}]
    }
}
r metal3 -58.0 $yRail 58.0 [expr {$yRail + 3.0}]

# vdd trunks
foreach x {-41 -27 -13 13 27 41} {
    set spans {}
    if {$x < 0} { lappend spans [expr {$yB2 + 2.8}] [expr {$yB2 + 4.7}] }
    for {set k 0} {$k < 4} {incr k} { lappend spans [expr {$yM($k) + 0.6}] [expr {$yM($k) + 4.6}] }
    trunk $x 0.75 [expr {$yM(3) + 0.6}] [expr {$yRail + 3.0}] $spans
}

# tail trunks
foreach x {-48 -34 -20 -6 6 20 34 48} {
    set spans {}
    for {set k 1} {$k < 4} {incr k} { lappend spans [expr {$yM($k) - 4.6}] [expr {$yM($k) - 0.6}] }
    for {set k 0} {$k < 4} {incr k} { lappend spans [expr {$yP($k) + 3.2}] [expr {$yP($k) + 9.6}] }
    trunk $x 0.75 [expr {$yP(0) + 3.2}] [expr {$yM(1) - 0.6}] $spans
}

# pair drains to the cascodes
foreach {s half} $sides {
    foreach x {13 27 41} {
        set spans [list [expr {$yC + 2.0}] [expr {$yC + 9.6}]]
        for {set k 0} {$k < 4} {incr k} {
            if {$s < 0} {
                lappend spans [expr {$yP($k) - 9.6}] [expr {$yP($k) - 3.8}]
            } else {
                lappend spans [expr {$yP($k) - 3.2}] [expr {$yP($k) + 2.6}]
            }
        }
        set ytop [expr {$s < 0 ? $yP(3) - 3.8 : $yP(3) + 2.6}]
        trunk [expr {$s * $x}] 0.75 [expr {$yC + 2.0}] $ytop $spans
    }
}

# iota
set yplates {}
for {set k 0} {$k < 3} {incr k} { lappend yplates [expr {($yM([expr {$k + 1}]) + 5.205 + $yM($k) - 5.205) / 2.0}] }
set yb5plate [expr {($yM(0) + 5.205 + [padbot $b5]) / 2.0}]
r metal3 -0.5 [lindex $yplates end] 0.5 $yb5plate
v2 -0.5 0.5 [expr {$yM(0) - 4.6}] [expr {$yM(0) - 0.6}]
foreach y [concat $yplates $yb5plate] { stack 0 $y 1 3 }

# loads and diodes
foreach {s half} $sides {
    for {set k 0} {$k < 5} {incr k} {
        set lr [row $loaddev [expr {$s * 29.0}] $yL($k) 24 2 4 n xload$half$k]
        strap $lr [range 0 24 2] [expr {$s * 56.8}] [expr {$s * 1.2}] -1.85 -0.25
        strap $lr [range 1 23 2] [expr {$s * 56.8}] [expr {$s * 1.2}] 0.25 1.85
    }
    set dr [row $diodev [expr {$s * 29.0}] $yL5 16 2 4 n xdiode$half]
    strap $dr [range 0 16 2] [expr {$s * 47.6}] [expr {$s * 9.9}] -1.85 -0.25
    strap $dr [range 1 15 2] [expr {$s * 47.6}] [expr {$s * 2.5}] 0.25 1.85
}
for {set k 0} {$k < 4} {incr k} {
    r metal1 -56.6 [expr {$yL([expr {$k + 1}]) + 2.16}] 56.6 [expr {$yL($k) - 2.16}]
}
r metal1 -56.6 [expr {$yL5 + 2.16}] -1.4 [expr {$yL(4) - 2.16}]
set dr [geom 29.0 $yL5 16 2 4 n]
r metal1 2.45 [expr {$yL5 + 2.16}] [expr {[gatex $dr 16] + 0.98}] [expr {$yL5 + 3.05}]

# output, start-up and resistors
foreach {s half} $sides {
    set or [row $outdev [expr {$s * 49.875}] $yB7 24 0.25 10 n xout$half]
    strap $or [range 0 24 2] [expr {$s * 56.5}] [expr {$s * 43.2}] -4.6 -1.0
    strap $or [range 1 23 2] [expr {$s * 63.5}] [expr {$s * 43.2}] 1.0 4.6
    foreach j [range 1 24] {
        set gx [gatex $or $j]
        if {$j % 2 == 0} {
            r metal1 [expr {$gx - 0.145}] [padtop $or] [expr {$gx + 0.145}] [expr {[padtop $or] + 0.6}]
        } else {
            r metal1 [expr {$gx - 0.145}] [expr {[padbot $or] - 0.6}] [expr {$gx + 0.145}] [padbot $or]
        }
    }
    r metal1 [expr {[gatex $or 2] - 0.145}] [expr {[padtop $or] + 0.3}] [expr {[gatex $or 24] + 0.145}] [expr {[padtop $or] + 0.9}]
    r metal1 [expr {[gatex $or 1] - 0.145}] [expr {[padbot $or] - 0.9}] [expr {[gatex $or 23] + 0.145}] [expr {[padbot $or] - 0.3}]

    set sr [row $startdev [expr {$s * 6.2}] $yB7 2 0.5 8 n xstart$half]
    strap $sr {0 2} [expr {$s * 7.9}] [expr {$s * 5.1}] 0.5 3.5
    strap $sr {1} [expr {$s * 7.3}] [expr {$s * 4.4}] -3.5 -0.5
    r metal1 [expr {$s * 6.2 - 0.625}] [padtop $sr] [expr {$s * 6.2 + 0.625}] [expr {[padtop $sr] + 0.91}]

    place $rdegen [expr {$s * 27.665}] $yB7 xdegen$half
    place $rtail [expr {$s * 10.55}] $yB7 xrtail$half
    place $rdiode [expr {$s * 3.0}] $yB7 xrdiode$half
}

# substrate taps and vss rail
r metal3 -58.0 0 58.0 3.0
r metal2 -58.0 0.3 58.0 5.6
v2 -58.0 58.0 0.3 3.0
tap p -57.9 3.6 57.9 4.6
r via1 -57.5 3.78 57.5 4.42
foreach s {-1 1} {
    tap p [expr {$s * $xTap}] 3.6 [expr {$s * ($xTap + 0.6)}] [expr {$yL(0) + 3.6}]
}
strip p [expr {$yL(0) + 3.3}] 57.9
strip p [expr {($yL(1) + $yL(2)) / 2.0}] 57.9
strip p [expr {($yL(3) + $yL(4)) / 2.0}] 57.9
strip p [expr {($yL(4) + $yL5) / 2.0}] 57.9

# lower routing
foreach {s half} $sides {
    set xr [expr {$s * 27.665}]
    r metal2 [expr {$xr - 14.0}] [expr {$yB7 + 4.45}] [expr {$xr + 14.0}] [expr {$yB7 + 6.45}]
    r metal2 [expr {$s * 8.85}] [expr {$yB7 + 4.45}] [expr {$s * 12.25}] [expr {$yB7 + 6.45}]
    r metal2 [expr {$xr + 14.0 * $s}] 5.6 [expr {$s * 8.85}] [expr {$yB7 - 4.45}]
    set ends {}
    for {set k 0} {$k < 15} {incr k} { lappend ends [expr {$xr + ($k - 7) * 1.89}] }
    lappend ends [expr {$s * 10.55 - 0.945}] [expr {$s * 10.55 + 0.945}]
    foreach ux $ends {
        foreach y1 {4.55 -6.35} {
            r via1 [expr {$ux - 0.5}] [expr {$yB7 + $y1}] [expr {$ux + 0.5}] [expr {$yB7 + $y1 + 1.8}]
        }
    }

    # first-stage output
    set spans [list [expr {$yC - 9.6}] [expr {$yC - 2.0}]]
    for {set k 0} {$k < 5} {incr k} { lappend spans [expr {$yL($k) + 0.25}] [expr {$yL($k) + 1.85}] }
    trunk [expr {$s * 49.875}] 0.5 [expr {[padbot [geom 0 $yB7 24 0.25 10 n]] - 0.9}] [expr {$yC - 2.0}] $spans
    trunk [expr {$s * 25.0}] 0.5 [expr {$yL(4) + 0.25}] [expr {$yC - 2.0}] $spans
    trunk [expr {$s * 4.7}] 0.3 [expr {$yB7 - 3.5}] [expr {$yC - 2.0}] [concat $spans [list [expr {$yB7 - 3.5}] [expr {$yB7 - 0.5}]]]
    set or [geom [expr {$s * 49.875}] $yB7 24 0.25 10 n]
    stack [expr {$s * 49.875}] [expr {[padtop $or] + 0.6}] 1 3
    stack [expr {$s * 49.875}] [expr {[padbot $or] - 0.6}] 1 3

    # degeneration
    set spans [list [expr {$yB7 + 4.45}] [expr {$yB7 + 6.45}]]
    for {set k 0} {$k < 5} {incr k} { lappend spans [expr {$yL($k) - 1.85}] [expr {$yL($k) - 0.25}] }
    foreach x {38 30 20} { trunk [expr {$s * $x}] 0.5 [expr {$yB7 + 4.45}] [expr {$yL(0) - 0.25}] $spans }

    # diode source and drain
    trunk [expr {$s * 10.55}] 0.4 [expr {$yB7 + 4.45}] [expr {$yL5 - 0.25}] \
        [list [expr {$yB7 + 4.45}] [expr {$yB7 + 6.45}] [expr {$yL5 - 1.85}] [expr {$yL5 - 0.25}]]
    trunk [expr {$s * 3.0}] 0.4 [expr {$yB7 + 3.0}] [expr {$yL5 + 1.85}] [list [expr {$yL5 + 0.25}] [expr {$yL5 + 1.85}]]
    stack [expr {$s * 3.0}] [expr {$yB7 + 3.3}] 1 3

    # output sources
    foreach x {55.3 53.5 46.3 44.5} {
        trunk [expr {$s * $x}] 0.4 0 [expr {$yB7 - 1.0}] [list 0.3 5.6 [expr {$yB7 - 4.6}] [expr {$yB7 - 1.0}]]
    }
    v2 [expr {$s * 62.9}] [expr {$s * 63.5}] [expr {$yB7 + 1.0}] [expr {$yB7 + 4.6}]
}

# load gates
set yplatesL {}
for {set k 0} {$k < 4} {incr k} { lappend yplatesL [expr {($yL([expr {$k + 1}]) + 2.16 + $yL($k) - 2.16) / 2.0}] }
r metal3 -0.5 [expr {$yB7 - 3.8}] 0.5 [lindex $yplatesL 0]
foreach y $yplatesL { stack 0 $y 1 3 }
stack 0 [lindex $yplatesL 0] 3 4
stack -3.0 [expr {$yB7 - 3.3}] 1 2
r metal2 -3.3 [expr {$yB7 - 3.8}] 0.5 [expr {$yB7 - 2.8}]
v2 -0.5 0.5 [expr {$yB7 - 3.8}] [expr {$yB7 - 2.8}]

# reference diode gate
stack 3.0 [expr {$yL5 + 2.75}] 1 4
stack 3.0 [expr {$yB7 - 3.3}] 1 4

# compensation and sense capacitors
# one array a side on a shared bottom plate, the output. the left array is mirrored so that the
# bottom-plate strips face outwards and the top plates can be reached from the inner edge.
set xin 79.43
set pitch 33.06
set ycol 104.2
set yunit [expr {$ycol + 110.6}]
set ybottom [expr {$ycol - 94.2}]
foreach {s half} $sides {
    set orient [expr {$s < 0 ? "h" : ""}]
    for {set k 0} {$k < 3} {incr k} {
        set xc [expr {$s * ($xin + $k * $pitch)}]
        place $ccol $xc $ycol xcomp$half$k $orient
        set stub($k) [expr {$xc - $s * 0.73}]
        r metal4 [expr {$stub($k) - 0.26}] [expr {$ybottom - 2.2}] [expr {$stub($k) + 0.26}] [expr {$ybottom - 0.5}]
    }
    r metal4 [expr {min($stub(0), $stub(2)) - 0.26}] [expr {$ybottom - 2.2}] \
        [expr {max($stub(0), $stub(2)) + 0.26}] [expr {$ybottom - 1.4}]
    place $cunit [expr {$s * $xin}] $yunit xsense$half $orient
    r metal3 [expr {$s * ($xin + 2 * $pitch + 15.93)}] $ybottom [expr {$s * 62.9}] [expr {$ycol + 94.2}]
    r metal3 [expr {$s * ($xin + 15.93)}] [expr {$ycol + 94.2}] [expr {$s * 62.9}] [expr {$yunit + 15.2}]
    r metal4 [expr {$s * $xin - 1.0}] [expr {$yunit + 14.5}] [expr {$s * $xin + 1.0}] [expr {$yCms + 0.4}]

    # nulling resistor
    place $rzero [expr {$s * 61.2}] [expr {$yC - 8.0}] xrzero$half
    r via1 [expr {$s * 61.2 - 1.1}] [expr {$yC - 6.9}] [expr {$s * 61.2 + 1.1}] [expr {$yC - 5.1}]
    stack [expr {$s * 61.2}] [expr {$yC - 10.3}] 1 4
    r metal4 [expr {$s * 60.9}] [expr {$yC - 10.8}] [expr {$s * 66.0}] [expr {$yC - 9.8}]

    # sense resistor
    set ysense [expr {$yCms - 43.52}]
    place $rsense [expr {$s * 61.9}] $ysense xrsense$half
    stack [expr {$s * 61.9}] $yCms 1 4
    set yb [expr {$ysense - 43.52}]
    stack [expr {$s * 61.9}] $yb 1 2
    r metal2 [expr {$s * 61.6}] [expr {$yb - 0.5}] [expr {$s * 63.5}] [expr {$yb + 0.5}]
    v2 [expr {$s * 62.9}] [expr {$s * 63.5}] [expr {$yb - 0.5}] [expr {$yb + 0.5}]
    v2 [expr {$s * 62.9}] [expr {$s * 63.5}] [expr {$yM(0) - 4.6}] [expr {$yM(0) - 0.6}]
}

# cms
r metal4 [expr {-$xin - 1.0}] [expr {$yCms - 0.4}] [expr {$xin + 1.0}] [expr {$yCms + 0.4}]
stack 31.0 $ycmsline 1 4
r metal4 30.7 $ycmsline 31.3 $yCms
foreach s {-1 1} {
    stack [expr {$s * 6.2}] [expr {$yB7 + 4.8}] 1 4
    r metal4 [expr {$s * 6.2 - 0.3}] [expr {$yB7 + 4.8}] [expr {$s * 6.2 + 0.3}] $yCms

    # start-up drains
    v3 [expr {$s * 13 - 0.75}] [expr {$s * 13 + 0.75}] [expr {$yM(3) + 2.0}] [expr {$yM(3) + 3.2}]
    r metal4 [expr {$s * 13.75}] [expr {$yM(3) + 2.0}] [expr {$s * 7.1}] [expr {$yM(3) + 3.2}]
    r metal4 [expr {$s * 7.1}] [expr {$yB7 + 1.7}] [expr {$s * 8.1}] [expr {$yM(3) + 3.2}]
    stack [expr {$s * 7.6}] [expr {$yB7 + 2.0}] 2 4
}

# cmd
stack 5.0 [expr {$yB2 - 1.25}] 2 4
r metal4 -0.5 [expr {$yB2 - 1.55}] 5.3 [expr {$yB2 - 0.95}]
r metal4 -0.5 [lindex $yplatesL 0] 0.5 [expr {$yB2 - 0.95}]

# cmr
stack 3.0 [expr {$yB2 - 3.75}] 2 4
r metal4 2.7 [expr {$yB7 - 3.3}] 3.3 [expr {$yB2 - 3.75}]

# vcm
stack 20.0 $yvcmline 1 4
stack 20.0 [expr {$ycasc + 0.3}] 1 4
r metal4 19.7 [expr {$ycasc + 0.3}] 20.3 $yvcmline

# ports and probed nets
pin bbp metal2 -60.8 $yP(1) -59.8 [expr {$yP(1) + 1.0}]
pin bbn metal2 59.8 $yP(1) 60.8 [expr {$yP(1) + 1.0}]
pin outp metal2 -60.5 [expr {$yM(0) - 4.6}] -59.5 [expr {$yM(0) - 0.6}]
pin outn metal2 59.5 [expr {$yM(0) - 4.6}] 60.5 [expr {$yM(0) - 0.6}]
pin vcm metal4 19.7 150.0 20.3 151.0
pin iota metal3 -0.5 195.0 0.5 196.0
pin vdd metal3 -20.0 $yRail 20.0 [expr {$yRail + 3.0}]
pin vss metal3 -20.0 0 20.0 3.0
pin cms metal4 -40.0 [expr {$yCms - 0.4}] -39.0 [expr {$yCms + 0.4}] 0
pin cmd metal4 -0.5 120.0 0.5 121.0 0
pin tail metal3 -6.75 180.0 -5.25 181.0 0
pin d1p metal3 -25.5 40.0 -24.5 41.0 0
pin d1n metal3 24.5 40.0 25.5 41.0 0

select top cell
writeall force
gds write $top
quit -noprompt
