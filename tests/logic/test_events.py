# =============================================================================
# test_events.py  VCD reading, signals and phase checks
# =============================================================================

import numpy as np
import pytest

from donar import events
from donar.events import EventError

# A value change dump written here for these tests: a 100 MHz ref, fb 30 ps
# behind it, and a two-bit bus that steps 1, 2, 3. It is written to a
# temporary file by each test rather than kept as a waveform file.
EDGES = """\
$date generated for the events tests $end
$version hand-written $end
$timescale 1 ps $end
$var wire 1 ! top.ref $end
$var wire 1 " top.fb $end
$var wire 1 # top.bit1 $end
$var wire 1 $ top.bit0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
1$
$end
#10000
1!
#10030
1"
#12000
1#
0$
#15000
0!
#15030
0"
#20000
1!
#20030
1"
#25000
0!
#25030
0"
#30000
1!
1$
#30030
1"
"""


@pytest.fixture
def edges_vcd(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(EDGES)
    return path


@pytest.fixture
def signals(edges_vcd):
    return events.read_vcd(edges_vcd)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_vcd_times_are_in_seconds(signals):
    assert signals["top.ref"].rises() == pytest.approx([10e-9, 20e-9, 30e-9], abs=1e-15)
    assert signals["top.fb"].falls() == pytest.approx([15.03e-9, 25.03e-9], abs=1e-15)


def test_vcd_garbled_time_fails(tmp_path):
    text = EDGES.replace("#12000\n", "#12000x\n")
    assert text != EDGES
    (tmp_path / "garbled.vcd").write_text(text)
    with pytest.raises(EventError):
        events.read_vcd(tmp_path / "garbled.vcd")


def test_vcd_missing_file_fails(tmp_path):
    with pytest.raises(EventError):
        events.read_vcd(tmp_path / "none.vcd")


def test_vcd_without_header_end_fails(tmp_path):
    text = EDGES.replace("$enddefinitions $end", "")
    (tmp_path / "cut.vcd").write_text(text)
    with pytest.raises(EventError):
        events.read_vcd(tmp_path / "cut.vcd")


# -----------------------------------------------------------------------------
# Signals and buses
# -----------------------------------------------------------------------------

def test_signal_value_and_steadiness(signals):
    ref = signals["top.ref"]
    assert ref.at(9.9e-9) == 0 and ref.at(10e-9) == 1 and ref.at(14.9e-9) == 1
    assert ref.steady(1, 10.5e-9, 14.5e-9)
    assert not ref.steady(1, 10.5e-9, 15.5e-9)
    assert ref.first(1, 15e-9) == pytest.approx(20e-9)
    assert ref.first(1, 31e-9) == 31e-9
    assert signals["top.fb"].first(0, 30.1e-9) is None


def test_bus_reads_most_significant_first(signals):
    bus = events.Bus([signals["top.bit1"], signals["top.bit0"]])
    assert bus.at(5e-9) == 1
    assert bus.at(13e-9) == 2
    assert bus.at(31e-9) == 3
    assert [value for _, value in bus.changes(0.0)] == [2, 3]


def test_signal_before_its_first_value_fails(signals):
    with pytest.raises(EventError):
        signals["top.ref"].at(-1e-9)


# -----------------------------------------------------------------------------
# Phase
# -----------------------------------------------------------------------------

def test_settled_counts_consecutive_cycles():
    ref = np.arange(40) * 10e-9
    errors = np.full(40, 20e-12)
    errors[:5] = [300e-12, 120e-12, 60e-12, 40e-12, 30e-12]
    errors[10] = -70e-12
    done = events.settled(ref, ref + errors, 10e-9, 50e-12, 16)
    assert done == pytest.approx(ref[26])


def test_settled_fails_when_the_error_returns():
    ref = np.arange(20) * 10e-9
    errors = np.full(20, 10e-12)
    errors[12] = 80e-12
    assert events.settled(ref, ref + errors, 10e-9, 50e-12, 16) is None
