* ==============================================================================
* clock_cells.spice  100 MHz clock for the sequencer as sg13g2 cells
* ==============================================================================

* A pulse with 100 ps edges from 5 ns, through 2 kohm. The synthesised cells
* draw their own vddd current from it, so its edges are those of an on-chip
* clock. With the clipped sine of clock_model.spice the power bench stopped
* with "timestep too small" at the quad 110 ns into the run at tt.

Vclk  clk_drive  0    PULSE(0 {vddd} 5n 100p 100p 4.9n 10n)
Rclk  clk_drive  clk  2k
