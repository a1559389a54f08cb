"""Writes the datasheet's plots from a sign-off run of signoff/lumen_leak.toml and the model's sweeps.

usage: python3 doc/datasheet_plots.py RUN_FOLDER MODEL_SWEEP_FOLDER OUT_FOLDER
"""

import os
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SWEEP_TEMPS = (0, 20, 50, 75, 90, 100)
MISMATCH_TEMPS = (0, 50, 75, 100)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
PAD_CELL = "sg13g2_IOPadOut4mA"
PAD_SLEW_NS = 0.1
PAD_LOAD_PF = 10.0
PAD_LIBERTY = {"tt": "typ_1p2V_3p3V_25C", "slow": "slow_1p08V_3p0V_125C", "fast": "fast_1p32V_3p6V_m40C"}
STYLE = {"tt": "k", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}


class Missing(Exception):
    pass


def figures(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def need(found, name, where):
    if name not in found:
        raise Missing(f"{where} has no {name}")
    return found[name]


def sweep_points(run, corner):
    path = run / "spec" / "sweep" / corner / "command.log"
    found = figures(path)
    return {temp: {key: need(found, f"{key}_{temp}c", path) for key in ("lnr", "err", "conv_time_ms", "iavg_ua")}
            for temp in SWEEP_TEMPS}


def mismatch_samples(run):
    """Trimmed error of every mismatch sample at each temperature, from the sweep's sample runs."""
    folders = sorted((run / "spec" / "sweep").glob("tt_vdd_1.08_sample_*"))
    if len(folders) < 30:
        raise Missing(f"{run} holds {len(folders)} mismatch samples of the sweep, not 30")
    samples = {temp: [] for temp in MISMATCH_TEMPS}
    for folder in folders:
        path = folder / "command.log"
        found = figures(path)
        for temp in MISMATCH_TEMPS:
            samples[temp].append(need(found, f"err_{temp}c", path))
    return samples


def model_sweep(folder, corner):
    """Temperature, lnR from the code, and the trimmed error of the model's 1 C sweep through the RTL."""
    path = folder / f"sweep_{corner}.txt"
    if not path.is_file():
        raise Missing(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 3:
            raise Missing(f"{path}: '{line}' is no temperature, lnR and error")
        rows.append(tuple(float(field) for field in fields[:3]))
    if len(rows) < 101:
        raise Missing(f"{path} has {len(rows)} temperatures, not 101")
    return rows


def liberty_table(text, kind):
    """Index lists and rows of the first table of this kind in a Liberty pin block."""
    block = text[text.index(f"{kind} ("):]
    block = block[:block.index("}")]
    first = [float(value) for value in re.search(r'index_1 \("([^"]+)"\)', block)[1].split(",")]
    second = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', block)[1].split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block.split("values", 1)[1])]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise Missing(f"the {kind} table does not match its indices")
    return first, second, rows


def pad_skew_ns(text, cell=PAD_CELL, slew_ns=PAD_SLEW_NS, load_pf=PAD_LOAD_PF):
    """Change of a pulse's width through an output pad, fall delay less rise delay, from its Liberty."""
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise Missing(f"no {cell} in the Liberty")
    pin = text[text.index("pin (pad)", start):]
    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        slews, loads, rows = liberty_table(pin, kind)
        if slew_ns not in slews or load_pf not in loads:
            raise Missing(f"the {kind} table has no point at {slew_ns} ns and {load_pf} pF")
        delays[kind] = rows[slews.index(slew_ns)][loads.index(load_pf)]
    return delays["cell_fall"] - delays["cell_rise"]


def plot_lnr(run, model, out):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        rows = model_sweep(model, corner)
        axes.plot([row[0] for row in rows], [row[1] for row in rows], color=STYLE[corner], lw=1, label=f"{corner} model")
        points = sweep_points(run, corner)
        axes.plot(SWEEP_TEMPS, [points[temp]["lnr"] for temp in SWEEP_TEMPS], "o", color=STYLE[corner], ms=3)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("lnR = ln(t0/tB)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_lnr.png", dpi=110)


def plot_error(run, model, out):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        rows = model_sweep(model, corner)
        axes.plot([row[0] for row in rows], [row[2] for row in rows], color=STYLE[corner], lw=1, label=f"{corner} model")
        points = sweep_points(run, corner)
        axes.plot(SWEEP_TEMPS, [points[temp]["err"] for temp in SWEEP_TEMPS], "o", color=STYLE[corner], ms=3)
    axes.axhline(2, color="grey", ls="--", lw=0.8)
    axes.axhline(-2, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim (C)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_error.png", dpi=110)


def plot_mismatch(run, out):
    samples = mismatch_samples(run)
    figure, axes = plt.subplots(figsize=(5, 3.0))
    for temp in MISMATCH_TEMPS:
        axes.plot([temp] * len(samples[temp]), samples[temp], "o", color="k", ms=2, alpha=0.6)
    axes.axhline(2.5, color="grey", ls="--", lw=0.8)
    axes.axhline(-2.5, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after trim (C)")
    axes.set_title(f"{len(samples[0])} mismatch samples, tt, 1.08 V", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_mismatch.png", dpi=110)


def plot_conversion(run, out):
    figure, (time_axes, current_axes) = plt.subplots(1, 2, figsize=(7, 3.0))
    for corner in CORNERS:
        points = sweep_points(run, corner)
        time_axes.semilogy(SWEEP_TEMPS, [points[temp]["conv_time_ms"] for temp in SWEEP_TEMPS], "o-",
                           color=STYLE[corner], ms=3, lw=1, label=corner)
        current_axes.plot(SWEEP_TEMPS, [points[temp]["iavg_ua"] for temp in SWEEP_TEMPS], "o-",
                          color=STYLE[corner], ms=3, lw=1, label=corner)
    time_axes.set_xlabel("temperature (C)")
    time_axes.set_ylabel("conversion time (ms)")
    current_axes.set_xlabel("temperature (C)")
    current_axes.set_ylabel("analog current (uA)")
    current_axes.legend(fontsize=7)
    for axes in (time_axes, current_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_conversion.png", dpi=110)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    run, model, out = (pathlib.Path(arg) for arg in argv[1:])
    try:
        pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "lib"
        for corner, name in PAD_LIBERTY.items():
            skew = pad_skew_ns((pdk / f"sg13g2_io_{name}.lib").read_text())
            print(f"pad_skew_ns_{corner} = {skew:.4f}")
        plot_lnr(run, model, out)
        plot_error(run, model, out)
        plot_mismatch(run, out)
        plot_conversion(run, out)
    except (Missing, ValueError, KeyError, OSError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
