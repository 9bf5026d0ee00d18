# ---------------------------------------------------------------------------
# devices.py : layers, drawing primitives and devices of every block script
# ---------------------------------------------------------------------------
import functools
import os

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
NWELL   = (64, 20)
LVTN    = (125, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
RPM     = (86, 20)
LABEL   = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID     = 0.005
TRACK    = 0.62           # met2 track pitch
STUB     = 0.26           # met1 stub width, holds a via1
KIT_GDS  = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INVERTER = "sky130_fd_sc_hd__inv_1"
TAPCELL  = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# The drivers' ground is dvss and the substrate is avss, so the tap cell's
# substrate tap is left out and only its well tap is drawn.
SUBSTRATE_TAP = [
    ((65, 44), (0.145, 0.32, 0.315, 0.845)),
    ((94, 20), (0.0, 0.19, 0.46, 0.975)),
    ((67, 20), (0.085, 0.0, 0.375, 0.81)),
    ((66, 44), (0.145, 0.555, 0.315, 0.725)),
]


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = db.DTrans()
        self.indexes = {}

    def index(self, layer):
        if layer not in self.indexes:
            self.indexes[layer] = self.layout.layer(*layer)
        return self.indexes[layer]

    def box(self, layer, x0, y0, x1, y1):
        shape = self.trans * db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                     snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index(layer)).insert(shape)

    def cut(self, layer, x, y, size):
        half = size / 2
        x, y = snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.index(LABEL[layer])).insert(db.DText(text, point.x, point.y))


def cut_array(canvas, layer, x0, y0, x1, y1, size, space):
    """Centred array of cuts inside a region, at least one."""
    pitch = size + space
    columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    cx = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    cy = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            canvas.cut(layer, cx + i * pitch, cy + j * pitch, size)


def via1(canvas, x, y):
    canvas.cut(VIA1, x, y, 0.15)
    canvas.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(canvas, x, y):
    canvas.cut(VIA2, x, y, 0.2)
    canvas.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def mcon(canvas, x, y, li=True):
    canvas.cut(MCON, x, y, 0.17)
    if li:
        canvas.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    canvas.box(MET1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(canvas, x, y, top):
    """Vias from met1 up to met2 or met3 at one point."""
    via1(canvas, x, y)
    if top == MET3:
        via2(canvas, x, y)


def hwire(canvas, layer, x0, x1, y, width=0.32):
    canvas.box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(canvas, layer, x, y0, y1, width):
    canvas.box(layer, x - width / 2, y0, x + width / 2, y1)


def tap(canvas, x0, y0, x1, y1, implant, metal=True):
    """Tap strip with li, and met1 over it unless told."""
    canvas.box(TAP, x0, y0, x1, y1)
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cut_array(canvas, LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    canvas.box(LI, x0, y0, x1, y1)
    if metal:
        cut_array(canvas, MCON, x0 + 0.1, y0 + 0.06, x1 - 0.1, y1 - 0.06, 0.17, 0.19)
        canvas.box(MET1, x0, y0 - 0.03, x1, y1 + 0.03)


def ptap(canvas, x0, y0, x1, y1, metal=True):
    """Substrate tap strip."""
    tap(canvas, x0, y0, x1, y1, PSDM, metal)


def ntap(canvas, x0, y0, x1, y1, metal=True):
    """n-well tap strip in its own well."""
    tap(canvas, x0, y0, x1, y1, NSDM, metal)
    canvas.box(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def save(layout, top, path):
    """Writes the block's GDS and prints its size."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um -> {path}")


def via3(canvas, x, y):
    canvas.cut(VIA3, x, y, 0.2)
    canvas.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
def mim(canvas, x, y, width, length):
    """cap_mim_m3_1 of capm width x length at lower-left (x, y).

    The bottom plate is met3 0.2 um beyond capm on every side, the top plate
    met4 over a via3 array, as the kit's own generator draws them. The
    caller takes the bottom plate out on met3 and the top plate on met4.
    Returns the met4 top plate's box.
    """
    x1, y1 = x + width, y + length
    canvas.box(CAPM, x, y, x1, y1)
    canvas.box(MET3, x - 0.2, y - 0.2, x1 + 0.2, y1 + 0.2)
    cut_array(canvas, VIA3, x + 0.3, y + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.2)
    top = (x + 0.195, y + 0.195, x1 - 0.195, y1 - 0.195)
    canvas.box(MET4, *top)
    return top


class Island:
    """One nfet_01v8 diffusion with its fingers, drawn by mos()."""

    def __init__(self, strips, gates, bar):
        self.strips = strips      # x centres of the source and drain strips
        self.gates = gates        # (x0, x1) of each finger
        self.bar = bar            # (x0, y0, x1, y1) of the gate bar, or None
        self.x0 = self.x1 = self.y0 = self.y1 = 0.0


def mos(canvas, x, y, width, length, fingers, bar="top", spread=None, heads=False, dummies=False,
        pmos=False, lvt=False):
    """nfet_01v8 island at lower-left (x, y), fingers sharing strips.

    pmos draws a pfet_01v8 instead, p+ in its own n-well (the caller ties
    the well with ntap()); lvt marks the island as the _lvt device.

    bar joins every gate through poly, li and met1 above ("top") or below
    ("bottom") the diffusion; "open" leaves the gates ready for a bar that
    the caller draws. heads gives each gate its own contact on the top side
    instead. spread widens inner strips, by strip index. dummies adds a
    floating poly finger beyond each end, so the outer gates etch as the
    inner ones do.
    """
    spread = spread or {}
    strips, gates = [x + 0.145], []
    for index in range(fingers):
        half = spread.get(index, 0.31) / 2 if index else 0.155
        gate_x0 = strips[-1] + half
        gates.append((gate_x0, gate_x0 + length))
        half = spread.get(index + 1, 0.31) / 2 if index + 1 < fingers else 0.155
        strips.append(gate_x0 + length + half)
    island = Island(strips, gates, None)
    island.x0, island.x1 = x, strips[-1] + 0.085 + 0.06
    island.y0, island.y1 = y, y + width

    canvas.box(DIFF, island.x0, y, island.x1, y + width)
    canvas.box(PSDM if pmos else NSDM, island.x0 - 0.13, y - 0.13, island.x1 + 0.13, y + width + 0.13)
    if pmos:
        canvas.box(NWELL, island.x0 - 0.18, y - 0.18, island.x1 + 0.18, y + width + 0.18)
    if lvt:
        canvas.box(LVTN, island.x0 - 0.18, y - 0.18, island.x1 + 0.18, y + width + 0.18)

    # source and drain strips
    # The columns are centred on the grid point at or just below the middle,
    # because for a width of an odd number of 5 nm steps (90.625 um) cuts
    # centred on the middle snap unevenly and break their spacing.
    middle = snap(y + width / 2 - GRID / 4)
    slack = GRID if abs(middle - (y + width / 2)) > GRID / 10 else 0.0
    count = max(1, int((width - slack - 0.12 + 0.17) / 0.34 + 1e-6))
    licon_half = (count * 0.34 - 0.17) / 2
    li_y0, li_y1 = middle - licon_half - 0.08, middle + licon_half + 0.08
    count = max(1, int((li_y1 - li_y0 + 0.19) / 0.36 + 1e-6))
    m1_y0 = middle - (count * 0.36 - 0.19) / 2 - 0.06
    m1_y1 = middle + (count * 0.36 - 0.19) / 2 + 0.06
    for sx in strips:
        cut_array(canvas, LICON, sx - 0.085, middle - licon_half, sx + 0.085, middle + licon_half, 0.17, 0.17)
        canvas.box(LI, sx - 0.085, li_y0, sx + 0.085, li_y1)
        cut_array(canvas, MCON, sx - 0.085, li_y0, sx + 0.085, li_y1, 0.17, 0.19)
        canvas.box(MET1, sx - STUB / 2, min(y, m1_y0), sx + STUB / 2, max(y + width, m1_y1))

    # gates
    for gx0, gx1 in gates:
        if heads:
            canvas.box(POLY, gx0, y - 0.13, gx1, y + width + 0.25)
            head_x = (gx0 + gx1) / 2
            head_y = y + width + 0.25 + 0.165
            canvas.box(POLY, head_x - 0.165, head_y - 0.165, head_x + 0.165, head_y + 0.165)
            canvas.cut(LICON, head_x, head_y, 0.17)
            canvas.box(NPC, head_x - 0.27, head_y - 0.27, head_x + 0.27, head_y + 0.27)
            canvas.box(LI, head_x - 0.165, head_y - 0.165, head_x + 0.165, head_y + 0.165)
            canvas.cut(MCON, head_x, head_y, 0.17)
            canvas.box(MET1, head_x - 0.145, head_y - 0.145, head_x + 0.145, head_y + 0.145)
        elif bar in ("top", "open"):
            canvas.box(POLY, gx0, y - 0.13, gx1, y + width + 0.25)
        else:
            canvas.box(POLY, gx0, y - 0.25, gx1, y + width + 0.13)
    if dummies:
        for dx in (island.x0 - 0.1 - length, island.x1 + 0.1):
            canvas.box(POLY, dx, y - 0.13, dx + length, y + width + 0.13)
    if bar in ("top", "bottom") and not heads:
        bar_y0 = y + width + 0.25 if bar == "top" else y - 0.25 - 0.33
        island.bar = gate_bar(canvas, gates[0][0], bar_y0, gates[-1][1])
    return island


def li_bar(canvas, x0, x1, y0, pads=()):
    """Poly gate bar strapped by li, with met1 only at the pads, so that
    strips can cross it on met1."""
    y1 = y0 + 0.33
    canvas.box(POLY, x0, y0, x1, y1)
    cut_array(canvas, LICON, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, 0.17, 0.17)
    canvas.box(NPC, x0 - 0.1, y0 - 0.02, x1 + 0.1, y1 + 0.02)
    canvas.box(LI, x0, y0, x1, y1)
    for x in pads:
        mcon(canvas, x, (y0 + y1) / 2, li=False)


def gate_bar(canvas, x0, y0, x1):
    """Poly bar strapped by li and met1 along its length."""
    y1 = y0 + 0.33
    li_bar(canvas, x0, x1, y0)
    cut_array(canvas, MCON, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, 0.17, 0.19)
    canvas.box(MET1, x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def resistor(canvas, x, y, width, length, metal=True):
    """res_high_po of the given width, body length vertical from (x, y).

    Returns the centres of the bottom and top heads. Each head holds
    0.19 x 2.0 um poly contact slots, as the kit's own generator draws.
    """
    head = 2.08
    x1, y1 = x + width, y + length + 2 * head
    canvas.box(POLY, x, y, x1, y1)
    canvas.box(POLYRES, x, y + head, x1, y1 - head)
    rpm_grow = max(0.2, (1.27 - width) / 2)
    canvas.box(RPM, x - rpm_grow, y - 0.2, x1 + rpm_grow, y1 + 0.2)
    canvas.box(NPC, x - 0.095, y - 0.095, x1 + 0.095, y1 + 0.095)
    canvas.box(PSDM, x - 0.11, y - 0.11, x1 + 0.11, y1 + 0.11)

    slots = max(1, int((width - 0.57 + 0.52) / 0.71 + 1e-6))
    first = x + width / 2 - (slots - 1) * 0.71 / 2
    for bottom, top in ((y + 0.08, y + head), (y1 - head, y1 - 0.08)):
        for index in range(slots):
            sx = first + index * 0.71
            canvas.box(LICON, sx - 0.095, bottom, sx + 0.095, top)
        li_y0, li_y1 = (y, y + head + 0.08) if bottom < y + head else (y1 - head - 0.08, y1)
        canvas.box(LI, x, li_y0, x1, li_y1)
        if metal:
            cut_array(canvas, MCON, x + 0.08, li_y0 + 0.09, x1 - 0.08, li_y1 - 0.09, 0.17, 0.19)
            canvas.box(MET1, x + 0.02, li_y0 + 0.03, x1 - 0.02, li_y1 - 0.03)
    return (x + width / 2, y + head / 2), (x + width / 2, y1 - head / 2)


@functools.lru_cache(maxsize=None)
def kit_library():
    """The kit's cell library, read once."""
    kit = db.Layout()
    kit.read(os.path.expandvars(KIT_GDS))
    return kit


def well_tap(top, x, y):
    """The kit's tap cell without its substrate tap, drawn flat and flipped."""
    kit = kit_library()
    cell = kit.cell(TAPCELL)
    trans = db.DCplxTrans(1.0, 0.0, True, x, y)
    skipped = {(layer, db.DBox(*box)) for layer, box in SUBSTRATE_TAP}
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text() or info.datatype in (5, 16, 59) or (info.layer, info.datatype) in ((83, 44), (235, 4)):
                continue
            if ((info.layer, info.datatype), shape.dbbox()) in skipped:
                continue
            target = top.layout().layer(info.layer, info.datatype)
            top.shapes(target).insert(shape.dpolygon.transformed(trans))


def place_kit_cell(layout, top, name, x, y, mirror=False):
    kit = kit_library()
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        cell.copy_tree(kit.cell(name))
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


class Channel:
    """Horizontal met2 tracks, one per net, from the top down."""

    def __init__(self, top, nets):
        self.y = {net: top - index * TRACK for index, net in enumerate(nets)}
        self.spans = {}

    def track(self, canvas, net, x0, x1):
        hwire(canvas, MET2, x0, x1, self.y[net])

    def reach(self, net, x):
        """Widens the net's track to reach x; draw() draws it."""
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw(self, canvas):
        for net, (low, high) in self.spans.items():
            self.track(canvas, net, low - 0.2, high + 0.2)

    def bottom(self):
        return min(self.y.values()) - 0.16

    def top(self):
        return max(self.y.values()) + 0.16


def stub(canvas, x, y_from, y_to):
    """met1 stub from a strip to a track, with a via1 on the track."""
    vwire(canvas, MET1, x, min(y_from, y_to), max(y_from, y_to), STUB)
    via1(canvas, x, y_to)


def link(canvas, x, ys):
    """met3 riser through the given heights, a via2 at each."""
    for y in ys:
        via2(canvas, x, y)
    vwire(canvas, MET3, x, min(ys) - 0.25, max(ys) + 0.25, 0.5)


def via1_row(canvas, x0, x1, y):
    """via1s along a wide met1 stub onto a track."""
    count = max(1, int((x1 - x0 - 0.2) / 0.5))
    for index in range(count):
        via1(canvas, x0 + 0.2 + (x1 - x0 - 0.4) * (index + 0.5) / count, y)
