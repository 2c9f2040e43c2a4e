* VICDAC static map of a broken common-mode loop
* ==============================================================================
* cmramp.sp  Slow ramp of a broken common-mode loop's input
* ==============================================================================

* loop = 1 opens the CMFB loop (cmfbo/cmfbi), loop = 2 the first-stage loop
* (cm1o/cm1i). The other loop stays closed. The open loop's input tracks its
* returned output until trelease, so the ramp starts from the closed loop's own
* operating point. It is then held and ramped at a fixed rate: by span to the
* side on which the output common mode rises (down for the CMFB loop, up for
* the first stage), by twice span across the closed loop's value and back.

.param code = 63

.include ../spice/vicdac_core.spice
.include include/channel.spice
.include include/code_inputs.spice

.param loop     = 1
.param span     = 12m
.param rate     = 100
.param tunmute  = 5u
.param trelease = 30u

.param tleg = {span/rate}
.param t1   = {trelease + 10n}
.param t2   = {t1 + tleg}
.param t3   = {t2 + 2*tleg}
.param t4   = {t3 + 2*tleg}

.param cmfb_open    = {loop == 1 ? 1 : 0}
.param cmfb_closed  = {1 - cmfb_open}
.param first_open   = {loop == 2 ? 1 : 0}
.param first_closed = {1 - first_open}

* The first-stage loop is halted at a higher output common mode, because
* near 1.8 V, with the CMFB at the bottom of its range, the channel with that
* loop broken oscillates at about 5 MHz (design notes 2.6).
.param vcm_min = {loop == 1 ? 1.5 : 1.9}

* Direction in which the forced input lowers the output common mode
.param halt_up   = {cmfb_open}
.param halt_down = {first_open}
.param first_leg = {first_open - cmfb_open}

.tran 10n {t4} 0 100n

Xdut   vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+      outp outn outp outn cm1o cm1i cmfbo cmfbi vicdac_core

* ------------------------------------------------------------------------------
* Power-down and mute
* ------------------------------------------------------------------------------

* The channel is awake from the start, and mute holds the outputs on vcm_ref
* until tunmute. Without the park the outputs fell to 1.3 V at slow_cold while
* the output stage waited for its enable, and the quad stalled the transient.
Epd     pd_drive    0  vddd  0  0
Vmute   mute_drive  0  PWL(0 {vddd} {tunmute} {vddd} {tunmute + 1n} 0)
Rpd     pd_drive    pd    2k
Rmute   mute_drive  mute  2k

* ------------------------------------------------------------------------------
* Ramp and hold
* ------------------------------------------------------------------------------

Vrelease  release    0  PWL(0 1 {trelease} 1 {t1} 0)
Vdirect   direction  0  PWL(0 0 {trelease} 0 {t1} {first_leg} {t2} {first_leg}
+                            {t2 + 10n} {-first_leg} {t3} {-first_leg}
+                            {t3 + 10n} {first_leg} {t4} {first_leg})

* The ramp is integrated on Cramp. It stops where the output common mode
* falls towards vcm_min, because below about 1.5 V the quad's lower pair
* saturates and ngspice stops with "timestep too small" at the quad.
Bvcm      vcm   0     V = (v(outp) + v(outn))/2
Cramp     ramp  0     1n
Bramp     0     ramp  I = {rate}*1n*v(direction)*(1 - ({halt_up}*u(v(direction))
+                         + {halt_down}*u(-v(direction)))
+                         *min(max(({vcm_min} + 0.05 - v(vcm))/0.05, 0), 1))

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
.meas tran release_vcm_v find v(vcm) at={trelease}
.meas tran release_enw_v find v(xdut.xtia.enw) at={trelease}

.control
save forced returned vcm vcemax xdut.xtia.enw
optran 0 0 0 0.5n 2u 0
run
let vcm = v(vcm)
let vcemax = v(vcemax)
let forced = v(forced)
let returned = v(returned)
let enw = v(xdut.xtia.enw)
set wr_singlescale
set wr_vecnames
wrdata cmramp.dat forced returned vcm enw vcemax

* Batch mode would run the .tran line once more after this section.
quit
.endc
