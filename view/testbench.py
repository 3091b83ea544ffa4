# =============================================================================
# testbench.py  Icarus run of the behavioural view and its results
# =============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from donar import linear
from donar.fit import Fit
from view.band_table import VALUES

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "view"
INCLUDE = VIEW / "donar_band_table.svh"
TESTBENCH = ROOT / "tests" / "view" / "donar_pll_behav_test.sv"
TOP = "donar_pll_behav_test"
TIMEOUT = 300

CHECK = re.compile(r"^(PASS|FAIL) (\S+): (.*)$")
FIGURE = re.compile(r"^figure (\w+) = (\S+)")
TOTAL = re.compile(r"^(checks|failures) = (\d+)$")
STEP_POINT = re.compile(r"^step_point = (\d+) (\d+) (\S+)$")
STEP_ERRORS = re.compile(r"^step_error_ps = (.*)$")
LOCALPARAM = re.compile(r"^localparam real\s+(FIT_\w+)\s*=\s*(\S+);")

# The view's step is compared with the fitted linear loop, whose detector is a
# half-period delay: the cycle of the largest undershoot within a quarter, and
# the overshoot within a third.
PEAK_TOLERANCE = 0.25
OVERSHOOT_TOLERANCE = 0.35


class ViewError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def sources(view, rtl=ROOT / "rtl"):
    rtl_files = sorted(str(path) for path in Path(rtl).glob("*.sv") if path.name != "donar_ctrl_cosim.sv")
    return [str(TESTBENCH), str(view), *rtl_files]


def run(folder, include_dir=VIEW, view=VIEW / "donar_pll_behav.sv"):
    """Compile and run the testbench; returns vvp's exit code and output. A missing tool, a
    compile error or a time-out raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ViewError(f"{tool} is not on the path")
    image = Path(folder) / f"{TOP}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(include_dir), "-o", str(image),
                                  "-s", TOP, *sources(view)], capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.is_file():
        raise ViewError("iverilog failed: " + compile_run.stderr.strip()[:400])
    try:
        sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ViewError(f"vvp ran over {TIMEOUT} s") from error
    (Path(folder) / f"{TOP}.log").write_text(sim.stdout + sim.stderr)
    return sim.returncode, sim.stdout + sim.stderr


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

@dataclass
class Results:
    checks: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    step_point: tuple = None
    step_errors: np.ndarray = None
    total: int = 0
    failures: int = 0

    def failed(self):
        return [(name, detail) for status, name, detail in self.checks if status == "FAIL"]

    def names(self):
        return {name for _, name, _ in self.checks}


def parse(text):
    """Checks, figures and the step of a testbench log. The totals must be present and agree
    with the check lines."""
    results = Results()
    totals = {}
    for line in text.splitlines():
        if match := CHECK.match(line):
            results.checks.append(match.groups())
        elif match := FIGURE.match(line):
            results.figures[match.group(1)] = float(match.group(2))
        elif match := TOTAL.match(line):
            totals[match.group(1)] = int(match.group(2))
        elif match := STEP_POINT.match(line):
            results.step_point = (int(match.group(1)), int(match.group(2)), float(match.group(3)))
        elif match := STEP_ERRORS.match(line):
            try:
                results.step_errors = np.array([float(value) for value in match.group(1).split()]) * 1e-12
            except ValueError as error:
                raise ViewError(f"garbled step errors: {error}") from None
    if set(totals) != {"checks", "failures"}:
        raise ViewError("the testbench printed no totals")
    results.total, results.failures = totals["checks"], totals["failures"]
    if results.total != len(results.checks) or results.failures != len(results.failed()):
        raise ViewError(f"{len(results.checks)} check lines and {len(results.failed())} failures "
                        f"against totals {results.total} and {results.failures}")
    if results.step_point is None or results.step_errors is None or results.step_errors.size < 20:
        raise ViewError("the testbench printed no step")
    return results


# -----------------------------------------------------------------------------
# Step against the fitted linear loop
# -----------------------------------------------------------------------------

def include_fit(path=INCLUDE):
    """The fit values written into the include, as a Fit."""
    labels = {label: name for name, label in VALUES}
    params = {}
    for line in Path(path).read_text().splitlines():
        if match := LOCALPARAM.match(line.strip()):
            if match.group(1) in labels:
                params[labels[match.group(1)]] = float(match.group(2))
    missing = sorted(set(labels.values()) - set(params))
    if missing:
        raise ViewError(f"{path} lacks " + ", ".join(missing))
    return Fit(params)


def step_shape(errors):
    """Cycle of the largest undershoot and the overshoot in percent of the step."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or errors[0] <= 0:
        raise ViewError("a step must start with a positive error")
    peak = int(np.argmin(errors))
    return peak, -100.0 * errors[peak] / errors[0]


def step_agreement(errors, loop):
    """The view's step against the linear loop's for the same step and number of cycles."""
    errors = np.asarray(errors, dtype=float)
    _, expected = loop.step_errors(errors[0], errors.size)
    view_peak, view_overshoot = step_shape(errors)
    loop_peak, loop_overshoot = step_shape(expected)
    if loop_overshoot <= 0:
        raise ViewError("the linear loop has no undershoot to compare")
    ok = (abs(view_peak - loop_peak) <= PEAK_TOLERANCE * loop_peak
          and abs(view_overshoot - loop_overshoot) <= OVERSHOOT_TOLERANCE * loop_overshoot)
    return {"view_peak": view_peak, "loop_peak": loop_peak, "view_overshoot": view_overshoot,
            "loop_overshoot": loop_overshoot, "ok": ok}


def step_loop(results, fit):
    ratio, code, vctrl = results.step_point
    return linear.loop_at(fit, code, vctrl, ratio)
