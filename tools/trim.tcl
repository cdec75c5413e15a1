#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

proc fail {message} {
    throw TRIM $message
}

# arithmetic

# whole periods ending at end
proc window {end period count} {
    set from [expr {$end - $count * $period}]
    if {$from < 0} {
        fail "$count periods of $period s ending at $end s start before time zero"
    }
    return [list $from $end]
}

# final value of a segment from three averages a fixed spacing apart: the baseband settles with one
# dominant pole, so the differences fall by a fixed ratio and their sum to infinity is added. A change
# below floor between the last two counts as settled.
proc settle {first second third floor ratio_limit} {
    set d1 [expr {$second - $first}]
    set d2 [expr {$third - $second}]
    if {abs($d2) <= $floor} {
        return $third
    }
    if {$d1 == 0 || $d2 / $d1 <= 0 || $d2 / $d1 >= $ratio_limit} {
        fail [format "averages %.6g, %.6g, %.6g V do not settle as one pole" $first $second $third]
    }
    set ratio [expr {$d2 / $d1}]
    return [expr {$third + $d2 * $ratio / (1 - $ratio)}]
}

proc noise_gain {vout_mid vout_probe probe} {
    set gain [expr {($vout_probe - $vout_mid) / $probe}]
    if {$gain < 1.0} {
        fail "noise gain of $gain from the [format %g [expr {$probe * 1e3}]] mV probe: the baseband does not amplify"
    }
    return $gain
}

proc step_per_code {vout_mid vout_step codes} {
    set step [expr {($vout_step - $vout_mid) / $codes}]
    if {$step == 0} {
        fail "mid-code plus $codes left the output where it was: the trim dac does not act"
    }
    return $step
}

proc comparator_offset {offset bound} {
    if {abs($offset) > 0.97 * $bound} {
        fail "comparator offset search ended at its bound, [expr {$offset * 1e3}] mV"
    }
    return $offset
}

proc search_output {vout_mid noise_gain injected_mv} {
    return [expr {$vout_mid + $noise_gain * $injected_mv * 1e-3}]
}

proc predicted_code {mid_code vout step} {
    if {$step == 0} {
        fail "a zero step per code predicts no code"
    }
    return [expr {$mid_code - $vout / $step}]
}

proc expected_output {vout step code mid_code} {
    return [expr {$vout + $step * ($code - $mid_code)}]
}

# figures referred to the ota input
proc figures {vout_mid vout_trimmed expected noise_gain step code predicted} {
    set result {}
    dict set result residual_mv [expr {abs($vout_trimmed) / $noise_gain * 1e3}]
    # mid-code leaves one unit on bbp in the push-pull dac, so the offset with zero trim current lies
    # half a step below it, at code 31.5
    dict set result before_mv [expr {abs($vout_mid - $step / 2) / $noise_gain * 1e3}]
    dict set result code_error_lsb [expr {abs($code - $predicted)}]
    dict set result step_mv [expr {$step / $noise_gain * 1e3}]
    dict set result model_error_mv [expr {abs($vout_trimmed - $expected) / $noise_gain * 1e3}]
    return $result
}

# model parameters: the typical set, with the dc figures of this sample in place of its own. r_mix
# gives the measured noise gain g / (1 + g / a0) with g = 1 + rf_diff / r_mix, the dac steps give the
# measured output step a0 (step / 2) / d with d = 1 / r_mix + (1 + a0) / rf_diff, zero trim current
# lies at code 31.5, and the offset gives the measured output at mid-code
proc model_arguments {typical vout_search noise_gain step_out cmp_offset seed} {
    foreach key {a0 rf_diff} {
        if {![dict exists $typical $key]} {
            fail "the typical model parameters have no $key"
        }
    }
    set a0 [dict get $typical a0]
    set rf_diff [dict get $typical rf_diff]
    if {$noise_gain >= $a0} {
        fail "noise gain $noise_gain is not below the ota gain $a0"
    }
    set loop [expr {$noise_gain / (1 - $noise_gain / $a0)}]
    set r_mix [expr {$rf_diff / ($loop - 1)}]
    set conductance [expr {1 / $r_mix + (1 + $a0) / $rf_diff}]
    set step [expr {2 * $step_out * $conductance / $a0}]
    set arguments $typical
    dict set arguments r_mix $r_mix
    dict set arguments dac_code0 [expr {-31.5 * $step}]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set arguments dac_bit$bit [expr {(1 << $bit) * $step}]
    }
    dict set arguments offset [expr {($vout_search - $a0 * $step / 4 / $conductance) / $noise_gain}]
    dict set arguments cmp_offset $cmp_offset
    dict set arguments seed $seed
    return $arguments
}

# decks

# rebuild the body of popmix from cells/popmix.spice in the same instance order, so that every
# deck of one sample draws the same mismatch. The ota's bbp pin moves behind the bench source
# vinj, and the comparator inputs can be taken out to bench sources.
proc wiring {comparator_inputs} {
    global root
    set channel [open [file join $root cells popmix.spice]]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    if {![regexp {(?i)\n\.subckt\s+popmix\s[^\n]*\n(.*?)\n\.ends\s+popmix\M} "\n$text" -> body]} {
        fail "cells/popmix.spice has no subcircuit popmix"
    }
    set lines {}
    set found {}
    foreach line [split $body "\n"] {
        set line [string trim [regsub {\s[;$].*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words end] {
            popmix_ota {
                lset words 1 ota_inp
                lappend found ota
            }
            popmix_comparator {
                if {$comparator_inputs ne ""} {
                    lset words 1 [lindex $comparator_inputs 0]
                    lset words 2 [lindex $comparator_inputs 1]
                }
                lappend found comparator
            }
        }
        lappend lines [join $words]
    }
    if {[lsort $found] ne {comparator ota}} {
        fail "cells/popmix.spice must hold exactly one popmix_ota and one popmix_comparator"
    }
    return [join $lines "\n"]
}

proc pwl {levels} {
    global edge
    if {[llength $levels] == 2} {
        return "dc [lindex $levels 1]"
    }
    set points [list 0 [lindex $levels 1]]
    foreach {time level} [lrange $levels 2 end] {
        lappend points $time [lindex $points end] [expr {$time + $edge}] $level
    }
    return "pwl([join $points])"
}

proc trim_sources {changes} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set levels {}
        foreach {time code} $changes {
            lappend levels $time [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        }
        lappend lines "vtrim$bit trim${bit}_src 0 [pwl $levels]" "rtrim$bit trim${bit}_src trim$bit 500"
    }
    return [join $lines "\n"]
}

proc bench_deck {title lo_running trim injection comparator control} {
    global header netlist root f_lo
    set lo_start [expr {$lo_running ? 0 : 1}]
    if {$comparator eq "bench"} {
        set inputs {cmp_inp cmp_inn}
        set clock "* comparator inputs from the bench at 0.5 V common mode, clocked at 20 MHz
vcmpp cmp_src_p 0 dc 0.5
vcmpn cmp_src_n 0 dc 0.5
rcmpp cmp_src_p cmp_inp 100
rcmpn cmp_src_n cmp_inn 100
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)"
    } else {
        set inputs {}
        set clock "* comparator clock held low\nvclk clk_src 0 0"
    }
    return "trim bench: $title
.option klu
.include $header
.include $netlist
.include [file join $root cells popmix.spice]

* supply and bias
vdd vdd 0 {vdd}
vvss vss 0 0
iib vdd ibias 50u

* lo, static where lo_start lies beyond the run, and a quiet antenna
.param f_lo=$f_lo f_if=1e6 a_emf=0 tone_start=0 lo_start=$lo_start
.include [file join $root benches receiver_sources.inc]

$clock
rclk clk_src cmp_clk 200

* trim code through the driver resistance of the logic
[trim_sources $trim]

* offset injected in series with the ota's bbp input
vinj ota_inp bbp [pwl $injection]

[wiring $inputs]

.control
$control
rusage all
.endc
.end
"
}

proc simulate {name deck} {
    global dir
    set path [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set status [catch {exec ngspice -b $path >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed on $name.sp: [lindex [split $message \n] 0]; see $log"
    }
    return [measurements $name $text $log]
}

# averages ending spacing apart, the last at end
proc averages {name end} {
    global t_lo lo_periods spacing
    set cards {}
    foreach read {1 2 3} {
        lassign [window [expr {$end - (3 - $read) * $spacing}] $t_lo $lo_periods] from to
        lappend cards "meas tran ${name}_$read avg vout from=$from to=$to"
    }
    return [join $cards "\n"]
}

proc settled {values name run} {
    global settled_floor ratio_limit
    lassign [lmap read {1 2 3} {value $values ${name}_$read $run}] first second third
    return [settle $first $second $third $settled_floor $ratio_limit]
}

# bench

# tests source this file for its procedures alone
if {[info script] ne $::argv0} {
    return
}

# on the bench a failure ends the run with its message alone
proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

lassign [dict values [signoff_paths]] root dir header netlist
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
if {$seed ne "" && ![string is integer -strict $seed]} {
    fail "SIGNOFF_SEED '$seed' is not a whole number"
}

# bench settings
set f_lo 915e6
set t_lo [expr {1.0 / $f_lo}]
set segment 200e-9
set lo_periods 9
set spacing 40e-9
set settled_floor 10e-6
set ratio_limit 0.9
set probe_mv 1.0
set step_codes 8
set mid_code 32
set edge 100e-12
set search_bound 32e-3
set search_trials 6

# known offset added at the ota input for the search and the residual, fixed by the seed
set injected_mv [lindex {4.0 -4.0 6.0 -6.0} [expr {$seed eq "" ? 0 : $seed % 4}]]

# first transient: mid-code, 1 mV probe at the ota input, mid-code plus 8
set t1 $segment
set t2 [expr {2 * $segment}]
set t3 [expr {3 * $segment}]
set probe [expr {$probe_mv * 1e-3}]
set control "save outp outn
tran 250p $t3 0 250p
let vout = v(outp) - v(outn)
[averages vout_mid $t1]
[averages vout_probe $t2]
[averages vout_step $t3]"
set first [simulate tran1 [bench_deck "offset, noise gain and step" 1 \
    [list 0 $mid_code $t2 [expr {$mid_code + $step_codes}]] [list 0 0 $t1 $probe $t2 0] popmix $control]]
set vout_mid [settled $first vout_mid tran1]
set vout_probe [settled $first vout_probe tran1]
set vout_step [settled $first vout_step tran1]
set noise_gain [noise_gain $vout_mid $vout_probe $probe]
set step_out [step_per_code $vout_mid $vout_step $step_codes]

# comparator offset by bisection on the transistors, each trial judged on the second decision
set control "save cmp
let low = -$search_bound
let high = $search_bound
let trial = 0
while trial < $search_trials
  let vid = (low + high) / 2
  let vp = 0.5 + vid / 2
  let vn = 0.5 - vid / 2
  alter vcmpp dc = \$&vp
  alter vcmpn dc = \$&vn
  tran 100p 100n
  meas tran decision find v(cmp) at=100n
  if decision > vdd_level / 2
    let high = vid
  else
    let low = vid
  end
  destroy all
  let trial = trial + 1
end
let cmp_offset = (low + high) / 2
echo \"cmp_offset = \$&cmp_offset\""
set control "let vdd_level = $env(SIGNOFF_VDD)\n$control"
set comparator_deck [bench_deck "comparator offset" 0 [list 0 $mid_code] {0 0} bench $control]
set comparator [simulate comparator $comparator_deck]
set cmp_offset [comparator_offset [value $comparator cmp_offset comparator] $search_bound]

# search by popmix_cal on the model, set to the figures above
set vvp [file join $dir popmix_model.vvp]
compile_model $vvp
set vout_search [search_output $vout_mid $noise_gain $injected_mv]
set arguments [model_arguments [read_arguments model/popmix_model_tt.args] $vout_search $noise_gain $step_out \
    $cmp_offset [expr {$seed eq "" ? 1 : $seed}]]
set plusargs [lmap {key value} $arguments {string cat + $key = $value}]
set search [run_model $vvp [file join $dir search.log] $plusargs calibration +from_mv=0 +to_mv=0 +count=0]
set code [value $search cal0_code "the model"]
if {![string is integer -strict $code]} {
    fail "the model printed code $code"
}

# second transient: the chosen code with the injected offset
set injection [expr {$injected_mv * 1e-3}]
set control "save outp outn
tran 250p $segment 0 250p
let vout = v(outp) - v(outn)
[averages vout_trimmed $segment]"
set second [simulate tran2 [bench_deck "residual at code $code" 1 [list 0 $code] [list 0 $injection] popmix $control]]
set vout_trimmed [settled $second vout_trimmed tran2]

# figures
set predicted [predicted_code $mid_code $vout_search $step_out]
set expected [expected_output $vout_search $step_out $code $mid_code]
set figures [figures $vout_mid $vout_trimmed $expected $noise_gain $step_out $code $predicted]
puts [format "residual_mv = %.4f" [dict get $figures residual_mv]]
puts [format "before_mv = %.4f" [dict get $figures before_mv]]
puts [format "injected_mv = %.1f" $injected_mv]
puts "code = $code"
puts [format "code_error_lsb = %.3f" [dict get $figures code_error_lsb]]
puts [format "noise_gain = %.3f" $noise_gain]
puts [format "step_mv = %.4f" [dict get $figures step_mv]]
puts [format "cmp_offset_mv = %.3f" [expr {$cmp_offset * 1e3}]]
puts [format "model_error_mv = %.4f" [dict get $figures model_error_mv]]

set channel [open [file join $dir cpu.txt] w]
foreach {run values} [list tran1 $first comparator $comparator tran2 $second] {
    foreach key {analysis_s elapsed_s} {
        puts $channel "$run $key [expr {[dict exists $values $key] ? [dict get $values $key] : "unknown"}]"
    }
}
close $channel
