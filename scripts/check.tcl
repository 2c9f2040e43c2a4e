# ==============================================================================
# check.tcl  Project tests, sign-off runs and the open items
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set misses {}

proc run {args} {
    return [catch {exec {*}$args >@ stdout 2>@ stderr}]
}

# ------------------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------------------

# A skipped test counts as failed, because nothing but signoff/pending may stand
# unmet.
foreach test [lsort [glob -directory tests *.test]] {
    puts "==== [file tail $test]"
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts "[file tail $test]: no tcltest summary line, so the file counts as one failure"
        incr failed
        lappend misses [file tail $test]
        continue
    }
    incr passed $good
    incr failed [expr {$skipped + $bad}]
    if {$skipped + $bad} {
        lappend misses [file tail $test]
    }
}

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

# The configurations of the single cells each simulate one bench at one corner
# on one core, and the channel's configuration takes every core. All of them
# start together, the cells' at a lower priority, so that they take the cores
# that the channel's runs leave idle rather than slow its longest runs. Each
# one's output is printed whole once all have ended, the cells' first.
set cells {}
set channels {}
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    } elseif {[file tail $config] eq "vicdac.toml"} {
        lappend channels $config
    } else {
        lappend cells $config
    }
}

proc collect {stream config} {
    global config_output config_status running
    append config_output($config) [read $stream]
    if {[eof $stream]} {
        fconfigure $stream -blocking 1
        set config_status($config) [catch {close $stream}]
        incr running -1
    }
}

set running 0
foreach config [concat $cells $channels] {
    set config_output($config) ""
    if {$config in $cells} {
        set command [list nice -n 10 signoff run $config -j 1]
    } else {
        set command [list signoff run $config]
    }
    set stream [open |[list {*}$command 2>@1] r]
    fconfigure $stream -blocking 0
    fileevent $stream readable [list collect $stream $config]
    incr running
}
while {$running > 0} {
    vwait running
}
foreach config [concat $cells $channels] {
    puts "==== signoff run $config"
    puts -nonewline $config_output($config)
    if {$config_status($config)} {
        incr failed
        lappend misses $config
    } else {
        incr passed
    }
}

# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

puts "==== signoff/pending"
set stream [open signoff/pending r]
puts [string trimright [read $stream]]
close $stream

if {[info exists env(CI_START)]} {
    puts "run time: [expr {[clock seconds] - $env(CI_START)}] s"
}
if {[llength $misses]} {
    puts "failed: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
