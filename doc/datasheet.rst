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
blocks are hand-written SPICE subcircuits at transistor level, and no analog
block is drawn yet, so every circuit figure in this datasheet is from the
schematic with estimated wire loads. The logic is placed and routed on
sky130hd by the stock OpenROAD flow, and its timing comes from that routed
layout.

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
the host address one rising edge later. Writes on the first two rising ref
edges after reset falls are ignored, because the registers leave reset
through a two-flop synchronizer. The registers are listed below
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

The pump code table resets to codes of 5 to 8, one for each band, chosen
from the vco bench at the typical corner so that Icp times Kvco over N lies
nearest 15,000 uA MHz/V, with N the band's own frequency at vmid over
40 MHz (tools/icp_table.py). The table is indexed by band only and cannot
follow the spread of Kvco between corners.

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
runs at all three, and the logic's bench and reset test and the logic flow
run once.

======  =======  ==========  ===========  ===================
Corner  Process  Supply (V)  Temp (C)     Resistors and MIM
======  =======  ==========  ===========  ===================
tt      tt       1.80        27           typical
ss      ss       1.71        125          high
ff      ff       1.89        -40          low
======  =======  ==========  ===========  ===================

The figures in this section come from the newest run of each bench on the
present cells, listed in the next table. No whole sign-off run has been made
of the present design, so the rows were not judged in one run. Each run is
``signoff sim signoff/coufrac.toml`` with the arguments given, unless the
table says otherwise, and the block's own datasheet records it. No analog
block is drawn, so every circuit figure is from the schematic with estimated
wire loads and none is from an extracted layout. The logic's timing alone
comes from a layout, the routed block with the parasitics that OpenROAD
extracted from it. Bandwidth, phase margin, jitter, spur, cancellation and
lock time are model figures, computed from simulations of the schematic
blocks at the same corner. Jitter and phase noise are estimates from
simulated sensitivities and device noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient.

==========  ==================================================  ==========  ==============================================
Bench       Arguments                                           Date        Cells and record
==========  ==================================================  ==========  ==============================================
vco         ``vco --corner tt,ss -j 2``, ``vco --corner ff``    2026-12-22  ring with its route, output buffer of commit
                                                                            992a88b (vco datasheet, section 3)
buffer      ``buffer --corner tt,ss,ff --samples 8 -j 2``       2026-12-22  commit 992a88b (buffer datasheet, section 3)
bias        ``bias --corner tt,ss,ff -j 2``                     2026-12-22  bench of commit 4b52a71 (bias datasheet,
                                                                            section 3)
model       ``model --corner tt,ss -j 2``,                      2026-12-22  a copy of commit 792f2ab with the pump code
            ``model --corner ff``                                           table and decks of commit 85da8a6 (model
                                                                            bench datasheet, section 13)
model       ``model --corner tt,ss,ff -j 3``                    2026-12-22  lock time alone, on the present logic (model
                                                                            bench datasheet, section 13)
loop        ``loop --corner tt``                                2026-12-22  closed loop document, section 4
loop        ``loop --corner ss,ff -j 2``                        2026-12-22  cells and presets of commit 891f127, pump codes
                                                                            8 at ss and 7 at ff (closed loop document,
                                                                            section 4)
flow        ``flow``                                            2026-12-22  Logic flow document, section 4
logic,      ``python3 benches/logic/run.py --jobs 2`` and the   2026-12-22  RTL (control logic document, section 15)
reset       reset test, by hand
pump_dac    ``pump_dac --corner X --samples 8 -j 4``            2026-12-21  cell of commit a76a715 (pump_dac datasheet,
                                                                            section 3.4)
early_late  ``early_late --corner X``, 8 samples                2026-12-21  early_late datasheet, section 3
divider     ``signoff run signoff/coufrac.toml``                2026-12-21  clean clone of commit d67ad12, the present
                                                                            divider cell (divider datasheet, section 3)
==========  ==================================================  ==========  ==============================================

6.1 Rows by corner
------------------

The next table gives every row at each corner from the runs above. Where a
row prints one value for each band, pair, sample or case, the table gives
the range, and for the charge match the worst value. A blank cell is a
corner that the row does not judge, and a figure in parentheses was printed
by the same run at a corner that the row does not judge. A row marked not
met misses its limit.

=====================================  ================  ================  ================  ================  =======  ==============================
Row                                    tt                ss                ff                Limit             Result   Bench and basis
=====================================  ================  ================  ================  ================  =======  ==============================
Lowest band frequency (MHz)            359.8             312.4             421.1             at most 640       met      vco, schematic
Highest band frequency (MHz)           1119.4            860.1             1464.8            at least 800      met      vco, schematic
Adjacent band overlap (%)              20.1 to 27.6      16.1 to 22.1      23.0 to 35.9      at least 3        met      vco, schematic
Closed-loop bandwidth (MHz)            1.799 to 1.939    1.502 to 1.683    2.087 to 2.156    1.5 to 2.5        met      model bench, model
Phase margin (degrees)                 61.52 to 61.63    61.41 to 61.50    60.84 to 61.13    at least 55       met      model bench, model
Lock from power-up (us)                13.68             13.73             12.88             at most 20        met      model bench, model
Integrated jitter (ps rms)             (8.57)            11.76             (8.26)            at most 15        met      model bench, model estimate
Integrated jitter, stretch (ps rms)                      11.76                               at most 11        not met  model bench, model estimate
Fractional spur (dBc)                  -34.63            -31.58            -37.78            at most -35       not met  model bench, model
Cancellation at 10 MHz, stretch (dB)   22.92             22.35             22.34             at least 16       met      model bench, model
Model against transistors (%)          2.72              3.80              6.16              at most 20        met      loop settling run, schematic
Pump against DAC charge (%)            12.4 worst        16.8 worst        9.4 worst         at most 5         not met  pump_dac, 8 samples, schematic
Output duty cycle (%)                  48.10 to 50.95    48.40 to 51.98    48.50 to 50.74    47 to 53          met      buffer, 8 samples, schematic
Settling of the residual (ns)          1266.5            1417.9            967.8             at most 3000      met      loop settling run, schematic
Residual over 20 cycles, p-p (ps)      58.01             133.55            18.15             at most 150       met      loop settling run, schematic
Power of the locked loop (mW)          4.442             (3.659)           (5.508)           at most 32        met      loop lock run, schematic
Logic bench, failed cases              0                                                     at most 0         met      logic bench, RTL, model
Logic bench, trim alarm cases          2                                                     at least 1        met      logic bench, RTL, model
Unknown outputs after reset            0                                                     at most 0         met      reset test, fb running and
                                                                                                                        fb still, RTL in Icarus
Setup slack (ns)                       0.2325                                                at least 0        met      flow, slow Liberty corner,
                                                                                                                        routed and extracted
Hold slack (ns)                        0.1069                                                at least 0        met      flow, fast Liberty corner,
                                                                                                                        routed and extracted
Violations after routing               0                                                     at most 0         met      flow, detailed routing
Divider wrong period counts            0                 0                 0                 at most 0         met      divider, schematic
fb edges without pre 3 cycles ahead    0                 0                 0                 at most 0         met      divider, schematic
Shortest fb high time (tap cycles)     7.00              7.01              7.00              at least 6        met      divider, schematic
Pump up against down (%)               0.005 to 1.05     (0.01 to 0.61)    (0.02 to 1.84)    at most 2         met      pump_dac, 8 samples, schematic
DAC window width (tap cycles)          4.007 to 4.027    (4.016 to 4.045)  (3.998 to 4.020)  3.9 to 4.1        met      pump_dac, 8 samples, schematic
DAC window centre (tap cycles)         -0.035 to -0.020  (-0.041 to        (-0.033 to        -0.25 to 0.25     met      pump_dac, 8 samples, schematic
                                                         -0.032)           -0.013)
Icp x R at code 6 (V)                  0.550             0.551             0.548             0.495 to 0.605    met      bias, pump current, schematic
Bias start-up from en (ns)             174               253               119               at most 1000      met      bias, schematic
Bias start-up from the supply (ns)     144               225               90                at most 1000      met      bias, schematic
Early/late wrong decisions             0                 0                 0                 at most 0         met      early_late, schematic
Early/late offset (ps)                 -3.29 to +3.91    (-5.17 to +5.46)  (-2.32 to +2.99)  -10 to 10         met      early_late, 8 samples,
                                                                                                                        schematic
Loop fb count errors                   0                 0                 0                 at most 0         met      loop lock run, schematic
Loop corrections of the wrong sign     0 of 8            0 of 6            0 of 5            at most 0         met      loop lock run, schematic
Routed logic bench, failed cases       0                                                     at most 0         met      flow, routed netlist, model
Routed reset, unknown outputs          0                                                     at most 0         met      flow, routed netlist in
                                                                                                                        Icarus, fb running and fb
                                                                                                                        still
Reset with fb still, unknown outputs   0                                                     at most 0         met      reset test, fb still, RTL in
                                                                                                                        Icarus
Buffer tail Vsd less Vdsat (mV)        172 to 258        (80 to 167)       (262 to 340)      at least 0        met      buffer, 8 samples, schematic
=====================================  ================  ================  ================  ================  =======  ==============================

The rows down to the routing violations are the specification's, and the
rows below them are the project's own. The settling and residual rows stand
twice in the configuration, once at tt alone as the first lock rows and once
at every corner, with the same figures. The project's sampled rows judge the
typical corner's samples, and the same runs printed the figures in
parentheses at ss and ff. Three rows are not met: the charge match at every
corner, the fractional spur at tt and ss and the jitter stretch at ss
(section 9). The setup slack is the worse of the two Liberty corners, at the
slow one (2.0567 ns at the fast), and the hold slack the worse, at the fast
one (0.2002 ns at the slow).

The model bench follows the sequencer's band search on the measured tuning
curves and figures each band at every frequency where the search keeps it
(model bench datasheet, section 10), bands 7 to 12 at tt, 11 to 15 at ss and
3 to 8 at ff. The least bandwidth is band 11 at ss, which band search keeps
from 640 to 685 MHz. At 685 MHz it locks at 1.073 V, near the top of the
window, with a local Kvco of 182 MHz/V and gives 1.502 MHz, 0.1% above the
row. The pump code table is indexed by band and written from the typical
corner's Kvco, so it cannot centre band 11 at both tt and ss. The margin
less the pfd's half-cycle sampling delay, which the bench prints without
judging it, is 54.7 to 54.8 degrees at ff.

The jitter row is judged at ss alone, as the specification sets it, and asks
for the pump_dac cell extracted. That cell is not drawn yet, so the 11.76 ps
holds for the schematic only. At ss band search keeps band 14 for
760.04 MHz, where it kept band 15 with the earlier output buffer. Band 14
locks at 0.950 V, where the code part of the DAC residue is larger than at
band 15's 0.774 V, so the estimate misses the 11 ps stretch (model bench
datasheet, section 13). Section 6.3 gives the jitter by source.

The loop bench runs the specification's two-run form, because the whole
transistor loop takes over four CPU hours a corner. It first runs three fit
decks of the whole core, with vctrl held at the preset lock voltage and
0.1 V either side, and fits the settling run's stand-ins for the oscillator
and the divider to them at the corner (DR-27). The settling run has every
other block as transistors and runs 1900 ns from the preset start (band,
pump code and trims preset, vctrl 50 mV above the fitted lock voltage, the
reference 0.5 ns early at its source, cancelled mode). The model agreement
compares its residual with the linear model started from the same phase and
frequency step, at the loop parameters measured at the corner (DR-31). The
lock run has every block as transistors for ten reference cycles and starts
in lock: the divider's state is set, its first count is 19 at every corner,
and the reference reaches the PFD 300 ps before its place in lock (DR-25).
It gives the power and the count and sign rows. A cycle enters the sign test
when its error, with the DAC code's rounding, is at least 30 ps, which left
8, 6 and 5 cycles at tt, ss and ff. The residual at ss, 133.55 ps with
pump code 8, lies 16 ps inside its limit. The full transistor run
(``make loop-full``) has not been run to its end and gives no figure
(closed loop document, section 6).

A settling run at tt is shown in the figure below, with the model's
settling from the same start drawn over the residual.

.. figure:: plots/lock_transient_tt.png

   Settling run of the loop bench at tt (schematic, oscillator and divider as
   stand-ins fitted in the run, ``signoff sim signoff/coufrac.toml loop
   --corner tt`` on the bench of commit 417773e, 2026-12-22), with vctrl
   above and the residual of each fb edge below against the model, inside
   the band of plus and minus 75 ps. tools/plot_lock.py drew it from that
   run's settling run.

The last clean-clone CI run, of commit f368d68 on 2026-12-22, applied the
three planted faults named in signoff/coufrac.toml (planted faults document),
and each made its row fail. Its spec check took 2362 s and its fault check
348 s of wall time on 8 cores. That run still held the step run and its
twin, and not the flow bench. The loop bench took 1,577 CPU s in all at tt
(fit decks 264, settling run 833, lock probe and lock run 29 and 437, the
model's loop parameters 14), 1,306 at ss and 1,814 at ff. The model
bench took 531, 469 and 530 CPU s, and the flow bench 2,116 CPU s and 1,192 s
of wall time.

6.2 Other figures of the same runs
----------------------------------

The benches print more figures than their rows judge. The next table gives
those that describe the design, from the same runs.

=========================================  ===============  ===============  ===============  ====================================
Figure                                     tt               ss               ff               Bench and basis
=========================================  ===============  ===============  ===============  ====================================
Kvco over the 16 bands (MHz/V)             179 to 340       138 to 246       229 to 463       vco, schematic
Bands the band search keeps in range       7 to 12          11 to 15         3 to 8           model bench, schematic curves
Band for 760.04 MHz, vctrl (V)             10, 0.951        14, 0.950        6, 1.042         model bench, schematic
Icp at that band's code (uA)               52.14            44.43            59.19            model bench pump deck, schematic
R (kOhm), C1 (pF), C2 (pF)                 11.00, 44.02,    13.05, 49.39,    9.27, 38.92,     model bench filter deck, schematic
                                           3.00             3.37             2.65
pfd minimum pulse (ps)                     209              274              157              model bench pfd deck, schematic
Tap to fb, divider into pump_dac (ps)      544              711              434              model bench DAC deck, schematic
DAC window (tap cycles), centre after fb   4.007, +0.024    4.026, +0.038    4.010, +0.012    model bench DAC deck, schematic
Ring L(1 MHz) (dBc/Hz)                     -99.9            -98.7            -100.9           model bench, model estimate
Master current (uA)                        12.49            10.53            14.78            bias, schematic
Pump current at code 6 (uA)                49.98            42.19            59.07            bias, schematic
i_vco, i_buf (uA)                          20.00, 20.00     16.53, 16.54     23.42, 23.43     bias, schematic
vmid (V)                                   0.897            0.850            0.943            bias, schematic
Early decision delay, worst case (ps)      675              903              517              early_late, schematic
Loop preset band and pump code             10, 7            15, 8            7, 7             loop presets of commit 891f127
Lock run's first count (tap cycles)        19               19               19               loop lock run, schematic
=========================================  ===============  ===============  ===============  ====================================

The pfd minimum pulse here is the model bench's, with the pump_dac switch
gates as capacitors. The loop bench's preset bands put 760.04 MHz inside the
window at their corner, and their codes are the reset table's, but at ss and
ff they are not the bands that band search keeps on the model bench's curves.

The tuning curves at tt are shown in the next figure.

.. figure:: plots/tuning_curves.png

   Tuning curves of the 16 bands at tt across the control window, with 640
   to 800 MHz shaded (schematic, the model bench's curves deck with the
   core's loads). benches/model/plots.py drew it from the model bench at tt
   under ``signoff sim`` on the cells of commit 85da8a6 (2026-12-22).

6.3 Jitter by source
--------------------

The model bench's noise budget for 10 kHz to 20 MHz at N = 19 + 1/1024 is
given by source in the next table, in ps rms (model estimate, from
schematic blocks). The figures come from the model bench runs of the table
at the head of section 6, on 2026-12-22, with the pump_dac cell that holds
each half's output node on a cascode, the present output buffer and the
present pump code table. The row judges ss alone. The budget column is the
architecture's allocation at ss.

==================================  ======  ======  ======  ======
Source                              tt      ss      ff      Budget
==================================  ======  ======  ======  ======
vco                                 3.78    4.73    3.19    6.0
DAC residue, measured               6.15    10.17   4.60    3.0
timing kick of pump against DAC     4.30    3.09    5.81    5.6
requantization of D                 1.04    0.78    1.29    1.4
pump and DAC noise                  0.99    1.07    0.89    4.0
filter resistor                     0.86    1.00    0.75    0.6
reference, assumed floor            0.29    0.27    0.31    2.0
total, root sum of squares          8.57    11.76   8.26    10.1
==================================  ======  ======  ======  ======

The DAC residue is not an assumed trim accuracy. The model bench runs the
pump_dac bench's deck at its corner without mismatch, which solves each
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

The residue exceeds its allocation of 3.0 ps at every corner. The total at
ss, 11.76 ps, meets the row's 15 ps and misses the 11 ps stretch. The
code-dependent part off the fit and the static charges set the residue, not
the gain after trim, and at ss its code part is larger at band 14's lock
point, 0.950 V, than at 0.774 V (section 6.1). The filter resistor exceeds
its allocation at every corner, and the timing kick at ff. The ring line
comes from differential kicks and leaves out the ring's response to
common-mode noise from its starving devices, so it may read low (model bench
datasheet, section 7). The reference line is an assumed crystal floor of -150 dBc/Hz,
not a simulation.

The fractional spur follows from the same residue. It reads -34.63 dBc at
tt, -31.58 dBc at ss and -37.78 dBc at ff, so the spur row is not met at tt
and ss. Cancellation at 10 MHz is 22.92, 22.35 and 22.34 dB.

The phase noise by source is shown in the next figure.

.. figure:: plots/phase_noise_by_source.png

   Phase noise by source at N = 19 + 1/1024 and ss (model estimate from
   simulated sensitivities and device noise), with the timing kick drawn
   heavy. benches/model/plots.py drew it from the model bench at ss under
   ``signoff sim`` on the cells of commit 85da8a6 (2026-12-22), lock band 14,
   11.76 ps integrated.

6.4 Figures of runs by hand
---------------------------

The next table gives figures that no row judges, each with the run by hand
that gave it. The pfd bench has no row. The crossings are slow and cold at
1.71 V (ss at -40 C, resistors and capacitors high) and fast and hot at low
supply (ff at 125 C and 1.71 V, resistors and capacitors low).

==========================================  ===================================  ===============  ===============================================
Figure                                      Value                                Limit            Run
==========================================  ===================================  ===============  ===============================================
pfd minimum pulse (ps)                      193, 247, 147 at tt, ss, ff          150 to 250,      pfd bench, signoff sim at each corner,
                                                                                 design only      schematic
pfd minimum pulse at the crossings (ps)     262 and 173                          150 to 250,      pfd bench, signoff sim --at, schematic
                                                                                 design only
pump_dac charge, worst, nominal (%)         not met, 5.45, 9.2 and 4.5 at tt,    at most 5        pump_dac bench, signoff sim --samples 0,
                                            ss and ff, 10.9 and 4.1 at the                        2026-12-21, cell of commit a76a715,
                                            crossings                                             schematic
pump_dac up against down, nominal (%)       0.03 to 1.47 over the corners and    at most 2        same runs
                                            crossings
Icp x R at code 6, crossings (V)            0.5396 slow and cold, 0.5449 fast    0.495 to 0.605   bias bench, ngspice on copies of signoff's
                                            and hot                                               decks, 2026-12-22, schematic
Band range at the crossings (MHz)           303.2 to 883.0 slow and cold,        at most 640,     vco bench, ngspice on copies of signoff's
                                            412.1 to 1171.8 fast and hot         at least 800     decks, 2026-12-22, schematic
Least band overlap at the crossings (%)     16.0 and 14.5                        at least 3       same runs
Duty cycle at the crossings (%)             49.77 to 49.79 and 49.94 to 49.95    47 to 53         buffer bench, ngspice on copies of signoff's
                                                                                                  decks, nominal, 2026-12-22, schematic
Buffer tail Vsd less Vdsat, crossings (mV)  177 and 109                          at least 0       same runs
Divider at the crossings                    no wrong count, pre 3 cycles ahead,  as the rows      divider bench, signoff sim --at, 2026-12-21,
                                            fb high 7.00 cycles at both                           schematic
Modulator and code testbench                61 of 61 checks pass                 all              RTL in Icarus 13
Control logic testbench                     40 of 40 checks pass                 all              RTL in Icarus 13, stub loop, 2026-12-21
Trim testbench                              37 of 37 checks pass                 all              RTL in Icarus 13, 2026-12-21
Synthesis of coufrac_ctrl                   4881 cells, 894 flip-flops, no       none             Yosys 0.69 with read_slang, make rtl on the
                                            latch                                                 present logic, 2026-12-22
Routed coufrac_ctrl                         5,545 cells, 894 flip-flops,         none             flow bench, signoff sim flow, 2026-12-22,
                                            56,558 um2 of cells at 42%                            stock OpenROAD flow on sky130hd
Project tests                               446 pass, 1 expected failure         all              make test (pytest) on the present tree,
                                                                                                  2026-12-22, the failure a listed
                                                                                                  miss; CI runs it beside the sign-off
==========================================  ===================================  ===============  ===============================================

At both crossings the early/late cell made no wrong decision, and the
pump_dac cell held its window (4.013 to 4.026 cycles, centre within 0.055 of
fb) and its trims inside their range (28 and 46 slow and cold, 30 and 20
fast and hot). The pfd's 150 to 250 ps is a design window and not a limit of
the specification. The stub loop of the control logic testbench has an ideal
early bit, so its band search of 266 reference cycles and its lock 502
reference cycles (12.6 us) after start check the sequences and not the loop.

6.5 Figures not measured yet
----------------------------

The figures in the next table have no run yet. Each row names the run that
will give it.

======================================  ===============================================================
Figure                                  Run that will give it
======================================  ===============================================================
Extracted pump_dac figures and jitter   pump_dac layout, extraction and its configuration of kind analog
Whole transistor loop to its end        ``make loop-full``, over four CPU hours a corner
Hold settling of vctrl                  pump_dac bench, vctrl on the filter through the hold switch
Trim settling time                      model of the LMS trim from the rails, as a model bench figure
Power of the pfd and early_late cells   no bench prints it, the loop's lock run includes it
Supply pushing and a supply step        no bench yet
Design rule and layout checks of the    the flow's KLayout DRC and LVS, not run
routed logic
Logic timing at the typical corner      a Liberty view between the slow and fast ones in the flow
and slow at 1.71 V
======================================  ===============================================================

7 Power by block
================

The power of each block is given in the next table, from each block's own
bench in the runs of section 6 (schematic), against the architecture's
budget at the typical corner. Each figure is the one that the bench printed
in that run, and the block datasheets give the same figures. The block
benches run their blocks alone at their own settings, so their sum is a
guide and not the loop's figure.

==========================  =============  =============  =============  ===========  ==========================================
Block                       tt (mW)        ss (mW)        ff (mW)        Budget (mW)  Bench and setting
==========================  =============  =============  =============  ===========  ==========================================
vco, with the bias cell     1.93           1.50           2.53           9            vco, the point nearest 800 MHz, 2026-12-22
divider                     0.29           0.27           0.32           3            divider, 800 MHz, ratios 14 to 23,
                                                                                      2026-12-21
buffer with its load        0.97 to 1.11   0.83 to 0.92   1.11 to 1.30   5            buffer, 8 samples, 748 to 878 MHz at tt,
                                                                                      2026-12-22
pump_dac                    0.98 to 1.13   0.93 to 1.03   1.06 to 1.25   1, with pfd  pump_dac, 8 samples, mean over the cases
                                                                         and          with DAC windows, Icp of 50 uA,
                                                                         early_late   2026-12-21
pfd and early_late          not measured   not measured   not measured   with         no bench prints it
                                                                         pump_dac
bias                        0.616          0.477          0.772          1            bias, code 6, with its three outputs,
                                                                                      2026-12-22
loop_filter                 none           none           none           none         passive
whole loop, in lock         4.442          3.659          5.508          19, limit    loop lock run, all transistors,
                                                                         32 at tt     760.04 MHz, 2026-12-22
==========================  =============  =============  =============  ===========  ==========================================

The vco bench's supply feeds the bias cell as well as the ring, so the vco
line includes the bias cell's own current and overlaps the bias line. The
buffer's tails carry 160 uA (DR-28), and its supply current at tt is 72 uA
below that of the earlier cell with 320 uA tails (buffer datasheet, section
4). The pump_dac line alone reaches or passes the budget share that it
shares with the pfd and early_late at every corner. Its figure
includes the folded cascode amplifier that holds the dummy node at vctrl and
the cascodes and keep-alive units of each half (pump_dac datasheet), and it
is the mean over the bench's cases, which include full-scale DAC windows.
The whole loop locks at 760.04 MHz in band 10 at pump code 7 at tt (band 15
at code 8 at ss, band 7 at code 7 at ff), and its figure is the mean supply
power of coufrac_core over the lock run. The serializer's clock pins load
the buffer as capacitance, and the serializer's own power is not counted.
The whole loop uses 14% of the 32 mW limit at tt.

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

The next table gives the result of ``make area``, which runs the command,
on the cells of commit f368c5f (2026-12-22), which hold the pump_dac cell
with the output cascodes of each half and the output buffer with its 160 uA
tails. Areas are in um2, and the tool took under 1 s of CPU. The
coufrac_core row counts only its kit buffers, and the last row adds every
block.

==========================  =======  ========  ========  ========  ========  ========  ========
Cell                        Devices  MOS       MIM       Resistor  Bipolar   Std cell  Estimate
==========================  =======  ========  ========  ========  ========  ========  ========
bias                        220      1,226.3   1,300.0   370.0     404.0     0         6,594
buffer                      105      421.7     0         0         0         0         1,265
divider                     186      102.8     0         0         0         0         308
early_late                  56       62.5      0         0         0         0         188
loop_filter                 28       0         23,269.8  15.3      0         0         30,281
pfd                         60       83.9      0         0         0         0         252
pump_dac                    804      29,694.3  0         0         0         0         89,083
vco                         84       371.6     0         8.4       0         0         1,132
coufrac_core, buffers       81       0         0         0         0         309.0     386
coufrac_core with blocks    1,624    31,963.0  24,569.8  393.7     404.0     309.0     129,488
==========================  =======  ========  ========  ========  ========  ========  ========

The device area of the analog part is 57,640 um2 and the estimate is about
129,500 um2, or 0.129 mm2. The pump_dac (69% of the estimate) and the loop
filter's MIM (23%) dominate. The pump_dac holds two pairs of 4 um pump
reference devices sized for matching, the 96 DAC units and their bias
diodes, all 8 um long for matching, the output and idle cascodes of each
half with their keep-alive units and replica gate biases, and the folded
cascode amplifier that holds the dummy node with its two MOS reservoir
capacitors of 80 um by 10 um. The output buffer's diode and tails are units
of 4 um by 0.5 um at 0.5 uA a square (DR-28), which took it from 53 to 105
devices and from 264 to 422 um2 of device area. The bias's share comes from
its nine pnp devices of the kit's fixed 6.7 um square layout, its MIM
compensation and its long resistors. MIM capacitors sit between metal 3 and
metal 4, so part of the filter could be placed over the transistors. The
estimate does not assume this, because the filter node would then couple to
the circuits under it.

The control logic is not in the table. Routed on sky130hd by the stock
OpenROAD flow, it holds 5,545 cells with 56,558 um2 of cell area at 42%
utilisation of a 133,626 um2 core, in a die of 369.1 um by 369.1 um
(``signoff sim signoff/coufrac.toml flow``, 2026-12-22, routed layout, Logic
flow document, section 4).

9 Limitations
=============

The limitations below hold for the present design on the schematic, each
with the run that shows it.

* The pump and DAC charges differ by up to 12.4% at tt, 16.8% at ss and 9.4%
  at ff under mismatch against the 5% limit, and by 5.45%, 9.2% and 4.5%
  without mismatch (``signoff sim signoff/coufrac.toml pump_dac --corner X``,
  8 samples, by hand at commit a76a715, 2026-12-21, schematic). This is the
  fourth recorded attempt on that row (Attempts on the missed rows). Each
  half's output node sits on a cascode, so the node's share of a window's
  charge is under 0.7 fC, and the trims land inside their range at every
  corner and crossing. The misses are code-8 cases, set by the pump's own
  charge, which does not scale with the phase error (2.4 to 3.2 fC short at
  code 48, up to 1.5 fC at code 8). The pump's up and down currents differ
  by at most 1.05% at tt, 0.61% at ss and 1.84% at ff in the same runs. The
  dummy node moves 4.6 to 5.5 mV during a case against the 1 mV aimed at
  (pump_dac datasheet, section 3.2).
* The fractional spur row is not met at tt and ss (-34.63 and -31.58 dBc,
  model, section 6.3), with the DAC's residue taken from the pump_dac deck
  at the corner. The code-8 cases and the halves' static charges set it.
  Codes 1 to 7 are not measured, and the model holds their residue at that
  of code 8. The same residue takes the jitter at ss to 11.76 ps, which
  misses the 11 ps stretch.
* The pump code table is indexed by band and written from the typical
  corner's Kvco, so it cannot follow the spread of Kvco between corners.
  The bandwidth of band 11 at ss, 1.502 MHz, lies 0.1% above its lower
  limit (model bench, section 6.1), and with the pfd's sampling delay the
  margin at ff falls to 54.7 degrees (model, not judged).
* Kvco at 760.04 MHz is 291, 236 and 317 MHz/V at tt, ss and ff in the
  bands that band search keeps in the vco bench (2026-12-22, schematic, vco
  datasheet, section 3), above the 150 to 250 MHz/V first planned, and over
  every band and corner it runs from 138 to 463 MHz/V.
* The control logic's bench runs 47 cases and fails none, with two listed
  misses, on the RTL and on the routed netlist alike (logic bench by hand and
  ``signoff sim signoff/coufrac.toml flow``, 2026-12-22, model, control logic
  document, section 15). The two misses stack the static offsets of the
  design review (early/late flop +10 ps, down 2.6% above up, pfd reset
  262 ps): the source half ends 3.38% and 2.79% from its match at
  19 + 1/1024 and 19.3719 against 2%, with the typical tuning curves and
  pump code table of commit 85da8a6 (Real-number model and logic bench,
  section 5), because the difference of the halves still follows the static
  phase offset. The early/late flop's offset under mismatch is within
  5.5 ps at every corner (8 samples, schematic), and the same case missed
  at +5.5 ps with the earlier curves. The trims wander by up to 5.3 steps
  (3.3%) about their means, and the trim rules go beyond the design review
  and have not been reviewed.
* The routed logic meets setup and hold at the slow and fast Liberty
  corners with the parasitics extracted from its layout, but its KLayout
  DRC and LVS are not run and no GDS is written, the routed netlist is run
  without delays (no SDF), and no Liberty corner between the slow and fast
  ones is timed (Logic flow document, section 6). The kit's slowest view is
  at 100 C, so 125 C is covered only by its low supply.
* No analog block is drawn. The jitter row holds on the schematic only, and
  the specification asks for it with the pump_dac cell extracted. An
  extracted ring is expected to run at 0.45 to 0.8 of its schematic
  frequency. The highest band reaches 860 MHz at ss, so a drawn ring that
  keeps less than 0.93 of its schematic frequency would not reach 800 MHz
  there, and the band range must be reworked once the ring is drawn. The
  area in section 8 is an estimate from device areas.
* The whole transistor loop (``make loop-full``) has not been run to its end
  (closed loop document, section 6). Its start through coufrac_ctrl runs
  BIAS in integer mode from an arbitrary phase, so it cannot start from the
  preset phase error. The lock run covers ten reference cycles from lock,
  with the divider's state set by .ic, because the divider has no reset.
* The PFD's later output pulse shortens by 15 to 25 ps as the phase
  difference grows from zero to 100 ps, a kink of 1 to 9 ps near zero. Its
  minimum pulse (147 to 262 ps over the corners and crossings) leaves the 150
  to 250 ps design window by 3 ps at ff and by 12 ps when slow and cold. The
  pfd was not run under mismatch.
* The divider's flops are dynamic, so the tap frequency has a lower limit set
  by leakage. The cell was run down to 400 MHz at ss and 125 C in its earlier
  form. The divider has no reset, its first fb period after power-up is not
  counted, and it was not run under mismatch.
* No crossing of the supply and temperature ranges is kept as a row. Hold
  settling of vctrl through the pump_dac switch is not benched. Supply
  pushing and the response to a supply step were not simulated.
* The last clean-clone CI run, of commit f368d68 (2026-12-22), took 2730 s
  (45.5 minutes) of wall time on 8 cores, against the 30 minutes that CI aims
  at and the 45 minutes it must stay under. The step run and its twin, about
  1,000 CPU s a corner, have left the loop bench since, and the flow bench,
  1,192 s of wall time and 2,116 CPU s by itself, has joined it. CI has not
  been run with both changes. The pump_dac bench takes 141 to 222 CPU s a
  mismatch sample (signoff/pending).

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
