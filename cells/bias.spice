* ------------------------------------------------------------------------------
* bias.spice    flat-voltage reference, sunk current mirrors, vmid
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
* Reference core, 12.5 uA a branch
* ------------------------------------------------------------------------------

* The amplifier holds node_a and node_b equal, so each branch carries
* VEB/R2 + VT ln(8)/R1, a flat 1.25 V over a res_high_po resistor of the loop
* filter's width, and Icp x R holds. Node b's R2 is 4% shorter: below the PNP
* turn-on node b then sits lower and the amplifier raises the current, so no
* operating point lies between zero and the intended one.
xmsrc_a    node_a    bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58                  $ as xmref_p
xmsrc_b    node_b    bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58
xq_a       vss       vss       node_a        sky130_fd_pr__pnp_05v5_W3p40L3p40                                                             $ one emitter
xq_b       vss       vss       ptat          sky130_fd_pr__pnp_05v5_W3p40L3p40                                           m=8  mult=8     $ eight emitters
xr_ptat    node_b    ptat      vss           sky130_fd_pr__res_high_po    w=0.69  l=19.49                                                         $ R1, 9.7 kOhm, sets R2/R1 for zero TC
xr_flat_a  node_a    vss       vss           sky130_fd_pr__res_high_po    w=0.69  l=211.9                                                         $ R2, 100 kOhm
xr_flat_b  node_b    vss       vss           sky130_fd_pr__res_high_po    w=0.69  l=204.0                                                         $ R2 less 4%

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

xmamp_t    amp_tail  bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=8  mult=8     $ 6.25 uA
xmamp_b    amp_d     node_b    amp_tail vss  sky130_fd_pr__nfet_03v3_nvt  w=10    l=0.9   ad=2.9    as=2.9    pd=20.58  ps=20.58                  $ native, alive down to 0 V inputs
xmamp_a    bias_p    node_a    amp_tail vss  sky130_fd_pr__nfet_03v3_nvt  w=10    l=0.9   ad=2.9    as=2.9    pd=20.58  ps=20.58
xmamp_dp   amp_d     amp_d     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58                   $ Vsg as xmsrc, low offset
xmamp_op   bias_p    amp_d     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xccomp     bias_p    vdd                     sky130_fd_pr__cap_mim_m3_1   w=20    l=20    m=1  mult=1                                      $ dominant pole

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* kick pulls bias_p low until bias_n carries about a fifth of its current,
* then rests near vss with about 2 uA through xmkick_p.
xmkick_p   kick      disable   vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=8     ad=0.122  as=0.122  pd=1.42   ps=1.42                   $ weak pull-up
xmkick_n   kick      bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58                   $ 12 uA sense at nominal
xmkick     bias_p    kick      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ kick device

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

xmoff_p    bias_p    en        vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ minimum switches
xmoff_n    bias_n    disable   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmoff_k    kick      disable   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmoff_s    cascode   disable   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Reference mirror and cascode bias
* ------------------------------------------------------------------------------

xmref_p    bias_n    bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2     ad=2.32   as=2.32   pd=16.58  ps=16.58                  $ 12.5 uA
xmref_c    bias_n    cascode   ref_s    vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   m=4  mult=4     $ as the output cascodes
xmref_n    ref_s     bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=16 mult=16    $ sixteen 0.78 uA units
xmcas_p    cascode   bias_p    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58                   $ 3.125 uA, cascode bias
xmcas_n    cascode   cascode   vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=7     ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ mirror Vds near 0.3 V

* ------------------------------------------------------------------------------
* Pump current, 0.78 uA a code step on a base of 7.8 uA
* ------------------------------------------------------------------------------

* i_pd is (10 + code) units, 12.5 uA at code 6. Cascodes keep the reference's
* current density, so every mirror sees the reference's Vds. Each bit
* switches the gate of its cascode, so the mirror stays biased.
xmbase_c   i_pd      cascode   base_s   vss  sky130_fd_pr__nfet_01v8      w=2.5   l=1     ad=0.725  as=0.725  pd=5.58   ps=5.58   m=2  mult=2   $ ten units
xmbase_n   base_s    bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=10 mult=10

xmpass0    gate0     icp0      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58                    $ minimum switches
xmdrop0    gate0     icp0_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd0_c    i_pd      gate0     pd0      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58                    $ one unit
xmpd0_n    pd0       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58

xmpass1    gate1     icp1      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmdrop1    gate1     icp1_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd1_c    i_pd      gate1     pd1      vss  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ two units
xmpd1_n    pd1       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=2  mult=2

xmpass2    gate2     icp2      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmdrop2    gate2     icp2_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd2_c    i_pd      gate2     pd2      vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ four units
xmpd2_n    pd2       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4  mult=4

xmpass3    gate3     icp3      cascode  vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmdrop3    gate3     icp3_bar  vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmpd3_c    i_pd      gate3     pd3      vss  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   m=2  mult=2   $ eight units
xmpd3_n    pd3       bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   m=8  mult=8


* ------------------------------------------------------------------------------
* Oscillator and buffer currents, 20 uA each at typical
* ------------------------------------------------------------------------------

xmvco_c    i_vco     cascode   vco_s    vss  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87   as=0.87   pd=6.58   ps=6.58   m=4  mult=4
xmvco_n    vco_s     bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1.505 l=2     ad=0.436  as=0.436  pd=3.59   ps=3.59   m=16 mult=16    $ 25.6 units, width trimmed in simulation
xmbuf_c    i_buf     cascode   buf_s    vss  sky130_fd_pr__nfet_01v8      w=3     l=1     ad=0.87   as=0.87   pd=6.58   ps=6.58   m=4  mult=4
xmbuf_n    buf_s     bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=1.505 l=2     ad=0.436  as=0.436  pd=3.59   ps=3.59   m=16 mult=16    $ 25.6 units, width trimmed in simulation

* ------------------------------------------------------------------------------
* vmid, half-supply follower
* ------------------------------------------------------------------------------

xmtop      top       disable   vdd      vdd  sky130_fd_pr__pfet_01v8      w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58                  $ matches xmbottom on-resistance
xrtop      top       half      vss           sky130_fd_pr__res_high_po    w=0.35  l=99.4                                                       $ 100 kOhm, 9 uA divider
xrbottom   half      bottom    vss           sky130_fd_pr__res_high_po    w=0.35  l=99.4                                                       $ 100 kOhm
xmbottom   bottom    en        vss      vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

xmtail     tail      bias_n    vss      vss  sky130_fd_pr__nfet_01v8      w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   m=64 mult=64    $ 200 uA sets the 50 pF slew
xmin_p     mirror    half      tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58                  $ low Vt keeps the tail saturated
xmin_n     vmid      vmid      tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   ad=5.8    as=5.8    pd=40.58  ps=40.58
xmload_d   mirror    mirror    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58                  $ Vsg near vdd/2, low offset
xmload_o   vmid      mirror    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1     ad=4.64   as=4.64   pd=32.58  ps=32.58
xcmid      vmid      vss                     sky130_fd_pr__cap_mim_m3_1   w=30    l=30    m=1  mult=1                                        $ 1.8 pF, stable with the switch open

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cwire_bp   bias_p    vss  36f    $ wire, 8 fan-outs and 20 um
cwire_bn   bias_n    vss  54f    $ wire, 12 fan-outs and 30 um
cwire_cs   cascode   vss  44f    $ wire, 7 fan-outs and 30 um
cwire_mr   mirror    vss  9f     $ wire, 2 fan-outs and 5 um
cwire_hf   half      vss  7f     $ wire, 1 fan-out and 5 um
cwire_tl   tail      vss  11f    $ wire, 3 fan-outs and 5 um
cwire_na   node_a    vss  12f    $ wire, 4 fan-outs and 4 um
cwire_nb   node_b    vss  12f    $ wire, 4 fan-outs and 4 um
cwire_ad   amp_d     vss  9f     $ wire, 2 fan-outs and 5 um
cwire_at   amp_tail  vss  9f     $ wire, 3 fan-outs and 3 um
cwire_kk   kick      vss  7f     $ wire, 2 fan-outs and 3 um

.ends bias
