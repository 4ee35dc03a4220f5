#!/usr/bin/env python3
# ==============================================================================
# size_lna.py   Coil and capacitor sizing of the LNA
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BOARD = Path(__file__).resolve().parents[1] / "benches/lib/board.spice"

# ------------------------------------------------------------------------------
# Input network
# ------------------------------------------------------------------------------


def coil_loss(inductance, f0, q):
    if q is None or math.isinf(q):
        return 0.0
    return 2 * math.pi * f0 * inductance / q


def input_impedance(f, lg, ls, ctot, gm, cgnd=0.0, cdc=None, f0=2.45e9, *, q):
    """Impedance at the port side of the gate coil.

    The coil loss is fixed at f0, as in the bench's coil model. cgnd is the
    capacitance from the gate to ground, Cgd through the cascode included.
    """
    w = 2 * math.pi * f
    zs = 1j * w * ls + coil_loss(ls, f0, q)
    z_branch = 1 / (1j * w * ctot) + zs * (1 + gm / (1j * w * ctot))
    z_gate = z_branch if cgnd == 0 else 1 / (1 / z_branch + 1j * w * cgnd)
    z_block = 0 if cdc is None else 1 / (1j * w * cdc)
    return 1j * w * lg + coil_loss(lg, f0, q) + z_block + z_gate


def size_input(ctot, gm, f0=2.45e9, rs=50.0, *, q, cgnd=0.0, cdc=None):
    """Lg and Ls that give Zin = rs at f0."""

    def gate_coil(ls):
        # Zin is linear in Lg, so its reactance is nulled in closed form
        w = 2 * math.pi * f0
        rest = input_impedance(f0, 0.0, ls, ctot, gm, cgnd, cdc, f0, q=q)
        unit = input_impedance(f0, 1e-9, ls, ctot, gm, cgnd, cdc, f0, q=q) - rest
        return -rest.imag / unit.imag * 1e-9

    def real_error(ls):
        lg = gate_coil(ls)
        return input_impedance(f0, lg, ls, ctot, gm, cgnd, cdc, f0, q=q).real - rs

    ls = brentq(real_error, 1e-15, 20e-9, xtol=1e-18)
    lg = gate_coil(ls)
    if lg <= 0:
        raise ValueError("no positive gate coil resonates this input")
    return lg, ls


# ------------------------------------------------------------------------------
# Output network
# ------------------------------------------------------------------------------


def size_output(f0=2.45e9, rload=50.0, rtank=250.0, cdrain=0.0):
    """Series Cout stepping rload up to rtank, and Ld resonating the drain."""
    if rtank <= rload:
        raise ValueError("the tank resistance must exceed the load")
    w = 2 * math.pi * f0
    qout = math.sqrt(rtank / rload - 1)
    cout = 1 / (w * qout * rload)
    cshunt = cout * qout**2 / (1 + qout**2)
    ld = 1 / (w**2 * (cshunt + cdrain))
    return ld, cout


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def board_q(path=BOARD):
    """The coils' Q from the board file, which holds every coil figure."""
    match = re.search(r"^\.param\s+q_coil\s*=\s*(\S+)\s*$", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path} has no .param q_coil")
    return float(match.group(1))



def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the LNA coils and capacitors.")
    parser.add_argument("--gm", type=float, required=True, help="S")
    parser.add_argument("--ctot", type=float, required=True, help="Cgs + Cb, F")
    parser.add_argument("--cgnd", type=float, default=0.0, help="gate to ground, F")
    parser.add_argument("--cdc", type=float, default=None, help="input DC block, F")
    parser.add_argument("--cdrain", type=float, default=0.0, help="drain node, F")
    parser.add_argument("--f0", type=float, default=2.45e9)
    parser.add_argument("--q", type=float, default=None, help="coil Q, default the board's")
    parser.add_argument("--rs", type=float, default=50.0)
    parser.add_argument("--rtank", type=float, default=250.0)
    args = parser.parse_args(argv)
    if args.q is None:
        args.q = board_q()

    for name in ("gm", "ctot", "f0", "q", "rs"):
        if not getattr(args, name) > 0:
            parser.error(f"--{name} must be positive")

    lg, ls = size_input(args.ctot, args.gm, args.f0, args.rs, q=args.q, cgnd=args.cgnd, cdc=args.cdc)
    ld, cout = size_output(args.f0, args.rs, args.rtank, args.cdrain)
    zin = input_impedance(args.f0, lg, ls, args.ctot, args.gm, args.cgnd, args.cdc, args.f0,
                          q=args.q)

    print(f"lg_nh      = {lg * 1e9:.4f}")
    print(f"ls_nh      = {ls * 1e9:.4f}")
    print(f"ld_nh      = {ld * 1e9:.4f}")
    print(f"cout_ff    = {cout * 1e15:.2f}")
    print(f"zin_re_ohm = {zin.real:.3f}")
    print(f"zin_im_ohm = {zin.imag:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
