v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vicdac_ls.sch  1.2 V to 3.3 V level shifter
========================================================} -400 -560 0 0 0.4 0.4 {}
T {Ports} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -340 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -350 0 0 {name=p2 lab=vddd}
C {iopin.sym} -340 -320 0 0 {name=p3 lab=vss}
C {ipin.sym} -340 -290 0 0 {name=p4 lab=in}
C {opin.sym} -340 -260 0 0 {name=p5 lab=out}
C {opin.sym} -340 -230 0 0 {name=p6 lab=outb}
T {Input inverter on vddd} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -320 0 0 {name=MIP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -290 2 0 {name=l7 sig_type=std_logic lab=inb}
C {lab_pin.sym} -60 -320 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -350 2 0 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 -320 2 0 {name=l10 sig_type=std_logic lab=vddd}
T {2x the nmos, still fast at 1.08 V} 80 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -200 0 0 {name=MIN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -230 2 0 {name=l11 sig_type=std_logic lab=inb}
C {lab_pin.sym} -60 -200 0 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -170 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 2 0 {name=l14 sig_type=std_logic lab=vss}
T {small gate load on the input} 80 -210 0 0 0.2 0.2 {layer=8}
T {Cross-coupled stage on vdd} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -320 0 0 {name=MP1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -290 2 0 {name=l15 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 440 -320 0 0 {name=l16 sig_type=std_logic lab=latch}
C {lab_pin.sym} 480 -350 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -320 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {weak pull-up, the nmos wins at ss -40 C 1.08 V} 580 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -320 0 0 {name=MP2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -290 2 0 {name=l19 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1140 -320 0 0 {name=l20 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 1180 -350 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -320 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {matches MP1} 1280 -330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -200 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -230 2 0 {name=l23 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 440 -200 0 0 {name=l24 sig_type=std_logic lab=in}
C {lab_pin.sym} 480 -170 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -200 2 0 {name=l26 sig_type=std_logic lab=vss}
T {over 2x the pull-up current at vgs 1.08 V} 580 -210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -200 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -230 2 0 {name=l27 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1140 -200 0 0 {name=l28 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1180 -170 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -200 2 0 {name=l30 sig_type=std_logic lab=vss}
T {matches MN1} 1280 -210 0 0 0.2 0.2 {layer=8}
T {Output buffers} 400 -80 0 0 0.3 0.3 {}
T {Two inverters, so out follows latch. Falling edges come from the strong pull-downs
and rising edges from the weak pull-ups, so out and outb are never both high and
no DAC bit has both switches off during a code change.} 400 -50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 40 0 0 {name=MBP1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 70 2 0 {name=l31 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 440 40 0 0 {name=l32 sig_type=std_logic lab=latch}
C {lab_pin.sym} 480 10 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 40 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {light load on the core} 580 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 160 0 0 {name=MBN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 130 2 0 {name=l35 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 440 160 0 0 {name=l36 sig_type=std_logic lab=latch}
C {lab_pin.sym} 480 190 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 160 2 0 {name=l38 sig_type=std_logic lab=vss}
T {light load on the core} 580 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 280 0 0 {name=MOP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 310 2 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 280 0 0 {name=l40 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 480 250 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 280 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {drives 50 fF plus gates in about 1 ns} 580 270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 400 0 0 {name=MON1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 370 2 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 400 0 0 {name=l44 sig_type=std_logic lab=bufb}
C {lab_pin.sym} 480 430 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 2 0 {name=l46 sig_type=std_logic lab=vss}
T {balanced edges with MOP1} 580 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 40 0 0 {name=MBP2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 70 2 0 {name=l47 sig_type=std_logic lab=buf}
C {lab_pin.sym} 1140 40 0 0 {name=l48 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 1180 10 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 40 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {same as MBP1} 1280 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 160 0 0 {name=MBN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 130 2 0 {name=l51 sig_type=std_logic lab=buf}
C {lab_pin.sym} 1140 160 0 0 {name=l52 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 1180 190 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 160 2 0 {name=l54 sig_type=std_logic lab=vss}
T {same as MBN1} 1280 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 280 0 0 {name=MOP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 310 2 0 {name=l55 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1140 280 0 0 {name=l56 sig_type=std_logic lab=buf}
C {lab_pin.sym} 1180 250 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 280 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {same as MOP1} 1280 270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 400 0 0 {name=MON2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 370 2 0 {name=l59 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1140 400 0 0 {name=l60 sig_type=std_logic lab=buf}
C {lab_pin.sym} 1180 430 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 2 0 {name=l62 sig_type=std_logic lab=vss}
T {same as MON1} 1280 390 0 0 0.2 0.2 {layer=8}
