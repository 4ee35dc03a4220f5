# ==============================================================================
# test_ngspice_bench.py   Tests of the benches' shared decks and runs
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import ngspice_bench as bench  # noqa: E402


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_read_from_log():
    log = "Circuit: x\ns11_code3 = -12.5\nNo. of Data Rows : 9\nkept_code = 7\n"
    assert bench.read_figures(log) == {"s11_code3": -12.5, "kept_code": 7.0}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        bench.read_figures("kept_code = seven\n")


def test_missing_code_fails():
    figures = {f"s11_code{code}": -10.0 for code in range(16) if code != 9}
    with pytest.raises(ValueError):
        bench.s11_by_code(figures)


# ------------------------------------------------------------------------------
# Best code
# ------------------------------------------------------------------------------

def test_best_code_is_lowest_s11():
    values = [-5.0 - code for code in range(16)]
    assert bench.best_code(values) == 15
    assert bench.best_code(values[::-1]) == 0


def test_best_code_inside_the_range():
    values = [-8.0] * 16
    values[6] = -19.0
    values[7] = -18.5
    assert bench.best_code(values) == 6
    values[6], values[7] = values[7], values[6]
    assert bench.best_code(values) == 7


def test_best_code_needs_sixteen():
    with pytest.raises(ValueError):
        bench.best_code([-10.0] * 15)


# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

def test_code_error_both_sides():
    assert bench.code_error(9, 7, True, False, False) == 2
    assert bench.code_error(7, 9, True, False, False) == 2
    assert bench.code_error(8, 8, True, False, False) == 0


@pytest.mark.parametrize("done, wide, empty", [
    (False, False, False),
    (True, True, False),
    (True, False, True),
])
def test_code_error_without_a_clean_trim(done, wide, empty):
    assert bench.code_error(8, 8, done, wide, empty) == 16


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_kit_cells_only_where_missing():
    text = bench.kit_cells(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n",
                          ["sg13g2_buf_1", "sg13g2_buf_2"])
    assert ".subckt sg13g2_buf_1 " in text
    assert "sg13g2_buf_2" not in text


def test_unknown_kit_cell_fails():
    with pytest.raises(ValueError):
        bench.kit_cells("", ["sg13g2_nokit_1"])


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KeyError):
        bench.kit_folder()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        bench.kit_folder()


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints the deck's own figure lines, or fails on a deck that asks."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ngrep -q '^fail' \"$2\" && exit 1\nsed -n 's/^echo //p' \"$2\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(bench, "POLL_SECONDS", 0.01)
    return tmp_path


def test_runs_give_every_figure(fake_ngspice):
    runs = bench.Runs(fake_ngspice, limit=2)
    for code in range(5):
        runs.add(f"reference_code{code}", f"echo reference_code{code} = 0.69{code}\n")
    assert len(runs.running) == 2
    first, = runs.wait("reference_code3")
    assert first == {"reference_code3": 0.693}
    runs.finish()
    assert runs.figures["reference_code4"] == {"reference_code4": 0.694}
    assert not runs.running and not runs.queued


def test_runs_fail_on_a_failed_run(fake_ngspice):
    runs = bench.Runs(fake_ngspice, 5)
    runs.add("good", "echo x = 1\n")
    runs.add("bad", "fail\n")
    with pytest.raises(ValueError):
        runs.add("good", "echo x = 2\n")
    with pytest.raises(RuntimeError):
        runs.finish()
    runs.stop()
    with pytest.raises(ValueError):
        runs.wait("unknown")


def test_a_single_run_goes_ahead_of_the_queue(fake_ngspice):
    runs = bench.Runs(fake_ngspice, limit=1)
    runs.add("sweep", "echo x = 1\n")
    runs.add("queued", "echo x = 2\n")
    log = runs.run("block", "echo y = 3\n")
    assert "y = 3" in log
    assert "queued" not in runs.figures
    runs.finish()
    assert runs.figures["queued"] == {"x": 2.0}
