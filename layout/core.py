# ==============================================================================
# core.py    drawn cells of the sahbal core
# ==============================================================================
# Run with  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
# The kit's PCell library SG13_dev loads only inside KLayout's own interpreter.
# Every cell is drawn into a layout of its own and written to build/gds/CELL.gds.
# Units are um. Pass -rd cells=NAME,NAME to draw some cells only.

import os

import pya

LIBRARY = "SG13_dev"
OUTPUT  = "build/gds"

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Via3":      (49, 0),
}
PIN = 2


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Sheet:
    """One cell being drawn, with the kit's PCells cached by their parameters."""

    def __init__(self, layout, name, pcells):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = pcells

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose == 0 else purpose)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            variant = self.layout.create_cell(name, LIBRARY, dict(params))
            if variant is None:
                raise RuntimeError("PCell %s not found in %s" % (name, LIBRARY))
            self.pcells[key] = variant
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = pya.DTrans(rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def device(self, name, x, y, rotation=0, **params):
        return self.place(self.pcell(name, **params), x, y, rotation)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top,
                           vn_columns=columns, vn_rows=rows,
                           vt1_columns=columns, vt1_rows=rows)

    def pin(self, name, text, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        layer = self.layer(name, PIN)
        self.cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.cell.shapes(layer).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# ------------------------------------------------------------------------------
# decap: four 3.75 pF units, top plates on vx, bottom plates on vss
# ------------------------------------------------------------------------------

DECAP_SIDE  = 50.0
DECAP_PITCH = 54.0


def draw_decap(layout, pcells):
    sheet = Sheet(layout, "decap", pcells)
    side = "%gu" % DECAP_SIDE

    # 2 by 2 units
    for row in range(2):
        for column in range(2):
            sheet.device("cmim", column * DECAP_PITCH, row * DECAP_PITCH, w=side, l=side)

    # top plates joined on TopMetal1
    middle = DECAP_SIDE + (DECAP_PITCH - DECAP_SIDE) / 2
    span = DECAP_PITCH + DECAP_SIDE
    sheet.box("TopMetal1", DECAP_SIDE - 2, 10, DECAP_PITCH + 2, span - 10)
    sheet.box("TopMetal1", 10, DECAP_SIDE - 2, span - 10, DECAP_PITCH + 2)

    # bottom plates joined on Metal5 around the outside
    ring = 3.0
    sheet.box("Metal5", -0.6 - ring, -0.6 - ring, span + 0.6 + ring, -0.6)
    sheet.box("Metal5", -0.6 - ring, -0.6 - ring, -0.6, span + 0.6)
    sheet.box("Metal5", span + 0.6, -0.6 - ring, span + 0.6 + ring, span + 0.6)

    # substrate tie on vss, brought up to the ring
    tap_x, tap_y = middle - 0.5, -0.6 - ring - 2.5
    sheet.device("ptap1", tap_x, tap_y, w="1u", l="1u")
    sheet.box("Metal1", tap_x, tap_y, tap_x + 1, -0.6 - ring + 0.7)
    for offset in (-6.0, 0.0, 6.0):
        x = middle + offset
        sheet.box("Metal1", x - 0.5, tap_y + 0.2, x + 0.5, -0.6 - ring + 0.7)
        sheet.via("Metal1", "Metal5", x, -0.6 - ring + 0.35, 2, 2)
    sheet.box("Metal1", middle - 6.5, tap_y + 0.2, middle + 6.5, tap_y + 0.8)

    # ports
    sheet.pin("TopMetal1", "vx", middle - 4, middle - 4, middle + 4, middle + 4)
    sheet.pin("Metal5", "vss", -0.6 - ring, middle - 2, -0.6, middle + 2)
    return sheet.cell


# ------------------------------------------------------------------------------
# trim_array
# ------------------------------------------------------------------------------
# Unit cell, origin at its lower left: Metal1 vss rail along the bottom, room
# for five Metal3 bit tracks above it, RB lying across the cell, the switch at
# its right end and RA standing above the switch's drain, so node b is one
# short strip. The series cap sits over RA and reaches it from RA's top end.
# The caps run nearly the cell's width, so the top plates of a row join into
# one TopMetal1 strip and outn needs no straps of its own over bare substrate,
# whose fringe would load it.

UNIT_X  = 11.0
UNIT_Y  = 16.0
RAIL    = (0.0, 0.6)
TRACK_Y = [1.2, 2.0, 2.8, 3.6, 4.4]        # bit 0 .. 4
TRACK_W = 0.3

SWITCH = dict(w="1.5u", l="0.13u", ng="2")
RA     = dict(w="0.5u", l="5u")
RB     = dict(w="0.5u", l="6.5u")
CS     = dict(w="9.2u", l="5.4u")

MOS    = (8.8, 6.2)                         # Activ lower left
RB_END = (8.0, 5.3)                         # RB's right body end, lying along x
RA_LOW = (MOS[0] + 0.41, MOS[1] + 2.3)      # RA body lower left, standing
CS_LOW = (0.9, 8.4)                         # MIM lower left
TAP    = (4.5, 0.0)
STRAP  = (10.3, 10.7)                       # dummy's tie to the rail

RA_LENGTH = 5.0
RB_LENGTH = 6.5
GATE_X    = MOS[0] - 0.5

# Common centroid in 4 by 8: every bit's units are placed in pairs that are
# point-symmetric about the array's centre. Bit 0 has one unit, so its pair
# holds the always-off unit (O). Rows are listed from the bottom.
PLAN = [
    "43424343",
    "42401434",
    "4341O424",
    "34342434",
]


def check_plan():
    rows, columns = len(PLAN), len(PLAN[0])
    counts = {}
    for row in range(rows):
        for column in range(columns):
            mark = PLAN[row][column]
            counts[mark] = counts.get(mark, 0) + 1
            twin = PLAN[rows - 1 - row][columns - 1 - column]
            if twin != mark and {mark, twin} != {"0", "O"}:
                raise ValueError("plan is not point-symmetric at row %d column %d" % (row, column))
    if counts != {"0": 1, "1": 2, "2": 4, "3": 8, "4": 16, "O": 1}:
        raise ValueError("plan holds the wrong unit counts: %s" % counts)


def unit_body(sheet):
    """Devices and wiring shared by the units and the dummies."""
    x, y = MOS
    sheet.box("Metal1", 0, RAIL[0], UNIT_X, RAIL[1])
    sheet.device("ptap1", TAP[0], TAP[1], w="1u", l="1u")

    # switch, gate strap above with its contact left of the sources
    sheet.device("nmos", x, y, **SWITCH)
    sheet.box("GatPoly", x - 0.75, y + 0.93, x + 0.98, y + 1.25)
    sheet.device("via_stack", GATE_X, y + 1.09, b_layer="GatPoly", t_layer="Metal1",
                 vn_columns=1, vn_rows=1)
    sheet.box("Metal1", GATE_X - 0.2, y + 0.89, GATE_X + 0.2, y + 1.29)
    sheet.via("Metal1", "Metal2", GATE_X, y + 1.09)

    # sources (node c) joined below, over to RB's right end
    sheet.box("Metal1", x + 0.07, y - 0.6, x + 0.23, y + 0.1)
    sheet.box("Metal1", x + 1.09, y - 0.6, x + 1.25, y + 0.1)
    sheet.box("Metal1", RB_END[0] + 0.13, y - 0.6, x + 1.25, y - 0.3)

    # RB lying along x, left end down to the rail
    sheet.device("rppd", RB_END[0], RB_END[1], rotation=1, **RB)
    left = RB_END[0] - RB_LENGTH
    sheet.box("Metal1", left - 0.43, RAIL[1] - 0.2, left - 0.13, RB_END[1] + 0.48)

    # drain (node b) straight up into RA's lower end
    sheet.device("rppd", RA_LOW[0], RA_LOW[1], **RA)
    sheet.box("Metal1", x + 0.58, y + 0.6, x + 0.74, RA_LOW[1] - 0.2)


def draw_trim_unit(layout, pcells, name, bit):
    """One unit. bit is 0..4 for a trim bit, "O" for the always-off unit."""
    sheet = Sheet(layout, name, pcells)
    unit_body(sheet)

    # gate down to its bit track, or to the rail for the always-off unit
    top = MOS[1] + 1.2
    if bit == "O":
        sheet.box("Metal2", GATE_X - 0.1, RAIL[0] + 0.2, GATE_X + 0.1, top)
        sheet.via("Metal1", "Metal2", GATE_X, RAIL[0] + 0.3)
    else:
        sheet.box("Metal2", GATE_X - 0.1, TRACK_Y[bit] - 0.15, GATE_X + 0.1, top)
        sheet.via("Metal2", "Metal3", GATE_X, TRACK_Y[bit])

    # RA's top (node a) up to the series cap's bottom plate
    sheet.via("Metal1", "Metal5", RA_LOW[0] + 0.25, RA_LOW[1] + RA_LENGTH + 0.35, 2, 2)
    sheet.device("cmim", CS_LOW[0], CS_LOW[1], **CS)
    return sheet.cell


def draw_trim_dummy(layout, pcells):
    """The devices of a unit with every terminal on vss, and no series cap."""
    sheet = Sheet(layout, "trim_dummy", pcells)
    unit_body(sheet)

    # gate to the rail
    sheet.box("Metal2", GATE_X - 0.1, RAIL[0] + 0.2, GATE_X + 0.1, MOS[1] + 1.2)
    sheet.via("Metal1", "Metal2", GATE_X, RAIL[0] + 0.3)

    # sources and both ends of RA on a strap to the rail
    ra_top = RA_LOW[1] + RA_LENGTH
    sheet.box("Metal1", STRAP[0], RAIL[0], STRAP[1], ra_top + 0.43)
    sheet.box("Metal1", MOS[0] + 1.09, MOS[1] - 0.6, STRAP[1], MOS[1] - 0.3)
    sheet.box("Metal1", RA_LOW[0] + 0.02, ra_top + 0.13, STRAP[1], ra_top + 0.43)
    sheet.box("Metal1", RA_LOW[0] + 0.02, RA_LOW[1] - 0.43, STRAP[1], RA_LOW[1] - 0.13)
    return sheet.cell


def draw_trim_array(layout, pcells):
    check_plan()
    sheet = Sheet(layout, "trim_array", pcells)
    units = {bit: draw_trim_unit(layout, pcells, "trim_unit_%s" % bit, bit) for bit in (0, 1, 2, 3, 4, "O")}
    dummy = draw_trim_dummy(layout, pcells)

    # 4 by 8 units inside a ring of dummies
    rows, columns = len(PLAN) + 2, len(PLAN[0]) + 2
    for row in range(rows):
        for column in range(columns):
            if 0 < row < rows - 1 and 0 < column < columns - 1:
                mark = PLAN[row - 1][column - 1]
                cell = units["O" if mark == "O" else int(mark)]
            else:
                cell = dummy
            sheet.place(cell, column * UNIT_X, row * UNIT_Y)
    width, height = columns * UNIT_X, rows * UNIT_Y
    sheet.box("Metal1", 0, height, width, height + RAIL[1])

    # outn: one TopMetal1 strip along each row of top plates, and a spine
    plate_low, plate_high = CS_LOW[1] + 1.0, CS_LOW[1] + 4.4
    first_x, last_x = UNIT_X + CS_LOW[0] + 1.0, (columns - 2) * UNIT_X + CS_LOW[0] + 8.2
    for row in range(1, rows - 1):
        sheet.box("TopMetal1", first_x, row * UNIT_Y + plate_low, last_x, row * UNIT_Y + plate_high)
    spine = (first_x, first_x + 2.0)
    sheet.box("TopMetal1", spine[0], UNIT_Y + plate_low, spine[1], (rows - 2) * UNIT_Y + plate_high)
    out_y = (rows // 2) * UNIT_Y
    sheet.pin("TopMetal1", "outn", spine[0], out_y + plate_low, spine[1], out_y + plate_high)

    # vx has nothing on it inside the block; its pin is drawn for the level above
    sheet.pin("Metal5", "vx", -4.0, out_y, -2.0, out_y + 2.0)

    # vss: rails joined by a Metal1 strap at the left side
    sheet.box("Metal1", -2.0, 0, -0.5, height + RAIL[1])
    for row in range(rows + 1):
        sheet.box("Metal1", -2.0, row * UNIT_Y, 0.2, row * UNIT_Y + RAIL[1])
    sheet.pin("Metal1", "vss", -2.0, 0, -0.5, 4)

    # bit tracks along every inner row, trunks on Metal4 at the right side
    trunk_x = width + 1.0
    top = height + 4.0
    for bit, track in enumerate(TRACK_Y):
        x = trunk_x + bit * 1.2
        sheet.box("Metal4", x, 0.0, x + 0.6, top + bit * 1.6 + 1.0)
        sheet.pin("Metal4", "t%d" % bit, x, top + bit * 1.6, x + 0.6, top + bit * 1.6 + 1.0)
        for row in range(1, rows - 1):
            y = row * UNIT_Y + track
            sheet.box("Metal3", 0, y - TRACK_W / 2, x + 0.6, y + TRACK_W / 2)
            sheet.via("Metal3", "Metal4", x + 0.3, y)

    # gate decoupling caps, 37.5 fF per unit of the bit, right of the trunks
    cap_x = trunk_x + 10.0
    sizes = [(5, 5), (5, 10), (10, 10), (10, 20), (20, 20)]
    cap_y = 2.0
    for bit, (cap_w, cap_l) in enumerate(sizes):
        sheet.device("cmim", cap_x, cap_y, w="%du" % cap_w, l="%du" % cap_l)
        stack_x, stack_y = trunk_x + bit * 1.2 + 0.3, cap_y + cap_l / 2
        sheet.via("Metal4", "TopMetal1", stack_x, stack_y, 2, 2)
        sheet.box("TopMetal1", stack_x, stack_y - 1.0, cap_x + 1.0, stack_y + 1.0)
        sheet.box("Metal5", cap_x + cap_w, cap_y + 1.0, cap_x + 24.0, cap_y + 3.0)
        cap_y += cap_l + 4.0

    # their bottom plates on vss, from the bottom rail
    sheet.box("Metal5", cap_x + 22.0, -0.2, cap_x + 24.0, cap_y - 4.0)
    sheet.box("Metal1", width - 0.2, RAIL[0], cap_x + 24.0, RAIL[1])
    sheet.via("Metal1", "Metal5", cap_x + 23.0, 0.2, 2, 2)
    return sheet.cell


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

CELLS = {
    "decap":      draw_decap,
    "trim_array": draw_trim_array,
}


def main():
    wanted = globals().get("cells") or ",".join(CELLS)
    os.makedirs(OUTPUT, exist_ok=True)
    for name in wanted.split(","):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = CELLS[name](layout, {})
        path = os.path.join(OUTPUT, name + ".gds")
        layout.write(path)
        print("wrote %s, %.1f x %.1f um" % (path, top.dbbox().width(), top.dbbox().height()))


main()
