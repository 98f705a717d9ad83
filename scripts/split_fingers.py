#!/usr/bin/env python3
"""Split each merged MOSFET of more than --fingers fingers into equal devices of at most that many."""

import argparse
import math
import re
import sys

MOS = re.compile(r"^(X\S*)\s+(\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def split(lines, limit):
    out = []
    for line in lines:
        found = MOS.match(line)
        values = dict(re.findall(r"(\w+)=(\S+)", found.group(3))) if found else {}
        fingers = int(float(values.get("nf", 1)))
        if not found or fingers <= limit:
            out.append(line)
            continue
        count = math.ceil(fingers / limit)
        for index in range(count):
            share = fingers // count + (1 if index < fingers % count else 0)
            sized = {key: float(values[key]) * share / fingers for key in SUMMED if key in values}
            text = " ".join(f"{key}={value:.6g}" for key, value in sized.items())
            out.append(f"{found.group(1)}_{index} {found.group(2)} {text} l={values['l']} nf={share}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--fingers", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{args.netlist}: no subcircuit")
        if args.fingers < 1:
            raise ValueError("--fingers must be at least 1")
        result = split(lines, args.fingers)
    except (OSError, ValueError, KeyError) as error:
        print(f"split_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
