# ---------------------------------------------------------------------------
# ennlux_rcg.py : draws the current buffer, signal and dummy sides
# ---------------------------------------------------------------------------
import sys

import klayout.db as db

from devices import (
    GRID, MET1, MET2, MET3, MET4, NPC, NWELL, POLY, STUB, VIA1, VIA2, VIA3,
    Canvas, Channel, cut_array, gate_bar, hwire, mim, mos, ntap, ptap, resistor, stack, stub, via1,
    via2, via3, vwire, save,
)


# ---------------------------------------------------------------------------
# Geometry, um (x from the axis between the two sides, y from the vss rail)
# ---------------------------------------------------------------------------
VSS_LOW     = (0.0, 2.0)
SINK_Y      = 3.0
SINK_W      = 80.0
CG_Y        = 23.0            # top level with the sinks' top
CG_W        = 60.0
LOAD_LOW_Y  = 86.0            # output to the tap
LOAD_HIGH_Y = 111.0           # tap to vdd
LOAD_PITCH  = 7.13
VDD_RAIL    = (119.5, 121.5)
PMOS_Y      = 122.0
PMOS_W      = 89.285          # 625 um in seven fingers
AMP_Y       = 214.285
AMP_W       = 90.625          # 725 um in eight fingers
VSS_HIGH    = (307.91, 309.91)

TAP_W       = 0.6             # tap columns between islands, for latch-up
CG_ORDER    = "ABBA"          # two-finger islands, the sinks between the B ones
SINK_STRIPS = ["in", "sinks", "vss", "sinkd", "dum"]
LOAD_ORDER  = ["dummy", "A", "B", "dummy"]

# Strips of each island: S source, a signal-side drain, b dummy-side drain.
# In both rows the two sides share one centroid. Seven load fingers a device
# rather than eight keep the extracted block under 60 transistors, for the
# channel benches' run time. They leave three drains unshared at island ends,
# two for the signal side's 14 fingers and one for the dummy side's 7, so
# both sides see the same junction per finger.
PMOS_ISLANDS = ["SaSbSaSa", "bSaSbSaS", "SaSaSbSa"]
AMP_ISLANDS  = ["SaSbSaSaS", "SbSaSaSbS", "SaSaSbSaS"]

# met3 spines on the signal side, mirrored on the dummy side
SPINE_IN    = (24.5, 28.5)
SPINE_GA    = (29.5, 30.5)
SPINE_VSS   = (31.5, 33.5)
RISER_X     = 34.4            # gsig_b down to its capacitor
STACK_X     = 35.7            # gdum_b, vdd and pb over to the capacitors
MIM_X       = 38.0
BIAS_X      = -41.0
PBD_X       = -43.5
LEFT        = -46.0

NETS = {
    "in": ("in", "dum"), "out": ("sigp", "sign"), "tap": ("trimp", "trimn"),
    "gate": ("gsig_b", "gdum_b"), "amp": ("gsig_a", "gdum_a"), "sink": ("sinks", "sinkd"),
}


def net(role, kind):
    """Net of a side: kind A is the signal side, B the dummy side."""
    return NETS[role][0 if kind == "A" else 1]


def spine(span, kind):
    return (-span[1], -span[0]) if kind == "A" else span


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------
def vias(canvas, layer, x0, y0, x1, y1):
    size, space = (0.15, 0.17) if layer == VIA1 else (0.2, 0.2)
    cut_array(canvas, layer, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, size, space)


def strap(canvas, y, height, x0, x1, strips):
    """met2 strap across a row, via1s onto the strips it takes."""
    canvas.box(MET2, x0, y - height / 2, x1, y + height / 2)
    for sx in strips:
        cut_array(canvas, VIA1, sx - 0.075, y - height / 2 + 0.085, sx + 0.075, y + height / 2 - 0.085, 0.15, 0.17)


def spine_tap(canvas, span, y, height):
    """via2s where a strap or track meets a met3 spine."""
    height = max(height, 0.5)
    canvas.box(MET2, span[0], y - height / 2, span[1], y + height / 2)
    vias(canvas, VIA2, span[0], y - height / 2, span[1], y + height / 2)


def side_strap(canvas, y, height, kind, span, strips):
    """Strap from a side's strips out to that side's spine."""
    spine_span = spine(span, kind)
    if kind == "A":
        strap(canvas, y, height, spine_span[0], max(strips) + 0.2, strips)
    else:
        strap(canvas, y, height, min(strips) - 0.2, spine_span[1], strips)
    spine_tap(canvas, spine_span, y, height)


def drains(islands, patterns, kind):
    """x of every drain strip of one side."""
    role = kind.lower()
    return [sx for island, pattern in zip(islands, patterns)
            for sx, strip in zip(island.strips, pattern) if strip == role]


def sources(islands, patterns):
    return [sx for island, pattern in zip(islands, patterns)
            for sx, strip in zip(island.strips, pattern) if strip == "S"]


# ---------------------------------------------------------------------------
# Islands and rows: islands with dummy poly, tap columns between them
# ---------------------------------------------------------------------------
def island_width(fingers, length):
    return 0.6 + fingers * length + (fingers - 1) * 0.31


def row(canvas, islands, gaps, pmos=False):
    """Islands side by side, centred on x = 0. Each entry of islands is
    (y, width, length, fingers, options for the drawing). gaps has one entry
    more: "tap" puts a tap column there (always at both ends), "shared" one
    dummy poly between two islands of one length. Returns the islands and
    the tap columns' boxes."""
    def side(index):
        return 0.3 + islands[index][2] + 0.35

    total = sum(island_width(fingers, length) for _, _, length, fingers, _ in islands)
    for index, gap in enumerate(gaps):
        if gap == "shared":
            total += 0.6 + islands[index][2]
            continue
        total += TAP_W
        total += side(index - 1) if index > 0 else 0.0
        total += side(index) if index < len(islands) else 0.0

    x = -total / 2
    drawn, taps = [], []
    for index, (y, width, length, fingers, options) in enumerate(islands):
        if gaps[index] == "tap":
            low = min(y, islands[index - 1][0]) if index else y
            high = max(y + width, sum(islands[index - 1][:2])) if index else y + width
            taps.append((x, low, x + TAP_W, high))
            x += TAP_W + 0.35 + length + 0.3
        else:
            x += 0.3
        island = mos(canvas, x, y, width, length, fingers, pmos=pmos, **options)
        canvas.box(POLY, x - 0.3 - length, y - 0.13, x - 0.3, y + width + 0.13)
        drawn.append(island)
        x = island.x1
        if gaps[index + 1] == "tap":
            canvas.box(POLY, x + 0.3, y - 0.13, x + 0.3 + length, y + width + 0.13)
            x += 0.3 + length + 0.35
        else:
            x += 0.3 + length
    y, width = islands[-1][:2]
    taps.append((x, y, x + TAP_W, y + width))

    # A tap column centres its cuts too, so one whose middle is off the grid
    # is drawn 5 nm shorter.
    for index, (x0, y0, x1, y1) in enumerate(taps):
        middle = (y0 + y1) / 2 / GRID
        if abs(middle - round(middle)) > 1e-6:
            taps[index] = (x0, y0, x1, y1 - GRID)
    for box in taps:
        (ntap if pmos else ptap)(canvas, *box)
    return drawn, taps


def unit_bars(canvas, island, pattern, y0):
    """One gate bar per drain unit (the two fingers beside a drain), so
    units of either side share a diffusion. Returns each bar's centre with
    its side."""
    centres = []
    canvas.box(NPC, island.gates[0][0] - 0.1, y0 - 0.02, island.gates[-1][1] + 0.1, y0 + 0.35)
    for index, strip in enumerate(pattern):
        if strip == "S":
            continue
        x0, x1 = island.gates[index - 1][0], island.gates[index][1]
        gate_bar(canvas, x0, y0, x1)
        centres.append(((x0 + x1) / 2, y0 + 0.165, strip.upper()))
    return centres


# ---------------------------------------------------------------------------
# Input row: common gates in ABBA islands, the sinks in the middle
# ---------------------------------------------------------------------------
def input_row(canvas):
    gate = (CG_Y, CG_W, 2.0, 2, {"lvt": True})
    sink = (SINK_Y, SINK_W, 1.0, 4, {})
    islands, taps = row(canvas, [gate, gate, sink, gate, gate], ["tap", "shared", "tap", "tap", "shared", "tap"])
    gates = [islands[0], islands[1], islands[3], islands[4]]
    sinks = islands[2]
    strip_of = dict(zip(SINK_STRIPS, sinks.strips))

    # the sinks' vss strip and their taps down to the rail
    vwire(canvas, MET1, strip_of["vss"], VSS_LOW[1] - 0.4, SINK_Y + 1.0, STUB)
    for x0, _, x1, _ in taps[1:3]:
        canvas.box(MET1, x0, VSS_LOW[1] - 0.4, x1, SINK_Y + 1.0)

    # sources and the sinks' drains on the input nets, drains on the outputs
    rows = [("in", "A", 4.0, 2.0), ("in", "B", 8.0, 2.0), ("vss", "", 11.5, 0.6),
            ("in", "A", 28.0, 2.0), ("in", "B", 32.0, 2.0), ("vss", "", 35.5, 0.6),
            ("in", "A", 48.0, 2.0), ("in", "B", 52.0, 2.0),
            ("out", "A", 55.5, 0.6), ("out", "B", 58.0, 0.6)]
    outputs = {}
    for role, kind, offset, height in rows:
        y = CG_Y + offset
        if role == "vss":
            xs = [(x0 + x1) / 2 for x0, _, x1, _ in taps] + [strip_of["vss"]]
            strap(canvas, y, height, -SPINE_VSS[1], SPINE_VSS[1], xs)
            spine_tap(canvas, spine(SPINE_VSS, "A"), y, height)
            spine_tap(canvas, spine(SPINE_VSS, "B"), y, height)
            continue
        xs = []
        for island, island_kind in zip(gates, CG_ORDER):
            if island_kind == kind:
                xs += island.strips[0::2] if role == "in" else island.strips[1::2]
        if role == "in":
            side_strap(canvas, y, height, kind, SPINE_IN, xs + [strip_of[net("in", kind)]])
        else:
            strap(canvas, y, height, islands[0].x0, islands[-1].x1, xs)
            outputs[net(role, kind)] = y

    # gates up to their tracks
    tracks = Channel(CG_Y + CG_W + 1.7, ["gdum_b", "gsig_b"])
    for island, kind in zip(gates, CG_ORDER):
        bar_x = (island.bar[0] + island.bar[2]) / 2
        bar_y = (island.bar[1] + island.bar[3]) / 2
        stub(canvas, bar_x, bar_y, tracks.y[net("gate", kind)])
    return gates, sinks.bar, tracks, outputs


# ---------------------------------------------------------------------------
# Loads between dummies, each split at its trim tap
# ---------------------------------------------------------------------------
def loads(canvas, outputs):
    x_first = -len(LOAD_ORDER) * LOAD_PITCH / 2 + (LOAD_PITCH - 5.73) / 2
    pins = {}
    for index, role in enumerate(LOAD_ORDER):
        rx = x_first + index * LOAD_PITCH
        low_bottom, low_top = resistor(canvas, rx, LOAD_LOW_Y, 5.73, 19.4)
        high_bottom, high_top = resistor(canvas, rx, LOAD_HIGH_Y, 5.73, 3.3)
        if role == "dummy":
            # every head of a dummy on vdd, so that it extracts shorted
            canvas.box(MET1, rx + 0.02, LOAD_LOW_Y + 0.03, rx + 0.9, VDD_RAIL[1])
            continue
        out, tap = net("out", role), net("tap", role)

        # top head to vdd, bridge across the tap
        canvas.box(MET1, rx + 0.02, high_top[1], rx + 5.71, VDD_RAIL[1])
        canvas.box(MET1, rx + 0.02, low_top[1], rx + 5.71, high_bottom[1])
        canvas.box(MET2, rx + 1.5, low_top[1] - 0.8, rx + 4.23, high_bottom[1] + 0.8)
        vias(canvas, VIA1, rx + 1.5, low_top[1] - 0.8, rx + 4.23, high_bottom[1] + 0.8)
        pins[tap] = (rx + 2.865, (low_top[1] + high_bottom[1]) / 2)

        # bottom head down to the output strap, a short met3 riser
        x0, x1 = rx + 2.365, rx + 3.365
        head = (LOAD_LOW_Y + 0.3, LOAD_LOW_Y + 1.8)
        canvas.box(MET2, x0, head[0], x1, head[1])
        vias(canvas, VIA1, x0, head[0], x1, head[1])
        vias(canvas, VIA2, x0, head[0], x1, head[1])
        strap_y = outputs[out]
        canvas.box(MET3, x0, strap_y - 0.3, x1, head[1])
        vias(canvas, VIA2, x0, strap_y - 0.3, x1, strap_y + 0.3)
        pins[out] = ((x0 + x1) / 2, (strap_y + head[1]) / 2)
    return pins


# ---------------------------------------------------------------------------
# PMOS loads, drains interleaved in three islands
# ---------------------------------------------------------------------------
def pmos_loads(canvas):
    load = (PMOS_Y, PMOS_W, 1.0, 7, {})
    islands, taps = row(canvas, [load] * 3, ["tap"] * 4, pmos=True)

    # sources and taps down to the rail, drains on straps
    for sx in sources(islands, PMOS_ISLANDS):
        vwire(canvas, MET1, sx, VDD_RAIL[1] - 0.4, PMOS_Y + 1.0, STUB)
    for x0, _, x1, _ in taps:
        canvas.box(MET1, x0, VDD_RAIL[1] - 0.4, x1, PMOS_Y + 1.0)
    ntap(canvas, islands[0].x0 - 3.0, VDD_RAIL[0] + 0.6, islands[-1].x1 + 3.0, VDD_RAIL[1] - 0.6)
    for y in (PMOS_Y + 22.0, PMOS_Y + 66.0):
        for offset, kind in ((0.0, "A"), (4.0, "B")):
            side_strap(canvas, y + offset, 1.0, kind, SPINE_GA, drains(islands, PMOS_ISLANDS, kind))

    # one pb line over every bar
    bar_y = (islands[0].bar[1] + islands[0].bar[3]) / 2
    hwire(canvas, MET1, islands[0].bar[0], islands[-1].bar[2], bar_y, 0.33)
    return islands, (islands[0].bar[0], islands[0].bar[1], islands[-1].bar[2], islands[0].bar[3])


# ---------------------------------------------------------------------------
# Regulation amplifiers, gates strapped at both ends
# ---------------------------------------------------------------------------
def amplifiers(canvas):
    amplifier = (AMP_Y, AMP_W, 0.75, 8, {"lvt": True, "bar": "open"})
    islands, taps = row(canvas, [amplifier] * 3, ["tap"] * 4)
    low_bars, high_bars = [], []
    for island, pattern in zip(islands, AMP_ISLANDS):
        for gx0, gx1 in island.gates:
            canvas.box(POLY, gx0, AMP_Y - 0.26, gx1, AMP_Y)
        low_bars += unit_bars(canvas, island, pattern, AMP_Y - 0.58)
        high_bars += unit_bars(canvas, island, pattern, AMP_Y + AMP_W + 0.25)

    # sources and taps to both vss spines, drains to their side's spine
    ground = sources(islands, AMP_ISLANDS) + [(x0 + x1) / 2 for x0, _, x1, _ in taps]
    for y in (AMP_Y + 22.0, AMP_Y + 68.0):
        strap(canvas, y, 1.0, -SPINE_VSS[1], SPINE_VSS[1], ground)
        spine_tap(canvas, spine(SPINE_VSS, "A"), y, 1.0)
        spine_tap(canvas, spine(SPINE_VSS, "B"), y, 1.0)
        for offset, kind in ((-4.0, "A"), (4.0, "B")):
            side_strap(canvas, y + offset, 1.0, kind, SPINE_GA, drains(islands, AMP_ISLANDS, kind))

    # gates to the input nets, below and above
    low = Channel(AMP_Y - 1.4, ["in", "dum"])
    high = Channel(AMP_Y + AMP_W + 1.6, ["dum", "in"])
    for channel, bars in ((low, low_bars), (high, high_bars)):
        for bar_x, bar_y, kind in bars:
            stub(canvas, bar_x, bar_y, channel.y[net("in", kind)])
        for kind in "AB":
            xs = [bar_x for bar_x, _, bar_kind in bars if bar_kind == kind]
            name = net("in", kind)
            span = spine(SPINE_IN, kind)
            if kind == "A":
                channel.track(canvas, name, span[0], max(xs) + 0.2)
            else:
                channel.track(canvas, name, min(xs) - 0.2, span[1])
            spine_tap(canvas, span, channel.y[name], 0.32)
    return high.top()


# ---------------------------------------------------------------------------
# Shared PMOS gate bias, left of the signal side
# ---------------------------------------------------------------------------
def bias(canvas, vbn_bar, pb_bar):
    # xmb, its gate bar level with the sinks' one, a tap column beside it
    device_y = SINK_Y + SINK_W - 16.0
    device = mos(canvas, BIAS_X, device_y, 16.0, 1.0, 1, bar="top")
    source, drain = device.strips
    vwire(canvas, MET1, source, VSS_LOW[1] - 0.4, device_y + 1.0, STUB)
    ptap(canvas, device.x1 + 0.7, device_y, device.x1 + 0.7 + TAP_W, SINK_Y + SINK_W)
    canvas.box(MET1, device.x1 + 0.7, VSS_LOW[1] - 0.4, device.x1 + 0.7 + TAP_W, device_y + 1.0)
    pbd_low = device_y + 8.0
    via1(canvas, drain, pbd_low)
    hwire(canvas, MET2, PBD_X - 0.25, drain + 0.16, pbd_low)
    via2(canvas, PBD_X, pbd_low)

    # vbn on met2 over the common gates' bars, to the sinks' bar
    bar_x = (device.bar[0] + device.bar[2]) / 2
    bar_y = (vbn_bar[1] + vbn_bar[3]) / 2
    sink_x = (vbn_bar[0] + vbn_bar[2]) / 2
    via1(canvas, bar_x, bar_y)
    via1(canvas, sink_x, bar_y)
    hwire(canvas, MET2, bar_x, sink_x, bar_y)

    # xmpb, a diode, in the loads' well
    diode = mos(canvas, BIAS_X, PMOS_Y, 40.0, 1.0, 1, bar="top", pmos=True)
    ntap(canvas, diode.x1 + 0.7, PMOS_Y, diode.x1 + 0.7 + TAP_W, PMOS_Y + 40.0)
    canvas.box(MET1, diode.x1 + 0.7, VDD_RAIL[1] - 0.4, diode.x1 + 0.7 + TAP_W, PMOS_Y + 1.0)
    vwire(canvas, MET1, diode.strips[0], VDD_RAIL[1] - 0.4, PMOS_Y + 1.0, STUB)
    drain_y = PMOS_Y + 10.0
    via1(canvas, diode.strips[1], drain_y)
    hwire(canvas, MET2, PBD_X - 0.25, diode.strips[1] + 0.16, drain_y)
    via2(canvas, PBD_X, drain_y)
    bar_x = (diode.bar[0] + diode.bar[2]) / 2
    bar_y = (diode.bar[1] + diode.bar[3]) / 2
    via1(canvas, bar_x, bar_y)
    hwire(canvas, MET2, PBD_X - 0.25, bar_x + 0.16, bar_y)
    via2(canvas, PBD_X, bar_y)

    # filter resistor, pbd below and pb above
    pb_y = (pb_bar[1] + pb_bar[3]) / 2
    low, high = resistor(canvas, PBD_X - 0.175, pb_y - 12.0, 0.35, 5.0)
    stack(canvas, low[0], low[1], MET3)
    vwire(canvas, MET3, PBD_X, pbd_low - 0.25, low[1] + 0.25, 0.5)
    vwire(canvas, MET1, high[0], high[1], pb_y + 0.165, 0.31)
    hwire(canvas, MET1, high[0] - 0.155, pb_bar[0], pb_y, 0.33)
    return diode


# ---------------------------------------------------------------------------
# Capacitors, right of the dummy side
# ---------------------------------------------------------------------------
def capacitors(canvas, gate_tracks, pb_bar):
    # gsig_b compensation at the bottom, down a met3 riser
    mim(canvas, MIM_X, 1.0, 30.0, 30.0)
    riser_y = 16.0
    via2(canvas, RISER_X, gate_tracks.y["gsig_b"])
    vwire(canvas, MET3, RISER_X, riser_y - 0.25, gate_tracks.y["gsig_b"] + 0.25, 0.5)
    via3(canvas, RISER_X, riser_y)
    hwire(canvas, MET4, RISER_X - 0.2, MIM_X + 2.0, riser_y, 1.0)
    canvas.box(MET3, SPINE_VSS[0], 2.0, MIM_X, 6.0)

    # gdum_b compensation above it
    mim(canvas, MIM_X, 33.5, 115.0, 115.0)
    y = gate_tracks.y["gdum_b"]
    via2(canvas, STACK_X, y)
    via3(canvas, STACK_X, y)
    hwire(canvas, MET4, STACK_X - 0.2, MIM_X + 2.0, y, 1.0)
    canvas.box(MET3, SPINE_VSS[0], 100.0, MIM_X, 104.0)

    # pb filter at the top, its top plate up from the vdd rail on met4
    mim(canvas, MIM_X, 151.0, 100.0, 100.0)
    rail_y = sum(VDD_RAIL) / 2
    box = (STACK_X - 0.5, rail_y - 0.5, STACK_X + 0.5, rail_y + 0.5)
    canvas.box(MET2, *box)
    canvas.box(MET3, *box)
    for layer in (VIA1, VIA2, VIA3):
        vias(canvas, layer, *box)
    vwire(canvas, MET4, STACK_X, rail_y - 0.5, 158.0, 1.0)
    canvas.box(MET4, STACK_X - 0.5, 154.0, MIM_X + 2.0, 158.0)
    pb_y = (pb_bar[1] + pb_bar[3]) / 2
    hwire(canvas, MET1, pb_bar[2], STACK_X + 0.3, pb_y, 0.33)
    stack(canvas, STACK_X, pb_y, MET3)
    canvas.box(MET3, STACK_X - 0.25, pb_y - 0.5, MIM_X, pb_y + 0.5)


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------
def rails(canvas, right):
    ptap(canvas, LEFT + 0.5, VSS_LOW[0] + 0.5, right - 0.5, VSS_LOW[1] - 0.5)
    hwire(canvas, MET1, LEFT, right, sum(VSS_LOW) / 2, VSS_LOW[1] - VSS_LOW[0])
    ptap(canvas, -SPINE_VSS[1], VSS_HIGH[0] + 0.5, SPINE_VSS[1], VSS_HIGH[1] - 0.5)
    hwire(canvas, MET1, -SPINE_VSS[1], SPINE_VSS[1], sum(VSS_HIGH) / 2, VSS_HIGH[1] - VSS_HIGH[0])
    hwire(canvas, MET1, LEFT, STACK_X + 0.5, sum(VDD_RAIL) / 2, VDD_RAIL[1] - VDD_RAIL[0])

    # vss spines from rail to rail
    for kind in "AB":
        x0, x1 = spine(SPINE_VSS, kind)
        canvas.box(MET3, x0, VSS_LOW[0], x1, VSS_HIGH[1])
        for rail in (VSS_LOW, VSS_HIGH):
            canvas.box(MET2, x0, rail[0], x1, rail[1])
            vias(canvas, VIA1, x0, rail[0], x1, rail[1])
            vias(canvas, VIA2, x0, rail[0], x1, rail[1])


def rcg(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ennlux_rcg")
    canvas = Canvas(layout, top)

    cg_islands, vbn_bar, gate_tracks, outputs = input_row(canvas)
    pins = loads(canvas, outputs)
    pmos_islands, pb_bar = pmos_loads(canvas)
    amp_top = amplifiers(canvas)
    diode = bias(canvas, vbn_bar, pb_bar)
    capacitors(canvas, gate_tracks, pb_bar)
    rails(canvas, MIM_X + 115.2)

    # one n-well over the loads, the diode and their taps
    canvas.box(NWELL, diode.x0 - 0.5, VDD_RAIL[0] + 0.3, pmos_islands[-1].x1 + 3.5, PMOS_Y + PMOS_W + 0.18)

    # input spines, and the amplifier outputs' spines down over the gate
    # tracks, so that the parent ties each pair with one via2
    for kind in "AB":
        x0, x1 = spine(SPINE_IN, kind)
        canvas.box(MET3, x0, SINK_Y + 5.0, x1, amp_top + 0.3)
        x0, x1 = spine(SPINE_GA, kind)
        canvas.box(MET3, x0, gate_tracks.bottom() - 1.0, x1, AMP_Y + 74.0)
    gate_tracks.track(canvas, "gsig_b", -SPINE_GA[1] - 0.2, RISER_X + 0.2)
    gate_tracks.track(canvas, "gdum_b", cg_islands[1].x0, STACK_X + 0.2)

    # port labels
    canvas.label(MET1, "vdd", LEFT + 0.5, sum(VDD_RAIL) / 2)
    canvas.label(MET1, "vss", LEFT + 0.5, sum(VSS_LOW) / 2)
    canvas.label(MET3, "in", sum(spine(SPINE_IN, "A")) / 2, CG_Y + CG_W / 2)
    canvas.label(MET3, "dum", sum(SPINE_IN) / 2, CG_Y + CG_W / 2)
    for name in ("sigp", "sign"):
        canvas.label(MET3, name, *pins[name])
    for name in ("trimp", "trimn"):
        canvas.label(MET2, name, *pins[name])
    canvas.label(MET2, "vbn", -SPINE_VSS[1] - 0.5, (vbn_bar[1] + vbn_bar[3]) / 2)
    canvas.label(MET3, "gsig_a", sum(spine(SPINE_GA, "A")) / 2, gate_tracks.bottom())
    canvas.label(MET3, "gdum_a", sum(SPINE_GA) / 2, gate_tracks.bottom())
    canvas.label(MET2, "gsig_b", -SPINE_IN[0] + 0.8, gate_tracks.y["gsig_b"])
    canvas.label(MET2, "gdum_b", STACK_X - 1.0, gate_tracks.y["gdum_b"])

    save(layout, top, path)


if __name__ == "__main__":
    rcg(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ennlux_rcg.gds")
