#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into MOSFETs, keeping every capacitor.

By default the fingers of each device become one MOSFET. With --fingers N a merged device of more
than N fingers is written as equal devices of at most N fingers, and with --identical only lines
that are the same device (same nets, model and sizes) are merged. Equal devices in parallel are
one instance with m = their count, which ngspice simulates as exactly that many devices while
evaluating one, and with mult = their count, which the kit's mismatch term divides by as it does
for that many devices' area.
"""

import argparse
import math
import re
import sys

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text):
    found = dict(re.findall(r"(\w+)=(\S+)", text))
    try:
        return {key: float(value) for key, value in found.items()}
    except ValueError as error:
        raise ValueError(f"unreadable parameter in '{text}'") from error


def merge(lines):
    """Fingers with the same gate, bulk, model and length across the same two nets are one device."""
    groups, order, out = {}, [], []
    for line in lines:
        found = MOS.match(line)
        if not found:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest)
        if "w" not in values or "l" not in values:
            raise ValueError(f"{name}: no w or l")
        key = (model, values["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "nf": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        group = groups[key]
        group["nf"] += int(values.get("nf", 1))
        for k in SUMMED:
            group[k] += values.get(k, 0.0)
    devices = []
    for index, key in enumerate(order):
        model, length, gate, bulk, _ = key
        group = groups[key]
        devices.append(
            f"Xm{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={group['w']:.6g} l={length:.6g} nf={group['nf']} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
        )
    ends = [i for i, line in enumerate(out) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError("expected exactly one .ends")
    return out[:ends[0]] + devices + out[ends[0]:]


def split(lines, limit):
    """Each merged MOSFET of more than limit fingers as equal shares of at most limit fingers.

    Shares of the same size are one instance with m and mult = their count.
    """
    out = []
    for line in lines:
        found = MOS.match(line)
        values = parameters(found.group(7)) if found else {}
        fingers = int(values.get("nf", 1))
        if not found or fingers <= limit:
            out.append(line)
            continue
        count = math.ceil(fingers / limit)
        shares = {}
        for index in range(count):
            share = fingers // count + (1 if index < fingers % count else 0)
            shares[share] = shares.get(share, 0) + 1
        nets = " ".join(found.group(index) for index in range(2, 7))
        for index, (share, copies) in enumerate(sorted(shares.items(), reverse=True)):
            sized = {key: values[key] * share / fingers for key in SUMMED if key in values}
            text = " ".join(f"{key}={value:.6g}" for key, value in sized.items())
            multiple = f" m={copies} mult={copies}" if copies > 1 else ""
            out.append(f"{found.group(1)}_{index} {nets} {text} l={values['l']:.6g} nf={share}{multiple}")
    return out


def identical(lines):
    """MOSFET lines that differ only in their instance name, as the first of them with m and mult = their count."""
    counts, out = {}, []
    for line in lines:
        key = _device(line)
        if key is not None and key in counts:
            counts[key] += 1
            continue
        if key is not None:
            counts[key] = 1
        out.append((line, key))
    return [f"{line} m={counts[key]} mult={counts[key]}" if key is not None and counts[key] > 1 else line
            for line, key in out]


def _device(line):
    """Nets, model and sizes of a MOSFET line, or None for any other line."""
    found = MOS.match(line)
    if not found:
        return None
    values = parameters(found.group(7))
    if "m" in values or "mult" in values:
        raise ValueError(f"{found.group(1)}: already has m or mult")
    return found.groups()[1:6] + (tuple(sorted(values.items())),)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--fingers", type=int, help="largest device after merging, in fingers")
    mode.add_argument("--identical", action="store_true", help="merge only lines that are the same device")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{args.netlist}: no subcircuit")
        if args.fingers is not None and args.fingers < 1:
            raise ValueError("--fingers must be at least 1")
        if args.identical:
            merged = identical(lines)
        else:
            merged = merge(lines)
            if args.fingers is not None:
                merged = split(merged, args.fingers)
    except (OSError, ValueError, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
