# ==============================================================================
# power_bench.tcl  Supply power of the awake channel: core and sequencer
# ==============================================================================
#
# tclsh scripts/power_bench.tcl, as a sign-off command bench with the run
# folder as SIGNOFF_DIR. The awake core's power comes from its operating point
# (benches/power.sp through scripts/seeded.tcl), the sequencer's from a
# transient of its synthesised cells on the clock (benches/power_logic.sp),
# and measure.tcl power adds them into p_mw. The two never exchange more than
# the static levels of pd and mute once ready has risen.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "power_bench.tcl: error: $message"
    exit 1
}

source [file join $root scripts deck.tcl]

# The value of the one line NAME = VALUE in TEXT
proc printed {text name what} {
    set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $lines] != 2 || ![string is double -strict [lindex $lines 1]]} {
        fail "$what printed no single value of $name"
    }
    return [lindex $lines 1]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Core at its operating point
# ------------------------------------------------------------------------------

if {[catch {exec tclsh [file join $root scripts seeded.tcl] [file join $root benches power.sp] 2>@1} core]} {
    fail "the core's operating point failed: $core"
}
puts $core
set p_core_mw [printed $core p_core_mw "benches/power.sp"]

# ------------------------------------------------------------------------------
# Sequencer on the clock
# ------------------------------------------------------------------------------

# The corner's netlist and header come last, before the deck's .end.
set lines [deck_lines [file join $root benches power_logic.sp]]
if {![string equal -nocase [lindex $lines end] ".end"]} {
    fail "benches/power_logic.sp does not end with .end"
}
set body [lrange $lines 0 end-1]
lappend body ".include $env(SIGNOFF_NETLIST)" ".include $env(SIGNOFF_HEADER)" ".end"
write_text [file join $dir logic.sp] "[join $body \n]\n"
set text [run_ngspice $dir logic reason]
if {$text eq {}} {
    fail $reason
}
set t_ready_ns [printed $text t_ready_ns "benches/power_logic.sp"]
set p_logic_uw [printed $text p_logic_uw "benches/power_logic.sp"]
puts "t_ready_ns = $t_ready_ns"
puts "p_logic_uw = $p_logic_uw"

# ------------------------------------------------------------------------------
# Sum
# ------------------------------------------------------------------------------

if {[catch {exec tclsh [file join $root scripts measure.tcl] power $p_core_mw $p_logic_uw 2>@1} output]} {
    fail $output
}
puts $output
