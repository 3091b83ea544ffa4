# =============================================================================
# test_loop.py  reference step placed in the paused loop run
# =============================================================================

import numpy as np
import pytest

from donar import logic, loop, measure, ngspice

VDD = 1.8
RELEASE = 100.03e-9
PERIOD = 1e-9


def clocked(first_stage, stop=110e-9, step=1e-12):
    """Oscillator outputs crossing at 99.6 ns + k ns, divclk rising 0.4 ns after each crossing, and
    q0 rising once at first_stage."""
    t = np.arange(95e-9, stop, step)
    phase = 2 * np.pi * (t - 99.6e-9) / PERIOD
    clock = ((t - 100.0e-9) % PERIOD) < PERIOD / 2
    return t, {"outp": 0.9 + 0.5 * np.sin(phase), "outn": 0.9 - 0.5 * np.sin(phase),
               "divclk": np.where(clock, VDD, 0.0), "q0": np.where(t > first_stage, VDD, 0.0),
               "div_rst": np.where(t < RELEASE, VDD, 0.0)}


# -----------------------------------------------------------------------------
# Counted edges and prediction
# -----------------------------------------------------------------------------

def test_counting_starts_at_the_edge_that_moves_the_first_stage():
    # divclk rises at 101 ns, its crossing at 100.6 ns; q0 follows 0.14 ns later
    t, waves = clocked(101.14e-9)
    crossings = loop.counted_crossings(t, waves, VDD, RELEASE)
    assert crossings[0] == pytest.approx(100.6e-9, abs=1e-12)
    assert np.diff(crossings) == pytest.approx(PERIOD, abs=1e-12)


def test_the_first_stage_tells_whether_an_edge_at_the_release_counts():
    # released 10 ps before the divclk edge at 100 ns, the divider may take that edge or the next
    t, waves = clocked(100.14e-9)
    assert loop.counted_crossings(t, waves, VDD, 99.99e-9)[0] == pytest.approx(99.6e-9, abs=1e-12)
    t, waves = clocked(101.14e-9)
    assert loop.counted_crossings(t, waves, VDD, 99.99e-9)[0] == pytest.approx(100.6e-9, abs=1e-12)


def test_counting_needs_a_clock_edge_before_the_first_stage():
    t, waves = clocked(101.14e-9)
    waves["divclk"] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        loop.counted_crossings(t, waves, VDD, RELEASE)


def test_prediction_follows_a_drifting_period():
    # periods of 1000, 1002, 1004 ps and so on: crossing k lies at k ns + k (k - 1) ps
    k = np.arange(7)
    crossings = 200e-9 + k * 1e-9 + k * (k - 1) * 1e-12
    fb = loop.predicted_fb(crossings, 10, 0.5e-9)
    assert fb == pytest.approx(200e-9 + 9e-9 + 72e-12 + 0.5e-9, abs=0.1e-12)


def test_prediction_needs_enough_crossings_and_no_more_than_the_ratio():
    with pytest.raises(measure.MeasureError):
        loop.predicted_fb(np.arange(4) * 1e-9, 10, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.predicted_fb(np.arange(10) * 1e-9, 10, 0.5e-9)


# -----------------------------------------------------------------------------
# Alters of the running reference
# -----------------------------------------------------------------------------

def test_an_alter_must_keep_the_armed_corner():
    old = [(0.0, 0.0)] + loop.corners(VDD, [0.2e-9, 10.2e-9])
    kept = [(0.0, 0.0)] + loop.corners(VDD, [0.2e-9])
    loop.rearm_check(old, kept + loop.corners(VDD, [12.2e-9]), 3e-9)
    with pytest.raises(ngspice.SimulationError):
        loop.rearm_check(old, kept + [(4e-9, 0.0)], 3e-9)
    with pytest.raises(ngspice.SimulationError):
        loop.rearm_check(old, kept + loop.corners(VDD, [5.0e-9]), 4e-9)
    with pytest.raises(ngspice.SimulationError):
        loop.rearm_check(old, [(0.0, 0.0)] + loop.corners(VDD, [0.3e-9]), 3e-9)
    with pytest.raises(ngspice.SimulationError):
        loop.rearm_check(old, old, 20e-9)


def test_a_reference_altered_in_a_pause_takes_its_corners(tmp_path):
    rises = [0.2e-9 + 10e-9 * k for k in range(4)]
    moved = [41.2345678e-9 + 10e-9 * k for k in range(5)]
    old = [(0.0, 0.0)] + loop.corners(VDD, rises)
    new = old + loop.corners(VDD, moved)
    loop.rearm_check(old, new, 31.02e-9)
    (tmp_path / "moved.script").write_text(loop.alter_script(new, "run_end", 85e-9))
    deck = f"""* reference altered in a pause
vrefsrc refsrc 0 {ngspice.pwl(old)}
rref refsrc ref 50
cref ref 0 50f
.control
set num_threads=1
stop when time > 31n
tran 20p 100n 0 20p
delete all
source moved.script
stop when time > $&run_end
resume
wrdata moved.wrdata v(refsrc)
.endc
.end
"""
    logic.simulate(deck, tmp_path, "moved", pauses=2)
    time, waves = measure.read_wrdata(tmp_path / "moved.wrdata", ["refsrc"])
    assert time[-1] == pytest.approx(85e-9, abs=21e-12)
    for corner, level in new[1:]:
        if corner < time[-1]:
            assert np.min(np.abs(time - corner)) < 1e-15
            assert np.interp(corner, time, waves["refsrc"]) == pytest.approx(level, abs=1e-6)
