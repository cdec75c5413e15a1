package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools datasheet_plots.tcl]
set cases [file join $here cases]
source $tool

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $scratch

proc values {name} {
    global cases
    return [read_values [file join $cases $name]]
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a whole run of every bench that the plots read, at the four corners; settings name the files to
# leave out or replace
proc write_run {name args} {
    global scratch
    set setting [dict merge {leave {} replace {}} $args]
    set run [file join $scratch $name]
    set corners {tt ss_cold ss_hot ff_cold}
    set values [list "row,where,value,unit,netlist"]
    set extracted "* The cells of bench rx\n* popmix_ota, extracted by the project\n.subckt popmix_ota a b\n.ends\n"
    foreach corner $corners offset {0 0.8 -1.5 1.1} {
        foreach f_lo {902000000.0 915000000.0 928000000.0} {
            set where "$corner f_lo=$f_lo"
            lappend values "conversion_gain,$where,[expr {27.7 + $offset}],dB,schematic"
            lappend values "s11,$where,[expr {-20.0 + $offset}],dB,schematic"
            put [file join $run spec rx [regsub -all {[^\w.+-]} $where _] cells.spice] $extracted
        }
        lappend values "baseband_bandwidth,$corner,[expr {2.8 + 0.1 * $offset}],MHz,schematic"
        lappend values "noise_figure,$corner,[expr {7.0 + $offset}],dB,schematic"
        put [file join $run spec noise $corner cells.spice] $extracted
        put [file join $run spec baseband $corner cells.spice] $extracted
        set response " frequency         gain             \n"
        for {set i 0} {$i < 40} {incr i} {
            set f [expr {1e3 * 10 ** ($i / 6.0)}]
            append response [format " %.10e  %.10e \n" $f [expr {26.6 - 10 * log10(1 + ($f / 2.8e6) ** 2)}]]
        }
        put [file join $run spec baseband $corner baseband_response.txt] $response
    }
    lappend values "calibration_time_model,tt,1.925,us,schematic"
    put [file join $run spec model tt cells.spice] $extracted
    set trace "time_us code vout_mv cmp cal_en cal_done\n"
    for {set i 0} {$i < 400} {incr i} {
        set t [expr {0.75 + 0.005 * $i}]
        set code [expr {$t < 1.5 ? 32 : 31}]
        append trace [format "%.4f %d %.4f %d %d %d\n" $t $code [expr {$code == 32 ? 3.0 : -3.0}] \
            [expr {$code == 32}] [expr {$t >= 1.0}] [expr {$t >= 1.5}]]
    }
    put [file join $run spec model tt model_trace.txt] $trace
    put [file join $run spec values.csv] "[join $values \n]\n"

    foreach path [dict get $setting leave] {
        file delete [file join $run $path]
    }
    dict for {path text} [dict get $setting replace] {
        put [file join $run $path] $text
    }
    return $run
}

# the script itself, drawing into a scratch folder
proc draw {run {label "test run"}} {
    global tool
    set out [file join $run out]
    set status [catch {exec [info nameofexecutable] $tool -out $out -work [file join $run work] $run $label 2>@1} output]
    return [list $status [string trim [regsub {child process exited abnormally$} $output ""]] [lsort [glob -nocomplain -tails -directory $out *.png]]]
}

# values.csv
test datasheet-1.1 {every line of values.csv read} -body {
    llength [values datasheet_values.csv]
} -result 9

test datasheet-1.2 {corner and conditions split from the where} -body {
    set record [lindex [values datasheet_values.csv] 2]
    list [dict get $record row] [dict get $record corner] [dict get $record at] [dict get $record value] [dict get $record line]
} -result {conversion_gain ss_hot {f_lo 915000000.0} 26.0411 4}

test datasheet-1.3 {quoted fields} -body {
    set record [lindex [values datasheet_values.csv] end]
    list [dict get $record row] [dict get $record corner] [dict get $record value] [dict get $record netlist]
} -result {calibration_time_model tt 1.925 schematic}

test datasheet-1.4 {a mismatch sample is not a plain where} -body {
    where_of "tt sample 3"
} -result {tt {} 0}

# picking a row
test datasheet-2.1 {row at a corner and an LO frequency} -body {
    dict get [pick [values datasheet_values.csv] conversion_gain ss_hot {f_lo 915e6}] value
} -result 26.0411

test datasheet-2.2 {the LO frequency is compared as a number} -body {
    list [dict get [pick [values datasheet_values.csv] conversion_gain tt {f_lo 9.02e8}] value] \
        [dict get [pick [values datasheet_values.csv] conversion_gain tt {f_lo 915000000}] value]
} -result {27.6318 27.7122}

test datasheet-2.3 {row with no conditions} -body {
    dict get [pick [values datasheet_values.csv] baseband_bandwidth tt] value
} -result 2.803722

test datasheet-2.4 {missing corner} -body {
    pick [values datasheet_values.csv] conversion_gain ff_cold {f_lo 915e6}
} -returnCodes error -result {values.csv has no conversion_gain at ff_cold f_lo=915e6}

test datasheet-2.5 {missing LO frequency} -body {
    pick [values datasheet_values.csv] s11 tt {f_lo 928e6}
} -returnCodes error -result {values.csv has no s11 at tt f_lo=928e6}

test datasheet-2.6 {a row set at an LO frequency is not taken without one} -body {
    pick [values datasheet_values.csv] power tt
} -returnCodes error -result {values.csv has no power at tt}

test datasheet-2.7 {mismatch samples are not picked} -body {
    pick [values datasheet_values.csv] residual_offset tt
} -returnCodes error -result {values.csv has no residual_offset at tt}

test datasheet-2.8 {two values at one place} -body {
    pick [values datasheet_duplicate.csv] conversion_gain tt {f_lo 915e6}
} -returnCodes error -result {values.csv has 2 values of conversion_gain at tt f_lo=915e6, on lines 2, 3}

# rejected values.csv
test datasheet-3.1 {missing file} -body {
    values datasheet_absent.csv
} -returnCodes error -match glob -result {can't read *datasheet_absent.csv: no such readable file}

test datasheet-3.2 {empty file} -body {
    values datasheet_empty.csv
} -returnCodes error -match glob -result {*datasheet_empty.csv is empty}

test datasheet-3.3 {header only} -body {
    values datasheet_no_values.csv
} -returnCodes error -match glob -result {*datasheet_no_values.csv holds no values}

test datasheet-3.4 {column missing from the header} -body {
    values datasheet_header.csv
} -returnCodes error -match glob -result {*: header 'row,where,value,unit' where 'row,where,value,unit,netlist' is expected}

test datasheet-3.5 {garbled value} -body {
    values datasheet_garbled.csv
} -returnCodes error -match glob -result {*line 3: garbled value '2.77O22e1' of conversion_gain at tt f_lo=915000000.0}

test datasheet-3.6 {nan is garbled} -body {
    values datasheet_nan.csv
} -returnCodes error -match glob -result {*line 3: garbled value 'nan' of noise_figure at ss_hot}

test datasheet-3.7 {row with a field missing} -body {
    values datasheet_short_row.csv
} -returnCodes error -match glob -result {*line 3: 4 fields where the header has 5}

test datasheet-3.8 {unknown netlist} -body {
    values datasheet_netlist.csv
} -returnCodes error -match glob -result {*line 2: netlist 'extracted' is none of schematic, configured, layout}

# bench files
test datasheet-4.1 {garbled number in a response} -body {
    read_table [file join $cases datasheet_response_garbled.txt] {frequency gain} 2
} -returnCodes error -match glob -result {*line 3: garbled number '6.43636326A9e+00' in column gain}

test datasheet-4.2 {frequency that does not rise} -body {
    read_table [file join $cases datasheet_response_stalled.txt] {frequency gain} 2
} -returnCodes error -match glob -result {*line 4: frequency 1.0592537252e+03 does not rise from 1.0592537252e+03}

test datasheet-4.3 {response row with a field missing} -body {
    read_table [file join $cases datasheet_response_short_row.txt] {frequency gain} 1
} -returnCodes error -match glob -result {*line 3: 1 fields where the header has 2}

test datasheet-4.4 {trace without cal_en} -body {
    read_table [file join $cases datasheet_trace_columns.txt] {time_us code vout_mv cmp cal_en cal_done} 1
} -returnCodes error -match glob -result {*: columns 'time_us code vout_mv cmp cal_done' where 'time_us code vout_mv cmp cal_en cal_done' are expected}

test datasheet-4.5 {too few rows} -body {
    set path [put [file join $scratch short.txt] " frequency gain\n 1e3 26.6\n 2e3 26.5\n"]
    read_table $path {frequency gain} 20
} -returnCodes error -match glob -result {*short.txt has 2 rows of data, at least 20 are needed}

test datasheet-4.6 {run folder named after the where} -body {
    set run [write_run folders]
    set record [pick [read_values [file join $run spec values.csv]] s11 ss_cold {f_lo 928e6}]
    file tail [run_folder $run rx $record]
} -result ss_cold_f_lo_928000000.0

test datasheet-4.7 {netlist from the run's cells} -body {
    set run [write_run cells replace [list spec/noise/tt/cells.spice "* The cells of bench noise\n.subckt popmix_ota a b\n.ends\n"]]
    set records [read_values [file join $run spec values.csv]]
    set found {}
    foreach corner {tt ss_hot} {
        set record [pick $records noise_figure $corner]
        lappend found [netlist_of $record [run_folder $run noise $record]]
    }
    lappend found [netlist_of [dict replace $record netlist configured] {}]
} -result {schematic {extracted core, other cells schematic} {extracted netlists}}

# specification
test datasheet-5.1 {corners, bounds and LO frequencies from the limits} -body {
    set specification [read_limits $limits_file]
    set gain [spec_row $specification conversion_gain]
    list [dict get $specification corners] [bound $gain min] [dict get $gain at f_lo] [bound [spec_row $specification noise_figure] max]
} -result {{tt ss_cold ss_hot ff_cold} 20 {902e6 915e6 928e6} 9}

# the whole script
test datasheet-6.1 {a complete run draws every plot} -body {
    draw [write_run complete]
} -match glob -result {0 * {datasheet_calibration.png datasheet_gain_s11.png datasheet_if_response.png datasheet_noise.png}}

test datasheet-6.2 {missing model trace} -body {
    draw [write_run no_trace leave spec/model/tt/model_trace.txt]
} -match glob -result {1 {datasheet_plots: can't read *model_trace.txt: no such readable file} {}}

test datasheet-6.3 {missing corner of the noise figure} -body {
    set run [write_run no_corner]
    set channel [open [file join $run spec values.csv]]
    set text [read $channel]
    close $channel
    put [file join $run spec values.csv] [regsub -line {^noise_figure,ff_cold,.*\n} $text ""]
    draw $run
} -match glob -result {1 {datasheet_plots: values.csv has no noise_figure at ff_cold} {}}

test datasheet-6.4 {garbled response} -body {
    draw [write_run garbled replace [list spec/baseband/ss_hot/baseband_response.txt " frequency gain\n 1e3 26.6\n 2e3 -\n"]]
} -match glob -result {1 {datasheet_plots: *ss_hot/baseband_response.txt line 3: garbled number '-' in column gain} {}}

test datasheet-6.5 {model output that never moves} -body {
    set trace "time_us code vout_mv cmp cal_en cal_done\n"
    for {set i 0} {$i < 40} {incr i} {
        append trace [format "%.3f 32 0.0 0 %d %d\n" [expr {0.75 + 0.005 * $i}] [expr {$i > 10}] [expr {$i > 30}]]
    }
    draw [write_run flat replace [list spec/model/tt/model_trace.txt $trace]]
} -match glob -result {1 {datasheet_plots: *model_trace.txt: vout_mv stays at 0.0} {}}

test datasheet-6.6 {quotes in the label} -body {
    lindex [draw [write_run quotes] {the "nightly" run's 'extracted' core}] 0
} -result 0

test datasheet-6.7 {no label} -body {
    set run [write_run no_label]
    catch {exec [info nameofexecutable] $tool -out [file join $run out] $run "  " 2>@1} output
    set output
} -match glob -result {datasheet_plots: LABEL is empty*}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
