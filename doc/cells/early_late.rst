early_late
==========

1 Design
--------

The early_late cell tells which of the rising ref and fb edges came first, and
early is high when fb rose first. It is an arbiter rather than a data flop, so
the two inputs take mirror-image paths and the decision point sits at zero skew
without a setup time to cancel.

Each pin drives an inverter into its request gate, and a small inverter that
clocks the output latch on ref and is a dummy on fb. The ref request follows
ref. The fb request also holds while ref is high, so an fb pulse that ends
before ref falls cannot hand the arbiter to ref. The ref request gate is the
same gate with its hold input tied off. The ref_b and fb_b nets each drive the
top input of the other request gate, so both carry the same load. The dummy
input of the ref request sits on the supply side of the tied-off transistor,
because a dummy on the output side shares charge with the request and moved
the threshold by 5 to 10 ps at the slow corner.

The arbiter is a pair of cross-coupled nands followed by a metastability
filter, whose pull-up transistors are fed from the opposite nand. A grant
appears only once the nand outputs are more than one threshold apart, so a
near tie makes the decision late but never gives a runt pulse. The grants set
and clear a nor latch. An output latch is transparent while ref is high, so
early moves only after a rising ref edge and holds across the falling ref edge,
where the logic reads it.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

======  =========  ======================================================
Port    Direction  Function
======  =========  ======================================================
ref     input      reference clock from the kit buffer, rising edge used
fb      input      divider output, rising edge used
early   output     high when fb rose first, valid from the rising ref edge
                   plus the delay below until the next rising ref edge
vdd     supply     1.71 to 1.89 V
vss     supply     ground
======  =========  ======================================================

3 Measured figures
------------------

The testbench drives ref through a kit buffer (sky130_fd_sc_hd__buf_2) from a
40 MHz source with 100 ps edges, and fb through a kit inverter
(sky130_fd_sc_hd__inv_2). Early drives one kit buffer input. A first run
measures the delay difference of the two drivers and a second run removes it,
so the skew is applied at the cell pins. After a settling cycle the cases
alternate every reference cycle (fb leading by 20 ps, lagging by 20 ps, then
leading and lagging by 1 ns, three cycles each), so early must change on every
cycle. Early is sampled at the falling ref edge and again just before the next
rising edge. The figures below come from the schematic with estimated wire
loads, each from ``signoff sim signoff/coufrac.toml early_late --corner tt``
(and ``ss``, ``ff``).

The results at each corner are given in the next table. The delay
(clk_to_early_ps) is taken from the rising ref edge to the crossing of early at
half the supply, the worst of the three cycles of each case.

===================================  =========  =========  =========
Figure                               tt         ss         ff
===================================  =========  =========  =========
Wrong decisions (wrong_decisions)    0          0          0
Delay, fb leading by 20 ps           675 ps     903 ps     517 ps
Delay, fb lagging by 20 ps           612 ps     814 ps     471 ps
Delay, fb leading by 1 ns            357 ps     493 ps     272 ps
Delay, fb lagging by 1 ns            549 ps     719 ps     429 ps
Offset (offset_ps)                   +0.15 ps   -0.17 ps   +0.46 ps
CPU time before the offset search    89 s       94 s       96 s
CPU time with the offset search      52 s       45 s       45 s
===================================  =========  =========  =========

After the decision cycles the testbench searches the decision threshold in
seven more transients of 45 ns. In each, cycle 0 leaves early low (fb 1 ns
late) and the skew of cycle 1 is the middle of the bracket, which starts at
20 ps each way and halves with every trial, and early is read at the falling
ref edge. The offset (offset_ps) is the middle of the last early and late
skews as measured at the pins, expressed as the lead of fb at which early
flips, so a positive offset needs fb that far ahead to read early, as the
model's early_offset_ps. The last bracket is 0.31 ps wide. A trial whose
measure fails, or a search that never sees one of the two decisions (an
offset beyond 20 ps), prints no offset, so its row fails. The offsets and the
CPU times with the search come from runs of 2026-12-21 (the tt run alone, the
ss and ff runs of nine runs each on one core, the nominal and eight samples,
405 and 407 CPU s in all). The delays of those runs equal the figures above.

The decision threshold was found by a sweep of skews of 10, 5, 2, 1 and 0.5 ps
each way, on a copy of the testbench with those skews and with the kit loaded
directly, run by hand outside signoff. At every corner early was right for
every skew down to 0.5 ps each way, so the threshold lies within 0.5 ps of zero
skew.

The same copy, with skews of 20, 10, 5 and 2 ps each way, was run by hand on
four mismatch samples of the kit (seeds 1 to 4) at the typical and slow
corners. Every sample decided the 20 ps cases correctly. The next table gives
the threshold of each sample as a range of fb lag.

======  ======================  ======================
Sample  Threshold at tt         Threshold at ss
======  ======================  ======================
1       +2 to +5 ps             +2 to +5 ps
2       -5 to -2 ps             -10 to -5 ps
3       +2 to +5 ps             +5 to +10 ps
4       -5 to -2 ps             -5 to -2 ps
======  ======================  ======================

The crossings of the supply and temperature ranges were run once each with
``signoff sim signoff/coufrac.toml early_late --corner ss --at temp=-40`` (slow
and cold at 1.71 V) and ``--corner ff --at temp=125 --at vdd=1.71`` (fast and
hot at low supply). Their figures are given in the next table.

===================================  ============  ============
Figure                               ss, -40 C     ff, 125 C
===================================  ============  ============
Wrong decisions (wrong_decisions)    0             0
Delay, fb leading by 20 ps           902 ps        647 ps
Delay, fb lagging by 20 ps           808 ps        584 ps
Delay, fb leading by 1 ns            474 ps        333 ps
Delay, fb lagging by 1 ns            717 ps        523 ps
CPU time of the run                  97 s          78 s
===================================  ============  ============

3.1 Offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The row early_late_offset holds the offset within plus and minus 10 ps in
eight mismatch samples. The logic bench stacks an early/late offset of
plus and minus 10 ps, the extreme taken for DR-23, with the pump's measured
up/down mismatch and reset, so the trim has been run up to that offset and
the cell is held inside it (Control logic datasheet, section 7.5). The
offsets of the eight samples at each corner are given in the next table
(schematic, ``signoff sim signoff/coufrac.toml early_late --corner tt`` and
``ss``, ``ff``, 2026-12-21).

======  =========  =========  =========
Sample  tt         ss         ff
======  =========  =========  =========
1       -2.35 ps   -3.91 ps   -1.73 ps
2       +3.91 ps   +5.46 ps   +2.96 ps
3       -3.29 ps   -5.17 ps   -2.32 ps
4       +2.96 ps   +3.90 ps   +2.35 ps
5       +1.73 ps   +1.72 ps   +1.71 ps
6       +2.96 ps   +3.60 ps   +2.35 ps
7       +3.58 ps   +4.22 ps   +2.99 ps
8       +0.48 ps   +0.14 ps   +0.47 ps
======  =========  =========  =========

The largest offset is +5.46 ps (sample 2 at ss), so the cell meets the row
with about 4.5 ps to spare. The stacked case of the logic bench misses its
2% at +10 ps, and also at +5.5 ps (Control logic datasheet, section 7.5), so
the positive offsets that the cell shows under mismatch are not yet covered
by the trim.
The offsets of samples 1 to 4 at tt and ss lie inside the threshold ranges
of the hand runs in section 3, with the opposite sign, because those ranges
are given as fb lag.

4 Limitations
-------------

A near tie costs time rather than a wrong output. At 20 ps the delay is 0.68 ns
at the typical corner, against 0.36 to 0.55 ns at 1 ns, and it grows slowly as
the skew shrinks, to about 0.9 ns at 0.5 ps in the threshold sweep. That is
still far inside the half reference period before the logic reads early.

Mismatch was first run by hand on four samples at the typical and slow
corners, before a row sampled this bench. The threshold moved by up to 10 ps,
half of the 20 ps that must be resolved, so a larger sample could find a part
that fails. The row of section 3.1 now samples this bench through signoff. With the transistors of the input, request and arbiter paths
at half their present width, four samples with the same seeds gave thresholds
up to 15 ps from zero at the typical corner, which is why those paths are sized
up.

