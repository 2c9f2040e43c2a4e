v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
L 4 -120 -60 -100 -60 {}
T {vdd} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
L 4 -120 -40 -100 -40 {}
T {vss} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=inout}
L 4 100 -60 120 -60 {}
T {outp} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=inout}
L 4 100 -40 120 -40 {}
T {outn} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vcm_ref dir=in}
L 4 -120 -20 -100 -20 {}
T {vcm_ref} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=mute dir=in}
L 4 -120 0 -100 0 {}
T {mute} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=in}
L 4 -120 40 -100 40 {}
T {pd} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pdb dir=in}
L 4 -120 60 -100 60 {}
T {pdb} -95 54 0 0 0.2 0.2 {}
T {@symname} -100 -120 0 0 0.3 0.3 {}
T {@name} -100 -100 0 0 0.25 0.25 {}
