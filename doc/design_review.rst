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
