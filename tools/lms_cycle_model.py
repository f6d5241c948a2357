#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lms_cycle_model.py    reference-cycle model of the DAC gain trim
# ------------------------------------------------------------------------------
# The modulator, dither and code follow rtl/mash2.sv and rtl/dac_code.sv bit
# for bit. The loop is a type-II reference-cycle model with the gains of the
# design review (0.217 and 0.0105 a cycle) and a random walk of VCO phase.
# Phases are in VCO cycles, positive when fb is late.

import argparse
import sys

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

ONE          = 1 << 24         # D units a VCO cycle
HALF         = ONE // 2
DAC_UNIT     = 1 << 19         # D units a code step
LFSR_SEED    = 0x2B6D
CODE_LIMIT   = 48

PROPORTIONAL = 0.217           # loop gains a reference cycle
INTEGRAL     = 0.0105
NOISE_PS     = 1.5             # VCO phase noise a reference cycle, rms
F_REF        = 40e6

TRIM_STEP    = 1.0 / 160.0     # gain a trim code, pump_dac's binary trim
TRIM_NOMINAL = 32
TRIM_MAX     = 63

SPILL        = ONE // 32       # other half's share of one unit, at most
SUM_SPAN     = ONE // 4        # D_mash span of two-half samples
CANDIDATE    = ONE // 16       # D_mash distance from 1/2 that can qualify
OWN_SPAN     = ONE // 128      # own predicted error of a common-mode sample
FAST_SAMPLES = 8               # samples a step, first FAST_STEPS steps
SLOW_SAMPLES = 64
FAST_STEPS   = 64
RAIL_STEPS   = 256             # decisions near a rail a judgement
RAIL_PUSH    = 16              # net decisions towards the rail that alarm
NEAR_LOW     = 3               # within three steps of a rail
NEAR_HIGH    = TRIM_MAX - 3
SILENT_SPAN  = 4096            # reference cycles without a sample
CARRY_SHARE  = 0.10            # share of cycles carrying code

# Native gain errors of the halves at trim 32, unequal so that the halves can
# be told apart.
NATIVE_SOURCE = -0.04
NATIVE_SINK   = +0.06

MEAN_LIMIT  = 0.015            # settled error, mean of the last quarter
WORST_LIMIT = 0.04             # and its worst

WORDS = [
    ("19 + 1/1024",      19, 1 << 14),
    ("19.5",             19, 1 << 23),
    ("19.3719",          19, round(0.3719 * ONE)),
    ("16 + 2^-24",       16, 1),
    ("19 + 1 - 2^-24",   19, ONE - 1),
    ("20",               20, 0),
]

# ------------------------------------------------------------------------------
# Modulator, dither and code
# ------------------------------------------------------------------------------

def modulator(fraction, cycles, dither):
    """D, D_mash, p and code c of each edge, as the RTL issues them."""
    first = second = carry_two = previous_p = d = 0
    lfsr = LFSR_SEED
    error = 0
    d_out = np.empty(cycles, dtype=np.int64)
    p_out = np.empty(cycles, dtype=np.int64)
    c_out = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):
        first_total = first + fraction
        carry_one, first = first_total >> 24, first_total & (ONE - 1)
        second_total = second + first
        carry_new, second = second_total >> 24, second_total & (ONE - 1)
        p = (lfsr >> 14) & 1 if dither else 0
        offset = carry_one + carry_new - carry_two + p - previous_p
        carry_two, previous_p = carry_new, p
        if dither:
            lfsr = ((lfsr << 1) & 0x7FFF) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)
        d += offset * ONE - fraction

        # first-order error feedback, units of 2^-19
        value = d - 16 * DAC_UNIT + error
        code = min(max((value + DAC_UNIT // 2) >> 19, -CODE_LIMIT), CODE_LIMIT)
        error = min(max(value - code * DAC_UNIT, -DAC_UNIT // 2), DAC_UNIT // 2 - 1)

        d_out[n], p_out[n], c_out[n] = d, p, code
    return d_out, p_out, c_out


def sample_class(d_mash):
    """Which accumulator a sample whose edge two back had this D_mash feeds.

    Near D_mash = +1/2 the dither moves that code between about 0
    and +32, so the sink half alone carries it (the source half at most one
    unit), and near -1/2 the source half. Near 0 it moves the code from about
    -16 to +16, so the sample sees both halves at nearly equal weights.
    """
    if d_mash >= HALF - SPILL:
        return "sink"
    if d_mash <= -HALF + SPILL:
        return "source"
    if -SUM_SPAN <= d_mash <= SUM_SPAN:
        return "sum"
    return None


def candidate(d_mash):
    """An edge at which some dither value gives abs(c) <= 1."""
    return abs(abs(d_mash) - HALF) <= CANDIDATE

# ------------------------------------------------------------------------------
# Sign-sign accumulator
# ------------------------------------------------------------------------------

class Accumulator:
    def __init__(self):
        self.total = 0
        self.samples = 0
        self.steps = 0

    def fast(self, near=False):
        """Near a rail the fast rate holds, so that a trim that cannot converge
        is judged in milliseconds."""
        return self.steps < FAST_STEPS or near

    def clear(self):
        self.total = self.samples = 0

    def take(self, product, near=False):
        """Add one sign product, return the step (-1, 0, +1) when one is due,
        at the sample bound or beyond it."""
        self.total += product
        self.samples += 1
        due = FAST_SAMPLES if self.fast(near) else SLOW_SAMPLES
        if self.samples < due:
            return None
        step = (self.total > 0) - (self.total < 0)
        self.total = self.samples = 0
        self.steps += 1
        return step

# ------------------------------------------------------------------------------
# Loop with trim
# ------------------------------------------------------------------------------

def offset_vote(early, own_error):
    """Early bit less the side that the edge's own predicted error puts it on.

    +1 or +2 for a late edge that was due early or on time, -1 or -2 for an
    early one due late or on time, 0 where the bit shows the predicted side.
    """
    late = -1 if early else 1
    expected = (own_error > 0) - (own_error < 0)
    return late - expected


def run(integer, fraction, cycles, trims, seed, f_vco=None, lms=True, fixed_errors=None,
        flop_offset_ps=0.0, native=(NATIVE_SOURCE, NATIVE_SINK), kick_ps=0.0):
    """Run the loop in cancelled mode, return the trims and statistics."""
    f_vco = f_vco or F_REF * (integer + fraction / ONE)
    noise = NOISE_PS * 1e-12 * f_vco

    # Dither only where some edge can qualify.
    d_plain, _, _ = modulator(fraction, min(cycles, 1 << 16), False)
    dither = any(candidate(int(value)) for value in d_plain)
    d, p, code = modulator(fraction, cycles, dither)
    d_mash = d - p * ONE

    rng = np.random.default_rng(seed)
    walk = rng.standard_normal(cycles) * noise

    trim = {"source": trims[0], "sink": trims[1]}
    common = Accumulator()
    difference = Accumulator()
    rail_decisions = {"source": 0, "sink": 0}
    rail_push = {"source": 0, "sink": 0}
    heard = {"source": False, "sink": False}
    heard_any = False
    carried = {"source": 0, "sink": 0}
    rates = (True, True)
    window = 0
    alarm = False
    counts = {"source": 0, "sink": 0, "sum": 0, "qualifying": 0, "common": 0}
    products = {name: [] for name in ("source", "sink", "sum")}
    history = []

    def gain_error(half):
        if fixed_errors is not None:
            return fixed_errors[half]
        own = native[0] if half == "source" else native[1]
        return (1 + own) * (1 + (trim[half] - TRIM_NOMINAL) * TRIM_STEP) - 1

    def near(half):
        return trim[half] <= NEAR_LOW or trim[half] >= NEAR_HIGH

    def judge_rail(half, move):
        """Every RAIL_STEPS decisions near a rail, alarm on a net push towards it.

        Noise steps a trim at a rail off it now and then, so single steps
        away do not clear the count.
        """
        if not near(half):
            return False
        direction = (move > 0) - (move < 0)
        rail_decisions[half] += 1
        rail_push[half] += -direction if trim[half] <= NEAR_LOW else direction
        if rail_decisions[half] < RAIL_STEPS:
            return False
        raised = rail_push[half] >= RAIL_PUSH
        rail_decisions[half] = rail_push[half] = 0
        return raised

    flop_offset = flop_offset_ps * 1e-12 * f_vco
    kick = kick_ps * 1e-12 * f_vco
    theta = integral = 0.0
    for n in range(cycles):
        offset = d[n] / ONE - 0.5
        c = int(code[n])
        early = theta + offset + flop_offset < 0

        # A change of rate of either accumulator clears both counters.
        near_any = near("source") or near("sink")
        now = (common.fast(near_any), difference.fast(near_any))
        if lms and now != rates:
            common.clear()
            difference.clear()
        rates = now

        # The dither two edges back steps the sum of the halves, the static
        # offset their difference. One edge back the pump-before-DAC kick
        # read as a weak sink half on sink samples and a strong source half
        # on source samples, and the loop's integrator takes up its mean
        # without a static phase offset.

        if lms and dither and n > 1 and abs(c) <= 1:
            counts["qualifying"] += 1
            own_error = int(d[n]) - HALF
            moves = []
            kind = sample_class(int(d_mash[n - 2]))
            if kind is not None:
                counts[kind] += 1
                product = (1 if early else -1) * (1 if p[n - 2] else -1)
                products[kind].append(product)
                if abs(own_error) <= OWN_SPAN:
                    counts["common"] += 1
                    step = common.take(product, near_any)
                    if step is not None:
                        moves.append((step, step))
            step = difference.take(offset_vote(early, own_error), near_any)
            if step is not None:
                moves.append((step, -step))
            if moves:
                net = {"source": sum(move[0] for move in moves),
                       "sink": sum(move[1] for move in moves)}
                for half, move in net.items():
                    alarm |= judge_rail(half, move)
                    trim[half] = min(max(trim[half] + move, 0), TRIM_MAX)

        # no-sample alarm, only for a half that carries code, with or without
        # the dither: a half is heard when an edge within one code follows one
        # of its codes, and a span with no such edge is not judged
        if lms:
            window += 1
            carried["sink"] += c > 0
            carried["source"] += c < 0
            if n > 0 and abs(c) <= 1:
                heard_any = True
                before = int(code[n - 1])
                if before:
                    heard["sink" if before > 0 else "source"] = True
            if window == SILENT_SPAN:
                for half in carried:
                    if heard_any and carried[half] > CARRY_SHARE * SILENT_SPAN and not heard[half]:
                        alarm = True
                    carried[half] = 0
                    heard[half] = False
                heard_any = False
                window = 0

        # loop
        half = "sink" if c > 0 else "source"
        charge = theta + offset - (1 + gain_error(half)) * c / 32 if c else theta + offset
        # The pump's charge rests on C2 before the DAC's opposite charge, so
        # the oscillator gains a phase quadratic in the code, kick_ps at a
        # code of 32 (architecture, quantization-error cancellation).
        theta += -PROPORTIONAL * charge - integral + walk[n] - kick * (c / 32) ** 2
        integral += INTEGRAL * charge

        if n % 1024 == 1023:
            history.append((n + 1, gain_error("source"), gain_error("sink")))

    return {
        "dither": dither,
        "trim": trim,
        "errors": (gain_error("source"), gain_error("sink")),
        "counts": counts,
        "alarm": alarm,
        "history": history,
        "correlation": {name: (float(np.mean(values)) if values else None)
                        for name, values in products.items()},
    }

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def settled(result):
    """Mean and worst error of each half over the last quarter of the run."""
    tail = result["history"][-max(len(result["history"]) // 4, 1):]
    source = np.array([entry[1] for entry in tail])
    sink = np.array([entry[2] for entry in tail])
    return (float(source.mean()), float(sink.mean()),
            float(np.abs(source).max()), float(np.abs(sink).max()))


def converged(result, observable):
    """Observable error within 1.5% on average and 4% at worst, last quarter."""
    if observable == "none":
        return True
    source_mean, sink_mean, source_worst, sink_worst = settled(result)
    if observable == "sum":
        sums = [(entry[1] + entry[2]) / 2 for entry in result["history"][-len(result["history"]) // 4:]]
        return abs(float(np.mean(sums))) <= MEAN_LIMIT and max(abs(value) for value in sums) <= WORST_LIMIT
    return (abs(source_mean) <= MEAN_LIMIT and abs(sink_mean) <= MEAN_LIMIT
            and source_worst <= WORST_LIMIT and sink_worst <= WORST_LIMIT)


def correlation(chosen, args):
    """Mean sign product of each class against the gain error of one half."""
    print(f"# {args.cycles} reference cycles a run, seed {args.seed}, the other half at 0%")
    print(f"{'word':<16} {'half':>6} {'error':>6} {'source':>7} {'sink':>7} {'sum':>7}")
    for index in chosen:
        label, integer, fraction = WORDS[index]
        for half in ("source", "sink"):
            for error in (-0.20, -0.10, 0.0, 0.10, 0.20):
                errors = {"source": 0.0, "sink": 0.0}
                errors[half] = error
                result = run(integer, fraction, args.cycles, (32, 32), args.seed,
                             fixed_errors=errors, flop_offset_ps=args.flop_offset_ps)
                means = [result["correlation"][name] for name in ("source", "sink", "sum")]
                cells = " ".join(f"{value:>+7.3f}" if value is not None else f"{'none':>7}"
                                 for value in means)
                print(f"{label:<16} {half:>6} {error:>+6.0%} {cells}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=400_000)
    parser.add_argument("--seed", type=int, default=20261220)
    parser.add_argument("--words", default="all", help="comma-separated word indices")
    parser.add_argument("--flop-offset-ps", type=float, default=0.0)
    parser.add_argument("--kick-ps", type=float, default=0.0,
                        help="phase gained at a code of 32 from the pump charge before the DAC's")
    parser.add_argument("--correlation", action="store_true",
                        help="mean products at fixed gain errors of one half instead")
    args = parser.parse_args(argv)
    if args.cycles < 1:
        parser.error("--cycles must be positive")

    chosen = range(len(WORDS)) if args.words == "all" else [int(i) for i in args.words.split(",")]
    if args.correlation:
        return correlation(chosen, args)
    failures = 0
    print(f"# {args.cycles} reference cycles a run, seed {args.seed}, native errors "
          f"source {NATIVE_SOURCE:+.1%}, sink {NATIVE_SINK:+.1%}, flop offset "
          f"{args.flop_offset_ps} ps, kick {args.kick_ps} ps; mean errors "
          f"over the last quarter")
    print(f"{'word':<16} {'start':>7} {'dither':>6} {'qual':>6} {'src':>5} {'snk':>5} {'sum':>5} "
          f"{'trim src':>8} {'trim snk':>8} {'mean src':>8} {'mean snk':>8} {'worst':>6} {'alarm':>5} "
          f"{'result':>6}")
    for index in chosen:
        label, integer, fraction = WORDS[index]
        for start in ((0, 0), (TRIM_MAX, TRIM_MAX), (0, TRIM_MAX), (TRIM_MAX, 0)):
            result = run(integer, fraction, args.cycles, start, args.seed,
                         flop_offset_ps=args.flop_offset_ps, kick_ps=args.kick_ps)
            counts = result["counts"]
            if not result["dither"]:
                observable = "none"
            elif counts["source"] == 0 and counts["sink"] == 0:
                observable = "sum"
            else:
                observable = "both"
            if observable == "none":
                ok = result["trim"] == {"source": start[0], "sink": start[1]} and not result["alarm"]
            else:
                ok = converged(result, observable) and not result["alarm"]
            failures += not ok
            source, sink, source_worst, sink_worst = settled(result)
            print(f"{label:<16} {str(start):>7} {str(result['dither']):>6} {counts['qualifying']:>6} "
                  f"{counts['source']:>5} {counts['sink']:>5} {counts['sum']:>5} "
                  f"{result['trim']['source']:>8} {result['trim']['sink']:>8} "
                  f"{source:>+8.2%} {sink:>+8.2%} {max(source_worst, sink_worst):>6.2%} "
                  f"{str(result['alarm']):>5} "
                  f"{('pass ' + observable) if ok else 'FAIL ' + observable:>6}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
