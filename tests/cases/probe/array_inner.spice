* ngc_array of ideal elements whose inner gate runs past the rail
.subckt ngc_array vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd vss
R1 vgndp vss 100k
R2 vgndn vss 100k
Vg gp vss pwl(0 0.6 100n 1.5)
.ends
