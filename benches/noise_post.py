#!/usr/bin/env python3
# ==============================================================================
# noise_post.py   Noise figure estimate at the best bank code
# ==============================================================================

import math
import os
import sys

import numpy as np
import skrf

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sparam_post import CODES, best_code  # noqa: E402

BOLTZMANN  = 1.380649e-23
T_SOURCE   = 290.0
R_SOURCE   = 50.0
TOLERANCE  = 0.01

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------


def read_s11(path):
    """One code's input reflection: frequency, then S11 as re, im."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected finite rows of frequency, re, im")
    frequency = skrf.Frequency.from_f(data[:, 0], unit="hz")
    return skrf.Network(frequency=frequency, s=data[:, 1] + 1j * data[:, 2], z0=R_SOURCE)


def read_noise(path):
    """Output densities in V/sqrt(Hz): total, input-referred, source, load."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (1, 5) or not np.all(np.isfinite(data)) or np.any(data[0, 1:] < 0):
        raise ValueError(f"{path}: expected one row of frequency and four densities")
    total, referred, source, load = data[0, 1:]
    if total <= 0 or referred <= 0 or source <= 0:
        raise ValueError(f"{path}: zero noise density")
    return total, referred, source, load


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------


def nf_db(path):
    """Total output noise, less the load's, over the source's part."""
    total, referred, source, load = read_noise(path)

    # The source must read as 50 ohm at 290 K through the amplifier's own gain,
    # because ngspice would otherwise take the corner's temperature for it
    gain = total / referred
    expected = math.sqrt(4 * BOLTZMANN * T_SOURCE * R_SOURCE) * gain
    if abs(source / expected - 1) > TOLERANCE:
        kelvin = T_SOURCE * (source / expected) ** 2
        raise ValueError(f"{path}: source resistor noise reads {kelvin:.1f} K, not 290 K")

    factor = (total**2 - load**2) / source**2
    if factor < 1:
        raise ValueError(f"{path}: noise factor {factor:.4f} below 1")
    return 10 * math.log10(factor)


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    nominal = {code: read_s11(os.path.join(directory, f"nominal_{code}.txt")) for code in CODES}
    best = best_code(nominal)
    print("nf_db is an estimate from .noise")
    print(f"best_code = {best}")
    print(f"nf_db     = {nf_db(os.path.join(directory, f'noise_{best}.txt')):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
