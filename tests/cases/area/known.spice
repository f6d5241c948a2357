* ------------------------------------------------------------------------------
* known.spice    one device of each kind, areas known by hand
* ------------------------------------------------------------------------------

.subckt known a b vdd vss
xn1   a  b  vss vss  sky130_fd_pr__nfet_01v8      w=2    l=0.5   ad=0.58  as=0.58           $ 2.16
xp1   a  b  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1     nf=2     ad=1.16  as=1.16
+                                                 m=2    mult=2                             $ 12.64
xn2   a  b  vss vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15                             $ 0.73, default diffusion
xr1   a  b  vss      sky130_fd_pr__res_high_po    w=0.69 l=10                               $ 6.9
xr2   a  b  vss      sky130_fd_pr__res_high_po_0p35     l=24                                $ 8.4
xc1   a  b           sky130_fd_pr__cap_mim_m3_1   w=10   l=20    m=3      mult=3            $ 600
xq1   vss vss b      sky130_fd_pr__pnp_05v5_W3p40L3p40   m=2     mult=2                     $ 2 x 6.7 x 6.7
xb1   a  vss vss vdd vdd b  sky130_fd_sc_hd__buf_1                                          $ 1.38 x 2.72
cw1   a  vss 10f    $ wire
.ends known
