* two tones through a memoryless cubic: ngspice's fourier against the bench's phasors
.param a3=0.1 amp=0.4 f1=1.95e6 f2=2.1e6
V1 x1 0 sin(0 {amp} {f1})
V2 x x1 sin(0 {amp} {f2})
By y 0 V = v(x) + a3*v(x)*v(x)*v(x)
.control
set nfreqs=16
set fourgridsize=3200
* one period of the spacing in 3200 steps, written out: a $& substitution keeps six
* digits, too few for the record's grid
tran 2.08333333333e-09 6.66666666667e-06 0 2.08333333333e-09
fourier 150e3 v(y)
linearize v(y)
wrdata record.txt v(y)
.endc
.end
