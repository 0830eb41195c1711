import re

import klayout.db as db
import pytest

from iris import kit
from iris.cells import term
from iris.kit import ROOT
from iris.layers import PR_BOUNDARY, drawing
from iris.spice import run_ngspice
from tests.cells.common import new_layout, pin_labels, region, schematic_ports

# rsil in the SG13G2 Process Specification (section 2.7): sheet resistance 7.0 ohm typical and
# TC1 3100 ppm/K, TC2 0.3 ppm/K2; the kit's worst-case sheet is 7.98 ohm. The kit's model adds
# 4.5 ohm um of head resistance at each end (RCRSIL).
SHEET = {"tt": 7.0, "ss": 7.98}
HEAD = 4.5
TC1, TC2 = 3100e-6, 0.3e-6
NOMINAL_C = 27.0


@pytest.fixture(scope="module")
def termination():
    layout = new_layout()
    return layout, term.build(layout)



def test_labels_are_the_ports(termination):
    assert sorted(pin_labels(*termination)) == sorted(term.PINS)


def test_schematic_ports_are_the_pins():
    assert schematic_ports(term.NAME) == list(term.PINS)


def test_schematic_legs_are_the_drawn_legs():
    source = (ROOT / "cells" / "iris_term.spice").read_text()
    legs = re.findall(r"^X\S+ (\S+) VDD VSS rsil w=([\d.]+)u l=([\d.]+)u$", source, re.M)
    assert sorted(net for net, _, _ in legs) == sorted(term.LEGS)
    assert all((float(w), float(l)) == (term.LEG_WIDTH, term.LEG_LENGTH) for _, w, l in legs)


def test_pads_reach_the_bottom_edge(termination):
    layout, cell = termination
    found = pin_labels(layout, cell)
    for net in term.LEGS:
        metal, point = found[net][0]
        spot = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(layout.dbu))
        assert region(layout, cell, drawing(metal)).interacting(spot).bbox().bottom == 0, net


def test_boundary_holds_the_layout(termination):
    layout, cell = termination
    boundary = cell.dbbox_per_layer(layout.layer(*PR_BOUNDARY))
    assert (boundary.width(), boundary.height()) == (term.WIDTH, term.HEIGHT)
    assert cell.dbbox() == boundary


def test_legs_carry_the_top_of_the_tail_window():
    # A contact carries 0.3 mA (section 2.15), and the kit's head is one slot of contacts at the
    # pitch of Cnt.a and Cnt.b (0.16 + 0.18 um) across the leg, 0.07 um in from each side.
    contacts = int((term.LEG_WIDTH - 2 * 0.07 + 0.18) / 0.34 + 1e-9)
    assert contacts * 0.3 >= 5.0


def hand_ohm(corner):
    rise = corner["temp"] - NOMINAL_C
    scale = 1 + TC1 * rise + TC2 * rise * rise
    sheet = SHEET[corner["process"]]
    return scale * (sheet * term.LEG_LENGTH / term.LEG_WIDTH + 2 * HEAD / term.LEG_WIDTH)


def bench_on_schematic(tmp_path, name):
    corner = kit.corner(name)
    title, _, body = (ROOT / "benches" / "term.sp").read_text().partition("\n")
    deck = tmp_path / "term.sp"
    lines = [title, *kit.corner_header(kit.kit_root(), corner), f".include {ROOT / 'cells' / 'iris_term.spice'}", body]
    deck.write_text("\n".join(lines))
    log = run_ngspice(deck, kit.kit_root(), timeout=60)
    return corner, {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_bench_on_the_schematic_is_the_hand_figure(tmp_path, name):
    corner, figures = bench_on_schematic(tmp_path, name)
    assert figures["r_ohm"] == pytest.approx(hand_ohm(corner), rel=0.01)
    assert figures["r_p_ohm"] == pytest.approx(figures["r_n_ohm"], rel=1e-6)
    assert figures["mismatch_pct"] < 1e-3
