# ==============================================================================
# flow.mk  Runs the sequencer's OpenROAD flow and draws its layout
# ==============================================================================

FLOW_FINAL   := build/flow/results/ihp-sg13g2/vicdac_seq/base
FLOW_SOURCES := rtl/vicdac_seq.sv $(wildcard flow/*) scripts/flow_bench.tcl

.PHONY: flow

# The bench runs the whole flow afresh and prints its figures.
flow: $(FLOW_FINAL)/6_final.gds

$(FLOW_FINAL)/6_final.gds: $(FLOW_SOURCES)
	tclsh scripts/flow_bench.tcl

# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

pictures: doc/vicdac_seq_layout.png

doc/vicdac_seq_layout.png: $(FLOW_FINAL)/6_final.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 600
