#!/usr/bin/env python3
"""Band-search testbench in Icarus around the model's tuning table, at the typical corner."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "band_search.sv"
BENCH = ROOT / "tests" / "logic" / "band_search_tb.sv"
CODES = 256
SHARDS = 4
SUMMARY = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
TALLY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
RESULT = ("PASS ", "MISS ", "UNKNOWN ")


class LogicError(RuntimeError):
    pass


# TUNING TABLE

def read_table(path):
    """Frequencies in Hz from lines of 'code frequency_hz', code 0 first; # starts a comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: missing")
    frequencies = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            code, value = int(fields[0]), float(fields[1])
        except (IndexError, ValueError) as error:
            raise LogicError(f"{path}:{number}: unreadable line {line!r}") from error
        if len(fields) != 2:
            raise LogicError(f"{path}:{number}: expected two fields, got {line!r}")
        if code != len(frequencies):
            raise LogicError(f"{path}:{number}: code {code} where code {len(frequencies)} was expected")
        frequencies.append(value)
    return check_table(frequencies, str(path))


def check_table(frequencies, source="table"):
    table = np.asarray(frequencies, dtype=float)
    if table.shape != (CODES,):
        raise LogicError(f"{source}: {table.size} codes, {CODES} expected")
    if not np.all(np.isfinite(table)) or np.any(table <= 1e8) or np.any(table >= 1e10):
        raise LogicError(f"{source}: frequencies outside 0.1 to 10 GHz")
    return table


def write_table(path, table):
    lines = [f"{code} {value:.9e}" for code, value in enumerate(check_table(table))]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_table(workdir):
    """The model's tuning table at this run's corner, vtune at mid-supply, written for the testbench."""
    sys.path.insert(0, str(ROOT))
    import model

    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise LogicError("not run by signoff: SIGNOFF_VDD unset")
    path = pathlib.Path(workdir) / "tuning_table.txt"
    try:
        env = model.corner_env()
        table = check_table(model.tuning_table(env, float(vdd) / 2), "model.tuning_table")
        model.write_table(path, table)
    except model.ModelError as error:
        raise LogicError(f"model: {error}") from error
    if not np.allclose(read_table(path), table, rtol=1e-6):
        raise LogicError(f"{path}: the written table does not read back as the model's")
    return path, table


# ICARUS

def require(tool):
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        candidate = pathlib.Path(folder) / tool
        if candidate.is_file() and os.access(candidate, os.X_OK):
            return str(candidate)
    raise LogicError(f"{tool} is not on PATH")


def compile_bench(workdir):
    image = pathlib.Path(workdir) / "band_search_tb.vvp"
    run = subprocess.run([require("iverilog"), "-g2012", "-s", "band_search_tb", "-o", str(image),
                          str(RTL), str(BENCH)], capture_output=True, text=True)
    if run.returncode != 0:
        raise LogicError(f"iverilog exit {run.returncode}: {run.stderr.strip()}")
    return image


def run_bench(image, table_path, targets_path=None, timeout=1800):
    command = [require("vvp"), "-n", str(image), f"+table={table_path}"]
    if targets_path is not None:
        command.append(f"+targets={targets_path}")
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"vvp did not finish in {timeout} s") from error
    log = pathlib.Path(targets_path).with_suffix(".log") if targets_path else pathlib.Path(image).with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise LogicError(f"vvp exit {run.returncode}, see {log}: {(run.stdout + run.stderr).strip()[-500:]}")
    return run.stdout


def run_in_parts(plan, runs, folder, stem, write, run, parse):
    """The plan split in order over parallel runs of the testbench, each part parsed, results in plan order."""
    size = math.ceil(len(plan) / runs)
    parts = [plan[index:index + size] for index in range(0, len(plan), size)]
    paths = [pathlib.Path(folder) / f"{stem}_{index}.txt" for index in range(len(parts))]
    for path, part in zip(paths, parts):
        write(path, part)
    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        outputs = list(pool.map(run, paths))
    results = []
    for part, output in zip(parts, outputs):
        results += parse(output, part)
    return results


def run_cases(image, table_path, shard=0, shards=1, cases=None, timeout=1800):
    """One shard of the case list, with its own log beside the image."""
    image = pathlib.Path(image)
    command = [require("vvp"), "-n", str(image), f"+table={table_path}", f"+shard={shard}", f"+shards={shards}"]
    if cases is not None:
        command.append(f"+cases={cases}")
    log = image.with_name(f"{image.stem}_shard{shard}of{shards}.log")
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"shard {shard} of {shards}: vvp did not finish in {timeout} s") from error
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise LogicError(f"shard {shard} of {shards}: vvp exit {run.returncode}, see {log}: "
                         f"{(run.stdout + run.stderr).strip()[-500:]}")
    if not TALLY.search(run.stdout):
        raise LogicError(f"shard {shard} of {shards}: no summary, see {log}")
    return run.stdout


def merge(texts):
    """Shard outputs as one run's: results in shard order, counts summed, the longest runs kept."""
    lines = []
    figures = {"failures": 0, "unknown_outputs": 0, "ref_cycles": 0, "lock_cycles": 0}
    passed = failed = 0
    for shard, text in enumerate(texts):
        tally = TALLY.findall(text)
        if len(tally) != 1:
            raise LogicError(f"shard {shard}: {len(tally)} summary lines, one expected")
        passed += int(tally[0][0])
        failed += int(tally[0][1])
        found = summary(text, list(figures))
        for name in ("failures", "unknown_outputs"):
            figures[name] += found[name]
        for name in ("ref_cycles", "lock_cycles"):
            figures[name] = max(figures[name], found[name])
        lines += [line for line in text.splitlines() if line.startswith(RESULT)]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines.append(f"{passed} passed, {failed} failed")
    return "\n".join(lines) + "\n"


def run_shards(image, table_path, shards=SHARDS, cases=None, timeout=1800):
    """The case list split over parallel runs of the testbench, merged."""
    with concurrent.futures.ThreadPoolExecutor(shards) as pool:
        texts = list(pool.map(lambda shard: run_cases(image, table_path, shard, shards, cases, timeout),
                              range(shards)))
    text = merge(texts)
    pathlib.Path(image).with_suffix(".log").write_text(text)
    return text


def summary(text, names):
    """Integer figures printed once each as 'name = value' at the end of a testbench run."""
    found = {}
    for name, value in SUMMARY.findall(text):
        if name not in names:
            continue
        if name in found:
            raise LogicError(f"{name} printed twice")
        try:
            found[name] = int(value)
        except ValueError as error:
            raise LogicError(f"{name} = {value} is not a whole number") from error
        if found[name] < 0:
            raise LogicError(f"{name} = {value} is negative")
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("the testbench did not print " + ", ".join(missing))
    return found


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="a tuning table file in place of the model's")
    args = parser.parse_args(argv)

    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-")
    try:
        if args.table:
            table_path = pathlib.Path(args.table).resolve()
            read_table(table_path)
        else:
            table_path, _ = model_table(workdir)
        image = compile_bench(workdir)
        text = run_shards(image, table_path)
        figures = summary(text, ["failures", "unknown_outputs", "ref_cycles"])
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith("MISS ") or line.startswith("UNKNOWN "):
            print(line)
    for name in ("failures", "unknown_outputs", "ref_cycles"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
