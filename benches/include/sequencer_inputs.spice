* ==============================================================================
* sequencer_inputs.spice  Reset and hold count from vddd
* ==============================================================================

* Reset with a 100 ps edge and count = 30, each through 2 kohm. Reset is
* released at 20 ns. The 100 MHz clock comes from clock_sine.spice or
* clock_pulse.spice, which a deck includes beside this file.
Vrst     rst_drive    0  PWL(0 0 20n 0 20.1n {vddd})
Rrst     rst_drive    rst_n   2k

Ecount7  count7_drive 0  vddd 0 0
Ecount6  count6_drive 0  vddd 0 0
Ecount5  count5_drive 0  vddd 0 0
Ecount4  count4_drive 0  vddd 0 1
Ecount3  count3_drive 0  vddd 0 1
Ecount2  count2_drive 0  vddd 0 1
Ecount1  count1_drive 0  vddd 0 1
Ecount0  count0_drive 0  vddd 0 0
Rcount7  count7_drive count7  2k
Rcount6  count6_drive count6  2k
Rcount5  count5_drive count5  2k
Rcount4  count4_drive count4  2k
Rcount3  count3_drive count3  2k
Rcount2  count2_drive count2  2k
Rcount1  count1_drive count1  2k
Rcount0  count0_drive count0  2k
