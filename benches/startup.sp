* VICDAC bias start-up from power-down
* ==============================================================================
* startup.sp  Power-down release to every bias rail within 1 % of final
* ==============================================================================

* The channel starts powered down and en rises at 500 ns. measure.tcl startup
* takes the fall of pd at the level shifter's input as the release and gives
* the time until the last rail stays within 1 % of its step, judged within the
* mute hold, since unmute moves the CMFB and first-stage rails again.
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
save xdut.pd xdut.mute xdut.xcore.vcasn xdut.xcore.vbn xdut.xcore.vcn xdut.xcore.vcp xdut.cmfb xdut.cm1
* Steps of at most 2 ns: against 1 ns the bias start-up moved by at most
* 0.4 ns at the four corners (doc/design_notes.rst 2.27).
tran 0.2n 1.2u 0 2n uic
let pd    = v(xdut.pd)
let mute  = v(xdut.mute)
let vcasn = v(xdut.xcore.vcasn)
let vbn   = v(xdut.xcore.vbn)
let vcn   = v(xdut.xcore.vcn)
let vcp   = v(xdut.xcore.vcp)
let cmfb  = v(xdut.cmfb)
let cm1   = v(xdut.cm1)
set wr_singlescale
set wr_vecnames
wrdata startup.dat pd mute vcasn vbn vcn vcp cmfb cm1
.endc
