set root [file normalize [file join [file dirname [info script]] ..]]
set design popmix_cal
set platform sky130hd
set corners {slow fast}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc require_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    return $path
}

# environment
foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make yosys openroad klayout magic} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

set log_dir [file normalize $::env(SIGNOFF_DIR)]
set work [file join $root build flow]
set stage_dir [file join $platform $design base]
set results_dir [file join $work results $stage_dir]
set reports_dir [file join $work reports $stage_dir]
set cell_libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set libraries [dict create \
    slow [require_file [file join $cell_libs sky130_fd_sc_hd__ss_100C_1v60.lib]] \
    fast [require_file [file join $cell_libs sky130_fd_sc_hd__ff_n40C_1v95.lib]]]

# clean start
file mkdir $log_dir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file delete -force [file join $log_dir orfs]

# stock flow
# make runs inside the work folder, because the final report drops a scratch
# file into its working folder and the kit's flow folder must stay untouched
set make_log [file join $log_dir make.log]
set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish]
set make_failed [catch {exec {*}$command >& $make_log < /dev/null}]

file mkdir [file join $log_dir orfs]
foreach folder {logs reports} {
    set source [file join $work $folder $stage_dir]
    if {[file isdirectory $source]} {
        file copy -force $source [file join $log_dir orfs $folder]
    }
}
if {$make_failed} {
    fail "the stock flow failed, see $make_log"
}

set odb [require_file [file join $results_dir 6_final.odb]]
set sdc [require_file [file join $results_dir 6_final.sdc]]
set spef [require_file [file join $results_dir 6_final.spef]]
set drc_report [require_file [file join $reports_dir 5_route_drc.rpt]]
set gds [require_file [file join $results_dir 6_final.gds]]
set magic_rc [require_file [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# measurement session
set measure_script [file join $log_dir measure.tcl]
set measure_log [file join $log_dir measure.log]
set results_file [file join $log_dir measure.txt]
file delete -force $results_file

set channel [open $measure_script w]
foreach name {corners libraries odb sdc spef results_file} {
    puts $channel [list set $name [set $name]]
}
puts $channel {
proc count_markers {category} {
    set count [llength [$category getMarkers]]
    foreach child [$category getMarkerCategories] {
        incr count [count_markers $child]
    }
    return $count
}

define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner [dict get $libraries $corner]
}
read_db $odb
read_sdc $sdc
read_spef $spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "no DRC marker category in $odb"
}

# pins under set_data_check, which the top paths of each group can leave out
set channel [open $sdc]
set checked {}
foreach line [split [read $channel] \n] {
    if {[regexp {^set_data_check .* -(?:rise_|fall_)?to \[get_pins \{([^\}]+)\}\]} $line -> pin]} {
        lappend checked $pin
    }
}
close $channel
set checked [lsort -unique $checked]

report_parasitic_annotation -report_unannotated
check_setup -verbose
set figures [list markers [count_markers $category]]
foreach corner $corners {
    report_checks -corner $corner -path_delay max -group_path_count 5
    report_checks -corner $corner -path_delay min -group_path_count 5
    foreach pin $checked {
        report_checks -corner $corner -path_delay min_max -to [get_pins $pin]
    }
    lappend figures setup_$corner [worst_slack -corner $corner -max]
    lappend figures hold_$corner [worst_slack -corner $corner -min]
}

set channel [open $results_file w]
puts $channel $figures
close $channel
}
close $channel

if {[catch {exec openroad -no_init -exit -threads 1 $measure_script >& $measure_log < /dev/null}]} {
    fail "timing session failed, see $measure_log"
}
if {![file isfile $results_file]} {
    fail "timing session wrote no figures, see $measure_log"
}
set channel [open $results_file]
set figures [string trim [read $channel]]
close $channel
if {[catch {dict size $figures}]} {
    fail "unreadable figures in $results_file"
}

# route violations
set markers [dict get $figures markers]
if {![string is integer -strict $markers]} {
    fail "unreadable marker count: $markers"
}

# the router's report has three lines for each violation
set channel [open $drc_report]
set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
close $channel
set reported [llength [lsearch -all -regexp $lines {^\s*violation type}]]
if {[llength $lines] != 3 * $reported} {
    fail "$drc_report has [llength $lines] lines for $reported violations"
}
if {$reported != $markers} {
    fail "$drc_report lists $reported violations, 6_final.odb holds $markers markers"
}

# full Magic DRC of the final GDS, which sees inside the cells where the router's markers do not
set drc_script [file join $log_dir drc.tcl]
set drc_log [file join $log_dir drc.log]
set channel [open $drc_script w]
puts $channel [list gds read $gds]
puts $channel [list load $design]
puts $channel {select top cell
drc style drc(full)
drc check
drc catchup
puts "drc_count [drc list count total]"
puts "drc_rules [list [drc list why]]"
quit -noprompt}
close $channel
set here [pwd]
cd $log_dir
set magic_failed [catch {exec magic -dnull -noconsole -rcfile $magic_rc $drc_script >& $drc_log < /dev/null}]
cd $here
if {$magic_failed} {
    fail "Magic DRC failed, see $drc_log"
}
set channel [open $drc_log]
set drc_text [read $channel]
close $channel
set counts [regexp -all -inline -line {^drc_count (.*)$} $drc_text]
if {[llength $counts] != 2 || ![string is integer -strict [lindex $counts 1]]} {
    fail "no DRC count in $drc_log"
}
set drc_errors [lindex $counts 1]

# slack
# an unconstrained check comes back as a huge number, which is no measurement
foreach corner $corners {
    foreach check {setup hold} {
        set value [dict get $figures ${check}_$corner]
        if {![string is double -strict $value] || abs($value) > 1e3} {
            fail "no $check slack measured at $corner: $value"
        }
    }
}
set setup_slack [tcl::mathfunc::min {*}[lmap corner $corners {dict get $figures setup_$corner}]]
set hold_slack [tcl::mathfunc::min {*}[lmap corner $corners {dict get $figures hold_$corner}]]

puts "route_violations = $markers"
puts "drc_errors = $drc_errors"
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
foreach corner $corners {
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $figures setup_$corner]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $figures hold_$corner]]
}
