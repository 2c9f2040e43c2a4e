# ==============================================================================
# small_signal.tcl  Small-signal bench from a Newton operating point
# ==============================================================================
#
# tclsh scripts/small_signal.tcl DECK, as a sign-off command bench or from the
# model bench, with the run folder as SIGNOFF_DIR. ngspice's
# transient operating point (optran) keeps the matrix of the transient's last
# step, so an .ac or .noise run after it depends on that step. The deck is run
# twice: the first run takes the transient operating point and writes every
# node voltage, and the second starts a plain Newton iteration from those
# voltages as nodesets. A second run that falls back to a transient fails.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "small_signal.tcl: error: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc write_text {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/small_signal.tcl DECK"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set deck   [file normalize [lindex $argv 0]]
set dir    $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set cells  $env(SIGNOFF_NETLIST)

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Includes are made absolute, because the runs take place in the run folder.
set lines [split [read_text $deck] "\n"]
set title [lindex $lines 0]
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] ne "absolute"} {
        set line ".include [file normalize [file join [file dirname $deck] $path]]"
    }
    lappend body $line
}
set body [join $body "\n"]

set start [string first "\n.control\n" $body]
set end [string first "\n.endc" $body]
if {$start < 0 || $end < $start} {
    fail "$deck has no .control section"
}
set circuit [string range $body 0 $start]
set control [string range $body [expr {$start + 1}] [expr {$end + 5}]]
if {![regexp -line {^optran 0 0 0 (\S+) (\S+) 0$} $control optran step span]} {
    fail "$deck takes no transient operating point ('optran 0 0 0 STEP TIME 0')"
}

# The corner's parameters come last, because ngspice keeps the last value of
# a parameter given twice.
set tail ".include $cells\n.include $header\n.end\n"

# ------------------------------------------------------------------------------
# First run: transient operating point
# ------------------------------------------------------------------------------

proc ngspice {name} {
    global dir
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        fail "ngspice $name.sp failed: $message; see $log"
    }
    set text [read_text $log]
    if {[regexp -line {^Error.*$} $text error]} {
        fail "$name.sp: $error; see $log"
    }
    return $text
}

cd $dir
write_text seed.sp "$title\n$circuit\n.control\n$optran\nop\nwrnodev seed.ic\n.endc\n$tail"
file delete -force seed.ic
ngspice seed

set nodesets {}
foreach line [split [read_text seed.ic] "\n"] {
    if {$line eq {} || [string match {\**} $line]} {
        continue
    }
    if {![regexp {^\.ic v\((\S+)\) = (\S+)$} $line -> node value] || ![string is double -strict $value]} {
        fail "seed.ic: unread line '$line'"
    }
    append nodesets ".nodeset v($node)=$value\n"
}
if {$nodesets eq {}} {
    fail "seed.ic holds no node voltage"
}

# ------------------------------------------------------------------------------
# Second run: Newton from the seed
# ------------------------------------------------------------------------------

set newton [string map [list $optran "optran 1 0 0 $step $span 0"] $control]
write_text run.sp "$title\n$circuit\n$nodesets\n$newton\n$tail"
set text [ngspice run]
if {[string match "*Transient op started*" $text]} {
    fail "the Newton iteration from the seed did not converge, and ngspice fell back to a transient operating point; see [file join $dir run.log]"
}
foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
    if {[string is double -strict $value]} {
        puts "$name = $value"
    }
}
