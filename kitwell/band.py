"""Band selection and worst-case picking on a swept axis."""

import numpy as np

from .errors import ReductionError

# Band edges match sweep points to this relative tolerance, so 3.1 GHz
# written as 3.100000e+09 after a floating-point sweep still counts.
EDGE_TOLERANCE = 1e-6


def ghz(hz):
    return f"{hz / 1e9:.6g} GHz"


def grid_index(freq_hz, target_hz, what="data", role=""):
    """Index of the sweep point that sits on the target frequency, or a failure."""
    index = int(np.argmin(np.abs(freq_hz - target_hz)))
    if abs(freq_hz[index] - target_hz) > EDGE_TOLERANCE * target_hz:
        raise ReductionError(
            f"{what}: no sweep point at {ghz(target_hz)}{role} (nearest {ghz(freq_hz[index])}), "
            f"put it on the grid"
        )
    return index


def band_mask(freq_hz, low_hz, high_hz, what="data"):
    """Points of the band, after checking that the data cover it and hit both edges.

    We want a sweep point on each edge because the worst value of a band often
    sits there, and a sweep that steps over it reads a milder point inside.
    """
    if freq_hz[0] > low_hz * (1 + EDGE_TOLERANCE) or freq_hz[-1] < high_hz * (1 - EDGE_TOLERANCE):
        raise ReductionError(
            f"{what} cover {ghz(freq_hz[0])} to {ghz(freq_hz[-1])}, "
            f"the band {ghz(low_hz)} to {ghz(high_hz)} is not covered"
        )
    edge = f", the edge of the band {ghz(low_hz)} to {ghz(high_hz)}"
    first = grid_index(freq_hz, low_hz, what, edge)
    last = grid_index(freq_hz, high_hz, what, edge)
    mask = np.zeros(len(freq_hz), dtype=bool)
    mask[first:last + 1] = True
    if np.count_nonzero(mask) < 2:
        raise ReductionError(
            f"{what} have {np.count_nonzero(mask)} point(s) in {ghz(low_hz)} to {ghz(high_hz)}"
        )
    return mask


def pick(values, freq_hz, mask, worst):
    """Worst value inside the mask and its frequency; the first one wins a tie."""
    indices = np.flatnonzero(mask)
    chosen = values[indices]
    position = np.argmin(chosen) if worst == "min" else np.argmax(chosen)
    return float(chosen[position]), float(freq_hz[indices[position]])


def grid_point(values, freq_hz, target_hz, what="data"):
    """Value at the sweep point that sits on the target frequency, or a failure."""
    return values[grid_index(freq_hz, target_hz, what)]
