* VICDAC differential output noise at full-scale code
* ==============================================================================
* noise.sp  Output noise at code 63, awake and unmuted
* ==============================================================================

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

* Noise input source for ngspice's input referral; it drives nothing.
Vnoise  noise_in  0  dc 0  ac 1
Rnoise  noise_in  0  1k

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
* The seed comes from a 1 us transient from 0 V with 5 ns steps, because source
* stepping and ngspice's default transient fallback (100 ns steps) both fail on
* this circuit at the slow and fast corners. seeded.tcl then takes the
* operating point from a Newton iteration seeded by it (design notes 2.13).
optran 0 0 0 5n 1u 0
op
let vcm = (v(outp) + v(outn))/2
if abs(vcm - 2.0) gt 0.02
  echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V"
else
  let vc_mv = (v(outp) - v(outn))*1e3
  print vc_mv

  * The swept run makes plot noise1 (spectrum) and noise2 (integrated)
  noise v(outp,outn) Vnoise dec 20 10k 10meg
  let vn_int_uv = onoise_total*1e6
  print vn_int_uv
  setplot noise1
  let vn_nv = onoise_spectrum*1e9
  set wr_singlescale
  set wr_vecnames
  wrdata noise.dat vn_nv

  noise v(outp,outn) Vnoise lin 1 1meg 1meg
  let vn_1mhz_nv = onoise_spectrum*1e9
  print vn_1mhz_nv
end
.endc
