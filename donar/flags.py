# =============================================================================
# flags.py  lock, lol and cal_fail timing from logic bench traces
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from donar import events
from donar.logic import RATIOS, RESET_END, BenchError, Trace

SLIPS = (1, 3, 5)
CASES = tuple(f"cold_{ratio}" for ratio in RATIOS) + ("relock", "reference_stop", "lol_on_slip") \
    + tuple(f"slip_{percent}pct" for percent in SLIPS) + ("cal_impossible",)
STEP_SHARE = 0.005
SAME_EDGE = 1e-9


class FlagError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Traces
# -----------------------------------------------------------------------------

def load(folder, case):
    path = Path(folder) / f"{case}.vcd"
    try:
        return Trace(events.read_vcd(path), None)
    except (events.EventError, BenchError) as error:
        raise FlagError(f"{case}: {error}") from None


def period_near(edges, time):
    """Median spacing of the eight edges before a time."""
    before = edges[edges <= time]
    if before.size < 3:
        raise FlagError(f"fewer than three edges before {time:.4g} s")
    return float(np.median(np.diff(before[-9:])))


def first(signal, value, start, stop=np.inf, case=""):
    found = signal.first(value, start, stop)
    if found is None:
        raise FlagError(f"{case}: no change to {value} from {start * 1e9:.1f} ns")
    return found


def releases(trace, start=0.0, stop=np.inf):
    """Times at which div_rst and hold fall together, which is a release of the loop."""
    hold_falls = trace.out("hold").falls(start, stop)
    return [float(time) for time in trace.out("div_rst").falls(start, stop)
            if np.any(np.abs(hold_falls - time) < SAME_EDGE)]


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def cold(folder, ratio):
    """Release and lock flag of a cold start, from the end of reset and in cycles after the release."""
    case = f"cold_{ratio}"
    trace = load(folder, case)
    found = releases(trace, RESET_END)
    if len(found) != 1:
        raise FlagError(f"{case}: {len(found)} releases")
    release = found[0]
    lock = first(trace.out("lock"), 1, release, case=case)
    period = period_near(trace.ref, release)
    return {"release_ns": (release - RESET_END) * 1e9, "lock_ns": (lock - RESET_END) * 1e9,
            "lock_cycles": (lock - release) / period}


def relock(folder):
    """For each change of mode after the first lock: lock's fall after hold rises, the release after
    hold rises and lock's rise after the release, in reference cycles, and whether it searched."""
    case = "relock"
    trace = load(folder, case)
    hold, lock = trace.out("hold"), trace.out("lock")
    start = first(lock, 1, RESET_END, case=case)
    rows = []
    for rise in hold.rises(start):
        period = period_near(trace.ref, rise)
        fall = lock.falls(rise - 2 * period, rise + 4 * period)
        if fall.size != 1:
            raise FlagError(f"{case}: lock does not fall once at the change of {rise * 1e9:.1f} ns")
        release = first(hold, 0, rise, case=case)
        if not any(abs(release - time) < SAME_EDGE for time in releases(trace, rise)):
            raise FlagError(f"{case}: hold falls at {release * 1e9:.1f} ns without a divider release")
        locked = first(lock, 1, release, case=case)
        searched = len(trace.out("div_rst").falls(rise, release - SAME_EDGE)) > 0
        rows.append(((fall[0] - rise) / period, (release - rise) / period, (locked - release) / period,
                     searched))
    if not rows:
        raise FlagError(f"{case}: no change of mode after the first lock")
    return np.array(rows)


def reference_stop(folder):
    """Watchdog response after the last reference edge, in ns and fb cycles, and the relock after
    the reference returns, in reference cycles."""
    case = "reference_stop"
    trace = load(folder, case)
    gaps = np.diff(trace.ref)
    index = int(np.argmax(gaps))
    period = float(np.median(gaps))
    if gaps[index] < 4 * period:
        raise FlagError(f"{case}: no stop of the reference")
    last, back = trace.ref[index], trace.ref[index + 1]
    fb_period = period_near(trace.fb, last)
    lock, lol, hold = trace.out("lock"), trace.out("lol"), trace.out("hold")
    if lock.at(last) != 1:
        raise FlagError(f"{case}: not locked at the last reference edge")
    lol_rise = first(lol, 1, last, back, case)
    lock_fall = first(lock, 0, last, back, case)
    hold_rise = first(hold, 1, last, back, case)
    release = first(hold, 0, back, case=case)
    relocked = first(lock, 1, release, case=case)
    lol_fall = first(lol, 0, back, case=case)
    return {"lol_ns": (lol_rise - last) * 1e9, "lol_fb_cycles": (lol_rise - last) / fb_period,
            "lock_fall_ns": (lock_fall - last) * 1e9, "hold_ns": (hold_rise - last) * 1e9,
            "release_cycles": (release - back) / period, "lock_cycles": (relocked - back) / period,
            "lol_clear_cycles": (lol_fall - back) / period, "lol_with_lock": abs(lol_fall - relocked) < SAME_EDGE,
            "searched": len(trace.out("div_rst").falls(back, release - SAME_EDGE)) > 0}


def reference_step(trace, after):
    """Reference edge after which the period differs from the one before by more than STEP_SHARE."""
    edges = trace.ref[trace.ref > after]
    periods = np.diff(edges)
    moved = np.nonzero(np.abs(periods[1:] / periods[:-1] - 1) > STEP_SHARE)[0]
    if moved.size == 0:
        raise FlagError("no step of the reference period")
    return float(edges[moved[0] + 1])


def lol_on_slip(folder):
    """lol and lock after the reference moves 1% with vctrl held, from the first moved edge."""
    case = "lol_on_slip"
    trace = load(folder, case)
    lock = first(trace.out("lock"), 1, RESET_END, case=case)
    step = reference_step(trace, lock)
    period = period_near(trace.ref, step)
    lol = first(trace.out("lol"), 1, step, case=case)
    fall = first(trace.out("lock"), 0, step, case=case)
    return {"lol_cycles": (lol - step) / period, "lol_ns": (lol - step) * 1e9,
            "lock_fall_cycles": (fall - step) / period}


def slip(folder, percent):
    """Reference cycles from the release to the lock-wait timeout, with lock low throughout."""
    case = f"slip_{percent}pct"
    trace = load(folder, case)
    found = releases(trace, RESET_END)
    if not found:
        raise FlagError(f"{case}: no release")
    timeout = first(trace.out("hold"), 1, found[0], case=case)
    if not trace.out("lock").steady(0, found[0], timeout):
        raise FlagError(f"{case}: lock rose before the timeout")
    return (timeout - found[0]) / period_near(trace.ref, timeout)


def cal_impossible(folder):
    """Reference cycles from the release at code 63 to cal_fail."""
    case = "cal_impossible"
    trace = load(folder, case)
    found = releases(trace, RESET_END)
    if len(found) != 1:
        raise FlagError(f"{case}: {len(found)} releases")
    raised = first(trace.out("cal_fail"), 1, found[0], case=case)
    if trace.band(found[0]) != 63:
        raise FlagError(f"{case}: released at code {trace.band(found[0])}, not 63")
    period = period_near(trace.ref, raised)
    return {"cycles": (raised - found[0]) / period, "ns": (raised - found[0]) * 1e9,
            "lock_low": trace.out("lock").steady(0, RESET_END, trace.ref[-1])}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    found = []
    colds = {ratio: cold(folder, ratio) for ratio in RATIOS}
    for ratio, result in colds.items():
        found += [(f"cold_{ratio}_{name}", value) for name, value in result.items()]
    pairs = relock(folder)
    searched = pairs[:, 3] == 1
    if not np.any(searched) or np.all(searched):
        raise FlagError("relock: expected changes both with and without a search")
    found += [("relock_searched", int(np.sum(searched)))]
    pairs = pairs[~searched]
    found += [
        ("relock_changes", len(pairs)),
        ("relock_lock_fall_cycles_max", pairs[:, 0].max()),
        ("relock_release_cycles_min", pairs[:, 1].min()),
        ("relock_release_cycles_max", pairs[:, 1].max()),
        ("relock_lock_cycles_min", pairs[:, 2].min()),
        ("relock_lock_cycles_max", pairs[:, 2].max()),
    ]
    found += [(f"cold_lock_cycles_{name}", op(r["lock_cycles"] for r in colds.values()))
              for name, op in (("min", min), ("max", max))]
    found += [(f"stop_{name}", float(value)) for name, value in reference_stop(folder).items()]
    found += [(f"slip_{name}", value) for name, value in lol_on_slip(folder).items()]
    found += [(f"timeout_{percent}pct_cycles", slip(folder, percent)) for percent in SLIPS]
    found += [(f"cal_fail_{name}", float(value)) for name, value in cal_impossible(folder).items()]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="flag timing from a logic bench run folder")
    parser.add_argument("folder", help="the logic bench's run folder, which holds the cases' VCD files")
    folder = Path(parser.parse_args(argv).folder)
    if not folder.is_dir():
        raise FlagError(f"no folder {folder}")
    for name, value in figures(folder):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlagError, events.EventError) as error:
        print(f"flags: {error}", file=sys.stderr)
        sys.exit(1)
