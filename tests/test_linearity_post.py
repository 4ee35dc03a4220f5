# ==============================================================================
# test_linearity_post.py   Tests of the linearity post-processing
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity_post  # noqa: E402


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def uneven_time(start, stop, step=4e-12, seed=3):
    """Time points with the uneven steps of a transient."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, int(2 * (stop - start) / step))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write_wave(path, time, tones):
    voltage = sum(amplitude(dbm) * np.cos(2 * math.pi * f * time + phase) for f, dbm, phase in tones)
    np.savetxt(path, np.column_stack([time, voltage]), header="time v(rf_out)", comments=" ")


def write_two_tone(directory, products):
    low, high = linearity_post.TONES
    tones = [(low, -14.0, 0.3), (high, -14.0, 1.1),
             (2 * low - high, products[0], 0.7), (2 * high - low, products[1], 2.0)]
    write_wave(os.path.join(directory, "twotone.txt"), uneven_time(9.9e-9, 50e-9), tones)


def compressed_output(power):
    return power + 16.0 - 0.5 * max(0.0, power + 20.0)


def write_sweep(directory, powers):
    for power in powers:
        tones = [(linearity_post.F_SWEEP, compressed_output(power), 0.4),
                 (2 * linearity_post.F_SWEEP, compressed_output(power) - 40, 0.0)]
        write_wave(os.path.join(directory, f"sweep_{power}.txt"), uneven_time(3.9e-9, 12.16327e-9), tones)


def run_post(directory):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "linearity_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(directory)},
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------


def test_tone_power_from_an_uneven_wave(tmp_path):
    low, high = linearity_post.TONES
    write_wave(tmp_path / "wave.txt", uneven_time(9.9e-9, 50e-9), [(low, -14.0, 0.3), (high, -60.0, 1.0)])
    time, voltage = linearity_post.read_wave(tmp_path / "wave.txt")
    powers = linearity_post.tone_dbm(time, voltage, [low, high, 2 * low - high], 40e-9)
    assert powers[0] == pytest.approx(-14.0, abs=0.01)
    assert powers[1] == pytest.approx(-60.0, abs=0.05)
    assert powers[2] < -100


@pytest.mark.parametrize("products", [(-70.0, -76.0), (-76.0, -70.0)])
def test_iip3_takes_the_higher_product(tmp_path, products):
    write_two_tone(tmp_path, products)
    write_sweep(tmp_path, range(-35, -2, 2))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "iip3_dbm             = -2.00" in result.stdout


def test_p1db_by_interpolation(tmp_path):
    write_two_tone(tmp_path, (-70.0, -70.0))
    write_sweep(tmp_path, range(-35, -2, 2))
    result = run_post(tmp_path)
    assert "p1db_dbm             = -18.00" in result.stdout
    assert "small_signal_gain_db = 16.00" in result.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_p1db_ignores_the_order_of_the_points(order):
    power = np.arange(-35.0, -2.0, 2.0)[::order]
    output = [compressed_output(p) for p in power]
    p1db, gain = linearity_post.p1db_dbm(power, output)
    assert p1db == pytest.approx(-18.0, abs=1e-9)
    assert gain == pytest.approx(16.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------


def test_no_compression_in_the_sweep_fails():
    power = np.arange(-35.0, -25.0, 2.0)
    with pytest.raises(ValueError, match="no 1 dB compression"):
        linearity_post.p1db_dbm(power, power + 16.0)


def test_missing_sweep_fails(tmp_path):
    write_two_tone(tmp_path, (-70.0, -70.0))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "p1db_dbm" not in result.stdout


def test_missing_two_tone_fails(tmp_path):
    write_sweep(tmp_path, range(-35, -2, 2))
    assert run_post(tmp_path).returncode != 0


def test_short_wave_fails(tmp_path):
    write_wave(tmp_path / "short.txt", uneven_time(40e-9, 50e-9), [(2.45e9, -14.0, 0.0)])
    time, voltage = linearity_post.read_wave(tmp_path / "short.txt")
    with pytest.raises(ValueError, match="shorter"):
        linearity_post.tone_dbm(time, voltage, linearity_post.TONES, 40e-9)


@pytest.mark.parametrize("text", [
    "time v\n" + "1e-9 0.1 0.2\n" * 20,
    "time v\n" + "".join(f"{k * 1e-9} 0.1\n" for k in range(20, 0, -1)),
    "time v\n" + "".join(f"{k * 1e-9} nan\n" for k in range(20)),
    "Error: no such vector\n",
])
def test_garbled_wave_fails(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError):
        linearity_post.read_wave(tmp_path / "bad.txt")
