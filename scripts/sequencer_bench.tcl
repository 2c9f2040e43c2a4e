# ==============================================================================
# sequencer_bench.tcl  Runs the sequencer benches and prints their figures
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set build_dir build/logic
set out_dir   $build_dir
if {[info exists env(SIGNOFF_DIR)]} {
    set out_dir $env(SIGNOFF_DIR)
}
file mkdir $out_dir

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Each run writes its own log, and a run that exits non-zero or never reaches
# its summary line stops the script before any figure is printed.
proc simulate {name pattern} {
    global build_dir out_dir
    set image [file join $build_dir $name.vvp]
    set log   [file join $out_dir $name.log]
    if {![file exists $image]} {
        puts stderr "error: $image is missing, run make logic"
        exit 1
    }
    set start [clock milliseconds]
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        puts stderr "error: vvp $image failed: $message"
        catch {puts stderr [exec tail -n 20 $log]}
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set stream [open $log r]
    set text [read $stream]
    close $stream
    set match [regexp -inline -line $pattern $text]
    if {![llength $match]} {
        puts stderr "error: no summary line in $log"
        exit 1
    }
    set findings [regexp -all -inline -line {^(?:FAIL|UNKNOWN) .*$} $text]
    foreach line [lrange $findings 0 39] {
        puts $line
    }
    if {[llength $findings] > 40} {
        puts "[expr {[llength $findings] - 40}] more in $log"
    }
    puts [format "%s (%s, %.1f s)" [lindex $match 0] $name $seconds]
    return [lrange $match 1 end]
}

lassign [simulate sequencer_tb {^sequencer_tb: (\d+) checks, (\d+) failed$}] \
    checks failures

set unknown 0
foreach netlist {rtl gates} {
    lassign [simulate sequencer_reset_$netlist \
                 {^sequencer_reset_tb: (\d+) copies, (\d+) samples, (\d+) wake-ups, (\d+) unknown outputs$}] \
        copies samples wakes found
    incr unknown $found
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "failures = $failures"
puts "unknown_outputs = $unknown"
