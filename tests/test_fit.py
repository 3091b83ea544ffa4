# =============================================================================
# test_fit.py  block fits from known tables and run outputs
# =============================================================================

import math
from collections import namedtuple

import numpy as np
import pytest

from donar import fit
from donar.fit import Fit, FitError
from donar.measure import MeasureError

# the fields of an oscillator run that the fit reads
Point = namedtuple("Point", "hz iref")

KNOWN = {"i_base": 30e-6, "i_lsb": 2e-6, "i_bow": -5e-10, "gm": 40e-6, "gm2": -8e-6,
         "beta0": fit.BETA0, "f_unit": 1.2e9, "alpha": 0.5, "kappa": -0.03, "vmid": 0.9}


def table_of(params, points):
    model = Fit(params)
    return {(c, v): Point(float(model.frequency(c, v)), float(model.iref(c, v))) for c, v in points}


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------

def test_oscillator_fit_recovers_its_equation():
    params, residuals = fit.fit_oscillator(table_of(KNOWN, fit.oscillator_grid(1.8)), 0.9)
    for name in ("i_base", "i_lsb", "i_bow", "gm", "gm2", "f_unit", "alpha", "kappa"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-6)
    assert residuals["fit_f_pct"] < 1e-6


def test_kvco_is_the_slope_of_the_frequency():
    model = Fit(KNOWN)
    for vctrl in (0.6, 0.9, 1.2):
        slope = (model.frequency(20, vctrl + 1e-4) - model.frequency(20, vctrl - 1e-4)) / 2e-4
        assert model.kvco(20, vctrl) == pytest.approx(slope, rel=1e-5)


def test_vctrl_for_inverts_the_frequency():
    model = Fit(KNOWN)
    for vctrl in (0.55, 0.9, 1.25):
        assert model.vctrl_for(20, float(model.frequency(20, vctrl))) == pytest.approx(vctrl, abs=1e-9)


def test_oscillator_fit_rejects_a_dead_point():
    table = table_of(KNOWN, fit.oscillator_grid(1.8))
    key = next(iter(table))
    table[key] = table[key]._replace(iref=0.0)
    with pytest.raises(FitError):
        fit.fit_oscillator(table, 0.9)


def test_a_fast_ring_is_fitted_from_its_lowest_points():
    fast = dict(KNOWN, gm=2 * KNOWN["gm"], f_unit=1.3 * KNOWN["f_unit"])
    table = table_of(fast, fit.oscillator_grid(1.8))
    assert sum(p.hz <= fit.FIT_MAX_HZ for p in table.values()) < fit.FIT_MIN_POINTS
    params, _ = fit.fit_oscillator(table, 0.9)
    assert params["gm"] == pytest.approx(fast["gm"], rel=1e-3)


def test_oscillator_fit_with_too_few_points_fails():
    table = table_of(KNOWN, fit.oscillator_grid(1.8)[:fit.FIT_MIN_POINTS - 1])
    with pytest.raises(FitError):
        fit.fit_oscillator(table, 0.9)


def test_other_temperature_fit_moves_the_bands_only():
    hotter = dict(KNOWN, i_base=24e-6, i_lsb=1.8e-6, alpha=0.45)
    table = table_of(hotter, [(c, 0.9) for c in fit.OTHER_CODES])
    other = fit.other_fit(Fit(KNOWN), table)
    assert other.i_base == pytest.approx(24e-6, rel=1e-6)
    assert other.i_lsb == pytest.approx(1.8e-6, rel=1e-6)
    assert other.alpha == pytest.approx(0.45, rel=1e-6)
    assert other.gm == KNOWN["gm"]


def test_other_temperature_fit_of_a_fast_ring_takes_its_lowest_points():
    faster = dict(KNOWN, f_unit=2.5 * KNOWN["f_unit"], i_lsb=1.8e-6)
    table = table_of(faster, [(c, 0.9) for c in fit.OTHER_CODES])
    assert sum(p.hz <= fit.FIT_MAX_HZ for p in table.values()) < fit.OTHER_MIN_POINTS
    other = fit.other_fit(Fit(KNOWN), table)
    assert other.i_lsb == pytest.approx(1.8e-6, rel=1e-6)


# -----------------------------------------------------------------------------
# Pump and filter
# -----------------------------------------------------------------------------

def pump_output(up=0.99, up_slope=-0.02, down=1.01, down_slope=0.03, conductance=1e-3):
    lines = []
    for side, sign, gain, slope in (("up", 1, up, up_slope), ("dn", -1, down, down_slope)):
        for v in fit.PUMP_VOLTS:
            value = sign * gain * (1 + slope * (v - 0.9)) * fit.PUMP_IREF
            lines.append(f"pump {side} 4 {fit.PUMP_IREF} {v} {value:.9e}")
        for code in (3, 5):
            lines.append(f"pump {side} {code} {fit.PUMP_IREF} 0.9 {sign * (12 + code) / 16 * gain * fit.PUMP_IREF:.9e}")
        for current in fit.PUMP_IREFS:
            lines.append(f"pump {side} 4 {current} 0.9 {sign * gain * current:.9e}")
    lines += ["pump hold 4 0 1.0 %.9e" % (-conductance * 0.1), "pump hold 4 0 0.9 0"]
    return "\n".join(lines)


def test_pump_fit_recovers_gains_and_hold():
    params, residuals = fit.fit_pump(pump_output(), 1.8, 10e3)
    assert params["up_gain"] == pytest.approx(0.99, rel=1e-6)
    assert params["dn_gain"] == pytest.approx(1.01, rel=1e-6)
    assert params["up_slope"] == pytest.approx(-0.02, rel=1e-4)
    assert params["dn_slope"] == pytest.approx(0.03, rel=1e-4)
    ron = params["ron"]
    assert 1 / ron + 1 / (10e3 + ron) == pytest.approx(1e-3, rel=1e-6)
    assert residuals["fit_pump_pct"] < 1e-3


def test_pump_fit_fails_on_a_missing_or_garbled_line():
    good = pump_output().splitlines()
    with pytest.raises(FitError):
        fit.fit_pump("\n".join(good[1:]), 1.8, 10e3)
    with pytest.raises(FitError):
        fit.fit_pump("\n".join(good + ["pump up 4 0.0001 0.5 nan?"]), 1.8, 10e3)


def test_pump_fit_rejects_swapped_directions():
    swapped = pump_output().replace("pump up", "pump tmp").replace("pump dn", "pump up")
    with pytest.raises(FitError):
        fit.fit_pump(swapped.replace("pump tmp", "pump dn"), 1.8, 10e3)


# -----------------------------------------------------------------------------
# Whole vctrl node
# -----------------------------------------------------------------------------

NODE = {"r": 12.3e3, "c1": 10.8e-12, "c2": 0.21e-12, "g2": -0.3e-6}
NODE_HZ = np.logspace(5, math.log10(2e8), 34)


def node_file(path, node=NODE, hz=NODE_HZ):
    """A node.wrdata of the form ngspice writes: frequency and value for g, b and each block's g, b."""
    y = fit.node_admittance(hz, node["r"], node["c1"], node["c2"], node["g2"])
    rows = []
    for f, value in zip(hz, y):
        columns = [value.real, value.imag]
        for block in fit.NODE_BLOCKS:
            share = value / len(fit.NODE_BLOCKS)
            columns += [share.real, share.imag]
        rows.append(" ".join(f"{f:.10e} {c:.10e}" for c in columns))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_node_fit_recovers_the_filter_and_a_negative_conductance(tmp_path):
    hz, columns = fit.read_node(node_file(tmp_path / "node.wrdata"))
    found, residual = fit.fit_node(hz, columns["g"], columns["c"], fit.NODE_START)
    for name in ("r", "c1", "c2"):
        assert found[name] == pytest.approx(NODE[name], rel=1e-4)
    assert found["g2"] == pytest.approx(-0.3e-6, rel=1e-3)
    assert residual < 1e-3
    shares = sum(columns[f"c_{block}"] for block in fit.NODE_BLOCKS)
    assert np.allclose(shares, columns["c"])


def test_node_fit_tells_c2_from_c1_in_both_orders(tmp_path):
    swapped = dict(NODE, c2=0.9e-12, c1=6e-12)
    hz, columns = fit.read_node(node_file(tmp_path / "node.wrdata", swapped))
    found, _ = fit.fit_node(hz, columns["g"], columns["c"], fit.NODE_START)
    assert found["c2"] == pytest.approx(0.9e-12, rel=1e-4)
    assert found["c1"] == pytest.approx(6e-12, rel=1e-4)


def test_node_read_fails_on_a_short_or_garbled_file(tmp_path):
    good = node_file(tmp_path / "node.wrdata").read_text().splitlines()
    short = tmp_path / "short.wrdata"
    short.write_text("\n".join(line.rsplit(" ", 2)[0] for line in good) + "\n")
    with pytest.raises(MeasureError):
        fit.read_node(short)
    garbled = tmp_path / "garbled.wrdata"
    garbled.write_text("\n".join(good[:3] + ["1e6 nan? 0"] + good[4:]) + "\n")
    with pytest.raises(MeasureError):
        fit.read_node(garbled)
    with pytest.raises(OSError):
        fit.read_node(tmp_path / "missing.wrdata")


def test_node_fit_needs_points_in_the_band():
    hz = np.array([1e4, 2e4, 3e4, 1e9])
    with pytest.raises(FitError):
        fit.fit_node(hz, np.ones(4) * 1e-6, np.ones(4) * 1e-12, fit.NODE_START)


def test_lock_point_takes_the_code_nearest_the_frequency():
    known = Fit(KNOWN)
    code, vctrl = fit.lock_point(known, 1e9)
    nearest = np.argmin(np.abs(known.frequency(np.arange(64), known.vmid) - 1e9))
    assert code == nearest
    assert float(known.frequency(code, vctrl)) == pytest.approx(1e9, rel=1e-6)
    low, _ = fit.lock_point(known, 1e9, vctrl=known.vmid - 0.2)
    high, _ = fit.lock_point(known, 1e9, vctrl=known.vmid + 0.2)
    assert low > code > high


# -----------------------------------------------------------------------------
# Detector, divider and bias
# -----------------------------------------------------------------------------

def detector_output(delay=300e-12, width=250e-12, window=135e-12, start=10e-9, charge=0.0):
    lines = [f"pfd charge {charge}"]
    for k, offset in enumerate(fit.detector_cases()):
        edge = start + k * fit.PFD_PERIOD
        up, down = edge + delay, edge + offset + delay
        last = max(up, down)
        flag = 1.8 if offset > window else 0.0
        lines.append(f"pfd {k} {offset} {up} {last + width} {down} {last + width} {flag}")
    return "\n".join(lines)


def test_detector_fit_known_answer():
    params, figures = fit.fit_detector(detector_output(), 1.8, 10e-9)
    assert figures["pfd_delay_ps"] == pytest.approx(300, abs=1e-6)
    assert figures["pfd_pulse_ps"] == pytest.approx(250, abs=1e-6)
    assert figures["pfd_window_ps"] == pytest.approx(135, abs=1e-6)
    assert params["pfd_t_clk"] == pytest.approx(300e-12 - fit.BRIDGE_DELAY)
    assert params["t_reset"] == pytest.approx(250e-12 - fit.RESET_GATES)
    assert params["pfd_skew"] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_detector_skew_carries_the_aligned_charge(sign):
    # two aligned comparisons leave 2 fC of down charge each at 100 uA, so dn runs 20 ps long
    charge = -sign * 2 * 2e-15
    params, _ = fit.fit_detector(detector_output(charge=charge), 1.8, 10e-9)
    assert params["pfd_skew"] == pytest.approx(sign * 20e-12, rel=1e-6)
    params, _ = fit.fit_detector(detector_output(), 1.8, 10e-9, up_gain=1.0, dn_gain=1.04)
    assert params["pfd_skew"] == pytest.approx(-0.04 * 250e-12 / 1.04, rel=1e-6)


def test_detector_fit_fails_without_a_flag_edge():
    lines = detector_output(window=1e-9)
    with pytest.raises(FitError):
        fit.fit_detector(lines, 1.8, 10e-9)
    with pytest.raises(FitError):
        fit.fit_detector("\n".join(detector_output().splitlines()[:-1]), 1.8, 10e-9)
    with pytest.raises(FitError):
        fit.fit_detector("\n".join(detector_output().splitlines()[1:]), 1.8, 10e-9)


def test_bias_fit_known_answer():
    params, figures = fit.fit_bias(f"bias {fit.BIAS_EN + 60e-9} 2e-5 0.9 0.6 1.2")
    assert figures["bias_settle_ns"] == pytest.approx(60)
    assert params["tau_bias"] == pytest.approx(60e-9 / math.log(50))
    assert (params["vmid"], params["v_low"], params["v_high"]) == (0.9, 0.6, 1.2)
    assert figures["bias_osc_ua"] == pytest.approx(20)


def test_bias_fit_fails_dead_or_unsettled():
    for line in (f"bias {fit.BIAS_EN + 60e-9} 1e-7 0.9 0.6 1.2", "bias 0 2e-5 0.9 0.6 1.2",
                 "bias x 2e-5 0.9 0.6 1.2", ""):
        with pytest.raises(FitError):
            fit.fit_bias(line)


def test_divider_fit_from_waves(tmp_path):
    period, delay, vdd = 1e-9, 450e-12, 1.8
    time = np.arange(0, fit.DIV_RELEASE + 2.5 * fit.DIV_RATIO * period, 2e-12)
    diff = 0.35 * np.sin(2 * math.pi * time / period)
    clock = np.where(np.sin(2 * math.pi * (time - 0.3e-9) / period) > 0, vdd, 0.0)
    first = (math.ceil(fit.DIV_RELEASE / period) + fit.DIV_RATIO - 1) * period
    fb = np.zeros_like(time)
    for k in range(3):
        edge = first + k * fit.DIV_RATIO * period + delay
        fb[(time >= edge) & (time < edge + 2e-9)] = vdd
    rows = np.column_stack([time, 0.9 + diff / 2, time, 0.9 - diff / 2, time, clock, time, fb])
    np.savetxt(tmp_path / "fit_div.wrdata", rows)
    params, figures = fit.fit_divider(tmp_path, vdd)
    assert figures["div_delay_ps"] == pytest.approx(450, abs=3)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    params = fit.read_params(fit.DEFAULTS)
    fitted = Fit({name: value * 1.5 for name, value in params.items()})
    fit.write_params(fitted, tmp_path / "p.param", "tt")
    back = fit.read_params(tmp_path / "p.param")
    assert back == pytest.approx({name: value * 1.5 for name, value in params.items()}, rel=1e-5)


def test_parameter_file_rejects_a_garbled_line(tmp_path):
    path = tmp_path / "bad.param"
    path.write_text(".param donar_alpha = 0.55\n.param alpha 0.55\n")
    with pytest.raises(FitError):
        fit.read_params(path)


def test_write_params_needs_every_parameter(tmp_path):
    with pytest.raises(FitError):
        fit.write_params(Fit({"alpha": 0.5}), tmp_path / "p.param", "tt")


def test_locked_loop_equals_the_code_values_at_a_lock_point():
    model = Fit(dict(KNOWN, up_gain=0.97, up_slope=0.02, dn_gain=1.02, dn_slope=-0.01))
    for code in (5, 20):
        vctrl = model.vctrl_for(code, 800e6)
        icp, kvco = model.locked(800e6, vctrl, trim=5)
        assert icp == pytest.approx(float(model.pump_current(code, vctrl, 5)), rel=1e-9)
        assert kvco == pytest.approx(float(model.kvco(code, vctrl)), rel=1e-9)


def test_points_above_the_modes_leave_the_law_alone():
    table = table_of(KNOWN, fit.oscillator_grid(1.8))
    fast = {k: v for k, v in table.items() if v.hz > fit.FIT_MAX_HZ}
    assert fast
    bent = dict(table)
    bent.update({k: Point(v.hz * 1.25, v.iref) for k, v in fast.items()})
    params, _ = fit.fit_oscillator(bent, 0.9)
    assert params["alpha"] == pytest.approx(KNOWN["alpha"], rel=1e-6)
