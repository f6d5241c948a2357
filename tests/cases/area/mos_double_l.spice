* mos_double_l.spice    l doubled
.subckt mos_double_l a b vss
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29
.ends mos_double_l
