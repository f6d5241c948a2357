* no_ends.spice    subcircuit never closed
.subckt no_ends a b vss
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
