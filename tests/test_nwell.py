"""The n-well spacing check on small drawn cases."""

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "nwell_spacing.py"

NWELL, ACTIV, PSD, GATPOLY, CONT, METAL1, METAL1_TEXT = (
    (31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (8, 0), (8, 25))

# the drawing runs in KLayout's Python, which pytest's python3 cannot import
DRAW = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[1])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
def fill(cell, shapes, labels):
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, datatype), text, x, y in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
fill(top, spec["shapes"], spec["labels"])
for name, cell in spec.get("cells", {}).items():
    child = layout.create_cell(name)
    fill(child, cell["shapes"], cell["labels"])
    for instance, x, y in cell["places"]:
        placed = top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
        placed.set_property(61, instance)
layout.write(sys.argv[2])
"""


def klayout_python():
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set, so KLayout's Python cannot be found"
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{executable} cannot import klayout.db: {probe.stderr}"
    return executable


def tapped_well(x, label=None):
    """A 3 um well at (x, 0) with a contacted n+ tap and a Metal1 pad."""
    shapes = [
        (NWELL, (x, 0, x + 3, 3)),
        (ACTIV, (x + 1, 1, x + 2, 2)),
        (CONT, (x + 1.42, 1.42, x + 1.58, 1.58)),
        (METAL1, (x + 0.9, 0.9, x + 2.1, 2.1)),
    ]
    labels = [(METAL1_TEXT, label, x + 1.5, 1.5)] if label else []
    return shapes, labels


def draw(path, *parts, cells=None):
    shapes, labels = [], []
    for part_shapes, part_labels in parts:
        shapes += part_shapes
        labels += part_labels
    spec = {"shapes": shapes, "labels": labels, "cells": cells or {}}
    result = subprocess.run([klayout_python(), "-c", DRAW, json.dumps(spec), str(path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return path


def check(gds, *options, env=None):
    return subprocess.run([klayout_python(), str(SCRIPT), str(gds), *options],
                          capture_output=True, text=True, timeout=120,
                          env={**os.environ, **(env or {})})


def test_klayout_is_there():
    klayout_python()


def test_different_nets_one_micron_apart_fail(tmp_path):
    gds = draw(tmp_path / "near.gds", tapped_well(0, "bias"), tapped_well(4, "vdd"))
    result = check(gds)
    assert result.returncode == 1
    line = next(line for line in result.stdout.splitlines() if line.startswith("NW.b1:"))
    assert "net bias" in line and "net vdd" in line
    assert "(0.000, 0.000; 3.000, 3.000)" in line and "(4.000, 0.000; 7.000, 3.000)" in line
    assert "1.000 um apart" in line


def test_different_nets_two_microns_apart_pass(tmp_path):
    gds = draw(tmp_path / "far.gds", tapped_well(0, "bias"), tapped_well(5, "vdd"))
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == ("nwell_spacing: 2 wells on 2 nets checked, "
                                     "smallest different-net spacing 2.000 um (bias to vdd)")


def test_spacing_of_exactly_the_rule_passes(tmp_path):
    gds = draw(tmp_path / "rule.gds", tapped_well(0, "bias"), tapped_well(4.8, "vdd"))
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "smallest different-net spacing 1.800 um" in result.stdout


def test_same_net_one_micron_apart_passes(tmp_path):
    # NW.b asks 0.62 um between wells on one net, which the kit's deck checks itself
    strap = ([(METAL1, (1.5, 1.2, 5.5, 1.8))], [])
    gds = draw(tmp_path / "same.gds", tapped_well(0, "vdd"), tapped_well(4), strap)
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == ("nwell_spacing: 2 wells on 1 net checked, "
                                     "no wells on different nets")


def test_same_port_label_on_unjoined_metal_is_one_net(tmp_path):
    gds = draw(tmp_path / "ports.gds", tapped_well(0, "vdd"), tapped_well(4, "vdd"))
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 wells on 1 net" in result.stdout


def test_wells_over_one_buried_layer_are_one_net(tmp_path):
    untapped = ([(NWELL, (4, 0, 7, 3))], [])
    buried = ([((32, 0), (0.5, 0.5, 6.5, 2.5))], [])
    gds = draw(tmp_path / "buried.gds", tapped_well(0, "vdd"), untapped, buried)
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 wells on 1 net" in result.stdout


def test_transistor_between_the_nets_does_not_join_them(tmp_path):
    # an nmos from bias to vdd, whose uncut Activ would put both wells on one net
    nmos = ([
        (ACTIV, (0.5, -3, 6.5, -2)),
        (GATPOLY, (3.3, -3.2, 3.7, -1.8)),
        (CONT, (1.0, -2.58, 1.16, -2.42)),
        (CONT, (5.9, -2.58, 6.06, -2.42)),
        (METAL1, (0.9, -2.7, 1.3, 1.0)),
        (METAL1, (5.8, -2.7, 6.2, 1.0)),
    ], [])
    gds = draw(tmp_path / "channel.gds", tapped_well(0, "bias"), tapped_well(4, "vdd"), nmos)
    result = check(gds)
    assert result.returncode == 1
    assert "net bias" in result.stdout and "net vdd" in result.stdout
    assert "1.000 um apart" in result.stdout


def test_pmos_diffusion_is_no_tap(tmp_path):
    pmos = ([(PSD, (3.5, 0.5, 6.5, 2.5))], [])
    gds = draw(tmp_path / "pplus.gds", tapped_well(0, "vdd"), tapped_well(4, "vdd"), pmos)
    result = check(gds)
    assert result.returncode == 1
    assert "(4.000, 0.000; 7.000, 3.000) has no contacted n+ tap" in result.stdout


def test_well_without_tap_fails(tmp_path):
    bare = ([(NWELL, (10, 0, 13, 3))], [])
    gds = draw(tmp_path / "bare.gds", tapped_well(0, "vdd"), bare)
    result = check(gds)
    assert result.returncode == 1
    assert "well at (10.000, 0.000; 13.000, 3.000) has no contacted n+ tap" in result.stdout


def test_instance_names_name_the_wells(tmp_path):
    unit_shapes, unit_labels = tapped_well(0, "B")
    cells = {"pmos_unit": {"shapes": unit_shapes, "labels": unit_labels,
                           "places": [["MA", 0, 0], ["MB", 4, 0]]}}
    gds = draw(tmp_path / "cells.gds", cells=cells)
    result = check(gds)
    assert result.returncode == 1
    line = next(line for line in result.stdout.splitlines() if line.startswith("NW.b1:"))
    assert line.startswith("NW.b1: MA well at (0.000, 0.000; 3.000, 3.000) on net MA.B and MB well")
    assert "on net MB.B" in line


def test_two_ports_on_one_well_net_are_refused(tmp_path):
    shapes, labels = tapped_well(0, "vdd")
    labels.append((METAL1_TEXT, "vss", 1.2, 1.2))
    gds = draw(tmp_path / "short.gds", (shapes, labels), tapped_well(5, "bias"))
    result = check(gds)
    assert result.returncode == 1
    assert "labelled vdd and vss" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no GDS at" in result.stderr


def test_unreadable_gds_fails(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    result = check(garbage)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_gds_without_wells_fails(tmp_path):
    gds = draw(tmp_path / "empty.gds", ([(METAL1, (0, 0, 1, 1))], []))
    result = check(gds)
    assert result.returncode == 1
    assert "has no NWell shapes" in result.stderr


def test_missing_layer_map_fails(tmp_path):
    gds = draw(tmp_path / "near.gds", tapped_well(0, "bias"), tapped_well(5, "vdd"))
    result = check(gds, "--layers", str(tmp_path / "absent.lyp"))
    assert result.returncode == 1
    assert "no layer map" in result.stderr


def test_kit_without_layer_map_fails(tmp_path):
    gds = draw(tmp_path / "near.gds", tapped_well(0, "bias"), tapped_well(5, "vdd"))
    result = check(gds, env={"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1
    assert "no layer map" in result.stderr


def test_layer_map_without_metal_fails(tmp_path):
    gds = draw(tmp_path / "near.gds", tapped_well(0, "bias"), tapped_well(5, "vdd"))
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>NWell.drawing</name>"
                       "<source>31/0@1</source></properties></layer-properties>\n")
    result = check(gds, "--layers", str(partial))
    assert result.returncode == 1
    assert "lacks" in result.stderr and "Metal1.drawing" in result.stderr
