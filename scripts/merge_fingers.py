#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one MOSFET each, keeping every capacitor."""

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{args.netlist}: no subcircuit")
        merged = merge(lines)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
