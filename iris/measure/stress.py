"""Largest voltage across any terminal pair of the thin-oxide devices."""

import argparse
import re
import sys
from dataclasses import dataclass

from iris.spice import GROUND, SpiceError, read_circuit, read_operating_point

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")


class StressError(Exception):
    """The measurement cannot be made from the given inputs."""


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    where: str


@dataclass
class Reading:
    device: Device
    pairs: dict

    @property
    def worst(self):
        pair = max(PAIRS, key=lambda key: self.pairs[key])
        return pair, self.pairs[pair]


@dataclass
class Result:
    device: str
    pair: str
    volts: float
    readings: list


# flattening

def _net(node, prefix, ports, globals_):
    if node in ("0", "gnd"):
        return GROUND
    if node in ports:
        return ports[node]
    if not prefix or node in globals_:
        return node
    return f"{prefix}.{node}"


def flatten(deck, netlist, models=LV_MODELS, notes=None):
    """Devices of the watched models under the deck's top level, with the
    net that ngspice names for each terminal."""
    models = {model.lower() for model in models}
    subckts = dict(deck.subckts)
    for name, subckt in netlist.subckts.items():
        if name in subckts and notes is not None:
            notes.append(f"{name} is defined in both files, the netlist's is used")
        subckts[name] = subckt
    globals_ = deck.globals | netlist.globals
    devices = []
    unknown = set()

    def walk(elements, prefix, ports, stack):
        for element in elements:
            letter = element.name[0]
            if letter not in "xm":
                continue
            hier = f"{prefix}.{element.name}" if prefix else element.name
            nets = [_net(node, prefix, ports, globals_) for node in element.nodes]

            if element.model in models:
                if len(nets) != len(TERMINALS):
                    raise StressError(
                        f"{element.card.where()}: {element.name} ({element.model}) has "
                        f"{len(nets)} terminals, expected 4 (d g s b)")
                devices.append(
                    Device(hier, element.model, dict(zip(TERMINALS, nets)), element.card.where()))
                continue
            if letter == "m":
                continue

            subckt = subckts.get(element.model)
            if subckt is None:
                unknown.add(element.model)
                continue
            if element.model in stack:
                raise StressError(
                    f"{element.card.where()}: subcircuit {element.model} calls itself")
            if len(nets) != len(subckt.ports):
                raise StressError(
                    f"{element.card.where()}: {element.name} gives {len(nets)} nodes to "
                    f"{subckt.name}, which has {len(subckt.ports)} ports")
            walk(subckt.elements, hier, dict(zip(subckt.ports, nets)), stack + [element.model])

    walk(deck.elements, "", {}, [])
    loose = [element.name for element in netlist.elements if element.model in models]
    if loose and notes is not None:
        notes.append(f"outside any .subckt in {netlist.path}, not rated: {', '.join(loose)}")
    if unknown and notes is not None:
        notes.append("not defined here, taken as leaves: " + ", ".join(sorted(unknown)))
    return devices


# rating

def rate_devices(devices, voltages):
    """Absolute voltage of each terminal pair of each device."""
    if not devices:
        raise StressError("no device of a watched model was found")
    readings = []
    for device in devices:
        volts = {}
        for terminal, net in device.nets.items():
            if net == GROUND:
                volts[terminal] = 0.0
            elif net in voltages:
                volts[terminal] = voltages[net]
            else:
                raise StressError(
                    f"{device.where}: no voltage for node {net} "
                    f"(terminal {terminal} of {device.name}) in the rawfile")
        pairs = {pair: abs(volts[pair[0]] - volts[pair[1]]) for pair in PAIRS}
        readings.append(Reading(device, pairs))

    # first device and first pair win a tie, so the answer does not move between runs
    best = None
    for reading in readings:
        pair, volts = reading.worst
        if best is None or volts > best.volts:
            best = Result(reading.device.name, pair, volts, readings)
    return best


def measure(netlist, deck, raw, models=LV_MODELS, notes=None):
    """Worst terminal pair of the watched devices, from file paths."""
    try:
        netlist_circuit = read_circuit(netlist)
        deck_circuit = read_circuit(deck, title=True)
        voltages = read_operating_point(raw)
    except SpiceError as error:
        raise StressError(str(error)) from None
    devices = flatten(deck_circuit, netlist_circuit, models, notes)
    if not devices:
        raise StressError(
            f"no {', '.join(models)} device under the instances of {deck}")
    return rate_devices(devices, voltages)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iris.measure.stress",
        description="Largest voltage across any terminal pair of the watched devices.")
    parser.add_argument("--netlist", required=True, help="extracted netlist, one .subckt per cell")
    parser.add_argument("--deck", required=True, help="ngspice testbench that instantiates the cells")
    parser.add_argument("--raw", required=True, help="ASCII rawfile written after op")
    parser.add_argument("--name", default="max_pair_v", help="figure name (default max_pair_v)")
    parser.add_argument("--models", nargs="+", default=list(LV_MODELS), metavar="MODEL",
                        help="device models to rate (default: sg13_lv_nmos sg13_lv_pmos)")
    parser.add_argument("--all", action="store_true", help="also print every device's pairs")
    args = parser.parse_args(argv)

    if not re.fullmatch(r"[A-Za-z_][\w.]*", args.name):
        parser.error(f"figure name '{args.name}' is not a plain name")

    notes = []
    try:
        result = measure(args.netlist, args.deck, args.raw, args.models, notes)
    except StressError as error:
        for note in notes:
            print(f"note: {note}", file=sys.stderr)
        print(f"error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    print(f"{args.name} = {result.volts:.6f}")
    print(f"worst pair: {result.device} {result.pair} {result.volts:.6f} V")
    print(f"rated: {len(result.readings)} devices of {' '.join(args.models)}")
    if args.all:
        for reading in result.readings:
            cells = "  ".join(f"{pair} {reading.pairs[pair]:.6f}" for pair in PAIRS)
            print(f"device: {reading.device.name} {reading.device.model}  {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
