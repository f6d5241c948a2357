* outside.spice    a device before any subcircuit
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.subckt outside a
.ends outside
