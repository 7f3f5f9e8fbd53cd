import sys

from rows import (METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL2_TEXT, NWELL, PAD, PITCH,
                  PSD, RAIL, TGO, Drawing, check_stubs, draw_tracks, place_row, taps)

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
TOP_TRACKS = ["tail", "x1", "x2"]
PORTS = ["vin", "vlogic", "gnd", "lx", "strobe", "en", "late"]

NMOS_START = 1.0
PMOS_START = 1.6  # puts the two ABBA groups above each other


def main(path):
    drawing = Drawing("polarity_latch")

    # HEIGHTS
    gnd_rail = 0.0
    bottom = {net: 1.5 + PITCH * k for k, net in enumerate(BOTTOM_TRACKS)}
    nmos_edge = 6.6
    middle = {net: nmos_edge + 0.9 + PITCH * k for k, slot in enumerate(MIDDLE_SLOTS) for net in slot}
    pad_top = max(middle.values()) + 0.5 + PAD
    pmos_edge = pad_top + 0.5
    top = {net: pmos_edge + 4.6 + PITCH * k for k, net in enumerate(TOP_TRACKS)}
    vlogic_rail = max(top.values()) + 0.6
    rail_y = {"gnd": gnd_rail + RAIL / 2, "vlogic": vlogic_rail + RAIL / 2}

    # ROWS
    nmos_right = place_row(drawing, NMOS_ROW, "nmosHV", NMOS_START, nmos_edge, +1, middle, bottom, rail_y)
    pmos_right = place_row(drawing, PMOS_ROW, "pmosHV", PMOS_START, pmos_edge, -1, middle, top, rail_y,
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
    taps(drawing, "ptap1", gnd_rail, 1.0, width - 0.001)
    taps(drawing, "ntap1", vlogic_rail, PMOS_START + 0.5, pmos_right - 0.5)

    # TRACKS
    ends = {("lx", bottom["lx"]): [0.3], ("strobe", middle["strobe"]): [0.3],
            ("en", middle["en"]): [0.3], ("late", middle["late"]): [width - 0.3]}
    clashes = draw_tracks(drawing, ends)
    if clashes:
        sys.exit("polarity_latch: " + "; ".join(clashes))

    # PORTS
    for net in PORTS:
        if net in rail_y:
            y = rail_y[net]
            drawing.box(METAL1_PIN, 0.2, y - 0.3, 1.0, y + 0.3)
            drawing.label(METAL1_PIN, net, 0.6, y)
            drawing.label(METAL1_TEXT, net, 0.6, y)
            continue
        track = {**bottom, **middle}
        if (net, track.get(net)) in ends:
            x, y = ends[(net, track[net])][0], track[net]
        else:
            x, y = width - 0.55, max(top.values()) + PITCH
            drawing.box(METAL2, x - 0.4, y - 0.1, x + 0.4, y + 0.1)
        drawing.port(METAL2_PIN, METAL2_TEXT, net, x, y)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/polarity_latch.gds")
