probe: ngc_array at one code in a one-tone transient, the bias held by fixed sources
* a timing probe, not a sign-off bench; wangle/probe.py writes its run folder files,
* and run.spice's guard stops the transient when a node leaves the rails
.include models.spice
.include params.spice
.include bias.spice
.include run.spice
.include dut.spice
.csparam tstop={tstop}

Vdd vdd 0 {vdd}
.param vcm={vdd/2} servo=1e4 vtone=0.05
Vcm vcm 0 {vcm}
Vs vs 0 {vsrc}

* bias replicas, as in the g_u bench
* The servos settle the bias in op, but their gain runs away in a transient. So each
* servo drives its bias node through a 0 V source, which the control block sets to the
* servo's output before it turns the servo and the replica currents off.
Itr vdd ntr {itail}
XMTR ntr vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W={tail_w} L={tail_l} nf=1 mult={tail_m} m={tail_m}
Ebn sbn 0 ntr vs {servo}
Vbn vbn sbn 0
Ilr nlr 0 {itail/2}
XMLR nlr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={load_w} L={load_l} nf=1 mult={load_m} m={load_m}
Ebp sbp 0 nlr vcm {servo}
Vbp vbp sbp 0
Ipr vdd npr {itail/2}
XMPR npr vbg vs 0 sky130_fd_pr__nfet_01v8_lvt W={pair_w} L={pair_l} nf=1 mult={pair_m} m={pair_m}
Ebg sbg 0 npr vcm {servo}
Vbg vbg sbg 0
.nodeset v(vbn)=0.5 v(vbp)={vdd-0.5} v(vbg)={vsrc+0.45}

* code bits
Vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* one tone through R_O a side, in antiphase
Vsp sp 0 dc {vcm} sin({vcm} {vtone} {f1} 0 0 0)
Vsn sn 0 dc {vcm} sin({vcm} {-vtone} {f1} 0 0 0)
Ro1 sp vgndp {r_o}
Ro2 sn vgndn {r_o}

* ideal gain-100 amplifier with R_F, in place of ota
Eap outp vcm vcm vgndp 100
Ean outn vcm vcm vgndn 100
Rf1 vgndp outp {r_f}
Rf2 vgndn outn {r_f}

X1 vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg vdd vdd 0 ngc_array

.control
set num_threads=1
op
let vbn_op = v(vbn)
let vbp_op = v(vbp)
let vbg_op = v(vbg)
echo "v_vbn = $&vbn_op"
echo "v_vbp = $&vbp_op"
echo "v_vbg = $&vbg_op"
* hold
alter ebn gain=0
alter ebp gain=0
alter ebg gain=0
alter vbn dc=$&vbn_op
alter vbp dc=$&vbp_op
alter vbg dc=$&vbg_op
alter itr dc=0
alter ilr dc=0
alter ipr dc=0
tran 2n $&tstop 0 2n
* a guarded node that left the rails stopped the run before tstop
let t_end = vecmax(time)
echo "t_end = $&t_end"
if t_end < tstop * (1 - 1e-6)
  echo "probe: a guarded node left the rails"
  quit 1
end
let last = length(time) - 1
let vbn_end = v(vbn)[last]
let vbp_end = v(vbp)[last]
let vbg_end = v(vbg)[last]
echo "v_vbn_end = $&vbn_end"
echo "v_vbp_end = $&vbp_end"
echo "v_vbg_end = $&vbg_end"
.endc
.end
