#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from core import SLOT, TRACK, Drawing, Mim, Mos, Resistor, command_line, flatten, land, read_netlist, snap, tap_strip, write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "qlc_vdac"
LVTN = (125, 44)

GAP = 0.6          # between devices of one kind
KIND_GAP = 1.4     # n to p, keeps the n-well 0.8 um from the next tap
COLUMN_GAP = 0.4   # between resistor columns
LONE_WIDTH = 2.8   # a transistor with a tap strip of its own needs four stub slots
DUMMIES = 2        # dummy units at each end of the array
TRUNK_GAP = 1.0    # from the array to the first trunk

# FLOORPLAN
# Rows from the bottom up. The mode switch, the filter and the input inverters sit below the
# array, next to the vtune pin and the code inputs. The leg drivers sit above the array, where
# every leg's top end lands, and send their stubs down.
ROWS = ["switch", "array", "drivers"]
SWITCH_ORDER = ["xcf", "xswn", "xswp", "xmodebp", "xmodeb"]


def row_of(name, model):
    if "res_" in model:
        return "array"
    if name.startswith("xd"):
        return "drivers"
    return "switch"


def make_element(model, nets, sizes):
    if "fet" in model:
        fingers = int(sizes.get("nf", 1))
        part = Mos("p" if "pfet" in model else "n", nets[:3], sizes["l"], snap(sizes["w"] / fingers), fingers)
        part.lvt = model.endswith("_lvt")
        return part
    if "cap_mim" in model:
        return Mim(nets, snap(sizes["w"]), snap(sizes["l"]))
    return Resistor(model, nets, snap(sizes["w"]), snap(sizes["l"]))


def kind_of(part):
    return part.kind if isinstance(part, Mos) else None


# ARRAY
def series_pairs(resistors, usage):
    """Two units whose shared node reaches nothing else form one 2R leg."""
    pairs, taken = [], set()
    for name, (_, nets, _) in resistors.items():
        for node in nets[:2]:
            users = [other for other in usage[node] if other != name]
            if len(users) == 1 and users[0] in resistors and len(usage[node]) == 2 and name not in taken and users[0] not in taken:
                pairs.append((name, users[0], node))
                taken |= {name, users[0]}
    return pairs, taken


def array_columns(resistors, usage, output):
    """Mirror pairs of units about the array's centre, each bit's pairs spread evenly over the half.

    An upper leg is a unit between a leg net and the output; the rest form the lower ladder, whose
    series 2R legs are mirrored whole. Units left over (an odd upper leg and the ladder's single units)
    are mirrored with each other, the odd upper leg innermost."""
    pairs, in_pairs = series_pairs(resistors, usage)
    legs, singles = {}, []
    for name, (_, nets, _) in resistors.items():
        if name in in_pairs:
            continue
        if output in nets[:2]:
            other = nets[1] if nets[0] == output else nets[0]
            if all(output in resistors[user][1][:2] for user in usage[other] if user in resistors):
                legs.setdefault(other, []).append(name)
                continue
        singles.append(name)

    categories, leftovers = [], []
    for net in sorted(legs, key=lambda net: -len(legs[net])):
        units = legs[net]
        categories.append([(units[2 * k], units[2 * k + 1]) for k in range(len(units) // 2)])
        if len(units) % 2:
            leftovers.append(units[-1])
    leftovers += singles
    ladder = [(leftovers[2 * k], leftovers[2 * k + 1]) for k in range(len(leftovers) // 2)]
    ladder += [(a, b) for a, b, _ in pairs]
    categories.append(ladder)
    centre = [leftovers[-1]] if len(leftovers) % 2 else []

    keyed = []
    for rank, category in enumerate(categories):
        for index, pair in enumerate(category):
            keyed.append(((index + 0.5) / len(category), -rank, pair))
    half = [pair for _, _, pair in sorted(keyed, key=lambda item: item[:2])]
    left = [a for a, _ in half][::-1]
    right = [b for _, b in half]
    return left + centre + right, {node: (a, b) for a, b, node in pairs}


def oriented(nets, inner, high):
    """Resistor ends as (top, bottom): a series pair's inner node at the bottom, driven legs on top."""
    a, b = nets[:2]
    if inner in (a, b):
        return (b, a) if a == inner else (a, b)
    return (b, a) if high(b) > high(a) else (a, b)


# CHANNELS
def assign_slots(pins, band):
    """Gives each pin a stub x, as near the pin's middle as is free: transistor pins first, which have
    three to a part, then the tap strips, then the resistor ends, which have a column each.

    The channel's tracks are stacked in three bands: nets of the row below, nets of both rows, nets of
    the row above. A stub from below reaches no higher than the middle band and one from above no lower,
    so the two rows may share an x unless both stubs go to the middle band."""
    used = {"lower": set(), "upper": set()}
    middle_used = {"lower": set(), "upper": set()}
    stubs = []
    order = {Mos: 0, type(None): 1, Mim: 1, Resistor: 2}
    for pin in sorted(pins, key=lambda pin: (order[type(pin["part"])], pin["x1"] - pin["x0"], pin["x0"])):
        side, other = pin["side"], "upper" if pin["side"] == "lower" else "lower"
        taken = used[side] | (middle_used[other] if band[pin["net"]] == 1 else set())
        middle = (pin["x0"] + pin["x1"]) / 2
        free = [k for k in range(math.ceil((pin["x0"] + 0.2) / SLOT), math.floor((pin["x1"] - 0.2) / SLOT) + 1) if k not in taken]
        if not free:
            raise SystemExit(f"no free stub slot for {pin['net']} near x = {middle:.2f}")
        slot = min(free, key=lambda k: (round(abs(k * SLOT - middle), 4), k))
        used[side].add(slot)
        if band[pin["net"]] == 1:
            middle_used[side].add(slot)
        stubs.append(pin | {"x": snap(slot * SLOT)})
    return stubs


def pack_tracks(spans):
    """Nets whose spans do not overlap share a track; returns each net's track index from the row below."""
    ends, index = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for track, end in enumerate(ends):
            if end + 1.0 < low:
                ends[track] = high
                index[net] = track
                break
        else:
            index[net] = len(ends)
            ends.append(high)
    return index, len(ends)


def build(netlist, out):
    cells = read_netlist(netlist)
    ports = cells[CELL]["ports"]
    devices = {name: (model, nets, sizes) for name, model, nets, sizes in flatten(cells, CELL, {p: p for p in ports})}
    usage = {}
    for name, (model, nets, _) in devices.items():
        for node in set(nets[:3] if "fet" in model else nets[:2]):
            usage.setdefault(node, []).append(name)
    output = "vtune_int"

    # DEVICES BY ROW
    resistors = {name: device for name, device in devices.items() if row_of(name, device[0]) == "array"}
    drivers = [name for name, device in devices.items() if row_of(name, device[0]) == "drivers"]
    driver_nets = {node for name in drivers for node in devices[name][1][:3]}
    switch_nets = {node for name, device in devices.items() if row_of(name, device[0]) == "switch" for node in device[1][:2]}

    def high(net):
        return 2 if net in driver_nets else 0 if net in switch_nets else 1

    columns, inner = array_columns(resistors, usage, output)
    inner_of = {unit: node for node, pair in inner.items() for unit in pair}
    unit = next(iter(resistors.values()))
    dummy = ("dummy", Resistor(unit[0], ("vss", "vss"), snap(unit[2]["w"]), snap(unit[2]["l"])))
    array = [dummy] * DUMMIES
    for name in columns:
        model, nets, sizes = resistors[name]
        array.append((name, make_element(model, oriented(nets, inner_of.get(name), high), sizes)))
    array += [dummy] * DUMMIES

    # Each bit's stack (pull-up, enable, enable, pull-down) is kept together, every other one mirrored,
    # so that neighbouring stacks share an n-well or a substrate tap.
    stacks = {}
    for name in drivers:
        stacks.setdefault(name[-1], []).append(name)
    driver_row = []
    for index, bit in enumerate(sorted(stacks, key=lambda bit: (bit.isdigit(), bit))):
        stack = sorted(stacks[bit], key=lambda name: ("xdpd", "xdpe", "xdne", "xdnd", "xdnt").index(name[:4]))
        driver_row += stack if index % 2 else stack[::-1]

    switch_row = [name for name in SWITCH_ORDER if name in devices]
    inverters = sorted((name for name, device in devices.items() if row_of(name, device[0]) == "switch" and name not in switch_row),
                       key=lambda name: (name[-1], name))
    for index in range(0, len(inverters), 2):
        pair = inverters[index:index + 2]
        switch_row += pair[::-1] if index // 2 % 2 else pair

    rows = {
        "switch": [(name, make_element(*devices[name])) for name in switch_row],
        "array": array,
        "drivers": [(name, make_element(*devices[name])) for name in driver_row],
    }

    library = gdstk.Library("pufquadlc", unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    art = Drawing(cell)
    scratch = Drawing(gdstk.Cell("scratch"))

    # HORIZONTAL PLACEMENT
    # lone transistors widened
    for parts in rows.values():
        kinds = [None] + [kind_of(part) for _, part in parts] + [None]
        for index, (_, part) in enumerate(parts):
            if kinds[index + 1] and kinds[index] != kinds[index + 1] != kinds[index + 2]:
                part.width = snap(max(part.width, LONE_WIDTH))

    # Every row is centred on x = 0. Pins are found by drawing each part once at y = 0.
    layout = {}
    for row_name in ROWS:
        parts, x, previous = [], 0.0, "start"
        for name, part in rows[row_name]:
            if previous != "start":
                x += COLUMN_GAP if row_name == "array" else GAP if kind_of(part) == previous else KIND_GAP
            parts.append([name, part, x])
            x = snap(x + part.width)
            previous = kind_of(part)
        shift = snap(-x / 2)
        for entry in parts:
            entry[2] = snap(entry[2] + shift)
        layout[row_name] = parts

    def groups(parts):
        """Runs of neighbouring transistors of one kind, which share a tap strip and an n-well."""
        runs = []
        for name, part, x in parts:
            kind = kind_of(part)
            if runs and runs[-1]["kind"] == kind:
                runs[-1]["x1"] = x + part.width
                runs[-1]["finger"] = max(runs[-1]["finger"], part.finger if kind else 0)
            else:
                runs.append({"kind": kind, "x0": x, "x1": x + part.width, "finger": part.finger if kind else 0})
        return [run for run in runs if run["kind"]]

    relative, extent = {}, {}
    for row_name in ROWS:
        pins, bottom, top = [], 0.0, 0.0
        for name, part, x in layout[row_name]:
            for net, layer, x0, x1, y in part.draw(scratch, x, 0.0):
                pins.append({"net": net, "layer": layer, "x0": x0, "x1": x1, "y": y, "part": part})
            bottom, top = min(bottom, part.bottom), max(top, part.top)
        if row_name == "array":
            tie = bottom - 0.9
            bottom = tie - 0.4
            x0, x1 = layout[row_name][0][2], layout[row_name][-1][2] + layout[row_name][-1][1].width
            pins.append({"net": "vss", "layer": "met1", "x0": x0, "x1": x1, "y": tie, "part": None})
        else:
            bottom = -1.9
            for run in groups(layout[row_name]):
                pins.append({"net": "vdd" if run["kind"] == "p" else "vss", "layer": "met1",
                             "x0": run["x0"], "x1": run["x1"], "y": -1.3, "part": None})
        relative[row_name], extent[row_name] = pins, (bottom, top)

    # STUBS
    # Channel 0 lies between the switch row and the array, channel 1 between the array and the drivers.
    # The array's bottom ends go down to channel 0 and its top ends up to channel 1.
    channel_pins = [[], []]
    for pin in relative["switch"]:
        channel_pins[0].append(pin | {"row": "switch", "side": "lower"})
    for pin in relative["array"]:
        low = pin["y"] < (extent["array"][1] + extent["array"][0]) / 2
        channel_pins[0 if low else 1].append(pin | {"row": "array", "side": "upper" if low else "lower"})
    for pin in relative["drivers"]:
        channel_pins[1].append(pin | {"row": "drivers", "side": "upper"})
    bands, stubs = [], []
    for entries in channel_pins:
        sides = {}
        for pin in entries:
            sides.setdefault(pin["net"], set()).add(pin["side"])
        band = {net: 1 if len(found) == 2 else 0 if "lower" in found else 2 for net, found in sides.items()}
        bands.append(band)
        stubs.append(assign_slots(entries, band))

    # TRUNKS
    # A net in both channels gets a vertical met2 trunk left of the array, at least a slot from every
    # stub of the switch and driver rows, since the drivers' stubs come down over the trunks' upper ends.
    nets_in = [{stub["net"] for stub in placed} for placed in stubs]
    shared = sorted(nets_in[0] & nets_in[1], key=lambda net: (net not in ports, net))
    blocked = [stub["x"] for placed in stubs for stub in placed if stub["row"] != "array"]
    x, trunk_x = min(layout[row][0][2] for row in ("switch", "array")) - TRUNK_GAP, {}
    for net in shared:
        while any(abs(x - other) < SLOT - 1e-6 for other in blocked):
            x = snap(x - 0.2)
        trunk_x[net] = x
        blocked.append(x)
        x = snap(x - TRACK)

    # TRACKS
    # Each band is packed on its own, and the bands are stacked with the lower row's nets at the bottom.
    tracks = []
    for placed, band in zip(stubs, bands):
        spans = {}
        for stub in placed:
            low, high = spans.get(stub["net"], (stub["x"], stub["x"]))
            spans[stub["net"]] = (min(low, stub["x"]), max(high, stub["x"]))
        for net in spans:
            if net in trunk_x:
                spans[net] = (min(trunk_x[net], spans[net][0]), max(trunk_x[net], spans[net][1]))
        index, count = {}, 0
        for level in range(3):
            found, used = pack_tracks({net: span for net, span in spans.items() if band[net] == level})
            index |= {net: count + track for net, track in found.items()}
            count += used
        tracks.append((spans, index, count))

    # VERTICAL PLACEMENT
    base = {"switch": -extent["switch"][0]}
    row_top = base["switch"] + extent["switch"][1]
    track_y = []
    for channel, following in ((0, "array"), (1, "drivers")):
        spans, index, count = tracks[channel]
        first = snap(row_top + 0.8)
        track_y.append({net: snap(first + index[net] * TRACK) for net in spans})
        last = first + (count - 1) * TRACK
        base[following] = snap(last + TRACK + 0.6 - extent[following][0])
        row_top = base[following] + extent[following][1]

    # DRAWING
    for row_name in ROWS:
        y = base[row_name]
        for name, part, x in layout[row_name]:
            part.draw(art, x, y)
            if getattr(part, "lvt", False):
                art.box(LVTN, x - 0.1, y - 0.4, x + part.width + 0.1, y + part.finger + 0.4)
        if row_name == "array":
            x0, x1 = layout[row_name][0][2], layout[row_name][-1][2] + layout[row_name][-1][1].width
            tie = y + extent[row_name][0] + 0.4
            tap_strip(art, x0, x1, tie, "n")
            continue
        for run in groups(layout[row_name]):
            tap_strip(art, run["x0"], run["x1"], y - 1.3, run["kind"])
            if run["kind"] == "p":
                art.box("nwell", run["x0"] - 0.6, y - 1.9, run["x1"] + 0.6, y + run["finger"] + 0.6)

    for channel, placed in enumerate(stubs):
        for stub in placed:
            y = base[stub["row"]] + stub["y"]
            ty = track_y[channel][stub["net"]]
            part = stub["part"]
            land(art, stub["layer"], stub["x"], y, part.plate[2] if isinstance(part, Mim) else None)
            art.box("met2", stub["x"] - 0.19, min(y, ty) - 0.19, stub["x"] + 0.19, max(y, ty) + 0.19)
            art.cut("via2", stub["x"], ty, 0.2)
        spans = tracks[channel][0]
        for net, (low, high) in spans.items():
            ty = track_y[channel][net]
            art.box("met3", low - 0.2, ty - 0.2, high + 0.2, ty + 0.2)
            if net in trunk_x:
                art.cut("via2", trunk_x[net], ty, 0.2)
    for net, x in trunk_x.items():
        low, high = track_y[0][net], track_y[1][net]
        art.box("met2", x - 0.2, low - 0.2, x + 0.2, high + 0.2)

    # PORT LABELS
    for net in ports:
        channel = 0 if net in track_y[0] else 1
        xs = [stub["x"] for stub in stubs[channel] if stub["net"] == net]
        art.label(net, "met3", min(xs), track_y[channel][net])

    write(library, out)
    return {row: [(name, x, base[row], part) for name, part, x in layout[row]] for row in ROWS}


def main():
    command_line("Draws qlc_vdac: the ladder as one mirrored array of unit resistors.", "qlc_vdac", build)


if __name__ == "__main__":
    main()
