# =============================================================================
# test_loads.py  stand-in inputs against the blocks they stand for
# =============================================================================

from pathlib import Path

import pytest

from donar import area, dac, duty, jitter, loads, spur, vco

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "xschem"


def instances(cell):
    """Devices of a block's schematic netlist as (name, nodes, parameters)."""
    found = []
    for line in area.joined_lines((NETLISTS / f"{cell}.spice").read_text()):
        words = area.WORD.findall(line)
        if words[0].startswith("."):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0].upper(), nodes, parameters))
    return found


def sizes(parameters):
    return tuple(float(parameters.get(key, "1")) for key in ("l", "w", "nf"))


def stand_in(text):
    return dict(word.split("=") for word in text.split())


def named(cell, name):
    return next(parameters for found, _, parameters in instances(cell) if found == name)


# -----------------------------------------------------------------------------
# Sizes against the schematics
# -----------------------------------------------------------------------------

def test_divider_clock_pair_sums_the_clocked_gates():
    widths = {"pfet": 0.0, "nfet": 0.0}
    wire = []
    for name, nodes, parameters in instances("donar_div"):
        if name.startswith("X") and nodes[1] == "clk":
            length, width, _ = sizes(parameters)
            assert length == 0.15
            widths["pfet" if "pfet" in nodes[4] else "nfet"] += width
        if name.startswith("C") and "clk" in nodes[:2]:
            wire.append(nodes[2])
    assert widths["pfet"] == pytest.approx(float(stand_in(loads.DIVIDER_CLOCK_PFET)["w"]))
    assert widths["nfet"] == pytest.approx(float(stand_in(loads.DIVIDER_CLOCK_NFET)["w"]))
    assert wire == [loads.DIVIDER_CLOCK_WIRE]


@pytest.mark.parametrize("cell, name, text", [
    ("donar_cp", "XMNREF", loads.PUMP_IREF),
    ("donar_cp", "XMNB", loads.PUMP_IBIAS),
    ("donar_vmon", "XMB", loads.MONITOR_IBIAS),
])
def test_diodes_match_the_blocks(cell, name, text):
    assert sizes(named(cell, name)) == sizes(stand_in(text))


@pytest.mark.parametrize("text", [loads.DIVIDER_CLOCK_PFET, loads.DIVIDER_CLOCK_NFET,
                                  loads.PUMP_IREF, loads.PUMP_IBIAS, loads.MONITOR_IBIAS])
def test_junctions_follow_the_schematic_rule(text):
    # ad, as, pd and ps as the schematics write them, with DIFFUSION_UM strips beside each finger
    values = stand_in(text)
    length, width, fingers = sizes(values)
    strip = area.DIFFUSION_UM
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    assert float(values["ad"]) == pytest.approx(drains * width / fingers * strip, abs=0.01)
    assert float(values["as"]) == pytest.approx(sources * width / fingers * strip, abs=0.01)
    assert float(values["pd"]) == pytest.approx(2 * drains * (width / fingers + strip), abs=0.01)
    assert float(values["ps"]) == pytest.approx(2 * sources * (width / fingers + strip), abs=0.01)


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def test_osc_bench_holds_the_same_stand_ins():
    text = (ROOT / "benches" / "osc.sp").read_text()
    for parameters in (loads.DIVIDER_CLOCK_PFET, loads.DIVIDER_CLOCK_NFET, loads.PUMP_IREF,
                       loads.PUMP_IBIAS, loads.MONITOR_IBIAS):
        assert parameters in text
    assert f"Cdivclk div_in 0  {loads.DIVIDER_CLOCK_WIRE}" in text
    assert f"Ccpvmid vmid 0  {loads.PUMP_VMID}" in text
    assert "donar_bias" in text and "20u" not in text


@pytest.mark.parametrize("deck", [
    vco.deck([(19, 0.9)], "h.spice", "n.spice", 1.8, True),
    dac.deck("h.spice", "n.spice", 1.8),
    duty.chain("h.spice", "n.spice", 1.8, "tran 1p 1n"),
    spur.circuit(1.8, 19),
    "\n".join(jitter.chain("h.spice", "n.spice", 1.8, 19)),
])
def test_benches_take_donar_bias_and_load_the_divider_clock(deck):
    assert "donar_bias" in deck
    assert loads.DIVIDER_CLOCK_PFET in deck and loads.DIVIDER_CLOCK_NFET in deck
    assert "load_inverter" not in deck
    # no ideal bias current and no vmid from a source
    for line in deck.splitlines():
        words = line.split()
        assert not (words and words[0].lower().startswith("i")), line
        assert not (words and words[0].lower().startswith("v") and "vmid" in words[1:3]), line
