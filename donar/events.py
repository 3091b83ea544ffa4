# =============================================================================
# events.py  digital waveforms from VCD files and timing checks
# =============================================================================

import re
from pathlib import Path

import numpy as np

from donar.measure import phase_errors

TIMESCALE = re.compile(r"^\s*(\d+)\s*([munpf]?s)\s*$")
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class EventError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

class Signal:
    """One bit as a list of value changes; values are 0, 1 or -1 for unknown."""

    def __init__(self, times, values):
        self.times = np.asarray(times, dtype=float)
        self.values = np.asarray(values, dtype=int)
        if self.times.shape != self.values.shape or self.times.size == 0:
            raise EventError("a signal needs equal, non-empty time and value lists")
        if np.any(np.diff(self.times) < 0):
            raise EventError("signal times must not decrease")

    def at(self, time):
        index = np.searchsorted(self.times, time, side="right") - 1
        if index < 0:
            raise EventError(f"no value before {time:.4g} s")
        return int(self.values[index])

    def edges(self, value, start=0.0, stop=np.inf):
        """Times at which the signal changes to value, within [start, stop)."""
        previous = np.concatenate(([self.values[0]], self.values[:-1]))
        hits = (self.values == value) & (previous != value)
        hits[0] = False
        times = self.times[hits]
        return times[(times >= start) & (times < stop)]

    def rises(self, start=0.0, stop=np.inf):
        return self.edges(1, start, stop)

    def falls(self, start=0.0, stop=np.inf):
        return self.edges(0, start, stop)

    def steady(self, value, start, stop):
        """True when the signal holds value over the whole of [start, stop]."""
        if self.at(start) != value:
            return False
        inside = (self.times > start) & (self.times <= stop)
        return bool(np.all(self.values[inside] == value))

    def first(self, value, start=0.0, stop=np.inf):
        """First time at or after start at which the signal reads value, or None."""
        if self.at(start) == value:
            return start
        times = self.edges(value, start, stop)
        return float(times[0]) if times.size else None


class Bus:
    """Bits of one word, most significant first."""

    def __init__(self, bits):
        if not bits:
            raise EventError("a bus needs at least one bit")
        self.bits = list(bits)

    def at(self, time):
        word = 0
        for bit in self.bits:
            value = bit.at(time)
            if value < 0:
                return -1
            word = 2 * word + value
        return word

    def changes(self, start=0.0, stop=np.inf):
        """(time, new value) for every change of the word within [start, stop)."""
        times = np.unique(np.concatenate([bit.times for bit in self.bits]))
        times = times[(times >= start) & (times < stop)]
        try:
            last = self.at(start)
        except EventError:
            last = None
        found = []
        for time in times:
            value = self.at(time)
            if value != last:
                found.append((float(time), value))
                last = value
        return found


# -----------------------------------------------------------------------------
# VCD
# -----------------------------------------------------------------------------

def read_vcd(path):
    """Every one-bit signal of a VCD file, by its full name."""
    path = Path(path)
    if not path.is_file():
        raise EventError(f"no VCD file {path}")
    names, scale, changes = {}, None, {}
    time = None
    in_header = True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                text = line.replace("$timescale", "").replace("$end", "")
                match = TIMESCALE.match(text)
                if not match:
                    raise EventError(f"{path}:{number}: unreadable timescale")
                scale = int(match.group(1)) * UNITS[match.group(2)]
            elif line.startswith("$var"):
                fields = line.split()
                if len(fields) < 6 or fields[2] != "1":
                    raise EventError(f"{path}:{number}: only one-bit signals are read")
                names[fields[3]] = fields[4]
                changes[fields[3]] = ([], [])
            elif line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise EventError(f"{path}:{number}: unreadable time {line!r}")
            time = int(line[1:])
        elif line.startswith("$"):
            continue
        elif line[0] in "01xXzZ" and line[1:] in names:
            if time is None:
                time = 0
            value = {"0": 0, "1": 1}.get(line[0], -1)
            changes[line[1:]][0].append(time)
            changes[line[1:]][1].append(value)
        else:
            raise EventError(f"{path}:{number}: unread line {line!r}")
    if scale is None or in_header:
        raise EventError(f"{path}: incomplete header")
    signals = {}
    for code, name in names.items():
        times, values = changes[code]
        if not times:
            raise EventError(f"{path}: {name} has no value")
        signals[name] = Signal(np.array(times, dtype=float) * scale, values)
    return signals


# -----------------------------------------------------------------------------
# Phase
# -----------------------------------------------------------------------------

def settled(ref_rises, fb_rises, period, window, cycles, start=0.0, stop=np.inf):
    """Reference rise that completes the first run of `cycles` consecutive errors within window, or None.

    Every reference rise in [start, stop) counts; one without an fb rise nearby breaks the run.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    ref_rises = ref_rises[(ref_rises >= start) & (ref_rises < stop)]
    times, errors = phase_errors(ref_rises, fb_rises, period, allow_empty=True)
    good = dict(zip(times, np.abs(errors) <= window))
    run = 0
    for time in ref_rises:
        run = run + 1 if good.get(time, False) else 0
        if run == cycles:
            return float(time)
    return None
