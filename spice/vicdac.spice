* ==============================================================================
* vicdac.spice  VICDAC channel with its wake-up sequencer
* ==============================================================================

* The sequencer is the subcircuit vicdac_seq, taken from spice/vicdac_seq.spice
* (co-simulated RTL) or spice/vicdac_seq_gates.spice (synthesised cells); each
* deck includes the one it needs. The loop-break pin pairs of the core are
* joined here.

.subckt vicdac vdd vss vddd iptat vcm_ref code5 code4 code3 code2 code1 code0
+ en clk rst_n count7 count6 count5 count4 count3 count2 count1 count0
+ outp outn ready

Xseq   vddd vss clk rst_n en count7 count6 count5 count4 count3 count2 count1
+      count0 pd mute ready vicdac_seq

Xcore  vdd vss vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+      outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.ends vicdac
