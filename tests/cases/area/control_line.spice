* control_line.spice    a control line inside a cell file
.subckt control_line a b vss
.param width=1
xn  a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends control_line
