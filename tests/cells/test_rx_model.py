"""The receiver's Verilog model against the extracted cell where the pair is not complementary."""

import re
import shutil
import subprocess

import pytest

from iris.kit import ROOT, corner, corner_header, kit_root
from iris.spice import NgspiceError, bench_deck, run_ngspice
from tests.measure.common import case, figures

MODELS = [ROOT / "cells" / "iris_rx.v", ROOT / "cells" / "iris_tx.v"]
NETLIST = ROOT / "build" / "extracted" / "iris_rx.spice"
RX_LINE = re.compile(r"^rx PADP=(\S) PADN=(\S) Y=(\S)$")
LANE_LINE = re.compile(r"^lane EN=(\S) A=(\S) Y=(\S)$")

# as the sign-off's logic check reads an output, within 10% of a rail
RAIL_SHARE = 0.1


def simulate_models(folder):
    """Every line the model testbench displays, as (kind, first input, second input, Y)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the Verilog models cannot run")

    image = folder / "rx_model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2005", "-o", str(image), str(case("rx_model_tb.v")), *map(str, MODELS)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr

    found = []
    for line in done.stdout.splitlines():
        for kind, pattern in (("rx", RX_LINE), ("lane", LANE_LINE)):
            match = pattern.match(line)
            if match:
                found.append((kind, *match.groups()))
    return found


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    found = simulate_models(tmp_path_factory.mktemp("rx_model"))
    assert [entry[:3] for entry in found] == [
        ("rx", "0", "0"), ("rx", "0", "1"), ("rx", "1", "0"), ("rx", "1", "1"),
        ("lane", "0", "0"), ("lane", "0", "1"), ("lane", "1", "0"), ("lane", "1", "1")], found
    return {entry[:3]: entry[3] for entry in found}


@pytest.mark.parametrize("padp, padn", [("1", "0"), ("0", "1")])
def test_model_follows_padp_on_a_complementary_pair(models, padp, padn):
    assert models[("rx", padp, padn)] == padp


# The transistors decide equal inputs by their own offset, which mismatch moves either way.
@pytest.mark.parametrize("level", ["1", "0"])
def test_model_leaves_equal_inputs_undefined(models, level):
    assert models[("rx", level, level)] == "x"


def test_released_driver_leaves_the_receiver_undefined(models):
    assert models[("lane", "0", "0")] == models[("lane", "0", "1")] == "x"


@pytest.mark.parametrize("data", ["0", "1"])
def test_enabled_driver_reaches_the_receiver(models, data):
    assert models[("lane", "1", data)] == data


def read_level(volts, vdd):
    if volts > (1 - RAIL_SHARE) * vdd:
        return "1"
    if volts < RAIL_SHARE * vdd:
        return "0"
    return None


@pytest.fixture(scope="module", params=["tt", "ss"])
def extracted_equal(request, tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; make extracted writes it")
    kit = kit_root()
    entry = corner(request.param)
    lines = corner_header(kit, entry)
    lines.append(f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    folder = tmp_path_factory.mktemp(f"rx_equal_{request.param}")
    deck = bench_deck(case("rx_equal_tb.cir"), folder, lines, NETLIST)
    try:
        found = figures(run_ngspice(deck, kit, timeout=120))
    except NgspiceError as error:
        pytest.fail(str(error))
    names = ("y_from_p_before", "y_from_p", "y_from_n_before", "y_from_n")
    missing = [name for name in names if name not in found]
    assert not missing, f"rx_equal printed no {', '.join(missing)}"
    return request.param, entry["vdd"], found


def test_extracted_equal_inputs_against_the_model(models, extracted_equal, capsys):
    corner_name, vdd, found = extracted_equal
    with capsys.disabled():
        print(f"\niris_rx extracted at {corner_name}, both legs at vdd: Y = {found['y_from_p']:.4f} V "
              f"stepped from PADP high, {found['y_from_n']:.4f} V from PADN high")

    # the complementary states before the step show the deck's sense
    assert read_level(found["y_from_p_before"], vdd) == "1"
    assert read_level(found["y_from_n_before"], vdd) == "0"

    # a model that gives a level for equal inputs must be the level the transistors hold
    claimed = models[("rx", "1", "1")]
    if claimed != "x":
        assert read_level(found["y_from_p"], vdd) == read_level(found["y_from_n"], vdd) == claimed
