"""Paths into the IHP SG13G2 kit."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no IHP SG13G2 kit under {pdk_root}")
    return kit


def io_lef():
    return kit_root() / "libs.ref/sg13g2_io/lef/sg13g2_io.lef"


def tech_lef():
    return kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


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
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    return db.Library.library_by_name("SG13_dev")
