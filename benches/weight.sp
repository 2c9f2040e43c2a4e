* VICDAC full-scale weight against temperature
* ==============================================================================
* weight.sp  Quad weight at code 63 at -40, 27 and 85 C
* ==============================================================================

* The weight is the first quad pair's differential collector current over its
* tail. measure.tcl weight gives the worse drift of -40 and 85 C against 27 C.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
echo "temp weight" > weight.dat
foreach celsius -40 27 85
  option temp = $celsius
  op
  let vcm = (v(outp) + v(outn))/2
  if abs(vcm - 2.0) > 0.02
    echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V at $celsius C"
  end
  let weight = (i(v.xquad.vic1) - i(v.xquad.vic2))/(i(v.xquad.vic1) + i(v.xquad.vic2))
  echo "$celsius $&weight" >> weight.dat
end
.endc
