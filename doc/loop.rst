===================
coufrac closed loop
===================

1 Loop bench
============

The loop bench (benches/loop.py) runs coufrac_core in cancelled mode at
N = 19 + 1/1024. The control logic runs in Icarus inside ngspice through
d_cosim. It reads ref, fb and early through kit buffers and adc_bridge, and its
outputs reach the blocks through dac_bridge and the kit buffers inside
coufrac_core. The reference enters through a kit buffer
(sky130_fd_sc_hd__buf_2) from a 40 MHz source with 100 ps edges and 100 Ohm of
source resistance, and each output phase drives four sky130_fd_sc_hd__dfxtp_1
clock pins and 50 fF of wire.

In the settling run and the full run the co-simulated logic is coufrac_ctrl
itself (benches/loop_logic.sv). A small host in the same Icarus instance writes
its registers after reset: the band override with the preset band, that band's
pump code, both trims, the fraction, and then ctrl with cancelled mode and
start. With the band override set, start runs BIAS for 40 reference cycles
and then goes to the running state of the mode, so band search and the LMS
trim's convergence are skipped, while the sequencer, lock detection and the
LMS act during the run as in the product. coufrac_ctrl keeps the bias off
until that start, so these runs begin from the preset control voltage (50 mV
above its lock value), and the loop acquires in integer mode once the pump
has its current, before the running state turns on the modulator, the DAC
and the trim loop.

The step and lock runs must start in lock, which the manual start cannot
give, because the bias is off while the host writes. They therefore run the
parts of the logic that act there, the modulator and the DAC code
(benches/lock_logic.sv), with the band, pump code and trims on kit tie cells,
from the lock control voltage. The step run's first reference edge lies half
a VCO cycle after the stand-in divider's first fb edge, where the DAC's
constant half cycle holds it in lock.

The presets (benches/loop_presets.toml) come from the block benches at each
corner. tools/loop_presets.py runs the whole core with vctrl held at five
points across the window and writes the preset band's tuning curve and the
divider's delays from the launching tap edge to fb and pre, which fit the
stand-ins of the settling run. The table gives them (schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Preset
     - tt
     - ss
     - ff
   * - band
     - 10
     - 13
     - 8
   * - vctrl at 760.04 MHz
     - 0.936 V
     - 0.934 V
     - 1.057 V
   * - pump code (Icp at the corner, bias bench)
     - 7 (53.1 uA)
     - 6 (42.1 uA)
     - 5 (55.4 uA)
   * - source and sink trims (pump_dac bench, nominal)
     - 46, 26
     - 52, 31
     - 38, 20
   * - tap to fb and to pre in the core
     - 530, 527 ps
     - 686, 683 ps
     - 429, 421 ps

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
     - Last time at which the residual less its mean lies outside plus and
       minus 75 ps. A residual still outside the band at the run's last edge
       has not settled within the run and reports 10,000 ns, above the
       settling limit and above any run's length.
   * - residual_pp_ps
     - Peak-to-peak residual over the 20 reference cycles before the run's
       end (or before the step of the full run).
   * - power_mw
     - Mean supply power of coufrac_core in lock (lock run). The serializer's
       flip-flops have their own supply and are not counted.
   * - count_errors
     - Intervals between fb edges whose count of tap edges differs from the
       ratio that the logic chose (lock run).
   * - sign_errors
     - Reference cycles whose correction has the wrong sign (lock run). The
       net filter charge of each cycle is fitted as a gain times the error
       plus a static offset, the charge that the loop delivers at zero error
       (leakage, pump and DAC imbalance and the static phase offset they set).
       A cycle with at least 30 ps of error is wrong when its charge less
       that offset does not have the sign of its error, and a fitted gain
       that is not positive makes every judged cycle wrong
       (tools/lock_checks.py).

3 Forms of the run
==================

The whole transistor loop runs at about 0.25 ns of loop time a CPU second
(lock run at tt, 1,156 CPU s for 360 ns), so a 4 us run would take over four
CPU hours a corner. The specification's two-run form therefore serves in CI
and in ``make loop``, and the full run is ``make loop-full``. The bench runs
the settling and step run of the two-run form as two runs, so that neither
is longer than the settling row needs. The settling run takes one core, and
the step run, the lock run and the model's loop parameters
(``benches/model.py --loop-only``) follow one another on a second.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Form
     - Circuit and length
     - Figures it gives
   * - settle
     - Every block as transistors except the oscillator and the divider.
       The oscillator is an XSPICE d_osc whose frequency follows the preset
       band's tuning curve in the core at the corner, and the divider counts
       tap edges in the logic's Icarus instance with the core's delays.
       coufrac_ctrl with its host writes, 2400 ns from the preset start, at
       most 100 ps a step.
     - settle_ns, residual_pp_ps
   * - step
     - The settling run's circuit and stand-ins, modulator and DAC code with
       tie-cell presets, started in lock, with the reference phase stepped
       by 100 ps at 500 ns, 1150 ns in all. The model's residual after the
       same step comes from the linear loop of model/step.py with the
       loop's parameters measured at the corner.
     - step_error_pct
   * - lock
     - Every block as transistors, modulator and DAC code with tie-cell
       presets. Ten reference cycles after the reset, from the lock control
       voltage, at least 50 steps a VCO cycle.
     - power_mw, count_errors, sign_errors
   * - full
     - Every block as transistors, coufrac_ctrl with its host writes, 4 us
       from the preset start with a 100 ps phase step at 2.8 us
       (``make loop-full``).
     - settle_ns, residual_pp_ps, power_mw

The decks use trapezoidal integration, the KLU solver and reltol 3e-3, and
save only the vectors that the bench reads. The pump_dac cell's pulse counter
is clocked only around its window (doc/cells/pump_dac.rst).

4 Results
=========

The runs below were made by hand with ``python3 benches/loop.py --form two-run
--corner X`` on the schematic, in working copies of the project, with the
first repaired pump_dac cell and the trims its bench found (49 and 24 at tt,
54 and 26 at ss, 41 and 20 at ff). The pump_dac cell was repaired once more
afterwards (doc/cells/pump_dac.rst), and the presets above hold its trims; the
loop has not been run by hand with it. The first tt
settling run used 2400 ns and a host that began its writes two reference
cycles later than the committed one, so its start lies about 100 ns later.
The table gives the figures and the CPU time of each run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic)
     - tt
     - ss
     - ff
   * - settle_ns (settling run)
     - 10000, not settled at 2400 ns
     - 10000, not settled at 2000 ns
     - 10000, not settled at 2000 ns
   * - residual_pp_ps (settling run)
     - 812.5
     - 2318.4
     - 935.9
   * - settling run, CPU seconds
     - 2,978 (2400 ns)
     - 2,165 (2000 ns)
     - 2,659 (2000 ns)
   * - settling run, steps a VCO cycle
     - 34.5
     - 31.6
     - 37.1
   * - power_mw (lock run)
     - 4.069
     - 3.401
     - 4.494
   * - count_errors (lock run)
     - 0
     - 0
     - 0
   * - sign_errors (lock run)
     - 0 of 10
     - 0 of 10
     - 0 of 10
   * - lock run, CPU seconds
     - 1,156
     - 926
     - 1,389

The ss and ff runs behave as the tt run does. In the tt settling run
(doc/plots/lock_settle_tt.png) the pump starts to act
about 0.8 us into the run, once the host has written the registers, the
sequencer has enabled the bias and the bias has come up. By then the
free-running stand-in oscillator, 50 mV fast, has put fb several nanoseconds
from ref, so the loop pulls vctrl down to the window's lower end and slips
cycles before it acquires. After 1.8 us vctrl rests near its lock value, but
the residual still drifts through the band, from +400 ps at 2.0 us to -350 ps
at 2.4 us, with one step of vctrl of 14 mV at 2.15 us whose cause was not
traced. The lock rows therefore stay open. The DAC codes of this run lie
within -19 to -16, at 0 and at +14, because the trim logic switches the dither
off this close to an integer N, so the run does not exercise the large codes
behind the first loop's kicks.

The settling run takes 2,978 CPU s for 2400 ns at tt and 2,165 to 2,659 CPU s
for 2000 ns at ss and ff, against 25 CPU minutes (1,500 s) that the plan allows, because the repaired pump_dac and bias cells
cost more per time step (about 0.09 s a step against 0.04 s before). The
counter's gated clock and the saved vectors did not make up for it.

5 Development loop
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

