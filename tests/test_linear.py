# =============================================================================
# test_linear.py  known loops for the linear loop figures
# =============================================================================

import math

import numpy as np
import pytest

from donar import linear
from donar.linear import Loop, LoopError

R = 10e3
C1 = 16e-12
TINY = 1e-18


def loop_for(crossover_rad, tref=10e-9, c2=TINY):
    """A loop whose zero sits at its crossover, so the margin without delay is 45 degrees."""
    gain = crossover_rad ** 2 * C1 / math.sqrt(2)
    return Loop(icp=100e-6, kvco=gain * 10 / 100e-6, ratio=10, r=R, c1=C1, c2=c2, tref=tref)


def second_order(loop):
    """Natural frequency and damping of the loop without C2 and delay."""
    gain = loop.icp * loop.kvco / loop.ratio
    wn = math.sqrt(gain / loop.c1)
    return wn, gain * loop.r / (2 * wn)


# -----------------------------------------------------------------------------
# Crossover, margin and bandwidth
# -----------------------------------------------------------------------------

def test_zero_at_crossover_gives_45_degrees():
    loop = loop_for(1 / (R * C1))
    assert loop.crossover() == pytest.approx(1 / (2 * math.pi * R * C1), rel=1e-3)
    assert loop.phase_margin(delay=False) == pytest.approx(45.0, abs=0.05)


def test_sampling_delay_takes_margin():
    loop = loop_for(1 / (R * C1))
    lost = 360 * loop.crossover() * loop.tref / 2
    assert loop.phase_margin() == pytest.approx(loop.phase_margin(delay=False) - lost, abs=1e-6)


def test_bandwidth_of_a_second_order_loop():
    loop = loop_for(2 * math.pi * 100e3, tref=1e-12)
    wn, zeta = second_order(loop)
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert loop.bandwidth() == pytest.approx(expected, rel=2e-3)


def test_conductance_on_vctrl_adds_in_parallel_with_the_filter():
    plain = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12)
    s = 2j * math.pi * np.logspace(3, 9, 13)
    for g2 in (-11e-6, 3e-6):
        leaky = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12, g2=g2)
        expected = 1 / (g2 + 1 / plain.filter_impedance(s))
        assert np.allclose(leaky.filter_impedance(s), expected, rtol=1e-9)
    assert abs(Loop(100e-6, 200e6, 10, R, C1, 0.6e-12, g2=3e-6).filter_impedance(1e-3)) \
        == pytest.approx(1 / 3e-6, rel=1e-3)


def test_plain_filter_matches_its_closed_form():
    loop = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12)
    s = 2j * math.pi * np.logspace(3, 9, 13)
    series = R * C1 * 0.6e-12 / (C1 + 0.6e-12)
    closed = (1 + s * R * C1) / (s * (C1 + 0.6e-12) * (1 + s * series))
    assert np.allclose(loop.filter_impedance(s), closed, rtol=1e-9)


def test_negative_conductance_costs_margin_and_steps_agree():
    plain = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12)
    leaky = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12, g2=-20e-6)
    assert leaky.phase_margin() < plain.phase_margin() - 0.5
    tiny = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12, g2=1e-15)
    assert np.allclose(tiny.step_errors(1e-9, 60)[1], plain.step_errors(1e-9, 60)[1], atol=1e-15)
    with pytest.raises(LoopError):
        Loop(100e-6, 200e6, 10, R, C1, 0.6e-12, g2=float("nan"))


def test_default_plan_loop():
    loop = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12)
    assert loop.crossover() / 1e6 == pytest.approx(3.19, abs=0.02)
    assert loop.bandwidth() / 1e6 == pytest.approx(5.02, abs=0.02)
    assert loop.phase_margin() == pytest.approx(60.3, abs=0.1)


def test_bad_loop_values_fail():
    for bad in (0.0, -1e-6, math.nan):
        with pytest.raises(LoopError):
            Loop(bad, 200e6, 10, R, C1, 0.6e-12)


# -----------------------------------------------------------------------------
# Step
# -----------------------------------------------------------------------------

def test_step_matches_second_order_response():
    loop = loop_for(2 * math.pi * 100e3, tref=1e-9)
    wn, zeta = second_order(loop)
    times, errors = loop.step_errors(1e-9, 30000)
    wd = wn * math.sqrt(1 - zeta ** 2)
    expected = 1e-9 * np.exp(-zeta * wn * times) * (
        np.cos(wd * times) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * times))
    assert errors[0] == pytest.approx(1e-9, rel=1e-3)
    assert np.max(np.abs(errors - expected)) < 0.01e-9


def test_step_figures_of_the_plan_loop():
    loop = Loop(100e-6, 200e6, 10, R, C1, 0.6e-12)
    settle, overshoot = linear.step_figures(*loop.step_errors(1e-9, 200))
    assert settle == pytest.approx(370e-9, abs=20e-9)
    assert overshoot == pytest.approx(19.6, abs=1.0)


# -----------------------------------------------------------------------------
# Worst points
# -----------------------------------------------------------------------------

def test_worst_picks_in_either_order():
    rows = [{"bandwidth": 3.0}, {"bandwidth": 7.0}]
    for ordered in (rows, rows[::-1]):
        assert linear.worst(ordered, "bandwidth")["bandwidth"] == 3.0
        assert linear.worst(ordered, "bandwidth", highest=True)["bandwidth"] == 7.0


def test_worst_of_nothing_fails():
    with pytest.raises(LoopError):
        linear.worst([], "margin")


def test_sweep_takes_each_ratio_at_its_own_frequency():
    from donar.fit import Fit
    params = {"i_base": 30e-6, "i_lsb": 2e-6, "i_bow": 0.0, "gm": 40e-6, "gm2": 0.0,
              "beta0": 2.0, "f_unit": 1.2e9, "alpha": 0.5, "kappa": 0.0, "vmid": 0.9,
              "up_gain": 1.0, "up_slope": 0.0, "dn_gain": 1.0, "dn_slope": 0.0,
              "r": R, "c1": C1, "c2": 0.6e-12}
    rows = linear.sweep(Fit(params), {n: 10 for n in linear.RATIOS}, (0.6, 0.9, 1.2), trims=(4,))
    # with one exponent and a linear V2I, Icp Kvco / N = beta0 alpha gm fref at every point
    for row in rows:
        assert row["product"] == pytest.approx(2.0 * 0.5 * 40e-6 * 100e6 * 1e-3, rel=1e-9)
