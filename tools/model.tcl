#!/usr/bin/env tclsh

package require math::complexnumbers
package require math::linearalgebra
source [file join [file dirname [info script]] command_bench.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

lassign [dict values [signoff_paths]] root dir header netlist

# bench settings
set pi [expr {acos(-1)}]
set f_lo 915e6
set f_if 1e6
set ra 50.0
set noise_seed 11
set low_dbm -25.0
set high_dbm -20.0
set sweep_from_mv -6.0
set sweep_to_mv 6.0
set sweep_count 13

# a bench deck with the corner's header and netlist after its title, includes made absolute, run in
# a folder of its own
proc simulate {bench {params {}}} {
    global root dir header netlist
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] "\n"]
    close $channel
    set folder [file join $dir $bench]
    file mkdir $folder
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach {name value} $params {
        lappend deck ".param $name=$value"
    }
    foreach line [lrange $lines 1 end] {
        regsub -nocase {^\.include\s+(cells|benches)/} $line ".include $root/\\1/" line
        lappend deck $line
    }
    set path [file join $folder $bench.sp]
    set channel [open $path w]
    puts $channel [join $deck "\n"]
    close $channel

    set log [file join $folder $bench.log]
    set started [clock milliseconds]
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b '$path'" >& $log} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir seconds.txt] a]
    puts $channel "$bench [expr {([clock milliseconds] - $started) / 1000.0}]"
    close $channel
    if {$status} {
        fail "ngspice failed on $bench.sp: [lindex [split $message \n] 0]; see $log"
    }
    return [measurements $bench $text $log]
}

proc table {path minimum} {
    if {[catch {open $path} channel]} {
        fail "no data in $path"
    }
    gets $channel
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                close $channel
                fail "'$line' in $path is not numeric"
            }
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < $minimum} {
        fail "$path holds [llength $rows] rows, fewer than $minimum"
    }
    return $rows
}

# parameter table, printed and kept in the run folder
set parameters {}
proc parameter {name value unit source} {
    global parameters
    lappend parameters [list $name $value $unit $source]
    return $value
}

# baseband level, passives, ota gain across its inputs and noise, on the on-state network
set baseband [simulate model_baseband]
# mixer: switch conductance against gate voltage, and the lo at the quad gates over one period
# the switches are measured at the baseband level of the receiver, because vgs sets their conductance
set mixer [simulate model_mixer [list f_lo $f_lo v_bb [value $baseband bb_dc model_baseband]]]
set switch [table [file join $dir model_mixer model_switch.txt] 20]
set gates [table [file join $dir model_mixer model_gates.txt] 200]

proc conductance {vgate} {
    global switch
    set first [lindex $switch 0 0]
    set step [expr {[lindex $switch 1 0] - $first}]
    set position [expr {($vgate - $first) / $step}]
    set last [expr {[llength $switch] - 1}]
    if {$position <= 0} {
        return [expr {max(0.0, [lindex $switch 0 1])}]
    }
    if {$position >= $last} {
        return [lindex $switch end 1]
    }
    set index [expr {int($position)}]
    set fraction [expr {$position - $index}]
    return [expr {max(0.0, (1 - $fraction) * [lindex $switch $index 1] + $fraction * [lindex $switch $index+1 1])}]
}

# through switches ga, crossed switches gb: i_rf = G v_rf - D v_bb and i_bb = D v_rf - G v_bb, with
# G = (ga + gb) / 2 and D = (ga - gb) / 2. With the source ra and v_bb held over a period, the baseband
# sees |c1| v_s - y_bb v_bb, where c1 is the fundamental of D / (1 + ra G) and y_bb the average of
# G - ra D^2 / (1 + ra G), and the port voltage at the tone is q0 v_s + ra |c1| v_bb.
set t_lo [expr {1.0 / $f_lo}]
set start [lindex $gates 0 0]
set real_part 0.0
set imaginary_part 0.0
set y_bb 0.0
set q0 0.0
set samples 0
foreach row $gates {
    lassign $row time lop lon
    if {$time >= $start + $t_lo * (1 - 1e-9)} {
        break
    }
    set ga [conductance $lop]
    set gb [conductance $lon]
    set common [expr {($ga + $gb) / 2}]
    set difference [expr {($ga - $gb) / 2}]
    set phase [expr {2 * $pi * ($time - $start) / $t_lo}]
    set real_part [expr {$real_part + $difference / (1 + $ra * $common) * cos($phase)}]
    set imaginary_part [expr {$imaginary_part + $difference / (1 + $ra * $common) * sin($phase)}]
    set y_bb [expr {$y_bb + $common - $ra * $difference ** 2 / (1 + $ra * $common)}]
    set q0 [expr {$q0 + 1.0 / (1 + $ra * $common)}]
    incr samples
}
if {$samples < 500} {
    fail "the lo record holds $samples samples in one period"
}
set c1 [expr {hypot($real_part, $imaginary_part) / $samples}]
set y_bb [expr {$y_bb / $samples}]
if {$y_bb <= 0 || $c1 <= 0} {
    fail "the switches never conduct: c1 $c1, y_bb $y_bb"
}
set rsw [expr {1.0 / [conductance $env(SIGNOFF_VDD)]}]
set source "model_mixer.sp: lo at the quad gates and switch conductance"
parameter rsw_ohm $rsw ohm "model_mixer.sp: switch conductance at the gate at vdd"
set k_mix [parameter k_mix [expr {$c1 / $y_bb}] "" $source]
set r_mix [parameter r_mix [expr {1.0 / $y_bb}] ohm $source]
set q_port [parameter q_port [expr {$q0 / $samples}] "" $source]

set source "model_baseband.sp: popmix_baseband admittances at 1 MHz"
foreach name {rf1_ohm rf2_ohm cf1_pf cf2_pf cbb1_pf cbb2_pf} {
    set cell($name) [value $baseband $name model_baseband]
}
set rf_diff [parameter rf_diff [expr {$cell(rf1_ohm) + $cell(rf2_ohm)}] ohm $source]
set cf_diff [parameter cf_diff [expr {1e-12 / (1 / $cell(cf1_pf) + 1 / $cell(cf2_pf))}] F $source]
set c_node [parameter c_node [expr {1e-12 / (1 / $cell(cbb1_pf) + 1 / $cell(cbb2_pf))}] F $source]
set a0 [parameter a0 [value $baseband ota_dc model_baseband] "" "model_baseband.sp: ota gain across its inputs at 1 kHz, on-state network"]

# a0 / A(j w) = 1 - w^2 tau_one tau_two + j w (tau_one + tau_two) with two poles, or
# (1 + j w tau_one) / (1 + j w tau_zero) with a pole and a zero, whichever the phase at 1 MHz allows
set omega [expr {2 * $pi * $f_if}]
set ota [math::complexnumbers::complex [value $baseband ota_re model_baseband] [value $baseband ota_im model_baseband]]
set ratio [math::complexnumbers::/ [math::complexnumbers::complex $a0 0] $ota]
set ratio_re [math::complexnumbers::real $ratio]
set ratio_im [math::complexnumbers::imag $ratio]
if {$ratio_im <= 0} {
    fail "ota phase at 1 MHz is not lagging: a0 / A = $ratio_re + j $ratio_im"
}
if {$ratio_re >= 1} {
    set tau_zero [expr {($ratio_re - 1) / ($omega * $ratio_im)}]
    set tau_one [expr {($ratio_im + $omega * $tau_zero * $ratio_re) / $omega}]
    set tau_two 0.0
} else {
    set sum [expr {$ratio_im / $omega}]
    set product [expr {(1 - $ratio_re) / $omega ** 2}]
    set discriminant [expr {$sum ** 2 - 4 * $product}]
    if {$discriminant < 0} {
        fail "ota gain at 1 MHz fits no two real poles"
    }
    set tau_zero 0.0
    set tau_one [expr {($sum + sqrt($discriminant)) / 2}]
    set tau_two [expr {($sum - sqrt($discriminant)) / 2}]
}
set source "model_baseband.sp: ota gain across its inputs at 1 kHz and 1 MHz"
parameter tau_zero $tau_zero s $source
parameter tau_one $tau_one s $source
parameter tau_two $tau_two s $source

# noise at the thevenin source: output density over the gain from the source emf, on-state network
set noise_density [parameter noise_density \
    [expr {[value $baseband onoise_v model_baseband] / [value $baseband gain_on model_baseband]}] V/rtHz \
    "model_baseband.sp: .noise at 1 MHz over the emf to output gain"]

# third-order term: odd part of the static transfer, fitted with a1 x + a3 x^3 + a5 x^5
set sweep [simulate model_sweep]
set points [table [file join $dir model_sweep model_sweep.txt] 11]
set rows {}
set targets {}
set count [llength $points]
for {set index 0} {$index < $count / 2} {incr index} {
    set emf [expr {2 * [lindex $points end-$index 0]}]
    if {abs($emf + 2 * [lindex $points $index 0]) > 1e-9} {
        fail "the sweep is not symmetric about zero"
    }
    set odd [expr {([lindex $points end-$index 1] - [lindex $points $index 1]) / 2}]
    lappend rows [list $emf [expr {$emf ** 3}] [expr {$emf ** 5}]]
    lappend targets $odd
}
lassign [math::linearalgebra::leastSquaresSVD $rows $targets] a1 a3 a5
if {$a1 <= 1} {
    fail "static gain of $a1 from the sweep: the baseband does not amplify"
}
set k3 [parameter k3 [expr {$a3 / $a1 ** 3}] 1/V^2 "model_sweep.sp: static transfer of the on-state network, odd part"]

# trim dac, bit by bit
set dac [simulate dac]
parameter dac_code0 [expr {1e-6 * [value $dac dac_code0_ua dac]}] A "dac.sp: code sweep into held nodes, code 0"
for {set bit 0} {$bit < 6} {incr bit} {
    parameter dac_bit$bit [expr {1e-6 * [value $dac dac_bit${bit}_ua dac]}] A "dac.sp: code 2^$bit against code 0"
}

# comparator
set comparator [simulate comparator]
parameter cmp_offset [expr {1e-3 * [value $comparator cmp_offset_mv comparator]}] V "comparator.sp: offset search on the transistors"
parameter cmp_delay_ns [value $comparator cmp_decision_ns comparator] ns "comparator.sp: decision time for 1 mV"

# transistor gain and offset with the lo running
set rx [simulate rx [list f_lo $f_lo]]
if {[catch {exec tclsh [file join $root tools tone.tcl] -lo $f_lo -if $f_if -from 0.5e-6 -to 1.5e-6 \
        [file join $dir rx rx.txt] 2>@1} tone]} {
    fail "tone: $tone"
}
if {![regexp -line {^gain_db = (\S+)$} $tone -> gain_transistor]} {
    fail "tone printed no gain_db"
}

# ota offset that gives the rx output at mid-code: vout = a0 (i / d) + noise_gain offset, with
# d = 1 / r_mix + (1 + a0) / rf_diff
set mid_current [expr {[lindex [lsearch -inline -index 0 $parameters dac_code0] 1] / 2 + [lindex [lsearch -inline -index 0 $parameters dac_bit5] 1] / 2}]
set conductance_node [expr {1.0 / $r_mix + (1 + $a0) / $rf_diff}]
set noise_gain [expr {(1 + $rf_diff / $r_mix) / (1 + (1 + $rf_diff / $r_mix) / $a0)}]
parameter offset [expr {([value $rx vout_dc rx] - $a0 * $mid_current / $conductance_node) / $noise_gain}] V \
    "rx.sp: output at mid-code with the lo running"
parameter seed $noise_seed "" "fixed"

# the model in icarus, with popmix_cal for the search
set vvp [file join $dir popmix_model.vvp]
compile_model $vvp
set arguments {}
foreach entry $parameters {
    lassign $entry name value
    if {$name ne "rsw_ohm"} {
        lappend arguments +$name=$value
    }
}
set channel [open [file join $dir model.args] w]
puts $channel [join $arguments "\n"]
close $channel

proc model_run {mode args} {
    global vvp arguments dir
    return [run_model $vvp [file join $dir model_$mode.log] $arguments $mode {*}$args]
}

set gain [model_run gain]
set gain_model [value $gain gain_db "model gain"]

set tones [model_run two_tone +low_dbm=$low_dbm +high_dbm=$high_dbm]
foreach level {low high} {
    set fundamental($level) [value $tones ${level}_fund_dbv "model two-tone"]
    set product($level) [value $tones ${level}_im3_dbv "model two-tone"]
    set floor($level) [value $tones ${level}_floor_dbv "model two-tone"]
    set input($level) [value $tones ${level}_level_dbm "model two-tone"]
}
set slope [expr {($product(high) - $product(low)) / ($input(high) - $input(low))}]
set clearance [expr {$product(low) - $floor(low)}]
if {$clearance < 20} {
    fail "third-order products only [format %.1f $clearance] dB above the noise"
}
if {abs($slope - 3) > 0.3} {
    fail "third-order products rise [format %.2f $slope] dB/dB, not near 3"
}
set iip3 [expr {$input(low) + ($fundamental(low) - $product(low)) / 2}]

set calibration [model_run calibration +from_mv=$sweep_from_mv +to_mv=$sweep_to_mv +count=$sweep_count \
    +trace=[file join $dir model_trace.txt]]
set worst 0.0
set saturated 0
for {set run 1} {$run <= $sweep_count} {incr run} {
    set worst [expr {max($worst, abs([value $calibration cal${run}_residual_mv "model calibration"]))}]
    incr saturated [value $calibration cal${run}_sat "model calibration"]
}

# parameters with the simulation that gave each
foreach entry $parameters {
    lassign $entry name value unit source
    puts [format "parameter %-14s %-14.6g %-8s %s" $name $value $unit $source]
}

puts [format "gain_db = %.4f" $gain_model]
puts [format "gain_transistor_db = %.4f" $gain_transistor]
puts [format "gain_error_db = %.4f" [expr {abs($gain_model - $gain_transistor)}]]
puts [format "cal_time_us = %.4f" [value $calibration cal0_time_us "model calibration"]]
puts "cal_code = [value $calibration cal0_code {model calibration}]"
puts [format "residual_mv = %.4f" [expr {abs([value $calibration cal0_residual_mv "model calibration"])}]]
puts [format "residual_worst_mv = %.4f" $worst]
puts "saturated_runs = $saturated"
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "iip3_low_tone_dbm = %.2f" $input(low)]
puts [format "iip3_high_tone_dbm = %.2f" $input(high)]
puts [format "im3_slope = %.3f" $slope]
puts [format "im3_clearance_db = %.1f" $clearance]
puts [format "noise_gain = %.3f" $noise_gain]
