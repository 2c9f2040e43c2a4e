# ==============================================================================
# vicdac_layout.tcl  Analog cell layouts from kit devices
# ==============================================================================

# Every coordinate is in Magic's internal unit of 5 nm; the tables are in um.
snap internal
units internal
drc off

proc um {value} { return [expr {int(round($value * 200))}] }

# ------------------------------------------------------------------------------
# Devices of vicdac_tia
# ------------------------------------------------------------------------------

# MOS rows give total width, length, fingers and the nets {d g s}; resistors and
# MIM capacitors give w, l and the nets {top bottom}. A MIM's top plate is its
# first net. Each half of the input pair is drawn as two quadrants.
set tia_devices {
    M1A_1  nmos  96     3     12 {fa     sump   tail}
    M1A_2  nmos  96     3     12 {fa     sump   tail}
    M1B_1  nmos  96     3     12 {fb     sumn   tail}
    M1B_2  nmos  96     3     12 {fb     sumn   tail}
    DQ1    nmos  8      3     1  {vss    vss    vss}
    DQ2    nmos  8      3     1  {vss    vss    vss}
    DQ3    nmos  8      3     1  {vss    vss    vss}
    DQ4    nmos  8      3     1  {vss    vss    vss}
    MTC    nmos  120    2     6  {tail   vcnt   t1}
    MT     nmos  92     4     4  {t1     vbn    vss}
    MNCA   nmos  6.25   0.5   1  {o1a    vcn    na}
    MNA    nmos  12.5   2     2  {na     vbn    vss}
    MNCB   nmos  6.25   0.5   1  {o1b    vcn    nb}
    MNB    nmos  12.5   2     2  {nb     vbn    vss}
    MDXA   nmos  10     4     1  {vdd    o1a    da}
    MDRA   nmos  10     4     1  {cm1o   vref1  da}
    MDTA   nmos  10     2     1  {da     vbn    vss}
    MDXB   nmos  10     4     1  {vdd    o1b    db}
    MDRB   nmos  10     4     1  {cm1o   vref1  db}
    MDTB   nmos  10     2     1  {db     vbn    vss}
    MRC    nmos  10     1     1  {vref1  vcn    r1}
    MRN    nmos  10     2     1  {r1     vbn    vss}
    MSA    nmos  15.5   2     2  {outn   vcmfb  sna}
    MSB    nmos  15.5   2     2  {outp   vcmfb  snb}
    MEN    nmos  0.5    2     1  {enw    vcmfb  vss}
    MXNA   nmos  4      0.5   1  {o1a    enb    vref1}
    MXNB   nmos  4      0.5   1  {o1b    enb    vref1}
    MFA    pmos  38     2     4  {fa     cm1i   vdd}
    MFCA   pmos  20     0.5   2  {o1a    vcp    fa}
    MFB    pmos  38     2     4  {fb     cm1i   vdd}
    MFCB   pmos  20     0.5   2  {o1b    vcp    fb}
    MDIO   pmos  8.9    2     1  {cm1o   cm1o   vdd}
    MREP   pmos  5      1     1  {vref1  vref1  vdd}
    MXSA   pmos  20     0.45  2  {sa     enb    vdd}
    MOA    pmos  38     1     4  {outn   o1a    sa}
    MXSB   pmos  20     0.45  2  {sb     enb    vdd}
    MOB    pmos  38     1     4  {outp   o1b    sb}
    MXE    pmos  2      0.5   1  {enw    pdb    vdd}
    MTSA   nmos  8      0.45  1  {sna    en     vss}
    MTSB   nmos  8      0.45  1  {snb    en     vss}
    MI1N   nmos  0.5    0.45  1  {en     enw    vss}
    MI2N   nmos  1      0.45  1  {enb    en     vss}
    MEK    nmos  0.5    4     1  {enw    vbn    vss}
    MI1P   pmos  1      0.45  1  {en     enw    vdd}
    MXC    pmos  2      0.5   1  {cm1o   pdb    vdd}
    MI2P   pmos  2      0.45  1  {enb    en     vdd}
    RTG1   rppd  0.5    40    1  {vcn    rtg1}
    RTG2   rppd  0.5    40    1  {rtg2   rtg1}
    RTG3   rppd  0.5    40    1  {rtg2   rtg3}
    RTG4   rppd  0.5    40    1  {vcnt   rtg3}
    CCA    cmim  48     48    1  {o1a    za}
    CCB    cmim  48     48    1  {o1b    zb}
    CFP    cmim  34     34    1  {fbp    sump}
    CFN    cmim  34     34    1  {fbn    sumn}
    RZA    rppd  1      32    1  {za     outn}
    RZB    rppd  1      32    1  {zb     outp}
    DR1    rppd  1      2.35  1  {vss    vss}
    DR2    rppd  1      2.35  1  {vss    vss}
    RFP1   rppd  1      2.35  1  {sump   rfp1}
    RFP2   rppd  1      2.35  1  {rfp2   rfp1}
    RFP3   rppd  1      2.35  1  {rfp2   rfp3}
    RFP4   rppd  1      2.35  1  {rfp4   rfp3}
    RFP5   rppd  1      2.35  1  {rfp4   rfp5}
    RFP6   rppd  1      2.35  1  {rfp6   rfp5}
    RFP7   rppd  1      2.35  1  {rfp6   rfp7}
    RFP8   rppd  1      2.35  1  {rfp8   rfp7}
    RFP9   rppd  1      2.35  1  {rfp8   fbp}
    RFN1   rppd  1      2.35  1  {sumn   rfn1}
    RFN2   rppd  1      2.35  1  {rfn2   rfn1}
    RFN3   rppd  1      2.35  1  {rfn2   rfn3}
    RFN4   rppd  1      2.35  1  {rfn4   rfn3}
    RFN5   rppd  1      2.35  1  {rfn4   rfn5}
    RFN6   rppd  1      2.35  1  {rfn6   rfn5}
    RFN7   rppd  1      2.35  1  {rfn6   rfn7}
    RFN8   rppd  1      2.35  1  {rfn8   rfn7}
    RFN9   rppd  1      2.35  1  {rfn8   fbn}
}

# Rows from bottom to top, each with its tie: ptap and nwell rings for thick
# oxide devices, sub for resistors, none for capacitors alone. Rows are centred,
# so the input-pair quadrants line up when the devices beside them mirror.
set tia_rows {
    {sub    CFP DR1 RFP1 RFN1 RFP2 RFN2 RFP3 RFN3 RFP4 RFN4 RFP5 RFN5 RFP6 RFN6
            RFP7 RFN7 RFP8 RFN8 RFP9 RFN9 DR2 CFN}
    {ptap   MDXA MDRA DQ3 M1B_2 M1A_2 DQ4 MDRB MDXB}
    {ptap   MDTA DQ1 M1A_1 M1B_1 DQ2 MDTB}
    {ptap   MTC MNCA MNA MNB MNCB MXNA MSA MSB MXNB MRC MRN MEN MT}
    {ptap   MEK MI1N MI2N MTSA MTSB}
    {nwell  MOA MXSA MDIO MXE MFCA MFA MFB MFCB MREP MXSB MOB}
    {nwell  MI1P MI2P MXC}
    {sub    RTG1 RTG2 RZA CCA CCB RZB RTG3 RTG4}
}

set tia_ports {vdd vss sump sumn fbp fbn outp outn vcmfb cm1o cm1i pd pdb vbn vcn vcp}

# ------------------------------------------------------------------------------
# Devices of vicdac_cmfb
# ------------------------------------------------------------------------------

# Each sense resistor is four segments of 15 um in series.
set cmfb_devices {
    M1_1   nmos  40     2     4  {c1     sense    ct}
    M1_2   nmos  40     2     4  {c1     sense    ct}
    M2_1   nmos  40     2     4  {c2     vcm_ref  ct}
    M2_2   nmos  40     2     4  {c2     vcm_ref  ct}
    DP1    nmos  10     2     1  {vss    vss      vss}
    DP2    nmos  10     2     1  {vss    vss      vss}
    DP3    nmos  10     2     1  {vss    vss      vss}
    DP4    nmos  10     2     1  {vss    vss      vss}
    MTC    nmos  6      0.5   1  {ct     vcn      ct1}
    MT     nmos  6      1     1  {ct1    vbn      vss}
    MN     nmos  1.6    2     1  {vcmfb  vcmfb    vss}
    MX1    nmos  2      0.5   1  {vcmfb  pd       vss}
    MP1    pmos  3      1     1  {c1     c1       vdd}
    MP2    pmos  3      1     1  {c2     c2       vdd}
    MP3    pmos  3      1     1  {vcmfb  c1       vdd}
    MX2    pmos  2      0.5   1  {c1     pdb      vdd}
    CSP    cmim  20     20    1  {outp   sense}
    CSN    cmim  20     20    1  {outn   sense}
    DS1    rppd  0.5    15    1  {vss    vss}
    DS2    rppd  0.5    15    1  {vss    vss}
    RSP1   rppd  0.5    15    1  {outp   rsp1}
    RSP2   rppd  0.5    15    1  {rsp2   rsp1}
    RSP3   rppd  0.5    15    1  {rsp2   rsp3}
    RSP4   rppd  0.5    15    1  {sense  rsp3}
    RSN1   rppd  0.5    15    1  {outn   rsn1}
    RSN2   rppd  0.5    15    1  {rsn2   rsn1}
    RSN3   rppd  0.5    15    1  {rsn2   rsn3}
    RSN4   rppd  0.5    15    1  {sense  rsn3}
}

set cmfb_rows {
    {none   CSP CSN}
    {sub    DS1 RSP1 RSN1 RSP2 RSN2 RSP3 RSN3 RSP4 RSN4 DS2}
    {ptap   DP3 M2_2 M1_2 DP4}
    {ptap   DP1 M1_1 M2_1 DP2}
    {ptap   MX1 MTC MT MN}
    {nwell  MP3 MP1 MP2 MX2}
}

set cmfb_ports {vdd vss outp outn vcm_ref vcmfb pd pdb vbn vcn}

# ------------------------------------------------------------------------------
# Devices of vicdac_ls
# ------------------------------------------------------------------------------

set ls_devices {
    MIN    nmos  1      0.45  1  {inb     in       vss}
    MN1    nmos  2      0.45  1  {latchb  in       vss}
    MN2    nmos  2      0.45  1  {latch   inb      vss}
    MBN1   nmos  0.3    0.45  1  {bufb    latch    vss}
    MBN2   nmos  0.3    0.45  1  {buf     latchb   vss}
    MON1   nmos  1      0.45  1  {out     bufb     vss}
    MON2   nmos  1      0.45  1  {outb    buf      vss}
    MP1    pmos  0.3    1     1  {latchb  latch    vdd}
    MP2    pmos  0.3    1     1  {latch   latchb   vdd}
    MBP1   pmos  0.6    0.45  1  {bufb    latch    vdd}
    MBP2   pmos  0.6    0.45  1  {buf     latchb   vdd}
    MOP1   pmos  2      0.45  1  {out     bufb     vdd}
    MOP2   pmos  2      0.45  1  {outb    buf      vdd}
    MIP    pmos  2      0.45  1  {inb     in       vddd}
}

# The latch pairs sit mirrored about the row centre, with the buffers outside
# them. The input inverter's pmos has its own nwell on vddd.
set ls_rows {
    {ptap        MON1 MBN1 MN1 MIN MN2 MBN2 MON2}
    {nwell       MOP1 MBP1 MP1 MP2 MBP2 MOP2}
    {nwell:vddd  MIP}
}

set ls_ports {vdd vddd vss in out outb}

# ------------------------------------------------------------------------------
# Devices of vicdac_mute
# ------------------------------------------------------------------------------

# The outp side is on the left and the outn side on the right, its mirror: a
# one-finger switch of outn lists its source first. A switch across outp and
# outn mirrors onto itself with an odd finger count (MMP). MMN has two fingers
# in the schematic and is drawn as two halves of one finger each, because two
# fingers side by side put outp on both ends.
set mute_devices {
    MMP    pmos  50     0.45  5  {outp     muteb_d  outn}
    MMN_1  nmos  5      0.45  1  {outp     mute_d   outn}
    MMN_2  nmos  5      0.45  1  {outp     mute_d   outn}
    MPP    pmos  10     0.45  2  {outp     pdb    vcm_ref}
    MNP    pmos  10     0.45  2  {outn     pdb    vcm_ref}
    MPPM   pmos  10     0.45  2  {outp     muteb_d  vcm_ref}
    MNPM   pmos  10     0.45  2  {outn     muteb_d  vcm_ref}
    MPN    nmos  4      0.45  1  {outp     pd     vcm_ref}
    MNN    nmos  4      0.45  1  {vcm_ref  pd     outn}
    MPNM   nmos  4      0.45  1  {outp     mute_d   vcm_ref}
    MNNM   nmos  4      0.45  1  {vcm_ref  mute_d   outn}
    MRN    nmos  1      0.45  1  {slow     mute     vss}
    MRC    nmos  2      2     1  {vss      slow     vss}
    MBN    nmos  0.5    0.45  1  {mutebn_d slow     vss}
    MCN    nmos  2      0.45  1  {muteb_d  mutebn_d vss}
    MDN    nmos  0.3    1     1  {mute_d   muteb_d  vss}
    MRP    pmos  0.3    4     1  {slow     mute     vdd}
    MBP    pmos  1      0.45  1  {mutebn_d slow     vdd}
    MCP    pmos  0.3    1     1  {muteb_d  mutebn_d vdd}
    MDP    pmos  4      0.45  1  {mute_d   muteb_d  vdd}
}

set mute_rows {
    {ptap   MPNM MPN MMN_1 MMN_2 MNN MNNM}
    {nwell  MPPM MPP MMP MNP MNPM}
    {ptap   MRN MRC MBN MCN MDN}
    {nwell  MRP MBP MCP MDP}
}

set mute_ports {vdd vss outp outn vcm_ref mute pd pdb}

# ------------------------------------------------------------------------------
# Devices of vicdac_bias
# ------------------------------------------------------------------------------

set bias_devices {
    MAS    nmos  2      0.5   1  {vbp    pdb    na1}
    MBS    nmos  2      0.5   1  {vcp    pdb    nb1}
    MNCC   nmos  10     0.5   1  {vbn    vcn    nc1}
    MNC    nmos  10     1     1  {nc1    vbn    vss}
    MND    nmos  1      2     1  {vcn    vcn    vss}
    MXN1   nmos  2      0.5   1  {vbn    pd     vss}
    MXN2   nmos  2      0.5   1  {vcn    pd     vss}
    MXN3   nmos  2      0.5   1  {vcasn  pd     vss}
    MPA    pmos  10     2     1  {pa1    vbp    vdd}
    MPAC   pmos  5      0.5   1  {vbp    vcp    pa1}
    MPB    pmos  2      2     1  {vcp    vcp    vdd}
    MPC    pmos  20     2     2  {pc1    vbp    vdd}
    MPCC   pmos  10     0.5   1  {vbn    vcp    pc1}
    MPD    pmos  10     2     1  {pd1    vbp    vdd}
    MPDC   pmos  5      0.5   1  {vcn    vcp    pd1}
    MPE    pmos  5      2     1  {pe1    vbp    vdd}
    MPEC   pmos  2.5    0.5   1  {vcasn  vcp    pe1}
    MXP1   pmos  2      0.5   1  {vbp    pdb    vdd}
    MXP2   pmos  2      0.5   1  {vcp    pdb    vdd}
}

# Unit array of 0.5u/10u NMOS, one row of letters for each row of units, from
# bottom to top. The interior is symmetric about its centre, so the centroid of
# every group lies there. The mirror units sit in the six centre columns, so the
# tracks of na1 and nb1 stay short, and each row holds units of both mirrors and
# of the diode, so every row has the same channels and the rows keep one pitch.
# The centre row carries the vcasn units and one track more on each side, which
# keeps it centred.
set bias_units {
    N  MIN  {iptat  iptat  vss}
    A  MA   {na1    iptat  vss}
    B  MB   {nb1    iptat  vss}
    E  MNE  {vcasn  vcasn  vss}
    D  DU   {vss    vss    vss}
}

set bias_array {
    DDDDDDDDDDDDDDDDDD
    DNNNNNABABABNNNNND
    DNNNNNABANBANNNNND
    DNNNNNBABNABNNNNND
    DNNNNNABABABNNNNND
    DNNNNNABANBANNNNND
    DNNNNNBABNABNNNNND
    DNNNNNABABABNNNNND
    DNNNNNABANBANNNNND
    DNNNNNBABNABNNNNND
    DNNNNBAEEEEABNNNND
    DNNNNNBANBABNNNNND
    DNNNNNABNABANNNNND
    DNNNNNBABABANNNNND
    DNNNNNBANBABNNNNND
    DNNNNNABNABANNNNND
    DNNNNNBABABANNNNND
    DNNNNNBANBABNNNNND
    DNNNNNABNABANNNNND
    DNNNNNBABABANNNNND
    DDDDDDDDDDDDDDDDDD
}

# Each unit is its own instance, so each draws its own mismatch.
foreach {letter prefix nets} $bias_units {
    set bias_unit($letter) [list $prefix $nets]
    set count($letter) 0
}
set bias_rows {}
foreach line $bias_array {
    set row ptap
    foreach letter [split $line ""] {
        lassign $bias_unit($letter) prefix nets
        set name ${prefix}_$count($letter)
        incr count($letter)
        lappend bias_devices $name nmos 0.5 10 1 $nets
        lappend row $name
    }
    lappend bias_rows $row
}

lappend bias_rows \
    {ptap   MXN1 MXN2 MNCC MNC MAS MBS MND MXN3} \
    {nwell  MXP1 MPAC MPB MPE MPA MPC MPD MPCC MPDC MPEC MXP2}

set bias_ports {vdd vss iptat pd pdb vcasn vbn vcn vcp}

# The mirror drains are joined over the two centre columns of the array.
set bias_straps {na1 -5.74 nb1 5.74}

# ------------------------------------------------------------------------------
# Devices of vicdac_dac
# ------------------------------------------------------------------------------

# Unit array, top row first. Each digit is the bit whose unit sink and cascode
# sit at that place, and D is a shorted dummy. Every bit is point-symmetric
# about the centre, except that bit 0 and the dummy share the two places
# nearest it. A ring of dummies is added round the grid.
set dac_grid {
    5 4 5 3 5 4 5 2
    4 5 1 5 3 5 4 5
    5 3 5 4 5 2 5 4
    4 5 3 5 0 5 4 5
    5 4 5 D 5 3 5 4
    4 5 2 5 4 5 3 5
    5 4 5 3 5 1 5 4
    2 5 4 5 3 5 4 5
}

# Steering pairs and switch drivers. An N switch lists its source first, so
# the two switches of a bit mirror about their common bit node.
set dac_devices {
    MSP5    nmos  1.4   5.6   1  {ioutp    gatep5   bit5}
    MSN5    nmos  1.4   5.6   1  {bit5     gaten5   ioutn}
    MSP4    nmos  0.7   5.6   1  {ioutp    gatep4   bit4}
    MSN4    nmos  0.7   5.6   1  {bit4     gaten4   ioutn}
    MSP3    nmos  0.35  5.6   1  {ioutp    gatep3   bit3}
    MSN3    nmos  0.35  5.6   1  {bit3     gaten3   ioutn}
    MSP2    nmos  0.3   10    1  {ioutp    gatep2   bit2}
    MSN2    nmos  0.3   10    1  {bit2     gaten2   ioutn}
    MSP1    nmos  0.3   10    1  {ioutp    gatep1   bit1}
    MSN1    nmos  0.3   10    1  {bit1     gaten1   ioutn}
    MSP0    nmos  0.3   10    1  {ioutp    gatep0   bit0}
    MSN0    nmos  0.3   10    1  {bit0     gaten0   ioutn}
    MDAP5   pmos  0.5   0.45  1  {gatep5   db5      vdd}
    MDBP5   pmos  0.5   0.45  1  {gatep5   muteb    vdd}
    MDCP5   nmos  0.5   0.45  1  {gatep5   db5      stackp5}
    MDDP5   nmos  0.5   0.45  1  {stackp5  muteb    vss}
    MDAN5   pmos  0.5   0.45  1  {gaten5   d5       vdd}
    MDBN5   pmos  0.5   0.45  1  {gaten5   muteb    vdd}
    MDCN5   nmos  0.5   0.45  1  {gaten5   d5       stackn5}
    MDDN5   nmos  0.5   0.45  1  {stackn5  muteb    vss}
    MDAP4   pmos  0.5   0.45  1  {gatep4   db4      vdd}
    MDBP4   pmos  0.5   0.45  1  {gatep4   muteb    vdd}
    MDCP4   nmos  0.5   0.45  1  {gatep4   db4      stackp4}
    MDDP4   nmos  0.5   0.45  1  {stackp4  muteb    vss}
    MDAN4   pmos  0.5   0.45  1  {gaten4   d4       vdd}
    MDBN4   pmos  0.5   0.45  1  {gaten4   muteb    vdd}
    MDCN4   nmos  0.5   0.45  1  {gaten4   d4       stackn4}
    MDDN4   nmos  0.5   0.45  1  {stackn4  muteb    vss}
    MDAP3   pmos  0.5   0.45  1  {gatep3   db3      vdd}
    MDBP3   pmos  0.5   0.45  1  {gatep3   muteb    vdd}
    MDCP3   nmos  0.5   0.45  1  {gatep3   db3      stackp3}
    MDDP3   nmos  0.5   0.45  1  {stackp3  muteb    vss}
    MDAN3   pmos  0.5   0.45  1  {gaten3   d3       vdd}
    MDBN3   pmos  0.5   0.45  1  {gaten3   muteb    vdd}
    MDCN3   nmos  0.5   0.45  1  {gaten3   d3       stackn3}
    MDDN3   nmos  0.5   0.45  1  {stackn3  muteb    vss}
    MDAP2   pmos  0.5   0.45  1  {gatep2   db2      vdd}
    MDBP2   pmos  0.5   0.45  1  {gatep2   muteb    vdd}
    MDCP2   nmos  0.5   0.45  1  {gatep2   db2      stackp2}
    MDDP2   nmos  0.5   0.45  1  {stackp2  muteb    vss}
    MDAN2   pmos  0.5   0.45  1  {gaten2   d2       vdd}
    MDBN2   pmos  0.5   0.45  1  {gaten2   muteb    vdd}
    MDCN2   nmos  0.5   0.45  1  {gaten2   d2       stackn2}
    MDDN2   nmos  0.5   0.45  1  {stackn2  muteb    vss}
    MDAP1   pmos  0.5   0.45  1  {gatep1   db1      vdd}
    MDBP1   pmos  0.5   0.45  1  {gatep1   muteb    vdd}
    MDCP1   nmos  0.5   0.45  1  {gatep1   db1      stackp1}
    MDDP1   nmos  0.5   0.45  1  {stackp1  muteb    vss}
    MDAN1   pmos  0.5   0.45  1  {gaten1   d1       vdd}
    MDBN1   pmos  0.5   0.45  1  {gaten1   muteb    vdd}
    MDCN1   nmos  0.5   0.45  1  {gaten1   d1       stackn1}
    MDDN1   nmos  0.5   0.45  1  {stackn1  muteb    vss}
    MDAP0   pmos  0.5   0.45  1  {gatep0   db0      vdd}
    MDBP0   pmos  0.5   0.45  1  {gatep0   muteb    vdd}
    MDCP0   nmos  0.5   0.45  1  {gatep0   db0      stackp0}
    MDDP0   nmos  0.5   0.45  1  {stackp0  muteb    vss}
    MDAN0   pmos  0.5   0.45  1  {gaten0   d0       vdd}
    MDBN0   pmos  0.5   0.45  1  {gaten0   muteb    vdd}
    MDCN0   nmos  0.5   0.45  1  {gaten0   d0       stackn0}
    MDDN0   nmos  0.5   0.45  1  {stackn0  muteb    vss}
}

# Drivers below the switches, each bit's P side beside its N side
set dac_rows [list \
    [list nwell {*}[concat {*}[lmap bit {5 4 3 2 1 0} {list MDAP$bit MDBP$bit MDAN$bit MDBN$bit}]]] \
    [list ptap  {*}[concat {*}[lmap bit {5 4 3 2 1 0} {list MDCP$bit MDDP$bit MDCN$bit MDDN$bit}]]] \
    [list ptap  {*}[concat {*}[lmap bit {5 4 3 2 1 0} {list MSP$bit MSN$bit}]]]]

# Unit array rows, bottom first. Each place holds a cascode with its unit sink
# to the right, joined in the channel below.
set grid [lmap line [split [string trim $dac_grid] \n] {string trim $line}]
set ring [lrepeat [expr {[llength [lindex $grid 0]] + 2}] D]
set dummies 0
array unset units
foreach line [lreverse [list $ring {*}[lmap line $grid {list D {*}$line D}] $ring]] {
    set row ptap
    foreach bit $line {
        if {$bit eq "D"} {
            incr dummies
            set cascode MCD$dummies
            set unit    MUD$dummies
            lappend dac_devices \
                $cascode nmos 0.5 1  1 {vss vss vss} \
                $unit    nmos 0.5 10 1 {vss vss vss}
        } else {
            set index [expr {[incr units($bit)] - 1}]
            set cascode MC${bit}_$index
            set unit    MU${bit}_$index
            set node    unit${bit}_$index
            lappend dac_devices \
                $cascode nmos 0.5 1  1 [list bit$bit vcasn $node] \
                $unit    nmos 0.5 10 1 [list $node iptat vss]
        }
        lappend row $cascode $unit
    }
    lappend dac_rows $row
}

set dac_ports {vdd vss iptat vcasn d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0
               mute muteb ioutp ioutn}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set rule(gap)        [um 0.8]   ;# between device cells in a row
set rule(margin)     [um 0.8]   ;# devices to the inner edge of their ring
set rule(ring)       [um 0.4]
set rule(well)       [um 0.7]   ;# nwell beyond its ring
set rule(offset)     [um 0.8]   ;# first track from the row
set rule(pitch)      [um 0.7]   ;# channel tracks
set rule(span)       [um 0.9]   ;# end to start of two nets on one track
set rule(track)      [um 0.3]
set rule(drop)       [um 0.2]
set rule(via)        [um 0.3]
set rule(clear)      [um 0.6]   ;# free space between channels and rings
set rule(trunk)      [um 0.3]
set rule(supply)     [um 1.0]   ;# vdd and vss trunks
set rule(trunkspace) [um 0.6]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x - $half + $size}] [expr {$y - $half + $size}]
}

# The box must be set in a freshly loaded cell before findlabel can move it.
proc label_at {cellname name} {
    load $cellname
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x y
    return [list $x $y]
}

# ------------------------------------------------------------------------------
# Device cells and their terminals
# ------------------------------------------------------------------------------

# The generators are asked once for each set of parameters.
proc generate {device args} {
    global generated
    if {![info exists generated([list $device {*}$args])]} {
        set generated([list $device {*}$args]) \
            [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $generated([list $device {*}$args])
}

# Each terminal is {net side x y layer}: side is up or down, the channel that
# the terminal is wired to, and layer is the metal of its vertical drop. The
# gates of a MOS are joined in the channel above it, because the generator's
# gate strap sits 0.15 um from the source and drain Metal2 (M2.b).
#
# Below 0.4 um a finger's source and drain Metal1 is under the minimum area
# (M1.d), and at L = 0.45 um its corner lies 0.17 um from the gate contact's
# Metal1 (M1.b). Such devices get their gate contact 0.1 um further out and
# their source and drain Metal1 lengthened away from it, painted into the
# generated cell.
proc make_device {kind w l nf nets} {
    switch $kind {
        nmos - pmos {
            set finger [expr {double($w) / $nf}]
            set narrow [expr {$finger < 0.4}]
            set options [expr {$narrow ? {gate_to_polycont 0.32} : {}}]
            set cellname [generate sg13_hv_$kind \
                w $finger l $l nf $nf guard 0 topc 1 botc 0 conn_gates 0 {*}$options]
            lassign $nets drain gate source
            set pitch [um [expr {$l + 0.38}]]
            set terminals {}
            set y [lindex [label_at $cellname [expr {$nf == 1 ? "D" : "D0"}]] 1]
            for {set i 0} {$i <= $nf} {incr i} {
                set x [expr {round(($i - $nf / 2.0) * $pitch)}]
                set net [expr {$i % 2 ? $source : $drain}]
                lappend terminals [list $net down $x $y m2]
                if {$narrow} {
                    rect m1 [expr {$x - [um 0.15]}] [expr {$y - [um 0.225]}] \
                        [expr {$x + [um 0.15]}] [expr {$y + [um 0.105]}]
                }
            }
            set y [lindex [label_at $cellname [expr {$nf == 1 ? "G" : "G0"}]] 1]
            for {set i 0} {$i < $nf} {incr i} {
                set x [expr {round(($i + 0.5 - $nf / 2.0) * $pitch)}]
                lappend terminals [list $gate up $x $y m2]
            }
        }
        rppd {
            set cellname [generate rppd \
                w $w l $l guard 0 bar 0]
            lassign [label_at $cellname R1] x y
            set terminals [list [list [lindex $nets 0] up $x $y m2]]
            lassign [label_at $cellname R2] x y
            lappend terminals [list [lindex $nets 1] down $x $y m2]
        }
        cmim {
            set cellname [generate cap_cmim w $w l $l]
            load $cellname
            select top cell
            lassign [box values] x1 y1 x2 y2
            set top [expr {$y2 + [um 1.2]}]
            set bottom [expr {$y1 - [um 0.8]}]
            set terminals [list [list [lindex $nets 0] up 0 $top m4] \
                [list [lindex $nets 1] down 0 $bottom m4]]
        }
    }
    load $cellname
    select top cell
    return [list $cellname [box values] $terminals]
}

# The MIM plates are brought out beside the capacitor: the bottom plate on a
# Metal5 tab below it, the top plate on a TopMetal1 tab above it, each down to
# Metal4.
proc cap_tabs {x y bbox} {
    lassign $bbox x1 y1 x2 y2
    set bottom [expr {$y + $y1 - [um 0.8]}]
    rect m5 [expr {$x - [um 0.5]}] [expr {$bottom - [um 0.5]}] \
        [expr {$x + [um 0.5]}] [expr {$y + $y1 + [um 0.5]}]
    square via4 $x $bottom [um 0.4]
    set top [expr {$y + $y2 + [um 1.2]}]
    rect m6 [expr {$x - [um 1.0]}] $y [expr {$x + [um 1.0]}] [expr {$top + [um 0.9]}]
    square via5 $x $top [um 0.9]
    square via4 $x $top [um 0.4]
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Left-edge packing of the nets of one channel onto tracks. A net that has a
# trunk runs to the right edge of the cell, a strapped net reaches its strap,
# and a net in starts begins at the place given there.
proc pack {terminals trunks {starts {}}} {
    global rule straps
    set spans {}
    foreach net [lsort -unique [lmap t $terminals {lindex $t 0}]] {
        set xs [lmap t $terminals {
            if {[lindex $t 0] ne $net} continue
            lindex $t 2
        }]
        if {[dict exists $straps $net]} {
            lappend xs [dict get $straps $net]
        }
        set low [expr {[dict exists $starts $net] ? [dict get $starts $net] :
            [tcl::mathfunc::min {*}$xs]}]
        set high [expr {$net in $trunks ? 1e12 : [tcl::mathfunc::max {*}$xs]}]
        lappend spans [list $net $low $high]
    }
    set ends {}
    set tracks {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net low high
        set index 0
        while {$index < [llength $ends] &&
               [lindex $ends $index] + $rule(span) > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set tracks $net $index
    }
    return [list $tracks [llength $ends]]
}

# Draws the drops of one channel and records its tracks for the trunks.
proc wire_channel {terminals tracks side edge {starts {}}} {
    global rule wires
    set sign [expr {$side eq "down" ? -1 : 1}]
    dict for {net x} $starts {
        if {[dict exists $tracks $net]} {
            set track [expr {$edge + $sign * ($rule(offset) + [dict get $tracks $net] * $rule(pitch))}]
            dict lappend wires $net [list $track $x]
        }
    }
    foreach terminal $terminals {
        lassign $terminal net - x y layer
        set track [expr {$edge + $sign * ($rule(offset) + [dict get $tracks $net] * $rule(pitch))}]
        set width [expr {$layer eq "m2" ? $rule(drop) : $rule(track)}]
        set half [expr {$width / 2}]
        rect $layer [expr {$x - $half}] [expr {min($y, $track)}] \
            [expr {$x - $half + $width}] [expr {max($y, $track)}]
        square [expr {$layer eq "m2" ? "via2" : "via3"}] $x $track $rule(via)
        dict lappend wires $net [list $track $x]
    }
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# A row's tie is ptap, sub or nwell, tied to vss, vss and vdd; nwell:NET ties
# the well to another supply.
proc tie_kind {tie} { return [lindex [split $tie :] 0] }

proc tie_net {tie} {
    lassign [split $tie :] kind net
    if {$net ne ""} { return $net }
    return [expr {$kind eq "nwell" ? "vdd" : "vss"}]
}

proc ring {tie x1 y1 x2 y2} {
    global rule
    set contact [dict get {ptap hvpsc nwell hvnsc sub psc} [tie_kind $tie]]
    set w $rule(ring)
    if {[tie_kind $tie] eq "nwell"} {
        rect nwell [expr {$x1 - $rule(well)}] [expr {$y1 - $rule(well)}] \
            [expr {$x2 + $rule(well)}] [expr {$y2 + $rule(well)}]
    }
    rect $contact $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $contact $x1 [expr {$y2 - $w}] $x2 $y2
    rect $contact $x1 $y1 [expr {$x1 + $w}] $y2
    rect $contact [expr {$x2 - $w}] $y1 $x2 $y2
    square via1 [expr {$x1 + $w / 2}] [expr {$y1 + $w / 2}] $w
}

# Lays out one row and its two channels above the height y; returns the height
# reached.
proc draw_row {row y} {
    global rule cells trunks wires balanced least
    set tie [lindex $row 0]
    set names [lrange $row 1 end]

    # Row extent
    set width 0
    set height 0
    foreach name $names {
        lassign [lindex [dict get $cells $name] 1] x1 y1 x2 y2
        incr width [expr {$x2 - $x1 + $rule(gap)}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    set inset [expr {$tie eq "none" ? 0 : $rule(margin) + $rule(ring)}]
    set width [expr {$width - $rule(gap) + 2 * $inset}]
    set height [expr {$height + 2 * $inset}]
    set left [expr {-$width / 2}]

    # Terminals at their places, with the centre line at height 0
    set x [expr {$left + $inset}]
    set places {}
    set terminals {up {} down {}}
    foreach name $names {
        lassign [dict get $cells $name] cellname bbox pins
        lassign $bbox x1 y1 x2 y2
        set origin [expr {$x - $x1}]
        set lift [expr {-($y1 + $y2) / 2}]
        lappend places $name $cellname $origin $lift $bbox
        foreach pin $pins {
            lassign $pin net side px py layer
            dict lappend terminals $side \
                [list $net $side [expr {$origin + $px}] [expr {$lift + $py}] $layer]
        }
        incr x [expr {$x2 - $x1 + $rule(gap)}]
    }
    set half [expr {$height / 2}]
    if {$tie ne "none"} {
        dict lappend terminals down [list [tie_net $tie] down \
            [expr {$left + $rule(ring) / 2}] [expr {-$half + $rule(ring) / 2}] m2]
    }

    # Balanced nets start their tracks together at the row's left end, after
    # the tie, so that each runs the same length to the trunks.
    set starts {}
    foreach net $balanced {
        dict set starts $net [expr {$left + $rule(ring)}]
    }

    # Channel below, then the row, then the channel above
    lassign [pack [dict get $terminals down] $trunks $starts] below count
    set count [expr {max($count, [dict get $least down])}]
    set bottom [expr {$y + $rule(clear) + $count * $rule(pitch) + [um 0.5]}]
    set centre [expr {$bottom + $half}]
    foreach {name cellname origin lift bbox} $places {
        box values $origin [expr {$centre + $lift}] $origin [expr {$centre + $lift}]
        getcell $cellname child 0 0
        identify $name
        if {[string match cap_cmim* $cellname]} {
            cap_tabs $origin [expr {$centre + $lift}] $bbox
        }
    }
    if {$tie ne "none"} {
        ring $tie $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]
    }
    set shifted [lmap t [dict get $terminals down] {
        lset t 3 [expr {[lindex $t 3] + $centre}]
    }]
    wire_channel $shifted $below down $bottom $starts

    lassign [pack [dict get $terminals up] $trunks $starts] above count
    set count [expr {max($count, [dict get $least up])}]
    set top [expr {$bottom + $height}]
    set shifted [lmap t [dict get $terminals up] {
        lset t 3 [expr {[lindex $t 3] + $centre}]
    }]
    wire_channel $shifted $above up $top $starts
    return [expr {$top + [um 0.5] + $count * $rule(pitch) + $rule(clear)}]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Options: balanced names nets whose tracks must match in length, such as a
# pair of differential outputs, tracks the least number of tracks below and
# above each row, which keeps the rows of an array at one pitch, and straps
# gives nets that are joined from row to row by a Metal4 line over the cell at
# x (um from the rows' centre line) in place of a trunk, for nets whose tracks
# must stay short.
proc draw_cell {name devices rows ports {options {}}} {
    global rule cells trunks wires balanced least straps
    set options [dict merge {balanced {} tracks {down 0 up 0} straps {}} $options]
    set balanced [dict get $options balanced]
    set least [dict get $options tracks]
    set strapped [dict get $options straps]

    # Device cells
    set cells {}
    set sides {}
    foreach {device kind w l nf nets} $devices {
        dict set cells $device [make_device $kind $w $l $nf $nets]
    }

    # Nets that leave their channel, or are ports, get a vertical trunk
    set index 0
    foreach row $rows {
        set tie [lindex $row 0]
        foreach device [lrange $row 1 end] {
            foreach pin [lindex [dict get $cells $device] 2] {
                dict lappend sides [lindex $pin 0] "$index [lindex $pin 1]"
            }
        }
        if {$tie ne "none"} {
            dict lappend sides [tie_net $tie] "$index down"
        }
        incr index
    }
    set straps [dict map {net x} $strapped {um $x}]
    set trunks $ports
    dict for {net channels} $sides {
        if {[llength [lsort -unique $channels]] > 1 && $net ni $trunks &&
            ![dict exists $straps $net]} {
            lappend trunks $net
        }
    }

    # Rows
    cellname create $name
    load $name
    set wires {}
    set y 0
    foreach row $rows {
        set y [draw_row $row $y]
    }
    select top cell
    set right [lindex [box values] 2]

    # Trunks with their port labels
    set x [expr {$right + [um 2.0]}]
    set reach {}
    foreach net $trunks {
        set width [expr {$net in {vdd vss} ? $rule(supply) : $rule(trunk)}]
        dict set reach $net [expr {$x + $width}]
        set ys {}
        if {[dict exists $wires $net]} {
            set ys [lsort -unique -integer [lmap wire [dict get $wires $net] {lindex $wire 0}]]
        }
        foreach track $ys {
            rect via3 $x [expr {$track - $rule(via) / 2}] \
                [expr {$x + $width}] [expr {$track + $rule(via) / 2}]
        }
        set low [expr {[llength $ys] ? [lindex $ys 0] : 0}]
        set high [expr {max([llength $ys] ? [lindex $ys end] : 0, $low + [um 2.0])}]
        rect m4 $x [expr {$low - $rule(via) / 2}] [expr {$x + $width}] \
            [expr {$high + $rule(via) / 2}]
        if {$net in $ports} {
            box values $x $high [expr {$x + $width}] [expr {$high + $rule(via) / 2}]
            label $net c m4
            port make [expr {[lsearch $ports $net] + 1}]
        }
        incr x [expr {$width + $rule(trunkspace)}]
    }

    # Straps
    dict for {net x} $straps {
        set ys [lsort -unique -integer [lmap wire [dict get $wires $net] {lindex $wire 0}]]
        foreach track $ys {
            square via3 $x $track $rule(via)
            dict lappend wires $net [list $track $x]
        }
        set half [expr {$rule(trunk) / 2}]
        rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - $rule(via) / 2}] \
            [expr {$x - $half + $rule(trunk)}] [expr {[lindex $ys end] + $rule(via) / 2}]
    }

    # Tracks, out to the trunk where a net has one
    dict for {net list} $wires {
        foreach track [lsort -unique -integer [lmap wire $list {lindex $wire 0}]] {
            set xs [lmap wire $list {
                if {[lindex $wire 0] != $track} continue
                lindex $wire 1
            }]
            set high [expr {[dict exists $reach $net] ? [dict get $reach $net] :
                [tcl::mathfunc::max {*}$xs] + $rule(via) / 2}]
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - $rule(via) / 2}] \
                [expr {$track - $rule(track) / 2}] $high [expr {$track + $rule(track) / 2}]
        }
    }

    select top cell
    property FIXED_BBOX [box values]
    gds write build/layout/$name.gds
}

file mkdir build/layout
draw_cell vicdac_tia  $tia_devices  $tia_rows  $tia_ports
draw_cell vicdac_cmfb $cmfb_devices $cmfb_rows $cmfb_ports
draw_cell vicdac_ls   $ls_devices   $ls_rows   $ls_ports
draw_cell vicdac_mute $mute_devices $mute_rows $mute_ports
draw_cell vicdac_bias $bias_devices $bias_rows $bias_ports [list straps $bias_straps]
draw_cell vicdac_dac  $dac_devices  $dac_rows  $dac_ports \
    {balanced {ioutp ioutn} tracks {down 6 up 3}}
quit -noprompt
