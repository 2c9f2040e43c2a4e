* ==============================================================================
* vicdac_seq_gates.spice  Sequencer as synthesised standard cells
* ==============================================================================

* Stands in for the co-simulated vicdac_seq where a bench needs the logic's own
* supply current. The cells are the kit's transistor-level netlists.

.include ../build/seq/vicdac_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt vicdac_seq vddd vss clk rst_n en count7 count6 count5 count4 count3
+ count2 count1 count0 pd mute ready
Xgates  vddd vss clk rst_n en count7 count6 count5 count4 count3 count2 count1
+       count0 pd mute ready vicdac_seq_gates
.ends vicdac_seq
