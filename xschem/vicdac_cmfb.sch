v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vicdac_cmfb.sch  Output common-mode feedback of the op-amp
------------------------------------------------------------} -760 -420 0 0 0.4 0.4 {}
T {MN mirrors into MSA and MSB of the op-amp through vcmfb.} -760 -250 0 0 0.3 0.3 {}
T {Ports} -760 -130 0 0 0.4 0.4 {}
L 4 -760 -100 -560 -100 {}
C {devices/iopin.sym} -660 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -660 -20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -660 20 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -660 60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -660 100 0 0 {name=p5 lab=vcm_ref}
C {devices/opin.sym} -660 140 0 0 {name=p6 lab=vcmfb}
C {devices/ipin.sym} -660 180 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -660 220 0 0 {name=p8 lab=pdb}
C {devices/ipin.sym} -660 260 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -660 300 0 0 {name=p10 lab=vcn}
T {Sense network} 0 -130 0 0 0.4 0.4 {}
L 4 0 -100 460 -100 {}
C {sg13g2_pr/rppd.sym} 60 -20 0 0 {name=RSP w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 -50 0 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 60 10 0 0 {name=l2 sig_type=std_logic lab=sense}
T {31 kohm keeps the output load light} 190 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 60 90 0 0 {name=RSN w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 60 0 0 {name=l3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 60 120 0 0 {name=l4 sig_type=std_logic lab=sense}
T {31 kohm keeps the output load light} 190 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 60 200 0 0 {name=CSP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 170 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 60 230 0 0 {name=l6 sig_type=std_logic lab=sense}
T {0.6 pF bypass, sense follows above 10 MHz} 190 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 60 310 0 0 {name=CSN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 280 0 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 60 340 0 0 {name=l8 sig_type=std_logic lab=sense}
T {0.6 pF bypass, sense follows above 10 MHz} 190 300 0 0 0.25 0.25 {}
T {Pair and tail} 1100 -130 0 0 0.4 0.4 {}
L 4 1100 -100 1560 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -20 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l9 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l10 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1180 10 0 1 {name=l11 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1180 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {160 um2 in weak inversion for gm/Id and offset} 1290 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 90 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l13 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l14 sig_type=std_logic lab=vcm_ref}
C {devices/lab_pin.sym} 1180 120 0 1 {name=l15 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l16 sig_type=std_logic lab=vss}
T {160 um2 in weak inversion for gm/Id and offset} 1290 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=MTC l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l17 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l19 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail cascode} 1290 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 310 0 0 {name=MT l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 280 0 1 {name=l21 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 340 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 310 0 1 {name=l24 sig_type=std_logic lab=vss}
T {13 uA tail keeps the CMFB in its 20 uA budget} 1290 300 0 0 0.25 0.25 {}
T {Loads and sink reference} 2200 -130 0 0 0.4 0.4 {}
L 4 2200 -100 2660 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -20 0 0 {name=MP1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -20 0 0 {name=l26 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2280 10 0 1 {name=l27 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2280 -20 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {diode load, 3 um2 keeps the c1 pole above 50 MHz} 2390 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 90 0 0 {name=MP2 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 60 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 90 0 0 {name=l30 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2280 120 0 1 {name=l31 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2280 90 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {diode load balancing the pair} 2390 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 200 0 0 {name=MP3 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l34 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l35 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as MP1, 6.4 uA into MN} 2390 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 310 0 0 {name=MN l=2u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 280 0 1 {name=l37 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l38 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2280 340 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l40 sig_type=std_logic lab=vss}
T {the sinks run at 9.7 times its current} 2390 300 0 0 0.25 0.25 {}
T {Power-down clamps} 3300 -130 0 0 0.4 0.4 {}
L 4 3300 -100 3760 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -20 0 0 {name=MX1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 -50 0 1 {name=l41 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 3340 -20 0 0 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3380 10 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 -20 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clamp} 3490 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 90 0 0 {name=MX2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 60 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 90 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3380 120 0 1 {name=l47 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 3380 90 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {clamp} 3490 80 0 0 0.25 0.25 {}
