# ---------------------------------------------------------------------------
# ennlux_strongarm.py : draws the comparator, its filters and latch
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from devices import (
    LICON, LI, LVTN, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, STUB,
    Canvas, hwire, li_bar, mcon, mim, mos, ntap, place_kit_cell, ptap, resistor, save, stack, stub,
    via1, via2, via3, vwire, well_tap,
)


# ---------------------------------------------------------------------------
# Geometry, um (x from the block's axis, y from its lower edge)
# ---------------------------------------------------------------------------
# A few tenths of a fF more on one regeneration node, or one more edge
# coupled into it, decides mV to that side. Every differential net is
# therefore drawn as the mirror image of its twin, and where twins must
# change sides they cross once on the axis (see cross()).
VPWR_Y      = 0.24        # NOR row flipped, its vdd rail at the lower edge
KIT_Y       = 2.96        # NOR row's vss rail
SUB_TAP     = (3.5, 3.84)
RISER_Y     = 3.55
NMOS_Y      = 4.9
CLKB_Y      = NMOS_Y - 0.415
OUT_LOW     = 8.4         # outp on the left and outn on the right
OUT_HIGH    = 9.02        # the other way round
GATE_PAD_Y  = 8.71
PMOS_Y      = 10.0
FILTN_Y     = 16.7
DRAIN_LOW   = 17.32       # dp on the left and dn on the right
DRAIN_HIGH  = 17.94
FILTP_Y     = 18.56
PAIR_Y      = 18.975      # li bar centred on the filtp track
PAIR_W      = 10.0
TAIL_TRACK  = 29.6
TAIL_Y      = 30.8
TAIL_W      = 8.0
VDD_Y       = 39.55
CLOCK_Y     = VDD_Y + 2.72     # clock row flipped, its vdd rail on the upper one
BLOCK_TOP   = CLOCK_Y + 0.82

PAIR_ORDER  = "ABBA"      # A xmip (filtp, dp), B xmin (filtn, dn)
PAIR_WIDTH  = 2.91        # two fingers of l = 1
PAIR_GAP    = 1.2         # holds one dummy finger
RESET_X     = -7.4
INVERTER_X  = -5.79
GATE_PAD_X  = -4.4
CLKB_X      = -4.11       # over the gap between the left A and B islands
OUT_CROSS   = 0.4
DRAIN_CROSS = 0.8
HALF_WIDTH  = 8.9         # substrate strip
WELL_TIE_X  = -9.4        # n-well tie up each side of the pfets

RES_X       = -11.0       # input resistor, 0.69 wide
FILTER_X    = -9.2        # filter node's via stack up to met4
VDD_STRAP_X = -12.2
MIM_X       = -50.0       # capm, 36 x 36, 1.34 from other met3
MIM_Y       = 3.4
BLOCK_EDGE  = 50.2
VSS_STACK_X = -14.8       # clock row's vss down to the filters' plates

# The NORs are translated copies with a tap cell on each side, so their
# inputs see the same cells around them and sit mirrored about the axis.
# The clock inverter has its own row at the upper edge, away from them.
NOR_X       = {"norq": -2.5, "norqb": 0.26}
NOR_TAPS    = [-2.96, -1.12, -0.66, -0.2, 1.64]
CLOCK_X     = -0.69
CLOCK_TAPS  = [-1.15, 0.69]


def bottom_bar(canvas, island, pads, x0=None, x1=None):
    """li bar under an island drawn with bar="open"."""
    y = island.y0
    for gx0, gx1 in island.gates:
        canvas.box(POLY, gx0, y - 0.25, gx1, y)
    x0 = island.gates[0][0] if x0 is None else x0
    x1 = island.gates[-1][1] if x1 is None else x1
    li_bar(canvas, x0, x1, y - 0.58, pads)
    return y - 0.415


def span(canvas, x, y0, y1, via_y):
    """met1 stub over both tracks of a pair, with a via1 on its own one."""
    vwire(canvas, MET1, x, y0, y1, STUB)
    via1(canvas, x, via_y)


def cross(canvas, low, high, near, far, edge, centre=0.0, track=MET2, bridge=MET3):
    """Two nets on tracks that change sides at the centre.

    The first runs low on the left and high on the right, the second the
    other way round. The second stays on its track layer in a Z, and the
    first bridges over or under it in the mirrored Z, so only the layer of
    that short piece tells the two apart.
    """
    width = 0.32 if track == MET2 else 0.3
    left, right = centre - edge, centre + edge
    hwire(canvas, track, left, centre - far, low, width)
    via2(canvas, centre - far, low)
    hwire(canvas, bridge, centre - far, centre + near, low, 0.3)
    vwire(canvas, bridge, centre + near, low - 0.15, high, 0.5 if bridge == MET3 else 0.37)
    via2(canvas, centre + near, high)
    hwire(canvas, track, centre + near, right, high, width)
    hwire(canvas, track, centre - near, right, low, width)
    vwire(canvas, track, centre - near, low - width / 2, high + width / 2, width)
    hwire(canvas, track, left, centre - near, high, width)


def dummy_poly(canvas, x0, x1, y, width):
    canvas.box(POLY, x0, y - 0.13, x1, y + width + 0.13)


# ---------------------------------------------------------------------------
# One side of the latch, drawn on the left and mirrored to the right
# ---------------------------------------------------------------------------
def latch_side(canvas):
    """Left side, outp and dp; the mirror draws outn and dn."""
    # resets: dp, vss, outp, their li bar fed by clkb from the met4 line
    reset = mos(canvas, RESET_X, NMOS_Y, 1.0, 0.15, 2, bar="open")
    vwire(canvas, MET1, reset.strips[1], KIT_Y, NMOS_Y + 0.3, STUB)
    via1(canvas, reset.strips[0], NMOS_Y + 0.5)
    via2(canvas, reset.strips[0], NMOS_Y + 0.5)
    vwire(canvas, MET3, reset.strips[0], NMOS_Y + 0.5, DRAIN_HIGH, 0.3)
    via2(canvas, reset.strips[0], DRAIN_LOW)
    pad_x = reset.strips[0]
    bottom_bar(canvas, reset, [pad_x], x0=pad_x - 0.165)
    via1(canvas, pad_x, CLKB_Y)
    hwire(canvas, MET2, pad_x, CLKB_X, CLKB_Y)
    via2(canvas, CLKB_X, CLKB_Y)
    via3(canvas, CLKB_X, CLKB_Y)

    # inverter: nfet under pfet on one gate line, drains on the outer strip
    nfet = mos(canvas, INVERTER_X, NMOS_Y, 3.0, 0.3, 1, bar="open")
    canvas.box(NSDM, reset.x0 - 0.13, NMOS_Y - 0.13, nfet.x1 + 0.13, NMOS_Y + 1.13)
    mos(canvas, INVERTER_X, PMOS_Y, 6.0, 0.3, 1, bar="open", pmos=True)
    gx0, gx1 = nfet.gates[0]
    canvas.box(POLY, gx0, NMOS_Y + 3.0, gx1, PMOS_Y)
    canvas.box(POLY, gx0, GATE_PAD_Y - 0.165, GATE_PAD_X + 0.165, GATE_PAD_Y + 0.165)
    canvas.cut(LICON, GATE_PAD_X, GATE_PAD_Y, 0.17)
    canvas.box(NPC, GATE_PAD_X - 0.27, GATE_PAD_Y - 0.27, GATE_PAD_X + 0.27, GATE_PAD_Y + 0.27)
    canvas.box(LI, GATE_PAD_X - 0.165, GATE_PAD_Y - 0.165, GATE_PAD_X + 0.165, GATE_PAD_Y + 0.165)
    mcon(canvas, GATE_PAD_X, GATE_PAD_Y, li=False)
    span(canvas, GATE_PAD_X, OUT_LOW, OUT_HIGH, OUT_HIGH)

    drain_x, source_x = nfet.strips
    vwire(canvas, MET1, drain_x, NMOS_Y + 0.1, PMOS_Y + 0.2, STUB)
    via1(canvas, drain_x, OUT_LOW)
    canvas.box(MET1, reset.strips[2] - STUB / 2, NMOS_Y + 0.1, drain_x + STUB / 2, NMOS_Y + 0.9)
    vwire(canvas, MET1, source_x, KIT_Y, NMOS_Y + 0.3, STUB)
    span(canvas, source_x, PMOS_Y + 5.8, DRAIN_HIGH, DRAIN_LOW)


# ---------------------------------------------------------------------------
# Kit rows: NOR latch at the lower edge, clock inverter at the upper one
# ---------------------------------------------------------------------------
def nor_row(canvas, layout, top):
    for x in NOR_TAPS:
        well_tap(top, x, KIT_Y)
    for name in ("norq", "norqb"):
        place_kit_cell(layout, top, "sky130_fd_sc_hd__nor2_1", NOR_X[name], KIT_Y, mirror=True)

    # pins on li, y of the flipped row
    pin_y = KIT_Y - 1.2
    out_y = KIT_Y - 0.575
    pins = {}
    for name, x in NOR_X.items():
        pins[name + "_b"] = (x + 0.26, pin_y)
        pins[name + "_a"] = (x + 1.12, pin_y)
        pins[name + "_y"] = (x + 0.68, out_y)
    for x, y in pins.values():
        mcon(canvas, x, y, li=False)
        via1(canvas, x, y)

    # Outputs on met3 below the pins, crossed between the cells so that
    # each NOR has its own output on the upper track and the other on the
    # lower one.
    q_y, qb_y = KIT_Y - 1.75, KIT_Y - 2.6
    for name, y in (("norq_y", q_y), ("norqb_b", qb_y), ("norqb_y", q_y), ("norq_b", qb_y)):
        x, pin = pins[name]
        vwire(canvas, MET2, x, y, pin, 0.14)
        via2(canvas, x, y)
    middle = (NOR_X["norq"] + NOR_X["norqb"]) / 2 + 0.69
    cross(canvas, qb_y, q_y, 0.4, middle - pins["norq_b"][0], middle - NOR_TAPS[0], middle,
          track=MET3, bridge=MET2)

    # regeneration nodes rise on met3 to their low tracks
    for name in ("norq_a", "norqb_a"):
        x, y = pins[name]
        vwire(canvas, MET2, x, y, RISER_Y, 0.14)
        via2(canvas, x, RISER_Y)
        vwire(canvas, MET3, x, RISER_Y, OUT_LOW, 0.3)
        via2(canvas, x, OUT_LOW)
    return q_y, qb_y


def clock_row(canvas, layout, top):
    """Clock inverter over the tail, its vss rail on the filters' plates."""
    for x in CLOCK_TAPS:
        well_tap(top, x, CLOCK_Y)
    place_kit_cell(layout, top, "sky130_fd_sc_hd__inv_2", CLOCK_X, CLOCK_Y, mirror=True)
    ptap(canvas, CLOCK_TAPS[0], CLOCK_Y + 0.48, CLOCK_TAPS[-1] + 0.46, CLOCK_Y + 0.82, metal=False)
    hwire(canvas, MET1, VSS_STACK_X - 0.3, -VSS_STACK_X + 0.3, CLOCK_Y, 0.48)

    # clk from the upper edge; clkb taken on the axis, low in its li
    clk_x, clk_y = CLOCK_X + 0.27, CLOCK_Y - 1.2
    clkb_x, clkb_y = CLOCK_X + 0.69, CLOCK_Y - 0.57
    for x, y in ((clk_x, clk_y), (clkb_x, clkb_y)):
        mcon(canvas, x, y, li=False)
        via1(canvas, x, y)
    vwire(canvas, MET2, clk_x, clk_y, BLOCK_TOP, 0.14)
    via2(canvas, clkb_x, clkb_y)
    via3(canvas, clkb_x, clkb_y)
    return clk_x, clkb_y


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
PORTS = ["vdd", "vss", "sub", "clk", "inp", "inn", "q", "qb"]


def strongarm(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennlux_strongarm")
    canvas = Canvas(layout, top)
    mirror = db.DTrans(db.DTrans.M90)

    # rails, the substrate strip on sub and the n-well tie
    hwire(canvas, MET1, -BLOCK_EDGE, BLOCK_EDGE, KIT_Y, 0.48)
    hwire(canvas, MET1, VDD_STRAP_X - 0.4, -VDD_STRAP_X + 0.4, VPWR_Y, 0.48)
    hwire(canvas, MET1, VDD_STRAP_X - 0.4, -VDD_STRAP_X + 0.4, VDD_Y, 0.8)
    ptap(canvas, -HALF_WIDTH, SUB_TAP[0], HALF_WIDTH, SUB_TAP[1], metal=False)
    sub_x = -HALF_WIDTH + 0.25
    mcon(canvas, sub_x, sum(SUB_TAP) / 2, li=False)
    for x0, x1 in ((WELL_TIE_X, -1.7), (1.7, -WELL_TIE_X)):
        ntap(canvas, x0, VDD_Y - 0.2, x1, VDD_Y + 0.2)
    for x in (WELL_TIE_X, -WELL_TIE_X - 0.4):
        ntap(canvas, x, PMOS_Y, x + 0.4, VDD_Y - 0.2, metal=False)
    canvas.box(NWELL, WELL_TIE_X - 0.18, PMOS_Y - 0.18, -WELL_TIE_X + 0.18, VDD_Y + 0.38)
    canvas.box(NWELL, -1.6, VDD_Y, 1.6, CLOCK_Y - 1.305)

    # kit rows
    q_y, qb_y = nor_row(canvas, layout, top)
    clk_x, clkb_y = clock_row(canvas, layout, top)

    # latch and resets, mirrored about the axis, and their crossed tracks
    for trans in (db.DTrans(), mirror):
        canvas.trans = trans
        latch_side(canvas)
    canvas.trans = db.DTrans()
    cross(canvas, OUT_LOW, OUT_HIGH, OUT_CROSS, -NOR_X["norq"] - 1.12, -INVERTER_X)
    cross(canvas, DRAIN_LOW, DRAIN_HIGH, DRAIN_CROSS, DRAIN_CROSS + 0.55, -RESET_X + 0.05)

    # input pair, ABBA islands with a dummy finger in every gap and at both ends
    x = -(4 * PAIR_WIDTH + 3 * PAIR_GAP) / 2
    dummy_poly(canvas, x - 1.1, x - 0.1, PAIR_Y, PAIR_W)
    for index, kind in enumerate(PAIR_ORDER):
        island = mos(canvas, x, PAIR_Y, PAIR_W, 1.0, 2, bar="open", pmos=True, lvt=True)
        left = index < 2
        pad_x = sum(island.gates[1 if left else 0]) / 2
        bar_y = bottom_bar(canvas, island, [pad_x])
        if kind == "A":
            span(canvas, pad_x, FILTN_Y, bar_y, FILTP_Y)
            drain_y = DRAIN_LOW if left else DRAIN_HIGH
        else:
            span(canvas, pad_x, FILTN_Y, bar_y, FILTN_Y)
            drain_y = DRAIN_HIGH if left else DRAIN_LOW
        span(canvas, island.strips[1], DRAIN_LOW, PAIR_Y + 0.2, drain_y)
        for sx in (island.strips[0], island.strips[2]):
            stub(canvas, sx, PAIR_Y + PAIR_W - 0.2, TAIL_TRACK)
        x += PAIR_WIDTH
        dummy_poly(canvas, x + 0.1, x + 1.1, PAIR_Y, PAIR_W)
        x += PAIR_GAP
    pair_x = (4 * PAIR_WIDTH + 3 * PAIR_GAP) / 2
    canvas.box(LVTN, -pair_x - 0.18, PAIR_Y - 0.18, pair_x + 0.18, PAIR_Y + PAIR_W + 0.18)
    hwire(canvas, MET2, -pair_x, pair_x, TAIL_TRACK)

    # tail, vdd on the outer strips, its bar out under the left one
    tail = mos(canvas, -0.605, TAIL_Y, TAIL_W, 0.15, 2, bar="open", pmos=True)
    pad_x = tail.strips[0]
    bar_y = bottom_bar(canvas, tail, [pad_x], x0=pad_x - 0.165)
    stub(canvas, tail.strips[1], TAIL_Y + 0.2, TAIL_TRACK)
    for sx in (tail.strips[0], tail.strips[2]):
        vwire(canvas, MET1, sx, TAIL_Y + TAIL_W - 0.2, VDD_Y, STUB)

    # clkb: met3 down to the tail, two met4 lines mirrored down to the resets
    clkb_x = CLOCK_X + 0.69
    vwire(canvas, MET3, clkb_x, bar_y, clkb_y, 0.3)
    via2(canvas, clkb_x, bar_y)
    hwire(canvas, MET2, pad_x, clkb_x, bar_y)
    via1(canvas, pad_x, bar_y)
    hwire(canvas, MET4, CLKB_X - 0.15, -CLKB_X + 0.15, clkb_y, 0.4)
    for x in (CLKB_X, -CLKB_X):
        vwire(canvas, MET4, x, CLKB_Y, clkb_y, 0.3)

    # input filters, mirrored: resistor, met4 link and MIM on each side
    for trans, gate_y, port in ((db.DTrans(), FILTP_Y, "inp"), (mirror, FILTN_Y, "inn")):
        canvas.trans = trans
        head_y = (FILTP_Y + FILTN_Y) / 2
        low, high = resistor(canvas, RES_X, head_y + 1.04 - 14.16, 0.69, 10.0)
        via1(canvas, high[0], gate_y)
        via1(canvas, low[0], low[1] - 0.5)
        vwire(canvas, MET2, low[0], 0.0, low[1] - 0.5, 0.3)
        canvas.label(MET2, port, low[0], 0.3)
        plate = mim(canvas, MIM_X, MIM_Y, 36.0, 36.0)
        via2(canvas, FILTER_X, gate_y)
        via3(canvas, FILTER_X, gate_y)
        hwire(canvas, MET4, plate[2] - 1.0, FILTER_X + 0.2, gate_y, 0.6)
        canvas.box(MET3, MIM_X - 0.2, KIT_Y - 0.25, MIM_X + 36.2, MIM_Y)
        canvas.box(MET3, VSS_STACK_X - 1.0, MIM_Y + 36.0, MIM_X + 36.2, CLOCK_Y + 0.25)
        stack(canvas, VSS_STACK_X, CLOCK_Y, MET3)
        for x in (MIM_X + 2.0, MIM_X + 10.0, MIM_X + 18.0, MIM_X + 26.0, MIM_X + 34.0):
            stack(canvas, x, KIT_Y, MET3)

        # vdd from the upper rail down to the NOR row's rail
        stack(canvas, VDD_STRAP_X, VPWR_Y, MET3)
        stack(canvas, VDD_STRAP_X, VDD_Y, MET3)
        vwire(canvas, MET3, VDD_STRAP_X, VPWR_Y, VDD_Y, 0.8)
    canvas.trans = db.DTrans()
    for y in (FILTP_Y, FILTN_Y):
        hwire(canvas, MET2, RES_X + 0.145, -RES_X - 0.145, y)

    # port labels
    canvas.label(MET1, "vdd", 0.0, VDD_Y)
    canvas.label(MET1, "vss", -20.0, KIT_Y)
    canvas.label(MET1, "sub", sub_x, sum(SUB_TAP) / 2)
    canvas.label(MET2, "clk", clk_x, BLOCK_TOP - 0.3)
    canvas.label(MET3, "q", NOR_TAPS[0] + 0.15, q_y)
    canvas.label(MET3, "qb", NOR_TAPS[0] + 0.15, qb_y)

    save(layout, top, path)


if __name__ == "__main__":
    strongarm(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_strongarm.gds")
