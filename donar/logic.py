# =============================================================================
# logic.py  self-checking bench of donar_ctrl around the loop model
# =============================================================================

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from donar import events, measure, ngspice
from donar.tracking import StoredCodes, shifted

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "donar_pll_model.sp"
COSIM = ROOT / "model" / "donar_ctrl_cosim.sp"
LIBRARY = ROOT / "build" / "cosim" / "donar_ctrl_cosim.so"
OSDI = [ROOT / "build" / "osdi" / f"{path.stem}.osdi" for path in sorted((ROOT / "model").glob("*.va"))]
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
PAUSE = re.compile(r"^\s*(tran )?simulation interrupted\s*$", re.IGNORECASE)

RATIOS = (6, 7, 8, 9, 10)
REF_PERIOD = 10e-9
REF_START = 5e-9
REF_EDGE = 100e-12
INPUT_EDGE = 100e-12
RESET_END = 20e-9
TIME_STEP = 50e-12

# Limits of the specification, checked on the model
WINDOW = 50e-12
HOLD_CYCLES = 16
COLD_LIMIT = 3e-6
RELOCK_LIMIT = 800e-9

# Watchdog response
WATCHDOG_LIMIT = 100e-9

# Counts of the sequencer and the detectors, in reference cycles
BIAS_CYCLES = 20
SETTLE_CYCLES = 6
LOCK_TIMEOUT = 160
RACE_EDGES = 16

# Characterisation points of the oscillator
SEGMENT = 25e-9
SEGMENT_SETTLE = 6e-9
WINDOW_LOW = 0.6
WINDOW_TRACK = 1.25
TRACK_START = 1.24

OUTPUTS = ([f"rdata{b}" for b in range(7, -1, -1)] + [f"band{b}" for b in range(5, -1, -1)]
           + [f"p{b}" for b in range(3, -1, -1)] + [f"icp{b}" for b in range(2, -1, -1)]
           + ["div_rst", "pfd_clr", "hold", "en", "lock", "lol", "cal_fail"])
PROBES = ["xctrl.d_ref_clk", "xctrl.d_fb_clk", "xctrl.d_perr", "xctrl.d_vlo", "xctrl.d_vhi"] \
    + [f"xctrl.q_{name}" for name in OUTPUTS]


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def reference(stop, frequency=None, start=REF_START, gaps=()):
    """(rise, fall) pairs of a 50% reference, frequency(t) in Hz, no rise inside a gap."""
    frequency = frequency or (lambda time: 1.0 / REF_PERIOD)
    edges, time = [], start
    while time < stop:
        for begin, end in gaps:
            if begin <= time < end:
                time = end
        period = 1.0 / frequency(time)
        edges.append((time, time + period / 2))
        time += period
    return edges


@dataclass
class Stimulus:
    stop: float
    ref: list
    mode: list = field(default_factory=lambda: [(0.0, 10)])
    rst: list = field(default_factory=lambda: [(0.0, 0), (RESET_END, 1)])
    enable: list = field(default_factory=lambda: [(0.0, 1)])
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    hold_vctrl_at: float = None
    pin_vctrl_to: float = None

    def ref_falls(self):
        return np.array([fall for _, fall in self.ref])

    def port(self):
        """addr, wdata and we as changes, and the time at which each read is valid."""
        falls = self.ref_falls()
        rises = np.array([rise for rise, _ in self.ref])
        addr, wdata, we, valid = [(0.0, 2)], [(0.0, 0)], [(0.0, 0)], []
        actions = sorted([(t, "w", a, d) for t, a, d in self.writes]
                         + [(t, "r", a, 0) for t, a in self.reads])
        for time, kind, address, data in actions:
            if kind == "r":
                addr.append((time, address))
                index = np.searchsorted(rises, time + 1e-9)
                if index >= rises.size:
                    raise BenchError(f"read at {time:.3g} s has no reference edge after it")
                valid.append((rises[index] + 1e-9, address))
                continue
            index = np.searchsorted(falls, time)
            if index + 1 >= falls.size:
                raise BenchError(f"write at {time:.3g} s has no reference edge after it")
            addr.append((falls[index], address))
            wdata.append((falls[index], data))
            we.append((falls[index], 1))
            we.append((falls[index + 1], 0))
        return addr, wdata, we, valid


def preload(codes, enable_at=0.2e-6):
    """Register writes that store a valid code for each ratio before en, and the enable they need."""
    writes = [(60e-9 + 20e-9 * i, ratio, 0x80 | code) for i, (ratio, code) in enumerate(sorted(codes.items()))]
    return writes, [(0.0, 0), (enable_at, 1)]


def level_points(changes, vdd, bit=0, edge=INPUT_EDGE):
    """PWL points of one bit of a word that changes at the given times."""
    changes = sorted(changes)
    level = lambda value: vdd if (value >> bit) & 1 else 0.0
    points = [(0.0, level(changes[0][1]))]
    for time, value in changes[1:]:
        old = points[-1][1]
        new = level(value)
        if new != old:
            points += [(time, old), (time + edge, new)]
    return points


def reference_points(edges, vdd):
    points = [(0.0, 0.0)]
    half = REF_EDGE / 2
    for rise, fall in edges:
        points += [(rise - half, 0.0), (rise, vdd / 2), (rise + half, vdd),
                   (fall - half, vdd), (fall, vdd / 2), (fall + half, 0.0)]
    return points


def bus_sources(name, changes, width, vdd):
    return "\n".join(f"v{name}{b} {name}{b} 0 {ngspice.pwl(level_points(changes, vdd, b))}"
                     for b in range(width - 1, -1, -1))


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------

def osdi_lines():
    return "\n".join(f"pre_osdi {path}" for path in OSDI)


def pll_pins():
    return ("ref_in clk_out fb perr vlo vhi vctrl band5 band4 band3 band2 band1 band0\n"
            "+ p3 p2 p1 p0 icp2 icp1 icp0 hold div_rst pfd_clr en vdd 0 donar_pll_model")


def loop_deck(title, stimulus, vdd, header, netlist, vcd):
    addr, wdata, we, _ = stimulus.port()
    pin = ""
    if stimulus.hold_vctrl_at is not None:
        gate = f"0.5*(1 + tanh((time - {stimulus.hold_vctrl_at:.6e})/100p))"
        pin = f"""
* vctrl held at the value it had when the pin closes
bsample held 0 i = 1m*(1 - {gate})*(v(held) - v(vctrl))
chold   held 0 1p
bpin    vctrl 0 i = 0.1*{gate}*(v(vctrl) - v(held))
"""
    elif stimulus.pin_vctrl_to is not None:
        pin = f"""
* vctrl pinned through 10 ohm
bpin vctrl 0 i = 0.1*(v(vctrl) - {stimulus.pin_vctrl_to:.4f})
"""
    return f"""* donar logic bench, {title}
.include {header}
.include {netlist}
.include {MODEL}
.include {COSIM}

vsupply vdd 0 {vdd}

* reference through 50 ohm, loaded by the detector and the logic clock pin
vrefsrc refsrc 0 {ngspice.pwl(reference_points(stimulus.ref, vdd))}
rref    refsrc ref_in 50
cref    ref_in 0 10f

* control inputs
vrst rst_n 0 {ngspice.pwl(level_points(stimulus.rst, vdd))}
ven enable 0 {ngspice.pwl(level_points(stimulus.enable, vdd))}
{bus_sources("mode", stimulus.mode, 4, vdd)}
{bus_sources("addr", addr, 4, vdd)}
{bus_sources("wdata", wdata, 8, vdd)}
vwe we 0 {ngspice.pwl(level_points(we, vdd))}

* loop model and logic
xpll {pll_pins()}
xctrl ref_in fb rst_n enable mode3 mode2 mode1 mode0 addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 perr vlo vhi
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ div_rst pfd_clr hold en lock lol cal_fail vdd 0 donar_ctrl_cosim vdd_level={vdd}
{pin}
.control
set num_threads=1
set xtrtol=7
{osdi_lines()}
tran {TIME_STEP} {stimulus.stop:.6e} 0 {TIME_STEP}
eprvcd {" ".join(PROBES)} > {vcd}
.endc
.end
"""


def simulate(deck, folder, name, pauses=0):
    """Run a deck in the work folder, where d_cosim finds its library by the relative path of the model.

    A deck that pauses its run with stop must name how often: each pause prints an interrupt line,
    which is then expected that many times and never otherwise.
    """
    folder = Path(folder).resolve()
    local = folder / "build" / "cosim" / LIBRARY.name
    if not local.exists():
        local.parent.mkdir(parents=True, exist_ok=True)
        local.symlink_to(LIBRARY)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = (result.stdout + result.stderr).splitlines()
    log.write_text(result.stdout + result.stderr)
    stops = sum("condition met: stop" in line for line in output)
    interrupts = [line for line in output if PAUSE.match(line)]
    lines = [line for line in output
             if (ngspice.FAILURE.search(line) and not (pauses and PAUSE.match(line)))
             or "d_cosim failed" in line or "Cannot open" in line]
    if stops != pauses or len(interrupts) != pauses:
        lines.append(f"{stops} pauses and {len(interrupts)} interrupts, {pauses} expected")
    if result.returncode != 0 or lines:
        raise ngspice.SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                                      + "; ".join(lines[:3]) + f"; see {log}")
    return result.stdout


class Trace:
    """Digital waveforms of one loop run."""

    def __init__(self, signals, stimulus):
        missing = [name for name in PROBES if name not in signals]
        if missing:
            raise BenchError("VCD lacks " + ", ".join(missing[:4]))
        self.signals = signals
        self.stimulus = stimulus
        self.ref = signals["xctrl.d_ref_clk"].rises()
        self.fb = signals["xctrl.d_fb_clk"].rises()

    def out(self, name):
        return self.signals[f"xctrl.q_{name}"]

    def bus(self, name, width):
        return events.Bus([self.out(f"{name}{b}") for b in range(width - 1, -1, -1)])

    def band(self, time):
        return self.bus("band", 6).at(time)

    def last_ref_before(self, time):
        index = np.searchsorted(self.ref, time, side="right") - 1
        return self.ref[index] if index >= 0 else -np.inf

    def period(self, time):
        index = np.clip(np.searchsorted(self.ref, time), 1, self.ref.size - 1)
        return float(self.ref[index] - self.ref[index - 1])

    def settled(self, start, stop):
        return events.settled(self.ref, self.fb, self.period(start), WINDOW, HOLD_CYCLES, start, stop)

    def acquisition(self, start, stop):
        """Search windows, the release, its code, the settling and the lock flag between two times."""
        div_rst, hold = self.out("div_rst"), self.out("hold")
        falls = div_rst.falls(start, stop)
        hold_falls = hold.falls(start, stop)
        release = None
        for time in falls:
            if any(abs(time - h) < 1e-9 for h in hold_falls):
                release = float(time)
                break
        windows = [t for t in falls if release is None or t < release - 1e-9]
        result = {"windows": len(windows), "release": release, "code": None,
                  "settled": None, "lock": None}
        if release is not None:
            result["code"] = self.band(release)
            result["settled"] = self.settled(release, stop)
            result["lock"] = self.out("lock").first(1, release, stop)
        return result

    def read(self, address):
        for time, addr in self.stimulus.port()[3]:
            if addr == address:
                return self.bus("rdata", 8).at(time)
        raise BenchError(f"no read of address {address}")

    def reads(self):
        return [(time, addr, self.bus("rdata", 8).at(time)) for time, addr in self.stimulus.port()[3]]


def run_loop(name, stimulus, env):
    vcd = env.folder / f"{name}.vcd"
    deck = loop_deck(name, stimulus, env.vdd, env.header, env.netlist, vcd)
    simulate(deck, env.folder, name)
    return Trace(events.read_vcd(vcd), stimulus)


# -----------------------------------------------------------------------------
# Band table of the model
# -----------------------------------------------------------------------------

@dataclass
class Bands:
    points: dict
    vmid: float

    def f(self, code, vctrl):
        return self.points[(code, round(vctrl, 3))]

    def table(self):
        return np.array([self.f(code, self.vmid) for code in range(64)])

    def at(self, code, vctrl):
        """Frequency of a code at vctrl, on the line through vmid and the tracking point."""
        low, high = self.f(code, self.vmid), self.f(code, WINDOW_TRACK)
        return low + (high - low) * (vctrl - self.vmid) / (WINDOW_TRACK - self.vmid)

    def vctrl(self, code, frequency):
        low, high = self.f(code, self.vmid), self.f(code, WINDOW_TRACK)
        return self.vmid + (frequency - low) * (WINDOW_TRACK - self.vmid) / (high - low)


def band_deck(points, vdd, header, netlist, vcd):
    stop = len(points) * SEGMENT
    band = [(i * SEGMENT, code) for i, (code, _) in enumerate(points)]
    vctrl = [(0.0, points[0][1])]
    for i, (_, voltage) in enumerate(points[1:], 1):
        vctrl += [(i * SEGMENT, vctrl[-1][1]), (i * SEGMENT + INPUT_EDGE, voltage)]
    ratio = "\n".join(f"vp{b} p{b} 0 {vdd if 10 >> b & 1 else 0}" for b in range(4))
    icp = "\n".join(f"vicp{b} icp{b} 0 {vdd if 4 >> b & 1 else 0}" for b in range(3))
    return f"""* donar logic bench, band table of the model
.include {header}
.include {netlist}
.include {MODEL}

vsupply vdd 0 {vdd}
vref ref_in 0 0
{bus_sources("band", band, 6, vdd)}
vctrl vctrl 0 {ngspice.pwl(vctrl)}
{ratio}
{icp}
vhold hold 0 0
vdiv div_rst 0 {vdd}
vclr pfd_clr 0 {vdd}
ven en 0 {vdd}

xpll {pll_pins()}

aclk [%vd(clk_out 0)] [bench_clk] bench_adc
.model bench_adc adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)

.control
set num_threads=1
set xtrtol=7
{osdi_lines()}
tran {TIME_STEP} {stop:.6e} 0 {TIME_STEP}
eprvcd bench_clk > {vcd}
.endc
.end
"""


def measure_bands(points, env, name):
    vcd = env.folder / f"{name}.vcd"
    simulate(band_deck(points, env.vdd, env.header, env.netlist, vcd), env.folder, name)
    clock = events.read_vcd(vcd)["bench_clk"]
    found = {}
    for i, point in enumerate(points):
        rises = clock.rises(i * SEGMENT + SEGMENT_SETTLE, (i + 1) * SEGMENT)
        if rises.size < 4:
            raise BenchError(f"the model gave {rises.size} edges at code {point[0]}, vctrl {point[1]}")
        found[(point[0], round(point[1], 3))] = (rises.size - 1) / (rises[-1] - rises[0])
    return found


def characterise(env):
    vmid = env.vdd / 2
    first = ([(code, vmid) for code in range(64)]
             + [(code, env.vdd) for code in list(range(0, 64, 4)) + [63]]
             + [(0, WINDOW_LOW)])
    bands = Bands(measure_bands(first, env, "bands"), vmid)
    table = bands.table()
    if np.any(np.diff(table) <= 0):
        raise BenchError("the model's bands are not monotonic at vmid")
    tracked = sorted({nearest(table, ratio / REF_PERIOD) + step for ratio in (6, 10) for step in (0, 1, 2)})
    bands.points.update(measure_bands([(code, WINDOW_TRACK) for code in tracked], env, "bands_track"))
    return bands


def nearest(table, target):
    return int(np.argmin(np.abs(np.asarray(table) - target)))


def acceptable(table, code, target, ratio):
    """The code is the nearest, or no further than one VCO period in a 16-cycle race from it."""
    if code is None or not 0 <= code < 64:
        return False
    best = abs(table[nearest(table, target)] - target)
    return abs(table[code] - target) <= best + target / (RACE_EDGES * ratio)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

class Checks:
    def __init__(self):
        self.results = []
        self.figures = {}

    def check(self, name, ok, detail=""):
        self.results.append((name, bool(ok), detail))

    def failures(self):
        return [(name, detail) for name, ok, detail in self.results if not ok]


def ns(time):
    return "none" if time is None else f"{time * 1e9:.1f} ns"


def check_releases(checks, case, trace):
    """Every divider release follows a reference rise by the logic's clock-to-output delay."""
    delays = [t - trace.last_ref_before(t) for t in trace.out("div_rst").falls()]
    late = [d for d in delays if not 0 <= d <= 1.5e-9]
    checks.check(f"{case}.div_rst_on_reference_edge", delays and not late,
                 f"{len(late)} of {len(delays)} releases more than 1.5 ns after a reference rise")


def check_acquisition(checks, case, trace, table, ratio, target, start, stop, limit, searched):
    """A search (or none), a release on the nearest code, settling within limit and a held lock."""
    result = trace.acquisition(start, stop)
    code = result["code"]
    windows = 0 if not searched else (6 if code == 63 else 7)
    checks.check(f"{case}.search_windows", result["windows"] == windows,
                 f"{result['windows']} windows, {windows} expected")
    if searched:
        checks.check(f"{case}.nearest_code", acceptable(table, code, target, ratio),
                     f"code {code}, nearest {nearest(table, target)}")
    settled = result["settled"]
    elapsed = None if settled is None else settled - start
    checks.check(f"{case}.settling", elapsed is not None and elapsed <= limit,
                 f"{ns(elapsed)} against {ns(limit)}")
    lock = result["lock"]
    checks.check(f"{case}.lock_held", lock is not None and trace.out("lock").steady(1, lock, stop),
                 f"lock at {ns(lock)}")
    checks.check(f"{case}.no_lol", trace.out("lol").steady(0, start, stop))
    checks.check(f"{case}.no_cal_fail", trace.out("cal_fail").steady(0, start, stop))
    result["elapsed"] = elapsed
    return result


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def cold_start(env, checks, ratio):
    case = f"cold_{ratio}"
    stop = RESET_END + COLD_LIMIT + 30e-9
    stimulus = Stimulus(stop, reference(stop), mode=[(0.0, ratio)], reads=[(stop - 40e-9, ratio)])
    trace = run_loop(case, stimulus, env)
    target = ratio / REF_PERIOD

    en_rise = trace.out("en").first(1, RESET_END, stop)
    first_window = trace.out("div_rst").falls(RESET_END, stop)
    wait = None if en_rise is None or first_window.size == 0 else first_window[0] - en_rise
    checks.check(f"{case}.bias_and_hold_wait",
                 wait is not None and wait >= (BIAS_CYCLES + SETTLE_CYCLES) * REF_PERIOD,
                 f"first window {ns(wait)} after en")
    checks.check(f"{case}.hold_before_search", en_rise is not None
                 and trace.out("hold").steady(1, RESET_END, first_window[0] if first_window.size else stop))
    check_releases(checks, case, trace)
    result = check_acquisition(checks, case, trace, env.table, ratio, target, RESET_END, stop,
                               COLD_LIMIT, searched=True)
    checks.check(f"{case}.stored_code", trace.read(ratio) == 0x80 | (result["code"] or 0),
                 f"register reads {trace.read(ratio):#04x}")
    checks.check(f"{case}.ratio_and_icp", trace.bus("p", 4).at(stop) == ratio
                 and trace.bus("icp", 3).at(stop) == 4)
    env.cold[ratio] = result["elapsed"]


def euler_sequence(ratios, first):
    """A walk through every ordered pair of ratios once, starting and ending at first."""
    remaining = {a: [b for b in ratios if b != a] for a in ratios}
    stack, walk = [first], []
    while stack:
        node = stack[-1]
        if remaining[node]:
            stack.append(remaining[node].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def relock(env, checks):
    case = "relock"
    calibrate_slot, relock_slot = 2.4e-6, 1.0e-6
    codes = {ratio: nearest(env.table, ratio / REF_PERIOD) for ratio in RATIOS[:-1]}
    writes, enable = preload(codes)
    first_stop = 1.3e-6
    walk = euler_sequence(RATIOS, RATIOS[-1])
    mode = [(0.0, RATIOS[0]), (first_stop, RATIOS[-1])]
    time = first_stop + calibrate_slot
    for ratio in walk[1:]:
        mode.append((time, ratio))
        time += relock_slot
    stop = time
    stimulus = Stimulus(stop, reference(stop), mode=mode, writes=writes, enable=enable)
    trace = run_loop(case, stimulus, env)

    start = check_acquisition(checks, f"{case}.first", trace, env.table, RATIOS[0],
                              RATIOS[0] / REF_PERIOD, enable[1][0], first_stop, first_stop, searched=False)
    checks.check(f"{case}.first.stored_code", start["code"] == codes[RATIOS[0]])
    result = check_acquisition(checks, f"{case}.uncalibrated_{RATIOS[-1]}", trace, env.table, RATIOS[-1],
                               RATIOS[-1] / REF_PERIOD, first_stop, mode[2][0], calibrate_slot,
                               searched=True)
    codes[RATIOS[-1]] = result["code"]
    worst = 0.0
    bounds = [t for t, _ in mode[3:]] + [stop]
    for (start, ratio), end, previous in zip(mode[2:], bounds, walk):
        name = f"{case}.{previous}_to_{ratio}"
        result = check_acquisition(checks, name, trace, env.table, ratio, ratio / REF_PERIOD,
                                   start, end, RELOCK_LIMIT, searched=False)
        checks.check(f"{name}.stored_code", result["code"] == codes[ratio],
                     f"released at {result['code']}, stored {codes[ratio]}")
        elapsed = result["elapsed"]
        worst = max(worst, np.inf if elapsed is None else elapsed)
        env.relock[(previous, ratio)] = elapsed
    check_releases(checks, case, trace)
    checks.figures["relock_worst_ns"] = worst * 1e9


def below_code_zero(env, checks):
    case = "below_code_0"
    ratio = 6
    target = 0.95 * env.table[0]
    period = ratio / target
    expect_lock = target >= env.bands.f(0, WINDOW_LOW)
    stop = RESET_END + 320 * period
    stimulus = Stimulus(stop, reference(stop, lambda t: 1 / period), mode=[(0.0, ratio)])
    trace = run_loop(case, stimulus, env)
    result = trace.acquisition(RESET_END, stop)
    checks.check(f"{case}.code_zero", result["code"] == 0, f"released at {result['code']}")
    lock = result["lock"]
    if expect_lock:
        checks.check(f"{case}.locks", lock is not None and trace.out("lock").steady(1, lock, stop),
                     f"lock at {ns(lock)}")
        checks.check(f"{case}.no_cal_fail", trace.out("cal_fail").steady(0, RESET_END, stop))
    else:
        checks.check(f"{case}.cal_fail", trace.out("cal_fail").at(stop) == 1,
                     "vctrl must sit below the window at this target")


def band_edge(env, checks, phase):
    case = f"band_edge_{phase}"
    ratio = 8
    table = env.table
    code = max(1, nearest(table, ratio / REF_PERIOD))
    target = table[code] - 0.1 * (table[code] - table[code - 1])
    period = ratio / target
    stretch = phase / 4 / table[0]
    stretch_at = RESET_END + 8 * period
    frequency = lambda t: 1 / (period + stretch) if stretch_at <= t < stretch_at + period / 2 else 1 / period
    stop = RESET_END + (BIAS_CYCLES + SETTLE_CYCLES + 7 * 19 + 20) * period + 200e-9
    stimulus = Stimulus(stop, reference(stop, frequency), mode=[(0.0, ratio)])
    trace = run_loop(case, stimulus, env)
    result = trace.acquisition(RESET_END, stop)
    checks.check(f"{case}.code", result["code"] == code,
                 f"released at {result['code']}, target {0.1:.1f} step below code {code}")
    check_releases(checks, case, trace)


def slip(env, checks, percent):
    """Released from the right code with vctrl pinned percent away, so the loop slips cycles."""
    case = f"slip_{percent}pct"
    ratio = 10
    target = ratio / REF_PERIOD
    code = nearest(env.table, target)
    vctrl = env.bands.vctrl(code, target * (1 + percent / 100))
    writes, enable = preload({ratio: code})
    stop = 2.2e-6
    stimulus = Stimulus(stop, reference(stop), mode=[(0.0, ratio)], writes=writes, enable=enable,
                        pin_vctrl_to=vctrl)
    trace = run_loop(case, stimulus, env)
    hold = trace.out("hold")
    release = hold.first(0, enable[1][0], stop)
    checks.check(f"{case}.released_at_stored_code", release is not None and trace.band(release) == code)
    if release is None:
        return
    timeout = hold.first(1, release, stop)
    expected = release + LOCK_TIMEOUT * REF_PERIOD
    checks.check(f"{case}.lock_stays_low", trace.out("lock").steady(0, release, stop))
    checks.check(f"{case}.timeout", timeout is not None and abs(timeout - expected) <= 2 * REF_PERIOD,
                 f"hold again at {ns(timeout)}, {ns(expected)} expected")


def lol_on_slip(env, checks):
    """Locked, then vctrl held and the reference moved 1% so that the loop slips."""
    case = "lol_on_slip"
    ratio = 10
    code = nearest(env.table, ratio / REF_PERIOD)
    writes, enable = preload({ratio: code})
    pin_at, step_at = 1.3e-6, 1.4e-6
    stop = step_at + 0.7e-6
    frequency = lambda t: (1 + 0.01 * (t >= step_at)) / REF_PERIOD
    stimulus = Stimulus(stop, reference(stop, frequency), mode=[(0.0, ratio)], writes=writes,
                        enable=enable, hold_vctrl_at=pin_at, reads=[(stop - 40e-9, ratio)])
    trace = run_loop(case, stimulus, env)
    lock, lol = trace.out("lock"), trace.out("lol")
    checks.check(f"{case}.locked_before", lock.at(pin_at) == 1)
    raised = lol.first(1, step_at, stop)
    checks.check(f"{case}.lol_raised", raised is not None and raised - step_at <= 30 * REF_PERIOD,
                 f"lol {ns(None if raised is None else raised - step_at)} after the step")
    if raised is None:
        return
    checks.check(f"{case}.lock_stays_low", lock.steady(0, raised, stop))
    restarts = trace.out("div_rst").falls(raised, stop)
    checks.check(f"{case}.searched_again", restarts.size >= 2 and trace.out("hold").steady(1, raised + 50e-9, stop),
                 f"{restarts.size} divider restarts after lol")
    checks.check(f"{case}.code_invalidated", trace.read(ratio) & 0x80 == 0,
                 f"register reads {trace.read(ratio):#04x}")


def reference_stop(env, checks):
    case = "reference_stop"
    code = nearest(env.table, 10 / REF_PERIOD)
    writes, enable = preload({10: code})
    halt, restart = 1.35e-6, 1.75e-6
    stop = restart + 1.0e-6
    stimulus = Stimulus(stop, reference(stop, gaps=[(halt, restart)]), mode=[(0.0, 10)],
                        writes=writes, enable=enable, reads=[(stop - 40e-9, 10)])
    trace = run_loop(case, stimulus, env)
    last = trace.last_ref_before(restart - 1e-9)
    lock, lol, hold = trace.out("lock"), trace.out("lol"), trace.out("hold")
    code = trace.band(last)
    checks.check(f"{case}.locked_before", lock.at(last) == 1)
    raised = lol.first(1, last, restart)
    checks.check(f"{case}.watchdog_lol", raised is not None and raised - last <= WATCHDOG_LIMIT,
                 f"lol {ns(None if raised is None else raised - last)} after the last reference rise")
    if raised is not None:
        checks.check(f"{case}.watchdog_flags", lock.steady(0, raised, restart) and hold.steady(1, raised, restart)
                     and lol.steady(1, raised, restart))
    result = trace.acquisition(restart, stop)
    checks.check(f"{case}.relock_without_search", result["windows"] == 0 and result["code"] == code,
                 f"{result['windows']} windows, released at {result['code']}, locked at {code}")
    checks.check(f"{case}.relocked", result["lock"] is not None and lock.steady(1, result["lock"], stop),
                 f"lock at {ns(result['lock'])}")
    checks.check(f"{case}.lol_cleared", lol.at(stop) == 0)
    checks.check(f"{case}.code_kept", trace.read(10) == 0x80 | code, f"register reads {trace.read(10):#04x}")


def reset_in_search(env, checks):
    case = "reset_in_search"
    assert_at, release_at = 0.6e-6, 0.65e-6
    stop = release_at + COLD_LIMIT + 200e-9
    stimulus = Stimulus(stop, reference(stop), mode=[(0.0, 10)],
                        rst=[(0.0, 0), (RESET_END, 1), (assert_at, 0), (release_at, 1)])
    trace = run_loop(case, stimulus, env)
    checks.check(f"{case}.search_running", trace.out("hold").at(assert_at) == 1
                 and trace.out("div_rst").falls(RESET_END, assert_at).size >= 2)
    probe = assert_at + INPUT_EDGE + 1e-9
    expected = {"en": 0, "hold": 1, "div_rst": 1, "pfd_clr": 1, "lock": 0, "lol": 0, "cal_fail": 0}
    wrong = [name for name, value in expected.items() if trace.out(name).at(probe) != value]
    if trace.band(probe) != 0 or trace.bus("p", 4).at(probe) != 10 or trace.bus("icp", 3).at(probe) != 4:
        wrong.append("band, p or icp")
    checks.check(f"{case}.reset_values", not wrong, "wrong: " + ", ".join(wrong))
    check_acquisition(checks, case, trace, env.table, 10, 10 / REF_PERIOD, release_at, stop,
                      COLD_LIMIT, searched=True)


def invalid_mode(env, checks):
    case = "invalid_mode"
    code = nearest(env.table, 8 / REF_PERIOD)
    writes, _ = preload({8: code})
    start, bad, good, stop = 0.4e-6, 1.7e-6, 2.1e-6, 2.35e-6
    mode = [(0.0, 12), (start, 8), (bad, 11), (bad + 0.15e-6, 5), (good, 8)]
    reads = [(0.3e-6, 1), (2.0e-6, 1), (2.3e-6, 1)]
    stimulus = Stimulus(stop, reference(stop), mode=mode, writes=writes, reads=reads)
    trace = run_loop(case, stimulus, env)
    values = [value for _, _, value in trace.reads()]
    checks.check(f"{case}.refused_at_start", trace.out("en").steady(0, 0.0, start) and values[0] == 0x8A,
                 f"mode register {values[0]:#04x}")
    result = check_acquisition(checks, f"{case}.start", trace, env.table, 8, 8 / REF_PERIOD,
                               start, bad, RELOCK_LIMIT + 0.4e-6, searched=False)
    checks.check(f"{case}.start.stored_code", result["code"] == code)
    quiet = (trace.bus("p", 4).changes(bad, stop) == [] and trace.out("hold").steady(0, bad, stop)
             and trace.out("div_rst").steady(0, bad, stop))
    checks.check(f"{case}.refused_in_lock", quiet and trace.out("lock").steady(1, bad, stop))
    checks.check(f"{case}.flagged", values[1] == 0x88, f"mode register {values[1]:#04x}")
    checks.check(f"{case}.flag_cleared", values[2] == 0x08, f"mode register {values[2]:#04x}")


def stale_code(env, checks):
    case = "stale_code"
    ratio = 10
    target = ratio / REF_PERIOD
    rail = [(code, env.bands.f(code, env.vdd)) for code in list(range(0, 64, 4)) + [63]]
    slow = [code for code, f in rail if f < 0.95 * target]
    if not slow:
        raise BenchError("no band stays below the 1.0 GHz target with vctrl at the rail")
    stale = max(slow)
    enable_at = 0.2e-6
    stop = 4.6e-6
    stimulus = Stimulus(stop, reference(stop), mode=[(0.0, ratio)],
                        enable=[(0.0, 0), (enable_at, 1)], writes=[(0.1e-6, ratio, 0x80 | stale)],
                        reads=[(stop - 40e-9, ratio)])
    trace = run_loop(case, stimulus, env)
    hold = trace.out("hold")
    first_release = hold.first(0, enable_at, stop)
    checks.check(f"{case}.released_at_stale_code",
                 first_release is not None and trace.band(first_release) == stale,
                 f"released at {None if first_release is None else trace.band(first_release)}, stale {stale}")
    if first_release is None:
        return
    timeout = hold.first(1, first_release, stop)
    expected = first_release + LOCK_TIMEOUT * REF_PERIOD
    checks.check(f"{case}.timeout", timeout is not None and abs(timeout - expected) <= 2 * REF_PERIOD,
                 f"hold again at {ns(timeout)}, {ns(expected)} expected")
    checks.check(f"{case}.no_lock_on_stale", trace.out("lock").steady(0, first_release, timeout or stop))
    if timeout is None:
        return
    result = check_acquisition(checks, case, trace, env.table, ratio, target, timeout, stop,
                               COLD_LIMIT, searched=True)
    checks.check(f"{case}.stored_fresh_code", trace.read(ratio) == 0x80 | (result["code"] or 0),
                 f"register reads {trace.read(ratio):#04x}")


def tracking(env, checks, ratio, icp=4):
    """Locked with vctrl just above the window, so that the tracker steps the band once."""
    case = f"track_{ratio}" + ("" if icp == 4 else f"_icp{icp}")
    code = nearest(env.table, ratio / REF_PERIOD)
    target = env.bands.at(code, TRACK_START)
    after = env.bands.vctrl(code + 1, target)
    checks.check(f"{case}.setup", after < 1.2 - 0.02, f"vctrl {after:.3f} V predicted after one step")
    others = [m for m in (6, 8, 10) if m != ratio][:2]
    writes, enable = preload({ratio: code, others[0]: 20, others[1]: 40})
    if icp != 4:
        writes.append((writes[-1][0] + 20e-9, 0, icp))
    stop = 12.4e-6
    reads = [(stop - 100e-9, ratio), (stop - 70e-9, others[0]), (stop - 40e-9, others[1])]
    stimulus = Stimulus(stop, reference(stop, lambda t: target / ratio), mode=[(0.0, ratio)],
                        writes=writes, enable=enable, reads=reads)
    trace = run_loop(case, stimulus, env)
    lock = trace.out("lock")
    first = lock.first(1, enable[1][0], stop)
    checks.check(f"{case}.locked", first is not None and first < 1.6e-6, f"lock at {ns(first)}")
    if first is None:
        return
    checks.check(f"{case}.lock_held", lock.steady(1, first, stop))
    checks.check(f"{case}.no_lol", trace.out("lol").steady(0, enable[1][0], stop))
    changes = trace.bus("band", 6).changes(first, stop)
    final = trace.band(stop)
    checks.check(f"{case}.one_step_up", final == code + 1 and len(changes) > 2,
                 f"band {code} to {final}, {len(changes)} band changes")
    values = [value for _, _, value in trace.reads()]
    moved = shifted({ratio: code, others[0]: 20, others[1]: 40}, ratio, code + 1)
    expected = [0x80 | moved[m] for m in (ratio, *others)]
    checks.check(f"{case}.every_code_shifted", values == expected,
                 " ".join(f"{v:#04x}" for v in values) + ", expected "
                 + " ".join(f"{v:#04x}" for v in expected))
    checks.check(f"{case}.back_in_window", trace.signals["xctrl.d_vhi"].steady(0, stop - 300e-9, stop))
    checks.check(f"{case}.icp", trace.bus("icp", 3).at(stop) == icp)
    if changes:
        begin, end = changes[0][0], changes[-1][0]
        window = (trace.ref >= begin) & (trace.ref <= min(end + 0.3e-6, stop))
        _, errors = measure.phase_errors(trace.ref[window], trace.fb, REF_PERIOD)
        perr = trace.signals["xctrl.d_perr"].rises(begin, stop)
        checks.figures[f"{case}_peak_error_ps"] = float(np.max(np.abs(errors))) * 1e12
        checks.figures[f"{case}_perr_flags"] = float(perr.size)
        checks.figures[f"{case}_ramp_us"] = (end - begin) * 1e6


def drift(env, checks):
    """Locked at N = 10 above the window, one step, then the reference drifts up so that a
    second step follows. The stored codes must move in proportion to code plus the base."""
    case = "track_drift"
    ratio = 10
    code = nearest(env.table, ratio / REF_PERIOD)
    first_target = env.bands.at(code, TRACK_START)
    second_target = env.bands.at(code + 1, TRACK_START)
    after = env.bands.vctrl(code + 2, second_target)
    checks.check(f"{case}.setup", env.bands.vctrl(code + 1, first_target) < 1.2 - 0.02 and after < 1.2 - 0.02,
                 f"vctrl {after:.3f} V predicted after two steps")
    stored = {ratio: code, 6: 2, 8: 40, 9: 63}
    writes, enable = preload(stored)
    drift_from, drift_to, stop = 13.4e-6, 16.4e-6, 28.0e-6

    def frequency(time):
        share = min(max((time - drift_from) / (drift_to - drift_from), 0.0), 1.0)
        return (first_target + share * (second_target - first_target)) / ratio

    reads = [(drift_from - 300e-9 + 30e-9 * k, m) for k, m in enumerate(RATIOS)]
    reads += [(stop - 200e-9 + 30e-9 * k, m) for k, m in enumerate(RATIOS)]
    stimulus = Stimulus(stop, reference(stop, frequency), mode=[(0.0, ratio)], writes=writes,
                        enable=enable, reads=reads)
    trace = run_loop(case, stimulus, env)
    lock = trace.out("lock")
    first = lock.first(1, enable[1][0], stop)
    checks.check(f"{case}.locked", first is not None and first < 1.6e-6, f"lock at {ns(first)}")
    if first is None:
        return
    checks.check(f"{case}.lock_held", lock.steady(1, first, stop))
    checks.check(f"{case}.no_lol", trace.out("lol").steady(0, enable[1][0], stop))
    checks.check(f"{case}.two_steps_up", trace.band(drift_from) == code + 1 and trace.band(stop) == code + 2,
                 f"band {code} to {trace.band(drift_from)} to {trace.band(stop)}")

    expected = StoredCodes(stored)
    values = [value for _, _, value in trace.reads()]
    for name, found in (("first", values[:5]), ("second", values[5:])):
        expected.step(ratio, 1)
        codes = expected.codes()
        wanted = [0x80 | codes[m] if m in codes else 0x00 for m in RATIOS]
        checks.check(f"{case}.codes_after_{name}_step", found == wanted,
                     " ".join(f"{v:#04x}" for v in found) + ", expected "
                     + " ".join(f"{v:#04x}" for v in wanted))


def impossible(env, checks):
    case = "cal_impossible"
    ratio = 10
    target = 1.1 * env.bands.f(63, env.vdd)
    period = ratio / target
    stop = RESET_END + 420 * period
    stimulus = Stimulus(stop, reference(stop, lambda t: 1 / period), mode=[(0.0, ratio)])
    trace = run_loop(case, stimulus, env)
    result = trace.acquisition(RESET_END, stop)
    release = result["release"]
    checks.check(f"{case}.top_code", result["code"] == 63 and result["windows"] == 6,
                 f"released at {result['code']} after {result['windows']} windows")
    checks.check(f"{case}.cal_fail", trace.out("cal_fail").at(stop) == 1)
    checks.check(f"{case}.lock_low", trace.out("lock").steady(0, RESET_END, stop))
    checks.check(f"{case}.no_search_after_fail", release is not None
                 and trace.out("div_rst").falls(release + 1e-9, stop).size == 0)


CASES = {
    **{f"cold_{ratio}": (lambda r: lambda env, checks: cold_start(env, checks, r))(ratio) for ratio in RATIOS},
    "relock": relock,
    "below_code_0": below_code_zero,
    **{f"band_edge_{phase}": (lambda k: lambda env, checks: band_edge(env, checks, k))(phase)
       for phase in range(4)},
    **{f"slip_{p}pct": (lambda q: lambda env, checks: slip(env, checks, q))(p) for p in (1, 3, 5)},
    "lol_on_slip": lol_on_slip,
    "reference_stop": reference_stop,
    "reset_in_search": reset_in_search,
    "invalid_mode": invalid_mode,
    "stale_code": stale_code,
    **{f"track_{ratio}": (lambda r: lambda env, checks: tracking(env, checks, r))(ratio) for ratio in (10, 6)},
    "track_6_icp3": lambda env, checks: tracking(env, checks, 6, icp=3),
    "track_drift": drift,
    "cal_impossible": impossible,
}


# -----------------------------------------------------------------------------
# Icarus reset test
# -----------------------------------------------------------------------------

def reset_test(folder, rtl=ROOT / "rtl"):
    """Outputs that are unknown after reset in Icarus; any failure to run raises."""
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv") if path.name != "donar_ctrl_cosim.sv")
    image = Path(folder) / "reset_test.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                                  *sources, str(RESET_TEST)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed: " + compile_run.stderr.strip()[:300])
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (Path(folder) / "reset_test.log").write_text(sim.stdout + sim.stderr)
    match = re.search(r"^unknown_outputs = (\d+)$", sim.stdout, re.MULTILINE)
    if sim.returncode != 0 or not match:
        raise BenchError("the Icarus reset test gave no result")
    return int(match.group(1))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    bands: Bands = None
    table: np.ndarray = None
    cold: dict = field(default_factory=dict)
    relock: dict = field(default_factory=dict)


def main(argv=None):
    parser = argparse.ArgumentParser(description="donar_ctrl closed around the loop model")
    parser.add_argument("cases", nargs="*", help="cases to run (default: all)")
    names = parser.parse_args(argv).cases or list(CASES)
    unknown_cases = [name for name in names if name not in CASES]
    if unknown_cases:
        raise BenchError("no case " + ", ".join(unknown_cases))
    for path in (MODEL, COSIM, LIBRARY, RESET_TEST, *OSDI):
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)} (make all)")

    header, netlist, folder, vdd = ngspice.corner()
    env = Environment(header, netlist, folder, vdd)
    unknown = reset_test(folder)
    env.bands = characterise(env)
    env.table = env.bands.table()

    checks = Checks()
    for name in names:
        before = ngspice.cpu_seconds()
        CASES[name](env, checks)
        print(f"# case {name}: {ngspice.cpu_seconds() - before:.1f} s")

    for ratio, elapsed in sorted(env.cold.items()):
        print(f"# cold start at N = {ratio}: {ns(elapsed)}")
    for (a, b), elapsed in sorted(env.relock.items()):
        print(f"# relock {a} to {b}: {ns(elapsed)}")
    failed = checks.failures()
    for name, detail in failed:
        print(f"failed: {name}" + (f" ({detail})" if detail else ""))
    if env.cold:
        checks.figures["cold_start_worst_ns"] = max(
            (np.inf if v is None else v) for v in env.cold.values()) * 1e9
    for name, value in checks.figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"# {name} not measured: a case did not settle")
    print(f"checks = {len(checks.results)}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
