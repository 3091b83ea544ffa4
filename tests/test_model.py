# =============================================================================
# test_model.py  band search, lock time and the model against its equations
# =============================================================================

import math

import numpy as np
import pytest

from donar import fit, linear, measure, model, ngspice, tracking
from donar.fit import Fit

DEFAULTS = Fit(fit.read_params(fit.DEFAULTS))
PRELOAD = "\n".join(f"pre_osdi {path}" for path in model.OSDI)


def run(tmp_path, body, control):
    deck = (f"* model check\n.control\n{PRELOAD}\n.endc\n.include {model.TOP}\n{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return ngspice.figures(ngspice.run(deck, tmp_path, "check"))


# -----------------------------------------------------------------------------
# Band search and lock time
# -----------------------------------------------------------------------------

def test_search_keeps_the_nearer_code():
    # 1000 MHz lies 3 MHz above code 59 and 7 MHz below code 60, or the other way round
    assert model.search_code(lambda c: 403e6 + 10e6 * c, 10) == 60
    assert model.search_code(lambda c: 407e6 + 10e6 * c, 10) == 59


def test_search_stops_at_the_ends():
    assert model.search_code(lambda c: 700e6 + 5e6 * c, 6) == 0
    assert model.search_code(lambda c: 300e6 + 5e6 * c, 10) == 63


def test_lock_time_counts_to_the_sixteenth_edge():
    times = np.arange(60) * model.TREF
    errors = np.where(np.arange(60) < 20, 1e-9, 10e-12)
    assert model.lock_time(times, errors, 0.0) == pytest.approx(35 * model.TREF)


def test_lock_time_is_none_when_the_error_returns():
    times = np.arange(60) * model.TREF
    errors = np.where((np.arange(60) < 20) | (np.arange(60) == 58), 1e-9, -10e-12)
    assert model.lock_time(times, errors, 0.0) is None


# -----------------------------------------------------------------------------
# Model against its equations
# -----------------------------------------------------------------------------

CODE = 37
BANDS = "\n".join(f"vb{b} b{b} 0 {1.8 * (CODE >> b & 1)}" for b in range(6))


def test_oscillator_follows_its_equation(tmp_path):
    body = f"""{BANDS}
vc vc 0 1.1
vm vm 0 {DEFAULTS.vmid}
vbias bias 0 1
vi iref 0 0
nosc vc vm b5 b4 b3 b2 b1 b0 bias out outn iref osc
.model osc donar_vco (i_base={DEFAULTS.i_base} i_lsb={DEFAULTS.i_lsb} i_bow=-5e-10
+ gm={DEFAULTS.gm} gm2=-8e-6 f_unit={DEFAULTS.f_unit} alpha={DEFAULTS.alpha} kappa=-0.03
+ beta0={DEFAULTS.beta0})
.tran 100p 60n 0 250p"""
    control = """run
meas tran span trig v(out) val=0.9 rise=5 targ v(out) val=0.9 rise=45
meas tran current avg i(vi) from=1n to=50n
echo hz = $&span
echo iref = $&current"""
    figures = run(tmp_path, body, control)
    bent = Fit(dict(DEFAULTS.params, i_bow=-5e-10, gm2=-8e-6, kappa=-0.03))
    assert 40 / figures["hz"] == pytest.approx(float(bent.frequency(CODE, 1.1)), rel=2e-3)
    assert figures["iref"] == pytest.approx(float(bent.iref(CODE, 1.1)), rel=1e-3)


@pytest.mark.parametrize("side", ["up", "dn"])
def test_pump_current_follows_the_trim(tmp_path, side):
    up, down = (1.8, 0) if side == "up" else (0, 1.8)
    body = f"""vup up 0 {up}
vdn dn 0 {down}
vi2 i2 0 1.8
vi1 i1 0 1.8
vi0 i0 0 0
vhold hold 0 0
vm vm 0 0.9
iiref 0 iref 100u
vforce vc 0 0.9
npump up dn i2 i1 i0 hold vm iref vc c1 pump
.model pump donar_pump (up_gain=0.9 dn_gain=1.1)"""
    figures = run(tmp_path, body, "op\nlet current = i(vforce)\necho current = $&current")
    expected = 18 / 16 * 100e-6 * (0.9 if side == "up" else -1.1)
    assert figures["current"] == pytest.approx(expected, rel=1e-3)


def test_detector_flags_a_late_fb_for_one_cycle(tmp_path):
    body = """vref ref 0 pulse(0 1.8 10n 50p 50p 4.95n 10n)
vfb fb 0 pwl(0 0 10.275n 0 10.325n 1.8 14.95n 1.8 15n 0 20.025n 0 20.075n 1.8 24.95n 1.8 25n 0
+ 30n 0 30.05n 1.8 34.95n 1.8 35n 0)
vclr clr 0 0
xpfd ref fb clr up dn perr donar_pfd_beh t_clk=100p t_reset=150p window=150p"""
    control = """tran 5p 40n
meas tran first find v(perr) at=19n
meas tran second find v(perr) at=29n
meas tran width trig v(up) val=0.9 rise=3 targ v(up) val=0.9 fall=3
echo first = $&first
echo second = $&second
echo width = $&width"""
    figures = run(tmp_path, body, control)
    assert figures["first"] > 1.5
    assert figures["second"] < 0.3
    assert figures["width"] == pytest.approx(152e-12, abs=5e-12)


def test_divider_restarts_on_the_nth_edge(tmp_path):
    body = """vclk clk 0 pulse(0 1.8 1n 20p 20p 480p 1n)
vp3 p3 0 0
vp2 p2 0 1.8
vp1 p1 0 1.8
vp0 p0 0 1.8
vrst rst 0 pwl(0 1.8 5.5n 1.8 5.55n 0)
xdiv clk p3 p2 p1 p0 rst fb donar_div_beh t_clk=100p"""
    control = """tran 5p 30n
meas tran first when v(fb)=0.9 rise=1
meas tran second when v(fb)=0.9 rise=2
echo first = $&first
echo second = $&second"""
    figures = run(tmp_path, body, control)
    # clock edges cross 0.9 V at k + 0.01 ns, and the 7th after 5.5 ns is at 12.01 ns
    assert figures["first"] == pytest.approx(12.01e-9 + 0.117e-9, abs=10e-12)
    assert figures["second"] - figures["first"] == pytest.approx(7e-9, abs=1e-12)


def test_step_agrees_with_the_linear_loop(tmp_path):
    code = model.search_codes(DEFAULTS)[10]
    vctrl = model.lock_vctrl(DEFAULTS, code, 10)
    step = model.phase_step(fit.DEFAULTS, tmp_path, 1.8, code, vctrl)
    loop = linear.Loop(float(DEFAULTS.pump_current(code, vctrl)), float(DEFAULTS.kvco(code, vctrl)),
                       10, DEFAULTS.r, DEFAULTS.c1, DEFAULTS.c2)
    settle, overshoot = linear.step_figures(*loop.step_errors(1e-9, 200))
    assert step["initial"] == pytest.approx(1e-9, abs=50e-12)
    assert step["settle"] == pytest.approx(settle, rel=0.2)
    assert step["overshoot_pct"] == pytest.approx(overshoot, rel=0.2)


@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_release_step_starts_one_step_from_fb(tmp_path, step):
    # Released at the lock point, the model's first early rise comes the step ahead of fb's first
    # edge, so the first error is the step with its sign, and the response agrees with the
    # locked loop's step.
    code = model.search_codes(DEFAULTS)[10]
    vctrl = model.lock_vctrl(DEFAULTS, code, 10)
    released = model.release_step(fit.DEFAULTS, tmp_path, 1.8, code, vctrl, 10, step)
    locked = model.phase_step(fit.DEFAULTS, tmp_path, 1.8, code, vctrl, step=step)
    assert released["initial"] == pytest.approx(step, abs=20e-12)
    assert model.TREF < released["first_fb"] < 3 * model.TREF
    assert released["settle"] == pytest.approx(locked["settle"], abs=2 * model.TREF)
    assert released["overshoot_pct"] == pytest.approx(locked["overshoot_pct"], abs=5)


# -----------------------------------------------------------------------------
# Tracker emulation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, step", [(40, -1), (0, 1)])
def test_tracker_stops_at_the_first_code_inside_the_window(start, step):
    ratio = 8
    held = model.tracked_code(DEFAULTS, start, ratio)
    volts = DEFAULTS.vctrl_for(held, ratio * model.REFERENCE_HZ)
    before = DEFAULTS.vctrl_for(held - step, ratio * model.REFERENCE_HZ)
    assert DEFAULTS.v_low <= volts <= DEFAULTS.v_high
    assert not DEFAULTS.v_low <= before <= DEFAULTS.v_high


def test_relock_cases_cover_every_pair_and_shift_stale_codes():
    codes = model.search_codes(DEFAULTS)
    stale = {n: min(c + 3, 63) for n, c in codes.items()}
    cases = model.relock_cases(DEFAULTS, codes, stale)
    pairs = {(c["from"], c["to"]) for c in cases if c["kind"] == "pair"}
    assert len(pairs) == 20 and all(a != b for a, b in pairs)
    others = [c for c in cases if c["kind"] == "other"]
    assert len(others) == 20
    for c in others:
        held = model.tracked_code(DEFAULTS, stale[c["from"]], c["from"])
        assert c["code_from"] == held
        assert c["code_to"] == tracking.shifted(stale, c["from"], held)[c["to"]]


def test_stale_codes_move_in_proportion_to_code_plus_base():
    # N = 10 stored 12 codes fast lies outside the window and is stepped back, and each other
    # code moves by (code + base) / (N = 10 code + base) of every step, to the nearest code.
    codes = model.search_codes(DEFAULTS)
    stale = {n: min(c + round(12 * (c + 8) / (codes[10] + 8)), 63) for n, c in codes.items()}
    cases = [c for c in model.relock_cases(DEFAULTS, codes, stale)
             if c["kind"] == "other" and c["from"] == 10]
    held = cases[0]["code_from"]
    assert held < stale[10] - 3
    scale = (held + tracking.BASE) / (stale[10] + tracking.BASE)
    for c in cases:
        exact = (stale[c["to"]] + tracking.BASE) * scale - tracking.BASE
        assert abs(c["code_to"] - exact) <= 0.6
    moved = {c["to"]: stale[c["to"]] - c["code_to"] for c in cases}
    assert moved[6] < moved[9] < stale[10] - held


# -----------------------------------------------------------------------------
# Runs that cannot start
# -----------------------------------------------------------------------------

def test_cold_start_fails_without_the_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "COSIM_LIBRARY", tmp_path / "missing.so")
    with pytest.raises(model.ModelError):
        model.cold_start(DEFAULTS, fit.DEFAULTS, tmp_path)


def test_model_runs_fail_without_the_compiled_modules(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", [tmp_path / "missing.osdi"])
    with pytest.raises(model.ModelError):
        model.run_netlists(["* empty\n.end\n"], tmp_path, "none")


# -----------------------------------------------------------------------------
# Agreement with the transistors
# -----------------------------------------------------------------------------

def test_agreement_is_relative_to_the_transistors():
    assert model.agreement_pct(360e-9, 300e-9) == pytest.approx(20.0)
    assert model.agreement_pct(300e-9, 360e-9) == pytest.approx(100 / 6)
    assert model.agreement_pct(15.0, 20.0) == pytest.approx(25.0)


def test_agreement_fails_without_a_transistor_figure():
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(model.ModelError):
            model.agreement_pct(1.0, bad)


def test_release_start_keeps_the_distance_from_lock():
    # transistors released 89 mV above their lock point, model locks 48 mV higher
    assert model.release_start(0.814, 0.855, 0.766) == pytest.approx(0.903)
    assert model.release_start(0.766, 0.855, 0.814) == pytest.approx(0.807)
    # released below lock
    assert model.release_start(0.9085, 0.8992, 0.9109) == pytest.approx(0.8968)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_release_start_fails_without_a_lock_point(bad):
    with pytest.raises(model.ModelError):
        model.release_start(0.9, 0.9, bad)
