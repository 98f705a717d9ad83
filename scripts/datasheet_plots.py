#!/usr/bin/env python3
# Makes the datasheet's plots in doc/ from one signoff run of signoff/pufquadlc.toml.
import argparse
import csv
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
STAMP = "made by scripts/datasheet_plots.py from {run}"


class PlotError(RuntimeError):
    pass


# READERS

def read_csv(path):
    """Columns of a CSV file with a header line, as lists of floats."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise PlotError(f"{path} has no data")
    names = [name.strip() for name in rows[0]]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise PlotError(f"{path}:{number}: {len(row)} fields against {len(names)} names")
        for name, field in zip(names, row):
            try:
                columns[name].append(float(field))
            except ValueError:
                raise PlotError(f"{path}:{number}: {field!r} is not a number") from None
    return names, columns


def figure_in_log(log, name):
    """The one value printed as 'name = value' in a run's log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log.read_text(), flags=re.MULTILINE) if log.is_file() else []
    if len(found) != 1:
        raise PlotError(f"{log}: expected one {name} line, found {len(found)}")
    return float(found[0])


def mismatch_samples(spec):
    """iq_error_deg of every mismatch sample, in sample order."""
    folders = sorted(spec.glob("mismatch/*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no mismatch samples under {spec}")
    return [figure_in_log(folder / "command.log", "iq_error_deg") for folder in folders]


def slowest_lock_corner(spec):
    """Corner whose FLL run took the most reference cycles to lock, and that count."""
    cycles = {corner: figure_in_log(spec / "fll_model" / corner / "command.log", "fll_cycles") for corner in CORNERS}
    corner = max(cycles, key=cycles.get)
    return corner, cycles[corner]


# PLOTS

def stamp(axes, run):
    axes.text(0.99, 0.01, STAMP.format(run=run), transform=axes.transAxes, ha="right", va="bottom",
              fontsize=6, color="#777777")


def save(figure, axes, run, out):
    stamp(axes, run)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_tuning(spec, run, out):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner in CORNERS:
        names, columns = read_csv(spec / "model" / corner / "tuning.csv")
        code = columns[names[0]]
        low, high = columns[names[1]], columns[names[-1]]
        line, = axes.plot(code, [value / 1e9 for value in low], label=f"{corner}, vtune 0.1 V")
        axes.plot(code, [value / 1e9 for value in high], color=line.get_color(), linestyle="--",
                  label=f"{corner}, vtune vdd - 0.1 V")
    axes.axhspan(1.40, 1.90, color="#dddddd", zorder=0, label="1.40 to 1.90 GHz")
    axes.set_xlabel("bank code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning at each corner, model")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, axes, run, out)


def plot_amplitude(spec, run, out):
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for corner in CORNERS:
        names, columns = read_csv(spec / "model" / corner / "amplitude.csv")
        axes.plot(columns[names[0]], columns[names[1]], label=corner)
    axes.axhline(0.55, color="k", linewidth=0.8, linestyle=":")
    axes.axhline(1.10, color="k", linewidth=0.8, linestyle=":")
    axes.set_xlabel("bank code")
    axes.set_ylabel("differential amplitude (V peak)")
    axes.set_title("Tank amplitude at the chosen trim, model")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, axes, run, out)


def plot_phase_noise(spec, run, out):
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for corner in CORNERS:
        names, columns = read_csv(spec / "model" / corner / "phase_noise.csv")
        axes.semilogx(columns[names[0]], columns[names[1]], label=corner)
    axes.plot([1e6], [-112], marker="x", color="k", linestyle="none", label="-112 dBc/Hz at 1 MHz")
    axes.set_xlabel("offset from 1.90 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise after trim, Leeson estimate from the model")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    save(figure, axes, run, out)


def plot_mismatch(spec, run, out):
    values = mismatch_samples(spec)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.hist(values, bins=12, color="#1f77b4", edgecolor="white")
    axes.set_xlabel("I/Q phase error (deg)")
    axes.set_ylabel("samples")
    axes.set_title(f"I/Q error at 1.65 GHz, tt, {len(values)} mismatch samples: sigma {sigma:.2f} deg")
    axes.grid(alpha=0.3)
    save(figure, axes, run, out)
    return len(values), sigma


def plot_fll_lock(spec, run, out):
    corner, _ = slowest_lock_corner(spec)
    names, columns = read_csv(spec / "fll_model" / corner / "fll_trace.csv")
    if names[:5] != ["cycle", "frequency_hz", "code", "dac", "target_hz"]:
        raise PlotError(f"fll_trace.csv at {corner} has columns {names}")
    target = columns["target_hz"][0]
    error = [1e6 * (value - target) / target for value in columns["frequency_hz"]]
    figure, (whole, near) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=100, sharex=True)
    whole.step(columns["cycle"], [value / 1e9 for value in columns["frequency_hz"]], where="post")
    whole.axhline(target / 1e9, color="k", linewidth=0.8, linestyle=":", label=f"target {target / 1e9:.4f} GHz")
    whole.set_ylabel("frequency (GHz)")
    whole.set_title(f"One lock on the model at {corner}, the corner with the slowest lock")
    whole.legend(fontsize=8)
    whole.grid(alpha=0.3)
    near.step(columns["cycle"], error, where="post")
    near.axhspan(-200, 200, color="#dddddd", zorder=0, label="200 ppm")
    near.set_ylim(-1500, 1500)
    near.set_xlabel("reference cycles from start (50 MHz)")
    near.set_ylabel("error (ppm)")
    near.legend(fontsize=8)
    near.grid(alpha=0.3)
    save(figure, near, run, out)
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one signoff run of the whole macro.")
    parser.add_argument("run", type=pathlib.Path, help="the run's folder, for example build/signoff/pufquadlc")
    parser.add_argument("--name", required=True, help="words that name the run on each plot")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    try:
        plot_tuning(spec, args.name, args.out / "tuning.png")
        plot_amplitude(spec, args.name, args.out / "amplitude.png")
        plot_phase_noise(spec, args.name, args.out / "phase_noise.png")
        count, sigma = plot_mismatch(spec, args.name, args.out / "iq_error.png")
        lock_corner = plot_fll_lock(spec, args.name, args.out / "fll_lock.png")
    except (PlotError, OSError, KeyError, IndexError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"# wrote tuning.png, amplitude.png, phase_noise.png, iq_error.png ({count} samples, sigma {sigma:.3f} deg) "
          f"and fll_lock.png ({lock_corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
