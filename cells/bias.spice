* ------------------------------------------------------------------------------
* bias.spice    beta-multiplier reference, sunk current mirrors, vmid
* ------------------------------------------------------------------------------

.subckt bias en icp0 icp1 icp2 icp3 i_pd i_vco i_buf vmid vdd vss

* ------------------------------------------------------------------------------
* Enable and code inverters
* ------------------------------------------------------------------------------

xmen_p     disable   en        vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ minimum logic
xmen_n     disable   en        vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmcode0_p  icp0_bar  icp0      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcode0_n  icp0_bar  icp0      vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmcode1_p  icp1_bar  icp1      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcode1_n  icp1_bar  icp1      vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmcode2_p  icp2_bar  icp2      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcode2_n  icp2_bar  icp2      vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmcode3_p  icp3_bar  icp3      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcode3_n  icp3_bar  icp3      vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Beta multiplier, 12.5 uA a branch
* ------------------------------------------------------------------------------

xmcore1    core_n    core_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4  mult=4     $ four output units
xmcore2    bias_p    core_n    degen    vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=16 mult=16    $ K = 4
xmcore3    core_n    bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58                  $ low Vt, headroom at ss
xmcore4    bias_p    bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
xrcore     degen     vss       vss           sky130_fd_pr__res_high_po    w=1.41  l=35.2                                                       $ sets 12.5 uA, wide against width spread

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* kick pulls bias_p low until the core conducts, then rests at vss with about
* 1 uA through xmkick_p.
xmkick_p   kick      disable   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=8     ad=0.122  as=0.122  pd=1.42   ps=1.42                   $ weak pull-up
xmkick_n   kick      core_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ core sense
xmkick     bias_p    kick      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ kick device

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

xmoff_p    bias_p    en        vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ minimum switches
xmoff_c    core_n    disable   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmoff_n    bias_n    disable   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmoff_k    kick      disable   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmoff_s    cascode   disable   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Reference mirror and cascode bias
* ------------------------------------------------------------------------------

xmref_p    bias_n    bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58                  $ 12.5 uA
xmref_c    bias_n    cascode   ref_s    vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   m=4  mult=4     $ as the output cascodes
xmref_n    ref_s     bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4  mult=4     $ four units, same Vds as outputs
xmcas_p    cascode   bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58                   $ 3.125 uA
xmcas_n    cascode   cascode   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=7     ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ mirror Vds near 0.3 V

* ------------------------------------------------------------------------------
* Pump current, 3.125 uA a code step
* ------------------------------------------------------------------------------

* Each bit switches the gate of its cascode, so the mirror stays biased.
xmpass0    gate0     icp0      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58                   $ minimum switches
xmdrop0    gate0     icp0_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd0_c    i_pd      gate0     pd0      vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58                   $ one unit
xmpd0_n    pd0       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58

xmpass1    gate1     icp1      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmdrop1    gate1     icp1_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd1_c    i_pd      gate1     pd1      vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   m=2  mult=2     $ two units
xmpd1_n    pd1       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=2  mult=2

xmpass2    gate2     icp2      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmdrop2    gate2     icp2_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd2_c    i_pd      gate2     pd2      vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   m=4  mult=4     $ four units
xmpd2_n    pd2       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4  mult=4

xmpass3    gate3     icp3      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmdrop3    gate3     icp3_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd3_c    i_pd      gate3     pd3      vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   m=8  mult=8     $ eight units
xmpd3_n    pd3       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=8  mult=8

* ------------------------------------------------------------------------------
* Oscillator and buffer currents, 20 uA each
* ------------------------------------------------------------------------------

xmvco_c    i_vco     cascode   vco_s    vss  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87   as=0.87   pd=6.58   ps=6.58   m=4  mult=4
xmvco_n    vco_s     bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1.52  l=2     ad=0.441  as=0.441  pd=3.62   ps=3.62   m=4  mult=4     $ 6.4 units, width trimmed in simulation
xmbuf_c    i_buf     cascode   buf_s    vss  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87   as=0.87   pd=6.58   ps=6.58   m=4  mult=4
xmbuf_n    buf_s     bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1.52  l=2     ad=0.441  as=0.441  pd=3.62   ps=3.62   m=4  mult=4     $ 6.4 units, width trimmed in simulation

* ------------------------------------------------------------------------------
* vmid, half-supply follower
* ------------------------------------------------------------------------------

xmtop      top       disable   vdd      vdd  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58                  $ matches xmbottom on-resistance
xrtop      top       half      vss           sky130_fd_pr__res_high_po    w=0.35  l=99.4                                                       $ 100 kOhm, 9 uA divider
xrbottom   half      bottom    vss           sky130_fd_pr__res_high_po    w=0.35  l=99.4                                                       $ 100 kOhm
xmbottom   bottom    en        vss      vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

xmtail     tail      bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=64 mult=64    $ 200 uA sets the 50 pF slew
xmin_p     mirror    half      tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58                  $ low Vt keeps the tail saturated
xmin_n     vmid      vmid      tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58
xmload_d   mirror    mirror    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58                  $ Vsg near vdd/2, low offset
xmload_o   vmid      mirror    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58
xcmid      vmid      vss                     sky130_fd_pr__cap_mim_m3_1   w=30    l=30    m=1  mult=1                                        $ 1.8 pF, stable with the switch open

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cwire_bp   bias_p    vss  28f    $ wire, 4 fan-outs and 20 um
cwire_bn   bias_n    vss  44f    $ wire, 7 fan-outs and 30 um
cwire_cs   cascode   vss  44f    $ wire, 7 fan-outs and 30 um
cwire_mr   mirror    vss  9f     $ wire, 2 fan-outs and 5 um
cwire_hf   half      vss  7f     $ wire, 1 fan-out and 5 um
cwire_tl   tail      vss  11f    $ wire, 3 fan-outs and 5 um

.ends bias
