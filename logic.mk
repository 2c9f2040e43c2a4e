# ==============================================================================
# logic.mk  Builds and runs the sequencer benches in Icarus
# ==============================================================================

LOGIC_DIR   := build/logic
LOGIC_MODEL := model/vicdac_model.sv
LOGIC_VVP   := $(LOGIC_DIR)/sequencer_tb.vvp $(LOGIC_DIR)/sequencer_reset_rtl.vvp \
               $(LOGIC_DIR)/sequencer_reset_gates.vvp

.PHONY: logic sequencer
logic: $(LOGIC_VVP)

# Both benches, then the failed checks and the unknown outputs as figures
sequencer: $(LOGIC_VVP)
	tclsh scripts/sequencer_bench.tcl

# ------------------------------------------------------------------------------
# Model bench and reset test on the RTL
# ------------------------------------------------------------------------------

$(LOGIC_DIR)/sequencer_tb.vvp: benches/sequencer_tb.sv $(LOGIC_MODEL) $(SEQ_RTL) $(SEQ_DIR)/sg13g2_clock_cells.v
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -s sequencer_tb -o $@ $^

$(LOGIC_DIR)/sequencer_reset_rtl.vvp: benches/sequencer_reset_tb.sv $(SEQ_RTL) $(SEQ_DIR)/sg13g2_clock_cells.v
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -s sequencer_reset_tb -o $@ $^

# ------------------------------------------------------------------------------
# Reset test on the gate netlist
# ------------------------------------------------------------------------------

# The kit's models of the cells that the netlist uses, as seq.mk takes the clock
# cells.
$(LOGIC_DIR)/gate_cells.v: $(SEQ_DIR)/vicdac_seq_gates.v $(SEQ_CELLS)/verilog/sg13g2_stdcell.v
	@mkdir -p $(LOGIC_DIR)
	cells=$$(grep -o '^ *sg13g2_[a-z0-9_]*' $< | sort -u); \
	{ echo '`timescale 1ns / 10ps'; \
	  for cell in $$cells; do \
	      sed -n "/^module $$cell /,/^endmodule/p" $(SEQ_CELLS)/verilog/sg13g2_stdcell.v; \
	  done; } > $@; \
	test $$(grep -c '^endmodule' $@) -eq $$(echo $$cells | wc -w)

# Icarus skips the edge-sensitive ifnone paths of the kit's specify blocks with
# a 'sorry' each, which only timing simulation would need, so those messages go
# to a log and anything else is shown.
$(LOGIC_DIR)/sequencer_reset_gates.vvp: benches/sequencer_reset_tb.sv $(SEQ_DIR)/vicdac_seq_gates.v \
                                        $(LOGIC_DIR)/gate_cells.v $(SEQ_CELLS)/verilog/sg13g2_udp.v
	iverilog -g2012 -s sequencer_reset_tb -o $@ $^ > $(LOGIC_DIR)/sequencer_reset_gates.log 2>&1 \
	    || { cat $(LOGIC_DIR)/sequencer_reset_gates.log; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path' $(LOGIC_DIR)/sequencer_reset_gates.log || true
