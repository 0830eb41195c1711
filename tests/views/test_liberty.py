"""Tests of the Liberty characteriser, its library writer and the committed views of iris_tx and iris_rx."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

from iris import kit
from iris.kit import ROOT
from iris.spice import run_ngspice
from iris.views import liberty
from iris.views.__main__ import areas
from iris.views.liberty import (Arc, Cell, Characterised, Corner, LibertyError, Unsettled, crossing, evaluate,
                                logic, measure_edge, output_swing, side_states, slowest, states, stimulus)

CASES = ROOT / "tests" / "cases"
TX, RX = ({cell.name: cell for cell in liberty.CELLS}[name] for name in ("iris_tx", "iris_rx"))
TT = Corner("tt", 1.2, 25, {"vdd": 1.2, "vddio": 3.3}, [])
SS = Corner("ss", 1.08, 125, {"vdd": 1.08, "vddio": 3.3}, [])
LEVELS = (1.05, 1.15)


def run_views(*args, env=None):
    return subprocess.run([sys.executable, "-m", "iris.views", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, env=env)


# expressions and side states

def test_levels_are_read_from_the_corner():
    assert evaluate("vdd - 0.15", TT.values) == pytest.approx(1.05)
    assert evaluate("vddio / 3", TT.values) == pytest.approx(1.1)


@pytest.mark.parametrize("text", ["vdd -", "vss - 0.1", "__import__('os')", "vdd ** 2"])
def test_garbled_level_fails(text):
    with pytest.raises(LibertyError, match="cannot read level"):
        evaluate(text, TT.values)


def test_functions_follow_liberty_precedence():
    assert logic("A | !EN", {"A": 0, "EN": 0}) == 1
    assert logic("!A | !EN", {"A": 1, "EN": 1}) == 0
    assert logic("!A & B ^ C", {"A": 0, "B": 1, "C": 1}) == 0
    assert logic("!(A & B)", {"A": 1, "B": 1}) == 0


@pytest.mark.parametrize("text", ["A |", "A + B", "A & X"])
def test_garbled_function_fails(text):
    with pytest.raises(LibertyError, match="cannot read function"):
        logic(text, {"A": 1, "B": 0})


def test_tx_arcs_switch_only_with_the_driver_enabled():
    arcs = {(arc.pin, arc.output): side_states(TX, arc) for arc in TX.arcs}
    assert arcs["A", "PADP"] == [({"EN": 1}, "positive_unate")]
    assert arcs["A", "PADN"] == [({"EN": 1}, "negative_unate")]
    assert arcs["EN", "PADP"] == [({"A": 0}, "negative_unate")]
    assert arcs["EN", "PADN"] == [({"A": 1}, "negative_unate")]


def test_arc_that_its_when_never_lets_switch_fails():
    with pytest.raises(LibertyError, match="EN never switches PADP when A"):
        side_states(TX, Arc("EN", "PADP", "A"))


def test_bias_and_supplies_are_no_inputs():
    assert TX.inputs == ("A", "EN")


def test_a_receiver_entry_moves_its_complement_with_its_input():
    receiver = Cell(name="rx_demo", ports=("INP", "INN", "EN", "Y", "VDD", "VSS"), outputs={"Y": "INP & EN"},
                    arcs=(Arc("INP", "Y"),), supplies={"VDD": "vdd", "VSS": "0"},
                    pg_pins={"VDD": "primary_power", "VSS": "primary_ground"},
                    drive={"INP": ("vdd - 0.2", "vdd"), "INN": ("vdd - 0.2", "vdd")}, complements={"INP": "INN"})
    assert receiver.inputs == ("INP", "EN")
    assert side_states(receiver, receiver.arcs[0]) == [({"EN": 1}, "positive_unate")]
    sources, _ = stimulus(receiver, TT, {"EN": 1}, "INP", rising=True, slew=0.1)
    assert sources["INP"][1][1] == pytest.approx(1.0) and sources["INP"][2][1] == pytest.approx(1.2)
    assert sources["INN"][1][1] == pytest.approx(1.2) and sources["INN"][2][1] == pytest.approx(1.0)
    assert sources["EN"] == [(0, 1.2), (1000, 1.2)]


def test_receiver_pads_are_one_complementary_pair():
    assert RX.inputs == ("PADP",) and RX.input_pins == ("PADP", "PADN")
    assert RX.partner("PADN") == "PADP" and RX.partner("PADP") == "PADN" and RX.partner("IB") is None
    assert side_states(RX, Arc("PADP", "Y")) == [({}, "positive_unate")]
    assert side_states(RX, Arc("PADN", "Y")) == [({}, "negative_unate")]


def pwl(text, source):
    values = [float(word) for word in re.search(rf"alter @v{source}\[pwl\] = \[ ([^\]]*) \]", text).group(1).split()]
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
@pytest.mark.parametrize("pin", ["PADP", "PADN"])
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_receiver_decks_ramp_the_pair_together(corner, pin, rising):
    arc = Arc(pin, "Y")
    deck = liberty.arc_deck(RX, "iris_rx.spice", corner, arc, {}, rising, (0.1,), (0.6,))
    text = deck.text("tran")
    low, high = corner.vdd - 0.2, corner.vdd
    moving = pwl(text, pin.lower())
    other = pwl(text, RX.partner(pin).lower())
    assert [time for time, _ in moving] == [time for time, _ in other]
    start, end = (low, high) if rising else (high, low)
    assert [volts for _, volts in moving] == pytest.approx([start, start, end, end])
    assert [volts for _, volts in other] == pytest.approx([end, end, start, start])
    assert moving[2][0] - moving[1][0] == pytest.approx(0.1 / 0.6 * 1e-9)
    assert "iib VDD IB 100u" in text.splitlines() and "vib" not in text


def test_receiver_capacitance_is_charge_over_the_pad_swing(monkeypatch):
    decks = []

    def run(deck, kit, work, analysis="tran"):
        decks.append(deck)
        time = np.linspace(0, 1e-9, 101)
        # 4 fC over 1 ns into each pad
        current = np.full_like(time, -4e-6)
        data = {"time": time, "i(vvdd)": time * 0, "i(vvss)": time * 0, "i(vpadp)": current, "i(vpadn)": current}
        return [data for _ in deck.runs]

    monkeypatch.setattr(liberty.Deck, "run", run)
    (total, rise, fall), quiet = liberty.input_capacitance(RX, "iris_rx.spice", TT, None, None, "PADN", 0.1, 0.6)
    assert (total, rise, fall) == pytest.approx((0.02, 0.02, 0.02))
    assert quiet == {}
    sources = [each.sources for each in decks[0].runs]
    assert [volts for run in sources for volts in (run["PADN"][1][1], run["PADN"][2][1])] == pytest.approx(
        [1.0, 1.2, 1.2, 1.0])
    assert [volts for run in sources for volts in (run["PADP"][1][1], run["PADP"][2][1])] == pytest.approx(
        [1.2, 1.0, 1.0, 1.2])


# worst, least and greatest picks

def test_slowest_side_state_is_taken_entry_by_entry():
    first = [[0.30, 0.20], [0.10, 0.40]]
    second = [[0.20, 0.25], [0.15, 0.35]]
    expected = [[0.30, 0.25], [0.15, 0.40]]
    assert slowest([first, second]).tolist() == expected
    assert slowest([second, first]).tolist() == expected


def test_output_swing_takes_the_lowest_and_highest_levels():
    assert output_swing([(1.2, 1.01), (0.99, 1.19)]) == (0.99, 1.2)
    assert output_swing([(0.99, 1.19), (1.2, 1.01)]) == (0.99, 1.2)


def test_crossing_is_the_last_in_the_edge_direction():
    time = np.arange(8.0)
    glitch_first = np.array([1.2, 1.2, 1.08, 1.15, 1.15, 1.05, 1.0, 1.0])
    assert crossing(time, glitch_first, 1.1, rising=False, after=0) == pytest.approx(4.5)
    real_first = np.array([1.2, 1.0, 1.15, 1.15, 1.15, 1.15, 1.0, 1.0])
    assert crossing(time, real_first, 1.1, rising=False, after=0) == pytest.approx(5 + 1 / 3)
    assert crossing(time, real_first, 0.9, rising=False, after=0) is None


# one edge

def fall(time, first=1.2, last=1.0, tau=1.0, start=1.0):
    return np.where(time < start, first, last + (first - last) * np.exp(-(time - start) / tau))


def test_edge_of_an_exponential_fall():
    time = np.linspace(0, 20, 20001)
    edge = measure_edge(time, fall(time), 1.0, 0.0, False, LEVELS, "PADN")
    assert edge.delay == pytest.approx(math.log(2), abs=2e-3)
    assert edge.slew == pytest.approx(math.log(4), abs=2e-3)
    assert (edge.first, edge.last) == pytest.approx((1.2, 1.0), abs=1e-6)


def test_delay_is_timed_from_the_middle_of_the_input_ramp():
    time = np.linspace(0, 20, 20001)
    edge = measure_edge(time, fall(time, start=1.5), 1.0, 1.0, False, LEVELS, "PADN")
    assert edge.delay == pytest.approx(math.log(2), abs=2e-3)


@pytest.mark.parametrize("end, settled", [(5.95, True), (5.64, False)])
def test_settle_limit(end, settled):
    # windows whose last quarter holds 0.9% and 1.1% of the swing
    time = np.linspace(0, 1 + end, 5001)
    volts = fall(time)
    if settled:
        measure_edge(time, volts, 1.0, 0.0, False, (1.1, 1.15), "PADN")
    else:
        with pytest.raises(Unsettled, match="still moves"):
            measure_edge(time, volts, 1.0, 0.0, False, (1.1, 1.15), "PADN")


@pytest.mark.parametrize("low, fails", [(1.0501, True), (1.0499, False)])
def test_output_level_limit(low, fails):
    time = np.linspace(0, 30, 30001)
    volts = fall(time, last=low)
    if fails:
        with pytest.raises(LibertyError, match="does not fall across its levels"):
            measure_edge(time, volts, 1.0, 0.0, False, LEVELS, "PADN")
    else:
        measure_edge(time, volts, 1.0, 0.0, False, LEVELS, "PADN")


def test_pad_that_never_switches_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(LibertyError, match="does not rise across its levels"):
        measure_edge(time, np.full_like(time, 1.2), 1.0, 0.0, True, LEVELS, "PADP")


# windows

def run_fake(monkeypatch, tau_ns):
    """run_arc on waveforms of a pad that falls with a time constant too long for the first windows."""
    windows = []

    def run(deck, kit, work, analysis="tran"):
        windows.append(deck.runs[0].window)
        found = []
        for each in deck.runs:
            time = np.linspace(0, each.window * 1e-9, 4001)
            volts = fall(time, tau=tau_ns * 1e-9, start=liberty.LEAD_NS * 1e-9)
            flat = np.zeros_like(time)
            found.append({"time": time, "v(padn)": volts, "v(padp)": flat + 1.2, "i(vvdd)": flat - 1e-4,
                          "i(vvss)": flat, "i(viovdd)": flat})
        return found

    monkeypatch.setattr(liberty.Deck, "run", run)
    found = liberty.run_arc(TX, "unused.spice", TT, None, None, Arc("EN", "PADN", "A"), {"A": 1}, True, (0.1,), (0.6,))
    return windows, found


def test_slow_edge_is_run_again_with_longer_windows(monkeypatch):
    windows, found = run_fake(monkeypatch, tau_ns=5)
    assert [round(window - windows[0]) for window in windows] == [0, 12, 60]
    assert found["delay"][0][0] == pytest.approx(5 * math.log(2) - 0.5 * 0.1 / 0.6, rel=1e-2)


def test_edge_past_the_longest_window_fails(monkeypatch):
    with pytest.raises(LibertyError, match=r"the longest window \(256 ns\)"):
        run_fake(monkeypatch, tau_ns=60)


# reading ngspice's data

def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "run_0.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 nan\n")
    with pytest.raises(LibertyError, match="not finite"):
        liberty.read_wrdata(path)
    path.write_text(" time v(a)\n 0 0\n 1e-9 x\n")
    with pytest.raises(LibertyError, match="cannot read the values"):
        liberty.read_wrdata(path)
    with pytest.raises(LibertyError, match="ngspice wrote no data"):
        liberty.read_wrdata(tmp_path / "run_1.txt")


# the library

def made_up():
    result = Characterised(TX, TT, (0.02, 0.1, 0.3), (0.1, 0.6, 1.2), area=4509.0)
    grid = np.array([[0.2, 0.25, 0.3], [0.22, 0.27, 0.32], [0.3, 0.35, 0.4]])
    for index, arc in enumerate(TX.arcs):
        tables = liberty.ArcTables(liberty.sense(TX, arc), arc.when)
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            tables.tables[kind] = grid + index
        result.arcs[arc] = tables
    result.capacitance = {"A": (0.0099, 0.0098, 0.01), "EN": (0.0109, 0.0109, 0.0109),
                          "PADP": (0.1747, 0.1747, 0.1747), "PADN": (0.1748, 0.1748, 0.1748)}
    result.pin_power = {"A": {"!EN": {"rise": 0.026, "fall": 0.037}}, "EN": {}}
    result.leakage = {"!A & !EN": 120001.0, "!A & EN": 120001.4, "A & !EN": 120001.0, "A & EN": 120001.3}
    return result


def arc_key(group):
    when = group.get("when")
    return group["related_pin"].value, when.value if when is not None else ""


COMMAND = "python3 -m iris.views liberty --netlist build/extracted/iris_tx.spice --corner tt --out lib/iris_tt.lib"


def test_library_reads_back():
    text = liberty.liberty_text([made_up()], COMMAND, "iris_tt")
    assert text.splitlines()[0] == f"/* Generated by {COMMAND}; do not edit. */"
    library = parse_liberty(text)
    assert library["time_unit"] == "1ns" and library["nom_voltage"] == 1.2
    cell = library.get_groups("cell", "iris_tx")[0]
    assert cell["area"] == 4509.0
    assert [str(pin.args[0]) for pin in cell.get_groups("pg_pin")] == ["VDD", "VSS", "IOVDD"]
    assert len(cell.get_groups("leakage_power")) == 4
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert sorted(pins) == ["A", "EN", "PADN", "PADP"]
    assert pins["PADP"]["function"] == "A | !EN" and pins["PADN"]["capacitance"] == 0.1748
    timing = {arc_key(group): group for group in pins["PADN"].get_groups("timing")}
    assert timing["EN", "A"]["timing_sense"] == "negative_unate"
    values = timing["A", ""].get_groups("cell_fall")[0].get_array("values")
    assert values.tolist() == [[1.2, 1.25, 1.3], [1.22, 1.27, 1.32], [1.3, 1.35, 1.4]]


def test_library_is_written_the_same_twice():
    first, second = (liberty.liberty_text([made_up()], COMMAND, "iris_tt") for _ in range(2))
    assert first == second


# committed views

@pytest.mark.parametrize("corner, vdd", [("tt", 1.2), ("ss", 1.08)])
def test_committed_library(corner, vdd):
    text = (ROOT / f"lib/iris_{corner}.lib").read_text()
    assert text.startswith(f"/* Generated by python3 -m iris.views liberty --netlist build/extracted/iris_tx.spice "
                           f"--netlist build/extracted/iris_rx.spice --corner {corner} ")
    library = parse_liberty(text)
    assert library["nom_voltage"] == vdd
    cell = library.get_groups("cell", "iris_tx")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    arcs = {(pin, *arc_key(group)) for pin in ("PADP", "PADN") for group in pins[pin].get_groups("timing")}
    assert arcs == {("PADP", "A", ""), ("PADN", "A", ""), ("PADP", "EN", "!A"), ("PADN", "EN", "A")}
    for pin in ("A", "EN", "PADP", "PADN"):
        assert pins[pin]["capacitance"] > 0
    for pin in ("PADP", "PADN"):
        for group in pins[pin].get_groups("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert (group.get_groups(kind)[0].get_array("values") > 0).all()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_receiver(corner):
    library = parse_liberty((ROOT / f"lib/iris_{corner}.lib").read_text())
    cell = library.get_groups("cell", "iris_rx")[0]
    assert sorted(group["when"].value for group in cell.get_groups("leakage_power")) == ["!PADP & PADN", "PADP & !PADN"]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert sorted(pins) == ["PADN", "PADP", "Y"]
    assert pins["Y"]["function"] == "PADP" and "capacitance" not in pins["Y"]
    for pin in ("PADP", "PADN"):
        assert pins[pin]["direction"] == "input" and 0.005 < pins[pin]["capacitance"] < 0.1
    assert pins["PADN"]["capacitance"] == pytest.approx(pins["PADP"]["capacitance"], rel=0.1)
    senses = {group["related_pin"].value: group["timing_sense"] for group in pins["Y"].get_groups("timing")}
    assert senses == {"PADP": "positive_unate", "PADN": "negative_unate"}
    tables = {}
    for group in pins["Y"].get_groups("timing"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables[arc_key(group)[0], kind] = group.get_groups(kind)[0].get_array("values")
            assert (tables[arc_key(group)[0], kind] > 0).all()
    # one event: PADP rising is PADN falling
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert tables["PADN", kind].tolist() == tables["PADP", kind].tolist()
    assert sorted(group["related_pin"].value for group in pins["Y"].get_groups("internal_power")) == ["PADN", "PADP"]


@pytest.mark.parametrize("name, count", [("iris_tx", 4), ("iris_rx", 2)])
def test_verilog_delays_are_the_middle_entries_at_tt(name, count):
    library = parse_liberty((ROOT / "lib/iris_tt.lib").read_text())
    cell = library.get_groups("cell", name)[0]
    expected = {}
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("timing"):
            middle = [group.get_groups(kind)[0].get_array("values")[1][1] for kind in ("cell_rise", "cell_fall")]
            expected[arc_key(group)[0], str(pin.args[0])] = middle
    paths = re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", (ROOT / f"cells/{name}.v").read_text())
    assert len(paths) == count
    for pin, output, rise, fall in paths:
        assert [float(rise), float(fall)] == pytest.approx(expected[pin, output], abs=5e-5)


# area

def boundary_gds(path, boxes):
    import klayout.db as db

    from iris.layers import PR_BOUNDARY

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("iris_tx")
    for box in boxes:
        cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_area_is_the_pr_boundary(tmp_path):
    gds = boundary_gds(tmp_path / "iris_tx.gds", [(0, 0, 45.09, 100)])
    assert liberty.layout_area(gds, "iris_tx") == pytest.approx(4509)


def test_boundary_of_two_boxes_fails(tmp_path):
    gds = boundary_gds(tmp_path / "iris_tx.gds", [(0, 0, 10, 10), (20, 0, 30, 10)])
    with pytest.raises(LibertyError, match="not one rectangle"):
        liberty.layout_area(gds, "iris_tx")


# the command

def test_areas_by_cell():
    assert areas(["4509"], ["iris_tx"]) == {"iris_tx": 4509.0}
    assert areas(["iris_rx=1200"], ["iris_tx", "iris_rx"]) == {"iris_rx": 1200.0}
    for given, message in ((["12"], "names no cell"), (["iris_tx=big"], "not a number"), (["-3"], "positive")):
        with pytest.raises(ValueError, match=message):
            areas(given, ["iris_tx", "iris_rx"] if message == "names no cell" else ["iris_tx"])


def test_garbled_netlist_fails(tmp_path):
    result = run_views("liberty", "--netlist", CASES / "liberty_garbled.spice", "--corner", "tt", "--area", "1",
                       "--out", tmp_path / "tx.lib", "--work", tmp_path)
    assert result.returncode == 1 and not (tmp_path / "tx.lib").exists()
    assert "liberty_garbled.spice:3: unbalanced quote or bracket" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_views("liberty", "--netlist", tmp_path / "none.spice", "--corner", "tt", "--area", "1",
                       "--out", tmp_path / "tx.lib", "--work", tmp_path)
    assert result.returncode == 1 and "none.spice: no such file" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("liberty_rx_garbled.spice", "liberty_rx_garbled.spice:3: unbalanced quote or bracket"),
    ("liberty_rx_ports.spice", "iris_rx has ports padn padp ib y vdd vss, the table has padp padn ib y vdd vss"),
])
def test_bad_receiver_netlist_fails_the_whole_library(tmp_path, case, message):
    result = run_views("liberty", "--netlist", ROOT / "cells/iris_tx.spice", "--netlist", CASES / case,
                       "--corner", "tt", "--area", "iris_tx=1", "--area", "iris_rx=1", "--out", tmp_path / "both.lib",
                       "--work", tmp_path)
    assert result.returncode == 1 and not (tmp_path / "both.lib").exists()
    assert message in result.stderr


def test_missing_receiver_netlist_fails(tmp_path):
    result = run_views("liberty", "--netlist", ROOT / "cells/iris_tx.spice", "--netlist", tmp_path / "iris_rx.spice",
                       "--corner", "tt", "--area", "iris_tx=1", "--out", tmp_path / "both.lib", "--work", tmp_path)
    assert result.returncode == 1 and not (tmp_path / "both.lib").exists()
    assert "iris_rx.spice: no such file" in result.stderr


def test_cell_without_layout_or_area_fails(tmp_path):
    result = run_views("liberty", "--netlist", ROOT / "cells/iris_tx.spice", "--corner", "tt", "--gds", tmp_path,
                       "--out", tmp_path / "tx.lib", "--work", tmp_path)
    assert result.returncode == 1 and "iris_tx: no layout at" in result.stderr and "and no --area" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    result = run_views("liberty", "--netlist", ROOT / "cells/iris_clamp_finger.spice", "--corner", "tt",
                       "--out", tmp_path / "tx.lib", "--work", tmp_path)
    assert result.returncode == 1 and "no subcircuit of iris_tx" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = run_views("liberty", "--netlist", ROOT / "cells/iris_tx.spice", "--corner", "tt", "--area", "1",
                       "--out", tmp_path / "tx.lib", "--work", tmp_path, env=env)
    assert result.returncode == 1 and "ngspice is not on PATH" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = run_views("liberty", "--netlist", ROOT / "cells/iris_tx.spice", "--corner", "ff", "--out", tmp_path / "x")
    assert result.returncode == 2 and "invalid choice: 'ff'" in result.stderr


# ngspice

def test_stuck_pad_fails_with_its_levels(tmp_path):
    result = run_views("liberty", "--netlist", CASES / "liberty_stuck.spice", "--corner", "tt", "--area", "1",
                       "--jobs", "1", "--out", tmp_path / "tx.lib", "--work", tmp_path)
    assert result.returncode == 1 and not (tmp_path / "tx.lib").exists()
    assert re.search(r"iris_tx PAD[PN] after \w+ (rises|falls) .* does not (rise|fall) across its levels",
                     result.stderr)


@pytest.mark.parametrize("case", ["liberty_rx_stuck.spice", "liberty_rx_swapped.spice"])
def test_receiver_that_does_not_follow_padp_fails(tmp_path, case):
    result = run_views("liberty", "--netlist", CASES / case, "--corner", "tt", "--area", "1", "--jobs", "1",
                       "--out", tmp_path / "rx.lib", "--work", tmp_path)
    assert result.returncode == 1 and not (tmp_path / "rx.lib").exists()
    assert re.search(r"iris_rx Y after PADP rises at tt, .* does not rise across its levels", result.stderr)


def test_one_arc_against_plain_ngspice_and_the_pad_rc(tmp_path):
    netlist = ROOT / "cells/iris_tx.spice"
    root = kit.kit_root()
    corner = Corner.from_limits(kit.corner("tt"), root)
    arc = Arc("A", "PADN")
    result = liberty.characterise(TX, netlist, corner, root, tmp_path / "lib", slews=(0.1,), loads=(1.2,),
                                  arcs=(arc,))
    delay = result.arcs[arc].tables["cell_fall"][0][0]
    slew = result.arcs[arc].tables["fall_transition"][0][0]

    title, _, body = (CASES / "liberty_a_padn.cir").read_text().partition("\n")
    deck = tmp_path / "plain" / "a_padn.cir"
    deck.parent.mkdir()
    deck.write_text("\n".join([title, *kit.corner_header(root, kit.corner("tt")), f".include {netlist}", body]))
    log = run_ngspice(deck, root)
    plain = {name: float(value) for name, value in re.findall(r"^(delay_ns|slew_ns) = (\S+)", log, re.M)}
    assert delay == pytest.approx(plain["delay_ns"], rel=0.03)
    assert slew == pytest.approx(plain["slew_ns"], rel=0.03)

    # the tail current steps between the legs, so the pad falls as 50 ohm into the load and its own capacitance
    rc = 50 * (1.2e-12 + result.capacitance["PADN"][0] * 1e-12) * math.log(4) / 1e-9
    assert slew == pytest.approx(rc, rel=0.25)


def test_receiver_arc_against_plain_ngspice(tmp_path):
    netlist = ROOT / "cells/iris_rx.spice"
    root = kit.kit_root()
    corner = Corner.from_limits(kit.corner("tt"), root)
    result = liberty.characterise(RX, netlist, corner, root, tmp_path / "lib", slews=(0.1,), loads=(1.2,))
    padn = result.arcs[Arc("PADN", "Y")].tables
    padp = result.arcs[Arc("PADP", "Y")].tables

    title, _, body = (CASES / "liberty_padn_y.cir").read_text().partition("\n")
    deck = tmp_path / "plain" / "padn_y.cir"
    deck.parent.mkdir()
    deck.write_text("\n".join([title, *kit.corner_header(root, kit.corner("tt")), f".include {netlist}", body]))
    log = run_ngspice(deck, root)
    plain = {name: float(value) for name, value in re.findall(r"^(delay_ns|slew_ns|cap_ff) = (\S+)", log, re.M)}
    assert padn["cell_fall"][0][0] == pytest.approx(plain["delay_ns"], rel=0.03)
    assert padn["fall_transition"][0][0] == pytest.approx(plain["slew_ns"], rel=0.03)
    assert result.capacitance["PADN"][0] * 1e3 == pytest.approx(plain["cap_ff"], rel=0.05)

    # PADN rising and PADP falling are one deck, so the two arcs agree edge by edge
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert padn[kind][0][0] == pytest.approx(padp[kind][0][0], rel=1e-9)
    assert padn["cell_rise"][0][0] != pytest.approx(padn["cell_fall"][0][0], rel=0.03)


def test_fixture_and_levels_are_the_signoff_configurations():
    import tomllib

    with (ROOT / "signoff" / "iris.toml").open("rb") as file:
        entries = {entry["name"]: entry for entry in tomllib.load(file)["cell"]}
    for cell in liberty.CELLS:
        entry = entries[cell.name]
        assert [line.strip() for line in entry["fixture"].strip().splitlines()] == list(cell.fixture)
        assert {pin: tuple(levels) for pin, levels in entry.get("levels", {}).items()} == {**cell.drive, **cell.levels}
        assert sorted(name for name, value in entry.get("bias", {}).items() if value == "open") == sorted(cell.bias)
        assert entry["ports"].split() == list(cell.ports)
        for state in states(list(cell.input_pins)):
            apart = all(state[pin] != state[other] for pin, other in cell.complements.items())
            assert logic(entry.get("legal", "1"), state) == apart, f"{cell.name} at {state}"
