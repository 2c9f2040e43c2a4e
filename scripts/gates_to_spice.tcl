# ==============================================================================
# gates_to_spice.tcl  Gate-level Verilog to a SPICE subcircuit
# ==============================================================================

if {[llength $argv] != 6} {
    puts stderr "usage: gates_to_spice.tcl GATES.v CELLS.spice SUBCKT POWER GROUND OUT"
    exit 2
}
lassign $argv gates_file cells_file subckt power ground out_file

proc fail {message} {
    puts stderr "gates_to_spice: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# count[7] becomes count7, and escaped names lose their special characters.
proc node_name {net} {
    set net [string trim $net]
    if {[regexp {^\d+'[bh]} $net]} {
        fail "constant $net left in the netlist, tie cells expected"
    }
    set net [string trimleft $net "\\"]
    if {[regexp {^(.*)\[(\d+)\]$} $net -> base bit]} {
        set net $base$bit
    }
    regsub -all {[^A-Za-z0-9_]} $net _ net
    return [string tolower $net]
}

# ------------------------------------------------------------------------------
# Kit subcircuit ports
# ------------------------------------------------------------------------------

# Yosys write_spice puts cell pins in alphabetical order and drops the
# supplies, so the order is taken from the kit's subcircuits instead.
array set cell_ports {}
foreach line [split [read_text $cells_file] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set cell_ports([string tolower $name]) $ports
    }
}

# ------------------------------------------------------------------------------
# Module ports
# ------------------------------------------------------------------------------

# Buses become one pin a bit, most significant bit first.
set text [read_text $gates_file]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

if {[regexp -all {\mmodule\M} $text] != 1} {
    fail "exactly one module expected in $gates_file"
}
if {[regexp {\massign\M} $text]} {
    fail "assign statement in $gates_file, run insbuf before writing"
}
regexp {\mmodule\s+(\S+?)\s*\(([^)]*)\)\s*;} $text -> module header

set pins {}
foreach port [split $header ,] {
    set port [string trim $port]
    if {[regexp "(?:input|output|inout)\\s+\\\[(\\d+):(\\d+)\\\]\\s+$port\\s*;" \
            $text -> msb lsb]} {
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
            lappend pins [node_name "$port\[$bit\]"]
        }
    } else {
        lappend pins [node_name $port]
    }
}

# ------------------------------------------------------------------------------
# Cell instances
# ------------------------------------------------------------------------------

set instances {}
set pattern {\m(sg13g2_\w+)\s+(\\\S+|\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;}
foreach {- cell instance connections} [regexp -all -inline $pattern $text] {
    if {![info exists cell_ports($cell)]} {
        fail "cell $cell has no subcircuit in $cells_file"
    }
    array unset pin_net
    foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        set pin_net([string toupper $pin]) [node_name $net]
    }
    set nodes {}
    foreach port $cell_ports($cell) {
        set key [string toupper $port]
        if {$key eq "VDD"} {
            lappend nodes $power
        } elseif {$key eq "VSS"} {
            lappend nodes $ground
        } elseif {[info exists pin_net($key)]} {
            lappend nodes $pin_net($key)
            unset pin_net($key)
        } else {
            lappend nodes "nc_[node_name $instance]_[string tolower $port]"
        }
    }
    if {[array size pin_net] > 0} {
        fail "$instance ($cell) has pins [array names pin_net] missing from the kit"
    }
    lappend instances "x[node_name $instance] [join $nodes] $cell"
}

set declared [regexp -all {\msg13g2_\w+\s+(?:\\\S+|\S+)\s*\(} $text]
if {$declared != [llength $instances]} {
    fail "parsed [llength $instances] of $declared cell instances"
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

set rule [string repeat = 78]
set channel [open $out_file w]
puts $channel "* $rule"
puts $channel "* [file tail $out_file]  Gate-level $module on sg13g2 cells"
puts $channel "* $rule"
puts $channel ""
set line ".subckt $subckt $power $ground"
foreach pin $pins {
    if {[string length "$line $pin"] > 78} {
        puts $channel $line
        set line "+"
    }
    append line " $pin"
}
puts $channel $line
puts $channel ""
foreach instance $instances {
    puts $channel $instance
}
puts $channel ""
puts $channel ".ends $subckt"
close $channel
