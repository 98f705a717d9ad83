import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import macro  # noqa: E402

RTL = ROOT / "rtl" / "band_search.sv"
BENCH = ROOT / "tests" / "logic" / "band_search_tb.sv"
TANK_TABLE = ROOT / "tests" / "cases" / "tank_table.txt"
COSIM_DECK = ROOT / "tests" / "cases" / "cosim_band_search.sp"
HELD_DIV_DECK = ROOT / "tests" / "cases" / "cosim_reset_held_div.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
TALLY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
VERDICT = re.compile(r"^(PASS|MISS) ([^:]+):", re.MULTILINE)
VERDICT_LINE = re.compile(r"^(?:PASS|MISS) .*$", re.MULTILINE)


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH, so the logic checks cannot run"
    return path


def test_band_search_bench(tmp_path):
    require("iverilog")
    require("vvp")
    image = logic.compile_bench(tmp_path)
    text = logic.run_shards(image, TANK_TABLE, timeout=600)
    print(text)

    summary = TALLY.search(text)
    assert summary, "the bench did not reach its summary"
    values = figures(text)
    assert int(summary.group(1)) > 100
    assert int(summary.group(2)) == 0
    assert "MISS " not in text
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert 4000 < values["ref_cycles"] <= 4200


# The first 40 cases are plain searches, a few seconds of simulation.
def test_band_search_shards_agree(tmp_path):
    require("iverilog")
    require("vvp")
    image = logic.compile_bench(tmp_path)
    whole = logic.run_shards(image, TANK_TABLE, shards=1, cases=40, timeout=120)
    split = logic.run_shards(image, TANK_TABLE, shards=4, cases=40, timeout=120)

    names = [name for _, name in VERDICT.findall(split)]
    assert len(names) == len(set(names)), "a case was recorded by more than one shard"
    assert set(VERDICT.findall(split)) == set(VERDICT.findall(whole))
    # every case starts from the same state in either run, so even the details agree
    assert sorted(VERDICT_LINE.findall(split)) == sorted(VERDICT_LINE.findall(whole))
    assert TALLY.search(split).groups() == TALLY.search(whole).groups()
    # three start-up checks and the 40 cases, one record each
    assert sum(map(int, TALLY.search(whole).groups())) == 43
    for name in ("failures", "unknown_outputs", "ref_cycles"):
        assert figures(split)[name] == figures(whole)[name], name


def test_shard_merge_refuses_a_shard_without_summary():
    finished = "PASS a: x\nlock_cycles = 5\nref_cycles = 4100\nunknown_outputs = 0\nfailures = 1\n1 passed, 1 failed\n"
    merged = logic.merge([finished, finished.replace("4100", "4150")])
    assert TALLY.search(merged).groups() == ("2", "2")
    assert figures(merged)["ref_cycles"] == 4150 and figures(merged)["failures"] == 2
    with pytest.raises(logic.LogicError):
        logic.merge([finished, "PASS a: x\n"])
    with pytest.raises(logic.LogicError):
        logic.merge([finished, finished.replace("failures = 1\n", "")])


@pytest.mark.parametrize("arguments", [["+shard=4", "+shards=4"], ["+shards=0"], ["+shard=-1"], ["+cases=0"],
                                       ["+shards=2", "+targets=targets.txt"]])
def test_band_search_bench_refuses_bad_shards(tmp_path, arguments):
    image = logic.compile_bench(tmp_path)
    (tmp_path / "targets.txt").write_text("2112 0.7\n")
    run = subprocess.run([require("vvp"), "-n", str(image), f"+table={TANK_TABLE}"] + arguments,
                         capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert run.returncode != 0, arguments
    assert "PASS " not in run.stdout


def run_cosim(deck):
    subprocess.run(["make", "-f", "mk/logic.mk", "rtl"], check=True, cwd=ROOT)
    run = subprocess.run([require("ngspice"), "-b", str(deck)], capture_output=True,
                         text=True, cwd=ROOT, timeout=600)
    print(run.stdout[-2000:])
    assert run.returncode == 0
    # d_cosim runs on with a warning when the deck and the image disagree on their ports
    assert "mismatched XSPICE/co-simulator" not in run.stdout + run.stderr
    return figures(run.stdout)


def test_cosim_deck():
    values = run_cosim(COSIM_DECK)

    # Start is sampled on the reference edge at 125 ns.
    assert 125.0 < values["busy_rise_ns"] < 126.0
    # 208 reference cycles for 16-cycle windows.
    assert 4280.0 < values["done_rise_ns"] < 4300.0
    assert values["done_v"] > 1.7
    assert values["error_v"] < 0.1
    # The first four decisions are certain (code 176 to 191), the rest depend on edge phase.
    assert int(values["code"]) >> 4 == 0b1011


def test_cosim_reset_with_divided_clock_held():
    values = run_cosim(HELD_DIV_DECK)

    # Start is sampled at 165 ns and the first collection ends 40 reference cycles later.
    assert 960.0 < values["first_decision_ns"] < 970.0
    assert values["code7_v"] < 0.1
    assert values["busy_v"] > 1.7
    assert values["error_v"] < 0.1


def test_band_search_bench_refuses_bad_table(tmp_path):
    image = tmp_path / "band_search_tb.vvp"
    subprocess.run([require("iverilog"), "-g2012", "-s", "band_search_tb", "-o", str(image),
                    str(RTL), str(BENCH)], check=True, cwd=ROOT)
    rows = TANK_TABLE.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(rows[:-1]) + "\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(rows).replace("100 ", "100 x", 1) + "\n")

    for arguments in ([], [f"+table={tmp_path / 'missing.txt'}"], [f"+table={short}"], [f"+table={garbled}"]):
        run = subprocess.run([require("vvp"), "-n", str(image)] + arguments, capture_output=True,
                             text=True, cwd=ROOT, timeout=60)
        assert run.returncode != 0, arguments
        assert "failures = " not in run.stdout


# LOCK TRACE

def write_fine_table(path, span=0.01):
    """The 2-D table from the 1-D one, each bank code with a linear fine range of span over the DAC."""
    coarse = [float(line.split()[1]) for line in TANK_TABLE.read_text().splitlines()
              if line.strip() and not line.startswith("#")]
    lines = [f"{code} {dac} {frequency * (1 + span * (0.5 - dac / 255)):.9e}"
             for code, frequency in enumerate(coarse) for dac in range(256)]
    Path(path).write_text("\n".join(lines) + "\n")
    return coarse


def trace_bench(tmp_path):
    image = tmp_path / "band_search_tb.vvp"
    subprocess.run([require("iverilog"), "-g2012", "-s", "band_search_tb", "-o", str(image),
                    str(RTL), str(BENCH)], check=True, cwd=ROOT)
    table = tmp_path / "table2d.txt"
    write_fine_table(table)
    targets = tmp_path / "targets.txt"
    targets.write_text("# target first_edge_ns\n2112 0.7\n2304 1.3\n")
    return image, table, targets


def test_lock_trace(tmp_path):
    image, table, targets = trace_bench(tmp_path)
    trace = tmp_path / "trace.txt"
    run = subprocess.run([require("vvp"), "-n", str(image), f"+table2d={table}", f"+fll_targets={targets}",
                          f"+fll_trace={trace}"], capture_output=True, text=True, cwd=ROOT, timeout=600)
    print(run.stdout[-2000:])
    assert run.returncode == 0
    assert "locks = 2" in run.stdout
    first = re.search(r"^lock 0 target 2112 code (\d+) dac (\d+) cycles (\d+) locked 1", run.stdout, re.MULTILINE)
    assert first, "the first lock did not lock"

    frequencies = {}
    for line in table.read_text().splitlines():
        code, dac, value = line.split()
        frequencies[int(code), int(dac)] = float(value)
    lines = trace.read_text().splitlines()
    assert lines[0].startswith("#")
    rows = [line.split() for line in lines[1:]]
    assert 20 < len(rows) < 500
    cycles = [int(row[0]) for row in rows]
    assert cycles == sorted(cycles) and cycles[0] >= 1
    for cycle, code, dac, value in rows:
        assert float(value) == pytest.approx(frequencies[int(code), int(dac)], rel=1e-6)

    # Eight bank windows come first; the trace stops at the first lock.
    assert int(rows[0][1]) == 128 and int(rows[0][2]) == 128
    assert cycles[-1] <= int(first.group(3))
    assert (int(rows[-1][1]), int(rows[-1][2])) == (int(first.group(1)), int(first.group(2)))


@pytest.mark.parametrize("arguments", [["table2d", "fll_trace"], ["table", "fll_targets", "fll_trace"]])
def test_lock_trace_refuses_incomplete_arguments(tmp_path, arguments):
    image, table, targets = trace_bench(tmp_path)
    values = {"table2d": table, "table": TANK_TABLE, "fll_targets": targets, "fll_trace": tmp_path / "trace.txt"}
    run = subprocess.run([require("vvp"), "-n", str(image)] + [f"+{name}={values[name]}" for name in arguments],
                         capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert run.returncode != 0
    assert not (tmp_path / "trace.txt").exists() or "lock 0" not in run.stdout


# PORTS OF THE COSIM IMAGE

def test_image_ports_match_the_cosim_lines(tmp_path):
    image = tmp_path / "band_search.vvp"
    subprocess.run([require("iverilog"), "-g2012", "-s", "band_search", "-o", str(image), str(RTL)],
                   check=True, cwd=ROOT)
    text = image.read_text()
    assert macro.image_ports(text) == macro.SEARCH_PORTS

    # the image before track and the DAC outputs
    older = [port for port in macro.SEARCH_PORTS if port[2] not in ("track", "dac", "locked", "limit")]
    older_text = "".join(f'    .port_info {index} /{direction} {width} "{name}";\n'
                         for index, (direction, width, name) in enumerate(older))
    assert macro.image_ports(older_text) == older != macro.SEARCH_PORTS


@pytest.mark.parametrize("edit", ["garble", "order", "empty"])
def test_image_ports_refuse_bad_text(tmp_path, edit):
    text = '.port_info 0 /INPUT 1 "clk_ref";\n.port_info 1 /INPUT 1 "rst_n";\n'
    if edit == "garble":
        text = text.replace("/INPUT 1", "/INPUT x", 1)
    elif edit == "order":
        text = text.replace(".port_info 1", ".port_info 2")
    else:
        text = "; no ports here\n"
    with pytest.raises(macro.BenchError):
        macro.image_ports(text)
