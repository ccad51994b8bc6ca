import importlib.util
import re
import tomllib

import pytest

from conftest import ROOT
from simtools import summaries

spec = importlib.util.spec_from_file_location("margins", ROOT / "tools" / "margins.py")
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)

CASES = ROOT / "tests" / "cases" / "margins_hbt"
CORNERS = ["tt", "ss_hot", "ss_cold", "tt_lowv_hot", "ss_hot_bcs"]


def hbt_results():
    return {bench: summaries((CASES / f"{bench}.log").read_text(), bench)
            for bench in ("sp", "noise", "pulse")}


def test_default_configuration_keeps_its_decks_and_report():
    variant = margins.Variant()

    assert variant.decks == {"sp": "benches/margins.sp", "noise": "benches/noise_shares.sp"}
    assert variant.report == ROOT / "doc" / "margins.md"
    assert variant.config == ROOT / "build" / "margins" / "margins.toml"


def test_variant_configuration_holds_the_scored_corners_and_its_decks():
    variant = margins.Variant("signoff/kitwell_hbt.toml")
    config = tomllib.loads(margins.configuration(variant))

    assert [corner["name"] for corner in config["corner"]] == CORNERS
    assert {bench["name"]: bench["deck"] for bench in config["bench"]} == {
        "sp": "benches/margins_hbt.sp", "noise": "benches/noise_shares_hbt.sp",
        "pulse": "benches/margins_pulse_hbt.sp"}
    assert config["library"]["cells"] == ["lna_core_hbt"] and variant.layout
    assert variant.report == ROOT / "doc" / "margins_hbt.md"
    assert variant.target == "make margins-hbt"


def test_a_configuration_without_decks_is_refused():
    with pytest.raises(ValueError, match="no margin decks"):
        margins.Variant("signoff/lna_core.toml")


def test_expected_figures_are_the_print_lines_of_the_decks():
    variant = margins.Variant("signoff/kitwell_hbt.toml")

    assert variant.expected("sp")[:3] == ["v_follower", "vce_q1_mv", "vbc_q1_mv"]
    assert "margin_mpcs_mv" in variant.expected("sp")
    assert variant.expected("pulse") == ["pulse_ns", "vce_q1_min_mv", "vbc_q1_max_mv",
                                         "margin_mpt_mv"]
    assert variant.expected("noise")[0] == "noise_pct_q1"


def test_case_runs_have_every_expected_figure():
    variant = margins.Variant("signoff/kitwell_hbt.toml")
    results = hbt_results()

    assert margins.gaps(results["sp"], CORNERS, variant.expected("sp")) == []
    assert margins.gaps(results["pulse"], CORNERS, variant.expected("pulse")) == []
    assert margins.gaps(results["noise"], ["tt"], variant.expected("noise")) == []


def test_gaps_name_a_missing_corner_figure_and_number():
    results = hbt_results()["sp"]
    del results["ss_cold"]
    del results["tt"]["vce_q1_mv"]
    results["ss_hot"]["margin_mpcs_mv"] = float("nan")

    assert margins.gaps(results, CORNERS, ["vce_q1_mv", "margin_mpcs_mv"]) == [
        "vce_q1_mv at tt", "margin_mpcs_mv at ss_hot (nan)", "ss_cold"]


def test_floors_apply_to_margins_and_to_the_vce_of_q1_alone():
    assert margins.floor_of("margin_mpcs_mv") == 50
    assert margins.floor_of("margin_mpt_mv") == 50
    assert margins.floor_of("vce_q1_mv") == 400
    assert margins.floor_of("vce_q1_min_mv") == 400
    assert margins.floor_of("vce_qr_mv") is None
    assert margins.floor_of("vbc_q1_mv") is None
    assert margins.floor_of("pulse_ns") is None


def test_variant_report(tmp_path):
    variant = margins.Variant("signoff/kitwell_hbt.toml")
    variant.report = tmp_path / "margins_hbt.md"
    margins.report(hbt_results(), CORNERS, variant)
    lines = variant.report.read_text().splitlines()

    assert "| Q1 Vce | 556 | 419 | 475 | 450 | 511 |" in lines
    assert "| QR Vbc | 19 | 7 | 18 | 15 | 18 |" in lines
    assert "| mpcs | 204 | 96 | 52 | 114 | 130 |" in lines
    assert "| MPT Vds - Vdsat, lowest in the pulse (mV) | 378 | 284 | 307 | 291 | 276 |" in lines
    assert "| fast-charge pulse, en to the fall of charge (ns) | 12.4 | 13.4 | 14.3 | 11.8 | 11.5 |" \
        in lines
    assert "Margins under the floor: none." in lines
    assert ("MPCS's Vds - Vdsat 52 mV at ss_cold and Q1's Vce 419 mV at ss_hot." in lines[
        lines.index("Margins under the floor: none.") + 2])
    assert "| q1 | 8.71 |" in lines


def test_variant_report_lists_what_is_under_the_floor(tmp_path):
    variant = margins.Variant("signoff/kitwell_hbt.toml")
    variant.report = tmp_path / "margins_hbt.md"
    results = hbt_results()
    results["sp"]["ss_cold"]["margin_mpcs_mv"] = 48.8
    results["pulse"]["ss_hot"]["vce_q1_min_mv"] = 349.0
    margins.report(results, CORNERS, variant)
    lines = variant.report.read_text().splitlines()

    [low] = [line for line in lines if line.startswith("Margins under the floor")]
    assert "margin_mpcs_mv at ss_cold (49 mV)" in low
    assert "Q1 Vce, lowest after the edge, at ss_hot (349 mV)" in low
    assert "Q1's Vce at" not in low
    assert ("MPCS's Vds - Vdsat 49 mV at ss_cold and Q1's Vce 419 mV at ss_hot." in lines[
        lines.index(low) + 2])


def test_default_report_has_the_layout_of_before(tmp_path):
    variant = margins.Variant()
    variant.report = tmp_path / "margins.md"
    figures = {corner: {"v_follower": 0.471, "margin_m1_mv": 265.2, "margin_mpcs_mv": 31.0}
               for corner in CORNERS}
    margins.report({"sp": figures, "noise": {"tt": {"noise_pct_m1": 20.19}}}, CORNERS, variant)

    assert variant.report.read_text().splitlines()[:14] == [
        "# Operating point on the schematic",
        "",
        "Generated by `make margins` (tools/margins.py); do not edit by hand.",
        "The figures come from `signoff sim` with `--schematic`, on benches/margins.sp and",
        "benches/noise_shares.sp. The extracted netlist renumbers its devices, so these device",
        "probes run on the schematic, whose DC operating point the capacitance of the extraction",
        "does not move.",
        "",
        "Vds - Vdsat in mV (at least 50 mV at every 1.08 V point):",
        "",
        "| device | " + " | ".join(CORNERS) + " |",
        "|---|---|---|---|---|---|",
        "| m1 | 265 | 265 | 265 | 265 | 265 |",
        "| mpcs | 31 | 31 | 31 | 31 | 31 |",
    ]


def test_a_run_with_a_gap_writes_no_report(tmp_path, monkeypatch):
    variant = margins.Variant("signoff/kitwell_hbt.toml")
    variant.config = tmp_path / "margins_hbt.toml"
    variant.report = tmp_path / "margins_hbt.md"
    results = hbt_results()
    del results["pulse"]["ss_cold"]["margin_mpt_mv"]
    monkeypatch.setattr(margins, "Variant", lambda project: variant)
    monkeypatch.setattr(margins, "run", lambda bench, corners, variant: results[bench])

    assert margins.main(["--config", "signoff/kitwell_hbt.toml"]) == 1
    assert not variant.report.exists()


# the decks name devices, nets and instance counts of the schematics

SYMBOL = re.compile(r"^C \{(\S+?)\.sym\} \S+ \S+ \S+ \S+ \{name=([^\s}]+)", re.M)
BUS = re.compile(r"^(\w+)\[(\d+):(\d+)\]$")
LABEL = re.compile(r"\blab=(\w+)")
CORE = re.compile(r"^Xcore ((?:\S+ )+)(\S+)$", re.M)


def schematic(cell):
    """Instance name -> symbol, and the labelled nets, of one cell (a bus Q1[1:30] gives xq1_1_ on)."""
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    instances = {}
    for symbol, name in SYMBOL.findall(text):
        bus = BUS.match(name)
        names = [f"{bus[1]}_{index}_" for index in range(int(bus[2]), int(bus[3]) + 1)] if bus \
            else [name]
        # the kit's devices carry spiceprefix=X, and the cells are named Xce and so on already
        prefix = "" if symbol.startswith("cells/") else "x"
        for each in names:
            instances[prefix + each.lower()] = symbol
    return instances, set(LABEL.findall(text))


def top(deck):
    return "kitwell_lna_hbt" if deck.endswith("_hbt.sp") else "kitwell_lna"


def top_level(cell):
    """The core instance and the nets of a hand-written top level in lna/."""
    [(nets, core)] = CORE.findall((ROOT / "lna" / f"{cell}.spice").read_text())
    return {"xcore": f"cells/{core}"}, set(nets.split())


def cell_view(cell):
    return top_level(cell) if cell.startswith("kitwell_lna") else schematic(cell)


def resolve(path, deck):
    """The symbol at a dotted instance path from the bench's top, such as xdut.xcore.xce.xq1_1_."""
    parts = path.split(".")
    assert parts[0] == "xdut"
    cell = top(deck)
    symbol = None
    for part in parts[1:]:
        instances = cell_view(cell)[0]
        assert part in instances, f"{path}: no {part} in {cell}"
        symbol = instances[part]
        cell = symbol.removeprefix("cells/")
    return symbol


DECKS = ["margins.sp", "noise_shares.sp", "margins_hbt.sp", "noise_shares_hbt.sp",
         "margins_pulse_hbt.sp"]


@pytest.mark.parametrize("deck", DECKS)
def test_deck_probes_name_devices_of_the_schematics(deck):
    text = (ROOT / "benches" / deck).read_text()
    devices = re.findall(r"(?:@|onoise_)[qn]\.(xdut\.[\w.$\[\]]+?)\.(?:qnpn13g2|nsg13_lv_\w+|nr1)\b",
                         text)
    assert devices
    for path in devices:
        resolve(path.replace("$idx[]", "1"), deck)

    for path in re.findall(r"\bv\((xdut\.[\w.]+)\)", text):
        *instance, net = path.split(".")
        cell = top(deck) if len(instance) == 1 else resolve(".".join(instance), deck).removeprefix(
            "cells/")
        assert net in cell_view(cell)[1], f"{deck}: no net {net} in {cell}"


@pytest.mark.parametrize("deck, sums", [("noise_shares.sp", 3), ("noise_shares_hbt.sp", 4)])
def test_noise_loops_cover_every_repeated_instance(deck, sums):
    text = (ROOT / "benches" / deck).read_text()
    loops = re.findall(r"while k <= (\d+)\n.*\n.*\"onoise_[qn]\.(xdut\.[\w.]+)\$idx\[\]_", text)
    assert len(loops) == sums
    for count, stem in loops:
        *instance, device = stem.split(".")
        cell = resolve(".".join(instance), deck).removeprefix("cells/")
        repeated = [name for name in schematic(cell)[0] if name.startswith(device)
                    and name.removeprefix(device).rstrip("_").isdigit()]
        assert len(repeated) == int(count), f"{stem}: {len(repeated)} instances, the loop sums {count}"
