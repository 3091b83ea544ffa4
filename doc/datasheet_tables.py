# =============================================================================
# datasheet_tables.py  datasheet figure tables from a sign-off run
# =============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from donar import area  # noqa: E402

COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>\d+))?$")
PRINTED = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S+)\s*$")
MODES = range(6, 11)

SOURCES = {
    "model": "model",
    "logic": "logic bench",
    "flow": "OpenROAD flow",
}

JITTER_LINES = (
    ("jitter_oscillator_ps", "Oscillator core (ring, tail mirror, band DAC, V2I)", 2),
    ("jitter_bias_ps", "Bias (donar_bias)", 2),
    ("jitter_loop_ps", "Pump and filter", 2),
    ("jitter_ps", "Total, 10 kHz to 50 MHz", 2),
)

SHARES = (
    ("pair", "Ring input pairs"),
    ("loads", "Ring loads"),
    ("tails", "Ring tails"),
    ("mirror", "Tail reference mirror"),
    ("dac", "Band DAC"),
    ("v2i", "V2I converter"),
    ("osc_other", "Other oscillator devices"),
    ("bias", "Bias"),
    ("pump", "Charge pump"),
    ("filter", "Loop filter"),
)

NOISE_POINTS = (
    ("jitter_pn_1mhz_dbc", "Output, closed loop, at 1 MHz", "dBc/Hz", 1, 1),
    ("jitter_pn_osc_1mhz_dbc", "Oscillator free-running, at 1 MHz", "dBc/Hz", 1, 1),
    ("jitter_pn_ring_1mhz_dbc", "Ring devices alone, at 1 MHz", "dBc/Hz", 1, 1),
    ("jitter_osc_flicker_corner_mhz", "Oscillator flicker corner", "kHz", 1e3, 2),
    ("jitter_carrier_mhz", "Carrier", "MHz", 1, 1),
    ("jitter_icp_ua", "Pump current", "uA", 1, 1),
    ("jitter_code", "Band code", "", 1, 0),
)


class DatasheetError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_corners(path):
    return read_toml(path).get("corner", [])


def read_limits(path):
    limits = read_toml(path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    rows = []
    for spec in limits.get("spec", []):
        for key in ("name", "figure"):
            if key not in spec:
                raise DatasheetError(f"{path}: a row has no {key}")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{path}: row {spec['name']} has no limit")
        rows.append({**spec, "corners": spec.get("corners", corners)})
    return corners, rows


def deck_cells(path, cells):
    """Cells of the library that a deck instantiates."""
    try:
        lines = area.joined_lines((ROOT / path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    found = set()
    for line in lines:
        if line[0] in "xX":
            found.update(word for word in area.WORD.findall(line) if word in cells)
    return found


def bench_sources(config_path):
    """Source of each bench's figures: the model, the schematics, or the extracted core."""
    config = read_toml(config_path)
    library = config.get("library", {})
    cells = set(library.get("cells", []))
    drawn = {cell["name"] for cell in config.get("cell", []) if "extracted" in cell}
    if "layout" in library:
        drawn |= cells
    sources = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name in SOURCES:
            sources[name] = SOURCES[name]
            continue
        used = bench.get("cell", [])
        used = {used} if isinstance(used, str) else set(used)
        if "deck" in bench:
            used = deck_cells(bench["deck"], cells)
        if not used & drawn:
            sources[name] = "schematic"
        elif used <= drawn:
            sources[name] = "extracted"
        else:
            sources[name] = "extracted core, schematics"
    return sources


def read_values(path):
    """Figures of values.csv as {(row, corner): [(sample, value, netlist), ...]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise DatasheetError(f"{path}: no column {', '.join(missing)}")
            records = list(reader)
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error

    values = {}
    for number, record in enumerate(records, start=2):
        where = WHERE.match((record["where"] or "").strip())
        if where is None:
            raise DatasheetError(f"{path}:{number}: unreadable place {record['where']!r}")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: unreadable value {record['value']!r}")
        sample = int(where["sample"]) if where["sample"] else None
        values.setdefault((record["row"], where["corner"]), []).append((sample, value, record["netlist"]))
    return values


def read_report(path):
    """Sign-off status of each row of the spec check, with pending reasons."""
    try:
        report = json.loads(Path(path).read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec check ({error})") from error
    status = {}
    for item in items:
        text = item["status"]
        if item.get("pending"):
            text = f"{text}, pending: {item['pending']}"
        status[item["name"]] = text
    return report, status


def printed_lines(path):
    """(line, match) for each line of a log, with the match of 'name = number' or None."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    return [(line.strip(), PRINTED.match(line.strip())) for line in lines]


def figure_value(path, line, match):
    try:
        return float(match["value"])
    except ValueError:
        raise DatasheetError(f"{path}: unreadable figure {line!r}") from None


def read_printed(path):
    """Figures a command bench printed as 'name = number', comments skipped."""
    figures = {}
    for line, match in printed_lines(path):
        if not line or line.startswith("#"):
            continue
        if match is None:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        figures[match["name"]] = figure_value(path, line, match)
    return figures


def read_named(path, names):
    """Only the named figures of a log whose other lines are a tool's own."""
    figures = {match["name"]: figure_value(path, line, match)
               for line, match in printed_lines(path) if match and match["name"] in names}
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def bench_log(folders, bench, corner):
    for folder in folders:
        path = Path(folder) / "spec" / bench / corner / "command.log"
        if path.is_file():
            return read_printed(path)
    raise DatasheetError(f"no {bench} bench output at {corner} in {', '.join(map(str, folders))}")


# -----------------------------------------------------------------------------
# Judging a figure
# -----------------------------------------------------------------------------

def margin(value, spec):
    """Distance inside the nearer limit, negative outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def worst(values, spec):
    return min(values, key=lambda value: margin(value, spec))


def met(value, spec):
    return margin(value, spec) >= 0


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    return ", ".join(parts)


def number(value, digits=4):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + str(cell)).rstrip())
    return lines + [""]


def electrical_rows(rows, values, sources, status, run_name, corners, flat=()):
    """Rows of the characteristics table, one for each row and corner.

    A bench in flat simulates no corner; signoff files its figure under the first corner, so the
    row is given once and its corner column says so.
    """
    table = []
    for spec in rows:
        bench = spec["figure"].split(".")[0]
        first = True
        for corner in spec["corners"][:1] if bench in flat else spec["corners"]:
            if corner not in corners:
                continue
            found = values.get((spec["name"], corner))
            if not found:
                figure, verdict = "not measured", "not measured"
                source = sources.get(bench, SOURCES.get(bench, "no bench"))
            else:
                chosen = worst([value for _, value, _ in found], spec)
                figure = number(chosen)
                samples = [value for sample, value, _ in found if sample is not None]
                if samples:
                    figure += f" (worst of {len(samples)} samples, {number(min(samples))} to {number(max(samples))})"
                verdict = "met" if met(chosen, spec) else "not met"
                if spec.get("stretch"):
                    verdict += " (stretch)"
                source = "extracted" if found[0][2] == "layout" else sources.get(bench, SOURCES.get(bench, "no bench"))
            if first:
                signed = "stretch, not gated" if spec.get("stretch") else status.get(spec["name"], "no report")
            else:
                signed = ""
            table.append([spec["name"] if first else "", "no corner" if bench in flat else corner,
                          limit_text(spec), figure,
                          spec.get("unit", ""), source, run_name, verdict, signed])
            first = False
    return table


def corners_table(corners):
    body = []
    for corner in corners:
        wiring = corner.get("res", "typical")
        body.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]), wiring])
    return list_table("Corners", ["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"],
                      body)


def conditions_table(rows):
    return [[spec["name"], spec["figure"], spec.get("about", "")] for spec in rows]


def relock_tables(folders, corners, run_name):
    lines = []
    for corner in corners:
        figures = bench_log(folders, "model", corner)
        header = ["From N"] + [f"To {target}" for target in MODES]
        body = []
        for start in MODES:
            cells = [str(start)]
            for target in MODES:
                if start == target:
                    cells.append("")
                    continue
                key = f"relock_n{start}_n{target}_ns"
                if key not in figures:
                    raise DatasheetError(f"model bench at {corner}: no {key}")
                cells.append(number(figures[key]))
            body.append(cells)
        lines.append(f"The relock times at {corner} are given below in ns (model bench, {run_name}).")
        lines.append("")
        lines += list_table(f"Relock between modes at {corner} (ns, model)", header, body)
        extra = [(key, text) for key, text in (
            ("relock_step_off_ns", "N = 10 to 6 and 7, released one code off the stored band"),
            ("relock_other_temperature_ns", "Every pair, codes calibrated at the other end of the temperature range"),
            ("relock_ns", "Worst of every case, the relock row's figure"),
        ) if key in figures]
        if len(extra) < 3:
            raise DatasheetError(f"model bench at {corner}: relock cases missing")
        lines.append(f"The harder release cases at {corner} follow.")
        lines.append("")
        lines += list_table(f"Relock cases at {corner} (model)", ["Case", "Time (ns)"],
                            [[text, number(figures[key])] for key, text in extra])
    return lines


def noise_tables(folders, corners, run_name):
    figures = {corner: bench_log(folders, "model", corner) for corner in corners}

    def cells(key, decimals, scale=1):
        row = []
        for corner in corners:
            if key not in figures[corner]:
                raise DatasheetError(f"model bench at {corner}: no {key}")
            row.append(f"{figures[corner][key] * scale:.{decimals}f}")
        return row

    lines = [f"The integrated jitter by part of the loop is given below (model bench, {run_name}).", ""]
    lines += list_table("Random jitter by part, 10 kHz to 50 MHz at 1.0 GHz (ps rms, model)",
                        ["Part"] + list(corners),
                        [[text] + cells(key, decimals) for key, text, decimals in JITTER_LINES])
    lines += ["The share of the integrated phase noise taken by each source follows.", ""]
    lines += list_table("Share of the jitter variance by source (%, model)", ["Source"] + list(corners),
                        [[text] + cells(f"jitter_share_{key}_pct", 1) for key, text in SHARES])
    lines += ["The phase noise points and the operating point of the estimate are listed below.", ""]
    lines += list_table("Phase noise and operating point (model)", ["Figure", "Unit"] + list(corners),
                        [[text, unit] + cells(key, decimals, scale)
                         for key, text, unit, scale, decimals in NOISE_POINTS])
    return lines


FLOW_FIGURES = ("area_um2", "cell_area_um2", "power_lock_mw", "power_default_mw")


def flow_figures(folders):
    """Area and power of the routed logic, or None when the run has no flow bench."""
    logs = [log for folder in folders for log in sorted((Path(folder) / "spec" / "flow").glob("*/command.log"))]
    if len(logs) > 1:
        raise DatasheetError(f"flow bench output in {len(logs)} folders, expected one")
    return read_named(logs[0], FLOW_FIGURES) if logs else None


def area_table(osc_report, netlists, flow_figures, run_name):
    drawn = None
    if osc_report is not None:
        drawn = osc_report.get("figures", {}).get("donar_osc.area_um2")
    estimates = area.estimate_folder(netlists)
    body = []
    if drawn is None:
        body.append(["donar_osc", "not in this run", "drawn, Magic"])
    else:
        body.append(["donar_osc", f"{drawn:,.0f}", f"drawn, Magic ({run_name})"])
    for cell, value in sorted(estimates.items()):
        if cell == "donar_osc":
            continue
        count = 2 if cell == "donar_outbuf" else 1
        label = "estimate from device areas, not drawn"
        if count > 1:
            label += f", {count} instances"
        body.append([cell, f"{count * value:,.0f}", label])
    if flow_figures is None:
        body.append(["donar_ctrl", "not in this run", "routed, OpenROAD flow (bench flow)"])
    else:
        body.append(["donar_ctrl", f"{flow_figures['area_um2']:,.0f}",
                     f"die of the routed block, {flow_figures['cell_area_um2']:,.0f} um2 of cells, "
                     f"OpenROAD flow ({run_name})"])
    lines = ["The area of each block is given below. It is reported only and judged by no row.", ""]
    lines += list_table("Area by block", ["Block", "Area (um2)", "Source"], body, widths=[20, 20, 60])
    if "donar_osc" in estimates and drawn is not None:
        lines += [f"The drawn core takes {drawn / estimates['donar_osc']:.1f} times the sum of its own "
                  "device areas, which shows how far the estimates can fall short of a layout.", ""]
    if flow_figures is not None:
        lines += [f"At tt with the reference at 100 MHz the routed logic draws "
                  f"{number(flow_figures['power_lock_mw'], 3)} mW with the switching of its routed netlist "
                  f"simulated in lock, and {number(flow_figures['power_default_mw'], 3)} mW with OpenSTA's "
                  "default activity (flow bench).", ""]
    return lines


# -----------------------------------------------------------------------------
# Fragment
# -----------------------------------------------------------------------------

def fragment(arguments):
    corners, rows = read_limits(arguments.limits)
    osc_corners, osc_rows = read_limits(arguments.osc_limits)
    if arguments.corners:
        corners = [corner for corner in corners if corner in arguments.corners]
        if not corners:
            raise DatasheetError("none of the corners asked for is in the limits")

    values = {}
    for folder in arguments.donar:
        values.update(read_values(Path(folder) / "spec" / "values.csv"))
    osc_values = read_values(Path(arguments.osc) / "spec" / "values.csv")

    status, osc_status, osc_report = {}, {}, None
    if not arguments.no_report:
        _, status = read_report(Path(arguments.donar[0]) / "report.json")
        osc_report, osc_status = read_report(Path(arguments.osc) / "report.json")

    sources = bench_sources(arguments.config)
    flat = {bench["name"] for bench in read_toml(arguments.config).get("bench", []) if "no_corners" in bench}
    osc_sources = bench_sources(arguments.osc_config)
    flow = flow_figures(arguments.donar)

    out = [
        ".. " + "=" * 76,
        ".. datasheet_figures.rst  generated, do not edit",
        ".. " + "=" * 76,
        "..",
        f".. Generated by doc/datasheet_tables.py from the run named {arguments.run_name!r},",
        f".. read from {', '.join(str(folder) for folder in arguments.donar)} and {arguments.osc}.",
        "",
        ".. electrical-start",
        "",
        "Every row is simulated at the corners below.",
        "",
    ]
    out += corners_table([corner for corner in read_corners(arguments.limits) if corner["name"] in corners])
    out += [
        "The conditions of each row are given below, with the bench figure that it judges.",
        "",
    ]
    out += list_table("Conditions of the rows", ["Row", "Figure", "Condition"],
                      conditions_table(rows + osc_rows), widths=[18, 22, 60])
    header = ["Row", "Corner", "Limit", "Figure", "Unit", "Source", "Run", "At corner", "Sign-off"]
    widths = [12, 7, 11, 16, 5, 13, 10, 8, 18]
    out += [f"Every row of the specification is given below at each of its corners ({arguments.run_name}).",
            "A sampled row shows its worst sample and the range of the samples.", ""]
    out += list_table("Electrical characteristics", header,
                      electrical_rows(rows, values, sources, status, arguments.run_name, corners, flat), widths)
    out += ["The drawn core's own configuration judges one row on the core alone.", ""]
    out += list_table("Drawn oscillator core", header,
                      electrical_rows(osc_rows, osc_values, osc_sources, osc_status, arguments.run_name,
                                      [corner for corner in osc_corners if corner in corners]), widths)
    out += [".. electrical-end", "", ".. relock-start", ""]
    out += relock_tables(arguments.donar, corners, arguments.run_name)
    out += [".. relock-end", "", ".. noise-start", ""]
    out += noise_tables(arguments.donar, corners, arguments.run_name)
    out += [".. noise-end", "", ".. area-start", ""]
    out += area_table(osc_report, arguments.netlists, flow, arguments.run_name)
    out += [".. area-end", ""]
    return "\n".join(out)


def parse(argv):
    parser = argparse.ArgumentParser(description="Datasheet figure tables from a sign-off run.")
    parser.add_argument("run_folder", help="run folder of signoff/donar.toml, build/signoff/donar")
    parser.add_argument("run_name", help="name of the run, as the tables print it")
    parser.add_argument("--donar", action="append", help="more run folders of signoff/donar.toml")
    parser.add_argument("--osc", help="run folder of signoff/donar_osc.toml")
    parser.add_argument("--netlists", help="schematic netlists for the area estimate")
    parser.add_argument("--corners", nargs="+", help="only these corners")
    parser.add_argument("--no-report", action="store_true", help="single-bench runs, which write no report.json")
    parser.add_argument("--config", default=ROOT / "signoff/donar.toml")
    parser.add_argument("--osc-config", default=ROOT / "signoff/donar_osc.toml")
    parser.add_argument("--limits", default=ROOT / "signoff/donar.limits.toml")
    parser.add_argument("--osc-limits", default=ROOT / "signoff/donar_osc.limits.toml")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run_folder)
    arguments.donar = [run] + [Path(folder) for folder in arguments.donar or []]
    arguments.osc = arguments.osc or run.parent / "donar_osc"
    arguments.netlists = arguments.netlists or Path(arguments.donar[0]) / "netlists"
    return arguments


def main(argv):
    try:
        sys.stdout.write(fragment(parse(argv)))
    except (DatasheetError, area.AreaError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
