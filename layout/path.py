"""One integrator path, the cell path of circuits/path.sp, from the kit's PCells."""

import argparse
import json
import sys

import gdstk

GRID = 0.005

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)

# transistors: name, pcell, w, l, ng, drain, gate, source (bodies: VSS for nmos, the row's well for pmos)
SWITCHES_N = [
    ("XSSPN", "nmosHV", "2u", "0.45u", 1, "X", "SAMP", "TP"),
    ("XSSNN", "nmosHV", "2u", "0.45u", 1, "VMID_S", "SAMP", "TN"),
    ("XSTPN", "nmosHV", "2u", "0.45u", 1, "VMID_R", "TOP", "TP"),
    ("XSTNN", "nmosHV", "2u", "0.45u", 1, "VMID_R", "TOP", "TN"),
    ("XSBPN", "nmosHV", "2u", "0.45u", 1, "VMID_R", "BOT", "BP"),
    ("XSBNN", "nmosHV", "2u", "0.45u", 1, "VMID_R", "BOT", "BN"),
    ("XSXPN", "nmosHV", "2u", "0.45u", 1, "VGP", "XFER", "BP"),
    ("XSXNN", "nmosHV", "2u", "0.45u", 1, "VGN", "XFER", "BN"),
    ("XSEGP", "nmosHV", "1u", "0.45u", 1, "VMID_R", "EMPTY", "VGP"),
    ("XSEGN", "nmosHV", "1u", "0.45u", 1, "VMID_R", "EMPTY", "VGN"),
    ("XSEPN", "nmosHV", "2u", "0.45u", 1, "OUTP", "EMPTY", "VOCM"),
    ("XSENN", "nmosHV", "2u", "0.45u", 1, "OUTN", "EMPTY", "VOCM"),
    ("XSEDN", "nmosHV", "10u", "0.45u", 2, "OUTP", "EMPTY", "OUTN"),
]
SWITCHES_P = [
    ("XSSPP", "pmosHV", "4u", "0.4u", 1, "X", "SAMPB", "TP"),
    ("XSSNP", "pmosHV", "4u", "0.4u", 1, "VMID_S", "SAMPB", "TN"),
    ("XSTPP", "pmosHV", "4u", "0.4u", 1, "VMID_R", "TOPB", "TP"),
    ("XSTNP", "pmosHV", "4u", "0.4u", 1, "VMID_R", "TOPB", "TN"),
    ("XSBPP", "pmosHV", "4u", "0.4u", 1, "VMID_R", "BOTB", "BP"),
    ("XSBNP", "pmosHV", "4u", "0.4u", 1, "VMID_R", "BOTB", "BN"),
    ("XSEPP", "pmosHV", "4u", "0.4u", 1, "OUTP", "EMPTYB", "VOCM"),
    ("XSENP", "pmosHV", "4u", "0.4u", 1, "OUTN", "EMPTYB", "VOCM"),
    ("XSEDP", "pmosHV", "20u", "0.4u", 4, "OUTP", "EMPTYB", "OUTN"),
]
OTA_N = [
    ("XOTA.XMNCN", "nmosHV", "1u", "4u", 1, "VCN", "VCN", "VSS"),
    ("XOTA.XMNBN", "nmosHV", "4u", "6u", 1, "VBN", "VBN", "VSS"),
    ("XOTA.XMNCP", "nmosHV", "4u", "6u", 1, "VCP", "VBN", "VSS"),
    ("XOTA.XMNSP", "nmosHV", "44u", "6u", 4, "FOLDP", "CMN", "VSS"),
    ("XOTA.XMNSN", "nmosHV", "44u", "6u", 4, "FOLDN", "CMN", "VSS"),
    ("XOTA.XMNKP", "nmosHV", "20u", "0.5u", 4, "OUTP", "VCN", "FOLDP"),
    ("XOTA.XMNKN", "nmosHV", "20u", "0.5u", 4, "OUTN", "VCN", "FOLDN"),
    ("XOTA.XS1PN", "nmosHV", "0.5u", "0.45u", 1, "SAP", "PH1", "VOCM"),
    ("XOTA.XS1NN", "nmosHV", "0.5u", "0.45u", 1, "SAN", "PH1", "VOCM"),
    ("XOTA.XS1PB", "nmosHV", "0.5u", "0.45u", 1, "SBP", "PH1", "VBN"),
    ("XOTA.XS1NB", "nmosHV", "0.5u", "0.45u", 1, "SBN", "PH1", "VBN"),
    ("XOTA.XS2PN", "nmosHV", "0.5u", "0.45u", 1, "SAP", "PH2", "OUTP"),
    ("XOTA.XS2NN", "nmosHV", "0.5u", "0.45u", 1, "SAN", "PH2", "OUTN"),
    ("XOTA.XS2PB", "nmosHV", "0.5u", "0.45u", 1, "SBP", "PH2", "CMN"),
    ("XOTA.XS2NB", "nmosHV", "0.5u", "0.45u", 1, "SBN", "PH2", "CMN"),
]
OTA_P = [
    ("XOTA.XMPB", "pmosHV", "8u", "2u", 1, "IB", "IB", "VDD"),
    ("XOTA.XMPCN", "pmosHV", "8u", "2u", 1, "VCN", "IB", "VDD"),
    ("XOTA.XMPBN", "pmosHV", "8u", "2u", 1, "VBN", "IB", "VDD"),
    ("XOTA.XMPCP", "pmosHV", "2u", "2u", 1, "VCP", "VCP", "VDD"),
    ("XOTA.XMPT", "pmosHV", "128u", "2u", 16, "TAIL", "IB", "VDD"),
    ("XOTA.XMPUP", "pmosHV", "48u", "4u", 6, "TOPP", "IB", "VDD"),
    ("XOTA.XMPUN", "pmosHV", "48u", "4u", 6, "TOPN", "IB", "VDD"),
    ("XOTA.XMPKP", "pmosHV", "16u", "0.5u", 4, "OUTP", "VCP", "TOPP"),
    ("XOTA.XMPKN", "pmosHV", "16u", "0.5u", 4, "OUTN", "VCP", "TOPN"),
    ("XOTA.XS1PP", "pmosHV", "1u", "0.4u", 1, "SAP", "PH1B", "VOCM"),
    ("XOTA.XS1NP", "pmosHV", "1u", "0.4u", 1, "SAN", "PH1B", "VOCM"),
    ("XOTA.XS2PP", "pmosHV", "1u", "0.4u", 1, "SAP", "PH2B", "OUTP"),
    ("XOTA.XS2NP", "pmosHV", "1u", "0.4u", 1, "SAN", "PH2B", "OUTN"),
]

# Input pair in four parts a side, in the order A B B A A B B A, so both have one centroid.
PAIR = []
for index, side in enumerate("PNNPPNNP"):
    part = sum(1 for earlier in "PNNPPNNP"[:index] if earlier == side)
    if side == "P":
        PAIR.append((f"XOTA.XMPIP{part}", "pmosHV", "48u", "2u", 6, "FOLDN", "VGN", "TAIL"))
    else:
        PAIR.append((f"XOTA.XMPIN{part}", "pmosHV", "48u", "2u", 6, "FOLDP", "VGP", "TAIL"))

# rows from the bottom: devices, well net (None for the substrate), and the CMN leak resistor
# (XOTA.XRLK, rhigh, between CMN and VBN) at the end of the OTA's NMOS row
ROWS = [
    (SWITCHES_N, None, None),
    (OTA_N, None, ("CMN", "VBN")),
    (OTA_P, "VDD", None),
    (SWITCHES_P, "VDD", None),
    (PAIR, "TAIL", None),
]

# Unit array, columns 0..5 and rows 0..3 inside a ring of dummies (columns -1 and 6, rows -1 and 4).
# Each entry is the schematic name, top net and bottom net; None is a dummy.
UNIT = "11.5u"
ARRAY = {
    (0, 0): ("XCIP0", "VGP", "OUTP"), (1, 0): ("XCEP0", "VGP", "EXTP"),
    (2, 0): ("XCIP1", "VGP", "OUTP"), (3, 0): ("XCIN1", "VGN", "OUTN"),
    (4, 0): ("XCEN0", "VGN", "EXTN"), (5, 0): ("XCIN0", "VGN", "OUTN"),
    (0, 1): None, (1, 1): ("XCIN4", "VGN", "OUTN"),
    (2, 1): ("XCUP", "TP", "BP"), (3, 1): ("XCUN", "TN", "BN"),
    (4, 1): ("XCIP4", "VGP", "OUTP"), (5, 1): None,
    (0, 2): ("XCIP2", "VGP", "OUTP"), (1, 2): ("XCEN1", "VGN", "EXTN"),
    (2, 2): ("XCIP3", "VGP", "OUTP"), (3, 2): ("XCIN3", "VGN", "OUTN"),
    (4, 2): ("XCEP1", "VGP", "EXTP"), (5, 2): ("XCIN2", "VGN", "OUTN"),
    (0, 3): ("XCIN6", "VGN", "OUTN"), (1, 3): ("XCIN5", "VGN", "OUTN"),
    (2, 3): ("XCEP2", "VGP", "EXTP"), (3, 3): ("XCEN2", "VGN", "EXTN"),
    (4, 3): ("XCIP5", "VGP", "OUTP"), (5, 3): ("XCIP6", "VGP", "OUTP"),
}
# top-plate lines between the columns: gap k lies left of column k; gap 3 holds TP and TN
GAP_NETS = {0: "VGP", 1: "VGN", 2: "VGP", 4: "VGN", 5: "VGP", 6: "VGN"}
# CMFB capacitors of the OTA, above the array: name, top net, bottom net
CMFB_CAPS = [
    ("XOTA.XCCP", "OUTP", "CMN"),
    ("XOTA.XCCN", "OUTN", "CMN"),
    ("XOTA.XCSP", "SAP", "SBP"),
    ("XOTA.XCSN", "SAN", "SBN"),
]
SMALL = "8.1u"
# line that each column's dummies are tied to, never the TP and TN gap
DUMMY_SIDE = {-1: "right", 0: "right", 1: "right", 2: "left", 3: "right", 4: "left", 5: "left", 6: "left"}

# Differential nets are placed mirrored about a middle VSS shield, so each P net sees the same
# neighbours as its N partner, and the switch lines sit behind a shield of their own.
PAIRS = [("X", "VMID_S"), ("TP", "TN"), ("BP", "BN"), ("EXTP", "EXTN"), ("OUTP", "OUTN"),
         ("SAP", "SAN"), ("SBP", "SBN"), ("TOPP", "TOPN"), ("FOLDP", "FOLDN"), ("VGP", "VGN")]
SWITCH_LINES = ["SAMP", "SAMPB", "BOT", "BOTB", "TOP", "TOPB", "XFER", "EMPTY", "EMPTYB",
                "PH1", "PH1B", "PH2", "PH2B"]
SHIELD = "VSS"

PORTS = ["VDD", "VSS", "IB", "X", "VMID_S", "VMID_R", "VOCM", "OUTP", "OUTN", "EXTP", "EXTN",
         "SAMP", "SAMPB", "BOT", "BOTB", "TOP", "TOPB", "XFER", "EMPTY", "EMPTYB",
         "PH1", "PH1B", "PH2", "PH2B"]


def variant_name(pcell, w, l, ng):
    return f"{pcell}_w{w}_l{l}_ng{ng}".replace(".", "p")


def variants():
    """PCell variants for devices.py."""
    seen = {}
    for devices, _, _ in ROWS:
        for _, pcell, w, l, ng, *_ in devices:
            name = variant_name(pcell, w, l, ng)
            seen[name] = {"name": name, "pcell": pcell, "params": {"w": w, "l": l, "ng": str(ng)}}
    seen["rhigh_leak"] = {"name": "rhigh_leak", "pcell": "rhigh",
                          "params": {"w": "0.5u", "l": "33.8u", "b": "9"}}
    seen["cmim_unit"] = {"name": "cmim_unit", "pcell": "cmim", "params": {"w": UNIT, "l": UNIT}}
    seen["cmim_small"] = {"name": "cmim_small", "pcell": "cmim", "params": {"w": SMALL, "l": SMALL}}
    return list(seen.values())


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, library, devices):
        self.devices = devices
        self.top = library.new_cell("path")
        self.tracks = []            # Metal3 tracks: net, y, x from, x to

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, x, y):
        self.top.add(gdstk.Reference(self.devices[name], (snap(x), snap(y))))

    def via_array(self, layer, size, space, x0, y0, x1, y1):
        # largest centred array inside the box
        pitch = size + space
        count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start_x = (x0 + x1) / 2 - (count_x - 1) * pitch / 2
        start_y = (y0 + y1) / 2 - (count_y - 1) * pitch / 2
        for i in range(count_x):
            for j in range(count_y):
                self.square(layer, start_x + i * pitch, start_y + j * pitch, size)


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(found)


def mos_geometry(cell):
    activ = boxes(cell, ACTIV)
    x0 = min(b[0] for b in activ)
    x1 = max(b[2] for b in activ)
    y0 = min(b[1] for b in activ)
    y1 = max(b[3] for b in activ)
    strips = [b for b in boxes(cell, METAL1) if b[3] - b[1] > 0.25]
    fingers = boxes(cell, GATPOLY)
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y1,
            "strips": [((b[0] + b[2]) / 2, b[3]) for b in strips],
            "fingers": [(b[0], b[2]) for b in fingers]}


# transistor rows
DEVICE_GAP = 2.0
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.3


def ordered(nets, shields=True, flip=False):
    """Track order across a channel, the spine or a row of bottom plates: a list of (net, shield)."""
    switching = [net for net in SWITCH_LINES if net in nets]
    positive = [p for p, n in PAIRS if p in nets]
    negative = [n for p, n in PAIRS if n in nets]
    quiet = sorted(net for net in nets if net not in switching + positive + negative)
    if flip:
        positive, negative = negative, positive
    # X and VMID_S get a shield of their own, because X sits at a null and the sampling plate beside
    # it swings (15 fF between them without the shield, 2.9 fF with it).
    inputs = ("X", "VMID_S")
    groups = [switching, quiet, [net for net in positive if net in inputs],
              [net for net in positive if net not in inputs],
              [net for net in negative[::-1] if net not in inputs],
              [net for net in negative[::-1] if net in inputs]]
    order = []
    for group in groups:
        if not group:
            continue
        if order and shields:
            order.append((SHIELD, True))
        order += [(net, False) for net in group]
    if positive and shields:
        order.append((SHIELD, True))
    return order


def draw_row(drawing, devices, well, leak, x_start, y_base):
    """One row above its tap strip at y_base; returns its stubs (net: x, y, layer) and its top."""
    stubs = {}
    tap_y = y_base + 0.25
    y_dev = y_base + 0.5 + 1.2
    cursor = x_start
    tops = []
    gaps = []
    for _, pcell, w, l, ng, drain, gate, source in devices:
        cell = drawing.devices[variant_name(pcell, w, l, ng)]
        geometry = mos_geometry(cell)
        ox = cursor - geometry["x0"]
        oy = y_dev - geometry["y0"]
        drawing.place(variant_name(pcell, w, l, ng), ox, oy)
        height = geometry["y1"] - geometry["y0"]
        right = cursor + geometry["x1"] - geometry["x0"]

        # source and drain strips, alternating from the left
        for index, (x, top) in enumerate(geometry["strips"]):
            net = source if index % 2 == 0 else drain
            via_y = oy + top - 0.2
            drawing.rect(METAL1, ox + x - 0.145, via_y - 0.105, ox + x + 0.145, via_y + 0.105)
            drawing.square(VIA1, ox + x, via_y, 0.19)
            stubs.setdefault(net, []).append((ox + x, via_y - 0.145, METAL2))

        # gate fingers joined above the channel, a contact on each
        bar_y = y_dev + height
        first = ox + geometry["fingers"][0][0]
        last = ox + geometry["fingers"][-1][1]
        for f0, f1 in geometry["fingers"]:
            drawing.rect(GATPOLY, ox + f0, bar_y, ox + f1, bar_y + 0.7)
            drawing.square(CONT, ox + (f0 + f1) / 2, bar_y + 0.5, 0.16)
        drawing.rect(GATPOLY, first, bar_y + 0.3, last, bar_y + 0.7)
        gate_x = right + 0.35
        first_contact = ox + (geometry["fingers"][0][0] + geometry["fingers"][0][1]) / 2
        drawing.rect(METAL1, first_contact - 0.13, bar_y + 0.37, gate_x + 0.145, bar_y + 0.63)
        drawing.square(VIA1, gate_x, bar_y + 0.5, 0.19)
        stubs.setdefault(gate, []).append((gate_x, bar_y + 0.5 - 0.145, METAL2))

        tops.append(bar_y + 0.7)
        gaps.append(right + 1.0)
        cursor = right + DEVICE_GAP

    x_end = cursor
    device_top = max(tops)
    if leak:
        # pads at the bottom, clear of the thick oxide
        cell = drawing.devices["rhigh_leak"]
        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        ox = x_end + 2.5 - cx0
        oy = y_dev - cy0
        drawing.place("rhigh_leak", ox, oy)
        for pad, net in zip(boxes(cell, METAL1), leak):
            px = ox + (pad[0] + pad[2]) / 2
            py = oy + (pad[1] + pad[3]) / 2
            drawing.square(VIA1, px, py, 0.19)
            stubs.setdefault(net, []).append((px, py - 0.145, METAL2))
        tops.append(oy + cy1)

    # tap strip and thick-oxide cover
    tap_x0 = x_start - 1.0
    tap_x1 = x_end - DEVICE_GAP + 1.5
    drawing.rect(ACTIV, tap_x0, y_base, tap_x1, y_base + 0.5)
    drawing.rect(METAL1, tap_x0, tap_y - 0.15, tap_x1, tap_y + 0.15)
    count = int((tap_x1 - tap_x0 - 0.3) / 0.5)
    for i in range(count):
        drawing.square(CONT, tap_x0 + 0.23 + i * 0.5, tap_y, 0.16)
    body = "VSS" if well is None else well
    for x in [x_start - 0.6] + gaps:
        drawing.square(VIA1, x, tap_y, 0.19)
        stubs.setdefault(body, []).append((x, tap_y - 0.145, METAL2))
    if well is None:
        drawing.rect(PSD, tap_x0 - 0.2, y_base - 0.2, tap_x1 + 0.2, y_base + 0.7)
    else:
        drawing.rect(NWELL, tap_x0 - 0.8, y_base - 0.8, tap_x1 + 0.8, device_top + 0.6)
    drawing.rect(THICKGATEOX, tap_x0 - 0.8, y_base - 0.8, tap_x1 + 0.8, device_top + 0.6)

    return stubs, max(tops) + 1.0


def draw_channel(drawing, stubs, y_start, flip=False):
    """Metal3 tracks from y_start up; each stub runs to its own net's track, from above or below."""
    x_first = min(stub[0] for entries in stubs.values() for stub in entries) - 0.25
    x_last = max(stub[0] for entries in stubs.values() for stub in entries) + 0.25
    order = ordered(set(stubs), flip=flip)
    for index, (net, shield) in enumerate(order):
        y = y_start + 0.3 + index * TRACK_PITCH
        if shield:
            drawing.tracks.append((net, y, x_first, x_last))
            continue
        xs = []
        for x, y_stub, layer in stubs[net]:
            if layer == METAL2:
                drawing.rect(METAL2, x - 0.1, y_stub, x + 0.1, y + 0.145)
                drawing.square(VIA2, x, y, 0.19)
            elif y_stub < y:
                drawing.rect(METAL4, x - 0.2, y_stub, x + 0.2, y + 0.2)
                drawing.square(VIA3, x, y, 0.19)
            else:
                drawing.rect(METAL4, x - 0.2, y - 0.2, x + 0.2, y_stub)
                drawing.square(VIA3, x, y, 0.19)
            xs.append(x)
        drawing.tracks.append((net, y, min(xs) - 0.25, max(xs) + 0.25))

    # both tracks of a pair as long as the longer, so that their neighbours match
    partner = {**dict(PAIRS), **{n: p for p, n in PAIRS}}
    mine = drawing.tracks[len(drawing.tracks) - len(order):]
    ends = {net: x1 for net, _, _, x1 in mine}
    for index, (net, y, x0, x1) in enumerate(mine):
        if net in partner and partner[net] in ends:
            mine[index] = (net, y, x0, max(x1, ends[partner[net]]))
    drawing.tracks[len(drawing.tracks) - len(order):] = mine
    return y_start + 0.3 + len(order) * TRACK_PITCH


def draw_array(drawing, x_start, y_start):
    """Units and dummy ring; returns the line-end stubs, the top of the lines and the right edge."""
    unit = drawing.devices["cmim_unit"]
    mim = boxes(unit, MIM)[0]
    size = mim[2] - mim[0]
    single_gap = 5.6
    double_gap = 9.4
    row_gap = 2.0

    # column and row origins of the MIM squares
    column_x = {}
    x = x_start + 1.6
    for column in range(-1, 7):
        column_x[column] = x
        x += size + (double_gap if column == 2 else single_gap)
    row_y = {row: y_start + 1.6 + (row + 1) * (size + row_gap) for row in range(-1, 5)}
    line_bottom = row_y[-1] - 1.0
    mim_top = row_y[4] + size
    line_top = mim_top + 3.0

    # top-plate lines
    lines = {}
    for gap in range(0, 7):
        left_edge = column_x[gap - 1] + size
        right_edge = column_x[gap]
        if gap == 3:
            lines["TP"] = (left_edge + 1.8, left_edge + 3.8)
            lines["TN"] = (right_edge - 3.8, right_edge - 1.8)
        else:
            middle = (left_edge + right_edge) / 2
            lines[gap] = (middle - 1.0, middle + 1.0)
    for key, (l0, l1) in lines.items():
        drawing.rect(TOPMETAL1, l0, line_bottom, l1, line_top)

    def line_of(column, side):
        gap = column if side == "left" else column + 1
        if gap == 3:
            return lines["TP"] if side == "right" else lines["TN"]
        return lines[gap]

    bottom_stubs = {row: {} for row in range(0, 4)}
    for column in range(-1, 7):
        for row in range(-1, 5):
            x0 = column_x[column]
            y0 = row_y[row]
            drawing.place("cmim_unit", x0 - mim[0], y0 - mim[1])
            middle_y = y0 + size / 2
            entry = ARRAY.get((column, row))
            if entry is None:
                # Dummies are shorted onto the nearest VGP or VGN line (both plates), so LVS drops
                # them and no extra line is needed.
                side = DUMMY_SIDE[column]
                l0, l1 = line_of(column, side)
                if side == "right":
                    drawing.rect(TOPMETAL1, x0 + size - 0.5, middle_y - 2, l0 + 0.5, middle_y + 2)
                    drawing.rect(METAL5, x0 + size, middle_y - 1.2, l1 - 0.4, middle_y + 1.2)
                else:
                    drawing.rect(TOPMETAL1, l1 - 0.5, middle_y - 2, x0 + 0.5, middle_y + 2)
                    drawing.rect(METAL5, l0 + 0.4, middle_y - 1.2, x0, middle_y + 1.2)
                drawing.via_array(TOPVIA1, 0.42, 0.42, l0 + 0.45, middle_y - 1.0, l1 - 0.45, middle_y + 1.0)
                continue
            name, top_net, bottom_net = entry
            for side in ("left", "right"):
                gap = column if side == "left" else column + 1
                if gap == 3:
                    net = "TN" if side == "left" else "TP"
                else:
                    net = GAP_NETS[gap]
                if net == top_net:
                    l0, l1 = line_of(column, side)
                    if side == "right":
                        drawing.rect(TOPMETAL1, x0 + size - 0.5, middle_y - 2, l0 + 0.5, middle_y + 2)
                    else:
                        drawing.rect(TOPMETAL1, l1 - 0.5, middle_y - 2, x0 + 0.5, middle_y + 2)
                    break
            else:
                raise SystemExit(f"path.py: {name} reaches no {top_net} line")
            bottom_stubs[row].setdefault(bottom_net, []).append((x0, x0 + size))

    # bottom plates: Metal4 tracks under each row, ending on Metal3 at the left
    x_left = column_x[-1] - 1.6
    x_end = column_x[6] + size
    for row, nets in bottom_stubs.items():
        middle_y = row_y[row] + size / 2
        for index, (net, _) in enumerate(ordered(set(nets), shields=False)):
            y = middle_y - 1.5 + index * 1.0
            drawing.rect(METAL4, x_left - 0.2, y - 0.2, x_end, y + 0.2)
            for x0, x1 in nets[net]:
                for i in range(8):
                    drawing.square(VIA4, x0 + 1.0 + i * 1.3, y, 0.19)
            drawing.square(VIA3, x_left, y, 0.19)
            drawing.tracks.append((net, y, x_left - 0.25, x_left + 0.25))

    # line ends above the ring, down to Metal4 stubs into the channel above
    top_stubs = {}
    for key, (l0, l1) in lines.items():
        net = key if key in ("TP", "TN") else GAP_NETS[key]
        y0 = mim_top + 1.4
        drawing.via_array(TOPVIA1, 0.42, 0.42, l0 + 0.45, y0 + 0.45, l1 - 0.45, line_top - 0.45)
        drawing.rect(METAL5, l0 + 0.1, y0, l1 - 0.1, line_top)
        drawing.via_array(VIA4, 0.19, 0.29, l0 + 0.3, y0 + 0.2, l1 - 0.3, line_top - 0.2)
        drawing.rect(METAL4, l0 + 0.1, y0, l1 - 0.1, line_top)
        top_stubs.setdefault(net, []).append(((l0 + l1) / 2, y0, METAL4))
    array_right = column_x[6] + size + 1.6
    return top_stubs, line_top, array_right


def draw_cmfb_caps(drawing, x_start, y_base):
    """CMFB capacitors in a row above the top channel; returns stubs reaching down."""
    small = drawing.devices["cmim_small"]
    mim = boxes(small, MIM)[0]
    size = mim[2] - mim[0]
    stubs = {}
    x = x_start
    y0 = y_base + 4.0
    for name, top_net, bottom_net in CMFB_CAPS:
        drawing.place("cmim_small", x - mim[0], y0 - mim[1])
        # top plate out on TopMetal1, down to Metal4 beside the bottom plate
        drawing.rect(TOPMETAL1, x + 0.5, y0 - 3.6, x + 3.0, y0 + 0.5)
        drawing.via_array(TOPVIA1, 0.42, 0.42, x + 0.95, y0 - 3.15, x + 2.55, y0 - 1.9)
        drawing.rect(METAL5, x + 0.5, y0 - 3.6, x + 3.0, y0 - 1.5)
        drawing.via_array(VIA4, 0.19, 0.29, x + 0.7, y0 - 3.4, x + 2.8, y0 - 1.7)
        drawing.rect(METAL4, x + 0.5, y0 - 3.6, x + 3.0, y0 - 1.5)
        stubs.setdefault(top_net, []).append((x + 1.75, y0 - 1.5, METAL4))
        # bottom plate down on Metal5
        drawing.rect(METAL5, x + 5.5, y0 - 3.6, x + 7.5, y0)
        drawing.via_array(VIA4, 0.19, 0.29, x + 5.7, y0 - 3.4, x + 7.3, y0 - 1.7)
        drawing.rect(METAL4, x + 5.5, y0 - 3.6, x + 7.5, y0 - 1.5)
        stubs.setdefault(bottom_net, []).append((x + 6.5, y0 - 1.5, METAL4))
        x += size + 4.0
    return stubs


def draw(devices_gds, out_gds):
    source = gdstk.read_gds(devices_gds)
    library = gdstk.Library("path", unit=1e-6, precision=1e-9)
    devices = {}
    for cell in source.cells:
        library.add(cell)
        devices[cell.name] = cell
    drawing = Drawing(library, devices)

    # Every row has a channel of Metal3 tracks above it, which Metal2 (or Metal4) stubs reach from
    # the terminals. A net on more than one track also runs on a Metal4 line of the spine at the
    # left edge, and the ports are labelled there. Nothing else crosses, so no router is needed.
    x_rows = 80.0
    y = 0.0
    # Every other row puts the N nets below the P nets, so the longer stubs to the upper half fall
    # on each side in turn; with the P nets always lower the path had 1.3 LSB of offset at ss_hot.
    for index, (devices_in_row, well, leak) in enumerate(ROWS):
        stubs, row_top = draw_row(drawing, devices_in_row, well, leak, x_rows, y)
        y = draw_channel(drawing, stubs, row_top, flip=index % 2 == 1) + 1.5

    # array, then the channel above it with the CMFB capacitors beyond
    stubs, line_top, array_right = draw_array(drawing, x_rows - 2.0, y)
    nets = set(stubs) | {net for _, top, bottom in CMFB_CAPS for net in (top, bottom)}
    channel_top = line_top + 1.0 + 0.3 + len(ordered(nets)) * TRACK_PITCH
    cap_stubs = draw_cmfb_caps(drawing, array_right + 4.0, channel_top + 1.0)
    for net, entries in cap_stubs.items():
        stubs.setdefault(net, []).extend(entries)
    draw_channel(drawing, stubs, line_top + 1.0)

    # spine: every port and every net on more than one track, and VSS shields between the groups
    count = {}
    for net, *_ in drawing.tracks:
        count[net] = count.get(net, 0) + 1
    missing = [net for net in PORTS if net not in count]
    if missing:
        raise SystemExit(f"path.py: ports with no connection: {missing}")
    nets = set(PORTS) | {net for net in count if count[net] > 1}
    order = [("VSS", False), ("VDD", False)]
    order += ordered(nets - {"VSS", "VDD"})
    spine = []
    x = 1.0
    for net, shield in order:
        width = 1.5 if net in ("VDD", "VSS") and not shield else 0.4
        spine.append((net, x + width / 2, width, shield))
        x += width + 1.0
    if x > x_rows - 4.0:
        raise SystemExit("path.py: the spine is wider than its space")

    # a pair's tracks also start together, at the P line left of the N one
    partner = {n: p for p, n in PAIRS}
    all_y = [track for _, track, *_ in drawing.tracks]
    for net, track, x0, x1 in drawing.tracks:
        lines = [line for line in spine if line[0] == net]
        if lines:
            start = [line for line in spine if line[0] == partner.get(net, net)]
            x0 = min(lines[0][1], start[0][1] if start else lines[0][1]) - 0.25
            for _, x_line, _, _ in lines:
                drawing.square(VIA3, x_line, track, 0.19)
        drawing.rect(METAL3, x0, track - TRACK_WIDTH / 2, x1, track + TRACK_WIDTH / 2)
    for net, x, width, shield in spine:
        ys = all_y if shield else [track for name, track, *_ in drawing.tracks if name == net]
        drawing.rect(METAL4, x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
        if net in PORTS and not shield:
            y_label = min(ys)
            drawing.rect(METAL4_PIN, x - width / 2, y_label - 0.3, x + width / 2, y_label + 0.3)
            drawing.top.add(gdstk.Label(net, (snap(x), snap(y_label)), layer=METAL4_PIN[0],
                                        texttype=METAL4_PIN[1]))

    library.write_gds(out_gds)


def main():
    parser = argparse.ArgumentParser(description="Draw one integrator path.")
    parser.add_argument("--variants", help="write the PCell variants that devices.py draws")
    parser.add_argument("--devices", help="GDS of the kit's devices from devices.py")
    parser.add_argument("--out", help="GDS to write")
    arguments = parser.parse_args()
    if arguments.variants:
        with open(arguments.variants, "w") as handle:
            json.dump(variants(), handle, indent=1)
        return
    if not (arguments.devices and arguments.out):
        sys.exit("path.py: give --variants, or --devices and --out")
    draw(arguments.devices, arguments.out)


if __name__ == "__main__":
    main()
