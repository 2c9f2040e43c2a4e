# ==============================================================================
# model.mk  Builds the real-number model of the channel
# ==============================================================================

MODEL_DIR := build/model
MODEL_SRC := model/vicdac_model_tb.sv model/vicdac_model.sv

.PHONY: model model-run
model: $(MODEL_DIR)/vicdac_model_tb.vvp $(SEQ_DIR)/vicdac_seq.vvp

# ------------------------------------------------------------------------------
# Icarus model with its default parameters
# ------------------------------------------------------------------------------

# The model bench compiles its own copy with the parameters of each corner, and
# runs the channel with the sequencer's d_cosim model beside it.
$(MODEL_DIR)/vicdac_model_tb.vvp: $(MODEL_SRC) $(SEQ_RTL) $(SEQ_DIR)/sg13g2_clock_cells.v
	@mkdir -p $(MODEL_DIR)
	iverilog -g2012 -Wall -s vicdac_model_tb -o $@ $^

# Wake-up, code step and mute with the default parameters, in build/model/model.dat
model-run: $(MODEL_DIR)/vicdac_model_tb.vvp
	cd $(MODEL_DIR) && vvp -n vicdac_model_tb.vvp
