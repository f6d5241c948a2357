buffer
======

1 Design
--------

The buffer cell turns the complementary ring pair rp and rn into the two
full-swing clock phases clk_p and clk_n for the serializer. Each phase has its
own comparator, a low-Vt PMOS input pair with an NMOS mirror load and a
160 uA PMOS tail. The two comparators take the ring pair in opposite order, so
each phase switches on the crossing of rp and rn and ignores their common
mode. A small inverter and an output driver follow each comparator, and a
cross-coupled inverter pair at a third of the driver size ties the two
outputs together. The pair forces the rising edge of one phase onto the
falling edge of the other, which averages the rise and fall delays of the two
paths and keeps each duty cycle at 50%. The driver P/N ratio sets the crossing
at half the supply into the serializer load.

The tails mirror a diode-connected low-Vt PMOS on i_buf, so the bias block's
20 uA sets all the currents, and the cell stops drawing current when the bias
is off. The diode is five units and each tail forty units of 4 um by 0.5 um,
so both run at 0.5 uA a square and the tail's Vdsat is 0.1 to 0.2 V over the
corners. The ring's outputs cross at 0.65 to 0.76 V (section 4), well below
half the supply, and there each tail keeps 39 to 202 mV above its Vdsat at
rest at every corner and crossing. The input pair keeps the gate area of the
earlier cell, because it loads the ring.

A comparator whose output is high has steered its whole tail current into a
node that is already near vdd, so its tail node rises towards vdd and the
tail enters the next crossing starved. This holds for a mirror-loaded
comparator of any size, and the testbench reports it apart (section 3).

The stage node now rises more slowly than it falls, so the first inverters
have a P/N ratio of 1.5, which sets their threshold low enough to centre the
duty cycle. The middle nodes between the first inverters and the drivers carry
no latch. A latch there had to be small, and its mismatch moved the duty cycle
by more than it corrected.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
rp      input      ring node, non-inverting input
rn      input      complementary ring node, inverting input
i_buf   bias       diode-connected PMOS, takes the 20 uA sunk by the bias
clk_p   output     full-swing clock, high while rp is above rn
clk_n   output     complement of clk_p
vdd     supply     1.71 to 1.89 V
vss     supply     ground
======  =========  ==========================================================

Each input drives the gates of two PMOS devices 4 um by 0.35 um. The cell was
designed for a ring pair that swings about 0.2 V to 1.6 V around vdd/2 with
edges of 200 to 300 ps, and it switches on the crossing of the pair, so a
wider swing (the vco delivers nearly rail to rail) only speeds it up. Each
output drives four sky130_fd_sc_hd__dfxtp_1 clock pins and 50 fF of wire.

The low-density diode holds i_buf at 1.29 V at tt, 1.29 V at ss, 1.34 V at ff,
1.00 V at ss, -40 C, 1.71 V and 1.44 V at ff, 125 C, 1.71 V (operating points
of section 4). The last is 0.27 V below vdd, above the bias cell's tested
compliance window (0.6 V to vdd - 0.4 V). Its output is a cascoded NMOS sink,
which only gains headroom there, and the bias testbench, which loads i_buf
with this cell, reads 19.65 uA at that crossing, as with the earlier cell.

The gate area on rp and rn is that of the earlier cell, but the pair now
works at a lower current density with its tail saturated, and it loads the
ring less. In the testbench, at the same band and control voltage, the ring
runs 1.2% faster at tt (810.3 against 800.4 MHz, band 12), 0.8% at ss, 1.1%
at ff, 1.3% at ss, -40 C, 1.71 V and 0.4% at ff, 125 C, 1.71 V (nominal runs
of this testbench with each cell, 2026-12-22). The vco bench, which loads the
ring with this cell, moves with it. The charge that
rp draws over a 200 ps rail-to-rail edge gives the effective input
capacitance in the next table (scratch deck of the cell alone, bias cell at
code 6, rp and rn from pulse sources at 800 MHz, 60 fF on each output, run
on 2026-12-22).

==========================  ==========================  ==========================
Corner                      earlier cell, rise and      this cell, rise and
                            fall edge (fF)              fall edge (fF)
==========================  ==========================  ==========================
tt, 27 C, 1.80 V            15.38, 15.28                14.26, 13.83
ss, 125 C, 1.71 V           15.77, 15.62                14.83, 14.41
ff, -40 C, 1.89 V           15.33, 15.29                14.22, 13.82
==========================  ==========================  ==========================

The cell takes 1.0 to 1.5 fF less from each ring node than the earlier one,
about 6% to 10% of the cell's own load on that node.

3 Measured figures
------------------

The testbench drives the buffer from the vco cell itself. A probe copy of the
vco, loaded by a copy of the buffer, finds the band nearest 800 MHz with vctrl
at vdd/2. It measures band 8, estimates the nearest band from the 7% band
step, and measures that band and its neighbour towards 800 MHz. The main vco
then runs at the chosen band, driving the buffer under test with the
serializer load of real flops and wire. Each ring and its buffer take i_vco
and i_buf from a bias cell of their own at pump code 6, so the currents follow
the corner as in the loop, and the ring's route to the buffer is the one in
the vco cell, as in coufrac_core. The duty cycle of each phase is the high
time at half the supply over four whole cycles, after 2.5 ns of start-up.
Power is the buffer's own supply current over the same cycles, including the
charge of its load and the 20 uA of i_buf. The band codes pass through kit
buffers.

The testbench also reads each tail at the first four rising and four falling
crossings of rp and rn after 2.5 ns. tail_vsd_mv is the least Vsd of a tail
at the crossings that it enters conducting (tail_p as rp rises, tail_n as rp
falls), and tail_margin_mv the least Vsd less the device's own Vdsat there.
tail_starved_vsd_mv is the least Vsd at the other crossings, where the tail
enters starved (section 1). crossing_v is the mean level of rp at the
crossings. Each figure is printed once for each tail.

The next table lists the figures from the schematic with estimated wire loads,
each over 8 mismatch samples with two phases or two tails each, from
``signoff sim signoff/coufrac.toml buffer --corner tt,ss,ff --samples 8 -j 2``
(run on 2026-12-22). The frequency varies with the samples because the vco's
and the bias cell's own mismatch move it, and the band is chosen on the probe
copy.

=============================  ===============  ===============  ===============
Figure                         tt               ss               ff
=============================  ===============  ===============  ===============
duty cycle, both phases (%)    48.10 to 50.95   48.40 to 51.98   48.50 to 50.74
tail Vsd, conducting (mV)      318 to 385       249 to 316       393 to 453
tail Vsd - Vdsat (mV)          172 to 258       80 to 167        262 to 340
tail Vsd, starved (mV)         50 to 90         52 to 94         80 to 115
crossing level (V)             0.711 to 0.741   0.739 to 0.755   0.702 to 0.737
band chosen                    10 to 13         14 or 15         6 to 9
drive frequency (MHz)          748 to 878       732 to 791       731 to 881
power with load (mW)           0.97 to 1.11     0.83 to 0.92     1.11 to 1.30
CPU time of a sample (s)       21.1 to 29.0     18.9 to 26.6     18.9 to 30.5
=============================  ===============  ===============  ===============

The specification holds each phase within 47% to 53% at every corner, and the
budget for the buffer with its load is 5 mW at typical. The worst sample is
ss sample 6 (51.98% and 48.83% on its two phases). The CPU times were taken
by running the 24 sample decks that signoff wrote again by hand, two at a
time, with ``/usr/bin/time`` on a machine with a load average of about 10.

The nominal figures, from
``signoff sim signoff/coufrac.toml buffer --corner tt,ss,ff --samples 0 -j 2``
(run on 2026-12-22), are given in the next table.

=============================  ===============  ===============  ===============
Figure                         tt               ss               ff
=============================  ===============  ===============  ===============
duty cycle (%)                 49.37, 49.36     49.99, 49.99     49.43, 49.41
tail Vsd, conducting (mV)      342              276              412
tail Vsd - Vdsat (mV)          205              117              289
tail Vsd, starved (mV)         64               67               88
crossing level (V)             0.740            0.755            0.735
band, frequency (MHz)          12, 810.3        15, 774.9        8, 798.6
supply current (uA)            584              514              643
power with load (mW)           1.05             0.88             1.22
=============================  ===============  ===============  ===============

4 Tail headroom
---------------

Operating points of the cell alone (scratch decks on 2026-12-22, bias cell at
pump code 6, rp and rn tied together, outputs open) give the tail at rest at
the crossing. The next table gives tail_p at the crossing level that the
testbench measured at each corner, and at half the supply, which lies above
every crossing level measured.

==================  ========  =========  ========  =========  ===========  ===========
Corner              rp = rn   Tail (uA)  Vsd (mV)  Vdsat      Vsd - Vdsat  Pair Vsg
                    (V)                            (mV)       (mV)         (mV)
==================  ========  =========  ========  =========  ===========  ===========
tt, 27 C, 1.80 V    0.740     132.6      249       138        110          811
ss, 125 C, 1.71 V   0.755     107.6      201       161        39           754
ff, -40 C, 1.89 V   0.735     162.2      326       124        202          829
ss, -40 C, 1.71 V   0.656     96.6       156       98         58           898
ff, 125 C, 1.71 V   0.758     155.7      261       197        65           691
tt, 27 C, 1.80 V    0.900     111.2      152       138        14           748
ss, 125 C, 1.71 V   0.855     94.4       148       161        -14          707
ff, -40 C, 1.89 V   0.945     136.5      184       124        60           761
ss, -40 C, 1.71 V   0.855     58.1       60        98         -38          795
ff, 125 C, 1.71 V   0.855     143.1      207       197        11           648
==================  ========  =========  ========  =========  ===========  ===========

At the measured crossing every tail is saturated. At half the supply the
slow corner and the slow, cold crossing would leave it in triode. With the
pair's gate area held that cannot be cured at a useful current: at ss,
-40 C and 1.71 V the pair alone takes 0.81 V of Vsg at 40 uA a side, which
leaves 42 mV for the tail at half the supply (scratch operating point with an
ideal tail current). In the testbench the tail node lags the moving inputs,
so the tail keeps more headroom at the crossing than at rest (section 3).

The earlier cell had a 4 um by 1 um diode and tails of sixteen such units,
meant for 320 uA, with 0.36 V of Vdsat. At the crossing it was in triode at
every corner (tail_margin_mv -148 at tt, -200 at ss, -79 at ff, -148 at ss,
-40 C and -211 at ff, 125 C, 1.71 V, nominal testbench runs with the bias
cell, 2026-12-22), carrying 137 uA at tt with rp = rn = vdd/2. The next table
compares the two at tt, nominal, in the same testbench. Edge times are 20% to
80% of the supply, averaged over four edges from 2.5 ns (a scratch copy of the
signoff deck with the edge measures added).

===================================  ============  ============
Figure at tt                         earlier cell  this cell
===================================  ============  ============
buffer supply current (uA)           655           584
stage_p rise, fall (ps)              116, 80       180, 80
middle_p rise, fall (ps)             78, 74        100, 89
clk_p rise, fall (ps)                72, 71        72, 77
duty cycle, nominal (%)              49.65, 49.63  49.37, 49.36
device area (um2, tools/area.py)     263.8         421.7
===================================  ============  ============

The buffer draws 72 uA less at tt (39 to 117 uA less over the three corners
and both crossings, nominal), with tails meant for 160 uA against 320 uA. The
earlier tails reached their current only while their node sat far below vdd,
which is why the saving is well under half. The stage nodes rise about 60 ps
more slowly, and the output edges, which the drivers set, stay within 6 ps.
The duty cycle under mismatch spans 48.10% to 51.98% against 48.69% to 51.38%
for the earlier cell (its datasheet's figures, from ideal 20 uA sinks and
before the ring's route moved into the vco cell), with the first inverters
resized from 2/1 to 1.5/1. With the earlier inverters the same tails gave
47.7% to 48.5% nominal, and with 1/1 they gave 52.0% to 53.7%. A 240 uA tail
left 32 mV at ss and 19 mV at ff, 125 C, 1.71 V above Vdsat, and 80 uA gave
43.5% to 45.2% duty nominal. First inverters of twice the size (3/2) gave
48.11% to 51.80% under the same samples, with a standard deviation about a
quarter lower (0.50 to 0.69 points against 0.62 to 0.95), but 48.9% to 50.5%
nominal over the corners and crossings and more load on the stage node, so
they were not kept.

5 Crossings
-----------

The same testbench was run once without mismatch at two crossings of the
specification's ranges, from copies of the decks that ``signoff sim`` wrote at
ss and ff with the temperature and supply changed, run by hand with signoff's
start-up file on 2026-12-22. The slow, cold crossing takes the ss models with
resistors and capacitors high at -40 C and 1.71 V, and the fast, hot one the
ff models with resistors and capacitors low at 125 C and 1.71 V.
The next table gives the results, from the schematic.

===================================  ==================  ==================
Figure                               ss, -40 C, 1.71 V   ff, 125 C, 1.71 V
===================================  ==================  ==================
band, frequency (MHz)                15, 780.7           10, 810.3
duty cycle (%)                       49.79, 49.77        49.94, 49.95
tail Vsd, conducting (mV)            273                 303
tail Vsd - Vdsat (mV)                177                 109
tail Vsd, starved (mV)               31                  75
crossing level (V)                   0.656               0.758
power with load (mW)                 0.84                1.04
CPU time (s)                         30.8                31.7
===================================  ==================  ==================
