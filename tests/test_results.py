import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("results", ROOT / "tools" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_mismatch_samples_count_at_their_corner(cases):
    # signoff writes a mismatch sample's corner as "tt sample N"
    values = results.read_values(cases / "results_values.csv")

    assert results.cell(values, "s21", "tt") == "9.8"
    assert results.cell(values, "s21_mismatch", "tt") == "9.79 to 10.03"
    assert results.cell(values, "s21_mismatch", "ss_hot") == "-"


# the transistors' IIP3 from make tones

def test_transistor_iip3_is_read_at_the_model_bench_level(cases):
    tones = results.transistor_iip3(cases / "tones.csv", -25.0)
    assert tones == {"run": "make tones", "corner": "tt", "netlist": "extracted", "level_dbm": -25.0,
                     "iip3_dbm": -8.295}


def test_transistor_iip3_sits_below_the_model_row(cases):
    rows = [{"name": "model_s21", "max": 1}, {"name": "iip3", "min": -8, "unit": "dBm"},
            {"name": "s11_stretch", "max": -10}]
    values = {"iip3": {"tt": [(-7.82, "configured")]}}
    rows = results.add_transistor_iip3(rows, values, results.transistor_iip3(cases / "tones.csv"))
    assert [row["name"] for row in rows] == ["model_s21", "iip3", "iip3_transistors", "s11_stretch"]
    line = results.table("Extracted core", values, rows)[5]
    assert line == "| iip3_transistors | at least -8 | dBm | -8.295 | - | - | - | - |"


def test_a_missing_tones_record_fails(tmp_path):
    with pytest.raises(ValueError, match="not found, run make tones"):
        results.transistor_iip3(tmp_path / "tones.csv")


def test_a_tones_record_cut_short_fails(cases):
    with pytest.raises(ValueError, match="line 3: cannot read"):
        results.transistor_iip3(cases / "tones_cut_short.csv")


@pytest.mark.parametrize("old, new, message", [
    ("-8.2950", "n/a", "not three numbers"),
    ("-8.2950", "nan", "not finite"),
    ("products_db", "products", "the header"),
    ("tt,extracted,-20", "ss_hot,extracted,-20", "more than one run"),
    ("-20,", "-25,", "repeated"),
    ("extracted", "schematic", "not the extracted one"),
])
def test_a_garbled_tones_record_fails(cases, tmp_path, old, new, message):
    path = tmp_path / "tones.csv"
    path.write_text((cases / "tones.csv").read_text().replace(old, new))
    with pytest.raises(ValueError, match=message):
        results.transistor_iip3(path)


def test_tones_at_other_levels_fail(cases):
    with pytest.raises(ValueError, match="no tones of -30 dBm"):
        results.transistor_iip3(cases / "tones.csv", -30.0)
