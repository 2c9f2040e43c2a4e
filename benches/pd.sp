* VICDAC supply current in power-down
* ==============================================================================
* pd.sp  vdd and vddd current with en low and the clock running
* ==============================================================================

* The sequencer is the synthesised netlist on vddd, held in power-down by en low
* while the 100 MHz clock keeps running into its clock gate. The PTAT reference
* is fed from the bench and is not counted. From 0 V, o1a, o1b and vref1 are
* held together in power-down and charge through vref1's pmos diode, with the
* Miller capacitors as their load, so that current falls only as C n VT / t
* (about 0.4 uA at 750 ns). The average is taken from 2.7 to 3.0 us.

.include ../spice/vicdac.spice
.include ../spice/vicdac_core.spice
.include ../spice/vicdac_seq_gates.spice
.include include/channel.spice
.include include/sequencer_inputs.spice
.include include/clock_sine.spice

.param code = 63
.include include/code_inputs.spice

Ven    en_drive  0  0
Ren    en_drive  en  2k

Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0
+      en clk rst_n count7 count6 count5 count4 count3 count2 count1 count0
+      outp outn ready vicdac

* The run starts from 0 V on every node (uic), because the gate-level
* sequencer's flops have no operating point of their own.

.control
save outp outn vvdd#branch vvddd#branch
tran 0.5n 3u 0 1n uic
let i_vdd = -i(vvdd)
let i_vddd = -i(vvddd)
meas tran i_vdd_a  avg i_vdd  from=2.7u to=3u
meas tran i_vddd_a avg i_vddd from=2.7u to=3u
let i_vdd_ua  = abs(i_vdd_a)*1e6
let i_vddd_ua = abs(i_vddd_a)*1e6
let i_pd_ua = i_vdd_ua + i_vddd_ua
print i_vdd_ua i_vddd_ua i_pd_ua
.endc
