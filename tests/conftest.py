"""Shared helpers for the kitwell tests."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# import the package from this work tree whichever way pytest is started
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
# the outside-CI tools import their shared module, tools/simtools.py, as a script would
if str(ROOT / "tools") not in sys.path:
    sys.path.insert(0, str(ROOT / "tools"))

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def write_s2p(path, freq_hz, s, header="# Hz S RI R 50"):
    """Touchstone v1 two-port in RI, in the column order S11 S21 S12 S22."""
    lines = ["! written by the kitwell tests", header]
    for frequency, matrix in zip(freq_hz, s):
        values = [frequency]
        for element in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            values += [element.real, element.imag]
        lines.append(" ".join(f"{value: .12e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_columns(path, *columns):
    """Columns as wrdata writes them: %e with eight decimals, a trailing space."""
    table = np.column_stack(columns)
    text = "".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in table)
    Path(path).write_text(text)
    return Path(path)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a 'name = number' line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def run_kitwell(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "kitwell", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def fixtures():
    return ROOT / "tests" / "fixtures"


@pytest.fixture
def make_s2p():
    return write_s2p


@pytest.fixture
def make_columns():
    return write_columns


@pytest.fixture
def kitwell():
    return run_kitwell


@pytest.fixture
def figures_from():
    return parse_figures
