# ==============================================================================
# test_model.py   Tests of the model bench's parameter extraction
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

OMEGA = 2 * math.pi * 2.45e9


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("11.8n", 11.8e-9), ("2.01e9", 2.01e9), ("600f", 600e-15), ("-33", -33.0),
    ("1meg", 1e6), ("0.35N", 0.35e-9),
])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2x", "n"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        model.spice_number(text)


def test_board_and_wire_load():
    board = ".param lg            = 11.8n\n.param f_trim        = 2.01e9\n"
    macro = "XWgate  gate     vss  cparasitic c=4f\nXWld    ld       vss  cparasitic c=6f\n"
    assert model.board("lg", board) == pytest.approx(11.8e-9)
    assert model.board("f_trim", board) == pytest.approx(2.01e9)
    assert model.wire_load("ld", macro) == pytest.approx(6e-15)
    with pytest.raises(ValueError):
        model.board("ls", board)
    with pytest.raises(ValueError):
        model.wire_load("rf_out", macro)


def test_incomplete_admittances_fail():
    text = "admittance vgate vgate 1e-5 1e-3\nadmittance vsrc vgate 1e-5 1e-3\n"
    with pytest.raises(ValueError):
        model.admittances(text, model.BANK_PINS)


def test_garbled_tagged_line_fails():
    with pytest.raises(ValueError):
        model.tagged("law xa1 0.03\n", "law", 3)
    with pytest.raises(ValueError):
        model.tagged("nothing here\n", "law", 3)


# ------------------------------------------------------------------------------
# Parameters from known elements
# ------------------------------------------------------------------------------

def stage_admittances(omega, c_in=20e-15, c_dc=1.35e-12, g_dc=2e-4, c_gs=130e-15, c_g=40e-15,
                      g_g=1e-4, c_s=60e-15, g_s=6e-3, gm=35e-3, tau=1e-12, c_gd=5e-15,
                      c_d=300e-15, g_d=2.5e-3, c_out=600e-15, c_o=10e-15, alpha=0.99):
    """Admittance matrix of an ideal stage on the pins rf_in, gate, src, ld, rf_out."""
    y = np.zeros((5, 5), complex)
    j = 1j * omega
    transconductance = gm * np.exp(-1j * omega * tau)

    def element(a, b, value):
        y[a, a] += value
        y[b, b] += value
        y[a, b] -= value
        y[b, a] -= value

    element(0, 1, g_dc + j * c_dc)
    element(1, 2, j * c_gs)
    element(3, 4, j * c_out)
    element(1, 3, j * c_gd)
    y[0, 0] += j * c_in
    y[1, 1] += g_g + j * c_g
    y[2, 2] += g_s + j * c_s
    y[3, 3] += g_d + j * c_d
    y[4, 4] += j * c_o
    # Current gm vgs flows from ld into src
    y[2, 1] -= transconductance
    y[2, 2] += transconductance
    y[3, 1] += alpha * transconductance
    y[3, 2] -= alpha * transconductance
    return y


def test_core_elements_recovered():
    found = model.core_parameters(stage_admittances(OMEGA), OMEGA)
    expected = {"c_in": 20e-15, "c_dc": 1.35e-12, "g_dc": 2e-4, "c_gs": 130e-15, "c_g": 40e-15, "c_gd": 5e-15,
                "g_g": 1e-4, "c_s": 60e-15, "g_s": 6e-3, "gm": 35e-3, "tau_gm": 1e-12,
                "g_d": 2.5e-3, "c_d": 300e-15, "c_out": 600e-15, "c_o": 10e-15,
                "alpha": 0.99}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_core_without_gain_fails():
    with pytest.raises(ValueError):
        model.core_parameters(stage_admittances(OMEGA, gm=-35e-3), OMEGA)


def test_bank_branch_recovered():
    resistance, capacitance = 160.0, 100e-15
    branch = 1 / (resistance + 1 / (1j * OMEGA * capacitance))
    to_ground_gate, to_ground_src = 1e-5 + 1j * OMEGA * 5e-15, 2e-4 + 1j * OMEGA * 20e-15
    y = np.array([[branch + to_ground_gate, -branch], [-branch, branch + to_ground_src]])
    found = model.bank_parameters(y, OMEGA)
    assert found["c_bank"] == pytest.approx(capacitance)
    assert found["r_bank"] == pytest.approx(resistance)
    assert found["c_bank_g"] == pytest.approx(5e-15)
    assert found["c_bank_s"] == pytest.approx(20e-15)
    assert found["g_bank_g"] == pytest.approx(1e-5)
    assert found["g_bank_s"] == pytest.approx(2e-4)


def test_inductive_bank_fails():
    branch = 1 / (1j * OMEGA * 1e-9)
    with pytest.raises(ValueError):
        model.bank_parameters(np.array([[branch, -branch], [-branch, branch]]), OMEGA)


def test_detector_law_recovered():
    amplitudes = [0.06, 0.0, 0.12, 0.03, 0.09]
    readings = [0.3 + 25.0 * a**2 for a in amplitudes]
    law = model.detector_law(amplitudes, readings)
    assert law["det_points"] == 5
    assert [law[f"det_amplitude{index}"] for index in range(5)] == [0.0, 0.03, 0.06, 0.09, 0.12]
    assert law["det_reading0"] == pytest.approx(0.3)
    assert law["det_reading4"] == pytest.approx(0.3 + 25.0 * 0.12**2)


def test_dead_detector_keeps_its_law():
    law = model.detector_law([0.0, 0.03, 0.06, 0.09], [0.29, 0.29, 0.29, 0.29])
    assert law["det_reading3"] == pytest.approx(0.29)


def test_detector_law_needs_points():
    with pytest.raises(ValueError):
        model.detector_law([0.0, 0.1, 0.2], [0.3, 0.5, 0.9])


def test_detector_law_needs_a_silent_point():
    with pytest.raises(ValueError):
        model.detector_law([0.03, 0.06, 0.09, 0.12], [0.32, 0.39, 0.5, 0.66])


def test_detector_law_needs_distinct_amplitudes():
    with pytest.raises(ValueError):
        model.detector_law([0.0, 0.03, 0.06, 0.06], [0.3, 0.32, 0.39, 0.4])


def test_law_exponent_of_known_laws():
    amplitudes = [0.0, 0.03, 0.06, 0.09, 0.12, 0.15]
    square = model.detector_law(amplitudes, [0.3 + 25.0 * a**2 for a in amplitudes])
    cube = model.detector_law(amplitudes, [0.3 + 200.0 * a**3 for a in amplitudes])
    assert model.law_exponent(square, 0.05, 0.16) == pytest.approx(2.0)
    assert model.law_exponent(cube, 0.0, 1.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.law_exponent(square, 0.10, 0.14)


def test_law_exponent_needs_a_rise():
    amplitudes = [0.0, 0.03, 0.06, 0.09]
    flat = model.detector_law(amplitudes, [0.29, 0.29, 0.29, 0.29])
    with pytest.raises(ValueError):
        model.law_exponent(flat, 0.0, 0.1)


def test_tone_margin_takes_the_worse_level():
    assert model.tone_margin({"tone_low": 0, "tone_high": 3}) == 3
    assert model.tone_margin({"tone_high": 0, "tone_low": 3}) == 3
    with pytest.raises(ValueError):
        model.tone_margin({"tone_low": 0})


def test_comparator_offset_in_either_order():
    strobes = [(-0.6e-3, False), (-0.4e-3, False), (-0.2e-3, True), (0.0, True)]
    assert model.comparator_offset(strobes) == pytest.approx(-0.3e-3)
    assert model.comparator_offset(list(reversed(strobes))) == pytest.approx(-0.3e-3)


@pytest.mark.parametrize("decisions", [
    [False, True, False, True], [False, False, False, False], [True, True, True, True],
])
def test_comparator_offset_needs_one_turn(decisions):
    strobes = [(0.1e-3 * index, beat) for index, beat in enumerate(decisions)]
    with pytest.raises(ValueError):
        model.comparator_offset(strobes)


def test_open_circuit_amplitude():
    # 0 dBm available from 50 ohm is 0.316 V peak across the load, twice that open
    assert model.open_circuit_amplitude(0.0) == pytest.approx(0.6325, rel=1e-3)
    assert model.open_circuit_amplitude(-33.0) == pytest.approx(0.01416, rel=1e-3)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def draw(kept, done=1, wide=0, empty=0):
    return {"kept": kept, "done": done, "wide": wide, "empty": empty, "sweeps": 9, "level": 0.7}


def test_draws_read_from_log():
    log = "model_s21_code0 = 12.0\ndraw1 = 7 1 0 0 12 0.697100\ndraw2 = 9 1 1 0 48 0.9\n"
    results = model.draws(log)
    assert [r["kept"] for r in results] == [7, 9]
    assert results[1]["wide"] == 1 and results[1]["sweeps"] == 48


def test_worst_draw_in_either_order():
    results = [draw(8), draw(10), draw(7)]
    assert model.trim_figures(results, 8) == (2, pytest.approx(200 / 3))
    assert model.trim_figures(list(reversed(results)), 8) == (2, pytest.approx(200 / 3))


@pytest.mark.parametrize("flags", [{"done": 0}, {"wide": 1}, {"empty": 1}])
def test_unfinished_draw_is_missed(flags):
    worst, within_one = model.trim_figures([draw(8), draw(8, **flags)], 8)
    assert worst == 16
    assert within_one == pytest.approx(50.0)


def test_no_draws_fail():
    with pytest.raises(ValueError):
        model.trim_figures([], 8)


def test_s21_error_in_either_order():
    model_s21 = [14.0] * 16
    transistors = [14.0] * 16
    transistors[3] = 12.5
    transistors[9] = 14.8
    assert model.s21_error(model_s21, transistors) == pytest.approx(1.5)
    assert model.s21_error(transistors, model_s21) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        model.s21_error(model_s21[:15], transistors)


def test_tight_settings_only_when_asked(monkeypatch):
    deck = "title\ntran 5p 400n 0 20p\n.control\nrun\n.endc\n"
    monkeypatch.delenv("MODEL_TIGHT", raising=False)
    assert model.tightened(deck) == deck
    monkeypatch.setenv("MODEL_TIGHT", "1")
    tight = model.tightened(deck)
    assert "tran 2p 400n 0 5p" in tight and "20p" not in tight
    assert tight.index(".option reltol=1e-5") < tight.index(".control")


# ------------------------------------------------------------------------------
# Coil cases
# ------------------------------------------------------------------------------

BOARD_TEXT = """.param lg            = 11.8n
.param ls            = 0.35n
.param ld            = 7.5n
.param q_coil        = 10
.param lg_tolerance  = 0.05
.param q_coil_low    = 8
.param q_coil_high   = 12
"""


def test_nine_coil_cases():
    cases = model.coil_cases(BOARD_TEXT)
    assert len(cases) == 9
    assert sorted({round(factor, 6) for factor, _ in cases}) == [0.95, 1.0, 1.05]
    assert sorted({quality for _, quality in cases}) == [8, 10, 12]
    assert model.case_name(0.95, 8.0) == "lg0950_q08"
    assert model.case_name(1.05, 12.0) == "lg1050_q12"
    assert model.case_name(0.995, 10.0) == "lg0995_q10"
    with pytest.raises(ValueError):
        model.coil_cases(BOARD_TEXT.replace("q_coil_low", "q_low"))


def test_window_cases_include_nominal():
    cases = model.lg_window_cases("0.99,1.0,1.005", 10.0)
    assert cases == [(0.99, 10.0), (1.0, 10.0), (1.005, 10.0)]
    with pytest.raises(ValueError):
        model.lg_window_cases("0.99,1.01", 10.0)
    with pytest.raises(ValueError):
        model.lg_window_cases("0.99,x", 10.0)


def test_case_board_replaces_only_the_coils():
    text = model.case_board(BOARD_TEXT, {"lg": 11.21e-9, "q_coil": 8.0})
    assert model.board("lg", text) == pytest.approx(11.21e-9)
    assert model.board("q_coil", text) == pytest.approx(8.0)
    assert model.board("q_coil_low", text) == pytest.approx(8.0)
    assert model.board("q_coil_high", text) == pytest.approx(12.0)
    assert model.board("ls", text) == pytest.approx(0.35e-9)
    with pytest.raises(ValueError):
        model.case_board(BOARD_TEXT, {"lgate": 1e-9})


def test_interpolated_peak_between_codes():
    # A parabola with its top at 6.3 is found there, and a mirrored one at 8.7
    values = [1 - (code - 6.3) ** 2 for code in range(16)]
    assert model.interpolated_peak(values) == pytest.approx(6.3)
    assert model.interpolated_peak(values[::-1]) == pytest.approx(15 - 6.3)
    edge = [float(code) for code in range(16)]
    assert model.interpolated_peak(edge) == 15.0
    with pytest.raises(ValueError):
        model.interpolated_peak(values[:15])


def test_tracking_sign_and_scale():
    # The peak moves half a code for each code that the best code moves
    assert model.tracking(8.0, 6.5, 9, 6) == pytest.approx(0.5)
    assert model.tracking(6.5, 8.0, 6, 9) == pytest.approx(0.5)
    assert model.tracking(6.5, 8.0, 9, 6) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        model.tracking(8.0, 6.5, 7, 7)


def coil_case(lg_factor, quality, best, kept, peak):
    s11 = [-5.0 - 15.0 / (1 + abs(code - best)) for code in range(16)]
    amplitudes = [1 - 0.01 * (code - peak) ** 2 for code in range(16)]
    return {"lg_factor": lg_factor, "quality": quality, "s11": s11,
            "amplitudes": amplitudes, "draws": [draw(code) for code in kept]}


def test_coil_figures_take_the_worst_case():
    cases = [coil_case(0.95, 10.0, 9, [8, 9], 8.0),
             coil_case(1.0, 10.0, 8, [8], 7.5),
             coil_case(1.0, 8.0, 8, [5, 8], 6.0),
             coil_case(1.05, 10.0, 6, [7], 7.0)]
    figures = model.coil_figures(cases, 10.0)
    assert figures["code_error"] == 3
    # Code 5 lies three codes from the best at Q 8: -5 - 15/4
    assert figures["s11_kept_db"] == pytest.approx(-8.75)
    # The reset code lies two codes from the best at Lg 1.05
    assert figures["s11_reset_db"] == pytest.approx(-10.0)
    assert figures["tracking"] == pytest.approx(1.0 / 3.0)
    assert model.coil_figures(cases[::-1], 10.0) == figures


def test_coil_figures_need_two_gate_coils():
    with pytest.raises(ValueError):
        model.coil_figures([coil_case(1.0, 10.0, 8, [8], 7.5)], 10.0)
    with pytest.raises(ValueError):
        model.coil_figures([], 10.0)
