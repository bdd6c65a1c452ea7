v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 80 -40 100 -40 {}
L 7 80 40 100 40 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -30 -80 -30 {}
L 7 -100 0 -80 0 {}
L 7 -100 30 -80 30 {}
L 7 -100 60 -80 60 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vgndp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vgndn dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vbg dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ready dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vgndp} 75 -44 0 1 0.2 0.2 {}
T {vgndn} 75 36 0 1 0.2 0.2 {}
T {en} -75 -64 0 0 0.2 0.2 {}
T {vbn} -75 -34 0 0 0.2 0.2 {}
T {vbp} -75 -4 0 0 0.2 0.2 {}
T {vbg} -75 26 0 0 0.2 0.2 {}
T {ready} -75 56 0 0 0.2 0.2 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {negative conductance, -g_u per side} -75 90 0 0 0.15 0.15 {layer=8}
