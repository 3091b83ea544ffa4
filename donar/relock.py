# =============================================================================
# relock.py  the model's worst relock pair on the transistor loop
# =============================================================================

# The model picks, at the corner, the ordered pair of modes that relocks slowest over its release
# phases, from the codes that its co-simulated logic stores at cold start. The whole transistor
# loop then starts in the first mode with both codes written valid, so that the logic releases
# without a search, and the mode bus changes to the second once lock has been flagged and held.
# Run by make search at three corners, outside CI.

import sys

import numpy as np

from donar import fit as fitting
from donar import logic, loop, measure, model, ngspice, search

RESET_END    = logic.RESET_END
CHANGE_AFTER = 1.2e-6
RUN_AFTER    = 1.1e-6
RELOCK_LIMIT = 800e-9

# The change comes a quarter cycle after a reference rise for the step lattice (search.on_quarter).
CHANGE       = search.on_quarter(RESET_END + CHANGE_AFTER)
STOP         = CHANGE + RUN_AFTER

NAMES   = ["ref", "fb", "vctrl", "div_rst", "hold", "lock", "lol", "cal_fail"] + search.BANDS
VECTORS = ["v(ref_in)", "v(fb)", "v(vctrl)", "v(div_rst)", "v(hold)", "v(lock)",
           "v(lol)", "v(cal_fail)"] + [f"v({name})" for name in search.BANDS]


# -----------------------------------------------------------------------------
# Pair from the model
# -----------------------------------------------------------------------------

def worst_pair(results):
    """(from, to, seconds) of the ordered pair with the slowest relock over its release phases."""
    pairs = model.pair_relocks(results)
    if not pairs:
        raise model.ModelError("no relock pair among the model's results")
    (source, target), worst = max(pairs.items(), key=lambda item: item[1])
    return source, target, worst


def model_pair(fit, params, folder):
    """Codes stored by the logic's search at cold start, and the worst pair relocked from them."""
    cold = model.cold_start(fit, params, folder)
    codes = {result["ratio"]: result["code"] for result in cold}
    print("# band codes stored by the logic's search at cold start, model: "
          + ", ".join(f"N = {n}: {codes[n]}" for n in model.RATIOS))
    cases = [case for case in model.relock_cases(fit, codes) if case["kind"] == "pair"]
    results = model.relock(fit, params, folder, cases)
    print("# model, worst relock over the release phases by pair (ns): "
          + ", ".join(f"{source} to {target} {value * 1e9:.0f}"
                      for (source, target), value in sorted(model.pair_relocks(results).items())))
    return codes, worst_pair(results)


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------

def writes(source, target, codes):
    """Both codes written valid into their BAND registers, then the pump current."""
    return [(loop.WRITE_AT, source, 0x80 | codes[source]),
            (loop.WRITE_AT + 2 * loop.REF_PERIOD, target, 0x80 | codes[target]),
            (loop.WRITE_AT + 4 * loop.REF_PERIOD, 0, loop.ICP)]


def body(vdd, vctrl, source, target, codes):
    rises = list(loop.FIRST_RISE + loop.REF_PERIOD * np.arange(int(STOP / loop.REF_PERIOD) + 1))
    stimulus = logic.Stimulus(STOP, [(rise, rise + loop.REF_PERIOD / 2) for rise in rises],
                              mode=[(0.0, source), (CHANGE, target)],
                              rst=[(0.0, 0), (RESET_END, 1)], writes=writes(source, target, codes))
    return (loop.reference_source(vdd, rises) + loop.stimulus_sources(vdd, stimulus)
            + loop.start(vdd, vctrl))


def simulate(header, netlist, folder, vdd, vctrl, source, target, codes):
    saved = " ".join(VECTORS)
    control = loop.run_control(saved, STOP, f"wrdata loop_relock.wrdata {saved}")
    deck = loop.deck(header, netlist, vdd, body(vdd, vctrl, source, target, codes), control)
    logic.simulate(deck, folder, "loop_relock")
    return measure.read_wrdata(folder / "loop_relock.wrdata", NAMES)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def lock_flags(time, lock, vdd, change):
    """The lock flag's first rise held up to the change, and its rise after the change held to
    the end."""
    result = {"lock_before_change": 0}
    try:
        first = measure.first_crossing(time, lock, vdd / 2, RESET_END)
        result["lock_first_ns"] = (first - RESET_END) * 1e9
        result["lock_before_change"] = int(first < change and not np.any(
            lock[(time >= first) & (time < change)] < vdd / 2))
    except measure.MeasureError:
        print("# lock never asserted")
    try:
        rise = measure.first_crossing(time, lock, vdd / 2, change)
        result["relock_lock_ns"] = (rise - change) * 1e9
        result["relock_lock_held"] = int(measure.stays(time, lock, vdd / 2, rise))
    except measure.MeasureError:
        print("# lock not asserted again after the change")
        result["relock_lock_held"] = 0
    return result


def judge(time, waves, vdd, change=CHANGE, stop=STOP):
    missing = [name for name in NAMES if name not in waves]
    if missing:
        raise measure.MeasureError("the run lacks " + ", ".join(missing))
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"the run ended at {time[-1]:.6g} s, short of {stop:.4g} s")

    # phase error and relock, as the model measures them
    ref = measure.crossings(time, waves["ref"], vdd / 2)
    fb = measure.crossings(time, waves["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref, fb)
    relock = model.lock_time(times, errors, change)
    result = {"relock_settled": int(relock is not None)}
    if relock is None:
        print(f"# the phase error does not stay within {loop.WINDOW * 1e12:.0f} ps for "
              f"{loop.HOLD_CYCLES} cycles before the end of the run")
    else:
        result["relock_ns"] = relock * 1e9
        result["relock_within_limit"] = int(relock <= RELOCK_LIMIT)
        result["lock_error_ps"] = measure.lock_error(errors, loop.HOLD_CYCLES) * 1e12

    # flags, releases and band codes from the logic
    result.update(lock_flags(time, waves["lock"], vdd, change))
    result["lol_end"] = measure.logic_level(time, waves["lol"], vdd / 2, time[-1])
    result["cal_fail_seen"] = int(np.any(waves["cal_fail"] >= vdd / 2))
    releases = measure.crossings(time, waves["div_rst"], vdd / 2, rising=False)
    releases = releases[releases > RESET_END]
    result["releases_before_change"] = int(np.count_nonzero(releases < change))
    result["releases_after_change"] = int(np.count_nonzero(releases >= change))
    result["band_before_change"] = search.code_at(time, waves, change, vdd)
    result["band_end"] = search.code_at(time, waves, time[-1], vdd)

    result["sequence_ok"] = int(result["lock_before_change"] and result["relock_lock_held"]
                                and not result["lol_end"] and not result["cal_fail_seen"]
                                and result["releases_before_change"] == 1
                                and result["releases_after_change"] == 1)
    return result


def main():
    header, netlist, folder, vdd = ngspice.corner()
    fit, _ = fitting.fit_corner(other=False)
    params = folder / "donar_pll_model.param"

    codes, (source, target, worst) = model_pair(fit, params, folder)
    print(f"# model, slowest pair N = {source} to {target}; transistor loop from reset at "
          f"N = {source}, mode bus to {target} at {CHANGE * 1e9:.4g} ns")
    ngspice.print_figures([("relock_from", source), ("relock_to", target),
                           ("code_from", codes[source]), ("code_to", codes[target]),
                           ("model_relock_ns", worst * 1e9)])

    result = judge(*simulate(header, netlist, folder, vdd, fit.vmid, source, target, codes), vdd)
    result["cpu_s"] = ngspice.cpu_seconds()
    ngspice.print_figures(result.items())
    return 0 if result["relock_settled"] and result["sequence_ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
