* VICDAC supply power of the channel core, awake at code 63
* ==============================================================================
* power.sp  vdd and vddd power of the core at its operating point
* ==============================================================================

* Run by scripts/power_bench.tcl through scripts/seeded.tcl. The awake core
* draws a DC current, so its power comes from a Newton operating point seeded
* by a transient, with the code at 63 and pd and mute held low as the
* sequencer holds them once ready has risen. benches/power_logic.sp adds the
* sequencer's own power on the clock.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
* The seed is a 1 us transient from 0 V with 5 ns steps, as in transfer.sp.
optran 0 0 0 5n 1u 0
op
let vcm = (v(outp) + v(outn))/2
if abs(vcm - 2.0) gt 0.02
  echo "Error: output common mode $&vcm V lies more than 20 mV from 2.0 V"
else
  let p_core_mw = (-v(vdd)*i(vvdd) - v(vddd)*i(vvddd))*1e3
  let p_core_vddd_uw = -v(vddd)*i(vvddd)*1e6
  print p_core_mw p_core_vddd_uw
end
.endc
.end
