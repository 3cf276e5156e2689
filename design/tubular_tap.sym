v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 -120 160 120 160 {}
L 4 -120 -160 -120 160 {}
L 4 120 -160 120 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 30 -120 30 {}
L 4 120 -30 140 -30 {}
L 4 120 30 140 30 {}
L 4 -140 60 -120 60 {}
L 4 -140 90 -120 90 {}
L 4 -140 130 -120 130 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vyp dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=vyn dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vxp dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=vxn dir=in}
B 5 137.5 -32.5 142.5 -27.5 {name=outp dir=out}
B 5 137.5 27.5 142.5 32.5 {name=outn dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=range dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=settle dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=iref dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=enable dir=in}
T {vdd} 5 -155 0 0 0.2 0.2 {}
T {vss} 5 140 0 0 0.2 0.2 {}
T {vyp} -115 -127 0 0 0.2 0.2 {}
T {vyn} -115 -97 0 0 0.2 0.2 {}
T {vxp} -115 -47 0 0 0.2 0.2 {}
T {vxn} -115 -17 0 0 0.2 0.2 {}
T {outp} 115 -37 0 1 0.2 0.2 {}
T {outn} 115 23 0 1 0.2 0.2 {}
T {range} -115 53 0 0 0.2 0.2 {}
T {settle} -115 83 0 0 0.2 0.2 {}
T {iref} -115 123 0 0 0.2 0.2 {}
T {enable} -115 23 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -180 0 0 0.2 0.2 {}
