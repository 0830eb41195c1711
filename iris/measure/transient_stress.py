"""Largest voltage across the terminal pairs of the thin-oxide devices over a transient.

Every device that the steady measurement finds is rated at every point of a time span in a
transient rawfile, and we report the largest gate pair and the largest other pair with the
device and the instant. During conduction windows the gate pairs of the devices that are meant
to be driven hard (selected by their nets) are reported apart and not judged. Waveforms are
linear between the points ngspice wrote, so each region is read at its samples and at its
interpolated edges, and the time above the level is taken from the envelope of all pairs.
"""

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass

import numpy as np

from iris.measure import finite_number
from iris.measure.stress import DEFAULT_MODELS, PAIRS, StressError, flatten, measured
from iris.spice import GROUND, RawfileError, SpiceError, match_vectors, plot_vectors, read_circuit, transient_plot

GATE_PAIRS = tuple(pair for pair in PAIRS if pair[0] == "g")
OTHER_PAIRS = tuple(pair for pair in PAIRS if pair[0] != "g")
TERMINALS = "dgsb"

# span and window edges may miss the rawfile's first or last point by this much of its time scale
TIME_SLACK = 1e-9


@dataclass
class Peak:
    volts: float
    device: str
    pair: str
    time: float


@dataclass
class TransientResult:
    gate: Peak
    other: Peak
    window_gate: Peak | None
    above_s: float
    last_above: float | None
    ends_above: bool
    devices: int
    points: int


@dataclass(frozen=True)
class Selector:
    text: str
    clauses: tuple

    def matches(self, device):
        return all(fnmatch.fnmatchcase(base_net(device.nets[terminal]), pattern)
                   for terminal, pattern in self.clauses)


def base_net(node):
    """A node without the piece suffix that the extractor adds (xdut.f__label41xt15 is xdut.f)."""
    return node.split("__", 1)[0].lower()


def parse_selector(text):
    """A conducting-device selector such as 'g=xdut.f d=xdut.xf*_mid2'."""
    clauses = []
    for clause in text.split():
        terminal, equals, pattern = clause.partition("=")
        if not equals:
            raise StressError(f"selector '{text}': clause '{clause}' is not TERMINAL=PATTERN")
        if terminal.lower() not in TERMINALS:
            raise StressError(f"selector '{text}': unknown terminal '{terminal}', expected d, g, s or b")
        if not pattern:
            raise StressError(f"selector '{text}': clause '{clause}' has an empty pattern")
        clauses.append((terminal.lower(), pattern.lower()))
    if not clauses:
        raise StressError("empty selector, expected TERMINAL=PATTERN clauses")
    return Selector(text.strip(), tuple(clauses))


# devices and nodes

def _devices(netlist, deck, models, notes):
    try:
        netlist_circuit = read_circuit(netlist)
        deck_circuit = read_circuit(deck, title=True)
    except SpiceError as error:
        raise StressError(str(error)) from None
    devices = flatten(deck_circuit, netlist_circuit, models, notes)
    if not devices:
        watched = "thin-oxide" if set(models) == set(DEFAULT_MODELS) else ", ".join(models)
        raise StressError(f"no {watched} device under the instances of {deck}")
    return devices


def _nodes(devices):
    return sorted({net for device in devices for net in device.nets.values() if net != GROUND})


def terminal_nodes(deck, netlist, models=DEFAULT_MODELS, notes=None):
    """Nodes that the rawfile must hold for the transient reading, ground left out."""
    return _nodes(_devices(netlist, deck, models, notes))


def _conducting(devices, selectors):
    chosen = np.zeros(len(devices), dtype=bool)
    for selector in selectors:
        hits = np.array([selector.matches(device) for device in devices])
        if not hits.any():
            raise StressError(f"selector '{selector.text}' matches no device")
        chosen |= hits
    return chosen


def _read(raw, devices, nodes):
    try:
        plot = transient_plot(raw)
        _, missing = match_vectors(plot.get_trace_names(), nodes)
        if missing:
            lacking = set(missing)
            device, terminal, net = next((device, terminal, net) for device in devices
                                         for terminal, net in device.nets.items() if net in lacking)
            more = f", one of {len(missing)} missing nodes" if len(missing) > 1 else ""
            raise StressError(f"{raw}: no vector for node {net} (terminal {terminal} of {device.name}, "
                              f"{device.where}){more}")
        time, vectors = plot_vectors(raw, plot, nodes)
    except RawfileError as error:
        raise StressError(str(error)) from None
    if time.size < 2:
        raise StressError(f"{raw}: the transient plot has fewer than two points")
    return time, np.array([vectors[node] for node in nodes])


# regions

def _region(time, region, what):
    start, end = region
    start = time[0] if start is None else float(start)
    end = time[-1] if end is None else float(end)
    if not start < end:
        raise StressError(f"{what} {start:.6g} to {end:.6g} s does not start before it ends")

    slack = TIME_SLACK * max(abs(time[0]), abs(time[-1]), time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack:
        raise StressError(f"{what} {start:.6g} to {end:.6g} s is not covered by the rawfile, "
                          f"which runs from {time[0]:.6g} to {time[-1]:.6g} s")
    return max(start, time[0]), min(end, time[-1]), slack


def _at(time, values, instants):
    """Node values at the given instants, linear between the points."""
    left = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
    fraction = (instants - time[left]) / (time[left + 1] - time[left])
    return values[:, left] + (values[:, left + 1] - values[:, left]) * fraction


def _above(grid, envelope, outside_step, outside_point, level):
    """Time above level over the outside steps of the grid, and the last outside instant above it."""
    start, end = envelope[:-1], envelope[1:]
    length = np.diff(grid)
    with np.errstate(divide="ignore", invalid="ignore"):
        rising = length * (end - level) / (end - start)
        falling = length * (start - level) / (start - end)
    share = np.where((start > level) & (end > level), length,
                     np.where(end > level, rising, np.where(start > level, falling, 0.0)))
    above = float(share[outside_step].sum())

    fall = outside_step & (start > level) & (end <= level)
    last = np.concatenate([grid[outside_point & (envelope > level)], grid[:-1][fall] + falling[fall]])
    return above, (float(last.max()) if last.size else None)


# rating

class _Pairs:
    def __init__(self, devices, nodes, values):
        row = {node: index for index, node in enumerate(nodes)}
        ground = len(nodes)
        self.values = np.vstack([values, np.zeros((1, values.shape[1]))])
        self.rows = {terminal: np.array([row.get(device.nets[terminal], ground) for device in devices])
                     for terminal in TERMINALS}
        self.cache = {}

    def volts(self, pair):
        if pair not in self.cache:
            self.cache[pair] = np.abs(self.values[self.rows[pair[0]]] - self.values[self.rows[pair[1]]])
        return self.cache[pair]


def _peak(devices, pairs, grid, table, mask):
    """Largest masked pair; ties go to the first device, then the first pair, then the earliest point."""
    maxima = np.column_stack([np.where(mask, table.volts(pair), -np.inf).max(axis=1) for pair in pairs])
    top = maxima.max()
    device = int(np.flatnonzero((maxima == top).any(axis=1))[0])
    column = int(np.flatnonzero(maxima[device] == top)[0])
    row = np.where(np.broadcast_to(mask, (len(devices), grid.size))[device],
                   table.volts(pairs[column])[device], -np.inf)
    point = int(np.flatnonzero(row == top)[0])
    return Peak(float(top), devices[device].name, pairs[column], float(grid[point]))


def measure_transient(netlist, deck, raw, span=None, windows=(), conducting=(), level=1.32,
                      models=DEFAULT_MODELS, notes=None):
    """Worst gate pair and worst other pair of the watched devices over a span of a transient.

    span is (start, end) in seconds, either end None for the rawfile's own, or None for the whole
    rawfile. windows are (start, end) conduction windows inside the span. conducting holds
    selectors (text or parsed) of the devices whose gate pairs are not judged inside the windows.
    """
    selectors = [parse_selector(text) if isinstance(text, str) else text for text in conducting]
    devices = _devices(netlist, deck, models, notes)
    chosen = _conducting(devices, selectors)
    nodes = _nodes(devices)
    time, values = _read(raw, devices, nodes)

    # span and windows
    start, end, slack = _region(time, span or (None, None), "span")
    edges = [start, end]
    bounds = []
    for window in windows:
        low, high, _ = _region(time, window, "window")
        if low < start - slack or high > end + slack:
            raise StressError(f"window {low:.6g} to {high:.6g} s is not inside the span "
                              f"{start:.6g} to {end:.6g} s")
        low, high = max(low, start), min(high, end)
        bounds.append((low, high))
        edges += [low, high]

    # samples of the span and the interpolated edges, in time order
    inside = (time >= start) & (time <= end)
    instants = np.unique(edges)
    grid = np.concatenate([time[inside], instants])
    order = np.argsort(grid, kind="stable")
    grid = grid[order]
    table = _Pairs(devices, nodes, np.hstack([values[:, inside], _at(time, values, instants)])[:, order])

    middle = (grid[:-1] + grid[1:]) / 2
    in_window = np.zeros(grid.size, dtype=bool)
    interior = np.zeros(grid.size, dtype=bool)
    step_inside = np.zeros(middle.size, dtype=bool)
    for low, high in bounds:
        in_window |= (grid >= low) & (grid <= high)
        interior |= (grid > low) & (grid < high)
        step_inside |= (middle > low) & (middle < high)

    # peaks
    judged = ~chosen[:, None] | ~interior[None, :]
    gate = _peak(devices, GATE_PAIRS, grid, table, judged)
    other = _peak(devices, OTHER_PAIRS, grid, table, np.ones((1, 1), dtype=bool))
    window_gate = None
    if bounds and chosen.any():
        window_gate = _peak(devices, GATE_PAIRS, grid, table, chosen[:, None] & in_window[None, :])

    # time above on the envelope, outside the windows
    envelope = np.max([table.volts(pair).max(axis=0) for pair in PAIRS], axis=0)
    above, last_above = _above(grid, envelope, ~step_inside, ~interior, level)

    return TransientResult(
        gate=gate, other=other, window_gate=window_gate, above_s=above, last_above=last_above,
        ends_above=bool(envelope[-1] > level), devices=len(devices), points=int(inside.sum()))


# command line

def _seconds(value):
    return f"{value:.6g} s"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iris.measure.transient_stress",
        description="Largest voltage across any terminal pair of the thin-oxide devices over a transient.")
    parser.add_argument("--netlist", required=True, help="extracted netlist, one .subckt per cell")
    parser.add_argument("--deck", required=True, help="ngspice testbench that instantiates the cells")
    parser.add_argument("--raw", required=True, help="rawfile with a transient plot, binary or ASCII")
    parser.add_argument("--from", dest="start", type=finite_number, metavar="S",
                        help="start of the span in seconds (default the first point)")
    parser.add_argument("--to", dest="end", type=finite_number, metavar="S",
                        help="end of the span in seconds (default the last point)")
    parser.add_argument("--window", nargs=2, type=finite_number, action="append", default=[],
                        metavar=("START", "END"), help="conduction window in seconds, may be repeated")
    parser.add_argument("--conducting", action="append", default=[], metavar="SELECTOR",
                        help="devices whose gate pairs are not judged inside the windows, "
                             "as TERMINAL=PATTERN clauses on base nets, may be repeated")
    parser.add_argument("--level", type=finite_number, default=1.32,
                        help="level for the time above, in volts (default 1.32)")
    parser.add_argument("--name", metavar="PREFIX", help="prefix of the figure names")
    args = parser.parse_args(argv)

    if args.name is not None and not re.fullmatch(r"[A-Za-z_][\w.]*", args.name):
        parser.error(f"figure prefix '{args.name}' is not a plain name")
    prefix = f"{args.name}_" if args.name else ""
    span = None if args.start is None and args.end is None else (args.start, args.end)

    notes = []
    result = measured(lambda: measure_transient(args.netlist, args.deck, args.raw, span, args.window,
                                                args.conducting, args.level, notes=notes), notes)
    if result is None:
        return 1
    print(f"{prefix}gate_v = {result.gate.volts:.6f}")
    print(f"{prefix}other_v = {result.other.volts:.6f}")
    if result.window_gate:
        print(f"{prefix}window_gate_v = {result.window_gate.volts:.6f}")
    print(f"{prefix}above_us = {result.above_s * 1e6:.6f}")

    peaks = [("gate pair", result.gate), ("other pair", result.other), ("window gate pair", result.window_gate)]
    for label, peak in peaks:
        if peak:
            print(f"{label}: {peak.device} {peak.pair} {peak.volts:.6f} V at {_seconds(peak.time)}")
    if result.last_above is None:
        print(f"never above {args.level:g} V")
    else:
        print(f"last above {args.level:g} V: {_seconds(result.last_above)}")
    if result.ends_above:
        print(f"still above {args.level:g} V at the end of the span")
    print(f"rated: {result.devices} devices, {result.points} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
