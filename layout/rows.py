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
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

PITCH = 0.42  # Metal2 track pitch
GAP = 0.3  # Activ to Activ between devices
STUB = 0.21  # Metal1 stub width, encloses Via1
PAD = 0.72  # Metal2 pad length, for the minimum area
RAIL = 0.8
TAP_PITCH = 4.0


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.stubs = []
        self.landings = []  # (net, track height, x) of every via onto a Metal2 track

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, **parameters):
        return self.layout.create_cell(name, "SG13_dev", parameters)

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))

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

    def land(self, net, x, y, layer=VIA1):
        self.via(x, y, layer)
        self.landings.append((net, y, x))

    def drop(self, net, x, y_from, pad_top, track):
        """Metal1 down to a Metal2 pad, then Metal3 down to the net's track."""
        self.stub(net, x, y_from, pad_top - 0.29)
        self.via(x, pad_top - 0.145)
        self.box(METAL2, x - 0.1, pad_top - PAD, x + 0.1, pad_top)
        self.via(x, pad_top - PAD + 0.145, VIA2)
        self.stub(net, x, pad_top - PAD + 0.29, track - 0.145, METAL3)
        self.land(net, x, track, VIA2)

    def port(self, pin, text, net, x, y, half=0.15):
        self.box(pin, x - half, y - 0.1, x + half, y + 0.1)
        self.label(pin, net, x, y)
        self.label(text, net, x, y)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.2f} x {box.height():.2f} um, {path}")


def place_row(drawing, row, kind, x0, edge, side, channel, far, rails, pad_top=None, bar=None):
    """Place a row with its Activ edge on y = edge, the channel on the side given (+1 above).

    Terminals on channel nets reach their track, those on far nets a track beyond the row, and
    the rest their rail. A row below its channel (side -1) reaches it on Metal3, so its stubs
    never meet the Metal1 stubs of the row on the other side. The gates on the net named by bar
    share one poly bar, with a contact at its left end only.
    """
    shared = [k for k, device in enumerate(row) if device[5] == bar]
    bar_ends = {shared[0]} if shared else set()
    bar_span = []
    x = x0
    for index, (name, width, length, fingers, columns, gate) in enumerate(row):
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
            if net in channel and side < 0:
                drawing.drop(net, centre, near_end + 0.1, pad_top, channel[net])
            elif net in channel:
                drawing.stub(net, centre, near_end - side * 0.1, channel[net] + side * 0.15)
                drawing.land(net, centre, channel[net])
            elif net in far:
                drawing.stub(net, centre, far_end + side * 0.1, far[net] - side * 0.15)
                drawing.land(net, centre, far[net])
            else:
                drawing.stub(net, centre, far_end + side * 0.1, rails[net])

        # gate contact toward the channel, fingers joined by a poly bar
        centre = (poly[0].left + poly[-1].right) / 2
        if index in shared:
            bar_span += [poly[0].left, poly[-1].right]
            if index not in bar_ends:
                x += activ.width() + GAP
                continue
        for finger in poly:
            drawing.box(POLY, finger.left, min(edge, edge + side * 0.52),
                        finger.right, max(edge, edge + side * 0.52))
        if fingers > 1:
            drawing.box(POLY, poly[0].left, min(edge + side * 0.18, edge + side * 0.52),
                        poly[-1].right, max(edge + side * 0.18, edge + side * 0.52))
        contact = edge + side * 0.37
        drawing.box(CONT, centre - 0.08, contact - 0.08, centre + 0.08, contact + 0.08)
        if side < 0:
            # a bar contact sits under the middle column, so its Metal1 keeps clear of it
            drawing.drop(gate, centre, edge - (0.24 if fingers > 1 else 0.1), pad_top, channel[gate])
        else:
            drawing.stub(gate, centre, edge + 0.24, channel[gate] + 0.15)
            drawing.land(gate, centre, channel[gate])

        x += activ.width() + GAP
    if bar_span:
        # a narrow bar close to the Activ edge, since its area on the field loads the gate net
        drawing.box(POLY, min(bar_span), min(edge + side * 0.07, edge + side * 0.27),
                    max(bar_span), max(edge + side * 0.07, edge + side * 0.27))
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


def draw_tracks(drawing, ends=None):
    """One Metal2 track a net and height, over every via that lands on it and out to its end.

    Returns the clashes between tracks that share a height.
    """
    ends = ends or {}
    reach = {}
    for net, y, x in drawing.landings:
        reach.setdefault((net, y), []).append(x)
    spans = {}
    for (net, y), xs in reach.items():
        xs = xs + ends.get((net, y), [])
        left, right = min(xs) - 0.15, max(xs) + 0.15
        if right - left < PAD:  # the minimum area
            left, right = (left + right - PAD) / 2, (left + right + PAD) / 2
        spans.setdefault(y, []).append((left, right, net))
        drawing.box(METAL2, left, y - 0.1, right, y + 0.1)
    clashes = []
    for y, segments in spans.items():
        segments.sort()
        for (_, right, net), (left, _, other) in zip(segments, segments[1:]):
            if left - right < 0.21:
                clashes.append(f"tracks of {net} and {other} overlap at y = {y:.3f}")
    return clashes


def taps(drawing, name, rail, x_from, x_to):
    """Substrate or well taps under a rail, every TAP_PITCH."""
    tap = drawing.pcell(name, w="0.78u" if name == "ptap1" else "1u", l="0.78u")
    x = x_from
    while x + 1.0 <= x_to:
        drawing.place(tap, x, rail + 0.01)
        x += TAP_PITCH
