* ------------------------------------------------------------------------------
* divider.spice    extended TSPC 2/3 chain, ratios 8 to 31, with pre
* ------------------------------------------------------------------------------

.subckt divider tap p0 p1 p2 p3 p4 fb pre vdd vss

* ------------------------------------------------------------------------------
* Tap input
* ------------------------------------------------------------------------------

xm1   tap_b                       tap                         vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small tap load
xm2   tap_b                       tap                         vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small tap load
xm3   clock                       tap_b                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=2.60 l=0.15 nf=1 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ drives 25 fF clock net
xm4   clock                       tap_b                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ drives 25 fF clock net

* ------------------------------------------------------------------------------
* Cell 0, tap rate
* ------------------------------------------------------------------------------

* Each cell is two TSPC flops. divided is high for one input cycle. window is
* high for the cycle after it when the cell above is in its own window, and the
* ratio bit is read at the end of that cycle, so a swallowed cycle always comes
* after the windows below. Every bit is read 8 or more tap cycles after pre.

xm5   divided0_next               clock                       divided0_clocked          vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm6   divided0_clocked            divided0                    divided0_stack1           vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm7   divided0_stack1             window0                     vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm8   divided0_stack1             p0                          vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm9   divided0_next               divided0                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm10  divided0_next               window0                     divided0_stack2           vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm11  divided0_stack2             p0                          vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm12  divided0_precharged         clock                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ precharge, tap rate
xm13  divided0_precharged         divided0_next               divided0_evaluate         vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm14  divided0_evaluate           clock                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm15  divided0                    divided0_precharged         vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives 15 fF
xm16  divided0                    clock                       divided0_output1          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF
xm17  divided0_output1            divided0_precharged         vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF
xm18  window0_gate                divided0                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ window gate, tap rate
xm19  window0_gate                window1                     vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ window gate, tap rate
xm20  window0_gate                divided0                    window0_stack             vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ window gate, tap rate
xm21  window0_stack               window1                     vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ window gate, tap rate
xm22  window0_next                clock                       window0_clocked           vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm23  window0_clocked             window0_gate                vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm24  window0_next                window0_gate                vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm25  window0_precharged          clock                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ precharge, tap rate
xm26  window0_precharged          window0_next                window0_evaluate          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm27  window0_evaluate            clock                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm28  window0                     window0_precharged          vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives 15 fF
xm29  window0                     clock                       window0_output1           vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF
xm30  window0_output1             window0_precharged          vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF

* ------------------------------------------------------------------------------
* Cell 1, half rate
* ------------------------------------------------------------------------------

xm31  divided1_next               divided0                    divided1_clocked          vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm32  divided1_clocked            divided1                    divided1_stack1           vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm33  divided1_stack1             window1                     vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm34  divided1_stack1             p1                          vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm35  divided1_next               divided1                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm36  divided1_next               window1                     divided1_stack2           vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm37  divided1_stack2             p1                          vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm38  divided1_precharged         divided0                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, half rate or less
xm39  divided1_precharged         divided1_next               divided1_evaluate         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm40  divided1_evaluate           divided0                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm41  divided1                    divided1_precharged         vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF, slower rate
xm42  divided1                    divided0                    divided1_output1          vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm43  divided1_output1            divided1_precharged         vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm44  window1_gate                divided1                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm45  window1_gate                window2                     vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm46  window1_gate                divided1                    window1_stack             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series
xm47  window1_stack               window2                     vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series
xm48  window1_next                divided0                    window1_clocked           vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm49  window1_clocked             window1_gate                vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm50  window1_next                window1_gate                vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm51  window1_precharged          divided0                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, half rate or less
xm52  window1_precharged          window1_next                window1_evaluate          vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm53  window1_evaluate            divided0                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm54  window1                     window1_precharged          vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF, slower rate
xm55  window1                     divided0                    window1_output1           vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm56  window1_output1             window1_precharged          vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate

* ------------------------------------------------------------------------------
* Cell 2, quarter rate
* ------------------------------------------------------------------------------

xm57  divided2_next               divided1                    divided2_clocked          vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm58  divided2_clocked            divided2                    divided2_stack1           vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm59  divided2_stack1             window2                     vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm60  divided2_stack1             p2                          vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm61  divided2_next               divided2                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm62  divided2_next               window2                     divided2_stack2           vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm63  divided2_stack2             p2                          vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm64  divided2_precharged         divided1                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, half rate or less
xm65  divided2_precharged         divided2_next               divided2_evaluate         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm66  divided2_evaluate           divided1                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm67  divided2                    divided2_precharged         vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF, slower rate
xm68  divided2                    divided1                    divided2_output1          vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm69  divided2_output1            divided2_precharged         vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm70  window2_gate                divided2                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm71  window2_gate                extension_window            vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm72  window2_gate                divided2                    window2_stack             vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series
xm73  window2_stack               extension_window            vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series
xm74  window2_next                divided1                    window2_clocked           vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm75  window2_clocked             window2_gate                vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm76  window2_next                window2_gate                vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm77  window2_precharged          divided1                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, half rate or less
xm78  window2_precharged          window2_next                window2_evaluate          vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm79  window2_evaluate            divided1                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm80  window2                     window2_precharged          vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF, slower rate
xm81  window2                     divided1                    window2_output1           vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm82  window2_output1             window2_precharged          vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate

* ------------------------------------------------------------------------------
* Extension cell
* ------------------------------------------------------------------------------

* extension_window stays high while p4 is low, so cell 2 ends the chain (8 to
* 15). With p4 high it spans one cycle of cell 2, then waits one cycle and
* swallows a third if p3 is high (16 to 31).
*
* A plain TSPC output dips just after the clock edge when it should stay high.
* The cell outputs above never stay high for two edges, but these flops and the
* output flops do, so their pull-down has a third device off the next state.

xm83  extension_window_next       divided2                    extension_window_clocked  vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm84  extension_window_clocked    extension_window            extension_window_stack1   vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm85  extension_window_clocked    p4                          extension_window_stack1   vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm86  extension_window_stack1     extension_wait              vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm87  extension_window_stack1     p3                          vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm88  extension_window_next       extension_window            extension_window_stack2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm89  extension_window_stack2     p4                          vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm90  extension_window_next       extension_wait              extension_window_stack3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm91  extension_window_stack3     p3                          vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm92  extension_window_precharged divided2                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, half rate or less
xm93  extension_window_precharged extension_window_next       extension_window_evaluate vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm94  extension_window_evaluate   divided2                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm95  extension_window            extension_window_precharged vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF, slower rate
xm96  extension_window_next_b     extension_window_next       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm97  extension_window_next_b     extension_window_next       vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm98  extension_window            divided2                    extension_window_output1  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm99  extension_window_output1    extension_window_precharged extension_window_output2  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm100 extension_window_output2    extension_window_next_b     vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ stops precharge glitch
xm101 extension_gate              extension_window            vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm102 extension_gate              p4                          vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm103 extension_gate              extension_window            extension_stack           vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series
xm104 extension_stack             p4                          vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, series
xm105 extension_wait_next         divided2                    extension_wait_clocked    vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm106 extension_wait_clocked      extension_gate              vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ series stack, half rate or less
xm107 extension_wait_next         extension_gate              vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half rate or less
xm108 extension_wait_precharged   divided2                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, half rate or less
xm109 extension_wait_precharged   extension_wait_next         extension_wait_evaluate   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm110 extension_wait_evaluate     divided2                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ fast evaluate, short glitch
xm111 extension_wait              extension_wait_precharged   vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF, slower rate
xm112 extension_wait_next_b       extension_wait_next         vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm113 extension_wait_next_b       extension_wait_next         vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm114 extension_wait              divided2                    extension_wait_output1    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm115 extension_wait_output1      extension_wait_precharged   extension_wait_output2    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives 15 fF, slower rate
xm116 extension_wait_output2      extension_wait_next_b       vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ stops precharge glitch

* ------------------------------------------------------------------------------
* Start decode and pre
* ------------------------------------------------------------------------------

* The next-state nodes show, one tap cycle ahead, that every cell rises on the
* coming edge and the extension cell enters its window, which starts a period.
* pre rises on that edge and falls when window1 rises, 7 tap cycles later.
xm117 start_b                     divided0_next               vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm118 start_b                     divided1_next               vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm119 start_b                     divided2_next               vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm120 start_b                     extension_window_next       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xm121 start_b                     divided0_next               start_stack1              vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four in series
xm122 start_stack1                divided1_next               start_stack2              vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four in series
xm123 start_stack2                divided2_next               start_stack3              vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four in series
xm124 start_stack3                extension_window_next       vss                       vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four in series
xm125 pre_state_next              clock                       pre_state_clocked         vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm126 pre_state_clocked           start_b                     vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm127 pre_state_clocked           pre_b                       pre_state_stack1          vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm128 pre_state_stack1            window1                     vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm129 pre_state_next              start_b                     pre_state_stack2          vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm130 pre_state_stack2            pre_b                       vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm131 pre_state_stack2            window1                     vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm132 pre_state_precharged        clock                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ precharge, tap rate
xm133 pre_state_precharged        pre_state_next              pre_state_evaluate        vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm134 pre_state_evaluate          clock                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm135 pre_state                   pre_state_precharged        vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives output buffer
xm136 pre_state_next_b            pre_state_next              vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm137 pre_state_next_b            pre_state_next              vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm138 pre_state                   clock                       pre_state_output1         vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives output buffer
xm139 pre_state_output1           pre_state_precharged        pre_state_output2         vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives output buffer
xm140 pre_state_output2           pre_state_next_b            vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops precharge glitch
xm141 pre_b                       pre_state                   vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.30 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output buffer
xm142 pre_b                       pre_state                   vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ output buffer
xm143 pre                         pre_b                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pre load
xm144 pre                         pre_b                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives pre load

* ------------------------------------------------------------------------------
* fb, three tap cycles after pre
* ------------------------------------------------------------------------------

* Three flops of one kind, each inverting, so fb_state is fb inverted.
xm145 pre_late_b_next             clock                       pre_late_b_clocked        vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm146 pre_late_b_clocked          pre                         vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm147 pre_late_b_next             pre                         vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm148 pre_late_b_precharged       clock                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ precharge, tap rate
xm149 pre_late_b_precharged       pre_late_b_next             pre_late_b_evaluate       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm150 pre_late_b_evaluate         clock                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm151 pre_late_b                  pre_late_b_precharged       vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives one flop
xm152 pre_late_b_next_b           pre_late_b_next             vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm153 pre_late_b_next_b           pre_late_b_next             vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm154 pre_late_b                  clock                       pre_late_b_output1        vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flop
xm155 pre_late_b_output1          pre_late_b_precharged       pre_late_b_output2        vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flop
xm156 pre_late_b_output2          pre_late_b_next_b           vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops precharge glitch
xm157 pre_late_next               clock                       pre_late_clocked          vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm158 pre_late_clocked            pre_late_b                  vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm159 pre_late_next               pre_late_b                  vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm160 pre_late_precharged         clock                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ precharge, tap rate
xm161 pre_late_precharged         pre_late_next               pre_late_evaluate         vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm162 pre_late_evaluate           clock                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm163 pre_late                    pre_late_precharged         vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives one flop
xm164 pre_late_next_b             pre_late_next               vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm165 pre_late_next_b             pre_late_next               vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm166 pre_late                    clock                       pre_late_output1          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flop
xm167 pre_late_output1            pre_late_precharged         pre_late_output2          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flop
xm168 pre_late_output2            pre_late_next_b             vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops precharge glitch
xm169 fb_state_next               clock                       fb_state_clocked          vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm170 fb_state_clocked            pre_late                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, tap rate
xm171 fb_state_next               pre_late                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ tap rate
xm172 fb_state_precharged         clock                       vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ precharge, tap rate
xm173 fb_state_precharged         fb_state_next               fb_state_evaluate         vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm174 fb_state_evaluate           clock                       vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate, short glitch
xm175 fb_state                    fb_state_precharged         vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 nf=1 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ drives one flop
xm176 fb_state_next_b             fb_state_next               vdd                       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm177 fb_state_next_b             fb_state_next               vss                       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, next-state copy
xm178 fb_state                    clock                       fb_state_output1          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flop
xm179 fb_state_output1            fb_state_precharged         fb_state_output2          vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flop
xm180 fb_state_output2            fb_state_next_b             vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops precharge glitch
xm181 fb_early                    fb_state                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first buffer
xm182 fb_early                    fb_state                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 nf=1 ad=0.14 as=0.14 pd=1.58 ps=1.58 $ first buffer
xm183 fb_b                        fb_early                    vdd                       vdd sky130_fd_pr__pfet_01v8 w=1.30 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output buffer
xm184 fb_b                        fb_early                    vss                       vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ output buffer
xm185 fb                          fb_b                        vdd                       vdd sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives fb load
xm186 fb                          fb_b                        vss                       vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives fb load

* ------------------------------------------------------------------------------
* Estimated wire loads, 2 fF a fan-out and 1 fF a um of route
* ------------------------------------------------------------------------------

cwire_clock            clock            vss 25f $ estimated wire
cwire_tap_b            tap_b            vss 4f  $ estimated wire
cwire_divided0         divided0         vss 15f $ estimated wire
cwire_divided1         divided1         vss 15f $ estimated wire
cwire_divided2         divided2         vss 15f $ estimated wire
cwire_window0          window0          vss 7f  $ estimated wire
cwire_window1          window1          vss 7f  $ estimated wire
cwire_window2          window2          vss 7f  $ estimated wire
cwire_extension_window extension_window vss 12f $ estimated wire
cwire_extension_wait   extension_wait   vss 4f  $ estimated wire
cwire_start_b          start_b          vss 4f  $ estimated wire
cwire_pre_state        pre_state        vss 3f  $ estimated wire
cwire_pre_b            pre_b            vss 6f  $ estimated wire
cwire_pre_late_b       pre_late_b       vss 4f  $ estimated wire
cwire_pre_late         pre_late         vss 4f  $ estimated wire
cwire_fb_state         fb_state         vss 3f  $ estimated wire
cwire_fb_early         fb_early         vss 3f  $ estimated wire

.ends divider
