import numpy as np
import pytest

from kitwell import ReductionError
from kitwell.supply import reduce_supply, reduce_supply_file, window_mean

ACTIVE = (30e-9, 60e-9)
DOWN = (300e-9, 400e-9)
VDD = 1.2


def supply_current():
    """Piecewise-linear current on an uneven grid, with the knots on grid points.

    Active window: 10 mA on 30-40 ns, a ramp to 4 mA over 40-41 ns, then 4 mA,
    for a mean of (100 + 7 + 76) / 30 = 6.1 mA. The 30-40 ns part is sampled
    far more densely, so a plain sample mean would come out near 10 mA.
    Power-down window: 2 uA rising linearly to 3 uA over 300-400 ns, 2.5 uA mean.
    """
    time = np.unique(np.concatenate([
        np.arange(0, 30e-9, 3e-9),
        np.linspace(30e-9, 40e-9, 2001),
        [40e-9, 41e-9, 44e-9, 49e-9, 57e-9, 60e-9, 75e-9, 100e-9],
        [150e-9, 200e-9, 290e-9, 300e-9, 313e-9, 350e-9, 351e-9, 390e-9, 400e-9, 450e-9],
    ]))
    current = np.interp(time, [0, 40e-9, 41e-9, 100e-9, 150e-9, 300e-9, 400e-9, 450e-9],
                        [10e-3, 10e-3, 4e-3, 4e-3, 2e-6, 2e-6, 3e-6, 3e-6])
    return time, current


def bench_current():
    """The same current on the bench's 0.1 ns tstep grid from 0 to 500 ns."""
    time = np.arange(5001) * 0.1e-9
    current = np.interp(time, [0, 40e-9, 41e-9, 100e-9, 150e-9, 300e-9, 400e-9, 450e-9],
                        [10e-3, 10e-3, 4e-3, 4e-3, 2e-6, 2e-6, 3e-6, 3e-6])
    return time, current


def test_known_averages_on_uneven_grid():
    time, current = supply_current()
    figures = reduce_supply(time, current, ACTIVE, DOWN, VDD)

    assert figures["p_active_mw"] == pytest.approx(VDD * 6.1, rel=1e-9)
    assert figures["i_pd_ua"] == pytest.approx(2.5, rel=1e-9)

    inside = (time >= ACTIVE[0]) & (time <= ACTIVE[1])
    assert np.mean(current[inside]) * 1e3 > 9.0


def test_window_edges_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 6.0, 8.0])
    # v = 2t averages to 4 over 0.5 to 3.5
    assert window_mean(time, value, 0.5, 3.5) == pytest.approx(4.0)


def test_reversed_sign_fails():
    time, current = supply_current()
    with pytest.raises(ReductionError, match="sign"):
        reduce_supply(time, -current, ACTIVE, DOWN, VDD)


def test_negate_restores_the_sign():
    time, current = supply_current()
    figures = reduce_supply(time, -current, ACTIVE, DOWN, VDD, negate=True)
    assert figures["p_active_mw"] == pytest.approx(VDD * 6.1, rel=1e-9)
    assert figures["i_pd_ua"] == pytest.approx(2.5, rel=1e-9)

    with pytest.raises(ReductionError, match="sign"):
        reduce_supply(time, current, ACTIVE, DOWN, VDD, negate=True)


@pytest.mark.parametrize("active, down, message", [
    (ACTIVE, (300e-9, 500e-9), "power-down window .* not inside the data"),
    ((-10e-9, 20e-9), DOWN, "active window .* not inside the data"),
    ((60e-9, 30e-9), DOWN, "active window .* empty"),
    (ACTIVE, (350e-9, 350e-9), "power-down window .* empty"),
    (ACTIVE, (351.2e-9, 351.8e-9), "fewer than 2 samples"),
])
def test_bad_windows_fail(active, down, message):
    time, current = supply_current()
    with pytest.raises(ReductionError, match=message):
        reduce_supply(time, current, active, down, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_voltage_fails(vdd):
    time, current = supply_current()
    with pytest.raises(ReductionError, match="not usable"):
        reduce_supply(time, current, ACTIVE, DOWN, vdd)


def test_file_reads_like_arrays(tmp_path, make_columns):
    time, current = bench_current()
    path = make_columns(tmp_path / "supply.txt", time, current)

    figures = reduce_supply_file(path, ACTIVE, DOWN, VDD)
    assert figures["p_active_mw"] == pytest.approx(VDD * 6.1, rel=1e-6)
    assert figures["i_pd_ua"] == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("fault, message", [
    (lambda text: text[:-3], "truncated"),
    (lambda text: text.replace("e-03", "e-O3", 1), "not a number"),
    (lambda text: text.replace(" \n", "  1.0 \n", 1), "3 columns"),
    # float() reads 2_50000000e-06 as 250 A
    (lambda text: text.replace(" 3.50000000e-07  2.", " 3.50000000e-07  2_", 1), "not a number"),
])
def test_garbled_file_fails(tmp_path, make_columns, fault, message):
    time, current = bench_current()
    path = make_columns(tmp_path / "supply.txt", time, current)
    path.write_text(fault(path.read_text()))
    with pytest.raises(ReductionError, match=message):
        reduce_supply_file(path, ACTIVE, DOWN, VDD)


def test_missing_rows_fail(tmp_path, make_columns):
    # a 50 uA hump over 350 to 351 ns adds 50 uA * 1.1 ns / 100 ns to the 2.5 uA mean
    time, current = bench_current()
    current += np.interp(time, [349.9e-9, 350e-9, 351e-9, 351.1e-9], [0, 50e-6, 50e-6, 0])
    path = make_columns(tmp_path / "supply.txt", time, current)
    assert reduce_supply_file(path, ACTIVE, DOWN, VDD)["i_pd_ua"] == pytest.approx(3.05, rel=1e-6)

    # without the rows of the hump the integration bridges it at 2.5 uA
    keep = (time < 349.95e-9) | (time > 351.05e-9)
    path = make_columns(tmp_path / "supply.txt", time[keep], current[keep])
    with pytest.raises(ReductionError, match="time grid is not uniform"):
        reduce_supply_file(path, ACTIVE, DOWN, VDD)


def test_negative_power_down_current_fails():
    # the core fed back into vdd while down: a negative mean that would pass the limit
    time, current = supply_current()
    current = np.where(time >= 150e-9, -current, current)
    with pytest.raises(ReductionError, match="power-down window is -2.5 uA"):
        reduce_supply(time, current, ACTIVE, DOWN, VDD)


def test_power_down_current_within_solver_tolerance_of_zero_passes():
    time, current = supply_current()
    current = np.where(time >= 150e-9, -0.5e-12, current)
    figures = reduce_supply(time, current, ACTIVE, DOWN, VDD)
    assert figures["i_pd_ua"] == pytest.approx(-0.5e-6, rel=1e-9)


def test_small_negative_power_down_current_fails():
    # -0.5 uA is a million times the solver's tolerance, though still under 1 uA
    time, current = supply_current()
    current = np.where(time >= 150e-9, -0.5e-6, current)
    with pytest.raises(ReductionError, match="power-down window is -0.5 uA"):
        reduce_supply(time, current, ACTIVE, DOWN, VDD)


def test_no_power_down_window_leaves_the_current_out():
    time, current = supply_current()
    figures = reduce_supply(time, current, ACTIVE, None, VDD)

    assert list(figures) == ["p_active_mw"]
    assert figures["p_active_mw"] == pytest.approx(6.1 * VDD, rel=1e-9)
