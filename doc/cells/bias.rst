bias
====

1 Design
--------

The bias cell holds the master current of the IP and hands it out as sunk
currents. The master current is a flat voltage of about 1.25 V across a
100 kOhm res_high_po resistor of the loop filter's width (0.69 um), so it moves as
1/R over process and temperature while the pump current times the filter's R
stays put. The loop bandwidth follows Icp x R x Kvco / N, and Icp x R is the
part that the bias sets.

The reference core is a current-mode bandgap. Two PMOS sources of 12.5 uA feed
two nodes. Node a carries one substrate PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40)
and a 100 kOhm resistor R2 to ground, node b carries eight such PNPs behind
a 9.7 kOhm resistor R1 and a second R2 to ground. An error amplifier drives the PMOS
gates so that the two nodes sit at the same voltage, so each branch carries
VEB/R2 + VT ln(8)/R1, with R1 and R2 both res_high_po. The ratio R2/R1 of
about 10.3 makes the sum flat in temperature. The R2 on node b is 4% shorter
than the one on node a. Below the PNP turn-on the two branches are
then plain resistors of unequal value, node b sits lower, and the amplifier
raises the current, so the core has no operating point between zero and the
intended one.

The error amplifier is a five-transistor stage with a native NMOS input pair
(sky130_fd_pr__nfet_03v3_nvt, 10 um by 0.9 um) on a 6.25 uA tail, with a
low-Vt PMOS mirror load sized like the core sources so that its two drains sit
at nearly the same voltage. The native pair keeps gain with its inputs near
0 V, which a standard or low-Vt pair does not. A 0.8 pF MIM capacitor from the
PMOS gates to vdd sets the dominant pole. A weak PMOS pulls the kick node high
when the cell is enabled, and the kick device pulls the PMOS gates low until
the master current's NMOS diode sinks about a fifth of its nominal current
through a sense device, after which the kick node rests near 0 V.

A PMOS copy of the master current feeds a cascoded NMOS diode of sixteen unit
devices (1 um by 2 um, 0.78 uA each), which sets the gate of every output
mirror. A second copy feeds a long NMOS diode that biases the cascodes. The
pump current on i_pd is ten units plus the code in units, (10 + code) x
0.78 uA, so Icp, which the pump_dac mirrors by four, is 31.25 uA at code 0,
50 uA at code 6 and 78.1 uA at code 15, in steps of 3.125 uA. The code bits
switch 1, 2, 4 and 8 unit devices, and every cascode carries the reference's
current density, so each mirror sees the reference's drain voltage. Each bit
switches the gate of its cascode between the cascode bias and vss, so the
mirrors stay biased while the code moves. The i_vco and i_buf outputs are
fixed mirrors of 25.6 units (20 uA at typical), so the ring's fixed current and
the buffer's current follow the same flat voltage over R.

The vmid output is vdd/2 from a divider of two 100 kOhm res_high_po resistors,
buffered by a single-stage follower with a low-Vt NMOS pair, a 200 uA tail
from the master current and a PMOS mirror load. A 1.8 pF MIM capacitor on vmid keeps it stable while the hold switch
is open. With en low every gate is pulled to its off rail and the divider is
disconnected, so the cell draws leakage only and vmid floats.

2 Ports
-------

The ports are listed in subcircuit order in the table below.

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
en      input      1 runs the bias, 0 turns every branch off
icp0    input      pump code, LSB
icp1    input      pump code
icp2    input      pump code
icp3    input      pump code, MSB
i_pd    output     sinks (10 + code) x 0.78 uA, 12.5 uA at code 6
i_vco   output     sinks 20 uA for the vco
i_buf   output     sinks 20 uA for the buffer
vmid    output     buffered vdd/2, drives 50 pF through the pump_dac hold switch
vdd     supply     1.71 to 1.89 V
vss     supply     ground
======  =========  ==========================================================

Each current output expects a diode-connected PMOS with its source at vdd and
holds its current for port voltages from 0.6 V to vdd - 0.4 V. The currents
are those at typical. Over process and temperature they move as 1/R of
res_high_po, about -26% to +28% (section 4), and Icp x R holds.

3 Measured figures
------------------

The testbench drives en and the code through kit buffers
(sky130_fd_sc_hd__buf_2). The supply and the buffers' supply ramp from zero to
vdd in 200 ns with en high, then en falls at 1.3 us and rises again at 2.0 us.
Each output feeds the block that uses it through an ammeter. i_pd feeds the
pump_dac cell, which runs with up held on, down steered to dummy, hold low and
its DAC idle, into vctrl held at vmid by a voltage source that follows vmid
and draws nothing from it. vmid carries the loop filter through a copy of the
pump_dac hold switch, closed, as it does while the loop is held. i_vco feeds
the vco cell parked with en low, and i_buf feeds the output buffer on the
vco's rails. The code is 6 until 5.7 us, then steps from 0 to 15 every 300 ns,
then falls from 15 to 0. Each i_pd figure is the mean over the last 100 ns of
its step, and code settling is the longest time after a code change until i_pd
stays within 1% of that mean. Start-up is the time from en crossing half the
supply (or from the supply reaching 95% of its final value) until all three
currents stay within 2% of their settled values. vmid is joined through a
transmission gate (NMOS 10 um, PMOS 20 um, both 0.15 um long) to a 50.9 pF MIM
bank precharged first to vss and then to vdd, and its settling time is the
last instant the bank lies more than 10 mV from vmid. A second copy of the
cell at code 15 has its three ports ramped together from 0.6 V to vdd - 0.4 V
over 9 us, and compliance is the largest change of each current over that span
against its value at mid-ramp. Icp x R is the pump's up current into the held
vctrl at code 6, averaged from 2.9 to 3.0 us, times the resistance of a
res_high_po resistor drawn as the loop filter's R, at the same corner, so the
pump_dac cell's own mirror ratio is in it. Power is the supply voltage times
the whole current returned through the cell's vss, which includes the three
sunk output currents, at code 6. The time step is at most 4 ns, so each
settling time is read to about 4 ns.

The next table lists the figures from the schematic with estimated wire loads,
from ``signoff sim signoff/coufrac.toml bias --corner tt,ss,ff -j 2`` (run on
2026-12-22). The CPU times are those of the decks that it wrote, run again by
hand with ``/usr/bin/time``, two at a time, on a machine with a load average
of about 9.

==================================  ======  ======  ======
Figure                              tt      ss      ff
==================================  ======  ======  ======
master current (uA)                 12.49   10.53   14.78
i_pd at code 0 (uA)                 7.81    6.59    9.24
i_pd at code 6 (uA)                 12.49   10.54   14.78
i_pd at code 15 (uA)                19.52   16.46   23.09
pump current at code 6 (uA)         49.98   42.19   59.07
Icp x R at code 6 (V)               0.5498  0.5506  0.5478
filter-kind R (kOhm)                11.00   13.05   9.27
i_vco (uA)                          20.00   16.53   23.42
i_buf (uA)                          20.00   16.54   23.43
vmid (V)                            0.897   0.850   0.943
port voltage, i_pd at code 15 (V)   0.687   0.753   0.676
port voltage, i_vco (V)             0.926   0.908   0.993
compliance, worst output (%)        0.06    0.06    0.07
start-up from en (ns)               174     253     119
start-up from the supply ramp (ns)  144     225     90
settling after a code step (ns)     37      48      29
vmid settling from vss (ns)         343     492     223
vmid settling from vdd (ns)         401     546     260
power at code 6 (mW)                0.616   0.477   0.772
power with en low (nW)              70      103     60
CPU time of the run (s)             57.9    56.5    55.2
==================================  ======  ======  ======

The pump's measured current at code 6 is 4.000, 4.004 and 3.997 times i_pd at
tt, ss and ff, so the pump_dac cell mirrors i_pd by four within 0.1%, and Icp
x R lies within 0.5% of 0.550 V. The pump's current has settled by then: in a
scratch copy of the deck at tt it read 50.38, 49.99 and 49.98 uA over 100 ns
windows from 2.5, 2.7 and 2.9 us, with dummy 61 mV below vctrl while it takes
the down current. The pump's current is read at code 6 alone. In the code
sweep its 300 ns steps are too short for the pump's mirror to settle after a
step down (code 0 after code 6 read 34.0 uA at tt against four times i_pd,
31.2 uA, in a version of the testbench that read the pump at every code), so
Icp at each code, four times the measured i_pd, is given in the next table
from the same runs.

An earlier run of this testbench with a time step of at most 2 ns took 210 CPU
seconds at ss against 123 s for 4 ns in the same session, and every current
and voltage moved by under 0.2%, start-up and vmid settling by under 4 ns,
code settling from 50.5 to 48.1 ns, and the power with en low from 99.8 to
103.7 nW.

====  ==============  ==============  ==============
Code  Icp at tt (uA)  Icp at ss (uA)  Icp at ff (uA)
====  ==============  ==============  ==============
0     31.24           26.34           36.96
1     34.37           28.97           40.66
2     37.48           31.61           44.34
3     40.61           34.24           48.04
4     43.74           36.88           51.74
5     46.86           39.51           55.43
6     49.98           42.14           59.12
7     53.10           44.77           62.81
8     56.23           47.41           66.52
9     59.35           50.04           70.21
10    62.47           52.68           73.89
11    65.59           55.31           77.59
12    68.73           57.95           81.29
13    71.85           60.58           84.99
14    74.97           63.21           88.67
15    78.09           65.84           92.37
====  ==============  ==============  ==============

4 Over supply and temperature
-----------------------------

The crossings of the specification's ranges were run once each, by hand,
from copies of the decks that ``signoff sim`` wrote at ss and ff with the
temperature and supply changed: slow and cold (ss models, resistors and
capacitors high, -40 C, 1.71 V) and fast and hot at low supply (ff models,
resistors and capacitors low, 125 C, 1.71 V), with signoff's start-up file,
on 2026-12-22. Their figures, from the schematic, are given in the next
table.

==================================  =================  =================
Figure                              ss, -40 C, 1.71 V  ff, 125 C, 1.71 V
==================================  =================  =================
master current (uA)                 11.25              13.49
i_pd at code 0 (uA)                 7.03               8.43
i_pd at code 6 (uA)                 11.25              13.49
i_pd at code 15 (uA)                17.55              21.08
pump current at code 6 (uA)         45.02              53.95
Icp x R at code 6 (V)               0.5396             0.5449
filter-kind R (kOhm)                11.98              10.10
i_vco (uA)                          19.37              19.65
i_buf (uA)                          19.37              19.65
vmid (V)                            0.847              0.857
port voltage, i_pd at code 15 (V)   0.490              0.755
port voltage, i_vco (V)             0.696              1.016
compliance, worst output (%)        0.21               0.06
start-up from en (ns)               193                195
start-up from the supply ramp (ns)  172                163
settling after a code step (ns)     37                 41
vmid settling from vss (ns)         591                337
vmid settling from vdd (ns)         989                339
power at code 6 (mW)                0.589              0.549
power with en low (nW)              53                 647
CPU time of the run (s)             59.1               65.6
==================================  =================  =================

Icp x R holds within 2% of the typical value at both crossings, and the
pump's current is 4.002 and 3.999 times i_pd there. At ss and
-40 C the pump_dac's input holds the i_pd port at 0.49 V at code 15, below the
0.6 V of the compliance window, and the step from code 7 to code 8 is 5%
short of the mean step there and the next one 2.5% long, while every other
step is within 1.2%. vmid settles from
vdd in 989 ns at that crossing, just inside 1 us, because the follower's tail
falls with the master current at high resistance.

Operating-point runs of the schematic cell alone, outside the sign-off
benches, with every port held at 0.9 V, covered process tt, ss and ff, each
with the resistor corners it is signed off with and the opposite ones (ss with
low resistors, ff with high), at 1.71, 1.80 and 1.89 V and at -40, 27 and
125 C (45 points). Icp x R at code 6, taken there as four times i_pd times
R, lay between 0.531 V (ss, low resistors,
1.71 V, -40 C) and 0.556 V (ff, high resistors, 1.89 V, 27 C), which is -3.4%
to +1.1% of the 0.550 V design value. The supply alone moves it by about 1.5%
from 1.71 to 1.89 V. The master current itself follows 1/R, and i_vco ran from
14.8 uA (ff, high resistors, 125 C) to 25.6 uA (ss, low resistors, 1.89 V,
-40 C) for 20 uA at typical.

A beta-multiplier reference of the same nominal current moved i_pd by -34%
to +68% over the same ranges.

Transient runs of the schematic cell alone with en tied to the supply and
diode loads, outside the sign-off benches, checked start-up from other supply
ramps. After ramps of 1 ns (ss at 125 C and 1.71 V, ff at -40 C and 1.89 V)
and 2 us (ss with low resistors at -40 C and 1.71 V) the master current was
within 2% of its final value 47 to 182 ns after the ramp ended. After ramps
of 20 us (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V) and 100 us (tt) it
was within 2% before the ramp ended.

5 Pump code table
-----------------

The reset value of the logic's icp_table register (rtl/icp_table.svh) is
written by tools/icp_table.py from the typical vco bench
(tests/cases/icp_table/vco_tt.toml, read from ``signoff sim
signoff/coufrac.toml vco --corner tt``). Each band gets the code whose
Icp x Kvco / N lies nearest 15,000 uA.MHz/V at N = 19. With R = 11 kOhm and
C1/(C1 + C2) = 0.936 that is a 1.3 MHz open-loop crossover and a 2.0 MHz
closed-loop bandwidth at 1.54 times the crossover (the 14,000 of the plan
leaves out the capacitor ratio and gives 1.86 MHz). N is the band's own
frequency at vmid over 40 MHz, so a band that the typical corner does not lock
in carries the Kvco/f of its own band, which is what it keeps where it is
used. The codes, with Icp at the design value of each code, are given in the
next table.

====  ===============  ============  ====  ========  ===============================
Band  f at vmid (MHz)  Kvco (MHz/V)  Code  Icp (uA)  Icp x Kvco / N from nominal (%)
====  ===============  ============  ====  ========  ===============================
0     424.5            184.3         5     46.88     +3.1
1     452.8            189.0         5     46.88     -0.9
2     488.1            191.0         6     50.00     -0.9
3     522.8            192.6         7     53.12     -0.8
4     541.3            229.2         5     46.88     +0.6
5     576.3            234.7         6     50.00     +3.2
6     620.0            236.6         7     53.12     +2.7
7     663.0            238.1         8     56.25     +2.4
8     685.0            282.4         5     46.88     -2.1
9     728.0            288.4         6     50.00     +0.4
10    781.6            289.8         7     53.12     -0.2
11    834.1            291.1         8     56.25     -0.5
12    859.7            344.0         6     50.00     +1.4
13    911.9            352.7         6     50.00     -2.0
14    976.9            354.2         7     53.12     -2.4
15    1040.4           355.2         9     59.38     +2.7
====  ===============  ============  ====  ========  ===============================

6 Bandwidth estimate over the corners
-------------------------------------

The closed-loop bandwidth was estimated with
``python3 tools/icp_table.py --estimate CASE ICP_R``, which takes each band's
Kvco and frequency at vmid from a vco run at the corner and Icp x R at code 6
from the bias bench there. Band search keeps the band whose frequency at vmid
lies nearest the target, so each band serves from halfway to the band below to
halfway to the band above, and the estimate gives the bandwidth at both ends
of that span within 640 to 800 MHz, as 1.54 x Icp x R x Kvco / (2 pi N) x
C1/(C1 + C2), with the band's Kvco between the second and fourth control
points. The vco runs at ss, ff and the crossings were copies of the vco bench
with the i_vco sink set to what this cell sinks there (the signed-off vco
bench uses 20 uA at every corner). This is an estimate from the schematic
benches, not the loop model, whose bandwidth row is still to be built.

The estimate at each corner is given in the next table. The i_vco column is
the sink current of the vco run, and the last column is the CPU time of the
vco runs (two at ss, whose stop time had to be lengthened for bands 6 to
15). Its Icp x R column is four times i_pd times R, from the bias bench
before it measured the pump's current, which moves Icp x R by under 0.1% at
every corner and crossing (sections 3 and 4).

=================  ==========  ===========  ========  ===============  ==============  ============
Corner             i_vco (uA)  Icp x R (V)  Bands     Bandwidth (MHz)  From 2 MHz (%)  vco CPU (s)
=================  ==========  ===========  ========  ===============  ==============  ============
tt, 27 C, 1.80 V   20.00       0.5498       6 to 10   1.89 to 2.11     -5 to +5        not recorded
ss, 125 C, 1.71 V  16.53       0.5501       10 to 14  1.70 to 1.89     -15 to -5       474 and 346
ff, -40 C, 1.89 V  23.78       0.5483       3 to 6    2.04 to 2.26     +2 to +13       not recorded
ss, -40 C, 1.71 V  19.37       0.5393       10 to 14  1.91 to 2.10     -4 to +5        618
ff, 125 C, 1.71 V  19.67       0.5451       5 to 9    1.64 to 1.77     -18 to -11      564
=================  ==========  ===========  ========  ===============  ==============  ============

Over the three corners and both crossings the estimate lies between 1.64
and 2.26 MHz, inside the specification's 1.5 to 2.5 MHz, with the least margin
at ff, 125 C and 1.71 V (9% above 1.5 MHz). Icp x R stays within 2% of its
design value on every bench, so the spread is that of Kvco/f, which the bias
does not set. The ring's current at a given frequency is set by the ring
itself, so the fixed share from i_vco only moves the control voltage at lock.
The bandwidth falls by 10% (slow process) to 21% (fast process) from -40 C to
125 C. The ranges at the same corners with this cell's i_vco stay clear of the rows:
lowest frequency 322, 444, 317 and 427 MHz and highest 910, 1568, 946 and
1243 MHz at ss, ff, ss -40 C and ff 125 C, with at least 14.2% between
adjacent bands.

The vco bench carries the output buffer and serializer but not the divider
and wiring of coufrac_core, so the loop locks 760 MHz two to three bands
higher than the bench (band 10 at tt, 12 at ss and 9 at ff in
benches/loop_presets.toml). With the preset bands, their codes (7, 6 and 6) and
the slope of the presets' own tuning curves at the lock point (287, 237 and
332 MHz/V), the same formula gives 2.03, 1.58 and 2.20 MHz at tt, ss and ff.
The slow corner then has 5% of margin, and the codes chosen for the bench's
bands land on bands whose Kvco/f differs by up to about 10% (the band steps
alternate between a capacitor step and a current step, table in section 5).
A table written from a vco bench with the loads of coufrac_core would remove
that part.

No corner here needs the architecture's fallback, Kvco measured during BAND.
Where the model shows that one does, the measurement must resolve Kvco to a
few per cent: two fb counts of 32 reference cycles at control voltages 0.4 V
apart differ by about 4 counts at 250 MHz/V and N = 19, so one count is 24%.
Windows five times longer (about 8 us for the pair) would exceed the lock-time
budget's spare 4.4 us, while a count of tap edges over the same 32 cycles
differs by about 80 and resolves about 1.3%, at the cost of a counter running
at the oscillator's rate.
