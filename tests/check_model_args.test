package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools check_model_args.tcl]
set cases [file join $here cases]
source $tool

proc case {name} {
    global cases
    return [read_arguments [file join $cases model_args_$name.args]]
}

proc check {committed fresh} {
    return [compare_arguments [case $committed] [case $fresh] 1e-6 1e-18]
}

# the checker as make runs it: status, stdout and stderr
proc command {args} {
    global tool
    set status [catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output]
    return [list $status [string trim [regsub {child process exited abnormally$} $output ""]]]
}

test check_model_args-1.1 {equal within rounding, zero against a residue} -body {
    check committed fresh_equal
} -result {}

test check_model_args-1.2 {one value two parts in a million off} -body {
    check committed fresh_changed
} -result {{+a0 is 719.482, the fresh run gives 719.4835}}

test check_model_args-1.3 {the same change seen from the other file} -body {
    check fresh_changed committed
} -result {{+a0 is 719.4835, the fresh run gives 719.482}}

test check_model_args-1.4 {tolerance: relative above the floor, absolute near zero} -body {
    list [compare_arguments {a 1000.0} {a 1000.0009} 1e-6 1e-18] [compare_arguments {a 1000.0} {a 1000.0011} 1e-6 1e-18] \
        [compare_arguments {a 0.0} {a -1e-19} 1e-6 1e-18] [compare_arguments {a 0.0} {a 1e-15} 1e-6 1e-18]
} -result {{} {{+a is 1000.0, the fresh run gives 1000.0011}} {} {{+a is 0.0, the fresh run gives 1e-15}}}

test check_model_args-1.5 {a sign change of a small value} -body {
    compare_arguments {offset -3.9e-7} {offset 3.9e-7} 1e-6 1e-18
} -result {{+offset is -3.9e-7, the fresh run gives 3.9e-7}}

test check_model_args-1.6 {key missing from the fresh run} -body {
    check committed fresh_missing
} -result {{+cf_diff is committed but missing from the fresh run}}

test check_model_args-1.7 {key only in the fresh run} -body {
    check committed fresh_extra
} -result {{+cmp_delay_ns=2.07656 of the fresh run is not committed}}

test check_model_args-1.8 {garbled line} -body {
    case fresh_garbled
} -returnCodes error -errorCode MODEL_ARGS -match glob -result {'+cf_diff=4.25p' in */model_args_fresh_garbled.args is no +name=value}

test check_model_args-2.1 {command on agreeing files} -body {
    command [file join $cases model_args_committed.args] [file join $cases model_args_fresh_equal.args]
} -match glob -result {0 {check_model_args: */model_args_committed.args agrees with */model_args_fresh_equal.args}}

test check_model_args-2.2 {command on a stale file} -body {
    lassign [command [file join $cases model_args_committed.args] [file join $cases model_args_fresh_changed.args]] status output
    list $status [split $output \n]
} -match glob -result {1 {{check_model_args: */model_args_committed.args: +a0 is 719.482, the fresh run gives 719.4835} {check_model_args: */model_args_committed.args is stale against */model_args_fresh_changed.args in 1 parameters; regenerate it with make model-args}}}

test check_model_args-2.3 {command with no fresh run} -body {
    command [file join $cases model_args_committed.args] [file join $cases model_args_fresh_none.args]
} -match glob -result {1 {check_model_args: no fresh parameter file */model_args_fresh_none.args: the model bench has not run at this corner}}

test check_model_args-2.4 {command on an empty fresh file} -body {
    command [file join $cases model_args_committed.args] [file join $cases model_args_fresh_empty.args]
} -match glob -result {1 {check_model_args: */model_args_fresh_empty.args holds no parameters}}

test check_model_args-2.5 {command on a garbled fresh file} -body {
    command [file join $cases model_args_committed.args] [file join $cases model_args_fresh_garbled.args]
} -match glob -result {1 {check_model_args: '+cf_diff=4.25p' in */model_args_fresh_garbled.args is no +name=value}}

test check_model_args-2.6 {command with one file} -body {
    command [file join $cases model_args_committed.args]
} -result {1 {check_model_args: usage: tclsh tools/check_model_args.tcl COMMITTED FRESH}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
