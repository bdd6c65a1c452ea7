* bbtia of ideal elements for the im3 search: the conductance null at 15.6, code 31 unstable
.subckt bbtia vinp vinn voutp voutn vfbp vfbn b0 b1 b2 b3 b4 b5 rref vdd vss
+ a0=1000 gbw=60e6 a3=0.1 r_f=1500 c_f=8e-12 c_g=2e-12 g_u=3.98860e-4

* code from the bits, each high above vdd/2
Bcode code vss V = u(v(b0,vss) - 0.5*v(vdd,vss)) + 2*u(v(b1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(b2,vss) - 0.5*v(vdd,vss)) + 8*u(v(b3,vss) - 0.5*v(vdd,vss))
+ + 16*u(v(b4,vss) - 0.5*v(vdd,vss)) + 32*u(v(b5,vss) - 0.5*v(vdd,vss))

* feedback network and the input's capacitance
Rfp vinp vfbp {r_f}
Cfp vinp vfbp {c_f}
Rfn vinn vfbn {r_f}
Cfn vinn vfbn {c_f}
Cgp vinp vss {c_g}
Cgn vinn vss {c_g}

* The array is -code*g_u a side under differential drive and none in common mode. With
* R_O of 180 ohm the null (1/R_O + 1/R_F)/g_u is 15.6, and from code 24 up the loop
* has a real pole in the right half plane.
Barray vinp vinn I = -0.5*g_u*v(code,vss)*v(vinp,vinn)

* amplifier: a0 and a single pole at gbw/a0, then a cubic on its differential output
G1 vss n1 vinp vinn {a0/1e3}
R1 n1 vss 1e3
C1 n1 vss {a0/(6.283185307179586*gbw*1e3)}
Bop voutp vss V = 0.5*v(vdd,vss) - 0.5*(v(n1,vss) + a3*v(n1,vss)*v(n1,vss)*v(n1,vss))
Bon voutn vss V = 0.5*v(vdd,vss) + 0.5*(v(n1,vss) + a3*v(n1,vss)*v(n1,vss)*v(n1,vss))

* the guarded bias nets, ready and the array's gates, held by dividers from vdd
Rbn1 vdd vbn 100e3
Rbn2 vbn vss 100e3
Rbp1 vdd vbp 100e3
Rbp2 vbp vss 80e3
Rbg1 vdd vbg 100e3
Rbg2 vbg vss 200e3
Rready vdd ready 100e3
Xarray vdd vss standin_array
.ends

.subckt standin_array vdd vss
X0 vdd vss standin_gate
X1 vdd vss standin_gate
X2 vdd vss standin_gate
X3 vdd vss standin_gate
X4 vdd vss standin_gate
X5 vdd vss standin_gate
.ends

.subckt standin_gate vdd vss
R1 vdd gp 100e3
R2 gp vss 100e3
.ends
