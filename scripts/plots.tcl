# ==============================================================================
# plots.tcl  Datasheet curves from a sign-off run's bench data
# ==============================================================================
#
# tclsh scripts/plots.tcl RUN OUT: RUN is the out folder of
# 'signoff run signoff/vicdac.toml' (build/signoff/vicdac), OUT the folder that
# takes the PNG files. gnuplot comes from Debian's gnuplot-nox.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN OUT"
    exit 2
}
lassign $argv run out
set spec [file join $run spec]
set work [file join $root build plots]
file mkdir $work $out

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc table {bench folder name} {
    global spec
    return [measure::read_table [file join $spec $bench $folder $name]]
}

# Columns to a whitespace file for gnuplot
proc write_columns {name rows} {
    global work
    set path [file join $work $name]
    set stream [open $path w]
    foreach row $rows {
        puts $stream $row
    }
    close $stream
    return $path
}

proc rows {args} {
    set rows {}
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $args {
            lappend row [lindex $column $i]
        }
        lappend rows $row
    }
    return $rows
}

proc plot {name script} {
    global work out
    set path [file join $work $name.gp]
    set stream [open $path w]
    puts $stream "set terminal pngcairo size 640,400 font 'sans,10' noenhanced"
    puts $stream "set output '[file join $out $name.png]'"
    puts $stream "set grid"
    puts $stream "set key top left"
    puts $stream $script
    close $stream
    exec gnuplot $path
}

if {[auto_execok gnuplot] eq {}} {
    exec apt-get install -y gnuplot-nox >@ stdout 2>@ stderr
}

# Corners with their temperatures, as the locked corners set them
set corners {slow_cold -40 tt 27 slow_hot 85 fast_hot 85}
set describe {slow_cold "slow_cold, -40 C" tt "tt, 27 C" slow_hot "slow_hot, 85 C" fast_hot "fast_hot, 85 C"}

# ------------------------------------------------------------------------------
# Vc against code
# ------------------------------------------------------------------------------

set lines {}
foreach {folder label} {tt_temp_-40 "-40 C" tt "27 C" tt_temp_85 "85 C"} {
    set data [table transfer $folder transfer.dat]
    set codes [measure::code_values $data "$folder/transfer.dat"]
    set millivolts {}
    set numbers {}
    set code 0
    foreach value $codes {
        lappend numbers $code
        lappend millivolts [expr {$value * 1e3}]
        incr code
    }
    set file [write_columns vc_$folder.dat [rows $numbers $millivolts]]
    lappend lines "'$file' using 1:2 with linespoints pointsize 0.4 title '$label'"
}
plot vc_code "set xlabel 'code, tt process, 3.3 V'\nset ylabel 'Vc (mV)'\nset xrange \[0:63\]\nplot [join $lines {, }]"

# ------------------------------------------------------------------------------
# INL and DNL
# ------------------------------------------------------------------------------

# INL and DNL of the first three mismatch samples at tt; with nominal devices
# the INL stays within a few thousandths of an LSB, which the plot would not
# show.
set numbers {}
for {set code 0} {$code < 64} {incr code} {
    lappend numbers $code
}
set lines {}
foreach sample {1 2 3} {
    set data [table transfer tt_sample_$sample transfer.dat]
    lassign [measure::linearity [measure::code_values $data "tt_sample_$sample/transfer.dat"]] integral differential
    set inl_file [write_columns inl_tt_$sample.dat [rows $numbers $integral]]
    set dnl_file [write_columns dnl_tt_$sample.dat [rows [lrange $numbers 1 end] $differential]]
    lappend lines "'$inl_file' using 1:2 with linespoints pointsize 0.4 title 'INL, sample $sample'"
    lappend lines "'$dnl_file' using 1:2 with lines dashtype 2 title 'DNL, sample $sample'"
}
plot linearity "set xlabel 'code'\nset ylabel 'LSB'\nset xrange \[0:63\]\nset yrange \[-0.5:0.5\]\nplot [join $lines {, }]"

# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

set lines {}
foreach {corner temp} $corners {
    set data [table noise $corner noise.dat]
    set file [write_columns noise_$corner.dat [rows [measure::column $data frequency] [measure::column $data vn_nv]]]
    lappend lines "'$file' using 1:2 with lines title '[dict get $describe $corner]'"
}
plot noise "set logscale xy\nset xlabel 'frequency (Hz)'\nset ylabel 'differential output noise (nV/rtHz)'\nset key top right\nplot [join $lines {, }]"

# ------------------------------------------------------------------------------
# Wake-up, code step and mute
# ------------------------------------------------------------------------------

foreach corner {tt slow_hot} {
    set data [table function $corner function.dat]
    set times {}
    foreach time [measure::column $data time] {
        lappend times [expr {$time * 1e6}]
    }
    set millivolts {}
    foreach value [measure::column $data vc] {
        lappend millivolts [expr {$value * 1e3}]
    }
    set file [write_columns function_$corner.dat [rows $times $millivolts [measure::column $data vcm]]]
    plot function_$corner "set multiplot layout 2,1\nset key top right\nset xlabel 'time (us)'\nset ylabel 'Vc (mV)'\nplot '$file' using 1:2 with lines title 'Vc, [dict get $describe $corner]'\nset ylabel 'common mode (V)'\nset yrange \[1.8:2.2\]\nplot '$file' using 1:3 with lines title 'output common mode'\nunset multiplot"
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

set data [table loop tt loop.dat]
set frequencies [measure::column $data frequency]
set lines {}
set phases {}
foreach {loop label} {dm differential cm "output common mode" cm1 "first-stage common mode"} {
    set gains {}
    set angles {}
    foreach vr [measure::column $data ${loop}_tv_re] vi [measure::column $data ${loop}_tv_im] cr [measure::column $data ${loop}_ti_re] ci [measure::column $data ${loop}_ti_im] {
        lassign [measure::middlebrook [list $vr $vi] [list $cr $ci]] real imaginary
        lappend gains [expr {20.0 * log10(hypot($real, $imaginary))}]
        lappend angles [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
    }
    set file [write_columns loop_$loop.dat [rows $frequencies $gains $angles]]
    lappend lines "'$file' using 1:2 with lines title '$label'"
    lappend phases "'$file' using 1:3 with lines title '$label'"
}
plot loop "set multiplot layout 2,1\nset logscale x\nset key top right\nset ylabel 'loop gain (dB)'\nplot [join $lines {, }]\nset xlabel 'frequency (Hz), tt'\nset ylabel 'phase (deg)'\nset yrange \[-180:180\]\nset ytics 90\nplot [join $phases {, }]\nunset multiplot"

# ------------------------------------------------------------------------------
# Weight against tail current
# ------------------------------------------------------------------------------

# Each sweep walks three temperatures at every tail current
set lines {}
foreach {temp name index} {27 hot 0 85 hot 2 -40 cold 2} {
    set data [table weight tt weight_tail_$name.dat]
    set temps [measure::column $data temp-sweep]
    set weights [measure::column $data weight]
    set currents [measure::column $data pair_ma]
    if {[llength $temps] % 3} {
        error "weight_tail_$name.dat does not hold three temperatures a current"
    }
    set picked_currents {}
    set picked_weights {}
    for {set i $index} {$i < [llength $temps]} {incr i 3} {
        if {abs([lindex $temps $i] - $temp) > 1e-6} {
            error "weight_tail_$name.dat holds [lindex $temps $i] C where $temp C belongs"
        }
        lappend picked_currents [lindex $currents $i]
        lappend picked_weights [lindex $weights $i]
    }
    set file [write_columns weight_tail_$temp.dat [rows $picked_currents $picked_weights]]
    lappend lines "'$file' using 1:2 with linespoints pointsize 0.4 title '$temp C'"
}
plot weight_tail "set xlabel 'collector current of a quad pair (mA), tt, code 63'\nset ylabel 'full-scale weight'\nset key bottom right\nplot [join $lines {, }]"
