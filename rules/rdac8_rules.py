# ------------------------------------------------------------------------------
# rdac8_rules.py     guard ring and deep n-well checks on GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# sky130 layers, (layer, datatype)
DNWELL = (64, 18)
TAP    = (65, 44)
PSDM   = (94, 20)
DIFF   = (65, 20)
POLY   = (66, 20)
NSDM   = (93, 44)
HVI    = (75, 20)

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def corner(polygon):
    box = polygon.bbox()
    return box.left, box.bottom


def where(polygon, dbu):
    return ",".join(f"{value * dbu:.4f}".rstrip("0").rstrip(".")
                    for value in corner(polygon))


# Failure detail naming the lowest-left shape outside
def outside_detail(name, what, outside, total, dbu):
    first = where(min(outside, key=corner), dbu)
    if len(outside) == 1:
        return f"{name} at {first} um not inside {what}"
    return f"{len(outside)} of {total} {name}s not inside {what}, first at {first} um"


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path} not found")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read failed"
        raise RuleError(f"{path}: {reason}")

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one")
    return layout, tops[0]


# Shapes of one layer, flattened from the top cell
def flat(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# Every deep n-well polygon must lie inside one hole of the merged p+ tap.
# The holes are taken from merged polygons, so a gap of one database unit
# opens the ring and leaves no hole.
def guard_ring(ptap, dnwell, dbu):
    holes = []
    for ring, polygon in enumerate(ptap.each_merged()):
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            holes.append((ring, hole))

    rings = set()
    wells = list(dnwell.each_merged())
    outside = []
    for well in wells:
        region = db.Region(well)
        around = [ring for ring, hole in holes if (region - hole).is_empty()]
        if around:
            rings.add(around[0])
        else:
            outside.append(well)

    if outside:
        return False, outside_detail("deep n-well", "a closed p+ ring",
                                     outside, len(wells), dbu)
    return True, (f"{plural(len(rings), 'ring')} around "
                  f"{plural(len(wells), 'deep n-well region')}")


def dnwell_cover(switches, dnwell, dbu):
    gates = list(switches.each_merged())
    outside = [gate for gate in gates
               if not (db.Region(gate) - dnwell).is_empty()]
    if outside:
        return False, outside_detail("switch gate", "deep n-well",
                                     outside, len(gates), dbu)
    return True, f"{plural(len(gates), 'switch gate')} inside deep n-well"


def check(path, top_name):
    layout, cell = load(path, top_name)
    dbu = layout.dbu

    def layer(pair):
        return flat(layout, cell, pair)

    dnwell = layer(DNWELL)
    if dnwell.is_empty():
        raise RuleError(f"no deep n-well (64/18) in {cell.name}")

    # A ring whose pieces meet only at a corner is left open.
    ptap = layer(TAP) & layer(PSDM)
    ptap.min_coherence = True
    ptap.merge()
    if ptap.is_empty():
        raise RuleError(f"no p+ tap (65/44 and 94/20) in {cell.name}")

    # thick-oxide NMOS gates
    gates = layer(POLY) & layer(DIFF)
    switches = gates.overlapping(layer(HVI)).overlapping(layer(NSDM))
    if switches.is_empty():
        raise RuleError(f"no switch gates (thick-oxide NMOS) in {cell.name}")

    results = [
        ("rule 1 guard_ring", guard_ring(ptap, dnwell, dbu)),
        ("rule 2 dnwell_cover", dnwell_cover(switches, dnwell, dbu)),
    ]
    for name, (passed, detail) in results:
        print(f"{name}: {'pass' if passed else 'FAIL'} ({detail})")
    failures = sum(1 for _, (passed, _) in results if not passed)
    return failures, len(results)


def main(arguments):
    try:
        if len(arguments) not in (1, 2):
            raise RuleError("usage: rdac8_rules.py GDS [TOPCELL]")
        path = arguments[0]
        top_name = arguments[1] if len(arguments) == 2 else None
        failures, total = check(path, top_name)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    if failures:
        print(f"rules: FAIL ({failures} of {total})")
        return 1
    print("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
