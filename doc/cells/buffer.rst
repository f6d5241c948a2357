buffer
======

1 Design
--------

The buffer cell turns the complementary ring pair rp and rn into the two
full-swing clock phases clk_p and clk_n for the serializer. Each phase has its
own comparator, a low-Vt PMOS input pair with an NMOS mirror load and a
320 uA PMOS tail. The two comparators take the ring pair in opposite order, so
each phase switches on the crossing of rp and rn and ignores their common
mode. A small inverter and an output driver follow each comparator, and a
cross-coupled inverter pair at a third of the driver size ties the two
outputs together. The pair forces the rising edge of one phase onto the
falling edge of the other, which averages the rise and fall delays of the two
paths and keeps each duty cycle at 50%. The driver P/N ratio sets the crossing
at half the supply into the serializer load.

The middle nodes between the first inverters and the drivers carry no latch.
A latch there had to be small, and its mismatch moved the duty cycle by more
than it corrected. The tails mirror a diode-connected low-Vt PMOS on i_buf, so
the bias block's 20 uA sets all the currents, and the cell stops drawing
current when the bias is off.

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

3 Measured figures
------------------

The testbench drives the buffer from the vco cell itself. A probe copy of the
vco, loaded by a copy of the buffer, finds the band nearest 800 MHz with vctrl
at vdd/2. It measures band 8, estimates the nearest band from the 7% band
step, and measures that band and its neighbour towards 800 MHz. The main vco
then runs at the chosen band, driving the buffer under test with the
serializer load of real flops and wire. The duty cycle of each phase is the
high time at half the supply over four whole cycles, after 2.5 ns of start-up.
Power is the buffer's own supply current over the same cycles, including the
charge of its load. The band codes pass through kit buffers, and the rings and
the buffer take their bias from 20 uA sinks.

The next table lists the figures from the schematic with estimated wire loads,
each over 8 mismatch samples with two phases each, from
``signoff sim signoff/coufrac.toml buffer --corner tt`` (and ``ss``, ``ff``).
The frequency varies with the samples because the vco's own mismatch moves it,
and the band is chosen on the probe copy.

=============================  ===============  ===============  ===============
Figure                         tt               ss               ff
=============================  ===============  ===============  ===============
duty cycle, both phases (%)    48.69 to 50.55   48.81 to 51.38   48.84 to 50.31
band chosen                    10 or 11         12 or 13         8 or 9
drive frequency (MHz)          747 to 849       752 to 814       761 to 849
power with load (mW)           1.14 to 1.22     0.95 to 1.01     1.32 to 1.43
=============================  ===============  ===============  ===============

The specification holds each phase within 47% to 53% at every corner, and the
budget for the buffer with its load is 5 mW at typical.

4 Crossings
-----------

The same testbench was run without mismatch at two crossings of the
specification's ranges, with
``signoff sim signoff/coufrac.toml buffer --corner ss --samples 0 --at temp=-40``
and ``--corner ff --samples 0 --at temp=125 --at vdd=1.71``. The next table
gives the results, from the schematic.

===========================  ===============  ================  ============  ==========
Crossing                     Band chosen      Frequency (MHz)   Duty (%)      Power (mW)
===========================  ===============  ================  ============  ==========
ss, -40 C, 1.71 V            14               784               50.14, 50.17  0.98
ff, 125 C, 1.71 V            9                805               49.57, 49.57  1.11
===========================  ===============  ================  ============  ==========
