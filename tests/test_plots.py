# =============================================================================
# test_plots.py  lock transient plot from a loop run folder
# =============================================================================

import numpy as np
import pytest

from donar import plots
from donar.measure import MeasureError


def write_loop(folder, cycles):
    time = np.arange(0, cycles * 10e-9, 50e-12)
    ref = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    fb = np.where(((time - 20e-12) % 10e-9) < 5e-9, 1.8, 0.0)
    columns = [time, ref, time, fb, time, ref, time, np.full_like(time, -2e-3), time,
               np.full_like(time, 0.9), time, np.full_like(time, 0.9)]
    np.savetxt(folder / "loop.wrdata", np.column_stack(columns))


def test_lock_transient_writes_a_plot(tmp_path):
    write_loop(tmp_path, 20)
    plots.lock_transient(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0


def test_lock_transient_needs_the_hold_window(tmp_path):
    write_loop(tmp_path, 8)
    with pytest.raises(MeasureError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


def test_lock_transient_needs_a_run(tmp_path):
    with pytest.raises(OSError):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")
