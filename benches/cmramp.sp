* VICDAC static map of a broken common-mode loop
* ==============================================================================
* cmramp.sp  Slow ramp of a broken common-mode loop's input
* ==============================================================================

* loop = 1 opens the CMFB loop (cmfbo/cmfbi), loop = 2 the first-stage loop
* (cm1o/cm1i). The other loop stays closed. The open loop's input tracks its
* returned output until trelease, which starts the ramp from the closed loop's
* own operating point, and is then held and ramped: down to -span, up to
* +span and down to -span again, slowly within +-window and fast outside it.

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/static_inputs.spice

.param loop     = 1
.param window   = 15m
.param span     = 60m
.param slow     = 1e3
.param fast     = 5e3
.param trelease = 30u

.param ts = {window/slow}
.param tf = {(span - window)/fast}
.param t1 = {trelease + 10n}
.param t2 = {t1 + ts}
.param t3 = {t2 + tf}
.param t4 = {t3 + tf}
.param t5 = {t4 + 2*ts}
.param t6 = {t5 + tf}
.param t7 = {t6 + tf}
.param t8 = {t7 + 2*ts}
.param t9 = {t8 + tf}

.param cmfb_open    = {loop == 1 ? 1 : 0}
.param cmfb_closed  = {1 - cmfb_open}
.param first_open   = {loop == 2 ? 1 : 0}
.param first_closed = {1 - first_open}

.tran 10n {t9} 0 100n

Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+      outp outn outp outn cm1o cm1i cmfbo cmfbi vicdac_core

* ------------------------------------------------------------------------------
* Ramp and hold
* ------------------------------------------------------------------------------

Vrelease release 0  PWL(0 1 {trelease} 1 {t1} 0)
Vramp    ramp    0  PWL(0 0 {t1} 0 {t2} {-window} {t3} {-span} {t4} {-window}
+                       {t5} {window} {t6} {span} {t7} {window} {t8} {-window}
+                       {t9} {-span})

* The hold capacitor follows the returned output with 1 ns until release, so
* the ramp starts from the closed loop's operating point.
Btrack_cmfb  hold_cmfb  0  I = 10*v(release)*(v(hold_cmfb) - v(cmfbo))
Chold_cmfb   hold_cmfb  0  10n
Btrack_cm1   hold_cm1   0  I = 10*v(release)*(v(hold_cm1) - v(cm1o))
Chold_cm1    hold_cm1   0  10n

* ngspice pastes a brace expression into a B source without parentheses, so
* the weights are single parameters.
Bforce_cmfb  cmfbi  0  V = {cmfb_closed}*v(cmfbo) + {cmfb_open}*(v(hold_cmfb) + v(ramp))
Bforce_cm1   cm1i   0  V = {first_closed}*v(cm1o) + {first_open}*(v(hold_cm1) + v(ramp))

* Probes
Bforced      forced    0  V = {cmfb_open}*v(cmfbi) + {first_open}*v(cm1i)
Breturned    returned  0  V = {cmfb_open}*v(cmfbo) + {first_open}*v(cm1o)

* Output common mode and enable at the release: 2.0 V and low when awake
.meas tran release_vcm_v find par('(v(outp) + v(outn))/2') at={trelease}
.meas tran release_enw_v find v(xdut.xtia.enw) at={trelease}

.control
save forced returned outp outn xdut.xtia.enw
optran 0 0 0 0.5n 2u 0
run
let vcm = (v(outp) + v(outn))/2
let forced = v(forced)
let returned = v(returned)
let enw = v(xdut.xtia.enw)
set wr_singlescale
set wr_vecnames
wrdata cmramp.dat forced returned vcm enw
.endc
