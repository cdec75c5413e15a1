#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

proc fail {message} {
    throw MODEL_ARGS $message
}

# differences between a committed parameter file and a fresh one, as sentences, none where they agree
proc compare_arguments {committed fresh relative absolute} {
    set differences {}
    dict for {key old} $committed {
        if {![dict exists $fresh $key]} {
            lappend differences "+$key is committed but missing from the fresh run"
            continue
        }
        set new [dict get $fresh $key]
        if {abs($new - $old) > max($absolute, $relative * max(abs($old), abs($new)))} {
            lappend differences "+$key is $old, the fresh run gives $new"
        }
    }
    dict for {key new} $fresh {
        if {![dict exists $committed $key]} {
            lappend differences "+$key=$new of the fresh run is not committed"
        }
    }
    return $differences
}

# tests source this file for its procedures alone
if {[info script] ne $::argv0} {
    return
}

proc fail {message} {
    puts stderr "check_model_args: $message"
    exit 1
}

# any real change of a parameter moves it by far more than these; zero against a rounding residue
# passes on the absolute floor
set relative 1e-6
set absolute 1e-18

if {[llength $argv] != 2} {
    fail "usage: tclsh tools/check_model_args.tcl COMMITTED FRESH"
}
lassign $argv committed fresh
if {![file isfile $fresh]} {
    fail "no fresh parameter file $fresh: the model bench has not run at this corner"
}
foreach path [list $committed $fresh] {
    set arguments($path) [read_arguments $path]
    if {[dict size $arguments($path)] == 0} {
        fail "$path holds no parameters"
    }
}
set differences [compare_arguments $arguments($committed) $arguments($fresh) $relative $absolute]
foreach line $differences {
    puts stderr "check_model_args: $committed: $line"
}
if {[llength $differences] > 0} {
    fail "$committed is stale against $fresh in [llength $differences] parameters; regenerate it with make model-args"
}
puts "check_model_args: $committed agrees with $fresh"
