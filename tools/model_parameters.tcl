package require math::complexnumbers

# parameter table, in the order of the model's argument file
set parameters {}

proc parameter {name value unit source} {
    global parameters
    lappend parameters [list $name $value $unit $source]
    return $value
}

proc parameter_value {name} {
    global parameters
    set entry [lsearch -inline -exact -index 0 $parameters $name]
    if {$entry eq ""} {
        fail "no model parameter $name"
    }
    return [lindex $entry 1]
}

# name and value of every entry that the model takes; rsw_ohm is printed only
proc parameter_dict {} {
    global parameters
    set result {}
    foreach entry $parameters {
        lassign $entry name value
        if {$name ne "rsw_ohm"} {
            dict set result $name $value
        }
    }
    return $result
}

proc parameter_table {} {
    global parameters
    return [lmap entry $parameters {
        lassign $entry name value unit source
        format "parameter %-14s %-14.6g %-8s %s" $name $value $unit $source
    }]
}

# decks

# a bench deck with the corner's header and netlist after its title, includes made absolute and
# rusage at the end of its control block unless it has one, run in a folder of its own
set block_runs {}

proc block_deck {bench {params {}}} {
    global root dir header netlist block_runs
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] "\n"]
    close $channel
    set folder [file join $dir $bench]
    file mkdir $folder
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach {name value} $params {
        lappend deck ".param $name=$value"
    }
    set rusage [expr {[lsearch -regexp $lines {^\s*rusage\M}] < 0}]
    foreach line [lrange $lines 1 end] {
        regsub -nocase {^\.include\s+(cells|benches)/} $line ".include $root/\\1/" line
        if {$rusage && [regexp -nocase {^\.endc\M} $line]} {
            lappend deck "rusage all"
        }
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
    set values [measurements $bench $text $log]
    lappend block_runs $bench $values
    return $values
}

# numeric table written by wrdata with its names, header line skipped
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
        if {[catch {llength $line}]} {
            close $channel
            fail "'$line' in $path is not numeric"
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

# mixer

# switch conductance at a gate voltage, linear between the sweep's points and never negative
proc conductance {switch vgate} {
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
proc mixer_parameters {switch gates f_lo ra vdd} {
    set pi [expr {acos(-1)}]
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
        set ga [conductance $switch $lop]
        set gb [conductance $switch $lon]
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
    return [dict create rsw_ohm [expr {1.0 / [conductance $switch $vdd]}] k_mix [expr {$c1 / $y_bb}] \
        r_mix [expr {1.0 / $y_bb}] q_port [expr {$q0 / $samples}]]
}

# baseband

# passives of the baseband cell, the ota's gain across its inputs and the noise at the thevenin source
# a0 / A(j w) = 1 - w^2 tau_one tau_two + j w (tau_one + tau_two) with two poles, or
# (1 + j w tau_one) / (1 + j w tau_zero) with a pole and a zero, whichever the phase at f_if allows
proc baseband_parameters {values f_if} {
    set pi [expr {acos(-1)}]
    foreach name {rf1_ohm rf2_ohm cf1_pf cf2_pf cbb1_pf cbb2_pf ota_dc ota_re ota_im onoise_v gain_on} {
        set cell($name) [value $values $name model_baseband]
    }
    set result [dict create rf_diff [expr {$cell(rf1_ohm) + $cell(rf2_ohm)}] \
        cf_diff [expr {1e-12 / (1.0 / $cell(cf1_pf) + 1.0 / $cell(cf2_pf))}] \
        c_node [expr {1e-12 / (1.0 / $cell(cbb1_pf) + 1.0 / $cell(cbb2_pf))}] \
        a0 $cell(ota_dc)]

    set a0 $cell(ota_dc)
    set omega [expr {2 * $pi * $f_if}]
    set ota [math::complexnumbers::complex $cell(ota_re) $cell(ota_im)]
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
    dict set result tau_zero $tau_zero
    dict set result tau_one $tau_one
    dict set result tau_two $tau_two
    dict set result noise_density [expr {$cell(onoise_v) / $cell(gain_on)}]
    return $result
}

# phasor of one column of a uniform record at each frequency, over [from, to)
proc phasors {rows column frequencies from to} {
    set pi [expr {acos(-1)}]
    set result {}
    foreach frequency $frequencies {
        set re 0.0
        set im 0.0
        set count 0
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $from - 1e-12 || $time >= $to - 1e-12} {
                continue
            }
            set phase [expr {2 * $pi * $frequency * $time}]
            set re [expr {$re + [lindex $row $column] * cos($phase)}]
            set im [expr {$im - [lindex $row $column] * sin($phase)}]
            incr count
        }
        if {$count < 1000} {
            fail "the record holds $count samples from $from to $to s"
        }
        lappend result [expr {2 * $re / $count}] [expr {2 * $im / $count}]
    }
    return $result
}

# tones at 1.0 and 1.2 MHz, products at 0.8 and 1.4 MHz, one common period of 5 us after 2 us.
# The third-order term is the one that makes vout = y + k3 y^3 give the mean product for the mean tone,
# its sign that of the product against the tones' phases.
proc two_tone {rows} {
    lassign [phasors $rows 1 {1.0e6 1.2e6 0.8e6 1.4e6} 2e-6 7e-6] re1 im1 re2 im2 re_low im_low re_high im_high
    set tone [expr {(hypot($re1, $im1) + hypot($re2, $im2)) / 2}]
    set product [expr {(hypot($re_low, $im_low) + hypot($re_high, $im_high)) / 2}]
    if {$tone <= 0 || $product <= 0} {
        fail "the two-tone record holds no tones"
    }

    # 2 f1 - f2 against 2 phi1 - phi2, 2 f2 - f1 against 2 phi2 - phi1
    set phase1 [expr {atan2($im1, $re1)}]
    set phase2 [expr {atan2($im2, $re2)}]
    set alignment [expr {hypot($re_low, $im_low) * cos(atan2($im_low, $re_low) - 2 * $phase1 + $phase2)
                         + hypot($re_high, $im_high) * cos(atan2($im_high, $re_high) - 2 * $phase2 + $phase1)}]
    set sign [expr {$alignment < 0 ? -1.0 : 1.0}]
    return [dict create tone_v $tone product_v $product k3 [expr {$sign * 4.0 * $product / (3.0 * $tone ** 3)}]]
}

# fundamental of each of two equal tones of amplitude a through a static transfer, on a grid of phases
proc tone_through {points amplitude} {
    set pi [expr {acos(-1)}]
    set steps 64
    set sum 0.0
    for {set first 0} {$first < $steps} {incr first} {
        set angle [expr {2 * $pi * ($first + 0.5) / $steps}]
        for {set second 0} {$second < $steps} {incr second} {
            set input [expr {$amplitude * (cos($angle) + cos(2 * $pi * ($second + 0.5) / $steps))}]
            set sum [expr {$sum + [interpolate $points $input] * cos($angle)}]
        }
    }
    return [expr {2 * $sum / $steps ** 2}]
}

proc interpolate {points x} {
    set first [lindex $points 0 0]
    set step [expr {[lindex $points 1 0] - $first}]
    set position [expr {($x - $first) / $step}]
    if {$position < 0 || $position > [llength $points] - 1} {
        fail "two tones of [format %.4g $x] V leave the sweep"
    }
    set index [expr {min(int($position), [llength $points] - 2)}]
    set fraction [expr {$position - $index}]
    return [expr {(1 - $fraction) * [lindex $points $index 1] + $fraction * [lindex $points $index+1 1]}]
}

# output limit and the 1 dB two-tone compression from the static transfer against the emf. The
# compression is given as the output that the small-signal gain would give there, so that the model
# records can refer it to their own input.
proc output_limit {sweep} {
    set points [lmap row $sweep {list [expr {2 * [lindex $row 0]}] [lindex $row 1]}]
    set values [lmap row $points {lindex $row 1}]
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    foreach end {0 end} {
        if {[lindex $values $end] == $high || [lindex $values $end] == $low} {
            fail "the output reaches its extreme at the end of the sweep, not inside it"
        }
    }
    set limit [expr {min($high, -$low)}]

    set small [expr {1e-3 * [lindex $points end 0]}]
    set gain [expr {[tone_through $points $small] / $small}]
    if {$gain <= 1} {
        fail "static gain of $gain from the sweep: the baseband does not amplify"
    }
    set lower $small
    set upper [expr {[lindex $points end 0] / 2}]
    if {[tone_through $points $upper] / ($gain * $upper) > 10 ** (-1 / 20.0)} {
        fail "two tones of [format %.4g $upper] V across the sweep compress by less than 1 dB"
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {[tone_through $points $middle] / ($gain * $middle) > 10 ** (-1 / 20.0)} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [dict create v_limit $limit compression_v [expr {$gain * ($lower + $upper) / 2}]]
}

# trim dac and comparator

proc dac_parameters {values} {
    set result [dict create dac_code0 [expr {1e-6 * [value $values dac_code0_ua dac]}]]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set result dac_bit$bit [expr {1e-6 * [value $values dac_bit${bit}_ua dac]}]
    }
    return $result
}

# runs

# mixer, baseband and linearity from the model decks. The switches are measured at the
# receiver's baseband level, because their gate drive sets the conductance.
# linearity 0 leaves out the on-state two-tone for the offset searches, whose output stays within about
# 0.2 V, where the third-order term moves it by under 1% and the clip is far away
proc block_parameters {f_lo f_if ra {linearity 1}} {
    global dir env
    set baseband [block_deck model_baseband]
    block_deck model_mixer [list f_lo $f_lo v_bb [value $baseband bb_dc model_baseband]]
    set switch [table [file join $dir model_mixer model_switch.txt] 20]
    set gates [table [file join $dir model_mixer model_gates.txt] 200]

    set mixer [mixer_parameters $switch $gates $f_lo $ra $env(SIGNOFF_VDD)]
    parameter rsw_ohm [dict get $mixer rsw_ohm] ohm "model_mixer.sp: switch conductance at the gate at vdd"
    set source "model_mixer.sp: lo at the quad gates and switch conductance"
    foreach {name unit} {k_mix "" r_mix ohm q_port ""} {
        parameter $name [dict get $mixer $name] $unit $source
    }

    set cell [baseband_parameters $baseband $f_if]
    set source "model_baseband.sp: popmix_baseband admittances at 1 MHz"
    foreach {name unit} {rf_diff ohm cf_diff F c_node F} {
        parameter $name [dict get $cell $name] $unit $source
    }
    parameter a0 [dict get $cell a0] "" "model_baseband.sp: ota gain across its inputs at 1 kHz, on-state network"
    set source "model_baseband.sp: ota gain across its inputs at 1 kHz and 1 MHz"
    foreach name {tau_zero tau_one tau_two} {
        parameter $name [dict get $cell $name] s $source
    }
    parameter noise_density [dict get $cell noise_density] V/rtHz "model_baseband.sp: .noise at 1 MHz over the emf to output gain"

    if {$linearity} {
        linearity_parameters [value $baseband bb_dc model_baseband]
    } else {
        parameter k3 0.0 1/V^2 "none: the offset search stays far below compression"
        parameter v_limit [expr {2.0 * $env(SIGNOFF_VDD)}] V "none: twice the supply, far above the search's output"
    }
}

# on-state network at the if: two tones well below compression, then the output limit. The transistors'
# figures are kept for the model bench to compare with.
set two_tone_dbm {-43.0 -38.0}
set transistor_tones {}

proc linearity_parameters {v_bb} {
    global dir two_tone_dbm transistor_tones
    lassign $two_tone_dbm low_dbm high_dbm
    block_deck model_two_tone [list v_bb $v_bb low_dbm $low_dbm high_dbm $high_dbm]
    foreach level {low high} {
        set tones($level) [two_tone [table [file join $dir model_two_tone model_tones_$level.txt] 2000]]
    }
    set limit [output_limit [table [file join $dir model_two_tone model_limit.txt] 51]]

    set source "model_two_tone.sp: on-state two tones of $low_dbm dBm at the if"
    parameter k3 [dict get $tones(low) k3] 1/V^2 $source
    set source "model_two_tone.sp: static transfer of the on-state network past the clip"
    parameter v_limit [dict get $limit v_limit] V $source
    parameter compression_v [dict get $limit compression_v] V $source

    set transistor_tones [dict create low_dbm $low_dbm high_dbm $high_dbm]
    foreach level {low high} {
        dict set transistor_tones ${level}_tone_v [dict get $tones($level) tone_v]
        dict set transistor_tones ${level}_product_v [dict get $tones($level) product_v]
    }
}

proc dac_block {} {
    set bits [dac_parameters [block_deck dac]]
    parameter dac_code0 [dict get $bits dac_code0] A "dac.sp: code sweep into held nodes, code 0"
    for {set bit 0} {$bit < 6} {incr bit} {
        parameter dac_bit$bit [dict get $bits dac_bit$bit] A "dac.sp: code 2^$bit against code 0"
    }
}

proc comparator_block {} {
    set comparator [block_deck comparator]
    parameter cmp_offset [expr {1e-3 * [value $comparator cmp_offset_mv comparator]}] V "comparator.sp: offset search on the transistors"
    parameter cmp_delay_ns [value $comparator cmp_decision_ns comparator] ns "comparator.sp: decision time for 1 mV"
}
