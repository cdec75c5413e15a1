package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools gates.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gates_test_[pid]]
file mkdir $scratch
set known [file join $cases gates_known.blif]

# status, stdout and stderr of one conversion into the scratch folder
proc convert {args} {
    global tool scratch
    file delete -force [file join $scratch out.spice] [file join $scratch out.v]
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $tool {*}$args 2> $errors} output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [string trim [regsub {child process exited abnormally$} $output ""]] $message]
}

# a bad input: status, stdout, whether either netlist was written, and the message
proc failure {name} {
    global cases scratch
    set spice [file join $scratch out.spice]
    set verilog [file join $scratch out.v]
    lassign [convert [file join $cases gates_$name.blif] $spice $verilog] status output message
    return [list $status $output [expr {[file exists $spice] || [file exists $verilog]}] $message]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the known case in ngspice and Icarus: 16 clock periods of 40 ns, inputs changing 5 ns into each
# period and outputs sampled 15 ns and 35 ns into it, around the rising edge at 20 ns
set outputs {y8 y7 y6 y5 y4 y3 y2 y1 y0 q4 q3 q2 q1 q0 na copy}
set steps 16

proc stimulus {step} {
    dict create a [expr {$step & 1}] b [expr {($step >> 1) & 1}] s [expr {($step >> 2) & 1}] \
        d0 [expr {(($step * 5) >> 1) & 1}] d1 [expr {(($step >> 3) ^ $step) & 1}] rst_n [expr {$step >= 2}]
}

proc samples {} {
    global steps
    set times {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend times [expr {40 * $step + 15}] [expr {40 * $step + 35}]
    }
    return $times
}

# what the combinational outputs must be, and the flops on their own edges
proc reference {step late} {
    set now [stimulus $step]
    dict with now {}
    set expected [dict create y0 [expr {$a & !$b}] y1 [expr {!($a & $b)}] y2 [expr {$a | $b}] \
        y3 [expr {!($a | $b)}] y4 [expr {$a ^ $b}] y5 [expr {!($a ^ $b)}] y6 [expr {$s ? $b : $a}] \
        y7 $s y8 $b na [expr {!$a}] copy $a]
    if {$late} {
        dict set expected q0 $d0
        dict set expected q2 [expr {$rst_n && !$b}]
    } elseif {$step > 0} {
        set before [stimulus [expr {$step - 1}]]
        dict set expected q0 [dict get $before d0]
        dict set expected q2 [expr {$rst_n && [dict get $before rst_n] && ![dict get $before b]}]
    }
    if {$step > 0} {
        dict set expected q1 [dict get [stimulus [expr {$step - 1}]] d1]
    }
    return $expected
}

proc run_spice {netlist} {
    global scratch outputs steps
    set deck [file join $scratch known.sp]
    set data [file join $scratch known.txt]
    set channel [open $deck w]
    puts $channel "known cells\n.include $netlist"
    puts $channel ".model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p"
    puts $channel ".model logic_out dac_bridge out_low=0 out_high=1.8 input_load=1f t_rise=100p t_fall=100p"
    foreach input {a b s rst_n d0 d1} {
        set points "0 [expr {1.8 * [dict get [stimulus 0] $input]}]"
        for {set step 1} {$step < $steps} {incr step} {
            set before [expr {1.8 * [dict get [stimulus [expr {$step - 1}]] $input]}]
            set after [expr {1.8 * [dict get [stimulus $step] $input]}]
            append points " [expr {40 * $step + 5}]n $before [expr {40 * $step + 5}].1n $after"
        }
        puts $channel "v$input $input 0 pwl($points)"
    }
    puts $channel "vclk clk 0 pulse(0 1.8 20n 100p 100p 19.9n 40n)"
    puts $channel "ain \[a b s clk rst_n d0 d1\] \[a_d b_d s_d clk_d rst_n_d d0_d d1_d\] logic_in"
    puts $channel "x1 a_d b_d s_d clk_d rst_n_d d1_d d0_d [lmap name $outputs {string cat ${name}_d}] cells_gates"
    puts $channel "aout \[[lmap name $outputs {string cat ${name}_d}]\] \[$outputs\] logic_out"
    puts $channel ".control\nset wr_singlescale\ntran 0.1n [expr {40 * $steps}]n 0 0.1n"
    puts $channel "wrdata $data [lmap name $outputs {string cat v( $name )}]\n.endc\n.end"
    close $channel
    exec ngspice -b $deck >& [file join $scratch known.log] < /dev/null

    # the last point at or before each sample
    set rows {}
    foreach line [split [string trim [read_text $data]] \n] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    set found {}
    foreach time [samples] {
        set row {}
        foreach candidate $rows {
            if {[lindex $candidate 0] > $time * 1e-9} {
                break
            }
            set row $candidate
        }
        set bits {}
        foreach name $outputs value [lrange $row 1 end] {
            dict set bits $name [expr {$value > 0.9}]
        }
        dict set found $time $bits
    }
    return $found
}

proc run_icarus {netlist} {
    global scratch outputs steps
    set bench [file join $scratch known_tb.sv]
    set channel [open $bench w]
    puts $channel "`timescale 1ns / 1ps\nmodule known_tb;"
    puts $channel "    logic a, b, s, rst_n, clk = 1'b0;\n    logic \[1:0\] d;\n    wire \[8:0\] y;\n    wire \[4:0\] q;\n    wire na, copy;"
    puts $channel "    cells dut (.*);\n    always begin #20 clk = 1'b1; #20 clk = 1'b0; end"
    puts $channel "    initial begin"
    for {set step 0} {$step < $steps} {incr step} {
        set now [stimulus $step]
        puts $channel "        #[expr {$step ? 10 : 5}] a = [dict get $now a]; b = [dict get $now b]; s = [dict get $now s];\
            rst_n = [dict get $now rst_n]; d = {1'b[dict get $now d1], 1'b[dict get $now d0]};"
        foreach offset {10 20} {
            puts $channel "        #$offset \$display(\"%0t %b %b %b %b\", \$time, y, q, na, copy);"
        }
    }
    puts $channel "        \$finish;\n    end\nendmodule"
    close $channel
    set vvp [file join $scratch known.vvp]
    exec iverilog -g2012 -o $vvp $netlist $bench
    set found {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^(\d+) ([01xz]{9}) ([01xz]{5}) ([01xz]) ([01xz])$} $line -> time y q na copy]} {
            set bits [dict create na $na copy $copy]
            foreach name $outputs {
                if {[regexp {^([yq])(\d)$} $name -> bus index]} {
                    set word [set $bus]
                    dict set bits $name [string index $word [expr {[string length $word] - 1 - $index}]]
                }
            }
            dict set found [expr {$time / 1000}] $bits
        }
    }
    return $found
}

# outputs that differ from the reference or between the simulators, as {time name values}
proc mismatches {spice icarus} {
    global outputs
    set wrong {}
    foreach time [samples] {
        set step [expr {$time / 40}]
        set expected [reference $step [expr {$time % 40 > 20}]]
        foreach name $outputs {
            if {![dict exists $spice $time] || ![dict exists $icarus $time]} {
                lappend wrong [list $time missing]
                break
            }
            set from_spice [dict get $spice $time $name]
            set from_icarus [dict get $icarus $time $name]
            if {[dict exists $expected $name] && $from_spice != [dict get $expected $name]} {
                lappend wrong [list $time $name spice $from_spice expected [dict get $expected $name]]
            }
            if {$from_icarus in {0 1} && $from_spice != $from_icarus} {
                lappend wrong [list $time $name spice $from_spice icarus $from_icarus]
            }
            if {$from_icarus ni {0 1} && $step >= 2} {
                lappend wrong [list $time $name icarus $from_icarus]
            }
        }
    }
    return $wrong
}

# known cells
set spice_path [file join $scratch known.spice]
set verilog_path [file join $scratch known.v]
lassign [convert $known $spice_path $verilog_path] known_status known_output known_message

test gates-1.1 {known cells convert} -body {
    list $known_status $known_output $known_message
} -result [list 0 "gates = 12\nflops = 6" {}]

test gates-1.2 {known cells as XSPICE} -body {
    expr {[read_text $spice_path] eq [read_text [file join $cases gates_known.spice]]}
} -result 1

test gates-1.3 {known cells as Verilog} -body {
    expr {[read_text $verilog_path] eq [read_text [file join $cases gates_known.v]]}
} -result 1

test gates-1.4 {an inverter folds into its readers, and inverted twice into the kept one} -body {
    set text [read_text $spice_path]
    list [regexp -line {^a1 \[a ~b\] y0 gate_and$} $text] [regexp -line {^a9 ~b y8 gate_inverter$} $text] \
        [regexp -line {^a13 ~b clk NULL ~rst_n q2 NULL gate_flop$} $text]
} -result {1 1 1}

test gates-1.5 {flops: falling clock, set for a reset value of one, constants driven} -body {
    set text [read_text $spice_path]
    list [regexp -line {^a12 d1 ~clk NULL NULL q1 NULL gate_flop$} $text] \
        [regexp -line {^a14 n1 ~clk s NULL q3 NULL gate_flop$} $text] \
        [regexp -line {^a15 q0 clk ~rst_n NULL held NULL gate_flop$} $text] \
        [regexp -line {^ahigh n1 gate_high$} $text] [regexp -line {^alow n2 gate_low$} $text]
} -result {1 1 1 1 1}

test gates-1.6 {an alias nothing reads is left out of SPICE and kept in Verilog} -body {
    list [regexp {spare} [read_text $spice_path]] [regexp -line {^    buf g19 \(spare, held\);$} [read_text $verilog_path]]
} -result {0 1}

test gates-1.7 {every cell in ngspice agrees with Icarus and with its truth table} -body {
    mismatches [run_spice $spice_path] [run_icarus $verilog_path]
} -result {}

# the check itself must see a wrong cell: the multiplexer's inputs swapped
test gates-1.8 {a swapped multiplexer is caught} -body {
    set text [read_text $spice_path]
    set swapped [file join $scratch swapped.spice]
    set channel [open $swapped w]
    puts -nonewline $channel [string map {{table_values="01010011"} {table_values="00110101"}} $text]
    close $channel
    lsort -unique [lmap wrong [mismatches [run_spice $swapped] [run_icarus $verilog_path]] {lindex $wrong 1}]
} -result y6

# inputs that must fail
test gates-2.1 {unknown cell} -body {
    failure unknown_cell
} -match glob -result {1 {} 0 {gates: *gates_unknown_cell.blif:4: unknown cell $_ANDNOT_}}

test gates-2.2 {latch} -body {
    failure latch
} -match glob -result {1 {} 0 {gates: *gates_latch.blif:4: unknown cell $_DLATCH_P_}}

test gates-2.3 {pin without a net} -body {
    failure garbled
} -match glob -result {1 {} 0 {gates: *gates_garbled.blif:4: 'B' is no pin=net}}

test gates-2.4 {no .end} -body {
    failure truncated
} -match glob -result {1 {} 0 {gates: *gates_truncated.blif has no .end, so it may be cut short}}

test gates-2.5 {pin missing} -body {
    failure missing_pin
} -match glob -result {1 {} 0 {gates: *gates_missing_pin.blif:4: $_NAND_ has pins A Y, expected A B Y}}

test gates-2.6 {pin too many} -body {
    failure extra_pin
} -match glob -result {1 {} 0 {gates: *gates_extra_pin.blif:4: $_NOT_ has pins A B Y, expected A Y}}

test gates-2.7 {net without a driver} -body {
    failure undriven
} -match glob -result {1 {} 0 {gates: *gates_undriven.blif:4: $abc$3$floating has no driver}}

test gates-2.8 {net with two drivers} -body {
    failure two_drivers
} -match glob -result {1 {} 0 {gates: *gates_two_drivers.blif:5: y has a second driver}}

test gates-2.9 {combinational loop} -body {
    failure loop
} -match glob -result {1 {} 0 {gates: combinational loop through *}}

test gates-2.10 {output without a driver} -body {
    failure no_output_driver
} -match glob -result {1 {} 0 {gates: output z has no driver}}

test gates-2.11 {truth table instead of cells} -body {
    failure names
} -match glob -result {1 {} 0 {gates: *gates_names.blif:4: can't convert '.names'}}

test gates-2.12 {undefined input} -body {
    failure undef
} -match glob -result {1 {} 0 {gates: *gates_undef.blif:4: an undefined input}}

test gates-2.13 {bus with a gap} -body {
    failure bus_gap
} -match glob -result {1 {} 0 {gates: output port y has bits 0 2, not one bus from 0}}

test gates-2.14 {names that SPICE cannot tell apart} -body {
    failure case_clash
} -match glob -result {1 {} 0 {gates: * share the SPICE node *}}

test gates-2.15 {empty file} -body {
    failure empty
} -match glob -result {1 {} 0 {gates: *gates_empty.blif holds no model}}

test gates-2.16 {missing file} -body {
    failure absent
} -match glob -result {1 {} 0 {gates: cannot read *gates_absent.blif}}

test gates-2.17 {outputs not named} -body {
    lrange [convert $known] 0 2
} -result {1 {} {gates: usage: tclsh tools/gates.tcl NETLIST.blif GATES.spice GATES.v}}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
