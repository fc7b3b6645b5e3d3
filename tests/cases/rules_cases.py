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
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)

MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)

GRID = 0.005

# deep n-well square, ring spacing and width, implant enclosure of the tap, um
WELL       = 20.0
RING_SPACE = 3.0
RING_WIDTH = 0.8
IMPLANT    = 0.125

# switch array origin in the top cell, um
ARRAY_X = 2.0
ARRAY_Y = 1.0

# output line above the ring and its shields, um
LINE_X       = 0.0
LINE_Y       = 30.0
LINE_LENGTH  = 20.0
LINE_WIDTH   = 0.6
SHIELD_SPACE = 0.3
SHIELD_WIDTH = 0.5


class Case:
    def __init__(self, top="rdac8_core", array="rdac8_switches"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.array = None
        if array is not None:
            self.array = self.layout.create_cell(array)
            self.place(self.array, ARRAY_X, ARRAY_Y)
        self.devices = {}

    def box(self, cell, pair, left, bottom, right, top):
        layer = self.layout.layer(*pair)
        cell.shapes(layer).insert(db.DBox(left, bottom, right, top))

    def draw(self, pair, left, bottom, right, top):
        self.box(self.top, pair, left, bottom, right, top)

    def label(self, pair, name, x, y):
        layer = self.layout.layer(*pair)
        self.top.shapes(layer).insert(db.DText(name, x, y))

    # 0.5 by 0.5 um gate centred on the origin
    def device(self, name, implant, thick):
        if name in self.devices:
            return self.devices[name]
        cell = self.layout.create_cell(name)
        self.box(cell, DIFF, -0.55, -0.25, 0.55, 0.25)
        self.box(cell, POLY, -0.25, -0.38, 0.25, 0.38)
        self.box(cell, implant, -0.675, -0.375, 0.675, 0.375)
        if thick:
            self.box(cell, HVI, -0.75, -0.6, 0.75, 0.6)
        self.devices[name] = cell
        return cell

    def place(self, cell, x, y, parent=None):
        parent = self.top if parent is None else parent
        transform = db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)))
        parent.insert(transform)

    def thick_nmos(self):
        return self.device("nfet_g5v0d10v5", NSDM, True)

    # x and y are top cell positions
    def add_switch(self, x, y):
        self.place(self.thick_nmos(), x - ARRAY_X, y - ARRAY_Y, self.array)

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

    # VOUT line with shields below and above, joined by a bar past the
    # right end; the shield label goes on the bar unless shield_label is None.
    def add_output(self, shield_net="VREFL", space=SHIELD_SPACE, lower=True,
                   upper=True, upper_cut=None, shield_label=MET3_LABEL,
                   line_label=True):
        left = LINE_X
        right = LINE_X + LINE_LENGTH
        top = LINE_Y + LINE_WIDTH
        self.draw(MET3, left, LINE_Y, right, top)
        if line_label:
            self.label(MET3_LABEL, "VOUT", left + LINE_LENGTH / 2, LINE_Y + LINE_WIDTH / 2)
        if not (lower or upper):
            return

        outer_right = right + space + SHIELD_WIDTH
        lower_top = LINE_Y - space
        upper_bottom = top + space
        upper_top = upper_bottom + SHIELD_WIDTH
        if lower:
            self.draw(MET3, left, lower_top - SHIELD_WIDTH, outer_right, lower_top)
        if upper and upper_cut is None:
            self.draw(MET3, left, upper_bottom, outer_right, upper_top)
        elif upper:
            self.draw(MET3, left, upper_bottom, upper_cut, upper_top)
            self.draw(MET3, upper_cut + GRID, upper_bottom, outer_right, upper_top)
        self.draw(MET3, right + space, lower_top, outer_right, upper_bottom)

        self.bar = (right + space + SHIELD_WIDTH / 2, LINE_Y + LINE_WIDTH / 2)
        self.upper = (upper_bottom, upper_top)
        if shield_label is not None:
            self.label(shield_label, shield_net, *self.bar)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def closed(x=WELL / 2, y=WELL / 2):
    case = Case()
    case.add_well()
    case.add_ring()
    case.add_switch(x, y)
    case.add_output()
    return case


# ------------------------------------------------------------------------------
# Ring and deep n-well cases
# ------------------------------------------------------------------------------

def write_well_cases(folder):
    closed().write(folder, "pass")

    # gate edge on the deep n-well edge
    closed(x=WELL - 0.25).write(folder, "gate_edge")

    # thin-oxide NMOS and thick-oxide PMOS outside the ring
    case = closed()
    case.place(case.device("nfet_01v8", NSDM, False), 30, 10)
    case.place(case.device("pfet_g5v0d10v5", PSDM, True), 30, 14)
    case.write(folder, "other_devices")

    # thick-oxide NMOS outside the array, in the top cell and in a logic cell
    case = closed()
    case.place(case.thick_nmos(), 30, 10)
    logic = case.layout.create_cell("rdac8_logic")
    case.place(case.thick_nmos(), 0, 0, logic)
    case.place(case.thick_nmos(), 2, 0, logic)
    case.place(logic, 30, 14)
    case.write(folder, "logic_outside")

    for name, cut in (("ring_gap", "tap"), ("psdm_gap", "psdm")):
        case = Case()
        case.add_well()
        case.add_ring(**{cut + "_cut": WELL / 2})
        case.add_switch(WELL / 2, WELL / 2)
        case.add_output()
        case.write(folder, name)

    case = Case()
    case.add_well()
    case.add_ring(corner_only=True)
    case.add_switch(WELL / 2, WELL / 2)
    case.add_output()
    case.write(folder, "ring_corner")

    closed(x=WELL - 0.25 + GRID).write(folder, "gate_outside")

    case = closed()
    case.add_switch(0.25 - GRID, WELL / 2)
    case.add_switch(WELL - 0.25 + GRID, WELL / 2)
    case.write(folder, "gates_outside")

    # one of a row of four switches a grid step out
    case = Case()
    case.add_well()
    case.add_ring()
    for x in (WELL / 2 - 3, WELL / 2 - 1, WELL / 2 + 1):
        case.add_switch(x, WELL - 2)
    case.add_switch(WELL / 2 + 3, WELL - 0.25 + GRID)
    case.add_output()
    case.write(folder, "row_outside")

    # second placement of the array beside the well
    case = closed()
    case.place(case.array, ARRAY_X + WELL, ARRAY_Y)
    case.write(folder, "array_twice")

    case = Case()
    case.add_well()
    case.add_switch(WELL / 2, WELL / 2)
    case.add_output()
    case.write(folder, "no_ptap")

    case = Case()
    case.add_ring()
    case.add_switch(WELL / 2, WELL / 2)
    case.add_output()
    case.write(folder, "no_dnwell")

    case = Case()
    case.add_well()
    case.add_ring()
    case.place(case.device("nfet_01v8", NSDM, False), 0, 0, case.array)
    case.add_output()
    case.write(folder, "no_switch")

    # thick-oxide NMOS only in the top cell
    case = Case()
    case.add_well()
    case.add_ring()
    case.place(case.thick_nmos(), WELL / 2, WELL / 2)
    case.add_output()
    case.write(folder, "array_empty")

    case = Case(array=None)
    case.add_well()
    case.add_ring()
    case.place(case.thick_nmos(), WELL / 2, WELL / 2)
    case.add_output()
    case.write(folder, "no_array")

    case = closed()
    spare = case.layout.create_cell("spare_switches")
    case.place(case.thick_nmos(), 0, 0, spare)
    case.place(spare, WELL / 2, 5)
    case.write(folder, "two_arrays")

    # array placed in a second top cell only
    case = Case(array=None)
    case.add_well()
    case.add_ring()
    case.add_output()
    spare = case.layout.create_cell("spare")
    case.array = case.layout.create_cell("rdac8_switches")
    case.place(case.array, ARRAY_X, ARRAY_Y, spare)
    case.add_switch(WELL / 2, WELL / 2)
    case.write(folder, "array_apart")

    case = closed()
    spare = case.layout.create_cell("spare")
    case.box(spare, TAP, 0, 0, 1, 1)
    case.write(folder, "two_tops")


# ------------------------------------------------------------------------------
# Output shield cases
# ------------------------------------------------------------------------------

def shielded(**options):
    case = Case()
    case.add_well()
    case.add_ring()
    case.add_switch(WELL / 2, WELL / 2)
    case.add_output(**options)
    return case


def write_shield_cases(folder):
    # cut-off piece of the upper shield labelled on its own
    case = shielded(upper_cut=LINE_X + LINE_LENGTH / 2)
    case.label(MET3_LABEL, "VREFL", LINE_X + 1, sum(case.upper) / 2)
    case.write(folder, "shield_gap")

    # cut-off piece left unlabelled
    shielded(upper_cut=LINE_X + LINE_LENGTH / 2).write(folder, "shield_apart")

    shielded(shield_net="VSS").write(folder, "shield_vss")
    shielded(upper=False).write(folder, "shield_one_side")
    shielded(lower=False, upper=False).write(folder, "no_vrefl")

    # line end bridged to the shield bar
    case = shielded()
    right = LINE_X + LINE_LENGTH
    case.draw(MET3, right, LINE_Y + 0.1, right + SHIELD_SPACE, LINE_Y + 0.5)
    case.write(folder, "output_short")

    # C1 metal 3 between the line and a shield set back
    case = shielded(space=0.9)
    bottom = LINE_Y + LINE_WIDTH + 0.3
    case.draw(MET3, 8, bottom, 12, bottom + 0.3)
    case.label(MET3_LABEL, "C1", 10, bottom + 0.15)
    case.write(folder, "shield_stranger")

    # shield labelled on a met2 stub through via2
    case = shielded(shield_label=None)
    x, y = case.bar
    case.draw(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    case.draw(MET2, x - 0.2, y - 0.2, x + 3, y + 0.2)
    case.label(MET2_LABEL, "VREFL", x + 2.5, y)
    case.write(folder, "shield_met2")

    # MIM left of the line: VREFL bottom plate, VOUT on capm and met4,
    # met4 down to the line through via3 beside the plate
    case = shielded(line_label=False)
    middle = LINE_Y + LINE_WIDTH / 2
    case.draw(MET3, -10, middle - 3, -4, middle + 3)
    case.label(MET3_LABEL, "VREFL", -9.5, middle)
    case.draw(CAPM, -9, middle - 2, -5, middle + 2)
    case.draw(VIA3, -7.1, middle - 0.1, -6.9, middle + 0.1)
    case.draw(MET4, -8, middle - 0.3, LINE_X + 0.5, middle + 0.3)
    case.draw(VIA3, LINE_X + 0.15, middle - 0.1, LINE_X + 0.35, middle + 0.1)
    case.label(MET4_LABEL, "VOUT", -7, middle)
    case.write(folder, "shield_mim")

    case = Case()
    case.add_well()
    case.add_ring()
    case.add_switch(WELL / 2, WELL / 2)
    case.write(folder, "no_vout")


def write_cases(folder):
    # imported here, as rules_top_cases imports this module; no bytecode is
    # left in the source tree
    sys.dont_write_bytecode = True
    from rules_top_cases import write_top_cases

    write_well_cases(folder)
    write_shield_cases(folder)
    write_top_cases(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        print("usage: rules_cases.py FOLDER (an existing folder)", file=sys.stderr)
        sys.exit(2)
    write_cases(sys.argv[1])
