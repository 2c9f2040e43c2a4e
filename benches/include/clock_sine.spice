* ==============================================================================
* clock_sine.spice  100 MHz clock without breakpoints
* ==============================================================================

* A sine clipped to the rails, rising through mid-rail at 5 ns and every 10 ns
* after, with edges of 0.8 ns from 0 to vddd, through 2 kohm. A behavioural
* source sets no breakpoints, where a pulse source with 100 ps edges set four
* a period and made the function bench take 650 s at tt in place of 293 s
* (doc/design_notes.rst 2.27). Where the sequencer is its behavioural model,
* the pin is read through a threshold bridge, so the edge's shape reaches
* nothing analog; the power-down bench, whose sequencer is the synthesised
* cells held in power-down, gave 0.874 uA at fast_hot with it against 0.880 uA
* with the pulse.

Bclk  clk_drive  0    V = v(vddd)*min(1, max(0, 0.5 + 2*sin(2*pi*1e8*(time - 5n))))
Rclk  clk_drive  clk  2k
