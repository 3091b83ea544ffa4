# =============================================================================
# test_band_table.py  oscillator law include from a fit
# =============================================================================

import re
import shutil
from pathlib import Path

import pytest

from donar import fit as fitting
from view import band_table

ROOT = Path(__file__).resolve().parent.parent.parent
PARAMS = ROOT / "model" / "donar_pll_model.param"


def run_folder(tmp_path, extracted=True, params=PARAMS):
    shutil.copy(params, tmp_path / "donar_pll_model.param")
    first = "* donar_osc, extracted by the project" if extracted else "* donar_osc"
    (tmp_path / "cells.spice").write_text(f"* The cells of bench loopfit\n{first}\n.subckt donar_osc a b\n.ends\n")
    return tmp_path / "donar_pll_model.param"


def generate(tmp_path, **kwargs):
    path = run_folder(tmp_path, **kwargs)
    output = tmp_path / "table.svh"
    assert band_table.main([str(path), str(output), "--run-name", "loopfit at abc1234"]) == 0
    return output.read_text()


def test_header_names_the_run_corner_and_core(tmp_path):
    lines = generate(tmp_path).splitlines()
    assert lines[1] == "// donar_band_table.svh  generated, do not edit"
    head = "\n".join(lines[:8])
    assert "make view-table" in head and "'loopfit at abc1234'" in head
    assert "fit at tt" in head and "extracted oscillator core" in head
    assert re.search(r"bandwidth \d+\.\d\d to \d+\.\d\d MHz", head)


def test_schematic_core_is_named(tmp_path):
    assert "schematic oscillator core" in generate(tmp_path, extracted=False)


def test_values_and_law_at_both_ends(tmp_path):
    text = generate(tmp_path)
    fit = fitting.Fit(fitting.read_params(PARAMS))
    gm = float(re.search(r"FIT_GM\s+=\s*(\S+);", text).group(1))
    assert gm == pytest.approx(fit.gm, rel=1e-6)
    for code in (0, 63):
        hz = float(re.search(rf"^\s+{code}: band_hz = (\S+);", text, re.MULTILINE).group(1))
        kvco = float(re.search(rf"^\s+{code}: band_kvco = (\S+);", text, re.MULTILINE).group(1))
        assert hz == pytest.approx(float(fit.frequency(code, fit.vmid)), rel=1e-8)
        assert kvco == pytest.approx(float(fit.kvco(code, fit.vmid)), rel=1e-8)
    low = float(re.search(r"^\s+0: band_hz = (\S+);", text, re.MULTILINE).group(1))
    high = float(re.search(r"^\s+63: band_hz = (\S+);", text, re.MULTILINE).group(1))
    assert 2 < high / low < 5


def test_missing_cells_fail(tmp_path):
    path = run_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(band_table.TableError):
        band_table.read_run(path)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(band_table.TableError):
        band_table.read_run(tmp_path / "none.param")
    path = run_folder(tmp_path)
    text = path.read_text()
    path.write_text(text.replace(".param donar_gm2", ".param donar_gm2 2.0"))
    with pytest.raises(fitting.FitError):
        band_table.read_run(path)
    path.write_text("\n".join(line for line in text.splitlines() if "donar_window" not in line))
    with pytest.raises(band_table.TableError):
        band_table.read_run(path)
    path.write_text(text.replace("fitted at tt", "of unknown corner"))
    with pytest.raises(band_table.TableError):
        band_table.read_run(path)


def test_falling_bands_fail(tmp_path):
    path = run_folder(tmp_path)
    fit, _, _ = band_table.read_run(path)
    fit.params["i_lsb"] = -fit.i_lsb
    with pytest.raises(band_table.TableError):
        band_table.band_values(fit)
