# =============================================================================
# test_search.py  the search run's measurement on waveforms with known answers
# =============================================================================

import numpy as np
import pytest

from donar import measure, ngspice, search

VDD = 1.8
T = 10e-9


def square(time, rises, width=T / 2):
    """A 0/VDD wave high for `width` after each rise, with 2 ps ramps."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += VDD * np.clip((time - rise) / 2e-12 + 0.5, 0, 1)
        wave -= VDD * np.clip((time - rise - width) / 2e-12 + 0.5, 0, 1)
    return wave


def waves(start, settled_at, error, lock_at, code=37, lock_drop=None, stop=1.2e-6):
    time = np.arange(0, stop, 1e-12 * 250)
    edges = {"ref": start + 0.2e-9 + T * np.arange(int((stop - start) / T) - 1)}
    late = np.where(edges["ref"] < settled_at, error, 10e-12)
    # samples on each ramp, so that the crossings are exact
    corners = np.concatenate([edges["ref"], edges["ref"] + late, edges["ref"] + T / 2,
                              edges["ref"] + late + T / 2])
    time = np.union1d(time, np.concatenate([corners - 1e-12, corners + 1e-12]))
    found = {"ref": square(time, edges["ref"]), "fb": square(time, edges["ref"] + late)}
    lock = VDD * (time >= lock_at)
    if lock_drop is not None:
        lock = np.where((time >= lock_drop) & (time < lock_drop + 20e-9), 0.0, lock)
    found["lock"] = lock
    for i, name in enumerate(search.BANDS):
        found[name] = np.full_like(time, VDD * (code >> (5 - i) & 1))
    for name in ("lol", "cal_fail", "hold"):
        found[name] = np.zeros_like(time)
    return time, found


@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_segment_settles_at_the_first_of_sixteen_edges_in_the_window(error):
    start = 100e-9
    # the error leaves the window for the last time at the reference edge before 500.2 ns
    time, found = waves(start, 500e-9, error, lock_at=700e-9)
    result = search.judge_segment(time, found, VDD, "relock", start, 1.2e-6 - 20e-9)
    assert result["relock_settle_ns"] == pytest.approx(500.2 - 100, abs=0.5)
    assert result["relock_settle_ok"] == 1
    assert result["relock_lock_ns"] == pytest.approx(600, abs=0.5)
    assert result["relock_lock_held"] == 1
    assert result["relock_code"] == 37
    assert result["relock_lock_error_ps"] == pytest.approx(10, abs=1)


def test_segment_past_its_limit_or_with_a_dropped_lock_fails():
    start = 100e-9
    time, found = waves(start, 1000e-9, 300e-12, lock_at=700e-9, lock_drop=900e-9)
    result = search.judge_segment(time, found, VDD, "relock", start, 1.2e-6 - 20e-9)
    assert result["relock_settle_ns"] == pytest.approx(1000.2 - 100, abs=0.5)
    assert result["relock_settle_ok"] == 0
    assert result["relock_lock_held"] == 0


def test_code_reads_the_band_bits_msb_first():
    time, found = waves(0.0, 100e-9, 300e-12, lock_at=200e-9, code=0b100110)
    assert search.code_at(time, found, 500e-9, VDD) == 38
    time, found = waves(0.0, 100e-9, 300e-12, lock_at=200e-9, code=0b011001)
    assert search.code_at(time, found, 500e-9, VDD) == 25


def test_a_run_that_ends_early_fails():
    time, found = waves(0.0, 100e-9, 300e-12, lock_at=200e-9)
    with pytest.raises(ngspice.SimulationError):
        search.judge(time, found, VDD)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "search.wrdata"
    path.write_text("0 0 0\n1e-9 x 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["ref"])
