# =============================================================================
# plots.py  lock transient and band plots for the datasheet
# =============================================================================

import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib import colors

from donar import loop, measure

LOCK_TITLE   = "Transistor loop at tt, N = 10, 1 ns reference step (extracted core)"
BANDS_TITLE  = "donar_osc bands 0 to 63 at tt, loaded by both buffers (extracted core)"
BAND_COLUMNS = ("code", "vctrl", "f_mhz")
OUTPUT_RANGE = (600, 1000)
LABEL_STEP   = 8
LAST_FIGURE  = "cpu_s"


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def finished(folder, inputs):
    """Refuse a bench folder whose command did not run to its end, or whose inputs that run did
    not write. signoff writes command.log.cmd as the command starts and command.log as it ends,
    so every input must carry a time between the two, and the log must hold the bench's last
    figure with no traceback."""
    folder = Path(folder)
    start, log = folder / "command.log.cmd", folder / "command.log"
    for path in (start, log):
        if not path.is_file():
            raise measure.MeasureError(f"{path}: missing, so no bench finished in {folder}")
    text = log.read_text(errors="replace")
    if "Traceback" in text or not re.search(rf"^{LAST_FIGURE} = [-+0-9.eE]+\s*$", text, re.MULTILINE):
        raise measure.MeasureError(f"{log}: the bench stopped before its last figure ({LAST_FIGURE})")
    for name in inputs:
        if not (folder / name).is_file():
            raise measure.MeasureError(f"{folder / name}: missing, although the bench finished")

    # A copy that does not keep the times (cp without -p) is refused as well.
    begun, ended = start.stat().st_mtime, log.stat().st_mtime
    for name in inputs:
        written = (folder / name).stat().st_mtime
        if not begun <= written <= ended:
            raise measure.MeasureError(f"{folder / name}: not written by the run logged in {log}")


# -----------------------------------------------------------------------------
# Lock transient
# -----------------------------------------------------------------------------

def lock_events(folder, vdd=1.8):
    """Waves, phase errors and the marked events of a loop bench run: the divider's release,
    the reference step (the first reference rise after it) and the rise of the lock flag."""
    folder = Path(folder)
    finished(folder, ("loop.wrdata", "flags.wrdata"))
    time, waves = measure.read_wrdata(folder / "loop.wrdata", list(loop.WRITTEN))
    flag_time, flags = measure.read_wrdata(folder / "flags.wrdata", list(loop.FLAGS))

    release = measure.first_crossing(flag_time, flags["div_rst"], vdd / 2, loop.FIRST_RISE, rising=False)
    step = measure.first_crossing(time, waves["ref"], vdd / 2, release)
    ref_edges = measure.crossings(time, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(time, waves["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref_edges[ref_edges >= step], fb_edges)
    try:
        lock = measure.first_crossing(flag_time, flags["lock"], vdd / 2, step)
    except measure.MeasureError:
        lock = None
    return {"time": time, "waves": waves, "flag_time": flag_time, "flags": flags,
            "times": times, "errors": errors, "release": release, "step": step, "lock": lock}


def lock_transient(folder, target, title=LOCK_TITLE, vdd=1.8, hold=16):
    events = lock_events(folder, vdd)
    times, errors = events["times"] * 1e9, events["errors"] * 1e12
    if times.size < hold:
        raise measure.MeasureError(f"fewer than {hold} phase errors to plot")
    window = loop.WINDOW * 1e12
    release, step = events["release"] * 1e9, events["step"] * 1e9
    lock = None if events["lock"] is None else events["lock"] * 1e9
    start = release - 5 * loop.REF_PERIOD * 1e9
    time, flag_time = events["time"] * 1e9, events["flag_time"] * 1e9

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7.6, 7.4),
                                gridspec_kw={"height_ratios": [3, 3, 2, 1]})
    full, zoom, control, flag = axes

    # phase error, whole step and close to the window
    for axis in (full, zoom):
        axis.plot(times, errors, ".-", color="tab:blue", markersize=3, linewidth=1, label="phase error, fb - ref")
        axis.axhspan(-window, window, color="tab:green", alpha=0.2, label=f"lock window, +/-{window:g} ps")
        axis.axvspan(times[-hold], times[-1], color="tab:gray", alpha=0.2,
                     label=f"last {hold} cycles, lock rows judged")
        axis.set_ylabel("phase error (ps)")
    zoom.set_ylim(-4 * window, 4 * window)
    full.annotate(f"1 ns step\n{errors[0]:.0f} ps at {step:.1f} ns", (times[0], errors[0]),
                  xytext=(12, -6), textcoords="offset points", fontsize=7, va="top")
    zoom.set_title(f"phase error within +/-{4 * window:g} ps", fontsize=8, loc="left")

    control.plot(time, events["waves"]["vctrl"], color="tab:purple", linewidth=0.8)
    control.set_ylabel("vctrl (V)")
    flag.plot(flag_time, events["flags"]["lock"], color="tab:green", linewidth=1.2, label="lock")
    flag.plot(flag_time, events["flags"]["div_rst"], color="tab:gray", linewidth=1, linestyle="--",
              label="div_rst")
    flag.set_ylabel("logic (V)")
    flag.set_yticks([0, vdd])
    flag.set_xlabel("time (ns)")
    flag.legend(fontsize=7, loc="center right")

    # release, step and lock across every panel
    marks = [(release, "tab:gray", "--", f"release, {release:.1f} ns"),
             (step, "tab:blue", ":", f"reference step, {step:.1f} ns")]
    if lock is not None:
        marks.append((lock, "tab:green", "-.", f"lock asserted, {lock:.1f} ns ({lock - step:.0f} ns after the step)"))
    for axis in axes:
        for at, colour, style, label in marks:
            axis.axvline(at, color=colour, linestyle=style, linewidth=1, label=label if axis is full else None)
        axis.grid(True, alpha=0.3)
    if lock is None:
        full.plot([], [], " ", label=f"lock not asserted by {flag_time[-1]:.0f} ns")
    full.legend(fontsize=7, loc="upper right")
    full.set_xlim(start, max(time[-1], flag_time[-1]))

    figure.suptitle(textwrap.fill(title, 90), fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)
    return events


# -----------------------------------------------------------------------------
# Band curves
# -----------------------------------------------------------------------------

def read_bands(path):
    """Band table of the vco bench as an array of code, vctrl and f_mhz."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in BAND_COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise measure.MeasureError(f"{path}: no column {', '.join(missing)}")
            rows = [[float(record[name]) for name in BAND_COLUMNS] for record in reader]
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: no band points")
    return np.array(rows)


def band_colours(rows):
    """One colour a code, on a scale with a step for every code."""
    codes = np.unique(rows[:, 0])
    scale = colors.BoundaryNorm(np.arange(codes.min() - 0.5, codes.max() + 1.5), plt.cm.viridis.N)
    return plt.cm.ScalarMappable(norm=scale, cmap=plt.cm.viridis)


def labelled_codes(codes):
    """Every eighth code from the lowest, and the highest."""
    low, high = int(codes.min()), int(codes.max())
    return sorted(set(range(low, high + 1, LABEL_STEP)) | {high})


def draw_bands(axis, rows, mapping):
    """One curve a code, coloured by code, with every eighth code named at its right end."""
    codes = np.unique(rows[:, 0])
    named = labelled_codes(codes)
    for code in codes:
        chosen = rows[rows[:, 0] == code]
        chosen = chosen[np.argsort(chosen[:, 1])]
        colour = mapping.to_rgba(code)
        axis.plot(chosen[:, 1], chosen[:, 2], color=colour, linewidth=1.1 if code in named else 0.5)
        if code in named:
            axis.annotate(f"{code:g}", (chosen[-1, 1], chosen[-1, 2]), xytext=(3, 0),
                          textcoords="offset points", fontsize=6, va="center")
    axis.axhspan(*OUTPUT_RANGE, color="tab:gray", alpha=0.12)
    axis.text(0.02, (OUTPUT_RANGE[1] - 10), f"output range {OUTPUT_RANGE[0]} to {OUTPUT_RANGE[1]} MHz",
              transform=axis.get_yaxis_transform(), fontsize=6, va="top", color="0.2",
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.7, "pad": 1})
    low, high = rows[:, 1].min(), rows[:, 1].max()
    axis.set_xlim(low - 0.02 * (high - low), high + 0.12 * (high - low))
    axis.set_xlabel("vctrl (V)")
    axis.grid(True, alpha=0.3)


def code_bar(figure, axes, mapping, rows):
    bar = figure.colorbar(mapping, ax=axes, pad=0.02, fraction=0.04, aspect=30)
    bar.set_ticks(labelled_codes(np.unique(rows[:, 0])))
    bar.set_label("band code", fontsize=8)
    bar.ax.tick_params(labelsize=7)


def bands(csv_path, target, title=BANDS_TITLE):
    csv_path = Path(csv_path)
    finished(csv_path.parent, (csv_path.name,))
    rows = read_bands(csv_path)
    mapping = band_colours(rows)
    figure, axis = plt.subplots(figsize=(6.8, 4.4), layout="constrained")
    draw_bands(axis, rows, mapping)
    axis.set_ylabel("frequency (MHz)")
    code_bar(figure, axis, mapping, rows)
    axis.set_title(textwrap.fill(title, 80), fontsize=9)
    figure.savefig(target, dpi=90)
    plt.close(figure)


def tuning(folder, target, title, corners=("tt", "ss_hot", "ff_cold")):
    """Band curves of the vco bench, one panel a corner, from its run folders."""
    for corner in corners:
        finished(Path(folder) / corner, ("bands.csv",))
    tables = [read_bands(Path(folder) / corner / "bands.csv") for corner in corners]
    mapping = band_colours(np.vstack(tables))
    figure, axes = plt.subplots(1, len(corners), sharey=True, layout="constrained",
                                figsize=(max(6.8, 3.4 * len(corners) + 0.8), 4.2), squeeze=False)
    for axis, corner, rows in zip(axes[0], corners, tables):
        draw_bands(axis, rows, mapping)
        axis.set_title(corner, fontsize=9)
    axes[0][0].set_ylabel("frequency (MHz)")
    code_bar(figure, axes[0], mapping, np.vstack(tables))
    figure.suptitle(textwrap.fill(title, 110), fontsize=9)
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(arguments):
    if len(arguments) < 4 or arguments[0] not in ("lock", "bands", "tuning"):
        print("usage: python3 -m donar.plots lock|bands|tuning SOURCE TARGET TITLE [CORNER ...]",
              file=sys.stderr)
        return 2
    kind, source, target, title = arguments[:4]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    try:
        if kind == "lock":
            lock_transient(source, target, title)
        elif kind == "bands":
            bands(source, target, title)
        else:
            tuning(source, target, title, arguments[4:] or ("tt", "ss_hot", "ff_cold"))
    except (measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
