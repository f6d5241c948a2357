#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area.py    device area and estimated area of each cell
# ------------------------------------------------------------------------------
"""Device area of the hand-written cells and an estimate of their drawn area.

    python3 tools/area.py                   every cells/*.spice
    python3 tools/area.py cells/vco.spice   named files only

Areas are in um2. Standard cells and the fixed bipolar devices take their
footprint from the kit under $PDK_ROOT (or --pdk-root) at run time. A line
that cannot be read, an unknown model or a missing file stops the run with an
error and no table.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Layout factors
# ------------------------------------------------------------------------------

# Drawn area over device area for each kind. MOS device area is gate plus
# source and drain diffusion, so the factor covers poly end caps, diffusion
# and well spacing, taps and local routing. The kit's own logic cells, packed
# tighter than analog layout, are 1.6 to 3.1 times their active area. The kit
# footprints of standard cells and bipolars already hold their rings and rails.
FACTORS = {
    "mos":      3.0,    # spacing, wells, taps, routing
    "mim":      1.3,    # 0.84 um unit spacing, plate straps
    "res":      2.0,    # contact heads, spacing between folded legs
    "bjt":      1.2,    # well spacing to neighbours
    "std":      1.25,   # row utilisation of 80 %
}
KINDS = tuple(FACTORS)

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__nfet_03v3_nvt",
}
MIM_MODELS    = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
RES_MODEL     = "sky130_fd_pr__res_high_po"
RES_FIXED     = re.compile(r"^sky130_fd_pr__res_high_po_(\d)p(\d\d)$")
PNP_FIXED     = re.compile(r"^sky130_fd_pr__pnp_05v5_W\d+p\d+L\d+p\d+$")
STD_PREFIX    = "sky130_fd_sc_hd__"

CONTACTED_DIFFUSION = 0.29   # um, source or drain length when ad or as is absent
MAGIC_UNIT          = 0.01   # um, sky130A internal unit before magscale

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$")


class AreaError(Exception):
    """A cell or kit file that cannot be read."""


def number(text, where):
    """A SPICE number with its scale suffix, as a float."""
    match = NUMBER.match(text.lower())
    if not match:
        raise AreaError(f"{where}: '{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise AreaError(f"{where}: '{text}' is not finite")
    return value


# ------------------------------------------------------------------------------
# Kit footprints
# ------------------------------------------------------------------------------

class Kit:
    """Footprints read from the kit on first use."""

    def __init__(self, pdk_root):
        if not pdk_root:
            raise AreaError("PDK_ROOT is not set and no --pdk-root was given")
        self.library = Path(pdk_root) / "sky130A" / "libs.ref"
        if not self.library.is_dir():
            raise AreaError(f"{self.library}: no such kit library")
        self._cells = None
        self._bipolars = {}

    def standard_cell(self, name, where):
        if self._cells is None:
            self._cells = self._read_lef(self.library / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")
        if name not in self._cells:
            raise AreaError(f"{where}: {name} is not in the kit's standard-cell LEF")
        return self._cells[name]

    def bipolar(self, name, where):
        if name not in self._bipolars:
            layout = self.library / "sky130_fd_pr" / "mag" / (name.replace("__pnp", "__rf_pnp") + ".mag")
            self._bipolars[name] = self._read_mag(layout, name, where)
        return self._bipolars[name]

    @staticmethod
    def _read_lef(path):
        try:
            text = path.read_text()
        except OSError as error:
            raise AreaError(f"{path}: cannot read ({error.strerror})") from None
        cells = {}
        for macro, width, height in re.findall(
                r"^MACRO\s+(\S+)\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M | re.S):
            cells[macro] = float(width) * float(height)
        if not cells:
            raise AreaError(f"{path}: no MACRO with a SIZE")
        return cells

    @staticmethod
    def _read_mag(path, name, where):
        try:
            text = path.read_text()
        except OSError:
            raise AreaError(f"{where}: no kit layout {path} for {name}") from None
        if not re.search(rf"^string gencell {re.escape(name)}\s*$", text, re.M):
            raise AreaError(f"{path}: not the layout of {name}")
        scale = re.search(r"^magscale (\d+) (\d+)\s*$", text, re.M)
        unit = MAGIC_UNIT * (int(scale.group(1)) / int(scale.group(2)) if scale else 1.0)
        boxes = [tuple(map(int, box)) for box in
                 re.findall(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", text, re.M)]
        if not boxes:
            raise AreaError(f"{path}: no geometry")
        width = max(box[2] for box in boxes) - min(box[0] for box in boxes)
        height = max(box[3] for box in boxes) - min(box[1] for box in boxes)
        return width * unit * height * unit


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def logical_lines(path):
    """(line number, text) of each statement, continuations joined, comments cut."""
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise AreaError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise AreaError(f"{path}: not a text file") from None
    statements = []
    for number_, line in enumerate(raw, 1):
        line = re.split(r"\s\$|^\$|;", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise AreaError(f"{path}:{number_}: continuation with nothing before it")
            statements[-1][1] += " " + line[1:].strip()
        else:
            statements.append([number_, line.strip()])
    return [(number_, text) for number_, text in statements]


def split_device(text, where):
    """Nodes and model of an instance line, and its parameters."""
    fields = re.sub(r"\s*=\s*", "=", text).split()
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            key = key.lower()
            if not key or not value or key in parameters:
                raise AreaError(f"{where}: bad or repeated parameter '{field}'")
            parameters[key] = value
    seen_parameter = False
    for field in fields[1:]:
        if "=" in field:
            seen_parameter = True
        elif seen_parameter:
            raise AreaError(f"{where}: '{field}' after the parameters")
    if len(positional) < 2:
        raise AreaError(f"{where}: no model on the line")
    return positional[:-1], positional[-1], parameters


def multiplier(parameters, where):
    """Device count from m and mult, which must agree when both are given."""
    counts = {key: number(parameters[key], where) for key in ("m", "mult") if key in parameters}
    if len(set(counts.values())) > 1:
        raise AreaError(f"{where}: m and mult disagree ({counts['m']:g} and {counts['mult']:g})")
    count = next(iter(counts.values()), 1.0)
    if count <= 0 or count != int(count):
        raise AreaError(f"{where}: device count {count:g} is not a positive integer")
    return int(count)


def required(parameters, key, where):
    if key not in parameters:
        raise AreaError(f"{where}: no {key}")
    value = number(parameters[key], where)
    if value <= 0:
        raise AreaError(f"{where}: {key} must be positive")
    return value


def device_area(model, nodes, parameters, kit, where):
    """(kind, device area in um2) of one kit device, for its whole count."""
    count = multiplier(parameters, where)

    if model in MOS_MODELS:
        if len(nodes) != 4:
            raise AreaError(f"{where}: MOS needs 4 nodes, has {len(nodes)}")
        width = required(parameters, "w", where)
        length = required(parameters, "l", where)
        fingers = number(parameters.get("nf", "1"), where)
        if fingers < 1 or fingers != int(fingers):
            raise AreaError(f"{where}: nf must be a positive integer")
        default = CONTACTED_DIFFUSION * width * (fingers + 1) / (2 * fingers)
        drain = number(parameters["ad"], where) if "ad" in parameters else default
        source = number(parameters["as"], where) if "as" in parameters else default
        if drain < 0 or source < 0:
            raise AreaError(f"{where}: negative diffusion area")
        return "mos", count * (width * length + drain + source)

    if model in MIM_MODELS:
        if len(nodes) != 2:
            raise AreaError(f"{where}: MIM capacitor needs 2 nodes, has {len(nodes)}")
        return "mim", count * required(parameters, "w", where) * required(parameters, "l", where)

    fixed = RES_FIXED.match(model)
    if model == RES_MODEL or fixed:
        if len(nodes) != 3:
            raise AreaError(f"{where}: resistor needs 3 nodes, has {len(nodes)}")
        width = float(f"{fixed.group(1)}.{fixed.group(2)}") if fixed else required(parameters, "w", where)
        return "res", count * width * required(parameters, "l", where)

    if PNP_FIXED.match(model):
        if len(nodes) != 3:
            raise AreaError(f"{where}: bipolar needs 3 nodes, has {len(nodes)}")
        return "bjt", count * kit.bipolar(model, where)

    if model.startswith(STD_PREFIX):
        return "std", count * kit.standard_cell(model, where)

    raise AreaError(f"{where}: no area rule for model {model}")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

class Cell:
    """Own device area of one subcircuit by kind, and its instances of cells."""

    def __init__(self, name, source):
        self.name = name
        self.source = source
        self.area = dict.fromkeys(KINDS, 0.0)
        self.devices = dict.fromkeys(KINDS, 0)
        self.children = []      # (cell name, count, where)
        self.wire_ff = 0.0

    @property
    def device_total(self):
        return sum(self.area.values())

    @property
    def estimate(self):
        return sum(self.area[kind] * FACTORS[kind] for kind in KINDS)


def read_cells(paths, kit):
    """Every subcircuit of the files, keyed by name."""
    statements = []
    for path in paths:
        statements += [(path, line, text) for line, text in logical_lines(path)]

    defined = set()
    for path, line, text in statements:
        if text.lower().startswith(".subckt"):
            fields = text.split()
            if len(fields) < 2:
                raise AreaError(f"{path}:{line}: .subckt without a name")
            defined.add(fields[1])

    cells = {}
    current = None
    for path, line, text in statements:
        where = f"{path}:{line}"
        keyword = text.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current.name}")
            name = text.split()[1]
            if name in cells:
                raise AreaError(f"{where}: {name} defined twice")
            current = cells[name] = Cell(name, path)
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends without .subckt")
            current = None
        elif keyword == ".end":
            continue
        elif keyword.startswith("."):
            raise AreaError(f"{where}: control line {keyword} in a cell file")
        elif current is None:
            raise AreaError(f"{where}: element outside a subcircuit")
        elif keyword[0] == "x":
            nodes, model, parameters = split_device(text, where)
            if model in defined:
                current.children.append((model, multiplier(parameters, where), where))
            else:
                kind, area = device_area(model, nodes, parameters, kit, where)
                current.area[kind] += area
                current.devices[kind] += multiplier(parameters, where)
        elif keyword[0] == "c":
            fields = text.split()
            if len(fields) != 4:
                raise AreaError(f"{where}: wire capacitor needs two nodes and a value")
            current.wire_ff += number(fields[3], where) * 1e15
        else:
            raise AreaError(f"{where}: no area rule for element {text.split()[0]}")
    if current is not None:
        raise AreaError(f"{current.source}: {current.name} has no .ends")
    if not cells:
        raise AreaError("no subcircuit in " + ", ".join(str(path) for path in paths))
    return cells


def totals(cells, name, trail=()):
    """Device area by kind of a cell with everything it instantiates."""
    if name in trail:
        raise AreaError(f"{name} instantiates itself through {' > '.join(trail)}")
    cell = cells[name]
    area = dict(cell.area)
    for child, count, _ in cell.children:
        below = totals(cells, child, trail + (name,))
        for kind in KINDS:
            area[kind] += count * below[kind]
    return area


def device_count(cells, name):
    """Kit devices of a cell with everything it instantiates."""
    cell = cells[name]
    return sum(cell.devices.values()) + sum(count * device_count(cells, child)
                                            for child, count, _ in cell.children)


def estimate(area):
    return sum(area[kind] * FACTORS[kind] for kind in KINDS)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = ("mos", "mim", "res", "bjt", "std")


def report(cells):
    """Table rows: each cell alone, then each parent with its blocks."""
    rows = []
    for name in sorted(cells):
        rows.append((name, sum(cells[name].devices.values()), cells[name].area))
    for name in sorted(cells):
        if cells[name].children:
            rows.append((f"{name} with blocks", device_count(cells, name), totals(cells, name)))
    header = f"{'cell':<26}{'devices':>8}" + "".join(f"{kind + '_um2':>12}" for kind in COLUMNS) \
        + f"{'device_um2':>13}{'estimate_um2':>14}"
    lines = [header]
    for name, count, area in rows:
        lines.append(f"{name:<26}{count:>8}" + "".join(f"{area[kind]:>12.1f}" for kind in COLUMNS)
                     + f"{sum(area.values()):>13.1f}{estimate(area):>14.1f}")
    lines.append("factors " + ", ".join(f"{kind} {FACTORS[kind]:g}" for kind in KINDS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="*", type=Path, help="cell files, default cells/*.spice")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="kit root, default $PDK_ROOT")
    arguments = parser.parse_args(argv)

    files = arguments.files or sorted((ROOT / "cells").glob("*.spice"))
    try:
        if not files:
            raise AreaError("no cell files")
        kit = Kit(arguments.pdk_root)
        print(report(read_cells(files, kit)))
    except AreaError as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
