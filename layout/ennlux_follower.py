# ---------------------------------------------------------------------------
# ennlux_follower.py : draws the output followers and their sinks
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from devices import (
    MET1, MET2, POLY, STUB,
    Canvas, hwire, li_bar, mos, ptap, save, stub, via1, vwire,
)


# ---------------------------------------------------------------------------
# Geometry, um (x from the block's axis, y from its lower edge)
# ---------------------------------------------------------------------------
VSS_Y       = 0.4
SINK_Y      = 1.5
SINK_W      = 20.0        # four fingers of 20, l = 1
VBN_Y       = SINK_Y + SINK_W + 0.415
OUT_Y       = VBN_Y + 0.635
IN_Y        = OUT_Y + 0.635
FOLLOWER_Y  = IN_Y + 0.415
FOLLOWER_W  = 15.0        # four fingers of 15, l = 0.25
VDD_Y       = FOLLOWER_Y + FOLLOWER_W + 0.6

SINK_X      = -6.33       # left side; the right one is its mirror
FOLLOWER_X  = -4.83
TAP_X       = -7.13       # substrate columns at both edges and on the axis
EDGE        = 7.33


def side(canvas):
    """Left side, inp to outp; the mirror draws inn to outn."""
    # sink: sources down to the vss rail, drains up to the output track
    sink = mos(canvas, SINK_X, SINK_Y, SINK_W, 1.0, 4, bar="open")
    pad_x = sink.strips[2]
    li_bar(canvas, sink.strips[0] - 0.165, sink.strips[-1] + 0.165, VBN_Y - 0.165, [pad_x])
    via1(canvas, pad_x, VBN_Y)
    for index, sx in enumerate(sink.strips):
        if index % 2 == 0:
            vwire(canvas, MET1, sx, VSS_Y, SINK_Y + 0.2, STUB)
        else:
            stub(canvas, sx, SINK_Y + SINK_W - 0.2, OUT_Y)

    # follower: drains up to the vdd rail, sources down to the output track
    follower = mos(canvas, FOLLOWER_X, FOLLOWER_Y, FOLLOWER_W, 0.25, 4, bar="open")
    for gx0, gx1 in follower.gates:
        canvas.box(POLY, gx0, FOLLOWER_Y - 0.25, gx1, FOLLOWER_Y)
    pad_x = follower.strips[2]
    li_bar(canvas, follower.gates[0][0], follower.gates[-1][1], IN_Y - 0.165, [pad_x])
    via1(canvas, pad_x, IN_Y)
    for index, sx in enumerate(follower.strips):
        if index % 2 == 0:
            vwire(canvas, MET1, sx, FOLLOWER_Y + FOLLOWER_W - 0.2, VDD_Y, STUB)
        else:
            stub(canvas, sx, FOLLOWER_Y + 0.2, OUT_Y)

    # input and output tracks out to the block's edge
    hwire(canvas, MET2, -EDGE, pad_x + 0.16, IN_Y)
    hwire(canvas, MET2, -EDGE, sink.strips[3] + 0.16, OUT_Y)
    ptap(canvas, TAP_X, VSS_Y + 0.2, TAP_X + 0.4, VDD_Y - 0.6, metal=False)


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vbn"]


def follower(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennlux_follower")
    canvas = Canvas(layout, top)

    # rails, the substrate strip under vss and a column on the axis
    hwire(canvas, MET1, -EDGE, EDGE, VSS_Y, 0.8)
    ptap(canvas, -EDGE + 0.2, VSS_Y - 0.2, EDGE - 0.2, VSS_Y + 0.2)
    ptap(canvas, -0.2, VSS_Y + 0.2, 0.2, VDD_Y - 0.6, metal=False)
    hwire(canvas, MET1, -EDGE, EDGE, VDD_Y, 0.8)

    # both sides mirrored about the axis, vbn shared across it
    for trans in (db.DTrans(), db.DTrans(db.DTrans.M90)):
        canvas.trans = trans
        side(canvas)
    canvas.trans = db.DTrans()
    hwire(canvas, MET2, -EDGE + 1.5, EDGE - 1.5, VBN_Y)

    # port labels
    canvas.label(MET1, "vdd", 0.0, VDD_Y)
    canvas.label(MET1, "vss", 0.0, VSS_Y)
    canvas.label(MET2, "vbn", 0.0, VBN_Y)
    for x, inp, out in ((-EDGE + 0.2, "inp", "outp"), (EDGE - 0.2, "inn", "outn")):
        canvas.label(MET2, inp, x, IN_Y)
        canvas.label(MET2, out, x, OUT_Y)

    save(layout, top, path)


if __name__ == "__main__":
    follower(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_follower.gds")
