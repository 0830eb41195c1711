"""Benches of the kit's own power clamp (sg13g2_IOPadIOVdd), a reference for iris_clamp_lv.

Each kit_clamp deck in benches/ is written to the output folder under a header for one corner
of the locked limits: the kit's model sections, the kit's I/O netlist, temperature, vdd and the
corner's parameters. ngspice runs it there beside a copy of the kit's .spiceinit. The ramp's
figures come from iris.measure.ramp when that module is present, and from the deck otherwise.
"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from iris import kit as kit_paths
from iris.kit import ROOT, KitError, kit_root
from iris.spice import NgspiceError, bench_deck, run_ngspice

BENCHES = {
    "kit_clamp_steady": ("leak_na", "ngate_v"),
    "kit_clamp_ramp": ("gate_min_v", "on_ns", "trigger_v"),
    "kit_clamp_powerup": ("peak_ma",),
    "kit_clamp_recovery": ("gate_max_v", "gate_end_v", "peak_ma", "inv_n_gate_max_v", "inv_p_gate_max_v"),
    "kit_clamp_hbm": ("rail_10ns_v", "rail_50ns_v", "rail_100ns_v", "release_ns", "rail_end_v", "gate_max_v"),
}

RAMP_END = "10e-9"

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I | re.M)


class RunError(Exception):
    """A bench did not run to its end or did not print its figures."""


def corner(name):
    try:
        return kit_paths.corner(name)
    except KitError as error:
        raise RunError(str(error)) from None


def header(kit, entry):
    return [*kit_paths.corner_header(kit, entry), f".include {kit}/libs.ref/sg13g2_io/spice/sg13g2_io.spi"]


def figures(text, names, source):
    found = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def ramp_tool(raw):
    result = subprocess.run([sys.executable, "-m", "iris.measure.ramp", "--raw", str(raw), "--ramp-end", RAMP_END],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iris.measure.ramp ended with code {result.returncode}: {result.stderr.strip()}")
    notes = [line.strip() for line in result.stderr.splitlines() if line.strip()]
    return figures(result.stdout, BENCHES["kit_clamp_ramp"], "iris.measure.ramp"), notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iris.measure.kit_clamp",
        description="Run the benches of the kit's power clamp sg13g2_IOPadIOVdd at one corner.")
    parser.add_argument("--corner", required=True, choices=("tt", "ss"))
    parser.add_argument("--out", required=True, type=Path, help="folder for the decks, logs and rawfiles")
    args = parser.parse_args(argv)

    try:
        kit = kit_root()
        entry = corner(args.corner)
    except (KitError, RunError) as error:
        print(f"iris.measure.kit_clamp: error: {error}", file=sys.stderr)
        return 1

    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    lines = header(kit, entry)
    failed = False
    for bench, names in BENCHES.items():
        start = time.monotonic()
        try:
            log = run_ngspice(bench_deck(ROOT / "benches" / f"{bench}.sp", folder, lines), kit)
            found = figures(log, names, bench)
            notes = [line.strip() for line in log.splitlines() if line.startswith("note:")]
            if bench == "kit_clamp_ramp":
                for name, value in found.items():
                    print(f"{bench}.deck_{name} = {value:.6g}")
                found, notes = ramp_tool(folder / "ramp.raw")
        except (RunError, NgspiceError) as error:
            print(f"iris.measure.kit_clamp: error: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in found.items():
            print(f"{bench}.{name} = {value:.6g}")
        for note in notes:
            print(f"{bench}: {note}")
        print(f"{bench}: {args.corner}, {time.monotonic() - start:.1f} s")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
