# =============================================================================
# loop.py  closed transistor loop at 1.0 GHz, released by its logic from a stored band
# =============================================================================

import json
import shlex
import sys
from pathlib import Path

import numpy as np

from donar import fit as fitting
from donar import logic, measure, model, ngspice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "donar_pll.spice"

RATIO         = 10
ICP           = 4
REF_PERIOD    = 10e-9
TARGET        = RATIO / REF_PERIOD
STEP          = 1e-9
WINDOW        = 50e-12
HOLD_CYCLES   = 16
DRIFT_GROUP   = 4
RUN_CYCLES    = 85
TIME_STEP     = 20e-12
FIRST_RISE    = 0.2e-9
WRITE_AT      = 40e-9
RELEASE_BY    = 380e-9
FB_MATCH      = 10e-12
STEP_MATCH    = 0.1e-9
COUNT_WAIT    = 7e-9
FIT_CROSSINGS = 5
VMID_SPAN     = 100e-9
PLACEMENT     = "placement.json"

# vectors written at the count stop, at the end, and for the logic's flags
COUNTED       = {"div_rst": "v(div_rst)", "outp": "v(xpll.outp)", "outn": "v(xpll.outn)",
                 "divclk": "v(xpll.divclk)", "q0": "v(xpll.xdiv.q0)"}
WRITTEN       = {"ref": "v(ref_in)", "fb": "v(fb)", "out": "v(clk_out)", "idd": "i(vdd)",
                 "vctrl": "v(vctrl)", "vmid": "v(xpll.vmid)"}
FLAGS         = {"div_rst": "v(div_rst)", "lock": "v(lock)", "lol": "v(lol)"}

# After a breakpoint ngspice doubles its step from the last cut one up to the 20 ps bound, and a
# corner whose distance from the previous breakpoint is a sum of those steps is reached a rounding
# short, so the sliver of a step that follows stops the run. In the quiet bias wait every corner
# is reached that way. Edges of a whole or half picosecond fall on such sums for some approaches
# (150 ps at 125 ns, 151 ps at 50 ns behind the logic's first writes), and an edge of 151.3183 ps
# has no short rational relation to the bound, so no corner does (note loop-search-timestep;
# tests/test_bridge_lattice.py). ngspice.pwl writes times to 10 digits to keep that fraction.
EDGE          = 151.3183e-12


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def deck(header, netlist, vdd, body, control):
    """The PLL top with donar_ctrl driving every control pin: band, ratio, pump current, hold,
    div_rst, pfd_clr and en, so that the hold switches open with div_rst and pfd_clr on one
    reference edge and the bias starts on the logic's en."""
    lines = "\n".join(f".include {path}" for path in (header, netlist, TOP, logic.COSIM))
    # KLU takes about a fifth less time than Sparse on the closed loop, at the same time points.
    return f"""* donar closed loop
{lines}
.option method=trap klu

vdd vdd 0 {vdd}
xpll ref_in clk_out fb perr vlo vhi vctrl band5 band4 band3 band2 band1 band0
+ p3 p2 p1 p0 icp2 icp1 icp0 hold div_rst pfd_clr en vdd 0 donar_pll
cload clk_out 0 60f

* control logic, clocked by ref_in and fb
xctrl ref_in fb rst_n enable mode3 mode2 mode1 mode0 addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 perr vlo vhi
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ div_rst pfd_clr hold en lock lol cal_fail vdd 0 donar_ctrl_cosim vdd_level={vdd}

* logic input pins, one hd input and its wire each
cpin_ref  ref_in    0 5f
cpin_fb   fb        0 5f
cpin_perr perr      0 5f
cpin_vlo  vlo       0 5f
cpin_vhi  vhi       0 5f
{body}
.control
{control}
.endc
.end
"""


def corners(vdd, rises):
    """PWL corners of EDGE-long ramps centred on the reference's rises and falls."""
    half = EDGE / 2
    points = []
    for rise in rises:
        fall = rise + REF_PERIOD / 2
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return points


def reference_source(vdd, rises):
    """The reference through 50 ohm."""
    return f"""vrefsrc refsrc 0 {ngspice.pwl([(0.0, 0.0)] + corners(vdd, rises))}
rref refsrc ref_in 50
"""


def control_sources(vdd, code, rises, stop):
    """rst_n, enable, mode and the register writes that store the code and the pump current."""
    falls = [rise + REF_PERIOD / 2 for rise in rises]
    writes = [(WRITE_AT, RATIO, 0x80 | code), (WRITE_AT + 2 * REF_PERIOD, 0, ICP)]
    return stimulus_sources(vdd, logic.Stimulus(stop, list(zip(rises, falls)), mode=[(0.0, RATIO)],
                                                writes=writes))


def stimulus_sources(vdd, stimulus):
    """rst_n, enable, mode and the register port of a logic.Stimulus as sources."""
    addr, wdata, we, _ = stimulus.port()
    return f"""vrst rst_n 0 {ngspice.pwl(logic.level_points(stimulus.rst, vdd))}
venable enable 0 {ngspice.pwl(logic.level_points(stimulus.enable, vdd))}
{logic.bus_sources("mode", stimulus.mode, 4, vdd)}
{logic.bus_sources("addr", addr, 4, vdd)}
{logic.bus_sources("wdata", wdata, 8, vdd)}
vwe we 0 {ngspice.pwl(logic.level_points(we, vdd))}
"""


def loop_body(vdd, code, vctrl, rises, stop):
    """Sources of the run; vctrl and C1 start near vmid, where the logic's hold then ties them."""
    return reference_source(vdd, rises) + control_sources(vdd, code, rises, stop) + start(vdd, vctrl)


def start(vdd, vctrl):
    """vctrl and C1 at a start value, and the ring's outputs apart so that it starts at once."""
    return f".ic v(vctrl)={vctrl:.4f} v(xpll.c1)={vctrl:.4f} v(xpll.outp)={vdd} v(xpll.outn)=0\n"


def run_control(saved, stop, written):
    """One thread, ngspice's own truncation tolerance restored over d_cosim's cut, and the run.

    Any XSPICE device makes ngspice cut trtol from 7 to 1; xtrtol sets it back (note xtrtol).
    """
    return f"""set num_threads=1
set xtrtol=7
save {saved}
tran {TIME_STEP} {stop:.5e} 0 {TIME_STEP}
{written}"""


# -----------------------------------------------------------------------------
# Reference placed in a paused run
# -----------------------------------------------------------------------------

# ngspice arms a PWL source's next corner only when the run reaches the corner that it armed
# last, so a source altered in a pause takes up its new corners from that corner on. Each alter
# therefore keeps the old source up to the pause and its next corner, and adds none before it.

def rearm_check(old, new, now):
    """Raise unless new PWL points agree with old ones up to now, keep old's next corner and add
    no corner between now and it."""
    if [point for point in old if point[0] <= now] != [point for point in new if point[0] <= now]:
        raise ngspice.SimulationError(f"the altered reference differs from the running one before {now:.6g} s")
    upcoming = [point for point in old if point[0] > now]
    if not upcoming:
        raise ngspice.SimulationError(f"the reference has no corner left after {now:.6g} s to arm an alter")
    armed = upcoming[0]
    if armed not in new or any(now < time < armed[0] for time, _ in new):
        raise ngspice.SimulationError(f"the altered reference does not take up its corners at {armed[0]:.6g} s")


def alter_script(points, name, value):
    """An ngspice script that gives vrefsrc new PWL points and sets the vector that the run
    stops at next; times keep ngspice.pwl's 10 digits."""
    numbers = [number for point in points for number in point]
    lines = ["*ng_script", f"let reference = vector({len(numbers)})"]
    lines += [f"let reference[{index}] = {number:.9e}" for index, number in enumerate(numbers)]
    lines += ["alter @vrefsrc[pwl] = reference", f"let {name} = {value:.9e}"]
    return "\n".join(lines) + "\n"


def counted_crossings(time, waves, vdd, release):
    """The oscillator's rising crossings from the one that clocks the divider's first counted edge
    after the release on. That edge is the last divclk rise before the first stage's output q0
    first rises, so the divider itself decides when the release and a clock edge nearly coincide."""
    first_stage = measure.first_crossing(time, waves["q0"], vdd / 2, after=release)
    clock = measure.crossings(time, waves["divclk"], vdd / 2)
    clock = clock[(clock > release) & (clock < first_stage)]
    oscillator = measure.crossings(time, waves["outp"] - waves["outn"], 0.0)
    if clock.size == 0 or not np.any(oscillator < clock[-1]):
        raise measure.MeasureError("the divider's first stage moved with no clock edge after the release")
    return oscillator[oscillator >= oscillator[oscillator < clock[-1]][-1]]


def predicted_fb(crossings, ratio, delay):
    """fb's first edge: the crossing that clocks the ratio-th counted edge, from a parabola
    through the last FIT_CROSSINGS crossings, which follows the period's drift as vmid recovers,
    plus the divider's delay from the oscillator's crossing."""
    crossings = np.asarray(crossings, dtype=float)
    if not FIT_CROSSINGS <= crossings.size < ratio:
        raise measure.MeasureError(f"{crossings.size} counted clock edges at the pause, "
                                   f"{FIT_CROSSINGS} to {ratio - 1} needed")
    index = np.arange(crossings.size)[-FIT_CROSSINGS:]
    offsets = (crossings[-FIT_CROSSINGS:] - crossings[-1]) * 1e9
    return float(crossings[-1] + np.polyval(np.polyfit(index, offsets, 2), ratio - 1) * 1e-9 + delay)


def place_release(record, time, waves):
    """End the reference after the cycle that releases, with a corner to arm the next alter just
    after the run's next stop, COUNT_WAIT after the release."""
    vdd = record["vdd"]
    falls = measure.crossings(time, waves["div_rst"], vdd / 2, rising=False)
    falls = falls[falls > FIRST_RISE]
    if falls.size != 1 or falls[0] > RELEASE_BY:
        raise ngspice.SimulationError(f"the logic released the divider {falls.size} times before "
                                      f"{time[-1]:.4g} s, once before {RELEASE_BY:.3g} s expected")
    release = float(falls[0])
    kept = [rise for rise in record["rises"] if rise < release]
    count_at = release + COUNT_WAIT
    arm = count_at + EDGE
    points = [(0.0, 0.0)] + corners(vdd, kept) + [(arm, 0.0)]
    rearm_check([(0.0, 0.0)] + corners(vdd, record["rises"]), points, time[-1])
    record.update(release=release, kept=kept, arm=arm)
    return alter_script(points, "count_at", count_at)


def place_step(record, time, waves):
    """The reference from the rise 1 ns ahead of fb's predicted first edge on, and the run's end
    RUN_CYCLES later."""
    vdd, kept, arm = record["vdd"], record["kept"], record["arm"]
    crossings = counted_crossings(time, waves, vdd, record["release"])
    first_fb = predicted_fb(crossings, RATIO, record["delay"])
    first_ref = first_fb - STEP
    if first_ref - EDGE < arm or first_ref - kept[-1] < REF_PERIOD / 2 + EDGE:
        raise ngspice.SimulationError(f"fb comes {(first_fb - record['release']) * 1e9:.3g} ns after the "
                                      "release, too soon for a reference rise 1 ns ahead of it")
    stop = first_ref + RUN_CYCLES * REF_PERIOD
    held = [(0.0, 0.0)] + corners(vdd, kept) + [(arm, 0.0)]
    points = held + corners(vdd, first_ref + REF_PERIOD * np.arange(RUN_CYCLES + 1))
    rearm_check(held, points, time[-1])
    record.update(first_fb=first_fb, first_ref=first_ref, stop=stop)
    return alter_script(points, "run_end", stop)


def place(stage):
    """One placement, run by ngspice's shell in the paused run's folder. It writes the script that
    the run sources next; on any failure that script prints the error and ends the run."""
    folder = Path.cwd()
    script = folder / f"{stage}.script"
    try:
        record = json.loads((folder / PLACEMENT).read_text())
        if stage == "release":
            time, waves = measure.read_wrdata(folder / "release.wrdata", ["div_rst"])
            text = place_release(record, time, waves)
        elif stage == "step":
            time, waves = measure.read_wrdata(folder / "count.wrdata", list(COUNTED))
            text = place_step(record, time, waves)
        else:
            raise ValueError(f"no placement stage {stage}")
        (folder / PLACEMENT).write_text(json.dumps(record))
        script.write_text(text)
    except Exception as error:
        reason = " ".join(str(error).split())
        script.write_text(f"*ng_script\necho Error: {stage} placement: {reason}\nquit\n")
    return 0


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

def paused_control(vdd, bound):
    """The run with three stops: at the release, COUNT_WAIT after it when the divider has counted
    far enough, and at the end. A placement at each of the first two alters the reference and sets
    the next stop."""
    placer = (f"shell PYTHONPATH={shlex.quote(str(ROOT))} {shlex.quote(sys.executable)} "
              "-m donar.loop place")
    saved = {**COUNTED, **WRITTEN, **FLAGS, "idd": "vdd#branch"}
    return f"""set num_threads=1
set xtrtol=7
save {" ".join(dict.fromkeys(saved.values()))}
stop when v(div_rst) < {vdd / 2:.4g} when time > {FIRST_RISE + REF_PERIOD:.4e}
stop when time > {RELEASE_BY:.4e}
tran {TIME_STEP} {bound:.5e} 0 {TIME_STEP}
wrdata release.wrdata v(div_rst)
delete all
{placer} release
source release.script
stop when time > $&count_at
resume
wrdata count.wrdata {" ".join(COUNTED.values())}
delete all
{placer} step
source step.script
stop when time > $&run_end
resume
wrdata loop.wrdata {" ".join(WRITTEN.values())}
wrdata flags.wrdata {" ".join(FLAGS.values())}"""


def closed_loop(header, netlist, folder, vdd, code, vctrl, delay):
    """The whole transistor loop with the logic in one run. The reference runs evenly up to the
    logic's release; the run then pauses until the divider has counted far enough to predict fb's
    first edge, and the next reference rise is placed 1 ns ahead of it."""
    bound = RELEASE_BY + (RUN_CYCLES + 2) * REF_PERIOD
    # d_cosim holds every output low until the logic's first clock edge resets it, and until then the
    # detector and divider run and pump vctrl, so the reference rises at once.
    rises = list(FIRST_RISE + REF_PERIOD * np.arange(int(RELEASE_BY / REF_PERIOD) + 2))
    for name in ("release.script", "step.script"):
        (folder / name).unlink(missing_ok=True)
    (folder / PLACEMENT).write_text(json.dumps({"vdd": vdd, "rises": rises, "delay": delay}))
    body = loop_body(vdd, code, vctrl, rises, bound)
    logic.simulate(deck(header, netlist, vdd, body, paused_control(vdd, bound)), folder, "loop", pauses=3)
    record = json.loads((folder / PLACEMENT).read_text())
    if "stop" not in record:
        raise ngspice.SimulationError("the loop run ended without placing its reference step")
    return record


def flags(folder, vdd, release, first_ref):
    """Release, lock and loss of lock from the logic's outputs, with lock timed from first_ref."""
    time, waves = measure.read_wrdata(folder / "flags.wrdata", list(FLAGS))
    falls = measure.crossings(time, waves["div_rst"], vdd / 2, rising=False)
    falls = falls[falls > FIRST_RISE]
    if falls.size != 1 or abs(falls[0] - release) > FB_MATCH:
        raise ngspice.SimulationError("the logic released the divider other than at the placement's release")
    lock = measure.first_crossing(time, waves["lock"], vdd / 2, after=first_ref)
    return {
        "lock_assert_ns": (lock - first_ref) * 1e9,
        "lock_held": int(measure.stays(time, waves["lock"], vdd / 2, lock)),
        "lol_end": measure.logic_level(time, waves["lol"], vdd / 2, time[-1]),
    }


def judge(folder, vdd, record):
    release, first_ref, stop = record["release"], record["first_ref"], record["stop"]
    time, waves = measure.read_wrdata(folder / "loop.wrdata", list(WRITTEN))
    ref_edges = measure.crossings(time, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(time, waves["fb"], vdd / 2)
    ref_edges = ref_edges[ref_edges >= first_ref - REF_PERIOD / 4]
    times, errors = measure.phase_errors(ref_edges, fb_edges)

    first_fb = fb_edges[np.argmin(np.abs(fb_edges - record["first_fb"]))]
    print(f"# release {release * 1e9:.3f} ns, fb's first edge {(first_fb - release) * 1e9:.3f} ns after it, "
          f"{(first_fb - record['first_fb']) * 1e12:.1f} ps from its prediction")
    print("# phase error by reference cycle (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in errors))

    # The model takes the step that the transistors saw, so the prediction need only come close.
    if abs(errors[0] - STEP) > STEP_MATCH:
        raise ngspice.SimulationError(f"the reference rose {errors[0] * 1e9:.3f} ns ahead of fb's first "
                                      f"edge, {STEP * 1e9:g} ns placed")
    tail = stop - HOLD_CYCLES * REF_PERIOD
    area, peak = measure.excursion(time, waves["vmid"], release, VMID_SPAN, tail)
    result = {
        "lock_error_ps": measure.lock_error(errors, HOLD_CYCLES) * 1e12,
        "lock_drift_ps": measure.lock_drift(errors, HOLD_CYCLES, DRIFT_GROUP) * 1e12,
        "initial_error_ps": errors[0] * 1e12,
        "power_mw": measure.power(time, waves["idd"], vdd, tail, time[-1]) * 1e3,
        "f_out_mhz": measure.frequency(time, waves["out"], vdd / 2, after=tail) / 1e6,
        "vctrl_lock_v": float(np.mean(waves["vctrl"][time >= tail])),
        "vctrl_release_v": float(np.interp(release, time, waves["vctrl"])),
        "vmid_area_vns": area * 1e9,
        "vmid_peak_mv": peak * 1e3,
    }
    try:
        result["settle_ns"] = measure.settling_time(times, errors, WINDOW, HOLD_CYCLES,
                                                    start=first_ref) * 1e9
        result["overshoot_pct"] = measure.overshoot_pct(errors)
    except measure.MeasureError as error:
        print(f"# no settling: {error}")
    return result, float(errors[0])


def main():
    if sys.argv[1:2] == ["place"]:
        return place(sys.argv[2] if len(sys.argv) > 2 else "")
    header, netlist, folder, vdd = ngspice.corner()

    # model fitted at this corner and its band for N = 10, which the loop starts from stored
    fit, _ = fitting.fit_corner(other=False)
    code = model.search_codes(fit)[RATIO]
    spent = [ngspice.cpu_seconds()]

    # The logic holds vctrl and C1 at vmid until the release, and the run places the reference
    # step from the divider's count after it.
    delay = fit.residuals["div_delay_ps"] * 1e-12
    record = closed_loop(header, netlist, folder, vdd, code, fit.vmid, delay)
    result, initial = judge(folder, vdd, record)
    result.update(flags(folder, vdd, record["release"], record["first_ref"]))
    spent.append(ngspice.cpu_seconds())

    # the model from the same start: as far from its lock point as the transistors were at their
    # release, with the same step
    model_lock = model.lock_vctrl(fit, code, RATIO)
    start = model.release_start(model_lock, result["vctrl_release_v"], result["vctrl_lock_v"])
    step = model.release_step(folder / "donar_pll_model.param", folder, vdd, code, start, RATIO, initial)
    result["model_start_v"] = start
    result["model_lock_offset_mv"] = (model_lock - result["vctrl_lock_v"]) * 1e3
    result["model_settle_ns"] = step["settle"] * 1e9
    result["model_overshoot_pct"] = step["overshoot_pct"]
    if "settle_ns" in result:
        result["settle_error_pct"] = model.agreement_pct(result["model_settle_ns"], result["settle_ns"])
        result["overshoot_error_pct"] = model.agreement_pct(step["overshoot_pct"],
                                                            result["overshoot_pct"])
    spent.append(ngspice.cpu_seconds())
    print(f"# CPU s: fit {spent[0]:.0f}, transistor run {spent[1] - spent[0]:.0f}, "
          f"model step {spent[2] - spent[1]:.0f}")

    result.update({"start_code": code, "model_vctrl_v": model_lock,
                   "cpu_s": ngspice.cpu_seconds()})
    ngspice.print_figures(result.items())
    return 0


if __name__ == "__main__":
    sys.exit(main())
