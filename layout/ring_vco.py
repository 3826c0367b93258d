import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import *  # noqa: E402,F403

STDCELLS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUTPUT = "build/layout/ring_vco.gds"

top = begin("ring_vco")
library = pya.Layout()
library.read(STDCELLS)


def jog(x, y_from, y_to, lower, upper):
    # Metal2 riser from a Via1 at y_from to a Via2 at y_to
    if lower:
        cut("Via1", x, y_from)
    if upper:
        cut("Via2", x, y_to)
    vwire("Metal2", x, min(y_from, y_to) - 0.145, max(y_from, y_to) + 0.145, 0.21)


def standard_cell(name, x, y):
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))


# DEVICES
# A MOS gets a poly bar with contacts below its fingers, its sources joined by a Metal1 bar
# above them and its drains brought up to Metal2 stripes, in the device's own frame, and
# returns those pins in the frame it was placed in.

def mos(kind, width, length, fingers, trans):
    place(kind, {"w": "%gu" % width, "l": "%gu" % length, "ng": fingers}, trans)
    finger = width / fingers
    pitch = length + 0.38
    gate_end = 0.34 + (fingers - 1) * pitch + length
    shape("GatPoly", 0.34, -0.56, gate_end, -0.18, trans)
    offsets = (-0.25 * length, 0.25 * length) if length > 1 else (0.0,)
    for k in range(fingers):
        centre = 0.34 + k * pitch + length / 2
        for offset in offsets:
            shape("Cont", centre + offset - 0.08, -0.45, centre + offset + 0.08, -0.29, trans)
    gate = shape("Metal1", 0.34, -0.50, gate_end, -0.24, trans)
    stripes = [0.15 + k * pitch for k in range(fingers + 1)]
    for x in stripes[0::2]:
        shape("Metal1", x - 0.08, 0, x + 0.08, finger + 0.6, trans)
    source = shape("Metal1", stripes[0] - 0.08, finger + 0.3, stripes[-1 if fingers % 2 == 0 else -2] + 0.08,
                   finger + 0.6, trans)
    drains = []
    for x in stripes[1::2]:
        shape("Metal1", x - 0.105, 0, x + 0.105, finger, trans)
        for y in cut_rows(0, finger):
            shape("Via1", x - 0.095, y, x + 0.095, y + 0.19, trans)
        reach = max(0.0, (0.7 - finger) / 2)  # Metal2 area on short fingers
        drains.append(shape("Metal2", x - 0.105, -reach, x + 0.105, finger + reach, trans))
    return {"g": gate, "s": source, "d": drains, "gate_x": [(trans * pya.DPoint(0.34 + k * pitch + length / 2, 0)).x
                                                            for k in range(fingers)]}


def cut_rows(y1, y2):
    count = max(1, int((y2 - y1 - 0.1 + 0.22) // 0.41))
    start = (y1 + y2) / 2 - (count * 0.19 + (count - 1) * 0.22) / 2
    return [round(start + k * 0.41, 3) for k in range(count)]


def cmim(side, x, y):
    # bottom plate on Metal5, 0.6 um beyond the MIM square; top plate on TopMetal1 inside it
    place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, pya.DCplxTrans(1, 0, False, x, y))


# FLOORPLAN
# Four equal columns, one per ring node, in the order i_p i_n q_n q_p. The band bank is on top,
# with the ring ports on its top edge and the level shifters and decoder to its left. Under it
# sits the core, stage I over the first two columns and stage Q its mirror image over the last
# two, with the node devices next to the bank and the tails below them. The control
# transconductor is at the bottom, the supply straps and bias lines on the right.
PITCH = 12.5
COLUMNS = [k * PITCH for k in range(4)]
NODES = ["i_p", "i_n", "q_n", "q_p"]
ROW = 10.0
EN_Y = 4.97
ENB_Y = 5.8
SEL_Y = 7.0
SELB_Y = 7.6
SEGMENTS = [  # cap side, switch width, switch fingers
    (6.85, 12.0, 4), (6.37, 10.4, 4), (5.79, 8.6, 4), (5.31, 7.2, 2),
    (4.85, 6.0, 2), (4.51, 5.2, 2), (4.21, 4.6, 2)]
FIXED_SIDE = 6.7
BANK_TOP = 8 * ROW
CORE = -71.45
LEFT = -31.0
VSS_STRAP = (52.0, 54.0)
VDDA_STRAP = (55.0, 57.0)
STEER_S_X = 58.1
STEER_L_X = 59.1
VBN_X = 60.1


# BAND BANK
# One row per segment, the fixed node capacitors on top. Under every capacitor sit its switch,
# turned so that its sources face the row's vss rail, and beside it the pull-up. Both gates sit
# on the segment's enable line, which runs on Metal1 across the row, so the plate wiring is only
# the switch's drain bar and a short riser to the pull-up drain.

def bank_cell(row, column):
    base = row * ROW
    side, width, fingers = SEGMENTS[row]
    finger = width / fingers
    x = COLUMNS[column]
    cmim(side, x - side / 2, base + (ROW - side) / 2)
    switch = mos("nmosHV", width, 0.45, fingers, down(x - 0.8, base + EN_Y - 0.37))
    pullup = mos("pmosHV", 0.5, 0.45, 1, up(x + 0.5, base + EN_Y + 0.37))
    ntap(x + 2.1, base + EN_Y + 0.37)
    shape("NWell", x - 0.12, base + EN_Y - 0.25, x + 3.72, base + EN_Y + 1.99)
    ptap(x - 6.0, base)

    # sources down to the vss rail, pull-up source and well up to the vdda rail
    sources = switch["s"]
    shape("Metal1", sources.left, base, sources.right, sources.top)
    shape("Metal1", pullup["s"].left, pullup["s"].top, pullup["s"].right, base + 9.4)
    shape("Metal1", x + 2.4, base + EN_Y + 1.3, x + 2.8, base + 9.4)

    # plate: switch drains, pull-up drain and the capacitor's bottom plate
    middle = base + EN_Y - 0.37 - finger / 2
    drain = pullup["d"][0]
    hwire("Metal2", min(d.left for d in switch["d"]), drain.right, middle, 0.3)
    shape("Metal2", drain.left, middle - 0.15, drain.right, drain.top)
    via("Metal2", "Metal5", drain.center().x - 0.25, middle - 0.25, drain.center().x + 0.25, middle + 0.25)


def fixed_cell(column):
    x = COLUMNS[column]
    base = BANK_TOP - ROW
    cmim(FIXED_SIDE, x - FIXED_SIDE / 2, base + (ROW - FIXED_SIDE) / 2)
    ptap(x - 6.0, base)
    via("Metal1", "Metal5", x - 3.3, base, x - 2.6, base + round((ROW - FIXED_SIDE) / 2, 1))


# LEVEL SHIFTERS AND DECODER
LS_A = -10.5
LS_B = -7.0
DECODER_X = -24.0
INVERTER_X = -20.5
DECODERS = ["sg13g2_nor3_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_inv_1",
            "sg13g2_o21ai_1", "sg13g2_nand2_1", "sg13g2_nand3_1"]


def shifter(row):
    base = row * ROW
    devices = {
        "sa": mos("nmosHV", 2.0, 0.45, 1, down(LS_A, base + 2.6)),
        "sb": mos("nmosHV", 2.0, 0.45, 1, down(LS_B, base + 2.6)),
        "pa": mos("pmosHV", 0.5, 0.9, 1, up(LS_A - 2.415, base + 8.7)),
        "pb": mos("pmosHV", 0.5, 0.9, 1, up(LS_B - 2.415, base + 8.7)),
    }
    ntap(LS_A - 4.2, base + 8.2)
    shape("NWell", LS_A - 4.82, base + 7.58, LS_B - 0.215, base + 9.82)
    shape("Metal1", LS_A - 3.9, base + 9.1, LS_A - 3.5, base + 9.5)

    # cross-coupled outputs: enb on the A side, en on the B side
    for side, level in (("a", ENB_Y), ("b", EN_Y)):
        x = devices["s" + side]["d"][0].center().x
        shape("Metal2", x - 0.105, base + 0.6, x + 0.105, base + 9.3)
        cut("Via2" if side == "a" else "Via1", x, base + level)
    jog(devices["pa"]["gate_x"][0], base + 8.33, base + EN_Y, True, False)
    cut("Via1", devices["pa"]["gate_x"][0], base + EN_Y)
    jog(devices["pb"]["gate_x"][0], base + 8.33, base + ENB_Y, True, True)
    hwire("Metal3", devices["sa"]["d"][0].left - 0.04, devices["pb"]["gate_x"][0] + 0.15, base + ENB_Y, 0.3)

    # inputs from the decoder
    jog(LS_A - 0.5, base + 2.97, base + SEL_Y, True, True)
    jog(LS_B - 0.5, base + 2.97, base + SELB_Y, True, True)


# Pin access points of the kit cells in their own frame, and the band bit on each input
PINS = {
    "sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, 2.9)},
    "sg13g2_nor3_1": {"A": (0.48, 1.6825), "B": (1.44, 1.6825), "C": (1.92, 1.6825), "Y": (1.1, 2.5225)},
    "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.4125, 1.685), "Y": (1.41, 2.9)},
    "sg13g2_a21oi_1": {"A1": (1.45, 1.6125), "A2": (1.9425, 1.69), "B1": (0.4625, 1.6125), "Y": (0.4725, 2.9)},
    "sg13g2_o21ai_1": {"A1": (0.42, 1.72), "A2": (0.94, 1.72), "B1": (1.44, 1.72), "Y": (1.905, 0.895)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.9)},
    "sg13g2_nand3_1": {"A": (1.95, 1.6975), "B": (1.03, 1.6975), "C": (0.475, 1.6975), "Y": (1.925, 2.9)},
}
PINS = {cell: {pin: tuple(round(v / 0.005) * 0.005 for v in point) for pin, point in pins.items()}
        for cell, pins in PINS.items()}  # onto the 5 nm grid
WIDTHS = {"sg13g2_inv_1": 1.44, "sg13g2_nor2_1": 1.92, "sg13g2_nand2_1": 1.92}
INPUTS = [
    {"A": 2, "B": 1, "C": 0}, {"A": 2, "B": 1}, {"A1": 1, "A2": 0, "B1": 2}, {"A": 2},
    {"A1": 1, "A2": 0, "B1": 2}, {"A": 2, "B": 1}, {"A": 2, "B": 1, "C": 0}]
BAND_X = {0: -28.4, 1: -29.2, 2: -30.0}
BAND_Y = {0: 2.0, 1: 1.4, 2: 0.8}
VDDD_X = -27.1
CELL_Y = 2.6


def decoder(row):
    base = row * ROW
    name = DECODERS[row]
    standard_cell(name, DECODER_X, base + CELL_Y)
    standard_cell("sg13g2_inv_1", INVERTER_X, base + CELL_Y)
    shape("NWell", DECODER_X - 0.24, base + 4.35, INVERTER_X + 1.68, base + 6.77)

    # rails: vss down to the row rail, vddd out to its strap, and across the gap between the cells
    right = DECODER_X + WIDTHS.get(name, 2.4)
    shape("Metal1", DECODER_X - 0.6, base, DECODER_X, base + CELL_Y + 0.22)
    for level in (0.0, 3.78):
        shape("Metal1", right, base + CELL_Y + level - 0.22, INVERTER_X, base + CELL_Y + level + 0.22)
    shape("Metal1", VDDD_X - 0.5, base + CELL_Y + 3.56, DECODER_X, base + CELL_Y + 4.0)
    via("Metal1", "Metal2", VDDD_X - 0.4, base + CELL_Y + 3.58, VDDD_X + 0.4, base + CELL_Y + 3.98)

    # band bits: Metal3 tracks under the cell, Metal2 risers down from the pins
    for pin, bit in INPUTS[row].items():
        x, y = PINS[name][pin]
        x += DECODER_X
        track = base + BAND_Y[bit]
        jog(x, base + CELL_Y + y, track, True, True)
        hwire("Metal3", BAND_X[bit] - 0.15, x + 0.15, track, 0.3)
        cut("Via3", BAND_X[bit], track)

    # sel from the decoder to the inverter and the shifter, selb from the inverter
    x, y = PINS[name]["Y"]
    jog(DECODER_X + x, base + CELL_Y + y, base + SEL_Y, True, True)
    inverter = PINS["sg13g2_inv_1"]
    jog(INVERTER_X + inverter["A"][0], base + CELL_Y + inverter["A"][1], base + SEL_Y, True, True)
    jog(INVERTER_X + inverter["Y"][0], base + CELL_Y + inverter["Y"][1], base + SELB_Y, True, True)
    hwire("Metal3", DECODER_X + x - 0.15, LS_A - 0.35, base + SEL_Y, 0.3)
    hwire("Metal3", INVERTER_X + 0.82, LS_B - 0.35, base + SELB_Y, 0.3)


# RING CORE
# Stage I is drawn in its own frame over the first two columns; stage Q is the same drawing
# mirrored about the line between the stages. Column 0 of a stage carries the load, the
# switching transistor and the latch transistor whose collectors form the stage's p node.
# Under them sit three rows of tail units, four to a row, each an Nx=1 transistor over its own
# emitter resistor: the signal units (row 0), a mixed row with the steered pair (row 1), and the
# latch units with one steering replica at the outer end (row 2).
TAIL_PITCH = 13.65
Y_R = [CORE + 1.2 + k * TAIL_PITCH for k in range(3)]
Y_T = [y + 8.3 for y in Y_R]
Y_LATCH = Y_T[2] + 7.45
Y_SWITCH = Y_LATCH + 17.4
Y_LOAD = Y_SWITCH + 4.7
TOP = Y_LOAD + 4.1
STAGE_CENTRE = PITCH / 2
UNITS = [-8.35, -1.75, 4.85, 11.45]  # 6.6 um apart, so the substrate rings just overlap
VBN_Y = [y - 1.14 for y in Y_T]
STEER_S_Y = Y_T[1] - 2.3
STEER_L_Y = Y_T[1] - 3.4
RAILS = [(CORE, CORE + 1.0)] + [(y - 1.2, y - 0.1) for y in Y_R[1:]]
TAILS = [  # row, column, base line
    (0, 0, "vbn"), (0, 1, "vbn"), (0, 2, "vbn"), (0, 3, "vbn"),
    (1, 0, "vbn"), (1, 1, "steer_l"), (1, 2, "steer_s"), (1, 3, "vbn"),
    (2, 1, "vbn"), (2, 2, "vbn"), (2, 3, "vbn")]


def unit(at, box, stack, x, row):
    # Nx=1 transistor over its own 1 x 4 um emitter resistor, emitter joined on Metal2
    y = Y_T[row]
    y_resistor = Y_R[row]
    npn(1, at(x, y))
    rppd(1.0, 4.0, at(x - 0.5, y_resistor))
    stack("Metal1", "Metal2", x - 0.48, y_resistor + 4.13, x + 0.48, y_resistor + 4.43)
    box("Metal2", x - 0.5, y_resistor + 4.13, x + 0.5, y - 0.5)


def stage(frame, replica_line):
    at, box, stack, point = framed(frame)

    xs = STAGE_CENTRE
    for column in range(2):
        x = column * PITCH
        rppd(2.0, 2.3, at(x - 1.0, Y_LOAD))
        npn(1, at(x, Y_SWITCH))
        npn(1, at(x, Y_LATCH, flipped))
    for row, column, _ in TAILS:
        unit(at, box, stack, UNITS[column], row)
    unit(at, box, stack, UNITS[0], 2)  # steering replica
    for low, _ in RAILS:
        for x in UNITS:
            place("ptap1", {"w": "1u", "l": "1u"}, at(x + 2.8, low))

    # LOADS, PAIRS AND NODE TAPS
    for column in range(2):
        x = column * PITCH
        box("Metal1", x - 0.6, Y_SWITCH + 1.01, x + 0.6, Y_LOAD - 0.13)
        stack("Metal1", "Metal3", x - 0.4, Y_LOAD - 0.43, x + 0.4, Y_LOAD - 0.13)
        box("Metal1", x - 0.4, Y_LATCH - 2.4, x + 0.4, Y_LATCH - 1.01)
        stack("Metal1", "Metal3", x - 0.4, Y_LATCH - 2.4, x + 0.4, Y_LATCH - 1.8)
        box("Metal1", x + 0.9, Y_SWITCH - 1.26, x + 1.75, Y_SWITCH - 1.02)
        stack("Metal1", "Metal2", x + 1.15, Y_SWITCH - 1.29, x + 1.75, Y_SWITCH - 0.99)
        box("Metal1", x - 1.75, Y_LATCH + 1.02, x - 0.9, Y_LATCH + 1.26)
        stack("Metal1", "Metal2", x - 1.75, Y_LATCH + 0.99, x - 1.15, Y_LATCH + 1.29)
    bases = {"switch": [point(1.45, Y_SWITCH - 1.14), point(PITCH + 1.45, Y_SWITCH - 1.14)],
             "latch": [point(-1.45, Y_LATCH + 1.14), point(PITCH - 1.45, Y_LATCH + 1.14)]}

    # TAIL NODES
    # esi runs down on Metal3 just left of the stage's centre line to the signal units of rows 0
    # and 1, eli on Metal2 just right of it to row 2, whose line meets the latch units of row 1
    # through a Metal3 link at the left
    box("Metal2", 0.9, Y_SWITCH - 0.3, PITCH - 0.9, Y_SWITCH + 0.3)
    stack("Metal2", "Metal3", xs - 0.8, Y_SWITCH - 0.3, xs - 0.2, Y_SWITCH + 0.3)
    box("Metal3", xs - 0.8, Y_T[0] + 1.03, xs - 0.2, Y_SWITCH + 0.3)
    box("Metal2", 0.9, Y_LATCH - 0.3, PITCH - 0.9, Y_LATCH + 0.3)
    box("Metal2", xs + 0.2, Y_T[2] + 1.03, xs + 0.8, Y_LATCH + 0.3)
    link = (UNITS[1] - 1.75, UNITS[1] - 1.15)
    lines = [  # row and ends of the collector lines: esi, eli, esi, eli
        (0, UNITS[0] - 0.4, UNITS[3] + 0.4), (1, UNITS[0] - 0.4, UNITS[1] + 0.4),
        (1, UNITS[2] - 0.4, UNITS[3] + 0.4), (2, link[0], UNITS[3] + 0.4)]
    for row, left, right in lines:
        box("Metal2", left, Y_T[row] + 1.03, right, Y_T[row] + 1.25)
    for row, column, _ in TAILS:
        x = UNITS[column]
        stack("Metal1", "Metal2", x - 0.3, Y_T[row] + 1.03, x + 0.3, Y_T[row] + 1.23)
    for row in (0, 1):
        stack("Metal2", "Metal3", xs - 0.8, Y_T[row] + 1.03, xs - 0.2, Y_T[row] + 1.46)
    for row in (1, 2):
        stack("Metal2", "Metal3", link[0], Y_T[row] + 1.03, link[1], Y_T[row] + 1.46)
    box("Metal3", link[0], Y_T[1] + 1.03, link[1], Y_T[2] + 1.46)

    # TAIL BASES
    # Each base bar is carried out to one side to its stack, on the left for the column under the
    # esi riser. vbn runs on Metal4 at the height of the base bars, steer_s and steer_l 1.16 and
    # 2.26 um below them in row 1.
    for row, column, line in TAILS:
        x = UNITS[column]
        y = Y_T[row]
        side = -1 if column == 2 else 1
        near, far = x + side * 0.6, x + side * 1.8
        box("Metal1", min(near, far), y - 1.26, max(near, far), y - 1.02)
        inner = x + side * 1.0
        if line == "vbn":
            stack("Metal1", "Metal4", min(inner, far), y - 1.24, max(inner, far), y - 1.04)
            continue
        stack("Metal1", "Metal3", min(inner, far), y - 1.24, max(inner, far), y - 1.04)
        target = STEER_S_Y if line == "steer_s" else STEER_L_Y
        riser = x + side * 1.25, x + side * 1.55
        box("Metal3", min(riser), target - 0.15, max(riser), y - 1.04)
        stack("Metal3", "Metal4", min(riser), target - 0.15, max(riser), target + 0.15)

    # STEERING REPLICA
    # A diode-connected unit at the outer end of row 2, collector and base joined outside the
    # device, with a Metal3 riser down to its steering line in row 1
    x = UNITS[0]
    y = Y_T[2]
    box("Metal1", x - 1.6, y + 1.01, x - 0.9, y + 1.25)
    box("Metal1", x - 1.6, y - 1.26, x - 0.9, y - 1.02)
    box("Metal1", x - 1.6, y - 2.45, x - 1.2, y + 1.25)
    stack("Metal1", "Metal3", x - 1.7, y - 2.45, x - 1.1, y - 2.15)
    box("Metal3", x - 1.55, replica_line - 0.15, x - 1.25, y - 2.15)
    stack("Metal3", "Metal4", x - 1.55, replica_line - 0.15, x - 1.25, replica_line + 0.15)
    return bases


MIRROR = pya.DCplxTrans(1, 180, True, 3 * PITCH, 0)


# CONTROL TRANSCONDUCTOR AND STEERING MIRRORS
CONTROL = CORE - 1.0  # the control block is drawn in its own frame and lifted by this
PMOS_TOP = -2.6
NMOS_TOP = -17.0
BOTTOM = -41.0


def control():
    devices = {
        "ref": mos("pmosHV", 8.0, 0.9, 1, up(-14.0, PMOS_TOP - 8.0)),
        "refm": mos("pmosHV", 8.0, 0.9, 1, up(-11.5, PMOS_TOP - 8.0)),
        "os": mos("pmosHV", 48.0, 0.9, 4, up(3.5, PMOS_TOP - 12.0)),
        "lp": mos("pmosHV", 12.0, 0.9, 1, up(10.0, PMOS_TOP - 12.0)),
        "ln": mos("pmosHV", 12.0, 0.9, 1, up(13.0, PMOS_TOP - 12.0)),
        "ol": mos("pmosHV", 48.0, 0.9, 4, up(15.5, PMOS_TOP - 12.0)),
        "nref": mos("nmosHV", 64.0, 2.0, 4, down(-2.68, NMOS_TOP)),
        "tp": mos("nmosHV", 80.0, 2.0, 4, down(8.82, NMOS_TOP)),
        "tn": mos("nmosHV", 80.0, 2.0, 4, down(25.82, NMOS_TOP)),
        "ip": mos("nmosHV", 20.0, 0.9, 1, up(10.0, NMOS_TOP + 1.0 - 20.0)),
        "in": mos("nmosHV", 20.0, 0.9, 1, up(13.0, NMOS_TOP + 1.0 - 20.0)),
    }
    degeneration = rppd(0.5, 82.0, pya.DCplxTrans(1, 270, False, -26.0, -39.5))
    # well ties at both ends and one between the reference mirror and the steering mirrors, so that
    # no part of a pmos lies more than 20 um from a well tie (LU.a)
    for x, y in ((-17.0, -4.0), (23.0, -4.0), (-0.5, -9.0)):
        ntap(x, y)
        shape("Metal1", x + 0.3, y + 0.9, x + 0.7, -2.0)
    shape("NWell", -17.62, PMOS_TOP - 12.0 - 0.62, 24.62, PMOS_TOP + 0.62)
    for x in (-6.0, 28.0, 32.0):
        ptap(x, -38.2)
    # ties at the top of the nmos row, in the gaps beside the tail pair, strapped down to the vss
    # rail, so that no part of an nmos lies more than 20 um from a substrate tie (LU.b)
    for x in (-1.84, 15.29):
        ptap(x - 0.25, NMOS_TOP - 2.0, 0.5)
        shape("Metal1", x - 0.15, -37.8, x + 0.15, NMOS_TOP - 1.03)
    gate_p = PMOS_TOP - 12.0 - 0.37
    gate_n = NMOS_TOP + 0.37

    # ib_vco and nref
    ref_drain = devices["ref"]["d"][0].center().x
    shape("Metal1", -12.76, PMOS_TOP - 8.5, ref_drain + 0.3, PMOS_TOP - 8.24)
    shape("Metal1", -12.76, PMOS_TOP - 8.5, -11.16, PMOS_TOP - 8.24)
    jog(ref_drain, PMOS_TOP - 8.37, PMOS_TOP - 4.0, True, False)
    label("Metal2", "ib_vco", ref_drain, PMOS_TOP - 4.0)
    refm_drain = devices["refm"]["d"][0].center().x
    jog(refm_drain, gate_n, PMOS_TOP - 4.0, False, False)
    for drain in devices["nref"]["d"]:
        jog(drain.center().x, gate_n, NMOS_TOP - 0.5, True, False)
    shape("Metal1", -3.1, gate_n - 0.13, -0.6, gate_n + 0.13)
    via("Metal1", "Metal3", 7.9, gate_n - 0.13, 8.48, gate_n + 0.13)
    via("Metal1", "Metal3", 16.34, gate_n - 0.13, 16.92, gate_n + 0.13)
    hwire("Metal3", 7.9, 16.92, gate_n, 0.3)
    shape("Metal1", -12.43, -37.5, -2.75, NMOS_TOP - 16.3)

    # srcp and srcn: tail drains to the input sources and the degeneration ends
    for tail, device, end, step in (("tp", "ip", degeneration["a"], -1), ("tn", "in", degeneration["b"], 1)):
        drains = devices[tail]["d"]
        hwire("Metal2", min(d.left for d in drains), max(d.right for d in drains), NMOS_TOP - 10.0, 0.4)
        inner = max(drains, key=lambda d: -step * d.center().x).center().x
        shape("Metal2", inner - 0.105, NMOS_TOP, inner + 0.105, -15.4)
        via("Metal2", "Metal3", inner - 0.3, -15.7, inner + 0.3, -15.4)
        source = devices[device]["s"].center().x
        shape("Metal1", source - 0.3, -15.7, source + 0.3, -15.4)
        via("Metal1", "Metal3", source - 0.3, -15.7, source + 0.3, -15.4)
        x_end = end.center().x
        hwire("Metal3", min(x_end, source) - 0.15, max(x_end, source) + 0.15, -15.55, 0.3)
        middle = end.center().x
        via("Metal1", "Metal3", middle - 0.2, end.bottom, middle + 0.2, end.top)
        shape("Metal3", middle - 0.2, end.bottom, middle + 0.2, -15.4)

    # gmp and gmn: input drains up to the diode loads, and the load gates out to the mirrors
    for device, load, mirror in (("ip", "lp", "os"), ("in", "ln", "ol")):
        drain = devices[device]["d"][0].center().x
        shape("Metal2", drain - 0.105, NMOS_TOP + 1.0, drain + 0.105, PMOS_TOP - 12.0)
        gate = devices[load]["g"]
        shape("Metal1", gate.left, gate.bottom, drain + 0.3, gate.top)
        cut("Via1", drain, gate_p)
        other = devices[mirror]["g"]
        shape("Metal1", min(gate.left, other.left), gate.bottom, max(gate.right, other.right) if mirror == "ol"
              else gate.left, gate.top)

    # steering outputs to the Metal3 lines on the right edge
    for device, y, x_line in (("os", PMOS_TOP - 5.4, STEER_S_X), ("ol", PMOS_TOP - 7.4, STEER_L_X)):
        drains = devices[device]["d"]
        hwire("Metal2", drains[0].left, drains[-1].right, y, 0.4)
        via("Metal2", "Metal3", drains[-1].left - 0.1, y - 0.3, drains[-1].right + 0.1, y + 0.3)
        hwire("Metal3", drains[-1].left - 0.1, x_line + 0.2, y, 0.3)
        target = (STEER_S_Y if device == "os" else STEER_L_Y) - CONTROL
        vwire("Metal3", x_line, y - 0.15, target + 0.15, 0.4)
        cut("Via3", x_line, target)

    # control inputs down to the bottom edge
    for device, name in (("ip", "vtp"), ("in", "vtn")):
        x = devices[device]["gate_x"][0]
        cut("Via1", x, NMOS_TOP + 1.0 - 20.0 - 0.37)
        vwire("Metal2", x, BOTTOM, NMOS_TOP - 19.0 - 0.225, 0.21)
        label("Metal2", name, x, BOTTOM + 0.1)

    # rails out to the straps
    shape("Metal1", -17.0, -38.2, VSS_STRAP[1], -37.4)
    via("Metal1", "Metal2", VSS_STRAP[0] + 0.1, -38.2, VSS_STRAP[1] - 0.1, -37.4)
    shape("Metal1", -17.2, PMOS_TOP + 0.4, VDDA_STRAP[1], PMOS_TOP + 1.0)
    via("Metal1", "Metal2", VDDA_STRAP[0] + 0.1, PMOS_TOP + 0.4, VDDA_STRAP[1] - 0.1, PMOS_TOP + 1.0)
    shape("ThickGateOx", -18.3, -37.9, 26.4, -1.3)
    return devices


for row in range(7):
    for column in range(4):
        bank_cell(row, column)
    shifter(row)
    decoder(row)
for column in range(4):
    fixed_cell(column)
stages = [stage(IDENTITY, STEER_S_Y), stage(MIRROR, STEER_L_Y)]
with lifted(CONTROL):
    control()
shape("ThickGateOx", -15.5, -0.3, 44.0, BANK_TOP - ROW)

# RAILS AND STRAPS
for row in range(8):
    base = row * ROW
    shape("Metal1", LEFT, base, VSS_STRAP[1], base + 0.4)
    via("Metal1", "Metal2", VSS_STRAP[0] + 0.1, base, VSS_STRAP[1] - 0.1, base + 0.4)
    if row < 7:
        # vdda rail 0.22 um below the next row's vss rail (M1.e, both rails wider than 0.3 um)
        shape("Metal1", LS_A - 4.82, base + 9.4, VDDA_STRAP[1], base + 9.78)
        via("Metal1", "Metal2", VDDA_STRAP[0] + 0.1, base + 9.4, VDDA_STRAP[1] - 0.1, base + 9.78)
        hwire("Metal1", LS_A - 1.78, COLUMNS[3] + 1.8, base + EN_Y, 0.26)
for y1, y2 in RAILS:
    shape("Metal1", UNITS[0] - 3.5, y1, VSS_STRAP[1], y2)
    via("Metal1", "Metal2", VSS_STRAP[0] + 0.1, y1, VSS_STRAP[1] - 0.1, y2)
shape("Metal1", -6.25, Y_LOAD + 2.5, VDDA_STRAP[1], Y_LOAD + 3.6)
via("Metal1", "Metal2", VDDA_STRAP[0] + 0.1, Y_LOAD + 2.5, VDDA_STRAP[1] - 0.1, Y_LOAD + 3.6)
shape("Metal2", VSS_STRAP[0], CONTROL - 38.2, VSS_STRAP[1], BANK_TOP - ROW + 0.4)
shape("Metal2", VDDA_STRAP[0], CONTROL + PMOS_TOP + 0.4, VDDA_STRAP[1], BANK_TOP - ROW - 0.2)
vwire("Metal2", VDDD_X, CELL_Y + 3.56, 6 * ROW + CELL_Y + 4.0, 1.0)
for bit, x in BAND_X.items():
    vwire("Metal4", x, 0.5, 6 * ROW + 2.2, 0.4)
    label("Metal4", "band%d" % bit, x, 0.7)
label("Metal2", "vss", sum(VSS_STRAP) / 2, 40.0)
label("Metal2", "vdda", sum(VDDA_STRAP) / 2, 40.0)
label("Metal2", "vddd", VDDD_X, 30.0)

# BIAS LINES
for y in VBN_Y:
    hwire("Metal4", UNITS[0] + 0.9, VBN_X + 0.2, y, 0.3)
    cut("Via3", VBN_X, y)
vwire("Metal3", VBN_X, VBN_Y[0] - 0.15, VBN_Y[-1] + 0.15, 0.4)
label("Metal3", "vbn", VBN_X, Y_T[0])
hwire("Metal4", UNITS[0] - 1.65, STEER_S_X + 0.2, STEER_S_Y, 0.3)
hwire("Metal4", UNITS[1] + 1.15, STEER_L_X + 0.2, STEER_L_Y, 0.3)

# RING NODES
# Each node runs on Metal3 through the core and on TopMetal1 over its capacitor column. The cross
# tracks between the latch and switching rows all have the same length, and each is tapped by its
# own node and by the two bases that the node drives. A track's neighbours are its complement and
# a vss shield, for every node alike. The base risers are on Metal2, so that they couple neither
# to the Metal3 node lines beside them nor much to the tracks they cross.
CHANNEL = Y_LATCH + 2.4
TRACKS = {"i_p": CHANNEL + 2.2, "i_n": CHANNEL + 4.4, "q_n": CHANNEL + 8.8, "q_p": CHANNEL + 11.0}
for y in TRACKS.values():
    hwire("Metal4", -1.7, COLUMNS[3] + 1.7, y, 0.3)
for y in (CHANNEL, CHANNEL + 6.6, CHANNEL + 13.2):
    hwire("Metal4", -2.2, VSS_STRAP[1], y, 0.3)
    via("Metal2", "Metal4", VSS_STRAP[0] + 0.2, y - 0.15, VSS_STRAP[1] - 0.2, y + 0.15)
drives = [  # stage, base kind, column of the stage, node on that base
    (0, "switch", 0, "q_p"), (0, "switch", 1, "q_n"), (0, "latch", 0, "i_n"), (0, "latch", 1, "i_p"),
    (1, "switch", 0, "i_n"), (1, "switch", 1, "i_p"), (1, "latch", 0, "q_n"), (1, "latch", 1, "q_p")]
for index, kind, column, node in drives:
    start = stages[index][kind][column]
    track = TRACKS[node]
    vwire("Metal2", start.x, min(start.y, track) - 0.2, max(start.y, track) + 0.2, 0.3)
    via("Metal2", "Metal4", start.x - 0.2, track - 0.2, start.x + 0.2, track + 0.2)
for x, node in zip(COLUMNS, NODES):
    vwire("Metal3", x, Y_LATCH - 2.4, TOP + 0.6, 0.4)
    cut("Via3", x, TRACKS[node])
    via("Metal3", "Metal5", x - 0.4, TOP - 0.8, x + 0.4, TOP + 0.6)
    cut("TopVia1", x, TOP - 0.1)
    vwire("TopMetal1", x, TOP - 0.8, BANK_TOP + 1.0, 1.64)
    label("TopMetal1", node, x, BANK_TOP + 0.8)

# SHIELDS
# Vss on TopMetal1 between the columns and outside them, so that every node has the same neighbours
for k in range(5):
    x = k * PITCH - PITCH / 2
    vwire("TopMetal1", x, -0.5, BANK_TOP, 1.64)
    via("Metal1", "Metal5", x - 0.35, -0.15, x + 0.35, 0.55)
    cut("TopVia1", x, 0.2)

finish(OUTPUT)
