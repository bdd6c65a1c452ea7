v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -860 0 0 {name=p1 lab=vgndp}
C {devices/iopin.sym} 40 -830 0 0 {name=p2 lab=vgndn}
C {devices/ipin.sym} 40 -800 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} 40 -770 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} 40 -740 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} 40 -710 0 0 {name=p6 lab=b3}
C {devices/ipin.sym} 40 -680 0 0 {name=p7 lab=b4}
C {devices/ipin.sym} 40 -650 0 0 {name=p8 lab=b5}
C {devices/ipin.sym} 40 -620 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} 40 -590 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} 40 -560 0 0 {name=p11 lab=vbg}
C {devices/ipin.sym} 40 -530 0 0 {name=p12 lab=ready}
C {devices/iopin.sym} 40 -500 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 40 -470 0 0 {name=p14 lab=vss}
T {ngc_array: six binary groups of ngc_unit, 1 to 32 units, each enabled by its b bit} 200 -940 0 0 0.4 0.4 {}
T {a group is one instance: its units share every internal net, so units=N multiplies every device count} 200 -900 0 0 0.25 0.25 {}
C {ngc_unit/ngc_unit.sym} 400 -400 0 0 {name=x0 units=1}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l1 sig_type=std_logic lab=vgndp}
C {devices/lab_pin.sym} 500 -360 0 1 {name=l2 sig_type=std_logic lab=vgndn}
C {devices/lab_pin.sym} 300 -460 0 0 {name=l3 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l6 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l49 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 400 -500 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {ngc_unit/ngc_unit.sym} 820 -400 0 0 {name=x1 units=2}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l9 sig_type=std_logic lab=vgndp}
C {devices/lab_pin.sym} 920 -360 0 1 {name=l10 sig_type=std_logic lab=vgndn}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l11 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l14 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l50 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ngc_unit/ngc_unit.sym} 1240 -400 0 0 {name=x2 units=4}
C {devices/lab_pin.sym} 1340 -440 0 1 {name=l17 sig_type=std_logic lab=vgndp}
C {devices/lab_pin.sym} 1340 -360 0 1 {name=l18 sig_type=std_logic lab=vgndn}
C {devices/lab_pin.sym} 1140 -460 0 0 {name=l19 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1140 -430 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l22 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1140 -340 0 0 {name=l51 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1240 -500 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {ngc_unit/ngc_unit.sym} 1660 -400 0 0 {name=x3 units=8}
C {devices/lab_pin.sym} 1760 -440 0 1 {name=l25 sig_type=std_logic lab=vgndp}
C {devices/lab_pin.sym} 1760 -360 0 1 {name=l26 sig_type=std_logic lab=vgndn}
C {devices/lab_pin.sym} 1560 -460 0 0 {name=l27 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1560 -430 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1560 -400 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1560 -370 0 0 {name=l30 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1560 -340 0 0 {name=l52 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1660 -500 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {ngc_unit/ngc_unit.sym} 2080 -400 0 0 {name=x4 units=16}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l33 sig_type=std_logic lab=vgndp}
C {devices/lab_pin.sym} 2180 -360 0 1 {name=l34 sig_type=std_logic lab=vgndn}
C {devices/lab_pin.sym} 1980 -460 0 0 {name=l35 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1980 -430 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 -370 0 0 {name=l38 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1980 -340 0 0 {name=l53 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2080 -500 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {ngc_unit/ngc_unit.sym} 2500 -400 0 0 {name=x5 units=32}
C {devices/lab_pin.sym} 2600 -440 0 1 {name=l41 sig_type=std_logic lab=vgndp}
C {devices/lab_pin.sym} 2600 -360 0 1 {name=l42 sig_type=std_logic lab=vgndn}
C {devices/lab_pin.sym} 2400 -460 0 0 {name=l43 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2400 -400 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l46 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 2400 -340 0 0 {name=l54 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2500 -500 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 -300 0 1 {name=l48 sig_type=std_logic lab=vss}
