import importlib.util
import shutil

import numpy as np
import pytest

from conftest import ROOT
from kitwell import ReductionError

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

TONE_HZ = 6e9
STEP = 10e-12
VDD = 1.2
EDGE = 100e-9
WAKE = 12e-9
LEAKAGE = 0.01
AMPLITUDE = 10e-3


def run(tmp_path, bench, corner="tt"):
    folder = tmp_path / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def write_values(tmp_path, bench, netlist, corners=("tt",)):
    path = tmp_path / bench / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{bench},{corner},1.0,dB,{netlist}" for corner in corners]
    path.write_text("\n".join(lines) + "\n")


# wake envelope

def write_wake(folder, make_columns, wake=WAKE):
    time = np.arange(round(160e-9 / STEP) + 1) * STEP
    envelope = np.where(time < EDGE + wake, LEAKAGE, 1.0)
    tone = AMPLITUDE * np.sin(2 * np.pi * TONE_HZ * time + 0.3)
    en = VDD * np.clip((time - EDGE) / 200e-12 + 0.5, 0, 1)
    make_columns(folder / "wake_on.txt", time, 0.5 + envelope * tone)
    make_columns(folder / "wake_ref.txt", time, 0.5 + tone)
    make_columns(folder / "wake_en.txt", time, en)


def test_wake_envelope_steps_from_leakage_to_reference(tmp_path, make_columns):
    folder = run(tmp_path, "wake")
    write_wake(folder, make_columns)

    time_ns, level_db, figures = plots.wake_envelope(folder, TONE_HZ)

    assert figures["t_wake_ns"] == pytest.approx(WAKE * 1e9, abs=0.2)
    before = time_ns < -1
    after = time_ns > WAKE * 1e9 + 1
    assert np.allclose(level_db[before], 20 * np.log10(LEAKAGE), atol=0.05)
    assert np.allclose(level_db[after], 0.0, atol=0.05)
    assert time_ns[0] == pytest.approx(-EDGE * 1e9, abs=0.2)


def test_wake_envelope_without_reference_fails(tmp_path, make_columns):
    folder = run(tmp_path, "wake")
    write_wake(folder, make_columns)
    (folder / "wake_ref.txt").unlink()

    with pytest.raises(ReductionError, match="not found"):
        plots.wake_envelope(folder, TONE_HZ)


# supply current

def supply_current(time):
    """Current into the supply source: 20 mA drawn when enabled, 1 uA in power-down."""
    drawn = np.where((time >= 100.2e-9) & (time < 420.2e-9), 1e-6, 20e-3)
    return -drawn


def test_supply_trace_through_second_enable(tmp_path, make_columns):
    folder = run(tmp_path, "supply")
    time = np.arange(5001) * 0.1e-9
    make_columns(folder / "supply.txt", time, supply_current(time))

    trace_time, drawn, figures = plots.supply_trace(
        folder, (50e-9, 90e-9), (300e-9, 400e-9), VDD, negate=True)

    assert figures["p_active_mw"] == pytest.approx(24.0, rel=1e-6)
    assert figures["i_pd_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["i_again_ma"] == pytest.approx(20.0, rel=1e-6)
    assert drawn[0] == pytest.approx(20e-3)
    assert trace_time[-1] == pytest.approx(500e-9)


def test_supply_trace_that_ends_in_power_down_fails(tmp_path, make_columns):
    folder = run(tmp_path, "supply")
    time = np.arange(4001) * 0.1e-9
    make_columns(folder / "supply.txt", time, supply_current(time))

    with pytest.raises(ReductionError, match="second active window"):
        plots.supply_trace(folder, (50e-9, 90e-9), (300e-9, 400e-9), VDD, negate=True)


def test_garbled_supply_file_fails(tmp_path):
    folder = run(tmp_path, "supply")
    (folder / "supply.txt").write_text(" 0.0 -2.0e-02 \n 1.0e-10 -2.0e-0x \n")

    with pytest.raises(ReductionError, match="not a number"):
        plots.supply_trace(folder, (50e-9, 90e-9), (300e-9, 400e-9), VDD, negate=True)


# S-parameters and noise

def test_sp_curves_of_a_known_two_port(tmp_path, make_s2p):
    folder = run(tmp_path, "sp")
    freq_hz = np.linspace(1e9, 12e9, 12)
    s = np.zeros((len(freq_hz), 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 0] = 0.1j
    make_s2p(folder / "sp.s2p", freq_hz, s)

    freq, s21_db, s11_db = plots.sp_curves(folder)

    assert np.allclose(freq, freq_hz)
    assert np.allclose(s21_db, 20 * np.log10(3.0))
    assert np.allclose(s11_db, -20.0)


def test_truncated_s2p_fails(tmp_path, make_s2p):
    folder = run(tmp_path, "sp")
    freq_hz = np.linspace(1e9, 12e9, 12)
    path = make_s2p(folder / "sp.s2p", freq_hz, np.zeros((12, 2, 2), dtype=complex))
    path.write_text(path.read_text()[:-20])

    with pytest.raises(ReductionError):
        plots.sp_curves(folder)


def test_nf_curve_of_a_hot_attenuator(tmp_path, cases):
    # a matched 10 dB pad at 85 C has F = 1 + 9 * 358.15 / 290
    folder = run(tmp_path, "noise")
    shutil.copy(cases / "pad10db_85c_noise.txt", folder / "noise.txt")

    freq_hz, nf_db, figures = plots.nf_curve(folder, 85.0)

    assert np.allclose(nf_db, 10 * np.log10(1 + 9 * 358.15 / 290.0), atol=1e-4)
    assert figures["nf_max_db"] == pytest.approx(nf_db.max())


def test_truncated_noise_file_fails(tmp_path, cases):
    folder = run(tmp_path, "noise")
    text = (cases / "pad10db_85c_noise.txt").read_text()
    (folder / "noise.txt").write_text(text[:-8])

    with pytest.raises(ReductionError, match="truncated"):
        plots.nf_curve(folder, 85.0)


# runs

def test_extracted_runs_pass(tmp_path):
    write_values(tmp_path, "sp", "configured", ("tt", "ss_hot"))

    netlists = plots.run_netlists(tmp_path, "sp", ["tt", "ss_hot"])

    assert netlists == {"tt": {"configured"}, "ss_hot": {"configured"}}


def test_schematic_run_fails(tmp_path):
    write_values(tmp_path, "sp", "schematic")

    with pytest.raises(ReductionError, match="not on the extracted core"):
        plots.run_netlists(tmp_path, "sp", ["tt"])


def test_missing_corner_fails(tmp_path):
    write_values(tmp_path, "sp", "configured", ("tt",))

    with pytest.raises(ReductionError, match="ff_hot"):
        plots.run_netlists(tmp_path, "sp", ["tt", "ff_hot"])
    with pytest.raises(ReductionError, match="no sp run at ff_hot"):
        plots.run_folder(tmp_path, "sp", "ff_hot")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ReductionError, match="gave no figures"):
        plots.run_netlists(tmp_path, "noise", ["tt"])


def test_reduction_options_come_from_the_configuration():
    assert plots.post_options("wake").tone_ghz == 6.0
    supply = plots.post_options("supply")
    assert supply.active == pytest.approx((50e-9, 90e-9))
    assert supply.down == pytest.approx((300e-9, 400e-9))
    assert supply.negate


# Pareto points

def test_pareto_points_as_typed_in():
    sections = plots.read_pareto()

    assert sorted(len(points) for points in sections.values()) == [3, 4]
    kept = sorted(point["s21_min_db"] for points in sections.values()
                  for point in points if point["kept"])
    assert kept == [6.88, 9.42]


PARETO_TEXT = ("# source\n"
               "section,s21_min_db,s11_max_db,source,kept\n"
               "a,9.42,-0.88,attempt 8,yes\n"
               "a,7.95,-2.00,attempt 10,no\n")


def test_pareto_known_file(tmp_path):
    path = tmp_path / "pareto.csv"
    path.write_text(PARETO_TEXT)

    sections = plots.read_pareto(path)

    assert sections["a"][1] == {"s21_min_db": 7.95, "s11_max_db": -2.0,
                                "source": "attempt 10", "kept": False}


@pytest.mark.parametrize("text, message", [
    (PARETO_TEXT.replace("-2.00", "-2.O0"), "not a number"),
    (PARETO_TEXT.removeprefix("# source\n"), "first line"),
    (PARETO_TEXT.replace(",no\n", ",yes\n"), "exactly one kept"),
    (PARETO_TEXT.replace(",attempt 10,no\n", ",no\n"), "fields"),
    (PARETO_TEXT.replace("kept", "chosen"), "header"),
])
def test_garbled_pareto_fails(tmp_path, text, message):
    path = tmp_path / "pareto.csv"
    path.write_text(text)

    with pytest.raises(ReductionError, match=message):
        plots.read_pareto(path)


def test_missing_pareto_fails(tmp_path):
    with pytest.raises(ReductionError, match="not found"):
        plots.read_pareto(tmp_path / "pareto.csv")


def test_model_curves_of_known_files(tmp_path, make_columns):
    freq_hz = np.array([3.1e9, 6.0e9, 10.6e9])
    make_columns(tmp_path / "reference.txt", freq_hz, [3.0, 4.0, 1.0], [0.0, 0.0, 2.0],
                 [0.1] * 3, [0.0] * 3)
    make_columns(tmp_path / "model_sp.txt", freq_hz, [0.0, 0.0, 1.0], [3.0, 5.0, 1.0],
                 [0.1] * 3, [0.0] * 3)
    _, transistors_db, model_db = plots.model_curves(tmp_path)
    assert transistors_db == pytest.approx(20 * np.log10([3.0, 4.0, np.sqrt(5)]))
    assert model_db == pytest.approx(20 * np.log10([3.0, 5.0, np.sqrt(2)]))


def test_model_curves_on_other_grids_fail(tmp_path, make_columns):
    make_columns(tmp_path / "reference.txt", [3.1e9, 6.0e9], [1, 1], [0, 0], [0, 0], [0, 0])
    make_columns(tmp_path / "model_sp.txt", [3.1e9, 6.1e9], [1, 1], [0, 0], [0, 0], [0, 0])
    with pytest.raises(ReductionError, match="differ in frequency"):
        plots.model_curves(tmp_path)
