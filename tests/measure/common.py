"""Helpers shared by the tests of our measurement commands."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from iris.kit import ROOT

CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def case(name):
    return CASES / name


def run_module(module, *args):
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def edit_value(text, point, column, value):
    """An ASCII rawfile with one value replaced, column 0 being time."""
    head, marker, body = text.partition("Values:\n")
    count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE).group(1))
    lines = body.split("\n")
    filled = [index for index, line in enumerate(lines) if line.strip()]
    target = filled[point * count + column]
    fields = lines[target].split("\t")
    fields[-1] = value
    lines[target] = "\t".join(fields)
    return head + marker + "\n".join(lines)


def ngspice_in(folder, deck_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the simulation cannot run")

    # The decks need no kit, so an empty .spiceinit keeps a user's own out.
    (folder / ".spiceinit").write_text("")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def run_kit_deck(deck, files, folder):
    """Copy the named cases into folder and run deck there beside the kit's .spiceinit."""
    from iris import kit, spice

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the simulation cannot run")
    for name in files:
        shutil.copy(case(name), folder / name)
    try:
        spice.run_ngspice(folder / deck, kit.kit_root(), timeout=120)
    except spice.NgspiceError as error:
        pytest.fail(str(error))
