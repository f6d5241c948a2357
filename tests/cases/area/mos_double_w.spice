* mos_double_w.spice    w doubled, diffusion with it
.subckt mos_double_w a b vss
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58
.ends mos_double_w
