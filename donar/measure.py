# =============================================================================
# measure.py  edge, frequency, phase error, tone, band and power measurements
# =============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveform input
# -----------------------------------------------------------------------------

def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs), by the names given in order."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {len(names)} vectors")
    data = np.array(rows)
    time = data[:, 0]
    waves = {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
    for name, wave in waves.items():
        _checked(time, wave)
    return time, waves


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------

def crossings(t, v, level, rising=True, cubic=False):
    """Times at which v crosses level, rising, falling or, with rising None, both.

    Each crossing is interpolated linearly between the two samples around it, or with cubic set
    by a cubic through the four samples around it. The cubic leaves out a crossing in the first
    or last interval of the waveform.
    """
    t, v = _checked(t, v)
    above = v >= level
    if rising is None:
        index = np.nonzero(above[:-1] != above[1:])[0]
    elif rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if cubic:
        return _cubic_crossings(t, v - level, index)
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _cubic_crossings(t, v, index):
    """Zero crossings in the intervals after the given samples, each from a cubic through the four
    samples around it. Of its roots inside the interval, the one nearest the linear guess is kept."""
    if t.size < 4:
        raise MeasureError("a cubic crossing needs four or more points")
    index = index[(index >= 1) & (index <= t.size - 3)]
    times = []
    for i in index:
        step = t[i + 1] - t[i]
        x = (t[i - 1:i + 3] - t[i]) / step
        guess = -v[i] / (v[i + 1] - v[i])
        roots = np.roots(np.polyfit(x, v[i - 1:i + 3], 3))
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= 0) & (roots <= 1)]
        times.append(t[i] + step * (roots[np.argmin(np.abs(roots - guess))] if roots.size else guess))
    return np.array(times)


def first_crossing(t, v, level, after, rising=True):
    """Time of the first crossing of level in the given direction after a time."""
    edges = crossings(t, v, level, rising)
    edges = edges[edges > after]
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g} after {after:.6g} s")
    return float(edges[0])


def stays(t, v, level, start, high=True):
    """Whether v stays on one side of level from start to the end of the waveform."""
    t, v = _checked(t, v)
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:.6g} s lies outside the waveform")
    tail = v[t >= start]
    return bool(np.all(tail >= level) if high else np.all(tail < level))


def logic_level(t, v, level, at):
    """1 if v lies at or above level at a time within the waveform, else 0."""
    t, v = _checked(t, v)
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:.6g} s lies outside the waveform")
    return int(np.interp(at, t, v) >= level)


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} edges are not one list of finite times")
    if np.any(np.diff(edges) < 0):
        raise MeasureError(f"{what} edges do not increase")
    return edges


def edge_frequency(edges, start=-np.inf, stop=np.inf):
    """Mean frequency over the edges from start to stop."""
    edges = _edges(edges, "frequency")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than three edges between {start:.4g} and {stop:.4g} s "
                           "to measure a frequency")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency(t, v, level, after=0.0, rising=True):
    """Mean frequency from the crossings in one direction after a start-up time."""
    return edge_frequency(crossings(t, v, level, rising), after)


def duty_cycle(t, v, level, after=0.0):
    """High time over period, from whole periods after a start-up time."""
    rise = crossings(t, v, level, True)
    fall = crossings(t, v, level, False)
    rise = rise[rise >= after]
    if rise.size < 2:
        raise MeasureError("fewer than two rising edges to measure a duty cycle")
    high = []
    for start, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < end)]
        if inside.size != 1:
            raise MeasureError("a period holds no single falling edge")
        high.append((inside[0] - start) / (end - start))
    return float(np.mean(high))


# -----------------------------------------------------------------------------
# Phase error and settling
# -----------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, period=None, allow_empty=False):
    """Each reference edge that has an fb edge within half a period, and the nearest such fb edge
    less the reference edge.

    The period defaults to the median spacing of the reference edges. Of two fb edges equally
    near, the earlier is taken. With no reference edge paired the measurement fails, unless
    allow_empty is set.
    """
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    if period is None:
        if ref_edges.size < 2:
            raise MeasureError("too few reference edges to take the period from")
        period = np.median(np.diff(ref_edges))
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period} s is not positive")

    if fb_edges.size == 0:
        nearest = np.full_like(ref_edges, np.inf)
    elif fb_edges.size == 1:
        nearest = np.full_like(ref_edges, fb_edges[0])
    else:
        index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
        before, after = fb_edges[index - 1], fb_edges[index]
        nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    keep = np.abs(nearest - ref_edges) <= period / 2
    if not (allow_empty or np.any(keep)):
        raise MeasureError("no reference edge has a feedback edge within half a period")
    return ref_edges[keep], (nearest - ref_edges)[keep]


def lock_error(errors, cycles=16):
    """Greatest phase error magnitude over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"fewer than {cycles} phase errors")
    return float(np.max(np.abs(errors[-cycles:])))


def lock_drift(errors, cycles=16, group=4):
    """Size of the change of the mean error from the first to the last `group` of the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if not 2 * group <= cycles:
        raise MeasureError("drift needs two groups that fit within the cycles")
    if errors.size < cycles:
        raise MeasureError(f"fewer than {cycles} phase errors")
    if not np.all(np.isfinite(errors[-cycles:])):
        raise MeasureError("phase error is not a number")
    tail = errors[-cycles:]
    return float(abs(np.mean(tail[-group:]) - np.mean(tail[:group])))


def settling_time(times, errors, window, cycles=16, start=None):
    """Time from start to the first of at least `cycles` errors that stay within the window to the end."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasureError("settling needs equal, non-empty time and error arrays")
    if start is None:
        start = times[0]
    outside = np.nonzero(np.abs(errors) > window)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if errors.size - first < cycles:
        raise MeasureError(f"the error does not stay within {window:g} for {cycles} cycles")
    return float(times[first] - start)


def frequency_settling(edges, final, tolerance, start, cycles=4, hold=8):
    """Time from start until the frequency stays within a fraction tolerance of final.

    The frequency is taken over each run of `cycles` periods and dated at the run's last edge. The
    settling time ends at the last run outside the tolerance, and at least `hold` runs after it
    must lie inside.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < cycles + hold + 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"settling needs at least {cycles + hold + 1} finite edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not increase")
    if not (np.isfinite(final) and final > 0 and 0 < tolerance < 1):
        raise MeasureError("settling needs a positive final frequency and a tolerance below 1")
    ends = edges[cycles:]
    error = cycles / (ends - edges[:-cycles]) / final - 1
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if error.size - first < hold:
        raise MeasureError(f"the frequency does not stay within {100 * tolerance:g}% of {final:.6g} Hz")
    return float(ends[first - 1] - start) if first else float(ends[0] - start)


def overshoot_pct(errors):
    """Largest swing past zero, against the first error, in percent."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or errors[0] == 0:
        raise MeasureError("overshoot needs a non-zero initial error")
    past = -np.sign(errors[0]) * errors
    return float(max(0.0, past.max()) / abs(errors[0]) * 100)


def mean_over(t, v, start, stop):
    """Time average of v from start to stop, v taken as piecewise linear between samples."""
    t, v = _checked(t, v)
    if not start < stop:
        raise MeasureError(f"empty averaging window from {start} to {stop} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window from {start} to {stop} s falls outside the run "
                           f"({t[0]} to {t[-1]} s)")
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(value, time) / (stop - start))


def excursion(t, v, start, span, settled_from):
    """Area and peak of |v - settled| from start over span, settled being v's time average from
    settled_from to the end of the waveform."""
    t, v = _checked(t, v)
    end = start + span
    if not (span > 0 and t[0] <= start and end <= t[-1]):
        raise MeasureError(f"excursion window {start:.6g} to {end:.6g} s lies outside the waveform")
    if not t[0] <= settled_from < t[-1]:
        raise MeasureError(f"settling window from {settled_from:.6g} s lies outside the waveform")
    settled = mean_over(t, v, settled_from, t[-1])

    inside = (t > start) & (t < end)
    grid = np.concatenate([[start], t[inside], [end]])
    away = np.interp(grid, t, v) - settled

    # a segment that crosses the settled value counts its two triangles
    left, right, width = away[:-1], away[1:], np.diff(grid)
    same = left * right >= 0
    size = np.abs(left) + np.abs(right)
    parts = np.where(same, size / 2, (left ** 2 + right ** 2) / (2 * np.where(same, 1.0, size)))
    return float(np.sum(parts * width)), float(np.max(np.abs(away)))


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

def tone_amplitude(t, v, frequency, start=None):
    """Peak amplitude of the component of v at one frequency, from start (by default the first
    sample) to the end of the record.

    That span must hold a whole number of periods of the frequency. The integral treats v as
    piecewise linear between samples, so unequal time steps are fine.
    """
    t, v = _checked(t, v)
    start = t[0] if start is None else start
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"tone start {start:.6g} s lies outside the waveform")
    span = t[-1] - start
    cycles = span * frequency
    if cycles < 0.999 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError("the record must span a whole number of periods")
    grid = np.linspace(start, t[-1], max(20000, 200 * int(round(cycles))))
    wave = np.interp(grid, t, v)
    phase = np.exp(-2j * np.pi * frequency * grid)
    return float(2 * abs(np.trapezoid(wave * phase, grid)) / span)


# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------

def overlap_pct(f_low, f_high):
    """Least overlap of adjacent codes' ranges over the lower code's span, in percent.

    A gap gives the negative distance between the ranges. A code whose range does not move up on
    both ends (a fold-back) gives the negative size of its step back.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise MeasureError("band table needs two equal lists of two or more codes")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise MeasureError("band table holds a value that is not a number")
    worst = math.inf
    for k in range(f_low.size - 1):
        span = f_high[k] - f_low[k]
        if span <= 0:
            raise MeasureError(f"code {k} has no tuning span")
        step = min(f_low[k + 1] - f_low[k], f_high[k + 1] - f_high[k])
        if step <= 0:
            value = step / span * 100
        else:
            value = (min(f_high[k], f_high[k + 1]) - max(f_low[k], f_low[k + 1])) / span * 100
        worst = min(worst, value)
    return float(worst)


def msb_step_lsb(frequencies, msb=32):
    """Frequency step from code msb - 1 to msb over the mean of the steps on either side of it.

    frequencies maps the codes msb - 2 to msb + 1 to their frequencies at one vctrl. A DAC leg of
    the right weight gives about 1, and a short MSB a negative step.
    """
    codes = range(msb - 2, msb + 2)
    missing = [code for code in codes if code not in frequencies]
    if missing:
        raise MeasureError(f"DAC step needs codes {msb - 2} to {msb + 1}, code {missing[0]} is missing")
    f = np.array([frequencies[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("DAC step needs a positive finite frequency at each code")
    lsb = (f[1] - f[0] + f[3] - f[2]) / 2
    if lsb <= 0:
        raise MeasureError("the codes on either side of the MSB do not rise in frequency")
    return float((f[2] - f[1]) / lsb)


def kvco(v, f, at):
    """Slope of frequency against control voltage at a point, from its neighbours in the sweep."""
    v = np.asarray(v, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.shape != f.shape or v.size < 2 or np.any(np.diff(v) <= 0):
        raise MeasureError("kvco needs an increasing voltage sweep of two or more points")
    index = int(np.argmin(np.abs(v - at)))
    low = max(index - 1, 0)
    high = min(index + 1, v.size - 1)
    return float((f[high] - f[low]) / (v[high] - v[low]))


def band_code(codes, rates, target, law=0.54):
    """The code at which a band law f = a (code + b)^law through two measured codes meets target.

    f follows the tail current to about the power 0.54, and the current rises by one DAC unit a
    code from an offset b that the two points fix.
    """
    (low, high), (f_low, f_high) = codes, rates
    if not (low < high and 0 < f_low < f_high):
        raise MeasureError(f"codes {low} and {high} do not rise in frequency "
                           f"({f_low / 1e6:.0f} and {f_high / 1e6:.0f} MHz)")
    ratio = (f_low / f_high) ** (1 / law)
    offset = (ratio * high - low) / (1 - ratio)
    if not low + offset > 0:
        raise MeasureError(f"no band law through codes {low} and {high}")
    scale = f_low / (low + offset) ** law
    return int(round((target / scale) ** (1 / law) - offset))


def nearest_codes(frequencies, targets):
    """Index of the code whose frequency lies nearest each target; the lower code wins a tie."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("band table needs one finite frequency for each code")
    return [int(np.argmin(np.abs(frequencies - target))) for target in targets]


def alpha_gm(gain, iref, frequency):
    """Kvco iref / f, which is alpha gm when f follows the tail current to the power alpha."""
    values = np.array([gain, iref, frequency], dtype=float)
    if not np.all(np.isfinite(values)) or frequency <= 0 or iref <= 0:
        raise MeasureError("alpha gm needs a finite gain and a positive iref and frequency")
    return float(gain * iref / frequency)


def loop_products(rows):
    """iref Kvco / N in mA MHz/V over (N, Kvco in Hz/V, iref in A) rows.

    Gives the least and greatest product, and the least for N = 6 and 7 and for N = 8 to 10 apart,
    because the two groups have different lower limits.
    """
    products = {}
    for ratio, gain, iref in rows:
        if not (np.isfinite(gain) and np.isfinite(iref)) or ratio not in range(6, 11):
            raise MeasureError(f"loop product row is not a ratio of 6 to 10 with finite values: {ratio}")
        products.setdefault(ratio, []).append(iref * 1e3 * gain / 1e6 / ratio)
    low = [p for n in (6, 7) for p in products.get(n, [])]
    high = [p for n in (8, 9, 10) for p in products.get(n, [])]
    if not low or not high:
        raise MeasureError("loop products need rows for N = 6 or 7 and for N = 8 to 10")
    every = low + high
    return {"min": min(every), "max": max(every), "min_low_ratios": min(low), "min_high_ratios": min(high)}


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def power(t, supply_current, vdd, start, end):
    """Average power drawn from a supply over a window; ngspice gives a source's current as negative."""
    t, i = _checked(t, supply_current)
    if not start < end or start < t[0] or end > t[-1]:
        raise MeasureError("power window lies outside the waveform")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("power window holds fewer than two points")
    drawn = -np.trapezoid(i[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    if drawn <= 0:
        raise MeasureError("the supply delivers no power")
    return float(drawn * vdd)
