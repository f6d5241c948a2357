bias
====

1 Design
--------

The bias cell holds the master current of the IP and hands it out as sunk
currents. A beta multiplier with a res_high_po degeneration resistor sets
12.5 uA in each of its two branches. Its gain factor ratio is 4, and its PMOS
mirror uses low-Vt devices to keep headroom at the slow corner. The current of
a beta multiplier falls with the square of the resistance and with the
mobility, and the two move against each other over the sign-off corners, so
the master current stays within 2% of typical at ss and ff. A weak start-up
device pulls the PMOS gate low until the core conducts and then rests off.

A PMOS copy of the master current feeds a cascoded NMOS diode, which sets the
gate of every output mirror. A second copy feeds a long NMOS diode that sets
the cascode gate, so the mirror drains sit near 0.3 V. Every output is an NMOS
mirror unit of 3.125 uA (1 um by 2 um) under a cascode. The pump current on
i_pd is built from 1, 2, 4 and 8 units, and each bit switches the gate of its
cascode between the cascode bias and vss, so the mirrors stay biased. The
i_vco and i_buf outputs are fixed 6.4-unit mirrors of 20 uA each.

The vmid output is vdd/2 from a divider of two 100 kOhm res_high_po resistors,
buffered by a single-stage follower with a low-Vt NMOS pair, a 200 uA tail and
a PMOS mirror load sized so that the mirror node sits near vdd/2. The follower
is compensated by its load. A 1.8 pF MIM capacitor on vmid keeps it stable
while the hold switch is open, and the 50 pF on vctrl only slows it further.
With en low every gate is pulled to its off rail and the divider is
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
i_pd    output     sinks 3.125 uA times the code (25 uA at code 8)
i_vco   output     sinks 20 uA for the vco
i_buf   output     sinks 20 uA for the buffer
vmid    output     buffered vdd/2, drives 50 pF through the pump_dac hold switch
vdd     supply     1.71 to 1.89 V
vss     supply     ground
======  =========  ==========================================================

Each current output expects a diode-connected PMOS with its source at vdd and
holds its current for port voltages from 0.6 V to vdd - 0.4 V.

3 Measured figures
------------------

The testbench drives en and the code through kit buffers (sky130_fd_sc_hd__buf_2)
and loads each current output with a diode-connected standard-Vt PMOS, which
puts the ports near the low end of their window. The code is 8 for start-up,
then 4, then 15. Start-up is the time from en crossing half the supply until
all three currents stay within 2% of their settled values. vmid is joined
through a transmission gate (NMOS 10 um, PMOS 20 um, both 0.15 um long) to a
50.9 pF MIM bank precharged first to vss and then to vdd, and the settling time
is the last instant the bank lies more than 10 mV from vmid. A second copy of
the cell at code 15 has its three ports forced together from 0.6 V to
vdd - 0.4 V, and compliance is the largest change of each current over that
span. Power is the supply voltage times the whole current returned through the
cell's vss, which includes the sunk output currents, at code 8.

The next table lists the figures from the schematic with estimated wire loads,
each from ``signoff sim signoff/coufrac.toml bias --corner tt`` (and ``ss``,
``ff``).

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
i_pd at code 4 (uA)                12.50     12.46     12.72
i_pd at code 8 (uA)                25.00     24.91     25.44
i_pd at code 15 (uA)               46.86     46.69     47.68
i_vco (uA)                         20.19     19.86     20.07
i_buf (uA)                         20.19     19.86     20.07
vmid (V)                           0.899     0.854     0.945
half supply (V)                    0.900     0.855     0.945
port voltage, i_pd at code 15 (V)  0.630     0.669     0.638
port voltage, i_vco (V)            0.649     0.692     0.658
compliance, worst output (%)       0.11      0.13      0.13
start-up (ns)                      91        113       75
vmid settling from vss (ns)        382       522       279
vmid settling from vdd (ns)        421       501       313
power at code 8 (mW)               0.562     0.498     0.617
power with en low (nW)             0.9       18        0.4
=================================  ========  ========  ========

The vmid settling time holds for a hold switch of about the size above. Its
on-resistance near mid-supply adds directly to the settling, so a smaller
switch in the pump_dac can take vctrl past 1 us.

4 Outside the sign-off corners
------------------------------

The master current follows the mobility and the inverse square of the
resistance, and the sign-off corners pair them so that they cancel. Across
the crossings of the specification's ranges they add. The next table gives
i_pd at code 8 from operating-point runs of the schematic cell alone, with the
port held at 0.8 V, outside the sign-off benches.

========================  ============  ===========  ===========
Process and resistors     Supply (V)    Temp (C)     i_pd (uA)
========================  ============  ===========  ===========
tt, nominal               1.80          -40          20.1
tt, nominal               1.80          27           25.0
tt, nominal               1.80          125          30.2
ss, high                  1.71          -40          16.5
ff, high                  1.89          -40          16.6
ff, high                  1.89          27           20.1
ss, low                   1.71          27           33.5
ff, low                   1.71          125          37.8
ss, low                   1.71          125          41.9
========================  ============  ===========  ===========

The pump current therefore spans -34% to +68% of its typical value over the
full ranges, against within 2% at the three sign-off corners. Holding it
closer needs a reference whose current goes as 1/R with a flat voltage, or a
code table that also follows temperature.

The bias testbench itself was run at two crossings, with
``signoff sim signoff/coufrac.toml bias --corner ss --at temp=-40`` and
``--corner ff --at temp=125 --at vdd=1.71``. At ss and -40 C the pump current
at code 8 is 16.5 uA, start-up takes 265 ns, and vmid settles in 803 ns from
vss and 989 ns from vdd, just inside 1 us because the follower's tail current
falls with the master current. At ff, 125 C and 1.71 V the pump current at
code 8 is 37.8 uA and vmid settles within 282 ns.
