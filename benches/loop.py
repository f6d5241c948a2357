#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed-loop bench with the co-simulated modulator
# ------------------------------------------------------------------------------
"""Closed-loop bench of coufrac.

Three forms of the run, all in cancelled mode at N = 19 + 1/1024:

  full      every block as transistors, 4 us from the host's writes and a
            manual start, with a phase step
  settle    the preset start, with the oscillator and divider as stand-ins
            fitted in the same run at the corner (fit decks of the whole
            core, tools/loop_presets.py); its residual from that start, a
            phase and a frequency step, is compared with the model's
  lock      every block as transistors, ten reference cycles from the lock
            control voltage and a known phase error, with the divider's
            state set, judged for the fb count and the sign of each
            correction

The full run co-simulates the control logic, coufrac_ctrl, which the host
presets through its registers (band override, the band's pump code, both
trims, the word) before a manual start in cancelled mode. Its sequencer then
spends 40 reference cycles in BIAS, and the loop runs there in integer mode
from whatever phase the oscillator has reached, so that run cannot start
from a preset phase error. The settling and lock runs start from the preset
start instead: the band, pump code and trims on kit tie cells, the bias
running from the operating point, and the parts of the logic that act in a
running cancelled loop co-simulated, the modulator and the DAC code. The
settling run starts 50 mV above the lock control voltage with the reference
0.5 ns early; the lock run starts at the lock control voltage with the
reference LOCK_PHASE_PS early.

The full run takes longer than 30 minutes a corner, so signoff runs
`--form two-run` (the fit decks, the settling run, the lock run and the
model's loop parameters, at most CORES at once), as `make loop` does, and
the full run is `make loop-full`. --smoke runs each deck of the form for a
few nanoseconds and measures nothing, to show that the decks start.
Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER; by hand it loads the kit itself:

    python3 benches/loop.py --corner tt --out build/loop/tt --form two-run
    python3 benches/loop.py --corner tt --out build/dev --behavioural all
"""

import argparse
import json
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
STEP_PS          = 100.0                   # full run's reference phase step
FIRST_REF_NS     = 24.5                    # 0.5 ns ahead of the first nominal fb edge
REF_EARLY_NS     = 0.5                     # preset start: reference ahead of lock
RESET_NS         = 60.0                    # spans a falling ref edge and two fb edges
LOCK_RUN_NS      = 360.0                   # ten reference cycles after the reset
LOCK_PROBE_NS    = 12.0                    # lock run: spans the divider's first fb edge, near 5 ns
LOCK_PHASE_PS    = 300.0                   # lock run: reference early at the PFD, so fb is late
PROBE_REF_NS     = 9.0                     # lock probe: one reference edge, after the first fb
CORES            = 3                       # ngspice runs at once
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

SPICE_INIT       = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                    "set ngbehavior=hsa"]

BLOCKS = ["bias", "pfd", "early_late", "pump_dac", "loop_filter", "vco", "divider", "buffer"]

# Development variants: blocks that may run behavioural, in swap order.
SWAPPABLE = ["loop_filter", "vco", "divider", "pfd"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner and presets
# ------------------------------------------------------------------------------

PRESET_KEYS = ("band", "vctrl_lock", "icp_code", "trim_src", "trim_snk")


def presets(corner):
    table = tomllib.loads((ROOT / "benches/loop_presets.toml").read_text())
    if corner not in table:
        raise BenchError(f"benches/loop_presets.toml has no corner {corner}")
    entry = table[corner]
    for key in PRESET_KEYS:
        if key not in entry:
            raise BenchError(f"benches/loop_presets.toml [{corner}] has no {key}")
    # A fit is measured in the run, never stored (fit_stand_ins).
    stored = sorted(set(entry) - set(PRESET_KEYS))
    if stored:
        raise BenchError(f"benches/loop_presets.toml [{corner}] holds {', '.join(stored)}, which the run fits")
    for key, top in (("band", 15), ("icp_code", 15), ("trim_src", 63), ("trim_snk", 63)):
        if not 0 <= int(entry[key]) <= top:
            raise BenchError(f"preset {key} = {entry[key]} at {corner} is outside 0 to {top}")
    if not 0 < float(entry["vctrl_lock"]) < CORNERS[corner][0]:
        raise BenchError(f"preset vctrl_lock = {entry['vctrl_lock']} at {corner} is outside the supply")
    return dict(entry)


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


DAC_START_NS = RESET_NS + 0.1 + 0.5e9 / F_REF


def dac_start_ns(run):
    """Reference edges before this time meet fb edges that the DAC does not serve.

    The logic holds the DAC code at zero in reset, and dac_code latches its
    first code on the first falling reference edge after it, for the fb edge
    of the next cycle. A reference edge half a VCO cycle after fb would give
    each earlier edge a down pulse of that width with nothing to cancel it,
    about 40 fC, which moved vctrl by 14 mV and the loop's phase by 250 ps at
    tt before the DAC acted, so the lock run's edges sit on fb until then.
    The settling run keeps those pulses, and its model counts them
    (settle_model).
    """
    if run.name != "lock":
        return None
    return DAC_START_NS


def first_ref_ns(run, preset):
    """First reference edge: where lock holds it, and 0.5 ns earlier for the settling run.

    Lock holds the reference half a VCO cycle after the stand-in divider's
    first fb edge, because the DAC's code carries a constant half cycle.
    That edge comes 12.5 VCO cycles and the fitted fb delay after the start
    (the stand-in oscillator's first rising edge comes half a cycle in). The
    full run's transistor divider has no such fitted edge, so its reference
    starts 0.5 ns ahead of the first nominal fb edge. The lock run's is
    placed on its own divider's first fb edge (lock_start).
    """
    if run.first_ref_ns is not None:
        return run.first_ref_ns
    if run.name != "settle":
        return FIRST_REF_NS
    t_vco_ns = 1e9 / (F_REF * N_TOTAL)
    lock_ns = 13.0 * t_vco_ns + (preset["fb_delay_ps"] + tap_lag_ps(run, preset)) * 1e-3
    return lock_ns - REF_EARLY_NS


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
    # A ratio line of the lock run drives its bit of N_INT instead.
    edges = f"t_rise={BRIDGE_EDGE_PS:g}p t_fall={BRIDGE_EDGE_PS:g}p"
    return [
        f".model to_logic   adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f".model from_logic   dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 {edges}",
        f".model from_ratio_0 dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 {edges}",
        f".model from_ratio_1 dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd:.4f} {edges}",
    ]


def divider_idle(vdd):
    """Node voltages of the divider cell idle between periods, for .ic.

    The cell has no reset. Left to the operating point, pre and the fb shift
    register came out high, so the chain's first start was swallowed and the
    first period counted 29 tap cycles (DR-25).
    """
    low = ["pre_state", "pre_late", "divided0", "divided1", "divided2", "window0", "window1", "window2",
           "extension_window", "extension_wait"]
    high = ["pre_late_b", "fb_state"]
    return {**{name: 0.0 for name in low}, **{name: vdd for name in high}}


def preset_nets(preset):
    """Net of each preset code line of the lock run: a kit tie cell's high or low output."""
    values = ([("en", 1), ("hold", 0)]
              + [(f"icp{i}", b) for i, b in enumerate(bits(preset["icp_code"], 4))]
              + [(f"b{i}", b) for i, b in enumerate(bits(preset["band"], 4))]
              + [(f"ts{i}", b) for i, b in enumerate(bits(preset["trim_src"], 6))]
              + [(f"tk{i}", b) for i, b in enumerate(bits(preset["trim_snk"], 6))])
    return {name: ("tie_hi" if value else "tie_lo") for name, value in values}


WAVES = ["ref", "fb", "vctrl", "tap", "c1"]
RATIO_LINES = [f"p{i}" for i in range(5)]
DAC_LSB_CYCLES = 1 / 32                    # DAC step in VCO cycles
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
    # The modulator's ratio is unknown until reset reaches it at the start,
    # so each ratio line reads its bit of N_INT until then (ratio_models).
    ratio_lines = [n for n in outputs if n in RATIO_LINES] if not controller else []
    driven = [n for n in outputs if n not in ratio_lines]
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
        "aout [" + " ".join(f"{n}_d" for n in driven) + "] [" + " ".join(driven) + "] from_logic",
        *[f"aout_{n} [{n}_d] [{n}] from_ratio_{(N_INT >> RATIO_LINES.index(n)) & 1}" for n in ratio_lines],
        "",
        "* serializer",
        *serializer_load("clk_p"),
        *serializer_load("clk_n"),
    ]
    probes = {"ref": "xcore.ref", "fb": "xcore.fb", "vctrl": "vctrl", "tap": "xcore.tap",
              "c1": "xcore.xfilter.zero", "ring": "xcore.xvco.ring_a1", "pfd": "xcore.xpfd"}
    if not controller:
        probes["divider"] = "xcore.xdivider"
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
    step_ps = STEP_PS
    initial = [f"v({probes['vctrl']})={preset['vctrl_lock'] + run.vctrl_offset:.4f}"]
    if "ring" in probes:
        # The symmetric operating point of the ring is metastable, so one node starts low.
        initial.append(f"v({probes['ring']})=0")
    if "pfd" in probes:
        # The PFD's operating point has both state nodes at mid-rail, so each
        # starts idle, as a reset leaves it: left free, the run's step sizes
        # decided which flop won, and a won up held the pump on until fb.
        initial += [f"v({probes['pfd']}.state_up)={vdd:.4f}", f"v({probes['pfd']}.state_dn)={vdd:.4f}"]
    if "divider" in probes:
        initial += [f"v({probes['divider']}.{node})={value:.4f}" for node, value in divider_idle(vdd).items()]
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


def measure_lock(run_dir, vdd, preset):
    """fb counts against the logged ratios, the sign of each cycle's correction, the first count.

    The error that the pump and DAC act on is the residual plus half a VCO
    cycle, because the DAC code carries a constant half cycle, plus the
    code's own rounding, D - 1/2 - c/32 cycles of the code c that serves the
    edge (DAC_LSB_CYCLES a step). Left out, that rounding, up to about
    40 ps, scattered the cycles' charge by twice as much. The first
    count is that of the run's first fb interval, from the divider's state
    set by .ic, under reset, where the modulator's ratio is N_INT.
    """
    data, ref_edges, fb_edges = edges_after_reset(run_dir, vdd)
    tap_edges = residual.rising_edges(data["time"], data["tap"], vdd / 2, "tap")
    every_fb = residual.rising_edges(data["time"], data["fb"], vdd / 2, "fb")
    _, ratios, d_values = residual.read_logic_log(run_dir / "logic.log")
    if len(fb_edges) < 11:
        raise BenchError(f"lock run gave {len(fb_edges)} fb edges after reset, fewer than 11")
    counted_errors, intervals = lock_checks.count_errors(fb_edges, tap_edges, ratios)
    first = lock_checks.first_count(every_fb, tap_edges)
    times, values = residual.residuals(ref_edges, fb_edges, ratios, d_values)
    t_vco = float(np.median(np.diff(tap_edges)))
    charge = lock_checks.filter_charge(data["time"], data["c1"], data["vctrl"], C1_NOMINAL, C2_NOMINAL)
    # residual k belongs to fb edge k + 1, which D and the code of line k serve
    codes = residual.read_dac_codes(run_dir / "logic.log")
    index = np.searchsorted(fb_edges, times)
    if index.max() > codes.size:
        raise BenchError(f"lock run: {codes.size} DAC codes in the log for fb edges up to {index.max()}")
    rounding = d_values[index - 1] - 0.5 - codes[index - 1] * DAC_LSB_CYCLES
    errors = values + t_vco / 2 + rounding * t_vco
    # A sign check that cannot judge leaves its figure out and the others in.
    try:
        wrong, judged = lock_checks.sign_errors(times, errors, ref_edges, data["time"], charge)
        failure = None
    except ValueError as error:
        wrong, judged, failure = None, 0, str(error)
    # vctrl from the first reference edge on
    after = data["time"] >= ref_edges[0]
    swing = data["vctrl"][after] - preset["vctrl_lock"]
    return {"count_errors": counted_errors, "sign_errors": wrong, "sign_cycles": judged, "sign_failure": failure,
            "count_cycles": intervals, "first_count": first, "first_fb_ns": every_fb[0] * 1e9,
            "vctrl_low_mv": swing.min() * 1e3, "vctrl_high_mv": swing.max() * 1e3,
            "vctrl_end_mv": swing[-1] * 1e3, "error_first_ps": errors[0] * 1e12,
            "error_last_ps": errors[-1] * 1e12}


def settle_model(run_dir, vdd, run, preset, loop, fit):
    """The model's residual from the settling run's start against the run's (model/step.py).

    The model starts from the deck's own state: the reference as far ahead
    of lock at the PFD as the run's first reference edge shows, and vctrl
    the preset start above the voltage where the fitted curve gives N f_ref,
    on C1 and C2. Its edges are the deck's
    reference edges, and those before DAC_START_NS carry the pump's half
    cycle that the DAC does not cancel yet.
    """
    _, ref_edges, fb_edges = edges_after_reset(run_dir, vdd)
    _, ratios, d_values = residual.read_logic_log(run_dir / "logic.log")
    times, values = residual.residuals(ref_edges, fb_edges, ratios, d_values)
    # The deck places its source REF_EARLY_NS ahead of lock; the reference
    # path's delay to the PFD, read off the first edge, takes part of that.
    lock = (first_ref_ns(run, preset) + REF_EARLY_NS) * 1e-9
    phase = ref_edges[0] - lock
    if not -2 * REF_EARLY_NS * 1e-9 < phase < 0:
        raise BenchError(f"settling run: first reference edge at {ref_edges[0] * 1e9:.3f} ns, "
                         f"{phase * 1e9:+.3f} ns from lock, not early")
    refs = ref_edges[0] + np.arange(int((run.run_ns * 1e-9 - ref_edges[0]) * F_REF) + 1) / F_REF
    offset = preset["vctrl_lock"] + run.vctrl_offset - fit["vctrl_fit"]
    model = step_model.settle_residual(refs, phase, offset, loop, uncancelled_until=DAC_START_NS * 1e-9)
    error, paired = step_model.settle_error_pct(times, values, refs, model)
    mean = values[-step_model.SETTLE_WINDOW:].mean()
    with open(run_dir / "settle_model.txt", "w") as out:
        out.write(f"# fb edge time (ns), settling run's and model's residual less their means (ps); model of "
                  f"band {loop['band']}, code {loop['code']}, Icp {loop['icp'] * 1e6:.2f} uA, "
                  f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V, vctrl {offset * 1e3:.1f} mV above lock\n")
        for t, r, m in zip(times, values - mean, paired):
            out.write(f"{t * 1e9:.4f} {r * 1e12:.3f} {m * 1e12:.3f}\n")
    worst = int(np.argmax(np.abs(values - mean - paired)))
    return {"error_pct": error, "offset_mv": offset * 1e3, "phase_ps": phase * 1e12, "worst_ns": times[worst] * 1e9,
            "worst_ps": (values[worst] - mean - paired[worst]) * 1e12,
            "excursion_ps": np.max(np.abs(values - mean)) * 1e12}


def probe_deck(run_dir, corner, vdd, preset, run, vvp, header):
    """The lock deck for LOCK_PROBE_NS with one reference edge at PROBE_REF_NS (lock_start)."""
    probe = Form("lock", run.behavioural, LOCK_PROBE_NS, None, run.vctrl_offset, run.tmax_ps, run.options)
    probe.first_ref_ns = PROBE_REF_NS
    folder = run_dir / "probe"
    folder.mkdir(parents=True, exist_ok=True)
    return folder, write_deck(folder, corner, vdd, preset, probe, vvp, header)


def lock_start(folder, vdd):
    """The lock run's first reference edge, its reference path's delay and its first fb edge (ns).

    The divider's state is set by .ic, so its first fb edge ends a whole
    count of the ratio after the start. A probe run of the same deck finds
    that edge and, from one later reference edge, the delay from the source
    to the PFD's input. The reference then reaches the PFD half a VCO cycle
    after fb, where lock holds it, less LOCK_PHASE_PS: fb is late by that
    much, which must add charge. Until the DAC acts its edges sit on fb, less
    the same LOCK_PHASE_PS (dac_start_ns).
    """
    data = residual.read_wrdata(folder / "edges.txt", WAVES)
    half = 0.5e9 / (F_REF * N_TOTAL)
    source = PROBE_REF_NS - half                 # the probe's edge comes before the DAC acts
    fb = residual.rising_edges(data["time"], data["fb"], vdd / 2, "fb") * 1e9
    ref = residual.rising_edges(data["time"], data["ref"], vdd / 2, "ref") * 1e9
    fb = fb[fb < source]
    if fb.size == 0:
        raise BenchError(f"lock probe: no fb edge before its reference edge at {source:.2f} ns; see {folder}")
    ref = ref[ref > source]
    if ref.size == 0 or ref[0] > source + 2.0:
        raise BenchError(f"lock probe: no reference edge within 2 ns of its source's at {source:.2f} ns")
    delay = ref[0] - source
    return fb[0] + half - LOCK_PHASE_PS * 1e-3 - delay, delay, fb[0]


def steps_per_cycle(figures, run):
    return figures["time_points"] / (run.run_ns * 1e-9 * F_REF * N_TOTAL)


def smoke_stand_ins(preset):
    """Stand-ins of a smoke run, which measures nothing: a line through lock, round delays."""
    lock = preset["vctrl_lock"]
    return {"vco_vctrl": [lock - 0.1, lock + 0.1], "vco_mhz": [732.0, 788.0], "fb_delay_ps": 500.0,
            "pre_delay_ps": 500.0, "tap_rise_ps": 120.0, "tap_fall_ps": 100.0, "vctrl_fit": lock}


def fit_decks(base, vdd, preset, header, smoke):
    """The fit decks of the whole core, one a control voltage (tools/loop_presets.py)."""
    ties = presets_tool().tie_nets(preset["band"], preset["icp_code"], preset["trim_src"], preset["trim_snk"])
    decks = []
    for k, vctrl in enumerate(presets_tool().fit_points(preset["vctrl_lock"])):
        folder = base / "fit" / f"v{k}"
        folder.mkdir(parents=True, exist_ok=True)
        text = presets_tool().deck("coufrac core oscillator, fit of the loop bench's stand-ins", header, vdd,
                                 vctrl, ties, SMOKE_RUN_NS if smoke else presets_tool().RUN_NS)
        (folder / "core.sp").write_text(text)
        decks.append((folder, vctrl))
    return decks


def finish_fit_deck(folder, process, status, usage):
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    if code != 0:
        raise BenchError(f"fit deck: ngspice exited with {code}; see {folder / 'ngspice.log'}")
    text = (folder / "ngspice.log").read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise BenchError(f"fit deck: ngspice reported '{marker}'; see {folder / 'ngspice.log'}")
    return usage.ru_utime + usage.ru_stime


def run_tasks(tasks, cores=CORES):
    """Run tasks at most cores at once, each when those it waits for have ended well.

    A task is (name, after, start, finish): start returns a process, and
    finish takes it with its status and usage. A task fails when its start
    or finish raises or when one it waits for failed. Returns the failures
    by name; the tasks start in list order as cores free.
    """
    done, failed, running = set(), {}, {}
    waiting = list(tasks)
    while waiting or running:
        for task in list(waiting):
            name, after, start, finish = task
            lost = [other for other in after if other in failed]
            if lost:
                failed[name] = f"not run: {lost[0]} failed"
                waiting.remove(task)
            elif len(running) < cores and all(other in done for other in after):
                waiting.remove(task)
                try:
                    running[name] = (start(), finish)
                except (BenchError, ValueError, OSError) as error:
                    failed[name] = str(error)
        if not running:
            for name, *_ in waiting:
                failed[name] = "not run: waits for a task that never ran"
            break
        name, status, usage = wait_first({key: value[0] for key, value in running.items()})
        process, finish = running.pop(name)
        try:
            finish(process, status, usage)
            done.add(name)
        except (BenchError, ValueError, OSError) as error:
            failed[name] = str(error)
    return failed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_header(corner):
    """The kit's sections at a corner, with the resistor and capacitor sections signoff loads there.

    The kit's own .lib section of a corner keeps typical resistors and
    capacitors, where signoff's ss and ff corners take the high and low ones.
    """
    fet, rescap = {"tt": ("tt", "nom"), "ss": ("ss", "high"), "ff": ("ff", "low")}[corner]
    mixed = "typical" if rescap == "nom" else rescap
    models = MODELS.parent
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{rescap}.spice",
             f"continuous/parameters_cap_{rescap}.spice"]
    files += [f"continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
              f"rescap/res_{mixed}__cap_{mixed}.spice", f"rescap/res_{mixed}__cap_{mixed}__lin.spice"]
    return lines + [f".include {models / name}" for name in files]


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
    header = corner_header(args.corner) + [f".temp {temp}", f".param vdd={vdd}", f".include {STD_CELLS}"]
    # The kit's compatibility mode, as signoff's start-up file sets it: without
    # it the ring ran 1 to 2.5% faster than under signoff.
    init = args.out / "spice"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    # A stand-in takes the place of its block, so its cell stays out.
    def header_for(run):
        replaced = {"pfd": ["pfd", "early_late", "pump_dac"], "vco": ["vco", "buffer"]}
        left_out = {name for block in run.behavioural for name in replaced.get(block, [block])}
        return header + [f".include {ROOT / 'cells' / (b + '.spice')}" for b in BLOCKS if b not in left_out]

    return args.out, args.corner, vdd, header_for


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--form", choices=["full", "settle", "lock", "two-run"], default="full")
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
    if behavioural and args.form != "full":
        raise BenchError("--behavioural goes with --form full")
    if behavioural and "SIGNOFF_DIR" in os.environ:
        raise BenchError("development variants never run under signoff")

    names = ["settle", "lock"] if args.form == "two-run" else [args.form]
    runs = [form(name, behavioural) for name in names]
    for run in runs:
        run.smoke = args.smoke
    if args.smoke and (args.measure_only or "SIGNOFF_DIR" in os.environ):
        raise BenchError("--smoke goes with a run by hand")
    base, corner, vdd, header_for = corner_setup(args)
    preset = presets(corner)
    folders = {run.name: base / run.name if len(runs) > 1 else base for run in runs}
    # The stand-ins need the fit, and the settling and lock runs start from
    # the voltage where it gives N f_ref, measured in the same run: the
    # preset only centres the fit.
    fitted = [run for run in runs if run.behavioural & {"vco", "divider"} or run.name == "lock"]
    with_model = "settle" in names and not args.smoke
    fit_file = base / "fit" / "fit.txt"

    # Fit decks, the settling run after them, the lock probe, the lock run
    # after it and the model's loop parameters, at most CORES at once.
    results, cpu = {}, {}
    stand_ins = {}
    if args.measure_only:
        for run in runs:
            cpu_file = folders[run.name] / "cpu_s.txt"
            results[run.name] = read_log(folders[run.name])
            cpu[run.name] = float(cpu_file.read_text()) if cpu_file.exists() else float("nan")
        if fitted:
            stand_ins = read_fit(fit_file)
        failures = {}
    else:
        tasks = []
        fit_names = []
        if fitted:
            points = []

            def fit_task(folder, index):
                def finish(process, status, usage):
                    cpu[f"fit{index}"] = finish_fit_deck(folder, process, status, usage)
                    if not args.smoke:
                        points.append((index, presets_tool().read_point(folder, vdd)))
                return (f"fit{index}", (), lambda: start_ngspice(folder, folder / "core.sp"), finish)

            header = header_for(form("lock"))
            decks = fit_decks(base, vdd, preset, header, args.smoke)
            for index, (folder, _) in enumerate(decks):
                tasks.append(fit_task(folder, index))
                fit_names.append(f"fit{index}")

            def make_fit():
                if args.smoke:
                    stand_ins.update(smoke_stand_ins(preset))
                    return
                ordered = [value for _, value in sorted(points)]
                stand_ins.update(presets_tool().fit([v for _, v in decks], ordered))
                write_fit(fit_file, stand_ins)

        for run in runs:
            folder = folders[run.name]
            folder.mkdir(parents=True, exist_ok=True)
            vvp = compile_logic(folder, run, preset) if run not in fitted else None

            def start_run(run=run, folder=folder, vvp=vvp):
                if run in fitted:
                    if not stand_ins:
                        make_fit()
                    deck_preset = started(preset, stand_ins)
                    image = compile_logic(folder, run, deck_preset)
                else:
                    deck_preset, image = preset, vvp
                deck = write_deck(folder, corner, vdd, deck_preset, run, image, header_for(run))
                return start_ngspice(folder, deck)

            def finish_run(process, status, usage, run=run, folder=folder):
                results[run.name], cpu[run.name] = finish_ngspice(folder, process, status, usage)
                (folder / "cpu_s.txt").write_text(f"{cpu[run.name]:.1f}\n")

            after = tuple(fit_names) if run in fitted else ()
            if run.name == "lock" and not args.smoke:
                def start_probe(run=run, folder=folder):
                    if not stand_ins:
                        make_fit()
                    deck_preset = started(preset, stand_ins)
                    image = compile_logic(folder, run, deck_preset)
                    probe, deck = probe_deck(folder, corner, vdd, deck_preset, run, image, header_for(run))
                    return start_ngspice(probe, deck)

                def finish_probe(process, status, usage, run=run, folder=folder):
                    code = os.waitstatus_to_exitcode(status)
                    process.returncode = code
                    if code != 0:
                        raise BenchError(f"lock probe: ngspice exited with {code}; see {folder / 'probe'}")
                    cpu["probe"] = usage.ru_utime + usage.ru_stime
                    run.first_ref_ns, delay, first_fb = lock_start(folder / "probe", vdd)
                    print(f"# lock probe at {corner}: first fb edge at {first_fb:.3f} ns, reference path "
                          f"{delay * 1e3:.0f} ps from source to PFD; the lock run's reference source starts "
                          f"at {run.first_ref_ns:.3f} ns")

                tasks.append(("probe", tuple(fit_names), start_probe, finish_probe))
                after = ("probe",)
            tasks.append((run.name, after, start_run, finish_run))
        if with_model:
            def finish_model_task(process, status, usage):
                finish_model(base / "model_loop", process, status)
                cpu["model"] = usage.ru_utime + usage.ru_stime

            tasks.append(("model", (), lambda: start_model(base / "model_loop", corner, preset), finish_model_task))
        # The fit decks and the settling run lie on the longest path, so they come first.
        order = {name: rank for rank, name in enumerate(fit_names + ["settle", "full", "probe", "lock", "model"])}
        tasks.sort(key=lambda task: order[task[0]])
        failures = run_tasks(tasks)
        run_failures = {name: text for name, text in failures.items() if name in folders}
        if run_failures and len(run_failures) == len(runs):
            raise BenchError("; ".join(f"{name}: {text}" for name, text in failures.items()))

    if args.smoke:
        for run in runs:
            if run.name in results:
                print(f"# smoke run of the {run.name} deck at {corner}: {SMOKE_RUN_NS:g} ns, "
                      f"{results[run.name]['time_points']:.0f} time points, {cpu[run.name]:.0f} CPU s, "
                      f"folder {folders[run.name]}")
        for name in sorted(cpu):
            if name.startswith("fit"):
                print(f"# smoke run of the {name} deck at {corner}: {cpu[name]:.0f} CPU s, folder {base / 'fit'}")
        if failures:
            raise BenchError("; ".join(f"{name}: {text}" for name, text in failures.items()))
        return

    if stand_ins:
        fit_cpu = sum(value for name, value in cpu.items() if name.startswith("fit"))
        print(f"# fit decks of the whole core at {corner}, band {preset['band']}, vctrl held at "
              f"{', '.join(f'{v:.3f}' for v in stand_ins['vco_vctrl'])} V ({fit_cpu:.0f} CPU s in all), "
              f"fitting the settling run's stand-ins:")
        for line in presets_tool().describe(stand_ins):
            print(f"#   {line}")
        print(f"# the preset vctrl_lock is {preset['vctrl_lock']:.3f} V; the settling and lock runs start from "
              f"the fitted {stand_ins['vctrl_fit']:.4f} V")
        print(f"fit_cpu_s = {fit_cpu:.1f}")
    if "model" in cpu:
        print(f"model_cpu_s = {cpu['model']:.1f}")

    # A run that failed or whose measurement fails leaves its own figures
    # out, so that signoff reports those rows as unmeasured, and the other
    # runs' rows stay judged.
    unmeasured = []
    for run in runs:
        try:
            if run.name in failures:
                raise BenchError(failures[run.name])
            report_run(run, folders, (results[run.name], cpu[run.name]), corner, vdd, started(preset, stand_ins),
                       base, failures.get("model"), cpu.get("probe"))
        except (BenchError, ValueError, OSError) as error:
            unmeasured.append(run.name)
            print(f"# {run.name} run at {corner}: measurement failed: {error}")
            print(f"loop bench: {run.name} run at {corner}: measurement failed: {error}", file=sys.stderr)
    if unmeasured:
        print(f"# runs without figures: {', '.join(unmeasured)}")


def started(preset, stand_ins):
    """The presets with the fit, and vctrl_lock where the fit gives N f_ref, as the decks start."""
    if not stand_ins:
        return dict(preset)
    return preset | stand_ins | {"vctrl_preset": preset["vctrl_lock"], "vctrl_lock": stand_ins["vctrl_fit"]}


FIT_KEYS = ("vco_vctrl", "vco_mhz", "fb_delay_ps", "pre_delay_ps", "tap_rise_ps", "tap_fall_ps", "vctrl_fit")


def write_fit(path, fit):
    """The run's own fit, in its folder, for --measure-only."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fit, indent=1) + "\n")


def read_fit(path):
    """The fit that write_fit wrote."""
    try:
        fit = json.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: cannot read the run's fit ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: garbled fit ({error.msg})") from None
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return fit


def presets_tool():
    """tools/loop_presets.py, which imports this bench, so it is loaded once this one is."""
    import loop_presets
    return loop_presets


def report_run(run, folders, result_and_cpu, corner, vdd, preset, base, model_failure, probe_cpu):
    """Measure one finished run and print its figures."""
    folder = folders[run.name]
    figures, cpu = result_and_cpu
    steps = steps_per_cycle(figures, run)
    label = {"full": "full transistor run", "lock": "lock run on transistors",
             "settle": "settling run with fitted stand-ins"}[run.name]
    if run.behavioural - {"vco", "divider"} or (run.behavioural and run.name == "full"):
        label = "development run, stand-ins for " + ", ".join(sorted(run.behavioural))
    (folder / "label.txt").write_text(f"{label}, {corner}\n")
    print(f"# {label} at {corner}: {cpu:.0f} CPU s, {steps:.1f} steps a VCO cycle, "
          f"{figures['cosim_reversals']:.0f} co-simulation time reversals, folder {folder}")
    if run.name in ("full", "settle"):
        result = measure_settling(folder, vdd, run)
        print(f"settle_ns = {result['settle_ns']:.1f}")
        print(f"residual_pp_ps = {result['residual_pp_ps']:.2f}")
        print(f"{run.name}_cpu_s = {cpu:.1f}")
        print(f"{run.name}_steps_per_vco_cycle = {steps:.1f}")
        if run.name == "full":
            print(f"power_mw = {figures['power_mw']:.3f}")
            return
        if model_failure:
            raise BenchError(f"the model's loop parameters failed: {model_failure}")
        loop = step_model.read_loop(base / "model_loop" / "params.txt", preset["band"], code=preset["icp_code"])
        agreement = settle_model(folder, vdd, run, preset, loop, preset)
        print(f"# model from the settling run's start (reference {-agreement['phase_ps']:.0f} ps early at the PFD, "
              f"vctrl {agreement['offset_mv']:.1f} mV above the fitted lock voltage on C1 and C2): band {loop['band']}, "
              f"Icp {loop['icp'] * 1e6:.2f} uA, Kvco {loop['kvco'] / 1e6:.1f} MHz/V, R {loop['r'] / 1e3:.2f} kOhm, "
              f"C1 {loop['c1'] * 1e12:.2f} pF, C2 {loop['c2'] * 1e12:.2f} pF (benches/model.py --loop-only)")
        print(f"# settling run against the model: largest difference {agreement['worst_ps']:.1f} ps at "
              f"{agreement['worst_ns']:.1f} ns, of an excursion of {agreement['excursion_ps']:.1f} ps "
              f"(settle_model.txt)")
        print(f"step_error_pct = {agreement['error_pct']:.2f}")
        return
    print(f"power_mw = {figures['power_mw']:.3f}")
    result = measure_lock(folder, vdd, preset)
    print(f"# lock run: divider state set by .ic, ratio lines at {N_INT} from the start, reference "
          f"{LOCK_PHASE_PS:g} ps early at the PFD; first fb edge at {result['first_fb_ns']:.2f} ns; error at the first "
          f"edge after reset {result['error_first_ps']:.1f} ps, at the last {result['error_last_ps']:.1f} ps")
    print(f"# lock run: vctrl from {result['vctrl_low_mv']:+.1f} to {result['vctrl_high_mv']:+.1f} mV about "
          f"the fitted lock voltage, {result['vctrl_end_mv']:+.1f} mV at the end")
    print(f"first_count = {result['first_count']}")
    print(f"count_errors = {result['count_errors']}")
    if result["sign_failure"] is None:
        print(f"sign_errors = {result['sign_errors']}")
    print(f"lock_cpu_s = {cpu:.1f}")
    if probe_cpu is not None:
        print(f"lock_probe_cpu_s = {probe_cpu:.1f}")
    print(f"lock_steps_per_vco_cycle = {steps:.1f}")
    print(f"# {result['count_cycles']} intervals counted, {result['sign_cycles']} corrections judged")
    if result["sign_failure"] is not None:
        raise BenchError(f"lock run: the sign of its corrections was not judged: {result['sign_failure']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
