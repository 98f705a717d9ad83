import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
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


# MEASURED TABLE

HEADER = "trim,amp_code0_v,amp_code255_v\n"


def table_file(tmp_path, rows, header=HEADER):
    path = tmp_path / "part.csv"
    path.write_text(header + "".join(rows))
    return path


def test_known_table_gives_its_code(tmp_path, capsys):
    # geometric means 0.6874 V at trim 0 and 0.8746 V at trim 15, so 0.78 V falls at 7.4
    path = table_file(tmp_path, ["0,0.85,0.556\n", "15,1.10,0.6954\n"])
    assert trim.main([str(path)]) == 0
    assert capsys.readouterr().out == "trim = 7\n"
    assert trim.main([str(path), "--target", "0.70"]) == 0
    assert capsys.readouterr().out == "trim = 1\n"


def test_order_of_rows_does_not_matter(tmp_path):
    # means 0.504, 0.645 and 0.825 V, so 0.78 V falls at 13.3, between the last two rows
    rows = ["0,0.62,0.41\n", "8,0.80,0.52\n", "15,1.00,0.68\n"]
    forward = trim.read_table(table_file(tmp_path, rows))
    backward = trim.read_table(table_file(tmp_path, rows[::-1]))
    assert forward == backward
    assert trim.choose_trim(forward) == trim.choose_trim(backward) == 13


def test_csv_table_matches_the_bench_table(tmp_path):
    path = table_file(tmp_path, ["15,1.0,0.65\n", "0,0.7,0.45\n"])
    assert trim.choose_trim(trim.read_table(path)) == trim.choose_trim({0: (0.7, 0.45), 15: (1.0, 0.65)})


@pytest.mark.parametrize("rows, header", [
    (["0,0.85,0.556\n", "15,1.10\n"], HEADER),
    (["0,0.85,0.556\n", "15,1.10,0.69,3\n"], HEADER),
    (["0,0.85,0.556\n", "fifteen,1.10,0.6954\n"], HEADER),
    (["0,0.85,0.556\n", "15,1.1 V,0.6954\n"], HEADER),
    (["0,0.85,0.556\n", "0,1.10,0.6954\n"], HEADER),
    (["0,0.85,0.556\n", "15,1.10,0.6954\n"], "trim,amp_code255_v,amp_code0_v\n"),
    (["0,0.85,0.556\n", "15,1.10,0.6954\n"], ""),
    (["0,0.85,0.556\n", "15,nan,0.6954\n"], HEADER),
    ([], HEADER),
])
def test_garbled_table_fails(tmp_path, rows, header):
    path = table_file(tmp_path, rows, header)
    assert trim.main([str(path)]) == 1


def test_missing_table_fails(tmp_path):
    assert trim.main([str(tmp_path / "absent.csv")]) == 1
