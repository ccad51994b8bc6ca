import shutil

import numpy as np
import pytest

from kitwell import cli, modelbench
from kitwell.noise import BOLTZMANN

TONE_HZ = 6e9


def copy_case(cases, name, folder, target):
    shutil.copy(cases / name, folder / target)


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_sp(cases, tmp_path, kitwell, figures_from):
    copy_case(cases, "feedback_amp_ngspice.s2p", tmp_path, "sp.s2p")
    result = kitwell("sp", "--dir", tmp_path)

    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert list(figures) == [
        "s21_min_db", "s21_min_ghz", "s11_max_db", "s11_max_ghz", "s22_max_db",
        "s22_max_ghz", "k_min", "k_min_ghz", "delta_max", "delta_max_ghz", "unstable",
    ]
    assert figures["s21_min_db"] == pytest.approx(1.842539, abs=1e-5)
    assert figures["s21_min_ghz"] == pytest.approx(10.6)
    assert figures["k_min"] == pytest.approx(1.841258, abs=1e-5)
    assert figures["unstable"] == 0


def test_sp_from_signoff_dir(fixtures, tmp_path, kitwell, figures_from):
    copy_case(fixtures, "gaas_fet_stability_example.s2p", tmp_path, "sp.s2p")
    result = kitwell("sp", env={"SIGNOFF_DIR": str(tmp_path)})

    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["unstable"] == 1
    assert figures["k_min"] == pytest.approx(0.607, abs=0.005)


def test_sp_truncated_file_fails(cases, tmp_path, kitwell):
    text = (cases / "pad3db_ngspice.s2p").read_text()
    (tmp_path / "sp.s2p").write_text(text[:-40])
    result = kitwell("sp", "--dir", tmp_path)

    assert_failed(result)
    assert "truncated" in result.stderr


def test_sp_missing_file_and_folder_fail(tmp_path, kitwell):
    assert_failed(kitwell("sp", "--dir", tmp_path))
    assert_failed(kitwell("sp", "--dir", tmp_path / "absent"))
    assert_failed(kitwell("sp"))


def test_noise(cases, tmp_path, kitwell, figures_from):
    copy_case(cases, "pad10db_85c_noise.txt", tmp_path, "noise.txt")
    expected = 10 * np.log10(1 + 9 * 358.15 / 290.0)

    for arguments, env in [(["--temp", "85"], {}), ([], {"SIGNOFF_TEMP": "85"})]:
        result = kitwell("noise", "--dir", tmp_path, *arguments, env=env)
        assert result.returncode == 0, result.stderr
        figures = figures_from(result.stdout)
        assert list(figures) == ["nf_max_db", "nf_max_ghz", "nf_3g1_db", "nf_6g_db", "nf_10g6_db"]
        assert figures["nf_max_db"] == pytest.approx(expected, abs=1e-4)


def test_noise_needs_a_temperature(cases, tmp_path, kitwell):
    copy_case(cases, "pad10db_85c_noise.txt", tmp_path, "noise.txt")
    result = kitwell("noise", "--dir", tmp_path)
    assert_failed(result)
    assert "SIGNOFF_TEMP" in result.stderr

    assert_failed(kitwell("noise", "--dir", tmp_path, env={"SIGNOFF_TEMP": "hot"}))
    assert_failed(kitwell("noise", "--dir", tmp_path, env={"SIGNOFF_TEMP": "2_7"}))


def test_noise_other_source_resistance(tmp_path, kitwell, make_columns, figures_from):
    freq = np.linspace(3.1e9, 10.6e9, 151)
    make_columns(tmp_path / "noise.txt", freq,
                 np.full(len(freq), np.sqrt(4 * BOLTZMANN * 290.0 * 75.0 * 2.0)))
    result = kitwell("noise", "--dir", tmp_path, "--temp", "16.85", "--rs", "75")

    assert result.returncode == 0, result.stderr
    assert figures_from(result.stdout)["nf_max_db"] == pytest.approx(10 * np.log10(2.0), abs=1e-4)


def test_noise_bad_file_fails(cases, tmp_path, kitwell):
    lines = (cases / "pad10db_85c_noise.txt").read_text().splitlines(keepends=True)
    (tmp_path / "noise.txt").write_text("".join(lines[:80]))
    result = kitwell("noise", "--dir", tmp_path, "--temp", "85")
    assert_failed(result)
    assert "not covered" in result.stderr


def write_wake_pair(folder, make_columns, tau=2e-9, edge=5.1e-9):
    time = np.arange(60001) * 2e-12
    tone = 0.012 * np.sin(2 * np.pi * TONE_HZ * time)
    envelope = np.where(time < edge, 0.0, 1 - np.exp(-np.clip(time - edge, 0, None) / tau))
    make_columns(folder / "wake_on.txt", time, 0.6 + envelope * tone)
    make_columns(folder / "wake_ref.txt", time, 0.6 + tone)
    make_columns(folder / "wake_en.txt", time, 1.2 * np.clip((time - edge) / 200e-12 + 0.5, 0, 1))


def test_wake(tmp_path, kitwell, make_columns, figures_from):
    write_wake_pair(tmp_path, make_columns)
    result = kitwell("wake", "--dir", tmp_path, "--tone-ghz", "6")

    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["t_wake_ns"] == pytest.approx(2.2186 * 2.0, abs=1 / 6)
    assert figures["wake_final_error_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["wake_ref_amplitude_mv"] == pytest.approx(12.0, rel=2e-3)


def test_wake_edge_from_the_saved_enable(tmp_path, kitwell, make_columns, figures_from):
    write_wake_pair(tmp_path, make_columns, edge=25.3e-9)
    result = kitwell("wake", "--dir", tmp_path)

    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["wake_edge_ns"] == pytest.approx(25.3, abs=1e-6)
    assert figures["t_wake_ns"] == pytest.approx(2.2186 * 2.0, abs=1 / 6)


def test_wake_without_enable_trace_fails(tmp_path, kitwell, make_columns):
    write_wake_pair(tmp_path, make_columns)
    (tmp_path / "wake_en.txt").unlink()
    result = kitwell("wake", "--dir", tmp_path)
    assert_failed(result)
    assert "wake_en.txt" in result.stderr


def test_wake_swapped_files_fail(tmp_path, kitwell, make_columns):
    write_wake_pair(tmp_path, make_columns)
    (tmp_path / "wake_on.txt").rename(tmp_path / "held.txt")
    (tmp_path / "wake_ref.txt").rename(tmp_path / "wake_on.txt")
    (tmp_path / "held.txt").rename(tmp_path / "wake_ref.txt")

    assert_failed(kitwell("wake", "--dir", tmp_path))


def test_wake_still_settling_fails(tmp_path, kitwell, make_columns):
    write_wake_pair(tmp_path, make_columns, tau=40e-9)
    result = kitwell("wake", "--dir", tmp_path)
    assert_failed(result)
    assert "not settled" in result.stderr


def supply_file(folder, make_columns, sign=1.0):
    time = np.arange(42) * 10e-9
    current = np.interp(time, np.array([0, 10, 100, 250, 410]) * 1e-9,
                        np.array([0, 8, 8, 0.004, 0.004]) * 1e-3)
    make_columns(folder / "supply.txt", time, sign * current)


def test_supply(tmp_path, kitwell, make_columns, figures_from):
    supply_file(tmp_path, make_columns)
    result = kitwell("supply", "--dir", tmp_path, "--active", "30:60", "--down", "300:400",
                     env={"SIGNOFF_VDD": "1.2"})

    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert list(figures) == ["p_active_mw", "i_pd_ua"]
    assert figures["p_active_mw"] == pytest.approx(9.6, rel=1e-6)
    assert figures["i_pd_ua"] == pytest.approx(4.0, rel=1e-6)


def test_supply_without_a_power_down_window_gives_the_active_power_alone(
        tmp_path, kitwell, make_columns, figures_from):
    supply_file(tmp_path, make_columns)
    result = kitwell("supply", "--dir", tmp_path, "--active", "30:60", env={"SIGNOFF_VDD": "1.2"})

    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert list(figures) == ["p_active_mw"]
    assert figures["p_active_mw"] == pytest.approx(9.6, rel=1e-6)


def test_supply_sign_and_negate(tmp_path, kitwell, make_columns, figures_from):
    supply_file(tmp_path, make_columns, sign=-1.0)
    arguments = ["supply", "--dir", tmp_path, "--active", "30:60", "--down", "300:400",
                 "--vdd", "1.2"]

    assert_failed(kitwell(*arguments))
    result = kitwell(*arguments, "--negate")
    assert result.returncode == 0, result.stderr
    assert figures_from(result.stdout)["p_active_mw"] == pytest.approx(9.6, rel=1e-6)


def test_supply_bad_window_and_missing_vdd_fail(tmp_path, kitwell, make_columns):
    supply_file(tmp_path, make_columns)
    assert_failed(kitwell("supply", "--dir", tmp_path, "--active", "30:60",
                          "--down", "300:500", "--vdd", "1.2"))
    assert_failed(kitwell("supply", "--dir", tmp_path, "--active", "30:60", "--down", "300:400"))

    result = kitwell("supply", "--dir", tmp_path, "--active", "30-60", "--down", "300:400",
                     "--vdd", "1.2")
    assert result.returncode != 0 and result.stdout == ""


# model bench top level

def test_model_top_defaults_to_the_sg13_lv_design():
    assert cli.build_parser().parse_args(["model"]).top == "kitwell_lna"
    assert cli.build_parser().parse_args(["model", "--top", "kitwell_lna_hbt"]).top == "kitwell_lna_hbt"


def test_model_top_option_reaches_the_bench(tmp_path, monkeypatch, capsys):
    calls = []

    def bench(folder, vdd, temp_c, iref, top):
        calls.append((folder, vdd, temp_c, iref, top))
        return {"s21_error_db": 0.25}

    monkeypatch.setattr(cli, "run_model_bench", bench)
    for name, value in {"SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_IREF": "1e-4"}.items():
        monkeypatch.setenv(name, value)
    assert cli.main(["model", "--dir", str(tmp_path), "--top", "kitwell_lna_hbt"]) == 0
    assert cli.main(["model", "--dir", str(tmp_path)]) == 0

    (folder, vdd, temp_c, iref, variant), (_, _, _, _, default) = calls
    assert (folder, vdd, temp_c, iref) == (tmp_path.resolve(), 1.08, -40.0, 1e-4)
    assert (variant.name, variant.core) == ("kitwell_lna_hbt", "lna_core_hbt")
    assert (default.name, default.core) == ("kitwell_lna", "lna_core")
    assert capsys.readouterr().out == "s21_error_db = 0.25\ns21_error_db = 0.25\n"


def test_model_unknown_top_fails(tmp_path, kitwell):
    result = kitwell("model", "--dir", tmp_path, "--top", "kitwell_lna_cmos")
    assert result.returncode != 0 and result.stdout == ""
    assert "invalid choice" in result.stderr


def model_environment(folder, netlist):
    header = folder / "header.spice"
    header.write_text("* no models\n")
    return {"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_IREF": "1e-4",
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header)}


def test_model_default_top_refuses_the_variant_core(cases, tmp_path, kitwell):
    result = kitwell("model", "--dir", tmp_path,
                     env=model_environment(tmp_path, cases / "lna_core_hbt.spice"))
    assert_failed(result)
    assert "no complete subcircuit lna_core" in result.stderr
    assert "lna/kitwell_lna.spice" in (tmp_path / "amplifier.spice").read_text()


def test_model_variant_top_reads_its_own_files(cases, tmp_path, kitwell):
    # the cut-down core has no models, so the first deck must fail after the setup is written
    result = kitwell("model", "--dir", tmp_path, "--top", "kitwell_lna_hbt",
                     env=model_environment(tmp_path, cases / "lna_core_hbt.spice"))
    assert_failed(result)
    assert "ngspice input.sp failed" in result.stderr
    assert "lna/kitwell_lna_hbt.spice" in (tmp_path / "amplifier.spice").read_text()
    blocks = (tmp_path / "blocks.spice").read_text()
    assert ".subckt kitwell_probe_held " in blocks
    assert "kitwell_probe_held" in (tmp_path / "input.sp").read_text()
