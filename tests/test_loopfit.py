# =============================================================================
# test_loopfit.py  fitted loop figures of the short bench
# =============================================================================

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from donar import linear, model, ngspice
from donar.fit import Fit

ROOT = Path(__file__).resolve().parent.parent

# A linear V2I with one exponent: Icp Kvco / N = (12 + trim)/16 beta0 alpha gm fref at every
# ratio and vctrl, so the trims alone set the extremes.
FLAT = {"i_base": 30e-6, "i_lsb": 2e-6, "i_bow": 0.0, "gm": 40e-6, "gm2": 0.0,
        "beta0": 2.0, "f_unit": 1.2e9, "alpha": 0.5, "kappa": 0.0, "vmid": 0.9,
        "v_low": 0.6, "v_high": 1.2, "up_gain": 1.0, "up_slope": 0.0, "dn_gain": 1.0,
        "dn_slope": 0.0, "r": 13.5e3, "c1": 8.9e-12, "c2": 0.25e-12}


def flat_loop(trim):
    gain = (12 + trim) / 16 * 2.0 * 0.5 * 40e-6 * 100e6
    return linear.Loop(100e-6, gain * 10 / 100e-6, 10, FLAT["r"], FLAT["c1"], FLAT["c2"])


def printed(capsys, fit):
    # figures are printed to six digits
    rows = model.report_sweep(fit, model.search_codes(fit))
    return rows, ngspice.figures(capsys.readouterr().out)


# -----------------------------------------------------------------------------
# Figures of the sweep
# -----------------------------------------------------------------------------

def test_sweep_figures_come_from_the_extreme_trims(capsys):
    _, figures = printed(capsys, Fit(dict(FLAT)))
    assert figures["bandwidth_max_mhz"] == pytest.approx(flat_loop(5).bandwidth() / 1e6, rel=1e-5)
    assert figures["bandwidth_min_mhz"] == pytest.approx(flat_loop(3).bandwidth() / 1e6, rel=1e-5)
    assert figures["loop_product_max"] == pytest.approx(4.25, rel=1e-5)
    assert figures["loop_product_min"] == pytest.approx(3.75, rel=1e-5)
    margins = (flat_loop(trim).phase_margin() for trim in linear.TRIMS)
    assert figures["phase_margin_deg"] == pytest.approx(min(margins), abs=1e-3)


def test_doubled_gm_raises_the_greatest_bandwidth(capsys):
    _, plain = printed(capsys, Fit(dict(FLAT)))
    _, doubled = printed(capsys, Fit(dict(FLAT, gm=2 * FLAT["gm"])))
    assert doubled["bandwidth_max_mhz"] > 1.6 * plain["bandwidth_max_mhz"]
    assert doubled["loop_product_max"] == pytest.approx(2 * plain["loop_product_max"], rel=1e-5)


def test_sweep_figures_are_the_worst_rows(capsys):
    fit = Fit(dict(FLAT, gm2=-30e-6, up_slope=0.2, dn_slope=-0.1))
    rows, figures = printed(capsys, fit)
    bandwidths = [row["bandwidth"] / 1e6 for row in rows]
    assert figures["bandwidth_max_mhz"] == pytest.approx(max(bandwidths), rel=1e-5)
    assert figures["bandwidth_min_mhz"] == pytest.approx(min(bandwidths), rel=1e-5)
    assert figures["phase_margin_deg"] == pytest.approx(min(r["margin"] for r in rows), abs=1e-3)
    assert figures["bandwidth_max_mhz"] > figures["bandwidth_min_mhz"]


def test_sweep_without_a_filter_value_fails():
    params = dict(FLAT)
    del params["c1"]
    with pytest.raises(AttributeError):
        model.report_sweep(Fit(params), {n: 10 for n in model.RATIOS})


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_bench_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "donar.loopfit"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr
    assert "bandwidth_max_mhz" not in result.stdout


def test_bench_simulates_the_model_benchs_cells():
    config = tomllib.loads((ROOT / "signoff" / "donar.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["loopfit"]["cell"] == benches["model"]["cell"]
