#!/usr/bin/env tclsh

set usage "usage: tclsh tools/gates.tcl NETLIST.blif GATES.spice GATES.v"

# kind and input pins, in order, of each combinational cell
set gate_cells {
    $_NOT_  {inverter {A}}
    $_BUF_  {buffer {A}}
    $_AND_  {and {A B}}
    $_NAND_ {nand {A B}}
    $_OR_   {or {A B}}
    $_NOR_  {nor {A B}}
    $_XOR_  {xor {A B}}
    $_XNOR_ {xnor {A B}}
    $_MUX_  {mux {A B S}}
}
set verilog_primitives {inverter not buffer buf and and nand nand or or nor nor xor xor xnor xnor}

# delays of about a fast gate, and loads small enough not to matter. d_lut numbers its table with
# the first input least significant, so with inputs A B S it passes A while S is low and B while high
set gate_timing "rise_delay=20p fall_delay=20p input_load=1f"
set models [dict create \
    inverter "d_inverter($gate_timing)" \
    buffer "d_buffer($gate_timing)" \
    and "d_and($gate_timing)" \
    nand "d_nand($gate_timing)" \
    or "d_or($gate_timing)" \
    nor "d_nor($gate_timing)" \
    xor "d_xor($gate_timing)" \
    xnor "d_xnor($gate_timing)" \
    mux "d_lut(table_values=\"01010011\" $gate_timing)" \
    flop "d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p\n+ data_load=1f clk_load=1f set_load=1f reset_load=1f ic=0)" \
    high "d_pullup(load=1f)" \
    low "d_pulldown(load=1f)"]

proc fail {message} {
    puts stderr "gates: $message"
    exit 1
}

# literals are {net inverted}
proc invert {literal} {
    lassign $literal net inverted
    return [list $net [expr {!$inverted}]]
}

# the named ports and cells of one BLIF model, as Yosys's write_blif -icells -gates -conn -impltf writes it
proc parse {text where} {
    set model ""
    set inputs {}
    set outputs {}
    set cells {}
    set ended 0
    set number 0

    # continuation lines joined
    set lines {}
    set pending ""
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line "" line
        if {[regexp {^(.*)\\\s*$} $line -> head]} {
            append pending "$head "
            continue
        }
        lappend lines [list $number "$pending$line"]
        set pending ""
    }
    if {[string trim $pending] ne ""} {
        fail "$where ends inside a continued line"
    }

    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set at "$where:$number"
        if {$ended} {
            fail "$at: '[lindex $words 0]' after .end"
        }
        set command [lindex $words 0]
        if {$command ne ".model" && $model eq ""} {
            fail "$at: '$command' before .model"
        }
        switch -- $command {
            .model {
                if {$model ne ""} {
                    fail "$at: a second model, only one is converted"
                }
                if {[llength $words] != 2} {
                    fail "$at: .model takes one name"
                }
                set model [lindex $words 1]
            }
            .inputs {
                lappend inputs {*}[lrange $words 1 end]
            }
            .outputs {
                lappend outputs {*}[lrange $words 1 end]
            }
            .gate - .subckt {
                set type [lindex $words 1]
                set pins {}
                foreach word [lrange $words 2 end] {
                    if {![regexp {^([^=]+)=([^=]+)$} $word -> pin net]} {
                        fail "$at: '$word' is no pin=net"
                    }
                    if {[dict exists $pins $pin]} {
                        fail "$at: pin $pin given twice"
                    }
                    dict set pins $pin $net
                }
                lappend cells [cell $type $pins $at]
            }
            .conn {
                if {[llength $words] != 3} {
                    fail "$at: .conn takes a driver and a net"
                }
                lappend cells [dict create kind buffer output [lindex $words 2] \
                    inputs [list [list [lindex $words 1] 0]] where $at]
            }
            .end {
                set ended 1
            }
            default {
                fail "$at: can't convert '$command'"
            }
        }
    }
    if {$model eq ""} {
        fail "$where holds no model"
    }
    if {!$ended} {
        fail "$where has no .end, so it may be cut short"
    }
    if {[llength $outputs] == 0} {
        fail "$where: $model has no outputs"
    }
    return [dict create model $model inputs $inputs outputs $outputs cells $cells]
}

proc cell {type pins at} {
    global gate_cells
    if {[dict exists $gate_cells $type]} {
        lassign [dict get $gate_cells $type] kind order
        require_pins $type $pins [list {*}$order Y] $at
        set inputs [lmap pin $order {list [dict get $pins $pin] 0}]
        return [dict create kind $kind output [dict get $pins Y] inputs $inputs where $at]
    }

    # flops: clock edge, then reset level and value if any; inputs are data, clock, set and reset
    if {[regexp {^\$_DFF_([PN])(?:([PN])([01]))?_$} $type -> edge level value]} {
        set order [expr {$level eq "" ? {C D Q} : {C D Q R}}]
        require_pins $type $pins $order $at
        set clock [list [dict get $pins C] [expr {$edge eq "N"}]]
        set set ""
        set reset ""
        if {$level ne ""} {
            set literal [list [dict get $pins R] [expr {$level eq "N"}]]
            if {$value} {
                set set $literal
            } else {
                set reset $literal
            }
        }
        set inputs [list [list [dict get $pins D] 0] $clock $set $reset]
        return [dict create kind flop output [dict get $pins Q] inputs $inputs where $at]
    }
    fail "$at: unknown cell $type"
}

proc require_pins {type pins expected at} {
    if {[lsort [dict keys $pins]] ne [lsort $expected]} {
        fail "$at: $type has pins [lsort [dict keys $pins]], expected [lsort $expected]"
    }
}

# bits of a port or of a named net: base and index, or the name alone
proc bit_name {name} {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $name -> base index]} {
        return [list $base [scan $index %d]]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return [list $name ""]
    }
    return {}
}

# ports grouped by name in the order first met, buses from the top bit down
proc port_groups {bits direction} {
    set groups {}
    foreach bit $bits {
        set parts [bit_name $bit]
        if {$parts eq ""} {
            fail "$direction port '$bit' is not a plain name or bus bit"
        }
        lassign $parts base index
        dict lappend groups $base $index
    }
    set result {}
    dict for {base indices} $groups {
        if {$indices eq "{}"} {
            lappend result [list $base "" $direction]
            continue
        }
        if {"" in $indices} {
            fail "$direction port $base is both a bus and a single bit"
        }
        set sorted [lsort -integer -decreasing -unique $indices]
        if {[llength $sorted] != [llength $indices] || [lindex $sorted end] != 0 || [lindex $sorted 0] != [llength $sorted] - 1} {
            fail "$direction port $base has bits [lsort -integer $indices], not one bus from 0"
        }
        lappend result [list $base [llength $sorted] $direction]
    }
    return $result
}

# checks, then inverters folded into the inputs that read them
proc netlist {design} {
    set inputs [dict get $design inputs]
    set outputs [dict get $design outputs]
    set cells [dict get $design cells]

    set drivers {}
    foreach net $inputs {
        if {[dict exists $drivers $net]} {
            fail "input $net is listed twice"
        }
        dict set drivers $net input
    }
    foreach net $outputs {
        if {$net in $inputs} {
            fail "$net is both an input and an output"
        }
    }
    if {[llength [lsort -unique $outputs]] != [llength $outputs]} {
        fail "an output is listed twice"
    }
    foreach cell $cells {
        set net [dict get $cell output]
        if {$net in {$true $false $undef}} {
            fail "[dict get $cell where]: a cell drives the constant $net"
        }
        if {[dict exists $drivers $net]} {
            fail "[dict get $cell where]: $net has a second driver"
        }
        dict set drivers $net [dict get $cell where]
    }
    foreach cell $cells {
        foreach literal [dict get $cell inputs] {
            if {$literal eq ""} {
                continue
            }
            set net [lindex $literal 0]
            if {$net eq {$undef}} {
                fail "[dict get $cell where]: an undefined input"
            }
            if {$net ni {$true $false} && ![dict exists $drivers $net]} {
                fail "[dict get $cell where]: $net has no driver"
            }
        }
    }
    foreach net $outputs {
        if {![dict exists $drivers $net]} {
            fail "output $net has no driver"
        }
    }
    check_loops $cells

    # an inverter whose output is no port disappears into the inputs that read it
    set folded {}
    set kept {}
    foreach cell $cells {
        if {[dict get $cell kind] eq "inverter" && [dict get $cell output] ni $outputs} {
            dict set folded [dict get $cell output] [invert [lindex [dict get $cell inputs] 0]]
        } else {
            lappend kept $cell
        }
    }
    set cells {}
    foreach cell $kept {
        dict set cell inputs [lmap literal [dict get $cell inputs] {resolve $literal $folded}]
        lappend cells $cell
    }
    return [dict replace $design cells $cells]
}

proc resolve {literal folded} {
    if {$literal eq ""} {
        return ""
    }
    while {[dict exists $folded [lindex $literal 0]]} {
        set through [dict get $folded [lindex $literal 0]]
        set literal [list [lindex $through 0] [expr {[lindex $literal 1] ^ [lindex $through 1]}]]
    }
    return $literal
}

# combinational paths must end in flops
proc check_loops {cells} {
    set fanin {}
    foreach cell $cells {
        if {[dict get $cell kind] ne "flop"} {
            dict set fanin [dict get $cell output] [lmap literal [dict get $cell inputs] {lindex $literal 0}]
        }
    }
    set state {}
    foreach net [dict keys $fanin] {
        visit $net $fanin state
    }
}

proc visit {net fanin stateName} {
    upvar 1 $stateName state
    if {![dict exists $fanin $net]} {
        return
    }
    if {[dict exists $state $net]} {
        if {[dict get $state $net] eq "open"} {
            fail "combinational loop through $net"
        }
        return
    }
    dict set state $net open
    foreach source [dict get $fanin $net] {
        visit $source $fanin state
    }
    dict set state $net done
}

# SPICE and Verilog names: port and named bits keep their names, every other net is numbered.
# SPICE folds case, so names are compared in lower case there
proc names {design} {
    set spice {}
    set verilog {}
    set vectors {}
    set scalars {}
    set flat {}
    set bases {}
    foreach net [list {*}[dict get $design inputs] {*}[dict get $design outputs]] {
        lassign [bit_name $net] base index
        claim $net $base $index port spice verilog flat bases
    }

    set nets {}
    foreach cell [dict get $design cells] {
        lappend nets [dict get $cell output]
        foreach literal [dict get $cell inputs] {
            if {$literal ne ""} {
                lappend nets [lindex $literal 0]
            }
        }
    }

    # named nets
    set anonymous {}
    foreach net $nets {
        if {[dict exists $spice $net] || $net in {$true $false}} {
            continue
        }
        set parts [bit_name $net]
        if {$parts eq ""} {
            if {$net ni $anonymous} {
                lappend anonymous $net
            }
            continue
        }
        lassign $parts base index
        claim $net $base $index wire spice verilog flat bases
        if {$index eq ""} {
            lappend scalars $base
        } else {
            set top [expr {[dict exists $vectors $base] ? max([dict get $vectors $base], $index) : $index}]
            dict set vectors $base $top
        }
    }

    set count 0
    set numbered {}
    foreach net [list {*}$anonymous {*}[lsearch -all -inline -exact $nets {$true}] {*}[lsearch -all -inline -exact $nets {$false}]] {
        if {[dict exists $spice $net]} {
            continue
        }
        while {[dict exists $flat n[incr count]] || [dict exists $bases n$count]} {}
        claim $net n$count "" wire spice verilog flat bases
        if {$net ni {$true $false}} {
            lappend numbered n$count
        }
    }

    # constants are driven cells in SPICE and literals in Verilog
    foreach constant {$true $false} value {1'b1 1'b0} {
        if {[dict exists $verilog $constant]} {
            dict set verilog $constant $value
        }
    }
    return [dict create spice $spice verilog $verilog vectors $vectors scalars $scalars anonymous $numbered]
}

# one net's names, which no other net may share
proc claim {net base index role spiceName verilogName flatName basesName} {
    upvar 1 $spiceName spice $verilogName verilog $flatName flat $basesName bases
    set name [string tolower $base$index]
    if {[dict exists $flat $name]} {
        fail "$net and [dict get $flat $name] share the SPICE node $base$index"
    }
    set shape [expr {$index eq "" ? "single" : "bus"}]
    if {[dict exists $bases $base]} {
        lassign [dict get $bases $base] other_role other_shape
        if {$other_shape ne $shape || $shape eq "single" || $other_role ne $role} {
            fail "$net clashes with another net named $base"
        }
    }
    dict set flat $name $net
    dict set bases $base [list $role $shape]
    dict set spice $net $base$index
    dict set verilog $net [expr {$index eq "" ? $base : "$base\[$index\]"}]
}

proc spice_literal {literal names} {
    if {$literal eq ""} {
        return NULL
    }
    lassign $literal net inverted
    return [expr {$inverted ? "~" : ""}][dict get $names $net]
}

proc verilog_literal {literal names} {
    lassign $literal net inverted
    return [expr {$inverted ? "~" : ""}][dict get $names $net]
}

proc write_spice {design names path source} {
    global models
    set spice [dict get $names spice]
    set subckt "[dict get $design model]_gates"
    set outputs [dict get $design outputs]
    set ports [port_groups [dict get $design inputs] input]
    lappend ports {*}[port_groups $outputs output]

    # nets that some cell reads
    set read {}
    foreach cell [dict get $design cells] {
        foreach literal [dict get $cell inputs] {
            if {$literal ne ""} {
                dict set read [lindex $literal 0] 1
            }
        }
    }

    set lines {}
    set used {}
    foreach constant {$true $false} kind {high low} {
        if {[dict exists $read $constant]} {
            lappend lines "a$kind [dict get $spice $constant] gate_$kind"
            dict set used $kind 1
        }
    }

    # instances numbered as in the Verilog netlist
    set gates 0
    set flops 0
    set count 0
    foreach cell [dict get $design cells] {
        set kind [dict get $cell kind]
        set output [dict get $cell output]
        incr count

        # aliases that nothing reads
        if {$kind eq "buffer" && ![dict exists $read $output] && $output ni $outputs} {
            continue
        }
        set inputs [lmap literal [dict get $cell inputs] {spice_literal $literal $spice}]
        switch -- $kind {
            flop {
                lassign $inputs data clock set reset
                lappend lines "a$count $data $clock $set $reset [dict get $spice $output] NULL gate_flop"
                incr flops
            }
            inverter - buffer {
                lappend lines "a$count [lindex $inputs 0] [dict get $spice $output] gate_$kind"
                incr gates
            }
            default {
                lappend lines "a$count \[[join $inputs]\] [dict get $spice $output] gate_$kind"
                incr gates
            }
        }
        dict set used $kind 1
    }

    set words {}
    foreach port $ports {
        lassign $port base width
        if {$width eq ""} {
            lappend words $base
        } else {
            for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
                lappend words $base$index
            }
        }
    }

    set channel [open $path.tmp w]
    puts $channel "* [dict get $design model] as XSPICE gates, written by tools/gates.tcl from [file tail $source]"
    puts $channel ".subckt $subckt [join $words]"
    foreach kind [dict keys $models] {
        if {[dict exists $used $kind]} {
            puts $channel ".model gate_$kind [dict get $models $kind]"
        }
    }
    puts $channel [join $lines \n]
    puts $channel ".ends $subckt"
    close $channel
    file rename -force $path.tmp $path
    return [list $gates $flops]
}

proc write_verilog {design names path source} {
    global verilog_primitives
    set verilog [dict get $names verilog]
    set module [dict get $design model]
    set ports [port_groups [dict get $design inputs] input]
    lappend ports {*}[port_groups [dict get $design outputs] output]

    set declarations {}
    foreach port $ports {
        lassign $port base width direction
        set range [expr {$width eq "" ? "     " : [format {%-5s} "\[[expr {$width - 1}]:0\]"]}]
        lappend declarations [format {    %-6s wire %s %s} $direction $range $base]
    }

    set wires {}
    dict for {base top} [dict get $names vectors] {
        lappend wires "    wire \[$top:0\] $base;"
    }
    foreach base [dict get $names scalars] {
        lappend wires "    wire $base;"
    }
    set anonymous [dict get $names anonymous]
    for {set first 0} {$first < [llength $anonymous]} {incr first 12} {
        lappend wires "    wire [join [lrange $anonymous $first [expr {$first + 11}]] {, }];"
    }

    set lines {}
    set count 0
    foreach cell [dict get $design cells] {
        set kind [dict get $cell kind]
        set output [dict get $verilog [dict get $cell output]]
        set inputs [lmap literal [dict get $cell inputs] {
            expr {$literal eq "" ? "1'b0" : [verilog_literal $literal $verilog]}
        }]
        incr count
        switch -- $kind {
            flop {
                lassign $inputs data clock set reset
                lappend lines "    gates_flop g$count (.D($data), .C($clock), .S($set), .R($reset), .Q($output));"
            }
            mux {
                lassign $inputs a b select
                lappend lines "    assign $output = $select ? $b : $a;"
            }
            default {
                lappend lines "    [dict get $verilog_primitives $kind] g$count ($output, [join $inputs {, }]);"
            }
        }
    }

    set channel [open $path.tmp w]
    puts $channel "// $module as gates, written by tools/gates.tcl from [file tail $source]"
    puts $channel "`timescale 1ns / 1ps\n"
    puts $channel "module $module ("
    puts $channel "[join $declarations ",\n"]\n);\n"
    puts $channel [join $wires \n]
    puts $channel ""
    puts $channel [join $lines \n]
    puts $channel "\nendmodule\n"

    # the flop of the SPICE netlist: rising clock, set and reset asynchronous and high
    puts $channel {module gates_flop (
    input  wire D,
    input  wire C,
    input  wire S,
    input  wire R,
    output reg  Q
);

    always @(posedge C or posedge S or posedge R)
        if (R)
            Q <= 1'b0;
        else if (S)
            Q <= 1'b1;
        else
            Q <= D;

endmodule}
    close $channel
    file rename -force $path.tmp $path
}

if {[llength $argv] != 3} {
    fail $usage
}
lassign $argv blif spice_path verilog_path
if {[catch {open $blif} channel]} {
    fail "cannot read $blif"
}
set text [read $channel]
close $channel

set design [netlist [parse $text $blif]]
set names [names $design]
lassign [write_spice $design $names $spice_path $blif] gates flops
write_verilog $design $names $verilog_path $blif
puts "gates = $gates"
puts "flops = $flops"
