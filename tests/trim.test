package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools trim.tcl]
set cases [file join $here cases]
source $tool

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim_test_[pid]]
file mkdir $scratch

set t_lo [expr {1.0 / 915e6}]
set lo_periods 9
set spacing 40e-9
set settled_floor 10e-6
set ratio_limit 0.9

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc logged {name} {
    global cases
    set path [file join $cases $name]
    return [measurements tran1 [read_text $path] $path]
}

proc numbers {format args} {
    return [lmap value $args {format $format $value}]
}

# the bench itself, with ngspice replaced by a script that prints the log named after each deck
proc bench {logs args} {
    global root scratch cases env
    set run [file join $scratch run_[incr ::bench_runs]]
    file mkdir [file join $run bin] [file join $run logs] [file join $run out]
    foreach {name case} $logs {
        file copy [file join $cases $case] [file join $run logs $name.log]
    }
    set fake [file join $run bin ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh
name=\$(basename \"\$2\" .sp)
test -f $run/logs/\$name.log || { echo \"no log for \$name\"; exit 1; }
cat $run/logs/\$name.log"
    close $channel
    file attributes $fake -permissions 0755

    set setting [dict merge [list SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_DIR [file join $run out] \
        SIGNOFF_NETLIST [file join $run netlist.spice] SIGNOFF_HEADER [file join $run header.spice] \
        SIGNOFF_SEED 1 PATH [file join $run bin]:$env(PATH)] $args]
    set saved [array get env]
    array set env $setting
    set previous [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] tools/trim.tcl 2> [file join $run stderr.txt]} output]
    cd $previous
    foreach name [dict keys $setting] {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }

    set message [string trim [read_text [file join $run stderr.txt]]]
    return [list $status [string trim [regsub {child process exited abnormally$} $output ""]] $message [file join $run out]]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# averages of a deck as {name from to}
proc deck_averages {path} {
    set found {}
    foreach {-> name from to} [regexp -all -inline -line {^meas tran (\w+) avg vout from=(\S+) to=(\S+)$} [read_text $path]] {
        lappend found [list $name $from $to]
    }
    return $found
}

# windows
test trim-1.1 {window of whole lo periods ending at the given time} -body {
    lassign [window 350e-9 $t_lo $lo_periods] from to
    list [numbers %.6e $from $to] [format %.9f [expr {($to - $from) / $t_lo}]]
} -result {{3.401639e-07 3.500000e-07} 9.000000000}

test trim-1.2 {period and count are not interchangeable} -body {
    numbers %.4e {*}[window 1e-6 2e-9 3]
} -result {9.9400e-07 1.0000e-06}

test trim-1.3 {window that would start before time zero} -body {
    window 5e-9 $t_lo $lo_periods
} -returnCodes error -errorCode TRIM -match glob -result {9 periods of * s ending at 5e-9 s start before time zero}

test trim-1.4 {average cards of a deck, spacing apart and the last at the end} -body {
    lmap card [split [averages vout_probe 4e-07] \n] {
        regexp {^meas tran (\w+) avg vout from=(\S+) to=(\S+)$} $card -> name from to
        list $name [numbers %.6e $from $to]
    }
} -result {{vout_probe_1 {3.101639e-07 3.200000e-07}} {vout_probe_2 {3.501639e-07 3.600000e-07}} {vout_probe_3 {3.901639e-07 4.000000e-07}}}

# settling
test trim-1.5 {final value of a rising exponential} -body {
    format %.9f [settle 0.2 0.6 0.8 $settled_floor $ratio_limit]
} -result 1.000000000

test trim-1.6 {final value of a falling exponential below zero} -body {
    format %.9f [settle 0.35e-3 -0.05e-3 -0.25e-3 $settled_floor $ratio_limit]
} -result -0.000450000

test trim-1.7 {uneven ratio} -body {
    format %.9f [settle 0.0 0.9 0.99 $settled_floor $ratio_limit]
} -result 1.000000000

test trim-1.8 {a last change within the floor counts as settled} -body {
    settle 0.012 0.0125 0.012505 $settled_floor $ratio_limit
} -result 0.012505

test trim-1.9 {averages that move apart do not settle} -body {
    settle 0.010 0.011 0.013 $settled_floor $ratio_limit
} -returnCodes error -errorCode TRIM -result {averages 0.01, 0.011, 0.013 V do not settle as one pole}

test trim-1.10 {averages that turn back do not settle as one pole} -body {
    settle 0.010 0.012 0.011 $settled_floor $ratio_limit
} -returnCodes error -errorCode TRIM -result {averages 0.01, 0.012, 0.011 V do not settle as one pole}

test trim-1.11 {a first pair that stands still gives no ratio} -body {
    settle 0.010 0.010 0.011 $settled_floor $ratio_limit
} -returnCodes error -errorCode TRIM -result {averages 0.01, 0.01, 0.011 V do not settle as one pole}

test trim-1.12 {final value of each segment of a logged deck} -body {
    set values [logged trim_tran1.log]
    numbers %.6e {*}[lmap name {vout_mid vout_probe vout_step} {settled $values $name tran1}]
} -result {9.500000e-03 1.950000e-02 2.550000e-02}

# noise gain
test trim-2.1 {noise gain from the probe} -body {
    format %.6f [noise_gain 9.5e-3 19.5e-3 1e-3]
} -result 10.000000

test trim-2.2 {probe size divides} -body {
    format %.6f [noise_gain 9.5e-3 29.5e-3 2e-3]
} -result 10.000000

test trim-2.3 {unity noise gain passes} -body {
    format %.6f [noise_gain -1e-3 0.0 1e-3]
} -result 1.000000

test trim-2.4 {noise gain below one} -body {
    noise_gain 9.5e-3 10.0e-3 1e-3
} -returnCodes error -errorCode TRIM -match glob -result {noise gain of 0.5* from the 1 mV probe: the baseband does not amplify}

test trim-2.5 {probe and mid-code swapped give a negative gain} -body {
    noise_gain 19.5e-3 9.5e-3 1e-3
} -returnCodes error -errorCode TRIM -match glob -result {noise gain of -10.0* from the 1 mV probe: the baseband does not amplify}

# step
test trim-3.1 {step per code} -body {
    format %.6e [step_per_code 9.5e-3 25.5e-3 8]
} -result 2.000000e-03

test trim-3.2 {a falling step keeps its sign} -body {
    format %.6e [step_per_code 25.5e-3 9.5e-3 8]
} -result -2.000000e-03

test trim-3.3 {step over other codes} -body {
    format %.6e [step_per_code 0.0 12e-3 4]
} -result 3.000000e-03

test trim-3.4 {zero step} -body {
    step_per_code 9.5e-3 9.5e-3 8
} -returnCodes error -errorCode TRIM -result {mid-code plus 8 left the output where it was: the trim dac does not act}

# comparator offset
test trim-4.1 {offset inside the search bound, both signs} -body {
    list [comparator_offset 0.031 0.032] [comparator_offset -0.031 0.032]
} -result {0.031 -0.031}

test trim-4.2 {offset at the upper bound} -body {
    comparator_offset 0.03125 0.032
} -returnCodes error -errorCode TRIM -result {comparator offset search ended at its bound, 31.25 mV}

test trim-4.3 {offset at the lower bound} -body {
    comparator_offset -0.03125 0.032
} -returnCodes error -errorCode TRIM -result {comparator offset search ended at its bound, -31.25 mV}

# search
test trim-5.1 {output seen by the search, both signs of injection} -body {
    numbers %.6e [search_output 9.5e-3 10.0 -4.0] [search_output 9.5e-3 10.0 6.0]
} -result {-3.050000e-02 6.950000e-02}

test trim-5.2 {predicted code} -body {
    numbers %.4f [predicted_code 32 -30.5e-3 2e-3] [predicted_code 32 30.5e-3 2e-3] [predicted_code 32 -30.5e-3 -4e-3]
} -result {47.2500 16.7500 24.3750}

test trim-5.3 {zero step predicts nothing} -body {
    predicted_code 32 -30.5e-3 0.0
} -returnCodes error -errorCode TRIM -result {a zero step per code predicts no code}

test trim-5.4 {expected output at the chosen code} -body {
    numbers %.6e [expected_output -30.5e-3 2e-3 47 32] [expected_output -30.5e-3 2e-3 17 32] [expected_output 30.5e-3 -4e-3 40 32]
} -result {-5.000000e-04 -6.050000e-02 -1.500000e-03}

# figures at the ota input
test trim-6.1 {figures of a rising step} -body {
    set result [figures 9.5e-3 -0.45e-3 -0.5e-3 10.0 2e-3 47 47.25]
    lmap name {residual_mv before_mv code_error_lsb step_mv model_error_mv} {format %.4f [dict get $result $name]}
} -result {0.0450 0.8500 0.2500 0.2000 0.0050}

test trim-6.2 {figures of a falling step} -body {
    set result [figures 9.5e-3 0.3e-3 -0.9e-3 20.0 -2e-3 24 24.625]
    lmap name {residual_mv before_mv code_error_lsb step_mv model_error_mv} {format %.4f [dict get $result $name]}
} -result {0.0150 0.5250 0.6250 -0.1000 0.0600}

test trim-6.3 {before trim lies half a step below mid-code for either sign of offset} -body {
    numbers %.4f [dict get [figures -9.5e-3 0 0 10.0 2e-3 32 32] before_mv] [dict get [figures 0.5e-3 0 0 10.0 2e-3 32 32] before_mv]
} -result {1.0500 0.0500}

# ngspice log
test trim-7.1 {measured values and times} -body {
    set values [logged trim_tran1.log]
    lmap name {vout_mid_1 vout_probe_2 vout_step_3 analysis_s elapsed_s} {value $values $name tran1}
} -result {1.030000e-02 1.990000e-02 2.570000e-02 92.8764 93.417}

test trim-7.2 {echoed comparator offset} -body {
    value [measurements comparator [read_text [file join $cases trim_comparator.log]] comparator.log] cmp_offset comparator
} -result 0.0006

test trim-7.3 {garbled value} -body {
    value [logged trim_garbled.log] vout_probe_2 tran1
} -returnCodes error -errorCode TRIM -result {tran1 printed no vout_probe_2}

test trim-7.4 {nan} -body {
    value [logged trim_nan.log] vout_step_3 tran1
} -returnCodes error -errorCode TRIM -result {tran1 printed no vout_step_3}

test trim-7.5 {inf} -body {
    value [measurements tran2 "vout_trimmed        =  inf from=  3.005464e-07 to=  4.000000e-07\n" tran2.log] vout_trimmed tran2
} -returnCodes error -errorCode TRIM -result {tran2 printed no vout_trimmed}

test trim-7.6 {name with no value} -body {
    value [logged trim_no_value.log] vout_step_3 tran1
} -returnCodes error -errorCode TRIM -result {tran1 printed no vout_step_3}

test trim-7.7 {measurement missing} -body {
    value [logged trim_missing.log] vout_step_1 tran1
} -returnCodes error -errorCode TRIM -result {tran1 printed no vout_step_1}

test trim-7.8 {empty log} -body {
    value [measurements tran1 "" tran1.log] vout_mid tran1
} -returnCodes error -errorCode TRIM -result {tran1 printed no vout_mid}

test trim-7.9 {aborted transient} -body {
    logged trim_timestep.log
} -returnCodes error -errorCode TRIM -match glob -result {ngspice reported 'doAnalyses: TRAN:  Timestep too small; *' in tran1.sp; see *trim_timestep.log}

test trim-7.10 {ngspice error} -body {
    logged trim_error.log
} -returnCodes error -errorCode TRIM -match glob -result {ngspice reported 'Error: vout_probe: no such vector.' in tran1.sp; see *trim_error.log}

# whole bench on written logs
set known {tran1 trim_tran1.log comparator trim_comparator.log tran2 trim_tran2.log}

test trim-8.1 {figures printed by the bench} -body {
    lassign [bench $known] status output message
    set code [figure $output code]
    if {$code ni {47 48}} {
        error "code $code, not next to 47.25"
    }
    set expected [expr {-30.5e-3 + 2e-3 * ($code - 32)}]
    set wanted [join [list \
        "residual_mv = 0.0450" \
        "before_mv = 0.8500" \
        "injected_mv = -4.0" \
        "code = $code" \
        [format "code_error_lsb = %.3f" [expr {abs($code - 47.25)}]] \
        "noise_gain = 10.000" \
        "step_mv = 0.2000" \
        "cmp_offset_mv = 0.600" \
        [format "model_error_mv = %.4f" [expr {abs(-0.45e-3 - $expected) / 10.0 * 1e3}]]] \n]
    list $status $message [expr {$output eq $wanted ? "as wanted" : $output}]
} -result {0 {} {as wanted}}

test trim-8.2 {averaging windows of the decks} -body {
    lassign [bench $known] status output message out
    set found {}
    foreach deck {tran1 tran2} {
        foreach average [deck_averages [file join $out $deck.sp]] {
            lassign $average name from to
            lappend found $name [format %.4e $to] [format %.6f [expr {($to - $from) * 915e6}]]
        }
    }
    set found
} -result {vout_mid_1 1.2000e-07 9.000000 vout_mid_2 1.6000e-07 9.000000 vout_mid_3 2.0000e-07 9.000000 vout_probe_1 3.2000e-07 9.000000 vout_probe_2 3.6000e-07 9.000000 vout_probe_3 4.0000e-07 9.000000 vout_step_1 5.2000e-07 9.000000 vout_step_2 5.6000e-07 9.000000 vout_step_3 6.0000e-07 9.000000 vout_trimmed_1 1.2000e-07 9.000000 vout_trimmed_2 1.6000e-07 9.000000 vout_trimmed_3 2.0000e-07 9.000000}

test trim-8.3 {injection follows the seed} -body {
    lassign [bench $known SIGNOFF_SEED 6] status output message
    list $status [figure $output injected_mv]
} -result {0 6.0}

test trim-8.4 {bench outside signoff} -body {
    lassign [bench $known SIGNOFF_CORNER ""] status output message
    list $status $output $message
} -result {1 {} {trim: SIGNOFF_CORNER is not set; the bench runs under signoff}}

test trim-8.5 {bench with noise gain below one} -body {
    lassign [bench {tran1 trim_gain_low.log}] status output message
    list $status $output $message
} -match glob -result {1 {} {trim: noise gain of 0.5* from the 1 mV probe: the baseband does not amplify}}

test trim-8.6 {bench with a zero step} -body {
    lassign [bench {tran1 trim_step_zero.log}] status output message
    list $status $output $message
} -result {1 {} {trim: mid-code plus 8 left the output where it was: the trim dac does not act}}

test trim-8.7 {bench with the comparator search at its bound} -body {
    lassign [bench {tran1 trim_tran1.log comparator trim_comparator_bound.log}] status output message
    list $status $output $message
} -result {1 {} {trim: comparator offset search ended at its bound, -31.25 mV}}

test trim-8.8 {bench with a garbled measurement} -body {
    lassign [bench {tran1 trim_garbled.log}] status output message
    list $status $output $message
} -result {1 {} {trim: tran1 printed no vout_probe_2}}

test trim-8.9 {bench with ngspice failing} -body {
    lassign [bench {tran1 trim_tran1.log}] status output message
    list $status $output $message
} -match glob -result {1 {} {trim: ngspice failed on comparator.sp: child process exited abnormally; see */comparator.log}}

# model parameters from the sample's dc figures, checked against the model's own relations
proc model_figures {arguments} {
    set a0 [dict get $arguments a0]
    set rf_diff [dict get $arguments rf_diff]
    set r_mix [dict get $arguments r_mix]
    set loop [expr {1 + $rf_diff / $r_mix}]
    set conductance [expr {1 / $r_mix + (1 + $a0) / $rf_diff}]
    set noise_gain [expr {$loop / (1 + $loop / $a0)}]
    set step [expr {$a0 * [dict get $arguments dac_bit0] / 2 / $conductance}]
    set mid [expr {([dict get $arguments dac_code0] + [dict get $arguments dac_bit5]) / 2}]
    set vout_mid [expr {$a0 * $mid / $conductance + $noise_gain * [dict get $arguments offset]}]
    return [numbers %.6g $noise_gain $step $vout_mid]
}

test trim-9.1 {model noise gain, step and output at mid-code} -body {
    model_figures [model_arguments {a0 1000 rf_diff 2000 k3 -0.01} 0.012 20.0 6e-3 1e-3 5]
} -result {20 0.006 0.012}

test trim-9.2 {model with a falling step and a negative output} -body {
    model_figures [model_arguments {a0 700 rf_diff 1900} -0.031 18.5 -4e-3 0 1]
} -result {18.5 -0.004 -0.031}

test trim-9.3 {model bits binary, zero current at code 31.5} -body {
    set arguments [model_arguments {a0 1000 rf_diff 2000} 0 20.0 6e-3 0 1]
    set unit [dict get $arguments dac_bit0]
    list [lmap bit {1 2 3 4 5} {format %.6g [expr {[dict get $arguments dac_bit$bit] / $unit}]}] \
        [format %.6g [expr {[dict get $arguments dac_code0] / $unit}]]
} -result {{2 4 8 16 32} -31.5}

test trim-9.4 {model keeps the typical set and takes the comparator offset and seed} -body {
    set arguments [model_arguments {a0 1000 rf_diff 2000 k3 -0.01 cmp_offset 9} 0 20.0 6e-3 -2e-3 7]
    list [dict get $arguments k3] [dict get $arguments cmp_offset] [dict get $arguments seed]
} -result {-0.01 -2e-3 7}

test trim-9.5 {model without the ota gain} -body {
    model_arguments {rf_diff 2000} 0 20.0 6e-3 0 1
} -returnCodes error -result {the typical model parameters have no a0}

test trim-9.6 {noise gain at the ota gain} -body {
    model_arguments {a0 20 rf_diff 2000} 0 20.0 6e-3 0 1
} -returnCodes error -result {noise gain 20.0 is not below the ota gain 20}

test trim-9.7 {parameter file} -body {
    read_arguments [file join $cases trim_model.args]
} -result {a0 719.5 rf_diff 1995.0 k3 -0.012}

test trim-9.8 {garbled parameter file} -body {
    read_arguments [file join $cases trim_model_garbled.args]
} -returnCodes error -match glob -result {'+rf_diff=2k' in */trim_model_garbled.args is no +name=value}

test trim-9.9 {missing parameter file} -body {
    read_arguments [file join $cases trim_model_missing.args]
} -returnCodes error -match glob -result {cannot read */trim_model_missing.args}

test trim-9.10 {parameter file naming one parameter twice} -body {
    read_arguments [file join $cases trim_model_repeated.args]
} -returnCodes error -match glob -result {*/trim_model_repeated.args gives +a0 twice}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
