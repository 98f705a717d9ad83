import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import vdac  # noqa: E402

GRADIENT = 1e-3  # resistance slope across the array, per um: 10% over its width


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    rows = vdac.build(ROOT / "netlist/qlc_vdac.spice", tmp_path_factory.mktemp("gds") / "qlc_vdac.gds")
    placed = [(name, x + part.width / 2, part.nets) for name, x, _, part in rows["array"]]
    middle = (placed[0][1] + placed[-1][1]) / 2
    return [(name, x - middle, nets) for name, x, nets in placed]


def levels(units, slope):
    """vtune_int at every code, with ideal drivers and each unit scaled by the gradient at its column."""
    nodes = sorted({net for _, _, nets in units for net in nets if not net.startswith("leg")})
    index = {net: number for number, net in enumerate(nodes)}
    found = []
    for code in range(256):
        drive = {f"leg{bit}": float(code >> bit & 1) for bit in range(8)} | {"legt": 0.0}
        matrix, current = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
        for _, x, (a, b) in units:
            conductance = 1 / (1 + slope * x)
            for here, there in ((a, b), (b, a)):
                if here in index:
                    matrix[index[here], index[here]] += conductance
                    if there in index:
                        matrix[index[here], index[there]] -= conductance
                    else:
                        current[index[here]] += conductance * drive[there]
        found.append(np.linalg.solve(matrix, current)[index["vtune_int"]])
    return np.array(found)


def worst_dnl(values):
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    return (np.diff(values) / lsb - 1).min()


def test_dummies_end_the_array(array):
    assert [name for name, _, _ in array[:vdac.DUMMIES] + array[-vdac.DUMMIES:]] == ["dummy"] * (2 * vdac.DUMMIES)


def test_each_upper_leg_centred(array):
    for bit in (7, 6, 5):
        xs = [x for name, x, _ in array if name.startswith(f"xru{bit}_")]
        assert xs and abs(sum(xs)) < 1e-6, bit


def test_each_2r_leg_mirrored(array):
    place = {name: x for name, x, _ in array}
    for first, second in (("xrl0a", "xrl0b"), ("xrl1a", "xrl1b"), ("xrl2a", "xrl2b"), ("xrl3a", "xrl3b"), ("xrta", "xrtb")):
        assert abs(place[first] + place[second]) < 1e-6


def test_linear_gradient_keeps_dnl(array):
    units = [unit for unit in array if unit[0] != "dummy"]
    assert worst_dnl(levels(units, 0.0)) > -1e-9
    assert worst_dnl(levels(units, GRADIENT)) > -0.05
