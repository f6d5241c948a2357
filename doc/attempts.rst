Attempts on the missed rows
===========================

1 Purpose
---------

A row of the specification that stays missed after three recorded attempts
stays in signoff/pending with its best figure until the whole specification
is built. This document records each attempt on a row that was missed when
it was first measured: what was changed, the figure that followed and the
run that gave it. Figures are from the schematic with estimated wire loads
unless a line says model. The commits named are those that hold each change.

2 Rows met after attempts
-------------------------

2.1 Bandwidth and phase margin
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bandwidth row asks 1.5 to 2.5 MHz and the phase margin row at least 55
degrees, for every band at every corner (model). The attempts are listed in
the next table.

=======  ==========  ===========================================  ==============================================
Attempt  Commit      Change                                       Figure and run
=======  ==========  ===========================================  ==============================================
1        81d96a5     first model bench, every band figured        0.70 to 3.32 MHz, 49.1 degrees at ff band 12,
                                                                  model bench under signoff
2        6656856     only bands that reach 640 to 800 MHz at the  1.16 MHz and 53.9 degrees at ff in the band
                     corner, each at its lock frequency           that reaches 800 MHz only at the bottom of the
                                                                  window, clean-clone sign-off run
3        6d6bca8     each band figured at the frequencies where   met: 1.83 to 1.99 MHz at tt, 1.53 to 1.83 at
                     the sequencer's band search keeps it         ss, 2.12 to 2.23 at ff, at least 61.0 degrees,
                                                                  model bench by hand at each corner
=======  ==========  ===========================================  ==============================================

The third attempt found that band search never keeps the failing band at
ff: at vmid it runs at 912.5 MHz, and bands 7 and 8 lie nearer every
frequency up to 800 MHz (doc/model_bench.rst). The least bandwidth is now
band 11 at ss, 1.525 MHz, 1.7% inside the limit, and 1.515 MHz (1.0%)
with the pump_dac cell of commit f3ac513 (model bench at ss by hand).

2.2 Logic bench
^^^^^^^^^^^^^^^

The logic bench row asks for no failed case. The attempts are listed in the
next table (model, logic bench under signoff).

=======  ==========  ===========================================  ==============================================
Attempt  Commit      Change                                       Figure
=======  ==========  ===========================================  ==============================================
1        244b408     first bench around the block models          7 of 36 cases fail
2        3e8b8e5     rail alarm over decisions near a rail, lock  4 of 36 fail: trims 3 to 13 steps from the
                     judged every cycle, band requests            match from the rails at 19 + 1/1024 and
                                                                  19.3719
3        4c50227     one accumulator steps the sum of the         met: 0 of 36 fail, trims within 2.1 steps of
                     halves by the dither, one their difference   the match at seeds 1 to 5
                     by the static phase offset
=======  ==========  ===========================================  ==============================================

2.3 Pump up against down
^^^^^^^^^^^^^^^^^^^^^^^^

The pump_up_down row asks within 2% at vctrl 0.5 V, vmid and vdd - 0.5 V,
under mismatch at every corner. It was missed when first measured and is
met since the second attempt. The attempts are listed in the next table
(pump_dac bench under signoff, 8 mismatch samples a corner).

=======  ==========  ===========================================  ==============================================
Attempt  Commit      Change                                       Figure
=======  ==========  ===========================================  ==============================================
1        5ef06b4     output cascodes at the reference's length    2.07% at tt, 2.63% at ff, 1.70% at ss in the
                     and density                                  bench of d67ad12
2        f3ac513     up source mirrors a copy of the down         met: 0.98% at tt, 0.43% at ss, 1.74% at ff
                     current, so up against down rests on two
                     pairs of 4 um devices at equal density
=======  ==========  ===========================================  ==============================================

3 Rows still missed
-------------------

3.1 Pump against DAC charge
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The charge_match row asks at most 5% in every case of the pump_dac bench,
under mismatch at every corner. The attempts are listed in the next table
(pump_dac bench under signoff, 8 mismatch samples a corner unless a line
says otherwise).

=======  ==========  ===========================================  ==============================================
Attempt  Commit      Change                                       Figure
=======  ==========  ===========================================  ==============================================
1        94dcaa7     first cut                                    15.9% at ss, 15.2% at tt, 14.2% at ff
2        5ef06b4     always-on DAC units steered by code, dummy   8.2%, 6.5% and 4.5% nominal at ss, tt and ff;
                     buffer, cascode biases, tap-counted window   22.6% at tt, 17.3% at ss, 30.6% at ff in the
                                                                  bench of d67ad12
3        f3ac513     pump references through 4 um pairs, dummy    26.6% at tt, 22.3% at ss, 23.2% at ff;
                     buffer's tails and folding sources sized     8.9%, 8.4% and 4.7% nominal at tt, ss and ff
4        8c08133     output and idle cascodes on each half's      12.4% at tt, 16.8% at ss, 9.4% at ff;
                     nodes, keep-alive units matched by mirrors,  5.45%, 9.2% and 4.5% nominal at tt, ss and ff;
                     slope trim solve, 18 cases a run             codes 24 and 48 within 6.9% in every sample
=======  ==========  ===========================================  ==============================================

The third attempt began with a split of the worst sample's error at tt
(sample 5 of the earlier cell): with dummy held at vctrl by a controlled
source in a scratch copy, a diagnostic only, the worst cases at vdd - 0.5 V
fell from -17.6% and -22.6% to -5.6% and -12.9%, so dummy's offset was the
largest single part there. The resized dummy buffer took its offset from
2.3 to 6.0 mV sigma to 1.1 to 1.4 mV (DC of the buffer alone, 40 draws), and
the dummy offset in the bench fell to -5.3 to 1.8 mV. The worst case did not
follow, because the single-code trim solve sets most of what remains: in
sample 3 at tt the source half's static current is 1.6% from nominal, yet
the solve put its code at 7 against 49 nominal, about 21%. That points to a
charge of about 10 fC in the source window at code 24 that the static
currents do not explain, with the minimum steering switches and window gates
as suspects (not simulated alone). The row stays in signoff/pending with its
best figures in the present bench over the three attempts: 22.6% at tt and
17.3% at ss (second attempt) and 23.2% at ff (third attempt). The first
cut's figures came from an earlier bench with fewer cases and no code steps,
so they are not compared. The specification's later work,
dynamic element matching in the DAC, addresses the unit mismatch that the
two trims cannot remove.

Two runs after the third attempt bear on that charge, and neither is an
attempt, since the cell did not change. The bench's trim solve moves with
the simulator's time grid: a maximum step of 49 ps in place of 50 ps moved
the source trim by 3 codes and one case by 2.5 points at tt (nominal,
schematic, hand runs of 2026-12-21 recorded in the pump_dac cell's own
document, section 4). With the tap drawn from a sine through the same kit
inverter in place of a pulse with 50 ps edges, a scratch copy of the bench
found the source trim at 36 in place of 49 and a worst case of 6.9% in place
of 9.0% (tt, nominal, schematic, signoff sim of 2026-12-21), with the sink
trim unchanged at 26. The source window's charge thus moves with the tap's
drive by more than the time grid alone moves it, which fits the pulse
counter's window gates as the source of the unexplained charge. The bench
keeps the pulse. Which of the two drives gives edges nearer those of the
core's tap was not measured.

The fourth attempt answers DR-30: each half's output node sits on a cascode
in weak inversion and the window steers only the cascode's drain, idle
units go through a copy of that cascode, twelve units keep each output
cascode on and a mirror of twelve more of the same kind takes their current
off the drain, and the bench solves each trim on the slope between codes 8
and 40 and runs codes 8, 24 and 48 of both halves at each control voltage
(pump_dac datasheet, sections 1 and 3). The output nodes now move by less
than 1 mV through a window, against the 25 mV and 7.6 fC a window that
DR-30 found, and the trims land between 15 and 42 in every sample. The
next table gives the parts of the residual, in fC, before (DR-30's split
of the third attempt's source window at code 24 and vmid, tt nominal, by
its own method, with the output node's part taken as the rest) and after
(this attempt's split, pump_dac datasheet, section 4: scratch copies of
the sample's deck with every DAC code at 0, schematic, 21 December 2026).

==============================  ========  ===========  ===========  ========  ==========
Case (schematic)                residual  output node  pump in the  DAC gain  gates and
                                          and DAC      window                 keep-alive
                                          offset
==============================  ========  ===========  ===========  ========  ==========
before, tt nominal, source      -3.92     0.35         -1.67        -1.66     -0.94
window at code 24
before, tt sample 3, the same   not       8.6          not split    not       not split
window                          given                               split
after, tt nominal, -24 at vmid  -0.57     0.65         0.16         -1.65     0.26
after, tt nominal, -8 at vmid   -0.91     0.20         -0.82        -0.55     0.26
after, tt sample 1, -8 at vmid  -2.06     -0.55        -0.88        -0.50     -0.13
after, ss sample 8, -8 at vmid  -2.84     -0.20        -1.35        -0.97     -0.32
==============================  ========  ===========  ===========  ========  ==========

The output node's part, 8.6 fC in the third attempt's worst split sample, is
under 0.7 fC in every split case. What is left is the pump's own charge,
which does not scale with the phase error while the DAC does: against the
pump-alone charge at code 24 scaled by the code, the pump in the window is
2.4 to 3.2 fC short at code -48 and up to 1.5 fC off at code 8. The slope
solve cancels most of it at codes 24 and 48 (every sample within 6.9%), and
the code-8 cases keep 0.9 to 2.8 fC in the split cases, above 5% of their
16.8 fC in 22 to 29 of the 48 code-8 values at tt and ss. Dummy's excursion
during the pump's pulse is not the cause: a reservoir four times larger cut
it from 5.3 to 1.4 mV (tt nominal) and from 7.6 to 3.8 mV (ss sample 8) and
moved the worst cases by at most 1.1 points (scratch copies, schematic, not
kept). The pump's charge against the width of its pulses, at the three
control voltages, is the next thing to measure. The row stays in
signoff/pending with this attempt's figures, its best in the present bench:
12.4% at tt, 16.8% at ss and 9.4% at ff.
