* hierarchy.spice    a top with two kinds of leaf, one of them twice
.subckt leaf a vss
xn  a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29
.ends leaf
.subckt other a vss
xc  a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends other
.subckt top a vss
xleaf   a vss leaf m=2
xother  a vss other
xbuf    a vss vss vss vss a sky130_fd_sc_hd__buf_1
.ends top
