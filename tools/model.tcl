#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]
source [file join [file dirname [info script]] model_parameters.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

lassign [dict values [signoff_paths]] root dir header netlist

# bench settings
set f_lo 915e6
set f_if 1e6
set ra 50.0
set noise_seed 11

# tone window of the rx run, which must lie inside the span that rx.sp saves
set tone_from 0.3e-6
set tone_to 1.3e-6

# block decks
block_parameters $f_lo $f_if $ra
dac_block
comparator_block

# transistor gain and offset with the lo running
set rx [block_deck rx [list f_lo $f_lo]]
if {[catch {exec tclsh [file join $root tools tone.tcl] -lo $f_lo -if $f_if -from $tone_from -to $tone_to \
        [file join $dir rx rx.txt] 2>@1} tone]} {
    fail "tone: $tone"
}
if {![regexp -line {^gain_db = (\S+)$} $tone -> gain_transistor]} {
    fail "tone printed no gain_db"
}

# ota offset that gives the rx output at mid-code: vout = a0 (i / d) + noise_gain offset, with
# d = 1 / r_mix + (1 + a0) / rf_diff
foreach name {a0 r_mix rf_diff} {
    set $name [expr {double([parameter_value $name])}]
}
set mid_current [expr {[parameter_value dac_code0] / 2 + [parameter_value dac_bit5] / 2}]
set conductance_node [expr {1.0 / $r_mix + (1 + $a0) / $rf_diff}]
set noise_gain [expr {(1 + $rf_diff / $r_mix) / (1 + (1 + $rf_diff / $r_mix) / $a0)}]
parameter offset [expr {([value $rx vout_dc rx] - $a0 * $mid_current / $conductance_node) / $noise_gain}] V \
    "rx.sp: output at mid-code with the lo running"
parameter seed $noise_seed "" "fixed"

# the model in icarus, with popmix_cal for the search
set vvp [file join $dir popmix_model.vvp]
compile_model $vvp
set arguments [lmap {name value} [parameter_dict] {string cat + $name = $value}]
set channel [open [file join $dir model.args] w]
puts $channel [join $arguments "\n"]
close $channel

proc model_run {mode args} {
    global vvp arguments dir
    return [run_model $vvp [file join $dir model_$mode.log] $arguments $mode {*}$args]
}

set gain [model_run gain]
set gain_model [value $gain gain_db "model gain"]

# two tones at the levels of the transistor two-tone, both well below compression: iip3 and im3 slope
proc model_two_tone {label args} {
    global two_tone_dbm vvp arguments dir
    lassign $two_tone_dbm low_dbm high_dbm
    set tones [run_model $vvp [file join $dir model_two_tone_$label.log] $arguments two_tone \
        +low_dbm=$low_dbm +high_dbm=$high_dbm +noiseless {*}$args]
    foreach level {low high} {
        set fundamental($level) [value $tones ${level}_fund_dbv "model two-tone"]
        set product($level) [value $tones ${level}_im3_dbv "model two-tone"]
        set floor($level) [value $tones ${level}_floor_dbv "model two-tone"]
        set input($level) [value $tones ${level}_level_dbm "model two-tone"]
    }
    set slope [expr {($product(high) - $product(low)) / ($input(high) - $input(low))}]
    set clearance [expr {$product(low) - $floor(low)}]
    if {$clearance < 20} {
        fail "third-order products of the model ($label) only [format %.1f $clearance] dB above the floor"
    }
    if {abs($slope - 3) > 0.3} {
        fail "third-order products of the model ($label) rise [format %.2f $slope] dB/dB, not near 3"
    }
    return [dict create iip3 [expr {$input(low) + ($fundamental(low) - $product(low)) / 2}] slope $slope \
        clearance $clearance low $input(low) high $input(high)]
}

set mixing [model_two_tone mixing]
set on_state [model_two_tone on_state +r_on=[expr {$ra + 2 * [parameter_value rsw_ohm]}]]

# the transistors' on-state two-tone of the same levels
lassign $two_tone_dbm low_dbm high_dbm
foreach level {low high} {
    set tone_dbv($level) [expr {20 * log10([dict get $transistor_tones ${level}_tone_v])}]
    set product_dbv($level) [expr {20 * log10([dict get $transistor_tones ${level}_product_v])}]
}
set slope_transistor [expr {($product_dbv(high) - $product_dbv(low)) / ($high_dbm - $low_dbm)}]
if {abs($slope_transistor - 3) > 0.3} {
    fail "third-order products of the transistors rise [format %.2f $slope_transistor] dB/dB, not near 3"
}
set iip3_transistor [expr {$low_dbm + ($tone_dbv(low) - $product_dbv(low)) / 2}]

# one search against the measured offset, traced for the datasheet
set calibration [model_run calibration +from_mv=0 +to_mv=0 +count=0 +trace=[file join $dir model_trace.txt]]

# parameters with the simulation that gave each
puts [join [parameter_table] "\n"]

puts [format "gain_db = %.4f" $gain_model]
puts [format "gain_transistor_db = %.4f" $gain_transistor]
puts [format "gain_error_db = %.4f" [expr {abs($gain_model - $gain_transistor)}]]
puts [format "cal_time_us = %.4f" [value $calibration cal0_time_us "model calibration"]]
puts "cal_code = [value $calibration cal0_code {model calibration}]"
puts [format "residual_mv = %.4f" [expr {abs([value $calibration cal0_residual_mv "model calibration"])}]]
puts [format "iip3_dbm = %.3f" [dict get $mixing iip3]]
puts [format "iip3_on_state_dbm = %.3f" [dict get $on_state iip3]]
puts [format "iip3_transistor_dbm = %.3f" $iip3_transistor]
puts [format "iip3_error_db = %.3f" [expr {abs([dict get $on_state iip3] - $iip3_transistor)}]]
puts [format "iip3_low_tone_dbm = %.2f" [dict get $mixing low]]
puts [format "iip3_high_tone_dbm = %.2f" [dict get $mixing high]]
puts [format "im3_slope = %.3f" [dict get $mixing slope]]
puts [format "im3_slope_on_state = %.3f" [dict get $on_state slope]]
puts [format "im3_slope_transistor = %.3f" $slope_transistor]
puts [format "im3_clearance_db = %.1f" [dict get $mixing clearance]]
puts [format "noise_gain = %.3f" $noise_gain]
