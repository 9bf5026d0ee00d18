# ---------------------------------------------------------------------------
# ennlux_bias.py : draws the reference diode and vbn's filter
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from devices import (
    MET1, MET2, MET3, MET4, STUB,
    Canvas, hwire, mim, mos, ptap, resistor, stack, via1, via3, vwire, save,
)


# ---------------------------------------------------------------------------
# Geometry, um (x from the block's left edge, y from its lower edge)
# ---------------------------------------------------------------------------
VSS_Y       = 0.4
DIODE_X     = 1.5         # one finger of 4 x 1 between two dummy fingers
DIODE_Y     = 1.6
RES_X       = 5.5         # res_high_po_0p35, 20 long, beside the diode
RES_Y       = 1.6
MIM_X       = 8.0         # capm, 30 x 30, 1.34 from other met3
MIM_Y       = 1.2
LINK_Y      = 24.72       # vbn from the resistor's upper head to the plate
VDD_Y       = 32.0
EDGE        = 38.2


def bias(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennlux_bias")
    canvas = Canvas(layout, top)

    # rails and the substrate strip under vss
    hwire(canvas, MET1, 0.0, EDGE, VSS_Y, 0.8)
    ptap(canvas, 0.2, VSS_Y - 0.2, EDGE - 0.2, VSS_Y + 0.2)
    hwire(canvas, MET1, 0.0, EDGE, VDD_Y, 0.8)

    # reference diode: gate bar over the finger joined to its drain
    diode = mos(canvas, DIODE_X, DIODE_Y, 4.0, 1.0, 1, bar="top", dummies=True)
    drain, source = diode.strips
    vwire(canvas, MET1, drain, DIODE_Y + 3.8, diode.bar[3], STUB)
    canvas.box(MET1, drain, diode.bar[1], diode.bar[0] + 0.2, diode.bar[3])
    vwire(canvas, MET1, source, VSS_Y, DIODE_Y + 0.2, STUB)

    # filter resistor from the diode up to vbn
    low, high = resistor(canvas, RES_X, RES_Y, 0.35, 20.0)
    via1(canvas, drain, low[1])
    via1(canvas, low[0], low[1])
    hwire(canvas, MET2, drain - 0.16, low[0] + 0.16, low[1])

    # filter capacitor, its plate down to vss and its top plate up to vbn
    plate = mim(canvas, MIM_X, MIM_Y, 30.0, 30.0)
    canvas.box(MET3, MIM_X - 0.2, VSS_Y - 0.25, MIM_X + 30.2, MIM_Y)
    for x in (MIM_X + 2.0, MIM_X + 10.0, MIM_X + 18.0, MIM_X + 26.0):
        stack(canvas, x, VSS_Y, MET3)
    stack(canvas, high[0], LINK_Y, MET3)
    via3(canvas, high[0], LINK_Y)
    hwire(canvas, MET4, high[0] - 0.2, plate[0] + 1.0, LINK_Y, 0.6)

    # port labels
    canvas.label(MET1, "vdd", EDGE / 2, VDD_Y)
    canvas.label(MET1, "vss", EDGE / 2, VSS_Y)
    canvas.label(MET2, "ibias", (drain + low[0]) / 2, low[1])
    canvas.label(MET1, "vbn", high[0], high[1] - 0.6)

    save(layout, top, path)


if __name__ == "__main__":
    bias(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_bias.gds")
