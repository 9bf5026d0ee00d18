# ---------------------------------------------------------------------------
# ennlux_core.py : draws the core, three stages and the trim DAC
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from devices import (
    INVERTER, LI, MET1, MET2, MET3, NPC, NSDM, STUB, TRACK,
    Canvas, Channel, gate_bar, hwire, mcon, mos, place_kit_cell, ptap, resistor, stack, stub, via1,
    via1_row, via2, vwire, well_tap, save,
)


# ---------------------------------------------------------------------------
# Stage geometry, stage-local um (x from the load ring, y from vss rail)
# ---------------------------------------------------------------------------
RES_PITCH   = 7.13        # load pitch, rpm spacing with margin
LOAD_X0     = 1.21
STAGE_WIDTH = 36.67
STAGE_PITCH = STAGE_WIDTH + 5.8
SOURCE_WIRE = 1.2         # srcp and srcn met3, outside the stage
LINK_P      = 1.2         # stage-to-stage met3, beyond the srcn one
LINK_N      = 2.2

VSS_RAIL    = (0.0, 0.8)
TAIL_Y      = 2.6
VCTRL_Y     = 8.59          # strap between the tail bar and the triode bar
TRIODE_Y    = 9.58
PAIR_Y      = 16.635
RING_LOW    = 24.0
LOAD_Y      = 25.21
RING_HIGH   = 41.52
VDD_RAIL    = (42.4, 43.4)

TAIL_ORDER  = "ABBAABBAABBA"    # pairs of tail fingers, A srcp and B srcn
PAIR_ORDER  = "ABBA"            # input pair islands, A xm1 and B xm2
PAIR_GAP    = 1.2
LOAD_ORDER  = ["dummy", "outp", "dummy", "outn", "dummy"]


def stage(canvas, origin):
    """One split-tail stage. Returns the x of its wires for linking."""
    xc = origin + STAGE_WIDTH / 2
    left = origin - SOURCE_WIRE
    right = origin + STAGE_WIDTH + SOURCE_WIRE
    tail_tracks = Channel(1.92, ["srcp", "srcn"])
    mid_tracks = Channel(14.30, ["srcp", "srcn"])
    pair_tracks = Channel(23.26, ["outp", "srcp", "srcn", "outn"])
    source_x = {"srcp": left, "srcn": right}

    # tails, common centroid in finger pairs
    fingers = 2 * len(TAIL_ORDER)
    tail_width = 0.6 + fingers * 1.0 + (fingers - 1) * 0.31
    tail = mos(canvas, xc - tail_width / 2, TAIL_Y, 5.0, 1.0, fingers, bar="top", dummies=True)
    for index, sx in enumerate(tail.strips):
        if index % 2 == 0:
            vwire(canvas, MET1, sx, VSS_RAIL[1] - 0.1, TAIL_Y + 0.5, STUB)
        else:
            net = "srcp" if TAIL_ORDER[index // 2] == "A" else "srcn"
            stub(canvas, sx, TAIL_Y + 0.5, tail_tracks.y[net])

    # degeneration triode and its parallel resistor
    triode_width = 0.6 + 5 * 0.15 + 4 * 0.31
    triode = mos(canvas, xc - 4.0 - triode_width / 2, TRIODE_Y, 4.0, 0.15, 5, bar="bottom", dummies=True)
    for index, sx in enumerate(triode.strips):
        net = "srcp" if index % 2 == 0 else "srcn"
        stub(canvas, sx, TRIODE_Y + 3.5, mid_tracks.y[net])
    canvas.box(MET1, triode.bar[0], VCTRL_Y, triode.bar[2], triode.bar[3])
    saved = canvas.trans
    canvas.trans = db.DTrans(db.DTrans.R270, db.DVector(xc + 1.0, TRIODE_Y + 2.345))
    low, high = resistor(canvas, 0, 0, 0.69, 2.6)
    low, high = canvas.trans * db.DPoint(*low), canvas.trans * db.DPoint(*high)
    canvas.trans = saved
    for point, net in ((low, "srcp"), (high, "srcn")):
        stub(canvas, point.x, point.y, mid_tracks.y[net])

    # input pair, ABBA islands
    islands = []
    x = xc - (4 * 2.73 + 3 * PAIR_GAP) / 2
    for kind in PAIR_ORDER:
        island = mos(canvas, x, PAIR_Y, 4.0, 0.3, 4, bar="bottom", dummies=True)
        source, drain = ("srcp", "outn") if kind == "A" else ("srcn", "outp")
        for index, sx in enumerate(island.strips):
            stub(canvas, sx, PAIR_Y + 3.5, pair_tracks.y[source if index % 2 == 0 else drain])
        bar_x = (island.bar[0] + island.bar[2]) / 2
        bar_y = (island.bar[1] + island.bar[3]) / 2
        if kind == "A":
            via1(canvas, bar_x, bar_y)
        else:
            stub(canvas, bar_x, bar_y, bar_y - TRACK)
        islands.append(island)
        x += 2.73 + PAIR_GAP
    inputs = {"inp": bar_y, "inn": bar_y - TRACK}

    # loads between dummies, inside a substrate ring
    ptap(canvas, origin, RING_LOW, origin + STAGE_WIDTH, RING_LOW + 0.41, metal=False)
    ptap(canvas, origin, RING_HIGH, origin + STAGE_WIDTH, RING_HIGH + 0.41, metal=False)
    ptap(canvas, origin, RING_LOW + 0.41, origin + 0.41, RING_HIGH, metal=False)
    ptap(canvas, origin + STAGE_WIDTH - 0.41, RING_LOW + 0.41, origin + STAGE_WIDTH, RING_HIGH, metal=False)
    outputs = {}
    for index, net in enumerate(LOAD_ORDER):
        rx = origin + LOAD_X0 + index * RES_PITCH
        low, high = resistor(canvas, rx, LOAD_Y, 5.73, 11.35, metal=(net != "dummy"))
        if net == "dummy":
            canvas.box(LI, rx, RING_LOW + 0.2, rx + 5.73, LOAD_Y + 1.0)
            canvas.box(LI, rx, high[1], rx + 5.73, RING_HIGH + 0.2)
            continue
        column = (rx + 0.5, rx + 2.46) if rx < xc else (rx + 3.27, rx + 5.23)
        canvas.box(MET1, column[0], pair_tracks.y[net] - 0.16, column[1], low[1])
        via1_row(canvas, column[0], column[1], pair_tracks.y[net])
        canvas.box(MET1, rx + 0.5, high[1], rx + 5.23, VDD_RAIL[1])
        outputs[net] = column[0]

    # ring to vss through the centre dummy
    mcon(canvas, xc, RING_LOW + 0.205, li=False)
    stack(canvas, xc, RING_LOW + 0.205, MET3)
    stack(canvas, xc, sum(VSS_RAIL) / 2, MET3)
    vwire(canvas, MET3, xc, sum(VSS_RAIL) / 2, RING_LOW + 0.205, 0.5)

    # source tracks and their met3
    for channel in (tail_tracks, mid_tracks, pair_tracks):
        for net in ("srcp", "srcn"):
            channel.track(canvas, net, left - 0.25, right + 0.25)
            via2(canvas, source_x[net], channel.y[net])
    for net in ("srcp", "srcn"):
        vwire(canvas, MET3, source_x[net], tail_tracks.y[net], pair_tracks.y[net], 0.5)

    return {
        "inputs": inputs,
        "outputs": {net: pair_tracks.y[net] for net in ("outp", "outn")},
        "output_x": min(outputs.values()) + 0.5,
        "input_x": max(island.bar[2] for island in islands),
        "right": right,
    }


# ---------------------------------------------------------------------------
# Trim DAC geometry, core um
# ---------------------------------------------------------------------------
BITS        = ["0", "1", "2", "3", "4", "5", "h"]
ARRAY_BITS  = BITS[:-1]       # the shift source is drawn below the array
SWITCH_W    = {"0": 0.42, "1": 0.42, "2": 0.84, "3": 0.84, "4": 1.68, "5": 1.68, "h": 0.42}
DRIVER_ROW  = -0.6            # inverters flipped, their dvss rail below the avss rail
PIN_Y       = DRIVER_ROW - 1.19
VPWR_Y      = DRIVER_ROW - 2.72
SWITCH_TOP  = -4.9
SWITCH_Y    = -7.3            # top switch track
BIT_Y       = -14.84          # top bit track
GROUP_PITCH = 3.22            # two inverters and a tap cell

ARRAY_X0    = 12.0
CELL_PITCH  = 11.51           # two units sharing a source
ARRAY_COLS  = 9
ARRAY_ROWS  = 4
ARRAY_TOP   = -19.44


def unit_map():
    """Bit of each active unit, (row, column) over a 4 x 16 grid.

    Units sit in pairs mirrored through the array centre, so every bit of
    two or more units has its centroid there. Bit 5 takes one checkerboard,
    bit 4 half of the other, and the small bits the pairs nearest the centre.
    """
    rows, columns = ARRAY_ROWS, 2 * ARRAY_COLS - 2
    bits = {}

    def pair(row, column, bit, mirror_bit=None):
        bits[(row, column)] = bit
        bits[(rows - 1 - row, columns - 1 - column)] = bit if mirror_bit is None else mirror_bit

    for row in range(rows // 2):
        for column in range(columns):
            if (row + column) % 2 == 0:
                pair(row, column, "5")
            elif column % 4 in (1, 2):
                pair(row, column, "4")
    rest = sorted((key for key in ((r, c) for r in range(rows // 2) for c in range(columns)) if key not in bits),
                  key=lambda key: (abs(key[1] - (columns - 1) / 2) + abs(key[0] - (rows - 1) / 2), key))
    for key, bit in zip(rest, ["0", "1", "2", "2", "3", "3", "3", "3"]):
        if bit == "0":
            bits[key] = "0"
        else:
            pair(*key, bit)
    return bits


SHIFT_W = 1.3                 # search shift source, wider than a unit


def shift_source(canvas, rail_bottom, unith_x, unith_top, vbn_x, vbn_top):
    """Search shift source below the array, its source on the lowest rail.

    It is wider than a unit, so it stands apart from the array, whose slot
    mirrored from bit 0 is left as a dummy.
    """
    y = rail_bottom - 0.6 - SHIFT_W
    device = mos(canvas, ARRAY_X0, y, SHIFT_W, 5.0, 1, bar="bottom")
    drain, source = device.strips

    # source up to the rail
    vwire(canvas, MET1, source, y + SHIFT_W / 2, rail_bottom + 0.1, STUB)

    # drain to the unith wire
    drain_y = y + SHIFT_W / 2
    via1(canvas, drain, drain_y)
    hwire(canvas, MET2, unith_x - 0.25, drain + 0.2, drain_y)
    via2(canvas, unith_x, drain_y)
    vwire(canvas, MET3, unith_x, drain_y, unith_top, 0.5)

    # gate to vbn
    bar_x = (device.bar[0] + device.bar[2]) / 2
    bar_y = (device.bar[1] + device.bar[3]) / 2
    via1(canvas, bar_x, bar_y)
    hwire(canvas, MET2, vbn_x - 0.25, bar_x + 0.2, bar_y)
    via2(canvas, vbn_x, bar_y)
    vwire(canvas, MET3, vbn_x, bar_y, vbn_top, 0.5)
    return device.bar[1] - 0.4


def dac(canvas, layout, top, group_x0, vbn_x, vss_x, vdd_x):
    # two empty slots hold the unit tracks off ioutn, which ioutp has no neighbour to match
    switch_tracks = Channel(SWITCH_Y, ["ioutp", "ioutn", "spare", "spare2", "vdd"] + [f"unit{b}" for b in BITS])
    bit_tracks = Channel(BIT_Y, [f"d{b}" for b in BITS[:6]] + ["done"])
    unit_x = {f"unit{b}": ARRAY_X0 - 1.0 - index * 1.0 for index, b in enumerate(BITS)}
    array_x = {f"unit{b}": unit_x[f"unit{b}"] for b in ARRAY_BITS}
    inputs = {}

    # bit drivers and steering switches, one group a bit
    well_tap(top, group_x0, DRIVER_ROW)
    for index, bit in enumerate(BITS):
        gx = group_x0 + 0.46 + index * GROUP_PITCH
        place_kit_cell(layout, top, INVERTER, gx, DRIVER_ROW, mirror=True)
        place_kit_cell(layout, top, INVERTER, gx + 1.38, DRIVER_ROW, mirror=True)
        well_tap(top, gx + 2.76, DRIVER_ROW)
        data = f"d{bit}" if bit != "h" else "done"

        mcon(canvas, gx + 0.445, PIN_Y, li=False)
        stack(canvas, gx + 0.445, PIN_Y, MET3)
        via2(canvas, gx + 0.445, bit_tracks.y[data])
        vwire(canvas, MET3, gx + 0.445, bit_tracks.y[data], PIN_Y, 0.5)
        inputs[data] = gx + 0.445

        mcon(canvas, gx + 0.905, PIN_Y, li=False)
        mcon(canvas, gx + 1.825, PIN_Y, li=False)
        hwire(canvas, MET1, gx + 0.905, gx + 1.825, PIN_Y, 0.29)
        mcon(canvas, gx + 2.285, PIN_Y, li=False)

        width = SWITCH_W[bit]
        switch = mos(canvas, gx + 0.99, SWITCH_TOP - width, width, 0.15, 2, heads=True, spread={1: 0.77})
        head_y = SWITCH_TOP + 0.415
        for head_x in (gx + 1.365, gx + 2.285):
            stack(canvas, head_x, PIN_Y, MET3)
            stack(canvas, head_x, head_y, MET3)
            vwire(canvas, MET3, head_x, head_y, PIN_Y, 0.5)
        nets = ["ioutn", f"unit{bit}", "ioutp" if bit != "h" else "vdd"]
        for sx, net in zip(switch.strips, nets):
            stub(canvas, sx, SWITCH_TOP - width / 2, switch_tracks.y[net])
    group_x1 = group_x0 + 0.46 + len(BITS) * GROUP_PITCH

    # substrate tap for the switches, which have no tap cell beside them
    ptap(canvas, group_x0, ARRAY_TOP + 0.2, group_x1, ARRAY_TOP + 0.6, metal=False)

    # the drivers' rails, and the done switch's dump to avdd
    hwire(canvas, MET1, group_x0, group_x1, VPWR_Y, 0.48)
    hwire(canvas, MET1, group_x0, group_x1, DRIVER_ROW, 0.48)
    switch_tracks.track(canvas, "vdd", group_x1 - 1.0, vdd_x + 0.25)
    via2(canvas, vdd_x, switch_tracks.y["vdd"])

    # switch tracks out to the trim ports, and to the unit wires
    for net in ("ioutp", "ioutn"):
        switch_tracks.track(canvas, net, CORE_X0, group_x1)
    for net, x in unit_x.items():
        switch_tracks.track(canvas, net, x - 0.25, group_x1)
        via2(canvas, x, switch_tracks.y[net])

    # unit array, dummy rows above and below
    bits = unit_map()
    y = ARRAY_TOP
    last_track = {}
    for row in range(-1, ARRAY_ROWS + 1):
        active = 0 <= row < ARRAY_ROWS
        diff_y = y - 0.58 - 1.0
        cells = []
        for column in range(ARRAY_COLS):
            cells.append(mos(canvas, ARRAY_X0 + column * CELL_PITCH, diff_y, 1.0, 5.0, 2, bar="open"))
        gates = [gate for cell in cells for gate in cell.gates]
        bar_y = y - 0.33
        canvas.box(NSDM, cells[0].x0 - 0.13, diff_y - 0.13, cells[-1].x1 + 0.13, diff_y + 1.13)
        canvas.box(NPC, gates[0][0] - 0.1, bar_y - 0.02, gates[-1][1] + 0.1, bar_y + 0.35)
        if active:
            tracks = Channel(diff_y - 0.7, [f"unit{b}" for b in ARRAY_BITS])
            rail_top = tracks.bottom() - 0.3
            gate_bar(canvas, gates[0][0], bar_y, gates[0][1])
            gate_bar(canvas, gates[1][0], bar_y, gates[-2][1])
            gate_bar(canvas, gates[-1][0], bar_y, gates[-1][1])
            via1(canvas, gates[1][0] + 0.3, bar_y + 0.165)
            hwire(canvas, MET2, vbn_x - 0.25, gates[1][0] + 0.3, bar_y + 0.165)
            via2(canvas, vbn_x, bar_y + 0.165)
            last_bar = bar_y + 0.165
        else:
            rail_top = diff_y - 0.5
            gate_bar(canvas, gates[0][0], bar_y, gates[-1][1])

        # dummy gates to their outer strips
        for cell, side in ((cells[0], 0), (cells[-1], -1)):
            sx = cell.strips[side]
            gate = cell.gates[side]
            inner = gate[0] + 0.2 if side == 0 else gate[1] - 0.2
            canvas.box(MET1, min(sx - STUB / 2, inner), diff_y + 0.5, max(sx + STUB / 2, inner), bar_y + 0.33)

        for column, cell in enumerate(cells):
            for index, sx in enumerate(cell.strips):
                unit = 2 * column + (0 if index == 0 else 1)
                bit = bits.get((row, unit - 1)) if active and index != 1 else None
                if bit is None or unit in (0, 2 * ARRAY_COLS - 1):
                    vwire(canvas, MET1, sx, rail_top - 0.1, diff_y + 0.5, STUB)
                else:
                    stub(canvas, sx, diff_y + 0.5, tracks.y[f"unit{bit}"])
        if active:
            for net, x in array_x.items():
                tracks.track(canvas, net, x - 0.25, cells[-1].x1 - 0.3)
                via2(canvas, x, tracks.y[net])
                last_track[net] = tracks.y[net]

        # substrate rail
        rail_bottom = rail_top - 0.8
        ptap(canvas, ARRAY_X0 - 0.3, rail_bottom + 0.195, cells[-1].x1 + 0.3, rail_top - 0.195)
        hwire(canvas, MET1, ARRAY_X0 - 0.3, vss_x + 0.2, (rail_top + rail_bottom) / 2, 0.8)
        via1(canvas, vss_x, (rail_top + rail_bottom) / 2)
        lowest_rail = (rail_top + rail_bottom) / 2
        y = rail_bottom - 0.4

    for net, x in array_x.items():
        vwire(canvas, MET3, x, last_track[net], switch_tracks.y[net], 0.5)
    y = shift_source(canvas, rail_bottom, unit_x["unith"], switch_tracks.y["unith"], vbn_x, last_bar)
    return {
        "bit_tracks": bit_tracks,
        "trim": {"trimp": switch_tracks.y["ioutp"], "trimn": switch_tracks.y["ioutn"]},
        "inputs": inputs,
        "vbn_low": last_bar,
        "vss_low": lowest_rail,
        "bottom": y,
        "group_x1": group_x1,
    }


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
CORE_X0 = -4.0
PORTS   = ["avdd", "avss", "dvdd", "dvss", "sigp", "sign", "trimp", "trimn", "vctrl", "vbn",
           "d0", "d1", "d2", "d3", "d4", "d5", "done", "outp", "outn"]


def core(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennlux_core")
    canvas = Canvas(layout, top)
    origins = [index * STAGE_PITCH for index in range(3)]
    core_x1 = origins[-1] + STAGE_WIDTH + SOURCE_WIRE + 2.0
    vbn_x = -2.5
    vbn_y = TAIL_Y + 5.0 + 0.25 + 0.165

    # stages and the links between them
    stages = [stage(canvas, origin) for origin in origins]
    links = []
    for index, info in enumerate(stages):
        if index == 0:
            left = {"inp": CORE_X0, "inn": CORE_X0}
        else:
            left = {"inp": links[-1]["p"] - 0.25, "inn": links[-1]["n"] - 0.25}
        for net in ("inp", "inn"):
            hwire(canvas, MET2, left[net], info["input_x"], info["inputs"][net])
        if index < 2:
            link = {"p": info["right"] + LINK_P, "n": info["right"] + LINK_N}
            right = {"outp": link["p"] + 0.25, "outn": link["n"] + 0.25}
        else:
            link = None
            right = {"outp": core_x1, "outn": core_x1}
        for net in ("outp", "outn"):
            hwire(canvas, MET2, info["output_x"], right[net], info["outputs"][net])
        if link:
            nxt = stages[index + 1]
            for side, out, inp in (("p", "outp", "inp"), ("n", "outn", "inn")):
                low = nxt["inputs"][inp]
                via2(canvas, link[side], info["outputs"][out])
                via2(canvas, link[side], nxt["inputs"][inp])
                vwire(canvas, MET3, link[side], low, info["outputs"][out], 0.5)
            links.append(link)

    # rails and gate straps across the core
    group_x0 = links[0]["n"] + 0.93
    hwire(canvas, MET1, CORE_X0, core_x1, sum(VSS_RAIL) / 2, VSS_RAIL[1] - VSS_RAIL[0])
    ptap(canvas, CORE_X0 + 0.5, 0.2, core_x1 - 0.5, 0.61)
    hwire(canvas, MET1, CORE_X0, core_x1, sum(VDD_RAIL) / 2, VDD_RAIL[1] - VDD_RAIL[0])
    hwire(canvas, MET1, CORE_X0, core_x1, vbn_y, 0.33)
    hwire(canvas, MET1, CORE_X0, core_x1, VCTRL_Y, 0.33)

    # trim DAC below the stages
    vdd_x = group_x0 + 0.46 + 7 * GROUP_PITCH + 0.8
    vss_x = ARRAY_X0 + ARRAY_COLS * CELL_PITCH + 1.0
    trim = dac(canvas, layout, top, group_x0, vbn_x, vss_x, vdd_x)
    stack(canvas, vdd_x, sum(VDD_RAIL) / 2, MET3)
    vwire(canvas, MET3, vdd_x, SWITCH_Y - 4 * TRACK, sum(VDD_RAIL) / 2, 0.5)
    stack(canvas, vbn_x, vbn_y, MET3)
    vwire(canvas, MET3, vbn_x, trim["vbn_low"], vbn_y, 0.5)
    via1(canvas, vss_x, sum(VSS_RAIL) / 2)
    vwire(canvas, MET2, vss_x, trim["vss_low"], sum(VSS_RAIL) / 2, 0.32)
    for net, x in trim["inputs"].items():
        trim["bit_tracks"].track(canvas, net, CORE_X0, x + 0.25)

    # port labels
    canvas.label(MET1, "avdd", CORE_X0 + 0.3, sum(VDD_RAIL) / 2)
    canvas.label(MET1, "avss", CORE_X0 + 0.3, sum(VSS_RAIL) / 2)
    canvas.label(MET1, "dvdd", group_x0 + 0.3, VPWR_Y)
    canvas.label(MET1, "dvss", group_x0 + 0.3, DRIVER_ROW)
    for net, y in trim["trim"].items():
        canvas.label(MET2, net, CORE_X0 + 0.3, y)
    canvas.label(MET2, "sigp", CORE_X0 + 0.3, stages[0]["inputs"]["inp"])
    canvas.label(MET2, "sign", CORE_X0 + 0.3, stages[0]["inputs"]["inn"])
    canvas.label(MET1, "vctrl", CORE_X0 + 0.3, VCTRL_Y)
    canvas.label(MET1, "vbn", CORE_X0 + 0.3, vbn_y)
    for net in trim["inputs"]:
        canvas.label(MET2, net, CORE_X0 + 0.3, trim["bit_tracks"].y[net])
    canvas.label(MET2, "outp", core_x1 - 0.3, stages[2]["outputs"]["outp"])
    canvas.label(MET2, "outn", core_x1 - 0.3, stages[2]["outputs"]["outn"])

    save(layout, top, path)


if __name__ == "__main__":
    core(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_core.gds")
