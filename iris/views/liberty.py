"""Liberty characteriser: ngspice on a cell's netlist at one corner of the locked limits.

Each cell of CELLS is simulated in its own fixture, with ideal ramps on its inputs and sources on
its supplies, over a grid of input slews and output loads. A delay runs from the input's 50% point
to the middle of the output's own swing (its two settled levels in that run), and a slew is timed
by the library's slew thresholds of that same swing. A run whose outputs have not settled at the
end of its window is run again with a longer one, and every table entry is the slowest side state
that the arc's `when` allows. The two pins of a complementary pair ramp together in opposite
directions, and each pin has its own arcs and capacitance.
"""

import ast
import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iris.kit import corner_header
from iris.spice import read_circuit, run_ngspice

SLEWS = (0.02, 0.1, 0.3)

# loads in pF: a pad with its line, and a CMOS output into core logic
LOADS = (0.1, 0.6, 1.2)
CORE_LOADS = (0.005, 0.02, 0.08)

INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

LEAD_NS = 0.2
WINDOWS_NS = (4, 16, 64, 256)

# share of its swing that an output may still move in the last quarter of a window
SETTLED = 0.01

# The options of signoff's arc decks. KLU stops at the first time point when the tail node of a
# disabled driver floats, so every node also gets 1 Tohm to ground, which moves no figure here.
OPTIONS = ".option noinit klu rshunt=1e12 method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={abstol:.3g}"

NANO = 1e-9
PICO = 1e-12


class LibertyError(Exception):
    """A cell that cannot be characterised as its table entry says."""


class Unsettled(LibertyError):
    """An output still moving at the end of its window."""


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    when: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    outputs: dict
    arcs: tuple
    # ports held by a source of their own, each an expression of the corner's parameters
    supplies: dict
    pg_pins: dict
    # ports that are no signal and that only the fixture drives
    bias: tuple = ()
    fixture: tuple = ()
    # output: (highest 0, lowest 1)
    levels: dict = field(default_factory=dict)
    # input: (0, 1) drive levels; inputs not listed swing from 0 to vdd
    drive: dict = field(default_factory=dict)
    # input: the input that moves opposite to it and is no side state of its own
    complements: dict = field(default_factory=dict)
    # the state in which the outputs are released, for their capacitance
    released: str = ""
    loads: tuple = LOADS

    @property
    def inputs(self):
        taken = set(self.outputs) | set(self.supplies) | set(self.bias) | set(self.complements.values())
        return tuple(port for port in self.ports if port not in taken)

    @property
    def input_pins(self):
        """Every input pin of the Liberty cell, complements included, in port order."""
        pins = set(self.inputs) | set(self.complements.values())
        return tuple(port for port in self.ports if port in pins)

    def partner(self, pin):
        """The pin that moves opposite to `pin`, or None."""
        for first, second in self.complements.items():
            if pin == first:
                return second
            if pin == second:
                return first
        return None

    def others(self, pin):
        """The inputs that stay at a side state while `pin` and its partner move."""
        return [other for other in self.inputs if other not in (pin, self.partner(pin))]


TX_LEVELS = ("vdd - 0.15", "vdd - 0.05")
RX_LEVELS = ("vdd - 0.2", "vdd")

CELLS = (
    Cell(
        name="iris_tx",
        ports=("A", "EN", "IB", "PADP", "PADN", "VDD", "VSS", "IOVDD"),
        outputs={"PADP": "A | !EN", "PADN": "!A | !EN"},
        arcs=(Arc("A", "PADP"), Arc("A", "PADN"), Arc("EN", "PADP", "!A"), Arc("EN", "PADN", "A")),
        supplies={"VDD": "vdd", "VSS": "0", "IOVDD": "vddio"},
        pg_pins={"VDD": "primary_power", "VSS": "primary_ground", "IOVDD": "primary_power"},
        bias=("IB",),
        fixture=("vfar far 0 {vdd}", "rfarp far PADP 50", "rfarn far PADN 50", "iib VDD IB 100u"),
        levels={"PADP": TX_LEVELS, "PADN": TX_LEVELS},
        released="!EN",
    ),
    Cell(
        name="iris_rx",
        ports=("PADP", "PADN", "IB", "Y", "VDD", "VSS"),
        outputs={"Y": "PADP"},
        arcs=(Arc("PADP", "Y"), Arc("PADN", "Y")),
        supplies={"VDD": "vdd", "VSS": "0"},
        pg_pins={"VDD": "primary_power", "VSS": "primary_ground"},
        bias=("IB",),
        fixture=("iib VDD IB 100u",),
        drive={"PADP": RX_LEVELS, "PADN": RX_LEVELS},
        complements={"PADP": "PADN"},
        loads=CORE_LOADS,
    ),
)


# expressions

def evaluate(expression, values):
    """A level such as "vdd - 0.15", from the corner's vdd and parameters."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in values:
            return float(values[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise LibertyError(f"cannot read level {expression!r}")

    try:
        return walk(ast.parse(str(expression), mode="eval"))
    except SyntaxError:
        raise LibertyError(f"cannot read level {expression!r}") from None


OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
}


def logic(function, state):
    """A Liberty function or `when` (! & ^ | and parentheses) at a state of 0 and 1."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Name) and node.id in state:
            return state[node.id]
        if isinstance(node, ast.Constant) and node.value in (0, 1):
            return node.value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Invert):
            return 1 - walk(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitAnd):
            return walk(node.left) & walk(node.right)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitOr):
            return walk(node.left) | walk(node.right)
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.BitXor):
            return walk(node.left) ^ walk(node.right)
        raise LibertyError(f"cannot read function {function!r} at {describe(state)}")

    # Python's ~ & ^ | bind in the order of Liberty's ! & ^ |
    try:
        return walk(ast.parse(function.replace("!", "~"), mode="eval"))
    except SyntaxError:
        raise LibertyError(f"cannot read function {function!r}") from None


def describe(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def condition(state):
    return " & ".join(pin if value else f"!{pin}" for pin, value in state.items())


def states(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def with_complements(cell, state):
    full = dict(state)
    for pin, other in cell.complements.items():
        if pin in full and other not in full:
            full[other] = 1 - full[pin]
        elif other in full and pin not in full:
            full[pin] = 1 - full[other]
    return full


def side_states(cell, arc):
    """Each state of the other inputs that lets the arc switch and that its `when` allows, with its sense."""
    found = []
    for state in states(cell.others(arc.pin)):
        if arc.when and not logic(arc.when, state):
            continue
        low = logic(cell.outputs[arc.output], with_complements(cell, {**state, arc.pin: 0}))
        high = logic(cell.outputs[arc.output], with_complements(cell, {**state, arc.pin: 1}))
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    if not found:
        raise LibertyError(f"{cell.name}: {arc.pin} never switches {arc.output}"
                           + (f" when {arc.when}" if arc.when else ""))
    return found


def sense(cell, arc):
    senses = {found for _, found in side_states(cell, arc)}
    return senses.pop() if len(senses) == 1 else "non_unate"


def slowest(tables):
    """Entry by entry, the greatest of several side states' tables."""
    return np.max(np.array(tables, dtype=float), axis=0)


# waveforms

def read_wrdata(path, rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path.name}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if len(lines) < rows + 1:
        raise LibertyError(f"{path.name}: {len(lines) - 1} rows, expected at least {rows}")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise LibertyError(f"{path.name}: cannot read the values") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise LibertyError(f"{path.name}: {len(names)} names but rows of other lengths or values that are not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossing(time, volts, level, rising, after):
    """Last time after `after` at which a waveform passes a level in the edge's direction."""
    past = (volts - level >= 0) if rising else (volts - level <= 0)
    index = np.nonzero(~past[:-1] & past[1:])[0]
    index = index[time[index + 1] > after]
    if not len(index):
        return None
    i = index[-1]
    share = (level - volts[i]) / (volts[i + 1] - volts[i])
    return float(time[i] + share * (time[i + 1] - time[i]))


@dataclass
class Edge:
    first: float
    last: float
    delay: float
    slew: float


def measure_edge(time, volts, start, ramp, rising, levels, name):
    """Delay and slew of one output edge, its input ramp starting at `start` and lasting `ramp`."""
    first = float(np.interp(start, time, volts))
    last = float(volts[-1])
    swing = last - first
    tail = volts[time >= time[-1] - (time[-1] - start) / 4]
    drift = float(np.max(np.abs(tail - last)))
    if drift > SETTLED * abs(swing):
        raise Unsettled(f"{name} still moves by {drift * 1e3:.3g} mV at the end of the window")

    highest_0, lowest_1 = levels
    low, high = (first, last) if rising else (last, first)
    if low > highest_0 or high < lowest_1:
        verb = "rise" if rising else "fall"
        raise LibertyError(
            f"{name} does not {verb} across its levels: it goes from {first:.4g} to {last:.4g} V, "
            f"and a 0 must lie at or below {highest_0:.4g} V and a 1 at or above {lowest_1:.4g} V")

    times = {}
    for share in (OUTPUT_THRESHOLD, SLEW_LOWER, SLEW_UPPER):
        found = crossing(time, volts, first + share * swing, rising, start)
        if found is None:
            raise LibertyError(f"{name} never passes {share:.0%} of its swing after the input edge")
        times[share] = found
    slew = times[SLEW_UPPER] - times[SLEW_LOWER]
    if slew <= 0:
        raise LibertyError(f"{name} passes {SLEW_UPPER:.0%} of its swing before {SLEW_LOWER:.0%}")
    delay = times[OUTPUT_THRESHOLD] - (start + INPUT_THRESHOLD * ramp)
    return Edge(first, last, delay, slew)


def supply_power(data, supplies):
    """Power drawn from the cell's supply sources at each time point, in W."""
    power = np.zeros_like(data["time"])
    for node, volts in supplies.items():
        power -= volts * data[f"i(v{node})"]
    return power


def energy_after(data, supplies, start):
    """Energy from the supplies after `start`, above the power they draw once settled, in J."""
    time = data["time"]
    power = supply_power(data, supplies)
    keep = time >= start
    return float(np.trapezoid(power[keep] - power[-1], time[keep]))


def charge(data, source):
    """Charge that a source delivered over the whole run, in C."""
    return float(np.trapezoid(-data[f"i({source})"], data["time"]))


# decks

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    values: dict
    header: list

    @classmethod
    def from_limits(cls, entry, kit):
        values = {"vdd": float(entry["vdd"]), **{key: float(value) for key, value in entry.get("params", {}).items()}}
        return cls(entry["name"], float(entry["vdd"]), float(entry["temp"]), values, corner_header(kit, entry))


@dataclass
class Run:
    """One transient or operating point of a deck, with the sources it alters."""
    sources: dict
    load: float = 0.0
    window: float = 0.0


class Deck:
    """A deck of one cell in its fixture, with a run for each set of source values."""

    def __init__(self, cell, netlist, corner, stem, replaced=None):
        self.cell = cell
        self.netlist = Path(netlist)
        self.corner = corner
        self.stem = stem
        self.replaced = replaced or {}
        self.runs = []

    def node(self, port):
        return self.replaced.get(port, port).lower()

    def supply_volts(self):
        return {port.lower(): evaluate(value, self.corner.values) for port, value in self.cell.supplies.items()}

    def sources(self):
        replaced = [port for port in self.cell.ports if port in self.replaced]
        return replaced + list(self.cell.input_pins)

    def text(self, analysis):
        cell = self.cell
        lines = [f"* {cell.name} {self.stem} at {self.corner.name}", *self.corner.header,
                 f".include {self.netlist.resolve()}",
                 f"xdut {' '.join(self.node(port) for port in cell.ports)} {cell.name}"]
        for port, value in cell.supplies.items():
            lines.append(f"v{port.lower()} {port.lower()} 0 {{{value}}}")
        lines += list(cell.fixture)
        for source in self.sources():
            lines.append(f"v{source.lower()} {self.node(source)} 0 pwl(0 0 1000 0)")
        for output in cell.outputs:
            lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
        lines.append(OPTIONS.format(abstol=self.corner.vdd * 1e-9))

        saved = [f"v({pin.lower()})" for pin in (*cell.input_pins, *cell.outputs)]
        saved += [f"i(v{port.lower()})" for port in cell.supplies]
        saved += [f"i(v{source.lower()})" for source in self.sources()]
        saved = list(dict.fromkeys(saved))
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for index, run in enumerate(self.runs):
            for source, points in run.sources.items():
                flat = " ".join(f"{value:.6g}" for point in points for value in point)
                lines.append(f"alter @v{source.lower()}[pwl] = [ {flat} ]")
            if analysis == "op":
                lines.append("op")
            else:
                for output in cell.outputs:
                    lines.append(f"alter cload_{output.lower()} = {run.load * PICO:.6g}")
                stop = run.window * NANO
                lines.append(f"tran {stop / 2000:.6g} {stop:.6g} 0 {stop / 500:.6g}")
            lines.append(f"wrdata {self.stem}_{index}.txt {' '.join(saved)}")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, kit, work, analysis="tran"):
        folder = Path(work) / self.stem
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob(f"{self.stem}_*.txt"):
            old.unlink()
        deck = folder / f"{self.stem}.sp"
        deck.write_text(self.text(analysis))
        run_ngspice(deck, kit)
        rows = 1 if analysis == "op" else 2
        return [read_wrdata(folder / f"{self.stem}_{index}.txt", rows) for index in range(len(self.runs))]


def ramp(before, after, start, length):
    return [(0, before), (start, before), (start + length, after), (1000, after)]


def steady(value):
    return [(0, value), (1000, value)]


def drive_levels(cell, pin, corner):
    low, high = cell.drive.get(pin, ("0", "vdd"))
    return evaluate(low, corner.values), evaluate(high, corner.values)


def stimulus(cell, corner, state, pin=None, rising=True, slew=0.1):
    """Sources for a state of the inputs, with `pin` ramping from its other value if given."""
    full = with_complements(cell, state if pin is None else {**state, pin: int(rising)})
    moving = {pin, cell.partner(pin)} - {None}
    length = slew / (SLEW_UPPER - SLEW_LOWER) * NANO
    sources = {}
    for name, value in full.items():
        low, high = drive_levels(cell, name, corner)
        if name in moving:
            start, end = (low, high) if value else (high, low)
            sources[name] = ramp(start, end, LEAD_NS * NANO, length)
        else:
            sources[name] = steady(high if value else low)
    return sources, length


# characterisation

@dataclass
class ArcTables:
    sense: str
    when: str
    tables: dict = field(default_factory=dict)


@dataclass
class Characterised:
    cell: Cell
    corner: Corner
    slews: tuple
    loads: tuple
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    pin_power: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    output_levels: dict = field(default_factory=dict)
    area: float = 0.0


def switching_outputs(cell, before, after):
    return [output for output, function in cell.outputs.items()
            if logic(function, with_complements(cell, before)) != logic(function, with_complements(cell, after))]


def arc_deck(cell, netlist, corner, arc, state, rising, slews, loads):
    side = "".join(f"{pin}{value}" for pin, value in state.items())
    stem = f"{arc.pin}_{arc.output}_{side}_{'rise' if rising else 'fall'}"
    deck = Deck(cell, netlist, corner, stem)
    for slew in slews:
        for load in loads:
            sources, _ = stimulus(cell, corner, state, arc.pin, rising, slew)
            deck.runs.append(Run(sources, load))
    return deck


def run_arc(cell, netlist, corner, kit, work, arc, state, rising, slews, loads):
    """Delay, slew and energy of one arc in one side state and input edge, over the grid."""
    deck = arc_deck(cell, netlist, corner, arc, state, rising, slews, loads)
    before = {**state, arc.pin: int(not rising)}
    after = {**state, arc.pin: int(rising)}
    output_rises = bool(logic(cell.outputs[arc.output], with_complements(cell, after)))
    switching = switching_outputs(cell, before, after)
    rising_outputs = [output for output in switching if logic(cell.outputs[output], with_complements(cell, after))]
    supplies = deck.supply_volts()
    levels = tuple(evaluate(level, corner.values) for level in cell.levels.get(arc.output, ("vdd / 2", "vdd / 2")))
    verb = "rises" if rising else "falls"
    side = f" ({describe(state)})" if state else ""
    name = f"{cell.name} {arc.output} after {arc.pin} {verb}{side} at {corner.name}"

    for attempt, window in enumerate(WINDOWS_NS):
        for index, (slew, load) in enumerate(itertools.product(slews, loads)):
            deck.runs[index].window = LEAD_NS + slew / (SLEW_UPPER - SLEW_LOWER) + window
        results = deck.run(kit, work)
        try:
            edges, energies = [], []
            for data, (slew, load) in zip(results, itertools.product(slews, loads)):
                length = slew / (SLEW_UPPER - SLEW_LOWER) * NANO
                point = f"{name}, slew {slew} ns, load {load} pF"
                edges.append(measure_edge(data["time"], data[f"v({arc.output.lower()})"], LEAD_NS * NANO, length,
                                          output_rises, levels, point))
                # Internal energy leaves out the load's CV2, which a power tool adds for each rising output, and is
                # shared by the outputs that switch together, since such a tool adds up all their tables.
                loads_cv2 = len(rising_outputs) * load * PICO * corner.vdd ** 2
                energies.append((energy_after(data, supplies, LEAD_NS * NANO) - loads_cv2) / len(switching))
            break
        except Unsettled as error:
            if attempt == len(WINDOWS_NS) - 1:
                raise LibertyError(f"{error}, the longest window ({window} ns)") from None

    shape = (len(slews), len(loads))
    return {
        "output_rises": output_rises,
        "delay": np.array([edge.delay / NANO for edge in edges]).reshape(shape),
        "slew": np.array([edge.slew / NANO for edge in edges]).reshape(shape),
        "energy": np.array(energies).reshape(shape) / PICO,
        "levels": output_swing([(edge.first, edge.last) for edge in edges]),
    }


def output_swing(pairs):
    """Lowest and highest of several runs' settled levels."""
    levels = [level for pair in pairs for level in pair]
    return min(levels), max(levels)


def input_capacitance(cell, netlist, corner, kit, work, pin, slew, load):
    """Charge over swing of an input in every state of the others, and its energy where no output switches."""
    deck = Deck(cell, netlist, corner, f"cap_{pin}")
    cases = []
    for state in states(cell.others(pin)):
        for rising in (True, False):
            sources, length = stimulus(cell, corner, state, pin, rising, slew)
            deck.runs.append(Run(sources, load, LEAD_NS + length / NANO + WINDOWS_NS[0]))
            cases.append((state, rising))
    low, high = drive_levels(cell, pin, corner)
    supplies = deck.supply_volts()
    results = deck.run(kit, work)

    rise, fall, quiet = [], [], {}
    for data, (state, rising) in zip(results, cases):
        value = abs(charge(data, f"v{pin.lower()}")) / (high - low) / PICO
        (rise if rising else fall).append(value)
        before = {**state, pin: int(not rising)}
        after = {**state, pin: int(rising)}
        if not switching_outputs(cell, before, after):
            energy = energy_after(data, supplies, LEAD_NS * NANO) / PICO
            quiet.setdefault(condition(state), {})["rise" if rising else "fall"] = energy
    return (float(np.mean(rise + fall)), float(np.mean(rise)), float(np.mean(fall))), quiet


def output_capacitance(cell, netlist, corner, kit, work, output, levels, slew):
    """Charge over swing of an output in the released state, driven between its own settled levels."""
    if not cell.released:
        return None
    replaced = {output: f"{output}_pin"}
    deck = Deck(cell, netlist, corner, f"cap_{output}", replaced)
    low, high = levels
    length = slew / (SLEW_UPPER - SLEW_LOWER) * NANO
    for state in states(list(cell.inputs)):
        if not logic(cell.released, state):
            continue
        for rising in (True, False):
            sources, _ = stimulus(cell, corner, state)
            before, after = (low, high) if rising else (high, low)
            sources[output] = ramp(before, after, LEAD_NS * NANO, length)
            deck.runs.append(Run(sources, 0.0, LEAD_NS + length / NANO + WINDOWS_NS[0]))
    if not deck.runs:
        raise LibertyError(f"{cell.name}: no input state is released ({cell.released})")
    results = deck.run(kit, work)
    return float(np.mean([abs(charge(data, f"v{output.lower()}")) / (high - low) / PICO for data in results]))


def leakage(cell, netlist, corner, kit, work):
    """Power from the supplies at the operating point of every input state, in nW."""
    deck = Deck(cell, netlist, corner, "leakage")
    every = list(states(list(cell.inputs)))
    for state in every:
        sources, _ = stimulus(cell, corner, state)
        deck.runs.append(Run(sources))
    supplies = deck.supply_volts()
    results = deck.run(kit, work, analysis="op")
    found = {}
    for data, state in zip(results, every):
        power = -sum(volts * data[f"i(v{node})"][0] for node, volts in supplies.items())
        found[condition(with_complements(cell, state))] = power / NANO
    return found


def characterise(cell, netlist, corner, kit, work, slews=SLEWS, loads=None, arcs=None, jobs=2):
    """Every table, capacitance, energy and leakage state of a cell at one corner."""
    arcs = cell.arcs if arcs is None else arcs
    loads = cell.loads if loads is None else loads
    result = Characterised(cell, corner, tuple(slews), tuple(loads))
    middle_slew = slews[len(slews) // 2]
    middle_load = loads[len(loads) // 2]

    sweeps = []
    for arc in arcs:
        for state, _ in side_states(cell, arc):
            for rising in (True, False):
                sweeps.append((arc, state, rising))

    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        arc_runs = [pool.submit(run_arc, cell, netlist, corner, kit, work, arc, state, rising, slews, loads)
                    for arc, state, rising in sweeps]
        inputs = {pin: pool.submit(input_capacitance, cell, netlist, corner, kit, work, pin, middle_slew, middle_load)
                  for pin in cell.input_pins}
        leak = pool.submit(leakage, cell, netlist, corner, kit, work)
        measured = [future.result() for future in arc_runs]

        for output in dict.fromkeys(arc.output for arc in arcs):
            pairs = [found["levels"] for (arc, _, _), found in zip(sweeps, measured) if arc.output == output]
            result.output_levels[output] = output_swing(pairs)
        outputs = {output: pool.submit(output_capacitance, cell, netlist, corner, kit, work, output, swing, middle_slew)
                   for output, swing in result.output_levels.items()}

        for pin, future in inputs.items():
            result.capacitance[pin], result.pin_power[pin] = future.result()
        for output, future in outputs.items():
            value = future.result()
            if value is not None:
                result.capacitance[output] = (value, value, value)
        result.leakage = leak.result()
    finally:
        # A failed run cancels the queued ones, so its error comes without waiting for the whole grid.
        pool.shutdown(wait=True, cancel_futures=True)

    for arc in arcs:
        runs = [found for (other, _, _), found in zip(sweeps, measured) if other == arc]
        tables = ArcTables(sense(cell, arc), arc.when)
        for edge in ("rise", "fall"):
            chosen = [run for run in runs if run["output_rises"] == (edge == "rise")]
            tables.tables[f"cell_{edge}"] = slowest([run["delay"] for run in chosen])
            tables.tables[f"{edge}_transition"] = slowest([run["slew"] for run in chosen])
            tables.tables[f"{edge}_power"] = slowest([run["energy"] for run in chosen])
        result.arcs[arc] = tables
    return result


# netlists and area

def cells_in(netlists):
    """The table's cells that the netlists define, each with its netlist, in the table's order."""
    found = {}
    for netlist in netlists:
        circuit = read_circuit(netlist)
        known = [cell for cell in CELLS if cell.name in circuit.subckts]
        if not known:
            raise LibertyError(f"{netlist}: no subcircuit of {', '.join(cell.name for cell in CELLS)}")
        for cell in known:
            ports = circuit.subckts[cell.name].ports
            wanted = [port.lower() for port in cell.ports]
            if ports != wanted:
                raise LibertyError(f"{netlist}: {cell.name} has ports {' '.join(ports)}, "
                                   f"the table has {' '.join(wanted)}")
            if cell.name in found:
                raise LibertyError(f"{cell.name} is defined in {found[cell.name]} and in {netlist}")
            found[cell.name] = Path(netlist)
    return [(cell, found[cell.name]) for cell in CELLS if cell.name in found]


def layout_area(gds, name):
    """Area of a cell's prBoundary in um2."""
    import klayout.db as db

    from iris.layers import PR_BOUNDARY

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LibertyError(f"{gds}: no cell {name}")
    index = layout.find_layer(*PR_BOUNDARY)
    region = db.Region(cell.shapes(index)).merged() if index is not None else db.Region()
    if region.count() != 1 or not region[0].is_box():
        raise LibertyError(f"{gds}: the prBoundary of {name} is not one rectangle")
    box = region.bbox()
    return box.width() * layout.dbu * box.height() * layout.dbu


# Liberty

def number(value, digits):
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text


def index_line(name, values, digits=4):
    return f'{name} ("{", ".join(number(value, digits) for value in values)}");'


def table_lines(kind, template, slews, loads, values, digits, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{", ".join(number(value, digits) for value in row)}"' for row in values)
    return [f"{pad}{kind} ({template}) {{",
            f"{pad}  {index_line('index_1', slews)}",
            f"{pad}  {index_line('index_2', loads)}",
            f"{pad}  values ( \\",
            f"{rows} \\",
            f"{pad}  );",
            f"{pad}}}"]


def liberty_text(results, command, name):
    """A whole library of characterised cells of one corner."""
    first = results[0]
    corner = first.corner
    grids = list(dict.fromkeys((result.slews, result.loads) for result in results))
    names = {}
    for slews, loads in grids:
        suffix = f"{len(slews)}x{len(loads)}_{round(max(loads) * 1000)}ff"
        names[slews, loads] = (f"delay_{suffix}", f"energy_{suffix}")
    supplies = {}
    for result in results:
        for port, value in result.cell.supplies.items():
            supplies.setdefault(port, evaluate(value, corner.values))

    lines = [f"/* Generated by {command}; do not edit. */",
             f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_voltage : {corner.vdd:g};",
             f"  nom_temperature : {corner.temp:g};",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    voltage : {corner.vdd:g};",
             f"    temperature : {corner.temp:g};",
             "  }",
             f"  default_operating_conditions : {corner.name};"]
    lines += [f"  voltage_map ({port}, {value:g});" for port, value in supplies.items()]
    for kind, value in (("input_threshold_pct", INPUT_THRESHOLD), ("output_threshold_pct", OUTPUT_THRESHOLD),
                        ("slew_lower_threshold_pct", SLEW_LOWER), ("slew_upper_threshold_pct", SLEW_UPPER)):
        for edge in ("rise", "fall"):
            lines.append(f"  {kind}_{edge} : {value * 100:g};")
    lines += ["  slew_derate_from_library : 1;",
              f"  default_max_transition : {max(max(slews) for slews, _ in grids):g};"]
    for (slews, loads), (delay, energy) in names.items():
        lines += [f"  lu_table_template ({delay}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    {index_line('index_1', slews)}",
                  f"    {index_line('index_2', loads)}",
                  "  }",
                  f"  power_lut_template ({energy}) {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    {index_line('index_1', slews)}",
                  f"    {index_line('index_2', loads)}",
                  "  }"]
    for result in results:
        lines += cell_lines(result, *names[result.slews, result.loads])
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(result, delay, energy):
    cell = result.cell
    power_pin = next(port for port, kind in cell.pg_pins.items() if kind == "primary_power")
    ground_pin = next(port for port, kind in cell.pg_pins.items() if kind == "primary_ground")
    leakage = result.leakage
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(result.area, 3)};",
             f"    cell_leakage_power : {number(float(np.mean(list(leakage.values()))), 3)};"]
    for when, value in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(value, 3)};", "    }"]
    for port in cell.ports:
        if port in cell.pg_pins:
            lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {port};",
                      f"      pg_type : {cell.pg_pins[port]};", "    }"]

    for port in cell.ports:
        if port not in cell.input_pins and port not in cell.outputs:
            continue
        lines += [f"    pin ({port}) {{",
                  f"      direction : {'input' if port in cell.input_pins else 'output'};",
                  f"      related_power_pin : {power_pin};",
                  f"      related_ground_pin : {ground_pin};"]
        if port in result.capacitance:
            total, rise, fall = result.capacitance[port]
            lines.append(f"      capacitance : {number(total, 5)};")
            if port in cell.input_pins:
                lines.append(f"      rise_capacitance : {number(rise, 5)};")
                lines.append(f"      fall_capacitance : {number(fall, 5)};")
        if port in cell.input_pins:
            lines.append(f"      max_transition : {max(result.slews):g};")
            for when, power in result.pin_power.get(port, {}).items():
                lines += ["      internal_power () {", f'        when : "{when}";']
                for edge in ("rise", "fall"):
                    lines += [f"        {edge}_power (scalar) {{", f'          values ("{number(power[edge], 5)}");',
                              "        }"]
                lines.append("      }")
        else:
            lines += [f'      function : "{cell.outputs[port]}";', f"      max_capacitance : {max(result.loads):g};"]
            for arc, tables in result.arcs.items():
                if arc.output != port:
                    continue
                lines += ["      timing () {", f'        related_pin : "{arc.pin}";']
                if tables.when:
                    lines += [f'        when : "{tables.when}";', f'        sdf_cond : "{tables.when}";']
                lines += [f"        timing_sense : {tables.sense};", "        timing_type : combinational;"]
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += table_lines(kind, delay, result.slews, result.loads, tables.tables[kind], 4, 8)
                lines.append("      }")
            for arc, tables in result.arcs.items():
                if arc.output != port:
                    continue
                lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
                if tables.when:
                    lines.append(f'        when : "{tables.when}";')
                for kind in ("rise_power", "fall_power"):
                    lines += table_lines(kind, energy, result.slews, result.loads, tables.tables[kind], 5, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines
