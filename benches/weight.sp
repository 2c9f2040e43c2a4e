* VICDAC full-scale weight against temperature
* ==============================================================================
* weight.sp  Quad weight at code 63 from 27 C to -40 C and to 85 C
* ==============================================================================

* The weight is the first quad pair's differential collector current over its
* tail. Two temperature sweeps start from 27 C and walk in 1 C steps, so each
* point starts from its neighbour's solution. measure.tcl weight gives the worse
* drift of -40 and 85 C against 27 C. scripts/seeded.tcl runs the deck: a
* transient at 27 C gives every node voltage, and the sweeps of a second run
* start Newton's method from them as nodesets, so that no sweep's first point
* needs a transient operating point of its own.
* The weight against the quad's tail current (0.5 to 2 mA a pair) at -40, 27
* and 85 C is written for the datasheet and judged by no row.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

.control
* The seed comes from a 1 us transient from 0 V with 5 ns steps at 27 C,
* where every sweep starts, as in transfer.sp; seeded.tcl replaces the optran
* line in the second run.
option temp=27
optran 0 0 0 5n 1u 0
save outp outn v.xquad.vic1#branch v.xquad.vic2#branch
set wr_singlescale
set wr_vecnames

dc temp 27 85 1
let weight = (i(v.xquad.vic1) - i(v.xquad.vic2))/(i(v.xquad.vic1) + i(v.xquad.vic2))
let cm_error = vecmax(abs((v(outp) + v(outn))/2 - 2.0))
if cm_error gt 0.02
  echo "Error: output common mode lies $&cm_error V from 2.0 V between 27 and 85 C"
end
wrdata weight_hot.dat weight

dc temp 27 -40 -1
let weight = (i(v.xquad.vic1) - i(v.xquad.vic2))/(i(v.xquad.vic1) + i(v.xquad.vic2))
let cm_error = vecmax(abs((v(outp) + v(outn))/2 - 2.0))
if cm_error gt 0.02
  echo "Error: output common mode lies $&cm_error V from 2.0 V between -40 and 27 C"
end
wrdata weight_cold.dat weight

* Weight against the quad's current, 0.5 to 2 mA a pair. Each tail current
* walks 27, 56 and 85 C and then 27, -6.5 and -40 C, and the pair's current is
* read from its collectors.
dc temp 27 85 29 i.xquad.itail 1m 4m 0.25m
let weight = (i(v.xquad.vic1) - i(v.xquad.vic2))/(i(v.xquad.vic1) + i(v.xquad.vic2))
let pair_ma = (i(v.xquad.vic1) + i(v.xquad.vic2))*1e3
wrdata weight_tail_hot.dat weight pair_ma

dc temp 27 -40 -33.5 i.xquad.itail 1m 4m 0.25m
let weight = (i(v.xquad.vic1) - i(v.xquad.vic2))/(i(v.xquad.vic1) + i(v.xquad.vic2))
let pair_ma = (i(v.xquad.vic1) + i(v.xquad.vic2))*1e3
wrdata weight_tail_cold.dat weight pair_ma
.endc
