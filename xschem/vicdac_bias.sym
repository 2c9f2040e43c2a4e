v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 0 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
T {vdd} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
T {vss} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=iptat dir=inout}
T {iptat} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pd dir=in}
T {pd} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=pdb dir=in}
T {pdb} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vcasn dir=out}
T {vcasn} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vbn dir=out}
T {vbn} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vcn dir=out}
T {vcn} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=vcp dir=out}
T {vcp} -95 174 0 0 0.2 0.2 {}
T {@symname} 0 205 0 0 0.25 0.25 {}
T {@name} 0 -25 0 0 0.25 0.25 {}
