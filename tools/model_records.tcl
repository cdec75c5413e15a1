#!/usr/bin/env tclsh

source [file join [file dirname [info script]] command_bench.tcl]

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build model_records]
set output [file join $root doc model_records.rst]
set parameters [file join $root model popmix_model_tt.args]
file mkdir $work

# record settings
set low_dbm -45.0
set high_dbm -10.0
set step_db 2.5
set spectrum_dbm -25.0
set spectrum_us 200.0
set spectrum_step_hz 50e3
set spectrum_top_hz 5e6
set offset_from_mv -12.0
set offset_to_mv 12.0
set offset_count 241
set residual_limit_mv 2.0

set vvp [file join $work popmix_model.vvp]
compile_model $vvp
set typical [read_arguments $parameters]
if {![dict exists $typical compression_v]} {
    fail "$parameters gives no +compression_v"
}
set plusargs [lmap {name value} $typical {string cat + $name = $value}]

proc model_run {mode args} {
    global vvp plusargs work
    return [run_model $vvp [file join $work $mode.log] $plusargs $mode {*}$args]
}

# two-tone sweep
set levels [model_run levels +low_dbm=$low_dbm +high_dbm=$high_dbm +step_db=$step_db]
set sweep {}
for {set n 0} {[dict exists $levels level${n}_level_dbm]} {incr n} {
    set input [value $levels level${n}_level_dbm "two-tone sweep"]
    set fundamental [value $levels level${n}_fund_dbv "two-tone sweep"]
    set product [value $levels level${n}_im3_dbv "two-tone sweep"]
    set floor [value $levels level${n}_floor_dbv "two-tone sweep"]
    lappend sweep [list $input $fundamental $product $floor [expr {$input + ($fundamental - $product) / 2}]]
}
if {[llength $sweep] < 3} {
    fail "the two-tone sweep gave [llength $sweep] levels"
}

# the transistors' compression referred to the input by the small-signal gain of the lowest level
lassign [lindex $sweep 0] first_input first_fundamental
set compression_dbm [expr {20 * log10([dict get $typical compression_v]) - ($first_fundamental - $first_input)}]

# long spectrum of the output with two tones
set record [file join $work record.txt]
model_run record +level_dbm=$spectrum_dbm +length_us=$spectrum_us +record=$record
set channel [open $record]
gets $channel
set times {}
set samples {}
while {[gets $channel line] >= 0} {
    if {[llength $line] != 2 || ![number [lindex $line 0]] || ![number [lindex $line 1]]} {
        close $channel
        fail "'$line' in $record is not a time and a voltage"
    }
    lappend times [lindex $line 0]
    lappend samples [lindex $line 1]
}
close $channel
set count [llength $samples]
if {$count < 1000} {
    fail "the record holds $count samples"
}
set pi [expr {acos(-1)}]
set spectrum {}
for {set frequency $spectrum_step_hz} {$frequency <= $spectrum_top_hz + 1} {set frequency [expr {$frequency + $spectrum_step_hz}]} {
    set re 0.0
    set im 0.0
    foreach time $times sample $samples {
        set phase [expr {2 * $pi * $frequency * $time * 1e-6}]
        set re [expr {$re + $sample * cos($phase)}]
        set im [expr {$im + $sample * sin($phase)}]
    }
    lappend spectrum [list $frequency [expr {20 * log10(2 * hypot($re, $im) / $count * 1e-3)}]]
}

# calibration over many offsets
set calibration [model_run calibration +from_mv=$offset_from_mv +to_mv=$offset_to_mv +count=$offset_count]
set runs {}
for {set run 1} {$run <= $offset_count} {incr run} {
    lappend runs [list [value $calibration cal${run}_offset_mv "calibration"] \
        [value $calibration cal${run}_code "calibration"] [value $calibration cal${run}_sat "calibration"] \
        [value $calibration cal${run}_residual_mv "calibration"] [value $calibration cal${run}_time_us "calibration"]]
}

# document
proc row {args} {
    set first "   * - [lindex $args 0]"
    return [join [concat [list $first] [lmap cell [lrange $args 1 end] {string cat "     - " $cell}]] "\n"]
}

set lines {}
lappend lines "Model records" "=============" ""
lappend lines "This file is written by tools/model_records.tcl (\`make model-records\`) and is not edited by hand. Every figure below comes from the real-number model, model/popmix_model.sv, with the typical parameters of model/popmix_model_tt.args, which \`make model-args\` takes from the model bench at tt on the extracted core. These records are too long for the continuous integration, which runs the short forms in the model bench (two tones) and the trim_sweep bench (calibration over 13 offsets)." ""

lappend lines "Two-tone sweep" "--------------" ""
lappend lines "Two tones of equal available power at 1.0 and 1.2 MHz from the LO, 20 us windows, third-order products at 0.8 and 1.4 MHz, the noise floor read in the empty bin at 1.7 MHz. The IIP3 column is the level plus half the distance from the fundamental to the products. Where the products lie within 20 dB of the floor the IIP3 is not meaningful, and the slope column shows it." ""
lappend lines [format "Rows marked compressed lie at or above %.1f dBm a tone, where the transistors' outputs compress by 1 dB. The model bench at tt finds that point on the static transfer of the on-state network swept past the clip (model_two_tone.sp) and carries its output, as the small-signal gain would give it, in +compression_v (%.3f V a tone). The level is that output less the model's small-signal gain in the first row. Above it the model's hard output limit stands in for the transistors' clipping, so neither the products nor the IIP3 of those rows describe the receiver." $compression_dbm [dict get $typical compression_v]] ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
lappend lines [row "Tone level, dBm" "Fundamental, dBV" "IM3, dBV" "Floor, dBV" "IM3 above floor, dB" "IIP3, dBm" "IM3 slope, dB/dB" "Compressed"]
set previous {}
foreach entry $sweep {
    lassign $entry input fundamental product floor iip3
    set slope ""
    if {$previous ne ""} {
        set slope [format %.2f [expr {($product - [lindex $previous 2]) / ($input - [lindex $previous 0])}]]
    }
    lappend lines [row [format %.1f $input] [format %.2f $fundamental] [format %.2f $product] [format %.2f $floor] \
        [format %.1f [expr {$product - $floor}]] [format %.2f $iip3] $slope \
        [expr {$input >= $compression_dbm - 1e-9 ? "compressed" : ""}]]
    set previous $entry
}
lappend lines ""

lappend lines "Long spectrum" "-------------" ""
lappend lines [format "Output spectrum with two tones of %.0f dBm each at 1.0 and 1.2 MHz, %.0f us sampled every 5 ns, in %.0f kHz bins up to %.0f MHz. Bins under -120 dBV are left out." $spectrum_dbm $spectrum_us [expr {$spectrum_step_hz / 1e3}] [expr {$spectrum_top_hz / 1e6}]] ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
lappend lines [row "Frequency, MHz" "Output, dBV"]
foreach entry $spectrum {
    lassign $entry frequency level
    if {$level >= -120} {
        lappend lines [row [format %.2f [expr {$frequency / 1e6}]] [format %.2f $level]]
    }
}
lappend lines ""

set misses 0
set saturated 0
set worst_inside 0.0
foreach entry $runs {
    lassign $entry offset code sat residual
    if {abs($residual) > $residual_limit_mv} {
        incr misses
    }
    if {$sat} {
        incr saturated
    } else {
        set worst_inside [expr {max($worst_inside, abs($residual))}]
    }
}
lappend lines "Calibration over many offsets" "-----------------------------" ""
lappend lines [format "The search by popmix_cal on the model, from reset, against %d offsets at the OTA input from %.1f to %.1f mV. %d runs left more than %.1f mV, and %d ended with cal_sat high. Where cal_sat stayed low the worst residual was %.3f mV. The table lists every run that left more than %.1f mV or raised cal_sat." \
    $offset_count $offset_from_mv $offset_to_mv $misses $residual_limit_mv $saturated $worst_inside $residual_limit_mv] ""
lappend lines ".. list-table::" "   :header-rows: 1" ""
lappend lines [row "Offset, mV" "Code" "cal_sat" "Residual, mV" "Time from cal_en, us"]
foreach entry $runs {
    lassign $entry offset code sat residual time
    if {abs($residual) > $residual_limit_mv || $sat} {
        lappend lines [row [format %.2f $offset] $code $sat [format %.3f $residual] [format %.3f $time]]
    }
}

set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts "model_records: wrote $output"
