# =============================================================================
# test_ripple.py  period jitter and ripple tone measurements
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from donar import ripple
from donar.measure import MeasureError


def modulated_clock(depth, stop=220e-9, step=1e-12):
    """1.0 GHz clock whose phase swings by depth seconds at 20 MHz."""
    t = np.arange(0, stop, step)
    phase = (t + depth * np.sin(2 * np.pi * 20e6 * t)) * 1e9
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


# -----------------------------------------------------------------------------
# Period jitter
# -----------------------------------------------------------------------------

def test_period_jitter_of_a_known_modulation():
    # Phase swing d at fm changes each period by up to 2 pi fm d T, so pp is 4 pi fm d T
    depth = 100e-12
    t, v = modulated_clock(depth)
    spans = ripple.periods(t, v, 0.9, after=10e-9)
    expected = 4 * np.pi * 20e6 * depth * 1e-9
    assert ripple.period_jitter_pp(spans) == pytest.approx(expected, rel=0.05)
    assert np.mean(spans) == pytest.approx(1e-9, rel=1e-3)


def test_period_jitter_in_either_order():
    spans = [1.00e-9, 1.02e-9, 0.97e-9, 1.01e-9]
    assert ripple.period_jitter_pp(spans) == pytest.approx(50e-12)
    assert ripple.period_jitter_pp(spans[::-1]) == pytest.approx(50e-12)


def test_period_jitter_of_a_clean_clock_is_zero():
    t, v = modulated_clock(0.0, stop=30e-9)
    assert ripple.period_jitter_pp(ripple.periods(t, v, 0.9, after=2e-9)) < 1e-13


def test_period_jitter_rejects_bad_input():
    with pytest.raises(MeasureError):
        ripple.period_jitter_pp([1e-9])
    with pytest.raises(MeasureError):
        ripple.period_jitter_pp([1e-9, np.nan, 1e-9])
    with pytest.raises(MeasureError):
        ripple.period_jitter_pp([1e-9, -1e-9])
    t = np.linspace(0, 5e-9, 500)
    with pytest.raises(MeasureError):
        ripple.periods(t, np.zeros_like(t), 0.9, after=0)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_fails_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "donar.ripple"], env=environment,
                            capture_output=True, text=True,
                            cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert result.returncode != 0
    assert "period_jitter_pp_ps" not in result.stdout
