package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools merge.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merge_test_[pid]]
file mkdir $scratch
set known [file join $cases merge_known.spice]
set fet_model {(?i)^sky130_fd_pr__(special_)?[np]fet_}

# status, stdout and stderr of one run
proc merge {args} {
    global tool scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $tool {*}$args 2> $errors} output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [string trim [regsub {child process exited abnormally$} $output ""]] $message]
}

proc failure {args} {
    lassign [merge {*}$args] status output message
    return [list $status [string length $output] [llength [split $message \n]] $message]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# cards with continuation lines joined, each as {subcircuit joined original}
proc cards {text} {
    set found {}
    set inside ""
    foreach line [split [string trimright $text \n] \n] {
        if {[string match +* $line]} {
            lassign [lindex $found end] subcircuit joined original
            lset found end [list $subcircuit "$joined [string range $line 1 end]" "$original\n$line"]
            continue
        }
        if {[string match -nocase .subckt* $line]} {
            set inside [lindex $line 1]
        }
        lappend found [list $inside $line $line]
    }
    return $found
}

proc fet {line} {
    global fet_model
    regsub {\s\$.*$} $line "" line
    set words [regexp -all -inline {\S+} $line]
    set plain [lmap word $words {if {[string match *=* $word]} break; set word}]
    if {[string toupper [string index $line 0]] ne "X" || ![regexp $fet_model [lindex $plain end]]} {
        return {}
    }
    set values {m 1 mult 1}
    foreach word [lrange $words [llength $plain] end] {
        dict set values {*}[split $word =]
    }
    return [list name [lindex $plain 0] terminals [lrange $plain 1 4] model [lindex $plain 5] values $values]
}

# the fets of a netlist, keyed by subcircuit and name
proc fets {text} {
    set found {}
    foreach card [cards $text] {
        lassign $card subcircuit joined
        set device [fet $joined]
        if {[llength $device]} {
            dict set found "$subcircuit [dict get $device name]" $device
        }
    }
    return $found
}

proc others {text} {
    lmap card [cards $text] {
        if {[llength [fet [lindex $card 1]]]} continue
        lindex $card 2
    }
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-5 * max(abs($expected), 1e-9)}
}

# compare one merged line with the expected terminals, count and sizes
proc merged {key terminals count sizes} {
    global merged_fets
    if {![dict exists $merged_fets $key]} {
        return "no $key"
    }
    set device [dict get $merged_fets $key]
    set values [dict get $device values]
    set wrong {}
    if {[dict get $device terminals] ne $terminals} {
        lappend wrong "terminals [dict get $device terminals]"
    }
    foreach name {m mult} {
        if {[dict get $values $name] ne $count} {
            lappend wrong "$name=[dict get $values $name]"
        }
    }
    dict for {name expected} $sizes {
        if {![dict exists $values $name] || ![near [dict get $values $name] $expected]} {
            lappend wrong "$name=[expr {[dict exists $values $name] ? [dict get $values $name] : {none}}]"
        }
    }
    return [expr {[llength $wrong] ? [join $wrong] : "ok"}]
}

# diffusion area and perimeter on each node, and the finger count of each size
proc totals {devices} {
    set sums {}
    dict for {key device} $devices {
        set values [dict get $device values]
        set count [dict get $values m]
        lassign [dict get $device terminals] drain gate source
        set subcircuit [lindex $key 0]
        foreach {node area perimeter} [list $drain ad pd $source as ps] {
            foreach {kind name} [list area $area perimeter $perimeter] {
                set sum "$kind $subcircuit $node"
                set before [expr {[dict exists $sums $sum] ? [dict get $sums $sum] : 0.0}]
                dict set sums $sum [expr {$before + $count * [dict get $values $name]}]
            }
        }
        dict incr sums "fingers $subcircuit [dict get $device model] [dict get $values w] [dict get $values l]" $count
    }
    return $sums
}

lassign [merge $known] known_status known_output known_message
set merged_fets [fets $known_output]
set input_text [read_text $known]

# known answers
test merge-1.1 {a good netlist merges with nothing on stderr} -body {
    list $known_status $known_message
} -result {0 {}}

test merge-1.2 {one line for each group of parallel fingers} -body {
    lsort [dict keys $merged_fets]
} -result {{merge_known X0} {merge_known X11} {merge_known X13} {merge_known X4} {merge_known X6} {merge_known X8} {merge_side X0}}

test merge-1.3 {fingers in both orientations} -body {
    merged {merge_known X0} {vss in out vss} 4 {w 4 l 0.15 ad 0.55 pd 4.05 as 0.6 ps 4.3}
} -result ok

test merge-1.4 {a group that differs only in w stays apart} -body {
    merged {merge_known X4} {out in vss vss} 2 {w 2 l 0.15 ad 0.3 pd 2.3 as 0.3 ps 2.3}
} -result ok

test merge-1.5 {a group that differs only in the gate stays apart} -body {
    merged {merge_known X6} {out bias vss vss} 2 {w 4 l 0.15 ad 0.6 pd 4.3 as 0.6 ps 4.3}
} -result ok

test merge-1.6 {a pfet group of three} -body {
    merged {merge_known X8} {out in vdd vdd} 3 {w 2 l 0.15 ad 0.33 pd 2.33 as 0.4266667 ps 3.0933333}
} -result ok

test merge-1.7 {dummies are kept as their own group, without the whole node again} -body {
    list [merged {merge_known X11} {vdd vdd vdd vdd} 2 {w 2 l 0.15 ad 0.475 pd 3.475 as 0.785 ps 5.785}] \
        [merged {merge_known X13} {vss vss vss vss} 1 {w 4 l 0.15 ad 0.6 pd 4.3 as 0.6 ps 4.3}]
} -result {ok ok}

test merge-1.8 {fingers already multiplied count as many, within their own subcircuit} -body {
    merged {merge_side X0} {out in vss vss} 3 {w 4 l 0.15 ad 0.5 pd 3.6333333 as 0.7 ps 4.9666667}
} -result ok

test merge-1.9 {each node without a dummy keeps its diffusion, and each size its fingers} -body {
    set before [totals [fets $input_text]]
    set after [totals $merged_fets]
    set wrong {}
    dict for {key value} $before {
        if {[lindex $key 2] in {vdd vss}} {
            continue
        }
        if {![dict exists $after $key] || ![near [dict get $after $key] $value]} {
            lappend wrong $key
        }
    }
    list [expr {[lsort [dict keys $before]] eq [lsort [dict keys $after]]}] $wrong
} -result {1 {}}

test merge-1.10 {every other line passes unchanged and in order} -body {
    expr {[others $known_output] eq [others $input_text]}
} -result 1

test merge-1.11 {parallel resistor segments and mim units become one line each} -body {
    lassign [merge [file join $cases merge_passives.spice]] status output message
    lmap card [cards $output] {
        set line [lindex $card 1]
        if {![string match X* $line]} continue
        set line
    }
} -result {{X0 bias tap bottom sky130_fd_pr__res_high_po_1p41 l=8.9 m=4 mult=4} {X3 bias tap bottom sky130_fd_pr__res_high_po_1p41 l=4.67} {X4 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=2 mult=2} {X6 bottom top sky130_fd_pr__cap_mim_m3_1 l=30 w=30}}

test merge-1.12 {a node with dummies keeps the whole node once} -body {
    set after [totals $merged_fets]
    lmap {key expected} {{area merge_known vss} 5.2 {perimeter merge_known vss} 38.0
            {area merge_known vdd} 3.8 {perimeter merge_known vdd} 27.8} {
        expr {[near [dict get $after $key] $expected] ? "ok" : "$key [dict get $after $key]"}
    }
} -result {ok ok ok ok}

test merge-1.13 {a tail and a rail of dummies come out at their drawn diffusion} -body {
    lassign [merge [file join $cases merge_tail.spice]] status output message
    set merged_fets [fets $output]
    set after [totals $merged_fets]
    list $status \
        [merged {merge_tail X0} {dp inp tail vdd} 2 {ad 2.9 pd 20.29 as 2.9 ps 20.29}] \
        [merged {merge_tail X4} {tail tail tail vdd} 2 {ad 4.35 pd 30.435 as 4.35 ps 30.435}] \
        [merged {merge_rail X0} {vss vss vss vss} 2 {ad 0.95 pd 6.475 as 0.95 ps 6.475}] \
        [lmap {key expected} {{area merge_tail tail} 29.0 {perimeter merge_tail tail} 202.9
                {area merge_rail vss} 3.8 {perimeter merge_rail vss} 25.9} {
            near [dict get $after $key] $expected
        }]
} -cleanup {
    set merged_fets [fets $known_output]
} -result {0 ok ok ok {1 1 1 1}}

test merge-1.14 {metal4 over metal3 comes off the coupling of each pair of mim plates} -body {
    lassign [merge [file join $cases merge_mim.spice]] status output message
    list $status [lmap card [cards $output] {
        set line [lindex $card 1]
        if {![string match C* $line]} continue
        set line
    }]
} -result {0 {{C0 top bottom 2.37066f} {C1 sense top 1.54318f} {C2 bottom sense 0f} {C3 top VSUBS 3.1f $ **FLOATING}}}

# rejected inputs
test merge-2.1 {missing file} -body {
    failure [file join $scratch absent.spice]
} -match glob -result {1 0 1 {merge: can't read *absent.spice}}

test merge-2.2 {truncated file} -body {
    failure [file join $cases merge_truncated.spice]
} -match glob -result {1 0 1 {merge: *merge_truncated.spice: .subckt merge_truncated has no .ends}}

test merge-2.3 {garbled number} -body {
    failure [file join $cases merge_garbled.spice]
} -match glob -result {1 0 1 {merge: *merge_garbled.spice line 4: as: '0.6O' is not a number}}

test merge-2.4 {unknown device line} -body {
    failure [file join $cases merge_unknown.spice]
} -match glob -result {1 0 1 {merge: *merge_unknown.spice line 4: unknown device line 'Q1 out in vss npn'}}

test merge-2.5 {fet with a terminal missing} -body {
    failure [file join $cases merge_terminals.spice]
} -match glob -result {1 0 1 {merge: *merge_terminals.spice line 4: a MOS line needs four terminals, not 3, *}}

test merge-2.6 {fet without a width} -body {
    failure [file join $cases merge_no_width.spice]
} -match glob -result {1 0 1 {merge: *merge_no_width.spice line 3: no w in *}}

test merge-2.7 {m and mult disagree} -body {
    failure [file join $cases merge_mult.spice]
} -match glob -result {1 0 1 {merge: *merge_mult.spice line 3: m and mult differ in *}}

test merge-2.8 {no file named} -body {
    failure
} -match glob -result {1 0 1 {merge: usage: *}}

test merge-2.9 {mim units without a coupling between their plates} -body {
    failure [file join $cases merge_mim_uncoupled.spice]
} -match glob -result {1 0 1 {merge: *merge_mim_uncoupled.spice: no coupling between bottom and top in merge_mim_uncoupled *}}

test merge-2.10 {mim units with less coupling than their plates' overlap} -body {
    failure [file join $cases merge_mim_weak.spice]
} -match glob -result {1 0 1 {merge: *merge_mim_weak.spice: the coupling between bottom and top in merge_mim_weak is 50 fF, less than *}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
