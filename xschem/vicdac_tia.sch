v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vicdac_tia.sch  Two-stage op-amp wired as transimpedance stage
------------------------------------------------------------} -760 -420 0 0 0.4 0.4 {}
T {sump drives side a, which ends at outn, so current sunk from sump raises outp.} -760 -250 0 0 0.3 0.3 {}
T {enb holds the drivers off and o1 parked on the outputs until vbn is up, so the} -760 -225 0 0 0.3 0.3 {}
T {Miller capacitors start near their working charge.} -760 -200 0 0 0.3 0.3 {}
T {Ports} -760 -130 0 0 0.4 0.4 {}
L 4 -760 -100 -560 -100 {}
C {devices/iopin.sym} -660 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -660 -20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -660 20 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} -660 60 0 0 {name=p4 lab=sumn}
C {devices/iopin.sym} -660 100 0 0 {name=p5 lab=fbp}
C {devices/iopin.sym} -660 140 0 0 {name=p6 lab=fbn}
C {devices/opin.sym} -660 180 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -660 220 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -660 260 0 0 {name=p9 lab=vcmfb}
C {devices/opin.sym} -660 300 0 0 {name=p10 lab=cm1o}
C {devices/ipin.sym} -660 340 0 0 {name=p11 lab=cm1i}
C {devices/ipin.sym} -660 380 0 0 {name=p12 lab=pd}
C {devices/ipin.sym} -660 420 0 0 {name=p13 lab=pdb}
C {devices/ipin.sym} -660 460 0 0 {name=p14 lab=vbn}
C {devices/ipin.sym} -660 500 0 0 {name=p15 lab=vcn}
C {devices/ipin.sym} -660 540 0 0 {name=p16 lab=vcp}
T {Input pair and tail} 0 -130 0 0 0.4 0.4 {}
L 4 0 -100 460 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -20 0 0 {name=M1A l=3u w=192u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l1 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l2 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l4 sig_type=std_logic lab=vss}
T {576 um2 for 0.3 mV offset sigma and low 1/f noise} 190 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 90 0 0 {name=M1B l=3u w=192u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 60 0 1 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 40 90 0 0 {name=l6 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 80 120 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {576 um2 for 0.3 mV offset sigma and low 1/f noise} 190 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 200 0 0 {name=MTC l=2u w=120u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 170 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 40 200 0 0 {name=l10 sig_type=std_logic lab=vcnt}
C {devices/lab_pin.sym} 80 230 0 1 {name=l11 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 80 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {L=2u tail cascode keeps input CM off o1, gate through RTG} 190 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 310 0 0 {name=MT l=4u w=92u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 280 0 1 {name=l13 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 40 310 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 80 340 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 310 0 1 {name=l16 sig_type=std_logic lab=vss}
T {60 uA tail, L=4u for high output resistance} 190 300 0 0 0.25 0.25 {}
T {Folded cascode, side a} 1100 -130 0 0 0.4 0.4 {}
L 4 1100 -100 1560 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -20 0 0 {name=MFA l=2u w=38u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l18 sig_type=std_logic lab=cm1i}
C {devices/lab_pin.sym} 1180 10 0 1 {name=l19 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1180 -20 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {76 um2 for offset, Vov 0.37 V keeps gm low} 1290 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 90 0 0 {name=MFCA l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l21 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1140 90 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 120 0 1 {name=l23 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {folding cascode, Vdsat 0.16 V} 1290 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 200 0 0 {name=MNCA l=0.5u w=6.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l25 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l27 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode} 1290 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 310 0 0 {name=MNA l=2u w=12.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 280 0 1 {name=l29 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 340 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 310 0 1 {name=l32 sig_type=std_logic lab=vss}
T {15 uA, L=2u for offset} 1290 300 0 0 0.25 0.25 {}
T {Folded cascode, side b} 2200 -130 0 0 0.4 0.4 {}
L 4 2200 -100 2660 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -20 0 0 {name=MFB l=2u w=38u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -50 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -20 0 0 {name=l34 sig_type=std_logic lab=cm1i}
C {devices/lab_pin.sym} 2280 10 0 1 {name=l35 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2280 -20 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {76 um2 for offset, Vov 0.37 V keeps gm low} 2390 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 90 0 0 {name=MFCB l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 60 0 1 {name=l37 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2240 90 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2280 120 0 1 {name=l39 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 2280 90 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {folding cascode, Vdsat 0.16 V} 2390 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 200 0 0 {name=MNCB l=0.5u w=6.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l41 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l42 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l43 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2280 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cascode} 2390 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 310 0 0 {name=MNB l=2u w=12.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 280 0 1 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2280 340 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l48 sig_type=std_logic lab=vss}
T {15 uA, L=2u for offset} 2390 300 0 0 0.25 0.25 {}
T {First-stage common mode} 3300 -130 0 0 0.4 0.4 {}
L 4 3300 -100 3760 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -20 0 0 {name=MDXA l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 -50 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 -20 0 0 {name=l50 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 3380 10 0 1 {name=l51 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 3380 -20 0 1 {name=l52 sig_type=std_logic lab=vss}
T {40 um2 holds the o1 offset under 2 mV} 3490 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 90 0 0 {name=MDRA l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 60 0 1 {name=l53 sig_type=std_logic lab=cm1o}
C {devices/lab_pin.sym} 3340 90 0 0 {name=l54 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 3380 120 0 1 {name=l55 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 3380 90 0 1 {name=l56 sig_type=std_logic lab=vss}
T {40 um2, compares with vref1} 3490 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 200 0 0 {name=MDTA l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 170 0 1 {name=l57 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 3340 200 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3380 230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {detector tail, 12 uA} 3490 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 310 0 0 {name=MDXB l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 280 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 310 0 0 {name=l62 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 3380 340 0 1 {name=l63 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3380 310 0 1 {name=l64 sig_type=std_logic lab=vss}
T {40 um2 holds the o1 offset under 2 mV} 3490 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 420 0 0 {name=MDRB l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 390 0 1 {name=l65 sig_type=std_logic lab=cm1o}
C {devices/lab_pin.sym} 3340 420 0 0 {name=l66 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 3380 450 0 1 {name=l67 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3380 420 0 1 {name=l68 sig_type=std_logic lab=vss}
T {40 um2, compares with vref1} 3490 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 530 0 0 {name=MDTB l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 500 0 1 {name=l69 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3340 530 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3380 560 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 530 0 1 {name=l72 sig_type=std_logic lab=vss}
T {detector tail, 12 uA} 3490 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 640 0 0 {name=MDIO l=2u w=8.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 610 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 640 0 0 {name=l74 sig_type=std_logic lab=cm1o}
C {devices/lab_pin.sym} 3380 670 0 1 {name=l75 sig_type=std_logic lab=cm1o}
C {devices/lab_pin.sym} 3380 640 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {folding sources mirror it 4.3 times} 3490 630 0 0 0.25 0.25 {}
T {Driver replica} 4400 -130 0 0 0.4 0.4 {}
L 4 4400 -100 4860 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 -20 0 0 {name=MREP l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 -50 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4440 -20 0 0 {name=l78 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 4480 10 0 1 {name=l79 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 4480 -20 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {driver replica at 1/7.6 sets the o1 level} 4590 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 90 0 0 {name=MRC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 60 0 1 {name=l81 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 4440 90 0 0 {name=l82 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 4480 120 0 1 {name=l83 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 4480 90 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cascode} 4590 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 200 0 0 {name=MRN l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4480 170 0 1 {name=l85 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 4440 200 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4480 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4480 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {12 uA replica current, L=2u for matching} 4590 190 0 0 0.25 0.25 {}
T {Second stage, side a} 5500 -130 0 0 0.4 0.4 {}
L 4 5500 -100 5960 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5560 -20 0 0 {name=MXSA l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 -50 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5540 -20 0 0 {name=l90 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 5580 10 0 1 {name=l91 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 5580 -20 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {opens the driver with the sink, on enb} 5690 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5560 90 0 0 {name=MOA l=1u w=38u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 60 0 1 {name=l93 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 5540 90 0 0 {name=l94 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 5580 120 0 1 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5580 90 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {56 to 79 uA driver, gm 0.4 mS} 5690 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 200 0 0 {name=MSA l=2u w=15.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 170 0 1 {name=l97 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5540 200 0 0 {name=l98 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 5580 230 0 1 {name=l99 sig_type=std_logic lab=sna}
C {devices/lab_pin.sym} 5580 200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {61 uA sink, L=2u as the CMFB diode} 5690 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5560 310 0 0 {name=CCA model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5560 280 0 0 {name=l101 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 5560 340 0 0 {name=l102 sig_type=std_logic lab=za}
T {3.4 pF for 60 degrees at fast_hot, extracted} 5690 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5560 420 0 0 {name=RZA w=1u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5560 390 0 0 {name=l103 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 5560 450 0 0 {name=l104 sig_type=std_logic lab=outn}
T {8.4 kohm: more lead from the zero, 72 deg at fast_hot, code step 101 ns at slow_hot} 5690 410 0 0 0.25 0.25 {}
T {Second stage, side b} 6600 -130 0 0 0.4 0.4 {}
L 4 6600 -100 7060 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6660 -20 0 0 {name=MXSB l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6680 -50 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6640 -20 0 0 {name=l106 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 6680 10 0 1 {name=l107 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 6680 -20 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {opens the driver with the sink, on enb} 6790 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6660 90 0 0 {name=MOB l=1u w=38u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6680 60 0 1 {name=l109 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 6640 90 0 0 {name=l110 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 6680 120 0 1 {name=l111 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 6680 90 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {56 to 79 uA driver, gm 0.4 mS} 6790 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6660 200 0 0 {name=MSB l=2u w=15.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6680 170 0 1 {name=l113 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 6640 200 0 0 {name=l114 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 6680 230 0 1 {name=l115 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 6680 200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {61 uA sink, L=2u as the CMFB diode} 6790 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6660 310 0 0 {name=CCB model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 6660 280 0 0 {name=l117 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 6660 340 0 0 {name=l118 sig_type=std_logic lab=zb}
T {3.4 pF for 60 degrees at fast_hot, extracted} 6790 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 6660 420 0 0 {name=RZB w=1u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6660 390 0 0 {name=l119 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 6660 450 0 0 {name=l120 sig_type=std_logic lab=outp}
T {8.4 kohm: more lead from the zero, 72 deg at fast_hot, code step 101 ns at slow_hot} 6790 410 0 0 0.25 0.25 {}
T {Power-down and wake-up} 7700 -130 0 0 0.4 0.4 {}
L 4 7700 -100 8160 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7760 -20 0 0 {name=MXE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7780 -50 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7740 -20 0 0 {name=l122 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 7780 10 0 1 {name=l123 sig_type=std_logic lab=enw}
C {devices/lab_pin.sym} 7780 -20 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {holds enw high in power-down} 7890 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7760 90 0 0 {name=MEN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7780 60 0 1 {name=l125 sig_type=std_logic lab=enw}
C {devices/lab_pin.sym} 7740 90 0 0 {name=l126 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 7780 120 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7780 90 0 1 {name=l128 sig_type=std_logic lab=vss}
T {weak pull-down starts the output stage once vcmfb is up} 7890 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7760 200 0 0 {name=MXNA l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7780 170 0 1 {name=l129 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 7740 200 0 0 {name=l130 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 7780 230 0 1 {name=l131 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 7780 200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {holds o1a on vref1 until the output stage runs} 7890 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7760 310 0 0 {name=MXNB l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7780 280 0 1 {name=l133 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 7740 310 0 0 {name=l134 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 7780 340 0 1 {name=l135 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 7780 310 0 1 {name=l136 sig_type=std_logic lab=vss}
T {holds o1b on vref1 until the output stage runs} 7890 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7760 420 0 0 {name=MXC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7780 390 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7740 420 0 0 {name=l138 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 7780 450 0 1 {name=l139 sig_type=std_logic lab=cm1o}
C {devices/lab_pin.sym} 7780 420 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {clamp} 7890 410 0 0 0.25 0.25 {}
T {Feedback, p side} 8800 -130 0 0 0.4 0.4 {}
L 4 8800 -100 9260 -100 {}
C {sg13g2_pr/rppd.sym} 8860 -20 0 0 {name=RFP1 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 -50 0 0 {name=l141 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 8860 10 0 0 {name=l142 sig_type=std_logic lab=rfp1}
T {one Ru of nine, matched to R1} 8990 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 90 0 0 {name=RFP2 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 60 0 0 {name=l143 sig_type=std_logic lab=rfp1}
C {devices/lab_pin.sym} 8860 120 0 0 {name=l144 sig_type=std_logic lab=rfp2}
T {one Ru of nine, matched to R1} 8990 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 200 0 0 {name=RFP3 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 170 0 0 {name=l145 sig_type=std_logic lab=rfp2}
C {devices/lab_pin.sym} 8860 230 0 0 {name=l146 sig_type=std_logic lab=rfp3}
T {one Ru of nine, matched to R1} 8990 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 310 0 0 {name=RFP4 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 280 0 0 {name=l147 sig_type=std_logic lab=rfp3}
C {devices/lab_pin.sym} 8860 340 0 0 {name=l148 sig_type=std_logic lab=rfp4}
T {one Ru of nine, matched to R1} 8990 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 420 0 0 {name=RFP5 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 390 0 0 {name=l149 sig_type=std_logic lab=rfp4}
C {devices/lab_pin.sym} 8860 450 0 0 {name=l150 sig_type=std_logic lab=rfp5}
T {one Ru of nine, matched to R1} 8990 410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 530 0 0 {name=RFP6 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 500 0 0 {name=l151 sig_type=std_logic lab=rfp5}
C {devices/lab_pin.sym} 8860 560 0 0 {name=l152 sig_type=std_logic lab=rfp6}
T {one Ru of nine, matched to R1} 8990 520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 640 0 0 {name=RFP7 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 610 0 0 {name=l153 sig_type=std_logic lab=rfp6}
C {devices/lab_pin.sym} 8860 670 0 0 {name=l154 sig_type=std_logic lab=rfp7}
T {one Ru of nine, matched to R1} 8990 630 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 750 0 0 {name=RFP8 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 720 0 0 {name=l155 sig_type=std_logic lab=rfp7}
C {devices/lab_pin.sym} 8860 780 0 0 {name=l156 sig_type=std_logic lab=rfp8}
T {one Ru of nine, matched to R1} 8990 740 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 8860 860 0 0 {name=RFP9 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 8860 830 0 0 {name=l157 sig_type=std_logic lab=rfp8}
C {devices/lab_pin.sym} 8860 890 0 0 {name=l158 sig_type=std_logic lab=fbp}
T {one Ru of nine, matched to R1} 8990 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 8860 970 0 0 {name=CFP model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 8860 940 0 0 {name=l159 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 8860 1000 0 0 {name=l160 sig_type=std_logic lab=sump}
T {1.74 pF puts the Rf Cf zero near 15 MHz, ahead of the input pole with its parasitics at 85 C} 8990 960 0 0 0.25 0.25 {}
T {Feedback, n side} 9900 -130 0 0 0.4 0.4 {}
L 4 9900 -100 10360 -100 {}
C {sg13g2_pr/rppd.sym} 9960 -20 0 0 {name=RFN1 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 -50 0 0 {name=l161 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 9960 10 0 0 {name=l162 sig_type=std_logic lab=rfn1}
T {one Ru of nine, matched to R1} 10090 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 90 0 0 {name=RFN2 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 60 0 0 {name=l163 sig_type=std_logic lab=rfn1}
C {devices/lab_pin.sym} 9960 120 0 0 {name=l164 sig_type=std_logic lab=rfn2}
T {one Ru of nine, matched to R1} 10090 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 200 0 0 {name=RFN3 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 170 0 0 {name=l165 sig_type=std_logic lab=rfn2}
C {devices/lab_pin.sym} 9960 230 0 0 {name=l166 sig_type=std_logic lab=rfn3}
T {one Ru of nine, matched to R1} 10090 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 310 0 0 {name=RFN4 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 280 0 0 {name=l167 sig_type=std_logic lab=rfn3}
C {devices/lab_pin.sym} 9960 340 0 0 {name=l168 sig_type=std_logic lab=rfn4}
T {one Ru of nine, matched to R1} 10090 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 420 0 0 {name=RFN5 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 390 0 0 {name=l169 sig_type=std_logic lab=rfn4}
C {devices/lab_pin.sym} 9960 450 0 0 {name=l170 sig_type=std_logic lab=rfn5}
T {one Ru of nine, matched to R1} 10090 410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 530 0 0 {name=RFN6 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 500 0 0 {name=l171 sig_type=std_logic lab=rfn5}
C {devices/lab_pin.sym} 9960 560 0 0 {name=l172 sig_type=std_logic lab=rfn6}
T {one Ru of nine, matched to R1} 10090 520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 640 0 0 {name=RFN7 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 610 0 0 {name=l173 sig_type=std_logic lab=rfn6}
C {devices/lab_pin.sym} 9960 670 0 0 {name=l174 sig_type=std_logic lab=rfn7}
T {one Ru of nine, matched to R1} 10090 630 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 750 0 0 {name=RFN8 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 720 0 0 {name=l175 sig_type=std_logic lab=rfn7}
C {devices/lab_pin.sym} 9960 780 0 0 {name=l176 sig_type=std_logic lab=rfn8}
T {one Ru of nine, matched to R1} 10090 740 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 9960 860 0 0 {name=RFN9 w=1u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9960 830 0 0 {name=l177 sig_type=std_logic lab=rfn8}
C {devices/lab_pin.sym} 9960 890 0 0 {name=l178 sig_type=std_logic lab=fbn}
T {one Ru of nine, matched to R1} 10090 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 9960 970 0 0 {name=CFN model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 9960 940 0 0 {name=l179 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 9960 1000 0 0 {name=l180 sig_type=std_logic lab=sumn}
T {1.74 pF puts the Rf Cf zero near 15 MHz, ahead of the input pole with its parasitics at 85 C} 10090 960 0 0 0.25 0.25 {}
T {Output-stage enable} 11000 -130 0 0 0.4 0.4 {}
L 4 11000 -100 11460 -100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11060 -20 0 0 {name=MTSA l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 11080 -50 0 1 {name=l181 sig_type=std_logic lab=sna}
C {devices/lab_pin.sym} 11040 -20 0 0 {name=l182 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 11080 10 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11080 -20 0 1 {name=l184 sig_type=std_logic lab=vss}
T {sink switch, 0.1 V at 61 uA} 11190 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11060 90 0 0 {name=MTSB l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 11080 60 0 1 {name=l185 sig_type=std_logic lab=snb}
C {devices/lab_pin.sym} 11040 90 0 0 {name=l186 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 11080 120 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11080 90 0 1 {name=l188 sig_type=std_logic lab=vss}
T {as MTSA} 11190 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11060 200 0 0 {name=MI1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 11080 170 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 11040 200 0 0 {name=l190 sig_type=std_logic lab=enw}
C {devices/lab_pin.sym} 11080 230 0 1 {name=l191 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 11080 200 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {enw to en, fast edge} 11190 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11060 310 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 11080 280 0 1 {name=l193 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 11040 310 0 0 {name=l194 sig_type=std_logic lab=enw}
C {devices/lab_pin.sym} 11080 340 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11080 310 0 1 {name=l196 sig_type=std_logic lab=vss}
T {as MI1P} 11190 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11060 420 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 11080 390 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 11040 420 0 0 {name=l198 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 11080 450 0 1 {name=l199 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 11080 420 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {drives MXSA, MXSB and MXNA, MXNB} 11190 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11060 530 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 11080 500 0 1 {name=l201 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 11040 530 0 0 {name=l202 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 11080 560 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11080 530 0 1 {name=l204 sig_type=std_logic lab=vss}
T {as MI2P} 11190 520 0 0 0.25 0.25 {}
T {Tail cascode gate} 13200 -130 0 0 0.4 0.4 {}
L 4 13200 -100 13660 -100 {}
C {sg13g2_pr/rppd.sym} 13260 -20 0 0 {name=RTG1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 13260 -50 0 0 {name=l237 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 13260 10 0 0 {name=l238 sig_type=std_logic lab=rtg1}
T {one of four, 100 kohm with MTC gate: 50 ns} 13390 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 13260 90 0 0 {name=RTG2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 13260 60 0 0 {name=l239 sig_type=std_logic lab=rtg1}
C {devices/lab_pin.sym} 13260 120 0 0 {name=l240 sig_type=std_logic lab=rtg2}
T {one of four, 100 kohm with MTC gate: 50 ns} 13390 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 13260 200 0 0 {name=RTG3 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 13260 170 0 0 {name=l241 sig_type=std_logic lab=rtg2}
C {devices/lab_pin.sym} 13260 230 0 0 {name=l242 sig_type=std_logic lab=rtg3}
T {one of four, 100 kohm with MTC gate: 50 ns} 13390 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 13260 310 0 0 {name=RTG4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 13260 280 0 0 {name=l243 sig_type=std_logic lab=rtg3}
C {devices/lab_pin.sym} 13260 340 0 0 {name=l244 sig_type=std_logic lab=vcnt}
T {one of four, 100 kohm with MTC gate: 50 ns} 13390 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11060 640 0 0 {name=MEK l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 11080 610 0 1 {name=l245 sig_type=std_logic lab=enw}
C {devices/lab_pin.sym} 11040 640 0 0 {name=l246 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 11080 670 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 11080 640 0 1 {name=l248 sig_type=std_logic lab=vss}
T {keeps enw low whenever the bias is up, within about 300 ns} 11190 630 0 0 0.25 0.25 {}
