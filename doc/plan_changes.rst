=========================
VICDAC changes to the plan
=========================

The channel is built to the reviewed plan, with the changes below. Each one was
written down here before the circuit was changed, and was reviewed against the
specification by a reviewer who had no part in it. The review's result is in
doc/design_review.rst.

1 Outputs parked through the mute hold
======================================

1.1 Failing case
----------------

The plan parks outp and outn on vcm_ref in power-down only. At pd release the
parking switches open at once, while the op-amp, its first-stage common-mode
loop and the CMFB are still starting, so nothing holds the output common mode.
In a run with a 1 us power-down the output common mode ran from 1.52 to 2.38 V
at tt and from 1.47 to 2.59 V at fast_hot within about 80 ns of the re-enable,
and the quad reached 1.57 and 1.66 V collector-emitter. A base above the quad's
collector (2.4 to 2.6 V) saturates the quad, and a base near 1.5 V saturates the
lower pair. The same happens at every wake-up, however long the power-down.

1.2 Change
----------

outp and outn are parked on vcm_ref whenever pd or mute is asserted, not only in
power-down. vicdac_mute gets a second pair of parking switches, driven by mute
and muteb, in parallel with the pair driven by pd and pdb. Because the sequencer
asserts mute whenever it asserts pd and releases mute only after the hold, the
outputs stay on vcm_ref from the enable edge until the end of the mute hold, and
the op-amp, the first-stage loop and the CMFB start and settle against parked
outputs. At the end of the hold the DAC steers to the code, the mute switch
opens and the parking switches open on the same edge, so the op-amp takes over
outputs that are already at their working common mode. The pd-driven pair keeps
the outputs parked in power-down even if mute were released early.

A mute while the channel is awake now parks the outputs too. The op-amp stays
powered, its differential input current is near zero (both switches of every
bit on), and the CMFB holds its own output common mode at vcm_ref, so the
parking switches carry only the op-amp's common-mode error. Unmuting is then a
small linear step, as before.

Section 5 of the plan therefore reads: while mute is asserted the DAC turns both
switches of every bit on, the mute switch shorts outp to outn, and both outputs
are parked on vcm_ref. In power-down the outputs are parked too, by their own
switches. Table 2's row for vicdac_mute reads: switch across outp and outn, and
two pairs of switches that park outp and outn on vcm_ref, one pair driven by pd
and one by mute.

1.3 Budgets and checks
----------------------

The wake-up budget of Table 5 is unchanged: the op-amp, CMFB and bias start
inside the 300 ns hold, now against parked outputs, and the unmute step settles
as before. The parking switches add their off capacitance to each output (a
few tens of fF). The function bench re-enables the channel after a power-down
shorter than the mute hold (150 ns) and after one of 1.5 us, disables it once in
the middle of the hold, and prints the largest departure of the output common
mode from 2.0 V after the first enable (function.vcm_excursion_mv, a project row
of at most 150 mV at every corner) beside the largest quad collector-emitter
voltage (function.vce_max_v, at most 1.5 V).

2 Tail of the op-amp's input pair
=================================

2.1 Failing case
----------------

The summing nodes follow the output common mode through Rf, because the DAC is
a current source. A rise of the input common mode lifts the input pair's tail
node, the tail current rises through the tail source's finite output
resistance, the folding cascodes deliver less current into the first-stage
outputs o1a and o1b, and their common mode falls. The PMOS drivers then push
the output common mode up. This path is positive feedback around the output
common mode. With the first-stage common-mode loop broken, o1 is a high
resistance node and the path's DC gain was 1.29 at tt (the first-stage loop's
return ratio was -1.6e4 at 1 Hz against +4.7e3 with the input common mode held
from the bench), so the system with that loop broken had a right-half-plane
pole, no phase margin could be read, and the circuit had two operating points.

2.2 Change
----------

The tail current source of the input pair is lengthened from L = 1 um to 4 um,
and its cascode from 0.5 um to 2 um, at the same 60 uA. This raises the tail's
output resistance, so an input common-mode step moves the tail current, and
with it o1, much less. In scratch runs of the channel at the four corners the
positive path's DC gain, taken as 1 - T0/T from the first-stage loop's return
ratio T and the same ratio T0 with the input common mode held, fell to 0.08 at
tt, 0.11 at slow_cold, 0.10 at slow_hot and 0.02 at fast_hot, and the
first-stage loop's return ratio was positive at DC at every corner. The topology
of the op-amp, the CMFB and their loops is unchanged.

2.3 Checks
----------

A DC bench breaks each common-mode loop (the CMFB loop at cmfbo/cmfbi and the
first-stage loop at cm1o/cm1i), forces the loop's input from the bench over the
whole range from vss to vdd with every other loop closed, and counts how often
the returned output crosses the forced input. Each crossing is an operating
point, so the project rows cmsweep.cm_crossings and cmsweep.cm1_crossings must
be exactly 1 at every corner. The phase_margin row is judged on all three loops
at every corner, each with a positive return ratio at DC.
