# =============================================================================
# ripple.py  period jitter at 1.0 GHz under supply ripple
# =============================================================================

import sys

import numpy as np

from donar import duty, measure, ngspice
from donar.measure import MeasureError

# 18 mV is taken as the amplitude (36 mV peak to peak), the harder reading.
RIPPLE_VOLTS   = 18e-3
RIPPLE_HZ      = 20e6

STEPS          = 200
SETTLE         = 10e-9
QUIET_PERIODS  = 40
RIPPLE_CYCLES  = 4


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def periods(t, v, level, after):
    """Rising-edge to rising-edge periods after a start-up time."""
    edges = measure.crossings(t, v, level, rising=True)
    edges = edges[edges >= after]
    if edges.size < 3:
        raise MeasureError("fewer than three edges after start-up")
    return np.diff(edges)


def period_jitter_pp(spans):
    """Longest less shortest period."""
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 1 or spans.size < 2:
        raise MeasureError("period jitter needs two or more periods")
    if not np.all(np.isfinite(spans)) or np.any(spans <= 0):
        raise MeasureError("a period is not a positive number")
    return float(spans.max() - spans.min())


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def held_run(header, netlist, folder, vdd, code, vctrl, ripple, stop, name):
    """The chain with vctrl left on the loop filter and the supply as given."""
    step = 1 / (STEPS * duty.TARGET)
    control = "\n".join([
        duty.set_code(code, vdd),
        "save v(clk_out) v(vdd) v(vctrl)",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.wrdata v(clk_out) v(vdd) v(vctrl)",
    ])
    deck = duty.chain(header, netlist, vdd, control, ripple=ripple, vctrl_hold=vctrl)
    ngspice.run(deck, folder, name)
    time, waves = measure.read_wrdata(folder / f"{name}.wrdata", ["out", "vdd", "vctrl"])
    spans = periods(time, waves["out"], vdd / 2, SETTLE)
    late = time >= SETTLE
    return {
        "jitter": period_jitter_pp(spans),
        "periods": spans.size,
        "f_hz": 1 / float(np.mean(spans)),
        "supply": measure.tone_amplitude(time, waves["vdd"], RIPPLE_HZ, SETTLE) if ripple else 0.0,
        "vctrl_pp": float(np.ptp(waves["vctrl"][late])),
    }


def main():
    header, netlist, folder, vdd = ngspice.corner()
    code, vctrl, _ = duty.tune(header, netlist, folder, vdd)

    # The quiet run reads the jitter that the integration itself leaves, against which the
    # ripple figure is judged.
    quiet = held_run(header, netlist, folder, vdd, code, vctrl, None,
                     SETTLE + (QUIET_PERIODS + 1.5) / duty.TARGET, "quiet")
    rippled = held_run(header, netlist, folder, vdd, code, vctrl, (RIPPLE_VOLTS, RIPPLE_HZ),
                       SETTLE + RIPPLE_CYCLES / RIPPLE_HZ, "ripple")

    figures = [
        ("period_jitter_pp_ps", rippled["jitter"] * 1e12),
        ("quiet_jitter_pp_ps", quiet["jitter"] * 1e12),
        ("periods", rippled["periods"]),
        ("f_mhz", rippled["f_hz"] / 1e6),
        ("supply_ripple_mv", rippled["supply"] * 1e3),
        ("vctrl_ripple_pp_mv", rippled["vctrl_pp"] * 1e3),
        ("band_code", code),
        ("vctrl_v", vctrl),
        ("cpu_s", ngspice.cpu_seconds()),
    ]
    ngspice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (duty.BenchError, MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
