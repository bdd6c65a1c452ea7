v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -860 0 0 {name=p1 lab=vgndp}
C {devices/iopin.sym} 40 -830 0 0 {name=p2 lab=vgndn}
C {devices/ipin.sym} 40 -800 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 -770 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 40 -740 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 40 -710 0 0 {name=p6 lab=vbg}
C {devices/ipin.sym} 40 -680 0 0 {name=p7 lab=ready}
C {devices/iopin.sym} 40 -650 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 -620 0 0 {name=p9 lab=vss}
T {ngc_unit: cross-coupled lvt pair, gates AC-coupled to the opposite VGND} 200 -900 0 0 0.4 0.4 {}
T {sizes: design/ngc_unit/ngc_unit_params.spice (written by wangle size)} 200 -870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -640 0 0 {name=ML1
L=\{load_l\}
W=\{load_w\}
nf=1
mult=\{load_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -420 0 0 {name=MP1
L=\{pair_l\}
W=\{pair_w\}
nf=1
mult=\{pair_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -500 0 0 {name=RB1
L=\{rb_l\}
W=\{rb_w\}
nf=1
mult=\{rb_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 320 -700 320 -670 {}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 320 -610 320 -530 {}
N 320 -530 320 -450 {}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l3 sig_type=std_logic lab=vgndp}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l4 sig_type=std_logic lab=vss}
N 280 -640 240 -640 {}
C {devices/lab_pin.sym} 240 -640 0 0 {name=l5 sig_type=std_logic lab=loadg}
N 320 -390 320 -360 {}
N 320 -360 500 -360 {}
N 280 -420 240 -420 {}
N 240 -420 160 -420 {}
N 160 -420 160 -470 {}
C {devices/lab_pin.sym} 240 -420 0 0 {name=l6 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l7 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 160 -500 0 1 {name=l8 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l9 sig_type=std_logic lab=vbg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -640 0 1 {name=ML2
L=\{load_l\}
W=\{load_w\}
nf=1
mult=\{load_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -420 0 1 {name=MP2
L=\{pair_l\}
W=\{pair_w\}
nf=1
mult=\{pair_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -500 0 1 {name=RB2
L=\{rb_l\}
W=\{rb_w\}
nf=1
mult=\{rb_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 680 -700 680 -670 {}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 680 -610 680 -530 {}
N 680 -530 680 -450 {}
C {devices/lab_pin.sym} 680 -530 0 0 {name=l12 sig_type=std_logic lab=vgndn}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l13 sig_type=std_logic lab=vss}
N 720 -640 760 -640 {}
C {devices/lab_pin.sym} 760 -640 0 1 {name=l14 sig_type=std_logic lab=loadg}
N 680 -390 680 -360 {}
N 680 -360 500 -360 {}
N 720 -420 760 -420 {}
N 760 -420 840 -420 {}
N 840 -420 840 -470 {}
C {devices/lab_pin.sym} 760 -420 0 1 {name=l15 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 840 -530 0 0 {name=l16 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l17 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l18 sig_type=std_logic lab=vbg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -340 0 0 {name=TIE1
L=\{tie_l\}
W=\{tie_w\}
nf=1
mult=\{tie_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l55 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 160 -340 0 1 {name=l56 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 160 -310 0 1 {name=l57 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l58 sig_type=std_logic lab=ready}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -340 0 1 {name=TIE2
L=\{tie_l\}
W=\{tie_w\}
nf=1
mult=\{tie_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -370 0 0 {name=l59 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 840 -340 0 0 {name=l60 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 840 -310 0 0 {name=l61 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 880 -340 0 1 {name=l62 sig_type=std_logic lab=ready}
T {XTIE: gate to vbg while ready is low, in the XRB's n-well} 40 -400 0 0 0.25 0.25 {}
T {loads} 180 -720 0 0 0.3 0.3 {}
T {XRB: pfet at VGS = 0, own n-well on vbg} 40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -500 0 0 {name=C1 model=cap_mim_m3_1 W=\{cc_w\} L=\{cc_l\} MF=\{cc_m\} spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l19 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 440 -470 0 1 {name=l20 sig_type=std_logic lab=vgndn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -500 0 0 {name=C2 model=cap_mim_m3_1 W=\{cc_w\} L=\{cc_l\} MF=\{cc_m\} spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {devices/lab_pin.sym} 560 -530 0 1 {name=l21 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 560 -470 0 1 {name=l22 sig_type=std_logic lab=vgndp}
T {top plate (capm) on the gate} 420 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -300 0 0 {name=MT
L=\{tail_l\}
W=\{tail_w\}
nf=1
mult=\{tail_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 500 -360 500 -330 {}
C {devices/lab_pin.sym} 500 -360 0 1 {name=l23 sig_type=std_logic lab=src}
N 500 -270 500 -240 {}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
N 460 -300 420 -300 {}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l26 sig_type=std_logic lab=tailg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -640 0 0 {name=INVP
L=\{swp_l\}
W=\{swp_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -540 0 0 {name=INVN
L=\{swn_l\}
W=\{swn_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -510 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -540 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1000 -610 1000 -590 {}
N 1000 -590 1000 -570 {}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l31 sig_type=std_logic lab=enb}
N 960 -640 940 -640 {}
N 940 -640 940 -590 {}
N 940 -590 940 -540 {}
N 940 -540 960 -540 {}
C {devices/lab_pin.sym} 940 -590 0 0 {name=l32 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -640 0 0 {name=TGTP
L=\{swp_l\}
W=\{swp_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -540 0 0 {name=TGTN
L=\{swn_l\}
W=\{swn_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -670 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1140 -510 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1140 -640 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -540 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1140 -610 1140 -590 {}
N 1140 -590 1140 -570 {}
C {devices/lab_pin.sym} 1140 -590 0 1 {name=l37 sig_type=std_logic lab=tailg}
C {devices/lab_pin.sym} 1100 -640 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1100 -540 0 0 {name=l39 sig_type=std_logic lab=en}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -640 0 0 {name=TGLP
L=\{swp_l\}
W=\{swp_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -540 0 0 {name=TGLN
L=\{swn_l\}
W=\{swn_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -670 0 1 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 -510 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 -640 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -540 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1300 -610 1300 -590 {}
N 1300 -590 1300 -570 {}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l44 sig_type=std_logic lab=loadg}
C {devices/lab_pin.sym} 1260 -640 0 0 {name=l45 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1260 -540 0 0 {name=l46 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -420 0 0 {name=PDT
L=\{swn_l\}
W=\{swn_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -450 0 1 {name=l47 sig_type=std_logic lab=tailg}
C {devices/lab_pin.sym} 1140 -390 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -420 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l50 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -420 0 0 {name=PUL
L=\{swp_l\}
W=\{swp_w\}
nf=1
mult=\{sw_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -390 0 1 {name=l52 sig_type=std_logic lab=loadg}
C {devices/lab_pin.sym} 1300 -420 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -420 0 0 {name=l54 sig_type=std_logic lab=en}
T {enable: off, tailg goes to vss and loadg to vdd} 920 -720 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 40 -200 0 0 {name=PARAMS only_toplevel=false
format="tcleval( @value )"
value=".include [file dirname [xschem get schname]]/ngc_unit_params.spice"}
