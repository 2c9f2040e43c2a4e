* VICDAC loop stability with the quad load
* ==============================================================================
* loop.sp  Differential, CMFB and first-stage common-mode loop gains
* ==============================================================================

* Each loop is broken at a pin pair that vicdac joins: fbp/fbn after outp/outn,
* cmfbo/cmfbi and cm1o/cm1i. Middlebrook's double injection needs two runs a
* loop: Vinj in series from the driving side to the loaded side, then Iinj into
* the driving side. The voltage ratio is -v(drive)/v(load) and the current ratio
* -(1 + i(Vinj))/i(Vinj); measure.tcl loop combines them.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+      outp outn fbp fbn cm1o cm1i cmfbo cmfbi vicdac_core

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------

Vinjp  fbp    outp   dc 0  ac 0
Vinjn  fbn    outn   dc 0  ac 0
Iinjp  0      outp   dc 0  ac 0
Iinjn  0      outn   dc 0  ac 0
Vinjc  cmfbi  cmfbo  dc 0  ac 0
Iinjc  0      cmfbo  dc 0  ac 0
Vinj1  cm1i   cm1o   dc 0  ac 0
Iinj1  0      cm1o   dc 0  ac 0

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

  * Differential loop
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = -0.5
  ac dec 20 1 1g
  let ratio = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
  let dm_tv_re = real(ratio)
  let dm_tv_im = imag(ratio)
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = -0.5
  ac dec 20 1 1g
  let current = i(vinjp) - i(vinjn)
  let ratio = -(1 + current)/current
  let dm_ti_re = real(ratio)
  let dm_ti_im = imag(ratio)
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * Output common-mode loop through the CMFB
  alter @vinjc[acmag] = 1
  ac dec 20 1 1g
  let ratio = -v(cmfbo)/v(cmfbi)
  let cm_tv_re = real(ratio)
  let cm_tv_im = imag(ratio)
  alter @vinjc[acmag] = 0
  alter @iinjc[acmag] = 1
  ac dec 20 1 1g
  let ratio = -(1 + i(vinjc))/i(vinjc)
  let cm_ti_re = real(ratio)
  let cm_ti_im = imag(ratio)
  alter @iinjc[acmag] = 0

  * First-stage common-mode loop
  alter @vinj1[acmag] = 1
  ac dec 20 1 1g
  let ratio = -v(cm1o)/v(cm1i)
  let cm1_tv_re = real(ratio)
  let cm1_tv_im = imag(ratio)
  alter @vinj1[acmag] = 0
  alter @iinj1[acmag] = 1
  ac dec 20 1 1g
  let ratio = -(1 + i(vinj1))/i(vinj1)
  let cm1_ti_re = real(ratio)
  let cm1_ti_im = imag(ratio)

  * Gather every ratio in the last plot; the runs are ac1 to ac6 after op1.
  let dm_tv_re = ac1.dm_tv_re
  let dm_tv_im = ac1.dm_tv_im
  let dm_ti_re = ac2.dm_ti_re
  let dm_ti_im = ac2.dm_ti_im
  let cm_tv_re = ac3.cm_tv_re
  let cm_tv_im = ac3.cm_tv_im
  let cm_ti_re = ac4.cm_ti_re
  let cm_ti_im = ac4.cm_ti_im
  let cm1_tv_re = ac5.cm1_tv_re
  let cm1_tv_im = ac5.cm1_tv_im
  set wr_singlescale
  set wr_vecnames
  wrdata loop.dat dm_tv_re dm_tv_im dm_ti_re dm_ti_im cm_tv_re cm_tv_im cm_ti_re cm_ti_im cm1_tv_re cm1_tv_im cm1_ti_re cm1_ti_im
end
.endc
