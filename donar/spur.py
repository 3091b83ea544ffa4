# =============================================================================
# spur.py  reference spur at 1.0 GHz from the locked pump ripple
# =============================================================================

import re
import sys

import numpy as np

from donar import loads, ngspice
from donar.measure import MeasureError, band_code, frequency, kvco, read_wrdata, tone_amplitude
from donar.pump_measure import detrended, drift_per_cycle, samples_at, spur_dbc, zero_drift_offset

REF_PERIOD = 10e-9
RATIO = 10
TARGET = RATIO / REF_PERIOD
EDGE = 150e-12
FIRST_REF = 3e-9
CLEAR = 1.5e-9

COARSE_CODES = (16, 40)
FINE_SPAN = 0.1
OSC_STOP = 10e-9
OSC_SETTLE = 5e-9
OSC_STEP = 20e-12

SEARCH_OFFSETS = (0.0, 50e-12)
SETTLE_CYCLES = 2
DRIFT_CYCLES = 3
RIPPLE_CYCLES = 3
RUN_STEP = 20e-12
SAMPLE_BEFORE_REF = 1e-9
STOP_AFTER = 0.5e-9
FORCED = 1e-3
FREE = 1e12


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """Port names of a subcircuit in a netlist file, continuation lines included."""
    text = re.sub(r"\n\+", " ", open(netlist).read())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"{netlist} has no subcircuit {name}")
    return match.group(1).split()


def edges(times, vdd):
    """A PWL clock of 50% duty with 150 ps edges whose rising 50% crossings are at times."""
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at - EDGE / 2, 0.0), (at + EDGE / 2, vdd),
                   (at + REF_PERIOD / 2 - EDGE / 2, vdd), (at + REF_PERIOD / 2 + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def circuit(vdd, code):
    """Bias, detector, pump, filter, window monitor and oscillator with both buffers and the
    divider's clock input.

    Every run uses this same netlist, so a mismatch sample draws the same devices alike.
    """
    bits = "\n".join(f"vband{b} band{b} 0 {vdd if code >> b & 1 else 0}" for b in range(6))
    divider = "\n".join(loads.divider_clock("div_in", "vdd", "0"))
    return f"""vdd    vdd    0  {vdd}
ven    en     0  {vdd}
{bits}
vicp2  icp2   0  {vdd}
vicp1  icp1   0  0
vicp0  icp0   0  0
vhold  hold   0  0

* reference and feedback through 50 ohm
rref   refs   ref  50
rfb    fbs    fb   50
rclr   clrs   clr  50

* vctrl is forced through rforce for the gain runs and left free (1 TOhm) for the lock runs
rforce vforce vctrl  {FORCED}

xosc  vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd 0 donar_osc
xclk  outp outn ibclk clk_out vdd 0 donar_outbuf
xdivb outp outn ibdiv div_in vdd 0 donar_outbuf
cclk  clk_out 0 60f
{divider}
xpfd  ref fb clr up upb dn dnb perr vdd 0 donar_pfd
xperr ref perr vdd 0 0 vdd vdd perrq sky130_fd_sc_hd__dfrtp_1
xcp   up upb dn dnb icp2 icp1 icp0 hold vmid ibcp iref vctrl c1 vdd 0 donar_cp
xlpf  vctrl c1 0 donar_lpf
xvmon vctrl vreflo vrefhi ibvmon vlo vhi vdd 0 donar_vmon
xbias en ibosc ibclk ibdiv ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias
"""


def deck(header, netlist, body, sources, initial, control):
    return f"""* donar reference spur bench
.include {header}
.include {netlist}

{body}
{sources}
.ic {initial}

.control
set num_threads=1
{control}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Oscillator gain at the 1.0 GHz code
# -----------------------------------------------------------------------------

def forced_frequencies(header, netlist, folder, vdd, points, name):
    """Output frequency at each (code, vctrl), with vctrl forced."""
    sources = f"""vforcesrc vforce 0 {points[0][1]}
vrefsrc refs 0 0
vfbsrc  fbs  0 0
vclrsrc clrs 0 {vdd}"""
    steps = ["save v(clk_out)"]
    for index, (code, volts) in enumerate(points):
        steps += ngspice.band_alters(code, vdd)
        steps += [f"alter vforcesrc dc={volts}",
                  f"tran {OSC_STEP} {OSC_STOP} 0 {OSC_STEP}",
                  f"wrdata {name}{index}.wrdata v(clk_out)",
                  "destroy all"]
    body = circuit(vdd, points[0][0])
    ngspice.run(deck(header, netlist, body, sources, "v(outp)=1.5 v(outn)=1.0", "\n".join(steps)),
                folder, name)
    found = {}
    for index, point in enumerate(points):
        time, waves = read_wrdata(folder / f"{name}{index}.wrdata", ["out"])
        found[point] = frequency(time, waves["out"], vdd / 2, after=OSC_SETTLE)
    return found


def lock_point(header, netlist, folder, vdd):
    """The code nearest 1.0 GHz at mid window, the vctrl that gives 1.0 GHz there and Kvco."""
    vmid = vdd / 2
    coarse = forced_frequencies(header, netlist, folder, vdd,
                               [(code, vmid) for code in COARSE_CODES], "coarse")
    guess = band_code(COARSE_CODES, [coarse[(code, vmid)] for code in COARSE_CODES], TARGET)
    if not 1 <= guess <= 62:
        raise MeasureError(f"1.0 GHz lies outside the bands at mid window "
                           f"(code {guess} by the band law)")

    # nearest code at mid window, then its gain about mid window
    codes = [guess - 1, guess, guess + 1]
    middle = forced_frequencies(header, netlist, folder, vdd, [(c, vmid) for c in codes], "codes")
    code = min(codes, key=lambda c: abs(middle[(c, vmid)] - TARGET))
    volts = (vmid - FINE_SPAN, vmid, vmid + FINE_SPAN)
    sides = forced_frequencies(header, netlist, folder, vdd,
                              [(code, volts[0]), (code, volts[2])], "gain")
    rate = np.array([sides[(code, volts[0])], middle[(code, vmid)], sides[(code, volts[2])]])
    if np.any(np.diff(rate) <= 0):
        raise MeasureError(f"code {code} does not tune upward with vctrl")
    vlock = float(np.interp(TARGET, rate, volts, left=np.nan, right=np.nan))
    if np.isnan(vlock):
        raise MeasureError(f"code {code} does not reach 1.0 GHz within {FINE_SPAN} V of vmid")
    return code, vlock, kvco(np.array(volts), rate, vlock)


# -----------------------------------------------------------------------------
# Locked runs
# -----------------------------------------------------------------------------

def locked_run(header, netlist, folder, vdd, code, vlock, offsets, name):
    """Detector, pump and filter from vctrl = c1 = vlock, fb offset from ref by offsets[k].

    The run ends just after the c1 sample ahead of the last reference edge, which is not run.
    """
    ref_times = FIRST_REF + REF_PERIOD * np.arange(len(offsets))
    fb_times = ref_times + np.asarray(offsets)
    stop = ref_times[-1] - SAMPLE_BEFORE_REF + STOP_AFTER
    sources = f"""vforcesrc vforce 0 {vlock:.5f}
vrefsrc refs 0 {edges(ref_times, vdd)}
vfbsrc  fbs  0 {edges(fb_times, vdd)}
vclrsrc clrs 0 pwl(0 {vdd} {CLEAR:.4e} {vdd} {CLEAR + 50e-12:.4e} 0)"""
    initial = f"v(vctrl)={vlock:.5f} v(c1)={vlock:.5f} v(outp)=1.5 v(outn)=1.0"
    control = f"""alter rforce = {FREE}
save v(vctrl) v(c1) @m.xcp.xmnref.msky130_fd_pr__nfet_01v8[id]
tran {RUN_STEP} {stop:.5e} 0 {RUN_STEP}
meas tran iref avg @m.xcp.xmnref.msky130_fd_pr__nfet_01v8[id] from={FIRST_REF:.4e}
echo iref = $&iref
wrdata {name}.wrdata v(vctrl) v(c1)"""
    body = circuit(vdd, code)
    output = ngspice.run(deck(header, netlist, body, sources, initial, control), folder, name)
    iref = ngspice.figures(output).get("iref")
    if iref is None:
        raise MeasureError(f"{name}: no pump reference current")
    time, waves = read_wrdata(folder / f"{name}.wrdata", ["vctrl", "c1"])
    return ref_times, time, waves, iref


def cycle_samples(ref_times, time, wave, first, count):
    marks = ref_times[first:first + count] - SAMPLE_BEFORE_REF
    if marks.size != count:
        raise MeasureError("the run holds too few reference cycles")
    return samples_at(time, wave, marks)


def find_offset(header, netlist, folder, vdd, code, vlock):
    """Static phase offset from the c1 drift at two fb offsets in one run.

    Each block's last c1 sample comes before the next block's first edge, and the run ends just
    after the second block's last sample.
    """
    block = SETTLE_CYCLES + DRIFT_CYCLES
    offsets = [SEARCH_OFFSETS[0]] * block + [SEARCH_OFFSETS[1]] * (block + 1)
    ref_times, time, waves, _ = locked_run(header, netlist, folder, vdd, code, vlock, offsets,
                                           "search")
    drifts = []
    for start in (SETTLE_CYCLES, block + SETTLE_CYCLES):
        drifts.append(drift_per_cycle(cycle_samples(ref_times, time, waves["c1"], start,
                                                    DRIFT_CYCLES + 1)))
    return zero_drift_offset(SEARCH_OFFSETS, drifts)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    header, netlist, folder, vdd = ngspice.corner()
    if "iref" not in subckt_ports(netlist, "donar_osc"):
        raise MeasureError("donar_osc has no iref port to feed the pump")

    code, vlock, gain = lock_point(header, netlist, folder, vdd)
    offset, slope = find_offset(header, netlist, folder, vdd, code, vlock)

    cycles = SETTLE_CYCLES + RIPPLE_CYCLES + 1
    ref_times, time, waves, iref = locked_run(header, netlist, folder, vdd, code, vlock,
                                              [offset] * cycles, "ripple")
    start = ref_times[SETTLE_CYCLES] - SAMPLE_BEFORE_REF
    stop = start + RIPPLE_CYCLES * REF_PERIOD
    window, ripple = detrended(time, waves["vctrl"], start, stop, REF_PERIOD)
    tone = tone_amplitude(window, ripple, 1 / REF_PERIOD)
    residual = drift_per_cycle(cycle_samples(ref_times, time, waves["c1"], SETTLE_CYCLES,
                                             RIPPLE_CYCLES + 1))

    figures = [
        ("ref_spur_dbc", spur_dbc(gain, tone, 1 / REF_PERIOD)),
        ("ripple_pp_mv", 1e3 * float(np.ptp(ripple))),
        ("ripple_tone_mv", 1e3 * tone),
        ("static_offset_ps", 1e12 * offset),
        ("residual_offset_ps", 1e12 * residual / slope),
        ("kvco_mhz_per_v", gain / 1e6),
        ("code_1ghz", code),
        ("vctrl_lock_v", vlock),
        ("iref_ua", 1e6 * iref),
        ("cpu_s", ngspice.cpu_seconds()),
    ]
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
