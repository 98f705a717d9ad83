#!/usr/bin/env python3
import math
from pathlib import Path

import gdstk

from core import GAP, MIM_GAP, Drawing, Mim, Mos, Resistor, command_line, flatten, read_netlist, snap, tap_strip, write

ROOT = Path(__file__).resolve().parent.parent
CELL = "qlc_varactor"

LVTN = (125, 44)
PIN = {"met1": (68, 16), "met2": (69, 16), "met4": (71, 16)}
STUB = 0.19      # half width of a met2 line, encloses a via2
JOG = 0.8        # pitch of the met3 jogs between the device row and the MIMs
MAX_FINGER = 1.5  # widest MOS capacitor finger


def label(art, text, layer, x, y):
    number, datatype = PIN[layer]
    art.box(PIN[layer], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    art.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def via1(art, x, y):
    art.cut("via1", x, y, 0.15)
    art.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def line(art, x, y0, y1):
    art.box("met2", x - STUB, min(y0, y1) - STUB, x + STUB, max(y0, y1) + STUB)


def pick(ranges, prefer=None):
    """A point at least 0.3 um inside every range, nearest to prefer (else the middle)."""
    low = max(r[0] for r in ranges) + 0.3
    high = min(r[1] for r in ranges) - 0.3
    if low > high:
        return None
    target = (low + high) / 2 if prefer is None else min(max(prefer, low), high)
    return snap(target)


# NETLIST
def sections(netlist):
    """Sections of the p side, inner first: the vss-biased section sits next to the axis."""
    cells = read_netlist(netlist)
    ports = cells[CELL]["ports"]
    parts = list(flatten(cells, CELL, {port: port for port in ports}))
    found = {}
    for name, model, nets, sizes in parts:
        if "cap_mim" in model:
            found.setdefault(nets[1], {"tank": nets[0], "mims": [], "fets": [], "resistors": []})["mims"].append((name, sizes))
    for name, model, nets, sizes in parts:
        if "fet" in model:
            found[nets[0]]["fets"].append((name, model, sizes))
        elif "res" in model:
            found[nets[0]]["resistors"].append((name, model, nets, sizes))

    def key(node):
        rail = found[node]["resistors"][0][2][1]
        return (rail != "vss", rail, node)

    p_side = sorted((node for node, section in found.items() if section["tank"] == "p"), key=key)
    n_side = sorted((node for node, section in found.items() if section["tank"] == "n"), key=key)

    # The n side is drawn as the mirror image of the p side, so it must hold the same devices.
    def shape(node):
        section = found[node]
        return ([sizes for _, sizes in section["mims"]], [(model, sizes) for _, model, sizes in section["fets"]],
                [(model, nets[1], sizes) for _, model, nets, sizes in section["resistors"]])

    if [shape(node) for node in p_side] != [shape(node) for node in n_side]:
        raise SystemExit("the n side of qlc_varactor differs from its p side; the mirrored layout can't draw it")
    for node in p_side:
        if len(found[node]["mims"]) != 1 or len(found[node]["resistors"]) != 1 or not found[node]["fets"]:
            raise SystemExit(f"section {node} needs one MIM, one bias resistor and at least one MOS capacitor")
    return [found[node] | {"node": node} for node in p_side], ports


# DRAWING
def build(netlist, out):
    p_sections, ports = sections(netlist)
    library = gdstk.Library("pufquadlc", unit=1e-6, precision=1e-9)
    top = library.new_cell(CELL)
    half = gdstk.Cell("half")
    art, whole = Drawing(half), Drawing(top)

    # element sizes
    mims = [Mim(("p", s["node"]), snap(s["mims"][0][1]["w"]), snap(s["mims"][0][1]["l"])) for s in p_sections]
    fets = []
    for s in p_sections:
        for name, model, sizes in s["fets"]:
            # Narrow fingers share their drains, which takes a third of the diffusion off the section
            # node and cuts the gate resistance. LVS merges the fingers back into the schematic's device.
            fingers = max(int(sizes.get("nf", 1)), math.ceil(sizes["w"] / MAX_FINGER - 1e-9))
            device = Mos("n", (s["node"], "vtune", s["node"]), sizes["l"], snap(sizes["w"] / fingers), fingers)
            fets.append((s["node"], "lvt" in model, device))
    finger = fets[0][2].finger
    if any(device.finger != finger for _, _, device in fets):
        raise SystemExit("every MOS capacitor needs the same finger width, so that the gate straps line up")
    dummy = Mos("n", ("vss",) * 3, fets[-1][2].length, finger, 2, "left")

    # COLUMNS
    # Each section has a column under its MIM, inner section next to the axis. Its bias resistor is folded
    # into an odd number of series segments under the column, so that the section end comes out on top
    # and the rail end at the bottom. LVS merges the segments back into one resistor.
    columns, right = [], -MIM_GAP / 2
    for mim in mims:
        columns.append((snap(right - mim.width), snap(right)))
        right = snap(right - mim.width - MIM_GAP)
    resistors = []
    for s, (left_edge, right_edge) in zip(p_sections, columns):
        _, model, nets, sizes = s["resistors"][0]
        segment_width = Resistor(model, nets, snap(sizes["w"]), 1.0).width
        count = int((right_edge - left_edge + GAP) / (segment_width + GAP))
        count -= 1 - count % 2
        if count < 1:
            raise SystemExit(f"no room for the bias resistor of {s['node']}")
        length = snap(sizes["l"] / count)
        resistors.append([Resistor(model, nets, snap(sizes["w"]), length) for _ in range(count)])

    # ROWS
    # From the bottom: the vvar rail, the resistors, the tap strip, the MOS row, the jogs, the MIMs, the p strap.
    rail_y = 0.5
    head = resistors[0][0].head
    resistor_base = snap(rail_y + 1.2 + head - 0.2)
    resistor_top = max(resistor_base + group[0].length + head for group in resistors)
    tie = snap(resistor_top + 0.4 + 1.0)
    fet_base = snap(tie + 1.3)
    strap = snap(fet_base + finger + 1.385)
    outer_sections = len(p_sections) - 1
    jog_y = [snap(strap + 1.0 + JOG * (outer_sections - k)) for k in range(len(p_sections))]
    mim_base = snap(strap + 1.0 + JOG * max(outer_sections, 0) + 1.0)
    plate_top = snap(mim_base + max(mim.length for mim in mims))
    tank_y = snap(plate_top + 1.6)

    # resistors, right-aligned in their columns
    tops, rails = [], []
    for group, (left_edge, right_edge) in zip(resistors, columns):
        width = group[0].width
        xs = [snap(right_edge - (index + 1) * width - index * GAP) for index in range(len(group))]
        pins = [segment.draw(art, x, resistor_base) for segment, x in zip(group, xs)]
        # pins[i] = [(top net, ...), (bottom net, ...)]; segment 0 is innermost and carries the section end
        for index in range(len(group) - 1):
            end = 0 if index % 2 else 1
            bar = pins[index][end][4]
            art.box("met1", xs[index + 1] + width, bar - 0.2, xs[index], bar + 0.2)
        tops.append((xs[0], xs[0] + width, pins[0][0][4]))
        rails.append((group[0].nets[1], xs[-1], xs[-1] + width, pins[-1][1][4]))

    # MOS row outward from the axis, then the dummy
    x, bars = -GAP / 2, {}
    placed = []
    for node, lvt, device in fets:
        x0 = snap(x - device.width)
        device.draw(art, x0, fet_base)
        if lvt:
            diff_left = snap(x0 + (device.width - device.diff_width) / 2)
            art.box(LVTN, diff_left - 0.18, fet_base - 0.18, diff_left + device.diff_width + 0.18, fet_base + finger + 0.18)
        bars.setdefault(node, []).append((x0, snap(x)))
        placed.append((x0, snap(x)))
        x = x0 - GAP
    dummy_left = snap(x - dummy.width)
    dummy.draw(art, dummy_left, fet_base)
    row_left = dummy_left

    # source, drain and gate straps joined across the gaps
    source_y, drain_y = fet_base - 0.7, fet_base + finger + 0.7
    for node, spans in bars.items():
        for (_, inner), (outer, _) in zip(spans[1:], spans[:-1]):
            for y in (source_y, drain_y):
                art.box("met1", inner, y - 0.2, outer, y + 0.2)
    for (x0, _), (_, x1) in zip(placed[:-1], placed[1:]):
        art.box("met1", x1, strap - 0.2, x0, strap + 0.2)

    # MIMs with their top plates out to the tank strap
    for mim, (left_edge, right_edge), s in zip(mims, columns, p_sections):
        mim.draw(art, left_edge, mim_base)
        middle = (left_edge + right_edge) / 2
        art.box("met4", middle - 0.5, plate_top - 0.6, middle + 0.5, tank_y)
    art.box("met4", columns[-1][0] + 0.4, tank_y - 0.5, columns[0][1] - 0.4, tank_y + 0.5)

    # SECTION NODES
    # A met2 line in each column runs from the resistor's top bar to a via2 on a met3 tab under the MIM.
    # Where the section's devices lie outside its column, a met3 jog brings them over to that line.
    stubs = []
    for k, (s, column, (r0, r1, top_bar)) in enumerate(zip(p_sections, columns, tops)):
        spans = bars[s["node"]]
        device_range = (min(a for a, _ in spans), max(b for _, b in spans))
        shared = pick([(r0, r1), column, device_range])
        x_line = shared if shared is not None else pick([(r0, r1), column])
        tab_y = mim_base - 0.45
        art.box("met3", x_line - 0.2, tab_y - 0.2, x_line + 0.2, mim_base)
        art.cut("via2", x_line, tab_y, 0.2)
        line(art, x_line, top_bar, tab_y)
        via1(art, x_line, top_bar)
        if shared is not None:
            for y in (source_y, drain_y):
                via1(art, x_line, y)
            continue
        x_stub = pick([device_range], (device_range[0] + device_range[1]) / 2)
        y = jog_y[k]
        line(art, x_stub, source_y, y)
        for bar in (source_y, drain_y):
            via1(art, x_stub, bar)
        for at in (x_stub, x_line):
            art.cut("via2", at, y, 0.2)
        art.box("met3", x_line - 0.2, y - 0.2, x_stub + 0.2, y + 0.2)
        stubs.append(x_stub)

    # RAILS
    # vss-biased resistors rise to the tap strip on met2; the others drop to the vvar rail.
    for net, x0, x1, bar in rails:
        if net == "vss":
            avoid = stubs
            x_vss = max((snap(x0 + 0.5), snap(x1 - 0.5)), key=lambda x: min([abs(x - a) for a in avoid] or [0]))
            line(art, x_vss, bar, tie)
            via1(art, x_vss, bar)
            via1(art, x_vss, tie)
        else:
            x_rail = snap((x0 + x1) / 2)
            line(art, x_rail, rail_y, bar)
            via1(art, x_rail, bar)

    # MIRROR
    for polygon in half.polygons:
        top.add(polygon.copy())
        top.add(polygon.copy().mirror((0, 0), (0, 1)))

    # SHARED ACROSS THE AXIS
    # Drawn whole, so that no cut row meets its own mirror image at the axis.
    whole.box("met1", -placed[0][1], strap - 0.2, placed[0][1], strap + 0.2)
    x0, x1 = row_left, -row_left
    tap_strip(whole, x0, x1, tie, "n")
    vvar_x = max(abs(x0) for _, x0, _, _ in rails) + 0.2
    whole.box("met2", -vvar_x, rail_y - 0.3, vvar_x, rail_y + 0.3)

    # PORT LABELS
    tank_x = snap((columns[-1][0] + columns[0][1]) / 2)
    label(whole, "p", "met4", tank_x, tank_y)
    label(whole, "n", "met4", -tank_x, tank_y)
    label(whole, "vtune", "met1", 0, strap)
    label(whole, "vss", "met1", 0, tie)
    label(whole, "vvar", "met2", 0, rail_y)
    for port in ports:
        if port not in ("p", "n", "vtune", "vss", "vvar"):
            raise SystemExit(f"port {port} has no place in the varactor layout")

    write(library, out)
    return top


def main():
    command_line("Draws qlc_varactor, its n side the mirror image of its p side.", "qlc_varactor", build)


if __name__ == "__main__":
    main()
