# ------------------------------------------------------------------------------
# params.py    reader of the model parameter file
# ------------------------------------------------------------------------------
"""Reads the "name = value" parameter file of the block models.

The rules are the harness's own: '#' starts a comment, every other line is
one name and one number, a name appears once, and every name the models read
must be present. Anything else raises ValueError.
"""

import pathlib
import re

BANDS = 16
POINTS = 5
CODES = 16

SCALARS = [
    "vdd_v", "f_ref_hz", "r_ohm", "c1_f", "c2_f", "vmid_v",
    "dac_unit_ratio", "trim_step_pct", "pfd_reset_ps", "pfd_min_pulse_ps",
    "div_fb_delay_ps", "div_pre_delay_ps", "window_cycles", "window_centre_cycles",
    "early_offset_ps", "vco_noise_dbc_1mhz", "vco_flicker_corner_hz", "icp_noise_a_rthz",
]
NAMES = (
    SCALARS
    + [f"vco_vctrl_v{point}" for point in range(POINTS)]
    + [f"vco_mhz_b{band}_v{point}" for band in range(BANDS) for point in range(POINTS)]
    + [f"icp_up_ua_c{code}" for code in range(CODES)]
    + [f"icp_dn_ua_c{code}" for code in range(CODES)]
)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Parameters:
    def __init__(self, values, source):
        self.values = values
        self.source = source
        self.vmid = values["vmid_v"]
        self.vctrl = [values[f"vco_vctrl_v{point}"] for point in range(POINTS)]
        if any(high <= low for low, high in zip(self.vctrl, self.vctrl[1:])):
            raise ValueError(f"{source}: vco_vctrl points must rise")

    def get(self, name):
        return self.values[name]

    def with_values(self, overrides):
        """A copy with the named values replaced, each name already present."""
        unknown = [name for name in overrides if name not in self.values]
        if unknown:
            raise ValueError(f"{self.source}: {', '.join(unknown)} unknown")
        values = dict(self.values)
        values.update({name: float(value) for name, value in overrides.items()})
        return Parameters(values, self.source)

    def vco_mhz(self, band, vctrl):
        """Linear between the five points, flat outside them, as the model."""
        curve = [self.values[f"vco_mhz_b{band}_v{point}"] for point in range(POINTS)]
        vctrl = min(max(vctrl, self.vctrl[0]), self.vctrl[-1])
        segment = 0
        for point in range(1, POINTS - 1):
            if vctrl > self.vctrl[point]:
                segment = point
        low, high = self.vctrl[segment], self.vctrl[segment + 1]
        return curve[segment] + (curve[segment + 1] - curve[segment]) * (vctrl - low) / (high - low)

    def icp_up(self, code):
        return self.values[f"icp_up_ua_c{code}"] * 1e-6

    def icp_dn(self, code):
        return self.values[f"icp_dn_ua_c{code}"] * 1e-6


def read(path):
    path = pathlib.Path(path)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ValueError(f"{path} line {number} is not 'name = value': {line}")
        name, text = (part.strip() for part in line.split("=", 1))
        if not name or not NUMBER.fullmatch(text):
            raise ValueError(f"{path} line {number} has no number: {line}")
        if name in values:
            raise ValueError(f"{path} line {number} repeats {name}")
        values[name] = float(text)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: {', '.join(missing[:5])} missing")
    return Parameters(values, path)
