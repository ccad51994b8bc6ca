"""What the outside-CI tools share: writing signoff configurations and reading `signoff sim`."""

import re

SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")
MET = re.compile(r"^row \S+, met\b")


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
