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

The dummy node is held at vctrl by two five-transistor followers in parallel,
one with an NMOS input pair and one with a PMOS input pair, each on a tail of
1.5 Icp. Near vctrl 0.5 V the NMOS pair runs out of tail voltage and the PMOS
pair alone holds dummy, and near vdd - 0.5 V the roles swap, so either pair
alone can source or sink a pump current and a full DAC half. Two MOS
reservoir capacitors of about 3 pF each hold dummy through the pulses.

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
output node at vctrl or dummy over the whole control window. sign selects
the sink half (1) or the source half (0) for the window, dac_en enables it,
and outside the window every unit ends in dummy.

The units carry no cascode of their own. A shared cascode above the units
would rest without current, and so drift, while the code of its half is 0.
The 8 um channel length sets the unit's output resistance instead, which
moves its current by about 3% over the vctrl window (schematic operating
points at tt). Each half is biased by a diode of eight unit devices, whose
current comes from its own 6-bit trim mirror. The trim branches are binary
weighted, and code 32 gives 160/160 of the nominal current over a range of
128/160 to 191/160. A trim branch that is off dumps its current to a rail so
that no node floats.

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

The cell has 669 transistors, 384 of which are the DAC units, their steering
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
window of each half at code 24 with its pump pulses, at trim 32. The trim
current is 128 + code units of 160, so the residual and the DAC share of
each window fix the trim code of each half (trim_src, trim_snk). This single
solve stands in for the binary search of the earlier bench, which took six
runs a half.

Three runs follow at the trimmed codes, at vctrl 0.5 V, vmid and vdd - 0.5 V,
each from its own operating point. Each has four fb periods. The code of
each takes over on the falling ref edge 12.5 ns before its window, from the
code before it: +8, -8, +48 and -48 at the two ends, and -48, +48, -8 and +8
at vmid. The runs therefore hold steps from 0 and from the opposite full
scale for both halves, and every case is a step. charge_error_pct is the
residual against the base charge of the run (equal pulses), as a share of
the pump charge for that phase error (the pump-alone charge at vmid scaled
by the code). up_down_pct compares up and dn held on for 3.5 ns each after
the last case. window_width_cycles and window_centre_cycles are the width
of the internal window and its centre against fb in tap cycles, for every
case. tap_to_pre_ps and tap_to_fb_ps are the divider's delays from the
launching tap edge, dummy_offset_mv is dummy less vctrl just before the
first case, and pump_dac_uw is the cell's mean power over the cases. A
failed measure, a start away from the operating point or an fb edge more
than 30 ps from its expected time stops the run without figures.

Each corner was run once without mismatch, as the deck
(benches/pump_dac.sp) with the kit's corner models and the schematic cells,
outside signoff, on a shared and loaded machine. The next table gives the
schematic figures of those runs. The charge figures are the worst of the
four cases at each control voltage. The eight-sample sign-off run of the
charge_match row was not made for this version of the cell.

=======================================  ==============  ==============  ==============
Figure (schematic, nominal, one run)     tt              ss              ff
=======================================  ==============  ==============  ==============
trim_snk, trim_src (found codes)         24, 49          26, 54          20, 41
charge_error_pct, worst at 0.5 V         13.0 (-8)       15.7 (-8)       15.8 (-8)
charge_error_pct, worst at vmid          11.1 (-8)       9.9 (-48)       11.8 (-8)
charge_error_pct, worst at vdd - 0.5 V   25.1 (+8)       26.7 (+8)       25.5 (+8)
up_down_pct, 0.5 V, vmid, vdd - 0.5 V    0.34, 0.02,     0.55, 0.05,     0.90, 0.16,
                                         0.35            1.13            0.75
window_width_cycles, range of 12         4.015 to 4.019  4.029 to 4.032  4.002 to 4.015
window_centre_cycles, range of 12        -0.033 to       -0.042 to       -0.035 to
                                         -0.026          -0.040          -0.019
tap_to_pre_ps, tap_to_fb_ps (760 MHz)    488, 494        629, 634        379, 393
dummy_offset_mv, 0.5 V, vmid, top        7.5, -4.6,      8.0, -3.4,      8.2, -4.7,
                                         -14.3           -13.5           -13.7
pump_dac_uw, mean over the cases         513 to 628      500 to 591      535 to 670
CPU time of the deck                     419 s           386 s           430 s
=======================================  ==============  ==============  ==============

The same deck through ``signoff sim signoff/coufrac.toml pump_dac --corner
tt --samples 0`` (schematic, no mismatch) gave the same tt figures, with
charge_error_pct from 1.8 to 25.3, and took 746 CPU seconds for the whole
command.

The window is four tap cycles within 0.04 cycle and centred on fb within
0.05 cycle at every corner, and pump up against down is within 1.2% at every
point. The charge_match row of the specification (at most 5%) is not met.
The worst case at every corner is vctrl vdd - 0.5 V with code +8. At vmid,
where the trim is solved, the errors are 4% to 12% and grow with the code
(7 to 8 fC at code 48 at tt), although the solve sets the residual at code
24 to zero in its own run. Section 4 traces most of them to the settling of
the source half after a code step.


4 Notes
-------

The dummy node sits 7.5 to 8.2 mV above vctrl at 0.5 V and 13.5 to 14.3 mV
below it at vdd - 0.5 V (schematic runs above). At each end one of the two
followers has no tail voltage, and the other works against the dead pair's
mirror. The switched nodes of pump and DAC meet that offset at every switch-over,
and a pump pulse that ends inside the window moves dummy as well, because
the current it leaves behind flows into dummy. These interactions depend on
the code and its half, so the trim at vmid cannot remove them at the ends.
A buffer with far more loop gain (two stages with a class AB output) is the
fix that remains open. A fourfold reservoir (about 28 pF) was tried at tt
on an earlier version of the cell, at vctrl 0.5 V only, and moved the errors
without lowering the worst.

The source half does not settle from a code step in the 12.5 ns that the
loop allows, and this is the main cause of the errors at vmid. In the trim
run the code steps 18 ns before the first window. The vmid run at tt was
repeated with the code stepping 8 ns and 15 ns before each window (scratch
runs of the deck, trims 24 and 49, schematic): the source cases (-48, -8)
read 24.5% and 38.8% at 8 ns, 7.1% and 11.1% at 12.5 ns and 2.8% and 5.5%
at 15 ns, while the sink cases (+48, +8) stayed at 8.5% to 9.4%. The slow
node of the source half has not been found yet. The sink half's error at
vmid does not depend on the step time.

The deck runs four transients from four operating points, about 280 ns of
simulated time with the divider, and takes 390 to 430 CPU seconds a run on
the shared machine. Every operating point is a true one, from vmid or from
the point itself, without starting values, and the deck checks that vctrl
draws no current and dummy sits within 20 mV of vctrl at time zero.
