"""Paths into the IHP SG13G2 kit, and the corners of the locked limits."""

import os
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/iris.limits.toml"


class KitError(Exception):
    """The kit, or a tool that reads it, is not where it must be."""


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no IHP SG13G2 kit under {pdk_root} (PDK_ROOT must name the folder that holds ihp-sg13g2)")
    return kit


def corner(name):
    """One [[corner]] table of the locked limits."""
    with LIMITS.open("rb") as file:
        corners = tomllib.load(file).get("corner", [])
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise KitError(f"{LIMITS.name} has no corner {name}")


def corner_header(kit, entry):
    """Deck lines that set a corner as signoff's own decks do: model sections, seed, temperature, parameters."""
    models = kit / "libs.tech/ngspice/models"
    process = entry["process"]
    sections = [
        ("MOSlv", f"mos_{process}"),
        ("MOShv", f"mos_{process}"),
        ("RES", f"res_{entry['res']}"),
        ("CAP", f"cap_{entry['cap']}"),
        ("HBT", f"hbt_{entry.get('hbt', 'typ')}"),
        ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}"),
    ]
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections]
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    lines += [".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return lines


def io_lef():
    return kit_root() / "libs.ref/sg13g2_io/lef/sg13g2_io.lef"


def tech_lef():
    return kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def relative(path):
    """A path as it may stand in a committed file: from the repository root, or its bare name outside it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def load_device_library():
    """Register the kit's SG13_dev PCell library with klayout.db."""
    import klayout.db as db

    if "SG13_dev" in db.Library.library_names():
        return db.Library.library_by_name("SG13_dev")
    klayout_dir = kit_root() / "libs.tech/klayout"
    for place in ("python", "python/pycell4klayout-api/source/python"):
        path = str(klayout_dir / place)
        if path not in sys.path:
            sys.path.append(path)
    # The kit's library writes a preprocessed module into the temp folder and deletes it after
    # the import, so two builds at once race on one file. Each import gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="iris-kit-") as folder:
        shared, tempfile.tempdir = tempfile.tempdir, folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared

    return db.Library.library_by_name("SG13_dev")
