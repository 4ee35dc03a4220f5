# ==============================================================================
# test_trim.py   Tests of the trim bench's measurement code
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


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


def test_logic_levels():
    assert trim.logic_level(1.19, 1.2) is True
    assert trim.logic_level(0.01, 1.2) is False
    with pytest.raises(ValueError):
        trim.logic_level(0.6, 1.2)
    with pytest.raises(ValueError):
        trim.logic_level(2.0, 1.2)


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


def test_decision_offset_against_the_mean():
    figures = {"reference_flip": 0.727420, "reference_mean": 0.727479,
               "reference_search_edge": 0.0}
    assert trim.decision_offset(figures, 7) == pytest.approx(-0.059e-3)
    figures["reference_flip"] = 0.727579
    assert trim.decision_offset(figures, 7) == pytest.approx(0.1e-3)


def test_decision_offset_fails_at_the_window_edge():
    figures = {"reference_flip": 0.729476, "reference_mean": 0.727479,
               "reference_search_edge": 1.0}
    with pytest.raises(ValueError):
        trim.decision_offset(figures, 7)


def test_decision_offset_needs_a_flip_and_a_mean():
    with pytest.raises(ValueError):
        trim.decision_offset({"reference_mean": 0.7275, "reference_search_edge": 0.0}, 7)
    with pytest.raises(ValueError):
        trim.decision_offset({"reference_flip": -1.0, "reference_mean": 0.7275,
                              "reference_search_edge": 0.0}, 7)
    with pytest.raises(ValueError):
        trim.decision_offset({"reference_flip": 0.7275, "reference_mean": 0.7275}, 7)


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
    return (ROOT / "benches/trim_cosim.sp").read_text()


def test_deck_step():
    assert trim.deck_step(sweep_deck()) == pytest.approx(15e-12)
    assert trim.deck_step(".param   t_step  = 7.5p\n") == pytest.approx(7.5e-12)
    with pytest.raises(ValueError):
        trim.deck_step(".param   t_step  = 0.02n\n")


def test_reference_deck_holds_the_code():
    text = trim.reference_deck(sweep_deck(), 5)
    assert re.search(r"^Vstart\s+start_src 0\s+0$", text, re.M)
    assert re.search(r"^Vcode\s+code_level 0\s+5$", text, re.M)
    assert re.search(r"^\.csparam\s+held_code\s*=\s*5$", text, re.M)
    assert "pwl(0 0 700n" not in text
    assert trim.deck_step(text) == pytest.approx(15e-12)


def test_only_the_reference_deck_searches():
    sweep = sweep_deck()
    assert re.search(r"^\.param\s+search\s*=\s*0$", sweep, re.M)
    text = trim.reference_deck(sweep, 7)
    assert re.search(r"^\.param\s+search\s*=\s*1$", text, re.M)
    assert re.search(r"^\.csparam\s+t_stop\s*=\s*1940n$", text, re.M)


def test_search_ends_before_the_reference_run():
    text = trim.reference_deck(sweep_deck(), 7)
    value = {name: float(re.search(rf"^\.param\s+{name}\s*=\s*([\d.]+)", text, re.M).group(1))
             for name in ("t_search", "search_steps")}
    t_flip = value["t_search"] * 1e-9 + (value["search_steps"] + 0.4) * 50e-9
    assert t_flip < 1940e-9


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
        trim.reference_deck(sweep + "Vcode   code_level 0  3\n", 7)
    with pytest.raises(ValueError):
        trim.reference_deck(sweep, 16)
