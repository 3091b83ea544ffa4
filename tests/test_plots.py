# =============================================================================
# test_plots.py  datasheet plots from bench run folders
# =============================================================================

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from donar import plots, plots_noise
from donar.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
STEP = 10e-12
PERIOD = 10e-9


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def finish(folder, inputs, log="cpu_s = 12.5\n", times=(1000, 1001, 1002)):
    """Mark folder as a bench run: start, inputs and log, at the given times."""
    start, written, ended = times
    (folder / "command.log.cmd").write_text("cd . && python3 -m donar.loop\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (start, start))
    for name in inputs:
        os.utime(folder / name, (written, written))
    os.utime(folder / "command.log", (ended, ended))


def test_finished_run_passes(tmp_path):
    (tmp_path / "data.csv").write_text("1\n")
    finish(tmp_path, ["data.csv"])
    plots.finished(tmp_path, ["data.csv"])


@pytest.mark.parametrize("log", ["lock_error_ps = 1.0\n",
                                 "cpu_s = 3\nTraceback (most recent call last):\n",
                                 "cpu_s = \n"])
def test_finished_refuses_a_bench_that_stopped(tmp_path, log):
    (tmp_path / "data.csv").write_text("1\n")
    finish(tmp_path, ["data.csv"], log=log)
    with pytest.raises(MeasureError):
        plots.finished(tmp_path, ["data.csv"])


@pytest.mark.parametrize("times", [(1000, 999, 1002), (1000, 1003, 1002)])
def test_finished_refuses_inputs_from_another_run(tmp_path, times):
    (tmp_path / "data.csv").write_text("1\n")
    finish(tmp_path, ["data.csv"], times=times)
    with pytest.raises(MeasureError):
        plots.finished(tmp_path, ["data.csv"])


@pytest.mark.parametrize("missing", ["command.log", "command.log.cmd", "data.csv"])
def test_finished_refuses_a_missing_file(tmp_path, missing):
    (tmp_path / "data.csv").write_text("1\n")
    finish(tmp_path, ["data.csv"])
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        plots.finished(tmp_path, ["data.csv"])


# -----------------------------------------------------------------------------
# Lock transient
# -----------------------------------------------------------------------------

def square(time, rises, vdd=1.8):
    """A wave high for half a period after each rise."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + PERIOD / 2)] = vdd
    return wave


def level(time, changes, vdd=1.8):
    """A logic wave that toggles at each time of changes, starting low."""
    wave = np.zeros_like(time)
    for change in changes:
        wave[time >= change] = vdd - wave[time >= change]
    return wave


def write_loop(folder, cycles, lock=(300e-9, 400e-9), flags=("div_rst", "lock", "lol")):
    """Release at 100.4 ns, reference rises every 10 ns, fb 1 ns late at 110 ns and decaying by
    half a cycle, lock high from 300 to 400 ns."""
    time = np.arange(0, cycles * PERIOD, STEP)
    rises = np.arange(cycles) * PERIOD
    after = rises[rises >= 110e-9]
    errors = 1e-9 * 0.5 ** np.arange(after.size)
    ref = square(time, rises)
    fb = square(time, after + errors)
    columns = [time, ref, time, fb, time, ref, time, np.full_like(time, -2e-3), time,
               np.full_like(time, 0.9), time, np.full_like(time, 0.9)]
    np.savetxt(folder / "loop.wrdata", np.column_stack(columns))
    waves = {"div_rst": level(time, (5e-9, 100.4e-9)), "lock": level(time, lock), "lol": 0 * time}
    columns = [column for name in flags for column in (time, waves[name])]
    np.savetxt(folder / "flags.wrdata", np.column_stack(columns))
    finish(folder, ["loop.wrdata", "flags.wrdata"])


def test_lock_events_known_answer(tmp_path):
    write_loop(tmp_path, 60)
    events = plots.lock_events(tmp_path)
    assert events["release"] == pytest.approx(100.4e-9, abs=2 * STEP)
    assert events["step"] == pytest.approx(110e-9, abs=2 * STEP)
    assert events["lock"] == pytest.approx(300e-9, abs=2 * STEP)
    assert events["times"][0] == pytest.approx(110e-9, abs=2 * STEP)
    assert events["errors"][0] == pytest.approx(1e-9, abs=2 * STEP)
    assert events["errors"][1] == pytest.approx(0.5e-9, abs=2 * STEP)


def test_lock_events_without_lock(tmp_path):
    write_loop(tmp_path, 30, lock=())
    assert plots.lock_events(tmp_path)["lock"] is None


def test_lock_transient_writes_a_plot(tmp_path):
    write_loop(tmp_path, 60)
    events = plots.lock_transient(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0
    assert events["lock"] == pytest.approx(300e-9, abs=2 * STEP)


def test_lock_transient_needs_the_hold_window(tmp_path):
    write_loop(tmp_path, 20)
    with pytest.raises(MeasureError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


def test_lock_transient_needs_the_lock_vector(tmp_path):
    write_loop(tmp_path, 60, flags=("div_rst", "lol"))
    with pytest.raises(MeasureError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


def test_lock_transient_needs_the_flags(tmp_path):
    write_loop(tmp_path, 60)
    (tmp_path / "flags.wrdata").unlink()
    with pytest.raises(MeasureError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


def test_lock_transient_needs_a_finished_run(tmp_path):
    write_loop(tmp_path, 60)
    (tmp_path / "command.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(MeasureError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


def test_lock_transient_needs_a_run(tmp_path):
    with pytest.raises(MeasureError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


# -----------------------------------------------------------------------------
# Band curves
# -----------------------------------------------------------------------------

def write_bands(folder, codes=64):
    rows = ["code,vctrl,f_mhz,iref_ua"]
    for code in range(codes):
        for vctrl in (0.5, 0.9, 1.3):
            rows.append(f"{code},{vctrl},{300 + 20 * code + 300 * (vctrl - 0.5):.3f},50")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bands.csv").write_text("\n".join(rows) + "\n")
    finish(folder, ["bands.csv"])


def test_every_eighth_code_and_the_last_are_named():
    assert plots.labelled_codes(np.arange(64)) == [0, 8, 16, 24, 32, 40, 48, 56, 63]
    assert plots.labelled_codes(np.arange(3, 12)) == [3, 11]


def test_band_colours_run_from_the_lowest_to_the_highest_code():
    rows = np.array([[63, 0.5, 1500], [0, 0.5, 300], [31, 0.5, 900]])
    mapping = plots.band_colours(rows)
    assert mapping.to_rgba(0) == pytest.approx(mapping.cmap(0))
    assert mapping.to_rgba(63) == pytest.approx(mapping.cmap(mapping.cmap.N - 1))
    assert mapping.to_rgba(31) != pytest.approx(mapping.to_rgba(32))


def test_tuning_and_bands_write_plots(tmp_path):
    for corner in ("tt", "ss_hot"):
        write_bands(tmp_path / corner)
    plots.tuning(tmp_path, tmp_path / "tuning.png", "title", ("tt", "ss_hot"))
    plots.bands(tmp_path / "tt" / "bands.csv", tmp_path / "bands.png", "title")
    assert (tmp_path / "tuning.png").stat().st_size > 0
    assert (tmp_path / "bands.png").stat().st_size > 0


def test_tuning_refuses_an_unfinished_corner(tmp_path):
    write_bands(tmp_path / "tt")
    write_bands(tmp_path / "ss_hot")
    (tmp_path / "ss_hot" / "command.log").write_text("f_low_mhz = 297\n")
    with pytest.raises(MeasureError):
        plots.tuning(tmp_path, tmp_path / "tuning.png", "title", ("tt", "ss_hot"))


# -----------------------------------------------------------------------------
# Phase noise by source
# -----------------------------------------------------------------------------

def write_spectra(folder, header=None, garble=False, silent=1e-3):
    freq = np.logspace(3, 8, 26)
    white = 1e-13 * np.ones_like(freq)
    parts = {f"part_{name}": white * scale for name, scale in
             (("pair", 1.0), ("dac", 3.0), ("pump", 0.1), ("osc_other", 1e-4), ("filter", silent))}
    output = sum(parts.values())
    columns = {"f_hz": freq, "loop_gain_db": 0 * freq, "output": output,
               "free_white": 1e-10 * (1e6 / freq) ** 2, "free_flicker": 1e-10 * (1e5 / freq) ** 3, **parts}
    names = header or list(columns)
    rows = [",".join(names)]
    rows += [",".join(f"{columns[name][i]:.6e}" for name in names) for i in range(freq.size)]
    if garble:
        rows[3] = rows[3].replace(",", ",x", 1)
    (folder / "jitter_phase_noise.csv").write_text("\n".join(rows) + "\n")
    finish(folder, ["jitter_phase_noise.csv"])


def test_phase_noise_draws_and_names_every_source(tmp_path):
    write_spectra(tmp_path)
    plots_noise.phase_noise(tmp_path, tmp_path / "noise.png", "title")
    assert (tmp_path / "noise.png").stat().st_size > 0


@pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")
def test_phase_noise_refuses_a_source_that_cannot_show(tmp_path):
    write_spectra(tmp_path, silent=0.0)
    with pytest.raises(MeasureError, match="loop filter"):
        plots_noise.phase_noise(tmp_path, tmp_path / "noise.png", "title")


def test_hidden_traces_finds_a_trace_off_the_axes_and_an_unnamed_one():
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots()
    axis.plot([1, 2], [-100, -110], label="seen")
    axis.plot([1, 2], [-200, -210], label="below")
    axis.plot([1, 2], [-120, -120])
    axis.set_ylim(-160, -40)
    assert plots_noise.hidden_traces(axis) == ["below", "_child2"]
    axis.set_ylim(-250, -40)
    assert plots_noise.hidden_traces(axis) == ["_child2"]
    plt.close(figure)


def test_phase_noise_refuses_a_missing_column(tmp_path):
    write_spectra(tmp_path, header=["f_hz", "output", "free_white", "part_pair"])
    with pytest.raises(MeasureError):
        plots_noise.phase_noise(tmp_path, tmp_path / "noise.png", "title")


def test_phase_noise_refuses_a_garbled_table(tmp_path):
    write_spectra(tmp_path, garble=True)
    with pytest.raises(MeasureError):
        plots_noise.phase_noise(tmp_path, tmp_path / "noise.png", "title")


def test_phase_noise_refuses_an_unfinished_run(tmp_path):
    write_spectra(tmp_path)
    (tmp_path / "command.log").unlink()
    with pytest.raises(MeasureError):
        plots_noise.phase_noise(tmp_path, tmp_path / "noise.png", "title")


# -----------------------------------------------------------------------------
# Layout picture
# -----------------------------------------------------------------------------

def layout_script():
    spec = importlib.util.spec_from_file_location("layout_png", ROOT / "doc" / "img" / "layout_png.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def named_layout():
    """A top cell holding part "ring" at (100, 50) um, which holds "stage_0" and "stage_1"."""
    import klayout.db as db
    script = layout_script()
    layout = db.Layout()
    layout.dbu = 0.001
    top, ring, stage = (layout.create_cell(name) for name in ("top", "ring_cell", "stage_cell"))
    stage.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 10000, 20000))
    for number, x in enumerate((0, 15000)):
        placed = ring.insert(db.CellInstArray(stage.cell_index(), db.Trans(x, 0)))
        placed.set_property(script.NAME_PROPERTY, f"stage_{number}")
    placed = top.insert(db.CellInstArray(ring.cell_index(), db.Trans(100000, 50000)))
    placed.set_property(script.NAME_PROPERTY, "ring")
    return script, layout, top


def test_block_boxes_read_instance_names():
    script, layout, top = named_layout()
    blocks = [("first", "ring", r"stage_0", "top"), ("both", "ring", r"stage_\d", "right")]
    (first, box, side), (both, union, _) = script.block_boxes(top, blocks)
    assert (first, side, both) == ("first", "top", "both")
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((100, 50, 110, 70))
    assert (union.left, union.right) == pytest.approx((100, 125))


def test_block_boxes_refuse_a_missing_block():
    script, layout, top = named_layout()
    with pytest.raises(LookupError):
        script.block_boxes(top, [("dac", "dac", r"XMD.*", "left")])


def test_labels_are_spread_apart_in_order():
    spread = layout_script().spread
    assert spread([10, 12], [4, 4], 0, 100) == pytest.approx([10, 14])
    assert spread([10, 30], [4, 4], 0, 100) == pytest.approx([10, 30])
    assert spread([95, 96], [4, 4], 0, 100) == pytest.approx([94, 98])
    assert spread([1, 50], [4, 4], 0, 100) == pytest.approx([2, 50])
