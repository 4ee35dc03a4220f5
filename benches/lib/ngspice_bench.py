# ==============================================================================
# ngspice_bench.py   Decks, ngspice runs and figures of the Python benches
# ==============================================================================

import os
import re
import resource
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
VVP = ROOT / "build/rtl/trim_ctrl_cosim.vvp"
CODES = 16
MISSED = 16
POLL_SECONDS = 5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Figures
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
    return min(range(CODES), key=lambda code: (s11_worst[code], code))


def code_error(kept, best, done, wide, empty):
    """Distance of the kept code from the best, or MISSED without a clean trim."""
    if not done or wide or empty:
        return MISSED
    return abs(kept - best)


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


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit_folder() / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def checked_log(returncode, name, folder):
    """The log of a finished ngspice run, which must end without an error."""
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    if returncode != 0 or re.search(r"^\s*Error", text, re.M):
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    return text


class Runs:
    """ngspice runs side by side in one folder, at most limit at once.

    Each run writes name.sp and name.log, and its figures are kept by name.
    """

    def __init__(self, folder, limit):
        self.folder = folder
        self.limit = limit
        self.queued = []
        self.running = {}
        self.figures = {}
        self.logs = {}
        self.minutes = {}

    def __contains__(self, name):
        return name in self.figures or name in self.running or any(
            name == queued for queued, _ in self.queued)

    def add(self, name, deck_text, first=False):
        """Queue a run, at the head of the queue if first."""
        if name in self:
            raise ValueError(f"a run named {name} is already made")
        self.queued.insert(0 if first else len(self.queued), (name, deck_text))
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
            self.logs[name] = checked_log(process.returncode, name, self.folder)
            self.figures[name] = read_figures(self.logs[name])

    def wait(self, *names):
        """Figures of the named runs, once each has finished."""
        for name in names:
            if name not in self:
                raise ValueError(f"no run named {name}")
        # A freed place is filled only while waiting, so that a run the caller adds
        # next with first set takes it
        while True:
            self.reap()
            if all(name in self.figures for name in names):
                return [self.figures[name] for name in names]
            self.fill()
            time.sleep(POLL_SECONDS)

    def run(self, name, deck_text):
        """The log of one run, which goes ahead of the queue, once it has finished."""
        self.add(name, deck_text, first=True)
        self.wait(name)
        return self.logs[name]

    def finish(self):
        while self.queued or self.running:
            self.reap()
            self.fill()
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
