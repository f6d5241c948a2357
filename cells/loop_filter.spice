* ------------------------------------------------------------------------------
* loop_filter.spice    second-order passive loop filter on vctrl
* ------------------------------------------------------------------------------

.subckt loop_filter vctrl vss

* ------------------------------------------------------------------------------
* Zero branch, R in series with C1
* ------------------------------------------------------------------------------

xr1   vctrl  zero  vss  sky130_fd_pr__res_high_po    w=0.69   l=22.24               $ 11 kOhm
xc1   zero   vss        sky130_fd_pr__cap_mim_m3_1   w=29.52  l=29.52  m=25 mult=25  $ 44 pF, units under the 30 um limit

* ------------------------------------------------------------------------------
* Ripple capacitor C2
* ------------------------------------------------------------------------------

xc2   vctrl  vss        sky130_fd_pr__cap_mim_m3_1   w=27.24  l=27.24  m=2  mult=2   $ 3 pF

.ends loop_filter
