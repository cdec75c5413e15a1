package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tools trim_sweep.tcl]

proc logged {name} {
    global cases
    set path [file join $cases $name]
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [measurements model $text $path]
}

proc shown {figures} {
    return [list [format %.4f [dict get $figures residual_worst_mv]] [dict get $figures saturated_runs] \
        [format %.4f [dict get $figures cal_time_us]]]
}

test trim_sweep-1.1 {worst residual, saturated runs and longest search, run 0 left out} -body {
    shown [sweep_figures [logged trim_sweep_calibration.log] 3]
} -result {1.2000 1 3.0000}

test trim_sweep-1.2 {fewer runs than logged} -body {
    shown [sweep_figures [logged trim_sweep_calibration.log] 2]
} -result {0.3000 0 2.9500}

test trim_sweep-1.3 {a negative worst, first or last} -body {
    set first {cal1_residual_mv -1.5 cal1_sat 0 cal1_time_us 2.95 cal2_residual_mv 0.2 cal2_sat 0 cal2_time_us 2.95}
    set last {cal1_residual_mv 0.2 cal1_sat 0 cal1_time_us 2.95 cal2_residual_mv -1.5 cal2_sat 0 cal2_time_us 2.95}
    list [shown [sweep_figures $first 2]] [shown [sweep_figures $last 2]]
} -result {{1.5000 0 2.9500} {1.5000 0 2.9500}}

test trim_sweep-1.4 {garbled residual} -body {
    sweep_figures [logged trim_sweep_garbled.log] 3
} -returnCodes error -errorCode TRIM_SWEEP -result {model calibration printed no cal2_residual_mv}

test trim_sweep-1.5 {run without its saturation flag} -body {
    sweep_figures [logged trim_sweep_missing.log] 3
} -returnCodes error -errorCode TRIM_SWEEP -result {model calibration printed no cal2_sat}

test trim_sweep-1.6 {saturation flag that is not a bit} -body {
    sweep_figures {cal1_residual_mv 0.1 cal1_sat 2 cal1_time_us 2.95} 1
} -returnCodes error -errorCode TRIM_SWEEP -result {model calibration printed cal1_sat = 2}

test trim_sweep-1.7 {more runs than logged} -body {
    sweep_figures [logged trim_sweep_calibration.log] 13
} -returnCodes error -errorCode TRIM_SWEEP -result {model calibration printed no cal4_residual_mv}

test trim_sweep-1.8 {empty sweep} -body {
    sweep_figures {} 0
} -returnCodes error -errorCode TRIM_SWEEP -result {a sweep of 0 runs}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
