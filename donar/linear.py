# =============================================================================
# linear.py  charge-pump loop gain, bandwidth, margin and step
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from donar import measure

REFERENCE_HZ = 100e6
RATIOS       = range(6, 11)
TRIMS        = (3, 4, 5)
SCAN         = np.logspace(3, 9, 1201)


class LoopError(ValueError):
    pass


# -----------------------------------------------------------------------------
# One loop
# -----------------------------------------------------------------------------

@dataclass
class Loop:
    """Pump current (A), oscillator gain (Hz/V), ratio and filter, with the detector's
    sampling taken as a delay of half a reference period. g2 is a conductance on vctrl, which
    may be negative where the pump's dummy buffer feeds back."""

    icp: float
    kvco: float
    ratio: int
    r: float
    c1: float
    c2: float
    tref: float = 1 / REFERENCE_HZ
    g2: float = 0.0

    def __post_init__(self):
        values = (self.icp, self.kvco, self.ratio, self.r, self.c1, self.c2, self.tref)
        if not all(np.isfinite(v) and v > 0 for v in values):
            raise LoopError(f"loop values must be finite and positive: {values}")
        if not np.isfinite(self.g2):
            raise LoopError(f"conductance on vctrl must be finite: {self.g2}")

    def filter_polynomials(self, scale=1.0):
        """Numerator and denominator of the filter impedance in s times scale."""
        zero = self.r * self.c1 / scale
        numerator = [zero, 1.0]
        denominator = [self.c2 * zero / scale, (self.c1 + self.c2) / scale + self.g2 * zero, self.g2]
        return numerator, denominator

    def filter_impedance(self, s):
        numerator, denominator = self.filter_polynomials()
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def open_loop(self, hz, delay=True):
        """G at frequencies in Hz; output phase over phase error, divider included."""
        s = 2j * math.pi * np.asarray(hz, dtype=float)
        gain = self.icp * self.kvco * self.filter_impedance(s) / (self.ratio * s)
        return gain * np.exp(-s * self.tref / 2) if delay else gain

    def crossover(self):
        magnitude = np.abs(self.open_loop(SCAN))
        below = np.nonzero(magnitude < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise LoopError("open-loop gain does not cross unity in the scan")
        k = below[0]
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, SCAN[k - 1], SCAN[k])

    def phase_margin(self, delay=True):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover(), delay)))

    def closed_loop(self, hz):
        gain = self.open_loop(hz)
        return gain / (1 + gain)

    def bandwidth(self):
        """Highest frequency at which the closed loop falls through -3 dB."""
        magnitude = np.abs(self.closed_loop(SCAN))
        above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
        if above.size == 0 or above[-1] == SCAN.size - 1:
            raise LoopError("closed loop does not fall through -3 dB in the scan")
        k = above[-1]
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2),
                               SCAN[k], SCAN[k + 1])

    def peaking_db(self):
        return float(20 * np.log10(np.max(np.abs(self.closed_loop(SCAN)))))

    def step_errors(self, step, cycles):
        """fb minus reference at each reference edge after the reference moves `step` seconds
        early, from the error transfer 1/(1 + G) with a third-order Pade delay."""
        # Time runs in reference periods, so that the coefficients stay near 1.
        tau = 0.5
        scale = self.tref
        pade_num = [-tau ** 3 / 120, tau ** 2 / 10, -tau / 2, 1.0]
        pade_den = [tau ** 3 / 120, tau ** 2 / 10, tau / 2, 1.0]
        numerator, denominator = self.filter_polynomials(scale)
        gain = self.icp * self.kvco / self.ratio * scale

        # G = gain Zn(s) D(s) / (s Zd(s))
        forward = np.polymul(gain * np.array(numerator), pade_num)
        loop = np.polymul(np.polymul([1.0, 0.0], denominator), pade_den)
        cycles_axis = np.arange(cycles, dtype=float)
        _, response = signal.step((loop, np.polyadd(loop, forward)), T=cycles_axis)
        return cycles_axis * self.tref, step * response


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def step_figures(times, errors, window=50e-12, hold=16):
    """Settling time to the window and overshoot of a step's error sequence."""
    settle = measure.settling_time(times, errors, window, hold, start=times[0])
    return settle, measure.overshoot_pct(errors)


def loop_at(fit, code, vctrl, ratio, trim=4):
    """The fitted loop at one band code, vctrl, ratio and icp trim."""
    return Loop(float(fit.pump_current(code, vctrl, trim)), float(fit.kvco(code, vctrl)), ratio,
                fit.r, fit.c1, fit.c2, g2=fit.params.get("g2", 0.0))


def sweep(fit, codes, window, trims=TRIMS, ratios=RATIOS):
    """Bandwidth and margin of the loop locked at every ratio, with vctrl at each point of the
    window (as after drift) and at the lock points of the searched code and its neighbours that
    lie inside it, at each icp trim. Returns one row a point."""
    rows = []
    for ratio in ratios:
        frequency = ratio * REFERENCE_HZ
        points = [(vctrl, None) for vctrl in window]
        base = codes[ratio]
        for code in sorted({max(base - 1, 0), base, min(base + 1, 63)}):
            vctrl = fit.vctrl_for(code, frequency)
            if window[0] <= vctrl <= window[-1]:
                points.append((vctrl, code))
        for vctrl, code in points:
            for trim in trims:
                icp, kvco = fit.locked(frequency, vctrl, trim)
                loop = Loop(icp, kvco, ratio, fit.r, fit.c1, fit.c2, g2=fit.params.get("g2", 0.0))
                rows.append({
                    "ratio": ratio, "code": code, "vctrl": vctrl, "trim": trim,
                    "product": loop.icp * 1e3 * loop.kvco / 1e6 / ratio,
                    "crossover": loop.crossover(), "bandwidth": loop.bandwidth(),
                    "margin": loop.phase_margin(),
                })
    if not rows:
        raise LoopError("no loop points to sweep")
    return rows


def worst(rows, key, highest=False):
    """The row with the least value of key, or the greatest when highest is set."""
    if not rows:
        raise LoopError("no rows to choose from")
    pick = max if highest else min
    return pick(rows, key=lambda row: row[key])


def where(row):
    point = "" if row["code"] is None else f" (lock point of code {row['code']})"
    return f"N = {row['ratio']}, vctrl {row['vctrl']:.3f} V{point}, icp {row['trim']}"
