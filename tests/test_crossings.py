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

