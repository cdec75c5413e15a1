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

# the bench itself, with ngspice replaced by a script that prints the log named after each deck and
# leaves the data files named DECK/FILE in the deck's folder
proc bench {logs args} {
    global root scratch cases env
    set run [file join $scratch run_[incr ::bench_runs]]
    file mkdir [file join $run bin] [file join $run logs] [file join $run files] [file join $run out]
    foreach {name case} $logs {
        if {[string match */* $name]} {
            file mkdir [file join $run files [file dirname $name]]
            file copy [file join $cases $case] [file join $run files $name]
        } else {
            file copy [file join $cases $case] [file join $run logs $name.log]
        }
    }
    set fake [file join $run bin ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh
name=\$(basename \"\$2\" .sp)
test -f $run/logs/\$name.log || { echo \"no log for \$name\"; exit 1; }
if test -d $run/files/\$name; then cp $run/files/\$name/* .; fi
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
set blocks {model_baseband trim_model_baseband.log model_mixer trim_model_mixer.log model_two_tone trim_model_two_tone.log
    model_mixer/model_switch.txt trim_model_switch.txt model_mixer/model_gates.txt trim_model_gates.txt
    model_two_tone/model_tones_low.txt trim_model_tones_low.txt model_two_tone/model_tones_high.txt trim_model_tones_high.txt
    model_two_tone/model_limit.txt trim_model_limit.txt}
set known [list tran1 trim_tran1.log comparator trim_comparator.log tran2 trim_tran2.log {*}$blocks]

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
        [format "model_error_mv = %.4f" [expr {abs(-0.45e-3 - $expected) / 10.0 * 1e3}]] \
        "settle_tau_ns = 57.71" \
        "model_tau_ns = 24.60" \
        "cmp_delay_ns = 2.100"] \n]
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

test trim-8.10 {bench with a block deck failing} -body {
    lassign [bench [dict remove $known model_mixer]] status output message
    list $status $output $message
} -match glob -result {1 {} {trim: ngspice failed on model_mixer.sp: child process exited abnormally; see */model_mixer/model_mixer.log}}

test trim-8.11 {bench with no decision time from the comparator deck} -body {
    lassign [bench [dict replace $known comparator trim_comparator_no_delay.log]] status output message
    list $status $output $message
} -result {1 {} {trim: comparator printed no cmp_delay_ns}}

test trim-8.12 {times of every deck} -body {
    lassign [bench $known] status output message out
    read_text [file join $out cpu.txt]
} -result {tran1 analysis_s 92.8764
tran1 elapsed_s 93.417
comparator analysis_s 2.4123
comparator elapsed_s 21.05
model_baseband analysis_s 0.687
model_baseband elapsed_s 1.218
model_mixer analysis_s 1.983
model_mixer elapsed_s 2.26
tran2 analysis_s 29.93
tran2 elapsed_s 30.2
}

test trim-8.13 {refresh held low in every deck, decision time about the offset at two strobes} -body {
    lassign [bench $known] status output message out
    set found {}
    foreach deck {tran1 comparator tran2} {
        lappend found [regexp -line {^vrefresh trim_refresh 0 0$} [read_text [file join $out $deck.sp]]]
    }
    set text [read_text [file join $out comparator.sp]]
    foreach pattern {
        {^alter @vstepp\[pulse\] = \[ -0.0005 0.0005 50n 1n 1n 49n 100n \]$}
        {^alter @vstepn\[pulse\] = \[ 0.0005 -0.0005 50n 1n 1n 49n 100n \]$}
        {^meas tran delay_rise trig v\(cmp_clk\) val=\$&half rise=1 td=70n targ v\(cmp\) val=\$&half rise=1 td=70n$}
        {^meas tran delay_fall trig v\(cmp_clk\) val=\$&half rise=1 td=120n targ v\(cmp\) val=\$&half fall=1 td=120n$}
        {^vclk clk_src 0 pulse\(0 \{vdd\} 25n 100p 100p 24.9n 50n\)$}
    } {
        lappend found [regexp -line $pattern $text]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test trim-8.14 {the search takes the sample's block decks, not a typical set, and runs the model linear} -body {
    lassign [bench $known] status output message out
    set arguments [read_arguments [file join $out model.args]]
    lmap key {a0 rf_diff cf_diff c_node tau_zero tau_one tau_two k_mix q_port noise_density k3 v_limit cmp_delay_ns r_mix cmp_offset seed} {
        format "%s %.6g" $key [dict get $arguments $key]
    }
} -result {{a0 1000} {rf_diff 2000} {cf_diff 4e-12} {c_node 1e-11} {tau_zero 5.00012e-09} {tau_one 1.50001e-06} {tau_two 0} {k_mix 0.636624} {q_port 0.666667} {noise_density 2e-09} {k3 0} {v_limit 3.6} {cmp_delay_ns 2.1} {r_mix 219.756} {cmp_offset 0.0006} {seed 1}}

# model parameters from the sample's dc figures, checked against the model's own relations
proc model_figures {arguments} {
    set a0 [expr {double([dict get $arguments a0])}]
    set rf_diff [expr {double([dict get $arguments rf_diff])}]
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

test trim-9.4 {model keeps the block parameters and takes the comparator offset and seed} -body {
    set arguments [model_arguments {a0 1000 rf_diff 2000 k3 -0.01 cmp_offset 9} 0 20.0 6e-3 -2e-3 7]
    list [dict get $arguments k3] [dict get $arguments cmp_offset] [dict get $arguments seed]
} -result {-0.01 -2e-3 7}

test trim-9.5 {model without the ota gain} -body {
    model_arguments {rf_diff 2000} 0 20.0 6e-3 0 1
} -returnCodes error -result {the block parameters have no a0}

test trim-9.6 {noise gain at the ota gain} -body {
    model_arguments {a0 20 rf_diff 2000} 0 20.0 6e-3 0 1
} -returnCodes error -result {noise gain 20.0 is not below the ota gain 20.0}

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

# settling time constant
test trim-10.1 {time constant of three averages halving their steps} -body {
    numbers %.3f [expr {[settling_tau 26.3e-3 25.9e-3 25.7e-3 40e-9] * 1e9}] [expr {[settling_tau 0.2 0.6 0.8 40e-9] * 1e9}]
} -result {57.708 57.708}

test trim-10.2 {ratio and spacing set the time constant} -body {
    numbers %.3f [expr {[settling_tau 0.0 0.9 0.99 40e-9] * 1e9}] [expr {[settling_tau 0.0 0.9 0.99 20e-9] * 1e9}]
} -result {17.372 8.686}

test trim-10.3 {averages that move apart give no time constant} -body {
    settling_tau 0.010 0.011 0.013 40e-9
} -returnCodes error -errorCode TRIM -result {averages 0.01, 0.011, 0.013 V give no settling time constant}

test trim-10.4 {averages that turn back give no time constant} -body {
    settling_tau 0.010 0.012 0.011 40e-9
} -returnCodes error -errorCode TRIM -result {averages 0.01, 0.012, 0.011 V give no settling time constant}

test trim-10.5 {a first pair that stands still gives no time constant} -body {
    settling_tau 0.010 0.010 0.011 40e-9
} -returnCodes error -errorCode TRIM -result {averages 0.01, 0.01, 0.011 V give no settling time constant}

# model loop
test trim-11.1 {slowest rate of three real roots} -body {
    format %.9f [slowest_rate {6 11 6 1}]
} -result 1.000000000

test trim-11.2 {a complex pair slower than the real root} -body {
    format %.9f [slowest_rate {50 25 12 1}]
} -result 1.000000000

test trim-11.3 {a real root slower than the complex pair} -body {
    format %.9f [slowest_rate {2.5 6 2.5 1}]
} -result 0.500000000

test trim-11.4 {quadratic at the scale of the loop, with and without a zero cubic term} -body {
    numbers %.6e [slowest_rate {0.01 1.1e-9 1e-17}] [slowest_rate {0.01 1.1e-9 1e-17 0.0}]
} -result {1.000000e+07 1.000000e+07}

test trim-11.5 {linear} -body {
    slowest_rate {3 2}
} -result 1.5

test trim-11.6 {a root in the right half plane} -body {
    slowest_rate {1 -2 1}
} -returnCodes error -errorCode TRIM -result {the loop is not stable: characteristic coefficients 1 -2 1}

test trim-11.7 {no roots} -body {
    slowest_rate {5 0}
} -returnCodes error -errorCode TRIM -result {no roots of order 0: 5}

set loop {a0 89.1 r_mix 1010.1010101010101 rf_diff 1e4 cf_diff 0 c_node 1e-11 tau_zero 0 tau_one 1e-6 tau_two 0}

test trim-11.8 {model loop with poles at 10 and 100 Mrad/s} -body {
    format %.4f [expr {[model_tau $loop] * 1e9}]
} -result 100.0000

test trim-11.9 {model loop with one pole: tau_one (g + G) / (g + (1 + a0) G)} -body {
    format %.4f [expr {[model_tau {a0 99 r_mix 1000 rf_diff 1000 cf_diff 0 c_node 0 tau_zero 0 tau_one 1e-6 tau_two 0}] * 1e9}]
} -result 19.8020

test trim-11.10 {with a second ota pole the slowest root still solves the loop's equation} -body {
    set tau [model_tau [dict replace $loop tau_two 1e-9]]
    set s [expr {-1 / $tau}]
    set poles [expr {(1 + $s * 1e-6) * (1 + $s * 1e-9)}]
    set equation [expr {$poles * (9.9e-4 + $s * 1e-11) + ($poles + 89.1) * 1e-4}]
    list [format %.4f [expr {$tau * 1e9}]] [expr {abs($equation) < 1e-12}]
} -result {98.9988 1}

test trim-11.11 {model loop without a parameter} -body {
    model_tau [dict remove $loop tau_two]
} -returnCodes error -errorCode TRIM -result {the model parameters give no tau_two}

test trim-11.12 {model loop with a garbled parameter} -body {
    model_tau [dict replace $loop cf_diff 4p]
} -returnCodes error -errorCode TRIM -result {the model parameters give no cf_diff}

# model parameters of the block decks
proc case_table {name minimum} {
    global cases
    return [table [file join $cases $name] $minimum]
}

test trim-12.1 {switch conductance between and beyond the sweep's points} -body {
    set switch {{0 -1e-8} {0.5 0.01} {1.0 0.03}}
    numbers %.6g [conductance $switch 0.75] [conductance $switch 0.25] [conductance $switch -0.1] [conductance $switch 0] [conductance $switch 2.0]
} -result {0.02 0.005 0 0 0.03}

test trim-12.2 {ideal commutating switches: 2/pi behind ra + 2 rsw} -body {
    set mixer [mixer_parameters [case_table trim_model_switch.txt 20] [case_table trim_model_gates.txt 200] 915e6 50.0 1.8]
    list [numbers %.6f [dict get $mixer k_mix] [expr {2 / (520 * sin(acos(-1) / 520))}]] \
        [numbers %.6f {*}[dict values [dict remove $mixer k_mix]]]
} -result {{0.636624 0.636624} {50.000000 150.000000 0.666667}}

test trim-12.3 {source resistance counts once in r_mix} -body {
    set mixer [mixer_parameters [case_table trim_model_switch.txt 20] [case_table trim_model_gates.txt 200] 915e6 100.0 1.8]
    numbers %.6f [dict get $mixer r_mix] [dict get $mixer q_port]
} -result {200.000000 0.500000}

test trim-12.4 {lo record shorter than one period} -body {
    mixer_parameters [case_table trim_model_switch.txt 20] [lrange [case_table trim_model_gates.txt 200] 0 299] 915e6 50.0 1.8
} -returnCodes error -errorCode TRIM -result {the lo record holds 300 samples in one period}

test trim-12.5 {switches that never conduct} -body {
    mixer_parameters [lmap row [case_table trim_model_switch.txt 20] {list [lindex $row 0] 0.0}] \
        [case_table trim_model_gates.txt 200] 915e6 50.0 1.8
} -returnCodes error -errorCode TRIM -result {the switches never conduct: c1 0.0, y_bb 0.0}

test trim-12.6 {baseband cell, ota pole and zero, noise} -body {
    set cell [baseband_parameters [measurements model_baseband [read_text [file join $cases trim_model_baseband.log]] log] 1e6]
    lmap key {rf_diff cf_diff c_node a0 tau_zero tau_one tau_two noise_density} {format %.4g [dict get $cell $key]}
} -result {2000 4e-12 1e-11 1000 5e-09 1.5e-06 0 2e-09}

# a0 / A = (1 + j w tau_one) (1 + j w tau_two)
proc two_poles {tau_one tau_two} {
    set w [expr {2 * acos(-1) * 1e6}]
    set re [expr {1 - $w ** 2 * $tau_one * $tau_two}]
    set im [expr {$w * ($tau_one + $tau_two)}]
    set size [expr {$re ** 2 + $im ** 2}]
    return [dict create rf1_ohm 1000.0 rf2_ohm 1000.0 cf1_pf 8.0 cf2_pf 8.0 cbb1_pf 20.0 cbb2_pf 20.0 ota_dc 700.0 \
        ota_re [expr {700 * $re / $size}] ota_im [expr {-700 * $im / $size}] onoise_v 4e-8 gain_on 20.0]
}

test trim-12.7 {ota with two poles, given in either order} -body {
    set found {}
    foreach {first second} {1.5e-6 2e-8 2e-8 1.5e-6} {
        set cell [baseband_parameters [two_poles $first $second] 1e6]
        lappend found [lmap key {tau_zero tau_one tau_two} {format %.4g [dict get $cell $key]}]
    }
    set found
} -result {{0 1.5e-06 2e-08} {0 1.5e-06 2e-08}}

test trim-12.8 {ota phase leading at 1 MHz} -body {
    baseband_parameters [dict replace [two_poles 1.5e-6 2e-8] ota_im 50.0] 1e6
} -returnCodes error -errorCode TRIM -match glob -result {ota phase at 1 MHz is not lagging: a0 / A = * + j -*}

test trim-12.9 {baseband log without a capacitance} -body {
    baseband_parameters [dict remove [two_poles 1.5e-6 2e-8] cbb2_pf] 1e6
} -returnCodes error -errorCode TRIM -result {model_baseband printed no cbb2_pf}

# the cases hold y + k3 y^3 with k3 = -0.012 for two tones of 50 and 88.9 mV at y
proc cubic_term {a k3} {
    return [expr {$k3 * $a ** 3 / ($a + 2.25 * $k3 * $a ** 3) ** 3}]
}

test trim-12.10 {third-order term of an on-state two-tone} -body {
    set found {}
    foreach {level a} {low 0.05 high 0.0889} {
        set tones [two_tone [case_table trim_model_tones_$level.txt 2000]]
        lappend found [format %.8f [dict get $tones k3]] [format %.8f [cubic_term $a -0.012]] \
            [format %.6f [dict get $tones product_v]] [format %.6f [expr {0.75 * 0.012 * $a ** 3}]]
    }
    set found
} -result {-0.01200243 -0.01200243 0.000001 0.000001 -0.01200769 -0.01200769 0.000006 0.000006}

test trim-12.11 {expanding third-order term keeps its sign} -body {
    set rows [lmap row [case_table trim_model_tones_low.txt 2000] {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
    format %.8f [dict get [two_tone $rows] k3]
} -result -0.01200243

test trim-12.12 {output limit inside the sweep, one decibel of compression at the output found} -body {
    set points [lmap row [case_table trim_model_limit.txt 51] {list [expr {2 * [lindex $row 0]}] [lindex $row 1]}]
    set limit [output_limit [case_table trim_model_limit.txt 51]]
    set gain [expr {[tone_through $points 1e-4] / 1e-4}]
    set amplitude [expr {[dict get $limit compression_v] / $gain}]
    list [format %.5f [dict get $limit v_limit]] [format %.3f [expr {20 * log10([tone_through $points $amplitude] / ($gain * $amplitude))}]]
} -result {0.83572 -1.000}

test trim-12.13 {output still rising at the end of the sweep} -body {
    output_limit [lrange [case_table trim_model_limit.txt 51] 40 60]
} -returnCodes error -errorCode TRIM -result {the output reaches its extreme at the end of the sweep, not inside it}

test trim-12.14 {two-tone record without samples in the window} -body {
    two_tone [lrange [case_table trim_model_tones_low.txt 2000] 0 500]
} -returnCodes error -errorCode TRIM -result {the record holds 501 samples from 2e-6 to 7e-6 s}

test trim-12.15 {dac bits in amperes} -body {
    set values {dac_code0_ua -200 dac_bit0_ua 6.25 dac_bit1_ua 12.5 dac_bit2_ua 25 dac_bit3_ua 50 dac_bit4_ua 100 dac_bit5_ua 200}
    lmap {key value} [dac_parameters $values] {format "%s %.4g" $key $value}
} -result {{dac_code0 -0.0002} {dac_bit0 6.25e-06} {dac_bit1 1.25e-05} {dac_bit2 2.5e-05} {dac_bit3 5e-05} {dac_bit4 0.0001} {dac_bit5 0.0002}}

test trim-12.16 {dac log without a bit} -body {
    dac_parameters {dac_code0_ua -200 dac_bit0_ua 6.25 dac_bit1_ua 12.5 dac_bit2_ua 25 dac_bit4_ua 100 dac_bit5_ua 200}
} -returnCodes error -errorCode TRIM -result {dac printed no dac_bit3_ua}

test trim-12.17 {garbled table} -body {
    case_table trim_model_switch_garbled.txt 20
} -returnCodes error -errorCode TRIM -match glob -result {' 6.3000000000e-01 O.0000000000e+00' in */trim_model_switch_garbled.txt is not numeric}

test trim-12.18 {table shorter than wanted, and no table} -body {
    list [catch {case_table trim_model_limit.txt 200} first] $first [catch {case_table trim_model_none.txt 1} second] $second
} -match glob -result {1 {*/trim_model_limit.txt holds 101 rows, fewer than 200} 1 {no data in */trim_model_none.txt}}

test trim-12.19 {parameter table in order, rsw_ohm printed only} -body {
    set parameters {}
    parameter rsw_ohm 30.0 ohm "switch"
    parameter k_mix 0.69 "" "mixer"
    parameter a0 719.5 "" "ota"
    list [parameter_dict] [parameter_value a0] [parameter_table]
} -result {{k_mix 0.69 a0 719.5} 719.5 {{parameter rsw_ohm        30             ohm      switch} {parameter k_mix          0.69                    mixer} {parameter a0             719.5                   ota}}}

test trim-12.20 {parameter not in the table} -body {
    set parameters {}
    parameter_value k3
} -returnCodes error -errorCode TRIM -result {no model parameter k3}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
