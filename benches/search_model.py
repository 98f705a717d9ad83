#!/usr/bin/env python3
"""Band search in Icarus on the model's tuning table at one corner: code error and search length."""

import argparse
import math
import os
import pathlib
import re
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic import LogicError, compile_bench, model_table, read_table, run_bench, run_in_parts, summary  # noqa: E402

WINDOW_CYCLES = 512
REF_PERIOD = 20e-9
BAND = (1.40e9, 1.90e9)
BAND_TARGETS = 64
CARRY_CODES = (127, 128)
TOP_CODES = tuple(range(250, 256))
FINE_PHASES = 8
LONGEST_PHASES = 16
GOLDEN = (math.sqrt(5) - 1) / 2

# The plan is split in order over parallel runs of the testbench.
RUNS = 4

# A search that ends without done gives no code, so it counts one code beyond the widest distance.
NO_CODE = 256

SEARCH = re.compile(r"^search (\d+) target (\d+) first_edge_ns (\S+) code (\d+) cycles (\d+) done ([01]) error ([01])$")


# TARGETS

def counts(table):
    """Expected count of both div16 edges over one window, per code."""
    return 2.0 * np.asarray(table) / 16.0 * WINDOW_CYCLES * REF_PERIOD


def nearest_code(table, target):
    return int(np.argmin(np.abs(counts(table) - target)))


def div_period_ns(table, code):
    return 16e9 / table[code]


def targets(table):
    """(target count, first div16 edge in ns) for each search.

    The band gets 64 targets, each at its own phase. Around the major carry and the top codes the
    targets sit on either side of each code's count and between neighbours, at several phases,
    and a target below every count keeps every bit, which is the longest path.
    """
    expected = counts(table)
    plan = []

    for index in range(BAND_TARGETS):
        frequency = BAND[0] + (BAND[1] - BAND[0]) * (index + 0.5) / BAND_TARGETS
        target = int(round(2.0 * frequency / 16.0 * WINDOW_CYCLES * REF_PERIOD))
        fraction = (index * GOLDEN) % 1.0
        plan.append((target, 0.25 + fraction * div_period_ns(table, nearest_code(table, target))))

    fine = set()
    for code in CARRY_CODES + TOP_CODES:
        fine.add(int(math.floor(expected[code])))
        fine.add(int(math.ceil(expected[code])))
        if code < 255 and code != 127:
            fine.add(int(round((expected[code] + expected[code + 1]) / 2)))
    fine.add(int(round((expected[127] + expected[128]) / 2)))
    for target in sorted(fine):
        period = div_period_ns(table, nearest_code(table, target))
        for phase in range(FINE_PHASES):
            plan.append((target, 0.25 + phase * period / FINE_PHASES))

    longest = int(math.floor(expected.min())) - 1
    period = div_period_ns(table, 255)
    for phase in range(LONGEST_PHASES):
        plan.append((longest, 0.1 + phase * period / LONGEST_PHASES))

    for target, _ in plan:
        if not 0 <= target < 8192:
            raise LogicError(f"target {target} does not fit the 13-bit target")
    return plan


def write_targets(path, plan):
    lines = [f"{target} {first_edge:.6f}" for target, first_edge in plan]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def search_all(image, table_path, folder, plan, runs=RUNS):
    """Every planned search, the plan split in order over parallel runs, results in plan order."""
    return run_in_parts(plan, runs, folder, "targets", write_targets,
                        lambda path: run_bench(image, table_path, path), parse_searches)


# RESULTS

def parse_searches(text, plan):
    """One result per planned search, in order; any other line that starts with 'search ' is an error."""
    results = []
    for line in text.splitlines():
        if not line.startswith("search "):
            continue
        found = SEARCH.match(line.strip())
        if not found:
            raise LogicError(f"unreadable search line {line!r}")
        index, target, _, code, cycles, done, error = found.groups()
        if int(index) != len(results):
            raise LogicError(f"search {index} out of order")
        if len(results) >= len(plan) or int(target) != plan[len(results)][0]:
            raise LogicError(f"search {index} ran target {target}, not the one planned")
        results.append({"target": int(target), "code": int(code), "cycles": int(cycles),
                        "done": done == "1", "error": error == "1"})
    count = summary(text, ["searches"])["searches"]
    if count != len(results) or count != len(plan):
        raise LogicError(f"{len(results)} searches read and {count} reported, {len(plan)} planned")
    return results


def judge(table, results):
    """Worst distance from the nearest code and the longest search, in reference cycles."""
    if not results:
        raise LogicError("no searches to judge")
    worst_code = 0
    worst_cycles = 0
    for result in results:
        if result["done"] and not result["error"]:
            distance = abs(result["code"] - nearest_code(table, result["target"]))
        else:
            distance = NO_CODE
        worst_code = max(worst_code, distance)
        worst_cycles = max(worst_cycles, result["cycles"])
    return worst_code, worst_cycles


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="a tuning table file in place of the model's")
    args = parser.parse_args(argv)

    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="search-model-"))
    try:
        if args.table:
            table_path = pathlib.Path(args.table).resolve()
            table = read_table(table_path)
        else:
            table_path, table = model_table(workdir)
        plan = targets(table)
        image = compile_bench(workdir)
        results = search_all(image, table_path, workdir, plan)
        code_error, ref_cycles = judge(table, results)
    except LogicError as error:
        print(f"search_model: {error}", file=sys.stderr)
        return 1

    for result in results:
        nearest = nearest_code(table, result["target"])
        if not result["done"] or result["error"] or abs(result["code"] - nearest) > 1:
            print(f"miss: target {result['target']} nearest {nearest} code {result['code']} "
                  f"done {int(result['done'])} error {int(result['error'])}")
    print(f"{len(results)} searches, table {table[0] / 1e9:.4f} to {table[255] / 1e9:.4f} GHz")
    print(f"code_error = {code_error}")
    print(f"ref_cycles = {ref_cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
