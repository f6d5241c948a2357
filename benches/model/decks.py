# ------------------------------------------------------------------------------
# decks.py    ngspice decks of the model bench
# ------------------------------------------------------------------------------
"""Decks that measure each block at one corner for the loop model.

Every deck drives its block through kit buffers with real edges and loads it
as coufrac_core does. The ring's decks take the bias cell's still output
currents as sinks, from a bias deck run first. Decks write their waveforms
with wrdata and the model bench measures them, so a deck holds no figure of
its own. The one exception is the pump_dac bench's deck, run as it stands,
whose case lines give the DAC's residue.
"""

import pathlib
import re

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF          = 40e6
N_LOCK         = 19 + 1 / 1024
CURVE_POINTS   = 5
CURVE_MARGIN   = 0.5          # control window inside the rails, V
STEPS_PER_VCO  = 50
RING_ICP_CODE  = 8            # bias code of the ring's decks
ISF_STEPS      = 100          # steps a VCO cycle for the kicks
ISF_KICKS      = 20
ISF_SPACING    = 4            # VCO cycles between kicks
ISF_CHARGE     = 2e-15        # C a kick into rp and out of rn, about 1% of a node's swing charge
ISF_WIDTH      = 20e-12       # triangle base of a kick
ISF_QUIET      = 14           # periods before the first kick; the ring settles in about 8
DAC_UNITS      = 32           # code of the window runs
TRIM_MID       = 32
TRIM_SPAN      = 16           # trim codes of the step runs; one code alone shows only its own bit
PFD_PERIOD     = 15e-9
PFD_SKEWS_PS   = [0, 0, 0, 600, -600, 30, -30, 12, -12, 6, -6, 3, -3, 1, -1, 0]
NOISE_CLAMP    = 1e3          # noiseless pump clamp, Ohm
RING_CLAMP     = 100.0        # noiseless ring clamp, Ohm
RING_NOISE_TOP = 10e9         # above the ninth harmonic, the highest the kicks resolve in full

BUF1 = "sky130_fd_sc_hd__buf_1"
BUF2 = "sky130_fd_sc_hd__buf_2"


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


def curve_points(vdd):
    low, high = CURVE_MARGIN, vdd - CURVE_MARGIN
    return [low + k * (high - low) / (CURVE_POINTS - 1) for k in range(CURVE_POINTS)]


# ------------------------------------------------------------------------------
# Common parts
# ------------------------------------------------------------------------------

def title_and_header(title, header, vdd, klu=False):
    """Title, kit and cells, options and supplies.

    KLU runs the transients of pump_dac decks in 0.87 of the time with the
    same figures; the small decks gain nothing from it, and .noise breaks.
    """
    return [title, *header, ".option method=trap klu" if klu else ".option method=trap", "",
            f"vdd      vdd      0  {vdd:.4f}",
            f"vdd_load vdd_load 0  {vdd:.4f}", ""]


def code_line(name, level, vdd, cell=BUF1):
    """A static code line from the logic, through its kit buffer."""
    return [f"v_{name} {name}_src 0 {vdd if level else 0:.4f}",
            f"x_{name} {name}_src 0 0 vdd_load vdd_load {name} {cell}"]


def code_lines(names_levels, vdd):
    lines = []
    for name, level in names_levels:
        lines += code_line(name, level, vdd)
    return lines


def static_lines(names_levels):
    """Static code lines from two shared kit buffers, one high and one low.

    The lines hold still through the run, so one buffer a level stands for
    the logic's buffers at a fraction of the simulation time.
    """
    lines = []
    for name, level in names_levels:
        lines.append(f"r_{name} {'code_high' if level else 'code_low'} {name} 1")
    return lines


STATIC_DRIVERS = [f"v_code_high code_high_src 0 {{vdd}}", "v_code_low code_low_src 0 0",
                  f"x_code_high code_high_src 0 0 vdd_load vdd_load code_high {BUF2}",
                  f"x_code_low code_low_src 0 0 vdd_load vdd_load code_low {BUF2}"]


def static_drivers(vdd):
    return [line.replace("{vdd}", f"{vdd:.4f}") for line in STATIC_DRIVERS]


def pwl_line(name, points, vdd, cell=BUF2):
    """A timed logic line, a 100 ps PWL edge into a kit buffer."""
    body = " ".join(f"{t * 1e9:.5f}n {v * vdd:.4f}" for t, v in points)
    return [f"v_{name} {name}_src 0 pwl({body})",
            f"x_{name} {name}_src 0 0 vdd_load vdd_load {name} {cell}"]


def edges_pwl(rises, high_time, edge=100e-12, start_high=False):
    """PWL points (time, level 0..1) of pulses rising at each time."""
    points = [(0.0, 1.0 if start_high else 0.0)]
    for rise in rises:
        fall = rise + high_time
        points += [(rise, 0.0), (rise + edge, 1.0), (fall, 1.0), (fall + edge, 0.0)]
    return points


def bias_block(en="en", icp_code=8, vdd=1.8):
    lines = code_lines([(en, 1)] + [(f"icp{i}", b) for i, b in enumerate(bits(icp_code, 4))], vdd)
    lines.append(f"xbias {en} icp0 icp1 icp2 icp3 i_pd i_vco i_buf vmid vdd 0 bias")
    return lines


def bias_currents(header, vdd, icp_code=RING_ICP_CODE):
    """The bias cell's i_vco and i_buf currents into the vco and buffer at an operating point.

    A sweep of an idle source over two points gives the two rows that a
    wrdata table needs. bias.txt holds i_vco and i_buf.
    """
    lines = title_and_header("model bench: bias currents of the ring's decks", header, vdd)
    lines += code_lines([("en", 1)] + [(f"icp{i}", b) for i, b in enumerate(bits(icp_code, 4))], vdd)
    lines += ["xbias en icp0 icp1 icp2 icp3 i_pd i_vco_bias i_buf_bias vmid vdd 0 bias",
              "vm_vco i_vco i_vco_bias 0", "vm_buf i_buf i_buf_bias 0",
              f"vcontrol vctrl 0 {vdd / 2:.4f}", "v_rows rows 0 0", "r_rows rows 0 1k"]
    lines += oscillator(vdd, 8)
    body = ["save i(vm_vco) i(vm_buf)", "dc v_rows 0 1 1", "wrdata bias.txt i(vm_vco) i(vm_buf)"]
    return "\n".join(lines + control(body))


def bias_sinks(vdd, sinks):
    """en from its kit buffer, and the bias cell's two output currents as sinks.

    The ring's decks take the bias cell's currents from bias_currents. Its
    outputs hold still, and as a cell it cost a third of each ring deck's
    time.
    """
    i_vco, i_buf = sinks
    return code_lines([("en", 1)], vdd) + [f"i_vco_sink i_vco 0 dc {i_vco:.6e}",
                                            f"i_buf_sink i_buf 0 dc {i_buf:.6e}"]


SERIALIZER_PIN = 1.33e-15     # dfxtp_1 clock pin, 2.40 fC an edge at tt


def serializer_load(net):
    """Wire and the four serializer clock pins of one output phase.

    The pins are capacitors: four dfxtp_1 flops cost more time than the ring,
    and one flop in place of four moved no band by more than 0.04%.
    """
    return [f"cw_{net}   {net} 0 50f",
            f"cser_{net} {net} 0 {4 * SERIALIZER_PIN * 1e15:.2f}f   $ four dfxtp_1 clock pins"]


def pump_instance(vdd, up="up", upb="upb", dn="dn", dnb="dnb", pre="pre", tap="tap",
                  vctrl="vctrl", static=None, prefix=""):
    """pump_dac with static code lines from kit buffers (names prefixed)."""
    static = static or {}
    names = (["dac_en", "sign"] + [f"th{i}" for i in range(48)] + [f"ts{i}" for i in range(6)]
             + [f"tk{i}" for i in range(6)] + ["hold"])
    lines = static_drivers(vdd)
    lines += static_lines([(prefix + name, static.get(name, 0)) for name in names
                           if not (name in static and static[name] is None)])
    ports = ([up, upb, dn, dnb, pre, tap] + [prefix + n for n in names]
             + ["vmid", "i_pd", vctrl, "vdd", "0"])
    lines.append("xpump " + " ".join(ports) + " pump_dac")
    return lines


def trim_levels(source, sink):
    levels = {f"ts{i}": b for i, b in enumerate(bits(source, 6))}
    levels.update({f"tk{i}": b for i, b in enumerate(bits(sink, 6))})
    return levels


def oscillator(vdd, band, vctrl_node="vctrl", band_lines=True):
    """vco with the loads it has in coufrac_core.

    The divider, pump_dac counter and pfd inputs on tap and fb are their pin
    capacitances: a toggling divider costs more time than the whole ring, and
    the tap buffer isolates the ring from them.
    """
    lines = []
    if band_lines:
        lines += code_lines([(f"b{i}", b) for i, b in enumerate(bits(band, 4))], vdd)
    lines += [
        f"xvco {vctrl_node} b0 b1 b2 b3 en i_vco rp rn tap vdd 0 vco",
        "xbuffer rp rn i_buf clk_p clk_n vdd 0 buffer",
        *serializer_load("clk_p"),
        *serializer_load("clk_n"),
        "cw_tap    tap 0 20f",
        "cw_pins   tap 0 5f      $ divider and pump_dac counter clock inputs, estimate",
    ]
    return lines


def control(body):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            *body, "rusage totcputime", ".endc", ".end", ""]


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

CURVE_SETTLE  = 4.0           # periods after a control step
CURVE_BAND    = 4.0           # more periods after a band change
CURVE_MEASURE = 3.0           # periods measured, two edges at a corner 0.67 times as fast


CURVE_GROUPS  = {"curves": range(16)}   # one transient, one start-up


def curve_period(band):
    """A low estimate of a band's period."""
    return 1 / (330e6 * 1.07 ** band)


def curve_schedule(vdd, bands=range(16)):
    """Band, point, start, stop and period estimate of each slot of the curves deck.

    Each slot lasts a fixed number of periods of a low estimate of the band's
    frequency, so a corner at 0.67 times the estimate still gives two edges.
    Odd bands run their points downwards, so a band change never comes with a
    step of the control voltage. The ring's bias nodes settle by about 0.58 a
    period at tt, so four periods leave 7% of a step, which shifts the points
    of a band alike and moves Kvco by a few per cent at most. The first point
    of a band follows the larger band step and gets four periods more.
    """
    slots = []
    t = 2e-9
    for band in bands:
        period = curve_period(band)
        order = range(CURVE_POINTS) if band % 2 == 0 else reversed(range(CURVE_POINTS))
        for k, point in enumerate(order):
            settle = (CURVE_SETTLE + (CURVE_BAND if k == 0 else 0)) * period
            length = settle + CURVE_MEASURE * period
            slots.append((band, point, t, t + length, period, settle))
            t += length
    return slots


def curves(header, vdd, sinks, name="curves", bands=None):
    """One group of bands at five control points in one transient, bias currents from sinks."""
    bands = CURVE_GROUPS[name] if bands is None else bands
    slots = curve_schedule(vdd, bands)
    controls = curve_points(vdd)
    lines = title_and_header(f"model bench: tuning curves of bands {bands[0]} to {bands[-1]}", header, vdd)
    lines += bias_sinks(vdd, sinks)
    control_points = [(0.0, controls[slots[0][1]])]
    band_points = {i: [(0.0, float(b))] for i, b in enumerate(bits(bands[0], 4))}
    previous = None
    for band, point, start, stop, period, _ in slots:
        control_points += [(start, control_points[-1][1]), (start + 50e-12, controls[point])]
        if band != previous:
            previous = band
            for i, b in enumerate(bits(band, 4)):
                band_points[i] += [(start - 150e-12, band_points[i][-1][1]), (start - 50e-12, float(b))]
    body = " ".join(f"{t * 1e9:.5f}n {v:.4f}" for t, v in control_points)
    lines += [f"vcontrol vc_src 0 pwl({body})", "rcontrol vc_src vctrl 100"]
    for i in range(4):
        lines += pwl_line(f"b{i}", band_points[i], vdd, cell=BUF1)
    lines += oscillator(vdd, 0, band_lines=False)
    lines += [".ic v(xvco.ring_a1)=0"]
    stop = slots[-1][3]
    # One maximum step serves every band, so it is set for band 8.
    step = curve_period(8) / STEPS_PER_VCO
    body = ["save v(tap)",
            f"tran {step * 1e12:.3f}p {stop * 1e9:.3f}n 0 {step * 1e12:.3f}p",
            f"wrdata {name}.txt v(tap)"]
    return "\n".join(lines + control(body))


# ------------------------------------------------------------------------------
# Pump currents
# ------------------------------------------------------------------------------

PUMP_SLOT = 400e-9            # each code: up for half the slot, down for the other
PUMP_START = 100e-9


def pump_slots(codes=range(16)):
    return [(code, PUMP_START + k * PUMP_SLOT) for k, code in enumerate(codes)]


def pump_currents(header, vdd, codes=range(16)):
    """Up then down current at each icp code, vctrl held at vdd/2."""
    slots = pump_slots(codes)
    lines = title_and_header("model bench: pump current at every code", header, vdd, klu=True)
    lines += code_lines([("en", 1)], vdd)
    half = PUMP_SLOT / 2
    for i in range(4):
        rises = [start - 40e-9 for code, start in slots if (code >> i) & 1]
        points = runs_pwl(rises, PUMP_SLOT)
        if (slots[0][0] >> i) & 1:
            # The first code holds from the operating point: after a step from
            # code 0, code 7's up current still read 13% low 200 ns later.
            points[0], points[1] = (0.0, 1.0), (points[1][0], 1.0)
        lines += pwl_line(f"icp{i}", points, vdd, cell=BUF1)
    up_rises = [start for _, start in slots]
    dn_rises = [start + half for _, start in slots]
    lines += pwl_line("up", edges_pwl(up_rises, half - 20e-9), vdd)
    lines += pwl_line("upb", invert(edges_pwl(up_rises, half - 20e-9)), vdd)
    lines += pwl_line("dn", edges_pwl(dn_rises, half - 20e-9), vdd)
    lines += pwl_line("dnb", invert(edges_pwl(dn_rises, half - 20e-9)), vdd)
    lines += ["xbias en icp0 icp1 icp2 icp3 i_pd i_vco i_buf vmid vdd 0 bias",
              "rvco_load i_vco vdd 20k   $ vco diode, estimate",
              "xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 "
              "pd=8.58 ps=8.58 m=5 mult=5   $ buffer's own diode, i_buf as in the core",
              f"vclamp vctrl 0 {vdd / 2:.4f}",
              code_line("pre", 0, vdd)[0], code_line("pre", 0, vdd)[1],
              code_line("tap", 0, vdd)[0], code_line("tap", 0, vdd)[1]]
    lines += pump_instance(vdd, static=trim_levels(TRIM_MID, TRIM_MID))
    stop = PUMP_START + len(slots) * PUMP_SLOT
    body = ["save i(vclamp)", f"tran 1n {stop * 1e9:.1f}n 0 4n", "wrdata pump.txt i(vclamp)"]
    return "\n".join(lines + control(body))


def runs_pwl(rises, length, edge=100e-12):
    """Level 1 from each rise for length; adjacent runs merge."""
    points = [(0.0, 0.0)]
    level_until = -1.0
    for rise in rises:
        if rise <= level_until + 1e-12:
            points[-2] = (rise + length, 1.0)
            points[-1] = (rise + length + edge, 0.0)
        else:
            points += [(rise, 0.0), (rise + edge, 1.0), (rise + length, 1.0), (rise + length + edge, 0.0)]
        level_until = rise + length
    return points


def invert(points):
    return [(t, 1.0 - v) for t, v in points]


# ------------------------------------------------------------------------------
# DAC window and divider delays
# ------------------------------------------------------------------------------

DAC_CASES = [("sink", 1), ("source", 0)]
DAC_TRIMS = {"dac": (TRIM_MID, TRIM_MID), "dac_step": (TRIM_MID + TRIM_SPAN, TRIM_MID + TRIM_SPAN)}
DAC_LEAD = 12.5e-9            # code and trims change on the falling ref edge before a window
PROBE_STOP = 45e-9
PROBE_SKIP = 8e-9             # no fb edge of a start-up state comes before


DAC_RATIO = 14                # lowest ratio of the modulator, the shortest fb period


TAP_FIRST_FALL = 0.2e-9


def tap_and_divider(vdd, stop):
    """tap at the lock frequency from a kit buffer into the divider at DAC_RATIO.

    tap rests high at the operating point and first falls at TAP_FIRST_FALL.
    From a low tap the divider's first period after the start is 24 tap
    cycles at ratio 14, which cost a third of each DAC transient; from a high
    tap its first fb period is already the ratio's.
    """
    t_vco = 1 / (F_REF * N_LOCK)
    edge = 60e-12
    rises = [TAP_FIRST_FALL + t_vco / 2 + k * t_vco for k in range(int(stop / t_vco) + 2)]
    points = [(0.0, 1.0), (TAP_FIRST_FALL, 1.0), (TAP_FIRST_FALL + edge, 0.0)]
    points += edges_pwl(rises, t_vco / 2 - edge, edge=edge)[1:]
    lines = pwl_line("tap", points, vdd)
    lines += code_lines([(f"p{i}", b) for i, b in enumerate(bits(DAC_RATIO, 5))], vdd)
    lines += ["xdivider tap p0 p1 p2 p3 p4 fb pre vdd 0 divider",
              f"xbuf_fb fb 0 0 vdd_load vdd_load fb_out {BUF2}",
              "cw_fbpins fb 0 6f     $ pfd and early_late inputs, estimate",
              "cw_tap tap 0 20f", "cw_fb fb 0 20f", "cw_pre pre 0 20f"]
    return lines


def divider_probe(header, vdd, stop=PROBE_STOP):
    """The divider alone, for the time of its first fb edges."""
    t_vco = 1 / (F_REF * N_LOCK)
    lines = title_and_header("model bench: divider phase probe", header, vdd)
    lines += tap_and_divider(vdd, stop)
    lines += ["cw_pump_tap tap 0 3f     $ pump_dac counter clock input, estimate",
              "cw_pump_pre pre 0 2f     $ pump_dac counter start input, estimate"]
    body = ["save v(tap) v(fb) v(pre)",
            f"tran {t_vco / STEPS_PER_VCO * 1e12:.3f}p {stop * 1e9:.3f}n 0 {t_vco / STEPS_PER_VCO * 1e12:.3f}p",
            "wrdata probe.txt v(tap) v(fb) v(pre)"]
    return "\n".join(lines + control(body))


def dac_window(header, vdd, icp_code, windows, runs=None):
    """One window for each case, at the fb edges listed in windows, at each trim setting.

    The thermometer code holds DAC_UNITS units. The sign rests on the source
    side from the operating point and changes DAC_LEAD before each window, so
    the sink window follows a step of the sign and the source window follows
    the sink's full-scale window. The trims hold from the operating point:
    the trim mirrors take far longer than a reference cycle to settle, and
    the loop moves them only every eight samples or more. Each setting of
    runs (name: source trim, sink trim) is a transient of its own from its
    own operating point, in one ngspice run; the trim bits that differ come
    from one kit buffer whose input is altered between them.
    """
    runs = DAC_TRIMS if runs is None else runs
    names = list(runs)
    if len(names) > 2:
        raise ValueError("dac_window takes one or two trim settings")
    t_vco = 1 / (F_REF * N_LOCK)
    stop = windows[len(DAC_CASES) - 1] + 6 * t_vco
    lines = title_and_header("model bench: DAC window, charge and divider delays", header, vdd, klu=True)
    lines += bias_block(icp_code=icp_code, vdd=vdd)
    lines += ["rvco_load i_vco vdd 20k   $ vco diode, estimate",
              "xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 "
              "pd=8.58 ps=8.58 m=5 mult=5   $ buffer's own diode, i_buf as in the core"]
    lines += tap_and_divider(vdd, stop)
    lines += [f"vclamp vctrl 0 {vdd / 2:.4f}"]
    lines += code_lines([("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)], vdd)
    points = [(0.0, float(1 - DAC_CASES[0][1]))]
    for (case, sign), window in zip(DAC_CASES, windows):
        change = window - DAC_LEAD
        points += [(change, points[-1][1]), (change + 100e-12, float(sign))]
    lines += pwl_line("sign", points, vdd, cell=BUF1)

    # trim lines: constant ones from the shared drivers, the rest from code_step
    levels = {}
    for name in names:
        source, sink = runs[name]
        for i, b in enumerate(bits(source, 6)):
            levels.setdefault(f"ts{i}", []).append(b)
        for i, b in enumerate(bits(sink, 6)):
            levels.setdefault(f"tk{i}", []).append(b)
    static = {"dac_en": 1, "sign": None}
    static.update({f"th{i}": 1 for i in range(DAC_UNITS)})
    stepped = []
    for line, values in levels.items():
        if len(set(values)) == 1:
            static[line] = values[0]
        elif values == [0, 1]:
            static[line] = None
            stepped.append(f"r_{line} code_step {line} 1")
        else:
            raise ValueError(f"trim line {line} falls between the runs; only rising bits are stepped")
    lines += pump_instance(vdd, static=static)
    if stepped:
        lines += ["v_code_step code_step_src 0 0",
                  f"x_code_step code_step_src 0 0 vdd_load vdd_load code_step {BUF2}", *stepped]
    step = t_vco / STEPS_PER_VCO
    body = ["save v(tap) v(fb) v(pre) i(vclamp)"]
    for k, name in enumerate(names):
        if k:
            body.append(f"alter v_code_step dc = {vdd:.4f}")
        body += [f"tran {step * 1e12:.3f}p {stop * 1e9:.3f}n 0 {step * 1e12:.3f}p",
                 f"wrdata {name}.txt v(tap) v(fb) v(pre) i(vclamp)"]
    return "\n".join(lines + control(body))


# ------------------------------------------------------------------------------
# PFD and early/late flop
# ------------------------------------------------------------------------------

def pfd_times():
    start = 5e-9
    ref = [start + k * PFD_PERIOD for k in range(len(PFD_SKEWS_PS))]
    fb = [r + s * 1e-12 for r, s in zip(ref, PFD_SKEWS_PS)]
    return ref, fb


def pfd_early(header, vdd):
    """ref and fb edges with known skews into the pfd and the early/late flop.

    The pump_dac's switch gates load up, upb, dn and dnb as capacitors, so the
    run needs no bias.
    """
    ref, fb = pfd_times()
    lines = title_and_header("model bench: pfd pulses and early/late offset", header, vdd)
    lines += pwl_line("ref", edges_pwl(ref, PFD_PERIOD / 2), vdd)
    lines += pwl_line("fb", edges_pwl(fb, 8e-9), vdd)
    lines += ["xpfd ref fb up upb dn dnb vdd 0 pfd",
              "xearly ref fb early vdd 0 early_late",
              f"xbuf_early early 0 0 vdd_load vdd_load early_out {BUF2}",
              "cw_ref ref 0 20f", "cw_fb fb 0 20f",
              "cw_up up 0 10f", "cw_upb upb 0 10f", "cw_dn dn 0 10f", "cw_dnb dnb 0 10f",
              "cg_up up 0 25f     $ pump_dac steering gates, estimate",
              "cg_upb upb 0 25f", "cg_dn dn 0 15f", "cg_dnb dnb 0 15f"]
    stop = ref[-1] + PFD_PERIOD
    body = ["save v(ref) v(fb) v(up) v(dn) v(early)",
            f"tran 10p {stop * 1e9:.2f}n 0 40p",
            "wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(early)"]
    return "\n".join(lines + control(body))


# ------------------------------------------------------------------------------
# Small-signal decks
# ------------------------------------------------------------------------------

def loop_filter(header, vdd):
    lines = title_and_header("model bench: loop filter admittance", header, vdd)
    lines += ["vac vctrl 0 dc 0 ac 1", "xfilter vctrl 0 loop_filter"]
    body = ["ac dec 10 1k 10g", "let yr = real(-i(vac))", "let yi = imag(-i(vac))",
            "wrdata filter.txt yr yi"]
    return "\n".join(lines + control(body))


def pump_noise(header, vdd, icp_code):
    """Output current noise of the pump with up and down both on, at vdd/2.

    The clamp resistor is noiseless, so v(vctrl) over it is the pump's own
    noise current. .noise runs on the default sparse solver.
    """
    lines = title_and_header("model bench: pump output noise", header, vdd)
    lines += bias_block(icp_code=icp_code, vdd=vdd)
    lines += ["rvco_load i_vco vdd 20k   $ vco diode, estimate",
              "xbuf_load i_buf i_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 "
              "pd=8.58 ps=8.58 m=5 mult=5   $ buffer's own diode, i_buf as in the core",
              f"vclamp clamp 0 dc {vdd / 2:.4f} ac 1",
              f"rclamp clamp vctrl {NOISE_CLAMP:.0f} noisy=0"]
    lines += code_lines([("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0), ("pre", 0), ("tap", 0)], vdd)
    lines += pump_instance(vdd, static=trim_levels(TRIM_MID, TRIM_MID))
    # .noise finds its own operating point, so the deck runs no op before it
    body = ["noise v(vctrl) vclamp dec 10 1k 1g", "setplot noise1",
            "wrdata pump_noise.txt onoise_spectrum"]
    return "\n".join(lines + control(body))


def ring_noise(header, vdd, band, vctrl):
    """Current noise into a ring node while a stage pulls it down and up.

    rp and rn are clamped through noiseless resistors at the two states of a
    transition, so the stage that drives rp carries its starved current and
    the stages before it rest at the rails.
    """
    lines = title_and_header("model bench: ring stage noise", header, vdd)
    lines += bias_block(icp_code=8, vdd=vdd)
    lines += [f"vcontrol vc_src 0 {vctrl:.4f}", "rcontrol vc_src vctrl 100"]
    lines += [f"vclamp_p clamp_p 0 dc {vdd:.4f} ac 1", f"rclamp_p clamp_p rp {RING_CLAMP:.0f} noisy=0",
              "vclamp_n clamp_n 0 dc 0", f"rclamp_n clamp_n rn {RING_CLAMP:.0f} noisy=0"]
    lines += code_lines([(f"b{i}", b) for i, b in enumerate(bits(band, 4))], vdd)
    lines += ["xvco vctrl b0 b1 b2 b3 en i_vco rp rn tap vdd 0 vco",
              "xbuffer rp rn i_buf clk_p clk_n vdd 0 buffer",
              "cw_tap tap 0 20f"]
    body = [f"noise v(rp) vclamp_p dec 20 1k {RING_NOISE_TOP:.4g}", "setplot noise1",
            "wrdata ring_noise_down.txt onoise_spectrum", "destroy all",
            "alter vclamp_p dc = 0", f"alter vclamp_n dc = {vdd:.4f}",
            f"noise v(rp) vclamp_p dec 20 1k {RING_NOISE_TOP:.4g}", "setplot noise1",
            "wrdata ring_noise_up.txt onoise_spectrum"]
    return "\n".join(lines + control(body))


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def isf_kick_times(period):
    start = ISF_QUIET * period
    return [start + k * (ISF_SPACING + 1 / ISF_KICKS) * period for k in range(ISF_KICKS)]


def isf(header, vdd, band, vctrl, period, sinks, probe=False):
    """Small differential charge kicks at phases spread across the cycle.

    Each kick moves the same charge into rp and out of rn, as a device of the
    output stage does, so the ring's common mode is left alone. The probe is
    the same run without kicks, up to the first kick and ten cycles more: it
    gives the ring's own period at vctrl, on which the kicks are then timed.
    """
    lines = title_and_header("model bench: impulse sensitivity of the ring", header, vdd)
    lines += bias_sinks(vdd, sinks)
    lines += [f"vcontrol vc_src 0 {vctrl:.4f}", "rcontrol vc_src vctrl 100"]
    lines += oscillator(vdd, band)
    peak = 2 * ISF_CHARGE / ISF_WIDTH
    points = ["0 0"]
    for t in ([] if probe else isf_kick_times(period)):
        points += [f"{t * 1e9:.5f}n 0", f"{(t + ISF_WIDTH / 2) * 1e9:.5f}n {peak:.6e}",
                   f"{(t + ISF_WIDTH) * 1e9:.5f}n 0"]
    lines += [f"ikick rn rp pwl({' '.join(points)})" if not probe else "ikick rn rp 0",
              ".ic v(xvco.ring_a1)=0"]
    stop = isf_kick_times(period)[0] + 10 * period if probe else isf_kick_times(period)[-1] + (ISF_SPACING - 0.5) * period
    step = period / ISF_STEPS
    output = "isf_period.txt" if probe else "isf.txt"
    body = ["save v(tap)",
            f"tran {step * 1e12:.4f}p {stop * 1e9:.3f}n 0 {step * 1e12:.4f}p",
            f"wrdata {output} v(tap)"]
    return "\n".join(lines + control(body))


# ------------------------------------------------------------------------------
# DAC residue
# ------------------------------------------------------------------------------

PUMP_DAC_DECK = pathlib.Path(__file__).resolve().parent.parent / "pump_dac.sp"

# The pump_dac deck carries numbers between its transients as strings, so it
# runs with the digits that its own bench has.
SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10", "set norefvalue"]


def residue(header, cells=(), deck=None):
    """The pump_dac bench's own deck at this corner, without mismatch.

    It solves each half's trim against the pump's slope and prints one line
    for each case of code and vctrl at that trim. The header and any kit
    cells that the header lacks go after its title line; a deck that loads
    models or cells of its own is refused, since signoff drops those.
    """
    deck = PUMP_DAC_DECK if deck is None else deck
    try:
        lines = deck.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{deck}: cannot read ({error})") from None
    own = [line for line in lines if re.match(r"\s*\.(lib|include|inc)\b", line, re.I)]
    if not lines or own:
        raise ValueError(f"{deck}: empty, or loads its own models or cells ({own[:1]})")
    return "\n".join([lines[0], *header, *cells, *lines[1:]]) + "\n"


def kit_cells(deck, defined, library):
    """Subcircuits of the kit's cells that deck instantiates and defined lacks, from library."""
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck)) - set(defined))
    if not wanted:
        return []
    try:
        text = pathlib.Path(library).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{library}: cannot read ({error})") from None
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if not match:
            raise ValueError(f"{library}: no subcircuit {name}")
        blocks.append(match.group(0))
    return blocks
