ngc_array: per-side conductance, DC current and capacitance at the VGND pins over the codes
* run folder files, written by wangle compare; one unit's replicas bias every unit
.include models.spice
.include params.spice
.include bias.spice
.include dut.spice
.include ideal_bias.spice
.csparam vhigh={vdd}

* the replicas' supply, and the array's own, so that idd counts the array alone
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* code bits, set for each code by the control block
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0

* the virtual grounds at VDD/2, driven 0.5 V each in antiphase (1 V differential)
Vp vgndp 0 dc {vcm} ac 0.5
Vn vgndn 0 dc {vcm} ac 0.5 180
X1 vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg vdda vdda 0 ngc_array

.control
set num_threads=1
* 1e15 ohm from every node to ground: the coupled gates sit behind about 1e12 ohm, and
* without it the op at sf finds a wrong state for codes 35 and 63 after source stepping;
* it moves g by under 0.05% at ss_cold
option rshunt=1e15
foreach code 0 1 2 4 8 16 31 32 35 63
  let code = $code
  let level = vhigh*(code - 2*floor(code/2))
  alter vb0 dc=$&level
  let level = vhigh*(floor(code/2) - 2*floor(code/4))
  alter vb1 dc=$&level
  let level = vhigh*(floor(code/4) - 2*floor(code/8))
  alter vb2 dc=$&level
  let level = vhigh*(floor(code/8) - 2*floor(code/16))
  alter vb3 dc=$&level
  let level = vhigh*(floor(code/16) - 2*floor(code/32))
  alter vb4 dc=$&level
  let level = vhigh*(floor(code/32) - 2*floor(code/64))
  alter vb5 dc=$&level
  op
  * each pin takes minus the current through its source
  let code_read_$code = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/vhigh
  let idc_vgndp_code_$code = -i(vp)
  let idc_vgndn_code_$code = -i(vn)
  let idd_code_$code = -i(vdda)
  print code_read_$code
  print idc_vgndp_code_$code
  print idc_vgndn_code_$code
  print idd_code_$code
  ac lin 1 1meg 1meg
  * per side, as in the unit's bench: a negative conductance makes i(vp) oppose the
  * drive, and the figure is its magnitude, here the mean of the two sides
  let f_code_$code = real(frequency)
  let g_code_$code = real(i(vp) - i(vn))/(2*0.5)
  let c_vgndp_code_$code = -imag(i(vp))/0.5/(2*pi*f_code_$code)
  let c_vgndn_code_$code = imag(i(vn))/0.5/(2*pi*f_code_$code)
  print f_code_$code
  print g_code_$code
  print c_vgndp_code_$code
  print c_vgndn_code_$code
end
.endc
.end
