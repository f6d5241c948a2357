===========
Model bench
===========

1 Design
========

The model bench (benches/model.py) measures every analog block at one
corner, writes the loop model's parameter file, and runs the linear loop
analysis and noise budget (model/budget.py) on what it measured. signoff runs
it once at each corner from the project's root as a command bench. It
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in each of its decks, works in
$SIGNOFF_DIR, and exits non-zero when a simulation or a measurement fails, or
before any simulation when the real-number loop model is not built. By hand it
loads the kit itself::

    python3 benches/model.py --corner ss --out build/model/bench/ss

Nothing is shared with other benches and nothing is cached. Every run
simulates every block again. The decks (benches/model/decks.py) write
waveforms and noise spectra with wrdata, and the bench measures them in
Python (benches/model/measure.py), so each measurement is tested on signals
with a known answer (tests/test_model_bench.py). The one exception is the
DAC residue, for which the bench runs the pump_dac bench's own deck at its
corner and reads the deck's case lines (section 2.1). Each ngspice run uses one
thread, and the runs follow one another, because signoff already runs one job
a core.

Block figures come from the schematic with estimated wire loads. Loop
figures come from the model. Jitter and phase noise are estimates from
simulated sensitivities and device noise, because ngspice devices are silent
in a transient.

2 Block measurements
====================

Every input reaches its block through a kit buffer with 100 ps (tap 60 ps)
edges, and every block drives the load it has in coufrac_core. Static code
lines share one high and one low kit buffer, because a buffer a line doubled
the run time. The lock point is the band that band search keeps for
760.04 MHz (N = 19 + 1/1024) when each count is taken as its exact fraction,
which is the nearer at vmid of the two bands that bracket that frequency
(section 3), at the control voltage where that band gives 760.04 MHz. The
pump code of a run is that band's entry in ICP_TABLE (rtl/icp_table.svh). The
decks are listed in the next table.

==========  =======================================================================  ==========================================
deck        stimulus and load                                                        figures
==========  =======================================================================  ==========================================
bias        bias cell at code 8 with the vco and the output buffer as its loads,     i_vco and i_buf for the ring decks
            operating point (a sweep of an idle source over two points)
curves      vco with the output buffer, the serializer's eight clock pins and        vco_mhz_bK_vJ (16 bands, five points)
            wire, the bias cell's i_vco and i_buf as sinks from the bias deck;
            one transient steps the band lines and vctrl (0.5 V to vdd - 0.5 V)
            through 100 Ohm; four periods settle a point, eight the first point
            of a band, and three are measured
pump        bias into pump_dac, vctrl held at vdd/2; each pump code for 400 ns,      icp_up_ua_cC, icp_dn_ua_cC
            up steered to vctrl for the first half and down for the second; the
            last 35 ns of each half are averaged
probe       tap at 760.04 MHz from a kit buffer into the divider at ratio 14, tap    phase of the first fb edges
            high at the operating point
dac         bias, divider and pump_dac, DAC code 32 units; the sign rests on the     window_cycles, window_centre_cycles,
            source side and changes 12.5 ns before each of two windows (sink,        dac_unit_ratio, trim_step_pct,
            then source), so the sink window follows a step of the sign and the      div_fb_delay_ps, div_pre_delay_ps
            source window the sink's full-scale window; trims held from the
            operating point at 32 and at 48 in two transients of one ngspice run
            (dac.txt, dac_step.txt); DAC current into a source at vdd/2
pfd         ref and fb with skews from -600 to +600 ps into pfd and early_late;      pfd_min_pulse_ps, pfd_reset_ps,
            the pump_dac switch gates as 25 and 15 fF; 40 ps step limit              early_offset_ps
filter      loop_filter admittance, 1 kHz to 10 GHz                                  r_ohm, c1_f, c2_f
pump_noise  .noise of bias and pump_dac with up and down on, vctrl held at vdd/2     icp_noise_a_rthz and its 1/f corner
            through a noiseless 1 kOhm; .noise solves its own operating point
ring_noise  .noise of bias and vco with rp and rn clamped through noiseless          ring node current noise, 1 kHz to 10 GHz
            100 Ohm at the two states of a transition (rp pulled down, rp pulled
            up); the bias cell stays a cell here, since its noise reaches the ring
isf         vco at the lock point with the bias deck's sinks, 20 differential       impulse sensitivity, its mean and its
            kicks (2 fC into rp and out of rn) at phases spread over the cycle,      first nine harmonics
            100 steps a cycle
residue     benches/pump_dac.sp as it stands, with the corner's header and no        DAC charge against the pump's at codes
            mismatch: each half's trim matched to the pump's slope, then both        8, 24 and 48 of each half at vctrl
            halves at codes 8, 24 and 48 at vctrl 0.5 V, vmid and vdd - 0.5 V        0.5 V, vmid and vdd - 0.5 V
==========  =======================================================================  ==========================================

The bias deck, the sinks of the ring decks, the pfd deck's step limit and the
noise decks' operating points cut the bench's CPU time by 11% to 22% with its
figures kept; the runs that show it are in section 9 of Real-number model and logic
bench.

2.1 DAC residue
---------------

The residue deck is the pump_dac bench's deck (benches/pump_dac.sp), run
unchanged at the bench's corner without mismatch, so the model takes the
DAC's residue from the same measurement that judges charge_match. The deck
solves each half's trim from two codes, so that the half's slope matches the
pump's as the LMS trim does with its dither, and then runs each half at
codes 8, 24 and 48 at vctrl 0.5 V, vmid and vdd - 0.5 V at that trim, each
window with the pump pulses of the same phase error. For each case it
prints one line, for example::

    case half=snk code=24 vctrl=0.855 q_dac_fc=-49.37 q_pump_fc=50.40 err_pct=2.04

where q_pump_fc is the pump's charge for the phase error of the code,
q_dac_fc the DAC's window charge, and err_pct their sum, the net charge into
vctrl, in per cent of the pump's. The bench puts the corner's header after
the deck's title line, adds the kit cells that $SIGNOFF_NETLIST lacks
(sky130_fd_sc_hd__inv_1 and inv_2) from the kit's cell library, and runs it
with the kit's ngspice settings and ten digits, because the deck passes
numbers between its transients as strings. A deck that loads models or
cells of its own is refused. The bench fails on a missing, repeated or
garbled case line, a code that is not 8, 24 or 48 of its half (positive for
the sink half, which cancels up pulses, negative for the source half), a DAC
charge that does not oppose the pump's, or an err_pct that is not the net
charge of its line. tests/test_model_bench_residue.py checks this on case
files in tests/cases/model_residue.

For each half the excess of the DAC over the pump, |q_dac| - |q_pump|, is
fitted over its nine cases as a gain error times the pump's charge plus a
static charge that does not scale with the code, by least squares. What
remains at each case is the dependence on code and vctrl that neither
explains. The bench prints, for each half, dac_HALF_gain_error_pct,
dac_HALF_static_fc and dac_HALF_code_residue_pct (the largest remainder in
per cent of the case's pump charge), then dac_halves_gain_difference_pct
(sink less source) and dac_residue_worst_pct (the largest excess of any
case), with every case on '#' lines. No row judges these figures.

2.2 Window and divider figures
------------------------------

The window width is the time between the half-height crossings of the DAC
current pulse, and its centre is taken against the fb edge that the window
belongs to. dac_unit_ratio is the window's charge over 32 units and over the
window's width, divided by Icp of the same code, averaged over both halves.
trim_step_pct is half the charge change of one trim code (from 16 codes),
averaged over the magnitudes of both halves. These two go to the
real-number loop model for its trims, and the noise budget does not use
them. The trims hold from the
operating point because their mirrors settle far more slowly than a reference
cycle, and the loop moves them only every eight samples or more. The divider
delays run from the last tap edge before each fb or pre edge. The pfd's minimum pulse is the width of up and down at equal edges, and
its reset delay is the width of the later output when fb or ref lags by
600 ps. The early/late offset is the skew at the pins (fb less ref) midway
between the latest skew read early and the earliest read late.

The tap rests high at the operating point of the probe and dac decks and
first falls at 0.2 ns. From a low tap the divider's first fb period after the
start was 24 tap cycles at ratio 14 at every corner, so the first regular fb
edge came at 35 ns; from a high tap its first period is the ratio's (fb at
18.7, 18.9 and 18.6 ns at tt, ss and ff, schematic), and the probe deck
fails unless its first two fb edges after 8 ns lie 14 tap cycles apart. The
sink window therefore follows the operating point and one step of the sign,
not a source window of full scale as in the first form of the deck, which
placed a lead window before it. At tt without the lead window the sink
charge read 0.27% higher and the source charge 0.002% higher; the sink
charge moved by 0.38% when the sign merely rested on the other side from the
operating point, so the history of the sign alone moves a window's charge by
a few tenths of a per cent.

The serializer's clock pins on the buffer outputs are capacitors of 1.33 fF
each, the charge of one dfxtp_1 clock edge at tt (2.40 fC) over the supply,
in the curves and isf decks. With the eight flops the curves deck spent more
time in the flops than in the ring. One flop a phase in place of four moved
no point of bands 8 and 9 by more than 0.04%, and the capacitors moved none
by more than 0.02% (tt, schematic, scratch runs of the curves deck).

The curves deck steps vctrl in 0.2 V steps (0.1775 V at ss, 0.2225 V at ff).
The ring's bias nodes settle by about 0.58 a period at tt after a step, so
the points of one band, all approached from the same side, lag by about the
same 7% of their step and Kvco moves by a few per cent at most. The first
point of a band follows the band change, a larger step, and gets four more
periods. The first pass settled two periods and measured 2.5, so every point
lagged by about a fifth of its step and Kvco alternated by up to 8% between
even bands (swept upwards) and odd bands (swept downwards). Band 12's first
point read 1% to 7% high for the same reason.

The ring's impulse sensitivity h is the edge shift per coulomb of a kick
(s/C): the lag of the tap edges behind a clock of the period of the last six
periods before the first kick (14 periods after the start), fitted over the
edges before a kick and over those two periods after it with one level on
each side and a slope shared by both. The slope takes out a period that
still drifts by a few parts in 10^4 while the ring's bias settles, which
would otherwise add the same shift to every kick and so to h_0. The kicks are
timed on the ring's own period at the lock point, which a probe run without
kicks measures first: the tuning curves read about 1% slow, and kicks timed
on 1/f0 swept only a quarter of the cycle at ss. Each kick moves the
same charge into rp and out of rn, as a device of the output stage does, so
it leaves the ring's common mode alone. The two rails respond alike, so one
node's sensitivity is half the measured shift. Its mean h_0 and the
magnitudes c_n of its first nine harmonics come from a trapezoid over the
kick phases (20 kicks resolve nine in full). The ring_noise deck gives each node's
current noise S_i(f), the mean of the two states of a transition. A noise
current at a node moves the phase through h, so the noise near DC enters
through h_0 and the noise near the n-th harmonic of f0 through c_n. With six
independent nodes the free-running oscillator's phase density is

    S_phi(f) = 6 (f0 / f)^2 (h_0^2 S_i(f) + sum over n = 1 to 9 of c_n^2 S_i(n f0) / 2)

and L(f) = S_phi(f) / 2. The offsets of the budget (10 kHz to 20 MHz) lie far
below f0, so S_i(f) is read at the offset itself, flicker included, and the
harmonic terms at 760 MHz to 6.8 GHz. Noise above the ninth harmonic, which
20 kicks do not resolve, is left out. vco_noise_dbc_1mhz is L(1 MHz), and
vco_flicker_corner_hz is the offset below f0 / 2 where the mean's share of
the noise above its level at f0 equals the rest. The loop model takes these
two figures, and the budget takes S_phi(f) itself. The pump and DAC noise is
the density of the noise current into the noiseless clamp, whose mean from
30 to 300 MHz is icp_noise_a_rthz.

3 Linear loop
=============

The loop is a type-II third-order charge-pump loop. With Kvco in Hz/V, the
filter impedance and open-loop gain are

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

    G(s) = Icp Kvco Z(s) / (N s)

and the closed-loop response from reference phase to output phase is
N G / (1 + G). The bandwidth and margin rows hold at every band that band
search can choose at the corner, at each frequency of 640 to 800 MHz for
which it can choose that band. The bench follows the BAND state of
rtl/sequencer.sv on the measured tuning curves. With vctrl held at vmid, four
binary steps start from band 8 and keep or clear one bit from the top as the
fb count falls short of the window or not (windows of 32, 32, 32 and 64
reference cycles), and a fifth step measures the other band of the bracket
over 64 cycles and keeps the band whose count is nearer the window, the
fourth step's band on a tie. A window of w cycles in a band whose frequency at
vmid is f holds w f / f_target fb periods. It reads the floor or the ceiling
of that, or one edge more or fewer where the modulator's phase error (taken
as 1.5 VCO cycles either way of its mean at each edge) moves an edge across an
end of the window. The bench follows every outcome of those counts, so near
the middle of a bracket both bands are kept, and it does so for every MHz of
640 to 800 MHz.

Each band is figured at every frequency at which band search can choose it.
N is that frequency over f_ref, Kvco is the local slope of the tuning curve
where the band gives it (interpolated between the slopes of the segments
either side), and Icp is the mean of the measured up and down currents at the
band's ICP_TABLE code. R, C1 and C2 are the filter deck's. The bandwidth is the
highest frequency at which the magnitude of G / (1 + G) is still 1/sqrt(2),
and the margin is 180 + arg G where the magnitude of G is 1. bandwidth_mhz is
printed once for each band chosen, its value farthest from 2 MHz over those
frequencies, and phase_margin_deg once, its least value. A band that band search can choose at a frequency that
the band reaches nowhere inside the control window (0.5 V to vdd - 0.5 V)
fails the bench, because the loop could not lock there. '#' lines give, for
each band chosen, its frequencies, control voltages, Kvco, code, Icp and the
span of its bandwidth. Further '#' lines list the bands that reach the range
inside the window but that band search never chooses, with the figures that
they would have where they lock nearest mid-window, and the bands that reach
no frequency of the range. Another gives the margin less the pfd's
half-cycle sampling delay (pi fc / f_ref), which the continuous model leaves
out. The noise budget, spur and cancellation use the lock band at 760.04 MHz
with N = 19 + 1/1024.

The bench judged every band that reaches 640 to 800 MHz inside the window
until this section was written so, each where it locks nearest mid-window.
That figured loops that never occur. A band whose frequency at vmid lies far
from a frequency is not kept by band search there while a band nearer at vmid
brackets it, so the loop never locks in it at that frequency, however far its
tuning curve reaches. At ff band 10 reaches 800 MHz at 0.511 V, where its
Kvco is 157 MHz/V (1.17 MHz and 54.1 degrees), but its frequency at vmid is
912.5 MHz, and band search keeps band 7 or band 8 (786.3 and 788.2 MHz at
vmid) for every frequency up to 800 MHz. Section 10 gives the figures before
and after. tests/test_model_search.py checks the search on frequency ladders
with known answers in both orders, a band 8 that sends the first step to the
wrong half, the two bands kept near the middle of a bracket, the windows of
each step, and bad input. It runs rtl/sequencer.sv in Icarus on 60 tables of
counts (ladders, ladders with two neighbours swapped, and random counts) and
requires the band that the sequencer keeps to be the one the bench finds in
every case. It also checks that a band reaching 800 MHz only at a flat bottom
is left out, that each band's frequencies meet its neighbours' halfway at vmid
within a count, that the printed bandwidth is the one farthest from 2 MHz
with all points below and with all above, and that a band chosen where it
cannot lock fails.

4 Noise budget
==============

The budget is for 10 kHz to 20 MHz at N = 19 + 1/1024, at the lock band. Each
source gives a one-sided output phase density S(f), and its jitter is
sqrt(integral of S) / (2 pi f0). jitter_ps is the root sum of squares of the
sources. The reference-cycle sequences come from model/cycle.py, which issues
D, D_mash, the dither p and the DAC code c bit for bit as rtl/mash2.sv and
rtl/dac_code.sv do, over 131,072 reference cycles. e = (D - 1/2) T is the
pump's error each cycle (T the VCO period), and c T / 32 is what the DAC
cancels. A time-error sequence x at the pfd has the density P_x from a
Welch estimate, reaches the output as 2 pi f0 x through G / (1 + G), and a
phase step sequence at the oscillator reaches it through 1 / (1 + G) after
accumulation, 1 / |2 sin(pi f / f_ref)|^2. The sources are listed in the
next table.

=================  ===========================================================================
source             output density
=================  ===========================================================================
vco                S_phi(f) of section 2, times |1 / (1 + G)|^2
dac_residue        the measured residue of section 2.1: x = -sign(c) r(|c|) T / 32, with r the acting
                   half's excess (sink for c > 0, source for c < 0) at the lock point's vctrl, in units
                   of one code's pump charge; nothing for c = 0
timing_kick        pump charge Icp e on C2 until the DAC's, whose centre lies e/2 + w T later
                   (w the window centre): step Kvco Icp e (e/2 + w T) / (C2 f0) at the oscillator
requantization     x = e - c T / 32
pump_dac_noise     pump density with both on, white part times the duty (t_min f_ref +
                   mean abs(e) f_ref / 2 for the pump, and dac_unit_ratio mean abs(c) 4 T f_ref / 2 for
                   the DAC), flicker part times the duty squared; times (2 pi N / Icp)^2 abs(G/(1+G))^2
filter_resistor    4 k T R through the filter's divider (1 / s C2) / (R + 1 / s C1 + 1 / s C2),
                   times (Kvco / f)^2 |1 / (1 + G)|^2, at the corner's temperature
reference          an assumed crystal floor of -150 dBc/Hz, times N^2 abs(G / (1 + G))^2
=================  ===========================================================================

The budget assumes no trim accuracy. The DAC's residue is the one that the
residue deck measures at the trim of matched slope, which stands for the
trim that the LMS reaches. At the lock point's vctrl each half's excess at
codes 8, 24 and 48 is interpolated linearly between the three measured
control voltages (and held beyond them). Between those codes r is the fit
of section 2.1, gain times code plus the static charge, plus its remainder
interpolated linearly in the code magnitude and held below 8 and above 48, so
r returns every measured case exactly. A cycle with code 0 steers no unit
and is given no residue. The figures dac_residue_gain_common_ps (the mean
gain error of the two halves on every code), dac_residue_gain_difference_ps
(half their difference, on the magnitude of the code),
dac_residue_static_ps and dac_residue_code_ps (the remainder) are the jitter
of each part of dac_residue figured alone. The parts add up to dac_residue
as sequences, but they are correlated, so their jitters do not add.

spur_dbc is the line at f_ref / 1024 (39.06 kHz) of the residue after trim
(requantization plus dac_residue) through G / (1 + G), added as a phasor to
the timing kick's line through 1 / (1 + G), as 20 log10 of half the phase
amplitude. A static charge that differs between the halves follows the sign
of c, and so the modulator's phase error, which has the fraction's period,
so it reaches this line. cancellation_db compares the output density from 8
to 12 MHz of fractional mode without the DAC (x = D_mash T, no dither) with
the sum of the modulator-driven sources of cancelled mode (dac_residue,
timing_kick and requantization).

Up to this change the budget took the residue as a DAC gain 1% off on both
halves (x = 0.01 c T / 32) and each half's error after trim from its static
unit current and trim step (the trim code nearest the pump current it
opposes). The pump_dac bench measures window charges far from both (DR-32),
so section 11 replaces those figures.

lock_us comes from the real-number loop model (build/model/loop_model, see
the model datasheet) run with the corner's params.txt from power-up at
N = 19 + 1/1024 in cancelled mode. Without that harness the bench stops with
an error before its first simulation; ``make model`` builds it, and CI runs
``make`` before signoff.

5 Results
=========

Section 10 gives the bandwidth and margin rows as the bench now figures them,
from signoff's runs at each corner, and section 12 the figures with the
present pump code table.

The figures below come from the bench's earlier form, before the changes of
section 9, which compares that form with the present one at each corner. They
come from one run by hand on the schematic at each corner, with the bench of
that form::

    python3 benches/model.py --corner ss --out build/model2/bench/ss
    python3 benches/model.py --corner ff --out build/model2/bench/ff

The tt figures come from a run of the same decks made before the tuning
curves were split into two transients and measured over three periods
instead of two (one transient, bands 0 to 15, with the same settling), and
were measured with the code of this commit from a scratch script that reads
that one transient; its CPU time counts the one curves transient. The ss and
ff runs are the bench as committed.

By hand the bench loads the kit's corner sections, so ss and ff ran with the
typical resistor and capacitor sections at their temperatures (125 C and
-40 C), not with signoff's high and low ones. signoff has not run the bench
yet. ICP_TABLE was that of commit 3e89bb8 (bias cell table). CPU times were
taken on a machine shared with four other workers' simulations, so each run
may read long.

The block figures at each corner are given in the next table (schematic).

=================================  ===========  ===========  ===========
figure                             tt           ss           ff
=================================  ===========  ===========  ===========
lowest band at 0.5 V (MHz)         361.6        340.3        378.0
highest band at vdd - 0.5 V (MHz)  1109.6       898.7        1339.3
lock band, vctrl (V)               10, 0.950    13, 0.929    9, 0.885
R (kOhm)                           11.00        11.47        10.87
pfd minimum pulse (ps)             211          275          160
pfd reset delay (ps)               196          251          149
tap to fb (ps)                     542          708          430
DAC window (tap cycles)            3.989        4.024        4.017
window centre after fb             +0.014       +0.037       +0.012
unit x 128 / Icp, sink             1.086        1.026        1.103
unit x 128 / Icp, source           0.974        0.952        0.993
trim a code, sink (%)              +0.933       +0.612       +0.749
trim a code, source (%)            +0.491       +0.499       +0.483
early/late offset (ps)             -0.36        -0.42        0.00
pump noise, white (pA/rtHz)        6.59         6.26         5.86
ring ISF mean, rms (s/C, a node)   -93, 999     -285, 1229   -203, 1079
ring L(1 MHz) (dBc/Hz)             -96.3        -90.5        -89.7
ring 1/f^3 corner (MHz)            1.50         9.59         16.83
=================================  ===========  ===========  ===========

The loop and budget figures are given in the next table (model; jitter and
phase noise are estimates). Bandwidth and margin are over the bands that
reach 640 to 800 MHz inside the control window at that corner, each at its
lock frequency.

===================================  ============  ============  ============
figure                               tt            ss            ff
===================================  ============  ============  ============
bands used                           5 to 13       8 to 15       3 to 10, 12
bandwidth, bands used (MHz)          1.61 to 2.02  1.48 to 1.70  1.18 to 2.26
phase margin, bands used (deg)       61.2 to 61.6  60.9 to 61.5  58.5 to 61.6
margin less the pfd delay (deg)      55.7 to 56.4  56.5 to 56.6  55.0 to 55.9
jitter, total (ps, estimate)         7.62          13.00         12.31
vco                                  5.52          12.16         10.96
modulator residue, trim 1%           2.45          2.23          2.57
timing kick                          4.30          3.64          4.63
requantization                       1.04          0.84          1.16
pump and DAC noise                   1.09          1.09          1.05
mismatch after trim                  0.02          0.28          0.38
filter resistor                      0.86          0.97          0.84
reference (assumed floor)            0.29          0.27          0.30
spur at 39.06 kHz (dBc)              -61.5         -61.9         -62.2
cancellation near 10 MHz (dB)        22.9          22.9          22.8
lock time, loop model (us)           15.78         15.72         15.70
CPU time of the run (s)              1557          1511          1875
===================================  ============  ============  ============

The bandwidth of each band used is given in the next table (model).

====  ==================  ==================  ==================
band  tt (MHz, deg)       ss (MHz, deg)       ff (MHz, deg)
====  ==================  ==================  ==================
0     left out            left out            left out
1     left out            left out            left out
2     left out            left out            left out
3     left out            left out            1.968, 61.6
4     left out            left out            1.999, 61.6
5     1.775, 61.5         left out            2.203, 61.6
6     1.929, 61.6         left out            2.255, 61.5
7     2.004, 61.6         left out            2.256, 61.5
8     1.943, 61.6         1.481, 60.9         2.109, 61.6
9     1.980, 61.6         1.569, 61.2         2.173, 61.6
10    1.970, 61.6         1.618, 61.3         2.225, 61.6
11    1.938, 61.6         1.585, 61.3         left out
12    2.019, 61.6         1.699, 61.5         1.178, 58.5
13    1.612, 61.2         1.611, 61.3         left out
14    left out            1.582, 61.3         left out
15    left out            1.557, 61.2         left out
====  ==================  ==================  ==================

The plots are doc/plots/tuning_curves.png (tt) and
doc/plots/phase_noise_by_source.png (ss, with the timing kick drawn heavy),
drawn by ``python3 benches/model/plots.py --curves build/model2/bench/tt
--noise build/model2/bench/ss``.

Against the specification's rows these runs show the following.

* Bandwidth holds 1.5 to 2.5 MHz at tt in every band used (1.61 to
  2.02 MHz, bands 5 to 13). At ss band 8, which serves only 640 to 656 MHz,
  gives 1.48 MHz, 1.3% under the row, and bands 9 to 15 give 1.56 to
  1.70 MHz. At ff bands 3 to 10 give 1.97 to
  2.26 MHz, and band 12 gives 1.18 MHz: it reaches the range only from 779
  to 800 MHz at the bottom of the window (0.62 V), where its Kvco is
  183 MHz/V. The band search, which compares frequencies at vmid, would
  choose band 10 there (840 MHz at vmid against 905 MHz), but the row
  judges every band that can lock in the range. By hand ss and ff use the typical resistor
  section, so signoff's run at its own corners is still needed for the row.
* Phase margin is at least 60.9 degrees in every band used at tt and ss
  (55.7 degrees least with the pfd's sampling delay). At ff it is at least 58.5
  degrees (band 12, 55.0 with the sampling delay).
* The jitter estimate at ss is 13.0 ps against the 15 ps limit (the 11 ps
  stretch is missed), 12.2 ps of it from the ring. The ring line from
  differential kicks is 1.1 dB lower at 1 MHz than the first pass's at ss
  (its jitter from 15.3 to 12.2 ps) and 13 dB lower at tt (section 7 on what it leaves out). The timing kick (3.6 ps),
  modulator residue (2.2 ps), requantization (0.8 ps), pump and DAC noise
  (1.1 ps), mismatch after trim (0.3 ps), filter resistor (1.0 ps) and the
  assumed reference (0.3 ps) are within their allocations.
* The spur at 39.06 kHz (-61.5 dBc least), the cancellation stretch
  (22.9 dB at ss against 16) and the lock time from the loop model
  (15.8 us most) meet their rows. At ff the jitter estimate is 12.3 ps, the
  spur -62.2 dBc and the lock time 15.70 us.

6 Comparison with the bias cell's estimate
==========================================

The bias datasheet (section 6) estimates the bandwidth from vco bench runs
and the bias bench as 1.89 to 2.11 MHz (tt, bands 6 to 10), 1.70 to 1.89 MHz
(ss, bands 10 to 14) and 2.04 to 2.26 MHz (ff, bands 3 to 6). Its formula,
1.54 Icp R Kvco C1 / (2 pi N (C1 + C2)), is the model's own loop: the model
gives a bandwidth of 1.52 to 1.54 times the crossover and uses the same
C1/(C1 + C2) of 0.936. The two estimates differ in what goes into that
formula, as listed in the next table.

========================  ===========================================  ===========================================
input                     bias cell's estimate                         this bench
========================  ===========================================  ===========================================
ring's load               vco bench: output buffer and serializer      the same, plus tap wire (20 fF), divider and
                                                                       pump_dac clock pins (5 fF), rp and rn wire
i_vco                     the bias cell's current at the corner        the bias cell itself in the deck
Icp of a code             4 i_pd from the bias bench                   mean of up and down at the pump's output
R                         res_high_po at signoff's corner              filter deck (typical sections by hand)
bands                     the vco bench's bands that serve the range   every band that reaches 640 to 800 MHz
Kvco                      between the second and fourth points         local slope at the lock point
N                         the band's frequency at vmid over f_ref      the lock frequency over f_ref
========================  ===========================================  ===========================================

The tuning curves are compared band by band at tt in the next table. The
vco bench's figures are the bias datasheet's (section 5, frequency at vmid and
Kvco between the second and fourth points); this bench's are from the tt run
of section 5, taken the same way, with the lock frequency, the local Kvco
there (MHz/V) and the bandwidth of each band used (model).

====  =========  =========  =======  =========  =========  =======  ===========  ==========
band  vco bench  vco bench  Kvco/f   bench      bench      Kvco/f   lock (MHz),  bandwidth
      f (MHz)    Kvco       (1/V)    f (MHz)    Kvco       (1/V)    Kvco         (MHz)
====  =========  =========  =======  =========  =========  =======  ===========  ==========
0     424.5      184.3      0.434    414.9      181.9      0.438    left out
1     452.8      189.0      0.417    442.7      186.2      0.421    left out
2     488.1      191.0      0.391    477.3      187.7      0.393    left out
3     522.8      192.6      0.368    511.6      188.3      0.368    left out
4     541.3      229.2      0.423    523.6      224.0      0.428    left out
5     576.3      234.7      0.407    557.9      228.7      0.410    640, 228     1.78
6     620.0      236.6      0.382    600.0      230.4      0.384    640, 233     1.93
7     663.0      238.1      0.359    643.1      230.0      0.358    643, 230     2.00
8     685.0      282.4      0.412    653.3      272.6      0.417    653, 273     1.94
9     728.0      288.4      0.396    696.6      277.6      0.398    697, 278     1.98
10    781.6      289.8      0.371    745.8      278.0      0.373    746, 278     1.97
11    834.1      291.1      0.349    800.9      276.7      0.346    800, 277     1.94
12    859.7      344.0      0.400    804.8      327.6      0.407    800, 325     2.02
13    911.9      352.7      0.387    860.6      332.9      0.387    800, 257     1.61
14    976.9      354.2      0.363    913.3      333.5      0.365    left out
15    1040.4     355.2      0.341    988.1      322.3      0.326    left out
====  =========  =========  =======  =========  =========  =======  ===========  ==========

The core's loads on tap and the ring nodes lower each band's frequency by
2% to 6% and its Kvco by about as much, so Kvco/f agrees within 2% in every
band but 15 (4%). Icp at each code is 1% below four times i_pd at tt
(49.22 against 49.98 uA at code 6), because the bench reads it at the pump's
output. By hand the ss and ff runs use the typical resistor section, so Icp
at ss is 46.9 uA with R = 11.47 kOhm against 42.1 uA with 13.05 kOhm in the
bias bench; Icp x R is 0.538 V against 0.550 V, 2% apart. C1/(C1 + C2) and
the factor from crossover to bandwidth are the same in both. The loop's gain
Icp R Kvco / N is Icp R (Kvco / f) f_ref at the lock frequency, so none of
these inputs moves the bandwidth of a band by more than about 3%.

Where both take a band at mid-window they agree: bands 6 to 10 give 1.93 to
2.00 MHz here against the estimate's 1.89 to 2.11 MHz over the vco bench's
bands 6 to 10, and with the loop presets' bands the estimate gives 2.03,
1.58 and 2.20 MHz at tt, ss and ff where this bench gives 1.97 (band 10),
1.61 (band 13 at ss) and 2.17 (band 9 at ff). The two differ in the
bands at the ends of the range. The estimate takes Kvco between the second
and fourth points for every band, while a band that the search can choose
only at 640 or 800 MHz locks near an end of the window, where the local
slope differs: the tuning device starts to conduct near 0.7 V, so band 13 at
tt locks at 800 MHz at 0.71 V with 257 MHz/V against 333 MHz/V at mid-window
(1.61 MHz), and band 8 at ss locks at 640 MHz at 1.13 V with 203 MHz/V and
N = 16 (1.48 MHz). The loop's small-signal gain is the local slope at the
lock point, so this bench's figure is the right one for those bands. The
first pass's wider spread came from three errors of its own: N was 19 for
every band (a band at 640 MHz has N = 16, so its bandwidth read 19% low), the
unsettled curves moved Kvco by up to 8% alternately from band to band, and
bands that cannot reach the range at that corner were judged.

7 Limits of the bench
=====================

The bench stands on these simplifications, each of which a reader of its
figures should know.

* Decks that do not study the divider, the pump_dac counter or the pfd load
  their inputs as capacitors: 5 fF of divider and counter clock pins on tap,
  6 fF of pfd and early_late pins on fb, and 25 fF (up, upb) and 15 fF (dn,
  dnb) of pump_dac switch gates in the pfd deck. The curves and isf decks
  load rp and rn with the real output buffer and eight real dfxtp_1 clock
  pins.
* vmid_v is written as vdd/2, the bias cell's nominal vmid, and the pump and
  noise decks hold vctrl there. It is not measured.
* The pump currents are averaged over the last 35 ns of 200 ns of steady
  steering after each code change, not over a loop's nanosecond pulses. The
  up current still moves by 1% to 2% between 50 and 175 ns into a half, so
  the slot was not shortened.
* The tuning points of a band lag by about 7% of their 0.2 V step (3 to
  4 MHz at tt), low in even bands and high in odd ones, and Kvco is within a
  few per cent. The band search's choice at an end of the range can differ
  by one band from a fully settled curve.
* The ring's noise is taken at two clamped states of a transition and
  applied at every phase of the cycle, with six independent nodes. The kicks
  are differential, so the ISF leaves out the ring's response to common-mode
  charge. Noise common to the two rails of a stage (its starving devices,
  and the shared bias) moves the ring's delay through that response, which
  the differential ISF does not see, so the ring line may read low for the
  starving devices' flicker. The first pass's single-ended kicks, which
  carried part of it, gave a mean ISF 3.7 times larger at tt and a ring line
  about 9 dB higher at 1 MHz. Noise above the ninth harmonic of f0 is left
  out. The ring line remains the least certain of the budget.
* The reference line is an assumed crystal floor, not simulated, and the
  reference buffer's own noise is not in the budget.
* The loop model is continuous-time. The pfd's sampling delay is given on a
  '#' line only.
* The bench takes 11 to 13 CPU minutes a corner on the shared machine
  (section 9), against the 8 that CI allows it, because the DAC transients
  and the tuning curves need four settling periods a point and 50 steps a VCO
  cycle. Fewer points in the bands a corner does not use were not taken up,
  because which bands those are is known only after the curves are
  measured, and the loop model's band search needs every band's curve. The
  pfd deck's maximum step went from 5 to 20 ps (94 to 40 CPU s; pulse widths
  moved by under 1 ps and the early/late offset by 0.04 ps at tt) and the ISF
  deck starts its kicks after 14 periods instead of 20.
* The ISF deck's ring is not settled when its kicks start. Two runs with the
  real flops, at 0.9762 and 0.9755 V at tt, gave a mean ISF of -83.3 and
  -95.8 s/C and a reference period that differed by 1%, far more than 0.7 mV
  explains. Under signoff's ss sections the kicks, timed on 1/f0, then swept
  only phases 0.59 to 0.84 of the cycle, and the mean read 317 s/C (jitter
  15.5 ps); timed on the ring's own period they covered the cycle but the
  mean read -537 s/C (21.8 ps), a common offset from the drifting period.
  The probe run and the shared slope of the fit are the mend.
* The pump deck changes the code 40 ns before each slot, inside the last
  down current average of the slot before (340 to 375 ns into it), and each
  code follows the one below it by 240 ns, which its up current has not
  fully settled from. --loop-only holds its one code from the operating point
  and for a second slot, and reads code 7 at tt as 51.56 and 53.22 uA (up,
  down) against the whole bench's 50.58 and 52.82 uA, 1.9% and 0.8% more.
* The DAC residue is measured without mismatch, at the bench's corner, and
  the trim is solved once at vmid. The loop's LMS trims at its own lock
  point, so where a half's slope changes with vctrl the LMS comes nearer
  there than the deck's trim, and where the trim wanders (up to 4.3 steps in
  the logic bench) the residue is larger. Neither is in the budget.
* The residue is the net charge of each case, which the deck measures
  directly. The pump's charge that divides it is the deck's pump charge for
  that code, and the budget converts the excess to time with it, so an
  error in that charge scales the residue's time by the same fraction.
* A cycle with code 0 is given no residue, and codes between the measured
  8, 24 and 48 are interpolated. Codes 1 to 7, about 22% of the cycles at
  N = 19 + 1/1024, are not measured: the budget holds the remainder of the
  fit there at its value at code 8. With that remainder scaled to zero at
  code 0 instead, the runs of section 11 with the cell of commit d86e20d
  give spur_dbc of -38.56, -34.14 and -43.30 dBc and jitter_ps of 7.52,
  10.40 and 8.12 ps at tt, ss and ff (model, by hand on the same
  measured.txt), where its static charges dominate, and those with the cell
  of commit 8c08133 give -35.95, -33.18 and -39.37 dBc, where the remainder
  at code 8 sets the line.

8 Reference phase step
======================

The loop bench steps the reference phase by 100 ps in its step run, which
starts in lock, and judges the row model_agreement on the residual at each
fb edge after the step, less the residual of a twin run without the step. model/step.py gives the linear loop model's residual at the same edges.
Each fb edge k leaves a time error e_k = s - a_k between the stepped
reference and fb, and the pump delivers the charge Icp e_k as a short pulse at
that edge. a_k is the delay of fb edge k that the charges of the earlier
edges have built up through the filter and the oscillator,

    a_k = sum over j < k of e_j g(t_k - t_j)

where g is the impulse response of T_ref G(s), G the open-loop gain of
section 3 and T_ref the reference period. The residual that the loop bench
measures, fb against ref less D tVCO, is r_k = -e_k, so the first edge after
a step s reads -s and the loop then draws fb after the reference. The model
takes the edges' own times, so an fb edge that D places early or late in its
cycle sees the earlier charges for that much more or less time. g comes from
budget.open_loop itself: s^2 G(s) is fitted on the j omega axis by the rational
function of lowest order that reproduces it within 1e-7, and T_ref G(s) is
expanded in partial fractions. The pfd's reset delay does not enter, because
both currents flow during it and cancel when matched, and their mismatch adds
the same charge every cycle, which the residual's mean removes. The step's own
pulse (100 ps) and the pfd's delay to the pump are under 1% of the reference
period and are left out; an argument of step_residual places the charges
later where that is wanted.

The functions are given in the next table.

=============================================  ===========================================================
function                                       result
=============================================  ===========================================================
read_loop(path, band, code=None)               Icp at the band's code (its ICP_TABLE entry unless given),
                                               R, C1 and C2, and Kvco where the band gives 760.04 MHz
                                               (N = 19 + 1/1024), from params.txt of a model bench run,
                                               whole or --loop-only; it fails when a name is missing or
                                               garbled or the band never gives that frequency inside the
                                               control window
step_residual(times, step, loop)               model residual (s) at the fb edges times (s), from the
                                               first edge whose reference edge carries the step
step_error_pct(times, measured, model, step)   largest magnitude of measured less model over the edges
                                               within 1 us of the first, in per cent of the step; it
                                               fails on a missing, garbled or short record
=============================================  ===========================================================

The loop bench measures the parameters at its corner and calls the functions
as follows, with times and measured from the first fb edge whose reference
edge is delayed, and measured as the step run's residual less the twin's
(model/step.py, stepped_reference and twin_response, doc/model.rst)::

    python3 benches/model.py --loop-only BAND [--code CODE] [--out DIR]

    loop  = step.read_loop(DIR / "params.txt", BAND, code=CODE)
    model = step.step_residual(times, 100e-12, loop)
    error = step.step_error_pct(times, measured, model, 100e-12)

--loop-only runs three decks of the bench, one after another: the band's
tuning curve (the curves deck's schedule for that band alone), the pump
current at the code (one 400 ns slot from code 0) and the filter. Under
signoff it reads the same environment variables as the whole bench, needs
bias, pump_dac, loop_filter, vco and buffer in $SIGNOFF_NETLIST, and works in
$SIGNOFF_DIR/model_loop unless --out is given, so the loop bench can call it
from its own folder. It needs no real-number loop model. At tt it took
51 CPU s with signoff's header of the corner (band 10's curve 13, the pump
38 and the filter 0.4 CPU s, $SIGNOFF_DIR set by hand to a scratch folder),
and 93 and 90 CPU s by hand at tt and ss, where each deck also loads the kit
(about 12 s).

The model's response to a step of 100 ps at the loop presets' bands, with fb
edges one reference period apart and the parameters of --loop-only runs of
this section's code (schematic), is given in the next table (model; residual
in ps).

=======  ====  ===========  ============  ===========================  ====================
corner   band  Kvco         Icp           residual at edges 1 to 4     overshoot, edge
=======  ====  ===========  ============  ===========================  ====================
tt       10    282.3 MHz/V  52.38 uA      -88.6, -72.8, -56.3, -41.1   +17.8 ps, 16
ss       13    247.3 MHz/V  47.82 uA      -90.7, -77.6, -63.5, -50.0   +18.9 ps, 19
=======  ====  ===========  ============  ===========================  ====================

The continuous response of 1 / (1 + G) at the same instants differs from the
sampled model by up to 7.6% of the step within the first microsecond at tt,
so the continuous model would spend a third of the row's 20% on its own
sampling. The parameters of --loop-only and of the whole bench's run at tt
(band 10's curve lies 1% lower there, and Icp 1.3% lower, section 7) give
responses within 0.9% of the step of each other. tests/test_model_step.py
checks the sampled response against a Runge-Kutta solution of the filter's
node equations with the charge on each edge (within 1e-3 ps), the second
edge by hand, the return to zero with no net charge, the scaling with the
step and its sign, twice the pump current, an edge later in its cycle, the
parameter reader on a known file and on bad files and bands, and
step_error_pct on a known difference in both orders, a factor of 2, a swapped
sign, its one microsecond window and missing or garbled input.

9 Run time
==========

signoff runs one job a core, so the bench runs its decks one after another.
Before the changes of this section it took 1234 CPU s at tt under signoff,
two decks at once, of which the two DAC transients took 490 s, the tuning
curves 466 s, the pump deck 117 s and the ISF deck 103 s. Each transient deck
was held by its maximum step (50 steps a VCO cycle), so the number of time
points follows the simulated time, and a run of the pump_dac decks spends
about 10 to 20 s in netlist expansion and its operating point. The changes
are these.

* The serializer's clock pins are capacitors (section 2): the curves deck
  takes 0.45 of its time.
* KLU in the pump and DAC transients: 0.87 of their time, figures the same
  to all printed digits at tt. It gave nothing in the small decks.
* One curves transient for the 16 bands, and one ngspice run for both trim
  settings of the DAC deck, with its own operating point for each.
* The divider starts from a high tap, so its first fb period is regular
  (section 2), and the lead window is gone: each DAC transient runs 45 ns
  instead of 80 ns.
* A larger maximum step was tried and dropped. Twice the step cut the DAC
  transient's points by a third and its time by a sixth, but moved the sink
  window's width from 3.97 to 4.34 tap cycles; in the curves deck it moved
  the points by 0.2% to 0.5% for 9% of the time. reltol 3e-3 saved nothing.

The CPU time of the whole bench before and after is given in the next
table (schematic; tt under signoff, ss and ff by hand, where each deck also
loads the kit, about 12 s; the machine ran other workers' simulations at a
load of 7 to 10 on 8 cores, and the same deck's time varied by up to 20%
between runs).

=======================  ========  ========  ========
run                      tt        ss        ff
=======================  ========  ========  ========
before (CPU s)           1238      1241      1769
after (CPU s)            657       798       850
after, curves            225       224       277
after, DAC (both trims)  198       228       229
after, pump              96        126       120
after, isf               58        63        67
=======================  ========  ========  ========

The bench stays above the 8 CPU minutes that CI allows it at every corner.
The DAC transients (two of 45 ns of a circuit of about 1000 transistors at
26 ps steps) and the tuning curves (16 bands, 39 periods a band at
35 ps steps) are the most of what remains.

The figures before and after agree within their noise at every corner
(model; block figures schematic). At tt and ss every bandwidth moved by at
most 0.5%, every phase margin by at most 0.03 degrees, the jitter estimate by
0.17 and 0.02 ps, the spur by 0.22 and 0.09 dB, cancellation by under 0.01 dB,
and lock_us not at all. div_fb_delay_ps rose by 2.1 and 2.6 ps, because it is
now taken over regular fb edges only, and dac_unit_ratio by 0.13% and 0.05%
(the lead window). The ring line moved by 0.45 dB at tt (ISF mean -83.3 to
-75.9 s/C, within its uncertainty, section 7) and by 0.01 dB at ss, and the
mismatch line, which is the trim's quantization remainder, between 0.03 and
0.33 ps. At ff the pump_dac cell changed between the two runs (a new dummy
buffer tail length), so Icp at code 6 rose by 1.2%, the pump noise density by
13% and the bandwidths by 1.0% to 1.5%; the after bench's pump noise deck gives
the before figure exactly with the former cell. The figures of the blocks
that did not change at ff moved as at tt.

10 Bands that band search chooses
=================================

The bandwidth and margin rows were run before and after the bench came to
figure each band where band search chooses it (section 3), with
``signoff sim signoff/coufrac.toml model --corner C --out DIR``. Before is
commit d67ad12, from the clean-clone sign-off run of that commit at tt and ss
and a run at ff in build/bandwidth/ff_before. After is the bench of commit
6d6bca8, in build/bandwidth/tt, ss and ff. Block figures are from the
schematic, loop figures from the model, and jitter is an estimate. The blocks did not change
between the two, and the block figures agree, except at ff for those of the
ISF, ring noise, pump noise and DAC decks, which run at the lock band and its
code, both of which moved there. The figures are given in the next table.

==================================  ==============  ==============  ==============  ==============  ==============  ==============
figure                              tt before       tt after        ss before       ss after        ff before       ff after
==================================  ==============  ==============  ==============  ==============  ==============  ==============
bands figured                       5 to 13         7 to 12         10 to 15        11 to 15        2 to 10         3 to 8
bandwidth_mhz printed (MHz)         1.685 to 2.007  1.826 to 1.991  1.686 to 1.843  1.525 to 1.831  1.173 to 2.222  2.119 to 2.232
bandwidth at every point (MHz)      as printed      1.826 to 2.007  as printed      1.525 to 1.858  as printed      2.099 to 2.232
phase_margin_deg (deg)              61.34 to 61.64  61.55 to 61.64  61.23 to 61.51  61.20 to 61.41  54.14 to 61.28  61.02 to 61.23
margin less the pfd's delay (deg)   55.8 to 56.3    55.8 to 56.0    55.9 to 56.6    55.9 to 56.4    50.6 to 54.8    54.7 to 54.8
lock band at 760.04 MHz             10              10              15              15              8               7
jitter estimate (ps)                6.46            6.46            6.37            6.37            7.87            7.54
CPU time of the run (s)             629             617             615             499             579             610
==================================  ==============  ==============  ==============  ==============  ==============  ==============

The frequencies at which band search can choose each band after the change,
and the span of its bandwidth there, are given in the next table (model).

====  ========================  ========================  ========================
band  tt (MHz; MHz)             ss (MHz; MHz)             ff (MHz; MHz)
====  ========================  ========================  ========================
3     never chosen              never chosen              640 to 647; 2.11 to 2.12
4     never chosen              never chosen              640 to 654; 2.15
5     never chosen              never chosen              642 to 708; 2.16 to 2.22
6     never chosen              never chosen              694 to 760; 2.20 to 2.23
7     640 to 672; 1.92 to 2.01  never chosen              745 to 800; 2.10 to 2.23
8     640 to 672; 1.93          never chosen              785 to 800; 2.11 to 2.12
9     658 to 725; 1.92 to 2.00  never chosen              never chosen
10    711 to 769; 1.95 to 1.98  never chosen              never chosen
11    755 to 800; 1.83 to 1.96  640 to 679; 1.52 to 1.75  never chosen
12    790 to 800; 1.99 to 2.00  643 to 679; 1.83 to 1.86  never chosen
13    never chosen              664 to 720; 1.70 to 1.77  never chosen
14    never chosen              706 to 757; 1.62 to 1.77  never chosen
15    never chosen              743 to 800; 1.66 to 1.82  never chosen
====  ========================  ========================  ========================

These runs show the following.

* At ff band 10 was figured at 800 MHz at 0.511 V, where its Kvco is
  157.4 MHz/V (1.173 MHz, 54.1 degrees). Band search never chooses it: at
  vmid it runs at 912.5 MHz, and for every frequency up to 800 MHz band
  search keeps band 7 or 8 (786.3 and 788.2 MHz at vmid). Bands 2 and 9 are
  never chosen either. Bands 3 to 8 give 2.10 to 2.23 MHz and at least
  61.0 degrees, and both rows are met at ff.
* A band that band search keeps lies within about half a band step of the
  target at vmid, so the loop locks at 0.70 to 1.07 V at every corner, where
  Kvco is within 272 to 355 MHz/V at ff, 229 to 321 MHz/V at tt and 182 to
  250 MHz/V at ss.
* The least bandwidth is now at ss, in band 11, which band search keeps up
  to 679 MHz. There it locks at 1.062 V with 182 MHz/V, and gives
  1.525 MHz, 1.7% above the row. The bench before figured band 11 only at
  640 MHz (1.748 MHz). The table follows typical gains, and band 11 serves
  755 to 800 MHz at tt and 640 to 679 MHz at ss, so one code cannot centre
  both.
* At ff the lock band of the noise budget moved from 8 to 7. Band search
  keeps band 7 for 760.04 MHz (786.3 MHz at vmid against 723.4 MHz for
  band 6), where the former rule took band 8, which locks there nearer
  mid-window. The ISF, ring noise and DAC decks ran at band 7 and its code 8,
  and the jitter estimate went from 7.87 to 7.54 ps (ring line
  -98.5 to -101.0 dBc/Hz at 1 MHz).
* The margin less the pfd's half-cycle sampling delay, which the continuous
  model leaves out and no row judges, is 54.7 degrees at ff in the bands
  chosen, because their crossover reaches 1.47 MHz there.

The real-number loop model, whose sequencer and band_search are the RTL,
ended in a band that the bench allows at 81 frequencies from 640 to 800 MHz
with three noise seeds each at every corner, with each corner's parameters of
the clean-clone sign-off run (by hand, a scratch script). The test
tests/test_model_loop.py repeats this at seven frequencies and two seeds with
model/typical_params.txt.

11 Measured DAC residue
=======================

The budget took the DAC's residue as a gain 1% off on both halves until the
residue deck of section 2.1 replaced it (DR-32). The runs below compare the
two at each corner on the schematic. Block figures come from the schematic
and loop figures from the model, and jitter is an estimate from simulated
sensitivities and device noise. All runs were made on 2026-12-21 on a
machine shared with two other workers' simulations.

Before is the bench of commit d86e20d, run as
``signoff sim signoff/coufrac.toml model --corner C --out DIR`` at tt, ss and
ff. With the pump_dac cell of commit d86e20d the residue was measured by a
deck made for these runs outside the project: the pump_dac deck of that
commit, with each half's trim solved from codes 8 and 40 so that its slope
matches the pump's, and the cases at codes 8, 24 and 48 of each half at the
three control voltages, printing the case lines of section 2.1. It ran with
the same header and cells as the before run of its corner, and the bench
then measured the whole run again (``--measure-only``). The other decks are
those of the before run, because the change touches none of them. At ss the
whole bench of commit f08f2b9 also ran under signoff in a copy of the tree
with that deck in place of benches/pump_dac.sp, and gave the same figures to
every printed digit in 244 CPU s.

The residue at the slope-matched trim is given in the next table (schematic,
cell of commit d86e20d, no mismatch; excess of the DAC over the pump in per
cent of the pump's charge, with the fit of section 2.1).

===================================  ==================  ==================  ==================
figure                               tt                  ss                  ff
===================================  ==================  ==================  ==================
trims, sink and source               26, 44              30, 49              19, 33
lock point vctrl (V)                 0.976               0.774               0.856
sink, code 8 at the three vctrl      -5.38, -3.44, -1.75 -9.22, -7.39, -6.27 -4.71, -2.95, -1.98
sink, code 48                        -0.29, -0.07, +2.15 -1.59, -1.28, +0.83 -2.25, -1.34, -0.11
source, code 8                       +6.18, -1.64, -4.33 +5.42, -6.60, -9.28 +0.18, -2.04, -4.96
source, code 48                      +4.20, +2.12, +0.80 +4.05, +1.58, +0.60 +1.11, -0.34, -1.71
dac_sink_gain_error_pct              1.42                0.71                -0.81
dac_source_gain_error_pct            2.86                3.20                0.04
dac_sink_static_fc                   -0.81               -1.41               -0.47
dac_source_static_fc                 -0.53               -1.17               -0.29
dac_sink_code_residue_pct            1.84                1.55                1.70
dac_source_code_residue_pct          6.49                9.09                3.20
dac_halves_gain_difference_pct       -1.44               -2.49               -0.85
dac_residue_worst_pct                6.18                9.28                4.96
===================================  ==================  ==================  ==================

The rows that the residue carries are given in the next table, as before
(gain 1% off on both halves) to after (the measured residue, cell of commit
d86e20d).

====================================  ==================  ==================  ==================
figure                                tt                  ss                  ff
====================================  ==================  ==================  ==================
jitter_ps (limit 15, stretch 11)      6.42 to 7.75        6.34 to 10.47       7.50 to 8.08
modulator residue or dac_residue      2.44 to 4.98        2.30 to 8.64        2.67 to 4.02
mismatch after trim (before only)     0.14                0.01                0.12
dac_residue_gain_common_ps            5.23                4.51                1.02
dac_residue_gain_difference_ps        1.19                1.95                0.76
dac_residue_static_ps                 5.57                10.13               3.36
dac_residue_code_ps                   1.30                0.82                0.87
spur_dbc (limit -35)                  -61.56 to -38.24    -62.22 to -34.08    -61.46 to -43.61
cancellation_db (stretch 16)          22.85 to 22.85      23.14 to 22.55      22.36 to 22.27
====================================  ==================  ==================  ==================

These runs show the following.

* The jitter row holds at ss with the measured residue, 10.47 ps against
  15 ps, and the 11 ps stretch is met by 0.5 ps. The DAC residue becomes
  the largest source at ss (8.64 ps, against 4.71 ps from the ring).
* The spur row is missed at ss, -34.08 dBc against -35 dBc, and it carried
  about 27 dB of margin on the assumed 1%. The static charges cause it:
  the sink half's window leaves 1.41 fC and the source half's 1.17 fC that
  do not scale with the code, a net charge that changes sign with the half
  that acts and so follows the sign of the phase error, whose pattern
  repeats with the fraction. Each fC is about half a code, 20 ps of phase
  error at the pfd. Alone the static part gives 10.1 ps of jitter and a
  line of -34.7 dBc at ss, where the common gain error (4.5 ps, -69.1 dBc)
  and the remainder (0.8 ps, -60.5 dBc) stay far below the row.
* The gain error after the slope-matched trim is at most 3.2% in
  magnitude, and the source half's remainder reaches 9.1% of its charge at
  code 8 at ss (its excess at code 8 moves from +5.4% at 0.5 V to -9.3% at
  1.21 V). The static charges and the dependence on vctrl, not the trim's
  resolution, set the residue.
* Cancellation hardly moves, because the timing kick dominates near 10 MHz
  (at tt 1.67e-5 against 1.26e-6 rad^2 of dac_residue from 8 to 12 MHz).

The residue deck adds about 105 to 170 CPU s a corner on this machine.
The bench's CPU time is given in the next table (model_cpu_s before, and the
residue deck's time measured on the same day).

======================  ========  ========  ========
run                     tt        ss        ff
======================  ========  ========  ========
before (CPU s)          153       132       166
residue deck (CPU s)    124       108       170
after (CPU s)           277       241       337
======================  ========  ========  ========

The pump_dac cell with output and idle cascodes on each half (commit
8c08133) and its bench, whose deck is the residue deck as the model bench
runs it, were then run with the whole bench of commit a76a715 as
``signoff sim signoff/coufrac.toml model --corner C --out DIR`` at tt, ss
and ff (2026-12-21, schematic blocks, model figures, jitter an estimate).
The residue is given in the next table (no mismatch, excess of the DAC over
the pump in per cent of the pump's charge).

===================================  ==================  ==================  ==================
figure                               tt                  ss                  ff
===================================  ==================  ==================  ==================
trims, sink and source               29, 31              32, 38              25, 19
lock point vctrl (V)                 0.976               0.774               0.856
sink, code 8 at the three vctrl      -1.90, -3.00, -0.62 -7.18, -6.44, -5.69 +1.07, -1.01, +1.00
sink, code 24                        +0.99, +0.87, +1.21 -1.43, -1.21, -1.38 +1.62, +1.52, +0.58
sink, code 48                        +0.04, -0.63, +0.08 -1.39, -1.57, -1.28 -0.24, -0.82, -0.81
source, code 8                       +0.31, -5.45, -3.86 +4.26, -9.21, -6.74 -3.07, -4.54, -3.71
source, code 24                      +1.32, -1.14, +0.24 +3.20, -1.28, -0.18 -0.86, -2.26, -0.45
source, code 48                      +0.41, -0.15, -0.51 +1.17, +0.29, -0.38 -2.25, -2.21, -1.97
dac_sink_gain_error_pct              0.05                -0.50               -0.95
dac_source_gain_error_pct            0.44                1.13                -1.92
dac_sink_static_fc                   -0.01               -0.78               +0.53
dac_source_static_fc                 -0.42               -0.64               -0.05
dac_sink_code_residue_pct            2.96                2.02                3.34
dac_source_code_residue_pct          3.40                6.89                2.29
dac_halves_gain_difference_pct       -0.39               -1.62               +0.97
dac_residue_worst_pct                5.45                9.21                4.54
===================================  ==================  ==================  ==================

The rows are given in the next table with that cell (model).

====================================  ==========  ==========  ==========
figure                                tt          ss          ff
====================================  ==========  ==========  ==========
jitter_ps (limit 15, stretch 11)      8.45        10.73       8.45
jitter_vco_ps                         3.75        4.71        3.09
jitter_dac_residue_ps                 6.02        8.96        4.72
jitter_timing_kick_ps                 4.28        3.18        6.04
dac_residue_gain_common_ps            0.59        0.72        3.84
dac_residue_gain_difference_ps        0.32        1.27        0.87
dac_residue_static_ps                 1.78        5.59        2.18
dac_residue_code_ps                   4.71        4.17        5.04
spur_dbc (limit -35)                  -34.72      -32.39      -37.71
cancellation_db (stretch 16)          22.94       22.67       22.33
lock_us                               13.70       12.90       12.88
CPU time of the bench (s)             343         298         446
residue deck (s)                      183         167         229
====================================  ==========  ==========  ==========

These runs show the following.

* The jitter row holds at ss, 10.73 ps against 15 ps, and the 11 ps stretch
  by 0.27 ps. The DAC residue is the largest source at tt and ss.
* The spur row is missed at tt (-34.72 dBc) and ss (-32.39 dBc) and met at
  ff (-37.71 dBc). The cascodes cut the static charges (0.01 to 0.78 fC
  against 0.29 to 1.41 fC), and the remainder now sets the line: each part
  alone gives -36.8 dBc from the remainder and -50.1 dBc from the static
  charges at tt, and -37.7 and -39.8 dBc at ss. The remainder is largest
  at code 8 (up to 6.9% of the pump's charge, source half at ss), while at
  codes 24 and 48 it stays within 1.7%, but for 3.3% in the source half at
  0.5 V at ss. With the remainder below code 8 scaled to zero at
  code 0 in place of held (section 7), the line would read -35.95, -33.18
  and -39.37 dBc at tt, ss and ff.
* The gain errors after the slope-matched trim are within 2%, so the trim
  itself is no longer what limits the residue.
* The residue deck with the new cell takes 167 to 229 CPU s of the bench's
  298 to 446 CPU s, on a machine that carried other simulations.

With the diode left at four of its eight fingers, applied to a copy of
commit a76a715, the bench at ss stopped in the residue deck, whose first run
checks that dummy sits within 20 mV of vctrl and found it 21.9 mV above
("run 1 starts away from its operating point"), so the model bench exited
with an error and every row read not measured, jitter among them. The
planted fault (tests/faults/pump_dac_source_diode_short.patch) therefore
leaves the diode at five fingers. Applied to a copy of commit 135d6dd, it
gave jitter_ps = 43.17 at ss, the source half 31.5% over the pump after its
trim and a cancellation of 10.4 dB (``signoff sim signoff/coufrac.toml model
--corner ss`` by hand, 2026-12-22, model). With the cell of commit d86e20d
the four-finger fault gave jitter_ps = 77.69 at ss from the residue of the
deck made for this section (trims 43 and 0, the source half 54% to 73% over
the pump).

12 Ring load and pump code table
================================

The vco cell now carries the 10 fF of route on rp and rn that the curves,
ISF and ring noise decks added themselves before (DR-26), so those decks
load the ring as they did. The pump code table was written again from the
vco bench at tt, which now loads the ring alike (vco datasheet, section
3.1). Bands 7 and 15 moved one code down, from 8 to 7 and from 9 to 8, and
every other band kept its code. The runs below are ``signoff sim
signoff/coufrac.toml model --corner tt,ss,ff -j 2 --out DIR`` on 2026-12-22,
in a copy of commit a50153c with the table of commit 7846ff9 (schematic
blocks, model figures, jitter an estimate), on a machine that carried three
long loop runs and other simulations. The figures are given in the next
table.

====================================  ==============  ==============  ==============
figure                                tt              ss              ff
====================================  ==============  ==============  ==============
bands figured                         7 to 12         11 to 15        3 to 8
bandwidth_mhz printed (MHz)           1.807 to 1.981  1.516 to 1.807  2.106 to 2.233
phase_margin_deg (deg)                61.53 to 61.64  61.23 to 61.46  60.70 to 61.22
margin less the pfd's delay (deg)     55.8 to 56.1    55.9 to 56.5    54.7 to 54.8
lock band and code at 760.04 MHz      10, 7           15, 8           7, 7
lock point vctrl (V)                  0.976           0.774           0.856
Icp at the lock code (uA)             52.14           47.14           62.95
jitter_ps (limit 15, stretch 11)      8.45            10.71           8.30
jitter_vco_ps                         3.75            4.81            3.17
jitter_dac_residue_ps                 6.02            8.91            4.67
jitter_timing_kick_ps                 4.28            3.07            5.83
spur_dbc (limit -35)                  -34.72          -32.39          -37.71
cancellation_db (stretch 16)          22.94           22.67           22.33
lock_us                               13.70           12.90           12.88
CPU time of the bench (s)             689             593             550
residue deck (s)                      401             324             325
====================================  ==============  ==============  ==============

The bands whose code changed are given in the next table, with the span of
their bandwidth over the frequencies at which band search chooses them. The
earlier code's figures come from the budget run again on the same measured
parameters with the earlier table (``python3 model/budget.py DIR --table
TABLE``, model).

=======  ===========  ==============  =======================  =======================
corner   band         chosen for      earlier code, MHz        present code, MHz
=======  ===========  ==============  =======================  =======================
tt       7            640 to 672 MHz  8: 1.914 to 2.001        7: 1.807 to 1.888
ss       15           743 to 800 MHz  9: 1.654 to 1.810        8: 1.567 to 1.716
ff       7            745 to 800 MHz  8: 2.095 to 2.224        7: 1.986 to 2.106
=======  ===========  ==============  =======================  =======================

These runs show the following.

* The bandwidth row holds at every corner. Its least value is 1.516 MHz at
  ss in band 11, whose code did not change (1.1% above the row). Band 15 at
  ss, which serves 743 to 800 MHz, now gives 1.567 MHz at least.
* The table's rule centres Icp Kvco / N at each band's mid-window point at
  tt, with N that point's frequency over f_ref, while a band serves the
  loop where band search chooses it. Band 7 at tt serves 640 to 672 MHz,
  above its mid-window frequency of 635.5 MHz, at 0.92 to 1.06 V. Band 15
  is chosen only at ss among the three corners, where its Kvco/f is 6% to
  22% below its value at tt's mid-window point. Both present codes
  therefore sit further from 2 MHz where the bands serve than the earlier
  ones. At ff band 7 comes nearer 2 MHz.
* Every deck loads the blocks as in section 11, so at tt, where the lock
  band and its code are those of that section, the figures agree with it
  to every printed digit. At ss and ff the lock band's code fell by one, Icp by about
  5.3% and 5.6%, and the jitter estimate moved from 10.73 to 10.71 ps and
  from 8.45 to 8.30 ps. The spur and cancellation moved by under 0.01 dB,
  and the spur row is still missed at tt and ss.
* The lock time from the real-number loop model holds at 12.9 to 13.7 us.

The typical parameter file of the real-number model (model/typical_params.txt)
takes every band's tuning curve from the tt run of this section, whose
curves deck loads the ring with every load of coufrac_core. Before, it
scaled band 10's curve from the loop record by each band's mid-window
frequency in an earlier vco datasheet, which put bands 0 to 7 up to 6.1%
low and bands 8 to 15 up to 6.3% high at tt.

13 Output buffer and pump code table
====================================

The output buffer now runs 160 uA tails that stay saturated where rp and rn
cross (commit 992a88b). It takes 1.0 to 1.5 fF less from each ring node, so
the ring runs 0.4% to 1.9% faster at the same band and control voltage (vco
datasheet, section 3.2). The pump code table was written again from the vco
bench at tt with this buffer. Bands 5, 6 and 12 moved one code down, from 6
to 5, from 7 to 6 and from 6 to 5, and every other band kept its code. The
pump, DAC window and pump noise decks now load the bias cell's i_buf with a
copy of the buffer's bias diode, in place of a 20 kOhm resistor that
dropped 0.40 V against the diode's 0.51 V at tt. The pump deck's currents
moved by under 0.001 uA with it at every code at tt, ss and ff.

The runs below are ``signoff sim signoff/coufrac.toml model --corner tt,ss
-j 2 --out DIR`` and ``signoff sim signoff/coufrac.toml model --corner ff
--out DIR`` on 2026-12-22, in a copy of commit 792f2ab with the new table
and decks (schematic blocks, model figures, jitter an estimate), on a
machine that carried three long loop runs and other simulations. The
figures are given in the next table, with those of section 12 beside them.

====================================  ==============  ==============  ==============
figure                                tt              ss              ff
====================================  ==============  ==============  ==============
bands figured                         7 to 12         11 to 15        3 to 8
bandwidth_mhz printed (MHz)           1.799 to 1.939  1.502 to 1.683  2.087 to 2.156
section 12                            1.807 to 1.981  1.516 to 1.807  2.106 to 2.233
phase_margin_deg (deg)                61.52 to 61.63  61.41 to 61.50  60.84 to 61.13
margin less the pfd's delay (deg)     55.8 to 56.1    56.4 to 56.6    54.7 to 54.8
lock band and code at 760.04 MHz      10, 7           14, 7           6, 6
section 12                            10, 7           15, 8           7, 7
lock point vctrl (V)                  0.951           0.950           1.042
Icp at the lock code (uA)             52.14           44.43           59.19
jitter_ps (limit 15, stretch 11)      8.57            11.76           8.26
section 12                            8.45            10.71           8.30
jitter_vco_ps                         3.78            4.73            3.19
jitter_dac_residue_ps                 6.15            10.17           4.60
jitter_timing_kick_ps                 4.30            3.09            5.81
dac_residue_static_ps                 1.79            5.53            2.15
dac_residue_code_ps                   4.83            5.26            4.97
spur_dbc (limit -35)                  -34.63          -31.58          -37.78
section 12                            -34.72          -32.39          -37.71
cancellation_db (stretch 16)          22.92           22.35           22.34
lock_us                               12.88           12.93           12.93
CPU time of the bench (s)             531             469             530
residue deck (s)                      300             251             310
====================================  ==============  ==============  ==============

The bands whose code changed and that band search chooses are given in the
next table, with the span of their bandwidth over the frequencies at which
it chooses them. The earlier code's figures come from the budget run again
on the same measured parameters with the earlier table (``python3
model/budget.py DIR --table TABLE``, model). Bands 5 and 6 are never
chosen at tt and do not reach the range at ss, and band 12 does not reach
it at ff.

=======  ===========  ==============  =======================  =======================
corner   band         chosen for      earlier code, MHz        present code, MHz
=======  ===========  ==============  =======================  =======================
tt       12           798 to 800 MHz  6: 1.991 to 1.992        5: 1.866
ss       12           648 to 685 MHz  6: 1.794 to 1.807        5: 1.679 to 1.691
ff       5            646 to 713 MHz  6: 2.210 to 2.219        5: 2.078 to 2.087
ff       6            698 to 767 MHz  7: 2.209 to 2.277        6: 2.084 to 2.148
=======  ===========  ==============  =======================  =======================

These runs show the following.

* The bandwidth row holds at every corner, but its least value is now
  1.5018 MHz, at ss in band 11, 0.1% above the row (1.516 MHz in section
  12). Band 11 kept its code 8. It is chosen for 640 to 685 MHz, and its
  least bandwidth is at 685 MHz, where it locks at 1.073 V near the top of
  the window with a local Kvco of 182 MHz/V.
* At ss band search now keeps band 14 for 760.04 MHz, in place of band 15.
  The model's curves put bands 14 and 15 at 736.5 and 785.3 MHz at vmid,
  23.6 and 25.2 MHz from the target (729.8 and 778.8 MHz in section 12). The
  lock point moved from 0.774 to 0.950 V, where the measured residue's code
  part is larger (dac_residue_code_ps from 4.17 to 5.26 ps), so the jitter
  estimate at ss rose from 10.71 to 11.76 ps. It holds the 15 ps row and
  misses the 11 ps stretch, which it met in section 12. The spur at ss moved
  from -32.39 to -31.58 dBc, and the spur row is still missed at tt and ss.
* At ff band search now keeps band 6 at code 6 for 760.04 MHz, in place of
  band 7 at code 7, as the vco bench also shows. The jitter estimate there
  is 8.26 ps, 8.42 ps with the earlier code on the same parameters.
* With the same lock band and code at tt, the jitter estimate moved from
  8.45 to 8.57 ps, because the lock point moved from 0.976 to 0.951 V.
* The lock time from the real-number loop model is 12.9 us at every corner.
  With the modulator's ratio known from reset (control logic document,
  section 11), the same bench on the same cells (``model --corner
  tt,ss,ff -j 3``, 2026-12-22) gave 13.68, 13.73 and 12.88 us at tt, ss
  and ff, and every other figure of the table as above.

The typical parameter file of the real-number model (model/typical_params.txt)
takes every band's tuning curve from the tt run of this section.
