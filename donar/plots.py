# =============================================================================
# plots.py  lock transient and band plots for the datasheet
# =============================================================================

import csv
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from donar import loop, measure

LOCK_TITLE = "Transistor loop at tt, N = 10, 1 ns reference step (extracted core)"
BANDS_TITLE = "donar_osc bands 0 to 63 at tt, loaded by both buffers (extracted core)"
BAND_COLUMNS = ("code", "vctrl", "f_mhz")


def lock_transient(folder, target, title=LOCK_TITLE, vdd=1.8, hold=16):
    time, waves = measure.read_wrdata(Path(folder) / "loop.wrdata", list(loop.WRITTEN))
    ref_edges = measure.crossings(time, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(time, waves["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    if times.size < hold:
        raise measure.MeasureError(f"fewer than {hold} phase errors to plot")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(times * 1e9, errors * 1e12, ".-", markersize=3)
    upper.axhspan(-50, 50, color="tab:green", alpha=0.15)
    upper.axvspan(times[-hold] * 1e9, times[-1] * 1e9, color="tab:gray", alpha=0.2)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e9, waves["vctrl"])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    figure.suptitle(textwrap.fill(title, 80), fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def read_bands(path):
    """Band table of the vco bench as an array of code, vctrl and f_mhz."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in BAND_COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise measure.MeasureError(f"{path}: no column {', '.join(missing)}")
            rows = [[float(record[name]) for name in BAND_COLUMNS] for record in reader]
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: no band points")
    return np.array(rows)


def draw_bands(axis, rows):
    codes = np.unique(rows[:, 0])
    colours = plt.cm.viridis(np.linspace(0, 1, codes.size))
    for code, colour in zip(codes, colours):
        chosen = rows[rows[:, 0] == code]
        chosen = chosen[np.argsort(chosen[:, 1])]
        axis.plot(chosen[:, 1], chosen[:, 2], color=colour, linewidth=0.6)
    axis.axhspan(600, 1000, color="tab:gray", alpha=0.12)
    axis.set_xlabel("vctrl (V)")
    axis.grid(True, alpha=0.3)


def bands(csv_path, target, title=BANDS_TITLE):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    draw_bands(axis, read_bands(csv_path))
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(textwrap.fill(title, 80), fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def tuning(folder, target, title, corners=("tt", "ss_hot", "ff_cold")):
    """Band curves of the vco bench, one panel a corner, from its run folders."""
    tables = [read_bands(Path(folder) / corner / "bands.csv") for corner in corners]
    figure, axes = plt.subplots(1, len(corners), sharey=True,
                                figsize=(max(6.4, 3.2 * len(corners)), 3.8), squeeze=False)
    for axis, corner, rows in zip(axes[0], corners, tables):
        draw_bands(axis, rows)
        axis.set_title(corner, fontsize=9)
    axes[0][0].set_ylabel("frequency (MHz)")
    figure.suptitle(textwrap.fill(title, 100), fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(arguments):
    if len(arguments) < 4 or arguments[0] not in ("lock", "bands", "tuning"):
        print("usage: python3 -m donar.plots lock|bands|tuning SOURCE TARGET TITLE [CORNER ...]",
              file=sys.stderr)
        return 2
    kind, source, target, title = arguments[:4]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    if kind == "lock":
        lock_transient(source, target, title)
    elif kind == "bands":
        bands(source, target, title)
    else:
        tuning(source, target, title, arguments[4:] or ("tt", "ss_hot", "ff_cold"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
