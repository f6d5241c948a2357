* count_disagree.spice    m and mult disagree
.subckt count_disagree a b vss
xc  a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=2
.ends count_disagree
