#!/usr/bin/env python3
# ==============================================================================
# trim.py   Exhaustive S11 sweep and co-simulated trim
# ==============================================================================

import os
import re
import signal
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from ngspice_bench import (CODES, VVP, Runs, best_code, by_code,  # noqa: E402
                           children_cpu_minutes, code_error, deck, macro_kit_cells, require,
                           s11_by_code, substitute, write_spiceinit)
from sparam_post import centre_of_top_three  # noqa: E402

# Reference runs
PROCESSES = 5
PREDICTED = 4
JUDGED = 4
FINE_RELTOL = 1e-5
FULL_STEP = 0.98


# ------------------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------------------

def readings_by_code(figures):
    readings = by_code(figures, "reading_code")
    if min(readings) < 0:
        raise ValueError("the co-simulated trim gave no detector reading at some code")
    return readings


def peak_step(readings):
    """Detector step from the peak code to the nearer of its second neighbours, in volts."""
    peak = max(range(len(readings)), key=lambda code: readings[code])
    neighbours = [readings[code] for code in (peak - 2, peak + 2) if 0 <= code < len(readings)]
    return readings[peak] - max(neighbours)


def longest_run(decisions):
    """Length of the longest run of codes that beat the level."""
    longest = run = 0
    for beat in decisions:
        run = run + 1 if beat else 0
        longest = max(longest, run)
    return longest


def logic_level(value, supply):
    if not 0.0 - 0.05 * supply <= value <= 1.05 * supply:
        raise ValueError(f"logic output at {value} V with a {supply} V supply")
    if 0.2 * supply < value < 0.8 * supply:
        raise ValueError(f"logic output at {value} V is neither 0 nor 1")
    return value > supply / 2


def code_of(figures, prefix, supply):
    """A 4-bit code from the logic levels prefix0 to prefix3, bit 0 first."""
    return sum(logic_level(require(figures, f"{prefix}{bit}"), supply) << bit for bit in range(4))


def highest_codes(values, count):
    """The count codes of the highest values, highest first; the lower code wins a tie."""
    if len(values) < count:
        raise ValueError(f"{count} codes asked of {len(values)}")
    return sorted(range(len(values)), key=lambda code: (-values[code], code))[:count]


def reference_reading(figures, code):
    value = require(figures, f"reference_code{code}")
    if value < 0:
        raise ValueError(f"the reference run of code {code} gave no detector reading")
    return value


def decision_offset(figures, code):
    """Level at which a held code's decision flips, less the mean of vdet before its read."""
    if require(figures, "reference_search_edge"):
        raise ValueError(f"the decision of code {code} flips outside the level search")
    flip = require(figures, "reference_flip")
    mean = require(figures, "reference_mean")
    if flip < 0 or mean < 0:
        raise ValueError(f"the reference run of code {code} gave no flip or no mean")
    return flip - mean


def step_share(figures, name):
    """Share of a run's time at the full step, which the pre-warped tones need."""
    share = require(figures, "full_step_share")
    if not FULL_STEP <= share <= 1.0:
        raise ValueError(f"{name} ran {100 * share:.1f} % of its time at the full step, "
                         "so its pre-warped tones are off")
    return share


def reading_error(readings, references, count=JUDGED):
    """Largest distance of a sweep reading from its reference over the count highest codes."""
    errors = []
    for code in highest_codes(readings, count):
        if code not in references:
            raise ValueError(f"code {code} is among the {count} highest but has no reference")
        errors.append(abs(readings[code] - references[code]))
    return max(errors)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_step(text):
    """The trim deck's t_step in seconds."""
    match = re.search(r"^\.param\s+t_step\s*=\s*(\d+(?:\.\d*)?)p\s*$", text, re.M)
    if not match:
        raise ValueError("the trim deck sets no t_step in ps")
    return float(match.group(1)) * 1e-12


def reference_deck(sweep, code, step=None, reltol=None):
    """The sweep deck with no start, the bank held at code and the level searched, and its own
    step or tolerance."""
    if not 0 <= code < CODES:
        raise ValueError(f"no bank code {code}")
    text = substitute(sweep, r"^Vstart\s+start_src\s+0\s.*$", "Vstart  start_src 0   0")
    text = substitute(text, r"^Vcode\s+code_level\s+0\s.*$", f"Vcode   code_level 0  {code}")
    text = substitute(text, r"^(\.csparam\s+held_code\s*=\s*)\S+$", rf"\g<1>{code}")
    text = substitute(text, r"^(\.csparam\s+t_stop\s*=\s*)\S+$", r"\g<1>1940n")
    text = substitute(text, r"^(\.param\s+search\s*=\s*)\S+$", r"\g<1>1")
    if step is not None:
        text = substitute(text, r"^(\.param\s+t_step\s*=\s*)\S+$", rf"\g<1>{step * 1e12:g}p")
    if reltol is not None:
        text = substitute(text, r"^(\.option\s+reltol=)\S+", rf"\g<1>{reltol:g}")
    return text


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def add_reference(runs, sweep, code):
    name = f"reference_code{code}"
    if name not in runs:
        runs.add(name, reference_deck(sweep, code))


def add_convergence(runs, sweep, code, step):
    """Reruns of a reference at half the step and at the fine tolerance."""
    name = f"reference_code{code}"
    if f"{name}_half_step" not in runs:
        runs.add(f"{name}_half_step", reference_deck(sweep, code, step=step / 2))
    if f"{name}_fine_reltol" not in runs:
        runs.add(f"{name}_fine_reltol", reference_deck(sweep, code, reltol=FINE_RELTOL))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    if not VVP.exists():
        raise FileNotFoundError(f"{VVP} is not built; run make rtl")
    write_spiceinit(folder)
    started = time.monotonic()

    extra = macro_kit_cells(netlist)
    sweep = deck("benches/trim_cosim.sp", header, netlist, extra)
    step = deck_step(sweep)

    runs = Runs(folder, PROCESSES)
    try:
        # Sweep first, as it is the longest run
        runs.add("cosim", sweep)
        s11_deck = deck("benches/trim_s11.sp", header, netlist, extra)
        runs.add("s11", s11_deck)
        runs.add("order", substitute(s11_deck, r"^(\.param\s+test_mode\s*=\s*)0$", r"\g<1>1"))

        # References of the predicted highest codes while the sweep runs. The reruns
        # go first, because the half-step one is the longest and would otherwise
        # end after the sweep.
        order, = runs.wait("order")
        predicted = highest_codes(by_code(order, "drain_code"), PREDICTED)
        add_convergence(runs, sweep, predicted[0], step)
        for code in predicted:
            add_reference(runs, sweep, code)

        # Highest codes of the sweep that the prediction missed
        trim, = runs.wait("cosim")
        readings = readings_by_code(trim)
        judged = highest_codes(readings, JUDGED)
        for code in judged:
            add_reference(runs, sweep, code)
        add_convergence(runs, sweep, judged[0], step)
        runs.finish()
    finally:
        runs.stop()

    shares = [step_share(figures, name) for name, figures in runs.figures.items()
              if name == "cosim" or name.startswith("reference")]
    references = {code: reference_reading(runs.figures[f"reference_code{code}"], code)
                  for code in sorted(set(predicted) | set(judged))}
    highest = f"reference_code{judged[0]}"
    convergence = (highest, f"{highest}_half_step", f"{highest}_fine_reltol")
    reference, half_step, fine_reltol = (
        reference_reading(runs.figures[name], judged[0]) for name in convergence)
    offsets = {code: decision_offset(runs.figures[f"reference_code{code}"], code)
               for code in judged}
    offset, offset_half_step, offset_fine_reltol = (
        decision_offset(runs.figures[name], judged[0]) for name in convergence)

    s11 = s11_by_code(runs.figures["s11"])
    best = best_code(s11)
    flags = {name: logic_level(require(trim, name), supply)
             for name in ("done", "wide", "empty")}
    kept = code_of(trim, "kp", supply)
    on_bank = code_of(trim, "bk", supply)
    decisions = [logic_level(value, supply) for value in by_code(trim, "decision_code")]

    for code, value in enumerate(s11):
        print(f"s11_code{code} = {value:.3f}")
    for code, value in enumerate(readings):
        print(f"reading_code{code} = {value:.6f}")
    print(f"peak_step_mv = {1000 * peak_step(readings):.3f}")
    centre, gap = centre_of_top_three(readings)
    print(f"readings_centre = {centre}")
    print(f"level_gap_mv = {1000 * gap:.3f}")
    print(f"run_length = {longest_run(decisions)}")
    print(f"best_code = {best}")
    print(f"kept_code = {kept}")
    print(f"bank_after_trim = {on_bank}")
    for name, value in flags.items():
        print(f"{name} = {int(value)}")
    print(f"code_error = {code_error(kept, best, **flags)}")
    print(f"kept_gain_db = {require(trim, 'kept_gain_db'):.3f}")

    # References
    for code, value in references.items():
        print(f"reference_code{code} = {value:.6f}")
    print(f"unpredicted_codes = {len(set(judged) - set(predicted))}")
    print(f"reading_error_mv = {1000 * reading_error(readings, references):.4f}")
    print(f"reference_step_shift_mv = {1000 * abs(half_step - reference):.4f}")
    print(f"reference_reltol_shift_mv = {1000 * abs(fine_reltol - reference):.4f}")
    print(f"full_step_share = {min(shares):.4f}")

    # Decision offsets
    for code, value in offsets.items():
        print(f"decision_offset_code{code}_mv = {1000 * value:.4f}")
    print(f"decision_offset_mv = {1000 * max(abs(value) for value in offsets.values()):.4f}")
    print(f"offset_step_shift_mv = {1000 * abs(offset_half_step - offset):.4f}")
    print(f"offset_reltol_shift_mv = {1000 * abs(offset_fine_reltol - offset):.4f}")
    print(f"sweep_minutes = {runs.minutes['cosim']:.1f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.1f}")
    print(f"cpu_minutes = {children_cpu_minutes():.1f}")


if __name__ == "__main__":
    # A time-out ends the bench through finally, so no ngspice run is left behind
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
