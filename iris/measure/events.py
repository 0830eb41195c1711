"""Rail events of the lv clamp tile, each run on the extracted tile and read for overstress.

Every case is a deck in benches/ that is written under the corner's header, the extracted
netlist and a .save of every device terminal, and run with ngspice in a folder of its own.
The transient overstress measurement then reads every thin-oxide pair over the run. The
conduction window of a case is fixed by its stimulus: the recovery case's plateau and the
2 us after it, and the HBM discharge until the stack lets go, at most 2 us after the zap.
"""

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iris.kit import ROOT, KitError, corner, corner_header, kit_root
from iris.measure import transient_stress
from iris.measure.stress import StressError, flatten
from iris.measure.wells import flat_probes
from iris.spice import NgspiceError, RawfileError, SpiceError, read_circuit, read_vectors, run_ngspice

RATING_LEVEL = 1.32
DRIVE_ON = 0.7
HOLD_LIMIT = 2e-6
FIRE_MA = 1.0
SAVE_PER_LINE = 16

# The stack and the drivers that pull its gates up conduct on purpose in an event, so their gate
# pairs inside a window are reported, not judged. Bodies are tied to sources, so b names the source.
CONDUCTING = (
    "g=xdut.f",
    "g=xdut.d b=xdut.xf*mid1",
    "g=xdut.c b=xdut.xf*mid2",
    "g=xdut.xdet?b b=*iovdd",
    "g=xdut.xdet?a b=xdut.xdet?v",
    "g=xdut.xdet?e b=xdut.d",
)


class EventError(Exception):
    """A case could not be run or read."""


@dataclass
class Case:
    name: str
    deck: str
    powered: bool = True
    rated: bool = True
    temp: float = None
    rise: float = None
    window: tuple = None
    current: str = "i(vrail)"
    extra: list = field(default_factory=list)

    @property
    def label(self):
        return self.name if self.rise is None else f"{self.name}_{round(self.rise * 1e9)}ns"


CASES = [
    Case("recovery", "clamp_event_recovery.sp", window=(10e-9, 120e-9 + HOLD_LIMIT)),
    Case("hbm", "clamp_event_hbm.sp", powered=False, current=None, extra=["hbm"]),
    Case("hbm_ls", "clamp_event_hbm_ls.sp", powered=False, rated=False, current=None, extra=["hbm", "coil"]),
    Case("cold", "clamp_event_cold.sp", powered=False, temp=-40),
    Case("glitch", "clamp_event_glitch.sp"),
    Case("powerdown", "clamp_event_powerdown.sp"),
    Case("step", "clamp_event_step.sp"),
]

# fastest first, so the first that keeps the clamp off ends the search
POWERUPS = [Case("powerup", "clamp_event_powerup.sp", powered=False, rated=False, rise=rise)
            for rise in (100e-9, 700e-9, 1e-6)]

HBM_NETWORK = 1.5e3
HBM_TIMES = (10e-9, 50e-9, 100e-9)


# decks

def nodesets():
    """The steady bench's Newton start at thirds of the rail, with flat net names."""
    lines = (ROOT / "benches/clamp_steady.sp").read_text().splitlines()
    found = [flat_probes(line) for line in lines if line.startswith(".nodeset")]
    if not found:
        raise EventError("benches/clamp_steady.sp has no .nodeset line")
    return found


def fingers():
    from iris.cells import clamp_lv

    return clamp_lv.FINGER_COUNT


def drive_nodes():
    nodes = ["xdut.f", "xdut.d", "xdut.c"]
    for index in range(1, fingers() + 1):
        nodes += [f"xdut.xf{index}_mid1", f"xdut.xf{index}_mid2"]
    return nodes


def write_deck(case, header, netlist, folder, saved=()):
    source = ROOT / "benches" / case.deck
    title, _, body = source.read_text().partition("\n")
    if case.rise is not None:
        body, count = re.subn(r"^\.param rise=\S+", f".param rise={case.rise:.6g}", body, flags=re.M)
        if count != 1:
            raise EventError(f"{source.name} has no .param rise line")
    lines = [title, f".include {header}"]
    if case.temp is not None:
        lines.append(f".temp {case.temp}")
    lines.append(f".include {netlist}")
    if case.powered:
        lines += nodesets()
    nodes = list(saved)
    for start in range(0, len(nodes), SAVE_PER_LINE):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + SAVE_PER_LINE]))
    if case.current and saved:
        lines.append(f".save {case.current}")
    deck = folder / f"{case.label}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.replace(f"write {source.stem}.raw", f"write {case.label}.raw"))
    return deck


# waveforms

def least_drive(vectors):
    """Least gate-source voltage of any stack device at each point; the sources sit on iovss (0 V),
    mid1 and mid2."""
    drives = [vectors["xdut.f"]]
    for index in range(1, fingers() + 1):
        drives.append(vectors["xdut.d"] - vectors[f"xdut.xf{index}_mid1"])
        drives.append(vectors["xdut.c"] - vectors[f"xdut.xf{index}_mid2"])
    return np.min(np.vstack(drives), axis=0)


def release_time(time_points, drive, level=DRIVE_ON):
    """Last time the drive falls below level, interpolated; None if it never reached level, and
    the end of the run if it is still above there."""
    above = drive >= level
    if not above.any():
        return None
    if above[-1]:
        return float(time_points[-1])
    index = int(np.flatnonzero(above)[-1])
    t0, t1 = time_points[index], time_points[index + 1]
    v0, v1 = drive[index], drive[index + 1]
    return float(t0 + (v0 - level) / (v0 - v1) * (t1 - t0))


def hbm_reading(released, start, end):
    """Span and windows of the HBM case: the window runs from the zap until the stack lets go, at
    most 2 us, and the reading ends 2 us after the release. A stack that never conducts has no
    window, and one that never lets go is read to the end of the run."""
    if released is None or released <= start:
        return (start, end), []
    return (start, min(released + HOLD_LIMIT, end)), [(start, min(released, start + HOLD_LIMIT))]


def network_current(vectors):
    """Current through the HBM network's 1.5 kohm, which ends at the coil where there is one."""
    return (vectors["hbm"] - vectors.get("coil", vectors["iovdd"])) / HBM_NETWORK


def worst_of(outcomes, names=("gate_v", "ds_v")):
    """Largest of each figure over the rated cases, with the case that sets it; the first case
    wins a tie."""
    worst = {}
    for outcome in outcomes:
        if not outcome.case.rated:
            continue
        for name in names:
            value = outcome.figures[name]
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, outcome.case.name)
    return worst


def stays_off(outcome):
    """A power-up keeps the clamp off when the rail current never passes 1 mA."""
    return outcome.figures["peak_ma"] <= FIRE_MA


def at(time_points, values, instant):
    return float(np.interp(instant, time_points, values))


# one case

@dataclass
class Outcome:
    case: Case
    result: object
    figures: dict
    lines: list
    seconds: float
    points: int


def run_case(case, header, netlist, folder, kit, conducting=CONDUCTING):
    began = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    bare = write_deck(case, header, netlist, folder)
    terminals = transient_stress.terminal_nodes(bare, netlist)
    extra = [node for node in drive_nodes() + ["iovdd"] + case.extra if node not in terminals]
    deck = write_deck(case, header, netlist, folder, terminals + extra)
    run_ngspice(deck, kit)
    raw = folder / f"{case.label}.raw"

    wanted = ["v(iovdd)"] + [f"v({node})" for node in drive_nodes() + case.extra]
    if case.current:
        wanted.append(case.current)
    time_points, vectors = read_vectors(raw, wanted)
    vectors = {name[2:-1] if name.startswith("v(") else name: values for name, values in vectors.items()}
    drive = least_drive(vectors)
    released = release_time(time_points, drive)
    start, end = float(time_points[0]), float(time_points[-1])

    figures, lines = {}, []
    span, windows = (start, end), []
    if case.window:
        windows = [case.window]
    if case.name.startswith("hbm"):
        span, windows = hbm_reading(released, start, end)
        if released is None:
            lines.append(f"the stack never reached {DRIVE_ON} V of gate drive")
        else:
            figures["release_ns"] = released * 1e9
            figures["release_ma"] = at(time_points, network_current(vectors), released) * 1e3
        figures["rail_peak_v"] = float(vectors["iovdd"].max())
        for instant in HBM_TIMES:
            figures[f"rail_{round(instant * 1e9)}ns_v"] = at(time_points, vectors["iovdd"], instant)
        figures["rail_end_v"] = at(time_points, vectors["iovdd"], span[1])
        figures["end_us"] = span[1] * 1e6
    if case.current:
        drawn = -vectors[case.current] * 1e3
        figures["peak_ma"] = float(drawn.max())
    figures["drive_max_v"] = float(drive.max())

    result = transient_stress.measure_transient(
        netlist, deck, raw, span=span, windows=windows,
        conducting=conducting if windows else (), level=RATING_LEVEL)
    figures["gate_v"] = result.gate.volts
    figures["ds_v"] = result.other.volts
    figures["above_us"] = result.above_s * 1e6
    if result.window_gate is not None:
        figures["window_gate_v"] = result.window_gate.volts
    names = device_names(netlist, deck)
    lines += peak_lines(result, names)

    if windows and windows[-1][1] < span[1]:
        after = transient_stress.measure_transient(netlist, deck, raw, span=(windows[-1][1], span[1]),
                                                   level=RATING_LEVEL)
        figures["after_gate_v"] = after.gate.volts
        figures["after_ds_v"] = after.other.volts
        lines.append(f"after the window, largest gate pair: {describe(after.gate, names)}")
        lines.append(f"after the window, largest other pair: {describe(after.other, names)}")

    if case.rise is not None and released is not None and released < end:
        after = transient_stress.measure_transient(netlist, deck, raw, span=(released, end), level=RATING_LEVEL)
        figures["release_ns"] = released * 1e9
        figures["after_gate_v"] = after.gate.volts
        figures["after_ds_v"] = after.other.volts
        figures["after_above_us"] = after.above_s * 1e6

    return Outcome(case, result, figures, lines, time.monotonic() - began, result.points)


# naming

def base_net(net):
    """A net of the tile as both the schematic and the extraction can name it: pieces joined,
    instance path flattened, iovss for ground."""
    net = net.split("__")[0].removeprefix("xdut.").replace(".", "_")
    return "iovss" if net == "0" else net


def device_key(device):
    channel = tuple(sorted((base_net(device.nets["d"]), base_net(device.nets["s"]))))
    return device.model, base_net(device.nets["g"]), base_net(device.nets["b"]), channel


def device_names(netlist, deck):
    """Schematic names of the extracted devices, matched by model and by the nets of their gate,
    body and channel, for the peak lines; an unmatched device keeps its extracted name."""
    try:
        bench = read_circuit(deck, title=True)
        extracted = flatten(bench, read_circuit(netlist))
        reference = read_circuit(deck, title=True)
        for path in sorted((ROOT / "cells").glob("iris_clamp_*.spice")):
            reference.subckts.update(read_circuit(path).subckts)
        drawn = flatten(reference, type(reference)(reference.path))
    except (SpiceError, StressError):
        return {}
    known = {}
    for device in drawn:
        known.setdefault(device_key(device), device.name.removeprefix("xdut."))
    return {device.name: known.get(device_key(device)) for device in extracted}


def describe(peak, names):
    name = names.get(peak.device)
    device = f"{peak.device} ({name})" if name else peak.device
    return f"{device} {peak.pair} {peak.volts:.3f} V at {peak.time * 1e6:.4g} us"


def peak_lines(result, names):
    lines = [f"largest gate pair: {describe(result.gate, names)}",
             f"largest other pair: {describe(result.other, names)}"]
    if result.window_gate is not None:
        lines.append(f"largest gate pair of the conducting devices in the window: {describe(result.window_gate, names)}")
    if result.last_above is None:
        lines.append(f"no pair above {RATING_LEVEL} V outside the window")
    else:
        lines.append(f"last above {RATING_LEVEL} V at {result.last_above * 1e6:.4g} us"
                     + (", still above at the end of the reading" if result.ends_above else ""))
    return lines


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iris.measure.events", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, type=Path, help="extracted netlist of iris_clamp_lv")
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--header", type=Path, help="the corner's model header, as signoff writes it")
    where.add_argument("--corner", choices=("tt", "ss"), help="write the header of this corner of the locked limits")
    parser.add_argument("--out", required=True, type=Path, help="folder for the decks, logs and rawfiles")
    parser.add_argument("--case", action="append", choices=[case.name for case in CASES] + ["powerup"],
                        help="run only these cases (default: all)")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    try:
        kit = kit_root()
        if args.corner:
            out.mkdir(parents=True, exist_ok=True)
            header = out / "header.spice"
            header.write_text("\n".join(corner_header(kit, corner(args.corner))) + "\n")
        else:
            header = args.header.resolve()
    except (KitError, OSError) as error:
        print(f"iris.measure.events: error: {error}", file=sys.stderr)
        return 1
    netlist = args.netlist.resolve()
    chosen = args.case or [case.name for case in CASES] + ["powerup"]

    outcomes = []
    for case in [case for case in CASES if case.name in chosen]:
        outcome = run_or_fail(case, header, netlist, out, kit)
        if outcome is None:
            return 1
        report(outcome)
        outcomes.append(outcome)

    if "powerup" in chosen:
        fastest = None
        for case in POWERUPS:
            outcome = run_or_fail(case, header, netlist, out, kit)
            if outcome is None:
                return 1
            report(outcome)
            if stays_off(outcome):
                fastest = case.rise
                break
        if fastest is None:
            print(f"powerup: every ramp of {', '.join(f'{round(c.rise * 1e9)} ns' for c in POWERUPS)} "
                  f"draws more than {FIRE_MA} mA")
        else:
            print(f"powerup_fastest_ns = {fastest * 1e9:.0f}")

    for name, (value, case) in worst_of(outcomes).items():
        print(f"{name} = {value:.6f}")
        print(f"{name} is set by the {case} case")
    return 0


def run_or_fail(case, header, netlist, out, kit):
    try:
        return run_case(case, header, netlist, out / case.label, kit)
    except (EventError, NgspiceError, RawfileError, SpiceError, StressError, OSError) as error:
        print(f"iris.measure.events: error: {case.label}: {error}", file=sys.stderr)
        return None


def report(outcome):
    label = outcome.case.label
    for name, value in outcome.figures.items():
        print(f"{label}_{name} = {value:.6g}")
    for line in outcome.lines:
        print(f"{label}: {line}")
    print(f"{label}: {outcome.result.devices} devices, {outcome.points} points, {outcome.seconds:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
