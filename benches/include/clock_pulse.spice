* ==============================================================================
* clock_pulse.spice  100 MHz pulse clock for the power bench's sequencer
* ==============================================================================

* A pulse with 100 ps edges from 5 ns, through 2 kohm. With the clipped sine
* of clock_sine.spice, whose edges set no breakpoints, the power bench's
* synthesised sequencer stopped with "timestep too small": while it woke the
* channel, at the bench quad 80 to 140 ns into the run at every corner (also
* with a sine of 0.2 ns edges), and alone (benches/power_logic.sp) before
* 0.11 us.

Vclk  clk_drive  0    PULSE(0 {vddd} 5n 100p 100p 4.9n 10n)
Rclk  clk_drive  clk  2k
