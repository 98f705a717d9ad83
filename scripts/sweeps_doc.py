#!/usr/bin/env python3
import argparse
import datetime
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sweep_netlists  # noqa: E402

CORNERS = ("tt", "ss_hot")
POINT_FIGURES = ("f_ghz", "i_lead_deg", "amp_vpk")
MODEL_FIGURE = "pn_1m_dbc"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SWEEPS = {
    "ch": {"title": "Coupling capacitance", "column": "C_h (fF)", "target": "sweep-ch", "unit": " fF", "symbol": "C_h"},
    "q": {"title": "Coil Q", "column": "Q", "target": "sweep-q", "unit": "", "symbol": "Q"},
}


class DocError(RuntimeError):
    pass


# RUN FOLDERS

def figures(log, names):
    """The named figures of one bench run, or the reason that there are none."""
    if not log.is_file():
        return None, "not run"
    found = {}
    last = ""
    for line in log.read_text(errors="replace").splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            last = text
        match = FIGURE_LINE.match(text)
        if match and match.group(1) in names:
            if match.group(1) in found:
                return None, f"failed: {match.group(1)} printed twice"
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"failed: {match.group(1)} = {match.group(2)}"
    missing = [name for name in names if name not in found]
    if missing:
        return None, "failed: " + (last or "no output")
    return found, None


def sweep_rows(folder, sweep, table):
    rows = []
    for name, spec in table.items():
        if spec["sweep"] != sweep:
            continue
        for corner in CORNERS:
            spec_dir = folder / name / "spec"
            point, point_error = figures(spec_dir / "point" / corner / "command.log", POINT_FIGURES)
            model, model_error = figures(spec_dir / "model" / corner / "command.log", (MODEL_FIGURE,))
            rows.append({"name": name, "value": spec["value"], "corner": corner, "point": point,
                         "point_error": point_error, "model": model, "model_error": model_error})
    return rows


def command_of(folder):
    """The make target, the commit and the signoff command of a sweep run."""
    path = folder / "command.txt"
    if not path.is_file():
        return None
    lines = path.read_text().strip().splitlines()
    if len(lines) != 3 or not lines[0].startswith("make ") or not lines[2].startswith("signoff sim "):
        raise DocError(f"{path}: not a sweep command record")
    return dict(zip(("target", "commit", "signoff"), lines))


# DOCUMENT

def cell(values, name, digits):
    return f"{values[name]:.{digits}f}" if values else ""


def sweep_section(sweep, rows, command):
    words = SWEEPS[sweep]
    lines = [f"## {words['title']}", ""]
    if command is None:
        return lines + [f"`make {words['target']}` has not been run, so there is no table.", ""]
    lines += [f"Made by `{command['target']}` at commit {command['commit']}, which runs `{command['signoff']}` for each point.", ""]
    lines.append(f"| Point | {words['column']} | Corner | f (GHz) | I leads Q (deg) | Amplitude (V) | PN at 1 MHz (dBc/Hz), model |")
    lines.append("|---|---|---|---|---|---|---|")
    for row in rows:
        point = row["point"]
        model = row["model"]
        lines.append(
            f"| {row['name']} | {row['value']:g} | {row['corner']} | {cell(point, 'f_ghz', 4) or row['point_error']} | "
            f"{cell(point, 'i_lead_deg', 2)} | {cell(point, 'amp_vpk', 3)} | {cell(model, MODEL_FIGURE, 1) or row['model_error']} |"
        )
    lines.append("")
    for corner in CORNERS:
        done = [row for row in rows if row["corner"] == corner and row["point"]]
        if len(done) < 2:
            continue
        first, last = done[0], done[-1]
        lines.append(
            f"- At {corner}, as {words['symbol']} goes from {first['value']:g} to {last['value']:g}{words['unit']}, the frequency goes from {first['point']['f_ghz']:.4f} to "
            f"{last['point']['f_ghz']:.4f} GHz, the phase by which I leads Q from {first['point']['i_lead_deg']:.2f} to {last['point']['i_lead_deg']:.2f} deg "
            f"and the amplitude from {first['point']['amp_vpk']:.3f} to {last['point']['amp_vpk']:.3f} V."
        )
    lines.append("")
    failures = [row for row in rows if row["point_error"] and row["point_error"] != "not run"]
    failures += [row for row in rows if row["model_error"] and row["model_error"] != "not run"]
    if failures:
        lines += ["The following runs failed, and their figures are missing from the table:", ""]
        lines += [f"- {row['name']} at {row['corner']}: {row['point_error'] or row['model_error']}" for row in failures]
        lines.append("")
    if all(row["model_error"] == "not run" for row in rows):
        lines += ["The model bench was not part of this run, so the phase-noise column reads 'not run'.", ""]
    elif any(row["model_error"] == "not run" for row in rows):
        lines += ["The phase-noise column reads 'not run' where the model bench was not part of the run.", ""]
    return lines


def document(folder):
    table = sweep_netlists.variants()
    plates = ", ".join(f"{spec['plate_um']} um ({spec['value']:g} fF)" for spec in table.values() if spec["sweep"] == "ch")
    lines = [
        "# Sweeps",
        "",
        "The coupling capacitor C_h sets the lead of the injected current on the other tank's voltage, "
        "and the coil Q sets the tank's parallel resistance and with it the amplitude, the start-up margin and the phase noise. "
        "We sweep both on the whole macro at code 127, vtune at vdd/2 and trim 8, at tt and at ss_hot, the worst corner of the amplitude and loop-gain rows.",
        "",
        "Each point is a copy of the netlists with one edit, written by `scripts/sweep_netlists.py` into build/sweeps/netlists, "
        "and is run through `signoff/sweeps/pufquadlc-sweeps.toml`, which CI does not run. "
        "This file is written by `scripts/sweeps_doc.py` from the run folders under build/sweeps.",
        "",
        f"- C_h is the square cap_mim_m3_1 plate of each coupling stage, {plates}, from the kit's 2.00 fF/um2 and 0.19 fF/um at tt. The design uses 5 um.",
        "- The coil's series and parallel loss resistors are scaled together by Q/12, so the Q stays as flat over the band as the design's 12.",
        "",
        "The frequency, the I/Q lead and the amplitude are transistor figures from one transient of 220 ns per point (benches/macro.py point). "
        "The core is its schematic in these runs, because C_h is a device of the drawn core, so the core's extracted wiring is absent and the frequencies read higher than the signed-off ones at the same code. "
        "The trim stays at 8 for every point, whereas the amplitude rows are judged at the trim that the amplitude procedure chooses per process (15 at ss), "
        "so an amplitude here shows the sensitivity and is not held to the 0.55 to 1.1 V window. "
        "Phase noise is the model's Leeson-type estimate, not a simulation of noise in the oscillator. "
        "It is taken at 1 MHz from 1.90 GHz, at the code nearest 1.90 GHz with vtune at vdd/2 and at the same trim 8 (benches/model.py --estimate-only), "
        "so a point where it fails is one where the model finds no oscillation at that code, not at code 127.",
        "",
        f"The runs were read on {datetime.date.today().isoformat()}.",
        "",
    ]
    for sweep in SWEEPS:
        sweep_folder = folder / sweep
        lines += sweep_section(sweep, sweep_rows(sweep_folder, sweep, table), command_of(sweep_folder))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/sweeps.md from the sweep run folders.")
    parser.add_argument("folder", type=pathlib.Path, help="build/sweeps")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/sweeps.md"))
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        print(f"sweeps_doc: {args.folder} is missing", file=sys.stderr)
        return 1
    try:
        text = document(args.folder)
    except DocError as error:
        print(f"sweeps_doc: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
