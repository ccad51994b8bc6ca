# Spacing of n-wells on different nets (SG13G2 Layout Rules, Rev. 0.4, rule NW.b1)
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

MIN_SPACING = 1.8
# GDS property in which Magic writes the instance name
INSTANCE_NAME = 61

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
BASE = ["NWell.drawing", "nBuLay.drawing", "Activ.drawing", "GatPoly.drawing", "pSD.drawing",
        "nSD.drawing", "nSD.block", "PolyRes.drawing", "RES.drawing", "Cont.drawing", "MIM.drawing"]
DRAWN = (BASE + [f"{metal}.drawing" for metal in METALS] + [f"{metal}.res" for metal in METALS]
         + [f"{via}.drawing" for via in VIAS])
LABELS = [f"{metal}.{purpose}" for metal in METALS for purpose in ("drawing", "pin", "text")]


class Undecided(Exception):
    pass


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Undecided("PDK_ROOT is not set and no layer map was given")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    path = Path(path)
    if not path.is_file():
        raise Undecided(f"no layer map at {path}")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise Undecided(f"cannot read the layer map {path}: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if not name or not match:
            continue
        number = (int(match.group(1)), int(match.group(2)))
        if layers.setdefault(name.strip(), number) != number:
            raise Undecided(f"the layer map {path} gives {name} twice")
    missing = [name for name in DRAWN + LABELS if name not in layers]
    if missing:
        raise Undecided(f"the layer map {path} lacks {', '.join(missing)}")
    return layers


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise Undecided(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Undecided(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Undecided(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def instance_name(iterator):
    path = iterator.path()
    if not path:
        return None
    instance = path[0].inst()
    return instance.property(INSTANCE_NAME) or instance.cell.name


def describe_box(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f})")


def segment_distance(a, b):
    # the wells are merged, so two edges of different wells never cross
    def point_to_edge(point, edge):
        x, y = point.x, point.y
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
        return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))
    return min(point_to_edge(a.p1, b), point_to_edge(a.p2, b),
               point_to_edge(b.p1, a), point_to_edge(b.p2, a))


def polygon_distance(first, second):
    return min(segment_distance(a, b) for a in first.each_edge() for b in second.each_edge())


def box_gap(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def check(gds, layer_map):
    layers = read_layer_map(layer_map)
    layout, top = read_layout(gds)
    index = {name: layout.layer(*number) for name, number in layers.items()
             if name in DRAWN or name in LABELS}

    # owners of the wells and texts, before the hierarchy goes
    owned_wells = []
    iterator = top.begin_shapes_rec(index["NWell.drawing"])
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            polygon = shape.polygon.transformed(iterator.trans())
            owned_wells.append((instance_name(iterator), polygon))
        iterator.next()
    texts = []
    for name in LABELS:
        conductor = name.split(".")[0] + ".drawing"
        iterator = top.begin_shapes_rec(index[name])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                texts.append((conductor, instance_name(iterator), text.string, db.Point(text.x, text.y)))
            iterator.next()

    layout.flatten(top.cell_index(), -1, True)
    wells = list(db.Region(top.shapes(index["NWell.drawing"])).merged().each())
    if not wells:
        raise Undecided(f"{gds} has no NWell shapes")

    # connectivity from the well through its tap up to TopMetal2
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    extractor.threads = 1
    extractor.dss().threads = 1
    drawn = {name: extractor.make_layer(index[name], name) for name in DRAWN}

    # Activ is cut by GatPoly so that no transistor joins its source and drain nets. The kit's
    # deck leaves Activ whole under the gate, which puts every well of the core on one net.
    activ = drawn["Activ.drawing"] - drawn["GatPoly.drawing"]
    nplus = (activ - (drawn["pSD.drawing"] + drawn["nSD.block"])) + (activ & drawn["nSD.drawing"])
    tap = nplus & drawn["NWell.drawing"]
    poly = drawn["GatPoly.drawing"] - (drawn["PolyRes.drawing"] + drawn["RES.drawing"])
    conductors = {"activ": activ, "tap": tap, "poly": poly}
    for metal in METALS:
        conductors[metal] = drawn[f"{metal}.drawing"] - drawn[f"{metal}.res"]
    # TopVia1 over MIM lands on the top plate, not on Metal5
    conductors["TopVia1"] = drawn["TopVia1.drawing"] - drawn["MIM.drawing"]
    for name, region in conductors.items():
        extractor.register(region, name)

    well = drawn["NWell.drawing"]
    cont = drawn["Cont.drawing"]
    stack = [conductors["Metal1"]]
    for via, metal in zip(VIAS, METALS[1:]):
        stack += [conductors[via] if via in conductors else drawn[f"{via}.drawing"], conductors[metal]]
    links = [(well, tap), (well, drawn["nBuLay.drawing"]), (tap, activ), (activ, cont), (poly, cont),
             (cont, conductors["Metal1"])] + list(zip(stack, stack[1:]))
    conductive = []
    for layer in (layer for pair in links for layer in pair):
        if not any(layer is known for known in conductive):
            conductive.append(layer)
    for layer in conductive:
        extractor.connect(layer)
    for first, second in links:
        extractor.connect(first, second)
    extractor.extract_netlist()
    extractor.check_extraction_errors()

    # nets and their names
    net_of_well = []
    for polygon in wells:
        inside = max(db.Region(polygon).decompose_trapezoids_to_region().each(),
                     key=lambda piece: piece.area())
        points = list(inside.each_point_hull())
        probe = db.Point(sum(point.x for point in points) // len(points),
                         sum(point.y for point in points) // len(points))
        net = extractor.probe_net(well, probe)
        if net is None:
            raise Undecided(f"no net found for the well at {describe_box(polygon.bbox(), layout.dbu)}")
        net_of_well.append(net)

    groups = Groups()
    ports, pins = {}, {}
    for conductor, owner, string, position in texts:
        region = conductors[conductor.split(".")[0]]
        net = extractor.probe_net(region, position)
        if net is None:
            continue
        if owner is None:
            ports.setdefault(string, []).append(net.cluster_id)
        else:
            pins.setdefault(net.cluster_id, set()).add(f"{owner}.{string}")
    for port, keys in ports.items():
        for key in keys[1:]:
            groups.join(key, keys[0])
    port_names = {}
    for port, keys in ports.items():
        port_names.setdefault(groups.find(keys[0]), set()).add(port)

    owners = []
    for polygon in wells:
        region = db.Region(polygon)
        names = sorted({name for name, piece in owned_wells
                        if name and not region.interacting(db.Region(piece)).is_empty()})
        owners.append(names)

    def net_name(position):
        key = net_of_well[position].cluster_id
        group = groups.find(key)
        names = sorted(port_names.get(group, ()))
        if len(names) > 1:
            box = describe_box(wells[position].bbox(), layout.dbu)
            raise Undecided(f"the well at {box} is on a net labelled {' and '.join(names)}, "
                            "so the well nets cannot be told apart")
        if names:
            return names[0]
        labels = pins.get(key, set())
        for owner in owners[position]:
            if f"{owner}.B" in labels:
                return f"{owner}.B"
        return min(labels) if labels else f"unnamed net {key}"

    def well_name(position):
        names = owners[position]
        shown = "+".join(names[:3]) + (f"+{len(names) - 3} more" if len(names) > 3 else "")
        box = describe_box(wells[position].bbox(), layout.dbu)
        return f"{shown} well at {box}" if shown else f"well at {box}"

    names = [net_name(position) for position in range(len(wells))]
    group_of = [groups.find(net.cluster_id) for net in net_of_well]

    # a well without a contacted tap floats
    failures = []
    for position, net in enumerate(net_of_well):
        if extractor.shapes_of_net(net, cont, True).is_empty():
            failures.append(f"nwell_spacing: {well_name(position)} has no contacted n+ tap, "
                            "so its potential is undefined")

    limit = round(MIN_SPACING / layout.dbu)
    closest = None
    for first in range(len(wells)):
        for second in range(first + 1, len(wells)):
            if group_of[first] == group_of[second]:
                continue
            bound = max(limit, closest[0]) if closest else math.inf
            if box_gap(wells[first].bbox(), wells[second].bbox()) >= bound:
                continue
            distance = polygon_distance(wells[first], wells[second])
            if closest is None or distance < closest[0]:
                closest = (distance, first, second)
            if distance < limit:
                failures.append(f"NW.b1: {well_name(first)} on net {names[first]} and "
                                f"{well_name(second)} on net {names[second]} are "
                                f"{distance * layout.dbu:.3f} um apart, under {MIN_SPACING:.3f} um")

    nets = len(set(group_of))
    summary = (f"nwell_spacing: {len(wells)} well{'s' if len(wells) != 1 else ''} on "
               f"{nets} net{'s' if nets != 1 else ''} checked")
    if failures:
        return report_failures(summary, failures)
    if closest is None:
        print(f"{summary}, no wells on different nets")
    else:
        distance, first, second = closest
        print(f"{summary}, smallest different-net spacing {distance * layout.dbu:.3f} um "
              f"({names[first]} to {names[second]})")
    return 0


def report_failures(summary, failures):
    """Print each failure, then the summary with their count; the exit status of a failed check."""
    for line in failures:
        print(line)
    print(f"{summary}, {len(failures)} failed")
    return 1


def main(name, description, judge):
    """Command line of a layout check: a GDS and an optional layer map; an undecided check fails."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--layers", help="KLayout layer properties of the kit (default from PDK_ROOT)")
    arguments = parser.parse_args()
    try:
        return judge(arguments.gds, arguments.layers or default_layer_map())
    except Undecided as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main("nwell_spacing", "n-well spacing on different nets (NW.b1)", check))
