# =============================================================================
# test_pump_measure.py  known answers for the pump and spur figures
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from donar import loads, pump, pump_measure, spur
from donar.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9


def uneven_time(stop, points, seed=7):
    """Sorted random sample times, so no measurement can lean on an even grid."""
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0, stop, points - 2)), [stop]))


# -----------------------------------------------------------------------------
# Pump currents
# -----------------------------------------------------------------------------

def test_ideal_current_follows_the_code_in_sixteenths():
    assert pump_measure.ideal_current(100e-6, 4) == pytest.approx(100e-6)
    assert pump_measure.ideal_current(100e-6, 0) == pytest.approx(75e-6)
    assert pump_measure.ideal_current(160e-6, 7) == pytest.approx(190e-6)


@pytest.mark.parametrize("iref, code", [(100e-6, 8), (100e-6, -1), (100e-6, 2.5), (0.0, 4)])
def test_ideal_current_refuses_a_bad_code_or_iref(iref, code):
    with pytest.raises(MeasureError):
        pump_measure.ideal_current(iref, code)


def test_current_error_against_ideal():
    errors = pump_measure.current_error_pct([100e-6, 100e-6, 50e-6], [98e-6, 103e-6, 100e-6])
    assert errors == pytest.approx([2.0, 3.0, 100.0])


def test_current_flowing_the_wrong_way_reads_above_100_percent():
    assert pump_measure.current_error_pct([100e-6], [-100e-6])[0] == pytest.approx(200.0)


@pytest.mark.parametrize("ideal, measured", [([100e-6], [1e-4, 1e-4]), ([], []),
                                             ([100e-6], [np.nan]), ([0.0], [1e-4])])
def test_current_error_refuses_bad_input(ideal, measured):
    with pytest.raises(MeasureError):
        pump_measure.current_error_pct(ideal, measured)


def test_mismatch_against_the_mean():
    assert pump_measure.mismatch_pct([102e-6], [98e-6])[0] == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        pump_measure.mismatch_pct([100e-6], [-100e-6])


@pytest.mark.parametrize("order", [1, -1])
def test_current_figures_take_the_worst_case_in_either_order(order):
    cases = [(100e-6, 0.5, 4), (100e-6, 0.5, 0)][::order]
    up = np.array([101e-6, 72e-6])[::order]
    down = np.array([96e-6, 75e-6])[::order]
    worst, _, _ = pump.current_figures(cases, up, down)
    assert worst["up_error_pct"] == pytest.approx(4.0)
    assert worst["dn_error_pct"] == pytest.approx(4.0)
    assert worst["updn_mismatch_pct"] == pytest.approx(100 * 5 / 98.5)


def test_current_lines_are_read_by_state_and_case():
    up, down = pump.currents((CASES / "pump_currents.log").read_text(), 2)
    assert up == pytest.approx([99e-6, 140e-6])
    assert down == pytest.approx([101e-6, 138e-6])


@pytest.mark.parametrize("name", ["pump_currents_missing.log", "pump_currents_garbled.log"])
def test_current_lines_missing_or_garbled_fail(name):
    with pytest.raises(MeasureError):
        pump.currents((CASES / name).read_text(), 2)


# -----------------------------------------------------------------------------
# Net charge on aligned edges
# -----------------------------------------------------------------------------

def up_down_pulses(t, edges, up_width, down_width, current=100e-6, ramp=20e-12):
    """Up pulses into vctrl and down pulses out of it, 100 ps after each edge."""
    wave = np.zeros_like(t)
    for edge in edges:
        for sign, width in ((1, up_width), (-1, down_width)):
            start = edge + 100e-12
            corners = [start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2]
            wave += sign * current * np.interp(t, corners, [0, 1, 1, 0], left=0, right=0)
    return wave


@pytest.mark.parametrize("up_width, down_width, charge", [(300e-12, 320e-12, -2e-15),
                                                          (320e-12, 300e-12, 2e-15)])
def test_charge_per_comparison_of_unequal_pulses(up_width, down_width, charge):
    edges = pump.aligned_edges()
    t = uneven_time(edges[-1] + pump.ALIGNED_PERIOD, 200001)
    wave = up_down_pulses(t, edges, up_width, down_width)
    measured = pump_measure.charge_per_comparison(t, wave, edges[1:], pump.ALIGNED_PERIOD)
    assert measured == pytest.approx(charge, rel=1e-2)


def test_aligned_charge_leaves_out_the_first_comparison(tmp_path):
    edges = pump.aligned_edges()
    t = uneven_time(edges[-1] + pump.ALIGNED_PERIOD, 200001)
    wave = up_down_pulses(t, edges, 300e-12, 320e-12)
    wave += up_down_pulses(t, edges[:1], 500e-12, 0.0)
    np.savetxt(tmp_path / "aligned.wrdata", np.column_stack((t, wave)))
    assert pump.aligned_charge(tmp_path) == pytest.approx(-2e-15, rel=1e-2)


def test_charge_per_comparison_refuses_bad_windows():
    t = np.linspace(0, 20e-9, 2001)
    wave = np.zeros_like(t)
    with pytest.raises(MeasureError):
        pump_measure.charge_per_comparison(t, wave, [10e-9, 15e-9, 20e-9], 5e-9)
    with pytest.raises(MeasureError):
        pump_measure.charge_per_comparison(t, wave, [5e-9, 11e-9], 5e-9)
    with pytest.raises(MeasureError):
        pump_measure.charge_per_comparison(t, wave, [], 5e-9)
    wave[500] = np.nan
    with pytest.raises(MeasureError):
        pump_measure.charge_per_comparison(t, wave, [5e-9, 10e-9], 5e-9)


def test_aligned_charge_of_a_garbled_or_missing_run_fails(tmp_path):
    (tmp_path / "aligned.wrdata").write_text((CASES / "garbled.wrdata").read_text())
    with pytest.raises(MeasureError):
        pump.aligned_charge(tmp_path)
    with pytest.raises(OSError):
        pump.aligned_charge(tmp_path / "absent")


# -----------------------------------------------------------------------------
# Dummy node and hold
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.020, -0.030), (-0.030, 0.020)])
def test_excursion_is_the_largest_distance_in_the_window(first, second):
    t = uneven_time(40e-9, 4001)
    flat = np.full_like(t, 0.9)
    v = flat + first * np.exp(-((t - 12e-9) / 1e-9) ** 2) + second * np.exp(-((t - 22e-9) / 1e-9) ** 2)
    v += 0.2 * np.exp(-((t - 37e-9) / 0.5e-9) ** 2)
    assert pump_measure.excursion(t, v, flat, 5e-9, 30e-9) == pytest.approx(0.030, rel=1e-2)


def test_excursion_needs_samples_in_its_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        pump_measure.excursion(t, t, t, 2e-9, 3e-9)


def test_value_at_interpolates_and_refuses_a_time_outside_the_run():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 3.0])
    assert pump_measure.value_at(t, v, 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        pump_measure.value_at(t, v, 3e-9)


# -----------------------------------------------------------------------------
# Hold against the settled vmid
# -----------------------------------------------------------------------------

def test_offset_from_the_settled_value_keeps_its_sign():
    t = np.array([0.0, 10e-9, 20e-9])
    v = np.array([0.6, 0.890, 0.896])
    assert pump_measure.offset_from(t, v, 15e-9, 0.9) == pytest.approx(-0.007)
    assert pump_measure.offset_from(t, -v, 20e-9, -0.9) == pytest.approx(0.004)
    with pytest.raises(MeasureError):
        pump_measure.offset_from(t, v, 21e-9, 0.9)


@pytest.mark.parametrize("values", [[-9e-3, 4e-3, 1e-3], [1e-3, 4e-3, -9e-3]])
def test_worst_is_the_largest_magnitude_in_either_order(values):
    assert pump_measure.worst(values) == pytest.approx(-9e-3)
    assert pump_measure.worst([-v for v in values]) == pytest.approx(9e-3)


@pytest.mark.parametrize("values", [[], [1e-3, np.nan]])
def test_worst_of_nothing_or_of_a_garbled_value_fails(values):
    with pytest.raises(MeasureError):
        pump_measure.worst(values)


@pytest.mark.parametrize("dip, bump", [(-0.2, 0.05), (0.05, -0.2)])
def test_signed_excursion_keeps_the_larger_side(dip, bump):
    t = uneven_time(100e-9, 5001)
    v = 0.9 + dip * np.exp(-((t - 30e-9) / 2e-9) ** 2) + bump * np.exp(-((t - 60e-9) / 2e-9) ** 2)
    assert pump_measure.signed_excursion(t, v, 0.9, 10e-9, 90e-9) == pytest.approx(-0.2, rel=1e-2)


SETTLED = 0.9
HOLD_OFFSETS = ((-3e-3, -3.5e-3), (2e-3, 2.5e-3), (-6e-3, -6.5e-3))
DROOPS = (-0.20, -0.15, -0.25)


def hold_waves(t, offsets=HOLD_OFFSETS, droops=DROOPS, creep=0.0):
    """vmid, vctrl and C1 of each start: vmid dips at the rise and recovers, vctrl and C1 settle
    on vmid plus their offsets, the 0 V start by a ramp that ends 90 ns after the rise."""
    rise = pump.HOLD_RISE
    after = np.clip(t - rise, 0, None)
    columns = []
    for start, (vctrl_offset, c1_offset), droop in zip(pump.HOLD_STARTS, offsets, droops):
        vmid = SETTLED + creep * t / rise + np.where(t > rise, droop * after / 1e-9, 0)
        vmid = np.where(t > rise + 1e-9, SETTLED + droop * np.exp(-(after - 1e-9) / 20e-9), vmid)
        if start == 0.0:
            reach = np.clip(after / 90e-9, 0, 1)
            vctrl = start + reach * (SETTLED + vctrl_offset - start)
            c1 = start + reach * (SETTLED + c1_offset - start)
        else:
            fall = np.exp(-after / 4e-9)
            vctrl = SETTLED + vctrl_offset + fall * (start - SETTLED - vctrl_offset)
            c1 = SETTLED + c1_offset + fall * (start - SETTLED - c1_offset)
        columns += [vmid, vctrl, c1]
    return columns


def write_hold(folder, t, columns):
    np.savetxt(folder / "hold.wrdata", np.column_stack([x for c in columns for x in (t, c)]))


@pytest.mark.parametrize("order", [1, -1])
def test_hold_figures_judge_each_start_against_its_settled_vmid(tmp_path, order):
    t = uneven_time(pump.HOLD_STOP, 40001)
    offsets = HOLD_OFFSETS[:2][::order] + HOLD_OFFSETS[2:]
    droops = DROOPS[:2][::order] + DROOPS[2:]
    write_hold(tmp_path, t, hold_waves(t, offsets, droops))
    result, starts = pump.hold_figures(tmp_path)
    assert result["hold_vctrl_mv"] == pytest.approx(6.0, rel=1e-2)
    assert result["hold_c1_mv"] == pytest.approx(6.5, rel=1e-2)
    assert result["hold_vmid_droop_mv"] == pytest.approx(250, rel=1e-2)
    assert [s[0] for s in starts] == pytest.approx([SETTLED] * 3, abs=1e-6)
    assert [s[1] for s in starts] == pytest.approx([o[0] for o in offsets], abs=1e-4)
    assert [s[3] for s in starts] == pytest.approx(droops, rel=1e-2)


def test_hold_figures_of_a_missing_vector_fail(tmp_path):
    t = uneven_time(pump.HOLD_STOP, 4001)
    write_hold(tmp_path, t, hold_waves(t)[:-1])
    with pytest.raises(MeasureError):
        pump.hold_figures(tmp_path)
    with pytest.raises(OSError):
        pump.hold_figures(tmp_path / "absent")


def test_hold_figures_of_a_run_that_ends_before_judging_fail(tmp_path):
    t = uneven_time(pump.HOLD_RISE + 90e-9, 4001)
    write_hold(tmp_path, t, hold_waves(t))
    with pytest.raises(MeasureError):
        pump.hold_figures(tmp_path)


def test_hold_figures_refuse_a_vmid_still_moving_before_hold(tmp_path):
    t = uneven_time(pump.HOLD_STOP, 4001)
    write_hold(tmp_path, t, hold_waves(t, creep=20e-3))
    with pytest.raises(MeasureError):
        pump.hold_figures(tmp_path)


def test_hold_deck_gives_every_start_its_own_bias_and_no_ideal_vmid():
    deck = pump.hold_deck("h.spice", "n.spice", 1.8)
    body = deck.split(".subckt holding")[1].split(".ends")[0]
    assert "donar_bias" in body and "donar_cp" in body
    assert f"vmid 0 {loads.OSC_VMID}" in body
    assert f"vctrl 0 {loads.OSC_VCTRL}" in body and f"vctrl 0 {loads.MONITOR_VCTRL}" in body
    assert not any(line.split()[0].lower().startswith(("v", "r")) and "vmid" in line.split()[1:3]
                   for line in body.splitlines() if line.strip())
    assert [line.split()[0] for line in deck.splitlines() if line.endswith(" holding")] == \
        [f"xh{i}" for i, _ in enumerate(pump.HOLD_STARTS)]
    assert "v(xh0.vctrl)=0.6 v(xh0.c1)=0.6" in deck and "v(xh1.vctrl)=1.2" in deck
    assert "holding" not in pump.pulse_deck("h.spice", "n.spice", 1.8)


# -----------------------------------------------------------------------------
# Lock condition
# -----------------------------------------------------------------------------

def test_drift_is_the_slope_per_cycle():
    values = 0.9 - 2e-4 * np.arange(6) + np.array([1, -1, 1, -1, 1, -1]) * 1e-6
    assert pump_measure.drift_per_cycle(values) == pytest.approx(-2e-4, rel=2e-2)
    with pytest.raises(MeasureError):
        pump_measure.drift_per_cycle([0.9, 0.91])


@pytest.mark.parametrize("order", [1, -1])
def test_zero_drift_offset_in_either_order(order):
    offsets = (0.0, 50e-12)[::order]
    drifts = (2e-4, 7e-4)[::order]
    offset, slope = pump_measure.zero_drift_offset(offsets, drifts)
    assert offset == pytest.approx(-20e-12)
    assert slope == pytest.approx(1e7)


def test_zero_drift_offset_needs_two_different_drifts():
    with pytest.raises(MeasureError):
        pump_measure.zero_drift_offset((0.0, 50e-12), (1e-4, 1e-4))


# -----------------------------------------------------------------------------
# Ripple and spur
# -----------------------------------------------------------------------------

def pulse_train(t, height, width, start=1e-9):
    return np.where(((t - start) % PERIOD) < width, height, 0.0)


def test_detrending_leaves_the_repeating_part():
    t = uneven_time(5 * PERIOD, 50001)
    bump = pulse_train(t, 3e-3, 0.5e-9, start=2e-9)
    v = 0.85 + 1e-4 * t / PERIOD + bump
    window, ripple = pump_measure.detrended(t, v, 1e-9, 1e-9 + 4 * PERIOD, PERIOD)
    assert np.ptp(ripple) == pytest.approx(3e-3, rel=1e-2)
    assert abs(ripple[0]) < 1e-6 and abs(ripple[-1]) < 1e-6


def test_detrending_needs_whole_periods():
    t = np.linspace(0, 5 * PERIOD, 5001)
    with pytest.raises(MeasureError):
        pump_measure.detrended(t, t, 0, 2.5 * PERIOD, PERIOD)


def test_spur_of_a_known_tone():
    assert pump_measure.spur_dbc(200e6, 1e-3, 100e6) == pytest.approx(-60.0)
    assert pump_measure.spur_dbc(100e6, 1e-3, 100e6) == pytest.approx(-66.02, abs=0.01)


@pytest.mark.parametrize("gain, tone", [(0.0, 1e-3), (200e6, 0.0), (-200e6, 1e-3)])
def test_spur_refuses_a_gain_or_tone_that_is_not_positive(gain, tone):
    with pytest.raises(MeasureError):
        pump_measure.spur_dbc(gain, tone, 100e6)


# -----------------------------------------------------------------------------
# Netlist ports
# -----------------------------------------------------------------------------

def test_ports_follow_continuation_lines():
    ports = spur.subckt_ports(CASES / "ports.spice", "donar_osc")
    assert ports[-3:] == ["iref", "vdd", "vss"]
    assert len(ports) == 15


def test_ports_of_a_missing_subcircuit_fail():
    with pytest.raises(MeasureError):
        spur.subckt_ports(CASES / "ports.spice", "donar_cp")
