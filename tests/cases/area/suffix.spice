* suffix.spice    the kit's own unit style, w 650000u is 0.65 um
.subckt suffix a b vss
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends suffix
