# ==============================================================================
# phase_table.test  Known-answer tests of the phase-state code table
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set generator [file join $here .. scripts phase_table.tcl]
set measure [file join $here .. scripts measure.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] phase_table_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected +- $tolerance"
}

proc write_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc run {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return none
    }
    return $value
}

# ------------------------------------------------------------------------------
# Ideal law
# ------------------------------------------------------------------------------

# w(c) = tanh((2c - 63) / 63 * atanh(0.9))
proc ideal_weight {code} {
    return [expr {tanh((2.0 * $code - 63.0) / 63.0 * 0.5 * log(1.9 / 0.1))}]
}

proc law_file {name {expression {[ideal_weight $code]}}} {
    set text "code w_i w_q\n"
    for {set code 0} {$code < 64} {incr code} {
        set weight [expr $expression]
        append text "$code $weight $weight\n"
    }
    return [write_file $name $text]
}

# Rows {state code_i code_q} of a generated table, below its header
proc table_rows {path} {
    set stream [open $path r]
    set rows {}
    set header 0
    foreach line [split [read $stream] "\n"] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {!$header} {
            set header 1
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $stream
    return $rows
}

# Weights file for the pairs of a table, with the ideal law scaled by GAIN_I
# and GAIN_Q, or with the axes swapped
proc weights_file {name rows {gain_i 1.0} {gain_q 1.0} {swap 0}} {
    set text "code_i code_q w_i w_q\n"
    foreach row [concat $rows {{full 63 63}}] {
        lassign $row state code_i code_q
        set weight_i [expr {$gain_i * [ideal_weight $code_i]}]
        set weight_q [expr {$gain_q * [ideal_weight $code_q]}]
        if {$swap} {
            append text "$code_i $code_q $weight_q $weight_i\n"
        } else {
            append text "$code_i $code_q $weight_i $weight_q\n"
        }
    }
    return [write_file $name $text]
}

# ------------------------------------------------------------------------------
# Generated table
# ------------------------------------------------------------------------------

set law [law_file ideal.law]
set table [file join [temporaryDirectory] ideal.table]
set rows {}

test table-0 {the generator runs on the ideal law} -body {
    lassign [run $generator $law $table "ideal tanh law"] status output
    if {!$status} {
        set rows [table_rows $table]
    }
    list $status $output
} -result {0 {}}

test table-1 {the ideal law gives one row for every state, in order} -body {
    set states {}
    for {set state 0} {$state < 64} {incr state} {
        lappend states $state
    }
    list [llength $rows] [expr {[lmap row $rows {lindex $row 0}] eq $states}]
} -result {64 1}

test table-2 {every pair of the ideal table lies within 0.3 dB of 0.9} -body {
    set worst 0.0
    foreach row $rows {
        lassign $row state code_i code_q
        set deviation [expr {abs(20.0 * log10(hypot([ideal_weight $code_i], [ideal_weight $code_q]) / 0.9))}]
        set worst [expr {max($worst, $deviation)}]
    }
    expr {$worst <= 0.3}
} -result 1

test table-3 {state 0 takes the full I code and a Q code at mid-scale} -body {
    lassign [lindex $rows 0] state code_i code_q
    list $state [expr {$code_i >= 60}] [expr {$code_q in {31 32}}]
} -result {0 1 1}

test table-4 {every state of the ideal table lies within 1.5 degrees, across the cut too} -body {
    set pi [expr {acos(-1.0)}]
    set worst 0.0
    foreach row $rows {
        lassign $row state code_i code_q
        set difference [expr {atan2([ideal_weight $code_q], [ideal_weight $code_i]) - $state * $pi / 32.0}]
        set error [expr {abs(atan2(sin($difference), cos($difference))) * 180.0 / $pi}]
        set worst [expr {max($worst, $error)}]
    }
    list [expr {$worst < 1.5}] [lrange [lindex $rows 32] 1 2]
} -result {1 {0 31}}

test table-5 {exact phase ties go to the lower code_i} -body {
    list [lindex $rows 0] [lindex $rows 8] [lindex $rows 16]
} -result {{0 63 31} {8 47 47} {16 31 63}}

test table-6 {the comment lines name the generator, the law and the run} -body {
    set stream [open $table r]
    set lines [split [read $stream] "\n"]
    close $stream
    set comments [join [lsearch -all -inline -glob $lines "#*"] "\n"]
    list [string match "*generated by scripts/phase_table.tcl*" $comments] \
        [string match "*$law*" $comments] \
        [string match "*ideal tanh law*" $comments] \
        [string match -nocase "*not edit*" $comments] \
        [lsearch -inline -regexp $lines {^\s*state\s}]
} -result {1 1 1 1 {state code_i code_q}}

test table-7 {without a source no run is named} -body {
    set bare [file join [temporaryDirectory] bare.table]
    lassign [run $generator $law $bare] status output
    set stream [open $bare r]
    set text [read $stream]
    close $stream
    list $status [string match "*Source*" $text] [expr {[table_rows $bare] eq $rows}]
} -result {0 0 1}

# ------------------------------------------------------------------------------
# Realised states
# ------------------------------------------------------------------------------

# States 8 and 56 tie exactly in phase on the ideal law, and the lower code_i
# gives the floor of 0.096 dB (the pair nearer 0.9 would give 0.110 dB).
test states-1 {the ideal law gives 0.584 degrees, 0.096 dB and no I/Q gain error} -body {
    lassign [run $measure states $table [weights_file ideal.weights $rows]] status output
    list $status [near [figure $output vm_phase_rms_deg] 0.58 0.005] \
        [near [figure $output vm_phase_rms_deg] 0.583833 1e-5] \
        [near [figure $output vm_gain_rms_db] 0.096 0.0005] \
        [near [figure $output iq_gain_error_pct] 0.0 1e-9]
} -result {0 ok ok ok ok}

test states-2 {Q weights 1 % high give a 0.990 % gain error and their own phase error} -body {
    lassign [run $measure states $table [weights_file high_q.weights $rows 1.0 1.01]] status output
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    foreach row $rows {
        lassign $row state code_i code_q
        set difference [expr {atan2(1.01 * [ideal_weight $code_q], [ideal_weight $code_i]) - $state * $pi / 32.0}]
        set sum [expr {$sum + (atan2(sin($difference), cos($difference)) * 180.0 / $pi) ** 2}]
    }
    list $status [near [figure $output vm_phase_rms_deg] [expr {sqrt($sum / 64.0)}] 1e-5] \
        [near [figure $output iq_gain_error_pct] 0.990 0.0005]
} -result {0 ok ok}

test states-3 {swapped axes or a negated Q axis give large phase errors} -body {
    lassign [run $measure states $table [weights_file swapped.weights $rows 1.0 1.0 1]] swapped_status swapped
    lassign [run $measure states $table [weights_file negated.weights $rows 1.0 -1.0]] negated_status negated
    list $swapped_status [expr {[figure $swapped vm_phase_rms_deg] > 90}] \
        $negated_status [expr {[figure $negated vm_phase_rms_deg] > 90}]
} -result {0 1 0 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test bad-1 {a law that reaches no pair near 0.9 fails and writes nothing} -body {
    set output_path [file join [temporaryDirectory] weak.table]
    lassign [run $generator [law_file weak.law {0.1 * [ideal_weight $code]}] $output_path] status output
    list $status [string match "*state 0 has no code*" $output] [file exists $output_path]
} -result {1 1 0}

test bad-2 {a missing code, a garbled number or a missing law file fails} -body {
    set stream [open $law r]
    set text [read $stream]
    close $stream
    set short [write_file short.law [regsub -line {^40 .*\n} $text {}]]
    set garbled [write_file garbled.law [regsub -line {^(40 \S+) \S+$} $text {\1 0.5.1}]]
    set twice [write_file twice.law "${text}40 0.5 0.5\n"]
    set absent [file join [temporaryDirectory] absent.law]
    set results {}
    foreach {path message} [list $short {*no row for code 40*} $garbled {*'0.5.1' is not a finite number*} \
                                 $twice {*lists code 40 twice*} $absent {*no data file*}] {
        set output_path [file join [temporaryDirectory] bad.table]
        lassign [run $generator $path $output_path] status output
        lappend results [list $status [file exists $output_path] [string match $message $output]]
    }
    set results
} -result [lrepeat 4 {1 0 1}]

test bad-3 {a wrong argument count fails} -body {
    list [lindex [run $generator $law] 0] [lindex [run $generator $law a b c] 0]
} -result {1 1}

foreach leftover [glob -nocomplain -directory $scratch *] {
    file delete $leftover
}
cleanupTests
file delete -force $scratch
