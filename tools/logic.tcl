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

# options: another design in place of the rtl, for example a routed netlist with its cell models
set design [list [file join $root rtl popmix_cal.sv]]
set defines {}
if {[llength $argv] % 2} {
    fail "usage: tclsh tools/logic.tcl ?-sources {FILE ...}? ?-defines {NAME=VALUE ...}?"
}
foreach {option value} $argv {
    if {[catch {llength $value} count]} {
        fail "the value of $option is not a list: $value"
    }
    switch -- $option {
        -sources {
            if {$count == 0} {
                fail "-sources names no file"
            }
            set design [lmap path $value {file normalize $path}]
        }
        -defines {
            foreach define $value {
                if {![regexp {^[A-Za-z_]\w*(=.*)?$} $define]} {
                    fail "'$define' is no NAME or NAME=VALUE"
                }
            }
            set defines $value
        }
        default {
            fail "unknown option $option"
        }
    }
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

foreach path $design {
    require_file $path
}
set model [require_file [file join $root model popmix_model.sv]]

# model parameters, typical and slowest
set corners {tt ss_hot}
foreach corner $corners {
    set args_file [require_file [file join $root model popmix_model_$corner.args]]
    set plusargs($corner) [lmap {name value} [read_arguments $args_file] {string cat + $name = $value}]
    if {[llength $plusargs($corner)] == 0} {
        fail "no parameters in $args_file"
    }
}

proc compile {top sources} {
    global dir defines
    set vvp [file join $dir $top.vvp]
    set log [file join $dir $top.compile.log]
    file delete -force $vvp
    set options [lmap define $defines {string cat -D $define}]
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$options {*}$sources >& $log}]} {
        fail "iverilog failed on $top, see $log"
    }
    return $vvp
}

# one run, its log kept in the run folder
proc run {vvp name arguments} {
    global dir seconds_allowed
    set log [file join $dir $name.log]
    set started [clock milliseconds]
    if {[catch {exec timeout $seconds_allowed vvp -n $vvp {*}$arguments >& $log < /dev/null}]} {
        fail "vvp failed or ran past $seconds_allowed s on $name, see $log"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^(Error|ERROR|Fatal|FATAL)|^popmix_model: } $line]} {
            fail "$name printed '[string trim $line]', see $log"
        }
    }
    return [list $text $seconds]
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

proc summary {top name text} {
    if {![regexp -line "^$top: .*" $text line]} {
        fail "$name ended without its summary line"
    }
    return $line
}

# logic bench at each parameter set
set logic_vvp [compile popmix_logic_tb [list {*}$design $model [file join $root tests popmix_logic_tb.sv]]]
set failures 0
set cal_time 0.0
foreach corner $corners {
    set name popmix_logic_tb.$corner
    lassign [run $logic_vvp $name $plusargs($corner)] text seconds
    set run_failures [figure $text failures integer $name]
    set run_time [figure $text cal_time_us double $name]
    if {$run_time <= 0} {
        fail "$name printed cal_time_us = $run_time"
    }
    incr failures $run_failures
    set cal_time [expr {max($cal_time, $run_time)}]
    puts "logic at $corner, $seconds s: [summary popmix_logic_tb $name $text]"
}

# reset test
set reset_vvp [compile popmix_cal_reset_tb [list {*}$design [file join $root tests popmix_cal_reset_tb.sv]]]
lassign [run $reset_vvp popmix_cal_reset_tb {}] reset_text seconds
set unknowns [figure $reset_text unknown_outputs integer popmix_cal_reset_tb]
puts "reset test, $seconds s: [summary popmix_cal_reset_tb popmix_cal_reset_tb $reset_text]"

puts "failures = $failures"
puts "unknown_outputs = $unknowns"
puts [format "cal_time_us = %.3f" $cal_time]
