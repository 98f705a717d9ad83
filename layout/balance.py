#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SECTION_NETS = ["gp", "gn", "tail", "t1", "t2", "t3", "t4", "t6", "t7", "xcpl_ctail", "xcpl_c6", "xcpl_c7",
                "xcpl_gcp", "xcpl_gcn"]
GATE_PAIRS = [("gp", "gn"), ("xcpl_gcp", "xcpl_gcn")]
TANK_COUPLINGS = [("ip", "qp"), ("ip", "qn"), ("in", "qp"), ("in", "qn")]

# A quarter turn of the quadrature (I to Q, Q to -I) maps the core onto itself, so every
# coupling should equal those of its images. Section Q maps onto section I with p and n swapped.
TURN = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip"}
for name in SECTION_NETS:
    swapped = {"gp": "gn", "gn": "gp", "xcpl_gcp": "xcpl_gcn", "xcpl_gcn": "xcpl_gcp"}.get(name, name)
    TURN[f"xsi_{name}"] = f"xsq_{name}"
    TURN[f"xsq_{name}"] = f"xsi_{swapped}"


class Garbled(Exception):
    pass


def number(text):
    text = text.lower()
    for suffix in ("meg",):
        if text.endswith(suffix):
            return float(text[:-3]) * 1e6
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def read(path):
    """Capacitors of the extracted core, in fF, keyed by their two nets."""
    if not path.is_file():
        raise Garbled(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt qlc_core ") for line in lines):
        raise Garbled(f"{path}: no qlc_core subcircuit")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise Garbled(f"{path}: qlc_core is not closed")
    couplings = {}
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise Garbled(f"{path}:{index}: capacitor with too few fields")
        try:
            farads = number(words[3])
        except ValueError:
            raise Garbled(f"{path}:{index}: capacitor value {words[3]!r}") from None
        key = frozenset(words[1:3])
        couplings[key] = couplings.get(key, 0.0) + farads * 1e15
    if not couplings:
        raise Garbled(f"{path}: no capacitors")
    return couplings


def totals(couplings):
    per_net = {}
    for key, ff in couplings.items():
        for net in key:
            per_net[net] = per_net.get(net, 0.0) + ff
    return per_net


def limit(first, second):
    return max(1.0, 0.02 * max(first, second))


def pair_rows(per_net):
    rows = [("I/Q", "ip", "qp"), ("I/Q", "in", "qn")]
    rows += [("I/Q", f"xsi_{name}", f"xsq_{name}") for name in SECTION_NETS]
    rows += [("p/n", "ip", "in"), ("p/n", "qp", "qn")]
    rows += [("p/n", f"{section}_{p}", f"{section}_{n}") for section in ("xsi", "xsq") for p, n in GATE_PAIRS]
    missing = sorted({net for _, a, b in rows for net in (a, b)} - per_net.keys())
    if missing:
        raise Garbled("nets missing from the extracted netlist: " + " ".join(missing))
    return rows


def orbit(key):
    found, current = [], key
    for _ in range(4):
        found.append(current)
        current = frozenset(TURN.get(net, net) for net in current)
    return found


def main():
    parser = argparse.ArgumentParser(description="Compares the extracted capacitance of I and Q nets and of p and n nets.")
    parser.add_argument("netlist", type=Path, nargs="?", default=ROOT / "build/extracted/qlc_core.spice")
    parser.add_argument("--couplings", type=int, default=0, metavar="COUNT",
                        help="also list the COUNT net-to-net couplings that differ most from their quadrature images")
    args = parser.parse_args()
    try:
        couplings = read(args.netlist)
        per_net = totals(couplings)
        rows = pair_rows(per_net)
    except (Garbled, OSError, UnicodeDecodeError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 2

    # TOTALS PER NET
    print(f"{'pair':5} {'net':16} {'fF':>7} {'net':16} {'fF':>7} {'diff':>6}  ")
    worst = 0.0
    for kind, a, b in rows:
        diff = per_net[a] - per_net[b]
        over = abs(diff) > limit(per_net[a], per_net[b])
        worst = max(worst, abs(diff) / limit(per_net[a], per_net[b]))
        print(f"{kind:5} {a:16} {per_net[a]:7.1f} {b:16} {per_net[b]:7.1f} {diff:+6.1f}  {'over' if over else ''}")

    # I TO Q TANK COUPLINGS
    values = [couplings.get(frozenset(pair), 0.0) for pair in TANK_COUPLINGS]
    print()
    print("tank coupling, fF: " + ", ".join(f"{a}-{b} {ff:.2f}" for (a, b), ff in zip(TANK_COUPLINGS, values)))
    print(f"tank coupling spread: {max(values) - min(values):.2f} fF")
    print(f"worst pair: {worst:.2f} of its limit (1 fF or 2%, whichever is larger)")

    # COUPLINGS AGAINST THEIR IMAGES
    if args.couplings:
        spreads, seen = [], set()
        for key in couplings:
            if len(key) < 2 or key in seen or not any(net in TURN for net in key):
                continue
            images = orbit(key)
            seen.update(images)
            found = [couplings.get(image, 0.0) for image in images]
            spreads.append((max(found) - min(found), images, found))
        print()
        for spread, images, found in sorted(spreads, key=lambda item: -item[0])[:args.couplings]:
            names = "  ".join(f"{'-'.join(sorted(image))} {ff:.2f}" for image, ff in zip(images, found))
            print(f"{spread:5.2f}  {names}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
