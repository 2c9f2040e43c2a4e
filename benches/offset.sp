* VICDAC mid-code output offset
* ==============================================================================
* offset.sp  Mean of Vc at codes 31 and 32
* ==============================================================================

* Codes 31 and 32 sit half an LSB either side of zero, so DAC mismatch cancels
* in their mean and what is left is the op-amp's offset.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

.param code = 31

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
* The operating point comes from a 2 us transient from 0 V with 0.5 ns steps,
* because source stepping and ngspice's default transient fallback (100 ns
* steps) both fail on this circuit at the slow and fast corners.
optran 0 0 0 0.5n 2u 0
op
let vcm = (v(outp) + v(outn))/2
let vc31 = v(outp) - v(outn)
set vc31 = "$&vc31"
if abs(vcm - 2.0) gt 0.02
  echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V at code 31"
else
  alter @ecode5[gain] = 1
  alter @ecode4[gain] = 0
  alter @ecode3[gain] = 0
  alter @ecode2[gain] = 0
  alter @ecode1[gain] = 0
  alter @ecode0[gain] = 0
  op
  let vcm = (v(outp) + v(outn))/2
  let vc32 = v(outp) - v(outn)
  if abs(vcm - 2.0) gt 0.02
    echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V at code 32"
  else
    let vos_mv = ($vc31 + vc32)/2*1e3
    print vos_mv
  end
end
.endc
