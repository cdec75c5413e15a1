#!/usr/bin/env tclsh

set usage "usage: tclsh tools/merge.tcl FLAT.spice"
set junctions {ad as pd ps}
set fet_model {(?i)^sky130_fd_pr__(special_)?[np]fet_}
set resistor_model {(?i)^sky130_fd_pr__res_}
set capacitor_model {(?i)^sky130_fd_pr__cap_mim_}

# Magic extracts metal4 over metal3 across a mim unit, because its plane order puts capm outside
# them, although the capm plate shields the two. The kit's Magic tech file gives 84.03 aF/um2 of
# overlap and 70.52 aF/um along an edge, and the top plate's metal4 sits 0.195 um inside capm.
set plate_overlap 84.03e-3
set plate_edge 70.52e-3
set plate_inset 0.195

proc fail {message} {
    puts stderr "merge: $message"
    exit 1
}

# running sums of two quantities under a key of a dictionary
proc add_pair {name key first second} {
    upvar 1 $name sums
    lassign [expr {[dict exists $sums $key] ? [dict get $sums $key] : {0.0 0.0}}] first_sum second_sum
    dict set sums $key [list [expr {$first_sum + $first}] [expr {$second_sum + $second}]]
}

proc number {text what} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?$} $text -> mantissa suffix]} {
        fail "$what: '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc excerpt {line} {
    set line [string trim $line]
    return [expr {[string length $line] > 60 ? "[string range $line 0 56]..." : $line}]
}

# words before the first key=value are nodes and a model; the rest are parameters
proc split_element {line where} {
    regsub {\s\$.*$} $line "" line
    regsub -all {\s*=\s*} [string trim $line] = line
    set nodes {}
    set values {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            if {$key eq "" || $value eq "" || [llength [split $word =]] != 2} {
                fail "$where: can't read the parameter '$word' in '[excerpt $line]'"
            }
            set key [string tolower $key]
            if {[dict exists $values $key]} {
                fail "$where: $key given twice in '[excerpt $line]'"
            }
            dict set values $key [list $value [number $value "$where: $key"]]
        } elseif {[dict size $values] > 0} {
            fail "$where: '$word' follows the parameters in '[excerpt $line]'"
        } else {
            lappend nodes $word
        }
    }
    return [list [lrange $nodes 1 end] $values]
}

proc format_value {value} {
    return [format %.6g $value]
}

# read
if {[llength $argv] != 1} {
    fail $usage
}
set path [lindex $argv 0]
if {[catch {open $path} channel]} {
    fail "can't read $path"
}
if {[catch {read $channel} text]} {
    close $channel
    fail "can't read $path"
}
close $channel

# join continuation lines, keeping the text of each card for passing through
set cards {}
set line_count 0
foreach line [split $text \n] {
    incr line_count
    if {[regexp {^\s*\+} $line] && [llength $cards] > 0} {
        lassign [lindex $cards end] first joined original
        lset cards end [list $first "$joined [string range [string trimleft $line] 1 end]" "$original\n$line"]
    } else {
        lappend cards [list $line_count $line $line]
    }
}
if {[lindex $cards end 2] eq ""} {
    set cards [lrange $cards 0 end-1]
}

# group parallel fingers, resistor segments and mim units inside each subcircuit
set output {}
set groups [dict create]
set diffusion [dict create]
set shorted [dict create]
set shielded [dict create]
set open {}
set seen_subcircuit 0
foreach card $cards {
    lassign $card line_number line original
    set where "$path line $line_number"
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]

    if {$first eq "" || [string index $first 0] eq "*"} {
        lappend output [list text $original]
        continue
    }
    if {[string index $first 0] eq "."} {
        if {$first eq ".subckt"} {
            if {[llength $words] < 2} {
                fail "$where: .subckt without a name"
            }
            lappend open [lindex $words 1]
            set seen_subcircuit 1
        } elseif {$first eq ".ends"} {
            if {[llength $open] == 0} {
                fail "$where: .ends without .subckt"
            }
            set open [lrange $open 0 end-1]
        }
        lappend output [list text $original]
        continue
    }

    set letter [string index $first 0]
    if {$letter ni {x m r c d l}} {
        fail "$where: unknown device line '[excerpt $line]'"
    }
    lassign [split_element $line $where] nodes values
    if {[llength $nodes] < 3} {
        fail "$where: too few nodes in '[excerpt $line]'"
    }
    set model [lindex $nodes end]
    set kind text
    if {$letter eq "m" || ($letter eq "x" && [regexp $fet_model $model])} {
        set kind fet
    } elseif {$letter eq "x" && [regexp $resistor_model $model]} {
        set kind resistor
    } elseif {$letter eq "x" && [regexp $capacitor_model $model]} {
        set kind capacitor
    }
    if {$kind eq "text"} {
        if {$letter in {r c} && [dict size $values] == 0} {
            set value [number [lindex $nodes 2] "$where: value"]
            if {$letter eq "c" && [llength $nodes] == 3} {
                lappend output [list coupling [list [list $open {*}[lsort [lrange $nodes 0 1]]] $value $words $original]]
                continue
            }
        }
        lappend output [list text $original]
        continue
    }
    set count 1
    if {[dict exists $values m]} {
        set count [lindex [dict get $values m] 1]
    }
    if {[dict exists $values mult] && [lindex [dict get $values mult] 1] != $count} {
        fail "$where: m and mult differ in '[excerpt $line]'"
    }
    if {$count != round($count) || $count < 1} {
        fail "$where: m is no whole number in '[excerpt $line]'"
    }
    set count [expr {int(round($count))}]
    set terminals [lrange $nodes 0 end-1]
    set shape {}
    foreach key [lsort [dict keys $values]] {
        if {$key ni [list {*}$junctions m mult]} {
            lappend shape $key [format_value [lindex [dict get $values $key] 1]]
        }
    }

    # kit resistor segments and mim units in parallel. The ends of a resistor are taken in sorted
    # order, like drain and source, but a mim keeps its top plate first.
    if {$kind ne "fet"} {
        set need [expr {$kind eq "resistor" ? 3 : 2}]
        if {[llength $terminals] != $need} {
            fail "$where: a $kind line needs $need terminals, not [llength $terminals], in '[excerpt $line]'"
        }
        if {![dict exists $values l]} {
            fail "$where: no l in '[excerpt $line]'"
        }
        if {$kind eq "capacitor"} {
            if {![dict exists $values w]} {
                fail "$where: no w in '[excerpt $line]'"
            }
            set width [expr {[lindex [dict get $values w] 1] - 2 * $plate_inset}]
            set length [expr {[lindex [dict get $values l] 1] - 2 * $plate_inset}]
            if {$width <= 0 || $length <= 0} {
                fail "$where: a mim unit too small for its top plate in '[excerpt $line]'"
            }
            set overlap [expr {$count * $plate_overlap * $width * $length}]
            set edge [expr {$count * $plate_edge * 2 * ($width + $length)}]
            add_pair shielded [list $open {*}[lsort $terminals]] $overlap $edge
        }
        set ends [expr {$kind eq "resistor" ? [lsort [lrange $terminals 0 1]] : $terminals}]
        set key [list $open $letter [string tolower $model] $ends [lrange $terminals 2 end] $shape]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [lindex $words 0] model $model terminals $terminals \
                values $values count 0 lines 0 original $original]
            lappend output [list group $key]
        }
        dict set groups $key count [expr {[dict get $groups $key count] + $count}]
        dict set groups $key lines [expr {[dict get $groups $key lines] + 1}]
        continue
    }

    # a fet
    if {[llength $terminals] != 4} {
        fail "$where: a MOS line needs four terminals, not [llength $terminals], in '[excerpt $line]'"
    }
    foreach key [list w l {*}$junctions] {
        if {![dict exists $values $key]} {
            fail "$where: no $key in '[excerpt $line]'"
        }
    }
    lassign $terminals drain gate source body

    # drain and source are interchangeable, so the pair is keyed in sorted order. Dummies form
    # a group of their own and stay, because their junctions load the net they sit on.
    set key [list $open $letter [string tolower $model] [lsort [list $drain $source]] $gate $body $shape]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name [lindex $words 0] model $model terminals $terminals \
            values $values count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        lappend output [list group $key]
    }
    set group [dict get $groups $key]
    set flipped [expr {$drain ne [lindex [dict get $group terminals] 0]}]
    foreach {own other} {ad as as ad pd ps ps pd} {
        set taken [expr {$flipped ? $other : $own}]
        dict set group $own [expr {[dict get $group $own] + $count * [lindex [dict get $values $taken] 1]}]
    }
    dict incr group count $count
    dict set groups $key $group

    # diffusion on each node, and the terminals of fets with drain and source on one net
    foreach {node area perimeter side} [list $drain ad pd ad $source as ps as] {
        set share [list [expr {$count * [lindex [dict get $values $area] 1]}] \
            [expr {$count * [lindex [dict get $values $perimeter] 1]}]]
        set place [list $open $node]
        add_pair diffusion $place {*}$share
        if {$drain eq $source} {
            if {$flipped} {
                set side [expr {$side eq "ad" ? "as" : "ad"}]
            }
            dict lappend shorted $place [list $key $side {*}$share]
        }
    }
}
if {[llength $open] > 0} {
    fail "$path: .subckt [lindex $open end] has no .ends"
}
if {!$seen_subcircuit} {
    fail "$path: no .subckt"
}

# Magic gives every finger its own share of a node's diffusion, except on a fet whose drain and
# source are one net. There one terminal has no share, and ext2spice writes the whole node on it
# (the drawn total) or zero if the node has been written already. A terminal at least as large as
# the rest of its node is that total, so it keeps only what the shares leave.
dict for {place terminals} $shorted {
    lassign [dict get $diffusion $place] area_sum perimeter_sum
    set largest [lindex [lsort -real -decreasing -index 2 $terminals] 0]
    lassign $largest key side area perimeter
    if {$area <= 0.0 || $area < ($area_sum - $area) * (1.0 - 1e-9)} {
        continue
    }
    set perimeter_side [string map {a p} $side]
    set kept_area [expr {max(0.0, 2.0 * $area - $area_sum)}]
    set kept_perimeter [expr {max(0.0, 2.0 * $perimeter - $perimeter_sum)}]
    set group [dict get $groups $key]
    dict set group $side [expr {[dict get $group $side] - $area + $kept_area}]
    dict set group $perimeter_side [expr {[dict get $group $perimeter_side] - $perimeter + $kept_perimeter}]
    dict set groups $key $group
}

# metal4 over metal3 comes off the coupling between each pair of mim plates. Magic counts at least
# the overlap, and the edge part depends on the metal3 around the unit, so the remainder is held
# at zero.
set couplings [dict create]
foreach item $output {
    lassign $item kind content
    if {$kind eq "coupling"} {
        dict lappend couplings [lindex $content 0] [lindex $content 1]
    }
}
set corrected [dict create]
dict for {pair shares} $shielded {
    lassign $pair subcircuit top bottom
    lassign $shares overlap edge
    set found [expr {[dict exists $couplings $pair] ? [dict get $couplings $pair] : {}}]
    if {[llength $found] == 0} {
        fail "$path: no coupling between $top and $bottom in $subcircuit to take the mim plates' metal4 over metal3 from"
    }
    if {[llength $found] > 1} {
        fail "$path: [llength $found] couplings between $top and $bottom in $subcircuit"
    }
    set value [expr {[lindex $found 0] * 1e15}]
    if {$value < $overlap * (1.0 - 1e-6)} {
        fail "$path: the coupling between $top and $bottom in $subcircuit is [format_value $value] fF, less than the [format_value $overlap] fF of metal4 over metal3 across their mim units"
    }
    dict set corrected $pair [expr {max(0.0, $value - $overlap - $edge)}]
}

# one line a group. mult must equal m, because the kit divides the mismatch draw by
# sqrt(mult). Each finger gets the group's total over the count.
set lines {}
foreach item $output {
    lassign $item kind content
    if {$kind eq "text"} {
        lappend lines $content
        continue
    }
    if {$kind eq "coupling"} {
        lassign $content pair value words original
        if {[dict exists $corrected $pair]} {
            lappend lines [join [list {*}[lrange $words 0 2] [format_value [dict get $corrected $pair]]f {*}[lrange $words 4 end]]]
        } else {
            lappend lines $original
        }
        continue
    }
    set group [dict get $groups $content]
    set count [dict get $group count]
    if {[dict exists $group original] && [dict get $group lines] == 1} {
        lappend lines [dict get $group original]
        continue
    }
    set line [list [dict get $group name] {*}[dict get $group terminals] [dict get $group model]]
    dict for {key value} [dict get $group values] {
        if {$key in $junctions && [dict exists $group $key]} {
            lappend line $key=[format_value [expr {[dict get $group $key] / $count}]]
        } elseif {$key ni {m mult}} {
            lappend line $key=[lindex $value 0]
        }
    }
    lappend line m=$count mult=$count
    lappend lines [join $line]
}
puts [join $lines \n]
