package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools tone.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tone_test_[pid]]
file mkdir $scratch

set pi [expr {acos(-1.0)}]
set f_lo 915e6
set f_if 5e6

proc tone {args} {
    global tool
    set status [catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output]
    return [list $status [string trim [regsub {child process exited abnormally$} $output ""]]]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc s11_of {z_re z_im z0} {
    return [expr {20.0 * log10(hypot($z_re - $z0, $z_im) / hypot($z_re + $z0, $z_im))}]
}

# writes the columns of a receiver run on an uneven grid. The RF tone has amplitude a and
# phase phi at f_lo + f_if, the port impedance there is z; an image tone, LO feedthrough
# and DC ride along and must be rejected. Outside the window [inside_from, inside_to] every
# tone is scaled by outside.
proc write_run {path args} {
    global pi f_lo f_if
    set setting [dict merge {
        a 0.01 phi 0.7 z_re 45.0 z_im 8.0 gain 28.0 psi -1.1
        image 0.005 image_z_re 90.0 image_z_im -30.0 lo 0.02 dc 0.003
        from 0.0 to 200e-9 inside_from 0.0 inside_to 1.0 outside 1.0
        min_step 2e-12 max_step 10e-12 seed 11 current_sign 1.0 f_lo 915e6
        hole_at -1.0 hole 0.0
    } $args]
    dict with setting {}
    set w_rf [expr {2 * $pi * ($f_lo + $f_if)}]
    set w_image [expr {2 * $pi * ($f_lo - $f_if)}]
    set w_lo [expr {2 * $pi * $f_lo}]
    set w_if [expr {2 * $pi * $f_if}]
    set z_mag [expr {hypot($z_re, $z_im)}]
    set z_arg [expr {atan2($z_im, $z_re)}]
    set image_mag [expr {hypot($image_z_re, $image_z_im)}]
    set image_arg [expr {atan2($image_z_im, $image_z_re)}]
    expr {srand($seed)}
    set channel [open $path w]
    puts $channel " time            vout            v(rfp)          iport           vport           "
    set t $from
    while {1} {
        set scale [expr {$t < $inside_from || $t > $inside_to ? $outside : 1.0}]
        set vport [expr {$scale * ($a * cos($w_rf * $t + $phi) + $image * cos($w_image * $t)) + $lo * cos($w_lo * $t) + $dc}]
        set iport [expr {$current_sign * ($scale * ($a / $z_mag * cos($w_rf * $t + $phi - $z_arg)
            + $image / $image_mag * cos($w_image * $t - $image_arg)) + 1e-4 * sin($w_lo * $t))}]
        set vout [expr {$scale * $gain * $a * cos($w_if * $t + $psi) + 0.002 * cos(2 * $w_lo * $t) - 0.004}]
        puts $channel [format " %.9e  %.9e  %.9e  %.9e  %.9e " $t $vout [expr {0.5 * $vport}] $iport $vport]
        if {$t >= $to} {
            break
        }
        set step [expr {$min_step + ($max_step - $min_step) * rand()}]
        if {$t < $hole_at && $t + $step >= $hole_at} {
            set step $hole
        }
        set t [expr {min($to, $t + $step)}]
    }
    close $channel
    return $path
}

set standard [write_run [file join $scratch standard.txt]]
set window_options [list -lo $f_lo -if $f_if -from 0 -to 200n]

# known answers
test tone-1.1 {gain of a known tone on an uneven grid} -body {
    lassign [tone {*}$window_options $standard] status output
    expr {$status == 0 && abs([figure $output gain_db] - 20.0 * log10(28.0)) < 0.02}
} -result 1

test tone-1.2 {s11 of a known complex port impedance} -body {
    lassign [tone {*}$window_options $standard] status output
    expr {abs([figure $output s11_db] - [s11_of 45.0 8.0 50.0]) < 0.02}
} -result 1

test tone-1.3 {reflection above the reference impedance keeps its sign} -body {
    set path [write_run [file join $scratch high_z.txt] z_re 100.0 z_im 0.0]
    lassign [tone {*}$window_options $path] status output
    expr {abs([figure $output s11_db] - 20.0 * log10(1.0 / 3.0)) < 0.02}
} -result 1

test tone-1.4 {capacitive port and another reference impedance} -body {
    set path [write_run [file join $scratch capacitive.txt] z_re 20.0 z_im -30.0 phi -2.5]
    lassign [tone {*}$window_options -z0 75 $path] status output
    expr {abs([figure $output s11_db] - [s11_of 20.0 -30.0 75.0]) < 0.02}
} -result 1

test tone-1.5 {current flowing out of rfp is not a match} -body {
    set path [write_run [file join $scratch reversed.txt] current_sign -1.0]
    lassign [tone {*}$window_options $path] status output
    expr {[figure $output s11_db] > 10.0}
} -result 1

test tone-1.6 {a strong image tone is rejected} -body {
    set path [write_run [file join $scratch image.txt] image 0.03 image_z_re 200.0 image_z_im 0.0]
    lassign [tone {*}$window_options $path] status output
    expr {abs([figure $output gain_db] - 20.0 * log10(28.0)) < 0.02
        && abs([figure $output s11_db] - [s11_of 45.0 8.0 50.0]) < 0.02}
} -result 1

test tone-1.7 {only the window is read} -body {
    set path [write_run [file join $scratch window.txt] from 0.0 to 400e-9 inside_from 100e-9 inside_to 300e-9 outside 3.0]
    lassign [tone -lo $f_lo -if $f_if -from 100n -to 300n $path] status output
    expr {abs([figure $output gain_db] - 20.0 * log10(28.0)) < 0.02
        && abs([figure $output s11_db] - [s11_of 45.0 8.0 50.0]) < 0.02}
} -result 1

test tone-1.8 {gain follows the tone amplitude} -body {
    set path [write_run [file join $scratch low_gain.txt] gain 10.0 a 0.02]
    lassign [tone {*}$window_options $path] status output
    expr {abs([figure $output gain_db] - 20.0) < 0.02}
} -result 1

test tone-1.9 {engineering suffixes and plain numbers agree} -body {
    lassign [tone -lo 915meg -if 5e6 -from 0 -to 2e-7 $standard] status_plain plain
    lassign [tone {*}$window_options $standard] status_suffix suffix
    expr {$status_plain == 0 && $plain eq $suffix}
} -result 1

test tone-1.10 {gain and s11 on a grid of steps up to a twentieth of the RF period} -body {
    set coarse [write_run [file join $scratch coarse.txt] min_step 30e-12 max_step 54e-12]
    lassign [tone {*}$window_options $coarse] status output
    list $status [expr {abs([figure $output gain_db] - 20.0 * log10(28.0)) < 0.005}] \
        [expr {abs([figure $output s11_db] - [s11_of 45.0 8.0 50.0]) < 0.005}]
} -result {0 1 1}

# rejected inputs
test tone-2.1 {missing file} -body {
    tone {*}$window_options [file join $scratch absent.txt]
} -match glob -result {1 {tone: can't read *absent.txt*}}

test tone-2.2 {unreadable file} -body {
    tone {*}$window_options $scratch
} -match glob -result {1 {tone: can't read *}}

test tone-2.3 {empty file} -body {
    tone {*}$window_options [file join $cases tone_empty.txt]
} -match glob -result {1 {tone: *tone_empty.txt is empty}}

test tone-2.4 {missing column} -body {
    tone {*}$window_options [file join $cases tone_missing_column.txt]
} -match glob -result {1 {tone: *has no column vout*}}

test tone-2.5 {garbled number} -body {
    tone {*}$window_options [file join $cases tone_garbled.txt]
} -match glob -result {1 {tone: *line 4: garbled number '2.0000000Oe-03' in column vport}}

test tone-2.6 {nan in the data} -body {
    tone {*}$window_options [file join $cases tone_nan.txt]
} -match glob -result {1 {tone: *line 3: garbled number 'nan' in column vport}}

test tone-2.7 {row with a field missing} -body {
    tone {*}$window_options [file join $cases tone_short_row.txt]
} -match glob -result {1 {tone: *line 3: 3 fields where the header has 4}}

test tone-2.8 {too few rows} -body {
    tone {*}$window_options [file join $cases tone_short.txt]
} -match glob -result {1 {tone: *has 1 rows of data, at least 2 are needed}}

test tone-2.9 {time going back} -body {
    tone {*}$window_options [file join $cases tone_backwards.txt]
} -match glob -result {1 {tone: *line 4: time * goes back from *}}

test tone-2.10 {window outside the data} -body {
    tone -lo $f_lo -if $f_if -from 100n -to 300n $standard
} -match glob -result {1 {tone: window * lies outside the data*}}

test tone-2.11 {window edges swapped} -body {
    tone -lo $f_lo -if $f_if -from 200n -to 0 $standard
} -match glob -result {1 {tone: window from * is empty or reversed}}

test tone-2.12 {window not a whole number of periods} -body {
    tone -lo $f_lo -if $f_if -from 0 -to 190n $standard
} -match glob -result {1 {tone: window of * periods of the * tone, not a whole number}}

test tone-2.13 {too few samples per period} -body {
    set path [write_run [file join $scratch sparse.txt] min_step 100e-12 max_step 300e-12]
    tone {*}$window_options $path
} -match glob -result {1 {tone: window holds too few samples per period of the RF tone*}}

test tone-2.14 {zero port current} -body {
    set path [write_run [file join $scratch open.txt] current_sign 0.0]
    tone {*}$window_options $path
} -match glob -result {1 {tone: zero port current at the RF tone}}

test tone-2.15 {zero port voltage} -body {
    set path [write_run [file join $scratch shorted.txt] a 0.0 image 0.0]
    tone {*}$window_options $path
} -match glob -result {1 {tone: zero port voltage at the RF tone}}

test tone-2.16 {missing option} -body {
    tone -lo $f_lo -from 0 -to 200n $standard
} -match glob -result {1 {tone: -if is missing*}}

test tone-2.17 {garbled option value} -body {
    tone -lo 915x -if $f_if -from 0 -to 200n $standard
} -match glob -result {1 {tone: -lo: '915x' is not a number}}

test tone-2.18 {no IF tone at the output} -body {
    set path [write_run [file join $scratch dead.txt] gain 0.0]
    tone {*}$window_options $path
} -match glob -result {1 {tone: no IF tone in vout}}

test tone-2.19 {one step too long for the RF tone} -body {
    set path [write_run [file join $scratch hole.txt] hole_at 100e-9 hole 80e-12]
    tone {*}$window_options $path
} -match glob -result {1 {tone: window holds too few samples per period of the RF tone*}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
