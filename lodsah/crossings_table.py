# Crossing results table

import argparse
import re
import sys
import tomllib
from pathlib import Path

from lodsah.generated import CommitRecordError, read_commit_record

BLOCKS = {
    "switch": "bootstrap_switch",
    "mrgc_op": "ota_core, MRGCs",
    "ota_ac": "ota_core",
    "bias_op": "bias_gen",
    "cm_loop": "cmfb",
    "clock_skew": "clock_driver",
}
ROW_LINE = re.compile(r"^row (?P<name>[\w/]+), (?P<status>[^:]+): (?P<detail>.*)$")
FIGURE = re.compile(r"^(?P<value>[-+0-9.eE]+)(?: (?P<unit>[^ (]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)(?:;|$)")
CLOSING_LINE = "Not a sign-off."
# Magic's own extraction, or the merged netlist of make extracted
EXTRACTED_MARK = "extracted by (Magic|the project)"
PASSIVES = {"low": "low", "high": "high", None: "typical"}


class TableError(Exception):
    pass


def load_config(path, root):
    """Corners, rows and cells of a configuration and everything that it includes."""
    path = Path(path)
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    corners = list(data.get("corner", []))
    rows = {spec["name"]: spec for spec in data.get("spec", [])}
    cells = {cell["name"]: cell for cell in data.get("cell", [])}
    included = data.get("include")
    for name in [included] if isinstance(included, str) else (included or []):
        _, more_rows, more_cells = load_config(name, root)
        rows.update(more_rows)
        cells.update(more_cells)
    return corners, rows, cells


def read_run(path):
    """Verdicts of one signoff sim log, and why it ended early, or None when it ran to its closing line."""
    verdicts = {}
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    for line in lines:
        match = ROW_LINE.match(line)
        if match:
            verdicts[match["name"]] = (match["status"].strip(), match["detail"].strip())
    if any(line.startswith(CLOSING_LINE) for line in lines):
        return verdicts, None
    ending = f"its last line is: {lines[-1]}" if lines else "it is empty"
    return verdicts, f"the run ended before signoff's closing line, and {ending}"


def read_commit(runs, corner):
    """Commit that one corner was run on, as the make target recorded it.

    Runs made before the record was kept per corner share one file named commit.
    """
    path = Path(runs) / f"{corner}.commit"
    if not path.exists():
        path = Path(runs) / "commit"
    try:
        return read_commit_record(path)
    except CommitRecordError as error:
        raise TableError(f"{corner}: {error}") from None


def run_view(runs, corner, bench, layouts):
    """Which netlist of each drawn cell a bench ran on at one corner, read from the cells it was given."""
    cells = Path(runs) / corner / "spec" / bench / corner / "cells.spice"
    if not cells.exists():
        return "no netlist found"
    text = cells.read_text(errors="replace")
    drawn = [name for name in layouts if re.search(rf"^\.subckt {name}\b", text, re.MULTILINE | re.IGNORECASE)]
    if not drawn:
        return "schematic"
    extracted = [name for name in drawn if re.search(rf"^\* {name}, {EXTRACTED_MARK}", text, re.MULTILINE)]
    if extracted == drawn:
        return "extracted " + ", ".join(drawn) + ", other blocks schematic"
    return "schematic " + ", ".join(drawn) + " (the drawn layout was not used)"


def figure_cells(status, detail):
    """Worst figure and limit from signoff's words, or its message where there is no figure."""
    match = FIGURE.match(detail)
    if not match:
        return detail, ""
    value = match["value"] + (f" {match['unit']}" if match["unit"] else "")
    return value, match["limit"]


def limit_text(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']:g}")
    return ", ".join(bounds)


def escape(text):
    return text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`")


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def corner_description(corner, commit):
    passives = PASSIVES.get(corner.get("res"), corner.get("res"))
    return [f"``{corner['name']}``", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives,
            commit]


def build_table(config, runs, benches, root):
    corners, rows, cells = load_config(config, root)
    if not corners:
        raise TableError(f"{config} defines no corner of its own")
    layouts = [name for name, cell in cells.items() if cell.get("layout")]
    bench_of = {name: spec["figure"].split(".")[0] for name, spec in rows.items()}
    wanted = [name for name, bench in bench_of.items() if bench in benches]

    # collect each corner's verdicts, a missing log counting as a run that failed
    results = []
    misses = []
    for corner in corners:
        log = Path(runs) / f"{corner['name']}.log"
        verdicts, ended_early = read_run(log) if log.exists() else ({}, None)
        for name in wanted:
            if not log.exists():
                status, detail = "not run", f"no log at {log}"
            elif name in verdicts:
                status, detail = verdicts[name]
            elif ended_early:
                status, detail = "run did not finish", ended_early
            else:
                status, detail = "no verdict", "the run printed no line for this row"
            value, limit = figure_cells(status, detail)
            limit = limit or limit_text(rows[name])
            block = BLOCKS.get(bench_of[name], bench_of[name])
            view = run_view(runs, corner["name"], bench_of[name], layouts) if log.exists() else "not run"
            results.append((block, name, corner["name"], value, limit, status, view))
            if not status.startswith("met"):
                misses.append((block, name, corner["name"], value, limit, status, view))
    return corners, results, misses


def render(config, runs, benches, root, jobs=2):
    corners, results, misses = build_table(config, runs, benches, root)

    # record each corner's commit, and none for a corner without a log
    commits = {}
    for corner in corners:
        name = corner["name"]
        commits[name] = read_commit(runs, name) if (Path(runs) / f"{name}.log").exists() else "not run"
    made_on = list(dict.fromkeys(commit for commit in commits.values() if commit != "not run"))
    if not made_on:
        raise TableError(f"no corner of {config} has a log in {runs}")
    if len(made_on) == 1:
        made_on_text = f"commit {made_on[0]}"
    else:
        made_on_text = "commits " + ", ".join(made_on[:-1]) + f" and {made_on[-1]}"
    command = f"signoff sim {config} {' '.join(benches)} --corner CORNER -j {jobs}"
    lines = [
        f".. Generated by python3 -m lodsah.crossings_table from the logs of make crossings, run on {made_on_text}.",
        "   Do not edit by hand.",
        "",
        "Crossing runs",
        "=============",
        "",
        "This file is generated by ``python3 -m lodsah.crossings_table`` from the logs",
        f"of ``make crossings``, run on {made_on_text}. The target runs",
        "",
        f"   ``{command}``",
        "",
        "once for each corner below, on the commit that the Corners table gives, and",
        "keeps each log. Do not edit it by hand.",
        "The OTA core, with its MRGCs and bias generator, is simulated as its extracted",
        "layout, and every other block as its schematic with estimated wire loads. The",
        "View column gives what each run was actually given. The status is the sign-off",
        "command's own verdict on each row at that corner, and its words name the",
        "schematic for every row because each bench also holds schematic blocks.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += list_table(["Corner", "Kit section", "VDD (V)", "Temperature (C)", "Passives", "Commit"],
                        [corner_description(corner, commits[corner["name"]]) for corner in corners],
                        [30, 12, 10, 14, 10, 20])
    lines += ["", "Rows not met", "------------", ""]
    header = ["Block", "Row", "Corner", "Worst", "Limit", "Status", "View"]
    widths = [12, 18, 20, 16, 12, 12, 14]
    if misses:
        lines += list_table(header, [[escape(cell) for cell in row] for row in misses], widths)
    else:
        lines.append("Every row was met at every crossing corner.")
    lines += ["", "All results", "-----------", ""]
    lines += list_table(header, [[escape(cell) for cell in row] for row in results], widths)
    return "\n".join(lines) + "\n", len(results), len(misses)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lodsah.crossings_table",
                                     description="Write the crossing results table from the logs of make crossings.")
    parser.add_argument("--config", default="bench/crossings.toml")
    parser.add_argument("--runs", default="build/crossings", help="folder holding CORNER.log for each corner")
    parser.add_argument("--benches", nargs="+", default=list(BLOCKS))
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2, help="the -j that the runs were given")
    parser.add_argument("--list-corners", action="store_true", help="print the corner names and stop")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    root = Path(".")
    try:
        if arguments.list_corners:
            corners, _, _ = load_config(arguments.config, root)
            print(" ".join(corner["name"] for corner in corners))
            return 0
        text, count, missed = render(arguments.config, arguments.runs, arguments.benches, root, arguments.jobs)
    except TableError as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"crossings_table: wrote {arguments.out}, {count} results, {missed} not met", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
