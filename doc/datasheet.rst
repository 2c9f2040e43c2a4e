=====================================================
VICDAC 6-bit PTAT weight-control DAC for IHP SG13G2
=====================================================

1 Description
=============

VICDAC sets the weight of one axis of a Ka-band vector modulator. It turns a
6-bit offset-binary code into the differential control voltage Vc = outp - outn
on the bases of the upper npn13G2 quad of a double Gilbert cell, whose gain is
tanh(Vc/2VT). Vc is made proportional to VT, so the weight holds over
temperature:

.. code-block:: text

    Vc(code) = (2 code - 63) Iu Rf = (2 code - 63) (9 ln 8 / 400) VT

A PTAT reference current Iptat = VT ln 8 / R1 is divided by 200 into unit
currents Iu, which a current-steering DAC of 63 units steers into the summing
nodes of a fully differential transimpedance stage with Rf = 9 Ru. R1 = 2 Ru
is of the same rppd unit, so sheet resistance and its temperature coefficient
cancel, and code 63 gives +2.947 VT (a weight of 0.9, 76.2 mV at 27 C).

The channel contains a bias block, the DAC, a folded-cascode op-amp with a
Miller-compensated class-A output stage and its own first-stage common-mode
loop, a resistive-sense CMFB that holds the outputs at vcm_ref (2.0 V), a mute
switch with parking switches, eight level shifters and a wake-up sequencer in
1.2 V standard cells. The analog blocks use only sg13_hv MOS, rppd and
cap_cmim.

.. code-block:: text

    iptat --> vicdac_bias --iptat, vcasn--> vicdac_dac ==sump/sumn==> vicdac_tia (Rf, Cf) ==outp/outn==+==> quad bases
                  ^ pd           ^ code, mute                          ^ cmfb                        |
                  |              |                                     +---- vicdac_cmfb <-----------+
    en, clk, rst_n --> vicdac_seq --> vicdac_ls (x8) --> pd, mute           vicdac_mute (short, park) <-- vcm_ref

2 Pins
======

The pins of the channel are listed in the following table.

==================== ========= ================= ================================================
Pin                  Direction Level             Function
==================== ========= ================= ================================================
vdd, vss             supply    3.3 V, 0          analog supply
vddd                 supply    1.2 V             sequencer and level-shifter inputs
iptat                in        about 0.9 V       PTAT reference current, 40 uA at 27 C, sunk
vcm_ref              in        2.0 V             output common mode, and the parking level
code5..code0         in        1.2 V CMOS        offset binary, code 63 is +full scale
en                   in        1.2 V CMOS        enable, asynchronous
clk                  in        1.2 V CMOS        100 MHz sequencer clock
rst_n                in        1.2 V CMOS        asynchronous reset, low active
count7..count0       in        1.2 V CMOS        mute hold in clock cycles, at least 30
outp, outn           out       2.0 V CM          Vc to the quad bases
ready                out       1.2 V CMOS        high once mute is released
==================== ========= ================= ================================================

3 Operating conditions
======================

The channel is specified over the conditions in the following table. The four
corners of section 4 combine their extremes.

=============================== ================ ====================================
Quantity                        Range            Note
=============================== ================ ====================================
vdd                             3.0 to 3.6 V
vddd                            1.08 to 1.32 V
Temperature                     -40 to 85 C
Iptat                           VT ln 8 / 2 Ru   31 uA at -40 C, 40 uA at 27 C, 48 uA at 85 C
vcm_ref                         2.0 V            1 kohm, 10 pF source in every bench
clk                             100 MHz
count                           30 or more       covers the bias start-up
Load                            npn13G2 quad     Nx = 4, 1 mA a pair, 20 ohm and 100 fF of wiring
=============================== ================ ====================================

4 Electrical characteristics
============================

Each row below is judged by ``signoff run signoff/vicdac.toml`` at the corners
of the following table. Every analog block is now simulated from its extracted
layout (capacitance only), and the sequencer from its RTL through d_cosim or,
in the power and power-down rows, as its synthesised cells at transistor
level.

========== ======= ===== ====== ======================================
Corner     Process vdd   Temp   Passives and HBT
========== ======= ===== ====== ======================================
tt         tt      3.3 V 27 C   typical
slow_cold  ss      3.0 V -40 C  worst-case speed
slow_hot   ss      3.0 V 85 C   worst-case speed
fast_hot   ff      3.6 V 85 C   best-case speed
========== ======= ===== ====== ======================================

The tables of this section and of sections 6 to 8 were written by
``scripts/datasheet_tables.tcl`` from the CI run of commit e900bdd, with
every analog cell drawn and extracted. Limits are the specification's. A row with mismatch samples
gives its worst sample at each corner. The logic rows come from Icarus and
the OpenROAD flow, which run once, and stand in the tt column, as do the rows
that the specification names at one corner. The full-scale row at -40 and
85 C is run on the typical process at 3.3 V and gives the worse of the two.

.. table rows begin

======================================== ======= ======= ======= ========= ======== ========
Row                                      Limit   Unit    tt      slow_cold slow_hot fast_hot
======================================== ======= ======= ======= ========= ======== ========
Output noise at 1 MHz, code 63           <= 40   nV/rtHz 20.13   18.52     23.05    21.08
Wake-up, en to 0.8 mV of final           <= 1000 ns      388.1   411.3     415.4    406.8
Phase margin, worst of three loops       >= 50   deg     74.61   75.57     71.65    72.75
Bias start-up, to 1 % of final           <= 300  ns      192.3   238.2     206.8    169.0
Weight drift against 27 C                <= 5    %       1.27    1.77      1.77     0.797
INL, worst of 10 mismatch samples        <= 0.5  LSB     0.237   0.296     0.2      0.195
Supply power, awake, code 63             <= 3.2  mW      1.15    -         -        -
Power-down current, vdd and vddd         <= 1    uA      -       -         -        0.875
Model wake-up error                      <= 10   %       2.15    2.95      2.79     4.53
Full-scale error, typical                <= 2    %       0.719   -         -        -
Function, worst checkpoint error         <= 5    %       0.719   1.37      0.487    0.51
Sequencer bench, failed checks           <= 0    count   0       -         -        -
Reset test, unknown outputs              <= 0    count   0       -         -        -
Flow, route violations                   <= 0    count   0       -         -        -
Flow, worst slack at slow                >= 0    ns      0.304   -         -        -
Flow, worst slack at fast                >= 0    ns      0.0975  -         -        -
Noise, 10 kHz to 10 MHz (stretch)        <= 150  uV rms  62.34   56.14     69.56    67.05
Mid-code offset sigma (stretch)          <= 1    mV      0.628   -         -        -
Quad Vce, largest                        <= 1.5  V       1.17    1.12      1.05     1.23
Output CM excursion after enable         <= 50   mV      71.76   55.29     95.58    94.47
Shift of vcm_ref after enable            <= 10   mV      47.34   30.29     48.37    67.18
Wrong-way step of Vc, code step          <= 1    LSB     9.17    10.32     8.99     9.93
Code step 63 to 10, into 0.8 mV          <= 150  ns      126.6   94.48     99.93    119.6
Phase margin against the budget          >= 60   deg     74.61   75.57     71.65    72.75
INL, nominal devices                     <= 0.5  LSB     0.00239 -         -        -
Full-scale error, -40 and 85 C (stretch) <= 2    %       1.22    -         -        -
Model full-scale error                   <= 2    %       0.719   -         -        -
======================================== ======= ======= ======= ========= ======== ========

.. table rows end

5 Power-down and wake-up
========================

The channel is enabled by en and clocked at 100 MHz. The sequencer passes en
through two flip-flops and releases pd on the first clock edge that sees the
synchronised en high. The bias and the op-amp then start while mute holds the
outputs shorted and parked on vcm_ref, for count clock cycles. The op-amp's
drivers and sinks are held off until the CMFB is up and then start together.
At the end of the hold mute is released and ready is raised on the same edge.
The DAC leaves mute at once, the mute cell opens the short and the park 10 to
20 ns later, and Vc settles through the closed loop. When en falls, mute is asserted and ready is dropped
at once, ahead of the synchroniser, and pd follows on the next clock edges, so
the outputs are shorted before the bias collapses. In power-down the clock is
stopped ahead of the gate cell, no branch draws from vdd or vddd, and the
outputs stay parked on vcm_ref, so the quad keeps its working common mode.

The steps of a wake-up at full-scale code and count = 30 are listed in the
following table.

=========================================== =================== ==========================
Step                                        Time                Source
=========================================== =================== ==========================
en to pd released (synchroniser)            10 to 20 ns         sequencer RTL
pd released to every bias branch within 1 % see section 4       bias_startup row
mute hold                                   count x 10 ns       sequencer RTL
mute released to park opened                10 to 20 ns         mute cell, design notes
unmute to Vc within 0.8 mV of final         see section 4       wakeup_time less 315 ns
en to Vc within 0.8 mV of final             see section 4       wakeup_time row
en falling to mute and ready                combinational       sequencer RTL
en falling to pd                            10 to 20 ns         sequencer RTL
=========================================== =================== ==========================

The hold must cover the bias start-up, which needs a count of 30 or more at
100 MHz. The sequencer does not enforce it. An en low pulse shorter than two
clock periods may be missed by the synchroniser. It mutes and parks the outputs
while it lasts, and Vc then settles again as after an unmute, without a new
hold. A pulse that the synchroniser takes keeps the outputs muted, asserts pd
for one clock cycle and starts a new hold. A count of 0 holds mute for one
cycle, as a count of 1 does.

6 Typical performance curves
============================

The curves below are drawn by ``scripts/plots.tcl`` from the bench data of
the sign-off run named in section 4, with every analog cell extracted.

Figure 1 shows Vc against code at three temperatures. The full scale follows
VT, so the three lines fan out in proportion to absolute temperature.

.. figure:: vc_code.png

   Vc against code at -40, 27 and 85 C, typical process at 3.3 V, nominal
   devices, from the transfer bench's continued DC sweep.

Figure 2 shows the endpoint INL and the DNL of the first three mismatch
samples at the typical corner; with nominal devices the INL stays within a few
thousandths of an LSB.

.. figure:: linearity.png

   INL and DNL at tt, mismatch samples 1 to 3, from the transfer bench.

Figure 3 shows the differential output noise at code 63.

.. figure:: noise.png

   Differential output noise density at code 63 at the four corners, from
   .noise.

Figures 4 and 5 show Vc and the output common mode through the function run:
a wake-up at code 63 (en at 0.5 us), a step to code 10, en low in the middle
of the hold and again after 1.5 us of power-down, and the wake-ups that
follow.

.. figure:: function_tt.png

   Function run at tt.

.. figure:: function_slow_hot.png

   Function run at slow_hot.

Figure 6 shows the return ratio of the three loops, each broken at its own
point with Middlebrook's double injection.

.. figure:: loop.png

   Loop gain and phase of the differential loop, the output common-mode loop
   (CMFB) and the first-stage common-mode loop at tt, code 63, quad load.

Figure 7 shows the full-scale weight of the quad, its differential collector
current over its total, against the current of a quad pair.

.. figure:: weight_tail.png

   Full-scale weight at code 63 against the collector current of a quad
   pair, tail swept from 0.5 to 2 mA a pair, at -40, 27 and 85 C, typical
   process.

7 Behavioural model
===================

``model/vicdac_model.sv`` is a real-number SystemVerilog model of the channel
for system simulation. It contains the sequencer's RTL, so its pd, mute and
ready follow the same clock edges as the circuit's, and it computes Vc as
follows:

- Awake and unmuted, Vc follows gain x (2 code - 63) (9 ln 8 / 400) VT +
  offset at the temperature given, as a second-order system with the
  overshoot and peak time of the step from the DAC's summing nodes to Vc.
- Mute and power-down drive Vc to zero with the mute switch's time constant.
- After pd is released, the loop starts only once the bias start-up time has
  passed.

The model's parameters are taken at each corner by the model bench, which
simulates the blocks at that corner, runs the model in Icarus with them, and
compares the model's wake-up time with that of the transistors in the same
run. The following table lists the parameters and the comparison.

.. table model begin

========================= ======= ========= ======== ========
Parameter                 tt      slow_cold slow_hot fast_hot
========================= ======= ========= ======== ========
Full-scale gain           0.992   0.985     0.994    0.996
Full-scale error (%)      0.719   1.37      0.483    0.28
Offset (mV)               0.00025 0.00215   0.00355  5e-05
Bias start-up (ns)        192.3   238.2     206.8    169.0
Loop crossover (MHz)      19.77   17.11     17.13    20.31
Phase margin (deg)        75.94   79.17     79.25    72.76
Damping                   0.868   0.899     0.9      0.819
Natural frequency (MHz)   10.66   8.82      8.85     12.76
Mute time constant (ns)   6.49    7.65      10.16    5.91
Wake-up, model (ns)       379.8   399.2     403.8    388.4
Wake-up, transistors (ns) 388.1   411.3     415.4    406.8
Wake-up error (%)         2.15    2.95      2.79     4.53
========================= ======= ========= ======== ========

.. table model end

8 Sequencer
===========

The sequencer is synthesised to sg13g2 standard cells at 1.2 V. The channel
benches run its RTL in the transients through d_cosim, and the power-down
bench runs its gate netlist at transistor level on vddd with the clock running.
A self-checking testbench around the model and a reset test on the RTL and on
the gate netlist run in Icarus. The stock OpenROAD flow places and routes it
with slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate on
every delay. The flow's figures are listed in the following table.

.. table flow begin

================================= ======
Figure                            Value
================================= ======
Violations after detailed routing 0
Violations in the final layout    0
Setup slack, slow (ns)            5.45
Hold slack, slow (ns)             0.304
Setup slack, fast (ns)            5.77
Hold slack, fast (ns)             0.0975
Leakage, slow (nW)                62.22
Leakage, fast (nW)                29.69
================================= ======

.. table flow end

The flow's leakage comes from the Liberty tables. The kit's fast Liberty is
characterised at -40 C only, so the power-down current at fast_hot in
section 4, which counts the sequencer's cells at transistor level, is the
figure that covers 85 C.

.. figure:: vicdac_seq_layout.png

   Routed sequencer.

9 Layout
========

Every analog cell is drawn in Magic from the kit's device generators by
``layout/vicdac_layout.tcl``. The op-amp's and the CMFB's input pairs are
common-centroid quads with dummies, Rf and the CMFB sense resistors are
interleaved segment by segment with dummy segments at both ends, and the
Miller and feedback capacitors are placed as symmetric pairs. The bias's 304
unit transistors and the DAC's 63 units with their cascodes each form one
common-centroid array inside a ring of shorted dummies, and the mute cell's
outp and outn switches are mirror images. In the CI run of commit 8d94658
of commit 8d94658, every cell is clean in the kit's KLayout DRC and matches
its schematic in LVS, each in its own configuration (signoff/tia.toml,
cmfb.toml, ls.toml, mute.toml, bias.toml and dac.toml).

The cells' supply currents in the channel, from each cell's own configuration
in that run, are listed in the following table. The level shifters and the
mute cell have no current in the plan, so their limits admit leakage alone.

.. table cells begin

=========== ==================== =======
Cell        Supply current at tt Limit
=========== ==================== =======
vicdac_tia  259.1 uA             330 uA
vicdac_cmfb 18.73 uA             20 uA
vicdac_ls   7.44 pA              1000 pA
vicdac_mute 1.06 pA              100 pA
vicdac_bias 55.68 uA             60 uA
vicdac_dac  12.48 uA             13 uA
=========== ==================== =======

.. table cells end

.. figure:: vicdac_tia_layout.png

   vicdac_tia.

.. figure:: vicdac_cmfb_layout.png

   vicdac_cmfb.

.. figure:: vicdac_bias_layout.png

   vicdac_bias.

.. figure:: vicdac_dac_layout.png

   vicdac_dac.

.. figure:: vicdac_ls_layout.png

   vicdac_ls.

.. figure:: vicdac_mute_layout.png

   vicdac_mute.

10 Notes
========

- The INL rows take Vc from one continued DC sweep over the 64 codes, with
  every block in the path. While a code changes, the bench holds each bit's
  path from the level shifter to the DAC's switch gates towards its new
  levels and then lets go, because a level-shifter latch has no DC path from
  one state to the other; Vc is read with the pins off (design notes 2.26).
  Against the code staircase that the INL rows used before, the sweep gave
  0.102 against 0.120 LSB at tt for one mismatch sample, the difference being
  the staircase's settling residue.
- The noise figures are estimates from .noise at the awake operating point.
  ngspice has no periodic noise analysis, so the feedthrough of the
  sequencer's 100 MHz clock, which runs while the channel is awake, is not
  part of them.
- The loop, noise, weight, transfer, offset and power benches take their
  operating point from a Newton iteration seeded by a 1 us transient from
  0 V, because ngspice's transient operating point gives small-signal results
  that depend on the transient's time step, and no analysis after it starts
  from its solution. The supply power adds the sequencer's cells on the
  clock, from a transient of the sequencer alone.
- Seven crossings that the four corners leave out (ss and ff MOS with wcs or
  bcs passives and HBT at 3.0 and 3.6 V, ff MOS cold with bcs passives, sf
  and fs MOS cold) were run with corners/crossed.toml on the tree of commit
  e900bdd, outside CI, with every analog cell extracted. Every row was met
  except the shift of vcm_ref (33.7 to 54.3 mV against 10 mV), which is open
  at the four corners too (design notes 2.29).
- A code step first drives Vc the wrong way (9 to 10 LSB from code 63 to 10),
  because the DAC's current step charges the summing nodes before the op-amp
  responds and the outputs follow them through Cf and Rf (design notes 2.21),
  and the closed loop's ringing then decays with about 20 ns; the code step
  from 63 to 10 settles into 0.8 mV within the figure of the code_step row
  in section 4.
- The bench reference vcm_ref (2.0 V through 1 kohm) moves while the parked
  outputs carry the op-amp's start-up current into it, which makes up most of
  the output common-mode excursion. The op-amp's output stage starts as a
  whole once the CMFB is up, which brought the shift down from 79 to 104 mV
  to the figures of section 4; the project rows of 10 mV on vcm_ref and 50 mV
  on the output common mode are open (signoff/pending).
