pfd
===

1 Design
--------

The pfd is a tri-state phase-frequency detector with one flop for each input.
Each flop has an arm node, precharged while its clock input is low, and a state
node that falls on the rising clock edge while the arm node is high. A falling
reference state raises up, and a falling feedback state raises dn. When both
state nodes are low, a two-input nor raises the reset, which discharges both arm
nodes and so pulls both state nodes high again. Up and dn then fall together.

The reset has no separate delay chain. The nor, the disarm transistor and the
clear transistor form the reset loop, and its delay leaves a minimum pulse of
147 to 262 ps on both outputs over the corners and crossings, so the pump
switches always see complete pulses and there is no dead zone. These three
stages must be resized together, because they alone set the minimum pulse.

Weak long-channel keepers hold the arm and state nodes, so the flops are static
and keep their state at any reference duty cycle and at 125 C.

Each output has its own complement. The true path has three inverters, and the
complement path has two inverters with an always-on pass gate in place of the
third, so both paths have the same delay. A weak cross-coupled pair at the
outputs aligns the crossings. Each output drives about 20 fF of pump switch
gates and route.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

======  =========  ====================================================
Port    Direction  Function
======  =========  ====================================================
ref     input      reference clock from the kit buffer, rising edge used
fb      input      divider output, rising edge used
up      output     high from the rising ref edge until reset
upb     output     complement of up
dn      output     high from the rising fb edge until reset
dnb     output     complement of dn
vdd     supply     1.71 to 1.89 V
vss     supply     ground
======  =========  ====================================================

3 Measured figures
------------------

The testbench drives ref through a kit buffer (sky130_fd_sc_hd__buf_2) from a
40 MHz source with 100 ps edges, and fb through a kit inverter
(sky130_fd_sc_hd__inv_2). Each output is loaded with about 20 fF of MOS gate.
A first run measures the delay difference of the two drivers and a second run
removes it, so the phase difference is applied at the pfd pins. Widths are
taken at half the supply. The figures below come from the schematic with
estimated wire loads, each from
``signoff sim signoff/coufrac.toml pfd --corner tt`` (and ``ss``, ``ff``).

The pulse widths for each applied phase difference are given in the next table.
A positive difference means that fb is late.

==========  =========  =========  =========  =========  =========  =========
Difference  tt up      tt dn      ss up      ss dn      ff up      ff dn
==========  =========  =========  =========  =========  =========  =========
0 ps        212 ps     213 ps     273 ps     276 ps     162 ps     162 ps
+20 ps      225 ps     204 ps     286 ps     267 ps     176 ps     154 ps
-20 ps      204 ps     227 ps     264 ps     289 ps     156 ps     178 ps
+100 ps     297 ps     194 ps     353 ps     252 ps     251 ps     147 ps
-100 ps     203 ps     308 ps     255 ps     364 ps     158 ps     261 ps
+1 ns       1196 ps    193 ps     1250 ps    247 ps     1151 ps    147 ps
-1 ns       206 ps     1212 ps    261 ps     1271 ps    159 ps     1163 ps
==========  =========  =========  =========  =========  =========  =========

The summary figures at each corner are given in the next table. The gain error
is the error of the up width less the dn width against the applied difference.

=====================================  ========  ========  ========
Figure                                 tt        ss        ff
=====================================  ========  ========  ========
Minimum pulse (min_pulse_ps)           193 ps    247 ps    147 ps
Gain error at +100 ps                  2.7 %     1.8 %     4.2 %
Gain error at -100 ps                  5.6 %     9.2 %     3.7 %
Gain error at +1 ns                    0.3 %     0.3 %     0.5 %
Gain error at -1 ns                    0.6 %     1.0 %     0.4 %
Worst up and upb crossing skew         7.9 ps    15.3 ps   4.4 ps
CPU time of the run                    82 s      71 s      75 s
=====================================  ========  ========  ========

The crossings of the supply and temperature ranges were run once each with
``signoff sim signoff/coufrac.toml pfd --corner ss --at temp=-40`` (slow and
cold at 1.71 V) and ``--corner ff --at temp=125 --at vdd=1.71`` (fast and hot
at low supply). Their figures are given in the next table.

=====================================  ============  ============
Figure                                 ss, -40 C     ff, 125 C
=====================================  ============  ============
Pulse at zero difference, up and dn    278, 279 ps   200, 200 ps
Minimum pulse (min_pulse_ps)           262 ps        173 ps
Gain error at +100 ps and -100 ps      1.1, 4.9 %    6.0, 7.4 %
Gain error at +1 ns and -1 ns          0.2, 0.6 %    0.7, 0.8 %
Worst up and upb crossing skew         17.0 ps       10.2 ps
CPU time of the run                    78 s          72 s
=====================================  ============  ============

4 Limitations
-------------

The pulse of the later input shortens by 15 to 25 ps as the phase difference
grows from zero to 100 ps, because its output path has not settled when the
reset returns. The transfer therefore has a small kink of 1 to 9 ps near
zero, which is the gain error at 100 ps. At 1 ns the error is about 1 %. In
cancelled mode the static phase offset of half a VCO cycle keeps the operating
point away from the kink. The specification lists a pfd with delayed up and
down overlap as later work.

The minimum pulse is 147 ps at the fast corner, 247 ps at the slow corner and
262 ps when slow and cold. The spread of the reset loop over these cases is
wider than the 150 to 250 ps window, so the loop is centred on it at the three
corners and misses it by 3 ps at the fast corner and by 12 ps when slow and
cold.

The up and upb crossings differ by up to 17 ps on slow devices at 1.71 V, where
the pass gate path and the inverter path track least well. At the typical and
fast corners they differ by 8 ps or less.

The figures were not run under mismatch.
