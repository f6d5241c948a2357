* wrong_nodes.spice    a MOS with three nodes
.subckt wrong_nodes a b vss
xn  a b vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends wrong_nodes
