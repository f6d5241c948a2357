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
$SIGNOFF_DIR, and exits non-zero when a simulation or a measurement fails. By
hand it loads the kit itself::

    python3 benches/model.py --corner ss --out build/model/bench/ss

Nothing is shared with other benches and nothing is cached. Every run
simulates every block again. The decks (benches/model/decks.py) write
waveforms and noise spectra with wrdata, and the bench measures them in
Python (benches/model/measure.py), so each measurement is tested on signals
with a known answer (tests/test_model_bench.py). Each ngspice run uses one
thread, and at most two run at once.

Block figures come from the schematic with estimated wire loads. Loop
figures come from the model. Jitter and phase noise are estimates from
simulated sensitivities and device noise, because ngspice devices are silent
in a transient.

2 Block measurements
====================

Every input reaches its block through a kit buffer with 100 ps (tap 60 ps)
edges, and every block drives the load it has in coufrac_core. Static code
lines share one high and one low kit buffer, because a buffer a line doubled
the run time. The lock point is the band that reaches 760.04 MHz
(N = 19 + 1/1024) nearest the middle of the control window, and the pump code
of a run is that band's entry in ICP_TABLE (rtl/icp_table.svh). The decks are
listed in the next table.

==========  =======================================================================  ==========================================
deck        stimulus and load                                                        figures
==========  =======================================================================  ==========================================
curves      bias and vco with the output buffer, eight dfxtp_1 clock pins and wire;  vco_mhz_bK_vJ (16 bands, five points)
            two transients (curves_low, bands 0 to 5, and curves_high, 6 to 15)
            step the band lines and vctrl (0.5 V to vdd - 0.5 V) through 100 Ohm;
            four periods settle a point, eight the first point of a band, and
            three are measured
pump        bias into pump_dac, vctrl held at vdd/2; each pump code for 400 ns,      icp_up_ua_cC, icp_dn_ua_cC
            up steered to vctrl for the first half and down for the second; the
            last 35 ns of each half are averaged
probe       tap at 760.04 MHz from a kit buffer into the divider at ratio 14         phase of the first fb edges
dac,        bias, divider and pump_dac, DAC code 32 units; the sign changes 12.5 ns    window_cycles, window_centre_cycles,
dac_step    before each of three windows (a lead window, sink, source), so each        dac_unit_ratio, trim_step_pct,
            measured window follows a step from the opposite full scale; trims         div_fb_delay_ps, div_pre_delay_ps
            held from the operating point at 32 (dac) and 48 (dac_step); DAC
            current into a source at vdd/2
pfd         ref and fb with skews from -600 to +600 ps into pfd and early_late;      pfd_min_pulse_ps, pfd_reset_ps,
            the pump_dac switch gates as 25 and 15 fF                                  early_offset_ps
filter      loop_filter admittance, 1 kHz to 10 GHz                                  r_ohm, c1_f, c2_f
pump_noise  .noise of bias and pump_dac with up and down on, vctrl held at vdd/2     icp_noise_a_rthz and its 1/f corner
            through a noiseless 1 kOhm
ring_noise  .noise of bias and vco with rp and rn clamped through noiseless 100 Ohm  ring node current noise, 1 kHz to 10 GHz
            at the two states of a transition (rp pulled down, rp pulled up)
isf         bias and vco at the lock point, 20 differential kicks (2 fC into rp     impulse sensitivity, its mean and its
            and out of rn) at phases spread over the cycle, 100 steps a cycle         first nine harmonics
==========  =======================================================================  ==========================================

The window width is the time between the half-height crossings of the DAC
current pulse, and its centre is taken against the fb edge that the window
belongs to. dac_unit_ratio is the window's charge over 32 units and over the
window's width, divided by Icp of the same code, averaged over both halves.
trim_step_pct is half the charge change of one trim code (from 16 codes),
averaged over the magnitudes of both halves. The trims hold from the
operating point because their mirrors settle far more slowly than a reference
cycle, and the loop moves them only every eight samples or more. The divider delays run from the last tap edge before each fb or pre
edge. The pfd's minimum pulse is the width of up and down at equal edges, and
its reset delay is the width of the later output when fb or ref lags by
600 ps. The early/late offset is the skew at the pins (fb less ref) midway
between the latest skew read early and the earliest read late.

The curves decks step vctrl in 0.2 V steps (0.1775 V at ss, 0.2225 V at ff).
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
periods before the first kick (14 periods after the start), averaged over the
edges before a kick and over those two periods after it. Each kick moves the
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
N G / (1 + G). The bandwidth and margin rows hold at every band the loop can
use at the corner. A band whose tuning curve reaches no frequency of 640 to
800 MHz inside the control window (0.5 V to vdd - 0.5 V) at that corner is
never chosen by the band search there, so the bench leaves it out and lists
it, with its span, on a '#' line. Every other band is kept, including bands
that the band search would reach only at an end of the range. Each band kept
is taken where it would lock: the frequency within 640 to 800 MHz whose
control voltage lies nearest the middle of the window, which is the band's
frequency at mid-window when that lies inside the range and 640 or 800 MHz
otherwise. N is that frequency over f_ref, Kvco is the local slope of the
tuning curve there (interpolated between the slopes of the segments either
side), and Icp is the mean of the measured up and down currents at the
band's ICP_TABLE code. R, C1 and C2 are the filter deck's. bandwidth_mhz is
printed once for each band kept, as the highest frequency at which
|G / (1 + G)| is still 1/sqrt(2), and phase_margin_deg likewise as
180 + arg G at |G| = 1. A '#' line for each band gives its lock frequency,
N, control voltage, Kvco, code and Icp, and another gives the margin less
the pfd's half-cycle sampling delay (pi fc / f_ref), which the continuous
model leaves out. The noise budget, spur and cancellation use the lock band
at 760.04 MHz with N = 19 + 1/1024.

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
modulator_residue  residue of a DAC gain 1% off (trim within 1%): x = 0.01 c T / 32
timing_kick        pump charge Icp e on C2 until the DAC's, whose centre lies e/2 + w T later
                   (w the window centre): step Kvco Icp e (e/2 + w T) / (C2 f0) at the oscillator
requantization     x = e - c T / 32
pump_dac_noise     pump density with both on, white part times the duty (t_min f_ref +
                   mean |e| f_ref / 2 for the pump, and dac_unit_ratio mean|c| 4 T f_ref / 2 for
                   the DAC), flicker part times the duty squared; times (2 pi N / Icp)^2 |G/(1+G)|^2
mismatch           DAC halves after trim: the trim that best matches each half to the pump
                   current it opposes (sink to up, source to down) from the measured unit
                   currents and trim steps; x = (eps_sink - eps_source) / 2 |c| T / 32
filter_resistor    4 k T R through the filter's divider (1 / s C2) / (R + 1 / s C1 + 1 / s C2),
                   times (Kvco / f)^2 |1 / (1 + G)|^2, at the corner's temperature
reference          an assumed crystal floor of -150 dBc/Hz, times N^2 |G / (1 + G)|^2
=================  ===========================================================================

spur_dbc is the line at f_ref / 1024 (39.06 kHz) of the residue after trim
(requantization plus each half's measured error after trim, by the sign of
c) through G / (1 + G), added as a phasor to the timing kick's line through
1 / (1 + G), as 20 log10 of half the phase amplitude. cancellation_db compares
the output density from 8 to 12 MHz of fractional mode without the DAC
(x = D_mash T, no dither) with the sum of the modulator-driven sources of
cancelled mode (modulator_residue, timing_kick, requantization and mismatch).

lock_us comes from the real-number loop model (build/model/loop_model, see
the model datasheet) run with the corner's params.txt from power-up at
N = 19 + 1/1024 in cancelled mode, when that harness is built. Without it the
bench prints no lock_us and says so on a '#' line.

5 Results
=========

The figures below come from one run by hand on the schematic at each
corner, with the bench of this commit::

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
* The bench takes about 25 CPU minutes a corner on the shared machine
  (1557, 1511 and 1875 CPU s at tt, ss and ff, of which the curves took
  610, 554 and 914), against the 12 that were planned. The tuning curves need
  four settling periods a point for Kvco within a few per cent, which alone
  costs 9 to 15 CPU minutes. Fewer points in the bands a corner does not use
  were not taken up, because which bands those are is known only after the
  curves are measured, and the loop model's band search needs every band's
  curve. The pfd deck's maximum step went from 5 to 20 ps (94 to 40 CPU s;
  pulse widths moved by under 1 ps and the early/late offset by 0.04 ps at
  tt) and the ISF deck starts its kicks after 14 periods instead of 20.
