# =============================================================================
# vco.py  oscillator band table, range, overlap and gain
# =============================================================================

import csv
import sys

import numpy as np

from donar import ngspice
from donar.measure import MeasureError, kvco, overlap_pct

CODES = range(64)
BAND_VOLTS = (0.5, 0.9, 1.3)
GAIN_VOLTS = (0.5, 0.55, 0.6, 0.85, 0.9, 0.95, 1.2, 1.25, 1.3)
VMID = 0.9
IBIAS = 20e-6
TARGET_HZ = 1.0e9

SETTLE = 4
PERIODS = 4
STEPS = 50


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def typical_guess(code):
    """Rough typical frequency of a code, which sets the time step and the run length."""
    return 400e6 + 19e6 * code


def deck(points, header, netlist, vdd, detail):
    lines = [
        "* donar_osc band sweep",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd     vdd     0  {vdd}",
        f"vddbuf  vddbuf  0  {vdd}",
        "vss     vss     0  0",
        f"vctrl   vctrl   0  {VMID}",
        f"vmid    vmid    0  {VMID}",
        f"ven     en      0  {vdd}",
        f"ibosc   vdd     ibosc   {IBIAS}",
        f"ibclk   vddbuf  ibclk   {IBIAS}",
        f"ibdiv   vddbuf  ibdiv   {IBIAS}",
    ]
    lines += [f"vband{bit} band{bit} 0 0" for bit in range(6)]
    lines += [
        "",
        "xosc  vctrl vmid band5 band4 band3 band2 band1 band0 ibosc en outp outn vdd vss donar_osc",
        "xclk  outp outn ibclk clk_out vddbuf vss donar_outbuf",
        "xdiv  outp outn ibdiv div_in  vddbuf vss donar_outbuf",
        "cclk  clk_out vss 60f",
        "xload div_in div_load vddbuf vss load_inverter",
        "",
        ".subckt load_inverter a y vdd vss",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".ends",
        "",
        "* differential kick so that the ring leaves its balanced operating point at once",
        ".ic v(outp)=1.5 v(outn)=1.0",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
    ]
    for code, volts in points:
        # The run must hold SETTLE + PERIODS cycles at the slowest corner, taken as 0.6 of typical.
        step = 1 / (STEPS * typical_guess(code))
        stop = (SETTLE + PERIODS + 1.5) / (0.6 * typical_guess(code))
        lines += [f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += [
            f"alter vctrl dc={volts}",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            "let diff = v(outp) - v(outn)",
            f"meas tran span trig diff val=0 rise={SETTLE} targ diff val=0 rise={SETTLE + PERIODS}",
        ]
        if detail:
            lines += [
                f"meas tran idd avg i(vdd) from={stop / 2:.4g}",
                f"meas tran high max v(outp) from={stop / 2:.4g}",
                f"meas tran low min v(outp) from={stop / 2:.4g}",
                f'echo "point {code} {volts} $&span $&idd $&high $&low"',
            ]
        else:
            lines.append(f'echo "point {code} {volts} $&span"')
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(name, points, detail=False):
    header, netlist, folder, vdd = ngspice.corner()
    output = ngspice.run(deck(points, header, netlist, vdd, detail), folder, name)

    # A measure that fails leaves a field missing or unexpanded, and the point fails here.
    results = {}
    width = 4 if detail else 1
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        key = (int(fields[1]), float(fields[2]))
        try:
            values = [float(field) for field in fields[3:]]
        except ValueError:
            raise BenchError(f"measure failed at code {key[0]}, vctrl {key[1]} V: {line}") from None
        if len(values) != width or values[0] <= 0:
            raise BenchError(f"measure failed at code {key[0]}, vctrl {key[1]} V: {line}")
        results[key] = values
    missing = [point for point in points if point not in results]
    if missing:
        raise BenchError(f"no result for {len(missing)} points, first code {missing[0][0]} at {missing[0][1]} V")
    return {key: [PERIODS / values[0]] + values[1:] for key, values in results.items()}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    _, _, folder, vdd = ngspice.corner()

    bands = simulate("bands", [(code, volts) for code in CODES for volts in BAND_VOLTS])
    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_mhz"])
        for (code, volts), values in sorted(bands.items()):
            writer.writerow([code, volts, f"{values[0] / 1e6:.3f}"])

    f_low = np.array([bands[(code, BAND_VOLTS[0])][0] for code in CODES])
    f_mid = np.array([bands[(code, VMID)][0] for code in CODES])
    f_high = np.array([bands[(code, BAND_VOLTS[-1])][0] for code in CODES])
    code = int(np.argmin(np.abs(f_mid - TARGET_HZ)))

    gain = simulate("gain", [(code, volts) for volts in GAIN_VOLTS], detail=True)
    volts = np.array(GAIN_VOLTS)
    f_gain = np.array([gain[(code, v)][0] for v in GAIN_VOLTS])
    _, idd, high, low = gain[(code, VMID)]

    gain_low, gain_mid, gain_high = (kvco(volts, f_gain, v) for v in (0.55, VMID, 1.25))

    figures = [
        ("f_low_mhz", f_low[0] / 1e6),
        ("f_high_mhz", f_high[-1] / 1e6),
        ("overlap_pct", overlap_pct(f_low, f_high)),
        ("kvco_low_mhz_per_v", gain_low / 1e6),
        ("kvco_mid_mhz_per_v", gain_mid / 1e6),
        ("kvco_high_mhz_per_v", gain_high / 1e6),
        ("kvco_low_ratio", gain_low / gain_mid),
        ("kvco_high_ratio", gain_high / gain_mid),
        ("code_1ghz", code),
        ("f_code_1ghz_mhz", f_mid[code] / 1e6),
        ("osc_power_mw", -idd * vdd * 1e3),
        ("out_cm_v", (high + low) / 2),
        ("out_swing_v", high - low),
        ("cpu_s", ngspice.cpu_seconds()),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ngspice.SimulationError, KeyError, OSError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
