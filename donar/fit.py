# =============================================================================
# fit.py  block measurements and model parameters at a corner
# =============================================================================

import math
import os
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from donar import measure, ngspice, vco

ROOT           = Path(__file__).resolve().parent.parent
DEFAULTS       = ROOT / "model" / "donar_pll_model.param"

BETA0          = 2.0
I_UNIT         = 100e-6
IBIAS          = 20e-6

OSC_CODES      = (0, 9, 18, 27, 36, 45, 54, 63)
OSC_WIDE_CODES = (9, 36, 63)
OTHER_CODES    = (0, 6, 12, 18, 24, 32, 40)

# Points above this frequency, which no mode uses, are left out of the band law, because the
# ring's gain bends there and would pull the law off at the codes that the modes use.
FIT_MAX_HZ     = 1.2e9
# A ring far faster than designed (a V2I fault, say) may leave fewer points than these under
# the cap; a law then takes that many of the lowest points, so the loop figures still come out.
FIT_MIN_POINTS = 10
OTHER_MIN_POINTS = 4

PUMP_IREF      = 100e-6
PUMP_IREFS     = (40e-6, 160e-6)
PUMP_VOLTS     = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
HOLD_OFFSET    = 0.1
# The node is fitted where the loop crosses over and where its ripple pole sits.
NODE_BLOCKS    = ("cp", "osc", "lpf", "vmon")
NODE_HZ        = (1e5, 2e8)
NODE_POINTS    = 10
NODE_FIT_HZ    = (3e5, 6e7)
NODE_START     = {"r": 10e3, "c1": 12e-12, "c2": 0.5e-12}

PFD_PERIOD     = 5e-9
PFD_EDGE       = 150e-12
PFD_ALIGNED    = 3
PFD_OFFSETS    = (60e-12, 90e-12, 120e-12, 150e-12, 180e-12, 210e-12, 240e-12, 270e-12, 300e-12)
# The pump's switch handover lasts tens of ps, and a 20 ps step misread its charge by up to 1 fC.
PFD_STEP       = 5e-12

DIV_RATIO      = 10
DIV_CLOCK_HZ   = 1e9
DIV_SWING      = 0.7
DIV_STEP       = 20e-12
DIV_RELEASE    = 5.9e-9

# Fixed delays of the XSPICE models: input bridge, output gate and half the output edge, and
# the 1 ps gate and reset of the detector's reset path, which t_reset takes up alone.
BRIDGE_DELAY   = 7e-12
RESET_GATES    = 2e-12

BIAS_EN        = 20e-9
BIAS_STOP      = 500e-9
BIAS_STEP      = 0.5e-9


class FitError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Fitted model
# -----------------------------------------------------------------------------

@dataclass
class Fit:
    """Model parameters at one corner, with the same equations as the Verilog-A model."""

    params: dict
    residuals: dict = field(default_factory=dict)

    def __getattr__(self, name):
        try:
            return self.params[name]
        except KeyError:
            raise AttributeError(name) from None

    def current(self, code, vctrl):
        dv = np.asarray(vctrl, dtype=float) - self.vmid
        code = np.asarray(code, dtype=float)
        return (self.i_base + code * self.i_lsb + code * code * self.i_bow
                + self.gm * dv + self.gm2 * dv * dv)

    def bend(self, code, vctrl):
        return np.log(np.maximum(self.current(code, vctrl), 1e-7) / I_UNIT)

    def frequency(self, code, vctrl):
        bend = self.bend(code, vctrl)
        return self.f_unit * np.exp((self.alpha + self.kappa * bend) * bend)

    def iref(self, code, vctrl):
        return self.beta0 * np.maximum(self.current(code, vctrl), 0.0)

    def kvco(self, code, vctrl):
        """df/dvctrl in Hz/V."""
        dv = np.asarray(vctrl, dtype=float) - self.vmid
        slope = self.gm + 2 * self.gm2 * dv
        exponent = self.alpha + 2 * self.kappa * self.bend(code, vctrl)
        return self.frequency(code, vctrl) * exponent * slope / self.current(code, vctrl)

    def pump_current(self, code, vctrl, trim=4):
        """Mean of the up and down currents at a band code, vctrl and icp trim."""
        dv = np.asarray(vctrl, dtype=float) - self.vmid
        up = self.up_gain * (1 + self.up_slope * dv)
        down = self.dn_gain * (1 + self.dn_slope * dv)
        return (12 + trim) / 16 * self.iref(code, vctrl) * (up + down) / 2

    def current_for(self, frequency):
        """Tail current at which the oscillator runs at a frequency, on the rising side of the law."""
        target = math.log(frequency / self.f_unit)
        if abs(self.kappa) < 1e-9:
            return I_UNIT * math.exp(target / self.alpha)
        root = self.alpha ** 2 + 4 * self.kappa * target
        if root < 0:
            return math.nan
        return I_UNIT * math.exp((-self.alpha + math.sqrt(root)) / (2 * self.kappa))

    def locked(self, frequency, vctrl, trim=4):
        """Pump current and Kvco of a loop locked at a frequency with vctrl at a value, whatever
        code puts it there."""
        current = self.current_for(frequency)
        dv = vctrl - self.vmid
        exponent = self.alpha + 2 * self.kappa * math.log(current / I_UNIT)
        kvco = frequency * exponent * (self.gm + 2 * self.gm2 * dv) / current
        gain = (self.up_gain * (1 + self.up_slope * dv) + self.dn_gain * (1 + self.dn_slope * dv)) / 2
        return (12 + trim) / 16 * self.beta0 * current * gain, kvco

    def vctrl_for(self, code, frequency):
        """vctrl at which a code runs at a frequency, the root of the V2I nearest vmid."""
        needed = self.current_for(frequency)
        if math.isnan(needed):
            return math.nan
        a, b = self.gm2, self.gm
        c = self.i_base + code * self.i_lsb + code * code * self.i_bow - needed
        if abs(a) < 1e-6 * abs(b):
            return self.vmid - c / b
        root = b * b - 4 * a * c
        if root < 0:
            return math.nan
        roots = ((-b + math.sqrt(root)) / (2 * a), (-b - math.sqrt(root)) / (2 * a))
        return self.vmid + min(roots, key=abs)


def read_params(path):
    """donar_* values of a .param file, without the prefix."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0] != ".param" or len(fields) != 4 or fields[2] != "=" or not fields[1].startswith("donar_"):
            raise FitError(f"{path}:{number}: not a donar parameter line")
        params[fields[1][len("donar_"):]] = float(fields[3])
    return params


def write_params(fit, path, corner):
    """A parameter file of the same form as model/donar_pll_model.param."""
    names = list(read_params(DEFAULTS))
    missing = [name for name in names if name not in fit.params]
    if missing:
        raise FitError("fit lacks " + ", ".join(missing))
    rule = "* " + "=" * 77
    lines = [rule, f"* donar_pll_model.param  Model parameters fitted at {corner}", rule, "",
             "* Written by donar/fit.py from the block benches of that corner.", ""]
    lines += [f".param donar_{name:<12} = {fit.params[name]:.6g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------

def oscillator_grid(vdd):
    """Every band code step of 9 over the tracker window (vdd/3 to 2vdd/3, the bias ladder's
    taps), and three codes out to the edges of the vctrl range."""
    low, mid, high = vdd / 3, vdd / 2, 2 * vdd / 3
    points = {(code, round(v, 6)) for code in OSC_CODES for v in (low, mid, high)}
    points |= {(code, v) for code in OSC_WIDE_CODES for v in (0.5, 1.3)}
    return sorted(points)


def law_points(table, least, what):
    """The keys of the points under FIT_MAX_HZ, or of the least lowest points if fewer lie there."""
    keys = sorted(k for k in table if table[k].hz <= FIT_MAX_HZ)
    if len(keys) < least:
        keys = sorted(sorted(table, key=lambda k: table[k].hz)[:least])
    if len(keys) < least:
        raise FitError(f"only {len(keys)} {what} points, {least} needed")
    return keys


def fit_oscillator(table, vmid):
    """The band law from {(code, vctrl): point with hz and iref}, and its residuals."""
    keys = law_points(table, FIT_MIN_POINTS, "oscillator")
    code = np.array([k[0] for k in keys], dtype=float)
    dv = np.array([k[1] for k in keys]) - vmid
    hz = np.array([table[k].hz for k in keys])
    iref = np.array([table[k].iref for k in keys])
    if not (np.all(np.isfinite(hz)) and np.all(np.isfinite(iref))) or np.any(hz <= 0) or np.any(iref <= 0):
        raise FitError("oscillator table holds a frequency or iref that is not positive")

    # iref is quadratic in the code (the DAC bows) and in vctrl
    basis = np.column_stack([np.ones_like(code), code, code * code, dv, dv * dv])
    coefficients, *_ = np.linalg.lstsq(basis, iref / BETA0, rcond=None)
    i_base, i_lsb, i_bow, gm, gm2 = (float(c) for c in coefficients)

    # log f is quadratic in the log of the measured tail current
    bend = np.log(iref / BETA0 / I_UNIT)
    kappa, alpha, intercept = np.polyfit(bend, np.log(hz), 2)
    params = {"i_base": i_base, "i_lsb": i_lsb, "i_bow": i_bow, "gm": gm, "gm2": gm2,
              "beta0": BETA0, "f_unit": float(np.exp(intercept)), "alpha": float(alpha),
              "kappa": float(kappa), "vmid": vmid}

    fit = Fit(params)
    model_hz = fit.frequency(code, dv + vmid)
    model_iref = fit.iref(code, dv + vmid)
    residuals = {
        "fit_f_pct": float(np.max(np.abs(model_hz / hz - 1)) * 100),
        "fit_iref_pct": float(np.max(np.abs(model_iref / iref - 1)) * 100),
    }

    # Kvco over the window, from the measured ends against the model's mean slope
    errors = []
    for c in sorted(set(int(k[0]) for k in keys)):
        volts = sorted(v for k, v in keys if k == c)
        inner = [v for v in volts if 0.55 < v < 1.25]
        if len(inner) < 2:
            continue
        low, high = inner[0], inner[-1]
        measured = (table[(c, high)].hz - table[(c, low)].hz) / (high - low)
        model = (fit.frequency(c, high) - fit.frequency(c, low)) / (high - low)
        errors.append(abs(model / measured - 1))
    residuals["fit_kvco_pct"] = float(max(errors) * 100)
    return params, residuals


@contextmanager
def temperature(celsius, folder):
    """Point signoff's header at a copy of this corner at another temperature.

    The oscillator runs read the header from the environment, and ngspice keeps the last
    .temp line, so a header that includes the corner's and then sets .temp serves.
    """
    original = os.environ["SIGNOFF_HEADER"]
    header = Path(folder) / f"header_{celsius:+.0f}C.spice"
    header.write_text(f"* corner at {celsius} C\n.include {original}\n.temp {celsius}\n")
    os.environ["SIGNOFF_HEADER"] = str(header)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = original


def other_temperature(corner_celsius):
    """The far end of the temperature range from a corner."""
    return -40.0 if corner_celsius > 42.5 else 125.0


# -----------------------------------------------------------------------------
# Pump and filter
# -----------------------------------------------------------------------------

def pump_deck(header, netlist, vdd):
    mid = vdd / 2
    lines = [
        "* donar_cp currents and hold",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd    vdd    0  {vdd}",
        f"vmids  vmsrc  0  {mid}",
        "rmid   vmsrc  vmid  50k",
        f"ibias  vdd    ibias  {IBIAS}",
        f"iiref  vdd    iref   {PUMP_IREF}",
        f"vforce vctrl  0  {mid}",
        f"vup    up     0  {vdd}",
        "vupb   upb    0  0",
        "vdn    dn     0  0",
        f"vdnb   dnb    0  {vdd}",
        "vhold  hold   0  0",
        f"vicp2  icp2   0  {vdd}",
        "vicp1  icp1   0  0",
        "vicp0  icp0   0  0",
        "xcp    up upb dn dnb icp2 icp1 icp0 hold vmid ibias iref vctrl c1 vdd 0 donar_cp",
        "xlpf   vctrl c1 0 donar_lpf",
        "",
        ".control",
        "set num_threads=1",
    ]

    def point(label, volts):
        return [f"alter vforce dc={volts}", "op", "let i = i(vforce)",
                f'echo "pump {label} {volts} $&i"']

    def steer(up, down):
        return [f"alter vup dc={vdd if up else 0}", f"alter vupb dc={0 if up else vdd}",
                f"alter vdn dc={vdd if down else 0}", f"alter vdnb dc={0 if down else vdd}"]

    def trim(code):
        return [f"alter vicp{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]

    for up, label in ((True, "up"), (False, "dn")):
        lines += steer(up, not up)
        for volts in PUMP_VOLTS:
            lines += point(f"{label} 4 {PUMP_IREF}", volts)
        for code in (3, 5):
            lines += trim(code) + point(f"{label} {code} {PUMP_IREF}", mid)
        lines += trim(4)
        for current in PUMP_IREFS:
            lines += [f"alter iiref dc={current}"] + point(f"{label} 4 {current}", mid)
        lines += [f"alter iiref dc={PUMP_IREF}"]

    lines += steer(False, False) + [f"alter vhold dc={vdd}"]
    lines += point("hold 4 0", mid + HOLD_OFFSET) + point("hold 4 0", mid)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_pump(output, vdd, r):
    """Gains and slopes of the up and down currents, and the hold switches' resistance in
    parallel with the filter's R."""
    mid = vdd / 2
    currents = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "pump" and len(fields) == 6:
                key = (fields[1], int(fields[2]), float(fields[3]), round(float(fields[4]), 6))
                currents[key] = float(fields[5])
        except ValueError:
            raise FitError(f"pump run gave an unreadable line: {line}") from None

    def get(*key):
        if key not in currents:
            raise FitError(f"pump run gave no current for {key}")
        return currents[key]

    params, residuals = {}, {}
    worst = 0.0
    for side, sign in (("up", 1), ("dn", -1)):
        volts = np.array(PUMP_VOLTS)
        ratio = np.array([sign * get(side, 4, PUMP_IREF, round(v, 6)) for v in volts]) / PUMP_IREF
        if np.any(ratio <= 0):
            raise FitError(f"pump {side} current has the wrong sign")
        inside = (volts > 0.55) & (volts < 1.25)
        slope, gain = np.polyfit(volts[inside] - mid, ratio[inside], 1)
        params[f"{side}_gain"] = float(gain)
        params[f"{side}_slope"] = float(slope / gain)
        model = gain + slope * (volts - mid)
        worst = max(worst, float(np.max(np.abs(model[inside] / ratio[inside] - 1))))
        for code in (3, 5):
            measured = sign * get(side, code, PUMP_IREF, round(mid, 6)) / PUMP_IREF
            worst = max(worst, abs((12 + code) / 16 * gain / measured - 1))
        for current in PUMP_IREFS:
            measured = sign * get(side, 4, current, round(mid, 6)) / current
            worst = max(worst, abs(gain / measured - 1))
    residuals["fit_pump_pct"] = worst * 100

    # hold: the vctrl switch in parallel with R and the c1 switch, taken as equal
    # A source that pushes current into the circuit reads negative.
    conductance = (get("hold", 4, 0.0, round(mid, 6))
                   - get("hold", 4, 0.0, round(mid + HOLD_OFFSET, 6))) / HOLD_OFFSET
    if not (conductance > 0 and r > 0):
        raise FitError("pump run gave a hold conductance or R that is not positive")
    # g = 1/ron + 1/(r + ron), solved for ron
    a, b, c = conductance, conductance * r - 2, -r
    params["ron"] = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return params, residuals


# -----------------------------------------------------------------------------
# Whole vctrl node
# -----------------------------------------------------------------------------

def node_deck(header, netlist, vdd, code, vctrl, trim=4, ratio=10, wrdata="node.wrdata"):
    """Admittance of vctrl with every block attached at a lock point, pump idle.

    Each block's vctrl pin hangs on its own 0 V source, so that the run also gives each
    block's share of the node.
    """
    lines = [
        "* vctrl node admittance with every block attached",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, enable and pins",
        f"vdd    vdd    0  {vdd}",
        f"ven    en     0  {vdd}",
        "vrst   div_rst 0 0",
    ]
    lines += [f"vband{b} band{b} 0 {vdd if code >> b & 1 else 0}" for b in range(6)]
    lines += [f"vp{b}    p{b}   0  {vdd if ratio >> b & 1 else 0}" for b in range(4)]
    lines += [f"vicp{b}  icp{b} 0  {vdd if trim >> b & 1 else 0}" for b in range(3)]
    lines += [
        "",
        "* driven node and one sensing source a block",
        f"vnode  vctrl  0  dc {vctrl} ac 1",
    ]
    lines += [f"vs{block:<5} vctrl  vctrl_{block} 0" for block in NODE_BLOCKS]
    lines += [
        "",
        "* blocks",
        "xbias  en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias",
        "xosc   vctrl_osc vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd 0 donar_osc",
        "xbout  outp outn ibbuf1 clk_out vdd 0 donar_outbuf",
        "xbdiv  outp outn ibbuf2 divclk vdd 0 donar_outbuf",
        "xdiv   divclk p3 p2 p1 p0 div_rst fb vdd 0 donar_div",
        "xcp    0 vdd 0 vdd icp2 icp1 icp0 0 vmid ibcp iref vctrl_cp c1 vdd 0 donar_cp",
        "xlpf   vctrl_lpf c1 0 donar_lpf",
        "xvmon  vctrl_vmon vreflo vrefhi ibvmon vlo vhi vdd 0 donar_vmon",
        "cload  clk_out 0 60f",
        "",
        ".control",
        "set num_threads=1",
        f"ac dec {NODE_POINTS} {NODE_HZ[0]} {NODE_HZ[1]}",
        "let y = -i(vnode)",
        "let g = real(y)",
        "let b = imag(y)",
    ]
    names = ["g", "b"]
    for block in NODE_BLOCKS:
        lines += [f"let g_{block} = real(i(vs{block}))", f"let b_{block} = imag(i(vs{block}))"]
        names += [f"g_{block}", f"b_{block}"]
    lines += [f"wrdata {wrdata} {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_node(path):
    """Frequency, conductance, capacitance and each block's capacitance from node.wrdata."""
    names = ["g", "b"]
    for block in NODE_BLOCKS:
        names += [f"g_{block}", f"b_{block}"]
    hz, columns = measure.read_wrdata(path, names)
    if np.any(hz <= 0):
        raise FitError(f"{path}: a frequency that is not positive")
    omega = 2 * math.pi * hz
    found = {"g": columns["g"], "c": columns["b"] / omega}
    for block in NODE_BLOCKS:
        found[f"g_{block}"] = columns[f"g_{block}"]
        found[f"c_{block}"] = columns[f"b_{block}"] / omega
    return hz, found


def node_admittance(hz, r, c1, c2, g):
    """G + jw C2 + jw C1 / (1 + jw R C1)."""
    jw = 2j * math.pi * np.asarray(hz, dtype=float)
    return g + jw * c2 + jw * c1 / (1 + jw * r * c1)


def fit_node(hz, g, c, start):
    """R, C1, C2 and a conductance that fit the node's admittance over the loop's band.

    start holds first guesses of r, c1 and c2. The fit weighs every point by its own magnitude.
    """
    hz = np.asarray(hz, dtype=float)
    inside = (hz >= NODE_FIT_HZ[0]) & (hz <= NODE_FIT_HZ[1])
    if np.count_nonzero(inside) < 5:
        raise FitError("fewer than five node points inside the fitted band")
    hz = hz[inside]
    measured = np.asarray(g)[inside] + 2j * math.pi * hz * np.asarray(c)[inside]
    if not np.all(np.isfinite(measured)):
        raise FitError("node admittance is not finite")
    scale = np.array([start["r"], start["c1"], start["c2"]])
    if np.any(scale <= 0):
        raise FitError("node fit needs positive first guesses")
    weight = 1 / np.abs(measured)

    def error(x):
        r, c1, c2 = scale * np.exp(x[:3])
        model = node_admittance(hz, r, c1, c2, x[3] * 1e-6)
        difference = (model - measured) * weight
        return np.concatenate([difference.real, difference.imag])

    solution = optimize.least_squares(error, np.zeros(4), method="lm")
    if not solution.success:
        raise FitError(f"node fit did not converge: {solution.message}")
    r, c1, c2 = (float(v) for v in scale * np.exp(solution.x[:3]))
    params = {"r": r, "c1": c1, "c2": c2, "g2": float(solution.x[3] * 1e-6)}
    model = node_admittance(hz, r, c1, c2, params["g2"])
    residual = float(np.max(np.abs(model / measured - 1)) * 100)
    return params, residual


def lock_point(fit, frequency, vctrl=None):
    """The band code and vctrl of a loop locked at a frequency. Without vctrl, the code that
    runs nearest the frequency at vmid and its own lock vctrl; with it, the code that runs nearest
    the frequency at that vctrl."""
    at = fit.vmid if vctrl is None else vctrl
    code = int(np.argmin(np.abs(fit.frequency(np.arange(64), at) - frequency)))
    if vctrl is None:
        vctrl = fit.vctrl_for(code, frequency)
    if not math.isfinite(vctrl):
        raise FitError(f"code {code} has no lock point at {frequency / 1e6:.0f} MHz")
    return code, float(vctrl)


def measure_node(header, netlist, folder, vdd, code, vctrl, trim=4, ratio=10, name="node"):
    """R, C1, C2 and g2 of the vctrl node fitted from its ac runs at one vctrl or several, and the
    fit's worst residual. Several points are fitted together, so the gate capacitances that move
    with vctrl are taken at their mean over them."""
    points = [vctrl] if np.isscalar(vctrl) else list(vctrl)
    hz, g, c = [], [], []
    for index, volts in enumerate(points):
        label = name if len(points) == 1 else f"{name}_{index}"
        ngspice.run(node_deck(header, netlist, vdd, code, volts, trim, ratio, wrdata=f"{label}.wrdata"),
                    folder, label)
        found_hz, columns = read_node(Path(folder) / f"{label}.wrdata")
        hz.append(found_hz)
        g.append(columns["g"])
        c.append(columns["c"])
    return fit_node(np.concatenate(hz), np.concatenate(g), np.concatenate(c), NODE_START)


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------

def detector_cases():
    """fb offset per comparison: aligned, then late by each window offset."""
    return [0.0] * PFD_ALIGNED + list(PFD_OFFSETS)


def detector_deck(header, netlist, vdd, iref=PUMP_IREF):
    cases = detector_cases()
    start = 2 * PFD_PERIOD
    ref, fb = [], []
    for k, offset in enumerate(cases):
        edge = start + k * PFD_PERIOD
        for wave, at in ((ref, edge), (fb, edge + offset)):
            wave += [(at - PFD_EDGE / 2, 0), (at + PFD_EDGE / 2, vdd),
                     (at + PFD_PERIOD / 2 - PFD_EDGE / 2, vdd), (at + PFD_PERIOD / 2 + PFD_EDGE / 2, 0)]
    stop = start + len(cases) * PFD_PERIOD

    def pwl(points):
        return "pwl(0 0 " + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"

    lines = [
        "* donar_pfd delays, reset pulse and window, pump as load",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd    vdd    0  {vdd}",
        f"vrefs  refs   0  {pwl(ref)}",
        "rref   refs   ref  50",
        f"vfbs   fbs    0  {pwl(fb)}",
        "rfb    fbs    fb   50",
        "vclr   clr    0  0",
        "xpfd   ref fb clr up upb dn dnb perr vdd 0 donar_pfd",
        "",
        "* pump as the load of up and dn",
        f"ibias  vdd    ibias  {IBIAS}",
        f"iiref  vdd    iref   {iref}",
        f"vmid   vmid   0  {vdd / 2}",
        f"vctrl  vctrl  0  {vdd / 2}",
        f"vicp2  icp2   0  {vdd}",
        "vlow   low    0  0",
        "xcp    up upb dn dnb icp2 low low low vmid ibias iref vctrl c1 vdd 0 donar_cp",
        "xlpf   vctrl c1 0 donar_lpf",
        "",
        ".control",
        "set num_threads=1",
        f"tran {PFD_STEP} {stop:.5e} 0 {PFD_STEP}",
        f"let half = {vdd / 2}",
    ]
    for k, offset in enumerate(cases):
        edge = start + k * PFD_PERIOD
        begin = edge - 0.4 * PFD_PERIOD
        sample = edge + PFD_PERIOD / 2 + 0.3 * PFD_PERIOD
        lines += [
            f"let tref = {edge:.5e}",
            f"meas tran upr when v(up)=half rise=1 td={begin:.5e}",
            f"meas tran upf when v(up)=half fall=1 td={begin:.5e}",
            f"meas tran dnr when v(dn)=half rise=1 td={begin:.5e}",
            f"meas tran dnf when v(dn)=half fall=1 td={begin:.5e}",
            f"meas tran flag find v(perr) at={sample:.5e}",
            f'echo "pfd {k} {offset:.4e} $&upr $&upf $&dnr $&dnf $&flag"',
        ]
    # net pump charge of the aligned comparisons after the first
    lines += [
        f"meas tran charge integ i(vctrl) from={start + 0.6 * PFD_PERIOD:.5e} "
        f"to={start + (PFD_ALIGNED - 0.4) * PFD_PERIOD:.5e}",
        'echo "pfd charge $&charge"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", start


def fit_detector(output, vdd, start, up_gain=1.0, dn_gain=1.0, iref=PUMP_IREF):
    cases = detector_cases()
    rows, charge = {}, None
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["pfd"]:
            continue
        try:
            if fields[1] == "charge":
                charge = float(fields[2])
            else:
                rows[int(fields[1])] = [float(f) for f in fields[2:]]
        except (ValueError, IndexError):
            raise FitError(f"detector run gave an unreadable line: {line}") from None
    if charge is None:
        raise FitError("detector run gave no pump charge")
    if sorted(rows) != list(range(len(cases))) or any(len(r) != 6 for r in rows.values()):
        raise FitError("detector run lacks a comparison")

    # The first comparison follows power-up and is left out.
    delays, widths = [], []
    for k in range(1, PFD_ALIGNED):
        _, upr, upf, dnr, dnf, _ = rows[k]
        edge = start + k * PFD_PERIOD
        delays += [upr - edge, dnr - edge]
        widths += [upf - upr, dnf - dnr]
    delay, width = float(np.mean(delays)), float(np.mean(widths))
    if not (0 < delay < 1e-9 and 0 < width < 1e-9):
        raise FitError(f"detector delay {delay:.3g} s or pulse {width:.3g} s out of range")

    # window: midway between the widest offset that leaves perr low and the narrowest that sets it
    flags = sorted((rows[k][0], rows[k][5] > vdd / 2) for k in range(PFD_ALIGNED, len(cases)))
    low = [offset for offset, high in flags if not high]
    high = [offset for offset, high in flags if high]
    if not high or not low or max(low) > min(high):
        raise FitError("perr does not rise once within the offsets")
    window = (max(low) + min(high)) / 2

    # The skew that leaves the model the same net charge per aligned comparison, from the
    # pump's gains, because the transistor pump adds switching charge to its dc currents.
    per_comparison = charge / (PFD_ALIGNED - 1) / iref
    skew = ((up_gain - dn_gain) * width - per_comparison) / dn_gain
    if abs(skew) > width:
        raise FitError(f"detector skew {skew * 1e12:.0f} ps exceeds its pulse")
    params = {"pfd_t_clk": delay - BRIDGE_DELAY, "pfd_skew": skew, "t_reset": width - RESET_GATES,
              "window": window}
    return params, {"pfd_delay_ps": delay * 1e12, "pfd_pulse_ps": width * 1e12,
                    "pfd_window_ps": window * 1e12, "pfd_charge_fc": charge / (PFD_ALIGNED - 1) * 1e15,
                    "pfd_iref_ua": iref * 1e6, "pfd_skew_ps": skew * 1e12}


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def divider_deck(header, netlist, vdd):
    period = 1 / DIV_CLOCK_HZ
    stop = DIV_RELEASE + 2.5 * DIV_RATIO * period
    common = vdd / 2
    lines = [
        "* donar_div delay from the oscillator's crossing, through its buffer",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd    vdd    0  {vdd}",
        f"vinp   sp     0  sin({common} {DIV_SWING / 2} {DIV_CLOCK_HZ})",
        f"vinn   sn     0  sin({common} {-DIV_SWING / 2} {DIV_CLOCK_HZ})",
        "rinp   sp     inp  200",
        "rinn   sn     inn  200",
        f"ibuf   vdd    ibuf  {IBIAS}",
        "xbuf   inp inn ibuf clk vdd 0 donar_outbuf",
        f"vrst   rst    0  pwl(0 {vdd} {DIV_RELEASE:.5e} {vdd} {DIV_RELEASE + 50e-12:.5e} 0)",
    ]
    lines += [f"vp{b}    p{b}     0  {vdd if DIV_RATIO >> b & 1 else 0}" for b in (3, 2, 1, 0)]
    lines += [
        "xdiv   clk p3 p2 p1 p0 rst fb vdd 0 donar_div",
        "",
        "* detector as the load of fb",
        "vref   ref    0  0",
        "vclr   clr    0  0",
        "xpfd   ref fb clr up upb dn dnb perr vdd 0 donar_pfd",
        "",
        ".control",
        "set num_threads=1",
        f"tran {DIV_STEP} {stop:.5e} 0 {DIV_STEP}",
        "wrdata fit_div.wrdata v(inp) v(inn) v(clk) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_divider(folder, vdd):
    """Delay from the oscillator's rising crossing that clocks the Nth edge to fb, after a
    restart and for the two periods after it."""
    time, waves = measure.read_wrdata(Path(folder) / "fit_div.wrdata", ["inp", "inn", "clk", "fb"])
    crossings = measure.crossings(time, waves["inp"] - waves["inn"], 0.0)
    clock = measure.crossings(time, waves["clk"], vdd / 2)
    fb = measure.crossings(time, waves["fb"], vdd / 2)
    clock = clock[clock > DIV_RELEASE]
    fb = fb[fb > DIV_RELEASE]
    if fb.size < 2 or clock.size < 2 * DIV_RATIO:
        raise FitError("divider run lacks fb or clock edges after the restart")
    delays = []
    for index in range(2):
        cause = clock[(index + 1) * DIV_RATIO - 1]
        crossing = crossings[crossings <= cause]
        if crossing.size == 0:
            raise FitError("divider clock edge has no oscillator crossing before it")
        delays.append(fb[index] - crossing[-1])
    if max(delays) - min(delays) > 100e-12 or not 0 < min(delays) < 1 / DIV_CLOCK_HZ:
        raise FitError("divider delays disagree or lie outside one clock period: "
                       + ", ".join(f"{d * 1e12:.0f} ps" for d in delays))
    delay = float(np.mean(delays))
    return {"div_t_clk": delay - BRIDGE_DELAY}, {"div_delay_ps": delay * 1e12}


# -----------------------------------------------------------------------------
# Bias
# -----------------------------------------------------------------------------

def bias_deck(header, netlist, vdd):
    points = int(round(BIAS_STOP / BIAS_STEP))
    tail = int(round(0.9 * points))
    lines = [
        "* donar_bias settling from en, with its loads",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd    vdd    0  {vdd}",
        f"vens   ens    0  pulse(0 {vdd} {BIAS_EN:.4e} 100p 100p 10u 20u)",
        "ren    ens    en   50",
        "xbias  en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias",
    ]
    for name in ("osc", "buf1", "buf2", "cp", "vmon"):
        lines += [f"vs{name:<5} ib{name} d{name} 0",
                  f"xd{name:<5} d{name} d{name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    lines += [
        "cmid   vmid   0  171f",
        "",
        ".control",
        "set num_threads=1",
        f"tran {BIAS_STEP} {BIAS_STOP} 0 {BIAS_STEP}",
        "linearize",
        f"let ifinal = mean(i(vsosc)[{tail},{points}])",
        f"let vfinal = mean(v(vmid)[{tail},{points}])",
        f"let lofinal = mean(v(vreflo)[{tail},{points}])",
        f"let hifinal = mean(v(vrefhi)[{tail},{points}])",
        "let outside = (abs(i(vsosc) - ifinal) gt 0.02*abs(ifinal)) + (abs(v(vmid) - vfinal) gt 5m)",
        "let last = vecmax((outside gt 0) * time)",
        'echo "bias $&last $&ifinal $&vfinal $&lofinal $&hifinal"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_bias(output):
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["bias"]:
            try:
                last, current, vmid, vlow, vhigh = (float(f) for f in fields[1:6])
            except ValueError:
                raise FitError(f"bias run gave an unreadable line: {line}") from None
            break
    else:
        raise FitError("bias run gave no result")
    if current < 5e-6 or not BIAS_EN < last < 0.8 * BIAS_STOP:
        raise FitError(f"bias outputs dead or unsettled (last outside at {last:.3g} s)")
    settle = last - BIAS_EN
    # first order, 2% at the measured settling time
    return {"tau_bias": settle / math.log(50), "vmid": vmid, "v_low": vlow, "v_high": vhigh}, \
        {"bias_settle_ns": settle * 1e9, "bias_osc_ua": current * 1e6}


# -----------------------------------------------------------------------------
# Whole fit
# -----------------------------------------------------------------------------

def fit_corner(other=True):
    """Measure every block at the corner and return its Fit, and a Fit of the oscillator
    alone at the other temperature extreme when other is set."""
    header, netlist, folder, vdd = ngspice.corner()
    params = {"vdd": vdd}
    residuals = {}

    bias_params, bias_figures = fit_bias(ngspice.run(bias_deck(header, netlist, vdd), folder, "fit_bias"))
    params.update(bias_params)
    residuals.update(bias_figures)

    # donar_bias feeds the oscillator's bench, so its table is taken against the ladder's vmid.
    table = vco.timed("fit_osc", oscillator_grid(vdd), vdd / 2)
    osc_params, osc_residuals = fit_oscillator(table, bias_params["vmid"])
    params.update(osc_params)
    residuals.update(osc_residuals)

    # whole vctrl node over the tracker window at the 1.0 GHz code
    code, _ = lock_point(Fit(params), 1e9)
    window = (params["v_low"], params["vmid"], params["v_high"])
    node_params, node_residual = measure_node(header, netlist, folder, vdd, code, window, name="fit_node")
    params.update(node_params)
    residuals["fit_node_pct"] = node_residual

    pump_params, pump_residuals = fit_pump(ngspice.run(pump_deck(header, netlist, vdd), folder, "fit_pump"),
                                           vdd, params["r"])
    params.update(pump_params)
    residuals.update(pump_residuals)

    # The pump's switching charge is taken at the iref of the loop locked at 1.0 GHz, where
    # the loop bench compares the model with the transistors.
    iref = params["beta0"] * Fit(params).current_for(1e9)
    deck, start = detector_deck(header, netlist, vdd, iref)
    pfd_params, pfd_figures = fit_detector(ngspice.run(deck, folder, "fit_pfd"), vdd, start,
                                           pump_params["up_gain"], pump_params["dn_gain"], iref)
    params.update(pfd_params)
    residuals.update(pfd_figures)

    ngspice.run(divider_deck(header, netlist, vdd), folder, "fit_div")
    div_params, div_figures = fit_divider(folder, vdd)
    params.update(div_params)
    residuals.update(div_figures)

    fit = Fit(params, residuals)
    write_params(fit, folder / "donar_pll_model.param", os.environ.get("SIGNOFF_CORNER", "this corner"))

    stale = None
    if other:
        celsius = other_temperature(float(os.environ.get("SIGNOFF_TEMP", "27")))
        with temperature(celsius, folder):
            header_other = os.environ["SIGNOFF_HEADER"]
            output = ngspice.run(bias_deck(header_other, netlist, vdd), folder, "fit_bias_other")
            bias_other, _ = fit_bias(output)
            vmid_other = round(bias_other["vmid"], 6)
            table = vco.simulate("fit_osc_other", [(c, vmid_other) for c in OTHER_CODES], detail=True)
        stale = other_fit(fit, table)
        stale.residuals["other_celsius"] = celsius
    return fit, stale


def other_fit(fit, table):
    """The corner's fit with its band law refitted to a coarse table at another temperature.

    The table is taken with vctrl at vmid, where codes are calibrated, so only the band
    currents and the frequency law move and the V2I slope is kept.
    """
    keys = law_points(table, OTHER_MIN_POINTS, "other-temperature")
    code = np.array([k[0] for k in keys], dtype=float)
    current = np.array([table[k].iref for k in keys]) / BETA0
    hz = np.array([table[k].hz for k in keys])
    if np.any(current <= 0) or np.any(hz <= 0):
        raise FitError("other-temperature table holds a value that is not positive")
    i_bow, i_lsb, i_base = np.polyfit(code, current, 2)
    kappa, alpha, intercept = np.polyfit(np.log(current / I_UNIT), np.log(hz), 2)
    params = dict(fit.params)
    params.update({"i_base": float(i_base), "i_lsb": float(i_lsb), "i_bow": float(i_bow),
                   "alpha": float(alpha), "kappa": float(kappa), "f_unit": float(np.exp(intercept))})
    model = Fit(params).frequency(code, fit.vmid)
    return Fit(params, {"fit_other_f_pct": float(np.max(np.abs(model / hz - 1)) * 100)})
