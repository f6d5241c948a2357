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
ref_out       output     buffered reference for the logic
fb_out        output     divider output for the logic, through a kit buf_2
early_out     output     1 when fb rose before ref, valid within 1 ns of the ref edge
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
6          status     8       0            read only, see below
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
time-out bit set. Loss of lock returns to BAND and sets the sticky loss bit.
With the band override set, start goes straight to the running state with
the override band, its stored pump code and the stored trims.

Lock needs the fb count to equal the reference count in two consecutive
windows of 32 reference cycles. In fractional and cancelled modes the early
bit must also agree with the sign of the predicted error on at least 60 of
64 edges whose predicted error is 1/8 cycle or more. Near an integer N too
few edges carry such an error, and lock comes from the counts alone. The
dither, and with it the trim, runs only where some edge can qualify as a
trim sample, so near an integer N the trims hold their stored values and no
alarm is raised.

The architecture's lock-time budget is 15.6 us at the slow corner against
the specification's 20 us. In the control logic's own testbench, around a
stub loop with an ideal early bit (RTL in Icarus, not a circuit figure), the
band search took 284 reference cycles (7.1 us) against the 6.1 us of the
budget, and lock in cancelled mode came 583 reference cycles (14.6 us) after
start. The lock time of the loop is a row of the model bench (section 6.2).

6 Results by corner
===================

The three sign-off corners are given in the next table. Every bench runs at
all three.

======  =======  ==========  ===========  ===================
Corner  Process  Supply (V)  Temp (C)     Resistors and MIM
======  =======  ==========  ===========  ===================
tt      tt       1.80        27           typical
ss      ss       1.71        125          high
ff      ff       1.89        -40          low
======  =======  ==========  ===========  ===================

6.1 Measured figures
--------------------

The figures below stand as the project's records give them. Every one of
them predates the flat-voltage bias and the band table of commit 3e89bb8,
which the next sign-off run will include. Each is from
the schematic with estimated wire loads (no block is drawn, so no figure is
from an extracted layout) and from one ``signoff run signoff/coufrac.toml``
in a clean clone, which ran every bench at the three corners. A row marked
signoff sim comes instead from ``signoff sim signoff/coufrac.toml BENCH
--corner X``, one run of that bench alone at each corner, as the block's own
datasheet records it. A row marked not met misses the specification's limit
in that run.

==================================  ================  ================  ================  ===============  ==========================================
Figure                              tt                ss                ff                Limit            Run
==================================  ================  ================  ================  ===============  ==========================================
Lowest band frequency (MHz)         370.6             366.2             380.3             at most 640      vco bench, schematic
Highest band frequency (MHz)        1179.6            958.3             1461.6            at least 800     vco bench, schematic
Least adjacent band overlap (%)     19.8              10.3              28.5              at least 3       vco bench, schematic
Kvco over the bands (MHz/V)         184 to 355        117 to 221        249 to 528        none             vco bench, schematic
Divider wrong counts, 14 to 23      0                 0                 0                 0                divider bench, schematic
Early/late wrong decisions          0                 0                 0                 0                early_late bench, signoff sim, schematic
PFD minimum pulse (ps)              193               247               147               none             pfd bench, signoff sim, schematic
Output duty cycle (%)               48.69 to 50.55    48.81 to 51.38    48.84 to 50.31    47 to 53         buffer bench, 8 samples, schematic
Pump against DAC charge (%)         not met, 22.6     not met, 17.3     not met, 30.6     at most 5        pump_dac bench, 8 samples, schematic
Pump up against down (%)            0.02 to 2.07      0.07 to 1.70      0.07 to 2.63      2, design only   pump_dac bench, 8 samples, schematic
i_pd at code 8, earlier bias (uA)   25.00             24.91             25.44             none             bias bench, signoff sim, schematic
Settling of the residual (ns)       1266.4            1417.9            991.4             at most 3000     loop bench, settling run, schematic
Residual, 20 cycles p-p (ps)        63.47             135.85            11.52             at most 150      loop bench, settling run, schematic
Loop fb count errors                0                 0                 0                 0                loop bench, lock run, schematic
Loop correction sign errors         0 of 10           0 of 10           0 of 10           0                loop bench, lock run, schematic
Power of the loop (mW)              5.310             4.474             6.826             at most 32 (tt)  loop bench, lock run, schematic
==================================  ================  ================  ================  ===============  ==========================================

The pump current row is i_pd of the earlier beta-multiplier bias, which
gave 3.125 uA a code step, and Icp is four times i_pd. The up against down
figure has no row of its own,
and its 2% is the loop design's. In the settling run of
the loop bench the oscillator and the divider are behavioural stand-ins
fitted to their benches at the corner, and every other block is
transistors, which is the specification's two-run form. It runs 1900 ns from
the preset start (vctrl 50 mV above its lock value, the reference 0.5 ns
early), with ``signoff sim`` in working copies whose loop bench ran the
settling form. The lock run has every block as transistors for ten reference
cycles from the lock control voltage (the previous round's runs, same cells).
The whole transistor loop (``make loop-full``) takes over four CPU hours a
corner and has not been run to its end, so it gives no figure yet. The loop
correction sign test allows for the loop's static charge offset.

The control logic's figures are from the RTL, not from a circuit. The reset
test (benches/reset/reset.py, Icarus) printed no unknown output after reset
when it was run for the logic datasheet. The modulator and code testbench
passes 61 of 61 checks, the sequencer testbench 38 of 38 and the trim
testbench 26 of 26 (Icarus 13), and Yosys maps coufrac_ctrl to 4071 cells
with no latch.

6.2 Results of the repaired blocks and of the model
---------------------------------------------------

The next table gives the figures of the repaired pump_dac, divider and bias
cells and of the model bench, each from one run by hand at each corner
(``signoff sim signoff/coufrac.toml BENCH --corner X`` for the block benches,
schematic, nominal devices; ``python3 benches/model.py --corner X`` for the
model bench, whose loop figures are model figures computed from the block
measurements at the corner, with the kit's typical resistor sections at ss and
ff). Where a row repeats one of section 6.1, its figure replaces the earlier
one.

==================================  ==============================  =====================================================  ===============
Figure                              Bench and figure name           tt, ss, ff                                             Limit
==================================  ==============================  =====================================================  ===============
Pump against DAC charge (%)         pump_dac, charge_error_pct      6.5, 8.2, 4.5 (10.7 at tt in 2 samples)                at most 5
Pump up against down (%)            pump_dac, up_down_pct           0.80, 0.62, 1.27 (2.50 at tt in 2 samples)             within 2
DAC window width (tap cycles)       pump_dac, window_width_cycles   4.015 to 4.030, 4.029 to 4.032, 4.006 to 4.015         3.9 to 4.1
DAC window centre (tap cycles)      pump_dac, window_centre_cycles  -0.036 to -0.021, -0.042 to -0.040, -0.028 to -0.019   within 0.25
Divider count and pre lead errors   divider, count and pre errors   0, 0, 0                                                0
Divider power at 800 MHz (mW)       divider, divider_mw             0.30, 0.27, 0.32                                       none
Bias master current (uA)            bias, master_ua                 12.49, 10.53, 14.78                                    none
Icp x R at code 6 (V)               bias, icp_r_v                   0.550, 0.550, 0.548                                    0.495 to 0.605
Oscillator current i_vco (uA)       bias, i_vco_ua                  20.00, 16.53, 23.42                                    none
Bias power at code 6 (mW)           bias, bias_mw                   0.616, 0.477, 0.772                                    none
Closed-loop bandwidth (MHz)         model, bandwidth_mhz            1.61 to 2.02, 1.48 to 1.70, 1.18 to 2.26               1.5 to 2.5
Phase margin (degrees)              model, phase_margin_deg         61.2 to 61.6, 60.9 to 61.5, 58.5 to 61.6               at least 55
Lock time from power-up (us)        model, lock_us                  15.78, 15.72, 15.70                                    at most 20
Integrated jitter (ps rms)          model, jitter_ps                ss only: 13.0                                          at most 15
Fractional spur (dBc)               model, spur_dbc                 -61.5, -61.9, -62.2                                    at most -35
Cancellation at 10 MHz (dB)         model, cancellation_db          22.9, 22.9, 22.8                                       at least 16
Model against transistors (%)       loop, step_error_pct            not built yet                                          at most 20
==================================  ==============================  =====================================================  ===============

Bandwidth and phase margin are given for the bands that the band search can
choose at each corner, at the frequency within 640 to 800 MHz where each band
locks. The bandwidth misses its row at ss (band 8 at 640 MHz, 1.48 MHz) and at
ff (band 12, usable only at 779 to 800 MHz at the bottom of the control
window, 1.18 MHz). The jitter is an estimate from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis and its devices
are silent in transient, and its ring line leaves out the ring's response to
common-mode noise from the starving devices (doc/model_bench.rst). The jitter
row is judged on the extracted layout of the pump_dac cell once it is drawn.
The specification's stretch goal for jitter is 11 ps, and the cancellation
row is a stretch goal too.

6.3 Figures not measured yet
----------------------------

The figures in the next table have no run yet, and no bench in the sign-off
configuration prints them. Each row names the run that will give it.

======================================  ===============================================================
Figure                                  Run that will give it
======================================  ===============================================================
Self-checking logic bench failures      logic bench around the model, with the trim alarm case
Setup and hold slack, routing           stock OpenROAD flow of the logic at the slow and fast corners
Phase noise by source                   noise budget of the model
Pump and DAC at the crossings           pump_dac bench at slow and cold, fast and hot at 1.71 V
Hold settling of vctrl                  pump_dac bench, vctrl on the filter through the hold switch
Whole transistor loop to its end        ``make loop-full``, about 2.3 CPU hours a corner
Power of the pfd and early_late cells   no bench prints it, the loop's lock run includes it
Extracted pump_dac figures              pump_dac layout, extraction and the configuration of kind analog
======================================  ===============================================================

7 Power by block
================

The power of each block at the typical corner is given in the next table,
from each block's own bench (schematic) and against the architecture's
budget. The block benches run their blocks alone, at their own settings
(the vco near 800 MHz, the bias and the pump at pump code 8, the pump with
all DAC units on), so their sum is a guide and not the loop's figure. The
bias line is of the earlier beta-multiplier bias. The
vco and whole-loop lines come from the clean-clone sign-off run of section
6.1, and the others from ``signoff sim`` of each bench alone, as each
block's datasheet records it.

==========================  ==================  ================  ============================================
Block                       Power (mW)          Budget (mW)       Run
==========================  ==================  ================  ============================================
vco with tap buffer         1.39                9                 vco bench, tt, buffer as load
divider                     0.27                3                 divider bench, tt, 800 MHz
buffer with its load        1.14 to 1.22        5                 buffer bench, tt, 8 samples
pump_dac                    0.451 to 0.452      1 with pfd and    pump_dac bench, tt, 2 samples, static
                                                early_late
pfd and early_late          not measured yet    with pump_dac     no bench prints it
bias                        0.562               1                 bias bench, tt, code 8
loop_filter                 none                none              passive
whole loop, in lock         3.864               19 (32 limit)     loop bench, lock run, tt
==========================  ==================  ================  ============================================

The whole loop draws 3.352 mW at ss and 4.228 mW at ff in the same lock run.
Its lock point is 760 MHz at pump code 6 (tt), and the serializer's own
flip-flops are not counted. The budget leaves room for the ring to spend
more current on phase noise once the noise budget of the model asks for it.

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

The next table gives the result of the command on the cells as of commit
3e89bb8, which holds the flat-voltage bias. Areas are in um2, and the tool
took under 1 s of CPU. The coufrac_core row counts only its kit buffers, and
the last row adds every block.

==========================  =======  ========  ========  ========  ========  ========  ========
Cell                        Devices  MOS       MIM       Resistor  Bipolar   Std cell  Estimate
==========================  =======  ========  ========  ========  ========  ========  ========
bias                        220      1,226.3   1,300.0   370.0     404.0     0         6,594
buffer                      53       263.8     0         0         0         0         791
divider                     186      102.8     0         0         0         0         308
early_late                  56       62.5      0         0         0         0         188
loop_filter                 28       0         23,269.8  15.3      0         0         30,281
pfd                         60       83.9      0         0         0         0         252
pump_dac                    549      8,556.4   0         0         0         0         25,669
vco                         84       371.6     0         8.4       0         0         1,132
coufrac_core, buffers       81       0         0         0         0         309.0     386
coufrac_core with blocks    1,317    10,667.2  24,569.8  393.7     404.0     309.0     65,601
==========================  =======  ========  ========  ========  ========  ========  ========

The device area of the whole IP is 36,344 um2 and the estimate is about
65,600 um2, or 0.066 mm2. The loop filter's MIM (46% of the estimate) and
the pump_dac (39%) dominate. The pump_dac's share comes from its long
mirror devices (the up source alone is 400 um by 2 um and the down sink
160 um by 2 um), which are sized for matching and flicker noise. The
bias's share comes from its nine pnp devices of the kit's fixed 6.7 um
square layout, its MIM compensation and its long resistors. MIM capacitors
sit between metal 3 and metal 4, so part of the filter could be placed over
the transistors. The estimate does not assume this, because the filter node
would then couple to the circuits under it.

The pump_dac cell is being reworked, and its row will change. A rerun of
the command after that change gives the current figures.

9 Limitations
=============

The limitations below hold for the schematic as it stands.

* The closed loop does not yet hold lock. After each fb edge with a DAC
  code near +46 the next edges come 150 to 280 ps early, so the settling
  and residual rows are not met at any corner. The sink half appears to
  deliver less than its nominal current at that code inside the loop, which
  the pump_dac bench, driven from a source, does not show.
* The pump and DAC charges differ by up to 15.9% at vctrl 0.5 V against the
  5% limit, from a code-independent leftover of about 5 fC a pulse. The
  pump's up and down currents differ by up to 6.4% at the fast corner under
  mismatch, against the 2% of the loop design.
* The bias block now takes its master current from a flat 1.2 V across a
  res_high_po resistor, so that Icp times the filter's R holds over the
  ranges. Its figures at the corners and crossings are not measured yet.
  The beta multiplier it replaces moved the pump current by -34% to +68%
  over the full supply and temperature ranges, which alone left the
  bandwidth row, and every loop figure in section 6.1 was taken with it.
* Kvco at the lock frequency is 288 to 332 MHz/V at tt and ff against the
  150 to 250 MHz/V first planned, and the pump code table must hold Icp
  times Kvco instead. The table is set from the typical corner alone.
* The PFD's later output pulse shortens by 15 to 25 ps as the phase
  difference grows from zero to 100 ps, a kink of 1 to 9 ps near zero. Its
  minimum pulse (147 to 262 ps over the corners and crossings) leaves the
  150 to 250 ps window by 3 ps at ff and by 12 ps when slow and cold.
* The divider's flops are dynamic, so the tap frequency has a lower limit
  set by leakage. It was run down to 400 MHz at ss and 125 C. The divider
  has no reset, and the first fb period after power-up is not counted.
* The early/late threshold moved by up to 10 ps over four mismatch samples,
  half of the 20 ps that must be resolved. A larger sample was not run.
* The trim cycle model does not converge at N = 19.3719 from trims 63 and 0
  (worst error 5.6%), and the trim wanders by 3% to 5% there against the 1%
  that the jitter budget assumes.
* Phase noise, supply pushing and the transient response to a supply step
  were not simulated. Jitter, spur, bandwidth, phase margin and lock time
  wait for the model bench.
* No block is drawn. The area in section 8 is an estimate from device
  areas, and an extracted ring is expected to run at 0.45 to 0.8 of its
  schematic frequency, which the band range must absorb.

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
