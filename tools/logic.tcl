set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools command_bench.tcl]
set seconds_allowed 900

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc require_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    return $path
}

# environment
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $dir

set rtl [require_file [file join $root rtl popmix_cal.sv]]
set model [require_file [file join $root model popmix_model.sv]]
set args_file [require_file [file join $root model popmix_model_tt.args]]

# model parameters
set plusargs [lmap {name value} [read_arguments $args_file] {string cat + $name = $value}]
if {[llength $plusargs] == 0} {
    fail "no parameters in $args_file"
}

# compile and run one bench, its log kept in the run folder
proc run_bench {top sources arguments} {
    global dir seconds_allowed
    set vvp [file join $dir $top.vvp]
    set compile_log [file join $dir $top.compile.log]
    file delete -force $vvp
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$sources >& $compile_log}]} {
        fail "iverilog failed on $top, see $compile_log"
    }
    set log [file join $dir $top.log]
    if {[catch {exec timeout $seconds_allowed vvp -n $vvp {*}$arguments >& $log < /dev/null}]} {
        fail "vvp failed or ran past $seconds_allowed s on $top, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^(Error|ERROR|Fatal|FATAL)|^popmix_model: } $line]} {
            fail "$top printed '[string trim $line]', see $log"
        }
    }
    return $text
}

# the single line 'name = value' of a bench, integer or real as asked
proc figure {text name kind top} {
    set found [regexp -all -line -inline "^$name = (.*)\$" $text]
    if {[llength $found] == 0} {
        fail "$top printed no $name"
    }
    if {[llength $found] > 2} {
        fail "$top printed $name more than once"
    }
    set value [string trim [lindex $found 1]]
    if {![string is $kind -strict $value] || $value < 0} {
        fail "$top printed $name = '$value', not a number of zero or more"
    }
    return $value
}

set logic_text [run_bench popmix_logic_tb [list $rtl $model [file join $root tests popmix_logic_tb.sv]] $plusargs]
set reset_text [run_bench popmix_cal_reset_tb [list $rtl [file join $root tests popmix_cal_reset_tb.sv]] {}]

set failures [figure $logic_text failures integer popmix_logic_tb]
set cal_time [figure $logic_text cal_time_us double popmix_logic_tb]
set unknowns [figure $reset_text unknown_outputs integer popmix_cal_reset_tb]
foreach {top text} [list popmix_logic_tb $logic_text popmix_cal_reset_tb $reset_text] {
    if {![regexp -line "^$top: " $text]} {
        fail "$top ended without its summary line"
    }
}
if {$cal_time <= 0} {
    fail "popmix_logic_tb printed cal_time_us = $cal_time"
}

puts "failures = $failures"
puts "unknown_outputs = $unknowns"
puts "cal_time_us = $cal_time"
