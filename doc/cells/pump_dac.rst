pump_dac
========

1 Design
--------

The pump_dac cell holds the charge pump, the quantization-error cancellation
DAC, its pulse counter and the mirror that feeds pump and DAC from the bias
output i_pd. The i_pd port is the gate of a cascoded PMOS diode, so the bias
sees a diode. Icp is four times the i_pd current and each DAC unit is Icp/128,
so the pump code from the register table scales pump and DAC together. The
cell is sized for Icp from 35 to 80 uA, about 50 uA at lock (i_pd of 12.5 uA).

The pump is current steering. The up and down sources are cascoded mirrors
that always conduct, and a switch pair sends each current either to vctrl or
to the dummy node. Each output cascode is four copies of its reference
cascode, at the same length and current density, so the mirror devices of
reference and output see the same drain voltage. The cascode biases are weak
diodes that leave between 0.26 and 0.40 V across every mirror device at the
three corners and keep both output cascodes saturated at vctrl 0.5 V and
vdd - 0.5 V (schematic operating points). The gate drives are sized so that
each switch turns on faster than its partner turns off, so a pair makes
before it breaks.

The dummy node is held at vctrl by a folded cascode amplifier in unity
gain. An NMOS and a PMOS input pair, each on a tail of 2 Icp, feed the two
folding nodes, so either pair alone covers one end of the control window.
The cascodes run at the densities of the pump's reference cascodes from the
same bias lines, and the bottom mirror is a wide-swing mirror, so the two
sides of the amplifier see nearly the same drain voltages. The offset that
remains is mostly the net static current into dummy over the input
transconductance: the two DAC halves dump their idle units into dummy, so
a difference of their trimmed currents moves dummy (0.4 to 2.1 mV in the
runs of section 3, largest at 0.5 V, where only the PMOS pair works). The
amplifier draws about 350 uA, which raised the cell's power from 500 to
670 uW to 820 to 1010 uW. Two MOS reservoir capacitors of about 3 pF each
hold dummy through the pulses and set the amplifier's dominant pole.

The DAC has 48 source units and 48 sink units of Icp/128. Every unit is a
long-channel mirror device that conducts at all times. Its thermometer line
steers it, through a minimum switch pair at its drain, either to the output
node of its half or to the dummy node, so the unit's current, the shared gate
node and the output node never see the code, and a code that changes just
before the window finds no node that has to settle. Near the ends of the
control window a code switch only conducts once the unit's drain has moved a
few hundred millivolts from the output, where the unit still has headroom,
so the switch then also acts as its cascode. The window steers each output
node into vctrl or back to dummy through transmission gates, which hold the
output node at vctrl or dummy over the whole control window. The gates are
2.4 times the minimum width: a half's output node carries up to 48 units
through them, and minimum gates left srcout 0.3 V from dummy and more than
10 ns from settling after a code step. Wider gates inject more channel
charge near vctrl 0.5 V. sign selects
the sink half (1) or the source half (0) for the window, dac_en enables it,
and outside the window every unit ends in dummy.

The units carry no cascode of their own. A shared cascode above the units
would rest without current, and so drift, while the code of its half is 0.
The 8 um channel length sets the unit's output resistance instead, which
moves its current by about 3% over the vctrl window (schematic operating
points at tt). Each half is biased by a diode of eight unit devices, whose
current comes from its own 6-bit trim mirror. The trim branches are binary
weighted on a base of 128/160. Every sink bit is built from one PMOS size
(1.25/2) in series stacks and in parallel, because the kit's width bins
differ by up to 2.3 times in current density, and bits of 5, 2.5 and
1.25 um made code 23 stronger than code 32. The source bits are NMOS of
2, 1 and 0.5 um and stacks of 0.5 um, which were found consistent with
each other. One code step is 1.13/160 of the current at code 32 in the sink
half and 0.8/160 in the source half (operating points at tt), so each
half covers about -20% to +20%. A trim branch that is off dumps its current
to a rail so that no node floats.

The DAC window is four tap cycles long and is counted by tap edges alone.
The divider's pre rises three tap cycles before fb. Five inverting TSPC flops
of the kind that makes fb take pre on the next five tap edges, and the window
runs from the first flop to the fifth, so its centre falls on the third tap
edge after pre, which is the edge that launches fb. pre's own delay, which
moves by hundreds of picoseconds over the corners, never moves the window.
The counter's clock is tap gated by an enable latched while tap is low, so it
never makes a runt pulse. The enable is pre and not the fifth flop, so the
clock runs from pre to the window's end and the counter draws nothing between
windows. While pre is low the five flops are held at rest by one device each,
so the dynamic flops keep no state across the idle time. hold stops pump and
DAC and ties vctrl to vmid through a transmission gate of about 400 Ohm.

The cell has 698 transistors, 384 of which are the DAC units, their steering
switches and the code line inverters.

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

The bench (benches/pump_dac.sp) holds vctrl with a voltage source and takes
each charge as the integral of its current. The bias output is a transistor
mirror at 12.5 uA, so Icp is 50 uA. tap runs at 760 MHz through a kit
inverter and drives the divider cell itself, whose ratio lines (14) come
through kit buffers, so pre and fb come with the divider's own delays. tap
starts high, so the operating point holds pre low and the counter at rest.
up and dn come through kit inverters as 250 ps pulses, the longer one
carrying the phase error of the code around the fb edge. dac_en and sign
come through kit buffers and each thermometer line through 1 kOhm.

The first run, at vmid, measures the pump alone at phase errors of -24 and
+24 codes and with equal pulses, all before the first pre, and then one
window of each half at code 24 with its pump pulses, at trim 32. The
residual and the DAC share of each window, with the half's own trim step
(section 1), fix the trim code of each half (trim_src, trim_snk). This
single solve stands in for the binary search of the earlier bench, which
took six runs a half. It assumes the trim step of the design at tt, so a
step that moves over the corners leaves part of the correction undone.
Under mismatch the divider can rest in another state at the operating
point and give its first fb edge several nanoseconds early or late. The
first run is then repeated once, timed on the first fb edge after 17.5 ns,
with its code step after the pump-alone cases.

Three runs follow at the trimmed codes, at vctrl 0.5 V, vmid and vdd - 0.5 V,
each from its own operating point. Each has four fb periods. The code of
each takes over on the falling ref edge 12.5 ns before its window, from the
code before it: +8, -8, +48 and -48 at the two ends, and -48, +48, -8 and +8
at vmid. The runs therefore hold steps from 0 and from the opposite full
scale for both halves, and every case is a step. charge_error_pct is the
residual against the base charge of the run (equal pulses), as a share of
the pump charge for that phase error (the pump-alone charge at vmid scaled
by the code). up_down_pct compares up and dn held on for 3.5 ns each after
the last case, read over their last nanosecond. window_width_cycles and window_centre_cycles are the width
of the internal window and its centre against fb in tap cycles, for every
case. tap_to_pre_ps and tap_to_fb_ps are the divider's delays from the
launching tap edge, dummy_offset_mv is dummy less vctrl just before the
first case, and pump_dac_uw is the cell's mean power over the cases. A
failed measure, a start away from the operating point or an fb edge more
than 30 ps from its expected time stops the run without figures.

Each corner was run once without mismatch through ``signoff sim
signoff/coufrac.toml pump_dac --corner CORNER --samples 0`` (schematic
cells, the kit's corner models) on a shared and loaded machine. The next
table gives the figures of those runs. The charge figures are the worst of
the four cases at each control voltage, with the case in parentheses. These
runs held up and dn for 2.2 ns instead of 3.5 ns, so their up_down_pct
reads up to 0.8% high at the window ends (section 4).

=======================================  ==============  ==============  ==============
Figure (schematic, nominal, one run)     tt              ss              ff
=======================================  ==============  ==============  ==============
trim_snk, trim_src (found codes)         26, 46          31, 52          20, 38
charge_error_pct, worst at 0.5 V         6.5 (+8)        8.2 (+8)        4.5 (-48)
charge_error_pct, worst at vmid          4.2 (+8)        6.0 (+8)        2.6 (-8)
charge_error_pct, worst at vdd - 0.5 V   2.5 (-8)        8.0 (-8)        2.3 (-8)
up_down_pct, 0.5 V, vmid, vdd - 0.5 V    0.76, 0.16,     0.62, 0.08,     1.27, 0.56,
                                         0.80            0.62            0.80
window_width_cycles, range of 12         4.015 to 4.019  4.029 to 4.032  4.006 to 4.015
window_centre_cycles, range of 12        -0.033 to       -0.042 to       -0.028 to
                                         -0.026          -0.040          -0.019
tap_to_pre_ps, tap_to_fb_ps (760 MHz)    488, 494        630, 635        378, 388
dummy_offset_mv, 0.5 V, vmid, top        1.74, 0.75,     2.14, 1.04,     1.86, 0.74,
                                         0.43            0.68            0.39
pump_dac_uw, mean over the cases         820 to 961      822 to 916      843 to 1009
CPU time of the command                  494 s           480 s           507 s
=======================================  ==============  ==============  ==============

The cases at tt read as follows, in the order of each run (sign of the
code, percent): at 0.5 V +8 6.5, -8 5.0, +48 0.5, -48 5.5; at vmid -48 1.1,
+48 0.2, -8 2.9, +8 4.2; at vdd - 0.5 V +8 2.2, -8 2.5, +48 2.0, -48 1.9.
The first version of this cell gave 25.3% worst at tt in the same command
(746 CPU s), with every corner between 25% and 27%.

The window is four tap cycles within 0.04 cycle and centred on fb within
0.05 cycle at every corner, and pump up against down is within 1.3% at every
point. The charge_match row of the specification (at most 5%) is not met:
the worst case is code +8 at vctrl 0.5 V at tt and ss, where the sink half
misses by about 1.1 fC (tt) of 16.6 fC, and the source half runs about 5%
strong at 0.5 V (-48 reads +5.2 fC at tt). 

The same command with ``--samples 2`` at tt (mismatch, schematic, 3.5 ns
holds, 938 CPU s for both samples) found trims of 34 and 40 and of 28 and
58, and charge_error_pct from 0.4% to 10.7%, the worst at 0.5 V with code
-48 in the second sample, where dummy sat 4.1 mV above vctrl. Twelve of the
24 values exceed 5%. up_down_pct reached 2.5% at vmid in the first sample
(0.29% to 2.5% over both), so the pump_up_down row is missed under
mismatch as well. The window stays within 4.015 to 4.030 cycles and its
centre within -0.036 to -0.021 cycle. Under mismatch the divider rested in
another state in both samples, and the trim solve was repeated on the later
fb edge. The eight-sample runs were not made.


4 Notes
-------

The source half's slow node after a code step was its output node srcout.
Its 48 units reached dummy through a minimum transmission gate of about
16 kOhm, so with code 48 srcout sat 0.3 V above dummy, and after a step
from code 0 the units first had to charge srcout and their own drains
there, with a time constant of about 7 ns (scratch transient at vmid, tt,
trims 24 and 49, schematic). A step from 0 to -48 12.5 ns before the window
then delivered 93.2 fC against 103.2 fC with the code held. With gates of
4/0.15 and 8/0.15 and the folded cascode, the same step delivered 104.02 fC
against 104.26 fC, and srcout settled within a nanosecond. The gates kept
(1/0.15 and 2/0.15, below) were not tried alone in this test; every case of
the bench is a step taken 12.5 ns before its window.

The sink half's gain error at vmid came from its trim mirror, not from
timing. Operating points at tt with code 48 steered into the window gave
19.70 uA at trim 32 and 20.14 uA at trim 23, because the narrow sink bits
carried 1.6 to 2.3 times their share (section 1). The solve, which assumed
a linear trim, then moved the wrong way.

Wider window gates settle faster but inject more channel charge at the
ends of the control window, where one device of each gate is strongly on
and its partner nearly off. At tt and vctrl 0.5 V the code +8 case read
13.3% with 4/0.15 and 8/0.15 gates, 8.5% with 2/0.15 and 4/0.15, and 6.5%
with the 1/0.15 and 2/0.15 gates kept (scratch decks and the sign-off run
above, schematic). A window of code 0 moves less than 0.25 fC at 0.5 V,
so the part that depends on the gate width comes with the units' current.
Half-size compensating devices on the vctrl side of each gate, driven by
the complementary gate lines, were tried at tt and 0.5 V and changed the
four cases by less than 0.4% (6.8%, 5.5%, 0.5% and 5.7%), so they were
left out. The cause of the code +8 error at 0.5 V is not found.

The source half runs 2.3% stronger at vctrl 0.5 V than at vmid (operating
points at tt, code 48, trim 32: 18.60 uA against 18.18 uA), because its
units have no cascode and their drains move with vctrl. This and the
dummy offset at 0.5 V (1.7 mV, where only the PMOS input pair works) give
the source half's 5% at 0.5 V. A cascode in every unit, which always
carries current now that the units never switch off, is the remedy that
remains.

The deck runs four transients from four operating points, about 290 ns of
simulated time with the divider. Every operating point is a true one, from
vmid or from the point itself, without starting values, and the deck checks
that vctrl draws no current and dummy sits within 20 mV of vctrl at time
zero. KLU cut the CPU time by 13% with the same figures to the last digit,
and a shorter solve run saves about 2% of the simulated time. Holds of
2.2 ns for the static currents read up against down up to 0.8% higher at
the ends of the window than the 3.5 ns holds, so the holds were kept. Most of the time goes to the divider running at the
tap rate through every run, and the loop's half-period code lead and the
divider's 13 tap cycles from the operating point to the first fb fix most
of the simulated time.
