#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    block measurements at a corner, and the loop model
# ------------------------------------------------------------------------------
"""Model bench of coufrac.

Measures every block at one corner through its own decks, writes the model's
parameter file, and runs the loop's linear analysis and noise budget
(model/budget.py). Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER; by hand it loads the kit itself:

    python3 benches/model.py --corner tt --out build/model-bench/tt

--loop-only BAND measures only what the loop's step response needs (the
band's tuning curve, the pump current at its code and the filter) and writes
params.txt for model/step.py. Under signoff it works in --out, or in
$SIGNOFF_DIR/model_loop without it:

    python3 benches/model.py --corner tt --out build/model/loop/tt --loop-only 10
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches/model"))

import budget  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import residual  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

KIT       = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STD_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS    = KIT / "libs.tech/combined/sky130.lib.spice"
CORNERS   = {"tt": (1.80, 27.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0)}
BLOCKS    = ["bias", "pfd", "early_late", "pump_dac", "loop_filter", "vco", "divider", "buffer"]
LOOP_BLOCKS = ["bias", "pump_dac", "loop_filter", "vco", "buffer"]
PARALLEL  = 1
LOCK_MODEL = ROOT / "build/model/loop_model"

# The pump's 1 kOhm clamp and output capacitance roll off above a few hundred
# MHz, so its white level is read below that.
PUMP_WHITE = (30e6, 300e6)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def corner_setup(args, blocks=BLOCKS):
    """Run folder, corner, supply, temperature and deck header, from signoff or by hand."""
    if "SIGNOFF_DIR" in os.environ:
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I))
        missing = [b for b in blocks if b not in defined]
        if missing:
            raise BenchError(f"$SIGNOFF_NETLIST defines no {', '.join(missing)}")
        header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
        folder = args.out
        if folder is None:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            if args.loop_only is not None:
                folder = folder / "model_loop"
        return (folder, os.environ["SIGNOFF_CORNER"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_TEMP", "27")), header)
    if not args.corner or not args.out:
        raise BenchError("--corner and --out are needed outside signoff")
    vdd, temp = CORNERS[args.corner]
    header = [f".lib {MODELS} {args.corner}", f".temp {temp}", f".param vdd={vdd}", f".include {STD_CELLS}"]
    header += [f".include {ROOT / 'cells' / (b + '.spice')}" for b in blocks]
    return args.out, args.corner, vdd, temp, header


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    """Runs decks, at most PARALLEL at once, and keeps their CPU time."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}
        self.running = {}

    def start(self, name, text, init=()):
        while len(self.running) >= PARALLEL:
            self.wait_any()
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        if init:
            (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        log = open(folder / "ngspice.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        log.close()
        self.running[process.pid] = (name, folder)

    def wait_any(self):
        pid, status, usage = os.wait4(-1, 0)
        if pid not in self.running:
            return
        name, folder = self.running.pop(pid)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        check_log(folder, name, code)

    def wait(self, *names):
        while any(n in (v[0] for v in self.running.values()) for n in names):
            self.wait_any()
        return [self.folder / n for n in names]

    def finish(self):
        while self.running:
            self.wait_any()


def check_log(folder, name, code):
    text = (folder / "ngspice.log").read_text(errors="replace")
    # A deck that pauses on 'stop when' logs the pause as doAnalyses, right
    # after the condition (at ff as 'Too many iterations without
    # convergence'), and then resumes; that line is no error.
    text = re.sub(r"(condition met: stop[^\n]*\n)doAnalyses: [^\n]*\n", r"\1", text)
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}; see {folder / 'ngspice.log'}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix", "doAnalyses"):
        if marker in text:
            raise BenchError(f"{name}: ngspice reported '{marker}'; see {folder / 'ngspice.log'}")


def residue_deck(header):
    """The pump_dac bench's deck at this corner, with the kit cells that $SIGNOFF_NETLIST lacks.

    By hand the header loads the kit's whole cell library.
    """
    try:
        text = decks.residue(header)
        cells = []
        if "SIGNOFF_NETLIST" in os.environ:
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
            cells = decks.kit_cells(text, defined, STD_CELLS)
        return decks.residue(header, cells)
    except (ValueError, OSError) as error:
        raise BenchError(f"residue deck: {error}") from None


def measure_residue(folder):
    """Each half's excess charge over the pump's at every case of the pump_dac deck, and its trims."""
    try:
        text = (folder / "ngspice.log").read_text(errors="replace")
        cases = measure.residue_cases(text)
    except (ValueError, OSError) as error:
        raise BenchError(f"residue: {error}") from None
    trims = dict(re.findall(r"^\s*(trim_snk|trim_src)\s*=\s*(\S+)\s*$", text, re.M))
    return cases, trims


def columns(path, names):
    try:
        return residual.read_wrdata(path, names)
    except ValueError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def measure_curves(folder, vdd, groups=decks.CURVE_GROUPS):
    """Tuning curves of the bands of each curves deck; bands not measured stay nan."""
    controls = decks.curve_points(vdd)
    table = np.full((16, len(controls)), np.nan)
    for name, bands in groups.items():
        data = columns(folder / name / f"{name}.txt", ["tap"])
        for band, point, start, stop, period, settle in decks.curve_schedule(vdd, bands):
            inside = (data["time"] >= start + settle) & (data["time"] <= stop)
            try:
                table[band, point] = measure.frequency(data["time"][inside], data["tap"][inside], vdd / 2,
                                                       skip=0, least=1)
            except ValueError as error:
                raise BenchError(f"band {band} at {controls[point]:.3f} V: {error}") from None
    measured = [band for bands in groups.values() for band in bands]
    if not np.isfinite(table[measured]).all():
        raise BenchError("tuning curves: a band or point was not measured")
    return np.array(controls), table


def measure_bias(folder):
    """i_vco and i_buf of the bias cell at the ring decks' code, as sink currents (A)."""
    data = columns(folder / "bias.txt", ["i_vco", "i_buf"])
    sinks = (float(data["i_vco"][0]), float(data["i_buf"][0]))
    if min(sinks) <= 0:
        raise BenchError(f"bias currents: i_vco {sinks[0]:.4g} A and i_buf {sinks[1]:.4g} A, both must sink")
    if not (np.allclose(data["i_vco"], sinks[0], rtol=1e-6) and np.allclose(data["i_buf"], sinks[1], rtol=1e-6)):
        raise BenchError("bias currents: the two rows of the idle sweep differ")
    return sinks


def lock_point(controls, table, target, vmid):
    """Band that band search keeps for target, and the control voltage where it gives target.

    The counts are taken as exact fractions, so the band is the nearer one at
    vmid of the pair that brackets target.
    """
    frequencies = [float(np.interp(vmid, controls, table[band])) for band in range(16)]
    (band,) = budget.bands_chosen(frequencies, target, decks.F_REF, exact=True)
    curve = table[band]
    if not ((np.diff(curve) > 0).all() and curve[0] <= target <= curve[-1]):
        raise BenchError(f"band search keeps band {band} for {target / 1e6:.1f} MHz, which it does not reach "
                         f"inside the control window ({curve[0] / 1e6:.1f} to {curve[-1] / 1e6:.1f} MHz)")
    return band, measure.control_for(curve, controls, target)


def check_saved_band(folder, band, code):
    """The saved run's isf, noise and DAC decks ran at its own lock band and code."""
    try:
        saved = budget.read_params(folder / "measured.txt", ["lock_band"])
    except ValueError as error:
        raise BenchError(f"cannot measure again without the saved lock band: {error}") from None
    first = re.search(r"icp code (\d+)", (folder / "measured.txt").read_text())
    if int(saved["lock_band"]) != band or first is None or int(first.group(1)) != code:
        raise BenchError(f"the saved run's decks ran at band {int(saved['lock_band'])}"
                         f"{' code ' + first.group(1) if first else ''}, but band {band} code {code} is the lock "
                         f"band now, so it must be simulated again")


def measure_pump(folder, codes=range(16)):
    """Up and down current of each code, indexed by code; codes not measured stay nan."""
    data = columns(folder / "pump.txt", ["i"])
    up, down = np.full(16, np.nan), np.full(16, np.nan)
    half = decks.PUMP_SLOT / 2
    for code, start in decks.pump_slots(codes):
        up[code] = measure.average(data["time"], data["i"], start + half - 60e-9, start + half - 25e-9)
        down[code] = -measure.average(data["time"], data["i"], start + 2 * half - 60e-9, start + 2 * half - 25e-9)
    above = [code for code in codes if code > 0]
    if (up[above] <= 0).any() or (down[above] <= 0).any():
        raise BenchError("pump: a code above 0 gives no current out of the up or into the down path")
    return up, down


def measure_dac(folder, vdd, icp, windows):
    """Window width and centre in tap cycles, unit over Icp, trim step, delays."""
    t_vco = 1 / (decks.F_REF * decks.N_LOCK)
    results = {}
    for run_name in decks.DAC_TRIMS:
        data = columns(folder / "dac" / f"{run_name}.txt", ["tap", "fb", "pre", "i"])
        tap = measure.crossings(data["time"], data["tap"], vdd / 2, True, "tap")
        fb = measure.crossings(data["time"], data["fb"], vdd / 2, True, "fb")
        pre = measure.crossings(data["time"], data["pre"], vdd / 2, True, "pre")
        for (name, sign), window in zip(decks.DAC_CASES, windows):
            near = fb[np.abs(fb - window) < 2 * t_vco]
            if near.size != 1:
                raise BenchError(f"{run_name} {name}: {near.size} fb edges near the expected window at {window * 1e9:.2f} ns")
            edge = near[0]
            shot = measure.pulse(data["time"], data["i"], edge - 8 * t_vco, edge + 8 * t_vco, f"{run_name} {name} current")
            # sign 1 sinks from vctrl, which the clamp sees as a negative current
            delivered = -shot["charge"] if sign else shot["charge"]
            if delivered <= 0:
                raise BenchError(f"{run_name} {name}: charge of the wrong sign ({shot['charge']:.4g} C)")
            leads = pre[pre < edge]
            results[(run_name, name)] = {"charge": delivered, "width": shot["width"], "centre": shot["centre"] - edge,
                                         "pre_lead": edge - leads[-1] if leads.size else float("nan")}
        if run_name == "dac":
            delays = (measure.launch_delay(tap, fb, t_vco, "fb"), measure.launch_delay(tap, pre, t_vco, "pre"))
    middle = [r for (run_name, _), r in results.items() if run_name == "dac"]
    width = np.mean([r["width"] for r in middle])
    unit = {half: results[("dac", half)]["charge"] / (decks.DAC_UNITS * width) for half in ("sink", "source")}
    step = {half: 100 * (results[("dac_step", half)]["charge"] / results[("dac", half)]["charge"] - 1) / decks.TRIM_SPAN
            for half in ("sink", "source")}
    return {
        "window_cycles": width / t_vco,
        "window_centre_cycles": np.mean([r["centre"] for r in middle]) / t_vco,
        "sink_unit_ratio": unit["sink"] / icp,
        "source_unit_ratio": unit["source"] / icp,
        "sink_step_pct": step["sink"],
        "source_step_pct": step["source"],
        "fb_delay": delays[0],
        "pre_delay": delays[1],
        "pre_lead_cycles": results[("dac", "sink")]["pre_lead"] / t_vco,
    }


def measure_pfd(folder, vdd):
    data = columns(folder / "pfd.txt", ["ref", "fb", "up", "dn", "early"])
    t = data["time"]
    ref_pins = measure.crossings(t, data["ref"], vdd / 2, True, "ref")
    fb_pins = measure.crossings(t, data["fb"], vdd / 2, True, "fb")
    skews = decks.PFD_SKEWS_PS
    if ref_pins.size != len(skews) or fb_pins.size != len(skews):
        raise BenchError(f"pfd: {ref_pins.size} ref and {fb_pins.size} fb edges for {len(skews)} cycles")
    up = measure.pulse_widths(t, data["up"], vdd / 2, "up")
    dn = measure.pulse_widths(t, data["dn"], vdd / 2, "dn")
    span = decks.PFD_PERIOD / 2
    minimum, reset = [], []
    for k, skew in enumerate(skews):
        first = min(ref_pins[k], fb_pins[k])
        if k in (1, 2):
            minimum += [measure.width_near(up, first, span), measure.width_near(dn, first, span)]
        if skew == 600:
            late = fb_pins[k]
            reset.append(measure.width_near(dn, late, span))
        if skew == -600:
            late = ref_pins[k]
            reset.append(measure.width_near(up, late, span))
    decisions = []
    for k in range(3, len(skews)):
        read = ref_pins[k] + decks.PFD_PERIOD / 2 + 1e-9
        decisions.append(int(np.interp(read, t, data["early"]) > vdd / 2))
    pin_skews = (fb_pins - ref_pins)[3:]
    return {"pfd_min_pulse": float(np.mean(minimum)), "pfd_reset": float(np.mean(reset)),
            "early_offset": measure.decision_offset(pin_skews, decisions)}


def measure_filter(folder):
    data = columns(folder / "filter.txt", ["yr", "yi"])
    r, c1, c2, misfit = measure.filter_elements(data["time"], data["yr"], data["yi"])
    return r, c1, c2, misfit


def noise_spectrum(path, clamp):
    data = columns(path, ["density"])
    return data["time"], data["density"] / clamp


def measure_ring_noise(folder):
    """Node current noise (A^2/Hz), the mean of the two states of a transition."""
    spectra = [noise_spectrum(folder / f"ring_noise_{k}.txt", decks.RING_CLAMP) for k in ("down", "up")]
    if spectra[0][0].size != spectra[1][0].size or not np.allclose(spectra[0][0], spectra[1][0]):
        raise BenchError("ring noise: the two states have different frequency grids")
    power = (spectra[0][1] ** 2 + spectra[1][1] ** 2) / 2
    if (power <= 0).any():
        raise BenchError("ring noise: a density that is not positive")
    return spectra[0][0], power


def measure_ring_period(folder, vdd, expected):
    """The ring's period over the ten cycles after the kicks' quiet start."""
    data = columns(folder / "isf_period.txt", ["tap"])
    edges = measure.crossings(data["time"], data["tap"], vdd / 2, True, "tap")
    late = edges[edges >= decks.isf_kick_times(expected)[0] - expected / 2]
    if late.size < 8:
        raise BenchError(f"ring period probe: {late.size} tap edges after the quiet start, need 8")
    period = float(np.mean(np.diff(late)))
    if not 0.8 * expected < period < 1.25 * expected:
        raise BenchError(f"ring period probe: {period * 1e12:.1f} ps against {expected * 1e12:.1f} ps expected")
    return period


def measure_isf(folder, vdd, period):
    """One node's impulse sensitivity (s/C): half the shift of a differential kick."""
    data = columns(folder / "isf.txt", ["tap"])
    edges = measure.crossings(data["time"], data["tap"], vdd / 2, True, "tap")
    kicks = np.array(decks.isf_kick_times(period)) + decks.ISF_WIDTH / 2
    phases, shifts, measured_period = measure.impulse_sensitivity(edges, kicks, decks.ISF_CHARGE)
    # A kick moves q into rp and out of rn, and the two rails respond alike.
    per_node = shifts / 2
    mean, rms = measure.circular_moments(phases, per_node)
    _, harmonics = measure.circular_harmonics(phases, per_node, budget.ISF_HARMONICS)
    return phases, per_node, mean, rms, harmonics, measured_period


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_params(path, values, comments):
    lines = [f"# {c}" for c in comments]
    for name, value in values.items():
        lines.append(f"{name:<24} = {value:.6g}")
    path.write_text("\n".join(lines) + "\n")


def icp_table():
    try:
        return budget.read_icp_table(ROOT / "rtl/icp_table.svh")
    except ValueError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def check_lock_model():
    if not os.access(LOCK_MODEL, os.X_OK):
        raise BenchError(f"the real-number loop model {LOCK_MODEL} is not built, so lock_us cannot be given; "
                         f"'make model' builds it")


def lock_time(params_path, folder):
    """Lock time from power-up in the real-number loop model."""
    check_lock_model()
    command = [str(LOCK_MODEL), f"+params={params_path.resolve()}", "+n_int=19", "+frac=16384", "+mode=2",
               "+run_us=30", "+step_ps=0", "+residual=none"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "lock_model.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    found = re.findall(r"^\s*lock_us\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise BenchError(f"the loop model exited with {result.returncode} and printed {len(found)} "
                         f"lock_us lines; see {folder / 'lock_model.log'}")
    print(f"# lock time from the real-number loop model with this corner's parameters (model)")
    print(f"lock_us = {float(found[0]):.3f}")


# ------------------------------------------------------------------------------
# Step response parameters
# ------------------------------------------------------------------------------

def loop_only(args):
    """Tuning curve of one band, pump current at its code and the filter, into params.txt."""
    band = args.loop_only
    if not 0 <= band < 16:
        raise BenchError(f"--loop-only band {band} is not 0 to 15")
    code = icp_table()[band] if args.code is None else args.code
    if not 0 <= code < 16:
        raise BenchError(f"--code {code} is not 0 to 15")
    if args.measure_only:
        raise BenchError("--measure-only goes with the whole bench")
    folder, corner, vdd, temp, header = corner_setup(args, LOOP_BLOCKS)
    folder.mkdir(parents=True, exist_ok=True)
    run = Runner(folder)
    curve_name = f"curves_b{band}"
    run.start("bias", decks.bias_currents(header, vdd))
    run.wait("bias")
    run.start(curve_name, decks.curves(header, vdd, measure_bias(folder / "bias"), curve_name, bands=[band]))
    # The next slot's code comes 40 ns before its start, inside the down
    # current's average, so a second slot of the same code keeps it still.
    run.start("pump", decks.pump_currents(header, vdd, codes=[code, code]))
    run.start("filter", decks.loop_filter(header, vdd))
    run.finish()

    comment = f"{corner} ({vdd:.2f} V, {temp:g} C), schematic"
    (folder / "cpu_s.txt").write_text("".join(f"{k} {v:.1f}\n" for k, v in run.cpu.items()))
    found = loop_params(folder, vdd, band, code, comment)

    cpu = sum(run.cpu.values())
    print(f"# loop parameters at {corner}: schematic, {cpu:.0f} CPU s in {len(run.cpu)} ngspice runs "
          f"({', '.join(f'{k} {v:.0f}' for k, v in run.cpu.items())}), {folder / 'params.txt'}")
    for line in found:
        print(line)


def loop_params(folder, vdd, band, code, comment):
    """Measure the loop-only decks in folder and write params.txt; returns '#' lines."""
    curve_name = f"curves_b{band}"
    controls, curves = measure_curves(folder, vdd, {curve_name: [band]})
    pump_up, pump_dn = measure_pump(folder / "pump", [code])
    r, c1, c2, misfit = measure_filter(folder / "filter")
    values = {"vdd_v": vdd, "f_ref_hz": decks.F_REF, "r_ohm": r, "c1_f": c1, "c2_f": c2}
    for j, v in enumerate(controls):
        values[f"vco_vctrl_v{j}"] = v
    for j in range(len(controls)):
        values[f"vco_mhz_b{band}_v{j}"] = curves[band, j] / 1e6
    values[f"icp_up_ua_c{code}"] = pump_up[code] * 1e6
    values[f"icp_dn_ua_c{code}"] = pump_dn[code] * 1e6
    write_params(folder / "params.txt", values,
                 [f"coufrac loop parameters of band {band} at pump code {code}, {comment}, "
                  f"measured by benches/model.py --loop-only"])
    return [f"# band {band}: " + ", ".join(f"{curves[band, j] / 1e6:.1f}" for j in range(len(controls)))
            + f" MHz at {controls[0]:.3f} to {controls[-1]:.3f} V; pump code {code}: up "
            f"{pump_up[code] * 1e6:.2f} uA, down {pump_dn[code] * 1e6:.2f} uA",
            f"# filter R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF (fit within {100 * misfit:.1f}%)"]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--out", type=pathlib.Path, help="run folder (by hand)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure a finished run in --out again and rerun the model, without simulating")
    parser.add_argument("--loop-only", type=int, metavar="BAND",
                        help="measure only the step response's parameters of this band (model/step.py)")
    parser.add_argument("--code", type=int, help="pump code with --loop-only, the band's ICP_TABLE entry unless given")
    args = parser.parse_args()
    if args.loop_only is not None:
        loop_only(args)
        return
    if args.code is not None:
        raise BenchError("--code goes with --loop-only")

    check_lock_model()
    folder, corner, vdd, temp, header = corner_setup(args)
    folder.mkdir(parents=True, exist_ok=True)
    table = icp_table()
    started = time.time()
    run = Runner(folder)
    f_lock = decks.F_REF * decks.N_LOCK
    t_vco = 1 / f_lock

    # curves, pump and probe first; the rest needs the lock band or fb's phase
    if not args.measure_only:
        run.start("bias", decks.bias_currents(header, vdd))
        run.start("probe", decks.divider_probe(header, vdd))
        run.wait("bias")
        sinks = measure_bias(folder / "bias")
        for name in decks.CURVE_GROUPS:
            run.start(name, decks.curves(header, vdd, sinks, name))
        run.wait("probe")
        run.start("pump", decks.pump_currents(header, vdd))
        run.start("residue", residue_deck(header), decks.SPICE_INIT)
    probe = columns(folder / "probe/probe.txt", ["tap", "fb", "pre"])
    fb = measure.crossings(probe["time"], probe["fb"], vdd / 2, True, "fb")
    fb = fb[fb > decks.PROBE_SKIP]
    if fb.size < 2:
        raise BenchError(f"divider probe: {fb.size} fb edges from {decks.PROBE_SKIP * 1e9:.0f} to "
                         f"{decks.PROBE_STOP * 1e9:.0f} ns, two are needed")
    if abs((fb[1] - fb[0]) / t_vco - decks.DAC_RATIO) > 0.1:
        raise BenchError(f"divider probe: the first fb period is {(fb[1] - fb[0]) / t_vco:.2f} tap cycles, "
                         f"not the ratio {decks.DAC_RATIO}")
    windows = [fb[0] + k * decks.DAC_RATIO * t_vco for k in range(len(decks.DAC_CASES))]
    if not args.measure_only:
        run.start("pfd", decks.pfd_early(header, vdd))
        run.start("filter", decks.loop_filter(header, vdd))
        run.wait(*decks.CURVE_GROUPS)
    controls, curves = measure_curves(folder, vdd)
    band, v_lock = lock_point(controls, curves, f_lock, vdd / 2)
    code = table[band]
    period = t_vco
    if args.measure_only:
        check_saved_band(folder, band, code)

    if args.measure_only:
        saved = folder / "cpu_s.txt"
        lines = saved.read_text().splitlines() if saved.exists() else []
        run.cpu = {k: float(v) for k, v in (line.split() for line in lines)}
    else:
        # The curves read about 1% slow, and a ring 1% off the kicks' period
        # swept only a quarter of its cycle at ss, so the kicks are timed on
        # the ring's own period at the lock point.
        run.start("isf_period", decks.isf(header, vdd, band, v_lock, period, sinks, probe=True))
        run.wait("isf_period")
        period = measure_ring_period(folder / "isf_period", vdd, period)
        run.start("isf", decks.isf(header, vdd, band, v_lock, period, sinks))
        run.start("dac", decks.dac_window(header, vdd, code, windows))
        run.start("pump_noise", decks.pump_noise(header, vdd, code))
        run.start("ring_noise", decks.ring_noise(header, vdd, band, v_lock))
        run.finish()
        (folder / "cpu_s.txt").write_text("".join(f"{k} {v:.1f}\n" for k, v in run.cpu.items()))

    if args.measure_only:
        period = measure_ring_period(folder / "isf_period", vdd, period)
    pump_up, pump_dn = measure_pump(folder / "pump")
    icp = (pump_up[code] + pump_dn[code]) / 2
    cases, trims = measure_residue(folder / "residue")
    dac = measure_dac(folder, vdd, icp, windows)
    pfd = measure_pfd(folder / "pfd", vdd)
    r, c1, c2, misfit = measure_filter(folder / "filter")
    f_pump, pump_density = noise_spectrum(folder / "pump_noise/pump_noise.txt", decks.NOISE_CLAMP)
    pump_white, pump_corner = measure.white_and_corner(f_pump, pump_density, PUMP_WHITE)
    f_ring, ring_power = measure_ring_noise(folder / "ring_noise")
    phases, shifts, h_mean, h_rms, harmonics, isf_period = measure_isf(folder / "isf", vdd, period)
    try:
        vco = budget.ring_summary(f_lock, h_mean, harmonics, (f_ring, ring_power))
    except ValueError as error:
        raise BenchError(f"ring noise: {error}") from None

    # ------------------------------------------------------------------------------
    # Parameter file
    # ------------------------------------------------------------------------------
    values = {"vdd_v": vdd, "f_ref_hz": decks.F_REF, "r_ohm": r, "c1_f": c1, "c2_f": c2, "vmid_v": vdd / 2}
    for j, v in enumerate(controls):
        values[f"vco_vctrl_v{j}"] = v
    for k in range(16):
        for j in range(len(controls)):
            values[f"vco_mhz_b{k}_v{j}"] = curves[k, j] / 1e6
    for c in range(16):
        values[f"icp_up_ua_c{c}"] = pump_up[c] * 1e6
    for c in range(16):
        values[f"icp_dn_ua_c{c}"] = pump_dn[c] * 1e6
    values.update({
        "dac_unit_ratio": (dac["sink_unit_ratio"] + dac["source_unit_ratio"]) / 2,
        "trim_step_pct": (abs(dac["sink_step_pct"]) + abs(dac["source_step_pct"])) / 4,
        "pfd_reset_ps": pfd["pfd_reset"] * 1e12,
        "pfd_min_pulse_ps": pfd["pfd_min_pulse"] * 1e12,
        "div_fb_delay_ps": dac["fb_delay"] * 1e12,
        "div_pre_delay_ps": dac["pre_delay"] * 1e12,
        "window_cycles": dac["window_cycles"],
        "window_centre_cycles": dac["window_centre_cycles"],
        "early_offset_ps": pfd["early_offset"] * 1e12,
        "vco_noise_dbc_1mhz": vco["dbc_1mhz"],
        "vco_flicker_corner_hz": vco["corner_hz"],
        "icp_noise_a_rthz": float(np.sqrt(pump_white)),
    })
    comments = [f"coufrac model parameters, {corner} ({vdd:.2f} V, {temp:g} C), schematic, measured by benches/model.py",
                f"lock band {band} at {v_lock:.4f} V for {f_lock / 1e6:.3f} MHz, icp code {code}"]
    params = folder / "params.txt"
    write_params(params, values, comments)

    extra = {
        "temp_c": temp, "lock_band": band, "lock_vctrl_v": v_lock,
        "dac_sink_unit_ratio": dac["sink_unit_ratio"], "dac_source_unit_ratio": dac["source_unit_ratio"],
        "trim_sink_step_pct": dac["sink_step_pct"], "trim_source_step_pct": dac["source_step_pct"],
        "pre_lead_cycles": dac["pre_lead_cycles"],
        "icp_noise_corner_hz": pump_corner,
        "ring_noise_a2_hz_at_f0": float(budget.spectrum_at((f_ring, ring_power), f_lock)),
        "isf_rms_s_per_c": h_rms, "isf_mean_s_per_c": h_mean, "isf_period_s": isf_period,
        **{f"isf_c{n}_s_per_c": c for n, c in enumerate(harmonics, 1)},
        "filter_misfit": misfit,
        **{f"dac_residue_vctrl_v{j}": v for j, v in enumerate(cases["sink"]["vctrl"])},
    }
    for half, case in cases.items():
        for i, size in enumerate(case["codes"]):
            for j in range(len(case["vctrl"])):
                extra[f"dac_{half}_k{size}_v{j}_pump_fc"] = case["pump"][i, j] * 1e15
                extra[f"dac_{half}_k{size}_v{j}_excess_fc"] = case["excess"][i, j] * 1e15
    write_params(folder / "measured.txt", {**values, **extra}, comments + ["measured.txt adds figures the budget needs"])
    np.savetxt(folder / "pump_noise_spectrum.txt", np.column_stack([f_pump, pump_density ** 2]),
               header="frequency (Hz), pump output current noise with up and down on (A^2/Hz)")
    np.savetxt(folder / "ring_noise_spectrum.txt", np.column_stack([f_ring, ring_power]),
               header="frequency (Hz), ring node current noise, mean of both states of a transition (A^2/Hz)")
    np.savetxt(folder / "isf.txt", np.column_stack([phases, shifts]),
               header="kick phase (cycles), edge shift of one node (s/C)")

    # ------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------
    cpu = sum(run.cpu.values())
    print(f"# model bench at {corner}: schematic blocks, {cpu:.0f} CPU s in {len(run.cpu)} ngspice runs "
          f"({', '.join(f'{k} {v:.0f}' for k, v in run.cpu.items())}), folder {folder}"
          + (", measured again from the saved run" if args.measure_only else f", {time.time() - started:.0f} s wall"))
    print(f"# lock band {band} at {v_lock:.3f} V, icp code {code}, Icp {icp * 1e6:.2f} uA "
          f"(up {pump_up[code] * 1e6:.2f}, down {pump_dn[code] * 1e6:.2f})")
    print(f"# filter R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF (fit within {100 * misfit:.1f}%)")
    print(f"# DAC residue from the pump_dac bench's deck at this corner, no mismatch: trims sink "
          f"{trims.get('trim_snk', 'not printed')}, source {trims.get('trim_src', 'not printed')}")
    print(f"# DAC window {dac['window_cycles']:.3f} tap cycles, centre {dac['window_centre_cycles']:+.3f} after fb, "
          f"unit/Icp sink {dac['sink_unit_ratio'] * 128:.4f}/128 source {dac['source_unit_ratio'] * 128:.4f}/128")
    print(f"# ring: L(1 MHz) {vco['dbc_1mhz']:.1f} dBc/Hz, 1/f^3 corner {vco['corner_hz'] / 1e3:.1f} kHz, an estimate "
          f"from differential kicks (one node's ISF mean {h_mean:.4g} s/C, rms {h_rms:.4g} s/C) and the node "
          f"current noise of .noise at the offset and at the first {budget.ISF_HARMONICS} harmonics of f0")
    for name in ("vdd_v", "pfd_reset_ps", "pfd_min_pulse_ps", "div_fb_delay_ps", "div_pre_delay_ps",
                 "window_cycles", "window_centre_cycles", "early_offset_ps", "dac_unit_ratio", "trim_step_pct",
                 "icp_noise_a_rthz", "vco_noise_dbc_1mhz", "vco_flicker_corner_hz"):
        print(f"{name} = {values[name]:.6g}")
    try:
        result = budget.run(budget.load(folder), table, folder)
    except ValueError as error:
        raise BenchError(f"budget: {error}") from None
    for line in result:
        print(line)
    lock_time(params, folder)
    if run.cpu:
        print(f"model_cpu_s = {cpu:.1f}")
    else:
        print("# the run measured here kept no record of its CPU time")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
