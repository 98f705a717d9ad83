import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import fll_model  # noqa: E402
from model import fll, spice  # noqa: E402

LOCKS = ROOT / "tests" / "cases" / "fll_locks.txt"
PLAN = [(2432, 0.25), (1920, 1.0), (2000, 2.0)]
WIDE = (64, 191)  # guards of these synthetic tables, wider than the logic's


def fine_table(span=0.01, top=2.1e9, bottom=1.23e9):
    """Tank-like bank codes, each with a linear fine range of span (share of f) over the DAC."""
    codes = np.arange(256)
    coarse = 1 / np.sqrt(1 / top ** 2 + codes / 255 * (1 / bottom ** 2 - 1 / top ** 2))
    dac = np.arange(256)
    return coarse[:, None] * (1 + span * (0.5 - dac[None, :] / 255))


# COUNTS

def test_target_count_and_frequency():
    assert fll_model.target_frequency(2432) == pytest.approx(1.9e9)
    assert fll_model.target_for(1.9e9) == 2432
    assert fll_model.counts(1.9e9) == pytest.approx(2432)
    assert fll_model.counts(1.9e9, 4096) == pytest.approx(8 * 2432)


def test_targets_cover_band_carry_and_fine_range_ends():
    table = fine_table()
    plan = fll_model.targets(table)
    assert len(plan) == 64 + 3 + 2 * len(fll_model.END_CODES)
    band = [fll_model.target_frequency(target) for target, _ in plan[:64]]
    assert min(band) == pytest.approx(1.404e9, rel=1e-3)
    assert max(band) == pytest.approx(1.896e9, rel=1e-3)
    top, bottom = plan[-2][0], plan[-1][0]
    assert top <= fll_model.counts(table[255, 0]) < top + 1
    assert bottom - 1 < fll_model.counts(table[255, 255]) <= bottom


# LOCK LINES

def test_locks_read_in_order():
    results = fll_model.parse_locks(LOCKS.read_text(), PLAN)
    assert [result["code"] for result in results] == [31, 130, 112]
    assert results[2]["limit"] and not results[2]["locked"]
    assert results[0]["cycles"] == 75310


@pytest.mark.parametrize("edit", ["garble", "order", "target", "count", "missing", "range", "unknown", "no_unknown"])
def test_bad_lock_output_fails(edit):
    text = LOCKS.read_text()
    if edit == "garble":
        text = text.replace("dac 97 cycles", "dac 9x7 cycles")
    elif edit == "order":
        text = text.replace("lock 1 target", "lock 2 target", 1)
    elif edit == "target":
        text = text.replace("target 1920", "target 1921")
    elif edit == "count":
        text = text.replace("locks = 3", "locks = 4")
    elif edit == "missing":
        text = text.replace("locks = 3\n", "")
    elif edit == "unknown":
        text = text.replace("unknown_outputs = 0", "unknown_outputs = 2")
    elif edit == "no_unknown":
        text = text.replace("unknown_outputs = 0", "")
    else:
        text = text.replace("dac 140", "dac 256")
    with pytest.raises(fll_model.FllError):
        fll_model.parse_locks(text, PLAN)


def test_locks_split_over_runs_keep_their_order(tmp_path, monkeypatch):
    plan = [(1800 + 10 * index, 0.5) for index in range(5)]

    def fake_run(image, table_path, targets_path):
        lines = pathlib.Path(targets_path).read_text().splitlines()
        text = "".join(f"lock {index} target {line.split()[0]} code {index} dac 128 cycles 41221 locked 1 limit 0\n"
                       for index, line in enumerate(lines))
        return text + f"locks = {len(lines)}\nunknown_outputs = 0\n"

    monkeypatch.setattr(fll_model, "run_locks", fake_run)
    results = fll_model.lock_all("image", "table", tmp_path, plan)
    assert [result["target"] for result in results] == [target for target, _ in plan]
    assert [result["code"] for result in results] == [0, 1, 2, 0, 1]


def test_missing_plan_entry_fails():
    with pytest.raises(fll_model.FllError):
        fll_model.parse_locks(LOCKS.read_text(), PLAN[:2])


# JUDGING

def lock(target, code, dac, cycles=70000, locked=True):
    return {"target": target, "code": code, "dac": dac, "cycles": cycles, "locked": locked, "limit": False}


def test_lock_error_and_cycles_in_either_order():
    table = np.full((256, 256), 1.9e9)
    table[10, 20] = 1.9e9 * (1 + 150e-6)
    table[11, 30] = 1.9e9 * (1 - 60e-6)
    first = [lock(2432, 10, 20, cycles=90000), lock(2432, 11, 30, cycles=60000)]
    for results in (first, first[::-1]):
        error, cycles = fll_model.judge_locks(table, results)
        assert error == pytest.approx(150, rel=1e-6)
        assert cycles == 90000


def test_a_lock_that_never_rises_fails():
    table = np.full((256, 256), 1.9e9)
    error, _ = fll_model.judge_locks(table, [lock(2432, 0, 0, cycles=120000, locked=False)])
    assert error == fll_model.NO_LOCK_PPM
    with pytest.raises(fll_model.FllError):
        fll_model.judge_locks(table, [])


def test_table_of_wrong_shape_fails():
    with pytest.raises(fll_model.FllError):
        fll_model.judge_locks(np.full((256, 255), 1.9e9), [lock(2432, 0, 0)])


# HOLD BAND

def test_smooth_fine_range_has_no_gap():
    assert fll_model.band_failures(fine_table()) == []


def test_a_gap_of_three_counts_fails_its_code_alone():
    table = fine_table()
    # count of the 2^12-cycle window per Hz
    per_hz = fll_model.counts(1.0, 4096)
    table[40, 100:] -= 2.0 / per_hz
    table[200, 50:] -= 0.8 / per_hz
    assert fll_model.band_failures(table) == [40]


# ACQUISITION RULES

def test_acquisition_lands_within_a_count_of_the_target():
    table = fine_table()
    for frequency in (1.45e9, 1.65e9, 1.88e9):
        target = fll_model.target_for(frequency)
        code, dac = fll_model.acquire(table, target, WIDE)
        assert 64 <= dac <= 191
        reached = fll_model.counts(table[code, dac], 4096)
        assert 8 * target <= reached < 8 * target + fll_model.counts(table[code, dac] - table[code, dac + 1], 4096) + 1e-9


def test_acquisition_steps_the_bank_off_a_guard():
    # 2.8 bank steps of fine range, so the first DAC search can end above GUARD_HIGH
    table = fine_table(span=0.0075)
    stepped = 0
    for target in range(1850, 2350):
        plain = fll_model.binary_search(table[:, 128], target, 512)
        first = fll_model.binary_search(table[plain], 8 * target, 4096)
        code, dac = fll_model.acquire(table, target, WIDE)
        if first > 191:
            stepped += 1
            assert code == plain + 1
            assert dac == fll_model.binary_search(table[plain + 1], 8 * target, 4096)
        else:
            assert (code, dac) == (plain, first)
    assert stepped > 20


def test_dac_position_inside_and_beyond_the_ends():
    row = np.linspace(2.0e9, 1.9e9, 256)
    step = (row[0] - row[-1]) / 255
    assert fll_model.dac_position(row, row[40]) == pytest.approx(40)
    assert fll_model.dac_position(row, row[0] + 5 * step) == pytest.approx(-5)
    assert fll_model.dac_position(row, row[-1] - 7 * step) == pytest.approx(262)
    with pytest.raises(fll_model.FllError):
        fll_model.dac_position(np.full(256, 2e9), 2e9)


def test_hold_margin_follows_the_drift_in_both_directions():
    cold = fine_table(span=0.02)
    # 0.4% of f lower when hot, 51 LSB of a 2% fine range
    hot = cold * (1 - 0.004)
    shift = 0.004 / 0.02 * 255
    target = fll_model.target_for(1.65e9)
    code = fll_model.acquire(cold, target, WIDE)[0]
    step = (cold[code, 128] - cold[code + 1, 128]) / (cold[code, 0] - cold[code, 255]) * 255
    plan = [(target, 0.0)]

    # the lock nearest GUARD_LOW moves furthest toward DAC 0 when hot
    margin, where = fll_model.hold_margin(cold, hot, plan, WIDE)
    assert 64 <= where[2] <= 64 + step
    assert where[3] == pytest.approx(where[2] - shift, abs=1)
    assert margin == pytest.approx(where[3], abs=1e-9)

    # and the lock nearest GUARD_HIGH toward DAC 255 when cold
    margin, where = fll_model.hold_margin(hot, cold, plan, WIDE)
    assert 191 - step <= where[2] <= 191
    assert where[3] == pytest.approx(where[2] + shift, abs=1)
    assert margin == pytest.approx(255 - where[3], abs=1e-9)


def test_lock_codes_lie_between_the_guards():
    table = fine_table(span=0.02)
    target = fll_model.target_for(1.65e9)
    codes = fll_model.lock_codes(table, target, WIDE)
    assert fll_model.acquire(table, target, WIDE)[0] in codes
    assert len(codes) >= 4
    for code in codes:
        assert 63 <= fll_model.dac_position(table[code], fll_model.target_frequency(target)) <= 192
    assert fll_model.lock_codes(table, target, guards=(100, 110)) != codes


def test_hold_margin_takes_the_least_and_goes_negative():
    cold = fine_table(span=0.02)
    plan = [(fll_model.target_for(f), 0.0) for f in np.linspace(1.45e9, 1.85e9, 9)]
    margins = [fll_model.hold_margin(cold, cold * (1 - 0.004), [entry])[0] for entry in plan]
    assert fll_model.hold_margin(cold, cold * (1 - 0.004), plan)[0] == pytest.approx(min(margins))
    assert fll_model.hold_margin(cold, cold * (1 - 0.004), plan[::-1])[0] == pytest.approx(min(margins))
    assert fll_model.hold_margin(cold, cold * (1 - 0.015), plan)[0] < 0


def test_guard_codes_from_a_uniform_drift():
    cold = fine_table(span=0.02)
    hot = cold * (1 - 0.004)
    low, high = fll_model.guard_codes(cold, hot, range(60, 200))
    shift = 0.004 / 0.02 * 255
    assert low == pytest.approx(shift, abs=2)
    assert high == pytest.approx(255 - shift, abs=2)


def test_fine_range_and_drift_in_bank_steps():
    table = fine_table()
    step = table[127, 128] - table[128, 128]
    assert fll_model.fine_range_steps(table, 127) == pytest.approx((table[127, 0] - table[127, 255]) / step)
    hot = table.copy()
    hot[127] -= 0.5 * step
    assert fll_model.drift_steps(table, hot, 127) == pytest.approx(-0.5)


# MODEL TABLE FILES AND INTERPOLATION

def test_dac_table_round_trip(tmp_path):
    table = fine_table()
    path = tmp_path / "table2d.txt"
    fll.write_dac_table(path, table)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 65536
    assert lines[257].split()[:2] == ["1", "1"]
    assert np.allclose(fll.read_dac_table(path), table, rtol=1e-9)


@pytest.mark.parametrize("edit", ["drop", "swap", "garble", "negative"])
def test_bad_dac_table_fails(tmp_path, edit):
    path = tmp_path / "table2d.txt"
    fll.write_dac_table(path, fine_table())
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = lines[:-1]
    elif edit == "swap":
        lines[5], lines[6] = lines[6], lines[5]
    elif edit == "garble":
        lines[9] = "0 8 1.9e9x"
    else:
        lines[12] = "0 11 -1.9e9"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.ModelError):
        fll.read_dac_table(path)
    with pytest.raises(spice.ModelError):
        fll.read_dac_table(tmp_path / "absent.txt")


def test_write_refuses_a_short_table(tmp_path):
    with pytest.raises(spice.ModelError):
        fll.write_dac_table(tmp_path / "t.txt", fine_table()[:, :255])


def test_ideal_levels_and_grid():
    levels = fll.ideal_levels(1.8)
    assert levels[128] == pytest.approx(0.9)
    assert levels[255] == pytest.approx(1.8 * 255 / 256)
    grid = fll.vtune_grid(1.62)
    assert grid[0] == 0 and grid[-1] == pytest.approx(1.62)
    assert np.max(np.diff(grid)) <= fll.GRID_STEP + 1e-9
    for point in fll.check_points(grid):
        assert point not in grid


def test_interpolation_of_a_smooth_step():
    grid = fll.vtune_grid(1.8)
    # a tanh-shaped C-V step with its steepest point at 0.9 V
    rows = np.array([2e9 * (1 - 0.005 * np.tanh((grid - 0.9) / 0.2)) for _ in range(3)])
    levels = fll.ideal_levels(1.8)
    found = fll.interpolate_levels(grid, rows, levels)
    exact = 2e9 * (1 - 0.005 * np.tanh((levels - 0.9) / 0.2))
    assert np.max(np.abs(found[1] - exact) / exact) < 5e-6
    assert fll.slope(grid, rows, 0, 0.9) == pytest.approx(-2e9 * 0.005 / 0.2, rel=3e-2)
    with pytest.raises(spice.ModelError):
        fll.interpolate_levels(grid, rows, levels + 0.5)


def test_dac_phase_noise_at_the_planned_slope():
    # 50 MHz/V and 14 nV/rtHz: -126.1 dBc/Hz at 1 MHz
    value = fll.dac_phase_noise_dbc(50e6, (14e-9) ** 2, 1e6)
    assert value == pytest.approx(-126.1, abs=0.05)
    assert fll.dac_phase_noise_dbc(-100e6, (14e-9) ** 2, 1e6) == pytest.approx(value + 6.02, abs=0.01)
    assert fll.dac_phase_noise_dbc(50e6, (14e-9) ** 2, 2e6) == pytest.approx(value - 6.02, abs=0.01)
    with pytest.raises(spice.ModelError):
        fll.dac_phase_noise_dbc(50e6, 0.0, 1e6)


# DAC STEPS AGAINST THE MODEL

def test_step_error_in_either_order():
    modelled = {64: 2.0e6, 192: -1.5e6}
    high_first = {64: 2.2e6, 192: -1.53e6}
    low_first = {64: 2.02e6, 192: -1.35e6}
    assert fll.worst_step_error_pct(high_first, modelled) == (pytest.approx(10.0), 64)
    assert fll.worst_step_error_pct(low_first, modelled) == (pytest.approx(10.0), 192)


def test_a_step_of_the_wrong_sign_or_none_fails():
    modelled = {64: 2.0e6, 192: -1.5e6}
    assert fll.worst_step_error_pct({64: -0.1e6, 192: -1.5e6}, modelled)[0] >= 200
    assert fll.worst_step_error_pct({64: 2.0e6, 192: 0.0}, modelled)[0] >= 200
    with pytest.raises(spice.ModelError):
        fll.worst_step_error_pct({64: 2.0e6}, modelled)
    with pytest.raises(spice.ModelError):
        fll.worst_step_error_pct({64: 1.0, 192: 1.0}, {64: 0.0, 192: 1.0})


def test_band_gap_in_counts():
    per_hz = fll_model.counts(1.0, 4096)
    # DAC steps of 2.5 counts leave a whole count 1.25 from its nearest DAC code at worst
    row = (20000.0 - 2.5 * np.arange(256) + 0.25) / per_hz
    assert fll_model.band_gap(row) == pytest.approx(1.25, abs=1e-6)
    assert fll_model.band_gap(row[::-1]) == pytest.approx(1.25, abs=1e-6)
    assert fll_model.band_gap(np.full(256, 20000.4 / per_hz)) == math.inf


def test_dac_levels_read_from_the_log():
    output = "\n".join(f"level{code} = {1.8 * code / 256:.6g}" for code in range(256))
    levels = fll.read_levels("Note: start\n" + output + "\n", 1.8)
    assert levels[128] == pytest.approx(0.9, rel=1e-5)
    assert levels[255] == pytest.approx(1.793, abs=1e-3)
    with pytest.raises(spice.ModelError):
        fll.read_levels(output.replace("level77 = ", "level77 = x"), 1.8)
    with pytest.raises(spice.ModelError):
        fll.read_levels(output.replace("level200 =", "levl200 ="), 1.8)
    with pytest.raises(spice.ModelError):
        fll.read_levels(output.replace("level255 = 1.79297", "level255 = 3.6"), 1.8)


def test_guards_match_the_logic():
    text = (ROOT / "rtl" / "band_search.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"parameter\s+logic\s*\[7:0\]\s*(GUARD_LOW|GUARD_HIGH)\s*=\s*8'd(\d+)", text)}
    assert (found["GUARD_LOW"], found["GUARD_HIGH"]) == fll_model.GUARDS


def test_steepest_lock_takes_the_largest_slope_of_either_sign():
    table = fine_table(span=0.02)
    codes = fll_model.lock_codes(table, fll_model.target_for(1.9e9))
    for sign in (1, -1):
        def slope(code, dac, sign=sign):
            return sign * (5e6 if code == codes[1] else -1e6) * (1 + dac / 1e4)
        code, dac = fll_model.steepest_lock(table, slope, 1.9e9)
        assert code == codes[1]
        assert dac == round(fll_model.dac_position(table[code], fll_model.target_frequency(fll_model.target_for(1.9e9))))


# TRACE

def test_trace_read_in_order(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# cycle code dac frequency_hz\n0 128 128 1.5e9\n4300 37 128 1.9e9\n8433 37 192 1.899e9\n")
    rows = fll_model.read_trace(path)
    assert rows == [(0, 1.5e9, 128, 128), (4300, 1.9e9, 37, 128), (8433, 1.899e9, 37, 192)]


@pytest.mark.parametrize("text", ["0 128 128 1.5e9\n4300 37 128\n", "0 128 128 1.5e9\n", "0 1 1 1e9\nx 1 1 1e9\n",
                                  "10 1 1 1e9\n5 1 1 1e9\n"])
def test_bad_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(fll_model.FllError):
        fll_model.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(fll_model.FllError):
        fll_model.read_trace(tmp_path / "none.txt")
