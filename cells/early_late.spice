* ------------------------------------------------------------------------------
* early_late.spice    arbiter flop, early when fb rises first
* ------------------------------------------------------------------------------

.subckt early_late ref fb early vdd vss

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Both pins see two equal inverters. Keep every net of the two paths loaded alike,
* because any imbalance becomes offset against the 20 ps that must be resolved.

* arbiter paths
xm1   ref_b           ref             vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matched pair, wide for mismatch
xm2   ref_b           ref             vdd             vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ matched pair, wide for mismatch
xm3   fb_b            fb              vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matched pair, wide for mismatch
xm4   fb_b            fb              vdd             vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ matched pair, wide for mismatch

* latch clock and its dummy
xm5   clock_b         ref             vss             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light pin load
xm6   clock_b         ref             vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light pin load
xm7   clock_dummy     fb              vss             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the clock pin load
xm8   clock_dummy     fb              vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the clock pin load
xm9   clock           clock_b         vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch gates
xm10  clock           clock_b         vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ latch gates

* ------------------------------------------------------------------------------
* Requests
* ------------------------------------------------------------------------------

* The fb request holds while ref is high, so an fb pulse that ends first cannot
* hand the arbiter to ref. The ref request is the same gate with its hold tied off.

* fb request
xm11  request_fb      fb_b            vdd             vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ input pull-up, wide for mismatch
xm12  request_fb_top  ref_b           vdd             vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ hold pull-up, series
xm13  request_fb      request_fb_b    request_fb_top  vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ hold pull-up, series
xm14  request_fb      fb_b            request_fb_mid  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ input pull-down, wide for mismatch
xm15  request_fb_mid  ref_b           vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ release, parallel
xm16  request_fb_mid  request_fb_b    vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ release, parallel
xm17  request_fb_b    request_fb      vss             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold feedback
xm18  request_fb_b    request_fb      vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hold feedback

* ref request, fb_b as dummy load
xm19  request_ref     ref_b           vdd             vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ input pull-up, wide for mismatch
xm20  request_ref_top fb_b            vdd             vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ dummy load
xm21  request_ref     vdd             request_ref_top vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ tied off
xm22  request_ref     ref_b           request_ref_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ input pull-down, wide for mismatch
xm23  request_ref_mid fb_b            vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ dummy load
xm24  request_ref_mid vdd             vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ tied on
xm25  request_ref_b   request_ref     vss             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, matches the hold feedback
xm26  request_ref_b   request_ref     vdd             vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy, matches the hold feedback

* ------------------------------------------------------------------------------
* Arbiter
* ------------------------------------------------------------------------------

* cross-coupled nands
xm27  lock_ref        request_ref     vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ regenerates, wide
xm28  lock_ref        lock_fb         vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ regenerates, wide
xm29  lock_ref        request_ref     lock_ref_mid    vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series, regenerates, wide
xm30  lock_ref_mid    lock_fb         vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series, regenerates, wide
xm31  lock_fb         request_fb      vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ regenerates, wide
xm32  lock_fb         lock_ref        vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ regenerates, wide
xm33  lock_fb         request_fb      lock_fb_mid     vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series, regenerates, wide
xm34  lock_fb_mid     lock_ref        vss             vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series, regenerates, wide

* metastability filter, each pull-up fed from the other side
xm35  grant_ref       lock_ref        lock_fb         vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ opens past one threshold
xm36  grant_ref       lock_ref        vss             vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ filter
xm37  grant_fb        lock_fb         lock_ref        vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ opens past one threshold
xm38  grant_fb        lock_fb         vss             vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ filter

* ------------------------------------------------------------------------------
* Decision
* ------------------------------------------------------------------------------

* set by fb, cleared by ref
xm39  decision_top    grant_ref       vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ nor, series
xm40  decision        decision_b      decision_top    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ nor, series
xm41  decision        grant_ref       vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor
xm42  decision        decision_b      vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor
xm43  decision_b_top  grant_fb        vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ nor, series
xm44  decision_b      decision        decision_b_top  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ nor, series
xm45  decision_b      grant_fb        vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor
xm46  decision_b      decision        vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ nor

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* Transparent while ref is high, so early moves only after a rising ref edge and
* holds across the falling edge, where it is read.

* forward
xm47  latch_top       decision        vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ clocked inverter
xm48  latch_b         clock_b         latch_top       vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ clocked inverter
xm49  latch_b         clock           latch_bottom    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clocked inverter
xm50  latch_bottom    decision        vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clocked inverter

* keeper
xm51  keep_top        early           vdd             vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm52  latch_b         clock           keep_top        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm53  latch_b         clock_b         keep_bottom     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm54  keep_bottom     early           vss             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output
xm55  early           latch_b         vss             vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one buffer input and route
xm56  early           latch_b         vdd             vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ one buffer input and route

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* 2 fF per fan-out plus 1 fF per um of route
cw1   ref_b           vss  7f $ fan-out 2, 3 um
cw2   fb_b            vss  7f $ fan-out 2, 3 um
cw3   clock_b         vss  9f $ fan-out 3, 3 um
cw4   clock           vss  7f $ fan-out 2, 3 um
cw5   request_ref     vss  6f $ fan-out 2, 2 um
cw6   request_fb      vss  6f $ fan-out 2, 2 um
cw7   request_ref_b   vss  4f $ fan-out 1, 2 um
cw8   request_fb_b    vss  4f $ fan-out 1, 2 um
cw9   lock_ref        vss  8f $ fan-out 3, 2 um
cw10  lock_fb         vss  8f $ fan-out 3, 2 um
cw11  grant_ref       vss  4f $ fan-out 1, 2 um
cw12  grant_fb        vss  4f $ fan-out 1, 2 um
cw13  decision        vss  6f $ fan-out 2, 2 um
cw14  decision_b      vss  4f $ fan-out 1, 2 um
cw15  latch_b         vss  6f $ fan-out 2, 2 um
cw16  early           vss 14f $ fan-out 2, 10 um

.ends early_late
