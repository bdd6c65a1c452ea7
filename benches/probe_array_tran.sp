probe: 63 ngc_unit cells at code 31 in a one-tone transient (second review, case 2)
* Not a sign-off bench: a timing probe of the array alone, run in a folder of the g_u
* bench (build/compare/tt_extracted after make compare holds models.spice, params.spice,
* bias.spice and dut.spice): cp benches/probe_array_tran.sp build/compare/tt_extracted/ &&
* cd build/compare/tt_extracted && ngspice -b probe_array_tran.sp. The 31 cells on and 32
* off stand for code 31; one 1.95 MHz tone of 50 mV through R_O = 180 ohm a side (the
* two-tone plan's first tone, at about the source swing it needs); an ideal gain-100
* amplifier with R_F holds the virtual grounds, in place of ota.
.include models.spice
.include params.spice
.include bias.spice
.include dut.spice
Vdd vdd 0 {vdd}
Ven en_on 0 {vdd}
.param vcm={vdd/2} servo=1e4
Vcm vcm 0 {vcm}
Vs vs 0 {vsrc}
Itr vdd ntr {31*itail}
XMTR ntr vbn 0 0 sky130_fd_pr__nfet_01v8_lvt W={tail_w} L={tail_l} nf=1 m={31*tail_m}
Ebn vbn 0 ntr vs {servo}
Ilr nlr 0 {itail/2}
XMLR nlr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={load_w} L={load_l} nf=1 m={load_m}
Ebp vbp 0 nlr vcm {servo}
Ipr vdd npr {itail/2}
XMPR npr vbg vs 0 sky130_fd_pr__nfet_01v8_lvt W={pair_w} L={pair_l} nf=1 m={pair_m}
Ebg vbg 0 npr vcm {servo}
Vsp sp 0 dc {vcm} sin({vcm} 0.05 1.95meg 0 0 0)
Vsn sn 0 dc {vcm} sin({vcm} -0.05 1.95meg 0 0 0)
Ro1 sp vgndp 180
Ro2 sn vgndn 180
Eap outp vcm vcm vgndp 100
Ean outn vcm vcm vgndn 100
Rf1 vgndp outp 1500
Rf2 vgndn outn 1500
X0 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X1 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X2 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X3 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X4 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X5 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X6 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X7 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X8 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X9 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X10 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X11 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X12 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X13 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X14 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X15 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X16 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X17 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X18 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X19 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X20 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X21 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X22 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X23 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X24 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X25 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X26 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X27 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X28 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X29 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X30 vgndp vgndn en_on vbn vbp vbg vdd 0 ngc_unit
X31 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X32 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X33 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X34 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X35 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X36 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X37 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X38 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X39 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X40 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X41 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X42 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X43 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X44 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X45 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X46 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X47 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X48 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X49 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X50 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X51 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X52 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X53 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X54 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X55 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X56 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X57 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X58 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X59 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X60 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X61 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
X62 vgndp vgndn 0 vbn vbp vbg vdd 0 ngc_unit
.control
set num_threads=1
tran 2n 12u 0 2n
echo "done"
.endc
.end
