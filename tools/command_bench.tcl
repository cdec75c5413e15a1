set bench_root [file normalize [file join [file dirname [info script]] ..]]

# plain decimals only: ngspice can print nan or inf, which string is double takes, and such a value
# must count as missing
proc number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# +name=value a line, # comments
proc read_arguments {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set arguments {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^\+(\w+)=(\S+)$} $line -> key value] || ![number $value]} {
            close $channel
            fail "'$line' in $path is no +name=value"
        }
        if {[dict exists $arguments $key]} {
            close $channel
            fail "$path gives +$key twice"
        }
        dict set arguments $key $value
    }
    close $channel
    return $arguments
}

# ngspice log

proc measurements {name text log} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|timestep too small|simulation\(s\) aborted|singular matrix} $line]} {
            fail "ngspice reported '[string trim $line]' in $name.sp; see $log"
        }
    }
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value] && [number $value]} {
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

# paths of a command bench run by signoff
proc signoff_paths {} {
    global env
    foreach name {CORNER VDD DIR NETLIST HEADER} {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            fail "SIGNOFF_$name is not set; the bench runs under signoff"
        }
    }
    return [dict create root [pwd] dir [file normalize $env(SIGNOFF_DIR)] \
        header [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)]]
}

# the model and its bench with popmix_cal, compiled into vvp
proc compile_model {vvp} {
    global bench_root
    if {[catch {exec iverilog -g2012 -o $vvp [file join $bench_root model popmix_model.sv] \
            [file join $bench_root model popmix_model_bench.sv] [file join $bench_root rtl popmix_cal.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
}

# one run of the model bench in a mode, its output kept in log and its name = value lines returned
proc run_model {vvp log plusargs mode args} {
    if {[catch {exec vvp -n $vvp +mode=$mode {*}$args {*}$plusargs 2>@1} text]} {
        fail "model ($mode): [lindex [split $text \n] 0]"
    }
    set channel [open $log w]
    puts $channel $text
    close $channel
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [number $value]} {
            dict set values $key $value
        }
    }
    if {[dict size $values] == 0} {
        fail "model ($mode) printed no figures, see $log"
    }
    return $values
}
