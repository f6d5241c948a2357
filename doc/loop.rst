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
source resistance, and each output phase drives 50 fF of wire and the
capacitance of four sky130_fd_sc_hd__dfxtp_1 clock pins, 1.33 fF each, as in
the vco bench (section 3).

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

The settling and lock runs begin from the preset start of the architecture's
verification section: the band, pump code and trims on kit tie cells, the
bias and pump running from the operating point, and the parts of the logic
that act in a running cancelled loop co-simulated, the modulator and the DAC
code (benches/lock_logic.sv). The trims hold their presets, so the LMS, whose
first steps come every 8 of its samples, is left out of these runs. The PFD's
operating point has both state nodes near mid-rail, so every form starts them
high by .ic, idle as a reset leaves them.

1.1 Fit of the stand-ins in the run
-----------------------------------

The settling run replaces the oscillator and the divider by stand-ins, which
the bench fits in the same run, at its corner, before the settling run
starts. Three fit decks (tools/loop_presets.py) run the whole core through
the netlist and models that the bench is given (under signoff,
SIGNOFF_HEADER and SIGNOFF_NETLIST, as the settling run loads its cells),
with every load it has in the loop and vctrl held at the preset lock voltage
and 0.1 V either side, for 70 ns at a fiftieth of a VCO cycle a step. From
each deck the bench reads the tap frequency after the first 20 ns, the
delays from the launching tap edge to fb and to pre, and tap's 10 to 90%
edges. The stand-in oscillator is an XSPICE d_osc whose frequency follows
those three points, the stand-in divider fires fb and pre with the mean
delays, and the stand-in's tap has the core's edges at the voltage where the
curve gives N f_ref, because the pump_dac cell's clock gate reads tap on
every cycle. Its slower edge crosses mid-rail later after the oscillator's
event than a 50 ps bridge edge would, so the stand-in divider fires fb and
pre that much later and the reference moves with them, and every analog edge
keeps its fitted place. The log prints the fit at the corner, and the run's
folder keeps it (fit/fit.txt); nothing of it is stored in the repository.

The settling and lock runs start from the control voltage where the fitted
curve gives 760.04 MHz, which the bench measures in the same run, and the
preset vctrl_lock only centres the fit decks. The preset came from a curve
of five points over the whole window, interpolated, and the ring's load
changes with the output buffer's cell:
in two sign-off runs at ss on 2026-12-22 (schematic) the fit put the lock
voltage at 0.8044 V with the buffer as committed and at 0.7784 V with the
resized buffer in the working copy (DR-28), against the preset's 0.789 V,
and at ff at 0.8370 V against 0.794 V. Started from the preset, the
settling run would have begun up to 43 mV from its intended start and the
lock run as far from lock, where a few mV move fb by tens of ps a reference
cycle.

benches/loop_presets.toml holds only the preset codes and voltage that the
host writes: the band that puts 760 MHz inside the window at the corner,
that band's pump code from the reset table (rtl/icp_table.svh), the nominal
trims that the pump_dac bench found for the present cell, and the lock
voltage that centres the fit. The next table gives them with the fit of the
sign-off runs of section 4 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Preset or fit (schematic)
     - tt
     - ss
     - ff
   * - band, pump code
     - 10, 7
     - 15, 9
     - 7, 8
   * - source and sink trims (pump_dac bench, nominal)
     - 31, 29
     - 38, 32
     - 19, 25
   * - preset vctrl_lock, fit points 0.1 V either side
     - 0.936 V
     - 0.789 V
     - 0.794 V
   * - fitted curve at the three points (fit decks)
     - 729.07, 757.71, 786.59 MHz
     - 739.18, 762.36, 786.69 MHz
     - 719.74, 746.82, 777.53 MHz
   * - vctrl at 760.04 MHz (fit decks), where the runs start
     - 0.9441 V
     - 0.7790 V
     - 0.8370 V
   * - tap to fb and to pre (fit decks)
     - 533, 530 ps
     - 690, 686 ps
     - 427, 423 ps
   * - tap's 10 to 90% rise and fall at lock (fit decks)
     - 137, 104 ps
     - 166, 135 ps
     - 119, 87 ps

1.2 The settling run's start
----------------------------

Lock holds the reference half a VCO cycle after the stand-in divider's fb
edge, where the DAC's constant half cycle puts it. The settling run starts
with the control voltage 50 mV above its fitted lock value, on C1 and C2,
and the reference source's first edge 0.5 ns before that position: a phase
and a frequency step. The deck places the source and does not count the
reference path's delay to the PFD (the kit buffer and its load), so at the
PFD the reference is 299 to 354 ps early (settling runs of section 4). The
model starts from that measured phase. The fast oscillator first closes the
lead and then builds a lag of up to about 1.6 to 1.7 ns, which the loop's
integral path removes. During the logic's reset the DAC code is zero, so the
three reference edges before 72.6 ns also carry the pump's half-cycle charge
uncancelled.

1.3 The lock run's start
------------------------

The divider cell has no reset. Left to the operating point, pre and the fb
shift register came out high, so the chain's first start was swallowed and
the first count was 29 tap cycles, and the ratio lines sat at 0 V, ratio 8,
until the modulator's first fb edge (DR-25). The lock deck and its probe now
set the divider's state by .ic, idle between periods (pre_state, pre_late,
divided0 to 2, window0 to 2, extension_window and extension_wait low,
pre_late_b and fb_state high), and each ratio line reads its bit of N_INT
until the modulator drives it (a dac_bridge whose unknown level is the bit's).
The divider then gives its first fb edge about 5 ns after the start and
counts 19 tap cycles to the next. A probe run of the same deck for 12 ns,
with one reference edge at about 8.3 ns, finds that first fb edge and the
reference path's delay from the source to the PFD (241 ps at tt by hand, a
probe of the final deck with the kit's corner, 2026-12-22). The reference
then reaches the PFD half a VCO cycle after fb, where lock holds it, less
300 ps: fb is 300 ps late, which must add charge, and the corrections have
a sign to judge. The reference edges sit on fb, less the same 300 ps, until the
DAC acts, because the logic holds the DAC code at zero in reset, and half a
VCO cycle after fb from then on. The run prints its
first count (first_count), which must equal the ratio, and the excursion of
vctrl about its lock value.

A start 80 ps from lock was tried first. The lock run holds a static phase
offset of its own, about 105 ps with fb early at tt, so the errors of the
cycles after the reset ran only from -45 to -108 ps, 46 ps apart among those
used, and the sign check could not tell the static charge offset from the
gain and gave no figure (sign-off run at tt, 2026-12-22, schematic). At 300
ps the errors of those cycles span the static offset at every corner
(section 4).

At ff that start left one of four judged cycles with the wrong sign: a cycle
with an error of -36 ps, near the loop's static point, whose charge less the
fitted offset came out +0.2 fC against about -2.4 fC expected (sign-off run
at ff, 2026-12-22, schematic). The error judged was then the residual plus
half a VCO cycle, without the DAC code's rounding, which moves the charge of
a cycle by up to about 40 ps of error. With the rounding in the error the
scatter of the cycles' charge about the fit fell from 1.69 to 0.94 fC at ff,
1.73 to 1.16 fC at tt and 1.06 to 0.58 fC at ss (the same runs measured
again, and the first runs at tt and ss), and that run judged five cycles,
none wrong.

2 Residual and figures
======================

The residual of each fb edge is the fb edge less its reference edge, less the
phase error D times tVCO that the logic predicted for that edge
(doc/residual.rst). The figures are these.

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
       clock pins load the buffer as capacitance, and the serializer's own
       power is not counted.
   * - count_errors
     - Intervals between fb edges whose count of tap edges differs from the
       ratio that the logic chose (lock run).
   * - sign_errors
     - Reference cycles whose correction has the wrong sign (lock run). The
       error of each cycle is the one that the pump and DAC act on: the
       residual plus half a VCO cycle, plus the rounding of the DAC code c
       that serves the edge, D - 1/2 - c/32 cycles (the code logged after
       the fb edge before it). The net filter charge of each cycle is
       fitted as a gain times the error plus a static offset, the charge
       that the loop delivers at zero error (leakage, pump and DAC
       imbalance and the static phase offset they set). A cycle with at
       least 30 ps of error is wrong when its charge less that offset does
       not have the sign of its error, and a fitted gain that is not
       positive makes every judged cycle wrong (tools/lock_checks.py).
   * - step_error_pct
     - Agreement of the model with the settling run (model_agreement row).
       The model (model/step.py, settle_residual) starts from the settling
       run's own state: the reference as far ahead of lock at the PFD as the
       run's first reference edge shows and vctrl 50 mV above the fitted
       lock voltage on C1 and C2, with the pump's half cycle uncancelled on
       the reference edges before the DAC acts. It takes the loop's
       parameters from benches/model.py --loop-only at the corner. Each
       measured fb edge is paired with its reference edge, both residuals
       are taken less their mean over the last 20 edges, and the figure is
       the largest difference over every edge from the first after the
       reset to the end of the run, in percent of the largest magnitude of
       the measured residual (settle_error_pct).
   * - first_count
     - Tap edges in the lock run's first fb interval, from the divider's
       state set by .ic. It must equal N_INT, 19; it has no row.

The figure keeps the name step_error_pct, which the model_agreement row
reads. The model is linear: the largest error in the settling run is about
1.7 ns, far inside the PFD's range, and vctrl stays within about 60 mV of
lock, inside the fitted curve. The agreement is a fair test of the loop's
dynamics. Against a trajectory made by the model itself, a model with the
pump current doubled reads 56%, halved 109%, Kvco doubled 44%, R doubled
(the zero at half its frequency) 54%, R halved 58%, and a pump current 20%
high 19%; a model that left out the uncancelled half cycles read 17%
(tests/test_model_step.py: Icp 50 uA, Kvco 280 MHz/V, R 11 kOhm, C1 44 pF,
C2 3 pF, from the settling run's nominal start).
The step run and its twin, a 100 ps reference step from lock compared with
the model, which took about 1,000 CPU s a corner in the last clean-clone CI
run and up to 1,900 on a busier machine, are no longer run (DR-31).

3 Forms of the run
==================

The whole transistor loop runs at about 0.25 ns of loop time a CPU second
(lock run at tt, 1,156 CPU s for 360 ns), so a 4 us run would take over four
CPU hours a corner. The specification's two-run form therefore serves in CI
and in ``make loop``, and the full run is ``make loop-full``. The bench runs
at most three ngspice runs at once: the three fit decks first, then the
settling run, the lock probe and the model's loop parameters
(``benches/model.py --loop-only``), and the lock run after its probe.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Form
     - Circuit and length
     - Figures it gives
   * - fit decks
     - The whole core with vctrl held at three voltages, 70 ns each
       (section 1.1).
     - the stand-ins' fit and the lock voltage, printed
   * - settle
     - Every block as transistors except the oscillator and the divider,
       which are stand-ins fitted in the same run. Modulator and DAC code
       with tie-cell presets, 1900 ns from the preset start (section 1.2),
       at most 250 ps a step, trtol 2, vntol 1e-5 and abstol 1e-10. Its
       residual is compared with the model from the same start.
     - settle_ns, residual_pp_ps, step_error_pct
   * - lock
     - Every block as transistors, modulator and DAC code with tie-cell
       presets, the divider's state set and the ratio lines at 19 from the
       start. Ten reference cycles after the reset, from the fitted lock
       voltage with the reference 300 ps early on the divider's first fb edge
       (section 1.3), at least 50 steps a VCO cycle, after a probe run of
       12 ns.
     - first_count, power_mw, count_errors, sign_errors
   * - full
     - Every block as transistors, coufrac_ctrl with its host writes, 4 us
       from the preset start with a 100 ps phase step at 2.8 us
       (``make loop-full``).
     - settle_ns, residual_pp_ps, power_mw

The decks use trapezoidal integration, the KLU solver and reltol 3e-3, and
save only the vectors that the bench reads. ngspice 45 sets trtol to 1 in a
deck with XSPICE parts, whatever ``.option trtol`` says, and takes another
value only from ``.option xtrtol``. The settling run uses xtrtol 2, a step
limit of 250 ps, vntol 1e-5 and abstol 1e-10. The lock run and the fit decks
keep trtol 1, the default tolerances and a step limit of a fiftieth of a VCO
cycle: the settling run's options left an earlier lock run at ff with 7
corrections judged rather than 8 (sign-off run of the lock form at ff,
2026-12-21, schematic). In a 150 ns segment of the settling run at tt (by
hand, schematic) 76% of the transient's time goes to evaluating devices, and
the 77 code-line buffers and the 96 DAC units cost about a third each,
although they change once a reference cycle. The pump_dac cell's pulse counter
is clocked only around its window (doc/cells/pump_dac.rst), but its clock
gate, the tap inverter and the latch before it, switches on every tap edge.

The next table compares 150 ns segments of the settling deck at tt
(schematic, ngspice by hand, with the PFD started idle and the earlier trims
46 and 26). Each row changes the first row as it says. The fb shift is the
largest difference of an fb edge from the first row, and where the tap edge
moved fb, pre and the reference with it, the largest difference of fb less
its reference edge. CPU seconds were read on a machine with about ten runs
at once and vary with its load, so the Newton iterations are the steadier
measure. In this segment a 0.01% change of the step limit moves fb by 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 14 16

   * - Deck (150 ns, tt)
     - CPU s
     - time points
     - rejected
     - iterations
     - fb shift
   * - 100 ps step limit, trtol 1
     - 244.7
     - 3,946
     - 1,000
     - 18,826
     - none
   * - 250 ps, vntol 1e-5, abstol 1e-10, no buffers on the band and ratio
       lines, which no stand-in reads
     - 208.5
     - 3,695
     - 976
     - 17,842
     - 2 ps
   * - the same and trtol 2
     - 196.5
     - 3,020
     - 684
     - 15,057
     - 1 ps
   * - the same and trtol 3
     - 172.2
     - 2,633
     - 539
     - 13,501
     - 10 ps
   * - the same and trtol 7 (the ngspice default without XSPICE parts)
     - 151.9
     - 2,116
     - 335
     - 11,192
     - 22 ps
   * - trtol 2 and tap with the core's edges (171 ps rise and 128 ps fall
       from 0 to 100%), fb, pre and reference moved with it (the bench)
     - 188.7
     - 2,841
     - 684
     - 14,267
     - 7 ps in fb less reference
   * - second row, tap with 170 ps edges alone
     - 216.5
     - 3,450
     - 974
     - 17,135
     - 4 ps (tap 64 ps)
   * - second row, tap with 1 ps edges
     - 252.1
     - 4,543
     - 1,208
     - 20,955
     - 2 ps (tap 25 ps)
   * - second row, a time point forced at the end of each tap edge
     - 226.3
     - 4,308
     - 892
     - 19,205
     - 6 ps

Without its tap input the pump_dac cell rejected 207 steps in this segment
against 996 (the earlier study, 100 ps step limit), so tap costs about 3.4
rejected steps an edge. The bridge posts a breakpoint where its ramp starts,
which cuts the next step to a tenth, and the steps then double. The tap
inverter, the latch and the gate switch in the 20 to 60 ps after the ramp,
and the doubled steps across them fail the truncation error test. The
bridge posts no breakpoint at the ramp's end: the time points step over it.
A copy of tap delayed by the ramp into a bridge that loads nothing of the IP
forced a time point there, which cut the rejected steps by 9% but added 17%
of time points; a digital copy alone forced none. A 1 ps edge made it worse.
The core's own edge cut time points and iterations by about 5%, and trtol 2
cut the rejected steps by 30% and the iterations by 16%. Neither removes the
cost of the clock gate's switching, which is the transistors' own. bypass
and interpolation moved fb edges by up to 26 ps and are not used.

The serializer's eight flops on the buffer outputs of the lock run, 192
devices on a supply of their own that toggle on every VCO cycle, were then
replaced by their clock pins' capacitance, 1.33 fF a pin, as the vco bench
and the model bench's ring decks already load the buffer. The lock run at tt
by hand gave power_mw 4.539, no count error and 0 of 8 sign errors, as the
bench with the flops did, in 808 CPU s against 971 (run folders
build/lead/lock_pins_tt and build/loopspeed/base_lock_tt, 2026-12-21,
schematic). Its fb edges came up to 12 ps earlier than with the flops, the
phase that a change of the oscillator's frequency by about 0.02% gathers
before the loop corrects it, and vctrl differed by at most 0.25 mV. The
sign-off run of the lock form at ff (signoff sim, 2026-12-21) gave power_mw
5.809 against the last CI run's 5.809, no count error, 0 of 8 sign errors
and 1,044 CPU s. The stand-in oscillator of the settling and step runs is
fitted to the vco bench, which has the same load, so every form of the run
now drives the same serializer load.

4 Results
=========

The runs below are on the schematic, each made with ``signoff sim
signoff/coufrac.toml loop --corner X`` on 2026-12-22, with signoff's corner
sections, on a machine that also ran three full transistor runs and the
other benches of the round (eight cores, about ten runs at once). The next
table gives the bench's figures and each run's CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic, run)
     - tt
     - ss
     - ff
   * - settle_ns (settling run, 1900 ns)
     - 1266.5
     - 1391.6
     - 967.7
   * - residual_pp_ps (settling run)
     - 58.01
     - 119.92
     - 18.12
   * - step_error_pct (settling run against the model)
     - 2.72
     - 2.76
     - 5.13
   * - reference ahead of lock at the PFD, largest difference from the
       model (settling run)
     - 334 ps, 47.2 ps at 617.1 ns
     - 299 ps, 42.9 ps at 792.5 ns
     - 354 ps, -82.5 ps at 291.3 ns
   * - first_count (lock run)
     - 19
     - 19
     - 19
   * - power_mw (lock run)
     - 4.442
     - 3.703
     - 5.578
   * - count_errors (lock run)
     - 0 of 11 intervals
     - 0 of 11 intervals
     - 0 of 11 intervals
   * - sign_errors (lock run)
     - 0 of 8 judged
     - 0 of 7 judged
     - 0 of 5 judged
   * - lock run: error at the first and last edge after the reset
     - 46.4, -167.2 ps
     - 156.2, -84.7 ps
     - 115.9, -55.0 ps
   * - lock run: vctrl about the fitted lock voltage, lowest, highest, end
     - -6.2, +10.6, -2.9 mV
     - -3.0, +10.7, +0.1 mV
     - -4.5, +12.1, +0.6 mV
   * - CPU s: fit decks (three)
     - 264
     - 306
     - 386
   * - CPU s: settling run
     - 833
     - 752
     - 1,186
   * - CPU s: lock probe, lock run
     - 29, 437
     - 28, 377
     - 41, 673
   * - CPU s: model's loop parameters
     - 14
     - 11
     - 20
   * - CPU s in all, wall time of the bench
     - 1,577, 15.4 min
     - 1,475, 14.8 min
     - 2,305, 22.4 min

All eight rows that the bench covers are met at the three corners. The ff
run's lock figures are those of its own run measured again by hand with the
bench's final measurement (``benches/loop.py --form two-run --corner ff
--out RUN --measure-only``, 2026-12-22): the sign-off run itself judged the
correction against the error without the DAC code's rounding and read 1
wrong of 4 judged (section 1.3). The runs at tt and ss are sign-off runs of
the final bench. The cells were those of the working copy at the time of
each run, with the output buffer's resized tail and first inverters (DR-28),
which other work of this round changed between the runs, so the fit differs
a little from run to run (at ss the lock voltage read 0.7784 V in an earlier
run that morning and 0.7790 V in the final run).

After these runs the presets took the pump table's codes at ss (8 for band
15) and ff (7 for band 7) and the fitted lock voltages (0.944, 0.779 and
0.837 V), and the bench ran again at ss and ff with the cells of commit
891f127 (``signoff sim signoff/coufrac.toml loop --corner ss,ff -j 2``,
2026-12-22, schematic). The next table gives that run's figures, which are
the present ones at ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure (schematic, run)
     - ss, code 8
     - ff, code 7
   * - settle_ns (settling run)
     - 1417.9
     - 967.8
   * - residual_pp_ps (settling run)
     - 133.55
     - 18.15
   * - step_error_pct (settling run against the model)
     - 3.80
     - 6.16
   * - first_count, count_errors, sign_errors (lock run)
     - 19, 0, 0
     - 19, 0, 0
   * - power_mw (lock run)
     - 3.659
     - 5.508
   * - CPU s: fit decks, settling run, lock probe, lock run, model
     - 252, 684, 25, 335, 10
     - 294, 971, 36, 500, 13

The lower pump code at ss lowers the bandwidth by about 11%, and the
residual over the last 20 cycles rose from 119.9 to 133.6 ps against the
150 ps limit. The ff run judged every correction with the final
measurement in its own sign-off run.

Against the clean-clone CI run of f368d68 (section 5), settle_ns is the same
at tt and ss and 25 ns later at ff (967.7 against 942.7 ns), and
residual_pp_ps moved by less than 6 ps at every corner, with the settling run
now started from the fitted lock voltage and fitted stand-ins. The model
follows the settling run within 2.7 to 5.1% of its excursion of about 1.6 to
1.7 ns; the largest differences are 43 to 83 ps, near the largest lag at ff
and in the slow return at tt and ss (settle_model.txt of each run, plotted
over the residual by ``make loop``).

The lock run's first count is 19 at every corner. vctrl stays within -6.2 to
+12.1 mV of its fitted lock voltage over the run, where the earlier lock run
rose from 0.936 V to 1.15 V at tt by 100 ns. power_mw fell from 4.644, 3.834
and 5.881 mW in the CI run to 4.442, 3.703 and 5.578 mW: the lock run now
holds lock at 760 MHz instead of re-acquiring with vctrl up to 0.21 V high,
and the output buffer's tails carry 160 uA rather than 320 uA in the working
copy (DR-28). The two causes were not run apart. The error at the first edge
after the reset is +46, +156 and +116 ps at tt, ss and ff, and the errors fall
through the loop's static point to -167, -85 and -55 ps at the last edge;
every judged correction has the right sign.

The bench's CPU seconds at a corner are 1,475 to 2,305 in all, against 2,651,
2,257 and 3,052 at tt, ss and ff in the CI run of f368d68 (settling, step,
twin and lock runs and the model). The step run and its twin took 921 to
1,175 CPU s a corner there; the fit decks add 264 to 386 and the probe 28 to
41. CPU seconds vary with the machine's load, which was lower in the final
runs at tt and ss than at ff. The settling run
now waits for the fit decks, so the bench's wall time at a corner grew by
the fit decks' time, about 3 to 5 minutes on this machine. The slowest
corner took 22.4 minutes (ff), and the bench's limit in signoff/coufrac.toml
is 90 minutes, about four times that.

5 Earlier forms
===============

Until this round the two-run form also ran a step run and its twin: the
settling run's stand-ins started in lock, with the reference stepped by 100 ps
at 200 ns, 750 ns in all, the response being the step run's residual less the
twin's, compared with the model over the 500 ns after the step (model/step.py,
twin_response). The clean-clone CI run of f368d68 (schematic, 2026-12-22) gave
step_error_pct 2.56, 2.95 and 7.07 at tt, ss and ff, with the step run and its
twin taking 531 and 524 CPU s at tt, 461 and 460 at ss and 589 and 586 at ff.
The same run gave settle_ns 1266.5, 1391.6 and 942.7, residual_pp_ps 56.20,
124.67 and 23.80, and power_mw 4.644, 3.834 and 5.881, with no count or sign
error and 7, 8 and 8 corrections judged, in settling runs of 1,027, 883 and
1,214 CPU s and lock runs of 556, 438 and 651 CPU s. The stand-ins' curve,
delays and tap edges were then numbers stored in benches/loop_presets.toml
from runs made by hand (DR-27), and the lock run came out of the operating
point with the divider's first count at 29 (DR-25), so that its eight judged
corrections came from a re-acquisition of about 0.21 V.

6 Development loop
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


7 Full transistor run
=====================

The full run (``make loop-full``, every block as transistors and
coufrac_ctrl co-simulated with its host writes, 4 us with a 100 ps reference
step at 2.8 us, one ngspice thread) was run once at each corner by hand on
2026-12-22, schematic. The run at tt is of commit 169782c, before the output
buffer's tails were resized (DR-28), with the kit's tt sections, which are
signoff's. The runs at ss and ff are of commit 891f127, with signoff's
resistor and capacitor sections and its compatibility mode (an earlier pair
without them is recorded in doc/failures.rst). The next table sets their
figures beside those of the two-run form (section 4), measured the same way
over the 20 reference cycles before the step.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (schematic)
     - tt
     - ss
     - ff
   * - settle_ns, full run
     - not settled by 2.8 us
     - 2124.6
     - not settled by 2.8 us
   * - settle_ns, two-run form's settling run
     - 1266.5
     - 1417.9
     - 967.8
   * - residual_pp_ps, full run
     - 244.6
     - 114.8
     - 150.4
   * - residual_pp_ps, settling run
     - 58.0
     - 133.6
     - 18.2
   * - power_mw, full run over 2.3 to 2.8 us
     - 4.535
     - 3.595
     - 5.459
   * - power_mw, lock run
     - 4.442
     - 3.659
     - 5.508
   * - vctrl at the end, full run, and the fitted lock voltage
     - 0.966, 0.944 V
     - 0.781, 0.779 V
     - 0.839, 0.837 V
   * - CPU s, full run
     - 5,152
     - 3,871
     - 5,538

The full run starts from the host's writes and a manual start, so its
sequencer spends about 49 reference cycles in BIAS and integer mode with the
DAC code at 0 from whatever phase the ring has reached, and the DAC code
steps to about -16 (its constant half cycle) at about 1.2 us. The loop then
pulls in from that step, so its settling time counts from a later and
larger disturbance than the settling run's preset start, and settle_ns is
not comparable between the forms: at ss the full run settles at 2.12 us,
within the 3 us of the lock rows. At ff the residual before the step swings
150 ps peak to peak and leaves the band on the window's last edge. At tt it
swings 245 ps peak to peak, about +200 ps at 2.15 us back to -110 ps at
2.75 us, a slow swing after the DAC's start that the settling run does not
show, and the run at tt has the earlier buffer, with which the ring runs
about 1.2% slower (its lock voltage 22 mV above the fitted one, as that
predicts). That swing is larger than the residual band and its cause is not
found: the residual was checked against the predicted error D of each edge
and does not follow it (correlation under 0.14 at lags of up to three
edges), which rules out a gain error of the DAC, and the trims' steps, the
sequencer's states and the loop's response to the half cycle step were not
run apart. Power agrees within 0.1 mW with the lock run at each corner; the
tt difference is the earlier buffer's larger tail current.

After the 100 ps reference step at 2.8 us the residual of the full run
drifts to -395 ps at tt, -331 ps at ss and -294 ps at ff by 4 us, where
the earlier step
run from lock returned within 500 ns. That drift is not explained either,
and it stands open in signoff/pending with the swings at tt and ff.
