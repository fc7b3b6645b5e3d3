# ------------------------------------------------------------------------------
# rdac8_rules.py     guard ring, deep n-well, shield and code-net checks
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# sky130 layers, (layer, datatype)
DNWELL   = (64, 18)
TAP      = (65, 44)
PSDM     = (94, 20)
DIFF     = (65, 20)
POLY     = (66, 20)
POLY_RES = (66, 13)
LICON    = (66, 44)
NSDM     = (93, 44)
HVI      = (75, 20)
LI1      = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA      = (68, 44)
MET2     = (69, 20)
VIA2     = (69, 44)
MET3     = (70, 20)
VIA3     = (70, 44)
MET4     = (71, 20)
CAPM     = (89, 44)

# wiring, its label layer and its name in reports, bottom up
WIRES = [
    ("poly", POLY, (66, 5), "poly"),
    ("li1",  LI1,  (67, 5), "li1"),
    ("met1", MET1, (68, 5), "metal 1"),
    ("met2", MET2, (69, 5), "metal 2"),
    ("met3", MET3, (70, 5), "metal 3"),
    ("met4", MET4, (71, 5), "metal 4"),
]

# output bus layers, in the order of the route from the switches, and the
# label layer of the VOUT pin
BUS       = ["met3", "met2"]
PIN_LABEL = (69, 5)

# output shield, um
END_LENGTH   = 2.0     # VOUT edges up to this long are line ends
SHIELD_REACH = 1.0     # depth of the band searched beside each edge

# code-net spacing, um
CLEARANCE = 2.0        # least space from a code net to a victim
REACH     = 10.0       # space within which a parallel run counts
RUN       = 3.0        # longest parallel run allowed without a shield

CORE_SUFFIX   = "_core"
SWITCH_SUFFIX = "_switches"
STRING_SUFFIX = "_string"
CODE_SUFFIXES = ("_bit", "_shifter", "_delay", "_latch")
CODE_PORTS    = {f"D{bit}" for bit in range(8)} | {"LOAD"}
SUPPLIES      = {"VDDA", "VCCD", "VSS", "VREFH", "VREFL"}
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


def point_at(point, dbu):
    return f"{microns(point.x, dbu)},{microns(point.y, dbu)}"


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
    if os.path.isdir(path):
        raise RuleError(f"{path} is not a file")
    if not os.path.isfile(path):
        raise RuleError(f"{path} not found")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror or 'cannot be read'}")
    if header != GDS_HEADER:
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
# placements of the given cells below it only
def flat(layout, cell, pair, below=None):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    if below is not None:
        shapes.unselect_cells([cell.cell_index()])
        shapes.select_cells([each.cell_index() for each in below])
    return db.Region(shapes)


def flat_labels(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


# Labels drawn in the cell itself, not in the cells below it
def own_labels(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return [shape.text_string for shape in cell.shapes(index).each() if shape.is_text()]


# Poly of resistor bodies carries no net
def wiring(layout, cell, name, pair, below=None):
    region = flat(layout, cell, pair, below)
    if name == "poly":
        region -= flat(layout, cell, POLY_RES, below)
    return region


def placed(cell):
    return set(cell.called_cells()) | {cell.cell_index()}


# The one cell named with the suffix, placed under the top cell
def one_cell(layout, cell, path, suffix, what):
    found = sorted((each for each in layout.each_cell() if each.name.endswith(suffix)),
                   key=lambda each: each.name)
    if not found:
        raise RuleError(f"{path} has no {what} cell (*{suffix})")
    if len(found) > 1:
        names = " ".join(each.name for each in found)
        raise RuleError(f"{path} has {len(found)} {what} cells ({names})")
    if found[0].cell_index() not in placed(cell):
        raise RuleError(f"{what} {found[0].name} not placed in {cell.name}")
    return found[0]


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Flat connectivity from poly to met4. The MIM top plate (capm) lies between
# met3 and met4, so via3 over capm joins capm to met4 and never to met3.
def extract(layout, cell):
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)

    def conductor(region, name):
        l2n.register(region, name)
        l2n.connect(region)
        return region

    wires = {}
    for name, pair, label_pair, _ in WIRES:
        wire = conductor(wiring(layout, cell, name, pair), name)
        labels = flat_labels(layout, cell, label_pair)
        l2n.register(labels, name + "_label")
        l2n.connect(wire, labels)
        wires[name] = wire

    wires["capm"] = conductor(flat(layout, cell, CAPM), "capm")
    via3 = flat(layout, cell, VIA3)
    vias = [
        ("licon", flat(layout, cell, LICON), "poly", "li1"),
        ("mcon", flat(layout, cell, MCON), "li1", "met1"),
        ("via", flat(layout, cell, VIA), "met1", "met2"),
        ("via2", flat(layout, cell, VIA2), "met2", "met3"),
        ("via3", via3.not_overlapping(wires["capm"]), "met3", "met4"),
    ]
    for name, via, below, above in vias:
        conductor(via, name)
        l2n.connect(wires[below], via)
        l2n.connect(via, wires[above])
    plate_via = conductor(via3.overlapping(wires["capm"]), "via3_capm")
    l2n.connect(wires["capm"], plate_via)
    l2n.connect(plate_via, wires["met4"])

    l2n.extract_netlist()
    return l2n, l2n.netlist().circuit_by_name(cell.name), wires


def net_labels(net):
    return net.name.split(",") if net.name else []


def labelled_nets(circuit, label):
    if circuit is None:
        return []
    return [net for net in circuit.each_net() if label in net_labels(net)]


# Shapes of the nets on one wiring layer, or on all of them
def net_shapes(l2n, nets, wires, name=None):
    region = db.Region()
    for net in nets:
        for layer in ([wires[name]] if name else wires.values()):
            region += l2n.shapes_of_net(net, layer, True)
    return region.merged()


# Other labels on the nets, the first few named
def joined_labels(nets, label, named=6):
    joined = {each for net in nets for each in net_labels(net)}
    joined.discard(label)
    joined = sorted(joined)
    if len(joined) > named:
        return joined[:named] + [f"and {len(joined) - named} more"]
    return joined


# A point inside a polygon, for probing its net
def inside_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


# A code net is a net with a shape drawn in a cell named *_bit, *_shifter,
# *_delay or *_latch (at any depth), or a net labelled D0 to D7 or LOAD.
# The supply and reference rails run through those cells too, so a net
# labelled VDDA, VCCD, VSS, VREFH or VREFL is no code net unless it also
# carries a code label.
def code_nets(layout, cell, l2n, circuit, wires):
    below = placed(cell)
    cells = [each for each in layout.each_cell()
             if each.name.endswith(CODE_SUFFIXES) and each.cell_index() in below]
    found = {}
    if cells:
        for name, pair, _, _ in WIRES:
            for polygon in wiring(layout, cell, name, pair, cells).each_merged():
                net = l2n.probe_net(wires[name], inside_point(polygon))
                if net is not None:
                    found[net.cluster_id] = net
    for net in circuit.each_net() if circuit is not None else []:
        if CODE_PORTS & set(net_labels(net)):
            found[net.cluster_id] = net

    nets = []
    for net in found.values():
        labels = set(net_labels(net))
        if CODE_PORTS & labels or not SUPPLIES & labels:
            nets.append(net)
    return sorted(nets, key=lambda net: net.cluster_id)


def net_title(net):
    return f"net {net.name}" if net.name else f"unlabelled net {net.expanded_name()}"


# ------------------------------------------------------------------------------
# Rules 1 and 2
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


# ------------------------------------------------------------------------------
# Rule 3
# ------------------------------------------------------------------------------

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


# Long edges of VOUT on one bus layer: strangers in the band beside them,
# and the parts with no VREFL of the same layer in the band
def bus_layer(l2n, outputs, shields, wires, name, dbu):
    line = net_shapes(l2n, outputs, wires, name)
    shield = net_shapes(l2n, shields, wires, name)
    others = wires[name] - line - shield

    reach = round(SHIELD_REACH / dbu)
    limit = round(END_LENGTH / dbu)
    edges = [edge for edge in line.edges().each() if edge.length() > limit]

    strangers = []
    gaps = []
    for edge in edges:
        band = db.Edges(edge).extended_out(reach)
        strangers.extend((others & band).each())
        parts = uncovered(edge, (shield & band).each())
        if parts:
            ends = [edge_point(edge, step) for part in parts for step in part]
            first = min(ends, key=lambda point: (point.x, point.y))
            span = edge.d().sq_length()
            missing = sum(high - low for low, high in parts) * edge.length() / span
            gaps.append((first, missing, edge.length(), name))
    return edges, strangers, gaps


# Every long edge of the output bus, VOUT on metal 3 in the core and on
# metal 2 on to the pin, needs VREFL of its own layer beside it over its
# whole length and no other net within the band.
def output_shield(l2n, circuit, wires, cell, dbu, pin):
    outputs = labelled_nets(circuit, OUTPUT)
    joined = joined_labels(outputs, OUTPUT)
    if joined:
        return False, f"net {OUTPUT} joined to {' '.join(joined)}"
    if len(outputs) > 1:
        return False, f"net {OUTPUT} in {len(outputs)} pieces"

    shields = labelled_nets(circuit, SHIELD)
    joined = joined_labels(shields, SHIELD)
    if joined:
        return False, f"net {SHIELD} joined to {' '.join(joined)}"
    if pin and OUTPUT not in own_labels(cell.layout(), cell, PIN_LABEL):
        return False, f"no {OUTPUT} pin (metal 2 label) in {cell.name}"

    titles = {name: title for name, _, _, title in WIRES}
    edges = {}
    strangers = []
    gaps = []
    for name in BUS:
        edges[name], near, open_parts = bus_layer(l2n, outputs, shields, wires, name, dbu)
        strangers.extend((polygon, name) for polygon in near)
        gaps.extend(open_parts)

    if strangers:
        stranger, name = min(strangers, key=lambda item: corner(item[0]))
        net = l2n.probe_net(wires[name], inside_point(stranger))
        what = f"net {net.name}" if net is not None and net.name else f"unlabelled {titles[name]}"
        return False, f"{what} beside {OUTPUT} {titles[name]} at {where(stranger, dbu)} um"
    if not shields:
        return False, f"no net {SHIELD} in {cell.name}"
    if gaps:
        first, missing, length, name = min(gaps, key=lambda gap: (gap[0].x, gap[0].y))
        amount = f"{microns(missing, dbu)} of {microns(length, dbu)} um"
        if len(gaps) == 1:
            return False, (f"{OUTPUT} {titles[name]} edge at {point_at(first, dbu)} um "
                           f"unshielded over {amount}")
        total = sum(len(found) for found in edges.values())
        return False, (f"{len(gaps)} of {total} {OUTPUT} edges unshielded, first on "
                       f"{titles[name]} at {point_at(first, dbu)} um over {amount}")

    stretches = []
    for name, found in edges.items():
        if not found:
            continue
        length = microns(sum(edge.length() for edge in found), dbu)
        if stretches:
            stretches.append(f"{len(found)} of {titles[name]} over {length} um")
        else:
            stretches.append(f"{plural(len(found), 'edge')} of {OUTPUT} {titles[name]} "
                             f"over {length} um")
    return True, f"{' and '.join(stretches)} shielded on {SHIELD}"


# ------------------------------------------------------------------------------
# Rule 4
# ------------------------------------------------------------------------------

# Names of the victims that a small box at the middle of an edge touches
def victims_at(edges, victims):
    names = set()
    for edge in edges:
        middle = db.Box(edge.p1, edge.p2).center()
        probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
        names.update(name for name, region in victims if not (region & probe).is_empty())
    return " and ".join(sorted(names)) if names else "a victim"


# Edge pairs closer than the clearance and pieces lying over a victim, as
# (distance, 0 for an overlap, lowest-left point, victim edge). An overlap
# is named before the edges that cross it.
def near_places(aggressor, victim, clearance):
    places = []
    pairs = aggressor.separation_check(victim, clearance, False, db.Region.Euclidian,
                                       None, None, None, False)
    for pair in pairs.each():
        low = min((pair.first.p1, pair.first.p2), key=lambda point: (point.x, point.y))
        places.append((pair.distance(), 1, low, pair.second))
    for polygon in (aggressor & victim).each():
        box = polygon.bbox()
        places.append((0, 0, db.Point(box.left, box.bottom), db.Edge(box.p1, box.p2)))
    return places


# Unshielded parallel runs along the aggressor's edges, as (length,
# lowest-left point, victim edges). The parts of a run that face the victim
# across VREFL of any layer are shielded; the rest along one edge line is
# joined into runs.
def parallel_runs(aggressor, victim, shield, reach):
    pairs = aggressor.separation_check(victim, reach, False, db.Region.Projection,
                                       None, None, None, True)
    lines = {}
    for pair in pairs.each():
        edge = pair.first
        length = edge.length()
        if length == 0:
            continue
        unit_x, unit_y = edge.dx() / length, edge.dy() / length
        offset = round(unit_x * edge.p1.y - unit_y * edge.p1.x, 3)
        key = (round(unit_x, 9), round(unit_y, 9), offset)
        start = unit_x * edge.p1.x + unit_y * edge.p1.y

        gap = db.Region(pair.polygon(0))
        blocked = (shield & gap).each() if not shield.is_empty() else []
        span = edge.d().sq_length()
        for low, high in uncovered(edge, blocked):
            lines.setdefault(key, []).append(
                (start + length * low / span, start + length * high / span,
                 edge_point(edge, low), edge_point(edge, high), pair.second))

    runs = []
    for pieces in lines.values():
        pieces.sort(key=lambda piece: piece[0])
        current = None
        for low, high, one, other, victim_edge in pieces:
            points = [one, other]
            if current is not None and low <= current[1]:
                current[1] = max(current[1], high)
                current[2].extend(points)
                current[3].append(victim_edge)
                continue
            if current is not None:
                runs.append(current)
            current = [low, high, points, [victim_edge]]
        if current is not None:
            runs.append(current)
    return [(high - low, min(points, key=lambda point: (point.x, point.y)), victim_edges)
            for low, high, points, victim_edges in runs]


# No code net within CLEARANCE of the string, the switch array or VOUT on
# any wiring layer, and none beside them within REACH over more than RUN
# without VREFL between. Every layer counts as one plane, so a code net
# crossing a victim on another layer is 0 um from it.
def code_spacing(l2n, circuit, wires, nets, victims, dbu):
    victim = db.Region()
    for _, region in victims:
        victim += region
    victim.merge()
    shield = net_shapes(l2n, labelled_nets(circuit, SHIELD), wires)

    clearance = round(CLEARANCE / dbu)
    reach = round(REACH / dbu)
    longest = round(RUN / dbu)
    window = victim.bbox().enlarged(reach, reach)

    near = []
    runs = []
    for net in nets:
        aggressor = net_shapes(l2n, [net], wires)
        if aggressor.is_empty() or not aggressor.bbox().overlaps(window):
            continue
        places = near_places(aggressor, victim, clearance)
        if places:
            distance, _, low, victim_edge = min(
                places, key=lambda place: (place[0], place[1], place[2].x, place[2].y))
            near.append((distance, low, victim_edge, net))
        found = [run for run in parallel_runs(aggressor, victim, shield, reach)
                 if run[0] > longest]
        if found:
            length, low, victim_edges = max(found, key=lambda run: (run[0], -run[1].x, -run[1].y))
            runs.append((length, low, victim_edges, net))

    failing = {item[3].cluster_id for item in near + runs}
    if near:
        distance, low, victim_edge, net = min(near, key=lambda item: (item[0], item[1].x, item[1].y))
        detail = (f"{net_title(net)} {microns(distance, dbu)} um from "
                  f"{victims_at([victim_edge], victims)} at {point_at(low, dbu)} um")
    elif runs:
        length, low, victim_edges, net = max(runs, key=lambda item: (item[0], -item[1].x, -item[1].y))
        detail = (f"{net_title(net)} runs {microns(length, dbu)} um unshielded within "
                  f"{microns(reach, dbu)} um of {victims_at(victim_edges, victims)} "
                  f"from {point_at(low, dbu)} um")
    else:
        names = [name for name, _ in victims]
        names = ", ".join(names[:-1]) + " and " + names[-1]
        return True, (f"{plural(len(nets), 'code net')} {microns(clearance, dbu)} um clear of "
                      f"{names}, no unshielded run over {microns(longest, dbu)} um "
                      f"within {microns(reach, dbu)} um")
    if len(failing) > 1:
        return False, f"{len(failing)} code nets fail, worst {detail}"
    return False, detail


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

# An analog core (a cell named *_core) holds no code path and no VOUT pin,
# so it is checked on rules 1 to 3 alone; any other top cell on all four.
def check(path, top_name):
    layout, cell = load(path, top_name)
    dbu = layout.dbu
    whole = not cell.name.endswith(CORE_SUFFIX)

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
    array = one_cell(layout, cell, path, SWITCH_SUFFIX, "switch array")
    gates = flat(layout, cell, POLY, [array]) & flat(layout, cell, DIFF, [array])
    switches = gates.overlapping(layer(HVI)).overlapping(layer(NSDM))
    if switches.is_empty():
        raise RuleError(f"no switch gates (thick-oxide NMOS) in {array.name}")
    string = one_cell(layout, cell, path, STRING_SUFFIX, "string") if whole else None

    # output line
    l2n, circuit, wires = extract(layout, cell)
    outputs = labelled_nets(circuit, OUTPUT)
    if net_shapes(l2n, outputs, wires, "met3").is_empty():
        raise RuleError(f"no {OUTPUT} metal 3 (70/20) in {cell.name}")

    results = [
        ("rule 1 guard_ring", guard_ring(ptap, dnwell, dbu)),
        ("rule 2 dnwell_cover", dnwell_cover(switches, dnwell, dbu)),
        ("rule 3 output_shield",
         output_shield(l2n, circuit, wires, cell, dbu, whole)),
    ]

    if whole:
        nets = code_nets(layout, cell, l2n, circuit, wires)
        if not nets:
            raise RuleError(f"no code nets (cells *{', *'.join(CODE_SUFFIXES)} "
                            f"or labels D0 to D7, LOAD) in {cell.name}")
        victims = []
        for each in (string, array):
            region = db.Region()
            for name, pair, _, _ in WIRES:
                region += flat(layout, cell, pair, [each])
            victims.append((each.name, region.merged()))
        victims.append((OUTPUT, net_shapes(l2n, outputs, wires)))
        results.append(("rule 4 code_spacing",
                        code_spacing(l2n, circuit, wires, nets, victims, dbu)))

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
