#!/usr/bin/env python3
"""Print every row of the specification at tt, with signoff's own status, from the runs of `make sim`."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from simtools import limit_text, read_values_csv

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
SOURCES = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}
WHERE = re.compile(r"^(\S+)(?: sample (\d+))?(?: (.+))?$")
CELL_BORDER = re.compile(r"(?<!\\)\|")
STRETCH = " (stretch)"


class Garbled(Exception):
    pass


def load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Garbled(f"cannot read {path}: {error}") from None


def specification(config_path, root):
    """The configuration's name, its bench names and its [[spec]] rows, included files first."""
    config = load_toml(config_path)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = [load_toml(root / path) for path in included] + [config]
    benches = [bench["name"] for part in parts for bench in part.get("bench", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    return config.get("name", config_path.stem), benches, rows


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace("\\|", "|") for cell in CELL_BORDER.split(line[1:-1])]


def read_statuses(path):
    """(about, stretch, status) of each line of a spec/table.md, in file order."""
    lines = path.read_text().splitlines()
    header = table_cells(lines[0]) if lines else None
    if not header or "Row" not in header or "Status" not in header:
        raise Garbled(f"{path}: the first line is not a table header with Row and Status")
    if len(lines) < 2 or table_cells(lines[1]) != ["---"] * len(header):
        raise Garbled(f"{path}: the second line is not the header's rule")

    statuses = []
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(header):
            raise Garbled(f"{path}, line {number}: not a row of {len(header)} cells: {line!r}")
        about, status = cells[header.index("Row")], cells[header.index("Status")]
        if not about or not status:
            raise Garbled(f"{path}, line {number}: no row text or no status")
        statuses.append((about, status.endswith(STRETCH), status))
    return statuses


def read_run(folder):
    """Row -> [(sample, value, netlist)] at tt, and the statuses; None when a file is missing."""
    values, table = folder / "values.csv", folder / "table.md"
    if not values.is_file() or not table.is_file():
        return None
    try:
        records = read_values_csv(values)
    except ValueError as error:
        raise Garbled(str(error)) from None

    figures = {}
    for row, where, value, _, netlist in records:
        match = WHERE.match(where)
        if not match:
            raise Garbled(f"{values}: cannot read the place {where!r} of row {row}")
        if netlist not in SOURCES:
            raise Garbled(f"{values}: unknown netlist {netlist!r} for row {row}")
        corner, sample, _ = match.groups()
        if corner == CORNER:
            figures.setdefault(row, []).append(
                (int(sample) if sample else None, value, SOURCES[netlist]))
    return figures, read_statuses(table)


def by_sample(entries):
    return sorted(entries, key=lambda entry: (entry[0] is None, entry[0] or 0))


def figure_text(row, entries):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if len(entries) == 1:
        return f"{entries[0][1]:.5g}{unit}"

    entries = by_sample(entries)
    numbers = [value for _, value, _ in entries]
    spread = max(numbers) - min(numbers)
    sampled = all(sample is not None for sample, _, _ in entries)
    count = f"{len(entries)} samples" if sampled else f"{len(entries)} points"
    if ("min" in row) == ("max" in row):
        return f"{min(numbers):.5g} to {max(numbers):.5g}{unit} over {count}"

    worst = min(numbers) if "min" in row else max(numbers)
    return f"{worst:.5g}{unit} worst of {count}, spread {spread:.3g}{unit}"


def take_status(statuses, row):
    """The first unused table.md line of this row, matched through its about text."""
    key = (row.get("about") or row["name"], bool(row.get("stretch")))
    for index, (about, stretch, status) in enumerate(statuses):
        if (about, stretch) == key:
            del statuses[index]
            return status
    return None


def row_line(row, benches, runs):
    """The cells of one row's line, and whether the row could not be judged."""
    bench = row["figure"].split(".")[0]
    unit = f" {row['unit']}" if row.get("unit") else ""
    limit = limit_text(row) + unit
    stretch = STRETCH if row.get("stretch") else ""

    if bench not in benches:
        return [row["name"], "no bench", limit, "-", "no bench" + stretch], False
    held = row.get("corners")
    if held and CORNER not in held:
        return [row["name"], f"not at {CORNER}", limit, "-",
                f"held at {', '.join(held)}" + stretch], False
    if runs[bench] is None:
        return [row["name"], "not run", limit, "-", "not run" + stretch], True

    figures, statuses = runs[bench]
    entries = figures.get(row["name"])
    status = take_status(statuses, row)
    if not entries:
        return [row["name"], "not run", limit, "-", status or "not run" + stretch], True
    if status is None:
        raise Garbled(f"the {bench} bench's table.md has no line for {row['name']} "
                      f"({row.get('about', row['name'])!r}), while values.csv holds its figure")
    sources = " and ".join(sorted({source for _, _, source in entries}))
    return [row["name"], figure_text(row, entries), limit, sources, status], False


def sample_lines(row, runs):
    figures = runs.get(row["figure"].split(".")[0])
    entries = figures[0].get(row["name"], []) if figures else []
    unit = f" {row['unit']}" if row.get("unit") else ""
    return [f"    sample {sample}: {value:.5g}{unit}"
            for sample, value, _ in by_sample(entries) if sample is not None]


def layout(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/kitwell.toml",
                        help="the configuration, from the project's root")
    parser.add_argument("--runs", default="build/signoff",
                        help="the folder that holds the kitwell.sim.BENCH runs")
    parser.add_argument("--samples", action="store_true", help="list every mismatch sample")
    parser.add_argument("--benches", action="store_true",
                        help="print the configuration's bench names and stop")
    arguments = parser.parse_args(argv)

    try:
        name, benches, rows = specification(ROOT / arguments.config, ROOT)
        if arguments.benches:
            print(" ".join(benches))
            return 0
        runs = {bench: read_run(ROOT / arguments.runs / f"{name}.sim.{bench}" / "spec")
                for bench in benches}
        lines, failed = [["row", CORNER, "limit", "source", "status"]], False
        listed = []
        for row in rows:
            cells, not_judged = row_line(row, benches, runs)
            lines.append(cells)
            listed.append(sample_lines(row, runs) if arguments.samples else [])
            failed |= not_judged
    except Garbled as error:
        print(f"glance: {error}", file=sys.stderr)
        return 1

    header, *body = layout(lines)
    print(header)
    for line, samples in zip(body, listed):
        print(line)
        for sample in samples:
            print(sample)
    for bench in benches:
        if runs[bench] is None:
            print(f"glance: the {bench} bench left no values.csv or table.md "
                  f"in {arguments.runs}/{name}.sim.{bench}/spec", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
