#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py   Datasheet plots from a sign-off run
# ==============================================================================

import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import ngspice_bench  # noqa: E402
import noise_post  # noqa: E402
import sparam_post  # noqa: E402
import trim  # noqa: E402

CORNERS   = ["typ", "slow_hot", "slow_cold", "fast_cold"]
COLOURS   = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple",
             "fast_cold": "tab:green"}
SPAN      = (1.5e9, 3.5e9)
S11_LIMIT = -10.0
K_LIMIT   = 1.0
SIZE      = (6.4, 4.0)
TALL      = (6.4, 4.8)
DPI       = 100

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------


def view(text):
    """The core's view from a bench's cells file: as extracted or as drawn."""
    match = re.search(r"^\*\s+lna_core(,\s+extracted by\s+\S+)?\s*$", text, re.M)
    if not match:
        raise ValueError("the cells file names no lna_core")
    return "extracted core" if match.group(1) else "schematic core"


def common_view(paths):
    views = set()
    for path in paths:
        try:
            views.add(view(Path(path).read_text()))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if len(views) != 1:
        raise ValueError(f"the corners were run on different views: {sorted(views)}")
    return views.pop()


def trim_readings(text):
    """Detector reading at each code in volts, the best code and the kept code."""
    figures = ngspice_bench.read_figures(text)
    readings = trim.readings_by_code(figures)
    codes = []
    for name in ("best_code", "kept_code"):
        value = ngspice_bench.require(figures, name)
        if value != int(value) or not 0 <= value < ngspice_bench.CODES:
            raise ValueError(f"{name} = {value} is not a bank code")
        codes.append(int(value))
    return readings, codes[0], codes[1]


def window(network, low, high):
    """Points from low to high, which the sweep must cover."""
    f = network.f
    if f[0] > low or f[-1] < high:
        raise ValueError(f"sweep {f[0]:.4g} to {f[-1]:.4g} Hz misses {low:.4g} to {high:.4g} Hz")
    return (f >= low) & (f <= high)


def least_k(networks):
    """Least Rollett K over the codes at every point of a common sweep."""
    codes = sorted(networks)
    if not codes:
        raise ValueError("no networks")
    frequency = networks[codes[0]].f
    for code in codes[1:]:
        if not np.array_equal(networks[code].f, frequency):
            raise ValueError(f"code {code} was swept at other frequencies")
    k = np.array([sparam_post.rollett(networks[code])[0] for code in codes])
    return frequency, np.min(k, axis=0)


def parsed(reader, path):
    """reader(path), naming the file in any parse error; numpy's own messages do not."""
    try:
        return reader(path)
    except ValueError as error:
        if str(path) in str(error):
            raise
        raise ValueError(f"{path}: {error}") from None


def read_codes(folder, prefix, reader):
    return {code: parsed(reader, folder / f"{prefix}_{code}.txt") for code in sparam_post.CODES}


def read_run(run):
    """Every figure the plots need, read before any plot is drawn."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} is not a folder")
    data = {"sparam": {}, "noise": {}}

    # S-parameters
    for corner in CORNERS:
        folder = spec / "sparam" / corner
        nominal = read_codes(folder, "nominal", sparam_post.read_network)
        judged = read_codes(folder, "corner", sparam_post.read_network)
        data["sparam"][corner] = {
            "best": sparam_post.best_code(nominal),
            "networks": judged,
            "s11": [sparam_post.s11_band_db(judged[code]) for code in sparam_post.CODES],
            "k": least_k(judged),
        }
    typ = data["sparam"]["typ"]
    for code in sparam_post.neighbours(typ["best"]):
        window(typ["networks"][code], *SPAN)
    data["sparam_view"] = common_view(spec / "sparam" / c / "cells.spice" for c in CORNERS)

    # Noise
    for corner in CORNERS:
        folder = spec / "noise" / corner
        nominal = read_codes(folder, "nominal", noise_post.read_s11)
        nf = read_codes(folder, "noise", noise_post.nf_db)
        data["noise"][corner] = {
            "best": sparam_post.best_code(nominal),
            "nf": [nf[code] for code in sparam_post.CODES],
        }
    data["noise_view"] = common_view(spec / "noise" / c / "cells.spice" for c in CORNERS)

    # Trim
    folder = spec / "trim" / "typ"
    log = folder / "command.log"
    data["readings"], data["trim_best"], data["trim_kept"] = parsed(
        lambda path: trim_readings(path.read_text()), log)
    data["trim_view"] = common_view([folder / "cells.spice"])
    data["level_trim"] = sparam_post.board_param("level_trim")
    data["f_trim"] = sparam_post.board_param("f_trim")
    return data


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------


def titled(axes, what, where):
    axes.set_title(f"{what}\n{where}", fontsize=10)


def save(figure, path):
    """PNG in 256 colours, which keeps each plot near a quarter of its RGBA size."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def plot_sparam(data, path):
    typ = data["sparam"]["typ"]
    best = typ["best"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=TALL)
    for code in sparam_post.neighbours(best):
        network = typ["networks"][code]
        inside = window(network, *SPAN)
        label = f"code {code}" + (" (best)" if code == best else "")
        upper.plot(network.f[inside] / 1e9, network.s_db[inside, 1, 0], label=label)
        lower.plot(network.f[inside] / 1e9, network.s_db[inside, 0, 0], label=label)
    for axes in (upper, lower):
        axes.axvspan(sparam_post.BAND[0] / 1e9, sparam_post.BAND[1] / 1e9, color="0.9")
        axes.grid(True, alpha=0.4)
    lower.axhline(S11_LIMIT, color="black", linestyle=":", label="limit")
    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("frequency (GHz)")
    lower.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    upper.legend(fontsize=8)
    lower.legend(fontsize=8, loc="lower left")
    titled(upper, "S21 and S11 at the best bank code and its neighbours",
           f"sparam bench, typ, {data['sparam_view']}")
    save(figure, path)


def plot_s11_codes(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        result = data["sparam"][corner]
        axes.plot(sparam_post.CODES, result["s11"], marker=".", color=COLOURS[corner], label=corner)
        axes.plot(result["best"], result["s11"][result["best"]], marker="o", markersize=9,
                  fillstyle="none", color=COLOURS[corner])
    axes.axhline(S11_LIMIT, color="black", linestyle=":", label="limit")
    axes.set_xticks(list(sparam_post.CODES))
    axes.set_xlabel("bank code (circled: best code of the nominal pass)")
    axes.set_ylabel("worst S11, 2.40 to 2.48 GHz (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    titled(axes, "Worst in-band S11 against the bank code",
           f"sparam bench, every corner, {data['sparam_view']}")
    save(figure, path)


def plot_noise(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        result = data["noise"][corner]
        axes.plot(sparam_post.CODES, result["nf"], marker=".", color=COLOURS[corner], label=corner)
        axes.plot(result["best"], result["nf"][result["best"]], marker="o", markersize=9,
                  fillstyle="none", color=COLOURS[corner])
    axes.set_xticks(list(sparam_post.CODES))
    axes.set_xlabel("bank code (circled: best code of the nominal pass)")
    axes.set_ylabel("NF at 2.45 GHz (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    titled(axes, "Noise figure against the bank code, an estimate from .noise",
           f"noise bench, every corner, {data['noise_view']}")
    save(figure, path)


def plot_stability(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, k = data["sparam"][corner]["k"]
        axes.plot(frequency / 1e9, k, color=COLOURS[corner], label=corner)
    axes.axhline(K_LIMIT, color="black", linestyle=":", label="K = 1")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("least Rollett K (dimensionless)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    titled(axes, "Least Rollett K over the sixteen bank codes",
           f"sparam bench, every corner, {data['sparam_view']}")
    save(figure, path)


def plot_readings(data, path):
    readings = 1000 * np.array(data["readings"])
    level = 1000 * data["level_trim"]
    best, kept = data["trim_best"], data["trim_kept"]
    codes = np.arange(len(readings))
    above = readings > level
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=TALL)

    # The lower panel zooms on the level, where the readings differ by a few mV
    for axes in (upper, lower):
        axes.plot(codes, readings, color="tab:blue")
        axes.plot(codes[above], readings[above], "o", color="tab:blue", label="above the level")
        axes.plot(codes[~above], readings[~above], "o", color="tab:blue", fillstyle="none",
                  label="below the level")
        axes.axhline(level, color="black", linestyle=":", label=f"level_trim, {level:.1f} mV")
        axes.axvline(best, color="tab:green", linestyle="--", label=f"best code {best}, S11 sweep")
        axes.plot(kept, readings[kept], "*", markersize=14, color="tab:red",
                  label=f"kept code {kept}")
        axes.set_ylabel("reading (mV)")
        axes.grid(True, alpha=0.4)
    lower.set_ylim(level - 3, level + 2)
    lower.set_xticks(codes)
    lower.set_xlabel("bank code")
    upper.legend(fontsize=8, loc="lower center")
    titled(upper, f"Detector reading at f_trim = {data['f_trim'] / 1e9:.2f} GHz against the bank code",
           f"trim bench, typ, {data['trim_view']}")
    save(figure, path)


PLOTS = [
    ("sparam_typ.png",    plot_sparam),
    ("s11_by_code.png",   plot_s11_codes),
    ("nf_by_code.png",    plot_noise),
    ("stability_k.png",   plot_stability),
    ("trim_readings.png", plot_readings),
]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER")
    try:
        data = read_run(argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_datasheet.py: {error}")

    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS:
        plot(data, out / name)
        print(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
