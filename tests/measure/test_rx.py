"""Tests of the rx bench and its measurement."""

import re
import shutil

import numpy as np
import pytest
from spicelib import RawRead

from iris.kit import ROOT, corner, corner_header, kit_root
from iris.measure import rx, tx
from iris.measure.rx import Window, measure, measure_run
from iris.spice import bench_deck, run_ngspice
from tests.measure.common import case, edit_value, figures, ngspice_in, run_module

# rx_hand_tb.cir: 8 bits from 1 ns, four 1s, four 0s and six edges
HAND_WINDOW = Window(1e-9, 500e-12, 8)
HAND_OPTIONS = ("--bits", 8, "--start-ns", 1)
RUNS = (200, 100, 70, 50, 35, 25, 18)
DEVICES = 6
PRINTED_TOLERANCE = 2e-6

# Y's offset of 40 mV moves its rise 5 ps later and its fall 5 ps earlier at 200 mV.
PASS50 = {"sens_mv": 50, "sens_200_mv": 70, "delay_ps": 100.0, "delay_rise_ps": 105.0,
          "delay_fall_ps": 95.0, "idd_ua": 380.0, "ib_ua": 100.0, "devices": DEVICES}

# rx_standin.spice on the bench: Y settles through 100 ps from a switch at the pins' crossing.
# Behind 200 ohm and 600 fF, a 50 ps ramp from a settled level crosses zero 84.1 ps later.
STANDIN_DELAY_PS = 100 * np.log(2)
STANDIN_SERIES_PS = 84.1


def run_cli(*args):
    return run_module("iris.measure.rx", *args)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx_hand")
    shutil.copy(case("rx_hand_tb.cir"), folder)
    ngspice_in(folder, folder / "rx_hand_tb.cir")
    return folder


def runs(hand, name, amplitudes=RUNS):
    return [hand / f"rx_hand_{name}_{amplitude}.raw" for amplitude in amplitudes]


def run_hand(paths, *extra):
    return run_cli("--raw", *paths, "--netlist", case("rx_devices.spice"), *HAND_OPTIONS, *extra)


def printed(done):
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def notes(done):
    return [line for line in done.stderr.splitlines() if line.startswith("note: ")]


def one_error(done, message):
    assert done.returncode != 0
    assert figures(done.stdout) == {}
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert message in done.stderr


# hand-made receivers

def test_hand_figures(hand):
    assert printed(run_hand(runs(hand, "pass50"))) == {
        name: pytest.approx(value, abs=PRINTED_TOLERANCE) for name, value in PASS50.items()}


def test_binary_and_ascii_agree(hand):
    binary = measure_run(hand / "rx_hand_pass18_18.raw", HAND_WINDOW)
    ascii_ = measure_run(hand / "rx_hand_pass18_18.txt", HAND_WINDOW)
    assert binary.amplitude_mv == ascii_.amplitude_mv == 18
    for node in ("y", "ys"):
        assert binary.outputs[node].delay == pytest.approx(ascii_.outputs[node].delay, abs=1e-15)
    assert binary.idd == pytest.approx(ascii_.idd, rel=1e-9)


@pytest.mark.parametrize("name, sens, sens_200", [
    ("pass18", 18, 18), ("pass50", 50, 70), ("pass70", 70, 50)])
def test_sensitivity_either_side_of_the_limit(hand, name, sens, sens_200):
    found = printed(run_hand(runs(hand, name)))
    assert (found["sens_mv"], found["sens_200_mv"]) == (sens, sens_200)


@pytest.mark.parametrize("name", ["pass50", "pass70"])
@pytest.mark.parametrize("order", [RUNS, RUNS[::-1], (25, 200, 50, 18, 100, 35, 70)])
def test_least_amplitude_in_any_order(hand, name, order):
    expected = printed(run_hand(runs(hand, name)))
    assert printed(run_hand(runs(hand, name, order))) == expected


@pytest.mark.parametrize("name, amplitude, senses", [
    ("pass50", 35, {"y": (4, 0), "ys": (0, 4)}),
    ("pass50", 50, {"y": (0, 0), "ys": (0, 4)}),
    ("pass70", 50, {"y": (0, 4), "ys": (0, 0)}),
    ("pass70", 35, {"y": (0, 4), "ys": (4, 0)}),
])
def test_errors_in_both_bit_senses(hand, name, amplitude, senses):
    run = measure_run(hand / f"rx_hand_{name}_{amplitude}.raw", HAND_WINDOW)
    assert run.amplitude_mv == amplitude
    assert {node: (output.errors_one, output.errors_zero) for node, output in run.outputs.items()} == senses


def test_output_without_an_answered_edge_is_read_as_it_stands(hand):
    output = measure_run(hand / "rx_hand_pass50_35.raw", HAND_WINDOW).outputs["y"]
    assert (output.delay, output.delays, output.edges) == (None, [], 6)
    assert (output.errors_one, output.errors_zero) == (4, 0)


def test_run_stops_at_the_first_amplitude_with_errors(hand):
    done = run_hand(runs(hand, "again"))
    assert (printed(done)["sens_mv"], printed(done)["sens_200_mv"]) == (50, 18)
    assert "note: Y is error-free again at 25, 18 mV, below its first bit error, which does not count" in notes(done)


def test_errors_at_the_largest_amplitude_fail(hand):
    one_error(run_hand(runs(hand, "fail100")),
              "Y reads 4 of its 1 bits as 0 and 0 of its 0 bits as 1 at 100 mV, the largest amplitude of the list")


# delay and the sampling point

def test_each_output_is_timed_in_its_own_run(hand):
    result = measure(runs(hand, "pass50"), HAND_WINDOW)
    timing = result.timing.outputs
    assert [round(delay * 1e12, 6) for delay, _ in timing["y"].delays] == [95.0, 105.0] * 3
    assert [rising for _, rising in timing["y"].delays] == [False, True] * 3
    assert timing["ys"].delay == pytest.approx(300e-12, abs=1e-15)
    assert result.runs[50].outputs["y"].delay == pytest.approx(100e-12, abs=1e-15)


def test_output_just_under_two_bits_late_is_read_at_its_delay(hand):
    # Read at the input's own bit centres, an output 990 ps late would show the bits two before.
    found = printed(run_hand(runs(hand, "late990")))
    assert (found["delay_ps"], found["sens_mv"]) == (pytest.approx(990.0, abs=PRINTED_TOLERANCE), 18)


def test_output_just_over_two_bits_late_is_not_timed(hand):
    one_error(run_hand(runs(hand, "late1010")),
              "Y answers 2 of the 6 input edges within two bits at 200 mV, so its delay is not measured")


# failures of the command

@pytest.mark.parametrize("swap, message", [
    ({18: "rx_hand_no_such.raw"}, "rx_hand_no_such.raw: no such file"),
    ({50: "rx_hand_no_ys.raw"}, "no vector v(ys) (vectors: time, v(inp), v(inn), v(y), v(vdd), i(vvdd), i(vref))"),
    ({50: "rx_hand_amp60.raw"}, "the input swings by 60.000 mV peak differential, which is not one of "
                                "200, 100, 70, 50, 35, 25, 18 mV"),
    ({50: "rx_hand_off_centre.raw"}, "the differential input is centred on 2.000 mV, not 0"),
    ({50: "rx_hand_common_mode.raw"}, "the input's common mode is 1.1100 V, not vdd - 0.1 V (1.1000 V)"),
    ({18: "rx_hand_pass50_25.raw"}, "two runs at 25 mV"),
])
def test_rawfiles_that_cannot_be_measured(hand, swap, message):
    paths = [hand / swap.get(amplitude, f"rx_hand_pass18_{amplitude}.raw") for amplitude in RUNS]
    one_error(run_hand(paths), message)


def test_missing_amplitude_fails(hand):
    one_error(run_hand(runs(hand, "pass18", RUNS[:-1])), "no run at 18 mV")


def test_input_off_the_bit_grid_fails(hand):
    one_error(run_hand(runs(hand, "pass18"), "--start-ns", "1.13"),
              "the differential input crosses zero at 1.0000 ns, off the bit grid of 2 Gb/s from 1.13 ns")


def test_output_past_the_waveform_fails(hand):
    # a ninth bit ends at 5.5 ns, and Y reads it 990 ps later, past the 6 ns of the hand bench
    one_error(run_hand(runs(hand, "late990"), "--bits", "9"),
              "the waveform ends at 6.0000 ns, before Y's last bit centre at 6.2400 ns")


def test_deck_is_not_a_rawfile(hand):
    paths = [case("rx_hand_tb.cir"), *runs(hand, "pass18", RUNS[1:])]
    one_error(run_hand(paths), "not an ngspice rawfile")


@pytest.mark.parametrize("make, message", [
    (lambda text, blob: edit_value(text, 40, 3, "nan"), "v(y) is nan at point 40"),
    (lambda text, blob: edit_value(text, 12, 7, "inf"), "i(vref) is inf at point 12"),
    (lambda text, blob: edit_value(text, 30, 0, "1.0e-12"), "time does not increase at point 30"),
    (lambda text, blob: text[:len(text) * 2 // 3], "cannot read the rawfile"),
    (lambda text, blob: blob[:len(blob) - 100], "cannot read the rawfile"),
    (lambda text, blob: b"", "not an ngspice rawfile"),
])
def test_garbled_rawfile_fails(hand, tmp_path, make, message):
    data = make((hand / "rx_hand_pass18_18.txt").read_text(), (hand / "rx_hand_pass18_18.raw").read_bytes())
    path = tmp_path / "rx_18.raw"
    if isinstance(data, bytes):
        path.write_bytes(data)
    else:
        path.write_text(data)
    one_error(run_hand([*runs(hand, "pass18", RUNS[:-1]), path]), message)


@pytest.mark.parametrize("netlist, extra, message", [
    ("rx_no_such.spice", (), "rx_no_such.spice: no such file"),
    ("rx_devices_garbled.spice", (), ".subckt iris_rx has no .ends"),
    ("rx_devices.spice", ("--cell", "iris_tx"), "no subcircuit iris_tx (subcircuits: iris_rx, rx_pair)"),
])
def test_netlist_that_cannot_be_counted(hand, netlist, extra, message):
    done = run_cli("--raw", *runs(hand, "pass18"), "--netlist", case(netlist), *HAND_OPTIONS, *extra)
    one_error(done, message)


@pytest.mark.parametrize("args", [
    ("--netlist", "cells/iris_rx.spice"),
    ("--raw", "rx_200.raw"),
    ("--raw", "rx_200.raw", "--netlist", "cells/iris_rx.spice", "--bits", "0"),
    ("--raw", "rx_200.raw", "--netlist", "cells/iris_rx.spice", "--rate-gbps=-2"),
    ("--corner", "tt", "--netlist", "cells/iris_rx.spice"),
])
def test_incomplete_command_fails(args):
    done = run_cli(*args)
    assert done.returncode == 2
    assert figures(done.stdout) == {}


# the deck

def test_deck_holds_the_tx_pattern():
    assert tx.deck_pattern(rx.DECK) == tx.pattern_lines()


def test_deck_runs_the_list_from_the_top():
    loops = re.findall(r"^foreach mv ([\d ]+)$", rx.DECK.read_text(), re.M)
    assert [tuple(int(value) for value in loop.split()) for loop in loops] == [(rx.TIMING_MV, *rx.AMPLITUDES_MV)]
    assert list(rx.AMPLITUDES_MV) == sorted(rx.AMPLITUDES_MV, reverse=True)


def standin_bench(tmp_path_factory, offset_mv):
    folder = tmp_path_factory.mktemp(f"rx_standin_{offset_mv}")
    lines = [".param vdd=1.2", ".temp 25", f".param standin_offset={offset_mv}m"]
    ngspice_in(folder, bench_deck(rx.DECK, folder, lines, case("rx_standin.spice")))
    return measure([folder / rx.rawfile_name(amplitude) for amplitude in RUNS])


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    return standin_bench(tmp_path_factory, 0)


@pytest.fixture(scope="module")
def standin_offset(tmp_path_factory):
    return standin_bench(tmp_path_factory, 30)


def test_bench_on_an_ideal_cell(standin):
    assert {name: sens.least_mv for name, sens in standin.sens.items()} == {"y": 18, "ys": 18}
    for amplitude, run in standin.runs.items():
        assert run.common_mode == pytest.approx(1.1, abs=1e-9)
        assert (run.idd, run.ib) == (pytest.approx(300e-6, rel=1e-6), pytest.approx(100e-6, rel=1e-6))
        straight, series = run.outputs["y"].delay * 1e12, run.outputs["ys"].delay * 1e12
        assert straight == pytest.approx(STANDIN_DELAY_PS, abs=0.5), amplitude
        assert series - straight == pytest.approx(STANDIN_SERIES_PS, abs=1.5), amplitude


def test_bench_amplitude_meets_an_offset(standin_offset):
    # A receiver with 30 mV of offset resolves 35 mV and reads every 1 bit of PRBS7 as 0 at 25 mV.
    assert standin_offset.sens["y"].least_mv == 35
    assert standin_offset.sens["ys"].least_mv >= 35
    failing = standin_offset.runs[25].outputs["y"]
    assert (failing.errors_one, failing.errors_zero) == (64, 0)


# the schematic against a DC sweep

@pytest.fixture(scope="module")
def schematic_ss(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx_ss")
    netlist = ROOT / "cells/iris_rx.spice"
    done = run_cli("--corner", "ss", "--out", folder, "--netlist", netlist)

    kit = kit_root()
    run_ngspice(bench_deck(case("rx_dc.sp"), folder, corner_header(kit, corner("ss")), netlist), kit)
    plot = RawRead(folder / "rx_dc.raw", traces_to_read="*", dialect="ngspice", verbose=False)
    sweep = {name: np.real(np.asarray(plot.get_trace(name).data)).astype(float)
             for name in ("v(diff)", "v(y)", "v(xrx.o2)", "v(vdd)", "i(vvdd)")}
    return printed(done), sweep


def test_sensitivity_against_dc_offset(schematic_ss):
    # The bench cannot resolve an amplitude that the static transfer does not, and a resolved
    # amplitude must hold the offset well inside it.
    found, sweep = schematic_ss
    diff, y, vdd = sweep["v(diff)"], sweep["v(y)"], sweep["v(vdd)"][0]
    above = np.flatnonzero((y[:-1] < vdd / 2) & (y[1:] >= vdd / 2))
    assert above.size == 1
    index = above[0]
    offset = diff[index] + (vdd / 2 - y[index]) / (y[index + 1] - y[index]) * (diff[index + 1] - diff[index])
    sens = found["sens_mv"] * 1e-3
    assert abs(offset) < sens / 2
    assert np.interp(sens, diff, y) > 0.9 * vdd
    assert np.interp(-sens, diff, y) < 0.1 * vdd


def test_supply_current_against_dc(schematic_ss):
    # The pattern draws the static current of the input held at either side of 200 mV, and the
    # inverters' switching adds about 5% at 2 Gb/s.
    found, sweep = schematic_ss
    static = -np.interp([-0.2, 0.2], sweep["v(diff)"], sweep["i(vvdd)"]).mean() * 1e6
    assert static <= found["idd_ua"] <= 1.1 * static
    assert found["ib_ua"] == pytest.approx(100, rel=1e-6)
