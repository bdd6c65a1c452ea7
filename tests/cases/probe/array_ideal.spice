* ngc_array of ideal elements that stays inside the rails
.subckt ngc_array vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd vss
R1 vgndp vss 100k
R2 vgndn vss 100k
Rg vbg gp 1meg
Cg gp vss 1p
.ends
