"""Tests of the clamp event command: windows, release, worst case and the decks it writes."""

import os
import subprocess
import sys

import numpy as np
import pytest

from iris.kit import ROOT
from iris.measure import events
from iris.measure.events import Case, EventError, Outcome
from iris.measure.stress import Device
from tests.measure.common import run_module

US = 1e-6


def drive_vectors(points, weak=None):
    """Every stack device driven at 1.0 V, except the (node, volts) pairs in weak."""
    vectors = {"xdut.f": np.full(points, 1.0), "xdut.d": np.full(points, 2.0), "xdut.c": np.full(points, 3.0)}
    for index in range(1, events.fingers() + 1):
        vectors[f"xdut.xf{index}_mid1"] = np.full(points, 1.0)
        vectors[f"xdut.xf{index}_mid2"] = np.full(points, 2.0)
    for node, source_volts in weak or ():
        vectors[node] = np.full(points, source_volts)
    return vectors


# release of the stack

def test_release_is_the_last_fall_below_the_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    drive = np.array([0.0, 0.9, 0.5, 0.8, 0.6, 0.1])
    assert events.release_time(time, drive) == pytest.approx(3.5)


def test_drive_just_under_the_level_never_fires():
    time = np.array([0.0, 1.0, 2.0])
    assert events.release_time(time, np.array([0.0, 0.6999, 0.0])) is None
    assert events.release_time(time, np.array([0.0, 0.7001, 0.0])) == pytest.approx(1.0 + 0.0001 / 0.7001)


def test_drive_still_on_at_the_end_releases_there():
    time = np.array([0.0, 1.0, 2.0])
    assert events.release_time(time, np.array([0.0, 0.9, 0.8])) == 2.0


@pytest.mark.parametrize("weak, least", [
    ([("xdut.xf3_mid1", 1.6)], 0.4),
    ([("xdut.xf3_mid1", 1.6), ("xdut.xf9_mid2", 2.7)], 0.3),
    ([("xdut.xf9_mid2", 2.6), ("xdut.xf3_mid1", 1.7)], 0.3),
])
def test_least_drive_takes_the_weakest_device(weak, least):
    vectors = drive_vectors(3, weak)
    assert events.least_drive(vectors) == pytest.approx(np.full(3, least))


def test_bottom_gate_is_read_against_ground():
    vectors = drive_vectors(2)
    vectors["xdut.f"] = np.array([0.2, 1.0])
    assert events.least_drive(vectors) == pytest.approx([0.2, 1.0])


# HBM window

def test_hbm_window_runs_to_the_release():
    span, windows = events.hbm_reading(0.4 * US, 0.0, 4 * US)
    assert span == pytest.approx((0.0, 2.4 * US))
    assert windows == [pytest.approx((0.0, 0.4 * US))]


def test_hbm_release_at_the_first_point_leaves_no_window():
    assert events.hbm_reading(1e-12, 1e-12, 4 * US) == ((1e-12, 4 * US), [])


def test_hbm_window_starts_at_the_first_point():
    span, windows = events.hbm_reading(0.4 * US, 1e-12, 4 * US)
    assert span[0] == windows[0][0] == 1e-12


def test_hbm_window_is_capped_at_2_us():
    span, windows = events.hbm_reading(3.0 * US, 0.0, 4 * US)
    assert windows == [pytest.approx((0.0, 2.0 * US))]
    assert span == pytest.approx((0.0, 4.0 * US))


def test_hbm_without_conduction_has_no_window():
    assert events.hbm_reading(None, 1e-12, 4 * US) == ((1e-12, 4 * US), [])


def test_network_current_is_read_across_the_resistor():
    plain = {"hbm": np.array([2000.0]), "iovdd": np.array([500.0])}
    assert events.network_current(plain) == pytest.approx([1.0])
    coiled = dict(plain, coil=np.array([1250.0]))
    assert events.network_current(coiled) == pytest.approx([0.5])


# worst case

def outcome(name, gate, ds, rated=True):
    return Outcome(Case(name, "deck.sp", rated=rated), None, {"gate_v": gate, "ds_v": ds}, [], 0.0, 0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_both_orders(order):
    cases = [outcome("recovery", 1.8, 1.2), outcome("cold", 1.3, 1.5)]
    if order:
        cases.reverse()
    worst = events.worst_of(cases)
    assert worst == {"gate_v": (1.8, "recovery"), "ds_v": (1.5, "cold")}


def test_unrated_cases_do_not_set_the_worst():
    worst = events.worst_of([outcome("glitch", 1.0, 1.0), outcome("powerup", 3.0, 3.0, rated=False)])
    assert worst == {"gate_v": (1.0, "glitch"), "ds_v": (1.0, "glitch")}


def test_tie_goes_to_the_first_case():
    worst = events.worst_of([outcome("step", 1.4, 1.0), outcome("cold", 1.4, 1.0)])
    assert worst["gate_v"] == (1.4, "step")


@pytest.mark.parametrize("peak, off", [(0.9999, True), (1.0, True), (1.0001, False)])
def test_powerup_just_past_1_ma_fires(peak, off):
    ramp = Outcome(events.POWERUPS[0], None, {"peak_ma": peak}, [], 0.0, 0)
    assert events.stays_off(ramp) is off


# decks

def test_powered_deck_has_the_newton_start_and_the_saves(tmp_path):
    deck = events.write_deck(events.CASES[0], tmp_path / "header.spice", tmp_path / "tile.spice", tmp_path,
                             saved=[f"n{index}" for index in range(20)])
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* clamp_event_recovery")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".nodeset v(xdut.xf1_mid1)={1*vddio/3}" in lines
    saves = [line for line in lines if line.startswith(".save v(")]
    assert len(saves) == 2 and saves[1] == ".save v(n16) v(n17) v(n18) v(n19)"
    assert ".save i(vrail)" in lines
    assert "write recovery.raw" in text


def test_cold_deck_runs_at_minus_40_after_the_header(tmp_path):
    cold = next(case for case in events.CASES if case.name == "cold")
    lines = events.write_deck(cold, tmp_path / "header.spice", tmp_path / "tile.spice", tmp_path).read_text().splitlines()
    assert lines.index(".temp -40") == lines.index(f".include {tmp_path / 'header.spice'}") + 1
    assert not any(line.startswith(".nodeset") for line in lines)


def test_powerup_deck_takes_its_rise(tmp_path):
    text = events.write_deck(events.POWERUPS[0], tmp_path / "h", tmp_path / "n", tmp_path).read_text()
    assert ".param rise=1e-07" in text.splitlines()
    assert "rise=1u" not in text
    assert "write powerup_100ns.raw" in text


def test_deck_without_its_rise_parameter_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bare.sp").write_text("* bare\nvrail iovdd 0 1\n.end\n")
    monkeypatch.setattr(events, "ROOT", tmp_path)
    with pytest.raises(EventError, match="has no .param rise line"):
        events.write_deck(Case("powerup", "bare.sp", rise=1e-7), tmp_path / "h", tmp_path / "n", tmp_path)


# device names

def test_schematic_and_extracted_nets_meet():
    schematic = Device("xdut.xdet.xmp1", "sg13_lv_pmos",
                       {"d": "xdut.xdet.v", "g": "xdut.xdet.b", "s": "iovdd", "b": "iovdd"}, "")
    extracted = Device("xdut.x803", "sg13_lv_pmos",
                       {"d": "xdut.iovdd__label47xt3", "g": "xdut.xdet_b__label5xt1", "s": "xdut.xdet_v", "b": "iovdd"}, "")
    assert events.device_key(schematic) == events.device_key(extracted)

    bottom = Device("xdut.xf1.xm1", "sg13_lv_nmos", {"d": "xdut.xf1.mid1", "g": "xdut.f", "s": "0", "b": "0"}, "")
    piece = Device("xdut.x7", "sg13_lv_nmos",
                   {"d": "xdut.iovss__label44xt397", "g": "xdut.f__label41xt6", "s": "xdut.xf1_mid1__label0xt37",
                    "b": "xdut.iovss__label44xt396"}, "")
    assert events.device_key(bottom) == events.device_key(piece)
    assert events.device_key(bottom) != events.device_key(schematic)


# command line

def test_missing_kit_fails(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "iris.measure.events", "--netlist", str(tmp_path / "tile.spice"),
         "--header", str(tmp_path / "h"), "--out", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert done.returncode == 1
    assert "no IHP SG13G2 kit under" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run_module("iris.measure.events", "--netlist", tmp_path / "none.spice", "--header", tmp_path / "h",
                      "--out", tmp_path, "--case", "glitch")
    assert done.returncode == 1
    assert "error: glitch:" in done.stderr and "none.spice" in done.stderr


def test_report_prints_figures_and_the_run(capsys):
    from types import SimpleNamespace

    ran = Outcome(events.CASES[0], SimpleNamespace(devices=1003), {"gate_v": 1.5}, ["a line"], 12.34, 177)
    events.report(ran)
    assert capsys.readouterr().out.splitlines() == [
        "recovery_gate_v = 1.5", "recovery: a line", "recovery: 1003 devices, 177 points, 12.3 s"]
