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
from the schematic with estimated wire loads, each from ``signoff sim
signoff/coufrac.toml vco --corner tt`` (and ``ss``, ``ff``) with signoff's
corner sections, run while the machine carried a load average of 8 to 11.

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
Lowest frequency (low_mhz)               370.3 MHz    322.0 MHz    433.2 MHz
Highest frequency (high_mhz)             1182.1 MHz   910.2 MHz    1542.6 MHz
Least band overlap (overlap_pct)         19.8 %       15.9 %       22.7 %
Largest band overlap                     26.6 %       22.2 %       35.1 %
Least tuning of a band across window     26.5 %       21.4 %       31.1 %
Kvco, band 0 to band 15 (MHz/V)          184 to 355   141 to 258   235 to 484
Band and vctrl for 760.04 MHz            10, 0.82 V   13, 0.95 V   6, 0.96 V
Kvco at 760.04 MHz (MHz/V)               283          266          328
Power near 800 MHz (vco_mw)              1.91 mW      1.47 mW      2.46 mW
CPU time of the run                      443 s        478 s        649 s
=======================================  ===========  ===========  ===========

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

The summary table above was run with eight sky130_fd_sc_hd__dfxtp_1 flops on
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
carries the largest relative change. The summary table above was not run
again with the capacitors.

The band and vctrl for 760.04 MHz (N = 19 + 1/1024) are those of the band that
reaches it nearest the middle of the window, with vctrl and Kvco interpolated
between the two control points around it.

The frequency at the middle of the window, at the typical corner, is given for
each band in the next table (same run). The steps run from 3.0 to 7.9 % with a
mean of 6.2 %.

====  =========  ====  =========  ====  =========  ====  =========
Band  MHz        Band  MHz        Band  MHz        Band  MHz
====  =========  ====  =========  ====  =========  ====  =========
0     424.3      4     541.1      8     684.6      12    859.9
1     452.3      5     575.9      9     727.9      13    912.5
2     487.9      6     619.5      10    781.8      14    977.6
3     522.8      7     662.9      11    834.9      15    1041.8
====  =========  ====  =========  ====  =========  ====  =========

The slow corner runs at 0.85 (band 0) to 0.79 (band 15) of the typical
frequency at mid-window, and the fast corner at 1.19 to 1.28. The ring is set
by its starving current, whose fixed share comes from the bias cell's i_vco,
so these factors are closer to one than the 0.7 and 1.35 for which the
typical range of 430 to 1260 MHz was set.

The outputs were checked in a separate transient run of the same loads in band
8 at mid-window, started by a rising en. The next table gives the result.

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
Frequency                                741 MHz      676 MHz      826 MHz
rp and rn, low and high level            0.00, 1.76   0.01, 1.67   0.00, 1.84
rp and rn, mid-swing level               0.88 V       0.84 V       0.92 V
Tap, 20 to 80 % rise time                66 ps        79 ps        58 ps
First tap edge after en rises            5.7 ns       6.4 ns       4.4 ns
=======================================  ===========  ===========  ===========

The crossings of the supply and temperature ranges were run once each with
``signoff sim signoff/coufrac.toml vco --corner ss --at temp=-40`` (slow and
cold at 1.71 V) and ``--corner ff --at temp=125 --at vdd=1.71`` (fast and hot
at low supply). Their figures, from the schematic, are given in the next table.
This table and the one before it come from the earlier form of the bench and
were not repeated with the present one.

=======================================  ============  ============
Figure                                   ss, -40 C     ff, 125 C
=======================================  ============  ============
Lowest frequency (low_mhz)               333.8 MHz     453.3 MHz
Highest frequency (high_mhz)             1019.8 MHz    1373.8 MHz
Least band overlap (overlap_pct)         14.3 %        13.3 %
Least tuning of a band across window     20.5 %        19.2 %
Band and vctrl for 760.04 MHz            12, 0.85 V    7, 0.77 V
Kvco at 760.04 MHz (MHz/V)               270           224
Power near 800 MHz (vco_mw)              0.99 mW       1.19 mW
Voltage at i_vco                         0.69 V        1.01 V
CPU time of the run                      204 s         198 s
=======================================  ============  ============

The voltage at i_vco is 0.93, 0.86 and 1.02 V at the typical, slow and fast
corners, inside the 0.6 V to vdd - 0.4 V that the bias output needs.

4 Limitations
-------------

Kvco at the lock frequency is 283, 266 and 328 MHz/V at the typical, slow and
fast corners, above the 150 to 250 MHz/V window, and over every band and
corner it runs from 141 to 484 MHz/V. Three things move the relative tuning of the
starving current with the corner: the window width (0.71 to 0.89 V), the
res_high_po degeneration (its high and low corners), and the ring's own
response to its current, which falls as the temperature rises. The crossings
show the temperature effect alone, with 270 MHz/V slow and cold against
189 MHz/V slow and hot. The tuning share
was set so that every band tunes at least 15% across the window at the slow
corner. A share that gives 250 MHz/V at the typical corner leaves the slowest
corner's fast bands near 12%. The pump code table can scale Icp down for the
typical and fast corners' Kvco, but not the spread between corners.

Band bits b1 and b0 step the starving current, not the capacitance. Equal
capacitance ratios for the two low bits would need separate fine capacitors for
each coarse level, about 100 more devices. The current steps follow the ring's
response, so at mid-window the small steps are 6.1 to 7.9% at the typical
corner, 4.4 to 7.6% at the slow corner and 7.1 to 9.0% at the fast corner,
while the capacitance steps stay fixed. The steps from band 3 to 4, 7 to 8 and
11 to 12 are therefore 3.0 to 3.5% at the typical corner, 5.0 to 6.4% at the
slow corner and 1.3 to 1.9% at the fast corner. The least overlap is 15.9%,
at the slow corner.

Phase noise and supply pushing were not simulated. After en rises, the bias
lines take about 15 ns to settle, because the starver gates load them with
about 0.5 pF.
