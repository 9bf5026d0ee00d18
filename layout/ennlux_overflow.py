# ---------------------------------------------------------------------------
# ennlux_overflow.py : draws the overflow sink and its slices
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from devices import (
    LI, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, POLY, PSDM, STUB, TAP, TRACK, VIA2, VIA3,
    Canvas, Channel, cut_array, gate_bar, hwire, link, mcon, mim, mos, ntap, ptap, resistor, save,
    snap, stack, stub, via1, via2, vwire,
)


# ---------------------------------------------------------------------------
# Sink array geometry, block um
# ---------------------------------------------------------------------------
UNIT      = 40.0          # finger of the sink and its slice, the unit of the copy ratio
CASC_W    = 62.0          # the sink's cascode fingers, 20 of them
DIODE_W   = 30.0          # drive diode and its cascode, two fingers each
VSS_Y     = (0.0, 1.2)
BASE_Y    = 1.6           # bottom devices
CASC_Y    = BASE_Y + UNIT + 2.2
ARRAY_TOP = CASC_Y + CASC_W
SLICE_X   = 22.0          # the slice's gate, on the sink's centroid
CASC_GAP  = 0.6           # between cascode islands
SINK_GAP  = 0.4           # right sink half to the diode beside it
TAP_OUT   = 0.8           # tap columns beyond the array's edge

# Each row, left to right: half of the sink, a diode finger, the slice, a
# diode finger, the other half. The sink's 31 fingers split 15 and 16, so
# the shorter half stands further out and the sink's centroid falls on the
# slice's gate. Every cascode stands over its own bottom device, and the
# slice's and the diode's cascodes have their source strips over their
# bottom devices' drains.
BOTTOM = {"sink_l": 15, "sink_r": 16}
CASCODE = {"sink_l": 10, "sink_r": 10}


def width_of(fingers, length):
    return 0.6 + fingers * length + (fingers - 1) * 0.31


def centroid(x0, fingers, length):
    """Mean gate centre of an island drawn from x0."""
    return x0 + 0.3 + length / 2 + (fingers - 1) * (length + 0.31) / 2


def array_row(canvas, places, y, height, length, bar):
    """Islands at the given (x0, y0, width, fingers), dummy poly between
    and beyond them, and one gate bar above or below the row.

    The dummy poly runs into the bar, so it is tied to the gates; it lies
    on field, so it adds no device.
    """
    islands = []
    for x0, y0, width, fingers in places:
        islands.append(mos(canvas, x0, y0, width, length, fingers, bar="open" if bar == "top" else "bottom_open"))
    dummies = [islands[0].x0 - 0.1 - length] + [islands[-1].x1 + 0.1]
    dummies[1:1] = [snap((a.x1 + b.x0 - length) / 2) for a, b in zip(islands, islands[1:])]
    low, high = (y - 0.13, y + height + 0.25) if bar == "top" else (y - 0.25, y + height + 0.13)
    for dx in dummies:
        canvas.box(POLY, dx, low, dx + length, high)
    canvas.box(NSDM, islands[0].x0 - 0.13, y - 0.13, islands[-1].x1 + 0.13, y + height + 0.13)
    bar_y = y + height + 0.25 if bar == "top" else y - 0.58
    gate_bar(canvas, dummies[0], bar_y, dummies[-1] + length)
    return islands


def via1_column(canvas, x, y0, y1):
    """via1s up a strip between two heights."""
    count = max(1, int((y1 - y0) / 0.6))
    for index in range(count):
        via1(canvas, x, y0 + (y1 - y0) * (index + 0.5) / count)


def via2_grid(canvas, x0, y0, x1, y1):
    cut_array(canvas, VIA2, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.6)


def tap_column(canvas, x, y0, y1, well=False, cuts=None):
    """Tap column 0.4 um wide from y0 to y1, ends that lie in tap rows at
    the rows' centres. It takes contacts only between the rows, so that its
    cuts and theirs stay apart."""
    c0, c1 = cuts or (y0 + 0.4, y1 - 0.4)
    (ntap if well else ptap)(canvas, x, c0, x + 0.4, c1, metal=False)
    canvas.box(TAP, x, y0, x + 0.4, y1)
    canvas.box(LI, x, y0, x + 0.4, y1)
    canvas.box(NSDM if well else PSDM, x - 0.125, y0, x + 0.525, y1)


def strip_nets(fingers, first, second):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def sink_array(canvas):
    """The sink, its slice and the drive diode, with their cascodes."""
    # columns from the cascode row's centre islands
    slice_x0 = SLICE_X - 0.3 - 0.15 / 2
    centre_w = width_of(1, 0.3)
    cdiode_l = slice_x0 - CASC_GAP - centre_w
    cdiode_r = slice_x0 + centre_w + CASC_GAP
    casc_w = width_of(CASCODE["sink_l"], 0.3)
    casc_places = [
        (cdiode_l - CASC_GAP - casc_w, CASC_Y, CASC_W, CASCODE["sink_l"]),
        (cdiode_l, CASC_Y, DIODE_W, 1),
        (slice_x0, CASC_Y, UNIT, 1),
        (cdiode_r, CASC_Y, DIODE_W, 1),
        (cdiode_r + centre_w + CASC_GAP, CASC_Y, CASC_W, CASCODE["sink_r"]),
    ]

    # bottom row: the diodes' drains under their cascodes' sources, the
    # left half placed for the centroid
    diode_r = cdiode_r + 0.15
    sink_r = snap(diode_r + width_of(1, 0.15) + SINK_GAP)
    right_pull = BOTTOM["sink_r"] * (centroid(sink_r, BOTTOM["sink_r"], 0.15) - SLICE_X)
    left_centre = SLICE_X - right_pull / BOTTOM["sink_l"]
    sink_l = snap(left_centre - centroid(0.0, BOTTOM["sink_l"], 0.15))
    assert cdiode_l - (sink_l + width_of(BOTTOM["sink_l"], 0.15)) >= 0.35
    base_places = [
        (sink_l, BASE_Y, UNIT, BOTTOM["sink_l"]),
        (cdiode_l, BASE_Y + UNIT - DIODE_W, DIODE_W, 1),
        (slice_x0, BASE_Y, UNIT, 1),
        (diode_r, BASE_Y + UNIT - DIODE_W, DIODE_W, 1),
        (sink_r, BASE_Y, UNIT, BOTTOM["sink_r"]),
    ]
    base = array_row(canvas, base_places, BASE_Y, UNIT, 0.15, "top")
    casc = array_row(canvas, casc_places, CASC_Y, CASC_W, 0.3, "bottom")
    sink_l, diode_l, slice_b, diode_r, sink_r = base
    csink_l, cdiode_l, cslice, cdiode_r, csink_r = casc
    left = min(sink_l.x0, csink_l.x0) - 0.2
    right = max(sink_r.x1, csink_r.x1) + 0.2

    # via bands: bottom drains, cascode sources (sink, centre), cascode drains
    low = (BASE_Y + 18.0, BASE_Y + UNIT - 0.3)
    mid = (CASC_Y + 0.3, CASC_Y + 28.0)
    mid_centre = (CASC_Y + 0.3, CASC_Y + 12.0)
    high = (CASC_Y + 33.0, ARRAY_TOP - 0.3)
    high_centre = {"ov": (CASC_Y + 16.0, CASC_Y + DIODE_W - 0.3), "ly": (CASC_Y + 18.0, CASC_Y + UNIT - 0.3)}

    # bottom sources down to vss, drains to met2
    bottom_nets = [
        strip_nets(BOTTOM["sink_l"], "vss", "kx"), ["dx", "vss"], ["lx", "vss"], ["vss", "dx"],
        strip_nets(BOTTOM["sink_r"], "kx", "vss"),
    ]
    for island, nets in zip(base, bottom_nets):
        for sx, net in zip(island.strips, nets):
            if net == "vss":
                vwire(canvas, MET1, sx, VSS_Y[1] - 0.2, island.y0 + 0.5, STUB)
            else:
                via1_column(canvas, sx, *low)

    # cascodes: sources low in the row, drains high
    casc_nets = [
        strip_nets(CASCODE["sink_l"], "kx", "in"), ["dx", "ov"], ["lx", "ly"], ["ov", "dx"],
        strip_nets(CASCODE["sink_r"], "kx", "in"),
    ]
    for island, nets in zip(casc, casc_nets):
        sink = island in (csink_l, csink_r)
        for sx, net in zip(island.strips, nets):
            if net in ("kx", "dx", "lx"):
                via1_column(canvas, sx, *(mid if sink else mid_centre))
            else:
                via1_column(canvas, sx, *(high if sink else high_centre[net]))

    # dx and lx, each a met2 column from a bottom drain to its cascode's source
    columns = {"dx_l": cdiode_l.strips[0], "lx": cslice.strips[0], "dx_r": cdiode_r.strips[1]}
    for x in columns.values():
        canvas.box(MET2, x - 0.16, low[0] - 0.3, x + 0.16, mid_centre[1] + 0.3)
    dx_y = (CASC_Y + 3.0, CASC_Y + 6.0)
    canvas.box(MET3, columns["dx_l"] - 0.3, dx_y[0], columns["dx_r"] + 0.3, dx_y[1])
    for name in ("dx_l", "dx_r"):
        via2_grid(canvas, columns[name] - 0.16, dx_y[0], columns[name] + 0.16, dx_y[1])

    # kx plates, one each side, joined by met3 over the centre
    kx_l, kx_r = columns["dx_l"] - 0.46, columns["dx_r"] + 0.46
    assert max(sink_l.strips[-1], csink_l.strips[-1]) + 0.16 <= kx_l
    assert min(sink_r.strips[0], csink_r.strips[0]) - 0.16 >= kx_r
    canvas.box(MET2, left, low[0] - 0.3, kx_l, mid[1] + 0.3)
    canvas.box(MET2, kx_r, low[0] - 0.3, right, mid[1] + 0.3)
    bridge = (BASE_Y + 20.0, BASE_Y + 24.0)
    canvas.box(MET3, kx_l - 3.0, bridge[0], kx_r + 3.0, bridge[1])
    via2_grid(canvas, kx_l - 3.0, bridge[0], kx_l, bridge[1])
    via2_grid(canvas, kx_r, bridge[0], kx_r + 3.0, bridge[1])

    # ly and ov rise through the centre on met2, under the anode bus
    in_top = ARRAY_TOP + 3.0
    risers = {"ov_l": (cdiode_l.strips[1], high_centre["ov"][0]),
              "ly": (cslice.strips[1], high_centre["ly"][0]),
              "ov_r": (cdiode_r.strips[0], high_centre["ov"][0])}
    for x, y in risers.values():
        canvas.box(MET2, x - 0.16, y - 0.3, x + 0.16, in_top + 1.1)
        via2(canvas, x, in_top + 0.8)

    # anode plates over the cascodes' drains, met2 under a met3 bus
    for x0, x1 in ((left, risers["ov_l"][0] - 0.46), (risers["ov_r"][0] + 0.46, right)):
        canvas.box(MET2, x0, high[0] - 0.3, x1, high[1] + 0.3)
        via2_grid(canvas, x0, high[0] - 0.3, x1, high[1] + 0.3)
    canvas.box(MET3, left, high[0] - 0.3, right, in_top)

    # substrate taps: below, between the rows, above, and a column each side
    tap_x0, tap_x1 = left - TAP_OUT, right + TAP_OUT
    gap_y = BASE_Y + UNIT + 1.1
    ptap(canvas, tap_x0, 0.4, tap_x1, 0.8)
    ptap(canvas, tap_x0, gap_y - 0.2, tap_x1, gap_y + 0.2, metal=False)
    ptap(canvas, tap_x0, ARRAY_TOP + 0.5, tap_x1, ARRAY_TOP + 0.9)
    for x in (tap_x0, tap_x1 - 0.4):
        tap_column(canvas, x, 0.6, gap_y)
        tap_column(canvas, x, gap_y, ARRAY_TOP + 0.7)
    mcon(canvas, tap_x0 + 0.2, gap_y)

    return {
        "risers": {name: x for name, (x, _) in risers.items()},
        "riser_y": in_top + 0.8, "in_top": in_top,
        "ov_bar": (base[0].x0 - 0.5, BASE_Y + UNIT + 0.415),
        "vcas_bar": (casc[-1].x1 + 0.5, CASC_Y - 0.415),
        "tap": (tap_x0, tap_x1, ARRAY_TOP + 0.7),
        "gap_tap": (tap_x0 + 0.2, gap_y),
        "left": left, "right": right, "tap_right": tap_x1,
    }


# ---------------------------------------------------------------------------
# Rows above the array
# ---------------------------------------------------------------------------
# name, finger width, length, fingers, strip nets, gate, options; "tap" is
# a substrate or well tap column between islands, 15 um reach each side
TAP_SLOT = ("tap", 0.4, 0.0, 0, [], "", "")
N_ROW = [
    ("xmi1n",  1.0,  0.15, 1, ["hqb", "vss"],                  "hq_en", ""),
    ("xmi2n",  1.0,  0.15, 1, ["vss", "hqe"],                  "hqb",   ""),

    # The common-gate slices copy the buffer's common gates, which are drawn
    # in ennlux_rcg, so here they can only match each other: a pair mirrored
    # about its centre, each slice beside its own steering cascodes.
    ("xmcs",   8.0,  2.0,  1, ["in", "cgs"],                   "gsig",  "lvt"),
    ("xmcse",  8.0,  0.5,  1, ["cgs", "slp"],                  "hqe",   "lvt"),
    ("xmcsd",  8.0,  0.5,  1, ["vdd", "cgs"],                  "hqb",   "lvt"),
    ("xmcdd",  8.0,  0.5,  1, ["cgd", "vdd"],                  "hqb",   "lvt"),
    ("xmcde",  8.0,  0.5,  1, ["sln", "cgd"],                  "hqe",   "lvt"),
    ("xmcd",   8.0,  2.0,  1, ["cgd", "dum"],                  "gdum",  "lvt"),
    TAP_SLOT,
    ("xmle",   40.0, 0.15, 1, ["sln", "ly"],                   "hqe",   ""),
    ("xmld",   40.0, 0.15, 1, ["ly", "vdd"],                   "hqb",   ""),
    ("xmvn",   4.0,  1.0,  1, ["vp", "vss"],                   "vbn",   ""),
    ("xmvd",   1.65, 0.3,  1, ["vcas", "vr"],                  "vcas",  ""),

    # threshold amplifier, each pair mirrored about its centre
    ("xmt12",  20.0, 1.0,  2, ["s1", "vss", "s2"],             "vbn",   "dummies"),
    TAP_SLOT,
    ("xm1",    20.0, 0.5,  1, ["a1", "s1"],                    "gdum",  "dummies"),
    ("xm2",    20.0, 0.5,  1, ["s2", "a2"],                    "gsen",  "dummies"),
    ("xm78",   15.0, 0.5,  2, ["nb", "vss", "ov"],             "nb",    ""),
    ("xmfr",   2.0,  0.5,  1, ["fb", "vss"],                   "fb",    ""),
    TAP_SLOT,
    ("xmth",   60.0, 1.0,  1, ["ov", "vss"],                   "vbn",   ""),
    TAP_SLOT,
]
P_ROW = [
    ("xmi1p",  2.0,  0.15, 1, ["hqb", "vdd"],                  "hq_en", ""),
    ("xmi2p",  2.0,  0.15, 1, ["vdd", "hqe"],                  "hqb",   ""),
    ("xmvpq",  4.0,  1.0,  2, ["vp", "vdd", "vcas"],           "vp",    ""),
    ("xmfs",   2.0,  1.0,  1, ["fb", "vdd"],                   "vp",    ""),

    # mirrors, each side the other's mirror image
    ("xm4",    40.0, 0.5,  1, ["ov", "vdd"],                   "a1",    "dummies"),
    ("xm3",    8.0,  0.5,  1, ["a1", "vdd"],                   "a1",    "dummies"),
    TAP_SLOT,
    ("xm5",    8.0,  0.5,  1, ["vdd", "a2"],                   "a2",    "dummies"),
    ("xm6",    40.0, 0.5,  1, ["vdd", "nb"],                   "a2",    "dummies"),
]

# The fast path hangs beside the rows, past the end of the n row, because
# its fingers are longer than both rows. Its bars lie below channel B, so
# its gates rise to their tracks, the pair's beside the islands.
FAST_ROW = [
    ("xmft",   80.0, 1.0,  1, ["vdd", "ft"],                   "vp",    ""),
    ("xmfa",   100.0, 0.3, 1, ["nb", "ft"],                    "fa",    "dummies left"),
    ("xmfb",   100.0, 0.3, 1, ["ft", "ov"],                    "fb",    "dummies right"),
    TAP_SLOT,
]

# channels, tracks from the top down
A_NETS = ["vss", "vdd", "hqb", "hqe", "in", "cgs", "cgd", "dum", "slp", "sln", "ly", "vp", "vcas",
          "vr", "s1", "s2", "a1", "a2", "nb", "ov", "fb"]
B_NETS = ["fa", "a2", "a1", "vp", "fb", "hqb", "hq_en", "nb", "vcas", "vbn", "gsen", "gdum", "gsig", "hqe"]
C_NETS = ["ft", "fb", "nb", "ov", "a2", "a1", "vcas", "vp", "hqe", "hqb", "vdd"]

ROW_X0   = 10.5
ROW_H    = 40.0           # both rows; xmth and the fast path stand out of them
A_TOP    = ARRAY_TOP + 17.2
N_Y      = A_TOP + 1.2
B_TOP    = N_Y + ROW_H + 1.0 + 13 * TRACK
P_TOP    = B_TOP + 1.3 + ROW_H
C_TOP    = P_TOP + 1.5 + 10 * TRACK
VDD_Y    = (C_TOP + 0.6, C_TOP + 1.8)
SIDE     = 0.8            # a gate's stub beside its island


def paired(left, right):
    return left[0] == right[0] or {left[0], right[0]} in ({"xm1", "xm2"}, {"xmfa", "xmfb"})


def island_gap(left, right):
    """Space between two islands, room for the dummy poly of both."""
    gap = 0.7
    for entry in (left, right):
        if "dummies" in entry[6]:
            gap += entry[2] + 0.1
    if "tap" in (left[0], right[0]):
        return gap
    if paired(left, right):
        gap = 0.2 + left[2]       # one dummy shared inside a mirrored pair
    if "left" in right[6]:
        gap += SIDE
    if ("lvt" in left[6]) != ("lvt" in right[6]):
        gap = max(gap, 1.2)
    return gap


def narrow_bar(canvas, island, y):
    """A bar wider than a single short gate, so that it holds a contact."""
    gx0, gx1 = island.gates[0][0], island.gates[-1][1]
    grow = max(0.0, (0.35 - (gx1 - gx0)) / 2)
    return gate_bar(canvas, gx0 - grow, y, gx1 + grow)


def device_row(canvas, entries, pmos, x):
    """One row of islands from x: strips to the channel on the far side of
    the bars, bars to the gate channel. Returns strips and bars by net, the
    tap columns' x and the row's end."""
    strips, bars, lvt, taps = [], [], [], []
    previous = None
    for index, entry in enumerate(entries):
        name, width, length, fingers, nets, gate, options = entry
        if name == "tap":
            taps.append(x)
            entry_x1 = x + width
        else:
            y = P_TOP - width if pmos else N_Y
            short = fingers * length + (fingers - 1) * 0.31 < 0.35
            if pmos:
                bar = "bottom_open" if short else "bottom"
            else:
                bar = "open" if short else "top"
            island = mos(canvas, x, y, width, length, fingers, bar=bar, dummies="dummies" in options, pmos=pmos)
            if previous is not None and paired(entries[index - 1], entry):
                canvas.box(PSDM if pmos else NSDM, previous.x1, y - 0.13, island.x0, y + width + 0.13)
            previous = island
            if short:
                bar_y = y - 0.58 if pmos else y + width + 0.25
                island.bar = narrow_bar(canvas, island, bar_y)
            for sx, net in zip(island.strips, nets):
                strips.append((net, sx, y + width - 0.3 if pmos else y + 0.3))
            bar_x, bar_y = (island.bar[0] + island.bar[2]) / 2, (island.bar[1] + island.bar[3]) / 2
            if "left" in options or "right" in options:
                bar_x = island.x0 - SIDE if "left" in options else island.x1 + SIDE
                hwire(canvas, MET1, min(bar_x - 0.13, island.bar[0]), max(bar_x + 0.13, island.bar[2]), bar_y, 0.33)
            bars.append((gate, bar_x, bar_y))
            if "lvt" in options:
                lvt.append((island.x0, island.x1, y, y + width))
            entry_x1 = island.x1
            if "right" in options:
                entry_x1 += SIDE
        if index + 1 < len(entries):
            x = entry_x1 + island_gap(entry, entries[index + 1])
    if lvt:
        canvas.box(LVTN, lvt[0][0] - 0.18, min(b[2] for b in lvt) - 0.18,
                   lvt[-1][1] + 0.18, max(b[3] for b in lvt) + 0.18)
    return strips, bars, taps, entry_x1


# ---------------------------------------------------------------------------
# Links between channels, met3 at the left edge
# ---------------------------------------------------------------------------
LINKS = ["vss", "vdd", "ov", "vcas", "hqb", "hqe", "vp", "a1", "a2", "nb", "fb"]
LINK_X0 = 0.8
LINK_PITCH = 0.85


# ---------------------------------------------------------------------------
# Passives to the right of the array
# ---------------------------------------------------------------------------
def head_to(canvas, head, y):
    """From a resistor head up or down to a height on met3."""
    stack(canvas, head[0], head[1], MET3)
    if abs(y - head[1]) > 0.01:
        vwire(canvas, MET3, head[0], min(y, head[1]) - 0.25, max(y, head[1]) + 0.25, 0.5)
        via2(canvas, head[0], y)


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
def overflow(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennlux_overflow")
    canvas = Canvas(layout, top)

    array = sink_array(canvas)
    chan_a = Channel(A_TOP, A_NETS)
    chan_b = Channel(B_TOP, B_NETS)
    chan_c = Channel(C_TOP, C_NETS)

    # device rows; the fast path starts past the n row's end
    n_strips, n_bars, n_taps, n_x1 = device_row(canvas, N_ROW, False, ROW_X0)
    p_strips, p_bars, p_taps, p_x1 = device_row(canvas, P_ROW, True, ROW_X0)
    fast_x0 = n_x1 + 2.2
    f_strips, f_bars, f_taps, f_x1 = device_row(canvas, FAST_ROW, True, fast_x0)
    p_strips += f_strips
    row_x1 = max(n_x1, f_x1)

    # taps: rows above and below each row, columns between islands. The
    # n row's upper tap ends at the column before xmth, which stands
    # through channel B.
    n_top = N_Y + ROW_H
    p_bottom = P_TOP - ROW_H
    tall_x = n_taps[-2]
    tap_rows = [("vss", ptap, N_Y - 0.8, n_x1), ("vss", ptap, n_top + 0.9, tall_x + 0.4),
                ("vdd", ntap, P_TOP + 0.5, f_x1), ("vdd", ntap, p_bottom - 1.2, p_x1)]
    tap_ends = {}
    for net, draw, y, x1 in tap_rows:
        draw(canvas, ROW_X0 - 1.2, y, x1, y + 0.4, metal=False)
        mcon(canvas, ROW_X0 - 0.8, y + 0.2)
        tap_ends.setdefault(net, []).append(y + 0.2)
    for x in n_taps[:-1]:
        tap_column(canvas, x, N_Y - 0.6, n_top + 1.1)
    tap_column(canvas, n_taps[-1], N_Y - 0.6, N_Y + 61.0, cuts=(N_Y - 0.2, N_Y + 61.0))
    for x in p_taps:
        tap_column(canvas, x, p_bottom - 1.0, P_TOP + 0.7, well=True)
    fast_bottom = P_TOP - max(entry[1] for entry in FAST_ROW)
    for x in f_taps:
        tap_column(canvas, x, fast_bottom - 0.6, P_TOP + 0.7, well=True, cuts=(fast_bottom - 0.6, P_TOP - 0.3))
    canvas.box(NWELL, ROW_X0 - 1.6, p_bottom - 1.6, p_x1 + 0.4, P_TOP + 1.3)
    canvas.box(NWELL, p_x1, P_TOP, fast_x0, P_TOP + 1.3)
    canvas.box(NWELL, fast_x0 - 1.2, fast_bottom - 1.0, f_x1 + 0.4, P_TOP + 1.3)

    # strips and bars to their tracks
    for net, sx, sy in n_strips:
        stub(canvas, sx, sy, chan_a.y[net])
        chan_a.reach(net, sx)
    for net, sx, sy in p_strips:
        stub(canvas, sx, sy, chan_c.y[net])
        chan_c.reach(net, sx)
    for net, bx, by in n_bars + p_bars + f_bars:
        stub(canvas, bx, by, chan_b.y[net])
        chan_b.reach(net, bx)

    # the array's risers and bars
    for name, net in (("ov_l", "ov"), ("ly", "ly"), ("ov_r", "ov")):
        x = array["risers"][name]
        link(canvas, x, [array["riser_y"], chan_a.y[net]])
        chan_a.reach(net, x)

    # links at the left edge
    link_x = {net: LINK_X0 + index * LINK_PITCH for index, net in enumerate(LINKS)}
    channels = (chan_a, chan_b, chan_c)
    for net, x in link_x.items():
        ys = []
        for channel in channels:
            if net in channel.spans:
                ys.append(channel.y[net])
                channel.reach(net, x)
        if net == "vss":
            stack(canvas, x, sum(VSS_Y) / 2, MET2)
            ys.append(sum(VSS_Y) / 2)
            tap_y = array["tap"][2]
            hwire(canvas, MET1, x - 0.13, array["tap"][0], tap_y, 0.4)
            stack(canvas, x, tap_y, MET2)
            ys.append(tap_y)
            gap_x, gap_y = array["gap_tap"]
            hwire(canvas, MET1, x - 0.13, gap_x, gap_y, 0.33)
            stack(canvas, x, gap_y, MET2)
            ys.append(gap_y)
        if net == "vdd":
            stack(canvas, x, sum(VDD_Y) / 2, MET2)
            ys.append(sum(VDD_Y) / 2)
        for tap_y in tap_ends.get(net, []):
            hwire(canvas, MET1, x - 0.13, ROW_X0 - 0.8, tap_y, 0.33)
            stack(canvas, x, tap_y, MET2)
            ys.append(tap_y)
        if net == "ov":
            bar_x, bar_y = array["ov_bar"]
            hwire(canvas, MET1, x - 0.13, bar_x + 1.0, bar_y, 0.33)
            stack(canvas, x, bar_y, MET2)
            ys.append(bar_y)
        link(canvas, x, ys)
    canvas.box(MET1, 0.0, VSS_Y[0], array["tap_right"], VSS_Y[1])
    canvas.box(MET1, 0.0, VDD_Y[0], row_x1 + 1.0, VDD_Y[1])

    # vcas from the cascodes' bar, the anode up to its track
    vcas_x = array["tap_right"] + 0.5
    hwire(canvas, MET1, array["vcas_bar"][0] - 1.0, vcas_x + 0.13, array["vcas_bar"][1], 0.33)
    stack(canvas, vcas_x, array["vcas_bar"][1], MET2)
    link(canvas, vcas_x, [array["vcas_bar"][1], chan_a.y["vcas"]])
    chan_a.reach("vcas", vcas_x)
    in_x = array["left"] + 0.5
    vwire(canvas, MET3, in_x, array["in_top"] - 1.0, chan_a.y["in"] + 0.25, 0.5)
    via2(canvas, in_x, chan_a.y["in"])
    chan_a.reach("in", in_x)

    # MIM beside the array, its top plate on the anode bus through met4
    mim_x = vcas_x + 2.0
    plate = mim(canvas, mim_x, 2.0, 32.0, 32.0)
    bus = (array["right"] - 8.0, array["in_top"] - 2.6, array["right"] - 0.5, array["in_top"] - 0.4)
    cut_array(canvas, VIA3, *bus, 0.2, 0.2)
    canvas.box(MET4, bus[0] - 0.1, bus[1] - 0.1, plate[0] + 6.0, bus[3] + 0.1)
    canvas.box(MET4, plate[0], plate[3] - 6.0, plate[0] + 6.0, bus[3] + 0.1)

    # resistors above the MIM: fa to fb in two halves, s1 to s2, vr to vss
    res_y = 38.0
    fa_x, fb_x = mim_x + 1.0, mim_x + 4.0
    fa_head, fa_top = resistor(canvas, fa_x, res_y, 0.35, 45.0)
    fb_head, fb_top = resistor(canvas, fb_x, res_y, 0.35, 45.0)
    hwire(canvas, MET1, fa_x, fb_x + 0.35, fa_top[1], 1.0)
    head_to(canvas, (fa_head[0], fa_head[1]), chan_b.y["fa"])
    vwire(canvas, MET3, fa_head[0], 34.0, fa_head[1], 0.5)
    chan_b.reach("fa", fa_head[0])
    head_to(canvas, fb_head, chan_b.y["fb"])
    chan_b.reach("fb", fb_head[0])
    rs_x = mim_x + 8.0
    low, high = resistor(canvas, rs_x, res_y, 1.41, 40.0)
    head_to(canvas, (low[0] - 0.4, low[1]), chan_a.y["s1"])
    head_to(canvas, (high[0] + 0.4, high[1]), chan_a.y["s2"])
    chan_a.reach("s1", low[0] - 0.4)
    chan_a.reach("s2", high[0] + 0.4)
    rv_x = mim_x + 12.0
    low, high = resistor(canvas, rv_x, res_y, 1.41, 26.0)
    head_to(canvas, (low[0] - 0.4, low[1]), chan_a.y["vr"])
    head_to(canvas, (high[0] + 0.4, high[1]), chan_a.y["vss"])
    chan_a.reach("vr", low[0] - 0.4)
    chan_a.reach("vss", high[0] + 0.4)

    # ports on the left edge
    for channel, nets in ((chan_a, ["dum", "slp", "sln"]), (chan_b, ["gsig", "gsen", "gdum", "vbn", "hq_en"])):
        for net in nets:
            channel.reach(net, 0.2)
            canvas.label(MET2, net, 0.4, channel.y[net])
    canvas.label(MET1, "vss", 0.4, sum(VSS_Y) / 2)
    canvas.label(MET1, "vdd", 0.4, sum(VDD_Y) / 2)
    canvas.label(MET3, "in", in_x, array["in_top"] - 0.5)

    # tracks
    for channel in (chan_a, chan_b, chan_c):
        channel.draw(canvas)

    save(layout, top, path)


if __name__ == "__main__":
    overflow(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_overflow.gds")
