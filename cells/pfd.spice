* ------------------------------------------------------------------------------
* pfd.spice    tri-state phase-frequency detector, no dead zone
* ------------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Reference flop
* ------------------------------------------------------------------------------

* arm, precharged while ref is low
xm1   arm_up_top   ref          vdd          vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, not timed
xm2   arm_up       reset        arm_up_top   vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, not timed
xm3   arm_up       reset        vss          vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ disarm, in reset loop

* arm keeper
xm4   arm_up_b     arm_up       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm5   arm_up_b     arm_up       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm6   arm_up       arm_up_b     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long
xm7   arm_up       arm_up_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long

* state, falls on the rising ref edge
xm8   state_up     arm_up       vdd          vdd sky130_fd_pr__pfet_01v8 w=4.50 l=0.15 nf=1 ad=1.30 as=1.30 pd=9.58 ps=9.58 $ clear, in reset loop
xm9   state_up     ref          state_up_mid vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock on top
xm10  state_up_mid arm_up       vss          vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down

* state keeper
xm11  state_up     up_first     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long
xm12  state_up     up_first     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long

* ------------------------------------------------------------------------------
* Feedback flop
* ------------------------------------------------------------------------------

* arm, precharged while fb is low
xm13  arm_dn_top   fb           vdd          vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, not timed
xm14  arm_dn       reset        arm_dn_top   vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, not timed
xm15  arm_dn       reset        vss          vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ disarm, in reset loop

* arm keeper
xm16  arm_dn_b     arm_dn       vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm17  arm_dn_b     arm_dn       vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm18  arm_dn       arm_dn_b     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long
xm19  arm_dn       arm_dn_b     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long

* state, falls on the rising fb edge
xm20  state_dn     arm_dn       vdd          vdd sky130_fd_pr__pfet_01v8 w=4.50 l=0.15 nf=1 ad=1.30 as=1.30 pd=9.58 ps=9.58 $ clear, in reset loop
xm21  state_dn     fb           state_dn_mid vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock on top
xm22  state_dn_mid arm_dn       vss          vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down

* state keeper
xm23  state_dn     dn_first     vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long
xm24  state_dn     dn_first     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.00 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* The nor, disarm and clear stages alone set the minimum pulse, about 150 to
* 250 ps at the corners, so there is no separate delay chain. Resize them
* together.

* both states set
xm25  reset_top    state_up     vdd          vdd sky130_fd_pr__pfet_01v8 w=4.20 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ nor, series, sets the pulse
xm26  reset        state_dn     reset_top    vdd sky130_fd_pr__pfet_01v8 w=4.20 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ nor, series, sets the pulse
xm27  reset        state_up     vss          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor
xm28  reset        state_dn     vss          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor

* ------------------------------------------------------------------------------
* Up drivers
* ------------------------------------------------------------------------------

* true path, three inverters
xm29  up_first     state_up     vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ kept small, loads the loop
xm30  up_first     state_up     vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ kept small, loads the loop
xm31  up_second    up_first     vss          vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
xm32  up_second    up_first     vdd          vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper
xm33  up           up_second    vss          vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ 20 fF of switch gates
xm34  up           up_second    vdd          vdd sky130_fd_pr__pfet_01v8 w=5.00 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 fF of switch gates

* complement path, pass gate in place of an inverter
xm35  upb_first    state_up     vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ drives the pass gate
xm36  upb_first    state_up     vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ drives the pass gate
xm37  upb_second   vdd          upb_first    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ always on
xm38  upb_second   vss          upb_first    vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ always on
xm39  upb          upb_second   vss          vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ 20 fF of switch gates
xm40  upb          upb_second   vdd          vdd sky130_fd_pr__pfet_01v8 w=5.00 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 fF of switch gates

* crossing aligner
xm41  up           upb          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xm42  up           upb          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak
xm43  upb          up           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xm44  upb          up           vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak

* ------------------------------------------------------------------------------
* Down drivers
* ------------------------------------------------------------------------------

* true path, three inverters
xm45  dn_first     state_dn     vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ kept small, loads the loop
xm46  dn_first     state_dn     vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ kept small, loads the loop
xm47  dn_second    dn_first     vss          vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
xm48  dn_second    dn_first     vdd          vdd sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper
xm49  dn           dn_second    vss          vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ 20 fF of switch gates
xm50  dn           dn_second    vdd          vdd sky130_fd_pr__pfet_01v8 w=5.00 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 fF of switch gates

* complement path, pass gate in place of an inverter
xm51  dnb_first    state_dn     vss          vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ drives the pass gate
xm52  dnb_first    state_dn     vdd          vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ drives the pass gate
xm53  dnb_second   vdd          dnb_first    vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ always on
xm54  dnb_second   vss          dnb_first    vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ always on
xm55  dnb          dnb_second   vss          vss sky130_fd_pr__nfet_01v8 w=2.50 l=0.15 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ 20 fF of switch gates
xm56  dnb          dnb_second   vdd          vdd sky130_fd_pr__pfet_01v8 w=5.00 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 fF of switch gates

* crossing aligner
xm57  dn           dnb          vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xm58  dn           dnb          vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak
xm59  dnb          dn           vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak
xm60  dnb          dn           vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* 2 fF per fan-out plus 1 fF per um of route
cw1   arm_up       vss  9f $ fan-out 3, 3 um
cw2   arm_dn       vss  9f $ fan-out 3, 3 um
cw3   state_up     vss 12f $ fan-out 4, 4 um
cw4   state_dn     vss 12f $ fan-out 4, 4 um
cw5   reset        vss 14f $ fan-out 4, 6 um
cw6   up_first     vss  6f $ fan-out 2, 2 um
cw7   up_second    vss  4f $ fan-out 1, 2 um
cw8   upb_first    vss  4f $ fan-out 1, 2 um
cw9   upb_second   vss  4f $ fan-out 1, 2 um
cw10  dn_first     vss  6f $ fan-out 2, 2 um
cw11  dn_second    vss  4f $ fan-out 1, 2 um
cw12  dnb_first    vss  4f $ fan-out 1, 2 um
cw13  dnb_second   vss  4f $ fan-out 1, 2 um

.ends pfd
