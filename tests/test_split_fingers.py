import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402
import split_fingers  # noqa: E402

NETLIST = """* test bank
.subckt bank a b g vss
Xm0 a g b vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=50 as=40 pd=210 ps=220
Xm1 a g vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3 as=3 pd=13 ps=13
X4 a b sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
.ends bank
"""


def test_large_device_splits_into_shares_that_sum_back():
    lines = split_fingers.split(NETLIST.splitlines(), 24)
    parts = [merge_fingers.parameters(line) for line in lines if line.startswith("Xm0_")]
    # 50 fingers at most 24 a device: 17, 17 and 16
    assert [part["nf"] for part in parts] == [17, 17, 16]
    assert abs(sum(part["w"] for part in parts) - 200) < 1e-3
    assert abs(sum(part["ad"] for part in parts) - 50) < 1e-3
    assert abs(sum(part["ps"] for part in parts) - 220) < 1e-3


def test_small_devices_and_other_lines_stay():
    lines = split_fingers.split(NETLIST.splitlines(), 24)
    assert any(line.startswith("Xm1 ") for line in lines)
    assert any(line.startswith("X4 ") for line in lines)
    assert lines[-1] == ".ends bank"


def test_no_subcircuit_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("Xm0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1\n")
    assert split_fingers.main([str(bad), "--fingers", "24", "--out", str(tmp_path / "out.spice")]) == 1
