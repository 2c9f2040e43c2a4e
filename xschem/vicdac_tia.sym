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
L 4 100 0 100 340 {}
L 4 100 340 -100 340 {}
L 4 -100 340 -100 0 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
T {vdd} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
T {vss} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sump dir=inout}
T {sump} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=sumn dir=inout}
T {sumn} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=fbp dir=inout}
T {fbp} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=fbn dir=inout}
T {fbn} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=outp dir=out}
T {outp} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=outn dir=out}
T {outn} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=vcmfb dir=in}
T {vcmfb} -95 174 0 0 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=cm1o dir=out}
T {cm1o} -95 194 0 0 0.2 0.2 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=cm1i dir=in}
T {cm1i} -95 214 0 0 0.2 0.2 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=pd dir=in}
T {pd} -95 234 0 0 0.2 0.2 {}
L 7 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=pdb dir=in}
T {pdb} -95 254 0 0 0.2 0.2 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=vbn dir=in}
T {vbn} -95 274 0 0 0.2 0.2 {}
L 7 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=vcn dir=in}
T {vcn} -95 294 0 0 0.2 0.2 {}
L 7 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=vcp dir=in}
T {vcp} -95 314 0 0 0.2 0.2 {}
T {@symname} 0 345 0 0 0.25 0.25 {}
T {@name} 0 -25 0 0 0.25 0.25 {}
