# ==============================================================================
# measure.test  Known-answer tests of the bench measurements
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts measure.tcl]
source $script

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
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

proc run_command {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

test table-1 {columns are read by name} -body {
    set path [write_file good.dat " time  v(a)\n 0.0  1.5\n 1e-9 2.5\n"]
    set table [measure::read_table $path]
    list [measure::column $table time] [measure::column $table v(a)]
} -result {{0.0 1e-9} {1.5 2.5}}

test table-2 {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {no data file*}

test table-3 {a garbled number fails} -body {
    measure::read_table [write_file garbled.dat "time v\n0 1\n1e-9 1.2x\n"]
} -returnCodes error -match glob -result {*is not a finite number}

test table-4 {a short row fails} -body {
    measure::read_table [write_file short.dat "time v\n0 1\n1e-9\n"]
} -returnCodes error -match glob -result {*has 1 values, not 2}

test table-5 {nan fails} -body {
    measure::read_table [write_file nan.dat "time v\n0 nan\n"]
} -returnCodes error -match glob -result {*is not a finite number}

test table-6 {a table with no header fails} -body {
    measure::read_table [write_file bare.dat "0 1\n1 2\n"]
} -returnCodes error -match glob -result {*no header line*}

test table-7 {an absent column fails} -body {
    measure::column [measure::read_table [write_file one.dat "time v\n0 1\n"]] vc
} -returnCodes error -match glob -result {no column vc*}

test table-8 {comment lines above the header are skipped} -body {
    set table [measure::read_table [write_file comments.dat "# one\n  # two\ntime v\n0 1\n"]]
    measure::column $table v
} -result 1.0

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Exponential from 1 V towards 0 V with tau = 10 ns, starting at 50 ns: the last
# exit from a 1 mV band is tau * ln(1000) = 69.08 ns after the start.
proc decay {sign} {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 0.1e-9}]
        lappend times $time
        lappend values [expr {$time < 50e-9 ? $sign * 1.0 : $sign * exp(-($time - 50e-9) / 10e-9)}]
    }
    return [list $times $values]
}

test settle-1 {falling exponential settles at tau ln 1000} -body {
    lassign [decay 1] times values
    near [expr {[measure::settle_time $times $values 0.0 1e-3 50e-9] * 1e9}] 69.08 0.1
} -result ok

test settle-2 {rising exponential settles at the same time} -body {
    lassign [decay -1] times values
    near [expr {[measure::settle_time $times $values 0.0 1e-3 50e-9] * 1e9}] 69.08 0.1
} -result ok

test settle-3 {a wider band settles sooner} -body {
    lassign [decay 1] times values
    near [expr {[measure::settle_time $times $values 0.0 1e-2 50e-9] * 1e9}] 46.05 0.1
} -result ok

test settle-4 {a signal that ends outside the band fails} -body {
    lassign [decay 1] times values
    measure::settle_time $times $values 0.5 1e-3 50e-9
} -returnCodes error -match glob -result {the signal ends*}

test settle-5 {a signal inside the band from the start settles at once} -body {
    measure::settle_time {0 1e-9 2e-9} {0.0 0.0001 0.0} 0.0 1e-3 0.5e-9
} -result 0.0

test command-settle {the settle command prints ns from a file} -body {
    lassign [decay 1] times values
    set text "time vc\n"
    foreach time $times value $values {
        append text "$time $value\n"
    }
    lassign [run_command settle [write_file decay.dat $text] t_wake_ns vc 50e-9 1e-3] status output
    regexp {t_wake_ns = (\S+)} $output -> value
    list $status [near $value 69.08 0.1]
} -result {0 ok}

proc table_text {times values} {
    set text "time vc\n"
    foreach time $times value $values {
        append text "$time $value\n"
    }
    return $text
}

# The decay of decay 1, followed by a step to 0.5 V at 200 ns.
proc decay_and_step {} {
    lassign [decay 1] times values
    set stepped {}
    foreach time $times value $values {
        lappend stepped [expr {$time < 200e-9 ? $value : 0.5}]
    }
    return [list $times $stepped]
}

test window-1 {a window ends with the value at its stop} -body {
    lassign [measure::window {0 1e-9 2e-9 3e-9} {0.0 1.0 2.0 3.0} 1.5e-9] times values
    list $times $values
} -result {{0 1e-9 1.5e-9} {0.0 1.0 1.5}}

test window-2 {an empty stop keeps the whole run} -body {
    measure::window {0 1e-9} {0.0 1.0} {}
} -result {{0 1e-9} {0.0 1.0}}

test window-3 {a stop after the run fails} -body {
    measure::window {0 1e-9} {0.0 1.0} 2e-9
} -returnCodes error -match glob -result {time 2e-9 lies outside the run*}

test command-settle-2 {a stop leaves out the step after it} -body {
    set path [write_file stepped.dat [table_text {*}[decay_and_step]]]
    lassign [run_command settle $path t_wake_ns vc 50e-9 1e-3 190e-9] status windowed
    lassign [run_command settle $path t_wake_ns vc 50e-9 1e-3] status whole
    regexp {t_wake_ns = (\S+)} $windowed -> first
    regexp {t_wake_ns = (\S+)} $whole -> second
    list [near $first 69.08 0.1] [near $second 150.0 0.2]
} -result {ok ok}

test command-settle-3 {a garbled stop fails} -body {
    set path [write_file stepped.dat [table_text {*}[decay_and_step]]]
    lassign [run_command settle $path t_wake_ns vc 50e-9 1e-3 190ns] status output
    list $status [string match {*stop '190ns' is not a time*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Decay
# ------------------------------------------------------------------------------

# Exponential from first to final with time constant tau, starting at 50 ns
proc exponential {first final tau} {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set age [expr {max(0.0, $time - 50e-9)}]
        lappend times $time
        lappend values [expr {$final + ($first - $final) * exp(-$age / $tau)}]
    }
    return [list $times $values]
}

test decay-1 {a falling exponential gives its time constant} -body {
    lassign [exponential 0.076 0.0 10e-9] times values
    near [expr {[measure::decay_time $times $values 50e-9 300e-9] * 1e9}] 10.0 0.02
} -result ok

test decay-2 {a rising exponential towards an offset gives its time constant} -body {
    lassign [exponential -0.05 0.01 20e-9] times values
    near [expr {[measure::decay_time $times $values 50e-9 300e-9] * 1e9}] 20.0 0.02
} -result ok

test decay-3 {a flat signal fails} -body {
    measure::decay_time {0 1e-9 2e-9} {0.5 0.5 0.5} 0 2e-9
} -returnCodes error -match glob -result {the signal does not move*}

test decay-4 {a stop before the start fails} -body {
    lassign [exponential 1.0 0.0 10e-9] times values
    measure::decay_time $times $values 100e-9 50e-9
} -returnCodes error -match glob -result {the stop time*}

test command-decay {the decay command prints ns from a file} -body {
    set path [write_file exponential.dat [table_text {*}[exponential 0.076 0.0 5e-9]]]
    lassign [run_command decay $path tau_mute_ns vc 50e-9 150e-9] status output
    regexp {tau_mute_ns = (\S+)} $output -> value
    list $status [near $value 5.0 0.02]
} -result {0 ok}

test command-decay-2 {a missing file fails} -body {
    lindex [run_command decay [file join [temporaryDirectory] absent.dat] tau_mute_ns vc 0 1e-9] 0
} -result 1

test command-decay-3 {a garbled start fails} -body {
    set path [write_file exponential.dat [table_text {*}[exponential 0.076 0.0 5e-9]]]
    lassign [run_command decay $path tau_mute_ns vc 50ns 150e-9] status output
    list $status [string match {*start '50ns' is not a time*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Start-up of several rails
# ------------------------------------------------------------------------------

proc rails_file {} {
    set text "time pd mute fast slow\n"
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set pd [expr {$time < 100e-9 ? 1.2 : 0.0}]
        set mute [expr {$time < 600e-9 ? 1.2 : 0.0}]
        set age [expr {max(0.0, $time - 100e-9)}]
        # The slow rail is kicked again at unmute, which must not count.
        set kick [expr {$time > 600e-9 ? 0.5 : 0.0}]
        append text "$time $pd $mute [expr {1.0 - exp(-$age / 5e-9)}] [expr {2.0 + exp(-$age / 20e-9) + $kick}]\n"
    }
    return [write_file rails.dat $text]
}

test startup-1 {the slowest rail sets the figure, in either column order} -body {
    set path [rails_file]
    lassign [run_command startup $path pd mute fast slow] status first
    lassign [run_command startup $path pd mute slow fast] status second
    regexp {t_bias_ns = (\S+)} $first -> one
    regexp {t_bias_ns = (\S+)} $second -> two
    list [near $one 92.10 0.3] [near $two 92.10 0.3]
} -result {ok ok}

test startup-2 {a rail that never moves fails} -body {
    set path [write_file flat.dat "time pd mute flat\n0 1.2 1.2 1.0\n1e-7 0 1.2 1.0\n2e-7 0 1.2 1.0\n3e-7 0 0 1.0\n"]
    lindex [run_command startup $path pd mute flat] 0
} -result 1

test startup-3 {a release that never falls fails} -body {
    set path [write_file stuck.dat "time pd mute rail\n0 1.2 1.2 0.0\n1e-7 1.2 1.2 0.5\n2e-7 1.2 0 1.0\n"]
    lindex [run_command startup $path pd mute rail] 0
} -result 1

test startup-4 {a rail still moving at unmute takes the whole hold} -body {
    set text "time pd mute rail\n"
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 1e-9}]
        append text "$time [expr {$time < 50e-9 ? 1.2 : 0}] [expr {$time < 350e-9 ? 1.2 : 0}] [expr {$time < 50e-9 ? 0 : ($time - 50e-9) * 1e6}]\n"
    }
    lassign [run_command startup [write_file ramp_rail.dat $text] pd mute rail] status output
    regexp {t_bias_ns = (\S+)} $output -> value
    list $status [expr {$value > 295 && $value < 300.5}]
} -result {0 1}

test edge-1 {the release edge is interpolated at half the peak} -body {
    near [measure::falling_edge {0 1e-9 2e-9 3e-9} {1.2 1.2 0.0 0.0}] 1.5e-9 1e-15
} -result ok

test edge-2 {a signal that rises first is timed at its last fall} -body {
    near [measure::falling_edge {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0.0 1.2 1.2 1.2 0.0 0.0}] 3.5e-9 1e-15
} -result ok

# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

proc ramp {bumps} {
    set values {}
    for {set code 0} {$code < 64} {incr code} {
        set value [expr {-0.0762 + $code * 0.00242}]
        if {[dict exists $bumps $code]} {
            set value [expr {$value + [dict get $bumps $code] * 0.00242}]
        }
        lappend values $value
    }
    return $values
}

test inl-1 {a straight line has no INL} -body {
    near [lindex [measure::inl [ramp {}]] 0] 0.0 1e-9
} -result ok

test inl-2 {the larger of two bumps is the INL} -body {
    list [near [lindex [measure::inl [ramp {10 0.3 40 -0.4}]] 0] 0.4 1e-6] \
         [near [lindex [measure::inl [ramp {10 -0.4 40 0.3}]] 0] 0.4 1e-6]
} -result {ok ok}

test inl-3 {the span is last minus first} -body {
    near [lindex [measure::inl [ramp {}]] 1] [expr {63 * 0.00242}] 1e-9
} -result ok

test inl-4 {a flat output fails} -body {
    measure::inl {1 1 1 1}
} -returnCodes error -result {the output does not move with the code}

test linearity-1 {a bump shows in INL at its code and in DNL on both sides} -body {
    lassign [measure::linearity [ramp {10 0.3}]] integral differential
    list [llength $integral] [llength $differential] \
         [near [lindex $integral 10] 0.3 1e-6] [near [lindex $integral 11] 0.0 1e-6] \
         [near [lindex $differential 9] 0.3 1e-6] [near [lindex $differential 10] -0.3 1e-6]
} -result {64 63 ok ok ok ok}

test linearity-2 {a low bump is negative} -body {
    lassign [measure::linearity [ramp {40 -0.4}]] integral differential
    list [near [lindex $integral 40] -0.4 1e-6] [near [lindex $differential 39] -0.4 1e-6]
} -result {ok ok}

test linearity-3 {a flat output fails} -body {
    measure::linearity {2 2 2 2}
} -returnCodes error -result {the output does not move with the code}

test fullscale-1 {one percent high and two percent low} -body {
    set ideal [expr {2 * 2.944439 * 1.380649e-23 * 300.15 / 1.602176634e-19}]
    list [near [measure::full_scale_error_pct [expr {1.01 * $ideal}] 27] 1.0 1e-6] \
         [near [measure::full_scale_error_pct [expr {0.98 * $ideal}] 27] 2.0 1e-6]
} -result {ok ok}

test fullscale-2 {the ideal full scale follows VT} -body {
    near [expr {[measure::ideal_vc 63 27] * 1e3}] 76.15 0.05
} -result ok

proc codes_file {name bumps {count 64}} {
    set text "code vc\n"
    set code 0
    foreach value [lrange [ramp $bumps] 0 [expr {$count - 1}]] {
        append text "$code $value\n"
        incr code
    }
    return [write_file $name $text]
}

test command-codes {the codes command reads one operating point a code} -body {
    lassign [run_command codes [codes_file codes.dat {20 0.25}] 27] status output
    regexp {inl_lsb = (\S+)} $output -> inl
    regexp {fs_error_pct = (\S+)} $output -> error
    regexp {vc_code63_mv = (\S+)} $output -> top
    list $status [near $inl 0.25 1e-4] [expr {$error < 0.2}] [near $top 76.26 0.01]
} -result {0 ok 1 ok}

test command-codes-2 {a table of 63 codes fails} -body {
    lassign [run_command codes [codes_file short_codes.dat {} 63] 27] status output
    list $status [string match {*63 codes, not 64*} $output]
} -result {1 1}

test command-codes-3 {a garbled value fails} -body {
    set path [codes_file garbled_codes.dat {}]
    set stream [open $path r]
    set text [read $stream]
    close $stream
    regsub {\n40 \S+\n} $text "\n40 -0.0xyz\n" text
    lassign [run_command codes [write_file garbled_codes.dat $text] 27] status output
    list $status [string match {*line 42: '-0.0xyz' is not a finite number*} $output]
} -result {1 1}

test command-codes-4 {a repeated code fails} -body {
    set text "code vc\n"
    set values [ramp {}]
    for {set row 0} {$row < 64} {incr row} {
        set code [expr {$row == 33 ? 32 : $row}]
        append text "$code [lindex $values $row]\n"
    }
    lassign [run_command codes [write_file repeated_codes.dat $text] 27] status output
    list $status [string match {*code 32 where code 33 belongs*} $output]
} -result {1 1}

test command-offset {the offset is the mean of codes 31 and 32, signed} -body {
    lassign [run_command offset [write_file offset.dat "code vc\n31 -1.0e-3\n32 1.6e-3\n"]] status output
    regexp {vos_mv = (\S+)} $output -> offset
    list $status [near $offset 0.3 1e-9]
} -result {0 ok}

test command-offset-2 {a negative offset keeps its sign} -body {
    lassign [run_command offset [write_file offset_low.dat "code vc\n31 -1.6e-3\n32 1.0e-3\n"]] status output
    regexp {vos_mv = (\S+)} $output -> offset
    list $status [near $offset -0.3 1e-9]
} -result {0 ok}

test command-offset-3 {codes in the wrong order fail} -body {
    lassign [run_command offset [write_file offset_swapped.dat "code vc\n32 1.6e-3\n31 -1.0e-3\n"]] status output
    list $status [string match {*holds codes 32, 31, not 31 and 32*} $output]
} -result {1 1}

test command-offset-4 {an output that falls from code 31 to 32 fails} -body {
    lassign [run_command offset [write_file offset_falling.dat "code vc\n31 1.6e-3\n32 -1.0e-3\n"]] status output
    list $status [string match {*does not rise*} $output]
} -result {1 1}

test command-offset-5 {a missing code or file fails} -body {
    lassign [run_command offset [write_file offset_short.dat "code vc\n31 -1.0e-3\n"]] short
    lassign [run_command offset [file join [temporaryDirectory] no_offset.dat]] missing
    list $short $missing
} -result {1 1}

test command-offset-6 {a garbled value fails} -body {
    lassign [run_command offset [write_file offset_garbled.dat "code vc\n31 -1.0e-3\n32 1.6e-3mV\n"]] status output
    list $status [string match {*is not a finite number*} $output]
} -result {1 1}

test command-power {the core's mW and the sequencer's uW add in mW} -body {
    lassign [run_command power 1.1 45] status output
    regexp {p_mw = (\S+)} $output -> power
    list $status [near $power 1.145 1e-9]
} -result {0 ok}

test command-power-2 {the sequencer's power is read in uW, not mW} -body {
    lassign [run_command power 0.5 500] status output
    regexp {p_mw = (\S+)} $output -> power
    list $status [near $power 1.0 1e-9]
} -result {0 ok}

test command-power-3 {a garbled value fails} -body {
    lassign [run_command power 1.1 4x5] status output
    list $status [string match {*logic power '4x5' is not a number*} $output]
} -result {1 1}

test command-power-4 {a missing value fails} -body {
    lassign [run_command power 1.1] status output
    list $status
} -result {1}

test command-power-5 {a supply that draws nothing fails} -body {
    lassign [run_command power 0 45] status output
    list $status [string match {*core power 0 is not positive*} $output]
} -result {1 1}

# Vc of code 63 from 0 to 1 us and of code 0 from 1 to 2 us, each one percent
# high and lifted by 0.5 mV
proc endpoints_file {name sign} {
    set high [expr {$sign * 1.01 * [measure::ideal_vc 63 27] + 0.5e-3}]
    set low [expr {$sign * 1.01 * [measure::ideal_vc 0 27] + 0.5e-3}]
    return [write_file $name "time vc\n0 $high\n0.99e-6 $high\n1.01e-6 $low\n2e-6 $low\n"]
}

test command-endpoints {the endpoints give both codes and the full-scale error} -body {
    lassign [run_command endpoints [endpoints_file ends.dat 1] 27 0.9e-6 1.9e-6] status output
    regexp {vc_code63_mv = (\S+)} $output -> top
    regexp {vc_code0_mv = (\S+)} $output -> bottom
    regexp {fs_error_pct = (\S+)} $output -> error
    list $status [near $top 77.41 0.01] [near $bottom -76.41 0.01] [near $error 1.0 1e-3]
} -result {0 ok ok ok}

test command-endpoints-2 {a swapped sign shows as a full-scale error near 200 %} -body {
    lassign [run_command endpoints [endpoints_file swapped.dat -1] 27 0.9e-6 1.9e-6] status output
    regexp {fs_error_pct = (\S+)} $output -> error
    list $status [near $error 201.0 1e-3]
} -result {0 ok}

test command-endpoints-3 {a time outside the run fails} -body {
    lindex [run_command endpoints [endpoints_file ends.dat 1] 27 0.9e-6 2.5e-6] 0
} -result 1

test command-endpoints-4 {a garbled time fails} -body {
    lassign [run_command endpoints [endpoints_file ends.dat 1] 27 0.9us 1.9e-6] status output
    list $status [string match {*top '0.9us' is not a time*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Weight drift
# ------------------------------------------------------------------------------

test drift-1 {the worse end sets the drift, in either order} -body {
    list [near [measure::drift_pct 0.91 0.90 0.88] 2.2222 1e-3] \
         [near [measure::drift_pct 0.88 0.90 0.91] 2.2222 1e-3]
} -result {ok ok}

test command-weight {a missing temperature fails} -body {
    lindex [run_command weight [write_file twotemps.dat "temp weight\n-40 0.9\n27 0.9\n"]] 0
} -result 1

test command-weight-2 {two sweep tables are read together} -body {
    set hot [write_file hot.dat "v-sweep temp weight\n27 27 0.90\n56 56 0.895\n85 85 0.88\n"]
    set cold [write_file cold.dat "temp-sweep weight\n27 0.90\n-6.5 0.905\n-40 0.91\n"]
    lassign [run_command weight $cold $hot] status output
    regexp {drift_pct = (\S+)} $output -> drift
    list $status [near $drift 2.2222 1e-3]
} -result {0 ok}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

proc two_pole {gain first second frequency} {
    set a [list 1.0 [expr {$frequency / $first}]]
    set b [list 1.0 [expr {$frequency / $second}]]
    return [measure::complex_divide [list $gain 0.0] [measure::complex_multiply $a $b]]
}

proc two_pole_margin {gain first second} {
    # |T| = 1 solves (1 + x/first^2)(1 + x/second^2) = gain^2 for x = f^2.
    set a [expr {1.0 / ($first * $first * $second * $second)}]
    set b [expr {1.0 / ($first * $first) + 1.0 / ($second * $second)}]
    set c [expr {1.0 - $gain * $gain}]
    set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    return [expr {180.0 - (atan($crossing / $first) + atan($crossing / $second)) * 180.0 / acos(-1.0)}]
}

proc sweep {gain first second} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set point 0} {$point <= 200} {incr point} {
        set frequency [expr {10.0 ** (1 + $point * 0.04)}]
        lassign [two_pole $gain $first $second $frequency] real imaginary
        lappend frequencies $frequency
        lappend reals $real
        lappend imaginaries $imaginary
    }
    return [list $frequencies $reals $imaginaries]
}

test margin-1 {second pole at the unity-gain frequency gives 52 degrees} -body {
    near [lindex [measure::phase_margin {*}[sweep 1000.0 1e3 1e6]] 0] [two_pole_margin 1000.0 1e3 1e6] 0.3
} -result ok

test margin-2 {second pole at three times the unity-gain frequency} -body {
    near [lindex [measure::phase_margin {*}[sweep 1000.0 1e3 3e6]] 0] [two_pole_margin 1000.0 1e3 3e6] 0.3
} -result ok

test margin-3 {the crossing frequency is returned} -body {
    set crossing [lindex [measure::phase_margin {*}[sweep 1000.0 1e3 1e7]] 1]
    near [expr {$crossing / 1e6}] 0.995 0.01
} -result ok

test margin-4 {a reversed probe fails} -body {
    lassign [sweep 1000.0 1e3 1e6] frequencies reals imaginaries
    set negative {}
    foreach real $reals {lappend negative [expr {-$real}]}
    set flipped {}
    foreach imaginary $imaginaries {lappend flipped [expr {-$imaginary}]}
    measure::phase_margin $frequencies $negative $flipped
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-5 {a loop that never falls through unity fails} -body {
    measure::phase_margin {*}[sweep 1e9 1e3 1e12]
} -returnCodes error -match glob -result {*does not fall through unity*}

test command-loop {a loop that can't be judged fails after the others print} -body {
    lassign [sweep 1000.0 1e3 1e6] frequencies reals imaginaries
    set text "frequency good_tv_re good_tv_im good_ti_re good_ti_im bad_tv_re bad_tv_im bad_ti_re bad_ti_im\n"
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        # Ti far above Tv makes the combination equal to Tv.
        append text "$frequency $real $imaginary 1e12 0 [expr {-$real}] [expr {-$imaginary}] 1e12 0\n"
    }
    set path [write_file loops.dat $text]
    lassign [run_command loop $path good bad] status output
    list $status [regexp {pm_good_deg = 5[12]\.} $output] [regexp {bad: .*not negative feedback} $output] [regexp {pm_deg} $output]
} -result {1 1 1 0}

# A transfer K wn^2 / (wn^2 - w^2 + 2j zeta wn w), with a first-order pole at
# PLUS Hz when it is not 0
proc second_order_signal_file {name damping natural gain {pole 0}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $natural}]
    set text "frequency zt_re zt_im\n"
    for {set point 0} {$point <= 180} {incr point} {
        set frequency [expr {10.0 ** ($point / 20.0)}]
        set w [expr {2.0 * $pi * $frequency}]
        set denominator [list [expr {$omega * $omega - $w * $w}] [expr {2.0 * $damping * $omega * $w}]]
        if {$pole > 0} {
            set denominator [measure::complex_multiply $denominator [list 1.0 [expr {$frequency / $pole}]]]
        }
        lassign [measure::complex_divide [list [expr {$gain * $omega * $omega}] 0.0] $denominator] real imaginary
        append text "$frequency $real $imaginary\n"
    }
    return [write_file $name $text]
}

test command-signalstep {damping and natural frequency come back, for either sign of the transfer} -body {
    lassign [run_command signalstep [second_order_signal_file light.dat 0.5 10e6 -5e3] zt] status light
    lassign [run_command signalstep [second_order_signal_file heavy.dat 0.7 5e6 2e3] zt] status heavy
    regexp {zeta = (\S+)} $light -> light_zeta
    regexp {f_natural_mhz = (\S+)} $light -> light_natural
    regexp {zeta = (\S+)} $heavy -> heavy_zeta
    regexp {f_natural_mhz = (\S+)} $heavy -> heavy_natural
    list [near $light_zeta 0.5 0.005] [near $light_natural 10.0 0.1] \
         [near $heavy_zeta 0.7 0.005] [near $heavy_natural 5.0 0.05]
} -result {ok ok ok ok}

test command-signalstep-2 {an extra pole delays the peak and damps the step} -body {
    lassign [run_command signalstep [second_order_signal_file pole.dat 0.5 10e6 1 20e6] zt] status output
    regexp {zeta = (\S+)} $output -> zeta
    regexp {t_peak_ns = (\S+)} $output -> peak
    list [expr {$zeta > 0.52}] [expr {$peak > 1e9 / (2 * 10e6 * sqrt(0.75)) + 1.0}]
} -result {1 1}

test command-signalstep-3 {a transfer that does not fall off fails} -body {
    set text "frequency zt_re zt_im\n1 1 0\n1e6 1 0\n1e9 0.5 0\n"
    lassign [run_command signalstep [write_file flat.dat $text] zt] status output
    list $status [string match {*step can't be formed*} $output]
} -result {1 1}

test response-step-1 {a step wanted past half the grid's period fails} -body {
    set table [measure::read_table [second_order_signal_file half.dat 0.5 10e6 1]]
    measure::response_step [measure::column $table frequency] [measure::column $table zt_re] \
        [measure::column $table zt_im] {0 1e-6 3e-6}
} -returnCodes error -match glob -result {*beyond half the grid's period}

test command-signalstep-5 {a transfer that does not overshoot fails} -body {
    lassign [run_command signalstep [second_order_signal_file damped.dat 1.5 10e6 1] zt] status output
    list $status [string match {*does not overshoot*} $output]
} -result {1 1}

test command-signalstep-4 {a missing column fails} -body {
    lassign [run_command signalstep [second_order_signal_file half.dat 0.5 10e6 1] dm] status output
    list $status [string match {*no column dm_re*} $output]
} -result {1 1}

test middlebrook-1 {the double injection combines back to the loop gain} -body {
    set loop {3.0 -4.0}
    set voltage_ratio {5.0 1.0}
    # Ti chosen so that (Tv Ti - 1) / (Tv + Ti + 2) = T.
    lassign [measure::complex_multiply $loop [list [expr {[lindex $voltage_ratio 0] + 2}] [lindex $voltage_ratio 1]]] real imaginary
    set numerator [list [expr {1.0 + $real}] $imaginary]
    set denominator [list [expr {[lindex $voltage_ratio 0] - [lindex $loop 0]}] [expr {[lindex $voltage_ratio 1] - [lindex $loop 1]}]]
    set current_ratio [measure::complex_divide $numerator $denominator]
    lassign [measure::middlebrook $voltage_ratio $current_ratio] real imaginary
    list [near $real 3.0 1e-9] [near $imaginary -4.0 1e-9]
} -result {ok ok}

test loop-deck {the probe and combination recover a known loop in ngspice} -body {
    set folder [file join [temporaryDirectory] loop]
    file mkdir $folder
    set deck [file join $here cases loop_known.sp]
    exec sh -c "cd '$folder' && ngspice -b '$deck'" >& [file join $folder run.log]
    lassign [run_command loop [file join $folder known.dat] known] status output
    regexp {pm_known_deg = (\S+)} $output -> margin
    regexp {fc_known_mhz = (\S+)} $output -> crossing
    file delete -force $folder
    list $status [near $margin 35.14 0.3] [near $crossing 0.2863 0.003]
} -result {0 ok ok}

# ------------------------------------------------------------------------------
# Function checkpoints
# ------------------------------------------------------------------------------

test function-1 {the worst checkpoint is reported, in either order} -body {
    set full [measure::ideal_vc 63 27]
    set low [measure::ideal_vc 10 27]
    set text "time vc\n0 [expr {$full * 1.01}]\n1e-6 [expr {$full * 1.01}]\n1.1e-6 [expr {$low + 0.03 * $full}]\n2e-6 [expr {$low + 0.03 * $full}]\n"
    set path [write_file checkpoints.dat $text]
    lassign [run_command function $path 27 0.5e-6:63 1.5e-6:10] status first
    lassign [run_command function $path 27 1.5e-6:10 0.5e-6:63] status second
    regexp {error_pct = (\S+)} $first -> one
    regexp {error_pct = (\S+)} $second -> two
    list [near $one 3.0 1e-3] [near $two 3.0 1e-3]
} -result {ok ok}

test function-2 {mute is held to zero volts} -body {
    set full [measure::ideal_vc 63 27]
    set path [write_file mute.dat "time vc\n0 [expr {0.02 * $full}]\n1e-6 [expr {0.02 * $full}]\n"]
    lassign [run_command function $path 27 0.5e-6:mute] status output
    regexp {error_pct = (\S+)} $output -> value
    near $value 2.0 1e-3
} -result ok

test function-3 {a checkpoint outside the run fails} -body {
    set path [write_file late.dat "time vc\n0 0\n1e-6 0\n"]
    lindex [run_command function $path 27 2e-6:mute] 0
} -result 1

test function-4 {a code out of range fails} -body {
    set path [write_file code.dat "time vc\n0 0\n1e-6 0\n"]
    lindex [run_command function $path 27 0.5e-6:64] 0
} -result 1

# ------------------------------------------------------------------------------
# Wrong-way kick
# ------------------------------------------------------------------------------

# A step of Vc from 0 at 1 us that first dips below 0, or one that falls from
# code 63 to code 10 and first rises, each with a known excursion in LSB.
proc kick_file {name celsius first last excursion} {
    set lsb [expr {[measure::ideal_vc 1 $celsius] - [measure::ideal_vc 0 $celsius]}]
    set sign [expr {$last >= $first ? -1.0 : 1.0}]
    set peak [expr {$first + $sign * $excursion * $lsb}]
    return [write_file $name "time vc\n0 $first\n1e-6 $first\n1.01e-6 $peak\n1.05e-6 $last\n2e-6 $last\n"]
}

proc kick_of {output} {
    if {![regexp {kick_lsb = (\S+)} $output -> value]} {
        return "no kick_lsb in '$output'"
    }
    return $value
}

test kick-1 {a rising step that dips first gives its dip in LSB} -body {
    set path [kick_file rise.dat 27 0.0 [measure::ideal_vc 63 27] 5.0]
    lassign [run_command kick $path 27 0.5e-6:1.5e-6] status output
    list $status [near [kick_of $output] 5.0 0.01]
} -result {0 ok}

test kick-2 {a falling step that rises first gives its rise in LSB} -body {
    set path [kick_file fall.dat 27 [measure::ideal_vc 63 27] [measure::ideal_vc 10 27] 3.0]
    lassign [run_command kick $path 27 0.5e-6:1.5e-6] status output
    list $status [near [kick_of $output] 3.0 0.01]
} -result {0 ok}

test kick-3 {the larger kick of two windows is reported, in either order} -body {
    set lsb [expr {[measure::ideal_vc 1 27] - [measure::ideal_vc 0 27]}]
    set full [measure::ideal_vc 63 27]
    set text "time vc\n0 0\n1e-6 0\n1.01e-6 [expr {-2 * $lsb}]\n1.05e-6 $full\n2e-6 $full\n2.01e-6 [expr {$full + 4 * $lsb}]\n2.05e-6 0\n3e-6 0\n"
    set path [write_file two.dat $text]
    lassign [run_command kick $path 27 0.5e-6:1.5e-6 1.5e-6:2.5e-6] status first
    lassign [run_command kick $path 27 1.5e-6:2.5e-6 0.5e-6:1.5e-6] status second
    list [near [kick_of $first] 4.0 0.01] [near [kick_of $second] 4.0 0.01]
} -result {ok ok}

test kick-4 {a step with no wrong-way excursion gives zero} -body {
    set full [measure::ideal_vc 63 27]
    set path [write_file clean.dat "time vc\n0 0\n1e-6 0\n1.05e-6 $full\n2e-6 $full\n"]
    lassign [run_command kick $path 27 0.5e-6:1.5e-6] status output
    list $status [near [kick_of $output] 0.0 1e-9]
} -result {0 ok}

test kick-5 {the LSB is taken at the run's temperature} -body {
    set path [kick_file hot.dat 27 0.0 [measure::ideal_vc 63 27] 5.0]
    lassign [run_command kick $path 85 0.5e-6:1.5e-6] status output
    near [kick_of $output] [expr {5.0 * 300.15 / 358.15}] 0.01
} -result ok

test kick-6 {a garbled or empty window fails} -body {
    set path [write_file window.dat "time vc\n0 0\n1e-6 0\n"]
    list [lindex [run_command kick $path 27 0.5e-6-0.9e-6] 0] \
        [lindex [run_command kick $path 27 0.9e-6:0.5e-6] 0] \
        [lindex [run_command kick $path 27 0.5e-6:2e-6] 0] \
        [lindex [run_command kick $path 27] 0]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Broken-loop ramps
# ------------------------------------------------------------------------------

# Forced input from 1.0 V down to 0.7 V, up to 1.3 V and down to 0.7 V in 1 mV
# steps. The returned output is 1.0 V - 50 (forced - 1.0 V) clipped to the rails,
# lifted by LIFT on the way up and lowered by LIFT on the way down, so it crosses
# the identity at 1.0 V +- LIFT/51. The common mode is 1.0 V above the forced input.
proc ramp_file {name lift {map {}}} {
    set text "time forced returned vcm\n"
    set row 0
    set points {}
    for {set mv 1000} {$mv > 700} {incr mv -1} {lappend points $mv 1}
    for {set mv 700} {$mv < 1300} {incr mv} {lappend points $mv 1}
    for {set mv 1300} {$mv >= 700} {incr mv -1} {lappend points $mv -1}
    set previous 1000
    foreach {mv direction} $points {
        set forced [expr {$mv * 1e-3}]
        if {$map ne {}} {
            set returned [expr $map]
        } else {
            set rising [expr {$mv > $previous ? 1 : ($mv < $previous ? -1 : $direction)}]
            set returned [expr {min(3.3, max(0.0, 1.0 - 50.0 * ($forced - 1.0) + $rising * $lift))}]
        }
        set previous $mv
        append text "[expr {$row * 1e-7}] $forced $returned [expr {$forced + 1.0}]\n"
        incr row
    }
    return [write_file $name $text]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return none
    }
    return $value
}

test cmramp-1 {a lifted map crosses once each way, with its hysteresis} -body {
    lassign [run_command cmramp [ramp_file lifted.dat 0.0255] forced returned vcm 0] status output
    list $status [figure $output up_crossings] [figure $output down_crossings] \
        [near [figure $output up_cross1_v] 1.0005 1e-9] \
        [near [figure $output down_cross1_v] 0.9995 1e-9] \
        [near [figure $output up_cross1_vcm_v] 2.0005 1e-9] \
        [near [figure $output hysteresis_mv] 1.0 1e-6] \
        [near [figure $output forced_low_v] 0.7 1e-9] \
        [near [figure $output forced_high_v] 1.3 1e-9]
} -result {0 1 1 ok ok ok ok ok ok}

test cmramp-2 {a map lowered on the way up gives a negative hysteresis} -body {
    lassign [run_command cmramp [ramp_file lowered.dat -0.0255] forced returned vcm 0] status output
    list $status [near [figure $output hysteresis_mv] -1.0 1e-6]
} -result {0 ok}

test cmramp-3 {a bistable map crosses three times each way} -body {
    set map {$forced - 5.0 * ($forced - 0.9005) * ($forced - 1.0005) * ($forced - 1.1005)}
    lassign [run_command cmramp [ramp_file bistable.dat 0 $map] forced returned vcm 0] status output
    list $status [figure $output up_crossings] [figure $output down_crossings] \
        [near [figure $output up_cross2_v] 1.0005 1e-6] \
        [near [figure $output down_cross1_v] 1.1005 1e-6] \
        [figure $output hysteresis_mv]
} -result {0 3 3 ok ok none}

test cmramp-4 {a map that stays above the identity has no crossing} -body {
    lassign [run_command cmramp [ramp_file above.dat 0 {$forced + 0.1}] forced returned vcm 0] status output
    list $status [figure $output up_crossings] [figure $output down_crossings]
} -result {0 0 0}

test cmramp-5 {a ramp that never comes down fails} -body {
    set path [write_file rising.dat "time forced returned vcm\n0 0.9 2 2\n1 1.0 1 2\n2 1.1 0 2\n"]
    lassign [run_command cmramp $path forced returned vcm 0] status output
    list $status [string match {*turns 0 times, not twice*} $output]
} -result {1 1}

test cmramp-6 {a missing column, a garbled value or a missing file fails} -body {
    set path [ramp_file plain.dat 0]
    set garbled [write_file garbled_ramp.dat "time forced returned vcm\n0 1.0 1.0x 2\n"]
    list [lindex [run_command cmramp $path forced cmfbo vcm 0] 0] \
        [lindex [run_command cmramp $garbled forced returned vcm 0] 0] \
        [lindex [run_command cmramp [file join [temporaryDirectory] absent.dat] forced returned vcm 0] 0] \
        [lindex [run_command cmramp $path forced returned vcm] 0] \
        [lindex [run_command cmramp $path forced returned vcm 1us] 0]
} -result {1 1 1 1 1}

test cmramp-8 {the sweeps may start upwards, and a halt keeps its direction} -body {
    measure::sweeps {1.0 1.1 1.2 1.2 1.1 1.0 0.9 0.9 1.0 1.1}
} -result {3 7 9}

test cmramp-7 {samples before the start are left out} -body {
    set path [write_file closed.dat "time forced returned vcm\n0 0.5 0.5 2\n1e-6 1.0 1.0 2\n2e-6 0.99 1.5 2\n3e-6 1.01 0.5 2\n4e-6 0.99 1.5 2\n"]
    list [lindex [run_command cmramp $path forced returned vcm 0] 0] \
        [figure [lindex [run_command cmramp $path forced returned vcm 1e-6] 1] up_crossings]
} -result {1 1}

# ------------------------------------------------------------------------------
# Phase states
# ------------------------------------------------------------------------------

# Vectors of magnitude 0.9 exactly at the 64 state angles, with the Q axis
# scaled by GAIN
proc state_vectors {{gain 1.0}} {
    set pi [expr {acos(-1.0)}]
    set vectors {}
    for {set state 0} {$state < 64} {incr state} {
        set angle [expr {$state * $pi / 32.0}]
        lappend vectors [list [expr {0.9 * cos($angle)}] [expr {$gain * 0.9 * sin($angle)}]]
    }
    return $vectors
}

# A code table that gives state k the pair k/63-k, so no two states share a
# pair and none uses 63/63
proc states_table_text {} {
    set text "# test table\nstate code_i code_q\n"
    for {set state 0} {$state < 64} {incr state} {
        append text "$state $state [expr {63 - $state}]\n"
    }
    return $text
}

# Weights of the pairs of states_table_text, and of 63/63 unless FULL is empty
proc states_weights_text {vectors {full {0.9 0.9}}} {
    set text "code_i code_q w_i w_q\n"
    set state 0
    foreach vector $vectors {
        append text "$state [expr {63 - $state}] [join $vector { }]\n"
        incr state
    }
    if {$full ne {}} {
        append text "63 63 [join $full { }]\n"
    }
    return $text
}

proc run_states {name vectors {full {0.9 0.9}}} {
    set table [write_file $name.table [states_table_text]]
    set weights [write_file $name.weights [states_weights_text $vectors $full]]
    return [run_command states $table $weights]
}

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

test states-1 {exact vectors have no phase, amplitude or I/Q gain error} -body {
    lassign [run_states exact [state_vectors]] status output
    list $status [near [figure $output vm_phase_rms_deg] 0.0 1e-9] \
        [near [figure $output vm_gain_rms_db] 0.0 1e-9] \
        [near [figure $output iq_gain_error_pct] 0.0 1e-9]
} -result {0 ok ok ok}

test states-2 {a Q axis 1 % high gives its phase and amplitude errors and a 0.990 % gain error} -body {
    lassign [run_states high_q [state_vectors 1.01] {0.9 0.909}] status output
    set pi [expr {acos(-1.0)}]
    set phases {}
    set magnitudes {}
    for {set state 0} {$state < 64} {incr state} {
        set angle [expr {$state * $pi / 32.0}]
        set difference [expr {atan2(1.01 * sin($angle), cos($angle)) - $angle}]
        lappend phases [expr {atan2(sin($difference), cos($difference)) * 180.0 / $pi}]
        lappend magnitudes [expr {10.0 * log10(cos($angle) ** 2 + (1.01 * sin($angle)) ** 2)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$magnitudes] / 64.0}]
    set gains [lmap magnitude $magnitudes {expr {$magnitude - $mean}}]
    list $status [near [figure $output vm_phase_rms_deg] [rms $phases] 1e-5] \
        [near [figure $output vm_phase_rms_deg] 0.2016 0.001] \
        [near [figure $output vm_gain_rms_db] [rms $gains] 1e-6] \
        [near [figure $output iq_gain_error_pct] 0.990099 1e-5]
} -result {0 ok ok ok ok}

test states-3 {a state at 180 degrees realised across the cut is 1 degree off, either way} -body {
    set below [lreplace [state_vectors] 32 32 [list [expr {0.9 * cos(-179.0 * acos(-1.0) / 180.0)}] [expr {0.9 * sin(-179.0 * acos(-1.0) / 180.0)}]]]
    set above [lreplace [state_vectors] 32 32 [list [expr {0.9 * cos(179.0 * acos(-1.0) / 180.0)}] [expr {0.9 * sin(179.0 * acos(-1.0) / 180.0)}]]]
    lassign [run_states below $below] status_below output_below
    lassign [run_states above $above] status_above output_above
    list $status_below [near [figure $output_below vm_phase_rms_deg] 0.125 1e-5] \
        $status_above [near [figure $output_above vm_phase_rms_deg] 0.125 1e-5]
} -result {0 ok 0 ok}

test states-4 {swapped axes or a negated Q axis show as large phase errors} -body {
    set swapped [lmap vector [state_vectors] {lreverse $vector}]
    set negated [lmap vector [state_vectors] {list [lindex $vector 0] [expr {-[lindex $vector 1]}]}]
    lassign [run_states swapped $swapped] status_swapped output_swapped
    lassign [run_states negated $negated {0.9 -0.9}] status_negated output_negated
    list $status_swapped [expr {[figure $output_swapped vm_phase_rms_deg] > 90}] \
        $status_negated [expr {[figure $output_negated vm_phase_rms_deg] > 90}] \
        [near [figure $output_negated iq_gain_error_pct] 200.0 1e-6]
} -result {0 1 0 1 ok}

test states-5 {the I/Q gain error is read at 63/63 alone} -body {
    lassign [run_states full [state_vectors] {0.891 0.9}] status output
    list $status [near [figure $output vm_phase_rms_deg] 0.0 1e-9] [near [figure $output iq_gain_error_pct] 1.0 1e-6]
} -result {0 ok ok}

# Each case must fail with its own message and print no figure.
proc states_failures {cases} {
    set results {}
    foreach {files message} $cases {
        lassign [run_command states {*}$files] status output
        lappend results [list $status [string match *=* $output] [string match $message $output]]
    }
    return $results
}

test states-6 {a missing state, 63/63 point, pair or file fails} -body {
    set table [write_file good.table [states_table_text]]
    set weights [write_file good.weights [states_weights_text [state_vectors]]]
    set short_table [write_file short.table [regsub -line {^5 5 58\n} [states_table_text] {}]]
    set no_full [write_file no_full.weights [states_weights_text [state_vectors] {}]]
    set no_pair [write_file no_pair.weights [regsub -line {^7 56 .*\n} [states_weights_text [state_vectors]] {}]]
    set absent [file join [temporaryDirectory] absent.table]
    states_failures [list \
        [list $short_table $weights] {*no row for state 5*} \
        [list $table $no_full]       {*no weights for code pair 63/63*} \
        [list $table $no_pair]       {*no weights for code pair 7/56 of state 7*} \
        [list $absent $weights]      {*no data file*} \
        [list $table $absent]        {*no data file*} \
        [list $table]                {*wrong # args*}]
} -result [lrepeat 6 {1 0 1}]

test states-7 {a garbled number, a zero vector or a state listed twice fails} -body {
    set table [write_file plain.table [states_table_text]]
    set text [states_weights_text [state_vectors]]
    set weights [write_file plain.weights $text]
    set garbled_weights [write_file garbled.weights [regsub -line {^(3 60 \S+) \S+$} $text {\1 0.2x}]]
    set zero_weights [write_file zero.weights [regsub -line {^3 60 .*$} $text {3 60 0 0}]]
    set garbled_table [write_file garbled.table [regsub -line {^3 3 60$} [states_table_text] {3 3 6O}]]
    set twice_table [write_file twice.table "[states_table_text]3 3 60\n"]
    states_failures [list \
        [list $table $garbled_weights] {*'0.2x' is not a finite number*} \
        [list $table $zero_weights]    {*has no magnitude*} \
        [list $garbled_table $weights] {*'6O' is not a finite number*} \
        [list $twice_table $weights]   {*lists state 3 twice*}]
} -result [lrepeat 4 {1 0 1}]

test states-8 {a pair listed twice must keep its weights} -body {
    set table [write_file repeat.table [states_table_text]]
    set weights [states_weights_text [state_vectors]]
    set same [write_file same.weights "${weights}63 63 0.9 0.9\n"]
    set other [write_file other.weights "${weights}63 63 0.9 0.8\n"]
    lassign [run_command states $table $same] same_status same_output
    lassign [run_command states $table $other] other_status other_output
    list $same_status $other_status [string match *=* $other_output] [string match {*63/63 twice*} $other_output]
} -result {0 1 0 1}

test states-9 {a code out of range fails} -body {
    set table [write_file range.table [regsub -line {^4 4 59$} [states_table_text] {4 64 59}]]
    set weights [write_file range.weights "[states_weights_text [state_vectors]]64 59 0.9 0.1\n"]
    lassign [run_command states $table $weights] status output
    list $status [string match {*not a code from 0 to 63*} $output]
} -result {1 1}

foreach leftover [glob -nocomplain -directory $scratch *] {
    file delete $leftover
}
cleanupTests
file delete -force $scratch
