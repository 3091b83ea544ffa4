# =============================================================================
# vco.py  oscillator band table, range, overlap, gain and iref
# =============================================================================

import csv
import sys
from collections import namedtuple

import numpy as np

from donar import loads, ngspice
from donar.measure import (MeasureError, alpha_gm, crossings, frequency_settling, loop_products,
                           nearest_codes, overlap_pct, read_wrdata)

CODES = range(64)
BAND_EDGES = (0.5, 1.3)
KVCO_VOLTS = (0.55, 1.25)
PRODUCT_VOLTS = (0.6, 0.9, 1.2)
DELTA = 0.05
TARGET_HZ = 1.0e9
REFERENCE_HZ = 100e6
RATIOS = range(6, 11)

SETTLE = 4
PERIODS = 4
STEPS = 50
FAST = 1.15
SLOW = 0.8

EN_AT = 10e-9
EN_STOP = 500e-9
FINAL_STOP = 40e-9
TOLERANCE = 0.005

# A run's result at one (code, vctrl). Without detail only hz is measured and the rest are None.
Point = namedtuple("Point", "hz idd high low swing iref")


class BenchError(RuntimeError):
    pass


def window(vdd):
    """vctrl at the tracker window's low end, at vmid and at its high end (the bias ladder's taps)."""
    return vdd / 3, vdd / 2, 2 * vdd / 3


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def typical(code, volts, vmid):
    """Typical frequency of a point, with f following the tail current to the power 0.54.

    The tail current counts 2 uA DAC units: eight of base, the code, and the V2I at about 24 uS.
    """
    units = 8 + code + 12 * (volts - vmid)
    return 165e6 * max(units, 1.0) ** 0.54


def timing(point, vmid, expected=None, shared=False):
    """Time step and stop time of one point, from an expected frequency or a typical one.

    An expected frequency may be off by FAST or SLOW and the run still has STEPS steps in a cycle
    and SETTLE + PERIODS whole cycles. Without one, the typical frequency is used with room for
    any corner. With shared, every point of a code takes the step of the code's fastest point, so
    that slopes between its points carry no difference of time step.
    """
    if expected is None:
        fast, slow, estimate = 1.3, 0.6, {point: typical(*point, vmid)}
    else:
        fast, slow, estimate = FAST, SLOW, expected
    top = estimate[point]
    if shared:
        top = max(hz for (code, _), hz in estimate.items() if code == point[0])
    return 1 / (STEPS * fast * top), (SETTLE + PERIODS + 1.5) / (slow * estimate[point])


def outside_loads(supply, vss, iref):
    """The clock spine, the divider's clock input and the pump's and monitor's bias inputs."""
    return [
        f"cclk  clk_out {vss} 60f",
        *loads.divider_clock("div_in", supply, vss),
        *loads.pump_inputs("ibcp", iref, "vmid", vss),
        *loads.monitor_input("ibvmon", vss),
    ]


def deck(points, header, netlist, vdd, detail, expected=None, shared=False):
    lines = [
        "* donar_osc band sweep",
        f".include {header}",
        f".include {netlist}",
        "",
        "* oscillator on a supply of its own, bias and buffers on another",
        f"vdd     vdd     0  {vdd}",
        f"vddbuf  vddbuf  0  {vdd}",
        "vss     vss     0  0",
        f"vctrl   vctrl   0  {window(vdd)[1]}",
        f"ven     en      0  {vdd}",
    ]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(6)]
    lines += [
        "",
        "xbias en    ibias ibclk ibdiv ibcp ibvmon vmid vreflo vrefhi vddbuf vss donar_bias",
        "vsosc ibias ibosc 0",
        "xosc  vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd vss donar_osc",
        "xclk  outp outn ibclk clk_out vddbuf vss donar_outbuf",
        "xdiv  outp outn ibdiv div_in  vddbuf vss donar_outbuf",
        "viref iref iref_pump 0",
        *outside_loads("vddbuf", "vss", "iref_pump"),
        "",
        "* differential kick so that the ring leaves its balanced operating point at once",
        ".ic v(outp)=1.5 v(outn)=1.0",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
    ]
    for code, volts in points:
        step, stop = timing((code, volts), window(vdd)[1], expected, shared)
        lines += ngspice.band_alters(code, vdd)
        lines += [
            f"alter vctrl dc={volts}",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "let diff = v(outp) - v(outn)",
            f"meas tran start when diff=0 rise={SETTLE}",
            f"meas tran end when diff=0 rise={SETTLE + PERIODS}",
            "let span = end - start",
        ]
        if detail:
            # Averages and extremes over the same whole cycles as the period. The supply
            # current counts the reference current that the oscillator takes from donar_bias.
            window_args = "from=$&start to=$&end"
            lines += [
                "let supply = i(vdd) - i(vsosc)",
                f"meas tran idd avg supply {window_args}",
                f"meas tran high max v(outp) {window_args}",
                f"meas tran low min v(outp) {window_args}",
                f"meas tran top max diff {window_args}",
                f"meas tran bottom min diff {window_args}",
                f"meas tran iref avg i(viref) {window_args}",
                f'echo "point {code} {volts:.6g} $&span $&idd $&high $&low $&top $&bottom $&iref"',
            ]
        else:
            lines.append(f'echo "point {code} {volts:.6g} $&span"')
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_fed_ring(vdd, code, enable):
    """The oscillator with both buffers and their loads, fed by donar_bias, vctrl on the bias
    ladder's vmid, en from a source through 50 ohm and the band code from six sources."""
    lines = [
        f"vdd     vdd     0  {vdd}",
        "vss     vss     0  0",
        f"vens    ens     0  {enable}",
        "ren     ens     en  50",
    ]
    lines += [f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)]
    lines += [
        "",
        "xbias en    ibosc ibclk ibdiv ibcp ibvmon vmid vreflo vrefhi vdd vss donar_bias",
        "xosc  vmid vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn iref vdd vss donar_osc",
        "xclk  outp outn ibclk clk_out vdd vss donar_outbuf",
        "xdiv  outp outn ibdiv div_in  vdd vss donar_outbuf",
        *outside_loads("vdd", "vss", "iref"),
        "",
        ".ic v(outp)=1.5 v(outn)=1.0",
    ]
    return lines


def enable_deck(header, netlist, vdd, code, step, stop, rising):
    """The bias-fed oscillator with en rising at EN_AT or held high from the operating point."""
    enable = f"pwl(0 0 {EN_AT:.4g} 0 {EN_AT + 100e-12:.4g} {vdd})" if rising else f"{vdd}"
    lines = [
        "* donar_osc frequency settling from en",
        f".include {header}",
        f".include {netlist}",
        "",
    ]
    lines += bias_fed_ring(vdd, code, enable)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {'rising' if rising else 'held'}.wrdata v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_edges(path):
    time, waves = read_wrdata(path, ["outp", "outn"])
    return crossings(time, waves["outp"] - waves["outn"], 0.0)


def enable_settling(code, expected):
    """Time from en until the frequency at the code stays within TOLERANCE of its settled value,
    and the error left over the last eight cycles of the run, in percent."""
    header, netlist, folder, vdd = ngspice.corner()
    step = 1 / (STEPS * FAST * expected)
    ngspice.run(enable_deck(header, netlist, vdd, code, step, FINAL_STOP, False), folder, "held")
    held = ring_edges(folder / "held.wrdata")
    held = held[held > SETTLE / expected]
    if held.size < 3 * PERIODS:
        raise BenchError(f"the ring held on gave {held.size} edges after its first cycles")
    final = (held.size - 1) / (held[-1] - held[0])
    ngspice.run(enable_deck(header, netlist, vdd, code, step, EN_STOP, True), folder, "rising")
    edges = ring_edges(folder / "rising.wrdata")
    settle = frequency_settling(edges, final, TOLERANCE, EN_AT)
    last = 8 / (edges[-1] - edges[-9]) / final - 1
    return settle, 100 * last


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def parse(output, points, detail):
    """Point results from the echoed lines of a run; a missing or garbled line fails."""
    results = {}
    width = 7 if detail else 1
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        try:
            key = (int(fields[1]), round(float(fields[2]), 6))
            values = [float(field) for field in fields[3:]]
        except (ValueError, IndexError):
            raise BenchError(f"measure failed: {line}") from None
        if len(values) != width or not values[0] > 0:
            raise BenchError(f"measure failed at code {key[0]}, vctrl {key[1]} V: {line}")
        if detail:
            span, idd, high, low, top, bottom, iref = values
            results[key] = Point(PERIODS / span, idd, high, low, top - bottom, iref)
        else:
            results[key] = Point(PERIODS / values[0], None, None, None, None, None)
    wanted = [(code, round(volts, 6)) for code, volts in points]
    missing = [point for point in wanted if point not in results]
    if missing:
        raise BenchError(f"no result for {len(missing)} points, first code {missing[0][0]} at {missing[0][1]} V")
    return {point: results[point] for point in wanted}


def simulate(name, points, detail=False, expected=None, shared=False):
    """Frequency at each (code, vctrl) point, with supply current, swing and iref when detailed.

    donar_bias feeds the oscillator and its buffers, and vmid is its ladder's. expected maps every
    point to a frequency estimate in Hz, which sets its time step and length; shared gives every
    point of a code one time step. Keys of the result are rounded to 6 decimal places of vctrl.
    """
    header, netlist, folder, vdd = ngspice.corner()
    output = ngspice.run(deck(points, header, netlist, vdd, detail, expected, shared), folder, name)
    return parse(output, points, detail)


def timed(name, points, vmid, detail=True):
    """simulate() with every point timed from the corner's speed, read at the DAC's two ends.

    The typical law alone leaves room for any corner (1.3 times faster, 0.6 times slower), so
    a run timed from it holds about 1.5 times the time steps of one timed from the speed.
    """
    ends = [(0, round(vmid, 6)), (63, round(vmid, 6))]
    found = simulate(f"{name}_speed", ends)
    speed = np.sqrt(np.prod([found[point].hz / typical(*point, vmid) for point in ends]))
    return simulate(name, points, detail=detail,
                    expected={point: speed * typical(*point, vmid) for point in points})


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def gain_points(codes, centres, offsets=(-DELTA, 0.0, DELTA)):
    """Points for a central-difference slope at each centre of each code, with the centre itself."""
    return {(code, round(volts + offset, 6)) for code in codes for volts in centres for offset in offsets}


def main():
    _, _, folder, vdd = ngspice.corner()
    low, vmid, high = window(vdd)
    band_volts = (BAND_EDGES[0], round(vmid, 6), BAND_EDGES[1])

    # The band table, timed from the corner's speed at the two ends of the DAC
    bands = timed("bands", [(code, volts) for code in CODES for volts in band_volts], vmid)
    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_mhz", "iref_ua"])
        for (code, volts), point in sorted(bands.items()):
            writer.writerow([code, volts, f"{point.hz / 1e6:.3f}", f"{point.iref * 1e6:.3f}"])

    f_low = np.array([bands[(code, band_volts[0])].hz for code in CODES])
    f_mid = np.array([bands[(code, band_volts[1])].hz for code in CODES])
    f_high = np.array([bands[(code, band_volts[2])].hz for code in CODES])
    code = nearest_codes(f_mid, [TARGET_HZ])[0]
    ratio_codes = dict(zip(RATIOS, nearest_codes(f_mid, [n * REFERENCE_HZ for n in RATIOS])))

    # Gain points in a run of their own, timed from the band table of their code
    centres = [round(v, 6) for v in (low, vmid, high)]
    wanted = (gain_points([code], centres) | gain_points([code], KVCO_VOLTS, (-DELTA, DELTA))
              | gain_points(ratio_codes.values(), PRODUCT_VOLTS))
    expected = {(c, v): float(np.interp(v, band_volts, [f_low[c], f_mid[c], f_high[c]])) for c, v in wanted}
    points = simulate("gain", sorted(wanted), detail=True, expected=expected, shared=True)

    def slope(c, volts):
        plus, minus = points[(c, round(volts + DELTA, 6))], points[(c, round(volts - DELTA, 6))]
        return (plus.hz - minus.hz) / (2 * DELTA)

    gain_low, gain_high = (slope(code, v) for v in KVCO_VOLTS)
    gain_mid = slope(code, centres[1])
    at_code = [points[(code, v)] for v in centres]
    alphas = [alpha_gm(slope(code, v), p.iref, p.hz) for v, p in zip(centres, at_code)]

    rows = [(n, slope(c, v), points[(c, v)].iref) for n, c in ratio_codes.items() for v in PRODUCT_VOLTS]
    products = loop_products(rows)
    detail = bands[(code, centres[1])]

    figures = [
        ("f_low_mhz", f_low[0] / 1e6),
        ("f_high_mhz", f_high[-1] / 1e6),
        ("overlap_pct", overlap_pct(f_low, f_high)),
        ("swing_code0_v", bands[(0, band_volts[0])].swing),
        ("swing_code63_v", bands[(63, band_volts[2])].swing),
        ("code_1ghz", code),
        ("f_code_1ghz_mhz", f_mid[code] / 1e6),
        ("kvco_low_mhz_per_v", gain_low / 1e6),
        ("kvco_mid_mhz_per_v", gain_mid / 1e6),
        ("kvco_high_mhz_per_v", gain_high / 1e6),
        ("kvco_low_ratio", gain_low / gain_mid),
        ("kvco_high_ratio", gain_high / gain_mid),
        ("iref_low_ua", at_code[0].iref * 1e6),
        ("iref_mid_ua", at_code[1].iref * 1e6),
        ("iref_high_ua", at_code[2].iref * 1e6),
        ("alpha_gm_low_us", alphas[0] * 1e6),
        ("alpha_gm_mid_us", alphas[1] * 1e6),
        ("alpha_gm_high_us", alphas[2] * 1e6),
        ("alpha_gm_low_ratio", alphas[0] / alphas[1]),
        ("alpha_gm_high_ratio", alphas[2] / alphas[1]),
        ("product_min", products["min"]),
        ("product_max", products["max"]),
        ("product_min_n6_7", products["min_low_ratios"]),
        ("product_min_n8_10", products["min_high_ratios"]),
    ]
    figures += [(f"code_n{n}", c) for n, c in ratio_codes.items()]
    settle, left = enable_settling(code, f_mid[code])
    figures += [("settle_ns", settle * 1e9), ("settle_left_pct", left)]
    figures += [
        ("osc_power_mw", -detail.idd * vdd * 1e3),
        ("out_cm_v", (detail.high + detail.low) / 2),
        ("out_swing_v", detail.high - detail.low),
        ("cpu_s", ngspice.cpu_seconds()),
    ]
    ngspice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ngspice.SimulationError, KeyError, OSError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
