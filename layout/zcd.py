import math
import sys

import klayout.db as db

from rows import (GAP, METAL1, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, NWELL, PAD,
                  PITCH, PSD, RAIL, TGO, VIA2, Drawing, check_stubs, draw_tracks, place_row, taps)

# DEVICES
# name, w, l, ng, nets of the source and drain columns from the left, gate net.
# Matched devices are drawn finger by finger as instances of their own.
INPUT_SWITCHES = [  # S1 and S2 carry the pair's current, so they sit ABBA like it
    ("XS1.1", 4.0, 0.45, 1, ["lx", "s1"], "zcd_en"),
    ("XS2.1", 4.0, 0.45, 1, ["s2", "gnd"], "en_delayed"),
    ("XS2.2", 4.0, 0.45, 1, ["gnd", "s2"], "en_delayed"),
    ("XS1.2", 4.0, 0.45, 1, ["s1", "lx"], "zcd_en"),
]
DUMMY_PAIR = ("XDM", 5.0, 1.0, 1, ["gnd", "gnd"], "gnd")
INPUT_PAIR = [
    ("XM1.1", 5.0, 1.0, 1, ["s1", "out1"], "vb"),
    ("XM2.1", 5.0, 1.0, 1, ["vb", "s2"], "vb"),
    ("XM2.2", 5.0, 1.0, 1, ["s2", "vb"], "vb"),
    ("XM1.2", 5.0, 1.0, 1, ["out1", "s1"], "vb"),
]
# The pair and M5 sit under the loads, so out1 stays short, and out2 rises from beside M5.
ANALOG_NMOS = [
    ("at", "switches"),
    ("XSR", 6.0, 0.45, 1, ["nrs", "gnd"], "zcd_en"),
    ("XSM", 6.0, 0.45, 1, ["gnd", "nms"], "zcd_en"),
    ("XMX.1", 3.0, 0.6, 1, ["vb", "vc"], "vc"),
    ("XMX.2", 3.0, 0.6, 1, ["vc", "vb"], "vc"),
] + INPUT_SWITCHES + [DUMMY_PAIR] + INPUT_PAIR + [DUMMY_PAIR] + [
    ("XMC", 0.3, 1.0, 1, ["out1", "vin"], "vc"),
    ("XM5", 1.0, 0.6, 1, ["out2", "s5"], "out1"),
    ("XS5", 1.0, 0.45, 1, ["s5", "gnd"], "zcd_en"),
]

# The 100 nA diode and its 5x mirror as 0.5 um units, 2 and 10, with a common centroid.
BIAS_MIRROR = [("XP0." + str(k) if unit == "P0" else "XPM." + str(k), 0.5, 2.0, 1,
                ["vin", "ibias" if unit == "P0" else "nref"], "ibias")
               for k, unit in enumerate("PM PM PM P0 PM PM PM PM P0 PM PM PM".split())]
# P1 and P2 set the threshold by their ratio, so they sit ABBAABBA around the diode PD.
LOADS = [("XP1." + str(k), 1.1, 1.0, 1, ["vin", "out1"], "pbias") if unit == "1" else
         ("XP2." + str(k), 1.275, 1.0, 1, ["vin", "vc"], "pbias") if unit == "2" else
         ("XPD", 0.6, 1.0, 1, ["vin", "pbias"], "pbias")
         for k, unit in enumerate("1 2 2 1 D 1 2 2 1".split())]
ANALOG_PMOS = BIAS_MIRROR + [("at", "loads")] + LOADS

# The output stage sits above M5, where out2 arrives, with R5 beside it, so out2, n2 and n3 stay
# short. The trim inverters and switches are at the left, near their trunks, bit by bit, and
# the delayed enable after them.
RESISTOR = "R5"
LOGIC_NMOS = [("XST", 2.0, 0.45, 1, ["tcom", "gnd"], "en_delayed")]
LOGIC_PMOS = []
for bit, width in enumerate([0.5, 1.0, 1.8, 3.5, 6.8]):
    LOGIC_NMOS += [("at", f"bit{bit}"), ("XB" + str(bit), width, 0.45, 1, ["tcom", "t" + str(bit)], "tb" + str(bit)),
                   ("XIN" + str(bit), 0.5, 0.45, 1, ["gnd", "tb" + str(bit)], "trim" + str(bit))]
    LOGIC_PMOS += [("at", f"bit{bit}p"),
                   ("XIP" + str(bit), 0.5, 0.45, 1, ["vlogic", "tb" + str(bit)], "trim" + str(bit))]
LOGIC_NMOS += [
    ("at", "delay"),
    ("XIA", 0.5, 0.45, 1, ["gnd", "enb"], "zcd_en"),
    ("XDN", 0.5, 0.45, 1, ["en_delayed", "gnd"], "enb"),
    ("at", "output"),
    ("XN6", 1.0, 0.45, 1, ["gnd", "n2"], "out2"),
    ("XN7", 1.0, 0.45, 1, ["n3", "n4"], "n2"),
    ("XN8", 1.0, 0.45, 1, ["n4", "gnd"], "zcd_en"),
    ("XN9", 2.0, 0.45, 1, ["gnd", "zc"], "n3"),
    RESISTOR,
]
LOGIC_PMOS += [
    ("at", "delay"),
    ("XIB", 0.5, 0.45, 1, ["vlogic", "enb"], "zcd_en"),
    ("XDP", 0.3, 2.0, 1, ["en_delayed", "vlogic"], "enb"),
    ("at", "output"),
    ("XP6", 2.0, 0.45, 1, ["vlogic", "n2"], "out2"),
    ("XP7", 0.5, 0.45, 1, ["n3", "vlogic"], "n2"),
    ("XP8", 1.0, 0.45, 1, ["vlogic", "n3"], "zcd_en"),
    ("XP9", 4.0, 0.45, 1, ["zc", "vlogic"], "n3"),
]
BIT_PITCH = 3.5  # a bit's switch and inverter, with the inverter's PMOS over its NMOS
INVERTER_OFFSET = 1.43  # XB's Activ and gap

# RISERS
# out2 and pbias join two neighbouring bands on a Metal3 riser of their own right of the
# analog rows, instead of a trunk in the spine, to keep them short.
RISERS = {"out2": ("analog", "logic"), "pbias": ("nm", "analog")}

# TRIM ARRAY
# NR and the five trim sinks are 107 units of 0.3u/3u on one gate, nref, in six rows of 18 with
# a dummy at each end. Every unit has a twin at the point opposite the array's centre, drawn
# with its columns swapped, so each device has its centroid there. NR sits in the middle two
# rows with the small bits, so that nref, which has only 500 nA to settle it at every enable,
# has a track in one channel. The odd units pair off across the centre, and the last odd one
# of XT4 takes a corner opposite a dummy.
UNIT_NETS = {"XNR": ("nrs", "nref"), "XT0": ("t0", "vb"), "XT1": ("t1", "vb"), "XT2": ("t2", "vb"),
             "XT3": ("t3", "vb"), "XT4": ("t4", "vb")}
MIDDLE = {"rows": [2, 3], "units": {"XNR": 25, "XT0": 3, "XT1": 6, "XT2": 2}, "singles": [("XNR", "XT0")]}
OUTER = {"rows": [0, 1, 4, 5], "units": {"XT2": 9, "XT3": 21, "XT4": 41}, "singles": [("XT3", "XT2")],
         "orphan": "XT4"}
ARRAY_ROWS = 6
ARRAY_COLUMNS = 18
UNIT_PITCH = 3.98  # Activ and gap of a 0.3u/3u unit
ARRAY_TRACKS = ["nref", "gnd", "t0", "t1", "t2", "t3", "t4", "vb", "nrs"]
ARRAY_PITCH = 0.63  # wider than elsewhere, to keep the coupling into nref down
ANALOG_PITCH = 0.63  # out1 is slow to charge
ROW_HEIGHTS = [0.0, 7.0, 12.0, 19.0, 24.0, 31.0]  # rough, for the order of placing only
# NM sets pbias, so its 25 units have a row of their own beside the input stage.
NM_UNITS = 25

# R5, 300 kohm of rhigh as five 20 um strips in series
STRIPS = 5
STRIP_LENGTH = 20.0
STRIP_PITCH = 1.4  # keeps the strips' implant and salicide blocks apart

PORTS = ["vin", "vlogic", "gnd", "ibias", "lx", "zcd_en", "trim4", "trim3", "trim2", "trim1", "trim0", "zc"]
SUPPLIES = ["vin", "vlogic", "gnd"]
TRUNK_PITCH = 0.5
SPINE_LEFT = 0.6
BAND_GAP = 2.0  # NWell top to the next band's rail


def twin_of(position):
    row, column = position
    return ARRAY_ROWS - 1 - row, ARRAY_COLUMNS - 1 - column


def fill(group, grid):
    """Twins from the centre out: odd units first, then each device in turn by its share."""
    centre_x = (ARRAY_COLUMNS - 1) / 2
    centre_y = (ROW_HEIGHTS[0] + ROW_HEIGHTS[-1]) / 2
    pairs = []
    for row in group["rows"]:
        for column in range(ARRAY_COLUMNS):
            twin = twin_of((row, column))
            if (row, column) < twin:
                distance = math.hypot((column - centre_x) * UNIT_PITCH, ROW_HEIGHTS[row] - centre_y)
                pairs.append((distance, (row, column), twin))
    pairs.sort()
    if "orphan" in group:
        _, position, twin = pairs.pop()
        grid[position], grid[twin] = group["orphan"], None
    for (first, second), (_, position, twin) in zip(group["singles"], pairs):
        grid[position], grid[twin] = first, second
    wanted = {name: count // 2 for name, count in group["units"].items()}
    given = {name: 0 for name in wanted}
    for _, position, twin in pairs[len(group["singles"]):]:
        name = min(wanted, key=lambda n: (given[n] / wanted[n], -wanted[n]))
        given[name] += 1
        grid[position] = grid[twin] = name
    assert given == wanted, given


def array_rows():
    """The trim units' rows, bottom up, each a list of (name, columns), None for a dummy."""
    grid = {}
    fill(MIDDLE, grid)
    fill(OUTER, grid)
    rows = []
    for row in range(ARRAY_ROWS):
        units = []
        for column in range(ARRAY_COLUMNS):
            name = grid[(row, column)]
            if name is None:
                units.append(None)
                continue
            source, drain = UNIT_NETS[name]
            flipped = (row, column) > twin_of((row, column))
            units.append((name, [drain, source] if flipped else [source, drain]))
        rows.append(units)
    return rows


def unit_row(units):
    dummy = ("XDT", 0.3, 3.0, 1, ["gnd", "gnd"], "gnd")
    return [dummy] + [dummy if unit is None else (f"{unit[0]}.{k}", 0.3, 3.0, 1, unit[1], "nref")
                      for k, unit in enumerate(units)] + [dummy]


def nm_row():
    return unit_row([("XNM", ["nms", "pbias"] if k % 2 else ["pbias", "nms"]) for k in range(NM_UNITS)])


def devices(row):
    return [device for device in row if device != RESISTOR and device[0] != "at"]


def height(row):
    return max([width / fingers for _, width, _, fingers, _, _ in devices(row)], default=0.0)


def channel_nets(rows_and_rails):
    nets = []
    for row, rail in rows_and_rails:
        for _, _, _, _, columns, gate in devices(row):
            for net in columns + [gate]:
                if (net != rail or net == gate) and net not in nets:
                    nets.append(net)
        if RESISTOR in row:
            nets += [net for net in ("out2", "vlogic") if net not in nets]
    return nets


class Band:
    """An NMOS row below a channel of Metal2 tracks and a second row above it, each with its rail."""

    def __init__(self, name, bottom, top, top_kind, top_rail, bar=None, pitch=PITCH):
        self.name = name
        self.bar = bar
        self.pitch = pitch
        self.bottom = bottom
        self.top = top
        self.top_kind = top_kind
        self.top_rail = top_rail
        self.nets = channel_nets([(bottom, "gnd"), (top, top_rail)])


def bands():
    rows = array_rows()
    result = []
    for k in range(ARRAY_ROWS // 2):
        result.append(Band(f"array{k}", unit_row(rows[2 * k]), unit_row(rows[2 * k + 1]), "nmosHV", "gnd",
                           bar="nref", pitch=ARRAY_PITCH))
    result.append(Band("nm", nm_row(), [], "nmosHV", "gnd", bar="nref", pitch=ARRAY_PITCH))
    result.append(Band("analog", ANALOG_NMOS, ANALOG_PMOS, "pmosHV", "vin", pitch=ANALOG_PITCH))
    result.append(Band("logic", LOGIC_NMOS, LOGIC_PMOS, "pmosHV", "vlogic"))
    return result


def place_resistor(drawing, x, edge, channel):
    """R5 as horizontal rhigh strips under the row's edge, joined at alternate ends.

    out2 is the top strip's left end, beside the inverter that it drives, and vlogic the bottom
    strip's right end, which rises past the right-hand joins.
    """
    cell = drawing.pcell("rhigh", w="0.5u", l=f"{STRIP_LENGTH}u", b=0)
    turn = db.DTrans(1, False, 0, 0)
    pads = []
    for strip in range(STRIPS):
        y = edge - 0.5 - (STRIPS - 1 - strip) * STRIP_PITCH
        shift = db.DVector(x + STRIP_LENGTH, y)
        drawing.place(cell, shift.x, shift.y, rotation=1)
        metal = [b.transformed(turn).moved(shift) for b in drawing.shapes_of(cell, METAL1)]
        pads.append(sorted(metal, key=lambda b: b.left))
    for strip in range(STRIPS - 1):
        side = 0 if strip % 2 == 0 else 1
        low, high = pads[strip][side], pads[strip + 1][side]
        drawing.box(METAL1, low.left, low.bottom, high.right, high.top)

    out2 = pads[-1][0]
    drawing.stub("out2", out2.center().x, out2.center().y, channel["out2"] + 0.15)
    drawing.land("out2", out2.center().x, channel["out2"])
    vlogic = pads[0][1]
    riser = vlogic.right + 0.8
    drawing.box(METAL1, vlogic.left, vlogic.bottom, riser + 0.105, vlogic.top)
    drawing.stub("vlogic", riser, vlogic.center().y, channel["vlogic"] + 0.15)
    drawing.land("vlogic", riser, channel["vlogic"])
    return riser + 0.105


def place_items(drawing, row, kind, x0, edge, side, channel, rails, pad_top, bar, marks):
    """A row in pieces: devices, R5, and ("at", mark) to go on from a marked x."""
    x = x0
    piece = []
    for item in row + [("at", None)]:
        if item == RESISTOR or item[0] == "at":
            if piece:
                x = place_row(drawing, piece, kind, x, edge, side, channel, {}, rails, pad_top, bar) + GAP
            piece = []
            if item == RESISTOR:
                x = place_resistor(drawing, x + 0.9, edge, channel) + 1.0
            elif item[1] is not None:
                assert marks[item[1]] >= x, item
                x = marks[item[1]]
        else:
            piece.append(item)
    return x - GAP


def draw_band(drawing, band, y0, x0, tracks, marks):
    """Places a band from its bottom rail at y0 and returns the next band's y0, its channel and rails."""
    bottom_rail = y0 + RAIL / 2
    edge = y0 + RAIL + 1.0 + height(band.bottom)
    channel = {net: edge + 0.9 + band.pitch * tracks[net] for net in band.nets}
    pad_top = edge + 0.9 + band.pitch * max(tracks.values()) + 0.5 + PAD
    top_edge = pad_top + 0.5
    top_rail = top_edge + height(band.top) + 1.2 + RAIL / 2
    rails = {"gnd": bottom_rail}
    top_rails = {band.top_rail: top_rail}

    bottom_right = place_items(drawing, band.bottom, "nmosHV", x0, edge, +1, channel, rails, None,
                               band.bar, marks)
    top_right = place_items(drawing, band.top, band.top_kind, x0, top_edge, -1, channel, top_rails,
                            pad_top, band.bar, marks)
    right = max(bottom_right, top_right)
    band.right = right

    # wells, implants and taps
    top_of_rows = top_rail + RAIL / 2
    if band.top_kind == "pmosHV":
        nwell_top = top_of_rows + 1.3
        drawing.box(NWELL, x0 - 0.8, top_edge - 0.62, top_right + 0.8, nwell_top)
        drawing.box(PSD, x0 - 0.18, top_edge - 0.4, top_right + 0.18, top_edge + height(band.top) + 0.4)
        taps(drawing, "ntap1", top_rail - RAIL / 2, x0 + 0.5, top_right - 0.5)
        band_top = nwell_top + BAND_GAP
    else:
        taps(drawing, "ptap1", top_rail - RAIL / 2, 1.0, right + 0.5)
        band_top = top_of_rows + 0.6
    taps(drawing, "ptap1", y0, 1.0, right + 0.5)
    band.oxide = (y0 - 0.6, band_top - 0.6)
    return band_top, channel, {("gnd", bottom_rail), (band.top_rail, top_rail)}


def assign_tracks(nets, spans):
    """Lowest free track for each net, left edge first, so nets whose spans do not meet share one."""
    ends = []
    tracks = {}
    for net in sorted(nets, key=lambda n: spans[n]):
        left, right = spans[net]
        for track, end in enumerate(ends):
            if left > end + 0.8:
                ends[track] = right
                tracks[net] = track
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def main(path):
    all_bands = bands()

    # TRUNKS
    # Every net that leaves its band, and every port, runs on a vertical Metal3 trunk in the
    # spine at the left, which joins its tracks and its rails.
    seen = {}
    for band in all_bands:
        for net in band.nets + ["gnd", band.top_rail]:
            seen.setdefault(net, set()).add(band.name)
    # A port in one band only is labelled on its track.
    trunk_nets = [net for net in PORTS if len(seen[net]) > 1 or net in SUPPLIES]
    trunk_nets += sorted(net for net, where in seen.items()
                         if len(where) > 1 and net not in trunk_nets and net not in RISERS)
    trunk_x = {net: SPINE_LEFT + TRUNK_PITCH * k for k, net in enumerate(trunk_nets)}
    x0 = SPINE_LEFT + TRUNK_PITCH * len(trunk_nets) + 1.2

    # the loads start where the bias mirror ends, and the risers right of the analog rows
    scratch = Drawing("zcd")
    analog = next(band for band in all_bands if band.name == "analog")
    flat = {net: 0.0 for net in analog.nets}
    marks = {"loads": place_row(scratch, BIAS_MIRROR, "pmosHV", x0, 0.0, -1, flat, {}, {"vin": 0.0}, -1.0)
             + GAP}
    marks["switches"] = marks["loads"] - 5.0
    right = max(place_items(scratch, analog.bottom, "nmosHV", x0, 0.0, +1, flat, {"gnd": 0.0}, None, None,
                            marks),
                place_items(scratch, analog.top, "pmosHV", x0, 0.0, -1, flat, {"vin": 0.0}, -1.0, None,
                            marks))
    riser_x = {"out2": right + 1.0, "pbias": right + 1.8}
    marks["output"] = riser_x["out2"] + 0.6
    for bit in range(5):
        marks[f"bit{bit}"] = x0 + 2.5 + BIT_PITCH * bit
        marks[f"bit{bit}p"] = marks[f"bit{bit}"] + INVERTER_OFFSET
    marks["delay"] = marks["bit4"] + BIT_PITCH

    # a first pass on a scratch drawing finds the span of every net in its channel
    spans = {}
    for band in all_bands:
        flat = {net: 0.0 for net in band.nets}
        scratch.landings = []
        place_items(scratch, band.bottom, "nmosHV", x0, 0.0, +1, flat, {"gnd": 0.0}, None, band.bar, marks)
        place_items(scratch, band.top, band.top_kind, x0, 0.0, -1, flat, {band.top_rail: 0.0}, -1.0,
                    band.bar, marks)
        for net, _, x in scratch.landings:
            left, far = spans.get((band.name, net), (x, x))
            spans[(band.name, net)] = (min(left, x), max(far, x))
    for (band_name, net), (left, right) in list(spans.items()):
        if net in trunk_x:
            spans[(band_name, net)] = (trunk_x[net], right)
        if band_name in RISERS.get(net, ()):
            spans[(band_name, net)] = (left, max(right, riser_x[net]))

    # the three array bands share one set of tracks, so that their rows keep a common centroid
    array_spans = {}
    for (band_name, net), (left, right) in spans.items():
        if band_name.startswith("array"):
            low, high = array_spans.get(net, (left, right))
            array_spans[net] = (min(low, left), max(high, right))
    # nref, the slowest node, lies between gnd and the bottom row, away from nrs
    array_tracks = {net: track for track, net in enumerate(ARRAY_TRACKS)}
    assert set(array_tracks) == set(array_spans), sorted(array_spans)

    # BANDS
    drawing = Drawing("zcd")
    y = 0.0
    channels = []
    rails = []
    for band in all_bands:
        if band.name.startswith("array"):
            tracks = array_tracks
        else:
            tracks = assign_tracks(band.nets, {net: spans[(band.name, net)] for net in band.nets})
        y, channel, band_rails = draw_band(drawing, band, y, x0, tracks, marks)
        channels.append((band.name, channel))
        rails += band_rails
    clashes = check_stubs(drawing.stubs)
    if clashes:
        sys.exit("zcd: stubs too close: " + "; ".join(clashes))
    width = max(band.right for band in all_bands) + 1.0
    drawing.box(TGO, 0.0, all_bands[0].oxide[0], width, all_bands[-1].oxide[1])
    for _, rail in rails:
        drawing.box(METAL1, 0.0, rail - RAIL / 2, width, rail + RAIL / 2)

    # TRACKS TO TRUNKS
    ends = {}
    reach = {net: [] for net in trunk_nets}
    rise = {net: [] for net in RISERS}
    for band_name, channel in channels:
        for net, y_track in channel.items():
            if net in trunk_x:
                ends[(net, y_track)] = [trunk_x[net]]
                drawing.via(trunk_x[net], y_track, VIA2)
                reach[net].append(y_track)
            if band_name in RISERS.get(net, ()):
                ends[(net, y_track)] = [riser_x[net]]
                drawing.via(riser_x[net], y_track, VIA2)
                rise[net].append(y_track)
    for net, heights in rise.items():
        assert len(heights) == 2, net
        drawing.box(METAL3, riser_x[net] - 0.1, min(heights) - 0.25, riser_x[net] + 0.1, max(heights) + 0.25)
    clashes = draw_tracks(drawing, ends)
    if clashes:
        sys.exit("zcd: " + "; ".join(clashes))
    for net in PORTS:
        if net not in trunk_x:
            x, y_track = min((x, y_track) for name, y_track, x in drawing.landings if name == net)
            drawing.port(METAL2_PIN, METAL2_TEXT, net, x, y_track)
    for net, rail in rails:
        x = trunk_x[net]
        drawing.via(x, rail - 0.2)
        drawing.box(METAL2, x - 0.1, rail - 0.36, x + 0.1, rail + 0.36)
        drawing.via(x, rail + 0.2, VIA2)
        reach[net].append(rail)

    # TRUNKS AND PORTS
    for net in trunk_nets:
        x = trunk_x[net]
        if not reach[net]:
            sys.exit(f"zcd: port {net} reaches no device")
        top = max(reach[net]) + 0.8
        drawing.box(METAL3, x - 0.1, min(reach[net]) - 0.25, x + 0.1, top)
        if net in PORTS:
            drawing.port(METAL3_PIN, METAL3_TEXT, net, x, top - 0.3, half=0.1)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/zcd.gds")
