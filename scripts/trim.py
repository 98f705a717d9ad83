#!/usr/bin/env python3
import argparse
import csv
import math
import sys

TRIM_CODES = 16
TARGET_VPK = 0.78
COLUMNS = ("trim", "amp_code0_v", "amp_code255_v")


class TrimError(ValueError):
    pass


# TRIM CHOICE

def geometric_mean(pair):
    first, second = pair
    if not (first > 0 and second > 0 and math.isfinite(first) and math.isfinite(second)):
        raise TrimError(f"amplitudes must be positive, got {pair}")
    return math.sqrt(first * second)


def choose_trim(table, target=TARGET_VPK):
    """Trim code that puts the geometric mean of A(code 0) and A(code 255) on target.

    table maps a trim code to (A at code 0, A at code 255) and needs two codes or more.
    The tail current, and so each amplitude, is close to linear in the trim code, so the
    mean is interpolated between the two measured codes that bracket the target.
    """
    if len(table) < 2:
        raise TrimError("the trim table needs at least two trim codes")
    points = sorted((code, geometric_mean(pair)) for code, pair in table.items())
    for code, _ in points:
        if not 0 <= code < TRIM_CODES:
            raise TrimError(f"trim code {code} out of range")

    # bracketing pair, or the end pair nearest the target
    best = None
    for (code_a, mean_a), (code_b, mean_b) in zip(points[:-1], points[1:]):
        if min(mean_a, mean_b) <= target <= max(mean_a, mean_b):
            best = (code_a, mean_a, code_b, mean_b)
            break
    if best is None:
        ends = points[:2] if abs(points[0][1] - target) < abs(points[-1][1] - target) else points[-2:]
        best = (ends[0][0], ends[0][1], ends[1][0], ends[1][1])
    code_a, mean_a, code_b, mean_b = best
    if mean_a == mean_b:
        raise TrimError("the trim codes give equal amplitudes, so the trim has no effect")

    estimate = code_a + (target - mean_a) * (code_b - code_a) / (mean_b - mean_a)
    return int(min(max(round(estimate), 0), TRIM_CODES - 1))


# MEASURED TABLE

def read_table(path):
    """Rows of trim, amp_code0_v, amp_code255_v (differential peak volts) under that header."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and any(field.strip() for field in row)]
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from error
    if not rows or tuple(field.strip() for field in rows[0]) != COLUMNS:
        raise TrimError(f"{path}: the first line must be {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise TrimError(f"{path}:{number}: {len(row)} fields, {len(COLUMNS)} expected")
        try:
            code = int(row[0])
            pair = (float(row[1]), float(row[2]))
        except ValueError as error:
            raise TrimError(f"{path}:{number}: {error}") from error
        if code in table:
            raise TrimError(f"{path}:{number}: trim {code} appears twice")
        table[code] = pair
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the tail trim code of a part from its amplitudes measured at 1.8 V and 27 C.")
    parser.add_argument("table", help="CSV with the header " + ",".join(COLUMNS))
    parser.add_argument("--target", type=float, default=TARGET_VPK, help="geometric mean to aim for, V differential peak")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        code = choose_trim(table, args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
