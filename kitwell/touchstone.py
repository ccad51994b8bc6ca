"""Touchstone version 1 reader for two-port S-parameter files."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import ReductionError
from .textfile import check_increasing, parse_float, read_text

UNIT_SCALE = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
FORMATS = ("RI", "MA", "DB")
PARAMETERS = ("S", "Y", "Z", "H", "G")
REFERENCE_OHM = 50.0


@dataclass
class TwoPort:
    """S-parameters with s[n, i, j] = S(i+1)(j+1) at freq_hz[n]."""

    freq_hz: np.ndarray
    s: np.ndarray
    source: str = ""


@dataclass
class OptionLine:
    scale: float
    format: str
    reference_ohm: float


def parse_option_line(tokens, path, line_number):
    where = f"{path}:{line_number}"
    unit = parameter = data_format = reference = None
    position = 0
    while position < len(tokens):
        token = tokens[position].upper()
        if token in UNIT_SCALE:
            if unit is not None:
                raise ReductionError(f"{where}: option line gives the frequency unit twice")
            unit = token
        elif token in PARAMETERS:
            if parameter is not None:
                raise ReductionError(f"{where}: option line gives the parameter type twice")
            parameter = token
        elif token in FORMATS:
            if data_format is not None:
                raise ReductionError(f"{where}: option line gives the data format twice")
            data_format = token
        elif token == "R":
            if reference is not None or position + 1 >= len(tokens):
                raise ReductionError(f"{where}: option line has a bad 'R' field")
            position += 1
            reference = parse_float(tokens[position], path, line_number)
        else:
            raise ReductionError(f"{where}: unknown option line field '{tokens[position]}'")
        position += 1

    # Touchstone defaults for the fields a line leaves out (a bare "# GHz" is S MA R 50)
    unit = unit or "GHZ"
    parameter = parameter or "S"
    data_format = data_format or "MA"
    reference = REFERENCE_OHM if reference is None else reference
    if parameter != "S":
        raise ReductionError(f"{where}: parameter type is {parameter}, only S is read")
    if abs(reference - REFERENCE_OHM) > 1e-9:
        raise ReductionError(
            f"{where}: reference resistance is {reference:g} ohm, expected {REFERENCE_OHM:g}"
        )
    return OptionLine(UNIT_SCALE[unit], data_format, reference)


def to_complex(first, second, data_format):
    if data_format == "RI":
        return first + 1j * second
    if data_format == "MA":
        magnitude = first
    else:
        magnitude = 10.0 ** (first / 20.0)
    return magnitude * np.exp(1j * np.deg2rad(second))


def parse_s2p(text, path="<text>"):
    options = None
    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue

        if content.startswith("#"):
            if options is not None:
                raise ReductionError(f"{path}:{line_number}: second option line")
            if rows:
                raise ReductionError(f"{path}:{line_number}: option line after the data")
            options = parse_option_line(content[1:].split(), path, line_number)
            continue
        if content.startswith("["):
            raise ReductionError(
                f"{path}:{line_number}: Touchstone 2 keyword '{content.split()[0]}' is not read"
            )
        if options is None:
            raise ReductionError(f"{path}:{line_number}: data before any option line")

        tokens = content.split()
        if len(tokens) != 9:
            raise ReductionError(
                f"{path}:{line_number}: {len(tokens)} numbers, a two-port line has 9"
            )
        rows.append([parse_float(token, path, line_number) for token in tokens])

    if options is None:
        raise ReductionError(f"{path}: no option line")
    if len(rows) < 2:
        raise ReductionError(f"{path}: {len(rows)} data lines, need at least 2")

    data = np.array(rows)
    freq_hz = data[:, 0] * options.scale
    check_increasing(freq_hz, path, "frequency")
    if freq_hz[0] < 0:
        raise ReductionError(f"{path}: negative frequency {freq_hz[0]:g} Hz")

    # version 1 two-port order is S11 S21 S12 S22, unlike every other port count
    pairs = [to_complex(data[:, 1 + 2 * n], data[:, 2 + 2 * n], options.format) for n in range(4)]
    s = np.empty((len(freq_hz), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs
    return TwoPort(freq_hz, s, str(path))


def read_s2p(path):
    path = Path(path)
    return parse_s2p(read_text(path), path)
