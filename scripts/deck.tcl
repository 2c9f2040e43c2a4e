# ==============================================================================
# deck.tcl  Deck text, ngspice runs and SPICE times for the bench scripts
# ==============================================================================
#
# Sourced by seeded.tcl and power_bench.tcl, each of which defines fail.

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

# Lines of DECK, title first, with its relative includes made absolute,
# because the runs take place in the run folder
proc deck_lines {deck} {
    set lines {}
    foreach line [split [string trimright [read_text $deck] "\n"] "\n"] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] ne "absolute"} {
            set line ".include [file normalize [file join [file dirname $deck] $path]]"
        }
        lappend lines $line
    }
    return $lines
}

# A SPICE time such as 5n or 2u in seconds
proc seconds {value} {
    set number [string map {f e-15 p e-12 n e-9 u e-6 m e-3} $value]
    if {![string is double -strict $number]} {
        fail "'$value' is not a time"
    }
    return $number
}

# Runs DIR/NAME.sp into DIR/NAME.log and returns the log, or an empty string
# and the reason when ngspice fails, or logs an error, an aborted analysis or
# too small a step: ngspice exits 0 after many failures.
proc run_ngspice {dir name reason_name} {
    upvar $reason_name reason
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        set reason "ngspice $name.sp failed: $message; see $log"
        return {}
    }
    set text [read_text $log]
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*[Tt]imestep too small).*$} $text problem]} {
        set reason "$name.sp: $problem; see $log"
        return {}
    }
    return $text
}
