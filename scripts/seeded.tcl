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
# first run is a transient from 0 V over the span of the deck's optran line
# and writes every node voltage at its end, and the second starts a plain
# Newton iteration from those voltages as nodesets, for small-signal analyses
# or a continued .dc. A second run that falls back to a transient fails.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "seeded.tcl: error: $message"
    exit 1
}

source [file join $root scripts deck.tcl]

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

set lines [deck_lines $deck]
set title [lindex $lines 0]
set body [join [lrange $lines 1 end] "\n"]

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

proc ngspice {name} {
    global dir
    set text [run_ngspice $dir $name reason]
    if {$text eq {}} {
        fail $reason
    }
    return $text
}

# The seed is a transient from 0 V on every node (uic) with the deck's step as
# its largest step, run by tran rather than optran: for one offset mismatch
# sample at tt the same 5 ns transient as an optran operating point crawled for
# over 7 minutes before it stopped, and as a tran it ended in 472 points. A
# seed is allowed ten times the points of its span at its step; one that stops
# there or with too small a step (the quad's start from 0 V at 85 C on the
# schematic netlists did) runs once more with a quarter of the step and four
# times the points. The seed is only a start for Newton's method.
proc seed_deck {step span} {
    global title circuit setup tail
    set limit [expr {round(10.0 * [seconds $span] / [seconds $step])}]
    write_text seed.sp "$title\n$circuit\n.control\n${setup}stop after $limit\ntran $step $span 0 $step uic\nwrnodev seed.ic\n.endc\n$tail"
    return $limit
}

proc seed_run {step span reason_name} {
    global dir
    upvar $reason_name reason
    file delete -force seed.ic
    set limit [seed_deck $step $span]
    set text [run_ngspice $dir seed reason]
    if {$text eq {}} {
        return {}
    }
    if {[string match "*simulation interrupted*" $text]} {
        set reason "the seed stopped at its limit of $limit time points before $span"
        return {}
    }
    # The seed must end at its span: wrnodev writes whatever time it stopped at.
    set end [seconds $span]
    if {![file exists seed.ic]
            || ![regexp -line {^\* Recorded at simulation time: (\S+)$} [read_text seed.ic] -> recorded]
            || ![string is double -strict $recorded]
            || abs($recorded - $end) > 1e-3 * $end} {
        set reason "seed.ic is missing or was not recorded at $span"
        return {}
    }
    return $text
}

cd $dir
if {[seed_run $step $span reason] eq {}} {
    set fine [format %g [expr {[seconds $step] / 4.0}]]
    puts "seeded.tcl: note: the seed with $step steps failed ($reason; seed_first.log); it runs again with $fine s steps"
    file rename -force seed.log seed_first.log
    if {[seed_run $fine $span reason] eq {}} {
        fail $reason
    }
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
