# ==============================================================================
# test_size_lna.py   Tests of the LNA sizing script
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import size_lna  # noqa: E402

F0 = 2.45e9
W0 = 2 * math.pi * F0


def nodal_impedance(lg, ls, ctot, gm, cgnd, cdc, q=10.0):
    """Zin from a nodal solve of gate and source, apart from the script's model."""
    rg, rs = W0 * lg / q, W0 * ls / q
    yc, yg = 1j * W0 * ctot, 1j * W0 * cgnd
    ys = 1 / (1j * W0 * ls + rs)
    matrix = np.array([[yg + yc, -yc], [-yc - gm, yc + ys + gm]])
    v_gate, _ = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    return 1j * W0 * lg + rg + 1 / (1j * W0 * cdc) + v_gate


# ------------------------------------------------------------------------------
# Known case
# ------------------------------------------------------------------------------


def test_lossless_case_meets_both_relations():
    lg, ls = size_lna.size_input(250e-15, 40e-3, F0, q=math.inf)
    assert 40e-3 * ls / 250e-15 == pytest.approx(50, rel=1e-9)
    assert 1 / math.sqrt((lg + ls) * 250e-15) == pytest.approx(W0, rel=1e-9)
    assert ls == pytest.approx(0.3125e-9, rel=1e-6)
    assert lg == pytest.approx(16.567e-9, rel=1e-3)


def test_coil_loss_is_taken_from_the_50_ohm():
    lg, ls = size_lna.size_input(250e-15, 40e-3, F0, q=10.0)
    loss = W0 * (lg + ls) / 10
    assert 40e-3 * ls / 250e-15 + loss == pytest.approx(50, rel=1e-9)
    assert 1 / math.sqrt((lg + ls) * 250e-15) == pytest.approx(W0, rel=0.03)
    assert ls < 0.3125e-9 / 1.5


def test_gate_capacitance_to_ground_against_nodal_solve():
    lg, ls = size_lna.size_input(270e-15, 35.6e-3, F0, q=10.0, cgnd=60e-15, cdc=1.35e-12)
    z = nodal_impedance(lg, ls, 270e-15, 35.6e-3, 60e-15, 1.35e-12)
    assert z.real == pytest.approx(50, abs=1e-6)
    assert z.imag == pytest.approx(0, abs=1e-6)
    plain, _ = size_lna.size_input(270e-15, 35.6e-3, F0, q=10.0, cdc=1.35e-12)
    assert lg != pytest.approx(plain, rel=0.02)


def test_output_steps_50_ohm_to_250_ohm():
    ld, cout = size_lna.size_output(F0, 50.0, 250.0, cdrain=0.0)
    assert cout == pytest.approx(649.6e-15, rel=1e-3)
    z_load = 50 + 1 / (1j * W0 * cout)
    z_tank = 1 / (1 / z_load + 1 / (1j * W0 * ld))
    assert z_tank.real == pytest.approx(250, rel=1e-9)
    assert z_tank.imag == pytest.approx(0, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def run_script(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "size_lna.py"), *arguments],
                          capture_output=True, text=True)


def test_command_line_prints_the_coils():
    result = run_script("--gm", "40e-3", "--ctot", "250e-15", "--q", "inf")
    assert result.returncode == 0
    assert "ls_nh      = 0.3125" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--ctot", "250e-15"),
    ("--gm", "-0.04", "--ctot", "250e-15"),
    ("--gm", "abc", "--ctot", "250e-15"),
])
def test_bad_arguments_fail(arguments):
    assert run_script(*arguments).returncode != 0


def test_unmatchable_input_raises():
    with pytest.raises(ValueError):
        size_lna.size_output(F0, 50.0, 40.0)
