#!/usr/bin/env python3
# ==============================================================================
# model.py   Block runs, model parameters and trim on the model
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from ngspice_bench import (CODES, ROOT, Runs, best_code, by_code,  # noqa: E402
                           children_cpu_minutes, code_error, deck, macro_kit_cells,
                           read_figures, require, s11_by_code, write_spiceinit)
from sparam_post import UNTRIMMED  # noqa: E402

BOARD = ROOT / "benches/lib/board.spice"
MACRO = ROOT / "cells/foslar.spice"
SOURCES = ["rtl/trim_ctrl.sv", "model/foslar_model.sv", "tb/model_trim_tb.sv"]

R_PORT = 50.0

# The blocks run one after another beside the macro's S11 sweeps
PROCESSES = 2

# Tester search and noise draws
DRAWS = 24
FIRST_LEVEL = 0.2
COARSE_STEP = 0.01
FINE_STEP = 0.25e-3

# Tone levels of the margin runs against p_trim_dbm
TONE_STEPS_DB = {"tone_low": -3.0, "tone_high": 3.0}

# Largest amplitude that counts as no tone in the detector's run
NO_TONE = 1e-3

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
CORE_PINS = ["vin", "vgate", "vsrc", "vld", "vout"]
BANK_PINS = ["vgate", "vsrc"]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number such as 11.8n, 2.01e9 or 600f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def board(name, text):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise ValueError(f"the board file has no .param {name}")
    return spice_number(match.group(1))


def wire_load(net, text):
    """The estimated wire capacitance on a net of the macro, in farads."""
    match = re.search(rf"^X\w+\s+{net}\s+vss\s+cparasitic\s+c=(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise ValueError(f"the macro has no wire load on {net}")
    return spice_number(match.group(1))


def tagged(text, tag, fields):
    """Lines 'tag f1 f2 ...' of a log, each split into its fields."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 1:
            raise ValueError(f"unreadable line: {line.strip()}")
        rows.append(parts[1:])
    if not rows:
        raise ValueError(f"the simulation printed no {tag} lines")
    return rows


def admittances(text, pins, key_fields=0):
    """Complex admittances from 'admittance [key] sense drive re im' lines."""
    matrices = {}
    for row in tagged(text, "admittance", key_fields + 4):
        key = tuple(int(float(field)) for field in row[:key_fields])
        sense, drive = row[key_fields:key_fields + 2]
        value = complex(float(row[-2]), float(row[-1]))
        matrix = matrices.setdefault(key, np.full((len(pins), len(pins)), np.nan, complex))
        matrix[pins.index(sense), pins.index(drive)] = value
    for key, matrix in matrices.items():
        if np.isnan(matrix).any():
            raise ValueError(f"admittance matrix {key} is incomplete")
    return matrices


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def core_parameters(y, omega):
    """Lumped elements of lna_core from its admittances at one frequency.

    Pins in order: rf_in, gate, src, ld, rf_out. A drive at a pin returns
    current into the others through the elements between them, so each
    coupling term is minus the element's admittance. The gate's current for a
    drive at the source gives Cgs alone, and what the source's current holds
    beyond it is gm with its transit delay. The gate's current for a drive at
    ld is the layout's coupling of the two, which the stage's gain multiplies.
    Cdc's loss stays in its own branch, because as a conductance from the gate
    to ground it would take about 1 dB of gain at 5.4 pF.
    """
    rf_in, gate, src, ld, rf_out = range(5)
    c_dc = -y[rf_in, gate].imag / omega
    g_dc = -y[rf_in, gate].real
    c_gs = -y[gate, src].imag / omega
    c_gd = -y[gate, ld].imag / omega
    transconductance = -y[src, gate] - 1j * omega * c_gs
    c_out = -y[rf_out, ld].imag / omega
    gm = abs(transconductance)
    if transconductance.real <= 0 or c_gs <= 0 or c_dc <= 0 or c_out <= 0:
        raise ValueError("the core's admittances do not describe a biased common-source stage")
    return {
        "c_in": y[rf_in, rf_in].imag / omega - c_dc,
        "c_dc": c_dc,
        "g_dc": g_dc,
        "c_gs": c_gs,
        "c_gd": c_gd,
        "c_g": y[gate, gate].imag / omega - c_dc - c_gs - c_gd,
        "g_g": y[gate, gate].real - g_dc,
        "c_s": (y[src, src] - transconductance).imag / omega - c_gs,
        "g_s": (y[src, src] - transconductance).real,
        "gm": gm,
        "tau_gm": -np.angle(transconductance) / omega,
        # The cascode passes the drain current with a small loss
        "alpha": abs(y[ld, gate] + 1j * omega * c_gd) / gm,
        "g_d": y[ld, ld].real,
        "c_d": y[ld, ld].imag / omega - c_out - c_gd,
        "c_out": c_out,
        "c_o": y[rf_out, rf_out].imag / omega - c_out,
    }


def bank_parameters(y, omega):
    """Series R and C of the bank's branch, and its admittance to ground."""
    branch = -y[0, 1]
    impedance = 1 / branch
    if impedance.imag >= 0:
        raise ValueError("the bank's branch is not capacitive")
    return {
        "c_bank": -1 / (omega * impedance.imag),
        "r_bank": impedance.real,
        "c_bank_g": (y[0, 0] - branch).imag / omega,
        "g_bank_g": (y[0, 0] - branch).real,
        "c_bank_s": (y[1, 1] - branch).imag / omega,
        "g_bank_s": (y[1, 1] - branch).real,
    }


def detector_law(amplitudes, readings):
    """The detector's reading at each amplitude of its run, the no-tone reading first.

    The model reads a square law between neighbouring points. The readings are
    kept as measured, so a detector that does not rise shows in the trim.
    """
    points = sorted(zip(amplitudes, readings))
    if len(points) < 4:
        raise ValueError("the detector law needs the no-tone reading and three amplitudes")
    if abs(points[0][0]) > NO_TONE:
        raise ValueError(f"the detector's run has no reading without a tone "
                         f"(lowest amplitude {points[0][0]} V)")
    law = {"det_points": len(points)}
    for index, (amplitude, reading) in enumerate(points):
        if index and amplitude <= points[index - 1][0] + NO_TONE:
            raise ValueError(f"the detector's run repeats the amplitude {amplitude} V")
        law[f"det_amplitude{index}"] = amplitude
        law[f"det_reading{index}"] = reading
    return law


def law_exponent(law, low, high):
    """Least-squares slope of log(rise) against log(amplitude) from low to high."""
    v0 = law["det_reading0"]
    inside = [(law[f"det_amplitude{index}"], law[f"det_reading{index}"] - v0)
              for index in range(1, law["det_points"])
              if low <= law[f"det_amplitude{index}"] <= high]
    if len(inside) < 2:
        raise ValueError(f"fewer than two swept amplitudes lie from {low} to {high} V")
    if min(rise for _, rise in inside) <= 0:
        raise ValueError("the detector does not rise above its no-tone reading")
    slope, _ = np.polyfit(np.log([a for a, _ in inside]), np.log([r for _, r in inside]), 1)
    return float(slope)


def comparator_offset(strobes):
    """Input difference where the decisions of a slow ramp turn from 0 to 1."""
    strobes = sorted(strobes)
    decisions = [beat for _, beat in strobes]
    flips = sum(1 for before, after in zip(decisions, decisions[1:]) if before != after)
    if flips != 1 or decisions[0] or not decisions[-1]:
        raise ValueError(f"the ramp's decisions do not turn once from 0 to 1: {decisions}")
    first = decisions.index(True)
    return 0.5 * (strobes[first - 1][0] + strobes[first][0])


def open_circuit_amplitude(power_dbm, resistance=R_PORT):
    """Peak open-circuit voltage of a source that makes power_dbm available."""
    return 2 * math.sqrt(2 * resistance * 10 ** ((power_dbm - 30) / 10))


def tone_margin(errors):
    """Worse code error of the runs with the tone off its production level."""
    if set(errors) != set(TONE_STEPS_DB):
        raise ValueError(f"the tone margin needs the runs {sorted(TONE_STEPS_DB)}")
    return max(errors.values())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def draws(text):
    """Kept code, flags and sweeps of every noise draw of the search."""
    results = []
    for line in text.splitlines():
        match = re.match(r"^draw(\d+) = (\d+) (\d) (\d) (\d) (\d+) (\S+)$", line.strip())
        if match:
            kept, done, wide, empty, sweeps = (int(group) for group in match.groups()[1:6])
            results.append({"kept": kept, "done": done, "wide": wide, "empty": empty,
                            "sweeps": sweeps, "level": float(match.group(7))})
    return results


def trim_figures(results, best):
    """Worst code error over the draws, and the share of draws within one code."""
    if not results:
        raise ValueError("the model's search reported no draws")
    errors = [code_error(r["kept"], best, bool(r["done"]), bool(r["wide"]), bool(r["empty"]))
              for r in results]
    return max(errors), 100.0 * sum(error <= 1 for error in errors) / len(errors)


def s21_error(model, transistors):
    """Largest difference of S21 over the codes, in dB."""
    if len(model) != CODES or len(transistors) != CODES:
        raise ValueError("S21 is needed at every code")
    return max(abs(a - b) for a, b in zip(model, transistors))


def interpolated_peak(values):
    """Code of the largest value, moved by a parabola through it and its neighbours."""
    if len(values) != CODES:
        raise ValueError(f"expected {CODES} codes, got {len(values)}")
    peak = max(range(CODES), key=lambda code: (values[code], -code))
    if peak in (0, CODES - 1):
        return float(peak)
    below, top, above = values[peak - 1], values[peak], values[peak + 1]
    curvature = below - 2 * top + above
    if curvature >= 0:
        return float(peak)
    return peak + 0.5 * (below - above) / curvature


def tracking(peak_low, peak_high, best_low, best_high):
    """Move of the detected peak for each code that the best code moves."""
    if best_low == best_high:
        raise ValueError("the best code does not move between the two gate coils")
    return (peak_low - peak_high) / (best_low - best_high)


# ------------------------------------------------------------------------------
# Coil cases
# ------------------------------------------------------------------------------

def coil_cases(text):
    """Lg low, nominal and high, each with the low, nominal and high Q of all three coils."""
    tolerance = board("lg_tolerance", text)
    qualities = [board(name, text) for name in ("q_coil_low", "q_coil", "q_coil_high")]
    return [(1 + sign * tolerance, quality) for sign in (-1, 0, 1) for quality in qualities]


def lg_window_cases(factors, quality):
    """Gate coils at the given factors of nominal, all at one Q, for the window study."""
    cases = [(float(factor), quality) for factor in factors.split(",")]
    if 1.0 not in [factor for factor, _ in cases]:
        raise ValueError("the gate coils of the window study must include nominal")
    return cases


def case_name(lg_factor, quality):
    return f"lg{round(1000 * lg_factor):04d}_q{round(quality):02d}"


def case_board(text, coils):
    """The board file with its lg, ls and q_coil replaced."""
    for name, value in coils.items():
        text, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)\S+\s*$", rf"\g<1>{value:.6e}",
                              text, flags=re.M)
        if count != 1:
            raise ValueError(f"the board file has no single .param {name}")
    return text


def coil_figures(cases, nominal_quality):
    """Worst code error and kept S11 over the cases, worst S11 at the reset code, and tracking.

    Each case holds its Lg factor and Q, the transistors' worst in-band S11 by code, and
    the model's draws and detector amplitudes by code.
    """
    if not cases:
        raise ValueError("no coil cases")
    errors = [trim_figures(case["draws"], best_code(case["s11"]))[0] for case in cases]
    kept_s11 = [case["s11"][draw["kept"]] for case in cases for draw in case["draws"]]
    at_nominal_q = {case["lg_factor"]: case for case in cases if case["quality"] == nominal_quality}
    if len(at_nominal_q) < 2:
        raise ValueError("tracking needs two gate coils at the nominal Q")
    low, high = at_nominal_q[min(at_nominal_q)], at_nominal_q[max(at_nominal_q)]
    return {
        "code_error": max(errors),
        "s11_kept_db": max(kept_s11),
        "s11_reset_db": max(case["s11"][UNTRIMMED] for case in cases),
        "tracking": tracking(interpolated_peak(low["amplitudes"]),
                             interpolated_peak(high["amplitudes"]),
                             best_code(low["s11"]), best_code(high["s11"])),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Tighter settings for the check that the kept and best codes hold, outside CI
TIGHT = {
    "tran 5p 400n 0 20p": "tran 2p 400n 0 5p",
    "tran 10p 1050n 0 20p": "tran 5p 1050n 0 5p",
}


def tightened(deck_text):
    """The deck with a tenth of the relative tolerance and a quarter of the step."""
    if os.environ.get("MODEL_TIGHT") != "1":
        return deck_text
    for loose, tight in TIGHT.items():
        deck_text = deck_text.replace(loose, tight)
    return deck_text.replace("\n.control", "\n.option reltol=1e-5\n\n.control", 1)


def coil_scale(name):
    """Factor on a coil, for runs with the coils off nominal."""
    return float(os.environ.get(f"MODEL_{name.upper()}_SCALE", "1"))


def block_deck(template, header, netlist, extra="", replace=None):
    text = deck(template, header, netlist, extra)
    for token, value in (replace or {}).items():
        text = text.replace(token, value)
    return tightened(text)


def simulate_block(runs, template, name, header, netlist, extra="", replace=None):
    return runs.run(name, block_deck(template, header, netlist, extra, replace))


def block_decks(runs, header, netlist, extra):
    """Run the blocks alone, after the core run already queued, and return the parameters."""
    text = BOARD.read_text()
    macro = MACRO.read_text()
    f_rf, f_trim = board("f_rf", text), board("f_trim", text)
    omega_rf, omega_trim = 2 * math.pi * f_rf, 2 * math.pi * f_trim

    runs.wait("core")
    core_log = runs.logs["core"]
    core = core_parameters(admittances(core_log, CORE_PINS)[()], omega_rf)
    v_bias = require(read_figures(core_log), "v_bias")

    bank_log = simulate_block(runs, "benches/model_bank.sp", "bank", header, netlist, extra,
                              {"@VBIAS@": f"{v_bias:.6f}"})
    bank = admittances(bank_log, BANK_PINS, key_fields=1)
    if sorted(bank) != [(code,) for code in range(CODES)]:
        raise ValueError("the bank run did not cover every code")

    detector_log = simulate_block(runs, "benches/model_detector.sp", "detector", header,
                                  netlist, extra)
    loads = {state: complex(float(re_), float(im)) for state, re_, im in
             tagged(detector_log, "load", 3)}
    law = [(float(a), float(v)) for _, a, v in tagged(detector_log, "law", 3)]

    comparator_log = simulate_block(runs, "benches/model_comparator.sp", "comparator",
                                    header, netlist, extra)
    strobes = [(float(d), float(b) > 0.5) for _, d, b in tagged(comparator_log, "strobe", 3)]

    parameters = {
        "r_port": R_PORT, "q_coil": board("q_coil", text), "f_q": f_rf,
        "lg": board("lg", text) * coil_scale("lg"),
        "ls": board("ls", text) * coil_scale("ls"),
        "ld": board("ld", text),
        "f_rf": f_rf, "f_trim": f_trim,
        "a_trim": open_circuit_amplitude(board("p_trim_dbm", text)),
    }
    parameters.update(core)
    # The macro's own wiring on the core's nets
    parameters["c_g"] += wire_load("gate", macro)
    parameters["c_d"] += wire_load("ld", macro)
    parameters["c_o"] += wire_load("rf_out", macro)
    for code in range(CODES):
        for name, value in bank_parameters(bank[(code,)], omega_rf).items():
            parameters[f"{name}{code}"] = value
    parameters["g_det_on"] = loads["on"].real
    parameters["c_det_on"] = loads["on"].imag / omega_trim
    parameters["g_det_off"] = loads["off"].real
    parameters["c_det_off"] = loads["off"].imag / omega_trim
    parameters.update(detector_law(*zip(*law)))
    parameters["cmp_offset"] = comparator_offset(strobes)
    parameters["cmp_noise"] = require(read_figures(comparator_log), "noise_v")
    return parameters


def compile_model(folder):
    vvp = folder.resolve() / "model_trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] +
                   [str(ROOT / source) for source in SOURCES], check=True)
    return vvp


def run_model(vvp, parameters, folder, name):
    arguments = [f"+{key}={value:.9e}" for key, value in parameters.items()]
    arguments += ["+seed=1", f"+seeds={DRAWS}", f"+first_level={FIRST_LEVEL}",
                  f"+coarse_step={COARSE_STEP}", f"+fine_step={FINE_STEP}"]
    (folder / f"{name}.args").write_text("\n".join(arguments) + "\n")
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder,
                            capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model run failed; see {log}")
    return result.stdout


def model_results(log):
    """S21, worst S11, detector amplitude by code and the draws of one model run."""
    figures = read_figures("\n".join(line for line in log.splitlines()
                                     if line.startswith("model_")))
    results = draws(log)
    if len(results) != DRAWS:
        raise ValueError(f"the model's search reported {len(results)} of {DRAWS} draws")
    return {
        "s21_model": by_code(figures, "model_s21_code"),
        "s11_model": by_code(figures, "model_s11_code"),
        "amplitudes": by_code(figures, "model_amplitude_code"),
        "draws": results,
    }


def case_coils(lg_factor, quality, nominal):
    return {"lg": nominal["lg"] * lg_factor, "ls": nominal["ls"], "q_coil": quality}


def add_transistor_case(runs, lg_factor, quality, nominal, header, netlist, extra, folder):
    """Queue the whole macro's S11 sweep over the codes with one case's coils."""
    name = case_name(lg_factor, quality)
    board_file = folder / f"board_{name}.spice"
    board_file.write_text(case_board(BOARD.read_text(), case_coils(lg_factor, quality, nominal)))
    macro_deck = deck("benches/trim_s11.sp", header, netlist, extra)
    include = ".include benches/lib/board.spice"
    if macro_deck.count(include) != 1:
        raise ValueError("the S11 sweep does not include the board file once")
    macro_deck = macro_deck.replace(include, f".include {board_file.name}")
    runs.add(f"macro_{name}", tightened(macro_deck))
    return {"name": name, "lg_factor": lg_factor, "quality": quality}


def transistor_figures(runs, case):
    """Worst in-band S11 and S21 by code of the whole macro in one case."""
    sweep, = runs.wait(f"macro_{case['name']}")
    return {**case, "s11": s11_by_code(sweep), "s21": by_code(sweep, "s21_code")}


def print_case(case):
    best = best_code(case["s11"])
    kept = [draw["kept"] for draw in case["draws"]]
    error, _ = trim_figures(case["draws"], best)
    name = case["name"]
    print(f"{name}_best_code = {best}")
    print(f"{name}_code_error = {error}")
    print(f"{name}_s11_best_db = {case['s11'][best]:.3f}")
    print(f"{name}_s11_kept_db = {max(case['s11'][code] for code in kept):.3f}")
    print(f"{name}_s11_code{UNTRIMMED}_db = {case['s11'][UNTRIMMED]:.3f}")
    print(f"{name}_peak = {interpolated_peak(case['amplitudes']):.3f}")
    counts = {code: kept.count(code) for code in sorted(set(kept))}
    print(f"{name} kept codes (draws): " +
          ", ".join(f"{code} ({count})" for code, count in counts.items()))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder)

    extra = macro_kit_cells(netlist)
    text = BOARD.read_text()

    # The nominal coils alone, or with --coils the tolerance cases (or the gate-coil
    # window), so that a fault on the nominal trim does not rerun every case
    nominal = {"lg": board("lg", text) * coil_scale("lg"),
               "ls": board("ls", text) * coil_scale("ls")}
    nominal_quality = board("q_coil", text)
    window = os.environ.get("MODEL_LG_FACTORS")
    coil_run = "--coils" in sys.argv[1:]
    if not coil_run:
        cases = [(1.0, nominal_quality)]
    elif window:
        cases = lg_window_cases(window, nominal_quality)
    else:
        cases = coil_cases(text)

    # The coils sit off the core, so the blocks are run once for every coil case,
    # while the whole macro's S11 sweeps of the cases run beside them. The core goes
    # first, and each block then takes the place that the one before it freed.
    runs = Runs(folder, PROCESSES)
    try:
        runs.add("core", block_deck("benches/model_core.sp", header, netlist))
        cases = [add_transistor_case(runs, lg_factor, quality, nominal, header, netlist, extra,
                                     folder)
                 for lg_factor, quality in cases]
        parameters = block_decks(runs, header, netlist, extra)
        cases = [transistor_figures(runs, case) for case in cases]
    finally:
        runs.stop()

    vvp = compile_model(folder)
    for case in cases:
        coils = case_coils(case["lg_factor"], case["quality"], nominal)
        log = run_model(vvp, {**parameters, **coils}, folder, f"model_{case['name']}")
        case.update(model_results(log))

    if coil_run:
        for case in cases:
            print_case(case)
        coils = coil_figures(cases, nominal_quality)
        print(f"coils_code_error = {coils['code_error']}")
        print(f"coils_s11_kept_db = {coils['s11_kept_db']:.3f}")
        print(f"coils_s11_code{UNTRIMMED}_db = {coils['s11_reset_db']:.3f}")
        print(f"tracking = {coils['tracking']:.3f}")
        print(f"cpu_minutes = {children_cpu_minutes():.1f}")
        return

    centre = cases[0]
    best = best_code(centre["s11"])
    worst, within_one = trim_figures(centre["draws"], best)

    # The same blocks with the tone 3 dB either side of its level
    coils = case_coils(centre["lg_factor"], centre["quality"], nominal)
    tones = {}
    for name, step_db in TONE_STEPS_DB.items():
        tone = {**parameters, **coils, "a_trim": parameters["a_trim"] * 10 ** (step_db / 20)}
        tones[name] = model_results(run_model(vvp, tone, folder, f"model_{name}"))

    for name in ("gm", "c_gs", "c_g", "c_s", "alpha", "g_d", "c_d", "c_out",
                 "cmp_offset", "cmp_noise"):
        print(f"param_{name} = {parameters[name]:.6e}")
    last = parameters["det_points"] - 1
    print(f"param_det_v0 = {parameters['det_reading0']:.6e}")
    print(f"param_det_amplitude_max = {parameters[f'det_amplitude{last}']:.6e}")
    for code in range(CODES):
        print(f"s21_code{code} = {centre['s21'][code]:.3f}")
        print(f"model_s21_code{code} = {centre['s21_model'][code]:.3f}")
    print(f"best_code = {best}")
    print(f"model_best_code = {best_code(centre['s11_model'])}")
    print(f"s21_error_db = {s21_error(centre['s21_model'], centre['s21']):.3f}")
    print(f"kept codes of the draws: {' '.join(str(r['kept']) for r in centre['draws'])}")
    print(f"code_error = {worst}")
    print(f"within_one_pct = {within_one:.1f}")

    errors = {}
    for name, tone in tones.items():
        errors[name], _ = trim_figures(tone["draws"], best)
        print(f"{name} kept codes of the draws: {' '.join(str(r['kept']) for r in tone['draws'])}")
        print(f"{name}_amplitude_max_mv = {1000 * max(tone['amplitudes']):.2f}")
        print(f"{name}_code_error = {errors[name]}")
    print(f"tone_margin = {tone_margin(errors)}")

    # A detector that does not rise has no exponent, and its trim shows it
    low = min(tones["tone_low"]["amplitudes"])
    high = max(tones["tone_high"]["amplitudes"])
    try:
        print(f"detector_exponent = {law_exponent(parameters, low, high):.3f}")
    except ValueError as error:
        print(f"no detector exponent: {error}")
    print(f"cpu_minutes = {children_cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
