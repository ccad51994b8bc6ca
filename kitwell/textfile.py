"""Strict readers for the plain text files that ngspice writes."""

import re
from pathlib import Path

import numpy as np

from .errors import ReductionError

# float() and numpy also read '1_29000000e-06' (as 129), 'inf' and 'nan',
# which no writer prints, so every token must match a plain decimal first.
NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")


def read_text(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise ReductionError(f"{path}: file not found") from None
    except OSError as error:
        raise ReductionError(f"{path}: cannot read ({error.strerror})") from None

    if not raw.strip():
        raise ReductionError(f"{path}: file is empty")
    if b"\0" in raw:
        raise ReductionError(f"{path}: contains NUL bytes, not a text file")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise ReductionError(f"{path}: non-ASCII byte at offset {error.start}") from None

    # ngspice ends every line with a newline, so a missing one means the
    # writer was cut off and the last number may be short
    if not text.endswith("\n"):
        raise ReductionError(f"{path}: last line has no line end, the file looks truncated")
    return text


def parse_float(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        value = None
    if value is None or (np.isfinite(value) and not NUMBER.fullmatch(token)):
        raise ReductionError(f"{path}:{line_number}: '{token}' is not a number")
    if not np.isfinite(value):
        raise ReductionError(f"{path}:{line_number}: '{token}' is not a finite number")
    return value


def read_columns(path, columns, min_rows=2):
    """Read a wrdata file into an array of shape (rows, columns)."""
    text = read_text(path)

    tokens = []
    line_numbers = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ReductionError(
                f"{path}:{line_number}: {len(fields)} columns, expected {columns}"
            )
        tokens.extend(fields)
        line_numbers.append(line_number)

    if len(line_numbers) < min_rows:
        raise ReductionError(f"{path}: {len(line_numbers)} data rows, need at least {min_rows}")

    # fast path first, then a slow pass only to name the bad token
    try:
        values = np.array(tokens, dtype=float)
    except ValueError:
        values = None
    if (values is None or not np.all(np.isfinite(values))
            or not all(map(NUMBER.fullmatch, tokens))):
        for position, token in enumerate(tokens):
            parse_float(token, path, line_numbers[position // columns])
        raise ReductionError(f"{path}: unreadable numbers")
    return values.reshape(-1, columns)


def check_increasing(values, path, what):
    steps = np.diff(values)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0]
        raise ReductionError(
            f"{path}: {what} does not increase at row {index + 2} "
            f"({values[index]:.9g} then {values[index + 1]:.9g})"
        )


def check_uniform(values, path, what, unit, digits=9, hint=""):
    """Check that values rise in even steps from the first to the last, and return the step.

    Each point is compared with the even grid through the two end points, and
    a missing line puts the points next to it half a step or more off that
    grid. The allowance is 1e-3 of a step on top of the rounding of a number
    printed with `digits` significant digits.
    """
    check_increasing(values, path, what)
    count = len(values)
    step = (values[-1] - values[0]) / (count - 1)
    ideal = values[0] + step * np.arange(count)
    allowance = 1e-3 * step + 0.5 * 10.0 ** (1 - digits) * np.max(np.abs(values))
    worst = int(np.argmax(np.abs(values - ideal)))
    if abs(values[worst] - ideal[worst]) > allowance:
        raise ReductionError(
            f"{path}: {what} grid is not uniform at row {worst + 1} "
            f"({values[worst]:.9g} {unit}, expected {ideal[worst]:.9g} {unit}){hint}"
        )
    return float(step)
