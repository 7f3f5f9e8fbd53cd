import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  the SG13_dev PCells

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
TGO = (44, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)

# DEVICES
# name, w, l, ng, nets of the source and drain columns from the left, gate net.
# Every finger of XPA/XPB and XNA/XNB is its own instance, so that the pairs sit ABBA.
PMOS_ROW = [
    ("XPG1", 2.0, 0.45, 1, ["vlogic", "clkb"], "strobe"),
    ("XPG2", 2.0, 0.45, 1, ["clkb", "vlogic"], "en"),
    ("XPT", 8.0, 0.45, 2, ["vlogic", "tail", "vlogic"], "clkb"),
    ("XPA.1", 2.0, 0.45, 1, ["dl", "tail"], "glx"),
    ("XPB.1", 2.0, 0.45, 1, ["tail", "dg"], "gref"),
    ("XPB.2", 2.0, 0.45, 1, ["dg", "tail"], "gref"),
    ("XPA.2", 2.0, 0.45, 1, ["tail", "dl"], "glx"),
    ("XP1", 2.0, 0.45, 1, ["vlogic", "x1"], "dl"),
    ("XP2", 2.0, 0.45, 1, ["x1", "q"], "qb"),
    ("XP4", 2.0, 0.45, 1, ["qb", "x2"], "q"),
    ("XP3", 2.0, 0.45, 1, ["x2", "vlogic"], "dg"),
    ("XP5", 2.0, 0.45, 1, ["vlogic", "late"], "qb"),
]

NMOS_ROW = [
    ("XNG1", 4.0, 0.45, 1, ["clkb", "ng"], "strobe"),
    ("XNG2", 4.0, 0.45, 1, ["ng", "gnd"], "en"),
    ("XSA", 2.0, 0.45, 1, ["lx", "glx"], "en"),
    ("XRA", 1.0, 0.45, 1, ["gnd", "dl"], "clkb"),
    ("XNA.1", 1.0, 0.45, 1, ["dl", "gnd"], "dg"),
    ("XNB.1", 1.0, 0.45, 1, ["gnd", "dg"], "dl"),
    ("XNB.2", 1.0, 0.45, 1, ["dg", "gnd"], "dl"),
    ("XNA.2", 1.0, 0.45, 1, ["gnd", "dl"], "dg"),
    ("XRB", 1.0, 0.45, 1, ["dg", "gnd"], "clkb"),
    ("XSB", 2.0, 0.45, 1, ["gref", "gnd"], "en"),
    ("XN1", 0.5, 1.0, 1, ["gnd", "q"], "dl"),
    ("XN2", 1.0, 0.45, 1, ["q", "gnd"], "qb"),
    ("XN4", 1.0, 0.45, 1, ["gnd", "qb"], "q"),
    ("XN3", 0.5, 1.0, 1, ["qb", "gnd"], "dg"),
    ("XN5", 1.0, 0.45, 1, ["gnd", "late"], "qb"),
]


# ROUTING CHANNELS
# Metal2 tracks from the bottom up, nets that do not overlap sharing one. dl and dg have clkb
# between them and the quiet inputs outside, so the strobe edge couples into both alike.
BOTTOM_TRACKS = ["ng", "lx"]
MIDDLE_SLOTS = [["en", "late"], ["strobe", "glx", "q"], ["dl"], ["clkb"], ["dg"], ["gref"], ["qb"]]
MIDDLE_TRACKS = [net for slot in MIDDLE_SLOTS for net in slot]
TOP_TRACKS = ["tail", "x1", "x2"]
PORTS = ["vin", "vlogic", "gnd", "lx", "strobe", "en", "late"]

NMOS_START = 1.0
PMOS_START = 1.6  # puts the two ABBA groups above each other
TAP_PITCH = 4.0
PITCH = 0.42  # Metal2 track pitch
GAP = 0.3  # Activ to Activ between devices
STUB = 0.21  # Metal1 stub width, encloses Via1
PAD = 0.72  # Metal2 pad length, for the minimum area
RAIL = 0.8


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("polarity_latch")
        self.stubs = []

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, **parameters):
        return self.layout.create_cell(name, "SG13_dev", parameters)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*layer)
        return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda b: b.left)

    def stub(self, net, x, y_from, y_to, layer=METAL1):
        low, high = min(y_from, y_to), max(y_from, y_to)
        half = STUB / 2 if layer == METAL1 else 0.1
        self.box(layer, x - half, low, x + half, high)
        self.stubs.append((net, layer, x, low, high))

    def via(self, x, y, layer=VIA1):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def drop(self, net, x, y_from, pad_top, track):
        """Metal1 down to a Metal2 pad, then Metal3 down to the net's track."""
        self.stub(net, x, y_from, pad_top - 0.29)
        self.via(x, pad_top - 0.145)
        self.box(METAL2, x - 0.1, pad_top - PAD, x + 0.1, pad_top)
        self.via(x, pad_top - PAD + 0.145, VIA2)
        self.stub(net, x, pad_top - PAD + 0.29, track - 0.145, METAL3)
        self.via(x, track, VIA2)


def place_row(drawing, row, kind, x0, edge, side, track_y, rail_y, pad_top=None):
    """Place a row with its Activ edge on y = edge, the middle channel on the side given (+1 above).

    The PMOS row (side -1) reaches the middle channel on Metal3, so its stubs never meet the
    NMOS row's Metal1 stubs there.
    """
    x = x0
    for name, width, length, fingers, columns, gate in row:
        cell = drawing.pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
        activ = max(drawing.shapes_of(cell, ACTIV), key=lambda b: b.area())
        shift = db.DVector(x - activ.left, edge - (activ.top if side > 0 else activ.bottom))
        drawing.place(cell, shift.x, shift.y)
        metal = [b.moved(shift) for b in drawing.shapes_of(cell, METAL1)]
        poly = [b.moved(shift) for b in drawing.shapes_of(cell, POLY)]
        assert len(metal) == len(columns) and len(poly) == fingers, name

        # source and drain columns
        for net, column in zip(columns, metal):
            centre = column.center().x
            near_end = column.top if side > 0 else column.bottom
            far_end = column.bottom if side > 0 else column.top
            if net in MIDDLE_TRACKS and side < 0:
                drawing.drop(net, centre, near_end + 0.1, pad_top, track_y[net])
            elif net in MIDDLE_TRACKS:
                drawing.stub(net, centre, near_end - side * 0.1, track_y[net] + side * 0.15)
                drawing.via(centre, track_y[net])
            elif net in track_y:
                drawing.stub(net, centre, far_end + side * 0.1, track_y[net] - side * 0.15)
                drawing.via(centre, track_y[net])
            else:
                drawing.stub(net, centre, far_end + side * 0.1, rail_y[net])

        # gate contact toward the middle channel, fingers joined by a poly bar
        for finger in poly:
            drawing.box(POLY, finger.left, min(edge, edge + side * 0.52),
                        finger.right, max(edge, edge + side * 0.52))
        centre = (poly[0].left + poly[-1].right) / 2
        if fingers > 1:
            drawing.box(POLY, poly[0].left, min(edge + side * 0.18, edge + side * 0.52),
                        poly[-1].right, max(edge + side * 0.18, edge + side * 0.52))
        contact = edge + side * 0.37
        drawing.box(CONT, centre - 0.08, contact - 0.08, centre + 0.08, contact + 0.08)
        if side < 0:
            # a bar contact sits under the middle column, so its Metal1 keeps clear of it
            drawing.drop(gate, centre, edge - (0.24 if fingers > 1 else 0.1), pad_top, track_y[gate])
        else:
            drawing.stub(gate, centre, edge + 0.24, track_y[gate] + 0.15)
            drawing.via(centre, track_y[gate])

        x += activ.width() + GAP
    return x - GAP


def check_stubs(stubs):
    """Stubs of different nets on one layer that share a height must keep their spacing."""
    clashes = []
    for index, (net, layer, x, low, high) in enumerate(stubs):
        for other, layer_other, x_other, low_other, high_other in stubs[index + 1:]:
            if net == other or layer != layer_other:
                continue
            if low < high_other + 0.18 and low_other < high + 0.18 and abs(x - x_other) < STUB + 0.18:
                clashes.append(f"{net} and {other} at x = {x:.3f} and {x_other:.3f}")
    return clashes


def main(path):
    drawing = Drawing()

    # HEIGHTS
    gnd_rail = 0.0
    bottom = {net: 1.5 + PITCH * k for k, net in enumerate(BOTTOM_TRACKS)}
    nmos_edge = 6.6
    middle = {net: nmos_edge + 0.9 + PITCH * k for k, slot in enumerate(MIDDLE_SLOTS) for net in slot}
    pad_top = max(middle.values()) + 0.5 + PAD
    pmos_edge = pad_top + 0.5
    top = {net: pmos_edge + 4.6 + PITCH * k for k, net in enumerate(TOP_TRACKS)}
    vlogic_rail = max(top.values()) + 0.6
    track_y = {**bottom, **middle, **top}
    rail_y = {"gnd": gnd_rail + RAIL / 2, "vlogic": vlogic_rail + RAIL / 2}

    # ROWS
    nmos_right = place_row(drawing, NMOS_ROW, "nmosHV", NMOS_START, nmos_edge, +1, track_y, rail_y)
    pmos_right = place_row(drawing, PMOS_ROW, "pmosHV", PMOS_START, pmos_edge, -1, track_y, rail_y,
                           pad_top)
    clashes = check_stubs(drawing.stubs)
    if clashes:
        sys.exit("polarity_latch: stubs too close: " + "; ".join(clashes))
    width = max(nmos_right, pmos_right) + 1.0
    pmos_top = pmos_edge + 4.0

    # WELLS AND IMPLANTS
    # The deck grows a buried layer inside a wide NWell, so the NWell keeps every tap's own
    # buried layer 1.3 um inside its edge, where the two merge.
    drawing.box(NWELL, PMOS_START - 0.8, pmos_edge - 0.62, pmos_right + 0.8, vlogic_rail + 0.8 + 1.3)
    drawing.box(PSD, PMOS_START - 0.18, pmos_edge - 0.4, pmos_right + 0.18, pmos_top + 0.4)
    drawing.box(TGO, 0.0, gnd_rail - 0.6, width, vlogic_rail + 0.8 + 1.9)

    # RAILS AND TAPS
    drawing.box(METAL1, 0.0, gnd_rail, width, gnd_rail + RAIL)
    drawing.box(METAL1, 0.0, vlogic_rail, width, vlogic_rail + RAIL)
    ptap = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    x = 1.0
    while x + 1.0 < width:
        drawing.place(ptap, x, gnd_rail + 0.01)
        x += TAP_PITCH
    ntap = drawing.pcell("ntap1", w="1u", l="0.78u")
    x = PMOS_START + 0.5
    while x + 1.0 <= pmos_right - 0.5:
        drawing.place(ntap, x, vlogic_rail + 0.01)
        x += TAP_PITCH

    # TRACKS
    reach = {}
    for net, _, x, _, _ in drawing.stubs:
        if net in track_y:
            reach.setdefault(net, []).append(x)
    ends = {"lx": 0.3, "strobe": 0.3, "en": 0.3, "late": width - 0.3}
    spans = {}
    for net, y in track_y.items():
        xs = reach[net] + ([ends[net]] if net in ends else [])
        spans.setdefault(y, []).append((min(xs) - 0.15, max(xs) + 0.15, net))
        drawing.box(METAL2, min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)
    for segments in spans.values():
        segments.sort()
        for (_, right, net), (left, _, other) in zip(segments, segments[1:]):
            if left - right < 0.21:
                sys.exit(f"polarity_latch: tracks of {net} and {other} overlap")

    # PORTS
    for net in PORTS:
        if net in rail_y:
            y = rail_y[net]
            drawing.box(METAL1_PIN, 0.2, y - 0.3, 1.0, y + 0.3)
            drawing.label(METAL1_PIN, net, 0.6, y)
            drawing.label(METAL1_TEXT, net, 0.6, y)
            continue
        if net in ends:
            x, y = ends[net], track_y[net]
        else:
            x, y = width - 0.55, max(top.values()) + PITCH
            drawing.box(METAL2, x - 0.4, y - 0.1, x + 0.4, y + 0.1)
        drawing.box(METAL2_PIN, x - 0.15, y - 0.1, x + 0.15, y + 0.1)
        drawing.label(METAL2_PIN, net, x, y)
        drawing.label(METAL2_TEXT, net, x, y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)
    box = drawing.top.dbbox()
    print(f"polarity_latch: {box.width():.2f} x {box.height():.2f} um, {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/polarity_latch.gds")
