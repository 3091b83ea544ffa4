# =============================================================================
# dac.py  band DAC step across its MSB
# =============================================================================

import sys

from donar import ngspice
from donar.measure import MeasureError, msb_step_lsb
from donar.vco import BenchError, bias_fed_ring

MSB = 32
CODES = range(MSB - 2, MSB + 2)
SETTLE = 5
PERIODS = 6

# Every code shares one step and one stop time, so that the small steps between codes carry no
# difference of time step. The stop holds SETTLE + PERIODS cycles down to 0.55 GHz, below the
# slowest corner's code 30.
STEP = 1 / (50 * 1.6e9)
STOP = 20e-9


def deck(header, netlist, vdd):
    lines = [
        "* donar_osc band DAC step across the MSB",
        f".include {header}",
        f".include {netlist}",
        "",
    ]
    lines += bias_fed_ring(vdd, CODES[0], f"{vdd}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
    ]
    for code in CODES:
        lines += ngspice.band_alters(code, vdd)
        lines += [
            f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
            "let diff = v(outp) - v(outn)",
            f"meas tran start when diff=0 rise={SETTLE}",
            f"meas tran end when diff=0 rise={SETTLE + PERIODS}",
            f'echo "code {code} $&start $&end"',
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    """Frequency at each code from the echoed lines of the run; a missing or garbled line fails."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "code":
            continue
        try:
            code, start, end = int(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise BenchError(f"measure failed: {line}") from None
        if not end > start > 0:
            raise BenchError(f"no whole cycles at code {code}: {line}")
        found[code] = PERIODS / (end - start)
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BenchError(f"no result for code {missing[0]}")
    return found


def main():
    header, netlist, folder, vdd = ngspice.corner()
    found = parse(ngspice.run(deck(header, netlist, vdd), folder, "codes"))
    figures = [(f"f_code{code}_mhz", found[code] / 1e6) for code in CODES]
    figures += [
        ("msb_step_lsb", msb_step_lsb(found, MSB)),
        ("cpu_s", ngspice.cpu_seconds()),
    ]
    ngspice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"dac: {error}", file=sys.stderr)
        sys.exit(1)
