* unknown_model.spice    a model without an area rule
.subckt unknown_model a b vss
xn  a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends unknown_model
