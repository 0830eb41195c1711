"""Tests of the tx bench and its measurement."""

import shutil

import pytest

from iris.kit import ROOT
from iris.spice import bench_deck
from iris.measure import tx
from iris.measure.tx import TxError, Window, device_count, measure
from tests.measure.common import case, edit_value, figures, ngspice_in, run_module

# tx_hand_tb.cir: 8 bits from 1 ns, pads 100 and 120 ps behind the input, 200 mV swing
HAND_WINDOW = Window(1e-9, 500e-12, 8)
HAND_OPTIONS = ("--bits", 8, "--start-ns", 1)
HAND = {"swing_mv": 200.0, "energy_pj": 3.009, "tail_ma": 4.0, "delay_ps": 110.0,
        "errors": 0, "devices": 7}
PRINTED_TOLERANCE = 2e-6

# tx_standin.spice on the bench: 4 mA into 50 ohm, settled to within 0.3 mV at the bit centres.
# The current ramp of 50 ps starts 75 ps after the input's boundary, and 750 fF (760 fF on PADN)
# into 50 ohm cross their middle 53.7 ps (54.0 ps) after that. 5.37 mW over 2 Gb/s.
STANDIN = {"swing_mv": (200.0, 0.5), "tail_ma": (4.0, 1e-6), "energy_pj": (2.685, 1e-6),
           "delay_ps": (128.9, 0.5)}
STANDIN_CAPS = [150.0, 160.0]


def run_cli(*args):
    return run_module("iris.measure.tx", *args)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tx_hand")
    shutil.copy(case("tx_hand_tb.cir"), folder)
    ngspice_in(folder, folder / "tx_hand_tb.cir")
    return folder


def hand_raw(hand, name):
    return hand / f"tx_hand_{name}.raw"


def run_hand(hand, name, *extra):
    return run_cli("--raw", hand_raw(hand, name), "--netlist", case("tx_devices.spice"),
                   *HAND_OPTIONS, *extra)


def printed(done):
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def notes(done):
    return [line for line in done.stderr.splitlines() if line.startswith("note: ")]


# hand-made waveforms

def test_hand_figures(hand):
    assert printed(run_hand(hand, "base")) == {
        name: pytest.approx(value, abs=PRINTED_TOLERANCE) for name, value in HAND.items()}


def test_binary_and_ascii_agree(hand):
    binary = measure(hand_raw(hand, "base"), HAND_WINDOW)
    ascii_ = measure(hand / "tx_hand_ascii.txt", HAND_WINDOW)
    for name in ("swing_mv", "energy_pj", "tail_ma", "delay_ps"):
        assert getattr(binary, name) == pytest.approx(getattr(ascii_, name), abs=1e-9), name


def test_delay_is_the_mean_of_both_pads(hand):
    result = measure(hand_raw(hand, "base"), HAND_WINDOW)
    assert [(pad.name, round(pad.delay * 1e12, 6)) for pad in result.pads] == [
        ("PADP", 100.0), ("PADN", 120.0)]
    assert result.edges == 6
    assert [pad.level for pad in result.pads] == [pytest.approx(1.1, abs=1e-12)] * 2


def test_pad_just_under_two_bits_late_is_timed(hand):
    result = measure(hand_raw(hand, "late_990"), HAND_WINDOW)
    assert [round(pad.delay * 1e12, 6) for pad in result.pads] == [990.0, 120.0]
    assert result.delay_ps == pytest.approx(555.0, abs=1e-6)


@pytest.mark.parametrize("name, swing", [
    ("149", 149.5), ("150", 150.5), ("299", 299.5), ("300", 300.5)])
def test_swing_either_side_of_the_limits(hand, name, swing):
    found = printed(run_hand(hand, name))
    assert found["swing_mv"] == pytest.approx(swing, abs=PRINTED_TOLERANCE)
    assert found["errors"] == 0


def test_energy_either_side_of_three_pj(hand):
    over = printed(run_hand(hand, "base"))["energy_pj"]
    under = printed(run_hand(hand, "energy_under"))["energy_pj"]
    assert (under, over) == (pytest.approx(2.997, abs=PRINTED_TOLERANCE),
                             pytest.approx(3.009, abs=PRINTED_TOLERANCE))


def test_energy_shares_weigh_each_source_by_its_voltage(hand):
    shares = measure(hand_raw(hand, "base"), HAND_WINDOW).shares
    expected = {"vvdd": 1.2 * 0.64e-3, "viovdd": 3.3 * 0.1e-3, "vref": 1.2 * 0.1e-3,
                "vfarp": 1.2 * 2e-3, "vfarn": 1.2 * 2e-3}
    assert shares == {name: pytest.approx(power * 500e-12, rel=1e-9)
                      for name, power in expected.items()}


# least swing

@pytest.mark.parametrize("name, pad, bit", [("p_worse", "PADP", 1), ("n_worse", "PADN", 3)])
def test_least_pad_in_both_orders(hand, name, pad, bit):
    result = measure(hand_raw(hand, name), HAND_WINDOW)
    assert result.swing_mv == pytest.approx(190.0, abs=1e-6)
    assert (result.least.name, result.least.high_bit) == (pad, bit)
    other = [entry for entry in result.pads if entry.name != pad][0]
    assert other.swing * 1e3 == pytest.approx(195.0, abs=1e-6)


@pytest.mark.parametrize("name, bit", [("one_early", 1), ("one_late", 7)])
def test_least_one_bit_in_both_orders(hand, name, bit):
    done = run_hand(hand, name)
    assert printed(done)["swing_mv"] == pytest.approx(185.0, abs=PRINTED_TOLERANCE)
    assert notes(done)[0].startswith(f"note: swing_mv from PADP, 1 bit {bit} at 1.185000 V")


@pytest.mark.parametrize("name, bit", [("zero_early", 3), ("zero_late", 5)])
def test_greatest_zero_bit_in_both_orders(hand, name, bit):
    result = measure(hand_raw(hand, name), HAND_WINDOW)
    assert result.swing_mv == pytest.approx(185.0, abs=1e-6)
    assert (result.least.name, result.least.low_bit) == ("PADP", bit)
    assert result.least.low == pytest.approx(1.015, abs=1e-9)


# bit errors

@pytest.mark.parametrize("name, errors, senses", [
    ("error_one", 1, {"PADP": (1, 0), "PADN": (0, 0)}),
    ("error_zero", 1, {"PADP": (0, 0), "PADN": (0, 1)}),
    ("error_both", 2, {"PADP": (1, 0), "PADN": (0, 1)}),
])
def test_errors_in_both_bit_senses(hand, name, errors, senses):
    result = measure(hand_raw(hand, name), HAND_WINDOW)
    assert result.errors == errors
    assert {pad.name: (pad.errors_one, pad.errors_zero) for pad in result.pads} == senses
    assert result.swing_mv == pytest.approx(50.0, abs=1e-6)
    assert printed(run_hand(hand, name))["errors"] == errors


# failures of the command

def one_error(done, message):
    assert done.returncode != 0
    assert figures(done.stdout) == {}
    assert len(done.stderr.splitlines()) == 1, done.stderr
    assert message in done.stderr


@pytest.mark.parametrize("name, extra, message", [
    ("no_such", (), "tx_hand_no_such.raw: no such file"),
    ("no_padn", (), "no vector v(padn)"),
    ("swapped", (), "PADP does not rise through its mid level 1.1000 V within two bits of the "
                    "input edge at 1.5000 ns"),
    ("late_1010", (), "PADP does not fall through its mid level 1.1000 V within two bits of the "
                      "input edge at 1.0000 ns"),
    ("stuck", (), "PADP holds 1.2000 V over the bits"),
    ("glitch", (), "the input A crosses 0.6 V 2 times at the bit boundary at 2.0000 ns, where "
                   "its bits do not change"),
    ("base", ("--start-ns", "1.13"), "crosses 0.6 V at 1.0000 ns, off the bit grid of 2 Gb/s "
                                     "from 1.13 ns"),
    ("base", ("--rate-gbps", "1", "--bits", "4"), "at 1.5000 ns, off the bit grid of 1 Gb/s from 1 ns"),
    ("base", ("--rate-gbps", "6", "--bits", "30"), "before the last output bit centre at 6.0267 ns"),
    ("base", ("--bits", "11"), "are not all in the waveform (0 ns to 6 ns)"),
])
def test_rawfile_that_cannot_be_measured(hand, name, extra, message):
    one_error(run_hand(hand, name, *extra), message)


def test_input_edge_just_inside_the_grid(hand):
    # 120 ps is just under a quarter bit from every input edge, 130 ps just over
    found = printed(run_hand(hand, "base", "--start-ns", "1.12"))
    assert (found["swing_mv"], found["delay_ps"]) == (pytest.approx(200.0, abs=PRINTED_TOLERANCE),
                                                      pytest.approx(110.0, abs=PRINTED_TOLERANCE))


def test_deck_is_not_a_rawfile():
    done = run_cli("--raw", case("tx_hand_tb.cir"), "--netlist", case("tx_devices.spice"))
    one_error(done, "not an ngspice rawfile")


def test_input_with_one_level_fails(hand):
    # bits 1 and 2 of the hand pattern are both 1
    one_error(run_hand(hand, "base", "--start-ns", "1.5", "--bits", "2"),
              "the input A holds one level over the 2 bits")




@pytest.mark.parametrize("make, message", [
    (lambda text, blob: edit_value(text, 40, 2, "nan"), "v(padp) is nan at point 40"),
    (lambda text, blob: edit_value(text, 12, 13, "inf"), "i(vfarn) is inf at point 12"),
    (lambda text, blob: edit_value(text, 30, 0, "1.0e-12"), "time does not increase at point 30"),
    (lambda text, blob: text[:len(text) * 2 // 3], "cannot read the rawfile"),
    (lambda text, blob: blob[:len(blob) - 100], "cannot read the rawfile"),
    (lambda text, blob: b"", "not an ngspice rawfile"),
])
def test_garbled_rawfile_fails(hand, tmp_path, make, message):
    data = make((hand / "tx_hand_ascii.txt").read_text(), hand_raw(hand, "base").read_bytes())
    path = tmp_path / "tx.raw"
    if isinstance(data, bytes):
        path.write_bytes(data)
    else:
        path.write_text(data)
    one_error(run_cli("--raw", path, "--netlist", case("tx_devices.spice"), *HAND_OPTIONS), message)


@pytest.mark.parametrize("netlist, extra, message", [
    ("tx_no_such.spice", (), "tx_no_such.spice: no such file"),
    ("tx_devices_garbled.spice", (), ".subckt iris_tx has no .ends"),
    ("tx_devices.spice", ("--cell", "iris_rx"), "no subcircuit iris_rx (subcircuits: iris_tx, tx_leg)"),
])
def test_netlist_that_cannot_be_counted(hand, netlist, extra, message):
    done = run_cli("--raw", hand_raw(hand, "base"), "--netlist", case(netlist), *HAND_OPTIONS, *extra)
    one_error(done, message)


@pytest.mark.parametrize("args", [
    ("--netlist", "cells/iris_tx.spice"),
    ("--raw", "tx.raw"),
    ("--raw", "tx.raw", "--netlist", "cells/iris_tx.spice", "--bits", "0"),
    ("--raw", "tx.raw", "--netlist", "cells/iris_tx.spice", "--rate-gbps=-2"),
    ("--raw", "tx.raw", "--netlist", "cells/iris_tx.spice", "--start-ns", "soon"),
    ("--corner", "tt", "--netlist", "cells/iris_tx.spice"),
])
def test_incomplete_command_fails(args):
    done = run_cli(*args)
    assert done.returncode == 2
    assert figures(done.stdout) == {}


# device count

def test_devices_through_nested_subcircuits():
    assert device_count(case("tx_devices.spice"), "iris_tx") == (7, 4)
    assert device_count(case("tx_devices.spice"), "tx_leg") == (2, 1)


# pattern

def test_deck_holds_the_generated_pattern():
    assert tx.deck_pattern() == tx.pattern_lines()


def test_prbs7_is_a_maximal_sequence():
    bits = tx.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    runs = "".join(map(str, bits + bits[:7]))
    assert "1" * 7 in runs and "1" * 8 not in runs
    assert "0" * 6 in runs and "0" * 7 not in runs
    shifts = {tuple(bits[index:] + bits[:index]) for index in range(127)}
    assert len(shifts) == 127


def test_pattern_repeats_around_the_measured_bits():
    bits = tx.prbs7()
    assert tx.sequence() == bits[-tx.LEAD:] + bits + bits[:tx.TRAIL]


# the bench on ngspice

def test_bench_on_an_ideal_cell(tmp_path):
    deck = bench_deck(tx.DECK, tmp_path, [".param vdd=1.2", ".param vddio=3.3", ".temp 25"],
                         case("tx_standin.spice"))
    log = ngspice_in(tmp_path, deck)
    result = measure(tmp_path / tx.RAWFILE)
    for name, (value, tolerance) in STANDIN.items():
        assert getattr(result, name) == pytest.approx(value, abs=tolerance), name
    assert result.errors == 0
    assert tx.deck_capacitances(log) == pytest.approx(STANDIN_CAPS, abs=1e-3)


def test_deck_capacitances_must_be_two():
    with pytest.raises(TxError, match="printed 1 cap_ff values, not 2"):
        tx.deck_capacitances("cap_ff = 1.5e+02\n")
    with pytest.raises(TxError, match="printed cap_ff = nan"):
        tx.deck_capacitances("cap_ff = 1.5e+02\ncap_ff = nan\n")


def test_schematic_against_hand_calculation(tmp_path):
    # The tail is 40 times the 100 uA reference and the swing is the tail into one 50 ohm leg.
    # Energy is at least vdd times the tail and the reference over the bit rate, and the
    # pre-driver adds a few per cent.
    done = run_cli("--corner", "tt", "--out", tmp_path, "--netlist", ROOT / "cells/iris_tx.spice")
    found = printed(done)
    assert found["tail_ma"] == pytest.approx(40 * 0.1, rel=0.1)
    assert found["swing_mv"] == pytest.approx(found["tail_ma"] * 50, rel=0.05)
    hand_pj = 1.2 * (found["tail_ma"] + 0.1) * 1e-3 / 2e9 * 1e12
    assert 1.0 <= found["energy_pj"] / hand_pj <= 1.1
    assert found["errors"] == 0
    assert len([line for line in done.stdout.splitlines() if line.startswith("cap_ff = ")]) == 2
