loop_filter
===========

1 Design
--------

The loop_filter cell is the passive second-order filter on vctrl. A resistor
R of 11 kOhm in series with C1 of 44 pF sets the loop zero, and C2 of 3 pF
across the same node filters the pump and DAC pulses. The ratio C1/C2 of
about 15 gives the phase margin of the loop design. The resistor is one
res_high_po body 0.69 um wide, and both capacitors are cap_mim_m3_1 arrays,
because a single MIM unit may not exceed 30 um on a side.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

======  =========  ======================================================
Port    Direction  Function
======  =========  ======================================================
vctrl   analog     oscillator control node, driven by the pump and the DAC
vss     supply     ground, also the resistor body terminal
======  =========  ======================================================

3 Drawn sizes
-------------

The devices are drawn as listed in the next table.

=========  ============================  ===================  ===========
Element    Device                        Drawn size           Area (um2)
=========  ============================  ===================  ===========
R          sky130_fd_pr__res_high_po     w 0.69 um, l 22.24   15
C1         sky130_fd_pr__cap_mim_m3_1    25 units, 29.52 um   21,786
                                         by 29.52 um
C2         sky130_fd_pr__cap_mim_m3_1    2 units, 27.24 um    1,484
                                         by 27.24 um
=========  ============================  ===================  ===========

The MIM area is 23,270 um2 in total, without the spacing between units.

4 Values at the corners
-----------------------

The values below come from an AC run of the schematic cell alone at each
corner, with the resistor and capacitor corners of the sign-off set (ss with
res and cap high at 125 C, ff with res and cap low at -40 C). R is read from
the real part of the admittance at 10 GHz, C2 from its imaginary part there,
and C1 from the total capacitance at 1 Hz less C2. These figures are from the
schematic, in an ngspice AC run outside the sign-off benches, since the cell
has no bench of its own.

======  ==========  ==========  ==========
Corner  R (kOhm)    C1 (pF)     C2 (pF)
======  ==========  ==========  ==========
tt      11.00       44.02       3.00
ss      13.05       49.39       3.37
ff      9.27        38.92       2.65
======  ==========  ==========  ==========

The product R C1 is 484 ns at typical, 645 ns at ss and 361 ns at ff, so the
loop zero sits 25% lower at ss and 34% higher at ff. The
resistor's temperature coefficient in the kit model is positive, which adds
to the high resistor corner at 125 C.
