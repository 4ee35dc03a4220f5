# ==============================================================================
# test_trim.py   Tests of the trim bench's measurement code
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_read_from_log():
    log = "Circuit: x\ns11_code3 = -12.5\nNo. of Data Rows : 9\nkept_code = 7\n"
    assert trim.read_figures(log) == {"s11_code3": -12.5, "kept_code": 7.0}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        trim.read_figures("kept_code = seven\n")


def test_missing_code_fails():
    figures = {f"s11_code{code}": -10.0 for code in range(16) if code != 9}
    with pytest.raises(ValueError):
        trim.s11_by_code(figures)


# ------------------------------------------------------------------------------
# Best code
# ------------------------------------------------------------------------------

def test_best_code_is_lowest_s11():
    values = [-5.0 - code for code in range(16)]
    assert trim.best_code(values) == 15
    assert trim.best_code(values[::-1]) == 0


def test_best_code_inside_the_range():
    values = [-8.0] * 16
    values[6] = -19.0
    values[7] = -18.5
    assert trim.best_code(values) == 6
    values[6], values[7] = values[7], values[6]
    assert trim.best_code(values) == 7


def test_best_code_needs_sixteen():
    with pytest.raises(ValueError):
        trim.best_code([-10.0] * 15)


# ------------------------------------------------------------------------------
# Detector readings
# ------------------------------------------------------------------------------

def test_peak_step_to_nearer_second_neighbour():
    readings = [0.5] * 16
    readings[5], readings[7], readings[9] = 0.790, 0.800, 0.796
    assert trim.peak_step(readings) == pytest.approx(0.004)
    readings[5], readings[9] = readings[9], readings[5]
    assert trim.peak_step(readings) == pytest.approx(0.004)


def test_peak_step_at_the_edge():
    readings = [0.7 - 0.01 * code for code in range(16)]
    assert trim.peak_step(readings) == pytest.approx(0.02)
    assert trim.peak_step(readings[::-1]) == pytest.approx(0.02)


def test_missing_reading_fails():
    figures = {f"reading_code{code}": 0.7 for code in range(16)}
    figures["reading_code4"] = -1.0
    with pytest.raises(ValueError):
        trim.readings_by_code(figures)
    del figures["reading_code4"]
    with pytest.raises(ValueError):
        trim.readings_by_code(figures)


# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------

def test_code_error_both_sides():
    assert trim.code_error(9, 7, True, False, False) == 2
    assert trim.code_error(7, 9, True, False, False) == 2
    assert trim.code_error(8, 8, True, False, False) == 0


@pytest.mark.parametrize("done, wide, empty", [
    (False, False, False),
    (True, True, False),
    (True, False, True),
])
def test_code_error_without_a_clean_trim(done, wide, empty):
    assert trim.code_error(8, 8, done, wide, empty) == 16


def test_logic_levels():
    assert trim.logic_level(1.19, 1.2) is True
    assert trim.logic_level(0.01, 1.2) is False
    with pytest.raises(ValueError):
        trim.logic_level(0.6, 1.2)
    with pytest.raises(ValueError):
        trim.logic_level(2.0, 1.2)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def test_kit_cells_only_where_missing():
    text = trim.kit_cells(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n",
                          ["sg13g2_buf_1", "sg13g2_buf_2"])
    assert ".subckt sg13g2_buf_1 " in text
    assert "sg13g2_buf_2" not in text


def test_unknown_kit_cell_fails():
    with pytest.raises(ValueError):
        trim.kit_cells("", ["sg13g2_nokit_1"])


# ------------------------------------------------------------------------------
# Controller outputs
# ------------------------------------------------------------------------------

def test_longest_run():
    decisions = [False] * 16
    for code in (2, 3, 9, 10, 11):
        decisions[code] = True
    assert trim.longest_run(decisions) == 3
    assert trim.longest_run(decisions[::-1]) == 3
    assert trim.longest_run([False] * 16) == 0
    assert trim.longest_run([True] * 16) == 16


def test_code_from_bits():
    figures = {"kp0": 1.2, "kp1": 0.0, "kp2": 1.19, "kp3": 0.01}
    assert trim.code_of(figures, "kp", 1.2) == 5
    figures = {"kp0": 0.0, "kp1": 1.2, "kp2": 0.0, "kp3": 1.2}
    assert trim.code_of(figures, "kp", 1.2) == 10


def test_code_with_a_missing_or_stuck_bit_fails():
    with pytest.raises(ValueError):
        trim.code_of({"kp0": 1.2, "kp1": 0.0, "kp2": 1.2}, "kp", 1.2)
    with pytest.raises(ValueError):
        trim.code_of({"kp0": 1.2, "kp1": 0.6, "kp2": 1.2, "kp3": 0.0}, "kp", 1.2)


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KeyError):
        trim.kit_folder()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        trim.kit_folder()
