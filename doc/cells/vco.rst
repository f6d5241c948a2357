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
bits come from static sources and i_vco from a 20 uA sink that stands for the
bias block. Tap drives two sky130_fd_sc_hd__inv_2 inputs and 5 fF of wire, and
rp and rn drive the output buffer cell, whose outputs each drive four
sky130_fd_sc_hd__dfxtp_1 clock pins and 50 fF of wire. Each
run starts from the operating point with one ring node held low, skips three
periods, and takes the frequency from six tap periods at half the supply. The
power is that of the cell's own supply, including the 20 uA of i_vco, at the
point nearest 800 MHz. Kvco is the slope of each band between the second and
fourth control points. The figures below come from the schematic with
estimated wire loads, each from ``signoff sim signoff/coufrac.toml vco --corner tt``
(and ``ss``, ``ff``).

The summary figures at each corner are given in the next table. They were
read with kit inverters on rp and rn instead of the buffer. With the buffer as
load the same bench gave, at tt, ss and ff, low_mhz of 370.6, 366.2 and
380.3 MHz, high_mhz of 1179.6, 958.3 and 1461.6 MHz, overlap_pct of 19.8 to
26.5, 10.3 to 16.1 and 28.5 to 44.4%, kvco_mhz_per_v of 184 to 355, 117 to 221
and 249 to 528, and vco_mw of 1.39, 1.10 and 1.47 (schematic, ``signoff run
signoff/coufrac.toml`` in a clean clone). The loop presets come from a third
reading with every load of coufrac_core (doc/loop.rst).

=======================================  ===========  ===========  ===========
Figure                                   tt           ss           ff
=======================================  ===========  ===========  ===========
Lowest frequency (low_mhz)               388.8 MHz    383.7 MHz    399.6 MHz
Highest frequency (high_mhz)             1289.8 MHz   1043.5 MHz   1606.0 MHz
Least band overlap (overlap_pct)         18.9 %       8.0 %        26.9 %
Largest band overlap                     25.9 %       16.0 %       41.4 %
Least tuning of a band across window     25.3 %       15.5 %       35.8 %
Kvco, band 0 to band 15 (MHz/V)          192 to 373   121 to 235   259 to 559
Band and vctrl for 760.04 MHz            8, 0.96 V    10, 0.93 V   6, 1.02 V
Kvco at 760.04 MHz (MHz/V)               310          189          367
Power near 800 MHz (vco_mw)              1.58 mW      1.03 mW      1.71 mW
CPU time of the run                      184 s        197 s        215 s
=======================================  ===========  ===========  ===========

The band and vctrl for 760.04 MHz (N = 19 + 1/1024) are those of the band that
reaches it nearest the middle of the window, with vctrl and Kvco interpolated
between the two control points around it.

The frequency at the middle of the window, at the typical corner, is given for
each band in the next table. The steps run from 5.1 to 7.8 % with a mean of
6.5 %.

====  =========  ====  =========  ====  =========  ====  =========
Band  MHz        Band  MHz        Band  MHz        Band  MHz
====  =========  ====  =========  ====  =========  ====  =========
0     445.0      4     575.1      8     740.3      12    950.6
1     474.3      5     611.7      9     785.8      13    1006.0
2     511.1      6     657.6      10    842.4      14    1075.0
3     547.2      7     702.6      11    897.8      15    1142.4
====  =========  ====  =========  ====  =========  ====  =========

The slow corner runs at 0.94 (band 0) to 0.85 (band 15) of the typical
frequency at mid-window, and the fast corner at 1.08 to 1.19. The ring is set
by its starving current, which comes from the fixed i_vco current, so these
factors are much closer to one than the 0.7 and 1.35 for which the typical
range of 430 to 1260 MHz was set.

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

Kvco at the lock frequency misses the 150 to 250 MHz/V window at the typical
corner (310 MHz/V) and at the fast corner (367 MHz/V), and it spreads by about
two to one over the corners. Three things move the relative tuning of the
starving current with the corner: the window width (0.71 to 0.89 V), the
res_high_po degeneration (its high and low corners), and the ring's own
response to its current, which falls as the temperature rises. The crossings
show the temperature effect alone, with 270 MHz/V slow and cold against
189 MHz/V slow and hot. The tuning share
was set so that every band tunes at least 15% across the window at the slow
corner. A share that gives 250 MHz/V at the typical corner leaves the slowest
corner's fast bands near 12%. The pump code table can scale Icp down for the
typical and fast corners' Kvco, but not the spread between corners. A bias
block whose i_vco follows the same res_high_po would remove the resistor part
of the spread, whereas the testbench holds i_vco at a fixed 20 uA.

Band bits b1 and b0 step the starving current, not the capacitance. Equal
capacitance ratios for the two low bits would need separate fine capacitors for
each coarse level, about 100 more devices. The current steps follow the ring's
response, so at mid-window the small steps are about 6.5% at the typical
corner, 4.5 to 6.6% at the slow corner and 8 to 9.4% at the fast corner, while
the capacitance steps stay fixed. The steps from band 3 to 4, 7 to 8 and 11 to
12 are therefore 8.8 to 9.4% at the slow corner and 2.0 to 4.7% at the fast
corner. The least overlap is still 8.0%, at the slow corner.

Phase noise and supply pushing were not simulated. After en rises, the bias
lines take about 15 ns to settle, because the starver gates load them with
about 0.5 pF.
