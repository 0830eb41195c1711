"""Tests of the LEF reader on the kit's LEF and on small cases."""

import pytest

from iris import kit, lef
from iris.kit import ROOT
from iris.lef import LefError

CASES = ROOT / "tests" / "cases"


def test_unclosed_block():
    with pytest.raises(LefError, match="MACRO a is not closed"):
        lef.read_lef(CASES / "template_lef_unclosed.lef")


def test_mismatched_end():
    with pytest.raises(LefError, match="END b does not close MACRO a"):
        lef.read_lef(CASES / "template_lef_mismatched_end.lef")


def test_statement_without_semicolon():
    with pytest.raises(LefError, match="<text>:2: statement 'SIZE 1 BY 2' has no ';'"):
        lef.parse("MACRO a\n  SIZE 1 BY\n  2\n")


def test_missing_file():
    with pytest.raises(LefError, match="cannot read"):
        lef.read_lef(CASES / "lef_absent.lef")


def test_kit_sites():
    sites = lef.sites((kit.io_lef(), kit.tech_lef()))
    assert sites == {"sg13g2_ioSite": (1000, 180000), "sg13g2_cornerSite": (180000, 180000)}


def test_site_size_finer_than_grid():
    root = lef.parse("SITE s\n  SIZE 1.0005 BY 2 ;\nEND s\nEND LIBRARY\n")
    with pytest.raises(LefError, match="1.0005 is finer than the database unit"):
        lef.site_size(root, "s", 1000, "<text>")


def test_our_abstract_reads_back():
    root = lef.read_lef(ROOT / "lef" / "iris_clamp_finger.lef")
    (macro,) = root.blocks("MACRO")
    assert macro.name == "iris_clamp_finger"
    assert sorted(block.name for block in macro.blocks("PIN")) == ["D", "G1", "G2", "G3", "S"]
    assert lef.size(macro, 1000, "x") == (18180, 29090)
