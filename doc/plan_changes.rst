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

3 Start-up order of the op-amp and release of the park
=======================================================

3.1 Failing case
----------------

The outputs are parked on vcm_ref from the enable edge to the end of the mute
hold (change 1), so every current that the op-amp's start-up pushes into its
outputs flows into vcm_ref, which the I and Q channels of an element and the
elements of an array share. With the bench's vcm_ref (2.0 V through 1 kohm and
10 pF), one wake-up moved vcm_ref by 79 mV at tt and 104 mV at fast_hot, and
the output common mode by up to 138 mV. Scratch runs of the channel with the
inner nodes saved found five causes, in order of time after pd is released:

- The folding sinks come up with vbn, while the folding sources wait for the
  first-stage loop to pull cm1o down from vdd, where it is clamped in
  power-down. The input pair's tail pulls its common source and drains down,
  the pair (576 um2 a side) enters triode, and its gate capacitance drags the
  summing nodes, and through Rf and Cf the parked outputs, by up to 0.2 V.
- o1a and o1b are tied to the outputs in power-down and until the drivers are
  released, so the first stage's start-up current flows into the outputs
  directly, and every later movement of o1 reaches them through the Miller
  capacitors (2.9 pF a side).
- The drivers are released as vbn rises, before vcmfb has brought the sinks up,
  so for some 50 ns the output stage sources 50 to 75 uA into the park.
- The DAC's current (12.6 uA at 27 C) flows from the parked outputs through Rf
  from the moment vcasn rises until the output stage runs.
- At the end of the hold the DAC's switches and the park open on the same
  edge, and the step of the DAC's current first drives Vc the wrong way (7 to
  10 LSB), because the outputs follow the summing nodes through Cf before the
  op-amp responds.

3.2 Change
----------

The op-amp's output stage starts as a whole, once its bias and the CMFB are up
against the parked outputs.

- Sinks MSA and MSB get series switches. A node enw, clamped to vdd in
  power-down, is pulled down by a device gated by vcmfb once the CMFB is up,
  and drives the drivers' source switches and the sinks' switches together
  through two inverters, so the output stage turns on in one edge. A weak
  device gated by vbn keeps enw low whenever the bias is up, so the awake
  channel has no operating point with its output stage off, and the stage
  starts even if vcmfb never reaches the first device's threshold.
- Until then o1a and o1b are held on vref1, the first-stage replica that sets
  their working level, in place of the outputs, so the first stage's
  start-up current no longer flows into the parked outputs.
- The input pair's tail cascode takes its gate through an rppd of about
  100 kohm, so the tail current rises after the folding sources.
- vicdac_mute releases its short and its parking switches 10 to 20 ns after
  mute falls, through a slow inverter inside the cell, and opens them over 5 to
  15 ns, while it closes them at once when mute rises. The DAC leaves
  mute while the outputs are still parked, so its switching lands on parked
  outputs, and the switches' channel charge leaves the outputs slowly enough
  for the CMFB to hold them. The cell now takes mute alone, so its muteb pin
  is dropped.

No branch draws from vdd in power-down. The sequencer, the pins of vicdac and
the bench are unchanged.

3.3 Budgets and checks
----------------------

The output stage now starts some 90 to 150 ns after pd is released, inside the
300 ns hold, and the unmute comes 10 to 20 ns later, so the wake-up budget of
Table 5 keeps its margin. The function bench prints the largest shift of
vcm_ref after the first enable (function.vref_shift_mv, a project row of at
most 10 mV at every corner), the output common-mode excursion (vcm_excursion,
now at most 50 mV), the largest wrong-way excursion of Vc at unmute and at the
code step (function.kick_lsb, at most 1 LSB at the run's temperature) and the
settling of the code step from 63 to 10 into 0.8 mV (function.t_step_ns, at
most 150 ns). The crossed configuration adds the function bench and the
crossing of ff MOS with bcs passives at 3.6 V and -40 C. The loop bench judges
every loop at 60 degrees (project row), the plan's budget.

The wrong-way step of Vc at a code step (9 to 11 LSB from 63 to 10) is not
changed by this plan. It comes from the feedback network, whose admittance
reaches the outputs ahead of the op-amp, and not from the switches' charge:
cross-coupled dummy switches and slower switch gates left it unchanged in
scratch runs.
