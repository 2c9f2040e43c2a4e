# ==============================================================================
# flow_bench.tcl  Runs the sequencer's OpenROAD flow and reads its results
# ==============================================================================

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set config    $root/flow/config.mk
set sdc       $root/flow/vicdac_seq.sdc
set work      $root/build/flow
set stage     ihp-sg13g2/vicdac_seq/base
set results   $work/results/$stage
set reports   $work/reports/$stage
set logs      $work/logs/$stage
set cores     2
set derate    {0.95 1.05}

set bench_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$work/bench"}]

proc fail {message} {
    puts stderr "flow_bench: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc make_flow {args} {
    global flow_home config work cores
    return [list make -C $work -f $flow_home/Makefile DESIGN_CONFIG=$config \
                WORK_HOME=$work NUM_CORES=$cores {*}$args]
}

# Runs one openroad session on a generated script and returns its log.
proc openroad_session {name lines} {
    global bench_dir
    set script $bench_dir/$name.tcl
    set log    $bench_dir/$name.log
    set stream [open $script w]
    puts $stream [join $lines \n]
    close $stream
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script > $log 2>@1}]} {
        fail "openroad session $name failed, see $log"
    }
    return [read_text $log]
}

proc number_after {text pattern what} {
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        fail "no $what in the report"
    }
    return $value
}

if {![file readable $flow_home/Makefile]} {
    fail "no OpenROAD flow Makefile under $flow_home"
}

# A make above this script must not pass its flags or jobserver to the flow.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# ------------------------------------------------------------------------------
# Flow from synthesis to the filled, routed design
# ------------------------------------------------------------------------------

file delete -force $work
file mkdir $work $bench_dir

set start [clock milliseconds]
if {[catch {exec {*}[make_flow] > $work/flow.log 2>@1}]} {
    set lines [split [string trimright [read_text $work/flow.log]] \n]
    puts stderr [join [lrange $lines end-19 end] \n]
    fail "the flow failed, see $work/flow.log"
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "flow run time: %.0f s with NUM_CORES=%d" $seconds $cores]

foreach file {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists $results/$file]} {
        fail "the flow left no $file"
    }
}

set libraries {}
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    set printed [exec {*}[make_flow -s print-$key]]
    if {![regexp -line "^$key: (.+)\$" $printed -> files] || [llength $files] == 0} {
        fail "the flow names no $key"
    }
    dict set libraries $corner $files
}

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

# The metric and the report of the last detailed routing pass must agree.
set metrics [json::json2dict [read_text $logs/5_2_route.json]]
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "the routing metrics hold no violation count"
}
set route_violations [dict get $metrics detailedroute__route__drc_errors]
set listed [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {$listed != $route_violations} {
    fail "the routing report lists $listed violations, its metric $route_violations"
}

set drc_log [openroad_session final_drc [list \
    "read_db $results/6_final.odb" \
    "drt::check_drc -output_file $bench_dir/final_drc.rpt" \
    {set category [[ord::get_db_block] findMarkerCategory DRC]} \
    {puts "final markers = [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]"}]]
set final_violations [number_after $drc_log {^final markers = (\d+)$} "final DRC count"]

# ------------------------------------------------------------------------------
# Timing and leakage, one corner at a time
# ------------------------------------------------------------------------------

# Each corner has its own session with only its own Liberty, the committed SDC,
# the flow's extracted parasitics and the derate set again here.
set figures {}
foreach corner {slow fast} {
    set lines [list "read_db $results/6_final.odb"]
    foreach library [dict get $libraries $corner] {
        lappend lines "read_liberty $library"
    }
    lappend lines \
        "read_sdc $sdc" \
        {set_propagated_clock [all_clocks]} \
        "set_timing_derate -early [lindex $derate 0]" \
        "set_timing_derate -late [lindex $derate 1]" \
        "read_spef $results/6_final.spef" \
        {puts "clock gates = [llength [get_cells -filter {ref_name == sg13g2_lgcp_1} *]]"} \
        {puts "clock stops = [llength [get_cells -filter {ref_name == sg13g2_and2_1} clock_stop]]"} \
        {puts "setup check begin"} \
        {check_setup -verbose} \
        {puts "setup check end"} \
        {report_worst_slack -max -digits 4} \
        {report_worst_slack -min -digits 4} \
        {report_checks -path_delay max -format full_clock_expanded} \
        {report_checks -path_delay min -format full_clock_expanded} \
        {report_power -digits 4}
    set log [openroad_session sta_$corner $lines]

    # The clock gate is a dont_use cell that only the RTL places.
    set gates [number_after $log {^clock gates = (\d+)$} "clock gate count"]
    set stops [number_after $log {^clock stops = (\d+)$} "clock stop count"]
    if {$gates != 1 || $stops != 1} {
        fail "$gates sg13g2_lgcp_1 and $stops clock_stop cells in the final design, one each expected"
    }
    if {![regexp {setup check begin\n(.*?)setup check end} $log -> warnings]} {
        fail "no constraint check at $corner"
    }
    if {[string trim $warnings] ne ""} {
        fail "constraint check at $corner: [string trim $warnings]"
    }

    set setup [number_after $log {^worst slack max (\S+)$} "setup slack at $corner"]
    set hold  [number_after $log {^worst slack min (\S+)$} "hold slack at $corner"]
    set leakage [number_after $log \
        {^Total\s+\S+\s+\S+\s+(\S+)\s+\S+\s+100\.0%$} "leakage at $corner"]
    dict set figures $corner [list $setup $hold [expr {$leakage * 1e9}]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "route_violations = $route_violations"
puts "final_drc_violations = $final_violations"
foreach corner {slow fast} {
    lassign [dict get $figures $corner] setup hold leakage
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
    puts [format "worst_slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
    puts [format "leakage_%s_nw = %.2f" $corner $leakage]
}
