import os
import re
import subprocess
import sys
import tomllib

from iris import cells
from iris.kit import ROOT


def signoff_cells():
    with open(ROOT / "signoff" / "iris.toml", "rb") as handle:
        config = tomllib.load(handle)
    return config["library"]["cells"], [entry["name"] for entry in config.get("cell", [])]


def run(*command, env=None):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)


def test_registry_matches_signoff_config():
    listed, entries = signoff_cells()
    assert sorted(listed) == sorted(cells.names())
    assert sorted(entries) == sorted(cells.names())


def test_every_module_exports_name_pins_and_build():
    for module in cells.MODULES:
        assert module.NAME.startswith("iris_")
        assert module.__name__ == f"iris.cells.{module.NAME.removeprefix('iris_')}"
        assert callable(module.build)
        schematic = (ROOT / "cells" / f"{module.NAME}.spice").read_text()
        header = re.search(rf"^\.subckt\s+{module.NAME}\s+(.*)$", schematic, re.M | re.I)
        assert header, module.NAME
        assert sorted(header.group(1).split()) == sorted(module.PINS)


def test_list_prints_the_registry():
    done = run(sys.executable, "-m", "iris.build", "--list")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == cells.names()


def test_make_reads_the_registry():
    done = run("make", "-n", "-B", "gds")
    assert done.returncode == 0, done.stderr
    built = re.findall(r"-m iris\.build --out build/gds (\S+)", done.stdout)
    assert sorted(built) == sorted(cells.names())


def test_unknown_cell_is_refused(tmp_path):
    done = run(sys.executable, "-m", "iris.build", "--out", str(tmp_path), "iris_nokit_cell")
    assert done.returncode == 2
    assert "no generator for iris_nokit_cell" in done.stderr


def without_kit(tmp_path, **extra):
    env = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS")}
    env.update(extra)
    return env


def one_error_line(done):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0
    assert "Traceback" not in done.stderr, done.stderr
    return lines


def test_build_without_pdk_root_says_so(tmp_path):
    done = run(sys.executable, "-m", "iris.build", "--out", str(tmp_path), env=without_kit(tmp_path))
    assert one_error_line(done) == [
        "iris.build: error: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"]


def test_build_with_wrong_pdk_root_says_so(tmp_path):
    done = run(sys.executable, "-m", "iris.build", "--out", str(tmp_path),
               env=without_kit(tmp_path, PDK_ROOT=str(tmp_path / "nokit")))
    lines = one_error_line(done)
    assert len(lines) == 1 and "no IHP SG13G2 kit under" in lines[0]


def test_make_without_pdk_root_stops_with_one_line(tmp_path):
    done = run("make", "-B", "--no-print-directory", f"build/gds/{cells.names()[0]}.gds",
               env=without_kit(tmp_path))
    lines = one_error_line(done)
    assert "iris.build: error: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2" in lines


def test_builds_at_once_do_not_race_in_the_kit_library(tmp_path):
    # The kit's PCell library writes and deletes one preprocessed file in the temp folder on import.
    runs = [
        subprocess.Popen([sys.executable, "-m", "iris.build", "--out", str(tmp_path / str(index)), "iris_clamp_finger"],
                         cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        for index in range(4)
    ]
    for run in runs:
        out, err = run.communicate(timeout=300)
        assert run.returncode == 0, err
