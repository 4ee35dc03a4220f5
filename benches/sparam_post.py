#!/usr/bin/env python3
# ==============================================================================
# sparam_post.py   S-parameter figures over the bank codes
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

CODES      = range(16)
UNTRIMMED  = 8
F_CENTRE   = 2.45e9
BAND       = (2.40e9, 2.48e9)
F_TOLERANCE = 1e3
BOARD       = Path(__file__).resolve().parent / "lib" / "board.spice"

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------


def read_network(path):
    """One code's wrdata file: frequency, then S11, S21, S12, S22 as re, im."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 9 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected 9 columns and several rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def read_codes(directory, prefix):
    return {code: read_network(os.path.join(directory, f"{prefix}_{code}.txt")) for code in CODES}


# ------------------------------------------------------------------------------
# Figures of one network
# ------------------------------------------------------------------------------


def _points(network, low, high):
    f = network.f
    if f[0] > low + F_TOLERANCE or f[-1] < high - F_TOLERANCE:
        raise ValueError(f"sweep {f[0]:.4g} to {f[-1]:.4g} Hz misses {low:.4g} to {high:.4g} Hz")
    inside = (f >= low - F_TOLERANCE) & (f <= high + F_TOLERANCE)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points in the band")
    return inside


def s11_band_db(network, band=BAND):
    """Worst (highest) S11 in dB over the band."""
    inside = _points(network, *band)
    return float(np.max(network.s_db[inside, 0, 0]))


def s21_db_at(network, frequency=F_CENTRE):
    """S21 in dB at one frequency, which must be a sweep point."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > F_TOLERANCE:
        raise ValueError(f"{frequency:.4g} Hz is not a sweep point")
    return float(network.s_db[index, 1, 0])


def rollett(network):
    """Rollett K and |delta| at every point."""
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (
        2 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    )
    return k, np.abs(delta)


# ------------------------------------------------------------------------------
# Code choice and figures over the codes
# ------------------------------------------------------------------------------


def lowest_code(worst):
    """Code of least worst-in-band S11; the lower code wins a tie."""
    return min(worst, key=lambda code: (worst[code], code))


def best_code(networks):
    return lowest_code({code: s11_band_db(networks[code]) for code in sorted(networks)})


def neighbours(code):
    return [c for c in (code - 1, code, code + 1) if c in CODES]


def board_param(name, path=BOARD):
    """A number from a .param line of the board file."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path} has no .param {name}")
    return float(match.group(1))


def detected_peak(networks, frequency):
    """Code of largest |S21| at the trim tone, and the power drop in percent
    from it to the nearer of its second neighbours (the one that reads higher)."""
    power = {code: 10 ** (s21_db_at(networks[code], frequency) / 10) for code in sorted(networks)}
    peak = max(power, key=lambda code: (power[code], -code))
    seconds = [power[code] for code in (peak - 2, peak + 2) if code in power]
    if not seconds:
        raise ValueError("the peak code has no second neighbour")
    return peak, 100 * (1 - max(seconds) / power[peak])


def centre_of_top_three(values):
    """The code that the controller keeps when the level lies halfway between the third
    and fourth highest values, and the gap between those two values."""
    ranked = sorted(values, reverse=True)
    if len(ranked) < 4:
        raise ValueError("fewer than four codes")
    level = (ranked[2] + ranked[3]) / 2
    first = length = best_first = best_length = 0
    for code, value in enumerate(values):
        if value > level:
            if length == 0:
                first = code
            length += 1
            if length > best_length:
                best_first, best_length = first, length
        else:
            length = 0
    return best_first + (best_length - 1) // 2, ranked[2] - ranked[3]


def figures(nominal, corner, trim_frequency):
    best = best_code(nominal)
    peak, drop = detected_peak(nominal, trim_frequency)
    power = [10 ** (s21_db_at(nominal[code], trim_frequency) / 10) for code in CODES]
    kept, gap = centre_of_top_three(power)
    stability = [rollett(corner[code]) for code in CODES]
    return {
        "best_code": best,
        "peak_code": peak,
        "peak_offset": abs(peak - best),
        "peak_drop_pct": drop,
        "kept_code": kept,
        "kept_offset": abs(kept - best),
        "level_gap_pct": 100 * gap / max(power),
        "s21_db": s21_db_at(corner[best]),
        "s11_trim_db": max(s11_band_db(corner[code]) for code in neighbours(best)),
        "s11_untrim_db": s11_band_db(corner[UNTRIMMED]),
        "k_min": float(min(np.min(k) for k, _ in stability)),
        "delta_max": float(max(np.max(d) for _, d in stability)),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    trim_frequency = board_param("f_trim")
    result = figures(read_codes(directory, "nominal"), read_codes(directory, "corner"),
                     trim_frequency)
    corner = read_codes(directory, "corner")
    for code in CODES:
        print(f"code {code:2d}: s21 {s21_db_at(corner[code]):7.2f} dB, "
              f"s11 {s11_band_db(corner[code]):7.2f} dB")
    print(f"best_code     = {result['best_code']}")
    print(f"peak_code     = {result['peak_code']}")
    print(f"peak_offset   = {result['peak_offset']}")
    print(f"peak_drop_pct = {result['peak_drop_pct']:.4f}")
    print(f"kept_code     = {result['kept_code']}")
    print(f"kept_offset   = {result['kept_offset']}")
    print(f"level_gap_pct = {result['level_gap_pct']:.4f}")
    print(f"s21_db        = {result['s21_db']:.3f}")
    print(f"s11_trim_db   = {result['s11_trim_db']:.3f}")
    print(f"s11_untrim_db = {result['s11_untrim_db']:.3f}")
    print(f"k_min         = {result['k_min']:.4f}")
    print(f"delta_max     = {result['delta_max']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
