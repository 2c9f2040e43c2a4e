* VICDAC function: wake, code step, mute and wake again
* ==============================================================================
* function.sp  Channel transient with the sequencer in the loop
* ==============================================================================

* Sequence: en rises at 0.5 us with code 63, the code steps to 10 at 1.95 us,
* en falls at 2.95 us and rises again at 3.45 us. measure.tcl function compares Vc
* with its ideal value at the checkpoints of the bench's post command, where
* mute and power-down count as 0 V.
* The run starts from 0 V on every node (uic) and settles powered down before
* en rises, because no operating-point search converges on the whole channel
* with the quad load at every corner.

.include ../spice/vicdac.spice
.include ../spice/vicdac_core.spice
.include ../spice/vicdac_seq.spice
.include include/channel.spice
.include include/sequencer_inputs.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

Ven     en_drive     0  PWL(0 0 500n 0 500.1n {vddd} 2.95u {vddd} 2.9501u 0 3.45u 0 3.4501u {vddd})
Vcode5  code5_drive  0  PWL(0 {vddd} 1.95u {vddd} 1.9501u 0)
Vcode4  code4_drive  0  PWL(0 {vddd} 1.95u {vddd} 1.9501u 0)
Vcode3  code3_drive  0  {vddd}
Vcode2  code2_drive  0  PWL(0 {vddd} 1.95u {vddd} 1.9501u 0)
Vcode1  code1_drive  0  {vddd}
Vcode0  code0_drive  0  PWL(0 {vddd} 1.95u {vddd} 1.9501u 0)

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
tran 0.2n 4.45u 0 1n uic
let vc = v(outp) - v(outn)
let vc_mv = vc*1e3
meas tran vc_held_mv   find vc_mv at=0.75u
meas tran vc_code63_mv find vc_mv at=1.85u
meas tran vc_code10_mv find vc_mv at=2.85u
meas tran vc_off_mv    find vc_mv at=3.35u
meas tran vc_again_mv  find vc_mv at=4.4u
meas tran vce_max_v max v(vcemax) from=400n to=4.45u
set wr_singlescale
set wr_vecnames
wrdata function.dat vc
.endc
