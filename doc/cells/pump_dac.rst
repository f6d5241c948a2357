pump_dac
========

1 Design
--------

The pump_dac cell holds the charge pump, the quantization-error cancellation
DAC, its pulse counter and the mirror that feeds pump and DAC from the bias
output i_pd. The i_pd port is the gate of a cascoded PMOS diode, so the bias
sees a diode. Icp is four times the i_pd current and each DAC unit is Icp/128,
so the pump code from the register table scales pump and DAC together. The
cell is sized for Icp from 35 to 80 uA, about 50 uA at lock (i_pd of 12.5 uA).

The pump is current steering. The up and down sources are cascoded mirrors
that always conduct, and a switch pair sends each current either to vctrl or
to the dummy node. The up source mirrors a copy of the down current. A second
copy of the i_pd mirror feeds an NMOS diode of its own (nu), which drives the
down source xdn and an equal device xncopy, whose current feeds the PMOS
diode xupref of the up source xup. Up against down therefore rests on two
pairs alone, xncopy with xdn and xupref with xup, and the diodes before
them set Icp but not the match. Both pairs are 4 um long at the current
density of the 2 um devices that they replace, and neither loads i_pd or
nb. In operating points of the pump section alone under mismatch (40
draws a corner, schematic), the sigma of up against down fell from 1.25%
to 0.33% at tt, from 1.00% to 0.27% at ss and from 1.50% to 0.40% at ff,
with Icp at 50.0 uA at all three corners. The new branches draw 62.5 uA. Each output
cascode is four copies of its reference cascode, at the same length and
current density, so the mirror devices of reference and output see the
same drain voltage. The cascode biases are weak diodes that leave between
0.26 and 0.40 V across every mirror device at the three corners and keep
both output cascodes saturated at vctrl 0.5 V and vdd - 0.5 V (schematic
operating points). The gate drives are sized so that each switch turns on
faster than its partner turns off, so a pair makes before it breaks.

The dummy node is held at vctrl by a folded cascode amplifier in unity
gain. An NMOS and a PMOS input pair feed the two folding nodes, so either
pair alone covers one end of the control window. The cascodes run at the
densities of the pump's reference cascodes from the same bias lines, and
the bottom mirror is a wide-swing mirror, so the two sides of the amplifier
see nearly the same drain voltages. The tails and folding sources are
short devices, which run far from their ratio to the 2 um mirrors, so they
are sized from the operating point. At vmid and tt the NMOS tail carries
about 1.7 Icp, the PMOS tail 1.6 Icp and each folding source 2.6 Icp. The
earlier sizes, drawn as ratios, ran the folding sources at 5.8 Icp and the
NMOS tail at 0.6 Icp, so at vdd - 0.5 V, where the NMOS pair alone works,
the folding pair's mismatch over the pair's 0.3 mS set an offset of 6 mV
(sigma), and the buffer with the shared mirror drew about 930 uA at vmid. The folding sources are now 1 um
and the wide-swing mirror 2 um long for matching, and the NMOS pair is
twice as wide. In operating points of the buffer alone under mismatch (16
to 20 draws a corner, schematic), the offset's sigma is 1.1 to 1.4 mV at
each of the three control voltages and corners, against 2.3, 2.3 and
6.0 mV at tt before, and the buffer with the shared mirror draws about
430 uA at vmid and tt. The offset that remains is mostly the net static
current into dummy over the input transconductance: the two DAC halves dump
their idle units into dummy, so a difference of their trimmed currents
moves dummy, most at 0.5 V, where only the PMOS pair works. The cell's mean
power over the cases reads 955 to 1072 uW at tt (schematic, nominal,
section 3), against 1430 to 1900 uW with the earlier buffer. Two MOS
reservoir capacitors of about 3 pF each hold dummy through the pulses and
set the amplifier's dominant pole.

The DAC has 48 source units and 48 sink units of Icp/128. Every unit is a
long-channel mirror device that conducts at all times. Its thermometer line
steers it, through a minimum switch pair at its drain, either to the output
node of its half or to the dummy node, so the unit's current, the shared gate
node and the output node never see the code, and a code that changes just
before the window finds no node that has to settle. Near the ends of the
control window a code switch only conducts once the unit's drain has moved a
few hundred millivolts from the output, where the unit still has headroom,
so the switch then also acts as its cascode. The window steers each output
node into vctrl or back to dummy through transmission gates, which hold the
output node at vctrl or dummy over the whole control window. The gates are
2.4 times the minimum width: a half's output node carries up to 48 units
through them, and minimum gates left srcout 0.3 V from dummy and more than
10 ns from settling after a code step. Wider gates inject more channel
charge near vctrl 0.5 V. sign selects
the sink half (1) or the source half (0) for the window, dac_en enables it,
and outside the window every unit ends in dummy.

The units carry no cascode of their own. A shared cascode above the units
would rest without current, and so drift, while the code of its half is 0.
The 8 um channel length sets the unit's output resistance instead, which
moves its current by about 3% over the vctrl window (schematic operating
points at tt). Each half is biased by a diode of eight unit devices, whose
current comes from its own 6-bit trim mirror. The trim branches are binary
weighted on a base of 128/160. Every sink bit is built from one PMOS size
(1.25/2) in series stacks and in parallel, because the kit's width bins
differ by up to 2.3 times in current density, and bits of 5, 2.5 and
1.25 um made code 23 stronger than code 32. The source bits are NMOS of
2, 1 and 0.5 um and stacks of 0.5 um, which were found consistent with
each other. One code step is 1.13/160 of the current at code 32 in the sink
half and 0.8/160 in the source half (operating points at tt), so each
half covers about -20% to +20%. A trim branch that is off dumps its current
to a rail so that no node floats.

The DAC window is four tap cycles long and is counted by tap edges alone.
The divider's pre rises three tap cycles before fb. Five inverting TSPC flops
of the kind that makes fb take pre on the next five tap edges, and the window
runs from the first flop to the fifth, so its centre falls on the third tap
edge after pre, which is the edge that launches fb. pre's own delay, which
moves by hundreds of picoseconds over the corners, never moves the window.
The counter's clock is tap gated by an enable latched while tap is low, so it
never makes a runt pulse. The enable is pre and not the fifth flop, so the
clock runs from pre to the window's end and the counter draws nothing between
windows. While pre is low the five flops are held at rest by one device each,
so the dynamic flops keep no state across the idle time. hold stops pump and
DAC and ties vctrl to vmid through a transmission gate of about 400 Ohm.

The cell has 706 transistors, 384 of which are the DAC units, their steering
switches and the code line inverters.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

===========  =========  ==========================================================
Port         Direction  Function
===========  =========  ==========================================================
up, upb      input      pfd up pulse and its complement, up sources Icp into vctrl
dn, dnb      input      pfd down pulse and its complement, dn sinks Icp
pre          input      divider pulse three tap cycles before fb, starts the count
tap          input      oscillator tap clock for the window counter
dac_en       input      1 enables the DAC window
sign         input      1 selects the sink half (positive code), 0 the source half
th0..th47    input      thermometer code, th0 first, one unit each
ts0..ts5     input      source half trim, binary, 32 nominal
tk0..tk5     input      sink half trim, binary, 32 nominal
hold         input      1 stops pump and DAC and ties vctrl to vmid
vmid         analog     buffered vdd/2 from the bias
i_pd         analog     bias current sunk by the bias cell, Icp/4
vctrl        analog     oscillator control node and loop filter
vdd, vss     supply     1.8 V supply and ground
===========  =========  ==========================================================

3 Measured figures
------------------

The bench (benches/pump_dac.sp) holds vctrl with a voltage source and takes
each charge as the integral of its current. The bias output is a transistor
mirror at 12.5 uA, so Icp is 50 uA. tap runs at 760 MHz through a kit
inverter and drives the divider cell itself, whose ratio lines (14) come
through kit buffers, so pre and fb come with the divider's own delays. tap
starts high, so the operating point holds pre low and the counter at rest.
up and dn come through kit inverters as 250 ps pulses, the longer one
carrying the phase error of the code around the fb edge. dac_en and sign
come through kit buffers and each thermometer line through 1 kOhm.

The first run, at vmid, measures the pump alone at phase errors of -24 and
+24 codes and with equal pulses, all before the first pre, and then one
window of each half at code 24 with its pump pulses, at trim 32. The
residual and the DAC share of each window, with the half's own trim step
(section 1), fix the trim code of each half (trim_src, trim_snk). This
single solve stands in for the binary search of the earlier bench, which
took six runs a half. It assumes the trim step of the design at tt, so a
step that moves over the corners leaves part of the correction undone.
The divider's first fb edge depends on the state in which its dynamic
nodes rest at the operating point, and mismatch moves it by whole tap
cycles. The first run therefore pauses at the first pre, which leads its
fb edge by three tap cycles, and only then places the pump pulses of the
two windows and enables the DAC. A pre earlier than 12 ns would put the
first window among the pump-alone cases, so the windows then take the
next two fb edges.

Three runs follow at the trimmed codes, at vctrl 0.5 V, vmid and vdd - 0.5 V,
each from its own operating point. Each has four fb periods, the first on
the first fb edge at least 15.5 ns after the start, which leaves room for
a base pulse at 1 ns and the first code lead before it. The cases are
placed on the fb edges of the first run, and each run pauses at its own
first pre to check them. The operating point of a run at another control
voltage can leave the divider's dynamic nodes in another state, which
moves fb by a whole period or by some tap cycles. Such a run is placed
anew on its own fb edges and repeated from the same operating point,
which starts the divider in the same state, and the bench prints a note.
Only a divider whose fb does not then follow its own pre by three tap
cycles and repeat every 14 stops the run. Every run, the first included,
waits out a pre that is high at its operating point and pauses at the
next rising pre. The nodes of the cell that
follow vctrl (dummy, the two output nodes, the pump's common nodes and the
buffer's tails) get starting values for each control voltage. The code of
each takes over on the falling ref edge 12.5 ns before its window, from the
code before it: +8, -8, +48 and -48 at the two ends, and -48, +48, -8 and +8
at vmid. The runs therefore hold steps from 0 and from the opposite full
scale for both halves, and every case is a step. charge_error_pct is the
residual against the base charge of the run (equal pulses), as a share of
the pump charge for that phase error (the pump-alone charge at vmid scaled
by the code). up_down_pct compares up and dn held on for 3.5 ns each after
the last case, read over their last nanosecond. window_width_cycles and window_centre_cycles are the width
of the internal window and its centre against fb in tap cycles, for every
case. tap_to_pre_ps and tap_to_fb_ps are the divider's delays from the
launching tap edge, dummy_offset_mv is dummy less vctrl over the 0.7 ns
before the first code step, and pump_dac_uw is the cell's mean power over the cases. A
failed measure, a start away from the operating point or an fb edge more
than 30 ps from the time that the run's own pre sets stops the run without
figures.

The figures below, up to the cell of this round, are from the earlier
cell, with its dummy-buffer tails at 0.5 um and the pump mirrors of the
first repair. The mismatch runs are ``signoff sim signoff/coufrac.toml pump_dac
--corner CORNER --samples 8`` (schematic cells, the kit's corner models,
three runs at a time on the shared machine). The nominal runs are ngspice
runs of the decks that the same command writes with ``--samples 0``. The
earlier deck is this bench before each run checked its own fb edges and
before the starting values for each control voltage. CPU times are
ngspice's user time for one run (nominal) or for each sample, read from
the process. The next table compares the two decks at tt, earlier deck
first. The charge figures are the worst over the cases at each control
voltage, with the case in parentheses where it is one run.

=======================================  ======================  ======================
Figure (schematic, tt)                   nominal, one run        8 mismatch samples
=======================================  ======================  ======================
runs that gave figures                   1 / 1                   7 / 8
trim_snk, trim_src (found codes)         25, 49 /                21 to 36, 33 to 63 /
                                         25, 49                  21 to 36, 33 to 63
charge_error_pct, worst at 0.5 V         10.3 (-8) /             11.9 /
                                         10.3 (-8)               11.9
charge_error_pct, worst at vmid          4.9 (-8) /              20.3 /
                                         4.9 (-8)                20.3
charge_error_pct, worst at vdd - 0.5 V   2.8 (-48) /             22.6 /
                                         2.8 (-48)               22.6
charge_error_pct values above 5%         4 of 12 /               35 of 92 /
                                         4 of 12                 36 of 96
up_down_pct, range                       0.30 to 0.65 /          0.02 to 2.07 /
                                         0.30 to 0.65            0.02 to 2.07
window_width_cycles, range               4.015 to 4.019 /        4.003 to 4.030 /
                                         4.015 to 4.019          4.003 to 4.030
window_centre_cycles, range              -0.033 to -0.026 /      -0.036 to -0.016 /
                                         -0.033 to -0.026        -0.036 to -0.016
tap_to_pre_ps, tap_to_fb_ps              487, 493 /              476 to 497, 481 to 497 /
                                         487, 493                476 to 497, 481 to 497
dummy_offset_mv, range                   0.10 to 2.99 /          -9.4 to 4.6 /
                                         0.11 to 2.99            -9.4 to 4.6
pump_dac_uw, mean over the cases         1430 to 1901 /          1390 to 1907 /
                                         1430 to 1901            1390 to 1907
CPU time, a run or a sample              409 s /                 about 420 to 510 s /
                                         328 s                   325 to 395 s
=======================================  ======================  ======================

Both decks give the same figures wherever both ran, to the last printed
digit but for one case (9.41% against 9.30%, code +8 at vdd - 0.5 V in
sample 3, whose operating point the new starting values reached from
another start) and the dummy offset at vdd - 0.5 V of the nominal run
(0.10 against 0.11 mV). Sample 8 stopped with the earlier deck in its run
at vdd - 0.5 V, whose divider started one fb period late after gmin
stepping. With the new deck no run of either mismatch set had to be
placed anew. The earlier deck's CPU times under mismatch are the wall
times of its samples, run two at a time beside other work, each of which
kept close to a whole core.

The new deck at ss and ff, and at tt with another draw of samples
(``--seed 2``), gave the figures in the next table (schematic, 8 mismatch
samples each).

=======================================  ==================  ==================  ==================
Figure (schematic, 8 samples)            ss                  ff                  tt, seed 2
=======================================  ==================  ==================  ==================
runs that gave figures                   8                   8                   8
trim_snk, trim_src (found codes)         25 to 44,           17 to 26,           20 to 39,
                                         48 to 63            18 to 63            16 to 63
charge_error_pct, worst at 0.5 V         14.6                16.2                14.4
charge_error_pct, worst at vmid          15.6                12.1                8.5
charge_error_pct, worst at vdd - 0.5 V   17.3                30.6                28.3
charge_error_pct values above 5%         39 of 96            39 of 96            44 of 96
up_down_pct, range                       0.07 to 1.70        0.07 to 2.63        0.00 to 2.19
window_width_cycles, range               4.014 to 4.047      3.994 to 4.022      4.002 to 4.022
window_centre_cycles, range              -0.046 to -0.026    -0.032 to -0.011    -0.051 to -0.009
tap_to_pre_ps, tap_to_fb_ps              612 to 638,         372 to 397,         463 to 506,
                                         619 to 635          382 to 396          465 to 505
dummy_offset_mv, range                   -5.1 to 5.2         -14.9 to 4.9        -10.3 to 6.6
pump_dac_uw, mean over the cases         1364 to 1765        1476 to 2107        1399 to 1901
CPU time a sample                        283 to 413 s        420 to 494 s        306 to 333 s
=======================================  ==================  ==================  ==================

The nominal runs at ss and ff were not repeated with this cell in this
round. The first run and the vmid run of the new deck are the same
transients as before, and the nominal run at tt gave the same figures
with both decks.

The window is four tap cycles within 0.05 cycle and centred on fb within
0.06 cycle in every sample, and no run of the 32 samples stopped or had
to be placed anew. The charge_match row of the specification (at
most 5%) is missed by a wide margin under mismatch at every corner, worst
at ff (30.6%, code -8 at vdd - 0.5 V in sample 5, where dummy sat 14.9 mV
below vctrl). The pump_up_down row (at most 2%) is missed by sample 1 at
tt (2.05% and 2.07%), by three values in the second draw at tt (up to
2.19%) and by six values at ff (up to 2.63%). The source trim sits at
its rail, 63, in two samples at tt, two at ss, one at ff and one in the
second draw at tt, so the single solve asks for more correction than the
source half's range.

The placing anew was tried by hand at tt (nominal, schematic) with the
first run's fb edges moved five tap cycles in a copy of the deck, so that
all three case runs found their divider elsewhere. Each was placed on its
own fb edges, repeated and measured, for 391 CPU s against 328 s. Its
cases stood 0.1 to 1.4 ps later than in the plain run, and the code-8
figures show a few points of numerical noise from the time grid that the
pulses' breakpoints set: at 0.5 V the four cases read 9.0, 8.3, 1.4 and
6.9% against 7.9, 10.3, 1.5 and 7.1%, and the cases at vmid and at
vdd - 0.5 V moved by up to 1.3 points. A few tenths of a femtocoulomb are
a few points of the 12 fC that a code of 8 carries.

The cell of this round has the pump references and the resized dummy
buffer of section 1. Its figures are in the next table, each from
``signoff sim signoff/coufrac.toml pump_dac --corner CORNER --samples 8``
run on a copy of the project (schematic cells, the kit's corner models,
three runs at a time on a machine loaded by other work) and from ngspice
runs of the same decks with mismatch off (nominal). The sampled runs at
tt and the nominal runs used the bench with the earlier starting values of
the dummy buffer's nodes, the sampled runs at ss and ff the bench as kept
(section 4). The earlier cell's figures
from the tables above stand beside them. The two cells draw their mismatch
in another order, because the new devices come before the DAC in the
netlist, so the samples of the two cells are different draws.

=======================================  =================  =================  =================  =================
Figure (schematic)                       tt, earlier        tt, 8 samples      ss, 8 samples      ff, 8 samples
                                         cell, 8 samples    this cell          this cell          this cell
=======================================  =================  =================  =================  =================
runs that gave figures                   8                  8                  8                  8
trim_snk, trim_src (found codes)         21 to 36,          25 to 52,          29 to 48,          19 to 39,
                                         33 to 63           7 to 57            24 to 59           0 to 46
charge_error_pct, worst at 0.5 V         11.9               19.7               11.7               18.7
charge_error_pct, worst at vmid          20.3               8.5                8.6                15.5
charge_error_pct, worst at vdd - 0.5 V   22.6               26.6               22.3               23.2
charge_error_pct values above 5%         36 of 96           46 of 96           39 of 96           37 of 96
up_down_pct, range                       0.02 to 2.07       0.05 to 0.98       0.01 to 0.43       0.07 to 1.74
window_width_cycles, range               4.003 to 4.030     4.003 to 4.021     4.012 to 4.032     3.993 to 4.014
window_centre_cycles, range              -0.036 to -0.016   -0.038 to -0.011   -0.046 to -0.017   -0.034 to -0.007
dummy_offset_mv, range                   -9.4 to 4.6        -5.3 to 0.5        -3.7 to 1.8        -5.2 to 1.8
pump_dac_uw, mean over the cases         1390 to 1907       924 to 1078        874 to 980         997 to 1186
CPU time a sample                        325 to 395 s       549 s (one timed)  271 to 472 s       419 to 552 s
=======================================  =================  =================  =================  =================

The earlier cell gave, in 8 samples each, up_down_pct up to 1.70% at ss,
2.63% at ff and 2.19% at tt with ``--seed 2``, charge_error_pct up to
17.3% at ss, 30.6% at ff and 28.3% at tt with ``--seed 2``, and
dummy_offset_mv from -14.9 to 6.6 mV over those three sets (table above).
The nominal runs of this cell gave the figures in the next table.

=======================================  ==============  ==============  ==============
Figure (schematic, nominal)              tt              ss              ff
=======================================  ==============  ==============  ==============
trim_snk, trim_src (found codes)         26, 49          32, 55          22, 39
charge_error_pct, worst at 0.5 V         8.9 (-8)        8.4 (+8)        4.7 (-48)
charge_error_pct, worst at vmid          4.5 (-8)        6.4 (+8)        2.7 (-8)
charge_error_pct, worst at vdd - 0.5 V   3.2 (-48)       6.5 (-8)        2.3 (+48)
charge_error_pct values above 5%         3 of 12         6 of 12         0 of 12
up_down_pct, range                       0.03 to 0.70    0.07 to 0.14    0.06 to 1.09
dummy_offset_mv, range                   0.7 to 1.8      0.9 to 2.1      0.1 to 1.4
pump_dac_uw, mean over the cases         955 to 1072     898 to 975      1034 to 1180
CPU time of the run                      416 s           290 s           444 s
=======================================  ==============  ==============  ==============

The earlier cell's nominal run at tt gave trims of 25 and 49, charge
errors of up to 10.3% at 0.5 V, 4.9% at vmid and 2.8% at vdd - 0.5 V (4 of
12 above 5%), up_down_pct of 0.30 to 0.65 and 1430 to 1901 uW, in 328 CPU
s. The nominal runs at ss and ff of the earlier cell were not run.

The pump_up_down row (at most 2%) is met in the 8 samples of every corner,
worst 1.74% at ff (vmid), against 2.07% at tt, 1.70% at ss and 2.63% at ff
before. At ff the static holds read 0.75 to 1.74% at vmid in every sample
and 1.09% in the nominal run, where the operating point of the pump
section gives 0.03%, so most of the margin left at ff goes to the holds'
reading of a current still settling after the switches and dummy move;
that part was not split. CPU times of the sampled runs were read from the
process table every 5 s (at tt only sample 8, whose deck still had the
earlier starting values). The bench as kept ran the nominal deck at tt in
313 CPU s with the same figures as the earlier starting values gave (trims
26 and 49, every charge error within 0.05 point).

The charge_match row (at most 5%) is still missed at every corner, by as
much as before. The single trim solve lands far from the nominal codes
under mismatch in both cells (source codes from 0 to 63), and the cases of
the half whose code is far off carry most of the misses (section 4).


The cell of commit f3ac513 was run once at each crossing of the
specification's supply and temperature ranges, without mismatch, with
``signoff sim signoff/coufrac.toml pump_dac --corner ss --samples 0 --at
temp=-40`` (slow and cold at 1.71 V, resistors and MIM high) and ``--corner
ff --samples 0 --at temp=125 --at vdd=1.71`` (fast and hot at low supply,
resistors and MIM low), one ngspice thread each on a shared machine. Their
figures, from the schematic, are given in the next table.

=======================================  =================  =================
Figure (schematic, nominal)              ss, -40 C, 1.71 V  ff, 125 C, 1.71 V
=======================================  =================  =================
trim_snk, trim_src (found codes)         28, 63             23, 39
charge_error_pct, worst                  9.0                9.5
charge_error_pct values above 5%         5 of 12            5 of 12
up_down_pct, range                       0.07 to 0.90       0.03 to 0.20
window_width_cycles, range               4.013 to 4.015     4.024 to 4.026
window_centre_cycles, range              -0.054 to -0.053   -0.021 to -0.016
tap_to_pre_ps, tap_to_fb_ps              644, 659           460, 460
dummy_offset_mv, range                   0.11 to 1.11       0.75 to 1.96
pump_dac_uw, mean over the cases         854 to 979         1002 to 1033
Wall time of the run                     409 s              312 s
=======================================  =================  =================

Up against down and the window hold at both crossings. The charge error
misses its 5% as at the sign-off corners, and when slow and cold the source
trim sits at its rail of 63, so the source half's range does not reach what
the single-code solve asks for there.

4 Notes
-------

The source half's slow node after a code step was its output node srcout.
Its 48 units reached dummy through a minimum transmission gate of about
16 kOhm, so with code 48 srcout sat 0.3 V above dummy, and after a step
from code 0 the units first had to charge srcout and their own drains
there, with a time constant of about 7 ns (scratch transient at vmid, tt,
trims 24 and 49, schematic). A step from 0 to -48 12.5 ns before the window
then delivered 93.2 fC against 103.2 fC with the code held. With gates of
4/0.15 and 8/0.15 and the folded cascode, the same step delivered 104.02 fC
against 104.26 fC, and srcout settled within a nanosecond. The gates kept
(1/0.15 and 2/0.15, below) were not tried alone in this test; every case of
the bench is a step taken 12.5 ns before its window.

The sink half's gain error at vmid came from its trim mirror, not from
timing. Operating points at tt with code 48 steered into the window gave
19.70 uA at trim 32 and 20.14 uA at trim 23, because the narrow sink bits
carried 1.6 to 2.3 times their share (section 1). The solve, which assumed
a linear trim, then moved the wrong way.

Wider window gates settle faster but inject more channel charge at the
ends of the control window, where one device of each gate is strongly on
and its partner nearly off. At tt and vctrl 0.5 V the code +8 case read
13.3% with 4/0.15 and 8/0.15 gates, 8.5% with 2/0.15 and 4/0.15, and 6.5%
with the 1/0.15 and 2/0.15 gates kept (scratch decks and the sign-off run
above, schematic). A window of code 0 moves less than 0.25 fC at 0.5 V,
so the part that depends on the gate width comes with the units' current.
Half-size compensating devices on the vctrl side of each gate, driven by
the complementary gate lines, were tried at tt and 0.5 V and changed the
four cases by less than 0.4% (6.8%, 5.5%, 0.5% and 5.7%), so they were
left out. The cause of the code +8 error at 0.5 V is not found.

The source half runs 2.3% stronger at vctrl 0.5 V than at vmid (operating
points at tt, code 48, trim 32: 18.60 uA against 18.18 uA), because its
units have no cascode and their drains move with vctrl. This and the
dummy offset at 0.5 V (1.7 mV, where only the PMOS input pair works) give
the source half's 5% at 0.5 V. A cascode in every unit, which always
carries current now that the units never switch off, is the remedy that
remains.

The deck runs four transients from four operating points, about 300 ns of
simulated time with the divider at the tap rate throughout. ngspice's
rusage after each transient of the nominal deck at tt (schematic, the deck
before this round, 409 CPU s on the shared machine) shows where the time
goes. Reading the deck takes about 7 s. The first run took about 60 s for
its 41 ns, and each case run about 105 s for its 86 ns of transient, so
about 1.2 CPU s a nanosecond: 34 time points a nanosecond, 4.4 Newton
iterations a point and about 8 ms an iteration, four fifths of which go to
loading the devices of the 5378 equations. The operating points at 0.5 V
and vdd - 0.5 V each took about 2800 iterations of gmin stepping, some
25 s, because their starting values were those of vmid. With starting
values for each control voltage (section 3) each takes about 30
iterations at tt, 2 s, and the same nominal run takes 328 CPU s. A
mismatch sample takes 325 to 395 CPU s at tt, 283 to 413 s at ss and 420
to 494 s at ff, the slowest corner, three runs at a time (section 3). The loop's
12.5 ns code lead, the four fb periods of each control voltage and the 13
tap cycles from the operating point to the first fb edge fix the length of
every run. The starting values for the divider, the counter and the bias
and dummy-buffer nodes at vmid were taken from the operating point at tt,
and the bench still checks that vctrl draws no current and dummy sits
within 20 mV of vctrl at time zero. A run that the divider's state forces
to repeat costs its operating point and its first 15 ns again, about
20 CPU s, in that run alone. KLU cut the CPU time by 13% with the same
figures to the last digit.

The 2.5 CPU minutes a sample that CI needs are not reached. The twelve
cases and the two solve windows need an fb period each, 14 periods of
18.4 ns, about 260 ns of the 300 ns simulated, which at 1.2 CPU s a
nanosecond is more than 5 CPU minutes. The rest is the lead-in of each run
to its first code step and the static-current holds. The time steps follow
the tap edges and the switching of the divider and the cell, not the
tolerances. In hand runs of the first 15 ns at tt (schematic), a maximum
step of 1 ns in place of 50 ps removed 6% of the points and moved the
first pre by 23 ps, a relative tolerance of 3e-3 removed 12%, trtol 14
removed 10%, vntol 1e-5 and abstol 1e-10 changed the iterations by less
than 2% (abstol moved the first pre by 37 ps), and gear integration took
26% more points. An earlier maximum step of 100 ps moved tap_to_pre_ps by
47 ps, and a relative tolerance of 3e-3 moved the trims by up to 4 codes.
A sine through the tap inverter, which sets no breakpoints and took about
25% fewer steps in an earlier round, moved the trims at tt from 25 and 49
to 27 and 52 and the code-8 case at vmid from 4.9% to 8.5% (nominal, this
cell, a run stopped after the vmid run). Holds of 2.2 ns for the static
currents read up against down up to 0.8% higher at the ends of the window
than the 3.5 ns holds, so the holds were kept. Reaching 2.5 CPU minutes
therefore takes fewer fb periods a sample than the twelve cases and the
solve need at ratio 14, or cheaper time points than this cell and divider
give, and neither was found that keeps the figures within their noise.

The single trim solve is sensitive to the timing of its pump pulses and
to the time steps. At tt without mismatch it gave trims (sink, source) of
26 and 49 with the deck as kept, 28 and 46 with the window's pump pulses
11 ps earlier, 28 and 51 with them up to 50 ps late, 28 and 41 with a
sine tap, 27 and 45 with that tap and a 25 ps maximum step, and 26 and 46
with the earlier deck (hand runs with signoff's corner header, schematic).
A window's charge moves by up to 1 fC between these settings, while one trim code is about 0.25 fC (source) or 0.35 fC (sink)
of the 50 fC window at code 24, so the trims land a few codes apart and
the case figures move with them by several points. With the trims held, a
10 ps shift of tap moved the earlier deck's case figures by up to 1.5
points. A solve that takes two codes on each half, so that a charge that
does not scale with the code no longer reads as a gain error, would
settle this and needs one more window a half.

A run of half the CPU time with the same figures was looked for once more
with this cell (schematic, tt, no mismatch, 21 December 2026). The runs
were by hand, on the deck that ``signoff sim signoff/coufrac.toml pump_dac
--corner tt --samples 0`` writes, with signoff's ngspice start-up file,
one thread each and two at a time on a machine loaded by other work. That
command itself took 298 CPU s at tt and 254 s with ``--corner ss``, with
the figures of section 3. Without the start-up file the same deck found a
sink trim of 28 against 26, so hand runs need it. ngspice's rusage after
each transient gave 1404 time points and 46 s for the first run, and about
2950 points and 97 s for each case run, with 4.4 Newton iterations a point
and 78% of the time spent loading the devices, whose transistors are the
cell's 706, the divider's 186 and a few kit cells. The points follow the
tap, about 43 a tap cycle. About 8 come after each tap edge, where each
breakpoint of the tap source cuts the step to a tenth, and the rest sit at
or near the 50 ps step limit, where the
truncation error holds them even when the limit is raised. Each operating
point takes about 30 iterations, the deck saves only the vectors it reads,
and no run of the nominal decks at tt and ss was placed anew, so none of
those leaves a saving.

The next table gives runs with one setting changed from the deck as kept,
and a last run with the step limit of 200 ps, vntol 1e-5, abstol 1e-10,
reltol 3e-3 and trtol 14 together. The points are those of the case run at
0.5 V, and the last column is the largest change of a charge_error_pct
value against the deck as kept, in percentage points.

========================================  ======  ======  =============  ============  ==============
Deck (schematic, tt, nominal)             CPU s   points  tap_to_pre_ps  trims (sink,  largest charge
                                                                         source)       change
========================================  ======  ======  =============  ============  ==============
as kept, with rusage                      323     2950    487.3          26, 49        none
step limit 25 ps                          418     4370    475.1          24, 48        4.5
step limit 49 ps                          316     3007    488.0          25, 52        2.5
step limit 49 ps in the case runs only    310     2975    486.7          26, 49        1.4
step limit 100 ps                         315     2796    514.0          27, 38        8.2
step limit 200 ps                         320     2798    514.2          27, 38        8.2
vntol 1e-5 and abstol 1e-10               308     2950    487.3          28, 49        1.8
all together, reltol 3e-3 and trtol 14    243     1919    475.8          2, 0          27.3
========================================  ======  ======  =============  ============  ==============

The step limit of 49 ps in the case runs alone, with the trims held, moved
the code -8 case at 0.5 V from 8.96% to 7.60% and the window centres by up
to 0.009 cycle, and the same limit in every run moved the source trim by 3
codes. The figures therefore carry a noise from the time grid of more than
a point in the charge error and a few codes in the single solve, and a
change of 2% in the step is enough to show it. Agreement within 0.3 point
and the same trims holds only for a deck with the same time grid, and the
largest saving of the time-step settings, 25% with all of them together,
put both trims at or near the bottom of their range. The bench is kept as
it was. A solve on two codes a half (above) would make the trims less
sensitive to the grid, but the case figures would still move by more than
a point with the step.

Under mismatch the misses sit at the small codes and at vctrl 0.5 V, not
where the trim is solved. A clean-clone sign-off run of the earlier deck
and cell had completed 20 samples (8 at tt, 8 at ss, 4 at ff), and 94 of
their 240 values exceed 5%. Both code-48 cases at vmid stay within 4.9% in
every sample. The code-8 cases reach 17.5% (tt sample 8, -8 at vmid after
+48), a charge of 1 to 3 fC that does not scale with the code, and code
-48 at 0.5 V exceeds 5% in 15 samples, always with the source half strong,
up to 14.2% (ff sample 3). The sink half at +8 and 0.5 V reaches 10.6%.
The source half's residual follows the dummy offset read at each control
voltage by about 1.5 fC per mV (correlation 0.54 over 120 values), the
sink half's by 0.4 fC per mV (0.22), and the source trim landed at 55 or
more in 8 samples (at its rail, 63, in 4). The likely cause is dummy's
offset from vctrl, which moves with the code because the idle units of
both halves dump into dummy (a full-scale step moves 48 units from one
side to the other), and which is largest at 0.5 V, where only the PMOS
input pair carries the buffer. The pump's and the window's switching nodes
share their charge with vctrl at that offset, and the single solve takes
what it leaves in the code-24 windows for a gain error. Unit mismatch
beyond the trim range is ruled out by the code-48 cases at vmid. Neither
the offset during the windows nor a mend (more input transconductance, or
a dump for the idle units that does not load dummy) was simulated.

The largest contributor to the charge error under mismatch was split in one
sample, sample 5 at tt of the earlier cell (worst case 22.6%), by running
its deck twice outside sign-off: as signoff wrote it, which gave its
figures again to the last digit, and in a scratch copy in which a
controlled source held dummy at vctrl and the buffer drove a node of its
own. That copy is a diagnostic, not a design. The signed errors of the
four cases at vdd - 0.5 V moved from -17.6, -22.6, -10.6 and -8.4% to
-5.6, -12.9, -8.9 and -7.1%, while those at vmid and 0.5 V moved by at
most 2.2 points, and the trims moved from 32 and 36 to 34 and 32. Dummy
sat 9.4 mV below vctrl at vdd - 0.5 V in that sample, which cost the
code-8 cases 10 to 12 points, about 1.3 fC a window, or about 0.14 fC a
millivolt. The buffer's offset was therefore the largest single contributor
where the error was worst. Operating points of that sample showed why: the
folding sources carried 290 uA each and the NMOS tail 29 uA, so at
vdd - 0.5 V the NMOS pair, alone at 0.3 mS, had to answer a 3.5 uA
difference of the folding pair (section 1).

Sample 3 at tt of this cell's draws was run with the earlier buffer and
the new pump references as well (a scratch copy of its deck, the same
draws), which isolates the buffer. The next table gives its charge errors
in the bench's order of cases at each control voltage.

==================  ==========================  ==========================
Control voltage     earlier buffer              this buffer
==================  ==========================  ==========================
0.5 V               0.6, 17.8, 4.1, 13.8        2.4, 19.7, 4.7, 14.3
vmid                8.7, 3.4, 6.7, 2.7          8.5, 3.2, 7.4, 1.8
vdd - 0.5 V         16.4, 30.8, 9.9, 19.1       5.1, 21.8, 7.3, 16.2
dummy_offset_mv     -2.2, -4.3, -11.9           -3.7, -3.4, -4.6
pump_dac_uw         1970, 1940, 1510            1049, 1047, 936
==================  ==========================  ==========================

The new buffer takes 9 points off the worst case at vdd - 0.5 V and
costs up to 2 points at 0.5 V, where the PMOS pair's tail is now 1.6 Icp
and a static current into dummy moves it further. Both runs found the
trims 35 and 7.

The trims are the larger part of what remains. In that sample the source
half's current at trim 32 stands 1.6% above its nominal share of the
pump's (operating points of the bench deck: 18.76 uA for 48 units against
49.60 uA of up, nominal 18.65 against 50.11 uA), yet the single solve put
its code at 7 against 49 at nominal, 42 codes or about 21%. The -48 case
at vmid then reads 8.5% and the -8 case at 0.5 V 19.7%. A charge of about
10 fC in the source window at code 24 that the static currents do not
explain therefore sets the source code in this sample, and the spread of
the found codes (source 7 to 57 at tt) comes from it, not from the mirrors
(the unit and trim mismatch is about 2% sigma by hand from the kit's
mismatch coefficients). Its source was not found
in this round. It scales with the code at vmid, so it is not dummy's
offset, and the cases of the half whose code landed far from nominal carry
most of the misses. The same sample 5 at tt of this cell's draws, run
with the earlier pump mirrors in place of the new ones (the new devices
left in the netlist, so the DAC draws the same), found source code 10
against 11 with the new mirrors, and its twelve cases read within 0.3
point of theirs (worst 26.9% against 26.6%), so the low source codes and
the large errors of this round's
samples come with the DAC's draws and not with the pump's references. The
devices with the largest mismatch in the DAC's
path are the minimum-size steering switches and window gates (threshold
sigma of 13 to 23 mV), whose charge at the window edges was not
simulated alone.

The buffer's new sizes left the bench's starting values of the folding
nodes 10 to 40 mV off, and every operating point then took gmin stepping
(the nominal run at tt took 416 CPU s against 328 s, on a machine loaded
by other work). The starting values of the deck are now those of this
cell's operating points at tt, with starting values for the new pump
nodes. The nominal run at tt then took 313 CPU s with the same trims and
every figure within 0.05 point (section 3).
