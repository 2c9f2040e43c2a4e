# ==============================================================================
# vicdac_seq.sdc  Timing constraints of the wake-up sequencer
# ==============================================================================

# The platform takes ABC's delay target from this line, so keep its form.
set clk_period 10.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------

set inputs  [get_ports {en rst_n count[*]}]
set outputs [get_ports {pd mute ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each output drives one level shifter input (about 10 fF of thick-oxide gate)
# and its wire.
set_load 0.015 $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_input_delay  -max 2.0 -clock clk $inputs
set_input_delay  -min 0.0 -clock clk $inputs
set_output_delay -max 2.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# en is asynchronous. Registers see it through the two-flop synchroniser, and
# its direct paths into the clock gate and to mute and ready are asynchronous by
# design. A release of rst_n near an edge is harmless, because en_sync and
# settled stay low through that edge whichever way it falls, and hold loads
# count again at the next edge, before en_sync can rise. count is static while
# the hold runs. None of the three inputs has a hold or removal requirement, so
# each keeps only a bound of one period from the port.
set_max_delay $clk_period -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
