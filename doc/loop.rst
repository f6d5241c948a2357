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
removes. The PFD's operating point has both state nodes near mid-rail, so
every form starts them high by .ic, idle as a reset leaves them.

The lock run's transistor divider gives its first fb edges about 1 and 3.5
ns after the start, and then one every ratio. A probe run of the same deck
with the reference held low finds the last fb edge within its first 8 ns,
and the reference starts on that edge. As in the step run, the reference
edges sit on fb until the DAC acts and half a VCO cycle after it from then
on. The first fb edge still meets no reference edge and leaves a down pulse
of about 2.5 ns. The divider's first count after those two edges is 29 tap
cycles rather than 19 (tt, schematic, lock run of section 4), so that fb
edge comes about 13.5 ns after its reference edge and the lock run still
re-acquires: at tt vctrl rose from 0.936 V to 1.15 V by 100 ns and was at
1.00 V at the end. The cause of the long first count, the divider's state
after its start or the ratio lines, which the modulator holds unknown until
its first fb edge and the bridge drives low, was not found.

The presets (benches/loop_presets.toml) come from the block benches at each
corner. tools/loop_presets.py runs the whole core with vctrl held at five
points across the window, with the model sections that signoff loads at the
corner (resistors and capacitors high at ss, low at ff), and writes the
preset band's tuning curve, the divider's delays from the launching tap edge
to fb and pre, and tap's 10 to 90% edges, which fit the stand-ins of the
settling and step runs. The stand-in oscillator's tap has the core's edges,
because the pump_dac cell's clock gate reads tap on every cycle. Its slower
edge crosses mid-rail later after the oscillator's event than a 50 ps bridge
edge would, so the stand-in divider fires fb and pre that much later and the
reference moves with them, and every analog edge keeps its fitted place. The
pump code is the reset table's for the band, and the trims are the nominal
codes that the pump_dac bench found for the present cell at each corner
(doc/cells/pump_dac.rst). The table gives them (schematic). The tap edges
were read from the lock runs of the sign-off run of the two-run form before
this change (schematic), not yet from tools/loop_presets.py.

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
   * - source and sink trims (pump_dac bench, nominal)
     - 49, 26
     - 55, 32
     - 39, 22
   * - tap to fb and to pre in the core
     - 530, 527 ps
     - 686, 683 ps
     - 428, 421 ps
   * - tap's 10 to 90% rise and fall in the core
     - 137, 102 ps
     - 166, 134 ps
     - 119, 85 ps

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
       clock pins load the buffer as capacitance, and the serializer's own
       power is not counted.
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
       preset start, at most 250 ps a step, trtol 2, vntol 1e-5 and abstol
       1e-10.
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
       voltage with the reference placed on the divider's fb edges, at
       least 50 steps a VCO cycle.
     - power_mw, count_errors, sign_errors
   * - full
     - Every block as transistors, coufrac_ctrl with its host writes, 4 us
       from the preset start with a 100 ps phase step at 2.8 us
       (``make loop-full``).
     - settle_ns, residual_pp_ps, power_mw

The decks use trapezoidal integration, the KLU solver and reltol 3e-3, and
save only the vectors that the bench reads. ngspice 45 sets trtol to 1 in a
deck with XSPICE parts, whatever ``.option trtol`` says, and takes another
value only from ``.option xtrtol``. The settling run uses xtrtol 2, a step
limit of 250 ps, vntol 1e-5 and abstol 1e-10. The step and lock runs keep
trtol 1, the default tolerances and their step limits of 100 ps and a
fiftieth of a VCO cycle: the settling run's numerics moved step_error_pct by
3 points, and its options left the lock run at ff with 7 corrections judged
rather than 8 (the last table of this section). In a
150 ns segment of the settling run at tt (by hand, schematic) 76% of the
transient's time goes to evaluating devices, and the 77 code-line buffers
and the 96 DAC units cost about a third each, although they change once a
reference cycle. The pump_dac cell's pulse counter is clocked only around
its window (doc/cells/pump_dac.rst), but its clock gate, the tap inverter
and the latch before it, switches on every tap edge.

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

The next table gives the runs that tried the settling run's numerics and a
shorter start on the step and lock runs at tt (schematic, 2026-12-21, on a
machine with six to ten runs at once), and the lock run's sign-off runs at
ss and ff. Runs by hand used ``python3 benches/loop.py --form step`` or
``--form lock`` with the kit's corner, and sign-off runs used ``signoff sim
signoff/coufrac.toml loop --corner X -j 1`` in a working copy whose loop
bench ran the step or the lock form, with signoff's corner sections. The
two kinds give different step_error_pct for the same deck (1.96% by hand
against 3.55% in the last CI run), so each row is compared with the bench's
own row of its kind. Time points are the accepted ones, and the CPU seconds
are those of the step run and its twin, or of the one deck run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 10 11 17

   * - Run (schematic, tt unless named)
     - CPU s
     - time points
     - rejected
     - iterations
     - figures
   * - step run as the bench has it (100 ps, trtol 1, step at 200 ns,
       750 ns), by hand
     - 795, 805
     - 18,446
     - 4,738
     - 91,489
     - step_error_pct 1.96
   * - step run with the settling run's numerics (250 ps, trtol 2, vntol
       1e-5, abstol 1e-10), sign-off run
     - 662, 666
     - 14,286
     - 3,501
     - 72,611
     - step_error_pct 6.55 (CI 3.55)
   * - the same with the step at 175 ns and 700 ns in all, sign-off run
     - 577, 604
     - 13,325
     - 3,272
     - 67,880
     - step_error_pct 9.18
   * - the bench's numerics with the step at 175 ns, against the first
       row's twin, by hand
     - 783
     - 18,443
     - 4,731
     - 91,484
     - step_error_pct 2.88
   * - the first row's twin with the 18 buffers of the tie-cell lines
       replaced by shorts, by hand
     - 669
     - 18,427
     - 4,697
     - 91,384
     - fb edges up to 13 ps from the first row's twin
   * - the first row's twin with all 68 code-line buffers replaced by
       shorts, by hand
     - 568
     - 18,400
     - 4,663
     - 91,060
     - fb edges up to 10 ps from the first row's twin
   * - lock run as the bench has it (trtol 1, default tolerances), by hand
     - 971
     - 15,515
     - 2,459
     - 76,853
     - power_mw 4.539, 0 count and 0 of 8 sign errors
   * - lock run with the settling run's options, by hand
     - 883
     - 14,210
     - 520
     - 63,822
     - power_mw 4.540, 0 count and 0 of 8 sign errors
   * - the same, sign-off run at tt
     - 906
     - 14,223
     - 542
     - 63,925
     - power_mw 4.586, 0 count and 0 of 8 sign errors
   * - the same, sign-off run at ss
     - 830
     - 14,023
     - 7
     - 57,500
     - power_mw 3.782, 0 count and 0 of 8 sign errors
   * - the same, sign-off run at ff
     - 1,066
     - 14,766
     - 1,177
     - 79,186
     - power_mw 5.810, 0 count and 0 of 7 sign errors

With the settling run's numerics the step run took 21% fewer iterations and
17% less CPU, but its response less the twin's drifted from the model's by
6.6 ps in the last 100 ns of the span, where the bench's numerics stayed
within 2 ps by hand, and step_error_pct rose by 3.0 points at tt, past the
1.5 points that the figure may move. The step run therefore keeps its
numerics. With the bench's numerics, a step at 175 ns, which leaves four fb
edges after the logic's reset to show that the twins agree (the fewest that
model/step.py accepts), moved step_error_pct by 0.9 points at tt. A run of
700 ns would save about 7% of the step run's time points. It was not taken,
because the ss and ff corners were not run with it. A step at 150 ns leaves
three such edges, and the measurement fails. The lock run's step limit holds
it near 50 time points a VCO cycle, but with the settling run's options it
rejected a fifth as many steps and took 17% fewer iterations at tt by hand.
Its sign-off runs with those options gave power_mw within 0.02% of the last
CI run's 4.586, 3.782 and 5.809 mW, no count or sign error, and 906, 830 and
1,066 CPU s, where the last CI run's lock runs took 860 to 1,350 CPU s. At
ff, however, one cycle of the re-acquisition had an error of 4 ps, below
the 30 ps at which a correction is judged, so 7 corrections were judged
rather than 8. The errors of the re-acquisition are nanoseconds wide, and
the options moved them by 20 to 35 ps at tt, enough to move a cycle across
that floor. The lock run therefore keeps its numerics.

The bench's step run, its twin and its lock run are therefore those of the
last CI run, and no change here cut their CPU time. The code-line buffers
were tried on the twin's deck alone: with the 68 buffers replaced by shorts
it took 29% less CPU for the same iterations, because each iteration
evaluated fewer devices, and with the 18 of the tie-cell lines alone 17%,
though CPU seconds on this machine vary with its load. Both moved fb edges
by 10 to 13 ps from the twin's, as other small changes of the deck do, and
neither was run as a step run, so their step_error_pct is not known, and
the buffers are part of the core that the step run mirrors.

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

The runs below are on the schematic. Each was made with ``signoff sim
signoff/coufrac.toml loop --corner X`` in a working copy whose loop bench
ran one form (``--form settle``, ``--form step`` or ``--form lock``), so
they use signoff's corner sections and the presets refitted with them, on a
machine with about ten runs at once. The next table gives the figures of
the bench as it stands, with the present pump_dac cell and its trims
(section 1). Where a run of the present cell is missing, the figure of this
bench with the earlier cell follows in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic)
     - tt
     - ss
     - ff
   * - settle_ns (settling run, 1900 ns)
     - 1266.5
     - 1417.9
     - 991.4
   * - residual_pp_ps (settling run)
     - 60.54
     - 139.95
     - 25.67
   * - settling run, CPU seconds and steps a VCO cycle
     - 1,843 and 25.1
     - 1,597 and 23.1
     - 2,189 and 27.8
   * - step_error_pct (step run less its twin, against the model)
     - 3.55
     - not run
     - not run
   * - step run and twin, CPU seconds
     - 830 and 842
     - not run
     - not run
   * - power_mw (lock run)
     - 4.586
     - 3.782
     - 5.809
   * - count_errors (lock run)
     - 0
     - 0
     - 0
   * - sign_errors (lock run)
     - 0 of 8
     - 0 of 8
     - 0 of 8
   * - lock run, CPU seconds
     - not recorded
     - not recorded
     - not recorded

The next table compares the settling run of the previous round (100 ps
step limit, trtol 1, 50 ps tap edges, the PFD left to its operating point,
the earlier cell and trims 46 and 26, 52 and 31, 38 and 20) with this
bench on the earlier cell (trims 49 and 25, 56 and 31, 39 and 22) and on
the present cell.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Settling run (schematic, 1900 ns)
     - tt
     - ss
     - ff
   * - previous round: settle_ns, residual_pp_ps
     - 1266.4, 63.47
     - 1417.9, 135.85
     - 991.4, 11.52
   * - previous round: CPU s, steps a VCO cycle
     - 2,460, 34.9
     - 2,230, 32.5
     - 2,768, 37.2
   * - this bench, earlier cell: settle_ns, residual_pp_ps
     - 1266.5, 62.16
     - 1417.9, 135.36
     - 991.4, 22.61
   * - this bench, earlier cell: CPU s, steps a VCO cycle
     - 1,809, 25.1
     - 1,588, 23.1
     - 2,181, 27.9
   * - this bench, present cell: settle_ns, residual_pp_ps
     - 1266.5, 60.54
     - 1417.9, 139.95
     - 991.4, 25.67
   * - this bench, present cell: CPU s, steps a VCO cycle
     - 1,843, 25.1
     - 1,597, 23.1
     - 2,189, 27.8

The settling run's time steps fell by a quarter to a third and its CPU time
by 21% to 29%, but tt and ff still take more than the 1,500 CPU s that 25
CPU minutes allow, on this busy machine: 1,843 and 2,189 CPU s with the
present cell. With the present cell settle_ns is the same and residual_pp_ps
moved by at most 5 ps, and 25.67 ps at ff against the previous round's 11.52
ps is still far inside the 150 ps row. Against the previous round the
residual of every fb edge moved by at most 14 ps at tt and ss (during the
first 0.3 us, where it reaches 1.7 ns) and by at most 5 ps over the last 20
edges, with the trims, the tap edge and the numerics changed together.

The settling run stays 1900 ns long. At ss the residual's tail still rises
by about 8 ps a cycle from 1.2 to 1.7 us, so the 20 cycles before the end
of a shorter run span more: taken from the ss run of the previous round, a
run of 1850 ns reads 151 ps peak to peak and one of 1800 ns or less leaves
the band within its last cycles and reports unsettled (10,000 ns), where
1900 ns gives 136 ps. A run 300 ns beyond the latest settle_ns (1,718 ns)
would therefore fail the residual row at ss. settle_ns itself follows the
run's length where the tail is that slow, because the band is taken about
the mean of the last 20 cycles: at tt it reads 1141 ns for a 1600 ns run
and 1266 ns for 1900 ns.

In the settling run at tt (doc/plots/lock_transient_tt.png, this bench on
the present cell) the oscillator starts 50 mV fast, which moves fb about
0.46 ns earlier each reference cycle, so the reference's 0.5 ns lead is gone
within the first two cycles and the first edge measured after the logic's
reset already reads about -0.85 ns. The residual reaches about -1.7 ns at
0.27 us, while the pump removes the control voltage's excess from C1. It
returns through the slow tail of the loop's zero (R times C1 is 0.48 us) and
leaves the 75 ps band for the last time at 1.27 us. During the reset the
DAC code is zero, so those first edges also carry the pump's half-cycle
charge uncancelled. The step run's start with reference edges on fb until
the DAC acts (section 3) was not applied to the settling run.

The step run and its twin agree before the step, so the twin removes the
drift of the start and the modulator's pattern from the response. At tt the
step run with the core's tap edges, the PFD started idle and the present
cell gave 3.55% against the previous round's 3.84%, in 830 and 842 CPU s
against 993 and 988. The step runs at ss and ff were not repeated. The cause
of the earlier 45.2% at tt, a step run that was not in lock and a response
taken against the residual's mean before the step, is given in
doc/model.rst.

The lock runs start the reference on the divider's second fb edge (section
1), and still re-acquire after the divider's first count of 29 tap cycles.
They judged the sign of 8 corrections each, where the previous round's
judged 10, and counted 12 intervals, all right. The present cell draws less
than the earlier one (doc/cells/pump_dac.rst), and power_mw at tt fell from
5.304 mW with the earlier cell and this bench to 4.586 mW.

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

