# ==============================================================================
# synth_seq.tcl  Maps the sequencer onto sg13g2 standard cells
# ==============================================================================

yosys -import

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/seq
set kept    sg13g2_lgcp_1

# The OpenROAD platform adds sg13g2_dfrbp_2 to the cells that the Liberty
# marks dont_use.
set dont_use {sg13g2_dfrbp_2}
set cell_name {}
set channel [open $liberty r]
while {[gets $channel line] >= 0} {
    if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
        set cell_name $name
    } elseif {[regexp {^\s*dont_use\s*:\s*true} $line]} {
        lappend dont_use $cell_name
    }
}
close $channel

if {[lsearch -exact $dont_use $kept] < 0} {
    error "$kept is expected among the dont_use cells of $liberty"
}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# ------------------------------------------------------------------------------
# Read and synthesise
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_verilog -sv rtl/vicdac_seq.sv
hierarchy -check -top vicdac_seq
synth -top vicdac_seq -flatten

# ------------------------------------------------------------------------------
# Map to cells
# ------------------------------------------------------------------------------

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# The clock gate is instantiated in the RTL, so it is the one dont_use cell
# allowed, and exactly once.
check -assert
select -assert-none t:\$*
select -assert-count 1 t:$kept
foreach cell $dont_use {
    if {$cell ne $kept} {
        select -assert-none t:$cell
    }
}
tee -q -o $out_dir/vicdac_seq_gates.stat stat -liberty $liberty

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

write_verilog -noattr -noexpr $out_dir/vicdac_seq_gates.v
