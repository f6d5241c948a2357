pump_dac
========

1 Design
--------

The pump_dac cell holds the charge pump, the quantization-error cancellation
DAC, its pulse counter and the mirror that feeds pump and DAC from the bias
output i_pd. The i_pd port is the gate of a cascoded PMOS diode, so the bias
sees a diode. Icp is four times the i_pd current and each DAC unit is
Icp/128, so the pump code from the register table scales pump and DAC
together. The cell is sized for Icp from 35 to 80 uA, about 50 uA at lock
(i_pd of 12.5 uA).

The pump is current steering. The up and down sources are cascoded mirrors
that always conduct, and a switch pair sends each current either to vctrl or
to the dummy node. A second copy of the i_pd mirror feeds an NMOS diode of
its own (nu), which drives the down source xdn and an equal device xncopy,
whose current feeds the PMOS diode xupref of the up source xup, so up
against down rests on two pairs alone. Both pairs are 4 um long. In
operating points of the pump section alone under mismatch (40 draws a
corner, schematic), the sigma of up against down is 0.33% at tt, 0.27% at ss
and 0.40% at ff. Each output cascode is four copies of its reference
cascode, and weak bias diodes leave 0.26 to 0.40 V across every mirror
device at the three corners (schematic operating points). The gate drives
are sized so that each switch turns on faster than its partner turns off, so
a pair makes before it breaks.

The dummy node is held at vctrl by a folded cascode amplifier in unity gain,
with an NMOS and a PMOS input pair so that either pair alone covers one end
of the control window. At vmid and tt the NMOS tail carries about 1.7 Icp,
the PMOS tail 1.6 Icp and each folding source 2.6 Icp. In operating points
of the buffer alone under mismatch (16 to 20 draws a corner, schematic), the
offset's sigma is 1.1 to 1.4 mV at each control voltage and corner. Two MOS
reservoir capacitors of about 3 pF each hold dummy through the pulses and
set the amplifier's dominant pole.

The DAC has 48 source units and 48 sink units of Icp/128. Every unit is a
long-channel mirror device (8 um) that conducts at all times. Its
thermometer line steers it, through a minimum switch pair at its drain, to
the output node of its half (srcout, snkout) or to the idle node of its half
(srcdmp, snkdmp). Each of the four nodes sits on the source of a cascode in
weak inversion: the output cascode's drain (srcc, snkc) goes through
transmission gates to vctrl during the window and to dummy outside it, and
the idle cascode's drain is dummy. The window therefore moves only a
cascode's drain, and the output node with its 0.3 pF of steered drains never
shares charge with vctrl (DR-30). The idle and output cascodes of a half are
equal and run at 12 to 60 units each, so a unit's drain moves by less than
0.1 V when its code line steers it, and the gate node of its half, which
holds tens of picofarads of unit gates, hardly sees a code step. An output
node moves by about 60 to 100 mV over the code (section 3.3) and settles
within the 12.5 ns code lead.

Twelve units of each half's own kind keep its output cascode on at code 0
and set how fast the node settles after a step from 0. A mirror of twelve
more units of the same kind, with its input and output drains held at the
output node's level by cascodes, takes the same current off the cascode's
drain. Both window states therefore carry the keep-alive current, and vctrl
sees only the mismatch of the two sets of twelve units and of the mirror,
whatever the trims. A window at code 0, which carries that and the gates'
channel charge, moved -0.32 to 0.36 fC in the runs split in section 4.
Twelve more units keep each idle cascode on at code 48, and those of the two
halves cancel in dummy. The cascode gates come from replica biases: a copy
of each cascode at the density of code 24 sits on a device in triode whose
drop sets the units' headroom, so the output nodes follow vdd and the
cascodes' thresholds over the corners, and a MOS reservoir of about 1.7 pF
on each bias holds it against the 0.2 pF of cascode channel that each code
step couples into it.

Each half is biased by a diode of eight unit devices, whose current comes
from its own 6-bit trim mirror. The trim branches are binary weighted on a
base of 128/160 in the sink half and about 142/160 in the source half, whose
units the output cascodes left about 6% weak against the pump on a base of
128/160. Every sink bit is built from one PMOS size (1.25/2) in series
stacks and in parallel, because the kit's width bins differ by up to 2.3
times in current density. One code step is about 1.13/160 of the current at
code 32 in the sink half (operating points at tt) and, scaled from the
0.8/160 measured on the earlier base, about 0.74/160 in the source half, so
each half covers about -20% to +20%. A trim branch that is off dumps its
current to a rail so that no node floats.

The DAC window is four tap cycles long and is counted by tap edges alone.
The divider's pre rises three tap cycles before fb. Five inverting TSPC
flops of the kind that makes fb take pre on the next five tap edges, and the
window runs from the first flop to the fifth, so its centre falls on the
third tap edge after pre, which is the edge that launches fb. The counter's
clock is tap gated by an enable latched while tap is low, so it never makes
a runt pulse, and it runs from pre to the window's end only. hold stops pump
and DAC and ties vctrl to vmid through a transmission gate of about 400 Ohm.

The cell has 804 transistors, 384 of which are the DAC units, their steering
switches and the code line inverters, and 98 of which are the output and
idle cascodes, the keep-alive units and mirrors and the cascode biases.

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

3.1 Bench
^^^^^^^^^

The bench (benches/pump_dac.sp) holds vctrl with a voltage source and takes
each charge as the integral of its current. The bias output is a transistor
mirror at 12.5 uA, so Icp is 50 uA. tap runs at 760 MHz through a kit
inverter and drives the divider cell itself at ratio 14, so pre and fb come
with the divider's own delays. up and dn come through kit inverters as 250
ps pulses, the longer one carrying the phase error of the code around the fb
edge. dac_en and sign come through kit buffers and each thermometer line
through 1 kOhm. Every run starts from its operating point with tap high,
pauses at its first rising pre and places its pulses and code steps on the
fb edges that pre announces. A run whose divider starts in another state is
placed anew and repeated from the same operating point.

The first run, at vmid and trims of 32, measures the pump alone at phase
errors of -24 and +24 codes and with equal pulses, before the first pre, and
then four windows: the source half at -8 and -40 and the sink half at +8 and
+40, each code taking over 12.5 ns before its window. Each half's trim
(trim_snk, trim_src) is solved so that its slope over those 32 codes matches
the pump's, as the loop's sign-sign LMS does with its dither, so a charge
that does not scale with the code is not read as a gain error. The solve
assumes the trim steps of section 1 at tt.

Three runs follow at the found trims, at vctrl 0.5 V, vmid and vdd - 0.5 V,
each from its own operating point, with six cases each on consecutive fb
edges: codes +8, -48, +48, -24, +24 and -8 at the two ends and -8, +48, -48,
+24, -24 and +8 at vmid. Each code takes over on the falling ref edge 12.5
ns before its window, from the code before it, so every run holds a step
from 0 and steps from the opposite full scale for both halves.
charge_error_pct is each case's residual against the run's base charge
(equal pulses before the first code step), as a share of the pump charge for
that phase error (the pump-alone charge at vmid scaled by the code). Each
case also prints one line for scripts, for example::

    case half=src code=-24 vctrl=0.5 q_dac_fc=50.94 q_pump_fc=-50.31 err_pct=1.24 dummy_min_mv=-1.82 dummy_max_mv=1.87

with q_dac_fc the window charge less the pump's, q_pump_fc the pump's
charge, err_pct their signed sum over the pump's magnitude and the extremes
of dummy less vctrl over the case. An ``edge`` line gives srcout, snkout,
srcc and snkc less vctrl 20 ps before each window edge. up_down_pct compares
up and dn held on for 3.5 ns each after the last case, read over their last
nanosecond. window_width_cycles and window_centre_cycles are the width of
the internal window and its centre against fb in tap cycles, tap_to_pre_ps
and tap_to_fb_ps the divider's delays from the launching tap edge,
dummy_offset_mv is dummy less vctrl over the 0.7 ns before the first code
step, and pump_dac_uw is the cell's mean power over the cases. A failed
measure, a start away from the operating point or an fb edge more than 30 ps
from its place stops the run without figures.

3.2 Nominal figures
^^^^^^^^^^^^^^^^^^^

The next table gives the nominal figures of the present cell, each from
``signoff sim signoff/coufrac.toml pump_dac --corner CORNER --samples 0``
(with ``--at temp=-40`` for ss cold and ``--at vdd=1.71 --at temp=125`` for
ff hot), schematic, 21 December 2026, one ngspice thread each on a copy of
the project, four runs at a time on a machine loaded by other work. The
charge figures are the worst over the six cases of each control voltage,
with its code in parentheses.

=====================================  =========  =========  =========  =========  =========
Figure (schematic, nominal)            tt         ss         ff         ss, -40 C  ff, 125 C,
                                                                        1.71 V     1.71 V
=====================================  =========  =========  =========  =========  =========
trim_snk, trim_src (found codes)       29, 31     32, 38     25, 19     28, 46     30, 20
charge_error_pct, worst at 0.5 V       1.9 (+8)   7.2 (+8)   3.1 (-8)   9.7 (+8)   3.2 (+8)
charge_error_pct, worst at vmid        5.45 (-8)  9.2 (-8)   4.5 (-8)   10.9 (+8)  4.1 (-8)
charge_error_pct, worst at             3.9 (-8)   6.7 (-8)   3.7 (-8)   7.2 (-8)   1.8 (-8)
vdd - 0.5 V
worst over codes 24 and 48             1.3        3.2        2.3        2.9        1.2
charge_error_pct values above 5%       1 of 18    5 of 18    0 of 18    5 of 18    0 of 18
up_down_pct, range                     0.15 to    0.06 to    0.33 to    0.21 to    0.03 to
                                       0.74       0.18       1.47       0.93       0.29
window_width_cycles, range             4.016 to   4.030 to   4.007 to   4.013 to   4.024 to
                                       4.019      4.032      4.015      4.015      4.026
window_centre_cycles, range            -0.033 to  -0.042 to  -0.028 to  -0.055 to  -0.021 to
                                       -0.026     -0.040     -0.019     -0.053     -0.015
tap_to_pre_ps, tap_to_fb_ps            488, 493   629, 635   378, 388   644, 659   460, 460
dummy_offset_mv, range                 0.35 to    1.00 to    -0.07 to   0.38 to    0.29 to
                                       0.85       1.71       0.42       0.98       0.86
dummy less vctrl in a case, largest    5.3        4.6        5.5        5.4        5.1
magnitude (mV)
the same at codes +8 and -8 (mV)       1.5        2.3        1.1        1.8        1.5
pump_dac_uw, mean over the cases       1009 to    950 to     1089 to    904 to     1053 to
                                       1125       1026       1234       1029       1083
CPU time of the run                    180 s      137 s      201 s      175 s      142 s
=====================================  =========  =========  =========  =========  =========

The trims land between 19 and 46 at every corner and crossing, within the
middle of their 6-bit range, where the earlier cell's source trim found 39
to 63. Every case at codes 24 and 48 holds within 3.2%, and every figure
above 5% is a code-8 case, most often the first case of a run (the step from
code 0). The output nodes hold still through every window: srcout and snkout
move by less than 1 mV between the two edges of any case. The cascode drains
sit 3 to 372 mV from vctrl by the gates' I R, and differ between the dummy
and the vctrl side of the window by at most 2.8 mV at tt, 6.0 mV at ss and
11 mV at ss cold. Dummy's excursion during a case reaches 4.6 to 5.5 mV at
codes 24 and 48 and 1.1 to 2.3 mV at code 8, so the 1 mV asked of it is not
met (section 4).

3.3 Headroom
^^^^^^^^^^^^

Operating points of the cell with the bench's bias and the nominal trims of
each corner, at codes 0, 8, 24 and 48 and vctrl 0.5 V, vmid and vdd - 0.5 V,
give the least Vds less Vdsat of each group of devices in the next table, at
vctrl 0.5 V and at vdd - 0.5 V (schematic, ngspice operating points on
scratch decks with the corner models, 21 December 2026). Every device listed
is saturated at every point. The steering switches and window gates are in
triode by design, as are the two bias devices that set the headroom.

=======================================  ===========  ===========  ===========  ===========  ===========
Least Vds - Vdsat (V), at 0.5 V /        tt           ss           ff           ss, -40 C    ff, 125 C,
vdd - 0.5 V                                                                                  1.71 V
=======================================  ===========  ===========  ===========  ===========  ===========
source units                             0.13 / 0.12  0.14 / 0.14  0.12 / 0.11  0.10 / 0.09  0.16 / 0.15
sink units                               0.08 / 0.09  0.10 / 0.11  0.07 / 0.07  0.07 / 0.08  0.09 / 0.10
source keep-alive and idle units         0.13 / 0.13  0.15 / 0.14  0.12 / 0.12  0.11 / 0.10  0.16 / 0.16
sink keep-alive and idle units           0.08 / 0.09  0.10 / 0.11  0.07 / 0.08  0.08 / 0.08  0.09 / 0.10
output cascodes                          0.18 / 0.10  0.09 / 0.03  0.24 / 0.16  0.23 / 0.11  0.11 / 0.04
idle cascodes                            0.18 / 0.12  0.09 / 0.05  0.24 / 0.18  0.23 / 0.19  0.11 / 0.04
keep-alive mirrors and cascodes          0.14 / 0.13  0.10 / 0.06  0.12 / 0.12  0.12 / 0.13  0.12 / 0.05
unit diodes and trim bases               0.53 / 0.53  0.47 / 0.47  0.57 / 0.57  0.41 / 0.41  0.44 / 0.44
cascode bias copies and sources          0.39 / 0.39  0.37 / 0.37  0.43 / 0.43  0.24 / 0.24  0.40 / 0.40
=======================================  ===========  ===========  ===========  ===========  ===========

The least margins are the source output cascode at code 48 and vdd - 0.5 V
when hot (ss: Vsd 0.156 V against Vdsat 0.130 V) and the sink units at code
48 (0.07 V over Vdsat at ff and ss cold). srcout runs from 1.33 V (ff hot,
code 0) to 1.68 V (ff, code 48), 0.21 to 0.38 V below vdd, and snkout from
0.16 V (ff, code 48) to 0.34 V (ss, code 0).

3.4 Mismatch
^^^^^^^^^^^^

The next table gives the figures under mismatch, each from ``signoff sim
signoff/coufrac.toml pump_dac --corner CORNER --samples 8 -j 4`` (schematic
cells, the kit's corner models, 21 December 2026, four runs at a time on a
machine loaded by other work). CPU times are each sample's user and system
time, read from the process table every 3 s.

=======================================  ==================  ==================  ==================
Figure (schematic, 8 samples)            tt                  ss                  ff
=======================================  ==================  ==================  ==================
runs that gave figures                   8                   8                   8
runs placed anew                         1                   2                   0
trim_snk, trim_src (found codes)         26 to 36,           29 to 35,           21 to 28,
                                         22 to 36            28 to 42            15 to 32
charge_error_pct, worst                  12.4 (-8 at vmid,   16.8 (-8 at vmid,   9.4 (+8 at
                                         sample 1)           sample 8)           vdd - 0.5 V,
                                                                                 sample 5)
worst at codes 8, 24 and 48              12.4, 6.9, 3.6      16.8, 6.2, 4.7      9.4, 6.6, 4.7
charge_error_pct values above 5%         25 of 144, 22 of    31 of 144, 29 of    10 of 144, 7 of
                                         them at code 8      them at code 8      them at code 8
up_down_pct, range                       0.005 to 1.05       0.01 to 0.61        0.02 to 1.84
window_width_cycles, range               4.007 to 4.027      4.016 to 4.045      3.998 to 4.020
window_centre_cycles, range              -0.035 to -0.020    -0.041 to -0.032    -0.033 to -0.013
tap_to_pre_ps, range                     476 to 497          606 to 638          371 to 393
dummy_offset_mv, range                   -2.5 to 2.1         -2.2 to 3.0         -2.6 to 3.0
dummy less vctrl in a case, largest      8.1                 7.6                 8.0
magnitude (mV)
pump_dac_uw, mean over the cases         980 to 1132         928 to 1030         1055 to 1246
CPU time a sample                        159 to 221 s        141 to 207 s        197 to 222 s
=======================================  ==================  ==================  ==================

The pump_up_down, dac_window_width and dac_window_centre rows are met in
every sample. The charge_match row (at most 5%) is missed at every corner,
by the code-8 cases above all, and most often by the step from code 0 (-8 at
vmid), which is the worst case at tt and ss. No sample lost a run.

4 Notes
-------

The residual of a case was split into parts with two diagnostic copies of
each deck (scratch decks, not designs): one with every DAC code held at 0
under the cases' pfd pulses, and one with every code at 0 and equal pulses.
The window at code 0 with equal pulses gives the gates' part (the window
gates' channel charge and the keep-alive mismatch). The pump's phase-error
charge with that window, less the pump-alone charge scaled by the code,
gives the pump in the window. The rest is the DAC's own charge, fitted over
the three codes of each half at each control voltage into a part that scales
with the code (gain) and one that does not (the output node and anything
else of the DAC's that does not scale). The parts of the worst cases, all -8
at vmid, are given in the next table, in fC (schematic, ngspice runs of the
decks that signoff wrote, 21 December 2026).

===================================  ========  ==========  ========  ========  ========  =========
Case (schematic)                     residual  gates and   pump in   DAC gain  DAC       fit
                                               keep-alive  the                 offset    residual
                                                           window
===================================  ========  ==========  ========  ========  ========  =========
tt nominal, -8 at vmid               -0.91     0.26        -0.82     -0.55     0.37      -0.17
tt nominal, -24 at vmid              -0.57     0.26        0.16      -1.65     0.37      0.28
tt sample 1, -8 at vmid              -2.06     -0.13       -0.88     -0.50     -0.64     0.09
ss sample 8, -8 at vmid              -2.84     -0.32       -1.35     -0.97     -0.07     -0.13
===================================  ========  ==========  ========  ========  ========  =========

The pump's own charge does not scale with the phase error: against the
pump-alone charge at code 24 scaled by the code, it is 2.4 to 3.2 fC short
at code -48 and up to 1.5 fC off at code 8 in the three split runs, while
the DAC is linear. The slope solve matches the DAC to the pump between codes
8 and 40, so the DAC's gain part cancels most of the pump's shortfall at
codes 24 and 48, and what is left at code 8 is 0.9 to 2.8 fC in these cases,
5.4 to 16.8% of the 16.8 fC that code 8 carries. Dummy moves by up to 8 mV
in a case while the pump's phase-error current leaves it, and the 1 mV asked
of it is not reached. Dummy's excursion is not what bends the pump's charge,
though: with both reservoir devices four times wider, in scratch copies of
the decks of tt nominal and ss sample 8 (schematic, not kept), the largest
excursion fell from 5.3 to 1.4 mV and from 7.6 to 3.8 mV, while the worst
cases moved from 5.45 to 5.68% and from 16.83 to 15.73%. Where the pump's
charge departs from the phase error was not found. The DAC offset part, -0.8
to 1.4 fC, was not split further. It would hold the charge of the cascode
drains, whose potential differs between the dummy and the vctrl side of the
gates by up to 11 mV (ss cold, nominal).

The bench's cost is about 160 to 220 CPU s a sample on the shared machine,
against 102 CPU s for the earlier deck's nominal run at tt on the same
machine the same day (``signoff sim``, 12 cases and one-code solve), so the
150 CPU s aimed at is not reached with 18 cases and a two-code solve. The
four runs simulate about 450 ns, 24 fb periods of 18.4 ns with the lead-ins,
at about 8 CPU s a period. The cases take every fb period with no idle one
between them, the trim solve shares the first run with the pump-alone cases,
and each control voltage keeps its own run: a step of vctrl inside one run
leaves dummy behind for about 40 ns (coufrac design failures, section 1),
more than an operating point and the 16 ns lead-in to the first case cost.
The figures still carry the time grid's noise of a few tenths of a
femtocoulomb, found when a 2% change of the step limit moved a code-8 case
by 1.4 points.

The loop bench ran once at ss and once at tt with this cell and the trims of
section 3.2 in benches/loop_presets.toml (``signoff sim signoff/coufrac.toml
loop --corner ss`` and ``--corner tt``, schematic, 21 December 2026, on a
copy of the committed project). Every loop row held: settle_ns 1391.6 ns at
ss and 1266.5 ns at tt (at most 3000), residual_pp_ps 124.67 ps at ss and
56.2 ps at tt (at most 150; 139.95 and 60.54 ps with the earlier cell),
step_error_pct 2.95% and 2.56%, power_mw 3.834 and 4.644 mW, and no count or
sign errors.
