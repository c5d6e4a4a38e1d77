#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS numbers from SG13G2 Layout Rules Rev. 0.4, section 2 (Layer Table)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# LU.b from section 7.2.2, with the derived layers of section 4.2: N+ active is
# Activ not under pSD or nSD:block, a substrate tie is Activ under pSD, and both
# count only in PWell, which is outside NWell and PWell:block.
LU_B = 20.0

# Wide-metal space from sections 5.16, 5.17 and 5.25. A line is wider than W
# where it survives an opening by W/2, so a line of exactly W is not wide. At
# least one of the two facing edges must lie on a wide line, and the rule
# applies where their projection on each other (the parallel run) exceeds RUN.
WIDE_RULES = [  # rule, layer, width above, run above, min space (um)
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))  # not checked inside IND

GDS_HEADER = b"\x00\x06\x00\x02"
DISC_POINTS = 256


class LayoutError(Exception):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def disc(radius):
    # Circumscribed polygon plus one grid step, so every point within the
    # radius is covered after snapping.
    radius = radius / math.cos(math.pi / DISC_POINTS) + 1
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / DISC_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / DISC_POINTS)))
        for step in range(DISC_POINTS)
    ])


def corners(polygon):
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points.extend(polygon.each_point_hole(hole))
    return points


def tie_distance(point, ties, dbu):
    nearest = math.inf
    target = point.to_dtype(dbu)
    for tie in ties:
        if tie.inside(point):
            return 0.0
        for edge in tie.each_edge():
            nearest = min(nearest, edge.to_dtype(dbu).euclidian_distance(target))
    return nearest


# LATCH-UP
def check_lu_b(layout, top):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    well = flat_region(layout, top, NWELL) + flat_region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - flat_region(layout, top, NSD_BLOCK) - well).merged()
    ties = ((activ & psd) - well).merged()

    if ties.is_empty():
        return [f"* LU.b N+ active at {place(part.bbox().center(), dbu)}: no substrate tie"
                for part in nplus.each()]

    # Parts outside the reach are farther than LU.b. The value given is their
    # farthest corner, which can miss a farther point inside a part ringed by ties.
    reach = ties.minkowski_sum(disc(LU_B / dbu)).merged()
    tie_list = list(ties.each())
    lines = []
    for part in (nplus - reach).each():
        distance, point = max(((tie_distance(point, tie_list, dbu), point) for point in corners(part)),
                              key=lambda item: item[0])
        lines.append(f"* LU.b N+ active at {place(point, dbu)}: {distance:.3f} um "
                     f"from the nearest substrate tie, limit {LU_B:.3f} um")
    return lines


# WIDE-METAL SPACE
def check_wide_space(layout, top):
    dbu = layout.dbu
    metals = {name: flat_region(layout, top, layer).merged() for name, layer in METALS.items()}
    inductor = flat_region(layout, top, IND)
    lines = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = metals[name]
        if metal.is_empty():
            continue
        body = metal - inductor if rule == "TM2.bR" else metal
        half = round(width / 2 / dbu)
        wide = body.sized(-half).sized(half) & metal

        # Shielding is off because the wide part shares its edges with the metal
        # it came from, and those shared edges would shield every gap.
        pairs = wide.separation_check(metal, round(space / dbu), False, db.Region.Projection,
                                      None, round(run / dbu) + 1, None, False)

        # Both orders of a gap between two wide lines give the same marker, so
        # merged markers are counted and each takes its smallest space.
        markers = pairs.polygons().merged()
        for marker in markers.each():
            inside = [pair for pair in pairs.each() if marker.touches(pair.bbox())]
            worst = min(inside, key=lambda pair: pair.distance())
            length = max(pair.first.length() for pair in inside)
            lines.append(f"* {rule} {name} at {place(marker.bbox().center(), dbu)}: "
                         f"space {worst.distance() * dbu:.3f} um beside a line wider than {width:g} um "
                         f"over {length * dbu:.3f} um, limit {space:.3f} um")
    return lines


def check_file(path):
    layout, top = read_top(path)
    needed = [ACTIV] + list(METALS.values())
    if all(flat_region(layout, top, layer).is_empty() for layer in needed):
        raise LayoutError(f"{path}: no shapes on Activ or on any checked metal")
    lu_b = check_lu_b(layout, top)
    wide = check_wide_space(layout, top)
    print(f"# {path}")
    print(f"lu_b_violations = {len(lu_b)}")
    print(f"wide_space_violations = {len(wide)}")
    for line in lu_b + wide:
        print(line)
    return bool(lu_b or wide)


def main(paths):
    if not paths:
        print("usage: kitrules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = broken = False
    for path in paths:
        try:
            failed |= check_file(path)
        except LayoutError as error:
            print(f"kitrules: {error}", file=sys.stderr)
            broken = True
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
