# =============================================================================
# test_readme_tables.py  README result tables from a sign-off run
# =============================================================================

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("readme_tables", ROOT / "doc" / "readme_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def run_folder(tmp_path, cpu=None):
    """A run of the datasheet case configuration: values, report and command logs."""
    run = tmp_path / "donar"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"seconds": 1403.2},
                                                                               "faults": {"seconds": 366}}}))
    cpu = cpu or {("vco", "tt"): 479, ("vco", "ss_hot"): 491, ("vco", "ff_cold"): 710,
                  ("model", "tt"): 425, ("duty", "tt_sample_1"): 38, ("duty", "tt_sample_2"): 40,
                  ("loop", "tt"): 480, ("loop", "ss_hot"): 705, ("loop", "ff_cold"): 576, ("pump", "tt"): 55}
    for (bench, where), seconds in cpu.items():
        folder = run / "spec" / bench / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"# a comment\nother = 1\ncpu_s = {seconds}\n")
    return run


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def test_time_report_is_read():
    wall, user, system = tables.read_time(CASES / "ci_time.log")
    assert wall == pytest.approx(30 * 60 + 43.12)
    assert (user, system) == (11133.42, 281.07)


def test_hours_in_the_wall_time(tmp_path):
    path = tmp_path / "time.log"
    path.write_text((CASES / "ci_time.log").read_text().replace("30:43.12", "1:40:40"))
    assert tables.read_time(path)[0] == 6040


def test_garbled_or_missing_time_fails(tmp_path):
    with pytest.raises(tables.DatasheetError, match="wall time"):
        tables.read_time(CASES / "ci_time_garbled.log")
    with pytest.raises(tables.DatasheetError):
        tables.read_time(tmp_path / "none.log")
    path = tmp_path / "time.log"
    path.write_text("\n".join(line for line in (CASES / "ci_time.log").read_text().splitlines()
                              if "System" not in line))
    with pytest.raises(tables.DatasheetError, match="system"):
        tables.read_time(path)


def test_pending_rows_need_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# list\nrow_a     three words here\n\ndonar:spec:relock   over the limit\n")
    assert tables.read_pending(path) == [("row_a", "three words here"), ("donar:spec:relock", "over the limit")]
    path.write_text("lonely\n")
    with pytest.raises(tables.DatasheetError, match="without a reason"):
        tables.read_pending(path)


def test_cpu_by_bench_corner_and_sample(tmp_path):
    cpu = tables.bench_cpu(run_folder(tmp_path), CASES / "datasheet.toml")
    assert cpu["vco"] == {"tt": [479], "ss_hot": [491], "ff_cold": [710]}
    assert sorted(cpu["duty"]["tt"]) == [38, 40]
    body = tables.cpu_table(cpu)
    duty = next(row for row in body if row[0] == "duty")
    assert duty[1] == "78 (2 samples)" and duty[-1] == 2
    assert body[-1][-2] == f"{479 + 491 + 710 + 425 + 78 + 480 + 705 + 576 + 55:.0f}"


def test_a_command_bench_without_cpu_fails(tmp_path):
    run = run_folder(tmp_path, {("vco", "tt"): 1, ("model", "tt"): 1, ("duty", "tt"): 1, ("loop", "tt"): 1})
    with pytest.raises(tables.DatasheetError, match="pump"):
        tables.bench_cpu(run, CASES / "datasheet.toml")
    (run / "spec" / "vco" / "tt" / "command.log").write_text("no figure here\n")
    with pytest.raises(tables.DatasheetError):
        tables.bench_cpu(run, CASES / "datasheet.toml")


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def test_results_mark_a_missed_corner_and_range_the_samples():
    corners, rows = tables.read_limits(CASES / "datasheet.limits.toml")
    values = tables.read_values(CASES / "datasheet_values.csv")
    cornered, single = tables.result_tables(rows, values, {}, set())
    placed = {row[0]: row for row in cornered}
    assert placed["range_high"][2] == "1503" and placed["range_high"][3] == "999.9, not met"
    assert placed["relock"][3] == "800" and placed["relock"][4] == "801, not met"
    assert placed["duty_cycle"][4] == "44.9 to 55 (3 samples), not met"
    assert placed["power"][3] == "not a corner of the row"
    assert single == []


def test_rows_of_a_bench_without_corners_stand_apart():
    _, rows = tables.read_limits(CASES / "datasheet.limits.toml")
    values = tables.read_values(CASES / "datasheet_values.csv")
    cornered, single = tables.result_tables(rows, values, {}, {"model"})
    assert [row[0] for row in single] == ["relock"]
    assert "relock" not in [row[0] for row in cornered]


def test_open_items_take_this_runs_figure(tmp_path):
    run = run_folder(tmp_path)
    _, rows = tables.read_limits(CASES / "datasheet.limits.toml")
    values = tables.read_values(run / "spec" / "values.csv")
    cpu = tables.bench_cpu(run, CASES / "datasheet.toml")
    pending = [("donar:spec:relock", "over at ff_cold, note ci-cpu"),
               ("loop_bench_cpu", "over at one corner"),
               ("ci_cpu_budget", "over the budget"),
               ("crossing_bias_current", "outside its range, note crossings")]
    body = {row[0]: row for row in tables.open_items(pending, rows, values, cpu, 205.4, run)}
    assert body["donar:spec:relock"][1] == "635 at tt, 800 at ss_hot, 801 at ff_cold ns"
    assert body["donar:spec:relock"][4] == "ci-cpu"
    assert body["loop_bench_cpu"][1] == "480 at tt, 705 at ss_hot, 576 at ff_cold CPU s"
    assert body["ci_cpu_budget"][1] == "205 CPU min"
    assert body["crossing_bias_current"][1] == "not in this run"
    assert body["crossing_bias_current"][4] == "crossings"


def test_readme_blocks_are_replaced_and_must_exist():
    text = "a\n<!-- readme_tables run_time start -->\nold\n<!-- readme_tables run_time end -->\nb\n"
    assert tables.rewrite(text, {"run_time": ["new", "lines"]}) == (
        "a\n<!-- readme_tables run_time start -->\nnew\nlines\n<!-- readme_tables run_time end -->\nb\n")
    with pytest.raises(tables.DatasheetError, match="no markers for results"):
        tables.rewrite(text, {"run_time": ["x"], "results": ["y"]})
    with pytest.raises(tables.DatasheetError, match="unknown block"):
        tables.rewrite(text, {})


def test_total_power_adds_the_logic_and_needs_both():
    values = {("power", "tt"): [(None, 5.73, "schematic")]}
    line = tables.total_power(values, {"power_lock_mw": 0.57}, "run one")[0]
    assert "5.73 mW" in line and "0.570 mW" in line and "6.30 mW" in line
    with pytest.raises(tables.DatasheetError):
        tables.total_power({}, {"power_lock_mw": 0.565}, "run one")
    with pytest.raises(tables.DatasheetError):
        tables.total_power(values, {}, "run one")


def test_span_text_truncates_minutes():
    assert tables.span_text(37 * 60 + 34.42) == "37 min 34 s"
    assert tables.span_text(30 * 60 + 43.12) == "30 min 43 s"
    assert tables.span_text(59.6) == "1 min 0 s"
