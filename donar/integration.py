# =============================================================================
# integration.py  ref_in, clk_out and supply current by mode
# =============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from donar import measure, ngspice, vco
from donar.measure import MeasureError

REFERENCE_PERIOD = 10e-9
RATIOS = range(6, 11)
STEPS = 50

# Reference edges, 20% to 80% of a linear ramp, and the duty cycles tried
SLEW_SHARE = 0.6
EDGES = (0.15e-9, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9)
DUTIES = (0.2, 0.8)
DUTY_EDGE = 0.5e-9

# fb against the reference in each comparison, fb late positive; the first is under clr. The
# detector's window lies between 90 and 240 ps over the corners, so perr is judged only for
# errors, as the detector sees them, below PERR_CLEAR or above PERR_SET.
FIRST_EDGE = 2e-9
FB_RAMP = 150e-12
OFFSETS = (None, 500e-12, -500e-12, 50e-12, -50e-12, 150e-12, 250e-12, 750e-12, 0.0)
PERR_CLEAR = 80e-12
PERR_SET = 300e-12
GAIN_TOLERANCE = 0.1
TRANSFER_TOLERANCE = 30e-12
SHAPE_TOLERANCE = 10e-12
ALIGNED_PULSE = (100e-12, 400e-12)
CHARGE_SETTLE = 2.5e-9
REFERENCE_STEP = 20e-12

# Logic cell on ref_clk in the routed netlist, and the Liberty corners the flow times
LOGIC_CELL = "sky130_fd_sc_hd__clkbuf_4"
LOGIC_PIN = "A"
LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
LOGIC_INPUT = "5f"

# Band codes at vmid
SEARCH_CODE = 32
CODE_ROUNDS = 3

# Open-loop runs of the analog top
BLOCKS = ("bias", "osc", "bout", "bdiv", "div", "pfd", "cp", "vmon")
ICP_CODE = 4
RELEASE = 10e-9
SKIP_CYCLES = 2
MEAN_CYCLES = 3
FREQUENCY_TOLERANCE = 0.03
OFF_STEP = 50e-12
OFF_FROM = 20e-9

# clk_out edges at the 1.0 GHz code
EDGE_STEP = 2e-12
EDGE_SETTLE = 6e-9
EDGE_STOP = 14e-9
SPINE = "60f"


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Kit cells and Liberty
# -----------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def subcircuit(text, name):
    """One .subckt block of a SPICE library, by name."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(0)


def kit_cells(names, netlist_text, library_text):
    """Subcircuits of the named kit cells that the bench netlist does not already hold."""
    held = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE))
    return "\n".join(subcircuit(library_text, name) for name in names if name not in held)


def _group(text, start):
    """Text inside the braces of the group whose opening brace follows start."""
    opening = text.find("{", start)
    if opening < 0:
        raise BenchError("Liberty group has no body")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise BenchError("Liberty group is not closed")


def liberty_pin(text, cell, pin):
    """Simple attributes of one pin of one cell in a Liberty file, as numbers where they are."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not match:
        raise BenchError(f"Liberty has no cell {cell}")
    body = _group(text, match.end())
    match = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)', body)
    if not match:
        raise BenchError(f"Liberty cell {cell} has no pin {pin}")
    group = _group(body, match.end())

    # only the pin's own attributes, not those of its nested groups
    top, depth = [], 0
    for character in group:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            top.append(character)
    found = {}
    for name, value in re.findall(r"(\w+)\s*:\s*([^;]+);", "".join(top)):
        value = value.strip().strip('"')
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    if "capacitance" not in found:
        raise BenchError(f"Liberty pin {cell}/{pin} has no capacitance")
    return found


# -----------------------------------------------------------------------------
# Reference input deck
# -----------------------------------------------------------------------------

def copies():
    """(name, 20-80% edge, duty) of each detector copy. The first, with the fastest edges, is the
    one the others are compared with, and also measures the input capacitance."""
    found = [(f"e{round(edge * 1e12)}", edge, 0.5) for edge in EDGES]
    found += [(f"d{round(duty * 100)}", DUTY_EDGE, duty) for duty in DUTIES]
    return found


def comparison_times():
    return FIRST_EDGE + REFERENCE_PERIOD * np.arange(len(OFFSETS))


def ramp(edge):
    return edge / SLEW_SHARE


def reference_points(edge, duty, vdd):
    """PWL points of a reference whose 50% crossings lie on the comparison times."""
    half = ramp(edge) / 2
    points = [(0.0, 0.0)]
    for time in comparison_times():
        fall = time + duty * REFERENCE_PERIOD
        points += [(time - half, 0.0), (time + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return points


def feedback_points(vdd):
    half = FB_RAMP / 2
    points = [(0.0, 0.0)]
    for time, offset in zip(comparison_times(), OFFSETS):
        rise = time + (offset or 0.0)
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return points


def pwl(points, per_line=4):
    text = [f"{t:.6e} {v:.4g}" for t, v in points]
    return "pwl(" + "\n+ ".join(" ".join(text[i:i + per_line]) for i in range(0, len(text), per_line)) + ")"


def clear_release():
    return FIRST_EDGE + 0.8 * REFERENCE_PERIOD


def reference_stop():
    return comparison_times()[-1] + REFERENCE_PERIOD


def reference_deck(header, netlist, cells, vdd, index):
    """One detector copy; the first also drives the logic's clock input cell alone.

    Each copy runs in a deck of its own, because the corners of the other copies' ramps would
    each restart the time step of all of them: one deck of seven copies took twice the CPU time
    of seven decks.
    """
    name, edge, duty = copies()[index]
    release = clear_release()
    lines = [
        f"* donar_pfd with {edge * 1e9:g} ns reference edges and {duty:.0%} duty",
        f".include {header}",
        f".include {netlist}",
        cells,
        "",
        "* supply, clear and feedback",
        f"vdd   vdd  0 {vdd}",
        f"vclr  clrs 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)",
        "rclr  clrs clr 50",
        f"vfb   fbs  0 {pwl(feedback_points(vdd))}",
        "rfb   fbs  fb 50",
        "",
        "* reference and detector, with the pump's switch gates and the logic's perr input",
        f"vref  refs 0 {pwl(reference_points(edge, duty, vdd))}",
        "rref  refs ref 50",
        "xpfd  ref fb clr up upb dn dnb perr vdd 0 donar_pfd",
        *(f"xload{node} {node} 0 0 vdd vdd load{node} sky130_fd_sc_hd__inv_4"
          for node in ("up", "upb", "dn", "dnb")),
        f"cperr perr 0 {LOGIC_INPUT}",
    ]
    vectors = ["v(up)", "v(dn)", "v(perr)", "i(vref)"]
    if index == 0:
        lines += [
            "",
            "* logic clock input cell alone, driven as the reference",
            f"vlogic logics 0 {pwl(reference_points(edge, duty, vdd))}",
            "rlogic logics logic 50",
            f"xlogic logic 0 0 vdd vdd logicq {LOGIC_CELL}",
            "clogicq logicq 0 10f",
        ]
        vectors.append("i(vlogic)")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {REFERENCE_STEP:.4g} {reference_stop():.6e} 0 {REFERENCE_STEP:.4g}",
        f"wrdata reference{index}.wrdata {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Reference input measurements
# -----------------------------------------------------------------------------

def pulses(t, v, level, start, stop):
    """(rise, fall) of every pulse of v that rises within [start, stop); a pulse cut off fails."""
    rises = measure.crossings(t, v, level, True)
    falls = measure.crossings(t, v, level, False)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size == 0:
            raise MeasureError(f"pulse rising at {rise:.4g} s never falls")
        found.append((float(rise), float(after[0])))
    return found


def detector(t, up, dn, perr, vdd, times=None, offsets=OFFSETS):
    """Pulse, perr and transfer figures of one detector copy over the comparisons.

    A slow reference edge delays the reference flip-flop, which the loop takes as a static phase
    offset: up less dn width at alignment. The error that the detector sees in a comparison is its
    up less dn width, against which perr is judged. The transfer error is the worst excess of
    (up - dn - offset) over the fb offset beyond GAIN_TOLERANCE of it, which allows the detector's
    own bend of about 20 ps between alignment and an offset of 150 ps and more, and catches a lost
    or swapped pulse or a gain out by half. The comparison against a copy with fast edges is
    shape_excess's.
    """
    times = comparison_times() if times is None else np.asarray(times)
    half = vdd / 2
    pulse_errors = perr_errors = 0
    judged = {0: 0, 1: 0}
    differences, aligned_widths = [], []
    for index, (time, offset) in enumerate(zip(times, offsets)):
        start, stop = time - 0.4 * REFERENCE_PERIOD, time + 0.6 * REFERENCE_PERIOD
        up_pulses = pulses(t, up, half, start, stop)
        dn_pulses = pulses(t, dn, half, start, stop)
        if offset is None:
            pulse_errors += len(up_pulses) + len(dn_pulses)
            continue
        if len(up_pulses) != 1 or len(dn_pulses) != 1:
            pulse_errors += 1
            continue
        up_width = up_pulses[0][1] - up_pulses[0][0]
        dn_width = dn_pulses[0][1] - dn_pulses[0][0]
        seen = up_width - dn_width
        differences.append((offset, seen))
        if offset == 0:
            aligned_widths.append(min(up_width, dn_width))
        if index + 1 < len(times) and (abs(seen) <= PERR_CLEAR or abs(seen) >= PERR_SET):
            expected = int(abs(seen) >= PERR_SET)
            judged[expected] += 1
            perr_errors += measure.logic_level(t, perr, half, times[index + 1] + 100e-12) != expected
    aligned = [seen for offset, seen in differences if offset == 0]
    if not aligned or not aligned_widths:
        raise MeasureError("no aligned comparison with both pulses")
    static = float(np.mean(aligned))
    shape = [(offset, seen - static) for offset, seen in differences]
    transfer = max((abs(seen - offset) - GAIN_TOLERANCE * abs(offset) for offset, seen in shape if offset != 0),
                   default=np.inf)
    width = float(np.mean(aligned_widths))
    works = (pulse_errors == 0 and perr_errors == 0 and min(judged.values()) > 0
             and transfer <= TRANSFER_TOLERANCE and ALIGNED_PULSE[0] <= width <= ALIGNED_PULSE[1])
    return {"pulse_errors": pulse_errors, "perr_errors": perr_errors, "perr_judged": sum(judged.values()),
            "offset": static, "transfer_error": float(transfer), "aligned_pulse": width, "works": works,
            "shape": shape}


def shape_excess(shape, reference):
    """Worst difference of up less dn, static offset taken off, from a reference copy's in the same
    comparisons, beyond GAIN_TOLERANCE of the fb offset."""
    if [offset for offset, _ in shape] != [offset for offset, _ in reference] or not shape:
        raise MeasureError("the copies were compared at different offsets")
    return max(abs(seen - known) - GAIN_TOLERANCE * abs(offset)
               for (offset, seen), (_, known) in zip(shape, reference))


def slowest_working(edges, works):
    """Slowest edge up to which every edge works; 0 when the fastest fails."""
    order = np.argsort(edges)
    slowest = 0.0
    for index in order:
        if not works[index]:
            break
        slowest = edges[index]
    return float(slowest)


def charge_capacitance(t, current, vdd, starts, span):
    """Charge drawn over each window starting at starts, over the swing, mean of the windows."""
    if not starts:
        raise MeasureError("no charge window")
    values = [abs(measure.mean_over(t, current, start, start + span)) * span / vdd for start in starts]
    return float(np.mean(values))


def input_capacitance(t, current, vdd, edge, duty):
    """Rise and fall charge capacitance of an input driven as a copy, over the aligned comparisons."""
    times = [time for time, offset in zip(comparison_times(), OFFSETS) if offset == 0]
    before = ramp(edge) / 2 + 200e-12
    rise = charge_capacitance(t, current, vdd, [time - before for time in times], before + CHARGE_SETTLE)
    fall = charge_capacitance(t, current, vdd, [time + duty * REFERENCE_PERIOD - before for time in times],
                              before + CHARGE_SETTLE)
    return rise, fall


def reference_figures(folder, vdd):
    figures, works, edges, fastest = [], [], [], None
    for index, (name, edge, duty) in enumerate(copies()):
        names = ["up", "dn", "perr", "iref"] + (["ilogic"] if index == 0 else [])
        time, waves = measure.read_wrdata(folder / f"reference{index}.wrdata", names)
        result = detector(time, waves["up"], waves["dn"], waves["perr"], vdd)
        fastest = fastest or result["shape"]
        shape = shape_excess(result["shape"], fastest)
        result["works"] = result["works"] and shape <= SHAPE_TOLERANCE
        figures += [
            (f"ref_{name}_works", int(result["works"])),
            (f"ref_{name}_offset_ps", result["offset"] * 1e12),
            (f"ref_{name}_transfer_excess_ps", result["transfer_error"] * 1e12),
            (f"ref_{name}_shape_excess_ps", shape * 1e12),
            (f"ref_{name}_aligned_pulse_ps", result["aligned_pulse"] * 1e12),
            (f"ref_{name}_perr_errors", result["perr_errors"]),
            (f"ref_{name}_perr_judged", result["perr_judged"]),
            (f"ref_{name}_pulse_errors", result["pulse_errors"]),
        ]
        if name.startswith("e"):
            edges.append(edge)
            works.append(result["works"])
        if index == 0:
            for label, wave in (("pfd", waves["iref"]), ("cell", waves["ilogic"])):
                rise, fall = input_capacitance(time, wave, vdd, edge, duty)
                figures += [(f"ref_cap_{label}_rise_ff", rise * 1e15), (f"ref_cap_{label}_fall_ff", fall * 1e15)]
    figures.append(("ref_edge_max_ns", slowest_working(edges, works) * 1e9))
    return figures


# -----------------------------------------------------------------------------
# Band codes
# -----------------------------------------------------------------------------

def bracket(measured, target):
    """Code nearest the target from two adjacent measured codes around it, or None.

    The lower code wins a tie, as in the vco bench's table. Frequencies must rise with the code.
    """
    codes = sorted(measured)
    freqs = np.array([measured[code] for code in codes])
    if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
        raise MeasureError("measured bands do not rise with the code")
    for low, high in zip(codes[:-1], codes[1:]):
        if high == low + 1 and measured[low] <= target <= measured[high]:
            return low if target - measured[low] <= measured[high] - target else high
    if codes[0] == 0 and target < measured[0]:
        return 0
    if codes[-1] == 63 and target > measured[63]:
        return 63
    return None


def next_codes(measured, target, guess):
    """Codes to simulate next for a target: around the guess, then past the measured run of codes
    that holds the guess, on the target's side."""
    if guess not in measured:
        window = [guess - 1, guess, guess + 1]
    else:
        low = high = guess
        while low - 1 in measured:
            low -= 1
        while high + 1 in measured:
            high += 1
        if measured[high] < target:
            window = [high + 1, high + 2]
        elif measured[low] > target:
            window = [low - 2, low - 1]
        else:
            window = []
    return [code for code in window if 0 <= code <= 63 and code not in measured]


def mode_codes(vmid):
    """Band code nearest each mode's frequency at vmid, found as the vco bench's table finds it,
    from the fewest codes: the DAC's two ends set the corner's speed, then codes around each guess."""
    ends = [(0, round(vmid, 6)), (63, round(vmid, 6))]
    found = vco.simulate("bands_speed", ends)
    speed = np.sqrt(np.prod([found[point].hz / vco.typical(*point, vmid) for point in ends]))
    estimate = {code: speed * vco.typical(code, vmid, vmid) for code in range(64)}
    measured = {0: found[ends[0]].hz, 63: found[ends[1]].hz}
    targets = {ratio: ratio / REFERENCE_PERIOD for ratio in RATIOS}
    guesses = {ratio: min(range(64), key=lambda code: abs(estimate[code] - target))
               for ratio, target in targets.items()}
    wanted = {SEARCH_CODE}
    for round_ in range(CODE_ROUNDS):
        for ratio, target in targets.items():
            if bracket(measured, target) is None:
                wanted.update(next_codes(measured, target, guesses[ratio]))
        wanted -= set(measured)
        if not wanted:
            break
        points = [(code, round(vmid, 6)) for code in sorted(wanted)]
        result = vco.simulate(f"bands{round_}", points, expected={p: estimate[p[0]] for p in points})
        measured.update({code: result[(code, round(vmid, 6))].hz for code, _ in points})
        wanted = set()
    codes = {ratio: bracket(measured, target) for ratio, target in targets.items()}
    missing = [ratio for ratio, code in codes.items() if code is None]
    if missing:
        raise BenchError(f"no code brackets N = {missing[0]} after {CODE_ROUNDS} rounds")
    return codes, measured


# -----------------------------------------------------------------------------
# Analog top, open loop
# -----------------------------------------------------------------------------

def top_lines(vdd, enable, code, ratio, hold, release, reference):
    """The blocks of donar_pll, each on a supply of its own.

    reference None ties ref_in to fb, so that every comparison is aligned as in lock and vctrl is
    held on vmid by a source; otherwise ref_in is that source and vctrl is left to the pump.
    """
    loop_reset = f"pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)" if release else f"{vdd}"
    lines = [f"vs{block} s{block} 0 {vdd}" for block in BLOCKS]
    lines += [f"ven en 0 {vdd if enable else 0}"]
    lines += [f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"vp{bit} p{bit} 0 {vdd if ratio >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"vicp{bit} icp{bit} 0 {vdd if ICP_CODE >> bit & 1 else 0}" for bit in range(3)]
    lines += [
        f"vhold hold 0 {vdd if hold else 0}",
        f"vdivrst div_rst 0 {loop_reset}",
        f"vclr pfd_clr 0 {loop_reset}",
    ]
    if reference is None:
        ref_in = "fb"
        lines.append("evctrl vctrl 0 vmid 0 1")
    else:
        ref_in = "ref_in"
        lines += [f"vref refs 0 {reference}", "rref refs ref_in 50"]
    lines += [
        "",
        "xbias en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi sbias 0 donar_bias",
        "xosc  vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref sosc 0 donar_osc",
        "xbout outp outn ibbuf1 clk_out sbout 0 donar_outbuf",
        "xbdiv outp outn ibbuf2 divclk sbdiv 0 donar_outbuf",
        "xdiv  divclk p3 p2 p1 p0 div_rst fb sdiv 0 donar_div",
        f"xpfd  {ref_in} fb pfd_clr up upb dn dnb perr spfd 0 donar_pfd",
        "xcp   up upb dn dnb icp2 icp1 icp0 hold vmid ibcp iref vctrl c1 scp 0 donar_cp",
        "xlpf  vctrl c1 0 donar_lpf",
        "xvmon vctrl vreflo vrefhi ibvmon vlo vhi svmon 0 donar_vmon",
        "",
        "* spine and the logic's inputs",
        f"cspine clk_out 0 {SPINE}",
        *(f"c{node} {node} 0 {LOGIC_INPUT}" for node in ("fb", "perr", "vlo", "vhi")),
        "",
        ".ic v(outp)=1.5 v(outn)=1.0",
    ]
    return lines


TOP_NODES = ["fb", "clk_out", "vmid", "perr", "vlo", "vhi"]
TOP_VECTORS = [f"v({node})" for node in TOP_NODES] + [f"i(vs{block})" for block in BLOCKS]
TOP_NAMES = TOP_NODES + list(BLOCKS)


def mode_deck(header, netlist, vdd, ratio, code, f_code):
    step = 1 / (STEPS * 1.1 * f_code)
    stop = RELEASE + (SKIP_CYCLES + MEAN_CYCLES + 1.5) * ratio / f_code
    lines = [f"* donar analog top, open loop at N = {ratio}", f".include {header}", f".include {netlist}", ""]
    lines += top_lines(vdd, True, code, ratio, hold=False, release=RELEASE, reference=None)
    lines += ["", ".control", "set num_threads=1", "option method=trap",
              f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
              f"wrdata n{ratio}.wrdata {' '.join(TOP_VECTORS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def off_deck(header, netlist, vdd, code):
    """en low with the logic's Off outputs (hold, div_rst and pfd_clr high), the reference running."""
    stop = OFF_FROM + (MEAN_CYCLES + 0.5) * REFERENCE_PERIOD
    reference = f"pulse(0 {vdd} 2n 150p 150p {REFERENCE_PERIOD / 2 - 150e-12:.6e} {REFERENCE_PERIOD:.6e})"
    lines = ["* donar analog top with en low", f".include {header}", f".include {netlist}", ""]
    lines += top_lines(vdd, False, code, 10, hold=True, release=None, reference=reference)
    lines = [line for line in lines if not line.startswith(".ic")]
    lines += ["", ".control", "set num_threads=1", "option method=trap",
              f"tran {OFF_STEP:.4g} {stop:.6e} 0 {OFF_STEP:.4g}",
              f"wrdata off.wrdata {' '.join(TOP_VECTORS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_currents(t, waves, start, stop):
    """Mean current each block draws from its supply, in A; ngspice gives a source's current as negative."""
    return {block: -measure.mean_over(t, waves[block], start, stop) for block in BLOCKS}


def mode_result(t, waves, vdd, ratio, expected_hz):
    """Block currents over whole fb cycles after the release, with the checks of an open-loop run."""
    half = vdd / 2
    rises = measure.crossings(t, waves["fb"], half)
    rises = rises[rises > RELEASE]
    if rises.size < SKIP_CYCLES + MEAN_CYCLES + 1:
        raise MeasureError(f"N = {ratio}: {rises.size} fb edges after the release")
    start, stop = rises[SKIP_CYCLES], rises[SKIP_CYCLES + MEAN_CYCLES]
    clock = measure.crossings(t, waves["clk_out"], half)
    inside = clock[(clock >= start) & (clock < stop)]
    if inside.size != ratio * MEAN_CYCLES:
        raise MeasureError(f"N = {ratio}: {inside.size} clk_out edges in {MEAN_CYCLES} fb cycles")
    frequency = ratio * MEAN_CYCLES / (stop - start)
    if abs(frequency / expected_hz - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"N = {ratio}: clk_out at {frequency / 1e6:.1f} MHz, band table "
                           f"{expected_hz / 1e6:.1f} MHz")
    for flag in ("perr", "vlo", "vhi"):
        if np.max(waves[flag][(t >= start) & (t <= stop)]) > half:
            raise MeasureError(f"N = {ratio}: {flag} set in the open-loop run")
    return {"currents": block_currents(t, waves, start, stop), "f_hz": frequency,
            "vmid": measure.mean_over(t, waves["vmid"], start, stop)}


def off_result(t, waves, vdd):
    stop = OFF_FROM + MEAN_CYCLES * REFERENCE_PERIOD
    inside = (t >= OFF_FROM) & (t <= stop)
    clock = waves["clk_out"][inside]
    return {"currents": block_currents(t, waves, OFF_FROM, stop),
            "clk_low": float(clock.min()), "clk_high": float(clock.max())}


# -----------------------------------------------------------------------------
# clk_out edges
# -----------------------------------------------------------------------------

def edge_deck(header, netlist, vdd, code):
    lines = ["* donar_outbuf edges at the 1.0 GHz code", f".include {header}", f".include {netlist}", ""]
    lines += vco.bias_fed_ring(vdd, code, vdd)
    lines += ["", ".control", "set num_threads=1", "option method=trap",
              f"tran {EDGE_STEP:.4g} {EDGE_STOP:.6e} 0 {EDGE_STEP:.4g}",
              "wrdata edges.wrdata v(clk_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transition_times(t, v, low, high, after):
    """Mean rise and fall times between two levels over every whole edge after a time."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    keep = t >= after
    t, v = t[keep], v[keep]
    result = []
    for rising in (True, False):
        first = measure.crossings(t, v, low if rising else high, rising)
        last = measure.crossings(t, v, high if rising else low, rising)
        spans = []
        for begin in first:
            ends = last[last > begin]
            if ends.size:
                spans.append(ends[0] - begin)
        if len(spans) < 3:
            raise MeasureError("fewer than three whole edges")
        spans = np.array(spans)
        if np.max(spans) > 2 * np.min(spans):
            raise MeasureError("an edge takes more than twice as long as another")
        result.append(float(np.mean(spans)))
    return tuple(result)


def edge_figures(t, v, vdd):
    rise_2080, fall_2080 = transition_times(t, v, 0.2 * vdd, 0.8 * vdd, EDGE_SETTLE)
    rise_1090, fall_1090 = transition_times(t, v, 0.1 * vdd, 0.9 * vdd, EDGE_SETTLE)
    keep = np.asarray(t) >= EDGE_SETTLE
    return [
        ("clk_rise_2080_ps", rise_2080 * 1e12),
        ("clk_fall_2080_ps", fall_2080 * 1e12),
        ("clk_rise_1090_ps", rise_1090 * 1e12),
        ("clk_fall_1090_ps", fall_1090 * 1e12),
        ("clk_high_v", float(np.max(np.asarray(v)[keep]))),
        ("clk_low_v", float(np.min(np.asarray(v)[keep]))),
        ("clk_f_mhz", measure.frequency(t, v, vdd / 2, after=EDGE_SETTLE) / 1e6),
        ("clk_duty_pct", 100 * measure.duty_cycle(t, v, vdd / 2, after=EDGE_SETTLE)),
    ]


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    header, netlist, folder, vdd = ngspice.corner()
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in LIBERTY:
        raise BenchError(f"no Liberty corner for process {process!r}")
    kit = kit_root()
    library = (kit / "spice" / "sky130_fd_sc_hd.spice").read_text()
    liberty = (kit / "lib" / f"sky130_fd_sc_hd__{LIBERTY[process]}.lib").read_text()
    pin = liberty_pin(liberty, LOGIC_CELL, LOGIC_PIN)
    figures = [
        ("ref_cap_liberty_ff", pin["capacitance"] * 1e3),
        ("ref_cap_liberty_rise_ff", pin.get("rise_capacitance", np.nan) * 1e3),
        ("ref_cap_liberty_fall_ff", pin.get("fall_capacitance", np.nan) * 1e3),
        ("ref_max_transition_ns", pin.get("max_transition", np.nan)),
    ]

    # detector copies and input charge
    cells = kit_cells(["sky130_fd_sc_hd__inv_4", LOGIC_CELL], Path(netlist).read_text(), library)
    for index in range(len(copies())):
        ngspice.run(reference_deck(header, netlist, cells, vdd, index), folder, f"reference{index}")
    figures += reference_figures(folder, vdd)
    figures.append(("cpu_reference_s", ngspice.cpu_seconds()))

    # band codes at vmid
    codes, table = mode_codes(vco.window(vdd)[1])
    figures += [("f_code0_mhz", table[0] / 1e6), (f"f_code{SEARCH_CODE}_mhz", table[SEARCH_CODE] / 1e6),
                ("f_code63_mhz", table[63] / 1e6), ("codes_simulated", len(table))]
    for ratio, code in codes.items():
        figures += [(f"code_n{ratio}", code), (f"f_code_n{ratio}_mhz", table[code] / 1e6)]
    figures.append(("cpu_bands_s", ngspice.cpu_seconds()))

    # supply current at each mode and with en low
    for ratio, code in codes.items():
        ngspice.run(mode_deck(header, netlist, vdd, ratio, code, table[code]), folder, f"n{ratio}")
        time, waves = measure.read_wrdata(folder / f"n{ratio}.wrdata", TOP_NAMES)
        result = mode_result(time, waves, vdd, ratio, table[code])
        figures += [(f"idd_n{ratio}_{block}_ua", value * 1e6) for block, value in result["currents"].items()]
        figures += [(f"idd_n{ratio}_ma", sum(result["currents"].values()) * 1e3),
                    (f"f_top_n{ratio}_mhz", result["f_hz"] / 1e6),
                    (f"vmid_n{ratio}_v", result["vmid"])]
    ngspice.run(off_deck(header, netlist, vdd, codes[10]), folder, "off")
    time, waves = measure.read_wrdata(folder / "off.wrdata", TOP_NAMES)
    result = off_result(time, waves, vdd)
    figures += [(f"idd_off_{block}_ua", value * 1e6) for block, value in result["currents"].items()]
    figures += [("idd_off_ua", sum(result["currents"].values()) * 1e6),
                ("clk_off_low_v", result["clk_low"]), ("clk_off_high_v", result["clk_high"])]
    figures.append(("cpu_top_s", ngspice.cpu_seconds()))

    # clk_out edges at the 1.0 GHz code
    ngspice.run(edge_deck(header, netlist, vdd, codes[10]), folder, "edges")
    time, waves = measure.read_wrdata(folder / "edges.wrdata", ["clk_out"])
    figures += edge_figures(time, waves["clk_out"], vdd)

    figures.append(("cpu_s", ngspice.cpu_seconds()))
    ngspice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ngspice.SimulationError, KeyError, OSError) as error:
        print(f"integration: {error}", file=sys.stderr)
        sys.exit(1)
