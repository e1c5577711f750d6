# Datasheet row table from a sign-off run

import argparse
import csv
import io
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lodsah.worst import pick_worst

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
NOT_SET = "not set"


@dataclass
class Row:
    name: str
    about: str = ""
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0


@dataclass
class Figures:
    by_corner: dict = field(default_factory=dict)
    by_sample: dict = field(default_factory=dict)
    elsewhere: dict = field(default_factory=dict)
    units: set = field(default_factory=set)
    netlists: set = field(default_factory=set)


def progress(message):
    print(f"datasheet_table: {message}", file=sys.stderr, flush=True)


def read_rows(config, root=Path(".")):
    """Every [[spec]] row of a configuration and the files it includes, in order.

    Included paths are taken from the project's root, as signoff takes them.
    """
    rows, seen = {}, set()

    def visit(path):
        path = Path(path)
        if path in seen:
            raise ValueError(f"{path} is included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"{path}: {error}") from None
        include = data.get("include", [])
        for included in [include] if isinstance(include, str) else include:
            visit(root / included)
        for entry in data.get("spec", []):
            name = entry.get("name")
            if not name:
                raise ValueError(f"{path}: a [[spec]] entry has no name")
            rows[name] = Row(name, entry.get("about", ""), entry.get("unit", ""), entry.get("min"),
                             entry.get("max"), bool(entry.get("stretch", False)),
                             tuple(entry.get("corners", ())), int(entry.get("samples", 0)))

    config = Path(config)
    visit(config)
    if not rows:
        raise ValueError(f"{config}: no [[spec]] rows")
    return rows


def read_values(path):
    """Figures of every row in a spec/values.csv, checked line by line."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from None
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the last line has no line end, so the file is truncated")

    lines = list(csv.reader(io.StringIO(text, newline="")))
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: header is {lines[0] if lines else 'missing'}, expected {HEADER}")
    figures = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ValueError(f"{path}: line {number}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, value, unit, netlist = fields
        if not name or not where or not netlist:
            raise ValueError(f"{path}: line {number}: empty row, place or netlist")
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}: line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ValueError(f"{path}: line {number}: value {value!r} is not finite")

        # sort each figure by corner, mismatch sample or other place
        entry = figures.setdefault(name, Figures())
        entry.units.add(unit)
        entry.netlists.add(netlist)
        sample = SAMPLE.match(where)
        if sample:
            entry.by_sample.setdefault(int(sample.group(2)), []).append(number_value)
        elif where in CORNERS:
            entry.by_corner.setdefault(where, []).append(number_value)
        else:
            entry.elsewhere.setdefault(where, []).append(number_value)
    if not figures:
        raise ValueError(f"{path}: no figures")
    for name, entry in figures.items():
        if len(entry.units) != 1:
            raise ValueError(f"{path}: row {name} has several units {sorted(entry.units)}")
    return figures


def worst(row, values):
    """Worst of several figures of one row against its limit, or None for a reported row."""
    pairs = list(enumerate(values))
    if row.minimum is not None and row.maximum is not None:
        margins = [(index, min(value - row.minimum, row.maximum - value)) for index, value in pairs]
        index, _ = pick_worst(margins, "min")
        return values[index]
    if row.minimum is not None:
        return pick_worst(pairs, "min")[1]
    if row.maximum is not None:
        return pick_worst(pairs, "max")[1]
    return None


def number(value):
    """Four significant figures, thousands grouped."""
    if value == int(value) and abs(value) < 1000:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}"
    else:
        text = "reported"
    return text + " (stretch)" if row.stretch else text


def cell_text(row, values):
    """Worst figure of a place, or the range of a reported row."""
    if not values:
        return NOT_SET
    picked = worst(row, values)
    if picked is not None:
        return number(picked)
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def sample_statistics(row, by_sample):
    """Worst, mean and sigma over the samples, each sample taken at its own worst figure."""
    per_sample = []
    for sample in sorted(by_sample):
        values = by_sample[sample]
        picked = worst(row, values)
        if picked is None:
            picked = pick_worst([(index, abs(value)) for index, value in enumerate(values)], "max")
            picked = values[picked[0]]
        per_sample.append(picked)
    if row.minimum is None and row.maximum is None:
        overall = per_sample[pick_worst([(index, abs(value)) for index, value in enumerate(per_sample)],
                                        "max")[0]]
    else:
        overall = worst(row, per_sample)
    sigma = statistics.stdev(per_sample) if len(per_sample) > 1 else 0.0
    return overall, statistics.fmean(per_sample), sigma, len(per_sample)


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}".rstrip() for item in row[1:]]
    return lines


def tables(rows, figures, source):
    """RST text of the corner table and the mismatch table."""
    unknown = sorted(set(figures) - set(rows))
    if unknown:
        raise ValueError(f"rows {', '.join(unknown)} are in the values but in no [[spec]] of the configuration")

    corner_body, sample_body, missing = [], [], []
    for name, row in rows.items():
        entry = figures.get(name)
        if entry is None:
            missing.append(name)
            continue
        unit = next(iter(entry.units))
        netlist = ", ".join(sorted(entry.netlists))
        if row.samples or entry.by_sample:
            if entry.by_corner or entry.elsewhere:
                raise ValueError(f"row {name} mixes mismatch samples with corners")
            overall, mean, sigma, count = sample_statistics(row, entry.by_sample)
            sample_body.append([f"``{name}``", limit_text(row), str(count), number(overall), number(mean),
                                number(sigma), unit, netlist])
            continue
        if entry.elsewhere:
            cells = [cell_text(row, entry.by_corner.get(corner, [])) for corner in CORNERS]
            places = "; ".join(f"{cell_text(row, values)} ({where})" for where, values in entry.elsewhere.items())
            cells[0] = "; ".join(item for item in (cells[0], places) if item != NOT_SET)
        else:
            cells = [cell_text(row, entry.by_corner.get(corner, [])) for corner in CORNERS]
        corner_body.append([f"``{name}``", limit_text(row), *cells, unit, netlist])

    lines = [f".. Generated by python3 -m lodsah.datasheet_table from {source}; do not edit.", ""]
    lines += list_table(["Row", "Limit", *CORNERS, "Unit", "Netlist"], corner_body)
    lines += ["", ".. rubric:: Mismatch samples at tt", ""]
    lines += list_table(["Row", "Limit", "Samples", "Worst", "Mean", "Sigma", "Unit", "Netlist"], sample_body)
    if missing:
        lines += ["", "Rows without a figure in this run: " + ", ".join(f"``{name}``" for name in missing) + "."]
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's row table from a spec/values.csv.")
    parser.add_argument("--values", required=True, type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("--rerun", type=Path, action="append", default=[],
                        help="spec/values.csv of a later run of some benches, whose rows replace the first run's")
    parser.add_argument("--config", default="signoff/lodsah.toml", type=Path)
    parser.add_argument("--root", default=".", type=Path, help="the project's root, where includes are found")
    parser.add_argument("--source", help="how the run is named in the file's first line (default: the path)")
    parser.add_argument("--out", default="doc/generated/row_table.rst", type=Path)
    args = parser.parse_args(argv)
    try:
        progress(f"reading {args.config}")
        rows = read_rows(args.config, args.root)
        progress(f"reading {args.values}")
        figures = read_values(args.values)
        for path in args.rerun:
            progress(f"reading {path}, whose rows replace those above")
            figures.update(read_values(path))
        text, missing = tables(rows, figures, args.source or str(args.values))
    except (OSError, ValueError) as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    progress(f"wrote {args.out}: {len(figures)} rows, {len(missing)} without a figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
