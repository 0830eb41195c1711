"""M1.e beside wide Metal1 lines, in every generated cell.

The kit's KLayout deck, which the sign-off's drc runs, reports M1.e where a wide line faces a
narrow one, but not where both lines are wider than 0.3 um (two 0.5 um lines 0.20 um apart over
6 um pass it). This test stands in for the rule in both cases.
"""

import klayout.db as db
import pytest

from iris import cells
from iris.layers import METAL1
from tests.cells.common import new_layout, wide_line_spaces


def two_lines(first, second, space, run):
    """A layout of two Metal1 lines side by side, widths first and second, facing over run um."""
    layout = new_layout()
    cell = layout.create_cell("lines")
    index = layout.layer(*METAL1)
    cell.shapes(index).insert(db.DBox(0, 0, run, first))
    cell.shapes(index).insert(db.DBox(0, first + space, run, first + space + second))
    return layout, cell


def count(first, second, space, run):
    layout, cell = two_lines(first, second, space, run)
    return len(wide_line_spaces(layout, cell))


def test_space_just_under_the_rule_is_found():
    assert count(0.31, 0.16, 0.21, 2.0) == 1


def test_space_at_the_rule_passes():
    assert count(0.31, 0.16, 0.22, 2.0) == 0


def test_line_of_the_threshold_width_is_not_wide():
    assert count(0.30, 0.16, 0.20, 2.0) == 0


def test_run_just_over_the_threshold_is_found():
    assert count(0.31, 0.16, 0.20, 1.01) == 1


def test_run_of_the_threshold_passes():
    assert count(0.31, 0.16, 0.20, 1.0) == 0


@pytest.mark.parametrize("first, second", [(0.5, 0.16), (0.16, 0.5)])
def test_wide_line_on_either_side_is_found(first, second):
    assert count(first, second, 0.20, 6.46) == 1


def test_two_wide_lines_are_found():
    assert count(0.5, 0.5, 0.20, 6.0) == 1


def test_layout_without_metal1_fails():
    layout = new_layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*METAL1))
    with pytest.raises(ValueError, match="empty has no Metal1"):
        wide_line_spaces(layout, cell)


@pytest.mark.parametrize("name", cells.names())
def test_cell_keeps_wide_line_space(name):
    layout = new_layout()
    cell = cells.generator(name).build(layout)
    assert wide_line_spaces(layout, cell) == []
