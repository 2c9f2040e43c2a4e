# ==============================================================================
# model_bench.tcl  Model parameters from the channel, and the model's check
# ==============================================================================

set root [pwd]

# tclsh scripts/model_bench.tcl takes every parameter from channel runs;
# tclsh scripts/model_bench.tcl static TABLE takes the gain and offset alone
# from a DC table of the channel (columns code and vc) and prints the model's
# full-scale error.
set mode full
set required {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP}
if {[lindex $argv 0] eq "static" && [llength $argv] == 2} {
    set mode static
    set table [file normalize [lindex $argv 1]]
    set required {SIGNOFF_DIR SIGNOFF_TEMP}
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh scripts/model_bench.tcl \[static TABLE\]"
    exit 2
}
foreach name $required {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model_bench.tcl: error: $name is not set"
        exit 1
    }
}
set dir  $env(SIGNOFF_DIR)
set temp $env(SIGNOFF_TEMP)

# ------------------------------------------------------------------------------
# Sequence of the channel run and the model run, in seconds
# ------------------------------------------------------------------------------

# en rises at 500 ns with code 63 and count 30 as in benches/wakeup.sp. The
# code steps to 0 once the wake-up has settled, so Vc at the step is the
# wake-up's final value, and en falls to mute the channel once code 0 has
# settled.
set en_rise   500e-9
set code_step 1.2e-6
set en_fall   1.45e-6
set stop      1.5e-6
set hold      30
set band      0.8e-3

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "model_bench.tcl: error: $message"
    exit 1
}

proc write_text {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc nanoseconds {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
}

# Waits for an ngspice run started as a pipe that writes DECK's log. ngspice
# exits 0 after many failures, so the log is searched for them too.
proc finish_deck {stream deck} {
    set log [file rootname $deck].log
    set status [catch {close $stream}]
    if {![file readable $log]} {
        fail "ngspice run of [file tail $deck] wrote no log $log"
    }
    set in [open $log r]
    set text [read $in]
    close $in
    set problems [regexp -all -inline -line {^.*(?:[Ee]rror|aborted|[Tt]imestep too small).*$} $text]
    if {$status || [llength $problems]} {
        fail "ngspice run of [file tail $deck] failed (see $log): [join [lrange $problems 0 4] {; }]"
    }
}

# Runs one measure.tcl command and returns its figures as a dict.
proc measure {args} {
    global root
    if {[catch {exec tclsh [file join $root scripts measure.tcl] {*}$args 2>@1} output]} {
        fail "measure.tcl [lindex $args 0] failed: $output"
    }
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "no figure $name in ($figures)"
    }
    return [dict get $figures $name]
}

# Gain against Iu Rf = (9 ln 8 / 400) VT, the ideal of the circuit, and the
# offset in mV, from Vc at codes 63 and 0
proc gain_offset {top bottom} {
    global temp
    set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set gain [expr {($top - $bottom) / (126.0 * 9.0 * log(8.0) / 400.0 * $vt)}]
    return [list $gain [expr {($top + $bottom) / 2.0 * 1e3}]]
}

# Runs the model in Icarus with the parameters given as NAME VALUE pairs
# (the others keep the testbench's defaults) and returns the figures of its
# endpoints, and of its wake-up when asked.
proc run_model {parameters {wakeup 0}} {
    global root dir temp en_rise code_step en_fall stop hold band
    set cell_models [file join $root build seq sg13g2_clock_cells.v]
    if {![file exists $cell_models]} {
        fail "$cell_models is missing: run make build first"
    }
    set options {}
    foreach {name value} [concat $parameters [list TEMP_C $temp \
            EN_RISE_NS [nanoseconds $en_rise] CODE_STEP_NS [nanoseconds $code_step] \
            EN_FALL_NS [nanoseconds $en_fall] STOP_NS [nanoseconds $stop] HOLD $hold]] {
        lappend options -P vicdac_model_tb.$name=[format %.10g $value]
    }
    if {[catch {exec iverilog -g2012 -Wall -s vicdac_model_tb -o model.vvp {*}$options \
            [file join $root model vicdac_model_tb.sv] [file join $root model vicdac_model.sv] \
            [file join $root rtl vicdac_seq.sv] $cell_models 2>@1} output]} {
        fail "iverilog failed: $output"
    }
    if {[catch {exec vvp -n model.vvp > model.log 2>@1}]} {
        fail "the model run failed (see $dir/model.log)"
    }
    set figures [measure endpoints model.dat $temp $code_step $en_fall]
    if {$wakeup} {
        dict set figures t_wake_ns [figure [measure settle model.dat t_wake_ns vc $en_rise $band $code_step] t_wake_ns]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Model from a DC table
# ------------------------------------------------------------------------------

# The model's dynamics keep their defaults, because the endpoints are read
# after settling.
if {$mode eq "static"} {
    cd $dir
    set ends [measure codes $table $temp]
    lassign [gain_offset [expr {[figure $ends vc_code63_mv] * 1e-3}] [expr {[figure $ends vc_code0_mv] * 1e-3}]] gain offset_mv
    set model_ends [run_model [list FS_GAIN $gain OFFSET_MV $offset_mv]]
    say model_gain         $gain
    say model_fs_error_pct [figure $model_ends fs_error_pct]
    exit 0
}

set header $env(SIGNOFF_HEADER)
set cells  $env(SIGNOFF_NETLIST)

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

cd $dir

# d_cosim needs the Icarus model's path written out. ngspice lowercases the
# model line, so the path is a link in the run folder with a lowercase name,
# as sign-off makes for the deck benches.
set seq_vvp [file join $root build seq vicdac_seq.vvp]
if {![file exists $seq_vvp]} {
    fail "$seq_vvp is missing: run make build first"
}
file delete -force seq.vvp
file link -symbolic seq.vvp $seq_vvp
set stream [open [file join $root spice vicdac_seq.spice] r]
set seq_text [read $stream]
close $stream
set seq_path {$ROOT/build/seq/vicdac_seq.vvp}
if {[string first $seq_path $seq_text] < 0} {
    fail "spice/vicdac_seq.spice names no $seq_path"
}
write_text vicdac_seq.spice [string map [list $seq_path ./seq.vvp] $seq_text]

# Differential loop, probed as in benches/loop.sp with the common-mode loops
# closed, and run by scripts/seeded.tcl as that bench is: the deck's
# transient operating point seeds a Newton iteration, because the small-signal
# result after a transient operating point depends on the transient's step.
# seeded.tcl adds the netlist and the corner's header.
write_text loop.sp [subst -nocommands {* VICDAC differential loop gain for the model
.include $root/spice/vicdac_core.spice
.include $root/benches/include/channel.spice
.include $root/benches/include/static_inputs.spice

Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+      outp outn fbp fbn cm1 cm1 cmfb cmfb vicdac_core

Vinjp  fbp    outp   dc 0  ac 0
Vinjn  fbn    outn   dc 0  ac 0
Iinjp  0      outp   dc 0  ac 0
Iinjn  0      outn   dc 0  ac 0

* The DAC's current enters at the summing nodes, inside the core
Isigp  xdut.sump  0  dc 0  ac 0
Isign  xdut.sumn  0  dc 0  ac 0

.control
optran 0 0 0 5n 1u 0
op
let vcm = (v(outp) + v(outn))/2
if abs(vcm - 2.0) gt 0.02
  echo "Error: output common mode \$&vcm V lies more than 20 mV from 2.0 V"
else

  * Voltage injection
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = -0.5
  ac dec 20 1 1g
  let ratio = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
  let dm_tv_re = real(ratio)
  let dm_tv_im = imag(ratio)

  * Current injection
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = -0.5
  ac dec 20 1 1g
  let current = i(vinjp) - i(vinjn)
  let ratio = -(1 + current)/current
  let dm_ti_re = real(ratio)
  let dm_ti_im = imag(ratio)

  * Signal from the summing nodes to Vc
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @isigp[acmag] = 0.5
  alter @isign[acmag] = -0.5
  ac dec 20 1 1g
  let zt = v(outp) - v(outn)
  let zt_re = real(zt)
  let zt_im = imag(zt)

  let dm_tv_re = ac1.dm_tv_re
  let dm_tv_im = ac1.dm_tv_im
  let dm_ti_re = ac2.dm_ti_re
  let dm_ti_im = ac2.dm_ti_im
  set wr_singlescale
  set wr_vecnames
  wrdata loop.dat dm_tv_re dm_tv_im dm_ti_re dm_ti_im zt_re zt_im
end
.endc
.end
}]

# Whole channel with the sequencer through d_cosim, from 0 V on every node
set rise_end [expr {$en_rise + 0.1e-9}]
set step_end [expr {$code_step + 0.1e-9}]
set fall_end [expr {$en_fall + 0.1e-9}]
set code_sources {}
foreach bit {5 4 3 2 1 0} {
    append code_sources "Vcode$bit  code${bit}_drive  0  PWL(0 {vddd} $code_step {vddd} $step_end 0)\n"
    append code_sources "Rcode$bit  code${bit}_drive  code$bit  2k\n"
}
write_text channel.sp [subst -nocommands {* VICDAC wake-up, code step and mute for the model
.include $root/spice/vicdac.spice
.include $root/spice/vicdac_core.spice
.include $dir/vicdac_seq.spice
.include $root/benches/include/channel.spice
.include $root/benches/include/sequencer_inputs.spice
.include $root/benches/include/clock_sine.spice

Ven    en_drive  0  PWL(0 0 $en_rise 0 $rise_end {vddd} $en_fall {vddd} $fall_end 0)
Ren    en_drive  en  2k
$code_sources
Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0
+      en clk rst_n count7 count6 count5 count4 count3 count2 count1 count0
+      outp outn ready vicdac

.include $cells
.include $header

.control
save outp outn xdut.pd xdut.mute xdut.xcore.vcasn xdut.xcore.vbn xdut.xcore.vcn xdut.xcore.vcp xdut.cmfb xdut.cm1
* Steps of at most 2 ns, as in the wake-up bench (doc/design_notes.rst 2.27)
tran 0.2n $stop 0 2n uic
let vc    = v(outp) - v(outn)
let pd    = v(xdut.pd)
let mute  = v(xdut.mute)
let vcasn = v(xdut.xcore.vcasn)
let vbn   = v(xdut.xcore.vbn)
let vcn   = v(xdut.xcore.vcn)
let vcp   = v(xdut.xcore.vcp)
let cmfb  = v(xdut.cmfb)
let cm1   = v(xdut.cm1)
set wr_singlescale
set wr_vecnames
wrdata channel.dat vc pd mute vcasn vbn vcn vcp cmfb cm1
.endc
.end
}]

# ------------------------------------------------------------------------------
# Block runs on transistors
# ------------------------------------------------------------------------------

# The channel transient runs beside the loop deck, because each takes one
# core and the transient is the longer.
file delete -force loop.dat channel.dat
set channel_run [open |[list ngspice -b channel.sp > channel.log 2>@1] w]
if {[catch {exec tclsh [file join $root scripts seeded.tcl] loop.sp 2>@1} output]} {
    catch {close $channel_run}
    fail "the loop deck failed: $output"
}
set loop [measure loop loop.dat dm]
set f_cross [figure $loop fc_dm_mhz]
set margin  [figure $loop pm_dm_deg]
set closed  [measure signalstep loop.dat zt]
set damping [figure $closed zeta]
set natural [figure $closed f_natural_mhz]

finish_deck $channel_run channel.sp
set t_wake [figure [measure settle channel.dat t_wake_ns vc $en_rise $band $code_step] t_wake_ns]
set t_bias [figure [measure startup channel.dat pd mute vcasn vbn vcn vcp cmfb cm1] t_bias_ns]
set tau_mute [figure [measure decay channel.dat tau_mute_ns vc $en_fall $stop] tau_mute_ns]
set ends [measure endpoints channel.dat $temp $code_step $en_fall]
set top    [expr {[figure $ends vc_code63_mv] * 1e-3}]
set bottom [expr {[figure $ends vc_code0_mv] * 1e-3}]

lassign [gain_offset $top $bottom] gain offset_mv

set model_ends [run_model [list FS_GAIN $gain OFFSET_MV $offset_mv T_BIAS_NS $t_bias \
        ZETA $damping F_NATURAL_MHZ $natural TAU_MUTE_NS $tau_mute] 1]
set t_wake_model [figure $model_ends t_wake_ns]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

say gain            $gain
say offset_mv       [expr {abs($offset_mv)}]
say t_bias_ns       $t_bias
say f_cross_mhz     $f_cross
say pm_deg          $margin
say zeta            $damping
say f_natural_mhz   $natural
say tau_mute_ns     $tau_mute
say t_wake_ns       $t_wake
say t_wake_model_ns $t_wake_model
say wakeup_error_pct [expr {abs($t_wake_model - $t_wake) / $t_wake * 100.0}]
say fs_error_pct    [figure $model_ends fs_error_pct]
