* ------------------------------------------------------------------------------
* vco.spice    three-stage starved ring with 16 equal-ratio bands
* ------------------------------------------------------------------------------

.subckt vco vctrl b0 b1 b2 b3 en i_vco rp rn tap vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xdisable_p   disable       en            vdd           vdd           sky130_fd_pr__pfet_01v8      w=0.84  l=0.15       ad=0.24  as=0.24  pd=2.26   ps=2.26
xdisable_n   disable       en            vss           vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Control voltage to current
* ------------------------------------------------------------------------------

* Reference diode and fixed share
xreference   i_vco         i_vco         vdd           vdd           sky130_fd_pr__pfet_01v8_lvt  w=4     l=1          ad=1.16  as=1.16  pd=8.58   ps=8.58  $ 20 uA, port near 0.9 V
xfixed_off   fixed_switch  disable       vdd           vdd           sky130_fd_pr__pfet_01v8      w=8     l=0.15       ad=2.32  as=2.32  pd=16.58  ps=16.58 $ wide, 10 mV drop
xfixed       fixed         i_vco         fixed_switch  vdd           sky130_fd_pr__pfet_01v8_lvt  w=8     l=1          ad=2.32  as=2.32  pd=16.58  ps=16.58 $ 2 x 20 uA
xfixed_dio   fixed         fixed         vss           vss           sky130_fd_pr__nfet_01v8      w=4     l=1          ad=1.16  as=1.16  pd=8.58   ps=8.58
xfixed_out   summing       fixed         vss           vss           sky130_fd_pr__nfet_01v8      w=4     l=1          ad=1.16  as=1.16  pd=8.58   ps=8.58  $ 40 uA into the sum

* Tuning share. The standard-threshold input starts to conduct near 0.7 V, so
* Kvco is highest in the upper half of the window.
xtune        summing       vctrl         degeneration  vss           sky130_fd_pr__nfet_01v8      w=4     l=1          ad=1.16  as=1.16  pd=8.58   ps=8.58
xdegenerate  degeneration  vss           vss                         sky130_fd_pr__res_high_po_0p35 l=24                                                    $ 24 kOhm, sets Kvco
xsum_on      bias_p        en            summing       vss           sky130_fd_pr__nfet_01v8      w=4     l=0.15       ad=1.16  as=1.16  pd=8.58   ps=8.58
xsum_off     bias_p        en            vdd           vdd           sky130_fd_pr__pfet_01v8      w=0.42  l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42  $ starvers off

* Band bits b1 and b0 scale the starving current by about 7% a step.
xbias_p      bias_p        bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5        ad=1.16  as=1.16  pd=8.58   ps=8.58  $ matches starvers
xfine0_on    fine0         b0            vdd           vdd           sky130_fd_pr__pfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
xfine0       bias_p        bias_p        fine0         vdd           sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5        ad=0.12  as=0.12  pd=1.42   ps=1.42  $ one step
xfine1_on    fine1         b1            vdd           vdd           sky130_fd_pr__pfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
xfine1       bias_p        bias_p        fine1         vdd           sky130_fd_pr__pfet_01v8_lvt  w=0.92  l=0.5        ad=0.27  as=0.27  pd=2.42   ps=2.42  $ two steps
xmirror_p    bias_n        bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5        ad=1.16  as=1.16  pd=8.58   ps=8.58
xbias_n      bias_n        bias_n        vss           vss           sky130_fd_pr__nfet_01v8      w=2     l=0.5        ad=0.58  as=0.58  pd=4.58   ps=4.58  $ matches starvers
xbias_n_off  bias_n        disable       vss           vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42

* Estimated wire loads
cwire_bias_p     bias_p        vss   35f
cwire_bias_n     bias_n        vss   33f

* ------------------------------------------------------------------------------
* Coarse band decode
* ------------------------------------------------------------------------------

* coarse1 loads the ring below band 12, coarse2 below band 8 and coarse3 below
* band 4, each by about 1.31 times. With b1 and b0 stepping the current, the 16
* bands step in about equal ratios.
xcoarse1_p3  coarse1       b3            vdd           vdd           sky130_fd_pr__pfet_01v8      w=0.84  l=0.15       ad=0.24  as=0.24  pd=2.26   ps=2.26  $ nand
xcoarse1_p2  coarse1       b2            vdd           vdd           sky130_fd_pr__pfet_01v8      w=0.84  l=0.15       ad=0.24  as=0.24  pd=2.26   ps=2.26
xcoarse1_n3  coarse1       b3            coarse1_stack vss           sky130_fd_pr__nfet_01v8      w=0.84  l=0.15       ad=0.24  as=0.24  pd=2.26   ps=2.26
xcoarse1_n2  coarse1_stack b2            vss           vss           sky130_fd_pr__nfet_01v8      w=0.84  l=0.15       ad=0.24  as=0.24  pd=2.26   ps=2.26
xcoarse2_p   coarse2       b3            vdd           vdd           sky130_fd_pr__pfet_01v8      w=0.84  l=0.15       ad=0.24  as=0.24  pd=2.26   ps=2.26  $ inverter
xcoarse2_n   coarse2       b3            vss           vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42
xcoarse3_p3  coarse3_stack b3            vdd           vdd           sky130_fd_pr__pfet_01v8      w=1.68  l=0.15       ad=0.49  as=0.49  pd=3.94   ps=3.94  $ nor
xcoarse3_p2  coarse3       b2            coarse3_stack vdd           sky130_fd_pr__pfet_01v8      w=1.68  l=0.15       ad=0.49  as=0.49  pd=3.94   ps=3.94
xcoarse3_n3  coarse3       b3            vss           vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42
xcoarse3_n2  coarse3       b2            vss           vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42

* Estimated wire loads
cwire_coarse1    coarse1       vss   32f
cwire_coarse2    coarse2       vss   32f
cwire_coarse3    coarse3       vss   32f

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* Each stage is a pair of starved inverters and a starved latch that holds the
* a and b rails in antiphase. The starvers share one pair of rails a stage.
*
* Bank capacitors are NMOS with the channel on the ring node and the gate on a
* decode line. A high line inverts the channel over most of the swing, a low
* line leaves only overlap and junction. The two rails draw opposite currents
* from each line, so the lines stay quiet.

* Stage 1
xstarve_p1   rail_p1       bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt  w=35    l=0.5  nf=6  ad=10.15 as=10.15 pd=73.48  ps=73.48 $ 8.75 x bias
xstarve_n1   rail_n1       bias_n        vss           vss           sky130_fd_pr__nfet_01v8      w=17.5  l=0.5  nf=3  ad=5.08  as=5.08  pd=36.74  ps=36.74 $ 8.75 x bias
xinv_p1a     ring_a1       rp            rail_p1       vdd           sky130_fd_pr__pfet_01v8      w=6     l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58 $ short for speed
xinv_n1a     ring_a1       rp            rail_n1       vss           sky130_fd_pr__nfet_01v8      w=3     l=0.15       ad=0.87  as=0.87  pd=6.58   ps=6.58
xinv_p1b     ring_b1       rn            rail_p1       vdd           sky130_fd_pr__pfet_01v8      w=6     l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58
xinv_n1b     ring_b1       rn            rail_n1       vss           sky130_fd_pr__nfet_01v8      w=3     l=0.15       ad=0.87  as=0.87  pd=6.58   ps=6.58
xlatch_p1a   ring_a1       ring_b1       rail_p1       vdd           sky130_fd_pr__pfet_01v8      w=2.52  l=0.15       ad=0.73  as=0.73  pd=5.62   ps=5.62  $ 0.42 x inverter
xlatch_n1a   ring_a1       ring_b1       rail_n1       vss           sky130_fd_pr__nfet_01v8      w=1.26  l=0.15       ad=0.37  as=0.37  pd=3.10   ps=3.10
xlatch_p1b   ring_b1       ring_a1       rail_p1       vdd           sky130_fd_pr__pfet_01v8      w=2.52  l=0.15       ad=0.73  as=0.73  pd=5.62   ps=5.62
xlatch_n1b   ring_b1       ring_a1       rail_n1       vss           sky130_fd_pr__nfet_01v8      w=1.26  l=0.15       ad=0.37  as=0.37  pd=3.10   ps=3.10
xbank1_a1    ring_a1       coarse1       ring_a1       vss           sky130_fd_pr__nfet_01v8      w=1.83  l=1          ad=0.53  as=0.53  pd=4.24   ps=4.24  $ bands 0 to 11, 1.31 x
xbank2_a1    ring_a1       coarse2       ring_a1       vss           sky130_fd_pr__nfet_01v8      w=2.4   l=1          ad=0.70  as=0.70  pd=5.38   ps=5.38  $ bands 0 to 7, 1.72 x
xbank3_a1    ring_a1       coarse3       ring_a1       vss           sky130_fd_pr__nfet_01v8      w=3.13  l=1          ad=0.91  as=0.91  pd=6.84   ps=6.84  $ bands 0 to 3, 2.25 x
xbank1_b1    ring_b1       coarse1       ring_b1       vss           sky130_fd_pr__nfet_01v8      w=1.83  l=1          ad=0.53  as=0.53  pd=4.24   ps=4.24
xbank2_b1    ring_b1       coarse2       ring_b1       vss           sky130_fd_pr__nfet_01v8      w=2.4   l=1          ad=0.70  as=0.70  pd=5.38   ps=5.38
xbank3_b1    ring_b1       coarse3       ring_b1       vss           sky130_fd_pr__nfet_01v8      w=3.13  l=1          ad=0.91  as=0.91  pd=6.84   ps=6.84

* Stage 2
xstarve_p2   rail_p2       bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt  w=35    l=0.5  nf=6  ad=10.15 as=10.15 pd=73.48  ps=73.48
xstarve_n2   rail_n2       bias_n        vss           vss           sky130_fd_pr__nfet_01v8      w=17.5  l=0.5  nf=3  ad=5.08  as=5.08  pd=36.74  ps=36.74
xinv_p2a     ring_a2       ring_a1       rail_p2       vdd           sky130_fd_pr__pfet_01v8      w=6     l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58
xinv_n2a     ring_a2       ring_a1       rail_n2       vss           sky130_fd_pr__nfet_01v8      w=3     l=0.15       ad=0.87  as=0.87  pd=6.58   ps=6.58
xinv_p2b     ring_b2       ring_b1       rail_p2       vdd           sky130_fd_pr__pfet_01v8      w=6     l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58
xinv_n2b     ring_b2       ring_b1       rail_n2       vss           sky130_fd_pr__nfet_01v8      w=3     l=0.15       ad=0.87  as=0.87  pd=6.58   ps=6.58
xlatch_p2a   ring_a2       ring_b2       rail_p2       vdd           sky130_fd_pr__pfet_01v8      w=2.52  l=0.15       ad=0.73  as=0.73  pd=5.62   ps=5.62
xlatch_n2a   ring_a2       ring_b2       rail_n2       vss           sky130_fd_pr__nfet_01v8      w=1.26  l=0.15       ad=0.37  as=0.37  pd=3.10   ps=3.10
xlatch_p2b   ring_b2       ring_a2       rail_p2       vdd           sky130_fd_pr__pfet_01v8      w=2.52  l=0.15       ad=0.73  as=0.73  pd=5.62   ps=5.62
xlatch_n2b   ring_b2       ring_a2       rail_n2       vss           sky130_fd_pr__nfet_01v8      w=1.26  l=0.15       ad=0.37  as=0.37  pd=3.10   ps=3.10
xbank1_a2    ring_a2       coarse1       ring_a2       vss           sky130_fd_pr__nfet_01v8      w=1.83  l=1          ad=0.53  as=0.53  pd=4.24   ps=4.24
xbank2_a2    ring_a2       coarse2       ring_a2       vss           sky130_fd_pr__nfet_01v8      w=2.4   l=1          ad=0.70  as=0.70  pd=5.38   ps=5.38
xbank3_a2    ring_a2       coarse3       ring_a2       vss           sky130_fd_pr__nfet_01v8      w=3.13  l=1          ad=0.91  as=0.91  pd=6.84   ps=6.84
xbank1_b2    ring_b2       coarse1       ring_b2       vss           sky130_fd_pr__nfet_01v8      w=1.83  l=1          ad=0.53  as=0.53  pd=4.24   ps=4.24
xbank2_b2    ring_b2       coarse2       ring_b2       vss           sky130_fd_pr__nfet_01v8      w=2.4   l=1          ad=0.70  as=0.70  pd=5.38   ps=5.38
xbank3_b2    ring_b2       coarse3       ring_b2       vss           sky130_fd_pr__nfet_01v8      w=3.13  l=1          ad=0.91  as=0.91  pd=6.84   ps=6.84

* Stage 3, outputs rp and rn
xstarve_p3   rail_p3       bias_p        vdd           vdd           sky130_fd_pr__pfet_01v8_lvt  w=35    l=0.5  nf=6  ad=10.15 as=10.15 pd=73.48  ps=73.48
xstarve_n3   rail_n3       bias_n        vss           vss           sky130_fd_pr__nfet_01v8      w=17.5  l=0.5  nf=3  ad=5.08  as=5.08  pd=36.74  ps=36.74
xinv_p3a     rp            ring_a2       rail_p3       vdd           sky130_fd_pr__pfet_01v8      w=6     l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58
xinv_n3a     rp            ring_a2       rail_n3       vss           sky130_fd_pr__nfet_01v8      w=3     l=0.15       ad=0.87  as=0.87  pd=6.58   ps=6.58
xinv_p3b     rn            ring_b2       rail_p3       vdd           sky130_fd_pr__pfet_01v8      w=6     l=0.15       ad=1.74  as=1.74  pd=12.58  ps=12.58
xinv_n3b     rn            ring_b2       rail_n3       vss           sky130_fd_pr__nfet_01v8      w=3     l=0.15       ad=0.87  as=0.87  pd=6.58   ps=6.58
xlatch_p3a   rp            rn            rail_p3       vdd           sky130_fd_pr__pfet_01v8      w=2.52  l=0.15       ad=0.73  as=0.73  pd=5.62   ps=5.62
xlatch_n3a   rp            rn            rail_n3       vss           sky130_fd_pr__nfet_01v8      w=1.26  l=0.15       ad=0.37  as=0.37  pd=3.10   ps=3.10
xlatch_p3b   rn            rp            rail_p3       vdd           sky130_fd_pr__pfet_01v8      w=2.52  l=0.15       ad=0.73  as=0.73  pd=5.62   ps=5.62
xlatch_n3b   rn            rp            rail_n3       vss           sky130_fd_pr__nfet_01v8      w=1.26  l=0.15       ad=0.37  as=0.37  pd=3.10   ps=3.10
xbank1_rp    rp            coarse1       rp            vss           sky130_fd_pr__nfet_01v8      w=1.83  l=1          ad=0.53  as=0.53  pd=4.24   ps=4.24
xbank2_rp    rp            coarse2       rp            vss           sky130_fd_pr__nfet_01v8      w=2.4   l=1          ad=0.70  as=0.70  pd=5.38   ps=5.38
xbank3_rp    rp            coarse3       rp            vss           sky130_fd_pr__nfet_01v8      w=3.13  l=1          ad=0.91  as=0.91  pd=6.84   ps=6.84
xbank1_rn    rn            coarse1       rn            vss           sky130_fd_pr__nfet_01v8      w=1.83  l=1          ad=0.53  as=0.53  pd=4.24   ps=4.24
xbank2_rn    rn            coarse2       rn            vss           sky130_fd_pr__nfet_01v8      w=2.4   l=1          ad=0.70  as=0.70  pd=5.38   ps=5.38
xbank3_rn    rn            coarse3       rn            vss           sky130_fd_pr__nfet_01v8      w=3.13  l=1          ad=0.91  as=0.91  pd=6.84   ps=6.84

* Estimated wire loads, two or three fan-outs and 4 um a node
cwire_a1         ring_a1       vss   10f
cwire_b1         ring_b1       vss   10f
cwire_a2         ring_a2       vss   8f
cwire_b2         ring_b2       vss   8f
cwire_rp         rp            vss   8f
cwire_rn         rn            vss   8f

* Route to the output buffer, carried here so that bench and core load the
* ring alike
croute_rp        rp            vss   10f
croute_rn        rn            vss   10f

* Park the ring with ring_a1 low while disabled
xpark        ring_a1       disable       vss           vss           sky130_fd_pr__nfet_01v8      w=0.42  l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Tap buffer
* ------------------------------------------------------------------------------

xtap_p1      tap_inner     ring_a1       vdd           vdd           sky130_fd_pr__pfet_01v8      w=1     l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58  $ light load on ring_a1
xtap_n1      tap_inner     ring_a1       vss           vss           sky130_fd_pr__nfet_01v8      w=0.5   l=0.15       ad=0.15  as=0.15  pd=1.58   ps=1.58
xdummy_p     dummy         ring_b1       vdd           vdd           sky130_fd_pr__pfet_01v8      w=1     l=0.15       ad=0.29  as=0.29  pd=2.58   ps=2.58  $ balances ring_b1
xdummy_n     dummy         ring_b1       vss           vss           sky130_fd_pr__nfet_01v8      w=0.5   l=0.15       ad=0.15  as=0.15  pd=1.58   ps=1.58
xtap_p2      tap           tap_inner     vdd           vdd           sky130_fd_pr__pfet_01v8      w=3     l=0.15       ad=0.87  as=0.87  pd=6.58   ps=6.58  $ 15 fF in 60 ps
xtap_n2      tap           tap_inner     vss           vss           sky130_fd_pr__nfet_01v8      w=1.5   l=0.15       ad=0.44  as=0.44  pd=3.58   ps=3.58

* Estimated wire load
cwire_tap_inner  tap_inner     vss   4f

.ends vco
