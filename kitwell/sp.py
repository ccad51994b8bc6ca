"""Reduction of the sp bench."""

import numpy as np
import skrf

from .band import band_mask, ghz, pick
from .errors import ReductionError
from .stability import potentially_unstable
from .textfile import check_uniform
from .touchstone import REFERENCE_OHM, read_s2p

BAND_HZ = (3.1e9, 10.6e9)
STABILITY_BAND_HZ = (0.5e9, 20e9)

# An ideal element can give an exact zero. We floor magnitudes at -300 dB
# so that it still prints as a number instead of -inf.
FLOOR_DB = -300.0


def network(twoport):
    """scikit-rf Network of data that our own reader has already checked."""
    frequency = skrf.Frequency.from_f(twoport.freq_hz, unit="hz")
    return skrf.Network(frequency=frequency, s=twoport.s, z0=REFERENCE_OHM,
                        name=twoport.source or "twoport")


def floored_db(values):
    return np.maximum(np.nan_to_num(values, nan=FLOOR_DB, neginf=FLOOR_DB), FLOOR_DB)


def reduce_twoport(twoport, band_hz=BAND_HZ, stability_band_hz=STABILITY_BAND_HZ, wide_top_hz=None):
    freq = twoport.freq_hz
    what = twoport.source or "S-parameters"

    in_band = band_mask(freq, *band_hz, what=what)
    in_stability_band = band_mask(freq, *stability_band_hz, what=what)

    # Rollett k is undefined where the loop product vanishes
    product = np.abs(twoport.s[:, 0, 1] * twoport.s[:, 1, 0])
    zero = np.flatnonzero(in_stability_band & (product == 0))
    if zero.size:
        raise ReductionError(
            f"{what}: S12*S21 is zero at {ghz(freq[zero[0]])}, Rollett k is undefined"
        )

    amplifier = network(twoport)
    with np.errstate(divide="ignore"):
        s_db = floored_db(amplifier.s_db)
    k = np.real(amplifier.stability)
    delta = np.abs(np.linalg.det(amplifier.s))

    figures = {}
    figures["s21_min_db"], figures["s21_min_ghz"] = pick(s_db[:, 1, 0], freq, in_band, "min")
    figures["s11_max_db"], figures["s11_max_ghz"] = pick(s_db[:, 0, 0], freq, in_band, "max")
    figures["s22_max_db"], figures["s22_max_ghz"] = pick(s_db[:, 1, 1], freq, in_band, "max")
    figures["k_min"], figures["k_min_ghz"] = pick(k, freq, in_stability_band, "min")
    figures["delta_max"], figures["delta_max_ghz"] = pick(delta, freq, in_stability_band, "max")
    figures["unstable"] = int(
        potentially_unstable(k[in_stability_band], delta[in_stability_band])
    )
    scaled = ["s21_min_ghz", "s11_max_ghz", "s22_max_ghz", "k_min_ghz", "delta_max_ghz"]

    # how far above the band the gain and match hold
    if wide_top_hz is not None:
        in_wide = band_mask(freq, band_hz[0], wide_top_hz, what=what)
        figures["s21_min_wide_db"], figures["s21_min_wide_ghz"] = pick(
            s_db[:, 1, 0], freq, in_wide, "min")
        figures["s11_max_wide_db"], figures["s11_max_wide_ghz"] = pick(
            s_db[:, 0, 0], freq, in_wide, "max")
        scaled += ["s21_min_wide_ghz", "s11_max_wide_ghz"]

    for name in scaled:
        figures[name] /= 1e9
    return figures


def read_sweep(path):
    """Touchstone file of the bench's linear sweep, refused if its steps are uneven."""
    twoport = read_s2p(path)
    # wrs2p prints seven significant digits
    check_uniform(twoport.freq_hz, path, "frequency", "Hz", digits=7)
    return twoport


def reduce_sp_file(path, **bands):
    return reduce_twoport(read_sweep(path), **bands)
