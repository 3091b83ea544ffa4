# =============================================================================
# test_bridge_lattice.py  the logic's bridge delays against ngspice's step lattice
# =============================================================================

# An edge seen by an adc_bridge changes the logic's outputs t_in + t_clk_q later. When that sum
# is a whole number of the deck's 20 ps bound, the outputs' breakpoints lie on the lattice of
# steps after the detecting time point, and past 3.8 us the summed time falls a few rounding
# units short of them: ngspice then takes a sliver of a step, which stops the transistor loop.
# The first decks below stand in for the loop with a slow sine, the same bridges and a digital
# buffer of the clock-to-output delay, over 5 us at the loop's 20 ps bound. The last ones hold the
# loop bench's, the search run's and the relock run's own sources and donar_ctrl through d_cosim,
# with small capacitors for the circuit, which is how the circuit looks in the quiet bias wait.

import re

import numpy as np
import pytest

from donar import loop, logic, ngspice, relock, search

STOP = 5e-6
SLIVER = 1e-18


def cosim_delays():
    text = logic.COSIM.read_text()
    found = dict(re.findall(r"\b(t_in|t_clk_q)=(\d+)p\b", text))
    if set(found) != {"t_in", "t_clk_q"}:
        raise AssertionError("the cosim subcircuit lacks t_in or t_clk_q in ps")
    return int(found["t_in"]) * 1e-12, int(found["t_clk_q"]) * 1e-12


def deck(t_in, t_clk_q):
    step = loop.TIME_STEP
    return f"""* bridge delay against the step lattice
.option method=trap
vfb fb 0 sin(0.9 0.9 103.1e6)
ain [fb] [dfb] adcm
.model adcm adc_bridge(in_low=0.9 in_high=0.9 rise_delay={t_in:.4g} fall_delay={t_in:.4g})
abuf dfb dq dbuf
.model dbuf d_buffer(rise_delay={t_clk_q:.4g} fall_delay={t_clk_q:.4g})
aout [dq] [q] dacm
.model dacm dac_bridge(out_low=0 out_high=1.8 t_rise=80p t_fall=80p)
r1 q n1 1k
c1 n1 0 20f
.control
set num_threads=1
set filetype=binary
tran {step:.4g} {STOP:.4g} 0 {step:.4g}
write lattice.raw v(n1)
.endc
.end
"""


def read_times(path):
    """The time vector of a binary ngspice raw file of real vectors."""
    data = path.read_bytes()
    head, marker, rest = data.partition(b"Binary:\n")
    if not marker:
        raise AssertionError(f"{path} is not a binary raw file")
    fields = dict(line.split(":", 1) for line in head.decode().splitlines() if ":" in line)
    variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    values = np.frombuffer(rest[:8 * variables * points], dtype="<f8")
    if values.size != variables * points:
        raise AssertionError(f"{path} holds fewer points than its header says")
    return values.reshape(points, variables)[:, 0]


def count(tmp_path, text, stop, simulate=ngspice.run):
    simulate(text, tmp_path, "lattice")
    times = read_times(tmp_path / "lattice.raw")
    if times[-1] < stop * (1 - 1e-9):
        raise AssertionError("the lattice run ended early")
    return int(np.count_nonzero(np.diff(times) < SLIVER))


def slivers(tmp_path, t_in, t_clk_q):
    return count(tmp_path, deck(t_in, t_clk_q), STOP)


def quiet_deck(body, stop):
    """The logic through d_cosim with a bench's sources, its outputs on small capacitors."""
    outputs = ("hold", "en", "div_rst", "pfd_clr", "band5", "band0", "icp2", "lock")
    loads = "\n".join(f"c{name} {name} 0 50f" for name in outputs)
    return f"""* quiet stand-in of a transistor loop deck
.include {logic.COSIM}
.option method=trap
vdd vdd 0 1.8
{body}
rfb fb 0 1k
rperr perr 0 1k
rvlo vlo 0 1k
rvhi vhi 0 1k
xctrl ref_in fb rst_n enable mode3 mode2 mode1 mode0
+ addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 perr vlo vhi
+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0
+ div_rst pfd_clr hold en lock lol cal_fail vdd 0 donar_ctrl_cosim vdd_level=1.8
cpin ref_in 0 5f
{loads}
.control
set num_threads=1
set xtrtol=7
set filetype=binary
save v(ref_in) v(hold)
tran {loop.TIME_STEP:.4g} {stop:.4g} 0 {loop.TIME_STEP:.4g}
write lattice.raw v(ref_in) v(hold)
.endc
.end
"""


def loop_sources(stop):
    rises = list(loop.FIRST_RISE + loop.REF_PERIOD * np.arange(int(stop / loop.REF_PERIOD) + 1))
    return loop.loop_body(1.8, 24, 0.9, rises, stop).split(".ic")[0]


def six_digits(points, per_line=6):
    text = [f"{t:.6e} {v:.4g}" for t, v in points]
    return "pwl(" + "\n+ ".join(" ".join(text[i:i + per_line])
                                for i in range(0, len(text), per_line)) + ")"


def test_the_former_reference_edges_take_a_sliver_in_the_bias_wait(tmp_path, monkeypatch):
    # the known case: 151 ps edges written to 7 digits, first sliver at 50.28 ns
    monkeypatch.setattr(loop, "EDGE", 151e-12)
    monkeypatch.setattr(ngspice, "pwl", six_digits)
    assert count(tmp_path, quiet_deck(loop_sources(0.2e-6), 0.2e-6), 0.2e-6, logic.simulate) > 0


def test_the_loop_bench_sources_take_no_sliver(tmp_path):
    stop = 2e-6
    assert count(tmp_path, quiet_deck(loop_sources(stop), stop), stop, logic.simulate) == 0


def test_the_search_run_sources_take_no_sliver(tmp_path):
    body = search.body(1.8, 0.9).split(".ic")[0]
    assert count(tmp_path, quiet_deck(body, search.STOP), search.STOP, logic.simulate) == 0


def test_the_relock_run_sources_take_no_sliver(tmp_path):
    body = relock.body(1.8, 0.9, 6, 10, {6: 4, 10: 24}).split(".ic")[0]
    assert count(tmp_path, quiet_deck(body, relock.STOP), relock.STOP, logic.simulate) == 0


def test_a_delay_on_the_lattice_takes_slivers(tmp_path):
    # the known case: 10 ps and 350 ps, 18 steps of 20 ps
    assert slivers(tmp_path, 10e-12, 350e-12) > 100


def test_the_cosim_delays_take_no_sliver(tmp_path):
    t_in, t_clk_q = cosim_delays()
    assert slivers(tmp_path, t_in, t_clk_q) == 0
