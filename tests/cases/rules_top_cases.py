# ------------------------------------------------------------------------------
# rules_top_cases.py     GDS cases of the rdac8 top-cell layout rules
# ------------------------------------------------------------------------------

import klayout.db as db

from rules_cases import (Case, WELL, ARRAY_X, ARRAY_Y, LINE_Y, LINE_WIDTH,
                         SHIELD_SPACE, SHIELD_WIDTH, GRID, POLY, MET2, MET3,
                         VIA2, MET2_LABEL, MET3_LABEL)

MET1       = (68, 20)
MET1_LABEL = (68, 5)

# metal 2 route from the left end of the core's metal 3 line to the pin, um
ROUTE_LEFT  = -30.0
ROUTE_RIGHT = 0.6
SHIELD_END  = 1.0

# string column left of the ring, um
STRING = (-14.0, 0.0, -8.0, 20.0)

# metal 1 strap of the switch array, top cell position, um
STRAP = (2.0, 17.0, 18.0, 17.5)

# code wires beside the route start here, um
WIRE_LEFT = -25.0


class TopCase:
    def __init__(self, string=True, code=True, **output):
        self.core = Case()
        self.core.add_well()
        self.core.add_ring()
        self.core.add_switch(WELL / 2, WELL / 2)
        self.core.add_output(**output)
        self.layout = self.core.layout
        left, bottom, right, top = STRAP
        self.core.box(self.core.array, MET1, left - ARRAY_X, bottom - ARRAY_Y,
                      right - ARRAY_X, top - ARRAY_Y)
        if string:
            cell = self.layout.create_cell("rdac8_string")
            self.core.box(cell, POLY, *STRING)
            self.core.place(cell, 0, 0)

        self.top = self.layout.create_cell("rdac8")
        self.core.place(self.core.top, 0, 0, self.top)
        self.strip = self.layout.create_cell("rdac8_strip")
        self.core.place(self.strip, 0, 0, self.top)
        self.bit = self.layout.create_cell("rdac8_bit")
        self.core.place(self.bit, 0, 0, self.strip)
        self.code = {}

        # shifter input far from every victim
        if code:
            self.wire("shifter", MET1, "IN", 40, 40, 45, 40.5)

    def draw(self, pair, left, bottom, right, top):
        self.core.box(self.top, pair, left, bottom, right, top)

    def label(self, pair, name, x, y):
        self.top.shapes(self.layout.layer(*pair)).insert(db.DText(name, x, y))

    # Wire in a code cell of the bit slice, labelled with name inside it
    def wire(self, kind, pair, name, left, bottom, right, top):
        if kind not in self.code:
            cell = self.layout.create_cell("rdac8_" + kind)
            self.core.place(cell, 0, 0, self.bit)
            self.code[kind] = cell
        cell = self.code[kind]
        self.core.box(cell, pair, left, bottom, right, top)
        label = (pair[0], 5)
        cell.shapes(self.layout.layer(*label)).insert(
            db.DText(name, (left + right) / 2, (bottom + top) / 2))

    # Metal 2 line on from the core's metal 3 line, with metal 2 shields
    # and a metal 1 plane on VREFL; the plane reaches only under the line
    # on a side without a shield.
    def add_route(self, lower=True, upper=True, shield_net="VREFL", pin=True,
                  cut=None, shield_labels=("VREFL",), lower_end=SHIELD_END):
        line_top = LINE_Y + LINE_WIDTH
        middle = LINE_Y + LINE_WIDTH / 2
        self.draw(VIA2, 0.2, middle - 0.1, 0.4, middle + 0.1)
        if cut is None:
            self.draw(MET2, ROUTE_LEFT, LINE_Y, ROUTE_RIGHT, line_top)
        else:
            self.draw(MET2, ROUTE_LEFT, LINE_Y, cut, line_top)
            self.draw(MET2, cut + GRID, LINE_Y, ROUTE_RIGHT, line_top)
        if pin:
            self.label(MET2_LABEL, "VOUT", ROUTE_LEFT + 0.3, middle)

        lower_top = LINE_Y - SHIELD_SPACE
        lower_bottom = lower_top - SHIELD_WIDTH
        upper_bottom = line_top + SHIELD_SPACE
        upper_top = upper_bottom + SHIELD_WIDTH
        shields = []
        if lower:
            shields.append((lower_bottom, lower_top, lower_end))
        if upper:
            shields.append((upper_bottom, upper_top, SHIELD_END))
        for bottom, top, end in shields:
            self.draw(MET2, ROUTE_LEFT, bottom, end, top)
            for name in shield_labels if shield_net == "VREFL" else (shield_net,):
                self.label(MET2_LABEL, name, ROUTE_LEFT + 0.2, (bottom + top) / 2)

        plane_bottom = lower_bottom if lower else LINE_Y
        plane_top = upper_top if upper else line_top
        self.draw(MET1, ROUTE_LEFT, plane_bottom, SHIELD_END, plane_top)
        self.label(MET1_LABEL, "VREFL", ROUTE_LEFT + 0.2, (plane_bottom + plane_top) / 2)

    def write(self, folder, name):
        self.core.write(folder, name)


def routed(output=None, **options):
    case = TopCase(**(output or {}))
    case.add_route(**options)
    return case


# ------------------------------------------------------------------------------
# Output route cases
# ------------------------------------------------------------------------------

def write_route_cases(folder):
    routed().write(folder, "top_pass")
    routed(lower=False).write(folder, "top_shield_one_side")
    routed(shield_net="VSS").write(folder, "top_shield_vss")
    routed(shield_labels=("VREFL", "VSS")).write(folder, "top_shield_short")
    routed(pin=False).write(folder, "top_no_pin")
    routed(cut=-10).write(folder, "top_route_open")

    # gaps on both bus layers, either one lowest-left
    routed(output={"upper": False}, lower=False).write(folder, "top_gaps_metal2_first")
    routed(output={"upper": False}, lower_end=0.3).write(folder, "top_gaps_metal3_first")


# ------------------------------------------------------------------------------
# Code-net spacing cases
# ------------------------------------------------------------------------------

# Code wire above the route, space um from the bus, length um long
def above(case, space, length=10.0, kind="latch", name="Q", pair=MET1):
    bottom = LINE_Y + LINE_WIDTH + space
    case.wire(kind, pair, name, WIRE_LEFT, bottom, WIRE_LEFT + length, bottom + 0.5)


def write_spacing_cases(folder):
    for name, space in (("code_bus_199", 1.99), ("code_bus_200", 2.0)):
        case = routed()
        above(case, space)
        case.write(folder, name)

    # D3 drawn in the top cell, no code cell
    case = routed()
    bottom = LINE_Y + LINE_WIDTH + 1.99
    case.draw(MET1, WIRE_LEFT, bottom, WIRE_LEFT + 10, bottom + 0.5)
    case.label(MET1_LABEL, "D3", WIRE_LEFT + 5, bottom + 0.25)
    case.write(folder, "code_label_199")

    # VSS rail of a latch is no code net
    case = routed()
    above(case, 1.5, name="VSS")
    case.write(folder, "code_supply")

    # metal 3 across the metal 2 bus and its shields
    case = routed()
    case.wire("latch", MET3, "Q", -20, 25, -19.5, 35)
    case.write(folder, "code_cross")

    # two code nets near the bus, drawn in both orders
    for name, order in (("code_near_order", (1.5, 1.9)), ("code_near_reverse", (1.9, 1.5))):
        case = routed()
        for space in order:
            kind, label = ("latch", "Q") if space == 1.5 else ("delay", "OUT")
            left = -25.0 if space == 1.5 else -12.0
            bottom = LINE_Y + LINE_WIDTH + space
            case.wire(kind, MET1, label, left, bottom, left + 8, bottom + 0.5)
        case.write(folder, name)

    # runs 5 um from the bus with no shield on that side
    for name, length in (("code_run_4", 4.0), ("code_run_29", 2.9)):
        case = routed(upper=False)
        above(case, 5.0, length=length)
        case.write(folder, name)

    case = routed()
    above(case, 5.0, length=4.0)
    case.write(folder, "code_run_shielded")

    # a metal 3 wire between bus and run, on VREFL and on VSS
    for name, net in (("code_run_vrefl_wire", "VREFL"), ("code_run_vss_wire", "VSS")):
        case = routed(upper=False)
        above(case, 5.0, length=4.0)
        bottom = LINE_Y + LINE_WIDTH + 2.5
        case.draw(MET3, WIRE_LEFT - 2, bottom, WIRE_LEFT + 6, bottom + 0.5)
        case.label(MET3_LABEL, net, WIRE_LEFT - 1, bottom + 0.25)
        case.write(folder, name)

    # two runs, 5 and 4 um, drawn in both orders
    for name, order in (("code_runs_order", (5.0, 4.0)), ("code_runs_reverse", (4.0, 5.0))):
        case = routed(upper=False)
        for length in order:
            kind, label = ("latch", "Q") if length == 5.0 else ("delay", "OUT")
            left = -25.0 if length == 5.0 else -12.0
            bottom = LINE_Y + LINE_WIDTH + 5.0
            case.wire(kind, MET1, label, left, bottom, left + length, bottom + 0.5)
        case.write(folder, name)

    # runs 5 um above the strap of the switch array
    for name, length in (("code_array_run_4", 4.0), ("code_array_run_29", 2.9)):
        case = routed()
        bottom = STRAP[3] + 5.0
        case.wire("latch", MET1, "Q", 6, bottom, 6 + length, bottom + 0.5)
        case.write(folder, name)

    # metal 2 right of the string column
    for name, space in (("code_string_199", 1.99), ("code_string_200", 2.0)):
        case = routed()
        left = STRING[2] + space
        case.wire("latch", MET2, "Q", left, 5, left + 0.5, 6)
        case.write(folder, name)


# ------------------------------------------------------------------------------
# Incomplete top cells
# ------------------------------------------------------------------------------

def write_incomplete_cases(folder):
    case = TopCase(code=False)
    case.add_route()
    case.write(folder, "top_no_code")

    case = TopCase(string=False)
    case.add_route()
    case.write(folder, "top_no_string")


def write_top_cases(folder):
    write_route_cases(folder)
    write_spacing_cases(folder)
    write_incomplete_cases(folder)
