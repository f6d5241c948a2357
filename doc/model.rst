Real-number model and logic bench
=================================

1 Design
--------

The model closes the coufrac loop around the real control logic
(rtl/coufrac_ctrl.sv and its modules) with one event-driven SystemVerilog
module for each analog block. Currents, voltages and times are real values,
and every module reads its figures from one parameter file, so the same
harness runs with the typical set (model/typical_params.txt) or with a set
that the block benches measured at a corner. The time unit is 1 ps with a
resolution of 1 fs. The harness (model/loop_model.sv) runs in Verilator and
needs no simulator other than the one that builds the logic.

The block models are given in the next table.

==========================  ==================================================
file                        block
==========================  ==================================================
model/coufrac_model_pkg.sv  parameter file, equations shared by the blocks,
                            assertion count, seeded normal deviates
model/bias_model.sv         bias start-up, pump current of the code, vmid
model/vco_model.sv          16-band oscillator and its tap
model/divider_model.sv      divider of 8 to 31, fb and pre
model/pfd_model.sv          tri-state PFD
model/pump_dac_model.sv     pump currents, DAC window and units, trims
model/loop_filter_model.sv  R, C1 and C2, hold to vmid
model/early_late_model.sv   early/late flop
model/loop_model.sv         harness: reference, host writes, figures
model/model_unit_tb.sv      known-answer runs of single models (tests only)
==========================  ==================================================

2 Block models
--------------

2.1 Oscillator
~~~~~~~~~~~~~~

The frequency of band k at a control voltage v is linear between the five
points of that band's tuning curve and flat outside them, where the tuning
device leaves its range. The oscillator's phase is the integral of the
frequency at the present vctrl, taken by the trapezoid rule between its own
tap edges and every change of the filter's current, and the tap toggles each
time the phase passes half a cycle. A pump or DAC pulse shorter than a half
period therefore acts at its own time, and a change of band acts from the
next update. The harness can scale every curve (``+vco_scale``) or hold the
frequency at a fixed value (``+vco_force_mhz``) for fault cases.

With ``+noise=1`` every half period T/2 carries a timing deviate of standard
deviation sqrt(c T/2), where c = 10^(L/10) (1 MHz)^2 / f^2 and L is
vco_noise_dbc_1mhz. This is white frequency noise with the given phase noise
at 1 MHz offset. The flicker corner is read but not modelled, so phase noise
below it is low by the flicker part. The deviates come from a seeded
xorshift generator (``+seed``), so a run repeats exactly.

2.2 Divider
~~~~~~~~~~~

A period starts on the tap edge that raises fb and lasts exactly the ratio in
tap cycles. The ratio is read on the third tap edge of the period, after the
logic has moved it on fb, and must then hold until the period ends. fb rises
div_fb_delay_ps after its tap edge, and pre rises div_pre_delay_ps after the
tap edge three cycles earlier. Each stays high for 7 tap cycles. A word below
8 is counted as 8, and after the first fb edge it is also flagged.

2.3 PFD
~~~~~~~

up rises on ref and dn on fb. Once both are high, both fall pfd_reset_ps
after the later edge, and neither falls before it has been high for
pfd_min_pulse_ps. An edge that arrives while the reset is pending is lost.

2.4 Pump and DAC
~~~~~~~~~~~~~~~~

The current into vctrl is

    i = Iup(code) up - Idn(code) dn + s n u g(t) w,

with Iup and Idn from the pump code in use, n the number of thermometer lines
that are set, s = +1 for the source half (sign 0) and -1 for the sink half
(sign 1), and w = 1 inside the DAC window with dac_en set. One unit is
u = dac_unit_ratio (Iup + Idn)/2, and its half's trim gives
g(t) = 1 + (t - 32) trim_step_pct/100. The harness can multiply either half
by a gain outside the trim (``+gain_src``, ``+gain_snk``) to stand for a
mismatched DAC. The window opens (window_centre_cycles - window_cycles/2) tap
periods after fb and closes (window_centre_cycles + window_cycles/2) after it,
where fb is placed three tap periods after pre's tap edge and the tap period
is the one measured over the last cycle. Hold stops pump and DAC.

2.5 Loop filter
~~~~~~~~~~~~~~~

vctrl (v2) lies on C2, and R in series with C1 (v1) hangs from the same node.
The state is advanced exactly over each interval of constant current i, of
length t:

    vm(t) = vm(0) + i t / (C1 + C2),   vm = (C1 v1 + C2 v2)/(C1 + C2)

    x(t) = x_inf + (x(0) - x_inf) exp(-t/tau),   x = v2 - v1,
    x_inf = i R C1/(C1 + C2),   tau = R C1 C2/(C1 + C2)

    v2 = vm + C1 x/(C1 + C2),   v1 = vm - C2 x/(C1 + C2).

The state is committed at every change of the current or of hold, and the
oscillator evaluates the same closed form at each of its phase updates.
Both voltages are held within 0 V and vdd_v, which stands for the pump's
compliance at the rails. While hold is set, vctrl sits at vmid and C1 relaxes
to vmid through R with time constant R C1. The start voltage is ``+vctrl0``
(0.9 V unless given).

2.6 Early/late flop
~~~~~~~~~~~~~~~~~~~

early is 1 when fb rose before ref, with fb taken early_offset_ps late, and
when that rise lies within half a reference period. The decision leaves
0.6 ns after ref (typical early_late datasheet figure) and holds until the
next rising ref edge, so the logic reads it on the falling edge.

2.7 Bias and hold
~~~~~~~~~~~~~~~~~

The bias is ready 100 ns after en rises (91 ns in the typical bias datasheet),
and the oscillator's first tap edge follows 5.7 ns later (vco datasheet).
Until then the pump currents are zero. vmid is vmid_v while en is high.

2.8 Assertions
~~~~~~~~~~~~~~

An unknown input, an impossible parameter or a filter voltage that is not a
number stops the run with an error. A broken timing rule is counted in
assertion_failures and the run goes on, so that a bench can report it as a
figure. The counted rules are a ratio that moves inside its period, a ratio
below 8 after the first fb edge, a thermometer code that is unknown or not
contiguous from th0, pre before any tap period, an unknown logic output while
reset is low, and a DAC code that moves inside the window while the logic
reports lock. Out of lock ref and fb drift apart and the code may move inside
the window, so such moves are counted separately (window_code_moves).

3 Parameters
------------

The parameter file holds one ``name = value`` a line, and ``#`` starts a
comment. A missing or repeated name, a line without an equals sign, or a value
that is not a number stops the run before any figure is printed. The names
are those of the parameter file format of the model bench and are listed in
the next table.

==================================  ====================================================
name                                meaning
==================================  ====================================================
vdd_v, f_ref_hz                     supply, reference frequency
r_ohm, c1_f, c2_f                   loop filter
vmid_v                              hold voltage from the bias
vco_vctrl_v0 .. v4                  control voltages of the tuning curves, rising
vco_mhz_bK_vJ                       frequency of band K at point J
icp_up_ua_cC, icp_dn_ua_cC          pump currents at each code, at vmid
dac_unit_ratio                      one DAC unit over Icp at trim 32
trim_step_pct                       gain change of one step of a half's trim
pfd_reset_ps, pfd_min_pulse_ps      PFD reset delay and shortest pulse
div_fb_delay_ps, div_pre_delay_ps   tap edge to fb and to pre
window_cycles                       DAC window width in tap cycles
window_centre_cycles                window centre after fb in tap cycles
early_offset_ps                     early/late decision offset
vco_noise_dbc_1mhz                  phase noise at 1 MHz offset (estimate)
vco_flicker_corner_hz               flicker corner (read, not modelled)
icp_noise_a_rthz                    pump noise density (read, not modelled)
==================================  ====================================================

model/typical_params.txt is typed from the typical schematic figures of the
block datasheets, the model bench and the loop record, and each group in it
says where it comes from. Every band's tuning curve comes from the model
bench's curves deck at tt, which loads the ring with every load of
coufrac_core, and the output buffer with its 160 uA tails (band 10: 663.4 to
857.8 MHz over 0.5 to 1.3 V; Model bench, section 13). With the earlier
buffer the same deck gave 657.4 to 849.6 MHz (Model bench, section 12).
Before that, band 10's curve came from the loop record (664.9 to 860.8 MHz)
and every other band was that curve scaled by its mid-window frequency in
an earlier vco datasheet. The pump
currents are the bias cell's design values, 3.125 (10 + code) uA, because its
datasheet has no figures of the present cell yet. The window, the noise
figures and the equal up and down currents are design values or estimates,
not measurements, and the file says so line by line.

4 Loop harness
--------------

4.1 Run
~~~~~~~

``make model`` builds build/model/loop_model. A run from power-up at
N = 19 + 1/1024 in cancelled mode is

::

    build/model/loop_model +params=model/typical_params.txt +n_int=19 +frac=16384 +mode=2 +run_us=30 +step_ps=0

The reference is an ideal 40 MHz clock whose first edge lies at 12.5 ns.
Reset is held for 100 ns from time zero, which is power-up. The harness then
writes the command file's writes at time 0, then n_int, frac (modes 1 and 2)
and ctrl with the mode and start, and then the command file's later writes at
their times. Each write is set up on a falling ref edge and held for one
reference cycle. After the run it reads back registers 0 to 6. The settings
are given in the next table.

====================  ============  ==========================================================
setting               default       meaning
====================  ============  ==========================================================
+params=FILE          typical       parameter file, model/typical_params.txt unless given
+n_int, +frac, +mode  19, 16384, 2  word and mode written at start
+start                1             0 writes nothing and never starts
+run_us               30            length of the run
+step_ps, +step_us    0, none       reference phase step (positive delays ref) from step_us on
+commands=FILE        none          host writes, one ``time_us address data`` a line
+noise, +seed         0, 1          oscillator phase noise and its seed
+vco_scale            1             scale of every tuning curve
+vco_force_mhz        0             fixed oscillator frequency when above 0
+icp_scale            1             scale of the pump and DAC currents
+gain_src, +gain_snk  1, 1          gain of each DAC half outside its trim
+fault_us             none          time at which the fault below is applied
+fault_vco_pct        0             oscillator step at the fault, in percent
+fault_open           0             1 stops the pump at the fault (open loop)
+trim_hold            0             1 sets the trim hold bit with start
+vctrl0               0.9           start voltage of both filter nodes
+hold_cycles          256           held lock cycles that lock_us requires
+measure_edges        64            fb edges in the residual figures
+residual=FILE        residual.txt  residual file, ``none`` for no file
+trace_us             0             prints trims, band, state and vctrl every trace_us
====================  ============  ==========================================================

4.2 Figures
~~~~~~~~~~~

Every figure is printed as ``name = number``. lock_us is the time from
power-up at which status lock rose for the last time, provided that lock then
holds to the end of the run and for at least hold_cycles reference cycles
(256, which is 6.4 us, unless set). A run that does not hold lock in that way
prints lock_us = 1000, above any limit, and locked = 0, never the run's
length. Status is read on the falling ref edges. The other figures are given
in the next table.

============================  ===========================================================
figure                        meaning
============================  ===========================================================
locked                        1 when lock_us is a lock time
first_lock_us, lock_rises     first rise of lock and the number of rises
lock_held_cycles              cycles of the present lock at the end
lock_longest_cycles           longest lock held in the run
band_at_lock                  band in use at the first rise of lock
loss_us, alarm_us             first loss-of-lock flag and trim alarm (-1 for none)
timeout_us, range_error_us    first time-out error and range error (-1 for none)
status, state, band           status byte, sequencer state and band at the end
icp_code                      pump code in use at the end
trim_src, trim_snk            trims in use at the end
trim_src_mean, trim_snk_mean  mean trims over the last quarter of the run
vctrl_v, f_vco_mhz            control voltage and frequency at the end
residual_pp_ps, _rms_ps       residual less its mean over the last measure_edges fb edges
residual_locked               1 when lock was set on every one of those edges
correlation_source, _sink     dither correlation of each half (section 4.4)
samples_source, _sink         samples of each correlation
window_code_moves             DAC code changes inside the window, and those in lock
assertion_failures            broken timing rules (section 2.8)
register_NAME                 registers read back after the run
============================  ===========================================================

4.3 Residual
~~~~~~~~~~~~

The residual of fb edge k is (t_fb,k - t_ref,k) - D_k tVCO,k, where t_ref,k is
the rising reference edge nearest to the fb edge, tVCO,k is the interval since
the previous fb edge over its ratio, and D_k is the phase error that the
logic's accumulator predicts for that edge. The harness rebuilds D from the
counts: each fb edge adds the ratio of the interval it ends less N, which is
the accumulator's own sum, and the sum restarts at each change of sequencer
state. The rebuilt D therefore differs from the logic's by a constant within a
state, and the figures take the residual less its mean. Every fb edge is
written to residual.txt with its edge time, reference edge, ratio, D, tVCO,
residual, state and lock bit, and the file's first line gives the N used.

4.4 Dither correlation
~~~~~~~~~~~~~~~~~~~~~~

The harness measures the correlation that the trim relies on, from the logic's
outputs alone. On each falling ref edge in lock with the DAC on, the code and
the early bit belong to the fb edge just passed, and the dither shown two
falling edges earlier was applied to the edge before it. An edge with a code
of -1 to +1 is a sample. Its class comes from D_mash of the edge before,
rebuilt as (c + 16)/32 - p to within 1/64 cycle: at +1/2 - 1/32 or above the
sink half acted on that edge, at -1/2 + 1/32 or below the source half. The
product is +1 when the early bit equals that dither and -1 otherwise, and
correlation_source and correlation_sink are the mean products. A half whose
gain is low gives a positive mean. The classes are the architecture's, not
necessarily the logic's own.

4.5 CPU time
~~~~~~~~~~~~

The 30 us run above takes 0.09 CPU s (typical parameters, Verilator 5.046,
-O3). Runs with the trim cover milliseconds and take about 3.3 CPU s a
millisecond. The build takes about 40 CPU s.

5 Logic bench
-------------

``python3 benches/logic/run.py`` builds the harness with the logic under rtl/
into build/logic and runs every case with the typical parameters, two at a
time. Each case prints a line that says passed or failed with its reasons,
and a line of its figures. The bench ends with ``failures = N``, which counts
the failed cases (a listed miss included), and ``trim_alarm_cases = N``, which
counts the cases whose DAC half lies outside the trim range and whose alarm
was raised. Every case also requires assertion_failures = 0. The cases and
their results in the run of this section are given in the next table (model,
typical parameters, logic at the state of this section's commit, 211 CPU s
for the 36 cases and about 40 CPU s for the build).

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Case
     - Checks
     - Result
   * - lock_19+1/1024
     - lock from power-up in cancelled mode within 20 us
     - passed, 13.70 us
   * - lock_16+1023/1024
     - the same at 16 + 1023/1024
     - passed, 12.83 us
   * - lock_19.5
     - the same at 19.5
     - passed, 15.48 us (20.58 us before lock was judged on every cycle)
   * - lock_16, lock_20
     - the same at 640 and 800 MHz, no alarm in 150 us
     - passed, 12.90 and 12.90 us
   * - lock_fraction_19+1/1024
     - lock in fractional mode
     - passed, 12.08 us
   * - lock_integer_19
     - lock in integer mode
     - passed, 10.38 us
   * - band_fb_fast, band_fb_slow
     - fb 40% fast or slow at band 8, the band kept at lock is the nearest at
       vmid (within 2%), lock within 20 us
     - passed, bands 3 and 15
   * - timeout_after_three
     - oscillator held at 600 MHz, time-out error after at least three 8 us
       waits, no lock
     - passed, error at 46.9 us
   * - lock_held_2048
     - lock held 2048 cycles with one rise and no loss
     - passed
   * - loss_1pct_cancelled
     - oscillator 1% fast with the pump open at 30 us, loss of lock within 6.5
       us
     - passed, 31.40 us
   * - loss_1pct_integer
     - the same in integer mode at 19
     - passed, 33.88 us
   * - integer_1pct_off
     - oscillator held 1% fast at 19, no lock held over 260 cycles
     - passed, longest 133 cycles
   * - near_integer_*
     - lock at 19 in fractional mode, at 19 + 2^-24 (modes 1 and 2), and at
       20 - 2^-24 and 16 + 2^-24, trims held, no alarm in 150 us
     - passed
   * - trim_19+1/1024_from_0_63
     - trims from the rails with the source half 0.96 and the sink half 1.05,
       means of the last 2 ms of
       8 ms within 3 steps of ideal
     - passed, 39.7 and 25.3 (ideal 38.7 and 24.4)
   * - trim_19+1/1024_from_63_0
     - the same from the other rails
     - passed, 39.7 and 25.3
   * - trim_19.3719_from_0_63
     - the same at 19.3719
     - passed, 38.5 and 23.9
   * - trim_19.3719_from_63_0
     - the same from the other rails
     - passed, 38.5 and 23.9
   * - trim_19.5_from_0_0, _63_63
     - sum of the trims within 6 steps of the ideal sum
     - passed, 39.6 and 24.8, 39.3 and 25.2
   * - trim_hold_*
     - trims preset to 20 and 44 hold at 16 + 2^-24, 20 - 2^-24 and 20, no
       alarm in 200 us
     - passed
   * - correlation_source_0.8, _1.2
     - source half 0.8 or 1.2 with the trims held for 1.5 ms: the source
       correlation is positive at 0.8 and negative at 1.2 (DR-2)
     - passed, +0.069 and -0.076
   * - correlation_sink_0.8, _1.2
     - the same for the sink half
     - passed, +0.122 and -0.078
   * - trim_alarm_sink_strong
     - sink half 1.4, outside the trim, alarm within 10 ms
     - passed, alarm at 1.69 ms
   * - trim_alarm_source_weak
     - source half 0.7, outside the trim, alarm within 10 ms
     - passed, alarm at 1.28 ms
   * - refused_writes
     - n_int 21, 15, mode 3 and n_int 20 with a fraction refused in lock,
       setting kept, no restart
     - passed, range error at 25.03 us
   * - refused_fraction_at_20
     - a fraction written at 20 refused
     - passed

The bench printed failures = 0 and trim_alarm_cases = 2 with the present
trim rule (``signoff sim signoff/coufrac.toml logic``, 208 CPU s, model), in
which one accumulator steps the sum of the halves and one their difference
(doc/logic.rst, gain trim). With the earlier rule, which stepped each half
on its own samples, it printed failures = 4, and before the changes of the
rail alarm, the lock judgement and the band requests failures = 7 and
trim_alarm_cases = 0.

With the tuning curves of the model bench at tt and the pump code table of
commit 7846ff9 (bands 7 and 15 one code lower), the bench of commit a50153c
printed failures = 0, listed_misses = 2 and trim_alarm_cases = 2 (``python3
benches/logic/run.py --jobs 1`` in a copy of that commit with the new
parameter file and table, 2026-12-22, 187 CPU s for the 48 cases, model).
Every case gave the same verdict as with the earlier curves, and the
figures that moved most are given in the next table (earlier curves to
present ones, the table of commit 7846ff9 in both).

==================================  ========================  ========================
case                                figure                    earlier to present
==================================  ========================  ========================
lock_19+1/1024                      lock_us                   13.70 to 13.73
lock_19.5                           lock_us                   15.48 to 16.33
lock_16, lock_20                    lock_us                   12.90 to 13.70, 13.68
lock_20                             band at lock              11 to 12
band_fb_fast                        band at lock              3 to 2
trim_19+1/1024_from_0_63            trims (source, sink)      39.7, 25.5 to 40.2, 26.4
trim_19.3719_from_0_63              trims (source, sink)      38.8, 24.7 to 39.1, 24.4
trim_stacked_19+1/1024_offset_+10   source half off match     +3.73% to +3.58%
trim_stacked_19.3719_offset_+10     source, sink off match    +2.70%, -2.07% to
                                                              +3.07%, -1.94%
==================================  ========================  ========================

The two stacked cases stay listed misses (DR-23).

With the tuning curves of the model bench at tt and the pump code table
after the output buffer's change (Model bench, section 13: bands 5, 6 and 12
one code lower), the bench printed failures = 0, listed_misses = 2 and
trim_alarm_cases = 2 (``python3 benches/logic/run.py --jobs 1`` in a copy of
commit 792f2ab with the new parameter file and table, 2026-12-22, 207 CPU s
for the 47 cases, model). A run with ``--jobs 2`` in a copy of commit 6ff2e32,
whose mash2 forms its carries anew, with the same file and table printed the
same line for every case (186 CPU s). Every case gave the same verdict as
with the earlier curves and table, and the figures that moved most are given
in the next table (the run above to the present one).

==================================  ========================  ========================
case                                figure                    earlier to present
==================================  ========================  ========================
lock_19+1/1024                      lock_us                   13.73 to 12.88
lock_16+1023/1024                   lock_us                   12.88 to 13.68
lock_19.5                           lock_us                   16.33 to 15.50
lock_integer_19                     lock_us                   10.40 to 9.55
lock_20                             band at lock              12 to 11
trim_odd_18+1/7                     band at lock              10 to 9
trim_19+1/1024_from_0_63            trims (source, sink)      40.2, 26.4 to 40.0, 25.4
trim_19.3719_from_0_63              trims (source, sink)      39.1, 24.4 to 38.9, 24.7
trim_odd_19+1/15                    trims (source, sink)      36, 15 to 40, 18
trim_alarm_sink_strong              alarm_us                  1330 to 1380
trim_stacked_19+1/1024_offset_+10   source half off match     +3.58% to +3.38%
trim_stacked_19.3719_offset_+10     source, sink off match    +3.07%, -1.94% to
                                                              +2.79%, -2.15%
==================================  ========================  ========================

The two stacked cases stay listed misses (DR-23).

6 Findings
----------

The model showed three faults of the design, each mended in the logic.

The trim alarm was never raised for a DAC half outside the trim range. With
the sink half at 1.4 the sink trim reached 0 after about 2.2 ms but stepped
back to 1 for a step or more every 0.07 to 0.95 ms, and each such step
cleared the count of steps at the rail. The half is only 12% strong with its
trim at 0, so its early bit is nearly one-sided and its correlation is about
-0.08. The alarm now judges 256 decisions taken within 3 steps of a rail at
the fast rate, and raises when those towards the rail outnumber those away
by 16 (doc/logic.rst, gain trim).

Lock at 19.5 took 20.58 us. FRACTION took 7.2 us of it, of which the loop
settled in 1.4 us. At 19.5 only half of the edges carry a predicted error of
1/8 cycle or more, so a block of 64 such edges lasts 128 reference cycles,
and lock waited for a whole block that began after settling and then for
the next window end. Lock is now judged on every cycle, and before lock a
block restarts at its fifth disagreement. Each band step also lost three
cycles before its window. Lock at 19.5 now takes 15.48 us at typical.

The trims settle away from the charge match at 19 + 1/1024 and 19.3719. The
main cause at 19 + 1/1024 is the phase kick of the pump's charge resting on
C2 before the DAC's (architecture, quantization-error cancellation). It is
quadratic in the code, so on the sampled edges the dither moves it exactly
as it moves a gain error of the half that acts. The mean fb-minus-ref phase
of the sampled edges after a dither of 1 less that after a dither of 0 was
measured with the trims held at 32, both halves at nominal gain, no noise,
1 ms at 19 + 1/1024 (model, typical parameters). The same runs were made
with a copy of the pump and DAC model, not kept in the project, whose window
is centred on the pump pulse (c/64 tap cycles before fb) and so has no kick.
The results are given below.

=================================  ===================  ===================
run                                sink samples (ps)    source samples (ps)
=================================  ===================  ===================
window centred on fb               -3.6                 +4.0
window centred on the pump pulse   -0.95                +1.4
sink half x 1.1, on fb             +9.2                 not used
sink half x 1.1, on the pump       +12.1                not used
=================================  ===================  ===================

A gain error of 1% moves the sink figure by about 1.3 ps, so the kick stands
for about 2% of gain on each half (3.3 trim steps), with the sink half high
and the source half low, as in the bench. About 1 step of bias remains
without the kick. The logic's cycle model finds the same bias once it
carries the kick (doc/logic.rst, cycle model). Only the sum of the halves is
free of the kick in the present trim, so the sum converges and the halves
do not. At 19.3719 the halves also end far apart from opposite rails
(sink 11.0 and 35.7). A trace of the earlier rule's decisions found the
cause: at 19.3719 no sampled edge follows one near -1/2, so the source half
had no class of its own, and only the slow sink class told the halves apart
(doc/logic.rst, gain trim). The present rule steps the sum by the dither
correlation of edges near their own predicted error, where the kick cancels,
and the difference by the static phase offset, and every trim case passes.

7 Tests
-------

tests/test_model_blocks.py builds model/model_unit_tb.sv and checks a known
answer of each model with round parameters (tests/cases/model/unit_params.txt):
the oscillator's frequency on a point, between points and outside the curve,
the divider's period at 8, 19, 23 and 31 and pre's lead of 3 tap cycles, the
filter's step response against a fourth-order Runge-Kutta solution of its node
equations, the PFD's pulse widths for fb late and early, the early bit for
leads and lags of 20 ps and 1 ns, the DAC's window charge for both signs, and
a ratio moved inside its period and a broken thermometer code, each counted
once. A missing name, a garbled value, a garbled line, a repeated name, an
empty file and a missing file must each stop the run. tests/test_model_loop.py
builds the harness with the logic and checks that a run that never starts
reports no lock, that lock_us needs its held cycles, that the residual removes
D tVCO, that a reference step of +100 ps or -60 ps moves the residual by
minus the step, that the source correlation is positive for a source half of
0.7 and negative for one of 1.3, and that bad parameter or command files stop
the run. It also
tests the bench's parameter reader, its trim checks, and that a case whose
run stops or prints no figures fails. All 54 tests passed in the run of this
section.

8 Agreement with the transistor loop
------------------------------------

8.1 Comparison
~~~~~~~~~~~~~~

The row model_agreement compares the linear loop model of model/step.py (the
model bench datasheet, section 8) with the loop bench's step run on the
response to a reference phase step of 100 ps. The step run has every block as
transistors except the oscillator and the divider, which are stand-ins fitted
to the core at the corner, and the model takes Icp, Kvco, R, C1 and C2 from
``benches/model.py --loop-only`` at the same corner. The figure step_error_pct
is the largest difference of the two residuals over the 500 ns after the
step, in per cent of the step.

The measured response is the step run's residual at each fb edge less the
residual of its twin, the same deck with the reference left unstepped. The
two runs are identical up to the step, so their fb edges are paired by index,
and twin_response in model/step.py requires the pair to agree within 1 ps in
edge time and residual before the step, which shows that they are twins.
What the start and the modulator leave in the residual is the same in both
runs and drops out, while the step's own response remains.

The step run's reference edges are taken as the twin's plus the step
(stepped_reference in model/step.py), because the two reference sources
differ by the step alone and drive the same buffer and load. Read off the
saved waveform, the buffered edges moved by 94.9 to 102.2 ps for the 100 ps
step (ff), which is the linear interpolation between the simulator's time
points across a fast edge. The function requires the edges read off the
step run to agree with the twin's plus the step within 10 ps, so a step of
the wrong size, sign or cycle fails.

8.2 Why the residual's mean was not enough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first step runs took the response as the residual less its mean before
the step. That left two terms in it that the model does not carry.

* The start. The step run's logic holds the DAC code at zero in reset
  (60 ns), and the first code is latched on the first falling reference edge
  after it, so the first three fb edges are not served by the DAC. The
  reference was placed half a VCO cycle after fb, as lock with the DAC holds
  it, so each of those edges gave a down pulse of about 0.7 ns (about 40 fC)
  with nothing to cancel it. vctrl fell by about 14 mV, and the loop then
  pulled in from about 250 ps through the slow tail of its zero. At the step
  (500 ns, tt) the residual still drifted by about 5.6 ps a cycle against a
  first correction of 11.4 ps in the model, so the transistor loop's first
  corrections read about half the model's (45.2%).
* The modulator's pattern. The residual carries a few ps from edge to edge
  that follow D (the pump's charge resting on C2 before the DAC's), and a
  mean over a few edges before the step does not remove it from the edges
  after it.

The step run now places the reference edges on fb until the DAC acts, which
leaves a start error of about 70 ps at tt (the reference buffer's delay and
the static phase offset), and the twin removes what is left. Neither alone is
enough: the same step runs judged by the residual's mean over the 100 ns
before the step read 32.1% at tt and 32.9% at ff.

A development run with every block as a stand-in (``--form step
--behavioural all``, with the stand-ins' own Icp of 87.5 uA, the fitted
curve's 289.0 MHz/V and the ideal filter in the model) separates the
measurement from the circuit. The step at 400 ns with the residual's mean
gave 16.4%, and the same run with the reference on fb until the DAC acts gave
28.9%, because the development loop's phase detector reads the reference
after a second kit buffer, so it holds lock about 100 ps from the point that
the start aims at, and its pattern is about 10 ps. The twin took it to 2.7%
(step at 200 ns), so the model reproduces a loop whose blocks follow its own
equations.

8.3 Results
~~~~~~~~~~~

The runs below were made by hand with a working copy of the loop bench that
starts the step run with the reference on fb until the DAC acts, steps the
reference at 200 ns in runs of 750 ns and subtracts the twin (schematic, the
kit's corner libraries with the bench's supply and temperature, one ngspice
thread a run). The model's parameters come from --loop-only runs of the same
cells at the same corner (tt 52.36 uA, 282.3 MHz/V, 11.00 kOhm; ff 56.94 uA,
302.9 MHz/V, 10.87 kOhm; C1 44.02 pF and C2 3.00 pF at both). The table gives
the figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (schematic against the model)
     - tt
     - ss
     - ff
   * - step_error_pct, step run less its twin
     - 2.63
     - not run
     - 10.24
   * - the same with the step run's own reference edges
     - 3.55
     - not run
     - 9.45
   * - the same step run less its mean over the 100 ns before the step
     - 32.1
     - not run
     - 32.9
   * - step run and twin, CPU seconds
     - 917 and 925
     - not run
     - 1,117 and 1,037
   * - --loop-only, CPU seconds
     - 96
     - 76
     - 83
   * - earlier step run, less its mean (step at 500 ns, start not mended)
     - 45.2
     - not run
     - not run

At tt the step run and its twin differ by 0.000 ps before the step, and the
response lies within 2.6 ps of the model's at every edge of the 500 ns
(overshoot +20.9 ps against +17.8 ps). At ff the response lags the model by
up to 10.2 ps over the first 300 ns and then agrees within 3 ps.

The filter's charge and the oscillator's frequency were read from the same
pairs (step run less twin). The charge that the step adds in each cycle,
from vctrl and C1 between the middles of the cycles with the filter's
nominal capacitors, is 50.8 uA times the time error at tt and 50.1 uA at ff.
The stand-in oscillator's frequency moves by 289 MHz/V of the cycle's mean
vctrl at tt and 298 MHz/V at ff, against the model's 282.3 and 302.9 MHz/V
from the vco deck's curves. A deck of bias and pump_dac alone, with the DAC
idle, vctrl held at the lock voltage and up and down pulses of 0.55 and
0.75 ns with a 0.3 ns overlap, gives 52.6 and 53.2 uA (up, down) for the
charge per added pulse width at tt and 56.2 and 56.8 uA at ff, within 2% of
the static currents. The same deck with the DAC's window running on a tap
clock around each pulse, 16 sink units on at the loop's trims and an up pulse
ending on fb, gives 52.4 uA at tt and 56.1 uA at ff, so the window's overlap
with the pump's pulse does not change it either. At tt the products Icp Kvco
of loop and model differ by 0.7%. At ff the loop's charge per unit error is
about 12% below the pump's own, which accounts for the lag, and its cause is
not found. These decks were run by hand outside the benches (about 3 CPU
minutes each without the window and 17 with it).

ss was not run. By hand, the kit's ss library puts the model bench's band 15
at 758.3 MHz at the bottom of the control window, where its slope is
160 MHz/V, while the stand-in's curve, fitted under signoff's ss sections,
locks at 0.789 V with 237 MHz/V, so a comparison by hand at ss would set
two curves of different corners against each other. Under signoff both come
from the same sections.

9 Model bench run time
----------------------

9.1 Changes
~~~~~~~~~~~

The model bench (benches/model.py) runs its ngspice decks one after another,
and its CPU time is their sum. Three changes cut it with the figures of
section 9.2 kept.

The tuning-curve and impulse decks take the bias cell's i_vco and i_buf as
two current sinks. A deck of its own solves the bias cell at code 8 with the
vco and the buffer as its loads, in a sweep of an idle source over two points,
and the ring's decks read both currents from it in the same bench run. Those
outputs hold still, and as a cell the bias took about a third of each ring
deck's time. The ring noise deck keeps the cell, whose noise reaches the
ring.

The pfd deck takes a 40 ps step limit in place of 20 ps. The two noise
decks leave the operating point to .noise, which solves its own. Each ran
one more before every .noise only to print it.

The next things were tried at ss, one also at tt, and not taken.

* A step limit twice as long in the tuning curves cut that deck from 146 to
  101 CPU s, but moved the slope of a curve's segment by up to 9%, a
  bandwidth by 5.4% and lock_us by 6.4%. The curves follow the time grid.
* Pump currents from an operating point for each code and path. Each
  operating point of the pump deck needs gmin stepping and takes about
  5 CPU s, so the 32 cost 163 CPU s, twice the transient. A DC sweep of the
  code and switch lines, ramped between codes and with or without the kit
  buffers, fell back to gmin stepping at nearly every point. Section 9.3
  gives what the operating points showed.
* The DAC runs at 25 steps a tap cycle in place of 50 cut the deck from 181
  to 144 CPU s at ss with every figure inside its tolerance. At tt, with the
  divider probe at 12 steps as well, the window read 4.186 in place of
  4.005 tap cycles and jitter_ps rose by 1.9%, so both steps stay.
* Each DAC run's operating point needs true gmin stepping, about 24 CPU s
  at ss. A limit of 1000 iterations, a 1 TOhm shunt on every node, a gmin of
  1e-10 and source stepping did not shorten it. ``.option bypass=1`` gave a
  wrong operating point.

9.2 Runs
~~~~~~~~

Each bench was run with ``signoff sim signoff/coufrac.toml model --corner tt
--samples 0 -j 1`` (and ``ss``, ``ff``) on 2026-12-21 before and after the
changes, on the same cells (schematic), while the machine carried other
runs. The CPU time of each deck, from cpu_s.txt of the run, is given in
the next table as before to after. The decks that did not change (probe,
pump, dac) moved by up to 21% between runs, which is the spread that the
load on the machine gives.

==============  ================  ================  ================
Deck            tt                ss                ff
==============  ================  ================  ================
bias            new, 2 s          new, 2 s          new, 2 s
probe           12 to 14 s        12 to 10 s        11 to 13 s
curves          158 to 96 s       146 to 83 s       156 to 119 s
pump            90 to 78 s        80 to 79 s        77 to 61 s
pfd             26 to 18 s        20 to 18 s        23 to 13 s
filter          under 1 s         under 1 s         under 1 s
isf_period      12 to 8 s         9 to 7 s          12 to 8 s
isf             43 to 26 s        31 to 24 s        40 to 24 s
dac             200 to 189 s      181 to 188 s      166 to 194 s
pump_noise      16 to 7 s         12 to 6 s         19 to 14 s
ring_noise      3 to 2 s          3 to 1 s          4 to 3 s
total           561 to 439 s      495 to 420 s      508 to 453 s
==============  ================  ================  ================

The bench's CPU time fell by 22%, 15% and 11% at tt, ss and ff, short of
half. The DAC window runs (two transients of 45 ns, each from an operating
point of about 24 CPU s) and the pump deck now hold two thirds of it, and
section 9.1 lists what was tried on them.

The figures of the same runs are given in the next table, as before to
after (model, from the schematic decks). Each bandwidth and margin row is
that of one band that band search chooses.

=============================  ====================  ====================  ====================
Figure                         tt                    ss                    ff
=============================  ====================  ====================  ====================
bandwidth_mhz, largest change  -0.34%                -0.36%                +0.24%
phase_margin_deg, largest      +0.00%                -0.01%                -0.01%
lock_us                        13.700 to 13.700      12.900 to 12.900      12.875 to 12.875
jitter_ps                      6.4214 to 6.4185      6.3457 to 6.3415      7.5025 to 7.5011
spur_dbc                       -61.561 to -61.561    -62.219 to -62.219    -61.455 to -61.455
cancellation_db                22.849 to 22.849      23.137 to 23.137      22.355 to 22.355
=============================  ====================  ====================  ====================

The bandwidth moves come from the tuning curves, whose points moved by up
to 0.21 MHz at ss when the bias cell became two sinks (0.7% on one segment
slope of band 14, deck run by hand under signoff's ss sections).

9.3 Pump currents
~~~~~~~~~~~~~~~~~

The pump deck holds each code for 400 ns, up for the first half and down for
the second, and the code steps 40 ns before its slot. The currents from an
operating point for each code and path, run by hand at ss under signoff's
corner sections (schematic, 2026-12-21), differ from the deck's as the next
table shows.

====  ============  ============  ============  ============
Code  Up, deck      Up, op        Down, deck    Down, op
====  ============  ============  ============  ============
0     26.42 uA      26.37 uA      26.35 uA      26.37 uA
1     27.58 uA      29.00 uA      28.83 uA      29.00 uA
7     44.06 uA      44.81 uA      44.81 uA      44.81 uA
15    65.60 uA      65.90 uA      65.92 uA      65.90 uA
====  ============  ============  ============  ============

At the operating point up and down agree within 0.01% at every code, as the
up source mirrors a copy of the down current. The deck reads up 0.5% (code
15) to 5.2% (code 1) low and down up to 0.6% low, because the up source has
not settled 180 ns after a code step. Code 0 holds from the deck's own
operating point and agrees within 0.2%. The loop keeps a band's code for
many reference cycles, so the settled currents are the ones it locks with.
Measured again with the operating-point currents in place of the deck's,
the sign-off run's decks at ss give bandwidths 0.6% to 1.0% higher, with the
other figures within 0.1%. The deck is kept as it was, because no faster way
to the settled currents was found (section 9.1).

9.4 DAC residue deck
~~~~~~~~~~~~~~~~~~~~

The model bench now runs the pump_dac bench's own deck at its corner and
takes the DAC's residue from its case lines, each half's window charge
against the pump's at codes 8, 24 and 48 at vctrl 0.5 V, vmid and
vdd - 0.5 V at the trim of matched slope (Model bench, sections 2.1, 4 and
11). The budget assumes no trim accuracy. Before this change it took the
residue as a DAC gain 1% off on both halves.

The runs of Model bench section 11 (``signoff sim signoff/coufrac.toml model
--corner C --out DIR`` of commit d86e20d for before, and its decks measured
again with the residue of the pump_dac cell of that commit for after, 2026-12-21,
schematic blocks, model figures, jitter an estimate) give the figures in the
next table, as before to after.

=================  ================  ================  ================
figure             tt                ss                ff
=================  ================  ================  ================
jitter_ps          6.42 to 7.75      6.34 to 10.47     7.50 to 8.08
spur_dbc           -61.56 to -38.24  -62.22 to -34.08  -61.46 to -43.61
cancellation_db    22.85 to 22.85    23.14 to 22.55    22.36 to 22.27
CPU time (s)       153 to 277        132 to 241        166 to 337
=================  ================  ================  ================

The spur row misses its -35 dBc at ss with the measured residue, set by the
static charges of the two halves (Model bench, section 11). The residue
deck costs 108 to 170 CPU s a corner, about as much as the bench's other
decks together, because it is the pump_dac bench's whole deck: a trim solve
and three transients of six cases each, every one from its own operating
point.

With the pump_dac cell of commit 8c08133, which puts output and idle
cascodes on each half, and its bench as the residue deck, the whole bench of
commit a76a715 (``signoff sim signoff/coufrac.toml model --corner C --out
DIR``, 2026-12-21, schematic blocks, model figures, jitter an estimate)
gives the figures in the next table.

=================  ==========  ==========  ==========
figure             tt          ss          ff
=================  ==========  ==========  ==========
jitter_ps          8.45        10.73       8.45
spur_dbc           -34.72      -32.39      -37.71
cancellation_db    22.94       22.67       22.33
CPU time (s)       343         298         446
=================  ==========  ==========  ==========

The spur row is missed at tt and ss with that cell, set by the dependence of
the residue on the code, chiefly at code 8 (Model bench, section 11).
