* VICDAC transfer over all 64 codes
* ==============================================================================
* transfer.sp  Vc at every code from a slow code staircase
* ==============================================================================

* The code counts up from 0 to 63, one step every 120 ns from 1.2 us, with
* 100 ps edges through 2 kohm. At a carry the switches' channel charge kicks
* Vc by a few LSB, and the closed loop's ringing decays with 1/(zeta wn), about
* 20 ns at the slow corners. Each code is sampled 112.5 ns into its step,
* where it lay within 0.001 LSB of a sample at 119 ns at fast_hot; with 60 ns
* steps the residue of that ringing read up to 0.27 LSB of INL, nominal.
* A DC sweep would have to find a new operating point across every
* level-shifter latch flip, which takes 15 to 30 s a code on this circuit.
* measure.tcl staircase turns the waveform into inl_lsb and fs_error_pct.
* The run starts from 0 V on every node (uic) and settles at code 0 first,
* because no operating-point search converges on the whole channel with the
* quad load at every corner. Awake from 0 V, the op-amp's output stage starts
* only once its enable keeper has pulled enw down, and at slow_cold the output
* common mode was still up to 75 mV high at 600 ns, so the staircase starts at
* 1.2 us.

.include ../spice/vicdac_core.spice
.include include/channel.spice

.param step = 120n
.param start = 1.2u
* The run ends 20 ns after the last code's step; the common-mode check spans
* the staircase.
.csparam tstart = {start}
.csparam tend = {start + 64*step}
.csparam tstop = {start + 64*step + 20n}

Vcode5  code5_drive  0  PULSE(0 {vddd} {start + 32*step} 100p 100p {32*step - 100p} {64*step})
Vcode4  code4_drive  0  PULSE(0 {vddd} {start + 16*step} 100p 100p {16*step - 100p} {32*step})
Vcode3  code3_drive  0  PULSE(0 {vddd} {start + 8*step}  100p 100p {8*step - 100p}  {16*step})
Vcode2  code2_drive  0  PULSE(0 {vddd} {start + 4*step}  100p 100p {4*step - 100p}  {8*step})
Vcode1  code1_drive  0  PULSE(0 {vddd} {start + 2*step}  100p 100p {2*step - 100p}  {4*step})
Vcode0  code0_drive  0  PULSE(0 {vddd} {start + step}    100p 100p {step - 100p}    {2*step})
Rcode5  code5_drive  code5  2k
Rcode4  code4_drive  code4  2k
Rcode3  code3_drive  code3  2k
Rcode2  code2_drive  code2  2k
Rcode1  code1_drive  code1  2k
Rcode0  code0_drive  code0  2k

Epd     pd_drive     0  vddd  0  0
Emute   mute_drive   0  vddd  0  0
Rpd     pd_drive     pd     2k
Rmute   mute_drive   mute   2k

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
save outp outn
tran 0.5n $&tstop 0 2n uic
let vc = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
meas tran vcm_low min vcm from=$&tstart to=$&tend
meas tran vcm_high max vcm from=$&tstart to=$&tend
let cm_outside = (vcm_low lt 1.98) + (vcm_high gt 2.02)
if cm_outside gt 0
  echo "Error: output common mode runs from $&vcm_low to $&vcm_high V, more than 20 mV from 2.0 V"
else
  set wr_singlescale
  set wr_vecnames
  wrdata transfer.dat vc
end
.endc
