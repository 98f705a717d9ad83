#!/usr/bin/env python3
"""Write doc/crossings.md from the run that `make crossings` leaves in build/crossings/run."""

import argparse
import csv
import datetime
import pathlib
import sys

CORNERS = ["ff_hot_lowv", "ss_cold_plow", "ff_cold_phigh", "sf_cold_lowv", "fs_cold_lowv"]
CORNER_WORDS = {
    "ff_hot_lowv": "ff, 1.62 V, 105 C, res and cap low",
    "ss_cold_plow": "ss, 1.62 V, -40 C, res and cap low",
    "ff_cold_phigh": "ff, 1.98 V, -40 C, res and cap high",
    "sf_cold_lowv": "sf, 1.62 V, -40 C, typical passives",
    "fs_cold_lowv": "fs, 1.62 V, -40 C, typical passives",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of the crossing run")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run)
    try:
        table = (run / "spec" / "table.md").read_text().strip().splitlines()
        if not table or not table[0].startswith("| Row |"):
            raise ValueError(f"{run}: not a signoff results table")
        values = {}
        with open(run / "spec" / "values.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], {}).setdefault(record["where"], []).append(float(record["value"]))
        if not values:
            raise ValueError(f"{run}: no values")
    except (OSError, ValueError, KeyError) as error:
        print(f"crossings_doc: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run at the crossing corners that the specification's ranges allow beyond the four locked corners. This file is written by `scripts/crossings_doc.py` from that run; CI does not run it.",
        "",
        f"The run of {datetime.date.today().isoformat()} was made by `{args.command}` (configuration `signoff/crossings/pufquadlc-crossings.toml`). The core is simulated from its extraction.",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {CORNER_WORDS[name]} |" for name in CORNERS]
    lines += ["", "## Rows at the crossings", "", "The table is signoff's own, with each row's worst value over the five crossings.", ""]
    lines += table
    lines += ["", "## Values per crossing", "", "Where a bench prints a row more than once, the cell gives the least and greatest value.", ""]
    lines.append("| Row | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    for row, by_corner in values.items():
        cells = []
        for name in CORNERS:
            found = by_corner.get(name)
            if not found:
                cells.append("no value")
            elif min(found) == max(found):
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
