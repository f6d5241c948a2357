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
       coufrac_ctrl with its host writes, 1200 ns from the preset start, at
       most 100 ps a step. The runs by hand below used 2400 ns. With the
       present start the loop cannot settle within 1200 ns, and at ff the
       settling run takes about 1.5 times the CPU time of tt, which took the
       2400 ns and 1500 ns forms towards the bench's and CI's time limits,
       so the bench runs the shorter form until the start is mended.
     - settle_ns, residual_pp_ps
   * - step
     - The settling run's circuit and stand-ins, modulator and DAC code with
       tie-cell presets, started in lock, with the reference phase stepped
       by 100 ps at 400 ns, 950 ns in all, compared with the model over the
       500 ns after the step (the run by hand below stepped at 500 ns and
       compared over 600 ns). The model's residual after the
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

The runs below are on the schematic, with the pump_dac cell whose dummy
buffer has short tails and the sequencer that runs BIAS on a manual start.
The settling and step runs at tt were made by hand with ``python3
benches/loop.py --form settle`` and ``--form step`` in a working copy of the
project (tt is the kit's typical library, as signoff's tt is). The lock runs
were made with ``signoff sim signoff/coufrac.toml loop --corner X`` in
working copies whose bench ran ``--form lock``, so they use signoff's
corner sections and the presets refitted with them. The table gives the
figures and the CPU time of each run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic)
     - tt
     - ss
     - ff
   * - settle_ns (settling run, 2400 ns)
     - 10000, not settled
     - not run
     - not run
   * - residual_pp_ps (settling run)
     - 587.5
     - not run
     - not run
   * - settling run, CPU seconds
     - 2,935
     -
     -
   * - step_error_pct (step run against the model)
     - 45.2
     - not run
     - not run
   * - step run and model parameters, CPU seconds
     - 1,464 and 96
     -
     -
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

In the settling run at tt (doc/plots/lock_settle_tt.png) the host's writes
end and en rises at 0.27 us, and the pump has its
current about 0.4 us later. By then the stand-in oscillator, which runs from
the start 50 mV fast, has put fb 5 to 10 ns from ref. The phase detector
then drives vctrl down to 0.15 V and C1 from 0.986 V to 0.845 V before the
loop acquires, and the residual returns through the slow tail of the loop's
zero (R times C1 is 0.48 us): it is still drifting by 24 ps a cycle at
2.4 us. From that drift the loop would settle near 2.6 us, which a run of
about 3.2 us would show, against 3000 ns allowed. The cause is the start, not
the pump: a start-up deck of bias, pump_dac and the loop filter with the
pump's inputs idle moves vctrl by less than 10 mV as the pump's biases come
up. The loop's power in lock rose from 4.07 to 5.31 mW at tt with the short
tails of the dummy buffer, which carry more current than the long ones did
for the same gate voltage.

The step run starts in lock, with the reference half a VCO cycle after the
stand-in divider's first fb edge, and steps the reference phase by 100 ps at
500 ns. Its residual before the step sits at -0.67 ns, half a VCO cycle, as
the DAC's constant half cycle sets it, but still drifts by about 5 ps a cycle
from the start's 220 ps error. After the step the residual falls from -124 ps
to -67 ps over five edges, where the model of the same loop (model/step.py,
with Icp 52.4 uA, Kvco 282 MHz/V, R 11.0 kOhm, C1 44.0 pF and C2 3.0 pF
measured at tt by ``benches/model.py --loop-only``) falls from -100 ps to
-28 ps and then overshoots by 18 ps. The transistor loop's first corrections
are therefore about half the model's, and step_error_pct is 45.2% against
20% allowed. The cause is not yet found.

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

