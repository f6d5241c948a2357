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

In the full run the co-simulated logic is coufrac_ctrl itself
(benches/loop_logic.sv). A small host in the same Icarus instance writes its
registers after reset: the band override with the preset band, that band's
pump code, both trims, the fraction, and then ctrl with cancelled mode and
start. With the band override set, start runs BIAS for 40 reference cycles
and then goes to the running state of the mode, so band search and the LMS
trim's convergence are skipped, while the sequencer, lock detection and the
LMS act during the run as in the product. coufrac_ctrl keeps the bias off
until that start, and the loop acquires in integer mode during BIAS from
whatever phase the oscillator has reached once the pump has its current, so
the full run cannot begin from a preset phase error.

The settling, step and lock runs begin from the preset start of the
architecture's verification section: the band, pump code and trims on kit tie
cells, the bias and pump running from the operating point, and the parts of
the logic that act in a running cancelled loop co-simulated, the modulator
and the DAC code (benches/lock_logic.sv). The trims hold their presets, so
the LMS, whose first steps come every 8 of its samples, is left out of these
runs. Lock holds the reference half a VCO cycle after the stand-in divider's
fb edge, where the DAC's constant half cycle puts it. The step and lock runs
start there at the lock control voltage. The settling run starts with the
control voltage 50 mV above its lock value and the first reference edge
0.5 ns before that position, so the fast oscillator first closes that lead
and then builds a lag of up to about 1.7 ns, which the loop's integral path
removes.

The presets (benches/loop_presets.toml) come from the block benches at each
corner. tools/loop_presets.py runs the whole core with vctrl held at five
points across the window, with the model sections that signoff loads at the
corner (resistors and capacitors high at ss, low at ff), and writes the preset
band's tuning curve and the divider's delays from the launching tap edge to
fb and pre, which fit the stand-ins of the settling and step runs. The pump
code is the reset table's for the band. The table gives them (schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Preset
     - tt
     - ss
     - ff
   * - band
     - 10
     - 15
     - 7
   * - vctrl at 760.04 MHz
     - 0.936 V
     - 0.789 V
     - 0.794 V
   * - pump code (Icp at the corner)
     - 7 (53.1 uA)
     - 9 (50.0 uA)
     - 8 (66.5 uA)
   * - source and sink trims (pump_dac bench, nominal, earlier cell)
     - 46, 26
     - 52, 31
     - 38, 20
   * - tap to fb and to pre in the core
     - 530, 527 ps
     - 686, 683 ps
     - 428, 421 ps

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
is longer than it needs. The settling and step runs take a core each, and the
lock run and the model's loop parameters (``benches/model.py --loop-only``)
follow one another on a third.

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
       Modulator and DAC code with tie-cell presets, 1900 ns from the
       preset start, at most 100 ps a step.
     - settle_ns, residual_pp_ps
   * - step
     - The settling run's circuit and stand-ins, modulator and DAC code with
       tie-cell presets, started in lock, with the reference phase stepped
       by 100 ps at 200 ns, 750 ns in all. A twin run, the same deck without
       the step, runs beside it, and the response is the step run's residual
       less the twin's, compared with the model over the 500 ns after the
       step (model/step.py, twin_response). The reference edges sit on fb
       until the DAC acts, because the logic holds the DAC code at zero in
       reset, and half a VCO cycle after it from then on. The model's
       residual after the same step comes from the linear loop of
       model/step.py with the loop's parameters measured at the corner.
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
save only the vectors that the bench reads. In a 150 ns segment of the
settling run at tt (by hand, schematic) 76% of the transient's time goes to
evaluating devices, and the 77 code-line buffers and the 96 DAC units cost
about a third each, although they change once a reference cycle. trtol has no
effect in decks with XSPICE event parts (ngspice 45), so reltol sets the
step. A step limit of 250 ps with vntol 1e-5 and abstol 1e-10 cut the CPU
time of an 800 ns segment by 15% and moved fb edges by up to 6 ps, and was
not adopted. The pump_dac cell's pulse counter
is clocked only around its window (doc/cells/pump_dac.rst).

4 Results
=========

The runs below are on the schematic. Each was made with ``signoff sim
signoff/coufrac.toml loop --corner X`` in a working copy whose loop bench
ran one form (``--form settle``, ``--form step`` or ``--form lock``), so
they use signoff's corner sections and the presets refitted with them; the
lock runs are the previous round's, on the same cells. The table gives the
figures and the CPU time of each run, on a machine with about ten runs at
once.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic)
     - tt
     - ss
     - ff
   * - settle_ns (settling run, 1900 ns)
     - 1266.4
     - 1417.9
     - 991.4
   * - residual_pp_ps (settling run)
     - 63.47
     - 135.85
     - 11.52
   * - settling run, CPU seconds and steps a VCO cycle
     - 2,460 and 34.9
     - 2,230 and 32.5
     - 2,768 and 37.2
   * - step_error_pct (step run less its twin, against the model)
     - 3.84
     - 5.98
     - 6.35
   * - step run and twin, CPU seconds
     - 993 and 988
     - 875 and 888
     - 1,124 and 1,122
   * - power_mw (lock run)
     - 5.310
     - 4.474
     - 6.826
   * - count_errors (lock run)
     - 0
     - 0
     - 0
   * - sign_errors (lock run)
     - 0 of 10
     - 0 of 10
     - 0 of 10
   * - lock run, CPU seconds
     - 1,129
     - 914
     - 1,367

In the settling run at tt (doc/plots/lock_transient_tt.png) the oscillator
starts 50 mV fast, which moves fb about 0.46 ns earlier each reference
cycle, so the reference's 0.5 ns lead is gone within the first two cycles
and the first edge measured after the logic's reset already reads about
-0.85 ns. The residual reaches about -1.7 ns at 0.27 us, while the pump
removes the control voltage's excess from C1. It returns through the slow
tail of the loop's zero (R times C1 is 0.48 us) and leaves the 75 ps band for
the last time at 1.27 us. During the reset the DAC code is zero, so those
first edges also carry the pump's half-cycle charge uncancelled. At ss
the tail is slowest: the residual still rises by about 5 ps a cycle over the
last 20 cycles, which is the 136 ps peak to peak. The step run's start with
reference edges on fb until the DAC acts (section 3) was not applied to the
settling run.

The step run and its twin agree before the step, so the twin removes the
drift of the start and the modulator's pattern from the response. The cause
of the earlier 45.2% at tt, a step run that was not in lock and a response
taken against the residual's mean before the step, is given in
doc/model.rst.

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

