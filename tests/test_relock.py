# =============================================================================
# test_relock.py  the relock pair run's choice, timing and measurement
# =============================================================================

import numpy as np
import pytest

from donar import logic, loop, measure, model, ngspice, relock, search
from test_search import square

VDD = 1.8
T = loop.REF_PERIOD


def case(source, target, phase, value, bound=1.3e-6):
    return {"kind": "pair", "from": source, "to": target, "phase": phase,
            "relock": value, "bound": bound}


# -----------------------------------------------------------------------------
# Worst pair
# -----------------------------------------------------------------------------

def pair_results():
    return [case(6, 10, 0.0, 500e-9), case(6, 10, 0.5, 640e-9),
            case(10, 6, 0.0, 610e-9), case(10, 6, 0.25, 590e-9),
            case(8, 7, 0.0, 620e-9), case(8, 7, 0.75, 300e-9),
            {"kind": "step_off", "from": 10, "to": 7, "relock": 900e-9, "bound": 1.3e-6}]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_is_the_slowest_over_its_phases_in_either_order(order):
    source, target, worst = relock.worst_pair(pair_results()[::order])
    assert (source, target) == (6, 10)
    assert worst == pytest.approx(640e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_a_pair_that_never_locks_counts_as_the_run_length(order):
    results = pair_results() + [case(7, 9, 0.25, None, bound=1.3e-6), case(7, 9, 0.0, 400e-9)]
    source, target, worst = relock.worst_pair(results[::order])
    assert (source, target) == (7, 9)
    assert worst == pytest.approx(1.3e-6)


def test_pair_relocks_keep_each_pair_apart():
    pairs = model.pair_relocks(pair_results())
    assert pairs == pytest.approx({(6, 10): 640e-9, (10, 6): 610e-9, (8, 7): 620e-9})


def test_no_pair_fails():
    with pytest.raises(model.ModelError):
        relock.worst_pair([r for r in pair_results() if r["kind"] != "pair"])


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def test_change_falls_a_quarter_cycle_after_a_reference_rise():
    cycles = (relock.CHANGE - loop.FIRST_RISE) / T
    assert cycles - np.floor(cycles) == pytest.approx(0.25, abs=1e-9)
    assert 0 <= relock.CHANGE - (relock.RESET_END + relock.CHANGE_AFTER) < T + T / 4
    assert relock.STOP == pytest.approx(relock.CHANGE + relock.RUN_AFTER)


@pytest.mark.parametrize("time, expected", [(100.2e-9, 102.7e-9), (100.3e-9, 112.7e-9)])
def test_on_quarter_takes_the_rise_at_or_after_the_time(time, expected):
    assert search.on_quarter(time) == pytest.approx(expected, abs=1e-15)


def test_both_codes_are_written_valid_to_their_band_registers():
    stimulus = logic.Stimulus(1e-6, logic.reference(1e-6), writes=relock.writes(7, 10, {7: 5, 10: 33}))
    addr, wdata, we, _ = stimulus.port()
    assert [a for _, a in addr[1:]] == [7, 10, 0]
    assert [d for _, d in wdata[1:]] == [0x85, 0xA1, loop.ICP]
    # each write enable is high for one reference cycle and low before the next write
    assert [value for _, value in we[1:]] == [1, 0, 1, 0, 1, 0]


def test_the_mode_bus_changes_at_the_change_time():
    text = relock.body(VDD, 0.9, 6, 10, {6: 4, 10: 24})
    mode3 = next(line for line in text.splitlines() if line.startswith("vmode3"))
    assert f"{relock.CHANGE:.9e} 0" in mode3
    assert f"{relock.CHANGE + logic.INPUT_EDGE:.9e} {VDD:.4g}" in mode3


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def level(time, changes):
    wave = np.zeros_like(time)
    for at, value in changes:
        wave = np.where(time >= at, VDD * value, wave)
    return wave


def waves(settled_at, error, relock_lock=600e-9, lock_drop=None, stop=relock.STOP,
          change=relock.CHANGE, band=(12, 33)):
    """Locked at the first mode from 400 ns, fb held from 4 to 11 cycles after the change, then
    `error` late until settled_at and 10 ps late after it."""
    ref = loop.FIRST_RISE + T * np.arange(int(stop / T))
    taken = change + 3.75 * T + model.LOGIC_DELAY
    released = taken + 7 * T
    fb = ref[((ref > 300e-9) & (ref < taken)) | (ref > released)]
    late = np.where(fb < taken, 5e-12, np.where(fb < settled_at, error, 10e-12))
    corners = np.concatenate([ref, fb + late, ref + T / 2, fb + late + T / 2])
    time = np.union1d(np.append(np.arange(0, stop, 250e-12), stop),
                      np.concatenate([corners - 1e-12, corners + 1e-12]))
    found = {"ref": square(time, ref), "fb": square(time, fb + late),
             "vctrl": np.full_like(time, 0.9), "lol": np.zeros_like(time),
             "cal_fail": np.zeros_like(time)}
    found["div_rst"] = level(time, [(0, 1), (300e-9, 0), (taken, 1), (released, 0)])
    found["hold"] = found["div_rst"]
    lock = [(0, 0), (900e-9, 1), (taken, 0), (change + relock_lock, 1)]
    if lock_drop is not None:
        lock += [(lock_drop, 0), (lock_drop + 20e-9, 1)]
    found["lock"] = level(time, sorted(lock))
    for i, name in enumerate(search.BANDS):
        found[name] = level(time, [(0, band[0] >> (5 - i) & 1), (taken, band[1] >> (5 - i) & 1)])
    return time, found


@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_relock_ends_at_the_last_of_sixteen_cycles_in_the_window(error):
    settled_at = relock.CHANGE + 400e-9
    time, found = waves(settled_at, error)
    result = relock.judge(time, found, VDD)

    first = loop.FIRST_RISE + T * np.ceil((settled_at - loop.FIRST_RISE) / T)
    assert result["relock_settled"] == 1
    assert result["relock_ns"] == pytest.approx((first + 15 * T - relock.CHANGE) * 1e9, abs=0.01)
    assert result["relock_within_limit"] == 1
    assert result["lock_error_ps"] == pytest.approx(10, abs=0.5)
    assert result["lock_before_change"] == 1
    assert result["lock_first_ns"] == pytest.approx(880, abs=0.5)
    assert result["relock_lock_ns"] == pytest.approx(600, abs=0.5)
    assert result["relock_lock_held"] == 1
    assert result["releases_before_change"] == 1
    assert result["releases_after_change"] == 1
    assert (result["band_before_change"], result["band_end"]) == (12, 33)
    assert result["sequence_ok"] == 1


def test_relock_past_the_limit_is_flagged():
    time, found = waves(relock.CHANGE + 900e-9, 300e-12)
    result = relock.judge(time, found, VDD)
    assert result["relock_ns"] > 800
    assert result["relock_within_limit"] == 0


def test_a_relock_that_does_not_settle_within_the_run_fails():
    time, found = waves(relock.STOP - 100e-9, 300e-12)
    result = relock.judge(time, found, VDD)
    assert result["relock_settled"] == 0
    assert "relock_ns" not in result


def test_a_dropped_lock_after_the_relock_fails_the_sequence():
    time, found = waves(relock.CHANGE + 400e-9, 300e-12, lock_drop=relock.CHANGE + 900e-9)
    result = relock.judge(time, found, VDD)
    assert result["relock_lock_held"] == 0
    assert result["sequence_ok"] == 0


def test_a_missing_vector_fails():
    time, found = waves(relock.CHANGE + 400e-9, 300e-12)
    del found["lock"]
    with pytest.raises(measure.MeasureError):
        relock.judge(time, found, VDD)


def test_a_run_that_ends_early_fails():
    time, found = waves(relock.CHANGE + 400e-9, 300e-12)
    keep = time < relock.STOP - 50e-9
    with pytest.raises(ngspice.SimulationError):
        relock.judge(time[keep], {name: wave[keep] for name, wave in found.items()}, VDD)


def test_a_waveform_file_short_of_a_vector_fails(tmp_path):
    path = tmp_path / "loop_relock.wrdata"
    path.write_text("".join(f"{i}e-9 " + " ".join(f"{i}e-9 0" for _ in relock.NAMES[:-1]) + "\n"
                            for i in range(3)))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, relock.NAMES)
