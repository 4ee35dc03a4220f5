# ==============================================================================
# test_sparam_post.py   Tests of the S-parameter post-processing
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sparam_post  # noqa: E402

FREQUENCY = np.linspace(0.1e9, 10e9, 991)
F_TRIM = 2.07e9


def db_to_linear(db):
    return 10 ** (np.asarray(db, dtype=float) / 20)


def write_code(path, s11, s21, s12, s22):
    columns = [FREQUENCY]
    for s in (s11, s21, s12, s22):
        s = np.broadcast_to(np.asarray(s, dtype=complex), FREQUENCY.shape)
        columns += [s.real, s.imag]
    header = "frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"
    np.savetxt(path, np.column_stack(columns), header=header, comments=" ")


def band_s11(worst_db, spike_db=-3.0):
    """S11 of worst_db at 2.48 GHz, 6 dB lower at 2.40 GHz, a spike out of band."""
    s11 = np.full(FREQUENCY.shape, db_to_linear(-30.0), dtype=complex)
    inside = (FREQUENCY >= 2.40e9 - 1e3) & (FREQUENCY <= 2.48e9 + 1e3)
    slope = (FREQUENCY[inside] - 2.48e9) / 0.08e9 * 6.0
    s11[inside] = db_to_linear(worst_db + slope)
    s11[np.isclose(FREQUENCY, 2.39e9)] = db_to_linear(spike_db)
    s11[np.isclose(FREQUENCY, 2.49e9)] = db_to_linear(spike_db)
    return s11


def write_set(directory, prefix, worst_by_code, s21_by_code=None, s12=0.01):
    for code in range(16):
        s21 = 10.0 if s21_by_code is None else s21_by_code[code]
        write_code(os.path.join(directory, f"{prefix}_{code}.txt"),
                   band_s11(worst_by_code[code]), s21, s12, 0.1)


# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------


def test_band_worst_ignores_points_outside(tmp_path):
    write_code(tmp_path / "one.txt", band_s11(-17.0), 3.0, 0.01, 0.1)
    network = sparam_post.read_network(tmp_path / "one.txt")
    assert sparam_post.s11_band_db(network) == pytest.approx(-17.0, abs=1e-9)


def test_s21_reads_gain_in_db_at_2g45(tmp_path):
    s21 = np.where(np.isclose(FREQUENCY, 2.45e9), 3.1623, 1.0)
    write_code(tmp_path / "one.txt", 0.1, s21, 0.01, 0.1)
    network = sparam_post.read_network(tmp_path / "one.txt")
    assert sparam_post.s21_db_at(network) == pytest.approx(10.0, abs=1e-3)


def test_rollett_of_a_pad_and_of_an_unstable_part(tmp_path):
    write_code(tmp_path / "pad.txt", 0.0, 0.5, 0.5, 0.0)
    k, delta = sparam_post.rollett(sparam_post.read_network(tmp_path / "pad.txt"))
    assert np.allclose(k, 2.125) and np.allclose(delta, 0.25)
    write_code(tmp_path / "hot.txt", 0.9, 2.0, 0.1, 0.9)
    k, delta = sparam_post.rollett(sparam_post.read_network(tmp_path / "hot.txt"))
    assert np.allclose(k, -0.61975) and np.allclose(delta, 0.61)


# ------------------------------------------------------------------------------
# Choices of best and worst, in both orders
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("best", [3, 12])
def test_best_code_is_the_least_worst_s11(tmp_path, best):
    worst = [-8.0 - 12.0 + abs(code - best) * 2.0 for code in range(16)]
    write_set(tmp_path, "nominal", worst)
    assert sparam_post.best_code(sparam_post.read_codes(tmp_path, "nominal")) == best


def test_best_code_tie_goes_to_the_lower_code(tmp_path):
    worst = [-10.0] * 16
    worst[5] = worst[9] = -20.0
    write_set(tmp_path, "nominal", worst)
    assert sparam_post.best_code(sparam_post.read_codes(tmp_path, "nominal")) == 5


@pytest.mark.parametrize("left, right, expected", [(-14.0, -16.0, -14.0), (-16.0, -14.0, -14.0)])
def test_trim_takes_the_worst_of_the_neighbours(tmp_path, left, right, expected):
    nominal = [-10.0] * 16
    nominal[7] = -25.0
    corner = [-5.0] * 16
    corner[6], corner[7], corner[8] = left, -20.0, right
    write_set(tmp_path, "nominal", nominal)
    write_set(tmp_path, "corner", corner)
    result = sparam_post.figures(sparam_post.read_codes(tmp_path, "nominal"),
                                 sparam_post.read_codes(tmp_path, "corner"), F_TRIM)
    assert result["best_code"] == 7
    assert result["s11_trim_db"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("edge, inner", [(0, 1), (15, 14)])
def test_trim_at_an_end_code_has_one_neighbour(tmp_path, edge, inner):
    nominal = [-10.0] * 16
    nominal[edge] = -25.0
    corner = [-3.0] * 16
    corner[edge], corner[inner] = -20.0, -15.0
    write_set(tmp_path, "nominal", nominal)
    write_set(tmp_path, "corner", corner)
    result = sparam_post.figures(sparam_post.read_codes(tmp_path, "nominal"),
                                 sparam_post.read_codes(tmp_path, "corner"), F_TRIM)
    assert result["s11_trim_db"] == pytest.approx(-15.0, abs=1e-9)


def test_code_is_chosen_at_nominal_and_judged_at_the_corner(tmp_path):
    nominal = [-10.0] * 16
    nominal[5] = -30.0
    corner = [-10.0] * 16
    corner[9] = -30.0
    gains = [12.0 + code for code in range(16)]
    write_set(tmp_path, "nominal", nominal, [0.5] * 16)
    write_set(tmp_path, "corner", corner, db_to_linear(gains))
    result = sparam_post.figures(sparam_post.read_codes(tmp_path, "nominal"),
                                 sparam_post.read_codes(tmp_path, "corner"), F_TRIM)
    assert result["best_code"] == 5
    assert result["s21_db"] == pytest.approx(17.0, abs=1e-9)
    assert result["s11_untrim_db"] == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(2, 14), (14, 2)])
def test_stability_takes_the_worst_code(tmp_path, low, high):
    write_set(tmp_path, "nominal", [-10.0] * 16)
    for code in range(16):
        s12 = {low: 0.2, high: 0.05}.get(code, 0.01)
        s11 = {low: 0.5, high: 0.6}.get(code, 0.1)
        write_code(tmp_path / f"corner_{code}.txt", s11, 2.0, s12, s11)
    result = sparam_post.figures(sparam_post.read_codes(tmp_path, "nominal"),
                                 sparam_post.read_codes(tmp_path, "corner"), F_TRIM)
    delta_low, delta_high = abs(0.25 - 0.4), abs(0.36 - 0.1)
    k_low = (1 - 0.5 + delta_low**2) / (2 * 0.4)
    assert result["k_min"] == pytest.approx(k_low, rel=1e-9)
    assert result["delta_max"] == pytest.approx(delta_high, rel=1e-9)


def s21_tone(at_trim, elsewhere=10.0):
    """|S21| of at_trim at F_TRIM only, so a peak read at 2.45 GHz is wrong."""
    s21 = np.full(FREQUENCY.shape, elsewhere, dtype=complex)
    s21[np.isclose(FREQUENCY, F_TRIM)] = at_trim
    return s21


def write_tones(directory, prefix, power_by_code, best):
    worst = [-10.0] * 16
    worst[best] = -25.0
    for code in range(16):
        write_code(os.path.join(directory, f"{prefix}_{code}.txt"), band_s11(worst[code]),
                   s21_tone(np.sqrt(power_by_code.get(code, 0.5))), 0.01, 0.1)


@pytest.mark.parametrize("left, right", [(0.99, 0.98), (0.98, 0.99)])
def test_peak_drop_takes_the_nearer_second_neighbour(tmp_path, left, right):
    write_tones(tmp_path, "nominal", {5: left, 6: 0.999, 7: 1.0, 8: 0.999, 9: right}, 7)
    peak, drop = sparam_post.detected_peak(sparam_post.read_codes(tmp_path, "nominal"), F_TRIM)
    assert peak == 7
    assert drop == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("peak, best", [(10, 8), (6, 8)])
def test_peak_offset_counts_codes_either_side(tmp_path, peak, best):
    write_tones(tmp_path, "nominal", {peak: 1.0, peak - 2: 0.9, peak + 2: 0.8}, best)
    write_set(tmp_path, "corner", [-10.0] * 16)
    result = sparam_post.figures(sparam_post.read_codes(tmp_path, "nominal"),
                                 sparam_post.read_codes(tmp_path, "corner"), F_TRIM)
    assert result["peak_code"] == peak
    assert result["peak_offset"] == 2
    assert result["peak_drop_pct"] == pytest.approx(10.0, rel=1e-9)


def test_peak_at_an_end_code_has_one_second_neighbour(tmp_path):
    write_tones(tmp_path, "nominal", {15: 1.0, 13: 0.95}, 15)
    peak, drop = sparam_post.detected_peak(sparam_post.read_codes(tmp_path, "nominal"), F_TRIM)
    assert (peak, drop) == (15, pytest.approx(5.0, rel=1e-9))


def test_trim_tone_off_the_sweep_fails(tmp_path):
    write_set(tmp_path, "nominal", [-10.0] * 16)
    with pytest.raises(ValueError):
        sparam_post.detected_peak(sparam_post.read_codes(tmp_path, "nominal"), 2.0715e9)


def test_board_param_reads_the_trim_tone(tmp_path):
    board = tmp_path / "board.spice"
    board.write_text(".param lg            = 12.8n\n.param f_trim        = 2.07e9\n")
    assert sparam_post.board_param("f_trim", board) == pytest.approx(2.07e9)
    with pytest.raises(ValueError):
        sparam_post.board_param("f_rf", board)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------


def test_missing_code_fails(tmp_path):
    write_set(tmp_path, "nominal", [-10.0] * 16)
    os.remove(tmp_path / "nominal_11.txt")
    with pytest.raises(OSError):
        sparam_post.read_codes(tmp_path, "nominal")


@pytest.mark.parametrize("text", [
    "frequency a b\n1e9 0.1 0.2\n2e9 0.1 0.2\n",
    "frequency\n1e9 0.1 0.2 0.1 0.2 0.1 0.2 0.1 nan\n2e9 0.1 0.2 0.1 0.2 0.1 0.2 0.1 0.2\n",
    "frequency\n2e9 0.1 0.2 0.1 0.2 0.1 0.2 0.1 0.2\n1e9 0.1 0.2 0.1 0.2 0.1 0.2 0.1 0.2\n",
    "Error: no such vector\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError):
        sparam_post.read_network(tmp_path / "bad.txt")


def test_narrow_sweep_fails(tmp_path):
    narrow = FREQUENCY[FREQUENCY < 2.45e9]
    data = np.column_stack([narrow] + [np.full(narrow.shape, 0.1)] * 8)
    np.savetxt(tmp_path / "narrow.txt", data, header="frequency", comments=" ")
    network = sparam_post.read_network(tmp_path / "narrow.txt")
    with pytest.raises(ValueError):
        sparam_post.s11_band_db(network)
    with pytest.raises(ValueError):
        sparam_post.s21_db_at(network)


def test_command_fails_without_files(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sparam_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "k_min" not in result.stdout


# ------------------------------------------------------------------------------
# Code kept by the controller's rule
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("values, kept, gap", [
    ([0.1] * 5 + [0.5, 0.9, 1.0, 0.95, 0.7] + [0.1] * 6, 7, 0.2),
    ([0.1] * 6 + [0.7, 0.95, 1.0, 0.9, 0.5] + [0.1] * 5, 8, 0.2),
])
def test_top_three_centre_in_both_orders(values, kept, gap):
    centre, found = sparam_post.centre_of_top_three(values)
    assert centre == kept
    assert found == pytest.approx(gap, rel=1e-9)


def test_split_top_three_keeps_the_longer_run():
    # The peak stands alone at 11; codes 8 and 9 make the longer run
    values = [0.1] * 16
    values[8], values[9], values[11], values[10] = 0.96, 0.97, 1.0, 0.5
    centre, _ = sparam_post.centre_of_top_three(values)
    assert centre == 8


def test_kept_offset_follows_the_rule_not_the_peak(tmp_path):
    # Largest reading at 11, but the top three are 9 to 11, so 10 is kept
    write_tones(tmp_path, "nominal", {9: 0.97, 10: 0.98, 11: 1.0, 12: 0.5, 13: 0.4}, 12)
    write_set(tmp_path, "corner", [-10.0] * 16)
    result = sparam_post.figures(sparam_post.read_codes(tmp_path, "nominal"),
                                 sparam_post.read_codes(tmp_path, "corner"), F_TRIM)
    assert result["peak_offset"] == 1
    assert result["kept_code"] == 10
    assert result["kept_offset"] == 2
    assert result["level_gap_pct"] == pytest.approx(47.0, rel=1e-9)


def test_too_few_codes_fail():
    with pytest.raises(ValueError):
        sparam_post.centre_of_top_three([1.0, 0.9, 0.8])
