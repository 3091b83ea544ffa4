# =============================================================================
# duty.py  output duty cycle at 1.0 GHz, oscillator and buffer
# =============================================================================

import sys

import numpy as np

from donar import loads, measure, ngspice
from donar.measure import MeasureError

TARGET         = 1.0e9
COARSE_CODES   = (16, 40)
VCTRL_STEP     = 0.05

PIN_OHMS       = 2e3
PUMP_OHMS      = 1e6
SUPPLY_OHMS    = 1.0

SEARCH_STEPS   = 50
SEARCH_FIRST   = 6
SEARCH_PERIODS = 8

DUTY_STEPS     = 100
DUTY_SETTLE    = 10e-9
DUTY_PERIODS   = 30
TOLERANCE      = 0.003


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Chain deck
# -----------------------------------------------------------------------------

def chain(header, netlist, vdd, control, ripple=None, vctrl_hold=None):
    """Bias, oscillator, both buffers and their loads, as they sit in the PLL.

    With vctrl_hold the control node floats on the loop filter from that voltage; otherwise it is
    set through the pump's output resistance from the source vset, which the control block alters.
    """
    if ripple is None:
        supply = f"vsupply vsupply 0 {vdd}"
    else:
        amplitude, frequency = ripple
        supply = f"vsupply vsupply 0 sin({vdd} {amplitude} {frequency} 0 0 0)"
    lines = [
        "* donar oscillator and output buffer chain",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, enable and band pins",
        supply,
        f"rsupply vsupply vdd {SUPPLY_OHMS}",
        f"ven en_set 0 {vdd}",
        f"ren en_set en {PIN_OHMS}",
    ]
    for b in range(6):
        lines += [f"vband{b} band_set{b} 0 0", f"rband{b} band_set{b} band{b} {PIN_OHMS}"]

    lines += ["", "* control node on the loop filter"]
    if vctrl_hold is None:
        lines += ["vset vset 0 {:.4f}".format(vdd / 2), f"rpump vset vctrl {PUMP_OHMS}"]
    lines += [
        "xlpf  vctrl c1 0 donar_lpf",
        "",
        "* blocks",
        "xbias en ibosc ibbuf1 ibbuf2 ibcp ibvmon vmid vreflo vrefhi vdd 0 donar_bias",
        "xosc  vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd 0 donar_osc",
        "xbout outp outn ibbuf1 clk_out vdd 0 donar_outbuf",
        "xbdiv outp outn ibbuf2 divclk vdd 0 donar_outbuf",
        "",
        "* spine, divider clock input, and the pump's and monitor's inputs",
        "cspine clk_out 0 60f",
        *loads.divider_clock("divclk", "vdd", "0"),
        *loads.pump_inputs("ibcp", "iref", "vmid", "0"),
        *loads.monitor_input("ibvmon", "0"),
        "",
    ]
    start = [f"v(outp)={vdd}", "v(outn)=0"]
    if vctrl_hold is not None:
        start += [f"v(vctrl)={vctrl_hold:.4f}", f"v(c1)={vctrl_hold:.4f}"]
    lines += [
        "* differential kick so that the ring leaves its balanced operating point at once",
        ".ic " + " ".join(start),
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def set_code(code, vdd):
    return "\n".join(ngspice.band_alters(code, vdd))


# -----------------------------------------------------------------------------
# Search for the 1.0 GHz code and control voltage
# -----------------------------------------------------------------------------

def slowest_guess(code):
    """A frequency below that of a code at every corner, which sets the length of its run."""
    return 0.6 * (400e6 + 19e6 * code)


def frequencies(header, netlist, folder, vdd, points, name, fastest, slowest=None):
    """Output frequency at each (code, vctrl), in one run on the same circuit.

    Every run must hold the very same circuit, because the mismatch of each device is drawn
    in the order of the netlist and only the control block may differ between runs.
    """
    step = 1 / (SEARCH_STEPS * fastest)
    control = []
    for index, (code, vctrl) in enumerate(points):
        stop = (SEARCH_FIRST + SEARCH_PERIODS + 2) / (slowest or slowest_guess(code))
        control += [
            set_code(code, vdd),
            f"alter vset dc={vctrl:.5f}",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"meas tran span{index} trig v(clk_out) val={vdd / 2} rise={SEARCH_FIRST} "
            f"targ v(clk_out) val={vdd / 2} rise={SEARCH_FIRST + SEARCH_PERIODS}",
            f"echo point_{index} = $&span{index}",
            "destroy all",
        ]
    output = ngspice.run(chain(header, netlist, vdd, "\n".join(control)), folder, name)
    values = ngspice.figures(output)
    found = {}
    for index, point in enumerate(points):
        span = values.get(f"point_{index}")
        if span is None or not span > 0:
            raise BenchError(f"no frequency at code {point[0]}, vctrl {point[1]:.3f} V")
        found[point] = SEARCH_PERIODS / span
    return found


def nearest_code(found, target=TARGET):
    """Code whose frequency is nearest the target, and whether the target lies between codes."""
    if not found:
        raise MeasureError("no code measured")
    codes = sorted(found)
    freqs = np.array([found[code] for code in codes])
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("a code has no valid frequency")
    best = codes[int(np.argmin(np.abs(freqs - target)))]
    bracketed = freqs.min() <= target <= freqs.max()
    return best, bracketed


def vctrl_for(volts, freqs, target=TARGET):
    """Control voltage for the target frequency from a least-squares line through the points."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 2 or volts.shape != freqs.shape:
        raise MeasureError("vctrl needs two or more points")
    slope, offset = np.polyfit(volts, freqs, 1)
    if not slope > 0:
        raise MeasureError("frequency does not rise with vctrl")
    return float((target - offset) / slope), float(slope)


def tune(header, netlist, folder, vdd):
    """Band code nearest 1.0 GHz at mid window, and the vctrl that gives 1.0 GHz in it."""
    vmid = vdd / 2
    coarse = frequencies(header, netlist, folder, vdd,
                         [(code, vmid) for code in COARSE_CODES], "coarse", fastest=1.6e9)
    guess = measure.band_code(COARSE_CODES, [coarse[(code, vmid)] for code in COARSE_CODES],
                              TARGET)

    # Widen the window of codes until the target lies between two of them.
    found = {}
    window = [guess - 1, guess, guess + 1]
    for attempt in range(3):
        window = [code for code in window if 0 <= code <= 63 and code not in found]
        if not window:
            break
        points = frequencies(header, netlist, folder, vdd, [(code, vmid) for code in window],
                             f"codes{attempt}", fastest=1.25 * TARGET, slowest=0.8 * TARGET)
        found.update({code: f for (code, _), f in points.items()})
        code, bracketed = nearest_code(found)
        if bracketed:
            break
        low, high = min(found), max(found)
        window = [low - 2, low - 1] if found[low] > TARGET else [high + 1, high + 2]
    code, bracketed = nearest_code(found)
    if not bracketed:
        raise BenchError(f"1.0 GHz not reached between codes {min(found)} and {max(found)}")

    volts = [vmid - VCTRL_STEP, vmid + VCTRL_STEP]
    gain = frequencies(header, netlist, folder, vdd, [(code, v) for v in volts], "gain",
                       fastest=1.25 * TARGET, slowest=0.8 * TARGET)
    volts = [volts[0], vmid, volts[1]]
    freqs = [gain[(code, volts[0])], found[code], gain[(code, volts[2])]]
    vctrl, slope = vctrl_for(volts, freqs)
    return code, vctrl, slope


# -----------------------------------------------------------------------------
# Duty cycle run
# -----------------------------------------------------------------------------

def duty_run(header, netlist, folder, vdd, code, vctrl, name):
    step = 1 / (DUTY_STEPS * TARGET)
    stop = DUTY_SETTLE + (DUTY_PERIODS + 1.5) / TARGET
    control = "\n".join([
        set_code(code, vdd),
        f"alter vset dc={vctrl:.5f}",
        "save v(clk_out) v(outp) v(outn)",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.wrdata v(clk_out) v(outp) v(outn)",
    ])
    ngspice.run(chain(header, netlist, vdd, control), folder, name)
    time, waves = measure.read_wrdata(folder / f"{name}.wrdata", ["out", "outp", "outn"])
    out = waves["out"]
    ring = waves["outp"] - waves["outn"]
    return {
        "f_hz": measure.frequency(time, out, vdd / 2, after=DUTY_SETTLE),
        "duty": measure.duty_cycle(time, out, vdd / 2, after=DUTY_SETTLE),
        "ring_duty": measure.duty_cycle(time, ring, 0.0, after=DUTY_SETTLE),
    }


def main():
    header, netlist, folder, vdd = ngspice.corner()
    code, vctrl, slope = tune(header, netlist, folder, vdd)

    # One correction with the measured gain if the final run lands off 1.0 GHz.
    result = duty_run(header, netlist, folder, vdd, code, vctrl, "duty")
    if abs(result["f_hz"] / TARGET - 1) > TOLERANCE:
        vctrl += (TARGET - result["f_hz"]) / slope
        result = duty_run(header, netlist, folder, vdd, code, vctrl, "duty_again")
    if abs(result["f_hz"] / TARGET - 1) > 2 * TOLERANCE:
        raise BenchError(f"duty run at {result['f_hz'] / 1e6:.1f} MHz, not 1.0 GHz")

    figures = [
        ("duty_pct", 100 * result["duty"]),
        ("ring_duty_pct", 100 * result["ring_duty"]),
        ("f_mhz", result["f_hz"] / 1e6),
        ("band_code", code),
        ("vctrl_v", vctrl),
        ("kvco_mhz_per_v", slope / 1e6),
        ("cpu_s", ngspice.cpu_seconds()),
    ]
    ngspice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
