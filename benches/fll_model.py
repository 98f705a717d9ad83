#!/usr/bin/env python3
"""Frequency-locked loop in Icarus on the model's two-dimensional tuning table at one corner."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)
sys.path.append(str(ROOT / "benches"))
import model  # noqa: E402
from model import fll, spice  # noqa: E402
from logic import LogicError, compile_bench, require, run_in_parts, summary  # noqa: E402

REF_PERIOD = 20e-9
SEARCH_WINDOW = 512
TRACK_WINDOW = 4096
HZ_PER_TARGET = 1.0 / (2.0 / 16.0 * SEARCH_WINDOW * REF_PERIOD)  # 781,250 Hz a count
BAND = (1.40e9, 1.90e9)
BAND_TARGETS = 64
CARRIER = 1.90e9
OFFSET = 1e6
CARRY_CODES = (127, 128)
END_CODES = (0, 64, 127, 128, 191, 255)
GUARDS = (87, 169)
LAST_DAC = fll.LEVELS - 1
GOLDEN = (math.sqrt(5) - 1) / 2
RUN_LIMIT = 120000
RUNS = 2  # testbench runs side by side

# A lock that never rises gives no frequency, so it counts as an error far beyond any row.
NO_LOCK_PPM = 1e6

LOCK = re.compile(r"^lock (\d+) target (\d+) code (\d+) dac (\d+) cycles (\d+) locked ([01]) limit ([01])$")


class FllError(RuntimeError):
    pass


# COUNTS

def counts(frequency, window=SEARCH_WINDOW):
    """Expected count of both div16 edges over a window of reference cycles."""
    return 2.0 * np.asarray(frequency, dtype=float) / 16.0 * window * REF_PERIOD


def target_frequency(target):
    return target * HZ_PER_TARGET


def target_for(frequency):
    return int(round(frequency / HZ_PER_TARGET))


# TARGETS

def targets(table):
    """(target count, first div16 edge in ns) for each lock.

    The band gets 64 targets, each at its own window phase; then targets on either side of the
    127/128 carry at DAC 128, and just inside both ends of the fine range of a few codes.
    """
    table = check_table(table)
    chosen = []
    for index in range(BAND_TARGETS):
        chosen.append(target_for(BAND[0] + (BAND[1] - BAND[0]) * (index + 0.5) / BAND_TARGETS))

    middle = counts(table[:, LAST_DAC // 2 + 1])
    low, high = CARRY_CODES
    chosen += [int(math.floor(middle[low])), int(math.ceil(middle[high])),
               int(round((middle[low] + middle[high]) / 2))]

    for code in END_CODES:
        chosen.append(int(math.floor(counts(table[code, 0]))))
        chosen.append(int(math.ceil(counts(table[code, LAST_DAC]))))

    plan = []
    for index, target in enumerate(chosen):
        if not 0 <= target < 8192:
            raise FllError(f"target {target} does not fit the 13-bit target")
        period = 16e9 / target_frequency(target)
        plan.append((target, 0.25 + ((index * GOLDEN) % 1.0) * period))
    return plan


def write_targets(path, plan):
    pathlib.Path(path).write_text("".join(f"{target} {first_edge:.6f}\n" for target, first_edge in plan))


def check_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (model.CODES, fll.LEVELS):
        raise FllError(f"a tuning table of {model.CODES} x {fll.LEVELS} is needed, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 1e8) or np.any(table >= 1e10):
        raise FllError("a tuning table holds frequencies outside 0.1 to 10 GHz")
    return table


# TESTBENCH

def run_locks(image, table_path, targets_path, timeout=3600, trace=None):
    command = [require("vvp"), "-n", str(image), f"+table2d={table_path}", f"+fll_targets={targets_path}"]
    if trace is not None:
        command.append(f"+fll_trace={trace}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise FllError(f"vvp did not finish in {timeout} s") from error
    log = pathlib.Path(targets_path).with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FllError(f"vvp exit {result.returncode}, see {log}: {(result.stdout + result.stderr).strip()[-500:]}")
    return result.stdout


def lock_all(image, table_path, folder, plan, runs=RUNS):
    """Every planned lock, the plan split in order over parallel runs of the testbench."""
    return run_in_parts(plan, runs, folder, "fll_targets", write_targets,
                        lambda path: run_locks(image, table_path, path), parse_locks)


def read_trace(path):
    """Rows (cycle, frequency_hz, code, dac) of the testbench's trace of one lock."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FllError(f"{path}: no trace was written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            cycle, code, dac, frequency = text.split()
            rows.append((int(cycle), float(frequency), int(code), int(dac)))
        except ValueError as error:
            raise FllError(f"{path}:{number}: unreadable trace line {line!r}") from error
    if len(rows) < 2:
        raise FllError(f"{path}: {len(rows)} trace lines")
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise FllError(f"{path}: trace cycles go backwards")
    return rows


def trace_slowest(image, table_path, folder, plan, results):
    """Trace of the target whose lock took longest, run again alone, written as fll_trace.csv.

    Run alone it starts from reset rather than after the locks before it, so its time can differ.
    """
    index = max(range(len(results)), key=lambda number: results[number]["cycles"])
    target, first_edge = plan[index]
    targets_path = pathlib.Path(folder) / "fll_targets_traced.txt"
    write_targets(targets_path, [(target, first_edge)])
    raw = pathlib.Path(folder) / "fll_trace.txt"
    again = parse_locks(run_locks(image, table_path, targets_path, trace=raw), [(target, first_edge)])[0]
    if not again["locked"]:
        raise FllError(f"the traced lock of target {target} did not lock")
    rows = read_trace(raw)
    lines = ["cycle,frequency_hz,code,dac,target_hz"]
    lines += [f"{cycle},{frequency:.9e},{code},{dac},{target_frequency(target):.9e}" for cycle, frequency, code, dac in rows]
    (pathlib.Path(folder) / "fll_trace.csv").write_text("\n".join(lines) + "\n")
    return target, results[index]["cycles"], again["cycles"]


def parse_locks(text, plan):
    """One result per planned lock, in order; any other line that starts with 'lock ' is an error."""
    results = []
    for line in text.splitlines():
        if not line.startswith("lock "):
            continue
        found = LOCK.match(line.strip())
        if not found:
            raise FllError(f"unreadable lock line {line!r}")
        index, target, code, dac, cycles, locked, limit = (int(value) for value in found.groups())
        if index != len(results):
            raise FllError(f"lock {index} out of order")
        if len(results) >= len(plan) or target != plan[len(results)][0]:
            raise FllError(f"lock {index} ran target {target}, not the one planned")
        if code > 255 or dac > LAST_DAC:
            raise FllError(f"lock {index}: code {code} or dac {dac} out of range")
        results.append({"target": target, "code": code, "dac": dac, "cycles": cycles,
                        "locked": locked == 1, "limit": limit == 1})
    try:
        found = summary(text, ["locks", "unknown_outputs"])
    except LogicError as error:
        raise FllError(str(error)) from error
    if found["locks"] != len(results) or found["locks"] != len(plan):
        raise FllError(f"{len(results)} locks read and {found['locks']} reported, {len(plan)} planned")
    if found["unknown_outputs"]:
        raise FllError(f"{found['unknown_outputs']} samples of unknown outputs from the logic")
    return results


def judge_locks(table, results):
    """Worst frequency error at lock (ppm of the target) and the longest time to lock (cycles)."""
    table = check_table(table)
    if not results:
        raise FllError("no locks to judge")
    worst_ppm = 0.0
    worst_cycles = 0
    for result in results:
        wanted = target_frequency(result["target"])
        if result["locked"]:
            error = 1e6 * abs(table[result["code"], result["dac"]] - wanted) / wanted
        else:
            error = NO_LOCK_PPM
        worst_ppm = max(worst_ppm, error)
        worst_cycles = max(worst_cycles, result["cycles"])
    return worst_ppm, worst_cycles


# HOLD BAND

def band_gap(row, window=TRACK_WINDOW):
    """Largest distance, in counts, from a whole count inside a code's fine range to the count of
    the nearest DAC code; a fine range holding no whole count reads infinite."""
    expected = counts(row, window)
    wanted = np.arange(math.ceil(expected.min()), math.floor(expected.max()) + 1)
    if wanted.size == 0:
        return math.inf
    return float(np.max(np.min(np.abs(expected[None, :] - wanted[:, None]), axis=1)))


def band_failures(table, window=TRACK_WINDOW):
    """Bank codes at which some whole count inside the fine range has no DAC code within one count."""
    table = check_table(table)
    return [code for code in range(table.shape[0]) if band_gap(table[code], window) > 1.0]


# ACQUISITION RULES

def binary_search(frequencies, target, window):
    """Largest index whose count is at least the target, bit by bit from the MSB as the logic keeps it."""
    chosen = 0
    for bit in range(7, -1, -1):
        trial = chosen | (1 << bit)
        if counts(frequencies[trial], window) >= target:
            chosen = trial
    return chosen


def acquire(table, target, guards=GUARDS):
    """Bank and DAC codes at the end of acquisition: bank search at DAC 128, DAC search, one re-step."""
    table = check_table(table)
    guard_low, guard_high = guards
    code = binary_search(table[:, 128], target, SEARCH_WINDOW)
    dac = binary_search(table[code], 8 * target, TRACK_WINDOW)
    if dac < guard_low and code > 0:
        code -= 1
        dac = binary_search(table[code], 8 * target, TRACK_WINDOW)
    elif dac > guard_high and code < 255:
        code += 1
        dac = binary_search(table[code], 8 * target, TRACK_WINDOW)
    return code, dac


def dac_position(row, frequency):
    """DAC code (fractional) at which a falling row meets a frequency.

    Beyond either end it is extrapolated on the row's mean slope, so it goes below 0 or above
    255 by the LSBs missing.
    """
    row = np.minimum.accumulate(np.asarray(row, dtype=float))
    mean_slope = (row[0] - row[-1]) / (len(row) - 1)
    if mean_slope <= 0:
        raise FllError("the DAC does not move the frequency")
    if frequency >= row[0]:
        return -(frequency - row[0]) / mean_slope
    if frequency <= row[-1]:
        return len(row) - 1 + (row[-1] - frequency) / mean_slope
    return float(np.interp(frequency, row[::-1], np.arange(len(row))[::-1]))


def lock_codes(table, target, guards=GUARDS):
    """Bank codes on which an acquisition can end for a target: every code whose DAC code for it
    lies between the guards, and the code that the search rules give.

    The bank search reads whole counts of a 512-cycle window, so it can end a code away from the
    exact-count search, and either code can then hold the lock.
    """
    table = check_table(table)
    frequency = target_frequency(target)
    codes = {acquire(table, target, guards)[0]}
    for code in range(table.shape[0]):
        if table[code, LAST_DAC] <= frequency <= table[code, 0]:
            if guards[0] <= dac_position(table[code], frequency) <= guards[1]:
                codes.add(code)
    return sorted(codes)


def hold_margin(lock_table, hold_table, plan, guards=GUARDS):
    """Least distance (LSB) to a DAC end of the DAC code that holds each lock on the other table.

    Every code that the acquisition can end on for a target is held. Returns the margin and the
    (target, code, dac at lock, dac on hold) where it falls.
    """
    lock_table, hold_table = check_table(lock_table), check_table(hold_table)
    if not plan:
        raise FllError("no targets to hold")
    worst = None
    for target, _ in plan:
        frequency = target_frequency(target)
        for code in lock_codes(lock_table, target, guards):
            dac = dac_position(lock_table[code], frequency)
            position = dac_position(hold_table[code], frequency)
            margin = min(position, LAST_DAC - position)
            if worst is None or margin < worst[0]:
                worst = (margin, (target, code, dac, position))
    return worst


def steepest_lock(table, slope_at, frequency, guards=GUARDS):
    """(code, DAC code) of the steepest tuning slope among the locks that a target can end on."""
    locks = [(code, int(round(dac_position(table[code], frequency))))
             for code in lock_codes(table, target_for(frequency), guards)]
    return max(locks, key=lambda point: abs(slope_at(*point)))


def guard_codes(cold, hot, codes):
    """Lowest and highest DAC codes at which a lock at one table's temperature holds at the other's."""
    cold, hot = check_table(cold), check_table(hot)
    low, high = 0, LAST_DAC
    for code in codes:
        for lock_table, hold_table in ((cold, hot), (hot, cold)):
            positions = np.array([dac_position(hold_table[code], value) for value in lock_table[code]])
            inside = np.where((positions >= 0) & (positions <= LAST_DAC))[0]
            if inside.size == 0:
                return None
            low, high = max(low, int(inside[0])), min(high, int(inside[-1]))
    return low, high


def band_codes(tables):
    """Codes whose fine range meets the band in any of the tables."""
    chosen = set()
    for table in tables:
        for code in range(table.shape[0]):
            if table[code, LAST_DAC] <= BAND[1] and table[code, 0] >= BAND[0]:
                chosen.add(code)
    return sorted(chosen)


def bank_step(table, code):
    neighbour = code + 1 if code < table.shape[0] - 1 else code - 1
    return abs(table[code, 128] - table[neighbour, 128])


def fine_range_steps(table, code):
    return (table[code, 0] - table[code, LAST_DAC]) / bank_step(table, code)


def drift_steps(cold, hot, code):
    return (hot[code, 128] - cold[code, 128]) / bank_step(cold, code)


def in_band(plan):
    return [(target, edge) for target, edge in plan if BAND[0] <= target_frequency(target) <= BAND[1]]


# REPORTS

def describe(fine, label):
    table = fine.table
    print(f"# {label}: trim {fine.trim}, DAC levels from {fine.level_source} "
          f"({fine.levels[0]:.3f} to {fine.levels[-1]:.3f} V), vtune grid of {len(fine.grid)} points, "
          f"worst interpolation error {fine.check_error_ppm:.2f} ppm against a direct solve at "
          f"{', '.join(f'{v:.3f}' for v in fine.checks)} V")
    for code in (0, 127, 255):
        print(f"# {label} code {code}: {table[code, 0] / 1e9:.5f} to {table[code, LAST_DAC] / 1e9:.5f} GHz, "
              f"fine range {fine_range_steps(table, code):.2f} bank steps, "
              f"steepest DAC step {1e6 * np.max(-np.diff(table[code]) / table[code, 1:]):.1f} ppm")


def report(name, value):
    if not math.isfinite(value):
        raise FllError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=int, help="use this trim instead of the one the procedure chooses")
    parser.add_argument("--hold-corner", default="ss_hot", help="corner that also builds the cold tables for the hold figure")
    parser.add_argument("--cold-temp", type=float, default=-40.0, help="temperature of the cold tables (C)")
    parser.add_argument("--guards", type=int, nargs=2, default=GUARDS, help="GUARD_LOW and GUARD_HIGH of the logic")
    args = parser.parse_args(argv)
    guards = tuple(args.guards)
    try:
        env = model.corner_env()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        folder = env["dir"]

        # TABLES
        fine = model.FineTuning(env, trim=args.trim)
        table = check_table(fine.table)
        describe(fine, corner or "corner")
        table_path = folder / "dac_table.txt"
        model.write_dac_table(table_path, table)

        # LOCKS IN ICARUS
        plan = targets(table)
        image = compile_bench(folder)
        results = lock_all(image, table_path, folder, plan)
        error_ppm, cycles = judge_locks(table, results)
        for result in results:
            wanted = target_frequency(result["target"])
            error = 1e6 * abs(table[result["code"], result["dac"]] - wanted) / wanted
            if not result["locked"] or result["limit"] or error > 150:
                print(f"# lock target {result['target']}: code {result['code']} dac {result['dac']} "
                      f"cycles {result['cycles']} locked {int(result['locked'])} limit {int(result['limit'])} "
                      f"error {error:.0f} ppm")

        target, slowest, traced = trace_slowest(image, table_path, folder, plan, results)
        print(f"# slowest lock, target {target} in {slowest} cycles, run again alone in fll_trace.csv: {traced} cycles")

        # HOLD BAND
        failing = band_failures(table)
        if failing:
            print("# codes with a count of the 2^12-cycle window that no DAC code holds within one: "
                  + ", ".join(f"{code} ({band_gap(table[code]):.2f} counts)" for code in failing[:20]))

        # DAC NOISE AT THE 1.90 GHZ LOCK
        code, dac = steepest_lock(table, fine.slope_at, CARRIER, guards)
        kv = fine.slope_at(code, dac)
        density = fll.dac_noise(env, dac)
        pn = fll.dac_phase_noise_dbc(kv, density, OFFSET)
        print(f"# DAC noise estimate at 1.90 GHz: code {code}, DAC {dac}, Kv {kv / 1e6:.2f} MHz/V, "
              f"{1e9 * math.sqrt(density):.2f} nV/rtHz at 1 MHz on vtune_int")

        # HOLD OVER TEMPERATURE
        hold = None
        if corner == args.hold_corner:
            cold_header = spice.header_at(env, temp=args.cold_temp, name="header_cold.spice")
            cold = model.FineTuning(env, trim=fine.trim, header=cold_header, tag="_cold")
            describe(cold, f"{args.cold_temp:g} C")
            model.write_dac_table(folder / "dac_table_cold.txt", cold.table)
            for code in (0, 127, 255):
                print(f"# code {code}: drift from {args.cold_temp:g} C {drift_steps(cold.table, table, code):+.2f} bank steps")
            band = in_band(plan)
            cold_to_hot = hold_margin(cold.table, table, band, guards)
            hot_to_cold = hold_margin(table, cold.table, band, guards)
            for label, (margin, (target, code, dac, position)) in (("cold lock held hot", cold_to_hot),
                                                                   ("hot lock held cold", hot_to_cold)):
                print(f"# {label}: least margin {margin:.1f} LSB at target {target}, code {code}, "
                      f"DAC {dac:.1f} at lock, {position:.1f} on hold")
            suggested = guard_codes(cold.table, table, band_codes([cold.table, table]))
            if suggested is None:
                print("# no DAC code holds over temperature at some code in the band")
            else:
                print(f"# drift places GUARD_LOW at {suggested[0]} and GUARD_HIGH at {suggested[1]} "
                      f"(logic uses {guards[0]} and {guards[1]})")
            hold = min(cold_to_hot[0], hot_to_cold[0])

        report("fll_error_ppm", error_ppm)
        report("fll_cycles", cycles)
        report("fll_band", len(failing))
        if hold is not None:
            report("fll_hold_lsb", hold)
        report("fll_pn_dbc", pn)
    except (FllError, LogicError, spice.ModelError, OSError, ValueError) as error:
        print(f"fll_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
