v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vicdac_mute.sch  Output mute and parking switches
========================================================} -400 -560 0 0 0.4 0.4 {}
T {Ports} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -340 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -350 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 -320 0 0 {name=p3 lab=outp}
C {iopin.sym} -340 -290 0 0 {name=p4 lab=outn}
C {ipin.sym} -340 -260 0 0 {name=p5 lab=vcm_ref}
C {ipin.sym} -340 -230 0 0 {name=p6 lab=mute}
C {ipin.sym} -340 -170 0 0 {name=p8 lab=pd}
C {ipin.sym} -340 -140 0 0 {name=p9 lab=pdb}
T {Mute switch} 0 -420 0 0 0.3 0.3 {}
T {At a 2.0 V common mode the nmos is nearly off at vdd 3.0 V,
so the pmos sets the on resistance at the slow corners.} 0 -390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -260 0 0 {name=MMP
l=0.45u
w=50u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -230 2 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 40 -260 0 0 {name=l11 sig_type=std_logic lab=muteb_d}
C {lab_pin.sym} 80 -290 2 0 {name=l12 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 -260 2 0 {name=l13 sig_type=std_logic lab=vdd}
T {about 300 ohm at ss 85 C} 180 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -120 0 0 {name=MMN
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -150 2 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 40 -120 0 0 {name=l15 sig_type=std_logic lab=mute_d}
C {lab_pin.sym} 80 -90 2 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 -120 2 0 {name=l17 sig_type=std_logic lab=vss}
T {helps at tt and ff, little off capacitance} 180 -130 0 0 0.2 0.2 {layer=8}
T {Parking switches} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -260 0 0 {name=MPP
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -230 2 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 -260 0 0 {name=l19 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 680 -290 2 0 {name=l20 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 680 -260 2 0 {name=l21 sig_type=std_logic lab=vdd}
T {1.5 kohm is enough with the amplifier off} 780 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -120 0 0 {name=MPN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -150 2 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 -120 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 680 -90 2 0 {name=l24 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 680 -120 2 0 {name=l25 sig_type=std_logic lab=vss}
T {helps at ff, small off load} 780 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -260 0 0 {name=MNP
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -230 2 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 -260 0 0 {name=l27 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1180 -290 2 0 {name=l28 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1180 -260 2 0 {name=l29 sig_type=std_logic lab=vdd}
T {same as MPP} 1280 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -120 0 0 {name=MNN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -150 2 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 -120 0 0 {name=l31 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1180 -90 2 0 {name=l32 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1180 -120 2 0 {name=l33 sig_type=std_logic lab=vss}
T {same as MPN} 1280 -130 0 0 0.2 0.2 {layer=8}
T {Parking switches, mute} 1700 -420 0 0 0.3 0.3 {}
T {Hold the outputs on vcm_ref through the mute hold,
while the op-amp and the CMFB start.} 1700 -390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -260 0 0 {name=MPPM
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -230 2 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1740 -260 0 0 {name=l35 sig_type=std_logic lab=muteb_d}
C {lab_pin.sym} 1780 -290 2 0 {name=l36 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1780 -260 2 0 {name=l37 sig_type=std_logic lab=vdd}
T {as MPP, halves the park resistance} 1880 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -120 0 0 {name=MPNM
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -150 2 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1740 -120 0 0 {name=l39 sig_type=std_logic lab=mute_d}
C {lab_pin.sym} 1780 -90 2 0 {name=l40 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 1780 -120 2 0 {name=l41 sig_type=std_logic lab=vss}
T {as MPN} 1880 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -260 0 0 {name=MNPM
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2280 -230 2 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2240 -260 0 0 {name=l43 sig_type=std_logic lab=muteb_d}
C {lab_pin.sym} 2280 -290 2 0 {name=l44 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 2280 -260 2 0 {name=l45 sig_type=std_logic lab=vdd}
T {same as MPPM} 2380 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -120 0 0 {name=MNNM
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2280 -150 2 0 {name=l46 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2240 -120 0 0 {name=l47 sig_type=std_logic lab=mute_d}
C {lab_pin.sym} 2280 -90 2 0 {name=l48 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 2280 -120 2 0 {name=l49 sig_type=std_logic lab=vss}
T {same as MPNM} 2380 -130 0 0 0.2 0.2 {layer=8}
T {Release delay} 2800 -420 0 0 0.3 0.3 {}
T {The switches open 10 to 20 ns after mute falls, so the DAC leaves mute
on parked outputs, and close at once when mute rises.} 2800 -390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -260 0 0 {name=MRP
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 -230 2 0 {name=l50 sig_type=std_logic lab=slow}
C {lab_pin.sym} 2840 -260 0 0 {name=l51 sig_type=std_logic lab=mute}
C {lab_pin.sym} 2880 -290 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -260 2 0 {name=l53 sig_type=std_logic lab=vdd}
T {weak pull-up sets the release delay, 10 to 20 ns} 2980 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -120 0 0 {name=MRN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 -90 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 -120 0 0 {name=l55 sig_type=std_logic lab=mute}
C {lab_pin.sym} 2880 -150 2 0 {name=l56 sig_type=std_logic lab=slow}
C {lab_pin.sym} 2880 -120 2 0 {name=l57 sig_type=std_logic lab=vss}
T {fast pull-down on mute} 2980 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 20 0 0 {name=MRC
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 50 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 20 0 0 {name=l59 sig_type=std_logic lab=slow}
C {lab_pin.sym} 2880 -10 2 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 20 2 0 {name=l61 sig_type=std_logic lab=vss}
T {gate load of slow, 10 fF} 2980 10 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -260 0 0 {name=MBP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3380 -230 2 0 {name=l62 sig_type=std_logic lab=mutebn_d}
C {lab_pin.sym} 3340 -260 0 0 {name=l63 sig_type=std_logic lab=slow}
C {lab_pin.sym} 3380 -290 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -260 2 0 {name=l65 sig_type=std_logic lab=vdd}
T {restores the edge} 3480 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -120 0 0 {name=MBN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3380 -90 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 -120 0 0 {name=l67 sig_type=std_logic lab=slow}
C {lab_pin.sym} 3380 -150 2 0 {name=l68 sig_type=std_logic lab=mutebn_d}
C {lab_pin.sym} 3380 -120 2 0 {name=l69 sig_type=std_logic lab=vss}
T {as MBP} 3480 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -260 0 0 {name=MCP
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3880 -230 2 0 {name=l70 sig_type=std_logic lab=muteb_d}
C {lab_pin.sym} 3840 -260 0 0 {name=l71 sig_type=std_logic lab=mutebn_d}
C {lab_pin.sym} 3880 -290 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -260 2 0 {name=l73 sig_type=std_logic lab=vdd}
T {weak, opens the PMOS switches over 5 to 15 ns} 3980 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 -120 0 0 {name=MCN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3880 -90 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3840 -120 0 0 {name=l75 sig_type=std_logic lab=mutebn_d}
C {lab_pin.sym} 3880 -150 2 0 {name=l76 sig_type=std_logic lab=muteb_d}
C {lab_pin.sym} 3880 -120 2 0 {name=l77 sig_type=std_logic lab=vss}
T {strong, closes them at once} 3980 -130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 -260 0 0 {name=MDP
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4380 -230 2 0 {name=l78 sig_type=std_logic lab=mute_d}
C {lab_pin.sym} 4340 -260 0 0 {name=l79 sig_type=std_logic lab=muteb_d}
C {lab_pin.sym} 4380 -290 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -260 2 0 {name=l81 sig_type=std_logic lab=vdd}
T {strong, closes the NMOS switches at once} 4480 -270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 -120 0 0 {name=MDN
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4380 -90 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4340 -120 0 0 {name=l83 sig_type=std_logic lab=muteb_d}
C {lab_pin.sym} 4380 -150 2 0 {name=l84 sig_type=std_logic lab=mute_d}
C {lab_pin.sym} 4380 -120 2 0 {name=l85 sig_type=std_logic lab=vss}
T {weak, opens them over 5 to 15 ns} 4480 -130 0 0 0.2 0.2 {layer=8}
