import pytest

from iris.cells import clamp_lv
from iris.measure import wells
from iris.measure.wells import WellError

NETLIST = """* extracted
.subckt other a b
R1 a b 1k
.ends other
.subckt iris_clamp_lv iovdd iovss vdd vss
X0 xdet_a xdet_b iovss iovss sg13_lv_nmos w=1u l=1u
C1 xdet_b iovss 1f
.ends iris_clamp_lv
"""


def test_diodes_go_inside_the_cell_before_its_end():
    text = wells.add_wells(NETLIST, "iris_clamp_lv", [("isolbox", ("xdet_a", "xdet_b", "iovss"), 26.84, 14.41)])
    lines = text.splitlines()
    added = lines.index("Xwell0 xdet_a xdet_b iovss isolbox w=26.840u l=14.410u")
    assert lines[added + 1] == ".ends iris_clamp_lv"
    assert lines.index(".ends other") < added


def test_a_net_the_cell_does_not_have_fails():
    with pytest.raises(WellError, match="names xdet_n1, which iris_clamp_lv does not have"):
        wells.add_wells(NETLIST, "iris_clamp_lv", [("ddnwpsub", ("xdet_n1", "iovss"), 6.0, 8.0)])


def test_a_net_of_another_cell_is_not_taken():
    with pytest.raises(WellError, match="names a, which"):
        wells.add_wells(NETLIST, "iris_clamp_lv", [("ddnwpsub", ("a", "iovss"), 6.0, 8.0)])


def test_missing_cell_fails():
    with pytest.raises(WellError, match="no subcircuit iris_clamp_lv"):
        wells.add_wells("* empty\n.end\n", "iris_clamp_lv", [])


def test_probes_become_flat_names():
    body = "let x = v(xdut.d) - v(xdut.xf1.mid1)\nlet y = v(xdut.xdet.a)"
    assert wells.flat_probes(body) == "let x = v(xdut.d) - v(xdut.xf1_mid1)\nlet y = v(xdut.xdet_a)"


def test_the_tile_lists_every_well():
    found = clamp_lv.wells()
    finger_wells = [well for well in found if well[1][1] == "iovdd" and well[0] == "isolbox"]
    assert len(finger_wells) >= 3 * clamp_lv.FINGER_COUNT
    assert ("isolbox", ("xdet_a", "xdet_b", "iovss")) in [(model, nets) for model, nets, _, _ in found]
    assert all(width > 0 and length > 0 for _, _, width, length in found)
