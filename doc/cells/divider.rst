divider
=======

1 Design
--------

The divider is a chain of four 2/3 cells built from true single-phase clock
(TSPC) flops. Cells 0 to 2 are alike, and cell 3 is the extension cell that p4
switches in. The ratio is the binary value of p4 to p0, from 8 to 31. With p4
low, cell 2 ends the chain and the ratio is 8 to 15. With p4 high, the
extension cell adds a cycle of cell 2 and a cycle more when p3 is high, and the
ratio is 16 to 31.

Each cell has two flops clocked by the output of the cell below it (tap for
cell 0). Its divided output is high for one input cycle and low for one or two.
Its window output is high for the input cycle after the divided pulse, in the
one cycle in which the cell above is in its own window. The cell reads its
ratio bit at the end of that window cycle and then swallows one more input
cycle if the bit is high. Each cell's window holds exactly one cycle of the
cell below, so every cell swallows at most once a period and each high bit adds
its binary weight in tap cycles. Because a cell reads its bit only after the
windows of the cells below it, all bits are read late in the period. The
extension cell holds its window open while p4 is low and reads p4 at the end of
the window cycle of cell 2, so the mode is read late as well.

A period starts on the tap edge where every cell rises and the extension cell
enters its window. The next-state nodes of the cell flops show this one tap
cycle ahead, so a four-input gate on them sets pre on that very edge. pre falls
when the window of cell 1 rises, 7 tap cycles later. fb is pre delayed by three
tap flops of one kind, so it rises exactly three tap cycles after pre and stays
high for 7 tap cycles. The pump_dac pulse counter takes pre on the next five tap
edges with flops of the same kind, so its four-cycle window is centred on fb.

The first ratio bit of a period (p0) is read on the eighth tap edge after the
rising pre edge, that is five tap cycles after the rising fb edge, and the last
bit is read at the end of the period. A ratio that settles within 3 tap cycles
after the rising fb edge n, as the logic guarantees, therefore sets the number
of tap cycles from fb edge n to fb edge n+1, with 2 tap cycles to spare. The
bits must then stay stable until the next rising fb edge.

A plain TSPC flop dips its output just after the clock edge when the output
should stay high. The divided and window outputs never stay high across two
edges, so the plain flop is used there. The extension cell and the pre and fb
flops hold their outputs high for several edges, so their output pull-down has
a third series device driven by a copy of the next state, which removes the
dip.

Tap enters through a small inverter and a clock driver, so the divider presents
about 3 fF of gate to the tap net. The schematic carries estimated wire loads
of 2 fF a fan-out and 1 fF a micrometre of route on every internal net.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
tap     input      full-swing VCO clock, rising edge used
p0      input      ratio bit 0 (LSB), from a kit buffer
p1      input      ratio bit 1
p2      input      ratio bit 2
p3      input      ratio bit 3
p4      input      ratio bit 4 (MSB), selects the extension cell
fb      output     rises once every ratio tap cycles and stays high for 7
pre     output     rises exactly three tap cycles before fb, high for 7
vdd     supply     1.71 to 1.89 V
vss     supply     ground
======  =========  ==========================================================

The ratio bits may change from the rising fb edge until 3 tap cycles after it,
and must be stable from then until the next rising fb edge.

3 Measured figures
------------------

The testbench drives tap at 800 MHz through a kit inverter
(sky130_fd_sc_hd__inv_2) and loads it with about 10 fF of MOS gate for the
pump_dac counter clock and its route. A co-simulated SystemVerilog module
(Icarus, through d_cosim) steps through a fixed list of 42 ratios from 14 to 23
on each rising fb edge, with 14 and 23 back to back in both orders and every
value at least four times. Each new ratio reaches the divider 2.5 ns after the
fb edge through a bridge and kit buffers (sky130_fd_sc_hd__buf_2). fb drives a
kit buffer input and about 10 fF of MOS gate for the pfd and early_late inputs,
and pre drives about 5 fF. The deck counts the 21 fb periods from the second
edge, in tap cycles, and compares them with the list. They are the first half
of the list, which holds every ratio from 14 to 23 and 14 and 23 back to back
in both orders. It also checks that pre rose three tap cycles before each fb
edge (within half a tap cycle), and it stops without figures if an fb edge is
missing. Power is the average of the divider's own supply over those periods.
The time step is at most a 25th of the tap period, and the matrix is solved
with KLU.

The results at each corner are given in the next table. They come from the
schematic with estimated wire loads, each from
``signoff sim signoff/coufrac.toml divider --corner tt`` (and ``ss``, ``ff``),
with pre three tap cycles ahead of fb, run while the machine carried a load
average of about 10. The earlier form of the deck counted all 42 periods of
the list with a step of at most a 50th of the tap period. At ss it gave the
same counts, a shortest fb high time of 7.011 cycles and 0.2701 mW, in
481 CPU seconds.

====================================  =========  =========  =========
Figure                                tt         ss         ff
====================================  =========  =========  =========
Wrong period counts (count_errors)    0          0          0
fb edges without pre (pre_errors)     0          0          0
Shortest fb high time (cycles)        7.00       7.01       7.00
Power at 800 MHz (divider_mw)         0.29 mW    0.27 mW    0.32 mW
CPU time of the run                   283 s      225 s      307 s
====================================  =========  =========  =========

The delays from the launching tap edge to pre and to fb at 760 MHz, as the
pump_dac bench measures them with the divider driving the pulse counter, are
given in the next table (schematic, nominal devices, the pump_dac deck run
outside signoff with the kit's corner models). The loop's behavioural divider
is fitted to them.

====================================  =========  =========  =========
Figure                                tt         ss         ff
====================================  =========  =========  =========
tap to pre (tap_to_pre_ps)            488 ps     629 ps     379 ps
tap to fb (tap_to_fb_ps)              492 ps     634 ps     392 ps
====================================  =========  =========  =========

The runs in the next two tables were made on the earlier version of the
cell, in which fb came two tap flops after pre. They have not been repeated
with the third flop, which adds one tap cycle and one inverter to fb and
leaves the counting chain as it was.

The same deck was also run by hand at 1.1 GHz at the slow and fast corners, and
at 400 MHz at the slow corner, with the kit loaded directly and only the tap
period changed (0.909 ns and 2.5 ns). At 1.1 GHz the 2.5 ns ratio latency of
the pattern is 2.75 tap cycles, close to the 3 cycles that the logic may take.
The figures from the schematic are given in the next table.

====================================  ==========  ==========  ==========
Figure                                ss 1.1 GHz  ff 1.1 GHz  ss 400 MHz
====================================  ==========  ==========  ==========
Wrong period counts (count_errors)    0           0           0
fb edges without pre (pre_errors)     0           0           0
Shortest fb high time (cycles)        6.98        6.97        6.99
Power (divider_mw)                    0.33 mW     0.41 mW     0.13 mW
CPU time of the run                   212 s       269 s       333 s
====================================  ==========  ==========  ==========

The crossings of the supply and temperature ranges were run once each with
``signoff sim signoff/coufrac.toml divider --corner ss --at temp=-40`` (slow and
cold at 1.71 V) and ``--corner ff --at temp=125 --at vdd=1.71`` (fast and hot at
low supply), both at 800 MHz. Their figures are given in the next table.

====================================  ============  ============
Figure                                ss, -40 C     ff, 125 C
====================================  ============  ============
Wrong period counts (count_errors)    0             0
fb edges without pre (pre_errors)     0             0
Shortest fb high time (cycles)        6.97          6.99
Power (divider_mw)                    0.24 mW       0.26 mW
CPU time of the command               344 s         290 s
====================================  ============  ============

The present cell, with fb three tap flops after pre, and the present bench
(the first 21 periods of the pattern) were run again at the same two
crossings on 2026-12-21, with the same two commands and ``--out`` folders of
their own, one ngspice thread each on a shared machine. Both pass every
row of the divider. Their figures, from the schematic, are given in the
next table.

====================================  ============  ============
Figure                                ss, -40 C     ff, 125 C
====================================  ============  ============
Wrong period counts (count_errors)    0             0
fb edges without pre (pre_errors)     0             0
Shortest fb high time (cycles)        7.00          7.00
Power (divider_mw)                    0.26 mW       0.28 mW
Wall time of the run                  179 s         282 s
====================================  ============  ============

4 Limitations
-------------

The flops are dynamic, so the tap frequency has a lower limit set by leakage.
The extension cell holds its outputs longest, while divided2 is low for up to
11 tap cycles. The divider was run down to 400 MHz at the slow corner (125 C)
and not below.

The divider has no reset and starts in whatever state power-up leaves. Every
run here gave correct periods from the second fb edge on, and the testbench
does not count the first period.

The ratio timing holds by construction for every ratio from 8 to 31, but the
changing pattern was run on transistors over 14 to 23 only. Ratios 8, 9, 19, 24
and 31 were run as constant ratios at the typical corner at 800 MHz, by hand,
on the earlier two-flop version, and each gave its own count with pre two
cycles ahead of fb.

Mismatch was not run, because the timing margins are whole tap cycles.
