# =============================================================================
# jitter.py  random jitter estimate from impulse sensitivity and .noise
# =============================================================================

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from donar import linear, loads, ngspice, noise
from donar.measure import MeasureError, crossings, edge_frequency

TARGET = 1.0e9
REFERENCE = 100e6
IBIAS = 20e-6
IREF = 100e-6

SEARCH_STEPS = 50
SEARCH_SKIP = 4
SEARCH_PERIODS = 6

STEPS = 200
SETTLE = 10
SPACING = 3
PHASES = 24
CHARGE = 0.15e-15
WIDTH = 0.005
TAIL_STEP = 2e-6
GAIN_SETTLE = 4
GAIN_PERIODS = 8
GRID = 64

NOISE_POINTS = 10
NOISE_START = 1e3
NOISE_STOP = 1e8

PULSE_STEP = 10e-12
PULSE_CYCLES = 2

SCHEMATIC = Path(__file__).resolve().parent.parent / "build" / "xschem" / "donar_osc.spice"

RING = ("on0", "op0", "on1", "op1", "outn", "outp", "tail0", "tail1", "tail2")
SENSE = {"on": 1, "tail": 3}

# Kicks go on stage 0 only. Stages 1 and 2 take its sensitivity shifted by their own delay,
# which leaves out the extra load of the output buffers on stage 2. A charge moved from on0 to
# tail0 acts as the difference of the two kicks below, so the input pair needs no kicks of its own.
KICKS = (("load", "on0"), ("tail", "tail0"))

LINES = {
    "oscillator": ("pair", "loads", "tails", "mirror", "dac", "v2i", "osc_other"),
    "bias": ("bias",),
    "loop": ("pump", "filter"),
}

GROUPS = (
    ("mirror", ("xmm", "xmpo", "xmps", "xmen_t", "xmei_n", "xmei_p")),
    ("dac", ("xmb", "xmd", "xms", "xmen_b")),
    ("v2i", ("xmv", "xrv", "xmve", "xmr", "xrr", "xmre", "xmpr")),
)


class JitterError(RuntimeError):
    pass


def net(node):
    """Top-level name of a ring node; the last stage's outputs are ports."""
    return node if node.startswith("out") else f"xosc.{node}"


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a one-plot binary ngspice raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise JitterError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise JitterError(f"{path}: raw header incomplete") from None
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    if len(names) != count:
        raise JitterError(f"{path}: raw header lists fewer than {count} variables")
    width = 2 if "complex" in flags else 1
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != points * count * width:
        raise JitterError(f"{path}: raw data holds {values.size} numbers, expected {points * count * width}")
    values = values.reshape(points, count, width)[:, :, 0]
    return {name: values[:, i].copy() for i, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------

def schedule(period, phases=PHASES, classes=len(KICKS)):
    """Kick times, classes taken in turn, each kick a little later in the cycle than the last."""
    count = classes * phases
    return [(i % classes, (SETTLE + i * SPACING + i / count) * period) for i in range(count)]


def settled_shifts(kick_times, reference, kicked, period):
    """Delay left by each kick and the delay already built up before it, in seconds.

    The ring returns to its orbit slowly after a kick (about half the disturbance remains one
    crossing later), so each window's last three crossings are extended geometrically with a
    decay fitted over all windows.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.shape != kicked.shape or reference.size == 0:
        raise JitterError("kicked and reference runs differ in their crossings")
    delay = kicked - reference
    if np.any(np.abs(delay) > period / 4):
        raise JitterError("a kick moved an edge by more than a quarter period")

    ends = list(kick_times[1:]) + [reference[-1] + period / 4]
    tails = []
    for start, end in zip(kick_times, ends):
        inside = np.nonzero((reference > start + period / 2) & (reference < end))[0]
        if inside.size < 3:
            raise JitterError(f"fewer than three edges after the kick at {start:.4g} s")
        tails.append(delay[inside[-3:]])
    tails = np.array(tails)

    first = tails[:, 1] - tails[:, 0]
    second = tails[:, 2] - tails[:, 1]
    floor = 1e-3 * np.max(np.abs(first)) if np.any(first) else 0
    usable = np.abs(first) > max(floor, 1e-18)
    decay = float(np.clip(np.median(second[usable] / first[usable]), 0, 0.9)) if np.any(usable) else 0.0
    final = np.concatenate(([0.0], tails[:, 2] + second * decay / (1 - decay)))
    return np.diff(final), final[:-1], decay


def phases_of(times, rising_edges):
    """Phase in cycles of each time after the last rising edge before it."""
    index = np.searchsorted(rising_edges, times, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= rising_edges.size):
        raise JitterError("a kick lies outside the measured cycles")
    start, end = rising_edges[index], rising_edges[index + 1]
    return (times - start) / (end - start)


def periodic(phases, values, grid):
    """Periodic linear interpolation of samples over one cycle onto a phase grid."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise JitterError("two samples share one phase")
    wrapped = np.concatenate(([phases[-1] - 1], phases, [phases[0] + 1]))
    padded = np.concatenate((values[-1:], values, values[:1]), axis=0)
    return np.array([np.interp(np.asarray(grid) % 1.0, wrapped, column) for column in
                     np.atleast_2d(padded.T)]).T.reshape((len(grid),) + values.shape[1:])


def moments(phases, values):
    """rms and mean over a cycle of the periodic linear interpolant of the samples."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    x = np.concatenate((phases[order], [phases[order][0] + 1]))
    y = np.concatenate((np.asarray(values, dtype=float)[order], [np.asarray(values)[order][0]]))
    if x.size < 5 or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
        raise JitterError("impulse sensitivity needs four distinct finite phases")
    step = np.diff(x)
    a, b = y[:-1], y[1:]
    mean = np.sum(step * (a + b) / 2)
    square = np.sum(step * (a * a + a * b + b * b) / 3)
    return float(np.sqrt(square)), float(mean)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def bands(vdd, code):
    return [f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)]


def chain(header, netlist, vdd, code, buffers=True, pump=False):
    """Bias, oscillator at vctrl = vmid and loop filter, with iref, ibcp and vmid into the pump or
    into its input devices, and for transients both output buffers and the divider's clock input."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd    vdd  0  {vdd}",
        f"ven    en   0  {vdd}",
        *bands(vdd, code),
        "",
        "xbias  en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias",
        "xosc   vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd 0 donar_osc",
        "xlpf   vctrl c1 0 donar_lpf",
        "",
        "* The pump holds vctrl in the loop. Here a noiseless 1 TOhm path to vmid sets its dc level,",
        "* which leaves the filter's own noise at vctrl as it is in the loop above 1 kHz.",
        "rdc    vctrl vmid 1e12 noisy=0",
        "",
        *loads.monitor_input("ibvmon", "0"),
    ]
    if not pump:
        lines += loads.pump_inputs("ibcp", "iref", "vmid", "0")
    if buffers:
        lines += [
            "xclk   outp outn ibbuf1 clk_out vdd 0 donar_outbuf",
            "xdbuf  outp outn ibbuf2 divclk vdd 0 donar_outbuf",
            "cclk   clk_out 0 60f",
            *loads.divider_clock("divclk", "vdd", "0"),
        ]
    else:
        lines += ["xlb1   ibbuf1 ibbuf1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1",
                  "xlb2   ibbuf2 ibbuf2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1"]
    return lines


def kick_sources(kicks, period, charge):
    width = WIDTH * period
    lines = []
    for which, (name, node) in enumerate(KICKS):
        points = [(0, 0)]
        for kind, time in kicks:
            if kind == which:
                points += [(time - width, 0), (time, charge / width), (time + width, 0)]
        lines.append(f"ikick_{name} {net(node)} 0 {ngspice.pwl(points, value_format='.6e')}")
    return lines


def tail_sources(start, period):
    """Tail current steps of +TAIL_STEP then -TAIL_STEP after the kicks, for the current gain."""
    edge = period / 20
    middle = start + (GAIN_SETTLE + GAIN_PERIODS) * period
    points = [(0, 0), (start, 0), (start + edge, TAIL_STEP), (middle, TAIL_STEP),
              (middle + edge, -TAIL_STEP)]
    return [f"istep{k} xosc.tail{k} 0 {ngspice.pwl(points, value_format='.6e')}" for k in range(3)]


def transient(title, lines, step, stop, vectors):
    return "\n".join([f"* {title}", *lines, "",
                      "* start the ring off its balanced point at once",
                      ".ic v(outp)=1.5 v(outn)=1.0", "",
                      ".control", "set num_threads=1", "option method=trap",
                      f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                      f"write {title}.raw {' '.join(vectors)}", ".endc", ".end", ""])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def oscillation(header, netlist, folder, vdd, code, steps=SEARCH_STEPS, guess=0.6 * TARGET):
    """Frequency of one code at vctrl = vmid."""
    step = 1 / (TARGET * steps)
    stop = (SEARCH_SKIP + SEARCH_PERIODS + 1.5) / guess
    name = f"jitter_period{code}_{steps}"
    deck = transient(name, chain(header, netlist, vdd, code), step, stop, ["v(outp)", "v(outn)"])
    ngspice.run(deck, folder, name)
    waves = read_raw(Path(folder) / f"{name}.raw")
    edges = crossings(waves["time"], waves["v(outp)"] - waves["v(outn)"], 0.0, rising=True, cubic=True)
    if edges.size < SEARCH_SKIP + 3:
        raise JitterError(f"code {code}: the ring gave {edges.size} rising edges")
    return (edges.size - 1 - SEARCH_SKIP) / (edges[-1] - edges[SEARCH_SKIP])


def search(header, netlist, folder, vdd):
    """Code nearest 1.0 GHz at vmid, by bisection and a check of the code above."""
    low, high = 0, 63
    cache = {}

    def measured(code):
        if code not in cache:
            cache[code] = oscillation(header, netlist, folder, vdd, code)
        return cache[code]

    while high - low > 1:
        middle = (low + high) // 2
        if measured(middle) <= TARGET:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda c: abs(measured(c) - TARGET))


def kicked_runs(header, netlist, folder, vdd, code, period):
    """Reference, one-charge and two-charge runs of the same kick schedule."""
    kicks = schedule(period)
    end = (SETTLE + len(kicks) * SPACING + 1) * period
    step = period / STEPS
    gain_stop = end + 2 * (GAIN_SETTLE + GAIN_PERIODS) * period
    vectors = [f"v({net(node)})" for node in RING]
    waves = {}
    for name, charge, stop in (("kick0", 0.0, gain_stop), ("kick1", CHARGE, end + period / 2),
                               ("kick2", 2 * CHARGE, end + period / 2)):
        lines = chain(header, netlist, vdd, code) + kick_sources(kicks, period, charge)
        if name == "kick0":
            lines += tail_sources(end, period)
        ngspice.run(transient(f"jitter_{name}", lines, step, stop, vectors), folder, f"jitter_{name}")
        waves[name] = read_raw(Path(folder) / f"jitter_{name}.raw")
    return kicks, end, waves


def impulse_sensitivity(kicks, end, waves, period):
    """Impulse sensitivity (rad/C) per kick class, the linearity check and the current gain."""
    reference = waves["kick0"]
    diff = reference["v(outp)"] - reference["v(outn)"]
    edges = crossings(reference["time"], diff, 0.0, rising=None, cubic=True)
    rising = crossings(reference["time"], diff, 0.0, rising=True, cubic=True)
    keep = edges < end
    runs = {}
    for name in ("kick1", "kick2"):
        run = waves[name]
        found = crossings(run["time"], run["v(outp)"] - run["v(outn)"], 0.0, rising=None, cubic=True)
        if found.size < keep.sum():
            raise JitterError(f"{name}: {found.size} edges against {keep.sum()} in the reference")
        runs[name] = found[:keep.sum()]
    times = np.array([time for _, time in kicks])
    which = np.array([kind for kind, _ in kicks])
    one, before_one, decay_one = settled_shifts(times, edges[keep], runs["kick1"], period)
    two, before_two, decay_two = settled_shifts(times, edges[keep], runs["kick2"], period)

    # Each run has drifted by its own earlier kicks, so a kick lands at the phase that the
    # reference had that much earlier. Both charges are brought to the reference's kick phases
    # before the square term is removed.
    nominal = phases_of(times, rising)
    classes, ratios, squares = {}, [], []
    for index, (name, _) in enumerate(KICKS):
        chosen = which == index
        isf_one = -2 * np.pi * one[chosen] / period / CHARGE
        isf_two = -2 * np.pi * two[chosen] / period / (2 * CHARGE)
        at_one = phases_of(times[chosen] - before_one[chosen], rising)
        at_two = phases_of(times[chosen] - before_two[chosen], rising)
        phase = nominal[chosen]
        curve_one = periodic(at_one, isf_one, phase)
        linear = 2 * curve_one - periodic(at_two, isf_two, phase)
        classes[name] = (phase, linear)

        expected = periodic(at_one, isf_one, at_two)
        big = np.abs(expected) > 0.25 * np.max(np.abs(isf_one))
        ratios += list(isf_two[big] / expected[big])
        squares.append(np.sqrt(np.mean((curve_one - linear) ** 2) / np.mean(linear ** 2)))
    ratio = np.array(ratios)
    square = max(squares)

    base = edge_frequency(rising, end - GAIN_PERIODS * period, end)
    plus = edge_frequency(rising, end + GAIN_SETTLE * period, end + (GAIN_SETTLE + GAIN_PERIODS) * period)
    start = end + (2 * GAIN_SETTLE + GAIN_PERIODS) * period
    minus = edge_frequency(rising, start, start + GAIN_PERIODS * period)
    gain = (plus - minus) / (2 * 3 * TAIL_STEP)

    settled = (reference["time"] > SETTLE * period) & (reference["time"] < end)
    swing = float(np.ptp(reference["v(xosc.on0)"][settled]))
    tail_dc = moments(*classes["tail"])[1]
    check = {
        "isf_kicks": len(kicks),
        "isf_linearity_pct": float(100 * np.max(np.abs(ratio - 1))),
        "isf_square_pct": float(100 * square),
        "isf_decay": max(decay_one, decay_two),
        "osc_gain_mhz_per_ua": gain / 1e12,
        "osc_f_kicked_mhz": base / 1e6,
        "isf_dc_over_gain": tail_dc / (2 * np.pi * gain),
        "node_swing_v": swing,
    }
    return classes, gain, check, rising


def subcircuit_devices(netlist, cell="donar_osc"):
    """Instance name, terminal nets, model and length of every device line of one subcircuit."""
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise JitterError(f"{netlist}: no {cell} subcircuit")
    found = []
    for line in body.group(1).lower().splitlines()[1:]:
        words = line.split()
        if len(words) < 4 or words[0][0] != "x":
            continue
        model = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise JitterError(f"{netlist}: no kit model on device line {words[0]}")
        length = next((word.split("=")[1] for word in words[model + 1:] if word.startswith("l=")), None)
        found.append((words[0], words[1:model], words[model], length))
    return found


def schematic_names(netlist, schematic):
    """The schematic device that each device of an extracted donar_osc belongs to.

    A transistor finger belongs to the schematic device of the same model, gate, body and pair
    of source and drain nets. A resistor segment belongs to the schematic resistor whose two
    ends lie on the segment's chain of segments. Shorted dummies map to None, and any other device
    that belongs to none fails.
    """
    reference = subcircuit_devices(schematic)
    names = {}
    chains = {}

    def chain(net):
        while chains.get(net, net) != net:
            net = chains[net]
        return net

    drawn = subcircuit_devices(netlist)
    for name, nets, model, _ in drawn:
        if "res_" in model:
            chains[chain(nets[0])] = chain(nets[1])
    for name, nets, model, length in drawn:
        if "res_" in model:
            ends = chain(nets[0])
            owners = {ref for ref, ref_nets, ref_model, _ in reference
                      if "res_" in ref_model and chain(ref_nets[0]) == ends and chain(ref_nets[1]) == ends}
        elif len(set(nets)) == 1:
            owners = set()
        else:
            owners = {ref for ref, ref_nets, ref_model, ref_length in reference
                      if ref_model == model and ref_nets[1] == nets[1] and ref_nets[3] == nets[3]
                      and {ref_nets[0], ref_nets[2]} == {nets[0], nets[2]}
                      and ref_length is not None and length is not None
                      and abs(float(ref_length) - float(length)) < 1e-3}
        if len(owners) > 1:
            raise JitterError(f"{netlist}: {name} could belong to {', '.join(sorted(owners))}")
        if not owners and len(set(nets)) > 1:
            raise JitterError(f"{netlist}: {name} belongs to no schematic device")
        names[name] = owners.pop() if owners else None
    return names


def ring_devices(netlist):
    """Every ring device of donar_osc by its terminals: kind, stage and side.

    Devices are found by the ring nets they join rather than by name, so a renamed or extracted
    cell still maps as long as its ring nets keep their names.
    """
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(r"^\.subckt\s+donar_osc\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise JitterError(f"{netlist}: no donar_osc subcircuit")
    ports = body.group(1).split("\n", 1)[0].split()
    supply, ground = ports[-2].lower(), ports[-1].lower()
    outputs = {"on0": (0, 0.0), "op0": (0, 0.5), "on1": (1, 0.0), "op1": (1, 0.5), "outn": (2, 0.0), "outp": (2, 0.5)}
    tails = {f"tail{k}": k for k in range(3)}
    found = {}
    for line in body.group(1).splitlines()[1:]:
        words = line.lower().split()
        if len(words) < 6 or words[0][0] not in "xm":
            continue
        ends = {words[1], words[3]}
        node = next((name for name in outputs if name in ends), None)
        tail = next((name for name in tails if name in ends), None)
        if node and ends == {node, supply}:
            found[words[0]] = ("load",) + outputs[node]
        elif node and tail and tails[tail] == outputs[node][0]:
            found[words[0]] = ("pair",) + outputs[node]
        elif tail and ends == {tail, ground}:
            found[words[0]] = ("tail", tails[tail], 0.0)
    counts = [sum(kind == which for kind, _, _ in found.values()) for which in ("load", "pair", "tail")]
    if min(counts) == 0:
        raise JitterError(f"{netlist}: donar_osc ring has {counts[0]} loads, {counts[1]} pair devices and {counts[2]} tails")
    return found


def isf_curves(classes, shifts, ring):
    """Impulse sensitivity of every ring device on a uniform phase grid, with its kind and weight.

    Each stage takes stage 0's curves delayed by its own shift, and the op side half a cycle more.
    The input pair moves charge from its drain to the tail, so its curve is load minus tail.
    """
    grid = np.arange(GRID) / GRID
    load = lambda shift: periodic(*classes["load"], grid - shift)
    tail = lambda shift: periodic(*classes["tail"], grid - shift)
    weights = {"load": SENSE["on"], "pair": abs(SENSE["on"] - SENSE["tail"]), "tail": SENSE["tail"]}
    table = {}
    for device, (kind, stage, offset) in ring.items():
        shift = shifts[stage]
        curve = {"load": lambda: load(shift + offset),
                 "pair": lambda: load(shift + offset) - tail(shift),
                 "tail": lambda: tail(shift)}[kind]()
        table[device] = (kind, weights[kind], curve, stage)
    return table


def stage_shifts(waves, rising, end, period):
    """Delay of each stage's differential output behind stage 0, in cycles."""
    reference = waves["kick0"]
    pairs = (("on0", "op0"), ("on1", "op1"), ("outn", "outp"))
    start = end - 2 * period
    times = []
    for negative, positive in pairs:
        diff = reference[f"v({net(positive)})"] - reference[f"v({net(negative)})"]
        edge = crossings(reference["time"], diff, 0.0, rising=True, cubic=True)
        edge = edge[edge > start]
        if edge.size == 0:
            raise JitterError(f"stage {negative}/{positive} has no edge near the end")
        times.append(edge[0])
    return [((time - times[0]) / period) % 1.0 for time in times]


def frozen_voltages(waves, rising, end):
    """Ring node voltages at PHASES phases of the last whole cycle before the kicks end."""
    reference = waves["kick0"]
    index = np.searchsorted(rising, end) - 2
    start, stop = rising[index], rising[index + 1]
    times = start + (stop - start) * np.arange(PHASES) / PHASES
    return {node: np.interp(times, reference["time"], reference[f"v({net(node)})"]) for node in RING}


def frozen_noise(header, netlist, folder, vdd, code, voltages):
    """.noise with the ring held at each phase, one raw file of spectra per phase, and on0's
    capacitance to its held neighbours at each phase."""
    lines = chain(header, netlist, vdd, code, buffers=False)
    lines += ["", *(f"vf_{node} {net(node)} 0 dc {voltages[node][0]:.6f}" + (" ac 1" if node == "on0" else "")
                    for node in RING), ""]
    previous = "0"
    for i, node in enumerate(RING):
        weight = SENSE["tail" if node.startswith("tail") else "on"]
        lines.append(f"hs{i} sense{i} {previous} vf_{node} {weight}")
        previous = f"sense{i}"
    # KLU stops .noise, so the noise decks ask for the sparse solver whatever the header sets.
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0", "", ".control", "set num_threads=1",
              "option sparse", "set filetype=binary"]
    for j in range(PHASES):
        lines += [f"alter vf_{node} dc={voltages[node][j]:.6f}" for node in RING]
        lines += [f"noise v({previous}) vnin dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
                  "setplot previous", f"write jitter_frozen{j}.raw",
                  f"ac lin 1 {TARGET:g} {TARGET:g}", "let node = imag(i(vf_on0))", f'echo "node {j} $&node"']
    lines += [".endc", ".end", ""]
    output = ngspice.run("* frozen ring noise\n" + "\n".join(lines), folder, "jitter_frozen")
    admittance = [float(line.split()[2]) for line in output.splitlines() if line.startswith("node ")]
    if len(admittance) != PHASES:
        raise JitterError(f"frozen: {len(admittance)} node admittances printed, expected {PHASES}")
    capacitance = float(np.mean(np.abs(admittance)) / (2 * np.pi * TARGET))
    return [read_raw(Path(folder) / f"jitter_frozen{j}.raw") for j in range(PHASES)], capacitance


def pump_noise(header, netlist, folder, vdd, code):
    """Pump current and its noise with both sources on, and the up pulse width in lock."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    period = 1 / REFERENCE
    edge = 150e-12
    clock = f"pulse(0 {vdd} {period / 4:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})"
    lines = [
        "* pump noise and pulse width",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        *chain(header, netlist, vdd, code, buffers=False, pump=True),
        "vlo    lo   0  0",
        f"vhi    hi   0  {vdd}",
        "",
        "* pump at icp = 4 on the oscillator's iref, both sources held on for .noise",
        f"vsup   sup  0  {vdd}",
        "vsupb  supb 0  0",
        f"vsdn   sdn  0  {vdd}",
        "vsdnb  sdnb 0  0",
        "xcpn   sup supb sdn sdnb hi lo lo lo vmid ibcp iref vcn c1n vdd 0 donar_cp",
        "xlpfn  vcn c1n 0 donar_lpf",
        f"vfn    vcn  0 {vdd / 2}",
        "hsense sense 0 vfn 1",
        "vnin   nin 0 dc 0 ac 1",
        "rnin   nin 0 1k noisy=0",
        "",
        "* detector on aligned edges, as in lock, with a pump of its own as load",
        f"vrefs  refs 0 {clock}",
        "rref   refs ref 50",
        f"vfbs   fbs  0 {clock}",
        "rfb    fbs  fb 50",
        "xpfd   ref fb lo up upb dn dnb perr vdd 0 donar_pfd",
        f"ibt    vdd ibt {IBIAS}",
        f"irt    vdd irt {IREF}",
        "xcpt   up upb dn dnb hi lo lo lo vmid ibt irt vct c1t vdd 0 donar_cp",
        f"vct    vct 0 {vdd / 2}",
        "xlpft  vct c1t 0 donar_lpf",
        "",
        ".control",
        "set num_threads=1",
        "option sparse",
        "set filetype=binary",
        "option method=trap",
        f"tran {PULSE_STEP:.3e} {PULSE_CYCLES * period:.4e} 0 {PULSE_STEP:.3e}",
        "write jitter_pulse.raw v(up) v(dn)",
        "alter vsdn dc=0",
        f"alter vsdnb dc={vdd}",
        "op",
        "print i(vfn)",
        f"alter vsdn dc={vdd}",
        "alter vsdnb dc=0",
        "alter vsup dc=0",
        f"alter vsupb dc={vdd}",
        "op",
        "print i(vfn)",
        f"alter vsup dc={vdd}",
        "alter vsupb dc=0",
        f"noise v(sense) vnin dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
        "setplot previous",
        "write jitter_pump.raw",
        ".endc",
        ".end",
        "",
    ]
    output = ngspice.run("\n".join(lines), folder, "jitter_pump")
    currents = []
    for line in output.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].lower() == "i(vfn)":
            currents.append(float(fields[1]))
    if len(currents) != 2:
        raise JitterError(f"pump: {len(currents)} operating point currents printed, expected 2")
    up, down = currents[0], -currents[1]
    if not (up > 0 and down > 0):
        raise JitterError(f"pump: up {up:.3g} A and down {down:.3g} A must both flow")

    waves = read_raw(Path(folder) / "jitter_pulse.raw")
    widths = []
    for name in ("v(up)", "v(dn)"):
        level = waves[name] - vdd / 2
        rise = crossings(waves["time"], level, 0.0, rising=True, cubic=True)
        fall = crossings(waves["time"], level, 0.0, rising=False, cubic=True)
        rise = rise[rise > (PULSE_CYCLES - 1) * period]
        fall = fall[fall > rise[0]] if rise.size else fall[:0]
        if rise.size == 0 or fall.size == 0:
            raise JitterError(f"pump: no {name} pulse in the last reference cycle")
        widths.append(fall[0] - rise[0])
    return (up + down) / 2, float(np.mean(widths)), read_raw(Path(folder) / "jitter_pump.raw")


# -----------------------------------------------------------------------------
# Spectra by device
# -----------------------------------------------------------------------------

def devices(spectra):
    """White and flicker power density of each device instance, from one noise plot.

    A density that is negative, not a number or lost from the total fails, so a device model with
    negative thermal noise can never pass as a quiet one.
    """
    # ngspice joins a generator to its device with "." for MOSFETs and "_" for resistors.
    names = [name for name in spectra if name[:7] in ("onoise.", "onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in spectra or not names:
        raise JitterError("noise plot holds no output spectrum or no contributions")
    known = set(names)
    children = {}
    for name in names:
        for parent in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]):
            if parent in known and parent != name:
                children.setdefault(parent, {})[name[len(parent) + 1:]] = spectra[name]
                break
    found = {}
    summed = 0
    for name, generators in children.items():
        for part, value in list(generators.items()) + [("total", spectra[name])]:
            if not np.all(np.isfinite(value)):
                raise JitterError(f"{name} {part}: noise density is not a number")
            if np.any(value < 0):
                raise JitterError(f"{name} {part}: negative noise density")
        total = spectra[name] ** 2
        flicker = generators.get("1overf", np.zeros_like(total)) ** 2
        white = sum(value ** 2 for part, value in generators.items() if part != "1overf")
        if not np.allclose(white + flicker, total, rtol=1e-3, atol=1e-60):
            raise JitterError(f"{name}: its generators do not add up to its total")
        path = tuple(name[7:].split(".")[1:-1])
        previous = found.get(path, (0, 0))
        found[path] = (previous[0] + white, previous[1] + flicker)
        summed = summed + total
    overall = spectra["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(overall)) or not np.allclose(summed, overall, rtol=1e-3, atol=1e-60):
        raise JitterError("device contributions do not add up to the output noise")
    return found


def group_of(path):
    if len(path) < 2:
        return "bench"
    block, device = path[0], path[-1]
    if block == "xbias":
        return "bias"
    if block == "xlpf":
        return "filter"
    if block in ("xcp", "xcpn"):
        return "pump"
    if block != "xosc":
        return "bench"
    for group, prefixes in GROUPS:
        if device.startswith(prefixes):
            return group
    return "osc_other"


def ring_sources(freq, table, samples):
    """Phase noise of the ring devices through their impulse sensitivity."""
    grid = np.arange(GRID) / GRID
    phases = np.arange(PHASES) / PHASES
    parts = {}
    for device, (kind, weight, isf, _) in table.items():
        key = ("xosc", device)
        if any(key not in sample for sample in samples):
            raise JitterError(f"ring device {device} is missing from the noise contributions")
        white = np.array([np.median(sample[key][0]) for sample in samples]) / weight ** 2
        flicker = np.array([sample[key][1] for sample in samples]) / weight ** 2
        white_part, flicker_part = noise.isf_phase_noise(
            freq, isf, periodic(phases, white, grid), periodic(phases, flicker, grid))
        sums = parts.setdefault(kind, [0, 0])
        sums[0] = sums[0] + white_part
        sums[1] = sums[1] + flicker_part
    names = {"pair": "pair", "load": "loads", "tail": "tails"}
    return [noise.Source(names[kind], "high", white, flicker) for kind, (white, flicker) in parts.items()]


def side_sources(freq, samples, gain, ring, names=None):
    """Phase noise of the tail's other sources through the oscillator's current gain.

    names maps the oscillator's device instances to their schematic devices, which name the groups.
    """
    groups = {}
    for key in samples[0]:
        if key[0] == "xosc" and key[1] in ring:
            continue
        if key[0] == "xosc" and names is not None:
            group = group_of((key[0], names.get(key[1]) or key[1]))
        else:
            group = group_of(key)
        if group == "bench":
            continue
        # The same slow current reaches every phase, so its amplitude averages before squaring.
        white = np.mean([np.sqrt(sample[key][0]) for sample in samples], axis=0) ** 2
        flicker = np.mean([np.sqrt(sample[key][1]) for sample in samples], axis=0) ** 2
        sums = groups.setdefault(group, [0, 0])
        sums[0] = sums[0] + white / SENSE["tail"] ** 2
        sums[1] = sums[1] + flicker / SENSE["tail"] ** 2
    sources = []
    for group, (white, flicker) in groups.items():
        white_part, flicker_part = noise.gain_phase_noise(freq, gain, white, flicker)
        # The plan budgets the bias on a line of its own, so it stays out of the oscillator's figures.
        sources.append(noise.Source(group, "high", white_part, flicker_part,
                                    oscillator=group not in ("filter", "bias")))
    return sources


def pump_sources(freq, spectra, icp, width, ratio):
    """In-band phase noise of the pump current, the reference current it copies included."""
    groups = {}
    for key, (white, flicker) in devices(spectra).items():
        group = group_of(key)
        if group == "bench":
            continue
        sums = groups.setdefault(group, [0, 0])
        sums[0] = sums[0] + white
        sums[1] = sums[1] + flicker
    duty = width * REFERENCE
    return [noise.Source(group, "low", *noise.pump_phase_noise(freq, white, flicker, icp, ratio, duty),
                         oscillator=False) for group, (white, flicker) in groups.items()]


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------

def estimate(header, netlist, folder, vdd, open_loop, ratio, code=None):
    """Random jitter estimate at the corner of header, for the loop gain open_loop(f) at ratio N.

    The figures come from simulated sensitivities and device noise, not from a noise transient.
    """
    folder = Path(folder)
    start = ngspice.cpu_seconds()
    if code is None:
        code = search(header, netlist, folder, vdd)
    carrier = oscillation(header, netlist, folder, vdd, code, STEPS, 0.9 * TARGET)
    period = 1 / carrier

    kicks, end, waves = kicked_runs(header, netlist, folder, vdd, code, period)
    classes, gain, check, rising = impulse_sensitivity(kicks, end, waves, period)
    table = isf_curves(classes, stage_shifts(waves, rising, end, period), ring_devices(netlist))
    frozen, capacitance = frozen_noise(header, netlist, folder, vdd, code, frozen_voltages(waves, rising, end))
    icp, width, pump = pump_noise(header, netlist, folder, vdd, code)

    freq = frozen[0]["frequency"]
    samples = [devices(spectra) for spectra in frozen]
    ring = ring_sources(freq, table, samples)
    names = schematic_names(netlist, SCHEMATIC)
    sources = ring + side_sources(freq, samples, gain, set(table), names)
    sources += pump_sources(freq, pump, icp, width, ratio)
    figures, spectra = noise.budget(freq, sources, open_loop, carrier)
    alone = sum(source.white + source.flicker for source in ring)
    figures["pn_ring_1mhz_dbc"] = float(noise.dbc(np.interp(np.log(noise.OFFSET), np.log(freq), alone)))
    for line, names in LINES.items():
        share = sum(figures.get(f"share_{name}_pct", 0.0) for name in names)
        figures[f"jitter_{line}_ps"] = figures["jitter_ps"] * np.sqrt(share / 100)

    figures.update({
        "code": code,
        "carrier_mhz": carrier / 1e6,
        "icp_ua": icp * 1e6,
        "pump_on_ps": width * 1e12,
        **check,
    })
    qmax = capacitance * check["node_swing_v"] / 2
    figures["node_cap_ff"] = capacitance * 1e15
    figures["qmax_fc"] = qmax * 1e15
    grid = np.arange(GRID) / GRID
    for kind in ("load", "pair", "tail"):
        isf = next(curve for which, _, curve, stage in table.values() if which == kind and stage == 0)
        rms, mean = moments(grid, isf)
        figures[f"gamma_{kind}_rms"] = rms * qmax
        figures[f"gamma_{kind}_dc"] = mean * qmax
    write_spectra(folder / "jitter_phase_noise.csv", freq, spectra, open_loop)
    write_isf(folder / "jitter_isf.csv", classes)
    figures["jitter_cpu_s"] = ngspice.cpu_seconds() - start
    return figures


def write_spectra(path, freq, spectra, open_loop):
    names = list(spectra)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_hz", "loop_gain_db"] + names)
        gain = 20 * np.log10(np.abs(open_loop(freq)))
        for i, f in enumerate(freq):
            writer.writerow([f"{f:.6g}", f"{gain[i]:.4f}"] + [f"{spectra[name][i]:.6e}" for name in names])


def write_isf(path, classes):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["class", "phase", "isf_rad_per_fc"])
        for name, (phases, values) in classes.items():
            for phase, value in sorted(zip(phases, values)):
                writer.writerow([name, f"{phase:.5f}", f"{value * 1e-15:.6e}"])


# -----------------------------------------------------------------------------
# Standalone run
# -----------------------------------------------------------------------------

def main(arguments):
    """Standalone run on a corner's header and the leaf netlists, with the plan's typical loop.

    The model bench calls estimate() with its fitted loop instead.
    """
    if len(arguments) != 3:
        raise JitterError("usage: python3 -m donar.jitter HEADER NETLIST FOLDER")
    header, netlist, folder = (Path(argument).resolve() for argument in arguments)
    lines = [line for line in header.read_text().splitlines() if line.lower().startswith(".param vdd=")]
    if not lines:
        raise JitterError(f"{header}: no .param vdd line")
    folder.mkdir(parents=True, exist_ok=True)
    loop = linear.Loop(icp=100e-6, kvco=200e6, ratio=10, r=10e3, c1=16e-12, c2=0.6e-12)
    figures = estimate(header, netlist, folder, float(lines[0].split("=")[1]), loop.open_loop, 10)
    print("# estimate from impulse sensitivity and .noise, typical loop, N = 10 (schematic)")
    ngspice.print_figures(figures.items())
    print(f"cpu_s = {ngspice.cpu_seconds():.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (JitterError, MeasureError, noise.NoiseError, ngspice.SimulationError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
