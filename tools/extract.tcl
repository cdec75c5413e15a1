proc fail {message} {
    global partial
    if {[info exists partial]} {
        file delete -force $partial
    }
    puts stderr "extract: $message"
    exit 1
}

proc schematic_ports {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [string equal -nocase [lindex $line 1] $cell]} {
            return [lmap word [lrange $line 2 end] {if {[string match *=* $word]} continue; set word}]
        }
    }
    fail "$path has no .subckt $cell"
}

# put the ports in the schematic's order, since Magic orders them by when they were made
proc reorder {path cell ports} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines {(?i)^\.subckt\s}]
    set stop [lsearch -regexp $lines {(?i)^\.ends}]
    if {$start < 0 || $stop < 0} {
        fail "Magic wrote no subcircuit to $path"
    }
    set header [lindex $lines $start]
    set next [expr {$start + 1}]
    while {[string match +* [lindex $lines $next]]} {
        append header " " [string range [lindex $lines $next] 1 end]
        incr next
    }
    set found [lrange $header 2 end]
    set order {}
    foreach port $ports {
        set index [lsearch -exact -nocase $found $port]
        if {$index < 0} {
            fail "the port $port has no label in the layout of $cell (Magic found: $found)"
        }
        lappend order [lindex $found $index]
    }
    foreach port $found {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            fail "the layout of $cell has a port $port that its schematic lacks"
        }
    }
    set body [lrange $lines $next [expr {$stop - 1}]]
    set channel [open $path w]
    puts $channel "* $cell, extracted by Magic with capacitance, one device per finger"
    puts $channel ".subckt $cell [join $order]"
    puts $channel [join $body \n]
    puts $channel ".ends $cell"
    close $channel
}

if {![info exists env(EXTRACT_CELL)]} {
    fail "set EXTRACT_CELL to the cell's name"
}
set cell $env(EXTRACT_CELL)
set layout [expr {[info exists env(EXTRACT_LAYOUT)] ? $env(EXTRACT_LAYOUT) : "../layout"}]
set schematic [expr {[info exists env(EXTRACT_SCHEMATIC)] ? $env(EXTRACT_SCHEMATIC) : "../../cells/$cell.spice"}]
foreach path [list $layout/$cell.mag $schematic] {
    if {![file readable $path]} {
        fail "can't read $path"
    }
}
set ports [schematic_ports $schematic $cell]
file delete -force $cell.flat.spice ${cell}_flat.ext
set partial $cell.flat.spice

# flatten into a scratch cell, so that every .ext file lands here and not beside the layout
if {[catch {
    addpath $layout
    load $layout/$cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract do local
    extract all

    # a device with a missing terminal is wired to a neighbour, and only this says so
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
    }

    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice extresist off
    ext2spice scale off
    # cthresh 0 keeps every capacitor. Magic writes one per pair of nets, so they are few, while a
    # threshold like the 10 fF of the standalone ext tools would drop half of the quad's wiring.
    ext2spice cthresh 0
    ext2spice -o $cell.flat.spice
} message]} {
    fail $message
}

if {![file exists $cell.flat.spice]} {
    fail "Magic wrote no $cell.flat.spice"
}
reorder $cell.flat.spice $cell $ports
quit -noprompt
