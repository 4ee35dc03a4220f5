#!/usr/bin/env python3
# ==============================================================================
# trim.py   Exhaustive S11 sweep and co-simulated trim
# ==============================================================================

import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

from sparam_post import centre_of_top_three, lowest_code

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
VVP = ROOT / "build/rtl/trim_ctrl_cosim.vvp"
CODES = 16
MISSED = 16

# Reference runs
PROCESSES = 5
PREDICTED = 4
JUDGED = 4
FINE_RELTOL = 1e-5
FULL_STEP = 0.98
POLL_SECONDS = 5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------------------

def read_figures(text):
    """Every 'name = number' line of an ngspice log, by name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable figure line: {line.strip()}")
    return figures


def require(figures, name):
    if name not in figures:
        raise ValueError(f"the simulation printed no {name}")
    return figures[name]


def by_code(figures, prefix):
    """The figures prefix0 to prefix15, in code order."""
    return [require(figures, f"{prefix}{code}") for code in range(CODES)]


def s11_by_code(figures):
    return by_code(figures, "s11_code")


def best_code(s11_worst):
    """Code with the lowest worst in-band S11; the lower code wins a tie."""
    if len(s11_worst) != CODES:
        raise ValueError(f"expected {CODES} codes, got {len(s11_worst)}")
    return lowest_code(dict(enumerate(s11_worst)))


def code_error(kept, best, done, wide, empty):
    """Distance of the kept code from the best, or MISSED without a clean trim."""
    if not done or wide or empty:
        return MISSED
    return abs(kept - best)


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

def kit_folder():
    """The kit under PDK_ROOT; there is no default, because a guess would hide a wrong set-up."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KeyError("PDK_ROOT is not set, so the kit's models and cells cannot be found")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise FileNotFoundError(f"no kit at {kit}")
    return kit


def kit_cells(netlist, names):
    """The kit's standard cells among names that the netlist does not define."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    text = (kit_folder() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    cells = []
    for name in names:
        if name in defined:
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ValueError(f"no kit cell {name}")
        cells.append(match.group(0))
    return "\n".join(cells)


def macro_kit_cells(netlist):
    """The kit's standard cells that the macro instantiates, as deck text."""
    top = (ROOT / "cells/foslar.spice").read_text()
    buffers = sorted(set(re.findall(r"\b(sg13g2_\w+)", top)))
    return f"* kit cells of the macro\n{kit_cells(Path(netlist).read_text(), buffers)}\n"


def deck(template, header, netlist, extra=""):
    body = (ROOT / template).read_text()
    return body.replace("@HEADER@", f".include {header}\n.include {netlist}\n{extra}").replace(
        "@VVP@", str(VVP))


def substitute(text, pattern, replacement):
    """text with the one match of a line pattern replaced."""
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ValueError(f"the deck holds {count} lines matching {pattern!r}, not one")
    return result


def deck_step(text):
    """The trim deck's t_step in seconds."""
    match = re.search(r"^\.param\s+t_step\s*=\s*(\d+(?:\.\d*)?)p\s*$", text, re.M)
    if not match:
        raise ValueError("the trim deck sets no t_step in ps")
    return float(match.group(1)) * 1e-12


def reference_deck(sweep, code, step=None, reltol=None):
    """The sweep deck with no start, the bank held at code, and its own step or tolerance."""
    if not 0 <= code < CODES:
        raise ValueError(f"no bank code {code}")
    text = substitute(sweep, r"^Vstart\s+start_src\s+0\s.*$", "Vstart  start_src 0   0")
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        text = substitute(text, rf"^Vbc{bit}\s+bc{bit}\s+0\s.*$", f"Vbc{bit}    bc{bit} 0  {level}")
    text = substitute(text, r"^(\.csparam\s+held_code\s*=\s*)\S+$", rf"\g<1>{code}")
    text = substitute(text, r"^(\.csparam\s+t_stop\s*=\s*)\S+$", r"\g<1>1500n")
    if step is not None:
        text = substitute(text, r"^(\.param\s+t_step\s*=\s*)\S+$", rf"\g<1>{step * 1e12:g}p")
    if reltol is not None:
        text = substitute(text, r"^(\.option\s+reltol=)\S+", rf"\g<1>{reltol:g}")
    return text


def checked_log(returncode, name, folder):
    """The log of a finished ngspice run, which must end without an error."""
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    if returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    return text


def simulate(deck_text, name, folder):
    """The log of one ngspice run, which must end without an error."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    with open(folder / f"{name}.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    return checked_log(result.returncode, name, folder)


class Runs:
    """ngspice runs side by side in one folder, at most PROCESSES at once."""

    def __init__(self, folder, limit=PROCESSES):
        self.folder = folder
        self.limit = limit
        self.queued = []
        self.running = {}
        self.figures = {}
        self.minutes = {}

    def __contains__(self, name):
        return name in self.figures or name in self.running or any(
            name == queued for queued, _ in self.queued)

    def add(self, name, deck_text):
        if name in self:
            raise ValueError(f"a run named {name} is already made")
        self.queued.append((name, deck_text))
        self.fill()

    def fill(self):
        while self.queued and len(self.running) < self.limit:
            name, deck_text = self.queued.pop(0)
            path = self.folder / f"{name}.sp"
            path.write_text(deck_text)
            out = open(self.folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder,
                                       stdout=out, stderr=subprocess.STDOUT)
            self.running[name] = (process, out, time.monotonic())

    def reap(self):
        for name, (process, out, started) in list(self.running.items()):
            if process.poll() is None:
                continue
            out.close()
            del self.running[name]
            self.minutes[name] = (time.monotonic() - started) / 60
            self.figures[name] = read_figures(checked_log(process.returncode, name, self.folder))
        self.fill()

    def wait(self, *names):
        """Figures of the named runs, once each has finished."""
        for name in names:
            if name not in self:
                raise ValueError(f"no run named {name}")
        while True:
            self.reap()
            if all(name in self.figures for name in names):
                return [self.figures[name] for name in names]
            time.sleep(POLL_SECONDS)

    def finish(self):
        while self.queued or self.running:
            self.reap()
            if self.running:
                time.sleep(POLL_SECONDS)

    def stop(self):
        self.queued.clear()
        for process, out, _ in self.running.values():
            process.kill()
            process.wait()
            out.close()
        self.running.clear()


def children_cpu_minutes():
    """User and system time of the finished runs this process started."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit_folder() / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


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

    runs = Runs(folder)
    try:
        # Sweep first, as it is the longest run
        runs.add("cosim", sweep)
        runs.add("s11", deck("benches/trim_s11.sp", header, netlist, extra))
        runs.add("order", deck("benches/trim_order.sp", header, netlist, extra))

        # References of the predicted highest codes while the sweep runs
        order, = runs.wait("order")
        predicted = highest_codes(by_code(order, "drain_code"), PREDICTED)
        for code in predicted:
            add_reference(runs, sweep, code)
        add_convergence(runs, sweep, predicted[0], step)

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
    reference, half_step, fine_reltol = (
        reference_reading(runs.figures[name], judged[0])
        for name in (highest, f"{highest}_half_step", f"{highest}_fine_reltol"))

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
