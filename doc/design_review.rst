=============================
coufrac design review results
=============================

1 Scope
=======

The plan of coufrac was reviewed twice before circuit work, by reading and by
hand calculation only. The first review worked concrete cases through the
blocks, the loop, the cancellation and the start-up sequence. The second review
added three cases on the trim and the lock detector. Later reviews read the
first transistor loop, the revised plan, and the landed logic, model and
corners (sections 4 and 5). The plan carries every fix below. Each row names the test or run that covers the finding, or the open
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
       bandwidth row, met at every corner (doc/attempts.rst).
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
       convergence cases, which pass (row logic_bench).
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

5 Findings of the review of the logic, model and corners
========================================================

The landed cells, benches, logic, model and sign-off configuration were
reviewed by reading them, by a split of the pump_dac cell's window charge by
device (nominal tt and two mismatch samples), by the trim rule in the logic
bench's model and a reference-cycle model, by a cycle model of the divider
cell's flop equations, by single vco and buffer operating points, and by the
noise budget on the sign-off run's parameters at ss. The table lists each
finding, the fix taken into the design and the run that covers it. Where the
part is not built yet, the row says so and names the key under which it
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - A fraction with a small odd denominator keeps D - 1/2 on a grid that
       never reaches zero, so at 19.2, 19 + 1/3 and 18 + 1/7 the dither never
       starts and both trims keep their presets with no status (the sink
       half 9.1% off at 19.2). At 19 + 1/33 the sum never steps, and at
       19 + 1/9 and 19 + 1/15 the source half alarms after about 115 us in
       ordinary use.
     - blocker
     - A trims-valid status bit. In CANCEL with the trims not valid and no
       sum sample in 2^16 cycles, the sequencer trims at the word plus
       2^-10 and then moves to the requested word with the trims held. The
       carry alarm does not depend on the dither.
     - Logic bench cases at the six words with the halves at 0.96 and
       1.10 of nominal, and a case at 20: every one ends within 3 steps of
       its match with no alarm (model, doc/logic.rst).
   * - DR-23
     - The difference of the halves is stepped by the static phase offset,
       which also carries the early/late flop's offset and the pump's
       up/down mismatch over the PFD's reset overlap. The measured extremes
       together left the halves 4.9% apart at 19 + 1/1024 with no alarm.
     - serious
     - Built in part. The early/late flop's offset gets a mismatch row
       (early_late_offset, within 10 ps). The difference is still stepped
       by the static phase offset, because FRACTION gives about seven usable
       samples within the lock budget (rules tried in doc/logic.rst).
     - Logic bench cases with the stacked extremes at 19 + 1/1024 and
       19.3719: at -10 ps both halves hold within 0.7%, at +10 ps the source
       half ends 3.73% and 2.70% off, two listed misses (pending key
       ``dr23_static_offsets``). The early_late bench's offset under
       mismatch, 8 samples a corner (row early_late_offset).
   * - DR-24
     - The step test was an equality and a step cleared only its own
       counter, so a rate change could make the other counter wrap and
       delay its step by 116 samples.
     - minor
     - A step is taken when the count reaches or passes its bound, and both
       counters clear when the rate changes.
     - Unit test in tests/rtl/tb_lms_trim.sv: after a change of rate the
       next step comes after 9 samples, against 113 under the equality rule.
   * - DR-25
     - The divider has no reset, so the ten-cycle lock run's first count is
       29 and the judged corrections come from a re-acquisition.
     - serious
     - The lock deck sets the divider's state by .ic and drives the ratio
       lines at N_INT from the start, with a small known phase error.
     - Loop bench's lock run at tt, ss and ff (signoff sim, 2026-12-22,
       doc/loop.rst): its first count is 19 at every corner, vctrl stays
       within 13 mV of the fitted lock voltage, and the count and sign rows
       are judged on 11 counted intervals and 5 to 8 corrections in lock,
       with the reference 300 ps early at the PFD.
   * - DR-26
     - The vco bench lacks the core's 10 fF of route on rp and rn, so its
       ring runs 5 to 6% faster than the core's.
     - serious
     - The route moves into the vco cell's wire loads, and range, pump table
       and model are rerun.
     - vco bench at tt, ss, ff and both crossings with the route in the
       cell (signoff sim and hand copies of its decks, 2026-12-22,
       doc/cells/vco.rst), the pump code table regenerated from it, and the
       model bench rerun at every corner (doc/model_bench.rst): least
       bandwidth 1.502 MHz at ss against 1.5.
   * - DR-27
     - The settling run's stand-ins are numbers stored from runs made by
       hand, never refitted at the corner.
     - serious
     - The loop bench measures the preset band's tuning curve and the
       divider's delays at its corner in the same run and fits the
       stand-ins from them.
     - The loop bench's log at every corner prints the curve, the fb and
       pre delays and the tap edges that its three fit decks of the whole
       core measured through the sign-off netlist, and the lock voltage
       they give; benches/loop_presets.toml keeps only codes and the
       voltage that centres the decks.
   * - DR-28
     - The output buffer's tail is in triode at every corner, and its bench
       is fed from ideal 20 uA sinks.
     - serious
     - The bench is biased by the bias cell, and the buffer is resized so
       that its tail stays saturated at every corner and crossing.
     - buffer bench biased by a bias cell for each ring, 8 mismatch
       samples at tt, ss and ff (signoff sim, 2026-12-22,
       doc/cells/buffer.rst): duty 48.10 to 51.98%, each tail 80 to 340 mV
       above Vdsat at the crossings it enters conducting, with the new row
       buffer_tail_margin; 109 and 177 mV at the two crossings.
   * - DR-29
     - bias_icp_r computes the pump's current as four times the mirror's.
     - minor
     - The pump's current into a held vctrl at code 6 is measured.
     - bias bench at tt, ss, ff and both crossings (doc/cells/bias.rst):
       the pump's up current into vctrl held at vmid reads 3.997 to 4.004
       times i_pd, and Icp x R 0.540 to 0.551 V.
   * - DR-30
     - The source half's output node sits about 100 mV above vctrl behind
       a 10 to 14 kOhm transmission gate and moves about 7.6 fC into vctrl
       at each window, growing with the code and following vctrl.
     - blocker
     - Each half's output node sits on a cascode in weak inversion, kept
       alive by 12 units whose current a cascoded mirror of 12 more takes
       back off the cascode's drain, and only that drain is steered between
       vctrl and dummy. Idle units reach dummy through an equal cascode. The
       trim of each half is solved on the slope between codes 8 and 40.
     - pump_dac bench, which prints each output node against vctrl at every
       window edge (under 1 mV of movement between the edges, nominal) and
       runs codes 8, 24 and 48 of both halves at three control voltages.
       The node's share of a window is under 0.7 fC and the trims land
       inside their range at every corner and crossing. charge_match is
       still missed (12.4%, 16.8% and 9.4% at tt, ss and ff under
       mismatch, fourth attempt, doc/attempts.rst), and dummy moves about
       5 mV during a case against the 1 mV asked (pending keys
       ``coufrac:spec:charge_match`` and ``dr30_dummy_excursion``).
   * - DR-31
     - CI took 37.7 minutes with the drawn cell's two extracted bench runs
       still to come.
     - minor
     - The step run and its twin can give way to the model's comparison
       with the settling run, and the pump_dac bench's cost is cut where its
       figures allow.
     - The pump_dac bench takes 141 to 222 CPU s a sample against about
       300 s before, with 18 cases in place of 12. The step run and its twin
       are gone: model_agreement compares the model with the settling run
       from its own phase and frequency start, and a model with Icp or R
       doubled or halved, or Kvco doubled, reads 44 to 109% against the
       true model's trajectory (tests/test_model_step.py). The loop bench
       takes 1,475 to 2,305 CPU s a corner against 2,257 to 3,052 before
       (doc/loop.rst). The flow bench adds about 2,100 CPU s, and CI's time
       stands open (pending key ``ci_time``).
   * - DR-32
     - The noise budget took the DAC residue as a 1% trim accuracy, while
       the pump_dac bench measured window charges 9% off nominal and 27%
       under mismatch.
     - blocker
     - The model bench measures each half's window charge against the
       pump's over the code range at the slope-matched trim, and jitter,
       spur and cancellation follow from that residue.
     - Model bench at every corner: it runs the pump_dac bench's deck
       without mismatch and prints each half's gain error, static charge and
       code residue with jitter, spur and cancellation. Jitter meets its row
       (10.73 ps at ss), the spur row is missed at tt and ss (pending row
       ``coufrac:spec:fractional_spur``), and model/ assumes no trim
       accuracy.
