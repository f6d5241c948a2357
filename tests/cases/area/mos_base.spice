* mos_base.spice    w 1 um, l 1 um
.subckt mos_base a b vss
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29
.ends mos_base
