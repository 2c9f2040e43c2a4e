* VICDAC block supply currents in the channel
* ==============================================================================
* supply.sp  Supply current of each drawn block, awake at code 63
* ==============================================================================

* The channel is wired here as in vicdac_core, with every drawn block fed
* through the bench's own 0 V sources, and the DAC's outputs joined to the
* summing nodes through two more, so each block's current can be read. The bias
* is read on vdd alone, because iptat comes from the bench.
* The cells that a configuration does not list come from their schematics.

.include ../build/xschem/vicdac_ls.spice
.include ../build/xschem/vicdac_bias.spice
.include ../build/xschem/vicdac_dac.spice
.include ../build/xschem/vicdac_tia.spice
.include ../build/xschem/vicdac_cmfb.spice
.include ../build/xschem/vicdac_mute.spice
.include include/channel.spice
.include include/static_inputs.spice

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xls_code5  vdd_ls vddd_ls 0 code5 d5     db5     vicdac_ls
Xls_code4  vdd_ls vddd_ls 0 code4 d4     db4     vicdac_ls
Xls_code3  vdd_ls vddd_ls 0 code3 d3     db3     vicdac_ls
Xls_code2  vdd_ls vddd_ls 0 code2 d2     db2     vicdac_ls
Xls_code1  vdd_ls vddd_ls 0 code1 d1     db1     vicdac_ls
Xls_code0  vdd_ls vddd_ls 0 code0 d0     db0     vicdac_ls
Xls_pd     vdd_ls vddd_ls 0 pd    pd_h   pdb_h   vicdac_ls
Xls_mute   vdd_ls vddd_ls 0 mute  mute_h muteb_h vicdac_ls

Xbias  vdd_bias 0 iptat pd_h pdb_h vcasn vbn vcn vcp vicdac_bias
Xdac   vdd 0 iptat vcasn d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0
+      mute_h muteb_h dacp dacn vicdac_dac
Xtia   vdd_tia 0 sump sumn outp outn outp outn cmfb cm1 cm1 pd_h pdb_h
+      vbn vcn vcp vicdac_tia
Xcmfb  vdd_cmfb 0 outp outn vcm_ref cmfb pd_h pdb_h vbn vcn vicdac_cmfb
Xmute  vdd_mute 0 outp outn vcm_ref mute_h pd_h pdb_h vicdac_mute

Vtia   vdd   vdd_tia   0
Vcmfb  vdd   vdd_cmfb  0
Vls    vdd   vdd_ls    0
Vlsd   vddd  vddd_ls   0
Vmute  vdd   vdd_mute  0
Vbias  vdd   vdd_bias  0
Vdacp  sump  dacp      0
Vdacn  sumn  dacn      0

.control
* Operating point from a 2 us transient from 0 V with 5 ns steps, the seed of
* transfer.sp; the currents are read at its last point.
optran 0 0 0 2n 2u 0
op
let vcm = (v(outp) + v(outn))/2
if abs(vcm - 2.0) gt 0.02
  echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V"
else
  let i_tia_ua = abs(i(vtia))*1e6
  let i_cmfb_ua = abs(i(vcmfb))*1e6
  let i_ls_pa = (abs(i(vls)) + abs(i(vlsd)))*1e12
  let i_mute_pa = abs(i(vmute))*1e12
  let i_bias_ua = abs(i(vbias))*1e6
  let i_dac_ua = (abs(i(vdacp)) + abs(i(vdacn)))*1e6
  print i_tia_ua i_cmfb_ua i_ls_pa i_mute_pa i_bias_ua i_dac_ua
end
.endc
