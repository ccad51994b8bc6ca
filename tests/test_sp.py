import numpy as np
import pytest
import skrf

from kitwell import ReductionError
from kitwell.sp import reduce_sp_file, reduce_twoport
from kitwell.stability import potentially_unstable
from kitwell.touchstone import TwoPort, read_s2p

GRID_GHZ = np.union1d(np.arange(0.5, 20.01, 0.5), [3.1, 10.6])
# sp lin 391 0.5e9 20e9, the bench's sweep
BENCH_GHZ = np.linspace(0.5, 20.0, 391)
BAND_START = 3.1
BAND_END = 10.6


def pad(loss, points=len(GRID_GHZ)):
    """Matched resistive pad of power loss `loss` (linear)."""
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 1 / np.sqrt(loss)
    return s


def amplifier(points=len(GRID_GHZ)):
    s = np.empty((points, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 * np.exp(-1j * 0.5)
    s[:, 1, 0] = 3.16 * np.exp(1j * 2.0)
    s[:, 0, 1] = 0.05 * np.exp(1j * 0.3)
    s[:, 1, 1] = 0.1 * np.exp(-1j * 1.0)
    return s


def textbook_k_and_delta(s):
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (
        2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))
    return k, np.abs(delta)


def index(ghz):
    return int(np.argmin(np.abs(GRID_GHZ - ghz)))


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_pad_known_answers(tmp_path, make_s2p, loss_db):
    loss = 10 ** (loss_db / 10)
    path = make_s2p(tmp_path / "sp.s2p", BENCH_GHZ * 1e9, pad(loss, len(BENCH_GHZ)))

    figures = reduce_sp_file(path)

    assert figures["s21_min_db"] == pytest.approx(-loss_db, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(1 / loss, rel=1e-9)
    assert figures["k_min"] == pytest.approx((1 + 1 / loss**2) / (2 / loss), rel=1e-9)
    assert figures["k_min"] > 1
    assert figures["unstable"] == 0
    assert figures["s11_max_db"] <= -290 and figures["s22_max_db"] <= -290


def test_ngspice_pad(cases):
    figures = reduce_sp_file(cases / "pad3db_ngspice.s2p")
    loss = 10 ** 0.3

    assert figures["s21_min_db"] == pytest.approx(-3.0, abs=1e-4)
    assert figures["k_min"] == pytest.approx((loss + 1 / loss) / 2, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(1 / loss, rel=1e-5)
    assert figures["unstable"] == 0


def test_stability_from_network_matches_textbook_formula(cases):
    twoport = read_s2p(cases / "feedback_amp_ngspice.s2p")
    k, delta = textbook_k_and_delta(twoport.s)
    stability_band = (twoport.freq_hz >= 0.5e9) & (twoport.freq_hz <= 20e9)

    figures = reduce_twoport(twoport)
    assert figures["k_min"] == pytest.approx(k[stability_band].min(), rel=1e-12)
    assert figures["delta_max"] == pytest.approx(delta[stability_band].max(), rel=1e-12)


def test_figures_come_from_a_skrf_network(cases, monkeypatch):
    import kitwell.sp

    built = []
    original = kitwell.sp.network
    monkeypatch.setattr(kitwell.sp, "network", lambda twoport: built.append(1) or original(twoport))
    reduce_sp_file(cases / "pad3db_ngspice.s2p")
    assert built == [1]
    assert isinstance(original(read_s2p(cases / "pad3db_ngspice.s2p")), skrf.Network)


def test_swapped_gain_block_reads_as_loss(cases):
    twoport = read_s2p(cases / "swapped_gain.s2p")

    figures = reduce_twoport(twoport)
    assert figures["s21_min_db"] == pytest.approx(-20.0, abs=0.01)

    # the same block the right way round
    turned = TwoPort(twoport.freq_hz, twoport.s[:, ::-1, ::-1])
    assert reduce_twoport(turned)["s21_min_db"] == pytest.approx(20 * np.log10(3.16), abs=1e-6)


def test_textbook_gaas_fet_is_potentially_unstable(fixtures):
    twoport = read_s2p(fixtures / "gaas_fet_stability_example.s2p")
    k, delta = textbook_k_and_delta(twoport.s)

    # stated to three places in the book, compared here to two
    assert np.allclose(k, 0.607, atol=0.005)
    assert np.allclose(delta, 0.696, atol=0.005)
    assert np.allclose(k, skrf.Network(str(fixtures / "gaas_fet_stability_example.s2p")).stability)

    figures = reduce_twoport(twoport)
    assert figures["unstable"] == 1
    assert figures["k_min"] == pytest.approx(0.607, abs=0.005)
    assert figures["delta_max"] == pytest.approx(0.696, abs=0.005)


def test_large_delta_alone_flags_unstable(tmp_path, make_s2p):
    # S11 = S22 = 0 with |S21*S12| > 1 keeps k above 1, so only |delta| can flag it
    s = np.zeros((len(BENCH_GHZ), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 1.2
    figures = reduce_sp_file(make_s2p(tmp_path / "sp.s2p", BENCH_GHZ * 1e9, s))

    assert figures["k_min"] > 1
    assert figures["delta_max"] == pytest.approx(1.44)
    assert figures["unstable"] == 1


def test_low_k_outside_gain_band_flags_unstable():
    s = amplifier()
    assert reduce_twoport(TwoPort(GRID_GHZ * 1e9, s))["unstable"] == 0

    # one potentially unstable point at 15 GHz, outside 3.1 to 10.6 GHz
    s[index(15.0)] = [[0.894 * np.exp(-1.0577j), 0.020 * np.exp(1.0891j)],
                      [3.122 * np.exp(2.1572j), 0.781 * np.exp(-0.4817j)]]
    figures = reduce_twoport(TwoPort(GRID_GHZ * 1e9, s))

    assert figures["k_min"] == pytest.approx(0.607, abs=0.005)
    assert figures["k_min_ghz"] == pytest.approx(15.0)
    assert figures["unstable"] == 1


def test_k_of_exactly_one_flags_unstable():
    # S11 = 0.5, S22 = 0, S21 = 1 and S12 = 0.5 give k = (1 - 0.25 + 0.25) / 1 and |delta| = 0.5
    s = np.zeros((len(GRID_GHZ), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1] = 0.5, 1.0, 0.5
    figures = reduce_twoport(TwoPort(GRID_GHZ * 1e9, s))

    assert figures["k_min"] == 1.0
    assert figures["delta_max"] == 0.5
    assert figures["unstable"] == 1
    assert potentially_unstable(np.array([1.0]), np.array([0.5]))


def test_ideal_unilateral_block_fails():
    s = amplifier()
    s[:, 0, 1] = 0
    with pytest.raises(ReductionError, match="Rollett k is undefined"):
        reduce_twoport(TwoPort(GRID_GHZ * 1e9, s))


@pytest.mark.parametrize("stop_ghz, message", [(8.0, "not covered"), (10.55, "not covered"),
                                               (19.5, "not covered")])
def test_short_sweep_fails(tmp_path, make_s2p, stop_ghz, message):
    grid = np.arange(0.5, stop_ghz + 1e-6, 0.05)
    path = make_s2p(tmp_path / "sp.s2p", grid * 1e9, pad(2.0, len(grid)))
    with pytest.raises(ReductionError, match=message):
        reduce_sp_file(path)


def test_late_start_fails(tmp_path, make_s2p):
    grid = np.arange(1.0, 20.0 + 1e-6, 0.05)
    path = make_s2p(tmp_path / "sp.s2p", grid * 1e9, pad(2.0, len(grid)))
    with pytest.raises(ReductionError, match="0.5 GHz to 20 GHz is not covered"):
        reduce_sp_file(path)


def gain_falling_above_10_ghz(freq_ghz):
    """20 dB, falling by 1.5 dB per 0.1 GHz above 9.97 GHz (12.0 dB at 10.5, 10.5 dB at 10.6)."""
    s = amplifier(len(freq_ghz))
    s21_db = np.minimum(20.0, 10.5 + 15.0 * (10.6 - freq_ghz))
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(1j * 2.0)
    return s


def test_coarse_sweep_that_misses_the_band_edges_fails(tmp_path, make_s2p):
    path = make_s2p(tmp_path / "sp.s2p", BENCH_GHZ * 1e9, gain_falling_above_10_ghz(BENCH_GHZ))
    figures = reduce_sp_file(path)
    assert figures["s21_min_db"] == pytest.approx(10.5, abs=1e-9)
    assert figures["s21_min_ghz"] == pytest.approx(10.6)

    # 0.5 GHz steps, with 3.0 and 10.5 GHz nearest to the edges
    coarse = np.linspace(0.5, 20.0, 40)
    path = make_s2p(tmp_path / "sp.s2p", coarse * 1e9, gain_falling_above_10_ghz(coarse))
    with pytest.raises(ReductionError, match="no sweep point at 3.1 GHz, the edge of the band"):
        reduce_sp_file(path)


@pytest.mark.parametrize("edge_ghz, instead_ghz", [
    (3.1, 3.05), (10.6, 10.55), (0.5, 0.45), (20.0, 20.05),
])
def test_band_edge_off_the_sweep_fails(edge_ghz, instead_ghz):
    # the sweep still covers both bands, only the edge point is moved
    grid = np.sort(np.append(GRID_GHZ[~np.isclose(GRID_GHZ, edge_ghz)], instead_ghz))
    with pytest.raises(ReductionError, match=f"no sweep point at {edge_ghz:g} GHz, the edge"):
        reduce_twoport(TwoPort(grid * 1e9, amplifier(len(grid))))


@pytest.mark.parametrize("dip_ghz", [6.0, 10.6])
def test_deleted_line_fails(tmp_path, make_s2p, dip_ghz):
    # 20 dB everywhere but for 8 dB at one point, whose line is then deleted
    s = amplifier(len(BENCH_GHZ))
    s[:, 1, 0] = np.where(np.isclose(BENCH_GHZ, dip_ghz), 10 ** (8 / 20), 10.0)
    path = make_s2p(tmp_path / "sp.s2p", BENCH_GHZ * 1e9, s)
    figures = reduce_sp_file(path)
    assert figures["s21_min_db"] == pytest.approx(8.0, abs=1e-9)
    assert figures["s21_min_ghz"] == pytest.approx(dip_ghz)

    keep = ~np.isclose(BENCH_GHZ, dip_ghz)
    path = make_s2p(tmp_path / "sp.s2p", BENCH_GHZ[keep] * 1e9, s[keep])
    with pytest.raises(ReductionError, match="frequency grid is not uniform"):
        reduce_sp_file(path)


# worst pickers, with the worst point first at one end of its band and then
# at the other, a smaller fault at the opposite end, and far worse points
# just outside the band that must be ignored

def place(builder, element, values):
    s = builder()
    for ghz, value in values.items():
        s[index(ghz), element[0], element[1]] = value
    return s


@pytest.mark.parametrize("name, element, worst, milder, outside, expected_db", [
    ("s21_min", (1, 0), 2.0, 2.5, 1.0, 20 * np.log10(2.0)),
    ("s11_max", (0, 0), 0.5, 0.4, 0.9, 20 * np.log10(0.5)),
    ("s22_max", (1, 1), 0.6, 0.4, 0.9, 20 * np.log10(0.6)),
])
@pytest.mark.parametrize("order", ["start", "end"])
def test_band_worst_picked_at_either_end(name, element, worst, milder, outside, expected_db, order):
    worst_ghz, milder_ghz = (BAND_START, BAND_END) if order == "start" else (BAND_END, BAND_START)
    values = {worst_ghz: worst, milder_ghz: milder, 3.0: outside, 11.0: outside}
    s = place(amplifier, element, values)

    figures = reduce_twoport(TwoPort(GRID_GHZ * 1e9, s))

    assert figures[f"{name}_db"] == pytest.approx(expected_db, abs=1e-9)
    assert figures[f"{name}_ghz"] == pytest.approx(worst_ghz)


@pytest.mark.parametrize("order", ["start", "end"])
def test_stability_worst_picked_at_either_end(order):
    worst_ghz, milder_ghz = (0.5, 20.0) if order == "start" else (20.0, 0.5)
    s = pad(4.0)
    s[index(worst_ghz)] = pad(1.5, 1)[0]
    s[index(milder_ghz)] = pad(2.0, 1)[0]

    figures = reduce_twoport(TwoPort(GRID_GHZ * 1e9, s))

    assert figures["k_min"] == pytest.approx((1.5 + 1 / 1.5) / 2)
    assert figures["k_min_ghz"] == pytest.approx(worst_ghz)
    assert figures["delta_max"] == pytest.approx(1 / 1.5)
    assert figures["delta_max_ghz"] == pytest.approx(worst_ghz)
    assert figures["unstable"] == 0


# the stretch band above 10.6 GHz

def test_wide_band_sees_a_dip_above_the_band():
    s = place(amplifier, (1, 0), {12.0: 1.0, 15.0: 0.5})
    s[index(13.0), 0, 0] = 0.7

    figures = reduce_twoport(TwoPort(GRID_GHZ * 1e9, s), wide_top_hz=14e9)

    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(3.16), abs=1e-9)
    assert figures["s21_min_wide_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["s21_min_wide_ghz"] == pytest.approx(12.0)
    assert figures["s11_max_wide_db"] == pytest.approx(20 * np.log10(0.7), abs=1e-9)
    assert figures["s11_max_wide_ghz"] == pytest.approx(13.0)


def test_wide_band_figures_only_when_asked():
    figures = reduce_twoport(TwoPort(GRID_GHZ * 1e9, amplifier()))

    assert not any("wide" in name for name in figures)


def test_wide_band_top_off_the_sweep_fails():
    with pytest.raises(ReductionError, match="no sweep point at 13.9 GHz"):
        reduce_twoport(TwoPort(GRID_GHZ * 1e9, amplifier()), wide_top_hz=13.9e9)
