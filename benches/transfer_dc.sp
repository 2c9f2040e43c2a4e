* VICDAC transfer over all 64 codes from DC operating points
* ==============================================================================
* transfer_dc.sp  Vc at every code from its own operating point
* ==============================================================================

* make transfer-dc reads this deck behind a header with the kit's typical
* models and the cell netlists, and measure.tcl codes turns the table into
* inl_lsb and fs_error_pct. No sign-off row runs it, because every code needs
* a full operating-point search (about 15 s at tt).
* The Makefile refuses a log in which ngspice fell back to a transient for an
* operating point, since that can leave a level-shifter latch between its
* states.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
echo "code vc" > transfer_dc.dat
let code = 0
while code lt 64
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

  * A failed search leaves no new plot, and v(outp) would be the last code's.
  set previous = $curplot
  op
  strcmp fresh $curplot $previous
  if $fresh = 0
    echo "Error: no operating point at code $&code"
    quit 1
  end

  * Level-shifter outputs, summed distance from their rails
  let high = v(vdd)
  let rail_error = abs(v(xdut.d5) - bit5*high) + abs(v(xdut.db5) - (1 - bit5)*high)
  let rail_error = rail_error + abs(v(xdut.d4) - bit4*high) + abs(v(xdut.db4) - (1 - bit4)*high)
  let rail_error = rail_error + abs(v(xdut.d3) - bit3*high) + abs(v(xdut.db3) - (1 - bit3)*high)
  let rail_error = rail_error + abs(v(xdut.d2) - bit2*high) + abs(v(xdut.db2) - (1 - bit2)*high)
  let rail_error = rail_error + abs(v(xdut.d1) - bit1*high) + abs(v(xdut.db1) - (1 - bit1)*high)
  let rail_error = rail_error + abs(v(xdut.d0) - bit0*high) + abs(v(xdut.db0) - (1 - bit0)*high)
  if rail_error gt 0.1*high
    echo "Error: the level shifters at code $&code lie $&rail_error V off their rails in all"
    quit 1
  end

  let vcm = (v(outp) + v(outn))/2
  if abs(vcm - 2.0) gt 0.02
    echo "Error: output common mode $&vcm V at code $&code lies more than 20 mV from 2.0 V"
    quit 1
  end

  let vc = v(outp) - v(outn)
  echo "$&code $&vc" >> transfer_dc.dat
  echo "code $&code: vc = $&vc V"
  destroy $curplot
  let code = code + 1
end
.endc
