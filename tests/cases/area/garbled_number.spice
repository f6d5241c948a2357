* garbled_number.spice    w is not a number
.subckt garbled_number a b vss
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=1.o l=1 ad=0.29 as=0.29
.ends garbled_number
