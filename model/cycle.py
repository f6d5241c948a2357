# ------------------------------------------------------------------------------
# cycle.py    reference-cycle sequences of the modulator and DAC
# ------------------------------------------------------------------------------
"""D, D_mash, dither and DAC code of every fb edge, as rtl/mash2.sv and
rtl/dac_code.sv issue them, and the time-error sequences the budget uses.

Phases are in VCO cycles, positive when fb is late.
"""

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

ONE        = 1 << 24           # D units a VCO cycle
DAC_SHIFT  = 19                # D units of one code step, 2^19 = 1/32 cycle
DAC_UNIT   = 1 << DAC_SHIFT
HALF_CODE  = 16 * DAC_UNIT     # the code's constant half cycle
CODE_LIMIT = 48
ERROR_HIGH = (1 << 18) - 1
ERROR_LOW  = -(1 << 18)
LFSR_SEED  = 0x2B6D


# ------------------------------------------------------------------------------
# Modulator and code
# ------------------------------------------------------------------------------

def modulator(fraction, cycles, dither):
    """D, D_mash and p of each edge (D in 2^-24 cycles), MASH 1-1 with dither."""
    if not 0 <= fraction < ONE or cycles < 1:
        raise ValueError("fraction must be 0 to 2^24 - 1 and cycles at least 1")
    first = second = second_carry = p = d = 0
    lfsr = LFSR_SEED
    d_out = np.empty(cycles, dtype=np.int64)
    p_out = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):
        first_total = first + fraction
        second_total = second + (first_total & (ONE - 1))
        dither_next = (lfsr >> 14) & 1 if dither else 0
        offset = (first_total >> 24) + (second_total >> 24) - second_carry + dither_next - p
        first, second = first_total & (ONE - 1), second_total & (ONE - 1)
        second_carry, p = second_total >> 24, dither_next
        d += offset * ONE - fraction
        if dither:
            lfsr = ((lfsr << 1) & 0x7FFF) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)
        d_out[n], p_out[n] = d, p
    return d_out, d_out - p_out * ONE, p_out


def dac_codes(d):
    """Code c of each edge, round(32 (D - 1/2)) with first-order error feedback."""
    error = 0
    codes = np.empty(len(d), dtype=np.int64)
    for n, value_d in enumerate(d):
        value = int(value_d) - HALF_CODE + error
        code = min(max((value + (1 << 18)) >> DAC_SHIFT, -CODE_LIMIT), CODE_LIMIT)
        error = min(max(value - (code << DAC_SHIFT), ERROR_LOW), ERROR_HIGH)
        codes[n] = code
    return codes


# ------------------------------------------------------------------------------
# Time errors a reference cycle
# ------------------------------------------------------------------------------

def sequences(fraction, cycles):
    """Cycle sequences in VCO cycles: D, D_mash (no dither) and c/32."""
    d, _, _ = modulator(fraction, cycles, dither=True)
    _, d_plain, _ = modulator(fraction, cycles, dither=False)
    codes = dac_codes(d)
    return {"d": d / ONE, "d_fraction_mode": d_plain / ONE, "code": codes, "cancelled": codes / 32}


def line(values, cycles_per_period):
    """Complex amplitude of the sinusoid at f_ref / cycles_per_period in a sequence.

    The record must hold whole periods, so the line falls on one DFT bin.
    """
    values = np.asarray(values, dtype=float)
    if values.size % cycles_per_period:
        raise ValueError("the record must hold whole periods of the line")
    k = values.size // cycles_per_period
    n = np.arange(values.size)
    return 2 * np.sum(values * np.exp(-2j * np.pi * k * n / values.size)) / values.size


def density(values, f_ref, segment=8192):
    """One-sided power density (units^2/Hz) of a sequence sampled at f_ref, Welch with a Hann window."""
    values = np.asarray(values, dtype=float)
    if values.size < segment:
        raise ValueError(f"need at least {segment} cycles")
    window = np.hanning(segment)
    scale = f_ref * np.sum(window ** 2)
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, values.size - segment + 1, segment // 2):
        piece = values[start:start + segment]
        spectrum = np.fft.rfft((piece - piece.mean()) * window)
        total += np.abs(spectrum) ** 2
        count += 1
    power = 2 * total / count / scale
    power[0] /= 2
    return np.fft.rfftfreq(segment, 1 / f_ref), power
