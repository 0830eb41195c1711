"""Tests of the transient overstress measurement."""

import re

import numpy as np
import pytest

from iris.measure.stress import StressError, flatten, measure
from iris.measure.transient_stress import main, measure_transient, parse_selector, terminal_nodes
from iris.spice import read_circuit
from tests.measure.common import case, edit_value, figures, run_kit_deck, run_module

NETLIST = case("tstress_cell.spice")
DECK = case("tstress_cell_tb.cir")
NODES = ["xdut.ad__label1xt0", "xdut.f__label41xt5", "xdut.as__label2xt1", "xdut.ab__label3xt0",
         "xdut.bd__label4xt2", "xdut.c__label43xt8", "xdut.bs__label5xt0", "xdut.bb__label6xt1"]
NS = 1e-9

# XA ds rises from 1.30 V at 4 ns to 1.3201 V at 5 ns and falls back at 6 ns, so it
# crosses 1.32 V 0.02/0.0201 ns after 4 ns and as long before 6 ns
LEVEL_ABOVE = 2 * (1 - 0.02 / 0.0201) * NS
LEVEL_LAST = (6 - 0.02 / 0.0201) * NS

# hand figures for tstress_hand_tb.cir: ag is 0 at 2 ns, 1.6 V at 5 ns and 0 at 8 ns, so XA gs
# is above 1.32 V from 2 + 3 x 1.32/1.6 = 4.475 ns to 5 + 3 x 0.28/1.6 = 5.525 ns. bs rises from
# 0.6 V at 10 ns to 2.0 V at 12 ns and falls back at 14 ns, which puts XB ds at 2.0 V at 12 ns
# and above 1.32 V from 10 + 2 x 0.72/1.4 to 12 + 2 x 0.68/1.4 ns. With a window from 4 to
# 6.5 ns around XA's gate, its judged gate pair is ag at 4 ns, 1.6 x 2/3 V.
HAND_XB_ABOVE = 2 * (0.68 + 0.68) / 1.4 * NS
HAND_XA_ABOVE = 3 * (0.28 + 0.28) / 1.6 * NS
HAND_LAST = (12 + 2 * 0.68 / 1.4) * NS
HAND_SAMPLE = 0.1 * NS


def run_cli(*args):
    return run_module("iris.measure.transient_stress", *args)


def read(raw, **options):
    return measure_transient(NETLIST, DECK, raw, **options)


def peak(result_peak):
    return (result_peak.device, result_peak.pair, result_peak.volts, result_peak.time)


def same_peak(measured, device, pair, volts, time):
    assert (measured.device, measured.pair) == (device, pair)
    assert measured.volts == pytest.approx(volts, abs=1e-9)
    assert measured.time == pytest.approx(time, abs=1e-15)


def write_raw(path, times, columns, points=None):
    lines = ["Title: transient overstress reader, test input", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(NODES) + 1}", f"No. Points: {points or len(times)}",
             "Variables:", "\t0\ttime\ttime", *[f"\t{i + 1}\tv({node})\tvoltage" for i, node in enumerate(NODES)],
             "Values:"]
    for index, time in enumerate(times):
        lines.append(f" {index}\t{time:.15e}")
        lines += [f"\t{column[index]:.15e}" for column in columns]
    path.write_text("\n".join(lines) + "\n")
    return path




# level edge

@pytest.mark.parametrize("raw, volts, above, last", [
    ("tstress_level_over.txt", 1.3201, LEVEL_ABOVE, LEVEL_LAST),
    ("tstress_level_under.txt", 1.3199, 0.0, None),
])
def test_time_above_at_the_level_edge(raw, volts, above, last):
    result = read(case(raw))
    same_peak(result.other, "xdut.xa", "ds", volts, 5 * NS)
    assert result.above_s == pytest.approx(above, rel=1e-6, abs=1e-18)
    if last is None:
        assert result.last_above is None
    else:
        assert result.last_above == pytest.approx(last, rel=1e-9)
    assert not result.ends_above
    assert (result.devices, result.points) == (2, 11)


def test_span_ending_above_the_level():
    result = read(case("tstress_level_over.txt"), span=(0, 5 * NS))
    assert result.ends_above
    assert result.last_above == pytest.approx(5 * NS, rel=1e-12)
    assert result.above_s == pytest.approx(LEVEL_ABOVE / 2, rel=1e-6)
    assert result.points == 6


def test_span_edge_is_interpolated():
    # the 1.3201 V point at 5 ns is left out, and XA ds at 5.5 ns is halfway down to 1.30 V
    result = read(case("tstress_level_over.txt"), span=(5.5 * NS, None))
    same_peak(result.other, "xdut.xa", "ds", (1.3201 + 1.30) / 2, 5.5 * NS)
    assert result.above_s == 0.0
    assert result.points == 5


# worst pick

BOTH = ["g=xdut.f", "g=xdut.c"]


@pytest.mark.parametrize("raw, first, second", [
    ("tstress_order_a.txt", "xdut.xa", "xdut.xb"),
    ("tstress_order_b.txt", "xdut.xb", "xdut.xa"),
])
def test_worst_device_in_both_orders(raw, first, second):
    result = read(case(raw), windows=[(4 * NS, 7 * NS)], conducting=BOTH)
    same_peak(result.gate, first, "gs", 1.25, 2 * NS)
    same_peak(result.other, second, "sb", 1.2, 9 * NS)
    same_peak(result.window_gate, first, "gs", 2.5, 5 * NS)
    assert result.above_s == 0.0
    assert result.last_above is None


def test_tie_goes_to_first_device_pair_and_time(tmp_path):
    # every node at a constant level, so both devices see gs = ds = 0.1 V at every point
    levels = [0.6, 0.6, 0.5, 0.55] * 2
    raw = write_raw(tmp_path / "flat.txt", [0.0, NS, 2 * NS], [[level] * 3 for level in levels])
    result = read(raw, windows=[(NS, 2 * NS)], conducting=BOTH)
    same_peak(result.gate, "xdut.xa", "gs", 0.1, 0.0)
    same_peak(result.other, "xdut.xa", "ds", 0.1, 0.0)
    same_peak(result.window_gate, "xdut.xa", "gs", 0.1, NS)


# windows

@pytest.mark.parametrize("start, selector, gate, window_gate, above", [
    # peak just outside the window, judged
    (5.005 * NS, "g=xdut.f", ("xdut.xa", "gs", 1.8, 5 * NS), ("xdut.xa", "gs", 0.95, 5.005 * NS),
     (1.8 - 1.32) / 1.7 * 0.01 * NS * 2),
    # peak just inside, not judged for a conducting XA, whose judged gate is the window edge
    (4.995 * NS, "g=xdut.f", ("xdut.xa", "gs", 0.95, 4.995 * NS), ("xdut.xa", "gs", 1.8, 5 * NS), 0.0),
    # peak just inside, judged for XA when only XB conducts
    (4.995 * NS, "g=xdut.c", ("xdut.xa", "gs", 1.8, 5 * NS), ("xdut.xb", "gs", 0.1, 4.995 * NS), 0.0),
])
def test_peak_at_a_window_edge(start, selector, gate, window_gate, above):
    result = read(case("tstress_window.txt"), windows=[(start, 8 * NS)], conducting=[selector])
    same_peak(result.gate, *gate)
    same_peak(result.window_gate, *window_gate)
    assert result.above_s == pytest.approx(above, rel=1e-6, abs=1e-18)


def test_no_window_reading_without_windows_or_selectors():
    assert read(case("tstress_window.txt"), conducting=["g=xdut.f"]).window_gate is None
    assert read(case("tstress_window.txt"), windows=[(4 * NS, 6 * NS)]).window_gate is None
    same_peak(read(case("tstress_window.txt"), windows=[(4 * NS, 6 * NS)]).gate,
              "xdut.xa", "gs", 1.8, 5 * NS)


@pytest.mark.parametrize("span, windows, message", [
    ((-1 * NS, 5 * NS), (), "span -1e-09 to 5e-09 s is not covered by the rawfile"),
    ((0, 11 * NS), (), "span 0 to 1.1e-08 s is not covered by the rawfile"),
    ((0, 10 * NS * (1 + 1e-8)), (), "is not covered by the rawfile"),
    (None, [(9 * NS, 12 * NS)], "window 9e-09 to 1.2e-08 s is not covered by the rawfile"),
    ((0, 5 * NS), [(4 * NS, 6 * NS)], "window 4e-09 to 6e-09 s is not inside the span 0 to 5e-09 s"),
    ((5 * NS, 5 * NS), (), "span 5e-09 to 5e-09 s does not start before it ends"),
    ((6 * NS, 4 * NS), (), "does not start before it ends"),
    (None, [(6 * NS, 4 * NS)], "window 6e-09 to 4e-09 s does not start before it ends"),
])
def test_regions_that_cannot_be_read(span, windows, message):
    with pytest.raises(StressError, match=re.escape(message)):
        read(case("tstress_order_a.txt"), span=span, windows=windows, conducting=BOTH)


def test_span_within_slack_of_the_rawfile():
    result = read(case("tstress_order_a.txt"), span=(-1e-20, 10 * NS * (1 + 1e-10)))
    assert result.points == 11


# selectors

@pytest.mark.parametrize("text, message", [
    ("g", "clause 'g' is not TERMINAL=PATTERN"),
    ("x=xdut.f", "unknown terminal 'x'"),
    ("g=", "empty pattern"),
    ("g=xdut.f d", "clause 'd' is not TERMINAL=PATTERN"),
    ("  ", "empty selector"),
])
def test_garbled_selector_fails(text, message):
    with pytest.raises(StressError, match=re.escape(message)):
        parse_selector(text)
    with pytest.raises(StressError, match=re.escape(message)):
        read(case("tstress_order_a.txt"), windows=[(4 * NS, 7 * NS)], conducting=[text])


def test_selector_matching_nothing_fails():
    with pytest.raises(StressError, match=re.escape("selector 'g=xdut.ff' matches no device")):
        read(case("tstress_order_a.txt"), windows=[(4 * NS, 7 * NS)], conducting=["g=xdut.f", "g=xdut.ff"])


@pytest.mark.parametrize("text, chosen", [
    ("g=xdut.f", ["xdut.xa"]),
    ("G=XDUT.F", ["xdut.xa"]),
    ("g=xdut.[fc]", ["xdut.xa", "xdut.xb"]),
    ("d=xdut.?d b=*.ab", ["xdut.xa"]),
    ("d=xdut.?d b=*.bb", ["xdut.xb"]),
    ("g=xdut.f__label41xt5", []),
    ("d=xdut.ad b=*.bb", []),
])
def test_selector_matches_base_nets(text, chosen):
    devices = flatten(read_circuit(DECK, title=True), read_circuit(NETLIST))
    selector = parse_selector(text)
    assert [device.name for device in devices if selector.matches(device)] == chosen


# nodes and devices

def test_terminal_nodes():
    assert terminal_nodes(DECK, NETLIST) == sorted(NODES)
    assert terminal_nodes(case("tstress_hand_tb.cir"), case("tstress_hand.spice")) == ["ad", "ag", "bg", "bs"]


def test_no_watched_device_fails():
    with pytest.raises(StressError, match="no sg13_hv_nmos device"):
        read(case("tstress_order_a.txt"), models=["sg13_hv_nmos"])
    with pytest.raises(StressError, match="no sg13_hv_nmos device"):
        terminal_nodes(DECK, NETLIST, models=["sg13_hv_nmos"])


# rawfile faults

def order_text():
    return case("tstress_order_a.txt").read_text()


@pytest.mark.parametrize("name, text, message", [
    ("empty.txt", "", "not an ngspice rawfile"),
    ("cut.txt", order_text()[:2000], "cannot read the rawfile"),
    ("missing.txt", order_text().replace("v(xdut.as__label2xt1)", "v(xdut.as__label2xt9)"),
     "no vector for node xdut.as__label2xt1 (terminal s of xdut.xa"),
    ("two_missing.txt", order_text().replace("__label2xt1)", "__label2xt9)").replace("__label6xt1)", "__label6xt9)"),
     "tstress_cell.spice:4), one of 2 missing nodes"),
    ("flat.txt", edit_value(order_text(), 3, 0, "2.000000000000000e-09"), "time does not increase at point 3"),
    ("nan.txt", edit_value(order_text(), 2, 3, "nan"), "v(xdut.as__label2xt1) is nan at point 2"),
])
def test_rawfile_faults(tmp_path, name, text, message):
    raw = tmp_path / name
    raw.write_text(text)
    with pytest.raises(StressError, match=re.escape(message)) as caught:
        read(raw)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("raw, message", [
    (case("tstress_no_such_raw.txt"), "no such file"),
    (NETLIST, "not an ngspice rawfile"),
    (case("stress_order_a.txt"), "no transient analysis in the rawfile (plots: Operating Point)"),
])
def test_rawfile_that_is_not_a_transient(raw, message):
    with pytest.raises(StressError, match=re.escape(message)):
        read(raw)


def test_rawfile_with_one_point(tmp_path):
    raw = write_raw(tmp_path / "one.txt", [0.0], [[0.5]] * len(NODES))
    with pytest.raises(StressError, match="fewer than two points"):
        read(raw)


# hand reading and the steady reading, from ngspice runs

@pytest.mark.parametrize("windows, conducting, gate, window_gate, above", [
    ((), (), ("xdut.xa", "gs", 1.6, 5 * NS), None, HAND_XA_ABOVE + HAND_XB_ABOVE),
    ([(4 * NS, 6.5 * NS)], ["g=ag"], ("xdut.xa", "gs", 1.6 * 2 / 3, 4 * NS),
     ("xdut.xa", "gs", 1.6, 5 * NS), HAND_XB_ABOVE),
])
def test_hand_reading(tmp_path, windows, conducting, gate, window_gate, above):
    run_kit_deck("tstress_hand_tb.cir", ["tstress_hand_tb.cir", "tstress_hand.spice"], tmp_path)
    result = measure_transient(case("tstress_hand.spice"), case("tstress_hand_tb.cir"),
                               tmp_path / "tstress_hand.raw", windows=windows, conducting=conducting)

    def near(measured, device, pair, volts, time):
        assert (measured.device, measured.pair) == (device, pair)
        assert measured.volts == pytest.approx(volts, rel=0.01)
        assert abs(measured.time - time) <= HAND_SAMPLE

    near(result.gate, *gate)
    near(result.other, "xdut.xb", "ds", 2.0, 12 * NS)
    if window_gate is None:
        assert result.window_gate is None
    else:
        near(result.window_gate, *window_gate)
    assert result.above_s == pytest.approx(above, rel=0.01)
    assert abs(result.last_above - HAND_LAST) <= HAND_SAMPLE
    assert not result.ends_above


def test_first_point_agrees_with_the_steady_reading(tmp_path):
    run_kit_deck("tstress_steady_tb.cir", ["tstress_steady_tb.cir", "tstress_steady.spice"], tmp_path)
    steady = measure(case("tstress_steady.spice"), case("tstress_steady_tb.cir"), tmp_path / "tstress_steady_op.raw")
    result = measure_transient(case("tstress_steady.spice"), case("tstress_steady_tb.cir"),
                               tmp_path / "tstress_steady_tran.raw", span=(0, 1e-15))

    worst = max(result.gate, result.other, key=lambda found: found.volts)
    assert (worst.device, worst.pair) == (steady.device, steady.pair)
    assert worst.volts == pytest.approx(steady.volts, abs=1e-6)

    for found, names in ((result.gate, ("gs", "gd", "gb")), (result.other, ("ds", "db", "sb"))):
        device, pair, volts = max(((reading.device.name, name, reading.pairs[name])
                                   for reading in steady.readings for name in names), key=lambda row: row[2])
        assert (found.device, found.pair) == (device, pair)
        assert found.volts == pytest.approx(volts, abs=1e-6)


# command line

ORDER = ["--netlist", NETLIST, "--deck", DECK, "--raw", case("tstress_order_a.txt")]


def test_command_prints_figures_and_peaks():
    done = run_cli(*ORDER, "--window", 4 * NS, 7 * NS, "--conducting", "g=xdut.f",
                   "--conducting", "g=xdut.c", "--level", 1.4, "--name", "zap")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {
        "zap_gate_v": pytest.approx(1.25, abs=1e-6),
        "zap_other_v": pytest.approx(1.2, abs=1e-6),
        "zap_window_gate_v": pytest.approx(2.5, abs=1e-6),
        "zap_above_us": 0.0,
    }
    assert done.stdout.splitlines()[4:] == [
        "gate pair: xdut.xa gs 1.250000 V at 2e-09 s",
        "other pair: xdut.xb sb 1.200000 V at 9e-09 s",
        "window gate pair: xdut.xa gs 2.500000 V at 5e-09 s",
        "never above 1.4 V",
        "rated: 2 devices, 11 points",
    ]
    assert done.stderr == ""


def test_command_on_level_case():
    done = run_cli("--netlist", NETLIST, "--deck", DECK, "--raw", case("tstress_level_over.txt"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {
        "gate_v": pytest.approx(1.2201, abs=1e-6),
        "other_v": pytest.approx(1.3201, abs=1e-6),
        "above_us": pytest.approx(LEVEL_ABOVE * 1e6, abs=1e-6),
    }
    assert "other pair: xdut.xa ds 1.320100 V at 5e-09 s" in done.stdout.splitlines()
    assert "last above 1.32 V: 5.00498e-09 s" in done.stdout.splitlines()
    assert not any("still above" in line for line in done.stdout.splitlines())

    done = run_cli("--netlist", NETLIST, "--deck", DECK, "--raw", case("tstress_level_over.txt"), "--to", 5 * NS)
    assert "still above 1.32 V at the end of the span" in done.stdout.splitlines()
    assert "rated: 2 devices, 6 points" in done.stdout.splitlines()

    done = run_cli("--netlist", NETLIST, "--deck", DECK, "--raw", case("tstress_level_under.txt"))
    assert "never above 1.32 V" in done.stdout.splitlines()


@pytest.mark.parametrize("extra, message", [
    (["--window", 4 * NS, 7 * NS, "--conducting", "g=xdut.zz"], "error: selector 'g=xdut.zz' matches no device"),
    (["--conducting", "gate"], "error: selector 'gate': clause 'gate' is not TERMINAL=PATTERN"),
    (["--from", 5 * NS, "--to", 2 * NS], "error: span 5e-09 to 2e-09 s does not start before it ends"),
])
def test_command_fails_without_figures(extra, message):
    done = run_cli(*ORDER, *extra)
    assert done.returncode == 1
    assert figures(done.stdout) == {}
    assert done.stderr.splitlines() == [message]


def test_command_fails_on_missing_node(tmp_path):
    raw = tmp_path / "missing.txt"
    raw.write_text(order_text().replace("v(xdut.c__label43xt8)", "v(xdut.c__label43xt9)"))
    assert main([str(arg) for arg in ORDER[:-1] + [raw]]) == 1

    done = run_cli(*ORDER[:-1], raw)
    assert done.returncode == 1
    assert figures(done.stdout) == {}
    (line,) = done.stderr.splitlines()
    assert line.startswith("error: ")
    assert "no vector for node xdut.c__label43xt8 (terminal g of xdut.xb" in line


def test_command_usage_errors():
    assert run_cli(*ORDER, "--window", 4 * NS).returncode == 2
    assert run_cli(*ORDER, "--level", "nan").returncode == 2
    assert run_cli(*ORDER, "--name", "bad name").returncode == 2


def test_envelope_crossings_are_linear(tmp_path):
    # XA gs ramps 0.1 to 2.1 V over 0 to 2 ns while XB ds ramps 2.1 to 0.1 V, so the envelope
    # is above 1.32 V from 0 to 0.78 ns and from 1.22 to 2 ns
    times = [0.0, NS, 2 * NS]
    columns = [[0.6] * 3, [0.6, 1.6, 2.6], [0.5] * 3, [0.55] * 3,
               [2.6, 1.6, 0.6], [0.6] * 3, [0.5] * 3, [0.55] * 3]
    result = read(write_raw(tmp_path / "ramps.txt", times, columns))
    assert result.above_s == pytest.approx(2 * 0.78 * NS, rel=1e-9)
    assert result.last_above == pytest.approx(2 * NS, rel=1e-12)
    assert result.ends_above
    assert np.isclose(result.gate.volts, 2.1) and np.isclose(result.other.volts, 2.1)
