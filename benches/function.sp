* VICDAC function: wake, code step, mute and wake again
* ==============================================================================
* function.sp  Channel transient with the sequencer in the loop
* ==============================================================================

* Sequence: en rises at 0.5 us with code 63 and the code steps to 10 at 1.6 us.
* en falls at 2.3 us and rises again 150 ns later, shorter than the mute hold,
* then falls in the middle of that hold at 2.6 us. After 1.5 us of power-down,
* long enough for the bias rails and the parked outputs to discharge, en rises
* again at 4.1 us. measure.tcl function compares Vc with its ideal value at the
* checkpoints of the bench's post command, where mute and power-down count as
* 0 V.
* The run starts from 0 V on every node (uic) and settles powered down before
* en rises, because no operating-point search converges on the whole channel
* with the quad load at every corner.

.include ../spice/vicdac.spice
.include ../spice/vicdac_core.spice
.include ../spice/vicdac_seq.spice
.include include/channel.spice
.include include/sequencer_inputs.spice
.include include/clock_sine.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

Ven     en_drive     0  PWL(0 0 500n 0 500.1n {vddd} 2.3u {vddd} 2.3001u 0 2.45u 0 2.4501u {vddd}
+                          2.6u {vddd} 2.6001u 0 4.1u 0 4.1001u {vddd})
Vcode5  code5_drive  0  PWL(0 {vddd} 1.6u {vddd} 1.6001u 0)
Vcode4  code4_drive  0  PWL(0 {vddd} 1.6u {vddd} 1.6001u 0)
Vcode3  code3_drive  0  {vddd}
Vcode2  code2_drive  0  PWL(0 {vddd} 1.6u {vddd} 1.6001u 0)
Vcode1  code1_drive  0  {vddd}
Vcode0  code0_drive  0  PWL(0 {vddd} 1.6u {vddd} 1.6001u 0)

Ren     en_drive     en     2k
Rcode5  code5_drive  code5  2k
Rcode4  code4_drive  code4  2k
Rcode3  code3_drive  code3  2k
Rcode2  code2_drive  code2  2k
Rcode1  code1_drive  code1  2k
Rcode0  code0_drive  code0  2k

Xdut    vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0
+       en clk rst_n count7 count6 count5 count4 count3 count2 count1 count0
+       outp outn ready vicdac

.control
save outp outn vcemax vcm_ref
* Steps of at most 4 ns: against 2 ns no figure of the four corners moved by
* more than 0.3 mV or 0.6 ns, and a run took about 275 s against 320 s
* (doc/design_notes.rst 2.27).
tran 0.2n 5u 0 4n uic
let vc = v(outp) - v(outn)
let vcm_mv = ((v(outp) + v(outn))/2 - 2.0)*1e3
meas tran vcm_high_mv max vcm_mv from=500n to=5u
meas tran vcm_low_mv  min vcm_mv from=500n to=5u
let above = abs(vcm_high_mv)
let below = abs(vcm_low_mv)
let vcm_excursion_mv = (above gt below)*above + (above le below)*below
print vcm_excursion_mv
let vref_mv = (v(vcm_ref) - 2.0)*1e3
meas tran vref_high_mv max vref_mv from=500n to=5u
meas tran vref_low_mv  min vref_mv from=500n to=5u
let above = abs(vref_high_mv)
let below = abs(vref_low_mv)
let vref_shift_mv = (above gt below)*above + (above le below)*below
print vref_shift_mv
meas tran vce_max_v max v(vcemax) from=400n to=5u
set wr_singlescale
set wr_vecnames
let vcm = (v(outp) + v(outn))/2
wrdata function.dat vc vcm
.endc
