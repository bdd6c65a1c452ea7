ngc_unit: per-side conductance at the VGND pins under differential drive
* run folder files, written by wangle compare
.include models.spice
.include params.spice
.include bias.spice
.include dut.spice
.include ideal_bias.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* The virtual grounds at VDD/2, driven 0.5 V each in antiphase (1 V differential).
Vp vgndp 0 dc {vcm} ac 0.5
Vn vgndn 0 dc {vcm} ac 0.5 180
X1 vgndp vgndn en vbn vbp vbg vdd vdd 0 ngc_unit

.control
set num_threads=1
* cell on
op
echo "v_vbg = $&v(vbg)"
echo "v_vbn = $&v(vbn)"
echo "v_vbp = $&v(vbp)"
let idc_vgndp_on = -i(vp)
let idd_on = -i(vdd)
echo "idc_vgndp_on = $&idc_vgndp_on"
echo "idd_on = $&idd_on"
ac lin 1 1meg 1meg
* i(vp) flows from vgndp through the source, so the cell takes -i(vp); a negative
* conductance makes that current oppose the drive, and g_u is its magnitude.
let g_u_on = real(i(vp))/0.5
let c_vgnd_on = -imag(i(vp))/0.5/(2*pi*1e6)
echo "g_u_on = $&g_u_on"
echo "c_vgnd_on = $&c_vgnd_on"
* the coupling's high-pass corner, from the conductance against frequency
ac dec 10 1e-5 1e6
let g_u_f = real(i(vp))/0.5
wrdata hp_sweep.txt g_u_f
* cell off
alter ven dc=0
op
let idc_vgndp_off = -i(vp)
echo "idc_vgndp_off = $&idc_vgndp_off"
ac lin 1 1meg 1meg
let g_u_off = real(i(vp))/0.5
let c_vgnd_off = -imag(i(vp))/0.5/(2*pi*1e6)
echo "g_u_off = $&g_u_off"
echo "c_vgnd_off = $&c_vgnd_off"
.endc
.end
