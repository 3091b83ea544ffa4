# =============================================================================
# plots_noise.py  phase noise by source for the datasheet
# =============================================================================

import csv
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from donar import measure, noise, plots

TARGET_DBC = -94.0
LIMITS_DBC = (-160, -40)
SPECTRA    = "jitter_phase_noise.csv"
COLUMNS    = ("f_hz", "output", "free_white", "free_flicker")

# source groups of the model bench, by line style: oscillator solid, bias dash-dot, loop dotted
SOURCES = {
    "pair":      ("ring input pairs", "-"),
    "loads":     ("ring loads", "-"),
    "tails":     ("ring tails", "-"),
    "mirror":    ("tail mirror and enable", "-"),
    "dac":       ("band DAC", "-"),
    "v2i":       ("V2I and replica", "-"),
    "osc_other": ("other oscillator devices", "-"),
    "bias":      ("bias block", "-."),
    "pump":      ("charge pump", ":"),
    "filter":    ("loop filter", ":"),
}


def read_spectra(path):
    """Columns of the model bench's phase noise table, by name."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise measure.MeasureError(f"{path}: no spectra")
    names = rows[0]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise measure.MeasureError(f"{path}: no column {', '.join(missing)}")
    if not any(name.startswith("part_") for name in names):
        raise measure.MeasureError(f"{path}: no source column (part_...)")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if values.ndim != 2 or values.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: rows of unequal length")
    return {name: values[:, i] for i, name in enumerate(names)}


def hidden_traces(axis):
    """Labels of the lines that show no point inside the axes, and lines drawn without a label."""
    low, high = axis.get_ylim()
    left, right = axis.get_xlim()
    hidden = []
    for line in axis.get_lines():
        x, y = (np.asarray(values, dtype=float) for values in line.get_data())
        label = line.get_label()
        inside = (x >= left) & (x <= right) & (y >= low) & (y <= high)
        if label.startswith("_") or not np.any(inside):
            hidden.append(label)
    return hidden


def phase_noise(folder, target, title):
    plots.finished(folder, (SPECTRA,))
    spectra = read_spectra(Path(folder) / SPECTRA)
    freq = spectra["f_hz"]
    low, high = noise.BAND
    shown = (freq >= low / 2) & (freq <= high * 2)
    if np.count_nonzero(shown) < 2:
        raise measure.MeasureError(f"{folder}: no spectrum points within the plotted offsets")

    figure, axis = plt.subplots(figsize=(9.0, 4.8))
    axis.axvspan(low, high, color="tab:gray", alpha=0.08,
                 label=f"jitter band, {low / 1e3:g} kHz to {high / 1e6:g} MHz")
    free = spectra["free_white"] + spectra["free_flicker"]
    axis.semilogx(freq[shown], noise.dbc(free[shown]), "k--", linewidth=1,
                  label="oscillator sources, free-running")
    axis.semilogx(freq[shown], noise.dbc(spectra["output"][shown]), "k", linewidth=2,
                  label="output, closed loop (sum of sources)")

    # every source, largest first
    parts = sorted((name for name in spectra if name.startswith("part_")),
                   key=lambda name: -np.sum(spectra[name][shown]))
    palette = plt.cm.tab10(np.arange(len(parts)) % 10)
    for name, colour in zip(parts, palette):
        label, style = SOURCES.get(name[5:], (name[5:], "-"))
        axis.semilogx(freq[shown], noise.dbc(spectra[name][shown]), linestyle=style, color=colour,
                      linewidth=1.2, label=label)
    axis.plot([1e6], [TARGET_DBC], "rv", label=f"oscillator target, {TARGET_DBC:g} dBc/Hz at 1 MHz")

    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    # The floor drops below the quietest source's peak, so every source shows.
    peaks = [np.nanmax(line.get_ydata(), initial=-np.inf) for line in axis.get_lines()]
    quietest = min((peak for peak in peaks if np.isfinite(peak)), default=LIMITS_DBC[0])
    axis.set_ylim(min(LIMITS_DBC[0], 10 * np.floor(quietest / 10 - 1)), LIMITS_DBC[1])
    axis.set_xlim(freq[shown][0], freq[shown][-1])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    axis.set_title(textwrap.fill(title, 100), fontsize=9)
    hidden = hidden_traces(axis)
    if hidden:
        raise measure.MeasureError(f"{folder}: traces outside the plot or unnamed: {', '.join(hidden)}")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m donar.plots_noise FOLDER TARGET TITLE", file=sys.stderr)
        return 2
    folder, target, title = arguments
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    try:
        phase_noise(folder, target, title)
    except (measure.MeasureError, OSError) as error:
        print(f"plots_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
