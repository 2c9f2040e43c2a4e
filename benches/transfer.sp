* VICDAC transfer over all 64 codes
* ==============================================================================
* transfer.sp  Vc at every code from operating points
* ==============================================================================

* Each code is a separate operating point with the code pins set from vddd.
* measure.tcl transfer turns the table into inl_lsb and fs_error_pct.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

.param code = 0

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
echo "code vc" > transfer.dat
let code = 0
let guard = 0
while code < 64
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter @ecode5[gain] = $&bit5
  alter @ecode4[gain] = $&bit4
  alter @ecode3[gain] = $&bit3
  alter @ecode2[gain] = $&bit2
  alter @ecode1[gain] = $&bit1
  alter @ecode0[gain] = $&bit0
  op
  let vcm = (v(outp) + v(outn))/2
  let vc = v(outp) - v(outn)
  if abs(vcm - 2.0) > 0.02
    echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V at code $&code"
    let guard = 1
  end
  echo "$&code $&vc" >> transfer.dat
  let code = code + 1
end
if guard = 0
  let vc_fs_mv = vc*1e3
  print vc_fs_mv
end
.endc
