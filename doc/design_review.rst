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
       power-down with the 100 MHz clock running, so i_pd_ua holds both.
     - pd (pd_current at fast_hot: ff, 3.6 V, vddd 1.32 V, 85 C), power (power)
