# =============================================================================
# test_pll_ports.py  nets between donar_pll and donar_ctrl are ports
# =============================================================================

import re
from pathlib import Path

import pytest

from donar import logic, loop, model, relock, search, spur

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
TOP = loop.TOP
NET_TABLE = "Nets between donar_pll and donar_ctrl"
VDD = 1.8


# -----------------------------------------------------------------------------
# Datasheet table and deck lines
# -----------------------------------------------------------------------------

def table_rows(text, title):
    """Rows of an rst list-table, each a list of its cells, header row first."""
    match = re.search(rf"^\.\. list-table:: {re.escape(title)}\n((?:[ \t]+.*\n|\n)+)", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no list-table '{title}'")
    rows = []
    for line in match.group(1).splitlines():
        cell = re.match(r"^\s+(\* )?- (.*)$", line)
        if not cell:
            continue
        if cell.group(1):
            rows.append([])
        if not rows:
            raise ValueError(f"a cell before the first row of '{title}'")
        rows[-1].append(cell.group(2).strip())
    return rows


def net_names(rows):
    """Port names of the table's nets: a bus of width w is name(w-1) down to name0."""
    header, body = rows[0], rows[1:]
    if header[:2] != ["Net", "Width"]:
        raise ValueError(f"the table starts {header[:2]}, not Net and Width")
    names = []
    for row in body:
        nets, widths = row[0].split(", "), row[1].split(", ")
        if len(nets) != len(widths):
            raise ValueError(f"row {row[0]} gives {len(widths)} widths for {len(nets)} nets")
        for net, width in zip(nets, widths):
            count = int(width)
            names += [net] if count == 1 else [f"{net}{bit}" for bit in range(count - 1, -1, -1)]
    return names


def instances(deck):
    """{instance name: nodes and subcircuit name} of the X lines of a deck, continuations joined."""
    text = re.sub(r"\n\+", " ", deck)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = [word for word in words[1:] if "=" not in word]
    return found


TOPS = {"donar_pll": TOP, "donar_pll_model": model.TOP}


def fb_clk_is_the_fb_port(deck, top, pll_ports=None):
    """The node on donar_ctrl_cosim's fb_clk is a plain net, the one on the top's fb port."""
    found = instances(deck)
    pll, ctrl = found["xpll"], found["xctrl"]
    if pll[-1] != top or ctrl[-1] != "donar_ctrl_cosim":
        raise ValueError(f"xpll is {pll[-1]} and xctrl {ctrl[-1]}")
    fb_clk = ctrl[spur.subckt_ports(logic.COSIM, "donar_ctrl_cosim").index("fb_clk")]
    if pll_ports is None:
        pll_ports = spur.subckt_ports(TOPS[top], top)
    return "." not in fb_clk and "fb" in pll_ports and pll[pll_ports.index("fb")] == fb_clk


# -----------------------------------------------------------------------------
# Reading the table
# -----------------------------------------------------------------------------

TABLE = """.. list-table:: Nets between donar_pll and donar_ctrl
   :header-rows: 1

   * - Net
     - Width
     - Function
   * - band
     - 6
     - Band code
   * - vlo, vhi
     - 1, 1
     - Window
   * - fb
     - 1
     - Divider output

Text after the table.
"""


def test_a_bus_is_named_from_its_top_bit_down():
    assert net_names(table_rows(TABLE, NET_TABLE)) == [
        "band5", "band4", "band3", "band2", "band1", "band0", "vlo", "vhi", "fb"]


def test_a_missing_table_fails():
    with pytest.raises(ValueError):
        table_rows(TABLE, "Pins of the IP")


def test_a_row_with_too_few_widths_fails():
    with pytest.raises(ValueError):
        net_names(table_rows(TABLE.replace("- 1, 1", "- 1"), NET_TABLE))


def test_a_table_without_a_width_column_fails():
    with pytest.raises(ValueError):
        net_names(table_rows(TABLE.replace("- Width", "- Bits"), NET_TABLE))


def test_a_hierarchical_fb_clk_is_not_the_port():
    deck = ("xpll ref_in clk_out fb perr vlo vhi vctrl band5 band4 band3 band2 band1 band0 p3 p2 p1 p0\n"
            "+ icp2 icp1 icp0 hold div_rst pfd_clr en vdd 0 donar_pll\n"
            "xctrl ref_in {fb} rst_n enable mode3 mode2 mode1 mode0 addr3 addr2 addr1 addr0\n"
            "+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 we\n"
            "+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 perr vlo vhi\n"
            "+ band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 icp2 icp1 icp0\n"
            "+ div_rst pfd_clr hold en lock lol cal_fail vdd 0 donar_ctrl_cosim vdd_level=1.8\n")
    ports = ("ref_in clk_out fb perr vlo vhi vctrl band5 band4 band3 band2 band1 band0 p3 p2 p1 p0 "
             "icp2 icp1 icp0 hold div_rst pfd_clr en vdd vss").split()
    assert fb_clk_is_the_fb_port(deck.format(fb="fb"), "donar_pll", ports)
    assert not fb_clk_is_the_fb_port(deck.format(fb="xpll.fb"), "donar_pll", ports)
    assert not fb_clk_is_the_fb_port(deck.format(fb="perr"), "donar_pll", ports)
    assert not fb_clk_is_the_fb_port(deck.format(fb="fb"), "donar_pll", [p for p in ports if p != "fb"])


# -----------------------------------------------------------------------------
# The tops and the decks
# -----------------------------------------------------------------------------

def test_every_net_to_the_logic_is_a_port_of_donar_pll():
    nets = net_names(table_rows(DATASHEET.read_text(), NET_TABLE))
    assert "fb" in nets
    ports = spur.subckt_ports(TOP, "donar_pll")
    assert [net for net in nets if net not in ports] == []


def test_the_model_top_has_exactly_the_ports_of_donar_pll():
    assert spur.subckt_ports(model.TOP, "donar_pll_model") == spur.subckt_ports(TOP, "donar_pll")


def test_the_loop_bench_wires_fb_clk_through_the_port():
    deck = loop.deck("header.spice", "netlist.spice", VDD, "", "")
    assert fb_clk_is_the_fb_port(deck, "donar_pll")


def test_the_search_and_relock_runs_wire_fb_clk_through_the_port():
    # make search runs both through the loop bench's deck; they differ only in their sources
    for body in (search.body(VDD, VDD / 2), relock.body(VDD, VDD / 2, 10, 6, {10: 35, 6: 20})):
        assert fb_clk_is_the_fb_port(loop.deck("header.spice", "netlist.spice", VDD, body, ""), "donar_pll")


def test_the_model_cold_start_wires_fb_clk_through_the_port():
    assert fb_clk_is_the_fb_port(model.cold_netlist("params.param", VDD, 10), "donar_pll_model")


def test_the_logic_bench_wires_fb_clk_through_the_port():
    stimulus = logic.Stimulus(1e-6, logic.reference(1e-6))
    deck = logic.loop_deck("ports", stimulus, VDD, "header.spice", "netlist.spice", "out.vcd")
    assert fb_clk_is_the_fb_port(deck, "donar_pll_model")
