# ------------------------------------------------------------------
# thrum_core.py
# Layout of the OTA core with its common-mode feedback
# ------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------
# w is the unit's total width, so a resize is a change to one line

PAIR    = dict(device="pfet_lvt", w=50,  l=0.75, nf=6)
SOURCE  = dict(device="pfet",     w=48,  l=2,    nf=4)
PCASC   = dict(device="pfet_lvt", w=200, l=1,    nf=20)
NCASC   = dict(device="nfet",     w=64,  l=0.8,  nf=8)
SINK    = dict(device="nfet",     w=24,  l=2.4,  nf=3)
SWITCHN = dict(device="nfet_lvt", w=1,   l=0.15, nf=1)
SWITCHP = dict(device="pfet_lvt", w=1,   l=0.35, nf=1)
PRESETN = dict(device="nfet_lvt", w=2,   l=0.15, nf=1)
PRESETP = dict(device="pfet_lvt", w=2,   l=0.35, nf=1)
HOLDN   = dict(device="nfet_lvt", w=0.42, l=2,  nf=1)
HOLDP   = dict(device="pfet_lvt", w=0.42, l=2,  nf=1)
CLAMP   = dict(device="pfet_lvt", w=20,  l=0.35, nf=10)
CLAMPG  = dict(device="nfet_lvt", w=0.42, l=1,  nf=1)
REPLICA = dict(device="pfet_lvt", w=8,   l=0.35, nf=4)
REPSINK = dict(device="nfet",     w=0.42, l=4,  nf=1)
INVN    = dict(device="nfet",     w=0.5, l=0.15, nf=1)
INVP    = dict(device="pfet",     w=1,   l=0.15, nf=1)
CAP     = 6.9

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# One letter a unit, left to right: A and B are the pair's inp and inn
# units, P and N the two sides, T the tail and D a dummy. Each side's
# units share one centroid. An odd count a side needs the centre dummy.
# Every unit of the pair and of the sinks faces the same way, because a
# unit turned against its row takes its source from another track, and
# the two sides then see different drops on the tail or on vss.

PAIR_ROWS   = ["ABBA", "BAAB"]
SOURCE_ROW  = "TPNTNDPTPNT"
SINK_ROW    = "PNNPNDPPNPN"
SINK_FIFTH  = (4, 6)
DUMMY_FINGERS = 2

# switch columns: n gate, p gate, the nets left to right, n and p units;
# the right half mirrors the left
SWITCHES = [
    ("runb", "run", "outp",    "vcm",     HOLDN,   HOLDP),
    ("p1",   "p1b", "rbp",     "outp",    SWITCHN, SWITCHP),
    ("p2",   "p2b", "rbp",     "vcm",     SWITCHN, SWITCHP),
    ("p1",   "p1b", "rtp",     "vcmfb",   SWITCHN, SWITCHP),
    ("p2",   "p2b", "rtp",     "vbn_ref", SWITCHN, SWITCHP),
    ("runb", "run", "vcmfb",   "vbn_ref", PRESETN, PRESETP),
    ("p2",   "p2b", "vbn_ref", "rtn",     SWITCHN, SWITCHP),
    ("p1",   "p1b", "vcmfb",   "rtn",     SWITCHN, SWITCHP),
    ("p2",   "p2b", "vcm",     "rbn",     SWITCHN, SWITCHP),
    ("p1",   "p1b", "outn",    "rbn",     SWITCHN, SWITCHP),
    ("runb", "run", "vcm",     "outn",    HOLDN,   HOLDP),
]
SWITCH_GAP = 1.13

PORTS_ON_TRACKS = ["vbp", "vbpc", "vbnc", "vbn", "vcmfb_in", "vcm", "vbn_ref", "vcmfb", "p1", "p1b", "p2", "p2b", "run"]

# capacitors left to right: top plate, bottom plate
CAPS = [("rtp", "rbp"), ("vcmfb", "outp"), ("vcmfb", "outn"), ("rtn", "rbn")]

# ------------------------------------------------------------------
# Layers (sky130A.map)
# ------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# ------------------------------------------------------------------
# Dimensions, um
# ------------------------------------------------------------------

GRID      = 0.005
SD        = 0.46   # source or drain column
ENDCAP    = 0.13
BAR_GAP   = 0.25   # diffusion to gate bar
BAR       = 0.35
STRIP     = 0.32   # first-metal column
TRACK     = 0.5    # second-metal track
PITCH     = 0.8
UNIT_GAP  = 0.8
RISER     = 0.6    # third-metal riser
RAIL      = 2.0
SUPPLY    = 4.0    # rail of the OTA's supply current
RING      = 0.6
IMPLANT   = 0.13
WELL      = 0.4
CAP_GAP   = 2.4
REACH     = 15.0   # farthest track a column looks for
SPLIT_GAP = 0.4


def snap(value):
    return round(value / GRID) * GRID


def finger(spec):
    return snap(spec["w"] / spec["nf"])


def unit_width(spec):
    return spec["nf"] * (spec["l"] + SD) + SD


def end(spec):
    """An end dummy: the unit's finger, fewer of them."""
    return dict(spec, w=spec["w"] / spec["nf"] * DUMMY_FINGERS, nf=DUMMY_FINGERS)


def dummy(spec, net):
    """A dummy unit, every terminal on one net."""
    return (spec, net, net, net, True)


class Track:
    """A second-metal track, drawn once over the span that its cuts use."""

    def __init__(self, net, y, left, right, serves, rail=False, height=TRACK):
        self.net, self.y, self.left, self.right, self.serves, self.rail = net, y, left, right, serves, rail
        self.height = height
        self.used = []
        self.cuts = []


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.tracks = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=0.0):
        """Square cuts centred in the box less its margin."""
        x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
        columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    # ------------------------------------------------------------------
    # Tracks, rails and risers
    # ------------------------------------------------------------------

    def channel(self, nets, top, x1, x2):
        """Second-metal tracks from top down; returns the y below the last one.

        The tracks before a "|" serve the row above the channel and those after it the row below;
        without a "|", or with a leading "=", a track serves both. An empty name leaves a space. A
        pair of nets shares one track, the first on the left half and the second on the right.
        """
        split = nets.index("|") if "|" in nets else None
        y = top - 0.3 - TRACK / 2
        for index, net in enumerate(nets):
            if net == "|":
                continue
            if net == "":
                y -= SPLIT_GAP
                continue
            serves = {-1, 1} if split is None else ({1} if index < split else {-1})
            if isinstance(net, str) and net.startswith("="):
                net, serves = net[1:], {-1, 1}
            if isinstance(net, tuple):
                self.tracks.append(Track(net[0], y, x1, -SPLIT_GAP, serves))
                self.tracks.append(Track(net[1], y, SPLIT_GAP, x2, serves))
            else:
                self.tracks.append(Track(net, y, x1, x2, serves))
            y -= PITCH
        return y + PITCH - TRACK / 2 - 0.3

    def rail(self, net, y1, y2, x1, x2, kind):
        """A supply rail: a tap stripe under first and second metal."""
        self.tap(x1, y1, x2, y2, kind)
        self.box("m2", x1, y1, x2, y2)
        self.cuts("via", x1, y1, x2, y2, 0.15, 0.17, 0.1)
        self.tracks.append(Track(net, (y1 + y2) / 2, x1, x2, {-1, 1}, rail=True, height=y2 - y1))

    def tap(self, x1, y1, x2, y2, kind, contacts=None, metal=True):
        """A tap stripe with its contacts up to first metal; an n tap belongs in a well."""
        self.box("tap", x1, y1, x2, y2)
        self.box("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        self.box("li", x1, y1, x2, y2)
        cx1, cy1, cx2, cy2 = contacts or (x1, y1, x2, y2)
        self.cuts("licon", cx1, cy1, cx2, cy2, 0.17, 0.17, 0.12)
        if metal:
            self.box("m1", x1, y1, x2, y2)
            self.cuts("mcon", cx1, cy1, cx2, cy2, 0.17, 0.19, 0.1)

    def side(self, x, y1, y2, kind, inner):
        """A vertical side of a guard ring between two rails, contacted over its inner part."""
        self.tap(x - RING / 2, y1, x + RING / 2, y2, kind, (x - RING / 2, inner[0], x + RING / 2, inner[1]))

    def well_tap(self, y, x1, x2, kind):
        """A tap stripe in local interconnect alone, under a channel, so that its columns pass over it."""
        self.tap(x1, y - RING / 2, x2, y + RING / 2, kind, metal=False)

    def riser(self, net, x, y1, y2):
        """A third-metal riser with a cut to every track of its net that it crosses."""
        y1, y2 = sorted((y1, y2))
        self.box("m3", x - RISER / 2, y1, x + RISER / 2, y2)
        for track in self.tracks:
            if track.net == net and y1 <= track.y <= y2 and track.left + 0.3 <= x <= track.right - 0.3:
                self.via2(x, track.y)
                track.used.append(x)

    def strap(self, net, x1, x2, y1, y2):
        """A wide third-metal supply strap with arrays of cuts onto the rails of its net."""
        self.box("m3", x1, y1, x2, y2)
        for track in self.tracks:
            if track.rail and track.net == net and y1 <= track.y <= y2 and track.left <= x1 and x2 <= track.right:
                self.cuts("via2", x1, track.y - RAIL / 2, x2, track.y + RAIL / 2, 0.2, 0.2, 0.1)

    def rail_strap(self, net, x1, x2, crossings=()):
        """Third metal along a rail of net, cut onto it, with gaps where risers cross it."""
        rail = next(track for track in self.tracks if track.rail and track.net == net and track.left <= x1 and x2 <= track.right)
        y1, y2 = rail.y - rail.height / 2 + 0.5, rail.y + rail.height / 2 - 0.5
        edges = [x1]
        for x in sorted(crossings):
            edges += [x - RISER / 2 - 0.5, x + RISER / 2 + 0.5]
        edges.append(x2)
        for left, right in zip(edges[::2], edges[1::2]):
            self.box("m3", left, y1, right, y2)
            self.cuts("via2", left, y1, right, y2, 0.2, 0.2, 0.1)

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def nearest(self, net, x, y, side, reach=REACH):
        """The nearest track of net that passes x and serves a row at y from above (side 1) or below
        (side -1), within reach."""
        found = [track for track in self.tracks if track.net == net and track.left <= x <= track.right
                 and 0 < (track.y - y) * side < reach and -side in track.serves]
        return min(found, key=lambda track: abs(track.y - y)) if found else None

    def strip(self, x, y1, y2, track):
        """A first-metal column over y1..y2 that runs on to the track, with a cut onto it."""
        self.box("m1", x - STRIP / 2, min(y1, track.y - TRACK / 2), x + STRIP / 2, max(y2, track.y + TRACK / 2))
        # an n and a p column of one switch overlap on their common track and share its cut
        if not track.rail and not any(abs(x - cut) < STRIP for cut in track.cuts):
            self.via1(x, track.y)
            track.cuts.append(x)
            track.used.append(x)

    def finish(self):
        """Second metal of every track over the span of its cuts."""
        for track in self.tracks:
            if track.used and not track.rail:
                self.box("m2", min(track.used) - 0.45, track.y - TRACK / 2, max(track.used) + 0.45, track.y + TRACK / 2)

    # ------------------------------------------------------------------
    # Transistor unit
    # ------------------------------------------------------------------

    def mos(self, spec, x, edge, flip, gate, nets, dummy=False):
        """A finger array from x, its gate bar beyond the diffusion edge at y = edge (below it if flip).

        nets names the source and drain columns left to right. Each column runs in first metal to
        the nearest track of its net, away from the bar where there is one. The gate is contacted
        over the columns that leave away from the bar, and runs to its track on the bar side; a
        dummy's gate is tied to its first column in local interconnect.
        """
        fingers = len(nets) - 1
        length, pitch = spec["l"], spec["l"] + SD
        width = fingers * pitch + SD
        side = -1 if flip else 1
        far = edge - side * finger(spec)
        bottom, top = min(edge, far), max(edge, far)
        middle = (bottom + top) / 2
        bar = edge + side * (BAR_GAP + BAR / 2)
        columns = [x + SD / 2 + index * pitch for index in range(fingers + 1)]
        lefts = [x + SD + index * pitch for index in range(fingers)]

        self.box("diff", x, bottom, x + width, top)
        self.box("psdm" if spec["device"].startswith("p") else "nsdm",
                 x - IMPLANT, bottom - IMPLANT, x + width + IMPLANT, top + IMPLANT)
        for left in lefts:
            self.box("poly", left, far - side * ENDCAP, left + length, bar)

        # source and drain columns
        count = max(1, int((top - bottom - 0.2 - 0.17) / 0.34 + 1e-6) + 1)
        span = 0.17 + (count - 1) * 0.34
        li_low, li_high = middle - span / 2 - 0.08, middle + span / 2 + 0.08
        free = []
        for column, net in zip(columns, nets):
            self.cuts("licon", column - 0.085, middle - span / 2, column + 0.085, middle + span / 2, 0.17, 0.17)
            self.box("li", column - 0.085, li_low, column + 0.085, li_high)
            self.cuts("mcon", column - 0.085, li_low, column + 0.085, li_high, 0.17, 0.19, 0.02)
            target = self.nearest(net, column, middle, -side)
            if target is None:
                target = self.nearest(net, column, middle, side)
            else:
                free.append(column)
            if target is None:
                raise ValueError(f"no track of {net} near the column at x = {column:.3f}")
            self.strip(column, li_low - 0.04, li_high + 0.04, target)

        # gate bar, contacted over the free columns
        contacts = columns[:1] if dummy else free
        if not contacts:
            raise ValueError(f"no column is free for the gate contact of the unit at x = {x:.3f}")
        self.box("poly", min(lefts[0], contacts[0] - 0.165), bar - BAR / 2,
                 max(lefts[-1] + length, contacts[-1] + 0.165), bar + BAR / 2)
        self.box("npc", contacts[0] - 0.185, bar - 0.185, contacts[-1] + 0.185, bar + 0.185)
        for column in contacts:
            self.box("licon", column - 0.085, bar - 0.085, column + 0.085, bar + 0.085)
            self.box("li", column - 0.165, bar - 0.165, column + 0.165, bar + 0.165)
            if dummy:
                self.box("li", column - 0.085, edge - side * 0.2, column + 0.085, bar)
            else:
                self.box("mcon", column - 0.085, bar - 0.085, column + 0.085, bar + 0.085)
                target = self.nearest(gate, column, bar, side)
                if target is None:
                    raise ValueError(f"no track of {gate} near the gate at x = {column:.3f}")
                self.strip(column, bar - 0.145, bar + 0.145, target)
        return width

    def row(self, units, edge, flip, gap=UNIT_GAP, start=None):
        """Units as (spec, gate, source, drain, dummy) side by side, centred on x = 0 unless start
        is given, under one threshold layer."""
        widths = [unit_width(spec) for spec, *_ in units]
        x = snap(-(sum(widths) + gap * (len(units) - 1)) / 2) if start is None else start
        placed = []
        for (spec, gate, source, drain, dummy), width in zip(units, widths):
            nets = [source if index % 2 == 0 else drain for index in range(spec["nf"] + 1)]
            self.mos(spec, x, edge, flip, gate, nets, dummy)
            placed.append((x, x + width))
            x = snap(x + width + gap)
        spec = units[0][0]
        if spec["device"].endswith("lvt"):
            far = edge - (-1 if flip else 1) * max(finger(unit[0]) for unit in units)
            self.box("lvtn", placed[0][0] - 0.3, min(edge, far) - 0.3, placed[-1][1] + 0.3, max(edge, far) + 0.3)

    # ------------------------------------------------------------------
    # MIM capacitor
    # ------------------------------------------------------------------

    def mim(self, x, y, top_net, bottom_net, mirror=False):
        """A cap_mim_m3_1 unit from x, y; its plates rise to their tracks above, the bottom in
        third metal on the outer side and the top in fourth metal on the inner one."""
        self.box("capm", x, y, x + CAP, y + CAP)
        self.box("m3", x - 0.3, y - 0.3, x + CAP + 0.3, y + CAP + 0.3)
        self.cuts("via3", x, y, x + CAP, y + CAP, 0.2, 0.6, 0.3)
        self.box("m4", x, y, x + CAP, y + CAP)
        outer, inner = (x + CAP - 1.0, x + 1.0) if mirror else (x + 1.0, x + CAP - 1.0)
        low = self.nearest(bottom_net, outer, y + CAP, 1, 3 * REACH)
        self.box("m3", outer - 0.5, y + CAP, outer + 0.5, low.y + 0.3)
        self.via2(outer, low.y)
        low.used.append(outer)
        high = self.nearest(top_net, inner, y + CAP, 1, 3 * REACH)
        self.box("m4", inner - 0.5, y + CAP - 1, inner + 0.5, high.y + 0.3)
        self.box("via3", inner - 0.1, high.y - 0.1, inner + 0.1, high.y + 0.1)
        landing = inner + (0.45 if mirror else -0.45)
        self.box("m3", min(inner, landing) - 0.25, high.y - 0.2, max(inner, landing) + 0.25, high.y + 0.2)
        self.via2(landing, high.y)
        high.used.append(landing)


# ------------------------------------------------------------------
# Core
# ------------------------------------------------------------------

def source_units():
    drain = {"T": "tail", "P": "tp", "N": "tn"}
    units = [dummy(end(SOURCE), "vdd")]
    for letter in SOURCE_ROW:
        if letter == "D":
            units.append(dummy(SOURCE, "vdd"))
        else:
            units.append((SOURCE, "vbp", "vdd", drain[letter], False))
    return units + [dummy(end(SOURCE), "vdd")]


def pair_units(pattern):
    nets = {"A": ("inp", "fn"), "B": ("inn", "fp")}
    return [dummy(end(PAIR), "tail")] + \
        [(PAIR, nets[letter][0], "tail", nets[letter][1], False) for letter in pattern] + \
        [dummy(end(PAIR), "tail")]


def sink_units():
    units = [dummy(end(SINK), "vss")]
    for index, letter in enumerate(SINK_ROW):
        if letter == "D":
            units.append(dummy(SINK, "vss"))
        else:
            gate = "vcmfb_in" if index in SINK_FIFTH else "vbn"
            units.append((SINK, gate, "vss", "fp" if letter == "P" else "fn", False))
    return units + [dummy(end(SINK), "vss")]


def cascode_units(spec, gate, sources):
    return [dummy(end(spec), sources[0]), (spec, gate, sources[0], "outp", False),
            (spec, gate, sources[1], "outn", False), dummy(end(spec), sources[1])]


def width_of(units):
    return sum(unit_width(spec) for spec, *_ in units) + UNIT_GAP * (len(units) - 1)


def build():
    drawing = Drawing("thrum_core")
    half = snap(max(width_of(source_units()), width_of(sink_units())) / 2 + 1.0)
    ring = half + 1.2
    outer = ring + 3.2
    gap = BAR_GAP + BAR + 0.35
    pcasc_half = width_of(cascode_units(PCASC, "vbpc", ("tp", "tn"))) / 2
    step = CAP + 0.6 + CAP_GAP
    caps_half = (len(CAPS) * step - CAP_GAP) / 2
    # the inverter, the clamp gate's switches and the outn clamp sit right of the columns
    switch_extra = 3 * unit_width(INVP) + unit_width(CLAMPG) + unit_width(CLAMP) + 4 * 0.8
    widths = [max(unit_width(nspec), unit_width(pspec)) for *_, nspec, pspec in SWITCHES]
    column_x = [sum(widths[:index]) + index * SWITCH_GAP for index in range(len(widths))]
    columns_width = sum(widths) + len(widths) * SWITCH_GAP
    switch_half = snap(max(columns_width / 2 + switch_extra + 4.0, caps_half + 3.0))
    taps = {"n": [], "p": []}

    def channel(nets, top, kind=None, span=half):
        bottom = drawing.channel(nets, top, -span, span)
        if kind:
            taps[kind].append((top + bottom) / 2)
        return bottom

    # ------------------------------------------------------------------
    # PMOS half, top down
    # ------------------------------------------------------------------
    # a flipped row's edge is the bottom of its diffusion, an upright row's the top

    vdd_rail = (-SUPPLY, 0.0)
    drawing.rail("vdd", *vdd_rail, -outer, outer, "n")
    source_edge = vdd_rail[0] - 0.8 - finger(SOURCE)
    # the tail track runs between the two top-source tracks, so it couples to both alike
    y = channel(["vbp", "tp", "tail", "tn", "", "|", ("tp", "tn")], source_edge - gap, "n")
    pcasc_edge = y - 0.8 - finger(PCASC)
    pcasc_bottom = pcasc_edge - gap
    y = channel(["vbpc", ("outp", "outn"), "", "|", "fp", "inp", "inn", "fn"], pcasc_bottom, "n")
    pair_tops = [y - gap]
    y = channel(["tail", "|", "fp", "inp", "inn", "fn"], pair_tops[0] - finger(PAIR) - gap, "n")
    pair_tops.append(y - gap)
    y = channel(["tail", "|"], pair_tops[1] - finger(PAIR) - gap)
    ring_n = (y - 0.6 - RING, y - 0.6)
    drawing.rail("vdd", *ring_n, -ring - RING / 2, ring + RING / 2, "n")

    # ------------------------------------------------------------------
    # NMOS half
    # ------------------------------------------------------------------

    ring_p = (ring_n[0] - 2.0 - RING, ring_n[0] - 2.0)
    drawing.rail("vss", *ring_p, -ring - RING / 2, ring + RING / 2, "p")
    ncasc_edge = channel(["|", ("outp", "outn"), "vbnc"], ring_p[0] - 0.6) - gap
    sink_channel = ncasc_edge - finger(NCASC) - 0.8
    sink_top = channel([("fp", "fn"), "", "|", "vcmfb_in", "vbn"], sink_channel, "p") - gap
    y = channel(["fp", "fn", "|"], sink_top - finger(SINK) - gap)
    vss_rail = (y - SUPPLY, y)
    drawing.rail("vss", *vss_rail, -outer, outer, "p")

    # ------------------------------------------------------------------
    # CMFB: switches, then capacitors
    # ------------------------------------------------------------------

    switchn_edge = channel(["|", "run", "runb", "p2", "p1", "vcm"], vss_rail[0], span=switch_half) - gap
    switch_mid = channel([("rbp", "rbn"), ("rtp", "rtn"), ("outp", "outn"), "vcm", "vcmfb", "vbn_ref", "runb",
                          "clampg", "vss", "clampref"],
                         switchn_edge - finger(PRESETN) - 0.8)
    switchp_edge = switch_mid - 0.8 - finger(PRESETP)
    switch_taps = {"p": switchn_edge - finger(PRESETN) - 2.0, "n": switch_mid + 1.2}
    y = channel(["p1b", "p2b", "run", "runb", "clampg", "clampref", "|"], switchp_edge - gap, span=switch_half)
    cmfb_vdd = (y - 0.6 - RAIL, y - 0.6)
    drawing.rail("vdd", *cmfb_vdd, -outer, outer, "n")
    cap_top = cmfb_vdd[0] - 2.5

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    drawing.row(source_units(), source_edge, True)
    drawing.row(cascode_units(PCASC, "vbpc", ("tp", "tn")), pcasc_edge, True)
    for pattern, top in zip(PAIR_ROWS, pair_tops):
        drawing.row(pair_units(pattern), top, False)
    drawing.row(cascode_units(NCASC, "vbnc", ("fp", "fn")), ncasc_edge, False)
    drawing.row(sink_units(), sink_top, False)

    start = -columns_width / 2
    for index, (ngate, pgate, first, second, nspec, pspec) in enumerate(SWITCHES):
        x = snap(start + column_x[index])
        drawing.row([(nspec, ngate, first, second, False)], switchn_edge, False, start=x)
        drawing.row([(pspec, pgate, first, second, False)], switchp_edge, True, start=x)
    x = snap(start + columns_width + 0.8)
    drawing.row([(INVN, "run", "vss", "runb", False)], switchn_edge, False, start=x)
    drawing.row([(INVP, "run", "vdd", "runb", False)], switchp_edge, True, start=x)

    # output clamps and their gate, on the replica while run is low and at vdd while it is high
    x = snap(x + unit_width(INVP) + 0.8)
    drawing.row([(CLAMPG, "runb", "clampg", "clampref", False)], switchn_edge, False, start=x)
    x = snap(x + unit_width(CLAMPG) + 0.8)
    drawing.row([(INVP, "runb", "vdd", "clampg", False)], switchp_edge, True, start=x)
    x = snap(x + unit_width(INVP) + 0.8)
    drawing.row([(CLAMP, "clampg", "outn", "vss", False)], switchp_edge, True, start=x)
    x = snap(start - 1.2 - unit_width(CLAMP))
    drawing.row([(CLAMP, "clampg", "outp", "vss", False)], switchp_edge, True, start=x)

    # clamp replica and its sink, left of the outp clamp with no column above or below theirs
    x = snap(x - 1.2 - unit_width(REPLICA))
    drawing.row([(REPLICA, "clampref", "vcm", "clampref", False)], switchp_edge, True, start=x)
    x = snap(x - 1.0 - unit_width(REPSINK))
    drawing.row([(REPSINK, "vcm", "vss", "clampref", False)], switchn_edge, False, start=x)

    for index, (top_net, bottom_net) in enumerate(CAPS):
        drawing.mim(snap(-caps_half + 0.3 + index * step), snap(cap_top - CAP), top_net, bottom_net,
                    mirror=index >= len(CAPS) / 2)

    # ------------------------------------------------------------------
    # Wells, ring sides and well taps
    # ------------------------------------------------------------------

    drawing.box("nwell", -outer - WELL, ring_n[0] - WELL, outer + WELL, WELL)
    drawing.box("nwell", -outer - WELL, cmfb_vdd[0] - WELL, outer + WELL, (switch_taps["p"] + switch_taps["n"]) / 2)
    for x in (-ring, ring):
        drawing.side(x, ring_n[0], vdd_rail[1], "n", (ring_n[1] + 0.4, vdd_rail[0] - 0.4))
        drawing.side(x, vss_rail[0], ring_p[1], "p", (vss_rail[1] + 0.4, ring_p[0] - 0.4))
    for kind, levels in taps.items():
        for y in levels:
            drawing.well_tap(y, -ring, ring, kind)

    # the switches' rings close through taps under their shared channel
    switch_side = switch_half + 0.8
    for x in (-switch_side, switch_side):
        drawing.side(x, switch_taps["p"] - RING / 2, vss_rail[1], "p", (switch_taps["p"] + RING / 2 + 0.4, vss_rail[0] - 0.4))
        drawing.side(x, cmfb_vdd[0], switch_taps["n"] + RING / 2, "n", (cmfb_vdd[1] + 0.4, switch_taps["n"] - RING / 2 - 0.4))
    for kind, y in switch_taps.items():
        drawing.well_tap(y, -switch_side, switch_side, kind)

    # ------------------------------------------------------------------
    # Risers
    # ------------------------------------------------------------------
    # each net of a side keeps to that side; the tail and supplies take both

    tail_x = snap(pcasc_half + 1.5)
    x = {"out": tail_x + 2.0, "f": tail_x + 4.0, "in": tail_x + 6.0, "t": tail_x + 8.0, "bias": tail_x + 10.0}
    for sign in (-1, 1):
        drawing.riser("tail", sign * tail_x, source_edge, ring_n[1])
        drawing.riser("vbn", sign * x["t"], sink_channel, vss_rail[1])
        drawing.riser("vcmfb_in", sign * x["bias"], sink_channel, vss_rail[1])
    for sign, (out, fold, gate, top) in ((-1, ("outp", "fp", "inp", "tp")), (1, ("outn", "fn", "inn", "tn"))):
        drawing.riser(out, sign * x["out"], pcasc_bottom, switch_mid)
        drawing.riser(fold, sign * x["f"], pcasc_bottom, vss_rail[1])
        drawing.riser(gate, sign * x["in"], pcasc_bottom, ring_n[1])
        for offset in (half - 1.0, x["t"]):
            drawing.riser(top, sign * offset, source_edge, pcasc_edge + finger(PCASC))
    drawing.riser("run", switch_half - 1.0, vss_rail[0], cmfb_vdd[1])
    drawing.riser("runb", switch_half - 2.0, vss_rail[0], cmfb_vdd[1])
    drawing.riser("vss", -(switch_half - 1.0), switch_mid, vss_rail[1])
    drawing.riser("clampg", switch_half - 3.0, cmfb_vdd[1], switch_mid + 3.0)
    drawing.riser("vcm", -(switch_half - 2.0), vss_rail[0], switch_mid)
    drawing.riser("clampref", -(switch_half - 3.0), cmfb_vdd[1], switch_mid + 3.0)
    drawing.strap("vdd", -outer, -outer + RAIL, cmfb_vdd[0], vdd_rail[1])
    drawing.strap("vdd", outer - RAIL, outer, cmfb_vdd[0], vdd_rail[1])

    # the supply current reaches the two sides along third metal as well
    span = outer - RAIL - 0.5
    drawing.rail_strap("vdd", -span, span)
    # the vss riser of the switches lands with its own cut, so the strap leaves it room
    drawing.rail_strap("vss", -span, span, (-x["out"], x["out"], -(switch_half - 1.0)))

    # ------------------------------------------------------------------
    # Port labels
    # ------------------------------------------------------------------

    drawing.finish()
    labelled = set()
    for track in drawing.tracks:
        if track.net in PORTS_ON_TRACKS and track.used and track.net not in labelled:
            drawing.label("m2", track.net, min(track.used) - 0.3, track.y)
            labelled.add(track.net)
    for name, sign, key in (("inp", -1, "in"), ("inn", 1, "in"), ("outp", -1, "out"), ("outn", 1, "out")):
        drawing.label("m3", name, sign * x[key], pcasc_bottom - 0.2)
    drawing.label("m1", "vdd", -outer + 3.0, -SUPPLY / 2)
    drawing.label("m1", "vss", -outer + 3.0, (vss_rail[0] + vss_rail[1]) / 2)
    return drawing


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/thrum_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = build()
    drawing.layout.write(str(out))
    box = drawing.cell.dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
