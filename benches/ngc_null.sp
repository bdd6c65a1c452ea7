ngc_null: the array's null on its constant-gm bias, over the codes
* signoff supplies the models, temperature, seed and cells, and wangle null the same
.include $ROOT/design/ngc_bias/ngc_bias_params.spice
* rref's error as a fraction, which a row's at or wangle null sets
.param rref_error=0
* R_O behind each virtual ground, which wangle null holds to the tile's inputs
.param r_o=180
.csparam vhigh={vdd}
.csparam r_o={r_o}
.csparam r_ext={rref*(1+rref_error)}

* array and bias on one supply; the code bits and R_F on their own
Vdd vdd 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vrf rf 0 0.1

* the virtual grounds at VDD/2, driven 0.5 V each in antiphase (1 V differential)
Vp vgndp 0 dc {vdd/2} ac 0.5
Vn vgndn 0 dc {vdd/2} ac 0.5 180
Rref rref 0 {rref*(1+rref_error)}
Xbias rref vbn vbp vbg ready vdd 0 ngc_bias
Xarray vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd 0 ngc_array
* one R_F, alone on its source, so that the null counts its value at this corner and sample
XRF rf 0 0 sky130_fd_pr__res_high_po w={rf_w} l={rf_l} mult=1

.control
set num_threads=1
* 1e15 ohm from every node to ground: the units' coupled gates sit behind about 1e12
* ohm, and without it the op can settle in a wrong state after source stepping
option rshunt=1e15
* sums of the fit g = step*M through the origin, and R_F, kept in the constant plot
* across the analyses' plots; vector(3) counts 0, 1, 2
setplot const
let fit = 0*vector(3)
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
  let code_read_$code = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/vhigh
  print code_read_$code
  if code = 0
    let r_f = 0.1/(-i(vrf))
    let i_ref = v(rref)/r_ext
    let r_ref = r_ext
    let fit[2] = r_f
    print r_f
    print r_ref
    print i_ref
  end
  if code = 63
    let idd_63 = -i(vdd)
    print idd_63
  end
  ac lin 1 1meg 1meg
  * per side: a negative conductance makes i(vp) oppose the drive, and the figure is its
  * magnitude, the mean of the two sides
  let f_code_$code = real(frequency)
  let g_code_$code = real(i(vp) - i(vn))/(2*0.5)
  print f_code_$code
  print g_code_$code
  let fit[0] = fit[0] + code*g_code_$code
  let fit[1] = fit[1] + code*code
end
let step = fit[0]/fit[1]
let m_null = (1/r_o + 1/fit[2])/step
print step
print m_null
.endc
.end
