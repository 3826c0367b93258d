import os

import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(PDK, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUTPUT = "build/layout/ring_vco.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring_vco")
library = pya.Layout()
library.read(STDCELLS)
IDENTITY = pya.DCplxTrans()


def shape(name, x1, y1, x2, y2, trans=IDENTITY):
    area = trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(area)
    return area


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def cut_array(cut, area, size, space, inset):
    inner = area.enlarged(-inset, -inset)
    count_x = max(1, int((inner.width() + space + 1e-6) // (size + space)))
    count_y = max(1, int((inner.height() + space + 1e-6) // (size + space)))
    x0 = inner.center().x - (count_x * size + (count_x - 1) * space) / 2
    y0 = inner.center().y - (count_y * size + (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = round(x0 + i * (size + space), 3)
            y = round(y0 + j * (size + space), 3)
            shape(cut, x, y, x + size, y + size)


def via(lower, upper, x1, y1, x2, y2):
    # stacked cuts with a pad on every metal between lower and upper
    area = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    first = METALS.index(lower)
    last = METALS.index(upper)
    for level in range(first, last):
        if CUTS[level] == "TopVia1":
            cut_array("TopVia1", area, 0.42, 0.42, 0.42)
        else:
            inset = 0.05 if min(area.width(), area.height()) >= 0.29 else 0.0
            cut_array(CUTS[level], area, 0.19, 0.22, inset)
    for level in range(first, last + 1):
        shape(METALS[level], area.left, area.bottom, area.right, area.top)


def place(pcell, params, trans):
    master = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(master.cell_index(), trans))


def standard_cell(name, x, y):
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, False, x, y)))


# DEVICES
# Every device returns its pins in top-cell coordinates. A MOS gets a poly bar with contacts
# below its fingers, its sources joined by a Metal1 bar above them and its drains brought up
# to Metal2 stripes, in the device's own frame.

def mos(kind, width, length, fingers, trans):
    place(kind, {"w": "%gu" % width, "l": "%gu" % length, "ng": fingers}, trans)
    finger = width / fingers
    pitch = length + 0.38
    gate_end = 0.34 + (fingers - 1) * pitch + length
    shape("GatPoly", 0.34, -0.56, gate_end, -0.18, trans)
    for k in range(fingers):
        centre = 0.34 + k * pitch + length / 2
        for x in [centre + 0.25 * d * length for d in ((-1, 1) if length > 1 else (0,))]:
            shape("Cont", x - 0.08, -0.45, x + 0.08, -0.29, trans)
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


def npn(emitters, trans):
    place("npn13G2", {"Nx": emitters}, trans)
    span = (emitters - 1) * 1.85
    top_bar = (1.01, 1.25) if emitters == 1 else (1.02, 1.46)
    return {"c": trans * pya.DBox(-0.925, top_bar[0], 0.925 + span, top_bar[1]),
            "b": trans * pya.DBox(-0.975, -1.26, 0.975 + span, -1.02),
            "e": trans * pya.DBox(-0.925, -0.785, 0.925 + span, 0.77)}


def rppd(width, length, trans):
    place("rppd", {"w": "%gu" % width, "l": "%gu" % length}, trans)
    return {"a": trans * pya.DBox(0.02, -0.43, width - 0.02, -0.13),
            "b": trans * pya.DBox(0.02, length + 0.13, width - 0.02, length + 0.43)}


def cmim(side, x, y):
    place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, pya.DCplxTrans(1, 0, False, x, y))
    return {"bottom": pya.DBox(x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6),
            "top": pya.DBox(x + 0.275, y + 0.275, x + side - 0.275, y + side - 0.275)}


def ptap(x, y):
    place("ptap1", {"w": "1u", "l": "1u"}, pya.DCplxTrans(1, 0, False, x, y))


def ntap(x, y):
    place("ntap1", {"w": "1u", "l": "1u"}, pya.DCplxTrans(1, 0, False, x, y))


def up(x, y):
    return pya.DCplxTrans(1, 0, False, x, y)


def down(x, y):
    # turned half round: sources below, gate above
    return pya.DCplxTrans(1, 180, False, x, y)


def flipped(x, y):
    return pya.DCplxTrans(1, 0, True, x, y)


# FLOORPLAN
# Four equal columns, one per ring node, in the order i_p i_n q_n q_p. The core (stage I over
# the first two, stage Q its mirror image over the last two) sits on top with the ring ports on
# its top edge, the band bank under it, level shifters and decoder to its left, the control
# transconductor at the bottom and the supply straps and bias lines on the right.
PITCH = 12.5
COLUMNS = [k * PITCH for k in range(4)]
NODES = ["i_p", "i_n", "q_n", "q_p"]
ROW = 10.0
SEGMENTS = [  # cap side, switch width, switch fingers
    (6.85, 12.0, 4), (6.37, 10.4, 4), (5.79, 8.6, 4), (5.31, 7.2, 2),
    (4.85, 6.0, 2), (4.51, 5.2, 2), (4.21, 4.6, 2)]
FIXED_SIDE = 7.54
BANK_TOP = 8 * ROW
CORE = BANK_TOP + 1.0
LEFT = -31.0
RIGHT = 61.0
VSS_STRAP = (52.0, 54.0)
VDDA_STRAP = (55.0, 57.0)
STEER_S_X = 58.1
STEER_L_X = 59.1
VBN_X = 60.1


# BAND BANK
# One row per segment, the fixed node capacitors on top. Under every capacitor sit its switch
# (turned so that its sources land on the row's vss rail) and its pull-up, whose well is tied
# to the row's vdda rail.

def bank_cell(row, column):
    base = row * ROW
    side, width, fingers = SEGMENTS[row]
    finger = width / fingers
    x = COLUMNS[column]
    cap = cmim(side, x - side / 2, base + (ROW - side) / 2)
    switch = mos("nmosHV", width, 0.45, fingers, down(x - 0.8, base + finger + 0.6))
    pullup = mos("pmosHV", 0.5, 0.45, 1, up(x + 1.2, base + 8.7))
    ntap(x + 3.0, base + 8.2)
    shape("NWell", x + 0.58, base + 7.58, x + 4.62, base + 9.82)
    ptap(x - 6.0, base)
    return {"cap": cap, "switch": switch, "pullup": pullup, "x": x, "base": base}


def fixed_cell(column):
    x = COLUMNS[column]
    cap = cmim(FIXED_SIDE, x - FIXED_SIDE / 2, BANK_TOP - ROW + (ROW - FIXED_SIDE) / 2)
    ptap(x - 6.0, BANK_TOP - ROW)
    return {"cap": cap, "x": x}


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
    return devices


def decoder(row):
    base = row * ROW
    standard_cell(DECODERS[row], DECODER_X, base + 2.6)
    standard_cell("sg13g2_inv_1", INVERTER_X, base + 2.6)
    shape("NWell", DECODER_X - 0.24, base + 4.35, INVERTER_X + 1.68, base + 6.77)


# RING CORE
# Stage I is drawn in its own frame over the first two columns; stage Q is the same drawing
# mirrored about the line between the stages. Column 0 of a stage carries the load, the
# switching transistor and the latch transistor whose collectors form the stage's p node.
Y_RS = CORE + 1.2
Y_TS = Y_RS + 8.3
Y_RL = Y_TS + 5.35
Y_TL = Y_RL + 8.3
Y_LATCH = Y_TL + 7.45
Y_SWITCH = Y_LATCH + 9.6
Y_LOAD = Y_SWITCH + 4.7
TOP = Y_LOAD + 4.1
STAGE_CENTRE = PITCH / 2


def stage(frame):
    def at(x, y, turn=up):
        return frame * turn(x, y)

    xs = STAGE_CENTRE
    parts = {"load": [], "switch": [], "latch": []}
    for column in range(2):
        x = column * PITCH
        parts["load"].append(rppd(2.0, 2.3, at(x - 1.0, Y_LOAD)))
        parts["switch"].append(npn(1, at(x, Y_SWITCH)))
        parts["latch"].append(npn(1, at(x, Y_LATCH, flipped)))
    parts["tail_s"] = npn(5, at(xs - 8.0, Y_TS))
    parts["steer_s"] = npn(1, at(xs + 6.0, Y_TS))
    parts["tail_l"] = npn(4, at(xs - 5.5, Y_TL))
    parts["steer_l"] = npn(1, at(xs + 6.6, Y_TL))
    parts["r_tail_s"] = rppd(5.0, 4.0, at(xs - 6.8, Y_RS))
    parts["r_steer_s"] = rppd(1.0, 4.0, at(xs + 5.5, Y_RS))
    parts["r_tail_l"] = rppd(4.0, 4.0, at(xs - 4.725, Y_RL))
    parts["r_steer_l"] = rppd(1.0, 4.0, at(xs + 6.1, Y_RL))
    for x in (xs - 10.5, xs + 1.0, xs + 8.5):
        for y in (CORE, Y_RL - 1.2):
            place("ptap1", {"w": "1u", "l": "1u"}, at(x, y))
    return parts


MIRROR = pya.DCplxTrans(1, 180, True, 3 * PITCH, 0)


def replicas():
    x = 48.0
    return {"s": npn(1, up(x, Y_TS)), "l": npn(1, up(x, Y_TL)),
            "r_s": rppd(1.0, 4.0, up(x - 0.5, Y_RS)), "r_l": rppd(1.0, 4.0, up(x - 0.5, Y_RL))}


# CONTROL TRANSCONDUCTOR AND STEERING MIRRORS
PMOS_TOP = -2.6
NMOS_TOP = -17.0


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
    devices["deg"] = rppd(0.5, 82.0, pya.DCplxTrans(1, 270, False, -26.0, -39.5))
    for x in (-17.0, 23.0):
        ntap(x, -4.0)
    shape("NWell", -17.62, PMOS_TOP - 12.0 - 0.62, 24.62, PMOS_TOP + 0.62)
    for x in (-6.0, 28.0, 32.0):
        ptap(x, -38.2)
    return devices


bank = [[bank_cell(row, column) for column in range(4)] for row in range(7)]
fixed = [fixed_cell(column) for column in range(4)]
shifters = [shifter(row) for row in range(7)]
for row in range(7):
    decoder(row)
stages = [stage(IDENTITY), stage(MIRROR)]
replica = replicas()
ctrl = control()
shape("ThickGateOx", -15.5, -0.3, 44.0, BANK_TOP - ROW)
shape("ThickGateOx", -18.3, -37.9, 26.4, -1.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
