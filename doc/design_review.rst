=========================
VICDAC design review
=========================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation only.
Each finding below gave a failing case against the plan, and the plan was fixed
before any circuit was drawn. The last column names the sign-off row or bench
that shows the fault is gone; a row that is not yet met stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-down pulled outp and outn to vss. At pd release the NMOS input
       pair is off, the first-stage outputs go to vdd and the PMOS drivers stay
       off, so ready rises with Vc = 0. The same dead state is a valid DC
       solution, and a first-stage mismatch could drive its common mode to a
       rail with no loop to hold it.
     - High
     - outp and outn are parked on vcm_ref in power-down by vicdac_mute. The op-amp
       has its own first-stage common-mode loop on the PMOS folding sources.
       Every DC bench stops with an error when the output common mode lies more
       than 20 mV from 2.0 V. The startup bench starts from power-down.
     - startup (bias_startup), wakeup (wakeup_time), function (function),
       loop (pm_cm1_deg in phase_margin), common-mode guard in noise, loop,
       weight, transfer and offset
   * - R2
     - The DAC gate line and its filter were pulled to vss in power-down and
       recharged by Iptat alone: 310 to 360 ns to settle without the filter at
       slow_cold, about 2 us with it.
     - High
     - The Iptat diode and the DAC gate line stay biased from the bench
       reference through power-down, and the units are cut at their cascode
       gates (vcasn to vss). The filter is dropped. Iptat is 40 uA (R1 = 2 Ru,
       mirror 1/200).
     - startup at slow_cold (bias_startup), wakeup (wakeup_time),
       noise (noise_1mhz)
   * - R3
     - With the bases at 0 V in power-down the quad collectors sit at vccq and
       the quad Vce reaches 1.6 to 2.35 V, above the 1.5 V limit.
     - Medium
     - The outputs are parked on vcm_ref (fix of R1), so the quad stays at its
       working point, Vce 1.0 to 1.3 V.
     - function bench figure vce_max_v, project row quad_vce (at most 1.5 V at
       every corner)
   * - R4
     - The level shifters were driven at 1.2 V while the slow corners set vddd
       to 1.08 V, so a shifter stuck at slow_cold would pass.
     - Medium
     - Every bench drives the digital pins from the corner's vddd with 100 ps
       edges and 2 kohm; the shifter's input stage runs on vddd; the pull-downs
       are sized for twice the needed current at ss, -40 C and 1.08 V.
     - wakeup and function at slow_cold and slow_hot
   * - R5
     - The sequencer kept toggling at 100 MHz on vddd in power-down, about
       20 uA against the 1 uA limit, and the power-down row counted vdd only.
     - High
     - The sequencer's clock is gated by sg13g2_lgcp_1, opened by en or a busy
       state. The pd bench counts vdd and vddd.
     - pd (pd_current), with the sequencer as cells (see C1)
   * - R6
     - The mid-code offset is the op-amp's, since DAC mismatch cancels in the
       mean of codes 31 and 32; 20 um2 input devices give 1.5 to 2 mV sigma
       against the 1 mV stretch limit.
     - Medium
     - Input devices of about 150 um2 each, common-centroid in the layout.
     - offset (offset_sigma, 30 samples at tt), noise (noise_1mhz)
   * - C1
     - The pd bench summed vdd and vddd, but the sequencer ran as a co-simulated
       model that draws nothing, so the standard cells' leakage, and the clock
       still running into the clock gate, were never counted. 0.8 uA in the
       analog part and 0.4 uA in the logic would pass at 0.8 uA.
     - Medium
     - The pd and power benches replace the co-simulated sequencer by its
       synthesised netlist of sg13g2 cells at transistor level on vddd, held in
       power-down with the 100 MHz clock running, so i_pd_ua holds both. The
       power bench takes the awake core's power from its operating point and
       adds the same cells' power on the clock from a transient of the
       sequencer alone (doc/design_notes.rst 2.27).
     - pd (pd_current at fast_hot: ff, 3.6 V, vddd 1.32 V, 85 C), power (power)

2 Review of the built channel
=============================

The channel as first built was reviewed from its netlists, decks and a clean
CI run, with further cases run on it. The rows below give each finding and the
run that covers its fix. The changes of the plan that two of the fixes needed
are written down in doc/plan_changes.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - After a power-down of any length the parking switches opened at pd
       release, before the op-amp and the CMFB had settled, and the output
       common mode ran from 1.52 to 2.38 V at tt (1.47 to 2.59 V at fast_hot)
       within 80 ns; the quad reached 1.57 and 1.66 V collector-emitter.
     - High
     - outp and outn stay parked on vcm_ref while pd or mute is asserted: a
       second pair of parking switches in vicdac_mute is driven by mute, so the
       loops start against parked outputs and the park opens at unmute
       (plan change 1).
     - function bench, re-enabled after 150 ns and after 1.5 us of power-down
       and disabled in the middle of the hold: project rows vcm_excursion
       (at most 150 mV) and quad_vce (at most 1.5 V) at every corner: 138.6 mV
       and 1.235 V at worst (CI run of commit 33e1832)
   * - V2
     - The output common mode reached the input pair through Rf, moved the
       tail current and with it the first-stage outputs, and the drivers
       closed a positive loop of DC gain 1.29 at tt. The first-stage loop's
       return ratio was -1.6e4 at 1 Hz, and the circuit had two operating
       points.
     - High
     - The tail source is lengthened to L = 4 um and its cascode to 2 um at
       the same 60 uA, which cuts the positive path's gain to 0.02 to 0.11
       over the corners (plan change 2).
     - loop bench: phase_margin with all three loops judged, each with a
       positive return ratio at DC, at every corner (50.7 degrees at worst
       with the Newton operating point of S1, CI run of commit eb2fd96). The
       DC sweep of each broken loop did not run through in five attempts
       (signoff/pending, cm_operating_points).
   * - V3
     - The specification asks for INL from a DC sweep; the transfer bench
       steps the code in a transient.
     - Medium
     - The transfer bench is now one continued DC sweep over the 64 codes,
       with each bit's path held while its code changes and released where
       Vc is read (design notes 2.26); the offset bench runs it over codes
       31 and 32. The staircase and `make transfer-dc`, which once stood in
       and checked it, are removed.
     - transfer and offset benches in every CI run (inl, inl_tt,
       transfer_tt, full_scale_temp, offset_sigma). Against the staircase at
       tt with mismatch sample 1 on the extracted cells: 0.102 against
       0.120 LSB, single codes up to 0.116 LSB apart (the staircase's
       settling residue); earlier, 0.0004 LSB from separate DC operating
       points against 0.028 LSB from the staircase at tt on commit f14c76b
       (design notes 2.10).
   * - V4
     - The Iptat diode (m = 200) and the bias mirrors (m = 50) were copies
       made with m, which share one mismatch draw.
     - Low
     - Each unit is drawn as its own instance, which reproduces the m form's
       figures exactly and draws 0.14 % current sigma for the 200-unit diode
       (design notes 1.7).
     - offset and transfer mismatch runs (offset_sigma, inl)

3 Review of the plan changes
============================

The two changes of doc/plan_changes.rst were reviewed against the
specification by a reviewer who had no part in them, by reading and hand
calculation only. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The outputs stay parked only for the hold set on the count pins. A
       count below about 25 releases the park while the loops are still
       starting, and count = 0 gives no hold at all.
     - Medium
     - No change to the sequencer. A count of at least 30 at 100 MHz is an
       operating condition in the pin table, because the bias start-up row
       is defined inside the default hold. The sequencer does not enforce it.
     - bias_startup and wakeup at count 30, every corner
   * - P2
     - While parked, the CMFB compares the outputs with the node they are
       tied to, so the parking switches carry the output stage's start-up
       imbalance into vcm_ref, whose bench source has 1 kohm.
     - Medium
     - Kept. The excursion of the output common mode after every enable is
       a row of its own, and the function bench prints how far vcm_ref moves.
     - function bench: vcm_excursion and the printed vcm_ref shift, every
       corner (138.6 mV and 104 mV at fast_hot, CI run of commit 33e1832)
   * - P3
     - The change gave no width for the longer tail; with the old width the
       tail would carry a quarter of its current, and a wider tail adds gate
       capacitance to the vbn and vcn rails.
     - Medium
     - The tail is 92 um / 4 um and its cascode 120 um / 2 um, at 60 uA. The
       rails' start-up stays inside the hold.
     - bias_startup at every corner (233 ns at slow_cold, extracted, CI run of
       commit 33e1832)
   * - P4
     - An en low pulse that the synchroniser misses mutes and parks the
       outputs without a new hold.
     - Low
     - No change: ready falls with en, so the host sees the pulse. Vc then
       settles as after an unmute (about 105 ns, from the wake-up row of the CI
       run of commit 33e1832) with ready high, which the pin table states.
     - none beyond the pin table
   * - P5
     - A 150 mV downward excursion could take the quad above 1.5 V
       collector-emitter at the cold corner with a high vccq.
     - Low
     - No change: quad_vce holds the quad's collector-emitter voltage itself
       at every corner, with the corner's vccq.
     - function bench: quad_vce at every corner

4 Findings during verification
==============================

The rows below were found while the model, the sequencer's benches and the
datasheet's curves were built, each from a run that contradicted another.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The loop and noise benches took their operating point from ngspice's
       transient operating point, which keeps the matrix of the transient's
       last step for the analysis that follows. With every node voltage equal
       within 1 nV, the differential loop gain at 1 mHz read 2.9e3 to 1.6e4
       at slow_hot as the step went from 0.25 to 1 ns, on the extracted and
       the schematic netlists alike, and the phase margins were overstated
       (56.0 degrees at fast_hot against 51.0).
     - High
     - ``scripts/seeded.tcl`` (once ``scripts/small_signal.tcl``) runs each small-signal bench twice: a
       transient gives the node voltages, and a Newton iteration from them as
       nodesets gives the operating point of .ac and .noise. A second run that
       falls back to a transient fails. The model bench's loop deck does the
       same (design notes 2.13).
     - loop and noise benches at every corner (phase_margin, noise_1mhz,
       noise_integrated), model bench (model_wakeup), CI run of commit eb2fd96
   * - S2
     - An en low pulse that one rising edge saw released mute and raised
       ready again at once, and pd was asserted on the next edge, so for one
       cycle the bias shut down with mute released. settled cleared one edge
       after pd, so one more clock edge reached the flip-flops in power-down.
     - Medium
     - settled clears on the edge that asserts pd, and mute and ready also
       follow the first synchroniser stage (design notes 1.8).
     - sequencer bench (logic_bench) and reset test (logic_reset); planted
       fault hold_count; CI run of commit eb2fd96
   * - S3
     - en rising while clk is high passes a shortened high phase through the
       and2 clock stop, and the synchroniser's first stage can take en on it,
       so pd is released on the first full edge instead of the second.
     - Low
     - No change. Only the first stage's D input moves near that pulse, and
       it is the stage that is meant to resolve, with 5 to 10 ns in place of
       10 ns. The testbench accepts the first or the second edge and checks
       the hold exactly from there.
     - sequencer bench (logic_bench)
   * - S4
     - The model's second order, fitted to the differential loop's crossover
       and margin or to the step of T / (1 + T), woke up 7 to 15 % early,
       because the DAC's current sees the pole of Rf and Cf at the summing
       nodes as well.
     - Medium
     - The model bench drives an AC current into the summing nodes and fits
       the second order to the step of that transfer (design notes 2.14).
     - model bench at every corner (model_wakeup), CI run of commit eb2fd96
   * - S5
     - At the crossed corner ss_bcs_hot (ss MOS, bcs passives and HBT, 3.0 V,
       85 C) the differential loop's margin was 48.7 degrees with the drawn
       op-amp and CMFB, below the specification's 50 degrees; the drawn
       cells' parasitics took about 9 degrees there.
     - High
     - Cf raised from 1.18 to 1.74 pF (34 um squares), which gives 53.0
       degrees there; the CMFB loop is then the closest at 50.5 degrees
       (design notes 2.16).
     - loop bench at every corner (phase_margin), CI run of commit eb2fd96;
       corners/crossed.toml (outside CI), run on commit 6a5bbac
   * - S6
     - The transfer bench stepped the code every 60 ns, while a carry kicks
       Vc by a few LSB through the switches' channel charge and the closed
       loop's ringing decays with about 20 ns. The residue read as INL:
       0.27 LSB on a nominal run at slow_cold and 0.40 LSB at a crossed cold
       corner, against 0.0003 LSB from DC operating points at tt.
     - Medium
     - The staircase steps every 120 ns and samples 112.5 ns into each step;
       the nominal INL is then 0.012 LSB at tt and 0.025 LSB at slow_cold
       (design notes 2.16).
     - transfer bench at every corner with mismatch samples (inl,
       transfer_tt, inl_tt, full_scale_temp), CI run of commit eb2fd96:
       0.207 LSB worst over 40 samples

5 Review of the channel with its start-up charge
================================================

The channel signed off on commit 79c43c9 was reviewed from its netlists and
the waveforms of that CI run, with further cases run on it. The rows below
give each finding, the fix and the run that covers it. The change of the
start-up order is written down in doc/plan_changes.rst (change 3) and was
reviewed there (section 6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Every wake-up pushed charge into vcm_ref, which the I and Q channels
       and the elements of an array share: the bench's vcm_ref moved by
       79 mV at tt and 104 mV at fast_hot, and the output common mode by up
       to 138 mV, because o1 was tied to the parked outputs, the input
       pair's tail collapsed before the folding sources came up, the drivers
       came on before the sinks, and the DAC's current flowed from the park
       before the output stage ran.
     - High
     - Plan change 3: the output stage starts as a whole once vcmfb is up,
       o1 is held on vref1 until then, the tail cascode's gate rises through
       an RC, and the park opens after the DAC leaves mute (design notes
       2.19).
     - function bench at every corner: project rows vref_shift (at most
       10 mV) and vcm_excursion (now at most 50 mV); both stand in
       signoff/pending with their attempts (67.2 and 95.6 mV at worst in the
       CI run of commit e900bdd)
   * - W2
     - The CMFB loop had 50.7 degrees at fast_hot and 50.5 degrees at the
       crossed corner ss_bcs_hot, from two slow mirror nodes (c1 and
       vcmfb); the plan budgets 60 degrees on every loop.
     - Medium
     - CMFB loads MP1 to MP3 at 3u/1u and the Miller capacitors at 48 um
       squares (design notes 2.20), within the CMFB's 20 uA.
     - loop bench at every corner: project row loop_budget (at least 60
       degrees), 71.65 deg at worst in the CI run of commit e900bdd; the
       crossed corners of corners/crossed.toml (design notes 2.11)
   * - W3
     - Vc first moved the wrong way by 7 to 10 LSB at unmute and 9 to 11 LSB
       at the code step from 63 to 10, which delays settling and made the
       transfer staircase need 120 ns steps.
     - Medium
     - The park opens 10 to 20 ns after the DAC leaves mute, so the unmute's
       step lands on parked outputs. The code step's excursion comes from
       the feedback network's zeros, not from the switches' charge (design
       notes 2.21), and is not repaired; no low-pass of the DAC's current
       meets both rows. The code step settled in 157 ns at slow_hot from a
       slow doublet of the Miller zero; Rz at 8.4 kohm in place of 6.3 kohm
       brought it to 126 ns at worst (design notes 2.28).
     - function bench: project rows kick (at most 1 LSB, in
       signoff/pending for the code step, 10.3 LSB at worst) and code_step
       (at most 150 ns, met with 126.6 ns at worst), CI run of commit
       e900bdd
   * - W4
     - cm_operating_points stood with five DC attempts.
     - Low
     - A sixth attempt by a slow transient ramp (0.1 mV/us) of each broken
       loop's forced input, from the closed loop's operating point (design
       notes 2.6): the CMFB loop crossed the identity exactly once each way at
       tt, slow_cold and fast_hot; the broken first-stage loop oscillated at
       about 5 MHz below its equilibrium, and no run completed its map.
     - ``make cm-ramp`` (outside CI; hand runs of ngspice on the netlists
       of commits e7ff620 and 59398c2, design notes 2.6); signoff/pending,
       cm_operating_points, for the first-stage loop

6 Review of plan change 3
=========================

Change 3 of doc/plan_changes.rst, as first written (with switches that
opened the Miller branches during the start-up), was reviewed against the
specification by a reviewer who had no part in it, by reading and hand
calculation only. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Closing the Miller branches at the start moves each capacitor's inner
       plate from vref1's power-down level to its working level and draws
       2 Cc times that step from vcm_ref; 0.1 V gives 0.58 pC.
     - High
     - The Miller branch switches were dropped; extracted runs with them
       were worse than without (design notes 2.19). The same charge still
       flows while o1 follows vref1 with the branches closed.
     - vref_shift, in signoff/pending
   * - Q2
     - The kick row includes the code step, which the change leaves at 9 to
       11 LSB.
     - High
     - No change to the row, which holds the channel to its step. The cause
       is recorded (design notes 2.21).
     - kick, in signoff/pending
   * - Q3
     - The park still supplies the output stage's imbalance and the CMFB's
       offset through the hold, and at power-down entry the DAC can outlast
       the output stage.
     - Medium
     - No change; the function bench's vcm_ref row includes the power-down
       entries of the run.
     - vref_shift at every corner
   * - Q4
     - The start watches vcmfb, which a short power-down might not reset, and
       a stage whose vcmfb never trips would never start.
     - Medium
     - vcmfb stays clamped to vss in power-down, and a weak device gated by
       vbn keeps enw low whenever the bias is up.
     - function bench (150 ns power-down) at every corner
   * - Q5
     - With enw held only by the device gated by vcmfb, the awake channel has
       a second operating point with the output stage off.
     - Medium
     - The weak device gated by vbn (design notes 2.22); the supply bench
       had landed on that point.
     - common-mode guard of every DC bench; supply bench of each cell
   * - Q6
     - The drivers' and the sinks' switches take their gates one inverter
       apart.
     - Low
     - No change; the skew is one small inverter's delay.
     - vref_shift
   * - Q7
     - While the DAC is unmuted and the outputs still parked, the first
       stage is driven out of its linear range and overshoots at release.
     - Medium
     - No change; the function checkpoints and the wake-up row hold the
       settling.
     - function and wakeup benches at every corner
   * - Q8
     - Holding o1 on vref1 opens the first-stage loop through the hold.
     - Low
     - Kept: a free o1 rang with the branches open, and with them closed its
       movement reaches the outputs.
     - vref_shift
   * - Q9
     - cm1o's power-down level is set by leakage, not by a threshold.
     - Low
     - cm1o is clamped to vdd in power-down again: unclamped, the folding
       sources leaked and the power-down current rose (design notes 2.23).
     - startup bench at every corner, pd bench
   * - Q10
     - A count below about 13 releases the outputs before the stage runs.
     - Low
     - No change: a count of at least 30 is an operating condition of the
       pin table (P1).
     - wakeup at count 30
   * - Q11
     - The model has no term for the park's release delay, and ready leads
       the release.
     - Low
     - No change to the model. With the park opened over 40 to 60 ns at the
       slow corners the model's wake-up error reached 14 to 23 %; the park
       now opens within 5 to 15 ns (design notes 2.24).
     - model_wakeup at every corner
   * - Q12
     - The output common-mode row changed its limit.
     - Low
     - It is a project row, tightened from 150 to 50 mV; no locked limit
       changed.
     - vcm_excursion
