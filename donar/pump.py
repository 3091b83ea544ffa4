# =============================================================================
# pump.py  pump currents against iref, dummy node and hold
# =============================================================================

import sys

import numpy as np

from donar import loads, ngspice
from donar.measure import MeasureError, mean_over, read_wrdata
from donar.pump_measure import (charge_per_comparison, current_error_pct, excursion, ideal_current,
                                mismatch_pct, offset_from, signed_excursion, worst)

IREFS = (30e-6, 100e-6, 140e-6, 190e-6)
LEVELS = (1 / 3, 1 / 2, 2 / 3)
TRIM_IREF = 100e-6
TRIM_CODES = (3, 5)
RESET_CODE = 4
IBIAS = 20e-6

EDGE = 80e-12
UP_PULSE = (10e-9, 13e-9)
DOWN_PULSE = (30e-9, 33e-9)
IDLE_START = 5e-9
STOP = 110e-9
STEP = 20e-12
MAX_STEP = 50e-12

# hold from the edges of the vctrl window and from a cold start
HOLD_IREF = 100e-6
HOLD_STARTS = (0.6, 1.2, 0.0)
# after the bias block's 200 ns of settling from en
HOLD_RISE = 250e-9
# The logic releases hold 70 ns after it rises on a relock. A cold start holds through the bias
# wait and the settle, 260 ns at least, so the 0 V start is judged at 100 ns.
HOLD_JUDGED = (70e-9, 70e-9, 100e-9)
HOLD_STOP = HOLD_RISE + 105e-9
HOLD_STEP = 100e-12
HOLD_MAX_STEP = 500e-12
SETTLED_SPAN = 100e-9
SETTLED_SPREAD = 1e-3

ALIGNED_IREF = 100e-6
ALIGNED_PERIOD = 5e-9
ALIGNED_EDGE = 150e-12
ALIGNED_COMPARISONS = 4
ALIGNED_STEP = 5e-12


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def current_cases():
    """(iref, vctrl as a fraction of vdd, icp code) of every current case."""
    cases = [(iref, level, RESET_CODE) for iref in IREFS for level in LEVELS]
    cases += [(TRIM_IREF, level, code) for code in TRIM_CODES for level in LEVELS]
    return cases


def pulse_cases():
    return [(iref, level) for iref in IREFS for level in LEVELS]


def nominal_pulse():
    return pulse_cases().index((TRIM_IREF, 1 / 2))


def bits(code, vdd):
    return " ".join(f"b{bit}={vdd if code >> bit & 1 else 0}" for bit in (2, 1, 0))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def pulse(start, stop, vdd, inverted=False):
    low, high = (vdd, 0) if inverted else (0, vdd)
    return (f"pwl(0 {low} {start:.4e} {low} {start + EDGE:.4e} {high} "
            f"{stop:.4e} {high} {stop + EDGE:.4e} {low})")


def frame(title, header, netlist, vdd):
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        "vlo    lo     0  0",
        f"vhi    hi     0  {vdd}",
        f"vmids  vmsrc  0  {vdd / 2}",
        "",
        "* Every case has its own supply, vmid through 50 kOhm as from the ladder, 20 uA of",
        "* ibias and iref from current sources.",
        ".subckt forced up upb dn dnb vmsrc lo hi level=0.9 iin=100u b2=0 b1=0 b0=0",
        f"vsup   vsupply 0 {vdd}",
        "rmid   vmsrc vmid 50k",
        f"ibias  vsupply ibias {IBIAS}",
        "iin    vsupply iref {iin}",
        "vicp2  icp2 0 {b2}",
        "vicp1  icp1 0 {b1}",
        "vicp0  icp0 0 {b0}",
        "vforce vctrl 0 {level}",
        "xcp    up upb dn dnb icp2 icp1 icp0 lo vmid ibias iref vctrl c1 vsupply 0 donar_cp",
        "xlpf   vctrl c1 0 donar_lpf",
        ".ends",
        "",
    ]


def current_deck(header, netlist, vdd):
    """Operating points of every current case, with up and then dn asserted."""
    cases = current_cases()
    lines = frame("donar_cp currents against iref", header, netlist, vdd)
    lines += [
        f"vsu    su     0  {vdd}",
        "vsub   sub    0  0",
        "vsd    sd     0  0",
        f"vsdb   sdb    0  {vdd}",
        "",
    ]
    for index, (iref, level, code) in enumerate(cases):
        lines.append(f"xc{index} su sub sd sdb vmsrc lo hi forced level={level * vdd:.5f} "
                     f"iin={iref:.4e} {bits(code, vdd)}")
    lines += ["", ".control", "set num_threads=1"]
    for state, levels in (("up", (vdd, 0, 0, vdd)), ("down", (0, vdd, vdd, 0))):
        lines += [f"alter {name} dc={value}"
                  for name, value in zip(("vsu", "vsub", "vsd", "vsdb"), levels)]
        lines.append("op")
        for index, _ in enumerate(cases):
            lines += [f"let current = i(v.xc{index}.vforce)",
                      f'echo "current {state} {index} $&current"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_deck(header, netlist, vdd):
    """3 ns pulses into a forced vctrl."""
    pulses = pulse_cases()
    lines = frame("donar_cp dummy node", header, netlist, vdd)
    lines += [
        "* 3 ns up and dn pulses, 80 ps edges through 50 ohm",
        f"vup    up_s   0  {pulse(*UP_PULSE, vdd)}",
        f"vupb   upb_s  0  {pulse(*UP_PULSE, vdd, inverted=True)}",
        f"vdn    dn_s   0  {pulse(*DOWN_PULSE, vdd)}",
        f"vdnb   dnb_s  0  {pulse(*DOWN_PULSE, vdd, inverted=True)}",
        "rup    up_s   up   50",
        "rupb   upb_s  upb  50",
        "rdn    dn_s   dn   50",
        "rdnb   dnb_s  dnb  50",
        "",
    ]
    for index, (iref, level) in enumerate(pulses):
        lines.append(f"xp{index} up upb dn dnb vmsrc lo hi forced level={level * vdd:.5f} "
                     f"iin={iref:.4e} {bits(RESET_CODE, vdd)}")
    vectors = [f"i(v.xp{nominal_pulse()}.vsup)"]
    vectors += [f"v(xp{i}.xcp.vdum)" for i, _ in enumerate(pulses)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {STOP} 0 {MAX_STEP}",
        f"linearize",
        f"wrdata pump.wrdata {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_deck(header, netlist, vdd):
    """Hold from three starts into the filter, each start on its own donar_bias."""
    lines = [
        "* donar_cp hold on the bias ladder's vmid",
        f".include {header}",
        f".include {netlist}",
        "",
        "vlo    lo     0  0",
        f"vhi    hi     0  {vdd}",
        f"vhold  hold_s 0  pwl(0 0 {HOLD_RISE:.4e} 0 {HOLD_RISE + EDGE:.4e} {vdd})",
        "rhold  hold_s hold 50",
        "",
        "* Every start has its own supply and donar_bias, en high from the start, and carries the",
        "* oscillator's and the window monitor's pins on vmid and vctrl.",
        ".subckt holding hold lo hi",
        f"vsup   vsupply 0 {vdd}",
        "xbias  vsupply ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vsupply 0 donar_bias",
    ]
    for name in ("osc", "buf1", "buf2"):
        lines.append(f"xd{name:<5} ib{name} ib{name} 0 0 {loads.NFET} L=1 W=2 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += [
        *loads.monitor_input("ibvmon", "0"),
        *loads.oscillator_vmid("vmid", "0"),
        f"iin    vsupply iref {HOLD_IREF}",
        "xcp    lo hi lo hi hi lo lo hold vmid ibcp iref vctrl c1 vsupply 0 donar_cp",
        "xlpf   vctrl c1 0 donar_lpf",
        *loads.vctrl_inputs("vctrl", "0"),
        ".ends",
        "",
    ]
    lines += [f"xh{index} hold lo hi holding" for index, _ in enumerate(HOLD_STARTS)]
    starts = " ".join(f"v(xh{i}.vctrl)={v} v(xh{i}.c1)={v}" for i, v in enumerate(HOLD_STARTS))
    vectors = " ".join(f"v(xh{i}.vmid) v(xh{i}.vctrl) v(xh{i}.c1)" for i, _ in enumerate(HOLD_STARTS))
    lines += [
        f".ic {starts}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {HOLD_STEP} {HOLD_STOP:.4e} 0 {HOLD_MAX_STEP}",
        f"wrdata hold.wrdata {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def aligned_edges():
    """Reference edge of every aligned comparison; the first follows power-up."""
    start = 2 * ALIGNED_PERIOD
    return [start + k * ALIGNED_PERIOD for k in range(ALIGNED_COMPARISONS)]


def aligned_deck(header, netlist, vdd):
    """donar_pfd driving the pump with ref and fb aligned, vctrl held at vdd/2."""
    edges = aligned_edges()
    points = [(0, 0)]
    for edge in edges:
        points += [(edge - ALIGNED_EDGE / 2, 0), (edge + ALIGNED_EDGE / 2, vdd),
                   (edge + ALIGNED_PERIOD / 2 - ALIGNED_EDGE / 2, vdd),
                   (edge + ALIGNED_PERIOD / 2 + ALIGNED_EDGE / 2, 0)]
    clock = "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"
    stop = edges[-1] + ALIGNED_PERIOD
    lines = [
        "* donar_cp net charge on aligned edges, driven by donar_pfd",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd    vdd    0  {vdd}",
        f"vrefs  refs   0  {clock}",
        "rref   refs   ref  50",
        f"vfbs   fbs    0  {clock}",
        "rfb    fbs    fb   50",
        "vclr   clr    0  0",
        "xpfd   ref fb clr up upb dn dnb perr vdd 0 donar_pfd",
        "",
        f"vmids  vmsrc  0  {vdd / 2}",
        "rmid   vmsrc  vmid  50k",
        f"ibias  vdd    ibias  {IBIAS}",
        f"iin    vdd    iref   {ALIGNED_IREF}",
        f"vforce vctrl  0  {vdd / 2}",
        "xcp    up upb dn dnb hi lo lo lo vmid ibias iref vctrl c1 vdd 0 donar_cp",
        f"vhi    hi     0  {vdd}",
        "vlo    lo     0  0",
        "xlpf   vctrl c1 0 donar_lpf",
        "",
        ".control",
        "set num_threads=1",
        f"tran {ALIGNED_STEP} {stop:.5e} 0 {ALIGNED_STEP}",
        "wrdata aligned.wrdata i(vforce)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def currents(output, count):
    found = {"up": {}, "down": {}}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "current":
            try:
                found[fields[1]][int(fields[2])] = float(fields[3])
            except (KeyError, ValueError):
                raise MeasureError(f"garbled current line: {line}") from None
    for state in found:
        missing = [i for i in range(count) if i not in found[state]]
        if missing:
            raise MeasureError(f"no {state} current for case {missing[0]}")
    up = np.array([found["up"][i] for i in range(count)])
    down = -np.array([found["down"][i] for i in range(count)])
    return up, down


def current_figures(cases, up, down):
    """Worst up and down errors against (12 + icp)/16 iref, and the worst up and down mismatch."""
    ideal = np.array([ideal_current(iref, code) for iref, _, code in cases])
    up_error = current_error_pct(ideal, up)
    down_error = current_error_pct(ideal, down)
    worst = {
        "up_error_pct": float(up_error.max()),
        "dn_error_pct": float(down_error.max()),
        "updn_mismatch_pct": float(mismatch_pct(up, down).max()),
    }
    return worst, up_error, down_error


def figures(output, folder, vdd):
    cases = current_cases()
    up, down = currents(output, len(cases))
    result, up_error, down_error = current_figures(cases, up, down)

    pulses = pulse_cases()
    names = ["idd"] + [f"vdum{i}" for i, _ in enumerate(pulses)]
    time, waves = read_wrdata(folder / "pump.wrdata", names)

    dummy = []
    offset = []
    idle = (time > IDLE_START) & (time < UP_PULSE[0])
    for index, (_, level) in enumerate(pulses):
        flat = np.full_like(time, level * vdd)
        dummy.append(excursion(time, waves[f"vdum{index}"], flat, UP_PULSE[0], time[-1]))
        offset.append(excursion(time[idle], waves[f"vdum{index}"][idle], flat[idle], 0, UP_PULSE[0]))

    nominal = cases.index((TRIM_IREF, 1 / 2, RESET_CODE))
    result.update({
        "dummy_excursion_mv": 1e3 * max(dummy),
        "dummy_offset_mv": 1e3 * max(offset),
        "icp_up_ua": 1e6 * up[nominal],
        "icp_dn_ua": 1e6 * down[nominal],
        "idd_ua": -1e6 * float(np.mean(waves["idd"][idle])),
    })
    return result, (cases, up_error, down_error, pulses, dummy)


def hold_figures(folder):
    """vctrl and C1 against each start's settled vmid at its judging time, and vmid's droop in
    hold; the worst of the starts by magnitude, and each start's (settled, vctrl, c1, droop)."""
    names = []
    for index, _ in enumerate(HOLD_STARTS):
        names += [f"vmid{index}", f"vctrl{index}", f"c1{index}"]
    time, waves = read_wrdata(folder / "hold.wrdata", names)

    # vmid is only a gate in donar_cp, so the ladder settles in hold where it stood before hold
    # rose (within 0.01 mV after 1 us at tt). The window before the rise keeps the droop out.
    window = (HOLD_RISE - SETTLED_SPAN, HOLD_RISE)
    starts = []
    for index, judged in enumerate(HOLD_JUDGED):
        vmid = waves[f"vmid{index}"]
        settled = mean_over(time, vmid, *window)
        flat = np.full_like(time, settled)
        if excursion(time, vmid, flat, *window) > SETTLED_SPREAD:
            raise MeasureError(f"vmid of start {index} still moving before hold rises")
        at = HOLD_RISE + judged
        starts.append((settled,
                       offset_from(time, waves[f"vctrl{index}"], at, settled),
                       offset_from(time, waves[f"c1{index}"], at, settled),
                       signed_excursion(time, vmid, settled, HOLD_RISE, time[-1])))

    result = {
        "hold_vctrl_mv": 1e3 * abs(worst([start[1] for start in starts])),
        "hold_c1_mv": 1e3 * abs(worst([start[2] for start in starts])),
        "hold_vmid_droop_mv": 1e3 * abs(worst([start[3] for start in starts])),
    }
    return result, starts


def aligned_charge(folder):
    """Net charge into vctrl per aligned comparison, the first comparison left out."""
    time, waves = read_wrdata(folder / "aligned.wrdata", ["current"])
    return charge_per_comparison(time, waves["current"], aligned_edges()[1:], ALIGNED_PERIOD)


def main():
    header, netlist, folder, vdd = ngspice.corner()
    output = ngspice.run(current_deck(header, netlist, vdd), folder, "currents")
    ngspice.run(pulse_deck(header, netlist, vdd), folder, "pulses")
    ngspice.run(aligned_deck(header, netlist, vdd), folder, "aligned")
    ngspice.run(hold_deck(header, netlist, vdd), folder, "hold")
    result, detail = figures(output, folder, vdd)
    result["aligned_charge_fc"] = 1e15 * aligned_charge(folder)
    hold, starts = hold_figures(folder)
    result.update(hold)
    cases, up_error, down_error, pulses, dummy = detail
    for (iref, level, code), up, down in zip(cases, up_error, down_error):
        print(f"# iref {iref * 1e6:5.0f} uA  vctrl {level * vdd:.3f} V  icp {code}  "
              f"up {up:6.2f}%  dn {down:6.2f}%")
    for (iref, level), value in zip(pulses, dummy):
        print(f"# iref {iref * 1e6:5.0f} uA  vctrl {level * vdd:.3f} V  dummy {value * 1e3:6.1f} mV")
    for start, judged, (settled, vctrl, c1, droop) in zip(HOLD_STARTS, HOLD_JUDGED, starts):
        print(f"# hold from {start:.1f} V  vmid {settled:.4f} V  at {judged * 1e9:.0f} ns  "
              f"vctrl {vctrl * 1e3:7.2f} mV  c1 {c1 * 1e3:7.2f} mV  vmid droop {droop * 1e3:7.1f} mV")
    result["cpu_s"] = ngspice.cpu_seconds()
    ngspice.print_figures(result.items())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
