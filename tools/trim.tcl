#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

foreach name {CORNER VDD DIR NETLIST HEADER} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; the bench runs under signoff"
    }
}
set root [pwd]
set dir [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
if {$seed ne "" && ![string is integer -strict $seed]} {
    fail "SIGNOFF_SEED '$seed' is not a whole number"
}

# bench settings
set f_lo 915e6
set t_lo [expr {1.0 / $f_lo}]
set segment 350e-9
set settle 400e-9
set lo_periods 91
set probe_mv 1.0
set step_codes 8
set mid_code 32
set edge 100e-12
set search_bound 32e-3
set search_trials 8

# known offset added at the ota input for the search and the residual, fixed by the seed
set injected_mv [lindex {4.0 -4.0 6.0 -6.0} [expr {$seed eq "" ? 0 : $seed % 4}]]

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
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|timestep too small|simulation\(s\) aborted|singular matrix} $line]} {
            fail "ngspice reported '[string trim $line]' in $name.sp; see $log"
        }
    }
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    foreach {key pattern} {analysis_s {Total analysis time \(seconds\) = (\S+)} elapsed_s {Total elapsed time \(seconds\) = (\S+)}} {
        if {[regexp $pattern $text -> seconds]} {
            dict set values $key $seconds
        }
    }
    return $values
}

proc value {values key run} {
    if {![dict exists $values $key]} {
        fail "$run printed no $key"
    }
    return [dict get $values $key]
}

proc window {end} {
    global t_lo lo_periods
    return "from=[expr {$end - $lo_periods * $t_lo}] to=$end"
}

proc average {name end} {
    return "meas tran $name avg vout [window $end]"
}

# first transient: mid-code, 1 mV probe at the ota input, mid-code plus 8
set t1 $segment
set t2 [expr {2 * $segment}]
set t3 [expr {3 * $segment}]
set probe [expr {$probe_mv * 1e-3}]
set control "save outp outn
tran 250p $t3 0 250p
let vout = v(outp) - v(outn)
[average vout_mid $t1]
[average vout_probe $t2]
[average vout_step $t3]"
set first [simulate tran1 [bench_deck "offset, noise gain and step" 1 \
    [list 0 $mid_code $t2 [expr {$mid_code + $step_codes}]] [list 0 0 $t1 $probe $t2 0] popmix $control]]
set vout_mid [value $first vout_mid tran1]
set noise_gain [expr {([value $first vout_probe tran1] - $vout_mid) / $probe}]
set step_out [expr {([value $first vout_step tran1] - $vout_mid) / $step_codes}]
if {$noise_gain < 1.0} {
    fail "noise gain of $noise_gain from the 1 mV probe: the baseband does not amplify"
}
if {$step_out == 0} {
    fail "mid-code plus $step_codes left the output where it was: the trim dac does not act"
}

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
set cmp_offset [value $comparator cmp_offset comparator]
if {abs($cmp_offset) > 0.97 * $search_bound} {
    fail "comparator offset search ended at its bound, [expr {$cmp_offset * 1e3}] mV"
}

# search by popmix_cal against the trim path built from the figures above
set vvp [file join $dir trim_path.vvp]
if {[catch {exec iverilog -g2012 -o $vvp rtl/popmix_cal.sv benches/trim_path.sv 2>@1} message]} {
    fail "iverilog: $message"
}
set vout_search [expr {$vout_mid + $noise_gain * $injected_mv * 1e-3}]
if {[catch {exec vvp -n $vvp +vout_mid_mv=[expr {$vout_search * 1e3}] \
        +step_mv=[expr {$step_out * 1e3}] +cmp_offset_mv=[expr {$cmp_offset * 1e3}] 2>@1} search]} {
    fail "trim_path: $search"
}
set channel [open [file join $dir search.log] w]
puts $channel $search
close $channel
if {![regexp -line {^code = (\d+)$} $search -> code]} {
    fail "trim_path printed no code"
}

# second transient: the chosen code with the injected offset
set injection [expr {$injected_mv * 1e-3}]
set control "save outp outn
tran 250p $settle 0 250p
let vout = v(outp) - v(outn)
[average vout_trimmed $settle]"
set second [simulate tran2 [bench_deck "residual at code $code" 1 [list 0 $code] [list 0 $injection] popmix $control]]
set vout_trimmed [value $second vout_trimmed tran2]

# figures, referred to the ota input
set predicted [expr {$mid_code - $vout_search / $step_out}]
set expected [expr {$vout_search + $step_out * ($code - $mid_code)}]
puts [format "residual_mv = %.4f" [expr {abs($vout_trimmed) / $noise_gain * 1e3}]]
# mid-code leaves one unit on bbp in the push-pull dac, so the offset with zero trim current lies half a
# step below it, at code 31.5
puts [format "before_mv = %.4f" [expr {abs($vout_mid - $step_out / 2) / $noise_gain * 1e3}]]
puts [format "injected_mv = %.1f" $injected_mv]
puts "code = $code"
puts [format "code_error_lsb = %.3f" [expr {abs($code - $predicted)}]]
puts [format "noise_gain = %.3f" $noise_gain]
puts [format "step_mv = %.4f" [expr {$step_out / $noise_gain * 1e3}]]
puts [format "cmp_offset_mv = %.3f" [expr {$cmp_offset * 1e3}]]
puts [format "model_error_mv = %.4f" [expr {abs($vout_trimmed - $expected) / $noise_gain * 1e3}]]

set channel [open [file join $dir cpu.txt] w]
foreach {run values} [list tran1 $first comparator $comparator tran2 $second] {
    foreach key {analysis_s elapsed_s} {
        puts $channel "$run $key [expr {[dict exists $values $key] ? [dict get $values $key] : "unknown"}]"
    }
}
close $channel
