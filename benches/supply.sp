* VICDAC op-amp and CMFB supply currents in the channel
* ==============================================================================
* supply.sp  Supply current of the op-amp and of the CMFB, awake at code 63
* ==============================================================================

* The cells that a configuration does not list come from their schematics.
.include ../spice/vicdac_core.spice
.include ../build/xschem/vicdac_bias.spice
.include ../build/xschem/vicdac_dac.spice
.include ../build/xschem/vicdac_tia.spice
.include ../build/xschem/vicdac_cmfb.spice
.include ../build/xschem/vicdac_mute.spice
.include ../build/xschem/vicdac_ls.spice
.include include/channel.spice
.include include/static_inputs.spice

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
* Operating point from a fine transient, as in noise.sp.
optran 0 0 0 1n 2u 0
op
let vcm = (v(outp) + v(outn))/2
if abs(vcm - 2.0) gt 0.02
  echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V"
else
  let i_tia_ua = abs(i(v.xdut.vtia))*1e6
  let i_cmfb_ua = abs(i(v.xdut.vcmfb))*1e6
  print i_tia_ua i_cmfb_ua
end
.endc
