# ==============================================================================
# test_noise_post.py   Tests of the noise figure post-processing
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise_post  # noqa: E402

SOURCE_290 = math.sqrt(4 * 1.380649e-23 * 290 * 50)


def write_noise(path, total, referred, source, load):
    header = "frequency onoise_spectrum inoise_spectrum onoise_rsource onoise_rload"
    np.savetxt(path, [[2.45e9, total, referred, source, load]], header=header, comments=" ")


def write_s11(path, worst_db):
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    magnitude = 10 ** ((worst_db - (2.48e9 - frequency) / 0.08e9 * 6) / 20)
    np.savetxt(path, np.column_stack([frequency, magnitude, 0 * magnitude]),
               header="frequency s11 s11", comments=" ")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_3db_pad_at_85c_reads_3_49db(tmp_path):
    """The bench's hold of the source at 290 K, through ngspice and this script."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the pad case")
    shutil.copy(os.path.join(ROOT, "tests", "cases", "noise_pad.sp"), tmp_path)
    run = subprocess.run(["ngspice", "-b", "noise_pad.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert noise_post.nf_db(tmp_path / "noise_pad.txt") == pytest.approx(3.49, abs=0.01)


def test_doubled_noise_reads_3_01db(tmp_path):
    gain = 4.0
    source = SOURCE_290 * gain
    load = 0.3 * source
    total = math.sqrt(2 * source**2 + load**2)
    write_noise(tmp_path / "noise.txt", total, total / gain, source, load)
    assert noise_post.nf_db(tmp_path / "noise.txt") == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_source_at_the_corner_temperature_fails(tmp_path):
    gain = 4.0
    source = math.sqrt(4 * 1.380649e-23 * 358.15 * 50) * gain
    total = math.sqrt(2) * source
    write_noise(tmp_path / "noise.txt", total, total / gain, source, 0.0)
    with pytest.raises(ValueError, match="K, not 290 K"):
        noise_post.nf_db(tmp_path / "noise.txt")


# ------------------------------------------------------------------------------
# Code choice, in both orders
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("best, other", [(4, 11), (11, 4)])
def test_noise_is_read_at_the_best_code(tmp_path, best, other):
    for code in range(16):
        write_s11(tmp_path / f"nominal_{code}.txt", -25.0 if code == best else -12.0)
        factor = 1.5 if code == best else 3.0
        source = SOURCE_290 * 4.0
        total = math.sqrt(factor) * source
        write_noise(tmp_path / f"noise_{code}.txt", total, total / 4.0, source, 0.0)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert f"best_code = {best}" in result.stdout
    assert "nf_db     = 1.761" in result.stdout


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------


def test_missing_files_fail(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nf_db     =" not in result.stdout


@pytest.mark.parametrize("text", [
    "frequency a b c d\n2.45e9 1e-9 1e-9 1e-9\n",
    "frequency a b c d\n2.45e9 1e-9 1e-9 1e-9 1e-10\n2.46e9 1e-9 1e-9 1e-9 1e-10\n",
    "frequency a b c d\n2.45e9 nan 1e-9 1e-9 1e-10\n",
    "frequency a b c d\n2.45e9 1e-9 1e-9 0 1e-10\n",
    "Error: no such vector\n",
])
def test_garbled_noise_file_fails(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(ValueError):
        noise_post.nf_db(tmp_path / "noise.txt")
