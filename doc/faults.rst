=======================
coufrac planted faults
=======================

1 Design
========

A planted fault is a slip that a designer could make, kept as a patch under
tests/faults/ and named by a [[fault]] entry in signoff/coufrac.toml. signoff
applies the patch to a copy of the project and reruns the one row that the
entry names, at every corner of that row. The fault is caught when the row
passes without the patch and fails with it. A run that stops with an error is
not a catch. The product carries no switch for any fault, and each patch
begins with lines that call it a deliberate test bug.

The faults planted so far are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 13 38 25

   * - Fault
     - Part
     - Slip
     - Row that catches it
   * - divider_fb_from_pre
     - divider
     - The third flop of the fb delay chain reads pre instead of pre_late.
     - divider_pre (divider bench)
   * - filter_zero_resistor_half
     - loop_filter
     - The zero resistor is drawn 11.12 um long instead of 22.24 um.
     - none yet: not named in signoff/coufrac.toml (section 3)
   * - icp_table_no_reset
     - logic (regs)
     - The pump code table is left out of the register reset.
     - logic_reset (reset test)
   * - pump_dac_source_diode_short
     - pump_dac
     - The source half's unit diode keeps four of its eight fingers.
     - jitter (model bench at ss)

The specification asks for a fourth fault in the layout. The pump_dac cell is
not drawn yet, so that fault is not planted and stands in signoff/pending
under fault_layout.

2 Divider fault
===============

The fb delay chain is three tap flops of one kind (pre to pre_late_b,
pre_late_b to pre_late, pre_late to fb_state). In tests/faults/
divider_fb_from_pre.patch the third flop reads pre, as if it had been copied
from the first flop with its input left unchanged. fb then rises one tap
cycle after pre instead of three, so the DAC window, which is counted from
pre, is centred two tap cycles after fb's rising edge instead of on it. The
ratio count and the fb high time do not change, so only the pre
lead row sees the slip.

The figures in the next table come from the divider bench on the schematic
with the patch applied, run with ``signoff sim signoff/coufrac.toml divider
--corner X`` in a copy of the project at commit 8ef7fc7. Without the patch
the same bench in a clean copy of that commit gives 0 pre errors, 0 count
errors and an fb high time of 7.00 tap cycles at tt and ff and 7.01 at
ss.

======  ==========  ==============  ============  ===============
Corner  pre errors  pre lead        count errors  fb high
                    (tap cycles)                  (tap cycles)
======  ==========  ==============  ============  ===============
tt      43 of 43    1.00            0             7.01
ss      43 of 43    1.00            0             7.01
ff      43 of 43    0.999 to 1.001  0             7.00
======  ==========  ==============  ============  ===============

One divider bench run took 391 CPU s at tt on a shared machine.

A first version of the slip copied the second flop instead (the third flop
reading pre_late_b). fb then rises two tap cycles after pre falls, six tap
cycles later than it should. The run ended before the last fb edge that the
bench expects, and the bench stopped with an error at tt. A late fb therefore
cannot be planted on the divider bench as it stands, and the fault was moved
to the early side.

3 Loop filter fault
===================

In tests/faults/filter_zero_resistor_half.patch the loop filter's zero
resistor is drawn 11.12 um long instead of 22.24 um, and its label still
reads 11 kOhm. The model bench reads the filter's admittance and fits R, C1
and C2, so the loop figures follow the drawn length. R falls to about half,
the loop zero moves up by the same factor and the crossover falls. The
bandwidth and the phase margin leave their rows in every band, and more of
the ring's noise reaches the output.

The figures in the next table come from the model bench (model, from
schematic blocks; jitter is an estimate from simulated sensitivities and
device noise). The patched runs and the run at ss without the patch were
made with ``signoff sim signoff/coufrac.toml model --corner X`` in copies of
the project at commit 8ef7fc7, under signoff's corner sections. The figures
at tt and ff without the patch are those of the earlier clean-clone sign-off
run recorded in the README and in signoff/pending, and were not rerun here.
The fitted R without the patch is the loop_filter datasheet's. CPU times were
taken on a machine shared with other simulations.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Corner
     - R fitted (kOhm)
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Jitter (ps rms)
     - Model CPU (s)
   * - ss, patched
     - 6.82
     - 1.03 to 1.10
     - 50.0 to 51.4
     - 17.9
     - 1171
   * - ss, without
     - 13.05
     - 1.65 to 1.80
     - 61.3 to 61.5
     - 13.6
     - 1513
   * - ss, patched, 068bfc8
     - 6.82
     - 1.03 to 1.10
     - 50.0 to 51.4
     - 20.9
     - 637
   * - ss, without, 068bfc8
     - 13.05
     - 1.66 to 1.80
     - 61.3 to 61.5
     - 15.6
     - 655
   * - ff, without, 068bfc8
     - 9.27
     - 1.17 to 2.21
     - 54.0 to 61.2
     - 10.2
     - 644
   * - ff, patched
     - 4.87
     - 0.93 to 1.49
     - 33.1 to 45.2
     - 12.4 (row at ss only)
     - 1779
   * - ff, without
     - 9.27
     - 1.16 to 2.21
     - 53.9 (band 12)
     -
     -
   * - tt, patched
     - 5.76
     - 1.12 to 1.27
     - 45.4 to 48.3
     - 9.2 (row at ss only)
     - 1587
   * - tt, without
     - 11.00
     - 1.67 to 1.98
     - 61.3 or more
     -
     -

The patched run at ff found bands 2 to 10 usable. Its band 10 locks at
800 MHz at 0.51 V, the bottom of the control window, where Kvco is
156 MHz/V. The earlier run without the patch used band 12 at ff, and the
reason for the difference in band sets was not looked into.

The two rows marked 068bfc8 were run at that later commit, whose model
bench runs one deck at a time and gives the ring a higher noise estimate.
There the jitter estimate at ss is 15.6 ps without the patch, over the
specification's 15 ps, and 20.9 ps with it.

With the patch every band at every corner run here lies outside both the
bandwidth and the phase margin rows. The band nearest a limit is ff band 6
at 1.489 MHz, but each row is judged on its worst band, which misses the
bandwidth row by 0.38 MHz (tt) to 0.57 MHz (ff) and the margin row by
5.0 degrees (ss) to 21.9 degrees (ff). A fault entry on either row therefore
catches the slip however the ring's noise changes. Without the patch neither row is met at
ff, in the earlier clean-clone run (band 12) and at 068bfc8 (band 10, which
locks at 800 MHz at 0.51 V, the bottom of its control window, with a Kvco of
157 MHz/V, giving 1.17 MHz and 54.0 degrees). The jitter row is cheaper, a
single model bench at ss, but it scales with the ring's noise, so the catch
is lost if the ring becomes about a third quieter. A fault can only be
counted as caught on a row that passes without it, so this fault is caught
by signoff once the bandwidth row (or the jitter row) is met at every
corner of that row.

The model bench's ring line was mended afterwards (doc/model_bench.rst):
the kicks are now timed on the ring's own period and a drifting period is
fitted out. At the same commit the bench then gives 6.37 ps at ss without
the patch and 7.60 ps with it, with bandwidth 1.04 to 1.11 MHz and phase
margin 50.3 to 51.8 degrees (``signoff sim signoff/coufrac.toml model
--corner ss`` in a copy with and without the patch). The jitter row
therefore no longer catches the slip, and bandwidth and phase margin still
miss at ff without it, so the fault is kept as a patch but not named in
signoff/coufrac.toml. The circuit fault that moves a row of the model is the
pump and DAC fault of section 5.

Since the model bench follows the sequencer's band search (doc/model_bench.rst),
the bandwidth and phase margin rows are met at every corner without the
patch (1.53 to 2.23 MHz and at least 61.0 degrees, by hand at tt, ss and ff,
model). An estimate by hand with the measured R halved, not a patched run,
gives 0.95 to 1.46 MHz and 42.6 to 47.2 degrees at every corner, so an entry
on either row would now catch the slip. It is still not named: the pump and
DAC fault already moves a model row, and an entry here would add three model
bench runs to each sign-off run.

With the divider bench of this round, which counts the first 21 fb periods,
the divider fault gives 22 pre errors of 22 at tt, with 0 count errors and an
fb high time of 7.01 tap cycles (``signoff sim`` in a copy with the patch).

4 Logic fault
=============

In tests/faults/icp_table_no_reset.patch the register block leaves the pump
code table out of its reset, so the pump code in use is unknown after reset.
The reset test in Icarus reports 4 unknown outputs with the patch and 0
without it, both run with ``signoff sim signoff/coufrac.toml reset`` in
copies of the project at commit 8ef7fc7 (about 2 CPU s each). With the
test's second case, fb still through reset, the patched copy prints 4 in
each case and unknown_outputs = 8 (``benches/reset/reset.py`` in a patched
copy of the present project, 2026-12-22).

5 Pump and DAC fault
====================

The source half of the cancellation DAC mirrors its units from a PMOS diode
of eight fingers, each the size of one source unit, so a unit carries an
eighth of the current that the base and trim branches feed the diode. In
tests/faults/pump_dac_source_diode_short.patch the diode keeps five fingers
(xpdiode5 to xpdiode7 are left out), as if the list had been cut short when
it was copied, and the label on the first finger still reads 8 source units.
Each source unit then carries about 1.6 times its current, and the source
half's gain lies beyond the reach of its trim, which spans about 20% on
either side of its middle code. The sink half's devices do not change.

The model bench runs the pump_dac bench's deck at its corner to take the
DAC's residue, and the budget's jitter follows from it. The specification's
jitter row (at most 15 ps rms at the slow corner) runs at ss alone, so the
fault reruns one model bench. With the cell of commit 135d6dd,
``signoff sim signoff/coufrac.toml model --corner ss`` in a copy of the
project with the patch applied gave 43.17 ps rms, the source half 31.5%
over the pump after its trim, a cancellation of 10.4 dB and a spur of
-31.7 dBc (by hand, 2026-12-22, model estimate from schematic blocks). The
clean-clone CI run of the same commit gave 10.73 ps without the patch. The
row therefore fails at 2.9 times its limit with the patch and passes
without it. A patch that left out two fingers gave 15.22 ps, too close to
the limit to serve.

The fault kept four of the eight fingers until this cell. The residue deck
checks at its first operating point that dummy sits within 20 mV of vctrl,
and with four fingers the doubled idle current of the source half put
dummy 21.9 mV above vctrl at ss (0.877 V against 0.855 V, with 0.06 nA into
vctrl, the operating point printed from the same deck), so the deck stopped
("run 1 starts away from its operating point"), the model bench exited with
an error and the jitter row gave no value. signoff counts a row without a
value as not caught, so the clean-clone CI run of commit 135d6dd failed its
fault check on that entry. The patch was therefore cut to three fingers,
which the same check passes, so that the fault moves the jitter figure
itself, as the specification asks of one circuit fault. On the earlier
cells the four-finger patch moved the jitter figure, as the next table
gives.

The figures in the next table come from the model bench (model, from
schematic blocks; jitter is an estimate from simulated sensitivities and
device noise), run with ``signoff sim signoff/coufrac.toml model --corner
ss`` in two copies of the project at commit ddf651a, one with the patch
applied and one without, at the same time on a machine shared with other
simulations. The CPU time is the sum over the bench's ngspice runs.
That bench took the residue from an assumed trim accuracy and the halves'
static currents, which the model no longer does.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Run at ss
     - Source unit (Icp/128)
     - Sink unit (Icp/128)
     - Source error after trim
     - Jitter (ps rms)
     - Mismatch share (ps rms)
     - Model CPU (s)
   * - with the patch
     - 1.910
     - 0.966
     - +60.7%
     - 48.3
     - 47.9
     - 634
   * - without the patch
     - 0.934
     - 1.005
     - -0.03%
     - 6.37
     - 0.09
     - 583

The jitter row therefore fails with the patch, at 3.2 times its limit, and
passes without it, at 0.42 times its limit. On the pump_dac cell of commit
f3ac513, whose pump references pass through 4 um pairs, the patch was taken
on the new cell with the same change, and the same two runs at ss (by hand,
model, one copy patched) gave 46.7 ps with the patch and 6.35 ps without,
with a cancellation of 10.6 dB against 23.1 dB and the lock time again
reported as never. The other sources of the
budget move by less than 0.2 ps, and bandwidth and phase margin do not
change, because the pump and the filter are not touched. With the patch the
same run also gives a spur of -46.3 dBc (-61.8 dBc without), which still
meets its row, a cancellation of 10.3 dB (23.1 dB without), and a lock time
that the real-number loop model reports as never (1000 us, 12.9 us without).
The model takes one unit ratio for both halves, the mean of the two, and its
loop did not declare lock within the 30 us run, and its trims ended at
their middle code. Only the jitter row is named for this fault. The
fractional spur and lock time rows run at every corner, so a fault entry on
them would cost three model benches, and the ff and tt corners were not run
with the patch.

The sink half's unit, measured as a ratio to the pump current, moved from
1.005/128 to 0.966/128 with the patch although its devices are unchanged.
The sink window's charge at the middle trim code fell from 66.6 fC to
63.8 fC in the same runs. The source units dump into the dummy node outside
their window, so a shift of the dummy node's voltage is a likely cause, but
that node was not saved and the cause is not confirmed.

