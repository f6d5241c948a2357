* ------------------------------------------------------------------------------
* buffer.spice    differential-to-CMOS clock buffer, cross-coupled outputs
* ------------------------------------------------------------------------------

.subckt buffer rp rn i_buf clk_p clk_n vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* The diode and the tails run at 0.5 uA a square, so each tail's Vdsat
* is 0.1 to 0.2 V and it stays saturated where rp and rn cross, 0.65 to
* 0.76 V, at every corner and crossing. The pair's gate area is held, as it
* loads the ring.
xmbias      i_buf     i_buf     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=5 mult=5     $ 20 uA diode, low density

* ------------------------------------------------------------------------------
* Input comparators, one for each phase
* ------------------------------------------------------------------------------

xmtail_p    tail_p    i_buf     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=40 mult=40   $ 160 uA, stage edges against headroom
xmin_pp     stage_p   rn        tail_p  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58                  $ low Vt keeps the tail saturated at the crossing
xmin_pn     fold_p    rp        tail_p  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfold_pd   fold_p    fold_p    vss     vss  sky130_fd_pr__nfet_01v8      w=4  l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58                  $ mirror, 4 mV Vt sigma
xmfold_po   stage_p   fold_p    vss     vss  sky130_fd_pr__nfet_01v8      w=4  l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58

xmtail_n    tail_n    i_buf     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.5   ad=1.16  as=1.16  pd=8.58   ps=8.58   m=40 mult=40   $ 160 uA
xmin_np     stage_n   rp        tail_n  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmin_nn     fold_n    rn        tail_n  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfold_nd   fold_n    fold_n    vss     vss  sky130_fd_pr__nfet_01v8      w=4  l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmfold_no   stage_n   fold_n    vss     vss  sky130_fd_pr__nfet_01v8      w=4  l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* First inverters
* ------------------------------------------------------------------------------

* The middle nodes carry no latch: one this small added more mismatch than
* it removed.
xmfirst_pp  middle_p  stage_p   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58                  $ small, P/N sets the duty
xmfirst_pn  middle_p  stage_p   vss     vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmfirst_np  middle_n  stage_n   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
xmfirst_nn  middle_n  stage_n   vss     vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output drivers and their latch
* ------------------------------------------------------------------------------

xmdrive_pp  clk_p     middle_p  vdd     vdd  sky130_fd_pr__pfet_01v8      w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58                 $ 70 fF load, P/N set for 50% duty
xmdrive_pn  clk_p     middle_p  vss     vss  sky130_fd_pr__nfet_01v8      w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
xmdrive_np  clk_n     middle_n  vdd     vdd  sky130_fd_pr__pfet_01v8      w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
xmdrive_nn  clk_n     middle_n  vss     vss  sky130_fd_pr__nfet_01v8      w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58

xmlatch_pp  clk_p     clk_n     vdd     vdd  sky130_fd_pr__pfet_01v8      w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58                  $ a third of the driver
xmlatch_pn  clk_p     clk_n     vss     vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xmlatch_np  clk_n     clk_p     vdd     vdd  sky130_fd_pr__pfet_01v8      w=3  l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58
xmlatch_nn  clk_n     clk_p     vss     vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cwire_fp    fold_p    vss  3f    $ wire, 1 fan-out and 1 um
cwire_fn    fold_n    vss  3f    $ wire, 1 fan-out and 1 um
cwire_sp    stage_p   vss  4f    $ wire, 1 fan-out and 2 um
cwire_sn    stage_n   vss  4f    $ wire, 1 fan-out and 2 um
cwire_mp    middle_p  vss  4f    $ wire, 1 fan-out and 2 um
cwire_mn    middle_n  vss  4f    $ wire, 1 fan-out and 2 um
cwire_cp    clk_p     vss  3f    $ wire, latch fan-out and 1 um
cwire_cn    clk_n     vss  3f    $ wire, latch fan-out and 1 um

.ends buffer
