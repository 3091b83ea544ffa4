# =============================================================================
# pump_measure.py  pump current, dummy node, hold, charge and spur figures
# =============================================================================

import numpy as np

from donar.measure import MeasureError, _checked


# -----------------------------------------------------------------------------
# Pump currents
# -----------------------------------------------------------------------------

def ideal_current(iref, code):
    """The up and down current that icp code asks for: (12 + code) / 16 of iref."""
    if not 0 <= code <= 7 or code != int(code):
        raise MeasureError(f"icp code {code} outside 0 to 7")
    if not iref > 0:
        raise MeasureError(f"iref of {iref} A is not positive")
    return (12 + code) / 16 * iref


def current_error_pct(ideal, measured):
    """Error of each measured current against its ideal, in percent of the ideal.

    Both arrays hold currents in their own direction (up into vctrl, down out of it), so a
    current that flows the wrong way reads as an error above 100%.
    """
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.shape != measured.shape or ideal.size == 0:
        raise MeasureError("ideal and measured currents differ in count or are empty")
    if not np.all(np.isfinite(measured)):
        raise MeasureError("a measured current is not a number")
    if np.any(ideal <= 0):
        raise MeasureError("an ideal current is not positive")
    return 100 * np.abs(measured / ideal - 1)


def mismatch_pct(up, down):
    """Up and down current difference in percent of their mean, for each case."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise MeasureError("up and down currents differ in count or are empty")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise MeasureError("up and down currents do not flow in their own directions")
    return 100 * np.abs(up - down) / mean


# -----------------------------------------------------------------------------
# Waveform samples
# -----------------------------------------------------------------------------

def excursion(t, v, reference, start, stop):
    """Largest distance of v from the reference waveform between start and stop."""
    t, v = _checked(t, v)
    _, reference = _checked(t, reference)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples between {start} and {stop} s")
    return float(np.max(np.abs(v[window] - reference[window])))


def value_at(t, v, at):
    """v at time at, interpolated; at must lie inside the run."""
    t, v = _checked(t, v)
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at} s lies outside the run ({t[0]} to {t[-1]} s)")
    return float(np.interp(at, t, v))


def signed_excursion(t, v, reference, start, stop):
    """Distance of v from a fixed reference between start and stop at its largest, with its sign."""
    t, v = _checked(t, v)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples between {start} and {stop} s")
    distance = v[window] - reference
    return float(distance[np.argmax(np.abs(distance))])


# -----------------------------------------------------------------------------
# Hold against the settled vmid
# -----------------------------------------------------------------------------

def offset_from(t, v, at, settled):
    """v at time at less the settled value it should hold."""
    return value_at(t, v, at) - settled


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values to pick the worst of, or one is not a number")
    return float(values[np.argmax(np.abs(values))])


# -----------------------------------------------------------------------------
# Net charge on aligned edges
# -----------------------------------------------------------------------------

def charge_per_comparison(t, current, edges, period):
    """Mean charge that current carries per comparison, from 0.4 period before each edge to 0.6 after.

    The windows of successive edges meet, so the sum is the integral from the first window's start
    to the last window's end, with the current taken as piecewise linear between samples.
    """
    t, current = _checked(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("no comparison edges to integrate over")
    if not period > 0 or np.any(np.abs(np.diff(edges) - period) > 1e-3 * period):
        raise MeasureError("comparison edges must follow one another a period apart")
    start, stop = edges[0] - 0.4 * period, edges[-1] + 0.6 * period
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"comparisons from {start} to {stop} s fall outside the run")
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.concatenate(([np.interp(start, t, current)], current[inside],
                            [np.interp(stop, t, current)]))
    return float(np.trapezoid(value, time) / edges.size)


# -----------------------------------------------------------------------------
# Lock condition and reference spur
# -----------------------------------------------------------------------------

def samples_at(t, v, times):
    """v at each of the given times, interpolated; every time must lie inside the run."""
    return np.array([value_at(t, v, at) for at in times])


def drift_per_cycle(values):
    """Least-squares slope of one sample per reference cycle, in volts per cycle."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("drift needs three or more finite samples")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def zero_drift_offset(offsets, drifts):
    """fb offset at which the filter takes no net charge, from two offsets and their drifts."""
    (first, second), (drift_first, drift_second) = offsets, drifts
    if first == second or drift_first == drift_second:
        raise MeasureError("two distinct offsets with distinct drifts are needed")
    slope = (drift_second - drift_first) / (second - first)
    return float(first - drift_first / slope), float(slope)


def detrended(t, v, start, stop, period):
    """v between start and stop with the straight line through its cycle samples removed.

    The samples are taken one period apart from start, so a waveform that repeats every period
    on top of a slow drift comes back as the repeating part alone.
    """
    t, v = _checked(t, v)
    cycles = int(round((stop - start) / period))
    if cycles < 1 or abs(start + cycles * period - stop) > 1e-3 * period:
        raise MeasureError("the window must hold a whole number of periods")
    marks = start + period * np.arange(cycles + 1)
    line = np.polyfit(marks, samples_at(t, v, marks), 1)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4 * cycles:
        raise MeasureError("too few samples in the window")
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.concatenate(([value_at(t, v, start)], v[inside], [value_at(t, v, stop)]))
    return time, value - np.polyval(line, time)


def spur_dbc(kvco_hz_per_v, ripple_volts, reference_hz):
    """Reference sideband of the output, narrow-band FM: 20 log10(Kvco V / (2 fref))."""
    if not kvco_hz_per_v > 0 or not reference_hz > 0:
        raise MeasureError("Kvco and the reference frequency must be positive")
    if not ripple_volts > 0:
        raise MeasureError("the ripple tone must be positive")
    return float(20 * np.log10(kvco_hz_per_v * ripple_volts / (2 * reference_hz)))
