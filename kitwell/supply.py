"""Supply power and power-down current from a transient supply current."""

import numpy as np

from .errors import ReductionError
from .textfile import check_uniform, read_columns

# ngspice's default current tolerance (abstol); a power-down current within
# it of zero is solver noise, so only a larger negative mean fails
CURRENT_TOLERANCE_A = 1e-12


def read_supply(path):
    data = read_columns(path, 2)
    # the bench writes on the tstep grid (.options interp), so missing rows
    # show as an uneven step instead of being bridged by the integration
    check_uniform(data[:, 0], path, "time", "s",
                  hint=", write on the tstep grid (.options interp)")
    return data[:, 0], data[:, 1]


def window_mean(time, value, start, stop, what="window"):
    """Time average by trapezoidal integration, with the edges interpolated."""
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ReductionError(f"{what} {start * 1e9:g}:{stop * 1e9:g} ns is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ReductionError(
            f"{what} {start * 1e9:g}:{stop * 1e9:g} ns is not inside the data "
            f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)"
        )

    inside = (time > start) & (time < stop)
    if np.count_nonzero((time >= start) & (time <= stop)) < 2:
        raise ReductionError(f"{what} {start * 1e9:g}:{stop * 1e9:g} ns holds fewer than 2 samples")
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


def reduce_supply(time, current, active_s, down_s, vdd, negate=False):
    """Active power, and the power-down current where a power-down window is given."""
    time = np.asarray(time, dtype=float)
    current = -np.asarray(current, dtype=float) if negate else np.asarray(current, dtype=float)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ReductionError(f"supply voltage {vdd} V is not usable")

    active = window_mean(time, current, *active_s, what="active window")

    # a reversed sign would read as a negative, and so passing, power
    if active <= 0:
        raise ReductionError(
            f"mean current in the active window is {active * 1e3:.4g} mA, not drawn from "
            f"the supply (check the sign of the current, see --negate)"
        )
    figures = {"p_active_mw": vdd * active * 1e3}
    if down_s is None:
        return figures

    down = window_mean(time, current, *down_s, what="power-down window")
    if down < -CURRENT_TOLERANCE_A:
        raise ReductionError(
            f"mean current in the power-down window is {down * 1e6:.4g} uA, flowing into "
            f"the supply (check the sign of the current and what feeds the core)"
        )
    figures["i_pd_ua"] = down * 1e6
    return figures


def reduce_supply_file(path, active_s, down_s, vdd, negate=False):
    time, current = read_supply(path)
    return reduce_supply(time, current, active_s, down_s, vdd, negate)
