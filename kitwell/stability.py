"""Two-port stability test."""

import numpy as np


def potentially_unstable(k, delta_magnitude):
    return bool(np.any(k <= 1) or np.any(delta_magnitude >= 1))
