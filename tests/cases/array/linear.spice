* ngc_array of ideal elements whose per-side conductance under differential drive is
* exactly 0.2 mS of negative conductance a unit: group k is a -10 kohm/2^k resistor between
* the virtual grounds, which takes 2/R a side, in series with a switch that its bit closes.
* Each switch is a behavioural source that, open, holds the resistor's far end at the
* voltage of its near end, so that no current flows; ngspice's own S switch reads open in
* an AC analysis whatever its control.
.subckt ngc_array vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd vss
R0 vgndp n0 -10k
B0 n0 vgndn V = v(vgndp,vgndn)*(1 - u(v(b0,vss) - 0.3))
R1 vgndp n1 -5k
B1 n1 vgndn V = v(vgndp,vgndn)*(1 - u(v(b1,vss) - 0.3))
R2 vgndp n2 -2.5k
B2 n2 vgndn V = v(vgndp,vgndn)*(1 - u(v(b2,vss) - 0.3))
R3 vgndp n3 -1.25k
B3 n3 vgndn V = v(vgndp,vgndn)*(1 - u(v(b3,vss) - 0.3))
R4 vgndp n4 -625
B4 n4 vgndn V = v(vgndp,vgndn)*(1 - u(v(b4,vss) - 0.3))
R5 vgndp n5 -312.5
B5 n5 vgndn V = v(vgndp,vgndn)*(1 - u(v(b5,vss) - 0.3))
.ends
