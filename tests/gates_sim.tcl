#!/usr/bin/env tclsh

set usage "usage: tclsh tests/gates_sim.tcl LOG_FOLDER"
set root [file normalize [file join [file dirname [info script]] ..]]

# figures of both runs: times agree within a nanosecond, the rest exactly
set figures {
    done1_ns time done2_ns time code1 count code2 count sat1 count sat2 count
    refresh1_rise_ns time refresh1_fall_ns time refresh2_rise_ns time refresh2_fall_ns time
    strobe1_first_ns time strobe2_first_ns time strobes1 count strobes2 count
}
set time_tolerance_ns 1.0
set count_tolerance 0.05

proc fail {message} {
    puts stderr "gates_sim: $message"
    exit 1
}

proc read_log {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# name = value lines, each name once
proc values {text run keep} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {[regexp $keep $line]} {
                continue
            }
            fail "$run printed '[string trim $line]'"
        }
        if {[dict exists $values $name]} {
            fail "$run printed $name twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$run printed $name = $value"
        }
        dict set values $name $value
    }
    return $values
}

if {[llength $argv] != 1} {
    fail $usage
}
set dir [file normalize [lindex $argv 0]]
file mkdir $dir
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
set netlist [file join $root build gates popmix_cal.spice]
if {![file isfile $netlist]} {
    fail "missing $netlist, made by 'make gates'"
}
cd $root

# gates in ngspice
set spice_log [file join $dir ngspice.log]
if {[catch {exec ngspice -b tests/gates_sim.sp >& $spice_log < /dev/null}]} {
    fail "ngspice failed, see $spice_log"
}
set text [read_log $spice_log]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*error|fatal|failed|aborted|timestep too small} $line]} {
        fail "ngspice printed '[string trim $line]', see $spice_log"
    }
}
set echoed [join [lsearch -all -inline -regexp [split $text \n] {^\w+ = \S+$}] \n]
set spice [values $echoed ngspice {^$}]

# the RTL in Icarus
set vvp [file join $dir gates_sim.vvp]
set icarus_log [file join $dir icarus.log]
if {[catch {exec iverilog -g2012 -s gates_sim_tb -o $vvp rtl/popmix_cal.sv tests/gates_sim_tb.sv >& $icarus_log}]} {
    fail "iverilog failed, see $icarus_log"
}
if {[catch {exec vvp -n $vvp >& $icarus_log < /dev/null}]} {
    fail "vvp failed, see $icarus_log"
}
set icarus [values [read_log $icarus_log] icarus {\$finish called|^\s*$}]

set differ 0
foreach {name kind} $figures {
    foreach run {spice icarus} {
        if {![dict exists [set $run] $name]} {
            fail "$run printed no $name"
        }
    }
    set from_spice [dict get $spice $name]
    set from_icarus [dict get $icarus $name]
    if {$kind eq "time"} {
        set agrees [expr {abs($from_spice - $from_icarus) <= $time_tolerance_ns}]
    } else {
        set agrees [expr {abs($from_spice - round($from_spice)) <= $count_tolerance && round($from_spice) == $from_icarus}]
    }
    puts [format "%-18s ngspice %10s  icarus %10s%s" $name $from_spice $from_icarus [expr {$agrees ? "" : "  differs"}]]
    if {!$agrees} {
        incr differ
    }
}
puts "gates_sim: [expr {[llength $figures] / 2}] figures compared, $differ differ"
exit [expr {$differ > 0}]
