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
# Unit cell, origin at its lower left:
#   Metal1 vss rail along the bottom, five Metal3 bit tracks above it,
#   nmos switch with RB on its left and RA on its right, and the 216 fF series
#   cmim over all of it, its bottom plate (node a) reached from RA's top end.

UNIT_X = 14.0
UNIT_Y = 16.0

RAIL        = (0.0, 0.6)
TRACK_Y     = [1.2, 1.9, 2.6, 3.3, 4.0]     # bit 0 .. 4
TRACK_W     = 0.4
MOS_X       = 5.0                           # Activ lower left
MOS_Y       = 7.15
RB_X        = 2.4                           # resistor body lower left
RB_Y        = 1.3
RA_X        = 8.0
RA_Y        = 8.4
CS_X        = 1.0                           # MIM lower left
CS_Y        = 2.4
TAP_X       = 0.6
TAP_Y       = 8.6

UNIT_PARAMS = {
    "switch": dict(w="1.5u", l="0.13u", ng="2"),
    "ra":     dict(w="0.5u", l="5u"),
    "rb":     dict(w="0.5u", l="7.2u"),
    "cs":     dict(w="12u", l="12u"),
}
PAD_CAP   = (5.0, 5.0)
RA_LENGTH = 5.0
RB_LENGTH = 7.2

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


def unit_switch(sheet):
    """nmos with gate strap below, drain via up to Metal2, sources joined above."""
    x, y = MOS_X, MOS_Y
    sheet.device("nmos", x, y, **UNIT_PARAMS["switch"])

    # gate: both fingers joined below the device, contact and a via to Metal2
    sheet.box("GatPoly", x + 0.34, y - 0.56, x + 0.98, y - 0.18)
    sheet.device("via_stack", x + 0.66, y - 0.37, b_layer="GatPoly", t_layer="Metal1",
                 vn_columns=1, vn_rows=1)
    sheet.box("Metal1", x + 0.455, y - 0.62, x + 0.865, y - 0.22)
    sheet.via("Metal1", "Metal2", x + 0.66, y - 0.42)

    # drain (node b): widened strip and a via to Metal2
    sheet.box("Metal1", x + 0.535, y + 0.6, x + 0.785, y + 1.2)
    sheet.via("Metal1", "Metal2", x + 0.66, y + 1.0)

    # sources (node c): both strips joined above the drain
    sheet.box("Metal1", x + 0.07, y + 0.6, x + 0.23, y + 1.85)
    sheet.box("Metal1", x + 1.09, y + 0.6, x + 1.25, y + 1.85)
    sheet.box("Metal1", x + 0.07, y + 1.45, x + 1.25, y + 1.85)


def unit_resistors(sheet):
    """RB from node c down to the rail, RA from node b up to node a."""
    sheet.device("rppd", RB_X, RB_Y, **UNIT_PARAMS["rb"])
    sheet.device("rppd", RA_X, RA_Y, **UNIT_PARAMS["ra"])

    # RB bottom to the rail, RB top over to the sources
    sheet.box("Metal1", RB_X + 0.02, RAIL[1] - 0.2, RB_X + 0.48, RB_Y - 0.13)
    sheet.box("Metal1", RB_X + 0.02, MOS_Y + 1.45, MOS_X + 0.5, MOS_Y + 1.85)

    # drain on Metal2 over to RA's bottom end
    sheet.box("Metal2", MOS_X + 0.56, MOS_Y + 0.9, RA_X + 0.25 + 0.1, MOS_Y + 1.1)
    sheet.box("Metal2", RA_X + 0.15, MOS_Y + 0.9, RA_X + 0.35, RA_Y - 0.2)
    sheet.via("Metal1", "Metal2", RA_X + 0.25, RA_Y - 0.28)


def draw_trim_unit(layout, pcells, name, bit):
    """One unit. bit is 0..4 for a trim bit, "O" for the always-off unit."""
    sheet = Sheet(layout, name, pcells)
    sheet.box("Metal1", 0, RAIL[0], UNIT_X, RAIL[1])
    sheet.device("ptap1", TAP_X, TAP_Y, w="1u", l="1u")
    sheet.box("Metal1", TAP_X + 0.1, RAIL[1] - 0.1, TAP_X + 0.9, TAP_Y + 0.5)
    unit_switch(sheet)
    unit_resistors(sheet)

    # gate down to its bit track, or to the rail for the always-off unit
    gate_x = MOS_X + 0.66
    if bit == "O":
        sheet.box("Metal2", gate_x - 0.1, RAIL[0] + 0.2, gate_x + 0.1, MOS_Y - 0.3)
        sheet.via("Metal1", "Metal2", gate_x, RAIL[0] + 0.3)
    else:
        sheet.box("Metal2", gate_x - 0.1, TRACK_Y[bit] - 0.15, gate_x + 0.1, MOS_Y - 0.3)
        sheet.via("Metal2", "Metal3", gate_x, TRACK_Y[bit])

    # RA top (node a) up to the series cap's bottom plate
    ra_top = RA_Y + RA_LENGTH
    sheet.via("Metal1", "Metal5", RA_X + 0.25, ra_top + 0.35, 2, 2)
    sheet.device("cmim", CS_X, CS_Y, **UNIT_PARAMS["cs"])
    return sheet.cell


def draw_trim_dummy(layout, pcells):
    """FEOL of a unit with every terminal on vss, and no series cap."""
    sheet = Sheet(layout, "trim_dummy", pcells)
    sheet.box("Metal1", 0, RAIL[0], UNIT_X, RAIL[1])
    sheet.device("ptap1", TAP_X, TAP_Y, w="1u", l="1u")
    sheet.box("Metal1", TAP_X + 0.1, RAIL[1] - 0.1, TAP_X + 0.9, TAP_Y + 0.5)
    unit_switch(sheet)
    unit_resistors(sheet)

    # gate, drain and sources on the rail
    gate_x = MOS_X + 0.66
    sheet.box("Metal2", gate_x - 0.1, RAIL[0] + 0.2, gate_x + 0.1, MOS_Y - 0.3)
    sheet.via("Metal1", "Metal2", gate_x, RAIL[0] + 0.3)
    sheet.box("Metal1", RB_X - 0.7, RAIL[0], RB_X - 0.3, MOS_Y + 1.85)
    sheet.box("Metal1", RB_X - 0.7, MOS_Y + 1.45, RB_X + 0.48, MOS_Y + 1.85)

    # RA's both ends on the rail
    ra_top = RA_Y + RA_LENGTH
    sheet.box("Metal1", RA_X + 1.0, RAIL[0], RA_X + 1.4, ra_top + 0.43)
    sheet.box("Metal1", RA_X + 0.02, ra_top + 0.13, RA_X + 1.4, ra_top + 0.43)
    sheet.box("Metal1", RA_X + 0.02, RA_Y - 0.43, RA_X + 1.4, RA_Y - 0.13)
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
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            if inner:
                mark = PLAN[row - 1][column - 1]
                cell = units["O" if mark == "O" else int(mark)]
            else:
                cell = dummy
            sheet.place(cell, column * UNIT_X, row * UNIT_Y)
    width, height = columns * UNIT_X, rows * UNIT_Y

    # top rail of the last dummy row
    sheet.box("Metal1", 0, height, width, height + RAIL[1])

    # outn: TopMetal1 mesh over the inner series caps
    plate = (CS_X + 0.5, CS_Y + 0.5, CS_X + 11.5, CS_Y + 11.5)
    for row in range(1, rows - 1):
        y = row * UNIT_Y + CS_Y + 4
        sheet.box("TopMetal1", UNIT_X + plate[0], y, (columns - 1) * UNIT_X, y + 4)
    for column in range(1, columns - 1):
        x = column * UNIT_X + CS_X + 4
        sheet.box("TopMetal1", x, UNIT_Y + plate[1], x + 4, (rows - 1) * UNIT_Y)
    out_y = (rows // 2) * UNIT_Y + CS_Y + 4
    sheet.pin("TopMetal1", "outn", -8, out_y, UNIT_X + plate[0], out_y + 4)

    # fixed cap from outn to vx, bottom plate on vx
    pad_w, pad_l = PAD_CAP
    pad_x, pad_y = -10.0 - pad_w, out_y + 2 - pad_l / 2
    sheet.device("cmim", pad_x, pad_y, w="%gu" % pad_w, l="%gu" % pad_l)
    sheet.box("TopMetal1", pad_x + pad_w - 1.0, out_y, -8, out_y + 4)
    sheet.pin("Metal5", "vx", pad_x - 3.6, pad_y, pad_x - 0.6, pad_y + pad_l)

    # vss: rails joined by Metal1 straps at both sides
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
