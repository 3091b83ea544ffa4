# =============================================================================
# readme_tables.py  README and logic result tables from a CI run
# =============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from datasheet_tables import (DatasheetError, bench_sources, limit_text, met, number,  # noqa: E402
                              read_limits, read_named, read_printed, read_toml, read_values, worst)

CORNERS = ("tt", "ss_hot", "ff_cold")
BLOCK = re.compile(r"(<!-- readme_tables (?P<name>[a-z_]+) start -->\n).*?(<!-- readme_tables (?P=name) end -->)",
                   re.DOTALL)
SPAN = re.compile(r"^(?:(?P<hours>\d+):)?(?P<minutes>\d+):(?P<seconds>\d+(?:\.\d+)?)$")

# Open items that are no row of a configuration: the figure this run gives for them, and their aim
OWN_ITEMS = {
    "osc_phase_noise":  ("model", "jitter_pn_osc_1mhz_dbc", ("tt",), "dBc/Hz at 1 MHz", "-94 dBc/Hz at 1 MHz (design review finding R14)"),
    "loop_bench_cpu":   ("loop", "cpu_s", CORNERS, "CPU s", "600 CPU s a corner (design review finding R12)"),
    "ci_cpu_budget":    (None, None, (), "CPU min", "200 CPU minutes on 8 cores"),
}


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
        report["verdict"], report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict or checks ({error})") from error
    return report


def span_text(seconds):
    """A wall time as whole minutes and seconds."""
    minutes, rest = divmod(round(seconds), 60)
    return f"{minutes} min {rest} s"


def read_time(path):
    """Wall seconds and CPU seconds (user plus system) from GNU time's -v report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    found = {}
    for key, pattern in (("wall", r"Elapsed \(wall clock\) time \([^)]*\): (\S+)"),
                         ("user", r"User time \(seconds\): (\S+)"),
                         ("system", r"System time \(seconds\): (\S+)")):
        match = re.search(pattern, text)
        if match is None:
            raise DatasheetError(f"{path}: no {key} time")
        found[key] = match.group(1)
    span = SPAN.match(found["wall"])
    if span is None:
        raise DatasheetError(f"{path}: unreadable wall time {found['wall']!r}")
    try:
        user, system = float(found["user"]), float(found["system"])
    except ValueError:
        raise DatasheetError(f"{path}: unreadable CPU time") from None
    wall = 3600 * int(span["hours"] or 0) + 60 * int(span["minutes"]) + float(span["seconds"])
    return wall, user, system


def read_pending(path):
    """(key, reason) for each row of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    items = []
    for number_, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number_}: a row without a reason")
        items.append((parts[0], parts[1].strip()))
    return items


def bench_cpu(folder, config):
    """CPU seconds that each command bench printed, as {bench: {corner: [seconds per run]}}."""
    commands = {bench["name"] for bench in read_toml(config).get("bench", []) if "command" in bench}
    table = {}
    for log in sorted(Path(folder, "spec").glob("*/*/command.log")):
        bench, where = log.parent.parent.name, log.parent.name
        if bench not in commands:
            continue
        corner = where.split("_sample_")[0]
        seconds = read_named(log, ["cpu_s"])["cpu_s"]
        table.setdefault(bench, {}).setdefault(corner, []).append(seconds)
    missing = sorted(commands - set(table))
    if missing:
        raise DatasheetError(f"{folder}: no CPU seconds of {', '.join(missing)}")
    return table


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]
    return lines


def corner_figure(found, spec):
    """The figure at one corner: the value, or the worst sample and the samples' range."""
    chosen = worst([value for _, value, _ in found], spec)
    samples = [value for sample, value, _ in found if sample is not None]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)", chosen
    return number(chosen), chosen


def own_rows(config, corners):
    """The configuration's own rows, at the corners of the locked limits unless they name theirs."""
    rows = []
    for spec in read_toml(config).get("spec", []):
        if "name" not in spec or "figure" not in spec or not ("min" in spec or "max" in spec):
            raise DatasheetError(f"{config}: a row without a name, figure or limit")
        rows.append({**spec, "corners": spec.get("corners", corners)})
    return rows


def no_corner(config):
    return {bench["name"] for bench in read_toml(config).get("bench", []) if "no_corners" in bench}


def result_tables(rows, values, sources, flat, pending=()):
    """Rows at the three corners, and the rows of benches that simulate no corner."""
    cornered, single = [], []
    for spec in rows:
        bench = spec["figure"].split(".")[0]
        source = sources.get(bench, bench)
        limit = limit_text(spec) + (" (stretch)" if spec.get("stretch") else "")
        if bench in flat:
            found = next((values[key] for key in values if key[0] == spec["name"]), None)
            if not found:
                raise DatasheetError(f"row {spec['name']} has no value in the run")
            figure, _ = corner_figure(found, spec)
            single.append([spec["name"], spec.get("about", ""), f"{figure} {spec.get('unit', '')}".strip(),
                           limit, source])
            continue
        cells = []
        for corner in CORNERS:
            if corner not in spec["corners"]:
                cells.append("not a corner of the row")
                continue
            found = values.get((spec["name"], corner))
            if not found and spec["name"] in pending:
                cells.append("not measured (pending)")
                continue
            if not found:
                raise DatasheetError(f"row {spec['name']} has no value at {corner}")
            figure, chosen = corner_figure(found, spec)
            cells.append(figure if met(chosen, spec) else f"{figure}, not met")
        cornered.append([spec["name"], spec.get("about", ""), *cells, f"{limit} {spec.get('unit', '')}".strip(),
                         source])
    return cornered, single


def notes_named(reason):
    return [word for word in dict.fromkeys(re.findall(r"[a-z0-9]+(?:-[a-z0-9]+)*", reason))
            if (ROOT / "doc" / "notes" / f"{word}.md").exists()]


def open_items(pending, rows, values, cpu, ci_cpu_minutes, run):
    """Each pending row with the figure that this run gives for it, its aim and its notes."""
    by_name = {spec["name"]: spec for spec in rows}
    body = []
    for key, reason in pending:
        name = key.split(":")[-1]
        if name in by_name:
            spec = by_name[name]
            found = [(corner, values[(name, corner)]) for corner in CORNERS if (name, corner) in values]
            if not found:
                figure = "not measured in this run"
            else:
                figure = ", ".join(f"{corner_figure(records, spec)[0]} at {corner}" for corner, records in found)
                figure += f" {spec.get('unit', '')}".rstrip()
            aim = f"{limit_text(spec)} {spec.get('unit', '')}".strip()
        elif name in OWN_ITEMS:
            bench, figure_name, corners, unit, aim = OWN_ITEMS[name]
            if bench is None:
                figure = f"{ci_cpu_minutes:.0f} {unit}"
            else:
                if figure_name == "cpu_s":
                    logs = [(corner, cpu.get(bench, {}).get(corner)) for corner in corners]
                else:
                    logs = [(corner, [read_named(run / "spec" / bench / corner / "command.log",
                                                 [figure_name])[figure_name]]) for corner in corners]
                if any(found is None for _, found in logs):
                    raise DatasheetError(f"open item {name}: no {figure_name} of {bench}")
                figure = ", ".join(f"{number(max(found))} at {corner}" for corner, found in logs) + f" {unit}"
        else:
            figure, aim = "not in this run", "see the reason"
        body.append([key, figure, aim, reason, ", ".join(notes_named(reason)) or "none"])
    return body


def cpu_table(cpu, flat=()):
    body, total = [], 0.0
    for bench in sorted(cpu):
        corners = cpu[bench]
        runs = sum(len(found) for found in corners.values())
        cells = []
        for corner in CORNERS:
            found = corners.get(corner)
            if not found:
                cells.append("no corner" if bench in flat else "not run")
            elif len(found) == 1:
                cells.append(f"{found[0]:.0f}")
            else:
                cells.append(f"{sum(found):.0f} ({len(found)} samples)")
        seconds = sum(sum(found) for found in corners.values())
        if set(corners) - set(CORNERS):
            cells = [f"{seconds:.0f} (no corner)", "", ""]
        body.append([bench, *cells, f"{seconds:.0f}", runs])
        total += seconds
    body.append(["all command benches", "", "", "", f"{total:.0f}", sum(row[-1] for row in body)])
    return body


# -----------------------------------------------------------------------------
# README
# -----------------------------------------------------------------------------

def blocks(arguments):
    corners, rows = read_limits(arguments.limits)
    own = own_rows(arguments.config, corners)
    _, osc_rows = read_limits(arguments.osc_limits)
    run = Path(arguments.run_folder)
    osc = Path(arguments.osc or run.parent / "donar_osc")
    values = read_values(run / "spec" / "values.csv")
    osc_values = read_values(osc / "spec" / "values.csv")
    report, osc_report = read_report(run / "report.json"), read_report(osc / "report.json")
    sources = bench_sources(arguments.config)
    flat = no_corner(arguments.config)
    cpu = bench_cpu(run, arguments.config)
    wall, user, system = read_time(arguments.time)
    pending = read_pending(arguments.pending)
    name = arguments.run_name
    made = (f"Generated by doc/readme_tables.py (`make readme`) from {name}; "
            "do not edit between the markers.")

    waiting = {key.split(":")[-1] for key, _ in pending}
    locked, locked_flat = result_tables(rows, values, sources, flat, waiting)
    block_rows, block_flat = result_tables(own, values, sources, flat, waiting)
    osc_table, _ = result_tables(osc_rows, osc_values, bench_sources(arguments.osc_config), set())
    header = ["Row", "Condition", *CORNERS, "Limit", "Source"]
    results = [made, "", f"The rows of the specification's locked limits gave the figures below ({name}).", ""]
    results += markdown(header, locked) + [""]
    results += [f"The rows of benches that simulate no corner gave the figures below ({name}).", ""]
    results += markdown(["Row", "Condition", "Figure", "Limit", "Source"], locked_flat + block_flat) + [""]
    results += [f"The project's own rows on the blocks gave the figures below ({name}).", ""]
    results += markdown(header, block_rows) + [""]
    results += [f"The drawn core's own configuration gave the figure below ({name}).", ""]
    results += markdown(header, osc_table)

    items = open_items(pending, rows + own, values, cpu, (user + system) / 60, run)
    opened = [made, "", f"Every row of `signoff/pending` is given below with the figure of {name}.", ""]
    opened += markdown(["Item", "Figure in this run", "Aim", "Reason", "Notes"], items)

    checks = [f"{check} {int(result.get('seconds', 0))} s" for check, result in report["checks"].items()]
    timing = [made, "", f"The whole CI of {name} took the time below (GNU time around `.ci/run`).", ""]
    timing += markdown(["Wall", "CPU", "Checks of signoff/donar.toml", "Verdicts (donar_osc, donar)"],
                       [[span_text(wall),
                         f"{(user + system) / 60:.0f} min ({user:,.0f} s user, {system:,.0f} s system)",
                         ", ".join(checks), f"{osc_report['verdict']}, {report['verdict']}"]]) + [""]
    timing += ["Each command bench printed the CPU seconds below (one ngspice thread a run).", ""]
    timing += markdown(["Bench", *CORNERS, "All corners", "Runs"], cpu_table(cpu, flat))
    core = markdown(["Figure", "Value"], [[key, number(value) if isinstance(value, (int, float)) else value]
                                          for key, value in osc_report.get("figures", {}).items()])
    if not osc_report.get("figures"):
        raise DatasheetError(f"{osc}/report.json: no figures")
    flow_logs = sorted(run.glob("spec/flow/*/command.log"))
    if len(flow_logs) != 1:
        raise DatasheetError(f"{run}: {len(flow_logs)} flow bench logs, one expected")
    logic_logs = sorted(run.glob("spec/logic/*/command.log"))
    if len(logic_logs) != 1:
        raise DatasheetError(f"{run}: {len(logic_logs)} logic bench logs, one expected")
    loop = []
    for key, meaning in (("lock_assert_ns", "lock rises, from the first reference rise after the release (ns)"),
                         ("lock_held", "1 when lock stays high from then to the end of the run"),
                         ("lol_end", "lol at the end of the run")):
        cells = [number(read_named(run / "spec" / "loop" / corner / "command.log", [key])[key])
                 for corner in CORNERS]
        loop.append([key, meaning, *cells])
    document = {
        "logic_bench": [made, ""] + printed_table(logic_logs[0], f"The logic bench printed the figures below "
                                                  f"({name}, behavioural model)."),
        "logic_flow": [made, ""] + printed_table(flow_logs[0], f"The flow bench printed the figures below ({name}, "
                                                 "routed layout, parasitics from OpenRCX)."),
        "logic_loop": [made, "", f"The loop bench gave the figures below ({name}, schematic blocks and "
                       "extracted core).", ""] + markdown(["Figure", "Meaning", *CORNERS], loop),
    }
    return document | {"results": results, "open_items": opened, "run_time": timing,
            "summary": [made, ""] + summary(name, report, osc_report, run),
            "core": [made, "", f"The drawn core's configuration reported the figures below ({name}).", ""] + core,
            "flow": [made, ""] + printed_table(flow_logs[0], f"The flow bench printed the figures below ({name}).")
            + [""] + total_power(values, read_printed(flow_logs[0]), name)}


def summary(name, report, osc_report, run):
    """The verdict and the items of each check, and the lock time of the transistor loop."""
    lines = [f"In {name}, signoff/donar_osc.toml ended SIGNOFF {osc_report['verdict']} and "
             f"signoff/donar.toml SIGNOFF {report['verdict']}. Its checks gave the items below.", ""]
    body = []
    for configuration, found in (("donar_osc", osc_report), ("donar", report)):
        for check, result in found["checks"].items():
            items = result.get("items", [])
            passed = sum(1 for item in items if item.get("status") == "pass")
            opened = [item["name"] for item in items if item.get("status") != "pass" and item.get("pending")]
            failed = [item["name"] for item in items if item.get("status") != "pass" and not item.get("pending")]
            body.append([configuration, check, result.get("status", "no status"), f"{passed} of {len(items)}",
                         ", ".join(opened) or "none", ", ".join(failed) or "none"])
    lines += markdown(["Configuration", "Check", "Status", "Items passed", "Open (pending)", "Failed"], body)
    locks = []
    for corner in CORNERS:
        figures = read_named(run / "spec" / "loop" / corner / "command.log", ["lock_assert_ns", "lock_held"])
        locks.append(f"{figures['lock_assert_ns']:.0f} ns at {corner}" + ("" if figures["lock_held"] == 1
                                                                          else " (not held)"))
    lines += ["", "In the closed transistor loop donar_ctrl asserted lock " + ", ".join(locks)
              + " after the first reference rise after its release (loop bench, extracted core and "
              "schematic blocks)."]
    return lines


def total_power(values, flow, name):
    """The IP's power at tt: the analog blocks in the transistor loop and the routed logic in lock."""
    analog = values.get(("power", "tt"))
    if not analog or "power_lock_mw" not in flow:
        raise DatasheetError("no power row at tt or no power_lock_mw of the flow bench")
    analog = analog[0][1]
    return [f"With the analog blocks' {analog:.2f} mW (power row at tt, transistor loop) and the logic's "
            f"{flow['power_lock_mw']:.3f} mW in lock, the IP draws {analog + flow['power_lock_mw']:.2f} mW "
            f"at tt and 1.0 GHz ({name})."]


def printed_table(path, title):
    figures = read_printed(path)
    return [title, ""] + markdown(["Figure", "Value"], [[key, number(value)] for key, value in figures.items()])


def rewrite(text, generated):
    seen = set()

    def replace(match):
        name = match.group("name")
        if name not in generated:
            raise DatasheetError(f"README holds an unknown block {name!r}")
        seen.add(name)
        return match.group(1) + "\n".join(generated[name]) + "\n" + match.group(3)

    text = BLOCK.sub(replace, text)
    missing = sorted(set(generated) - seen)
    if missing:
        raise DatasheetError(f"README has no markers for {', '.join(missing)}")
    return text


def parse(argv):
    parser = argparse.ArgumentParser(description="README result tables from a sign-off run.")
    parser.add_argument("run_folder", help="run folder of signoff/donar.toml, build/signoff/donar")
    parser.add_argument("run_name", help="name of the run, as the tables print it")
    parser.add_argument("--time", required=True, help="GNU time -v report of the CI run")
    parser.add_argument("--osc", help="run folder of signoff/donar_osc.toml")
    parser.add_argument("--readme", default=ROOT / "README.md")
    parser.add_argument("--logic", default=ROOT / "doc" / "logic.md")
    parser.add_argument("--pending", default=ROOT / "signoff/pending")
    parser.add_argument("--config", default=ROOT / "signoff/donar.toml")
    parser.add_argument("--osc-config", default=ROOT / "signoff/donar_osc.toml")
    parser.add_argument("--limits", default=ROOT / "signoff/donar.limits.toml")
    parser.add_argument("--osc-limits", default=ROOT / "signoff/donar_osc.limits.toml")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse(argv)
    try:
        generated = blocks(arguments)
        texts = {}
        for path, prefix in ((Path(arguments.readme), None), (Path(arguments.logic), "logic_")):
            names = {name: lines for name, lines in generated.items()
                     if (prefix is None) != name.startswith("logic_")}
            texts[path] = rewrite(path.read_text(), names)
    except (DatasheetError, OSError) as error:
        print(f"readme_tables: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
