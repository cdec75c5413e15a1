#!/usr/bin/env tclsh

set usage "usage: tclsh tools/tone.tcl -lo F_LO -if F_IF -from T0 -to T1 ?-z0 50? FILE"
set columns {time vport iport vout}
set min_rows 2
set min_samples_per_period 20
set max_step_share 0.05
set period_tolerance 1e-3
set zero_ratio 1e-4
set series_limit 1e-2

proc fail {message} {
    puts stderr "tone: $message"
    exit 1
}

proc number {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        fail "$what: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    set scale [dict get $scales [string tolower $suffix]]
    if {[regexp {^[-+.0-9]+$} $mantissa]} {
        # 200n read as 200e-9, not 200 * 1e-9, so that it meets the time printed by ngspice exactly
        return [expr {double("${mantissa}e[expr {round(log10($scale))}]")}]
    }
    return [expr {$mantissa * $scale}]
}

# options
set options {-z0 50}
set file ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word in {-lo -if -from -to -z0}} {
        if {$i + 1 >= [llength $argv]} {
            fail "$word needs a value\n$usage"
        }
        dict set options $word [number [lindex $argv [incr i]] $word]
    } elseif {[string match -* $word]} {
        fail "unknown option $word\n$usage"
    } elseif {$file ne ""} {
        fail "more than one file given\n$usage"
    } else {
        set file $word
    }
}
foreach option {-lo -if -from -to} {
    if {![dict exists $options $option]} {
        fail "$option is missing\n$usage"
    }
}
if {$file eq ""} {
    fail "no data file given\n$usage"
}
set f_lo [dict get $options -lo]
set f_if [dict get $options -if]
set f_rf [expr {$f_lo + $f_if}]
set t_from [dict get $options -from]
set t_to [dict get $options -to]
set z0 [dict get $options -z0]
if {$f_lo <= 0 || $f_if <= 0 || $z0 <= 0} {
    fail "-lo, -if and -z0 must be positive"
}
if {$t_from >= $t_to} {
    fail "window from $t_from to $t_to s is empty or reversed"
}

# header and rows
if {![file isfile $file] || ![file readable $file]} {
    fail "can't read $file: no such readable file"
}
if {[catch {open $file r} channel]} {
    fail "can't read $file: $channel"
}
set lines [split [read $channel] "\n"]
close $channel

set line_number 0
set header {}
foreach line $lines {
    incr line_number
    set header [regexp -all -inline {\S+} $line]
    if {$header ne ""} {
        break
    }
}
if {$header eq ""} {
    fail "$file is empty"
}
set positions {}
foreach name $columns {
    set position [lsearch -exact $header $name]
    if {$position < 0} {
        fail "$file has no column $name (header: $header)"
    }
    lappend positions $position
}

proc read_rows {file lines line_number header positions} {
    global columns data
    set width [llength $header]
    foreach name $columns {
        set data($name) {}
    }
    set previous -Inf
    foreach line [lrange $lines $line_number end] {
        incr line_number
        # a row holds only digits, signs, points, exponents and blanks, so it is read as a list
        if {[regexp {[^-+.0-9eE \t\r]} $line]} {
            foreach field [regexp -all -inline {\S+} $line] name $header {
                if {[regexp {[^-+.0-9eE]} $field]} {
                    fail "$file line $line_number: garbled number '$field' in column $name"
                }
            }
        }
        set fields [llength $line]
        if {$fields == 0} {
            continue
        }
        if {$fields != $width} {
            fail "$file line $line_number: $fields fields where the header has $width"
        }
        foreach name $columns position $positions {
            set text [lindex $line $position]
            if {![string is double -strict $text]} {
                fail "$file line $line_number: garbled number '$text' in column $name"
            }
            lappend data($name) [expr {double($text)}]
        }
        set time [lindex $data(time) end]
        if {$time < $previous} {
            fail "$file line $line_number: time $time s goes back from $previous s"
        }
        set previous $time
    }
}
read_rows $file $lines $line_number $header $positions
set count [llength $data(time)]
if {$count < $min_rows} {
    fail "$file has $count rows of data, at least $min_rows are needed"
}

# window
set t_first [lindex $data(time) 0]
set t_last [lindex $data(time) end]
if {$t_from < $t_first || $t_to > $t_last} {
    fail "window $t_from to $t_to s lies outside the data ($t_first to $t_last s)"
}
set span [expr {$t_to - $t_from}]
foreach {name frequency} [list LO $f_lo IF $f_if RF $f_rf] {
    set periods [expr {$span * $frequency}]
    if {abs($periods - round($periods)) > $period_tolerance || round($periods) < 1} {
        fail [format "window of %g s holds %.6f periods of the %s tone, not a whole number" $span $periods $name]
    }
}

set first 0
while {[lindex $data(time) $first] < $t_from} {
    incr first
}
set last [expr {$count - 1}]
while {[lindex $data(time) $last] > $t_to} {
    incr last -1
}
foreach name $columns {
    set window($name) [lrange $data($name) $first $last]
}

# edges falling between samples are interpolated
proc edge {time left right} {
    global data columns
    set t_left [lindex $data(time) $left]
    set t_right [lindex $data(time) $right]
    set share [expr {$t_right == $t_left ? 1.0 : ($time - $t_left) / ($t_right - $t_left)}]
    set values {}
    foreach name $columns {
        set a [lindex $data($name) $left]
        set b [lindex $data($name) $right]
        lappend values [expr {$name eq "time" ? $time : $a + $share * ($b - $a)}]
    }
    return $values
}
if {[lindex $window(time) 0] > $t_from} {
    foreach name $columns value [edge $t_from [expr {$first - 1}] $first] {
        set window($name) [linsert $window($name) 0 $value]
    }
}
if {[lindex $window(time) end] < $t_to} {
    foreach name $columns value [edge $t_to $last [expr {$last + 1}]] {
        lappend window($name) $value
    }
}

set rf_period [expr {1.0 / $f_rf}]
set largest_step 0.0
set t_a [lindex $window(time) 0]
foreach t_b [lrange $window(time) 1 end] {
    set largest_step [expr {max($largest_step, $t_b - $t_a)}]
    set t_a $t_b
}
set per_period [expr {([llength $window(time)] - 1) / ($span * $f_rf)}]
# a twentieth of the RF period at most, so that the correction below stays small
if {$per_period < $min_samples_per_period || $largest_step > $max_step_share * $rf_period} {
    fail [format "window holds too few samples per period of the RF tone (%.1f on average, largest step %.3g of a period)" \
        $per_period [expr {$largest_step / $rf_period}]]
}

# the samples are joined by straight lines and each segment is integrated exactly against
# the complex exponential, so an uneven time grid needs no resampling. The result is one
# complex weight a sample, and a phasor is the weighted sum.
proc weights {frequency} {
    global window span series_limit
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set w_re {}
    set w_im {}
    set carry_re 0.0
    set carry_im 0.0
    set t_a [lindex $window(time) 0]
    foreach t_b [lrange $window(time) 1 end] {
        set h [expr {$t_b - $t_a}]
        set theta [expr {$omega * $h}]
        if {$theta < $series_limit} {
            set theta2 [expr {$theta * $theta}]
            set a_re [expr {1.0 - $theta2 / 6.0}]
            set a_im [expr {-$theta / 2.0 + $theta * $theta2 / 24.0}]
            set b_re [expr {0.5 - $theta2 / 8.0}]
            set b_im [expr {-$theta / 3.0 + $theta * $theta2 / 30.0}]
        } else {
            # a = (1 - exp(-j theta)) / (j theta), b = (a - exp(-j theta)) / (j theta)
            set c [expr {cos($theta)}]
            set s [expr {sin($theta)}]
            set a_re [expr {$s / $theta}]
            set a_im [expr {($c - 1.0) / $theta}]
            set b_re [expr {($a_im + $s) / $theta}]
            set b_im [expr {($c - $a_re) / $theta}]
        }
        set phase [expr {-$omega * $t_a}]
        set e_re [expr {2.0 * $h / $span * cos($phase)}]
        set e_im [expr {2.0 * $h / $span * sin($phase)}]
        lappend w_re [expr {$carry_re + $e_re * ($a_re - $b_re) - $e_im * ($a_im - $b_im)}]
        lappend w_im [expr {$carry_im + $e_re * ($a_im - $b_im) + $e_im * ($a_re - $b_re)}]
        set carry_re [expr {$e_re * $b_re - $e_im * $b_im}]
        set carry_im [expr {$e_re * $b_im + $e_im * $b_re}]
        set t_a $t_b
    }
    lappend w_re $carry_re
    lappend w_im $carry_im
    return [list $w_re $w_im]
}

proc phasor {values weights} {
    lassign $weights w_re w_im
    set re 0.0
    set im 0.0
    foreach x $values a $w_re b $w_im {
        set re [expr {$re + $x * $a}]
        set im [expr {$im + $x * $b}]
    }
    return [list $re $im]
}

proc magnitude {phasor} {
    lassign $phasor re im
    return [expr {hypot($re, $im)}]
}

proc largest {values} {
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}

# the straight lines between samples scale a tone by about 1 - (omega h)^2 / 12 for a step h. The
# weights applied to a unit tone on the same grid give that scale exactly, and the weights are divided
# by it once, so that every phasor taken with them is corrected
proc normalised {frequency weights} {
    global window
    lassign $weights w_re w_im
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set g_re 0.0
    set g_im 0.0
    foreach t $window(time) a $w_re b $w_im {
        set c [expr {cos($omega * $t)}]
        set s [expr {sin($omega * $t)}]
        set g_re [expr {$g_re + ($a * $c - $b * $s) / 2.0}]
        set g_im [expr {$g_im + ($a * $s + $b * $c) / 2.0}]
    }
    set g_squared [expr {$g_re * $g_re + $g_im * $g_im}]
    set n_re {}
    set n_im {}
    foreach a $w_re b $w_im {
        lappend n_re [expr {($a * $g_re + $b * $g_im) / $g_squared}]
        lappend n_im [expr {($b * $g_re - $a * $g_im) / $g_squared}]
    }
    return [list $n_re $n_im]
}

set rf_weights [normalised $f_rf [weights $f_rf]]
set v_rf [phasor $window(vport) $rf_weights]
set i_rf [phasor $window(iport) $rf_weights]
set v_if [phasor $window(vout) [normalised $f_if [weights $f_if]]]
foreach {phasor name message} [list \
    $v_rf vport "zero port voltage at the RF tone" \
    $i_rf iport "zero port current at the RF tone" \
    $v_if vout "no IF tone in vout"] {
    if {[magnitude $phasor] <= $zero_ratio * [largest $window($name)]} {
        fail $message
    }
}

# figures
lassign $v_rf v_re v_im
lassign $i_rf i_re i_im
set i_squared [expr {$i_re * $i_re + $i_im * $i_im}]
set z_re [expr {($v_re * $i_re + $v_im * $i_im) / $i_squared}]
set z_im [expr {($v_im * $i_re - $v_re * $i_im) / $i_squared}]
set reflection [expr {hypot($z_re - $z0, $z_im) / hypot($z_re + $z0, $z_im)}]
if {$reflection == 0} {
    fail "port is matched exactly, s11 has no finite value in dB"
}
puts [format "gain_db = %.4f" [expr {20.0 * log10([magnitude $v_if] / [magnitude $v_rf])}]]
puts [format "s11_db = %.4f" [expr {20.0 * log10($reflection)}]]
