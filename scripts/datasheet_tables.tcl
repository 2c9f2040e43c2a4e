# ==============================================================================
# datasheet_tables.tcl  Datasheet result tables from a sign-off run
# ==============================================================================
#
# tclsh scripts/datasheet_tables.tcl RUN DATASHEET: RUN is the out folder of
# 'signoff run signoff/vicdac.toml'. Each table replaces the text between the
# lines '.. table NAME begin' and '.. table NAME end' of DATASHEET.

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/datasheet_tables.tcl RUN DATASHEET"
    exit 2
}
lassign $argv run datasheet
set corners {tt slow_cold slow_hot fast_hot}

proc fail {message} {
    puts stderr "datasheet_tables.tcl: error: $message"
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

# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

# Only the [[spec]] tables are read, one 'key = value' a line, which is all
# that signoff/vicdac.toml and its locked limits use.
proc read_rows {path} {
    set rows {}
    set row {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            set inside [expr {$line eq {[[spec]]}}]
            continue
        }
        if {![info exists inside] || !$inside || $line eq {} || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path: unread line '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [regsub -all {[",]} $items { }]
        }
        dict set row $key $value
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    return $rows
}

set rows [concat [read_rows signoff/vicdac.limits.toml] [read_rows signoff/vicdac.toml]]

# ------------------------------------------------------------------------------
# Values of the run
# ------------------------------------------------------------------------------

# values.csv holds one line a row and place; a sampled row keeps its worst
# sample at each corner, in the row's own sense.
set lines [split [string trim [read_text [file join $run spec values.csv]]] "\n"]
if {[lindex [csv::split [lindex $lines 0]] 0] ne "row"} {
    fail "values.csv has no header"
}
set values {}
set sense {}
foreach row $rows {
    dict set sense [dict get $row name] [expr {[dict exists $row min] ? "min" : "max"}]
}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] name where value unit netlist
    if {![string is double -strict $value]} {
        fail "values.csv: '$value' of $name at $where is not a number"
    }
    set corner [lindex [split $where ", "] 0]
    if {$corner ni $corners} {
        fail "values.csv: unknown place '$where' of $name"
    }
    set key [list $name $corner]
    if {![dict exists $values $key]} {
        dict set values $key $value
        continue
    }
    set old [dict get $values $key]
    if {[dict get $sense $name] eq "min"} {
        set value [expr {min($old, $value)}]
    } else {
        set value [expr {max($old, $value)}]
    }
    dict set values $key $value
}

proc number {value} {
    if {abs($value) >= 100} {
        return [format %.1f $value]
    } elseif {abs($value) >= 10} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

# ------------------------------------------------------------------------------
# Table of rows
# ------------------------------------------------------------------------------

proc rst_table {header body} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach line $body {
        set i 0
        foreach cell $line {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set text "[join $rule { }]\n"
    foreach table [list [list $header] $body] {
        foreach line $table {
            set cells {}
            foreach cell $line width $widths {
                lappend cells [format %-*s $width $cell]
            }
            append text "[string trimright [join $cells { }]]\n"
        }
        append text "[join $rule { }]\n"
    }
    return $text
}

set labels {
    noise_1mhz       "Output noise at 1 MHz, code 63"
    wakeup_time      "Wake-up, en to 0.8 mV of final"
    phase_margin     "Phase margin, worst of three loops"
    bias_startup     "Bias start-up, to 1 % of final"
    weight_drift     "Weight drift against 27 C"
    inl              "INL, worst of 10 mismatch samples"
    power            "Supply power, awake, code 63"
    pd_current       "Power-down current, vdd and vddd"
    model_wakeup     "Model wake-up error"
    transfer_tt      "Full-scale error, typical"
    function         "Function, worst checkpoint error"
    logic_bench      "Sequencer bench, failed checks"
    logic_reset      "Reset test, unknown outputs"
    flow_routing     "Flow, route violations"
    flow_slack_slow  "Flow, worst slack at slow"
    flow_slack_fast  "Flow, worst slack at fast"
    noise_integrated "Noise, 10 kHz to 10 MHz (stretch)"
    offset_sigma     "Mid-code offset sigma (stretch)"
    quad_vce         "Quad Vce, largest"
    vcm_excursion    "Output CM excursion after enable"
    vref_shift       "Shift of vcm_ref after enable"
    kick             "Wrong-way step of Vc, code step"
    code_step        "Code step 63 to 10, into 0.8 mV"
    loop_budget      "Phase margin against the budget"
    inl_tt           "INL, nominal devices"
    full_scale_temp  "Full-scale error, -40 and 85 C (stretch)"
    model_fs         "Model full-scale error"
}

set body {}
foreach row $rows {
    set name [dict get $row name]
    if {![dict exists $labels $name]} {
        fail "row $name has no label in this script"
    }
    set limit [expr {[dict exists $row max] ? "<= [dict get $row max]" : ">= [dict get $row min]"}]
    set line [list [dict get $labels $name] $limit [dict get $row unit]]
    set found 0
    foreach corner $corners {
        if {[dict exists $values [list $name $corner]]} {
            lappend line [number [dict get $values [list $name $corner]]]
            incr found
        } else {
            lappend line -
        }
    }
    if {!$found} {
        fail "row $name has no value in the run"
    }
    lappend body $line
}
dict set tables rows [rst_table {Row Limit Unit tt slow_cold slow_hot fast_hot} $body]

# ------------------------------------------------------------------------------
# Figures printed by the command benches
# ------------------------------------------------------------------------------

proc bench_figures {bench folder} {
    global run
    set figures {}
    set path [file join $run spec $bench $folder command.log]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$path: '$value' of $name is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

set model_names {
    gain             "Full-scale gain"
    fs_error_pct     "Full-scale error (%)"
    offset_mv        "Offset (mV)"
    t_bias_ns        "Bias start-up (ns)"
    f_cross_mhz      "Loop crossover (MHz)"
    pm_deg           "Phase margin (deg)"
    zeta             "Damping"
    f_natural_mhz    "Natural frequency (MHz)"
    tau_mute_ns      "Mute time constant (ns)"
    t_wake_model_ns  "Wake-up, model (ns)"
    t_wake_ns        "Wake-up, transistors (ns)"
    wakeup_error_pct "Wake-up error (%)"
}
set model {}
foreach corner $corners {
    dict set model $corner [bench_figures model $corner]
}
set body {}
foreach {name label} $model_names {
    set line [list $label]
    foreach corner $corners {
        if {![dict exists $model $corner $name]} {
            fail "the model bench printed no $name at $corner"
        }
        lappend line [number [dict get $model $corner $name]]
    }
    lappend body $line
}
dict set tables model [rst_table {Parameter tt slow_cold slow_hot fast_hot} $body]

set flow [bench_figures flow tt]
set body {}
foreach {name label} {
    route_violations    "Violations after detailed routing"
    final_drc_violations "Violations in the final layout"
    setup_slack_slow_ns "Setup slack, slow (ns)"
    hold_slack_slow_ns  "Hold slack, slow (ns)"
    setup_slack_fast_ns "Setup slack, fast (ns)"
    hold_slack_fast_ns  "Hold slack, fast (ns)"
    leakage_slow_nw     "Leakage, slow (nW)"
    leakage_fast_nw     "Leakage, fast (nW)"
} {
    if {![dict exists $flow $name]} {
        fail "the flow bench printed no $name"
    }
    lappend body [list $label [number [dict get $flow $name]]]
}
dict set tables flow [rst_table {Figure Value} $body]

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

# Each drawn cell's own configuration runs beside vicdac's, in a folder of its
# name.
set body {}
foreach {config row label unit budget} {
    tia  tia_current  vicdac_tia  uA 330
    cmfb cmfb_current vicdac_cmfb uA 20
    ls   ls_current   vicdac_ls   pA 1000
    mute mute_current vicdac_mute pA 100
    bias bias_current vicdac_bias uA 60
    dac  dac_current  vicdac_dac  uA 13
} {
    set path [file join [file dirname $run] $config spec values.csv]
    set found {}
    foreach line [lrange [split [string trim [read_text $path]] "\n"] 1 end] {
        lassign [csv::split $line] name where value
        if {$name eq $row && $where eq "tt"} {
            set found $value
        }
    }
    if {![string is double -strict $found]} {
        fail "$path holds no $row at tt"
    }
    lappend body [list $label "[number $found] $unit" "$budget $unit"]
}
dict set tables cells [rst_table {Cell {Supply current at tt} Limit} $body]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

set text [read_text $datasheet]
dict for {name table} $tables {
    set begin_line ".. table $name begin\n"
    set end_line ".. table $name end\n"
    set begin [string first $begin_line $text]
    set end [string first $end_line $text]
    if {$begin < 0 || $end < $begin} {
        fail "$datasheet has no '.. table $name begin' and '.. table $name end' lines"
    }
    set head [string range $text 0 [expr {$begin + [string length $begin_line] - 1}]]
    set text "$head\n$table\n[string range $text $end end]"
}
set stream [open $datasheet w]
puts -nonewline $stream $text
close $stream
