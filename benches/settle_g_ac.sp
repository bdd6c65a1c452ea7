settle: ngc_bias with ngc_array at one code, the per-side conductance in AC
* wangle/settle.py writes the run folder files; run.spice sets the code and the
* frequency, and holds no guard, since ngspice would test its conditions in the sweep
.include models.spice
.include run.spice
.include bias.spice
.include array.spice
.csparam freq={freq}
.csparam rvalue={rref}

Vdd vdd 0 {vdd}
Rref rref 0 {rref}
Cref rref 0 {cref}
Vb0 b0 0 {vdd*to_0}
Vb1 b1 0 {vdd*to_1}
Vb2 b2 0 {vdd*to_2}
Vb3 b3 0 {vdd*to_3}
Vb4 b4 0 {vdd*to_4}
Vb5 b5 0 {vdd*to_5}

* the virtual grounds at half the supply, driven 0.5 V each in antiphase
Vp vgndp 0 dc {vdd/2} ac 0.5
Vn vgndn 0 dc {vdd/2} ac 0.5 180

X2 rref vbn vbp vbg ready vdd 0 ngc_bias
X1 vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd 0 ngc_array

.control
set num_threads=1
* 1e15 ohm from every node to ground for the op, as in the array bench
option rshunt=1e15
op
let iref_op = v(rref)/rvalue
let ready_op = v(ready)
let bits_op = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)
echo "iref_op = $&iref_op"
echo "ready_op = $&ready_op"
echo "bits_op = $&bits_op"
ac lin 1 $&freq $&freq
* per side, as in the array bench: the magnitude of a negative conductance
let f_ac = real(frequency)
let g_ac = real(i(vp) - i(vn))/(2*0.5)
echo "f_ac = $&f_ac"
echo "g_ac = $&g_ac"
.endc
.end
