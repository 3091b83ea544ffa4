# =============================================================================
# test_datasheet.py  datasheet tables, area estimate and band plots
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from donar import area, plots
from donar.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def characteristics():
    corners, rows = tables.read_limits(CASES / "datasheet.limits.toml")
    values = tables.read_values(CASES / "datasheet_values.csv")
    sources = tables.bench_sources(CASES / "datasheet.toml")
    status = {"relock": "pass", "range_high": "fail"}
    table = tables.electrical_rows(rows, values, sources, status, "run one", corners)
    placed = {}
    name = None
    for line in table:
        name = line[0] or name
        placed[(name, line[1])] = line
    return placed


# -----------------------------------------------------------------------------
# Characteristics table
# -----------------------------------------------------------------------------

def test_each_figure_lands_at_its_corner():
    placed = characteristics()
    assert placed[("range_high", "tt")][3] == "1503"
    assert placed[("range_high", "ss_hot")][3] == "999.9"
    assert placed[("range_high", "ff_cold")][3] == "1799"
    assert placed[("relock", "ff_cold")][3] == "801"
    assert placed[("power", "tt")][3] == "5.55"
    assert ("power", "ss_hot") not in placed


def test_limits_sides_and_boundaries():
    placed = characteristics()
    assert placed[("range_high", "tt")][7] == "met"
    assert placed[("range_high", "ss_hot")][7] == "not met"
    assert placed[("relock", "ss_hot")][7] == "met"
    assert placed[("relock", "ff_cold")][7] == "not met"
    assert placed[("ripple_jitter", "ss_hot")][7] == "not met (stretch)"
    assert placed[("ripple_jitter", "tt")][8] == "stretch, not gated"


def test_worst_sample_of_a_two_sided_row():
    placed = characteristics()
    assert placed[("duty_cycle", "tt")][3].startswith("54.2 (worst of 3 samples, 46 to 54.2)")
    assert placed[("duty_cycle", "ss_hot")][3].startswith("45.5 ")
    assert placed[("duty_cycle", "ff_cold")][3].startswith("44.9 ")
    assert placed[("duty_cycle", "ff_cold")][7] == "not met"
    assert placed[("duty_cycle", "ss_hot")][7] == "met"


def test_worst_in_both_orders():
    upper = {"max": 800}
    lower = {"min": 1000}
    both = {"min": 45, "max": 55}
    for values in ([700, 790], [790, 700]):
        assert tables.worst(values, upper) == 790
    for values in ([1200, 1010], [1010, 1200]):
        assert tables.worst(values, lower) == 1010
    for values in ([46.0, 54.5], [54.5, 46.0]):
        assert tables.worst(values, both) == 54.5
    assert tables.met(45, both) and tables.met(55, both)
    assert not tables.met(44.99, both) and not tables.met(55.01, both)


def test_sources_follow_the_benches():
    sources = tables.bench_sources(CASES / "datasheet.toml")
    assert sources["model"] == "model"
    assert sources["vco"] == "extracted core, schematics"
    assert sources["pump"] == "schematic"
    assert sources["cpdeck"] == "schematic"
    assert sources["oscdeck"] == "extracted"


def test_signoff_status_on_the_first_corner_only():
    placed = characteristics()
    assert placed[("relock", "tt")][8] == "pass"
    assert placed[("relock", "ss_hot")][8] == ""


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(tables.DatasheetError):
        tables.read_values(tmp_path / "values.csv")


def test_missing_column_fails():
    with pytest.raises(tables.DatasheetError, match="unit"):
        tables.read_values(CASES / "datasheet_values_no_unit.csv")


def test_garbled_value_fails():
    with pytest.raises(tables.DatasheetError):
        tables.read_values(CASES / "datasheet_values_garbled.csv")


def test_printed_figures_and_a_garbled_line():
    figures = tables.read_printed(CASES / "datasheet_model.log")
    assert figures == {"relock_n6_n7_ns": 595.0, "relock_step_off_ns": 635.0}
    with pytest.raises(tables.DatasheetError, match="unparsed"):
        tables.read_printed(CASES / "datasheet_model_garbled.log")


def test_relock_table_needs_every_pair(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model.log", folder / "command.log")
    with pytest.raises(tables.DatasheetError, match="relock_n6_n8_ns"):
        tables.relock_tables([tmp_path], ["tt"], "run one")


def test_whole_fragment_fails_without_a_run(tmp_path):
    assert tables.main([str(tmp_path / "donar"), "run one", "--no-report"]) == 1


# -----------------------------------------------------------------------------
# Area estimate
# -----------------------------------------------------------------------------

NETLIST = """* test block
.subckt donar_test a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM2 a b vss vss sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' m=3
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=1
XR1 a b vss sky130_fd_pr__res_high_po_0p35 l=10
xff a b vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
.ends
"""


def test_device_areas_add_up():
    library = {"sky130_fd_sc_hd__dfrtp_1": 25.0}
    found = area.estimate([NETLIST], ["donar_test"], library)
    # 2 x 1.58, 3 x 2 x (1.0 + 0.87), 200, 3.5 and 25
    assert found["donar_test"] == pytest.approx(3.16 + 11.22 + 200 + 3.5 + 25)


def test_unknown_cell_fails():
    with pytest.raises(area.AreaError, match="dfrtp"):
        area.estimate([NETLIST], ["donar_test"], {})


def test_cell_sizes_from_a_lef(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND\n")
    assert area.cell_areas(lef) == {"sky130_fd_sc_hd__inv_1": pytest.approx(3.7536)}
    (tmp_path / "empty.lef").write_text("VERSION 5.7 ;\n")
    with pytest.raises(area.AreaError):
        area.cell_areas(tmp_path / "empty.lef")


# -----------------------------------------------------------------------------
# Band plots
# -----------------------------------------------------------------------------

def write_bands(folder, corner, scale):
    path = folder / corner / "bands.csv"
    path.parent.mkdir(parents=True)
    (path.parent / "command.log.cmd").write_text("python3 -m donar.vco\n")
    lines = ["code,vctrl,f_mhz,iref_ua"]
    for code in range(4):
        for vctrl in (0.5, 0.9, 1.3):
            lines.append(f"{code},{vctrl},{scale * (300 + 20 * code + 300 * vctrl):.3f},20.0")
    path.write_text("\n".join(lines) + "\n")
    (path.parent / "command.log").write_text("cpu_s = 1.0\n")


def test_tuning_plot_of_three_corners(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss_hot", 0.8), ("ff_cold", 1.2)):
        write_bands(tmp_path, corner, scale)
    plots.tuning(tmp_path, tmp_path / "tuning.png", "three corners")
    assert (tmp_path / "tuning.png").stat().st_size > 0
    rows = plots.read_bands(tmp_path / "ss_hot" / "bands.csv")
    assert rows.shape == (12, 3)
    assert rows[-1, 2] == pytest.approx(0.8 * (300 + 60 + 390))


def test_tuning_plot_needs_every_corner(tmp_path):
    write_bands(tmp_path, "tt", 1.0)
    with pytest.raises(MeasureError):
        plots.tuning(tmp_path, tmp_path / "tuning.png", "three corners")


def test_band_table_without_a_column_fails(tmp_path):
    (tmp_path / "bands.csv").write_text("code,vctrl,iref_ua\n0,0.5,20\n0,0.9,28\n")
    with pytest.raises(MeasureError):
        plots.read_bands(tmp_path / "bands.csv")
    (tmp_path / "bands.csv").write_text("code,vctrl,f_mhz\n0,0.5,298\n0,0.9,oops\n")
    with pytest.raises(MeasureError):
        plots.read_bands(tmp_path / "bands.csv")


# -----------------------------------------------------------------------------
# Logic area from the flow bench
# -----------------------------------------------------------------------------

def write_flow(folder, text):
    log = folder / "spec" / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_flow_area_and_power_are_read(tmp_path):
    write_flow(tmp_path, "[INFO] routed\narea_um2 = 21500.5\ncell_area_um2 = 9000\npower_lock_mw = 0.82\n"
                         "power_default_mw = 1.64\nsetup_slack_slow_ns = 1.2\n")
    assert tables.flow_figures([tmp_path]) == {"area_um2": 21500.5, "cell_area_um2": 9000.0,
                                               "power_lock_mw": 0.82, "power_default_mw": 1.64}
    assert tables.flow_figures([tmp_path / "elsewhere"]) is None


def test_flow_without_area_fails(tmp_path):
    write_flow(tmp_path, "cell_area_um2 = 9000\npower_lock_mw = 0.82\npower_default_mw = 1.64\n")
    with pytest.raises(tables.DatasheetError, match="area_um2"):
        tables.flow_figures([tmp_path])


def test_a_bench_without_corners_is_given_once():
    corners, rows = tables.read_limits(CASES / "datasheet.limits.toml")
    values = tables.read_values(CASES / "datasheet_values.csv")
    table = tables.electrical_rows(rows, values, {}, {}, "run one", corners, flat={"model"})
    relock = [line for line in table if line[0] == "relock" or (line[0] == "" and line[1] == "no corner")]
    assert [line[1] for line in relock] == ["no corner"]
    assert relock[0][3] == "635"
