pump_dac
========

1 Design
--------

The pump_dac cell holds the charge pump, the quantization-error cancellation
DAC and the mirror that feeds both from the bias output i_pd. The i_pd port is
the gate of a cascoded PMOS diode, so the bias sees a diode and the port sits
near 0.67 V at typical (schematic operating point). Icp is four times the i_pd
current (100 uA at pump code 8) and each DAC unit is Icp/128, so the pump code
from the register table scales pump and DAC together.

The pump is current steering. The up and down sources are low-voltage cascode
mirrors that always conduct, and a switch pair sends each current either to
vctrl or to a dummy node. A unity-gain follower made of an NMOS-input and a
PMOS-input five-transistor pair in parallel holds the dummy node at vctrl over
0.5 V to vdd - 0.5 V, each on a tail of Icp/5, and MOS reservoir
capacitors hold it through the pulses. The gate drives are sized so that each switch turns on faster than its
partner turns off, so a pair makes before it breaks and a pfd pulse of 200 ps
is delivered whole.

The DAC has 48 source units and 48 sink units. A unit is a long-channel mirror
device with a series switch at the rail, driven by its thermometer line, so a
unit that is off draws no current and the steering sees no change when the
code moves. The units of each half share one cascode and one steering pair.
Each half is biased by a diode of eight unit devices, whose current comes from
its own 6-bit trim mirror. The trim branches are binary weighted, and code 32
gives 160/160 of the nominal current over a range of 128/160 to 191/160. A trim
branch that is off dumps its current to a rail so that no node floats.

The DAC window is timed by a chain of five true single-phase flops on tap. The
window opens on the rising edge of pre and closes when the fifth flop sees pre,
four tap cycles after the edge that launched pre. The first flop samples pre on
the falling tap edge, so pre may arrive at any time in the first half cycle
without a hold race against the buffered clock. The tap pin sees one small
inverter. sign selects the sink half (1) or the source half (0), dac_en gates
both, and hold stops pump and DAC and ties vctrl to vmid through a
transmission gate sized for about 400 Ohm.

The cell has 549 transistors, 288 of which are the DAC units, their switches
and the thermometer inverters.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

===========  =========  ==========================================================
Port         Direction  Function
===========  =========  ==========================================================
up, upb      input      pfd up pulse and its complement, up sources Icp into vctrl
dn, dnb      input      pfd down pulse and its complement, dn sinks Icp
pre          input      divider pulse two tap cycles before fb, starts the window
tap          input      oscillator tap clock for the window counter
dac_en       input      1 enables the DAC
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
mirror at 25 uA (pump code 8), tap runs at 760 MHz through a kit inverter, pre
rises 150 ps after a tap edge, and up and dn come through kit inverters with a
200 ps minimum pulse, the longer one carrying the phase error. A binary search
of each trim at vmid matches the sink half at code +24 against the up charge
for a phase error of 24/32 tVCO, and the source half at -24 against the down
charge. At the trimmed codes each case then runs pump and DAC together, as in
the loop, at codes +-8 and +-48 and at vctrl 0.5 V, vmid and vdd - 0.5 V. The
residual charge is given as a share of the pump charge for that phase error.
up_down_pct compares the static up and down currents at the same three vctrl
points, and pump_dac_uw is the static supply power with all 48 units of both
halves on.

Each corner was run with ``signoff sim signoff/coufrac.toml pump_dac --corner
X --samples 2`` on the schematic. The table gives the schematic figures as the
worst of those two mismatch samples, not of the eight that the specification
row asks for.

======================================  ==============  ==============  ==============
Figure (schematic, 2 mismatch samples)  tt              ss              ff
======================================  ==============  ==============  ==============
trim_snk, found code                    18, 20          18, 21          19, 20
trim_src, found code                    31, 33          31, 35          24, 30
charge_error_pct, worst at 0.5 V        15.2            15.9            14.2
charge_error_pct, worst at vmid         3.9             5.2             3.1
charge_error_pct, worst at vdd - 0.5 V  4.1             4.9             4.9
up_down_pct, worst of 6                 3.8             2.5             6.1
pump_dac_uw, all units on               451 to 452      430 to 432      522 to 538
======================================  ==============  ==============  ==============

The charge_match row of the specification (at most 5% at every corner) is not
met. The worst case at every corner is vctrl 0.5 V with code +8, that is the
sink half against a long up pulse, where the residual is a code-independent
charge of about 5 fC (10% to 16% of the pump charge). Its source has not been
found yet. Away from 0.5 V the worst case is 5.2% (ss, vmid, code +8). The up
against down mismatch under mismatch exceeds the 2% of the loop design at tt
and ff.

The full 8 samples a corner of ``signoff run signoff/coufrac.toml`` in a clean
clone (schematic) gave a worst charge_error_pct of 15.2 at tt, 15.9 at ss and
14.2 at ff, up_down_pct of 0.96 to 3.99 at tt, 0.12 to 2.60 at ss and 2.34 to
6.38 at ff, and trims of 28 to 39 (source half) and 18 to 23 (sink half).

4 Notes
-------

The pump charge is not quite linear in the phase error at small errors. In
scratch runs of the schematic at tt with the pump alone at vmid, a pulse of the
200 ps minimum width lost about 0.5 fC against a long one, so the
step between a phase error just above zero and one just below it is about
1 fC, or 10 ps at 100 uA. The DAC is linear, so this step stays in the residual
and is the largest term at code 8. The pfd minimum pulse falls to about 150 ps
at ff, where the loss grows.

The operating point of the cell needs gmin stepping, and away from vmid that
can end in a false solution. The bench therefore sets starting values for the
bias and counter nodes, checks that vctrl draws no current and that the dummy
node sits at vctrl at the start of every transient, and repeats a transient
from an operating point at vmid when the check fails. A second failure is
printed as an error and voids the run. Model bypass (option bypass=1) gave
false operating points with this cell and is not used.
