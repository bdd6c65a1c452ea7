settle: ngc_bias with ngc_array in a transient, a code step or a supply ramp
* wangle/settle.py writes the run folder files; run.spice sets the step, the drive and
* the guard
.include models.spice
.include run.spice
.include bias.spice
.include array.spice
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam rvalue={rref}

* supply from vstart to vdd over tramp, then held
Vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
Rref rref 0 {rref}
Cref rref 0 {cref}
* a current pulse drawn from rref, which kicks the reference loop itself
Ikick rref 0 pulse(0 {ikick} {tkick} 1n 1n {wkick} 1)

* code bits follow the supply; each bit k moves from from_k to to_k over tedge at tstep.
* The parameters stand bare in the expressions: ngspice-45 gave a wrong level with them
* in braces inside a B source.
Vsel sel 0 pwl(0 0 {tstep} 0 {tstep+tedge} 1)
Bb0 b0 0 v = v(vdd)*(from_0 + (to_0 - from_0)*v(sel))
Bb1 b1 0 v = v(vdd)*(from_1 + (to_1 - from_1)*v(sel))
Bb2 b2 0 v = v(vdd)*(from_2 + (to_2 - from_2)*v(sel))
Bb3 b3 0 v = v(vdd)*(from_3 + (to_3 - from_3)*v(sel))
Bb4 b4 0 v = v(vdd)*(from_4 + (to_4 - from_4)*v(sel))
Bb5 b5 0 v = v(vdd)*(from_5 + (to_5 - from_5)*v(sel))

* the virtual grounds at half the supply, with a differential sine of amp a side
Ecm cm 0 vdd 0 0.5
Vp vgndp cm sin(0 {amp} {freq} 0 0 0)
Vn vgndn cm sin(0 {-amp} {freq} 0 0 0)

X2 rref vbn vbp vbg ready vdd 0 ngc_bias
X1 vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd 0 ngc_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1e15 ohm from every node to ground for the op, as in the array bench
option rshunt=1e15
op
let iref_op = v(rref)/rvalue
let ready_op = v(ready)
let vbn_op = v(vbn)
echo "iref_op = $&iref_op"
echo "ready_op = $&ready_op"
echo "vbn_op = $&vbn_op"
* the code times the supply, as the bits read it
let bits_op = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)
echo "bits_op = $&bits_op"
tran 1n $&tstop 0 $&tmax
let t_end = vecmax(time)
echo "t_end = $&t_end"
let last = length(time) - 1
let bits_end = v(b0)[last] + 2*v(b1)[last] + 4*v(b2)[last] + 8*v(b3)[last] + 16*v(b4)[last] + 32*v(b5)[last]
echo "bits_end = $&bits_end"
wrdata settle.txt v(rref) v(vbn) v(vbg) v(ready) i(vp) i(vn) v(vdd)
.endc
.end
