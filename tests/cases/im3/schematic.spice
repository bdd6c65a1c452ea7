* bbtia as xschem netlists it: the array's gates are nets inside its units
.subckt bbtia vinp vinn voutp voutn vfbp vfbn b0 b1 b2 b3 b4 b5 rref vdd vss
Xbias rref vbn vbp vbg ready vdd vss ngc_bias
Xarray vinp vinn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd vss ngc_array
.ends

.subckt ngc_bias rref vbn vbp vbg ready vdd vss
XCORE vbn vbn rref vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1
XLOAD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1
XGATE vbg vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1
XREADY ready vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1
.ends

.subckt ngc_array vgndp vgndn b0 b1 b2 b3 b4 b5 vbn vbp vbg ready vdd vss
x0 vgndp vgndn b0 vbn vbp vbg ready vdd vss ngc_unit
x1 vgndp vgndn b1 vbn vbp vbg ready vdd vss ngc_unit
x2 vgndp vgndn b2 vbn vbp vbg ready vdd vss ngc_unit
x3 vgndp vgndn b3 vbn vbp vbg ready vdd vss ngc_unit
x4 vgndp vgndn b4 vbn vbp vbg ready vdd vss ngc_unit
x5 vgndp vgndn b5 vbn vbp vbg ready vdd vss ngc_unit
.ends

.subckt ngc_unit vgndp vgndn en vbn vbp vbg ready vdd vss
XMP1 vgndp gp src vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3.66
XRB1 gp vbg vbg vbg sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42
XTIE1 gp ready vbg vbg sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42
XTAIL src en vbn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1
.ends
