# =============================================================================
# search.py  transistor loop from reset through its logic's band searches
# =============================================================================

# The product's own sequence on transistors: every control pin from donar_ctrl, no register
# write. A cold start at N = 10 with no stored code searches its band; a change to N = 6, whose
# code is not stored, searches again; the return to N = 10 relocks on the stored code. Run by
# make search at three corners, outside CI, because one run takes about an hour of CPU.

import sys

import numpy as np

from donar import logic, loop, measure, ngspice

RESET_END   = 20e-9
CHANGE_AT   = 2.7e-6
BACK_AT     = 5.0e-6
STOP        = 5.8e-6
COLD_LIMIT  = 3.0e-6
RELOCK_LIMIT = 800e-9

# Mode changes come a quarter of a reference cycle after a rise, with the logic's 100 ps input
# edges, so that no source corner lies on the lattice of 20 ps steps from a reference corner.
QUARTER     = loop.REF_PERIOD / 4

SEGMENTS = ("cold", "six", "relock")
LIMITS   = {"cold": COLD_LIMIT, "six": COLD_LIMIT, "relock": RELOCK_LIMIT}
BANDS    = [f"band{b}" for b in range(5, -1, -1)]


def rises():
    return list(loop.FIRST_RISE + loop.REF_PERIOD * np.arange(int(STOP / loop.REF_PERIOD) + 1))


def on_quarter(time):
    """The first quarter-cycle point after a reference rise at or after time."""
    index = np.ceil((time - loop.FIRST_RISE) / loop.REF_PERIOD)
    return float(loop.FIRST_RISE + index * loop.REF_PERIOD + QUARTER)


def changes():
    """(time, ratio) of the mode bus: N = 10 from the start, then 6, then 10."""
    return [(0.0, 10), (on_quarter(CHANGE_AT), 6), (on_quarter(BACK_AT), 10)]


def body(vdd, vctrl):
    edges = rises()
    stimulus = logic.Stimulus(STOP, [(rise, rise + loop.REF_PERIOD / 2) for rise in edges],
                              mode=changes(), rst=[(0.0, 0), (RESET_END, 1)])
    return loop.reference_source(vdd, edges) + loop.stimulus_sources(vdd, stimulus) + loop.start(vdd, vctrl)


def simulate(header, netlist, folder, vdd):
    saved = " ".join(["v(ref_in)", "v(fb)", "v(lock)", "v(lol)", "v(cal_fail)", "v(hold)"]
                     + [f"v({name})" for name in BANDS])
    control = loop.run_control(saved, STOP, f"wrdata search.wrdata {saved}")
    logic.simulate(loop.deck(header, netlist, vdd, body(vdd, vdd / 2), control), folder, "search")
    names = ["ref", "fb", "lock", "lol", "cal_fail", "hold"] + BANDS
    return measure.read_wrdata(folder / "search.wrdata", names)


def code_at(time, waves, at, vdd):
    return sum(measure.logic_level(time, waves[name], vdd / 2, at) << (5 - i)
               for i, name in enumerate(BANDS))


def judge_segment(time, waves, vdd, name, start, end):
    """Settling into the 50 ps window for 16 cycles, the lock flag and the band code, of one
    segment, each timed from the segment's start (reset or the mode change)."""
    ref = measure.crossings(time, waves["ref"], vdd / 2)
    fb = measure.crossings(time, waves["fb"], vdd / 2)
    ref = ref[(ref >= start) & (ref < end)]
    fb = fb[(fb >= start) & (fb < end + loop.REF_PERIOD / 2)]
    times, errors = measure.phase_errors(ref, fb)
    result = {f"{name}_code": code_at(time, waves, end, vdd),
              f"{name}_lock_error_ps": measure.lock_error(errors, loop.HOLD_CYCLES) * 1e12}
    try:
        settle = measure.settling_time(times, errors, loop.WINDOW, loop.HOLD_CYCLES, start=start)
        result[f"{name}_settle_ns"] = settle * 1e9
        result[f"{name}_settle_ok"] = int(settle <= LIMITS[name])
    except measure.MeasureError as error:
        print(f"# {name}: no settling: {error}")
        result[f"{name}_settle_ok"] = 0
    try:
        lock = measure.first_crossing(time, waves["lock"], vdd / 2, after=start + 1e-9)
        result[f"{name}_lock_ns"] = (lock - start) * 1e9
        result[f"{name}_lock_held"] = int(lock < end and not np.any(
            waves["lock"][(time >= lock) & (time < end)] < vdd / 2))
    except measure.MeasureError:
        print(f"# {name}: lock never asserted")
        result[f"{name}_lock_held"] = 0
    return result


def judge(time, waves, vdd):
    if time[-1] < STOP * (1 - 1e-6):
        raise ngspice.SimulationError(f"the run ended at {time[-1]:.6g} s, short of {STOP:.3g} s")
    result = {}
    starts = [RESET_END] + [time for time, _ in changes()[1:]]
    ends = starts[1:] + [STOP]
    for name, start, end in zip(SEGMENTS, starts, ends):
        result.update(judge_segment(time, waves, vdd, name, start, end))
    result["cal_fail_seen"] = int(np.any(waves["cal_fail"] >= vdd / 2))
    result["lol_end"] = measure.logic_level(time, waves["lol"], vdd / 2, time[-1])
    result["sequence_ok"] = int(all(result[f"{name}_settle_ok"] and result[f"{name}_lock_held"]
                                    for name in SEGMENTS)
                                and not result["cal_fail_seen"] and not result["lol_end"])
    return result


def main():
    header, netlist, folder, vdd = ngspice.corner()
    result = judge(*simulate(header, netlist, folder, vdd), vdd)
    result["cpu_s"] = ngspice.cpu_seconds()
    ngspice.print_figures(result.items())
    return 0 if result["sequence_ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
