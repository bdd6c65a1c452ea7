v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -860 0 0 {name=p1 lab=rref}
C {devices/opin.sym} 40 -830 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} 40 -800 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 40 -770 0 0 {name=p4 lab=vbg}
C {devices/opin.sym} 40 -740 0 0 {name=p5 lab=ready}
C {devices/iopin.sym} 40 -710 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -680 0 0 {name=p7 lab=vss}
T {ngc_bias: constant-gm bias of ngc_array, referenced to the resistor at rref} 200 -960 0 0 0.4 0.4 {}
T {sizes: design/ngc_bias/ngc_bias_params.spice (written by wangle size)} 200 -920 0 0 0.3 0.3 {}
T {reference} 220 -860 0 0 0.3 0.3 {}
T {XCORE and XWIDE (1:8) under the mirror hold gm in proportion to 1/rref} 220 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -740 0 0 {name=MIRROR
L=\{mirror_l\}
W=\{mirror_w\}
nf=1
mult=\{mirror_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -770 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -710 0 1 {name=l2 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 280 -740 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -740 0 0 {name=l4 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -600 0 0 {name=FEED
L=\{feed_l\}
W=\{feed_w\}
nf=1
mult=\{feed_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -630 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -570 0 1 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l8 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -460 0 0 {name=CORE
L=\{core_l\}
W=\{core_w\}
nf=1
mult=\{core_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -490 0 1 {name=l9 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -460 0 0 {name=l12 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -320 0 0 {name=WIDE
L=\{wide_l\}
W=\{wide_w\}
nf=1
mult=\{wide_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l13 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l14 sig_type=std_logic lab=rref}
C {devices/lab_pin.sym} 280 -320 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -320 0 0 {name=l16 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -180 0 0 {name=COMP
L=\{comp_l\}
W=\{comp_w\}
nf=1
mult=\{comp_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -210 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l20 sig_type=std_logic lab=vpc}
T {tail bias vbn} 500 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -740 0 0 {name=TAILFEED
L=\{tailfeed_l\}
W=\{tailfeed_w\}
nf=1
mult=\{tailfeed_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -770 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -710 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 560 -740 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -740 0 0 {name=l24 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -600 0 0 {name=TAILCASCODE
L=\{tailcascode_l\}
W=\{tailcascode_w\}
nf=1
mult=\{tailcascode_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -630 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 560 -570 0 1 {name=l26 sig_type=std_logic lab=tailmid}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l28 sig_type=std_logic lab=vbg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -460 0 0 {name=TAILCOPY
L=\{tailcopy_l\}
W=\{tailcopy_w\}
nf=1
mult=\{tailcopy_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -490 0 1 {name=l29 sig_type=std_logic lab=tailmid}
C {devices/lab_pin.sym} 560 -430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -460 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -460 0 0 {name=l32 sig_type=std_logic lab=vbn}
T {load bias vbp} 780 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -740 0 0 {name=LOADCOPY
L=\{loadcopy_l\}
W=\{loadcopy_w\}
nf=1
mult=\{loadcopy_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -710 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 -740 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -740 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -600 0 0 {name=LOADSINK
L=\{loadsink_l\}
W=\{loadsink_w\}
nf=1
mult=\{loadsink_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l40 sig_type=std_logic lab=vbn}
T {gate bias vbg} 1060 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -740 0 0 {name=GATESINK
L=\{gatesink_l\}
W=\{gatesink_w\}
nf=1
mult=\{gatesink_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l41 sig_type=std_logic lab=feedgate}
C {devices/lab_pin.sym} 1120 -710 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -740 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 0 {name=GATEBIAS
L=\{gatebias_l\}
W=\{gatebias_w\}
nf=1
mult=\{gatebias_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l46 sig_type=std_logic lab=feedgate}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l48 sig_type=std_logic lab=feedgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -460 0 0 {name=GATEFEED
L=\{gatefeed_l\}
W=\{gatefeed_w\}
nf=1
mult=\{gatefeed_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l50 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -460 0 0 {name=l52 sig_type=std_logic lab=feedgate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -320 0 0 {name=GATECOPY
L=\{gatecopy_l\}
W=\{gatecopy_w\}
nf=1
mult=\{gatecopy_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l53 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l56 sig_type=std_logic lab=vbg}
T {start-up} 1340 -860 0 0 0.3 0.3 {}
T {kick pulls vpc down while up is low} 1340 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -740 0 0 {name=SENSE
L=\{mirror_l\}
W=\{mirror_w\}
nf=1
mult=\{sense_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -770 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -710 0 1 {name=l58 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1400 -740 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -740 0 0 {name=l60 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -600 0 0 {name=SINK
L=\{sink_l\}
W=\{sink_w\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l61 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -600 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -460 0 0 {name=KICKP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -490 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l66 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1400 -460 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -460 0 0 {name=l68 sig_type=std_logic lab=up}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -320 0 0 {name=KICKN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -350 0 1 {name=l69 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1400 -290 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -320 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -320 0 0 {name=l72 sig_type=std_logic lab=up}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -180 0 0 {name=START
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -210 0 1 {name=l73 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1400 -150 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -180 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l76 sig_type=std_logic lab=kick}
T {ready} 1620 -860 0 0 0.3 0.3 {}
T {ready rises once slow has charged} 1620 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -740 0 0 {name=CHARGE
L=\{charge_l\}
W=\{charge_w\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -770 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -710 0 1 {name=l78 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1680 -740 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -740 0 0 {name=l80 sig_type=std_logic lab=vpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -600 0 0 {name=RESET
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -630 0 1 {name=l81 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l84 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -460 0 0 {name=HOLD
L=\{hold_l\}
W=\{hold_w\}
nf=1
mult=\{hold_m\}
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -490 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -430 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -460 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -460 0 0 {name=l88 sig_type=std_logic lab=slow}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -320 0 0 {name=LATEP
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -350 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l90 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1680 -320 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -320 0 0 {name=l92 sig_type=std_logic lab=slow}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -180 0 0 {name=LATEN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -210 0 1 {name=l93 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1680 -150 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -180 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -180 0 0 {name=l96 sig_type=std_logic lab=slow}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -40 0 0 {name=READYP
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -10 0 1 {name=l98 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1680 -40 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -40 0 0 {name=l100 sig_type=std_logic lab=late}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 100 0 0 {name=READYN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 70 0 1 {name=l101 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1680 130 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l104 sig_type=std_logic lab=late}
C {devices/code_shown.sym} 40 -120 0 0 {name=PARAMS only_toplevel=false
format="tcleval( @value )"
value=".include [file dirname [xschem get schname]]/ngc_bias_params.spice"}
