# ==============================================================================
# measure.tcl  Figures computed from bench waveforms
# ==============================================================================
#
# Run as a bench's post command, for example
#   tclsh scripts/measure.tcl codes $SIGNOFF_DIR/transfer.dat 27
# Each command prints lines 'name = number'. Any missing, short or garbled input
# stops it with an error and exit code 1, so no figure is printed from bad data.

namespace eval measure {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    # Full-scale Vc in units of VT, for a weight of 0.9: 2 * atanh(0.9)
    variable full_scale_vt 2.944439
}

# ------------------------------------------------------------------------------
# Tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)
# ------------------------------------------------------------------------------

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream

    # Comment lines above the header
    set comments 0
    while {[string match "#*" [string trimleft [lindex $lines $comments]]]} {
        incr comments
    }
    set lines [lrange $lines $comments end]

    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line of vector names"
        }
        dict set table $name {}
    }
    set row [expr {$comments + 1}]
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path line $row has [llength $words] values, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path line $row: '$word' is not a finite number"
            }
            dict lappend table $name [expr {double($word)}]
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (there are: [dict keys $table])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Time from start until the signal last leaves final +- band, with the entry into
# the band interpolated. The signal must end inside the band.
proc measure::settle_time {times values final band start} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs equal time and value lists of two or more samples"
    }
    if {$band <= 0} {
        error "settling band must be positive, not $band"
    }
    if {[lindex $times end] <= $start} {
        error "no sample after the start time $start"
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "the signal ends [expr {[lindex $values end] - $final}] from its final value, outside +-$band"
    }
    set last -1
    set index 0
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    set time [lindex $times $last]
    set value [lindex $values $last]
    set next_time [lindex $times $last+1]
    set next_value [lindex $values $last+1]
    set edge [expr {$value > $final ? $final + $band : $final - $band}]
    return [expr {$time + ($edge - $value) * ($next_time - $time) / ($next_value - $value) - $start}]
}

# Last time a signal falls through half its peak value.
proc measure::falling_edge {times values} {
    set peak [lindex $values 0]
    foreach value $values {
        if {$value > $peak} {
            set peak $value
        }
    }
    if {$peak <= 0} {
        error "a falling edge needs a signal that goes high"
    }
    set level [expr {0.5 * $peak}]
    set edge {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $previous_value > $level && $value <= $level} {
            set edge [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$edge eq {}} {
        error "the signal never falls through $level"
    }
    return $edge
}

# Samples up to a stop time, ending with the value interpolated there. An empty
# stop keeps the whole run.
proc measure::window {times values stop} {
    if {$stop eq {}} {
        return [list $times $values]
    }
    set end [value_at $times $values $stop]
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $stop} {
            break
        }
        lappend kept_times $time
        lappend kept_values $value
    }
    lappend kept_times $stop
    lappend kept_values $end
    return [list $kept_times $kept_values]
}

# Time from start until the signal first comes within 1/e of its step from its
# value at start to its value at stop, which is the time constant of a single
# exponential.
proc measure::decay_time {times values start stop} {
    if {$stop <= $start} {
        error "the stop time $stop does not follow the start time $start"
    }
    set first [value_at $times $values $start]
    set final [value_at $times $values $stop]
    set step [expr {$first - $final}]
    if {abs($step) < 1e-9} {
        error "the signal does not move between $start and $stop"
    }
    set level [expr {$final + $step * exp(-1.0)}]
    set previous_time $start
    set previous_value $first
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {($value - $level) * $step <= 0} {
            return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value) - $start}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "the signal never reaches 1/e of its step"
}

# Value at a time, linear between samples.
proc measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
}

# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

proc measure::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    if {![string is double -strict $celsius] || $celsius < -273.15} {
        error "'$celsius' is not a temperature in Celsius"
    }
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# Ideal Vc of a code (0 to 63), or of mute.
proc measure::ideal_vc {code celsius} {
    variable full_scale_vt
    set vt [thermal_voltage $celsius]
    if {$code eq "mute"} {
        return 0.0
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "'$code' is not a code from 0 to 63 or mute"
    }
    return [expr {(2.0 * $code - 63.0) / 63.0 * $full_scale_vt * $vt}]
}

# Endpoint INL in LSB of a list of outputs in code order, and the span.
proc measure::inl {values} {
    set count [llength $values]
    if {$count < 3} {
        error "INL needs three or more codes, not $count"
    }
    set first [lindex $values 0]
    set span [expr {[lindex $values end] - $first}]
    if {$span == 0} {
        error "the output does not move with the code"
    }
    set lsb [expr {$span / ($count - 1)}]
    set worst 0.0
    set code 0
    foreach value $values {
        set error [expr {abs(($value - $first) / $lsb - $code)}]
        if {$error > $worst} {
            set worst $error
        }
        incr code
    }
    return [list $worst $span]
}

# Endpoint INL and DNL in LSB at every code, signed, as two lists. DNL starts at
# code 1, the step from code 0.
proc measure::linearity {values} {
    lassign [inl $values] worst span
    set lsb [expr {$span / ([llength $values] - 1)}]
    set first [lindex $values 0]
    set integral {}
    set differential {}
    set code 0
    foreach value $values {
        lappend integral [expr {($value - $first) / $lsb - $code}]
        if {$code > 0} {
            lappend differential [expr {($value - $previous) / $lsb - 1.0}]
        }
        set previous $value
        incr code
    }
    return [list $integral $differential]
}

proc measure::full_scale_error_pct {span celsius} {
    variable full_scale_vt
    set ideal [expr {2.0 * $full_scale_vt * [thermal_voltage $celsius]}]
    return [expr {abs($span / $ideal - 1.0) * 100.0}]
}

# ------------------------------------------------------------------------------
# Weight drift
# ------------------------------------------------------------------------------

proc measure::drift_pct {cold room hot} {
    if {$room == 0} {
        error "the weight at 27 C is zero"
    }
    set worst 0.0
    foreach weight [list $cold $hot] {
        set drift [expr {abs($weight / $room - 1.0) * 100.0}]
        if {$drift > $worst} {
            set worst $drift
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), with complex
# numbers as {real imaginary}.
proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        error "division by zero in the loop-gain combination"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc measure::middlebrook {voltage_ratio current_ratio} {
    lassign [complex_multiply $voltage_ratio $current_ratio] real imaginary
    set numerator [list [expr {$real - 1.0}] $imaginary]
    lassign $voltage_ratio vr vi
    lassign $current_ratio cr ci
    set denominator [list [expr {$vr + $cr + 2.0}] [expr {$vi + $ci}]]
    return [complex_divide $numerator $denominator]
}

# Phase margin in degrees of a loop gain given as lists of frequency, real and
# imaginary parts. The loop must be negative feedback (T with a positive real part
# at the lowest frequency) and must cross unity gain once going down in the range.
proc measure::phase_margin {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "phase margin needs equal lists of two or more points"
    }
    set pi [expr {acos(-1.0)}]
    set first_real [lindex $reals 0]
    set first_imaginary [lindex $imaginaries 0]
    if {$first_real <= 0} {
        error "the loop gain at the lowest frequency is not positive ($first_real, $first_imaginary): not negative feedback, or the probe is reversed"
    }
    if {hypot($first_real, $first_imaginary) <= 1.0} {
        error "the loop gain is below unity at the lowest frequency"
    }
    set phase 0.0
    set previous_angle [expr {atan2($first_imaginary, $first_real)}]
    set previous_phase $previous_angle
    set previous_gain [expr {hypot($first_real, $first_imaginary)}]
    set previous_frequency [lindex $frequencies 0]
    foreach frequency [lrange $frequencies 1 end] real [lrange $reals 1 end] imaginary [lrange $imaginaries 1 end] {
        set angle [expr {atan2($imaginary, $real)}]
        set step [expr {$angle - $previous_angle}]
        while {$step > $pi} {set step [expr {$step - 2 * $pi}]}
        while {$step < -$pi} {set step [expr {$step + 2 * $pi}]}
        set phase [expr {$previous_phase + $step}]
        set gain [expr {hypot($real, $imaginary)}]
        if {$previous_gain >= 1.0 && $gain < 1.0} {
            set share [expr {log($previous_gain) / (log($previous_gain) - log($gain))}]
            set crossing_phase [expr {$previous_phase + $share * ($phase - $previous_phase)}]
            set crossing [expr {exp(log($previous_frequency) + $share * (log($frequency) - log($previous_frequency)))}]
            return [list [expr {180.0 + $crossing_phase * 180.0 / $pi}] $crossing]
        }
        set previous_angle $angle
        set previous_phase $phase
        set previous_gain $gain
        set previous_frequency $frequency
    }
    error "the loop gain does not fall through unity in the range"
}

# Loop gain of one loop from a table of double-injection ratios (columns
# LOOP_tv_re, LOOP_tv_im, LOOP_ti_re and LOOP_ti_im), as lists of real and
# imaginary parts.
proc measure::loop_gain {table loop} {
    set reals {}
    set imaginaries {}
    foreach vr [column $table ${loop}_tv_re] vi [column $table ${loop}_tv_im] cr [column $table ${loop}_ti_re] ci [column $table ${loop}_ti_im] {
        lassign [middlebrook [list $vr $vi] [list $cr $ci]] real imaginary
        lappend reals $real
        lappend imaginaries $imaginary
    }
    return [list $reals $imaginaries]
}

# Unit step of a response given as lists of frequency, real and imaginary
# parts, normalised to its value at the lowest frequency, at the given times.
# It is the sine integral of the real part, s(t) = 2/pi * integral of
# Re(H) sin(w t) / w dw, summed at the midpoints of 4000 equal intervals up to
# the last frequency, with H interpolated as log magnitude and phase against
# log frequency. The grid repeats the response every 4000 / fmax seconds, and
# the response must have fallen below 2 % of its DC value by fmax.
proc measure::response_step {frequencies reals imaginaries times} {
    set count 4000
    set pi [expr {acos(-1.0)}]
    set points [llength $frequencies]
    if {$points < 2 || [llength $reals] != $points || [llength $imaginaries] != $points} {
        error "a response needs equal lists of two or more points"
    }
    set top [lindex $frequencies end]
    if {[lindex $times end] > 0.5 * $count / $top} {
        error "the step is wanted up to [lindex $times end] s, beyond half the grid's period"
    }
    set dc [lindex $reals 0]
    if {$dc == 0} {
        error "the response is zero at the lowest frequency"
    }
    if {hypot([lindex $reals end], [lindex $imaginaries end]) > 0.02 * abs($dc)} {
        error "the response is still at [expr {hypot([lindex $reals end], [lindex $imaginaries end]) / abs($dc)}] of its DC value at the last frequency, so its step can't be formed"
    }

    # Log magnitude and unwrapped phase, interpolated in log frequency
    set sizes {}
    set phases {}
    set previous {}
    foreach real $reals imaginary $imaginaries {
        set phase [expr {atan2($imaginary, $real)}]
        if {$previous ne {}} {
            while {$phase - $previous > $pi} {set phase [expr {$phase - 2 * $pi}]}
            while {$phase - $previous < -$pi} {set phase [expr {$phase + 2 * $pi}]}
        }
        lappend sizes [expr {log(hypot($real, $imaginary))}]
        lappend phases $phase
        set previous $phase
    }

    # Weights 2/pi Re(H) dw / w at the midpoints
    set width [expr {$top / $count}]
    set omegas {}
    set weights {}
    set index 0
    set last [expr {$points - 1}]
    for {set point 0} {$point < $count} {incr point} {
        set frequency [expr {($point + 0.5) * $width}]
        while {$index < $last - 1 && [lindex $frequencies $index+1] < $frequency} {
            incr index
        }
        set low [lindex $frequencies $index]
        set high [lindex $frequencies $index+1]
        set share [expr {max(0.0, log($frequency / $low) / log($high / $low))}]
        set size [expr {[lindex $sizes $index] + $share * ([lindex $sizes $index+1] - [lindex $sizes $index])}]
        set phase [expr {[lindex $phases $index] + $share * ([lindex $phases $index+1] - [lindex $phases $index])}]
        lappend omegas [expr {2.0 * $pi * $frequency}]
        lappend weights [expr {2.0 / $pi * exp($size) * cos($phase) / $dc / ($point + 0.5)}]
    }

    set values {}
    foreach time $times {
        set sum 0.0
        foreach omega $omegas weight $weights {
            set sum [expr {$sum + $weight * sin($omega * $time)}]
        }
        lappend values $sum
    }
    return $values
}

# Damping and natural frequency (rad/s) of the second-order system with the
# same overshoot and peak time as a step response that ends near 1. The peak
# is refined by a parabola through its neighbours.
proc measure::second_order_fit {times values} {
    if {abs([lindex $values end] - 1.0) > 0.02} {
        error "the step ends at [lindex $values end], not settled near 1"
    }
    set peak 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $peak]} {
            set peak $index
        }
        incr index
    }
    if {$peak == 0 || $peak == [llength $values] - 1} {
        error "the step has no peak inside the run"
    }
    set before [lindex $values $peak-1]
    set top [lindex $values $peak]
    set after [lindex $values $peak+1]
    set step [expr {[lindex $times $peak+1] - [lindex $times $peak]}]
    set curve [expr {$before - 2.0 * $top + $after}]
    set shift [expr {$curve < 0 ? 0.5 * ($before - $after) / $curve : 0.0}]
    set peak_time [expr {[lindex $times $peak] + $shift * $step}]
    set overshoot [expr {$top - 0.25 * ($before - $after) * $shift - 1.0}]
    if {$overshoot < 1e-4} {
        error "the step does not overshoot, so no damping can be read from it"
    }
    set pi [expr {acos(-1.0)}]
    set damping [expr {-log($overshoot) / sqrt($pi * $pi + log($overshoot) ** 2)}]
    set natural [expr {$pi / ($peak_time * sqrt(1.0 - $damping * $damping))}]
    return [list $overshoot $peak_time $damping $natural]
}

# ------------------------------------------------------------------------------
# Broken-loop ramps
# ------------------------------------------------------------------------------

# The ramp runs in three legs from the closed loop's operating point: out to
# one side, across to the other and back. Returns the indices of the two
# turns and of the last sample. A sample that moves by less than 1 uV keeps
# the direction before it.
proc measure::sweeps {forced} {
    set count [llength $forced]
    if {$count < 3} {
        error "a ramp needs three or more samples, not $count"
    }
    set turns {}
    set direction 0
    for {set i 1} {$i < $count} {incr i} {
        set step [expr {[lindex $forced $i] - [lindex $forced [expr {$i - 1}]]}]
        if {abs($step) < 1e-6} {
            continue
        }
        set now [expr {$step > 0 ? 1 : -1}]
        if {$direction != 0 && $now != $direction} {
            lappend turns [expr {$i - 1}]
        }
        set direction $now
    }
    if {[llength $turns] != 2} {
        error "the forced input turns [llength $turns] times, not twice"
    }
    return [list {*}$turns [expr {$count - 1}]]
}

# Forced input and column COMMON at every sign change of returned - forced
# from sample FIRST to LAST, both interpolated. A sample exactly on the identity
# takes the sign before it.
proc measure::identity_crossings {forced returned common first last} {
    set crossings {}
    set sign 0
    for {set i $first} {$i <= $last} {incr i} {
        set x [lindex $forced $i]
        set difference [expr {[lindex $returned $i] - $x}]
        if {$difference == 0.0} {
            continue
        }
        set now [expr {$difference > 0 ? 1 : -1}]
        if {$sign != 0 && $now != $sign} {
            set fraction [expr {$last_difference / ($last_difference - $difference)}]
            set y [lindex $common $i]
            lappend crossings [list [expr {$last_x + $fraction * ($x - $last_x)}] \
                [expr {$last_y + $fraction * ($y - $last_y)}]]
        }
        set sign $now
        set last_x $x
        set last_y [lindex $common $i]
        set last_difference $difference
    }
    return $crossings
}

# ------------------------------------------------------------------------------
# Phase states
# ------------------------------------------------------------------------------

# State k of the 6-bit phase shifter sits at k * 5.625 degrees.
proc measure::state_angle {state} {
    return [expr {$state * 360.0 / 64}]
}

# An angle in degrees, brought into -180 up to but not including +180
proc measure::wrap_degrees {angle} {
    set wrapped [expr {fmod($angle + 180.0, 360.0)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

proc measure::phase_error {weight_i weight_q state} {
    set angle [expr {atan2($weight_q, $weight_i) * 180.0 / acos(-1.0)}]
    return [wrap_degrees [expr {$angle - [state_angle $state]}]]
}

proc measure::magnitude_db {weight_i weight_q} {
    set magnitude [expr {hypot($weight_i, $weight_q)}]
    if {$magnitude <= 0} {
        error "the vector ($weight_i, $weight_q) has no magnitude"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# RMS phase error in degrees and RMS amplitude error in dB of the 64 states,
# given as {w_i w_q} pairs in state order. The amplitude error is taken from
# the mean of the magnitudes in dB, so a common gain does not count.
proc measure::state_errors {vectors} {
    if {[llength $vectors] != 64} {
        error "[llength $vectors] states given, not 64"
    }
    set phase_sum 0.0
    set magnitudes {}
    set state 0
    foreach vector $vectors {
        lassign $vector weight_i weight_q
        set phase [phase_error $weight_i $weight_q $state]
        set phase_sum [expr {$phase_sum + $phase * $phase}]
        lappend magnitudes [magnitude_db $weight_i $weight_q]
        incr state
    }
    set mean [expr {[tcl::mathop::+ {*}$magnitudes] / 64.0}]
    set gain_sum 0.0
    foreach magnitude $magnitudes {
        set gain_sum [expr {$gain_sum + ($magnitude - $mean) ** 2}]
    }
    return [list [expr {sqrt($phase_sum / 64.0)}] [expr {sqrt($gain_sum / 64.0)}]]
}

# A channel code from a table column, which the reader holds as a double
proc measure::channel_code {value path} {
    if {$value != round($value) || $value < 0 || $value > 63} {
        error "$path holds [format %g $value], not a code from 0 to 63"
    }
    return [expr {int(round($value))}]
}

# Code pairs {code_i code_q} of a code table (columns state, code_i and
# code_q), in state order. Every state from 0 to 63 must appear exactly once.
proc measure::read_code_table {path} {
    set table [read_table $path]
    set pairs {}
    foreach state [column $table state] code_i [column $table code_i] code_q [column $table code_q] {
        if {$state != round($state) || $state < 0 || $state > 63} {
            error "$path holds state [format %g $state], not a state from 0 to 63"
        }
        set state [expr {int(round($state))}]
        if {[dict exists $pairs $state]} {
            error "$path lists state $state twice"
        }
        dict set pairs $state [list [channel_code $code_i $path] [channel_code $code_q $path]]
    }
    for {set state 0} {$state < 64} {incr state} {
        if {![dict exists $pairs $state]} {
            error "$path has no row for state $state"
        }
    }
    return [lmap state [lsort -integer [dict keys $pairs]] {dict get $pairs $state}]
}

# Measured weights {w_i w_q} of a table with columns code_i, code_q, w_i and
# w_q, keyed by the code pair. A pair may repeat only with the same weights.
proc measure::read_pair_weights {path} {
    set table [read_table $path]
    set weights {}
    foreach code_i [column $table code_i] code_q [column $table code_q] weight_i [column $table w_i] weight_q [column $table w_q] {
        set pair [list [channel_code $code_i $path] [channel_code $code_q $path]]
        if {[dict exists $weights $pair]} {
            lassign [dict get $weights $pair] first_i first_q
            if {$first_i != $weight_i || $first_q != $weight_q} {
                error "$path gives code pair [join $pair /] twice, with weights $first_i/$first_q and $weight_i/$weight_q"
            }
        }
        dict set weights $pair [list $weight_i $weight_q]
    }
    return $weights
}

# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

proc measure::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure::say_transfer {values celsius} {
    lassign [inl $values] worst span
    say inl_lsb $worst
    say fs_error_pct [full_scale_error_pct $span $celsius]
    say vc_code0_mv [expr {[lindex $values 0] * 1e3}]
    say vc_code63_mv [expr {[lindex $values end] * 1e3}]
}

# codes FILE CELSIUS: columns code and vc, one row for each code from 0 to 63 in
# order, each from its own operating point
proc measure::command_codes {path celsius} {
    say_transfer [code_values [read_table $path] $path] $celsius
}

# Column vc of a table whose column code runs from 0 to 63 in order
proc measure::code_values {table path} {
    set codes [column $table code]
    if {[llength $codes] != 64} {
        error "$path holds [llength $codes] codes, not 64"
    }
    set expected 0
    foreach code $codes {
        if {$code != $expected} {
            error "$path has code [format %g $code] where code $expected belongs"
        }
        incr expected
    }
    return [column $table vc]
}

# offset FILE: columns code and vc, with codes 31 and 32 in that order, each
# from its own operating point. They lie half an LSB either side of zero, so
# the DAC's mismatch cancels in their mean, and what is left is the op-amp's
# offset (vos_mv, signed).
proc measure::command_offset {path} {
    set table [read_table $path]
    set codes [column $table code]
    set values [column $table vc]
    if {[llength $codes] != 2 || [lindex $codes 0] != 31 || [lindex $codes 1] != 32} {
        error "$path holds codes [join [lmap code $codes {format %g $code}] {, }], not 31 and 32"
    }
    lassign $values low high
    if {$high <= $low} {
        error "vc does not rise from code 31 to code 32"
    }
    say vos_mv [expr {($low + $high) / 2.0 * 1e3}]
}

# weight FILE...: columns temp (or ngspice's temp-sweep) and weight, holding
# -40, 27 and 85 C among them
proc measure::command_weight {args} {
    if {![llength $args]} {
        error "name at least one weight table"
    }
    set weights {}
    foreach path $args {
        set table [read_table $path]
        set temps [expr {[dict exists $table temp] ? [column $table temp] : [column $table temp-sweep]}]
        foreach temp $temps weight [column $table weight] {
            if {abs($temp - round($temp)) < 1e-6} {
                dict set weights [expr {round($temp)}] $weight
            }
        }
    }
    foreach temp {-40 27 85} {
        if {![dict exists $weights $temp]} {
            error "no weight at $temp C"
        }
    }
    say drift_pct [drift_pct [dict get $weights -40] [dict get $weights 27] [dict get $weights 85]]
}

# loop FILE NAME...: for each loop NAME, columns NAME_tv_re, NAME_tv_im,
# NAME_ti_re and NAME_ti_im against frequency. Every loop is judged and printed
# before a loop that can't be judged stops the command.
proc measure::command_loop {path args} {
    if {![llength $args]} {
        error "name at least one loop"
    }
    set table [read_table $path]
    set frequencies [column $table frequency]
    set lowest {}
    set failures {}
    foreach loop $args {
        lassign [loop_gain $table $loop] reals imaginaries
        if {[catch {phase_margin $frequencies $reals $imaginaries} result]} {
            lappend failures "$loop: $result"
            continue
        }
        lassign $result margin crossing
        say pm_${loop}_deg $margin
        say fc_${loop}_mhz [expr {$crossing / 1e6}]
        if {$lowest eq {} || $margin < $lowest} {
            set lowest $margin
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    say pm_deg $lowest
}

# signalstep FILE NAME: the closed loop's step from columns NAME_re and NAME_im
# against frequency, a signal's transfer to the output, as the second-order
# system with the same overshoot and peak time
proc measure::command_signalstep {path name} {
    set table [read_table $path]
    set times {}
    for {set step 0} {$step <= 1000} {incr step} {
        lappend times [expr {$step * 1e-9}]
    }
    set values [response_step [column $table frequency] [column $table ${name}_re] [column $table ${name}_im] $times]
    lassign [second_order_fit $times $values] overshoot peak_time damping natural
    say overshoot_pct [expr {$overshoot * 100.0}]
    say t_peak_ns [expr {$peak_time * 1e9}]
    say zeta $damping
    say f_natural_mhz [expr {$natural / (2.0 * acos(-1.0)) / 1e6}]
}

# settle FILE NAME COLUMN START BAND ?STOP?: time in ns from START (s) until
# COLUMN stays within BAND (V) of its last value, or of its value at STOP, after
# which the run is ignored
proc measure::command_settle {path name signal start band {stop {}}} {
    foreach {label value} [list start $start stop $stop] {
        if {$value ne {} && ![string is double -strict $value]} {
            error "$label '$value' is not a time in seconds"
        }
    }
    set table [read_table $path]
    lassign [window [column $table time] [column $table $signal] $stop] times values
    set time [settle_time $times $values [lindex $values end] $band $start]
    say $name [expr {$time * 1e9}]
}

# decay FILE NAME COLUMN START STOP: time constant in ns of COLUMN decaying from
# its value at START (s) towards its value at STOP
proc measure::command_decay {path name signal start stop} {
    foreach {label value} [list start $start stop $stop] {
        if {![string is double -strict $value]} {
            error "$label '$value' is not a time in seconds"
        }
    }
    set table [read_table $path]
    set time [decay_time [column $table time] [column $table $signal] $start $stop]
    say $name [expr {$time * 1e9}]
}

# endpoints FILE CELSIUS TOP BOTTOM: column vc at TOP (s) with code 63 and at
# BOTTOM with code 0, and the full-scale error of the span between them
proc measure::command_endpoints {path celsius top bottom} {
    foreach {label value} [list top $top bottom $bottom] {
        if {![string is double -strict $value]} {
            error "$label '$value' is not a time in seconds"
        }
    }
    set table [read_table $path]
    set times [column $table time]
    set values [column $table vc]
    set high [value_at $times $values $top]
    set low [value_at $times $values $bottom]
    say vc_code63_mv [expr {$high * 1e3}]
    say vc_code0_mv [expr {$low * 1e3}]
    say fs_error_pct [full_scale_error_pct [expr {$high - $low}] $celsius]
}

# startup FILE RELEASE HOLD COLUMN...: time in ns from the last fall of RELEASE
# (pd) through half its peak until every COLUMN stays within 1 % of its step,
# judged up to the next fall of HOLD (mute), whose last sample before that fall
# gives each rail's final value; the step is a rail's change from the release to that moment
proc measure::command_startup {path release hold args} {
    if {![llength $args]} {
        error "name at least one bias rail"
    }
    set table [read_table $path]
    set times [column $table time]
    set start [falling_edge $times [column $table $release]]
    set stop [falling_edge $times [column $table $hold]]
    if {$stop <= $start} {
        error "$hold falls at $stop, before the release at $start"
    }
    set worst {}
    foreach signal $args {
        set values [column $table $signal]
        set window_times {}
        set window_values {}
        foreach time $times value $values {
            if {$time < $stop} {
                lappend window_times $time
                lappend window_values $value
            }
        }
        if {[llength $window_times] < 2} {
            error "$signal has fewer than two samples before $hold falls"
        }
        set final [lindex $window_values end]
        set step [expr {abs($final - [value_at $times $values $start])}]
        if {$step < 1e-3} {
            error "$signal moves only [expr {$step * 1e3}] mV after power-down release, so it was never cut"
        }
        set time [settle_time $window_times $window_values $final [expr {0.01 * $step}] $start]
        if {$worst eq {} || $time > $worst} {
            set worst $time
        }
    }
    say t_bias_ns [expr {$worst * 1e9}]
}

# function FILE CELSIUS TIME:CODE...: worst error of column vc at each checkpoint
# against the ideal Vc, in % of full scale (code 63)
proc measure::command_function {path celsius args} {
    if {![llength $args]} {
        error "name at least one checkpoint as TIME:CODE"
    }
    set table [read_table $path]
    set times [column $table time]
    set values [column $table vc]
    set full_scale [ideal_vc 63 $celsius]
    set worst 0.0
    foreach checkpoint $args {
        if {![regexp {^([0-9.eE+-]+):(\w+)$} $checkpoint -> at code]} {
            error "checkpoint '$checkpoint' is not TIME:CODE"
        }
        set error [expr {abs([value_at $times $values $at] - [ideal_vc $code $celsius]) / $full_scale * 100.0}]
        if {$error > $worst} {
            set worst $error
        }
    }
    say error_pct $worst
}

# kick FILE CELSIUS START:STOP...: largest excursion of column vc against the
# direction of its step over each window, in LSB at the run's temperature. A
# window's step runs from its value at START to its value at STOP.
proc measure::command_kick {path celsius args} {
    if {![llength $args]} {
        error "name at least one window as START:STOP"
    }
    set table [read_table $path]
    set times [column $table time]
    set values [column $table vc]
    set lsb [expr {[ideal_vc 1 $celsius] - [ideal_vc 0 $celsius]}]
    set worst 0.0
    foreach window $args {
        if {![regexp {^([^:]+):([^:]+)$} $window -> start stop]
            || ![string is double -strict $start] || ![string is double -strict $stop]
            || $stop <= $start} {
            error "window '$window' is not START:STOP in seconds"
        }
        set first [value_at $times $values $start]
        set last [value_at $times $values $stop]
        set direction [expr {$last >= $first ? 1.0 : -1.0}]
        foreach time $times value $values {
            if {$time >= $start && $time <= $stop} {
                set against [expr {($first - $value) * $direction}]
                if {$against > $worst} {
                    set worst $against
                }
            }
        }
    }
    say kick_lsb [expr {$worst / $lsb}]
}

# cmramp FILE FORCED RETURNED COMMON START: crossings of column RETURNED with
# column FORCED on the up and the down sweep of a broken loop's ramp, the forced
# input and the output common mode (column COMMON) at each, and the range
# covered. Samples before START (s), where the loop is still closed, are left out.
proc measure::command_cmramp {path forced_name returned_name common_name start_time} {
    if {![string is double -strict $start_time]} {
        error "start '$start_time' is not a time in seconds"
    }
    set table [read_table $path]
    set forced {}
    set returned {}
    set common {}
    foreach time [column $table time] x [column $table $forced_name] \
        y [column $table $returned_name] z [column $table $common_name] {
        if {$time >= $start_time} {
            lappend forced $x
            lappend returned $y
            lappend common $z
        }
    }
    lassign [sweeps $forced] first_turn second_turn end
    set ends [lmap i [list $first_turn $second_turn $end] {lindex $forced $i}]
    say forced_low_v [tcl::mathfunc::min {*}$ends]
    say forced_high_v [tcl::mathfunc::max {*}$ends]
    foreach first [list $first_turn $second_turn] last [list $second_turn $end] {
        set sweep [expr {[lindex $forced $last] > [lindex $forced $first] ? "up" : "down"}]
        set crossings [identity_crossings $forced $returned $common $first $last]
        say ${sweep}_crossings [llength $crossings]
        set k 0
        foreach crossing $crossings {
            incr k
            say ${sweep}_cross${k}_v [lindex $crossing 0]
            say ${sweep}_cross${k}_vcm_v [lindex $crossing 1]
        }
        set found($sweep) [lmap crossing $crossings {lindex $crossing 0}]
    }
    if {[llength $found(up)] == 1 && [llength $found(down)] == 1} {
        say hysteresis_mv [expr {([lindex $found(up) 0] - [lindex $found(down) 0]) * 1e3}]
    }
}

# power CORE_MW LOGIC_UW: supply power of the awake channel in mW, the core's
# power at its operating point in mW and the sequencer's average in uW
proc measure::command_power {core_mw logic_uw} {
    foreach {label value} [list core $core_mw logic $logic_uw] {
        if {![string is double -strict $value]} {
            error "$label power '$value' is not a number"
        }
        if {$value <= 0} {
            error "$label power $value is not positive: a supply that draws no power is a broken run"
        }
    }
    say p_mw [expr {$core_mw + $logic_uw * 1e-3}]
}

# states TABLE WEIGHTS: phase and amplitude errors of the 64 states that the
# code table TABLE selects, from the weights measured at each code pair, and
# the I/Q gain error at code pair 63/63
proc measure::command_states {table_path weights_path} {
    set pairs [read_code_table $table_path]
    set weights [read_pair_weights $weights_path]
    set vectors {}
    set state 0
    foreach pair $pairs {
        if {![dict exists $weights $pair]} {
            error "$weights_path has no weights for code pair [join $pair /] of state $state"
        }
        lappend vectors [dict get $weights $pair]
        incr state
    }
    if {![dict exists $weights {63 63}]} {
        error "$weights_path has no weights for code pair 63/63, so the I/Q gain error is unknown"
    }
    lassign [dict get $weights {63 63}] full_i full_q
    if {$full_q == 0} {
        error "w_q at code pair 63/63 is zero"
    }
    lassign [state_errors $vectors] phase_rms gain_rms
    say vm_phase_rms_deg $phase_rms
    say vm_gain_rms_db $gain_rms
    say iq_gain_error_pct [expr {abs($full_i / $full_q - 1.0) * 100.0}]
}

proc measure::main {arguments} {
    set commands {codes offset weight loop signalstep settle decay endpoints startup function kick cmramp power states}
    set command [lindex $arguments 0]
    if {$command ni $commands} {
        error "usage: measure.tcl [join $commands |] FILE ..."
    }
    command_$command {*}[lrange $arguments 1 end]
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure.tcl: error: $message"
        exit 1
    }
}
