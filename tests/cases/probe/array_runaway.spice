* ngc_array of ideal elements whose current pushes the amplifier's output past the rail
.subckt ngc_array vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd vss
I1 vgndp vss pwl(0 0 100n 2m)
R2 vgndn vss 100k
.ends
