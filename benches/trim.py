#!/usr/bin/env python3
"""Amplitude trim: pick the tail trim code that centres the geometric mean of A(code 0) and A(code 255)."""

import math

TRIM_CODES = 16


def geometric_mean(pair):
    first, second = pair
    if first <= 0 or second <= 0:
        raise ValueError(f"amplitudes must be positive, got {pair}")
    return math.sqrt(first * second)


def choose_trim(table, target=0.78):
    """table maps trim code to (A at code 0, A at code 255), with at least two trim codes.

    The tail current, and so each amplitude, is close to linear in the trim code, so the
    geometric mean is interpolated between the two codes nearest the target and rounded.
    """
    if len(table) < 2:
        raise ValueError("the trim table needs at least two trim codes")
    points = sorted((code, geometric_mean(pair)) for code, pair in table.items())
    for code, _ in points:
        if not 0 <= code < TRIM_CODES:
            raise ValueError(f"trim code {code} out of range")
    # the pair of measured codes that brackets the target, or the nearest end pair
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
        raise ValueError("the trim codes give equal amplitudes, so the trim has no effect")
    estimate = code_a + (target - mean_a) * (code_b - code_a) / (mean_b - mean_a)
    return int(min(max(round(estimate), 0), TRIM_CODES - 1))
