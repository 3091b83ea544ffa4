# =============================================================================
# test_measure.py  known-answer tests of the measurements
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from donar import measure
from donar.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def band_table(name):
    rows = np.loadtxt(CASES / name, delimiter=",", skiprows=2)
    return rows[:, 1], rows[:, 2]


def square(frequency, duty, stop, step=1e-12, delay=0.0):
    t = np.arange(0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0)


def uneven_time(stop, points, seed=7):
    """Sorted random sample times, so no measurement can lean on an even grid."""
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0, stop, points - 2)), [stop]))


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------

def test_frequency_of_a_sine():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1.0e9 * t)
    assert measure.frequency(t, v, 0.9, after=2e-9) == pytest.approx(1.0e9, rel=1e-4)


def test_duty_cycle_tells_rising_from_falling():
    t, v = square(1e9, 0.3, 10e-9, delay=0.25e-9)
    assert measure.duty_cycle(t, v, 0.9, after=1e-9) == pytest.approx(0.30, abs=0.005)


def test_crossing_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, v, 0.5, rising=False) == pytest.approx([1.5])


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.9)


def test_waveform_with_nan_fails():
    t = np.linspace(0, 1e-9, 10)
    v = np.zeros(10)
    v[3] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


def test_crossings_in_both_directions_come_in_time_order():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.5, rising=None) == pytest.approx([0.5, 1.5, 2.5])


def test_cubic_crossings_of_a_coarse_sine_tell_rising_from_falling():
    period = 1e-9
    t = np.arange(0, 10 * period, period / 200)
    v = np.sin(2 * np.pi * (t / period - 0.1))
    rising = measure.crossings(t, v, 0.0, True, cubic=True)
    falling = measure.crossings(t, v, 0.0, False, cubic=True)
    assert rising[:3] == pytest.approx(np.array([0.1, 1.1, 2.1]) * period, abs=1e-6 * period)
    assert falling[:3] == pytest.approx(np.array([0.6, 1.6, 2.6]) * period, abs=1e-6 * period)
    assert measure.crossings(t, v, 0.0, None, cubic=True).size == rising.size + falling.size


def test_cubic_crossing_of_a_cubic_is_exact_where_a_line_is_not():
    t = np.arange(6.0)
    v = (t - 2.3) ** 3 + 0.5 * (t - 2.3) + 0.7
    assert measure.crossings(t, v, 0.7, cubic=True) == pytest.approx([2.3], abs=1e-12)
    assert abs(measure.crossings(t, v, 0.7)[0] - 2.3) > 0.01


def test_cubic_crossings_leave_out_the_end_intervals():
    t = np.arange(5.0)
    v = np.array([-1.0, 1.0, 1.0, 1.0, -1.0])
    assert measure.crossings(t, v, 0.0, None).size == 2
    assert measure.crossings(t, v, 0.0, None, cubic=True).size == 0


def test_cubic_crossings_need_four_finite_points():
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(3.0), np.array([-1.0, 1.0, -1.0]), 0.0, cubic=True)
    t = np.arange(8.0)
    v = np.sin(t)
    v[4] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, cubic=True)


def test_edge_frequency_counts_the_edges_in_its_window():
    edges = np.concatenate([np.arange(10) * 1e-9, 10e-9 + np.arange(1, 11) * 0.5e-9])
    assert measure.edge_frequency(edges, 0.0, 9e-9) == pytest.approx(1e9, rel=1e-12)
    assert measure.edge_frequency(edges, 10e-9) == pytest.approx(2e9, rel=1e-12)
    assert measure.edge_frequency(edges, 3e-9, 5e-9) == pytest.approx(1e9, rel=1e-12)


def test_edge_frequency_of_too_few_or_garbled_edges_fails():
    edges = np.arange(10) * 1e-9
    with pytest.raises(MeasureError):
        measure.edge_frequency(edges, 3e-9, 4e-9)
    with pytest.raises(MeasureError):
        measure.edge_frequency(edges[::-1])
    garbled = edges.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasureError):
        measure.edge_frequency(garbled)


# -----------------------------------------------------------------------------
# Logic flags
# -----------------------------------------------------------------------------

def flag(rise, fall=None, stop=100e-9, step=10e-12, edge=80e-12):
    """A 1.8 V flag that rises at `rise` and falls at `fall`, with linear edges centred on them."""
    t = np.arange(0, stop, step)
    v = np.clip((t - rise) / edge + 0.5, 0, 1)
    if fall is not None:
        v = np.minimum(v, np.clip((fall - t) / edge + 0.5, 0, 1))
    return t, 1.8 * v


def test_first_crossing_after_a_time_and_by_direction():
    t, v = flag(30e-9, 60e-9)
    assert measure.first_crossing(t, v, 0.9, after=10e-9) == pytest.approx(30e-9, abs=1e-12)
    assert measure.first_crossing(t, v, 0.9, after=10e-9, rising=False) == pytest.approx(60e-9, abs=1e-12)
    t, v = flag(20e-9, 40e-9)
    t2, v2 = flag(70e-9)
    assert measure.first_crossing(t, np.maximum(v, v2), 0.9, after=25e-9) == pytest.approx(70e-9, abs=1e-12)


def test_first_crossing_that_never_comes_fails():
    t, v = flag(30e-9)
    with pytest.raises(MeasureError):
        measure.first_crossing(t, v, 0.9, after=40e-9)
    with pytest.raises(MeasureError):
        measure.first_crossing(t, v, 0.9, after=0.0, rising=False)


def test_stays_high_and_low():
    t, v = flag(30e-9)
    assert measure.stays(t, v, 0.9, 31e-9)
    assert not measure.stays(t, v, 0.9, 29e-9)
    t, v = flag(30e-9, 80e-9)
    assert not measure.stays(t, v, 0.9, 31e-9)
    assert measure.stays(t, v, 0.9, 81e-9, high=False)
    assert not measure.stays(t, v, 0.9, 79e-9, high=False)


def test_logic_level_at_either_side_of_an_edge():
    t, v = flag(30e-9, 60e-9)
    assert [measure.logic_level(t, v, 0.9, at) for at in (29.9e-9, 30.1e-9, 59.9e-9, 60.1e-9)] == [0, 1, 1, 0]


def test_flags_outside_the_waveform_fail():
    t, v = flag(30e-9)
    with pytest.raises(MeasureError):
        measure.stays(t, v, 0.9, 200e-9)
    with pytest.raises(MeasureError):
        measure.logic_level(t, v, 0.9, -1e-9)
    with pytest.raises(MeasureError):
        measure.logic_level(t[:1], v[:1], 0.9, 0.0)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.stays(t, bad, 0.9, 10e-9)


# -----------------------------------------------------------------------------
# Phase error and settling
# -----------------------------------------------------------------------------

def test_phase_error_sign_late_and_early():
    ref = np.arange(20) * 10e-9
    _, late = measure.phase_errors(ref, ref + 200e-12)
    _, early = measure.phase_errors(ref, ref - 300e-12)
    assert late == pytest.approx(np.full(20, 200e-12))
    assert early == pytest.approx(np.full(20, -300e-12))


def test_phase_error_sign_and_size_with_a_given_period():
    ref = np.arange(10) * 10e-9
    times, late = measure.phase_errors(ref, ref + 30e-12, 10e-9)
    assert times == pytest.approx(ref)
    assert late == pytest.approx(np.full(10, 30e-12))
    _, early = measure.phase_errors(ref, ref - 20e-12, 10e-9)
    assert early == pytest.approx(np.full(10, -20e-12))


def test_phase_error_skips_a_missing_fb_edge():
    ref = np.arange(6) * 10e-9
    fb = np.delete(ref, 3) + 5e-12
    times, errors = measure.phase_errors(ref, fb, 10e-9)
    assert 30e-9 not in times
    assert errors == pytest.approx(np.full(5, 5e-12))


@pytest.mark.parametrize("before, after, expected", [(-2e-9, 3e-9, -2e-9), (-3e-9, 2e-9, 2e-9),
                                                     (-2.5e-9, 2.5e-9, -2.5e-9)])
def test_phase_error_takes_the_nearer_fb_edge_and_the_earlier_of_a_tie(before, after, expected):
    ref = np.array([0.0, 10e-9, 20e-9])
    fb = np.array([10e-9 + before, 10e-9 + after])
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx([10e-9])
    assert errors == pytest.approx([expected])


def test_phase_error_takes_the_period_from_the_reference():
    ref = np.arange(5) * 10e-9
    fb = np.array([1e-9, 14e-9, 27e-9, 47e-9])
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx([0.0, 10e-9, 30e-9])
    assert errors == pytest.approx([1e-9, 4e-9, -3e-9])
    times, errors = measure.phase_errors(ref, fb, period=4e-9)
    assert times == pytest.approx([0.0]) and errors == pytest.approx([1e-9])


def test_phase_error_with_no_pair_fails_unless_allowed():
    ref = np.arange(5) * 10e-9
    far = np.array([100e-9, 110e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, far, 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, [], 10e-9)
    times, errors = measure.phase_errors(ref, far, 10e-9, allow_empty=True)
    assert times.size == 0 and errors.size == 0
    times, errors = measure.phase_errors(ref, [12e-9], 10e-9)
    assert times == pytest.approx([10e-9]) and errors == pytest.approx([2e-9])


def test_phase_error_of_garbled_edges_fails():
    ref = np.arange(5) * 10e-9
    with pytest.raises(MeasureError):
        measure.phase_errors(ref[:1], ref)
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref[::-1])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, np.where(ref > 20e-9, np.nan, ref))
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, ref, period=0.0)


def test_lock_error_picks_the_worst_in_either_order():
    errors = np.concatenate([np.full(20, 1e-9), np.full(14, 10e-12), [30e-12, -45e-12]])
    assert measure.lock_error(errors) == pytest.approx(45e-12)
    swapped = errors.copy()
    swapped[-2:] = swapped[-2:][::-1]
    assert measure.lock_error(swapped) == pytest.approx(45e-12)
    assert measure.lock_error(errors, cycles=17) == pytest.approx(1e-9)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.lock_error(np.zeros(10))


def test_lock_drift_of_a_ramp_in_either_direction():
    # 2 ps a cycle: the last four lie 12 cycles after the first four on average, so 24 ps
    ramp = np.concatenate([np.full(10, 1e-9), 2e-12 * np.arange(16)])
    assert measure.lock_drift(ramp) == pytest.approx(24e-12)
    assert measure.lock_drift(-ramp) == pytest.approx(24e-12)
    assert measure.lock_drift(0.5 * ramp) == pytest.approx(12e-12)


def test_lock_drift_looks_at_the_last_cycles_only():
    errors = np.concatenate([np.linspace(-48e-12, 0, 10), np.full(16, 10e-12)])
    assert measure.lock_drift(errors) == pytest.approx(0.0, abs=1e-18)
    errors[-1] = 30e-12
    # one late cycle of +20 ps moves the last group's mean by 5 ps
    assert measure.lock_drift(errors) == pytest.approx(5e-12)


def test_lock_drift_needs_enough_finite_cycles():
    with pytest.raises(MeasureError):
        measure.lock_drift(np.zeros(15))
    errors = np.zeros(20)
    errors[-3] = np.nan
    with pytest.raises(MeasureError):
        measure.lock_drift(errors)
    with pytest.raises(MeasureError):
        measure.lock_drift(np.zeros(20), cycles=6, group=4)


def test_settling_time_of_a_decay():
    times = np.arange(100) * 10e-9
    errors = 1e-9 * np.exp(-times / 100e-9)
    # 1 ns e^(-t/100 ns) falls to 50 ps at 299.6 ns, so the 31st sample (300 ns) is the first inside
    assert measure.settling_time(times, errors, 50e-12) == pytest.approx(300e-9)


def test_settling_fails_when_the_error_never_settles():
    times = np.arange(40) * 10e-9
    errors = np.where(np.arange(40) % 2, 60e-12, -60e-12)
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 50e-12)


def settling_edges(start_error, tau=50e-9, final=1e9, count=400):
    """Edges of a ring whose frequency error decays as start_error e^(-t/tau)."""
    edges = [0.0]
    for _ in range(count):
        edges.append(edges[-1] + 1 / (final * (1 + start_error * np.exp(-edges[-1] / tau))))
    return np.array(edges)


def test_frequency_settling_of_a_slow_and_a_fast_start():
    # 10% decaying with 50 ns falls to 0.5% at 50 ns ln(20) = 149.8 ns; four-cycle runs end
    # within about 4 ns of that
    for error in (-0.1, 0.1):
        edges = settling_edges(error)
        settle = measure.frequency_settling(edges, 1e9, 0.005, start=0.0)
        assert settle == pytest.approx(150e-9, abs=4e-9)
    slow = measure.frequency_settling(settling_edges(-0.1, tau=100e-9), 1e9, 0.005, start=0.0)
    assert slow == pytest.approx(300e-9, abs=6e-9)


def test_frequency_settling_counts_from_start():
    edges = settling_edges(-0.1)
    assert (measure.frequency_settling(edges, 1e9, 0.005, start=0.0)
            - measure.frequency_settling(edges, 1e9, 0.005, start=20e-9)) == pytest.approx(20e-9)


def test_frequency_settling_against_the_wrong_final_fails():
    edges = settling_edges(-0.1)
    with pytest.raises(MeasureError):
        measure.frequency_settling(edges, 1.02e9, 0.005, start=0.0)


def test_frequency_settling_rejects_garbled_edges():
    edges = settling_edges(-0.1)
    edges[50] = np.nan
    with pytest.raises(MeasureError):
        measure.frequency_settling(edges, 1e9, 0.005, start=0.0)
    with pytest.raises(MeasureError):
        measure.frequency_settling(settling_edges(-0.1)[:10], 1e9, 0.005, start=0.0)


def test_overshoot_of_either_sign():
    assert measure.overshoot_pct([1e-9, 0.5e-9, -0.2e-9, 0.05e-9]) == pytest.approx(20.0)
    assert measure.overshoot_pct([-1e-9, -0.4e-9, 0.1e-9, 0.3e-9, -0.01e-9]) == pytest.approx(30.0)
    assert measure.overshoot_pct([1e-9, 0.5e-9, 0.1e-9]) == 0.0


RELEASE = 100e-9


def test_mean_over_a_window_of_uneven_samples():
    t = uneven_time(100e-9, 2001)
    ramp = 0.5 + 1e7 * t
    assert measure.mean_over(t, ramp, 20e-9, 60e-9) == pytest.approx(0.9, rel=1e-6)
    step = np.where(t < 40e-9, 0.9, 0.6)
    assert measure.mean_over(t, step, 20e-9, 80e-9) == pytest.approx(0.7, rel=1e-2)


@pytest.mark.parametrize("start, stop", [(20e-9, 20e-9), (60e-9, 20e-9), (-1e-9, 50e-9), (50e-9, 101e-9)])
def test_mean_over_refuses_an_empty_window_or_one_outside_the_run(start, stop):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.mean_over(t, np.ones_like(t), start, stop)


def held(pulses, stop=400e-9, level=0.9, step=0.1e-9):
    """level with (start, width, height, shape) pulses added, shape "box" or "peak"."""
    t = np.arange(0, stop + step / 2, step)
    v = np.full_like(t, level)
    for start, width, height, shape in pulses:
        inside = (t >= start) & (t <= start + width)
        if shape == "box":
            v[inside] += height
        else:
            v[inside] += height * (1 - np.abs(t[inside] - start - width / 2) / (width / 2))
    return t, v


def test_excursion_of_a_box_and_a_peak():
    # 0.1 V for 20 ns is 2 V ns, and a 0.2 V peak on a 40 ns base is 4 V ns
    t, v = held([(RELEASE + 10e-9, 20e-9, 0.1, "box")])
    area, peak = measure.excursion(t, v, RELEASE, 100e-9, 300e-9)
    assert area == pytest.approx(2e-9, rel=1e-2)
    assert peak == pytest.approx(0.1)
    t, v = held([(RELEASE + 10e-9, 40e-9, 0.2, "peak")], level=1.2)
    area, peak = measure.excursion(t, v, RELEASE, 100e-9, 300e-9)
    assert area == pytest.approx(4e-9, rel=1e-3)
    assert peak == pytest.approx(0.2, rel=1e-3)


def test_excursion_counts_a_dip_by_its_size():
    t, v = held([(RELEASE + 10e-9, 20e-9, -0.1, "box")])
    area, peak = measure.excursion(t, v, RELEASE, 100e-9, 300e-9)
    assert area == pytest.approx(2e-9, rel=1e-2)
    assert peak == pytest.approx(0.1)


def test_excursion_counts_both_sides_of_a_crossing():
    # a line from -0.1 to +0.1 V over 20 ns holds two triangles of 0.5 V ns each
    t = np.array([0, RELEASE, RELEASE + 20e-9, 300e-9, 400e-9])
    v = 0.9 + np.array([-0.1, -0.1, 0.1, 0.0, 0.0])
    area, peak = measure.excursion(t, v, RELEASE, 20e-9, 300e-9)
    assert area == pytest.approx(1e-9)
    assert peak == pytest.approx(0.1)


def test_excursion_starts_at_the_release():
    t, v = held([(RELEASE - 30e-9, 20e-9, 0.1, "box")])
    area, _ = measure.excursion(t, v, RELEASE, 100e-9, 300e-9)
    assert area == pytest.approx(0.0, abs=1e-15)
    t, v = held([(RELEASE - 10e-9, 20e-9, 0.1, "box")])
    area, _ = measure.excursion(t, v, RELEASE, 100e-9, 300e-9)
    assert area == pytest.approx(1e-9, rel=1e-2)


def test_excursion_is_taken_from_the_settled_tail():
    # the tail settles 10 mV above the start, so 90 ns of the window sit 10 mV away
    t, v = held([(200e-9, 200e-9, 0.01, "box")])
    area, peak = measure.excursion(t, v, RELEASE, 90e-9, 300e-9)
    assert area == pytest.approx(0.9e-9, rel=1e-2)
    assert peak == pytest.approx(0.01, rel=1e-2)


def test_excursion_needs_the_whole_window_and_the_vector():
    t, v = held([], stop=RELEASE + 99e-9)
    with pytest.raises(MeasureError):
        measure.excursion(t, v, RELEASE, 100e-9, RELEASE + 50e-9)
    with pytest.raises(MeasureError):
        measure.excursion(t, np.array([]), RELEASE, 100e-9, 300e-9)
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "loop_no_vmid.wrdata", ["ref", "fb", "out", "idd", "vctrl", "vmid"])


# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

TONE_PERIOD = 10e-9


def pulse_train(t, height, width, start=1e-9):
    return np.where(((t - start) % TONE_PERIOD) < width, height, 0.0)


def test_tone_of_a_pulse_train():
    t = uneven_time(3 * TONE_PERIOD, 30001)
    v = pulse_train(t, 1e-3, 1e-9)
    expected = 2 / np.pi * 1e-3 * np.sin(np.pi * 0.1)
    assert measure.tone_amplitude(t, v, 1 / TONE_PERIOD) == pytest.approx(expected, rel=1e-2)


def test_tone_picks_the_reference_out_of_its_harmonics():
    t = uneven_time(2 * TONE_PERIOD, 20001)
    v = 0.9 + 2e-3 * np.sin(2 * np.pi * t / TONE_PERIOD + 0.3) + 5e-3 * np.sin(6 * np.pi * t / TONE_PERIOD)
    assert measure.tone_amplitude(t, v, 1 / TONE_PERIOD) == pytest.approx(2e-3, rel=1e-3)


def test_tone_from_a_start_ignores_dc_the_clock_and_the_start_up():
    t = np.sort(np.concatenate([np.linspace(0, 210e-9, 40001), np.linspace(0, 210e-9, 333)]))
    v = 1.8 + 18e-3 * np.sin(2 * np.pi * 20e6 * t + 0.3) + 5e-3 * np.sin(2 * np.pi * 1e9 * t)
    v = v + np.where(t < 10e-9, 0.5 * (1 - t / 10e-9), 0.0)
    assert measure.tone_amplitude(t, v, 20e6, 10e-9) == pytest.approx(18e-3, rel=1e-3)


def test_tone_needs_whole_periods():
    t = np.linspace(0, 1.5 * TONE_PERIOD, 1501)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.sin(2 * np.pi * t / TONE_PERIOD), 1 / TONE_PERIOD)
    t = np.linspace(0, 40e-9, 1000)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.ones_like(t), 20e6, 0)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.ones_like(t), 25e6, 5e-9)


def test_tone_of_a_garbled_record_or_a_start_outside_it_fails():
    t = np.linspace(0, 40e-9, 1000)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.ones(999), 25e6, 0)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.ones_like(t), 25e6, -40e-9)
    bad = np.ones_like(t)
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, bad, 25e6)


# -----------------------------------------------------------------------------
# Bands
# -----------------------------------------------------------------------------

def test_overlap_of_regular_bands():
    low, high = band_table("regular_bands.csv")
    assert measure.overlap_pct(low, high) == pytest.approx(87.5)


def test_overlap_of_folded_bands_is_negative():
    low, high = band_table("folded_bands.csv")
    # code 4 starts 20 MHz below code 3 over a 160 MHz span
    assert measure.overlap_pct(low, high) == pytest.approx(-12.5)


def test_overlap_of_a_gap_is_negative():
    low = np.array([500.0, 700.0, 720.0])
    high = np.array([660.0, 860.0, 880.0])
    assert measure.overlap_pct(low, high) == pytest.approx(-25.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    low = np.array([500.0, 520.0, 640.0, 660.0])
    high = np.array([660.0, 680.0, 800.0, 820.0])
    # pair (1, 2): 40 MHz shared over 160 MHz
    assert measure.overlap_pct(low, high) == pytest.approx(25.0)
    low2 = np.array([500.0, 620.0, 640.0, 660.0])
    high2 = np.array([660.0, 780.0, 800.0, 820.0])
    assert measure.overlap_pct(low2, high2) == pytest.approx(25.0)


def test_overlap_rejects_a_garbled_table():
    with pytest.raises(MeasureError):
        measure.overlap_pct([500.0, 520.0], [660.0])
    with pytest.raises(MeasureError):
        measure.overlap_pct([500.0, np.nan], [660.0, 680.0])
    with pytest.raises(MeasureError):
        measure.overlap_pct([500.0, 520.0], [500.0, 680.0])


def test_msb_step_of_a_law_that_follows_the_current():
    # f = a (units)^0.54 with one unit a code: the step at the MSB is the mean of its neighbours
    table = {code: 165e6 * (8 + code) ** 0.54 for code in range(30, 34)}
    assert measure.msb_step_lsb(table) == pytest.approx(1.0, abs=0.01)


def test_msb_step_of_a_short_msb_is_negative():
    # MSB leg of 16 units where it should be 32: code 32 holds 16 units, code 31 holds 31
    units = {30: 30, 31: 31, 32: 16, 33: 17}
    table = {code: 1e6 * count for code, count in units.items()}
    assert measure.msb_step_lsb(table) == pytest.approx(-15.0)


def test_msb_step_of_a_double_msb():
    units = {30: 30, 31: 31, 32: 64, 33: 65}
    table = {code: 1e6 * count for code, count in units.items()}
    assert measure.msb_step_lsb(table) == pytest.approx(33.0)


def test_msb_step_rejects_a_missing_or_garbled_table():
    table = {30: 1.0e9, 31: 1.01e9, 32: 1.02e9}
    with pytest.raises(MeasureError):
        measure.msb_step_lsb(table)
    with pytest.raises(MeasureError):
        measure.msb_step_lsb({**table, 33: float("nan")})
    with pytest.raises(MeasureError):
        measure.msb_step_lsb({30: 1.03e9, 31: 1.02e9, 32: 1.01e9, 33: 1.0e9})


def test_kvco_slope():
    v = np.array([0.5, 0.55, 0.9, 1.25, 1.3])
    f = 800e6 + 200e6 * (v - 0.9) + 100e6 * (v - 0.9) ** 2
    assert measure.kvco(v, f, 0.9) == pytest.approx(200e6 + 100e6 * (0.35 - 0.35), rel=0.05)
    assert measure.kvco(v, f, 1.3) == pytest.approx(200e6 + 100e6 * 2 * 0.375, rel=0.01)


def test_nearest_codes_of_each_ratio():
    f_mid = 600e6 + 20e6 * np.arange(64)
    assert measure.nearest_codes(f_mid, [600e6, 1000e6, 811e6]) == [0, 20, 11]
    # a tie goes to the lower code, and a target below the table to code 0
    assert measure.nearest_codes(f_mid, [610e6, 500e6]) == [0, 0]


def test_nearest_codes_rejects_a_garbled_table():
    with pytest.raises(MeasureError):
        measure.nearest_codes([600e6, np.nan], [600e6])
    with pytest.raises(MeasureError):
        measure.nearest_codes([], [600e6])


def test_alpha_gm_of_a_power_law_ring():
    # f = k I^0.55 with I = 60 uA + 50 uS (v - 0.9): alpha gm is 0.55 x 50 uS at any v
    def hz(v):
        return 1e9 * ((60e-6 + 50e-6 * (v - 0.9)) / 60e-6) ** 0.55

    for v in (0.6, 0.9, 1.2):
        current = 60e-6 + 50e-6 * (v - 0.9)
        gain = (hz(v + 0.05) - hz(v - 0.05)) / 0.1
        assert measure.alpha_gm(gain, 2 * current, hz(v)) == pytest.approx(2 * 27.5e-6, rel=1e-3)


def test_alpha_gm_rejects_bad_inputs():
    with pytest.raises(MeasureError):
        measure.alpha_gm(200e6, 100e-6, 0.0)
    with pytest.raises(MeasureError):
        measure.alpha_gm(200e6, -100e-6, 1e9)
    with pytest.raises(MeasureError):
        measure.alpha_gm(np.nan, 100e-6, 1e9)


def test_loop_product_known_answer():
    # 100 uA times 200 MHz/V over 10 is 2.0 mA MHz/V
    rows = [(10, 200e6, 100e-6), (6, 300e6, 40e-6)]
    products = measure.loop_products(rows)
    assert products["min_high_ratios"] == pytest.approx(2.0)
    assert products["min_low_ratios"] == pytest.approx(2.0)


def test_loop_products_pick_the_worst_in_either_order():
    rows = [(6, 250e6, 40e-6), (7, 260e6, 60e-6), (8, 200e6, 80e-6), (10, 150e6, 100e-6), (9, 300e6, 90e-6)]
    for order in (rows, rows[::-1]):
        products = measure.loop_products(order)
        assert products["min"] == pytest.approx(1.5)
        assert products["max"] == pytest.approx(3.0)
        assert products["min_low_ratios"] == pytest.approx(5 / 3)
        assert products["min_high_ratios"] == pytest.approx(1.5)


def test_loop_products_reject_garbled_rows():
    with pytest.raises(MeasureError):
        measure.loop_products([(10, 200e6, 100e-6)])
    with pytest.raises(MeasureError):
        measure.loop_products([(6, np.nan, 40e-6), (10, 200e6, 100e-6)])
    with pytest.raises(MeasureError):
        measure.loop_products([(6, 200e6, 40e-6), (11, 200e6, 100e-6)])


# -----------------------------------------------------------------------------
# Power and files
# -----------------------------------------------------------------------------

def test_power_of_a_known_current():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where(t < 50e-9, -1e-3, -3e-3)
    assert measure.power(t, i, 1.8, 60e-9, 100e-9) == pytest.approx(5.4e-3)
    assert measure.power(t, i, 1.8, 0, 100e-9) == pytest.approx(3.6e-3, rel=1e-2)


def test_power_rejects_a_reversed_supply_and_a_bad_window():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.power(t, np.full(101, 1e-3), 1.8, 0, 100e-9)
    with pytest.raises(MeasureError):
        measure.power(t, np.full(101, -1e-3), 1.8, 50e-9, 200e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "two.wrdata"
    path.write_text(" 0 0 0 1.8\n 1e-11 0.1 1e-11 1.7\n")
    time, waves = measure.read_wrdata(path, ["ref", "fb"])
    assert time == pytest.approx([0, 1e-11])
    assert waves["fb"] == pytest.approx([1.8, 1.7])


@pytest.mark.parametrize("name", ["garbled.wrdata", "short_row.wrdata"])
def test_read_wrdata_rejects_garbled_files(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["ref", "fb"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.wrdata", ["ref"])


# -----------------------------------------------------------------------------
# Band code from two coarse points
# -----------------------------------------------------------------------------

def band_law(code, scale=150e6, offset=9.0):
    return scale * (code + offset) ** 0.54


def test_band_code_inverts_the_band_law():
    # 1.0 GHz at code 24.6 on this law, between the two coarse codes
    rates = [band_law(16), band_law(40)]
    assert measure.band_code((16, 40), rates, 1e9) == 25
    assert measure.band_code((16, 40), rates, band_law(20)) == 20


def test_band_code_extrapolates_past_the_coarse_codes():
    rates = [band_law(16), band_law(40)]
    assert measure.band_code((16, 40), rates, band_law(8)) == 8
    assert measure.band_code((16, 40), rates, band_law(52)) == 52


def test_band_code_follows_the_measured_offset():
    rates = [band_law(16, offset=4.0), band_law(40, offset=4.0)]
    assert measure.band_code((16, 40), rates, band_law(30, offset=4.0)) == 30


def test_band_code_rejects_swapped_or_garbled_rates():
    rates = [band_law(16), band_law(40)]
    with pytest.raises(MeasureError):
        measure.band_code((16, 40), rates[::-1], 1e9)
    with pytest.raises(MeasureError):
        measure.band_code((40, 16), rates, 1e9)
    with pytest.raises(MeasureError):
        measure.band_code((16, 40), [0.0, rates[1]], 1e9)
    with pytest.raises(MeasureError):
        measure.band_code((16, 40), [rates[0], rates[0]], 1e9)
