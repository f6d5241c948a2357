===================
coufrac closed loop
===================

1 Loop bench
============

The loop bench (benches/loop.py) runs coufrac_core with every block as
transistors, in cancelled mode at N = 19 + 1/1024. The modulator and DAC-code
logic (rtl/mash2.sv and rtl/dac_code.sv, behind benches/loop_logic.sv) run in
Icarus inside ngspice through d_cosim. The logic reads ref and fb through kit
buffers and adc_bridge, and its ratio and DAC code reach the blocks through
dac_bridge and the kit buffers inside coufrac_core. The reference enters
through a kit buffer (sky130_fd_sc_hd__buf_2) from a 40 MHz source with 100 ps
edges and 100 Ohm of source resistance, and each output phase drives four
sky130_fd_sc_hd__dfxtp_1 clock pins and 50 fF of wire.

The sequencer, band search and LMS trim are not built yet. The bench therefore
presets the band, the pump code and both trims from the block benches at each
corner (benches/loop_presets.toml) through kit tie cells. The pump code keeps
Icp times Kvco near 100 uA times 200 MHz/V at the corner's lock point.

The run starts with vctrl 50 mV above its lock value and the first reference
edge at 24.5 ns, 0.5 ns ahead of the first nominal fb edge. The logic is held
in reset until 60 ns, because mash2 resets on fb. A 100 ps step of the
reference phase comes at 2.8 us, for the comparison with the model.

2 Residual and figures
======================

The residual of each fb edge is the fb edge less its reference edge, less the
phase error D times tVCO that the logic predicted for that edge (doc/residual.rst).
The figures are these.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - settle_ns
     - Last time before the step at which the residual less its mean lies
       outside plus and minus 75 ps. The run's length when it never settles.
   * - residual_pp_ps
     - Peak-to-peak residual over the 20 reference cycles before the step.
   * - power_mw
     - Mean supply power of coufrac_core in lock. The serializer's flip-flops
       have their own supply and are not counted.
   * - count_errors
     - Intervals between fb edges whose count of tap edges differs from the
       ratio that the logic chose (lock run).
   * - sign_errors
     - Reference cycles whose change of vctrl has the wrong sign for the
       residual plus half a VCO cycle, over cycles with at least 30 ps of
       error (lock run).

3 Forms of the run
==================

The whole transistor loop runs at about 0.5 ns of loop time a CPU second
(tt, 1,520 devices, 50 steps a VCO cycle at least), so the 4 us run takes
about 2.3 CPU hours at tt (measured over the first 666 ns of a full run, which was then stopped). The specification's two-run form therefore serves in its place
in CI, and the full run stays a make target (``make loop``). Both runs of the
two-run form start side by side in the bench.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Form
     - Circuit and length
     - Figures it gives
   * - settle
     - Every block as transistors except the oscillator and the divider.
       The oscillator is an XSPICE d_osc whose frequency follows the preset
       band's tuning curve at the corner, read with every load that the ring
       has in coufrac_core. The divider counts tap edges in the logic's
       Icarus instance, with the tap-to-fb and tap-to-pre delays of the
       divider cell at the corner (443, 571 and 359 ps to fb at tt, ss and
       ff). 3.2 us from the preset start, without the phase step, at most
       100 ps a step.
     - settle_ns, residual_pp_ps
   * - lock
     - Every block as transistors. Ten reference cycles after the reset,
       from the lock control voltage, at least 50 steps a VCO cycle.
     - power_mw, count_errors, sign_errors
   * - full
     - Every block as transistors, 4 us from the preset start with the
       100 ps phase step at 2.8 us (``make loop``).
     - settle_ns, residual_pp_ps, power_mw

The decks use trapezoidal integration, the KLU solver and reltol 3e-3. On a
40 ns stretch of the whole transistor deck at tt, reltol 3e-3 gave 1,688
accepted and 267 rejected time points against 2,188 and 759 at the default
1e-3, and took 78 CPU seconds against 124. Its effect on edge times was not
measured separately.

The Icarus shim of d_cosim cannot step back when ngspice rejects a time step,
and prints an error for each such time reversal. The logic then keeps events
up to one step late. The bench counts these lines and prints the count with
each run. In the lock run at tt there were none. In the settling run the
stand-in oscillator's events cause some (17 in the first 100 ns at tt). A
late event there shifts an fb edge of the stand-in divider by at most one
step, and the residual measurement would show it.

The table records the CPU time of each form at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run (schematic, ``signoff run`` in a clean clone)
     - tt
     - ss
     - ff
   * - settling run, CPU seconds
     - 3,672
     - 3,145
     - 4,061
   * - settling run, steps a VCO cycle
     - 34.9
     - 29.3
     - 36.8
   * - settling run, co-simulation time reversals
     - 749
     - 648
     - 684
   * - lock run, CPU seconds
     - 916
     - 719
     - 1,084
   * - lock run, steps a VCO cycle
     - 56.7
     - 51.7
     - 60.6
   * - full run, CPU seconds for 4 us
     - about 8,300 (projected)
     - not run
     - not run

The whole ``signoff run`` took 78 minutes on 8 cores, with the two runs of the
three corners side by side from the start.

The figures of that run are these.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - settle_ns (settling run)
     - 3200
     - 3200
     - 3200
   * - residual_pp_ps (settling run)
     - 251.3
     - 268.2
     - 224.6
   * - power_mw (lock run)
     - 3.864
     - 3.352
     - 4.228
   * - count_errors (lock run)
     - 0
     - 0
     - 0
   * - sign_errors (lock run)
     - 3 of 10
     - 0 of 10
     - 1 of 9

The loop pulls in within about 0.3 us at tt and ss and 1 us at ff
(doc/plots/lock_settle_tt.png).
After that, each fb edge whose predicted error D is near 1.9 cycles, so that
the DAC code is +45 or +46, is followed by a rise of vctrl of about 40 mV and
by fb edges 150 to 280 ps early, which then decay over about 0.2 us. The kicks
come at the same times at every corner (1.66, 2.35, 2.6 and 3.08 us), where
the modulator and dither give their largest D. The fb edge with the large D
itself lands where it was predicted, so the net charge of that cycle is
positive where it should be near zero: either the sink half of the DAC removes
less than the pump's long up pulse adds, or the pump adds more. The cause is
not found yet. Both lock rows stay open.

Around the kick at 1.66 us at tt, vctrl rises by 40 mV during the pump's up
pulse and shows no dip from a 46-unit sink pulse after it, as if most of the
sink units stayed off. Every code that the logic gave in the settling runs lies
within -20 to +18, or within +44 to +46, so every code above +25 comes with a
kick. Codes above 25 also use the upper output port of the co-simulated logic
(th25 to th47). A digital-only run of the same wrapper with ideal clocks
(2 us, 78 reference cycles, not part of any bench) showed th30 and th40 rising
for its one code of 46. A diagnostic rerun of the tt settling deck to 1.72 us
with more nodes saved (not part of any bench) showed th10, th30, th40, sign and
dac_en high after their kit buffers and the DAC window open from pre at
1674.3 ns for 5 ns. vctrl still rose by 21 mV/ns during the 2 ns up pulse,
which on C2 is a net current of about 63 uA against the 48 uA expected from a
75 uA pump less a 46-unit sink. So in the loop the sink half delivers well
under its nominal current at that code, or the pump more than its own. The
pump_dac bench, which met codes of 48, feeds i_pd from a source, while the
loop feeds it from the bias cell. The next check is the sink units and their
bias inside the loop.

The sign test of the lock run counts a cycle as wrong when its net charge has
the opposite sign to the residual plus half a cycle. The loop carries a static
charge offset of about 45 fC a cycle at tt while it pulls in (read off the
charge and error of each cycle), so cycles whose
error lies near that offset read wrong. The test is kept, and its row is open
until it allows for the offset.

The presets come from the block benches at each corner (schematic). The pump
code keeps Icp times Kvco near 100 uA times 200 MHz/V at the lock point, and
the trims are those that the pump_dac bench found for its first two mismatch
samples.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Preset
     - tt
     - ss
     - ff
   * - band
     - 10
     - 12
     - 9
   * - vctrl at 760 MHz
     - 0.939 V
     - 0.971 V
     - 0.910 V
   * - Kvco there
     - 288 MHz/V
     - 237 MHz/V
     - 332 MHz/V
   * - pump code (Icp)
     - 6 (75 uA)
     - 7 (87.5 uA)
     - 5 (62.5 uA)
   * - source and sink trims
     - 32, 19
     - 33, 20
     - 27, 20


4 Development loop
==================

The loop was first closed with stand-ins for every block, and blocks were then
swapped for transistors. The stand-ins are an XSPICE d_osc for the
oscillator, a divider, a tri-state PFD and the four-cycle DAC window in the
logic's Icarus instance (benches/dev/dev_logic.sv, because ngspice runs one
Icarus instance a deck), and a behavioural pump and DAC current into an ideal
R, C1, C2 filter. The kit buffers on every code line are transistors in every
stage. The development loop runs with ``make dev-loop STAGE=...`` and judges
no row. The table lists each stage that was run, at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 12 32

   * - Stage
     - settle_ns
     - residual_pp_ps
     - CPU s
     - Note
   * - every block a stand-in
     - 274.2
     - 46.5
     - 856
     - first presets (band 8 tuning taken as linear)
   * - loop_filter as transistors
     - 325.3
     - 27.5
     - 457
     - same presets
   * - loop_filter, pfd, early_late, pump_dac and bias as transistors
       (the settling run)
     - 3200
     - 251.3
     - 3,672
     - final presets, from the CI run
   * - every block as transistors (the full run)
     - not run to its end
     - not run to its end
     - about 8,300 projected
     - stopped at 666 ns

The oscillator and the divider were not swapped on their own. The CPU time of
this round went to the two-run form and the full run instead.

