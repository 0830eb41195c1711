"""Tests of the overstress measurement and its SPICE reader."""

import math
import re

import pytest

from iris import kit
from iris.measure.stress import (
    KIT_LEAVES, PAIRS, THIN_OXIDE, StressError, flatten, main, measure, rate_devices)
from iris.spice import SpiceError, read_circuit, read_operating_point
from tests.measure.common import case, figures, run_kit_deck, run_module


# hand figures for stress_hand_tb.cir: inner nodes 2.3 V and 1.2 V from sources,
# gates 2.7, 0.9 and 0.6 V from the 2k/6k/1k/2k divider on 3.3 V
HAND = {
    "xdut.xm3": {"gs": 0.4, "gd": 0.6, "gb": 0.4, "ds": 1.0, "db": 1.0, "sb": 0.0},
    "xdut.xm2": {"gs": 0.3, "gd": 1.4, "gb": 0.3, "ds": 1.1, "db": 1.1, "sb": 0.0},
    "xdut.xm1": {"gs": 0.6, "gd": 0.6, "gb": 0.6, "ds": 1.2, "db": 1.2, "sb": 0.0},
}
HAND_WORST = ("xdut.xm2", "gd", 1.4)
HAND_TOLERANCE = 1e-3

# the probe cases put 2.4 V across one thin-oxide device
PROBE_VOLTS = 2.4
PROBE_TOLERANCE = 1e-3


def run_cli(*args):
    return run_module("iris.measure.stress", *args)


def table(result):
    return {reading.device.name: reading.pairs for reading in result.readings}


def circuits(tmp_path, deck_text, netlist_text):
    deck = tmp_path / "tb.cir"
    deck.write_text(deck_text)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(netlist_text)
    return read_circuit(deck, title=True), read_circuit(netlist)




# rating edge

def test_just_past_rating():
    result = measure(case("stress_limit.spice"), case("stress_limit_tb.cir"),
                     case("stress_limit_over.txt"))
    assert (result.device, result.pair) == ("xdut.xm1", "db")
    assert result.volts == pytest.approx(1.3201, abs=1e-9)

    done = run_cli("--netlist", case("stress_limit.spice"), "--deck", case("stress_limit_tb.cir"),
                   "--raw", case("stress_limit_over.txt"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"max_pair_v": pytest.approx(1.3201, abs=1e-6)}
    assert figures(done.stdout)["max_pair_v"] > 1.32
    assert "worst pair: xdut.xm1 db 1.320100 V" in done.stdout.splitlines()


def test_just_under_rating():
    result = measure(case("stress_limit.spice"), case("stress_limit_tb.cir"),
                     case("stress_limit_under.txt"))
    assert (result.device, result.pair) == ("xdut.xm1", "db")
    assert result.volts == pytest.approx(1.3199, abs=1e-9)

    done = run_cli("--netlist", case("stress_limit.spice"), "--deck", case("stress_limit_tb.cir"),
                   "--raw", case("stress_limit_under.txt"), "--name", "steady_pair_v")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["steady_pair_v"] < 1.32


# worst pick

@pytest.mark.parametrize("raw, worst, other", [
    ("stress_order_a.txt", ("xdut.xa", "gd", 1.25), ("xdut.xb", "sb", 1.10)),
    ("stress_order_b.txt", ("xdut.xb", "sb", 1.25), ("xdut.xa", "gd", 1.10)),
])
def test_worst_device_in_both_orders(raw, worst, other):
    result = measure(case("stress_order.spice"), case("stress_order_tb.cir"), case(raw))
    assert (result.device, result.pair) == worst[:2]
    assert result.volts == pytest.approx(worst[2], abs=1e-9)

    readings = {reading.device.name: reading for reading in result.readings}
    pair, volts = readings[other[0]].worst
    assert pair == other[1]
    assert volts == pytest.approx(other[2], abs=1e-9)


@pytest.mark.parametrize("winner", ["xdut.xa", "xdut.xb"])
@pytest.mark.parametrize("pair", PAIRS)
def test_each_pair_can_win(pair, winner):
    deck = read_circuit(case("stress_order_tb.cir"), title=True)
    devices = flatten(deck, read_circuit(case("stress_order.spice")))

    # the named pair spans 1.7 to 0.5 V, every other pair of either device less
    voltages = {}
    for device in devices:
        if device.name == winner:
            levels = {pair[0]: 1.7, pair[1]: 0.5}
            for terminal, level in zip([t for t in "dgsb" if t not in pair], (1.0, 1.1)):
                levels[terminal] = level
        else:
            levels = {"d": 0.2, "g": 1.1, "s": 0.6, "b": 0.4}
        for terminal, net in device.nets.items():
            voltages[net] = levels[terminal]

    result = rate_devices(devices, voltages)
    assert (result.device, result.pair) == (winner, pair)
    assert result.volts == pytest.approx(1.2, abs=1e-12)


def test_tie_goes_to_first_device_and_pair():
    deck = read_circuit(case("stress_order_tb.cir"), title=True)
    devices = flatten(deck, read_circuit(case("stress_order.spice")))
    voltages = {net: 0.0 for device in devices for net in device.nets.values()}
    for device in devices:
        voltages[device.nets["d"]] = 1.0
    result = rate_devices(devices, voltages)
    assert (result.device, result.pair) == ("xdut.xa", "gd")


# netlist reading

def test_nested_subcircuits_and_ports():
    result = measure(case("stress_nested.spice"), case("stress_nested_tb.cir"),
                     case("stress_nested_op.txt"))
    nets = {reading.device.name: reading.device.nets for reading in result.readings}
    assert nets == {
        "xdut.x1.xm1": {"d": "rail", "g": "xdut.x1.gate__1", "s": "xdut.x1.mid", "b": "xdut.mid"},
        "xdut.x1.xm2": {"d": "xdut.x1.mid", "g": "ga", "s": "xdut.mid", "b": "xdut.mid"},
        "xdut.x2.xm1": {"d": "xdut.mid", "g": "xdut.x2.gate__1", "s": "xdut.x2.mid", "b": "0"},
        "xdut.x2.xm2": {"d": "xdut.x2.mid", "g": "gb", "s": "0", "b": "0"},
    }

    expected = {
        "xdut.x1.xm1": {"gs": 0.3, "gd": 1.3, "gb": 0.4, "ds": 1.0, "db": 1.7, "sb": 0.7},
        "xdut.x1.xm2": {"gs": 0.4, "gd": 0.3, "gb": 0.4, "ds": 0.7, "db": 0.7, "sb": 0.0},
        "xdut.x2.xm1": {"gs": 0.1, "gd": 1.0, "gb": 0.6, "ds": 0.9, "db": 1.6, "sb": 0.7},
        "xdut.x2.xm2": {"gs": 0.6, "gd": 0.1, "gb": 0.6, "ds": 0.7, "db": 0.7, "sb": 0.0},
    }
    measured = table(result)
    for device, pairs in expected.items():
        for pair, volts in pairs.items():
            assert measured[device][pair] == pytest.approx(volts, abs=1e-6), (device, pair)
    assert (result.device, result.pair) == ("xdut.x1.xm1", "db")


def test_extractor_syntax():
    notes = []
    result = measure(case("stress_syntax.spice"), case("stress_syntax_tb.cir"),
                     case("stress_syntax_op.txt"), notes=notes)
    nets = {reading.device.name: reading.device.nets for reading in result.readings}
    assert nets == {
        "xdut.xm1": {"d": "out", "g": "in", "s": "xdut.a_12_n34#", "b": "sub!"},
        "xdut.m2": {"d": "out", "g": "in", "s": "xdut.n$4", "b": "xdut.n$4"},
        "xdut.xm3": {"d": "xdut.a_12_n34#", "g": "in", "s": "0", "b": "0"},
    }
    assert (result.device, result.pair) == ("xdut.m2", "gs")
    assert result.volts == pytest.approx(1.6, abs=1e-12)
    assert table(result)["xdut.xm1"]["db"] == pytest.approx(1.05, abs=1e-12)
    assert any("rsil" in note and "sg13_hv_nmos" in note for note in notes)


def test_other_models():
    result = measure(case("stress_syntax.spice"), case("stress_syntax_tb.cir"),
                     case("stress_syntax_op.txt"), models=["sg13_hv_nmos"])
    assert [reading.device.name for reading in result.readings] == ["xdut.xh1"]
    assert (result.device, result.pair) == ("xdut.xh1", "db")
    assert result.volts == pytest.approx(3.3, abs=1e-12)

    done = run_cli("--netlist", case("stress_syntax.spice"), "--deck", case("stress_syntax_tb.cir"),
                   "--raw", case("stress_syntax_op.txt"), "--models", "sg13_hv_nmos", "sg13_hv_pmos")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"max_pair_v": pytest.approx(3.3)}


def test_rawfile_vector_names():
    voltages = read_operating_point(case("stress_nested_op.txt"))
    assert voltages["rail"] == pytest.approx(3.3)
    assert voltages["xdut.x1.mid"] == pytest.approx(2.3)
    assert not any(name.startswith("i(") or name.startswith("v(") for name in voltages)

    bare = read_operating_point(case("stress_syntax_op.txt"))
    assert bare["xdut.n$4"] == pytest.approx(2.0)
    assert "i(vdd)" not in bare


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n", "nothing to continue"),
    (".ends\n", ".ends without .subckt"),
    (".subckt a p q\nR1 p q 1k\n", "has no .ends"),
    (".subckt a p q\nR1 p q {1k\n.ends\n", "unbalanced"),
    (".subckt a p q\nXM1 p q p q sg13_lv_nmos w=1u l=\n.ends\n", "cannot read parameter"),
    (".subckt a p q\n.ends\n.subckt a p q\n.ends\n", "already defined"),
    (".subckt a p q\n.if (x == 1)\n.endif\n.ends\n", "not supported"),
    (".subckt a p q\n.foo\n.ends\n", "unknown command"),
    ("R1 a\n", "too few fields"),
    ("%R1 a b 1k\n", "cannot read line"),
    ("N1 a sg13g2_lv_nmos_psp\n", "too few fields"),
    ("N1 a b c d sg13g2_lv_nmos_psp w=1u l=\n", "cannot read parameter"),
    ("P1 a b 0 c d 0 cpl_model\n", "P cards are not read here"),
    ("Y1 a 0 b 0 txl_model\n", "Y cards are not read here"),
])
def test_netlist_faults(tmp_path, text, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(message)):
        read_circuit(netlist)


def test_n_card_is_read_like_an_m_card(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("N1 D G S B sg13g2_lv_nmos_psp w=1u l=0.13u\n"
                       "M2 D G S B sg13_lv_pmos off w=1u\n")
    first, second = read_circuit(netlist).elements
    assert (first.name, first.nodes, first.model) == ("n1", ["d", "g", "s", "b"], "sg13g2_lv_nmos_psp")
    assert (second.name, second.nodes, second.model) == ("m2", ["d", "g", "s", "b"], "sg13_lv_pmos")


def with_lines(path, edit):
    return "\n".join(edit(path.read_text().splitlines())) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:3] + ["Comment: by hand"] + lines[3:], "cannot read rawfile header line"),
    (lambda lines: [lines[0], "# by hand"] + lines[2:], "cannot read rawfile header line"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "not right after the title"),
])
def test_rawfile_header_faults(tmp_path, edit, message):
    raw = tmp_path / "op.txt"
    raw.write_text(with_lines(case("stress_nested_op.txt"), edit))
    with pytest.raises(SpiceError, match=re.escape(message)):
        read_operating_point(raw)


def test_rawfile_origin_line_is_optional(tmp_path):
    raw = tmp_path / "op.txt"
    raw.write_text(with_lines(case("stress_nested_op.txt"), lambda lines: [lines[0]] + lines[2:]))
    assert read_operating_point(raw) == read_operating_point(case("stress_nested_op.txt"))


def test_port_count_and_recursion(tmp_path):
    deck = tmp_path / "tb.cir"
    deck.write_text("title\nxdut a b c cell\n.end\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell p q\nXM1 p q p q sg13_lv_nmos\n.ends\n")
    with pytest.raises(StressError, match="has 2 ports"):
        flatten(read_circuit(deck, title=True), read_circuit(netlist))

    netlist.write_text(".subckt cell p q r\nx1 p q r cell\n.ends\n")
    with pytest.raises(StressError, match="calls itself"):
        flatten(read_circuit(deck, title=True), read_circuit(netlist))


def test_netlist_devices_outside_cells_are_top_level(tmp_path):
    deck, netlist = circuits(tmp_path, "title\nxdut a b cell\n.end\n",
                             ".subckt cell p q\nXM1 p q p q sg13_lv_nmos\n.ends\n"
                             "XM9 a b 0 0 sg13_lv_pmos\n")
    nets = {device.name: device.nets for device in flatten(deck, netlist)}
    assert nets == {
        "xdut.xm1": {"d": "a", "g": "b", "s": "a", "b": "b"},
        "xm9": {"d": "a", "g": "b", "s": "0", "b": "0"},
    }


@pytest.mark.parametrize("cell, message", [
    ("x1 p q inner", "x1 calls subcircuit inner"),
    ("x1 p q sg13g2_inv_1", "x1 calls subcircuit sg13g2_inv_1"),
])
def test_call_of_unknown_subcircuit_fails(tmp_path, cell, message):
    deck, netlist = circuits(tmp_path, "title\nxdut a b cell\n.end\n",
                             f".subckt cell p q\nXM1 p q p q sg13_lv_nmos\n{cell}\n.ends\n")
    with pytest.raises(StressError, match=re.escape(message)):
        flatten(deck, netlist)


def test_unknown_call_in_a_cell_never_used_is_ignored(tmp_path):
    deck, netlist = circuits(tmp_path, "title\nxdut a b cell\n.end\n",
                             ".subckt cell p q\nXM1 p q p q sg13_lv_nmos\n.ends\n"
                             ".subckt unused p q\nx1 p q inner\n.ends\n")
    assert [device.name for device in flatten(deck, netlist)] == ["xdut.xm1"]


@pytest.mark.parametrize("card, message", [
    ("XC1 a nmoscl_2", "has 1 terminals, expected 2 (VDD VSS)"),
    ("XC1 a b c nmoscl_4", "has 3 terminals, expected 2 (VDD VSS)"),
    ("N1 a b c sg13g2_lv_nmos_psp w=1u", "has 3 terminals, expected 4 (d g s b)"),
    ("N1 a b c d e sg13g2_lv_pmos_psp w=1u", "has 5 terminals, expected 4 (d g s b)"),
    ("M1 a b c d e nmoscl_psp", "has 5 terminals, expected 4 (d g s b)"),
    ("XM1 a b c d e sg13_lv_nmos", "has 5 terminals, expected 4 (d g s b)"),
])
def test_watched_device_with_wrong_terminal_count(tmp_path, card, message):
    deck, netlist = circuits(tmp_path, "title\nxdut a b c d e cell\n.end\n",
                             f".subckt cell a b c d e\n{card}\n.ends\n")
    with pytest.raises(StressError, match=re.escape(message)):
        flatten(deck, netlist)


def test_unwatched_models_are_noted(tmp_path):
    deck, netlist = circuits(tmp_path, "title\nxdut a b cell\n.end\n",
                             ".subckt cell p q\nXM1 p q p q sg13_lv_nmos\n"
                             "N1 p q p q sg13g2_hv_nmos_psp\nXR1 p q q rsil\n.ends\n")
    notes = []
    assert [device.name for device in flatten(deck, netlist, notes=notes)] == ["xdut.xm1"]
    assert "kit devices, not rated: rsil" in notes
    assert "models of M and N cards, not rated: sg13g2_hv_nmos_psp" in notes


def test_circuit_without_thin_oxide_fails(tmp_path):
    deck = tmp_path / "tb.cir"
    deck.write_text("title\nxdut rail ga cell\n.end\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell p q\nR1 p q 1k\nXH1 p q p q sg13_hv_nmos\n.ends\n")
    with pytest.raises(StressError, match="no thin-oxide device"):
        measure(netlist, deck, case("stress_nested_op.txt"))


@pytest.mark.xfail(strict=True, reason="a device placed outside any .subckt in a file that the deck "
                   "includes is not seen, because the measurement does not read the deck's .include files")
def test_device_at_top_level_of_included_file(tmp_path):
    (tmp_path / "extra.spice").write_text("XM9 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n")
    deck, netlist = circuits(tmp_path, "title\n.include extra.spice\nxdut a b cell\n.end\n",
                             ".subckt cell p q\nXM1 p q p q sg13_lv_nmos\n.ends\n")
    try:
        devices = flatten(deck, netlist)
    except StressError:
        return
    assert "xm9" in [device.name for device in devices]


# devices that the kit defines

def test_every_kit_device_is_in_a_table():
    folder = kit.kit_root() / "libs.tech/ngspice/models"
    libraries = sorted(folder.glob("*.lib"))
    assert libraries, f"no model files in {folder}"

    def names(command, paths):
        pattern = re.compile(rf"^\s*\.{command}\s+(\S+)", re.IGNORECASE | re.MULTILINE)
        return {name.lower() for path in paths for name in pattern.findall(path.read_text(errors="replace"))}

    subckts = names("subckt", libraries)
    thin_files = [folder / "sg13g2_moslv_mod.lib", folder / "sg13g2_moslv_parm.lib"]
    thin_subckts = names("subckt", thin_files)
    thin_models = names("model", thin_files)
    assert thin_subckts and thin_models, "no thin-oxide device in the kit's model files"

    assert subckts - set(THIN_OXIDE) - KIT_LEAVES == set()
    assert thin_subckts - set(THIN_OXIDE) == set()
    assert thin_models - set(THIN_OXIDE) == set()
    assert set(THIN_OXIDE) | KIT_LEAVES <= subckts | thin_models
    assert not set(THIN_OXIDE) & KIT_LEAVES


# probe cases, 2.4 V across one of two thin-oxide devices

@pytest.mark.parametrize("netlist", ["stress_ncard.spice", "stress_ncard_named.spice"])
@pytest.mark.parametrize("raw, worst, other", [
    ("stress_ncard_a.txt", "xdut.n1", "xdut.xm2"),
    ("stress_ncard_b.txt", "xdut.xm2", "xdut.n1"),
])
def test_n_cards_are_rated(netlist, raw, worst, other):
    result = measure(case(netlist), case("stress_ncard_tb.cir"), case(raw))
    nets = {reading.device.name: reading.device.nets for reading in result.readings}
    assert nets == {
        "xdut.n1": {"d": "d1", "g": "g1", "s": "0", "b": "0"},
        "xdut.xm2": {"d": "d2", "g": "g2", "s": "s2", "b": "s2"},
    }
    assert (result.device, result.pair) == (worst, "ds")
    assert result.volts == pytest.approx(PROBE_VOLTS, abs=PROBE_TOLERANCE)

    readings = {reading.device.name: reading for reading in result.readings}
    pair, volts = readings[other].worst
    assert pair == "ds"
    assert volts == pytest.approx(0.9, abs=PROBE_TOLERANCE)

    done = run_cli("--netlist", case(netlist), "--deck", case("stress_ncard_tb.cir"), "--raw", case(raw))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"max_pair_v": pytest.approx(PROBE_VOLTS, abs=PROBE_TOLERANCE)}


@pytest.mark.parametrize("raw, worst, pair, other, other_pair", [
    ("stress_clamp_a.txt", "xdut.xc2", "gd", "xdut.xm1", "ds"),
    ("stress_clamp_b.txt", "xdut.xm1", "ds", "xdut.xc2", "gd"),
])
def test_clamp_cell_is_rated(raw, worst, pair, other, other_pair):
    result = measure(case("stress_clamp.spice"), case("stress_clamp_tb.cir"), case(raw))
    nets = {reading.device.name: reading.device.nets for reading in result.readings}
    assert nets == {
        "xdut.xc2": {"d": "vdd", "g": "vss", "s": "vss", "b": "vss"},
        "xdut.xm1": {"d": "d", "g": "g", "s": "vss", "b": "vss"},
    }
    assert (result.device, result.pair) == (worst, pair)
    assert result.volts == pytest.approx(PROBE_VOLTS, abs=PROBE_TOLERANCE)

    readings = {reading.device.name: reading for reading in result.readings}
    assert readings[other].worst[0] == other_pair
    assert readings[other].worst[1] == pytest.approx(1.0, abs=PROBE_TOLERANCE)
    clamp = readings["xdut.xc2"].pairs
    for name in ("gs", "gb", "sb"):
        assert clamp[name] == 0.0, name

    done = run_cli("--netlist", case("stress_clamp.spice"), "--deck", case("stress_clamp_tb.cir"),
                   "--raw", case(raw))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"max_pair_v": pytest.approx(PROBE_VOLTS, abs=PROBE_TOLERANCE)}


@pytest.mark.parametrize("model", ["nmoscl_2", "nmoscl_4"])
def test_clamp_cells_map_vss_to_gate_source_and_bulk(tmp_path, model):
    deck, netlist = circuits(tmp_path, "title\nxdut rail vss cell\n.end\n",
                             f".subckt cell p q\nXC1 p q {model}\n.ends\n")
    (device,) = flatten(deck, netlist)
    assert device.nets == {"d": "rail", "g": "vss", "s": "vss", "b": "vss"}
    result = rate_devices([device], {"rail": 2.6, "vss": 0.2})
    assert (result.device, result.pair) == ("xdut.xc1", "gd")
    assert result.volts == pytest.approx(2.4, abs=1e-12)


def test_cell_from_unread_include_fails():
    # the deck puts 2.4 V across the hidden cell's device, which the measurement cannot see
    voltages = read_operating_point(case("stress_include_op.txt"))
    assert voltages["d2"] == pytest.approx(PROBE_VOLTS, abs=PROBE_TOLERANCE)

    done = run_cli("--netlist", case("stress_include.spice"), "--deck", case("stress_include_tb.cir"),
                   "--raw", case("stress_include_op.txt"))
    assert done.returncode == 1
    assert figures(done.stdout) == {}
    errors = [line for line in done.stderr.splitlines() if line.startswith("error:")]
    assert len(errors) == 1
    assert "calls subcircuit stress_include_hidden" in errors[0]


# failures of the command

NESTED = ["--netlist", case("stress_nested.spice"), "--deck", case("stress_nested_tb.cir"),
          "--raw", case("stress_nested_op.txt")]


def with_option(option, value, extra=()):
    args = list(NESTED)
    args[args.index(option) + 1] = value
    return args + list(extra)


@pytest.mark.parametrize("args, message", [
    (with_option("--netlist", case("stress_no_such_netlist.spice")), "no such file"),
    (with_option("--deck", case("stress_no_such_tb.cir")), "no such file"),
    (with_option("--raw", case("stress_no_such_op.txt")), "no such file"),
    (with_option("--netlist", case("stress_bad_garbled.spice")), "cannot read line"),
    (with_option("--netlist", case("stress_bad_terminals.spice")), "has 3 terminals"),
    (with_option("--raw", case("stress_bad_missing_node.txt")), "no voltage for node xdut.x2.mid"),
    (with_option("--raw", case("stress_bad_noop.txt")), "no operating point"),
    (with_option("--raw", case("stress_bad_cut.txt")), "23 values for 26 variables"),
    (with_option("--raw", case("stress_nested.spice")), "not an ngspice rawfile"),
    (with_option("--deck", case("stress_bad_wrongcell_tb.cir")), "calls subcircuit iris_clamp_finger"),
    (NESTED + ["--models", "sg13_hv_nmos"], "no sg13_hv_nmos device"),
])
def test_command_fails_without_figure(args, message):
    done = run_cli(*args)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
    assert message in done.stderr


def test_binary_rawfile_fails(tmp_path, capsys):
    raw = tmp_path / "op.raw"
    raw.write_bytes(b"Title: x\nPlotname: Operating Point\nFlags: real\n"
                    b"No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n\x00\x01")
    assert main([str(arg) for arg in with_option("--raw", raw)]) != 0
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "binary rawfile" in captured.err


# real ngspice runs

STORED = {
    "stress_nested_tb.cir": (["stress_nested.spice"], ["stress_nested_op.txt"]),
    "stress_limit_tb.cir": (["stress_limit.spice"], ["stress_limit_over.txt", "stress_limit_under.txt"]),
    "stress_order_tb.cir": (["stress_order.spice"], ["stress_order_a.txt", "stress_order_b.txt"]),
    "stress_ncard_tb.cir": (["stress_ncard.spice"], ["stress_ncard_a.txt", "stress_ncard_b.txt"]),
    "stress_include_tb.cir": (["stress_include.spice", "stress_include_hidden.spice"],
                              ["stress_include_op.txt"]),
    "stress_clamp_tb.cir": (["stress_clamp.spice"], ["stress_clamp_a.txt", "stress_clamp_b.txt"]),
    "stress_bad_noop_tb.cir": (["stress_nested.spice"], ["stress_bad_noop.txt"]),
}


def vector_values(path):
    """Every value of every point, keyed by plot, point and vector."""
    lines = path.read_text().splitlines()
    values = {}
    start = 0
    while start < len(lines):
        plot = next(line for line in lines[start:] if line.startswith("Plotname:"))
        variables_at = lines.index("Variables:", start)
        values_at = lines.index("Values:", start)
        names = [line.split()[1] for line in lines[variables_at + 1:values_at]]
        end = next((index for index in range(values_at, len(lines))
                    if lines[index].startswith("Title:")), len(lines))
        numbers = " ".join(lines[values_at + 1:end]).split()
        width = len(names) + 1
        for point in range(len(numbers) // width):
            row = numbers[point * width:(point + 1) * width]
            assert row[0] == str(point), path
            for name, number in zip(names, row[1:]):
                values[plot, point, name] = float(number)
        start = end
    return values


@pytest.mark.parametrize("deck", list(STORED))
def test_stored_rawfile_is_what_ngspice_writes(tmp_path, deck):
    inputs, rawfiles = STORED[deck]
    run_kit_deck(deck, [deck, *inputs], tmp_path)
    for rawfile in rawfiles:
        fresh = vector_values(tmp_path / rawfile)
        stored = vector_values(case(rawfile))
        assert fresh.keys() == stored.keys(), rawfile
        for key, value in stored.items():
            # Currents are compared down to 1 pA only, which is the default abstol of ngspice.
            assert math.isclose(fresh[key], value, rel_tol=1e-9, abs_tol=1e-12), (rawfile, key)


def test_hand_calculation(tmp_path):
    run_kit_deck("stress_hand_tb.cir", ["stress_hand_tb.cir", "stress_hand_stack.spice"], tmp_path)
    result = measure(case("stress_hand_stack.spice"), case("stress_hand_tb.cir"),
                     tmp_path / "stress_hand_op.raw")

    measured = table(result)
    assert measured.keys() == HAND.keys()
    for device, pairs in HAND.items():
        for pair, volts in pairs.items():
            assert measured[device][pair] == pytest.approx(volts, abs=HAND_TOLERANCE), (device, pair)

    assert (result.device, result.pair) == HAND_WORST[:2]
    assert result.volts == pytest.approx(HAND_WORST[2], abs=HAND_TOLERANCE)
