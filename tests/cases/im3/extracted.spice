* bbtia as an extraction names it, flat: the guarded nets carry their layout labels
.subckt bbtia vinp vinn voutp voutn vfbp vfbn b0 b1 b2 b3 b4 b5 rref vdd vss
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X2 vbg vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
X3 ready rref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X4 vinp gate0 a_120_40# vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.25
X5 vinp gate1 a_120_40# vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.25 m=2 mult=2
X6 vinp gate2 a_120_40# vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.25 m=4 mult=4
X7 vinp gate3 a_120_40# vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.25 m=8 mult=8
X8 vinp gate4 a_120_40# vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.25 m=16 mult=16
X9 vinp gate5 a_120_40# vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.25 m=32 mult=32
X10 a_120_40# vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
