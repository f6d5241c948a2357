=============================
coufrac design review results
=============================

1 Scope
=======

The plan of coufrac was reviewed twice before circuit work, by reading and by
hand calculation only. The first review worked concrete cases through the
blocks, the loop, the cancellation and the start-up sequence. The second review
added three cases on the trim and the lock detector. The plan carries every fix
below. Each row names the test or run that covers the finding, or the open
item in signoff/pending that stands for it until the part exists.

2 Findings of the first review
==============================

The table lists each failing case with its severity, the fix taken into the
plan and the covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A typical range of 480 to 1100 MHz scaled by 0.7 at ss tops out at
       770 MHz, and scaled by 1.35 at ff bottoms out at 648 MHz. A binary bank
       leaves 2.7% overlap at the fast end.
     - blocker
     - Typical range 430 to 1260 MHz, 16 bands in equal frequency steps of
       about 7%, at least 15% tuning per band, corner factors measured.
     - vco bench at tt, ss and ff (rows range_low, range_high, band_overlap).
       The crossing runs are open (pending key ``crossings``).
   * - DR-2
     - The early bit correlates with the edge's own D, not with the DAC gain
       error, so the trim runs to a rail and raises the alarm in normal
       operation.
     - blocker
     - One-bit dither cancelled by the DAC, early bit correlated with the
       dither, gear-shifted steps.
     - Dither built in rtl/mash2.sv and cancelled in the loop bench. The trim
       settling run and the logic bench are open (pending keys ``model`` and
       ``logic``).
   * - DR-3
     - One trim for both halves doubles the pump's up/down mismatch into a
       39.06 kHz spur of about -30 dBc.
     - blocker
     - Separate 6-bit trims for the source and sink halves, pump up against
       down within 2%.
     - pump_dac bench, both code signs at vctrl 0.5 V, vmid and vdd - 0.5 V
       under mismatch (row charge_match). The spur row is open (pending key
       ``model``).
   * - DR-4
     - Band search clocked by ref alone counts an alias of fb, and an LMS
       clocked by fb reads the early bit too soon after it moves.
     - blocker
     - fb-clocked counter in a window synchronised from ref, every read of
       early, D and the code on the falling ref edge.
     - dac_code reads D on the falling ref edge (tests/rtl bench). The
       early_late bench checks known leads and lags. Band search is open
       (pending key ``logic``).
   * - DR-5
     - Band search at the integer part leaves 680 MHz out of reach of the
       band kept, and INTEGER never times out.
     - blocker
     - Search at the full N with the modulator running, a fifth step, lock at
       round(N), time-outs back to BAND.
     - Open until the sequencer exists (pending keys ``logic`` and ``model``).
   * - DR-6
     - Lock detection from the raw early bit stalls or accepts loss of lock in
       fractional modes.
     - blocker
     - Equal fb and ref counts in two 32-cycle windows, and agreement of the
       early bit with the sign of the predicted error.
     - Open until lock_detect exists (pending key ``logic``).
   * - DR-7
     - The DAC pulse lands 2.5 to 3 cycles after the pump's charge, which
       leaves a 29 ps phase step each edge.
     - serious
     - The divider gives pre two tap cycles before fb, which starts the
       four-cycle counter, so the pulse is centred on the fb edge.
     - divider bench (pre leads fb by exactly two tap cycles at every ratio
       from 14 to 23), pump_dac bench (pulse from pre).
   * - DR-8
     - A 3 us run meets a 3000 ns settling row by construction, and fb against
       ref still carries D times tVCO.
     - serious
     - Residual = (t_fb - t_ref) - D tVCO with D from the co-simulated logic,
       a 4 us run, the CPU time recorded.
     - loop bench (rows lock_typical, lock_typical_residual) and
       tests/test_residual.py.
   * - DR-9
     - With 9% of cycles qualifying, a 5% gain error takes about 140 us to
       trim.
     - minor
     - Dither regressor, gear shift, trims stored at the last lock.
     - Open until the model exists (pending key ``model``).

3 Findings of the second review
===============================

These cases were found by reading the plan. R2-1 was confirmed here with a
cycle model of the modulator and dither in Python (20,000 cycles at each
fraction: no source sample at 19.3719, no sink sample at 19.75, none at 19.5).
R2-2 and R2-3 follow directly from the plan's lock rules. The parts they concern are not
built yet, so each rule below is part of that part's description and each case
stands in signoff/pending until its test runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - R2-1
     - With the sample taken where the code is within one step of zero,
       D_mash of the previous cycle is D_mash plus the fraction, modulo one.
       At 19.3719 it is never below -1/2, so the source half gets no sample.
       At 19.75 the sink half gets none, and at 19.5 neither does. A half
       without samples keeps its preset and raises no alarm.
     - blocker
     - lms_trim chooses the sink or source accumulator by the sign of D_mash
       alone, correlates with the dither of cycles n-1 and n-2, and reports
       every half that gets no sample within its window as a trim alarm.
     - Pending key ``lms_no_samples``. Model trim settling at 19.3719, 19.5
       and 19.75 from both rails, and a logic bench case at 19.5.
   * - R2-2
     - At n_int = 20 with a zero fraction (800 MHz) or at 16 + 2^-24,
       FRACTION and CANCEL see no edge with a predicted error of 1/8 cycle or
       more, so they never lock, time out three times and stop with an
       error.
     - blocker
     - When 64 reference cycles bring fewer edges with a large predicted error
       than the agreement test needs, lock_detect decides lock and loss of
       lock from the fb and ref counts alone.
     - Pending key ``lock_near_integer``. Logic bench cases at 20 + 0 and
       16 + 2^-24 in fractional and cancelled modes.
   * - R2-3
     - In integer mode an oscillator stuck 1% low gives window differences of
       0 and 1, so lock holds with the output 10,000 ppm off.
     - serious
     - lock_detect keeps a running fb minus ref count that is not cleared
       each window, and declares loss of lock when it has moved by two since
       lock.
     - Pending key ``lock_slow_drift``. Logic bench case with the oscillator
       held 1% low in integer mode.

4 Findings of the review of the first loop and of the revised plan
==================================================================

The first transistor loop was reviewed by reading its netlists, benches and
records and by short simulations of single cells, and the revised plan by
reading and with a reference-cycle model. The table lists each finding, the
fix taken into the design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - After a code step from 0 to +46 on the falling ref edge, 12.5 ns
       before the window, the shared gate node of the sink units fell by
       212 mV and the window delivered under 1% of the static charge. This
       was the kick after every code above +25 in the loop.
     - blocker
     - Every DAC unit conducts at all times and its code line steers it
       between the output and a dump held at the output's potential.
     - pump_dac bench, code steps from 0 and from the opposite full scale at
       the loop's timing inside charge_match (still missed); the loop's lock
       rows (still missed, for the start described in doc/loop.rst).
   * - DR-11
     - At vctrl 0.5 V the dummy follower's NMOS pair was off and dummy sat
       16 to 20 mV above vctrl, and three cascodes left saturation at the
       window's ends.
     - serious
     - A dummy buffer that sources and sinks at least 1.5 Icp, cascode biases
       that hold every cascode saturated over the window.
     - charge_match at vctrl 0.5 V and vdd - 0.5 V at every corner.
   * - DR-12
     - The pump's down current was 2.6% to 5.7% below its up current.
     - serious
     - Cascodes at equal density and length, at least 0.25 V across every
       mirror.
     - pump_dac bench figure up_down_pct at every corner (printed for each
       vctrl point).
   * - DR-13
     - The DAC window's width followed pre's delay, 3.66 to 4.66 tap cycles.
     - serious
     - The window is counted by tap-clocked flops alone.
     - pump_dac bench figure window_width_cycles, with the divider cell's own
       pre (row dac_window_width).
   * - DR-14
     - The beta multiplier moved the pump current by -34% to +52% over the
       range, which alone leaves the bandwidth row.
     - blocker
     - Master current from a flat voltage across a res_high_po resistor, so
       Icp times R holds.
     - bias bench rows bias_icp_r, bias_startup and bias_powerup at the
       corners, crossings run by hand (doc/cells/bias.rst); the model's
       bandwidth row is still missed at ss and ff at the edge bands.
   * - DR-15
     - The pump's and the DAC's charges reach C2 at different times, a phase
       kick quadratic in D that neither cancellation nor the trim removes.
     - serious
     - C2 as large as the margin allows, and the term carried in the model
       and the noise budget.
     - The model's jitter and spur rows, with the term on its own line.
   * - DR-16
     - The settling run took 3,145 to 4,061 CPU seconds a corner.
     - serious
     - The counter's clock is gated outside the window, the bench saves only
       what it reads, and a shorter run reports an unsettled end above the
       limit.
     - The settling run's CPU time at every corner (doc/loop.rst): not met,
       2,230 to 2,768 CPU s for the 1900 ns run that the preset start needs,
       because the repaired cells cost more a step (pending key
       ``ci_time``).
   * - DR-17
     - An LMS accumulator chosen by the sign of D_mash mixes both halves'
       errors, so the trims end far from their targets.
     - blocker
     - An accumulator takes only samples in which the dither cannot change
       the acting half, and where it does only the sum is stepped.
     - The trim cycle model (doc/logic.rst) and the logic bench's
       convergence cases, four of which still miss (row logic_bench).
   * - DR-18
     - Near an integer N no edge qualifies, and both halves would alarm in
       ordinary use.
     - serious
     - The trims hold, the dither is off, and the alarm counts only a half
       that carries code in more than 10% of cycles.
     - Logic bench cases at 16 and 20 in cancelled mode.
   * - DR-19
     - A window counted from the first tap edge after pre centres 0.56 VCO
       cycle after fb at ss.
     - serious
     - pre leads fb by three tap cycles, the window's edges are retimed, and
       the counter's clock is enabled through a latch on tap's low phase.
     - divider bench row divider_pre; pump_dac bench figure
       window_centre_cycles (row dac_window_centre).
   * - DR-20
     - The jitter budget's lines did not add to its total.
     - minor
     - VCO line 6 ps, timing line 5.6 ps, total 10.1 ps.
     - The model's jitter row, by source.
   * - DR-21
     - The pump current was twice what a 2 MHz bandwidth needs, and a band
       table cannot follow Kvco over corners.
     - blocker
     - Icp about 50 uA in steps of at most 7%, master and ring currents from
       one source.
     - The model's bandwidth and phase margin rows at every band and corner.

The logic added two rules that the plan does not hold and that have not been
reviewed: lms_trim steps the sum of the two halves by the dither
correlation of edges near their own predicted error and their difference by
the static phase offset read against each edge's predicted side, and it
judges the rail alarm over the decisions taken within three steps of a rail
(doc/logic.rst). They stand in signoff/pending
under the key ``logic`` until they are reviewed.
