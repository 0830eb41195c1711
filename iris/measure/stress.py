"""Largest voltage across any terminal pair of the thin-oxide devices.

The deck's instances are expanded through the subcircuits of the netlist and
the deck down to the kit's devices, every thin-oxide one is rated from the
operating point, and the worst terminal pair is reported. A call that cannot be
followed ends the run, because a device that is not seen would make the figure
too low.
"""

import argparse
import re
import sys
from dataclasses import dataclass

from iris.spice import GROUND, SpiceError, read_circuit, read_operating_point

PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")

# port names and the terminals each port carries
MOS = {"d": ("d",), "g": ("g",), "s": ("s",), "b": ("b",)}
CLAMP = {"VDD": ("d",), "VSS": ("g", "s", "b")}

# The clamp cells hold one thin-oxide NMOS with gate, source and bulk on VSS,
# so they are rated as that device.
THIN_OXIDE = {
    "sg13_lv_nmos": MOS,
    "sg13_lv_pmos": MOS,
    "nmoscl_2": CLAMP,
    "nmoscl_4": CLAMP,
    "sg13g2_lv_nmos_psp": MOS,
    "sg13g2_lv_nmos_psp_rf": MOS,
    "sg13g2_lv_pmos_psp": MOS,
    "sg13g2_lv_pmos_psp_rf": MOS,
    "nmoscl_psp": MOS,
    "nmoscl_psp_rf": MOS,
}

# the kit's other subcircuits, leaves that are not rated
KIT_LEAVES = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic",
    "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "isolbox",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "schottky_nbl1",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "pnpmpa",
    "ntap1", "ptap1", "rhigh", "rparasitic", "rppd", "rsil",
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
})

DEFAULT_MODELS = tuple(THIN_OXIDE)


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


def _device(element, path, nets):
    ports = THIN_OXIDE.get(element.model, MOS)
    if len(nets) != len(ports):
        raise StressError(
            f"{element.card.where()}: {element.name} ({element.model}) has "
            f"{len(nets)} terminals, expected {len(ports)} ({' '.join(ports)})")
    terminals = {}
    for net, carried in zip(nets, ports.values()):
        for terminal in carried:
            terminals[terminal] = net
    return Device(path, element.model, terminals, element.card.where())


def flatten(deck, netlist, models=DEFAULT_MODELS, notes=None):
    """Devices of the watched models in the circuit that the deck and the
    netlist make together, with the net that ngspice names for each terminal."""
    models = {model.lower() for model in models}
    subckts = dict(deck.subckts)
    for name, subckt in netlist.subckts.items():
        if name in subckts and notes is not None:
            notes.append(f"{name} is defined in both files, the netlist's is used")
        subckts[name] = subckt
    globals_ = deck.globals | netlist.globals
    devices = []
    kit_devices = set()
    other_models = set()

    def walk(elements, prefix, ports, stack):
        for element in elements:
            letter = element.name[0]
            if letter not in "xmn":
                continue
            hier = f"{prefix}.{element.name}" if prefix else element.name
            nets = [_net(node, prefix, ports, globals_) for node in element.nodes]

            if element.model in models:
                devices.append(_device(element, hier, nets))
                continue
            if letter != "x":
                other_models.add(element.model)
                continue

            subckt = subckts.get(element.model)
            if subckt is None:
                if element.model in THIN_OXIDE or element.model in KIT_LEAVES:
                    kit_devices.add(element.model)
                    continue
                raise StressError(
                    f"{element.card.where()}: {element.name} calls subcircuit {element.model}, "
                    f"which is defined neither in the netlist nor in the deck and is not "
                    f"a device of the kit, so its devices cannot be rated")
            if element.model in stack:
                raise StressError(
                    f"{element.card.where()}: subcircuit {element.model} calls itself")
            if len(nets) != len(subckt.ports):
                raise StressError(
                    f"{element.card.where()}: {element.name} gives {len(nets)} nodes to "
                    f"{subckt.name}, which has {len(subckt.ports)} ports")
            walk(subckt.elements, hier, dict(zip(subckt.ports, nets)), stack + [element.model])

    # The netlist is included in the deck, so its elements outside any
    # .subckt are part of the top level too.
    walk(deck.elements, "", {}, [])
    walk(netlist.elements, "", {}, [])

    if kit_devices and notes is not None:
        notes.append("kit devices, not rated: " + ", ".join(sorted(kit_devices)))
    if other_models and notes is not None:
        notes.append("models of M and N cards, not rated: " + ", ".join(sorted(other_models)))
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


def measure(netlist, deck, raw, models=DEFAULT_MODELS, notes=None):
    """Worst terminal pair of the watched devices, from file paths."""
    try:
        netlist_circuit = read_circuit(netlist)
        deck_circuit = read_circuit(deck, title=True)
        voltages = read_operating_point(raw)
    except SpiceError as error:
        raise StressError(str(error)) from None
    devices = flatten(deck_circuit, netlist_circuit, models, notes)
    if not devices:
        watched = ("thin-oxide" if set(models) == set(DEFAULT_MODELS)
                   else ", ".join(models))
        raise StressError(f"no {watched} device under the instances of {deck}")
    return rate_devices(devices, voltages)


# command line

def measured(call, notes):
    """The result of call, or None once its error is printed; the notes go to stderr either way."""
    try:
        result = call()
    except StressError as error:
        result = None
        message = f"error: {error}"
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    if result is None:
        print(message, file=sys.stderr)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iris.measure.stress",
        description="Largest voltage across any terminal pair of the watched devices.")
    parser.add_argument("--netlist", required=True, help="extracted netlist, one .subckt per cell")
    parser.add_argument("--deck", required=True, help="ngspice testbench that instantiates the cells")
    parser.add_argument("--raw", required=True, help="ASCII rawfile written after op")
    parser.add_argument("--name", default="max_pair_v", help="figure name (default max_pair_v)")
    parser.add_argument("--models", nargs="+", default=list(DEFAULT_MODELS), metavar="MODEL",
                        help="device models to rate in place of the kit's thin-oxide devices")
    parser.add_argument("--all", action="store_true", help="also print every device's pairs")
    args = parser.parse_args(argv)

    if not re.fullmatch(r"[A-Za-z_][\w.]*", args.name):
        parser.error(f"figure name '{args.name}' is not a plain name")

    notes = []
    result = measured(lambda: measure(args.netlist, args.deck, args.raw, args.models, notes), notes)
    if result is None:
        return 1
    print(f"{args.name} = {result.volts:.6f}")
    print(f"worst pair: {result.device} {result.pair} {result.volts:.6f} V")
    rated = sorted({reading.device.model for reading in result.readings})
    print(f"rated: {len(result.readings)} devices of {' '.join(rated)}")
    if args.all:
        for reading in result.readings:
            cells = "  ".join(f"{pair} {reading.pairs[pair]:.6f}" for pair in PAIRS)
            print(f"device: {reading.device.name} {reading.device.model}  {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
