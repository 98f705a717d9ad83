import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import varactor  # noqa: E402


def test_every_port_is_labelled_once(tmp_path):
    cell = varactor.build(ROOT / "netlist/qlc_varactor.spice", tmp_path / "varactor.gds")
    names = sorted(label.text for label in cell.labels)
    assert names == sorted(["p", "n", "vtune", "vvar", "vss"])


def test_n_side_mirrors_p_side(tmp_path):
    cell = varactor.build(ROOT / "netlist/qlc_varactor.spice", tmp_path / "varactor.gds")
    mirrored = cell.copy("mirrored")
    for polygon in mirrored.polygons:
        polygon.mirror((0, 0), (0, 1))

    def boxes(target):
        return sorted((p.layer, p.datatype, tuple(round(v, 4) for corner in p.bounding_box() for v in corner))
                      for p in target.polygons)
    assert boxes(cell) == boxes(mirrored)


def test_a_different_sizing_is_drawn(tmp_path):
    text = (ROOT / "netlist/qlc_varactor.spice").read_text()
    text = text.replace("w=12.7 l=12.7", "w=10 l=11").replace("l=100", "l=80")
    netlist = tmp_path / "qlc_varactor.spice"
    netlist.write_text(text)
    cell = varactor.build(netlist, tmp_path / "varactor.gds")
    capm = [p for p in cell.polygons if (p.layer, p.datatype) == (89, 44)]
    assert len(capm) == 4
    (x0, y0), (x1, y1) = capm[0].bounding_box()
    assert round(x1 - x0, 3) == 10 and round(y1 - y0, 3) == 11
