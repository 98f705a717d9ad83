#!/usr/bin/env python3
import argparse
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "netlist"

# CAP_MIM_M3_1 AT TT
MIM_AREA_FF = 2.00  # per um2
MIM_EDGE_FF = 0.19  # per um of perimeter

# COIL AT Q = 12
COIL_Q = 12.0
SERIES_OHM = 1.94
PARALLEL_OHM = 1120.0

PLATES_UM = (3, 4, 5, 6, 7)
COIL_QS = (8, 10, 12, 14, 16)


class SweepError(RuntimeError):
    pass


def mim_ff(plate):
    return MIM_AREA_FF * plate * plate + MIM_EDGE_FF * 4 * plate


def variants():
    """Every sweep point by name, with its sweep, its value and the edit it makes."""
    table = {}
    for plate in PLATES_UM:
        table[f"ch_w{plate}"] = {"sweep": "ch", "value": round(mim_ff(plate), 1), "plate_um": plate,
                                 "file": "qlc_core.spice", "edit": plate_edit(plate)}
    for quality in COIL_QS:
        table[f"q{quality}"] = {"sweep": "q", "value": quality, "file": "qlc_coil.spice", "edit": coil_edit(quality)}
    return table


# NETLIST EDITS

def replace_once(text, pattern, replacement, name):
    new, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SweepError(f"{name}: {count} matches of {pattern!r}, exactly one expected")
    return new


def plate_edit(plate):
    def edit(text, name):
        return replace_once(text, r"^(\.subckt qlc_coupling .*\bchw=)5\s*$", rf"\g<1>{plate}", name)
    return edit


def coil_edit(quality):
    # Series and parallel loss scale together, so the Q stays as flat over the band as at 12.
    series = SERIES_OHM * COIL_Q / quality
    parallel = PARALLEL_OHM * quality / COIL_Q

    def edit(text, name):
        text = replace_once(text, r"^r1 mid b 1\.94\s*$", f"r1 mid b {series:.4g}", name)
        return replace_once(text, r"^r2 a b 1\.12k\s*$", f"r2 a b {parallel:.5g}", name)
    return edit


def write_variant(name, spec, out):
    folder = out / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source in sorted(NETLISTS.glob("*.spice")):
        shutil.copy(source, folder / source.name)
    target = folder / spec["file"]
    target.write_text(spec["edit"](target.read_text(), str(target)))
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the netlist copies of sweep points under build/sweeps.")
    parser.add_argument("names", nargs="+", help="sweep points, for example ch_w3 q8")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "sweeps" / "netlists")
    args = parser.parse_args(argv)
    table = variants()
    try:
        for name in args.names:
            if name not in table:
                raise SweepError(f"unknown sweep point {name}; known: {' '.join(table)}")
            print(write_variant(name, table[name], args.out))
    except (SweepError, OSError) as error:
        print(f"sweep_netlists: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
