v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vicdac_bias.sch  Bias rails and DAC cascode gate with power-down
------------------------------------------------------------} -760 -420 0 0 0.4 0.4 {}
T {vbp is internal. In power-down every branch is cut and iptat keeps its current.} -760 -250 0 0 0.3 0.3 {}
T {Ports} -760 -130 0 0 0.4 0.4 {}
L 4 -760 -100 -560 -100 {}
C {devices/iopin.sym} -660 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -660 -20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -660 20 0 0 {name=p3 lab=iptat}
C {devices/ipin.sym} -660 60 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -660 100 0 0 {name=p5 lab=pdb}
C {devices/opin.sym} -660 140 0 0 {name=p6 lab=vcasn}
C {devices/opin.sym} -660 180 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -660 220 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} -660 260 0 0 {name=p9 lab=vcp}
T {Iptat input} 0 -130 0 0 0.4 0.4 {}
L 4 0 -100 460 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -20 0 0 {name=MIN[199:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l1 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l2 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l4 sig_type=std_logic lab=vss}
T {200 DAC units, never switched.
Separate instances, because copies made with m share
one width draw and fingers change the kit's bulk
resistances and the diode's impedance.} 190 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 90 0 0 {name=MA[49:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 60 0 1 {name=l5 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 40 90 0 0 {name=l6 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 80 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {50 separate units give 10 uA to the vbp diode} 190 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 200 0 0 {name=MAS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 170 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 40 200 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 80 230 0 1 {name=l11 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 80 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {series cut} 190 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 310 0 0 {name=MB[49:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 280 0 1 {name=l13 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 40 310 0 0 {name=l14 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 80 340 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 310 0 1 {name=l16 sig_type=std_logic lab=vss}
T {50 separate units give 10 uA to the vcp diode} 190 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 420 0 0 {name=MBS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 390 0 1 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 40 420 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 80 450 0 1 {name=l19 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 80 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {series cut} 190 410 0 0 0.25 0.25 {}
T {PMOS reference} 1100 -130 0 0 0.4 0.4 {}
L 4 1100 -100 1560 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -20 0 0 {name=MPA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 10 0 1 {name=l23 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1180 -20 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Vov 0.34 V at 10 uA} 1290 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 90 0 0 {name=MPAC l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l25 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 120 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {low-voltage cascode, short for low gate load} 1290 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 200 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l31 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {weak diode puts vcp 1.5 V below vdd} 1290 190 0 0 0.25 0.25 {}
T {PMOS mirrors} 2200 -130 0 0 0.4 0.4 {}
L 4 2200 -100 2660 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -20 0 0 {name=MPC l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -50 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -20 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2280 10 0 1 {name=l35 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 2280 -20 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {twice MPA so vbn settles in 40 ns} 2390 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 90 0 0 {name=MPCC l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 60 0 1 {name=l37 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 2240 90 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2280 120 0 1 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2280 90 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode} 2390 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 200 0 0 {name=MPD l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l43 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {10 uA into the vcn diode} 2390 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 310 0 0 {name=MPDC l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 280 0 1 {name=l45 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2280 340 0 1 {name=l47 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cascode} 2390 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 420 0 0 {name=MPE l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 390 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 420 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2280 450 0 1 {name=l51 sig_type=std_logic lab=pe1}
C {devices/lab_pin.sym} 2280 420 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {5 uA into the vcasn diode} 2390 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 530 0 0 {name=MPEC l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 500 0 1 {name=l53 sig_type=std_logic lab=pe1}
C {devices/lab_pin.sym} 2240 530 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2280 560 0 1 {name=l55 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2280 530 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {cascode} 2390 520 0 0 0.25 0.25 {}
T {NMOS rails} 3300 -130 0 0 0.4 0.4 {}
L 4 3300 -100 3760 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -20 0 0 {name=MNCC l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 -50 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3340 -20 0 0 {name=l58 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3380 10 0 1 {name=l59 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 3380 -20 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cascode at the op-amp density} 3490 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 90 0 0 {name=MNC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 60 0 1 {name=l61 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 3340 90 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3380 120 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 90 0 1 {name=l64 sig_type=std_logic lab=vss}
T {vbn reference, 2 uA per um at L=1u} 3490 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 200 0 0 {name=MND l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 170 0 1 {name=l65 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3340 200 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3380 230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {weak diode puts vcn 0.4 V above vbn} 3490 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 310 0 0 {name=MNE[3:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 280 0 1 {name=l69 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3340 310 0 0 {name=l70 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 3380 340 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 310 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4 separate units at 5 uA keep the unit drains over 0.45 V} 3490 300 0 0 0.25 0.25 {}
T {Power-down clamps} 4400 -130 0 0 0.4 0.4 {}
L 4 4400 -100 4860 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 -20 0 0 {name=MXP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 -50 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4440 -20 0 0 {name=l74 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 4480 10 0 1 {name=l75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4480 -20 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {clamp} 4590 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 90 0 0 {name=MXP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 60 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4440 90 0 0 {name=l78 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 4480 120 0 1 {name=l79 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 4480 90 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {clamp} 4590 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 200 0 0 {name=MXN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 170 0 1 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4440 200 0 0 {name=l82 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4480 230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4480 200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {clamp} 4590 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 310 0 0 {name=MXN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 280 0 1 {name=l85 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 4440 310 0 0 {name=l86 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4480 340 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4480 310 0 1 {name=l88 sig_type=std_logic lab=vss}
T {clamp} 4590 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 420 0 0 {name=MXN3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 390 0 1 {name=l89 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 4440 420 0 0 {name=l90 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 4480 450 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4480 420 0 1 {name=l92 sig_type=std_logic lab=vss}
T {clamp, also cuts the DAC units} 4590 410 0 0 0.25 0.25 {}
