# ---------------------------------------------------------------------------
# ennlux_energy.py : draws the energy loads and their followers
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from devices import (
    MET1, MET2, MET3, MET4, NWELL, TRACK, VIA3,
    Canvas, Channel, gate_bar, hwire, link, mcon, mim, mos, ntap, ptap, resistor, save, stack, stub,
    via1, via2,
)


# ---------------------------------------------------------------------------
# Geometry, block um
# ---------------------------------------------------------------------------
LINK_X0    = 0.8
LINK_PITCH = 0.85
LINKS      = ["vss", "vdd", "hqb", "hqe", "slp", "sln"]
ROW_X0     = 7.0

A_TOP      = 104.0        # sln, slp and the rows' drains and sources
A_NETS     = ["sln", "slp", "vdd", "eoutp", "eoutn", "lsp", "lsn", "fsp", "fsn", "hqb", "hqe", "vss"]
B_NETS     = ["hqb", "hq_en", "sln", "slp", "hqe", "vbn"]
C_NETS     = ["hqe", "hqb", "vdd"]
N_Y        = A_TOP + 1.2
N_HEIGHT   = 24.0
B_TOP      = N_Y + N_HEIGHT + 1.6 + (len(B_NETS) - 1) * TRACK
P_HEIGHT   = 2.0
P_TOP      = B_TOP + 1.3 + P_HEIGHT
C_TOP      = P_TOP + 1.5 + (len(C_NETS) - 1) * TRACK
VDD_Y      = (C_TOP + 0.6, C_TOP + 1.8)
VSS_Y      = (A_TOP - (len(A_NETS) - 1) * TRACK - 1.8, A_TOP - (len(A_NETS) - 1) * TRACK - 0.6)

RES_PITCH  = 3.0
RES_ORDER  = ["dummy", "slp", "sln", "dummy"]
RES_Y      = A_TOP - 1.3          # lower heads over the slp and sln tracks

MIM_X0     = 45.0
MIM_SIZE   = 100.0
MIM_GAP    = 3.0
MIM_LOW    = A_TOP - 2.4 - MIM_SIZE
MIM_HIGH   = A_TOP + 1.8

# Each load's three units sit on one diagonal pattern, so both loads have
# their centroids on the array's vertical axis.
MIM_MAP    = [["slp", "sln", "slp"],
              ["sln", "slp", "sln"]]

# Both sides mirror each other about the row's centre; the hq_en buffer
# follows. name, width, length, fingers, strip nets, gate
N_ROW = [
    ("xmbp",  20.0, 1.0,  1, ["vss", "fsp"],    "vbn"),
    ("xmgp",  4.0,  0.15, 1, ["fsp", "eoutp"],  "hqe"),
    ("xmfp",  10.0, 0.5,  1, ["eoutp", "vdd"],  "slp"),
    ("xmlp",  24.0, 1.0,  1, ["vss", "lsp"],    "vbn"),
    ("xmsp",  2.0,  0.15, 1, ["lsp", "slp"],    "hqe"),
    ("xmsn",  2.0,  0.15, 1, ["sln", "lsn"],    "hqe"),
    ("xmln",  24.0, 1.0,  1, ["lsn", "vss"],    "vbn"),
    ("xmfn",  10.0, 0.5,  1, ["vdd", "eoutn"],  "sln"),
    ("xmgn",  4.0,  0.15, 1, ["eoutn", "fsn"],  "hqe"),
    ("xmbn",  20.0, 1.0,  1, ["fsn", "vss"],    "vbn"),
    ("xmi1n", 1.0,  0.15, 1, ["hqb", "vss"],    "hq_en"),
    ("xmi2n", 1.0,  0.15, 1, ["vss", "hqe"],    "hqb"),
]
P_ROW = [
    ("xmi1p", 2.0,  0.15, 1, ["hqb", "vdd"],    "hq_en"),
    ("xmi2p", 2.0,  0.15, 1, ["vdd", "hqe"],    "hqb"),
]
GAP = 0.7


def device_row(canvas, entries, x0, pmos):
    """Islands in a row, strips towards their channel, bars towards the gate channel."""
    strips, bars = [], []
    x = x0
    for name, width, length, fingers, nets, gate in entries:
        y = P_TOP - width if pmos else N_Y
        short = fingers * length + (fingers - 1) * 0.31 < 0.35
        bar = ("bottom_open" if short else "bottom") if pmos else ("open" if short else "top")
        island = mos(canvas, x, y, width, length, fingers, bar=bar, pmos=pmos)
        if short:
            grow = (0.35 - length) / 2
            bar_y = y - 0.58 if pmos else y + width + 0.25
            island.bar = gate_bar(canvas, island.gates[0][0] - grow, bar_y, island.gates[0][1] + grow)
        for sx, net in zip(island.strips, nets):
            strips.append((net, sx, y + width - 0.3 if pmos else y + 0.3))
        bars.append((gate, (island.bar[0] + island.bar[2]) / 2, (island.bar[1] + island.bar[3]) / 2))
        x = island.x1 + GAP
    return strips, bars, x - GAP


def mim_array(canvas, tracks):
    """Six units, each with a met3 tab to its net's track between the rows.

    The tabs of a column are offset, so that a tab never passes within
    the bottom-plate spacing of the other row's unit. Returns the top plate
    of the upper left unit.
    """
    plates = []
    for row, y in enumerate((MIM_LOW, MIM_HIGH)):
        for column, net in enumerate(MIM_MAP[row]):
            x = MIM_X0 + column * (MIM_SIZE + MIM_GAP)
            plates.append(mim(canvas, x, y, MIM_SIZE, MIM_SIZE))
            tab_x = x + MIM_SIZE / 2 + (-15.0 if row == 0 else 15.0)
            track = tracks.y[net]
            if row == 0:
                canvas.box(MET3, tab_x - 1.5, y + MIM_SIZE, tab_x + 1.5, track + 0.3)
            else:
                canvas.box(MET3, tab_x - 1.5, track - 0.3, tab_x + 1.5, y)
            for index in range(4):
                via2(canvas, tab_x - 1.05 + index * 0.7, track)

    # top plates joined on met4 across the gaps
    for row in range(2):
        for column in range(2):
            left, right = plates[3 * row + column], plates[3 * row + column + 1]
            mid = (left[1] + left[3]) / 2
            canvas.box(MET4, left[2] - 1.0, mid - 5.0, right[0] + 1.0, mid + 5.0)
    for column in range(3):
        low, high = plates[column], plates[3 + column]
        mid = (low[0] + low[2]) / 2
        canvas.box(MET4, mid - 5.0, low[3] - 1.0, mid + 5.0, high[1] + 1.0)
    return plates[3]


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
def energy(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennlux_energy")
    canvas = Canvas(layout, top)
    chan_a = Channel(A_TOP, A_NETS)
    chan_b = Channel(B_TOP, B_NETS)
    chan_c = Channel(C_TOP, C_NETS)

    # rows and their taps
    n_strips, n_bars, n_x1 = device_row(canvas, N_ROW, ROW_X0, pmos=False)
    p_strips, p_bars, p_x1 = device_row(canvas, P_ROW, ROW_X0, pmos=True)
    n_top = N_Y + N_HEIGHT
    tap_rows = [("vss", ptap, N_Y - 0.8, n_x1), ("vss", ptap, n_top + 0.9, n_x1), ("vdd", ntap, P_TOP + 0.5, p_x1)]
    tap_ends = {}
    for net, draw, y, x1 in tap_rows:
        draw(canvas, ROW_X0 - 1.2, y, x1, y + 0.4, metal=False)
        mcon(canvas, ROW_X0 - 0.8, y + 0.2)
        tap_ends.setdefault(net, []).append(y + 0.2)
    canvas.box(NWELL, ROW_X0 - 1.6, P_TOP - P_HEIGHT - 0.9, p_x1 + 0.4, P_TOP + 1.3)

    for net, sx, sy in n_strips:
        stub(canvas, sx, sy, chan_a.y[net])
        chan_a.reach(net, sx)
    for net, sx, sy in p_strips:
        stub(canvas, sx, sy, chan_c.y[net])
        chan_c.reach(net, sx)
    for net, bx, by in n_bars + p_bars:
        stub(canvas, bx, by, chan_b.y[net])
        chan_b.reach(net, bx)

    # loads: resistors between dummies, then the MIM array
    res_x0 = n_x1 + 2.0
    head_y = {}
    for index, net in enumerate(RES_ORDER):
        x = res_x0 + index * RES_PITCH
        low, high = resistor(canvas, x, RES_Y, 1.41, 14.0)
        head_y["top"] = high[1]
        if net == "dummy":
            canvas.box(MET1, x + 0.02, low[1], x + 1.39, high[1])
            continue
        via1(canvas, low[0], chan_a.y[net])
        chan_a.reach(net, low[0])
    strap_x1 = res_x0 + (len(RES_ORDER) - 1) * RES_PITCH + 1.41
    hwire(canvas, MET1, res_x0, strap_x1, head_y["top"], 1.6)
    vdd_x = res_x0 + RES_PITCH + 0.7
    stack(canvas, vdd_x, head_y["top"], MET3)
    link(canvas, vdd_x, [head_y["top"], chan_a.y["vdd"]])
    chan_a.reach("vdd", vdd_x)
    for net in ("slp", "sln"):
        chan_a.reach(net, MIM_X0 + 2 * (MIM_SIZE + MIM_GAP) + MIM_SIZE - 10.0)
    corner = mim_array(canvas, chan_a)

    # MIM top plates down to the resistors' vdd strap
    via_box = (strap_x1 - 3.0, head_y["top"] - 0.6, strap_x1 - 0.4, head_y["top"] + 0.6)
    for x in (via_box[0] + 0.4, via_box[0] + 1.3, via_box[0] + 2.2):
        stack(canvas, x, head_y["top"], MET3)
        canvas.cut(VIA3, x, head_y["top"], 0.2)
    canvas.box(MET3, via_box[0], via_box[1], via_box[2], via_box[3])
    canvas.box(MET4, via_box[0], via_box[1], corner[0] + 10.0, via_box[3])

    # links at the left edge
    for index, net in enumerate(LINKS):
        x = LINK_X0 + index * LINK_PITCH
        ys = []
        for channel in (chan_a, chan_b, chan_c):
            if net in channel.spans:
                ys.append(channel.y[net])
                channel.reach(net, x)
        rail = {"vss": VSS_Y, "vdd": VDD_Y}.get(net)
        if rail:
            stack(canvas, x, sum(rail) / 2, MET2)
            ys.append(sum(rail) / 2)
        for tap_y in tap_ends.get(net, []):
            hwire(canvas, MET1, x - 0.13, ROW_X0 - 0.8, tap_y, 0.33)
            stack(canvas, x, tap_y, MET2)
            ys.append(tap_y)
        link(canvas, x, ys)
    canvas.box(MET1, 0.0, VSS_Y[0], n_x1 + 1.0, VSS_Y[1])
    canvas.box(MET1, 0.0, VDD_Y[0], n_x1 + 1.0, VDD_Y[1])

    # ports on the left edge
    for channel, nets in ((chan_a, ["eoutp", "eoutn", "slp", "sln"]), (chan_b, ["vbn", "hq_en"])):
        for net in nets:
            channel.reach(net, 0.2)
            canvas.label(MET2, net, 0.4, channel.y[net])
    canvas.label(MET1, "vss", 0.4, sum(VSS_Y) / 2)
    canvas.label(MET1, "vdd", 0.4, sum(VDD_Y) / 2)

    for channel in (chan_a, chan_b, chan_c):
        channel.draw(canvas)

    save(layout, top, path)


if __name__ == "__main__":
    energy(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_energy.gds")
