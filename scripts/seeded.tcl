# ==============================================================================
# seeded.tcl  Bench from a Newton operating point seeded by a transient
# ==============================================================================
#
# tclsh scripts/seeded.tcl DECK [NAME=VALUE ...], as a sign-off command bench
# or from the model bench, with the run folder as SIGNOFF_DIR. Each NAME=VALUE
# sets a .param of the deck. ngspice's transient operating point (optran)
# keeps the matrix of the transient's last step, so an .ac or .noise run after
# it depends on that step, and no analysis after it starts Newton's method
# from its solution: each restarts from the devices' junction defaults, from
# which Newton's method diverges on this channel. The deck is run twice: the
# first run takes the transient operating point and writes every node voltage,
# and the second starts a plain Newton iteration from those voltages as
# nodesets, for small-signal analyses or a continued .dc. A second run that
# falls back to a transient fails.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "seeded.tcl: error: $message"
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

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/seeded.tcl DECK \[NAME=VALUE ...\]"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set deck   [file normalize [lindex $argv 0]]
set params {}
foreach setting [lrange $argv 1 end] {
    if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $setting -> name value]} {
        fail "'$setting' is not NAME=VALUE"
    }
    append params ".param $name=$value\n"
}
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
# Lines of the control section before the optran line, such as an option
# that sets the temperature, hold for the seed too.
set setup [string range $control [string length ".control\n"] [expr {[string first $optran $control] - 1}]]

# The corner's parameters and the command line's come last, because ngspice
# keeps the last value of a parameter given twice.
set tail ".include $cells\n.include $header\n$params.end\n"

# ------------------------------------------------------------------------------
# First run: transient operating point
# ------------------------------------------------------------------------------

# Runs NAME.sp and returns its log, or an empty string and the reason when
# ngspice fails or logs an error.
proc try_ngspice {name reason_name} {
    global dir
    upvar $reason_name reason
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        set reason "ngspice $name.sp failed: $message; see $log"
        return {}
    }
    set text [read_text $log]
    if {[regexp -line {^Error.*$} $text error]} {
        set reason "$name.sp: $error; see $log"
        return {}
    }
    return $text
}

proc ngspice {name} {
    set text [try_ngspice $name reason]
    if {$text eq {}} {
        fail $reason
    }
    return $text
}

# The seed is only a start for Newton's method, so a transient that stops
# with the deck's step (the quad's start from 0 V at 85 C on the schematic
# netlists did) runs once more with a quarter of it.
cd $dir
file delete -force seed.ic
write_text seed.sp "$title\n$circuit\n.control\n$setup$optran\nop\nwrnodev seed.ic\n.endc\n$tail"
if {[try_ngspice seed reason] eq {}} {
    set fine [format %g [expr {[string map {n e-9 u e-6 p e-12} $step] / 4.0}]]
    puts "seeded.tcl: note: the seed with $step steps stopped (seed_first.log); it runs again with $fine s steps"
    file rename -force seed.log seed_first.log
    file delete -force seed.ic
    write_text seed.sp "$title\n$circuit\n.control\n${setup}optran 0 0 0 $fine $span 0\nop\nwrnodev seed.ic\n.endc\n$tail"
    ngspice seed
}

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
