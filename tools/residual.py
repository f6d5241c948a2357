#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# residual.py    residual phase error of the closed loop
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Measurement constants
# ------------------------------------------------------------------------------

BAND           = 75e-12   # settling band, s
WINDOW_EDGES   = 20       # reference cycles before the step
RATIO_MIN      = 8        # divider range
RATIO_MAX      = 31
REFERENCE_SPAN = 0.10     # allowed spread of reference intervals
RUN_TOLERANCE  = 1e-9     # waveform end against the run's length, s
UNSETTLED      = 10e-6    # settle time of a loop still outside the band at its end, s


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def _lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    lines = text.splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")
    for number, line in enumerate(lines, 1):
        if not line.split():
            raise ValueError(f"{path}:{number}: empty line")
    return path, lines


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, keyed "time" and by names.

    Both layouts are read: time before every vector, and one time column
    (wr_singlescale). A header line of vector names (wr_vecnames) is
    optional. Columns are taken by position, so names follow the order of
    the vectors in the wrdata command.
    """
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"read_wrdata: bad column names {names}")
    path, lines = _lines(path)

    # optional header
    rows = [line.split() for line in lines]
    first = 1
    header = None
    if not any(_is_number(field) for field in rows[0]):
        header = rows.pop(0)
        first = 2
    if not rows:
        raise ValueError(f"{path}: header but no data")

    # layout
    width = len(rows[0])
    if width == 2 * len(names):
        value_columns = list(range(1, width, 2))
    elif width == len(names) + 1:
        value_columns = list(range(1, width))
    else:
        raise ValueError(f"{path}:{first}: {width} columns, expected "
                         f"{2 * len(names)} (time before each of {names}) "
                         f"or {len(names) + 1} (one time column)")
    if header is not None and len(header) != width:
        raise ValueError(f"{path}:1: header has {len(header)} names "
                         f"for {width} columns")
    for offset, row in enumerate(rows):
        if len(row) != width:
            raise ValueError(f"{path}:{first + offset}: garbled line, "
                             f"{len(row)} columns instead of {width}")

    # values
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for offset, row in enumerate(rows):
            for field in row:
                if not _is_number(field):
                    raise ValueError(f"{path}:{first + offset}: garbled "
                                     f"line, '{field}' is not a number") from None
        raise
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise ValueError(f"{path}:{first + int(np.argmax(bad))}: "
                         f"value is not finite")

    # time columns
    time_columns = [column for column in range(width)
                    if column not in value_columns]
    time = data[:, 0]
    split = (data[:, time_columns] != time[:, None]).any(axis=1)
    if split.any():
        raise ValueError(f"{path}:{first + int(np.argmax(split))}: "
                         f"time columns disagree")
    backward = np.diff(time) < 0
    if backward.any():
        raise ValueError(f"{path}:{first + 1 + int(np.argmax(backward))}: "
                         f"time runs backwards")
    if len(time) < 2:
        raise ValueError(f"{path}: fewer than two time points")

    columns = {"time": time}
    for name, column in zip(names, value_columns):
        columns[name] = data[:, column]
    return columns


def read_logic_log(path):
    """fb indices, ratios and D from the co-simulated logic's log."""
    path, lines = _lines(path)
    indices, ratios, d_values = [], [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        where = f"{path}:{number}"

        # code lines are not used
        if fields[0] == "code":
            if len(fields) != 3:
                raise ValueError(f"{where}: garbled line, code needs "
                                 f"index and value")
            continue
        if fields[0] != "fb" or len(fields) != 4:
            raise ValueError(f"{where}: garbled line '{line.strip()}'")

        try:
            index = int(fields[1])
            ratio = int(fields[2])
            d_value = float(fields[3])
        except ValueError:
            raise ValueError(f"{where}: garbled line '{line.strip()}'") from None
        if not np.isfinite(d_value):
            raise ValueError(f"{where}: D is not finite")
        if not RATIO_MIN <= ratio <= RATIO_MAX:
            raise ValueError(f"{where}: ratio {ratio} outside "
                             f"{RATIO_MIN} to {RATIO_MAX}")
        if index != len(indices):
            raise ValueError(f"{where}: fb index {index}, expected "
                             f"{len(indices)}")
        indices.append(index)
        ratios.append(ratio)
        d_values.append(d_value)

    if not indices:
        raise ValueError(f"{path}: no fb lines")
    return np.array(indices), np.array(ratios), np.array(d_values)


def read_dac_codes(path):
    """DAC code that serves each fb edge's next edge, from the logic's log.

    dac_code latches a code on each falling reference edge and the DAC
    delivers it at the next fb edge, so the code that follows fb line k in
    the log serves fb edge k + 1, the edge that D of line k predicts. The
    log may put a code before the first fb line; the last fb line may have
    none after it. Returns one code for each fb line that has one after it.
    """
    path, lines = _lines(path)
    codes, waiting = [], 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields[0] == "fb":
            waiting += 1
        elif fields[0] == "code":
            try:
                if len(fields) != 3:
                    raise ValueError
                code = int(fields[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled line '{line.strip()}'") from None
            if waiting > 1:
                raise ValueError(f"{path}:{number}: two fb lines without a code between them")
            if waiting == 1:
                codes.append(code)
            waiting = 0
        else:
            raise ValueError(f"{path}:{number}: garbled line '{line.strip()}'")
    if not codes:
        raise ValueError(f"{path}: no code after an fb line")
    return np.array(codes)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def _vector(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty list of values")
    if not np.isfinite(values).all():
        raise ValueError(f"{name}: value {int(np.argmax(~np.isfinite(values)))} "
                         f"is not finite")
    return values


def _edge_times(values, name):
    values = _vector(values, name)
    if (np.diff(values) <= 0).any():
        raise ValueError(f"{name}: edge times are not increasing")
    return values


def rising_edges(t, v, threshold, name="signal"):
    """Times at which v rises through threshold, interpolated linearly."""
    t = _vector(t, f"{name} time")
    v = _vector(v, name)
    if t.size != v.size or t.size < 2:
        raise ValueError(f"{name}: {t.size} time points for {v.size} values")
    if (np.diff(t) < 0).any():
        raise ValueError(f"{name}: time runs backwards")
    if not np.isfinite(threshold):
        raise ValueError(f"{name}: threshold is not finite")

    below = v < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    if index.size == 0:
        raise ValueError(f"{name}: no rising edge through {threshold:g} V")
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------

def _tap_scatter(intervals, ratios):
    """Mean step of the tap period from one fb interval to the next.

    Steps between neighbours leave out the slow drift of a loop that is still
    pulling in, which would otherwise hide a log paired one edge off.
    """
    tap = intervals / ratios
    return np.mean(np.abs(np.diff(tap)) / tap[1:])


def residuals(ref_edges, fb_edges, ratios, d_values):
    """Residual phase error at each fb edge after the first, in seconds.

    Returns the fb edge times and (t_fb - t_ref) - D * tVCO, where t_ref is
    the nearest reference edge, D is logged at the previous fb edge and
    tVCO is the previous interval divided by its ratio.
    """
    ref = _edge_times(ref_edges, "reference edges")
    fb = _edge_times(fb_edges, "fb edges")
    ratios = _vector(ratios, "ratios")
    d_values = _vector(d_values, "D values")
    if ratios.size != d_values.size:
        raise ValueError(f"{ratios.size} ratios for {d_values.size} D values")

    # log against waveform
    if abs(ratios.size - fb.size) > 1:
        raise ValueError(f"logic log has {ratios.size} fb edges, the "
                         f"waveform {fb.size}, which must agree within one")
    count = min(ratios.size, fb.size)
    if count < 4:
        raise ValueError(f"only {count} fb edges")
    fb = fb[:count]
    ratios = ratios[:count]
    d_values = d_values[:count]

    # The divider counts exactly the logged ratio, so the tap period is
    # steadiest when the log and the edges are paired correctly. A log one
    # edge early or late scatters it by the modulator's swing.
    intervals = np.diff(fb)
    aligned = _tap_scatter(intervals[1:-1], ratios[1:-2])
    early = _tap_scatter(intervals[1:-1], ratios[:-3])
    late = _tap_scatter(intervals[1:-1], ratios[2:-1])
    if aligned > min(early, late):
        raise ValueError(f"tap period scatters {aligned:.2%} with the log "
                         f"as paired and {min(early, late):.2%} with it "
                         f"shifted one edge, so the log and the fb edges "
                         f"are misaligned")

    # reference
    if ref.size < 2:
        raise ValueError(f"only {ref.size} reference edges")
    ref_intervals = np.diff(ref)
    period = np.median(ref_intervals)
    irregular = np.abs(ref_intervals / period - 1) > REFERENCE_SPAN
    if irregular.any():
        at = int(np.argmax(irregular))
        raise ValueError(f"reference interval of {ref_intervals[at] * 1e9:.3f} "
                         f"ns at {ref[at] * 1e9:.3f} ns, median "
                         f"{period * 1e9:.3f} ns")

    # nearest reference edge
    times = fb[1:]
    after = np.clip(np.searchsorted(ref, times), 1, ref.size - 1)
    nearest = np.where(times - ref[after - 1] <= ref[after] - times,
                       ref[after - 1], ref[after])

    # An fb edge beyond the reference record may have lost its own edge.
    covered = (times >= ref[0] - period / 2) & (times <= ref[-1] + period / 2)

    tap = intervals / ratios[:-1]
    residual = (times - nearest) - d_values[:-1] * tap
    return times[covered], residual[covered]


def summary(times, residual, run_length, step_time=None):
    """settle_ns, residual_pp_ps and mean_ps of a residual sequence."""
    times = _edge_times(times, "residual times")
    residual = _vector(residual, "residual")
    if times.size != residual.size:
        raise ValueError(f"{times.size} times for {residual.size} residuals")
    if not np.isfinite(run_length) or run_length <= 0:
        raise ValueError(f"run length {run_length} is not positive")
    if times[-1] > run_length:
        raise ValueError(f"edge at {times[-1] * 1e9:.3f} ns, after the run's "
                         f"length of {run_length * 1e9:.3f} ns")
    end = run_length
    if step_time is not None:
        if not np.isfinite(step_time) or not 0 < step_time < run_length:
            raise ValueError(f"step at {step_time} s is outside the run")
        end = step_time

    # window before the step
    before = times < end
    if before.sum() < WINDOW_EDGES:
        raise ValueError(f"{before.sum()} fb edges before {end * 1e9:.3f} ns, "
                         f"the window needs {WINDOW_EDGES}")
    times = times[before]
    window = residual[before][-WINDOW_EDGES:]
    mean = window.mean()
    centred = residual[before] - mean

    # Last edge outside the band. A loop still outside at the end of the
    # window has not settled within the run, which says nothing of when it
    # would, so it gets a figure above any settling limit and any run length.
    outside = np.flatnonzero(np.abs(centred) > BAND)
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == times.size - 1:
        settle = UNSETTLED
    else:
        settle = times[outside[-1]]

    return {"settle_ns":      settle * 1e9,
            "residual_pp_ps": np.ptp(window) * 1e12,
            "mean_ps":        mean * 1e12}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Residual phase error of the closed loop.")
    parser.add_argument("--wrdata", required=True,
                        help="wrdata file of the reference then fb")
    parser.add_argument("--log", required=True, help="logic log")
    parser.add_argument("--run-ns", required=True, type=float)
    parser.add_argument("--step-ns", type=float)
    parser.add_argument("--vdd", required=True, type=float)
    args = parser.parse_args(argv)

    try:
        if not args.vdd > 0:
            raise ValueError(f"vdd {args.vdd} is not positive")
        run_length = args.run_ns * 1e-9
        step_time = None if args.step_ns is None else args.step_ns * 1e-9

        wave = read_wrdata(args.wrdata, ("ref", "fb"))
        if abs(wave["time"][-1] - run_length) > RUN_TOLERANCE:
            raise ValueError(f"{args.wrdata}: ends at "
                             f"{wave['time'][-1] * 1e9:.3f} ns, the run's "
                             f"length is {args.run_ns:g} ns")
        threshold = args.vdd / 2
        ref_edges = rising_edges(wave["time"], wave["ref"], threshold, "ref")
        fb_edges = rising_edges(wave["time"], wave["fb"], threshold, "fb")

        _, ratios, d_values = read_logic_log(args.log)
        times, residual = residuals(ref_edges, fb_edges, ratios, d_values)
        figures = summary(times, residual, run_length, step_time)
    except ValueError as error:
        print(f"residual: {error}", file=sys.stderr)
        return 1

    print(f"settle_ns = {figures['settle_ns']:.3f}")
    print(f"residual_pp_ps = {figures['residual_pp_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
