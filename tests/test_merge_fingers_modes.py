import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* test bank
.subckt bank a b g vss
Xm0 a g b vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=50 as=40 pd=210 ps=220
Xm1 a g vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3 as=3 pd=13 ps=13
X4 a b sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
.ends bank
"""

VARACTOR = """* test varactor
.subckt var p vt vss
X1 p vt p vss sky130_fd_pr__nfet_01v8_lvt ad=0.26 pd=1.8 as=0 ps=0 w=1.43 l=0.5
X2 p vt p vss sky130_fd_pr__nfet_01v8_lvt ad=0.26 pd=1.8 as=0 ps=0 w=1.43 l=0.5
X3 p vt p vss sky130_fd_pr__nfet_01v8_lvt ad=0.53 pd=3.6 as=0 ps=0 w=1.43 l=0.5
X4 p vt p vss sky130_fd_pr__nfet_01v8_lvt ad=0.26 pd=1.8 as=0 ps=0 w=1.43 l=0.5
C1 p vss 1f
.ends var
"""


def shares(lines, name):
    """(fingers, copies, width) of each instance of a split device."""
    found = []
    for line in lines:
        if line.startswith(name + "_"):
            values = merge_fingers.parameters(line.split("sky130_fd_pr__nfet_01v8")[1])
            found.append((int(values["nf"]), int(values.get("m", 1)), values["w"], values))
    return found


def test_large_device_splits_into_shares_that_sum_back():
    parts = shares(merge_fingers.split(NETLIST.splitlines(), 24), "Xm0")
    # 50 fingers at most 24 a device: two of 17, written once with m=2, and one of 16
    assert [(fingers, copies) for fingers, copies, _, _ in parts] == [(17, 2), (16, 1)]
    assert abs(sum(copies * width for _, copies, width, _ in parts) - 200) < 1e-3
    assert abs(sum(copies * values["ad"] for _, copies, _, values in parts) - 50) < 1e-3
    assert abs(sum(copies * values["ps"] for _, copies, _, values in parts) - 220) < 1e-3
    # the kit's mismatch term divides by mult as for that many devices
    assert all(values.get("mult", 1) == copies for _, copies, _, values in parts)


def test_equal_shares_are_one_instance():
    netlist = NETLIST.replace("nf=50", "nf=48")
    parts = shares(merge_fingers.split(netlist.splitlines(), 24), "Xm0")
    assert [(fingers, copies) for fingers, copies, _, _ in parts] == [(24, 2)]


def test_small_devices_and_other_lines_stay():
    lines = merge_fingers.split(NETLIST.splitlines(), 24)
    assert any(line.startswith("Xm1 ") for line in lines)
    assert any(line.startswith("X4 ") for line in lines)
    assert lines[-1] == ".ends bank"


def test_identical_devices_only_are_counted():
    lines = merge_fingers.identical(VARACTOR.splitlines())
    devices = [line for line in lines if line.startswith("X")]
    # X1, X2 and X4 are the same device; X3's drain area differs
    assert len(devices) == 2
    assert devices[0].startswith("X1 ") and devices[0].endswith(" m=3 mult=3")
    assert devices[1].startswith("X3 ") and " m=" not in devices[1]
    assert "C1 p vss 1f" in lines


def test_no_subcircuit_or_bad_limit_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("Xm0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1\n")
    assert merge_fingers.main([str(bad), "--fingers", "24", "--out", str(tmp_path / "out.spice")]) == 1
    good = tmp_path / "good.spice"
    good.write_text(NETLIST)
    assert merge_fingers.main([str(good), "--fingers", "0", "--out", str(tmp_path / "out.spice")]) == 1
