# VICDAC

VICDAC is the weight-control channel of a Ka-band vector modulator on IHP
SG13G2. It turns a 6-bit offset-binary code into the differential control
voltage Vc = outp - outn on the bases of the upper npn13G2 quad of a double
Gilbert cell. The quad multiplies by tanh(Vc/2VT), so Vc is made proportional to
VT: a PTAT unit current Iu = Iptat/200 flows through a feedback resistor
Rf = 9 Ru of the same rppd unit as the reference resistor R1 = 2 Ru, and

    Vc(code) = (2 code - 63) Iu Rf = (2 code - 63) (9 ln 8 / 400) VT

which gives +2.947 VT (weight 0.9, 76.2 mV at 27 C) at code 63 and -2.947 VT at
code 0. Sheet resistance and its temperature coefficient cancel.

## 1 Blocks

Figure 1 shows the channel. Leaf cells are xschem schematics in `xschem/`; the
levels above are SPICE in `spice/`.

    iptat --> vicdac_bias --iptat, vcasn--> vicdac_dac ==sump/sumn==> vicdac_tia (Rf, Cf) ==outp/outn==+==> quad bases
                  ^ pd           ^ code, mute                          ^ cmfb                        |
                  |              |                                     +---- vicdac_cmfb <-----------+
    en, clk, rst_n --> vicdac_seq --> vicdac_ls (x8) --> pd, mute           vicdac_mute (short, park) <-- vcm_ref

The blocks are listed in the following table.

| Cell | Contents |
|---|---|
| vicdac_bias | Iptat diode (the DAC gate line, biased through power-down), DAC cascode gate, op-amp rails, power-down cuts |
| vicdac_dac | 63 separate unit sinks of Iu with cascodes, one steering pair a bit, mute drivers that turn both switches on |
| vicdac_tia | Fully differential folded-cascode op-amp with its own first-stage common-mode loop, Miller-compensated class-A second stage whose drivers and sinks start together once the CMFB is up, Rf = 9 Ru and Cf |
| vicdac_cmfb | rppd sense resistors with cap_cmim bypass and an NMOS pair against vcm_ref, driving the second-stage sinks |
| vicdac_mute | Switch across outp and outn, and two pairs of switches that park both outputs on vcm_ref, one pair driven by pd and one by mute through a release delay of 10 to 20 ns |
| vicdac_ls | 1.2 V to 3.3 V level shifter with its input stage on vddd, one a digital input |
| vicdac_seq | Wake-up sequencer in SystemVerilog (`rtl/`), clock-gated by sg13g2_lgcp_1 |

## 2 Pins

The pins of `vicdac` are listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V, 0 | analog supply |
| vddd | supply | 1.2 V | level-shifter inputs and sequencer |
| iptat | in | about 0.9 V | PTAT reference current, 40 uA at 27 C, sunk into a diode |
| vcm_ref | in | 2.0 V | output common-mode reference, and the parking level while muted or powered down |
| code5..code0 | in | 1.2 V CMOS | offset binary, code 63 is +full scale |
| en, clk, rst_n | in | 1.2 V CMOS | enable, 100 MHz clock, asynchronous reset |
| count7..count0 | in | 1.2 V CMOS | mute hold in clock cycles, at least 30 (see below), 30 in every bench |
| outp, outn | out | 2.0 V common mode | Vc to the quad bases |
| ready | out | 1.2 V CMOS | high once mute is released; the outputs follow 10 to 20 ns later |

The outputs stay parked on vcm_ref from the enable edge until the end of the
mute hold, so the op-amp and the CMFB start against parked outputs. The
op-amp's drivers and sinks are held off until the CMFB is up, and then start
together, and the park opens 10 to 20 ns after the DAC has left mute. The hold
must therefore cover the bias start-up (300 ns at most), which needs a count of
at least 30 at 100 MHz; the sequencer does not enforce it. ready falls with en
at once. An en low pulse shorter than two clock periods may be missed by the
synchroniser; it mutes and parks the outputs while it lasts, and Vc then
settles again as after an unmute, without a new hold. A pulse that the
synchroniser takes keeps the outputs muted, asserts pd for one clock cycle and
starts a new hold. An unmute settles within about 117 ns: the wake-up time of
432 ns at slow_hot less the 315 ns to the end of the hold (CI run of commit
eb2fd96).

## 3 Use

The project needs the tools of the `chip` machine: ngspice, xschem, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl,
GNU make, Magic, KLayout's Python module (`$PYTHON_EXE`), the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command that judges every figure
against the locked limits in `signoff/vicdac.limits.toml`. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is
listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the
netlists, the layouts and the sequencer and runs the whole channel at the typical corner,
printing Vc through wake-up, the code step, mute and the second wake-up:

    make demo

The second builds everything and runs the project's tests, `signoff run` on
every configuration in `signoff/`, and prints the open items:

    make test

The sequencer is checked in Icarus by a self-checking bench around the
real-number model and by a reset test, on the RTL and on the gate netlist, that
counts unknown outputs. The sequencer bench of `signoff/vicdac.toml` runs both
and judges their two figures, and the following command runs them alone:

    make sequencer

The shortest bench of each block, and the function bench, at seven crossed
corners that the specification's ranges allow (slow and cold at 3.6 V, fast
and hot at 3.0 V, passives against transistors, fast and cold with best-case
passives, and the skewed MOS corners) is run by the following command, outside
CI; `doc/design_notes.rst` 2.11 and 2.16 record its earlier results, and 2.29
its run on the tree of commit e900bdd, in which only the shift of vcm_ref
(open at the four corners too) was missed.

    make crossed

The sequencer is taken through the stock OpenROAD flow of ihp-sg13g2 from
synthesis to a routed and filled layout in `build/flow/` by the following
command, which prints the figures of section 6. `make pictures` then redraws
`doc/vicdac_seq_layout.png` from its GDS.

    make flow

The datasheet, `doc/datasheet.rst`, takes its result tables and curves from a
finished `signoff run signoff/vicdac.toml` (by default the one in
`build/signoff/vicdac`, which `make test` leaves).
The following command redraws the curves with gnuplot, which it installs from
Debian's gnuplot-nox when it is missing, and rewrites the tables:

    make datasheet

## 4 Results

The figures below come from one run of `.ci/run` on commit e900bdd in a fresh
clone on 8 cores, in which every analog cell was simulated from its extracted
layout (capacitance only); the power and power-down benches also simulate the
synthesised sequencer's sg13g2 cells from their SPICE netlists, hence "met on
the schematic". The six cells' own configurations ended SIGNOFF PASS, and in
signoff/vicdac.toml every locked row was met; the three open project rows
stand in signoff/pending, and all four planted faults were caught. The run
took 1116 s (125 passed, 0 failed), within the aim of 20 minutes on 8 cores;
the channel's spec check took 1003 s and its planted faults 80 s
(`doc/design_notes.rst` 2.27). Each figure is the worst over the corners
listed; the limits are the specification's, except those of the project
rows. `doc/datasheet.rst` gives every row at every corner.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Output noise at 1 MHz, code 63 | 40 nV/rtHz | 23.046 nV/rtHz | slow_hot, of all four | met |
| Wake-up, enable to 0.8 mV of final | 1000 ns | 415.36 ns | slow_hot, of all four | met |
| Phase margin, worst of the three loops | 50 deg | 71.651 deg | slow_hot, of all four | met |
| Bias start-up, within 1 % | 300 ns | 238.15 ns | slow_cold, of all four | met |
| Weight drift, -40 and 85 C against 27 C | 5 % | 1.772 % | slow_cold, of all four | met |
| INL, 10 mismatch samples a corner | 0.5 LSB | 0.29576 LSB | slow_cold sample 9, of 40 | met |
| Supply power, 3.3 V, 27 C | 3.2 mW | 1.1455 mW | tt | met on the schematic |
| Power-down current, vdd and vddd | 1 uA | 0.8749 uA | fast_hot | met on the schematic |
| Model wake-up against the transistors | 10 % | 4.5343 % | fast_hot, of all four | met |
| Full-scale error against 2 x 2.944 VT | 2 % | 0.7189 % | tt | met |
| Function, worst checkpoint | 5 % of full scale | 1.3722 % | slow_cold, of all four | met |
| Sequencer bench, failed checks | 0 | 0 | Icarus | met |
| Reset test, unknown outputs | 0 | 0 | Icarus, RTL and gates | met |
| Route violations | 0 | 0 | OpenROAD flow | met |
| Worst slack at the slow corner, 5 % derate | 0 ns | 0.3041 ns | OpenROAD flow | met |
| Worst slack at the fast corner, 5 % derate | 0 ns | 0.0975 ns | OpenROAD flow | met |
| Loop budget, worst of the three loops (project row) | 60 deg | 71.651 deg | slow_hot, of all four | met |
| Quad Vce over the function run (project row) | 1.5 V | 1.2271 V | fast_hot, of all four | met |
| Output common-mode excursion after enable (project row) | 50 mV | 95.580 mV | slow_hot, of all four | open |
| Shift of vcm_ref after enable (project row) | 10 mV | 67.180 mV | fast_hot, of all four | open |
| Wrong-way excursion at unmute and code step (project row) | 1 LSB | 10.316 LSB | slow_cold, of all four | open |
| Code step 63 to 10 into 0.8 mV (project row) | 150 ns | 126.62 ns | tt, of all four | met |
| INL, nominal devices (project row) | 0.5 LSB | 0.0023925 LSB | tt | met |
| Model full-scale error (project row) | 2 % | 0.71889 % | tt | met |
| Integrated noise, 10 kHz to 10 MHz (stretch) | 150 uV | 69.563 uV | slow_hot, of all four | met |
| Mid-code offset sigma, 30 samples (stretch) | 1 mV | 0.62811 mV | tt | met |
| Full-scale error at -40 and 85 C (stretch) | 2 % | 1.221 % | tt temp=-40 | met |

The power-down current counts the synthesised sequencer as sg13g2 cells at
transistor level on vddd, with the 100 MHz clock running, averaged from 2.7 to
3.0 us of a cold start (`doc/design_notes.rst` 2.23). The open project rows
stand in `signoff/pending`. Every wake-up still moves the bench's vcm_ref
(2.0 V through 1 kohm, 10 pF), by up to 67 mV against 79 to 104 mV before the
start-up repair of plan change 3, and the code step from 63 to 10 still first
moves Vc the wrong way by 9 to 10 LSB (`doc/design_notes.rst` 2.19 and 2.21).
The code step settles within 127 ns at every corner since Rz went from 6.3 to
8.4 kohm (`doc/design_notes.rst` 2.28). The offset sigma of 0.628 mV is a new
draw of the same mismatch: the longer Rz renumbered the extracted op-amp's
instances, and ngspice draws mismatch in netlist order (0.804 mV on commit
5c29fa4).

The loop, noise, weight, transfer, offset and power benches take their
operating point from a Newton iteration seeded by a transient
(`scripts/seeded.tcl`): a first run is a transient from 0 V, limited in its
number of time points, that writes every node voltage at its end, and a
second run starts Newton's method from them as nodesets. ngspice's transient
operating point gave small-signal results that moved with the transient's
time step (`doc/design_notes.rst` 2.12 and 2.13), and no analysis after it
starts from its solution. The supply power adds the awake core's power at
its operating point and the synthesised sequencer's average power on the
100 MHz clock, from a transient of its cells alone (`doc/design_notes.rst`
2.27).

The INL comes from one continued DC sweep over the 64 codes
(`benches/transfer.sp`), in which every block of the channel, the level
shifters included, is in the path. A level-shifter latch folds on a DC path
from one state to the other, so while a code changes the bench holds each
bit's path, from the level shifter's input inverter to the DAC's switch
gates, with 1 S towards its new levels (rising nodes first, falling nodes in
two steps), and then lets go; Vc is read at that released point, where the
channel's own solution holds (`doc/design_notes.rst` 2.26). The offset bench
runs the same deck over codes 31 and 32.

## 5 Layout

The analog cells are drawn by one Magic script, `layout/vicdac_layout.tcl`,
from the kit's device generators. Each cell is a stack of device rows, each
inside its own substrate or nwell ring (the CMFB's capacitor row needs none),
with a channel of Metal3 tracks below and above it. An nwell ring is tied to
vdd unless its row names another supply, as the level shifter's input inverter
does with vddd. Sources and drains drop to the channel below on Metal2, gates
and resistor tops rise to the channel above, and nets that leave a channel run
on Metal4 trunks at the right edge, where the ports are labelled. The device
list and the rows are tables at the top of the script. The bias's unit array is
a table of letters there, one letter a unit, from which the script numbers the
units into the device list and the rows. The bias's mirror drains (na1, nb1)
are joined from row to row by Metal4 straps over the centre of the array
instead of trunks, which keeps their capacitance low. The DAC's unit array is
a grid of bit numbers in the script in the same way.

The matched devices are placed as follows.

| Cell | Devices | Placement |
|---|---|---|
| vicdac_tia | M1A, M1B | common-centroid quad, A B over B A, each quadrant 96u/3u in 12 fingers, one dummy at each end of both rows |
| vicdac_tia | MDXA, MDRA and MDXB, MDRB; MDTA and MDTB | mirrored about the quad |
| vicdac_tia | MNA, MNB | side by side between MNCA and MNCB |
| vicdac_tia | MSA, MSB | side by side between MXNA and MXNB |
| vicdac_tia | MFA, MFB | side by side between MFCA and MFCB, in the nwell row that ends with MXSA, MOA and MXSB, MOB |
| vicdac_tia | RFP1..9, RFN1..9 | interleaved segment by segment, one dummy Ru at each end, between CFP and CFN |
| vicdac_tia | CCA, CCB | side by side between RZA and RZB |
| vicdac_cmfb | M1, M2 | common-centroid quad with dummies, each quadrant 40u/2u in 4 fingers |
| vicdac_cmfb | RSP, RSN | four 15 um segments each, interleaved, one dummy at each end |
| vicdac_cmfb | CSP, CSN | side by side |
| vicdac_ls | MN1, MN2 and MP1, MP2 | side by side at the centre of their rows, MIN between MN1 and MN2 |
| vicdac_ls | MBN1, MON1 and MBN2, MON2; MBP1, MOP1 and MBP2, MOP2 | mirrored about the row centre, outside the latch pair |
| vicdac_ls | MIP | alone in its own nwell on vddd, apart from the vdd nwell |
| vicdac_mute | MMP, MMN | at the centre of their rows, MMN as two halves of one 5 um finger each |
| vicdac_mute | MPP, MPPM, MPN, MPNM and MNP, MNPM, MNN, MNNM | outp side left of the centre, outn side its mirror image on the right |
| vicdac_bias | MIN, MA, MB, MNE | one array of 16 x 19 separate 0.5u/10u units, symmetric about its centre, so that the centroids of the 200 MIN, 50 MA, 50 MB and 4 MNE units all lie there, inside a ring of 74 shorted dummy units. MA and MB are interleaved in the six centre columns, five or six of them in every row, with the MNE units in the centre row and MIN around them |
| vicdac_bias | MPA, MPC, MPD, MPE | side by side in the nwell row, between their cascodes |
| vicdac_dac | MU5..MU0 with MC5..MC0 | 8 x 8 common-centroid grid of places, each a cascode with its own unit sink to its right, ring of shorted dummy places round the grid |
| vicdac_dac | MSP5..MSP0 and MSN5..MSN0 | one row below the array in bit order from bit 5, the two switches of a bit side by side, mirrored about their bit node |
| vicdac_dac | MDAP5..MDDN0 | two rows below the switches in the same bit order, each bit's P driver beside its N driver |

No level-shifter device needs a dummy, because each device of a pair has its
partner's neighbours in mirror image. In the mute cell every switch terminal
on outp has a mirror-image counterpart on outn, and the extracted netlist gives
both outputs 23.9 um2 of source and drain diffusion. The wiring is not
mirrored: the tracks run to trunks at the right edge, so those of the outp
side are longer, and the extraction of `signoff run signoff/mute.toml` on
commit eadcf07, before the release delay was added, gave outp 37.2 fF of
wiring capacitance against 33.6 fF on outn.

The DAC's unit array follows the grid below, written as a table of bit numbers
at the top of the script (top row first, D for a dummy). Each bit's places are
point-symmetric about the centre of the array, so its centroid lies there,
except for bit 0, which shares the two places nearest the centre with the
dummy. Every unit and every cascode is its own device. The array rows keep one
pitch, because every channel of the cell holds at least six tracks below its
row and three above it.

    5 4 5 3 5 4 5 2
    4 5 1 5 3 5 4 5
    5 3 5 4 5 2 5 4
    4 5 3 5 0 5 4 5
    5 4 5 D 5 3 5 4
    4 5 2 5 4 5 3 5
    5 4 5 3 5 1 5 4
    2 5 4 5 3 5 4 5

The tracks of ioutp and ioutn start together at the left end of the switch
row and lie side by side in its channel, with the vss track beside ioutn and
bit 5's track beside ioutp. The extraction of `signoff run signoff/dac.toml`
on commit f0bbc43 gives ioutp 35.7 fF and ioutn 34.8 fF of wiring capacitance.

The following commands build the GDS files in `build/layout/` (Magic leaves
EXTBlock out of rppd, so `scripts/gds_extblock.py` adds it), redraw the
pictures in `doc/` and sign off each cell alone:

    make layout
    make pictures
    signoff run signoff/tia.toml
    signoff run signoff/cmfb.toml
    signoff run signoff/ls.toml
    signoff run signoff/mute.toml
    signoff run signoff/bias.toml
    signoff run signoff/dac.toml

Each configuration runs the kit's KLayout DRC, LVS against the xschem netlist,
capacitance extraction, and one row from `benches/supply.sp`, which runs the
whole channel with the extracted cell and reads the cell's supply current at
code 63. The row holds the cell to its current budget at the typical corner.
The plan gives the level shifters and the mute switches no current, so their
rows hold the static current of all eight shifters (vdd and vddd together)
to 1 nA and the supply current of the mute cell (its release-delay inverters
and the nwell of its switches) to 100 pA, both far below the channel's 0.5 uA
power-down budget. The DAC's row reads its full-scale
current at code 63, the sum of both outputs, through 0 V sources between the
DAC and the op-amp's summing nodes, against the DAC's 13 uA budget.
The op-amp's configuration also plants `tests/faults/pair_gates.patch`, which
puts the gates of one input-pair quadrant on the other summing node, and LVS
must refuse it. The results of the CI run of commit 8d94658 in a fresh clone
are listed in the following table; the currents are from the extracted cells,
and the sizes are the cells' bounding boxes.

| Cell | Size | DRC | LVS | Wiring capacitance | Supply current at tt | Limit |
|---|---|---|---|---|---|---|
| vicdac_tia | 147.7 x 256.8 um | clean | match | 1812 fF | 259.1 uA | 330 uA |
| vicdac_cmfb | 58.6 x 122.8 um | clean | match | 278 fF | 18.7 uA | 20 uA |
| vicdac_ls | 35.8 x 40.7 um | clean | match | 99 fF | 7.44 pA (eight cells) | 1 nA |
| vicdac_mute | 39.1 x 62.3 um | clean | match | 160 fF | 1.07 pA | 100 pA |
| vicdac_bias | 220.3 x 245.9 um | clean | match | 2865 fF | 55.7 uA | 60 uA |
| vicdac_dac | 178.5 x 187.7 um | clean | match | 2168 fF | 12.48 uA (both outputs) | 13 uA |

Most of the bias's wiring capacitance lies on iptat (2.35 pF with its
coupling), because every row of the array carries a Metal3 track of iptat for
the gates and one for the diode drains across its full width. The mirror
drains na1 and nb1 carry 0.20 pF each. The rails that run between the blocks
across the channel, and the level shifters' outputs to the DAC and the
switches, are not drawn, so their wiring is not in any extracted netlist.

## 6 Sequencer layout

The sequencer is placed and routed by the kit's stock OpenROAD flow at 100 MHz
with the settings and constraints in `flow/`. The flow repairs timing at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the sg13g2 cells and
keeps the and2 clock stop and sg13g2_lgcp_1 as the RTL places them. The `flow`
bench then times the final database at each corner alone, with only that
corner's Liberty, the flow's extracted parasitics and a 5 % derate on early
and late delays. Its figures from the CI run of commit eb2fd96 (the flow took
114 s with NUM_CORES=2 there) are listed in the following table.

| Row | Limit | Figure |
|---|---|---|
| Violations after detailed routing | at most 0 | 0 |
| Worst slack at the slow corner, setup or hold | at least 0 ns | 0.304 ns (hold) |
| Worst slack at the fast corner, setup or hold | at least 0 ns | 0.098 ns (hold) |

The worst setup slack is 5.45 ns at the slow corner. The router's own DRC
check of the final database finds no violation either. The die is 93.5 um
square and holds 75 cells besides fill, among them 11 flip-flops, 3 clock
buffers and 16 repair buffers (the flow's final report).
`doc/vicdac_seq_layout.png` shows the routed layout.

The power report of the fast corner gives a leakage of 29.7 nW for the
sequencer, and that of the slow corner, at 125 C, 62.2 nW. The kit has no fast
Liberty above -40 C, so neither figure stands for fast_hot, where the
power-down current of 0.775 uA in section 4 includes the sequencer at
transistor level.

## 7 Model

`model/vicdac_model.sv` is a real-number model of the channel for Icarus
Verilog. It contains the sequencer RTL with the kit's clock-gate cells and
updates Vc every 50 ps. Its ports are listed in the following table.

| Port | Direction | Type | Function |
|---|---|---|---|
| clk, rst_n, en | in | logic | as the channel's pins |
| count[7:0] | in | logic | mute hold in clock cycles |
| code[5:0] | in | logic | offset binary, code 63 is +full scale |
| vc | out | real | outp - outn in volts |
| pd, mute, ready | out | logic | the sequencer's outputs |

The static transfer follows the channel's equation,

    Vc = (2 code - 63) Iu Rf + offset,   Iu Rf = gain (9 ln 8 / 400) VT

with VT at the temperature given. While pd or mute is high, and until the bias
start-up time has passed after pd falls, Vc decays to zero with the mute
switch's time constant. Otherwise Vc follows this target as a second-order
system,

    d2Vc/dt2 = wn^2 (target - Vc) - 2 zeta wn dVc/dt

so a wake-up settles as an unmute after the sequencer's hold, and a code step
settles the same way.

Every parameter comes from the model bench, `scripts/model_bench.tcl` (bench
`model` in `signoff/vicdac.toml`), which simulates the channel on transistors
at each corner in three ngspice runs. The first two are the differential loop
of `benches/loop.sp`, with its operating point from a Newton iteration seeded
by a transient (`doc/design_notes.rst` 2.13). The second is the wake-up of `benches/wakeup.sp` (en at
500 ns, code 63, count 30, sequencer through d_cosim), continued by a code step
to 0 at 1.2 us and en low at 1.45 us. The parameters are listed in the
following table.

| Parameter | Figure | Taken from |
|---|---|---|
| TEMP_C | | the corner's temperature |
| FS_GAIN | gain | Vc at codes 63 and 0, span over 126 (9 ln 8 / 400) VT |
| OFFSET_MV | offset_mv | mean of Vc at codes 63 and 0 (printed as its magnitude) |
| T_BIAS_NS | t_bias_ns | pd release to every bias rail within 1 %, as the startup bench measures it |
| ZETA, F_NATURAL_MHZ | zeta, f_natural_mhz | second order with the overshoot and peak time of the step from the summing nodes to Vc, from an AC current driven into the summing nodes |
| TAU_MUTE_NS | tau_mute_ns | en fall to Vc at 1/e of its value at code 0 |

The loop's crossover and phase margin are printed too (f_cross_mhz, pm_deg),
but neither the two-pole loop that they describe nor the step of T / (1 + T)
settled as late as the transistors (`doc/design_notes.rst` 2.14). The bench
then runs the model with the same sequence and measures both wake-ups as `measure.tcl settle` does, from the
enable edge to Vc within 0.8 mV of its value at 1.2 us. The locked row
model_wakeup holds their difference (wakeup_error_pct) to 10 %. The
project row model_fs holds the model's Vc(63) - Vc(0) against 2 x 2.944 VT
to 2 % at tt; the transfer bench runs the model for it with the gain and
offset of its own DC sweep (`tclsh scripts/model_bench.tcl static`, figure
model_fs_error_pct), so that the planted fault that moves it reruns a DC sweep
rather than the model bench's transients.

The following table gives the bench's figures at the four corners from the CI
run of commit e900bdd, with every analog cell extracted. The offset was below
0.004 mV at every corner.

| Corner | gain | t_bias_ns | f_cross_mhz | pm_deg | zeta | f_natural_mhz | tau_mute_ns | t_wake_ns | t_wake_model_ns | wakeup_error_pct | fs_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9917 | 192.3 | 19.77 | 75.9 | 0.868 | 10.66 | 6.49 | 388.1 | 379.8 | 2.15 | 0.72 |
| slow_cold | 0.9853 | 238.2 | 17.11 | 79.2 | 0.899 | 8.82 | 7.65 | 411.3 | 399.2 | 2.95 | 1.37 |
| slow_hot | 0.9941 | 206.8 | 17.13 | 79.2 | 0.900 | 8.85 | 10.16 | 415.4 | 403.8 | 2.79 | 0.48 |
| fast_hot | 0.9961 | 169.0 | 20.31 | 72.8 | 0.819 | 12.76 | 5.91 | 406.8 | 388.4 | 4.53 | 0.28 |

The model settles earlier than the transistors at every corner, because it
leaves out the wrong-way excursion of Vc at a code step
(`doc/design_notes.rst` 2.21) and the op-amp's offset in mute.

`make model-run` runs the model alone with its default parameters, the figures
of tt, and writes `build/model/model.dat`.
