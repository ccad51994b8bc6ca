# Space beside wide TopMetal2 lines (SG13G2 Layout Rules, Rev. 0.4, section 5.25, rule TM2.bR):
# beside a line over 5.0 um wide, over a parallel run of more than 50.0 um, lines keep
# 5.0 um apart; IND regions are exempt. The kit's deck measures from each line to a copy
# of the wide lines, so a wide line's own copy shields it and two wide lines are never
# compared; here each wide line is measured against every other line. A notch inside
# one line is not measured.
import math
import sys

import klayout.db as db

from nwell_spacing import Undecided, describe_box, main, read_layer_map, read_layout, report_failures

MIN_SPACE = 5.0
WIDE = 5.0
RUN = 50.0


def run_length(pair):
    """Length over which the two edges of a pair face each other."""
    first, second = pair.first, pair.second
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((p.x - first.p1.x) * dx + (p.y - first.p1.y) * dy) / length for p in (second.p1, second.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def check(gds, layers_path):
    layers = read_layer_map(layers_path)
    # read_layer_map already asks for every metal, but not for IND
    if "IND.drawing" not in layers:
        raise Undecided(f"the layer map {layers_path} lacks IND.drawing")
    layout, top = read_layout(gds)
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*layers[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    metal = region("TopMetal2.drawing")
    metal.merge()
    if metal.is_empty():
        raise Undecided(f"{gds} holds no TopMetal2 in {top.name}, so there is nothing to check")
    exempt = region("IND.drawing")
    lines = list(metal.each())

    half = round(WIDE / 2 / dbu)
    space, run = round(MIN_SPACE / dbu), round(RUN / dbu) + 1
    # a space between two wide lines is seen from both sides and counted once
    failures, seen, wide_count = [], set(), 0
    for position, line in enumerate(lines):
        # the part of the line over 5.0 um wide, outside IND
        wide = (db.Region(line) - exempt).sized(-half).sized(half)
        wide.merge()
        if wide.is_empty():
            continue
        wide_count += 1
        others = db.Region([other for at, other in enumerate(lines) if at != position])
        pairs = wide.separation_check(others, space, False, db.Metrics.Euclidian, None, run)
        for pair in pairs.each():
            centre, distance = pair.bbox().center(), pair.distance()
            if (centre.x, centre.y, distance) in seen:
                continue
            seen.add((centre.x, centre.y, distance))
            failures.append(f"TM2.bR: TopMetal2 lines {distance * dbu:.3f} um apart at "
                            f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) over a run of "
                            f"{run_length(pair) * dbu:.3f} um, beside the line over {WIDE:.1f} um wide "
                            f"at {describe_box(line.bbox(), dbu)}; the rule is {MIN_SPACE:.1f} um")

    summary = (f"tm2_spacing: {len(lines)} TopMetal2 line{'s' if len(lines) != 1 else ''} of "
               f"{top.name} checked, {wide_count} over {WIDE:.1f} um wide")
    if failures:
        return report_failures(summary, failures)
    print(f"{summary}, none within {MIN_SPACE:.1f} um of a wide line over a run of more than {RUN:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main("tm2_spacing", "space beside wide TopMetal2 lines (TM2.bR)", check))
