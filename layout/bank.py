#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import Drawing, Mos, Resistor, command_line, read_netlist, snap, tap_strip, write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ARRAY
PLATE = 0.15          # met3 around capm
PLATE_GAP = 1.2       # between bottom plates, so that capm keeps 1.34 um from another plate
PITCH_X = 5.0
COLUMNS = 8           # units a row; the array grows in rows
TAB = 0.8             # tab offset from the unit's centre
TRACK = 0.6           # met2 track pitch in a channel
TRACK_CLEAR = 1.355   # via2 centre to the other row's plate edge
EXTENSION = 0.6       # dummy plate beyond its capm side, for the shorting via3
TOP_VIAS = 5          # via3 a side on a unit's top plate
TOP_METAL = 1.0       # half side of the met4 over them
STRAP = 0.3           # half width of the met4 strap along a row

# CENTRE COLUMN
TRUNK = 0.7           # met3 trunk pitch beside the array
GAP_PITCH = 0.6       # met2 trunks on the axis
ROW_FINGERS = 48      # switch fingers in one row
FOLD = 12.0           # narrow bias resistors longer than this are drawn as three segments in series
WIDE = 1.0            # wider bias resistors are placed beyond the array's height
ROW_SPACE = 0.6
MOS_PITCH_EXTRA = 0.55

# CARRY BALANCE
# Poly plate side (um) on each switch node of bits 6 and 7. The tracks and strips of the small bits
# do not shrink with their unit count, so their off capacitance a unit is higher. The plate of bit 6
# carries the excess of bits 0 to 5 and that of bit 7 the excess of bits 0 to 6, which keeps the
# 63 to 64 and 127 to 128 steps at one LSB. The sides come from the measured steps, about 0.1 LSB
# a fF of off capacitance, and must be set again when the floorplan changes.
BALANCE = {"6": 21.55, "7": 24.3}

# LOGIC
SLOT = 0.6
LOGIC_TRACK = 0.8
PIN4 = (71, 16)


class Mirror(Drawing):
    """Draws the n side: the p side's coordinates reflected about the axis."""

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, -x1, y0, -x0, y1)


def size_of(params, key):
    return float(re.sub(r"[^0-9.eE+-]", "", params[key]))


# NETLIST
def parse(path):
    cells = read_netlist(path)
    parts = cells["qlc_bank"]["parts"]
    units, switches, resistors, logic = {}, {}, {}, []
    for name, model, nodes, params in parts:
        if "cap_mim" in model:
            units.setdefault(nodes[1], []).append((name, nodes[0], size_of(params, "w"), size_of(params, "l")))
        elif "res_" in model:
            resistors[nodes[0]] = (name, model, nodes, size_of(params, "w"), size_of(params, "l"))
        elif nodes[0].startswith("swp") and nodes[2].startswith("swn"):
            width, fingers = size_of(params, "w"), int(size_of(params, "nf"))
            entry = switches.setdefault(nodes[1], {"drain": nodes[0], "source": nodes[2], "w": 0.0,
                                                   "l": size_of(params, "l"), "finger": width / fingers})
            entry["w"] += width
        else:
            kind = "p" if "pfet" in model else "n"
            logic.append((name, kind, nodes[:3], size_of(params, "w"), size_of(params, "l"), int(size_of(params, "nf"))))
    bits = sorted((net[3:] for net in units if net.startswith("swp")), key=lambda bit: (len(units["swp" + bit]), bit))
    return units, switches, resistors, logic, bits


# COMMON CENTROID
def assign(counts, rows):
    """Quad orbits about the array's centre, the bits of one or two units on the central orbit,
    the smallest bits on the orbits nearest the centre row."""
    half_x, half_y = COLUMNS // 2, rows // 2
    orbit = lambda a, b: [(half_x - 1 - a, half_y - 1 - b), (half_x + a, half_y - 1 - b),
                          (half_x - 1 - a, half_y + b), (half_x + a, half_y + b)]
    cells = {}
    centre = orbit(0, 0)
    singles = [bit for bit, count in counts if count == 1]
    pairs = [bit for bit, count in counts if count == 2]
    if len(singles) > 1 or len(pairs) > 1:
        raise SystemExit("the central orbit takes one single and one pair")
    if singles:
        cells[centre[3]] = singles[0]
    if pairs:
        cells[centre[1]] = cells[centre[2]] = pairs[0]
    free = sorted(((a, b) for a in range(half_x) for b in range(half_y) if (a, b) != (0, 0)), key=lambda ab: (ab[1], ab[0]))
    for bit, count in counts:
        if count <= 2:
            continue
        if count % 4:
            raise SystemExit(f"bit {bit}: {count} units do not form quad orbits")
        for _ in range(count // 4):
            if not free:
                raise SystemExit("array too small")
            for cell in orbit(*free.pop(0)):
                cells[cell] = bit
    for a, b in [(0, 0)] + free:
        for cell in orbit(a, b):
            cells.setdefault(cell, "vss")
    return cells


def rows_needed(counts):
    total = sum(count for _, count in counts) + 1
    rows = math.ceil(total / COLUMNS)
    return rows + rows % 2


# DRAWING
def unit(art, xc, yc, side_w, top=True):
    half = side_w / 2
    art.box("met3", xc - half - PLATE, yc - half - PLATE, xc + half + PLATE, yc + half + PLATE)
    if not top:
        return
    art.box("capm", xc - half, yc - half, xc + half, yc + half)

    # The top plate is contacted in its middle only, because Magic counts met4 over the plate as
    # coupling to the bottom plate (1.3 fF a unit under a full cover, 1.0 fF under this one).
    count = TOP_VIAS
    art.box("met4", xc - TOP_METAL, yc - TOP_METAL, xc + TOP_METAL, yc + TOP_METAL)
    for row in range(count):
        for column in range(count):
            art.cut("via3", xc + (column - (count - 1) / 2) * 0.4, yc + (row - (count - 1) / 2) * 0.4, 0.2)


def dummy(art, xc, yc, side_w, direction):
    """A unit whose top plate is tied to its own bottom plate on a met3 extension, so that LVS drops it."""
    unit(art, xc, yc, side_w)
    half = side_w / 2 + PLATE
    dx, dy = direction
    if dx:
        edge = xc + dx * half
        art.box("met3", edge, yc - 0.5, edge + dx * EXTENSION, yc + 0.5)
        art.box("met4", xc, yc - 0.5, edge + dx * EXTENSION, yc + 0.5)
        art.cut("via3", edge + dx * 0.3, yc, 0.2)
    else:
        edge = yc + dy * half
        art.box("met3", xc - 0.5, edge, xc + 0.5, edge + dy * EXTENSION)
        art.box("met4", xc - 0.5, yc, xc + 0.5, edge + dy * EXTENSION)
        art.cut("via3", xc, edge + dy * 0.3, 0.2)


class Switch(Mos):
    """A switch whose source and drain columns carry met1 only over the half of the finger next to
    their own strip, so that the two columns never run side by side. Full-length columns put 1.75 fF
    a unit between swp and swn, which adds to the off capacitance across the tank."""

    def contacts(self, column, low, high, y):
        half = snap(y + self.finger / 2)
        return (half + 0.1, high) if column % 2 else (low, half - 0.1)


def via12(art, x, y):
    """met1 at (x, y) up to met3 at (x, y + 0.4)."""
    art.cut("via1", x, y, 0.15)
    art.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.6)
    art.cut("via2", x, y + 0.4, 0.2)


class Poly(Resistor):
    """A res_high_po whose implant and marker grow with its width."""

    def draw(self, art, x, y):
        center, half, body = x + self.width / 2, self.w / 2, self.length
        art.box("poly", center - half, y - self.head, center + half, y + body + self.head)
        art.box("polyres", center - half, y, center + half, y + body)
        pins = []
        for end, sign, net in ((y + body, 1, self.nets[0]), (y, -1, self.nets[1])):
            outer = end + sign * self.head
            art.box("licon", center - 0.095, end, center + 0.095, end + sign * 2.0)
            art.box("li", center - half, end - sign * 0.08, center + half, outer)
            low, high = art.column_of("mcon", center, min(end, end + sign * 2.0), max(end, end + sign * 2.0), 0.17, 0.36)
            art.box("met1", center - 0.145, low - 0.06, center + 0.145, high + 0.06)
            bar = outer - sign * 0.2
            art.box("met1", x, bar - 0.2, x + self.width, bar + 0.2)
            pins.append((net, "met1", x, x + self.width, bar))
        marker = max(0.635, half + 0.46)
        implant = max(0.95, half + 0.775)
        art.box("rpm", center - marker, y - self.head - 0.2, center + marker, y + body + self.head + 0.2)
        art.box("npc", center - half - 0.095, y - self.head - 0.095, center + half + 0.095, y + body + self.head + 0.095)
        art.box("psdm", center - implant, y - self.head - 0.375, center + implant, y + body + self.head + 0.375)
        return pins


def resistor(art, model, nets, width, length, right, yc):
    """A res_high_po laid flat: its first net at the outer (left) end, its right edge at `right`."""
    part = Poly(model, nets, snap(width), snap(length))
    part.width = snap(max(part.width, 2 * max(0.95, part.w / 2 + 0.775)))
    scratch = gdstk.Cell("scratch")
    pins = part.draw(Drawing(scratch), 0.0, 0.0)
    low = part.bottom
    for polygon in scratch.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        art.box((polygon.layer, polygon.datatype), right - (y1 - low), yc + x0 - part.width / 2,
                right - (y0 - low), yc + x1 - part.width / 2)
    ends = [snap(right - (pin[4] - low)) for pin in pins]
    return ends, part.width, right - (part.top - low)


def build(netlist, out):
    units, switches, resistors, logic, bits = parse(netlist)
    counts = [(bit, len(units["swp" + bit])) for bit in bits]
    side_w = units["swp" + bits[0]][0][2]
    rows = rows_needed(counts)
    cells = assign(counts, rows)
    plate = side_w + 2 * PLATE

    library = gdstk.Library("pufquadlc", unit=1e-6, precision=1e-9)
    cell = library.new_cell("qlc_bank")
    art, mirror = Drawing(cell), Mirror(cell)

    # CHANNELS AND ROWS
    # Rows from the bottom: dummy row, then pairs of unit rows with a channel inside each pair,
    # a strap gap between pairs, and the top dummy row.
    channel_bits = []
    for pair in range(rows // 2):
        found = {cells[(column, row)] for column in range(COLUMNS) for row in (2 * pair, 2 * pair + 1) if (column, row) in cells}
        channel_bits.append(sorted(found, key=lambda bit: bits.index(bit) if bit in bits else -1))
    row_y, gap_y, channel_y = {}, [], []
    y = 0.0
    row_y[-1] = y + plate / 2
    y += plate
    for pair in range(rows // 2):
        gap_y.append(y + PLATE_GAP / 2)
        y += PLATE_GAP
        row_y[2 * pair] = y + plate / 2
        low = y + plate
        count = max(1, len(channel_bits[pair]))
        height = 2 * TRACK_CLEAR + (count - 1) * TRACK
        channel_y.append({bit: snap(low + TRACK_CLEAR + index * TRACK) for index, bit in enumerate(channel_bits[pair])})
        y = low + height
        row_y[2 * pair + 1] = y + plate / 2
        y += plate
    gap_y.append(y + PLATE_GAP / 2)
    y += PLATE_GAP
    row_y[rows] = y + plate / 2
    top = y + plate
    middle = top / 2

    # CENTRE COLUMN GEOMETRY
    gap_nets = ["vss"] + [f"{name}{bit}" for bit in bits for name in ("gate", "bias")]
    gap_half = snap((len(gap_nets) + 1) * GAP_PITCH / 2)
    gap_x = {net: snap(-gap_half + GAP_PITCH * (index + 1)) for index, net in enumerate(gap_nets)}
    half_width = 0.0
    plans = {}
    for bit in bits:
        switch = switches[f"gate{bit}"]
        fingers = round(switch["w"] / switch["finger"])
        per_row = min(fingers, ROW_FINGERS)
        count = math.ceil(fingers / per_row)
        per_row = fingers // count
        mos = Switch("n", (switch["drain"], f"gate{bit}", switch["source"]), switch["l"], snap(switch["finger"]), per_row)
        if count * per_row != fingers:
            raise SystemExit(f"bit {bit}: {fingers} fingers do not split into rows")
        _, rmodel, rnets, rwidth, rlength = resistors["swp" + bit]
        outside = rwidth >= WIDE
        segments = 3 if not outside and rlength > FOLD else 1
        rpart = Poly(rmodel, rnets, snap(rwidth), snap(rlength / segments))
        rpart.width = snap(max(rpart.width, 2 * max(0.95, rpart.w / 2 + 0.775)))
        height = segments * (rpart.width + 0.4) - 0.4
        plans[bit] = (mos, count, rpart, segments, outside, height)
        half_width = max(half_width, mos.width / 2)
        if not outside:
            half_width = max(half_width, gap_half + 0.6 + rpart.top - rpart.bottom)
    column_edge = snap(-half_width - 0.6)
    # vss outermost: the spare plates' tracks and the dummy ring land on it
    trunk_x = {bit: snap(column_edge - 1.0 - TRUNK * index) for index, bit in enumerate(list(reversed(bits)) + ["vss"])}
    array_edge = snap(min(trunk_x.values()) - 0.2 - 1.6)
    column_x = [snap(array_edge - plate / 2 - index * PITCH_X) for index in range(COLUMNS + 2)]

    # STACK
    # Each bit's resistor row and switch rows, the smallest bits nearest the middle of the array,
    # alternately above and below it.
    groups = []
    for bit in bits:
        mos, count, rpart, segments, outside, rheight = plans[bit]
        height = (0 if outside else rheight + ROW_SPACE) + count * (mos.finger + 3.2 + MOS_PITCH_EXTRA)
        groups.append((bit, height))
    above, below = [], []
    for index, group in enumerate(groups):
        (above if index % 2 == 0 else below).append(group)
    places = {}
    cursor = middle
    for bit, height in above:
        places[bit] = (cursor, cursor + height, 1)
        cursor += height + ROW_SPACE
    cursor = middle - ROW_SPACE
    for bit, height in below:
        places[bit] = (cursor - height, cursor, -1)
        cursor -= height + ROW_SPACE
    # the wide resistors beyond the array's top and bottom, where their length costs no width
    outer_rows = {}
    high_mark = max(top + EXTENSION, max(high for _, high, _ in places.values())) + 2.0
    low_mark = min(-EXTENSION, min(low for low, _, _ in places.values())) - 2.0
    for bit in bits:
        mos, count, rpart, segments, outside, rheight = plans[bit]
        if not outside:
            continue
        if places[bit][2] > 0:
            outer_rows[bit] = snap(high_mark + rheight / 2)
            high_mark += rheight + 2.0
        else:
            outer_rows[bit] = snap(low_mark - rheight / 2)
            low_mark -= rheight + 2.0
    stack_low = low_mark
    stack_high = high_mark

    # UNITS
    tracks = {"p": [], "n": []}  # (bit, y, far end)
    for side, draw in (("p", art), ("n", mirror)):
        for column in range(COLUMNS):
            for row in range(rows):
                unit(draw, column_x[column + 1], row_y[row], side_w, top=cells[(column, row)] != "vss")
        for pair, ys in enumerate(channel_y):
            for bit, ty in ys.items():
                far = 0.0
                for row, sign in ((2 * pair, 1), (2 * pair + 1, -1)):
                    for column in range(COLUMNS):
                        if cells.get((column, row)) != bit:
                            continue
                        xc, yc = column_x[column + 1], row_y[row]
                        tx = snap(xc - sign * TAB)
                        edge = yc + sign * plate / 2
                        draw.box("met3", tx - 0.2, edge - sign * 0.1, tx + 0.2, ty + sign * 0.165)
                        draw.cut("via2", tx, ty, 0.2)
                        far = min(far, tx)
                draw.box("met2", far - 0.2, ty - 0.15, trunk_x[bit] + 0.2, ty + 0.15)
                draw.cut("via2", trunk_x[bit], ty, 0.2)
                tracks[side].append((bit, ty, far))

        # dummy ring on vss, each dummy's plates tied together, bridges in met3 round the ring
        for column in (-1, COLUMNS):
            xc = column_x[column + 1]
            for row in range(-1, rows):
                draw.box("met3", xc - 0.5, row_y[row], xc + 0.5, row_y[row + 1])
        for row in (-1, rows):
            for column in range(-1, COLUMNS):
                draw.box("met3", column_x[column + 1], row_y[row] - 0.5, column_x[column + 2], row_y[row] + 0.5)
        edge = column_x[0] + plate / 2
        for row in range(-1, rows + 1):
            draw.box("met3", edge - 0.1, row_y[row] - 0.5, trunk_x["vss"] + 0.2, row_y[row] + 0.5)
        for row in range(-1, rows + 1):
            for column in (-1, COLUMNS):
                direction = (1, 0) if column == -1 else (-1, 0)
                if row in (-1, rows):
                    direction = (0, -1 if row == -1 else 1)
                dummy(draw, column_x[column + 1], row_y[row], side_w, direction)
        for column in range(COLUMNS):
            for row in (-1, rows):
                dummy(draw, column_x[column + 1], row_y[row], side_w, (0, -1 if row == -1 else 1))

        # tank straps: along each row, out through its strap gap to the bus
        exit_x = snap((column_x[COLUMNS] + column_x[COLUMNS + 1]) / 2)
        bus_x = snap(column_x[COLUMNS + 1] - plate / 2 - EXTENSION - 1.6)
        for row in range(rows):
            yc = row_y[row]
            gap = gap_y[(row + 1) // 2]
            draw.box("met4", exit_x - 0.2, yc - STRAP, column_x[1], yc + STRAP)
            draw.box("met4", exit_x - 0.2, min(yc, gap) - 0.2, exit_x + 0.2, max(yc, gap) + 0.2)
            draw.box("met4", bus_x, gap - 0.2, exit_x + 0.2, gap + 0.2)
        draw.box("met4", bus_x - 1.0, gap_y[0] - 0.2, bus_x, gap_y[-1] + 0.2)

    # SWITCH AND RESISTOR ROWS
    strips = {"p": [], "n": []}  # met1 strips to the trunks: (y, trunk x)
    requests = []
    gap_top = {}
    for bit in bits:
        mos, count, rpart, segments, outside, rheight = plans[bit]
        low, high, direction = places[bit]
        _, rmodel, rnets, rwidth, rlength = resistors["swp" + bit]
        nnets = resistors["swn" + bit][2]
        row_h = mos.finger + 3.2 + MOS_PITCH_EXTRA
        inside = 0 if outside else rheight + ROW_SPACE
        if direction > 0:
            res_top = low + rheight
            bases = [low + inside + index * row_h + 1.7 for index in range(count)]
        else:
            res_top = high
            bases = [high - inside - (index + 1) * row_h + 1.7 for index in range(count)]
        if outside:
            res_top = outer_rows[bit] + rheight / 2

        # resistors, in series segments that fold back and forth, their bias ends joined across the gap
        pitch = rpart.width + 0.4
        for draw, nets in ((art, rnets), (mirror, nnets)):
            ends_x = []
            for index in range(segments):
                yc = snap(res_top - rpart.width / 2 - index * pitch)
                (outer, inner), _, _ = resistor(draw, rmodel, nets[:2], rwidth, rlength / segments, -gap_half - 0.6, yc)
                ends_x.append((outer, inner, yc))
            for index in range(segments - 1):
                x = ends_x[index][1] if index % 2 == 0 else ends_x[index][0]
                draw.box("met1", x - 0.2, ends_x[index + 1][2], x + 0.2, ends_x[index][2])
            swp_y, inner, res_y = ends_x[0][2], ends_x[-1][1], ends_x[-1][2]
            draw.box("met1", min(trunk_x[bit] - 0.2, ends_x[0][0]), swp_y - 0.2, max(trunk_x[bit] + 0.2, ends_x[0][0]), swp_y + 0.2)
        art.box("met1", inner - 0.2, res_y - 0.2, -inner + 0.2, res_y + 0.2)
        art.cut("via1", gap_x[f"bias{bit}"], res_y, 0.15)
        gap_top[f"bias{bit}"] = res_y
        for side in ("p", "n"):
            strips[side].append((swp_y, trunk_x[bit]))
            requests.append((side, bit, swp_y))

        # One device a row, centred on the axis under the gap trunks, so that the strips to the two
        # trunk sets add up to one crossing of the column and not two.
        for base in bases:
            base = snap(base)
            left = snap(-mos.width / 2)
            right = snap(left + mos.width)
            mos.draw(art, left, base)
            drain, source, gate = snap(base + mos.finger + 0.7), snap(base - 0.7), snap(base + mos.finger + 1.385)
            art.box("met1", trunk_x[bit] - 0.2, drain - 0.2, right, drain + 0.2)
            art.box("met1", left, source - 0.2, -trunk_x[bit] + 0.2, source + 0.2)
            art.box("met1", min(left, -gap_half), gate - 0.2, max(right, gap_half), gate + 0.2)
            tap_strip(art, min(left, -gap_half), max(right, gap_half), base - 1.3, "n")
            if bit == bits[-1] and base == snap(bases[-1]):
                # the dummy rings and spare plates reach vss through this row's tap only
                tie = snap(base - 1.3)
                art.box("met1", trunk_x["vss"] - 0.2, tie - 0.2, -trunk_x["vss"] + 0.2, tie + 0.2)
                for side in ("p", "n"):
                    strips[side].append((tie, trunk_x["vss"]))
                    requests.append((side, "vss", tie))
            art.cut("via1", gap_x[f"gate{bit}"], gate, 0.15)
            art.cut("via1", gap_x["vss"], base - 1.3, 0.15)
            gap_top[f"gate{bit}"] = max(gap_top.get(f"gate{bit}", -1e9), gate)
            gap_top["vss"] = max(gap_top.get("vss", -1e9), base - 1.3)
            strips["p"].append((drain, trunk_x[bit]))
            strips["n"].append((source, trunk_x[bit]))
            requests.append(("p", bit, drain))
            requests.append(("n", bit, source))

    # PADS ON THE TRUNKS
    # A strip meets its trunk where no track passes, or jogs in met1 to the nearest free height.
    ends = {(side, bit): [ty for b, ty, _ in tracks[side] if b == bit] for side in ("p", "n") for bit in bits + ["vss"]}
    for side in ("p", "n"):
        ends[(side, "vss")] += [row_y[-1], row_y[rows]]
    for side, bit, y in requests:
        x = trunk_x[bit]
        draw = art if side == "p" else mirror
        busy = [ty for b, ty, _ in tracks[side] if b == bit or trunk_x[b] > x]
        passing = [sy for sy, sx in strips[side] if sx < x - 0.1]
        for step in range(80):
            target = snap(y + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            low, high = min(y, target), max(y, target)
            if any(target - 0.55 < ty < target + 0.95 for ty in busy):
                continue
            if target != y and any(low - 0.6 < sy < high + 0.6 for sy in passing):
                continue
            break
        else:
            raise SystemExit(f"no pad for bit {bit} at {y:.2f}")
        if target != y:
            draw.box("met1", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
        via12(draw, x, target)
        ends[(side, bit)].append(target + 0.4)

    # balance plates beyond the array's top or bottom, on the side of their bit's rows
    high_mark = snap(max(stack_high, max(max(ys) for ys in ends.values())) + 2.0)
    low_mark = snap(min(stack_low, min(min(ys) for ys in ends.values())) - 2.0)
    for bit, side_len in BALANCE.items():
        if bit not in trunk_x:
            continue
        x1 = snap(trunk_x[bit] - 1.0)
        x0 = snap(x1 - side_len)
        if places[bit][2] > 0:
            y0 = high_mark
            contact = snap(y0 + 0.6)
            high_mark = snap(y0 + side_len + 2.0)
        else:
            y0 = snap(low_mark - side_len)
            contact = snap(low_mark - 0.6)
            low_mark = snap(y0 - 2.0)
        y1 = snap(y0 + side_len)
        for side, draw in (("p", art), ("n", mirror)):
            draw.box("poly", x0, y0, x1, y1)
            draw.box("npc", x0 + 0.1, contact - 0.3, x1 - 0.1, contact + 0.3)
            draw.row_of("licon", x0 + 0.3, x1 - 0.3, contact, 0.17, 0.5)
            draw.box("li", x0 + 0.2, contact - 0.165, x1 - 0.2, contact + 0.165)
            draw.row_of("mcon", x0 + 0.3, x1 - 0.3, contact, 0.17, 0.5)
            draw.box("met1", x0 + 0.2, contact - 0.2, trunk_x[bit] + 0.15, contact + 0.2)
            via12(draw, trunk_x[bit], contact)
            ends[(side, bit)].append(contact + 0.4)
    stack_low = low_mark

    # trunks beside the arrays
    for (side, bit), ys in ends.items():
        draw = art if side == "p" else mirror
        draw.box("met3", trunk_x[bit] - 0.2, min(ys) - 0.2, trunk_x[bit] + 0.2, max(ys) + 0.2)

    # LOGIC
    # One slice a bit, its n devices then its p devices, both rows wiring into the channel between them.
    def mos_of(entry):
        name, kind, nets, width, length, fingers = entry
        return Mos(kind, tuple(nets), length, snap(width / fingers), fingers)

    slices = []
    for bit in bits:
        nmos = [mos_of(e) for e in logic if re.fullmatch(rf"x\D+{bit}", e[0]) and e[1] == "n"]
        pmos = [mos_of(e) for e in logic if re.fullmatch(rf"x\D+{bit}", e[0]) and e[1] == "p"]
        slices.append((nmos, pmos))
    widths = [sum(part.width + SLOT for part in nmos + pmos) + 0.6 for nmos, pmos in slices]
    left_count = len(slices) // 2
    origins, x = [], snap(-gap_half - 0.6 - sum(widths[:left_count]))
    for index, width in enumerate(widths):
        if index == left_count:
            x = snap(gap_half + 0.6)
        origins.append(x)
        x = snap(x + width)
    x0_all, x1_all = snap(origins[0] - 1.0), snap(origins[-1] + widths[-1] + 0.4)

    def place_row(draw, base, which):
        pins = []
        for (nmos, pmos), origin in zip(slices, origins):
            x = origin
            for part in nmos:
                if which == "n":
                    pins += part.draw(draw, x, base)
                x = snap(x + part.width + SLOT)
            for part in pmos:
                if which == "p":
                    pins += part.draw(draw, x, base)
                x = snap(x + part.width + SLOT)
        return pins

    scratch = Drawing(gdstk.Cell("scratch"))
    pins = [(pin, "n") for pin in place_row(scratch, 0.0, "n")] + [(pin, "p") for pin in place_row(scratch, 0.0, "p")]
    pins += [(("vss", "met1", x0_all, x1_all, -1.3), "n"), (("vdd", "met1", x0_all, x1_all, -1.3), "p")]
    used = list(gap_x.values())
    stubs, xs = [], {}
    for (net, _, x0, x1, py), row in sorted(pins, key=lambda item: (item[0][3] - item[0][2], item[0][2])):
        centre = (x0 + x1) / 2
        free = [snap(k * SLOT) for k in range(math.ceil((x0 + 0.2) / SLOT), math.floor((x1 - 0.2) / SLOT) + 1)]
        free = [s for s in free if all(abs(s - other) > SLOT - 1e-6 for other in used)]
        if not free:
            raise SystemExit(f"no stub slot for {net}")
        sx = min(free, key=lambda s: abs(s - centre))
        used.append(sx)
        stubs.append((net, sx, py, row))
        xs.setdefault(net, []).append(sx)
    for net in gap_nets:
        xs.setdefault(net, []).append(gap_x[net])
    lanes, lane_of = [], {}
    for net in sorted(xs, key=lambda net: (min(xs[net]), net)):
        low, high = min(xs[net]) - 0.2, max(xs[net]) + 0.2
        for index, lane_end in enumerate(lanes):
            if lane_end < low - 0.6:
                lanes[index] = high
                break
        else:
            index = len(lanes)
            lanes.append(high)
        lane_of[net] = index

    p_finger = max(part.finger for _, pmos in slices for part in pmos)
    n_finger = max(part.finger for nmos, _ in slices for part in nmos)
    p_base = snap(min(stack_low, -EXTENSION) - 2.0 - p_finger - 1.585)
    channel_top = snap(p_base - 1.9 - 1.0)
    track_y = {net: snap(channel_top - LOGIC_TRACK * index) for net, index in lane_of.items()}
    n_base = snap(channel_top - LOGIC_TRACK * len(lanes) - 1.0 - n_finger - 1.585)
    place_row(art, p_base, "p")
    place_row(art, n_base, "n")
    tap_strip(art, x0_all, x1_all, p_base - 1.3, "p")
    art.box("nwell", x0_all - 0.6, p_base - 1.9, x1_all + 0.6, p_base + p_finger + 0.6)
    tap_strip(art, x0_all, x1_all, n_base - 1.3, "n")
    for net in xs:
        art.box("met3", min(xs[net]) - 0.2, track_y[net] - 0.2, max(xs[net]) + 0.2, track_y[net] + 0.2)
    for net, sx, py, row in stubs:
        py = snap(py + (p_base if row == "p" else n_base))
        ty = track_y[net]
        art.cut("via1", sx, py, 0.15)
        art.box("met2", sx - 0.19, min(py, ty) - 0.19, sx + 0.19, max(py, ty) + 0.19)
        art.cut("via2", sx, ty, 0.2)
    for net in gap_nets:
        gx = gap_x[net]
        art.box("met2", gx - 0.15, track_y[net] - 0.19, gx + 0.15, gap_top[net] + 0.2)
        art.cut("via2", gx, track_y[net], 0.2)

    # PORT LABELS
    def label(text, layer, x, y):
        number, datatype = layer
        art.box(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    bus_x = snap(column_x[COLUMNS + 1] - plate / 2 - EXTENSION - 1.6)
    label("p", PIN4, bus_x - 0.5, middle)
    label("n", PIN4, -bus_x + 0.5, middle)
    for net in [f"code{bit}" for bit in bits] + ["vsw", "vdd", "vss"]:
        label(net, (70, 16), min(xs[net]), track_y[net])

    write(library, out)
    return {"cells": cells, "column_x": column_x, "row_y": row_y, "side": side_w}


def main():
    command_line("Draws qlc_bank: two common-centroid MIM arrays about the switch column.", "qlc_bank", build)


if __name__ == "__main__":
    main()
