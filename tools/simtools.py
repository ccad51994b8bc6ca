"""What the outside-CI tools share: writing signoff configurations and reading `signoff sim`."""

import csv
import math
import re
import tomllib
from pathlib import Path

SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")
MET = re.compile(r"^row \S+, met\b")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TONE_COLUMNS = ["run", "corner", "netlist", "level_dbm", "products_db", "iip3_dbm"]


def read_configuration(project, root):
    """A configuration of the amplifier, its one limits file, and its tag (_hbt for kitwell_hbt.toml)."""
    path = Path(project) if Path(project).is_absolute() else Path(root) / project
    config = tomllib.loads(path.read_text())
    included = config.get("include")
    if isinstance(included, list) and len(included) == 1:
        included = included[0]
    if not isinstance(included, str):
        raise ValueError(f"{path}: include must name one limits file")
    limits = tomllib.loads((Path(root) / included).read_text())
    tag = "" if path.stem == "kitwell" else "_" + path.stem.removeprefix("kitwell_")
    return path, config, limits, tag


def relative(path, root):
    path = Path(path)
    return path.relative_to(root) if path.is_relative_to(root) else path


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(header, entries):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n\n"


def summaries(stdout, bench):
    """corner -> {figure: value} from the 'BENCH CORNER: a=1, b=2' lines of signoff sim."""
    figures = {}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench:
            figures[match.group(2)] = {key: float(value)
                                       for key, value in PAIR.findall(match.group(3))}
    return figures


def misses(stdout):
    """The row lines of a signoff sim output that are not met (missed, not measured, ...)."""
    return [line.removeprefix("row ") for line in stdout.splitlines()
            if line.startswith("row ") and not MET.match(line)]


def netlist_words(netlists):
    """signoff's netlist column: 'configured' is the configuration's layout key, here extracted."""
    words = {"configured": "extracted netlist (the configuration's layout key, capacitance only)",
             "schematic": "schematic netlist"}
    return " and ".join(words.get(netlist, f"{netlist} netlist") for netlist in sorted(netlists)) \
        or "unknown netlist"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def read_values_csv(path):
    """The (row, where, value, unit, netlist) records of a spec/values.csv, in file order."""
    records = []
    with Path(path).open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise ValueError(f"{path}: the header is {header}, not {','.join(VALUE_COLUMNS)}")
        for record in reader:
            if len(record) != len(VALUE_COLUMNS) or not record[0] or not record[1]:
                raise ValueError(f"{path}, line {reader.line_num}: cannot read {','.join(record)!r}")
            try:
                value = float(record[2])
            except ValueError:
                raise ValueError(f"{path}, line {reader.line_num}: {record[2]!r} is not a number") \
                    from None
            records.append((record[0], record[1], value, record[3], record[4]))
    return records


# make tones

def write_tones_csv(path, run, corner, netlist, results):
    """One line per tone level, from (level in dBm, products below the tones in dB, IIP3 in dBm)."""
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TONE_COLUMNS)
        for level_dbm, products_db, iip3_dbm in results:
            writer.writerow([run, corner, netlist, f"{level_dbm:g}", f"{products_db:.4f}",
                             f"{iip3_dbm:.4f}"])


def read_tones_csv(path):
    """The (run, corner, netlist, level, products, IIP3) records of one make tones run."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: not found, run make tones first")
    records = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != TONE_COLUMNS:
            raise ValueError(f"{path}: the header is {header}, not {','.join(TONE_COLUMNS)}")
        for record in reader:
            if len(record) != len(TONE_COLUMNS) or not all(record[:3]):
                raise ValueError(f"{path}, line {reader.line_num}: cannot read {','.join(record)!r}")
            try:
                numbers = [float(text) for text in record[3:]]
            except ValueError:
                raise ValueError(f"{path}, line {reader.line_num}: {','.join(record[3:])!r} "
                                 f"are not three numbers") from None
            if not all(math.isfinite(number) for number in numbers):
                raise ValueError(f"{path}, line {reader.line_num}: a figure is not finite")
            records.append((*record[:3], *numbers))

    # make tones writes two levels of one run
    if len(records) < 2:
        raise ValueError(f"{path}: {len(records)} tone levels, make tones writes two")
    if len({record[:3] for record in records}) != 1:
        raise ValueError(f"{path}: the lines name more than one run, corner or netlist")
    if len({record[3] for record in records}) != len(records):
        raise ValueError(f"{path}: a tone level is repeated")
    return records
