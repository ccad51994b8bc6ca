import re

import numpy as np
import pytest

from kitwell import ReductionError
from kitwell.noise import BOLTZMANN, noise_factor, reduce_noise, reduce_noise_file

RS = 50.0
BAND_GHZ = np.linspace(3.1, 10.6, 151)


def pad_inoise(loss, temp_k, points=len(BAND_GHZ)):
    """Input-referred density of a matched pad of power loss `loss` at temp_k."""
    return np.full(points, np.sqrt(4 * BOLTZMANN * temp_k * RS * loss))


def inoise_for_nf(nf_db, temp_k):
    factor = 10 ** (np.asarray(nf_db) / 10)
    return np.sqrt(4 * BOLTZMANN * RS * (290.0 * (factor - 1) + temp_k))


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_pad_at_290_k_reads_its_loss(loss_db):
    loss = 10 ** (loss_db / 10)
    figures = reduce_noise(BAND_GHZ * 1e9, pad_inoise(loss, 290.0), 290.0 - 273.15)

    for name in ("nf_max_db", "nf_3g1_db", "nf_6g_db", "nf_10g6_db"):
        assert figures[name] == pytest.approx(loss_db, abs=1e-9)


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_pad_at_85_c(loss_db):
    loss = 10 ** (loss_db / 10)
    figures = reduce_noise(BAND_GHZ * 1e9, pad_inoise(loss, 358.15), 85.0)

    expected = 10 * np.log10(1 + (loss - 1) * 358.15 / 290.0)
    assert figures["nf_max_db"] == pytest.approx(expected, abs=1e-9)
    assert expected > loss_db + 0.3


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_pad_at_minus_40_c(loss_db):
    # -40 C read as +40 C gives 1.83 dB and 9.01 dB
    loss = 10 ** (loss_db / 10)
    figures = reduce_noise(BAND_GHZ * 1e9, pad_inoise(loss, 233.15), -40.0)

    expected = 10 * np.log10(1 + (loss - 1) * 233.15 / 290.0)
    assert figures["nf_max_db"] == pytest.approx(expected, abs=1e-9)
    assert expected < loss_db - 0.4


def test_ngspice_pad_at_85_c(cases):
    figures = reduce_noise_file(cases / "pad10db_85c_noise.txt", 85.0)

    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(1 + 9 * 358.15 / 290.0), abs=1e-4)


def test_noise_factor_of_source_alone_is_one():
    inoise = np.sqrt(4 * BOLTZMANN * 300.0 * RS)
    assert noise_factor(inoise, 300.0, RS) == pytest.approx(1.0, abs=1e-12)


def test_other_source_resistance():
    inoise = np.full(len(BAND_GHZ), np.sqrt(4 * BOLTZMANN * 290.0 * 75.0 * 2.0))
    figures = reduce_noise(BAND_GHZ * 1e9, inoise, 290.0 - 273.15, rs_ohm=75.0)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(2.0), abs=1e-9)


@pytest.mark.parametrize("order", ["start", "end"])
def test_worst_noise_figure_at_either_end(order):
    # a wider sweep whose outer points are worse still and must be ignored
    freq_ghz = np.concatenate(([2.9, 3.0], BAND_GHZ, [10.7, 11.0]))
    nf_db = np.full(len(freq_ghz), 3.0)
    nf_db[[0, 1, -2, -1]] = 9.0
    first, last = 2, 2 + len(BAND_GHZ) - 1
    worst, milder = (first, last) if order == "start" else (last, first)
    nf_db[worst], nf_db[milder] = 5.0, 4.5

    figures = reduce_noise(freq_ghz * 1e9, inoise_for_nf(nf_db, 300.15), 27.0)

    assert figures["nf_max_db"] == pytest.approx(5.0, abs=1e-9)
    assert figures["nf_max_ghz"] == pytest.approx(freq_ghz[worst])
    assert figures["nf_3g1_db"] == pytest.approx(nf_db[first], abs=1e-9)
    assert figures["nf_10g6_db"] == pytest.approx(nf_db[last], abs=1e-9)


def test_spot_figures_on_their_grid_points():
    nf_db = 2.0 + 0.1 * (BAND_GHZ - 3.1)
    figures = reduce_noise(BAND_GHZ * 1e9, inoise_for_nf(nf_db, 300.15), 27.0)

    assert figures["nf_3g1_db"] == pytest.approx(2.0, abs=1e-9)
    assert figures["nf_6g_db"] == pytest.approx(2.29, abs=1e-9)
    assert figures["nf_10g6_db"] == pytest.approx(2.75, abs=1e-9)
    assert figures["nf_max_ghz"] == pytest.approx(10.6)


def test_spot_figure_off_the_grid_fails():
    # 16 points from 3.1 to 10.6 GHz step 0.5 GHz and miss 6 GHz (6.1 is nearest)
    freq_ghz = np.linspace(3.1, 10.6, 16)
    inoise = inoise_for_nf(np.full(len(freq_ghz), 3.0), 300.15)
    with pytest.raises(ReductionError, match="no sweep point at 6 GHz"):
        reduce_noise(freq_ghz * 1e9, inoise, 27.0)


def test_spot_point_written_in_floating_point_counts():
    # a 0.1 GHz sweep puts 6 GHz at 3.1e9 + 29 steps, a few ulp from 6e9
    freq_hz = 3.1e9 + np.arange(76) * ((10.6e9 - 3.1e9) / 75)
    assert freq_hz[29] == pytest.approx(6e9, rel=1e-12)
    figures = reduce_noise(freq_hz, inoise_for_nf(np.full(76, 3.0), 300.15), 27.0)
    assert figures["nf_6g_db"] == pytest.approx(3.0, abs=1e-9)


def test_temperature_above_the_deck_fails():
    # a noiseless two-port read at a hotter temperature than it was run at
    inoise = np.full(len(BAND_GHZ), np.sqrt(4 * BOLTZMANN * 233.15 * RS))
    with pytest.raises(ReductionError, match="below 1"):
        reduce_noise(BAND_GHZ * 1e9, inoise, 27.0)


@pytest.mark.parametrize("temp_c, rs_ohm", [(-300.0, 50.0), (float("nan"), 50.0), (27.0, 0.0)])
def test_bad_conditions_fail(temp_c, rs_ohm):
    with pytest.raises(ReductionError, match="not usable"):
        reduce_noise(BAND_GHZ * 1e9, pad_inoise(2.0, 300.15), temp_c, rs_ohm)


def test_noise_density_must_be_positive():
    inoise = pad_inoise(2.0, 300.15)
    inoise[10] = 0.0
    with pytest.raises(ReductionError, match="not positive"):
        reduce_noise(BAND_GHZ * 1e9, inoise, 27.0)


# file faults

def write_noise(path, make_columns, freq_ghz=BAND_GHZ, inoise=None):
    inoise = pad_inoise(2.0, 300.15, len(freq_ghz)) if inoise is None else inoise
    return make_columns(path, freq_ghz * 1e9, inoise)


def test_file_reads_like_arrays(tmp_path, make_columns):
    path = write_noise(tmp_path / "noise.txt", make_columns)
    figures = reduce_noise_file(path, 27.0)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(1 + 300.15 / 290.0), abs=1e-6)


def test_sweep_short_of_band_fails(tmp_path, make_columns):
    path = write_noise(tmp_path / "noise.txt", make_columns, freq_ghz=np.linspace(3.1, 8.0, 50))
    with pytest.raises(ReductionError, match="not covered"):
        reduce_noise_file(path, 27.0)


def test_four_columns_fail(tmp_path, make_columns):
    inoise = pad_inoise(2.0, 300.15)
    path = make_columns(tmp_path / "noise.txt", BAND_GHZ * 1e9, inoise, BAND_GHZ * 1e9, inoise)
    with pytest.raises(ReductionError, match="4 columns, expected 2"):
        reduce_noise_file(path, 27.0)


@pytest.mark.parametrize("fault, message", [
    (lambda text: text[:-1], "truncated"),
    (lambda text: text[:-20], "truncated"),
    (lambda text: text.replace("e-09", "e-0g", 1), "not a number"),
    (lambda text: re.sub(r"^( \S+\s+)\S+", r"\1nan", text, count=1), "not a finite number"),
    (lambda text: "\n".join(text.splitlines()[::-1]) + "\n", "does not increase"),
    (lambda text: "", "empty"),
    # float() reads 1_28748095e-09 as 0.129
    (lambda text: re.sub(r"^( \S+\s+)(\d)\.", r"\1\2_", text, count=1), "not a number"),
])
def test_garbled_file_fails(tmp_path, make_columns, fault, message):
    path = write_noise(tmp_path / "noise.txt", make_columns)
    path.write_text(fault(path.read_text()))
    with pytest.raises(ReductionError, match=message):
        reduce_noise_file(path, 27.0)


def test_missing_line_fails(tmp_path, make_columns):
    # the bench's 0.1 GHz sweep with its worst point, 6.5 dB, at 7 GHz
    freq_ghz = 3.1 + 0.1 * np.arange(76)
    nf_db = np.where(np.isclose(freq_ghz, 7.0), 6.5, 3.0)
    inoise = inoise_for_nf(nf_db, 300.15)
    path = write_noise(tmp_path / "noise.txt", make_columns, freq_ghz, inoise)
    figures = reduce_noise_file(path, 27.0)
    assert figures["nf_max_db"] == pytest.approx(6.5, abs=1e-6)
    assert figures["nf_max_ghz"] == pytest.approx(7.0)

    keep = ~np.isclose(freq_ghz, 7.0)
    path = write_noise(tmp_path / "noise.txt", make_columns, freq_ghz[keep], inoise[keep])
    with pytest.raises(ReductionError, match="frequency grid is not uniform"):
        reduce_noise_file(path, 27.0)
