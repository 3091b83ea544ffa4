# =============================================================================
# test_view.py  behavioural view in Icarus against its checks and the loop
# =============================================================================

import dataclasses
import re

import numpy as np
import pytest

from donar import linear
from view import testbench

PAIRS = [(a, b) for a in range(6, 11) for b in range(6, 11) if a != b]


# -----------------------------------------------------------------------------
# Whole testbench
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("view")
    code, text = testbench.run(folder)
    parsed = testbench.parse(text)
    assert code == 0 and parsed.failures == 0, "\n".join(f"{n}: {d}" for n, d in parsed.failed()) or text[-2000:]
    return parsed


def test_every_case_ran(results):
    names = results.names()
    wanted = {f"cold_{n}.settling" for n in range(6, 11)} | {f"cold_{n}.clk_out" for n in range(6, 11)}
    wanted |= {f"relock_{a}_to_{b}.settling" for a, b in PAIRS}
    wanted |= {f"relock_{a}_to_{b}.clk_out" for a, b in PAIRS}
    wanted |= {"law.table", "off.clk_out_low", "off.registers", "reference_stop.lol", "reference_stop.relock",
               "step.lock_held", "reset_in_lock.outputs", "reset_in_lock.settling",
               "reset_in_search.searching", "reset_in_search.settling", "unknown_outputs"}
    assert wanted <= names, sorted(wanted - names)


def test_figures_within_the_specification(results):
    assert 0 < results.figures["cold_start_worst_ns"] <= 3000
    assert 0 < results.figures["relock_worst_ns"] <= 800
    assert results.figures["clk_out_error_worst_pct"] <= 0.1


def test_step_follows_the_fitted_loop(results):
    loop = testbench.step_loop(results, testbench.include_fit())
    agreement = testbench.step_agreement(results.step_errors, loop)
    assert agreement["ok"], agreement


def test_garbled_table_fails(tmp_path):
    text = testbench.INCLUDE.read_text()
    value = float(re.search(r"FIT_F_UNIT\s*=\s*(\S+);", text).group(1))
    garbled = re.sub(r"(FIT_F_UNIT\s*=\s*)\S+;", lambda m: f"{m.group(1)}{2 * value:.6e};", text)
    assert garbled != text
    (tmp_path / testbench.INCLUDE.name).write_text(garbled)
    code, output = testbench.run(tmp_path, include_dir=tmp_path)
    parsed = testbench.parse(output)
    assert code != 0 and "law.table" in {name for name, _ in parsed.failed()}


def test_undriven_output_is_counted(tmp_path):
    text = (testbench.VIEW / "donar_pll_behav.sv").read_text()
    broken = text.replace("always @(lol_q)      lol      <= #(LOGIC_DELAY) lol_q;\n", "")
    assert broken != text
    (tmp_path / "donar_pll_behav.sv").write_text(broken)
    code, output = testbench.run(tmp_path, view=tmp_path / "donar_pll_behav.sv")
    parsed = testbench.parse(output)
    assert code != 0 and "unknown_outputs" in {name for name, _ in parsed.failed()}


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(testbench.ViewError):
        testbench.run(tmp_path)


# -----------------------------------------------------------------------------
# Log and step
# -----------------------------------------------------------------------------

LOG = """PASS law.table: fine
FAIL cold_6.settling: 3100.0 ns
step_point = 9 19 0.836862
step_error_ps = 250.00 184.41 128.13 83.22 48.08 21.07 0.73 -14.24 -24.88 -32.13 -36.74 -39.34 -40.41 -40.34 -39.46 -38.00 -36.14 -34.03 -31.79 -29.50
figure relock_worst_ns = 577.8 (6 to 9)
checks = 2
failures = 1
"""


def test_log_counts_a_failure():
    parsed = testbench.parse(LOG)
    assert parsed.failed() == [("cold_6.settling", "3100.0 ns")]
    assert parsed.figures["relock_worst_ns"] == pytest.approx(577.8)
    assert parsed.step_point == (9, 19, pytest.approx(0.836862))
    assert parsed.step_errors[0] == pytest.approx(250e-12)


@pytest.mark.parametrize("broken", [
    LOG.replace("failures = 1\n", ""),
    LOG.replace("checks = 2", "checks = 3"),
    LOG.replace("failures = 1", "failures = 0"),
    LOG.replace("-39.34", "-39,34"),
    "\n".join(line for line in LOG.splitlines() if not line.startswith("step_point")),
])
def test_incomplete_or_garbled_log_fails(broken):
    with pytest.raises(testbench.ViewError):
        testbench.parse(broken)


def test_step_shape_of_a_known_sequence():
    assert testbench.step_shape([100.0, 50.0, -20.0, -10.0]) == (2, pytest.approx(20.0))
    with pytest.raises(testbench.ViewError):
        testbench.step_shape([-100.0, 50.0])


def test_step_agreement_catches_a_loop_twice_as_fast_or_slow():
    loop = linear.Loop(90e-6, 186e6, 9, 13.6e3, 9.0e-12, 0.21e-12)
    _, errors = loop.step_errors(250e-12, 80)
    assert testbench.step_agreement(errors, loop)["ok"]
    for other in (dataclasses.replace(loop, kvco=2 * loop.kvco), dataclasses.replace(loop, kvco=loop.kvco / 2),
                  dataclasses.replace(loop, r=2 * loop.r), dataclasses.replace(loop, r=loop.r / 2)):
        assert not testbench.step_agreement(errors, other)["ok"]
        _, other_errors = other.step_errors(250e-12, 80)
        assert not testbench.step_agreement(other_errors, loop)["ok"]


def test_include_values_read_back(tmp_path):
    fit = testbench.include_fit()
    assert 0.85 < fit.vmid < 0.95 and fit.r > 0
    text = testbench.INCLUDE.read_text()
    cut = tmp_path / "cut.svh"
    cut.write_text("\n".join(line for line in text.splitlines() if "FIT_C2" not in line))
    with pytest.raises(testbench.ViewError):
        testbench.include_fit(cut)


def test_committed_table_matches_its_law():
    fit = testbench.include_fit()
    text = testbench.INCLUDE.read_text()
    table = dict((int(c), float(v)) for c, v in re.findall(r"^\s+(\d+): band_hz = (\S+);", text, re.MULTILINE))
    assert sorted(table) == list(range(64))
    expected = np.array([float(fit.frequency(code, fit.vmid)) for code in range(64)])
    assert np.array([table[code] for code in range(64)]) == pytest.approx(expected, rel=1e-5)
