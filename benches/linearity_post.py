#!/usr/bin/env python3
# ==============================================================================
# linearity_post.py   IIP3 and input P1dB from transient spectra
# ==============================================================================

import glob
import math
import os
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

R_LOAD       = 50.0
TONES        = (2.425e9, 2.475e9)
TONE_POWER   = -30.0
TWO_TONE_WINDOW = 40e-9
F_SWEEP      = 2.45e9
SWEEP_WINDOW = 20 / F_SWEEP
SAMPLES      = 4096

# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------


def read_wave(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 16 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected finite rows of time and voltage")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1]


def tone_dbm(time, voltage, frequencies, window):
    """Power into the load at each frequency, from the last window of the wave."""
    end = time[-1]
    if end - window < time[0] - 1e-15:
        raise ValueError(f"wave of {end - time[0]:.4g} s is shorter than the {window:.4g} s window")
    uniform = end - window + np.arange(SAMPLES) * window / SAMPLES
    spectrum = np.fft.rfft(CubicSpline(time, voltage)(uniform)) * 2 / SAMPLES
    result = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) >= SAMPLES // 2:
            raise ValueError(f"{frequency:.6g} Hz is not on the grid of the window")
        amplitude = abs(spectrum[int(round(cycles))])
        result.append(10 * math.log10(amplitude**2 / (2 * R_LOAD) / 1e-3) if amplitude > 0 else -math.inf)
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def iip3_dbm(input_dbm, fundamentals_dbm, products_dbm):
    """Input IP3 against the higher of the two third-order products."""
    fundamental = sum(fundamentals_dbm) / len(fundamentals_dbm)
    worst = max(products_dbm)
    if not fundamental > worst:
        raise ValueError("third-order products at or above the fundamentals")
    return input_dbm + (fundamental - worst) / 2


def p1db_dbm(input_dbm, output_dbm):
    """Input power where the gain first falls 1 dB below its small-signal value."""
    order = np.argsort(input_dbm)
    power = np.asarray(input_dbm, dtype=float)[order]
    gain = np.asarray(output_dbm, dtype=float)[order] - power
    if len(power) < 3:
        raise ValueError("too few sweep points")
    compression = gain[0] - gain
    index = np.flatnonzero(compression >= 1.0)
    if len(index) == 0:
        raise ValueError(f"no 1 dB compression up to {power[-1]:.1f} dBm")
    i = index[0]
    if i == 0:
        raise ValueError("compressed at the first sweep point")
    fraction = (1.0 - compression[i - 1]) / (compression[i] - compression[i - 1])
    return float(power[i - 1] + fraction * (power[i] - power[i - 1])), float(gain[0])


def sweep_points(directory):
    points = []
    for path in glob.glob(os.path.join(directory, "sweep_*.txt")):
        match = re.fullmatch(r"sweep_(-?\d+(?:\.\d+)?)\.txt", os.path.basename(path))
        if not match:
            raise ValueError(f"{path}: no input power in the name")
        time, voltage = read_wave(path)
        points.append((float(match.group(1)), tone_dbm(time, voltage, [F_SWEEP], SWEEP_WINDOW)[0]))
    if not points:
        raise ValueError(f"{directory}: no sweep files")
    return zip(*sorted(points))


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")

    time, voltage = read_wave(os.path.join(directory, "twotone.txt"))
    low, high = TONES
    products = (2 * low - high, 2 * high - low)
    fundamentals = tone_dbm(time, voltage, TONES, TWO_TONE_WINDOW)
    third = tone_dbm(time, voltage, products, TWO_TONE_WINDOW)
    iip3 = iip3_dbm(TONE_POWER, fundamentals, third)

    power, output = sweep_points(directory)
    p1db, gain = p1db_dbm(power, output)

    print(f"small_signal_gain_db = {gain:.3f}")
    print(f"iip3_dbm             = {iip3:.3f}")
    print(f"p1db_dbm             = {p1db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
