#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]
source [file join [file dirname [info script]] model_parameters.tcl]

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

# time constant of the same three averages
proc settling_tau {first second third spacing} {
    set d1 [expr {$second - $first}]
    set d2 [expr {$third - $second}]
    if {$d1 == 0 || $d2 / $d1 <= 0 || $d2 / $d1 >= 1} {
        fail [format "averages %.6g, %.6g, %.6g V give no settling time constant" $first $second $third]
    }
    return [expr {-$spacing / log($d2 / $d1)}]
}

# slowest decay rate among the roots of c0 + c1 s + c2 s^2 + c3 s^3, every root in the left half plane
proc slowest_rate {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set order [expr {[llength $coefficients] - 1}]
    if {$order < 1 || $order > 3} {
        fail "no roots of order $order: $coefficients"
    }
    set scale [lindex $coefficients end]
    set normal [lmap coefficient $coefficients {expr {double($coefficient) / $scale}}]
    foreach coefficient $normal {
        if {$coefficient <= 0} {
            fail "the loop is not stable: characteristic coefficients $coefficients"
        }
    }
    set rates {}
    if {$order == 3} {
        # the real root by bisection below zero, then the quadratic that remains
        lassign $normal b0 b1 b2
        set low [expr {-1 - max($b0, $b1, $b2)}]
        set high 0.0
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {(($middle + $b2) * $middle + $b1) * $middle + $b0 > 0} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set root [expr {($low + $high) / 2}]
        lappend rates [expr {-$root}]
        set normal [list [expr {$b1 + ($b2 + $root) * $root}] [expr {$b2 + $root}] 1.0]
        set order 2
    }
    if {$order == 2} {
        lassign $normal b0 b1
        set discriminant [expr {$b1 ** 2 - 4 * $b0}]
        if {$discriminant < 0} {
            lappend rates [expr {$b1 / 2}]
        } else {
            lappend rates [expr {($b1 - sqrt($discriminant)) / 2}] [expr {($b1 + sqrt($discriminant)) / 2}]
        }
    } else {
        lappend rates [lindex $normal 0]
    }
    set slowest [tcl::mathfunc::min {*}$rates]
    if {$slowest <= 0} {
        fail "the loop is not stable: characteristic coefficients $coefficients"
    }
    return $slowest
}

proc polynomial_product {first second} {
    set result [lrepeat [expr {[llength $first] + [llength $second] - 1}] 0.0]
    for {set i 0} {$i < [llength $first]} {incr i} {
        for {set j 0} {$j < [llength $second]} {incr j} {
            lset result [expr {$i + $j}] [expr {[lindex $result $i+$j] + [lindex $first $i] * [lindex $second $j]}]
        }
    }
    return $result
}

proc polynomial_sum {first second} {
    set result {}
    for {set i 0} {$i < max([llength $first], [llength $second])} {incr i} {
        set a [expr {$i < [llength $first] ? [lindex $first $i] : 0.0}]
        set b [expr {$i < [llength $second] ? [lindex $second $i] : 0.0}]
        lappend result [expr {$a + $b}]
    }
    return $result
}

# slowest time constant of the model's loop: node x sees (s c_node + 1 / r_mix) + (1 + A) (1 / rf_diff
# + s cf_diff) with A = a0 (1 + s tau_zero) / ((1 + s tau_one) (1 + s tau_two))
proc model_tau {arguments} {
    foreach key {a0 r_mix rf_diff cf_diff c_node tau_zero tau_one tau_two} {
        if {![dict exists $arguments $key] || ![string is double -strict [dict get $arguments $key]]} {
            fail "the model parameters give no $key"
        }
        set $key [expr {double([dict get $arguments $key])}]
    }
    set poles [polynomial_product [list 1.0 $tau_one] [list 1.0 $tau_two]]
    set node [list [expr {1.0 / $r_mix}] $c_node]
    set feedback [list [expr {1.0 / $rf_diff}] $cf_diff]
    set gain [list $a0 [expr {$a0 * $tau_zero}]]
    set characteristic [polynomial_sum [polynomial_product $poles $node] \
        [polynomial_product [polynomial_sum $poles $gain] $feedback]]
    return [expr {1.0 / [slowest_rate $characteristic]}]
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

# model parameters: those of the block decks of this sample, with its dc figures with the lo running
# in place of theirs. r_mix gives the measured noise gain g / (1 + g / a0) with g = 1 + rf_diff / r_mix,
# the dac steps give the measured output step a0 (step / 2) / d with d = 1 / r_mix + (1 + a0) / rf_diff,
# zero trim current lies at code 31.5, and the offset gives the measured output at mid-code
proc model_arguments {blocks vout_search noise_gain step_out cmp_offset seed} {
    foreach key {a0 rf_diff} {
        if {![dict exists $blocks $key]} {
            fail "the block parameters have no $key"
        }
    }
    set a0 [expr {double([dict get $blocks a0])}]
    set rf_diff [expr {double([dict get $blocks rf_diff])}]
    if {$noise_gain >= $a0} {
        fail "noise gain $noise_gain is not below the ota gain $a0"
    }
    set loop [expr {$noise_gain / (1 - $noise_gain / $a0)}]
    set r_mix [expr {$rf_diff / ($loop - 1)}]
    set conductance [expr {1 / $r_mix + (1 + $a0) / $rf_diff}]
    set step [expr {2 * $step_out * $conductance / $a0}]
    set arguments $blocks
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
vstepp cmp_step_p cmp_src_p 0
vstepn cmp_step_n cmp_src_n 0
rcmpp cmp_step_p cmp_inp 100
rcmpn cmp_step_n cmp_inn 100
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

* trim code through the driver resistance of the logic, filter bypass open
[trim_sources $trim]
vrefresh trim_refresh 0 0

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
set f_if 1e6
set ra 50.0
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
set overdrive 1e-3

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
set settle_tau [settling_tau {*}[lmap read {1 2 3} {value $first vout_step_$read tran1}] $spacing]

# comparator offset by bisection on the transistors, each trial judged on the second decision
set control "save cmp cmp_clk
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
echo \"cmp_offset = \$&cmp_offset\"

* decision time as comparator.sp takes it: the overdrive about the offset reverses between strobes,
* and the clock edges at 75 and 125 ns must move cmp up and then down
let vp = 0.5 + cmp_offset / 2
let vn = 0.5 - cmp_offset / 2
alter vcmpp dc = \$&vp
alter vcmpn dc = \$&vn
alter @vstepp\[pulse\] = \[ [expr {-$overdrive / 2}] [expr {$overdrive / 2}] 50n 1n 1n 49n 100n \]
alter @vstepn\[pulse\] = \[ [expr {$overdrive / 2}] [expr {-$overdrive / 2}] 50n 1n 1n 49n 100n \]
tran 100p 135n
let half = vdd_level / 2
meas tran delay_rise trig v(cmp_clk) val=\$&half rise=1 td=70n targ v(cmp) val=\$&half rise=1 td=70n
meas tran delay_fall trig v(cmp_clk) val=\$&half rise=1 td=120n targ v(cmp) val=\$&half fall=1 td=120n
let cmp_delay_ns = 1e9 * max(delay_rise, delay_fall)
echo \"cmp_delay_ns = \$&cmp_delay_ns\""
set control "let vdd_level = $env(SIGNOFF_VDD)\n$control"
set comparator_deck [bench_deck "comparator offset" 0 [list 0 $mid_code] {0 0} bench $control]
set comparator [simulate comparator $comparator_deck]
set cmp_offset [comparator_offset [value $comparator cmp_offset comparator] $search_bound]

# the model's other parameters from the block decks of this sample
block_parameters $f_lo $f_if $ra 0
parameter cmp_delay_ns [value $comparator cmp_delay_ns comparator] ns "comparator deck: decision time for 1 mV"

# search by popmix_cal on the model, set to the figures above
set vvp [file join $dir popmix_model.vvp]
compile_model $vvp
set vout_search [search_output $vout_mid $noise_gain $injected_mv]
set arguments [model_arguments [parameter_dict] $vout_search $noise_gain $step_out \
    $cmp_offset [expr {$seed eq "" ? 1 : $seed}]]
set model_tau [model_tau $arguments]
set plusargs [lmap {key value} $arguments {string cat + $key = $value}]
set channel [open [file join $dir model.args] w]
puts $channel [join $plusargs "\n"]
close $channel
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
puts [format "settle_tau_ns = %.2f" [expr {$settle_tau * 1e9}]]
puts [format "model_tau_ns = %.2f" [expr {$model_tau * 1e9}]]
puts [format "cmp_delay_ns = %.3f" [dict get $arguments cmp_delay_ns]]

set channel [open [file join $dir cpu.txt] w]
foreach {run values} [list tran1 $first comparator $comparator {*}$block_runs tran2 $second] {
    foreach key {analysis_s elapsed_s} {
        puts $channel "$run $key [expr {[dict exists $values $key] ? [dict get $values $key] : "unknown"}]"
    }
}
close $channel
