# =============================================================================
# test_jitter.py  known-answer tests of the jitter measurements
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from donar import jitter, ngspice
from donar.jitter import JitterError

CASES = Path(__file__).parent / "cases"

PERIOD = 1e-9
FOUR_KT = 4 * 1.380649e-23 * 300.15


def write_raw(path, names, rows, cut=0):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])


# -----------------------------------------------------------------------------
# Phases
# -----------------------------------------------------------------------------

def test_phases_count_from_the_last_rising_edge():
    edges = (np.arange(10) + 0.25) * PERIOD
    times = np.array([1.25, 3.75, 5.5]) * PERIOD
    assert jitter.phases_of(times, edges) == pytest.approx([0.0, 0.5, 0.25])
    with pytest.raises(JitterError):
        jitter.phases_of(np.array([0.1 * PERIOD]), edges)


def test_schedule_spreads_each_class_over_the_cycle():
    kicks = jitter.schedule(PERIOD)
    times = np.array([time for _, time in kicks]) / PERIOD
    for which in range(len(jitter.KICKS)):
        phases = np.sort(times[[i for i, (kind, _) in enumerate(kicks) if kind == which]] % 1)
        assert np.diff(phases) == pytest.approx(np.full(jitter.PHASES - 1, 1 / jitter.PHASES))
    assert np.min(np.diff(times)) >= jitter.SPACING


# -----------------------------------------------------------------------------
# Kick shifts
# -----------------------------------------------------------------------------

def kicked_edges(shifts, decay, kick_times, count=400):
    """Reference edges every half period and kicked edges that settle geometrically."""
    reference = (np.arange(count) + 0.3) * PERIOD / 2
    delay = np.zeros(count)
    total = 0.0
    for shift, time in zip(shifts, kick_times):
        after = reference > time
        n = np.cumsum(after) - 1
        delay[after] = total + shift + 3 * shift * decay ** n[after]
        total += shift
    return reference, reference + delay


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_shifts_recover_unequal_kicks(sign):
    kick_times = (10 + 3 * np.arange(6) + 0.1) * PERIOD
    shifts = sign * np.array([2e-13, -5e-14, 8e-13, 1e-15, -3e-13, 4e-14])
    reference, kicked = kicked_edges(shifts, 0.5, kick_times, count=2 * 32)
    found, before, decay = jitter.settled_shifts(kick_times, reference, kicked, PERIOD)
    assert decay == pytest.approx(0.5, rel=1e-6)
    assert found == pytest.approx(shifts, rel=1e-6, abs=1e-20)
    assert before == pytest.approx(np.concatenate(([0], np.cumsum(shifts)[:-1])), abs=1e-20)


def test_settled_shifts_refuse_bad_edges():
    kick_times = np.array([10.1, 13.1]) * PERIOD
    reference, kicked = kicked_edges([1e-13, 1e-13], 0.5, kick_times, count=40)
    with pytest.raises(JitterError):
        jitter.settled_shifts(kick_times, reference, kicked[:-1], PERIOD)
    with pytest.raises(JitterError):
        jitter.settled_shifts(kick_times, reference, kicked + 0.3 * PERIOD, PERIOD)
    with pytest.raises(JitterError):
        jitter.settled_shifts(np.array([10.1, 10.6]) * PERIOD, reference, kicked, PERIOD)


# -----------------------------------------------------------------------------
# Impulse sensitivity moments
# -----------------------------------------------------------------------------

def test_moments_of_a_sampled_sensitivity():
    phases = (np.arange(24) + 0.37) / 24
    rms, mean = jitter.moments(phases, 0.3 + np.cos(2 * np.pi * phases))
    assert mean == pytest.approx(0.3, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-2)


def test_periodic_interpolation_wraps_the_cycle():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert jitter.periodic(phases, values, np.array([0.0, 0.95, 0.25])) == pytest.approx([5.0, 7.0, 2.5])
    with pytest.raises(JitterError):
        jitter.periodic(np.array([0.25, 1.25]), np.array([1.0, 2.0]), np.array([0.5]))
    with pytest.raises(JitterError):
        jitter.moments(phases, values)


# -----------------------------------------------------------------------------
# Raw files and noise contributions
# -----------------------------------------------------------------------------

def test_raw_file_reads_and_truncated_one_fails(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 1e-9]])
    raw = jitter.read_raw(path)
    assert raw["onoise_spectrum"] == pytest.approx([2e-9, 1e-9])
    write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 1e-9]], cut=8)
    with pytest.raises(JitterError):
        jitter.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: nothing\nValues:\n0 1\n")
    with pytest.raises(JitterError):
        jitter.read_raw(tmp_path / "text.raw")


def contributions(**changes):
    mos = "onoise.m.xosc.xmn1_0.msky130_fd_pr__nfet_01v8"
    res = "onoise_r.xlpf.xr1.rbody"
    spectra = {
        mos: np.array([5.0, 5.0]), mos + ".id": np.array([3.0, 3.0]), mos + ".1overf": np.array([4.0, 4.0]),
        res: np.array([2.0, 2.0]), res + "_thermal": np.array([2.0, 2.0]), res + "_1overf": np.array([0.0, 0.0]),
        "onoise_spectrum": np.array([math.sqrt(29), math.sqrt(29)]),
    }
    spectra.update(changes)
    return spectra


def test_device_contributions_split_white_from_flicker():
    found = jitter.devices(contributions())
    assert found[("xosc", "xmn1_0")][0] == pytest.approx([9.0, 9.0])
    assert found[("xosc", "xmn1_0")][1] == pytest.approx([16.0, 16.0])
    assert found[("xlpf", "xr1")][0] == pytest.approx([4.0, 4.0])


def test_negative_or_lost_noise_fails():
    mos = "onoise.m.xosc.xmn1_0.msky130_fd_pr__nfet_01v8"
    with pytest.raises(JitterError):
        jitter.devices(contributions(**{mos + ".id": np.array([-3.0, 3.0])}))
    with pytest.raises(JitterError):
        jitter.devices(contributions(**{mos + ".id": np.array([np.nan, 3.0])}))
    with pytest.raises(JitterError):
        jitter.devices(contributions(onoise_spectrum=np.array([4.0, 4.0])))
    with pytest.raises(JitterError):
        jitter.devices(contributions(**{mos: np.array([6.0, 6.0])}))
    with pytest.raises(JitterError):
        jitter.devices({"frequency": np.array([1.0])})


def test_resistor_divider_noise_through_ngspice(tmp_path):
    deck = "\n".join([
        "* divider noise", "vin in 0 dc 0 ac 1", "xtop in out half r=1k", "xbottom out 0 half r=3k",
        ".subckt half a b r=1k", "r1 a b {r}", ".ends",
        ".control", "set filetype=binary", "noise v(out) vin dec 1 1e3 1e4 1", "setplot previous",
        "write divider.raw", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "divider")
    found = jitter.devices(jitter.read_raw(tmp_path / "divider.raw"))
    assert found[("xtop",)][0] == pytest.approx(FOUR_KT * 1e3 * (3 / 4) ** 2, rel=1e-3)
    assert found[("xbottom",)][0] == pytest.approx(FOUR_KT * 3e3 * (1 / 4) ** 2, rel=1e-3)
    assert jitter.group_of(("xbias", "xr1")) == "bias"
    assert jitter.group_of(("xosc", "xmd4")) == "dac"
    assert jitter.group_of(("xosc", "xmv")) == "v2i"


# -----------------------------------------------------------------------------
# Ring devices by their terminals
# -----------------------------------------------------------------------------

def test_ring_devices_found_by_terminals():
    found = jitter.ring_devices(CASES / "osc_ring_renamed.spice")
    assert found == {
        "xa": ("pair", 0, 0.0), "xb": ("load", 0, 0.5), "xc": ("tail", 0, 0.0),
        "xd": ("pair", 2, 0.5), "xe": ("tail", 2, 0.0), "xf": ("load", 1, 0.5),
    }


def test_ring_without_tails_fails(tmp_path):
    text = (CASES / "osc_ring_renamed.spice").read_text()
    path = tmp_path / "no_tails.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(("XC", "XE"))))
    with pytest.raises(JitterError):
        jitter.ring_devices(path)
    with pytest.raises(JitterError):
        jitter.ring_devices(CASES / "folded_bands.csv")


# -----------------------------------------------------------------------------
# Extracted devices by their schematic names
# -----------------------------------------------------------------------------

def test_extracted_fingers_take_schematic_names():
    names = jitter.schematic_names(CASES / "osc_drawn_extracted.spice", CASES / "osc_drawn_reference.spice")
    assert names == {"x0": "xmv", "x1": "xmv", "x2": "xmr", "x3": "xrv", "x4": "xrv", "x5": "xmd0", "x6": None}
    assert jitter.group_of(("xosc", names["x1"])) == "v2i"
    assert jitter.group_of(("xosc", names["x5"])) == "dac"


def test_schematic_names_itself():
    names = jitter.schematic_names(CASES / "osc_drawn_reference.spice", CASES / "osc_drawn_reference.spice")
    assert names == {"xmv": "xmv", "xmr": "xmr", "xrv": "xrv", "xmd0": "xmd0"}


def test_finger_on_wrong_gate_fails(tmp_path):
    text = (CASES / "osc_drawn_extracted.spice").read_text().replace("X5 dac0 vdac", "X5 dac0 vmid")
    path = tmp_path / "wrong_gate.spice"
    path.write_text(text)
    with pytest.raises(JitterError):
        jitter.schematic_names(path, CASES / "osc_drawn_reference.spice")


def test_ambiguous_finger_fails(tmp_path):
    text = (CASES / "osc_drawn_reference.spice").read_text().replace(
        "XMD0 dac0", "XMD1 dac0 vdac vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1\nXMD0 dac0")
    path = tmp_path / "twin.spice"
    path.write_text(text)
    with pytest.raises(JitterError):
        jitter.schematic_names(CASES / "osc_drawn_extracted.spice", path)


def test_schematic_names_without_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(JitterError):
        jitter.schematic_names(path, CASES / "osc_drawn_reference.spice")
