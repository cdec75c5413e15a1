#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]
source [file join [file dirname [info script]] model_parameters.tcl]

proc fail {message} {
    throw TRIM_SWEEP $message
}

# worst residual, saturated runs and longest search of the calibration runs 1 to count
proc sweep_figures {values count} {
    if {$count < 1} {
        fail "a sweep of $count runs"
    }
    set worst 0.0
    set saturated 0
    set longest 0.0
    for {set run 1} {$run <= $count} {incr run} {
        set worst [expr {max($worst, abs([value $values cal${run}_residual_mv "model calibration"]))}]
        set sat [value $values cal${run}_sat "model calibration"]
        if {$sat ni {0 1}} {
            fail "model calibration printed cal${run}_sat = $sat"
        }
        incr saturated $sat
        set longest [expr {max($longest, [value $values cal${run}_time_us "model calibration"])}]
    }
    return [dict create residual_worst_mv $worst saturated_runs $saturated cal_time_us $longest]
}

# tests source this file for its procedures alone
if {[info script] ne $::argv0} {
    return
}

proc fail {message} {
    puts stderr "trim_sweep: $message"
    exit 1
}

lassign [dict values [signoff_paths]] root dir header netlist

# bench settings
set f_lo 915e6
set f_if 1e6
set ra 50.0
set noise_seed 11
set sweep_from_mv -6.0
set sweep_to_mv 6.0
set sweep_count 13

# block decks, the dac bit by bit from its transistors; each search sets its own offset
block_parameters $f_lo $f_if $ra 0
dac_block
comparator_block
parameter offset 0.0 V "none: each search of the sweep sets its own"
parameter seed $noise_seed "" "fixed"

# searches by popmix_cal on the model
set vvp [file join $dir popmix_model.vvp]
compile_model $vvp
set arguments [lmap {name value} [parameter_dict] {string cat + $name = $value}]
set channel [open [file join $dir model.args] w]
puts $channel [join $arguments "\n"]
close $channel
set calibration [run_model $vvp [file join $dir model_calibration.log] $arguments calibration \
    +from_mv=$sweep_from_mv +to_mv=$sweep_to_mv +count=$sweep_count]
set figures [sweep_figures $calibration $sweep_count]

puts [join [parameter_table] "\n"]
puts [format "residual_worst_mv = %.4f" [dict get $figures residual_worst_mv]]
puts "saturated_runs = [dict get $figures saturated_runs]"
puts [format "cal_time_us = %.4f" [dict get $figures cal_time_us]]
