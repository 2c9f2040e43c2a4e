v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -190 100 -190 {}
L 4 -100 190 100 190 {}
L 4 -100 -190 -100 190 {}
L 4 100 -190 100 190 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=vdd dir=inout}
L 4 -120 -170 -100 -170 {}
T {vdd} -95 -176 0 0 0.2 0.2 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=vss dir=inout}
L 4 -120 -150 -100 -150 {}
T {vss} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=iptat dir=in}
L 4 -120 -130 -100 -130 {}
T {iptat} -95 -136 0 0 0.2 0.2 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vcasn dir=in}
L 4 -120 -110 -100 -110 {}
T {vcasn} -95 -116 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=d5 dir=in}
L 4 -120 -90 -100 -90 {}
T {d5} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=d4 dir=in}
L 4 -120 -70 -100 -70 {}
T {d4} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=d3 dir=in}
L 4 -120 -50 -100 -50 {}
T {d3} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=d2 dir=in}
L 4 -120 -30 -100 -30 {}
T {d2} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=d1 dir=in}
L 4 -120 -10 -100 -10 {}
T {d1} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=d0 dir=in}
L 4 -120 10 -100 10 {}
T {d0} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=db5 dir=in}
L 4 -120 30 -100 30 {}
T {db5} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=db4 dir=in}
L 4 -120 50 -100 50 {}
T {db4} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=db3 dir=in}
L 4 -120 70 -100 70 {}
T {db3} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=db2 dir=in}
L 4 -120 90 -100 90 {}
T {db2} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=db1 dir=in}
L 4 -120 110 -100 110 {}
T {db1} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=db0 dir=in}
L 4 -120 130 -100 130 {}
T {db0} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=mute dir=in}
L 4 -120 150 -100 150 {}
T {mute} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=muteb dir=in}
L 4 -120 170 -100 170 {}
T {muteb} -95 164 0 0 0.2 0.2 {}
B 5 117.5 -172.5 122.5 -167.5 {name=ioutp dir=out}
L 4 100 -170 120 -170 {}
T {ioutp} 95 -176 0 1 0.2 0.2 {}
B 5 117.5 -152.5 122.5 -147.5 {name=ioutn dir=out}
L 4 100 -150 120 -150 {}
T {ioutn} 95 -156 0 1 0.2 0.2 {}
T {@symname} -100 -230 0 0 0.3 0.3 {}
T {@name} -100 -210 0 0 0.25 0.25 {}
