"""Noise figure from the input-referred noise density of a .noise run."""

import numpy as np
from scipy.constants import Boltzmann as BOLTZMANN
from scipy.constants import zero_Celsius as ZERO_CELSIUS

from .band import band_mask, ghz, grid_point, pick
from .errors import ReductionError
from .textfile import check_uniform, read_columns

T0_KELVIN = 290.0
BAND_HZ = (3.1e9, 10.6e9)
SPOT_HZ = {"nf_3g1_db": 3.1e9, "nf_6g_db": 6.0e9, "nf_10g6_db": 10.6e9}


def noise_factor(inoise, temp_kelvin, rs_ohm=50.0):
    """F from inoise_spectrum in V/sqrt(Hz), referred to the source behind Rs."""
    source = 4 * BOLTZMANN * temp_kelvin * rs_ohm
    return 1 + (np.asarray(inoise) ** 2 - source) / (4 * BOLTZMANN * T0_KELVIN * rs_ohm)


def read_noise(path):
    data = read_columns(path, 2)
    # the bench sweeps linearly, so a missing line shows as an uneven step
    check_uniform(data[:, 0], path, "frequency", "Hz")
    return data[:, 0], data[:, 1]


def reduce_noise(freq_hz, inoise, temp_c, rs_ohm=50.0, band_hz=BAND_HZ, what="noise data"):
    freq_hz = np.asarray(freq_hz, dtype=float)
    inoise = np.asarray(inoise, dtype=float)

    if not np.isfinite(temp_c) or temp_c <= -ZERO_CELSIUS:
        raise ReductionError(f"temperature {temp_c} C is not usable")
    if not np.isfinite(rs_ohm) or rs_ohm <= 0:
        raise ReductionError(f"source resistance {rs_ohm} ohm is not usable")
    if not (np.all(np.isfinite(inoise)) and np.all(np.isfinite(freq_hz))):
        raise ReductionError(f"{what}: non-finite values")
    bad = np.flatnonzero(inoise <= 0)
    if bad.size:
        raise ReductionError(
            f"{what}: noise density {inoise[bad[0]]:g} at {ghz(freq_hz[bad[0]])} is not positive"
        )

    in_band = band_mask(freq_hz, *band_hz, what=what)
    factor = noise_factor(inoise, temp_c + ZERO_CELSIUS, rs_ohm)

    # The source resistor alone already gives F = 1, so anything clearly
    # below that means the temperature or Rs given here is not the deck's.
    low = np.flatnonzero(in_band & (factor < 1 - 1e-6))
    if low.size:
        index = low[0]
        raise ReductionError(
            f"{what}: F = {factor[index]:.6g} at {ghz(freq_hz[index])} is below 1, "
            f"check that {temp_c:g} C and {rs_ohm:g} ohm match the deck"
        )

    nf_db = 10 * np.log10(factor)
    figures = {}
    figures["nf_max_db"], worst_hz = pick(nf_db, freq_hz, in_band, "max")
    figures["nf_max_ghz"] = worst_hz / 1e9
    for name, target in SPOT_HZ.items():
        figures[name] = spot(nf_db, freq_hz, target, what)
    return figures


def spot(values, freq_hz, target_hz, what="noise data"):
    return float(grid_point(values, freq_hz, target_hz, what))


def reduce_noise_file(path, temp_c, rs_ohm=50.0, band_hz=BAND_HZ):
    freq_hz, inoise = read_noise(path)
    return reduce_noise(freq_hz, inoise, temp_c, rs_ohm, band_hz, what=str(path))
