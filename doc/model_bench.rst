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
            one transient steps the band lines and vctrl (0.5 V to vdd - 0.5 V)
            through 100 Ohm; two periods settle and 2.5 are measured a point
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
ring_noise  .noise of bias and vco with rp and rn clamped through noiseless 100 Ohm  ring node current noise and corner
            at the two states of a transition (rp pulled down, rp pulled up)
isf         bias and vco at the lock point, 20 charge kicks of 2 fC into rp at      impulse sensitivity, mean and rms
            phases spread over the cycle, 100 steps a cycle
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

The ring's impulse sensitivity h is the edge shift per coulomb of a kick
(s/C): the lag of the tap edges behind a clock of the period of the last six
periods before the first kick (20 periods after the start),
averaged over the edges before a kick and over those two periods after it.
Its rms and mean come from a trapezoid over the kick phases. With the node
current noise S_i = S_w (1 + f_c / f) from the ring_noise deck, six ring
nodes give

    L(f) = 6 f0^2 (h_rms^2 S_w + h_mean^2 S_w f_c / f) / (2 f^2)

so vco_noise_dbc_1mhz is L(1 MHz) and vco_flicker_corner_hz is
f_c (h_mean / h_rms)^2. The pump and DAC noise is the density of the noise
current into the noiseless clamp, whose mean from 30 to 300 MHz is
icp_noise_a_rthz. The ring's white level S_w is its mean from 200 MHz to
1 GHz, because its spectrum is still falling at 50 MHz, and f_c is where the
spectrum reaches twice S_w.

3 Linear loop
=============

The loop is a type-II third-order charge-pump loop. With Kvco in Hz/V, the
filter impedance and open-loop gain are

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

    G(s) = Icp Kvco Z(s) / (N s)

and the closed-loop response from reference phase to output phase is
N G / (1 + G). N is 19 + 1/1024. Each band is taken at the frequency where
it serves 640 to 800 MHz (the middle of its overlap with that range, or its
own middle when it has none), with Kvco the slope of its tuning curve there
(interpolated between the slopes of the segments either side). Icp is the
mean of the measured up and down currents at the band's ICP_TABLE code, and
R, C1 and C2 are the filter deck's. bandwidth_mhz is the highest frequency
at which |G / (1 + G)| is still 1/sqrt(2), and phase_margin_deg is
180 + arg G at |G| = 1. A '#' line also gives the margin less the pfd's
half-cycle sampling delay (pi fc / f_ref), which the continuous model leaves
out.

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
vco                2 L(f) of section 2, times |1 / (1 + G)|^2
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

The figures below come from three runs by hand on the schematic, one for each
corner::

    python3 benches/model.py --corner tt --out build/model/bench/tt
    python3 benches/model.py --corner ss --out build/model/bench/ss
    python3 benches/model.py --corner ff --out build/model/bench/ff

The two DAC decks of each run were then run again with the deck of this
commit, which holds the trims from the operating point (the first deck
stepped them 12.5 ns before a window, before their mirrors had settled, and
read steps of a tenth of the design's), and each corner was measured again
with ``--measure-only`` and the measurement and model code of this commit.
By hand the bench loads the kit's corner sections, so ss and ff ran with the
typical resistor and capacitor sections at their temperatures (125 C and
-40 C), not with signoff's high and low ones. signoff has not run the bench
yet. ICP_TABLE was that of commit 3e89bb8. The tt and ff runs took 1178 and
1207 CPU s (841 and 873 s wall, two ngspice runs at a time), and each pair of
DAC decks about 420 CPU s more. The ss run kept no record of its CPU time
(532 s wall). A fresh run of the bench as committed here, at tt after a
later pump_dac commit (2513689), took 1214 CPU s in 689 s wall (curves 317,
dac and dac_step 448, isf 148, pump 112, pfd 94, the rest 94) and gave
bandwidths of 1.18 to 2.56 MHz, margins of 58.7 to 61.6 degrees, 26.0 ps of
jitter, -61.3 dBc and 14.95 us, within 1% of the tt column below, which
comes from the first run.

The block figures at each corner are given in the next table (schematic).

=================================  ===========  ===========  ===========
figure                             tt           ss           ff
=================================  ===========  ===========  ===========
lowest band at 0.5 V (MHz)         361.5        340.1        378.0
highest band at vdd - 0.5 V (MHz)  1095.3       887.7        1323.8
lock band, vctrl (V)               10, 0.968    13, 0.889    9, 0.875
pump code of the lock band         7            6            6
up, down at that code (uA)         51.96/53.16  47.67/47.81  51.94/50.45
R (kOhm)                           11.00        11.47        10.87
C1, C2 (pF)                        44.0, 3.00   44.0, 3.00   44.0, 3.00
pfd minimum pulse (ps)             210          274          160
pfd reset delay (ps)               195          251          148
tap to fb, to pre (ps)             542, 553     708, 720     430, 444
DAC window (tap cycles)            3.989        3.994        3.990
window centre after fb             +0.014       +0.017       +0.009
unit x 128 / Icp, sink             1.081        1.063        1.083
unit x 128 / Icp, source           0.970        0.954        0.969
trim a code, sink (%)              +0.933       +0.876       +1.004
trim a code, source (%)            +0.491       +0.494       +0.485
early/late offset (ps)             -0.33        -0.42        -0.17
pump noise, white (pA/rtHz)        6.61         6.37         6.13
ring L(1 MHz) (dBc/Hz)             -83.3        -89.4        -76.3
ring 1/f^3 corner (MHz)            25.5         55.6         59.4
=================================  ===========  ===========  ===========

The loop and budget figures are given in the next table (model; jitter and
phase noise are estimates).

===================================  ============  ============  ============
figure                               tt            ss            ff
===================================  ============  ============  ============
bandwidth, 16 bands (MHz)            1.19 to 2.57  0.94 to 1.60  0.70 to 3.32
phase margin, 16 bands (deg)         58.7 to 61.6  56.1 to 61.3  49.1 to 61.6
margin less the pfd delay (deg)      53.7 to 56.4  53.3 to 56.6  47.1 to 56.3
jitter, total (ps, estimate)         25.94         15.88         54.44
vco                                  25.41         15.26         54.14
modulator residue, trim 1%           2.41          2.19          2.48
timing kick                          4.32          3.43          4.81
requantization                       1.00          0.80          1.07
pump and DAC noise                   1.07          1.07          1.02
mismatch after trim                  0.08          0.01          0.08
filter resistor                      0.86          0.90          0.86
reference (assumed floor)            0.29          0.26          0.29
halves after trim, sink, source (%)  -0.07, -0.17  -0.17, -0.19  +0.11, +0.02
spur at 39.06 kHz (dBc)              -61.4         -61.7         -61.2
cancellation near 10 MHz (dB)        22.7          23.1          22.3
lock time, loop model (us)           14.95         14.93         14.93
===================================  ============  ============  ============

The plots are doc/plots/tuning_curves.png (tt) and
doc/plots/phase_noise_by_source.png (ss, with the timing kick drawn heavy),
drawn by ``python3 benches/model/plots.py --curves build/model/bench/tt
--noise build/model/bench/ss``.

Against the specification's rows these runs show the following.

* Phase margin is met at tt and ss (56.1 degrees least) and missed at ff by
  band 12 (49.1 degrees), whose first tuning point reads high (below).
* Bandwidth misses its 1.5 to 2.5 MHz row at every corner. At tt bands
  0 to 5 and 13 fall under 1.5 MHz and band 15 lies above 2.5 MHz; at ss
  every band but 12 to 14 falls under 1.5 MHz; at ff bands 11 and 13 to 15
  lie above 2.5 MHz and bands 0, 1 and 12 under. ICP_TABLE
  was set from typical gains, and the table cannot follow the corners.
* The jitter estimate at ss is 15.9 ps against the 15 ps limit, and the ring
  alone gives 15.3 ps of it (section 6 on how far that estimate can be
  trusted). Of the lines of the plan's budget, the timing kick (3.4 ps at
  ss), modulator residue (2.2 ps), requantization (0.8 ps), pump and DAC
  noise (1.1 ps), mismatch after trim (0.01 ps), filter resistor (0.9 ps)
  and the assumed reference (0.3 ps) are within their allocations.
* The spur at 39.06 kHz (-61.2 dBc least), the cancellation stretch (22.3 dB
  least against 16) and the lock time from the loop model (14.95 us most)
  meet their rows.

The first point of band 12 reads 1% to 7% high at every corner, because the
band change from 11 to 12 switches the coarse bank and two periods do not
settle it. Kvco is taken from the rising segments, but the bench needs a
longer settle after that change.

6 Limits of the bench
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
  steering after each code change, not over a loop's nanosecond pulses.
* The ring's noise is taken at two clamped states of a transition and
  applied at every phase of the cycle, with six independent nodes. Noise
  common to the stages (the shared bias) adds coherently in the ring, so
  this may read low for it, and applying transition noise at every phase may
  read high. The reference line is an assumed crystal floor, not simulated,
  and the reference buffer's own noise is not in the budget.
* The loop model is continuous-time. The pfd's sampling delay is given on a
  '#' line only.
* The model bench takes about 20 CPU minutes a corner (1214 CPU s at tt),
  more than the 12 that were planned. The tuning curves alone take about 5.
* The ring's current noise is still falling at 1 GHz, so its white level and
  1/f corner depend on where the white level is read (200 MHz to 1 GHz), and
  the ISF comes from single-ended kicks into rp, which also move the ring's
  common mode. A rough calculation outside the bench, from the starving
  current's flicker and the ring's sensitivity to that current, gave about
  9 dB less at 1 MHz at tt.
  The ring line is the least certain of the budget.
