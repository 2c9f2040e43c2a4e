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
| vicdac_tia | Fully differential folded-cascode op-amp with its own first-stage common-mode loop, Miller-compensated class-A second stage, Rf = 9 Ru and Cf |
| vicdac_cmfb | rppd sense resistors with cap_cmim bypass and an NMOS pair against vcm_ref, driving the second-stage sinks |
| vicdac_mute | Switch across outp and outn, and switches that park both outputs on vcm_ref in power-down |
| vicdac_ls | 1.2 V to 3.3 V level shifter with its input stage on vddd, one a digital input |
| vicdac_seq | Wake-up sequencer in SystemVerilog (`rtl/`), clock-gated by sg13g2_lgcp_1 |

## 2 Pins

The pins of `vicdac` are listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V, 0 | analog supply |
| vddd | supply | 1.2 V | level-shifter inputs and sequencer |
| iptat | in | about 0.9 V | PTAT reference current, 40 uA at 27 C, sunk into a diode |
| vcm_ref | in | 2.0 V | output common-mode reference, and the parking level in power-down |
| code5..code0 | in | 1.2 V CMOS | offset binary, code 63 is +full scale |
| en, clk, rst_n | in | 1.2 V CMOS | enable, 100 MHz clock, asynchronous reset |
| count7..count0 | in | 1.2 V CMOS | mute hold in clock cycles, 30 in every bench |
| outp, outn | out | 2.0 V common mode | Vc to the quad bases |
| ready | out | 1.2 V CMOS | high once mute is released |

## 3 Use

The project needs the tools of the `chip` machine: ngspice, xschem, Icarus
Verilog, Yosys, Tcl, GNU make, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), and `signoff`, the sign-off command that judges every figure
against the locked limits in `signoff/vicdac.limits.toml`. Only a run whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is
listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the
netlists and the sequencer and runs the whole channel at the typical corner,
printing Vc through wake-up, the code step, mute and the second wake-up:

    make demo

The second builds everything and runs the project's tests, `signoff run` on
every configuration in `signoff/`, and prints the open items:

    make test

## 4 Results

Results are filled in from the sign-off run named in each row.
