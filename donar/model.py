# =============================================================================
# model.py  fitted model runs: relock, cold start, bandwidth, step
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from donar import fit as fitting
from donar import jitter, linear, measure, ngspice, noise, tracking

ROOT            = Path(__file__).resolve().parent.parent
TOP             = ROOT / "model" / "donar_pll_model.sp"
OSDI            = [ROOT / "build" / "osdi" / f"{name}.osdi"
                   for name in ("donar_bias", "donar_vco", "donar_pump", "donar_vmon")]

REFERENCE_HZ    = 100e6
TREF            = 1 / REFERENCE_HZ
RATIOS          = tuple(range(6, 11))
WINDOW          = 50e-12
HOLD_CYCLES     = 16

EDGE            = 100e-12
MAX_STEP        = 250e-12

# The logic takes a new mode on the fourth reference edge after it is written (two
# synchroniser stages, then the mode must read the same twice), then holds for 6 settle cycles
# and 1 release cycle. Its outputs change 0.39 ns after the edge (clock to output and half an
# edge of the logic's bridges).
MODE_EDGES      = 4
RELOCK_HOLD     = 7
LOGIC_DELAY     = 0.39e-9

RELOCK_RUN      = 1.3e-6
RELEASE_PHASES  = (0.0, 0.25, 0.5, 0.75)
STEP_OFF_RATIOS = (6, 7)
STEP_OFF_PHASES = (0.0, 0.5)

COSIM           = ROOT / "model" / "donar_ctrl_cosim.sp"
COSIM_LIBRARY   = Path("build") / "cosim" / "donar_ctrl_cosim.so"
COLD_RESET      = 20e-9
COLD_RUN        = 3.6e-6
COLD_VECTORS    = ("b5", "b4", "b3", "b2", "b1", "b0", "lock")

STEP_RATIO      = 10
STEP_SIZE       = 1e-9
STEP_SETTLE     = 1.0e-6
STEP_RUN        = 1.0e-6


class ModelError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

def search_code(frequency, ratio):
    """The code that the band search keeps, from the frequency of a code at vmid.

    Each bit is kept when the reference wins the race (fb is slow). The split window then runs
    8 fb cycles at the result and 8 at the next code up, and keeps the upper code when the
    reference still wins, which is when the target lies nearer the upper code.
    """
    target = ratio * REFERENCE_HZ
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if frequency(trial) < target:
            code = trial
    if code < 63:
        fb_time = 8 * ratio / frequency(code) + 8 * ratio / frequency(code + 1)
        if fb_time > 16 / REFERENCE_HZ:
            code += 1
    return code


def search_codes(fit):
    return {n: search_code(lambda c: float(fit.frequency(c, fit.vmid)), n) for n in RATIOS}


def lock_vctrl(fit, code, ratio):
    """vctrl of the lock point, or vmid where the code cannot reach the ratio."""
    volts = fit.vctrl_for(code, ratio * REFERENCE_HZ)
    if not math.isfinite(volts):
        return fit.vmid
    return float(min(max(volts, 0.3), fit.vdd - 0.3))


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def bits(value, count):
    return [value >> b & 1 for b in range(count)]


def switched(name, node, before, after, at, vdd):
    """A pin source that changes level at one time, with a 50 ps edge."""
    if before == after:
        return f"{name:<8} {node:<6} 0  {vdd * before}"
    return (f"{name:<8} {node:<6} 0  pwl(0 {vdd * before} {at:.5e} {vdd * before} "
            f"{at + 50e-12:.5e} {vdd * after})")


def pulse_window(name, node, start, stop, vdd):
    """High from start to stop."""
    return (f"{name:<8} {node:<6} 0  pwl(0 0 {start:.5e} 0 {start + 50e-12:.5e} {vdd} "
            f"{stop:.5e} {vdd} {stop + 50e-12:.5e} 0)")


def netlist(title, params, vdd, body, stop, saved=""):
    return f"""* {title}
.include {TOP}
.include {params}

{body}
xpll     ref clk_out fb perr vlo vhi vctrl b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 i2 i1 i0
+        hold div_rst pfd_clr en vdd 0 donar_pll_model

.option method=trap
.save v(ref) v(fb) v(vctrl) {saved}
.tran {MAX_STEP} {stop:.5e} 0 {MAX_STEP}
.end
"""


def reference(delay, vdd, stop, advance_at=None, advance=0.0):
    """100 MHz through 50 Ohm, rising through vdd/2 at delay + k Tref; from advance_at on, every
    edge comes `advance` seconds early.

    An adc_bridge sees an edge only at the next time point, so each edge has a corner 1 ps after
    its crossing, which keeps the detector's view of the reference within 1 ps.
    """
    points = [(0.0, 0.0)]
    edge = delay
    while edge < stop:
        at = edge - advance if advance_at is not None and edge - advance > advance_at else edge
        for middle, low, high in ((at, 0.0, vdd), (at + TREF / 2, vdd, 0.0)):
            slope = (high - low) / EDGE
            points += [(middle - EDGE / 2, low), (middle + 1e-12, vdd / 2 + slope * 1e-12),
                       (middle + EDGE / 2, high)]
        edge += TREF
    values = " ".join(f"{t:.6e} {v:.5g}" for t, v in points)
    return f"vref     refs   0  pwl({values})\nrref     refs   ref  50"


def relock_netlist(params, vdd, case):
    """A mode written half a cycle after reference edge 2, taken with hold, div_rst and pfd_clr
    as the sequencer does, and released after a reference edge. vctrl and C1 start at the old
    mode's lock point."""
    delay = case["delay"]
    t_write = delay + 2.5 * TREF
    t_change = delay + (2 + MODE_EDGES) * TREF + LOGIC_DELAY
    t_release = t_change + RELOCK_HOLD * TREF
    lines = [reference(delay, vdd, t_write + RELOCK_RUN), f"vvdd     vdd    0  {vdd}",
             f"ven      en     0  {vdd}"]
    lines += [switched(f"vb{b}", f"b{b}", x, y, t_change, vdd)
              for b, x, y in zip(range(6), bits(case["code_from"], 6), bits(case["code_to"], 6))]
    lines += [switched(f"vp{b}", f"p{b}", x, y, t_change, vdd)
              for b, x, y in zip(range(4), bits(case["from"], 4), bits(case["to"], 4))]
    lines += [switched(f"vi{b}", f"i{b}", x, x, 0, vdd) for b, x in zip(range(3), bits(4, 3))]
    lines += [
        pulse_window("vhold", "hold", t_change, t_release, vdd),
        f"vrst     div_rst 0 pwl(0 {vdd} {t_release:.5e} {vdd} {t_release + 50e-12:.5e} 0)",
        f"vclr     pfd_clr 0 pwl(0 {vdd} {t_release:.5e} {vdd} {t_release + 50e-12:.5e} 0)",
        f".ic v(vctrl)={case['v_from']:.5f} v(xpll.c1)={case['v_from']:.5f}",
    ]
    return netlist(case["name"], params, vdd, "\n".join(lines), t_write + RELOCK_RUN), t_write


def released_pins(vdd, code, ratio, vctrl, t_release):
    """Band, ratio and pump pins held, div_rst and pfd_clr falling at t_release, and vctrl and C1
    starting at vctrl."""
    lines = [switched(f"vb{b}", f"b{b}", x, x, 0, vdd) for b, x in zip(range(6), bits(code, 6))]
    lines += [switched(f"vp{b}", f"p{b}", x, x, 0, vdd) for b, x in zip(range(4), bits(ratio, 4))]
    lines += [switched(f"vi{b}", f"i{b}", x, x, 0, vdd) for b, x in zip(range(3), bits(4, 3))]
    return lines + [
        f"vrst     div_rst 0 pwl(0 {vdd} {t_release:.5e} {vdd} {t_release + 50e-12:.5e} 0)",
        f"vclr     pfd_clr 0 pwl(0 {vdd} {t_release:.5e} {vdd} {t_release + 50e-12:.5e} 0)",
        f".ic v(vctrl)={vctrl:.5f} v(xpll.c1)={vctrl:.5f}",
    ]


def step_netlist(params, vdd, code, vctrl, ratio=STEP_RATIO, step=STEP_SIZE):
    """Locked at a ratio from its code and vctrl, then the reference moves `step` early."""
    delay = TREF
    t_release = delay + LOGIC_DELAY
    # Switch sources while both references are low, between the late fall and the early rise.
    first_early = delay + round(STEP_SETTLE / TREF) * TREF - step
    t_switch = first_early - 0.2 * TREF
    lines = [reference(delay, vdd, first_early + STEP_RUN, t_switch, step), f"vvdd     vdd    0  {vdd}",
             f"ven      en     0  {vdd}", "vhold    hold   0  0"]
    lines += released_pins(vdd, code, ratio, vctrl, t_release)
    return netlist("phase step", params, vdd, "\n".join(lines), first_early + STEP_RUN), first_early


def cold_netlist(params, vdd, ratio):
    """Reset released on a reference edge, then the logic alone: bias wait, hold, search and
    lock. The logic is clocked by the top's fb port, as on donar_pll."""
    delay = TREF
    stop = COLD_RESET + COLD_RUN
    lines = [reference(delay, vdd, stop), f"vvdd     vdd    0  {vdd}",
             f"vrstn    rst_n  0  pwl(0 0 {COLD_RESET:.5e} 0 {COLD_RESET + 50e-12:.5e} {vdd})",
             f"venable  enable 0  {vdd}", "vwe      we     0  0"]
    lines += [switched(f"vm{b}", f"m{b}", x, x, 0, vdd) for b, x in zip(range(4), bits(ratio, 4))]
    lines += [f"va{b}      a{b}     0  0" for b in range(4)]
    lines += [f"vw{b}      w{b}     0  0" for b in range(8)]
    lines += [
        f".include {COSIM}",
        "xctrl    ref fb rst_n enable m3 m2 m1 m0 a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 we",
        "+        r7 r6 r5 r4 r3 r2 r1 r0 perr vlo vhi b5 b4 b3 b2 b1 b0 p3 p2 p1 p0 i2 i1 i0",
        f"+        div_rst pfd_clr hold en lock lol cal_fail vdd 0 donar_ctrl_cosim vdd_level={vdd}",
    ]
    return netlist(f"cold start at N = {ratio}", params, vdd, "\n".join(lines), stop,
                   " ".join(f"v({node})" for node in COLD_VECTORS))


def run_netlists(netlists, folder, name, extra=()):
    """Run netlists one after another in one ngspice run; each writes NAME_K.wrdata with
    v(ref), v(fb), v(vctrl) and any extra vectors."""
    folder = Path(folder)
    missing = [str(path) for path in OSDI if not path.exists()]
    if missing:
        raise ModelError("model not built (make osdi): " + ", ".join(missing))
    # The model's detector and divider are XSPICE devices, for which ngspice cuts trtol from 7
    # to 1; xtrtol sets it back (note xtrtol).
    control = ["set num_threads=1", "set xtrtol=7"] + [f"pre_osdi {path}" for path in OSDI]
    for index, text in enumerate(netlists):
        path = folder / f"{name}_{index:03d}.cir"
        path.write_text(text)
        control += [f"source {path.name}", "run",
                    f"wrdata {name}_{index:03d}.wrdata v(ref) v(fb) v(vctrl) "
                    + " ".join(f"v({node})" for node in extra),
                    "destroy all", "remcirc"]
    deck = f"* {name} runs\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    ngspice.run(deck, folder, name)
    return [folder / f"{name}_{index:03d}.wrdata" for index in range(len(netlists))]


def read_phase_errors(path, vdd, extra=()):
    """Reference edge times and phase errors of one run's wrdata file, with its end time and
    waves. A run whose fb has fewer than two edges gives no errors."""
    time, waves = measure.read_wrdata(path, ["ref", "fb", "vctrl", *extra])
    ref = measure.crossings(time, waves["ref"], vdd / 2)
    fb = measure.crossings(time, waves["fb"], vdd / 2)
    if fb.size < 2:
        return np.array([]), np.array([]), time[-1], waves
    times, errors = measure.phase_errors(ref, fb)
    return times, errors, time[-1], waves


def lock_time(times, errors, start, window=WINDOW, hold=HOLD_CYCLES):
    """From start to the last of `hold` reference edges in the window, after which the error
    stays in it to the end of the run; None when it never settles."""
    keep = times >= start
    times, errors = times[keep], errors[keep]
    if times.size < hold:
        return None
    try:
        settled = measure.settling_time(times, errors, window, hold, start=start)
    except measure.MeasureError:
        return None
    return settled + (hold - 1) * TREF


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def tracked_code(fit, code, ratio):
    """The code that the tracker holds while locked: stepped one at a time toward the centre
    until the lock point lies inside the vmon window."""
    for _ in range(64):
        volts = fit.vctrl_for(code, ratio * REFERENCE_HZ)
        if math.isnan(volts):
            step = -1 if fit.frequency(code, fit.vmid) > ratio * REFERENCE_HZ else 1
        elif volts < fit.v_low:
            step = -1
        elif volts > fit.v_high:
            step = 1
        else:
            return code
        if not 0 <= code + step <= 63:
            return code
        code += step
    return code


def relock_cases(fit, codes, stale_codes=None):
    """Every ordered pair over the release phases, a full code off at N = 6 and 7, and every
    pair from codes calibrated at the other temperature, with the source mode kept in service
    by the tracker and the other codes shifted as the logic shifts them."""
    def case(kind, name, source, target, code_from, code_to, phase):
        period = 1 / float(fit.frequency(code_to, fit.vmid))
        return {"kind": kind, "name": name, "from": source, "to": target,
                "code_from": code_from, "code_to": code_to, "phase": phase,
                "delay": TREF + phase * period, "v_from": lock_vctrl(fit, code_from, source)}

    cases = []
    for source in RATIOS:
        for target in RATIOS:
            if source == target:
                continue
            for phase in RELEASE_PHASES:
                cases.append(case("pair", f"N {source} to {target}, phase {phase}", source, target,
                                  codes[source], codes[target], phase))
    for target in STEP_OFF_RATIOS:
        source = 10
        for off in (-1, 1):
            code = min(max(codes[target] + off, 0), 63)
            for phase in STEP_OFF_PHASES:
                cases.append(case("step_off", f"N {source} to {target}, code {off:+d}, phase {phase}",
                                  source, target, codes[source], code, phase))
    if stale_codes:
        # The tracker steps the mode in service and moves every stored code in proportion.
        for source in RATIOS:
            held = tracked_code(fit, stale_codes[source], source)
            derived = tracking.shifted(stale_codes, source, held)
            for target in RATIOS:
                if source != target:
                    cases.append(case("other", f"N {source} to {target}, codes calibrated at the "
                                      f"other temperature, N = {source} held at {held}",
                                      source, target, held, derived[target], 0.0))
    return cases


def relock(fit, params, folder, cases):
    vdd = fit.vdd
    built = [relock_netlist(params, vdd, c) for c in cases]
    paths = run_netlists([text for text, _ in built], folder, "relock")
    results = []
    for c, (_, t_write), path in zip(cases, built, paths):
        times, errors, end, _ = read_phase_errors(path, vdd)
        value = lock_time(times, errors, t_write) if times.size else None
        results.append(dict(c, relock=value, bound=end - t_write))
    return results


def cold_start(fit, params, folder, ratios=RATIOS):
    """Cold start at each ratio with the logic in the loop: time from reset to the last of 16
    reference edges in the window, and the code that the search kept."""
    library = ROOT / COSIM_LIBRARY
    if not library.exists() or not COSIM.exists():
        raise ModelError(f"logic co-simulation not built (make cosim): {library}")
    # d_cosim opens its library relative to the working directory
    local = Path(folder) / COSIM_LIBRARY
    local.parent.mkdir(parents=True, exist_ok=True)
    if local.is_symlink() or local.exists():
        local.unlink()
    local.symlink_to(library)

    paths = run_netlists([cold_netlist(params, fit.vdd, n) for n in ratios], folder, "cold",
                         COLD_VECTORS)
    results = []
    for ratio, path in zip(ratios, paths):
        times, errors, end, waves = read_phase_errors(path, fit.vdd, COLD_VECTORS)
        value = lock_time(times, errors, COLD_RESET) if times.size else None
        code = sum(1 << (5 - k) for k, node in enumerate(COLD_VECTORS[:6])
                   if waves[node][-1] > fit.vdd / 2)
        results.append({"ratio": ratio, "cold": value, "bound": end - COLD_RESET, "code": code,
                        "lock": bool(waves["lock"][-1] > fit.vdd / 2)})
    return results


def step_response(path, vdd, first_early, step):
    """Settling to 50 ps, counted from the first early reference edge to the first of 16 edges in
    the window, and overshoot, of a run whose reference moved `step` early at first_early."""
    times, errors, _, _ = read_phase_errors(path, vdd)
    keep = times >= first_early - TREF / 4
    times, errors = times[keep], errors[keep]
    if times.size < HOLD_CYCLES or abs(errors[0]) < abs(step) / 2:
        raise ModelError("the phase step did not reach the feedback edges")
    settle = measure.settling_time(times, errors, WINDOW, HOLD_CYCLES, start=times[0])
    return {"settle": settle, "overshoot_pct": measure.overshoot_pct(errors),
            "initial": float(errors[0]), "times": times, "errors": errors}


def phase_step(params, folder, vdd, code, vctrl, ratio=STEP_RATIO, step=STEP_SIZE, name="step"):
    """The model's response to a reference phase step: settling to 50 ps (counted from the
    first early reference edge to the first of 16 edges in the window) and overshoot."""
    text, first_early = step_netlist(params, vdd, code, vctrl, ratio, step)
    path, = run_netlists([text], folder, name)
    return step_response(path, vdd, first_early, step)


def release_netlist(params, vdd, code, vctrl, ratio, stop, advance=0.0):
    """Held at a code with vctrl and C1 at vctrl, released 0.39 ns after the first reference rise;
    every reference rise after the first fall comes `advance` seconds early."""
    t_release = TREF + LOGIC_DELAY
    lines = [reference(TREF, vdd, stop, TREF * 1.5 + EDGE, advance), f"vvdd     vdd    0  {vdd}",
             f"ven      en     0  {vdd}", "vhold    hold   0  0"]
    lines += released_pins(vdd, code, ratio, vctrl, t_release)
    return netlist("release step", params, vdd, "\n".join(lines), stop), t_release


def release_step(params, folder, vdd, code, vctrl, ratio=STEP_RATIO, step=STEP_SIZE):
    """The model's side of the transistor loop bench, started as the logic starts it there.

    The loop is held with vctrl at the transistors' value at their release and released on a
    reference edge; the first reference rise after the release comes `step` ahead of fb's first
    edge. A first run finds that edge, and the second moves the reference to it. Settling and
    overshoot are counted as in phase_step, from that first early rise.
    """
    first_text, t_release = release_netlist(params, vdd, code, vctrl, ratio, 4 * TREF)
    path, = run_netlists([first_text], folder, "release_first")
    time, waves = measure.read_wrdata(path, ["ref", "fb", "vctrl"])
    first_fb = measure.first_crossing(time, waves["fb"], vdd / 2, after=t_release)
    first_early = first_fb - step
    advance = 2 * TREF - first_early
    if first_early < t_release or abs(advance) > TREF / 2 - 2 * EDGE:
        raise ModelError(f"fb came {(first_fb - t_release) * 1e9:.3g} ns after the release, "
                         f"too soon or too late for a reference rise {step * 1e9:.3g} ns ahead of it")
    text, _ = release_netlist(params, vdd, code, vctrl, ratio, first_early + STEP_RUN, advance)
    path, = run_netlists([text], folder, "release_step")
    return {**step_response(path, vdd, first_early, step), "first_fb": first_fb}


def release_start(model_lock, transistor_release, transistor_lock):
    """vctrl at which the model is released: as far from its own lock point as the transistors'
    vctrl at their release is from theirs.

    The fitted band law can leave the model's lock point tens of millivolts from the transistors'
    at a code of low gain, and from the transistors' own vctrl the model would then start with
    another frequency error than theirs.
    """
    values = (model_lock, transistor_release, transistor_lock)
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"no release point from {values}")
    return model_lock + transistor_release - transistor_lock


def agreement_pct(model_value, transistor_value):
    """Distance of the model's figure from the transistors', in percent of the latter."""
    if not (math.isfinite(model_value) and math.isfinite(transistor_value)) or transistor_value <= 0:
        raise ModelError(f"cannot compare {model_value} with {transistor_value}")
    return abs(model_value - transistor_value) / transistor_value * 100


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def show(name, value, note=None):
    if note:
        print(f"# {note}")
    print(f"{name} = {value:.6g}")


def code_list(codes):
    return ", ".join(f"N = {n}: {codes[n]}" for n in RATIOS)


def report_fit(fit):
    print("# block fit at this corner (schematic benches), parameters in donar_pll_model.param")
    for name, value in fit.residuals.items():
        show(name, value)


def report_sweep(fit, codes):
    """Bandwidth, margin and loop product of the fitted linear loop at its worst points over
    every mode, band and icp trim; returns the sweep's rows."""
    rows = linear.sweep(fit, codes, (fit.v_low, fit.vmid, fit.v_high))
    for name, key, highest, scale, label in (
            ("bandwidth_min_mhz", "bandwidth", False, 1e-6, "fitted linear loop"),
            ("bandwidth_max_mhz", "bandwidth", True, 1e-6, "fitted linear loop"),
            ("phase_margin_deg", "margin", False, 1, "fitted linear loop"),
            ("loop_product_min", "product", False, 1, "Icp Kvco / N in mA MHz/V"),
            ("loop_product_max", "product", True, 1, "Icp Kvco / N in mA MHz/V")):
        row = linear.worst(rows, key, highest)
        show(name, row[key] * scale, f"model, {label}: " + linear.where(row))
    return rows


def report_loop(fit, codes, header, netlist, folder):
    rows = report_sweep(fit, codes)
    report_node(fit, linear.worst(rows, "margin"), header, netlist, folder)


def report_node(fit, row, header, netlist, folder):
    """The vctrl node measured at the loop's least-margin point, against the model's filter."""
    frequency = row["ratio"] * REFERENCE_HZ
    code = row["code"]
    if code is None:
        code, _ = fitting.lock_point(fit, frequency, row["vctrl"])
    node, residual = fitting.measure_node(header, netlist, folder, fit.vdd, code, row["vctrl"],
                                          row["trim"], row["ratio"])
    where = f"N = {row['ratio']}, code {code}, vctrl {row['vctrl']:.3f} V, icp {row['trim']}"
    show("node_c2_ff", node["c2"] * 1e15, f"transistors, ac run of vctrl with every block: {where}")
    show("node_c2_error_pct", (fit.c2 / node["c2"] - 1) * 100, "model C2 over the node's")
    show("node_g2_us", node["g2"] * 1e6)
    show("node_fit_pct", residual)
    icp, kvco = fit.locked(frequency, row["vctrl"], row["trim"])
    loop = linear.Loop(icp, kvco, row["ratio"], node["r"], node["c1"], node["c2"], g2=node["g2"])
    show("node_phase_margin_deg", loop.phase_margin(), "model loop with the node's own filter there")


def report_step(fit, params, folder, code):
    vctrl = lock_vctrl(fit, code, STEP_RATIO)
    loop = linear.loop_at(fit, code, vctrl, STEP_RATIO)
    settle, overshoot = linear.step_figures(*loop.step_errors(STEP_SIZE, 200))
    step = phase_step(params, folder, fit.vdd, code, vctrl)
    print(f"# 1 ns reference step at N = 10, code {code}, vctrl {vctrl:.3f} V")
    show("step_linear_settle_ns", settle * 1e9, "model, linear loop with the sampling delay")
    show("step_linear_overshoot_pct", overshoot)
    show("step_settle_ns", step["settle"] * 1e9, "model, transient run")
    show("step_overshoot_pct", step["overshoot_pct"])


def relock_value(result):
    """A relock case's time, or the run length when it never locked."""
    return result["relock"] if result["relock"] is not None else result["bound"]


def pair_relocks(results):
    """The worst relock over the release phases of each ordered pair, by (from, to)."""
    pairs = {}
    for result in results:
        if result["kind"] == "pair":
            key = (result["from"], result["to"])
            pairs[key] = max(pairs.get(key, 0.0), relock_value(result))
    return pairs


def report_relock(results):
    for (source, target), worst in sorted(pair_relocks(results).items()):
        show(f"relock_n{source}_n{target}_ns", worst * 1e9)
    for kind, name in (("step_off", "relock_step_off_ns"), ("other", "relock_other_temperature_ns")):
        values = [relock_value(r) for r in results if r["kind"] == kind]
        if values:
            show(name, max(values) * 1e9)
    locked = sum(r["relock"] is not None for r in results if r["kind"] == "other")
    show("relock_other_temperature_locked", locked,
         "model, pairs of 20 that lock within the run from those codes")

    worst = max(results, key=relock_value)
    note = f"model, worst case {worst['name']}"
    if worst["relock"] is None:
        note += ", no lock within the run, so the figure is the run length"
    show("relock_ns", relock_value(worst) * 1e9, note)


def report_cold(cold):
    def value(result):
        return result["cold"] if result["cold"] is not None else result["bound"]

    for result in cold:
        show(f"cold_lock_n{result['ratio']}_ns", value(result) * 1e9)
    slowest = max(cold, key=lambda r: r["cold"] if r["cold"] is not None else math.inf)
    note = f"model with the logic co-simulated, slowest at N = {slowest['ratio']}"
    if slowest["cold"] is None:
        note += ", no lock within the run, so the figure is the run length"
    show("cold_lock_ns", value(slowest) * 1e9, note)


def report_jitter(fit, header, netlist, folder, code):
    loop = linear.loop_at(fit, code, lock_vctrl(fit, code, STEP_RATIO), STEP_RATIO)
    figures = jitter.estimate(header, netlist, folder, fit.vdd, loop.open_loop, STEP_RATIO, code)
    print(f"# random jitter estimate at N = 10, code {code}: impulse sensitivity and .noise of the "
          "schematic oscillator and pump, shaped by the fitted loop (model)")
    show("jitter_ps", figures.pop("jitter_ps"))
    for name, value in figures.items():
        show(name if name.startswith("jitter_") else f"jitter_{name}", value)


def main():
    header, netlist, folder, _ = ngspice.corner()
    fit, stale = fitting.fit_corner()
    params = folder / "donar_pll_model.param"
    other = stale.residuals["other_celsius"]

    # fit
    report_fit(fit)
    show("fit_other_f_pct", stale.residuals["fit_other_f_pct"], f"band table refitted at {other:.0f} C")

    # cold start with the logic, whose codes are the stored ones
    codes = search_codes(fit)
    stale_codes = search_codes(stale)
    cold = None
    if (ROOT / COSIM_LIBRARY).exists() and COSIM.exists():
        cold = cold_start(fit, params, folder)
        codes = {r["ratio"]: r["code"] for r in cold}
        print("# band codes stored by the logic's search at cold start, model: " + code_list(codes))
    else:
        print("# band codes from the search rule at vmid, model: " + code_list(codes))
    print(f"# codes calibrated at {other:.0f} C, model: " + code_list(stale_codes))
    drift = max(abs(float(fit.frequency(stale_codes[n], fit.vmid)) / (n * REFERENCE_HZ) - 1)
                for n in RATIOS)
    show("stale_code_error_pct", drift * 100,
         "model, greatest frequency error at vmid of those codes here, before the tracker")

    # loop, step, relock
    report_loop(fit, codes, header, netlist, folder)
    report_step(fit, params, folder, codes[STEP_RATIO])
    report_relock(relock(fit, params, folder, relock_cases(fit, codes, stale_codes)))

    # cold start
    if cold is None:
        print("# cold_lock_ns not run: the logic co-simulation is not built (make cosim)")
    else:
        report_cold(cold)

    # jitter at 1.0 GHz through the fitted loop
    report_jitter(fit, header, netlist, folder, codes[STEP_RATIO])

    show("cpu_s", ngspice.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, fitting.FitError, linear.LoopError, measure.MeasureError,
            jitter.JitterError, noise.NoiseError, ngspice.SimulationError, OSError,
            KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
