# =============================================================================
# loop.py  closed transistor loop at 1.0 GHz, released by its logic from a stored band
# =============================================================================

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

# After a breakpoint ngspice doubles its step from the last cut one up to the 20 ps bound, and a
# corner whose distance from the previous breakpoint is a sum of those steps is reached a rounding
# short, so the sliver of a step that follows stops the run. In the quiet bias wait every corner
# is reached that way. Edges of a whole or half picosecond fall on such sums for some approaches
# (150 ps at 125 ns, 151 ps at 50 ns behind the logic's first writes), and an edge of 151.3183 ps
# has no short rational relation to the bound, so no corner does (note loop-search-timestep;
# tests/test_bridge_lattice.py). logic.pwl writes times to 10 digits to keep that fraction.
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
xpll ref_in clk_out perr vlo vhi vctrl band5 band4 band3 band2 band1 band0
+ p3 p2 p1 p0 icp2 icp1 icp0 hold div_rst pfd_clr en vdd 0 donar_pll
cload clk_out 0 60f

* control logic, clocked by ref_in and fb
xctrl ref_in {logic.FB_NODE} rst_n enable mode3 mode2 mode1 mode0 addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 perr vlo vhi
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ div_rst pfd_clr hold en lock lol cal_fail vdd 0 donar_ctrl_cosim vdd_level={vdd}

* logic input pins, one hd input and its wire each
cpin_ref  ref_in    0 5f
cpin_fb   {logic.FB_NODE} 0 5f
cpin_perr perr      0 5f
cpin_vlo  vlo       0 5f
cpin_vhi  vhi       0 5f
{body}
.control
{control}
.endc
.end
"""


def reference_source(vdd, rises):
    """The reference through 50 ohm, with EDGE-long ramps centred on its rises and falls."""
    half = EDGE / 2
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + REF_PERIOD / 2
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return f"""vrefsrc refsrc 0 {logic.pwl(points)}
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
    return f"""vrst rst_n 0 {logic.pwl(logic.level_points(stimulus.rst, vdd))}
venable enable 0 {logic.pwl(logic.level_points(stimulus.enable, vdd))}
{logic.bus_sources("mode", stimulus.mode, 4, vdd)}
{logic.bus_sources("addr", addr, 4, vdd)}
{logic.bus_sources("wdata", wdata, 8, vdd)}
vwe we 0 {logic.pwl(logic.level_points(we, vdd))}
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


def release_run(header, netlist, folder, vdd, code, vctrl):
    """The closed-loop deck with an even reference up to the logic's release and fb's first edge
    after it: the reference rises up to and including the one that releases, and that fb edge.
    Returns the kept rises, the release, fb's first edge and vctrl at the release."""
    stop = RELEASE_BY + 2 * RATIO * 1.5e-9
    # d_cosim holds every output low until the logic's first clock edge resets it, and until then the
    # detector and divider run and pump vctrl, so the reference rises at once.
    rises = list(FIRST_RISE + REF_PERIOD * np.arange(int(stop / REF_PERIOD) + 1))
    control = run_control("v(div_rst) v(xpll.fb) v(vctrl)", stop,
                          "wrdata release.wrdata v(div_rst) v(xpll.fb) v(vctrl)")
    logic.simulate(deck(header, netlist, vdd, loop_body(vdd, code, vctrl, rises, stop), control),
                   folder, "release")
    time, waves = measure.read_wrdata(folder / "release.wrdata", ["div_rst", "fb", "vctrl"])
    falls = measure.crossings(time, waves["div_rst"], vdd / 2, rising=False)
    falls = falls[falls > FIRST_RISE]
    if falls.size != 1 or falls[0] > RELEASE_BY:
        raise ngspice.SimulationError(f"the logic released the divider {falls.size} times before "
                                      f"{time[-1]:.4g} s, once before {RELEASE_BY:.3g} s expected")
    release = float(falls[0])
    first_fb = measure.first_crossing(time, waves["fb"], vdd / 2, after=release)
    kept = [rise for rise in rises if rise < release]
    return kept, release, first_fb, float(np.interp(release, time, waves["vctrl"]))


def closed_loop(header, netlist, folder, vdd, code, vctrl, kept, release, first_fb):
    """The whole transistor loop with the logic, and the first reference rise after the release
    moved to 1 ns ahead of fb's first edge."""
    first_ref = first_fb - STEP
    if first_ref - EDGE < release or first_ref - kept[-1] < REF_PERIOD / 2 + EDGE:
        raise ngspice.SimulationError(f"fb came {(first_fb - release) * 1e9:.3g} ns after the release, "
                                      "too soon for a reference rise 1 ns ahead of it")
    stop = first_ref + RUN_CYCLES * REF_PERIOD
    rises = kept + list(first_ref + REF_PERIOD * np.arange(RUN_CYCLES + 1))
    control = run_control("v(ref_in) v(xpll.fb) v(clk_out) vdd#branch v(vctrl) v(div_rst) v(lock) v(lol)",
                          stop, "wrdata loop.wrdata v(ref_in) v(xpll.fb) v(clk_out) i(vdd) v(vctrl)\n"
                          "wrdata flags.wrdata v(div_rst) v(lock) v(lol)")
    logic.simulate(deck(header, netlist, vdd, loop_body(vdd, code, vctrl, rises, stop), control),
                   folder, "loop")
    return first_ref, stop


def flags(folder, vdd, release, first_fb, first_ref):
    """Release, lock and loss of lock from the logic's outputs, with lock timed from first_ref."""
    time, waves = measure.read_wrdata(folder / "flags.wrdata", ["div_rst", "lock", "lol"])
    falls = measure.crossings(time, waves["div_rst"], vdd / 2, rising=False)
    falls = falls[falls > FIRST_RISE]
    if falls.size != 1 or abs(falls[0] - release) > FB_MATCH:
        raise ngspice.SimulationError("the logic did not release the divider as in the release run")
    lock = measure.first_crossing(time, waves["lock"], vdd / 2, after=first_ref)
    return {
        "lock_assert_ns": (lock - first_ref) * 1e9,
        "lock_held": int(measure.stays(time, waves["lock"], vdd / 2, lock)),
        "lol_end": measure.logic_level(time, waves["lol"], vdd / 2, time[-1]),
    }


def judge(folder, vdd, release, first_ref, first_fb, stop):
    time, waves = measure.read_wrdata(folder / "loop.wrdata", ["ref", "fb", "out", "idd", "vctrl"])
    ref_edges = measure.crossings(time, waves["ref"], vdd / 2)
    fb_edges = measure.crossings(time, waves["fb"], vdd / 2)
    ref_edges = ref_edges[ref_edges >= first_ref - REF_PERIOD / 4]

    # The step is set from the release run, so fb must keep its first edge here.
    moved = fb_edges[np.argmin(np.abs(fb_edges - first_fb))] - first_fb
    if abs(moved) > FB_MATCH:
        raise ngspice.SimulationError(f"fb's first edge moved {moved * 1e12:.1f} ps from the release run")
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    tail = stop - HOLD_CYCLES * REF_PERIOD
    print("# phase error by reference cycle (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in errors))
    result = {
        "lock_error_ps": measure.lock_error(errors, HOLD_CYCLES) * 1e12,
        "lock_drift_ps": measure.lock_drift(errors, HOLD_CYCLES, DRIFT_GROUP) * 1e12,
        "initial_error_ps": errors[0] * 1e12,
        "power_mw": measure.power(time, waves["idd"], vdd, tail, time[-1]) * 1e3,
        "f_out_mhz": measure.frequency(time, waves["out"], vdd / 2, after=tail) / 1e6,
        "vctrl_lock_v": float(np.mean(waves["vctrl"][time >= tail])),
        "vctrl_release_v": float(np.interp(release, time, waves["vctrl"])),
    }
    try:
        result["settle_ns"] = measure.settling_time(times, errors, WINDOW, HOLD_CYCLES,
                                                    start=first_ref) * 1e9
        result["overshoot_pct"] = measure.overshoot_pct(errors)
    except measure.MeasureError as error:
        print(f"# no settling: {error}")
    return result


def main():
    header, netlist, folder, vdd = ngspice.corner()

    # model fitted at this corner and its band for N = 10, which the loop starts from stored
    fit, _ = fitting.fit_corner(other=False)
    code = model.search_codes(fit)[RATIO]

    # The logic holds vctrl and C1 at vmid until the release. The divider's first edge after the
    # release depends on the oscillator's phase there, so a first run up to that edge places the
    # reference, and the second run repeats it exactly until then.
    kept, release, first_fb, vctrl_release = release_run(header, netlist, folder, vdd, code, fit.vmid)
    first_ref, stop = closed_loop(header, netlist, folder, vdd, code, fit.vmid, kept, release, first_fb)
    result = judge(folder, vdd, release, first_ref, first_fb, stop)
    result.update(flags(folder, vdd, release, first_fb, first_ref))

    # the model from the same start: released at the transistors' vctrl, with the same step
    step = model.release_step(folder / "donar_pll_model.param", folder, vdd, code, vctrl_release,
                              RATIO, STEP)
    result["model_settle_ns"] = step["settle"] * 1e9
    result["model_overshoot_pct"] = step["overshoot_pct"]
    if "settle_ns" in result:
        result["settle_error_pct"] = model.agreement_pct(result["model_settle_ns"], result["settle_ns"])
        result["overshoot_error_pct"] = model.agreement_pct(step["overshoot_pct"],
                                                            result["overshoot_pct"])

    result.update({"start_code": code, "model_vctrl_v": model.lock_vctrl(fit, code, RATIO),
                   "cpu_s": ngspice.cpu_seconds()})
    ngspice.print_figures(result.items())
    return 0


if __name__ == "__main__":
    sys.exit(main())
