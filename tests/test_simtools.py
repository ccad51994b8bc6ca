import tomllib

import pytest

import simtools


def test_misses_keep_every_row_line_but_the_met_ones():
    stdout = "\n".join([
        "sp tt_lowv_hot: s21_min_db=7.6",
        "row s21, missed: 7.629048 dB (at least 9) at tt_lowv_hot",
        "row k, met: 22.43394 (at least 1) at tt_lowv_hot",
        "row delta, met on the schematic: 0.56 (at most 1) at tt_lowv_hot",
        "row iip3, not measured: there is no [[bench]] named model yet",
        "Not a sign-off.",
    ])
    assert simtools.misses(stdout) == [
        "s21, missed: 7.629048 dB (at least 9) at tt_lowv_hot",
        "iip3, not measured: there is no [[bench]] named model yet",
    ]


def test_summaries_read_each_corner_of_one_bench():
    stdout = "\n".join([
        "sp tt: s21_min_db=9.8242, s21_min_ghz=10.6",
        "sp ss_hot: s21_min_db=6.8803, unstable=0",
        "noise tt: nf_max_db=3.53",
        "row s21, met: 9.8 dB (at least 9) at tt",
    ])
    assert simtools.summaries(stdout, "sp") == {
        "tt": {"s21_min_db": 9.8242, "s21_min_ghz": 10.6},
        "ss_hot": {"s21_min_db": 6.8803, "unstable": 0.0},
    }


def test_table_round_trips_through_tomllib():
    entries = {"name": "tt", "vdd": 1.08, "flag": True, "params": {"iref": 100e-6},
               "list": ["a", 'b"c']}
    assert tomllib.loads(simtools.table("[corner]", entries))["corner"] == entries


def test_netlist_words_name_the_extracted_core():
    assert simtools.netlist_words({"configured"}).startswith("extracted netlist")
    assert simtools.netlist_words(set()) == "unknown netlist"


def test_read_values_csv_stops_at_a_short_line(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,9.8,dB,configured\ns11,tt,-0.8\n")
    with pytest.raises(ValueError, match="line 3"):
        simtools.read_values_csv(path)


def test_tones_record_round_trips(tmp_path):
    path = tmp_path / "tones.csv"
    simtools.write_tones_csv(path, "make tones", "tt", "extracted",
                             [(-25.0, 33.41, -8.295), (-20.0, 22.79, -8.605)])
    assert simtools.read_tones_csv(path) == [
        ("make tones", "tt", "extracted", -25.0, 33.41, -8.295),
        ("make tones", "tt", "extracted", -20.0, 22.79, -8.605),
    ]
