"""Tests of the ramp measurement of the rail clamp."""

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest
from spicelib import RawRead

from iris.measure.ramp import RampError, main, measure, read_waveforms
from tests.measure.common import case, edit_value, figures, run_module

RAMP_END = 10e-9

# hand figures for ramp_hand_tb.cir: gs_m2 = 4 V - 2.8 V at 7 ns, gs_m1 falls
# 0.1 V/ns from 3 V at 20 ns, and 0.1 mA/ns of load plus 10 mA/ns of clamp
# current from 6 ns reach 10 mA at 70/10.1 ns on a 0.6 V/ns ramp
HAND = {"gate_min_v": 1.2, "on_ns": 33.0, "trigger_v": 42 / 10.1}
HAND_TOLERANCE = 1e-6
PRINTED_TOLERANCE = 2e-6


def run_cli(*args):
    return run_module("iris.measure.ramp", *args)


def edges(prefix, *extra):
    return run_cli("--raw", case("ramp_edges.txt"), "--ramp-end", RAMP_END, "--prefix", prefix, *extra)


def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the simulation cannot run")
    shutil.copy(case(deck), folder / deck)

    # The decks need no kit, so an empty .spiceinit keeps a user's own out.
    (folder / ".spiceinit").write_text("")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(
        [ngspice, "-b", deck], cwd=folder, env=env,
        capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


# window edges

@pytest.mark.parametrize("prefix, volts, where", [
    ("start_before", 2.0, "start_before at 3.3333 ns"),
    ("start_after", 1.0, "start_after at 3.3700 ns"),
    ("end_before", 1.0, "end_before at 9.9700 ns"),
    ("end_after", 1.9, "end_after at 10.0000 ns"),
])
def test_dip_at_window_edge(prefix, volts, where):
    result = measure(case("ramp_edges.txt"), RAMP_END, prefix=prefix)
    assert result.gate_min_v == pytest.approx(volts, abs=1e-9)

    done = edges(prefix)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gate_min_v"] == pytest.approx(volts, abs=PRINTED_TOLERANCE)
    assert f"note: gate_min_v from {where}" in done.stderr.splitlines()


# fall after the ramp

@pytest.mark.parametrize("prefix, on_ns", [
    ("fall_before", 19.99),
    ("fall_after", 20.01),
    ("fall_early", 0.0),
])
def test_fall_through_level(prefix, on_ns):
    result = measure(case("ramp_edges.txt"), RAMP_END, prefix=prefix)
    assert result.on_ns == pytest.approx(on_ns, abs=1e-6)
    assert not result.on_bounded

    done = edges(prefix)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["on_ns"] == pytest.approx(on_ns, abs=PRINTED_TOLERANCE)
    assert "lower bound" not in done.stderr


def test_fall_just_either_side_of_twenty_ns():
    before = measure(case("ramp_edges.txt"), RAMP_END, prefix="fall_before")
    after = measure(case("ramp_edges.txt"), RAMP_END, prefix="fall_after")
    assert before.on_ns < 20.0 < after.on_ns


def test_drive_that_never_falls_gives_lower_bound():
    done = edges("fall_never")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["on_ns"] == pytest.approx(40.0, abs=PRINTED_TOLERANCE)
    bound = [line for line in done.stderr.splitlines() if "lower bound" in line]
    assert bound == ["note: the least drive stays at or above 0.7 V up to the end of the "
                     "waveform at 50.0000 ns, so on_ns is a lower bound"]


def test_level_option_moves_the_crossing():
    # 1.5 V falling 0.2 V/ns from 25.99 ns passes 1.1 V at 27.99 ns
    done = edges("fall_before", "--level", "1.1")
    assert figures(done.stdout)["on_ns"] == pytest.approx(17.99, abs=PRINTED_TOLERANCE)


# trigger current

def test_current_just_over_trigger():
    done = run_cli("--raw", case("ramp_trigger_over.bin"), "--ramp-end", RAMP_END)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["trigger_v"] == pytest.approx(5.999, abs=PRINTED_TOLERANCE)
    assert "trigger" not in done.stderr


def test_current_just_under_trigger():
    done = run_cli("--raw", case("ramp_trigger_under.bin"), "--ramp-end", RAMP_END)
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"gate_min_v", "on_ns"}
    notes = [line for line in done.stderr.splitlines() if "trigger" in line]
    assert notes == ["note: the current drawn from the rail never reaches 10 mA "
                     "(peak 9.9983 mA), so no trigger_v is given"]


def test_trigger_option_is_in_milliamperes():
    done = run_cli("--raw", case("ramp_trigger_under.bin"), "--ramp-end", RAMP_END,
                   "--trigger-ma", "5")
    assert figures(done.stdout)["trigger_v"] == pytest.approx(0.005 * 600.1, abs=PRINTED_TOLERANCE)


# least drive pick

@pytest.mark.parametrize("prefix, least", [("order_a", "order_a1"), ("order_b", "order_b2")])
def test_least_drive_in_both_orders(prefix, least):
    # one vector holds the least dip, the other falls through 0.7 V first
    result = measure(case("ramp_edges.txt"), RAMP_END, prefix=prefix)
    assert result.gate_vector == least
    assert result.gate_min_v == pytest.approx(1.1, abs=1e-9)
    assert result.gate_time == pytest.approx(5e-9, abs=1e-15)
    assert result.on_ns == pytest.approx(24.0, abs=1e-6)


def test_tie_goes_to_first_vector():
    # order_a1 and order_b2 are the same waveform
    result = measure(case("ramp_edges.txt"), RAMP_END, prefix="order_")
    assert (result.gate_vector, result.gate_min_v) == ("order_a1", pytest.approx(1.1, abs=1e-9))


# reading

def test_names_and_current_sign():
    waveforms = read_waveforms(case("ramp_hand_ascii.txt"))
    assert list(waveforms.drives) == ["gs_m1", "gs_m2", "gs_m3"]
    # 6 V on 6k plus 20 mA of clamp current at the end
    assert waveforms.drawn[-1] == pytest.approx(21e-3, rel=1e-9)
    assert waveforms.rail[-1] == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("rail, current, prefix", [
    ("V(IOVDD)", "I(VRAIL)", "GS_"),
    ("iovdd", "vrail#branch", "gs_"),
])
def test_names_in_other_spellings(rail, current, prefix):
    done = run_cli("--raw", case("ramp_hand_binary.bin"), "--ramp-end", RAMP_END,
                   "--rail", rail, "--current", current, "--prefix", prefix)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {name: pytest.approx(value, abs=PRINTED_TOLERANCE)
                                    for name, value in HAND.items()}


def test_binary_and_ascii_agree():
    binary = measure(case("ramp_hand_binary.bin"), RAMP_END)
    ascii_ = measure(case("ramp_hand_ascii.txt"), RAMP_END)
    for name in HAND:
        assert getattr(binary, name) == pytest.approx(getattr(ascii_, name), abs=1e-12), name


# failures of the command

EDGES = ["--raw", case("ramp_edges.txt"), "--ramp-end", RAMP_END, "--prefix", "start_"]


def with_option(option, value):
    args = list(EDGES)
    if option in args:
        del args[args.index(option):args.index(option) + 2]

    # argparse would take a value such as -1e-9 for an option, so it is joined
    return args + [f"{option}={value}"]


@pytest.mark.parametrize("args, message", [
    (with_option("--raw", case("ramp_no_such.txt")), "ramp_no_such.txt: no such file"),
    (with_option("--raw", case("ramp_edges_tb.cir")), "not an ngspice rawfile"),
    (with_option("--raw", case("ramp_bad_op.txt")),
     "no transient analysis in the rawfile (plots: Operating Point)"),
    (with_option("--rail", "v(vdd)"), "no rail vector v(vdd)"),
    (with_option("--current", "i(vdd)"), "no current vector i(vdd)"),
    (with_option("--prefix", "gate_"), "no drive vector named gate_*"),
    (with_option("--start", "6.5"), "the rail never reaches 6.5 V (highest 6 V)"),
    (with_option("--start", "-0.5"), "not below the start level -0.5 V"),
    (with_option("--ramp-end", "60e-9"), "ramp end 6e-08 s is outside the waveform (0 s to 5e-08 s)"),
    (with_option("--ramp-end", "-1e-9"), "ramp end -1e-09 s is outside the waveform"),
    (with_option("--ramp-end", "3.3e-9"), "ramp end 3.3e-09 s is not after the rail reaches 2 V"),
])
def test_command_fails_without_figure(args, message):
    done = run_cli(*args)
    assert done.returncode == 1
    assert figures(done.stdout) == {}
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith("error: ")
    assert message in done.stderr




def garbled(tmp_path, name, data):
    path = tmp_path / name
    if isinstance(data, bytes):
        path.write_bytes(data)
    else:
        path.write_text(data)
    return path


@pytest.mark.parametrize("make, message", [
    (lambda text, blob: edit_value(text, 20, 4, "nan"), "gs_m2 is nan at point 20"),
    (lambda text, blob: edit_value(text, 7, 2, "inf"), "i(vrail) is inf at point 7"),
    (lambda text, blob: edit_value(text, 12, 0, "1.0e-09"), "time does not increase at point 12"),
    (lambda text, blob: text[:len(text) * 2 // 3], "cannot read the rawfile"),
    (lambda text, blob: blob[:len(blob) - 100], "cannot read the rawfile"),
    (lambda text, blob: b"", "not an ngspice rawfile"),
])
def test_garbled_rawfile_fails(tmp_path, capsys, make, message):
    text = case("ramp_hand_ascii.txt").read_text()
    blob = case("ramp_hand_binary.bin").read_bytes()
    path = garbled(tmp_path, "ramp.raw", make(text, blob))
    assert main(["--raw", str(path), "--ramp-end", str(RAMP_END)]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert len(captured.err.splitlines()) == 1
    assert message in captured.err


def test_measure_raises_on_missing_vector():
    with pytest.raises(RampError, match=re.escape("no rail vector v(vpad)")):
        measure(case("ramp_hand_ascii.txt"), RAMP_END, rail="v(vpad)")


# real ngspice runs

STORED = {
    "ramp_hand_tb.cir": ["ramp_hand_binary.bin", "ramp_hand_ascii.txt"],
    "ramp_edges_tb.cir": ["ramp_edges.txt", "ramp_bad_op.txt"],
    "ramp_trigger_tb.cir": ["ramp_trigger_under.bin", "ramp_trigger_over.bin"],
}


def vector_values(path):
    raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    values = {}
    for plot in raw.plots:
        for name in plot.get_trace_names():
            values[plot.get_plot_name(), name] = np.asarray(plot.get_trace(name).data)
    return values


@pytest.mark.parametrize("deck", list(STORED))
def test_stored_rawfile_is_what_ngspice_writes(tmp_path, deck):
    run_ngspice(deck, tmp_path)
    for rawfile in STORED[deck]:
        fresh = vector_values(tmp_path / rawfile)
        stored = vector_values(case(rawfile))
        assert fresh.keys() == stored.keys(), rawfile
        for key, values in stored.items():
            assert fresh[key].shape == values.shape, (rawfile, key)
            # Currents are compared down to 1 pA only, which is the default abstol of ngspice.
            assert all(math.isclose(new, old, rel_tol=1e-9, abs_tol=1e-12)
                       for new, old in zip(fresh[key], values)), (rawfile, key)


@pytest.mark.parametrize("rawfile", ["ramp_hand_binary.bin", "ramp_hand_ascii.txt"])
def test_hand_calculation(tmp_path, rawfile):
    run_ngspice("ramp_hand_tb.cir", tmp_path)
    result = measure(tmp_path / rawfile, RAMP_END)
    for name, value in HAND.items():
        assert getattr(result, name) == pytest.approx(value, abs=HAND_TOLERANCE), name
    assert (result.gate_vector, result.on_bounded) == ("gs_m2", False)
    assert result.gate_time == pytest.approx(7e-9, abs=1e-15)

    done = run_cli("--raw", tmp_path / rawfile, "--ramp-end", RAMP_END)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {name: pytest.approx(value, abs=PRINTED_TOLERANCE)
                                    for name, value in HAND.items()}
    assert done.stderr.splitlines() == ["note: gate_min_v from gs_m2 at 7.0000 ns"]
