* VICDAC supply power, awake at code 63
* ==============================================================================
* power.sp  Average power of vdd and vddd with the logic as cells
* ==============================================================================

* The sequencer is the synthesised netlist, so the logic draws its own vddd
* current. The average is taken over 200 ns once ready has risen.

.include ../spice/vicdac.spice
.include ../spice/vicdac_core.spice
.include ../spice/vicdac_seq_gates.spice
.include include/channel.spice
.include include/sequencer_inputs.spice
.include include/clock_pulse.spice

.param code = 63
.include include/code_inputs.spice

Ven    en_drive  0  PWL(0 0 50n 0 50.1n {vddd})
Ren    en_drive  en  2k

Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0
+      en clk rst_n count7 count6 count5 count4 count3 count2 count1 count0
+      outp outn ready vicdac

* The run starts from 0 V on every node (uic), because the gate-level
* sequencer's flops have no operating point of their own.

.control
save outp outn ready vdd vddd vvdd#branch vvddd#branch
tran 0.2n 1u 0 1n uic
meas tran t_ready_ns when v(ready) = 0.5 rise=1
let p_vdd = -v(vdd)*i(vvdd)
let p_vddd = -v(vddd)*i(vvddd)
meas tran p_vdd_w  avg p_vdd  from=0.8u to=1u
meas tran p_vddd_w avg p_vddd from=0.8u to=1u
let t_ready_ns = t_ready_ns*1e9
let p_mw = (p_vdd_w + p_vddd_w)*1e3
let p_vddd_uw = p_vddd_w*1e6
print t_ready_ns p_mw p_vddd_uw
.endc
