#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed-loop bench with the co-simulated modulator
# ------------------------------------------------------------------------------
"""Closed-loop bench of coufrac.

Four forms of the run, all in cancelled mode at N = 19 + 1/1024:

  full      every block as transistors, 4 us from the host's writes and a
            manual start, with a phase step
  settle    the preset start, without the phase step, with the oscillator
            and divider as stand-ins fitted to their benches at the corner
  step      the same stand-ins, started in lock, with the reference phase
            step of 100 ps; its residual less that of its twin, the same
            deck without the step, is compared with the model's
  lock      every block as transistors, ten reference cycles from the lock
            control voltage, judged for the fb count and the sign of each
            correction

The full run co-simulates the control logic, coufrac_ctrl, which the host
presets through its registers (band override, the band's pump code, both
trims, the word) before a manual start in cancelled mode. Its sequencer then
spends 40 reference cycles in BIAS, and the loop runs there in integer mode
from whatever phase the oscillator has reached, so that run cannot start
from a preset phase error. The settling, step and lock runs start from the
preset start instead: the band, pump code and trims on kit tie cells, the
bias running from the operating point, and the parts of the logic that act
in a running cancelled loop co-simulated, the modulator and the DAC code.
The settling run starts 50 mV above the lock control voltage with the
reference 0.5 ns early; the step and lock runs start at the lock control
voltage.

The full run takes longer than 30 minutes a corner, so signoff runs
`--form two-run` (the settling and step run, here as two runs, and the lock
run, all three side by side), as `make loop` does, and the full run is
`make loop-full`. --smoke runs each deck of the form for a few
nanoseconds and measures nothing, to show that the decks start.
Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER; by hand it loads the kit itself:

    python3 benches/loop.py --corner tt --out build/loop/tt --form full
    python3 benches/loop.py --corner tt --out build/dev --behavioural all
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches/model"))

import lock_checks  # noqa: E402
import residual  # noqa: E402
import step as step_model  # noqa: E402
from decks import serializer_load  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

F_REF            = 40e6
N_INT            = 19
FRAC             = 16384                   # 1/1024 in units of 2^-24
N_TOTAL          = N_INT + FRAC / 2**24
RUN_NS           = 4000.0
STEP_NS          = 2800.0                  # reference phase step
SETTLE_RUN_NS    = 1900.0                  # unsettled ends report above the limit
STEP_RUN_NS      = 750.0                   # step run and its twin
STEP_AT_NS       = 200.0                   # step run: reference phase step
STEP_SPAN_NS     = 500.0                   # step run: compared with the model
STEP_PS          = 100.0
FIRST_REF_NS     = 24.5                    # 0.5 ns ahead of the first nominal fb edge
REF_EARLY_NS     = 0.5                     # preset start: reference ahead of lock
RESET_NS         = 60.0                    # mash2 resets on fb, so this spans two fb edges
LOCK_RUN_NS      = 360.0                   # ten reference cycles after the reset
LOCK_PROBE_NS    = 8.0                     # lock run: the divider's start-up fb edges
SMOKE_RUN_NS     = 5.0
SETTLE_TMAX_PS   = 100.0                   # stand-in oscillator: edges are breakpoints
SETTLING_TMAX_PS = 250.0                   # settling run alone, with SETTLING_OPTIONS
# Settling run: looser absolute tolerances, and trtol 2 where ngspice sets 1
# for a deck with XSPICE parts (doc/loop.rst, section 3).
SETTLING_OPTIONS = "vntol=1e-5 abstol=1e-10 xtrtol=2"
BRIDGE_EDGE_PS   = 50.0                    # dac_bridge edges, 0 to 100%
VCTRL_OFFSET     = 0.050                   # start 50 mV from the lock value
STEPS_PER_VCO    = 50
KIT              = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STD_CELLS        = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS           = KIT / "libs.tech/combined/sky130.lib.spice"
CORNERS          = {"tt": (1.80, 27.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0)}

BLOCKS = ["bias", "pfd", "early_late", "pump_dac", "loop_filter", "vco", "divider", "buffer"]

# Development variants: blocks that may run behavioural, in swap order.
SWAPPABLE = ["loop_filter", "vco", "divider", "pfd"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner and presets
# ------------------------------------------------------------------------------

def presets(corner):
    table = tomllib.loads((ROOT / "benches/loop_presets.toml").read_text())
    if corner not in table:
        raise BenchError(f"benches/loop_presets.toml has no corner {corner}")
    entry = table[corner]
    for key in ("band", "vctrl_lock", "icp_code", "trim_src", "trim_snk",
                "vco_vctrl", "vco_mhz", "fb_delay_ps", "pre_delay_ps", "tap_rise_ps", "tap_fall_ps"):
        if key not in entry:
            raise BenchError(f"benches/loop_presets.toml [{corner}] has no {key}")
    for key, top in (("band", 15), ("icp_code", 15), ("trim_src", 63), ("trim_snk", 63)):
        if not 0 <= int(entry[key]) <= top:
            raise BenchError(f"preset {key} = {entry[key]} at {corner} is outside 0 to {top}")
    curve_v, curve_f = entry["vco_vctrl"], entry["vco_mhz"]
    if len(curve_v) != len(curve_f) or len(curve_v) < 2 or sorted(curve_v) != list(curve_v):
        raise BenchError(f"preset vco curve at {corner} must be two equal, rising lists")
    return entry


def bits(value, width):
    return [(int(value) >> i) & 1 for i in range(width)]


# ------------------------------------------------------------------------------
# Forms of the run
# ------------------------------------------------------------------------------

class Form:
    smoke = False

    def __init__(self, name, behavioural, run_ns, step_ns, vctrl_offset, tmax_ps, options=""):
        self.name = name
        self.controller = name == "full"
        self.behavioural = set(behavioural)
        self.run_ns = run_ns
        self.step_ns = step_ns
        self.vctrl_offset = vctrl_offset
        self.tmax_ps = tmax_ps
        self.options = options
        self.first_ref_ns = None             # lock run: placed on its divider's fb

    @property
    def development(self):
        return bool(self.behavioural)


def form(name, behavioural=()):
    t_vco_ps = 1e12 / (F_REF * N_TOTAL)
    if name == "full":
        tmax = t_vco_ps / STEPS_PER_VCO
        if set(behavioural) & {"vco", "divider"} == {"vco", "divider"}:
            tmax = SETTLE_TMAX_PS
        return Form("full", behavioural, RUN_NS, STEP_NS, VCTRL_OFFSET, tmax)
    if name == "settle":
        return Form("settle", {"vco", "divider"}, SETTLE_RUN_NS, None, VCTRL_OFFSET, SETTLING_TMAX_PS,
                    SETTLING_OPTIONS)
    if name in ("step", "twin"):
        # The twin is the step run's deck without the step. Both keep trtol
        # 1 and the 100 ps limit: the settling run's numerics moved
        # step_error_pct by 3 points at tt (doc/loop.rst, section 3).
        return Form(name, {"vco", "divider"} | set(behavioural), STEP_RUN_NS, STEP_AT_NS, 0.0, SETTLE_TMAX_PS)
    if name == "lock":
        # Keeps trtol 1: the settling run's options left 7 corrections
        # judged at ff, not 8 (doc/loop.rst, section 3).
        return Form("lock", (), LOCK_RUN_NS, None, 0.0, t_vco_ps / STEPS_PER_VCO)
    raise BenchError(f"unknown form {name}")


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def reference_pwl(vdd, run_ns, step_ns, step_ps, first_ns=FIRST_REF_NS, edge_ps=100.0, early_until_ns=None):
    """40 MHz reference with 100 ps edges from first_ns and a phase step at step_ns.

    Edges before early_until_ns come half a VCO cycle early, on fb, because
    the DAC does not carry its constant half cycle for them yet.
    """
    period = 1e9 / F_REF
    half_vco = 0.5e9 / (F_REF * N_TOTAL)
    points = [(0.0, 0.0)]
    t = first_ns
    while t < run_ns:
        shift = step_ps * 1e-3 if step_ns is not None and t >= step_ns else 0.0
        if early_until_ns is not None and t < early_until_ns:
            shift -= half_vco
        rise = t + shift
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge_ps * 1e-3, vdd),
                   (fall, vdd), (fall + edge_ps * 1e-3, 0.0)]
        t += period
    body = " ".join(f"{tp:.4f}n {v:.4f}" for tp, v in points)
    return f"pwl({body})"


def dac_start_ns(run):
    """Reference edges before this time meet fb edges that the DAC does not serve.

    The step run's logic holds the DAC code at zero in reset, and dac_code
    latches its first code on the first falling reference edge after it, for
    the fb edge of the next cycle. A reference edge half a VCO cycle after fb
    would give each earlier edge a down pulse of that width with nothing to
    cancel it, about 40 fC, which moved vctrl by 14 mV and the loop's phase
    by 250 ps at tt before the DAC acted.
    """
    if run.name not in ("step", "twin", "lock"):
        return None
    return RESET_NS + 0.1 + 0.5e9 / F_REF


def first_ref_ns(run, preset):
    """First reference edge: where lock holds it, and 0.5 ns earlier for the settling run.

    Lock holds the reference half a VCO cycle after the stand-in divider's
    first fb edge, because the DAC's code carries a constant half cycle.
    That edge comes 12.5 VCO cycles and the fitted fb delay after the start
    (the stand-in oscillator's first rising edge comes half a cycle in). The
    full run's transistor divider has no such fitted edge, so its reference
    starts 0.5 ns ahead of the first nominal fb edge. The lock run's is
    placed on its own divider's fb edges (lock_start).
    """
    if run.first_ref_ns is not None:
        return run.first_ref_ns
    if run.name not in ("step", "twin", "settle"):
        return FIRST_REF_NS
    t_vco_ns = 1e9 / (F_REF * N_TOTAL)
    lock_ns = 13.0 * t_vco_ns + (preset["fb_delay_ps"] + tap_lag_ps(run, preset)) * 1e-3
    return lock_ns - REF_EARLY_NS if run.name == "settle" else lock_ns


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

CTRL_RTL = ["coufrac_ctrl", "regs", "sequencer", "band_search", "lock_detect", "lms_trim", "mash2", "dac_code"]


def compile_logic(run_dir, run, preset):
    """Icarus image of the run's logic: coufrac_ctrl, or the modulator alone."""
    controller = [ROOT / "benches/loop_logic.sv"] + [ROOT / "rtl" / f"{name}.sv" for name in CTRL_RTL]
    if run.development:
        # dev_logic names both logics, so Icarus reads both.
        sources, top = [ROOT / "benches/dev/dev_logic.sv", ROOT / "benches/lock_logic.sv"] + controller, "dev_logic"
    elif run.controller:
        sources, top = controller, "loop_logic"
    else:
        sources, top = [ROOT / "benches/lock_logic.sv", ROOT / "rtl/mash2.sv", ROOT / "rtl/dac_code.sv"], "lock_logic"
    values = {}
    includes = []
    if top != "lock_logic":
        # Icarus takes no array parameter, so it reads a flat copy of the
        # pump code table (benches/reset/icp_table_flat.py).
        flat = subprocess.run([sys.executable, str(ROOT / "benches/reset/icp_table_flat.py"),
                               str(ROOT / "rtl/icp_table.svh"), str(run_dir / "icp_table_flat.svh")],
                              capture_output=True, text=True)
        if flat.returncode != 0:
            raise BenchError("icp_table_flat.py failed:\n" + flat.stdout + flat.stderr)
        includes = ["-I", str(run_dir)]
        values = {"N_INT": N_INT, "FRAC": FRAC, "MODE": 2, "BAND": preset["band"],
                  "ICP_CODE": preset["icp_code"], "TRIM_SRC": preset["trim_src"],
                  "TRIM_SNK": preset["trim_snk"]}
    if run.development:
        values |= {"CONTROLLER": int(run.controller),
                   "BEH_DIVIDER": int("divider" in run.behavioural),
                   "BEH_PFD": int("pfd" in run.behavioural),
                   "FB_DELAY_PS": logic_delays_ps(run, preset)[0],
                   "PRE_DELAY_PS": logic_delays_ps(run, preset)[1]}
    params = [f"-P{top}.{name}={int(value)}" for name, value in values.items()]
    output = run_dir / f"{top}.vvp"
    command = ["iverilog", "-g2012", *includes, "-s", top, *params, "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return output


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def tap_ramps_ps(preset):
    """0 to 100% rise and fall of the stand-in's tap: the core's 10 to 90% edges over 0.8."""
    return preset["tap_rise_ps"] / 0.8, preset["tap_fall_ps"] / 0.8


def tap_lag_ps(run, preset):
    """How much later the stand-in's tap crosses mid-rail than a logic bridge's edge.

    The stand-in oscillator's tap has the core's slower edges, so the logic
    fires fb and pre that much later after its tap event, and the reference
    moves with them: every analog edge then keeps its fitted place.
    """
    if "vco" not in run.behavioural:
        return 0.0
    return (tap_ramps_ps(preset)[0] - BRIDGE_EDGE_PS) / 2


def logic_delays_ps(run, preset):
    """Delays from the tap event to fb and pre in the stand-in divider, whole ps."""
    lag = tap_lag_ps(run, preset)
    return round(preset["fb_delay_ps"] + lag), round(preset["pre_delay_ps"] + lag)


def bridge_models(vdd):
    # An unknown logic output drives 0 V, not mid-rail, before the first reset.
    return [
        f".model to_logic   adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 "
        f"t_rise={BRIDGE_EDGE_PS:g}p t_fall={BRIDGE_EDGE_PS:g}p",
    ]


def preset_nets(preset):
    """Net of each preset code line of the lock run: a kit tie cell's high or low output."""
    values = ([("en", 1), ("hold", 0)]
              + [(f"icp{i}", b) for i, b in enumerate(bits(preset["icp_code"], 4))]
              + [(f"b{i}", b) for i, b in enumerate(bits(preset["band"], 4))]
              + [(f"ts{i}", b) for i, b in enumerate(bits(preset["trim_src"], 6))]
              + [(f"tk{i}", b) for i, b in enumerate(bits(preset["trim_snk"], 6))])
    return {name: ("tie_hi" if value else "tie_lo") for name, value in values}


WAVES = ["ref", "fb", "vctrl", "tap", "c1"]
C1_NOMINAL = 44e-12
C2_NOMINAL = 3e-12
TIE_CELL = "xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1"
MODULATOR_OUTPUTS = [f"p{i}" for i in range(5)] + ["sign", "dac_en"] + [f"th{i}" for i in range(48)]
# coufrac_ctrl's out_vec up to hold, LSB first
LOGIC_OUTPUTS = (MODULATOR_OUTPUTS + [f"ts{i}" for i in range(6)] + [f"tk{i}" for i in range(6)]
                 + [f"b{i}" for i in range(4)] + [f"icp{i}" for i in range(4)] + ["en", "hold"])


def core_ports(nets=None):
    nets = nets or {}
    names = ("ref_in en icp0 icp1 icp2 icp3 b0 b1 b2 b3 hold dac_en sign "
             + " ".join(f"th{i}" for i in range(48)) + " "
             + " ".join(f"ts{i}" for i in range(6)) + " "
             + " ".join(f"tk{i}" for i in range(6)) + " "
             + " ".join(f"p{i}" for i in range(5))
             + " ref_out fb_out early_out clk_p clk_n vctrl vdd vss").split()
    return " ".join(nets.get(name, name) for name in names)


def transistor_body(preset, controller):
    """The whole transistor loop: coufrac_core, its logic and its loads."""
    if controller:
        ports, outputs = core_ports(), LOGIC_OUTPUTS
        logic_lines = ["aearly_in [early_out] [early_d] to_logic",
                       "alogic [early_d reset_d fb_d ref_d] ["
                       + " ".join(f"{n}_d" for n in reversed(outputs)) + "] logic"]
    else:
        ports, outputs = core_ports(preset_nets(preset)), MODULATOR_OUTPUTS
        logic_lines = [TIE_CELL,
                       "alogic [reset_d fb_d ref_d] ["
                       + " ".join(f"{n}_d" for n in reversed(outputs)) + "] logic"]
    lines = [
        "* ------------------------------------------------------------------------------",
        "* Loop",
        "* ------------------------------------------------------------------------------",
        f".include {ROOT / 'cells/coufrac_core.spice'}",
        "xcore " + ports,
        "+ coufrac_core",
        "",
        "* logic, co-simulated",
        "areset_in [reset_src] [reset_d] to_logic",
        "aref_in   [ref_out]   [ref_d]   to_logic",
        "afb_in    [fb_out]    [fb_d]    to_logic",
        *logic_lines,
        "aout [" + " ".join(f"{n}_d" for n in outputs) + "] [" + " ".join(outputs) + "] from_logic",
        "",
        "* serializer",
        *serializer_load("clk_p"),
        *serializer_load("clk_n"),
    ]
    probes = {"ref": "xcore.ref", "fb": "xcore.fb", "vctrl": "vctrl", "tap": "xcore.tap",
              "c1": "xcore.xfilter.zero", "ring": "xcore.xvco.ring_a1", "pfd": "xcore.xpfd"}
    return lines, probes


def development_body(vdd, preset, behavioural, controller=True):
    """Loop with the blocks in `behavioural` as stand-ins.

    Mirrors coufrac_core's topology block by block, so that blocks can be
    swapped for transistors one at a time. Without the controller the preset
    lines come from a kit tie cell, as in the lock run.
    """
    icp = 12.5e-6 * preset["icp_code"]
    lines = [
        "* ------------------------------------------------------------------------------",
        "* Loop with stand-ins",
        "* ------------------------------------------------------------------------------",
        "xbuf_ref    ref_in vss vss vdd vdd ref     sky130_fd_sc_hd__buf_2",
        "xbuf_refout ref    vss vss vdd vdd ref_out sky130_fd_sc_hd__buf_2",
        "areset_in [reset_src] [reset_d] to_logic",
        "aref_in   [ref_out]   [ref_d]   to_logic",
    ]
    model_outputs = ["fb_model", "pre_model", "up_model", "dn_model", "source_on", "sink_on"] + [f"m{i}" for i in range(6)]
    need_bias = False
    probes = {"ref": "ref", "fb": "fb", "vctrl": "vctrl", "tap": "tap"}

    # oscillator, fitted to the vco bench at the corner
    if "vco" in behavioural:
        control = " ".join(f"{v:.4f}" for v in preset["vco_vctrl"])
        frequency = " ".join(f"{f * 1e6:.6e}" for f in preset["vco_mhz"])
        lines += [
            "avco vctrl tap_d vco_model",
            f".model vco_model d_osc cntl_array=[{control}] freq_array=[{frequency}] "
            "duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p",
            # tap with the core's edges: the pump's clock gate sees them
            "atap_out [tap_d] [tap] from_tap",
            f".model from_tap dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 "
            f"t_rise={tap_ramps_ps(preset)[0]:.0f}p t_fall={tap_ramps_ps(preset)[1]:.0f}p",
        ]
    else:
        need_bias = True
        probes["ring"] = "xvco.ring_a1"
        lines += [
            "xvco vctrl b0_b b1_b b2_b b3_b en_b i_vco rp rn tap vdd vss vco",
            "xbuffer rp rn i_buf clk_p clk_n vdd vss buffer",
            "atap_in [tap] [tap_d] to_logic",
            *serializer_load("clk_p"),
            *serializer_load("clk_n"),
        ]

    # divider, fitted to the divider bench at the corner
    if "divider" in behavioural:
        lines += ["afb_out [fb_model_d pre_model_d] [fb pre] from_logic",
                  "afb_in [fb] [fb_d] to_logic",
                  "apre_in [pre] [pre_d] to_logic"]
    else:
        lines += ["xdivider tap p0_b p1_b p2_b p3_b p4_b fb pre vdd vss divider",
                  "xbuf_fb fb vss vss vdd vdd fb_out sky130_fd_sc_hd__buf_2",
                  "afb_in [fb_out] [fb_d] to_logic",
                  "apre_in [pre] [pre_d] to_logic"]

    # phase detector, pump and DAC
    if "pfd" in behavioural:
        lines += [
            "apump_bits [up_model_d dn_model_d source_on_d sink_on_d "
            + " ".join(f"m{i}_d" for i in range(6)) + "] [up dn source_on sink_on "
            + " ".join(f"m{i}" for i in range(6)) + "] from_logic",
            f"bpump 0 vctrl i = {icp:.6e} * (v(up) - v(dn)) / {vdd:.4f}"
            f" + {icp / 128:.6e} * ({' + '.join(f'{2 ** i} * v(m{i})' for i in range(6))}) / {vdd:.4f}"
            f" * (v(source_on) - v(sink_on)) / {vdd:.4f}",
        ]
    else:
        need_bias = True
        probes["pfd"] = "xpfd"
        lines += [
            "xpfd ref fb up upb dn dnb vdd vss pfd",
            "xearly ref fb early vdd vss early_late",
            "xpump up upb dn dnb pre tap dac_en_b sign_b "
            + " ".join(f"th{i}_b" for i in range(48)) + " "
            + " ".join(f"ts{i}_b" for i in range(6)) + " "
            + " ".join(f"tk{i}_b" for i in range(6)) + " hold_b vmid i_pd vctrl vdd vss pump_dac",
        ]

    # loop filter
    if "loop_filter" in behavioural:
        lines += ["rfilter vctrl filter_mid 11k", "cfilter1 filter_mid 0 44p", "cfilter2 vctrl 0 3p"]
        probes["c1"] = "filter_mid"
    else:
        lines += ["xfilter vctrl vss loop_filter"]
        probes["c1"] = "xfilter.zero"

    if need_bias:
        lines += ["xbias en_b icp0_b icp1_b icp2_b icp3_b i_pd i_vco i_buf vmid vdd vss bias"]

    # buffered codes, as coufrac_core has them
    ties = {} if controller else preset_nets(preset)
    if ties:
        lines += [TIE_CELL]
    # A stand-in oscillator takes no band and a stand-in divider no ratio, so
    # those lines get no buffer.
    unloaded = ({f"b{i}" for i in range(4)} if "vco" in behavioural else set()) \
        | ({f"p{i}" for i in range(5)} if "divider" in behavioural else set())
    lines += [f"xbuf_{n} {ties.get(n, n)} vss vss vdd vdd {n}_b sky130_fd_sc_hd__buf_1"
              for n in LOGIC_OUTPUTS if n not in unloaded]
    if "pfd" in behavioural:
        lines += ["vearly early 0 0"]
    lines += ["aearly_in [early] [early_d] to_logic"]
    outputs = LOGIC_OUTPUTS + model_outputs
    lines += [
        "alogic [early_d pre_d tap_d reset_d fb_d ref_d] ["
        + " ".join(f"{n}_d" for n in reversed(LOGIC_OUTPUTS)) + " "
        + " ".join(f"{n}_d" for n in reversed(model_outputs)) + "] logic",
        "aout [" + " ".join(f"{n}_d" for n in LOGIC_OUTPUTS) + "] [" + " ".join(LOGIC_OUTPUTS) + "] from_logic",
    ]
    return lines, probes


def write_deck(run_dir, corner, vdd, preset, run, vvp, header):
    if run.development:
        body, probes = development_body(vdd, preset, run.behavioural, run.controller)
    else:
        body, probes = transistor_body(preset, run.controller)
    saved = [probes[name] for name in WAVES]
    run_ns = SMOKE_RUN_NS if run.smoke else run.run_ns
    window_end = run.step_ns if run.step_ns is not None else run.run_ns
    step_ps = 0.0 if run.name == "twin" else STEP_PS
    initial = [f"v({probes['vctrl']})={preset['vctrl_lock'] + run.vctrl_offset:.4f}"]
    if "ring" in probes:
        # The symmetric operating point of the ring is metastable, so one node starts low.
        initial.append(f"v({probes['ring']})=0")
    if "pfd" in probes:
        # The PFD's operating point has both state nodes at mid-rail, so each
        # starts idle, as a reset leaves it: left free, the run's step sizes
        # decided which flop won, and a won up held the pump on until fb.
        initial += [f"v({probes['pfd']}.state_up)={vdd:.4f}", f"v({probes['pfd']}.state_dn)={vdd:.4f}"]
    lines = [
        f"coufrac closed loop at {corner}, N = 19 + 1/1024, cancelled mode, {run.name} form",
        *header,
        # reltol 3e-3 cuts the rejected steps of the loop by two thirds
        # (doc/loop.rst).
        ".option method=trap klu reltol=3e-3" + (f" {run.options}" if run.options else ""),
        "",
        "* ------------------------------------------------------------------------------",
        "* Supplies and reference",
        "* ------------------------------------------------------------------------------",
        f"vdd     vdd     0 {vdd:.4f}",
        "vss     vss     0 0",
        f"vref    ref_src 0 {reference_pwl(vdd, run.run_ns, run.step_ns, step_ps, first_ref_ns(run, preset), early_until_ns=dac_start_ns(run))}",
        "rref    ref_src ref_in 100",
        f"vreset  reset_src 0 pwl(0 {vdd:.4f} {RESET_NS}n {vdd:.4f} {RESET_NS + 0.1}n 0)",
        "",
        *bridge_models(vdd),
        f'.model logic d_cosim delay=10p simulation="ivlng" sim_args=["{vvp}"]',
        "",
        *body,
        "",
        ".ic " + " ".join(initial),
        # Only what the bench reads is kept.
        ".save " + " ".join(f"v({n})" for n in saved) + " i(vdd)",
        f".tran {run.tmax_ps:.2f}p {run_ns:.0f}n 0 {run.tmax_ps:.2f}p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        "wrdata edges.txt " + " ".join(f"v({n})" for n in saved),
        f"meas tran supply_avg avg i(vdd) from={0 if run.smoke else window_end - min(500, window_end / 3):.0f}n "
        f"to={run_ns if run.smoke else window_end:.0f}n",
        f"let power_mw = -supply_avg * {vdd:.4f} * 1000",
        "let points = length(time)",
        'echo "power_mw = $&power_mw"',
        'echo "time_points = $&points"',
        "rusage all",
        ".endc",
        ".end",
    ]
    deck = run_dir.resolve() / "loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")

# The Icarus shim cannot step back when ngspice rejects a time step, and says
# so as an error. The logic then keeps events up to a step late; the count and
# residual checks see any that matter, so these lines are counted, not fatal.
REVERSAL = re.compile(r"Error: time reversal \(\S+\) in Icarus Shim VPI!")


def start_ngspice(run_dir, deck):
    log = open(run_dir / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log.close()
    return process


def wait_first(running):
    """Wait for the first of the running processes to end: its name, status and usage."""
    while True:
        pid, status, usage = os.wait4(-1, 0)
        for name, process in running.items():
            if process.pid == pid:
                return name, status, usage


def start_model(folder, corner, preset):
    """The model bench's loop parameters of the preset band at the corner (model/step.py)."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches/model.py"), "--loop-only", str(int(preset["band"])),
               "--code", str(int(preset["icp_code"])), "--out", str(folder)]
    if "SIGNOFF_DIR" not in os.environ:
        command += ["--corner", corner]
    log = open(folder / "model.log", "w")
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log.close()
    return process


def finish_model(folder, process, status):
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    if code != 0:
        raise BenchError(f"model bench --loop-only exited with {code}; see {folder / 'model.log'}")
    if not (folder / "params.txt").exists():
        raise BenchError(f"model bench --loop-only wrote no params.txt in {folder}")


def finish_ngspice(run_dir, process, status, usage):
    """One ended ngspice run: its figures and its own CPU seconds."""
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    if code != 0:
        raise BenchError(f"ngspice exited with {code}; see {run_dir / 'ngspice.log'}")
    return read_log(run_dir), usage.ru_utime + usage.ru_stime


def read_log(run_dir):
    """Figures printed by the deck, and the count of co-simulation time reversals."""
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    reversals = len(REVERSAL.findall(text))
    text = REVERSAL.sub("", text)
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}'; see {run_dir / 'ngspice.log'}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("power_mw", "time_points"):
        if name not in figures:
            raise BenchError(f"ngspice printed no {name}; see {run_dir / 'ngspice.log'}")
    figures["cosim_reversals"] = reversals
    return figures


def edges_after_reset(run_dir, vdd):
    data = residual.read_wrdata(run_dir / "edges.txt", WAVES)
    ref_edges = residual.rising_edges(data["time"], data["ref"], vdd / 2)
    fb_edges = residual.rising_edges(data["time"], data["fb"], vdd / 2)
    release = (RESET_NS + 0.1) * 1e-9
    return data, ref_edges, fb_edges[fb_edges > release]


def measure_settling(run_dir, vdd, run):
    """settle_ns and residual_pp_ps, and the residual of every edge in residual.txt."""
    _, ref_edges, fb_edges = edges_after_reset(run_dir, vdd)
    _, ratios, d_values = residual.read_logic_log(run_dir / "logic.log")
    times, values = residual.residuals(ref_edges, fb_edges, ratios, d_values)
    result = residual.summary(times, values, run.run_ns * 1e-9,
                              run.step_ns * 1e-9 if run.step_ns is not None else None)
    mean = result["mean_ps"] * 1e-12
    with open(run_dir / "residual.txt", "w") as out:
        out.write("# fb edge time (ns), residual less its mean (ps)\n")
        for t, r in zip(times, values):
            out.write(f"{t * 1e9:.4f} {(r - mean) * 1e12:.3f}\n")
    return result


def measure_lock(run_dir, vdd):
    """fb counts against the logged ratios, and the sign of each cycle's correction.

    The error that the pump and DAC act on is the residual plus half a VCO
    cycle, because the DAC code carries a constant half cycle.
    """
    data, ref_edges, fb_edges = edges_after_reset(run_dir, vdd)
    tap_edges = residual.rising_edges(data["time"], data["tap"], vdd / 2)
    _, ratios, d_values = residual.read_logic_log(run_dir / "logic.log")
    if len(fb_edges) < 11:
        raise BenchError(f"lock run gave {len(fb_edges)} fb edges after reset, fewer than 11")
    counted_errors, intervals = lock_checks.count_errors(fb_edges, tap_edges, ratios)
    times, values = residual.residuals(ref_edges, fb_edges, ratios, d_values)
    t_vco = float(np.median(np.diff(tap_edges)))
    charge = lock_checks.filter_charge(data["time"], data["c1"], data["vctrl"], C1_NOMINAL, C2_NOMINAL)
    wrong, judged = lock_checks.sign_errors(times, values + t_vco / 2, ref_edges, data["time"], charge)
    return {"count_errors": counted_errors, "sign_errors": wrong, "sign_cycles": judged,
            "count_cycles": intervals}


def measure_step(run_dir, twin_dir, vdd, run, preset):
    """Residual after the reference phase step less the twin's, in step.txt (model/step.py)."""
    # The first reference edge that carries the step, and the fb edges
    # paired with it and after it (fb lies within half a period of its edge).
    period = 1 / F_REF
    start = first_ref_ns(run, preset)
    first = (start + np.ceil((run.step_ns - start) / (period * 1e9) - 1e-9) * period * 1e9) * 1e-9
    _, twin_ref, twin_fb = edges_after_reset(twin_dir, vdd)
    _, ratios, d_values = residual.read_logic_log(twin_dir / "logic.log")
    twin_times, twin_values = residual.residuals(twin_ref, twin_fb, ratios, d_values)
    # Reference edges read off the saved waveform scatter by a few ps, so the
    # step run's are the twin's plus the step.
    _, ref_edges, fb_edges = edges_after_reset(run_dir, vdd)
    ref_edges = step_model.stepped_reference(twin_ref, ref_edges, STEP_PS * 1e-12, first)
    _, ratios, d_values = residual.read_logic_log(run_dir / "logic.log")
    times, values = residual.residuals(ref_edges, fb_edges, ratios, d_values)
    result = step_model.twin_response(times, values, twin_times, twin_values, first - period / 2)
    if result["times"].size < 8:
        raise BenchError(f"step run: {result['times'].size} fb edges after the step, too few")
    with open(run_dir / "step.txt", "w") as out:
        out.write("# fb edge time after the first stepped reference edge (ns), "
                  "residual less the twin's (ps)\n")
        for t, r in zip(result["times"] - first, result["response"]):
            out.write(f"{t * 1e9:.4f} {r * 1e12:.3f}\n")
    before = values[times < first - period / 2]
    return {"times": result["times"] - first, "response": result["response"],
            "before_ps": result["before"] * 1e12, "start_pp_ps": np.ptp(before) * 1e12}


def lock_start(run_dir, corner, vdd, preset, run, vvp, header):
    """The lock run's first reference edge, half a VCO cycle after its divider's fb.

    The transistor divider gives fb edges about 1 and 3.5 ns after the start
    and then every ratio. A reference that began at the nominal 24.5 ns met
    those edges some 23 ns late, and the down pulse that long pulled vctrl
    over 200 mV from its lock value before the first reference edge. A
    probe run of the same deck, its reference held low, finds the last fb
    edge within LOCK_PROBE_NS, and the reference then starts on it: its
    edges sit on fb until the DAC acts (dac_start_ns) and half a VCO cycle
    after fb from then on, as in the step run.
    """
    probe = Form("lock", run.behavioural, LOCK_PROBE_NS, None, run.vctrl_offset, run.tmax_ps, run.options)
    probe.first_ref_ns = 10 * LOCK_PROBE_NS
    folder = run_dir / "probe"
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, corner, vdd, preset, probe, vvp, header)
    process = start_ngspice(folder, deck)
    code = process.wait()
    if code != 0:
        raise BenchError(f"lock probe: ngspice exited with {code}; see {folder / 'ngspice.log'}")
    data = residual.read_wrdata(folder / "edges.txt", WAVES)
    fb = residual.rising_edges(data["time"], data["fb"], vdd / 2, "fb")
    fb = fb[fb < LOCK_PROBE_NS * 1e-9]
    if fb.size == 0:
        raise BenchError(f"lock probe: no fb edge within {LOCK_PROBE_NS:g} ns; see {folder}")
    return fb[-1] * 1e9 + 0.5e9 / (F_REF * N_TOTAL)


def prepare(run_dir, corner, vdd, preset, run, header):
    run_dir.mkdir(parents=True, exist_ok=True)
    vvp = compile_logic(run_dir, run, preset)
    if run.name == "lock" and not run.smoke:
        run.first_ref_ns = lock_start(run_dir, corner, vdd, preset, run, vvp, header)
    return write_deck(run_dir, corner, vdd, preset, run, vvp, header)


def steps_per_cycle(figures, run):
    return figures["time_points"] / (run.run_ns * 1e-9 * F_REF * N_TOTAL)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_setup(args):
    """Run folder, corner, supply and a deck header for each run, from signoff or by hand."""
    if "SIGNOFF_DIR" in os.environ:
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I))
        missing = [b for b in BLOCKS if b not in defined]
        if missing:
            raise BenchError(f"$SIGNOFF_NETLIST defines no {', '.join(missing)}")
        header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                float(os.environ["SIGNOFF_VDD"]), lambda run: header)
    if not args.corner or not args.out:
        raise BenchError("--corner and --out are needed outside signoff")
    # ngspice runs inside the run folder, so every path it sees is absolute.
    args.out = args.out.resolve()
    vdd, temp = CORNERS[args.corner]
    header = [f".lib {MODELS} {args.corner}", f".temp {temp}", f".param vdd={vdd}", f".include {STD_CELLS}"]

    # A stand-in takes the place of its block, so its cell stays out.
    def header_for(run):
        replaced = {"pfd": ["pfd", "early_late", "pump_dac"], "vco": ["vco", "buffer"]}
        left_out = {name for block in run.behavioural for name in replaced.get(block, [block])}
        return header + [f".include {ROOT / 'cells' / (b + '.spice')}" for b in BLOCKS if b not in left_out]

    return args.out, args.corner, vdd, header_for


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--form", choices=["full", "settle", "step", "lock", "two-run"], default="full")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--out", type=pathlib.Path, help="run folder (by hand)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure a finished run in --out again, without simulating")
    parser.add_argument("--smoke", action="store_true",
                        help=f"run each deck for {SMOKE_RUN_NS:g} ns and measure nothing")
    parser.add_argument("--behavioural", default="",
                        help="with --form full: comma-separated blocks to replace, or 'all': " + ", ".join(SWAPPABLE))
    args = parser.parse_args()

    behavioural = set(SWAPPABLE if args.behavioural == "all" else filter(None, args.behavioural.split(",")))
    unknown = behavioural - set(SWAPPABLE)
    if unknown:
        raise BenchError(f"cannot replace {sorted(unknown)}; choose from {SWAPPABLE}")
    if behavioural and args.form not in ("full", "step"):
        raise BenchError("--behavioural goes with --form full or --form step")
    if behavioural and "SIGNOFF_DIR" in os.environ:
        raise BenchError("development variants never run under signoff")

    names = ["settle", "step", "lock"] if args.form == "two-run" else [args.form]
    if "step" in names:
        names.insert(names.index("step") + 1, "twin")
    runs = [form(name, behavioural) for name in names]
    for run in runs:
        run.smoke = args.smoke
    if args.smoke and (args.measure_only or "SIGNOFF_DIR" in os.environ):
        raise BenchError("--smoke goes with a run by hand")
    base, corner, vdd, header_for = corner_setup(args)
    preset = presets(corner)

    folders = {run.name: base / run.name if len(runs) > 1 else base for run in runs}

    # The runs of the two-run form are independent, so they run side by side.
    results = {}
    if args.measure_only:
        for run in runs:
            figures = read_log(folders[run.name])
            cpu_file = folders[run.name] / "cpu_s.txt"
            results[run.name] = (figures, float(cpu_file.read_text()) if cpu_file.exists() else float("nan"))
    else:
        # The settling run, the step run and its twin take a core each, and
        # the lock run and the model's loop parameters follow one another on
        # a fourth.
        jobs = {run.name: (lambda r=run, d=prepare(folders[run.name], corner, vdd, preset, run, header_for(run)):
                           start_ngspice(folders[r.name], d)) for run in runs}
        if "step" in names and not args.smoke and "pfd" not in behavioural:
            jobs["model"] = lambda: start_model(base / "model_loop", corner, preset)
        alone = [name for name in ("settle", "step", "twin") if name in jobs]
        queued = [name for name in jobs if name not in alone]
        running = {name: jobs[name]() for name in alone + queued[:1]}
        queue = queued[1:]
        failures = []
        model_failure = None
        while running:
            name, status, usage = wait_first(running)
            process = running.pop(name)
            try:
                if name == "model":
                    try:
                        finish_model(base / "model_loop", process, status)
                    except BenchError as error:
                        model_failure = str(error)
                else:
                    figures, cpu = finish_ngspice(folders[name], process, status, usage)
                    (folders[name] / "cpu_s.txt").write_text(f"{cpu:.1f}\n")
                    results[name] = (figures, cpu)
            except BenchError as error:
                failures.append(str(error))
            if name not in alone and queue:
                following = queue.pop(0)
                running[following] = jobs[following]()
        if failures:
            raise BenchError("; ".join(failures))

    if args.smoke:
        for run in runs:
            figures, cpu = results[run.name]
            print(f"# smoke run of the {run.name} deck at {corner}: {SMOKE_RUN_NS:g} ns, "
                  f"{figures['time_points']:.0f} time points, {cpu:.0f} CPU s, folder {folders[run.name]}")
        return

    # A measurement that fails leaves its own figures out, so that signoff
    # reports those rows as unmeasured, and the other runs' rows stay judged.
    unmeasured = []
    for run in runs:
        try:
            report_run(run, folders, results[run.name], corner, vdd, preset, base,
                       None if args.measure_only else model_failure)
        except (BenchError, ValueError) as error:
            unmeasured.append(run.name)
            print(f"# {run.name} run at {corner}: measurement failed: {error}")
            print(f"loop bench: {run.name} run at {corner}: measurement failed: {error}", file=sys.stderr)
    if unmeasured:
        print(f"# runs without figures: {', '.join(unmeasured)}")


def development_loop(preset):
    """Loop parameters of the stand-ins: pump of 12.5 uA a code, the ideal filter, the fitted curve."""
    curve_v, curve_f = np.array(preset["vco_vctrl"]), np.array(preset["vco_mhz"]) * 1e6
    f0 = F_REF * N_TOTAL
    i = int(np.clip(np.searchsorted(curve_f, f0), 1, curve_f.size - 1))
    return {"icp": 12.5e-6 * preset["icp_code"], "kvco": (curve_f[i] - curve_f[i - 1]) / (curve_v[i] - curve_v[i - 1]),
            "n": N_TOTAL, "r": 11e3, "c1": C1_NOMINAL, "c2": C2_NOMINAL, "f_ref": F_REF,
            "band": preset["band"], "code": preset["icp_code"]}


def report_run(run, folders, result_and_cpu, corner, vdd, preset, base, model_failure):
    """Measure one finished run and print its figures."""
    folder = folders[run.name]
    figures, cpu = result_and_cpu
    steps = steps_per_cycle(figures, run)
    label = {"full": "full transistor run", "lock": "lock run on transistors",
             "settle": "settling run, oscillator and divider as fitted stand-ins",
             "step": "step run from lock, oscillator and divider as fitted stand-ins",
             "twin": "twin of the step run without the step"}[run.name]
    if run.behavioural - {"vco", "divider"} or (run.behavioural and run.name == "full"):
        label = "development run, stand-ins for " + ", ".join(sorted(run.behavioural))
    (folder / "label.txt").write_text(f"{label}, {corner}\n")
    print(f"# {label} at {corner}: {cpu:.0f} CPU s, {steps:.1f} steps a VCO cycle, "
          f"{figures['cosim_reversals']:.0f} co-simulation time reversals, folder {folder}")
    if run.name == "twin":
        print(f"twin_cpu_s = {cpu:.1f}")
        return
    if run.name == "step":
        result = measure_step(folder, folders["twin"], vdd, run, preset)
        print(f"# step run: residual {result['start_pp_ps']:.1f} ps peak to peak from the DAC's start to the "
              f"step, {result['before_ps']:.3f} ps from the twin's before the step; less the twin's, least "
              f"{result['response'].min() * 1e12:.1f} ps and last {result['response'][-1] * 1e12:.1f} ps "
              f"after it (step.txt)")
        print(f"step_cpu_s = {cpu:.1f}")
        if model_failure:
            raise BenchError(f"the model's loop parameters failed: {model_failure}")
        source = "benches/model.py --loop-only, schematic"
        if "pfd" in run.behavioural:
            loop = development_loop(preset)
            source = "the stand-ins' own values"
        else:
            loop = step_model.read_loop(base / "model_loop" / "params.txt", preset["band"], code=preset["icp_code"])
        model = step_model.step_residual(result["times"], STEP_PS * 1e-12, loop)
        error = step_model.step_error_pct(result["times"], result["response"], model, STEP_PS * 1e-12,
                                          span=STEP_SPAN_NS * 1e-9)
        with open(folder / "step_model.txt", "w") as out:
            out.write(f"# fb edge time after the first stepped reference edge (ns), measured and model "
                      f"residual (ps); model of band {loop['band']}, code {loop['code']}, "
                      f"Icp {loop['icp'] * 1e6:.2f} uA, Kvco {loop['kvco'] / 1e6:.1f} MHz/V\n")
            for t, r, m in zip(result["times"], result["response"], model):
                out.write(f"{t * 1e9:.4f} {r * 1e12:.3f} {m * 1e12:.3f}\n")
        print(f"# model of the step: band {loop['band']}, Icp {loop['icp'] * 1e6:.2f} uA, "
              f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V, R {loop['r'] / 1e3:.2f} kOhm, C1 {loop['c1'] * 1e12:.2f} pF, "
              f"C2 {loop['c2'] * 1e12:.2f} pF ({source}), step_model.txt")
        print(f"step_error_pct = {error:.2f}")
        return
    if run.name in ("full", "settle"):
        result = measure_settling(folder, vdd, run)
        print(f"settle_ns = {result['settle_ns']:.1f}")
        print(f"residual_pp_ps = {result['residual_pp_ps']:.2f}")
        print(f"{run.name}_cpu_s = {cpu:.1f}")
        print(f"{run.name}_steps_per_vco_cycle = {steps:.1f}")
        if run.name == "full":
            print(f"power_mw = {figures['power_mw']:.3f}")
    else:
        result = measure_lock(folder, vdd)
        print(f"power_mw = {figures['power_mw']:.3f}")
        print(f"count_errors = {result['count_errors']}")
        print(f"sign_errors = {result['sign_errors']}")
        print(f"lock_cpu_s = {cpu:.1f}")
        print(f"lock_steps_per_vco_cycle = {steps:.1f}")
        print(f"# {result['count_cycles']} intervals counted, {result['sign_cycles']} corrections judged")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
