"""Reading ngspice netlists, decks and ASCII rawfiles, and running ngspice on the kit's models."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

GROUND = "0"

# least token count of an element line, name included
MIN_TOKENS = {
    "r": 4, "c": 4, "l": 4, "d": 4, "k": 4,
    "v": 3, "i": 3, "e": 4, "f": 4, "g": 4, "h": 4, "b": 4,
    "q": 5, "j": 5, "t": 5, "s": 5, "w": 5, "z": 5,
    "m": 5, "n": 4, "x": 2,
}

DOT_COMMANDS = {
    ".ac", ".csparam", ".dc", ".disto", ".end", ".ends", ".endl", ".four",
    ".func", ".global", ".ic", ".inc", ".include", ".lib", ".meas",
    ".measure", ".model", ".nodeset", ".noise", ".op", ".option", ".options",
    ".param", ".plot", ".print", ".probe", ".pz", ".save", ".sens", ".sp",
    ".subckt", ".temp", ".tf", ".title", ".tran", ".width", ".control",
    ".endc",
}

UNSUPPORTED = {".if", ".elseif", ".else", ".endif"}

# header lines of an ngspice ASCII rawfile, less Variables and Values
RAW_HEADER = ("title", "date", "command", "plotname", "flags", "no. variables",
              "no. points", "dimensions", "option")

# ngspice knows no comment in a rawfile, so a test input says where it came
# from in this line, which we accept only right after the title
RAW_ORIGIN = "origin"

BAD_NAME = re.compile(r"[=(){}\"',]")


class SpiceError(Exception):
    """An input that cannot be read as ngspice would read it."""


class NgspiceError(Exception):
    """ngspice did not run a deck to its end, or said error."""


class RawfileError(Exception):
    """A rawfile that cannot be read as ngspice wrote it."""


NGSPICE_ERROR = re.compile(r"^\s*error\b|\berror:", re.I | re.M)


def run_ngspice(deck, kit, timeout=None):
    """Run a deck in its own folder beside the kit's .spiceinit, leave the log as DECK.log and return it."""
    deck = Path(deck)
    folder = deck.parent
    log_path = deck.with_suffix(".log")
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # The kit's .spiceinit finds its models through PDK, which may name another kit in this shell.
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"{deck.name}: ngspice ended with code {result.returncode}, see {log_path.name}")
    error = NGSPICE_ERROR.search(log)
    if error:
        raise NgspiceError(f"{deck.name}: {log[error.start():].splitlines()[0].strip()}")
    return log


@dataclass
class Card:
    path: Path
    line: int
    text: str

    def where(self):
        return f"{self.path}:{self.line}"


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    card: Card


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    card: Card = None


@dataclass
class Circuit:
    """Subcircuit definitions and top-level elements of one file."""

    path: Path
    title: str = ""
    subckts: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)
    globals: set = field(default_factory=set)


# logical lines

def _strip_comment(text):
    cut = text.find(";")
    if cut >= 0:
        text = text[:cut]
    # ngspice takes "$" and "//" as comments only after white space, so that
    # extracted net names such as n$4 survive
    match = re.search(r"(^|\s)(\$|//)", text)
    if match:
        text = text[:match.start()]
    return text.rstrip()


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise SpiceError(f"{path}: not a text file") from None


def logical_lines(path, title=False):
    """Cards of a SPICE file with continuations joined and comments removed.

    With title=True the first line is taken as the deck's title and returned
    apart, as ngspice does for the file it is given.
    """
    path = Path(path)
    raw_lines = _read_text(path).splitlines()
    heading = ""
    start = 0
    if title:
        if not raw_lines:
            raise SpiceError(f"{path}: empty deck, no title line")
        heading = raw_lines[0].strip()
        start = 1

    cards = []
    for number, raw in enumerate(raw_lines[start:], start=start + 1):
        if any(ord(char) < 32 and char != "\t" for char in raw):
            raise SpiceError(f"{path}:{number}: control characters in line")
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise SpiceError(
                    f"{path}:{number}: continuation line with nothing to continue")
            cards[-1].text += " " + _strip_comment(text[1:])
            continue
        cards.append(Card(path, number, _strip_comment(text)))
    return heading, [card for card in cards if card.text.strip()]


# tokens

def tokenize(card):
    """Split a card at white space outside braces, quotes and parentheses,
    and join "name = value" into one token."""
    tokens = []
    current = ""
    depth = 0
    quote = None
    pairs = {"{": "}", "(": ")", "[": "]"}
    closers = []
    for char in card.text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
            current += char
            continue
        if char in pairs:
            closers.append(pairs[char])
            depth += 1
            current += char
            continue
        if char in ")}]":
            if not closers or closers.pop() != char:
                raise SpiceError(f"{card.where()}: unbalanced '{char}'")
            depth -= 1
            current += char
            continue
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
                current = ""
            continue
        current += char
    if quote or closers:
        raise SpiceError(f"{card.where()}: unbalanced quote or bracket")
    if current:
        tokens.append(current)

    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def _is_parameter(token):
    return "=" in token or token.lower() == "params:"


def _check_parameters(card, tokens, flags=()):
    for token in tokens:
        if token.lower() == "params:" or token.lower() in flags:
            continue
        name, equals, value = token.partition("=")
        if not equals or not name or not value or not re.match(r"^[A-Za-z_]\w*$", name):
            raise SpiceError(f"{card.where()}: cannot read parameter '{token}'")


def _check_name(card, name, what):
    if BAD_NAME.search(name):
        raise SpiceError(f"{card.where()}: cannot read {what} '{name}'")


def parse_element(card):
    """An element card as name, nodes and model (or subcircuit) name.

    X, M and N cards are split into nodes and model. Other elements keep
    their tokens as nodes and an empty model, since the readers here do not
    need them, and a letter that ngspice would not take as a device we know
    is refused.
    """
    tokens = tokenize(card)
    name = tokens[0]
    letter = name[0].lower()
    if not name[0].isalpha() or BAD_NAME.search(name):
        raise SpiceError(f"{card.where()}: cannot read line '{card.text}'")
    if letter not in MIN_TOKENS:
        raise SpiceError(
            f"{card.where()}: cannot read element '{name}', "
            f"{letter.upper()} cards are not read here")
    if len(tokens) < MIN_TOKENS[letter]:
        raise SpiceError(f"{card.where()}: too few fields for element '{name}'")

    if letter not in "xmn":
        return Element(name.lower(), tokens[1:], "", card)

    flags = ("off",) if letter in "mn" else ()
    rest = tokens[1:]
    cut = next((i for i, token in enumerate(rest) if _is_parameter(token)), len(rest))
    positional, parameters = rest[:cut], rest[cut:]
    while positional and positional[-1].lower() in flags:
        positional.pop()
    if not positional:
        raise SpiceError(f"{card.where()}: no model name for element '{name}'")
    _check_parameters(card, parameters, flags)
    for node in positional:
        _check_name(card, node, "node")
    model = positional[-1].lower()
    nodes = [node.lower() for node in positional[:-1]]
    return Element(name.lower(), nodes, model, card)


def parse_subckt_header(card):
    tokens = tokenize(card)
    if len(tokens) < 2 or _is_parameter(tokens[1]):
        raise SpiceError(f"{card.where()}: .subckt without a name")
    rest = tokens[2:]
    cut = next((i for i, token in enumerate(rest) if _is_parameter(token)), len(rest))
    ports, parameters = rest[:cut], rest[cut:]
    _check_parameters(card, parameters)
    for port in ports:
        _check_name(card, port, "port")
    ports = [port.lower() for port in ports]
    if len(set(ports)) != len(ports):
        raise SpiceError(f"{card.where()}: a port is listed twice")
    return Subckt(tokens[1].lower(), ports, card=card)


# files

def read_circuit(path, title=False):
    """Subcircuits and top-level elements of a netlist, or of a deck with title=True."""
    heading, cards = logical_lines(path, title=title)
    circuit = Circuit(Path(path), title=heading)
    open_subckt = None
    skipping = None

    for card in cards:
        word = card.text.split()[0].lower()

        if skipping:
            if word == skipping:
                skipping = None
            continue
        if word == ".control":
            skipping = ".endc"
            continue
        if word == ".lib" and len(card.text.split()) == 2:
            skipping = ".endl"
            continue
        if word == ".end":
            break

        if word.startswith("."):
            if word in UNSUPPORTED:
                raise SpiceError(f"{card.where()}: {word} blocks are not supported")
            if word not in DOT_COMMANDS:
                raise SpiceError(f"{card.where()}: unknown command '{word}'")
            if word == ".subckt":
                if open_subckt:
                    raise SpiceError(
                        f"{card.where()}: .subckt inside .subckt "
                        f"{open_subckt.name} is not supported")
                open_subckt = parse_subckt_header(card)
                if open_subckt.name in circuit.subckts:
                    first = circuit.subckts[open_subckt.name].card.where()
                    raise SpiceError(
                        f"{card.where()}: subcircuit {open_subckt.name} "
                        f"is already defined at {first}")
            elif word == ".ends":
                if not open_subckt:
                    raise SpiceError(f"{card.where()}: .ends without .subckt")
                circuit.subckts[open_subckt.name] = open_subckt
                open_subckt = None
            elif word == ".global":
                for node in tokenize(card)[1:]:
                    _check_name(card, node, "global node")
                    circuit.globals.add(node.lower())
            continue

        element = parse_element(card)
        if open_subckt:
            open_subckt.elements.append(element)
        else:
            circuit.elements.append(element)

    if skipping:
        opener = ".control" if skipping == ".endc" else ".lib section"
        raise SpiceError(f"{path}: {opener} without {skipping}")
    if open_subckt:
        raise SpiceError(
            f"{open_subckt.card.where()}: .subckt {open_subckt.name} has no .ends")
    return circuit


def node_name(vector):
    """The node that a rawfile voltage vector names, or None for other vectors."""
    vector = vector.lower()
    match = re.fullmatch(r"v\(([^(),]+)\)", vector)
    if match:
        return match.group(1)
    if "(" in vector or ")" in vector or vector.startswith("@"):
        return None
    return vector


def _header_value(block, key, path):
    for line in block:
        if line.lower().startswith(key.lower() + ":"):
            return line.split(":", 1)[1].strip()
    raise SpiceError(f"{path}: plot without '{key}:' line")


def read_operating_point(path):
    """Node voltages of the operating point in an ngspice ASCII rawfile."""
    path = Path(path)
    text = _read_text(path)
    if re.search(r"^Binary:", text, flags=re.MULTILINE):
        raise SpiceError(f"{path}: binary rawfile, write it after 'set filetype=ascii'")
    lines = text.splitlines()
    if not lines or not lines[0].startswith("Title:"):
        raise SpiceError(f"{path}: not an ngspice rawfile (no 'Title:' on the first line)")

    blocks = []
    for line in lines:
        if line.startswith("Title:"):
            blocks.append([])
        blocks[-1].append(line)

    for block in blocks:
        _check_header(block, path)
    names = [_header_value(block, "Plotname", path) for block in blocks]
    chosen = [block for block, name in zip(blocks, names) if name.lower() == "operating point"]
    if not chosen:
        raise SpiceError(
            f"{path}: no operating point in the rawfile (plots: {', '.join(names)})")
    if len(chosen) > 1:
        raise SpiceError(f"{path}: {len(chosen)} operating points in one rawfile")
    return _read_op_block(chosen[0], path)


def _check_header(block, path):
    for index, line in enumerate(block):
        if line.strip() in ("Variables:", "Values:"):
            return
        key = line.split(":", 1)[0].strip().lower() if ":" in line else None
        if not line.strip() or key in RAW_HEADER or (key == RAW_ORIGIN and index == 1):
            continue
        if key == RAW_ORIGIN:
            raise SpiceError(f"{path}: 'Origin:' line not right after the title")
        raise SpiceError(f"{path}: cannot read rawfile header line '{line.strip()}'")


def _read_op_block(block, path):
    flags = _header_value(block, "Flags", path).lower()
    if "complex" in flags:
        raise SpiceError(f"{path}: operating point with complex values")
    try:
        count = int(_header_value(block, "No. Variables", path))
        points = int(_header_value(block, "No. Points", path))
    except ValueError:
        raise SpiceError(f"{path}: cannot read the variable or point count") from None
    if points != 1:
        raise SpiceError(f"{path}: operating point with {points} points, expected 1")

    try:
        start = next(i for i, line in enumerate(block) if line.strip() == "Variables:")
        values_at = next(i for i, line in enumerate(block) if line.strip() == "Values:")
    except StopIteration:
        raise SpiceError(f"{path}: plot without 'Variables:' or 'Values:'") from None

    variables = [line.split() for line in block[start + 1:values_at] if line.strip()]
    if len(variables) != count:
        raise SpiceError(
            f"{path}: {len(variables)} variables listed, header says {count}")
    for index, fields in enumerate(variables):
        if len(fields) < 3 or fields[0] != str(index):
            raise SpiceError(f"{path}: cannot read variable line '{' '.join(fields)}'")

    numbers = " ".join(block[values_at + 1:]).split()
    if len(numbers) != count + 1 or numbers[0] != "0":
        raise SpiceError(
            f"{path}: {max(len(numbers) - 1, 0)} values for {count} variables")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError:
        raise SpiceError(f"{path}: cannot read the values") from None

    voltages = {}
    for (_, vector, kind, *_), value in zip(variables, values):
        if kind.lower() != "voltage":
            continue
        node = node_name(vector)
        if node is None:
            continue
        if not math.isfinite(value):
            raise SpiceError(f"{path}: voltage of {node} is {value}")
        if node in voltages and not math.isclose(voltages[node], value, abs_tol=1e-12):
            raise SpiceError(f"{path}: two different voltages for {node}")
        voltages[node] = value
    return voltages


# binary and ASCII rawfiles, through spicelib

TRANSIENT = "transient analysis"


def bare_name(name):
    """A voltage vector's node, v(x) or x alike, in lower case."""
    match = re.fullmatch(r"v\((.+)\)", name.lower())
    return match.group(1) if match else name.lower()


def spellings(name):
    """The ways ngspice may name one vector in a rawfile."""
    name = name.lower()
    current = re.fullmatch(r"i\((.+)\)", name)
    if current:
        return {name, f"{current.group(1)}#branch"}
    if name.endswith("#branch"):
        return {name, f"i({name[:-len('#branch')]})"}
    return {name, bare_name(name), f"v({bare_name(name)})"}


def transient_plot(path):
    """The one transient plot of an ngspice rawfile."""
    import logging

    from spicelib import RawRead

    # spicelib's warnings would add lines to the stderr of our commands.
    logging.getLogger("spicelib").addHandler(logging.NullHandler())
    logging.getLogger("spicelib").propagate = False

    path = Path(path)
    if not path.is_file():
        raise RawfileError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(6) != b"Title:":
            raise RawfileError(f"{path}: not an ngspice rawfile (no 'Title:' on the first line)")

    # spicelib raises several exception types for a damaged file; each becomes one line here.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        detail = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise RawfileError(f"{path}: cannot read the rawfile ({detail})") from None

    names = [plot.get_plot_name() for plot in raw.plots]
    chosen = [plot for plot, name in zip(raw.plots, names) if name.lower() == TRANSIENT]
    if not chosen:
        raise RawfileError(f"{path}: no transient analysis in the rawfile (plots: {', '.join(names) or 'none'})")
    if len(chosen) > 1:
        raise RawfileError(f"{path}: {len(chosen)} transient analyses in one rawfile")
    return chosen[0]


def trace_values(path, plot, name):
    """A real, finite trace as floats."""
    import numpy as np

    # Trace.data is used because get_wave() takes the absolute value of any trace named time,
    # which would hide a negative time in a damaged file.
    values = np.asarray(plot.get_trace(name).data)
    if np.iscomplexobj(values):
        raise RawfileError(f"{path}: {name} holds complex values")
    values = values.astype(float)
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise RawfileError(f"{path}: {name} is {values[bad[0]]} at point {bad[0]}")
    return values


def match_vectors(names, wanted):
    """The trace of names that each wanted vector is (the first one in any of its spellings),
    and the wanted vectors that no trace is."""
    first = {}
    for position, trace in enumerate(names):
        first.setdefault(trace.lower(), position)

    found = {}
    missing = []
    for name in wanted:
        positions = [first[spelling] for spelling in spellings(name) if spelling in first]
        if positions:
            found[name] = names[min(positions)]
        else:
            missing.append(name)
    return found, missing


def read_vectors(path, wanted):
    """Time and the wanted vectors of the transient plot, by the names asked for."""
    path = Path(path)
    return plot_vectors(path, transient_plot(path), wanted)


def plot_vectors(path, plot, wanted):
    """Time and the wanted vectors of a transient plot that transient_plot read from path."""
    import numpy as np

    names = plot.get_trace_names()
    if not names or names[0].lower() != "time":
        raise RawfileError(f"{path}: the transient plot does not start with a time vector")

    found, missing = match_vectors(names, wanted)
    if missing:
        raise RawfileError(f"{path}: no vector {', '.join(missing)} (vectors: {', '.join(names)})")
    vectors = {name: trace_values(path, plot, trace) for name, trace in [("time", names[0]), *found.items()]}

    time = vectors.pop("time")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        index = steps[0] + 1
        raise RawfileError(f"{path}: time does not increase at point {index} "
                           f"({time[index - 1]:.6g} s, then {time[index]:.6g} s)")
    return time, vectors


def bench_deck(source, folder, lines, netlist=None):
    """A bench under header lines and an include of the netlist if given, in folder under the bench's name."""
    source = Path(source)
    title, _, body = source.read_text().partition("\n")
    included = [f".include {Path(netlist).resolve()}"] if netlist else []
    deck = Path(folder) / source.name
    deck.write_text("\n".join([title, "", *lines, *included, "", body.lstrip("\n")]))
    return deck
