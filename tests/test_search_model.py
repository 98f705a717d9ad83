import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import search_model  # noqa: E402

TANK_TABLE = ROOT / "tests" / "cases" / "tank_table.txt"


def tank_table():
    return logic.read_table(TANK_TABLE)


def result(target, code, cycles=4177, done=True, error=False):
    return {"target": target, "code": code, "cycles": cycles, "done": done, "error": error}


def search_line(index, target, code, cycles=4177, done=1, error=0):
    return f"search {index} target {target} first_edge_ns 0.2500 code {code} cycles {cycles} done {done} error {error}"


# TABLE

def test_tank_table_reads_its_equation():
    table = tank_table()
    expected = 1 / (2 * math.pi * math.sqrt(4.5e-9 * (1.28e-12 + 100 * 9.6e-15)))
    assert table[100] == pytest.approx(expected, rel=1e-6)
    assert table[0] > table[255]


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    logic.write_table(path, tank_table())
    assert np.allclose(logic.read_table(path), tank_table(), rtol=1e-9)


@pytest.mark.parametrize("edit", ["drop_last", "swap", "garble", "negative", "three_fields"])
def test_bad_table_fails(tmp_path, edit):
    rows = [line for line in TANK_TABLE.read_text().splitlines() if not line.startswith("#")]
    if edit == "drop_last":
        rows = rows[:-1]
    elif edit == "swap":
        rows[10], rows[11] = rows[11], rows[10]
    elif edit == "garble":
        rows[20] = "20 2.0e9x"
    elif edit == "negative":
        rows[30] = "30 -1.9e9"
    else:
        rows[40] = rows[40] + " 7"
    path = tmp_path / "table.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(logic.LogicError):
        logic.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_table(tmp_path / "none.txt")


# NEAREST CODE AND TARGETS

def test_nearest_code_known_answer():
    table = tank_table()
    expected = search_model.counts(table)
    # One count is 2 x f / 16 x 512 x 20 ns, so 2.097 GHz gives 2684 counts.
    assert expected[0] == pytest.approx(2.0 * table[0] / 16 * 512 * 20e-9)
    assert 2680 < expected[0] < 2690
    assert search_model.nearest_code(table, expected[200] + 0.3) == 200
    assert search_model.nearest_code(table, 1) == 255
    assert search_model.nearest_code(table, 9000) == 0


def test_targets_cover_band_carry_and_top_codes():
    table = tank_table()
    expected = search_model.counts(table)
    plan = search_model.targets(table)
    planned = {target for target, _ in plan}
    for code in (127, 128, 250, 255):
        assert math.floor(expected[code]) in planned
        assert math.ceil(expected[code]) in planned
    band = plan[:search_model.BAND_TARGETS]
    assert min(t for t, _ in band) == round(2 * 1.40390625e9 / 16 * 512 * 20e-9)
    assert len({round(edge, 3) for _, edge in band}) == search_model.BAND_TARGETS
    longest = plan[-search_model.LONGEST_PHASES:]
    assert {t for t, _ in longest} == {math.floor(expected.min()) - 1}


# JUDGING

def test_judge_known_answer():
    table = tank_table()
    target = round(search_model.counts(table)[100])
    worst_code, worst_cycles = search_model.judge(table, [result(target, 100, 4000), result(target, 102, 4181)])
    assert (worst_code, worst_cycles) == (2, 4181)


def test_judge_picks_worst_in_either_order():
    table = tank_table()
    near = round(search_model.counts(table)[50])
    far = round(search_model.counts(table)[220])
    results = [result(near, 50, 4190), result(far, 223, 4177)]
    assert search_model.judge(table, results) == (3, 4190)
    assert search_model.judge(table, results[::-1]) == (3, 4190)


def test_judge_counts_search_without_done_as_no_code():
    table = tank_table()
    target = round(search_model.counts(table)[100])
    assert search_model.judge(table, [result(target, 100, 600, done=False, error=True)])[0] == search_model.NO_CODE
    with pytest.raises(logic.LogicError):
        search_model.judge(table, [])


# PARSING

def test_parse_searches_reads_each_line():
    plan = [(2000, 0.25), (1600, 1.0)]
    text = "\n".join([search_line(0, 2000, 106), search_line(1, 1600, 255, 4181), "searches = 2"])
    results = search_model.parse_searches(text, plan)
    assert [r["code"] for r in results] == [106, 255]
    assert results[1]["cycles"] == 4181


@pytest.mark.parametrize("text", [
    search_line(0, 2000, 106),                                            # no count line
    search_line(0, 2000, 106) + "\nsearches = 2",                         # one missing
    search_line(0, 2000, 106).replace("code 106", "code x") + "\nsearches = 1",
    search_line(0, 2001, 106) + "\nsearches = 1",                         # not the planned target
    search_line(1, 2000, 106) + "\nsearches = 1",                         # out of order
    "",
])
def test_parse_searches_garbled_fails(text):
    with pytest.raises(logic.LogicError):
        search_model.parse_searches(text, [(2000, 0.25)])


def test_summary_fails_on_missing_or_garbled():
    assert logic.summary("failures = 0\nunknown_outputs = 3\n", ["failures", "unknown_outputs"]) == \
        {"failures": 0, "unknown_outputs": 3}
    for text in ["failures = 0\n", "failures = 0\nunknown_outputs = x\n",
                 "failures = 0\nfailures = 1\nunknown_outputs = 0\n"]:
        with pytest.raises(logic.LogicError):
            logic.summary(text, ["failures", "unknown_outputs"])


# WHOLE BENCH ON THE TANK TABLE

def test_search_model_on_tank_table(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert search_model.main(["--table", str(TANK_TABLE)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(figures["code_error"]) <= 1
    assert 4000 < int(figures["ref_cycles"]) <= 4200


def test_split_plan_gives_the_same_searches(tmp_path):
    table = tank_table()
    plan = search_model.targets(table)[:40]
    image = logic.compile_bench(tmp_path)
    alone = tmp_path / "alone"
    split = tmp_path / "split"
    alone.mkdir()
    split.mkdir()
    assert search_model.search_all(image, TANK_TABLE, alone, plan, runs=1) == \
        search_model.search_all(image, TANK_TABLE, split, plan, runs=4)
