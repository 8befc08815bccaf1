#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# nipaf_biquad.py  layout of the two biquads
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

try:
    import gdstk
except ImportError:
    sys.exit("nipaf_biquad.py: the gdstk package is not installed (pip install gdstk)")

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"
SUBCELLS = ["cells/nipaf_gm.spice", "cells/nipaf_cmfb.spice"]

# ----------------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------------
LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
    "met1pin": (68, 16),
    "met3pin": (70, 16),
}

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
GRID            = 0.005

CONTACT         = 0.17       # licon and mcon
LICON_PITCH     = 0.34
MCON_PITCH      = 0.36
VIA1            = 0.15
VIA2            = 0.20
VIA3            = 0.20
VIA3_PITCH      = 0.40

END_DIFF        = 0.45       # diffusion past the last gate, with a contact column
INNER_DIFF      = 0.60       # diffusion between two gates
ISLAND_GAP      = 1.00       # between islands in one well
WELL_GAP        = 1.50       # between wells of different nets
WELL_ENCLOSE    = 0.25
IMPLANT         = 0.125
LVTN_ENCLOSE    = 0.18
POLY_END        = 0.13
BAR_GAP         = 0.60       # diffusion to gate bar
BAR             = 0.50
NPC_ENCLOSE     = 0.10
TAP             = 0.45
TAP_GAP         = 0.60       # tap strip to diffusion
STUB            = 0.32       # met1 contact column and stub width
TRACK           = 0.40       # met2 track width
TRACK_PITCH     = 0.80
CHANNEL_EDGE    = 0.70       # channel edge to the nearest track centre
TAP_STUB_STEP   = 20.0
TOP_TAP_WIDTH   = 14.0       # widest finger served by the bottom tap alone
ROW_GAP         = 2.00

RES_WIDTH       = 0.35
RES_HEAD        = 2.08
RES_LICON       = 2.00
RES_PITCH       = 1.20
RPM_SIDE        = 0.46
RPM_END         = 0.20

SPINE           = 0.60       # met3 spine width
SPINE_PITCH     = 1.20
SPINE_GAP       = 1.00       # interval gap between two spines in one slot
FIELD_MARGIN    = 1.50
PIN             = 2.00

CAP_RING        = 0.20       # met3 bottom plate past capm
CAP_GAP_X       = 1.80
CAP_GAP_Y       = 4.20
CAP_BUS         = 1.20       # met4 top-plate bus
CAP_TAB         = 0.60
CAP_EDGE        = 2.40       # capm to the met3 pads of the bus risers

# ----------------------------------------------------------------------------
# Circuit sizes (keep in step with cells/nipaf_gm.spice and nipaf_cmfb.spice)
# ----------------------------------------------------------------------------
GM_W            = 100.0      # per side at size 1, ten fingers
GM_L            = 8.0
GM_FINGERS      = 10
LOAD_W          = 2.0
LOAD_L          = 16.0

SENSE_W         = 100.0
SENSE_L         = 8.0
REF_L           = 8.0
MIRROR_W        = 12.0
MIRROR_L        = 12.0
MIRROR_FINGERS  = 2
DIODE_L         = 20.0
SENSE_RES       = 118.0
REF_RES_WL      = 11800.0    # reference resistor length times wref
MIRROR_RES      = 59.0
MIRROR_SEGMENTS = 5

# units: name, wells (INP INN), drains (OUTN OUTP), load gate
UNIT_NETS = [
    ("xin",   ("INP",  "INN"),  ("AN",   "AP"),   "VGA"),
    ("xfb",   ("OUTN", "OUTP"), ("AN",   "AP"),   "VGA"),
    ("xint",  ("AP",   "AN"),   ("OUTN", "OUTP"), "VGB"),
    ("xdamp", ("OUTN", "OUTP"), ("OUTN", "OUTP"), "VGB"),
]

# CMFB amplifiers: name, node pair, output
CMFB_NETS = [
    ("xcma", ("AP", "AN"),     "VCNA"),
    ("xcmb", ("OUTP", "OUTN"), "VCNB"),
]

# capacitor nodes: positive and negative net
CAP_NETS = {"A": ("AP", "AN"), "B": ("OUTP", "OUTN")}

# ----------------------------------------------------------------------------
# Biquad sizes
# ----------------------------------------------------------------------------
# units: size of each unit. cmfbs: wref and wdiode of each CMFB. cap_counts:
# units per floating half and grounded units per side, for each node. Each
# cells/<cell>.spice holds one MIM instance per drawn unit, in these counts.
BIQUADS = {
    "nipaf_bq1": {
        "units":       {"xin": 1.047, "xfb": 1.0, "xint": 2.0, "xdamp": 1.0},
        "cmfbs":       {"xcma": (82.3, 2.3), "xcmb": (88.0, 3.15)},
        "cap_unit":    22.50,
        "cap_counts":  {"A": (27, 55), "B": (3, 9)},
        "cap_columns": 14,
    },
    "nipaf_bq2": {
        "units":       {"xin": 1.047, "xfb": 1.0, "xint": 2.0, "xdamp": 1.0},
        "cmfbs":       {"xcma": (82.3, 2.3), "xcmb": (88.0, 3.15)},
        "cap_unit":    22.50,
        "cap_counts":  {"A": (10, 20), "B": (11, 26)},
        "cap_columns": 10,
    },
}

PORTS = ["VDDA", "VSS", "INP", "INN", "OUTP", "OUTN", "AP", "AN",
         "VBP", "VCM", "VCNA", "VCNB", "VGA", "VGB"]


def snap(value):
    return round(value / GRID) * GRID


def centred(start, end, pitch):
    """Centres of as many contacts as fit in [start, end], on a 0.01 um grid."""
    count = int((end - start - CONTACT) / pitch + 1e-6) + 1
    first = round(((start + end) / 2 - (count - 1) * pitch / 2) / 0.01) * 0.01
    return [first + i * pitch for i in range(count)]


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
class Shapes:
    """Rectangles and labels in local coordinates, with exported tracks."""

    def __init__(self):
        self.rects = []
        self.labels = []
        self.exports = []       # (net, layer, y, x_end)
        self.width = 0.0
        self.height = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.rects.append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        # centre on 0.01 um so that odd half-sizes still land on the grid
        x, y = round(x / 0.01) * 0.01, round(y / 0.01) * 0.01
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def place(self, other, dx, dy):
        for layer, x0, y0, x1, y1 in other.rects:
            self.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for layer, text, x, y in other.labels:
            self.label(layer, text, x + dx, y + dy)
        return [(net, layer, y + dy, x + dx) for net, layer, y, x in other.exports]

    # vias with their pads
    def via1(self, x, y):
        self.square("via1", x, y, VIA1)
        self.rect("met1", x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2)
        self.rect("met2", x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2)
        self.rect("met2", x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2)
        self.rect("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)

    def via3(self, x, y):
        self.square("via3", x, y, VIA3)
        self.rect("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        self.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def contact_strip(self, along0, along1, across, vertical):
        """licon, li, mcon and met1 over a diffusion column or a tap strip.
        Returns the ends of the met1 strip."""
        def place(layer, at):
            self.square(layer, *((across, at) if vertical else (at, across)), CONTACT)

        def band(layer, a0, a1, half):
            if vertical:
                self.rect(layer, across - half, a0, across + half, a1)
            else:
                self.rect(layer, a0, across - half, a1, across + half)

        licons = centred(along0 + 0.12, along1 - 0.12, LICON_PITCH)
        for at in licons:
            place("licon", at)
        li0, li1 = licons[0] - CONTACT / 2 - 0.08, licons[-1] + CONTACT / 2 + 0.08
        band("li", li0, li1, 0.125)
        mcons = centred(li0, li1, MCON_PITCH)
        for at in mcons:
            place("mcon", at)
        m0, m1 = mcons[0] - CONTACT / 2 - 0.06, mcons[-1] + CONTACT / 2 + 0.06
        band("met1", m0, m1, STUB / 2)
        return m0, m1

    def poly_contact(self, x, y):
        self.square("licon", x, y, CONTACT)
        self.square("npc", x, y, CONTACT + 2 * NPC_ENCLOSE)
        self.square("li", x, y, CONTACT + 0.16)
        self.square("mcon", x, y, CONTACT)
        self.rect("met1", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
def channel(nets, y0):
    """Met2 tracks, one per net, from y0 upward. Returns the track heights."""
    tracks = {}
    for i, net in enumerate(nets):
        tracks[net] = y0 + CHANNEL_EDGE + i * TRACK_PITCH
    top = y0 + 2 * CHANNEL_EDGE + max(len(nets) - 1, 0) * TRACK_PITCH
    return tracks, top


def draw_tracks(shapes, tracks, reach):
    """Each track runs from x = 0 to the last via on it, and is exported at x = 0."""
    for net, y in tracks.items():
        if net not in reach:
            continue
        shapes.rect("met2", 0, y - TRACK / 2, reach[net] + 0.2, y + TRACK / 2)
        shapes.exports.append((net, "met2", y, 0.0))


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------
def island(w, l, gates, columns):
    """One diffusion: gate nets per finger, S/D nets per column (one more)."""
    assert len(columns) == len(gates) + 1
    return {"w": snap(w), "l": l, "gates": gates, "columns": columns}


def mos_row(kind, wells, local=()):
    """A row of islands. wells: [(well net or None, [island, ...]), ...].

    Layout from the bottom: tap channel, tap strip, islands, gate bars,
    S/D and gate channel. Every net but those in local gets a track.
    """
    shapes = Shapes()
    tap_net = {w[0] for w in wells} if kind == "p" else {"VSS"}
    bottom_nets = sorted(tap_net)
    bottom, y = channel(bottom_nets, 0.0)
    tap_y0 = y + 0.3
    tap_y1 = tap_y0 + TAP
    diff_y0 = tap_y1 + TAP_GAP
    w_max = max(isl["w"] for _, isls in wells for isl in isls)
    diff_y1 = diff_y0 + w_max
    bar_y0 = diff_y1 + BAR_GAP
    bar_y1 = bar_y0 + BAR
    # Wide fingers get a second n-tap above the gate bar, because the far edge
    # of the diffusion would otherwise sit more than 15 um from a tap (LU.3).
    top_tap = kind == "p" and w_max > TOP_TAP_WIDTH
    if top_tap:
        top_tap_y0 = bar_y1 + TAP_GAP
        top_tap_y1 = top_tap_y0 + TAP
        channel_y0 = top_tap_y1 + 0.4
    else:
        channel_y0 = bar_y1 + 0.4

    # islands and their columns
    x = 1.0
    columns = []             # (x, net, top of the met1 column)
    gates = []               # (x0, x1, net)
    well_spans = []
    for w_index, (well_net, isls) in enumerate(wells):
        if w_index:
            x += WELL_GAP + 2 * WELL_ENCLOSE + (0.65 if top_tap else 0.0) if kind == "p" else ISLAND_GAP
        x_well0 = x
        for i_index, isl in enumerate(isls):
            if i_index:
                x += ISLAND_GAP
            x0 = x
            y1 = diff_y0 + isl["w"]
            for c, net in enumerate(isl["columns"]):
                width = END_DIFF if c in (0, len(isl["gates"])) else INNER_DIFF
                xc = x + width / 2
                m0, m1 = shapes.contact_strip(diff_y0, y1, xc, vertical=True)
                columns.append((xc, net, m0))
                x += width
                if c < len(isl["gates"]):
                    gates.append((x, x + isl["l"], isl["gates"][c], y1))
                    x += isl["l"]
            shapes.rect("diff", x0, diff_y0, x, y1)
            if kind == "n":
                shapes.rect("nsdm", x0 - IMPLANT, diff_y0 - IMPLANT, x + IMPLANT, y1 + IMPLANT)
                shapes.rect("lvtn", x0 - LVTN_ENCLOSE, diff_y0 - LVTN_ENCLOSE,
                            x + LVTN_ENCLOSE, y1 + LVTN_ENCLOSE)
        well_spans.append((well_net, x_well0, x))
        if kind == "p":
            shapes.rect("psdm", x_well0 - IMPLANT, diff_y0 - IMPLANT, x + IMPLANT, diff_y1 + IMPLANT)
            shapes.rect("lvtn", x_well0 - LVTN_ENCLOSE, diff_y0 - LVTN_ENCLOSE,
                        x + LVTN_ENCLOSE, diff_y1 + LVTN_ENCLOSE)
    width = x + 0.6

    # gates and their bars
    for gx0, gx1, net, y1 in gates:
        shapes.rect("poly", gx0, diff_y0 - POLY_END, gx1, bar_y1)
    groups = []
    for gx0, gx1, net, _ in gates:
        if groups and groups[-1][2] == net and gx0 - groups[-1][1] < 3.0:
            groups[-1][1] = gx1
        else:
            groups.append([gx0, gx1, net])
    for gx0, gx1, net in groups:
        shapes.rect("poly", gx0, bar_y0, gx1, bar_y1)
    bar_yc = (bar_y0 + bar_y1) / 2

    # taps along each well (p rows) or along the whole row (n rows)
    if kind == "p":
        tap_spans = well_spans
    else:
        tap_spans = [("VSS", well_spans[0][1], well_spans[-1][2])]
    tap_yc = (tap_y0 + tap_y1) / 2
    for net, x0, x1 in tap_spans:
        shapes.rect("tap", x0, tap_y0, x1, tap_y1)
        shapes.rect("nsdm" if kind == "p" else "psdm",
                    x0 - IMPLANT, tap_y0 - IMPLANT, x1 + IMPLANT, tap_y1 + IMPLANT)
        shapes.contact_strip(x0, x1, tap_yc, vertical=False)
        if kind == "p" and not top_tap:
            shapes.rect("nwell", x0 - WELL_ENCLOSE, tap_y0 - WELL_ENCLOSE,
                        x1 + WELL_ENCLOSE, diff_y1 + WELL_ENCLOSE)
        if top_tap:
            # li only on the top strip, so the met1 stubs can cross it; li
            # down both well ends joins it to the bottom strip
            yc = (top_tap_y0 + top_tap_y1) / 2
            shapes.rect("tap", x0, top_tap_y0, x1, top_tap_y1)
            shapes.rect("nsdm", x0 - IMPLANT, top_tap_y0 - IMPLANT, x1 + IMPLANT, top_tap_y1 + IMPLANT)
            licons = centred(x0 + 0.12, x1 - 0.12, LICON_PITCH)
            for xl in licons:
                shapes.square("licon", xl, yc, CONTACT)
            li_x0 = licons[0] - CONTACT / 2 - 0.08
            li_x1 = licons[-1] + CONTACT / 2 + 0.08
            shapes.rect("li", li_x0, yc - 0.125, li_x1, yc + 0.125)
            for xe in (x0 - 0.2, x1 + 0.2):
                shapes.rect("li", xe - 0.125, tap_yc, xe + 0.125, yc + 0.125)
            shapes.rect("li", x0 - 0.325, tap_yc - 0.125, li_x0 + 0.1, tap_yc + 0.125)
            shapes.rect("li", li_x1 - 0.1, tap_yc - 0.125, x1 + 0.325, tap_yc + 0.125)
            shapes.rect("li", x0 - 0.325, yc - 0.125, li_x0 + 0.1, yc + 0.125)
            shapes.rect("li", li_x1 - 0.1, yc - 0.125, x1 + 0.325, yc + 0.125)
            shapes.rect("nwell", x0 - 0.325 - WELL_ENCLOSE, tap_y0 - WELL_ENCLOSE,
                        x1 + 0.325 + WELL_ENCLOSE, top_tap_y1 + WELL_ENCLOSE)
    reach = {}
    for net, x0, x1 in tap_spans:
        count = max(2, int((x1 - x0) / TAP_STUB_STEP) + 1)
        for i in range(count):
            xs = x0 + 1.0 + i * (x1 - x0 - 2.0) / (count - 1)
            ys = bottom[net]
            shapes.rect("met1", xs - STUB / 2, ys - 0.2, xs + STUB / 2, tap_yc)
            shapes.via1(xs, ys)
            reach[net] = max(reach.get(net, 0.0), xs)
    draw_tracks(shapes, bottom, reach)
    if kind == "n":
        # the substrate net takes its name from a label on p-tap metal
        x0 = tap_spans[0][1]
        shapes.rect("met1pin", x0 + 0.2, tap_yc - 0.1, x0 + 0.6, tap_yc + 0.1)
        shapes.label("met1pin", "VSS", x0 + 0.4, tap_yc)

    # S/D and gate channel
    top_nets = []
    for _, net, _ in columns:
        if net not in top_nets and net not in local:
            top_nets.append(net)
    for _, _, net, _ in gates:
        if net not in top_nets and net not in local:
            top_nets.append(net)
    top, height = channel(top_nets, channel_y0)
    reach = {}
    for xc, net, m0 in columns:
        if net in local:
            continue
        shapes.rect("met1", xc - STUB / 2, m0, xc + STUB / 2, top[net])
        shapes.via1(xc, top[net])
        reach[net] = max(reach.get(net, 0.0), xc)
    for gx0, gx1, net, _ in gates:
        xc = (gx0 + gx1) / 2
        shapes.poly_contact(xc, bar_yc)
        shapes.rect("met1", xc - STUB / 2, bar_yc, xc + STUB / 2, top[net])
        shapes.via1(xc, top[net])
        reach[net] = max(reach.get(net, 0.0), xc)
    draw_tracks(shapes, top, reach)

    shapes.width = width
    shapes.height = height
    return shapes


def alternate(count, first, second):
    """Column nets of a multi-finger device, starting with first."""
    return [first if i % 2 == 0 else second for i in range(count + 1)]


def gm_row(size, wells, drains):
    """Input pair A/2 B A/2 with a dummy finger at each end of the row."""
    w = snap(GM_W * size / GM_FINGERS)
    half = GM_FINGERS // 2
    dummy = island(w, GM_L, ["VDDA"], ["VDDA", "VDDA"])
    a_left = island(w, GM_L, ["VBP"] * half, alternate(half, "VDDA", drains[0]))
    a_right = island(w, GM_L, ["VBP"] * half, alternate(half, "VDDA", drains[0])[::-1])
    b = island(w, GM_L, ["VBP"] * GM_FINGERS, alternate(GM_FINGERS, "VDDA", drains[1]))
    return mos_row("p", [(wells[0], [dummy, a_left]),
                         (wells[1], [b]),
                         (wells[0], [a_right, dummy])])


def load_row(sizes):
    """NMOS loads of the units, each pair around its shared source."""
    islands = []
    for name, _, drains, gate in UNIT_NETS:
        size = sizes[name]
        w = snap(LOAD_W * size)
        order = drains if len(islands) % 2 == 0 else drains[::-1]
        islands.append(island(w, LOAD_L, [gate, gate], [order[0], "VSS", order[1]]))
    return mos_row("n", [(None, islands)])


def sense_row(prefix, nodes):
    """Sense devices, wells P | N N | P, with dummies at the row ends."""
    w = snap(SENSE_W / GM_FINGERS)
    dummy = island(w, SENSE_L, ["VDDA"], ["VDDA", "VDDA"])

    def device(source):
        return island(w, SENSE_L, ["VBP"] * GM_FINGERS,
                      alternate(GM_FINGERS, prefix + "SUM", prefix + source))
    return mos_row("p", [(nodes[0], [dummy, device("S1A")]),
                         (nodes[1], [device("S2A"), device("S2B")]),
                         (nodes[0], [device("S1B"), dummy])])


def reference_row(prefix, output, wref, sources):
    w = snap(wref / GM_FINGERS)
    dummy = island(w, REF_L, ["VDDA"], ["VDDA", "VDDA"])
    devices = [island(w, REF_L, ["VBP"] * GM_FINGERS,
                      alternate(GM_FINGERS, output, prefix + s)) for s in sources]
    return mos_row("p", [("VCM", [dummy] + devices + [dummy])])


def mirror_row(prefix, output, wdiode):
    """Mirror in ABBA order, then the two-device VCN diode."""
    w = snap(MIRROR_W / MIRROR_FINGERS)
    s = prefix + "SUM"

    def device(drain, source):
        return island(w, MIRROR_L, [s] * MIRROR_FINGERS,
                      alternate(MIRROR_FINGERS, prefix + source, drain))
    diode = island(wdiode, DIODE_L, [output, output], [output, prefix + "V1", "VSS"])
    return mos_row("n", [(None, [device(s, "MDA"), device(output, "MMA"),
                                 device(output, "MMB"), device(s, "MDB"), diode])],
                   local=(prefix + "V1",))


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
def resistor_block(prefix, wref):
    """Horizontal res_high_po stripes, right-aligned.

    Long stripes (sense and reference) run from their own source node on the
    left to VDDA on the right. The mirror chains follow, five segments each,
    joined by li at alternate ends, and end on VSS on the right.
    """
    shapes = Shapes()
    bottom, y = channel(["VDDA", "VSS"], 0.0)
    ref_res = snap(REF_RES_WL / wref)
    long_ones = [(prefix + s, SENSE_RES) for s in ("S1A", "S2A", "S1B", "S2B")]
    long_ones += [(prefix + s, ref_res) for s in ("S3A", "S4A", "S3B", "S4B", "S3C", "S4C")]
    longest = max(l for _, l in long_ones) + 2 * RES_HEAD
    x_right = 0.6 + longest + 1.0
    y0 = y + 0.6 + RPM_SIDE
    stripes = []             # (y, x_left, x_right)

    def stripe(length, index):
        yc = y0 + index * RES_PITCH + RES_WIDTH / 2
        xl = x_right - length - 2 * RES_HEAD
        shapes.rect("poly", xl, yc - RES_WIDTH / 2, x_right, yc + RES_WIDTH / 2)
        shapes.rect("polyres", xl + RES_HEAD, yc - RES_WIDTH / 2,
                    x_right - RES_HEAD, yc + RES_WIDTH / 2)
        for hx in (xl + RES_HEAD / 2, x_right - RES_HEAD / 2):
            shapes.rect("licon", hx - RES_LICON / 2, yc - 0.095, hx + RES_LICON / 2, yc + 0.095)
            shapes.rect("li", hx - RES_LICON / 2, yc - 0.175, hx + RES_LICON / 2, yc + 0.175)
        stripes.append((yc, xl, x_right))
        return yc, xl + RES_HEAD / 2, x_right - RES_HEAD / 2

    def head_to_met1(x, yc):
        shapes.square("mcon", x, yc, CONTACT)
        shapes.rect("met1", x - 0.2, yc - STUB / 2, x + 0.2, yc + STUB / 2)

    def export_left(net, x, yc):
        head_to_met1(x, yc)
        shapes.via1(x, yc)
        shapes.rect("met2", 0, yc - TRACK / 2, x, yc + TRACK / 2)
        shapes.exports.append((net, "met2", yc, 0.0))

    index = 0
    vdda_x = x_right - RES_HEAD / 2
    vdda_top = 0.0
    for net, length in long_ones:
        yc, xl, xr = stripe(length, index)
        export_left(net, xl, yc)
        head_to_met1(xr, yc)
        vdda_top = yc + STUB / 2
        index += 1
    shapes.rect("met1", vdda_x - 0.2, bottom["VDDA"], vdda_x + 0.2, vdda_top)
    shapes.via1(vdda_x, bottom["VDDA"])

    vss_x = x_right + 1.5
    vss_top = 0.0
    for chain in ("MDA", "MMA", "MMB", "MDB"):
        previous = None
        for segment in range(MIRROR_SEGMENTS):
            yc, xl, xr = stripe(MIRROR_RES, index)
            index += 1
            left_first = segment % 2 == 0
            if segment == 0:
                export_left(prefix + chain, xl, yc)
            else:
                jx = xl if left_first else xr
                shapes.rect("li", jx - RES_LICON / 2, previous - 0.175,
                            jx + RES_LICON / 2, yc + 0.175)
            if segment == MIRROR_SEGMENTS - 1:
                head_to_met1(xr, yc)
                shapes.rect("met1", xr, yc - STUB / 2, vss_x + 0.2, yc + STUB / 2)
                vss_top = yc + STUB / 2
            previous = yc
    shapes.rect("met1", vss_x - 0.2, bottom["VSS"], vss_x + 0.2, vss_top)
    shapes.via1(vss_x, bottom["VSS"])
    draw_tracks(shapes, bottom, {"VDDA": vdda_x, "VSS": vss_x})

    # implants over the whole block
    ys0 = stripes[0][0] - RES_WIDTH / 2 - RPM_SIDE
    ys1 = stripes[-1][0] + RES_WIDTH / 2 + RPM_SIDE
    xs0 = min(s[1] for s in stripes) - RPM_END
    for layer in ("rpm", "psdm", "npc"):
        shapes.rect(layer, xs0, ys0, x_right + RPM_END, ys1)
    shapes.width = vss_x + 1.0
    shapes.height = ys1 + 0.6
    return shapes


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
def cap_pattern(counts, columns):
    """Unit kinds per array position, with a ring of dummies around.

    Each kind is (top net, bottom net), and units come in pairs of the two
    sides. Node B takes the middle rows. Pair slots are ranked row by row,
    each row shifted by three slots, so that the floating pairs spread over
    rows and columns, and the order within a pair alternates from one pair
    of its kind to the next. The floating halves therefore swap plates
    evenly.
    """
    pairs_per_row = columns // 2
    rows = {node: -(-sum(count) // pairs_per_row) for node, count in counts.items()}
    order = ["A"] * (rows["A"] // 2) + ["B"] * rows["B"] + ["A"] * (rows["A"] - rows["A"] // 2)

    grid = []
    seen = {node: 0 for node in counts}
    placed = {(node, floating): 0 for node in counts for floating in (False, True)}
    for r, node in enumerate(order):
        p, n = CAP_NETS[node]
        halves = counts[node][0]
        count = sum(counts[node])
        i = seen[node]
        seen[node] += 1
        row = []
        for pc in range(pairs_per_row):
            rank = i * pairs_per_row + (pc + 3 * i) % pairs_per_row
            if rank >= count:
                row += [("VSS", "VSS"), ("VSS", "VSS")]
                continue
            floating = (rank * halves) // count != ((rank + 1) * halves) // count
            units = [(p, n), (n, p)] if floating else [(p, "VSS"), (n, "VSS")]
            if placed[node, floating] % 2:
                units.reverse()
            placed[node, floating] += 1
            row += units
        grid.append(row)
    ring = [("VSS", "VSS")]
    width = columns + 2
    return [ring * width] + [ring + row + ring for row in grid] + [ring * width]


def cap_array(sizes):
    """Unit caps with top-plate buses in met4 over each row and bottom-plate
    buses in met2 below it. Buses leave at the right edge on met4."""
    shapes = Shapes()
    u = sizes["cap_unit"]
    grid = cap_pattern(sizes["cap_counts"], sizes["cap_columns"])
    px = u + CAP_GAP_X
    py = u + CAP_GAP_Y
    x_edge = (len(grid[0]) - 1) * px + u + CAP_EDGE
    for r, row in enumerate(grid):
        y = CAP_GAP_Y + r * py
        tops = sorted({t for t, b in row if t != "VSS"})
        bottoms = sorted({b for t, b in row if b != "VSS"}) + ["VSS"]
        top_y = {net: y + u * (i + 1) / (len(tops) + 1) for i, net in enumerate(tops)}
        bottom_y = {net: y - CAP_RING - 0.5 - i * TRACK_PITCH for i, net in enumerate(bottoms)}
        for c, (top, bottom) in enumerate(row):
            x = c * px
            shapes.rect("capm", x, y, x + u, y + u)
            shapes.rect("met3", x - CAP_RING, y - CAP_RING, x + u + CAP_RING, y + u + CAP_RING)
            tab = x + u / 2
            yb = bottom_y[bottom]
            shapes.rect("met3", tab - CAP_TAB / 2, yb - 0.3, tab + CAP_TAB / 2, y)
            shapes.square("via2", tab, yb, VIA2)
            if top != "VSS":
                yt = top_y[top]
                count = int((u - 0.6 - VIA3) / VIA3_PITCH + 1e-6) + 1
                for i in range(count):
                    for dy in (-0.2, 0.2):
                        shapes.square("via3", x + 0.3 + VIA3 / 2 + i * VIA3_PITCH, yt + dy, VIA3)
            else:
                # dummy: top plate to its own bottom plate through a via3 outside capm
                # The centre goes on the 0.01 um grid first, because vias placed
                # from a centre on a 5 nm step round apart unevenly (via3.2).
                dx = round((x + u / 4) / 0.01) * 0.01
                for i in range(2):
                    for j in range(2):
                        shapes.square("via3", dx - 0.2 + 0.4 * i, y + 0.4 + 0.4 * j, VIA3)
                shapes.rect("met3", dx - 0.4, y - 1.1, dx + 0.4, y)
                shapes.square("via3", dx, y - 0.7, VIA3)
                shapes.rect("met4", dx - 0.4, y - 0.95, dx + 0.4, y + 1.0)
        for net, yt in top_y.items():
            shapes.rect("met4", -CAP_RING, yt - CAP_BUS / 2, x_edge + 0.2, yt + CAP_BUS / 2)
            shapes.exports.append((net, "met4", yt, x_edge))
        for net, yb in bottom_y.items():
            shapes.rect("met2", -CAP_RING, yb - TRACK / 2, x_edge, yb + TRACK / 2)
            shapes.square("via2", x_edge - 0.2, yb, VIA2)
            shapes.rect("met3", x_edge - 0.4, yb - 0.2, x_edge + 0.4, yb + 0.2)
            shapes.square("via3", x_edge + 0.2, yb, VIA3)
            shapes.rect("met4", x_edge, yb - TRACK / 2, x_edge + 0.4, yb + TRACK / 2)
            shapes.exports.append((net, "met4", yb, x_edge))
    shapes.width = x_edge + 0.4
    shapes.height = CAP_GAP_Y + len(grid) * py
    return shapes, grid


# ----------------------------------------------------------------------------
# Spine field
# ----------------------------------------------------------------------------
def spine_field(shapes, exports, x0, top, ports):
    """Vertical met3 spines, one per net, that the exported tracks reach.

    Nets share a slot where their spans do not overlap. Ports run to the top
    edge and carry their pin there.
    """
    spans = {}
    for net, layer, y, x in exports:
        lo, hi = spans.get(net, (y, y))
        spans[net] = (min(lo, y), max(hi, y))
    for net in ports:
        if net in spans:
            spans[net] = (spans[net][0], top)
    slots = []               # end of the last span in each slot
    slot_of = {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        lo, hi = spans[net]
        for i, end in enumerate(slots):
            if end + SPINE_GAP < lo:
                slots[i] = hi
                slot_of[net] = i
                break
        else:
            slots.append(hi)
            slot_of[net] = len(slots) - 1
    xs = {net: x0 + FIELD_MARGIN + slot_of[net] * SPINE_PITCH for net in spans}
    for net, (lo, hi) in spans.items():
        x = xs[net]
        shapes.rect("met3", x - SPINE / 2, lo - 0.4, x + SPINE / 2, hi + (0 if net in ports else 0.4))
    for net, layer, y, x in exports:
        xs_net = xs[net]
        if layer == "met2":
            shapes.rect("met2", xs_net - 0.3, y - TRACK / 2, x, y + TRACK / 2)
            shapes.square("via2", xs_net, y, VIA2)
        else:
            shapes.rect("met4", x, y - TRACK / 2, xs_net + 0.3, y + TRACK / 2)
            shapes.square("via3", xs_net, y, VIA3)
    for net in ports:
        if net in xs:
            x = xs[net]
            shapes.rect("met3pin", x - SPINE / 2, top - PIN, x + SPINE / 2, top)
            shapes.label("met3pin", net, x, top - PIN / 2)
    return x0 + 2 * FIELD_MARGIN + len(slots) * SPINE_PITCH, xs


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def device_rows(sizes):
    rows = []
    for name, wells, drains, _ in UNIT_NETS:
        rows.append(gm_row(sizes["units"][name], wells, drains))
    rows.append(load_row(sizes["units"]))
    for name, nodes, output in CMFB_NETS:
        wref, wdiode = sizes["cmfbs"][name]
        prefix = name + "."
        rows.append(mirror_row(prefix, output, wdiode))
        rows.append(resistor_block(prefix, wref))
        rows.append(sense_row(prefix, nodes))
        rows.append(reference_row(prefix, output, wref, ("S3A", "S4A", "S3B")))
        rows.append(reference_row(prefix, output, wref, ("S4B", "S3C", "S4C")))
    return rows


def assemble(left, rows, ports):
    """left: the capacitor array or None. rows are stacked to the right of
    the spine field."""
    cell = Shapes()
    exports = []
    x_field = 0.0
    if left is not None:
        exports += cell.place(left, 0.0, 0.0)
        x_field = left.width
    heights = [r.height for r in rows]
    stack = sum(heights) + ROW_GAP * (len(rows) - 1)
    top = max(stack, left.height if left is not None else 0.0) + 2.0
    # field width depends on the slots; place rows after a first pass
    trial = Shapes()
    y = 0.0
    row_exports = []
    for r in rows:
        row_exports += [(n, l, yy + y, xx) for n, l, yy, xx in r.exports]
        y += r.height + ROW_GAP
    x_rows, _ = spine_field(trial, exports + row_exports, x_field, top, ports)
    y = 0.0
    for r in rows:
        exports_r = cell.place(r, x_rows, y)
        exports += exports_r
        y += r.height + ROW_GAP
    spine_field(cell, exports, x_field, top, ports)
    width = x_rows + max((r.width for r in rows), default=0.0)
    cell.width, cell.height = width, top
    return cell


def write_gds(shapes, name, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in shapes.rects:
        number, datatype = LAYER[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in shapes.labels:
        number, datatype = LAYER[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def check_inputs(names):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("nipaf_biquad.py: PDK_ROOT is not set")
    tech = pathlib.Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not tech.is_file():
        sys.exit(f"nipaf_biquad.py: no sky130A kit under {pdk} ({tech} is missing)")
    for name in names:
        if name not in BIQUADS:
            sys.exit(f"nipaf_biquad.py: no cell {name} (cells: {', '.join(BIQUADS)})")
        for schematic in [f"cells/{name}.spice"] + SUBCELLS:
            if not (ROOT / schematic).is_file():
                sys.exit(f"nipaf_biquad.py: schematic {schematic} is missing")


def centroids(grid, sizes):
    """Offset of each capacitor group's centroid from the array centre, in um.

    Groups are keyed (node, top net, bottom net); a node's own key is (node,).
    """
    px = sizes["cap_unit"] + CAP_GAP_X
    py = sizes["cap_unit"] + CAP_GAP_Y
    centre = ((len(grid[0]) - 1) / 2, (len(grid) - 1) / 2)
    node_of = {net: node for node, nets in CAP_NETS.items() for net in nets}
    sums = {}
    for r, row in enumerate(grid):
        for c, (top, bottom) in enumerate(row):
            if top == "VSS":
                continue
            for key in ((node_of[top], top, bottom), (node_of[top],)):
                x, y, count = sums.get(key, (0.0, 0.0, 0))
                sums[key] = (x + c - centre[0], y + r - centre[1], count + 1)
    return {key: (px * x / count, py * y / count) for key, (x, y, count) in sums.items()}


def main():
    parser = argparse.ArgumentParser(description="Draw the NIPAF biquads.")
    parser.add_argument("cells", nargs="*", default=list(BIQUADS))
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT, help="folder of the GDS files")
    args = parser.parse_args()
    check_inputs(args.cells)

    for name in args.cells:
        sizes = BIQUADS[name]
        array, grid = cap_array(sizes)
        cell = assemble(array, device_rows(sizes), PORTS)
        path = args.out / f"{name}.gds"
        write_gds(cell, name, path)

        (x0, y0), (x1, y1) = bounding_box(cell)
        print(f"{path}: {name} bounding box ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) um, "
              f"{x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) * 1e-6:.4f} mm2")
        for key, (dx, dy) in sorted(centroids(grid, sizes).items()):
            group = f"node {key[0]}" if len(key) == 1 else f"  {key[1]} over {key[2]}"
            print(f"  {group:<20} centroid offset ({dx:+.2f}, {dy:+.2f}) um")


def bounding_box(shapes):
    x0 = min(r[1] for r in shapes.rects)
    y0 = min(r[2] for r in shapes.rects)
    x1 = max(r[3] for r in shapes.rects)
    y1 = max(r[4] for r in shapes.rects)
    return (x0, y0), (x1, y1)


if __name__ == "__main__":
    main()
