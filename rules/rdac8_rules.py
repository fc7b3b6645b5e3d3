# ------------------------------------------------------------------------------
# rdac8_rules.py     guard ring, deep n-well and output shield checks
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
LI1    = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA    = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)

# metal and its label layer, bottom up
METALS = [
    ("li1",  LI1,  (67, 5)),
    ("met1", MET1, (68, 5)),
    ("met2", MET2, (69, 5)),
    ("met3", MET3, (70, 5)),
    ("met4", MET4, (71, 5)),
]

# output shield, um
END_LENGTH   = 2.0     # VOUT edges up to this long are line ends
SHIELD_REACH = 1.0     # depth of the band searched beside each edge

SWITCH_SUFFIX = "_switches"
OUTPUT        = "VOUT"
SHIELD        = "VREFL"

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def corner(polygon):
    box = polygon.bbox()
    return box.left, box.bottom


def microns(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def where(polygon, dbu):
    return ",".join(microns(value, dbu) for value in corner(polygon))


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


# Shapes of one layer, flattened from the top cell, or from the
# placements of one cell below it only
def flat(layout, cell, pair, below=None):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    if below is not None:
        shapes.unselect_cells([cell.cell_index()])
        shapes.select_cells([below.cell_index()])
    return db.Region(shapes)


def flat_labels(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


# The one cell named *_switches, placed under the top cell
def switch_array(layout, cell, path):
    arrays = sorted((each for each in layout.each_cell()
                     if each.name.endswith(SWITCH_SUFFIX)),
                    key=lambda each: each.name)
    if not arrays:
        raise RuleError(f"{path} has no switch array cell (*{SWITCH_SUFFIX})")
    if len(arrays) > 1:
        names = " ".join(each.name for each in arrays)
        raise RuleError(f"{path} has {len(arrays)} switch array cells ({names})")
    array = arrays[0]
    if array.cell_index() != cell.cell_index() \
            and array.cell_index() not in cell.called_cells():
        raise RuleError(f"switch array {array.name} not placed in {cell.name}")
    return array


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Flat connectivity from li1 to met4. The MIM top plate (capm) lies between
# met3 and met4, so via3 over capm joins capm to met4 and never to met3.
def extract(layout, cell):
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)

    def conductor(region, name):
        l2n.register(region, name)
        l2n.connect(region)
        return region

    metals = {}
    for name, pair, label_pair in METALS:
        metal = conductor(flat(layout, cell, pair), name)
        labels = flat_labels(layout, cell, label_pair)
        l2n.register(labels, name + "_label")
        l2n.connect(metal, labels)
        metals[name] = metal

    capm = conductor(flat(layout, cell, CAPM), "capm")
    via3 = flat(layout, cell, VIA3)
    vias = [
        ("mcon", flat(layout, cell, MCON), "li1", "met1"),
        ("via", flat(layout, cell, VIA), "met1", "met2"),
        ("via2", flat(layout, cell, VIA2), "met2", "met3"),
        ("via3", via3.not_overlapping(capm), "met3", "met4"),
    ]
    for name, via, below, above in vias:
        conductor(via, name)
        l2n.connect(metals[below], via)
        l2n.connect(via, metals[above])
    plate_via = conductor(via3.overlapping(capm), "via3_capm")
    l2n.connect(capm, plate_via)
    l2n.connect(plate_via, metals["met4"])

    l2n.extract_netlist()
    return l2n, l2n.netlist().circuit_by_name(cell.name), metals["met3"]


def net_labels(net):
    return net.name.split(",") if net.name else []


# Metal 3 of every net carrying the label, and the labels joined to it
def labelled_metal(l2n, circuit, met3, label):
    metal = db.Region()
    joined = set()
    found = False
    for net in circuit.each_net() if circuit is not None else []:
        labels = net_labels(net)
        if label in labels:
            found = True
            metal += l2n.shapes_of_net(net, met3, True)
            joined.update(labels)
    joined.discard(label)
    return found, metal.merged(), sorted(joined)


# A point inside a polygon, for probing its net
def inside_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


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


# Parts of an edge not covered by the projection of the polygons, as
# (start, end) pairs of the edge parameter scaled by the squared length.
def uncovered(edge, polygons):
    direction = edge.d()
    span = direction.sq_length()
    covered = []
    for polygon in polygons:
        steps = [(point - edge.p1).sprod(direction) for point in polygon.each_point_hull()]
        low, high = max(min(steps), 0), min(max(steps), span)
        if low < high:
            covered.append((low, high))

    gaps = []
    reached = 0
    for low, high in sorted(covered):
        if low > reached:
            gaps.append((reached, low))
        reached = max(reached, high)
    if reached < span:
        gaps.append((reached, span))
    return gaps


def edge_point(edge, step):
    direction = edge.d()
    span = direction.sq_length()
    return db.Point(edge.p1.x + round(direction.x * step / span),
                    edge.p1.y + round(direction.y * step / span))


# Every long edge of VOUT metal 3 needs VREFL metal 3 beside it over its
# whole length and no other net within the band.
def output_shield(l2n, circuit, met3, line, joined, cell, dbu):
    if joined:
        return False, f"net {OUTPUT} joined to {' '.join(joined)}"

    has_shield, shield, _ = labelled_metal(l2n, circuit, met3, SHIELD)
    others = met3 - line - shield

    reach = round(SHIELD_REACH / dbu)
    edges = [edge for edge in line.edges().each()
             if edge.length() > END_LENGTH / dbu]

    strangers = []
    gaps = []
    for edge in edges:
        band = db.Edges(edge).extended_out(reach)
        for polygon in (others & band).each():
            strangers.append(polygon)
        parts = uncovered(edge, (shield & band).each())
        if parts:
            ends = [edge_point(edge, step) for part in parts for step in part]
            first = min(ends, key=lambda point: (point.x, point.y))
            span = edge.d().sq_length()
            missing = sum(high - low for low, high in parts) * edge.length() / span
            gaps.append((first, missing, edge.length()))

    if strangers:
        stranger = min(strangers, key=corner)
        net = l2n.probe_net(met3, inside_point(stranger))
        what = f"net {net.name}" if net is not None and net.name else "unlabelled metal 3"
        return False, f"{what} beside {OUTPUT} metal 3 at {where(stranger, dbu)} um"
    if not has_shield:
        return False, f"no net {SHIELD} in {cell.name}"
    if gaps:
        first, missing, length = min(gaps, key=lambda gap: (gap[0].x, gap[0].y))
        at = f"{microns(first.x, dbu)},{microns(first.y, dbu)}"
        amount = f"{microns(missing, dbu)} of {microns(length, dbu)} um"
        if len(gaps) == 1:
            return False, f"{OUTPUT} metal 3 edge at {at} um unshielded over {amount}"
        return False, (f"{len(gaps)} of {len(edges)} {OUTPUT} metal 3 edges unshielded, "
                       f"first at {at} um over {amount}")

    total = sum(edge.length() for edge in edges)
    return True, (f"{plural(len(edges), 'edge')} of {OUTPUT} metal 3 over "
                  f"{microns(total, dbu)} um shielded on {SHIELD}")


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

    # thick-oxide NMOS gates of the switch array
    array = switch_array(layout, cell, path)
    gates = flat(layout, cell, POLY, array) & flat(layout, cell, DIFF, array)
    switches = gates.overlapping(layer(HVI)).overlapping(layer(NSDM))
    if switches.is_empty():
        raise RuleError(f"no switch gates (thick-oxide NMOS) in {array.name}")

    # output line
    l2n, circuit, met3 = extract(layout, cell)
    _, line, joined = labelled_metal(l2n, circuit, met3, OUTPUT)
    if line.is_empty():
        raise RuleError(f"no {OUTPUT} metal 3 (70/20) in {cell.name}")

    results = [
        ("rule 1 guard_ring", guard_ring(ptap, dnwell, dbu)),
        ("rule 2 dnwell_cover", dnwell_cover(switches, dnwell, dbu)),
        ("rule 3 output_shield",
         output_shield(l2n, circuit, met3, line, joined, cell, dbu)),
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
