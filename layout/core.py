#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
PIN = {"met2": (69, 16), "met3": (70, 16)}

# FLOORPLAN
# Rows from the bottom up. Each entry is (left device, right device): the left half of a row holds
# I then Q of every left device, and the right half mirrors it with the right devices, so I and Q
# share one centroid. An entry that names one device twice draws that device as two halves.
# An entry with no right device draws it whole, I innermost on the left and Q on the right, because
# a single 0.57 um finger can't be halved (difftap.2).
ROWS = [
    ("switches", [("xms1", "xms1"), ("xms2", "xms2"), ("xms3", "xms3"), ("xms4", "xms4"), ("xms6", "xms6"),
                  ("xms7", "xms7"), ("xcpl.xsc6", "xcpl.xsc6"), ("xcpl.xsc7", "xcpl.xsc7")]),
    ("legs", [("xcpl.xmc6", "xcpl.xmc6"), ("xmt4", "xmt4"), ("xmt3", "xmt3"), ("xmt2", "xmt2"), ("xmt1", None)]),
    ("coupling tail", [("xcpl.xmct", "xcpl.xmct"), ("xcpl.xmc7", "xcpl.xmc7")]),
    ("large legs", [("xmt7", "xmt7"), ("xmt6", "xmt6")]),
    ("mirror", [("xmt0", "xmt0")]),
    ("mims", [("xcgp", "xcgn"), ("xcpl.xchp", "xcpl.xchn")]),
    ("resistors", [("xrgp", "xrgn"), ("xcpl.xrbp", "xcpl.xrbn")]),
    ("coupling", [("xcpl.xmcp", "xcpl.xmcp"), ("xcpl.xmcn", "xcpl.xmcn")]),
    ("npair", [("xmnp", "xmnp"), ("xmnn", "xmnn")]),
    ("ppair", [("xmpp", "xmpp"), ("xmpn", "xmpn")]),
]
SECTIONS = ("xsi", "xsq")
TANK = ("ip", "in", "qp", "qn")
SECTION_NETS = ("gp", "gn", "tail", "t1", "t2", "t3", "t4", "t6", "t7", "xcpl.ctail", "xcpl.c6", "xcpl.c7",
                "xcpl.gcp", "xcpl.gcn")
GATES = ("gp", "gn", "xcpl.gcp", "xcpl.gcn")

# QUADRATURE
# A quarter turn (I to Q, Q to -I) maps the core onto itself, and nets that it maps onto each other
# form a group that gets the same wiring. The mirror about the row axis pairs each left trunk with a
# right one: p with n on the tanks and gates, I with Q on the other section nets.
TURN = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip"}
MIRROR = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
for _name in SECTION_NETS:
    _swapped = {"gp": "gn", "gn": "gp", "xcpl.gcp": "xcpl.gcn", "xcpl.gcn": "xcpl.gcp"}.get(_name, _name)
    TURN[f"xsi.{_name}"], TURN[f"xsq.{_name}"] = f"xsq.{_name}", f"xsi.{_swapped}"
    for _section in SECTIONS:
        _other = "xsq" if _section == "xsi" else "xsi"
        MIRROR[f"{_section}.{_name}"] = f"{_section}.{_swapped}" if _name in GATES else f"{_other}.{_name}"
# I-axis nets from the edge of a channel inward: the I tanks, the I gates and the Q coupling gates
I_AXIS = ["ip", "in", "xsi.gp", "xsi.gn", "xsq.xcpl.gcp", "xsq.xcpl.gcn"]
MIRROR_PN = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
for _section in SECTIONS:
    for _p, _n in (("gp", "gn"), ("xcpl.gcp", "xcpl.gcn")):
        MIRROR_PN[f"{_section}.{_p}"], MIRROR_PN[f"{_section}.{_n}"] = f"{_section}.{_n}", f"{_section}.{_p}"
# Left trunks, inner first. The tank and gate trunks come first and keep this order outward.
LEFT = ["in", "xsi.gp", "xsq.xcpl.gcp", "xsq.gp", "xsi.xcpl.gcp", "qp"]
LEFT += [f"xsi.{name}" for name in SECTION_NETS if name not in GATES] + ["nbias", "vss"]
PORTS = ["ip", "in", "qp", "qn", "trim0", "trim1", "trim2", "trim3", "code6", "code7", "nbias", "vbn", "vbc", "vdd", "vss"]

SLOT = 0.6      # pitch of the vertical met2 stubs
TRACK = 0.8     # pitch of the horizontal met3 tracks
GAP = 0.6       # between elements of a row
MIM_GAP = 1.3   # bottom plates keep 1.2 um apart
MAX_FINGER = 12.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# NETLIST
def read_netlist(path):
    lines, cells, cell = [], {}, None
    for raw in path.read_text().splitlines():
        # a sizing note follows a semicolon on its device's line
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            cell = {"ports": [w for w in words[2:] if "=" not in w],
                    "defaults": dict(w.split("=", 1) for w in words[2:] if "=" in w), "parts": []}
            cells[words[1]] = cell
        elif head == ".ends":
            cell = None
        elif cell is not None and head.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            cell["parts"].append((words[0], nodes[-1], nodes[:-1], dict(w.split("=", 1) for w in words[1:] if "=" in w)))
    return cells


def value(text, scope):
    text = text.strip("{}' ")
    if text in scope:
        return value(scope[text], scope)
    return float(text)


def flatten(cells, name, nets, prefix="", given=None):
    scope = dict(cells[name]["defaults"]) | (given or {})
    for part, model, nodes, params in cells[name]["parts"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        sizes = {key: value(text, scope) for key, text in params.items()}
        if model in cells:
            yield from flatten(cells, model, dict(zip(cells[model]["ports"], mapped)), f"{prefix}{part}.",
                               {key: str(number) for key, number in sizes.items()})
        else:
            yield f"{prefix}{part}", model, mapped, sizes


# DRAWING
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer] if layer in LAYER else layer
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cut(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def row_of(self, layer, x0, x1, y, size, pitch):
        count = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            self.cut(layer, start + index * pitch, y, size)

    def column_of(self, layer, x, y0, y1, size, pitch):
        count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            self.cut(layer, x, start + index * pitch, size)
        return start - size / 2, start + (count - 1) * pitch + size / 2

    def label(self, text, layer, x, y):
        number, datatype = PIN[layer]
        self.box(PIN[layer], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def tap_strip(art, x0, x1, y, kind):
    """A tap strip: n+ to vdd under p devices, p+ to vss under n devices."""
    art.box("tap", x0, y - 0.205, x1, y + 0.205)
    art.box("nsdm" if kind == "p" else "psdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    art.row_of("licon", x0 + 0.1, x1 - 0.1, y, 0.17, 0.5)
    art.box("li", x0, y - 0.085, x1, y + 0.085)
    art.row_of("mcon", x0 + 0.1, x1 - 0.1, y, 0.17, 0.5)
    art.box("met1", x0, y - 0.2, x1, y + 0.2)


# ELEMENTS
# An element is drawn with its left edge at x and its base at y. Its pins are
# (net, layer, x0, x1, y): a strip that a stub can land on anywhere in x0..x1.
SD = 0.37  # source or drain between gates: a licon and two gaps to the gate


class Mos:
    def __init__(self, kind, nets, length, finger, fingers, dummy=False):
        self.kind, self.nets, self.length, self.finger, self.fingers, self.dummy = kind, nets, length, finger, fingers, dummy
        self.diff_width = (fingers + 1) * SD + fingers * length
        self.width = snap(max(self.diff_width + 0.4, 2.2))
        self.bottom, self.top = -0.9, finger + 1.585

    def draw(self, art, x, y):
        drain, gate, source = self.nets
        left, strap = self.gates(art, x, y)
        self.columns(art, x, y, left)

        if self.dummy:
            # ties gate, drain and source to the row's tap strip
            outer = left + SD / 2 + (0.145 if self.dummy == "left" else self.fingers * (self.length + SD) - 0.145)
            edge = x if self.dummy == "left" else x + self.width
            art.box("met1", edge, y - 1.5, outer, strap + 0.2)
            return []
        w = self.finger
        return [(source, "met1", x, x + self.width, y - 0.7), (drain, "met1", x, x + self.width, y + w + 0.7),
                (gate, "met1", x, x + self.width, strap)]

    def gates(self, art, x, y):
        """Diffusion, implant, gates and their strap; returns the diffusion's left edge and the strap's y."""
        w, pitch = self.finger, self.length + SD
        left = snap(x + (self.width - self.diff_width) / 2)
        art.box("diff", left, y, left + self.diff_width, y + w)
        art.box("nsdm" if self.kind == "n" else "psdm", left - 0.125, y - 0.125, left + self.diff_width + 0.125, y + w + 0.125)

        # gates and their strap
        strap = y + w + 1.385
        first, last = left + SD, left + SD + (self.fingers - 1) * pitch + self.length
        middle = (first + last) / 2
        x0, x1 = min(first, middle - 0.3), max(last, middle + 0.3)
        for finger in range(self.fingers):
            gate_x = first + finger * pitch
            art.box("poly", gate_x, y - 0.13, gate_x + self.length, strap + 0.185)
        art.box("poly", x0, strap - 0.185, x1, strap + 0.185)
        art.box("npc", x0 - 0.05, strap - 0.2, x1 + 0.05, strap + 0.2)
        art.row_of("licon", x0 + 0.1, x1 - 0.1, strap, 0.17, 0.5)
        art.box("li", x0, strap - 0.165, x1, strap + 0.165)
        art.row_of("mcon", x0 + 0.1, x1 - 0.1, strap, 0.17, 0.5)
        art.box("met1", x, strap - 0.2, x + self.width, strap + 0.2)
        return left, strap

    def columns(self, art, x, y, left):
        """Source and drain strips, with odd columns up to the drain and even ones down to the source."""
        w, pitch = self.finger, self.length + SD
        art.box("met1", x, y - 0.9, x + self.width, y - 0.5)
        art.box("met1", x, y + w + 0.5, x + self.width, y + w + 0.9)
        for column in range(self.fingers + 1):
            center = left + SD / 2 + column * pitch
            low, high = art.column_of("licon", center, y + 0.12, y + w - 0.12, 0.17, 0.34)
            art.box("li", center - 0.085, low - 0.08, center + 0.085, high + 0.08)
            m_low, m_high = art.column_of("mcon", center, *self.contacts(column, low - 0.08, high + 0.08, y), 0.17, 0.36)
            if column % 2:
                art.box("met1", center - 0.145, m_low - 0.06, center + 0.145, y + w + 0.9)
            else:
                art.box("met1", center - 0.145, y - 0.9, center + 0.145, m_high + 0.06)

    def contacts(self, column, low, high, y):
        """Span of a column's mcons, the whole li strip."""
        return low, high


class Resistor:
    def __init__(self, model, nets, width, length):
        self.high = "high_po" in model
        self.nets, self.w, self.length = nets, width, length
        self.head = 2.08 if self.high else 2.15
        self.width = snap(max(width + 1.4, 2.6 if self.high else 2.4))
        self.bottom, self.top = -self.head - 0.4, length + self.head + 0.4

    def draw(self, art, x, y):
        center, half, body = x + self.width / 2, self.w / 2, self.length
        art.box("poly", center - half, y - self.head, center + half, y + body + self.head)
        art.box("polyres", center - half, y, center + half, y + body)
        pins = []
        for end, sign, net in ((y + body, 1, self.nets[0]), (y, -1, self.nets[1])):
            outer = end + sign * self.head
            if self.high:
                art.box("licon", center - 0.095, end, center + 0.095, end + sign * 2.0)
                art.box("li", center - half, end - sign * 0.08, center + half, outer)
                low, high = art.column_of("mcon", center, min(end, end + sign * 2.0), max(end, end + sign * 2.0), 0.17, 0.36)
                art.box("met1", center - 0.145, low - 0.06, center + 0.145, high + 0.06)
            else:
                contact = outer - sign * 0.165
                art.row_of("licon", center - half + 0.08, center + half - 0.08, contact, 0.17, 0.34)
                art.box("npc", center - half - 0.02, contact - 0.185, center + half + 0.02, contact + 0.185)
                art.box("li", center - half, contact - 0.165, center + half, contact + 0.165)
                art.row_of("mcon", center - half, center + half, contact, 0.17, 0.36)
            bar = outer - sign * 0.2
            art.box("met1", x, bar - 0.2, x + self.width, bar + 0.2)
            pins.append((net, "met1", x, x + self.width, bar))
        if self.high:
            art.box("rpm", center - 0.635, y - self.head - 0.2, center + 0.635, y + body + self.head + 0.2)
            art.box("npc", center - half - 0.095, y - self.head - 0.095, center + half + 0.095, y + body + self.head + 0.095)
            art.box("psdm", center - 0.95, y - self.head - 0.375, center + 0.95, y + body + self.head + 0.375)
        return pins


class Mim:
    def __init__(self, nets, width, length):
        self.nets, self.w, self.length = nets, width, length
        self.width = snap(width + 0.4)
        self.bottom, self.top = -1.6, length + 2.35

    def draw(self, art, x, y):
        left, w, l = x + 0.2, self.w, self.length
        art.box("met3", left - 0.2, y - 0.2, left + w + 0.2, y + l + 0.2)
        art.box("capm", left, y, left + w, y + l)
        art.box("met4", left + 0.2, y + 0.2, left + w - 0.2, y + l - 0.2)
        columns = int((w - 0.8) / 0.4 + 1e-6) + 1
        for row in range(int((l - 0.8) / 0.4 + 1e-6) + 1):
            for column in range(columns):
                art.cut("via3", left + w / 2 + (column - (columns - 1) / 2) * 0.4,
                        y + l / 2 + (row - (int((l - 0.8) / 0.4 + 1e-6)) / 2) * 0.4, 0.2)
        self.plate = (left + 0.4, left + w - 0.4, y + l)
        return [(self.nets[0], "met4", left + 0.4, left + w - 0.4, y + l + 2.15),
                (self.nets[1], "met3", left + 0.4, left + w - 0.4, y + l + 0.45)]


# ROUTING
def group(net):
    members, current = [net], TURN.get(net)
    while current and current != net:
        members.append(current)
        current = TURN.get(current)
    return tuple(sorted(members))


def spaced(nets):
    """Offsets of parallel tracks. A tank net keeps an empty track on each side, which cuts its coupling
    to the other tank nets by about three, and so does every group, so that a member's nearest
    neighbours are its own group."""
    offsets, offset, previous = {}, 0.0, None
    for net in nets:
        if previous is not None and (net in TANK or previous in TANK or group(net) != group(previous)):
            offset += TRACK
        offsets[net], previous = offset, net
        offset += TRACK
    return offsets


def channel_order(nets, index):
    """Tank tracks take the bottom and top of the channel, I at one end and Q at the other, with the other
    nets between them. Successive channels swap the ends, and every other pair of channels swaps p and n,
    so that each tank net has as many stubs to a low track as to a high one, and as many at the edge.
    The gates follow the tank whose phase they carry (a coupling gate the other section's tank), so that
    no I gate track runs beside a Q one, and the Q end is the quarter turn of the I end."""
    low, high = I_AXIS, [TURN[net] for net in I_AXIS]
    others = sorted(set(nets) - set(low) - set(high), key=lambda net: (net not in PORTS, group(net), net))
    if index // 2 % 2:
        low, high = [MIRROR_PN[net] for net in low], [MIRROR_PN[net] for net in high]
    if index % 2:
        low, high = high, low
    return [net for net in low if net in nets] + others + [net for net in high[::-1] if net in nets]


def place_trunks(span, bands, stubs):
    """Puts each left trunk just outside the widest row that it or its mirror passes, clear of the stubs on
    both sides and the trunks already there, and its mirror at the same distance on the right. The tank and
    gate trunks go outward in the order of LEFT, each between two vss shields."""
    placed, shields = {}, {}

    def blocked(x, low, high, wide):
        near = [(other_x, other_low, other_high, (2 if wide or other_wide else 1) * TRACK)
                for other_x, other_low, other_high, other_wide in placed.values()]
        near += [(shield_x, shield_low, shield_high, 2 * TRACK) for shield_x, (shield_low, shield_high) in shields.items()]
        near += [(sign * stub_x, stub_low, stub_high, TRACK) for stub_x, stub_low, stub_high in stubs for sign in (1, -1)]
        return any(abs(x - other_x) < pitch - 1e-6 and other_low < high + 1 and other_high > low - 1
                   for other_x, other_low, other_high, pitch in near)

    def free_from(x, low, high):
        """Lowest start above every stub within a track of x."""
        for stub_x, stub_low, stub_high in stubs:
            for sign in (1, -1):
                if abs(sign * stub_x - x) < TRACK - 1e-6 and stub_low < high and stub_high + 1 > low:
                    low = stub_high + 1
        return low

    def shield(x, low, high):
        x = snap(x)
        old_low, old_high = shields.get(x, (low, high))
        low, high = min(low, old_low), max(high, old_high)
        shields[x] = (free_from(x, low, high), high)

    outer = None
    for net in LEFT:
        partner = MIRROR.get(net, net)
        if net not in span:
            continue
        low, high = min(span[net] + span[partner]), max(span[net] + span[partner])
        passed = [band for band in bands if band[0] < high and band[1] > low]
        x = min(min(band[2], -band[3]) for band in passed) - 1.0
        wide = net in TANK or net.endswith(GATES)
        if wide and outer is None:
            while blocked(x, low, high, wide):
                x -= TRACK
            shield(x, low, high)
            x -= 2 * TRACK
        elif wide:
            x = min(x, outer - 2 * TRACK)
        while blocked(x, low, high, wide):
            x -= TRACK
        if wide:
            if outer is not None:
                shield(outer, low, high)
            outer = snap(x - 2 * TRACK)
            shield(outer, low, high)
        placed[net] = (snap(x), low, high, wide)
    trunks = {}
    for net, (x, _, _, _) in placed.items():
        trunks.setdefault(net, []).append(x)
        trunks.setdefault(MIRROR.get(net, net), []).append(-x)
    return trunks, shields


def land(art, layer, x, y, plate_top):
    """Brings a pin at (x, y) down or across to met2."""
    if layer == "met1":
        art.cut("via1", x, y, 0.15)
    elif layer == "met3":
        # tab on the bottom plate
        art.box("met3", x - 0.2, plate_top, x + 0.2, y + 0.25)
        art.cut("via2", x, y, 0.2)
    elif layer == "met4":
        # top plate out to a met3 pad clear of the bottom plate
        art.box("met4", x - 0.2, plate_top - 0.6, x + 0.2, y - 0.3)
        art.cut("via3", x, y - 0.5, 0.2)
        art.box("met3", x - 0.2, y - 0.7, x + 0.2, y + 0.2)
        art.cut("via2", x, y, 0.2)


def build(netlist, out):
    cells = read_netlist(netlist)
    top = cells["qlc_core"]
    devices = {name: (model, nets, sizes) for name, model, nets, sizes in flatten(cells, "qlc_core", {p: p for p in top["ports"]})}

    library = gdstk.Library("pufquadlc", unit=1e-6, precision=1e-9)
    cell = library.new_cell("qlc_core")
    art = Drawing(cell)

    def element(name):
        model, nets, sizes = devices[name]
        if "fet" in model:
            kind = "p" if "pfet" in model else "n"
            fingers = int(sizes.get("nf", 1))
            whole = name.split(".", 1)[1] in {a for _, entries in ROWS for a, b in entries if b is None}
            half, count = sizes["w"] / 2, (fingers // 2 if fingers % 2 == 0 else fingers)
            if whole:
                half, count = sizes["w"], fingers
            # Fingers wider than MAX_FINGER are split, so that every diffusion lies within 15 um of the tap (LU.2).
            count = max(count, math.ceil(half / MAX_FINGER - 1e-9))
            return Mos(kind, nets[:3], sizes["l"], snap(half / count), count)
        if "cap_mim" in model:
            return Mim(nets, snap(sizes["w"]), snap(sizes["l"]))
        return Resistor(model, nets, snap(sizes["w"]), snap(sizes["l"]))

    # PLACEMENT
    y, channels, rows, bands = 0.0, [], [], []
    for row_name, entries in ROWS:
        left_half = [(f"{s}.{a}", s) for a, b in entries for s in SECTIONS if b or s == "xsi"]
        right_half = [(f"{s}.{b or a}", s) for a, b in entries for s in SECTIONS if b or s == "xsq"][::-1]
        order = [element(name) for name, _ in left_half + right_half]
        tags = [section for _, section in left_half + right_half]
        first = order[0]
        if isinstance(first, Mos):
            rail = "vdd" if first.kind == "p" else "vss"
            order = ([Mos(first.kind, (rail,) * 3, first.length, first.finger, 2, "left")] + order
                     + [Mos(first.kind, (rail,) * 3, order[-1].length, order[-1].finger, 2, "right")])
            tags = ["dummy"] + tags + ["dummy"]
        gap = MIM_GAP if isinstance(first, Mim) else GAP
        total = sum(part.width for part in order) + gap * (len(order) - 1)
        bottom = min(part.bottom for part in order)
        if isinstance(first, Mos):
            bottom = -1.9 if first.kind == "p" else -1.7
        elif isinstance(first, Resistor):
            bottom -= 1.3
        base = snap(y - bottom)
        x = snap(-total / 2)
        pins, placed = [], []
        for part, tag in zip(order, tags):
            found = part.draw(art, x, base)
            pins += [(pin, part) for pin in found]
            placed.append((tag, x, base, part))
            x = snap(x + part.width + gap)
        x0, x1 = snap(-total / 2), snap(total / 2)

        # substrate and well ties
        if not isinstance(first, Mim):
            is_p = isinstance(first, Mos) and first.kind == "p"
            tie = base - (1.3 if isinstance(first, Mos) else -min(p.bottom for p in order) + 0.9)
            tap_strip(art, x0, x1, tie, "p" if is_p else "n")
            pins.append((("vdd" if is_p else "vss", "met1", x0, x1, tie), None))
            if is_p:
                art.box("nwell", x0 - 0.6, tie - 0.6, x1 + 0.6, base + max(p.finger for p in order) + 0.6)

        # stubs, narrowest pins first and mirror pins together
        row_top = base + max(part.top for part in order)
        nets = channel_order({pin[0] for pin, _ in pins}, sum(any(net in TANK for net in c["tracks"]) for c in channels))
        offsets = spaced(nets)
        track_y = {net: snap(row_top + 0.8 + offset) for net, offset in offsets.items()}
        # Every stub of a group but the tanks runs on up to the group's top track, so that each member has the
        # same stub length and crosses the same tracks.
        stub_top = {net: max(track_y[other] for other in group(net) if other in track_y) for net in nets}
        stub_top |= {net: track_y[net] for net in TANK if net in track_y}
        used, stubs = set(), []
        for (net, layer, p0, p1, py), part in sorted(pins, key=lambda item: (item[0][3] - item[0][2], abs(item[0][2] + item[0][3]), item[0][2])):
            middle = (p0 + p1) / 2
            free = [k for k in range(math.ceil((p0 + 0.2) / SLOT), math.floor((p1 - 0.2) / SLOT) + 1) if k not in used]
            if not free:
                raise SystemExit(f"no free stub slot for {net} in row {row_name}")
            slot = min(free, key=lambda k: (round(abs(k * SLOT - middle), 4), abs(k)))
            used.add(slot)
            sx = snap(slot * SLOT)
            land(art, layer, sx, py, part.plate[2] if isinstance(part, Mim) else None)
            art.box("met2", sx - 0.19, py - 0.19, sx + 0.19, stub_top[net] + 0.19)
            art.cut("via2", sx, track_y[net], 0.2)
            stubs.append((net, sx, py, stub_top[net]))
        channels.append({"tracks": track_y, "stubs": stubs})
        rows.append((row_name, placed, x0, x1))
        top = snap(row_top + 0.8 + max(offsets.values()) + TRACK + 0.6)
        bands.append((y, row_top, x0 - 0.6, x1 + 0.6))
        y = top

    # TRUNKS
    span = {}
    for channel in channels:
        for net, ty in channel["tracks"].items():
            span.setdefault(net, []).append(ty)
    # A trunk runs over its whole group's height, so that every member has the same trunk length.
    reach = {net: [min(y for other in group(net) for y in span[other]), max(y for other in group(net) for y in span[other])]
             for net, ys in span.items() if len(ys) > 1}
    segments = [(x, low, high) for channel in channels for _, x, low, high in channel["stubs"]]
    trunk_x, shields = place_trunks(reach, bands, segments)
    for net, xs in trunk_x.items():
        for tx in xs:
            art.box("met2", tx - 0.2, reach[net][0] - 0.2, tx + 0.2, reach[net][1] + 0.2)
    for sx, (low, high) in shields.items():
        for x in (sx, -sx):
            art.box("met2", x - 0.2, low - 0.2, x + 0.2, high + 0.2)

    # TRACKS
    # A track runs from its trunk past its farthest stub, and on as far as the longest track of its group.
    # Tank and gate tracks are lengthened outward past their trunk first, as far as the group's outermost trunk,
    # so that an inner trunk's track spans the same x as an outer one's and overlaps its mirror partner's no more.
    for channel in channels:
        ends = {}
        for net in channel["tracks"]:
            xs = [sx for name, sx, _, _ in channel["stubs"] if name == net] + trunk_x.get(net, [])
            ends[net] = [min(xs), max(xs)]
        for net, (low, high) in ends.items():
            longest = max(ends[other][1] - ends[other][0] for other in group(net) if other in ends)
            short = longest - (high - low)
            sides = trunk_x.get(net, [])
            outward = net in TANK or net.endswith(GATES)
            if len(sides) == 1 and outward:
                sign = 1 if sides[0] > 0 else -1
                edge = max(sign * x for other in group(net) for x in trunk_x.get(other, []))
                spare = max(0.0, min(short, edge - sign * (high if sign > 0 else low)))
                low, high = (low - (short - spare), high + spare) if sign > 0 else (low - spare, high + short - spare)
            elif len(sides) == 1 and sides[0] < 0:
                high += short
            elif len(sides) == 1:
                low -= short
            else:
                low, high = low - short / 2, high + short / 2
            ty = channel["tracks"][net]
            art.box("met3", low - 0.2, ty - 0.2, high + 0.2, ty + 0.2)
            if net == "vss":
                for sx, (shield_low, shield_high) in shields.items():
                    for x in (sx, -sx):
                        if low <= x <= high and shield_low <= ty <= shield_high:
                            art.cut("via2", x, ty, 0.2)
            for tx in sides:
                art.cut("via2", tx, ty, 0.2)

    # PORT LABELS
    for net in PORTS:
        if net in trunk_x:
            art.label(net, "met2", trunk_x[net][0], min(span[net]))
        else:
            channel = next(c for c in channels if net in c["tracks"])
            xs = [sx for name, sx, _, _ in channel["stubs"] if name == net]
            art.label(net, "met3", min(xs), channel["tracks"][net])

    write(library, out)
    return rows


def write(library, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


def command_line(description, cell, build):
    """Draws a cell from its netlist, with both paths the project's unless given."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", type=Path, default=ROOT / f"netlist/{cell}.spice")
    parser.add_argument("--out", type=Path, default=ROOT / f"build/gds/{cell}.gds")
    args = parser.parse_args()
    build(args.netlist, args.out)


def main():
    command_line("Draws qlc_core as one common-centroid array.", "qlc_core", build)


if __name__ == "__main__":
    main()
