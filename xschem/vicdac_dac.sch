v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vicdac_dac.sch  Six-bit current-steering DAC with mute
========================================================} -700 -1260 0 0 0.4 0.4 {}
T {Ports} -700 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -640 -1060 0 0 {name=p1 lab=vdd}
C {iopin.sym} -640 -1030 0 0 {name=p2 lab=vss}
C {ipin.sym} -640 -1000 0 0 {name=p3 lab=iptat}
C {ipin.sym} -640 -970 0 0 {name=p4 lab=vcasn}
C {ipin.sym} -640 -940 0 0 {name=p5 lab=d5}
C {ipin.sym} -640 -910 0 0 {name=p6 lab=d4}
C {ipin.sym} -640 -880 0 0 {name=p7 lab=d3}
C {ipin.sym} -640 -850 0 0 {name=p8 lab=d2}
C {ipin.sym} -640 -820 0 0 {name=p9 lab=d1}
C {ipin.sym} -640 -790 0 0 {name=p10 lab=d0}
C {ipin.sym} -640 -760 0 0 {name=p11 lab=db5}
C {ipin.sym} -640 -730 0 0 {name=p12 lab=db4}
C {ipin.sym} -640 -700 0 0 {name=p13 lab=db3}
C {ipin.sym} -640 -670 0 0 {name=p14 lab=db2}
C {ipin.sym} -640 -640 0 0 {name=p15 lab=db1}
C {ipin.sym} -640 -610 0 0 {name=p16 lab=db0}
C {ipin.sym} -640 -580 0 0 {name=p17 lab=mute}
C {ipin.sym} -640 -550 0 0 {name=p18 lab=muteb}
C {opin.sym} -640 -520 0 0 {name=p19 lab=ioutp}
C {opin.sym} -640 -490 0 0 {name=p20 lab=ioutn}
T {mute is unused here because
the drivers take muteb} -700 -440 0 0 0.2 0.2 {layer=8}
T {Steering switches} 0 -1100 0 0 0.3 0.3 {}
T {Cascodes} 0 -640 0 0 0.3 0.3 {}
T {Unit sinks} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -1000 0 0 {name=MSP5
l=5.6u
w=1.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -1030 2 0 {name=l21 sig_type=std_logic lab=ioutp}
C {lab_pin.sym} 20 -1000 0 0 {name=l22 sig_type=std_logic lab=gatep5}
C {lab_pin.sym} 60 -970 2 0 {name=l23 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 60 -1000 2 0 {name=l24 sig_type=std_logic lab=vss}
T {W/L 1/4 with a long L keeps it saturated
in mute at ss, for a small split and a high shunt} 160 -1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -820 0 0 {name=MSN5
l=5.6u
w=1.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -850 2 0 {name=l25 sig_type=std_logic lab=ioutn}
C {lab_pin.sym} 20 -820 0 0 {name=l26 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 60 -790 2 0 {name=l27 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 60 -820 2 0 {name=l28 sig_type=std_logic lab=vss}
T {matches MSP5} 160 -830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -540 0 0 {name=MC5[31:0]
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -570 2 0 {name=l29 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 20 -540 0 0 {name=l30 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 60 -510 2 0 {name=l31 sig_type=std_logic lab=unit5[31:0]}
C {lab_pin.sym} 60 -540 2 0 {name=l32 sig_type=std_logic lab=vss}
T {one per unit, near threshold
at Iu, light load on the bit node} 160 -550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -300 0 0 {name=MU5[31:0]
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -330 2 0 {name=l33 sig_type=std_logic lab=unit5[31:0]}
C {lab_pin.sym} 20 -300 0 0 {name=l34 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 60 -270 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -300 2 0 {name=l36 sig_type=std_logic lab=vss}
T {L=10u: unit sigma 1.9 %,
low 1/f noise} 160 -310 0 0 0.2 0.2 {layer=8}
T {bit 5, 32 units} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -1000 0 0 {name=MSP4
l=5.6u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -1030 2 0 {name=l37 sig_type=std_logic lab=ioutp}
C {lab_pin.sym} 720 -1000 0 0 {name=l38 sig_type=std_logic lab=gatep4}
C {lab_pin.sym} 760 -970 2 0 {name=l39 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 760 -1000 2 0 {name=l40 sig_type=std_logic lab=vss}
T {half of bit 5, same current density} 860 -1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -820 0 0 {name=MSN4
l=5.6u
w=0.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -850 2 0 {name=l41 sig_type=std_logic lab=ioutn}
C {lab_pin.sym} 720 -820 0 0 {name=l42 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 760 -790 2 0 {name=l43 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 760 -820 2 0 {name=l44 sig_type=std_logic lab=vss}
T {matches MSP4} 860 -830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -540 0 0 {name=MC4[15:0]
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -570 2 0 {name=l45 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 720 -540 0 0 {name=l46 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 760 -510 2 0 {name=l47 sig_type=std_logic lab=unit4[15:0]}
C {lab_pin.sym} 760 -540 2 0 {name=l48 sig_type=std_logic lab=vss}
T {one per unit, near threshold
at Iu, light load on the bit node} 860 -550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -300 0 0 {name=MU4[15:0]
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -330 2 0 {name=l49 sig_type=std_logic lab=unit4[15:0]}
C {lab_pin.sym} 720 -300 0 0 {name=l50 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 760 -270 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -300 2 0 {name=l52 sig_type=std_logic lab=vss}
T {L=10u: unit sigma 1.9 %,
low 1/f noise} 860 -310 0 0 0.2 0.2 {layer=8}
T {bit 4, 16 units} 700 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -1000 0 0 {name=MSP3
l=5.6u
w=0.35u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -1030 2 0 {name=l53 sig_type=std_logic lab=ioutp}
C {lab_pin.sym} 1420 -1000 0 0 {name=l54 sig_type=std_logic lab=gatep3}
C {lab_pin.sym} 1460 -970 2 0 {name=l55 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1460 -1000 2 0 {name=l56 sig_type=std_logic lab=vss}
T {W/L near 1/16, same current density} 1560 -1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -820 0 0 {name=MSN3
l=5.6u
w=0.35u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -850 2 0 {name=l57 sig_type=std_logic lab=ioutn}
C {lab_pin.sym} 1420 -820 0 0 {name=l58 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1460 -790 2 0 {name=l59 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1460 -820 2 0 {name=l60 sig_type=std_logic lab=vss}
T {matches MSP3} 1560 -830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -540 0 0 {name=MC3[7:0]
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -570 2 0 {name=l61 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1420 -540 0 0 {name=l62 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1460 -510 2 0 {name=l63 sig_type=std_logic lab=unit3[7:0]}
C {lab_pin.sym} 1460 -540 2 0 {name=l64 sig_type=std_logic lab=vss}
T {one per unit, near threshold
at Iu, light load on the bit node} 1560 -550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -300 0 0 {name=MU3[7:0]
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -330 2 0 {name=l65 sig_type=std_logic lab=unit3[7:0]}
C {lab_pin.sym} 1420 -300 0 0 {name=l66 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1460 -270 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -300 2 0 {name=l68 sig_type=std_logic lab=vss}
T {L=10u: unit sigma 1.9 %,
low 1/f noise} 1560 -310 0 0 0.2 0.2 {layer=8}
T {bit 3, 8 units} 1400 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -1000 0 0 {name=MSP2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -1030 2 0 {name=l69 sig_type=std_logic lab=ioutp}
C {lab_pin.sym} 2120 -1000 0 0 {name=l70 sig_type=std_logic lab=gatep2}
C {lab_pin.sym} 2160 -970 2 0 {name=l71 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2160 -1000 2 0 {name=l72 sig_type=std_logic lab=vss}
T {W/L near 1/32, longest allowed} 2260 -1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -820 0 0 {name=MSN2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -850 2 0 {name=l73 sig_type=std_logic lab=ioutn}
C {lab_pin.sym} 2120 -820 0 0 {name=l74 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 2160 -790 2 0 {name=l75 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2160 -820 2 0 {name=l76 sig_type=std_logic lab=vss}
T {matches MSP2} 2260 -830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -540 0 0 {name=MC2[3:0]
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -570 2 0 {name=l77 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2120 -540 0 0 {name=l78 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2160 -510 2 0 {name=l79 sig_type=std_logic lab=unit2[3:0]}
C {lab_pin.sym} 2160 -540 2 0 {name=l80 sig_type=std_logic lab=vss}
T {one per unit, near threshold
at Iu, light load on the bit node} 2260 -550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -300 0 0 {name=MU2[3:0]
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -330 2 0 {name=l81 sig_type=std_logic lab=unit2[3:0]}
C {lab_pin.sym} 2120 -300 0 0 {name=l82 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 2160 -270 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 -300 2 0 {name=l84 sig_type=std_logic lab=vss}
T {L=10u: unit sigma 1.9 %,
low 1/f noise} 2260 -310 0 0 0.2 0.2 {layer=8}
T {bit 2, 4 units} 2100 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -1000 0 0 {name=MSP1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -1030 2 0 {name=l85 sig_type=std_logic lab=ioutp}
C {lab_pin.sym} 2820 -1000 0 0 {name=l86 sig_type=std_logic lab=gatep1}
C {lab_pin.sym} 2860 -970 2 0 {name=l87 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2860 -1000 2 0 {name=l88 sig_type=std_logic lab=vss}
T {narrowest and longest allowed} 2960 -1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -820 0 0 {name=MSN1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -850 2 0 {name=l89 sig_type=std_logic lab=ioutn}
C {lab_pin.sym} 2820 -820 0 0 {name=l90 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 2860 -790 2 0 {name=l91 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2860 -820 2 0 {name=l92 sig_type=std_logic lab=vss}
T {matches MSP1} 2960 -830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -540 0 0 {name=MC1[1:0]
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -570 2 0 {name=l93 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2820 -540 0 0 {name=l94 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2860 -510 2 0 {name=l95 sig_type=std_logic lab=unit1[1:0]}
C {lab_pin.sym} 2860 -540 2 0 {name=l96 sig_type=std_logic lab=vss}
T {one per unit, near threshold
at Iu, light load on the bit node} 2960 -550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -300 0 0 {name=MU1[1:0]
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -330 2 0 {name=l97 sig_type=std_logic lab=unit1[1:0]}
C {lab_pin.sym} 2820 -300 0 0 {name=l98 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 2860 -270 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 -300 2 0 {name=l100 sig_type=std_logic lab=vss}
T {L=10u: unit sigma 1.9 %,
low 1/f noise} 2960 -310 0 0 0.2 0.2 {layer=8}
T {bit 1, 2 units} 2800 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 -1000 0 0 {name=MSP0
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -1030 2 0 {name=l101 sig_type=std_logic lab=ioutp}
C {lab_pin.sym} 3520 -1000 0 0 {name=l102 sig_type=std_logic lab=gatep0}
C {lab_pin.sym} 3560 -970 2 0 {name=l103 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 3560 -1000 2 0 {name=l104 sig_type=std_logic lab=vss}
T {narrowest and longest allowed} 3660 -1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 -820 0 0 {name=MSN0
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -850 2 0 {name=l105 sig_type=std_logic lab=ioutn}
C {lab_pin.sym} 3520 -820 0 0 {name=l106 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 3560 -790 2 0 {name=l107 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 3560 -820 2 0 {name=l108 sig_type=std_logic lab=vss}
T {matches MSP0} 3660 -830 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 -540 0 0 {name=MC0
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -570 2 0 {name=l109 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 3520 -540 0 0 {name=l110 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 3560 -510 2 0 {name=l111 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 3560 -540 2 0 {name=l112 sig_type=std_logic lab=vss}
T {one per unit, near threshold
at Iu, light load on the bit node} 3660 -550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 -300 0 0 {name=MU0
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 -330 2 0 {name=l113 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 3520 -300 0 0 {name=l114 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 3560 -270 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3560 -300 2 0 {name=l116 sig_type=std_logic lab=vss}
T {L=10u: unit sigma 1.9 %,
low 1/f noise} 3660 -310 0 0 0.2 0.2 {layer=8}
T {bit 0, 1 unit} 3500 -200 0 0 0.25 0.25 {}
T {Dummies} 4200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4240 -300 0 0 {name=MUD[3:0]
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4260 -330 2 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -300 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 -270 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 -300 2 0 {name=l120 sig_type=std_logic lab=vss}
T {array edges, same size as a unit} 4360 -310 0 0 0.2 0.2 {layer=8}
T {Switch drivers} 0 -100 0 0 0.3 0.3 {}
T {Both switches of a bit are on while mute is asserted.
gatep = d OR mute = NAND(db, muteb), gaten = db OR mute = NAND(d, muteb)} 0 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 60 0 0 {name=MDAP5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 90 2 0 {name=l121 sig_type=std_logic lab=gatep5}
C {lab_pin.sym} 20 60 0 0 {name=l122 sig_type=std_logic lab=db5}
C {lab_pin.sym} 60 30 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 60 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 160 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 190 0 0 {name=MDBP5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 220 2 0 {name=l125 sig_type=std_logic lab=gatep5}
C {lab_pin.sym} 20 190 0 0 {name=l126 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 60 160 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 190 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {as MDAP5} 160 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 320 0 0 {name=MDCP5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 290 2 0 {name=l129 sig_type=std_logic lab=gatep5}
C {lab_pin.sym} 20 320 0 0 {name=l130 sig_type=std_logic lab=db5}
C {lab_pin.sym} 60 350 2 0 {name=l131 sig_type=std_logic lab=stackp5}
C {lab_pin.sym} 60 320 2 0 {name=l132 sig_type=std_logic lab=vss}
T {small, no static current} 160 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 450 0 0 {name=MDDP5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 420 2 0 {name=l133 sig_type=std_logic lab=stackp5}
C {lab_pin.sym} 20 450 0 0 {name=l134 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 60 480 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 450 2 0 {name=l136 sig_type=std_logic lab=vss}
T {as MDCP5} 160 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 620 0 0 {name=MDAN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 650 2 0 {name=l137 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 20 620 0 0 {name=l138 sig_type=std_logic lab=d5}
C {lab_pin.sym} 60 590 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 620 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 160 610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 750 0 0 {name=MDBN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 780 2 0 {name=l141 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 20 750 0 0 {name=l142 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 60 720 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 750 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {as MDAN5} 160 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 880 0 0 {name=MDCN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 850 2 0 {name=l145 sig_type=std_logic lab=gaten5}
C {lab_pin.sym} 20 880 0 0 {name=l146 sig_type=std_logic lab=d5}
C {lab_pin.sym} 60 910 2 0 {name=l147 sig_type=std_logic lab=stackn5}
C {lab_pin.sym} 60 880 2 0 {name=l148 sig_type=std_logic lab=vss}
T {small, no static current} 160 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1010 0 0 {name=MDDN5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 980 2 0 {name=l149 sig_type=std_logic lab=stackn5}
C {lab_pin.sym} 20 1010 0 0 {name=l150 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 60 1040 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 1010 2 0 {name=l152 sig_type=std_logic lab=vss}
T {as MDCN5} 160 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 60 0 0 {name=MDAP4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 90 2 0 {name=l153 sig_type=std_logic lab=gatep4}
C {lab_pin.sym} 720 60 0 0 {name=l154 sig_type=std_logic lab=db4}
C {lab_pin.sym} 760 30 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 60 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 860 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 190 0 0 {name=MDBP4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 220 2 0 {name=l157 sig_type=std_logic lab=gatep4}
C {lab_pin.sym} 720 190 0 0 {name=l158 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 760 160 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 190 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {as MDAP4} 860 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 320 0 0 {name=MDCP4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 290 2 0 {name=l161 sig_type=std_logic lab=gatep4}
C {lab_pin.sym} 720 320 0 0 {name=l162 sig_type=std_logic lab=db4}
C {lab_pin.sym} 760 350 2 0 {name=l163 sig_type=std_logic lab=stackp4}
C {lab_pin.sym} 760 320 2 0 {name=l164 sig_type=std_logic lab=vss}
T {small, no static current} 860 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 450 0 0 {name=MDDP4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 420 2 0 {name=l165 sig_type=std_logic lab=stackp4}
C {lab_pin.sym} 720 450 0 0 {name=l166 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 760 480 2 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 450 2 0 {name=l168 sig_type=std_logic lab=vss}
T {as MDCP4} 860 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 620 0 0 {name=MDAN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 650 2 0 {name=l169 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 720 620 0 0 {name=l170 sig_type=std_logic lab=d4}
C {lab_pin.sym} 760 590 2 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 620 2 0 {name=l172 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 860 610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 750 0 0 {name=MDBN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 780 2 0 {name=l173 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 720 750 0 0 {name=l174 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 760 720 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 750 2 0 {name=l176 sig_type=std_logic lab=vdd}
T {as MDAN4} 860 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 880 0 0 {name=MDCN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 850 2 0 {name=l177 sig_type=std_logic lab=gaten4}
C {lab_pin.sym} 720 880 0 0 {name=l178 sig_type=std_logic lab=d4}
C {lab_pin.sym} 760 910 2 0 {name=l179 sig_type=std_logic lab=stackn4}
C {lab_pin.sym} 760 880 2 0 {name=l180 sig_type=std_logic lab=vss}
T {small, no static current} 860 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1010 0 0 {name=MDDN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 980 2 0 {name=l181 sig_type=std_logic lab=stackn4}
C {lab_pin.sym} 720 1010 0 0 {name=l182 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 760 1040 2 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1010 2 0 {name=l184 sig_type=std_logic lab=vss}
T {as MDCN4} 860 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 60 0 0 {name=MDAP3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 90 2 0 {name=l185 sig_type=std_logic lab=gatep3}
C {lab_pin.sym} 1420 60 0 0 {name=l186 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1460 30 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 60 2 0 {name=l188 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 1560 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 190 0 0 {name=MDBP3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 220 2 0 {name=l189 sig_type=std_logic lab=gatep3}
C {lab_pin.sym} 1420 190 0 0 {name=l190 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 1460 160 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 190 2 0 {name=l192 sig_type=std_logic lab=vdd}
T {as MDAP3} 1560 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 320 0 0 {name=MDCP3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 290 2 0 {name=l193 sig_type=std_logic lab=gatep3}
C {lab_pin.sym} 1420 320 0 0 {name=l194 sig_type=std_logic lab=db3}
C {lab_pin.sym} 1460 350 2 0 {name=l195 sig_type=std_logic lab=stackp3}
C {lab_pin.sym} 1460 320 2 0 {name=l196 sig_type=std_logic lab=vss}
T {small, no static current} 1560 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 450 0 0 {name=MDDP3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 420 2 0 {name=l197 sig_type=std_logic lab=stackp3}
C {lab_pin.sym} 1420 450 0 0 {name=l198 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 1460 480 2 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 450 2 0 {name=l200 sig_type=std_logic lab=vss}
T {as MDCP3} 1560 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 620 0 0 {name=MDAN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 650 2 0 {name=l201 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1420 620 0 0 {name=l202 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1460 590 2 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 620 2 0 {name=l204 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 1560 610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 750 0 0 {name=MDBN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 780 2 0 {name=l205 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1420 750 0 0 {name=l206 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 1460 720 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 750 2 0 {name=l208 sig_type=std_logic lab=vdd}
T {as MDAN3} 1560 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 880 0 0 {name=MDCN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 850 2 0 {name=l209 sig_type=std_logic lab=gaten3}
C {lab_pin.sym} 1420 880 0 0 {name=l210 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1460 910 2 0 {name=l211 sig_type=std_logic lab=stackn3}
C {lab_pin.sym} 1460 880 2 0 {name=l212 sig_type=std_logic lab=vss}
T {small, no static current} 1560 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1010 0 0 {name=MDDN3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 980 2 0 {name=l213 sig_type=std_logic lab=stackn3}
C {lab_pin.sym} 1420 1010 0 0 {name=l214 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 1460 1040 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1010 2 0 {name=l216 sig_type=std_logic lab=vss}
T {as MDCN3} 1560 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 60 0 0 {name=MDAP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 90 2 0 {name=l217 sig_type=std_logic lab=gatep2}
C {lab_pin.sym} 2120 60 0 0 {name=l218 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2160 30 2 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 60 2 0 {name=l220 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 2260 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 190 0 0 {name=MDBP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 220 2 0 {name=l221 sig_type=std_logic lab=gatep2}
C {lab_pin.sym} 2120 190 0 0 {name=l222 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2160 160 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 190 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {as MDAP2} 2260 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 320 0 0 {name=MDCP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 290 2 0 {name=l225 sig_type=std_logic lab=gatep2}
C {lab_pin.sym} 2120 320 0 0 {name=l226 sig_type=std_logic lab=db2}
C {lab_pin.sym} 2160 350 2 0 {name=l227 sig_type=std_logic lab=stackp2}
C {lab_pin.sym} 2160 320 2 0 {name=l228 sig_type=std_logic lab=vss}
T {small, no static current} 2260 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 450 0 0 {name=MDDP2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 420 2 0 {name=l229 sig_type=std_logic lab=stackp2}
C {lab_pin.sym} 2120 450 0 0 {name=l230 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2160 480 2 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 450 2 0 {name=l232 sig_type=std_logic lab=vss}
T {as MDCP2} 2260 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 620 0 0 {name=MDAN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 650 2 0 {name=l233 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 2120 620 0 0 {name=l234 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2160 590 2 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 620 2 0 {name=l236 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 2260 610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 750 0 0 {name=MDBN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 780 2 0 {name=l237 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 2120 750 0 0 {name=l238 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2160 720 2 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 750 2 0 {name=l240 sig_type=std_logic lab=vdd}
T {as MDAN2} 2260 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 880 0 0 {name=MDCN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 850 2 0 {name=l241 sig_type=std_logic lab=gaten2}
C {lab_pin.sym} 2120 880 0 0 {name=l242 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2160 910 2 0 {name=l243 sig_type=std_logic lab=stackn2}
C {lab_pin.sym} 2160 880 2 0 {name=l244 sig_type=std_logic lab=vss}
T {small, no static current} 2260 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1010 0 0 {name=MDDN2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 980 2 0 {name=l245 sig_type=std_logic lab=stackn2}
C {lab_pin.sym} 2120 1010 0 0 {name=l246 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2160 1040 2 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1010 2 0 {name=l248 sig_type=std_logic lab=vss}
T {as MDCN2} 2260 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 60 0 0 {name=MDAP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 90 2 0 {name=l249 sig_type=std_logic lab=gatep1}
C {lab_pin.sym} 2820 60 0 0 {name=l250 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2860 30 2 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 60 2 0 {name=l252 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 2960 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 190 0 0 {name=MDBP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 220 2 0 {name=l253 sig_type=std_logic lab=gatep1}
C {lab_pin.sym} 2820 190 0 0 {name=l254 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2860 160 2 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 190 2 0 {name=l256 sig_type=std_logic lab=vdd}
T {as MDAP1} 2960 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 320 0 0 {name=MDCP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 290 2 0 {name=l257 sig_type=std_logic lab=gatep1}
C {lab_pin.sym} 2820 320 0 0 {name=l258 sig_type=std_logic lab=db1}
C {lab_pin.sym} 2860 350 2 0 {name=l259 sig_type=std_logic lab=stackp1}
C {lab_pin.sym} 2860 320 2 0 {name=l260 sig_type=std_logic lab=vss}
T {small, no static current} 2960 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 450 0 0 {name=MDDP1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 420 2 0 {name=l261 sig_type=std_logic lab=stackp1}
C {lab_pin.sym} 2820 450 0 0 {name=l262 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2860 480 2 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 450 2 0 {name=l264 sig_type=std_logic lab=vss}
T {as MDCP1} 2960 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 620 0 0 {name=MDAN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 650 2 0 {name=l265 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 2820 620 0 0 {name=l266 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2860 590 2 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 620 2 0 {name=l268 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 2960 610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 750 0 0 {name=MDBN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 780 2 0 {name=l269 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 2820 750 0 0 {name=l270 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2860 720 2 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 750 2 0 {name=l272 sig_type=std_logic lab=vdd}
T {as MDAN1} 2960 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 880 0 0 {name=MDCN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 850 2 0 {name=l273 sig_type=std_logic lab=gaten1}
C {lab_pin.sym} 2820 880 0 0 {name=l274 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2860 910 2 0 {name=l275 sig_type=std_logic lab=stackn1}
C {lab_pin.sym} 2860 880 2 0 {name=l276 sig_type=std_logic lab=vss}
T {small, no static current} 2960 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 1010 0 0 {name=MDDN1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 980 2 0 {name=l277 sig_type=std_logic lab=stackn1}
C {lab_pin.sym} 2820 1010 0 0 {name=l278 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 2860 1040 2 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 1010 2 0 {name=l280 sig_type=std_logic lab=vss}
T {as MDCN1} 2960 1000 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 60 0 0 {name=MDAP0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 90 2 0 {name=l281 sig_type=std_logic lab=gatep0}
C {lab_pin.sym} 3520 60 0 0 {name=l282 sig_type=std_logic lab=db0}
C {lab_pin.sym} 3560 30 2 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 60 2 0 {name=l284 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 3660 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 190 0 0 {name=MDBP0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 220 2 0 {name=l285 sig_type=std_logic lab=gatep0}
C {lab_pin.sym} 3520 190 0 0 {name=l286 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 3560 160 2 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 190 2 0 {name=l288 sig_type=std_logic lab=vdd}
T {as MDAP0} 3660 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 320 0 0 {name=MDCP0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 290 2 0 {name=l289 sig_type=std_logic lab=gatep0}
C {lab_pin.sym} 3520 320 0 0 {name=l290 sig_type=std_logic lab=db0}
C {lab_pin.sym} 3560 350 2 0 {name=l291 sig_type=std_logic lab=stackp0}
C {lab_pin.sym} 3560 320 2 0 {name=l292 sig_type=std_logic lab=vss}
T {small, no static current} 3660 310 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 450 0 0 {name=MDDP0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 420 2 0 {name=l293 sig_type=std_logic lab=stackp0}
C {lab_pin.sym} 3520 450 0 0 {name=l294 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 3560 480 2 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3560 450 2 0 {name=l296 sig_type=std_logic lab=vss}
T {as MDCP0} 3660 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 620 0 0 {name=MDAN0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 650 2 0 {name=l297 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 3520 620 0 0 {name=l298 sig_type=std_logic lab=d0}
C {lab_pin.sym} 3560 590 2 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 620 2 0 {name=l300 sig_type=std_logic lab=vdd}
T {small, the switch gate is under 40 fF} 3660 610 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 750 0 0 {name=MDBN0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3560 780 2 0 {name=l301 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 3520 750 0 0 {name=l302 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 3560 720 2 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3560 750 2 0 {name=l304 sig_type=std_logic lab=vdd}
T {as MDAN0} 3660 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 880 0 0 {name=MDCN0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 850 2 0 {name=l305 sig_type=std_logic lab=gaten0}
C {lab_pin.sym} 3520 880 0 0 {name=l306 sig_type=std_logic lab=d0}
C {lab_pin.sym} 3560 910 2 0 {name=l307 sig_type=std_logic lab=stackn0}
C {lab_pin.sym} 3560 880 2 0 {name=l308 sig_type=std_logic lab=vss}
T {small, no static current} 3660 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 1010 0 0 {name=MDDN0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3560 980 2 0 {name=l309 sig_type=std_logic lab=stackn0}
C {lab_pin.sym} 3520 1010 0 0 {name=l310 sig_type=std_logic lab=muteb}
C {lab_pin.sym} 3560 1040 2 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3560 1010 2 0 {name=l312 sig_type=std_logic lab=vss}
T {as MDCN0} 3660 1000 0 0 0.2 0.2 {layer=8}
