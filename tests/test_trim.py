# ==============================================================================
# test_trim.py   Tests of the trim bench's measurement code
# ==============================================================================

import os
import re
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


# ------------------------------------------------------------------------------
# References
# ------------------------------------------------------------------------------

def test_highest_codes_in_order():
    values = [0.69 + 0.001 * code for code in range(16)]
    assert trim.highest_codes(values, 4) == [15, 14, 13, 12]
    assert trim.highest_codes(values[::-1], 4) == [0, 1, 2, 3]


def test_highest_codes_tie_and_count():
    values = [0.5] * 16
    values[9] = values[6] = 0.7
    values[7] = 0.6
    assert trim.highest_codes(values, 3) == [6, 9, 7]
    with pytest.raises(ValueError):
        trim.highest_codes(values[:3], 4)


def test_reading_error_over_the_four_highest():
    readings = [0.6] * 16
    readings[5:11] = [0.6950, 0.6975, 0.6990, 0.6995, 0.6970, 0.6900]
    references = {5: 0.6900, 6: 0.6974, 7: 0.6987, 8: 0.69955, 9: 0.6971}
    # code 5 is off by 5 mV, but it is not among the four highest
    assert trim.reading_error(readings, references) == pytest.approx(0.3e-3)
    references[9] = 0.6975
    assert trim.reading_error(readings, references) == pytest.approx(0.5e-3)


def test_reading_error_either_sign():
    readings = [0.6] * 16
    readings[6:10] = [0.697, 0.699, 0.700, 0.698]
    above = {6: 0.697, 7: 0.6987, 8: 0.6999, 9: 0.698}
    below = {6: 0.697, 7: 0.6993, 8: 0.7001, 9: 0.698}
    assert trim.reading_error(readings, above) == pytest.approx(0.3e-3)
    assert trim.reading_error(readings, below) == pytest.approx(0.3e-3)


def test_reading_error_needs_every_reference():
    readings = [0.6] * 16
    readings[6:10] = [0.697, 0.699, 0.700, 0.698]
    with pytest.raises(ValueError):
        trim.reading_error(readings, {6: 0.697, 7: 0.699, 8: 0.700})


def test_reference_reading():
    assert trim.reference_reading({"reference_code7": 0.6982}, 7) == 0.6982
    with pytest.raises(ValueError):
        trim.reference_reading({"reference_code7": -1.0}, 7)
    with pytest.raises(ValueError):
        trim.reference_reading({"reference_code8": 0.6982}, 7)


def test_step_share():
    assert trim.step_share({"full_step_share": 0.9954}, "cosim") == 0.9954
    with pytest.raises(ValueError):
        trim.step_share({"full_step_share": 0.27}, "cosim")
    with pytest.raises(ValueError):
        trim.step_share({"full_step_share": 1.9}, "cosim")
    with pytest.raises(ValueError):
        trim.step_share({"reference_code7": 0.6982}, "reference_code7")


# ------------------------------------------------------------------------------
# Reference decks
# ------------------------------------------------------------------------------

def sweep_deck():
    return (trim.ROOT / "benches/trim_cosim.sp").read_text()


def test_deck_step():
    assert trim.deck_step(sweep_deck()) == pytest.approx(15e-12)
    assert trim.deck_step(".param   t_step  = 7.5p\n") == pytest.approx(7.5e-12)
    with pytest.raises(ValueError):
        trim.deck_step(".param   t_step  = 0.02n\n")


def test_reference_deck_holds_the_code():
    text = trim.reference_deck(sweep_deck(), 5)
    assert re.search(r"^Vstart\s+start_src 0\s+0$", text, re.M)
    assert re.search(r"^Vbc0\s+bc0 0\s+\{vdd\}$", text, re.M)
    assert re.search(r"^Vbc1\s+bc1 0\s+0$", text, re.M)
    assert re.search(r"^Vbc2\s+bc2 0\s+\{vdd\}$", text, re.M)
    assert re.search(r"^Vbc3\s+bc3 0\s+0$", text, re.M)
    assert re.search(r"^\.csparam\s+held_code\s*=\s*5$", text, re.M)
    assert "pwl(0 0 700n" not in text
    assert trim.deck_step(text) == pytest.approx(15e-12)


def test_reference_deck_step_and_tolerance():
    sweep = sweep_deck()
    assert trim.deck_step(trim.reference_deck(sweep, 10, step=7.5e-12)) == pytest.approx(7.5e-12)
    text = trim.reference_deck(sweep, 10, reltol=1e-5)
    assert re.search(r"^\.option\s+reltol=1e-05\s", text, re.M)
    assert re.search(r"^\.csparam\s+held_code\s*=\s*10$", text, re.M)


def test_reference_deck_fails_on_a_changed_template():
    sweep = sweep_deck()
    with pytest.raises(ValueError):
        trim.reference_deck(sweep.replace("Vstart", "Vgo"), 7)
    with pytest.raises(ValueError):
        trim.reference_deck(sweep + "Vbc2    bc2 0  0\n", 7)
    with pytest.raises(ValueError):
        trim.reference_deck(sweep, 16)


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
    monkeypatch.setattr(trim, "POLL_SECONDS", 0.01)
    return tmp_path


def test_runs_give_every_figure(fake_ngspice):
    runs = trim.Runs(fake_ngspice, limit=2)
    for code in range(5):
        runs.add(f"reference_code{code}", f"echo reference_code{code} = 0.69{code}\n")
    assert len(runs.running) == 2
    first, = runs.wait("reference_code3")
    assert first == {"reference_code3": 0.693}
    runs.finish()
    assert runs.figures["reference_code4"] == {"reference_code4": 0.694}
    assert not runs.running and not runs.queued


def test_runs_fail_on_a_failed_run(fake_ngspice):
    runs = trim.Runs(fake_ngspice)
    runs.add("good", "echo x = 1\n")
    runs.add("bad", "fail\n")
    with pytest.raises(ValueError):
        runs.add("good", "echo x = 2\n")
    with pytest.raises(RuntimeError):
        runs.finish()
    runs.stop()
    with pytest.raises(ValueError):
        runs.wait("unknown")
