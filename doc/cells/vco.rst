vco
===

1 Design
--------

The vco is a three-stage pseudo-differential ring. Each stage holds two
inverters, one for each rail, and a cross-coupled pair of smaller inverters
that keeps the a and b rails in antiphase. All four inverters of a stage run
from one pair of starved rails, fed by a PMOS and an NMOS starver. The
inverters are wide and short (3 and 6 um at 0.15 um) and the starvers carry
8.75 times the bias current. The ring is lightly starved, with its rails within
about 0.2 V of the supplies, so the frequency moves by 0.5 to 0.8 of a relative
change in the starving current.

The starving current is the sum of a fixed share of 40 uA, mirrored from the
20 uA that the bias block sinks at i_vco, and a tuning share from vctrl. The
tuning share comes from an NMOS with 24 kOhm of res_high_po degeneration, so
it rises with vctrl and the frequency rises with it. The sum flows into a PMOS
diode whose gate drives the PMOS starvers, and a second mirror drives the NMOS
starvers.

The 16 bands step in nearly equal frequency ratios. Band bits b3 and b2
are decoded to three lines that switch a capacitor bank on every ring node, in
steps of about 1.31 in capacitance, so the bank changes the frequency by a
fixed ratio at every corner. Band bits b1 and b0 switch two extra legs onto the
PMOS diode of the bias, which lowers the starving current in steps of about 7%.
The bank capacitors are NMOS devices with the channel on the ring node and the
gate on a decode line. A high line inverts the channel over most of the swing,
and a low line leaves only overlap and junction capacitance. The a and b rails
draw opposite currents from each line, so the lines stay quiet.

The tap buffer is two inverters driven from the first-stage a rail, with a
matching dummy inverter on the b rail. rp and rn are the third-stage rails.
Besides the wire loads of its own nodes, the cell carries the estimated
route from rp and rn to the output buffer, 10 fF each, so that every
testbench loads the ring as coufrac_core does.
With en low the starvers are turned off, the fixed mirror is opened, and the
ring is parked with its first-stage a rail low. The cell has 83 transistors and
one resistor.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

======  =========  ============================================================
Port    Direction  Function
======  =========  ============================================================
vctrl   input      control voltage, 0.5 V to vdd - 0.5 V, frequency rises with it
b0      input      band bit, LSB, full CMOS level
b1      input      band bit
b2      input      band bit
b3      input      band bit, MSB, band 15 is the fastest
en      input      high runs the ring
i_vco   input      bias current of 20 uA sunk by the bias block, diode-connected
                   PMOS to vdd, sits near 0.93 V
rp      output     ring rail for the output buffer, complement of rn
rn      output     ring rail for the output buffer, complement of rp
tap     output     full-swing CMOS copy of the ring clock for the divider and
                   the pump_dac counter
vdd     supply     1.71 to 1.89 V
vss     supply     ground
======  =========  ============================================================

3 Measured figures
------------------

The testbench sets each of the 16 bands and steps vctrl from 0.5 V to
vdd - 0.5 V in five equal steps, through a 100 Ohm series resistor. The band
bits come from static sources, and the bias cell at pump code 6 feeds i_vco
and the buffer's i_buf as in the loop. Tap drives two
sky130_fd_sc_hd__inv_2 inputs and 5 fF of wire, and rp and rn drive the output
buffer cell, whose outputs each drive 50 fF of wire and the clock pins of four
sky130_fd_sc_hd__dfxtp_1 flops as their capacitance, 1.33 fF a pin.

Each of the 80 runs starts from the operating point with one ring node held
low. The ring's bias lines then settle with a time constant of about 3 ns
(bias_p and bias_n against their diodes), so a period taken in the first few
nanoseconds reads long. Each run therefore skips 7.5 ns and takes the
frequency from one tap period at half the supply, timed from the first
falling edge after the skip, because ngspice returns a rising crossing that
straddles the skip time as one before it. The time step is a fiftieth of the
period measured in the run before, which is the slower one, and the run ends
2.6 of those periods after the skip. The power is that of the vdd source,
which feeds the cell and the bias cell, at the point nearest 800 MHz. Kvco is
the slope of each band between the second and fourth control points. The
bench prints each point's frequency as a comment line.

The summary figures at each corner are given in the next table. They come
from the schematic with estimated wire loads, among them the 10 fF of route
that the cell carries on rp and rn, with the output buffer of 160 uA tails
(commit 992a88b), from ``signoff sim signoff/coufrac.toml vco --corner tt,ss
-j 2`` and ``signoff sim signoff/coufrac.toml vco --corner ff`` on
2026-12-22, with signoff's corner sections. The runs took 128 CPU s for tt
and ss together and 90 CPU s for ff, on a machine that carried other
simulations.

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
Lowest frequency (low_mhz)               359.8 MHz    312.4 MHz    421.1 MHz
Highest frequency (high_mhz)             1119.4 MHz   860.1 MHz    1464.8 MHz
Least band overlap (overlap_pct)         20.1 %       16.1 %       23.0 %
Largest band overlap                     27.6 %       22.1 %       35.9 %
Least tuning of a band across window     26.9 %       21.6 %       31.5 %
Kvco, band 0 to band 15 (MHz/V)          179 to 340   138 to 246   229 to 463
Band and vctrl for 760.04 MHz            10, 0.95 V   15, 0.78 V   6, 1.04 V
Kvco at 760.04 MHz (MHz/V)               291          236          317
Band kept by band search, vctrl, Kvco    10, 0.95 V,  15, 0.78 V,  6, 1.04 V,
                                         291          236          317
Power near 800 MHz (vco_mw)              1.93 mW      1.50 mW      2.53 mW
=======================================  ===========  ===========  ===========

The band and vctrl for 760.04 MHz (N = 19 + 1/1024) are those of the band that
reaches it nearest the middle of the window, with vctrl and Kvco interpolated
between the two control points around it. Band search keeps the nearer at
vmid of the two bands that bracket the target, which is the same band at
every corner. At ff bands 6 and 7 run at 729.4 and 793.5 MHz at vmid (band 8
at 798.1 MHz) and reach 760.04 MHz at 1.04 and 0.83 V, and band search keeps
band 6. The power is that of the point nearest 800 MHz, which is band 11 at
the third point at tt, band 14 at the fourth at ss and band 6 at the fourth
at ff, so it compares between runs only where that point is the same.

3.1 Route to the output buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

coufrac_core carried 10 fF of estimated route on rp and rn that the bench
lacked (DR-26), so the range, overlap, Kvco and the pump code table rested on
a ring faster than the core's. The route is now part of the cell, so the
bench, the core and the model bench's decks load the ring alike. The summary
figures before the change (schematic, signoff sim at each corner, cell
without the route, eight serializer flops) and after it (the earlier output
buffer, section 3.2) are given in the next table.

=======================================  ==============  ==============  ==============
Figure                                   tt              ss              ff
=======================================  ==============  ==============  ==============
low_mhz                                  370.3 to 358.4  322.0 to 311.4  433.2 to 419.6
high_mhz                                 1182.1 to       910.2 to        1542.6 to
                                         1104.4          853.2           1437.8
Least band overlap (%)                   19.8 to 19.9    15.9 to 16.1    22.7 to 23.0
Least tuning of a band (%)               26.5 to 26.7    21.4 to 21.6    31.1 to 31.5
Power near 800 MHz (mW)                  1.91 to 1.74    1.47 to 1.55    2.46 to 2.21
=======================================  ==============  ==============  ==============

At tt the mid-window frequency of each band fell by 3.3% (bands 0 to 3) to
6.9% (band 12) and its Kvco by 3.0% to 6.1%, while Kvco/f moved by -0.3% to
+1.2%. The upper bands slow the most, because their bank is switched off and
the fixed route is a larger share of the node's capacitance. Every range and
overlap row stays met at every corner, with at least 53 MHz to spare above
800 MHz (ss) and 220 MHz below 640 MHz (ff).

The bench's tuning curve of each loop preset band was compared with the curve
that benches/loop_presets.toml holds for it, which came from the whole core
with vctrl held. With the earlier output buffer the bench read 1.2% to 1.3%
below it at tt (band 10), 0.5% to 0.7% at ss (band 15) and 1.9% to 2.5% at ff
(band 7). The preset curves were run by ngspice without signoff's start-up
file, which sets the kit's compatibility mode (ngbehavior=hsa). The same bench
decks run without that file read 0.2% to 0.4% below the presets at tt, 0.3% to
0.7% at ss and 0.2% at ff (band 7 at ff: 707.0, 737.3, 803.9, 873.7 and 939.6
MHz against 708.7, 738.6, 805.1, 875.1 and 941.1 MHz), so the bench and the
core then loaded the ring alike within 1%. The mode alone moves the ring by
0.3% (ss) to 2.1% (ff). These comparisons ran one band each from copies of the
decks of the earlier runs, on 2026-12-22, and were not repeated with the
present buffer.

3.2 Output buffer
~~~~~~~~~~~~~~~~~

The output buffer now runs its tails at 160 uA, saturated where rp and rn
cross, with its first inverters at P/N 1.5 (DR-28, commit 992a88b). Its
input pair keeps its gate area, but the cell takes 1.0 to 1.5 fF less from
each of rp and rn (buffer datasheet), so the ring runs faster at the same
band and control voltage. The change of the mid-window frequency of each
band from the runs of section 3.1 to those of section 3 is given in the next
table (schematic, the same commands, corners and loads, both on 2026-12-22).

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
Mid-window frequency, bands 0 to 3       +0.41 to     +0.28 to     +0.43 to
                                         +0.49 %      +0.39 %      +0.58 %
Mid-window frequency, bands 12 to 15     +1.24 to     +0.76 to     +1.74 to
                                         +1.33 %      +0.80 %      +1.89 %
Kvco, every band                         +0.45 to     -0.95 to     +0.43 to
                                         +2.25 %      +1.21 %      +3.04 %
Kvco/f, every band                       -0.05 to     -1.41 to     -0.15 to
                                         +1.19 %      +0.92 %      +1.73 %
=======================================  ===========  ===========  ===========

The upper bands move the most, as with the route, because their bank is
switched off and the buffer's input is a larger share of the node's
capacitance. Range and overlap hardly move, and the band that band search
keeps for 760.04 MHz by the frequencies at vmid stays at tt and ss. At ff it
moves from band 7 to band 6: band 7 now runs at 793.5 MHz at vmid, 33.5 MHz
above the target, while band 6 runs 30.6 MHz below it. The model bench's
curves, which carry the core's loads on tap, put ss in band 14 (model bench
datasheet, section 13). The pump code table was written again from
the tt run (model bench datasheet, section 13).

3.3 Bands and corners
~~~~~~~~~~~~~~~~~~~~~

The frequency at the middle of the window, at the typical corner, is given for
each band in the next table (the tt run of section 3). The steps run from 1.6
to 7.8 % with a mean of 6.0 %.

====  =========  ====  =========  ====  =========  ====  =========
Band  MHz        Band  MHz        Band  MHz        Band  MHz
====  =========  ====  =========  ====  =========  ====  =========
0     412.0      4     521.3      8     653.5      12    810.8
1     439.4      5     554.8      9     694.9      13    861.0
2     473.6      6     597.3      10    746.3      14    923.9
3     507.5      7     639.5      11    797.8      15    985.5
====  =========  ====  =========  ====  =========  ====  =========

The slow corner runs at 0.85 (band 0) to 0.79 (band 15) of the typical
frequency at mid-window, and the fast corner at 1.19 to 1.28. The ring is set
by its starving current, whose fixed share comes from the bias cell's i_vco,
so these factors are closer to one than the 0.7 and 1.35 for which the
typical range of 430 to 1260 MHz was set.

The outputs were checked in a separate transient run of the same loads in band
8 at mid-window, started by a rising en. The next table gives the result. It
comes from the earlier form of the bench, on the cell without the route on rp
and rn, and was not repeated.

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
Frequency                                741 MHz      676 MHz      826 MHz
rp and rn, low and high level            0.00, 1.76   0.01, 1.67   0.00, 1.84
rp and rn, mid-swing level               0.88 V       0.84 V       0.92 V
Tap, 20 to 80 % rise time                66 ps        79 ps        58 ps
First tap edge after en rises            5.7 ns       6.4 ns       4.4 ns
=======================================  ===========  ===========  ===========

3.4 Crossings
~~~~~~~~~~~~~

The crossings of the supply and temperature ranges were run once each on
2026-12-22 from copies of the decks that the runs of section 3 wrote: the ss
deck with .temp -40 (slow and cold at 1.71 V, high resistor and capacitor
sections) and the ff deck with .temp 125 and vdd 1.71 V (fast and hot at low
supply, low sections), each by ngspice with signoff's start-up file. Their
figures, from the schematic, are given in the next table.

=======================================  ============  ============
Figure                                   ss, -40 C     ff, 125 C
=======================================  ============  ============
Lowest frequency (low_mhz)               303.2 MHz     412.1 MHz
Highest frequency (high_mhz)             883.0 MHz     1171.8 MHz
Least band overlap (overlap_pct)         16.0 %        14.5 %
Least tuning of a band across window     22.7 %        20.8 %
Kvco, band 0 to band 15 (MHz/V)          154 to 277    172 to 321
Band and vctrl for 760.04 MHz            15, 0.78 V    9, 0.82 V
Kvco at 760.04 MHz (MHz/V)               256           261
Power near 800 MHz (vco_mw)              1.58 mW       1.58 mW
CPU time of the run                      81 s          71 s
=======================================  ============  ============

Both crossings cover 640 to 800 MHz with every band overlapping its
neighbour by 14.5% or more. Band search keeps the band of the table at both.
With the earlier output buffer the same decks gave 301.9 to 870.3 MHz and
411.2 to 1165.3 MHz, and before the route moved into the cell 333.8 to
1019.8 MHz and 453.3 to 1373.8 MHz (``signoff sim ... --at temp=-40``, and
``--at temp=125 --at vdd=1.71``, earlier form of the bench).

The voltage at i_vco is 0.93, 0.86 and 1.02 V at the typical, slow and fast
corners, and 0.69 and 1.01 V at the slow and cold and the fast and hot
crossings, inside the 0.6 V to vdd - 0.4 V that the bias output needs. These
come from the earlier runs. A capacitor does not move the operating point, so
the route leaves them as they were.

3.5 Earlier forms of the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparisons below were made on the cell without the route on rp and rn.

The earlier form of the bench skipped three periods of an estimate
(480 MHz times 1.07 to the band) and averaged four periods. The next table
compares the two forms on the same cells and corner sections, as the change
from the earlier run to the present one (signoff sim, schematic).

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
low_mhz                                  -0.04 %      -0.02 %      -0.04 %
high_mhz                                 +0.32 %      +0.40 %      +0.29 %
overlap_pct, largest change              +0.28        +0.18        +0.27
kvco_mhz_per_v, largest change           +1.0 %       -1.7 %       +0.8 %
vco_mw                                   -0.4 %       -0.5 %       -0.5 %
CPU time, earlier form                   771 s        747 s        1016 s
=======================================  ===========  ===========  ===========

The overlap changes are in percentage points. The earlier form read the
fast bands low, because its skip of three estimated periods (2.3 ns in band
15) ended inside the bias settling. Runs of 40 periods at ss (plain ngspice
with the same model files, without signoff's start-up settings) settle
0.6% above the earlier form's reading in band 15 and 0.1% above it in band 0,
while the present form reads 0.1 to 0.3% below the settled frequency in
bands 0, 2, 8 and 15 at the first, second, fourth and fifth control points.

The earlier summary was run with eight sky130_fd_sc_hd__dfxtp_1 flops on
the buffer's outputs. The flops held 192 of the bench's 365 transistors, more
than the ring, the bias cell and the buffer together, and took over half of
its CPU time. The present bench loads each output with the capacitance of
its four clock pins, 1.33 fF a pin (2.40 fC an edge at tt), as the model
bench does. The next table gives the change from the run with flops to the
run with capacitors. Both come from the schematic with ``signoff sim
signoff/coufrac.toml vco --corner tt --samples 0 -j 1`` (and ``ss``, ``ff``)
on 2026-12-21, on the same cells, and the CPU time is that of the whole
command.

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
low_mhz                                  +0.14 MHz    +0.00 MHz    +0.13 MHz
high_mhz                                 +0.02 MHz    +0.02 MHz    +0.00 MHz
overlap_pct, largest change              -0.05        -0.06        -0.15
kvco_mhz_per_v, largest change           +0.61 %      -0.63 %      -0.86 %
vco_mw                                   -0.05 %      +0.00 %      +0.01 %
CPU time with flops                      364 s        285 s        479 s
CPU time with pin capacitors             161 s        128 s        196 s
=======================================  ===========  ===========  ===========

The overlap changes are in percentage points. The 80 points moved by at most
0.49, 0.34 and 1.3 MHz at tt, ss and ff (0.19% or less). The Kvco of each
band comes from two points half the window apart (0.36 to 0.45 V), so it
carries the largest relative change.


4 Limitations
-------------

Kvco at the lock frequency is 291, 236 and 317 MHz/V at the typical, slow and
fast corners, in the bands that band search keeps, and over every band and
corner it runs from 138 to 463 MHz/V. Three things move the relative tuning of the
starving current with the corner: the window width (0.71 to 0.89 V), the
res_high_po degeneration (its high and low corners), and the ring's own
response to its current, which falls as the temperature rises. The crossings
show the temperature effect alone, with 256 MHz/V slow and cold against
236 MHz/V slow and hot, both in band 15 at 760.04 MHz. The tuning share
was set so that every band tunes at least 15% across the window at the slow
corner. A share that gives 250 MHz/V at the typical corner leaves the slowest
corner's fast bands near 12%. The pump code table can scale Icp down for the
typical and fast corners' Kvco, but not the spread between corners.

Band bits b1 and b0 step the starving current, not the capacitance. Equal
capacitance ratios for the two low bits would need separate fine capacitors for
each coarse level, about 100 more devices. The current steps follow the ring's
response, so at mid-window the small steps are 6.2 to 7.8% at the typical
corner, 4.5 to 7.7% at the slow corner and 7.2 to 8.9% at the fast corner,
while the capacitance steps stay fixed. The steps from band 3 to 4, 7 to 8 and
11 to 12 are therefore 1.6 to 2.7% at the typical corner, 3.7 to 5.5% at the
slow corner and 0.55 to 0.61% at the fast corner. The route on rp and rn,
which the bank does not switch, lowers the bank's capacitance ratio on those
two nodes, so these steps were 3.0 to 3.5% and 1.3 to 1.9% at tt and ff
before it moved into the cell. At ff bands 3 and 4, 7 and 8, and 11 and 12
run within 0.61% of each other at vmid, and band search may keep either of a
pair. The overlap row does not depend on these steps, and its least value is
16.1%, at the slow corner.
No range or overlap row misses, so the banks were not resized.

Phase noise and supply pushing were not simulated. After en rises, the bias
lines take about 15 ns to settle, because the starver gates load them with
about 0.5 pF.
