import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


def timing(path, *slacks_ns):
    checks = [{"path_group": f"group{index}", "slack": slack * 1e-9} for index, slack in enumerate(slacks_ns)]
    path.write_text(json.dumps({"checks": checks}))
    return path


def work_tree(tmp_path, slacks=None):
    """A flow folder laid out as the stock flow leaves it, from the recorded reports."""
    reports = tmp_path / "reports" / "sky130hd" / "band_search" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "band_search" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "drc_clean.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "5_2_route.json", logs / "5_2_route.json")
    (reports / "check_setup.rpt").write_text("")
    for name in ("slow_setup", "slow_hold", "fast_setup", "fast_hold"):
        if slacks is None:
            shutil.copy(CASES / f"timing_{name}.json", reports / f"timing_{name}.json")
        else:
            timing(reports / f"timing_{name}.json", slacks[name])
    return reports


# ROUTE AND DRC

def test_route_report_counts_each_violation(tmp_path):
    assert flow.route_drc(CASES / "route_drc_4.rpt") == 4
    empty = tmp_path / "empty.rpt"
    empty.write_text("\n")
    assert flow.route_drc(empty) == 0


def test_garbled_route_report_fails(tmp_path):
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Segmentation fault\n")
    with pytest.raises(flow.FlowError):
        flow.route_drc(garbled)
    orphan = tmp_path / "orphan.rpt"
    orphan.write_text("\tsrcs: net:a net:b\n")
    with pytest.raises(flow.FlowError):
        flow.route_drc(orphan)


def test_klayout_report_counts_markers():
    assert flow.klayout_drc(CASES / "drc_clean.lyrdb") == 0
    assert flow.klayout_drc(CASES / "drc_2.lyrdb") == 2


def test_garbled_klayout_report_fails(tmp_path):
    cut = tmp_path / "cut.lyrdb"
    cut.write_text((CASES / "drc_2.lyrdb").read_text()[:300])
    with pytest.raises(flow.FlowError):
        flow.klayout_drc(cut)
    other = tmp_path / "other.lyrdb"
    other.write_text((CASES / "drc_clean.lyrdb").read_text().replace("<top-cell>band_search", "<top-cell>gcd"))
    with pytest.raises(flow.FlowError):
        flow.klayout_drc(other)
    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text((CASES / "drc_clean.lyrdb").read_text().replace(" <items>\n </items>\n", ""))
    with pytest.raises(flow.FlowError):
        flow.klayout_drc(no_items)


def test_route_metrics_need_every_count(tmp_path):
    found = flow.metrics(CASES / "5_2_route.json", flow.ROUTE_METRICS)
    assert found == dict.fromkeys(flow.ROUTE_METRICS, 0)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError):
        flow.metrics(partial, flow.ROUTE_METRICS)
    text = tmp_path / "text.json"
    text.write_text(json.dumps(dict.fromkeys(flow.ROUTE_METRICS, "0")))
    with pytest.raises(flow.FlowError):
        flow.metrics(text, flow.ROUTE_METRICS)


# TIMING

def test_recorded_slacks():
    # worst path of each group in the recorded run, in ns
    assert flow.worst_slack(CASES / "timing_slow_setup.json") == pytest.approx(2.497, abs=1e-3)
    assert flow.worst_slack(CASES / "timing_fast_hold.json") == pytest.approx(0.1062, abs=1e-4)


def test_worst_slack_in_both_orders(tmp_path):
    assert flow.worst_slack(timing(tmp_path / "a.json", 0.3, -0.2)) == pytest.approx(-0.2)
    assert flow.worst_slack(timing(tmp_path / "b.json", -0.2, 0.3)) == pytest.approx(-0.2)


def test_bad_timing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(tmp_path / "missing.json")
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"checks": []}))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(empty)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": [{"slack": 1e-9}')
    with pytest.raises(flow.FlowError):
        flow.worst_slack(garbled)
    infinite = tmp_path / "infinite.json"
    infinite.write_text('{"checks": [{"slack": "INF"}]}')
    with pytest.raises(flow.FlowError):
        flow.worst_slack(infinite)


# WHOLE JUDGEMENT

def test_recorded_run_is_clean(tmp_path):
    work_tree(tmp_path)
    counts, slacks = flow.judge(tmp_path)
    assert sum(counts.values()) == 0
    assert min(slacks.values()) == pytest.approx(0.1062, abs=1e-4)


@pytest.mark.parametrize("worse", ["slow_setup", "fast_hold"])
def test_worst_corner_is_taken(tmp_path, worse):
    slacks = {"slow_setup": 1.0, "slow_hold": 0.4, "fast_setup": 2.0, "fast_hold": 0.3}
    slacks[worse] = -0.05
    work_tree(tmp_path, slacks)
    _, found = flow.judge(tmp_path)
    corner, check = worse.split("_")
    assert min(found.values()) == pytest.approx(-0.05)
    assert found[(corner, check)] == pytest.approx(-0.05)


def test_violations_add_up(tmp_path):
    reports = work_tree(tmp_path)
    shutil.copy(CASES / "route_drc_4.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "drc_2.lyrdb", reports / "6_drc.lyrdb")
    counts, _ = flow.judge(tmp_path)
    assert sum(counts.values()) == 6


def test_missing_report_fails(tmp_path):
    reports = work_tree(tmp_path)
    (reports / "timing_fast_hold.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.judge(tmp_path)


def test_unconstrained_design_fails(tmp_path):
    reports = work_tree(tmp_path)
    (reports / "check_setup.rpt").write_text("Warning: There are 3 unconstrained endpoints.\n")
    with pytest.raises(flow.FlowError):
        flow.judge(tmp_path)
