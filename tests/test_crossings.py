import importlib.util
import tomllib

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.mark.parametrize("crossing", crossings.CROSSINGS, ids=lambda crossing: crossing[0])
def test_configuration_holds_one_crossing_and_no_lock(crossing):
    name, process, vdd, temp, passive = crossing
    config = tomllib.loads(crossings.configuration(crossing))

    assert "include" not in config and "fault" not in config
    [corner] = config["corner"]
    assert (corner["name"], corner["process"], corner["vdd"], corner["temp"]) == (
        name, process, vdd, temp)
    assert corner.get("res") == passive and corner.get("cap") == passive
    assert corner["params"] == {"iref": 100e-6}
    assert [row["name"] for row in config["spec"]] == crossings.ROWS
    assert all("corners" not in row for row in config["spec"])
    assert {bench["name"] for bench in config["bench"]} >= set(crossings.BENCHES) | {"noise"}


def test_crossings_are_the_seven_of_the_ranges():
    names = [crossing[0] for crossing in crossings.CROSSINGS]
    assert names == ["tt_lowv_hot", "ff_lowv_hot", "ss_highv_cold", "ss_hot_bcs",
                     "ss_cold_bcs", "ff_cold_wcs", "ff_hot_wcs"]
    for _, _, vdd, temp, _ in crossings.CROSSINGS:
        assert vdd in (1.08, 1.32) and temp in (-40, 85)


def test_misses_keep_every_row_line_but_the_met_ones():
    stdout = "\n".join([
        "sp tt_lowv_hot: s21_min_db=7.6",
        "row s21, missed: 7.629048 dB (at least 9) at tt_lowv_hot",
        "row k, met: 22.43394 (at least 1) at tt_lowv_hot",
        "row delta, met on the schematic: 0.56 (at most 1) at tt_lowv_hot",
        "row iip3, not measured: there is no [[bench]] named model yet",
        "Not a sign-off.",
    ])
    assert crossings.misses(stdout) == [
        "s21, missed: 7.629048 dB (at least 9) at tt_lowv_hot",
        "iip3, not measured: there is no [[bench]] named model yet",
    ]


def test_netlist_words_name_the_extracted_core():
    assert crossings.netlist_words({"configured"}).startswith("extracted netlist")
    assert crossings.netlist_words(set()) == "unknown netlist"
