# =============================================================================
# loop.py  closed transistor loop at 1.0 GHz from oscillator presets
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
SWEEP_FIRST   = 6
SWEEP_PERIODS = 8
FIRST_RISE    = 0.2e-9
WRITE_AT      = 40e-9
RELEASE_BY    = 380e-9
FB_MATCH      = 10e-12

# Source edges take 151 ps, not 150 ps, so that their corners stay off the lattice of 20 ps
# steps. On it, the summed time can end a rounding error short of a corner, and ngspice then
# stops on that sliver of a step.
EDGE          = 151e-12


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pins(vdd, code, ratio=RATIO, icp=ICP):
    bits = [f"vband{b} band{b} 0 {vdd if code >> b & 1 else 0}" for b in range(6)]
    bits += [f"vp{b} p{b} 0 {vdd if ratio >> b & 1 else 0}" for b in range(4)]
    bits += [f"vicp{b} icp{b} 0 {vdd if icp >> b & 1 else 0}" for b in range(3)]
    return "\n".join(bits)


def frame(title, includes, vdd, code, circuit, body, control):
    lines = "\n".join(f".include {path}" for path in includes)
    # KLU takes about a fifth less time than Sparse on the closed loop, at the same time points.
    return f"""* {title}
{lines}
.option method=trap klu

vdd vdd 0 {vdd}
ven en 0 {vdd}
{circuit}{body}
.control
{control}
.endc
.end
"""


def deck(header, netlist, vdd, body, control):
    """The PLL top with donar_ctrl driving its band, ratio, pump and release pins.

    hold and en come from sources. The logic's hold would tie vctrl to vmid until the release and
    its en would start the bias late, and the run starts from the preset vctrl with the bias up.
    """
    circuit = f"""vhold hold 0 0
xpll ref_in clk_out perr vlo vhi vctrl band5 band4 band3 band2 band1 band0
+ p3 p2 p1 p0 icp2 icp1 icp0 hold div_rst pfd_clr en vdd 0 donar_pll
cload clk_out 0 60f

* control logic, clocked by ref_in and fb
xctrl ref_in {logic.FB_NODE} rst_n enable mode3 mode2 mode1 mode0 addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 perr vlo vhi
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ div_rst pfd_clr ctrl_hold ctrl_en lock lol cal_fail vdd 0 donar_ctrl_cosim vdd_level={vdd}

* logic input pins, one hd input and its wire each
cpin_ref  ref_in    0 5f
cpin_fb   {logic.FB_NODE} 0 5f
cpin_perr perr      0 5f
cpin_vlo  vlo       0 5f
cpin_vhi  vhi       0 5f
"""
    return frame("donar closed loop", (header, netlist, TOP, logic.COSIM), vdd, None, circuit,
                 body, control)


def oscillator_deck(header, netlist, vdd, code, body, control):
    """The PLL's oscillator chain with vctrl from a source; an idle pump loads iref and ibcp."""
    circuit = f"""{pins(vdd, code)}
xbias en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias
xosc  vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd 0 donar_osc
xbout outp outn ibbuf1 clk_out vdd 0 donar_outbuf
xbdiv outp outn ibbuf2 divclk vdd 0 donar_outbuf
xdiv  divclk p3 p2 p1 p0 div_rst fb vdd 0 donar_div
xcp   0 vdd 0 vdd icp2 icp1 icp0 0 vmid ibcp iref vctrl c1 vdd 0 donar_cp
xlpf  vctrl c1 0 donar_lpf
xvmon vctrl vreflo vrefhi ibvmon vlo vhi vdd 0 donar_vmon
cload clk_out 0 60f
.ic v(outp)={vdd} v(outn)=0
"""
    return frame("donar oscillator chain", (header, netlist), vdd, code, circuit, body, control)


# -----------------------------------------------------------------------------
# Presets from the oscillator at this corner
# -----------------------------------------------------------------------------

def oscillator_points(header, netlist, folder, vdd, points, name, slowest):
    """Output frequency at each (code, vctrl) with the loop open, in one ngspice run."""
    stop = (SWEEP_FIRST + SWEEP_PERIODS + 2) / slowest
    body = f"""vctrl vctrl 0 {points[0][1]}
vrst div_rst 0 0
"""
    steps = []
    for index, (code, voltage) in enumerate(points):
        bits = "\n".join(ngspice.band_alters(code, vdd))
        steps.append(f"""{bits}
alter vctrl dc={voltage}
tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}
meas tran period{index} trig v(clk_out) val={vdd / 2} rise={SWEEP_FIRST} targ v(clk_out) val={vdd / 2} rise={SWEEP_FIRST + SWEEP_PERIODS}
echo point_{index} = $&period{index}""")
    control = "set num_threads=1\n" + "\n".join(steps)
    output = ngspice.run(oscillator_deck(header, netlist, vdd, points[0][0], body, control),
                         folder, name)
    values = ngspice.figures(output)
    found = {}
    for index, point in enumerate(points):
        period = values.get(f"point_{index}")
        if period is None or not period > 0:
            raise ngspice.SimulationError(f"no frequency at code {point[0]}, vctrl {point[1]}")
        found[point] = SWEEP_PERIODS / period
    return found


def preset_at(header, netlist, folder, vdd, code, guess):
    """The vctrl that gives 1.0 GHz at a code, from two points about a guess, and Kvco there."""
    sweep = [guess - 0.05, guess + 0.05]
    found = oscillator_points(header, netlist, folder, vdd, [(code, v) for v in sweep], "preset",
                              slowest=0.8 * TARGET)
    low, high = (found[(code, v)] for v in sweep)
    slope = (high - low) / (sweep[1] - sweep[0])
    if slope <= 0:
        raise ngspice.SimulationError(f"code {code} does not tune upward with vctrl")
    return sweep[0] + (TARGET - low) / slope, slope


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
    stimulus = logic.Stimulus(stop, list(zip(rises, falls)), mode=[(0.0, RATIO)], writes=writes)
    addr, wdata, we, _ = stimulus.port()
    return f"""vrst rst_n 0 {logic.pwl(logic.level_points(stimulus.rst, vdd))}
venable enable 0 {logic.pwl(logic.level_points(stimulus.enable, vdd))}
{logic.bus_sources("mode", stimulus.mode, 4, vdd)}
{logic.bus_sources("addr", addr, 4, vdd)}
{logic.bus_sources("wdata", wdata, 8, vdd)}
vwe we 0 {logic.pwl(logic.level_points(we, vdd))}
"""


def loop_body(vdd, code, vctrl, rises, stop):
    return (reference_source(vdd, rises) + control_sources(vdd, code, rises, stop)
            + f".ic v(vctrl)={vctrl:.4f} v(xpll.c1)={vctrl:.4f} v(xpll.outp)={vdd} v(xpll.outn)=0\n")


def release_run(header, netlist, folder, vdd, code, vctrl):
    """The closed-loop deck with an even reference up to the logic's release and fb's first edge
    after it: the reference rises up to and including the one that releases, and that fb edge."""
    stop = RELEASE_BY + 2 * RATIO * 1.5e-9
    # d_cosim holds every output low until the logic's first clock edge resets it, and until then the
    # detector and divider run and pump vctrl off its preset, so the reference rises at once.
    rises = list(FIRST_RISE + REF_PERIOD * np.arange(int(stop / REF_PERIOD) + 1))
    control = f"""set num_threads=1
save v(div_rst) v(xpll.fb)
tran {TIME_STEP} {stop:.5e} 0 {TIME_STEP}
wrdata release.wrdata v(div_rst) v(xpll.fb)"""
    logic.simulate(deck(header, netlist, vdd, loop_body(vdd, code, vctrl, rises, stop), control),
                   folder, "release")
    time, waves = measure.read_wrdata(folder / "release.wrdata", ["div_rst", "fb"])
    falls = measure.crossings(time, waves["div_rst"], vdd / 2, rising=False)
    falls = falls[falls > FIRST_RISE]
    if falls.size != 1 or falls[0] > RELEASE_BY:
        raise ngspice.SimulationError(f"the logic released the divider {falls.size} times before "
                                      f"{time[-1]:.4g} s, once before {RELEASE_BY:.3g} s expected")
    release = float(falls[0])
    first_fb = measure.first_crossing(time, waves["fb"], vdd / 2, after=release)
    kept = [rise for rise in rises if rise < release]
    return kept, release, first_fb


def closed_loop(header, netlist, folder, vdd, code, vctrl, kept, release, first_fb):
    """The whole transistor loop with the logic, and the first reference rise after the release
    moved to 1 ns ahead of fb's first edge."""
    first_ref = first_fb - STEP
    if first_ref - EDGE < release or first_ref - kept[-1] < REF_PERIOD / 2 + EDGE:
        raise ngspice.SimulationError(f"fb came {(first_fb - release) * 1e9:.3g} ns after the release, "
                                      "too soon for a reference rise 1 ns ahead of it")
    stop = first_ref + RUN_CYCLES * REF_PERIOD
    rises = kept + list(first_ref + REF_PERIOD * np.arange(RUN_CYCLES + 1))
    control = f"""set num_threads=1
save v(ref_in) v(xpll.fb) v(clk_out) vdd#branch v(vctrl) v(div_rst) v(lock) v(lol)
tran {TIME_STEP} {stop:.5e} 0 {TIME_STEP}
wrdata loop.wrdata v(ref_in) v(xpll.fb) v(clk_out) i(vdd) v(vctrl)
wrdata flags.wrdata v(div_rst) v(lock) v(lol)"""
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

    # model fitted at this corner, its band for N = 10 and its response to the step
    fit, _ = fitting.fit_corner(other=False)
    code, model_vctrl, step = model.comparison(fit, folder)

    # The transistor chain starts from its own vctrl at the model's band, so that both loops
    # see the same phase step and no frequency error.
    vctrl, slope = preset_at(header, netlist, folder, vdd, code, model_vctrl)

    # The divider's first edge depends on the oscillator's phase at the logic's release, so a first
    # run up to that edge places the reference, and the second run repeats it exactly until then.
    kept, release, first_fb = release_run(header, netlist, folder, vdd, code, vctrl)
    first_ref, stop = closed_loop(header, netlist, folder, vdd, code, vctrl, kept, release, first_fb)
    result = judge(folder, vdd, release, first_ref, first_fb, stop)
    result.update(flags(folder, vdd, release, first_fb, first_ref))

    # model against transistors
    result["model_settle_ns"] = step["settle"] * 1e9
    result["model_overshoot_pct"] = step["overshoot_pct"]
    if "settle_ns" in result:
        result["settle_error_pct"] = model.agreement_pct(result["model_settle_ns"], result["settle_ns"])
        result["overshoot_error_pct"] = model.agreement_pct(step["overshoot_pct"],
                                                            result["overshoot_pct"])

    result.update({"preset_code": code, "preset_vctrl_v": vctrl, "model_vctrl_v": model_vctrl,
                   "kvco_preset_mhz_per_v": slope / 1e6, "cpu_s": ngspice.cpu_seconds()})
    ngspice.print_figures(result.items())
    return 0


if __name__ == "__main__":
    sys.exit(main())
