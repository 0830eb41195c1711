"""Tests of the tap policy check."""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from iris import build, pcells
from iris.cells import clamp_finger
from iris.kit import ROOT
from iris.layers import ACTIV, CONT, METAL1, NWELL, PSD
from iris.measure import taps

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
NAME = "taps_case"

# per level three ptap1 and four ntap1, neighbouring levels share one ntap1, and four guard strips
FINGER_STRIPS = clamp_finger.LEVELS * 7 - (clamp_finger.LEVELS - 1) + 4

PLANTED = {
    "taps_drop_psd_level1_right.py": "x 14.790 to 15.150, y 3.390 to 8.890 um",
    "taps_drop_psd_level3_left.py": "x 3.030 to 3.390, y 20.310 to 25.810 um",
}


@pytest.fixture(scope="module")
def finger_gds(tmp_path_factory):
    path, _ = build.write_cell(clamp_finger.NAME, tmp_path_factory.mktemp("gds"))
    return path


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "iris.measure.taps", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(NAME)


def kit_tap(kind, width=0.36, length=5.0):
    """A kit tap flattened into its own top cell, so that tests can edit its shapes."""
    layout, top = new_layout()
    device = pcells.kit_device(layout, kind, w=f"{width:.3f}u", l=f"{length:.3f}u")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(-1, True)
    return layout, top


def shapes(layout, cell, layer):
    return cell.shapes(layout.layer(*layer))


def check(layout, folder, capsys):
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    code = taps.main([str(path)])
    return code, capsys.readouterr().out.splitlines()


# the real cell and the planted escape

def test_clamp_finger_passes(finger_gds):
    result = run_cli(finger_gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"checked {FINGER_STRIPS} tie strips in 1 of 1 files, 0 faults"]


@pytest.mark.parametrize("script", sorted(PLANTED))
def test_planted_psd_escape_is_caught(finger_gds, tmp_path, script):
    patched = tmp_path / finger_gds.name
    subprocess.run([sys.executable, FAULTS / script, finger_gds, patched], check=True, timeout=120,
                   cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    result = run_cli(patched)
    assert result.returncode == 1
    faults = result.stdout.splitlines()[:-1]
    assert len(faults) == 1, result.stdout
    assert faults[0].startswith(f"{clamp_finger.NAME}: strip {PLANTED[script]}: outside every NWell")


# kit taps and the gap bound

def test_every_kit_tap_passes_and_meets_the_gap_bound(tmp_path, capsys):
    layout, top = new_layout()
    lengths = [round(0.30 + step * 0.025, 3) for step in range(69)]
    widest = 0
    placed = 0
    for row, kind in enumerate(("ptap1", "ntap1")):
        for column, width in enumerate((0.30, 0.36, 0.57, 1.5)):
            for index, length in enumerate(lengths):
                device = pcells.kit_device(layout, kind, w=f"{width:.3f}u", l=f"{length:.3f}u")
                activ = device.bbox_per_layer(layout.layer(*ACTIV))
                cuts = [shape.box for shape in shapes(layout, device, CONT).each()]
                for stretches in taps.strip_gaps(activ, cuts).values():
                    widest = max([widest] + [end - start for start, end in stretches])
                where = db.DTrans(db.DVector(index * 3.0, (row * 4 + column) * 8.0))
                top.insert(db.DCellInstArray(device.cell_index(), where))
                placed += 1

    assert widest * layout.dbu == pytest.approx(taps.TAP_GAP_LIMIT)
    code, lines = check(layout, tmp_path, capsys)
    assert code == 0, lines[:5]
    assert lines == [f"checked {placed} tie strips in 1 of 1 files, 0 faults"]


def hand_strip(length, cut_bottoms):
    """A ptap1 drawn by hand: Activ 0.36 um wide under pSD and Metal1, with 0.16 um cuts."""
    layout, top = new_layout()
    shapes(layout, top, ACTIV).insert(db.DBox(0, 0, 0.36, length))
    shapes(layout, top, PSD).insert(db.DBox(-0.03, -0.03, 0.39, length + 0.03))
    shapes(layout, top, METAL1).insert(db.DBox(0.10, 0, 0.26, length))
    for bottom in cut_bottoms:
        shapes(layout, top, CONT).insert(db.DBox(0.10, bottom, 0.26, bottom + 0.16))
    return layout


@pytest.mark.parametrize("length, cut_bottoms, passes", [
    (0.66, [0.25], True),
    (0.665, [0.25], False),
    (0.70, [0.07, 0.48], True),
    (0.705, [0.07, 0.485], False),
])
def test_gap_bound_is_met_exactly(tmp_path, capsys, length, cut_bottoms, passes):
    code, lines = check(hand_strip(length, cut_bottoms), tmp_path, capsys)
    assert code == (0 if passes else 1), lines
    if not passes:
        assert "0.255 um, the kit's taps leave at most 0.250 um" in lines[0]


def test_missing_cont_in_the_middle_fails(tmp_path, capsys):
    layout, top = kit_tap("ptap1")
    cuts = sorted(shapes(layout, top, CONT).each(), key=lambda shape: shape.box.bottom)
    shapes(layout, top, CONT).erase(cuts[len(cuts) // 2])
    code, lines = check(layout, tmp_path, capsys)
    assert code == 1
    assert len(lines) == 2 and "has no Cont along y 2.410 to 2.930 (0.520 um" in lines[0]


def test_cont_off_metal1_fails(tmp_path, capsys):
    layout, top = kit_tap("ntap1")
    shapes(layout, top, METAL1).clear()
    code, lines = check(layout, tmp_path, capsys)
    assert code == 1
    assert "not under Metal1" in lines[0] and "has no Cont under Metal1" in lines[-2]


# implant and well

@pytest.mark.parametrize("short, passes", [
    ((0, 0, 0, 0), True),
    ((0.005, 0, 0, 0), False),
    ((0, 0.005, 0, 0), False),
    ((0, 0, 0.005, 0), False),
    ((0, 0, 0, 0.005), False),
])
def test_psd_edge_against_activ(tmp_path, capsys, short, passes):
    layout, top = kit_tap("ptap1")
    activ = top.dbbox_per_layer(layout.layer(*ACTIV))
    left, bottom, right, top_short = short
    shapes(layout, top, PSD).clear()
    shapes(layout, top, PSD).insert(db.DBox(activ.left + left, activ.bottom + bottom,
                                            activ.right - right, activ.top - top_short))
    code, lines = check(layout, tmp_path, capsys)
    assert code == (0 if passes else 1), lines
    if not passes:
        assert "but pSD misses" in lines[0]


def test_ntap1_outside_nwell_fails(tmp_path, capsys):
    layout, top = kit_tap("ntap1")
    shapes(layout, top, NWELL).clear()
    code, lines = check(layout, tmp_path, capsys)
    assert code == 1
    assert lines[0].endswith("outside every NWell, so it must be a ptap1, but no pSD covers it")


@pytest.mark.parametrize("psd", [(-0.03, -0.03, 0.39, 5.03), (0.36, 0, 0.60, 5.0)], ids=["over", "abutting"])
def test_psd_on_ntap1_fails(tmp_path, capsys, psd):
    layout, top = kit_tap("ntap1")
    shapes(layout, top, PSD).insert(db.DBox(*psd))
    code, lines = check(layout, tmp_path, capsys)
    assert code == 1
    assert lines[0].endswith("inside an NWell, so it must be an ntap1, but it touches pSD")


def test_strip_half_in_nwell_fails(tmp_path, capsys):
    layout, top = kit_tap("ptap1")
    shapes(layout, top, NWELL).insert(db.DBox(-1.0, 2.5, 1.36, 6.0))
    code, lines = check(layout, tmp_path, capsys)
    assert code == 1
    assert lines[0].endswith("lies partly in an NWell, so it is neither a ptap1 nor an ntap1")


# inputs the check cannot read

def one_line_error(result, text):
    errors = result.stderr.splitlines()
    assert result.returncode == 1
    assert len(errors) == 1 and errors[0].startswith("error: ") and text in errors[0], result.stderr


def test_missing_file_fails(tmp_path):
    one_line_error(run_cli(tmp_path / "iris_clamp_finger.gds"), "no such file")


def test_text_file_fails():
    one_line_error(run_cli(CASES / "taps_not_gds.txt"), "not a GDS file")


def test_gds_cut_in_half_fails(finger_gds, tmp_path):
    data = finger_gds.read_bytes()
    cut = tmp_path / finger_gds.name
    cut.write_bytes(data[:len(data) // 2])
    one_line_error(run_cli(cut), "cannot be read")


def test_wrong_cell_fails(finger_gds, tmp_path):
    other = tmp_path / "iris_other.gds"
    shutil.copy(finger_gds, other)
    one_line_error(run_cli(other), "has no cell named iris_other")


def test_cell_without_tie_strip_fails(tmp_path):
    layout, top = new_layout()
    shapes(layout, top, METAL1).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    one_line_error(run_cli(path), "has no tie strip")


def test_good_file_beside_a_missing_one_still_fails(finger_gds, tmp_path):
    result = run_cli(finger_gds, tmp_path / "missing.gds")
    one_line_error(result, "no such file")
    assert result.stdout.splitlines()[-1] == f"checked {FINGER_STRIPS} tie strips in 1 of 2 files, 0 faults"
