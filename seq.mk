# ==============================================================================
# seq.mk  Builds the sequencer model and its gate-level netlists
# ==============================================================================

PDK_ROOT     ?= /opt/pdk
export PDK_ROOT

SEQ_DIR      := build/seq
SEQ_CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_RTL      := rtl/vicdac_seq.sv
SEQ_COSIM    := rtl/vicdac_seq_cosim.sv

.PHONY: seq
seq: $(SEQ_DIR)/vicdac_seq.vvp $(SEQ_DIR)/vicdac_seq_gates.spice

# ------------------------------------------------------------------------------
# Icarus model for d_cosim
# ------------------------------------------------------------------------------

# Only the two clock cells and the latch primitive are taken from the kit's
# models, because Icarus warns about every other cell in the library file.
$(SEQ_DIR)/sg13g2_clock_cells.v: $(SEQ_CELLS)/verilog/sg13g2_stdcell.v $(SEQ_CELLS)/verilog/sg13g2_udp.v
	@mkdir -p $(SEQ_DIR)
	{ echo '`timescale 1ns / 10ps'; \
	  sed -n '/^module sg13g2_and2_1 /,/^endmodule/p' $(SEQ_CELLS)/verilog/sg13g2_stdcell.v; \
	  sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $(SEQ_CELLS)/verilog/sg13g2_stdcell.v; \
	  sed -n '/^primitive ihp_latch (/,/^endprimitive/p' $(SEQ_CELLS)/verilog/sg13g2_udp.v; } > $@
	test $$(grep -c '^endmodule' $@) -eq 2 && grep -q '^endprimitive' $@

$(SEQ_DIR)/vicdac_seq.vvp: $(SEQ_COSIM) $(SEQ_RTL) $(SEQ_DIR)/sg13g2_clock_cells.v
	iverilog -g2012 -Wall -s vicdac_seq_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# abc hangs when TERM is unset or dumb and TMPDIR is long, so TMPDIR is forced.
$(SEQ_DIR)/vicdac_seq_gates.v: scripts/synth_seq.tcl $(SEQ_RTL)
	@mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQ_DIR)/synth_seq.log -c scripts/synth_seq.tcl

$(SEQ_DIR)/vicdac_seq_gates.spice: scripts/gates_to_spice.tcl $(SEQ_DIR)/vicdac_seq_gates.v
	tclsh scripts/gates_to_spice.tcl $(SEQ_DIR)/vicdac_seq_gates.v \
	    $(SEQ_CELLS)/spice/sg13g2_stdcell.spice vicdac_seq_gates vddd vss $@
