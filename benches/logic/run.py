#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    self-checking logic bench around the block models
# ------------------------------------------------------------------------------
"""Closes the loops of coufrac_ctrl around the real-number block models.

Builds model/loop_model.sv with the logic under rtl/ in Verilator, runs every
case with the typical parameters and prints one line a case, then

    failures = N            cases that failed, other than the listed misses
    listed_misses = N       listed cases that failed
    trim_alarm_cases = N    cases whose trim cannot converge and the logic says so

    python3 benches/logic/run.py [--only NAME ...] [--jobs 2] [--netlist FILE]

--netlist builds the bench around a simulatable gate netlist of coufrac_ctrl
(flow/bench.py writes one from the routed netlist) in place of rtl/*.sv, in
build/logic-netlist.

A case in LISTED_MISSES that fails prints as a listed miss with its figures
and is counted in listed_misses = N, not in failures. Every other case that
fails is counted in failures.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import params  # noqa: E402

BUILD = ROOT / "build" / "logic"
PARAMS = ROOT / "model" / "typical_params.txt"
MODEL_SOURCES = [
    "model/coufrac_model_pkg.sv",
    "model/bias_model.sv",
    "model/loop_filter_model.sv",
    "model/vco_model.sv",
    "model/divider_model.sv",
    "model/pfd_model.sv",
    "model/early_late_model.sv",
    "model/pump_dac_model.sv",
]
HARNESS = "model/loop_model.sv"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# ------------------------------------------------------------------------------
# Words and limits
# ------------------------------------------------------------------------------

F_REF_MHZ       = 40.0
FRAC_ONE        = 1 << 24
LOCK_LIMIT_US   = 20.0                  # the specification's lock time
TIMEOUT_US      = 8.0                   # INTEGER and FRACTION time-out
TRIM_TOLERANCE  = 3                     # steps of 0.625%, within 2% of the ideal
LOSS_WINDOW_US  = 6.5                   # about 200 cycles for two counts at 1%
TRIM_LOCK_US    = 40.0                  # trim cases judge the trims, not the lock time
STACKED_OFFSET_PS = 10                 # early/late offset, both signs
STACKED_DOWN    = 1.026                 # down current against up
STACKED_RESET_PS = 262                  # PFD reset
STACKED_RUN_US  = 4000.0
STACKED_LIMIT_PCT = 2.0                 # each half against its match
NEARBY_20_RUN_US = 9000.0
ODD_RUN_US      = 12000.0               # 2^16 cycles without a sum sample, then the trim
STATE_INTEGER   = 3
STATE_FRACTION  = 4
STATE_CANCEL    = 5

RUNNING_STATE = {0: STATE_INTEGER, 1: STATE_FRACTION, 2: STATE_CANCEL}


# Cases that are known to fail, with the finding they belong to
LISTED_MISSES = {
    "trim_stacked_19+1/1024_offset_+10":  "DR-23, the difference carries the static offsets",
    "trim_stacked_19.3719_offset_+10":    "DR-23, the difference carries the static offsets",
}


def frac_of(fraction):
    return round(fraction * FRAC_ONE)


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build(netlist=None, build=BUILD):
    if netlist is None:
        logic = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
        if not logic:
            raise SystemExit("no logic under rtl/")
    else:
        netlist = pathlib.Path(netlist).resolve()
        if not netlist.is_file():
            raise SystemExit(f"no netlist {netlist}")
        logic = [str(netlist)]
    build.mkdir(parents=True, exist_ok=True)
    command = [
        "verilator", "--binary", "--timing", "-O3", "--x-assign", "fast", "--x-initial", "fast",
        "-CFLAGS", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "-j", "2",
        "-Irtl", "--top-module", "loop_model", "-Mdir", str(build / "obj"), "-o", "loop_model",
        *MODEL_SOURCES, *logic, HARNESS,
    ]
    compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (build / "build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout[-4000:] + compiled.stderr[-4000:])
        raise SystemExit("build of the logic bench failed")
    return build / "obj" / "loop_model"


def run_case(binary, case, build=BUILD):
    folder = build / case.name
    folder.mkdir(parents=True, exist_ok=True)
    # Long runs keep no residual file, which would reach tens of MB.
    residual = folder / "residual.txt" if float(case.settings["run_us"]) <= 200 else "none"
    parameters = PARAMS
    if case.overrides:
        parameters = folder / "params.txt"
        parameters.write_text(overridden(PARAMS.read_text(), case.overrides))
    arguments = [str(binary), f"+params={parameters}", f"+residual={residual}"]
    if case.commands:
        commands = folder / "commands.txt"
        commands.write_text("".join(f"{at} {address} {data}\n" for at, address, data in case.commands))
        arguments.append(f"+commands={commands}")
    arguments += [f"+{name}={value}" for name, value in case.settings.items()]
    # wait4 gives this run's own CPU time while another runs beside it.
    log_path = folder / "run.log"
    with open(log_path, "w") as log_file:
        log_file.write(" ".join(arguments) + "\n")
        log_file.flush()
        process = subprocess.Popen(arguments, cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                                   text=True)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    process.returncode = returncode
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text().split("\n", 1)[1]
    if returncode != 0:
        return case, None, [f"the run stopped (exit {returncode}): {log.strip().splitlines()[-1:]}"], cpu
    figures = {name: float(value) for name, value in FIGURE.findall(log)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    if "lock_us" not in figures:
        return case, None, ["the run printed no figures"], cpu
    return case, figures, None, cpu


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

SHOWN = ("lock_us", "band_at_lock", "trim_src_mean", "trim_snk_mean", "trims_valid_us", "nearby_us",
         "kept_us", "source_error_pct", "sink_error_pct", "loss_us", "timeout_us",
         "alarm_us", "lock_longest_cycles", "range_error_us", "correlation_source",
         "correlation_sink")


class Case:
    def __init__(self, name, about, settings, checks, commands=(), alarm_case=False, overrides=None):
        self.name = name
        self.about = about
        self.settings = settings
        self.checks = checks
        self.commands = list(commands)
        self.alarm_case = alarm_case
        self.overrides = dict(overrides or {})


def overridden(text, overrides):
    """The parameter file with each named value replaced, every name required once."""
    lines = []
    found = set()
    for line in text.splitlines():
        name = line.split("#", 1)[0].split("=", 1)[0].strip()
        if "=" in line.split("#", 1)[0] and name in overrides:
            if name in found:
                raise ValueError(f"parameter {name} appears twice")
            found.add(name)
            line = f"{name} = {overrides[name]}"
        lines.append(line)
    missing = sorted(set(overrides) - found)
    if missing:
        raise ValueError(f"parameters {', '.join(missing)} not in {PARAMS.name}")
    return "\n".join(lines) + "\n"


def need(condition, reason):
    return None if condition else reason


def no_assertions(figures):
    return need(figures["assertion_failures"] == 0,
                f"{figures['assertion_failures']:.0f} model assertions failed")


def locks_in(mode, limit_us=LOCK_LIMIT_US):
    def check(figures):
        return (need(figures["locked"] == 1, "no held lock at the end")
                or need(figures["lock_us"] <= limit_us,
                        f"lock at {figures['lock_us']:.2f} us, limit {limit_us} us")
                or need(figures["state"] == RUNNING_STATE[mode],
                        f"ended in state {figures['state']:.0f}, not {RUNNING_STATE[mode]}"))
    return check


def no_flag(name, label):
    def check(figures):
        return need(figures[name] < 0, f"{label} at {figures[name]:.2f} us")
    return check


def never_locks(figures):
    return need(figures["first_lock_us"] < 0, f"lock declared at {figures['first_lock_us']:.2f} us")


def never_holds(figures):
    limit = LOSS_WINDOW_US * F_REF_MHZ
    return need(figures["lock_longest_cycles"] <= limit,
                f"lock held for {figures['lock_longest_cycles']:.0f} cycles, at most {limit:.0f} allowed")


def band_is_nearest(table, n_total, scale):
    target = n_total * F_REF_MHZ

    def check(figures):
        band = int(figures["band_at_lock"])
        if band < 0:
            return "no band at lock"
        distance = [abs(scale * table.vco_mhz(index, table.vmid) - target) for index in range(16)]
        best = min(range(16), key=lambda index: distance[index])
        return need(distance[band] <= distance[best] + 0.02 * target,
                    f"band {band} at lock ({scale * table.vco_mhz(band, table.vmid):.0f} MHz at vmid), "
                    f"nearest is band {best} ({scale * table.vco_mhz(best, table.vmid):.0f} MHz) "
                    f"for {target:.1f} MHz")
    return check


def ideal_trims(table, gain_src, gain_snk, code):
    """Trims at which each half's units sum to the pump current they oppose."""
    unit = table.get("dac_unit_ratio") * 0.5 * (table.icp_up(code) + table.icp_dn(code))
    step = table.get("trim_step_pct") / 100.0
    sink = 32 + (table.icp_up(code) / (128 * unit * gain_snk) - 1) / step
    source = 32 + (table.icp_dn(code) / (128 * unit * gain_src) - 1) / step
    return source, sink


def trims_converge(table, gain_src, gain_snk, halves):
    def check(figures):
        source, sink = ideal_trims(table, gain_src, gain_snk, int(figures["icp_code"]))
        reasons = []
        found_source, found_sink = figures["trim_src_mean"], figures["trim_snk_mean"]
        if "source" in halves and abs(found_source - source) > TRIM_TOLERANCE:
            reasons.append(f"source trim {found_source:.1f} on average, ideal {source:.1f}")
        if "sink" in halves and abs(found_sink - sink) > TRIM_TOLERANCE:
            reasons.append(f"sink trim {found_sink:.1f} on average, ideal {sink:.1f}")
        if "sum" in halves:
            total = found_source + found_sink
            if abs(total - (source + sink)) > 2 * TRIM_TOLERANCE:
                reasons.append(f"trim sum {total:.1f} on average, ideal {source + sink:.1f}")
        return "; ".join(reasons) or None
    return check


def halves_within(table, gain_src, gain_snk, limit_pct):
    """Each half's mean gain over the last quarter against the pump current it opposes."""
    def check(figures):
        source, sink = ideal_trims(table, gain_src, gain_snk, int(figures["icp_code"]))
        step = table.get("trim_step_pct")
        reasons = []
        for half, found, ideal in (("source", figures["trim_src_mean"], source),
                                   ("sink", figures["trim_snk_mean"], sink)):
            error = (found - ideal) * step
            figures[f"{half}_error_pct"] = error
            if abs(error) > limit_pct:
                reasons.append(f"{half} half {error:+.2f}% from its match (trim {found:.1f}, "
                               f"match {ideal:.1f}), limit {limit_pct}%")
        return "; ".join(reasons) or None
    return check


def trims_hold(source, sink):
    def check(figures):
        return need(figures["trim_src"] == source and figures["trim_snk"] == sink,
                    f"trims moved to {figures['trim_src']:.0f} and {figures['trim_snk']:.0f} "
                    f"from {source} and {sink}")
    return check


def correlation_sign(half, sign):
    def check(figures):
        value = figures[f"correlation_{half}"]
        samples = figures[f"samples_{half}"]
        if samples < 200:
            return f"{samples:.0f} samples of the {half} half, at least 200 needed"
        return need(value * sign > 0, f"{half} correlation {value:+.3f}, sign {sign:+d} expected")
    return check


def figure_equals(name, value):
    def check(figures):
        return need(figures[name] == value, f"{name} is {figures[name]:.0f}, not {value}")
    return check


def flag_between(name, label, after_us, within_us):
    def check(figures):
        at = figures[name]
        return need(after_us <= at <= after_us + within_us,
                    f"{label} at {at:.2f} us, expected within {within_us} us of {after_us} us")
    return check


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def cases(table):
    word = {
        "19+1/1024":    (19, frac_of(1 / 1024)),
        "16":           (16, 0),
        "20":           (20, 0),
        "16+1023/1024": (16, frac_of(1023 / 1024)),
        "19.5":         (19, frac_of(0.5)),
        "19.3719":      (19, frac_of(0.3719)),
        "19":           (19, 0),
        "19+2^-24":     (19, 1),
        "20-2^-24":     (19, FRAC_ONE - 1),
        "16+2^-24":     (16, 1),
        "19.2":         (19, frac_of(0.2)),
        "19+1/3":       (19, frac_of(1 / 3)),
        "18+1/7":       (18, frac_of(1 / 7)),
        "19+1/33":      (19, frac_of(1 / 33)),
        "19+1/9":       (19, frac_of(1 / 9)),
        "19+1/15":      (19, frac_of(1 / 15)),
    }
    listed = []

    def settings(name, mode, run_us, **more):
        n_int, frac = word[name]
        return {"n_int": n_int, "frac": frac, "mode": mode, "run_us": run_us, **more}

    # Lock from power-up
    for name in ("19+1/1024", "16+1023/1024", "19.5"):
        listed.append(Case(
            f"lock_{name}", f"lock from power-up at {name}, cancelled mode",
            settings(name, 2, 40),
            [locks_in(2), no_flag("timeout_us", "time-out"), no_flag("loss_us", "loss of lock")]))

    # 640 and 800 MHz, long enough for the trim alarm's 4096-cycle span
    for name in ("16", "20"):
        listed.append(Case(
            f"lock_{name}", f"lock from power-up at {name}, cancelled mode, no alarm in 150 us",
            settings(name, 2, 150),
            [locks_in(2), no_flag("timeout_us", "time-out"), no_flag("alarm_us", "trim alarm"),
             no_flag("loss_us", "loss of lock")]))

    listed.append(Case(
        "lock_fraction_19+1/1024", "lock from power-up at 19 + 1/1024, fractional mode",
        settings("19+1/1024", 1, 40), [locks_in(1), no_flag("loss_us", "loss of lock")]))
    listed.append(Case(
        "lock_integer_19", "lock from power-up at 19, integer mode",
        {"n_int": 19, "frac": 0, "mode": 0, "run_us": 40},
        [locks_in(0), no_flag("loss_us", "loss of lock")]))

    # Band search with fb 40% fast and slow at the first trial band (band 8)
    n_total = 19 + 1 / 1024
    first = table.vco_mhz(8, table.vmid)
    for label, ratio in (("fast", 1.4), ("slow", 0.6)):
        scale = ratio * n_total * F_REF_MHZ / first
        listed.append(Case(
            f"band_fb_{label}", f"band search with fb 40% {label} at band 8 (oscillator x {scale:.3f})",
            settings("19+1/1024", 2, 40, vco_scale=f"{scale:.6f}"),
            [band_is_nearest(table, n_total, scale), locks_in(2)]))

    # Time-outs: an oscillator stuck at 600 MHz never locks
    listed.append(Case(
        "timeout_after_three", "oscillator stuck at 600 MHz, error after three time-outs",
        settings("19+1/1024", 2, 60, vco_force_mhz=600),
        [never_locks,
         lambda figures: need(figures["timeout_us"] >= 3 * TIMEOUT_US,
                              f"time-out error at {figures['timeout_us']:.2f} us, "
                              f"three time-outs take at least {3 * TIMEOUT_US} us")]))

    # Lock held, loss of lock at 1%, a loop 1% off at integer N
    listed.append(Case(
        "lock_held_2048", "lock held for 2048 reference cycles at 19 + 1/1024",
        settings("19+1/1024", 2, 75, hold_cycles=2048),
        [locks_in(2, 75 - 2048 / F_REF_MHZ), figure_equals("lock_rises", 1),
         no_flag("loss_us", "loss of lock")]))
    for mode, label in ((2, "cancelled"), (0, "integer")):
        base = settings("19+1/1024", mode, 40, fault_us=30, fault_vco_pct=1, fault_open=1)
        if mode == 0:
            base.update(n_int=19, frac=0)
        listed.append(Case(
            f"loss_1pct_{label}", f"loss of lock when the oscillator moves 1% with the pump open, {label} mode",
            base, [flag_between("loss_us", "loss of lock", 30.0, LOSS_WINDOW_US)]))
    listed.append(Case(
        "integer_1pct_off", "integer N with the oscillator held 1% fast never holds lock",
        {"n_int": 19, "frac": 0, "mode": 0, "run_us": 40, "vco_force_mhz": 760 * 1.01},
        [never_holds]))

    # Lock at and near integer N
    for name, mode in (("19", 1), ("19+2^-24", 1), ("19+2^-24", 2), ("20-2^-24", 2),
                       ("16+2^-24", 2)):
        listed.append(Case(
            f"near_integer_{name}_mode{mode}", f"lock at {name}, mode {mode}, trims held, no alarm",
            settings(name, mode, 150), [locks_in(mode), no_flag("alarm_us", "trim alarm"),
                                        trims_hold(32, 32)]))

    # Trim convergence from both rails, with oscillator noise
    gain_src, gain_snk = 0.96, 1.05
    for name in ("19+1/1024", "19.3719"):
        for source, sink in ((0, 63), (63, 0)):
            listed.append(Case(
                f"trim_{name}_from_{source}_{sink}",
                f"trims from {source} and {sink} at {name}, source half x {gain_src}, sink half x {gain_snk}",
                settings(name, 2, 8000, noise=1, gain_src=gain_src, gain_snk=gain_snk),
                [locks_in(2, TRIM_LOCK_US), trims_converge(table, gain_src, gain_snk, ("source", "sink")),
                 no_flag("alarm_us", "trim alarm")],
                commands=[(0, 3, source), (0, 4, sink)]))
    for preset in (0, 63):
        listed.append(Case(
            f"trim_19.5_from_{preset}_{preset}",
            f"trims from {preset} and {preset} at 19.5, where the sum of the halves is observable",
            settings("19.5", 2, 2000, noise=1, gain_src=gain_src, gain_snk=gain_snk),
            [locks_in(2, TRIM_LOCK_US), trims_converge(table, gain_src, gain_snk, ("sum",)),
             no_flag("alarm_us", "trim alarm")],
            commands=[(0, 3, preset), (0, 4, preset)]))
    for name in ("16+2^-24", "20-2^-24", "20"):
        listed.append(Case(
            f"trim_hold_{name}", f"trims preset to 20 and 44 hold at {name}, no alarm",
            settings(name, 2, 200, noise=1), [locks_in(2), trims_hold(20, 44),
                                              no_flag("alarm_us", "trim alarm")],
            commands=[(0, 3, 20), (0, 4, 44)]))

    # Short odd-denominator fractions: no edge comes close enough for a sample
    # of the sum, so the trims are made at the word plus 2^-10 and then held
    gain_src_odd, gain_snk_odd = 0.96, 1.10
    for name in ("19.2", "19+1/3", "18+1/7", "19+1/33", "19+1/9", "19+1/15"):
        listed.append(Case(
            f"trim_odd_{name}",
            f"trims from 32 at {name}, source half x {gain_src_odd}, sink half x {gain_snk_odd}",
            settings(name, 2, ODD_RUN_US, noise=1, gain_src=gain_src_odd, gain_snk=gain_snk_odd),
            [locks_in(2, TRIM_LOCK_US),
             trims_converge(table, gain_src_odd, gain_snk_odd, ("source", "sink")),
             no_flag("alarm_us", "trim alarm"), figure_equals("trims_valid", 1),
             figure_equals("nearby", 0)]))

    # At 20 the nearby word lies below it
    listed.append(Case(
        "trim_nearby_20", f"trims from 32 at 20, trimmed at 20 - 2^-10, source half x {gain_src}, "
        f"sink half x {gain_snk}",
        settings("20", 2, NEARBY_20_RUN_US, noise=1, gain_src=gain_src, gain_snk=gain_snk),
        [locks_in(2, TRIM_LOCK_US), trims_converge(table, gain_src, gain_snk, ("source", "sink")),
         no_flag("alarm_us", "trim alarm"), figure_equals("trims_valid", 1),
         figure_equals("nearby", 0), figure_equals("register_n_int", 20),
         figure_equals("register_frac", 0)]))

    # The measured static extremes stacked: early/late offset of either sign,
    # down current 2.6% above up at every pump code, PFD reset 262 ps
    stacked = {"pfd_reset_ps": STACKED_RESET_PS}
    stacked.update({f"icp_dn_ua_c{code}": f"{table.get(f'icp_up_ua_c{code}') * STACKED_DOWN:.4f}"
                    for code in range(params.CODES)})
    stacked_table = table.with_values(stacked)
    for name in ("19+1/1024", "19.3719"):
        for offset in (STACKED_OFFSET_PS, -STACKED_OFFSET_PS):
            listed.append(Case(
                f"trim_stacked_{name}_offset_{offset:+g}",
                f"trims from 32 at {name} with early/late offset {offset:+g} ps, down x {STACKED_DOWN}, "
                f"PFD reset {STACKED_RESET_PS} ps, source half x {gain_src}, sink half x {gain_snk}",
                settings(name, 2, STACKED_RUN_US, noise=1, gain_src=gain_src, gain_snk=gain_snk),
                [locks_in(2, TRIM_LOCK_US),
                 halves_within(stacked_table, gain_src, gain_snk, STACKED_LIMIT_PCT),
                 no_flag("alarm_us", "trim alarm")],
                overrides={**stacked, "early_offset_ps": offset}))

    # The dither correlation of each half changes sign inside the trim range
    for half, figure in (("source", "gain_src"), ("sink", "gain_snk")):
        for gain, sign in ((0.8, 1), (1.2, -1)):
            listed.append(Case(
                f"correlation_{half}_{gain}",
                f"{half} half x {gain} with the trims held: its dither correlation is "
                f"{'positive' if sign > 0 else 'negative'}",
                settings("19+1/1024", 2, 1500, noise=1, trim_hold=1, **{figure: gain}),
                [locks_in(2), correlation_sign(half, sign)]))

    # A DAC half outside the trim range: the trim cannot converge
    for label, gains in (("sink_strong", {"gain_snk": 1.4}), ("source_weak", {"gain_src": 0.7})):
        listed.append(Case(
            f"trim_alarm_{label}", f"{label.replace('_', ' ')} DAC half (x {list(gains.values())[0]}) "
            "outside the trim range raises the alarm",
            settings("19+1/1024", 2, 10000, noise=1, **gains),
            [lambda figures: need(figures["alarm_us"] > 0, "no trim alarm")],
            alarm_case=True))

    # Refused writes keep the running setting and do not restart
    refused = [(25, 1, 21), (26, 1, 15), (27, 0, 3 | 4), (28, 1, 20)]
    listed.append(Case(
        "refused_writes", "n_int 21, 15 and 20 with a fraction, and mode 3, written in lock at 19 + 1/1024",
        settings("19+1/1024", 2, 40), [
            flag_between("range_error_us", "range error", 25.0, 1.0),
            locks_in(2), figure_equals("lock_rises", 1), figure_equals("register_n_int", 19),
            figure_equals("register_frac", frac_of(1 / 1024)), figure_equals("register_ctrl", 6)],
        commands=refused))
    listed.append(Case(
        "refused_fraction_at_20", "a nonzero fraction written in lock at 20",
        settings("20", 2, 40), [
            flag_between("range_error_us", "range error", 25.0, 1.0),
            locks_in(2), figure_equals("lock_rises", 1), figure_equals("register_n_int", 20),
            figure_equals("register_frac", 0)],
        commands=[(25, 2, 100)]))

    for case in listed:
        case.checks.append(no_assertions)
    return listed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="*", default=None, help="case names to run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", help="gate netlist of coufrac_ctrl in place of the RTL")
    options = parser.parse_args()

    table = params.read(PARAMS)
    selected = cases(table)
    if options.only:
        selected = [case for case in selected if case.name in options.only]
        if not selected:
            raise SystemExit("no case matches --only")

    folder = BUILD if options.netlist is None else ROOT / "build" / "logic-netlist"
    binary = build(options.netlist, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda case: run_case(binary, case, folder), selected))
    print("\n".join(report(results)))


def report(results, listed=None):
    """One line a case with its figures, then the totals.

    A listed case whose checks fail is a listed miss. A run that stopped or
    printed no figures fails whether it is listed or not.
    """
    listed = LISTED_MISSES if listed is None else listed
    lines = []
    failures = 0
    misses = 0
    alarm_cases = 0
    cpu_total = 0.0
    for case, figures, problems, cpu in results:
        cpu_total += cpu
        ran = problems is None
        if ran:
            problems = []
            for check in case.checks:
                try:
                    reason = check(figures)
                except KeyError as missing:
                    reason = f"figure {missing} not printed"
                if reason:
                    problems.append(reason)
        shown = ", ".join(f"{name} {figures[name]:g}" for name in SHOWN
                          if figures and name in figures and figures[name] != -1)
        if problems and ran and case.name in listed:
            misses += 1
            lines.append(f"case {case.name}: listed miss ({listed[case.name]}), {'; '.join(problems)}")
        elif problems:
            failures += 1
            lines.append(f"case {case.name}: failed, {'; '.join(problems)}")
        else:
            if case.alarm_case:
                alarm_cases += 1
            lines.append(f"case {case.name}: passed")
        lines.append(f"    {case.about}; {shown}; {cpu:.1f} CPU s")

    lines.append(f"cases = {len(results)}")
    lines.append(f"cpu_s = {cpu_total:.1f}")
    lines.append(f"failures = {failures}")
    lines.append(f"listed_misses = {misses}")
    lines.append(f"trim_alarm_cases = {alarm_cases}")
    return lines

if __name__ == "__main__":
    main()
