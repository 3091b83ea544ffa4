# =============================================================================
# test_flags.py  flag timing on made-up logic traces
# =============================================================================

import tomllib
from pathlib import Path

import numpy as np
import pytest

from donar import flags, logic
from donar.logic import PROBES

NS = 1e-9
T = 10 * NS


def write_vcd(path, changes, drop=()):
    """A VCD of every probe of the logic bench, each 0 unless changes gives (time, value) pairs."""
    names = [name for name in PROBES if name not in drop]
    codes = {name: f"s{index}" for index, name in enumerate(names)}
    events = []
    for name in names:
        events += [(0.0, name, 0)] + [(time, name, value) for time, value in changes.get(name, [])]
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end"]
    current = None
    for time, name, value in sorted(events, key=lambda event: event[0]):
        stamp = int(round(time * 1e15))
        if stamp != current:
            lines.append(f"#{stamp}")
            current = stamp
        lines.append(f"{value}{codes[name]}")
    path.write_text("\n".join(lines) + "\n")


def clock(rises, width):
    return [pair for rise in rises for pair in ((rise, 1), (rise + width, 0))]


def level(*times, start=0):
    """A level that toggles at each time, from start."""
    return [(0.0, start)] + [(time, (start + index + 1) % 2) for index, time in enumerate(times)]


# -----------------------------------------------------------------------------
# Reference stop
# -----------------------------------------------------------------------------

def stop_case(tmp_path, lol_after=68 * NS, gap=True, drop=()):
    rises = 5 * NS + T * np.arange(280)
    if gap:
        rises = rises[(rises < 1350 * NS) | (rises >= 1750 * NS)]
    last = rises[rises < 1350 * NS][-1]
    back = rises[rises >= 1350 * NS][0]
    fb = 5.3 * NS + T * np.arange(280)
    watchdog = last + lol_after
    changes = {
        "xctrl.d_ref_clk": clock(rises, T / 2),
        "xctrl.d_fb_clk": clock(fb, T / 2),
        "xctrl.q_lock": level(500 * NS, watchdog, back + 410 * NS),
        "xctrl.q_lol": level(watchdog, back + 410 * NS),
        "xctrl.q_hold": level(400 * NS, watchdog, back + 90 * NS, start=1),
        "xctrl.q_div_rst": level(400 * NS, back + 20 * NS, back + 90 * NS, start=1),
    }
    write_vcd(tmp_path / "reference_stop.vcd", changes, drop)
    return tmp_path


def test_reference_stop_known_answer(tmp_path):
    result = flags.reference_stop(stop_case(tmp_path))
    assert result["lol_ns"] == pytest.approx(68)
    assert result["lol_fb_cycles"] == pytest.approx(6.8)
    assert result["lock_fall_ns"] == pytest.approx(68) and result["hold_ns"] == pytest.approx(68)
    assert result["release_cycles"] == pytest.approx(9)
    assert result["lock_cycles"] == pytest.approx(41)
    assert result["lol_with_lock"] and not result["searched"]


def test_reference_stop_scales_with_the_watchdog(tmp_path):
    assert flags.reference_stop(stop_case(tmp_path, lol_after=136 * NS))["lol_fb_cycles"] == pytest.approx(13.6)


def test_reference_stop_fails_without_a_stop_or_a_probe(tmp_path):
    with pytest.raises(flags.FlagError):
        flags.reference_stop(stop_case(tmp_path, gap=False))
    with pytest.raises(flags.FlagError):
        flags.reference_stop(stop_case(tmp_path, drop=("xctrl.q_lol",)))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(flags.FlagError):
        flags.reference_stop(tmp_path)


# -----------------------------------------------------------------------------
# Calibration failure, timeout and slip
# -----------------------------------------------------------------------------

def cal_case(tmp_path, code=63, cycles=45):
    period = 5.74 * NS
    rises = 5 * NS + period * np.arange(400)
    release = rises[200] + 0.4 * NS
    changes = {
        "xctrl.d_ref_clk": clock(rises, period / 2),
        "xctrl.q_hold": level(release, start=1),
        "xctrl.q_div_rst": level(release, start=1),
        "xctrl.q_cal_fail": level(release + cycles * period),
    }
    for bit in range(6):
        if code >> bit & 1:
            changes[f"xctrl.q_band{bit}"] = [(100 * NS, 1)]
    write_vcd(tmp_path / "cal_impossible.vcd", changes)
    return tmp_path


def test_cal_fail_in_reference_cycles(tmp_path):
    result = flags.cal_impossible(cal_case(tmp_path))
    assert result["cycles"] == pytest.approx(45)
    assert result["ns"] == pytest.approx(45 * 5.74)
    assert result["lock_low"]
    assert flags.cal_impossible(cal_case(tmp_path, cycles=90))["cycles"] == pytest.approx(90)


def test_cal_fail_needs_the_top_code(tmp_path):
    with pytest.raises(flags.FlagError):
        flags.cal_impossible(cal_case(tmp_path, code=62))


def slip_case(tmp_path, percent=3, lock_at=None):
    rises = 5 * NS + T * np.arange(300)
    release = rises[30] + 0.4 * NS
    timeout = release + 160 * T
    changes = {
        "xctrl.d_ref_clk": clock(rises, T / 2),
        "xctrl.q_hold": level(release, timeout, start=1),
        "xctrl.q_div_rst": level(release, timeout, start=1),
    }
    if lock_at is not None:
        changes["xctrl.q_lock"] = level(lock_at)
    write_vcd(tmp_path / f"slip_{percent}pct.vcd", changes)
    return tmp_path


def test_timeout_in_reference_cycles(tmp_path):
    assert flags.slip(slip_case(tmp_path), 3) == pytest.approx(160)


def test_timeout_fails_when_lock_rises(tmp_path):
    with pytest.raises(flags.FlagError):
        flags.slip(slip_case(tmp_path, lock_at=1000 * NS), 3)


def test_reference_step_is_the_first_moved_edge():
    class Trace:
        ref = np.concatenate([T * np.arange(100), 99 * T + 1.01 * T * np.arange(1, 50)])
    assert flags.reference_step(Trace, 10 * T) == pytest.approx(99 * T)
    Trace.ref = T * np.arange(100)
    with pytest.raises(flags.FlagError):
        flags.reference_step(Trace, 10 * T)


def test_flags_bench_runs_exactly_the_cases_read():
    with open(Path(__file__).parent.parent / "benches" / "integration.toml", "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    command = benches["flags"]["command"].split()
    assert command[:3] == ["python3", "-m", "donar.logic"]
    assert tuple(command[3:]) == flags.CASES
    assert all(case in logic.CASES for case in flags.CASES)
