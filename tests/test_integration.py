# =============================================================================
# test_integration.py  pin, edge and supply measurements on known answers
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from donar import integration, measure
from donar.integration import BenchError
from donar.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
T = integration.REFERENCE_PERIOD


def wave(time, pulses, ramp=2e-12):
    """0 to VDD pulses, (rise, fall) at their 50% points, with short linear ramps."""
    value = np.zeros_like(time)
    for rise, fall in pulses:
        value += VDD * np.clip((time - rise) / ramp + 0.5, 0, 1)
        value -= VDD * np.clip((time - fall) / ramp + 0.5, 0, 1)
    return value


def grid(stop, corners=(), step=5e-12):
    time = np.arange(0, stop, step)
    corners = np.asarray(corners, dtype=float)
    return np.union1d(time, np.concatenate([corners - 1e-12, corners + 1e-12]))


# -----------------------------------------------------------------------------
# Kit cells and Liberty
# -----------------------------------------------------------------------------

LIBRARY = """* cells
.subckt nokit_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB nfet w=1 l=0.15
.ends

.subckt nokit_buf A VGND VNB VPB VPWR X
X0 VPWR A X VPB pfet w=1 l=0.15
.ends
"""


def test_subcircuit_takes_one_whole_block():
    text = integration.subcircuit(LIBRARY, "nokit_buf")
    assert text.startswith(".subckt nokit_buf ") and text.rstrip().endswith(".ends")
    assert "nokit_inv" not in text


def test_kit_cells_leaves_out_what_the_netlist_holds():
    text = integration.kit_cells(["nokit_inv", "nokit_buf"], ".subckt nokit_inv A Y\n.ends\n", LIBRARY)
    assert ".subckt nokit_buf" in text and ".subckt nokit_inv" not in text


def test_kit_cells_fails_on_a_missing_cell():
    with pytest.raises(BenchError):
        integration.kit_cells(["nokit_nand"], "", LIBRARY)


def test_liberty_pin_reads_the_pin_and_not_its_groups():
    text = (CASES / "integration_cell.lib").read_text()
    pin = integration.liberty_pin(text, "nokit_buf", "A")
    assert pin["capacitance"] == pytest.approx(0.0021)
    assert pin["rise_capacitance"] == pytest.approx(0.0023)
    assert pin["fall_capacitance"] == pytest.approx(0.0019)
    assert pin["max_transition"] == pytest.approx(1.5)
    assert integration.liberty_pin(text, "nokit_buf_big", "A")["capacitance"] == pytest.approx(0.0084)


@pytest.mark.parametrize("cell, pin", [("nokit_nand", "A"), ("nokit_buf", "B"), ("nokit_tie", "Y")])
def test_liberty_pin_fails_on_a_missing_cell_pin_or_capacitance(cell, pin):
    with pytest.raises(BenchError):
        integration.liberty_pin((CASES / "integration_cell.lib").read_text(), cell, pin)


def test_liberty_pin_fails_on_a_group_cut_off():
    with pytest.raises(BenchError):
        integration.liberty_pin((CASES / "integration_cell_open.lib").read_text(), "nokit_buf", "A")


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------

def detector_waves(ref_delay=400e-12, fb_delay=400e-12, reset=250e-12, gain=1.0, swap=False,
                   perr_ok=True, drop=None, pulse_under_clear=False):
    """Ideal detector: each flop rises a delay after its edge, both fall a reset after the later."""
    times = integration.comparison_times()
    up_pulses, dn_pulses, perr_pulses = [], [], []
    for index, (time, offset) in enumerate(zip(times, integration.OFFSETS)):
        if offset is None:
            if pulse_under_clear:
                up_pulses.append((time + ref_delay, time + ref_delay + reset))
            continue
        up_rise = time + ref_delay
        dn_rise = time + gain * offset + fb_delay
        fall = max(up_rise, dn_rise) + reset
        if index != drop:
            up_pulses.append((up_rise, fall))
        dn_pulses.append((dn_rise, fall))
        if abs(dn_rise - up_rise) >= 200e-12 and perr_ok:
            perr_pulses.append((time + T / 2, time + 1.5 * T))
    if swap:
        up_pulses, dn_pulses = dn_pulses, up_pulses
    corners = [edge for pair in up_pulses + dn_pulses + perr_pulses for edge in pair]
    time = grid(integration.reference_stop(), corners)
    return time, wave(time, up_pulses), wave(time, dn_pulses), wave(time, perr_pulses)


def test_detector_known_answer():
    result = integration.detector(*detector_waves(), VDD)
    assert result["works"]
    assert result["offset"] == pytest.approx(0.0, abs=1e-13)
    assert result["aligned_pulse"] == pytest.approx(250e-12, abs=1e-13)
    assert result["pulse_errors"] == 0 and result["perr_errors"] == 0


def test_detector_takes_a_late_reference_as_a_static_offset():
    result = integration.detector(*detector_waves(ref_delay=480e-12), VDD)
    assert result["works"]
    assert result["offset"] == pytest.approx(-80e-12, abs=1e-13)
    assert result["aligned_pulse"] == pytest.approx(250e-12, abs=1e-13)


def test_detector_judges_perr_from_the_error_it_sees():
    # With the reference seen 250 ps late, fb 250 ps late is seen aligned (judged clear), and fb
    # 500 and 50 ps early and 750 ps late are seen 300 ps or more away (judged set).
    result = integration.detector(*detector_waves(ref_delay=650e-12), VDD)
    assert result["works"] and result["perr_errors"] == 0
    assert result["perr_judged"] == 4
    assert result["offset"] == pytest.approx(-250e-12, abs=1e-13)


@pytest.mark.parametrize("change", [{"swap": True}, {"gain": 2.0}, {"gain": 0.5}])
def test_detector_fails_a_swapped_or_wrongly_scaled_pair(change):
    result = integration.detector(*detector_waves(**change), VDD)
    assert not result["works"]
    assert result["transfer_error"] > 20e-12


def test_detector_counts_perr_and_pulse_errors():
    wide = sum(offset is not None and abs(offset) >= integration.PERR_SET for offset in integration.OFFSETS[:-1])
    assert wide == 3
    assert integration.detector(*detector_waves(perr_ok=False), VDD)["perr_errors"] == wide
    missing = integration.detector(*detector_waves(drop=3), VDD)
    assert missing["pulse_errors"] == 1 and not missing["works"]
    cleared = integration.detector(*detector_waves(pulse_under_clear=True), VDD)
    assert cleared["pulse_errors"] == 1 and not cleared["works"]


def test_detector_fails_a_short_reset_pulse():
    assert not integration.detector(*detector_waves(reset=60e-12), VDD)["works"]


def test_detector_rejects_a_flat_trace():
    time = grid(integration.reference_stop())
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        integration.detector(time, flat, flat, flat, VDD)


def test_shape_excess_against_the_fast_copy_in_either_order():
    fast = [(500e-12, 520e-12), (50e-12, 55e-12), (0.0, 0.0)]
    slow = [(500e-12, 560e-12), (50e-12, 72e-12), (0.0, 0.0)]
    # 40 ps at 500 ps is within its 50 ps share, 17 ps at 50 ps is 12 ps beyond its 5 ps
    assert integration.shape_excess(slow, fast) == pytest.approx(12e-12)
    assert integration.shape_excess(fast, slow) == pytest.approx(12e-12)
    assert integration.shape_excess(fast, fast) == pytest.approx(-0.0, abs=1e-15)


def test_shape_excess_fails_on_other_offsets():
    with pytest.raises(MeasureError):
        integration.shape_excess([(500e-12, 5e-10)], [(250e-12, 2.5e-10)])
    with pytest.raises(MeasureError):
        integration.shape_excess([], [])


def test_slowest_working_in_either_order():
    assert integration.slowest_working([0.15, 0.5, 1.0, 2.0], [True, True, False, True]) == 0.5
    assert integration.slowest_working([2.0, 1.0, 0.5, 0.15], [True, False, True, True]) == 0.5
    assert integration.slowest_working([0.5, 0.15], [True, True]) == 0.5
    assert integration.slowest_working([0.15, 0.5], [False, True]) == 0.0


# -----------------------------------------------------------------------------
# Input charge
# -----------------------------------------------------------------------------

def test_input_capacitance_from_the_charge_of_each_edge():
    edge, duty = 0.15e-9, 0.5
    ramp = integration.ramp(edge)
    times = integration.comparison_times()
    time = grid(integration.reference_stop(), [t + s * ramp / 2 + d * T for t in times
                                               for s in (-1, 1) for d in (0, duty)], step=2e-12)
    current = np.zeros_like(time)
    for start in times:
        rising = (time >= start - ramp / 2) & (time < start + ramp / 2)
        falling = (time >= start + duty * T - ramp / 2) & (time < start + duty * T + ramp / 2)
        current[rising] = -12e-15 * VDD / ramp
        current[falling] = 7e-15 * VDD / ramp
    rise, fall = integration.input_capacitance(time, current, VDD, edge, duty)
    assert rise == pytest.approx(12e-15, rel=0.02)
    assert fall == pytest.approx(7e-15, rel=0.02)


# -----------------------------------------------------------------------------
# clk_out edges
# -----------------------------------------------------------------------------

def trapezoid(rise, fall, period=1e-9, stop=14e-9):
    corners = []
    for start in np.arange(0.2e-9, stop - period, period):
        corners += [start, start + rise, start + period / 2, start + period / 2 + fall]
    time = grid(stop, corners, step=1e-12)
    value = np.interp(time, corners, [0, VDD, VDD, 0] * (len(corners) // 4))
    return time, value


def test_transition_times_of_a_known_edge_in_both_orders():
    time, value = trapezoid(100e-12, 50e-12)
    rise, fall = integration.transition_times(time, value, 0.2 * VDD, 0.8 * VDD, 6e-9)
    assert rise == pytest.approx(60e-12, rel=0.01) and fall == pytest.approx(30e-12, rel=0.01)
    time, value = trapezoid(50e-12, 100e-12)
    rise, fall = integration.transition_times(time, value, 0.1 * VDD, 0.9 * VDD, 6e-9)
    assert rise == pytest.approx(40e-12, rel=0.01) and fall == pytest.approx(80e-12, rel=0.01)


def test_edge_figures_name_the_levels_and_frequency():
    time, value = trapezoid(100e-12, 100e-12)
    figures = dict(integration.edge_figures(time, value, VDD))
    assert figures["clk_rise_2080_ps"] == pytest.approx(60, rel=0.01)
    assert figures["clk_fall_1090_ps"] == pytest.approx(80, rel=0.01)
    assert figures["clk_high_v"] == pytest.approx(VDD) and figures["clk_low_v"] == pytest.approx(0)
    assert figures["clk_f_mhz"] == pytest.approx(1000, rel=1e-3)


def test_transition_times_fail_without_edges():
    time = np.linspace(0, 14e-9, 1000)
    with pytest.raises(MeasureError):
        integration.transition_times(time, np.full_like(time, VDD), 0.2 * VDD, 0.8 * VDD, 6e-9)


# -----------------------------------------------------------------------------
# Band codes
# -----------------------------------------------------------------------------

def test_bracket_takes_the_nearer_of_two_adjacent_codes_in_either_order():
    assert integration.bracket({23: 985e6, 24: 1001e6, 25: 1020e6}, 1e9) == 24
    assert integration.bracket({23: 995e6, 24: 1011e6, 25: 1030e6}, 1e9) == 23
    assert integration.bracket({23: 990e6, 24: 1010e6}, 1e9) == 23


def test_bracket_needs_adjacent_codes_or_a_target_past_an_end():
    assert integration.bracket({0: 450e6, 63: 1470e6}, 1e9) is None
    assert integration.bracket({0: 650e6, 63: 1470e6}, 600e6) == 0
    assert integration.bracket({62: 1450e6, 63: 1470e6}, 1.5e9) == 63
    with pytest.raises(MeasureError):
        integration.bracket({23: 1010e6, 24: 990e6}, 1e9)


def test_next_codes_walk_toward_the_target():
    assert integration.next_codes({0: 450e6, 63: 1470e6}, 1e9, 24) == [23, 24, 25]
    low = {23: 950e6, 24: 965e6, 25: 980e6}
    assert integration.next_codes(low, 1e9, 24) == [26, 27]
    high = {23: 1020e6, 24: 1035e6, 25: 1050e6, 26: 1065e6}
    assert integration.next_codes(high, 1e9, 24) == [21, 22]
    assert integration.next_codes({0: 450e6, 1: 470e6}, 400e6, 0) == []


# -----------------------------------------------------------------------------
# Open-loop runs
# -----------------------------------------------------------------------------

def top_waves(ratio=10, clock_hz=1e9, perr_from=None):
    stop = 80e-9
    fb_rises = integration.RELEASE + 2e-9 + ratio / clock_hz * np.arange(7)
    clock_rises = 0.3e-9 + np.arange(0, stop * clock_hz - 1) / clock_hz
    corners = np.concatenate([fb_rises, fb_rises + ratio / clock_hz / 2,
                              clock_rises, clock_rises + 0.5 / clock_hz])
    time = grid(stop, corners)
    waves = {
        "fb": wave(time, [(r, r + ratio / clock_hz / 2) for r in fb_rises]),
        "clk_out": wave(time, [(r, r + 0.5 / clock_hz) for r in clock_rises]),
        "vmid": np.full_like(time, 0.9),
        "perr": wave(time, [(perr_from, stop)]) if perr_from else np.zeros_like(time),
        "vlo": np.zeros_like(time),
        "vhi": np.zeros_like(time),
    }
    for index, block in enumerate(integration.BLOCKS):
        waves[block] = np.full_like(time, -(index + 1) * 100e-6)
    return time, waves


def test_mode_result_known_currents_and_frequency():
    time, waves = top_waves()
    result = integration.mode_result(time, waves, VDD, 10, 1.01e9)
    assert result["f_hz"] == pytest.approx(1e9, rel=1e-4)
    assert result["vmid"] == pytest.approx(0.9)
    for index, block in enumerate(integration.BLOCKS):
        assert result["currents"][block] == pytest.approx((index + 1) * 100e-6)


def test_mode_result_fails_a_wrong_frequency_ratio_or_flag():
    time, waves = top_waves()
    with pytest.raises(MeasureError):
        integration.mode_result(time, waves, VDD, 10, 1.1e9)
    with pytest.raises(MeasureError):
        integration.mode_result(time, waves, VDD, 8, 1.0e9)
    time, waves = top_waves(perr_from=40e-9)
    with pytest.raises(MeasureError):
        integration.mode_result(time, waves, VDD, 10, 1.0e9)


def test_mode_result_fails_without_fb_edges():
    time, waves = top_waves()
    waves["fb"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        integration.mode_result(time, waves, VDD, 10, 1.0e9)


# -----------------------------------------------------------------------------
# Decks and command
# -----------------------------------------------------------------------------

def test_mode_deck_ties_the_reference_to_fb_and_vctrl_to_vmid():
    deck = integration.mode_deck("h.spice", "n.spice", VDD, 7, 21, 700e6)
    assert "xpfd  fb fb pfd_clr" in deck and "evctrl vctrl 0 vmid 0 1" in deck
    assert "vband0 band0 0 1.8" in deck and "vband1 band1 0 0" in deck and "vband4 band4 0 1.8" in deck
    assert "vp0 p0 0 1.8" in deck and "vp3 p3 0 0" in deck and "vicp2 icp2 0 1.8" in deck


def test_off_deck_holds_the_logic_off_outputs():
    deck = integration.off_deck("h.spice", "n.spice", VDD, 21)
    assert "ven en 0 0" in deck and "vhold hold 0 1.8" in deck
    assert "vdivrst div_rst 0 1.8" in deck and "vclr pfd_clr 0 1.8" in deck
    assert "evctrl" not in deck and ".ic" not in deck and "xpfd  ref_in fb" in deck


def test_reference_decks_drive_one_copy_each():
    decks = [integration.reference_deck("h.spice", "n.spice", "", VDD, index)
             for index in range(len(integration.copies()))]
    assert all(deck.count("xpfd  ref fb clr") == 1 for deck in decks)
    assert integration.LOGIC_CELL in decks[0] and "i(vlogic)" in decks[0]
    assert not any(integration.LOGIC_CELL in deck for deck in decks[1:])
    assert len({deck.split("vref  refs 0 ")[1].split(")")[0] for deck in decks}) == len(decks)


def test_reference_points_cross_half_at_the_comparison_times():
    points = np.array(integration.reference_points(1e-9, 0.2, VDD))
    time = grid(integration.reference_stop(), points[:, 0])
    value = np.interp(time, points[:, 0], points[:, 1])
    rises = measure.crossings(time, value, VDD / 2)
    falls = measure.crossings(time, value, VDD / 2, rising=False)
    assert rises == pytest.approx(integration.comparison_times(), abs=1e-13)
    assert falls - rises == pytest.approx(0.2 * T, abs=1e-13)


def test_command_fails_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "donar.integration"], env=environment,
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout
