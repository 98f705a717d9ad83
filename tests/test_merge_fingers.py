import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* test core
.subckt core a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1.5 l=0.15
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a vss 1.5e-15
.ends core
"""


def devices(lines):
    return [line for line in lines if line.startswith("Xm")]


def test_swapped_fingers_merge_and_sum():
    merged = merge_fingers.merge(NETLIST.splitlines())
    found = devices(merged)
    # X0 and X1 are one device; X2 has another drain, X3 another length
    assert len(found) == 3
    first = merge_fingers.parameters(found[0])
    assert first["w"] == 2.0 and first["nf"] == 2
    assert first["ad"] == 0.4 and first["as"] == 0.6 and first["pd"] == 4 and first["ps"] == 6
    assert found[0].split()[1:5] == ["a", "g", "vss", "vss"]


def test_other_lines_are_kept_in_place():
    merged = merge_fingers.merge(NETLIST.splitlines())
    assert "C0 a vss 1.5e-15" in merged
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in merged
    assert merged[-1] == ".ends core"
    assert merged.index(devices(merged)[0]) > merged.index("C0 a vss 1.5e-15")


def test_garbled_and_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "bad.spice"
    garbled.write_text(NETLIST.replace("w=1.5", "w=x1.5"))
    assert merge_fingers.main([str(garbled), "--out", str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), "--out", str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
