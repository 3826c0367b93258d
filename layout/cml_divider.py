import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import *  # noqa: E402,F403

OUTPUT = "build/layout/cml_divider.gds"

top = begin("cml_divider")

# FLOORPLAN
# The master latch is drawn over two columns left of x = 0 and the slave is its mirror image, so
# the output columns read ip in qn qp from left to right. Each column holds, from the top, its
# load, the track transistor, the cross channel, the hold transistor and one clock switch, and
# each latch has its four-emitter tail under its clock pair. The clock followers stand in two
# wing columns on the left and the dummy followers are their mirror image on the right, so the
# clock and dummy inputs leave the bottom edge alike.
PITCH = 7.2
X_P = -1.5 * PITCH  # column of the latch's p output
X_N = -0.5 * PITCH
CENTRE = -PITCH
WINGS = {"ckp": -3.5 * PITCH, "ckn": -2.5 * PITCH}
EDGE = 29.8
MIRROR = pya.DCplxTrans(1, 180, True, 0, 0)

Y_RESISTOR = 1.2
Y_TAIL = Y_RESISTOR + 8.3
Y_CLOCK = Y_TAIL + 8.4
Y_HOLD = Y_CLOCK + 8.0
Y_TRACK = Y_HOLD + 12.1
Y_LOAD = Y_TRACK + 4.7
VDDA_RAIL = (Y_LOAD + 3.3, Y_LOAD + 4.4)
TOP = VDDA_RAIL[1] + 0.9

# Channels on Metal4, vss on every even line
CLOCK_LINES = [Y_TAIL + 2.4 + k for k in range(5)]
CROSS_LINES = [Y_HOLD + 2.2 + k for k in range(9)]
CLOCK_TRACKS = {"ckfp": CLOCK_LINES[1], "ckfn": CLOCK_LINES[3]}
CROSS_TRACKS = {"ip": CROSS_LINES[1], "in": CROSS_LINES[3], "qn": CROSS_LINES[5], "qp": CROSS_LINES[7]}
VSS_STRAP = (EDGE - 1.0, EDGE)


# LATCH
# Track transistors face the hold transistors across the cross channel, base to base. Every
# output drives one track base above the channel and one hold base below it, so its two base
# risers add up to the same length whichever channel line it takes.

def latch(frame):
    at, box, stack, point = framed(frame)
    for x in (X_P, X_N):
        rppd(2.0, 3.1, at(x - 1.0, Y_LOAD))
        npn(1, at(x, Y_TRACK))
        npn(1, at(x, Y_HOLD, flipped))
        npn(1, at(x, Y_CLOCK))
    tail_x = CENTRE - 2.775
    npn(4, at(tail_x, Y_TAIL))
    rppd(4.0, 4.0, at(CENTRE - 2.0, Y_RESISTOR))

    # outputs: load, track and hold collectors on a Metal3 line to the top edge
    for x in (X_P, X_N):
        box("Metal1", x - 0.6, Y_TRACK + 1.01, x + 0.6, Y_LOAD - 0.13)
        stack("Metal1", "Metal3", x - 0.4, Y_LOAD - 0.43, x + 0.4, Y_LOAD - 0.13)
        box("Metal1", x - 0.4, Y_HOLD - 2.4, x + 0.4, Y_HOLD - 1.01)
        stack("Metal1", "Metal3", x - 0.4, Y_HOLD - 2.4, x + 0.4, Y_HOLD - 1.8)
        box("Metal3", x - 0.2, Y_HOLD - 2.4, x + 0.2, TOP)

    # base pins, brought out beside the bars
    for x in (X_P, X_N):
        for y in (Y_TRACK, Y_CLOCK):
            box("Metal1", x + 0.9, y - 1.26, x + 1.75, y - 1.02)
            stack("Metal1", "Metal2", x + 1.15, y - 1.29, x + 1.75, y - 0.99)
        box("Metal1", x - 1.75, Y_HOLD + 1.02, x - 0.9, Y_HOLD + 1.26)
        stack("Metal1", "Metal2", x - 1.75, Y_HOLD + 0.99, x - 1.15, Y_HOLD + 1.29)

    # track pair emitters down to the p clock switch on Metal3
    box("Metal2", X_P + 0.9, Y_TRACK - 0.3, X_N - 0.9, Y_TRACK + 0.3)
    stack("Metal2", "Metal3", CENTRE - 0.8, Y_TRACK - 0.3, CENTRE - 0.2, Y_TRACK + 0.3)
    box("Metal3", CENTRE - 0.8, Y_CLOCK + 1.01, CENTRE - 0.2, Y_TRACK + 0.3)
    box("Metal3", X_P - 0.4, Y_CLOCK + 1.01, CENTRE - 0.2, Y_CLOCK + 1.25)
    stack("Metal1", "Metal3", X_P - 0.4, Y_CLOCK + 1.03, X_P + 0.4, Y_CLOCK + 1.23)

    # hold pair emitters down to the n clock switch on Metal2
    box("Metal2", X_P + 0.9, Y_HOLD - 0.3, X_N - 0.9, Y_HOLD + 0.3)
    box("Metal2", CENTRE + 0.2, Y_CLOCK + 1.01, CENTRE + 0.8, Y_HOLD + 0.3)
    box("Metal2", CENTRE + 0.2, Y_CLOCK + 1.01, X_N + 0.4, Y_CLOCK + 1.25)
    stack("Metal1", "Metal2", X_N - 0.4, Y_CLOCK + 1.03, X_N + 0.4, Y_CLOCK + 1.23)

    # clock pair emitters down to the tail
    box("Metal2", X_P + 0.9, Y_CLOCK - 0.3, X_N - 0.9, Y_CLOCK + 0.3)
    box("Metal2", CENTRE - 0.3, Y_TAIL + 1.02, CENTRE + 0.3, Y_CLOCK + 0.3)
    stack("Metal1", "Metal2", CENTRE - 0.3, Y_TAIL + 1.02, CENTRE + 0.3, Y_TAIL + 1.46)

    # tail base on the vbn line, emitter resistor
    stack("Metal1", "Metal4", tail_x - 0.95, Y_TAIL - 1.24, tail_x - 0.15, Y_TAIL - 1.04)
    stack("Metal1", "Metal2", CENTRE - 1.98, Y_RESISTOR + 4.13, CENTRE + 1.98, Y_RESISTOR + 4.43)
    box("Metal2", CENTRE - 2.0, Y_RESISTOR + 4.13, CENTRE + 2.0, Y_TAIL - 0.5)

    return {"node": [point(X_P, 0).x, point(X_N, 0).x],
            "track": [point(X_P + 1.45, Y_TRACK - 1.14), point(X_N + 1.45, Y_TRACK - 1.14)],
            "hold": [point(X_P - 1.45, Y_HOLD + 1.14), point(X_N - 1.45, Y_HOLD + 1.14)],
            "clock": [point(X_P + 1.45, Y_CLOCK - 1.14), point(X_N + 1.45, Y_CLOCK - 1.14)]}


# CLOCK FOLLOWERS
# A follower sits in the clock row with its tail and emitter resistor under it. Its input leaves
# the base bar on a Metal2 riser straight down to the bottom edge, between the tail's emitter
# resistor and a vss line, and its output runs down on Metal3 to the tail's collector.

def follower(frame, x, name, track):
    at, box, stack, point = framed(frame)
    npn(1, at(x, Y_CLOCK))
    npn(1, at(x, Y_TAIL))
    rppd(1.0, 4.0, at(x - 0.5, Y_RESISTOR))

    box("Metal1", x - 0.6, Y_CLOCK + 1.01, x + 0.6, VDDA_RAIL[1])

    stack("Metal2", "Metal3", x - 0.3, Y_CLOCK - 0.3, x + 0.3, Y_CLOCK + 0.3)
    box("Metal3", x - 0.2, Y_TAIL + 1.03, x + 0.2, Y_CLOCK + 0.3)
    stack("Metal1", "Metal3", x - 0.4, Y_TAIL + 1.03, x + 0.4, Y_TAIL + 1.23)
    if track is not None:
        centre = point(x, track)
        cut("Via3", centre.x, centre.y)

    box("Metal1", x + 0.9, Y_CLOCK - 1.26, x + 1.75, Y_CLOCK - 1.02)
    stack("Metal1", "Metal2", x + 1.15, Y_CLOCK - 1.29, x + 1.75, Y_CLOCK - 0.99)
    box("Metal2", x + 1.3, 0.0, x + 1.6, Y_CLOCK - 0.99)
    pin = point(x + 1.45, 0.2)
    label("Metal2", name, pin.x, pin.y)
    box("Metal2", x + 2.3, 0.2, x + 2.6, CLOCK_LINES[0])
    stack("Metal1", "Metal2", x + 2.25, 0.2, x + 2.65, 0.8)
    stack("Metal2", "Metal4", x + 2.25, CLOCK_LINES[0] - 0.2, x + 2.65, CLOCK_LINES[0] + 0.2)

    box("Metal1", x - 1.75, Y_TAIL - 1.26, x - 0.9, Y_TAIL - 1.02)
    stack("Metal1", "Metal4", x - 1.75, Y_TAIL - 1.24, x - 0.95, Y_TAIL - 1.04)
    stack("Metal1", "Metal2", x - 0.48, Y_RESISTOR + 4.13, x + 0.48, Y_RESISTOR + 4.43)
    box("Metal2", x - 0.5, Y_RESISTOR + 4.13, x + 0.5, Y_TAIL - 0.5)
    return point(x, Y_CLOCK).x


master = latch(IDENTITY)
slave = latch(MIRROR)
clock_x = {"ckfp": follower(IDENTITY, WINGS["ckp"], "ckp", CLOCK_TRACKS["ckfp"]),
           "ckfn": follower(IDENTITY, WINGS["ckn"], "ckn", CLOCK_TRACKS["ckfn"])}
follower(MIRROR, WINGS["ckp"], "dckp", None)
follower(MIRROR, WINGS["ckn"], "dckn", None)

# RAILS AND STRAPS
shape("Metal1", -EDGE, 0.0, EDGE, 1.0)
for x in (-22.1, -14.3, -0.5, 13.3, 21.1):
    ptap(x, 0.0)
shape("Metal1", -EDGE, VDDA_RAIL[0], EDGE, VDDA_RAIL[1])
for side in (-1, 1):
    strap = sorted(side * x for x in VSS_STRAP)
    shape("Metal2", strap[0], 0.0, strap[1], CROSS_LINES[-1] + 0.15)
    via("Metal1", "Metal2", strap[0] + 0.1, 0.1, strap[1] - 0.1, 0.9)
    for y in CLOCK_LINES[0::2] + CROSS_LINES[0::2]:
        via("Metal2", "Metal4", strap[0] + 0.2, y - 0.15, strap[1] - 0.2, y + 0.15)
for y in CLOCK_LINES[0::2] + CROSS_LINES[0::2]:
    hwire("Metal4", -EDGE, EDGE, y, 0.3)
hwire("Metal4", -EDGE + 1.5, EDGE - 1.5, Y_TAIL - 1.14, 0.3)
label("Metal1", "vss", 0.0, 0.5)
label("Metal1", "vdda", 0.0, sum(VDDA_RAIL) / 2)
label("Metal4", "vbn", -EDGE + 1.7, Y_TAIL - 1.14)

# CLOCK TRACKS
# The track clock of the master and the hold clock of the slave share ckfp, the other two ckfn.
# The ckn follower and both ckfn bases stand one pitch right of their ckfp counterparts, so the
# two tracks have the same length.
clock_bases = {"ckfp": [master["clock"][0], slave["clock"][1]], "ckfn": [master["clock"][1], slave["clock"][0]]}
for net, bases in clock_bases.items():
    y = CLOCK_TRACKS[net]
    xs = [clock_x[net]] + [base.x for base in bases]
    hwire("Metal4", min(xs) - 0.2, max(xs) + 0.2, y, 0.3)
    for base in bases:
        vwire("Metal2", base.x, y - 0.2, base.y + 0.2, 0.3)
        via("Metal2", "Metal4", base.x - 0.2, y - 0.2, base.x + 0.2, y + 0.2)

# CROSS TRACKS
# Equal lines across both latches, each between two vss lines and tapped by its output line
# and the two bases it drives.
outputs = {"ip": master["node"][0], "in": master["node"][1], "qp": slave["node"][0], "qn": slave["node"][1]}
drives = [  # latch, base kind, column, output on that base
    (master, "track", 0, "qp"), (master, "track", 1, "qn"), (master, "hold", 0, "in"), (master, "hold", 1, "ip"),
    (slave, "track", 0, "in"), (slave, "track", 1, "ip"), (slave, "hold", 0, "qn"), (slave, "hold", 1, "qp")]
for y in CROSS_TRACKS.values():
    hwire("Metal4", X_P - 1.7, -X_P + 1.7, y, 0.3)
for owner, kind, column, net in drives:
    base = owner[kind][column]
    y = CROSS_TRACKS[net]
    vwire("Metal2", base.x, min(base.y, y) - 0.2, max(base.y, y) + 0.2, 0.3)
    via("Metal2", "Metal4", base.x - 0.2, y - 0.2, base.x + 0.2, y + 0.2)
for net, x in outputs.items():
    cut("Via3", x, CROSS_TRACKS[net])
    label("Metal3", net, x, TOP - 0.2)

finish(OUTPUT)
