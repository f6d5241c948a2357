=================
coufrac datasheet
=================

1 Design
========

coufrac is a fractional-N transmit clock IP for the serializer of a 1.6 Gb/s
half-rate serial link, on SKY130 at 1.8 V. It multiplies a 40 MHz crystal
clock to any frequency from 640 to 800 MHz, in steps of 40 MHz times 2^-24,
and delivers it as two complementary full-swing phases. One IP therefore
serves every link rate between the integer ratios 16 and 20 without a change
of crystal.

The loop is a type-II third-order charge-pump loop around a three-stage
pseudo-differential ring oscillator. The oscillator runs at the output
frequency, so the ratio N of output to reference lies between 16 and 20. A
tri-state phase-frequency detector compares the reference with the divider
output fb, a current-steering charge pump drives a passive second-order
filter of the kit's res_high_po and cap_mim_m3_1, and the filter voltage
vctrl tunes the ring within one of 16 bands. A chain of true single-phase
clock 2/3 cells divides by any ratio from 8 to 31, and a differential to CMOS
buffer turns the ring's output pair into clk_p and clk_n. One bias block
supplies every analog block from a single master current.

The fractional part of N comes from a second-order MASH modulator in the
logic, which changes the divider ratio on every fb edge. The modulator keeps
the mean ratio exact, but each fb edge then lands early or late by up to
about two VCO cycles, and a plain loop would pass that quantization error to
the output as noise and fractional spurs. coufrac removes it where it
arises. The logic keeps an exact running sum D of the ratios issued less
N, which is the predicted phase error of the next fb edge in VCO cycles. A
unit-element DAC beside the charge pump converts D into the charge that the
pump will deliver for that error, with the opposite sign, in the same
reference cycle. The charges balance when

    dPhi x tVCO x Icp = tDAC x D x Iref,

and the design ties each term to its counterpart. Each DAC unit is Icp/128
from the pump's own mirror, so a change of the pump code scales both
together. The DAC pulse lasts exactly four VCO cycles, counted by a TSPC
counter on the oscillator tap, so tDAC follows tVCO. The code is D requantized to 1/32 of
a cycle with first-order error feedback, less a constant half cycle that
keeps it within the 48 units of each half.

The DAC has a source half and a sink half, because an up pulse of the pump
is cancelled by the sink units and a down pulse by the source units. Each
half has its own 6-bit trim over about plus and minus 20%, so each is
matched to the pump current it opposes and the pump's own up and down
mismatch is removed with it. The trims are set in operation by a sign-sign
LMS loop. A one-bit pseudo-random dither is added to the divider ratio and
to D, so the DAC cancels it like the modulator's own error, and an
early/late flop at the detector inputs tells the logic which edge came
first. The correlation of the early bit with the dither is zero only when
the DAC gain is right, and each half steps its trim by the sign of that
correlation.

The logic also holds the host registers, runs the start-up sequence (bias,
binary band search, integer lock, fractional lock, cancellation) and detects
lock and loss of lock. It is synthesisable SystemVerilog in three clock
domains (the rising and falling edges of the reference and fb). The analog
blocks are hand-written SPICE subcircuits at transistor level, and no block
is drawn yet, so every circuit figure in this datasheet is from the
schematic with estimated wire loads.

2 Block diagram
===============

The diagram below shows the blocks and the signals between them.

::

    ref 40 MHz ──┬────────────► PFD ── up/dn ──► PUMP ─┐
                 │               ▲                     ├─► vctrl ─► LOOP FILTER
                 └► EARLY/LATE   │     DAC ◄── code ───┤              │
                      │ early    │      ▲ 4-cycle TSPC │              ▼
                      ▼          │      │ pulse (pre)  │     VCO (3-stage ring, 16 bands)
      host ──► LOGIC ─ ratio ──► DIVIDER 8..31 ◄─ tap ─┴──────────┤
               (MASH + dither + accumulator,                      ▼
                DAC code)                              BUFFER ─► clk_p, clk_n

The pump and the DAC form one cell (pump_dac) on a shared mirror. The
divider gives pre, a pulse that leads fb by a fixed number of tap cycles, so
that the DAC window is centred on the fb edge. The analog top,
coufrac_core, instantiates the eight blocks and a kit buffer on every line
to and from the logic.

3 Ports
=======

The ports of coufrac_core are listed in subcircuit order in the table below.
Every digital input passes a kit buffer (sky130_fd_sc_hd__buf_1) inside
coufrac_core and comes from the logic (coufrac_ctrl). Buses are written bit
by bit with bit 0 the least significant.

============  =========  ==================================================================
Port          Direction  Function
============  =========  ==================================================================
ref_in        input      40 MHz reference clock, rising edge used, through a kit buf_2
en            input      1 runs the bias and the oscillator, 0 turns both off
icp0..icp3    input      pump code of the band in use, Icp is 3.125 uA times (10 + code)
b0..b3        input      oscillator band, band 15 is the fastest
hold          input      1 stops the pump and the DAC and ties vctrl to vmid (band search)
dac_en        input      1 enables the DAC
sign          input      1 selects the sink half (positive code), 0 the source half
th0..th47     input      thermometer DAC code, th0 first, one unit of Icp/128 each
ts0..ts5      input      source half trim, binary, 32 nominal
tk0..tk5      input      sink half trim, binary, 32 nominal
p0..p4        input      divider ratio, 8 to 31, may change until 3 tap cycles after fb
ref_out       output     buffered reference for the logic, through a kit buf_2
fb_out        output     divider output for the logic, through a kit buf_2
early_out     output     1 when fb rose before ref, through a kit buf_2, valid by the falling ref edge
clk_p         output     full-swing clock, 640 to 800 MHz
clk_n         output     complement of clk_p
vctrl         analog     control voltage and loop filter node, for observation only
vdd           supply     1.71 to 1.89 V
vss           supply     ground
============  =========  ==================================================================

Each clock phase is specified into four sky130_fd_sc_hd__dfxtp_1 clock pins
and 50 fF of wire, the serializer load of every bench. The supply range is
1.8 V plus and minus 5% and the temperature range is -40 to 125 C.

4 Registers
===========

The host reaches the logic over a synchronous port in the reference domain.
It writes on the rising ref edge while the write strobe is high, with a
5-bit address and 24 bits of data, and the read data shows the register at
the host address one rising edge later. The registers are listed below
(rtl/regs.sv).

=========  =========  ======  ===========  ==============================================
Address    Name       Width   Reset        Content
=========  =========  ======  ===========  ==============================================
0          ctrl       4       0            [1:0] mode (0 integer, 1 fractional,
                                           2 cancelled), [2] start, [3] trim hold
1          n_int      5       19           integer part of N, 16 to 20
2          frac       24      0            fractional part of N in units of 2^-24
3          trim_src   6       32           source trim preset, reads the trim in use
4          trim_snk   6       32           sink trim preset, reads the trim in use
5          band       5       0            [4] override enable, [3:0] band
6          status     9       0            read only, see below
16 to 31   icp        4 each  table        pump code of band (address less 16)
=========  =========  ======  ===========  ==============================================

A write is refused, and the range error bit is set, for mode 3, for n_int
outside 16 to 20, for n_int of 20 with a nonzero fraction (in either order
of writing), for any bit above the register's width, for a write to status
and for the unused addresses 7 to 15. A refused write changes no register.
An accepted write of n_int or frac, or a write of ctrl that changes the
mode, restarts the sequence from BAND. A write of a trim loads it at once.
Start is a level, so clearing it returns the logic to IDLE with en low, and
setting it clears the sticky status bits.

The status bits are these.

=====  ================================================================
Bit    Meaning
=====  ================================================================
0      lock, in the running state of the mode
1      loss of lock since the last start (sticky)
2      trim alarm (sticky)
3      range error, a refused write since the last start (sticky)
4      time-out error, the sequence stopped after three time-outs
7:5    sequencer state (codes in section 5)
8      trims valid, set once both trim accumulators have ended their fast
       steps after a start or a trim preset
=====  ================================================================

The pump code table resets to codes of 5 to 9, one for each band, chosen
from the typical corner's Kvco so that Icp times Kvco over N lies nearest
15,000 uA MHz/V at N = 19 (tools/icp_table.py). The table is indexed by band
only and cannot follow the spread of Kvco between corners.

5 Operating modes and start-up
==============================

coufrac has three modes. In integer mode the divider runs at round(N) and
the modulator is off. In fractional mode the modulator runs and the DAC is
off. Cancelled mode is the normal mode: the modulator, the DAC, the dither
and the LMS trim all run. Integer and fractional modes serve bring-up and
comparison.

Setting start runs the sequencer through the states below. Each state is
shown with its code in the status register and what it drives.

=========  =====  ====================================================================
State      Code   Action
=========  =====  ====================================================================
IDLE       0      en low, ratio round(N)
BIAS       1      en high for 40 reference cycles (1 us) while the bias settles
BAND       2      vctrl held at vmid, modulator at the full N without dither, binary
                  band search of four steps and a fifth that keeps the nearer band
INTEGER    3      vctrl released, modulator off, ratio round(N), wait for lock
FRACTION   4      modulator on, wait for lock
CANCEL     5      modulator, DAC, dither and LMS on at the stored trims, wait for lock
STOPPED    7      after the third time-out, until a new start or restart
=========  =====  ====================================================================

Lock in a state short of the mode's running state moves on to the next
state. Each waiting state times out after 320 reference cycles (8 us) and
returns to BAND, and the third time-out stops the sequence with the
time-out bit set. CANCEL times out as well, so that a cancelled loop that
never settles cannot wait for ever. Loss of lock returns to BAND and sets
the sticky loss bit.
With the band override set, start runs BIAS and then goes to the running
state with the override band, its stored pump code and the stored trims,
and every later return to BAND (a restart, a time-out or a loss of lock)
goes to the running state instead. BIAS is never skipped, because the
pump's mirrors need most of its 40 cycles to settle after en rises.

Lock needs the fb count to equal the reference count in two consecutive
windows of 32 reference cycles. In fractional and cancelled modes the early
bit must also agree with the sign of the predicted error on at least 60 of
64 edges whose predicted error is 1/8 cycle or more. Near an integer N too
few edges carry such an error, and lock comes from the counts alone. The
dither, and with it the trim, runs only where some edge can qualify as a
trim sample, so near an integer N the trims hold their stored values and no
alarm is raised.

A word whose predicted errors never come close to zero, such as 19.2,
19 + 1/3 or 18 + 1/7, gives the trim no sample. In CANCEL with the trims not
valid and no sample of the sum of the halves in 2^16 reference cycles
(1.64 ms), the sequencer runs the modulator at the word plus 2^-10 (less
2^-10 at 20) until the trims are valid and for one more span of 2^16
cycles, loads each trim with its mean over that span, and returns to the
requested word with the trims held. The trims-valid status bit tells the
host when the trims have ended their fast steps. A start, a write of the
word or the mode, or a trim preset releases the hold.

The architecture's lock-time budget is 15.6 us at the slow corner against
the specification's 20 us. In the last run of the control logic's own
testbench, around a stub loop with an ideal early bit (RTL in Icarus, not a
circuit figure), the band search took 266 reference cycles (6.65 us) against
the 6.1 us of the budget, and lock in cancelled mode came 502 reference
cycles (12.6 us) after start. The lock time of the loop is a row of the
model bench (section 6.1).

6 Results by corner
===================

The three sign-off corners are given in the next table. Every circuit bench
of the sign-off run runs at all three, and the logic's bench and reset test
run once.

======  =======  ==========  ===========  ===================
Corner  Process  Supply (V)  Temp (C)     Resistors and MIM
======  =======  ==========  ===========  ===================
tt      tt       1.80        27           typical
ss      ss       1.71        125          high
ff      ff       1.89        -40          low
======  =======  ==========  ===========  ===================

Most figures in this section come from the sign-off run, which is ``signoff
run signoff/coufrac.toml`` in a clean clone of commit d67ad12. It ran every
bench at the three corners, with 8 mismatch samples a corner for the buffer
and pump_dac benches. The other figures come from runs by hand, each named
where it is given, either
``signoff sim signoff/coufrac.toml BENCH --corner X`` of one bench or a
plain ngspice or Icarus run, as the block's own datasheet records it. No
block is drawn, so every circuit figure is from the schematic with
estimated wire loads and none is from an extracted layout. Bandwidth,
phase margin, jitter, spur, cancellation and lock time are model figures,
computed from simulations of the schematic blocks at the same corner. Jitter
and phase noise are estimates from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in
a transient.

6.1 Rows of the sign-off run
----------------------------

The next table gives every row of the sign-off run at each corner. Where a
row prints one value for each band, pair, sample or case, the table gives
the range. A blank cell is a corner that the row does not judge, and a
figure in parentheses was printed by the same run at a corner that the row
does not judge. A row marked not met misses its limit in this run. The
verdict of the run is open, because 8 of its 34 rows are not met.

=====================================  ================  ================  ================  ================  =======  ==============================
Row                                    tt                ss                ff                Limit             Result   Bench and basis
=====================================  ================  ================  ================  ================  =======  ==============================
Lowest band frequency (MHz)            370.3             322.0             433.2             at most 640       met      vco, schematic
Highest band frequency (MHz)           1182.1            910.2             1542.6            at least 800      met      vco, schematic
Adjacent band overlap (%)              19.8 to 26.6      15.9 to 22.2      22.7 to 35.1      at least 3        met      vco, schematic
Closed-loop bandwidth (MHz)            1.69 to 2.01      1.69 to 1.84      1.17 to 2.22      1.5 to 2.5        not met  model bench, model
Phase margin (degrees)                 61.3 to 61.6      61.2 to 61.5      54.1 to 61.3      at least 55       not met  model bench, model
Lock from power-up (us)                12.93             12.90             12.88             at most 20        met      model bench, model
Integrated jitter (ps rms)             (6.46)            6.37              (7.87)            at most 15        met      model bench, model estimate
Integrated jitter, stretch (ps rms)                      6.37                                at most 11        met      model bench, model estimate
Fractional spur (dBc)                  -61.8             -61.8             -62.2             at most -35       met      model bench, model
Cancellation at 10 MHz, stretch (dB)   22.8              23.1              22.4              at least 16       met      model bench, model
Model against transistors (%)          3.84              5.98              6.35              at most 20        met      loop step run, schematic
Pump against DAC charge (%)            0.20 to 22.6      0.01 to 17.3      0.04 to 30.6      at most 5         not met  pump_dac, 8 samples, schematic
Output duty cycle (%)                  48.69 to 50.55    48.81 to 51.38    48.84 to 50.31    47 to 53          met      buffer, 8 samples, schematic
Settling of the residual (ns)          1266.4            1417.9            991.4             at most 3000      met      loop settling run, schematic
Residual over 20 cycles, p-p (ps)      63.47             135.85            11.52             at most 150       met      loop settling run, schematic
Power of the locked loop (mW)          5.310             (4.474)           (6.826)           at most 32        met      loop lock run, schematic
Logic bench, failed cases              4                                                     at most 0         not met  logic bench, model
Logic bench, trim alarm cases          2                                                     at least 1        met      logic bench, model
Unknown outputs after reset            0                                                     at most 0         met      reset test, RTL in Icarus
Setup slack, hold slack (ns)           no bench                                              at least 0        not met  flow, not built
Violations after routing               no bench                                              at most 0         not met  flow, not built
Divider wrong period counts            0                 0                 0                 at most 0         met      divider, schematic
fb edges without pre 3 cycles ahead    0                 0                 0                 at most 0         met      divider, schematic
Shortest fb high time (tap cycles)     7.00              7.01              7.00              at least 6        met      divider, schematic
Pump up against down (%)               0.02 to 2.07      (0.07 to 1.70)    (0.07 to 2.63)    at most 2         not met  pump_dac, 8 samples, schematic
DAC window width (tap cycles)          4.003 to 4.030    (4.014 to 4.047)  (3.994 to 4.022)  3.9 to 4.1        met      pump_dac, 8 samples, schematic
DAC window centre (tap cycles)         -0.036 to -0.016  (-0.046 to        (-0.032 to        -0.25 to 0.25     met      pump_dac, 8 samples, schematic
                                                         -0.026)           -0.011)
Icp x R at code 6 (V)                  0.550             0.550             0.548             0.495 to 0.605    met      bias, schematic
Bias start-up from en (ns)             170               252               120               at most 1000      met      bias, schematic
Bias start-up from the supply (ns)     146               226               92                at most 1000      met      bias, schematic
Early/late wrong decisions             0                 0                 0                 at most 0         met      early_late, schematic
Loop fb count errors                   0                 0                 0                 at most 0         met      loop lock run, schematic
Loop corrections of the wrong sign     0 of 10           0 of 9            0 of 10           at most 0         met      loop lock run, schematic
=====================================  ================  ================  ================  ================  =======  ==============================

The rows down to the routing violations are the specification's, and the rows
below them are the project's own. The settling and residual rows stand twice
in the run, once at tt alone as the first lock rows and once at every corner,
with the same figures. The setup slack, hold slack and routing rows fail
because the flow script of the logic is not built. The project's sampled rows
on the pump_dac bench judge the typical corner's samples, and the same run
printed the figures in parentheses at ss and ff.

In the sign-off run the model bench gave bandwidth and phase margin for each
band that could reach 640 to 800 MHz at the corner, at the frequency where
it locks nearest the middle of the control window. Both rows were missed by
one band at ff. Band 10 reaches the range only at 800 MHz with vctrl at
0.511 V, where its Kvco is 157 MHz/V, and gave 1.173 MHz and 54.1 degrees.
Band search never keeps band 10 at ff, because at vmid it runs at 912.5 MHz
and bands 7 and 8 lie nearer every frequency up to 800 MHz. The model bench
now follows the sequencer's band search on the measured tuning curves and
figures each band at every frequency where the search keeps it (section 3 of
the model bench's datasheet). Run by hand with that bench
(``signoff sim signoff/coufrac.toml model --corner X``, model from the
schematic blocks), the rows are met at every corner, as the next table gives.

====================  ==============  ==============  ==============  ==============
Figure (model)        tt              ss              ff              Limit
====================  ==============  ==============  ==============  ==============
Bands figured         7 to 12         11 to 15        3 to 8          none
Bandwidth (MHz)       1.83 to 1.99    1.53 to 1.83    2.12 to 2.23    1.5 to 2.5
Phase margin (deg)    61.6 least      61.2 least      61.0 least      at least 55
Jitter (ps rms)       (6.46)          6.37            (7.54)          at most 15
====================  ==============  ==============  ==============  ==============

The least bandwidth is band 11 at ss, which band search keeps up to 679 MHz,
where it locks at vctrl 1.062 V with 182 MHz/V and gives 1.525 MHz, 1.7%
inside the limit. With the pump_dac cell of commit f3ac513 the same bench at
ss gives 1.515 to 1.813 MHz, 1.0% inside the limit, at least 61.2 degrees
and 6.35 ps (``signoff sim signoff/coufrac.toml model --corner ss``, by
hand, model). The pump code table is indexed by band and written from
the typical corner's Kvco, so it cannot centre band 11 at both tt and ss. The
margin less the pfd's half-cycle sampling delay, which the bench prints
without judging it, is 54.7 degrees at ff.

The jitter row is judged at ss alone, as the specification sets it, and asks
for the pump_dac cell extracted. That cell is not drawn yet, so the 6.37 ps
holds for the schematic only. Section 6.3 gives the jitter by source.

The loop bench runs the specification's two-run form, because the whole
transistor loop takes over four CPU hours a corner. The settling run has
every block as transistors except the oscillator and the divider, which are
behavioural stand-ins fitted to the core's own tuning curve and delays at
the corner. It runs 1900 ns from the preset start (band, pump code and trims
preset, vctrl 50 mV above its lock value, the reference 0.5 ns early,
cancelled mode). The step run and a twin without the step use the same
stand-ins, and the model agreement compares the step run's residual less the
twin's with the linear model at the loop parameters measured at the corner.
The lock run has every block as transistors for ten reference cycles from
the lock control voltage and gives the power and the count and sign rows. A
cycle enters the sign test when its phase error is at least 30 ps, which
left nine cycles at ss. The full transistor run (``make loop-full``) has not
been run to its end and gives no figure.

The settling run at tt of the sign-off run is shown in the figure below.

.. figure:: plots/lock_transient_tt.png

   Settling run of the loop bench at tt (schematic, oscillator and divider as
   fitted stand-ins), with vctrl above and the residual of each fb edge
   below, inside the band of plus and minus 75 ps. tools/plot_lock.py draws
   this plot from the sign-off run's settling run at tt pixel for pixel.

The sign-off run also applied the three planted faults named in
signoff/coufrac.toml (doc/faults.rst), and each made its row fail. Its spec
check took 5255 s and its fault check 661 s of wall time on 8 cores. The CPU
time of each loop run was 2511, 2245 and 2918 s for the settling run at tt,
ss and ff, 983, 868 and 1176 s for the step run, 988, 875 and 1171 s for its
twin and 1114, 882 and 1364 s for the lock run. The model bench took 629, 615
and 708 CPU s.

6.2 Other figures of the sign-off run
-------------------------------------

The benches of the sign-off run print more figures than its rows judge. The
next table gives those that describe the design, from the same run.

=========================================  ===============  ===============  ===============  ====================================
Figure                                     tt               ss               ff               Bench and basis
=========================================  ===============  ===============  ===============  ====================================
Kvco over the 16 bands (MHz/V)             184 to 355       141 to 258       235 to 484       vco, schematic
Bands the band search can choose           5 to 13          10 to 15         2 to 10          model bench, schematic curves
Band for 760.04 MHz, vctrl (V)             10, 0.975        15, 0.774        8, 0.859         model bench, schematic
Icp at that band's code (uA)               52.36            50.10            55.60            model bench pump deck, schematic
R (kOhm), C1 (pF), C2 (pF)                 11.00, 44.02,    13.05, 49.39,    9.27, 38.92,     model bench filter deck, schematic
                                           3.00             3.37             2.65
pfd minimum pulse (ps)                     211              275              162              model bench pfd deck, schematic
Tap to fb, divider into pump_dac (ps)      544              711              434              model bench DAC deck, schematic
DAC window (tap cycles), centre after fb   4.005, +0.025    4.021, +0.038    4.011, +0.011    model bench DAC deck, schematic
Ring L(1 MHz) (dBc/Hz)                     -100.0           -98.5            -98.5            model bench, model estimate
Master current (uA)                        12.49            10.53            14.78            bias, schematic
i_vco and i_buf (uA)                       20.00            16.53            23.42            bias, schematic
vmid (V)                                   0.897            0.851            0.943            bias, schematic
Early decision delay, worst case (ps)      675              903              517              early_late, schematic
Step run, residual before the step (ps)    53.3             874.5            1302.1           loop step run, schematic
=========================================  ===============  ===============  ===============  ====================================

The pfd minimum pulse here is the model bench's, with the pump_dac switch
gates as capacitors. The step run's figure is the residual's peak to peak
from the DAC's start to the step (section 9).

The tuning curves at tt are shown in the next figure.

.. figure:: plots/tuning_curves.png

   Tuning curves of the 16 bands at tt across the control window, with 640
   to 800 MHz shaded (schematic, the model bench's curves deck with the
   core's loads). benches/model/plots.py drew it from the model bench at tt
   of the clean-clone sign-off run of d67ad12.

6.3 Jitter by source
--------------------

The model bench's noise budget for 10 kHz to 20 MHz at N = 19 + 1/1024 is
given by source in the next table, in ps rms (model estimate, from
schematic blocks). The figures come from ``signoff sim signoff/coufrac.toml
model --corner X`` by hand at commit a76a715 (2026-12-21), with the pump_dac
cell that holds each half's output node on a cascode. The row judges ss
alone. The budget column is the architecture's allocation at ss.

==================================  ======  ======  ======  ======
Source                              tt      ss      ff      Budget
==================================  ======  ======  ======  ======
vco                                 3.75    4.71    3.09    6.0
DAC residue, measured               6.02    8.96    4.72    3.0
timing kick of pump against DAC     4.28    3.18    6.04    5.6
requantization of D                 1.03    0.82    1.37    1.4
pump and DAC noise                  0.99    1.03    0.85    4.0
filter resistor                     0.86    0.92    0.68    0.6
reference, assumed floor            0.29    0.27    0.31    2.0
total, root sum of squares          8.45    10.73   8.45    10.1
==================================  ======  ======  ======  ======

The DAC residue is no longer an assumed trim accuracy. The model bench runs
the pump_dac bench's deck at its corner without mismatch, which solves each
half's trim on the slope between codes 8 and 40, as the LMS does, and
measures each half's window charge against the pump's at codes 8, 24 and 48
at vctrl 0.5 V, vmid and vdd - 0.5 V. The budget takes every case at the
lock point, and the residue carries the halves' gain errors, their static
charges and the code dependence. The next table gives the residue's fit at
each corner from the same runs.

===================================  ======  ======  ======
Figure (model bench, schematic)      tt      ss      ff
===================================  ======  ======  ======
sink gain error after trim (%)       +0.05   -0.50   -0.95
source gain error after trim (%)     +0.44   +1.13   -1.92
sink static charge (fC)              -0.01   -0.78   +0.53
source static charge (fC)            -0.42   -0.64   -0.05
largest case off the fit (%)         3.40    6.89    3.34
largest case error (%)               5.45    9.21    4.54
===================================  ======  ======  ======

The residue exceeds its allocation of 3.0 ps at every corner, and the
total at ss, 10.73 ps, still meets the row's 15 ps and the 11 ps stretch.
The code-8 cases off the fit and the static charges set it, not the gain
after trim. The filter resistor exceeds its allocation at tt and ss, and the
timing kick at ff. The ring line comes from differential kicks and leaves
out the ring's response to common-mode noise from its starving devices, so
it may read low (doc/model_bench.rst). The reference line is an assumed
crystal floor of -150 dBc/Hz, not a simulation.

The fractional spur follows from the same residue. It reads -34.72 dBc at
tt, -32.39 dBc at ss and -37.71 dBc at ff, so the spur row is not met at tt
and ss. Under the assumed 1% trim it read -61.8 dBc, which was never a
measured figure. Cancellation at 10 MHz is 22.9, 22.7 and 22.3 dB.

The phase noise by source is shown in the next figure.

.. figure:: plots/phase_noise_by_source.png

   Phase noise by source at N = 19 + 1/1024 and ss (model estimate from
   simulated sensitivities and device noise), with the timing kick drawn
   heavy. benches/model/plots.py drew it from the model bench at ss by
   hand at commit a76a715, whose integrated jitter is the 10.73 ps above.

6.4 Figures of runs by hand
---------------------------

The next table gives figures that the sign-off run does not print, each
with the run by hand that gave it. The pfd bench has no row, so the sign-off
run did not run it.

==========================================  ===================================  ===============  ===============================================
Figure                                      Value                                Limit            Run
==========================================  ===================================  ===============  ===============================================
pfd minimum pulse (ps)                      193, 247, 147 at tt, ss, ff          150 to 250,      pfd bench, signoff sim at each corner,
                                                                                 design only      schematic
pump_dac charge, worst, nominal tt (%)      not met, 10.3                        at most 5        pump_dac deck of signoff sim --samples 0 in
                                                                                                  ngspice, schematic
pump_dac up against down, nominal tt (%)    0.30 to 0.65                         at most 2        same run
pump_dac charge, tt, second draw (%)        not met, 28.3                        at most 5        pump_dac bench, signoff sim --seed 2, 8 samples,
                                                                                                  schematic
pump_dac up against down, second draw (%)   not met, 0.00 to 2.19                at most 2        same run
Icp x R at code 6, crossings (V)            0.539 slow and cold, 0.545 fast      0.495 to 0.605   bias bench, signoff sim --at, schematic
                                            and hot at 1.71 V
Band range at the crossings (MHz)           333.8 to 1019.8 slow and cold,       at most 640,     vco bench in its earlier form, signoff sim --at,
                                            453.3 to 1373.8 fast and hot         at least 800     schematic
Least band overlap at the crossings (%)     14.3 and 13.3                        at least 3       same runs
Duty cycle at the crossings (%)             50.14 to 50.17 and 49.57             47 to 53         buffer bench, signoff sim --samples 0 --at,
                                                                                                  schematic
pfd minimum pulse at the crossings (ps)     262 and 173                          150 to 250,      pfd bench, signoff sim --at, schematic
                                                                                 design only
Early/late threshold under mismatch (ps)    within 10 of zero                    20 to resolve    4 samples at tt and ss, ngspice, schematic
Modulator and code testbench                61 of 61 checks pass                 all              RTL in Icarus 13
Control logic testbench                     38 of 38 checks pass                 all              RTL in Icarus 13, stub loop
Trim testbench                              28 of 28 checks pass                 all              RTL in Icarus 13
Synthesis of coufrac_ctrl                   4275 cells, 820 flops, no latch      none             Yosys with read_slang
Project tests                               338 pass, 1 expected failure         all              make test (pytest), 2026-12-21, the failure a
                                                                                                  listed miss; CI runs it beside the sign-off
==========================================  ===================================  ===============  ===============================================

The crossings are slow and cold at 1.71 V (ss at -40 C) and fast and hot at
low supply (ff at 125 C and 1.71 V). At both crossings the early/late cell
made no wrong decision. The repaired divider, with fb three tap flops after
pre, and the repaired pump_dac cell were run again at both crossings on
2026-12-21 (signoff sim with --at, nominal, schematic). The divider counted
every period right with pre three tap cycles ahead and a shortest fb high
time of 7.00 cycles at both. The pump_dac cell held up against down (0.07%
to 0.90% and 0.03% to 0.20%) and its window (4.013 to 4.026 cycles, centre
within 0.054 of fb), and missed its charge match as at the sign-off corners
(9.0% slow and cold with the source trim at its rail of 63, 9.5% fast and
hot). The pfd's 150 to 250 ps is a design window and
not a limit of the specification. The stub loop of the control logic
testbench has an ideal early bit, so its band search of 266 reference cycles
and its lock 502 reference cycles (12.6 us) after start check the sequences
and not the loop.

6.5 Figures not measured yet
----------------------------

The figures in the next table have no run yet. Each row names the run that
will give it.

======================================  ===============================================================
Figure                                  Run that will give it
======================================  ===============================================================
Setup and hold slack, routing           stock OpenROAD flow of the logic at the slow and fast corners
Extracted pump_dac figures and jitter   pump_dac layout, extraction and its configuration of kind analog
Whole transistor loop to its end        ``make loop-full``, over four CPU hours a corner
Hold settling of vctrl                  pump_dac bench, vctrl on the filter through the hold switch
Crossings of the repaired cells         divider and pump_dac benches slow and cold, fast and hot at 1.71 V
Trim settling time                      model of the LMS trim from the rails, as a model bench figure
Power of the pfd and early_late cells   no bench prints it, the loop's lock run includes it
Supply pushing and a supply step        no bench yet
======================================  ===============================================================

7 Power by block
================

The power of each block is given in the next table, from each block's own
bench in the sign-off run (schematic), against the architecture's budget at
the typical corner. Each figure is the one that the bench printed in that
run, and the block datasheets give the same figures. The block benches run
their blocks alone at their own settings, so their sum is a guide and not
the loop's figure.

==========================  =============  =============  =============  ===========  ==========================================
Block                       tt (mW)        ss (mW)        ff (mW)        Budget (mW)  Bench and setting
==========================  =============  =============  =============  ===========  ==========================================
vco, with the bias cell     1.91           1.47           2.46           9            vco, the point nearest 800 MHz
divider                     0.29           0.27           0.32           3            divider, 800 MHz, ratios 14 to 23
buffer with its load        1.14 to 1.22   0.95 to 1.01   1.32 to 1.43   5            buffer, 8 samples, 747 to 849 MHz at tt
pump_dac                    1.39 to 1.91   1.36 to 1.76   1.48 to 2.11   1, with pfd  pump_dac, 8 samples, mean over the cases
                                                                         and          with DAC windows, Icp of 50 uA
                                                                         early_late
pfd and early_late          not measured   not measured   not measured   with         no bench prints it
                                                                         pump_dac
bias                        0.616          0.477          0.772          1            bias, code 6, with its three outputs
loop_filter                 none           none           none           none         passive
whole loop, in lock         5.310          4.474          6.826          19, limit    loop lock run, all transistors,
                                                                         32 at tt     760.04 MHz
==========================  =============  =============  =============  ===========  ==========================================

The vco bench's supply feeds the bias cell as well as the ring, so the vco
line includes the bias cell's own current and overlaps the bias line. The
pump_dac line is over its budget share. Its figure includes the folded
cascode amplifier that holds the dummy node at vctrl, whose tails were
shortened to 0.5 um so that the pump has its current within BIAS
(doc/cells/pump_dac.rst), and it is the mean over the bench's cases, which
include full-scale DAC windows. The whole loop locks at 760.04 MHz in band 10
at pump code 7 at tt (band 15 at code 9 at ss, band 7 at code 8 at ff), and
its figure is the mean supply power of coufrac_core over the lock run. The
serializer's clock pins load the buffer as capacitance, and the serializer's
own power is not counted. The whole
loop uses 17% of the 32 mW limit at tt.

8 Area
======

8.1 Method
----------

No block is drawn yet, so the area is an estimate from the devices of each
schematic. The command below reads every cell file and prints, for each
cell, its device count, its device area by kind and an estimated drawn area.

::

    python3 tools/area.py

The device area of each kind is defined in the next table, with the layout
factor that turns it into an estimated drawn area.

=====================================  ===========================================  ======  =============================================
Device kind                            Device area                                  Factor  Reason for the factor
=====================================  ===========================================  ======  =============================================
MOS (nfet and pfet 01v8, lvt, nvt)     w x l plus ad and as, times m                3.0     poly end caps, diffusion and well spacing,
                                                                                            taps, guard rings and local routing
MIM (cap_mim_m3_1)                     w x l times m                                1.3     0.84 um spacing between units, plate straps
poly resistor (res_high_po)            w x l times m, w from the name if fixed      2.0     contact heads of about 1 um a side, spacing
                                                                                            between folded legs
bipolar (pnp_05v5)                     kit layout bounding box times m              1.2     well spacing to neighbours
standard cell (sky130_fd_sc_hd)        kit LEF size times m                         1.25    row utilisation of 80%
=====================================  ===========================================  ======  =============================================

Where a transistor line gives no ad or as, the tool takes 0.29 um of
contacted diffusion on each side. The kit's own logic cells give a check on
the MOS factor. Their footprints from the kit's LEF are 1.6 to 3.1 times
the active area of their transistors counted this way (inv_1 3.1, buf_1 2.0,
inv_2, buf_2 and nand2_1 1.6), and analog layout with guard rings, dummies
and matched devices is less dense than logic, so 3 sits at the top of that
range. The figures are estimates to plan a floor plan, not layout figures.
The tool stops with an error on any line it cannot read, on a model
without an area rule and on a missing file.

8.2 Area by cell
----------------

The next table gives the result of the command on the cells of commit
a76a715, which holds the pump_dac cell with the output cascodes of each
half. Areas are in um2, and the tool took under 1 s
of CPU. The coufrac_core row counts only its kit buffers, and the last row
adds every block.

==========================  =======  ========  ========  ========  ========  ========  ========
Cell                        Devices  MOS       MIM       Resistor  Bipolar   Std cell  Estimate
==========================  =======  ========  ========  ========  ========  ========  ========
bias                        220      1,226.3   1,300.0   370.0     404.0     0         6,594
buffer                      53       263.8     0         0         0         0         791
divider                     186      102.8     0         0         0         0         308
early_late                  56       62.5      0         0         0         0         188
loop_filter                 28       0         23,269.8  15.3      0         0         30,281
pfd                         60       83.9      0         0         0         0         252
pump_dac                    804      29,694.3  0         0         0         0         89,083
vco                         84       371.6     0         8.4       0         0         1,132
coufrac_core, buffers       81       0         0         0         0         309.0     386
coufrac_core with blocks    1,572    31,805.1  24,569.8  393.7     404.0     309.0     129,015
==========================  =======  ========  ========  ========  ========  ========  ========

The device area of the whole IP is 57,482 um2 and the estimate is about
129,000 um2, or 0.129 mm2. The pump_dac (69% of the estimate) and the loop
filter's MIM (23%) dominate. The output and idle cascodes of each half,
their keep-alive units and the reservoirs of their replica gate biases
added 98 devices and 6,018 um2 of device area to the pump_dac. The pump_dac's device area doubled with its
pump references (commit f3ac513): up against down now rests on two pairs of
4 um devices at the current density of the 2 um devices they replaced, sized
for matching, and that took the worst up against down figure under mismatch
from 2.63% to 1.74%. The rest is the 96 DAC units and their bias diodes, all
8 um long for matching, the folded cascode amplifier that holds the dummy
node and its two MOS reservoir capacitors of 80 um by 10 um. At the cells of
commit d67ad12 the estimate was 77,700 um2. The bias's share comes from its nine pnp devices of the kit's fixed 6.7 um
square layout, its MIM compensation and its long resistors. MIM capacitors
sit between metal 3 and metal 4, so part of the filter could be placed over
the transistors. The estimate does not assume this, because the filter node
would then couple to the circuits under it.

9 Limitations
=============

The limitations below hold for the present design on the schematic, each
with the run that shows it.

* The pump and DAC charges differ by up to 12.4% at tt, 16.8% at ss and 9.4%
  at ff under mismatch against the 5% limit, and by 5.45%, 9.2% and 4.5%
  without mismatch (``signoff sim signoff/coufrac.toml pump_dac --corner X``,
  8 samples, by hand at commit a76a715, schematic). This is the fourth
  recorded attempt on that row (doc/attempts.rst). Each half's output node
  now sits on a cascode, so the node's share of a window's charge is under
  0.7 fC, and the trims land inside their range at every corner and
  crossing. The misses are code-8 cases, set by the pump's own charge,
  which does not scale with the phase error (2.4 to 3.2 fC short at code 48,
  up to 1.5 fC at code 8). The pump's up and down currents differ by at
  most 1.05% at tt, 0.61% at ss and 1.84% at ff in the same runs. The dummy
  node moves 4.6 to 5.5 mV during a case against the 1 mV aimed at
  (doc/cells/pump_dac.rst).
* The fractional spur row is not met at tt and ss (-34.72 and -32.39 dBc,
  model, section 6.3), now that the model takes the DAC's residue from the
  pump_dac deck at the corner in place of an assumed 1% trim. The code-8
  cases and the halves' static charges set it. Codes 1 to 7 are not
  measured, and the model holds their residue at that of code 8.
* The pump code table is indexed by band and written from the typical
  corner's Kvco, so it cannot follow the spread of Kvco between corners.
  The bandwidth of band 11 at ss, 1.515 MHz with the present pump_dac cell,
  lies 1.0% inside its limit (model, by hand), and with the pfd's sampling delay the margin at ff falls
  to 54.7 degrees (model, not judged).
* Kvco at 760 MHz is 283, 266 and 328 MHz/V at tt, ss and ff in the vco bench
  (by hand, doc/cells/vco.rst), above the 150 to 250 MHz/V first planned, and
  over every band and corner it runs from 141 to 484 MHz/V.
* The control logic's bench runs 47 cases and fails none, with two listed
  misses (``signoff sim signoff/coufrac.toml logic``, model, by hand,
  doc/logic.rst). The two misses stack the static offsets of the design
  review (early/late flop +10 ps, down 2.6% above up, pfd reset 262 ps):
  the source half ends 3.73% and 2.70% from its match at 19 + 1/1024 and
  19.3719 against 2%, because the difference of the halves still follows
  the static phase offset. The early/late flop's offset under mismatch is
  within 5.5 ps at every corner (8 samples, schematic). The trims wander by
  up to 5.3 steps (3.3%) about their means, and the trim rules go beyond the
  design review and have not been reviewed.
* The flow script of the logic is not built, so setup slack, hold slack and
  routing are not measured.
* No block is drawn. The jitter row holds on the schematic only, and the
  specification asks for it with the pump_dac cell extracted. An extracted
  ring is expected to run at 0.45 to 0.8 of its schematic frequency. The
  highest band reaches 910 MHz at ss, so a drawn ring that keeps less than
  0.88 of its schematic frequency would not reach 800 MHz there, and the band
  range must be reworked once the ring is drawn. The area in section 8 is an
  estimate from device areas.
* The whole transistor loop has not been run to its end. The lock run starts
  in lock, but the transistor divider's first fb edges come about 23 ns
  before the first reference edge, so vctrl falls from its lock value first
  and the ten judged cycles are partly a reacquisition. The pfd's operating
  point is metastable, with both state nodes near 0.8 V, and no deck sets
  them yet. The full run's start through coufrac_ctrl runs BIAS in integer
  mode from an arbitrary phase, so it cannot start from the preset phase
  error.
* In the step runs at ss and ff the residual moved by 874 and 1302 ps peak to
  peak between the DAC's start and the step, against 53 ps at tt, so at those
  corners the loop was still settling when the step came, and the model
  agreement there rests on the twin run's subtraction of that drift.
* The PFD's later output pulse shortens by 15 to 25 ps as the phase
  difference grows from zero to 100 ps, a kink of 1 to 9 ps near zero. Its
  minimum pulse (147 to 262 ps over the corners and crossings) leaves the 150
  to 250 ps design window by 3 ps at ff and by 12 ps when slow and cold. The
  pfd was not run under mismatch.
* The divider's flops are dynamic, so the tap frequency has a lower limit set
  by leakage. The cell was run down to 400 MHz at ss and 125 C in its earlier
  form. The divider has no reset, its first fb period after power-up is not
  counted, and it was not run under mismatch.
* The early/late threshold moved by up to 10 ps over four mismatch samples,
  half of the 20 ps that must be resolved. A larger sample was not run.
* The repaired divider and pump_dac cells have not been run at the crossings
  of the supply and temperature ranges, and no crossing case is kept as a
  row. Hold settling of vctrl through the pump_dac switch is not benched.
  Supply pushing and the response to a supply step were not simulated.
* The sign-off run is too long for CI. Its spec and fault checks alone took
  5916 s (99 minutes) of wall time on 8 cores, against the 30 minutes
  that CI aims at and the 45 minutes it must stay under. The loop bench's
  settling run takes 2245 to 2918 CPU s a corner, and the pump_dac bench 5 to
  8 CPU minutes a mismatch sample against the 2.5 minutes that CI needs
  (signoff/pending).

10 Later work
=============

The specification names two changes after the first release. A PFD with a
delayed overlap of its up and down outputs will keep both pump switches on
for a short fixed time in every cycle, so that the pump's transfer stays
linear through zero phase error and crossover distortion no longer folds
the modulator's noise into the band. Dynamic element matching in the DAC
will rotate the choice of units from cycle to cycle, so that the mismatch
of single units averages out instead of leaving a code-dependent error that
the two trims cannot remove.
