# =============================================================================
# integration_tables.py  datasheet pin, mode and flag tables
# =============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from datasheet_tables import DatasheetError, list_table, read_corners, read_printed  # noqa: E402
from donar import events, flags  # noqa: E402
from donar.integration import BLOCKS, DUTIES, DUTY_EDGE, EDGES, LIBERTY, LOGIC_CELL, LOGIC_PIN, RATIOS  # noqa: E402

BLOCK_NAMES = {
    "bias": "donar_bias",
    "osc": "donar_osc",
    "bout": "donar_outbuf (clk_out)",
    "bdiv": "donar_outbuf (divider)",
    "div": "donar_div",
    "pfd": "donar_pfd",
    "cp": "donar_cp",
    "vmon": "donar_vmon",
}


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def bench_figures(run, corners):
    """Figures the integration bench printed at each corner."""
    found = {}
    for corner in corners:
        path = Path(run) / "spec" / "integration" / corner / "command.log"
        if not path.is_file():
            raise DatasheetError(f"no integration bench output at {corner} in {run}")
        found[corner] = read_printed(path)
    return found


def logic_run(folder):
    """The logic bench's own figures and the flag timing read from its traces."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise DatasheetError(f"no logic bench output in {folder}")
    printed = {}
    for line in path.read_text().splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and not line.startswith("#"):
            try:
                printed[fields[0].strip()] = float(fields[1])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable figure {line!r}") from None
    for name in ("checks", "failures", "cpu_s"):
        if name not in printed:
            raise DatasheetError(f"{path}: no {name}")
    if printed["failures"] != 0:
        raise DatasheetError(f"{path}: the logic bench failed {printed['failures']:.0f} checks")
    try:
        timing = dict(flags.figures(folder))
    except (flags.FlagError, events.EventError) as error:
        raise DatasheetError(str(error)) from None
    return printed, timing


def need(figures, corner, name):
    try:
        return figures[corner][name]
    except KeyError:
        raise DatasheetError(f"no figure {name} at {corner}") from None


# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

def pin_tables(figures, corners, info, run_name):
    def cells(render):
        return [render(corner) for corner in corners]

    def fixed(name, digits):
        return cells(lambda corner: f"{need(figures, corner, name):.{digits}f}")

    def pair(first, second, digits):
        return cells(lambda corner: f"{need(figures, corner, first):.{digits}f}, "
                                    f"{need(figures, corner, second):.{digits}f}")

    def total(corner):
        pfd = max(need(figures, corner, "ref_cap_pfd_rise_ff"), need(figures, corner, "ref_cap_pfd_fall_ff"))
        return f"{pfd + need(figures, corner, 'ref_cap_liberty_ff'):.1f}"

    header = ["Item"] + list(corners)
    out = [f"The ref_in figures below come from the integration bench ({run_name}).", ""]
    rows = [
        ["donar_pfd ref pin, rise, fall (schematic, charge over swing)"]
        + pair("ref_cap_pfd_rise_ff", "ref_cap_pfd_fall_ff", 2),
        [f"{LOGIC_CELL} pin {LOGIC_PIN} (Liberty)"]
        + cells(lambda corner: f"{need(figures, corner, 'ref_cap_liberty_ff'):.2f} "
                               f"({LIBERTY[info[corner]['process']]})"),
        [f"{LOGIC_CELL} pin {LOGIC_PIN}, rise, fall (kit netlist without parasitics, charge over swing)"]
        + pair("ref_cap_cell_rise_ff", "ref_cap_cell_fall_ff", 2),
        ["ref_in, donar_pfd's greater figure and the Liberty pin"] + cells(total),
    ]
    out += list_table("ref_in input capacitance (fF)", header, rows, widths=[52] + [16] * len(corners))

    rows = []
    for edge in EDGES:
        name = f"e{round(edge * 1e12)}"
        rows.append([f"{edge * 1e9:g} ns, 50%"] + edge_cells(figures, corners, name))
    for duty in DUTIES:
        name = f"d{round(duty * 100)}"
        rows.append([f"{DUTY_EDGE * 1e9:g} ns, {duty:.0%}"] + edge_cells(figures, corners, name))
    out += ["Each reference below drives its own copy of donar_pfd against the same fb sequence.", ""]
    out += list_table("Reference edges at ref_in: detector correct, and its static offset (ps)",
                      ["20-80% edge, duty"] + list(corners), rows, widths=[28] + [24] * len(corners))
    slowest = [need(figures, corner, "ref_edge_max_ns") for corner in corners]
    duties = [need(figures, corner, f"ref_d{round(duty * 100)}_works") for corner in corners for duty in DUTIES]
    transition = {need(figures, corner, "ref_max_transition_ns") for corner in corners}
    out += [
        "The detector was correct with every edge up to "
        + (f"{slowest[0]:g} ns at every corner" if len(set(slowest)) == 1
           else ", ".join(f"{value:g} ns at {corner}" for value, corner in zip(slowest, corners)))
        + f" (the slowest tried is {max(EDGES) * 1e9:g} ns), and "
        + ("with both duty cycles at every corner. " if all(value == 1 for value in duties)
           else "not with every duty cycle (table above). ")
        + f"The Liberty of {LOGIC_CELL} limits the transition at its pin {LOGIC_PIN} to "
        + " and ".join(f"{value:g}" for value in sorted(transition)) + " ns.",
        "",
    ]

    rows = [
        ["Rise time, 20-80% (ps)"] + fixed("clk_rise_2080_ps", 1),
        ["Fall time, 20-80% (ps)"] + fixed("clk_fall_2080_ps", 1),
        ["Rise time, 10-90% (ps)"] + fixed("clk_rise_1090_ps", 1),
        ["Fall time, 10-90% (ps)"] + fixed("clk_fall_1090_ps", 1),
        ["Highest level (V)"] + fixed("clk_high_v", 3),
        ["Lowest level (V)"] + fixed("clk_low_v", 3),
        ["Frequency (MHz)"] + fixed("clk_f_mhz", 1),
        ["Duty cycle (%)"] + fixed("clk_duty_pct", 2),
        ["Band code"] + fixed("code_n10", 0),
    ]
    out += [".. ref-in-end", "", ".. clk-out-start", ""]
    out += ["The clk_out figures below come from the same run, at the band code of N = 10.", ""]
    out += list_table("clk_out into 60 fF at 1.0 GHz", ["Figure"] + list(corners), rows,
                      widths=[40] + [20] * len(corners))
    return out


def edge_cells(figures, corners, name):
    found = []
    for corner in corners:
        works = need(figures, corner, f"ref_{name}_works")
        offset = need(figures, corner, f"ref_{name}_offset_ps")
        found.append(f"{'yes' if works == 1 else 'no'}, {offset:.1f}")
    return found


# -----------------------------------------------------------------------------
# Supply current by mode
# -----------------------------------------------------------------------------

def mode_tables(figures, corners, run_name):
    header = ["Mode"] + list(corners)
    rows = []
    for ratio in RATIOS:
        rows.append([f"N = {ratio}"] + [f"{need(figures, c, f'code_n{ratio}'):.0f}, "
                                        f"{need(figures, c, f'f_top_n{ratio}_mhz'):.1f}" for c in corners])
    out = [f"The runs at each mode used the band codes and gave the clk_out frequencies below "
           f"(integration bench, {run_name}).", ""]
    out += list_table("Band code and clk_out frequency (MHz) of each mode's run", header, rows,
                      widths=[20] + [26] * len(corners))

    rows = [[f"N = {ratio}, {ratio * 100} MHz"] + [f"{need(figures, c, f'idd_n{ratio}_ma'):.2f}" for c in corners]
            for ratio in RATIOS]
    rows.append(["en low"] + [f"{need(figures, c, 'idd_off_ua') / 1e3:.2f}" for c in corners])
    out += ["The current of the analog blocks from vdd is given below for each mode.", ""]
    out += list_table("Supply current of the analog blocks (mA)", header, rows,
                      widths=[28] + [24] * len(corners))

    columns = [(corner, "n10") for corner in corners] + [(corner, "off") for corner in corners]
    rows = []
    for block in BLOCKS:
        rows.append([BLOCK_NAMES[block]]
                    + [f"{need(figures, corner, f'idd_{state}_{block}_ua'):.1f}" for corner, state in columns])
    shares = [(need(figures, c, "idd_off_bout_ua") + need(figures, c, "idd_off_bdiv_ua"))
              / need(figures, c, "idd_off_ua") for c in corners]
    low, high = f"{100 * min(shares):.0f}%", f"{100 * max(shares):.0f}%"
    out += [f"With en low the two donar_outbuf instances draw {low if low == high else low + ' to ' + high} "
            f"of the current.", ""]
    out += ["The current is shared among the blocks as below, at N = 10 and with en low.", ""]
    out += list_table("Supply current by block (uA)", ["Block"]
                      + [f"{corner}, {'N = 10' if state == 'n10' else 'en low'}" for corner, state in columns],
                      rows, widths=[22] + [13] * len(columns))
    return out


# -----------------------------------------------------------------------------
# clk_out and the flags
# -----------------------------------------------------------------------------

def state_table(figures, corners, info, run_name):
    def off(corner):
        low, high = need(figures, corner, "clk_off_low_v"), need(figures, corner, "clk_off_high_v")
        vdd = info[corner]["vdd"]
        if high < 0.1 * vdd:
            return f"low, {high:.2f} V at most"
        if low > 0.9 * vdd:
            return f"high, {low:.2f} V at least"
        return f"not a logic level, {low:.2f} to {high:.2f} V"

    def search(corner):
        return (f"{need(figures, corner, 'f_code0_mhz'):.0f} to {need(figures, corner, 'f_code63_mhz'):.0f} MHz, "
                f"{need(figures, corner, 'f_code32_mhz'):.0f} MHz in the first window")

    def lost(corner):
        errors = [need(figures, corner, f"f_top_n{ratio}_mhz") / (ratio * 100) - 1 for ratio in RATIOS]
        worst = max(errors, key=abs)
        return f"{100 * min(errors):+.1f}% to {100 * max(errors):+.1f}% (worst {100 * worst:+.1f}%)"

    rows = [
        ["en low (Off, reset)"] + [off(c) for c in corners],
        ["Band search, hold, codes at vmid"] + [search(c) for c in corners],
        ["Reference lost, hold, stored code at vmid, from N x 100 MHz"] + [lost(c) for c in corners],
    ]
    out = [f"clk_out carries the figures below in each state (integration bench, {run_name}).", ""]
    out += list_table("clk_out by state", ["State"] + list(corners), rows, widths=[28] + [24] * len(corners))
    return out


def flag_table(printed, timing, logic_name):
    def cycles(name, digits=1):
        return f"{timing[name]:.{digits}f}"

    colds = [timing[f"cold_{ratio}_lock_ns"] for ratio in RATIOS]
    rows = [
        ["lock, cold start", "release, then perr clear at 32 edges in a row",
         f"{cycles('cold_lock_cycles_min', 0)} to {cycles('cold_lock_cycles_max', 0)} cycles after the release, "
         f"{min(colds):.0f} to {max(colds):.0f} ns after reset (N = {RATIOS[0]} to {RATIOS[-1]})"],
        ["lock, relock", "release from the stored code, then perr clear at 32 edges",
         f"release {cycles('relock_release_cycles_min', 0)} cycles after hold rises, lock "
         f"{cycles('relock_lock_cycles_min', 0)} to {cycles('relock_lock_cycles_max', 0)} cycles after the release, "
         f"{timing['relock_changes']:.0f} changes of mode"],
        ["lock cleared", "new mode", f"{cycles('relock_lock_fall_cycles_max', 0)} cycle after hold rises"],
        ["lol set, lock cleared", "perr in 4 of 8 samples (reference 1% off, vctrl held)",
         f"{cycles('slip_lol_cycles')} cycles ({timing['slip_lol_ns']:.1f} ns) after the reference moves"],
        ["lol set, lock cleared, hold set", "reference stopped (watchdog)",
         f"{timing['stop_lol_ns']:.1f} ns, {cycles('stop_lol_fb_cycles')} fb cycles after the last reference edge"],
        ["lol cleared, lock set", "reference back, release from the stored code",
         f"release {cycles('stop_release_cycles')} cycles and lock {cycles('stop_lock_cycles')} cycles after the "
         f"first edge back, {'with a search' if timing['stop_searched'] else 'without a search'}"],
        ["lock wait timeout", "no lock within 160 cycles (vctrl pinned 1, 3, 5% off)",
         ", ".join(cycles(f"timeout_{p}pct_cycles", 0) for p in flags.SLIPS) + " cycles after the release"],
        ["cal_fail set", "code 63 with vhi held after the release",
         f"{cycles('cal_fail_cycles')} cycles after the release, lock "
         f"{'low throughout' if timing['cal_fail_lock_low'] else 'raised'}"],
    ]
    out = [f"The flags were timed from the traces of the logic bench's cases {', '.join(flags.CASES)} "
           f"(bench flags of benches/integration.toml, {logic_name}, behavioural model, "
           f"{printed['checks']:.0f} checks, {printed['failures']:.0f} failed). A cycle is a reference "
           f"period.", ""]
    out += list_table("Flag timing", ["Flag", "Condition", "Timing"], rows, widths=[18, 32, 50])
    return out


# -----------------------------------------------------------------------------
# Fragment
# -----------------------------------------------------------------------------

def fragment(arguments):
    info = {corner["name"]: corner for corner in read_corners(arguments.limits)}
    corners = list(info)
    if not corners:
        raise DatasheetError(f"{arguments.limits}: no corners")
    figures = bench_figures(arguments.run, corners)
    printed, timing = logic_run(arguments.logic)
    bench_cpu = [need(figures, corner, "cpu_s") for corner in corners]
    total = sum(bench_cpu) + printed["cpu_s"]
    out = [
        ".. " + "=" * 76,
        ".. datasheet_integration.rst  generated, do not edit",
        ".. " + "=" * 76,
        "..",
        ".. Generated by doc/integration_tables.py (make integration) from the run named",
        f".. {arguments.run_name!r}, read from {arguments.run} and {arguments.logic}.",
        f".. CPU seconds: integration bench "
        + ", ".join(f"{cpu:.0f} at {corner}" for cpu, corner in zip(bench_cpu, corners))
        + f", logic bench {printed['cpu_s']:.0f}, {total:.0f} in all ({total / 60:.1f} minutes).",
        "",
        ".. ref-in-start",
        "",
    ]
    out += pin_tables(figures, corners, info, arguments.run_name)
    out += [".. clk-out-end", "", ".. modes-start", ""]
    out += mode_tables(figures, corners, arguments.run_name)
    out += [".. modes-end", "", ".. flags-start", ""]
    out += state_table(figures, corners, info, arguments.run_name)
    out += flag_table(printed, timing, arguments.run_name)
    out += [".. flags-end", ""]
    return "\n".join(out)


def parse(argv):
    parser = argparse.ArgumentParser(description="Datasheet pin, mode and flag tables from an integration run.")
    parser.add_argument("run", type=Path, help="run folder of benches/integration.toml")
    parser.add_argument("logic", type=Path, help="the flags bench's folder, which holds the logic cases' traces")
    parser.add_argument("run_name", help="name of the run, as the tables print it")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/donar.limits.toml")
    return parser.parse_args(argv)


def main(argv):
    try:
        sys.stdout.write(fragment(parse(argv)))
    except DatasheetError as error:
        print(f"integration_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
