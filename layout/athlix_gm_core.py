#!/usr/bin/env python3
# athlix_gm_core layout

import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = "build/gds/athlix_gm_core.gds"
TOP = "athlix_gm_core"
PORTS = "inp inn outp outn cmc vbn vbnc vbp vbpc vsqa vsqb pre en vdd vss".split()

# Devices: model, terminals as in the schematic, size in um, and how a MOS is split:
# parallel units of equal fingers. Resistors are drawn as series segments of at most
# SEGMENT um, capacitors as one cmim each.
DEVICES = {
    # name    model  terminals               w      l   units fingers
    "xta":  ("n", "sa vbn vss vss",         10,     5,   10,  1),
    "xtb":  ("n", "sb vbn vss vss",         10,     5,   10,  1),
    "xp1a": ("n", "g1a inn sa vss",         20,   106,    4,  1),
    "xp2a": ("n", "g2a inp sa vss",         20,   106,    4,  1),
    "xp1b": ("n", "g1b inp sb vss",         20,   106,    4,  1),
    "xp2b": ("n", "g2b inn sb vss",         20,   106,    4,  1),
    "xd1a": ("p", "g1a g1a pa pa",          66,    15,    2,  1),
    "xd2a": ("p", "g2a g2a pa pa",          66,    15,    2,  1),
    "xd1b": ("p", "g1b g1b pb pb",          66,    15,    2,  1),
    "xd2b": ("p", "g2b g2b pb pb",          66,    15,    2,  1),
    "xc1a": ("p", "sp g1a pa pa",           66,    15,    2,  1),
    "xc2a": ("p", "sn g2a pa pa",           66,    15,    2,  1),
    "xc1b": ("p", "sp g1b pb pb",           66,    15,    2,  1),
    "xc2b": ("p", "sn g2b pb pb",           66,    15,    2,  1),
    "xs1a": ("p", "sn g1a vdd vdd",         66,    15,    2,  1),
    "xs2a": ("p", "sp g2a vdd vdd",         66,    15,    2,  1),
    "xs1b": ("p", "sn g1b vdd vdd",         66,    15,    2,  1),
    "xs2b": ("p", "sp g2b vdd vdd",         66,    15,    2,  1),
    "xkp":  ("p", "outp vbpc sp vdd",      200,     1,    1, 20),
    "xkn":  ("p", "outn vbpc sn vdd",      200,     1,    1, 20),
    "xbsp": ("p", "bs vbp vdd vdd",         16,     5,    1,  2),
    "xbsn": ("n", "bs bs bsd vss",           4,     5,    1,  1),
    "xbsr": ("r", "bsd vss vss",             1,   200),
    "xbcp": ("p", "bc vbp vdd vdd",         16,     5,    1,  2),
    "xbcn": ("n", "bc bc bcd vss",           1,     5,    1,  1),
    "xbcr": ("r", "bcd vss vss",             1,   200),
    "xfp":  ("n", "fp bs dp vss",           20,     5,    1,  4),
    "xfn":  ("n", "fn bs dn vss",           20,     5,    1,  4),
    "xrdp": ("r", "dp vss vss",              1,    40),
    "xrdn": ("r", "dn vss vss",              1,    40),
    "xqp":  ("n", "fp cmc dqp vss",         20,     5,    1,  4),
    "xqn":  ("n", "fn cmc dqn vss",         20,     5,    1,  4),
    "xrqp": ("r", "dqp vss vss",             1,    80),
    "xrqn": ("r", "dqn vss vss",             1,    80),
    "xhp":  ("n", "outp bc fp vss",         60,     1,    1,  6),
    "xhn":  ("n", "outn bc fn vss",         60,     1,    1,  6),
    "xccp": ("c", "outp ccp",               24,    24),
    "xrzp": ("r", "ccp cmc vss",             1,   120),
    "xccn": ("c", "outn ccn",               24,    24),
    "xrzn": ("r", "ccn cmc vss",             1,   120),
    "xipn": ("n", "preb pre vss vss",      0.5,   0.5,    1,  1),
    "xipp": ("p", "preb pre vdd vdd",        1,   0.5,    1,  1),
    "xwa1": ("p", "g1a preb vsqa vdd",       8,   0.5,    1,  1),
    "xwa2": ("p", "g2a preb vsqa vdd",       8,   0.5,    1,  1),
    "xwb1": ("p", "g1b preb vsqb vdd",       8,   0.5,    1,  1),
    "xwb2": ("p", "g2b preb vsqb vdd",       8,   0.5,    1,  1),
    "xwo":  ("n", "outp pre outn vss",       4,   0.5,    1,  1),
    "xien": ("n", "enb en vss vss",        0.5,   0.5,    1,  1),
    "xiep": ("p", "enb en vdd vdd",          1,   0.5,    1,  1),
    "xpfp": ("n", "fp enb vss vss",        0.5,   0.5,    1,  1),
    "xpfn": ("n", "fn enb vss vss",        0.5,   0.5,    1,  1),
    "xusa": ("p", "sa en vdd vdd",             0.5,   0.5,    1,  1),
    "xusb": ("p", "sb en vdd vdd",             0.5,   0.5,    1,  1),
    "xug1a": ("p", "g1a en vdd vdd",            0.5,   0.5,    1,  1),
    "xug2a": ("p", "g2a en vdd vdd",            0.5,   0.5,    1,  1),
    "xug1b": ("p", "g1b en vdd vdd",            0.5,   0.5,    1,  1),
    "xug2b": ("p", "g2b en vdd vdd",            0.5,   0.5,    1,  1),
    "xusp": ("p", "sp en vdd vdd",             0.5,   0.5,    1,  1),
    "xusn": ("p", "sn en vdd vdd",             0.5,   0.5,    1,  1),
    "xdbs": ("n", "bs enb vss vss",        0.5,   0.5,    1,  1),
    "xdbc": ("n", "bc enb vss vss",        0.5,   0.5,    1,  1),
    "xra":  ("r", "vdd pa vdd",              1,    32),
    "xrb":  ("r", "vdd pb vdd",              1,  21.5),
}
SEGMENT = 20.0

# Rows from left to right; "-" is a dummy of its neighbour's size, tied to the row's rail
ROWS = {
    "pair_upper": ["-", "xp1a", "xp2a", "xp2a", "xp1a", "xp1b", "xp2b", "xp2b", "xp1b", "-"],
    "pair_lower": ["-", "xp1b", "xp2b", "xp2b", "xp1b", "xp1a", "xp2a", "xp2a", "xp1a", "-"],
    "tail_upper": ["-"] + [("xta", "xtb")[c == "B"] for c in "ABBAABBAAB"] + ["-"],
    "tail_lower": ["-"] + [("xta", "xtb")[c == "B"] for c in "BAABBAABBA"] + ["-"],
    "sink": ["-", "xfp", "xqp", "xhp", "xhn", "xqn", "xfn", "-"],
    "switch": ["-", "xbsn", "xbcn", "xwo", "xipn", "xien", "xpfp", "xpfn", "xdbs", "xdbc", "-"],
    "root_a": ["-", "xs1a", "xd1a", "xc1a", "xc2a", "xd2a", "xs2a", "xs2a", "xd2a", "xc2a",
               "xc1a", "xd1a", "xs1a", "-"],
    "root_b": ["-", "xs1b", "xd1b", "xc1b", "xc2b", "xd2b", "xs2b", "xs2b", "xd2b", "xc2b",
               "xc1b", "xd1b", "xs1b", "-"],
    "cascode": ["-", "xkp", "xbsp", "xwa1", "xwa2", "xipp", "xiep", "xwb1", "xwb2", "xbcp",
                "xkn", "xusa", "xusb", "xug1a", "xug2a", "xug1b", "xug2b", "xusp", "xusn", "-"],
    "resistor": ["-", "xbsr", "xbcr", "xrdp", "xrqp", "xrzp", "xrzn", "xrqn", "xrdn", "-"],
    "shift": ["-", "xra", "xrb", "xrb", "xra", "-"],
}
ROTATED = {"pair_upper", "pair_lower"}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "m4pin": (50, 2), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}

# Routing pitch: M2 drops, M3 tracks below each row, M4 trunks at the right
TRACK = 0.7
TRUNK = 0.8
CHANNEL_TOP = -2.6
ROW_GAP = 2.5

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x0, y0, x1, y1, trans=None):
    shape = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    if trans is not None:
        shape = trans * shape
    cell.shapes(layer[name]).insert(shape)


def square(cell, name, x, y, half, trans=None):
    rect(cell, name, x - half, y - half, x + half, y + half, trans)


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=lambda b: b.left)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def um(value):
    return f"{value:g}u"


def segments(length):
    count = max(1, math.ceil(length / SEGMENT - 1e-9))
    return count, length / count


class Row:
    """Devices in a line over their taps, each pin dropped on M2 to an M3 track below."""

    def __init__(self, name):
        self.cell = layout.create_cell(f"{TOP}_{name}")
        self.x = 1.0
        self.pins = []
        self.wells = []
        self.jumpers = []
        self.resistor_ends = {}
        self.columns = []

    def well(self, kind, net):
        if self.wells and tuple(self.wells[-1][:2]) == (kind, net):
            return
        if self.wells:
            self.x += 4.0
        self.wells.append([kind, net, self.x, self.x])

    def mos(self, name, rotate=False, dummy=None):
        model, terminals, w, length, units, fingers = DEVICES[name]
        drain, gate, source, bulk = [dummy] * 4 if dummy else terminals.split()
        self.well("n" if model == "n" else "p", bulk)
        width = w / units
        cell = pcell("nmosHV" if model == "n" else "pmosHV", w=um(width), l=um(length),
                     ng=fingers)
        active = boxes(cell, "activ")[0]
        finger = width / fingers
        if rotate:
            trans = db.DCplxTrans(1, 270, False, db.DVector(self.x, active.right))
        else:
            trans = db.DCplxTrans(db.DVector(self.x, 0))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

        # Tap each source and drain strip
        for index, strip in enumerate(boxes(cell, "m1")):
            x = strip.center().x
            y = finger * (0.7 if index == 0 else 0.3) if rotate else 0.145
            rect(self.cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, trans)
            self.pin(source if index % 2 == 0 else drain, trans * db.DPoint(x, y))

        # Contact each gate above the channel
        for poly in boxes(cell, "poly"):
            x = poly.right - 0.6 if rotate else poly.center().x
            half = 0.25 if rotate else poly.width() / 2
            rect(self.cell, "poly", x - half, finger, x + half, finger + 0.55, trans)
            square(self.cell, "cont", x, finger + 0.34, 0.08, trans)
            rect(self.cell, "m1", x - 0.15, finger + 0.19, x + 0.15, finger + 0.53, trans)
            self.pin(gate, trans * db.DPoint(x, finger + 0.36))

        extent = trans * active
        self.wells[-1][3] = extent.right
        self.x = extent.right + (1.2 if rotate else 0.8 if model == "p" else 0.6)

    def tie_column(self):
        """Leave room for a substrate tie running the row's height beside the next device."""
        self.columns.append(self.x + 0.4)
        self.x += 2.2

    def resistor(self, name, index, length, dummy=None):
        terminals, w = DEVICES[name][1:3]
        bulk = dummy or terminals.split()[2]
        self.well("r" if bulk == "vss" else "p", bulk)
        cell = pcell("rppd", w=um(w), l=um(snap(length)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(db.DVector(self.x, 0))))
        bottom, top = -0.28, length + 0.28
        if dummy:
            self.pin(dummy, db.DPoint(self.x + 0.25, bottom))
            self.pin(dummy, db.DPoint(self.x + 0.75, top))
        else:
            self.resistor_ends.setdefault(name, []).append((index, self.x, bottom, top))
        self.wells[-1][3] = self.x + w
        self.x += w + 1.0

    def chain(self, name):
        """Join a resistor's segments in series, by M1 where they are neighbours."""
        ends = sorted(self.resistor_ends[name])
        first, second = DEVICES[name][1].split()[:2]
        nodes = [first] + [f"{name}_{k}" for k in range(1, len(ends))] + [second]
        for k, (index, x, bottom, top) in enumerate(ends):
            for node, y, near in ((nodes[k], bottom if k % 2 == 0 else top, k - 1),
                                  (nodes[k + 1], top if k % 2 == 0 else bottom, k + 1)):
                neighbour = ends[near] if 0 <= near < len(ends) else None
                if neighbour and abs(neighbour[1] - x) < 2.5 and node not in (first, second):
                    if near > k:
                        self.jumpers.append((x, neighbour[1], y))
                    continue
                self.pin(node, db.DPoint(x + (0.25 if y < 0 else 0.75), y))

    def pin(self, net, point):
        self.pins.append((net, snap(point.x), snap(point.y)))

    def finish(self):
        # Join neighbouring resistor segments
        for x0, x1, y in self.jumpers:
            rect(self.cell, "m1", x0 + 0.02, y - 0.15, x1 + 0.98, y + 0.15)

        # Tap every well segment along its bottom, and a tall one along its top too
        height = self.cell.dbbox().top
        for x in self.columns:
            top = height + 0.9 if height > 15 else -1.5
            rect(self.cell, "activ", x, -1.5, x + 0.6, top)
            rect(self.cell, "psd", x - 0.1, -1.6, x + 0.7, top + 0.1)
            rect(self.cell, "m1", x + 0.06, -1.5, x + 0.54, top)
            for k in range(int((top - 0.6 + 0.9) / 0.5) + 1):
                square(self.cell, "cont", x + 0.3, -0.9 + 0.5 * k, 0.08)
        for kind, net, x0, x1 in self.wells:
            if kind == "r":
                continue
            tap0, tap1 = x0 - 1.0, x1 + 0.2
            if self.columns:
                tap0, tap1 = min(tap0, min(self.columns)), max(tap1, max(self.columns) + 0.6)
            levels = [-1.5] + ([height + 0.9] if height > 15 else [])
            for y in levels:
                rect(self.cell, "activ", tap0, y - 0.3, tap1, y + 0.3)
                rect(self.cell, "m1", tap0, y - 0.24, tap1, y + 0.24)
                for k in range(int((tap1 - tap0 - 0.46) / 0.5) + 1):
                    square(self.cell, "cont", tap0 + 0.23 + 0.5 * k, y, 0.08)
                self.pin(net, db.DPoint(x0 - 0.6, y))
                if kind == "n":
                    rect(self.cell, "psd", tap0 - 0.1, y - 0.4, tap1 + 0.1, y + 0.4)
            if kind == "p":
                well_top = max(levels + [height - 0.5]) + 0.7
                rect(self.cell, "nwell", tap0 - 0.4, -2.2, x1 + 0.62, well_top)
                if any(b.height() > 0 for b in boxes(self.cell, "tgo")):
                    rect(self.cell, "psd", x0 - 0.18, -0.4, x1 + 0.18, height - 0.6)

        # Merge the thick-oxide marker over the whole row
        tgo = boxes(self.cell, "tgo")
        if tgo:
            rect(self.cell, "tgo", min(b.left for b in tgo), min(b.bottom for b in tgo),
                 max(b.right for b in tgo), max(b.top for b in tgo))

        # One M3 track per net, M2 drops from every pin
        self.tracks = {}
        for net, _, _ in self.pins:
            if net not in self.tracks:
                self.tracks[net] = CHANNEL_TOP - TRACK * len(self.tracks)
        for net, x, y in self.pins:
            track = self.tracks[net]
            square(self.cell, "v1", x, y, 0.095)
            rect(self.cell, "m2", x - 0.1, track - 0.15, x + 0.1, y + 0.145)
            square(self.cell, "v2", x, track, 0.095)
        self.bottom = min(self.tracks.values()) - 0.15
        self.top = self.cell.dbbox().top
        self.right = max(x for _, x, _ in self.pins) + 0.2


def build_row(name):
    units = ROWS[name]
    rotate = name in ROTATED
    models = {DEVICES[u][0] for u in units if u != "-"}
    rail = "vss" if models <= {"n", "r"} else "vdd"
    row = Row(name)
    for k, unit in enumerate(units):
        # The long pair channels need substrate ties beside them, every second unit (LU.b)
        if rotate and k % 2 == 0:
            row.tie_column()
        if unit == "-":
            template = units[1] if k == 0 else units[-2]
            if DEVICES[template][0] == "r":
                length = segments(max(DEVICES[u][3] for u in set(units) if u != "-"))[1]
                rail_net = DEVICES[template][1].split()[2]
                row.resistor(template, 0, length, dummy=rail_net)
            else:
                row.mos(template, rotate, dummy=rail)
            continue
        if DEVICES[unit][0] == "r":
            # Equal segments, as many in each occurrence of the resistor in the row
            length = DEVICES[unit][3]
            shared = ("xra", "xrb") if name == "shift" else (unit,)
            base = max(segments(DEVICES[u][3])[0] for u in shared)
            occurrences = units.count(unit)
            count = occurrences * math.ceil(base / occurrences)
            for _ in range(count // occurrences):
                row.resistor(unit, len(row.resistor_ends.get(unit, [])), length / count)
        else:
            row.mos(unit, rotate)
    if rotate:
        row.tie_column()
    for unit in row.resistor_ends:
        row.chain(unit)
    row.finish()
    return row


def main():
    top = layout.create_cell(TOP)
    rows = {name: build_row(name) for name in ROWS}
    for name, device in DEVICES.items():
        placed_units = sum(units.count(name) for units in ROWS.values())
        expected = device[4] if device[0] in "np" else 1 if device[0] == "r" else 0
        assert device[0] == "r" and placed_units >= 1 or placed_units == expected, name

    # Pairs and capacitors in the left column, every other row stacked in the right one
    placed = []
    channels = []

    def place(name, x, y):
        row = rows[name]
        for _ in range(100):
            low, high = y, y - row.bottom + CHANNEL_TOP + 0.15
            clash = [c for c in channels if c[0] < high + 0.5 and low < c[1] + 0.5]
            if not clash:
                break
            y = max(c[1] for c in clash) + 0.5
        assert not clash, f"no height found for {name}"
        channels.append((low, high))
        row.origin = (x, y - row.bottom)
        top.insert(db.DCellInstArray(row.cell.cell_index(), db.DCplxTrans(db.DVector(*row.origin))))
        placed.append(row)
        return row.origin[1] + row.top + ROW_GAP

    y = place("pair_lower", 0, 0)
    place("pair_upper", 0, y)
    column = max(rows[n].right for n in ("pair_lower", "pair_upper")) + 3.0
    y = 0
    for name in ("tail_lower", "tail_upper", "switch", "sink"):
        y = place(name, column, y)
    beside = column + max(rows[n].right for n in ("tail_lower", "switch", "sink")) + 3.0
    y_beside = 0
    for name in ("resistor", "shift"):
        y_beside = place(name, beside, y_beside)
    y = max(y, y_beside)
    for name in ("root_a", "root_b", "cascode"):
        y = place(name, column, y)

    # Collect every net's tracks
    tracks = {}
    for row in placed:
        ox, oy = row.origin
        for net, track in row.tracks.items():
            xs = [ox + x for n, x, _ in row.pins if n == net]
            tracks.setdefault(net, []).append([oy + track, min(xs), max(xs)])

    # Capacitors beside the cascodes, trunks at the right
    right = max(r.origin[0] + r.right for r in placed) + 2.0
    trunk_nets = [n for n, t in tracks.items() if len(t) > 1 or n in PORTS]
    trunk_nets += [n for n in ("ccp", "ccn") + tuple(PORTS) if n not in trunk_nets]
    cascode = rows["cascode"]
    cap_y = cascode.origin[1] + CHANNEL_TOP + 1.5
    cap_x = cascode.origin[0] + cascode.right + 4.0
    caps = {"xccp": cap_x, "xccn": cap_x + 29.0}
    assert caps["xccn"] + 26.0 < right, "capacitors reach the trunks"
    trunk_x = {}
    ends = {}
    for name, cx in caps.items():
        plate_top, plate_bottom = DEVICES[name][1].split()
        trunk_x[plate_top], trunk_x[plate_bottom] = cx - 1.7, cx - 0.3
        ends[plate_top], ends[plate_bottom] = cap_y + 12.0, cap_y + 1.0
    x = right
    for net in trunk_nets:
        if net in trunk_x:
            continue
        while any(abs(x - used) < TRUNK for used in trunk_x.values()):
            x += TRUNK
        trunk_x[net] = x
        x += TRUNK

    # Draw tracks, trunks and their vias
    for net, items in tracks.items():
        xt = trunk_x.get(net)
        for yt, x0, x1 in items:
            if xt is not None:
                x0, x1 = min(x0, xt), max(x1, xt)
                square(top, "v3", xt, yt, 0.095)
            rect(top, "m3", x0 - 0.15, yt - 0.15, x1 + 0.15, yt + 0.15)
    bounds = top.dbbox()
    ring = db.DBox(bounds.left - 3.0, bounds.bottom - 3.0, bounds.right + 3.0,
                   max(bounds.top, cap_y + 25.0) + 3.0)
    for net, xt in trunk_x.items():
        # A port that no device here uses (vbnc) still gets a labelled piece of metal
        ys = [t[0] for t in tracks.get(net, [])] or [cap_y - 3.0]
        low, high = min(ys + [ends.get(net, 1e9)]), max(ys + [ends.get(net, -1e9)])
        if net == "vss":
            low = ring.bottom + 0.3
            square(top, "v1", xt, low, 0.095)
            square(top, "m2", xt, low, 0.2)
            square(top, "v2", xt, low, 0.095)
            square(top, "m3", xt, low, 0.2)
            square(top, "v3", xt, low, 0.095)
        if net in PORTS:
            high += 1.0
            rect(top, "m4pin", xt - 0.15, high - 0.85, xt + 0.15, high + 0.15)
            top.shapes(layer["m4pin"]).insert(db.DText(net, db.DTrans(db.DVector(xt, high - 0.35))))
        rect(top, "m4", xt - 0.15, low - 0.15, xt + 0.15, high + 0.15)

    # Miller capacitors: bottom plate on M5 from its trunk, top plate out on TopMetal1
    for name, cx in caps.items():
        plate_top, plate_bottom = DEVICES[name][1].split()
        w, length = DEVICES[name][2:4]
        cell = pcell("cmim", w=um(w), l=um(length))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(db.DVector(cx, cap_y))))
        square(top, "v4", trunk_x[plate_bottom], ends[plate_bottom], 0.095)
        xo, yo = trunk_x[plate_top], ends[plate_top]
        square(top, "v4", xo, yo, 0.095)
        square(top, "m5", xo, yo, 0.5)
        square(top, "tv1", xo, yo, 0.21)
        rect(top, "tm1", xo - 0.9, yo - 0.9, cx + 4.0, yo + 0.9)

    # Substrate ring
    for x0, y0, x1, y1 in ((ring.left, ring.bottom, ring.right, ring.bottom + 0.6),
                           (ring.left, ring.top - 0.6, ring.right, ring.top),
                           (ring.left, ring.bottom, ring.left + 0.6, ring.top),
                           (ring.right - 0.6, ring.bottom, ring.right, ring.top)):
        rect(top, "activ", x0, y0, x1, y1)
        rect(top, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        rect(top, "m1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
        along = x1 - x0 > y1 - y0
        span = (x1 - x0) if along else (y1 - y0)
        for k in range(int((span - 0.4) / 0.6)):
            offset = 0.3 + 0.6 * k
            square(top, "cont", x0 + offset if along else x0 + 0.3,
                   y0 + 0.3 if along else y0 + offset, 0.08)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    print(f"wrote {OUT}: {ring.width():.1f} x {ring.height():.1f} um")


if __name__ == "__main__":
    main()
