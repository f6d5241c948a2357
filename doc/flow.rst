==========
Logic flow
==========

1 Design
========

The control logic (coufrac_ctrl, described in the control logic document)
goes from its SystemVerilog RTL to a routed block on sky130hd through the
stock OpenROAD flow. One
script, flow/run.sh, runs the flow from $FLOW_HOME with the settings in
flow/config.mk and the constraints in flow/coufrac_ctrl.sdc, into
build/flow, from synthesis to the final report. It then times the routed
block once at each Liberty corner, with that corner's view alone loaded
(flow/corner_report.tcl). Nothing in build/flow is committed, and every run
starts from an empty folder.

The flow bench, flow/bench.py, runs the script and reads its reports. It
then turns the routed netlist into a netlist that the simulators take, and
runs the logic bench and the reset test on it in place of the RTL, so that
what is routed is what is verified. signoff runs it as the command bench
flow, with no corners, and it runs by hand as::

    python3 flow/bench.py            (or make flow)

It prints the figures below and exits non-zero when the flow stops, when a
report is missing or cannot be read, when a corner is missing, or when the
logic bench or the reset test cannot run.

=============================  ==============================================================
figure                         meaning
=============================  ==============================================================
setup_slack_ns                 worst setup slack, the worse of the slow and fast corners
hold_slack_ns                  worst hold slack, the worse of the slow and fast corners
route_violations               violations left by detailed routing (its last count)
routed_logic_cases             logic bench cases run on the routed netlist
routed_logic_failures          of those, failures other than the listed misses
routed_logic_listed_misses     of those, listed misses
routed_reset_unknown_outputs   out_vec bits unknown after reset, routed netlist
=============================  ==============================================================

Comment lines give each corner's setup and hold slack, the cell area and the
bench's wall and CPU time. The parsers are tested on report files with known
values in tests/cases/flow (tests/test_flow_bench.py), with the worse of two
corners taken in both orders, and with garbled, partial and missing reports,
which must fail.

2 Flow settings
===============

The settings that differ from the platform's defaults are listed in the next
table.

======================  ===========================  ==========================================================
setting                 value                        reason
======================  ===========================  ==========================================================
SYNTH_HDL_FRONTEND      slang                        the RTL is SystemVerilog, which the stock reader does not
                                                     take, so Yosys reads it with read_slang
ADDER_MAP_FILE          (none)                       the kit's full-adder cells ripple, and Yosys's own adders
                                                     are Brent-Kung trees (section 5)
CORNERS                 slow fast                    the flow repairs both corners
SLOW_LIB_FILES          ss_100C_1v60                 slowest view, below the supply's 1.71 V
FAST_LIB_FILES          ff_n40C_1v95                 fastest view, above the supply's 1.89 V
CORE_UTILIZATION        35%                          detailed routing begins with 754 violations, against
                                                     2,180 at 45%, though it took as long
PLACE_DENSITY           0.50                         follows the utilisation
SETUP_SLACK_MARGIN      0.1 ns                       repair past zero, so that extraction keeps a margin over
                                                     the flow's estimate
HOLD_SLACK_MARGIN       0.1 ns                       the same for hold
======================  ===========================  ==========================================================

The kit has no view hotter than 100 C, so 125 C is covered only by the slow
view's low supply. The derate of 5% (cell and net delays, early 0.95, late
1.05) is set in the constraints, so the flow's repair and the reports at
each corner both apply it.

3 Constraints
=============

3.1 Clocks
----------

The logic has two clocks, ref on in_vec[0] and fb on in_vec[1], and uses
both edges of ref. The clocks are listed in the next table.

=====  ===============  ==================================================================
clock  period           source of the figure
=====  ===============  ==================================================================
ref    25.0 ns          the 40 MHz reference
fb     13.7 ns (slow)   the oscillator's highest frequency over the smallest ratio, 14:
       9.0 ns (fast)    870.3 MHz with slow devices at -40 C gives 16.1 ns and 1437.8 MHz
                        with fast devices 9.7 ns (vco datasheet, section 3)
=====  ===============  ==================================================================

fb is the divider's output, so its period is set by the oscillator, not by
the logic's own process corner alone. The logic and the oscillator share
the die, so each Liberty corner takes the fb period of the same process, and
the values in the table lie 17% and 8% below what the oscillator can reach.
The constraints choose the period by the corner being timed (CORNER_NAME),
and the flow itself, which reads them once, repairs against the slow
corner's.

3.2 Crossings
-------------

The two clocks have no fixed relation out of lock, so every path between
them is bounded by an exception, never by the clocks' waveforms. The
exceptions are listed in the next table.

=========================  ===========  ==============================================================
paths                      bound        reason
=========================  ===========  ==============================================================
fb to ref, setup           8.5 ns       D, D_mash and p leave on fb and are read on the falling ref
                                        edge. In lock fb rises within 2.5 VCO cycles (3.9 ns at
                                        640 MHz) of the rising ref edge, and the logic bench puts D
                                        between -0.956 and +1.969 cycles. The same bound covers the
                                        synchronizers' first stages (reply, acknowledge, Gray count)
                                        and count_fb, which ref reads after the synchronized reply.
ref to fb, setup           fb period    the setting word is held from its request until fb takes
                                        it two fb edges later, and the same bound covers the request
                                        and window synchronizers
either way, hold           none         synchronized paths need no hold check, and a path read in
                                        lock has its nearest capture edge half a reference period
                                        away
reset (in_vec[3])          none         asserts at any time, and its release passes a two-flop
                                        synchronizer in each domain, whose outputs are timed
=========================  ===========  ==============================================================

Recovery and removal of every flop against its own domain's synchronized
reset are timed as ordinary paths.

3.3 Ports
---------

Every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries
10 fF. The port budgets are listed in the next table.

=====================  ========================  ==============================================================
ports                  delay                     reason
=====================  ========================  ==============================================================
early (in_vec[2])      1.5 ns max, 0.2 ns min    from the early/late flop on the rising ref edge, 0.9 ns at ss
                       after ref                 (early_late datasheet)
host (in_vec[33:4])    5.0 ns max, 0 min         write strobe, address and data from the host's ref domain
ratio and p            3.0 ns after fb           the divider reads the ratio from three tap cycles after fb
(out_vec[4:0], [109])                            (3.75 ns at 800 MHz), less 0.75 ns for its buffers
                                                 (divider datasheet, section 2)
out_vec[108:5]         6.0 ns after the falling  the DAC code leaves on the falling ref edge, and a window can
                       ref edge                  open 3.5 tap cycles (4.4 ns) before the rising edge, which
                                                 leaves 2 ns for the buffers. Trims, settings, read data and
                                                 status take the same bound (18.5 ns from the rising edge)
=====================  ========================  ==============================================================

4 Results
=========

The figures below come from the extracted layout of the routed block, by
``signoff sim signoff/coufrac.toml flow`` on 2026-12-22, which ran
flow/bench.py in build/flow. The rows logic_setup, logic_hold and logic_route
were met. The slack at each corner is listed in the next table.

======================  ====================  ====================  ==========================================
figure                  slow corner           fast corner           worst path
======================  ====================  ====================  ==========================================
setup slack             0.2325 ns             2.0567 ns             slow: modulator.d[0] (fb) to
                                                                    requantizer.th[44] (falling ref), under the
                                                                    8.5 ns crossing bound
hold slack              0.2002 ns             0.1069 ns             fast: removal of trim.d_mash_next[16] from
                                                                    the falling edge's reset synchronizer
======================  ====================  ====================  ==========================================

The bench's figures are listed in the next table.

==============================  ==========
figure                          value
==============================  ==========
setup_slack_ns                  0.2325
hold_slack_ns                   0.1069
route_violations                0
routed_logic_cases              47
routed_logic_failures           0
routed_logic_listed_misses      2
routed_reset_unknown_outputs    0
==============================  ==========

The two listed misses are the logic bench's own (DR-23), and the logic
bench printed the same figures on the routed netlist as on the RTL (control
logic document, section 15). Detailed routing reached zero violations after
its antenna repair, which placed 4 diodes. The bench printed
routed_reset_unknown_outputs = 0 over both of the reset test's cases, fb
running and fb still.

The block's size is given in the next table, from the flow's final report.

===============================================  =====================
quantity                                         value
===============================================  =====================
die                                              369.1 x 369.1 um
core area                                        133,626 um^2
cell area (without fill), utilisation            56,558 um^2, 42%
cells (without fill and tap cells)               5,545
flip-flops                                       894
multi-input gates                                3,713
inverters                                        150
timing repair buffers                            500
clock buffers and clock inverters                119 and 165
antenna diodes                                   4
tap and fill cells                               1,768 and 12,671
synthesis alone (typical Liberty)                5,034 cells, 47,159 um^2
===============================================  =====================

The bench took 1,933 s of wall time and 3,638 CPU s, with other jobs on the
machine. Detailed routing took 14.3 minutes of it, because two violations
held on through its stubborn-tile iterations before the last was cleared,
and the logic bench on the routed netlist about 5 minutes (406 CPU s of case
runs after its Verilator build).

5 Timing changes
================

The first runs, with a 9.0 ns fb period at both corners, missed setup in the
fb domain. The kit's full-adder cells, which the platform maps adders to,
ripple, and mash2's two accumulator carry chains in series with the phase
step took 16.9 ns at the slow corner. The
adders are now Yosys's own, and mash2 forms the two carries from one
three-input sum (second_sum + first_sum + frac, whose top two bits are
c1 + c2) and subtracts the fraction from D beside the carry chain, adding
the offset to the integer bits alone. The change is combinational, and
Yosys's equivalence check (equiv_make, equiv_simple -seq 2, equiv_induct)
proved the new mash2 equal to the old one on all 154 outputs and registers.
After clock tree synthesis the longest fb path arrived at 10.66 ns at the
slow corner, against 16.90 ns before, both with about 1.3 ns of clock
latency. It still missed a 9.0 ns period by 0.66 ns, which the slow
oscillator never reaches, and the fb period became the corner's own (section
3.1). A delay target for ABC (ABC_CLOCK_PERIOD_IN_PS of 4500 ps) left the
mapped adders unchanged and was dropped.

The crossing from D to the DAC code then set the worst setup slack at the
slow corner, 0.36 to 0.43 ns in runs of the same logic. Making the
modulator's ratio and registers known from reset without an fb edge moved
nothing on that path, yet the next two runs gave -0.18 ns and, with only the
ratio and p reset that way, -0.83 ns, so the placement and repair of this
path vary by about a nanosecond with any change of the netlist. dac_code now
forms the code from one two-input sum of D and a biased error register and
compares its top bits with constants (control logic document, section 9).
Its first run gave -0.97 ns, with a three-input sum that synthesis built as
a ripple chain. With the two-input sum it gave 0.2325 ns (section 4).

6 Not run
=========

The flow stops after its final report. It writes no GDS, and neither its
KLayout DRC nor its LVS (which fails as installed) is run, so the routed
block has no design-rule or layout-versus-schematic check beyond detailed
routing's own count and its antenna check. The final report's own timing is
not used, because its SPEF reader drops every net whose name holds brackets
(1,102 warnings), among them most of the clock tree. No gate-level
simulation with delays (SDF) is run, so the routed netlist's runs check its
function, and the timing rests on the static analysis. Corners between slow
and fast (typical, or slow at 1.71 V) are not timed.
