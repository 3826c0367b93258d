import contextlib
import os

import pya

if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set: the kit's layers and cells are read from $PDK_ROOT/ihp-sg13g2")
PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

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
top = None
IDENTITY = pya.DCplxTrans()
lift = [0.0]  # vertical offset of the block being drawn


def begin(name):
    global top
    top = layout.create_cell(name)
    return top


def finish(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


@contextlib.contextmanager
def lifted(offset):
    lift[0] = offset
    yield
    lift[0] = 0.0


def shape(name, x1, y1, x2, y2, trans=IDENTITY):
    area = trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(area.moved(0, lift[0]))
    return area


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y + lift[0]))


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


def hwire(name, x1, x2, y, width):
    return shape(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    return shape(name, x - width / 2, y1, x + width / 2, y2)


def cut(name, x, y):
    size = 0.42 if name == "TopVia1" else 0.19
    shape(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, trans):
    master = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(master.cell_index(), pya.DCplxTrans(0, lift[0]) * trans))


# DEVICES

def npn(emitters, trans):
    # collector bar on Metal1 at y 1.01 to 1.25 (1.02 to 1.46 for more than one emitter), base bar
    # at -1.26 to -1.02, emitter on Metal2 at -0.785 to 0.77, emitters 1.85 um apart
    place("npn13G2", {"Nx": emitters}, trans)


def rppd(width, length, trans):
    place("rppd", {"w": "%gu" % width, "l": "%gu" % length}, trans)
    return {"a": trans * pya.DBox(0.02, -0.43, width - 0.02, -0.13),
            "b": trans * pya.DBox(0.02, length + 0.13, width - 0.02, length + 0.43)}


def ptap(x, y, width=1.0):
    place("ptap1", {"w": "%gu" % width, "l": "1u"}, pya.DCplxTrans(1, 0, False, x, y))


def ntap(x, y):
    place("ntap1", {"w": "1u", "l": "1u"}, pya.DCplxTrans(1, 0, False, x, y))


def up(x, y):
    return pya.DCplxTrans(1, 0, False, x, y)


def down(x, y):
    # turned half round: sources below, gate above
    return pya.DCplxTrans(1, 180, False, x, y)


def flipped(x, y):
    return pya.DCplxTrans(1, 0, True, x, y)


def framed(frame):
    def at(x, y, turn=up):
        return frame * turn(x, y)

    def box(name, x1, y1, x2, y2):
        area = frame * pya.DBox(x1, y1, x2, y2)
        return shape(name, area.left, area.bottom, area.right, area.top)

    def stack(lower, upper, x1, y1, x2, y2):
        area = frame * pya.DBox(x1, y1, x2, y2)
        via(lower, upper, area.left, area.bottom, area.right, area.top)

    def point(x, y):
        return frame * pya.DPoint(x, y)

    return at, box, stack, point
