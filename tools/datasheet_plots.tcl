#!/usr/bin/env tclsh

package require csv

set usage "usage: tclsh tools/datasheet_plots.tcl ?-out DIR? ?-work DIR? RUN LABEL"
set root [file dirname [file dirname [file normalize [info script]]]]
set limits_file [file join $root signoff popmix.limits.toml]
set header {row where value unit netlist}
set netlists {schematic configured layout}
set min_response_rows 20
set min_trace_rows 20
set model_corner tt
set colours {#1f5fa8 #2a9d8f #c8323c #d98c1a #6a4c93 #555555}

proc fail {message} {
    throw DATASHEET $message
}

# plain decimals only: ngspice and signoff can write nan or inf, which string is double takes, and
# such a value must count as garbled
proc number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "can't read $path: no such readable file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# specification: corners in order, and each row's bounds and conditions

proc read_limits {path} {
    set corners {}
    set rows {}
    set block ""
    set count 0
    foreach line [split [read_text $path] "\n"] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> block]} {
            if {$block eq "spec"} {
                lappend rows {}
            }
            continue
        }
        if {[regexp {^\[} $line]} {
            set block ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path line $count: can't read '$line'"
        }
        switch -- $block {
            corner {
                if {$key eq "name"} {
                    lappend corners [string trim $value {"}]
                }
            }
            spec {
                set entry [lindex $rows end]
                switch -- $key {
                    name {
                        dict set entry name [string trim $value {"}]
                    }
                    min - max {
                        if {![number $value]} {
                            fail "$path line $count: garbled $key '$value'"
                        }
                        dict set entry $key $value
                    }
                    corners {
                        dict set entry corners [regexp -all -inline {[^\s",\[\]]+} $value]
                    }
                    at {
                        set conditions {}
                        foreach {-> name list} [regexp -all -inline {(\w+)\s*=\s*\[([^\]]*)\]} $value] {
                            set numbers [regexp -all -inline {[^\s,]+} $list]
                            foreach word $numbers {
                                if {![number $word]} {
                                    fail "$path line $count: garbled value '$word' of $name"
                                }
                            }
                            dict set conditions $name $numbers
                        }
                        dict set entry at $conditions
                    }
                }
                lset rows end $entry
            }
        }
    }
    if {![llength $corners]} {
        fail "$path names no corner"
    }
    set specification [dict create corners $corners rows {}]
    foreach entry $rows {
        if {[dict exists $entry name]} {
            dict set specification rows [dict get $entry name] [dict merge {at {} corners {}} $entry]
        }
    }
    return $specification
}

proc spec_row {specification name} {
    if {![dict exists $specification rows $name]} {
        fail "the specification has no row $name"
    }
    set entry [dict get $specification rows $name]
    if {![llength [dict get $entry corners]]} {
        dict set entry corners [dict get $specification corners]
    }
    return $entry
}

proc bound {entry key} {
    if {![dict exists $entry $key]} {
        fail "row [dict get $entry name] has no $key"
    }
    return [dict get $entry $key]
}

# values.csv

# a where is the corner, then name=value for each condition; anything else (a mismatch sample, a
# statistic) leaves the record plain 0, and no pick takes it
proc where_of {where} {
    set words [regexp -all -inline {\S+} $where]
    set at {}
    set plain [expr {[llength $words] > 0}]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> name value] && [number $value]} {
            dict set at $name $value
        } else {
            set plain 0
        }
    }
    return [list [lindex $words 0] $at $plain]
}

proc read_values {path} {
    global header netlists
    set lines [split [read_text $path] "\n"]
    if {[string trim [lindex $lines 0]] eq ""} {
        fail "$path is empty"
    }
    if {[string trim [lindex $lines 0]] ne [join $header ,]} {
        fail "$path: header '[string trim [lindex $lines 0]]' where '[join $header ,]' is expected"
    }
    set records {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set line [string trimright $line "\r"]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {csv::split $line} fields]} {
            fail "$path line $count: can't split '$line'"
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path line $count: [llength $fields] fields where the header has [llength $header]"
        }
        lassign $fields row where value unit netlist
        if {![number $value]} {
            fail "$path line $count: garbled value '$value' of $row at $where"
        }
        if {$netlist ni $netlists} {
            fail "$path line $count: netlist '$netlist' is none of [join $netlists {, }]"
        }
        lassign [where_of $where] corner at plain
        lappend records [dict create row $row where $where value $value unit $unit netlist $netlist \
            corner $corner at $at plain $plain line $count]
    }
    if {![llength $records]} {
        fail "$path holds no values"
    }
    return $records
}

proc same_number {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1.0)}]
}

# the one record of row at corner under exactly the conditions at
proc pick {records row corner {at {}}} {
    set found {}
    foreach record $records {
        if {[dict get $record row] ne $row || [dict get $record corner] ne $corner || ![dict get $record plain]} {
            continue
        }
        set have [dict get $record at]
        if {[lsort [dict keys $have]] ne [lsort [dict keys $at]]} {
            continue
        }
        set same 1
        dict for {name value} $at {
            if {![same_number [dict get $have $name] $value]} {
                set same 0
            }
        }
        if {$same} {
            lappend found $record
        }
    }
    set place [string trim "$corner [join [lmap {name value} $at {string cat $name = $value}]]"]
    if {![llength $found]} {
        fail "values.csv has no $row at $place"
    }
    if {[llength $found] > 1} {
        fail "values.csv has [llength $found] values of $row at $place, on lines [join [lmap record $found {dict get $record line}] {, }]"
    }
    return [lindex $found 0]
}

# run folders and their files

# signoff names a run's folder after its where, with every character but \w . + - made _
proc run_folder {run bench record} {
    set name [regsub -all {[^\w.+-]} [dict get $record where] _]
    set folder [file join $run spec $bench $name]
    if {![file isdirectory $folder]} {
        fail "no folder $folder for $bench at [dict get $record where]"
    }
    return $folder
}

# the netlist column says schematic while any cell of the bench is a schematic, so the cells that the
# run took from an extraction are read from its cells.spice
proc netlist_of {record folder} {
    if {[dict get $record netlist] ne "schematic"} {
        return "extracted netlists"
    }
    set extracted [regexp -all -line -inline {^\* (\S+), extracted by } [read_text [file join $folder cells.spice]]]
    if {[llength $extracted]} {
        return "extracted core, other cells schematic"
    }
    return "schematic"
}

proc netlists_of {found} {
    return [join [lsort -unique $found] " and "]
}

# a wrdata table with a header of names; the first column rises
proc read_table {path columns minimum} {
    set lines [split [read_text $path] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} {
        fail "$path is empty"
    }
    if {$names ne $columns} {
        fail "$path: columns '$names' where '$columns' are expected"
    }
    set rows {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $count: [llength $fields] fields where the header has [llength $columns]"
        }
        foreach field $fields name $columns {
            if {![number $field]} {
                fail "$path line $count: garbled number '$field' in column $name"
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            fail "$path line $count: [lindex $columns 0] [lindex $fields 0] does not rise from [lindex $rows end 0]"
        }
        lappend rows $fields
    }
    if {[llength $rows] < $minimum} {
        fail "$path has [llength $rows] rows of data, at least $minimum are needed"
    }
    return $rows
}

# a 1, 2, 5 tick step giving about count intervals over the values
proc tick_step {values count} {
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set raw [expr {$span / $count}]
    set decade [expr {10 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$raw <= $factor * $decade * 1.000001} {
            return [expr {$factor * $decade}]
        }
    }
}

# the first time at which column goes to 1
proc rise {rows column} {
    foreach fields $rows {
        if {[lindex $fields $column] >= 0.5} {
            return [lindex $fields 0]
        }
    }
    return ""
}

# gnuplot

proc quoted {text} {
    return "'[string map {' ''} [regsub -all {\s+} $text " "]]'"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc write_rows {path rows} {
    return [write_file $path "[join [lmap fields $rows {join $fields " "}] "\n"]\n"]
}

proc preamble {png} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set output [quoted $png]" \
        "set grid lc rgb '#dddddd'" \
        "set key box lc rgb '#bbbbbb' opaque" \
        "set bmargin at screen 0.2" \
        ""] "\n"]
}

proc footer {label netlist} {
    return [join [list \
        "set label 101 [quoted "run: $label"] at screen 0.012, screen 0.060 font ',8'" \
        "set label 102 [quoted "data: $netlist; drawn by tools/datasheet_plots.tcl"] at screen 0.012, screen 0.022 font ',8'" \
        ""] "\n"]
}

# a dashed limit line with its words above it
proc limit {number words} {
    set label "set label [quoted $words] at graph 0.02, first $number offset 0, 0.55 font ',8'"
    return [list $label "$number with lines dt 2 lw 2 lc rgb '#000000' notitle"]
}

# gnuplot is silent when all is well, and its warnings (a file with no valid points, an empty
# range) are plots with holes, so any output fails
proc gnuplot {work name text} {
    set script [write_file [file join $work $name.gp] $text]
    set status [catch {exec gnuplot $script 2>@1} message]
    if {$status || [string trim $message] ne ""} {
        fail "gnuplot failed on $script: [string trim $message]"
    }
    set png [file join $work $name.png]
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    return $png
}

proc colour {index} {
    global colours
    return [lindex $colours [expr {$index % [llength $colours]}]]
}

# tests source this file for its procedures alone
if {[info script] ne $::argv0} {
    return
}

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

# options
set out [file join $root doc]
set work [file join $root build datasheet_plots]
set positional {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word in {-out -work}} {
        if {$i + 1 >= [llength $argv]} {
            fail "$word needs a value\n$usage"
        }
        set [string range $word 1 end] [lindex $argv [incr i]]
    } elseif {[string match -* $word]} {
        fail "unknown option $word\n$usage"
    } else {
        lappend positional $word
    }
}
if {[llength $positional] != 2} {
    fail "RUN and LABEL are needed\n$usage"
}
lassign $positional run label
if {[string trim $label] eq ""} {
    fail "LABEL is empty\n$usage"
}
if {![file isdirectory $run]} {
    fail "no run folder $run"
}
file mkdir $work $out

set specification [read_limits $limits_file]
set records [read_values [file join $run spec values.csv]]

# gain and s11 against the lo
set gain_row [spec_row $specification conversion_gain]
set s11_row [spec_row $specification s11]
if {![dict exists $gain_row at f_lo] || [dict get $gain_row at f_lo] ne [dict get $s11_row at f_lo]} {
    fail "conversion_gain and s11 are not both set at the same f_lo"
}
set f_los [dict get $gain_row at f_lo]
set found {}
set gain_clauses {}
set s11_clauses {}
set key_clauses {}
foreach corner [dict get $gain_row corners] {
    set rows {}
    foreach f_lo $f_los {
        set gain [pick $records conversion_gain $corner [list f_lo $f_lo]]
        set s11 [pick $records s11 $corner [list f_lo $f_lo]]
        lappend found [netlist_of $gain [run_folder $run rx $gain]] [netlist_of $s11 [run_folder $run rx $s11]]
        lappend rows [list [expr {$f_lo / 1e6}] [dict get $gain value] [dict get $s11 value]]
    }
    set data [write_rows [file join $work gain_s11_$corner.dat] $rows]
    set style "with linespoints lw 2 pt 7 ps 0.8 lc rgb '[colour [lsearch [dict get $specification corners] $corner]]'"
    lappend gain_clauses "[quoted $data] using 1:2 $style"
    lappend s11_clauses "[quoted $data] using 1:3 $style"
    lappend key_clauses "NaN $style title [quoted $corner]"
}
lassign [limit [bound $gain_row min] "limit, at least [bound $gain_row min] dB"] gain_label gain_limit
lassign [limit [bound $s11_row max] "limit, at most [bound $s11_row max] dB"] s11_label s11_limit
set text [preamble [file join $work gain_s11.png]]
append text "set multiplot title 'Conversion gain and S11 against the LO, 1 MHz IF' font ',11'
set tmargin at screen 0.83
set xrange \[[expr {[lindex $f_los 0] / 1e6 - 6}]:[expr {[lindex $f_los end] / 1e6 + 6}]\]
set xtics ([join [lmap f_lo $f_los {expr {$f_lo / 1e6}}] ,])
set xlabel 'LO frequency (MHz)'
unset key
set lmargin at screen 0.09
set rmargin at screen 0.48
set ylabel 'conversion gain (dB)'
set yrange \[[expr {[bound $gain_row min] - 4}]:*\]
$gain_label
plot [join [list {*}$gain_clauses $gain_limit] ", \\\n    "]
unset label
set lmargin at screen 0.59
set rmargin at screen 0.98
set ylabel 'S11 (dB)'
set yrange \[*:[expr {[bound $s11_row max] + 4}]\]
$s11_label
plot [join [list {*}$s11_clauses $s11_limit] ", \\\n    "]
unset label
"
# the corners' key spans both panels, so it is drawn on an empty plot of the whole width
append text "set lmargin at screen 0.09
set rmargin at screen 0.98
set xrange \[0:1\]
set yrange \[0:1\]
unset border
unset tics
unset grid
unset xlabel
unset ylabel
set key at screen 0.5, screen 0.89 center center horizontal maxrows 1 nobox samplen 2
[footer $label [netlists_of $found]]
plot [join $key_clauses ", \\\n    "]
unset multiplot
"
set drawn(gain_s11) [gnuplot $work gain_s11 $text]

# baseband response
set bandwidth_row [spec_row $specification baseband_bandwidth]
set found {}
set clauses {}
set low {}
set high {}
foreach corner [dict get $bandwidth_row corners] {
    set record [pick $records baseband_bandwidth $corner]
    set folder [run_folder $run baseband $record]
    lappend found [netlist_of $record $folder]
    set path [file join $folder baseband_response.txt]
    set rows [read_table $path {frequency gain} $min_response_rows]
    if {[lindex $rows 0 0] <= 0} {
        fail "$path: frequency [lindex $rows 0 0] can't go on a log axis"
    }
    lappend low [lindex $rows 0 0]
    lappend high [lindex $rows end 0]
    set data [write_rows [file join $work if_response_$corner.dat] $rows]
    set style "with lines lw 2 lc rgb '[colour [lsearch [dict get $specification corners] $corner]]'"
    lappend clauses "[quoted $data] using 1:2 $style title [quoted [format {%s, -3 dB at %.2f MHz} $corner [dict get $record value]]]"
}
set corner_hz [expr {[bound $bandwidth_row min] * 1e6}]
set text [preamble [file join $work if_response.png]]
append text "set title 'Baseband differential gain on the on-state network' font ',11'
[footer $label [netlists_of $found]]
set logscale x
set xrange \[[tcl::mathfunc::min {*}$low]:[tcl::mathfunc::max {*}$high]\]
set format x '%.0s%c'
set mxtics 10
set xlabel 'frequency (Hz)'
set ylabel 'differential gain (dB)'
set arrow 1 from $corner_hz, graph 0 to $corner_hz, graph 1 nohead dt 2 lw 2 lc rgb '#000000'
set label 1 [quoted "bandwidth limit, at least [bound $bandwidth_row min] MHz"] at $corner_hz, graph 0.5 right offset -0.6, 0 font ',8'
set key bottom left
plot [join $clauses ", \\\n    "]
"
set drawn(if_response) [gnuplot $work if_response $text]

# noise figure
set noise_row [spec_row $specification noise_figure]
set found {}
set rows {}
set top [bound $noise_row max]
foreach corner [dict get $noise_row corners] {
    set record [pick $records noise_figure $corner]
    lappend found [netlist_of $record [run_folder $run noise $record]]
    set colour [colour [lsearch [dict get $specification corners] $corner]]
    lappend rows [list $corner [dict get $record value] [scan [string range $colour 1 end] %x]]
    set top [expr {max($top, [dict get $record value])}]
}
set data [write_rows [file join $work noise.dat] $rows]
lassign [limit [bound $noise_row max] "limit, at most [bound $noise_row max] dB"] noise_label noise_limit
set text [preamble [file join $work noise.png]]
append text "set title 'DSB noise figure at 1 MHz IF, an estimate from .noise' font ',11'
[footer $label [netlists_of $found]]
$noise_label
set style fill solid 0.8 border -1
set boxwidth 0.55
set xrange \[-0.6:[expr {[llength $rows] - 0.4}]\]
set yrange \[0:[expr {ceil($top * 1.25)}]\]
set grid noxtics
unset key
set xlabel 'corner'
set ylabel 'noise figure, DSB (dB)'
plot [quoted $data] using 0:2:3:xtic(1) with boxes lc rgb variable notitle, \\
    '' using 0:2:(sprintf('%.2f dB', \$2)) with labels offset 0, -0.9 tc rgb '#ffffff' font ',9' notitle, \\
    $noise_limit
"
set drawn(noise) [gnuplot $work noise $text]

# calibration on the model
set record [pick $records calibration_time_model $model_corner]
set folder [run_folder $run model $record]
set trace [file join $folder model_trace.txt]
set rows [read_table $trace {time_us code vout_mv cmp cal_en cal_done} $min_trace_rows]
set enabled [rise $rows 4]
set done [rise $rows 5]
if {$enabled eq "" || $done eq ""} {
    fail "$trace: cal_en or cal_done never goes high"
}
set vout [lmap fields $rows {lindex $fields 2}]
set vout_low [tcl::mathfunc::min {*}$vout]
set vout_high [tcl::mathfunc::max {*}$vout]
if {$vout_high <= $vout_low} {
    fail "$trace: vout_mv stays at $vout_low"
}
set data [write_rows [file join $work calibration.dat] $rows]
set title [format {Offset calibration on the real-number model, %s: %.2f us from enable} $model_corner [dict get $record value]]
set text [preamble [file join $work calibration.png]]
append text "set multiplot layout 2,1 title [quoted $title] font ',11' margins 0.1, 0.97, 0.2, 0.88 spacing 0.04
unset key
set arrow 1 from $enabled, graph 0 to $enabled, graph 1 nohead dt 3 lc rgb '#777777'
set arrow 2 from $done, graph 0 to $done, graph 1 nohead dt 3 lc rgb '#777777'
set xrange \[[lindex $rows 0 0]:[lindex $rows end 0]\]
set format x ''
set ylabel 'trim code'
set yrange \[-2:65\]
set ytics 0, 16, 64
set label 1 'cal_en' at $enabled, graph 0.88 offset 0.5, 0 font ',8'
set label 2 'cal_done' at $done, graph 0.88 offset 0.5, 0 font ',8'
plot [quoted $data] using 1:2 with steps lw 2 lc rgb '[colour 0]'
unset label
set format x '%g'
set xlabel 'time (us)'
set ylabel 'differential output (mV)'
set yrange \[[expr {$vout_low - 0.08 * ($vout_high - $vout_low)}]:[expr {$vout_high + 0.08 * ($vout_high - $vout_low)}]\]
set ytics [tick_step [list $vout_low $vout_high] 4]
[footer $label "real-number model (tools/model.tcl) at $model_corner"]
plot [quoted $data] using 1:3 with lines lw 1.5 lc rgb '[colour 2]'
unset multiplot
"
set drawn(calibration) [gnuplot $work calibration $text]

# every plot drew, so the set goes out whole
foreach name {gain_s11 if_response noise calibration} {
    file copy -force $drawn($name) [file join $out datasheet_$name.png]
    puts [file join $out datasheet_$name.png]
}
