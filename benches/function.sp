* VICDAC function: wake, code step, mute and wake again
* ==============================================================================
* function.sp  Channel transient with the sequencer in the loop
* ==============================================================================

* Sequence: en rises at 50 ns with code 63, the code steps to 10 at 1.5 us, en
* falls at 2.5 us and rises again at 3.0 us. measure.tcl function compares Vc
* with its ideal value at the checkpoints of the bench's post command, where
* mute and power-down count as 0 V.

.include ../spice/vicdac.spice
.include ../spice/vicdac_core.spice
.include ../spice/vicdac_seq.spice
.include include/channel.spice
.include include/sequencer_inputs.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

Ven     en_drive     0  PWL(0 0 50n 0 50.1n {vddd} 2.5u {vddd} 2.5001u 0 3.0u 0 3.0001u {vddd})
Vcode5  code5_drive  0  PWL(0 {vddd} 1.5u {vddd} 1.5001u 0)
Vcode4  code4_drive  0  PWL(0 {vddd} 1.5u {vddd} 1.5001u 0)
Vcode3  code3_drive  0  {vddd}
Vcode2  code2_drive  0  PWL(0 {vddd} 1.5u {vddd} 1.5001u 0)
Vcode1  code1_drive  0  {vddd}
Vcode0  code0_drive  0  PWL(0 {vddd} 1.5u {vddd} 1.5001u 0)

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
save outp outn vcemax
tran 0.2n 4u 0 1n
let vc = v(outp) - v(outn)
meas tran vc_held_mv   find par('(v(outp) - v(outn))*1e3') at=0.3u
meas tran vc_code63_mv find par('(v(outp) - v(outn))*1e3') at=1.4u
meas tran vc_code10_mv find par('(v(outp) - v(outn))*1e3') at=2.4u
meas tran vc_off_mv    find par('(v(outp) - v(outn))*1e3') at=2.9u
meas tran vc_again_mv  find par('(v(outp) - v(outn))*1e3') at=3.95u
meas tran vce_max_v max v(vcemax)
set wr_singlescale
set wr_vecnames
wrdata function.dat vc
.endc
