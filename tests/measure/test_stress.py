"""Tests of the overstress measurement and its SPICE reader."""

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from iris import kit
from iris.kit import ROOT
from iris.measure.stress import PAIRS, StressError, flatten, main, measure, rate_devices
from iris.spice import SpiceError, read_circuit, read_operating_point

CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# hand figures for stress_hand_tb.cir: inner nodes 2.3 V and 1.2 V from sources,
# gates 2.7, 0.9 and 0.6 V from the 2k/6k/1k/2k divider on 3.3 V
HAND = {
    "xdut.xm3": {"gs": 0.4, "gd": 0.6, "gb": 0.4, "ds": 1.0, "db": 1.0, "sb": 0.0},
    "xdut.xm2": {"gs": 0.3, "gd": 1.4, "gb": 0.3, "ds": 1.1, "db": 1.1, "sb": 0.0},
    "xdut.xm1": {"gs": 0.6, "gd": 0.6, "gb": 0.6, "ds": 1.2, "db": 1.2, "sb": 0.0},
}
HAND_WORST = ("xdut.xm2", "gd", 1.4)
HAND_TOLERANCE = 1e-3


def case(name):
    return CASES / name


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "iris.measure.stress", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def table(result):
    return {reading.device.name: reading.pairs for reading in result.readings}


def run_ngspice(deck, files, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the simulation cannot run")
    kit_root = kit.kit_root()
    for name in files:
        shutil.copy(case(name), folder / name)
    shutil.copy(kit_root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(kit_root.parent), PDK="ihp-sg13g2")
    done = subprocess.run(
        [ngspice, "-b", deck], cwd=folder, env=env,
        capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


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
])
def test_netlist_faults(tmp_path, text, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(message)):
        read_circuit(netlist)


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
    (with_option("--deck", case("stress_bad_wrongcell_tb.cir")), "no sg13_lv_nmos, sg13_lv_pmos device"),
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

def test_stored_rawfile_is_what_ngspice_writes(tmp_path):
    run_ngspice("stress_nested_tb.cir", ["stress_nested_tb.cir", "stress_nested.spice"], tmp_path)
    fresh = read_operating_point(tmp_path / "stress_nested_op.txt")
    stored = read_operating_point(case("stress_nested_op.txt"))
    assert fresh.keys() == stored.keys()
    for node, volts in stored.items():
        assert math.isclose(fresh[node], volts, abs_tol=1e-9), node


def test_hand_calculation(tmp_path):
    run_ngspice("stress_hand_tb.cir", ["stress_hand_tb.cir", "stress_hand_stack.spice"], tmp_path)
    result = measure(case("stress_hand_stack.spice"), case("stress_hand_tb.cir"),
                     tmp_path / "stress_hand_op.raw")

    measured = table(result)
    assert measured.keys() == HAND.keys()
    for device, pairs in HAND.items():
        for pair, volts in pairs.items():
            assert measured[device][pair] == pytest.approx(volts, abs=HAND_TOLERANCE), (device, pair)

    assert (result.device, result.pair) == HAND_WORST[:2]
    assert result.volts == pytest.approx(HAND_WORST[2], abs=HAND_TOLERANCE)
