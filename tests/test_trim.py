import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


def linear_table(a0_low, a0_high, a255_low, a255_high):
    return {0: (a0_low, a255_low), 15: (a0_high, a255_high)}


def test_asymmetric_table_centres_geometric_mean():
    # code 0 runs 1.6 times the amplitude of code 255, as the tank's Rp rises with frequency
    table = linear_table(0.85, 1.15, 0.53, 0.72)
    chosen = trim.choose_trim(table, 0.78)
    means = [((0.85 + 0.02 * c) * (0.53 + 0.19 / 15 * c)) ** 0.5 for c in range(16)]
    best = min(range(16), key=lambda c: abs(means[c] - 0.78))
    assert abs(chosen - best) <= 1
    # the arithmetic mean would pick a different code: this table tells them apart
    arithmetic = min(range(16), key=lambda c: abs(0.5 * ((0.85 + 0.02 * c) + (0.53 + 0.19 / 15 * c)) - 0.78))
    assert chosen != arithmetic or abs(means[chosen] - 0.78) < 0.01


def test_order_of_codes_does_not_matter():
    forward = {0: (0.7, 0.45), 15: (1.0, 0.65)}
    backward = {15: (1.0, 0.65), 0: (0.7, 0.45)}
    assert trim.choose_trim(forward) == trim.choose_trim(backward)


def test_swapped_codes_give_the_same_mean():
    assert trim.choose_trim({0: (0.7, 0.45), 15: (1.0, 0.65)}) == trim.choose_trim({0: (0.45, 0.7), 15: (0.65, 1.0)})


def test_clamps_at_the_ends():
    assert trim.choose_trim({0: (1.3, 1.0), 15: (1.6, 1.2)}) == 0
    assert trim.choose_trim({0: (0.3, 0.2), 15: (0.4, 0.3)}) == 15


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        trim.choose_trim({0: (0.7, 0.5)})
    with pytest.raises(ValueError):
        trim.choose_trim({0: (0.7, -0.5), 15: (0.9, 0.6)})
    with pytest.raises(ValueError):
        trim.choose_trim({0: (0.7, 0.5), 15: (0.7, 0.5)})
    with pytest.raises(ValueError):
        trim.choose_trim({0: (0.7, 0.5), 16: (0.9, 0.6)})
