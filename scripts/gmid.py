#!/usr/bin/env python3
"""Make gm/ID tables for nfet_01v8 and pfet_01v8 with ngspice at the four corners."""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

CORNERS = {
    "tt": ("tt", 27.0, 1.8),
    "ss_cold": ("ss", -40.0, 1.62),
    "ss_hot": ("ss", 105.0, 1.62),
    "ff_cold": ("ff", -40.0, 1.98),
}
LENGTHS = [0.15, 0.18, 0.25, 0.5, 1.0]
WIDTH = 5.0
COLUMNS = ["vgs", "id_per_um", "gm_per_um", "gds_per_um", "cgg_per_um", "vth"]


def deck(process, temp, vdd, lengths):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = f"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [
        "gm/ID sweep",
        f".lib {lib} {process}",
        f".temp {temp}",
        f"vds dn 0 {vdd / 2}",
        "vgs gn 0 0",
        f"vdp dp 0 {vdd / 2}",
        f"vgp gp 0 {vdd}",
        f"vdd sup 0 {vdd}",
    ]
    for index, length in enumerate(lengths):
        # source and drain areas of a single finger, 0.29 um diffusion each side
        geometry = f"w={WIDTH} l={length} ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}"
        lines.append(f"xn{index} dn gn 0 0 sky130_fd_pr__nfet_01v8 {geometry}")
        lines.append(f"xp{index} dp gp sup sup sky130_fd_pr__pfet_01v8 {geometry}")
    lines += [".option num_threads=1", ".control"]
    probes = []
    for index in range(len(lengths)):
        for kind in ("n", "p"):
            device = f"@m.x{kind}{index}.msky130_fd_pr__{kind}fet_01v8"
            probes += [f"{device}[{name}]" for name in ("id", "gm", "gds", "cgg", "vth")]
    lines += ["save " + " ".join(probes), f"dc vgs 0 {vdd} 0.01"]
    for index in range(len(lengths)):
        for kind in ("n", "p"):
            device = f"@m.x{kind}{index}.msky130_fd_pr__{kind}fet_01v8"
            lines.append(
                f"wrdata {kind}{index}.dat {device}[id] {device}[gm] {device}[gds] {device}[cgg] {device}[vth]"
            )
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfet_deck(text, vdd):
    # the pfet sweep reuses vgs: its gate runs from vdd down to 0
    return text.replace(f"vgp gp 0 {vdd}", f"egp gp 0 vol='{vdd}-v(gn)'")


def read_columns(path):
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 10:
        raise ValueError(f"{path}: unexpected shape {raw.shape}")
    # wrdata writes a sweep column before every vector
    return raw[:, 0], raw[:, 1::2]


def run_corner(name, lengths, out_dir):
    process, temp, vdd = CORNERS[name]
    work = out_dir / name
    work.mkdir(parents=True, exist_ok=True)
    text = pfet_deck(deck(process, temp, vdd, lengths), vdd)
    (work / "gmid.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "gmid.sp"], cwd=work, capture_output=True, text=True, timeout=600
    )
    (work / "gmid.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {name}, see {work / 'gmid.log'}")
    tables = {}
    for index, length in enumerate(lengths):
        for kind in ("n", "p"):
            vgs, data = read_columns(work / f"{kind}{index}.dat")
            current = np.abs(data[:, 0])
            # every column but vgs and vth is per um of width
            table = np.column_stack([vgs, current / WIDTH, data[:, 1] / WIDTH, data[:, 2] / WIDTH, data[:, 3] / WIDTH, np.abs(data[:, 4])])
            key = f"{kind}fet_01v8_l{length:g}"
            np.savetxt(out_dir / f"{name}_{key}.csv", table, delimiter=",", header=",".join(COLUMNS), comments="")
            tables[key] = table
    return tables


def vgs_at(table, gm_id):
    """Vgs at a given gm/ID, on the strong-inversion side of the peak."""
    ratio = table[:, 2] / np.maximum(table[:, 1], 1e-15)
    valid = (table[:, 1] > 1e-9 / WIDTH) & (ratio > 0)
    vgs, ratio = table[valid, 0], ratio[valid]
    peak = int(np.argmax(ratio))
    side_vgs, side_ratio = vgs[peak:], ratio[peak:]
    if gm_id > side_ratio[0] or gm_id < side_ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} outside the table")
    return float(np.interp(gm_id, side_ratio[::-1], side_vgs[::-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--lengths", nargs="*", type=float, default=LENGTHS)
    args = parser.parse_args(argv)
    out_dir = pathlib.Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in args.corners:
        tables = run_corner(name, args.lengths, out_dir)
        for key, table in tables.items():
            print(f"{name} {key}: vgs at gm/ID 10 = {vgs_at(table, 10):.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
