# ------------------------------------------------------------------------------
# rules_cases.py     GDS cases of the rdac8 layout rules
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

DNWELL = (64, 18)
TAP    = (65, 44)
PSDM   = (94, 20)
DIFF   = (65, 20)
POLY   = (66, 20)
NSDM   = (93, 44)
HVI    = (75, 20)

GRID = 0.005

# deep n-well square, ring spacing and width, implant enclosure of the tap, um
WELL       = 20.0
RING_SPACE = 3.0
RING_WIDTH = 0.8
IMPLANT    = 0.125


class Case:
    def __init__(self, top="rdac8_core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.switch = None

    def box(self, cell, pair, left, bottom, right, top):
        layer = self.layout.layer(*pair)
        cell.shapes(layer).insert(db.DBox(left, bottom, right, top))

    def draw(self, pair, left, bottom, right, top):
        self.box(self.top, pair, left, bottom, right, top)

    # 0.5 by 0.5 um gate centred on the origin
    def device(self, name, implant, thick):
        cell = self.layout.create_cell(name)
        self.box(cell, DIFF, -0.55, -0.25, 0.55, 0.25)
        self.box(cell, POLY, -0.25, -0.38, 0.25, 0.38)
        self.box(cell, implant, -0.675, -0.375, 0.675, 0.375)
        if thick:
            self.box(cell, HVI, -0.75, -0.6, 0.75, 0.6)
        return cell

    def place(self, cell, x, y):
        transform = db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)))
        self.top.insert(transform)

    def add_switch(self, x, y):
        if self.switch is None:
            self.switch = self.device("nfet_g5v0d10v5", NSDM, True)
        self.place(self.switch, x, y)

    def add_well(self):
        self.draw(DNWELL, 0, 0, WELL, WELL)

    # Four bars each of tap and psdm; cut takes away a band of one bar.
    def add_ring(self, tap_cut=None, psdm_cut=None, corner_only=False):
        inner = -RING_SPACE
        outer = inner - RING_WIDTH
        far = WELL + RING_SPACE
        bars = [
            (outer, outer, far + RING_WIDTH, inner),
            (outer, far, far + RING_WIDTH, far + RING_WIDTH),
            (outer, inner, inner, far),
            (far, inner, far + RING_WIDTH, far),
        ]
        if corner_only:
            bars[1] = (outer, far, far, far + RING_WIDTH)
        self.add_bars(TAP, bars, tap_cut)

        implant = [
            (left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
            for left, bottom, right, top in bars
        ]
        self.add_bars(PSDM, implant, psdm_cut)

    def add_bars(self, pair, bars, cut):
        for number, (left, bottom, right, top) in enumerate(bars):
            if cut is not None and number == 3:
                self.draw(pair, left, bottom, right, cut)
                self.draw(pair, left, cut + GRID, right, top)
            else:
                self.draw(pair, left, bottom, right, top)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def closed(x=WELL / 2, y=WELL / 2):
    case = Case()
    case.add_well()
    case.add_ring()
    case.add_switch(x, y)
    return case


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def write_cases(folder):
    closed().write(folder, "pass")

    # gate edge on the deep n-well edge
    closed(x=WELL - 0.25).write(folder, "gate_edge")

    # thin-oxide NMOS and thick-oxide PMOS outside the ring
    case = closed()
    case.place(case.device("nfet_01v8", NSDM, False), 30, 10)
    case.place(case.device("pfet_g5v0d10v5", PSDM, True), 30, 14)
    case.write(folder, "other_devices")

    for name, cut in (("ring_gap", "tap"), ("psdm_gap", "psdm")):
        case = Case()
        case.add_well()
        case.add_ring(**{cut + "_cut": WELL / 2})
        case.add_switch(WELL / 2, WELL / 2)
        case.write(folder, name)

    case = Case()
    case.add_well()
    case.add_ring(corner_only=True)
    case.add_switch(WELL / 2, WELL / 2)
    case.write(folder, "ring_corner")

    closed(x=WELL - 0.25 + GRID).write(folder, "gate_outside")

    case = closed()
    case.add_switch(0.25 - GRID, WELL / 2)
    case.add_switch(WELL - 0.25 + GRID, WELL / 2)
    case.write(folder, "gates_outside")

    case = Case()
    case.add_well()
    case.add_switch(WELL / 2, WELL / 2)
    case.write(folder, "no_ptap")

    case = Case()
    case.add_ring()
    case.add_switch(WELL / 2, WELL / 2)
    case.write(folder, "no_dnwell")

    case = Case()
    case.add_well()
    case.add_ring()
    case.write(folder, "no_switch")

    case = closed()
    spare = case.layout.create_cell("spare")
    case.box(spare, TAP, 0, 0, 1, 1)
    case.write(folder, "two_tops")


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        print("usage: rules_cases.py FOLDER (an existing folder)", file=sys.stderr)
        sys.exit(2)
    write_cases(sys.argv[1])
