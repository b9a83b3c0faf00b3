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
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Via3":      (49, 0),
    "Via4":      (66, 0),
    "TopVia1":   (125, 0),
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
# lna_core
# ------------------------------------------------------------------------------
# The capacitors stand in two columns: Cdc over the gate cap on the left, Cc
# on the right. src is the spine between them, where Cdc's bottom plates on
# Metal5 meet Cc's top plates on TopMetal1, and runs down onto M1's source
# bus. M1's row lies under Cc with the replica at its centre and M2's row
# below it. The replica's source resistor RS lies under the replica, below
# the n-well. Each row has its two current buses on opposite sides, so no
# column passes the other net's bus. OUTP and the tank shunt leave at the right edge, OUTN at the
# bottom from a tap at the centre of M2's row.

M1_FINGERS  = 96                            # 5 um each
REP_FINGERS = 3
M2_FINGERS  = 54
FINGER_W    = 5.0
M1_L        = 0.15
M2_L        = 0.13
R1_L        = 3.58
R1_W        = 2.0
RB_L        = 10.0
RB_W        = 0.5
RS_L        = 1.44
RS_W        = 2.0
CDC_SIDE    = 53.0                          # two units, 5618 um2 against 5625
CC_SIDE     = 58.0                          # two units, 6728 um2 against 6724
CG_SIDE     = 52.0

CUT      = 0.19                             # Via1 to Via4
CUT_STEP = 0.48                             # array space 0.29
BUS      = 3.0                              # Metal2 and Metal3, 0.42 mA/um at 2.5 mA


def finger_pitch(length):
    return length + 0.38


def mos_columns(x, fingers, length):
    """Centres of the source and drain contact columns, left to right."""
    return [x + 0.15 + k * finger_pitch(length) for k in range(fingers + 1)]


def mos_width(fingers, length):
    return fingers * finger_pitch(length) + 0.30


def cuts(sheet, layer, x1, y1, x2, y2, size=CUT, step=CUT_STEP):
    """A centred array of square cuts filling the box."""
    columns = max(1, int((x2 - x1 - size) / step) + 1)
    rows = max(1, int((y2 - y1 - size) / step) + 1)
    left = (x1 + x2) / 2 - ((columns - 1) * step + size) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * step + size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * step, bottom + row * step
            sheet.box(layer, x, y, x + size, y + size)


def bus(sheet, x1, y1, x2, y2):
    """Metal2 and Metal3 strapped together. Cuts keep 0.3 um from the ends,
    so buses may abut."""
    sheet.box("Metal2", x1, y1, x2, y2)
    sheet.box("Metal3", x1, y1, x2, y2)
    cuts(sheet, "Via2", x1 + 0.3, y1 + 0.1, x2 - 0.3, y2 - 0.1)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS  = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def stack(sheet, bottom, top, x1, y1, x2, y2):
    """Every metal from bottom to top over the box, with full cut arrays."""
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in layers:
        sheet.box(layer, x1, y1, x2, y2)
    for layer in layers[:-1]:
        if layer == "Metal5":
            cuts(sheet, "TopVia1", x1 + 0.42, y1 + 0.42, x2 - 0.42, y2 - 0.42, 0.42, 0.84)
        else:
            cuts(sheet, CUTS[layer], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def column_to_bus(sheet, x, top, y1, y2):
    """Contact column from the device edge at top to a Metal2 band y1..y2."""
    low, high = min(top, y1, y2), max(top, y1, y2)
    sheet.box("Metal1", x - 0.08, low, x + 0.08, high)
    sheet.box("Metal1", x - 0.145, y1 + 0.1, x + 0.145, y2 - 0.1)
    cuts(sheet, "Via1", x - 0.1, y1 + 0.15, x + 0.1, y2 - 0.15)


def gate_strap(sheet, gates, length, y, upward):
    """Poly strap across the gate ends with a contact on every gate, and its
    Metal1 strip. y is the Activ edge; returns the strip's far edge."""
    sign = 1 if upward else -1
    near, far = y + sign * 0.18, y + sign * 0.50
    sheet.box("GatPoly", gates[0] - 0.1, near, gates[-1] + length + 0.1, far)
    middle = y + sign * 0.34
    for gate in gates:
        x = gate + length / 2
        sheet.box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    return y + sign * 0.21


def draw_lna_core(layout, pcells):
    sheet = Sheet(layout, "lna_core", pcells)
    p1, p2 = finger_pitch(M1_L), finger_pitch(M2_L)

    # ------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------
    left_x  = 1.0                                   # MIM lower left, left column
    right_x = 60.0                                  # MIM lower left, Cc column
    m2_y    = 9.4                                   # Activ lower edges
    m1_y    = m2_y + 18.5
    src_band  = (m1_y + 5.6, m1_y + 5.6 + BUS)      # above M1's row
    irep_strip = (m1_y - 1.25, m1_y - 0.75)         # below it, Metal2
    outp_band = (irep_strip[0] - 0.4 - BUS, irep_strip[0] - 0.4)
    ntap_y  = outp_band[0] - 1.6
    cc_y    = [src_band[1] + 2.6, src_band[1] + 2.6 + CC_SIDE + 3.2]
    cg_y    = 1.0
    cdc_y   = [cg_y + CG_SIDE + 4.0, cg_y + CG_SIDE + 4.0 + CDC_SIDE + 3.0]
    top     = cdc_y[1] + CDC_SIDE + 0.6
    spine   = (54.4, 58.8)                          # Metal5, left of Cc's bottom plates
    spine_tm = 55.8                                 # TopMetal1 spacing from Cdc's top plates

    # ------------------------------------------------------------------
    # M1 row: dummy, half of M1, replica, half of M1, dummy
    # ------------------------------------------------------------------
    # Each part starts one gate pitch after the last, so the poly pitch runs
    # on unbroken through the row and every finger of M1 and the replica
    # sees the same neighbours.
    parts = [("dummy", 2), ("m1", M1_FINGERS // 2), ("replica", REP_FINGERS),
             ("m1", M1_FINGERS // 2), ("dummy", 2)]
    x = right_x
    row = []
    for kind, fingers in parts:
        sheet.device("pmos", x, m1_y, w="%gu" % (fingers * FINGER_W), l="%gu" % M1_L, ng=str(fingers))
        row.append((kind, x, fingers))
        x += mos_width(fingers, M1_L) + 0.23
    row_left, row_right = right_x, x - 0.23
    first_m1, last_m1 = row[1][1], row[3][1] + mos_width(M1_FINGERS // 2, M1_L)

    # gates of M1 and the replica on one strap (irep), dummies on their own (vddl)
    irep_gates = []
    for kind, x, fingers in row:
        gates = [x + 0.34 + k * p1 for k in range(fingers)]
        if kind == "dummy":
            edge = gate_strap(sheet, gates, M1_L, m1_y, False)
            outer = 0.3 if x == row_left else 0.0
            sheet.box("Metal1", x - 0.05 - outer, ntap_y, x + mos_width(fingers, M1_L) + 0.35 - outer, edge)
            for column in mos_columns(x, fingers, M1_L):
                sheet.box("Metal1", column - 0.08, edge - 0.1, column + 0.08, m1_y + 0.1)
        else:
            irep_gates += gates
    sheet.box("GatPoly", irep_gates[0] - 0.1, m1_y - 0.50, irep_gates[-1] + M1_L + 0.1, m1_y - 0.18)
    sheet.box("Metal2", first_m1 + 0.1, irep_strip[0], last_m1 - 0.1, irep_strip[1])

    # M1: sources up to the src bus above the row, drains down to the outp
    # bus below it. The drain columns cross the poly strap, so the gates are
    # contacted only below the source columns, and each contact rises to the
    # irep strip on Metal2.
    for kind, x, fingers in row:
        columns = mos_columns(x, fingers, M1_L)
        if kind == "m1":
            for k, column in enumerate(columns):
                if k % 2:
                    column_to_bus(sheet, column, m1_y + 0.1, outp_band[0], outp_band[1])
                    continue
                column_to_bus(sheet, column, m1_y + FINGER_W - 0.1, src_band[0], src_band[1])
                if 0 < k < fingers:
                    sheet.box("Cont", column - 0.08, m1_y - 0.42, column + 0.08, m1_y - 0.26)
                    sheet.box("Metal1", column - 0.145, irep_strip[0] + 0.05, column + 0.145, m1_y - 0.26)
                    sheet.box("Via1", column - 0.095, m1_y - 1.095, column + 0.095, m1_y - 0.905)
        elif kind == "replica":
            # drains onto the irep strip, sources down past the n-well tie to RS
            for column in columns[1::2]:
                column_to_bus(sheet, column, m1_y + 0.1, irep_strip[0], irep_strip[1])
            rep_x, rep_sources = x, columns[0::2]
    bus(sheet, first_m1 - 0.2, outp_band[0], last_m1 + 0.2, outp_band[1])
    bus(sheet, first_m1 - 0.2, src_band[0], last_m1 + 0.2, src_band[1])

    # n-well, its tie along the row with a gap under the replica, and the
    # vddl strip over the tie
    sheet.box("NWell", row_left - 0.8, ntap_y - 0.5, row_right + 0.8, m1_y + FINGER_W + 0.31)
    gap = (rep_x - 0.3, rep_x + mos_width(REP_FINGERS, M1_L) + 0.3)
    for left, right in ((row_left, gap[0]), (gap[1], row_right)):
        sheet.device("ntap1", left, ntap_y, w="%gu" % (right - left), l="1u")
        cuts(sheet, "Via1", left + 0.2, ntap_y + 0.2, right - 0.2, ntap_y + 0.8)
    vddl_strip = (ntap_y - 0.3, ntap_y + 1.3)
    sheet.box("Metal2", 56.8, vddl_strip[0], row_right, vddl_strip[1])

    # RS below the well: the replica's sources land on its top end, and its
    # bottom end rises to the vddl strip on Metal2
    rs_x = rep_x - 1.0
    rs_y = ntap_y - 1.5 - RS_L - 0.61
    sheet.device("rppd", rs_x, rs_y, w="%gu" % RS_W, l="%gu" % RS_L)
    head = rs_y + RS_L + 0.13
    sheet.box("Metal1", rs_x + 0.02, head, rep_sources[-1] + 0.08, head + 0.3)
    for column in rep_sources:
        sheet.box("Metal1", column - 0.08, head, column + 0.08, m1_y + 0.1)
    sheet.box("Metal2", rs_x + 0.1, rs_y - 0.43, rs_x + 1.0, vddl_strip[0] + 0.5)
    cuts(sheet, "Via1", rs_x + 0.1, rs_y - 0.43, rs_x + 1.0, rs_y - 0.13)

    # ------------------------------------------------------------------
    # M2 row, fingers symmetric about OUTN's tap at the centre
    # ------------------------------------------------------------------
    m2_x = row_right - mos_width(M2_FINGERS, M2_L)
    m2_right = row_right
    sheet.device("nmos", m2_x, m2_y, w="%gu" % (M2_FINGERS * FINGER_W), l="%gu" % M2_L, ng=str(M2_FINGERS))
    gates = [m2_x + 0.34 + k * p2 for k in range(M2_FINGERS)]
    sheet.box("GatPoly", gates[0] - 0.1, m2_y + FINGER_W + 0.18, gates[-1] + M2_L + 0.1, m2_y + FINGER_W + 0.50)
    g2_strip = (m2_y + FINGER_W + 0.75, m2_y + FINGER_W + 1.25)
    outn_band = (g2_strip[1] + 1.2, g2_strip[1] + 1.2 + BUS)
    vss_band = (m2_y - 3.8, m2_y - 0.8)
    ptap_y = m2_y - 1.8

    # drains up across the poly strap to the outn bus above the row, sources
    # down onto the substrate tie below it; gates contacted under the source
    # columns onto the g2 strip on Metal2
    gate_y = m2_y + FINGER_W
    for k, column in enumerate(mos_columns(m2_x, M2_FINGERS, M2_L)):
        if k % 2:
            column_to_bus(sheet, column, gate_y - 0.1, outn_band[0], outn_band[1])
            continue
        sheet.box("Metal1", column - 0.08, ptap_y + 0.5, column + 0.08, m2_y + 0.1)
        if 0 < k < M2_FINGERS:
            sheet.box("Cont", column - 0.08, gate_y + 0.26, column + 0.08, gate_y + 0.42)
            sheet.box("Metal1", column - 0.145, gate_y + 0.26, column + 0.145, g2_strip[1] - 0.05)
            sheet.box("Via1", column - 0.095, gate_y + 0.905, column + 0.095, gate_y + 1.095)
    bus(sheet, m2_x + 0.1, outn_band[0], m2_right - 0.1, outn_band[1])

    # substrate tie under the sources, vss bus over it
    sheet.device("ptap1", m2_x - 0.5, ptap_y, w="%gu" % (mos_width(M2_FINGERS, M2_L) + 1.0), l="1u")
    bus(sheet, m2_x - 0.5, vss_band[0], m2_right + 0.5, vss_band[1])
    cuts(sheet, "Via1", m2_x - 0.3, ptap_y + 0.2, m2_right + 0.3, ptap_y + 0.8)

    # OUTN tap down across the row and the vss bus to the bottom edge
    centre = (m2_x + m2_right) / 2
    bottom = vss_band[0] - 1.0
    sheet.box("Metal4", centre - 1.5, bottom, centre + 1.5, outn_band[1])
    cuts(sheet, "Via3", centre - 1.4, outn_band[0] + 0.1, centre + 1.4, outn_band[1] - 0.1)
    sheet.pin("Metal4", "outn", centre - 1.5, bottom, centre + 1.5, bottom + 0.8)
    sheet.pin("Metal2", "vss", m2_x - 0.5, vss_band[0], m2_x + 2.5, vss_band[1])

    # ------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------
    cdc = "%gu" % CDC_SIDE
    cc = "%gu" % CC_SIDE
    for y in cdc_y:
        sheet.device("cmim", left_x, y, w=cdc, l=cdc)
    for y in cc_y:
        sheet.device("cmim", right_x, y, w=cc, l=cc)
    sheet.device("cmim", left_x, cg_y, w="%gu" % CG_SIDE, l="%gu" % CG_SIDE)

    # rfin: Cdc's top plates joined at the left edge
    gap = (cdc_y[0] + CDC_SIDE, cdc_y[1])
    sheet.box("TopMetal1", left_x - 0.6, gap[0] - 2.0, left_x + 20.0, gap[1] + 2.0)
    sheet.pin("TopMetal1", "rfin", left_x - 0.6, gap[0] - 2.0, left_x + 3.0, gap[1] + 2.0)

    # src spine: Cdc's bottom plates on Metal5, up to TopMetal1 with Cc's top plates
    sheet.box("Metal5", spine[0], cdc_y[0] - 0.6, spine[1], top)
    sheet.box("TopMetal1", spine_tm, src_band[0], right_x + 1.0, top)
    y = cdc_y[0] + 3.0
    while y < top - 2.0:
        sheet.via("Metal5", "TopMetal1", 57.0, y, 2, 2)
        y += 8.0
    sheet.pin("TopMetal1", "src", spine_tm, top - 2.0, spine[1], top)

    # src bus up to TopMetal1 and onto Cc's lower top plate
    sheet.box("TopMetal1", spine_tm, src_band[0], last_m1 + 0.2, cc_y[0] + 2.0)
    stack(sheet, "Metal3", "TopMetal1", first_m1 - 0.2, src_band[0], last_m1 + 0.2, src_band[1])

    # ------------------------------------------------------------------
    # Gate cap, irep and vddl
    # ------------------------------------------------------------------
    irep_y = (irep_strip[0] + irep_strip[1]) / 2
    sheet.via("Metal2", "Metal3", first_m1 + 0.8, irep_y, 2, 1)
    sheet.box("Metal3", 55.2, irep_y - 0.3, first_m1 + 1.15, irep_y + 0.3)
    sheet.via("Metal3", "TopMetal1", 55.5, irep_y, 2, 2)
    sheet.box("TopMetal1", left_x + CG_SIDE - 1.0, irep_y - 1.05, 55.5, irep_y + 1.05)
    sheet.pin("Metal3", "irep", 56.6, irep_y - 0.3, 59.0, irep_y + 0.3)

    vddl_y = (vddl_strip[0] + vddl_strip[1]) / 2
    sheet.via("Metal2", "Metal5", 57.5, vddl_y, 2, 2)
    sheet.box("Metal5", left_x + CG_SIDE - 1.0, vddl_y - 0.7, 58.2, vddl_y + 0.7)
    sheet.pin("Metal5", "vddl", left_x + CG_SIDE + 0.6, vddl_y - 0.7, 54.2, vddl_y + 0.7)

    # ------------------------------------------------------------------
    # g2, RB and R1 at the right edge
    # ------------------------------------------------------------------
    route = row_right + 2.5
    edge = route + 6.5
    sheet.box("Metal5", route - 1.0, g2_strip[0], route + 1.0, cc_y[1] + CC_SIDE + 0.6)
    sheet.box("Metal2", m2_x + 0.1, g2_strip[0], route + 1.0, g2_strip[1])
    sheet.box("Metal1", route - 1.0, g2_strip[0], route + 4.0, g2_strip[1])
    sheet.via("Metal1", "Metal5", route, (g2_strip[0] + g2_strip[1]) / 2, 2, 2)

    rb_top = (g2_strip[0] + g2_strip[1]) / 2
    rb_y = rb_top - RB_L - 0.28
    sheet.device("rppd", route + 3.0, rb_y, w="%gu" % RB_W, l="%gu" % RB_L)
    sheet.pin("Metal1", "vg2", route + 3.02, rb_y - 0.43, edge, rb_y - 0.13)

    r1_y = (outp_band[0] + outp_band[1]) / 2 - R1_L - 0.28
    sheet.device("rppd", route + 3.0, r1_y, w="%gu" % R1_W, l="%gu" % R1_L)
    bus(sheet, last_m1 + 0.2, outp_band[0], edge, outp_band[1])
    sheet.box("Metal2", last_m1, outp_band[0], edge, outp_band[1])
    sheet.box("Metal3", last_m1, outp_band[0], edge, outp_band[1])
    cuts(sheet, "Via1", route + 3.1, r1_y + R1_L + 0.13, route + 3.0 + R1_W - 0.1, r1_y + R1_L + 0.43)
    sheet.pin("Metal1", "vx", route + 3.02, r1_y - 0.43, edge, r1_y - 0.13)
    sheet.pin("Metal3", "outp", edge - 1.5, outp_band[0], edge, outp_band[1])
    return sheet.cell


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

CELLS = {
    "decap":      draw_decap,
    "trim_array": draw_trim_array,
    "lna_core":   draw_lna_core,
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
