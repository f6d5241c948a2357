* missing_length.spice    no l on the device
.subckt missing_length a b vss
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29
.ends missing_length
