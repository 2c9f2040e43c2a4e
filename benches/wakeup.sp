* VICDAC wake-up with the sequencer in the loop
* ==============================================================================
* wakeup.sp  Enable edge to Vc within 0.8 mV of final at code 63
* ==============================================================================

* The channel starts powered down (en low) with the outputs parked on vcm_ref.
* en rises at 500 ns; measure.tcl settle gives the time from that edge until Vc
* stays within 0.8 mV of its value at the end of the run.
* The run starts from 0 V on every node (uic) and settles powered down before
* en rises, because no operating-point search converges on the whole channel
* with the quad load at every corner.

.include ../spice/vicdac.spice
.include ../spice/vicdac_core.spice
.include ../spice/vicdac_seq.spice
.include include/channel.spice
.include include/sequencer_inputs.spice
.include include/clock_sine.spice

.param code = 63
.include include/code_inputs.spice

Ven    en_drive  0  PWL(0 0 500n 0 500.1n {vddd})
Ren    en_drive  en  2k

Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0
+      en clk rst_n count7 count6 count5 count4 count3 count2 count1 count0
+      outp outn ready vicdac

.control
save outp outn ready
* Steps of at most 2 ns: against 1 ns the wake-up moved by at most 0.9 ns at
* the four corners. The run ends 1 us after en, where Vc has settled to well
* within the band (doc/design_notes.rst 2.27).
tran 0.2n 1.5u 0 2n uic
let vc = v(outp) - v(outn)
let vc_mv = vc*1e3
meas tran vc_final_mv find vc_mv at=1.5u
meas tran t_ready_ns when v(ready) = 0.5 rise=1
let t_ready_ns = t_ready_ns*1e9
print t_ready_ns
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat vc
.endc
