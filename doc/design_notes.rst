====================
VICDAC design notes
====================

Each entry is a design failure met while building the channel, with its cause
and the fix. Figures name the run that showed them.

1 Schematic entry
=================

1.1 Schematic text
------------------

The first drafts of every leaf schematic were laid out as xschem text by
scratch scripts, with each device pin tied to a net label. Since then the .sch
files are the sources and are edited directly.

1.2 DAC steering switches
-------------------------

Small uniform steering switches (2u/0.45u) sat near threshold in mute at 3.0 V
with a 1.96 V source, so the mute current split followed their threshold
mismatch: up to 1.5 LSB of differential current at slow_hot, and only 0.5 kohm
between ioutp and ioutn at tt. Long switches scaled by bit weight (bit 5 at
1.4u/5.6u) stay saturated: 0.33 LSB or less and 28 kohm or more (scratch
mismatch runs, 10 seeds a corner). The cost is up to 100 fF on ioutp at
fast_hot and bit nodes at 1.07 to 1.71 V, which limits vcasn to 1.3 to 1.6 V.

1.3 Level-shifter output edges
------------------------------

With a single output inverter, falling edges came through the weak PMOS of the
latch, so d and db were both high for about 1 ns and a code change turned both
switches of a bit off. Two buffer inverters a side make the falling edge fast
and the rising edge slow, so the outputs are never both high.

1.4 Power-down current of the DAC
---------------------------------

After pd the DAC draws about 150 nA from vdd while its bit nodes discharge
through the switches; this decays below 1 nA within 0.5 us. The pd bench
averages from 600 to 900 ns.

1.5 Sequencer timing and power-down current
-------------------------------------------

- With pd released on the first edge after the synchronised en, an en edge just
  missing a clock edge gave 30.17 ns from en to pd release. pd now comes from
  the second synchroniser flop: 10.6 to 15.6 ns in the co-simulation.
- With sg13g2_lgcp_1 alone, the gated clock's internal inverters kept toggling
  and the sequencer drew 1.90 uA at ff, 85 C and 1.32 V with the clock running.
  An sg13g2_and2_1 stops the clock ahead of the gate: 0.483 uA.
- d_cosim starts its outputs at 0, so at the operating point pd and mute are
  low whatever rst_n is; every bench holds rst_n low from 0 to 20 ns.
- A second analysis in one ngspice run reloads Icarus and hangs, so every deck
  with d_cosim runs exactly one transient.
- Yosys's write_spice orders cell pins alphabetically and drops the supplies,
  so scripts/gates_to_spice.tcl takes each cell's port order from the kit's
  SPICE netlist.

1.6 Op-amp, CMFB and bias
-------------------------

These were found in scratch runs of the three cells with an ideal DAC stand-in
and an RC or quad load, before the channel was assembled.

- Slow wake-up: driver gates clamped to vdd in power-down left 1 V too much on
  the 2.4 pF Miller capacitors, with only the 10 uA sinks to remove it; the
  output fell to 1.63 V and the rails took 290 ns. Series PMOS switches now cut
  the drivers, each driver gate is parked on its own output in power-down, and
  the release waits for vbn through an internal node (enb): 112 to 151 ns.
- Slow CMFB start: vcmfb took about 90 ns to reach 1 V. The sinks were halved
  and the CMFB diode and tail currents raised.
- Output common mode spread of -15 to +28 mV over corners, from channel-length
  modulation in L = 1 um sinks at 2 V against their diode at 0.9 V. L = 2 um for
  both: within +8 mV.
- vcasn at 2.08 V from one unit diode at 25 times unit density. Four units in
  parallel: 1.30 to 1.49 V.
- Folding cascode margin of 7 mV at fast_hot. Wider vcp diode and folding
  cascodes: 0.08 V or more at every corner.
- First-stage common mode 53 mV off once the sinks were cut, because the folding
  mirror ratio no longer matched. The mirror diode was widened from 3.5 to
  4.45 um.
- Output common-mode sigma of 8.8 mV in mismatch, from the replica, the
  first-stage detector and the CMFB pair. Larger devices there: 3.7 to 4.2 mV.
- Differential phase margin of 46.5 degrees at fast_hot with the quad after the
  drivers went to L = 2 um. Drivers back to 1 um, Rz from 5.2 to 6.3 kohm and Cc
  from 2.4 to 2.9 pF: 79 degrees or more.
- CMFB phase margin of 36 to 41 degrees, because mirroring the second half of
  the CMFB pair tripled the gain. That mirror was dropped.

1.7 Bias mirror mismatch
------------------------

The Iptat diode (200 units), the vbp and vcp mirrors (50 units each) and the
vcasn diode (4 units) were drawn as one device with m. The kit scales the
threshold and mobility draws of a device with 1/sqrt(m W L), but draws its
width offset (3 nm sigma) once for all m copies, so every copy kept the 0.6 %
width error of a single 0.5 um unit. The following table gives the current
sigma of the 200-unit diode at 0.9 V on gate and drain, tt, over 200 seeds
(scratch runs).

============================== ===============
Form                           Current sigma
============================== ===============
One unit, 0.5u/10u             1.89 %
200 units with m=200           0.62 %
One device, 200 fingers        0.14 %
200 separate instances         0.14 %
Ideal, 1.89 % / sqrt(200)      0.134 %
============================== ===============

Fingers draw the right statistics but are not the same small-signal device,
because the kit's card sets the bulk resistances from ng (rbulko and rwello are
0.002 ng/w) and its gate resistance terms (rgo, rshg) per device. The
200-finger diode showed 20 % more capacitance at 1 kHz and a resistive part
above 100 MHz that 200 separate units lack, and in the channel at tt the
integrated noise fell from 60.2 to 50.9 uV, the differential loop's
crossover moved from 20 to 7 MHz and the first-stage loop's return ratio at
1 Hz turned positive, with every node voltage within 10 uV of the m form. The
four devices are therefore separate instances, like the DAC units. Start-up
(156.36 ns) and noise (20.237 nV/rtHz, 60.18 uV) at tt are unchanged, and
the start-up and noise benches take 92 and 107 s at tt in place of 54 and
72 s.

1.8 Sequencer around a short en pulse
-------------------------------------

The sequencer bench around the model (``make sequencer``) failed 13 of 12480
checks on the sequencer as first written, for two causes.

- An en low pulse that one rising edge takes, but that ends before the next,
  released mute and raised ready again as soon as en returned, because settled
  was only cleared one edge after pd had been asserted. For one clock cycle pd
  was asserted under released mute and high ready, so the bias collapsed with
  the outputs free.
- After en fell, the same late clearing of settled needed one more gated edge
  after the edge that asserted pd, so a flop switched in power-down.

settled is now cleared through en_meta on the edge that asserts pd, and mute
and ready also take en_meta, so the outputs stay muted from the start of such a
pulse to the end of the new hold that follows pd's release. The clock stops on
the edge that asserts pd. The netlist grew from 53 to 54 cells (936 to 945
um2), and the bench then passed all 12474 checks.

The same bench showed that en rising while the clock is high starts the gated
clock with a partial high phase, on which en_meta takes en. pd is then
released on the first full edge instead of the second, and an en pulse that
lies within one high phase can be taken although no rising edge sees it. The
bench accepts either edge there. The comment in the RTL, which said that the
partial pulse was undone by the next full edges, was corrected.

2 Channel simulation
====================

2.1 No operating point with the bench quad
------------------------------------------

The first channel .op, with the quad load, failed in gmin stepping, in source
stepping and in the transient fallback, and every node ended as NaN (noise
bench at tt). Two causes were found by removing parts one at a time:

- The PTAT reference's behavioural source is not an independent source, so
  source stepping ramped every supply but left Iptat at full value. The source
  is now scaled by a 1 V independent source (Vunit), which does ramp.
- The npn13G2 model's self-heating node returns NaN while ngspice searches at
  zero current. The bench quad runs with selft=0.

With both, and with the global reltol left at its default of 1e-3 (1e-4 made
source stepping fail), the operating point converges through source stepping
in 16 to 30 s at tt. Plain Newton and gmin stepping still fail on this circuit,
and at slow_cold, slow_hot and fast_hot source stepping fails too, followed by
ngspice's default transient fallback (100 ns steps). With source stepping
first and then a 1 ns transient, the noise bench still found no operating
point at slow_cold and fast_hot, and the loop bench ran out of its 30 minutes at
slow_cold (CI run of commit 5d5ccbe). The noise, loop and offset benches now take
the operating point from a 2 us transient from 0 V with 1 ns steps alone, which
converged at slow_cold in the noise bench; the weight bench keeps source
stepping, which converged at every corner there. The transient
benches start from 0 V on every node (uic) and settle powered down for 500 ns
before en rises.

2.2 Transfer bench
------------------

A DC sweep over the code needs a full operating-point search at every code,
because each code step flips at least one level-shifter latch and the sweep's
continuation cannot follow the jump: 15 to 30 s a code, about 30 minutes a
corner and far more with ten mismatch samples a corner. The transfer bench
therefore steps the code in a transient and samples each code near the end of
its step. The specification asks for a DC sweep, and 2.10 compares the
staircase with DC operating points at tt. The step was 60 ns until 2.16 found
the residue of the channel's settling in it; it is now 120 ns. 2.18 records
the attempts to carry a single DC sweep across the latches.

2.3 Control blocks and bench measures
-------------------------------------

- ngspice's meas inside .control does not accept par() expressions; the decks
  compute a vector with let and measure that.
- In .control, < and > are read as redirection, so a comparison such as
  (vcm_low < 1.98) gave no vector. The decks use lt and gt.
- The first noise deck named the supply as the noise input; with no AC value
  ngspice aborted the noise analysis. A separate source with ac 1 now serves.
- The start-up measure first took each rail's value at the end of the run as
  final, so the CMFB and first-stage rails moved again at unmute and gave
  311 ns at tt. It now judges each rail only up to the fall of mute, from the
  last sample before it: 156 ns at tt.
- The loop sweep started at 1 kHz, where the loops' dominant poles had already
  turned the phase past -45 degrees and the sign check refused them; it now
  starts at 1 Hz.

2.4 First-stage common-mode loop
--------------------------------

The double-injection probe at the cm1o/cm1i break gave a negative return
ratio at low frequency (-1.6e4 at 1 Hz at tt) at tt, slow_cold and slow_hot in
the CI run of commit 1894aaf. The cause was a positive loop around the output
common mode: the summing nodes follow it through Rf, the input pair's tail node
follows them, the tail current rises through the tail source's output
resistance, the first-stage outputs fall and the drivers push the output
common mode up. With the first-stage loop broken its DC gain was 1.29 at tt,
taken as 1 - T0/T from that loop's return ratio T and the same ratio T0 with
the input common mode held from the bench (+4.7e3), in scratch runs of the
channel. A tail of L = 1 um and a cascode of 0.5 um gave too little output
resistance. L = 2 um and 1 um cut the gain to 0.34, and L = 4 um and 2 um to
0.08 at tt, 0.11 at slow_cold, 0.10 at slow_hot and 0.02 at fast_hot, all at
the same 60 uA; the last is built. The loop bench then judged all three loops
at tt (differential 96.9, CMFB 98.6, first stage 112.8 degrees on the
schematic).
In a scratch run of the old tail with the bias mirror units drawn as fingers
(1.7), the same operating point gave a positive return ratio at tt (113.9
degrees), so the impedance of the bias rails also took part in the old loop.

The margins that differed by 7 to 8 degrees between the source-stepping and
the transient operating points (commits 5d5ccbe and 1894aaf) came from the two
operating points of this positive loop.

2.5 Quad Vce at restart
-----------------------

When the op-amp restarted at the second wake-up of the function bench, the
outputs left vcm_ref as soon as pd released the parking switches, and the quad
reached 1.571 V collector-emitter at tt and 1.657 V at fast_hot (CI run of
commit 1894aaf). With the function bench's new sequence (two more enables and a
disable in the hold) the output common mode moved by 554 mV at tt. The outputs
now stay parked while mute is asserted too, so the loops start against parked
outputs: 90 mV and 1.15 V at tt, and 85 to 99 mV and 1.04 to 1.19 V over the
four corners on the schematic (signoff sim runs of the circuit committed as
a399dbf).

2.6 DC sweep of the broken common-mode loops
--------------------------------------------

A deck that breaks the CMFB loop or the first-stage loop with a behavioural
source, forces the loop's input from the operating point up to vdd and down to
0 V, and counts the crossings of the returned output with the forced input, was
tried at tt in scratch runs. No form of it ran through:

- ngspice's transient operating point of the first sweep point, with the
  forced input at the closed loop's own value, stopped with "timestep too
  small" at the quad's npn13G2.
- With a supply ramp (optran's supramp) the first point converged, but every
  later point of the sweep returned 0 V on every node.
- Source stepping failed, and fell back to the transient that fails.
- A nested sweep that starts from the closed loop (the select source as the
  outer sweep) stopped at its first point, the closed loop itself, with the
  same quad fault, although a plain operating point of the same circuit
  converges.

- A fifth form started from the Newton operating point of 2.13: the closed
  loop's node voltages as nodesets, the forced input at the closed loop's
  value, and sweeps up and down from there in 2 mV steps (scratch run at tt,
  extracted cells). The first point converged in both loops. In the CMFB
  loop one step up moved the returned output from 0.988 to 0.472 V and the
  next to 0.405 V, where it stayed up to a forced 1.010 V. The sweep then
  stopped at the quad's npn13G2 ("timestep too small"), and the first-stage
  loop's at its second point in the same way. ngspice ends the control
  section at the first aborted analysis, so the downward sweeps were not
  reached.

- A sixth form ramps the forced input slowly in a transient
  (``benches/cmramp.sp``, ``make cm-ramp``). The channel starts with its
  outputs parked by mute until 5 us, and the loop's input follows its returned
  output until 30 us, so the ramp starts from the closed loop's own operating
  point. The input is then held and integrated at 0.1 mV/us: 12 mV to the
  side on which the output common mode rises, 24 mV across the closed loop's
  value and 24 mV back. The ramp halts while the output common mode is within
  50 mV of 1.5 V (CMFB loop) or 1.9 V (first-stage loop), because below about
  1.5 V the quad's lower pair saturates and the transient stops at the quad.
  The runs were made by hand with ngspice on one thread from the netlists of
  ``signoff sim`` (extracted cells, deck of commit e7ff620, and of 59398c2
  for the first-stage run that starts upwards), and the crossings were
  counted with
  ``tclsh scripts/measure.tcl cmramp cmramp.dat forced returned vcm 30e-6``.

The CMFB loop ran through at tt, slow_cold and fast_hot, with the results in
the following table. Voltages are those of the forced input cmfbi, and the
range is given against the closed loop's value.

=========  ===========  ===========  ===========  =============  ==============  =============
Corner     Closed loop  Up crossing  Down         Forced range   Returned cmfbo  Output common
                                     crossing                                    mode
=========  ===========  ===========  ===========  =============  ==============  =============
tt         1.00152 V    1.00212 V    1.00096 V    -18.9/+5.1 mV  0.40-1.16 V     1.50-3.02 V
slow_cold  1.00330 V    1.00404 V    1.00258 V    -19.9/+4.1 mV  0.53-1.13 V     1.49-2.82 V
fast_hot   1.00360 V    1.00410 V    1.00316 V    -16.7/+7.3 mV  0.27-1.20 V     1.50-3.07 V
=========  ===========  ===========  ===========  =============  ==============  =============

Each sweep crosses the identity exactly once at every corner. The two
crossings lie 0.9 to 1.5 mV apart, and their midpoint is within 0.03 mV of
the closed loop's value. The split is the ramp's lag behind the output common
mode and not a hysteresis. At 1 mV/us (a scratch run at tt of an earlier form
of the deck) the up crossing lay 4.6 mV above the closed loop's value, against
0.6 mV at 0.1 mV/us. The returned output reached both of its rails within the
range. The quad, not the loop, limits the range above the closed loop's value,
where the outputs fall. The earlier form without the halt stopped 24 mV above
it, with the output common mode at 1.0 V and "timestep too small" at the
quad's npn13G2. The output-stage enable stayed below 25 uV throughout. At
slow_cold the channel had to start with its outputs parked. Started awake
from the transient operating point, its outputs fell to 1.3 V while the output
stage waited for its enable (enw at 1.37 V), and the run stopped at the quad
0.7 us later.

The first-stage loop did not run through at tt, so the other corners were not
run for it. Below the closed loop's value of 2.2403 V, cm1o reaches its upper
rail of 2.54 V within 4 mV, and the output common mode falls to 1.82 V with
vcmfb at the bottom of its range (0.57 V). There the channel with this loop
broken oscillates at about 5 MHz (cm1o from 2.39 to 2.59 V, output common mode
from 1.66 to 1.94 V, enw within 35 mV of 0 V) with the forced input held
constant. At 0.1 mV/us it set in 1.5 mV below the closed loop's value, and
again with the ramp halted 0.9 mV below it, and each run stopped about 2 us
later with "timestep too small" at the quad's npn13G2. At 1 mV/us one run
stopped in the same way on its way back up, 0.4 mV above the closed loop's
value, and another passed down to 126 mV below it, where the output common
mode had fallen to 0.76 V and the quad stopped the run. The broken system is
therefore not stable there, and the ramp cannot trace the static map below
the equilibrium. A run that starts upwards took the forced input 12.0 mV
above the closed loop's value, where cm1o sat on its lower rail of 2.03 V
with the output common mode at 3.15 V, and then down. Above the equilibrium
the returned output stayed on that rail, with no crossing. The down sweep
crossed the identity once, 2.7 mV below the closed loop's value, late by the
outputs' slow return from near vdd. The ramp then halted 2.8 mV below it, and
the run ended in the same oscillation at 308 us, so no up sweep through the
equilibrium was completed.

The ramp thus shows one operating point of the CMFB loop at tt, slow_cold and
fast_hot. The slow_hot corner was not run. For the first-stage loop the ramp, like the
DC forms before it, gives no complete map. The item stands open in
signoff/pending, and for that loop the loop bench's positive return ratios at
DC are what covers the fault today.

2.7 CMFB current
----------------

The CMFB drew 36.2 uA against the plan's 20 uA: a 28 uA tail and a 7 uA
mirror branch. The tail is now 13 uA and the mirror device MP3 equals MP1, so
the branch carries the full 6.4 uA of one side and the loop gain stays the
same. 18.3 uA at tt, extracted (CI run of commit 33e1832).

2.8 Mid-code offset
-------------------

The offset stretch row read 1.17 mV (CI run of commit 1894aaf). From the
kit's mismatch model (7 mV um for the hv NMOS threshold, 4.5 mV um for the
PMOS) the input pair of 144 um2 each gave about 0.82 mV of the total. Folding
sources of 76 um2 in place of 19 um2 gave 1.11 mV (30 samples at tt,
extracted, signoff sim run of commit 139c1ca). An input pair of 576 um2 each (192 um / 3 um at the same 30 uA a
side, still in weak inversion) gave 0.66 mV (30 samples at tt, schematic, signoff sim run of commit
c9f9f3c) and
0.93 mV with the cells extracted, whose fingers each draw their own mismatch
(CI run of commit 33e1832). Its larger gate capacitance put a pole at the
summing nodes that took the differential margin to 58.9 degrees at tt, so Cf
was doubled to 1.2 pF to bring the Rf Cf zero ahead of it.

2.9 Floating nets in the extracted op-amp and CMFB
--------------------------------------------------

The extracted netlists of vicdac_tia and vicdac_cmfb hold one floating net for
every rppd (22 and 10), which sign-off ties to ground through 1e15 ohm. Each
is the body of its resistor. Magic 8.3.629 extracts the salicide-blocked poly
between the two heads as the device's own body node and writes its
capacitance to the substrate, to both heads and to the neighbouring bodies
(3 aF to 4.6 fF), while the rppd instance names only the heads and the
substrate. The kit's own rppd cell in sg13g2_pr.gds gives the same node when
Magic extracts it alone, and neither the generator nor the EXTBlock step adds
a shape. Joining the body to a head would short the resistor, so the layout is
unchanged. With these nets the channel's .ac gives small-signal gains that
disagree with its DC sensitivity: the CMFB loop's gain read 0.88 at 1 Hz and
down to 1 uHz, against about 25 on the schematic, and the differential
crossover 2.9 MHz against 21.5 MHz (scratch runs at tt), while a 1 mV DC step
moved the output common mode equally in both. Taking the floating nets out of
the netlist by hand restored the figures, and so did a shunt of 10 Gohm from
every node to ground (ngspice's rshunt), while 1 Tohm did not. Every bench now
runs with rshunt = 1e10 in the [spice] options of signoff/vicdac.toml, which
loads no node of the channel by more than 0.1 %.

2.10 DC transfer at the typical corner
--------------------------------------

``make transfer-dc`` finds a separate operating point at each of the 64 codes
with the kit's typical models and no mismatch, on one ngspice thread
(benches/transfer_dc.sp), and ``measure.tcl codes`` computes the endpoint INL
and the full-scale error from the 64 values of Vc. Source stepping converged
at every code, with no transient fallback. On commit f14c76b the run took
961 s of wall time, 15 s a code. The staircase was run at tt on the same
commit with ``signoff sim signoff/vicdac.toml transfer --corner tt``. The
following table compares the two nominal runs.

==================== ============== ============ ============
Figure               DC, 64 codes   Staircase    Difference
==================== ============== ============ ============
INL                  0.0004 LSB     0.0284 LSB   0.028 LSB
Full-scale error     0.674 %        0.700 %      0.026 %
Vc at code 0         -75.645 mV     -75.642 mV   0.001 LSB
Vc at code 63        75.644 mV      75.606 mV    0.016 LSB
==================== ============== ============ ============

Code by code, the staircase lies within 0.020 LSB of the DC values (largest at
code 31), a residue of settling that makes up its INL. The difference of
0.028 LSB is below 0.05 LSB, so the staircase is a valid stand-in for the DC
sweep at tt. The DC run was not repeated at the other corners or with
mismatch.

The run was repeated on commit 84b89df, after the op-amp's input pair, tail
and Cf had changed, in 1813 s on one thread beside a CI run. Source stepping
converged at 63 codes. At code 60 it failed, ngspice's transient fallback
stopped with "timestep too small", and the target failed on the error in the
log. Over the other 63 codes, computed from transfer_dc.dat outside the
target, the endpoint INL is 0.0003 LSB and the full-scale error 0.67 %, the
same as on f14c76b. The failure is taken as a search that did not converge
rather than a fault of the circuit, because codes 59 and 61 converged and
the staircase passes through code 60 on its way; it was not run again.

2.11 Crossed corners
--------------------

The four locked corners leave out crossings that the specification's ranges
allow (3.0 to 3.6 V, -40 to 85 C, vddd 1.08 to 1.32 V, vccq 2.4 to 2.6 V, MOS
tt, ss, ff, sf and fs, passives and HBT typical, bcs or wcs). The shortest
bench of each block was run once at six such crossings: startup for
vicdac_bias, loop for vicdac_tia and vicdac_cmfb, transfer for vicdac_dac, and
wakeup for vicdac_ls, vicdac_mute and the sequencer. The configuration
corners/crossed.toml holds the same cells, layouts, spice options, decks, post
commands and limits as signoff/vicdac.toml, with these corners alone and no
mismatch samples. It lies outside signoff/, so CI does not run it. The op-amp
and the CMFB are simulated extracted (capacitance only), the other cells from
their schematics.

The crossed corners are listed in the following table.

===========  ===  ======  ======  =====  =====  ================
Corner       MOS  vdd     Temp    vddd   vccq   Passives and HBT
===========  ===  ======  ======  =====  =====  ================
ss_cold_3v6  ss   3.6 V   -40 C   1.32   2.6    wcs
ff_hot_3v0   ff   3.0 V   85 C    1.08   2.4    bcs
ss_bcs_hot   ss   3.0 V   85 C    1.08   2.4    bcs
ff_wcs_cold  ff   3.6 V   -40 C   1.32   2.6    wcs
sf_cold      sf   3.0 V   -40 C   1.08   2.4    typical
fs_cold      fs   3.0 V   -40 C   1.08   2.4    typical
===========  ===  ======  ======  =====  =====  ================

The run was made on commit b5763ac with the following command, which calls
signoff run corners/crossed.toml -j 2. It took 1647 s on two cores and ended
in SIGNOFF FAIL.

::

    make crossed

Its figures are listed in the following table, with the limits of the locked
rows. None marks a run that gave no figure.

===========  =========  ======  =======  ============  =========
Corner       t_bias_ns  pm_deg  inl_lsb  fs_error_pct  t_wake_ns
===========  =========  ======  =======  ============  =========
Limit        300 max    50 min  0.5 max  2 max         1000 max
ss_cold_3v6  251.6      70.3    none     none          399.0
ff_hot_3v0   170.1      52.2    0.237    0.10          406.6
ss_bcs_hot   178.3      47.9    0.394    0.05          437.6
ff_wcs_cold  251.8      63.8    none     none          395.6
sf_cold      218.0      57.7    0.171    1.01          388.8
fs_cold      216.8      60.8    0.227    0.89          413.8
===========  =========  ======  =======  ============  =========

Bias start-up and wake-up are met at every crossing. The phase margin is
missed at one crossing, and INL and full-scale error have no figure at two:

- At ss_bcs_hot the differential loop gives 47.9 degrees at 12.8 MHz (CMFB
  54.3, first stage 71.8 degrees). The lowest margins come with bcs passives
  and HBT at 85 C, and ff_hot_3v0 gives 52.2 degrees, also in the differential
  loop. For comparison, the loop bench alone on the same commit gave 59.0
  degrees (CMFB) at slow_hot and 51.8 degrees (differential) at fast_hot, both
  met.
- The transfer bench gave no figure at ss_cold_3v6 and ff_wcs_cold. Its own
  common-mode check refused both runs, with the output common mode up to
  2.081 and 2.139 V at 402 ns against 2.0 +- 0.02 V from 400 ns. A scratch
  rerun of the same decks showed why. After the power-up from 0 V the output
  common mode peaks at 2.885 and 2.989 V near 160 ns and comes back within
  20 mV only at 422 and 438 ns, after the check opens. Code 0, sampled at
  456 ns, is still 0.5 and 0.9 LSB off, so the staircase of that rerun reads
  0.62 and 1.00 LSB INL and 2.05 and 2.57 % full-scale error. Over codes 1 to
  63 alone the INL is 0.20 LSB at both. None of these rerun figures is a
  sign-off figure.

The loop figures are split by loop in the following table, in degrees.

===========  ============  ====  ===========
Corner       Differential  CMFB  First stage
===========  ============  ====  ===========
ss_cold_3v6  70.3          75.8  85.4
ff_hot_3v0   52.2          55.2  70.0
ss_bcs_hot   47.9          54.3  71.8
ff_wcs_cold  64.5          63.8  82.5
sf_cold      57.7          63.5  78.8
fs_cold      60.8          66.9  79.0
===========  ============  ====  ===========

Every loop run takes its operating point from the 2 us transient described in
2.1, so sign-off notes that it converged only by ngspice's transient fallback.

Both misses were mended. Cf was doubled to 1.2 pF, so that its zero leads the
pole of the larger input pair at the summing nodes, and the staircase now
starts at 600 ns, after the power-up of the cold 3.6 V corners has settled.
The configuration was run again, whole, on commit e1a1496 with
signoff run corners/crossed.toml on eight cores (1312 s for the benches). It
ended in SIGNOFF PASS, with the figures of the following table.

===========  =========  =============  =======  ============  =========
Corner       t_bias_ns  pm_deg (loop)  inl_lsb  fs_error_pct  t_wake_ns
===========  =========  =============  =======  ============  =========
ss_cold_3v6  251.7      68.0 (CMFB)    0.207    1.33          411.3
ff_hot_3v0   170.1      64.6 (CMFB)    0.167    0.12          411.6
ss_bcs_hot   178.2      56.0 (diff.)   0.253    0.13          421.0
ff_wcs_cold  251.8      80.7 (diff.)   0.183    1.22          408.8
sf_cold      218.0      68.3 (diff.)   0.087    1.13          400.4
fs_cold      216.8      68.1 (diff.)   0.110    1.03          399.5
===========  =========  =============  =======  ============  =========

The loop figures rest on the extracted cells' small-signal result, which is
an open question (2.12): at ff_wcs_cold the CMFB loop read 100.7 degrees at
5.9 MHz, a pattern that 2.12 found wrong at other corners.

With the Newton operating point of 2.13, the loop bench was run again at the
six crossings on commit 94cd236, one ``signoff sim corners/crossed.toml loop
--corner NAME`` run each. The margins (differential, CMFB, first stage) are
listed in the following table. ss_bcs_hot misses the specification's
50 degrees in the differential loop, so the crossed-corner check fails there
again; it stood in signoff/pending (crossed_phase_margin) until the runs of
2.16 met it. The other benches of the crossed configuration were not run
again on that commit.

===========  ==========================  =======================
Corner       Margins (deg)               Crossovers (MHz)
===========  ==========================  =======================
ss_cold_3v6  64.8, 59.7, 83.8            11.8, 10.5, 6.0
ff_hot_3v0   53.7, 51.1, 69.1            15.4, 11.5, 7.6
ss_bcs_hot   48.7, 50.8, 71.1            14.1, 11.6, 7.3
ff_wcs_cold  68.9, 60.2, 82.1            13.1, 10.4, 6.2
sf_cold      61.2, 60.6, 78.4            13.5, 10.3, 6.2
fs_cold      58.3, 58.2, 77.8            13.2, 10.7, 6.5
===========  ==========================  =======================

The lowest margins come with bcs passives, whose MIM capacitors are the
smallest, at 85 C (ff_hot_3v0 and ss_bcs_hot), as in the first crossed run.
The schematic netlists at ss_bcs_hot give 57.3, 56.3 and 78.7 degrees, so
the drawn cells' parasitics take about 9 degrees from the differential loop
there. With Cf raised from 28 um to 34 um squares (1.2 to about 1.8 pF) the
schematic gives 70.1, 67.7 and 80.0 degrees (scratch runs with
``signoff sim corners/crossed.toml loop --corner ss_bcs_hot --schematic``).
Cf was raised to 34 um squares on commit a531ecf; the runs that followed
are in 2.16.

2.12 Small-signal results of the extracted channel
--------------------------------------------------

In the first full run with the drawn cells extracted (signoff run on commit
3d326ec, all four corners), the loop bench at slow_cold gave a CMFB loop
gain of 0.38 from 1 Hz to 1 MHz and a differential crossover of 1.1 MHz,
against about 10 and 9 MHz on the schematic. A 1 mV DC step in the CMFB loop
moved the output common mode by 0.48 mV on both netlists, as a loop gain of
about 10 demands, so the .ac result disagreed with the DC sensitivity of the
same circuit. KLU gave the same numbers as SPARSE, and ngspice's pivot options
changed nothing. The operating points of the failing and a passing run
differed only in the floating rppd bodies of 2.9, which no device touches, yet
the .ac result changed with the time step of the transient that finds the
operating point: with 0.5 ns steps slow_cold gave 71.1, 69.4 and 85.1 degrees
(differential, CMFB, first stage) and with 1 ns the CMFB loop could not be
read. Taking every parasitic capacitor out of the extracted cells, or only
those on any one group of nets, also restored the schematic's figures. The
cause is not found. The DC benches now take their operating point from
0.5 ns steps, with which every corner gives all three loops. The extracted
loop and noise figures are checked against the schematic's in the README, and
the question stayed open in signoff/pending (extracted_ac) until 2.13 found
its cause.

2.13 Operating point of the small-signal benches
------------------------------------------------

The cause of 2.12 is ngspice's transient operating point, and it holds for
the schematic too. Scratch runs of the loop bench at slow_hot (the netlists of
the runs in the README's comparison, by hand on one thread) gave the
following results. Every node voltage of the extracted channel, device
internal nodes included, agreed within 1 nV between operating points found
with 0.5 ns and 1 ns steps, every named node of the op-amp and the CMFB
agreed within 0.1 mV between the extracted and the schematic netlists, and
the drain current, gm and gds of seven op-amp devices
agreed within 0.1 %. Yet the differential loop's voltage ratio at 1 mHz read
2.9e3, 3.9e3 and 1.6e4 on the extracted channel with 0.25, 0.5 and 1 ns
steps, and 2.8e3 and 1.1e4 on the schematic with 0.25 and 0.5 ns, and it was
flat from 1 mHz to 1 kHz. Taking out the extracted capacitors of either cell,
or those on any one group of the op-amp's nets, moved it anywhere from 4.0e3
to 1.6e4. A capacitor cannot change a gain at 1 mHz, so the small-signal
matrix was not the one of the operating point: ngspice's transient operating
point keeps the matrix of the transient's last step for the analysis that
follows, without a Newton iteration at DC.

The loop and noise benches are now run by ``scripts/small_signal.tcl`` as
command benches. A first run takes the transient operating point and writes
every node voltage (wrnodev), and a second run sets them as nodesets and
starts with a plain Newton iteration, which converges in a few steps. The
second run fails if ngspice falls back to a transient. From both step sizes
the extracted channel then gave 4.99e4 at 1 mHz and 16.5 at 1 MHz, against
4.96e4 and 16.7 on the schematic. The loop bench by hand on the extracted
netlists of the same runs gave phase margins (differential, CMFB, first
stage) of 61.0, 55.6 and 76.9 degrees at tt, 64.4, 60.7 and 84.2 at
slow_cold, 64.3, 54.2 and 82.4 at slow_hot, and 55.1, 51.0 and 68.7 at
fast_hot. The CMFB loop at fast_hot is therefore one degree above the
specification's 50 degrees, where the transient operating point had shown
56.0. The DC benches (offset, weight, supply) read only operating-point
voltages and currents, which the transient gives right, and stay single
runs.

2.14 Settling of the model
--------------------------

The first model bench gave the model's second-order settling the damping and
natural frequency of a two-pole loop gain with the measured crossover and phase
margin of the differential loop (second pole at wc tan PM). Its wake-up came
out 7.2 % early at tt, 15.2 % early at slow_cold and 11.4 % early at fast_hot,
against the specification's limit of 10 % (scratch runs of the model bench).
The measured loop gain is not a two-pole one. It falls as an integrator up to
about 1 MHz (the magnitude of T times f is 13.3 MHz at tt), then faster
towards the crossover, and flatter again above it, where the Rf Cf zero lies. T / (1 + T) therefore peaks
by 2.5 % near 5 MHz at tt and by 8.7 % near 10 MHz at fast_hot, and its step
overshoots by 5.9 % and 10.6 % against 2.3 % and 8.5 % for the two-pole fit.
The slow return from that overshoot is what sets the settling into 0.8 mV.

A command ``measure.tcl loopstep`` then formed the step of T / (1 + T) from the
measured loop gain, and the model took the damping and natural frequency of the
second-order system with the same overshoot and peak time. The crossover and
the margin are still printed. The wake-up error is then 1.6 to 4.5 % over the
four corners, with the model early at each (scratch runs of the model bench). Two effects
remain outside the model. At unmute and at every code step the DAC's switching
first kicks Vc the wrong way (-18 mV at unmute and +22 mV at the step from code
63 to 0, at tt), which delays the transistors by about 10 ns, and in mute Vc
sits at the op-amp's offset (-4.6 mV at tt) until pd parks the outputs, where
the model holds 0 V.

A shorter route to the operating point of the loop deck was tried. Writing the
node voltages after one transient operating point (wrnodev) and reading them
back as .nodeset lines ran both .ac analyses in 8 s in place of 3 minutes, and
moved the differential loop at tt from 68.5 degrees at 10.1 MHz to 61.0 degrees
at 14.0 MHz. 2.13 shows that the seeded Newton iteration gives the right
result, so the model bench now takes its loop's operating point that way.

With the right loop gain the closed loop is faster, and the model's wake-up
came out 8.2 % early at tt, 9.0 % at slow_cold, 9.4 % at slow_hot and 7.3 % at
fast_hot (scratch runs of the model bench), so close to the limit that the
fit itself had to be questioned. The DAC's current does not see T / (1 + T)
alone: it enters at the summing nodes, where Rf and Cf add their own pole to
the transfer to Vc (about 24 MHz at tt). The loop deck now also drives a
differential AC current into the summing nodes and records Vc, and
``measure.tcl signalstep`` forms the step of that transfer, normalised to its
DC value, and fits the same second order to it. The wake-up error is then
3.3 % at tt, 3.6 % at slow_cold, 3.6 % at slow_hot and 2.5 % at fast_hot
(scratch runs, the model still early at each). No bench called loopstep after
that, and the command was removed with its tests; signalstep keeps the step
integral and the fit.

2.15 Weight against the quad's current
--------------------------------------

The first sweep of the quad's tail current for the datasheet set the
temperature with ``option temp`` and ran ``dc i.xquad.itail`` at -40, 27 and
85 C, each from a fresh operating point. At 85 C the operating point failed
(source stepping, then the transient fallback with "timestep too small"),
although the bench's own sweep from 27 to 85 C in 1 C steps converges. The
tail current is now the outer variable of a nested sweep whose inner
variable walks 27, 56 and 85 C (and 27, -6.5 and -40 C), so each point starts
from its neighbour's solution. Both sweeps ran through at tt in 174 s
(scratch run by hand) and at every corner in CI.

2.16 Feedback capacitor and the staircase's step
------------------------------------------------

The differential loop's margin at ss_bcs_hot had been run three times (2.11):
47.9 degrees on b5763ac, 56.0 degrees with Cf doubled on e1a1496 but with the
transient operating point that 2.13 found wrong, and 48.7 degrees with the
Newton operating point on 94cd236, extracted. Cf was raised from 28 um to
34 um squares (1.18 to 1.74 pF), which moves the Rf Cf zero from about 22 to
15 MHz, on commit a531ecf. The loop bench then gave the following margins
with the op-amp and the CMFB extracted (one ``signoff sim ... loop --corner
NAME`` run each, in degrees; differential, CMFB, first stage). For fast_hot
with the old Cf only the CMFB loop's margin, the row's worst, is kept from the
CI run of 94cd236.

==========================  ==================  ==================
Corner                      Cf 1.18 pF          Cf 1.74 pF
==========================  ==================  ==================
ss_bcs_hot (crossed)        48.7, 50.8, 71.1    53.0, 50.5, 71.0
ff_hot_3v0 (crossed)        53.7, 51.1, 69.1    58.5, 50.9, 69.1
fast_hot (locked)           none, 51.0, none    59.8, 50.7, 68.7
==========================  ==================  ==================

The larger Cf loads the outputs, so the CMFB loop loses a few tenths of a
degree, and it is now the closest loop at these corners. The CMFB sense
capacitors were tried at 28 um squares in place of 20 um (scratch runs on
a531ecf): the CMFB loop gained 1.5 degrees, but the differential loop lost 5.5
degrees at ss_bcs_hot (47.4 degrees), because each output then sees the
larger sense capacitor to the common-mode node. The sense capacitors stay at
20 um.

The whole crossed configuration, run on a531ecf with ``signoff run
corners/crossed.toml -j 8`` (493 s for the benches), ended in SIGNOFF PASS,
but its staircase INL rose at the cold 3.6 V crossings, to 0.380 LSB at
ss_cold_3v6 and 0.399 LSB at ff_wcs_cold (0.207 and 0.183 LSB with the old
Cf), while the DC transfer at tt lies within 0.0003 LSB of a straight line
(2.10). The error followed the code's bits: about -0.1 LSB at every odd code
and +0.35 to +0.40 LSB at codes 8, 24, 40 and 56. A scratch run of the first
16 codes at fast_hot with the summing nodes, the switch gates and the bit
nodes saved showed why. At a carry (code 7 to 8) the switches' channel charge
drives the summing nodes 7 mV apart within 2 ns, Vc kicks by -1.8 LSB and
then rings to +2.6 LSB at 20 ns, and the ringing decays with about 20 ns,
close to 1 / (zeta wn) of the model bench's second order (zeta 0.56, 15 MHz
at fast_hot). Sampled 56 ns into each 60 ns step, a code still carried 0.1
to 0.4 LSB of that ringing; the bit nodes themselves settle within 8 ns. A
larger Cf lowers wn, so it raised the residue at the slow corners and lowered
it at fast_hot (nominal staircase INL 0.267 against 0.166 LSB at slow_cold,
0.155 against 0.312 LSB at fast_hot, Cf 1.74 against 1.18 pF).

The staircase therefore steps every 120 ns and samples 112.5 ns into each
step. The scratch run at fast_hot gave 0.0057 LSB, and each sample lay within
0.001 LSB of one at 119 ns; a maximum time step of 5 ns in place of 2 ns
moved the samples by up to 0.0035 LSB and was not taken. With the bench
changed (commit 6a5bbac), ``signoff sim signoff/vicdac.toml transfer
--samples 0`` gave a nominal INL of 0.0115 LSB at tt and 0.0247 LSB at
slow_cold, and a full-scale error of 0.72 % at tt. The transfer bench's
transient is now 8.3 us in place of 4.46 us, and the CI run of eb2fd96 took
3307 s in place of 3148 s. In that run the worst INL over 40 mismatch samples
is 0.207 LSB (slow_cold) against 0.402 LSB (fast_hot) in the run of 94cd236,
and the wake-up time 432 ns against 419 ns at slow_hot, from the larger Cf.

The crossed configuration was run again, whole, on 6a5bbac (``signoff run
corners/crossed.toml -j 8``, 517 s for the benches) and ended in SIGNOFF PASS
with the figures of the following table. The phase margin is the worst of
the three loops; it is the CMFB loop at every crossing.

===========  =========  ======  =======  ============  =========
Corner       t_bias_ns  pm_deg  inl_lsb  fs_error_pct  t_wake_ns
===========  =========  ======  =======  ============  =========
Limit        300 max    50 min  0.5 max  2 max         1000 max
ss_cold_3v6  251.7      59.2    0.046    1.32          420.4
ff_hot_3v0   170.0      50.9    0.003    0.30          395.3
ss_bcs_hot   178.1      50.5    0.009    0.41          422.1
ff_wcs_cold  251.8      59.8    0.044    1.19          417.7
sf_cold      218.0      60.4    0.012    1.26          409.5
fs_cold      216.7      57.9    0.013    1.20          408.4
===========  =========  ======  =======  ============  =========

2.17 Sequencer path in the model bench
--------------------------------------

A whole run of .ci/run in a clone under a folder made by mktemp
(/tmp/tmp.YOjBRVguQx, commit 4f5d597) failed at the model bench at all four
corners: the channel never powered down, because ngspice had lowercased the
path of the sequencer's Icarus model that the bench wrote into the d_cosim
model line, and d_cosim could not open it ("Unable to open input file" in
channel.log). The deck benches did not fail, because sign-off writes that
path as a link with a lowercase name in each run folder. Every earlier run
had lowercase paths. The model bench now makes the same kind of link,
seq.vvp in its run folder, and names it in the deck.

2.18 Continued DC sweep of the code
-----------------------------------

The transfer and offset benches were to become one .dc analysis each, in
which a source swept in codes drives the code pins through B sources and
every point starts Newton's method from the solution of the point before,
so that one transient operating point serves the whole sweep. No form of it
ran through all 64 codes, and both benches are unchanged. The runs below were
made by hand on one thread at tt, with the extracted op-amp and CMFB, from
the netlists and the header that ``signoff sim signoff/vicdac.toml transfer
--corner tt --samples 0`` wrote on commit 79c43c9.

The first point failed inside the .dc itself. ngspice tries Newton's method
at the first point of a sweep before it falls back to a transient, and the
transient then starts from Newton's last, diverged iterate instead of 0 V.
With ``optran 0 0 0 0.5n 2u 0`` it stopped with "timestep too small" at the
quad's npn13G2 (the signoff sim run above, with the deck changed). A plain
``op`` before the .dc does not help, because each analysis restarts from the
devices' junction defaults: the .dc failed at its first point after an
``op`` had converged. With the node voltages of a transient operating point
as nodesets, as ``scripts/small_signal.tcl`` sets them, the first points
converged in a few Newton steps each (17 iterations for three points).

The level-shifter latch is bistable over part of its input range, so a
driven input does not give it a single DC state. With code0 driven up from
0 V in steps of 2.3 mV, d0 stayed at 0 V and db0 at 3.3 V up to 0.7195 V on
the pin, and one step later no Newton solution was found. Steps of 19 mV
with 2000 iterations a point, or with node damping, stopped at the same
place. The low state ends there at a fold, and the high state lies 3.3 V
away.

The fold was removed by a second path through each step: the channel's
vddd pin is lifted to vdd first, so each input inverter keeps its output
high, the rising bits' inputs then turn on both pull-downs of their latches
and the falling bits' inputs go to 0 V, and the rising latches are released
last, by taking their inputs or vddd back. Every state on that path is a
single DC solution, but the release is steep. At bit 1 the latch node rose
from 0.07 to 2.2 V within 19 mV of input. At bit 3 the output buffer rose
from 0.38 to 2.62 V and the switch driver gaten3 fell from 3.3 V to 2 mV
within 23 uV of input, which a sweep in steps of 1/65536 code crossed when
it started from its own transient operating point just before. KLU in place
of SPARSE stopped after the same iterations. The sweeps listed in the
following table each stopped where Newton's method found no solution from
the previous point.

=================================================  =============  ======================
Path through each step                             Points a code  Stopped at the step
=================================================  =============  ======================
Changing bits ramped together                      8 to 512       0 to 1, at the fold
vddd lifted, rising bits held at vddd, vddd back   8, 16, 64      2 to 3, 5 to 6, 2 to 3
vddd lifted, rising bits taken up to vdd           16, 64         1 to 2, within 0 to 4
Same, 25 of 32 points from 0.40 to 0.52 vdd        32             7 to 8
Same, release in one step                          8              7 to 8
Same, every stage in one step                      4, 8           5 to 6, 5 to 6
=================================================  =============  ======================

The same path ran from code 0 to 4 with 128 and 256 points a code. Started
at code 7 from its own transient operating point, the path with the 25
points stopped at the release of bit 3 with 1024 points a code too. A .dc
has one fixed step, so the steps that Newton's method crossed at one code
failed at another, and a sweep fine enough for every release would take
longer than the staircase. Letting
ngspice fall back to a transient at the failed points (20 ns in 0.1 ns
steps) did not help either: the transient started from the diverged
iterate, hit a singular matrix at the quad and had not finished after
300 s.

One result from these runs bears on the existing benches. The transient
operating point at code 0, with nominal devices, gave the following Vc and
CPU times with 2 ns steps over 1 us and with the benches' 0.5 ns steps over
2 us. The headers of slow_cold and fast_hot were written by hand from the tt
header, with the locked corners' models, supplies and temperatures.

==========  ====================  ====================  ==========
Corner      2 ns, 1 us            0.5 ns, 2 us          Vc apart
==========  ====================  ====================  ==========
tt          -75.610102 mV, 20 s   -75.610101 mV, 111 s  2 nV
slow_cold   -58.345852 mV, 23 s   -58.345850 mV, 119 s  2 nV
fast_hot    -90.619805 mV, 21 s   -90.619804 mV, 118 s  1 nV
==========  ====================  ====================  ==========

The offset bench could take the shorter transient at these three corners;
slow_hot and the mismatch samples were not run. Continuing the sweep through
every release would need a solver with adaptive steps along the path, which
ngspice's .dc does not have.

The small-signal benches now take their seed from 2 ns steps over 2 us,
because after the start-up repair of 2.19 a seed of 1 us at slow_cold and
slow_hot still held the output stage off, and the Newton iteration from it
diverged (2.22). The supply bench of the level shifter, whose operating
point has no Newton iteration after it, stopped with "timestep too small" in
a transient of 2 ns steps over 1 us on the repaired channel (.ci/run in a
fresh clone of commit 0659578), so the offset and supply benches keep 0.5 ns
steps over 2 us.

2.19 Wake-up charge into vcm_ref
--------------------------------

Every wake-up moved the bench's vcm_ref (2.0 V through 1 kohm, 10 pF) by 79 mV
at tt and 104 mV at fast_hot, and the output common mode by 113 and 138 mV
(``signoff sim signoff/vicdac.toml function`` on commit 79c43c9, op-amp and
CMFB extracted). A scratch deck of the core alone (pd released at 300 ns, mute
at 700 ns, code 63 then 10 at 1.2 us, inner nodes saved) reproduced the
figures in 1.6 us of simulated time and was used for every run below, by hand
on netlists edited between runs. With the schematic netlists it gave 95 mV at
tt and 128 mV at fast_hot. The inner nodes showed these causes, in order of
time after pd release:

- o1a and o1b were tied to the parked outputs until the drivers were released,
  and the folding sinks, which come up with vbn, pulled them and the outputs
  down before the folding sources were on (about -50 mV on vcm_ref).
- The input pair's tail pulled its common source and the folding nodes down
  before the folding sources were on, the 576 um2 pair entered triode, and its
  gate capacitance dragged the summing nodes by up to 0.2 V, and through Rf and
  Cf the parked outputs.
- The drivers came on with vbn through a slow ramp of enb, some 50 ns before
  vcmfb brought the sinks up, and pushed 50 to 75 uA into the park (+73 to
  +93 mV).
- The DAC's current (12.6 uA at 27 C) flowed from the parked outputs through
  Rf from the moment vcasn rose until the output stage ran.
- o1's movement reached the parked outputs through the Miller capacitors.

The runs, each a change on top of the one before, gave the following shifts of
vcm_ref (mV; schematic netlists unless marked).

=============================================================  ======  ========  =========
Change                                                         tt      fast_hot  slow_cold
=============================================================  ======  ========  =========
none                                                           95      128
enable from vcmfb, sink switches, drivers and sinks together   87
and o1 released at pd release                                  80
and o1 held on vref1 until the enable, sharp enable            66      93
and Miller branches opened until the enable (NMOS switch)      57      66
and a weaker enable device (later enable)                      48      54
and an rppd of 100 kohm on the tail cascode's gate             26      34
and no clamp of cm1o in power-down                             21      31
and the park released 15 ns after the DAC's unmute             21      31        oscillates
and vcasn held until the enable                                19      15
and a PMOS Miller switch                                       21      18        11
and slow opening of the park and mute switches                 21      21        11
same, every cell extracted, enable device 0.5u/2u              50      68        30
Miller branches closed throughout, every cell extracted        44      63        27
=============================================================  ======  ========  =========

- The NMOS switch in series with Rz had 1 V of gate drive at 3.0 V and -40 C,
  so its resistance moved the nulling zero and the differential loop
  oscillated after unmute at slow_cold. A PMOS switch cured it.
- Releasing o1 at pd release while the Miller branch was open left the
  first-stage loop without its compensation, and o1 swung from 1.7 to 3.1 V
  at fast_hot. o1 stays on vref1 until the enable.
- With every cell extracted, enw discharged over 500 ns through the weak
  enable device (0.3u/8u), because its wiring is far larger than the
  schematic's, and o1 rang on vref1 with the Miller branch open. A 0.5u/2u
  device cured the first; the Miller branch switches were then dropped, since
  the extracted runs with them were worse than without.
- Holding vcasn at vss until the enable (a pin of the bias driven by the
  op-amp) kept the DAC's current off the park, but with every cell extracted
  vcasn then settled 298.5 ns after pd release at slow_cold, against the bias
  start-up row's 300 ns, and the start-up bench read 292 to 299 ns at the four
  corners. vcasn is again cut by pd alone.
- The supply bench of the mute cell found the awake channel with its output
  stage off (enw high, vcmfb 0.43 V, output common mode 1.42 V), a second
  operating point of the enable. A weak device gated by vbn now keeps enw low
  whenever the bias is up (2.22).

The remaining shift comes from the o1 movement through the Miller capacitors
while o1 follows vref1 to its working level, and from the output stage's
imbalance at the enable. The project row vref_shift (at most 10 mV) stays in
signoff/pending with these attempts.

2.20 CMFB loop margin
---------------------

The CMFB loop had 50.7 degrees at fast_hot with the op-amp and the CMFB
extracted (CI run of commit 79c43c9), from two slow mirror nodes: c1 (MP1 and
MP3, 6u/4u) and vcmfb (MN and 62 um2 of sink gates). Scratch runs of the loop
bench at fast_hot on the extracted cells gave the following margins
(differential, CMFB, first stage, in degrees).

==========================================================  ==================
Change                                                      fast_hot
==========================================================  ==================
none                                                        59.8, 50.7, 68.7
MP1 to MP3 at 3u/1u                                         59.9, 75.3, 75.6
and MN 0.8u/1u, sinks 7.75u/1u                              60.1, 96.8, 80.1
and Cf at 38 um squares                                     62.7, 96.2, 80.0
and Cc at 48 um squares in place of Cf                      65.3, 95.5, 86.4
==========================================================  ==================

The sinks and MN at L = 1 um gave an output common mode 41 mV above 2.0 V at
slow_cold, because the channel-length modulation of the sinks at 2 V no
longer matched MN at 1 V (1.6), and the loop bench refused the point. They are
back at L = 2 um. MP1 to MP3 at 3u/1u with Cc at 48 um squares (3.4 pF) gave
70.6, 77.8, 89.2 at tt, 73.9, 80.0, 95.3 at slow_cold, 73.7, 73.6, 93.9 at
slow_hot and 64.7, 76.5, 82.4 at fast_hot (``signoff sim signoff/vicdac.toml
loop`` on commit 610420f, op-amp and CMFB extracted). The CMFB current is
unchanged (18.7 uA at tt).

2.21 Wrong-way step of Vc
-------------------------

Vc first moved against its step by 8.4 LSB at unmute and 9.0 LSB at the code
step from 63 to 10 at tt (scratch deck of 2.19, op-amp and CMFB extracted),
and by 9.8 and 10.5 LSB at fast_hot. The excursion was taken to be the
switches' channel charge. Three runs showed otherwise:

- Cross-coupled dummy switches on each summing node, driven by the other
  side's gate signal, at the switch's size and at half of it, gave 8.5 and
  8.2 LSB, and 8.3 and 8.1 LSB.
- Switch drivers ten times slower (L = 5 um) gave 8.0 and 8.9 LSB.
- The summing nodes, saved at 1 ns, moved by 27 and -19 mV within 8 ns of the
  code step, while o1 only began to move after 5 ns. The switch gates and bit
  nodes settled within 2 ns.

The DAC's current step charges the summing nodes before the op-amp responds,
and the outputs follow them through Cf and Rf. In the closed loop this is a
pair of zeros of the feedback network at the square root of gm_out gm1 / (Cc
Cf), about 30 MHz with Rf, against a crossover of 15 MHz. Cf at 38 um squares
raised the excursion to 9.5 LSB, and an rppd of 3 or 6 kohm in series with Cf
lowered it to 7.6 and 6.8 LSB at the cost of 4 and 7 degrees of the
differential loop's margin (schematic, fast_hot). At unmute the excursion is
avoided by the order of 2.19: the DAC leaves mute 10 to 20 ns before the park
opens, which gave 0.37 LSB at tt and 0.46 LSB at fast_hot on the schematic.
The code step keeps its excursion, so the project row kick (at most 1 LSB)
stays in signoff/pending.

A low-pass of the DAC's current was then weighed on the transimpedance from
the summing nodes to Vc, taken by .ac from the Newton operating point at
slow_hot (extracted cells, Rz at 32 um as in 2.28) and turned into a step
response by its sine integral. The step alone dips to -14.9 % of its final
value at 6 ns (-15.2 % with Rz at 24 um). A first-order low-pass of 5, 10, 15 and 20 ns leaves -9.8,
-6.7, -5.1 and -4.1 % and settles into 0.53 % in 99, 108, 122 and 141 ns; a
second-order one of 10 ns and Q 0.5 leaves -3.5 % in 123 ns. The kick row
needs less than 1.9 % on the step from 63 to 10, so no filter that keeps the
code step within 150 ns meets it, and none was built.

2.22 Operating point with the output stage off
----------------------------------------------

With enw pulled down only by the device gated by vcmfb, the awake channel had
a second operating point: enw high, the output stage off, the outputs pulled
down through Rf by the DAC and the quad's base current, vcmfb below the
device's threshold. The supply bench of the mute cell landed on it (output
common mode 1.42 V, ``signoff run signoff/mute.toml`` on commit 2c998ac), and
the function bench on the same commit lost its output after the first unmute
at every corner (error 98 to 101 %). A 0.3u/16u device gated by vbn now keeps
enw low whenever the bias is up. At 0.3u/16u it took about 1 us alone, and
the loop bench's seed transient (2 ns steps over 1 us, from 0 V with the
channel awake) still ended with the output stage off at slow_cold and
slow_hot, so the Newton iteration of small_signal.tcl diverged there and
ngspice fell back to a transient that did not finish (scratch runs of
``signoff sim signoff/vicdac.toml loop`` on commit d5f8718, with the seed over
2 us too). At 0.5u/4u, with the seed over 2 us, the loop bench gave 73.6 and
73.4 degrees at slow_cold and slow_hot (commit c09842c); the device gated by
vcmfb still sets the start at the wake-up.

2.23 Power-down current after the start-up repair
-------------------------------------------------

The first whole run of the repaired channel (.ci/run in a fresh clone of
commit c09842c, stopped after the power-down bench) gave 1.378 uA at
fast_hot against the specification's 1 uA, where commit 610420f gave 0.783 uA
(``signoff sim signoff/vicdac.toml pd --corner fast_hot`` on each). Two causes
were found:

- cm1o was no longer clamped to vdd in power-down (2.19), so the folding
  sources sat a threshold below conduction and leaked through the input pair
  and the tail. The clamp is back; its gain in vcm_ref shift was 5 mV.
- o1a, o1b and vref1 are held together in power-down, and from the bench's
  cold start they charge through vref1's pmos diode with both Miller
  capacitors (3.4 pF each) as their load. A diode in weak inversion charging a
  capacitor carries C n VT / t, about 0.4 uA at the bench's window of 600 to
  900 ns. The same run with every cell from its schematic gave 0.641 uA on
  vdd against 0.252 uA on 610420f, so extraction was not the cause.

A channel that enters power-down from operation starts with those nodes near
their working level, and the current falls the same way from there. The pd
bench now averages from 2.7 to 3.0 us of its cold start.

2.24 Model wake-up and the park's release
-----------------------------------------

With the park opened by weak drivers (0.3u/4u), the same run gave a model
wake-up error of 19.5 % at tt, 13.8 % at slow_cold and 23.0 % at slow_hot
against the specification's 10 %. At slow_hot Vc left 0 V 32 ns after mute
fell and crossed 10 mV only at 72 ns, because the switches' gates rose over
some 60 ns, while the model, which has no term for the park, follows its
second order from mute's fall. Drivers of 0.3u/1u and a shorter release delay
(weak pull-up 0.3u/4u) gave 4.7 % at tt and 5.7 % at slow_hot
(``signoff sim signoff/vicdac.toml model --corner slow_hot,tt`` on the
working tree of commit 0659578).

2.25 Start of the transfer staircase
------------------------------------

The run of .ci/run on commit 8d94658 gave no INL at 12 of its 40 staircases:
every sample at slow_cold and one each at slow_hot and fast_hot were refused
by the deck's own guard, with the output common mode 21 to 75 mV from 2.0 V
inside the staircase's window. The staircase runs the channel awake from 0 V,
and since plan change 3 its output stage starts only once the enable keeper
(2.22) has pulled enw down, which at slow_cold takes longer than the 600 ns
before the first code. The staircase now starts at 1.2 us. On commit
3d5a6ac, ``signoff sim signoff/vicdac.toml transfer --corner slow_cold
--samples 2`` gave 0.229 and 0.338 LSB for the first two samples, both inside
the guard; the whole configuration was not run again on it.

2.26 Continued DC sweep with pinned code paths
----------------------------------------------

The transfer and offset benches now read Vc from one continued .dc sweep
(benches/transfer.sp, benches/include/code_sweep.spice), run by
scripts/seeded.tcl: a transient from 0 V at the first code gives every node
voltage, and a second run starts Newton's method from them as nodesets and
sweeps the code. Three facts of ngspice decided the form; each was found by
hand runs on one thread from the netlists and header of ``signoff sim
signoff/vicdac.toml transfer`` on this commit's parent.

- With ``optran 0 0 0 ...`` in a deck every later ``op`` skips Newton's
  method and takes a whole transient operating point (2172 iterations and
  30 s each at tt), which is what the offset bench paid twice a sample. With
  ``optran 1 0 0 ...`` an ``op`` after a converged one still diverged, because
  each analysis restarts the devices from their junction defaults; only
  nodesets in a second run carry a solution over, as in 2.13.
- Pins that hold each bit's path (level-shifter nodes, outputs and the DAC's
  switch gates) with 1 S towards their levels carry the latches across
  without a fold. Ramping the pins in equal steps from the old to the new
  code needed 8 points a code (about 65 Newton iterations a code, 19 s for
  17 codes at tt); 3 to 6 points failed at the first code. Raising the
  rising nodes first and dropping the falling ones after (make before break)
  kept one switch of each DAC pair on, and 3 points a code (make, break,
  release) ran all 64 codes at tt in 1467 iterations and 24 s.
- At slow_cold and slow_hot that sweep fell back to transient operating points
  from the first step on, even at a point identical to the one before. A
  10 kohm or 100 kohm resistor across the bench quad's ideal tail source made
  the second point converge but not the later ones, and the HBT's typical
  model at slow_cold did not help either. Bisection put the next failures at
  the break points, where the falling switch gates drop from vdd to 0 V in
  one step. With the falling nodes taken halfway first (4 points a code) the
  sweep ran all 64 codes with the bench unchanged at tt (1659 iterations,
  28 s), fast_hot (1596, 28 s), slow_hot (1659, 29 s), slow_cold (1957, 41 s)
  and the first mismatch samples of slow_cold and slow_hot.

In the run of .ci/run on commit 3f6d51f the sweep of mismatch sample 3 at
slow_cold stopped at its third point, still at code 0, where nothing had
changed since the first: Newton's method from the point before diverged, and
the transient fallback from the diverged iterate stopped at the bench quad's
lower pair. A 100 kohm resistor across the quad's ideal 2 mA tail source
(about 3 uA) let that sample run through (1778 iterations), and with it
``signoff sim signoff/vicdac.toml transfer --corner
tt,slow_cold,slow_hot,fast_hot --samples 10`` ran all 52 sweeps, with the
nominal figures unchanged to the printed digits. Put into the bench load
itself (commit 88c40eb), the resistor made the transient seeds of other runs
crawl: in that commit's CI run one offset seed at tt failed after 8.7 minutes
(its retry with 1.25 ns steps took 69 s), and the level shifter's supply
bench stopped with "timestep too small", as did seeds of 5 ns and 2 ns for
it by hand. The resistor is now switched on by the transfer deck after its
seed, for the sweep alone; with it, sample 3 at slow_cold gave 0.132 LSB and
the nominal figures at slow_cold and two offset samples at tt were unchanged
to the printed digits.

At every released point the pins carry no current (each pinned node sits at
its rail), so the point is the channel's own solution; the pinned and the
released points of the 3-point form differed by 0.1 nV in Vc. The deck checks
at each released point that the pins are off, that the level-shifter outputs
lie at their rails for the code and that the output common mode is within
20 mV of 2.0 V.

Against the staircase it replaces (tt, mismatch sample 1, extracted cells,
commit e1829e3's netlists), the sweep gave an INL of 0.102 LSB where the
staircase read 0.120 LSB; the two differed by up to 0.116 LSB at single codes
and by 17 uV on average, which is the residue of the staircase's settling at
112.5 ns into each step, and code 63 lay 15 uV apart. With nominal devices
the sweep reads 0.0024 LSB at tt, where the staircase of the 8d94658 run read
0.135 LSB. On the schematic netlists at tt, ``make transfer-dc`` (an
operating point of its own at each code, by source stepping, since removed)
found 63 codes (code 50 failed, as code 50 or another did on earlier
commits); against the sweep (``signoff sim signoff/vicdac.toml transfer
--corner tt --samples 0 --schematic``) they differ by a gain of 0.052 %
(36 uV at the ends; the two runs also differ in their options, since that
target set no rshunt, and the cause was not traced further) and by at most
4 uV beside it, and give 0.0002 against 0.0024 LSB of INL over
those codes. A run of the transfer bench takes about 60 s on one thread at tt
(seed 29 s, sweep 30 s) in place of 340 s for the staircase; the offset bench
runs the same deck over codes 31 and 32 alone.

2.27 Run time of the sign-off
-----------------------------

The run of .ci/run on commit 8d94658 took 5264 s on 8 cores, and the run on
commit e1829e3 5403 s. Counted from each run folder's start and end, the
channel's configuration spent about 14400 CPU-seconds on 43 transfer
staircases, 8200 on 30 offset runs, 2500 on four function runs, 1700 on four
weight runs and 1200 on four wake-up runs; the six cell configurations ran one
after another, each a supply bench of about 100 s after its DRC. Single runs
at tt on this machine (``signoff sim signoff/vicdac.toml BENCH --corner tt
--samples 0``, 8 runs side by side) then gave function 649 s, pd 717 s,
power 728 s, weight 527 s, wakeup 305 s, startup 197 s, loop 89 s, model 79 s
and noise 75 s. The changes below, each checked at the corners named:

- Transfer and offset: the continued DC sweep of 2.26, about 57 s and 33 s a
  run in place of 340 s and 270 s (all four corners with two samples each,
  and four offset samples at tt, whose figures matched the old bench's to the
  printed digits).
- Seeds: 5 ns steps over 2 us in place of 2 ns (and 0.5 ns in the offset
  bench), which took 29 s against 50 s at tt. The small-signal results do not
  move with the seed, because Newton's method finishes the operating point
  (loop and noise at all four corners gave the same margins and noise as
  before to the printed digits). On the schematic netlists at tt and 85 C the
  5 ns seed stopped with "timestep too small" at the quad; seeded.tcl then
  runs the seed once more with a quarter of the step, which converged there.
- Weight: the four temperature sweeps each began with a transient operating
  point of their own, and the two sweeps over the tail current one at each of
  their 13 steps. The bench is now seeded: 78 s at tt in place of 527 s, with
  the drift 1.2675 % against 1.2722 %.
- Clock: a pulse source with 100 ps edges sets four breakpoints a period, and
  after each ngspice restarts its step at a tenth of the distance to the next,
  so the function run stepped about three times a nanosecond throughout
  (15097 points over 5 us). The benches whose sequencer is the behavioural
  model, which reads the clock through a threshold bridge, now take a sine
  clipped to the rails (benches/include/clock_sine.spice): function 293 s,
  wakeup 119 s and startup 81 s at tt, with the wake-up 427.8 ns against
  427.2 ns and every function figure within 0.3 mV. Edges of 1 ns on the
  pulse gained only a fifth. The power-down bench, whose sequencer is the
  synthesised cells held in power-down, takes the sine too: 0.874 uA at
  fast_hot against 0.880 uA with the pulse, in about 250 s against 650 s. The
  power bench, in which those cells wake the channel, keeps the pulse
  (benches/include/clock_pulse.spice): with the sine (edges of 0.8 or
  0.2 ns, maximum steps of 1 or 0.5 ns) and with a pulse of 1 ns edges it
  stopped with "timestep too small" at the bench quad or at iptat, 80 to
  315 ns into the run, at tt and fast_hot.
- Function bench: steps of at most 2 ns in place of 1 ns. On ``signoff sim
  signoff/vicdac.toml function --corner slow_cold,slow_hot,fast_hot,tt``
  against the CI run of commit 3f6d51f, no figure moved by more than 0.2 mV
  (the output common mode at tt, 70.79 against 70.98 mV), 0.5 mV for the
  quad's Vce, 0.01 LSB or 0.2 ns (t_step 157.31 against 157.41 ns at
  slow_hot, kick 9.936 against 9.939 LSB at slow_cold), and a run at a slow
  corner took about 290 s against 360 s.
- Wake-up and start-up benches: steps of at most 2 ns in place of 1 ns; the
  wake-up moved by at most 0.9 ns and the bias start-up by at most 0.4 ns at
  the four corners, and the runs took about 110 s and 80 s against 140 s and
  110 s.
- The seed of offset mismatch sample 27 at tt crawled in the CI runs of
  commits 88c40eb (8.7 minutes, then "timestep too small" and a retry of
  69 s with 1.25 ns steps) and 5c29fa4 (over 7 minutes), but took about 30 s
  in the run of 3f6d51f, whose circuit differed only in the bench's tail
  resistor; the second round below mends it.
- Supply bench of the cell configurations: 2 ns steps over 2 us in place of
  0.5 ns, about 40 s a run in place of 100 s. At tt the currents of the bias,
  CMFB, DAC and op-amp agree with the run of commit 8d94658 within 1e-7 of
  their value, the level shifters' 7.436 pA within 0.001 %, and the mute
  cell's leakage reads 1.063 pA against 1.070 pA, against a limit of 100 pA;
  5 ns steps took over 3 minutes for the mute cell's configuration without
  finishing. The six cell configurations now run side
  by side on one core each (scripts/check.tcl), before the channel's.

The CI runs of commits 3f6d51f and 5c29fa4 then took 1356 s and 1821 s. In
the second, the channel's runs ended 1451 s after its first began: the seed of
offset sample 27 took 519 s, the power bench 729 s from 463 s (sign-off starts
the runs in the order of the locked rows, so power waited for the 40 INL
runs), and the spec runs summed to about 8600 CPU-seconds, whose ideal share
of 8 cores is 1080 s. The cell configurations ended 137 s into CI, and the
planted faults took 214 s after the spec (the model bench's fault 212 s). A
second round:

- Seeds: that seed, rerun alone as the same 5 ns optran (file seed.sp of the
  CI run), crawled for 8 minutes 18 s and stopped with "timestep too small";
  the same transient as a tran from 0 V (uic) with 5 ns steps reached 2 us in
  472 points and 31 s, and the Newton run from it gave the same offset,
  1.49429 mV, as the CI run's retry. Offset sample 26's node voltages from
  the two seeds agree within 22 uV. seeded.tcl now runs the seed as a tran
  with ``stop after`` ten times the points of its span at its step, and a
  seed that stops there, or with too small a step, or that ends short of its
  span, runs once more with a quarter of the step and four times the points.
  The nominal transfer seed at slow_cold, and those at -40 C of slow_hot and
  slow_cold, stopped with "timestep too small" at the quad at 371 ns and
  passed on the retry in about 70 s more (``signoff sim signoff/vicdac.toml
  transfer --corner tt,slow_cold,slow_hot,fast_hot --samples 2``, every
  figure as in CI; CI runs none of those three). Seeds
  of 10 and 20 ns steps stopped for one of offset samples 26 and 27 each.
- Seed span: 1 us in place of 2 us in the transfer, offset and power decks:
  28 s in place of 34 s for an offset run; the 16 transfer runs above gave
  the CI's figures to the printed digits. The loop, noise, weight and model
  decks first kept 2 us (2.22); with the tran seed they gave every figure of
  the CI run at the four corners, the model's wake-up error 6.24 % against
  6.19 % from the next change. With Rz at 32 um (2.28) the loop, noise and
  weight decks then gave the same figures at the four corners with 1 us
  seeds as with 2 us, to the printed digits (``signoff sim
  signoff/vicdac.toml noise loop weight transfer --corner
  tt,slow_cold,slow_hot,fast_hot --samples 0``), and all four now seed over
  1 us.
- Model bench: the channel transient takes steps of at most 2 ns, as the
  wake-up bench does (1451 points in place of 2119 at tt).
- Wake-up bench: the run ends at 1.5 us, 1 us after en, in place of 2.05 us;
  the wake-up times matched the CI run's to 0.01 ns, in about 108 s in place
  of 125 s.
- Power: the awake core draws a DC current, so its power now comes from the
  Newton operating point (benches/power.sp through seeded.tcl, 30 s), and
  the synthesised sequencer's from a transient of its cells alone on the
  100 MHz pulse clock, loaded by the core's pd and mute level shifters
  (benches/power_logic.sp, 10 clock periods after ready); scripts/power_bench.tcl
  runs both and measure.tcl power adds them. At tt: core 1.10055 mW (the
  CI run's vdd share was 1.10054 mW over 0.8 to 1.0 us), sequencer 44.9 uW
  (45.1 uW from 0.4 to 0.6 us; the CI run's vddd share was 45.06 uW), total
  1.1455 mW against 1.1456 mW, in 163 s against 729 s. The cells cost about
  50 ms a time point, so the sequencer's transient is most of it. With the
  clipped sine clock in place of the pulse, the sequencer alone stopped
  before 0.11 us at tt, so its transient keeps the pulse.
- Supply bench of the cell configurations, tried as a command bench through
  seeded.tcl (1 us seed): all six configurations printed the same currents,
  the schematic's (10.258 pA for the level shifters where the deck bench
  reads 7.436 pA from the drawn cell). A command bench gets only the cells
  of its own list in SIGNOFF_NETLIST, after the deck's own includes of every
  schematic netlist, and ngspice keeps the first definition of a
  subcircuit, so no drawn cell was simulated. The change was dropped; the
  supply bench stays a deck bench, whose schematic includes sign-off
  replaces.
- Function bench: steps of at most 4 ns in place of 2 ns. Against the run
  of 2.28 (2 ns), the output common mode moved by at most 0.26 mV, vcm_ref
  by 0.18 mV, the quad's Vce by 0.2 mV, the code step by 0.6 ns, and the
  checkpoint error and the kick not at all, at the four corners; a run took
  267 to 291 s against 315 to 324 s (2500 to 2590 points against 3570 to
  3670).
- Model bench: the channel transient runs beside the loop deck, 144 s in
  place of about 180 s at tt with the same figures.
- The CI run of commit 2bc79d7 took 1284 s (125 passed, 0 failed). Its
  channel spec ran 8219 CPU-seconds in 1062 s, the cores busy 97 % of that
  time, and each run took 20 to 30 % longer than alone (function 312 to
  357 s against 267 to 291 s), so the cell configurations at nice 10 gained
  nothing there; they ended within the run. The planted faults then took
  173 s, almost all of it the model bench that the fault rf_8ru_model reran
  for the row model_fs. That row now reads the model's full scale from the
  transfer bench: after its sweep, ``model_bench.tcl static`` runs the model
  in Icarus with the gain and offset of the DC table (0.71889 % at tt,
  against 0.71941 % from the model bench's transient endpoints), so the
  fault reruns one DC sweep.

The CI run of commit e900bdd then took 1116 s on 8 cores (125 passed, 0
failed): the channel's spec 1003 s and its planted faults 80 s, with every
figure as in the runs above.
- The cell configurations start together with the channel's
  (scripts/check.tcl), rather than before it. The CI run of commit 25f7477
  (1297 s, 101 passed, 0 failed) showed that started at the same priority
  they slowed the channel's runs by a third at first (noise 73 to 79 s
  against 40 s, wake-up 160 s against 110 s), and the channel's spec took
  1066 s; they now run at nice 10, so that they take the cores that the
  channel's runs leave idle.

The offset row's sigma now reads 0.628 mV where CI read 0.804 mV on commit
5c29fa4: the longer Rz of 2.28 renumbered the extracted op-amp's instances,
and ngspice draws each instance's mismatch in netlist order, so the 30
samples are another draw of the same circuit (sample 27 went from 1.494 to
0.536 mV).

2.28 Settling of the code step
------------------------------

The code step from 63 to 10 settled into 0.8 mV in 157.3 ns at slow_hot
against the project row's 150 ns (CI run of commit 5c29fa4). Vc crossed its
final value at about 75 ns, undershot by 5.7 mV at 100 ns and came back with
a time constant of about 31 ns: a slow doublet, not ringing. The Miller
branch's zero, 1/(Cc (Rz - 1/gm_out)), lay near 8 MHz against a crossover of
11 to 14 MHz. The transimpedance from the summing nodes to Vc at slow_hot
(as in 2.21, from .ac at the Newton operating point, extracted cells) was
turned into step responses for these changes of the Miller branch (settling
into 0.53 % of the step, which is 0.8 mV of the 152 mV step):

==================  =========  ==========
Change              settling   overshoot
==================  =========  ==========
none (Rz 24 um)     130 ns     2.7 %
Rz 16 um            157 ns     14.0 %
Rz 12 um            198 ns     28.1 %
Rz 32 um            93 ns      0.15 %
Rz 40 um            141 ns     none
Rz 48 um            180 ns     none
Cc 42 um            110 ns     4.2 %
Rz 40 um, Cc 42 um  94 ns      0.02 %
==================  =========  ==========

The loop bench with those netlists gave, at tt, slow_cold, slow_hot and
fast_hot, the worse of the differential and CMFB margins: 74.6, 75.6, 71.7
and 72.7 deg with Rz at 32 um; 67.1, 70.2, 68.0 and 67.5 deg at 36 um; and
50.8, 53.8, 54.7 and 52.0 deg with Rz at 40 um and Cc at 42 um. Rz is now
32 um (8.4 kohm) in the schematic and the layout. On the working tree of
commit 1820ee5 with that change, ``signoff sim signoff/vicdac.toml function
loop wakeup noise model --corner tt,slow_cold,slow_hot,fast_hot`` gave the
code step in 126.1, 95.1, 100.8 and 119.8 ns at those corners, phase
margins of at least 71.65 deg (CMFB loop, slow_hot; the differential loop's
crossover rose from 11 to 14 MHz to 17 to 20 MHz), wake-up 415.4 ns at worst
(was 455.3), noise 23.05 nV/rtHz and model wake-up error 4.53 %; the
output common mode, vcm_ref and the kick moved by at most 1.2 mV, 1 mV and
0.4 LSB. What is left of the settling time is a tail of about 1 mV at
100 ns that decays with some 30 to 55 ns at tt and fast_hot, which the
small-signal response does not show. signoff/tia.toml passed on the same
tree (DRC, LVS, supply current).

2.29 Crossed corners after the repairs
--------------------------------------

``signoff run corners/crossed.toml -j 8`` (outside CI) on the tree of commit
e900bdd, with every analog cell extracted, met every row of the
configuration at all seven crossings except vref_shift, which stands in
signoff/pending for the four corners too. The following table gives the worst
crossing of each row; the function bench's other figures are given for the
crossings where W1 and W3 were worst.

==============================  ==========  ===========  =================
Row                             Limit       Worst        Crossing
==============================  ==========  ===========  =================
Bias start-up                   300 ns      224.1 ns     ss_cold_3v6
Phase margin, worst loop        50 deg      69.35 deg    ss_bcs_hot
Loop budget                     60 deg      69.35 deg    ss_bcs_hot
INL, nominal devices            0.5 LSB     0.0036 LSB   ff_wcs_cold
Full-scale error                2 %         1.354 %      ss_cold_3v6
Wake-up                         1000 ns     412.4 ns     ss_bcs_hot
Function, worst checkpoint      5 %         1.354 %      ss_cold_3v6
Shift of vcm_ref                10 mV       54.35 mV     ff_hot_3v0
==============================  ==========  ===========  =================

At ss_bcs_hot the differential, CMFB and first-stage loops had 69.4, 72.5 and
86.3 deg, where the CMFB loop had 50.5 deg before W2 and 2.28. At
ff_bcs_cold, where a review run of the first channel gave 177.2 mV of output
common-mode excursion and 144.5 mV on vcm_ref, the function bench gave
56.5 mV and 44.7 mV, a kick of 11.3 LSB and a code step of 111.2 ns; at
ss_cold_3v6 the code step took 135.3 ns, the longest of the crossings.

2.30 Code table of the phase states
-----------------------------------

scripts/phase_table.tcl takes for each of the 64 states the code pair with
the least phase error among those within 0.3 dB of 0.9. On ideal tanh weights
states 8 and 56 each have two pairs of exactly equal phase error. Breaking
the tie by the magnitude nearer 0.9 (48/48 and 48/15, +0.155 dB) gave
0.584 deg and 0.110 dB RMS, against the floor of 0.58 deg and 0.096 dB that
the plan computes for this table, because the amplitude error is taken from
the mean of the 64 magnitudes (-1.07 dB), which lies below 0.9 (-0.92 dB).
Equal errors now go to the lower code_i (47/47 and 47/16, -0.228 dB), which
gives 0.5838 deg and 0.0961 dB (tests/phase_table.test).

3 Layout
========

3.1 Magic device generators
---------------------------

- With conn_gates set, the MOS generator joins the gates by a Metal2 strap
  0.15 um from the source and drain Metal2, which KLayout refuses (M2.b, 133
  markers in the first op-amp run). The gates are left apart in each device
  and joined on a channel track above the row.
- Tcl divides integers as integers, so 19/2 drew MFA and MFB with 9 um fingers
  and LVS found W = 18 against 19. The finger width is now computed in floating
  point.
- In a cell that is loaded again, findlabel leaves the box where it was unless
  the box is first set in that cell, so the terminals of every repeated device
  took another device's place. The box is set before each search.
- Magic writes rppd without EXTBlock (111/0), so neither KLayout nor LVS sees
  the resistor. scripts/gds_extblock.py adds it over each resistor's pSD and
  poly with 0.2 um to spare.
- Below a finger width of 0.4 um the generator's source and drain Metal1 is
  0.3 by 0.21 um, under the minimum area of 0.09 um2 (M1.d), and at
  L = 0.45 um its corner lies 0.17 um from the gate contact's Metal1 (M1.b).
  The first run of signoff/ls.toml gave 8 markers of each, M1.d on MBN1,
  MBN2, MP1 and MP2 and M1.b on MBN1 and MBN2. Such fingers are now generated
  with gate_to_polycont 0.32 um in place of the kit's 0.22 um, which moves the
  gate contact 0.1 um out, and their source and drain Metal1 is lengthened by
  0.12 um away from the gate.

3.2 Bias unit array
-------------------

- The table of unit letters was first read with dict get, but each of its
  entries holds three words (letter, name prefix and nets), so Tcl stopped the
  script with "missing value to go with key" before any cell was drawn, and
  make layout found no GDS. The table is now read into an array by letter.
- The first array spread the MA and MB units over all 16 columns, and every
  row carried Metal3 tracks of na1 and nb1 out to trunks at the right edge.
  The cell was clean in DRC and matched in LVS, but the extraction put 0.69 pF
  on na1 and 0.67 pF on nb1, much of it coupled to iptat, and
  ``signoff sim signoff/vicdac.toml function --corner tt`` on commit f7f944a
  missed the output common-mode excursion row (177.9 mV against 150 mV, and
  112.6 mV with the bias from its schematic). The mirror drains sit at 0 V in
  power-down, so MAS and MBS share their charge with vbp and vcp at every
  wake-up. A scratch run of the same deck with the capacitors of na1 and nb1
  removed from the extracted netlist gave 114.5 mV, which confirmed them as
  the cause (the rails themselves were not probed). The MA and MB units now
  sit in the six centre columns, and na1 and nb1 are joined from row to row by
  Metal4 straps over those columns, so their tracks are short. Each net then
  carries 0.20 pF, and the same command gives 118.5 mV.
3.3 DAC unit array
------------------

- The first drawing of the DAC gave the array row that holds the dummy place
  one channel track fewer than the other rows, because only three bits have
  units in it. Each channel is as deep as its tracks, so that row sat 0.7 um
  closer to the row below it, and it and every row above it were 0.7 um lower
  than one pitch would place them, which moved each bit's centroid. The rows
  of the DAC now get at least six tracks below and three above, and all ten
  array rows, the dummy rows of the ring included, keep a pitch of 11.95 um
  (GDS of ``make layout`` on commit f0bbc43).
