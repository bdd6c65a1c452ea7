v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -140 {}
L 7 100 -40 120 -40 {}
T {vgndp} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=vgndp dir=inout}
L 7 100 40 120 40 {}
T {vgndn} 95 36 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vgndn dir=inout}
L 7 -120 -120 -100 -120 {}
T {b0} -95 -124 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=b0 dir=in}
L 7 -120 -90 -100 -90 {}
T {b1} -95 -94 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=b1 dir=in}
L 7 -120 -60 -100 -60 {}
T {b2} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=b2 dir=in}
L 7 -120 -30 -100 -30 {}
T {b3} -95 -34 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=b3 dir=in}
L 7 -120 0 -100 0 {}
T {b4} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=b4 dir=in}
L 7 -120 30 -100 30 {}
T {b5} -95 26 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=b5 dir=in}
L 7 -120 60 -100 60 {}
T {vbn} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbn dir=in}
L 7 -120 90 -100 90 {}
T {vbp} -95 86 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vbp dir=in}
L 7 -120 120 -100 120 {}
T {vbg} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vbg dir=in}
L 7 -120 150 -100 150 {}
T {ready} -95 146 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=ready dir=in}
L 7 0 -160 0 -140 {}
T {vdd} 4 -136 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 170 0 190 {}
T {vss} 4 154 0 0 0.2 0.2 {}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
T {6-bit negative conductance, -code x g_u per side} -95 180 0 0 0.15 0.15 {layer=8}
